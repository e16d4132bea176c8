.subckt dco_core tank_p tank_n cs vbp vvar coarse0 coarse1 coarse2 coarse3 coarse4 coarse5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 prop vdd vss

* cross-coupled pair, sized for a start-up gain above 2 at ss_1p14v_125c, coil_q 10, coarse 63
xm1 tank_p gate_p cs cs sg13_lv_pmos w=4u l=0.13u ng=2 m=30 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xm2 tank_n gate_n cs cs sg13_lv_pmos w=4u l=0.13u ng=2 m=30 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* 1.8 pF coupling, large against the gate capacitance
xc1 tank_n gate_p cap_cmim w=34.59u l=34.59u
xc2 tank_p gate_n cap_cmim w=34.59u l=34.59u
* 10 kohm gate bias
* Below the 8 MHz corner their thermal noise moves the pair's current, so they sit at the 10 kohm
* floor that keeps their loading of the tank under 1 %.
xr1 vbp gate_p vss rppd w=0.5u l=20u b=0
xr2 vbp gate_n vss rppd w=0.5u l=20u b=0
* with the feed coil this node resonates near 8 GHz
xc3 cs vss cap_cmim w=9.945u l=9.945u

* amplitude limiter
* The pair has no tail current, so without these diodes the swing grows to about 1 V and the
* gates, varactors and switches exceed 1.65 V. They conduct once the differential swing passes
* a pmos threshold and hold the single-ended amplitude near 0.5 V at every corner.
xd1 tank_n tank_n tank_p cs sg13_lv_pmos w=64u l=0.13u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u
xd2 tank_p tank_p tank_n cs sg13_lv_pmos w=64u l=0.13u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u

* fixed tank capacitance, as two halves of opposite orientation so that each side of the
* tank sees one top plate and one bottom plate. 22 fF each: with the tank wiring's 26 pH in
* series with the coil, 35 fF left the band's top at 4.086 GHz at ss_1p14v_125c.
xcf1 tank_p tank_n cap_cmim w=3.8u l=3.8u
xcf2 tank_n tank_p cap_cmim w=3.8u l=3.8u

* coarse bank
* Each bit puts 33 fF units in series with a differential nmos switch on both sides. The
* 28 fF dividers keep a switch that is off at half the tank swing, and the bias node is vdd
* when the bit is off and vss when it is on. 24 um of switch a unit keeps the q of a bit
* that is on near 90. The dividers' top plates are on vss, so each bit's unit and divider
* share one Metal5 bottom plate, the switch node.
xcp0 tank_p sp0 cap_cmim w=4.635u l=4.635u
xcn0 tank_n sn0 cap_cmim w=4.635u l=4.635u
xs0 sp0 gate0 sn0 vss sg13_lv_nmos w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u
xxp0 vss sp0 cap_cmim w=4.265u l=4.265u
xxn0 vss sn0 cap_cmim w=4.265u l=4.265u
xrp0 bias0 sp0 vss rppd w=0.5u l=40u b=0
xrn0 bias0 sn0 vss rppd w=0.5u l=40u b=0
xg0 gate0 bias0 vdd vss sg13g2_inv_1
xb0 bias0 coarse0 vdd vss sg13g2_inv_1

* coarse bit 1
xcp1 tank_p sp1 cap_cmim w=6.58u l=6.58u
xcn1 tank_n sn1 cap_cmim w=6.58u l=6.58u
xs1 sp1 gate1 sn1 vss sg13_lv_nmos w=24u l=0.13u ng=8 m=2 as=5.46p ad=4.56p ps=33.64u pd=27.04u
xxp1 vss sp1 cap_cmim w=6.055u l=6.055u
xxn1 vss sn1 cap_cmim w=6.055u l=6.055u
xrp1 bias1 sp1 vss rppd w=0.5u l=40u b=0
xrn1 bias1 sn1 vss rppd w=0.5u l=40u b=0
xg1 gate1 bias1 vdd vss sg13g2_inv_1
xb1 bias1 coarse1 vdd vss sg13g2_inv_1

* coarse bit 2
xcp2 tank_p sp2 cap_cmim w=9.33u l=9.33u
xcn2 tank_n sn2 cap_cmim w=9.33u l=9.33u
xs2 sp2 gate2 sn2 vss sg13_lv_nmos w=24u l=0.13u ng=8 m=4 as=5.46p ad=4.56p ps=33.64u pd=27.04u
xxp2 vss sp2 cap_cmim w=8.59u l=8.59u
xxn2 vss sn2 cap_cmim w=8.59u l=8.59u
xrp2 bias2 sp2 vss rppd w=0.5u l=40u b=0
xrn2 bias2 sn2 vss rppd w=0.5u l=40u b=0
xg2 gate2 bias2 vdd vss sg13g2_inv_2
xb2 bias2 coarse2 vdd vss sg13g2_inv_1

* coarse bit 3
xcp3 tank_p sp3 cap_cmim w=13.215u l=13.215u
xcn3 tank_n sn3 cap_cmim w=13.215u l=13.215u
xs3 sp3 gate3 sn3 vss sg13_lv_nmos w=24u l=0.13u ng=8 m=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u
xxp3 vss sp3 cap_cmim w=12.165u l=12.165u
xxn3 vss sn3 cap_cmim w=12.165u l=12.165u
xrp3 bias3 sp3 vss rppd w=0.5u l=40u b=0
xrn3 bias3 sn3 vss rppd w=0.5u l=40u b=0
xg3 gate3 bias3 vdd vss sg13g2_inv_2
xb3 bias3 coarse3 vdd vss sg13g2_inv_1

* coarse bit 4, lower bias resistance to settle as fast as the small bits
xcp4 tank_p sp4 cap_cmim w=18.71u l=18.71u
xcn4 tank_n sn4 cap_cmim w=18.71u l=18.71u
xs4 sp4 gate4 sn4 vss sg13_lv_nmos w=24u l=0.13u ng=8 m=16 as=5.46p ad=4.56p ps=33.64u pd=27.04u
xxp4 vss sp4 cap_cmim w=17.23u l=17.23u
xxn4 vss sn4 cap_cmim w=17.23u l=17.23u
xrp4 bias4 sp4 vss rppd w=0.5u l=20u b=0
xrn4 bias4 sn4 vss rppd w=0.5u l=20u b=0
xg4 gate4 bias4 vdd vss sg13g2_inv_4
xb4 bias4 coarse4 vdd vss sg13g2_inv_1

* coarse bit 5
xcp5 tank_p sp5 cap_cmim w=26.48u l=26.48u
xcn5 tank_n sn5 cap_cmim w=26.48u l=26.48u
xs5 sp5 gate5 sn5 vss sg13_lv_nmos w=24u l=0.13u ng=8 m=32 as=5.46p ad=4.56p ps=33.64u pd=27.04u
xxp5 vss sp5 cap_cmim w=24.385u l=24.385u
xxn5 vss sn5 cap_cmim w=24.385u l=24.385u
xrp5 bias5 sp5 vss rppd w=0.5u l=10u b=0
xrn5 bias5 sn5 vss rppd w=0.5u l=10u b=0
xg5 gate5 bias5 vdd vss sg13g2_inv_8
xb5 bias5 coarse5 vdd vss sg13g2_inv_1

* fine bank, from vvar, with each bit's two varactors on one driven node
* drivers sized with each bit's well and varactor load, so that the bits of a carry switch together
* Every varactor takes the kit's post-layout setting (pre_layout=0), the one that extraction
* writes, so that the schematic and the drawn core differ by their wiring alone; the pre-layout
* setting gives about twice the step. 0.68 um units gave 119 kHz at typical, which closed the
* overlap at the bit-5 carry; 1.5 um units give about 250 kHz at 4.0 GHz. The rf mode's
* internal gate node stopped transients with a time step too small.
xvp0 drive0 tank_p drive0 drive0 sg13_lv_pmos w=1.5u l=0.13u ng=1 pre_layout=0 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xvn0 drive0 tank_n drive0 drive0 sg13_lv_pmos w=1.5u l=0.13u ng=1 pre_layout=0 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xf0 drive0 fine0 vvar vss sg13g2_buf_1
xvp1 drive1 tank_p drive1 drive1 sg13_lv_pmos w=1.5u l=0.13u ng=1 pre_layout=0 m=2 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xvn1 drive1 tank_n drive1 drive1 sg13_lv_pmos w=1.5u l=0.13u ng=1 pre_layout=0 m=2 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xf1 drive1 fine1 vvar vss sg13g2_buf_1
xvp2 drive2 tank_p drive2 drive2 sg13_lv_pmos w=1.5u l=0.13u ng=1 pre_layout=0 m=4 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xvn2 drive2 tank_n drive2 drive2 sg13_lv_pmos w=1.5u l=0.13u ng=1 pre_layout=0 m=4 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xf2 drive2 fine2 vvar vss sg13g2_buf_1
xvp3 drive3 tank_p drive3 drive3 sg13_lv_pmos w=1.5u l=0.13u ng=1 pre_layout=0 m=8 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xvn3 drive3 tank_n drive3 drive3 sg13_lv_pmos w=1.5u l=0.13u ng=1 pre_layout=0 m=8 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xf3 drive3 fine3 vvar vss sg13g2_buf_2
xvp4 drive4 tank_p drive4 drive4 sg13_lv_pmos w=1.5u l=0.13u ng=1 pre_layout=0 m=16 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xvn4 drive4 tank_n drive4 drive4 sg13_lv_pmos w=1.5u l=0.13u ng=1 pre_layout=0 m=16 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xf4 drive4 fine4 vvar vss sg13g2_buf_4
xvp5 drive5 tank_p drive5 drive5 sg13_lv_pmos w=1.5u l=0.13u ng=1 pre_layout=0 m=32 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xvn5 drive5 tank_n drive5 drive5 sg13_lv_pmos w=1.5u l=0.13u ng=1 pre_layout=0 m=32 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xf5 drive5 fine5 vvar vss sg13g2_buf_8
xvp6 drive6 tank_p drive6 drive6 sg13_lv_pmos w=1.5u l=0.13u ng=1 pre_layout=0 m=64 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xvn6 drive6 tank_n drive6 drive6 sg13_lv_pmos w=1.5u l=0.13u ng=1 pre_layout=0 m=64 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xf6 drive6 fine6 vvar vss sg13g2_buf_16

* proportional varactor, four fine units for the 1 MHz step
xpp prop tank_p prop prop sg13_lv_pmos w=1.5u l=0.13u ng=1 pre_layout=0 m=4 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xpn prop tank_n prop prop sg13_lv_pmos w=1.5u l=0.13u ng=1 pre_layout=0 m=4 as=0.51p ad=0.51p ps=3.68u pd=3.68u
.ends
