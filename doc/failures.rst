Design failures
===============

Each failure met while designing is kept here with its cause and fix, grouped by block.

dco_core
--------

Start-up against the power budget
   Without a tail source the pair's gm is set by its own size, and at ss_1p14v_125c with a coil Q of 10 and coarse 63 a pair sized for 9 mW gave a start-up gain below 2. The pair was sized for the gain, and the core now draws about 15.4 mA (18.5 mW) at typical. The power row of the whole loop still holds, and the DCO's share is noted against its budget.

Gate stress
   With no tail the swing grew to about 1 V single-ended, and the gates, varactors and switches saw more than 1.65 V. PMOS diodes across the tank now conduct once the differential swing passes a threshold and hold the single-ended amplitude near 0.5 V, which gave a peak gate voltage of 1.59 V at ff_1p26v_m40c with the feed model of that time (see the feed coil's loss at DC below).

Varactors in the kit's RF mode
   The fine and proportional varactors were w=0.15u units of sg13_lv_pmos in the kit's RF mode. That mode adds 0.48 um to each finger's charge width and uses the non-quasi-static model with internal gate and bulk nodes. The banks bench at ff_1p26v_m40c (samples 2 to 8, within 40 ps) and the closed transistor loop at ff and at typical stopped at those nodes with a time step too small, and the 250 kHz step rested on the extra width: a unit shows 0.86 fF at 0 V in the RF mode and 0.16 fF in the standard model. The varactors are now in the standard model at w=0.68u, a width set from the C-V bench of one unit (``benches/blocks/varactor_cv.sp``) for 0.34 fF of large-signal step over a 0.5 V swing at typical. The banks bench then gives a fine step of 251 kHz and a proportional step of 1.02 MHz at 4.0 GHz, and all eight mismatch samples run at every corner. The earlier trial of the quasi-static model (below, under the closed loop) kept the 0.15u unit, which is why its fine range fell to a fifth.

Bias flicker at the pair's gates
   The jitter budget put the oscillator at -102.6 dBc/Hz at 1 MHz at typical, 95 % of it flicker noise of ``bias_rppd``'s replica and mirror on ``vbp``, which the 20 kohm gate resistors and 1.8 pF coupling capacitors pass below 4.4 MHz. The resistors' own thermal noise (-117.5 dBc/Hz together) also sat below that corner, where no filter upstream can reach it. ``vbp`` now comes through a 330 kohm rppd and 10 pF cmim low-pass (near 50 kHz), shorted by a switch for about 0.3 us after ``en`` so the oscillator still starts in under 0.2 us, and the gate resistors are 10 kohm. The bias term fell by 20 dB and the oscillator to -115.3, -116.2 and -114.1 dBc/Hz at tt, ss and ff (budget runs by hand). A first attempt with 5 kohm gate resistors did as well but went below the plan's 10 kohm. In a sizing step a w=2u bypass switch passed only 50 uA through its body effect and left ``vbp`` 0.17 V off when it opened, which a 10 pF capacitor and a w=10u switch fixed.

dco_core, drawn
---------------

Wiring of the drawn core against the estimate
   The schematic carried 30 fF of estimated wiring on each tank node and 20 fF on ``cs``. Magic's extraction of the first drawing gave 217 fF on each tank node: 98 fF to vss, 38 fF across the tank and 29 fF to ``cs``, most of it the interleaved source and drain strips of the pair and the limiters and the 40 um drain straps up to the rails, and 165 fF between the two switch nodes of coarse bit 5 (the strips of its 256 fingers and the interleaved straps), which adds to the capacitance of a bit that is off. On that netlist the band top at ss_1p14v_125c was 4.050 GHz against 4.10 (``signoff run signoff/dco_core.toml`` by hand on the first drawing). Fixed by the design, not the limit: the fixed tank capacitors went from two of 71 fF to two of 35 fF, the rails widen over the pair and limiters so that the drain straps are 7 um long, and the switch straps of the long rows are 1 um wide on a pitch of 3 um or more. The band top at ss then came to 4.199 GHz (banks bench by hand on the merged netlist of that drawing), and to 4.123 GHz after the varactor change below. The tank nodes now carry 214.9 fF each, equal on both sides.

Fine step halved on the extracted core
   Magic's netlist sets ``pre_layout=0`` on every device, and the kit's post-layout PMOS model has a charge length 30 nm shorter than the pre-layout one, which about halves the step of a 0.13 um varactor. With 0.68 um units the extracted core gave a fine step of 119 kHz at typical against 251 kHz on the schematic, and the overlap at the bit-5 carry came to 8.6, -10.9 and 25.7 % at tt, ss and ff against the 30 % of ``band_overlap`` (banks bench by hand on the merged netlist). The units are now 1.5 um: 252, 216 and 293 kHz of fine step, 1.03, 0.87 and 1.15 MHz of proportional step and 60.4, 52.3 and 67.6 % of overlap on the extracted core (the same runs), while the schematic with its pre-layout model now gives 564 kHz. The steps of the schematic are therefore no longer the design's; the rows judge the extracted core.

Transient of the extracted core finger by finger
   Magic writes each of the core's 994 mos fingers as its own device, and a run of the banks deck took about 45 s against about 4 s on the schematic, which would have taken the loop bench far past CI's time. ``scripts/merge_extracted.py`` merges fingers with the same model, size and nets into one device with ``m`` (78 devices) and keeps every capacitor; both configurations simulate that netlist (``extracted`` of the ``dco_core`` cell). At typical the band top was 4.15256 GHz finger by finger and 4.15223 GHz merged, on the first drawing, and the whole banks bench took 67 s.

Rules met while drawing
   The schematic's capacitor sizes were off the 5 nm grid (4.637 um and others) and are rounded to it. Contacts at the ends of a gate bar stood wider than the poly (Cnt.g), and rows placed at computed origins put vias and contacts off the grid (V1.c, CntB.a1); the bars now reach 0.15 um past the last contact and every row's origin is snapped. The PCell's TopMetal1 top plate is inset by 0.01 to 0.43 um depending on the capacitor's size, which brought a unit's and a divider's plates 1.23 um apart (TM1.b): they are now 2.2 um apart. TopVia2 arrays of two shapes overlapped (TV2.b), and the rail's widening over the pair was wider than 30 um without slits (Slt.c.TM2); it is four strips of 10 um.

Tank wiring inductance of the strip
   The first drawing was a strip of 453 x 95 um whose two TopMetal2 rails, 6 um wide and 89 um apart, ran its whole length. The estimate from the drawing (``scripts/tank_wiring.py``) gave 217 pH of loop inductance and 0.59 ohm between the coil ports and the tank's capacitance-weighted position, 162 um out, against the 50 pH that ``core_wiring_inductance`` allows. With it in series with the coil the ``core`` bench put the band's top at 3.871 GHz at typical (4.215 GHz without it), so the oscillator would not have reached 4.0 GHz in silicon. The core was redrawn compact (below).

Current path of the first wiring estimate
   The estimate first sent the current from a port to a tap by the shortest Manhattan way, which tied between the pair's strips and ran 16 um along the 2 um collector. It now takes the way of least resistance.

Band top at ss with the wiring in place
   On the compact core with its 26 pH in series with the coil, the ``core`` bench gave 4.089 GHz at ss_1p14v_125c against ``core_band_top``'s 4.10 (4.132 GHz without the inductance). The fixed capacitors went from 35 to 22 fF each, which put the band's top at 4.140 GHz there, and the lowest of the 8 mismatch samples of the banks bench at 4.137 GHz.

Rules met drawing the compact core
   Varactor groups stacked 1.8 um apart broke the buried layer's spacing (NBL.c, NBL.d), since the ``ntap1`` cell draws nBuLay; groups are 4.1 um apart in a column with a 5.0 um margin between columns. TopVia2 arrays snapped via by via to the 5 nm grid left 1.055 um gaps (TV2.b); an array now snaps its start and steps whole pitches. The ``tank_n`` landing of the fixed capacitors formed a 1.08 um diagonal neck on TopMetal1 with the limiters' collector (TM1.a), and the capacitors' top plates sat within 1.64 um of that collector (TM1.b), again when the capacitors shrank to 3.8 um; the landing is aligned with the collector, and the capacitors sit 1.7 um above it with their right edges fixed. With 16 proportional units (the planted fault) the last fine column widened into the drive-line crossing, which is now placed from the fine bank's drawn edge.

Unequal tank nodes on the compact core
   The ``cs`` riser ran under ``tank_p`` alone and gave it 4.6 fF more coupling to ``cs`` than ``tank_n``. A mirrored TopMetal1 stub under ``tank_n`` evens the two.

The feed coil's loss at DC
   The feed coil was a pi model whose series resistance was set for its Q at 8 GHz (4.8 to 5.8 ohm over the coil Q range), and that resistance also carried the core's DC current, so ``cs`` sat 72 to 89 mV below the supply while the ``vbp`` replica's source sat at the supply. The pair ran at less overdrive than its replica, and the amplitude and start-up gain rested on a drop that no coil has. The coil model now has a DC resistance of 1.2 ohm (about 1 mm of 10 um TopMetal2 and its underpass, with aluminium's tempco) and a parallel loss across the inductance that makes up the Q at 8 GHz, and the replica's source sits behind an ``rppd`` that drops what the feed drops at the core's current.

Gate stress with the corrected feed
   With the corrected feed the core drew 19.4 mA at typical against 15.4 mA, and the single-ended amplitude rose from 0.535 to 0.59 V. The peak across the pair's gate and drain, which is ``vbp`` plus about 1.85 times the amplitude, reached 1.690 V at ff_1p26v_m40c against the 1.65 V of ``gate_stress`` (banks bench by hand on the extracted core). A replica current 18 % lower gave 1.687 V, because ``vbp`` rose by what the amplitude fell. Limiters half as wide again gave 1.546 V but lowered the band top by 72 MHz, which the 32 MHz of margin at ss_1p14v_125c cannot take. Fixed with a 3.6 ohm feed resistor beside the coil and the replica's source resistor raised to match, so ``cs`` and ``vbp`` sit 70 mV lower at the same current: 1.583 V at ff, with a start-up gain of 2.47 at ss_1p14v_125c and the band top there at 4.132 GHz (banks bench by hand on the extracted core at a37cc2e).

The schematic's varactors at the pre-layout setting
   Magic writes ``pre_layout=0`` on every device, and the schematic's varactors kept the kit's default pre-layout setting, so the schematic's fine and proportional steps were about twice the drawn core's (581 against 259 kHz at typical). The schematic's varactors now carry ``pre_layout=0``. At typical the schematic gives 281.7 kHz of fine step and the extracted core 246.8 kHz (banks bench by hand at a37cc2e, both with the wiring estimate), a ratio of 0.876 against the 0.869 that the cube of their frequency ratio at coarse 32 predicts, so the two differ by the drawn core's wiring capacitance alone.

No operating point for the loop deck at ss on the extracted core
   In the first CI run with the extracted core in the loop, the loop bench stopped at ss_1p14v_125c before its first open-loop run: the transient's operating point failed in gmin and source stepping, with singular-matrix warnings at the divider's clock node. The same deck with the schematic core found its operating point, and the extracted core has no node without a DC path other than the resistor bodies that Magic ties off with 1e15 ohm (tying those with 1 Gohm did not help). The CML divider ring and the cross-coupled pair each have a singular balance point, and the extracted capacitances moved Newton's path onto it. The loop deck now sets ``rshunt=1e12`` (1 pA a volt on every node, far below every bias current), and the operating point was found at once (a run by hand of the loop bench at ss_1p14v_125c on the extracted core).

Fine bits switching 2 ns apart
   In the CI run of 6d2de2a the ten-cycle acquisition run at ff_1p26v_m40c moved the feedback edge 2.4 ps further late after two late decisions, so its correction check failed and ``lock_transistors`` read 0 cycles there. Every fine bit had a ``sg13g2_buf_1`` from ``vvar``, and bit 6 carries 64 times the well and varactor load of bit 0. On the code change from 72 to 55 after the crossing, bit 6's drive node took 957 ps to its midpoint and 1.9 ns to 90 %, while the bits that turn on took 120 to 520 ps, so the frequency first fell for about 2 ns before it rose to its new value (a transient by hand of the extracted core at ff with the coils and an ideal ``vvar``). The drivers are now sized with the bit's load (``buf_1`` for bits 0 to 2, then ``buf_2``, ``buf_4``, ``buf_8`` and ``buf_16``), which widens the strip by 16.8 um. The same ten-cycle run at ff then moved the edge 2.07 ps a cycle back toward balance after its late decisions and passed its checks (the loop bench by hand at ff_1p26v_m40c on the extracted core of the new drawing).

The loop deck on the schematic core at typical
   While the power bench was built, the loop deck's open-loop preset run at tt_1p20v_25c with the schematic core (coarse 29, fine 64) did not find its operating point, with the 1 Tohm shunt in place. The extracted core, which every configuration simulates, converges at all three corners. Not fixed, and not investigated further: ``make loop-ten`` and ``make power`` by hand on the schematic core stop there, so the power bench is run with ``EXTRACTED=``, and it also starts each measured run from the operating point of the same deck without its current probes (``.nodeset``), because the probes alone stopped gmin and source stepping at ss. Fixed later: the symmetric latches (``cml_to_cmos``, the divider and post-divider latches, the detector's sense amplifier and SR latch, the TSPC output splitter and the kit flops) had a balanced DC solution, and gmin stepping passed through it. A ``.nodeset`` on each pair removed the singular-matrix warnings but did not hold, because ngspice releases nodesets after the first gmin step and the latches relaxed to balance again (``cml_to_cmos`` at 0.734 V on both sides). The loop deck now holds every regenerative pair in one state that the running loop passes through with ``.ic``, which is kept through the whole operating point and released at the first time step, and a run fails when ngspice drops an ``.ic`` for a missing node. ``make loop-ten`` at tt_1p20v_25c on the schematic core then ran in 19.4 minutes with both ten-cycle gears passing their checks (run by hand on 147a8a0).

The band-top row judged on the schematic
   The first ``signoff/dco_core.toml`` listed the coils and the buffers as cells with no layout, and signoff then held ``core_band_top`` on the schematic. They are now included as SPICE (``spice.include``), so the row's bench holds only the drawn cell, and its figures name the layout.

Benches that ran by hand and not under signoff
   The CI run of 04e05d4 held to two cores failed at the banks, prop and model benches. The banks deck enabled ``bias_rppd`` through ``sg13g2_tiehi``, which the full standard-cell file has but signoff's netlist does not (it carries only the cells its blocks use), and the feed coil's loss was written with ``.param`` lines inside the subcircuit, which the jitter budget's netlist flattener rejects. Both benches had been run only by hand. The bias is now enabled from the supply and the loss expression is written out in the resistor's value. The prop bench then ran under ``signoff sim`` at typical (1004 kHz).

Phase noise at ff with the corrected feed
   With the corrected feed and the feed resistor the model bench at ff_1p26v_m40c gave -111.75 dBc/Hz at 1 MHz against the -112 of the stretch row ``dco_phase_noise`` (and -114.75 at typical, -116.44 at ss_1p14v_125c), where the CI run of f76c8f2 gave -113.05 (``signoff sim`` of the model bench on 56316db). The stretch row gates nothing and prints the miss. Not fixed yet: the larger current raised the amplitude and the pair's noise together, and the feed resistor's own noise and the cs node's lower Q have not been separated in the budget.

bias_rppd
---------

Core mirror at ss
   With PMOS mirror units of w=2u the diode's 0.7 V source-gate voltage at ss_1p14v_125c pushed the cascode device into triode (10 mV across it), and the reference current fell by 17 %. The mirror units were widened to w=10u, which restored saturation.

Flatter current
   Running the Vgs device at a higher current density raised its drain node to 1.05 V at ss through the body effect of the device above it, and the current collapsed. The change was reverted.

vvar reference
   A mirrored current into a resistor put ``vvar`` 32 mV low at ss. The reference was changed to a divider from an NMOS diode to vdd, whose shift over the corners cancels the supply's.

Regulator amplifier offset
   At ss the amplifier's NMOS pair went into triode, which gave an offset of 21 to 34 mV. Loads at the pass device's current density brought it to 2 to 3 mV.

vvar under load
   A w=8u pass device let ``vvar`` drop 38 mV under the 87 uA load of the bank drivers, because the amplifier's output reached its floor. A w=40u pass device fixed the drop but cut the phase margin to 22 to 37 degrees, and a 20 kohm and 5 pF lag network from the pass gate to vdd restored at least 62 degrees.

Pushing measured on an ideal bias
   The pushing deck held ``vvar`` at 0.9 V through 5 ohm and biased the pair from an ideal 200 uA replica, and gave 1.68 MHz/V at typical on the corrected feed. Nothing in it followed the supply as ``bias_rppd`` does. Over the 120 mV of tolerance at typical, ``vbp`` moves by 106 mV, so the pair's vsg grows by 14 mV as the replica current rises with the supply, and ``vvar`` follows the supply by 0.58 V/V through its reference divider. The deck now runs on ``bias_rppd``, the code buffers, the retimer's prop driver and the real feedback and output paths, all on the stepped supply. It gives -30.6 MHz/V at tt_1p20v_25c, -7.8 at ss_1p14v_125c and -69.4 at ff_1p26v_m40c (the pushing bench by ``signoff sim``, one run at each corner, on 92e0aa0). With ``vbp`` held at a fixed vsg the typical figure was -9.1 MHz/V, and with ``vvar`` held at its nominal value -23.5 (runs by hand of the same deck), so the replica current's supply dependence is the larger share. The row is judged at typical, where it holds, and the bias was not changed. The feedback chain's delay from the tank crossing to the ``fb`` edge shortens by 0.77 ps/mV at typical (1.21 at ss_1p14v_125c, 0.49 at ff_1p26v_m40c), about half of it in ``cml_to_cmos`` and half in ``tspc_div16``. At ss_1p14v_m40c, 60 mV under that corner's supply and so outside the supply range, ``cml_to_cmos`` lost edges and the divider stopped, and the deck prints no chain figure there.

Pushing by bias line (open)
   Each block on a supply of its own (``make supply-shares`` at tt_1p20v_25c on ff7ad36, the datasheet's supply sensitivity by block) puts -28.0 of the oscillator's -21.8 MHz/V in ``vbp``, which follows a 30 mV supply step by 25.27 mV, so the pair's source-gate voltage grows by 4.73 mV and its current with it. ``vvar`` follows by 0.575 V/V through its reference divider and gives -7.9 MHz/V. The pair on a ``vbp`` that followed the supply exactly would give +4.7 MHz/V, and the coarse switches' bias +8.2. Not fixed. Both shares sit inside ``bias_rppd``: a replica current that does not grow with the supply (its NMOS sink and the core mirror cascoded, so that ``vbp`` follows one to one) and a ``vvar`` reference taken from the rppd-referenced current rather than from a divider of the supply.

postdiv
-------

Short phase into the real out_driver
   With the 48u input pair of out_driver on the mux's 1 kohm loads, the mux output could not settle at 4 GHz, and the first high phase after a change from /4 to /1 came out at 97.6 ps at typical. A CML output buffer (8u pair, 280 ohm rppd loads, about 1 mA) now isolates the mux. One more buffer stage on the mux's select moves the select change well inside the c1 low phase, so the last 4 GHz phase before a change to /4 is no longer cut. The shortest phase is 122.5, 119.5 and 122.7 ps at tt, ss and ff (``signoff sim signoff/hohlok.toml postdiv`` at each corner), and the block takes 4.8 mA at typical.

Leaking latches at fast, hot and low supply
   At ff devices, 1.14 V, 125 C and bcs passives (a crossing of the ranges, ``benches/crossings.toml``) the shortest output phase around a change between /1 and /4 was 106.8 ps against 112, and 30.9 ps with typical passives. Waveforms showed the select a half c4 cycle early. The c2 and c4 clocks swung only about 0.21 V there (0.34 V at typical), because ``vbn`` gives a CML swing spread of about 2.4 to 1 over the crossings, and the closed side of the retiming latches then passed data. An extra latch clocked by c2 between the two c4 latches gave 111.4 ps. Larger divider loads gave 116.5 ps there but 67.3 ps at ss_1p14v_125c, wider clock pairs 90.4 ps, and CML clock buffers 99.2 ps or a 42.5 ps glitch at ss. Fixed by the select crossing and the replica bias below.

Select crossing from CMOS into CML
   Runs by hand of ``benches/postdiv.sp`` at the five corners showed why no choice of c4 edge could hold. The select flops launched on ``clk4``, a self-biased inverter on ``c4_n``, and m1 settled 265 to 845 ps after ``c4_n`` rose (ff_1p26v_m40c to ss_1p14v_m40c), a spread wider than the half cycle in which xr1a could take it. At ff_1p14v_125c m1 changed 350 ps after the edge on which xr1a closed, and with c4 at +-0.22 V xr1a and xr1b followed it within 130 ps. At ss_1p14v_m40c ``clk4`` swung only 0.28 to 0.80 V, and the flops took 0.6 ns from clock to q.

   First attempt: every tail from a replica loop, a differential converter for ``clk4``, and the flops moved to the rising edge of ``c4_p``. The shortest phase was 122.2 ps at ff_1p14v_125c and 121.8 ps at ss_1p14v_m40c, but 84.9 ps at ss_1p14v_125c, where m1 settled 982 ps after ``c4_n`` rose, against xr1a closing at 1000 ps (212 ps of converter and 270 ps of flop after the ``c4_p`` edge).

   Second attempt: the flops back on ``c4_n``, and a CML entry latch for each select bit clocked by ``clk4`` itself at full swing, open while ``clk4`` is low, ahead of xr1a and xr2a. At ss_1p14v_125c the dividers never started and the bench printed no figure. The replica amplifier's 4u PMOS mirror needed 0.74 V of source-gate voltage, its input pair went into triode, and ``vbl`` stuck at 0.58 V with the replica at 0.98 V against 0.76 V. ff_1p26v_m40c gave 122.8 ps. A 16u mirror keeps the replica within 8.4 mV of its reference at every corner (operating point of the replica with one latch).

   Third attempt, adopted: the second with the wide mirror and wire loads on the new nets. The entry latches hold while the flops change, with the flops' clock-to-q of at least 140 ps as hold margin on the same clock, and their outputs reach xr1a and xr2a 220 to 340 ps after ``c4_p`` rises, inside the open phase. The shortest phase is 122.5, 119.8, 122.6, 122.0 and 122.3 ps at tt_1p20v_25c, ss_1p14v_125c, ff_1p26v_m40c, ss_1p14v_m40c and ff_1p14v_125c (``signoff sim signoff/hohlok.toml postdiv`` at each corner), and ``benches/postdiv_crossing.py`` gives 122.3 ps. With typical passives at ff devices, 1.14 V and 125 C, the case that gave 30.9 ps, it is 121.8 ps (a run by hand of ``benches/postdiv.sp`` with those models). In the back-to-back case of the same runs every state is reached and the shortest phase is 119.6 ps (ss_1p14v_125c). A select pulse that reaches the flops just after a sampling edge is taken from 0.8 ns at tt and at both ff corners and from 0.9 ns at both ss corners, with no phase under 120.9 ps. The block takes 6.0 mA at typical, against 4.8 mA before, because the replica holds a third of the supply as the unit swing and the converter, the entry latches and the replica itself add about 0.55 mA.

No operating point for the loop deck at ss with both new dividers
   With the replica-biased post-divider and the AC-coupled feedback divider together, the loop deck's operating point at ss_1p14v_125c failed in gmin and source stepping again, while either block with the other's earlier netlist converged (runs by hand of the deck's first open-loop run to its first time step). Nodesets on the replica loop, the feedback divider's latches and ``cml_to_cmos`` did not help, and an ``.ic`` on those nodes converged only through source stepping. A shunt of 10 Gohm on every node, in place of 1 Tohm, lets dynamic gmin stepping converge. 100 pA a volt is far below any bias current, and the open-loop frequency at typical moved by 28 kHz with it. The loop bench then passed its ten-cycle checks at tt_1p20v_25c, ss_1p14v_125c and ff_1p26v_m40c (``signoff sim signoff/hohlok.toml loop`` at each corner, by hand on the working tree after bf23d8e).

``make power`` stops at 13.27 ns
   ``make power`` at typical, whose deck is the loop deck with a sensing source on each block's supply pin, stopped with a time step too small at 13.27 ns with the replica-biased post-divider, with either netlist of ``cml_div2``. The loop deck without the sensing sources runs through at the three loop corners. Not fixed. The datasheet's power by block is from before the redesign, and the post-divider's own current now comes from its deck (``idd_ma``).

out_driver
----------

Tail in triode
   A w=20u input pair left the tail node at 0.28 V, so the tail gave 3.4 mA and the swing was 0.29 V. A w=48u pair with a tail of 42 units fixed it.

bbpd_saff
---------

Unequal loads on fb and fb_b
   The closed loop at typical settled with the feedback edge about 9 ps late. The detector's own offset against the crossing of ``fb`` and ``fb_b`` was under 0.5 ps at every corner, but the 10 fF route capacitor in ``hohlok_analog`` sat on ``fb`` alone, so ``fb`` crossed mid-rail 10 ps after the crossing. ``fb_b`` now carries the same 10 fF, and the fitted balance point moved from +8.8 ps to -1.0 ps at typical. The logic's ``fb`` clock must be taken through its own buffer, so that its load stays off the detector.

Offset at fast and hot
   At ff devices, 1.14 V and 125 C the block bench's threshold was -4.5 ps in the crossings run of 04e05d4, and its sign test, then judged against zero skew, took one decision at 1 ps as wrong. The input inverters' delay matches the latch's aperture at typical and drifts at that crossing. The offset is a static phase offset of a few picoseconds and is carried in the model through ``bbpd_offset_s``, fitted at each corner. The sign test now places its inputs about the threshold measured after the preceding decision, where the loop balances, and by hand on 609cf37 with ``scripts/ngrun.py`` it found no wrong decision at that corner, about a threshold of -4.125 ps.

The bench's mid-rail crossing of fb missed
   At typical with wcs and with bcs passives the block bench on 609cf37 stopped on its first measure, where ``fb`` crosses mid-rail after its crossing with ``fb_b``, about 1.7 ps later. The search started at that crossing, and the run at typical passed with the same 1.7 ps, so the measure missed a crossing less than one 2 ps time step after its start. The search now starts at the falling edge. On 80c9e05 the run at typical with wcs passives passed, and ``tests/test_bbpd_deck.py`` covers ``fb`` at mid-rail 1.5 ps before the crossing.

cml_div2
--------

No feedback clock at slow, cold and low supply
   ``cml_div2`` took ``dco_buffer``'s output directly, a VGS below vdd. At ss_1p14v_m40c that is 0.53 V, the latches' tail node sat at 36 mV, the divider swung 0.13 V and ``cml_to_cmos`` never crossed mid-rail, so there was no feedback clock. The block bench used an ideal 100 uA bias and an ideal 0.8 V input common mode, so it never showed. The input is now AC coupled through 384 fF and the clock pairs' gates are biased at 0.73 of vdd through 10 kohm, as ``postdiv`` does for its input. The block bench now takes ``bias_rppd`` and ``dco_buffer`` driven from tank sines, and the chain bench (``benches/chain.sp``) holds the ``divider_chain`` row. With the direct feed restored (``tests/faults/cml_div2_dc_feed.patch``) the chain bench finds no fb edge after its settling time at ss_1p14v_m40c.

The jitter budget's feedback edge at ss
   In a run of ``.ci/run`` on a clean clone of 3a02748, stopped once this was seen, the model bench at ss_1p14v_125c failed in the jitter budget: the first fb edge after 1.5 ns was the stray start-up edge that the divider gives from its operating point, and the trace back from it found the divider's crossing at 0.96 ns with no start of its edge before. The budget now takes the first fb edge after 4 ns, as the chain bench does, and the model bench passed at tt_1p20v_25c, ss_1p14v_125c and ff_1p26v_m40c (``signoff sim signoff/hohlok.toml model`` at each corner, by hand on the working tree after 3a02748).

A smaller swing from a smaller tail
   A first version of the fix cut the tail from six units to four and the loads from 5.4 to 3.7 squares, for about 0.4 V of swing. At ss_1p14v_m40c the tail sat in triode at 0.15 V and gave 288 uA, the divider swung 0.31 V, and the cross-coupled pair of ``cml_to_cmos`` held its output through the whole run at 4 GHz (transient by hand at that corner with ``bias_rppd`` and ``dco_buffer``). The tail and loads are back at six units and 5.4 squares, which give 0.51 V there.

Clock common mode against the corners
   With the clock pairs' gates at 0.82 of vdd, the level of ``postdiv``, both clock devices of a latch conducted together at ff_1p26v_m40c and ff_1p14v_125c. The divider then ran free instead of following its input at the lowest steps (3.2 GHz at ff_1p26v_m40c), and the chain bench found no division at its lowest step at both ff corners. At 0.67 of vdd the chain lost its clock at 5.0 GHz at ss_1p14v_m40c (a 30 ns transient by hand at that frequency). At 0.73 of vdd it divides from 3.2 GHz at every corner (the chain bench's earlier steps from 3.2 GHz). The chain bench now gives 5.0 GHz at ss_1p14v_m40c, 4.8 GHz at ss_1p14v_125c and at least 5.6 GHz, its top step, at the other three corners (``signoff sim signoff/hohlok.toml chain --corner`` at each corner). In a run by hand with waveforms at ss_1p14v_125c the divider's output kept toggling at 5.2 GHz while ``clk2g`` missed edges, so ``cml_to_cmos`` sets the margin at the slow corners. The data pairs' sources still limit the tails at ss_1p14v_m40c, where the tail node falls to 0.13 V against a saturation voltage of 0.28 V and a latch draws about 410 uA of its 600 uA (``make bench-cml_div2 CORNER=ss_1p14v_m40c``). At 0.82 of vdd it sat only 30 mV higher, at the cost of the ff corners above.

The chain bench's period check across a frequency step
   The first chain bench stepped the frequency by up to 0.8 GHz and held every fb period to 32 oscillator cycles within half a cycle. The chain's delay of about 0.65 ns, counted in cycles, grows with frequency, so the period across a step came out 32.4 to 32.5 cycles at ss and read as a division error at 4.8 GHz. The steps are now at most 0.4 GHz apart, which keeps that shift near 0.26 cycles while a missed or extra edge still moves a period by one or two cycles. A settling time of 2 ns, tried to shorten the run, let the stray fb edge that the divider's state at the operating point gives at 2.35 ns at ss_1p14v_125c count as a period of 20 cycles, so that corner failed at its lowest step. The settling time is 4 ns, and the first edge after it only starts the count.

tspc_div16
----------

No operating point at slow and cold
   At ss devices, 1.14 V and -40 C the block benches of ``tspc_div16`` and ``cml_to_cmos`` found no operating point, by gmin or source stepping. The dynamic nodes of the TSPC stages have no DC path at that leakage. Both benches set ``rshunt=1e12``, with which the divider realigns in 359 ps and runs to 4 GHz there.

Feedback edge on the supply (open)
   With one block's supply raised by 30 mV at a time (``make supply-shares`` at tt_1p20v_25c on ff7ad36), the feedback edge's delay from the tank moves -0.342 ps/mV in ``cml_to_cmos``, -0.305 in ``tspc_div16`` and -0.066 in ``cml_div2``, -0.716 ps/mV with every supply raised, and the feedback buffer and the bias's tails move it by less than 0.01 ps/mV. The reference path's ``ref_buffer`` moves -0.139 ps/mV, so the edge against the reference moves -0.577 ps/mV, against the 0.1 ps/mV that the plan sets. Not fixed. The CMOS stages carry nine tenths of it, so the confined fix is the plan's: retime ``fb`` by a CML clock of the divider, or run ``cml_to_cmos`` and ``tspc_div16`` from a quiet supply. Matching the reference path's delay to theirs would cancel only at one corner.

loop_filter
-----------

Kick stepped down from the start
   With the kick stepped down from the moment of the start, a 48 ps start settled, but a 300 ps start took 400 cycles and a 700 ps start, the most that realignment leaves, slipped cycles and never locked. The integral winds up during the long slew, and the kick halves before the swings around the lock point have died down. The full kick is now held until the decision has reversed four times, and only then steps down over 64 cycles.

Tracking gear behind a supply step
   After a 30 mV supply step in lock the model's edge jumped by the fb delay's move (23, 37 and 15 ps at tt, ss and ff, on the parameters of the CI run of 9a3bbf7 with the fit's supply runs on d02e4ed), and at ff the oscillator stepped 1.45 MHz, three times what the proportional path pulls, so the 1/16 step took 117 cycles to bring the edge back and it moved 65 ps. The decisions ran one way for 20 to 100 cycles, and the lock detector dropped lock in every run at all three corners. A run longer than 9 equal decisions now doubles the integral step each cycle up to one code, the reversal that ends it drops the step to 1/16 and takes back 5/8 of the boost, which is the integral's overshoot past the frequency it had to reach, and the edge is back within 10 ps after at most 40 cycles. A faster start, after four equal decisions, came back sooner but engaged in the ten-cycle tracking run from 6 ps and lowered its correction at ss from 0.98 to 0.46 ps a cycle, and taking back more of the boost left the edge ringing for hundreds of cycles with one more cycle of latency.

Logic
-----

Lock dropped at a few ps of phase error
   With the tracking gear above, a 36 ps phase step at ss still ran the decisions one way for 20 to 25 cycles and biased a window's sum past 16, so the lock detector dropped a lock that the edge never left. Once lock is declared, a window now fails only beyond twice the run and sum limits (runs of 34, a sum of 32), while lock is still declared on the limits as given. A loop that really loses lock runs its decisions one way for hundreds of cycles or slips the feedback count.

Setup through early with the tracking gear's run state
   Selecting the run's count, step level and boost by ``early`` beside the accumulator and the code added 17 bits to ``early``'s fanout, and the routed logic's setup slack at the slow corner was 0.329 ns, on the path from ``early`` through six buffers to the fine code (``sh flow/run.sh`` on the tree of 6366450; 0.756 ns in the CI run of 9a3bbf7). Holding that state one update late and bringing it up to date from the last two decisions put its update, the boost's share and the accumulator's adder in one path from a flop, at -1.194 ns (3ac4b56). Both decisions' next states are now registered and the last decision picks one, and the slack is 0.383 ns, on a path from ``early_last`` to the fine code (the tree of 5e8e064).

Reference lost before enable
   A reference that stopped before ``CTRL.enable`` was flagged 4.57 periods after the oscillator started, because the watchdog took the reference as alive once its domain had left reset. It now takes it as alive only once the reference domain has seen the enable, and such a loss is flagged 2.55 periods after the oscillator starts.

Band walk into the rails
   With parameters fitted at ss, coarse forced three codes off walked 17 to 20 and back and ended in ``cal_fail``, because a walk went straight back to the acquisition gear with the phase error of the orbit at the rail. A walk now goes through the realignment with fine reset to 64, and the case locks in 5.1 us.

Lock on a slipping detector
   With coarse forced three bands off, the detector slipped cycles and its decisions averaged out, so the accumulator orbited at fine 45 to 49, never reached a rail and never walked. Until the first lock the tracking gear now runs the search's 512-cycle count, and a mean error over half a band walks coarse by the rounded error, each step counting as a walk.

Typical parameters of the schematic core
   The logic bench and the bring-up code's simulation ran on ``model/params/tt_1p20v_25c.txt``, fitted on the schematic core before the drawn core (``dco_f0_hz`` 4.406 GHz, coarse bit 0 at 0.676 % of the tank), and nothing regenerated or checked it. ``make params`` now fits the file at typical on the extracted core and records the sha256 of every committed source that the fit reads, and the logic bench refuses a file whose record differs. The regenerated file (4.213 GHz, coarse bit 0 at 0.506 %) showed two faults of the logic, the band search's assumed coarse step and the watchdog's window on a slow oscillator (both below). With both fixed, the whole logic bench passes on it, 509 runs without a failure, with a lost reference flagged and frozen after at most 3.038 periods (a run by hand of ``benches/logic.py`` at a14c70f, 308 s of CPU on two workers).

Missing import in the fit's record
   ``inputs_hash`` in ``model/fit.py`` used ``hashlib`` without importing it, so ``make params``, the logic bench's check of the parameter file and ``tests/test_typical_params.py`` all stopped on a ``NameError``. The module now imports it.

Coarse correction by an assumed step
   The band search decided all six coarse bits and then moved coarse by the last window's error over an assumed step of 12 MHz, presetting fine from what that assumption left over. On the drawn core a code step runs from 6.7 to 13.2 MHz across the band at typical, because the bits' weights are not exact powers of two (bit 1 weighs 2.14 times bit 0) and the step shrinks toward coarse 63. In ``band_52.0_slip+1`` the search ended at coarse 53 with -7.32 MHz counted and moved to 52, where the step was 7.76 MHz and the oscillator sat on the target, but fine was preset 19 steps up for the +4.68 MHz that a 12 MHz step would have left, and the search ended -4.43 MHz off. Now the fifth window, of 256 cycles, moves coarse by its rounded error, so the last window counts at the final code and fine is preset from that count. After a search, coarse moves again only for an error of more than a whole step, which keeps the fine preset within 48 steps of 64. The tracking gear's check before lock keeps its half-step rule. The 381 band cases now end within 1.90 MHz of the target (before, 18 ended over 4 MHz, the worst 5.99 MHz off), with fine presets from 17 to 103. The model's cold starts over 64 seeds, on the fits of the CI run of 76b98f1 (``model/run.py --run cold`` at a14c70f), now leave at most 1.148, 0.938 and 1.492 MHz at tt, ss and ff, against 3.755, 2.269 and 5.229 MHz before, and lock after at most 12.375, 12.305 and 12.483 us, against 12.334, 12.276 and 12.347 us.

Watchdog window on a slow oscillator
   The watchdog flags after three equal samples of the Gray count, and with both synchronizer stages and the detector on the falling ``fb`` edge the flag came four feedback periods after the first sample that missed an edge. In reference periods that is up to five feedback periods less one, within 4 only with ``fb`` at 125 MHz or faster. On the drawn core the search starts at coarse 32, which runs at 3.861 GHz (``fb`` period 8.287 ns), and a reference lost in the first window (``gap_window0``) was flagged 4.073 periods after the first missing edge. The synchronizer's second stage now takes the rising ``fb`` edge. That leaves the first stage half a period to resolve and brings the flag one feedback period earlier, so it holds within 4 periods down to a 100 MHz feedback clock, 3.2 GHz at the oscillator. The logic bench's loss cases now flag after 2.07 to 3.04 periods, and the watchdog's unit bench stops the reference with the feedback period at 7.09, 8.85 and 9.6 ns, at 16 phases each, with the worst flag at 3.80 periods (5.00 with the old synchronizer).

Clock tree synthesis looped on the watchdog
   With the Gray count's history register on the falling ``fb`` edge beside the synchronizer's second stage on the rising one, the routed flow's clock tree synthesis looped in ``cloneClockGaters`` (``resolveLocationCollision``, read from the process's stack) after cloning the clock inverters of the falling-edge flops. It was stopped after 10 minutes, and twice more after 150 s in runs of that step alone on the same placement, where the step takes 13 to 22 s. The history register now takes the rising edge with the synchronizer's output, which leaves the function unchanged, and the clock tree is built in 13 s.

Band search error through a multiplier
   The first form of the reworked search weighted the count's error by 250 or 500 depending on the window, inside the product, and took it straight from the count bits. Synthesis made that a multiplier, and the routed flow's setup repair started 10.4 ns short of the reference period at ``search.error`` before it stopped on a tool error. The error is now taken from the registered count with the constant weight, and doubled by a shift for the fifth window.

Planted watchdog fault no longer seen by its row
   The planted fault ``watchdog_rising_fb`` moves the watchdog to the rising ``fb`` edge, and the CI run of 76b98f1 caught it by the row ``ref_loss_flag`` at 4.001 periods. That margin came from the lock, where a rising edge that samples just before a transition of the count reports it a feedback period late. On the regenerated parameters the same patch gave 3.991 periods in the reference-stop cases, and with the new synchronizer the patch, which now puts every stage of the watchdog on the rising edge, gives 4.0 periods after rounding (4.00 in ``gap_lock``). Its 32 reference-stop cases all sample within 1 ns of the count's transitions, and with ``gap_lock`` that makes 33 failed cases in a run of the whole bench under the fault on a copy of a14c70f. The fault is now aimed at the row ``logic_bench``.

Band search testbench and the start phase
   The band search's unit bench compares the codes at 16 divider phases, and they matched only because every run happened to enable the oscillator at the same phase of ``pclk`` and the reference. With the search a cycle or two longer, the runs alternated between two start phases, and the last window's count at odd phases was one higher (8200 against 8199). Each run now enables on the 40 ns period common to ``pclk`` and the reference, and every divider phase gives the same codes.

Model
-----

Supply pushing against the pushing bench
   The fit's runs 30 mV either side of the supply give -14.4 MHz/V at typical on d02e4ed, where the pushing bench's runs 60 mV either side give -24.6 MHz/V (CI run of 9a3bbf7) and the transistor loop's step was near -42 MHz/V, so the pushing is not linear over the supply range and depends on the codes and on the proportional state, which the fit holds at coarse 32, fine 64 and ``prop`` low as the bench does. The model takes one slope a corner, for steps of about 30 mV. With -42 MHz/V and 1 ps/mV at typical, -42 MHz/V and 1.2 ps/mV at ss and -69.4 MHz/V and 0.49 ps/mV at ff, the model's supply steps still hold lock, with the edge back after at most 31, 41 and 42 cycles.

Supply step missed by a femtosecond
   A supply step set for a time that the delay reached exactly was sometimes not taken, because the time read back in seconds fell a femtosecond short of the step's time. The supply model now takes the present time a femtosecond late.

Loop model hung
   The model's loop filter never left reset, because ``rst_n`` started low with no edge. The fine code stayed unknown, the oscillator at 0 Hz, and the next feedback edge was predicted a second later. The reset is now a pulse, and an unknown code while the oscillator runs ends the run with ``$fatal``.

Detector fit that never toggled
   In the detector fit the first compared decision could equal the latch's state at the operating point, so ``q`` never moved. An extra reference edge while ``fb`` still stands high now sets the decision first. The prescaler also hangs gated on the 2 GHz clock in every detector run, since counting in one run alone moved ``fb`` by about 9 ps.

Jitter budget without the detector's quantization
   The linear budget passed the oscillator, reference, detector and dividers through the linearised bang-bang gain, with the noise-free limit cycle's rms in the detector's sigma, and gave 0.430, 0.475 and 0.424 ps from 10 kHz to 40 MHz at tt, ss and ff. The model's noisy run with the same sources gives 1.062, 0.986 and 1.082 ps, 2.1 to 2.5 times more, close to the factor of 2.3 in the design review (B7). Both come from the model bench's code run by hand on ef86773 with the parameters and budget simulations of the CI run of 76b98f1. A detector of gain 1/(sqrt(2 pi) sigma) follows its input only on average, and the rest of its output is a noise of (pi/2 - 1) sigma^2, input-referred, which the budget left out. At a sigma of 1.2 ps it is the largest source, 0.64 of the 0.74 ps at tt. The budget now adds it, white at the reference rate through G/(1+G), with sigma solved as a fixed point, and gives 0.744, 0.733 and 0.812 ps. Its sigma agrees with the rms of the detector's input in the noisy run (1.170 against 1.185 ps at tt, 1.171 against 1.170 at ss and 1.270 against 1.186 at ff). It still comes out 1.33 to 1.43 times low, since it takes the term as white while the run's error lies mostly between 10 and 30 MHz (0.76 and 0.52 ps of the 1.06 at tt), where the loop dithers. The row therefore takes the noisy run, and the budget gives the breakdown by source.

The DCO fit on the loop's deck
   The fit read the oscillator on the banks bench's deck, with a CML pair standing in for each divider, the proportional varactor driven through 1 kohm from an ideal 0.9 V, and fine bits 0 to 5 split in binary weights from two points. At the loop bench's preset codes the model therefore sat 1.97, 2.16 and 1.77 MHz above the loop deck's open-loop run at tt, ss and ff (CI run of 76b98f1), and the settling comparison took the transistors' frequency instead (``model_f0_correction_mhz``). ``model/fit.py`` now reads the oscillator on the loop deck itself, built by ``deck()`` of ``benches/loop.py`` with sources on the codes and on the divider's ``hold`` in place of the logic and the tie cells, so ``bias_rppd`` and ``bbpd_retime`` are in place and the options and 5 ps steps, and with them the trapezoidal shift, are the loop's. One main run at the base codes (coarse 18, 10 and 27 at tt, ss and ff, fine 64) toggles each fine bit from the base and back, and two reference pulses 6 and 10 ns after a short hold of the feedback divider find fb low and then high, which sets prop low and high. Six runs of 2.55 ns in one deck flip one coarse bit each and are read against the main run's first window. Each window's frequency comes from cubic crossings of the tank, since linear ones beat with the 5 ps grid by tens of kHz over a window.

   Three findings set that schedule. A coarse switch takes tens of ns either way. Switched on, its node first discharges through the bias resistors, and switched off from a settled on state, the node swings below ground and the switch stays half on until the node has charged to vdd. At tt from coarse 50 to 18 the oscillator came within 0.3 % of its step after 10 ns and drifted 6 MHz in the next 26 ns, so each coarse state starts from its own operating point. Fine bits 0 to 2 hang on ``sg13g2_buf_1`` drivers from ``vvar`` and settle in about 2 ns at ss, where bits 3 to 6 take 1.1 ns. Every fine bit turned on pulls ``vvar`` down by 2 to 8 mV, which recovers over about 100 ns, and the oscillator moves by 14.9, 14.4 and 17.2 kHz a mV at tt, ss and ff, so each window's ``vvar`` enters the fit with that pull, fitted beside the base's drift.

   The post-divider beyond its input stage, ``out_driver`` and the gated-off prescaler load neither the tank nor the bias, and the fit's deck carries them as their loads. The post-divider keeps its coupling, bias, replica, 4 GHz amplifier and first divide-by-2 with the gates of the dropped stages on their outputs, and the rest becomes 8.4 mA of supply current. At tt the oscillator is then 45 kHz lower than with the whole blocks (0 to 28 ns at coarse 18, fine 64), and the deck runs twice as fast.

   At the preset codes the model is now -0.03, -0.16 and -0.11 MHz from the open-loop run on transistors. The rest is ``vvar``'s history, since the fit refers its base to the undisturbed ``vvar`` while the open-loop run loads its codes once at 10 ns, and the post-divider's loads. Against the old fit the coarse steps are within 0.5 %, the fine bits 0.9 % larger to 4.6 % smaller at tt (bit 1 at 261 kHz a unit, the others at 265 to 276 kHz), the proportional step 1.4 % larger, and the band centre (coarse 32, fine 64) 2.35, 2.50 and 2.39 MHz lower at tt, ss and ff. On the CI run's own ten-cycle waveforms, with the compared model run on the transistor run's reference alone (its frequency scaled by the periods' ratio), ``settle_mismatch_pct`` is 5.6, 8.4 and 5.8 %, against 5.6, 6.2 and 4.1 % with the correction. The tracking gear's figure is 13.3, 40.5 and 27.8 %, against 8.6, 22.9 and 14.1 %, since from its 6 ps start 0.1 MHz drifts the edge by 0.2 ps a cycle against the proportional path's 1 ps. The loop bench run by hand at tt and ss on that run's netlists left the oscillator 0.10 and 0.07 MHz from 4.0 GHz at the fit's codes (``preset_offset_mhz``, -2.07 and -2.19 in the CI run), the model 0.02 and 0.12 MHz below the open-loop run, and gave 4.8 and 10.4 % (tracking gear 22.7 and 48.7 %, every ten-cycle check passed), with ``fit_cpu_s`` 378.6 and 483.2 against 346.3 and 335.2. The fit's DCO part took 180, 265 and 191 CPU seconds against the banks deck's 88, 123 and 111 (runs by hand on that CI run's netlists, two cores beside other work), and it runs twice a corner.

Smoke loop
----------

Oscillator model at 0 V control
   XSPICE ``d_osc`` gave 0 Hz for a control of 0 V, and its first evaluation flagged an error. The control table now gives a positive frequency at 0 V.

Missing co-simulation image
   A missing VVP file only raised warnings in ngspice, and one run then hung. The smoke loop's post-processor now fails the run unless the filter enters acquisition at the start edge.

Closed transistor loop
----------------------

Time step too small
   A search run of the loop deck at coarse 28 stopped at 55 ns with a time step too small on the supply source's branch current, and the same deck with the KLU solver stopped at 1.3 ns. The supply source sat straight across the whole circuit. It now feeds the circuit through 0.1 ohm of grid resistance, and the deck runs with KLU.

Start-up from an initial condition
   With the tank started by an ``.ic`` of 0.1 V across it, the loop deck stopped with a time step too small at 0.19 ns at ff_1p26v_m40c, and another run stopped in the sparse solver at 8.3 ns. The initial condition forced a step on a node held by the tank's inductors and the amplitude limiter. The tank is now started by a current pulse of 2 mA for 40 ps between its two sides at 20 ps, which the circuit's own elements absorb.

Time step too small on a varactor gate (fixed by the standard-model varactors, see dco_core)
   The closed acquisition run at ff_1p26v_m40c stopped at 70.5 ns with a time step too small at the internal gate node of fine-bank varactor 0, while the loop filter was stepping that bit every cycle, and the closed tracking run at tt_1p20v_25c stopped the same way at 491 ns on varactor 2. The varactors use the kit's RF mode, whose model has gate and bulk resistance nodes. The ff deck ran through with Gear integration (checked to 80 ns on a copy of that run's deck), with the rshunt option it did not even find its operating point, and 100 Newton iterations a time point (itl4) did not help. Gear made every run about a third slower, and the open-loop run at typical alone took over 20 CPU minutes, so the 100-cycle runs no longer fit the CI time; the deck stays with the trapezoidal rule. The varactors have since moved to the standard model, which has no such node.

Quasi-static varactors, tried and dropped
   The varactors were moved to the kit's quasi-static model to remove the gate node. The closed decks then ran with the trapezoidal rule, but the fine bank's range fell from about 32 MHz to 8.6 MHz at coarse 0 (``make banks-sweep`` at typical: 4.4869 to 4.4783 GHz), and the overlap of the bands went to -103 %. The KLU solver also lost the operating point of the loop deck at typical under that model. The varactors went back to the RF mode, the fine bank as sized and characterized. Which of the kit's two models gives the true capacitance step of so small a varactor is not settled here; the step printed by the banks bench is the RF mode's.

Banks bench at ff_1p26v_m40c
   In the banks bench at ff_1p26v_m40c, seven of the eight mismatch samples (2 to 8) stop in ngspice with a time step too small within the first 100 ps of the first run, first on the supply source's branch current and, once the supplies have grid resistance, at the internal gate node of a fine-bank varactor in the kit's RF model. Sample 1 runs through. On a copy of sample 2's deck, Gear integration, a slower start kick, 0.1 ohm of grid resistance on each supply, and gmin of 1e-10 and 1e-9 were each tried, and none ran through. With the quasi-static varactors every sample ran, but that model gives a fine bank a fifth as wide (see above). Fixed by the standard-model varactors: all eight samples now run at ff.

One command for both gears
   The loop bench closed the acquisition and the tracking gear in one command. At typical the tracking run stopped in ngspice, and signoff voided the whole run of that command, acquisition figures included, because an ngspice error stood in its output: ``lock_transistors_typical`` and ``power`` had no value although the acquisition run had held 61 cycles. The gears are now two benches, ``loop`` and ``loop_tracking``.

CI time on two cores
   With both gears as benches at every corner, CI ran six 100-cycle transistor runs of up to 85 CPU minutes each. A machine with two cores runs the banks bench first (24 runs), then those six runs two at a time, which comes to over four hours against CI's two. Each run costs about 4 s of CPU a nanosecond (10 ns of the loop deck at typical: 2034 time points at the 5 ps limit, 3.5 Newton iterations each, 89 % of it in loading about 900 PSP devices). Device bypass left that unchanged, and a reltol of 2e-3 cut the iterations by 3 %. Both loop benches now make their runs at typical alone and fail at ss and ff with that reason, listed in ``signoff/pending``. The two-run form of the specification is what will stand in at those corners.

Five corners on two cores
   With the two crossings at low supply locked for the CMOS and CML blocks, CI added the chain deck at five corners and two corners each of the post-divider and retiming decks. The faults stage fell from 25 to 9 minutes held to two cores, since the proportional-varactor fault now aims at ``limit_cycle_typical`` and the divider fault at ``divider_chain_cold``, one corner each, and the model and loop benches run their independent simulations side by side. The CI run of f1a11e5 still took 102 minutes held to two cores, 2 over the 100 the project holds for a 2-core machine (listed in ``signoff/pending``). Shortening the banks bench's frequency window from 24 to 19 cycles saved 10 to 15 % of its time with the band edges within 0.04 MHz, but made the fine and proportional steps, which are differences of two frequencies, noisier by up to 3 % (runs by hand at tt and ss), and was not adopted. A shorter settling time before the loop bench's open-loop window was not tried, since the frequency still drifts by about 0.13 MHz between 14 and 62 ns in the open-loop runs at typical (a run by hand of the loop bench on 3a244e4).

CI time after five corners
   The flow ran on one thread in CI, because signoff sets ``OMP_NUM_THREADS=1`` for a command bench and ``nproc`` honours it, and on a 2-core machine it is the last long run, alone for about 10 minutes. It now counts the cores it may run on, up to two (detailed routing 291 s against 511 s), and global routing takes half of each layer's tracks (445 s against 511 s on one thread, same slack); a utilisation of 30 % routed faster still but grew the logic's die and was not taken. The loop's search runs read the frequency from 32 to 49.6 ns and stop 16 ns earlier. The same window on the loaded run read 25 to 38 kHz higher and moved the tracking gear's settling comparison, which sets the compared model's frequency, from 9.6 to 17.8 % at tt and from 18.4 to 26.8 % at ss (runs by hand of the loop bench at three corners), so the loaded run keeps its window. The varactor fault now aims at ``prop_step_typical``, two short runs of the banks deck, instead of the model bench. A first measurement held to two cores, taken while other work ran on the other six, ran every bench 15 to 30 % slower and was stopped; the CI run of f76c8f2, alone, took 90 minutes held to two cores.

Tracking gear at ss_1p14v_125c
   The tracking-gear run at ss_1p14v_125c ran through but held only 23 cycles: from the 48 ps start it settled in 616 ns, 77 of the 100 cycles, against the estimate of about 30 cycles. Not fixed; no row judges the tracking gear at ss yet, and the typical row is open.

Slow settling of the ten-cycle runs
   ``vvar`` and the feedback period keep settling for about 100 ns after the start, and at 70 ns the period still moved by 40 kHz a cycle, so each ten-cycle run waits 80 ns before its first reference edge and costs 15 to 31 CPU minutes rather than about 10. Jumping the fine code from 64 to its preset at the first edge left a frequency error that took 30 ns to die out, so the preset is now loaded at 10 ns.

Preset miss in the tracking check
   At ss the preset came from the 250 kHz design step where the fine step near the preset is 236 kHz, and missed by 0.23 MHz. That drift added 0.46 ps a cycle to one decision's correction and took it from the other (1.44 and 0.45 ps), and the check on the worse side failed. The check now takes the mean of both decisions' corrections, which is the proportional path's own shift (0.94 ps), and still fails when either side moves away from the balance point.

Settling agreement at ss and ff
   In the CI run of 5a0b23d the model corrected half of the 48 ps step in 42.4 ns against the transistors' 37.6 ns at typical (12.8 %), but in 21.0 ns against 42.9 ns at ss_1p14v_125c (51.1 %), and at ff_1p26v_m40c not within the ten cycles at all. The model started from the transistor run's codes and first offset, but at those codes its frequency was 0.3 MHz high at tt, 2.9 MHz low at ss and 5.2 MHz high at ff against the transistor deck's open-loop run, a phase drift of up to 10 ps a cycle that swamps the acquisition gear's first cycles. The error is hardly in the bank shares: the fit's DCO deck (the banks bench's deck), run by hand at the first preset run's codes, was 0.2 MHz low, 2.9 MHz low and 4.5 MHz high against the loop deck at tt, ss and ff, and with ``vbp`` and ``vvar`` set to the values that ``bias_rppd`` gives at each corner the three offsets become a common 1.6 to 2.5 MHz, the rest being the stand-in loads of that deck. The fit's DCO points use an ideal 200 uA replica and a 0.9 V ``vvar``, and the loop deck the real bias. Fixed in the comparison: the compared model run takes the open-loop frequency measured on transistors at its codes (``model_f0_correction_mhz``) and the transistor run's starting ``prop`` state. On the CI run's own ten-cycle data the mismatch became 0.9, 8.6 and 4.6 % at tt, ss and ff, and a run of the bench at ss after the change gave 8.6 %. Closed: the fit now reads the oscillator on the loop deck itself, and the compared model run takes no frequency from the transistors (Model, the DCO fit on the loop's deck).

CI time of the two-run form
   Each corner's loop bench took two open-loop runs of about 9 CPU minutes and two ten-cycle runs of about 12, all waiting 80 ns before the window, so CI took about an hour on 8 cores. Two earlier estimates of the 2-core time counted the open-loop runs' CPU twice, since each gear's ``cpu_minutes`` includes them. With the preset codes loaded at 10 ns the feedback period is within 0.3 ps of its final value by 40 ns at every corner, so the runs now wait 40 ns and the open-loop window holds three feedback edges instead of five: at ss the ten-cycle runs took 9.5 CPU minutes each and the two open-loop runs 13.7 together, in a run by hand beside other work. In the CI runs of 91e3797 each corner's loop bench took about 33 CPU minutes, and the whole of ``.ci/run`` took 50 minutes held to 6 cores and 105 minutes held to 2, within CI's 120; on all 8 cores the CI run of f924d6a took 36 minutes, over the 30-minute aim.

CI time with the real bias
   With the real bias and neighbours in every bench, the clean-clone CI run of 08ce8c3 took 127.5 minutes held to two cores, over CI's 120. Runs by hand on two cores at typical put the loop bench at 48.5 CPU minutes a corner (a fit of 8 minutes, open-loop runs of 13 and ten-cycle runs of 13 each) and the model bench at 20.4, and the post-divider deck at 6 minutes a corner. Four cuts keep every check. The detector runs of the fit carried the prescaler, gated off as in lock, and its 143 transistors took 44 % of their CPU while only its clock pins reach the detector; the fit now loads the clock with those pins' 6.2 fF (``clk_load_gated_ff`` of the prescaler's block bench), its thresholds moved by 0.01 ps, and the fit fell from 477 to 270 CPU seconds at typical. The post-divider deck steps at 4 ps instead of 2 ps, 62 steps a cycle at 4 GHz, with every phase within 0.03 ps of the 2 ps run at tt and ss_1p14v_125c, in half the time. The loop bench's search run at fine 64 is gone: the open-loop run at the fit's codes gives the frequency there, and the ten-cycle runs take a reference matched to it (at most 0.25 % from 125 MHz), so the loop starts in lock at those codes. The banks bench runs its four step points that no row takes only at typical and at the first mismatch sample of ss and ff, and keeps the prop-high run at the band's top, which set the worst stress of two samples. KLU in the banks and post-divider decks gave the same figures in 3 to 5 % less time. The loop deck's gated-off prescaler and its post-divider, 15 and 41 % of its transistors, stay in it, since the specification's closed loop carries every analog block as transistors. On two cores at typical the loop bench then took 37.3 CPU minutes (21.7 minutes of wall time) against 48.5, with the same checks passed (settling mismatch 5.6 % against 4.4 %). The clean-clone CI run of 8a8da5e held to two cores was stopped after 47.5 minutes, in the model stage, so that a whole run on all cores could check the change before the stop: its banks stage took 32.1 minutes against the 27 of the 08ce8c3 run. Its ten full runs took 2.4 to 3.5 minutes each against 2.25 on average in that run, and the seven without the step points at ss and at ff took 2.56 and 2.86 minutes on average against 2.7 and 3.5 for the full run of the same corner. On this machine the whole run held to two cores would take well over 100 minutes, so the limit stays open (``signoff/pending``).

CI time on two cores with a shared fit
   Two more cuts keep every check. The banks bench reads a mismatch sample that runs no step points (samples 2 to 8 at ss_1p14v_125c and ff_1p26v_m40c) over 16 cycles from 3 ns, with the swing and stress from 5 to 8 ns, instead of 24 cycles from 4 ns and 8 to 12 ns. Against the long window, in runs by hand on the extracted core at the three corners, the band edges moved by at most 0.15 MHz, the overlap by at most 0.24 points and the largest stress by at most 0.2 mV, and a sample at ss took 104 CPU seconds against about 150. The steps keep the long window, since over 16 cycles the prop step at coarse 32 read 975 kHz against 1004. The model bench and the loop bench fitted the model twice at each corner, from the same header, cells and sources; now the first of the two to reach a part of the fit runs it, and the other reads its result from signoff's run folder, under a hash of every input and source (``model/fit.py``, ``shared_folder``). That saved 285 to 375 CPU seconds a corner, and the loop bench's figures are those of its own fit, since the fit is deterministic. The clean-clone run of e5be77c held to two cores, alone on the machine, was stopped after 104.5 minutes with its spec stage at 101.5 minutes: the banks bench took 25.3 minutes (32.1 in the run of 8a8da5e), the model bench 14.3 to 19.5 minutes a corner, two corners or a corner and a loop run at a time, and the loop bench 7.7 CPU minutes for its open-loop run and 14.5 and 14.8 for its ten-cycle runs at typical, 37 a corner. At 101.5 minutes the loop bench was still running at ss and ff, and the post-divider, pushing, chain, logic, flow, prop and retiming benches and the faults stage had not started; they took about 45 CPU minutes in earlier runs, so the whole run would have taken about 140 minutes. The loop deck's ten-cycle runs cost about 0.12 CPU minutes a nanosecond, and most of it is the PSP devices of every analog block, which the specification's closed loop carries as transistors (the post-divider and its driver are 41 % of them, the gated-off prescaler 15 %). What would bring the whole run within 100 minutes held to two cores on this machine changes that loop: those blocks as their input loads, or a coarser time step than 5 ps against the detector's 7.5 ps regeneration time constant, which the fit's detector runs share. None of it was done, and ``ci_two_cores`` stays open. The shared fit was then taken out again: benches share no results, and a fit read from another bench's folder is such a result, so each bench fits the model itself once more and the two-core time grows by those 285 to 375 CPU seconds a corner.

Cold-start seeds and the reference phase
   ``tb_cold`` read the seed's reference phase in one initial block while another had already taken the delay before the first reference edge, so every one of the 64 seeds started the reference at 50 ns, and the seeds differed only in the divider's state, the oscillator's phase and the band offset. The phase is now read in the block that takes the delay, the first edge is logged as ``reference``, and a test runs one seed at two phases and finds the edge at 50 ns plus each. On the parameters fitted in the two-core run of e5be77c, the worst lock time over the 64 seeds became 12.334, 12.276 and 12.347 us at tt, ss and ff, against 12.193, 12.297 and 12.425 us before (runs by hand of ``model/run.py --run cold``). The oscillator's noise seed is no longer passed to the cold starts, since they run without noise and it moved nothing.

Acquisition check at ss with the matched reference
   ``lock_transistors`` failed at ss_1p14v_125c in every run up to 08ce8c3: the acquisition run crossed the balance point at 61.5 ns, and its two late decisions moved the edge 0.275 ps a cycle away from balance, with the fine code's quantisation leaving the oscillator 0.175 MHz from lock at 125 MHz. In the clean-clone run of 8a8da5e, with the reference matched to the open-loop frequency, the run crossed at 64.1 ns, no late decision fell within its ten cycles, and the check judged the early decisions alone (7.03 ps a cycle toward balance), so the row is met with 89 cycles and its pending row, under which nothing failed, ended that run in SIGNOFF FAIL until it was removed. The check still judges whole reference periods, in which the old and the new code both act for part of the period, so this pass shows no more than the old failure did.

Logic bench under a planted fault
   The logic bench exited with status 1 whenever a case failed. Under the planted watchdog fault (Gray count sampled on the rising ``fb`` edge) it printed ``ref_loss_flag_periods = 4.001`` but exited 1, so signoff took the run as giving no value, and the fault's row ``ref_loss_flag`` never went from pass to fail. A figure that misses its limit is the row's verdict; the bench now fails only when it cannot give a figure (a run that would not compile or start, a missing figure). A run by hand of the bench's loss cases alone (``--only stop_ gap_``, 45 of its runs) with the fault on a copy gave 4.001 periods for both loss figures and 35 failed cases, with exit status 0; the whole bench under the fault ran in the faults stage of the CI runs of 91e3797 and f924d6a, which caught it.

Supply step in the tracking gear on transistors
   In the loop deck on the extracted core at tt_1p20v_25c, locked in the tracking gear at coarse 18 and fine 64 on a reference matched to the open-loop run (124.892 MHz), a 30 mV step of every block's supply with a 1 ns edge moved the feedback edge by -14.6 ps at the first edge after it: the chain's -0.72 ps/mV less the reference path's -0.14, and a few picoseconds of the oscillator's drop before that edge. The oscillator then ran 1.3 MHz below its old frequency in the cycles that ``prop`` held low. With the integral at 1/16 of a code a cycle the edge drifted late by 0.9 to 1.9 ps a cycle, 29 of the 32 decisions after the step were late in a row, fine went from 64 to 62, and the edge stood 36.6 ps late and still rising 32 cycles after the step (``benches/supply_step.py`` on 7e2c0f2, 62 CPU minutes). Replayed through that commit's lock detector, the run's decisions drop lock in 10 of its 64 window phases within the run, the first 23 cycles after the step. Fixed by the tracking gear that follows a step (loop_filter, tracking gear behind a supply step): with the filter of 15bee1f the same step up moved the edge by at most +24.6 ps, 18 cycles after the step, fine ran from 64 to 51 and back to 58, and the edge was back within 10 ps from cycle 26, and a step down moved it by at most -25.3 ps and it was back from cycle 27, with no window phase dropping lock in either run (``make supply-step`` and ``STEP_MV=-30`` on 15bee1f, 53 and 49 CPU minutes).

Pushing in a step against the static shares (open)
   With every supply raised by 30 mV the supply-share deck's static runs give -21.8 MHz/V (``make supply-shares`` on ff7ad36, ``prop`` high), but in the step run on 7e2c0f2 the tank frequency of the cycles with ``prop`` low went from 3997.10 to 3995.80 MHz about ten cycles after the step and stayed there to the end, -43 MHz/V, and the first cycles with ``prop`` high after the step read 2.5 MHz below those before it. The step's pushing over its first 250 ns is thus about twice the static figure, and the model's supply input (-14.4 MHz/V at typical from the fit's static runs) is three times short of it. ``bias_rppd`` holds ``vbp`` and ``vvar``'s reference on ``cap_cmim`` to vdd and to ground behind long rppd, so its lines take the step at first by those capacitors and settle later. Not settled: the shares of a step by block need the supply-share deck with the step inside the run and the frequency read over the following hundreds of nanoseconds.

Stop time on the time-step grid
   The supply-share deck stopped at its last point with a time step too small on the branch of the series source on ``vb``, because its stop time of 20 ns, printed with four digits, fell on the 5 ps grid of the step limit. The stop is now 20.0013 ns and printed in full.

Ten-cycle check across two codes
   The ten-cycle check took the feedback edge's move over whole reference periods. The code that a decision sets reaches the fine bank's drive nodes 0.50 to 0.74 ns after the next reference edge (below), and the fb edge that the following decision judges carries the tank's phase from 0.79 ns before it at ss_1p14v_125c, so the period after a reversal ran on the old code for about 1.5 ns at ss and its move said little about the decision. At 08ce8c3 that one cycle moved the edge 0.27 ps away from balance at ss and set ``lock_transistors`` to 0 there, and in the clean-clone CI run of 02a2739 the check passed at all three corners on 0.465, 0.141 and 0.733 ps a cycle. Each decision is now judged on the tank's frequency from 1 to 4 ns after the next reference edge, where its code and prop alone act. At every reversal the frequency must move by at least half the proportional step the way the new decision commands, and in the tracking gear every window must lie at least a quarter of the step on the side of 32 times the reference that the decision commands. The count and sign checks stay. The loop bench at ss on 262b29d (``signoff sim``) moved the tank 5.27 MHz at the acquisition gear's reversal and at least 1.00 MHz at the tracking gear's two, with every tracking window at least 0.44 MHz on its side. The same analysis replayed on the waveforms of the CI run of 02a2739 gives 5.75 and 6.06 MHz, 1.06 and 1.14 MHz and 0.49 and 0.56 MHz at tt and ff. With ``tests/faults/dead_prop.patch`` applied to a copy of aa286bb, the tracking run at typical (``loop.ten_cycle`` by hand on the extracted core with the typical parameters of that CI run, 18.5 CPU minutes with its open-loop run) failed ten of these checks: its first decision moved the tank 0.04 MHz from the start, and every window stayed 0.25 to 0.54 MHz on the wrong side.

Fine code's latency in the model
   The model's oscillator took a new fine code at the reference edge itself. It now takes it ``dco_code_latency_s`` later. The fit reads the latency in its DCO run on the loop deck, as the deck's logic delay (271 ps of bridges and cosimulation) and the delay from each fine input of the analog top to its drive node in the core at half of ``vvar``. The loop bench reads it from the reference edge to the drive nodes in its own ten-cycle runs and uses that in all its model runs. Each change of the code is weighed as the tank's phase sees it: a bit's delay counts with the sign and size of its step, and the latency is the least-squares delay over the changes. Weighing each bit's edge by its share alone had put the ten-cycle run at ss at 877 ps (the loop bench on aa286bb), because a step of 9 codes there turns bit 3 off at 960 ps and bit 4 on at 742 ps. Fitted over the changes the fit gives 583.5, 671 and 504 ps at tt, ss and ff (``make params`` on 262b29d at tt, the loop bench at ss, and the fit's main DCO run by hand on the netlists of the CI run of 02a2739 at ff), and the ten-cycle run at ss gives 737 ps. The tank's own phase across the two large steps of that run's acquisition gear, replayed on the CI run's waveforms, gives 639 and 707 ps at ss, 681 and 774 ps at tt and 499 and 525 ps at ff. With the latency in the model, the model bench at tt (``signoff sim`` on 6577c8e) met every row: lock time 12.264 us, limit cycle 3.584 ps, ``rj_ps`` 1.050 ps and 25 cycles back after the supply steps, against 12.377 us, 3.620 ps, 1.061 ps and 25 cycles in the CI run of 02a2739.

Model's first cycle on fine 64
   The compared model run loaded the preset on the first reference edge, while the ten-cycle deck loads it at 10 ns, so the model's first feedback period ran on fine 64 up to that edge. At ss its first move was 2.41 and 2.35 ps in the acquisition and tracking gears against 0.97 and 0.94 ps on transistors (the CI run of 02a2739). ``tb_loop`` now loads the filter with the preset once more at the time given by ``+preload_s``, and the compared run takes the deck's 10 ns. Its first move at ss is then 1.25 ps in both gears.

Model against the ten transistor cycles (open)
   Each cycle's move of the edge on transistors must agree with the model's from the same start within 0.3 ps. It does not, so ``lock_transistors``, ``lock_transistors_typical`` and ``lock_tracking`` read 0 where it misses: at ss_1p14v_125c in the loop bench on 262b29d by 0.56 ps in the acquisition gear (cycle 2) and 1.41 ps in the tracking gear (cycle 8), and in the replays on the waveforms of the CI run of 02a2739 by 0.59 and 0.41 ps in the acquisition gear at tt and ff and 1.47 ps in the tracking gear at ff. The tracking gear at tt agrees within 0.12 ps. Four parts of the model differ, found by comparing each window's frequency with the model's at the same codes and by timing each fb edge from the tank edge behind it.

   The model's frequency is low. At the preset codes it lies 0.05, 0.15 and 0.12 MHz below the tank in the first window at tt, ss and ff (0.02, 0.12 and 0.06 MHz below the open-loop run, ``model_open_loop_error_mhz``). After the kick's first step of 9 codes it lies 0.17 to 0.28 MHz below at ss and 0.09 to 0.29 MHz at ff, and at tt the tank steps 0.11 MHz from fine 63 to 64 where the model steps 0.31 MHz. 0.1 MHz is 0.2 ps a cycle.

   The transistor runs still drift down by 5 to 11 kHz a cycle at fixed codes (at ss from 0.51 to 0.57 MHz below 32 times the reference over six windows), which the model does not. The drift is ``vvar`` coming back after the preset load: at 10 ns the load turns fine bit 6 off, ``vvar`` drops from 0.897 to 0.886 V and recovers with a time constant of about 40 ns, 0.906 V at 100 ns, and the tank follows it through the bits and the proportional varactor that it drives, from 3.99987 GHz at 14 ns to 3.99951 GHz at 94 ns (about -18 kHz/mV; the ten-cycle tracking run at ss on 262b29d, read from its saved ``vvar``). A prop toggle moves ``vvar`` by about 1 mV, so in lock the effect is small, but a change of the top fine bit kicks it by about 11 mV, and the bias's ``vvar`` output is that slow to recover. Neither the model nor the bench's start carries it.

   In the cycle in which the fb edge comes to follow the reference edge by 8 to 12 ps, the fb node crosses 0.75, 0.31 and 0.57 ps later after its tank edge at tt, ss and ff, and 0.14 to 0.21 ps of it returns in the next cycle, while the tank's own share of that cycle's move is as in the cycles before. The model's fb edge has a fixed delay from the tank. At tt the fb node's rise from 30 to 70 % of the supply takes 29.7 ps when it comes 6 ps before the reference edge and 30.5 ps when it comes 12 ps after, so the detector's clock edge may load the node, but the mechanism is not established.

   In the tracking gear the model's edge gains 0.15 to 0.31 ps a cycle at ss and ff, so its decisions reverse one cycle sooner, and from there the moves differ by a proportional step's worth. With the open-loop run's frequency in place of the fit's (a check by hand on the CI run's waveforms, not a bench setting), the acquisition gear still misses by 0.63, 0.33 and 0.44 ps at tt, ss and ff, and the tracking gear at ss, where the drift alone turns its decisions a cycle sooner. The rows stay open until the model carries the bank's response to a code step and the fb edge's delay near the reference edge.

hohlok_logic, routed
--------------------

Setup at the slow corner through ``early``
   The first routed logic had -0.785 ns of setup slack at the slow corner with the 5 % derate, on the path from ``early`` to the fine code. ``early`` comes from the retiming flop on the falling reference edge, so it has half a period, and in the loop filter it fed the accumulator's adder and clamp and then the kick's adder and clamp in series. Timing repair stayed near -1.05 ns, and tighter synthesis settings changed nothing. The filter now works out its next values for both decisions and lets ``early`` select between them at the end. A Yosys equivalence check of the old and new filter proved all 101 matched signals and registers equal, and the filter, reset and logic testbenches gave logs identical to the old RTL's. Setup slack is now +0.746 ns (``sh flow/run.sh`` by hand).

Routing time on the platform's tracks
   The platform's routing tracks miss the standard cells' grid, and the whole flow took 16 minutes. ``flow/make_tracks.tcl`` sets pitches of 0.48 um across and 0.42 um along the rows on Metal1 to Metal5, and the flow then took about 6 minutes on two cores.

Bring-up code
-------------

The model under Verilator
   Verilator rejected ``$abs`` in ``div_model.sv``, a Verilog-AMS function that Icarus accepts; the model now has its own. Verilator 5.046 truncates ``$realtime * 1e-12`` to whole picoseconds, and its ``$sscanf`` gives -1 when a line ends before the last conversion, so every line of the parameter file read as garbled. The testbench's runner builds the model from a copy patched for these two, and stops if the model no longer matches the patches. Debian 13's Verilator 5.032 builds the testbench, but every run crashed with a use of freed memory in the coroutine of a fork that the model ends with ``disable fork``, so the runner refuses versions older than 5.036.

Feedback edges dropped under Verilator
   With the typical parameters refitted on the loop's own deck, four of the five bring-up scenarios ended in ``cal_fail`` at 14.25 us, while Icarus locked every one of 64 cold starts on the same file. Under Verilator the loop sat locked in phase at coarse 18 and fine 51, but ``fb`` skipped about four edges in each 64-cycle window, so the lock detector's feedback count was never 64 and lock was never declared. The divider model scheduled each committed edge with a delayed nonblocking assignment inside the loop that waits for the next edge, and Verilator ran that assignment as part of the loop, so the ``disable fork`` after a retune dropped an edge already committed. The old parameters never retuned in that narrow interval. The edge now waits in a process of its own. Icarus gives the same 64 cold starts to the femtosecond (worst lock time 12.377 us, residual 1.257 MHz), and the five scenarios pass (``make test-sw`` on the commit that carries this note).

Supply fit at ff_1p26v_m40c
   In the clean-clone CI run of 02a2739 the model bench stopped at ff_1p26v_m40c, in the fit's supply run 30 mV below the corner's supply: the operating point failed with a time step too small on ``xbias.en_b``, the output of the bias's enable inverter. The fit's supply runs take the pushing bench's circuit, which CI runs at typical alone, so that circuit had never been run at ff. An ``.ic`` holds ``xbias.en_b`` at its level through the operating point (low, with the bias enabled); a run by hand of the same deck with it passed the operating point. The next clean-clone run (f26a6be) then stopped at ss_1p14v_125c, 30 mV high, with the same failure on an internal node of the enable's tie cell, a start that had passed without the ``.ic``. The fit now takes a supply run whose operating point fails once more with the enable inverter free. The typical parameters were regenerated, since the pushing circuit and the fit are among the fit's sources.

Bench time-outs on a busy machine
   A clean-clone run of c54604d made on six cores beside other simulations (a load of about 22) stopped the model bench at its 30-minute time-out at all three corners, the loop bench at its 75 minutes and the flow at its 20, so 15 rows gave no value. On a quiet machine the model bench takes 21 to 25 minutes a corner (also held to two cores), and the flow took 1059 s of its 20 minutes in the clean-clone run of 02a2739. The model bench's time-out is now 45 minutes and the flow's 40, and the loop bench keeps 75 (34.6 minutes a corner held to two cores).

Supply fit's second start in the bench's output
   The clean-clone run of c54604d still failed at ss_1p14v_125c, although the second start with the enable inverter free converged there. The simulator runner wrote the tail of the failed first start's log to the bench's output, and the sign-off voids any run whose output holds a simulator error. A start that the fit takes again now keeps its log in its own folder, the bench prints one line saying that the run was started again and why, and the failed start's CPU is counted in the fit's. Any other failure still prints the log and stops the bench.
