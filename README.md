# hohlok

hohlok is a 4.0 GHz bang-bang digital PLL for the clock generator of a system on chip, in IHP SG13G2 at 1.2 V. It multiplies a 125 MHz reference by 32, and a glitch-free post-divider gives 4.0, 2.0 or 1.0 GHz. The oscillator is a PMOS-only cross-coupled LC DCO fed through a coil instead of a tail source, tuned by a 6-bit cap_cmim coarse bank, a 7-bit PMOS inversion-varactor fine bank and one proportional varactor. A sense-amplifier flip-flop compares the divided clock with the reference, and its decision, retimed on the falling reference edge, drives the proportional varactor directly and feeds the integral loop filter of the logic. The logic also holds the start-up sequencer, the band search, the lock detector, the reference watchdog and the APB registers.

```
 ref_in --[ref_buffer]--+------------------------------------------+
                        v                                          v
 fb (125 MHz) --> [bbpd_saff] --> [bbpd_retime] --prop (0.9 V)--> [dco_core]==[coil_tank]
       ^             (ref rise)     (ref fall)  |                 |  cs ==[coil_feed]== vdd
       |  hold                                  early              | tank_p/n
       |                                        v                  |
 [tspc_div16] <--+-- [cml_to_cmos] <-- [cml_div2] <-- [dco_buffer fb] <--+
                 |                                                       |
                 +--> [tspc_count16] -- q0..q3 --> [hohlok_logic] -- coarse[5:0], fine[6:0], hold
                                                       ^ APB                              |
 clk_out_p/n <-- [out_driver] <-- [postdiv /1 /2 /4] <-- [dco_buffer out] <--------------+
                      ^ vbn, vbp (filtered), vb, vvar from [bias_rppd]
```

A higher coarse or fine code adds capacitance and lowers the frequency. `early` is high when the feedback edge comes before the reference edge.

## Results

Rows marked "extracted" come from transistor netlists of the blocks with the DCO core extracted from its layout (the other blocks are schematics with estimated wire loads). signoff's own table marks these rows "met on the schematic", because the coils and the other blocks in those benches have no layout. Rows marked "model" come from the real-number model fitted at each corner to block runs of that corner (`benches/model.py`). Every figure below comes from the clean-clone run of `.ci/run` on commit d00f117 on 2026-12-25, with an empty HOME, on six of this machine's cores while a run held to two cores had the other two (`signoff run` whole on both configurations, 66.6 minutes), unless its cell says otherwise. That run ended in SIGNOFF OPEN on `signoff/hohlok.toml`: every row was met but `lock_transistors_typical`, `lock_transistors` and `lock_tracking`, which stand in `signoff/pending` (the ten transistor cycles pass every check of their own, and the model's moves miss theirs by more than 0.3 ps in some cycle), and the stretch row `dco_phase_noise`. A range is the spread over the 8 mismatch samples of a corner. An empty cell is a corner at which the row is not judged.

| Row | Source | Limit | tt_1p20v_25c | ss_1p14v_125c | ff_1p26v_m40c | ss_1p14v_m40c | ff_1p14v_125c |
|---|---|---|---|---|---|---|---|
| `band_low`, `f_low_ghz` | extracted | at most 3.90 GHz | 3.594 to 3.599 | 3.492 to 3.496 | 3.692 to 3.701 |  |  |
| `band_high`, `f_high_ghz` | extracted | at least 4.10 GHz | 4.207 to 4.215 | 4.129 to 4.133 | 4.270 to 4.284 |  |  |
| `core_band_top` (drawn core alone, `signoff/dco_core.toml`) | extracted | at least 4.10 GHz | 4.213 | 4.132 | 4.280 |  |  |
| `core_wiring_inductance` (drawn core alone, `signoff/dco_core.toml`), `wiring_l_ph` | extracted layout | at most 50 pH | 26.05 |  |  |  |  |
| `band_overlap`, `overlap_pct` | extracted | at least 30 % | 60.5 to 64.3 | 52.8 to 57.1 | 67.7 to 70.7 |  |  |
| `dco_startup`, `startup_gain` | extracted | at least 2 | 3.56 to 3.76 | 2.41 to 2.51 | 5.06 to 5.42 |  |  |
| `gate_stress`, `vgs_peak_v` | extracted | at most 1.65 V | 1.490 to 1.505 | 1.468 to 1.487 | 1.567 to 1.613 |  |  |
| smallest amplitude over the runs, `amp_v` | extracted |  | 0.564 to 0.589 V | 0.522 to 0.541 V | 0.580 to 0.610 V |  |  |
| fine step at coarse 32 (every sample at tt, the first elsewhere) | extracted |  | 238 to 255 kHz | 210 kHz | 272 kHz |  |  |
| proportional step at coarse 32 (every sample at tt, the first elsewhere) | extracted |  | 934 to 1038 kHz | 813 kHz | 1091 kHz |  |  |
| `prop_step_typical` (project row), `prop_step_khz`, coarse 32, fine 0, no mismatch | extracted | 500 to 1500 kHz | 1004 |  |  |  |  |
| `lock_time`, `lock_time_us`, worst of 64 seeds | model | at most 15 us | 12.264 | 12.369 | 12.393 |  |  |
| `search_residual` (project row), `search_residual_mhz` | model | at most 8 MHz | 1.257 | 0.908 | 1.279 |  |  |
| `limit_cycle`, `limit_cycle_pp_ps` | model | at most 5 ps | 3.584 | 2.637 | 3.772 |  |  |
| `random_jitter`, `rj_ps` (estimate) | model | at most 1.5 ps | 1.050 | 1.011 | 1.075 |  |  |
| beside it: the linear budget with the detector's quantization, `rj_linear_ps`, and the noisy run over it | model |  | 0.750 ps, 1.40 | 0.725 ps, 1.39 | 0.808 ps, 1.33 |  |  |
| beside it: the noisy run with a reference floor of -145 and -155 dBc/Hz, `rj_ref145_ps`, `rj_ref155_ps` | model |  | 1.168, 0.995 ps | 1.119, 0.957 ps | 1.197, 0.997 ps |  |  |
| `supply_step_lock` and `supply_step_cal_fail` (project rows), runs of 30 mV steps up and down that lose lock or set `cal_fail` | model | 0 | 0, 0 | 0, 0 | 0, 0 |  |  |
| `supply_step_recovery` (project row), cycles until the fb edge stays within 10 ps, and the worst excursion | model | at most 64 cycles | 25, 22.2 ps | 39, 37.7 ps | 35, 35.2 ps |  |  |
| the model's supply input, fitted: pushing and the fb edge's delay | extracted |  | -24.7 MHz/V, -0.745 ps/mV | -7.5 MHz/V, -1.232 ps/mV | -56.1 MHz/V, -0.489 ps/mV |  |  |
| `dco_phase_noise` (stretch), `dco_pn_1mhz_dbc` (estimate) | extracted | at most -112 dBc/Hz | -115.06 | -116.52 | -111.71 |  |  |
| `dco_power` (stretch), `dco_power_mw` | extracted | at least 8 mW | 22.26 | 16.99 | 28.82 |  |  |
| `lock_transistors_typical` (tt) and `lock_transistors`, `hold_cycles`, acquisition gear (two-run form; the model's 100-cycle count beside it) | model run, transistor check | at least 32 cycles | 0 (80) | 0 (80) | 0 (66) |  |  |
| `lock_tracking` (project row), `tracking_hold_cycles`, tracking gear (two-run form; the model's count beside it) | model run, transistor check | at least 32 cycles | 55 (55) | 0 (58) | 0 (49) |  |  |
| ten transistor cycles, acquisition gear: count errors, sign errors, least frequency move at a reversal, `reversal_move_mhz` | extracted | 0, 0, at least half the prop step | 0, 0, 5.746 MHz | 0, 0, 5.267 MHz | 0, 0, 6.060 MHz |  |  |
| ten transistor cycles, tracking gear: count errors, sign errors, least move at a reversal, least distance on the commanded side of 32 times the reference, `tracking_side_margin_mhz` | extracted | 0, 0, half and a quarter of the prop step | 0, 0, 1.064 MHz, 0.494 MHz | 0, 0, 1.004 MHz, 0.441 MHz | 0, 0, 1.138 MHz, 0.557 MHz |  |  |
| the ten cycles against the model's from the same start: largest difference of a cycle's move, `model_move_difference_ps`, and its cycle, acquisition then tracking gear | model and extracted | at most 0.3 ps | +0.604 ps (cycle 8), -0.122 ps (cycle 0) | -0.561 ps (cycle 2), -1.414 ps (cycle 8) | -0.404 ps (cycle 9), -1.470 ps (cycle 8) |  |  |
| the fine code's latency: the fit's, `dco_code_latency_ps`, and the ten-cycle run's, `code_latency_ps` | extracted |  | 583.5 and 758.4 ps | 671.3 and 736.5 ps | 504.0 and 564.1 ps |  |  |
| reference of the ten-cycle runs, `reference_mhz`, and the fit's codes from 4.0 GHz, `preset_offset_mhz` | extracted |  | 125.003 MHz, 0.10 MHz | 125.002 MHz, 0.07 MHz | 124.999 MHz, -0.02 MHz |  |  |
| `settling_agreement`, `settle_mismatch_pct` | model and extracted | at most 20 % | 1.4 | 5.6 | 3.6 |  |  |
| the model against the open-loop run at the fit's codes, `model_open_loop_error_mhz` | model and extracted |  | -0.02 MHz | -0.12 MHz | -0.06 MHz |  |  |
| tracking gear, the same comparison (no row) | model and extracted |  | 6.1 | 20.4 | 11.4 |  |  |
| CPU of the transistor runs: the open-loop run, then each gear's ten-cycle run |  |  | 7.4, 21.2 and 21.8 min | 7.2, 21.0 and 21.1 min | 7.7, 21.7 and 21.5 min |  |  |
| `power`, `power_mw`, last 8 cycles of the ten-cycle acquisition run | extracted | at most 60 mW at tt | 39.56 | 30.84 | 49.74 |  |  |
| `postdiv_min_phase`, `min_phase_ps` | schematic | at least 112 ps | 122.5 | 120.8 | 123.0 | 122.1 | 122.2 |
| post-divider, back to back 4.0, 2.0, 1.0, 4.0 GHz, changes 0.9 ns apart: shortest phase, 2.0 and 1.0 GHz reached | schematic |  | 122.5 ps, both | 120.6 ps, both | 123.0 ps, both | 122.2 ps, both | 122.4 ps, both |
| post-divider, shortest select pulse taken | schematic |  | 0.8 ns | 0.9 ns | 0.8 ns | 0.9 ns | 0.8 ns |
| post-divider, longest select pulse dropped | schematic |  | none | 0.8 ns | none | 0.8 ns | none |
| post-divider supply current | schematic |  | 5.99 mA | 4.83 mA | 7.25 mA | 5.03 mA | 6.13 mA |
| `divider_chain`, `f_max_ghz` (at ss_1p14v_m40c also the project row `divider_chain_cold`) | schematic | at least 4.8 GHz | 5.6 | 4.8 | 5.6 | 5.0 | 5.6 |
| `retime_edge` (project row), `prop_delay_ps` | schematic | at most 1000 ps | 351.0 | 478.7 | 258.3 | 499.8 | 303.1 |
| sense amplifier, `benches/blocks/bbpd_saff.sp` by hand on 609cf37 with `scripts/ngrun.py`: wrong decisions 1, 5 and 50 ps either side of the threshold, `sign_errors` | schematic | 0 | 0 | 0 | 0 | 0 | 0 |
| the same runs: threshold after an early and after a late decision, `sign_threshold_after_early_ps`, `sign_threshold_after_late_ps` | schematic |  | -1.625, -1.625 ps | -1.625, -1.625 ps | -1.125, -1.125 ps | 2.125, 2.125 ps | -4.125, -4.125 ps |
| the same runs: `offset_ps`, `hysteresis_ps` | schematic |  | -1.625, 0 ps | -1.625, 0 ps | -1.125, 0 ps | 2.125, 0 ps | -4.125, 0 ps |
| the same runs: `resolve_ps`, `tau_ps` | schematic | at most 1000 ps (design target) | 312.6, 7.32 ps | 459.7, 10.48 ps | 217.3, 5.64 ps | 523.0, 16.66 ps | 271.9, 6.64 ps |
| the same runs: clock-to-q of an early and of a late decision 50 ps from the threshold, `clk_to_q_early_ps`, `clk_to_q_late_ps` | schematic |  | 233.6, 155.6 ps | 335.7, 224.9 ps | 166.3, 113.1 ps | 337.9, 229.0 ps | 209.3, 142.7 ps |
| the same runs: CPU of one run |  |  | 26.7 min | 32.3 min | 27.1 min | 37.3 min | 28.7 min |
| `supply_pushing` (stretch), `mhz_per_v`, and the feedback chain's `chain_ps_per_mv` beside it | extracted | at most 50 MHz/V | 24.58, -0.769 ps/mV |  |  |  |  |
| `logic_bench`, `failures` | model at tt | 0 | 0 |  |  |  |  |
| `ref_loss_flag` and `ref_loss_freeze`, periods | model at tt | at most 4 | 3.088, 3.088 |  |  |  |  |
| `logic_reset`, `reset_unknown_outputs` (Icarus) | logic | 0 | 0 |  |  |  |  |
| `logic_setup_slack`, `logic_hold_slack` (slow and fast Liberty, 5 % derate) | routed logic | at least 0 ns | 0.408, 0.097 ns |  |  |  |  |
| `logic_route`, `route_violations` | routed logic | 0 | 0 |  |  |  |  |

In the loop rows, the model's 100-cycle count stands beside each hold figure, which is 0 where that gear's ten transistor cycles fail a check; every check on transistors passed at the three corners, and the agreement with the model decided each 0.

The loop rows use the specification's two-run form, because a 100-cycle closed transistor run costs 65 to 80 CPU minutes a corner. The `loop` bench fits the model at the corner (its chain, bias and detector runs beside the open-loop run, once the DCO points are done), runs ten reference cycles on transistors in each gear, started in lock (the acquisition gear from a 48 ps phase step, the tracking gear with no kick from 6 ps early), and then runs the model from the 48 ps start for 100 cycles in each gear. One short open-loop run of the same deck, with the codes that the fit puts at 4.0 GHz loaded 30 ns before its window, gives the oscillator's frequency at those codes, and the ten-cycle runs take a reference of 32 periods of the frequency half-way between the proportional varactor's states (`reference_mhz`, at most 0.25 % from 125 MHz; `preset_offset_mhz` is how far the fit's codes left the oscillator from 4.0 GHz on this deck). The loop then starts in lock at those codes, with no residual of the fine code's quantisation, and a second open-loop run follows only where the fit misses by more than 10 MHz or puts the fine code more than 40 codes from 64.

Each ten-cycle run must show exactly one feedback edge and 32 oscillator cycles a reference period and decisions of the right sign. Each decision is then judged on the tank's frequency from 1 to 4 ns after the next reference edge, where its code and prop alone act, since the code reaches the bank's drive nodes up to 0.75 ns after that edge while the fb edge carries the tank's phase from 0.5 to 0.8 ns before it. At every reversal, and against the open-loop run's prop state at the start, the frequency must move by at least half the proportional step the way the new decision commands (an early decision commands a lower frequency). In the tracking gear every window must also lie at least a quarter of the step on the side of 32 times the reference that its decision commands. The cycles table (`cycles.txt` in each gear's folder, and the bench's output) gives each decision's window frequency. The model then runs the same ten cycles from the same first offset, codes and `prop` state, with the preset loaded at 10 ns as in the deck, and every cycle's move of the edge on transistors must agree with the model's within 0.3 ps; the bench prints both tables side by side. `hold_cycles` is the model's 100-cycle count of trailing cycles within 10 ps of the final offset, and is 0 when that gear's ten transistor cycles fail any of these checks. Every model run of the loop bench takes the code latency from its own ten-cycle runs (`code_latency_ps`, from the reference edge to the drive nodes at half of `vvar`, fitted over the code's changes), and the model bench takes the fit's (`dco_code_latency_ps`). `settle_mismatch_pct` compares the interpolated time in which the acquisition run corrects half of its step, model against transistors. The compared model run is the fitted model on the transistor run's reference (its frequency scaled by the ratio of the two reference periods); the fit reads the oscillator on this same deck, so the run takes no frequency from the transistors, and `model_open_loop_error_mhz` is the model's frequency at the codes against the open-loop run.

At ss_1p14v_125c on 262b29d every ten-cycle check on transistors passed, but the model's moves missed by 0.56 ps in the acquisition gear's cycle 2 (+5.71 ps on transistors, +6.27 ps in the model) and by 1.41 ps in the tracking gear's cycle 8 (-0.16 against +1.25 ps), so both hold figures are 0. On f7deb54 (`signoff sim` of the loop bench at tt and ff) every transistor check passed too, and the model missed in the acquisition gear by 0.60 ps at tt (cycle 8, +9.48 against +8.88 ps, where the fb edge passes the reference edge) and 0.40 ps at ff (cycle 9), and in the tracking gear at ff by 1.47 ps (cycle 8, -0.20 against +1.27 ps); the tracking gear at tt agreed within 0.12 ps and holds 55 cycles. The design failures (Model against the ten transistor cycles) give the causes, and `signoff/pending` the rows. With `tests/faults/dead_prop.patch` applied to a copy of aa286bb, the ten-cycle tracking run at typical failed ten of the frequency checks: its first decision moved the tank 0.04 MHz from the start, and every window stayed 0.25 to 0.54 MHz on the wrong side (`loop.ten_cycle` by hand on the extracted core with the typical parameters of the CI run of 02a2739, 18.5 CPU minutes with its open-loop run).

The 100-cycle transistor runs are the make target `make loop`. Their last results are from commit 4f1c0f4 with the earlier RF-mode varactors, recorded in the design failures: at typical the acquisition run held 61 cycles and the tracking run stopped in ngspice at 490.7 ns; they have not been run again on the present core.

The specification's five corners are tt_1p20v_25c, ss_1p14v_125c and ff_1p26v_m40c, which hold every row, and the two crossings at low supply, ss_1p14v_m40c (wcs passives, coil Q of 12) and ff_1p14v_125c (bcs passives, coil Q of 10), which hold the rows of the CMOS and CML blocks (`postdiv_min_phase`, `divider_chain`, `retime_edge`). The loop's rows keep the three corners, each with its reason in the configuration, because the loop bench is the longest. `make crossings EXTRACTED=build/extracted/dco_core_merged.spice` (`benches/crossings.py`, every block bench, the post-divider deck and the banks bench at the crossings of `benches/crossings.toml`, with the drawn core's extracted netlist in the banks and core benches) was run by hand on 04e05d4, the banks bench on b32b9b7 (the same `spice/` and the same deck but a comment), on the extracted core with the wiring estimate. The block benches were then still the ones with ideal bias sources, before they took `bias_rppd` and their real neighbours. Every check of the set was met except the sense amplifier's sign check: its offset is -4.5, -2.6 and -2.6 ps at ff_1p14v_125c and at typical with wcs and with bcs passives, so a 1 ps input gave one wrong decision there (the offset B4 names; the loop balances it, see `balance_ps`). That check judged the sign against zero skew. The bench now measures the threshold first, after an early and after a late decision, and places its leads and lags 1, 5 and 50 ps either side of the threshold measured after the decision that precedes each, since the loop balances at the threshold. By hand on 609cf37 with `scripts/ngrun.py` it found no wrong decision at the five locked corners, about thresholds from -4.125 to +2.125 ps (the rows of the sense amplifier in the table above). Every one of these thresholds lies at least 1 ps from zero skew, so the check about zero would have taken one decision at 1 ps as wrong at each corner. At typical with wcs and with bcs passives (`--corners-file benches/crossings.toml`) the runs on 609cf37 printed no wrong decision about a threshold of -1.625 ps and the other figures as at typical, but failed on their first measure, the mid-rail crossing of `fb` (see the design failures). With that search started at the falling edge, the run by hand on 80c9e05 at typical with wcs passives passed, with no wrong decision about -1.625 ps and `offset_fb_ps` of 0.085 ps, as at typical.

| Figure | ss_1p14v_m40c (wcs), run at coil Q 10 | ff_1p14v_125c (bcs), run at coil Q 12 | tt, wcs passives | tt, bcs passives |
|---|---|---|---|---|
| band edges `f_low_ghz`, `f_high_ghz` (limits at most 3.90, at least 4.10) | 3.482, 4.114 | 3.734, 4.326 | 3.480, 4.114 | 3.730, 4.321 |
| `overlap_pct` (at least 30) | 53.8 | 67.6 | 58.4 | 67.9 |
| `startup_gain` (at least 2) | 3.07 | 3.97 | 3.30 | 4.07 |
| `vgs_peak_v` (at most 1.65 V) | 1.491 | 1.437 | 1.482 | 1.521 |
| fine and proportional step at coarse 32 | 207, 871 kHz | 268, 1068 kHz | 228, 941 kHz | 269, 1107 kHz |
| smallest amplitude | 0.570 V | 0.523 V | 0.556 V | 0.592 V |
| post-divider `min_phase_ps` (at least 112) | 122.1 | 122.2 | 122.2 | 122.7 |
| feedback divider `fmax_ghz` of `tspc_div16` | 4 | 7 | 6 | 6 |
| sense amplifier offset, sign errors at 1 ps from zero skew | -0.4 ps, 0 | -4.5 ps, 1 | -2.6 ps, 1 | -2.6 ps, 1 |

`benches/crossings.toml` runs the two crossings at coil Q of 10 and 12, the reverse of the specification's corners, which set 12 at ss_1p14v_m40c and 10 at ff_1p14v_125c. The oscillator's figures in the first two columns were therefore taken at the other end of the coil's range, while the post-divider, divider and detector figures do not depend on the coil. The datasheet's operating conditions give what these figures mean for the band's edges.

Phase noise is an estimate from simulated sensitivities and device noise (`model/jitter_budget.py`, its decks in `benches/noise_decks.py`): an impulse-sensitivity transient with 24 charge kicks and `.noise` at 24 bias points along the cycle, and `.noise` at the switching points of the reference and feedback edges. Random jitter (`random_jitter`) is taken from the model's noisy run in the tracking gear, with the oscillator's period jitter from that estimate, the reference's edge jitter from an assumed floor of -150 dBc/Hz, and the detector's and dividers' noise, each seeded; the oscillator edge's error against the ideal reference grid is integrated from 10 kHz to 40 MHz over 2^17 cycles. The linear budget, with the detector's quantization noise, is printed beside it as the breakdown by source, and the jitter at floors of -145 and -155 dBc/Hz is in the datasheet. `doc/phase_noise.png` shows phase noise by source at typical on the extracted core, from the parameters that the CI run of 74a693f fitted (`python3 model/jitter_budget.py --corner tt_1p20v_25c --params ... --extracted build/extracted/dco_core_merged.spice --plot doc/phase_noise.png`): -115.7 dBc/Hz at 1 MHz, where the pair gives 61 % of the noise, the bias 18 % and the limiters 13 %.

The plots are made by `make plots` (`scripts/plots.py`) from the runs named in their titles: `doc/tuning_curves.png` from `make banks-sweep` on the extracted core at the three corners (by hand on 74a693f), and `doc/lock_transient.png` from the loop bench's folder of the CI run of 74a693f at typical, where the model and the transistors correct half of the 48 ps step in 35.58 and 35.95 ns.

### Feedback chain

`cml_div2` takes the feedback buffer's output through 384 fF of `cap_cmim` a side, and its clock pairs' gates are biased at 0.73 of vdd through 10 kohm. Fed directly, at the buffer's common mode of vdd minus a VGS (0.53 V at ss_1p14v_m40c), its tails had no headroom and there was no feedback clock at that corner. The `chain` bench (`benches/chain.sp`) drives the tank nodes with ideal antiphase sines of 0.4 V peak and steps them through 3.4, 3.8, 4.2, 4.5, 4.8, 5.0, 5.2 and 5.6 GHz in one run, phase-continuous, through the real `dco_buffer`, `cml_div2`, `cml_to_cmos` and `tspc_div16` with their loads and `bias_rppd`. `f_max_ghz` is the highest step at which every feedback period of that step and every step below holds exactly 32 oscillator cycles, so 5.6 reads as at least 5.6 GHz; a run that cannot tell prints no figure. At the slow corners `cml_to_cmos` sets the margin: in a run by hand with waveforms at ss_1p14v_125c the divider still toggled at 5.2 GHz while `clk2g` missed edges.

The headroom of each stacked stage, from the block bench (`make bench-cml_div2 CORNER=...`, tank sines through the real `dco_buffer`, `bias_rppd`, 4 GHz), run by hand on 3a02748:

| Figure | ss_1p14v_m40c (1.14 V) | tt_1p20v_25c (1.20 V) | ff_1p14v_125c (1.14 V) |
|---|---|---|---|
| buffer output common mode, swing | 0.532, 0.320 V | 0.667, 0.294 V | 0.718, 0.260 V |
| buffer current sink, least VDS against VDSAT | 0.371 against 0.278 V | 0.519 against 0.325 V | 0.587 against 0.400 V |
| buffer follower, least VDS against VDSAT | 0.449 against 0.111 V | 0.387 against 0.138 V | 0.293 against 0.172 V |
| divider clock common mode, swing | 0.828, 0.292 V | 0.871, 0.266 V | 0.828, 0.232 V |
| latch tail node, least voltage against the tail's VDSAT | 0.130 against 0.278 V | 0.216 against 0.325 V | 0.264 against 0.400 V |
| tail current at the operating point | 362 uA | 447 uA | 429 uA |
| clock pair, least VDS against VDSAT | 0.073 against 0.179 V | 0.082 against 0.216 V | 0.082 against 0.240 V |
| track pair, least VDS against VDSAT | 0.147 against 0.147 V | 0.114 against 0.176 V | 0.146 against 0.206 V |
| divider swing, output low | 0.514, 0.537 V | 0.525, 0.576 V | 0.412, 0.631 V |
| `cml_to_cmos` input swing, trip point | 0.476, 0.580 V | 0.473, 0.621 V | 0.366, 0.601 V |
| `clk2g` and `fb` | rail to rail | rail to rail | rail to rail |

The latches' tails run below saturation at every corner, because the data pairs' sources sit about 0.75 V below vdd at slow devices and -40 C. The current holds and the swing meets what `cml_to_cmos` needs, but the divider's current then depends on its supply; a latch stack that gives the tail its headroom is not built.

### Post-divider

The select flops launch on the rising edge of a full-swing `clk4`, made from `c4` by a differential stage and two inverters, and each select bit enters CML through a latch clocked by `clk4` itself, open while `clk4` is low, ahead of the first retiming latches. Hold across the CMOS-to-CML boundary is the flops' clock-to-q on that same clock (at least 140 ps, at ff_1p26v_m40c), and the entry latches open at least 190 ps after the select settles. Every tail takes its bias from a replica of half a latch whose amplifier sets a unit swing of a third of vdd (0.369 to 0.427 V over the corners, where the earlier VGS/R reference gave 0.372 to 0.509 V). The post-divider's deck also switches back to back, 4.0, 2.0, 1.0 and 4.0 GHz with the changes 0.9 ns apart, and requests 2.0 GHz for 1.0, 0.8, 1.2 and 0.9 ns: the shortest pulse taken and the longest dropped are in the table, and a select value must stand for 1.0 ns to be taken at every corner. A shorter one is dropped cleanly, never cut into the output.

CI time: the clean-clone run of d00f117 on six cores of this machine took 66.6 minutes (the tests 126 s, `signoff/dco_core.toml` 20 s, `signoff/hohlok.toml` 3840 s, its faults stage 117 s), and the one of 02a2739 on all eight 52.2 minutes. Held to two cores, the clean-clone run of c54604d (`taskset -c 0,1`, the other six cores kept to other work) took 164.6 minutes, 280.3 CPU minutes of user time, against the 100 minutes that this project holds for a 2-core machine (`ci_two_cores` in `signoff/pending`). The tests took 104 s, `signoff/dco_core.toml` 41 s, and `signoff/hohlok.toml` its spec stage 156.5 minutes and its faults stage 5.6. The spec stage runs two benches at a time. Its CPU, sampled from each run's processes, went to the loop bench (113.7 minutes, 42 %; 36.2, 37.8 and 39.7 at tt, ss and ff, of which each ten-cycle run about 12 to 15), the model bench (63.2 minutes, 24 %), the banks bench's 24 mismatch runs (46.8, 17 %), the post-divider's five corners (14.3, 5 %), the chain's five (13.7, 5 %), the flow (about 13, 5 %, from the run's user time less the sampled benches) and the pushing, retiming, logic and prop benches (7.1 together). In time the banks bench ran from 0 to 26 minutes, the model bench from 26 to 72, the loop bench from 51 to 124, the pushing, post-divider, chain and retiming benches from 99 to 139 and the flow from 136 to 156. That run failed on the model bench at ss_1p14v_125c (the supply fit's second start, mended since) and on the flow, which its 20-minute time-out stopped; its time-out is now 40 minutes. Earlier attempts kept every check (the design failures, CI time with the real bias and CI time on two cores with a shared fit), and the clean-clone run of 08ce8c3 had taken 127.5 minutes held to two cores; the model's noisy run, the fit on the loop's own deck and the supply runs have added CPU since. What would bring the run within 100 minutes changes the loop deck, whose PSP devices in every analog block cost about 0.12 CPU minutes a nanosecond.

### Supply step while locked

`make supply-step` (`benches/supply_step.py`) runs the loop deck of the ten-cycle runs on the extracted core: an open-loop run at coarse 18 and fine 64 (3.996047 GHz at typical), then the tracking gear on a reference matched to it (124.892 MHz) from the balance point, 8 cycles in lock, a step of 30 mV on the supply of every block with a 1 ns edge, and 32 cycles after it. Each cycle's edge offset, decision, fine code, `prop` level, feedback count, supply and tank frequency go to an edge log, from which the figures are measured. The lock flag comes from the log's decisions and counts replayed through the run's own copy of the lock detector's RTL, after a history of lock, at each of the 64 phases of its windows against the step (for the run on 7e2c0f2, which predates that copy, its commit's detector through `--log`). The runs at tt_1p20v_25c:

| Figure | run on 7e2c0f2, +30 mV | run on 15bee1f, +30 mV | run on 15bee1f, -30 mV |
|---|---|---|---|
| lock point before the step (fb minus ref) | -1.05 ps | -1.05 ps | -1.05 ps |
| jump at the first edge after the step | -14.64 ps | -14.64 ps | +18.16 ps |
| worst excursion from the lock point | +36.61 ps at cycle 32 | +24.59 ps at cycle 18 | -25.32 ps at cycle 19 |
| back within 10 ps to the end | not within the 32 cycles | from cycle 26 | from cycle 27 |
| mean offset of the last 4 cycles, from the lock point | +35.95 ps | -7.71 ps | +5.83 ps |
| decisions after the step, early and late, longest run | 3 and 29, 29 | 8 and 24, 24 | 25 and 7, 25 |
| fine code before the step, range after it, last | 64, 62 to 64, 62 | 64, 51 to 64, 58 | 64, 64 to 78, 70 |
| feedback count errors | 0 | 0 | 0 |
| lock flag: window phases that drop it within the run, first drop | 10 of 64, cycle 23 | 0 of 64, held | 0 of 64, held |
| CPU, open-loop run and step run | 61.9 minutes (21.9 and 40.0) | 53.2 minutes (7.1 and 46.1) | 49.4 minutes (7.1 and 42.3) |

The tracking gear of 7e2c0f2 steps 1/16 of a code a cycle, and the edge drifted late by 0.9 to 1.9 ps a cycle to the end. The one of 15bee1f doubles its step along a run of more than 9 equal decisions, so fine ran from 64 to 51 (up) and to 78 (down) and took back part of it at the reversal, and the edge was back within 10 ps 26 and 27 cycles after the step, with no window phase dropping lock. The edge's jump is the feedback chain's -0.72 ps/mV less the reference path's -0.14 (see the datasheet's supply sensitivity by block), and the drift after it is the oscillator's pushing in the step, about -43 MHz/V in the first 250 ns against -21.8 MHz/V static (the design failures, pushing in a step against the static shares). Replayed through the lock detector of 15bee1f, which holds lock within twice its limits once locked, the decisions of the 7e2c0f2 run also hold lock in every phase within its 32 cycles. The filter of 5e8e064, merged after these runs, gave the same outputs as that of 15bee1f on 200 random decision sequences of 400 cycles in both gears (an Icarus comparison by hand), and `make supply-step` at tt_1p20v_25c on 051ef7d, with the final filter and the fit on the loop's own deck merged, repeated the +30 mV run on 15bee1f figure for figure (jump -14.64 ps, worst +24.59 ps at cycle 18, back within 10 ps from cycle 26, fine 51 to 64 and last 58, no window phase dropping lock) in 42.0 CPU minutes. The open-loop runs of the first run took 21.9 CPU minutes for three codes, since the loop bench's guess of coarse 29 lies 109 MHz low on the extracted core, and the bench now starts at coarse 18 at typical.

## Drawn DCO core

`dco_core` is drawn by `layout/dco_core.py` (klayout.db with the kit's PCells and standard cells; `make layout` writes `build/gds/dco_core.gds`, never committed, and prints each tank load's distance from the coil ports): 207.46 x 147.40 um (30,580 um2), mirrored about its axis with `tank_p` above and `tank_n` below (`doc/layout.png`, made by `scripts/layout_png.py`). The tank nodes run from the coil ports as a coplanar pair of TopMetal2 conductors, 28 um wide and 6 um apart, 144 um long. The cross-quad pair and the limiters lie on the axis next to the ports, with the fine bank and the fixed capacitors under the conductors and the coupling capacitors beyond them. The coarse bank follows, each unit under the conductor with its switch below it on the axis and its divider beyond it. The coil ports `tank_p`, `tank_n` and `cs` are TopMetal2 pins at the left edge, and the coils stay outside the cell.

The extraction gives capacitance only, so the inductance and resistance of the tank wiring are estimated from the drawing. Each tank load's tap on its conductor carries a text `tankload <fF>` (layer 190/25, Exchange0 text, which neither the kit's DRC and LVS nor Magic reads), with the load's capacitance to that node with the banks empty from one ac point at 4.0 GHz on the schematic's devices at typical (`scripts/tank_loads.py`). `scripts/tank_wiring.py` cuts both conductors into bars, takes the partial self and mutual inductances of parallel bars at the geometric mean distance of their cross-sections (Grover), and weights the loop inductance and DC resistance from the ports to each tap by that tap's capacitance. For the drawing it gives 26.05 pH and 42.86 mohm at a capacitance-weighted position 54.6 um from the ports (the strip drawn before gave 217 pH and 0.59 ohm at 162 um). `make wiring` writes the estimate as the subcircuit `spice/tank_wiring.sp` (half of each in either side), which sits between the coils and the core in every bench of the oscillator (`dco_osc`, the pushing deck and the jitter budget's oscillator), and CI checks the committed file against the drawing (`make wiring-check`). The wiring's own 190 fF a node is not among the weights, and the resistance is at DC, so both figures are somewhat low.

| Tank load, each side | fF | Tap from the coil ports |
|---|---|---|
| `dco_buffer` inputs (two) | 79.2 | 0 um |
| fine bank and proportional varactor, three columns | 130.4, 71.7, 11.4 | 5.5, 18.9 and 32.2 um |
| pair | 121.5 | 13.5 um |
| coupling capacitors, at the root of their TopMetal2 tab | 185.7 | 20.8 um |
| limiters | 124.3 | 30.8 um |
| fixed capacitors, top and bottom plates | 44.5, 44.5 | 34.0 and 37.7 um |
| coarse bits 5, 4, 3, 2, 1, 0, off | 583.4, 291.9, 146.2, 73.3, 36.8, 18.6 | 59.6, 86.4, 106.6, 122.1, 134.2, 144.0 um |

`make extract` writes Magic's netlist and merges each device's parallel fingers (`scripts/merge_extracted.py`), and both configurations simulate that netlist. `signoff run signoff/dco_core.toml -j 4` on the working tree of 176091d: DRC without a violation, LVS match, the layout fault caught, `core_wiring_inductance` 26.05 pH, `core_band_top` 4.232, 4.140 and 4.317 GHz at tt, ss and ff (extracted layout with the wiring estimate), SIGNOFF PASS.

The banks bench at typical, run by hand on a37cc2e (`benches/banks.py --corner tt_1p20v_25c`, with `--no-wiring` for the columns without the wiring's inductance and `--extracted build/extracted/dco_core_merged.spice` for the extracted core). Schematic and drawn core have the same device model setting (`pre_layout=0`, which the extraction writes), so they differ by the drawn core's wiring alone:

| Figure | schematic, without the wiring's inductance | schematic, with it | extracted, without it | extracted, with it |
|---|---|---|---|---|
| band edges `f_low_ghz`, `f_high_ghz` | 3.746, 4.571 GHz | 3.706, 4.522 GHz | 3.638, 4.259 GHz | 3.598, 4.213 GHz |
| frequency at coarse 32, fine 0 | 4.110 GHz | 4.066 GHz | 3.922 GHz | 3.880 GHz |
| fine step at coarse 32 | 284.9 kHz | 281.7 kHz | 249.6 kHz | 246.8 kHz |
| proportional step at coarse 32 | 1147 kHz | 1126 kHz | 1007 kHz | 1004 kHz |
| start-up gain | 3.83 | 3.85 | 3.63 | 3.65 |
| amplitude, smallest over the runs | 0.577 V | 0.577 V | 0.573 V | 0.574 V |
| overlap of the bands | 63.7 % | 63.8 % | 63.0 % | 63.1 % |

With the wiring estimate in both, the extracted core runs at 0.954 of the schematic's frequency at coarse 32, and a step that scales as the cube of the frequency then falls to 0.869 of the schematic's. The fine step falls to 0.876 and the proportional step to 0.892, so the drawn core's wiring capacitance accounts for the difference within 3 %.

The wiring's 26 pH lowers the band by about 1.1 %, and its 43 mohm is about 1.6 % of the coil's series loss at coil_q 11 (2.7 ohm at 4.0 GHz). The wiring adds about 190 fF to each tank node (215 fF on the strip drawn before). The tuning curves (`doc/tuning_curves.png`) are every coarse code at fine 0 and 127 on the extracted core with the wiring estimate (`make banks-sweep` at the three corners, by hand on 176091d). In the CI run of 6d2de2a with the extracted core in every bench, the ten-cycle acquisition run at ff failed its correction check, because the fine bits' equal drivers switched up to 2 ns apart (see the design failures); the drivers are sized with the bit's load.

## Tools

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). `signoff run signoff/hohlok.toml` runs every bench at the corners of the specification and holds each figure to its limit. Only its last line SIGNOFF PASS means signed off; SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. The drawn core needs KLayout's Python module (`klayout`, installed by `.ci/run` from PyPI) and the Magic and Netgen that `signoff` runs. Other tools are ngspice 45 with XSPICE and its Icarus co-simulation library (`ivlng`), Icarus Verilog, Verilator 5.036 or newer (the bring-up code's testbench), Yosys with `read_slang` and OpenROAD-flow-scripts with the ihp-sg13g2 platform under `$FLOW_HOME` (the routed logic), Python 3 with NumPy, pytest and matplotlib, and the SG13G2 kit under `$PDK_ROOT`. `.ci/run` installs what a registry serves and stops with a message when one of the others is missing.

## Commands

| Command | What it does |
|---|---|
| `make signoff` | the main job: draws and extracts the DCO core, then `signoff run` on `signoff/hohlok.toml` and `signoff/dco_core.toml`, every bench at its corners (52.2 minutes on 8 cores in the clean-clone run of 02a2739, 66.6 on six in that of d00f117) |
| `make test` | the tests: measurement code, the logic's unit benches and reset test, the loop filter's testbench, the behavioural smoke loop and the bring-up code's scenarios (`make test-sw`) |

Further targets: `make loop-ten` (the loop in its two-run form at `CORNER`, by hand on the schematic core), `make model` (the model bench at `CORNER`), `make logic` (the logic bench), `make loop` (the 100-cycle transistor loop in both gears, about an hour of CPU a gear), `make banks`, `make banks-sweep` (with `EXTRACTED=build/extracted/dco_core_merged.spice` for the drawn core), `make bench-BLOCK` (a block's own bench at `CORNER`), `make blocks`, `make crossings` (every block bench at the crossings of the ranges; `EXTRACTED=build/extracted/dco_core_merged.spice` for the drawn core), `make params` (regenerates `model/params/tt_1p20v_25c.txt`, the typical parameters of the logic bench and of the bring-up code's simulation, by the fit on the extracted core; the file records a hash of every source that the fit reads, and the logic bench fails when they have changed since), `make smoke`, `make plots`, `make layout` (the drawn core's GDS), `make extract` (its extracted and merged netlist), `make banks-extracted` (the banks bench on it), `make flow` (the routed logic), `make test-sw`, `make power` (power by block), `make supply-step` (a 30 mV supply step while locked on transistors at `CORNER`, `STEP_MV=-30` for a step down, about an hour of CPU), `make supply-shares` (each block's share of the supply sensitivity, 16 short runs) and `make release` (`signoff run --release` on both configurations, which fails while `signoff/pending` holds a row).

## Registers

APB, 32-bit registers at byte offsets. Writes take effect on the APB clock and cross into the reference domain through the synchronizers listed below. The sticky bits of STATUS clear on a write of one.

| Register | Offset | Bits | Field |
|---|---|---|---|
| CTRL | 0x00 | 0 | `enable`: bias and oscillator on |
| | | 1 | `start`: starts the sequence, only when written with `enable` |
| | | 3:2 | `postdiv_sel`: 0 gives 4.0 GHz, 1 gives 2.0 GHz, 2 and 3 give 1.0 GHz |
| | | 4 | `force_codes`: start from FORCE and skip the search |
| STATUS | 0x04 | 0 | `locked` |
| | | 1 | `lock_lost`, sticky |
| | | 2 | `ref_lost`, sticky |
| | | 3 | `cal_fail` |
| | | 4 | `calibrated`, set at the first lock |
| | | 11:8 | `state`: 0 idle, 1 wait, 2 flush, 3 search, 4 realign, 5 acquire, 6 track, 7 frozen, 8 fail |
| CODES | 0x08 | 5:0, 14:8 | coarse and fine codes in use, read only |
| FORCE | 0x0C | 5:0, 14:8 | coarse (reset 32) and fine (reset 64) presets |
| GAIN | 0x10 | 3:0 | acquisition kick in fine steps (reset 8) |
| | | 13:8 | lock rule, decision sum limit (reset 16) |
| | | 20:16 | lock rule, longest run of equal decisions (reset 17) |
| | | 25:24 | lock rule, feedback count tolerance (reset 1) |
| COUNT | 0x14 | 14:0 | last band-search count, read only |
| ID | 0x18 | 31:0 | 0x484B0100 |

## Clock-domain crossings

The logic runs in four domains: `ref` (the buffered reference), `fb` (the divided oscillator), `q3` (`tspc_count16`'s q3, the 2 GHz clock over 16) and `pclk` (APB). Each domain's reset is asserted asynchronously and released through two flip-flops.

| From | To | Signal | Scheme | Instance |
|---|---|---|---|---|
| pclk | ref | CTRL.enable, CTRL.force_codes | two flip-flops | `sync_enable_to_ref`, `sync_force_to_ref` |
| pclk | ref | CTRL.start | toggle | `sync_start_to_ref` |
| pclk | ref | FORCE and GAIN fields | two flip-flops a bit, taken after two equal samples | `sync_force_codes_to_ref`, `sync_gain_to_ref` |
| pclk | fb | run, CTRL.start | two flip-flops, toggle | `sync_run_to_fb`, `sync_start_to_fb` |
| pclk | fb, q3 | reset with CTRL.enable | asynchronous assertion, two-flop release | `reset_fb`, `reset_q3` |
| ref | fb | Gray count of reference edges | two flip-flops, the first on the falling `fb` edge and the second on the rising one | `watchdog.sync_gray_to_fb` |
| ref | fb | reference domain alive | two flip-flops on the falling `fb` edge | `watchdog.sync_alive_to_fb` |
| ref | fb | locked, resume pulse | two flip-flops, toggle | `sync_locked_to_fb`, `sync_resume_to_fb` |
| fb | ref | `fb` edge count of the lock detector | request and acknowledge | `sync_fb_count_to_ref` |
| fb, q3 | ref | `ref_lost` | asynchronous set of the freeze flop, two-flop copy for its release | `control.frozen`, `sync_lost_to_ref` |
| fb | ref | 15 us timer expired | two flip-flops | `sync_timer_fail_to_ref` |
| q3 | ref | q3 domain out of reset | two flip-flops | `sync_q3_ready_to_ref` |
| prescaler, q3 | ref | count bits | read two reference cycles after the gate closes, static then | `search` |
| ref | q3 | `cnt_clr`, hold request | asynchronous clears, released while q3 stands still | `extend` |
| q3 | analog | hold time-out | gates `hold` | top level |
| ref | pclk | state, codes, count | handshake, requested continuously | `sync_status_to_pclk` |
| ref, fb, q3 | pclk | status flags | two flip-flops each | `sync_*_to_pclk` |

## Routed logic

`flow/run.sh` takes `hohlok_logic` (every file in `rtl/` but the co-simulation wrapper `loop_cosim.sv`) through the kit's stock OpenROAD-flow-scripts flow for ihp-sg13g2 under `$FLOW_HOME`, with Yosys's built-in `read_slang`, `CORNERS = slow fast` and the SDC `flow/hohlok_logic.sdc`. That SDC clocks the reference domain at 8.0 ns, the feedback and q3 domains at 7.0 ns (the oscillator reaches 4.52 GHz in the band search) and APB at 20 ns, with a 5 % derate. Every crossing is bounded by one period of its destination clock, without clock latency and without a hold check, as its synchronizer requires, and none is a false path between whole clocks. `early` arrives 30 % of the half period after the falling reference edge, because it comes from the retiming flop. The flow's own `make lvs` fails as installed and is not used. OpenSTA then times the routed design at each Liberty corner on its own, with OpenRCX parasitics, and `flow/figures.py` reads the worst slacks and the detailed router's violation count.

In a run by hand of `flow/run.sh` at a14c70f, the routed logic has 4,586 cells, 595 of them flip-flops, in 74,590 um2 of standard cells at 47 % utilisation. Its worst setup slack is 0.761 ns (slow corner), its worst hold slack 0.094 ns (fast corner), and the router leaves no violation. The run takes about 6 minutes on two cores and is the bench `flow` of `signoff/hohlok.toml`. The run at a14c70f took 1411 s on two cores of a machine busy with other runs.

## Bring-up code

`sw/` holds C bring-up code written against the registers above (`sw/hohlok.h`, `sw/hohlok_bringup.c`). It reaches the block only through a small access layer (`sw/hohlok_access.h`): 32-bit register reads and writes, and waits of reference cycles or microseconds, which on a CPU are memory-mapped accesses and a timer. `hohlok_start_and_lock` checks ID, writes `enable` and `start` and polls STATUS until `locked` or `cal_fail`; `hohlok_band_code` reads CODES; `hohlok_set_postdiv` changes the output without a restart and reads it back; `hohlok_ride_ref_loss` waits out a reference loss, checks that the codes held still, and waits for the relock. Every call returns a status code.

`make test-sw` builds a Verilator testbench into `build/sw/` and runs five scenarios on the typical parameters with fixed seeds. The C program steps the model and the logic, and each register access posts a transfer to an APB master in the testbench through exported DPI functions. The testbench also holds a reference that can be stopped, and a behavioural post-divider that times the output edges; it stands in for the transistor post-divider only there. Results of the clean-clone CI run of 02a2739 (its `make test`), on the typical parameters that `make params` fitted on the extracted core with the DCO read on the loop's own deck (Verilator 5.046):

| Scenario | Pass condition | Exit status | Result |
|---|---|---|---|
| `lock` | STATUS.locked within 15 us of the start | 0 | locked after 11.407 us, read at 11.550 us |
| `band` | CODES inside both banks and equal to the logic's codes | 0 | coarse 18, fine 51, and 18, 52 at the logic's outputs when read (the loop moves fine between the two reads) |
| `postdiv` | 4.0, 2.0, 1.0 and 4.0 GHz in turn: select read back, mean period within 0.01 %, lock held | 0 | 250.0002, 500.0000, 999.9999 and 250.0001 ps |
| `refloss` | reference stopped for 10 us: `ref_lost` set, codes unchanged, relock within 15 us | 0 | flag read after 90 ns, codes 18 and 51 before the stop and in the gap, 18 and 52 in holdover with no change at the logic while frozen, relock 3.168 us after the return |
| `noref` | no reference at all: `cal_fail` with `ref_lost` and no lock | 3 | `cal_fail` read 14.100 us after the start |

Verilator runs the model from a copy in `build/sw/model/` patched in two places, because Verilator 5.046 truncates `$realtime * 1e-12` to whole picoseconds and its `$sscanf` returns -1 when a line ends before the last conversion; the runner stops if the model no longer matches the patches. Verilator older than 5.036 is refused, since Debian 13's 5.032 crashes in the model's `disable fork` (see the design failures).

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block, and the upper levels `dco_osc` and `hohlok_analog` |
| `rtl/` | the logic, `hohlok_logic` and its blocks, and the loop filter's co-simulation wrapper |
| `model/` | the real-number models, their fit (`fit.py`), runs (`run.py`), the jitter budget (`jitter_budget.py`) and the logic bench's typical parameters (`params/`, generated) |
| `benches/` | the signoff benches (`banks.py`, `model.py`, `logic.py`, `retime.sp`, `postdiv.sp`, `chain.sp`, `pushing.sp`), the transistor loop (`loop.py`), the supply step while locked (`supply_step.py`, with `supply_lock_tb.sv`) and the supply shares by block (`supply_blocks.py`), power by block (`power_blocks.py`), the crossings (`crossings.py`, `crossings.toml`), the measurement code `measure.py`, and `blocks/` with each block's own bench |
| `tests/` | tests of the measurement code, fit, model and budget, the logic's unit benches (`rtl/`), inputs written here (`cases/`), files from elsewhere (`fixtures/`, none yet) and deliberate test bugs (`faults/`) |
| `signoff/` | the locked limits, the configurations of the IP and of the drawn core, and the list of open items |
| `doc/` | datasheet, design review, design failures and plots |
| `layout/` | `dco_core.py`, the drawing of the DCO core |
| `scripts/` | the block-bench runner, the parameter generator, the plot generators and the merge of the extracted netlist |
| `sw/` | the C bring-up code, and in `sim/` its Verilator testbench, scenarios and runner |
| `flow/` | the OpenROAD-flow-scripts configuration, SDC and run script of the logic, and the reader of its reports |
