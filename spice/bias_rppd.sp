.subckt bias_rppd en vbn vbp vb vvar vdd vss

xinv en_b en vdd vss sg13g2_inv_1

* vgs/r core, about 19 uA a branch
* xcore1 runs at a density where its vgs tracks rppd over the corners, so the current moves less than 1/r
xcore1 drive ref vss vss sg13_lv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcore2 pgate drive ref vss sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xrcore ref vss vss rppd w=0.5u l=44.4u b=0
* wide pmos units keep vsg low, so xcore2 and xcore4 stay saturated at 1.14 V
xcore3 pgate pgate vdd vdd sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u m=2
xcore4 drive pgate vdd vdd sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u m=2
xcdrive drive vss cap_cmim w=10u l=10u
xcpgate vdd pgate cap_cmim w=20u l=20u

* start-up
xkick1 kick en_b vdd vdd sg13_lv_pmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkick2 kick drive vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xkick3 pgate kick vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xkick4 kick en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* power-down clamps
xoff1 pgate en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoff2 drive en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xoff3 vbn en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoff4 vb en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoff5 replica en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoff6 pass_gate en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoff7 vvar en_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xoff8 divider en_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* long, to keep its leakage into the 330 kohm filter low at 125 C
xoff9 vbp en vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoff10 timer en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* nmos mirror references, 100 uA each
xbn1 vbn pgate vdd vdd sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u m=10
xbn2 vbn vbn vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcbn vbn vss cap_cmim w=50u l=50u
xb1 vb pgate vdd vdd sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u m=10
xb2 vb vb vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcb vb vss cap_cmim w=50u l=50u

* oscillator pair replica
* one pair unit (4u/0.13u, two fingers) at 200 uA, vsg near 0.79 V at tt_1p20v_25c
* Its source sits below vdd by what the feed coil and its resistor (1.2 and 3.6 ohm) drop at the
* oscillating core's average 19.4 mA at tt_1p20v_25c, about 100 units of replica current, so the
* pair's source node cs and the replica's see the same vsg: 2u/3.5u is near 490 ohm.
xrrep vdd replica_source vss rppd w=2u l=3.5u b=0
xbp1 replica replica replica_source replica_source sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xbp2 replica ref vss vss sg13_lv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=11
xcbp vdd replica cap_cmim w=36u l=36u

* vbp low-pass
* 330 kohm and 10 pF to vdd put the corner near 50 kHz, 26 dB under the flicker noise of the
* replica and the core at 1 MHz. The resistor carries no dc current and so adds no flicker noise.
xrf1 replica filter1 vss rppd w=0.5u l=160u b=0
xrf2 filter1 filter2 vss rppd w=0.5u l=160u b=0
xrf3 filter2 filter3 vss rppd w=0.5u l=160u b=0
xrf4 filter3 vbp vss rppd w=0.5u l=160u b=0
xcf vdd vbp cap_cmim w=81.5u l=81.5u

* filter bypass at start-up
* A 1 uA mirror of the core charges 0.5 pF, so the switch shorts the filter until about 0.3 us
* after the core starts. The 3 us time constant of the filter would hold the oscillator off.
xtimer1 timer pgate vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xctimer timer vss cap_cmim w=18u l=18u
xtimer2 bypass timer vdd vss sg13g2_inv_1
* wide enough to pass the replica's 200 uA while vbp slews, and near 200 ohm once it has settled
xbypass replica bypass vbp vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* vvar reference
* vref sits 0.31 of the way from a diode to vdd, so the diode's shift over the corners cancels that of vdd
xrtop divider vref vss rppd w=0.5u l=47u b=0
xrbottom vref vdiode vss rppd w=0.5u l=20.7u b=0
xref1 vdiode vdiode vss vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcref vref vss cap_cmim w=25u l=25u

* vvar regulator
xamp1 tail ref vss vss sg13_lv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=2
xamp2 amp_diode vvar tail vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xamp3 pass_gate vref tail vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* loads at the pass device's current density, for a small systematic offset
xamp4 amp_diode amp_diode vdd vdd sg13_lv_pmos w=20u l=0.3u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xamp5 pass_gate amp_diode vdd vdd sg13_lv_pmos w=20u l=0.3u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
* lag network: above 1.6 MHz the 20 kohm sets the amplifier gain, so the output pole dominates
* and the loop keeps 60 degrees of margin from no load to 200 uA
xlagr pass_gate lag vss rppd w=0.5u l=38u b=0
xlagc vdd lag cap_cmim w=58u l=58u
xpass vvar pass_gate vdd vdd sg13_lv_pmos w=40u l=0.3u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
* bleed keeps the pass device conducting with no load
xbleed vvar ref vss vss sg13_lv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 25 pF against the 0.7 pC of a full bank step
xcvar vvar vss cap_cmim w=129u l=129u
.ends
