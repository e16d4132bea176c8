bbpd_retime: early and prop after the falling reference edge

.include header.spice
.include spice/bias_rppd.sp
.include spice/dco_buffer.sp
.include spice/cml_div2.sp
.include spice/cml_to_cmos.sp
.include spice/tspc_div16.sp
.include spice/tspc_count16.sp
.include spice/ref_buffer.sp
.include spice/bbpd_saff.sp
.include spice/bbpd_retime.sp

* base is the source time of the first reference edge, which the control section sets on
* the first fb edge after the chain's start-up
.param fin=4e9 vtank=0.6 edge=250p slope=91p base=1n lead=100p

vsupply vdd 0 {vdd}
vretime vdd_retime 0 {vdd}

* bias, with the stage's vvar current measured alone
xtie en vdd 0 sg13g2_tiehi
xbias en vbn vbp vb vvar vdd 0 bias_rppd
vvarsense vvar vvar_retime 0

* tank at the oscillator's amplitude at tt_1p20v_25c (dco_core bench), about its grounded centre tap
vtank_p tank_p 0 sin(0 {vtank} {fin} 0 0 0)
vtank_n tank_n 0 sin(0 {vtank} {fin} 0 0 180)

* feedback path as in hohlok_analog, the prescaler gated off as in lock
xbuffb tank_p tank_n fbc_p fbc_n vb vdd 0 dco_buffer
xdiv2 fbc_p fbc_n div2_p div2_n vbn vdd 0 cml_div2
xc2c div2_p div2_n clk2g vdd 0 cml_to_cmos
xthold hold vdd 0 sg13g2_tielo
xdiv16 clk2g hold fb fb_b q0 q1 q2 vdd 0 tspc_div16
xtcen cnt_en vdd 0 sg13g2_tielo
xtclr cnt_clr vdd 0 sg13g2_tielo
xcount clk2g cnt_en cnt_clr cnt0 cnt1 cnt2 cnt3 vdd 0 tspc_count16
cwclk2g clk2g 0 10f
cwfb fb 0 10f
cwfbb fb_b 0 10f

* the divider's latches start balanced, and a nudge fixes the phase that they divide in, so
* that the calibration run and the measured runs see the same fb edges
.ic v(xdiv2.mid_p)=1.0 v(xdiv2.mid_n)=0.8

* reference from a 50 ohm source, 200 ps 10-90 edges, five cycles of 8 ns
* fb leads the even rising edges and lags the odd ones by lead, so the detector decides
* 1, 0, 1, 0, 1 about 250 ps after each
* The edges are tanh steps centred half an edge after the source times, since a pwl breakpoint
* that fell next to a time point stopped the solver with a time step too small.
.param r0={base+lead+edge/2} r1={base+8n-lead+edge/2} r2={base+16n+lead+edge/2}
+ r3={base+24n-lead+edge/2} r4={base+32n+lead+edge/2}
bref ref_src 0 v = vdd/2*(tanh((time-r0)/slope) - tanh((time-r0-4e-9)/slope)
+ + tanh((time-r1)/slope) - tanh((time-r1-4e-9)/slope) + tanh((time-r2)/slope) - tanh((time-r2-4e-9)/slope)
+ + tanh((time-r3)/slope) - tanh((time-r3-4e-9)/slope) + tanh((time-r4)/slope) - tanh((time-r4-4e-9)/slope))
rref ref_src ref_in 50
xbuf ref_in ref vdd 0 ref_buffer
cwroute ref 0 10f
cwlogic ref 0 20f

* the detector gives d
xsaff ref fb fb_b d d_b vdd 0 bbpd_saff
cwd d 0 3f
cwq d_b 0 3f

xretime ref d early prop vvar_retime vdd_retime 0 bbpd_retime

* logic flop sampling early on the next rising edge
xlogic sample ref early vdd vdd 0 sg13g2_dfrbpq_1
cwearly early 0 5f

* proportional varactor node, 60 fF at the upper estimate
xprop prop 0 cap_cmim w=6.3u l=6.3u

.control
set num_threads=1

* the first fb edge after 5 ns, and the reference buffer's delay from one early edge
* with lead 0 the first edge's source time is base
alterparam base = 1e-9
alterparam lead = 0
reset
tran 1p 14n 0 5p
let half = v(vdd)[0]/2
meas tran tref when v(ref)=$&half rise=1 > /dev/null
meas tran tfb when v(fb)=v(fb_b) rise=1 td=5n > /dev/null
let start = tfb - (tref - 1e-9)
set start = "$&start"
destroy all

alterparam base = $start
alterparam lead = 100e-12
reset
let tstop = $start + 33e-9
tran 1p $&tstop 0 5p

let half = v(vdd)[0]/2
let rail = v(vvar)[0]
let halfvar = rail/2
let top = rail*0.99
let bottom = rail*0.01

* third falling edge captures d = 1, fourth captures d = 0
let after_second = $start + 17e-9
let after_third = $start + 25e-9
meas tran tclk_rise when v(ref)=$&half fall=3 > /dev/null
meas tran tclk_fall when v(ref)=$&half fall=4 > /dev/null
meas tran tearly_rise when v(early)=$&half rise=1 td=$&after_second > /dev/null
meas tran tearly_fall when v(early)=$&half fall=1 td=$&after_third > /dev/null
meas tran tprop_rise when v(prop)=$&halfvar rise=1 td=$&after_second > /dev/null
meas tran tprop_fall when v(prop)=$&halfvar fall=1 td=$&after_third > /dev/null
meas tran tprop_top when v(prop)=$&top rise=1 td=$&after_second > /dev/null
meas tran tprop_bottom when v(prop)=$&bottom fall=1 td=$&after_third > /dev/null
let tr_end = tclk_rise + 1n
let tf_end = tclk_fall + 1n
meas tran prop_high find v(prop) at=$&tr_end > /dev/null
meas tran prop_low find v(prop) at=$&tf_end > /dev/null

* two whole cycles from just after the third rising edge
let from = $start + 16.42e-9
let to = $start + 32.42e-9
meas tran iretime avg i(vretime) from=$&from to=$&to > /dev/null
meas tran ivar avg i(vvarsense) from=$&from to=$&to > /dev/null

let early_rise = (tearly_rise - tclk_rise)*1e12
let early_fall = (tearly_fall - tclk_fall)*1e12
let prop_rise = (tprop_rise - tclk_rise)*1e12
let prop_fall = (tprop_fall - tclk_fall)*1e12
let prop_settle_rise = (tprop_top - tclk_rise)*1e12
let prop_settle_fall = (tprop_bottom - tclk_fall)*1e12
let current = -iretime*1e6
let current_var = ivar*1e6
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
