bbpd_saff: sign, clock-to-q, resolution, regeneration and threshold against the fb edge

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

* source times of the two reference edges and the first one's length, set by the control section
.param fin=4e9 vtank=0.6 edge=250p slope=91p first=1 second=2 width=4n

vsupply vdd 0 {vdd}
vdetector vdd_saff 0 {vdd}

* bias
xtie en vdd 0 sg13g2_tiehi
xbias en vbn vbp vb vvar vdd 0 bias_rppd

* tank at the oscillator's amplitude at tt_1p20v_25c (dco_core bench), about its grounded centre tap
vtank_p tank_p 0 sin(0 {vtank} {fin} 0 0 0)
vtank_n tank_n 0 sin(0 {vtank} {fin} 0 0 180)

* fb and fb_b from the feedback path as in hohlok_analog, the prescaler gated off as in lock
xbuffb tank_p tank_n fbc_p fbc_n vb vdd 0 dco_buffer
xdiv2 fbc_p fbc_n div2_p div2_n vbn vdd 0 cml_div2
xc2c div2_p div2_n clk2g vdd 0 cml_to_cmos
xhold hold hold_src vdd 0 sg13g2_buf_2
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

* hold released at 1.5 ns as the logic does at the start of acquisition, so that fb falls
* after 8 and rises after 16 clock periods; the falling edge carries the first decision and
* the rising edge the second, which shortens each run against two rising edges 8 ns apart
bhold hold_src 0 v = vdd/2*(1 - tanh((time-1.5e-9)/slope))

* reference from a 50 ohm source, 200 ps 10-90 edges; the fb edges stay where the chain puts
* them, and the reference edges move against them
* The edges are tanh steps centred half an edge after the source times, since a pwl breakpoint
* that fell next to a time point stopped the solver with a time step too small.
bref ref_src 0 v = vdd/2*(tanh((time-first-edge/2)/slope) - tanh((time-first-width-edge/2)/slope)
+ + tanh((time-second-edge/2)/slope) - tanh((time-second-4e-9-edge/2)/slope))
rref ref_src ref_in 50
xbuf ref_in ref vdd 0 ref_buffer
cwroute ref 0 10f
cwlogic ref 0 20f

xsaff ref fb fb_b q q_b vdd_saff 0 bbpd_saff

* next stage on q, matching wire on q_b
xretime ref q early prop vvar vdd 0 bbpd_retime
cwq q 0 3f
cwqb q_b 0 3f
cwearly early 0 5f
xprop prop 0 cap_cmim w=6.3u l=6.3u

.control
set num_threads=1
save v(ref) v(fb) v(fb_b) v(q) v(q_b) v(vdd) i(vdetector) v(xsaff.set_b) v(xsaff.reset_b)
* A 2 ps step limit moves the fb edge by 0.14 ps against 1 ps and takes a third less time.
set tstep = 2p
set tmax = 2p

* fb edges after the release with the reference held low
tran $tstep 14n 0 $tmax
let half = v(vdd)[0]/2
meas tran tfall when v(fb)=v(fb_b) fall=1 td=1.5n > /dev/null
meas tran trise when v(fb)=v(fb_b) rise=1 td=tfall > /dev/null
* fb passes mid-rail within a time step of its crossing with fb_b, and a search that starts
* at that crossing can miss it, so it starts at the falling edge.
meas tran tfbhalf when v(fb)=$&half rise=1 td=tfall > /dev/null
let gap = trise - tfall
if abs(gap - 4e-9) gt 100e-12
  echo "error: bbpd_saff fb falls $&gap s before it rises, the chain does not divide by 32"
end
set fall = "$&tfall"
set rise = "$&trise"
* the loop measures fb at half the supply, this long after the crossing with fb_b
let fb_lag = tfbhalf - trise
set fb_lag = "$&fb_lag"
let tstop = trise + 1.7e-9
set tstop = "$&tstop"
* decisions are read and timed from these
let read_first = tfall + 2.7e-9
set read_first = "$&read_first"
let read_second = trise + 1.5e-9
set read_second = "$&read_second"
let before_second = trise - 0.8e-9
set before_second = "$&before_second"
destroy all

* calibration over one 8 ns reference cycle, its edges 2 ns before the fb edges, so a
* nanosecond or more from every fb edge; base and base_fall are the source times that put a
* reference edge at the clk pin on the fb and fb_b crossing of the rising and the falling edge
let first = $rise - 2e-9
set first = "$&first"
let second = $rise + 6e-9
alterparam first = $first
alterparam second = $&second
alterparam width = 4e-9
reset
let stop = $rise + 7.2e-9
tran $tstep $&stop 0 $tmax
let half = v(vdd)[0]/2
meas tran tclk when v(ref)=$&half rise=1 > /dev/null
let from = $rise - 1e-9
let to = $rise + 7e-9
meas tran icycle avg i(vdetector) from=$&from to=$&to > /dev/null
let base = $rise - (tclk - $first)
set base = "$&base"
let base_fall = $fall - (tclk - $first)
set base_fall = "$&base_fall"
let current = -icycle*1e6
echo "current_ua = $&current"
destroy all
alterparam width = 2e-9

* the first decision is on the falling fb edge, where fb high at the clk edge decides as fb
* early does on the rising edge: ref 100 ps before the fall gives the early decision and
* 100 ps after it the late one

* threshold by bisection, once after an early and once after a late decision
foreach precedent -100e-12 100e-12
  set low = -16e-12
  set high = 16e-12
  repeat 7
    let middle = ($low + $high)/2
    let second = $base - middle
    let first = $base_fall + $precedent
    alterparam first = $&first
    alterparam second = $&second
    reset
    tran $tstep $tstop 0 $tmax
    let half = v(vdd)[0]/2
    meas tran qsecond find v(q) at=$read_second > /dev/null
    let middle = ($low + $high)/2
    if qsecond gt half
      set low = "$&middle"
    else
      set high = "$&middle"
    end
    destroy all
  end
  let edges = abs($low) gt 15.9e-12 or abs($high) gt 15.9e-12
  if edges
    echo "error: bbpd_saff threshold outside the search range"
  end
  let threshold = ($low + $high)/2
  if $precedent lt 0
    set after_early = "$&threshold"
  else
    set after_late = "$&threshold"
  end
  destroy all
end
let offset = ($after_early + $after_late)/2*1e12
let hysteresis = abs($after_early - $after_late)*1e12
let offset_fb = ($after_early + $after_late)/2*1e12 + $fb_lag*1e12
echo "offset_ps = $&offset"
echo "offset_fb_ps = $&offset_fb"
echo "hysteresis_ps = $&hysteresis"

* sign at 1, 5 and 50 ps either side of the threshold, each after the opposite decision
* Each input is placed against the threshold measured after the decision that precedes it,
* since the loop balances at the threshold and the offset is a static phase error.
set errors = 0
foreach skew -50e-12 -5e-12 -1e-12 1e-12 5e-12 50e-12
  let threshold = $after_late
  let first = $base_fall + 100e-12
  if $skew gt 0
    let threshold = $after_early
    let first = $base_fall - 100e-12
  end
  let second = $base - threshold - ($skew)
  alterparam first = $&first
  alterparam second = $&second
  reset
  tran $tstep $tstop 0 $tmax
  let half = v(vdd)[0]/2
  meas tran qfirst find v(q) at=$read_first > /dev/null
  meas tran qsecond find v(q) at=$read_second > /dev/null
  let wrong = abs((qfirst gt half) - ($skew gt 0)) + abs((qsecond gt half) - ($skew lt 0))
  let errors = $errors + wrong
  set errors = "$&errors"
  if abs($skew) gt 40e-12
    meas tran tclk when v(ref)=$&half rise=2 > /dev/null
    meas tran tq when v(q)=$&half cross=1 td=$before_second > /dev/null
    let delay = (tq - tclk)*1e12
    if $skew lt 0
      set delay_early = "$&delay"
    else
      set delay_late = "$&delay"
    end
  end
  destroy all
end
let threshold = $after_early*1e12
echo "sign_threshold_after_early_ps = $&threshold"
let threshold = $after_late*1e12
echo "sign_threshold_after_late_ps = $&threshold"
echo "sign_errors = $errors"
echo "clk_to_q_early_ps = $delay_early"
echo "clk_to_q_late_ps = $delay_late"

* resolution one picosecond either side of the threshold, and the latch's regeneration
* time constant from its decision times at 1 and 10 ps
foreach side -1 1
  foreach gap 1e-12 10e-12
    let second = $base - ($after_late) + $gap
    let first = $base_fall + 100e-12
    if $side gt 0
      let second = $base - ($after_early) - $gap
      let first = $base_fall - 100e-12
    end
    alterparam first = $&first
    alterparam second = $&second
    reset
    tran $tstep $tstop 0 $tmax
    let half = v(vdd)[0]/2
    let low = (v(xsaff.set_b) + v(xsaff.reset_b) - abs(v(xsaff.set_b) - v(xsaff.reset_b)))/2
    meas tran tclk when v(ref)=$&half rise=2 > /dev/null
    meas tran tlatch when low=$&half fall=1 td=$before_second > /dev/null
    let latch = tlatch - tclk
    if $gap lt 5e-12
      meas tran tq when v(q)=$&half cross=1 td=$before_second > /dev/null
      let delay = (tq - tclk)*1e12
      set latch_near = "$&latch"
      if $side lt 0
        set resolve_early = "$&delay"
      else
        set resolve_late = "$&delay"
      end
    else
      let tau = ($latch_near - latch)/ln(10)*1e12
      if $side lt 0
        set tau_early = "$&tau"
      else
        set tau_late = "$&tau"
      end
    end
    destroy all
  end
end
let worst = $resolve_early
if $resolve_late gt $resolve_early
  let worst = $resolve_late
end
echo "resolve_ps = $&worst"
let tau = $tau_early
if $tau_late gt $tau_early
  let tau = $tau_late
end
echo "tau_ps = $&tau"
.endc

.end
