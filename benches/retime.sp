retime: falling reference edge to the proportional varactor's drive

vdd vdd 0 {vdd}
xtie en vdd 0 sg13g2_tiehi
xbias en vbn vbp vb vvar vdd 0 bias_rppd

* reference through 50 ohm and the pad, 100 ps edges
vref refsrc 0 pulse(0 {vdd} 1n 125p 125p 3.875n 8n)
rref refsrc ref_in 50
cpad ref_in 0 150f
xrefbuf ref_in ref vdd 0 ref_buffer
cwref ref 0 15f

* decisions from a kit driver, 300 ps after each rising reference edge: 0, 1, 0, 1
* The retiming flop comes up in either state, so the first captured edge is not measured.
vdec decsrc 0 pwl(0 0 9.35n 0 9.45n {vdd} 17.35n {vdd} 17.45n 0 25.35n 0 25.45n {vdd}
+ 33.35n {vdd} 33.45n 0)
xdec decide decsrc vdd 0 sg13g2_buf_1

xretime ref decide early prop vvar vdd 0 bbpd_retime
cwprop prop 0 15f
cwearly early 0 5f

* the core's proportional varactors as load, the pair held off by vbp at vdd
xcore tank_p tank_n cs vdd vvar c0 c0 c0 c0 c0 c0 c0 c0 c0 c0 c0 c0 c0 prop vdd 0 dco_core
xtc c0 vdd 0 sg13g2_tielo
xtank tank_p tank_n 0 coil_tank
xfeed vdd cs coil_feed

.control
set num_threads=1
tran 2p 42n 0 10p
let half = v(vdd)[0]/2
let vmid = v(vvar)[length(v(vvar))-1]/2
meas tran fall1 when v(ref)=$&half fall=2
meas tran rise1 when v(prop)=$&vmid rise=1 td=fall1
meas tran fall2 when v(ref)=$&half fall=3
meas tran drop2 when v(prop)=$&vmid fall=1 td=fall2
meas tran fall3 when v(ref)=$&half fall=4
meas tran rise3 when v(prop)=$&vmid rise=1 td=fall3
let up = (rise1 - fall1)*1e12
let down = (drop2 - fall2)*1e12
let up3 = (rise3 - fall3)*1e12
let worst = max(max(up, down), up3)
echo "prop_rise_delay_ps = $&up"
echo "prop_fall_delay_ps = $&down"
echo "prop_delay_ps = $&worst"
.endc
.end
