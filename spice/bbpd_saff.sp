.subckt bbpd_saff_nor y a b vdd vss
xmn1 y a vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmn2 y b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmp1 y a mid vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp2 mid b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends

.subckt bbpd_saff clk d d_b q q_b vdd vss

* input inverters, crossed so that fb high still pulls set_b down
* their delay, set by the length, matches the latch aperture (about 35 ps after
* the clock edge at tt), so the decision threshold sits on the clock edge
xdn d_late d_b vss vss sg13_lv_nmos w=0.5u l=0.2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdp d_late d_b vdd vdd sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdbn db_late d vss vss sg13_lv_nmos w=0.5u l=0.2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdbp db_late d vdd vdd sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* tail
xmt tail clk vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* input pair
xmi1 fall_d d_late tail vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xmi2 fall_db db_late tail vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u

* regenerative latch
xmn1 set_b reset_b fall_d vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xmn2 reset_b set_b fall_db vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xmp1 set_b reset_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xmp2 reset_b set_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u

* precharge, inner nodes too so that no charge is left from the last decision
xmr1 set_b clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmr2 reset_b clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmr3 fall_d clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmr4 fall_db clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* completion switches on a delayed clock
* when fb moves during the aperture, the input that led can turn off and leave
* its side of the latch without a path to ground. the latch then stalls half-way
* and the sr latch keeps its old state, so both inner nodes are grounded once
* the aperture has closed.
xcn1 clk_n clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcp1 clk_n clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcn2 clk_late clk_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcp2 clk_late clk_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmc1 fall_d clk_late vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xmc2 fall_db clk_late vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u

* inverters give both latch nodes the same load whatever the sr state
xms_n set set_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms_p set set_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmr_n reset reset_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmr_p reset reset_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* sr latch holds the decision through the precharge phase
xset q_b set q vdd vss bbpd_saff_nor
xreset q reset q_b vdd vss bbpd_saff_nor

.ends
