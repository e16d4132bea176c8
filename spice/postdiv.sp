.subckt postdiv in_p in_n sel0 sel1 out_p out_n vbn vdd vss

* input coupling and clock bias
* The input is ac coupled because the clock pairs need about 1 V of common mode
* and the dco_buffer gives 0.7 to 0.9 V.
xcin1 in_p g_p cap_cmim w=16u l=16u
xcin2 in_n g_n cap_cmim w=16u l=16u
xrb1 vdd vcm vss rppd w=0.5u l=20u b=0
xrb2 vcm vss vss rppd w=0.5u l=90u b=0
xcb vcm vss cap_cmim w=10u l=10u
xrg1 vcm g_p vss rppd w=0.5u l=40u b=0
xrg2 vcm g_n vss rppd w=0.5u l=40u b=0
cw1 g_p vss 4f
cw2 g_n vss 4f

* tail bias
* Every tail in the block takes vbl from a replica loop, so each stage keeps its
* swing over the corners. With vbn alone the swing followed vgs and fell to 0.2 V on
* c4 at ff_1p14v_125c, where the closed retiming latches passed data.
xrep vbn vbl vdd vss postdiv_replica

* 4 ghz clock for retiming and output
* xa1 keeps its enable switch on so that c1 trails k by exactly one stage.
xa1 g_p g_n k_p k_n vbl vdd vdd vss postdiv_amp
xa2 k_p k_n c1_p c1_n vbl en_c1 vdd vss postdiv_amp
cw3 k_p vss 3f
cw4 k_n vss 3f
cw5 c1_p vss 3f
cw6 c1_n vss 3f

* divide by 2 and by 4
* wide hold pairs and large loads give the loop gain the small input clock needs at ss
xd1a c2_n c2_p g_n g_p c2q_p c2q_n vbl vdd vss postdiv_latch units=4 wd=4u wc=8u wh=6u rl=5u
xd1b c2q_p c2q_n g_p g_n c2_p c2_n vbl vdd vss postdiv_latch units=4 wd=4u wc=8u wh=6u rl=5u
xd2a c4_n c4_p c2_n c2_p c4q_p c4q_n vbl vdd vss postdiv_latch units=2 wd=2u wc=3u wh=4u rl=12u
xd2b c4q_p c4q_n c2_p c2_n c4_p c4_n vbl vdd vss postdiv_latch units=2 wd=2u wc=3u wh=4u rl=12u
cw7 c2_p vss 5f
cw8 c2_n vss 5f
cw9 c4_p vss 5f
cw10 c4_n vss 5f

* select synchronizer
* clk4 rises 140 to 260 ps after c4_n, and m1 and m2 settle 140 to 310 ps after clk4.
xtoc c4_n c4_p clk4 clk4_b vbn vdd vss postdiv_tocmos
cw21 clk4 vss 10f
cw22 clk4_b vss 3f
xtie hi vdd vss sg13g2_tiehi
xs0 s0 s0_b clk4 sel0 hi vdd vss sg13g2_dfrbp_1
xs1 s1 s1_b clk4 sel1 hi vdd vss sg13g2_dfrbp_1
xdec divided s0 s1 vdd vss sg13g2_or2_1
xs2 m1 m1_b clk4 divided hi vdd vss sg13g2_dfrbp_1
xs3 m2 m2_b clk4 s1 hi vdd vss sg13g2_dfrbp_1

* path enables
* The idle input of xmb is stopped, since its swing reaches the output through the
* pair and shifts the 4 ghz edges by 2 ps. Each path starts about a c4 cycle before
* the output switches to it and stops about a cycle after the output has left it.
* Three taps keep the 4 ghz path running through the one-cycle 00 that a change
* from 01 to 10 can leave in the synchronizer.
xs4 m1_d1 m1_d1_b clk4 m1 hi vdd vss sg13g2_dfrbp_1
xs5 m1_d2 m1_d2_b clk4 m1_d1 hi vdd vss sg13g2_dfrbp_1
xen1 en_a m1 m1_d1 m1_d2 vdd vss sg13g2_or3_1
xen2 en_c1 m1 m1_d1 m1_d2 vdd vss sg13g2_nand3_1

* entry latches
* The flops' outputs cross into CML through latches clocked by clk4 itself at full
* swing, open while clk4 is low. They hold while m1 and m2 change, and the hold margin
* is the flops' clock-to-q on the same clock, at least 140 ps at ff_1p26v_m40c. They
* open 190 ps or more after m1 and m2 have settled, so e1 and e2 change 220 to 340 ps
* after c4_p rises. That is inside the open phase of xr1a and xr2a and at least 250 ps
* after xr1b and xr2b close, and xr1a and xr2a pass it at least 110 ps before they
* close (ss_1p14v_125c).
* clk4_b leads clk4 by one inverter, so at the closing edge both sides of the clock
* pair are briefly off rather than both on.
xe1 m1 m1_b clk4_b clk4 e1_p e1_n vbl vdd vss postdiv_latch units=1 wd=2u wc=2u wh=2u rl=15u
xe2 m2 m2_b clk4_b clk4 e2_p e2_n vbl vdd vss postdiv_latch units=1 wd=2u wc=2u wh=2u rl=15u
cw23 e1_p vss 2f
cw24 e1_n vss 2f
cw25 e2_p vss 2f
cw26 e2_n vss 2f

* divided or direct: c4 flop, c2q low, then k high and k low
* The last latch changes the select on the falling k edge in the quarter of the c4
* cycle where c2 and c4 are both low, so each switch falls inside a low phase of the
* old and the new clock.
xr1a e1_p e1_n c4_p c4_n r1a_p r1a_n vbl vdd vss postdiv_latch units=1 wd=2u wc=2u wh=2u rl=15u
xr1b r1a_p r1a_n c4_n c4_p r1b_p r1b_n vbl vdd vss postdiv_latch units=1 wd=2u wc=2u wh=2u rl=15u
xr1c r1b_p r1b_n c2q_n c2q_p r1c_p r1c_n vbl vdd vss postdiv_latch units=1 wd=2u wc=2u wh=2u rl=15u
xr1d r1c_p r1c_n k_p k_n r1d_p r1d_n vbl vdd vss postdiv_latch units=2 wd=3u wc=3u wh=3u rl=7.5u
xr1e r1d_p r1d_n k_n k_p l1_p l1_n vbl vdd vss postdiv_latch units=4 wd=3u wc=6u wh=3u rl=7u
cw19 l1_p vss 2f
cw20 l1_n vss 2f

* select buffer
* The select is delayed by one more stage so that it changes well inside the c1 low
* phase, since a change on the falling c1 edge cuts the last 4 ghz phase before /4.
* 0.6 V swing keeps the idle pair of xmb off
xh1 l1_p l1_n h1_p h1_n vbl vdd vss postdiv_buffer units=4 wd=4u wl=1u rl=7u
cw11 h1_p vss 2f
cw12 h1_n vss 2f

* /2 or /4: c4 flop, c2q low, then c2 low
xr2a e2_p e2_n c4_p c4_n r2a_p r2a_n vbl vdd vss postdiv_latch units=1 wd=2u wc=2u wh=2u rl=15u
xr2b r2a_p r2a_n c4_n c4_p r2b_p r2b_n vbl vdd vss postdiv_latch units=1 wd=2u wc=2u wh=2u rl=15u
xr2c r2b_p r2b_n c2q_n c2q_p r2c_p r2c_n vbl vdd vss postdiv_latch units=1 wd=2u wc=2u wh=2u rl=15u
* 0.6 V swing keeps the idle pair of xma off
xr2d r2c_p r2c_n c2_n c2_p h2_p h2_n vbl vdd vss postdiv_latch units=1 wd=2u wc=2u wh=2u rl=23u

* output multiplexers
xma c2_p c2_n c4_p c4_n h2_p h2_n a_p a_n vbl en_a vdd vss postdiv_muxen units=2 wd=3u ws=3u rl=7.5u
xmb c1_p c1_n a_p a_n h1_p h1_n mux_p mux_n vbl vdd vss postdiv_mux units=4 wd=5u ws=5u rl=3.6u
cw13 a_p vss 3f
cw14 a_n vss 3f
cw15 mux_p vss 3f
cw16 mux_n vss 3f

* output buffer
* The mux drives out_driver through this buffer, because the 48u input pair of
* out_driver on the 1 kohm mux loads keeps the mux from settling at 4 ghz and cuts the
* first phase after a change from /4 to /1 to 98 ps.
* 280 ohm loads at 1 mA for a fast 0.25 V swing, an 8u pair to keep the mux light
xbuf mux_p mux_n out_p out_n vbl vdd vss postdiv_buffer units=12 wd=8u wl=4u rl=4u
cw17 out_p vss 6f
cw18 out_n vss 6f
.ends postdiv

.subckt postdiv_amp in_p in_n q_p q_n vbn en vdd vss
xr1 vdd q_n vss rppd w=1u l=5.5u b=0
xr2 vdd q_p vss rppd w=1u l=5.5u b=0
xm1 q_n in_p s vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm2 q_p in_n s vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm3 s en t vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm4 t vbn vss vss sg13_lv_nmos w=2u l=0.5u m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends postdiv_amp

.subckt postdiv_buffer in_p in_n q_p q_n vbn vdd vss units=1 wd=2u wl=1u rl=4u
xr1 vdd q_n vss rppd w={wl} l={rl} b=0
xr2 vdd q_p vss rppd w={wl} l={rl} b=0
xm1 q_n in_p s vss sg13_lv_nmos w={wd} l=0.13u as={wd*0.34u} ad={wd*0.34u} ps={2*wd+0.68u} pd={2*wd+0.68u}
xm2 q_p in_n s vss sg13_lv_nmos w={wd} l=0.13u as={wd*0.34u} ad={wd*0.34u} ps={2*wd+0.68u} pd={2*wd+0.68u}
xm3 s vbn vss vss sg13_lv_nmos w=2u l=0.5u m={units} as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends postdiv_buffer

.subckt postdiv_latch d_p d_n clk_p clk_n q_p q_n vbn vdd vss units=1 wd=2u wc=2u wh=2u rl=4u
xr1 vdd q_n vss rppd w=1u l={rl} b=0
xr2 vdd q_p vss rppd w=1u l={rl} b=0
xm1 q_n d_p t vss sg13_lv_nmos w={wd} l=0.13u as={wd*0.34u} ad={wd*0.34u} ps={2*wd+0.68u} pd={2*wd+0.68u}
xm2 q_p d_n t vss sg13_lv_nmos w={wd} l=0.13u as={wd*0.34u} ad={wd*0.34u} ps={2*wd+0.68u} pd={2*wd+0.68u}
xm3 q_n q_p h vss sg13_lv_nmos w={wh} l=0.13u as={wh*0.34u} ad={wh*0.34u} ps={2*wh+0.68u} pd={2*wh+0.68u}
xm4 q_p q_n h vss sg13_lv_nmos w={wh} l=0.13u as={wh*0.34u} ad={wh*0.34u} ps={2*wh+0.68u} pd={2*wh+0.68u}
xm5 t clk_p s vss sg13_lv_nmos w={wc} l=0.13u as={wc*0.34u} ad={wc*0.34u} ps={2*wc+0.68u} pd={2*wc+0.68u}
xm6 h clk_n s vss sg13_lv_nmos w={wc} l=0.13u as={wc*0.34u} ad={wc*0.34u} ps={2*wc+0.68u} pd={2*wc+0.68u}
xm7 s vbn vss vss sg13_lv_nmos w=2u l=0.5u m={units} as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends postdiv_latch

.subckt postdiv_mux a_p a_n b_p b_n s_p s_n q_p q_n vbn vdd vss units=1 wd=2u ws=2u rl=4u
xr1 vdd q_n vss rppd w=1u l={rl} b=0
xr2 vdd q_p vss rppd w=1u l={rl} b=0
xm1 q_n a_p ta vss sg13_lv_nmos w={wd} l=0.13u as={wd*0.34u} ad={wd*0.34u} ps={2*wd+0.68u} pd={2*wd+0.68u}
xm2 q_p a_n ta vss sg13_lv_nmos w={wd} l=0.13u as={wd*0.34u} ad={wd*0.34u} ps={2*wd+0.68u} pd={2*wd+0.68u}
xm3 q_n b_p tb vss sg13_lv_nmos w={wd} l=0.13u as={wd*0.34u} ad={wd*0.34u} ps={2*wd+0.68u} pd={2*wd+0.68u}
xm4 q_p b_n tb vss sg13_lv_nmos w={wd} l=0.13u as={wd*0.34u} ad={wd*0.34u} ps={2*wd+0.68u} pd={2*wd+0.68u}
xm5 ta s_n s vss sg13_lv_nmos w={ws} l=0.13u as={ws*0.34u} ad={ws*0.34u} ps={2*ws+0.68u} pd={2*ws+0.68u}
xm6 tb s_p s vss sg13_lv_nmos w={ws} l=0.13u as={ws*0.34u} ad={ws*0.34u} ps={2*ws+0.68u} pd={2*ws+0.68u}
xm7 s vbn vss vss sg13_lv_nmos w=2u l=0.5u m={units} as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends postdiv_mux

.subckt postdiv_muxen a_p a_n b_p b_n s_p s_n q_p q_n vbn en vdd vss units=1 wd=2u ws=2u rl=4u
xr1 vdd q_n vss rppd w=1u l={rl} b=0
xr2 vdd q_p vss rppd w=1u l={rl} b=0
xm1 q_n a_p ta vss sg13_lv_nmos w={wd} l=0.13u as={wd*0.34u} ad={wd*0.34u} ps={2*wd+0.68u} pd={2*wd+0.68u}
xm2 q_p a_n ta vss sg13_lv_nmos w={wd} l=0.13u as={wd*0.34u} ad={wd*0.34u} ps={2*wd+0.68u} pd={2*wd+0.68u}
xm3 q_n b_p tb vss sg13_lv_nmos w={wd} l=0.13u as={wd*0.34u} ad={wd*0.34u} ps={2*wd+0.68u} pd={2*wd+0.68u}
xm4 q_p b_n tb vss sg13_lv_nmos w={wd} l=0.13u as={wd*0.34u} ad={wd*0.34u} ps={2*wd+0.68u} pd={2*wd+0.68u}
xm5 ta s_n s vss sg13_lv_nmos w={ws} l=0.13u as={ws*0.34u} ad={ws*0.34u} ps={2*ws+0.68u} pd={2*ws+0.68u}
xm6 tb s_p s vss sg13_lv_nmos w={ws} l=0.13u as={ws*0.34u} ad={ws*0.34u} ps={2*ws+0.68u} pd={2*ws+0.68u}
xm7 s en t vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xm8 t vbn vss vss sg13_lv_nmos w=2u l=0.5u m={units} as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends postdiv_muxen

.subckt postdiv_tocmos in_p in_n out out_b vbn vdd vss
* Both sides of c4 drive it. The self-biased inverter on one side gave clk4 only
* 0.28 to 0.80 V at ss_1p14v_m40c, where the flops took 0.6 ns from clock to q.
xm1 a in_p s vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm2 b in_n s vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm3 a a vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm4 b a vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 200 uA for about 0.1 ns of slew on b
xm5 s vbn vss vss sg13_lv_nmos w=2u l=0.5u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xi1 out_b b vdd vss sg13g2_inv_2
* six flops and two clock pairs
xi2 out out_b vdd vss sg13g2_inv_4
.ends postdiv_tocmos

.subckt postdiv_replica vbn vbl vdd vss

* swing reference, a third of vdd
xrt vdd ref vss rppd w=0.5u l=20u b=0
xrb ref vss vss rppd w=0.5u l=40u b=0

* half of a one-unit latch with its data and clock devices on
xrl vdd rep vss rppd w=1u l=15u b=0
xmd rep vdd t vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmc t vdd s vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt s vbl vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* amplifier
* An nmos pair, since rep sits about 0.4 V under vdd. The mirror is wide for a low vsg:
* at 4u it took 0.74 V at ss_1p14v_125c, the pair fell into triode and vbl stuck low.
xa1 a rep tail vss sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xa2 vbl ref tail vss sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xa3 a a vdd vdd sg13_lv_pmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xa4 vbl a vdd vdd sg13_lv_pmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xa5 tail vbn vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* dominant pole, and a reservoir against the tails' kickback
xcl vbl vss cap_cmim w=30u l=30u
.ends postdiv_replica
