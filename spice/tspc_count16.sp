* gated ripple prescaler, four bits

.subckt tspc_count16_sync ck d o vdd vss
* negative-edge tspc flop, o is the inverse of d at the falling clock edge
xm1 x1 d vss vss sg13_lv_nmos w=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u l=0.13u
xm2 n1 ck x1 vss sg13_lv_nmos w=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u l=0.13u
xm3 n1 d vdd vdd sg13_lv_pmos w=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u l=0.13u
xm4 n2 ck vss vss sg13_lv_nmos w=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u l=0.13u
xm5 n2 ck x2 vdd sg13_lv_pmos w=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u l=0.13u
xm6 x2 n1 vdd vdd sg13_lv_pmos w=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u l=0.13u
xm7 o n2 vss vss sg13_lv_nmos w=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u l=0.13u
xm8 o ck x3 vdd sg13_lv_pmos w=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u l=0.13u
xm9 x3 n2 vdd vdd sg13_lv_pmos w=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u l=0.13u
.ends

.subckt tspc_count16_first ck o clr_b vdd vss
* input stage
xm1 x1 o vdd vdd sg13_lv_pmos w=1.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u l=0.13u
xm2 n1 ck x1 vdd sg13_lv_pmos w=1.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u l=0.13u
xm3 n1 o vss vss sg13_lv_nmos w=0.75u as=0.255p ad=0.255p ps=2.18u pd=2.18u l=0.13u

* precharged stage
xm4 n2 ck vdd vdd sg13_lv_pmos w=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u l=0.13u
xm5 n2 ck x2 vss sg13_lv_nmos w=1.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u l=0.13u
xm6 x2 n1 vss vss sg13_lv_nmos w=1.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u l=0.13u

* output stage
xm7 o n2 vdd vdd sg13_lv_pmos w=1.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u l=0.13u
xm8 o ck x3 vss sg13_lv_nmos w=1.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u l=0.13u
xm9 x3 n2 vss vss sg13_lv_nmos w=1.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u l=0.13u

* keeper, o floats whenever the gated clock stands low
xm10 o_b o vss vss sg13_lv_nmos w=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u l=0.13u
xm11 o_b o vdd vdd sg13_lv_pmos w=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u l=0.13u
xm12 o o_b vss vss sg13_lv_nmos w=0.15u as=0.051p ad=0.051p ps=0.98u pd=0.98u l=1u
xm13 o o_b vdd vdd sg13_lv_pmos w=0.15u as=0.051p ad=0.051p ps=0.98u pd=0.98u l=1u

* clear, applied while the gated clock stands low
xm14 o clr_b vdd vdd sg13_lv_pmos w=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u l=0.13u
.ends

.subckt tspc_count16 clk en clr q0 q1 q2 q3 vdd vss
* enable, cleared by clr
xm1 en_b en vss vss sg13_lv_nmos w=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u l=0.13u
xm2 en_b en vdd vdd sg13_lv_pmos w=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u l=0.13u
xm3 gate en_b vss vss sg13_lv_nmos w=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u l=0.13u
xm4 gate clr vss vss sg13_lv_nmos w=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u l=0.13u
xm5 gate en_b x1 vdd sg13_lv_pmos w=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u l=0.13u
xm6 x1 clr vdd vdd sg13_lv_pmos w=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u l=0.13u
xm15 clr_b clr vss vss sg13_lv_nmos w=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u l=0.13u
xm16 clr_b clr vdd vdd sg13_lv_pmos w=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u l=0.13u

* gate sampled on the falling clock edge, so the clock gate opens and closes while clk is low;
* with gate low no node of the sampling flop toggles
xsync clk gate run_b vdd vss tspc_count16_sync
xm17 run run_b vss vss sg13_lv_nmos w=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u l=0.13u
xm18 run run_b vdd vdd sg13_lv_pmos w=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u l=0.13u

* clock gate
xm7 ck0_b clk x2 vss sg13_lv_nmos w=1.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u l=0.13u
xm8 x2 run vss vss sg13_lv_nmos w=1.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u l=0.13u
xm9 ck0_b clk vdd vdd sg13_lv_pmos w=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u l=0.13u
xm10 ck0_b run vdd vdd sg13_lv_pmos w=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u l=0.13u
xm11 ck0 ck0_b vss vss sg13_lv_nmos w=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u l=0.13u
xm12 ck0 ck0_b vdd vdd sg13_lv_pmos w=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u l=0.13u

* first stage, o0 is the inverse of q0
xs0 ck0 o0 clr_b vdd vss tspc_count16_first
xm13 q0 o0 vss vss sg13_lv_nmos w=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u l=0.13u
xm14 q0 o0 vdd vdd sg13_lv_pmos w=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u l=0.13u

* upper stages, static kit flops that toggle when the bit below falls
xf1 q1 q1_b o0 q1_b clr_b vdd vss sg13g2_dfrbp_1
xf2 q2 q2_b q1_b q2_b clr_b vdd vss sg13g2_dfrbp_1
xf3 q3 q3_b q2_b q3_b clr_b vdd vss sg13g2_dfrbp_1
.ends
