# tests/faults

Deliberate test bugs. Each is a patch (for `patch -p1` from the project's root) whose first lines say that it is a deliberate test bug. The entries under `[[fault]]` in `signoff/hohlok.toml` and the one in `signoff/dco_core.toml` apply theirs to a copy of the project, and the named row or check must fail there.

| Patch | Slip | Row that must fail |
|---|---|---|
| `watchdog_rising_fb.patch` | the reference watchdog samples its Gray count on the rising `fb` edge, with its synchronizer and detector on that edge too | `logic_bench` (the logic bench's reference-stop cases, whose samples then fall within 1 ns of the count's transitions) |
| `prop_varactor_m16.patch` | the proportional varactor takes fine bit 4's multiplier, four times its step | `prop_step_typical` (prop bench, two runs of the banks deck at typical), so that the planted copy runs two short transients |
| `retime_rising_edge.patch` | the retiming flop of the proportional path is clocked on the rising reference edge | `retime_edge` (retime deck) |
| `cml_div2_dc_feed.patch` | the divider's latches take their clocks straight from `dco_buffer`, bypassing the ac coupling | `divider_chain_cold`, the limit of `divider_chain` at ss_1p14v_m40c, where the starved divider stops, so that the planted copy runs the chain deck once |
| `layout_swapped_coarse.patch` | in the drawing the inputs of coarse bits 4 and 5 are swapped at the bank drivers (`layout/dco_core.py`, rebuilt by `make layout`) | LVS of `signoff/dco_core.toml` |
| `dead_prop.patch` | the proportional varactor's driver input is tied low | not a `[[fault]]`: the ten-cycle tracking run fails its frequency checks with it (the tank stays on one side of 32 times the reference), run by hand (see the README) |

