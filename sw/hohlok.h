#ifndef HOHLOK_H
#define HOHLOK_H

#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

/* register offsets */
#define HOHLOK_CTRL    0x00u
#define HOHLOK_STATUS  0x04u
#define HOHLOK_CODES   0x08u
#define HOHLOK_FORCE   0x0Cu
#define HOHLOK_GAIN    0x10u
#define HOHLOK_COUNT   0x14u
#define HOHLOK_ID      0x18u

#define HOHLOK_ID_VALUE 0x484B0100u

/* CTRL */
#define HOHLOK_CTRL_ENABLE         (1u << 0)
#define HOHLOK_CTRL_START          (1u << 1)
#define HOHLOK_CTRL_POSTDIV_SHIFT  2
#define HOHLOK_CTRL_POSTDIV_MASK   (3u << HOHLOK_CTRL_POSTDIV_SHIFT)
#define HOHLOK_CTRL_FORCE_CODES    (1u << 4)

/* STATUS, lock_lost and ref_lost clear on a write of one */
#define HOHLOK_STATUS_LOCKED       (1u << 0)
#define HOHLOK_STATUS_LOCK_LOST    (1u << 1)
#define HOHLOK_STATUS_REF_LOST     (1u << 2)
#define HOHLOK_STATUS_CAL_FAIL     (1u << 3)
#define HOHLOK_STATUS_CALIBRATED   (1u << 4)
#define HOHLOK_STATUS_STATE_SHIFT  8
#define HOHLOK_STATUS_STATE_MASK   (0xFu << HOHLOK_STATUS_STATE_SHIFT)

/* CODES and FORCE */
#define HOHLOK_COARSE_MASK         0x3Fu
#define HOHLOK_FINE_SHIFT          8
#define HOHLOK_FINE_MASK           (0x7Fu << HOHLOK_FINE_SHIFT)
#define HOHLOK_COARSE_TOP          63u
#define HOHLOK_FINE_TOP            127u

/* GAIN */
#define HOHLOK_GAIN_KICK_MASK      0xFu
#define HOHLOK_GAIN_SUM_SHIFT      8
#define HOHLOK_GAIN_SUM_MASK       (0x3Fu << HOHLOK_GAIN_SUM_SHIFT)
#define HOHLOK_GAIN_RUN_SHIFT      16
#define HOHLOK_GAIN_RUN_MASK       (0x1Fu << HOHLOK_GAIN_RUN_SHIFT)
#define HOHLOK_GAIN_TOL_SHIFT      24
#define HOHLOK_GAIN_TOL_MASK       (3u << HOHLOK_GAIN_TOL_SHIFT)

/* COUNT */
#define HOHLOK_COUNT_MASK          0x7FFFu

enum hohlok_state {
    HOHLOK_STATE_IDLE,
    HOHLOK_STATE_WAIT,
    HOHLOK_STATE_FLUSH,
    HOHLOK_STATE_SEARCH,
    HOHLOK_STATE_REALIGN,
    HOHLOK_STATE_ACQUIRE,
    HOHLOK_STATE_TRACK,
    HOHLOK_STATE_FROZEN,
    HOHLOK_STATE_FAIL
};

/* CTRL.postdiv_sel */
enum hohlok_output {
    HOHLOK_OUTPUT_4G0 = 0,
    HOHLOK_OUTPUT_2G0 = 1,
    HOHLOK_OUTPUT_1G0 = 2
};

enum hohlok_result {
    HOHLOK_OK = 0,
    HOHLOK_NO_DEVICE,
    HOHLOK_TIMEOUT,
    HOHLOK_CAL_FAIL,
    HOHLOK_READBACK,
    HOHLOK_NO_LOSS
};

struct hohlok_codes {
    unsigned coarse;
    unsigned fine;
};

struct hohlok_loss {
    struct hohlok_codes held;   /* first read in the holdover */
    unsigned holdover_reads;    /* reads of CODES in the holdover */
    unsigned code_moves;        /* those that differed from held */
};

/* Timeouts count the waits between polls only, so a call gives up no earlier
   than its timeout and somewhat later in time. */
int hohlok_start_and_lock(uint32_t timeout_us);
int hohlok_set_postdiv(enum hohlok_output output);
int hohlok_ride_ref_loss(uint32_t timeout_us, struct hohlok_loss *loss);
struct hohlok_codes hohlok_band_code(void);
uint32_t hohlok_search_count(void);
uint32_t hohlok_status(void);
void hohlok_clear_sticky(void);
unsigned hohlok_state(uint32_t status);
const char *hohlok_state_name(unsigned state);
const char *hohlok_result_name(int result);

#ifdef __cplusplus
}
#endif

#endif
