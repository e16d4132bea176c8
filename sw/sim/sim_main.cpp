#include <cstdio>
#include <cstdlib>
#include <memory>

#include "verilated.h"
#include "svdpi.h"
#include "Vtb_sw.h"
#include "Vtb_sw__Dpi.h"

#include "hohlok_access.h"
#include "sim.h"

namespace {

const double REF_PERIOD_NS = 8.0;
const double TRANSFER_LIMIT_NS = 1000.0;
const double RESET_DONE_NS = 40.0;

VerilatedContext *context;
Vtb_sw *top;
double units_per_ns;

[[noreturn]] void stop(const char *why)
{
    std::fprintf(stderr, "sim: %s at %.3f us\n", why, sim_time_ns() / 1e3);
    std::fflush(stdout);
    std::exit(SIM_ERROR);
}

void step()
{
    if (context->gotFinish())
        stop("the testbench finished");
    if (!top->eventsPending())
        stop("no events left");
    context->time(top->nextTimeSlot());
    top->eval();
}

void run_for(double ns)
{
    uint64_t target = context->time() + static_cast<uint64_t>(ns * units_per_ns + 0.5);

    while (top->eventsPending() && top->nextTimeSlot() <= target)
        step();
    if (context->gotFinish())
        stop("the testbench finished");
    context->time(target);
    top->eval();
}

uint32_t transfer(bool write, uint32_t offset, uint32_t value)
{
    double limit = sim_time_ns() + TRANSFER_LIMIT_NS;
    unsigned request = tb_apb_post(write, offset, value);

    while (tb_apb_served() != request) {
        step();
        if (sim_time_ns() > limit)
            stop("APB transfer not served");
    }
    if (tb_apb_error()) {
        std::fprintf(stderr, "sim: pslverr on %s of offset 0x%02X\n", write ? "write" : "read",
                     static_cast<unsigned>(offset));
        stop("APB error");
    }
    return tb_apb_read_data();
}

}  // namespace

extern "C" {

uint32_t reg_read32(uint32_t offset)
{
    return transfer(false, offset, 0);
}

void reg_write32(uint32_t offset, uint32_t value)
{
    transfer(true, offset, value);
}

void wait_ref_cycles(uint32_t cycles)
{
    run_for(cycles * REF_PERIOD_NS);
}

void wait_us(uint32_t us)
{
    run_for(us * 1000.0);
}

double sim_time_ns(void)
{
    return context->time() / units_per_ns;
}

void sim_stop_reference(double away_us)
{
    tb_stop_reference(away_us * 1e6);
}

double sim_reference_back_ns(void)
{
    return tb_reference_back_ps() / 1e3;
}

double sim_start_ns(void)
{
    return tb_start_ps() / 1e3;
}

double sim_lock_ns(void)
{
    return tb_lock_ps() / 1e3;
}

void sim_logic_codes(unsigned *coarse, unsigned *fine)
{
    unsigned value = tb_codes();

    *coarse = value & 0x3Fu;
    *fine = value >> 8 & 0x7Fu;
}

int sim_frozen_code_changes(void)
{
    return tb_frozen_code_changes();
}

void sim_probe_start(void)
{
    tb_probe_start();
}

struct sim_period sim_probe_result(void)
{
    struct sim_period period;

    period.rises = tb_probe_result(&period.mean_ps, &period.shortest_ps, &period.longest_ps);
    return period;
}

}  // extern "C"

int main(int argc, char **argv)
{
    const char *scenario = nullptr;
    int status;

    for (int k = 1; k < argc; k++)
        if (argv[k][0] != '+')
            scenario = argv[k];
    if (scenario == nullptr) {
        std::fprintf(stderr, "usage: %s +params=PATH [plusargs] SCENARIO\n", argv[0]);
        return SIM_ERROR;
    }

    std::unique_ptr<VerilatedContext> owner{new VerilatedContext};
    context = owner.get();
    context->commandArgs(argc, argv);
    std::unique_ptr<Vtb_sw> model{new Vtb_sw{context, "TOP"}};
    top = model.get();

    // time() counts in the precision of the design, 1 fs for the model
    units_per_ns = 1.0;
    for (int exponent = context->timeprecision(); exponent < -9; exponent++)
        units_per_ns *= 10.0;

    svSetScope(svGetScopeFromName("TOP.tb_sw"));
    top->eval();
    run_for(RESET_DONE_NS);

    status = scenario_run(scenario);

    if (tb_model_errors() != 0) {
        std::printf("sim: %d assertion failures in the model\n", tb_model_errors());
        status = SIM_ERROR;
    }
    top->final();
    return status;
}
