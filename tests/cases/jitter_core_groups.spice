* extracted-style dco_core: devices named X<number>, grouped by their nets
.subckt dco_core tank_p tank_n cs vbp vvar prop vdd vss
X0 cs gate_n tank_n cs sg13_lv_pmos w=2e-06 l=1.3e-07 m=60
X1 tank_p tank_p tank_n cs sg13_lv_pmos w=4e-06 l=1.3e-07 m=16
X2 sn5 gate5 sp5 vss sg13_lv_nmos w=3e-06 l=1.3e-07 m=256
X3 drive6 tank_p drive6 drive6 sg13_lv_pmos w=1.5e-06 l=1.3e-07 m=64
X4 prop tank_n prop prop sg13_lv_pmos w=1.5e-06 l=1.3e-07 m=4
X5 vbp gate_p vss rppd l=20u w=0.5u b=0
X6 tank_p gate_n cap_cmim l=34.59u w=34.59u
X7 tank_p sp5 cap_cmim l=26.48u w=26.48u
X8 xf0_net1 fine0 vss vss sg13_lv_nmos w=5.5e-07 l=1.3e-07 m=1
X9 a b c d sg13_lv_nmos w=1e-06 l=1.3e-07 m=1
Cw0 tank_p vss 1e-15
.ends
