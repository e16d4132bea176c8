* dco_core, extracted by Magic
.subckt dco_core tank_p tank_n cs vdd vss
X0 cs gate_n tank_n cs sg13_lv_pmos w=2u l=0.13u
.ends
.subckt dco_core tank_p tank_n cs vdd vss
xm1 cs gate_n tank_n cs sg13_lv_pmos w=2u l=0.13u
.ends
