hohlok datasheet
================

hohlok is a 4.0 GHz bang-bang digital PLL for the clock generator of a system on chip, in IHP SG13G2 at 1.2 V. It multiplies a 125 MHz reference by 32, and a glitch-free post-divider gives 4.0, 2.0 or 1.0 GHz at a differential CML output. The IP is an analog macro (SPICE subcircuits, with the DCO core drawn) and a block of synthesisable SystemVerilog logic that is placed with the rest of the chip's logic, together with a real-number model of the analog part and C bring-up code.

Description
-----------

The oscillator is a PMOS-only cross-coupled LC DCO whose tail source is replaced by a feed coil. Its tank is tuned by a 6-bit binary ``cap_cmim`` coarse bank switched by ``sg13_lv_nmos`` devices, a 7-bit binary MOS-varactor fine bank, and one proportional varactor. A capacitive-feedback buffer drives a CML divide-by-2 and a TSPC divide-by-16 to the 125 MHz feedback clock, and a second buffer drives the post-divider and the output driver.

A sense-amplifier flip-flop compares the feedback edge with the buffered reference. Its decision is retimed on the falling reference edge and drives the proportional varactor directly, and the logic integrates it into the fine code. After enable, the sequencer flushes the dividers, a binary band search by frequency count sets the coarse code over windows doubling from 16 to 512 reference cycles, and the integral filter acquires in a fast gear and shifts without a phase kick into a tracking gear, whose integral step grows along a run of more than 9 equal decisions so that it follows a supply step. A lock detector reports lock and loss of lock. A temperature drift after lock that takes the fine code to either end of its range makes the sequencer step the coarse code and realign the divider, which sets ``lock_lost`` until the loop has reacquired. A watchdog clocked from the divided oscillator flags a lost reference within four reference periods of the first missing edge and freezes the codes, and the loop relocks from the held codes when the reference returns.

::

   ref_in --[ref_buffer]--+--------------------------------------------+
                          v                                            v
   fb (125 MHz) --> [bbpd_saff] --> [bbpd_retime] --prop--> [dco_core]==[coil_tank]
         ^                          |                         |  cs ==[coil_feed]== vdd
         |  hold                  early                        | tank_p/n
         |                          v                          |
   [tspc_div16] <--+-- [cml_to_cmos] <-- [cml_div2] <-- [dco_buffer] <--+
                   |                                                    |
                   +--> [tspc_count16] --> [hohlok_logic] -- coarse, fine, hold
                                               ^ APB                    |
   clk_out_p/n <-- [out_driver] <-- [postdiv /1 /2 /4] <-- [dco_buffer] <--+
                        bias: vbn, vbp, vb, vvar from [bias_rppd]

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Supply ``vdd``
     - 1.2 V +-5 % (1.14 to 1.26 V)
   * - Junction temperature
     - -40 to 125 C
   * - Reference
     - 125 MHz, CMOS levels, at ``ref_in``
   * - Output
     - 4.0, 2.0 or 1.0 GHz, differential CML at ``clk_out_p`` and ``clk_out_n``
   * - APB clock
     - 50 MHz or less (the logic is timed at 20 ns)

The specification has five corners. tt_1p20v_25c (typical devices and passives, coil Q of 11, 1.20 V, 25 C), ss_1p14v_125c (slow devices, wcs passives, coil Q of 10, 1.14 V, 125 C) and ff_1p26v_m40c (fast devices, bcs passives, coil Q of 12, 1.26 V, -40 C) hold every row, and the oscillator's and the loop's rows are judged at these three alone. They do not bound the oscillator's band. Slow devices at -40 C put its top lower, at 4.114 GHz at ss_1p14v_m40c against 4.129 to 4.133 GHz at ss_1p14v_125c, and fast devices at 1.14 V and 125 C put its bottom higher, at 3.734 GHz at ff_1p14v_125c against 3.692 to 3.701 GHz at ff_1p26v_m40c (the README's crossings table, one sample a corner by hand on b32b9b7). Both stay inside the limits of ``band_high`` and ``band_low``. Slow devices at 1.26 V and -40 C are no corner, and no run of the project gives the band there. The oscillator's pushing, -7.5 MHz/V at ss_1p14v_125c in the run of d00f117, would put the top lower still. ss_1p14v_m40c (slow devices, wcs passives, coil Q of 12, 1.14 V, -40 C) and ff_1p14v_125c (fast devices, bcs passives, coil Q of 10, 1.14 V, 125 C) are the crossings at low supply, where headroom and small swings limit the CMOS and CML blocks, and hold the rows of those blocks.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Block
     - Description
   * - ``ref_in``
     - in
     - analog
     - 125 MHz reference
   * - ``clk_out_p``, ``clk_out_n``
     - out
     - analog
     - PLL output, CML
   * - ``vdd``, ``vss``
     - supply
     - analog
     - 1.2 V supply and ground
   * - ``pclk``, ``presetn``
     - in
     - logic
     - APB clock and active-low reset
   * - ``psel``, ``penable``, ``pwrite``, ``paddr[7:0]``, ``pwdata[31:0]``
     - in
     - logic
     - APB request
   * - ``prdata[31:0]``, ``pready``, ``pslverr``
     - out
     - logic
     - APB response; ``pready`` is always high
   * - ``locked``, ``ref_lost``, ``cal_fail``, ``calibrated``
     - out
     - logic
     - status, also in STATUS
   * - ``ref_clk``, ``early``, ``fb_clk``, ``cnt_q[3:0]``
     - logic in, analog out
     - both
     - buffered reference, retimed decision, feedback clock and the counter's bits
   * - ``en``, ``hold``, ``cnt_en``, ``cnt_clr``, ``coarse[5:0]``, ``fine[6:0]``, ``postdiv_sel[1:0]``
     - logic out, analog in
     - both
     - bias enable, divider hold, counter controls, bank codes and output select

The logic's ``fb_clk`` must be taken through its own buffer at the macro's port, so that its load stays off the detector.

Register map
------------

APB, 32-bit registers at byte offsets. Writes take effect on the APB clock and cross into the reference domain through synchronizers. The sticky bits of STATUS are cleared by writing one.

.. list-table::
   :header-rows: 1

   * - Register
     - Offset
     - Bits
     - Field
   * - CTRL
     - 0x00
     - 0
     - ``enable``: bias and oscillator on
   * -
     -
     - 1
     - ``start``: starts the sequence, only when written together with ``enable``
   * -
     -
     - 3:2
     - ``postdiv_sel``: 0 gives 4.0 GHz, 1 gives 2.0 GHz, 2 and 3 give 1.0 GHz
   * -
     -
     - 4
     - ``force_codes``: start from FORCE and skip the search
   * - STATUS
     - 0x04
     - 0
     - ``locked``
   * -
     -
     - 1
     - ``lock_lost``, sticky
   * -
     -
     - 2
     - ``ref_lost``, sticky
   * -
     -
     - 3
     - ``cal_fail``
   * -
     -
     - 4
     - ``calibrated``, set at the first lock
   * -
     -
     - 11:8
     - ``state``: 0 idle, 1 wait, 2 flush, 3 search, 4 realign, 5 acquire, 6 track, 7 frozen, 8 fail
   * - CODES
     - 0x08
     - 5:0, 14:8
     - coarse and fine codes in use, read only
   * - FORCE
     - 0x0C
     - 5:0, 14:8
     - coarse (reset 32) and fine (reset 64) presets
   * - GAIN
     - 0x10
     - 3:0
     - acquisition kick in fine steps (reset 8)
   * -
     -
     - 13:8
     - lock rule, decision sum limit, twice this once locked (reset 16)
   * -
     -
     - 20:16
     - lock rule, longest run of equal decisions, twice this once locked (reset 17)
   * -
     -
     - 25:24
     - lock rule, feedback count tolerance (reset 1)
   * - COUNT
     - 0x14
     - 14:0
     - last band-search count, read only
   * - ID
     - 0x18
     - 31:0
     - 0x484B0100

Bring-up
--------

After reset, software writes CTRL with ``enable`` and ``start`` set and polls STATUS until ``locked`` or ``cal_fail`` is set. Lock takes about 12 us from the start. CODES then holds the band and fine codes. ``postdiv_sel`` can be changed at any time without disturbing the loop, and a change keeps every output phase at 112 ps or more. Its two bits pass into the output's clock domain through separate flip-flops, so a change between codes 1 and 2 (2.0 and 1.0 GHz) can pass through code 0 and put 4.0 GHz cycles on the output for one ``clk4`` cycle, which a block clocked from the output sees as 250 ps periods. Code 3 also gives 1.0 GHz, and a change between it and code 1 moves one bit only. The bring-up code writes code 2 for 1.0 GHz. A select value is taken when it stands for at least 1.0 ns, and a shorter one may be dropped, never cut into the output (pulses of 0.8 ns were dropped at both slow corners). Writes to CTRL are at least two APB cycles apart, so software always meets this. During a reference loss STATUS shows ``ref_lost``, the codes stay frozen, and the loop relocks by itself when the reference returns. A reference that never arrives ends the sequence with ``cal_fail``. ``sw/hohlok_bringup.c`` implements these steps against a two-function register access layer.

Results
-------

Every figure below comes from the run of ``.ci/run`` on a clean clone of commit d00f117 on 2026-12-25, with an empty HOME, on six cores (``signoff run`` whole on both configurations), the run whose figures the README gives. That run ended in SIGNOFF PASS on the drawn core and SIGNOFF OPEN on the IP, with the items under "Not met" below open. An empty cell is a corner at which the row is not judged: the loop's and the oscillator's rows hold at the three corners that the specification gives them, and the CMOS and CML blocks' rows at all five. "Extracted" means the transistor netlists of the blocks with the DCO core extracted from its layout, "schematic" the blocks' netlists with estimated wire loads, and "model" the real-number model fitted at that corner to block runs of the same CI run. A range is the spread over the 8 mismatch samples of a corner. Random jitter and phase noise are estimates from simulated sensitivities and device noise, since ngspice has no periodic noise analysis.

.. list-table::
   :header-rows: 1

   * - Row
     - Source
     - Limit
     - tt_1p20v_25c
     - ss_1p14v_125c
     - ff_1p26v_m40c
     - ss_1p14v_m40c
     - ff_1p14v_125c
   * - ``band_low``, lowest frequency, both banks full
     - extracted
     - at most 3.90 GHz
     - 3.594 to 3.599
     - 3.492 to 3.496
     - 3.692 to 3.701
     -
     -
   * - ``band_high``, highest frequency, both banks empty
     - extracted
     - at least 4.10 GHz
     - 4.207 to 4.215
     - 4.129 to 4.133
     - 4.270 to 4.284
     -
     -
   * - ``core_band_top``, the drawn core alone
     - extracted
     - at least 4.10 GHz
     - 4.213
     - 4.132
     - 4.280
     -
     -
   * - ``core_wiring_inductance``, tank wiring of the drawn core, estimated from the drawing
     - extracted layout
     - at most 50 pH
     - 26.05
     -
     -
     -
     -
   * - ``prop_step_typical`` (project row), proportional step at coarse 32, no mismatch
     - extracted
     - 500 to 1500 kHz
     - 1004
     -
     -
     -
     -
   * - ``band_overlap``, adjacent bands, share of the fine range
     - extracted
     - at least 30 %
     - 60.5 to 64.3
     - 52.8 to 57.1
     - 67.7 to 70.7
     -
     -
   * - ``dco_startup``, small-signal loop gain
     - extracted
     - at least 2
     - 3.56 to 3.76
     - 2.41 to 2.51
     - 5.06 to 5.42
     -
     -
   * - ``gate_stress``, peak gate-source or gate-drain voltage of the thin-oxide devices on the tank (see below)
     - extracted
     - at most 1.65 V
     - 1.490 to 1.505
     - 1.468 to 1.487
     - 1.567 to 1.613
     -
     -
   * - ``lock_time``, cold start, worst of 64 seeds
     - model
     - at most 15 us
     - 12.264
     - 12.369
     - 12.393
     -
     -
   * - ``search_residual`` (project row), frequency error after the band search
     - model
     - at most 8 MHz
     - 1.257
     - 0.908
     - 1.279
     -
     -
   * - ``ref_loss_flag`` and ``ref_loss_freeze``, from the first missing edge
     - model at tt
     - at most 4 periods
     - 3.088, 3.088
     -
     -
     -
     -
   * - ``postdiv_min_phase``, shortest output phase on a change between 4.0 and 1.0 GHz
     - schematic
     - at least 112 ps
     - 122.5
     - 120.8
     - 123.0
     - 122.1
     - 122.2
   * - ``divider_chain``, highest frequency divided by 32 from 0.4 V tank sines (at ss_1p14v_m40c also ``divider_chain_cold``)
     - schematic
     - at least 4.8 GHz
     - 5.6
     - 4.8
     - 5.6
     - 5.0
     - 5.6
   * - ``random_jitter``, 10 kHz to 40 MHz, the model's noisy run (estimate)
     - model, extracted core
     - at most 1.5 ps rms
     - 1.050
     - 1.011
     - 1.075
     -
     -
   * - ``limit_cycle``, tracking gear, peak to peak
     - model
     - at most 5 ps
     - 3.584
     - 2.637
     - 3.772
     -
     -
   * - ``supply_step_lock`` and ``supply_step_cal_fail`` (project rows), 30 mV supply steps that lose lock or set ``cal_fail``
     - model
     - 0
     - 0, 0
     - 0, 0
     - 0, 0
     -
     -
   * - ``supply_step_recovery`` (project row), cycles until the feedback edge stays within 10 ps
     - model
     - at most 64 cycles
     - 25
     - 39
     - 35
     -
     -
   * - ``power``, output at 4.0 GHz
     - extracted
     - at most 60 mW at tt
     - 39.56
     -
     -
     -
     -
   * - ``lock_transistors_typical`` and ``lock_transistors``, acquisition gear, cycles held within 10 ps (two-run form; the model's 100-cycle count in parentheses)
     - model run, transistor check
     - at least 32
     - 0, not met (80)
     - 0, not met (80)
     - 0, not met (66)
     -
     -
   * - ``lock_tracking`` (project row), the same in the tracking gear
     - model run, transistor check
     - at least 32
     - 55
     - 0, not met (58)
     - 0, not met (49)
     -
     -
   * - ``settling_agreement``, time to correct half of a 48 ps step
     - model and extracted
     - at most 20 %
     - 1.4
     - 5.6
     - 3.6
     -
     -
   * - ``retime_edge`` (project row), falling edge of the buffered reference (``ref_buffer``'s output) to ``prop`` at half of ``vvar``
     - schematic
     - at most 1000 ps
     - 351.0
     - 478.7
     - 258.3
     - 499.8
     - 303.1
   * - ``logic_bench``, failed cases
     - model at tt
     - 0
     - 0
     -
     -
     -
     -
   * - ``logic_reset``, unknown outputs after reset (Icarus)
     - logic
     - 0
     - 0
     -
     -
     -
     -
   * - ``logic_setup_slack`` and ``logic_hold_slack``, slow and fast Liberty, 5 % derate
     - routed logic
     - at least 0 ns
     - 0.408, 0.097 ns
     -
     -
     -
     -
   * - ``logic_route``, router violations
     - routed logic
     - 0
     - 0
     -
     -
     -
     -
   * - ``dco_phase_noise`` at 1 MHz (stretch, estimate)
     - extracted
     - at most -112 dBc/Hz
     - -115.06
     - -116.52
     - -111.71, not met
     -
     -
   * - ``dco_power`` (stretch)
     - extracted
     - at least 8 mW
     - 22.26
     - 16.99
     - 28.82
     -
     -
   * - ``supply_pushing`` (stretch)
     - extracted
     - at most 50 MHz/V
     - 24.58
     -
     -
     -
     -

``gate_stress`` judges gate voltages alone, against the specification's 1.65 V. The kit's lv MOS models flag 1.6 V between any two terminals (their safe-operating limits on gate-source, gate-drain, gate-bulk, drain-source, drain-bulk and source-bulk voltage are all 1.6 V, and the header of their parameter file gives 1.5 V as the maximum drain-source voltage). The pair's drains are tank nodes, which the grounded centre tap lets swing below ground, and its sources and bulks sit on ``cs``, so its drain-to-source voltage, which is also its drain-to-bulk voltage, peaks above 1.6 V at tt_1p20v_25c and at ff_1p26v_m40c. The limiters' bulks are on ``cs`` too and see the same drain-to-bulk voltage. The highest ``gate_stress`` samples at ff_1p26v_m40c also lie above 1.6 V. No row judges these peaks, and no run of the project gives their figures.

The loop rows use the specification's two-run form. At each corner the model, fitted in the same run, settles from a 48 ps phase step for 100 reference cycles in each gear, and ten reference cycles on transistors, started at the codes of lock (the acquisition gear from a 48 ps phase step, the tracking gear from 6 ps early), are checked on their own. Each period must hold one feedback edge and 32 oscillator cycles, and each decision must have the right sign. The tank's frequency is judged from 1 to 4 ns after the next reference edge. At every reversal it must move by at least half the proportional step the way the new decision commands, and in the tracking gear it must also lie at least a quarter of that step on the commanded side of 32 times the reference. The model then runs the same ten cycles from the same start, and every cycle's move of the feedback edge must agree with the transistors' within 0.3 ps. A gear that fails any of these checks holds 0 cycles. In this run every transistor check passed at the three corners, and the agreement with the model decided each 0 (the README gives each gear's moves).

Random jitter
-------------

``random_jitter`` is judged on the model's noisy run at each of the three loop corners. The model runs in the tracking gear after lock with four noise sources, each with its own fixed seed. The oscillator carries its phase noise at 1 MHz from the jitter budget (impulse sensitivity and ``.noise`` along the cycle) as white-frequency period jitter, and each reference edge carries the reference's floor. The detector and the dividers carry their white edge jitter from ``.noise`` at the switching points of their paths, 0.09 and 0.25 ps at typical. The oscillator's edge, which is the feedback edge less the dividers' own noise, is taken against the reference's ideal grid over 131,072 tracking cycles. Its one-sided density (Welch, segments of 65,536 cycles, 1.9 kHz bins) is integrated from 10 kHz to 40 MHz, and the figure holds the limit cycle.

The linear budget adds the detector's quantization noise, (pi/2 - 1) sigma^2 input-referred, with sigma solved as a fixed point, and gives the breakdown by source. It comes out 1.33 to 1.40 times below the noisy run, whose error lies mostly between 10 and 30 MHz. At typical its terms were 0.64 ps from the quantization, 0.32 ps from the reference, 0.19 ps from the dividers, 0.07 ps from the detector and 0.03 ps from the oscillator, 0.744 ps in all (the model bench's code by hand on ef86773, with the parameters and the budget's simulations of the CI run of 76b98f1).

The reference is assumed to be a clean crystal with a white phase floor of -150 dBc/Hz at 125 MHz, counted up to half the reference rate, which puts 450 fs rms on each edge (sigma = sqrt(L f_ref) / (2 pi f_ref)). A higher floor, or a floor that stays white beyond 62.5 MHz and folds into the edges' jitter, raises the figure. The model bench also gives the noisy run at 5 dB either side of the assumed floor, with the same seeds.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``rj_ps``, -150 dBc/Hz
     - ``rj_ref145_ps``, -145 dBc/Hz
     - ``rj_ref155_ps``, -155 dBc/Hz
     - ``rj_linear_ps``, -150 dBc/Hz
     - noisy over linear
   * - tt_1p20v_25c
     - 1.050
     - 1.168
     - 0.995
     - 0.750
     - 1.40
   * - ss_1p14v_125c
     - 1.011
     - 1.119
     - 0.957
     - 0.725
     - 1.39
   * - ff_1p26v_m40c
     - 1.075
     - 1.197
     - 0.997
     - 0.808
     - 1.33

The figures (ps rms) come from the model bench in the CI run of d00f117. On the parameters of the CI run of 76b98f1, four other seeds at typical gave 1.060 to 1.068 ps against 1.062 ps with the bench's seeds, and the noisy runs took 65 to 85 s of CPU a corner (by hand on ef86773).

Not met
-------

Every other row of the specification is met at its corners in the run of d00f117. The items below stand in ``signoff/pending``.

- ``lock_transistors_typical`` is missed at tt_1p20v_25c, because in cycle 8 of the acquisition gear the model's move of the feedback edge differs from the transistors' by 0.60 ps against at most 0.3 ps.
- ``lock_transistors`` is missed at all three loop corners, where the model's moves differ from the transistors' by 0.60, 0.56 and 0.40 ps at tt_1p20v_25c, ss_1p14v_125c and ff_1p26v_m40c.
- ``lock_tracking`` is missed at ss_1p14v_125c and ff_1p26v_m40c, where the model's moves in the tracking gear differ by 1.41 and 1.47 ps, and met at tt_1p20v_25c with 55 cycles.
- The stretch row ``dco_phase_noise`` is missed at ff_1p26v_m40c, at -111.71 dBc/Hz against at most -112 dBc/Hz.
- CI held to two cores took 164.6 minutes on c54604d, against the project's 100 minutes for a 2-core machine.

Power by block
--------------

Each block's power is its own supply pin's current times the corner's supply, averaged over four reference periods after 20 ns, with the loop open near 4.0 GHz, the output at 4.0 GHz and the reference running (``make power CORNER=... EXTRACTED=build/extracted/dco_core_merged.spice``, ``benches/power_blocks.py``, run by hand on the working tree after 74a693f, on the extracted core). The supply also feeds the test bench's 0.22 mW output receiver, which is why the blocks add up to 0.7 % less than the supply. The total agrees with the ``power`` row of the closed loop within 0.6 %. The post-divider and the feedback divider have been redesigned since that run, and ``make power`` on the present netlists stops at 13.27 ns (see the design failures), so the table is not remade. The post-divider's deck gives its supply current as 5.98, 4.82 and 7.24 mA at tt, ss and ff (7.18, 5.49 and 9.12 mW), and the ``power`` row of the closed loop is 35.14 mW at typical (the CI run of f76c8f2).

.. list-table::
   :header-rows: 1

   * - Block
     - tt_1p20v_25c (mW)
     - ss_1p14v_125c (mW)
     - ff_1p26v_m40c (mW)
   * - ``dco_osc`` (pair, banks, coils)
     - 17.96
     - 14.03
     - 22.62
   * - ``postdiv``
     - 5.76
     - 4.47
     - 6.84
   * - ``out_driver``
     - 4.60
     - 3.75
     - 5.34
   * - ``dco_buffer``, feedback side
     - 1.42
     - 1.21
     - 1.63
   * - ``dco_buffer``, output side
     - 1.42
     - 1.21
     - 1.63
   * - ``cml_div2``
     - 0.85
     - 0.57
     - 1.23
   * - ``bias_rppd``, with what it delivers on ``vvar``
     - 0.60
     - 0.52
     - 0.69
   * - ``cml_to_cmos``
     - 0.36
     - 0.29
     - 0.42
   * - ``tspc_div16``
     - 0.34
     - 0.30
     - 0.39
   * - ``ref_buffer``, ``bbpd_saff``, ``bbpd_retime``
     - 0.05
     - 0.05
     - 0.06
   * - code buffers, ``tspc_count16`` (disabled in lock)
     - 0.00
     - 0.00
     - 0.00
   * - sum of the blocks
     - 33.35
     - 26.38
     - 40.85
   * - supply
     - 33.57
     - 26.56
     - 41.12

Supply sensitivity by block
---------------------------

Each block runs on a supply of its own, with the oscillator, ``bias_rppd``, both tank buffers, the feedback chain, the detector and the output path joined as in the analog top on the extracted core, coarse 18 and fine 64 (3.996 GHz), ``prop`` held high and the detector's reference held low. One run holds every supply at 1.20 V, and each further run raises one block's supply by 30 mV. A row gives the tank's frequency change, the change of the feedback edge's delay from the tank crossing that launches it, and the change of the delay of a copy of the reference path (``ref_buffer`` into a detector's clock pins, driven through 50 ohm with 100 ps edges). The rows of ``bias_rppd``'s lines shift one line in series by the move that raising the bias's own supply gave it, with the bias on 1.20 V. ``vbp`` is referred to the supply and moved by 25.27 mV, so the pair's row raises the feed with ``vbp`` following by the full 30 mV, and the ``vbp`` row carries the 4.73 mV by which it falls short. Figures from ``make supply-shares`` (``benches/supply_blocks.py``) at tt_1p20v_25c on ff7ad36 (16 runs, 38.2 CPU minutes).

.. list-table::
   :header-rows: 1

   * - Supply raised by 30 mV
     - Oscillator (MHz/V)
     - Feedback edge delay (ps/mV)
     - Reference path delay (ps/mV)
   * - pair and feed coil, ``vbp`` following the supply
     - 4.72
     - 0.000
     - 0.000
   * - ``dco_core``'s own supply (coarse switches and their drivers)
     - 8.19
     - 0.000
     - 0.000
   * - ``vbp``, its departure from the supply (-4.73 mV)
     - -28.02
     - 0.000
     - 0.000
   * - ``vvar`` (+17.25 mV)
     - -7.89
     - 0.000
     - 0.000
   * - tails, ``vb`` and ``vbn`` (+0.73 and +0.71 mV)
     - 0.29
     - -0.007
     - 0.000
   * - ``dco_buffer``, feedback side
     - 1.04
     - -0.0005
     - 0.000
   * - ``dco_buffer``, output side
     - 1.06
     - 0.000
     - 0.000
   * - ``bbpd_retime``, the proportional driver
     - 0.00
     - 0.000
     - 0.000
   * - code buffers
     - 0.00
     - 0.000
     - 0.000
   * - ``cml_div2``
     - -0.02
     - -0.066
     - 0.000
   * - ``cml_to_cmos``
     - 0.02
     - -0.342
     - 0.000
   * - ``tspc_div16``
     - 0.00
     - -0.305
     - 0.000
   * - ``ref_buffer``
     - 0.00
     - 0.000
     - -0.139
   * - sum of the rows
     - -20.61
     - -0.720
     - -0.139
   * - every supply at once
     - -21.79
     - -0.716
     - -0.139

Of the oscillator's -21.8 MHz/V, the ``vbp`` replica's shortfall gives -28.0 and ``vvar``'s 0.575 V/V gives -7.9, against +8.2 from the coarse switches' bias and +4.7 from the pair itself. The feedback edge's -0.716 ps/mV lies in ``cml_to_cmos`` (-0.342) and ``tspc_div16`` (-0.305), with ``cml_div2`` at -0.066, most of which shows in ``cml_to_cmos``'s switching from the divider's output. The feedback buffer and the tails move it by less than 0.01 ps/mV. The reference path moves -0.139 ps/mV the same way, so the feedback edge against the reference moves -0.577 ps/mV. The sum of the rows agrees with the run of every supply within 1.2 MHz/V and 0.004 ps/mV; the rest is the superposition's non-linearity and the blocks on no row of their own (the detector, the prescaler and the output path).

Area
----

.. list-table::
   :header-rows: 1

   * - Part
     - Area
     - Source
   * - Drawn DCO core (``dco_core``), coils outside
     - 207.46 um x 147.40 um, 30,580 um2
     - layout, ``signoff run signoff/dco_core.toml`` (DRC clean in the kit's KLayout deck without antenna and density rules, LVS match)
   * - Routed logic (``hohlok_logic``), standard cells
     - 72,779 um2 of cells (4,364 cells, 594 flip-flops) on a 397 um x 397 um core at 46 % utilisation
     - ``sh flow/run.sh``, OpenROAD-flow-scripts for ihp-sg13g2

The coils, buffers, dividers, detector, bias, post-divider and output driver are not drawn; their area is not given.

.. image:: layout.png
   :alt: the drawn DCO core

The coil ports ``tank_p``, ``tank_n`` and ``cs`` are TopMetal2 pins at the left edge of the core; the other ports are labelled in place (``vbp`` on Metal3, ``vdd`` and ``vvar`` on the Metal1 rails of the driver row, ``vss`` on Metal2, ``coarse0`` to ``coarse5`` and ``fine0`` to ``fine6`` on Metal2 at the driver inputs, ``prop`` on Metal3).

Plots
-----

.. image:: tuning_curves.png
   :alt: oscillator bands at the three corners

.. image:: lock_transient.png
   :alt: settling after a phase step, model and transistors

.. image:: phase_noise.png
   :alt: phase noise by source at typical

Each plot's title names the run that made it. ``doc/tuning_curves.png`` and ``doc/lock_transient.png`` are made by ``scripts/plots.py`` (``make plots``), ``doc/phase_noise.png`` by ``model/jitter_budget.py --plot`` and ``doc/layout.png`` by ``scripts/layout_png.py``.
