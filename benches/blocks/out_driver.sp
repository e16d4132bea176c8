out_driver swing, common mode, current and edges into the standard load
.include header.spice
.include spice/bias_rppd.sp
.include spice/out_driver.sp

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

.param period=250p
.param edge=30p

* supplies
vsup vdd 0 {vdd}
vbias vdd_bias 0 {vdd}
vrx vdd_rx 0 {vdd}

xtie en vdd_bias 0 sg13g2_tiehi
xbias en vbn vbp vb vvar vdd_bias 0 bias_rppd

* postdiv output: 0.4 V swing below vdd, 100 ohm source
vinp src_p 0 pulse({vdd-0.4} {vdd} 0 {edge} {edge} {period/2-edge} {period})
vinn src_n 0 pulse({vdd} {vdd-0.4} 0 {edge} {edge} {period/2-edge} {period})
rsp src_p in_p 100
rsn src_n in_n 100

xdut in_p in_n out_p out_n vbn vdd 0 out_driver
xload out_p out_n vbn vdd_rx 0 out_driver_load

.control
set num_threads=1

foreach freq 4 1
  if $freq = 4
    alterparam period=250p
  else
    alterparam period=1000p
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
  meas tran rise_start when vdiff=lo rise=last from=12n to=19.5n
  meas tran rise_end when vdiff=hi rise=last from=12n to=19.5n
  meas tran fall_start when vdiff=hi fall=last from=12n to=19.5n
  meas tran fall_end when vdiff=lo fall=last from=12n to=19.5n
  let se_lo = outp_min + 0.2*(outp_max - outp_min)
  let se_hi = outp_min + 0.8*(outp_max - outp_min)
  meas tran se_rise_start when v(out_p)=se_lo rise=last from=12n to=19.5n
  meas tran se_rise_end when v(out_p)=se_hi rise=last from=12n to=19.5n
  meas tran se_fall_start when v(out_p)=se_hi fall=last from=12n to=19.5n
  meas tran se_fall_end when v(out_p)=se_lo fall=last from=12n to=19.5n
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
