.subckt dco_buffer in_p in_n out_p out_n vb vdd vss

* positive side
* 73 fF from the tank and 54 fF back from the output divide the swing to about 0.4 V peak to peak
xc1 in_p gate_p cap_cmim w=7u l=7u
xc2 gate_p out_p cap_cmim w=6u l=6u
xr1 vdd gate_p vss rppd w=0.5u l=40u b=0
* wide follower, so its small vgs lifts the output common mode toward 0.65 V
xm1 vdd gate_p out_p vss sg13_lv_nmos w=128u l=0.13u ng=32 as=25.52p ad=24.32p ps=148.8u pd=140.2u
* 600 uA sink
xm2 out_p vb vss vss sg13_lv_nmos w=2u l=0.5u m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* negative side
xc3 in_n gate_n cap_cmim w=7u l=7u
xc4 gate_n out_n cap_cmim w=6u l=6u
xr2 vdd gate_n vss rppd w=0.5u l=40u b=0
xm3 vdd gate_n out_n vss sg13_lv_nmos w=128u l=0.13u ng=32 as=25.52p ad=24.32p ps=148.8u pd=140.2u
xm4 out_n vb vss vss sg13_lv_nmos w=2u l=0.5u m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* estimated wiring
cw1 out_p vss 10f
cw2 out_n vss 10f
.ends
