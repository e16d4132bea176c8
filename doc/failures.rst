Design failures
===============

Each failure met while designing is kept here with its cause and fix, grouped by block.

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

out_driver
----------

Tail in triode
   A w=20u input pair left the tail node at 0.28 V, so the tail gave 3.4 mA and the swing was 0.29 V. A w=48u pair with a tail of 42 units fixed it.

loop_filter
-----------

Kick stepped down from the start
   With the kick stepped down from the moment of the start, a 48 ps start settled, but a 300 ps start took 400 cycles and a 700 ps start, the most that realignment leaves, slipped cycles and never locked. The integral winds up during the long slew, and the kick halves before the swings around the lock point have died down. The full kick is now held until the decision has reversed four times, and only then steps down over 64 cycles.

Smoke loop
----------

Oscillator model at 0 V control
   XSPICE ``d_osc`` gave 0 Hz for a control of 0 V, and its first evaluation flagged an error. The control table now gives a positive frequency at 0 V.

Missing co-simulation image
   A missing VVP file only raised warnings in ngspice, and one run then hung. The smoke loop's post-processor now fails the run unless the filter enters acquisition at the start edge.
