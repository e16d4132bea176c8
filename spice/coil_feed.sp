.subckt coil_feed a b

* q = coil_q is taken at 8 GHz, where this coil resonates with the node at b
l1 a 1 1.15n
r1 1 b {6.2832*8e9*1.15e-9/coil_q}

* substrate capacitance, estimated, to the global ground
c1 a 0 15f
c2 b 0 15f
.ends
