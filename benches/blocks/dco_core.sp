dco_core oscillator with both buffers at the preset code
.include header.spice
.include spice/dco_core.sp
.include spice/coil_tank.sp
.include spice/tank_wiring.sp
.include spice/coil_feed.sp
.include spice/dco_buffer.sp
.include spice/dco_osc.sp
.include spice/bias_rppd.sp
.include spice/cml_div2.sp
.include spice/postdiv.sp

* supplies, with the oscillator on its own source
vcore vdd_core 0 {vdd}
vdd vdd 0 {vdd}
vss vss 0 0

* bias
xtie en vdd vss sg13g2_tiehi
xbias en vbn vbp vb vvar vdd vss bias_rppd

* preset code, coarse 32 and fine 64
vhigh high 0 {vdd}
rc0 vss coarse0 1k
rc1 vss coarse1 1k
rc2 vss coarse2 1k
rc3 vss coarse3 1k
rc4 vss coarse4 1k
rc5 high coarse5 1k
rf0 vss fine0 1k
rf1 vss fine1 1k
rf2 vss fine2 1k
rf3 vss fine3 1k
rf4 vss fine4 1k
rf5 vss fine5 1k
rf6 high fine6 1k
rprop vss prop 1k

xosc tank_p tank_n vbp vvar coarse0 coarse1 coarse2 coarse3 coarse4 coarse5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 prop vdd_core vss dco_osc

* feedback and output buffers with their next stages, the output path at divide by 1
xbuf1 tank_p tank_n div_p div_n vb vdd vss dco_buffer
xbuf2 tank_p tank_n post_p post_n vb vdd vss dco_buffer
xdiv2 div_p div_n div2_p div2_n vbn vdd vss cml_div2
xtsel sel vdd vss sg13g2_tielo
xpost post_p post_n sel sel out_p out_n vbn vdd vss postdiv

* the noiseless dividers need a nudge out of their balanced start
.ic v(xpost.c2_p)=1.2 v(xpost.c2_n)=0.8 v(xpost.c4_p)=1.2 v(xpost.c4_n)=0.8

* 50 fC differential kick, about 40 mV on the tank
ikick tank_n tank_p pulse(0 1m 0 10p 10p 50p 1)

* steps held at the 5 ps limit, so the trapezoidal shift of (omega h)^2/12 is the same in every run
.option trtol=100

.control
tran 5p 20n 0 5p
let vd = v(tank_p) - v(tank_n)
meas tran peak_p max v(tank_p) from=14n to=20n >> measures.log
meas tran trough_p min v(tank_p) from=14n to=20n >> measures.log
meas tran peak_d max vd from=14n to=20n >> measures.log
meas tran t_first when vd=0 rise=1 from=10n >> measures.log
meas tran t_last when vd=0 rise=33 from=10n >> measures.log
meas tran i_core avg i(vcore) from=10n to=20n >> measures.log
let level = 0.9 * peak_d
meas tran t_start when vd=level rise=1 >> measures.log
meas tran out_max max v(div_p) from=14n to=20n >> measures.log
meas tran out_min min v(div_p) from=14n to=20n >> measures.log
meas tran out_avg avg v(div_p) from=14n to=20n >> measures.log
let freq_ghz = 32 / (t_last - t_first) / 1e9
let amp_v = (peak_p - trough_p) / 2
let core_ma = -i_core * 1e3
let core_mw = -i_core * v(vdd_core)[0] * 1e3
let startup_ns = t_start * 1e9
let buffer_pp_v = out_max - out_min
echo "freq_ghz = $&freq_ghz"
echo "amp_v = $&amp_v"
echo "core_ma = $&core_ma"
echo "core_mw = $&core_mw"
echo "startup_ns = $&startup_ns"
echo "buffer_cm_v = $&out_avg"
echo "buffer_pp_v = $&buffer_pp_v"
.endc
.end
