# model

Real-number SystemVerilog models of the oscillator, dividers, prescaler and detector, for Icarus Verilog (`iverilog -g2012`, timescale 1 ps with 1 fs precision). They run with the RTL logic around them and take their parameters from a `params.txt` fitted at each corner by `fit.py`.

## Files

| File | Contents |
|---|---|
| `model_params.sv` | reads the file named by `+params=PATH`, stops on a missing, repeated, unknown or garbled entry |
| `dco_model.sv` | frequency from the codes, piecewise phase integration, start-up, white frequency noise |
| `div_model.sv` | `cml_div2` and `tspc_div16`: fb edges from the DCO phase, hold and realignment |
| `count_model.sv` | `tspc_count16`: count of the 2 GHz clock while the gate is open, q3 edges |
| `bbpd_model.sv` | `bbpd_saff` on the rising ref edge, `bbpd_retime` on the falling one |
| `ref_buffer_model.sv` | `ref_buffer` delay |
| `hohlok_model.sv` | the models joined, with the ports of the analog top |
| `tb_loop.sv` | the model around `rtl/loop_filter.sv`, started as the transistor loop bench starts |
| `tb_cold.sv` | the model around the whole `hohlok_logic`, cold start from one register write |
| `run.py` | compiles once, runs Icarus with plusargs, measures from the edge logs |

## Model

The oscillator runs at f = dco_f0_hz / sqrt(1 + s), where s sums the shares of the coarse and fine bits that are on and `dco_prop_share` while prop is high. The phase is kept as a base value at a base time. Every change of a code, of prop or of `en` moves the base to the present and sets the new frequency, and the divider and prescaler models then compute their next edge from the phase again. The 4 GHz and 2 GHz clocks are never simulated edge by edge.

| Block | Behaviour |
|---|---|
| oscillator | starts `dco_start_s` after `en` rises, stops when it falls; an unknown code ends the run; a frequency outside the fitted range is an error |
| divider | fb rises every 32 DCO cycles and falls halfway, `div_delay_s` after the tank edge; `hold` freezes it; on release the first rising edge comes `div_realign_s` later, rounded to the 2 GHz clock at the present frequency |
| prescaler | counts 2 GHz edges while `cnt_en` is high; q3 toggles every 8 counts, `cnt_delay_s` after the clock edge; q0 to q2 are brought up to date at each q3 edge and when the gate closes, which is when the logic reads them; `cnt_clr` while the gate is open is an error |
| detector | the decision is the level of fb at ref plus `bbpd_offset_s`; within `bbpd_window_s`/2 of an fb edge it is random and counted as unsettled at the retime edge; it resolves after `bbpd_clk_q_s` for large skews and after the half period plus `bbpd_tau_s` times ln(window / 2 skew) near the balance point |
| retime | early and prop follow the decision `retime_delay_s` after the falling ref edge |

The resolution time reaches the retime edge exactly at the window's edge, so `bbpd_window_s` must be fitted with the same meaning: the skew range whose decision is not settled at the retime edge.

`dco_amp_v` and `dco_power_w` are carried for the figures and take no part in the timing.

## Noise

Both noise sources are off unless set by plusarg, so the limit cycle and the cold start are noiseless. `+dco_jitter_s` is the oscillator's period jitter (rms), applied as a random walk of the phase at each fb edge, and `+bbpd_noise_s` is the detector's input noise (rms). `run.jitter_from_phase_noise()` turns a white-frequency phase noise at 1 MHz into that period jitter. The noise run's time interval error of fb includes the limit cycle, and is a model estimate for comparison with the jitter budget.

## Supply

`supply_model.sv` holds the supply's offset from nominal, a step, a ramp and a sinusoid, each off unless its plusargs are given (`supply_step_v` and `supply_step_s`, `supply_ramp_v`, `supply_ramp_s` and `supply_ramp_len_s`, `supply_sine_v`, `supply_sine_hz` and `supply_sine_s`, in volts, seconds and hertz). The oscillator moves by `dco_pushing_hz_per_v` times the offset and the tank-to-fb delay by `div_supply_s_per_v` times it. `fit.py` takes both from two runs of the pushing bench's circuit at the corner's supply minus and plus 30 mV, with the real bias, the code drivers and `prop` held low, at coarse 32 and fine 64. `tb_supply.sv` is the cold start of `tb_cold.sv` with the supply disturbance applied once the loop has locked, and `run.supply_step()` steps the supply by 30 mV up and down at four times from 16 us.

## Plusargs

| Plusarg | Used by | Meaning |
|---|---|---|
| `params` | all | path of params.txt |
| `dco_f0_offset_hz` | oscillator | moves dco_f0_hz, for the band offset of a cold-start seed |
| `dco_phase`, `div_phase` | oscillator, divider | start phase in DCO cycles; div_phase is the divider state (0 to 30, even) |
| `dco_seed`, `bbpd_seed` | oscillator, detector | seeds of the noise and of the random decisions inside the detector's metastable window; the cold starts, which run without noise, give `bbpd_seed` alone |
| `gear`, `start_error_s`, `cycles`, `coarse`, `preset`, `out` | tb_loop | gear, fb-minus-ref at the first decision, reference cycles, codes, edge log |
| `ref_phase_s`, `limit_s`, `out` | tb_cold | reference start phase (its first edge at 50 ns plus this, logged as `reference`), end of the run, event log |

## Runs

| Run | Start | Result |
|---|---|---|
| `settle()` | codes nearest 4.0 GHz with prop half-way (coarse at fine 64, then fine), first decision `start_error_s` from ref, loop filter in the given gear | fb-minus-ref offset at each reference edge |
| `limit_cycle()` | as settle, acquisition gear, no phase error, 1400 cycles | peak to peak of the last 1000, all in the tracking gear |
| `cold_start()` | 64 seeds of reference phase, divider state and band offset (within half a coarse step) | worst lock time, worst frequency error after the search, first realigned edge |
| `noise_run()` | as the limit cycle, with the noise sources on | rms time interval error of fb over 4000 cycles |

`python3 model/run.py PARAMS --run limit|settle|cold` runs one of them by hand. The command bench `benches/model.py` fits the corner and runs them for signoff.
