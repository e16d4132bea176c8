.subckt coil_feed a b

* loss split in two, so that the dc current through the coil drops only its metal resistance:
* rdc for about 1 mm of 10 um TopMetal2 (two turns, 11 mohm/sq) and its underpass, with aluminium's
* tempco, and rp across the inductance, whose share of the series loss grows as f^2 and makes
* up q = coil_q at 8 GHz, where this coil resonates with the node at b
* With x = 2 pi 8 GHz 1.15 nH = 57.805 ohm and rac = x/coil_q - 1.2 the ac part of the series
* loss, rp = x (x + sqrt(x^2 - 4 rac^2)) / (2 rac). The expression is written out, since the
* jitter budget's netlist flattener takes no .param inside a subcircuit.
l1 a 1 1.15n
rp a 1 {57.805*(57.805+sqrt(57.805*57.805-4*(57.805/coil_q-1.2)*(57.805/coil_q-1.2)))/(2*(57.805/coil_q-1.2))}
rdc 1 2 1.2 tc1=3.5e-3

* feed resistor, beside the coil
* 3.6 ohm drops about 70 mV at the oscillating core's 19.4 mA, and the pair replica drops the
* same, so vbp sits that much lower at the same current. The pair's gate to drain peak is vbp plus
* about 1.85 times the amplitude, and without it reached 1.69 V at ff_1p26v_m40c.
xrfeed 2 b 0 rppd w=56u l=0.5u b=0

* substrate capacitance, estimated, to the global ground
c1 a 0 15f
c2 b 0 15f
.ends
