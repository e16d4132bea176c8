ref_buffer: delay, edges and current at the loaded output

.include header.spice
.include spice/bias_rppd.sp
.include spice/ref_buffer.sp
.include spice/bbpd_saff.sp
.include spice/bbpd_retime.sp

vsupply vdd 0 {vdd}
vbuffer vdd_buf 0 {vdd}

* vvar for the retiming stage's varactor driver
xtie en vdd 0 sg13g2_tiehi
xbias en vbn vbp vb vvar vdd 0 bias_rppd

* reference from a 50 ohm source, 200 ps 10-90 edges
vref ref_src 0 pulse(0 {vdd} 1n 250p 250p 3.75n 8n)
rref ref_src in 50

xbuf in ref vdd_buf 0 ref_buffer

* loads on the reference net
cwroute ref 0 10f
cwlogic ref 0 20f
xsaff ref fb fb_b q q_b vdd 0 bbpd_saff
xretime ref q early prop vvar vdd 0 bbpd_retime

* fb held high
vfb fb_n 0 0
xfb fb fb_n vdd 0 sg13g2_inv_2
xfbb fb_b fb vdd 0 sg13g2_inv_2
cwq q_b 0 3f
cwearly early 0 5f
xprop prop 0 cap_cmim w=6.3u l=6.3u

.control
set num_threads=1
tran 1p 18n 0 1p

let half = v(vdd)[0]/2
let low = v(vdd)[0]*0.1
let high = v(vdd)[0]*0.9
meas tran tin_rise when v(in)=$&half rise=2 > /dev/null
meas tran tout_rise when v(ref)=$&half rise=2 > /dev/null
meas tran tin_fall when v(in)=$&half fall=2 > /dev/null
meas tran tout_fall when v(ref)=$&half fall=2 > /dev/null
meas tran tr10 when v(ref)=$&low rise=2 > /dev/null
meas tran tr90 when v(ref)=$&high rise=2 > /dev/null
meas tran tf90 when v(ref)=$&high fall=2 > /dev/null
meas tran tf10 when v(ref)=$&low fall=2 > /dev/null
meas tran icycle avg i(vbuffer) from=9n to=17n > /dev/null

let delay_rise = (tout_rise - tin_rise)*1e12
let delay_fall = (tout_fall - tin_fall)*1e12
let rise = (tr90 - tr10)*1e12
let fall = (tf10 - tf90)*1e12
let current = -icycle*1e6
echo "delay_rise_ps = $&delay_rise"
echo "delay_fall_ps = $&delay_fall"
echo "rise_ps = $&rise"
echo "fall_ps = $&fall"
echo "current_ua = $&current"
.endc

.end
