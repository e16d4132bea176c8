#include <math.h>
#include <stdio.h>
#include <string.h>

#include "hohlok.h"
#include "hohlok_access.h"
#include "sim.h"

#define LOCK_LIMIT_US     15.0
#define LOCK_TIMEOUT_US   20u
#define RELOCK_TIMEOUT_US 40u
#define FLAG_LIMIT_NS     2000.0
#define GAP_US            10.0
#define PROBE_US          1u
#define PERIOD_TOLERANCE  1e-4

static const char *scenario;
static int failures;

static void check(int ok, const char *what)
{
    if (!ok) {
        printf("%s: check failed: %s\n", scenario, what);
        failures++;
    }
}

static int finish(void)
{
    if (failures == 0) {
        printf("%s: PASS\n", scenario);
        return SIM_PASS;
    }
    printf("%s: FAIL, %d check%s failed\n", scenario, failures, failures == 1 ? "" : "s");
    return SIM_FAIL;
}

static void print_status(uint32_t status)
{
    printf("%s: STATUS 0x%08X: locked %u, lock_lost %u, ref_lost %u, cal_fail %u, calibrated %u, "
           "state %s\n", scenario, (unsigned)status,
           (unsigned)!!(status & HOHLOK_STATUS_LOCKED),
           (unsigned)!!(status & HOHLOK_STATUS_LOCK_LOST),
           (unsigned)!!(status & HOHLOK_STATUS_REF_LOST),
           (unsigned)!!(status & HOHLOK_STATUS_CAL_FAIL),
           (unsigned)!!(status & HOHLOK_STATUS_CALIBRATED),
           hohlok_state_name(hohlok_state(status)));
}

static int fine_close(struct hohlok_codes a, struct hohlok_codes b)
{
    return a.coarse == b.coarse && (a.fine > b.fine ? a.fine - b.fine : b.fine - a.fine) <= 1;
}

/* cold start to lock; gives nonzero if the loop did not lock in time */
static int start_and_lock(void)
{
    int result = hohlok_start_and_lock(LOCK_TIMEOUT_US);
    double seen_us = (sim_time_ns() - sim_start_ns()) / 1e3;
    double lock_ns = sim_lock_ns();
    uint32_t status = hohlok_status();

    if (result != HOHLOK_OK) {
        printf("%s: no lock: %s, %.3f us after the start write\n", scenario,
               hohlok_result_name(result), seen_us);
        print_status(status);
        return result == HOHLOK_CAL_FAIL ? SIM_CAL_FAIL : SIM_FAIL;
    }
    printf("%s: locked, STATUS.locked read %.3f us after the start write "
           "(locked rose in the logic after %.3f us)\n", scenario, seen_us,
           (lock_ns - sim_start_ns()) / 1e3);
    if (seen_us > LOCK_LIMIT_US) {
        printf("%s: lock later than %.0f us\n", scenario, LOCK_LIMIT_US);
        return SIM_FAIL;
    }
    return SIM_PASS;
}

static int run_lock(void)
{
    int result = start_and_lock();

    if (result != SIM_PASS)
        return result;
    print_status(hohlok_status());
    return finish();
}

static int run_band(void)
{
    struct hohlok_codes codes;
    unsigned coarse, fine;
    int result = start_and_lock();

    if (result != SIM_PASS)
        return result;

    codes = hohlok_band_code();
    sim_logic_codes(&coarse, &fine);
    printf("%s: CODES coarse %u, fine %u; COUNT %u; codes at the logic's outputs %u, %u\n",
           scenario, codes.coarse, codes.fine, (unsigned)hohlok_search_count(), coarse, fine);

    check(codes.coarse > 0 && codes.coarse < HOHLOK_COARSE_TOP,
          "coarse code at an end of the bank (0 or 63)");
    check(codes.fine > 0 && codes.fine < HOHLOK_FINE_TOP,
          "fine code at an end of the bank (0 or 127)");

    /* CODES is a snapshot a few reference cycles old, in which the tracking
       loop may have moved fine by one step */
    {
        struct hohlok_codes logic = { coarse, fine };

        check(fine_close(codes, logic), "CODES differs from the logic's codes");
    }
    return finish();
}

static int run_postdiv(void)
{
    static const struct {
        enum hohlok_output output;
        const char *name;
        double period_ps;
    } steps[] = {
        { HOHLOK_OUTPUT_4G0, "4.0 GHz", 250.0 },
        { HOHLOK_OUTPUT_2G0, "2.0 GHz", 500.0 },
        { HOHLOK_OUTPUT_1G0, "1.0 GHz", 1000.0 },
        { HOHLOK_OUTPUT_4G0, "4.0 GHz", 250.0 },
    };
    int result = start_and_lock();

    if (result != SIM_PASS)
        return result;

    for (size_t k = 0; k < sizeof steps / sizeof steps[0]; k++) {
        struct sim_period period;
        uint32_t ctrl, status;
        char what[120];

        result = hohlok_set_postdiv(steps[k].output);
        ctrl = reg_read32(HOHLOK_CTRL);
        wait_ref_cycles(4);
        sim_probe_start();
        wait_us(PROBE_US);
        period = sim_probe_result();
        status = hohlok_status();

        printf("%s: %s: CTRL 0x%02X (postdiv_sel %u), output period %.4f ps over %d periods "
               "(shortest %.4f, longest %.4f), locked %u, lock_lost %u\n", scenario,
               steps[k].name, (unsigned)ctrl,
               (unsigned)((ctrl & HOHLOK_CTRL_POSTDIV_MASK) >> HOHLOK_CTRL_POSTDIV_SHIFT),
               period.mean_ps, period.rises - 1, period.shortest_ps, period.longest_ps,
               (unsigned)!!(status & HOHLOK_STATUS_LOCKED),
               (unsigned)!!(status & HOHLOK_STATUS_LOCK_LOST));

        snprintf(what, sizeof what, "%s: postdiv_sel read back wrong", steps[k].name);
        check(result == HOHLOK_OK, what);
        snprintf(what, sizeof what, "%s: no output clock at the probe", steps[k].name);
        check(period.rises > 1, what);
        snprintf(what, sizeof what, "%s: period off %.1f ps by more than %.2f %%", steps[k].name,
                 steps[k].period_ps, PERIOD_TOLERANCE * 100.0);
        check(period.rises > 1 && fabs(period.mean_ps - steps[k].period_ps)
                                  <= steps[k].period_ps * PERIOD_TOLERANCE, what);
        snprintf(what, sizeof what, "%s: lock not held", steps[k].name);
        check((status & HOHLOK_STATUS_LOCKED) && !(status & HOHLOK_STATUS_LOCK_LOST), what);
    }
    return finish();
}

static int run_refloss(void)
{
    struct hohlok_codes before, during_first, during_last;
    struct hohlok_loss loss;
    double stop_ns, flag_ns, back_ns;
    uint32_t status;
    int result = start_and_lock();

    if (result != SIM_PASS)
        return result;

    before = hohlok_band_code();
    sim_stop_reference(GAP_US);
    stop_ns = sim_time_ns();
    do {
        wait_ref_cycles(1);
        status = hohlok_status();
        flag_ns = sim_time_ns() - stop_ns;
    } while (!(status & HOHLOK_STATUS_REF_LOST) && flag_ns < FLAG_LIMIT_NS);

    during_first = hohlok_band_code();
    wait_us(4);
    during_last = hohlok_band_code();
    printf("%s: reference stopped for %.0f us at %.3f us; STATUS.ref_lost read after %.0f ns\n",
           scenario, GAP_US, stop_ns / 1e3, flag_ns);
    print_status(status);
    printf("%s: CODES before the stop %u, %u; in the gap %u, %u and 4 us later %u, %u\n",
           scenario, before.coarse, before.fine, during_first.coarse, during_first.fine,
           during_last.coarse, during_last.fine);
    check(status & HOHLOK_STATUS_REF_LOST, "ref_lost not flagged");
    check(!(status & HOHLOK_STATUS_LOCKED), "locked with the reference away");
    check(during_first.coarse == during_last.coarse && during_first.fine == during_last.fine,
          "CODES moved in the gap");
    /* the snapshot before the stop may lag the frozen codes by one fine step */
    check(fine_close(before, during_first), "CODES in the gap differ from before the stop");

    result = hohlok_ride_ref_loss(RELOCK_TIMEOUT_US, &loss);
    back_ns = sim_reference_back_ns();
    status = hohlok_status();
    printf("%s: ride out: %s; reference back at %.3f us, STATUS.locked read %.3f us later "
           "(locked rose in the logic after %.3f us)\n", scenario, hohlok_result_name(result),
           back_ns / 1e3, (sim_time_ns() - back_ns) / 1e3, (sim_lock_ns() - back_ns) / 1e3);
    printf("%s: holdover: %u reads of CODES, coarse %u, fine %u, %u moved; "
           "code changes at the logic while frozen: %d\n", scenario, loss.holdover_reads,
           loss.held.coarse, loss.held.fine, loss.code_moves, sim_frozen_code_changes());
    print_status(status);
    check(result == HOHLOK_OK, "no relock");
    check(back_ns > 0.0 && (sim_time_ns() - back_ns) / 1e3 <= LOCK_LIMIT_US,
          "relock later than 15 us after the return");
    check(loss.holdover_reads > 0, "no read of CODES in the holdover");
    check(loss.code_moves == 0, "CODES moved in the holdover");
    check(fine_close(before, loss.held), "held codes differ from before the stop");
    check(sim_frozen_code_changes() == 0, "codes moved at the logic while frozen");
    check((status & HOHLOK_STATUS_LOCKED) && !(status & HOHLOK_STATUS_REF_LOST)
          && !(status & HOHLOK_STATUS_LOCK_LOST), "STATUS not locked and clear after the relock");
    return finish();
}

/* A reference that never arrives must end in cal_fail, which this scenario
   reports with its own exit status. */
static int run_noref(void)
{
    int result;
    uint32_t status;
    double fail_us;

    sim_stop_reference(0.0);
    result = hohlok_start_and_lock(LOCK_TIMEOUT_US);
    fail_us = (sim_time_ns() - sim_start_ns()) / 1e3;
    status = hohlok_status();
    print_status(status);

    if (result == HOHLOK_CAL_FAIL && (status & HOHLOK_STATUS_CAL_FAIL)
        && (status & HOHLOK_STATUS_REF_LOST) && !(status & HOHLOK_STATUS_LOCKED)) {
        printf("%s: calibration failed as expected: cal_fail read %.3f us after the start "
               "write, with ref_lost set and no lock (no reference clock)\n", scenario, fail_us);
        return SIM_CAL_FAIL;
    }
    printf("%s: FAIL, expected cal_fail with ref_lost, got %s after %.3f us\n", scenario,
           hohlok_result_name(result), fail_us);
    return SIM_FAIL;
}

int scenario_run(const char *name)
{
    static const struct {
        const char *name;
        int (*run)(void);
    } scenarios[] = {
        { "lock", run_lock },
        { "band", run_band },
        { "postdiv", run_postdiv },
        { "refloss", run_refloss },
        { "noref", run_noref },
    };

    for (size_t k = 0; k < sizeof scenarios / sizeof scenarios[0]; k++)
        if (strcmp(name, scenarios[k].name) == 0) {
            scenario = name;
            return scenarios[k].run();
        }
    printf("unknown scenario %s (lock, band, postdiv, refloss, noref)\n", name);
    return SIM_ERROR;
}
