Design review
=============

The plan was read against the specification twice, the first transistor loop once as built, the drawn core once with its extracted netlist, and the built IP once over the whole operating range. Each fault below was worked through with a concrete case, and the plan was fixed before design work began. No limit was eased. The last column names the test or run that covers the fault, and says plainly where that test is not built yet.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 34 7 27 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - R1
     - With the pair's gates at the tank's 0 V and the sources at vdd, gm/ID is at most 2.7/V. Sized for 9 mW the loop gain at ss_1p14v_125c with coil Q of 10 is 0.6 to 0.8, so the oscillator does not start, and the gates see vdd plus the amplitude (1.76 V at ff) against the 1.65 V of ``gate_stress``.
     - high
     - The pair is cross-coupled through cap_cmim and its gates are biased from a PMOS replica near vdd - 0.7 V. Tank coil of 1.2 nH.
     - Rows ``dco_startup`` (``banks.startup_gain``) and ``gate_stress`` (``banks.vgs_peak_v``) at tt_1p20v_25c, ss_1p14v_125c and ff_1p26v_m40c with 8 mismatch samples. Built. ``gate_stress`` judges gate voltages alone. The pair's drain-to-source and drain-to-bulk peaks exceed the 1.6 V that the kit's lv MOS models flag at tt_1p20v_25c and ff_1p26v_m40c, and no row judges them (the datasheet's results).
   * - R2
     - After the band search the feedback edge lies anywhere within 4 ns of the reference. A sign-only loop orbits for 1400 to 4000 cycles and cold start takes 21 to 35 us.
     - high
     - ``tspc_div16`` has a ``hold`` port that realigns the feedback edge when the loop closes. The acquisition gear adds a kick of 8 fine steps, stepped down over 64 cycles, and the tracking accumulator is loaded from the mean of its last 32 values.
     - ``realign_ps`` from the ``tspc_div16`` block bench (built, one corner at a time by make target). The loop filter's own testbench checks the kick, the step-down, the mean load and lock with one extra cycle of latency (built). ``model.lock_time_us``, the worst of 64 seeds of start phase and band at each corner, row ``lock_time``. Built.
   * - R3
     - Counting the 125 MHz feedback gives one count of 250 MHz in the 16-cycle window, and a binary search can't undo a wrong bit, so 40 to 80 % of starts end more than 16 MHz off.
     - high
     - ``tspc_count16`` counts the 2 GHz clock during each window, so one count is 250 MHz over the window. After the fifth window coarse moves by the rounded error, so the last window counts at the final code, and fine is preset from that count.
     - The ``tspc_count16`` block and its bench are built. ``model.search_residual_mhz`` at each corner (project row ``search_residual``) and the logic bench's sweep of 127 half-band targets with count slips of -1, 0 and +1. Built.
   * - R4
     - NMOS varactors with gates at the tank's 0 V invert only at the crest, so the steps scale with the 4th to 5th power of the amplitude and the fine range collapses at ss.
     - high
     - sg13_lv_pmos inversion varactors with source, drain and well driven between vss and the 0.9 V ``vvar`` rail.
     - ``banks.fine_step_khz``, ``banks.prop_step_khz`` and ``banks.amp_v`` at coarse 0, 32 and 63 at every corner, and row ``band_overlap``. Built. The rows ``limit_cycle`` and ``random_jitter`` take the steps fitted at each corner. Built.
   * - R5
     - With a beat of 20 to 30 cycles the decisions average to zero, so the lock rule declares lock 168 MHz off, and a wrong reference never sets ``cal_fail``.
     - high
     - Lock also needs no run of 17 equal decisions and a feedback count of 128 plus or minus 1. ``cal_fail`` on a search ending at a rail, a fourth walk, or no lock 15 us after start.
     - Logic bench cases at 100 and 150 MHz reference, coarse forced 3, 6 and 20 codes off, the oscillator held off and held 76 MHz off. Built.
   * - R6
     - A toggle, two-flop synchronizer and edge detector on the rising feedback edge flag a lost reference 4.02 periods after the first missing edge, against 4.
     - high
     - A two-bit Gray count of reference edges is sampled on the falling feedback edge, with the synchronizer's second stage on the rising edge, and the flag rises after two edges without a change (2.5 periods in lock, within 4 down to a 100 MHz feedback clock).
     - Logic bench with the reference stopped high and low at 16 skews, rows ``ref_loss_flag`` and ``ref_loss_freeze``, and the fault ``watchdog_rising_fb`` (row ``logic_bench``). The watchdog's unit bench with the feedback at 7.09, 8.85 and 9.6 ns. Built.
   * - R7
     - A reference lost during the band search resumed in the acquisition gear with an unfinished coarse code, 180 to 264 MHz off, and the count handshake stayed half open.
     - high
     - A ``calibrated`` flag set at the first lock. A loss before it restarts the search and a loss after it keeps the codes and realigns. ``ref_lost`` clears the counter and its handshake.
     - Logic bench cases with the reference removed for 20 us in the wait, each search window, realignment, acquisition, the gear shift and tracking. Built.
   * - R8
     - The trapezoidal rule shifts an LC oscillator by (omega h)^2/12, 5 MHz at 5 ps steps, so presets taken from a smooth tuning run are 3 to 4 MHz off in the loop run.
     - medium
     - Presets come from an open-loop run of the loop's own deck with the same options and step limit, and the loop starts in the acquisition gear.
     - ``loop.preset_error_mhz`` printed beside ``loop.hold_cycles``. Built.
   * - R9
     - Full bank sweeps and three long loop runs take 75 to 80 minutes on 8 cores, and a 16 ps start settles in 4 to 5 cycles, so one cycle is a fifth of the figure that the agreement row judges.
     - medium
     - The banks bench runs 14 transients a sample, composed from per-bit capacitances, in one ngspice process. Full sweeps are a make target. The loop starts 48 ps off.
     - ``make banks-sweep`` against the composed ``overlap_pct`` at typical, and ``loop.settle_mismatch_pct`` from the two-run form (row ``settling_agreement``). Built.

Second review
-------------

These cases were found by reading the plan, and each was checked against the design as built.

.. list-table::
   :header-rows: 1
   :widths: 5 34 7 27 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - S1
     - The band search joins the low four bits of ``tspc_count16`` to an upper count of ``fb`` edges, and ``fb`` runs at an arbitrary phase to the window. At 3.80 GHz the 16-cycle window holds 15 or 16 ``fb`` edges, so the count reads 243 or 259 and the search keeps a coarse bit it should clear, ending about 200 MHz low.
     - high
     - The upper count is clocked from ``tspc_count16`` q3 and cleared with it, and every bit is read after the gate closes.
     - The band search's unit bench and the logic bench sweep 16 ``fb`` phases and give the same codes at each. Built, fixed.
   * - S2
     - A reference lost while ``hold`` stops ``tspc_div16`` stops ``fb`` too, so neither the sequencer nor the watchdog has a clock, ``ref_lost`` is never set and the loop is neither locked nor failed.
     - high
     - ``hold`` is timed on the 2 GHz clock, which ``tspc_count16`` leaves idle at that time. After two reference periods it is released and ``ref_lost`` is set.
     - The hold timer's unit bench and the logic bench's gap during realignment: ``hold`` released and the loss flagged 1.97 periods after the missing edge. Built, fixed.
   * - S3
     - The transistor loop ran only in the acquisition gear, where the kick of 4 ps a cycle does most of the settling. A dead proportional path changed the settling of a 48 ps start by one cycle and passed ``hold_cycles``, while the tracking gear, the normal operating state, has no damping without it.
     - medium
     - The loop bench runs ten transistor cycles in the tracking gear with no kick, started 6 ps early, where the proportional path must move the feedback edge by at least half its shift a cycle. The model's tracking-gear run stands beside it.
     - Project row ``lock_tracking`` (``loop.tracking_hold_cycles``) at every corner. With ``tests/faults/dead_prop.patch`` applied to a copy, the tracking run at typical moved the edge -0.89 ps a cycle and failed its check (run by hand). Built, fixed.

Review of the first transistor loop
-----------------------------------

These cases were found by reading the first transistor loop as built, with a C-V run of one varactor unit.

.. list-table::
   :header-rows: 1
   :widths: 5 34 7 27 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - F1
     - The fine and proportional varactors used the kit's RF mode, which adds 0.476 um to each finger's charge width and an internal gate node. The 250 kHz step rested on that offset (0.86 fF against 0.16 fF at 0 V for a w=0.15u unit), and every time step too small of the first loop stopped at that node.
     - high
     - Standard model, unit resized to w=0.68u from a C-V bench of one unit.
     - ``benches/blocks/varactor_cv.sp`` at three corners, and the banks rows at every corner on all 8 samples. Built, fixed.
   * - F2
     - Each corner's 100-cycle transistor loop took about 80 CPU minutes, so CI ran far past its aim.
     - high
     - The two-run form: the model fitted at the corner settles from the 48 ps start over 100 cycles, and ten transistor cycles in each gear, started in lock, check the count and the sign and size of the correction. The 100-cycle runs are the make target ``loop``.
     - Rows ``lock_transistors_typical``, ``lock_transistors`` and ``lock_tracking`` on the ``loop`` bench, met at every corner in the CI run of 91e3797. Built. Each corner's loop bench takes about 33 CPU minutes (see the design failures for CI's time).
   * - F3
     - The loop settled about 9 ps late, so the model without that offset would settle elsewhere than the transistors.
     - medium
     - The cause was 10 fF of routing on ``fb`` and none on ``fb_b``. Both now carry it, and the fit carries the remaining offset into the model (``bbpd_offset_s``).
     - ``benches/blocks/bbpd_saff.sp`` at three corners and the fit at each corner. Built, fixed. Row ``settling_agreement`` is met at every corner in the CI run of 91e3797 (1.4, 8.2 and 4.2 %), once the compared model run takes the open-loop frequency measured on transistors.
   * - F4
     - The limiter diodes conduct at every crest and load the tank with their noise and capacitance.
     - medium
     - Their share is listed in the jitter budget: 0.3 to 1.2 % of the phase noise at 1 MHz, so they do not dominate and stay. The budget found flicker on ``vbp`` at 92 to 97 %, now filtered.
     - ``model/jitter_budget.py`` at each corner in the model bench, rows ``dco_phase_noise`` and ``random_jitter``, and ``doc/phase_noise.png``. Built.

Review of the drawn core
------------------------

These cases were found by reading the drawn core as built, with its extracted netlist (``make extract``) and the banks bench at three corners on it.

.. list-table::
   :header-rows: 1
   :widths: 5 34 7 27 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - D1
     - The first drawing's wiring put 217 fF on each tank node against the 30 fF estimate, and the band top at ss_1p14v_125c fell to 4.050 GHz against 4.10.
     - high
     - Shorter drain straps under a widened rail, thinner switch straps, and half the fixed tank capacitance (2 x 35 fF). The design moved, not the limit.
     - Row ``core_band_top`` of ``signoff/dco_core.toml`` on the extracted core, and ``band_high`` in ``signoff/hohlok.toml``, which now simulates it. Built.
   * - D2
     - The kit's post-layout model (``pre_layout=0`` in the extracted netlist) halves a 0.13 um varactor's step, and with 0.68 um units the bands no longer overlapped at the bit-5 carry at ss (-10.9 %).
     - high
     - Fine and proportional units of 1.5 um. On the schematic, whose model is the pre-layout one, the steps are now about twice the design's.
     - Row ``band_overlap`` and the printed fine and proportional steps on the extracted core. Built.
   * - D3
     - Coarse bit 5's switch carries 138 fF between its two switch nodes in the drawing (its 256 fingers' strips and straps), which adds to the capacitance of the bit when it is off and shrinks its step against the lower bits.
     - medium
     - Straps of the long rows 1 um wide on a pitch of 3 um or more; the strips themselves are the device's. The bank's overlap is judged on the extracted core.
     - Rows ``band_overlap`` and ``band_low`` on the extracted core. Built.
   * - D4
     - The tank is mirrored about the axis, but a crossing pair of straps can't be: in the pair's right column and in the limiters each tank_n strap has its tank_p partner one strap pitch over.
     - low
     - None; the extracted tank nodes carry 214.9 fF each, equal to 0.1 fF.
     - The extracted netlist of ``make extract``, read by hand. No row.
   * - D5
     - A drawing slip that swaps coarse inputs 4 and 5 at the bank drivers makes code 16 switch in bit 5's capacitors and code 32 bit 4's, so the band is no longer monotonic in the code, and every deck still runs.
     - medium
     - LVS against the schematic.
     - ``[[fault]]`` ``layout_swapped_coarse`` of ``signoff/dco_core.toml`` (``tests/faults/layout_swapped_coarse.patch``), whose LVS must fail. Built; caught in the CI run.
   * - D6
     - Every fine bit had a ``sg13g2_buf_1`` from ``vvar``, while bit 6 drives 64 times bit 0's well and varactor load. On the carry from 72 to 55 at ff_1p26v_m40c bit 6 took 1.9 ns to 90 %, the frequency first moved the wrong way for about 2 ns, and the ten-cycle acquisition run's edge kept moving 2.4 ps late after two late decisions.
     - high
     - Fine drivers sized with the bit's load: ``buf_1`` for bits 0 to 2, then ``buf_2``, ``buf_4``, ``buf_8`` and ``buf_16``.
     - Row ``lock_transistors`` at ff (ten-cycle acquisition check on the extracted core). Built; met in the CI run of 74a693f.

Review of the built IP
----------------------

These cases were found by reading the IP as built (every netlist, the core's layout script, the model, its fit and the jitter budget, the benches and the sign-off configurations) and by running its blocks where the sign-off did not: operating points at the five corners, the post-divider deck at four corners, the feedback chain from the tank at ss_1p14v_m40c and tt, the model's cold start and tracking gear with seeded noise, and the closed transistor loop on the extracted core from two other starts and with a supply step. The fixes that later work builds say so in the last column.

.. list-table::
   :header-rows: 1
   :widths: 5 34 7 27 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - B1
     - The drawn core is a strip of 453 x 95 um whose two tank rails (TopMetal2, 6 um wide, 89 um apart) run its whole length, with the banks 116 to 449 um from the coil ports. The extraction gives capacitance only, so the rails' loop inductance (about 0.15 to 0.2 nH at the tank's capacitance centroid, against the 1.2 nH coil) is in no bench. The ``core`` bench with 0.163 nH in series with the coil gave a band top of 3.944 GHz at tt and 3.863 GHz at ss_1p14v_125c, against 4.215 and 4.122 GHz.
     - high
     - A compact floorplan with every tank capacitance within about 100 um of the coil ports and the two tank conductors close together, and the wiring's loop inductance and resistance, estimated from the drawing by a closed-form formula, placed between the coil and the core in every bench of the extracted core.
     - Row ``core_wiring_inductance`` (at most 50 pH) of ``signoff/dco_core.toml``, with ``core_band_top`` and the bank rows on the estimate, and tests of the estimate against two long parallel strips (``tests/test_tank_wiring.py``). Built: the core is redrawn 207 x 147 um with a coplanar TopMetal2 pair 6 um apart and every load within 144 um of the ports, the estimate is 26.05 pH and 42.9 mohm, and ``signoff run signoff/dco_core.toml`` on 176091d gave SIGNOFF PASS with ``core_band_top`` at 4.140 GHz at ss_1p14v_125c (the fixed capacitors cut from 35 to 22 fF for it).
   * - B2
     - ``cml_div2`` took the feedback buffer's output directly, at vdd minus a VGS: 0.53 V at ss_1p14v_m40c, where the latches' tail node sat at 36 mV, the divider swung 0.13 V and ``cml_to_cmos`` never crossed mid-rail, so there was no feedback clock. Its block bench used an ideal 100 uA bias and an ideal 0.8 V input common mode.
     - high
     - The divider's clock pairs are AC coupled from the buffer through 384 fF of ``cap_cmim`` a side, and their gates biased at 0.73 of vdd through 10 kohm. The block bench takes ``bias_rppd`` and ``dco_buffer`` driven from tank sines. The latches' tails still sit below saturation at ss_1p14v_m40c (0.13 V against 0.28 V), limited by the data pairs' sources, while the swing (0.51 V) meets what ``cml_to_cmos`` needs.
     - Row ``divider_chain`` (``benches/chain.sp``) at the five locked corners, and the project row ``divider_chain_cold`` at ss_1p14v_m40c, at which the fault ``cml_div2_dc_feed`` (the direct feed restored) is aimed. Built; met in the CI run of f1a11e5 (4.8 GHz at ss_1p14v_125c, 5.0 at ss_1p14v_m40c, at least 5.6 at the other three), and the fault caught there.
   * - B3
     - The post-divider's select flops launched on the rising edge of ``c4_n``, the edge at which the first CML retiming latches close: a zero-cycle hold path across the CMOS-to-CML boundary, 106.8 ps against 112 at ff_1p14v_125c. Launching half a cycle later gave 117.5 ps there but 93.2 ps at ss_1p14v_125c. The tails' reference I = VGS/R let the CML swing follow VGS (0.372 to 0.509 V over the corners).
     - high
     - The select enters CML through latches clocked by a full-swing ``clk4`` (a differential stage on c4 and two inverters), open while ``clk4`` is low, ahead of the first retiming latches: hold is the flops' clock-to-q on that same clock (at least 140 ps), and the entry latches open at least 190 ps after the select settles. A replica of half a latch with an amplifier sets every tail for a unit swing of a third of vdd (0.369 to 0.427 V over the corners).
     - Row ``postdiv_min_phase`` at the five locked corners; the project row at ff, 1.14 V, 125 C and its bench are retired. Built; met in the CI run of f1a11e5 (119.8 ps at worst, at ss_1p14v_125c).
   * - B4
     - The three corners of the first sign-off paired slow devices only with heat and fast devices only with cold. B2, B3 and the detector's -4.5 ps offset sit at the other two crossings.
     - high
     - Two more locked corners, ss_1p14v_m40c and ff_1p14v_125c, hold the rows of the CMOS and CML blocks (``postdiv_min_phase``, ``divider_chain``, ``retime_edge``). The loop's rows keep the three corners that bound the oscillator, each with its reason.
     - The locked corners, run by ``signoff run signoff/hohlok.toml``. Built. ``make crossings`` with the extracted core, by hand on 04e05d4 at ss_1p14v_m40c, ff_1p14v_125c and typical with wcs and with bcs passives: every check met but the sense amplifier's sign check at 1 ps, missed at three of the four through its -2.6 to -4.5 ps offset (the README has the figures).
   * - B5
     - ``coil_feed``'s series resistance, set for its Q at 8 GHz (4.8 to 5.8 ohm), also acts at DC: 72 to 89 mV at 15.4 mA, so ``cs`` sits lower than the ``vbp`` replica assumes, and the start-up margin at ss (2.19) rests on that.
     - medium
     - A coil model with a DC resistance and a loss that grows with frequency, and the replica referred to ``cs``. With the corrected coil the pair's gate to drain peak reached 1.69 V at ff_1p26v_m40c, so a 3.6 ohm feed resistor sits beside the coil and the replica's source resistor drops what the feed drops at the core's current.
     - ``dco_startup``, ``gate_stress`` and the amplitude at every corner with the corrected model, on the banks bench with ``bias_rppd`` in place of the ideal bias. Built. By hand on the extracted core at a37cc2e, at tt_1p20v_25c, ss_1p14v_125c, ff_1p26v_m40c, ss_1p14v_m40c and ff_1p14v_125c: start-up gain 3.65, 2.47, 5.22, 3.62 and 3.37, smallest amplitude 0.574, 0.530, 0.593, 0.589 and 0.507 V, gate peak at most 1.583 V (at ff_1p26v_m40c).
   * - B6
     - The loop deck's operating point on the schematic core is singular at ``xtop.clk2g``: ``cml_to_cmos`` is exactly symmetric, its cross-coupled pair has a metastable DC solution, and gmin stepping passes through it.
     - medium
     - Nodesets on every regenerative pair, or a supply ramp. Nodesets did not hold (ngspice releases them after the first gmin step), and a symmetric latch stays balanced through a supply ramp in simulation, so the loop deck holds every pair with ``.ic`` through the operating point.
     - ``make loop-ten`` on the schematic core, and ``tests/test_loop_deck.py`` (every held node exists, each pair is held opposite, a dropped ``.ic`` fails the run). Built. At tt_1p20v_25c on 147a8a0 both ten-cycle gears passed their checks on the schematic core, with no singular-matrix warning in the run logs.
   * - B7
     - The jitter budget leaves out the detector's quantization noise. The model in the tracking gear, with a -150 dBc/Hz reference and -115.7 dBc/Hz at 1 MHz on the oscillator, gives 0.90 to 0.97 ps from 10 kHz to 40 MHz against the budget's 0.39 ps.
     - high
     - ``random_jitter`` from the model's seeded noisy run at each corner; the budget adds the input-referred quantization variance (pi/2 - 1) sigma^2 and remains the breakdown by source.
     - Row ``random_jitter`` from the noisy run. The model bench prints ``rj_ps``, the model's seeded noisy run integrated from 10 kHz to 40 MHz, with ``rj_linear_ps``, ``rj_noisy_over_linear``, ``rj_ref145_ps`` and ``rj_ref155_ps`` beside it and a line that names the figure the row takes. ``tests/test_noisy_jitter.py`` checks the integration on tones and white errors of known rms, the reference edge's jitter from its floor, the quantization's fixed point against a hand value, the seeds, each source moving what it names, and garbled and short edge logs. Built. With the parameters and budget simulations of the CI run of 76b98f1 (the bench's code by hand on ef86773), ``rj_ps`` is 1.062, 0.986 and 1.082 ps at tt, ss and ff, against 0.744, 0.733 and 0.812 ps for the budget with the term (ratios 1.43, 1.34 and 1.33) and 0.430, 0.475 and 0.424 ps without it. With a -145 dBc/Hz reference it is 1.182, 1.093 and 1.229 ps, and with -155 it is 1.021, 0.936 and 1.017 ps. The model bench at tt under ``signoff sim`` on ef86773 gives the same 1.0621 ps, with every other figure as on d02e4ed, and its noisy runs take 81 s of CPU.
   * - B8
     - The 64 cold-start seeds never move the reference phase, since ``tb_cold`` reads the seed's phase after it has taken the delay. Applied, the worst lock time rose from 12.17 to 12.43 us.
     - medium
     - Read the seed's phase before the delay, with a test that the first edge moves.
     - ``lock_time`` as the worst of 64 seeds that differ, and ``tests/test_model.py`` (one seed at two reference phases: the first edge at 50 ns plus each; the 64 seeds' phases, oscillator phases and band offsets all differ). Built: the phase is read in the block that takes the delay. On the parameters fitted in the two-core run of e5be77c the worst lock time became 12.334, 12.276 and 12.347 us at tt, ss and ff (runs by hand of ``model/run.py --run cold``). The detector's seed acts only inside its metastable window, and the oscillator's noise seed is no longer given, since the cold starts run without noise; seeded noise is B7's work.
   * - B9
     - The model's oscillator is fitted with an ideal bias and an ideal proportional drive, and fine bits 0 to 5 are split in binary weights rather than simulated, so a fine bit's error cannot reach the model.
     - high
     - Fit from the loop's own deck with ``bias_rppd`` and ``bbpd_retime`` in place, and every fine bit measured.
     - The fit's figures per bit, and ``settling_agreement`` without a frequency correction. Built: ``model/fit.py`` reads the oscillator on the loop deck (``benches/loop.py`` ``deck()`` with sources on the codes, the divider's hold and the reference), every fine bit toggled on its own and prop set by the detector in one main run, each coarse bit in a short run of its own, with the post-divider beyond its input stage, ``out_driver`` and the gated-off prescaler as their loads (45 kHz at tt). At the loop bench's preset codes the model is -0.03, -0.16 and -0.11 MHz from the open-loop run on transistors at tt, ss and ff (+1.97, +2.16 and +1.77 MHz with the old fit; the CI run of 76b98f1), and the compared model run takes no frequency from the transistors: on that run's own ten-cycle waveforms ``settle_mismatch_pct`` is 5.6, 8.4 and 5.8 % (tracking gear 13.3, 40.5 and 27.8 %). The loop bench run by hand at tt and ss on that run's netlists put the oscillator 0.10 and 0.07 MHz from 4.0 GHz at the fit's codes (``preset_offset_mhz``, -2.07 and -2.19 in that run), the model 0.02 and 0.12 MHz from the open-loop run, and gave ``settle_mismatch_pct`` 4.8 and 10.4 % (tracking gear 22.7 and 48.7 %) with every ten-cycle check passed. The fit's DCO part took 180, 265 and 191 CPU seconds against 88, 123 and 111 (runs by hand on that run's netlists; see the design failures, the DCO fit on the loop's deck).
   * - B10
     - The logic bench's typical parameters were fitted on the schematic core before the drawn core, and nothing regenerates or checks them.
     - medium
     - The generated file records a hash of every netlist and model source it was fitted from, and the logic bench fails when they differ.
     - The logic bench, and ``tests/test_typical_params.py`` (the same sources pass; a changed cell netlist or layout script, a file without the record, and a missing source each fail). Built: ``make params`` fits at typical on the extracted core and writes the sha256 of every committed source that the fit reads (the fit's cells, the core's layout script and extraction settings, the fit's code) into the file, and the logic bench fails when they differ. The regenerated file's oscillator has ``dco_f0_hz`` at 4.213 GHz, against the old file's 4.406 GHz from the schematic core. On it the logic bench first failed 19 cases, and with the band search's final correction and the watchdog's synchronizer reworked (see the design failures) it passes all 509 runs.
   * - B11
     - The pushing deck holds ``vvar`` and the bias fixed and gives 8.90 MHz/V. In the loop deck with ``bias_rppd``, a 30 mV supply step moved the oscillator by about -42 MHz/V at the same codes.
     - high
     - Pushing from the real bias and drivers.
     - ``supply_pushing`` from the pushing bench, which now runs on ``bias_rppd``, the code buffers, the retimer's prop driver and the real feedback and output paths on the stepped supply, and prints the feedback chain's delay sensitivity (``chain_ps_per_mv``) beside it. Built. On 92e0aa0 by ``signoff sim``: -30.6 MHz/V and -0.77 ps/mV at typical, -69.4 MHz/V at ff_1p26v_m40c, where the row is not judged. Reducing the sensitivity is part of B12.
   * - B12
     - In that supply step the feedback chain's delay fell by 29 ps (about 1 ps/mV), and with the oscillator 0.75 MHz outside what the proportional path pulls, the tracking gear let the edge drift late at about 1.5 ps a cycle.
     - high
     - Less supply sensitivity of the oscillator and the feedback path, a tracking gear that follows a supply step, and each block's supply sensitivity measured.
     - A supply step while locked, in the model and on transistors. In the model, built: the supply input acts through the pushing and the fb edge's delay sensitivity, which the fit takes at each corner from two runs of the pushing bench's circuit 30 mV either side of the corner's supply, and the model bench steps the supply by 30 mV up and down at four times in lock (rows ``supply_step_lock``, ``supply_step_cal_fail`` and ``supply_step_recovery``). The tracking gear doubles its integral step on each cycle of a run longer than 9 equal decisions, up to one code, and takes back 5/8 of that boost at the reversal, and the lock detector holds lock within twice its limits once it has declared lock. With the parameters of the CI run of 9a3bbf7 and the fit's supply runs on d02e4ed (-14.4, +1.6 and -48.2 MHz/V, -0.76, -1.21 and -0.49 ps/mV at tt, ss and ff), no run loses lock or sets ``cal_fail``, the edge moves by at most 23.4, 37.5 and 28.3 ps, and it is back within 10 ps after 26, 40 and 31 cycles. Before, every run lost lock, and at ff the edge moved 65.2 ps and came back after 117 cycles. On transistors, built: ``make supply-step`` (``benches/supply_step.py``) runs the loop deck on the extracted core in the tracking gear at coarse 18 and fine 64 on a reference matched to the open-loop run, 8 cycles in lock, a 30 mV step of every block's supply with a 1 ns edge and 32 cycles after it, and prints each cycle's edge offset, decision, fine code and the lock flag of the lock detector's RTL replayed at each of its 64 window phases. At tt_1p20v_25c with the filter of 7e2c0f2 the edge jumped -14.6 ps, then drifted late with 29 late decisions in a row and fine from 64 to 62, stood +36.6 ps late and still rising after 32 cycles, and that commit's lock detector dropped lock in 10 of its 64 window phases. With the filter of 15bee1f the edge jumped -14.6 ps on the step up and +18.2 ps on the step down, moved by at most +24.6 and -25.3 ps, was back within 10 ps from cycles 26 and 27, with fine from 64 down to 51 and up to 78, and no window phase dropped lock. Each block's share of the sensitivity is in the datasheet (``make supply-shares`` on ff7ad36): the feedback edge's -0.72 ps/mV lies in ``cml_to_cmos`` and ``tspc_div16``, the reference path moves -0.14 ps/mV, and of the oscillator's static -21.8 MHz/V the ``vbp`` replica's shortfall gives -28.0, while the step itself pushed about -43 MHz/V over its first 250 ns. Less supply sensitivity itself is not built: the shares name where it arises (the ``vbp`` replica's current and ``vvar`` follow the supply, and nine tenths of the feedback edge's sensitivity lie in its CMOS stages), and the oscillator and the feedback edge are redesigned for it in the work that follows.
   * - B13
     - From a 120 ps start on transistors the acquisition gear crossed in 12 cycles but orbited 17 to 21 ps peak to peak while the kick stayed full, and held 12 of 60 cycles.
     - low
     - None. The orbit is the kick's, which steps down later, and the model carries acquisition.
     - Recorded. Acquisition to lock is judged on the model by ``lock_time``.
   * - B14
     - Back-to-back select changes 0.5 ns apart skip the 2.0 GHz state, and 0.25 ns apart the output does not change. Clean, but not documented.
     - low
     - The shortest select pulse that is taken, in the datasheet.
     - The post-divider deck's back-to-back case (4.0, 2.0, 1.0 and 4.0 GHz, changes 0.9 ns apart) and its select pulses of 0.8 to 1.0 ns: 0.8 ns is taken at tt and both ff corners and dropped at both ss corners, 0.9 ns is taken at every corner, in the CI run of f1a11e5. The datasheet asks for 1.0 ns. Built.
   * - B15
     - The schematic core's fine and proportional steps are about twice the extracted core's (564 against 252 kHz at typical), because extraction sets the kit's post-layout device model.
     - medium
     - The same device model setting in the schematic's varactors, so that schematic and layout differ by wiring alone.
     - The banks bench on both, side by side at typical, in the README. Built. At a37cc2e the fine step is 281.7 kHz on the schematic and 246.8 kHz on the extracted core, both with the wiring estimate, a ratio of 0.876 against the 0.869 that the cube of their frequency ratio predicts.

Review after the compact core and the real bias
-----------------------------------------------

The IP was read and run at main 08ce8c3, after the feedback chain, the post-divider's retiming, the compact core with its wiring inductance and most of the real bias had landed.

.. list-table::
   :header-rows: 1
   :widths: 5 34 7 27 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - B16
     - ``lock_transistors`` is 0 at ss_1p14v_125c because the ten-cycle check judges a transition cycle. The new fine code reaches the bank some time after the reference edge, while the feedback period that the next decision judges spans the 0.79 ns before the fb edge, so the first period after a reversal still carries the old code: the edge moved +0.27 ps away from balance in that one cycle, then 1.7 to 2.7 ps a cycle toward it. The check is marginal at every corner.
     - high
     - Each decision judged on the tank's frequency from 1 to 4 ns after the next reference edge, where its code and prop alone act: at every reversal the frequency moves by at least half the proportional step the commanded way, and in the tracking gear it lies at least a quarter of the step on the side of 32 times the reference that the decision commands. The count and sign checks stay. The model carries the code latency (``dco_code_latency_s``), fitted from the reference edge or the logic's output to the bank's drive nodes over the code's changes, and runs the same ten cycles from the same start, codes, prop state and preload, with every cycle's move within 0.3 ps of the transistors'.
     - ``lock_transistors``, ``lock_transistors_typical`` and ``lock_tracking`` at the three corners, ``tests/test_loop_ten.py`` (a synthetic loop: a working one passes, a dead, a reversed or a weak proportional path and an offset reference fail), ``tests/faults/dead_prop.patch`` by hand. Built. At ss on 262b29d (``signoff sim`` of the loop bench) every transistor check passed (reversals 5.27 and 1.00 MHz, tracking windows at least 0.44 MHz on their side), the latency was 671 ps in the fit and 737 ps in the ten-cycle run, and the model missed by 0.56 and 1.41 ps, so ``lock_transistors`` and ``lock_tracking`` read 0 there. Replayed on the ten-cycle waveforms of the clean-clone CI run of 02a2739, the acquisition gear misses by 0.59 and 0.41 ps at tt and ff and the tracking gear by 1.47 ps at ff. The rows stand in ``signoff/pending``, with the causes in the design failures (Model against the ten transistor cycles). ``dead_prop.patch`` on a copy of aa286bb failed ten of the tracking gear's frequency checks at typical.
   * - B17
     - A supply ramp from 1.14 to 1.26 V over 2 us at ff_1p26v_m40c ends in ``cal_fail`` in 6 of 8 seeds of the model with the measured -69.4 MHz/V and -0.49 ps/mV, since the tracking gear slews at most 2.3 MHz/us against the 4.2 MHz/us the ramp asks, and the lock timer then fails a calibrated loop.
     - high
     - Less pushing at every corner, a tracking gear that slews faster after a run of equal decisions, no ``cal_fail`` from the lock timer once calibrated, and a lock detector that does not flag a loss at a few ps.
     - Ramps over the range and steps of both signs at the three loop corners in the model. Partly built: the model's supply input, the tracking gear's boost and the lock detector's hold, with the 30 mV steps of B12. The ramps, the 50 mV steps and less pushing are not built.
   * - B18
     - 10 mV of supply ripple at 1 MHz in lock puts 8.4 ps peak of phase modulation on the output (a spur of -19.5 dBc at 4.0 GHz in the model at tt), since the feedback chain's -0.77 ps/mV passes to the output inside the loop's bandwidth.
     - high
     - A feedback edge whose delay hardly depends on the supply, retimed by a CML clock of the divider or run from a regulated supply.
     - A project row on the feedback edge's supply sensitivity at the three loop corners, and the ripple case in the model with its spur. Not built; each block's share is measured (``make supply-shares``, B12).
   * - B19
     - The 3.6 ohm feed resistor that holds ``gate_stress`` is a device in the coil's model file, so no layout draws it, no LVS checks it and no extraction carries its wiring or its capacitance on ``cs``.
     - medium
     - The resistor moves into ``dco_core`` between ``cs`` and a feed port, drawn with contacts across its width and metal rated for 25 mA at both heads.
     - LVS and extraction of the core with it, and ``gate_stress`` and ``dco_startup`` on the extracted core. Not built.
   * - B20
     - The chain's limit at ss_1p14v_125c is about 4.95 GHz, 3 % over its row, and exactly 4.8 GHz at 0.3 V peak drive at both slow corners, set by the retiming flop of ``tspc_div16`` after four ripple stages.
     - medium
     - The ripple out of the retiming path, a duty-cycle-corrected ``cml_to_cmos``, and finer steps in the block bench.
     - A project row with the chain driven at 0.3 V peak at the five corners. Not built.
   * - B21
     - The post-divider's two select bits cross into the CML domain through separate flops, so a change from 01 to 10 can pass through 00 for one ``clk4`` cycle.
     - medium
     - Both bits captured together on one synchronised load strobe.
     - The post-divider deck with the bits skewed by up to one ``clk4`` period. Not built.
   * - B22
     - The detector bench's sign check at 1 ps was judged against zero skew, while the loop balances at the detector's measured threshold. Its -2.6 to -4.5 ps offset is a static phase error, yet at three of the four crossings it read as one wrong decision.
     - low
     - The bench measures the threshold first, by bisection after an early and after a late decision, and places the sign check's leads and lags 1, 5 and 50 ps either side of the threshold measured after the opposite decision that precedes each, as the resolution check does. It prints both thresholds that the check used.
     - ``benches/blocks/bbpd_saff.sp`` at the five locked corners, and ``tests/test_bbpd_deck.py``, which runs the bench's control section on an ideal detector with known thresholds, decision times and regeneration. With thresholds 4.25 ps apart, in both orders, it finds no wrong sign and reads back the thresholds, resolution, time constant and clock-to-q that the detector was given, and a copy that judges about zero skew, about the mean threshold or with the two thresholds swapped fails it. Where every decision beyond 30 ps is wrong it counts the 8 wrong decisions, and a threshold outside the search range fails the run. Built. By hand on 609cf37 with ``scripts/ngrun.py`` at tt_1p20v_25c, ss_1p14v_125c, ff_1p26v_m40c, ss_1p14v_m40c and ff_1p14v_125c: no wrong decision at any corner, thresholds of -1.625, -1.625, -1.125, +2.125 and -4.125 ps with no hysteresis above the bisection's 0.25 ps step, ``resolve_ps`` 312.6, 459.7, 217.3, 523.0 and 271.9 ps, 27 to 37 CPU minutes a corner. Each threshold lies at least 1 ps from zero skew, so judged about zero every corner would have shown one wrong decision at 1 ps. At typical with wcs and with bcs passives the runs on 609cf37 found no wrong decision about -1.625 ps but stopped on the mid-rail crossing of ``fb`` (the design failures), and on 80c9e05, with that search from the falling edge, the run with wcs passives passed.
   * - B23
     - The jitter budget's pattern for the coils' noise does not match the feed's elements, so the feed's noise is booked as other.
     - low
     - A pattern that matches every element of both coil subcircuits and the feed resistor.
     - The budget's table by source. Not built.
   * - B24
     - Two diode-connected PMOS devices across the tank hold the DCO's amplitude and dissipate 1.2 to 3.2 times the coil's own loss, so the loaded tank's Q is a third to a half of the coil's and ``dco_phase_noise`` is missed at ff_1p26v_m40c.
     - high
     - The amplitude set by the pair's current, through an amplitude loop or a bias code trimmed at start-up, with nothing across the tank conducting in steady state.
     - A project row on the DCO's figure of merit at the three loop corners, ``dco_phase_noise`` at the three corners and ``gate_stress`` over the start-up transient. Not built; ``dco_phase_noise`` stands in ``signoff/pending``.
