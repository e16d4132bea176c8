* cml divide-by-2, two cml latches in a loop

.subckt cml_div2_latch d_p d_n ck_p ck_n q_p q_n vbn vdd vss
* loads, about 0.5 V of swing at 600 uA
xr1 vdd q_p vss rppd w=1u l=5.4u b=0
xr2 vdd q_n vss rppd w=1u l=5.4u b=0

* track pair
xm1 q_n d_p track vss sg13_lv_nmos w=6u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u l=0.13u
xm2 q_p d_n track vss sg13_lv_nmos w=6u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u l=0.13u

* hold pair, wider than the track pair for a loop gain above one at ss
xm3 q_n q_p hold vss sg13_lv_nmos w=8u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u l=0.13u
xm4 q_p q_n hold vss sg13_lv_nmos w=8u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u l=0.13u

* clock pair, wide so that the tail keeps some headroom at an input common mode of 0.7 V
xm5 track ck_p tail vss sg13_lv_nmos w=12u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u l=0.13u
xm6 hold ck_n tail vss sg13_lv_nmos w=12u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u l=0.13u

* tail, six units
xm7 tail vbn vss vss sg13_lv_nmos w=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u l=0.5u m=6
.ends

.subckt cml_div2 in_p in_n out_p out_n vbn vdd vss
* master tracks while in_p is high, slave while in_n is high
xmaster out_n out_p in_p in_n mid_p mid_n vbn vdd vss cml_div2_latch
xslave mid_p mid_n in_n in_p out_p out_n vbn vdd vss cml_div2_latch

cw1 mid_p vss 2f
cw2 mid_n vss 2f
cw3 out_p vss 3f
cw4 out_n vss 3f
.ends
