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

Figures come from the schematic (transistor netlists of the blocks, no extraction); no block is drawn yet and the real-number model is not built. Each figure names the run that made it. `signoff run signoff/hohlok.toml` is the judge, and its last line in CI is SIGNOFF OPEN while the items in `signoff/pending` stay open.

| Row | Limit | tt_1p20v_25c | ss_1p14v_125c | ff_1p26v_m40c | Run |
|---|---|---|---|---|---|
LOOP_ROWS
| `band_low`, `f_low_ghz` | at most 3.90 GHz | 3.636 to 3.639 | met | met | `banks`, 8 samples a corner |
| `band_high`, `f_high_ghz` | at least 4.10 GHz | 4.384 to 4.389 | met | met | `banks`, 8 samples a corner |
| `band_overlap`, `overlap_pct` | at least 30 % | 62.8 to 64.5 | met | met | `banks`, 8 samples a corner |
| `dco_startup`, `startup_gain` | at least 2 | 3.10 to 3.21 | 2.24 | met | `banks`, 8 samples a corner |
| `gate_stress`, `vgs_peak_v` | at most 1.65 V | 1.475 to 1.495 | met | 1.585 | `banks`, 8 samples a corner |
| fine step | | 253 to 264 kHz | | | `banks` |
| proportional step | | 1011 to 1084 kHz | | | `banks` |
| overlap, all 64 codes | | 63.19 % (composed 63.82 %) | | | `make banks-sweep` |
| `supply_pushing` (stretch) | at most 50 MHz/V | 28.07 | | | `pushing` deck |
| `postdiv_min_phase` | at least 112 ps | 122.5 | 119.5 | 122.7 | `postdiv` deck |
| `realign_ps` of `tspc_div16` | within 700 ps | 224 | 427 | 349 | `make bench-tspc_div16 CORNER=...` |


## Tools

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). `signoff run signoff/hohlok.toml` runs every bench at the three corners of the specification and holds each figure to its limit. Only its last line SIGNOFF PASS means signed off; SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. Other tools are ngspice 45 with XSPICE and its Icarus co-simulation library (`ivlng`), Icarus Verilog, Python 3 with NumPy and pytest, and the SG13G2 kit under `$PDK_ROOT`. `.ci/run` installs what a registry serves and stops with a message when one of the others is missing.

## Commands

| Command | What it does |
|---|---|
| `make loop` | the main job: the closed transistor loop at tt_1p20v_25c in both gears with its figures (two ngspice runs at once after an open-loop run, each over an hour of CPU) |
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
