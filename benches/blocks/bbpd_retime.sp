bbpd_retime: early and prop after the falling reference edge

.include header.spice
.include spice/ref_buffer.sp
.include spice/bbpd_saff.sp
.include spice/bbpd_retime.sp

vsupply vdd 0 {vdd}
vretime vdd_retime 0 {vdd}

* bias_rppd stand-in: 0.9 V follower with about 100 ohm output resistance
vvar vvar_src 0 0.9
rvar vvar_src vvar 100

* reference from a 50 ohm source, 200 ps 10-90 edges
vref ref_src 0 pulse(0 {vdd} 1n 250p 250p 3.75n 8n)
rref ref_src ref_in 50
xbuf ref_in ref vdd 0 ref_buffer
cwroute ref 0 10f
cwlogic ref 0 20f
xsaff ref fb fb_b q q_b vdd 0 bbpd_saff
vfb fb_n 0 0
xfb fb fb_n vdd 0 sg13g2_inv_2
xfbb fb_b fb vdd 0 sg13g2_inv_2
cwq q_b 0 3f

* d toggles every cycle about 250 ps after the rising reference edge,
* as the sense-amplifier flip-flop would, through a kit inverter
vd d_src 0 pulse({vdd} 0 1.5n 30p 30p 7.97n 16n)
xd d d_src vdd 0 sg13g2_inv_2
cwd d 0 3f

xretime ref d early prop vvar vdd_retime 0 bbpd_retime

* logic flop sampling early on the next rising edge
xlogic sample ref early vdd vdd 0 sg13g2_dfrbpq_1
cwearly early 0 5f

* proportional varactor node, 60 fF at the upper estimate
xprop prop 0 cap_cmim w=6.3u l=6.3u

.control
set num_threads=1
tran 1p 34n 0 5p

let half = v(vdd)[0]/2
let rail = v(vvar)[0]
let halfvar = rail/2
let top = rail*0.99
let bottom = rail*0.01

* third falling edge captures d = 1, fourth captures d = 0
meas tran tclk_rise when v(ref)=$&half fall=3 > /dev/null
meas tran tclk_fall when v(ref)=$&half fall=4 > /dev/null
meas tran tearly_rise when v(early)=$&half rise=1 td=18n > /dev/null
meas tran tearly_fall when v(early)=$&half fall=1 td=26n > /dev/null
meas tran tprop_rise when v(prop)=$&halfvar rise=1 td=18n > /dev/null
meas tran tprop_fall when v(prop)=$&halfvar fall=1 td=26n > /dev/null
meas tran tprop_top when v(prop)=$&top rise=1 td=18n > /dev/null
meas tran tprop_bottom when v(prop)=$&bottom fall=1 td=26n > /dev/null
let tr_end = tclk_rise + 1n
let tf_end = tclk_fall + 1n
meas tran prop_high find v(prop) at=$&tr_end > /dev/null
meas tran prop_low find v(prop) at=$&tf_end > /dev/null
meas tran iretime avg i(vretime) from=17.32n to=33.32n > /dev/null
meas tran ivar avg i(vvar) from=17.32n to=33.32n > /dev/null

let early_rise = (tearly_rise - tclk_rise)*1e12
let early_fall = (tearly_fall - tclk_fall)*1e12
let prop_rise = (tprop_rise - tclk_rise)*1e12
let prop_fall = (tprop_fall - tclk_fall)*1e12
let prop_settle_rise = (tprop_top - tclk_rise)*1e12
let prop_settle_fall = (tprop_bottom - tclk_fall)*1e12
let current = -iretime*1e6
let current_var = -ivar*1e6
echo "early_rise_ps = $&early_rise"
echo "early_fall_ps = $&early_fall"
echo "prop_rise_ps = $&prop_rise"
echo "prop_fall_ps = $&prop_fall"
echo "prop_settle_rise_ps = $&prop_settle_rise"
echo "prop_settle_fall_ps = $&prop_settle_fall"
echo "prop_high_v = $&prop_high"
echo "prop_low_v = $&prop_low"
echo "vvar_v = $&rail"
echo "current_ua = $&current"
echo "vvar_current_ua = $&current_var"
.endc

.end
