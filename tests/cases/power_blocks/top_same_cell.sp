* small analog top with two unnamed instances of one cell
.subckt hohlok_analog ref_in en code0
+ clk_p clk_n vdd vss

* bias
xbias en_b vbn vvar vdd vss bias_rppd

* code buffers
xbc0 code_b0 code0 vdd vss sg13g2_buf_2
xben en_b en vdd vss sg13g2_buf_2

cwc0 code_b0 vss 20f

* oscillator
xosc tank_p tank_n vvar
+ code_b0 vdd vss dco_osc
xbufa tank_p tank_n fb_p fb_n vbn vdd vss dco_buffer
xbufb tank_p tank_n clk_p clk_n vbn vdd vss dco_buffer
xretime ref_in fb_p early vvar vdd vss bbpd_retime
.ends hohlok_analog
