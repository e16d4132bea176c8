# model

Real-number SystemVerilog models of the oscillator, dividers, prescaler and detector, for Icarus Verilog (`iverilog -g2012`, timescale 1 ps with 1 fs precision). They run with the RTL logic around them and take their parameters from a `params.txt` fitted at each corner by `fit.py`.

## Files

| File | Contents |
|---|---|
| `model_params.sv` | reads the file named by `+params=PATH`, stops on a missing, repeated, unknown or garbled entry |
| `dco_model.sv` | frequency from the codes, piecewise phase integration, start-up, white frequency noise |
| `div_model.sv` | `cml_div2` and `tspc_div16`: fb edges from the DCO phase, hold and realignment, white edge noise |
| `count_model.sv` | `tspc_count16`: count of the 2 GHz clock while the gate is open, q3 edges |
| `bbpd_model.sv` | `bbpd_saff` on the rising ref edge, `bbpd_retime` on the falling one |
| `ref_buffer_model.sv` | `ref_buffer` delay |
| `hohlok_model.sv` | the models joined, with the ports of the analog top |
| `tb_loop.sv` | the model around `rtl/loop_filter.sv`, started as the transistor loop bench starts |
| `tb_cold.sv` | the model around the whole `hohlok_logic`, cold start from one register write |
| `run.py` | compiles once, runs Icarus with plusargs, measures from the edge logs |
| `jitter_budget.py` | the jitter budget's equations: impulse sensitivity and device densities to phase noise, the loop's transfer with its detector gain and quantization, integration of densities and of a time interval error (its simulations are `benches/noise_decks.py`) |

## Model

The oscillator runs at f = dco_f0_hz / sqrt(1 + s), where s sums the shares of the coarse and fine bits that are on and `dco_prop_share` while prop is high. The phase is kept as a base value at a base time. Every change of a code, of prop or of `en` moves the base to the present and sets the new frequency, and the divider and prescaler models then compute their next edge from the phase again. The 4 GHz and 2 GHz clocks are never simulated edge by edge.

| Block | Behaviour |
|---|---|
| oscillator | starts `dco_start_s` after `en` rises, stops when it falls; a fine code reaches it `dco_code_latency_s` after the logic sets it; an unknown code ends the run; a frequency outside the fitted range is an error |
| divider | fb rises every 32 DCO cycles and falls halfway, `div_delay_s` after the tank edge; `hold` freezes it; on release the first rising edge comes `div_realign_s` later, rounded to the 2 GHz clock at the present frequency |
| prescaler | counts 2 GHz edges while `cnt_en` is high; q3 toggles every 8 counts, `cnt_delay_s` after the clock edge; q0 to q2 are brought up to date at each q3 edge and when the gate closes, which is when the logic reads them; `cnt_clr` while the gate is open is an error |
| detector | the decision is the level of fb at ref plus `bbpd_offset_s`; within `bbpd_window_s`/2 of an fb edge it is random and counted as unsettled at the retime edge; it resolves after `bbpd_clk_q_s` for large skews and after the half period plus `bbpd_tau_s` times ln(window / 2 skew) near the balance point |
| retime | early and prop follow the decision `retime_delay_s` after the falling ref edge |

The resolution time reaches the retime edge exactly at the window's edge, so `bbpd_window_s` must be fitted with the same meaning: the skew range whose decision is not settled at the retime edge.

`dco_code_latency_s` is the time from the logic's clock edge, the reference edge at the detector, to the fine bank's drive nodes. `fit.py` takes it as the loop deck's logic delay (the bridges and the cosimulation's output delay, `LOGIC_DELAY` of `benches/loop.py`) plus the delay from each fine input of the analog top to its drive node in the core at half of `vvar`, measured in the DCO fit's main run and weighed by the bit's share of the bank. The loop bench replaces it with the delay from the reference edge itself to the drive nodes in its own ten-cycle runs.

`dco_amp_v` and `dco_power_w` are carried for the figures and take no part in the timing.

## Noise

Every noise source is off unless set by plusarg, so the limit cycle and the cold start are noiseless. Each has its own seed. `+dco_jitter_s` is the oscillator's period jitter (rms), applied as a random walk of the phase at each fb edge; `run.jitter_from_phase_noise()` turns a white-frequency phase noise at 1 MHz into it. `+ref_jitter_s` (tb_loop) moves each rising reference edge after the first from its ideal 8 ns grid; `jitter_budget.reference_edge_sigma()` gives it from a white phase floor L (dBc/Hz) counted up to half the reference rate, as sigma = sqrt(L f_ref) / (2 pi f_ref), which is 450 fs at -150 dBc/Hz. `+bbpd_noise_s` is the detector's input noise (rms) at each decision, and `+div_jitter_s` the dividers' white noise (rms) on each rising fb edge, which tb_loop logs beside the edge, so that the oscillator's own edge is the fb edge less it.

`noisy_run()` runs the tracking gear after lock with the sources given and gives the edges' errors against the reference's ideal grid: the oscillator's (what the output carries), the fb edge's and the reference's. `jitter_budget.integrated_tie()` integrates an error's one-sided density (Welch, Hann segments of 2^16 cycles, 1.9 kHz bins) from 10 kHz to 40 MHz. The model bench's `random_jitter` figure `rj_ps` is that of the oscillator's edge, with the sources from the jitter budget; the limit cycle is inside it.

## Supply

`supply_model.sv` holds the supply's offset from nominal, a step, a ramp and a sinusoid, each off unless its plusargs are given (`supply_step_v` and `supply_step_s`, `supply_ramp_v`, `supply_ramp_s` and `supply_ramp_len_s`, `supply_sine_v`, `supply_sine_hz` and `supply_sine_s`, in volts, seconds and hertz). The oscillator moves by `dco_pushing_hz_per_v` times the offset and the tank-to-fb delay by `div_supply_s_per_v` times it. `fit.py` takes both from two runs of the pushing bench's circuit at the corner's supply minus and plus 30 mV, with the real bias, the code drivers and `prop` held low, at coarse 32 and fine 64. `tb_supply.sv` is the cold start of `tb_cold.sv` with the supply disturbance applied once the loop has locked, and `run.supply_step()` steps the supply by 30 mV up and down at four times from 16 us.

## Plusargs

| Plusarg | Used by | Meaning |
|---|---|---|
| `params` | all | path of params.txt |
| `dco_f0_offset_hz` | oscillator | moves dco_f0_hz, for the band offset of a cold-start seed |
| `dco_phase`, `div_phase` | oscillator, divider | start phase in DCO cycles; div_phase is the divider state (0 to 30, even) |
| `dco_seed`, `bbpd_seed` | oscillator, detector | seeds of the noise and of the random decisions inside the detector's metastable window; the cold starts, which run without noise, give `bbpd_seed` alone |
| `dco_jitter_s`, `bbpd_noise_s`, `div_jitter_s` | oscillator, detector, divider | noise (s rms), off when not given |
| `div_seed` | divider | seed of the dividers' noise |
| `ref_jitter_s`, `ref_seed` | tb_loop | noise of the rising reference edges (s rms) and its seed |
| `gear`, `start_error_s`, `cycles`, `coarse`, `preset`, `out` | tb_loop | gear, fb-minus-ref at the first decision, reference cycles, codes, edge log |
| `prop_start`, `preload_s` | tb_loop | the retimed decision before the first reference edge; a time at which the filter is loaded with the preset once before, on a clock edge of its own, as the ten-cycle transistor deck does at 10 ns |
| `ref_phase_s`, `limit_s`, `out` | tb_cold | reference start phase (its first edge at 50 ns plus this, logged as `reference`), end of the run, event log |

## Runs

| Run | Start | Result |
|---|---|---|
| `settle()` | codes nearest 4.0 GHz with prop half-way (coarse at fine 64, then fine), first decision `start_error_s` from ref, loop filter in the given gear | fb-minus-ref offset at each reference edge |
| `limit_cycle()` | as settle, acquisition gear, no phase error, 1400 cycles | peak to peak of the last 1000, all in the tracking gear |
| `cold_start()` | 64 seeds of reference phase, divider state and band offset (within half a coarse step) | worst lock time, worst frequency error after the search, first realigned edge |
| `noisy_run()` | as the limit cycle, with the noise sources on, each with a fixed seed (`noise_seeds()`), 1024 cycles dropped | errors of the oscillator's, the fb and the reference edges against the ideal grid, over 2^17 tracking cycles |

`python3 model/run.py PARAMS --run limit|settle|cold` runs one of them by hand. The command bench `benches/model.py` fits the corner and runs them for signoff.
