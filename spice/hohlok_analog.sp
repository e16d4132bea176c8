* hohlok analog top level: every block joined, digital controls through kit buffers
.subckt hohlok_analog ref_in en
+ coarse0 coarse1 coarse2 coarse3 coarse4 coarse5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6
+ hold cnt_en cnt_clr sel0 sel1
+ ref early fb q0 q1 q2 cnt0 cnt1 cnt2 cnt3
+ clk_out_p clk_out_n vdd vss

* bias
xbias en_b vbn vbp vb vvar vdd vss bias_rppd

* code buffers between the logic and the banks
xbc0 coarse_b0 coarse0 vdd vss sg13g2_buf_2
xbc1 coarse_b1 coarse1 vdd vss sg13g2_buf_2
xbc2 coarse_b2 coarse2 vdd vss sg13g2_buf_2
xbc3 coarse_b3 coarse3 vdd vss sg13g2_buf_2
xbc4 coarse_b4 coarse4 vdd vss sg13g2_buf_2
xbc5 coarse_b5 coarse5 vdd vss sg13g2_buf_2
xbf0 fine_b0 fine0 vdd vss sg13g2_buf_2
xbf1 fine_b1 fine1 vdd vss sg13g2_buf_2
xbf2 fine_b2 fine2 vdd vss sg13g2_buf_2
xbf3 fine_b3 fine3 vdd vss sg13g2_buf_2
xbf4 fine_b4 fine4 vdd vss sg13g2_buf_2
xbf5 fine_b5 fine5 vdd vss sg13g2_buf_2
xbf6 fine_b6 fine6 vdd vss sg13g2_buf_2
xben en_b en vdd vss sg13g2_buf_2
xbhold hold_b hold vdd vss sg13g2_buf_2
xbcen cnt_en_b cnt_en vdd vss sg13g2_buf_2
xbclr cnt_clr_b cnt_clr vdd vss sg13g2_buf_2
xbs0 sel_b0 sel0 vdd vss sg13g2_buf_2
xbs1 sel_b1 sel1 vdd vss sg13g2_buf_2

* code routing to the core
cwc0 coarse_b0 vss 20f
cwc1 coarse_b1 vss 20f
cwc2 coarse_b2 vss 20f
cwc3 coarse_b3 vss 20f
cwc4 coarse_b4 vss 20f
cwc5 coarse_b5 vss 20f
cwf0 fine_b0 vss 20f
cwf1 fine_b1 vss 20f
cwf2 fine_b2 vss 20f
cwf3 fine_b3 vss 20f
cwf4 fine_b4 vss 20f
cwf5 fine_b5 vss 20f
cwf6 fine_b6 vss 20f

* oscillator with both coils
xosc tank_p tank_n vbp vvar
+ coarse_b0 coarse_b1 coarse_b2 coarse_b3 coarse_b4 coarse_b5
+ fine_b0 fine_b1 fine_b2 fine_b3 fine_b4 fine_b5 fine_b6
+ prop vdd vss dco_osc

* feedback path
xbuffb tank_p tank_n fbc_p fbc_n vb vdd vss dco_buffer
xdiv2 fbc_p fbc_n div2_p div2_n vbn vdd vss cml_div2
xc2c div2_p div2_n clk2g vdd vss cml_to_cmos
xdiv16 clk2g hold_b fb fb_b q0 q1 q2 vdd vss tspc_div16
xcount clk2g cnt_en_b cnt_clr_b cnt0 cnt1 cnt2 cnt3 vdd vss tspc_count16
cwclk2g clk2g vss 10f

* detector
xrefbuf ref_in ref vdd vss ref_buffer
xsaff ref fb fb_b decide decide_b vdd vss bbpd_saff
xretime ref decide early prop vvar vdd vss bbpd_retime
cwref ref vss 15f
* fb and fb_b run side by side to the detector, so they carry equal wiring
* With 10 fF on fb alone the detector balanced with fb 9 ps late. The logic's fb clock must
* be taken through its own buffer at the port, so that its load stays off the detector.
cwfb fb vss 10f
cwfbb fb_b vss 10f
cwprop prop vss 15f

* output path
xbufout tank_p tank_n outc_p outc_n vb vdd vss dco_buffer
xpost outc_p outc_n sel_b0 sel_b1 post_p post_n vbn vdd vss postdiv
xout post_p post_n clk_out_p clk_out_n vbn vdd vss out_driver
.ends hohlok_analog
