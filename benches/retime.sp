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

* fb from kit drivers, high at the rising reference edges at 9 and 25 ns, so the
* decisions are 0, 1, 0, 1, 0
vfb fbsrc 0 pwl(0 0 3n 0 3.05n {vdd} 11n {vdd} 11.05n 0 19n 0 19.05n {vdd} 27n {vdd} 27.05n 0)
xfb fb fbsrc vdd 0 sg13g2_buf_1
xfbb fb_b fbsrc vdd 0 sg13g2_inv_1
cwfb fb 0 10f
cwfbb fb_b 0 10f

* detector and retiming flop as in hohlok_analog
* The retiming flop comes up in either state, so the first captured edge is not measured.
xsaff ref fb fb_b decide decide_b vdd 0 bbpd_saff
xretime ref decide early prop vvar vdd 0 bbpd_retime
cwprop prop 0 15f
cwearly early 0 5f

* oscillator as in dco_osc at the preset code, coarse 32 and fine 64, with both buffers
* on the tank; its proportional varactor is the load
xhi hi vdd 0 sg13g2_tiehi
xlo lo vdd 0 sg13g2_tielo
xcore tank_p tank_n cs vbp vvar lo lo lo lo lo hi lo lo lo lo lo lo hi prop vdd 0 dco_core
xwire tank_p tank_n coil_p coil_n tank_wiring
xtank coil_p coil_n 0 coil_tank
xfeed vdd cs coil_feed
xbuffb tank_p tank_n fbc_p fbc_n vb vdd 0 dco_buffer
xbufout tank_p tank_n outc_p outc_n vb vdd 0 dco_buffer

* 1.56 pC kick, close to the final swing, so the tank has settled by the first measured edge
ikick tank_n tank_p pulse(0 26m 0 10p 10p 50p 1)

* the detector's sr latch has a balanced dc solution
.nodeset v(decide)=0 v(decide_b)=1.1

.control
set num_threads=1
* A 10 ps step limit, 25 steps a tank cycle, moved prop_delay_ps by 0.5 ps against 5 ps
* at tt_1p20v_25c and halves the run.
tran 2p 35n 0 10p

* the oscillator running through the last measured edge
meas tran tank_high max v(tank_p) from=28n to=35n
meas tran tank_low min v(tank_p) from=28n to=35n
let tank_amp_v = (tank_high - tank_low) / 2
echo "tank_amp_v = $&tank_amp_v"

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
if tank_amp_v < 0.3
  echo "retime: the oscillator is not running, tank amplitude $&tank_amp_v V"
else
  echo "prop_rise_delay_ps = $&up"
  echo "prop_fall_delay_ps = $&down"
  echo "prop_delay_ps = $&worst"
end
.endc
.end
