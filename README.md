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

Rows marked "extracted" come from transistor netlists of the blocks with the DCO core extracted from its layout (the other blocks are schematics with estimated wire loads). signoff's own table marks these rows "met on the schematic", because the coils and the other blocks in those benches have no layout. Rows marked "model" come from the real-number model fitted at each corner to block runs of that corner (`benches/model.py`). Every figure below comes from the CI run of commit 546766f on 2026-12-23 (`.ci/run` on a clean clone with an empty HOME, `signoff run` whole on both configurations), unless its cell says otherwise; a range is the spread over the 8 mismatch samples of a corner. The CI run of 74a693f, before the routed logic and the bring-up code, gave the same figures for every other row.

| Row | Source | Limit | tt_1p20v_25c | ss_1p14v_125c | ff_1p26v_m40c |
|---|---|---|---|---|---|
| `band_low`, `f_low_ghz` | extracted | at most 3.90 GHz | 3.602 to 3.606 | 3.494 to 3.497 | 3.714 to 3.720 |
| `band_high`, `f_high_ghz` | extracted | at least 4.10 GHz | 4.213 to 4.217 | 4.121 to 4.124 | 4.296 to 4.305 |
| `core_band_top` (drawn core alone, `signoff/dco_core.toml`) | extracted | at least 4.10 GHz | | 4.122 (worst) | |
| `band_overlap`, `overlap_pct` | extracted | at least 30 % | 59.9 to 61.9 | 51.5 to 54.0 | 67.1 to 68.9 |
| `dco_startup`, `startup_gain` | extracted | at least 2 | 3.04 to 3.28 | 2.19 to 2.32 | 4.08 to 4.44 |
| `gate_stress`, `vgs_peak_v` | extracted | at most 1.65 V | 1.476 to 1.506 | 1.442 to 1.458 | 1.579 to 1.612 |
| fine step at coarse 32 | extracted | | 249 to 267 kHz | 213 to 229 kHz | 288 to 310 kHz |
| proportional step at coarse 32 | extracted | | 946 to 1134 kHz | 803 to 956 kHz | 1105 to 1295 kHz |
| `lock_time`, `lock_time_us`, worst of 64 seeds | model | at most 15 us | 12.457 | 12.313 | 12.425 |
| `search_residual` (project row), `search_residual_mhz` | model | at most 8 MHz | 4.219 | 0.955 | 1.580 |
| `limit_cycle`, `limit_cycle_pp_ps` | model | at most 5 ps | 2.966 | 3.023 | 3.311 |
| `random_jitter`, `rj_ps` (estimate) | model | at most 1.5 ps | 0.451 | 0.565 | 0.436 |
| `dco_phase_noise` (stretch), `dco_pn_1mhz_dbc` (estimate) | extracted | at most -112 dBc/Hz | -115.68 | -116.73 | -113.43 |
| `dco_power` (stretch), `dco_power_mw` | extracted | at least 8 mW | 17.78 | 13.79 | 22.49 |
| `lock_transistors_typical` (tt) and `lock_transistors`, `hold_cycles`, acquisition gear (two-run form) | model run, transistor check | at least 32 cycles | 75 | 71 | 64 |
| `lock_tracking` (project row), `tracking_hold_cycles`, tracking gear (two-run form) | model run, transistor check | at least 32 cycles | 74 | 69 | 75 |
| ten transistor cycles, acquisition gear: count errors, sign errors, worse correction a cycle | extracted | 0, 0, toward balance | 0, 0, 0.425 ps | 0, 0, 0.053 ps | 0, 0, 2.072 ps |
| ten transistor cycles, tracking gear: count errors, sign errors, mean move of both decisions a cycle | extracted | 0, 0, at least half the shift | 0, 0, 1.102 ps | 0, 0, 1.012 ps | 0, 0, 1.193 ps |
| `settling_agreement`, `settle_mismatch_pct` | model and extracted | at most 20 % | 1.0 | 2.0 | 1.7 |
| tracking gear, the same comparison (no row) | model and extracted | | 6.6 | 12.3 | 10.8 |
| CPU of the transistor runs: both open-loop runs, then each gear's ten-cycle run | | | 9.1, 8.1 and 8.6 min | 8.6, 7.6 and 7.5 min | 9.7, 8.6 and 8.9 min |
| `power`, `power_mw`, last 8 cycles of the ten-cycle acquisition run | extracted | at most 60 mW at tt | 33.59 | 26.58 | 41.16 |
| `postdiv_min_phase`, `min_phase_ps` | schematic | at least 112 ps | 122.5 | 119.5 | 122.7 |
| `postdiv_fast_hot_low_supply` (project row), ff devices, 1.14 V, 125 C | schematic | at least 112 ps | 106.8 (not met, listed) | | |
| `retime_edge` (project row), `prop_delay_ps` | schematic | at most 1000 ps | 347.5 | 473.1 | 253.4 |
| `supply_pushing` (stretch), `mhz_per_v` | extracted | at most 50 MHz/V | 8.90 | | |
| `logic_bench`, `failures` (509 runs) | model at tt | 0 | 0 | | |
| `ref_loss_flag` and `ref_loss_freeze`, periods | model at tt | at most 4 | 3.896 and 3.896 | | |
| `logic_reset`, `reset_unknown_outputs` (Icarus) | logic | 0 | 0 | | |
| `logic_setup_slack`, `logic_hold_slack` (slow and fast Liberty, 5 % derate) | routed logic | at least 0 ns | 0.746 and 0.098 ns | | |
| `logic_route`, `route_violations` | routed logic | 0 | 0 | | |

The acquisition gear's worse correction is the mean move after the decisions that follow the crossing, where the integral, wound up on the way in, still carries the edge on; it is small at every corner but toward the balance point.

The loop rows use the specification's two-run form, because a 100-cycle closed transistor run costs 65 to 80 CPU minutes a corner. The `loop` bench fits the model at the corner, runs it from the 48 ps start for 100 cycles in each gear, and then runs ten reference cycles on transistors alone in each gear, started in lock from codes that two short open-loop runs of the same deck find: the acquisition gear from a 48 ps phase step, the tracking gear with no kick from 6 ps early. Each ten-cycle run must show exactly one feedback edge and 32 oscillator cycles a reference period, decisions of the right sign, and a correction toward the balance point (in the tracking gear at least half the proportional path's shift a cycle, from the mean of both decisions' moves). `hold_cycles` is the model run's count of trailing cycles within 10 ps of the final offset, and is 0 when that gear's transistor checks fail. `settle_mismatch_pct` compares the interpolated time in which the acquisition run corrects half of its step, model against transistors from the same first offset, codes and `prop` state. The compared model run takes the open-loop frequency that the transistor deck gave at those codes (a correction of +0.27, +2.55 and -4.33 MHz to the fitted `dco_f0_hz` at tt, ss and ff in the CI run of 74a693f), since the fit measures the DCO with an ideal bias and stand-in loads, and that static offset would otherwise drift the phase by up to 10 ps a cycle (see the design failures). With `tests/faults/dead_prop.patch` applied to a copy of 91e3797, the ten-cycle tracking run at typical moved the edge -0.81 ps a cycle and failed its check (a run by hand of `benches/loop.py --ten-cycle --gear tracking` on the typical parameters fitted in the CI run of 91e3797, 18.2 CPU minutes with its two open-loop runs).

The 100-cycle transistor runs are the make target `make loop`. Their last results are from commit 4f1c0f4 with the earlier RF-mode varactors, recorded in the design failures: at typical the acquisition run held 61 cycles and the tracking run stopped in ngspice at 490.7 ns; they have not been run again on the present core.

The crossings of the ranges were each run once by hand with `make crossings` (`benches/crossings.py`, on commit 2274ef8 with the varactor change, before the bias filter): at ss devices, 1.14 V, -40 C; ff devices, 1.14 V, 125 C; and tt devices with wcs and with bcs passives. Every block bench and the banks rows worked there, except the post-divider at ff, 1.14 V, 125 C (106.8 ps, kept as a project row and listed in `signoff/pending`), the TSPC benches at ss and -40 C, which found no operating point until they got an `rshunt` of 1e12 ohm, and the detector's 1 ps sign test at ff, 1.14 V, 125 C, whose threshold sits at -4.5 ps. They have not been run again since the core was drawn: `make crossings` simulates the schematic core, and the extracted core has been run only at the three corners of the specification.

Random jitter and phase noise are estimates from simulated sensitivities and device noise (`model/jitter_budget.py`): an impulse-sensitivity transient with 24 charge kicks and `.noise` at 24 bias points along the cycle, and `.noise` at the switching points of the reference and feedback edges, with an assumed reference floor of -150 dBc/Hz. The noiseless limit cycle is listed apart and is not random jitter. `doc/phase_noise.png` shows phase noise by source at typical on the extracted core, from the parameters that the CI run of 74a693f fitted (`python3 model/jitter_budget.py --corner tt_1p20v_25c --params ... --extracted build/extracted/dco_core_merged.spice --plot doc/phase_noise.png`): -115.7 dBc/Hz at 1 MHz, where the pair gives 61 % of the noise, the bias 18 % and the limiters 13 %.

The plots are made by `make plots` (`scripts/plots.py`) from the runs named in their titles: `doc/tuning_curves.png` from `make banks-sweep` on the extracted core at the three corners (by hand on 74a693f), and `doc/lock_transient.png` from the loop bench's folder of the CI run of 74a693f at typical, where the model and the transistors correct half of the 48 ps step in 35.58 and 35.95 ns.

CI time: the CI run of 546766f took 47 minutes on all 8 cores of this machine (tests, drawing and extraction and `signoff/dco_core.toml` in about 2 minutes, the spec stage of `signoff/hohlok.toml` in 27 and its faults in 19), 17 minutes over the 30-minute aim. The spec stage is led by the loop bench, about 30 CPU minutes a corner (the fit 4, two open-loop runs 9, then both gears' ten-cycle runs of about 8 side by side), and the routed logic's flow takes 11.5 minutes on one core. The time on a 2-core machine was not measured for this state. Its runs, taken one at a time, add up to about 153 minutes of wall time in this CI run, and the loop bench's second thread adds about 25 CPU minutes, so the spec stage on two cores comes to about 90 minutes; with the faults stage (22 minutes on two cores for 91e3797, whose faults were the same) and the rest, about 115 minutes against CI's 120. The CI run of 91e3797, with the schematic core, measured 105 minutes held to 2 cores.

## Drawn DCO core

`dco_core` is drawn by `layout/dco_core.py` (klayout.db with the kit's PCells and standard cells; `make layout` writes `build/gds/dco_core.gds`, never committed): a strip of 452.83 x 95.00 um (43,019 um2), mirrored about its axis with `tank_p` above and `tank_n` below, a cross-quad pair, two 6 um TopMetal2 rails on the tank nodes, and the coil ports `tank_p`, `tank_n` and `cs` as TopMetal2 pins at the left edge (`doc/layout.png`, made by `scripts/layout_png.py`). `make extract` writes Magic's netlist and merges each device's parallel fingers (`scripts/merge_extracted.py`), and both configurations simulate that netlist. `signoff run signoff/dco_core.toml` by hand on the working tree of the commit that sized the fine drivers: DRC without a violation, LVS match, `core_band_top` 4.122 GHz at the worst corner (ss, extracted layout), the layout fault caught, SIGNOFF PASS.

The banks bench at typical, run by hand on the same working tree (`benches/banks.py --corner tt_1p20v_25c`, with `--extracted build/extracted/dco_core_merged.spice` for the second column):

| Figure | schematic | extracted layout |
|---|---|---|
| band edges `f_low_ghz`, `f_high_ghz` | 3.651, 4.460 GHz | 3.605, 4.215 GHz |
| fine step at coarse 32 | 564 kHz | 252 kHz |
| proportional step at coarse 32 | 2290 kHz | 1004 kHz |
| start-up gain | 3.15 | 3.09 |
| amplitude, smallest over the runs | 0.533 V | 0.532 V |
| overlap of the bands | 83.4 % | 60.6 % |

The extraction sets the kit's post-layout device model, which gives the 0.13 um varactors about half the step of the schematic's pre-layout model, so the fine units were resized for the extracted core and the schematic's steps are now about twice the design's; the wiring adds 214.9 fF to each tank node (see the design failures and review). The table of results above comes from the extracted core. In the CI run of 6d2de2a with the extracted core in every bench, the ten-cycle acquisition run at ff failed its correction check, because the fine bits' equal drivers switched up to 2 ns apart (see the design failures); the drivers are now sized with the bit's load.

## Tools

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). `signoff run signoff/hohlok.toml` runs every bench at the three corners of the specification and holds each figure to its limit. Only its last line SIGNOFF PASS means signed off; SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. The drawn core needs KLayout's Python module (`klayout`, installed by `.ci/run` from PyPI) and the Magic and Netgen that `signoff` runs. Other tools are ngspice 45 with XSPICE and its Icarus co-simulation library (`ivlng`), Icarus Verilog, Verilator 5.036 or newer (the bring-up code's testbench), Yosys with `read_slang` and OpenROAD-flow-scripts with the ihp-sg13g2 platform under `$FLOW_HOME` (the routed logic), Python 3 with NumPy, pytest and matplotlib, and the SG13G2 kit under `$PDK_ROOT`. `.ci/run` installs what a registry serves and stops with a message when one of the others is missing.

## Commands

| Command | What it does |
|---|---|
| `make signoff` | the main job: draws and extracts the DCO core, then `signoff run` on `signoff/hohlok.toml` and `signoff/dco_core.toml`, every bench at the three corners (about 47 minutes on 8 cores) |
| `make test` | the tests: measurement code, the logic's unit benches and reset test, the loop filter's testbench, the behavioural smoke loop and the bring-up code's scenarios (`make test-sw`) |

Further targets: `make loop-ten` (the loop in its two-run form at `CORNER`, by hand on the schematic core, whose operating point at typical is not found at present, see the design failures), `make model` (the model bench at `CORNER`), `make logic` (the logic bench), `make loop` (the 100-cycle transistor loop in both gears, about an hour of CPU a gear), `make banks`, `make banks-sweep` (with `EXTRACTED=build/extracted/dco_core_merged.spice` for the drawn core), `make bench-BLOCK` (a block's own bench at `CORNER`), `make blocks`, `make crossings` (every block bench at the crossings of the ranges), `make params` (regenerates `model/params/tt_1p20v_25c.txt`, the logic bench's typical parameters), `make smoke`, `make plots`, `make layout` (the drawn core's GDS), `make extract` (its extracted and merged netlist), `make banks-extracted` (the banks bench on it), `make flow` (the routed logic), `make test-sw`, `make power` (power by block) and `make release` (`signoff run --release` on both configurations, which fails while `signoff/pending` holds a row).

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
| ref | fb | Gray count of reference edges | two flip-flops on the falling `fb` edge | `watchdog.sync_gray_to_fb` |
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

The routed logic has 4,364 cells, 594 of them flip-flops, in 72,779 um2 of standard cells (without 9,106 um2 of fill and decap) on a core of 397 x 397 um at 46 % utilisation. Its worst setup slack is 0.746 ns (slow corner, from `early` to the lock detector's window), its worst hold slack 0.098 ns (fast corner), and the router leaves no violation. The run takes about 6 minutes on two cores and is the bench `flow` of `signoff/hohlok.toml`.

## Bring-up code

`sw/` holds C bring-up code written against the registers above (`sw/hohlok.h`, `sw/hohlok_bringup.c`). It reaches the block only through a small access layer (`sw/hohlok_access.h`): 32-bit register reads and writes, and waits of reference cycles or microseconds, which on a CPU are memory-mapped accesses and a timer. `hohlok_start_and_lock` checks ID, writes `enable` and `start` and polls STATUS until `locked` or `cal_fail`; `hohlok_band_code` reads CODES; `hohlok_set_postdiv` changes the output without a restart and reads it back; `hohlok_ride_ref_loss` waits out a reference loss, checks that the codes held still, and waits for the relock. Every call returns a status code.

`make test-sw` builds a Verilator testbench into `build/sw/` and runs five scenarios on the typical parameters with fixed seeds. The C program steps the model and the logic, and each register access posts a transfer to an APB master in the testbench through exported DPI functions. The testbench also holds a reference that can be stopped, and a behavioural post-divider that times the output edges; it stands in for the transistor post-divider only there. Results of the run by hand on the working tree after 74a693f (Verilator 5.046):

| Scenario | Pass condition | Exit status | Result |
|---|---|---|---|
| `lock` | STATUS.locked within 15 us of the start | 0 | locked after 11.447 us, read at 11.550 us |
| `band` | CODES inside both banks and equal to the logic's codes | 0 | coarse 29, fine 83 |
| `postdiv` | 4.0, 2.0, 1.0 and 4.0 GHz in turn: select read back, mean period within 0.01 %, lock held | 0 | 250.0001, 499.9999, 1000.0003 and 250.0002 ps |
| `refloss` | reference stopped for 10 us: `ref_lost` set, codes unchanged, relock within 15 us | 0 | flag read after 90 ns, codes 29 and 83 throughout, relock 3.008 us after the return |
| `noref` | no reference at all: `cal_fail` with `ref_lost` and no lock | 3 | `cal_fail` read 13.500 us after the start |

Verilator runs the model from a copy in `build/sw/model/` patched in two places, because Verilator 5.046 truncates `$realtime * 1e-12` to whole picoseconds and its `$sscanf` returns -1 when a line ends before the last conversion; the runner stops if the model no longer matches the patches. Verilator older than 5.036 is refused, since Debian 13's 5.032 crashes in the model's `disable fork` (see the design failures).

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block, and the upper levels `dco_osc` and `hohlok_analog` |
| `rtl/` | the logic, `hohlok_logic` and its blocks, and the loop filter's co-simulation wrapper |
| `model/` | the real-number models, their fit (`fit.py`), runs (`run.py`), the jitter budget (`jitter_budget.py`) and the logic bench's typical parameters (`params/`, generated) |
| `benches/` | the signoff benches (`banks.py`, `model.py`, `logic.py`, `retime.sp`, `postdiv.sp`, `postdiv_crossing.py`, `pushing.sp`), the transistor loop (`loop.py`), power by block (`power_blocks.py`), the crossings (`crossings.py`, `crossings.toml`), the measurement code `measure.py`, and `blocks/` with each block's own bench |
| `tests/` | tests of the measurement code, fit, model and budget, the logic's unit benches (`rtl/`), inputs written here (`cases/`), files from elsewhere (`fixtures/`, none yet) and deliberate test bugs (`faults/`) |
| `signoff/` | the locked limits, the configurations of the IP and of the drawn core, and the list of open items |
| `doc/` | datasheet, design review, design failures and plots |
| `layout/` | `dco_core.py`, the drawing of the DCO core |
| `scripts/` | the block-bench runner, the parameter generator, the plot generators and the merge of the extracted netlist |
| `sw/` | the C bring-up code, and in `sim/` its Verilator testbench, scenarios and runner |
| `flow/` | the OpenROAD-flow-scripts configuration, SDC and run script of the logic, and the reader of its reports |
