* tspc divide-by-16 with hold for realignment

.subckt tspc_div16_flop ck d o n2 vdd vss
* input stage
xm1 x1 d vdd vdd sg13_lv_pmos w=1.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u l=0.13u
xm2 n1 ck x1 vdd sg13_lv_pmos w=1.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u l=0.13u
xm3 n1 d vss vss sg13_lv_nmos w=0.75u as=0.255p ad=0.255p ps=2.18u pd=2.18u l=0.13u

* precharged stage
xm4 n2 ck vdd vdd sg13_lv_pmos w=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u l=0.13u
xm5 n2 ck x2 vss sg13_lv_nmos w=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u l=0.13u
xm6 x2 n1 vss vss sg13_lv_nmos w=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u l=0.13u

* output stage, o is the inverse of d at the rising clock edge
xm7 o n2 vdd vdd sg13_lv_pmos w=3u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u l=0.13u
xm8 o ck x3 vss sg13_lv_nmos w=1.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u l=0.13u
xm9 x3 n2 vss vss sg13_lv_nmos w=1.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u l=0.13u
.ends

.subckt tspc_div16_first ck d o n2 vdd vss
* input stage
xm1 x1 d vdd vdd sg13_lv_pmos w=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u l=0.13u
xm2 n1 ck x1 vdd sg13_lv_pmos w=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u l=0.13u
xm3 n1 d vss vss sg13_lv_nmos w=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u l=0.13u

* precharged stage, strong precharge for 2.6 GHz at ss
xm4 n2 ck vdd vdd sg13_lv_pmos w=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u l=0.13u
xm5 n2 ck x2 vss sg13_lv_nmos w=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u l=0.13u
xm6 x2 n1 vss vss sg13_lv_nmos w=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u l=0.13u

* output stage
xm7 o n2 vdd vdd sg13_lv_pmos w=3u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u l=0.13u
xm8 o ck x3 vss sg13_lv_nmos w=1.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u l=0.13u
xm9 x3 n2 vss vss sg13_lv_nmos w=1.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u l=0.13u
.ends

.subckt tspc_div16 clk hold fb fb_b q0 q1 q2 vdd vss
* hold buffers
xm1 hold_b hold vss vss sg13_lv_nmos w=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u l=0.13u
xm2 hold_b hold vdd vdd sg13_lv_pmos w=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u l=0.13u
xm3 hold_d hold_b vss vss sg13_lv_nmos w=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u l=0.13u
xm4 hold_d hold_b vdd vdd sg13_lv_pmos w=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u l=0.13u

* clock gate, low during hold
xm5 gate_b clk x1 vss sg13_lv_nmos w=4.5u ng=2 as=1.53p ad=0.855p ps=10.36u pd=5.26u l=0.13u
xm6 x1 hold_b vss vss sg13_lv_nmos w=4.5u ng=2 as=1.53p ad=0.855p ps=10.36u pd=5.26u l=0.13u
xm7 gate_b clk vdd vdd sg13_lv_pmos w=3u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u l=0.13u
xm8 gate_b hold_b vdd vdd sg13_lv_pmos w=3u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u l=0.13u
xm9 ck0 gate_b vss vss sg13_lv_nmos w=3u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u l=0.13u
xm10 ck0 gate_b vdd vdd sg13_lv_pmos w=6u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u l=0.13u

* ripple stages, each toggles on the rising edge of the one before, so the state counts down
xs0 ck0 o0 o0 s0_n2 vdd vss tspc_div16_first
xs1 o0 o1 o1 s1_n2 vdd vss tspc_div16_flop
xs2 o1 o2 o2 s2_n2 vdd vss tspc_div16_flop
xs3 o2 o3 o3 s3_n2 vdd vss tspc_div16_flop

* o3 retimed by the gated clock, so the fb edge follows a clock edge by one flop delay at every corner
xs4 ck0 o3 fb_r s4_n2 vdd vss tspc_div16_flop

* hold state: o3 o2 o1 o0 = 1110 and fb high; each node is forced where its clock leaves it floating,
* so nothing fights. fb then falls on the 8th and rises on the 16th rising edge of ck0 after release.
xm11 o0 hold_d vss vss sg13_lv_nmos w=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u l=0.13u
xm12 o1 hold_b vdd vdd sg13_lv_pmos w=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u l=0.13u
xm13 s2_n2 hold_d vss vss sg13_lv_nmos w=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u l=0.13u
xm14 s3_n2 hold_d vss vss sg13_lv_nmos w=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u l=0.13u
xm15 fb_r hold_d vss vss sg13_lv_nmos w=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u l=0.13u

* phase splitter, the pass gate matches the inverter delay
xm16 split_b fb_r vss vss sg13_lv_nmos w=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u l=0.13u
xm17 split_b fb_r vdd vdd sg13_lv_pmos w=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u l=0.13u
xm18 fb_r vdd split vss sg13_lv_nmos w=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u l=0.13u
xm19 fb_r vss split vdd sg13_lv_pmos w=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u l=0.13u
xm20 split split_b vss vss sg13_lv_nmos w=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u l=0.13u
xm21 split split_b vdd vdd sg13_lv_pmos w=0.6u as=0.204p ad=0.204p ps=1.88u pd=1.88u l=0.13u
xm22 split_b split vss vss sg13_lv_nmos w=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u l=0.13u
xm23 split_b split vdd vdd sg13_lv_pmos w=0.6u as=0.204p ad=0.204p ps=1.88u pd=1.88u l=0.13u

* output drivers
xm24 fb split vss vss sg13_lv_nmos w=1.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u l=0.13u
xm25 fb split vdd vdd sg13_lv_pmos w=3u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u l=0.13u
xm26 fb_b split_b vss vss sg13_lv_nmos w=1.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u l=0.13u
xm27 fb_b split_b vdd vdd sg13_lv_pmos w=3u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u l=0.13u

* stage outputs
xm28 q0_b o0 vss vss sg13_lv_nmos w=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u l=0.13u
xm29 q0_b o0 vdd vdd sg13_lv_pmos w=0.6u as=0.204p ad=0.204p ps=1.88u pd=1.88u l=0.13u
xm30 q0 q0_b vss vss sg13_lv_nmos w=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u l=0.13u
xm31 q0 q0_b vdd vdd sg13_lv_pmos w=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u l=0.13u
xm32 q1_b o1 vss vss sg13_lv_nmos w=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u l=0.13u
xm33 q1_b o1 vdd vdd sg13_lv_pmos w=0.6u as=0.204p ad=0.204p ps=1.88u pd=1.88u l=0.13u
xm34 q1 q1_b vss vss sg13_lv_nmos w=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u l=0.13u
xm35 q1 q1_b vdd vdd sg13_lv_pmos w=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u l=0.13u
xm36 q2_b o2 vss vss sg13_lv_nmos w=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u l=0.13u
xm37 q2_b o2 vdd vdd sg13_lv_pmos w=0.6u as=0.204p ad=0.204p ps=1.88u pd=1.88u l=0.13u
xm38 q2 q2_b vss vss sg13_lv_nmos w=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u l=0.13u
xm39 q2 q2_b vdd vdd sg13_lv_pmos w=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u l=0.13u

cw1 fb vss 5f
cw2 fb_b vss 5f
.ends
