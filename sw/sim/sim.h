#ifndef HOHLOK_SIM_H
#define HOHLOK_SIM_H

#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

/* exit status of a scenario */
#define SIM_PASS      0
#define SIM_FAIL      1
#define SIM_ERROR     2
#define SIM_CAL_FAIL  3

struct sim_period {
    int rises;
    double mean_ps;
    double shortest_ps;
    double longest_ps;
};

/* testbench controls and readings, for the scenarios only */
double sim_time_ns(void);
void sim_stop_reference(double away_us);
double sim_reference_back_ns(void);
double sim_start_ns(void);
double sim_lock_ns(void);
void sim_logic_codes(unsigned *coarse, unsigned *fine);
int sim_frozen_code_changes(void);
void sim_probe_start(void);
struct sim_period sim_probe_result(void);

int scenario_run(const char *name);

#ifdef __cplusplus
}
#endif

#endif
