cml_div2 testbench: division at 4 GHz from dco_buffer and bias_rppd, headroom of the chain's stages
.param fin=4e9 vtank=0.6 tstart=10n tstop=20n
.include header.spice
.include spice/bias_rppd.sp
.include spice/dco_buffer.sp
.include spice/cml_div2.sp
.include spice/cml_to_cmos.sp
.include spice/tspc_div16.sp
.include spice/tspc_count16.sp
.include spice/bbpd_saff.sp
.csparam fin=fin tstart=tstart tstop=tstop

* the divider has its own supply, so its current is measured alone
vdut vdddiv 0 {vdd}
vdd vdd 0 {vdd}

* bias
xtie en vdd 0 sg13g2_tiehi
xbias en vbn vbp vb vvar vdd 0 bias_rppd

* tank at the oscillator's amplitude at tt_1p20v_25c (dco_core bench), about its grounded centre tap
vtank_p tank_p 0 sin(0 {vtank} {fin} 0 0 0)
vtank_n tank_n 0 sin(0 {vtank} {fin} 0 0 180)

* chain as in hohlok_analog, with its loads
xbuffb tank_p tank_n fbc_p fbc_n vb vdd 0 dco_buffer
xdut fbc_p fbc_n div2_p div2_n vbn vdddiv 0 cml_div2
xc2c div2_p div2_n clk2g vdd 0 cml_to_cmos
xthold hold vdd 0 sg13g2_tielo
xdiv16 clk2g hold fb fb_b q0 q1 q2 vdd 0 tspc_div16
xtcen cnt_en vdd 0 sg13g2_tiehi
xtclr cnt_clr vdd 0 sg13g2_tielo
xcount clk2g cnt_en cnt_clr cnt0 cnt1 cnt2 cnt3 vdd 0 tspc_count16
cwclk2g clk2g 0 10f
xtref refclk vdd 0 sg13g2_tielo
xsaff refclk fb fb_b decide decide_b vdd 0 bbpd_saff
cwfb fb 0 10f
cwfbb fb_b 0 10f

* The tspc stages' dynamic nodes have no dc path at ss and -40 C, where the operating
* point then fails; a 1e12 ohm shunt on every node gives them one.
.options rshunt=1e12

.control
set num_threads=1

* saturation voltages of the current sources at the operating point, whose gates are dc;
* kept in variables because the transient opens a new plot
op
set sink_vdss = $&@n.xbuffb.xm2.nsg13_lv_nmos[vdss]
set follower_vdss = $&@n.xbuffb.xm1.nsg13_lv_nmos[vdss]
set tail_vdss = $&@n.xdut.xmaster.xm7.nsg13_lv_nmos[vdss]
let tail_ua = @n.xdut.xmaster.xm7.nsg13_lv_nmos[ids] * 1e6
set tail_ua = $&tail_ua
set clock_vdss = $&@n.xdut.xmaster.xm5.nsg13_lv_nmos[vdss]
set data_vdss = $&@n.xdut.xmaster.xm1.nsg13_lv_nmos[vdss]
set vbn_op = $&v(vbn)
set vcm_op = $&v(xdut.vcm)

tran 2p $&tstop 0 5p

* division: rising crossings of input and output inside the window
let len = length(time)
let inside = (time gt tstart) * (time le tstop)
let a = (v(fbc_p) - v(fbc_n)) gt 0
let b = (v(div2_p) - v(div2_n)) gt 0
let k = v(clk2g) gt v(vdd)[0] / 2
let n_in = floor(mean(a[1,len-1] * (1 - a[0,len-2]) * inside[1,len-1]) * (len - 1) + 0.5)
let n_out = floor(mean(b[1,len-1] * (1 - b[0,len-2]) * inside[1,len-1]) * (len - 1) + 0.5)
let n_clk = floor(mean(k[1,len-1] * (1 - k[0,len-2]) * inside[1,len-1]) * (len - 1) + 0.5)
echo "$&n_in input periods, $&n_out divider periods, $&n_clk clk2g periods"

* every level over the window; a failed measure leaves its vector undefined, and the
* error that follows fails the run in ngrun
meas tran buf_max max v(fbc_p) from=$&tstart to=$&tstop
meas tran buf_min min v(fbc_p) from=$&tstart to=$&tstop
meas tran buf_cm avg v(fbc_p) from=$&tstart to=$&tstop
meas tran ck_max max v(xdut.ck_p) from=$&tstart to=$&tstop
meas tran ck_min min v(xdut.ck_p) from=$&tstart to=$&tstop
meas tran tail_min min v(xdut.xmaster.tail) from=$&tstart to=$&tstop
meas tran out_max max v(div2_p) from=$&tstart to=$&tstop
meas tran out_min min v(div2_p) from=$&tstart to=$&tstop
meas tran i_dut avg i(vdut) from=$&tstart to=$&tstop
meas tran a_max max v(xc2c.a_p) from=$&tstart to=$&tstop
meas tran a_min min v(xc2c.a_p) from=$&tstart to=$&tstop
meas tran trip avg v(xc2c.trip) from=$&tstart to=$&tstop
meas tran clk_max max v(clk2g) from=$&tstart to=$&tstop
meas tran clk_min min v(clk2g) from=$&tstart to=$&tstop
meas tran fb_max max v(fb) from=$&tstart to=$&tstop
meas tran fb_min min v(fb) from=$&tstart to=$&tstop

* stacked devices' vds over the window: buffer sink and follower, divider tail,
* clock pair and track pair of the master latch
let vds_sink = v(fbc_p)
let vds_follower = v(vdd) - v(fbc_p)
let vds_clock = v(xdut.xmaster.track) - v(xdut.xmaster.tail)
let vds_data = v(xdut.mid_n) - v(xdut.xmaster.track)
let late = time gt tstart
let sink_vds_min = vecmin(vds_sink + 10 * (1 - late))
let follower_vds_min = vecmin(vds_follower + 10 * (1 - late))
let clock_vds_min = vecmin(vds_clock + 10 * (1 - late))
let data_vds_min = vecmin(vds_data + 10 * (1 - late))

if (n_in < 30) | (abs(n_in - 2 * n_out) > 1) | (abs(n_out - n_clk) > 1)
  echo "cml_div2: the chain does not divide by 2 at 4 GHz; no figure"
else
  let ratio_4ghz = n_in / n_out
  let buffer_cm_v = buf_cm
  let buffer_swing_v = buf_max - buf_min
  let buffer_sink_vds_min_v = sink_vds_min
  let buffer_follower_vds_min_v = follower_vds_min
  let clock_swing_v = ck_max - ck_min
  let tail_min_v = tail_min
  let clock_pair_vds_min_v = clock_vds_min
  let track_pair_vds_min_v = data_vds_min
  let swing_v = out_max - out_min
  let out_low_v = out_min
  let i_ma = -i_dut * 1e3
  let c2c_input_swing_v = a_max - a_min
  let c2c_trip_v = trip
  let clk2g_low_v = clk_min
  let clk2g_high_v = clk_max
  let fb_low_v = fb_min
  let fb_high_v = fb_max
  echo "ratio_4ghz = $&ratio_4ghz"
  echo "buffer_cm_v = $&buffer_cm_v"
  echo "buffer_swing_v = $&buffer_swing_v"
  echo "buffer_sink_vds_min_v = $&buffer_sink_vds_min_v"
  echo "buffer_sink_vdss_v = $sink_vdss"
  echo "buffer_follower_vds_min_v = $&buffer_follower_vds_min_v"
  echo "buffer_follower_vdss_v = $follower_vdss"
  echo "vbn_v = $vbn_op"
  echo "clock_cm_v = $vcm_op"
  echo "clock_swing_v = $&clock_swing_v"
  echo "tail_min_v = $&tail_min_v"
  echo "tail_vdss_v = $tail_vdss"
  echo "tail_op_ua = $tail_ua"
  echo "clock_pair_vds_min_v = $&clock_pair_vds_min_v"
  echo "clock_pair_vdss_op_v = $clock_vdss"
  echo "track_pair_vds_min_v = $&track_pair_vds_min_v"
  echo "track_pair_vdss_op_v = $data_vdss"
  echo "swing_v = $&swing_v"
  echo "out_low_v = $&out_low_v"
  echo "i_ma = $&i_ma"
  echo "c2c_input_swing_v = $&c2c_input_swing_v"
  echo "c2c_trip_v = $&c2c_trip_v"
  echo "clk2g_low_v = $&clk2g_low_v"
  echo "clk2g_high_v = $&clk2g_high_v"
  echo "fb_low_v = $&fb_low_v"
  echo "fb_high_v = $&fb_high_v"
end
.endc
.end
