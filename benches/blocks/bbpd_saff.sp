bbpd_saff: sign, clock-to-q, resolution, regeneration and threshold against the fb edge

.include header.spice
.include spice/ref_buffer.sp
.include spice/bbpd_saff.sp
.include spice/bbpd_retime.sp

* fb source times of the two cycles, set by the control section
.param edge=30p first=1.3n second=9.3n

vsupply vdd 0 {vdd}
vdetector vdd_saff 0 {vdd}

* bias_rppd stand-in: 0.9 V follower with about 100 ohm output resistance
vvar vvar_src 0 0.9
rvar vvar_src vvar 100

* reference from a 50 ohm source, 200 ps 10-90 edges
vref ref_src 0 pulse(0 {vdd} 1n 250p 250p 3.75n 8n)
rref ref_src ref_in 50
xbuf ref_in ref vdd 0 ref_buffer
cwroute ref 0 10f
cwlogic ref 0 20f

* fb and fb_b from two matched kit inverter chains
* inv_2 gives edges close to those of the divider's output stage
vfb fb_src 0 pwl(0 0 {first} 0 {first+edge} {vdd} {first+4n} {vdd} {first+4n+edge} 0
+ {second} 0 {second+edge} {vdd} {second+4n} {vdd} {second+4n+edge} 0)
vfbb fbb_src 0 pwl(0 {vdd} {first} {vdd} {first+edge} 0 {first+4n} 0 {first+4n+edge} {vdd}
+ {second} {vdd} {second+edge} 0 {second+4n} 0 {second+4n+edge} {vdd})
xfb1 fb_n fb_src vdd 0 sg13g2_inv_1
xfb2 fb fb_n vdd 0 sg13g2_inv_2
xfbb1 fbb_n fbb_src vdd 0 sg13g2_inv_1
xfbb2 fb_b fbb_n vdd 0 sg13g2_inv_2
* hohlok_analog's loads, 5 fF inside tspc_div16 and 10 fF of wiring on each
cwfb fb 0 15f
cwfbb fb_b 0 15f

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
set tstop = 11n
set tstep = 1p
set tmax = 1p

* calibration with fb edges a nanosecond or more from the reference edges
* base is the source time that puts the fb and fb_b crossing on the second
* rising edge at the clk pin
alterparam first = 3.3e-9
alterparam second = 8.3e-9
reset
tran $tstep $tstop 0 $tmax
let half = v(vdd)[0]/2
meas tran tclk when v(ref)=$&half rise=2 > /dev/null
meas tran tfb when v(fb)=v(fb_b) rise=2 > /dev/null
meas tran tfbhalf when v(fb)=$&half rise=2 > /dev/null
meas tran icycle avg i(vdetector) from=2n to=10n > /dev/null
let base = 8.3e-9 + tclk - tfb
set base = "$&base"
* the loop measures fb at half the supply, this long after the crossing with fb_b
let fb_lag = tfbhalf - tfb
set fb_lag = "$&fb_lag"
let current = -icycle*1e6
echo "current_ua = $&current"
destroy all

* sign at fixed leads and lags, each after the opposite decision
set errors = 0
foreach offset -50e-12 -5e-12 -1e-12 1e-12 5e-12 50e-12
  let second = $base + $offset
  let first = $base - 8e-9 - 100e-12*$offset/abs($offset)
  alterparam first = $&first
  alterparam second = $&second
  reset
  tran $tstep $tstop 0 $tmax
  let half = v(vdd)[0]/2
  meas tran qfirst find v(q) at=4n > /dev/null
  meas tran qsecond find v(q) at=10.8n > /dev/null
  let wrong = abs((qfirst gt half) - ($offset gt 0)) + abs((qsecond gt half) - ($offset lt 0))
  let errors = $errors + wrong
  set errors = "$&errors"
  if abs($offset) gt 40e-12
    meas tran tclk when v(ref)=$&half rise=2 > /dev/null
    meas tran tq when v(q)=$&half cross=1 td=8.5n > /dev/null
    let delay = (tq - tclk)*1e12
    if $offset lt 0
      set delay_early = "$&delay"
    else
      set delay_late = "$&delay"
    end
  end
  destroy all
end
echo "sign_errors = $errors"
echo "clk_to_q_early_ps = $delay_early"
echo "clk_to_q_late_ps = $delay_late"

* threshold by bisection, once after an early and once after a late decision
foreach precedent -100e-12 100e-12
  set low = -16e-12
  set high = 16e-12
  repeat 7
    let middle = ($low + $high)/2
    let second = $base + middle
    let first = $base - 8e-9 + $precedent
    alterparam first = $&first
    alterparam second = $&second
    reset
    tran $tstep $tstop 0 $tmax
    let half = v(vdd)[0]/2
    meas tran qsecond find v(q) at=10.8n > /dev/null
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

* resolution one picosecond either side of the threshold, and the latch's regeneration
* time constant from its decision times at 1 and 10 ps
foreach side -1 1
  foreach gap 1e-12 10e-12
    let second = $base + $after_late - $gap
    let first = $base - 8e-9 + 100e-12
    if $side gt 0
      let second = $base + $after_early + $gap
      let first = $base - 8e-9 - 100e-12
    end
    alterparam first = $&first
    alterparam second = $&second
    reset
    tran $tstep $tstop 0 $tmax
    let half = v(vdd)[0]/2
    let low = (v(xsaff.set_b) + v(xsaff.reset_b) - abs(v(xsaff.set_b) - v(xsaff.reset_b)))/2
    meas tran tclk when v(ref)=$&half rise=2 > /dev/null
    meas tran tlatch when low=$&half fall=1 td=8.5n > /dev/null
    let latch = tlatch - tclk
    if $gap lt 5e-12
      meas tran tq when v(q)=$&half cross=1 td=8.5n > /dev/null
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
