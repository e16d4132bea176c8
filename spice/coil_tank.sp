.subckt coil_tank p n ct

* halves of the 1.2 nH differential inductance, series loss for q = coil_q at 4 GHz
l1 p 1 0.6n
r1 1 ct {6.2832*4e9*0.6e-9/coil_q}
l2 n 2 0.6n
r2 2 ct {6.2832*4e9*0.6e-9/coil_q}

* substrate capacitance, estimated for a two-turn top-metal spiral (about 70 fF in all)
* returned to ct, which the level above ties to vss
c1 p ct 35f
c2 n ct 35f
.ends
