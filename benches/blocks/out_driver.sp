out_driver swing, common mode, current and edges into the standard load
.include header.spice
.include spice/bias_rppd.sp
.include spice/out_driver.sp
.include spice/dco_buffer.sp
.include spice/postdiv.sp

* standard output load, also used by the loop deck
* 50 fF of wiring a side and the cml-to-cmos receiver's w=4u l=0.13u input pair
.subckt out_driver_load p n vbn vdd vss
cwire1 p vss 50f
cwire2 n vss 50f
xrx1 rx_n p rx_tail vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrx2 rx_p n rx_tail vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrxtail rx_tail vbn vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=4
xrxload1 vdd rx_p vss rppd w=1u l=3.5u b=0
xrxload2 vdd rx_n vss rppd w=1u l=3.5u b=0
.ends

* quarter=1 sets the post-divider to divide by 4
.param fin=4e9 vtank=0.6 quarter=0

* supplies
vsup vdd 0 {vdd}
vbench vddb 0 {vdd}
vrx vdd_rx 0 {vdd}

* bias
xtie en vddb 0 sg13g2_tiehi
xbias en vbn vbp vb vvar vddb 0 bias_rppd

* tank at the oscillator's amplitude at tt_1p20v_25c (dco_core bench), about its grounded centre tap
vtank_p tank_p 0 sin(0 {vtank} {fin} 0 0 0)
vtank_n tank_n 0 sin(0 {vtank} {fin} 0 0 180)

* output path as in hohlok_analog, register bits through kit buffers
xbufout tank_p tank_n outc_p outc_n vb vddb 0 dco_buffer
vs0 s0 0 0
vs1 s1 0 {quarter*vdd}
xb0 sel0 s0 vddb 0 sg13g2_buf_2
xb1 sel1 s1 vddb 0 sg13g2_buf_2
xpost outc_p outc_n sel0 sel1 in_p in_n vbn vddb 0 postdiv

* the noiseless dividers need a nudge out of their balanced start
.ic v(xpost.c2_p)=1.2 v(xpost.c2_n)=0.8 v(xpost.c4_p)=1.2 v(xpost.c4_n)=0.8

xdut in_p in_n out_p out_n vbn vdd 0 out_driver
xload out_p out_n vbn vdd_rx 0 out_driver_load

.control
set num_threads=1

foreach freq 4 1
  if $freq = 4
    alterparam quarter=0
  else
    alterparam quarter=1
  end
  reset
  tran 1p 20n 0 5p
  let vdiff = v(out_p) - v(out_n)
  let vcm = (v(out_p) + v(out_n))/2
  let icm = (v(in_p) + v(in_n))/2
  let isup = -i(vsup)
  meas tran outp_max max v(out_p) from=12n to=20n
  meas tran outp_min min v(out_p) from=12n to=20n
  meas tran diff_max max vdiff from=12n to=20n
  meas tran diff_min min vdiff from=12n to=20n
  meas tran cm avg vcm from=12n to=20n
  meas tran in_cm avg icm from=12n to=20n
  meas tran current avg isup from=12n to=20n
  let lo = diff_min + 0.2*(diff_max - diff_min)
  let hi = diff_min + 0.8*(diff_max - diff_min)
  * the last whole edges, since the post-divider's output phase is its own
  meas tran rise_start when vdiff=lo rise=last from=12n to=19n
  meas tran rise_end when vdiff=hi rise=1 td=rise_start
  meas tran fall_start when vdiff=hi fall=last from=12n to=19n
  meas tran fall_end when vdiff=lo fall=1 td=fall_start
  let se_lo = outp_min + 0.2*(outp_max - outp_min)
  let se_hi = outp_min + 0.8*(outp_max - outp_min)
  meas tran se_rise_start when v(out_p)=se_lo rise=last from=12n to=19n
  meas tran se_rise_end when v(out_p)=se_hi rise=1 td=se_rise_start
  meas tran se_fall_start when v(out_p)=se_hi fall=last from=12n to=19n
  meas tran se_fall_end when v(out_p)=se_lo fall=1 td=se_fall_start
  let swing = outp_max - outp_min
  let diff_pp = diff_max - diff_min
  let current_ma = current*1e3
  let power_mw = current*vdd*1e3
  let rise_ps = (rise_end - rise_start)*1e12
  let fall_ps = (fall_end - fall_start)*1e12
  let se_rise_ps = (se_rise_end - se_rise_start)*1e12
  let se_fall_ps = (se_fall_end - se_fall_start)*1e12
  echo "swing_{$freq}g_v = $&swing"
  echo "diff_pp_{$freq}g_v = $&diff_pp"
  echo "cm_{$freq}g_v = $&cm"
  echo "input_cm_{$freq}g_v = $&in_cm"
  echo "current_{$freq}g_ma = $&current_ma"
  echo "rise_{$freq}g_ps = $&rise_ps"
  echo "fall_{$freq}g_ps = $&fall_ps"
  echo "out_p_rise_{$freq}g_ps = $&se_rise_ps"
  echo "out_p_fall_{$freq}g_ps = $&se_fall_ps"
end
.endc
.end
