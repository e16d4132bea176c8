* cml divide-by-2, two cml latches in a loop

.subckt cml_div2_latch d_p d_n ck_p ck_n q_p q_n vbn vdd vss
* loads
* 5.4 sq of rppd keeps the swing at 0.43 V or more at ss, where the tail runs short of its
* 600 uA in triode; at 0.31 V cml_to_cmos lost its edges
xr1 vdd q_p vss rppd w=1u l=5.4u b=0
xr2 vdd q_n vss rppd w=1u l=5.4u b=0

* track pair
xm1 q_n d_p track vss sg13_lv_nmos w=6u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u l=0.13u
xm2 q_p d_n track vss sg13_lv_nmos w=6u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u l=0.13u

* hold pair, wider than the track pair for a loop gain above one at ss
xm3 q_n q_p hold vss sg13_lv_nmos w=8u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u l=0.13u
xm4 q_p q_n hold vss sg13_lv_nmos w=8u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u l=0.13u

* clock pair
xm5 track ck_p tail vss sg13_lv_nmos w=12u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u l=0.13u
xm6 hold ck_n tail vss sg13_lv_nmos w=12u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u l=0.13u

* tail, six units
xm7 tail vbn vss vss sg13_lv_nmos w=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u l=0.5u m=6
.ends

.subckt cml_div2 in_p in_n out_p out_n vbn vdd vss

* input coupling and clock bias
* The input is ac coupled because dco_buffer's output sits a vgs below vdd (0.53 V at ss,
* 1.14 V and -40 C), which starved the tails. The clock pairs' gates sit at 0.73 of vdd. At
* 0.82 both clock devices of a latch conduct together at ff, and the divider runs free at
* the foot of the band. At 0.67 the tails starve at ss and -40 C, and the chain stops
* short of 5 GHz there.
* 384 fF against about 40 fF of clock-pair gates on each side passes 90 % of the swing
xcin1 in_p ck_p cap_cmim w=16u l=16u
xcin2 in_n ck_n cap_cmim w=16u l=16u
* 60 and 160 sq, about 20 uA
xrb1 vdd vcm vss rppd w=0.5u l=30u b=0
xrb2 vcm vss vss rppd w=0.5u l=80u b=0
xcb vcm vss cap_cmim w=10u l=10u
* 10 kohm with the coupling cap puts the corner near 40 MHz, far below the oscillator's band
xrg1 vcm ck_p vss rppd w=0.5u l=20u b=0
xrg2 vcm ck_n vss rppd w=0.5u l=20u b=0
cw5 ck_p vss 4f
cw6 ck_n vss 4f

* master tracks while ck_p is high, slave while ck_n is high
xmaster out_n out_p ck_p ck_n mid_p mid_n vbn vdd vss cml_div2_latch
xslave mid_p mid_n ck_n ck_p out_p out_n vbn vdd vss cml_div2_latch

cw1 mid_p vss 2f
cw2 mid_n vss 2f
cw3 out_p vss 3f
cw4 out_n vss 3f
.ends
