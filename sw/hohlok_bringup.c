#include "hohlok.h"
#include "hohlok_access.h"

#define REF_PERIOD_NS  8u
#define POLL_CYCLES    16u
#define SETTLE_CYCLES  16u

static uint64_t poll_ns(void)
{
    wait_ref_cycles(POLL_CYCLES);
    return POLL_CYCLES * REF_PERIOD_NS;
}

uint32_t hohlok_status(void)
{
    return reg_read32(HOHLOK_STATUS);
}

unsigned hohlok_state(uint32_t status)
{
    return (status & HOHLOK_STATUS_STATE_MASK) >> HOHLOK_STATUS_STATE_SHIFT;
}

void hohlok_clear_sticky(void)
{
    reg_write32(HOHLOK_STATUS, HOHLOK_STATUS_LOCK_LOST | HOHLOK_STATUS_REF_LOST);
}

struct hohlok_codes hohlok_band_code(void)
{
    uint32_t value = reg_read32(HOHLOK_CODES);
    struct hohlok_codes codes;

    codes.coarse = value & HOHLOK_COARSE_MASK;
    codes.fine = (value & HOHLOK_FINE_MASK) >> HOHLOK_FINE_SHIFT;
    return codes;
}

uint32_t hohlok_search_count(void)
{
    return reg_read32(HOHLOK_COUNT) & HOHLOK_COUNT_MASK;
}

int hohlok_start_and_lock(uint32_t timeout_us)
{
    uint64_t limit_ns = (uint64_t)timeout_us * 1000u;
    uint64_t waited_ns = 0;
    uint32_t ctrl;

    if (reg_read32(HOHLOK_ID) != HOHLOK_ID_VALUE)
        return HOHLOK_NO_DEVICE;

    /* enable and start in one write, keeping the output select and force_codes */
    ctrl = reg_read32(HOHLOK_CTRL) & (HOHLOK_CTRL_POSTDIV_MASK | HOHLOK_CTRL_FORCE_CODES);
    hohlok_clear_sticky();
    reg_write32(HOHLOK_CTRL, ctrl | HOHLOK_CTRL_ENABLE | HOHLOK_CTRL_START);

    /* Polling starts a little later, because locked and cal_fail of an earlier
       run reach STATUS through the reference domain and take a few cycles to
       clear after the start. */
    wait_ref_cycles(SETTLE_CYCLES);
    waited_ns += SETTLE_CYCLES * REF_PERIOD_NS;

    for (;;) {
        uint32_t status = hohlok_status();

        if (status & HOHLOK_STATUS_LOCKED)
            return HOHLOK_OK;
        if (status & HOHLOK_STATUS_CAL_FAIL)
            return HOHLOK_CAL_FAIL;
        if (waited_ns >= limit_ns)
            return HOHLOK_TIMEOUT;
        waited_ns += poll_ns();
    }
}

int hohlok_set_postdiv(enum hohlok_output output)
{
    uint32_t ctrl = reg_read32(HOHLOK_CTRL);

    /* start reads as zero, so the write does not restart the loop */
    ctrl &= ~(HOHLOK_CTRL_POSTDIV_MASK | HOHLOK_CTRL_START);
    ctrl |= ((uint32_t)output << HOHLOK_CTRL_POSTDIV_SHIFT) & HOHLOK_CTRL_POSTDIV_MASK;
    reg_write32(HOHLOK_CTRL, ctrl);

    ctrl = reg_read32(HOHLOK_CTRL);
    if ((ctrl & HOHLOK_CTRL_POSTDIV_MASK) >> HOHLOK_CTRL_POSTDIV_SHIFT != (uint32_t)output)
        return HOHLOK_READBACK;
    return HOHLOK_OK;
}

/* Rides out a loss of the reference that STATUS.ref_lost shows, and returns
   once the loop has relocked on the returned reference. ref_lost stays set
   while the reference is away and while the loop holds its codes after the
   return, so it is cleared and read again on every poll. While the reference
   is away the snapshot behind CODES and STATUS.state stands still, so the held
   codes are taken in the holdover, where the state reads frozen. */
int hohlok_ride_ref_loss(uint32_t timeout_us, struct hohlok_loss *loss)
{
    uint64_t limit_ns = (uint64_t)timeout_us * 1000u;
    uint64_t waited_ns = 0;
    uint32_t status = hohlok_status();

    loss->held.coarse = 0;
    loss->held.fine = 0;
    loss->holdover_reads = 0;
    loss->code_moves = 0;
    if (!(status & HOHLOK_STATUS_REF_LOST))
        return HOHLOK_NO_LOSS;

    /* reference away, then the holdover */
    for (;;) {
        reg_write32(HOHLOK_STATUS, HOHLOK_STATUS_REF_LOST);
        status = hohlok_status();
        if (status & HOHLOK_STATUS_CAL_FAIL)
            return HOHLOK_CAL_FAIL;
        if (!(status & HOHLOK_STATUS_REF_LOST))
            break;
        if (hohlok_state(status) == HOHLOK_STATE_FROZEN) {
            struct hohlok_codes codes = hohlok_band_code();

            if (loss->holdover_reads == 0)
                loss->held = codes;
            else if (codes.coarse != loss->held.coarse || codes.fine != loss->held.fine)
                loss->code_moves++;
            loss->holdover_reads++;
        }
        if (waited_ns >= limit_ns)
            return HOHLOK_TIMEOUT;
        waited_ns += poll_ns();
    }

    /* relock */
    for (;;) {
        status = hohlok_status();
        if (status & HOHLOK_STATUS_LOCKED)
            break;
        if (status & HOHLOK_STATUS_CAL_FAIL)
            return HOHLOK_CAL_FAIL;
        if (waited_ns >= limit_ns)
            return HOHLOK_TIMEOUT;
        waited_ns += poll_ns();
    }
    reg_write32(HOHLOK_STATUS, HOHLOK_STATUS_LOCK_LOST);
    return HOHLOK_OK;
}

const char *hohlok_state_name(unsigned state)
{
    static const char *const names[] = {
        "idle", "wait", "flush", "search", "realign", "acquire", "track", "frozen", "fail"
    };

    return state < sizeof names / sizeof names[0] ? names[state] : "unknown";
}

const char *hohlok_result_name(int result)
{
    switch (result) {
    case HOHLOK_OK:
        return "ok";
    case HOHLOK_NO_DEVICE:
        return "no hohlok at this address (ID mismatch)";
    case HOHLOK_TIMEOUT:
        return "timeout";
    case HOHLOK_CAL_FAIL:
        return "calibration failed (cal_fail)";
    case HOHLOK_READBACK:
        return "read-back mismatch";
    case HOHLOK_NO_LOSS:
        return "no reference loss flagged";
    default:
        return "unknown result";
    }
}
