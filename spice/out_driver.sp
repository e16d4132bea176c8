.subckt out_driver in_p in_n out_p out_n vbn vdd vss

* loads, about 100 ohm for 0.4 V at 4 mA
xload1 vdd out_p vss rppd w=12u l=4.75u b=0
xload2 vdd out_n vss rppd w=12u l=4.75u b=0

* switching pair, wide so that the tail keeps about 0.4 V of vds
xin1 out_n in_p tail vss sg13_lv_nmos w=48u l=0.13u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u
xin2 out_p in_n tail vss sg13_lv_nmos w=48u l=0.13u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u

* tail, 42 units because a unit carries about 92 uA at that vds
xtail tail vbn vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=42
cwtail tail vss 10f
cwout1 out_p vss 10f
cwout2 out_n vss 10f
.ends
