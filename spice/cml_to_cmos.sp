* cml to cmos clock converter, ac-coupled self-biased inverters

.subckt cml_to_cmos in_p in_n out vdd vss
* trip-point replica
xm1 trip trip vss vss sg13_lv_nmos w=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u l=0.13u
xm2 trip trip vdd vdd sg13_lv_pmos w=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u l=0.13u
xc1 trip vss cap_cmim w=5u l=5u

* input coupling and bias
xc2 in_p a_p cap_cmim w=8u l=8u
xc3 in_n a_n cap_cmim w=8u l=8u
xr1 trip a_p vss rppd w=0.5u l=40u b=0
xr2 trip a_n vss rppd w=0.5u l=40u b=0

* first gain stage
xm3 b_p a_p vss vss sg13_lv_nmos w=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u l=0.13u
xm4 b_p a_p vdd vdd sg13_lv_pmos w=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u l=0.13u
xm5 b_n a_n vss vss sg13_lv_nmos w=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u l=0.13u
xm6 b_n a_n vdd vdd sg13_lv_pmos w=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u l=0.13u

* second gain stage
xm7 c_p b_p vss vss sg13_lv_nmos w=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u l=0.13u
xm8 c_p b_p vdd vdd sg13_lv_pmos w=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u l=0.13u
xm9 c_n b_n vss vss sg13_lv_nmos w=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u l=0.13u
xm10 c_n b_n vdd vdd sg13_lv_pmos w=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u l=0.13u

* cross-coupled pair holds c_p and c_n complementary
xm11 c_n c_p vss vss sg13_lv_nmos w=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u l=0.13u
xm12 c_n c_p vdd vdd sg13_lv_pmos w=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u l=0.13u
xm13 c_p c_n vss vss sg13_lv_nmos w=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u l=0.13u
xm14 c_p c_n vdd vdd sg13_lv_pmos w=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u l=0.13u

* output driver, and its dummy on c_p
xm15 out c_n vss vss sg13_lv_nmos w=2u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u l=0.13u
xm16 out c_n vdd vdd sg13_lv_pmos w=4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u l=0.13u
xm17 dummy c_p vss vss sg13_lv_nmos w=2u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u l=0.13u
xm18 dummy c_p vdd vdd sg13_lv_pmos w=4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u l=0.13u

cw1 out vss 10f
.ends
