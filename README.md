# hohlok

hohlok is a 4.0 GHz bang-bang digital PLL for the clock generator of a system on chip, in IHP SG13G2 at 1.2 V. It multiplies a 125 MHz reference by 32, and a glitch-free post-divider gives 4.0, 2.0 or 1.0 GHz. The oscillator is a PMOS-only cross-coupled LC DCO fed through a coil instead of a tail source, tuned by a 6-bit cap_cmim coarse bank, a 7-bit PMOS inversion-varactor fine bank and one proportional varactor. A sense-amplifier flip-flop compares the divided clock with the reference, and its decision, retimed on the falling reference edge, drives the proportional varactor directly and feeds the integral loop filter in SystemVerilog.

```
 ref_in --[ref_buffer]--+------------------------------------------+
                        v                                          v
 fb (125 MHz) --> [bbpd_saff] --> [bbpd_retime] --prop (0.9 V)--> [dco_core]==[coil_tank]
       ^             (ref rise)     (ref fall)  |                 |  cs ==[coil_feed]== vdd
       |                                        early              | tank_p/n
       |  hold                                  v                  |
 [tspc_div16] <--+-- [cml_to_cmos] <-- [cml_div2] <-- [dco_buffer fb] <--+
                 |                                                       |
                 +--> [tspc_count16]          [loop_filter] -- fine[6:0] |
                                                                         |
 clk_out_p/n <-- [out_driver] <-- [postdiv /1 /2 /4] <-- [dco_buffer out] <--+
                      ^ vbn, vbp, vb, vvar from [bias_rppd]
```

A higher coarse or fine code adds capacitance and lowers the frequency. `early` is high when the feedback edge comes before the reference edge.

## Results

Figures come from the schematic (transistor netlists of the blocks, no extraction); no block is drawn yet and the real-number model is not built. `signoff run signoff/hohlok.toml` is the judge, and its last line in CI is SIGNOFF OPEN while the items in `signoff/pending` stay open. Unless a cell says otherwise, a figure comes from the CI run of commit b255d44 on 2026-12-22 (`.ci/run` on a clean clone, `signoff run` whole, SIGNOFF OPEN, 70 minutes on 8 cores); a range is the spread over the 8 mismatch samples of a corner. CI makes the 100-cycle loop runs at typical alone, so the ss and ff cells of the loop rows come from the CI run of commit 4f1c0f4, as printed by its loop command, which made them at every corner with the same circuits and deck.

| Row | Limit | tt_1p20v_25c | ss_1p14v_125c | ff_1p26v_m40c | Run |
|---|---|---|---|---|---|
| `lock_transistors_typical` (tt) and `lock_transistors`, `hold_cycles`, acquisition gear | at least 32 cycles | 61 | 61 (4f1c0f4) | no figure: ngspice stopped at 70.5 ns (4f1c0f4) | `loop` |
| `settle_ns`, acquisition gear, from a 48 ps start | | 312 ns | 312 ns (4f1c0f4) | no figure (4f1c0f4) | `loop` |
| final offset, acquisition gear (mean of the last 16 cycles) | | 9.2 ps | 14.1 ps (4f1c0f4) | no figure (4f1c0f4) | `loop` |
| `lock_tracking_typical` (project row, tt), `tracking_hold_cycles`, tracking gear with no kick | at least 32 cycles at tt | no figure: ngspice stopped at 490.7 ns | 23 (4f1c0f4) | no figure: ngspice stopped at 97.9 ns (4f1c0f4) | `loop_tracking` |
| `power`, `power_mw` (whole supply, output at 4.0 GHz) | at most 60 mW at tt | 33.5 | 26.5 (4f1c0f4) | no figure (4f1c0f4) | `loop` |
| `preset_error_mhz` | | 0.52 | -0.47 (4f1c0f4) | no figure (4f1c0f4) | `loop` |
| `cpu_minutes` (open-loop run and the acquisition closed run) | 30 for the one-run form | 65 | 78 (4f1c0f4) | no figure (4f1c0f4) | `loop` |
| `band_low`, `f_low_ghz` | at most 3.90 GHz | 3.636 to 3.639 | 3.518 to 3.520 | 3.759 (sample 1 only) | `banks` |
| `band_high`, `f_high_ghz` | at least 4.10 GHz | 4.384 to 4.389 | 4.272 to 4.276 | 4.492 (sample 1 only) | `banks` |
| `band_overlap`, `overlap_pct` | at least 30 % | 62.8 to 64.5 | 53.2 to 55.5 | 70.7 (sample 1 only) | `banks` |
| `dco_startup`, `startup_gain` | at least 2 | 3.10 to 3.21 | 2.21 to 2.28 | 4.35 (sample 1 only) | `banks` |
| `gate_stress`, `vgs_peak_v` | at most 1.65 V | 1.475 to 1.495 | 1.445 to 1.456 | 1.589 (sample 1 only) | `banks` |
| fine step | | 253 to 264 kHz | 207 to 215 kHz | 312 kHz | `banks` |
| proportional step | | 1011 to 1084 kHz | 796 to 882 kHz | 1245 kHz | `banks` |
| tank amplitude, single-ended | | 0.529 to 0.536 V | 0.496 to 0.504 V | 0.545 V | `banks` |
| overlap, all 64 codes | | 63.19 % (composed from 14 points: 63.82 %) | | | `make banks-sweep`, run by hand on commit b756a77 (the same circuits) |
| `supply_pushing` (stretch) | at most 50 MHz/V | 28.07 | | | `pushing` deck |
| `postdiv_min_phase` | at least 112 ps | 122.5 | 119.5 | 122.7 | `postdiv` deck |
| `realign_ps` of `tspc_div16` | within 700 ps | 224 | 427 | 349 | `make bench-tspc_div16 CORNER=...`, run by hand |

At ff_1p26v_m40c, mismatch samples 2 to 8 of the banks bench stop in ngspice with a time step too small within the first 40 ps (on the supply branch, on `prop`, or at a fine-bank varactor's gate node), so the five rows of that bench are open at ff (see `doc/failures.rst` and `signoff/pending`).

Each corner's loop run takes about an hour of CPU (row `cpu_minutes`, 65 minutes at typical, of which 10 are the open-loop run). For that case the specification gives a two-run form: the settling run on the behavioural oscillator and dividers fitted at that corner, and ten reference cycles on transistors alone, started in lock. That form needs the real-number model and is not built yet (`loop_two_run_form` in `signoff/pending`). Six 100-cycle runs do not fit CI's two hours on a machine with two cores, so CI makes them at typical alone, where row `lock_transistors_typical` needs them, and at ss and ff both loop benches fail with that reason (row `lock_transistors` is open). `make loop CORNER=...` makes them at any corner by hand.

The closed runs stop in ngspice with a time step too small at a fine-bank varactor's gate node in the kit's RF model in three places: the tracking-gear run at 490.7 ns at typical (again in the CI run of b255d44) and at 97.9 ns at ff_1p26v_m40c, and the acquisition run at 70.5 ns at ff. Those cells have no figure, and row `lock_tracking_typical` is open (see `doc/failures.rst`).

Plots (generated by `scripts/plots.py` from the runs named in their titles): `doc/lock_transient.png` (phase offset and fine code of both closed runs at typical) and `doc/tuning_curves.png` (every coarse band at typical).

## Tools

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). `signoff run signoff/hohlok.toml` runs every bench at the three corners of the specification and holds each figure to its limit. Only its last line SIGNOFF PASS means signed off; SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. Other tools are ngspice 45 with XSPICE and its Icarus co-simulation library (`ivlng`), Icarus Verilog, Python 3 with NumPy and pytest, and the SG13G2 kit under `$PDK_ROOT`. `.ci/run` installs what a registry serves and stops with a message when one of the others is missing.

## Commands

| Command | What it does |
|---|---|
| `make loop` | the main job: the closed transistor loop at tt_1p20v_25c (or `CORNER=...`) in both gears with its figures (two ngspice runs at once after an open-loop run, each about an hour of CPU) |
| `make test` | the tests: measurement code, the loop filter's testbench and the behavioural smoke loop |

Further targets: `make banks` (the banks bench by hand at `CORNER`), `make banks-sweep` (all 64 coarse codes at typical), `make bench-BLOCK` (a block's own bench at `CORNER`, default tt_1p20v_25c), `make blocks`, `make smoke`, `make signoff` and `make plots`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block, and the upper levels `dco_osc` and `hohlok_analog` |
| `benches/` | the signoff benches (`banks.py`, `loop.py`, `postdiv.sp`, `pushing.sp`), the smoke loop, the measurement code `measure.py`, and `blocks/` with each block's own bench |
| `rtl/` | the loop filter and its co-simulation wrapper |
| `tests/` | tests of the measurement code, the loop filter's testbench (`rtl/`), inputs written here (`cases/`), files from elsewhere (`fixtures/`, none yet) and planted faults (`faults/`, none yet) |
| `model/` | the real-number models (not built yet) |
| `signoff/` | the locked limits, the configuration and the list of open items |
| `doc/` | design review, design failures and plots |
| `scripts/` | the block-bench runner and the plot generator |
