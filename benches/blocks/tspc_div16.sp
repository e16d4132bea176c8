tspc_div16 testbench: division, speed, realignment after hold, output skew
.param fclk=2e9 vtank=0.6 tph=0 fref=125e6 free=0
.include header.spice
.include spice/bias_rppd.sp
.include spice/dco_buffer.sp
.include spice/cml_div2.sp
.include spice/cml_to_cmos.sp
.include spice/tspc_div16.sp
.include spice/tspc_count16.sp
.include spice/bbpd_saff.sp

vdut vdd 0 {vdd}
vbench vddb 0 {vdd}

* bias
xtie en vddb 0 sg13g2_tiehi
xbias en vbn vbp vb vvar vddb 0 bias_rppd

* tank at twice the clock, at the oscillator's amplitude at tt_1p20v_25c (dco_core bench),
* about its grounded centre tap
vtank_p tank_p 0 sin(0 {vtank} {2*fclk} 0 0 0)
vtank_n tank_n 0 sin(0 {vtank} {2*fclk} 0 0 180)

* clock from the feedback path as in hohlok_analog, the prescaler gated off as in lock
xbuffb tank_p tank_n fbc_p fbc_n vb vddb 0 dco_buffer
xdiv2 fbc_p fbc_n div2_p div2_n vbn vddb 0 cml_div2
xc2c div2_p div2_n clk vddb 0 cml_to_cmos
xcount clk 0 0 c0 c1 c2 c3 vddb 0 tspc_count16
cwclk clk 0 10f

* the divider's latches start balanced, and a nudge fixes the phase that they divide in from
* the first tank cycle
.ic v(xdiv2.mid_p)=1.0 v(xdiv2.mid_n)=0.8

* reference squared from a sine and moved by tph against the clock; sines keep the
* solver free of source breakpoints, which stalled it here
vref ref_src 0 sin({vdd/2} {vdd/2} {fref} 0 0 {-360*fref*(tph+2n)})
xref1 ref_1 ref_src vddb 0 sg13g2_inv_1
xref2 ref_2 ref_1 vddb 0 sg13g2_inv_1
xref3 ref_b ref_2 vddb 0 sg13g2_inv_2
xref4 ref ref_b vddb 0 sg13g2_inv_2
vreq req_src 0 pwl(0 {vdd} {9n+tph} {vdd} {9.1n+tph} 0)
* free=1 keeps hold low for the speed runs
vfree run 0 {vdd*(1-free)}
xreq req req_src run vddb 0 sg13g2_and2_1
xflop hold hold_n ref req vddb vddb 0 sg13g2_dfrbp_1

xdut clk hold fb fb_b q0 q1 q2 vdd 0 tspc_div16

* loads: the detector on the reference and its wiring, the fb-domain clock pin, probes on the
* stage outputs
xsaff ref fb fb_b decide decide_b vddb 0 bbpd_saff
cwfb fb 0 10f
cwfbb fb_b 0 10f
xfbclk fbq fbq_n fb fbq_n vddb vddb 0 sg13g2_dfrbp_1
xq0 q0_l q0 vddb 0 sg13g2_inv_1
xq1 q1_l q1 vddb 0 sg13g2_inv_1
xq2 q2_l q2 vddb 0 sg13g2_inv_1

* The dynamic nodes of the tspc stages have no dc path at ss and -40 C, where the
* operating point then fails; a 1e12 ohm shunt on every node gives them one.
.options rshunt=1e12

.control
* state kept across runs sits in shell variables, because each run opens a new plot
set worst = 0
set lowest = 1
set highest = -1
set edges_low = 100
set edges_high = 0
set skew = 0
set fmax = 0
set passing = 1

* realignment at eight phases of the clock against the reference
foreach ph 0 62.5e-12 125e-12 187.5e-12 250e-12 312.5e-12 375e-12 437.5e-12
  alterparam tph = $ph
  reset
  tran 1.93p 21.7n 0 1.93p
  meas tran t_rel when v(ref)=0.6 rise=2 >> measures.log
  meas tran t_next when v(ref)=0.6 rise=3 >> measures.log
  meas tran t_hold when v(hold)=0.6 fall=1 td=5n >> measures.log
  meas tran t_fb when v(fb)=0.6 rise=1 td=t_hold >> measures.log
  let offset = t_fb - t_next
  let lag = t_hold - t_rel

  * clock edges from hold falling to the fb edge
  let s = v(clk) gt 0.6
  let inside = (time gt t_hold) * (time lt t_fb)
  let len = length(s)
  let rising = s[1,len-1] * (1 - s[0,len-2]) * inside[1,len-1]
  let nclk = floor(mean(rising) * (len - 1) + 0.5)
  echo "phase $ph s: hold falls $&lag s after the reference edge, fb $&offset s from the next one, $&nclk clk rising edges"

  * fb against fb_b at both edges
  meas tran fb_fall when v(fb)=0.6 fall=1 td=t_hold >> measures.log
  meas tran fbb_rise when v(fb_b)=0.6 rise=1 td=t_hold >> measures.log
  meas tran fbb_fall when v(fb_b)=0.6 fall=1 td=t_hold >> measures.log
  let skew_run = max(abs(t_fb - fbb_fall), abs(fb_fall - fbb_rise))

  let acc = max(abs(offset), $worst)
  set worst = "$&acc"
  let acc = min(offset, $lowest)
  set lowest = "$&acc"
  let acc = max(offset, $highest)
  set highest = "$&acc"
  let acc = min(nclk, $edges_low)
  set edges_low = "$&acc"
  let acc = max(nclk, $edges_high)
  set edges_high = "$&acc"
  let acc = max(skew_run, $skew)
  set skew = "$&acc"
end
let realign = $worst*1e12
let realign_min = $lowest*1e12
let realign_max = $highest*1e12
let skew_ps = $skew*1e12
echo "realign_ps = $&realign"
echo "realign_min_ps = $&realign_min"
echo "realign_max_ps = $&realign_max"
echo "release_edges_min = $edges_low"
echo "release_edges_max = $edges_high"
echo "skew_ps = $&skew_ps"

* division and speed with hold low: 48 clock periods and 96 tank periods between the second
* and the fifth fb edge after 4 ns, by when the chain has passed its start-up edges
* The divider runs on from its state at the operating point, so the first fb period after
* 4 ns can be short (10 clock periods at 3 GHz) and only starts the count.
alterparam tph = 0
alterparam free = 1
foreach f 2e9 2.6e9 3e9 3.5e9 4e9 4.5e9 5e9 5.5e9 6e9 6.5e9 7e9
  if $passing gt 0
    alterparam fclk = $f
    reset
    let tstop = 4e-9 + 86/$f
    tran 1.93p $&tstop 0 1.93p
    let s = v(fb) gt 0.6
    let len = length(s)
    let late = time gt 4e-9
    let rising = s[1,len-1] * (1 - s[0,len-2]) * late[1,len-1]
    let nfb = floor(mean(rising) * (len - 1) + 0.5)
    let nclk = 0
    let ntank = 0
    if nfb ge 5
      meas tran fb1 when v(fb)=0.6 rise=2 td=4n >> measures.log
      meas tran fb4 when v(fb)=0.6 rise=5 td=4n >> measures.log
      let c = v(clk) gt 0.6
      let inside = (time gt fb1) * (time le fb4)
      let crising = c[1,len-1] * (1 - c[0,len-2]) * inside[1,len-1]
      let nclk = floor(mean(crising) * (len - 1) + 0.5)
      let k = v(tank_p) gt 0
      let krising = k[1,len-1] * (1 - k[0,len-2]) * inside[1,len-1]
      let ntank = floor(mean(krising) * (len - 1) + 0.5)
      if $f eq 2e9
        meas tran i_run avg i(vdut) from=fb1 to=fb4 >> measures.log
        let i_ua = -i_run*1e6
        echo "i_ua = $&i_ua"
      end
    end
    echo "clock $f Hz: $&nclk clock edges and $&ntank tank edges over three fb periods"
    if (nclk eq 48) & (ntank eq 96)
      set fmax = $f
    else
      set passing = 0
    end
  end
end
let fmax_ghz = $fmax/1e9
echo "fmax_ghz = $&fmax_ghz"
.endc
.end
