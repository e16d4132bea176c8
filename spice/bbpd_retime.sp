.subckt bbpd_retime clk_b d early prop vvar vdd vss

* capture on the falling reference edge
xclk clk_n clk_b vdd vss sg13g2_inv_1
xtie reset_b vdd vss sg13g2_tiehi
xflop hold hold_n clk_n d reset_b vdd vss sg13g2_dfrbp_1

* logic output
xearly early hold vdd vss sg13g2_buf_2

* varactor driver on the vvar rail, with its own n-well on vvar
* its input swings to vdd, above vvar, which only turns the pmos harder off
xpre drive_n hold vdd vss sg13g2_inv_2
xmn prop drive_n vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
xmp prop drive_n vvar vvar sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

.ends
