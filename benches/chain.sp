chain: feedback divider chain from the tank, highest frequency divided by 32

* frequency steps, 64 oscillator cycles (two fb periods) each
* The settling time passes the stray fb edge that the divider's state at the operating
* point can give in its first clock cycles (at 2.35 ns at ss_1p14v_125c from a 3.2 GHz
* start). The first fb edge after it only starts the count, so the first step begins 32
* cycles after the settling time. The steps are at most 0.4 GHz apart because the chain's
* delay, counted in oscillator cycles, grows with frequency: a step of df lengthens the fb
* period across it by delay * df, which must stay under the half cycle that the check
* allows (a delay below 1.25 ns). The lowest step lies under the oscillator's band at every
* corner, and the top step is 5.6 GHz, so a figure of 5.6 reads as at least that.
.param f1=3.4e9 f2=3.8e9 f3=4.2e9 f4=4.5e9 f5=4.8e9 f6=5.0e9 f7=5.2e9 f8=5.6e9
.param settle=4n cycles=64
.param pstart={f1*settle} p0={f1*settle+32}
.param t1={(p0+cycles)/f1} t2={t1+cycles/f2} t3={t2+cycles/f3} t4={t3+cycles/f4}
+ t5={t4+cycles/f5} t6={t5+cycles/f6} t7={t6+cycles/f7} t8={t7+cycles/f8}
.csparam f1=f1 f2=f2 f3=f3 f4=f4 f5=f5 f6=f6 f7=f7 f8=f8
.csparam settle=settle cycles=cycles pstart=pstart p0=p0 tstop=t8

vdd vdd 0 {vdd}

* bias
xtie en vdd 0 sg13g2_tiehi
xbias en vbn vbp vb vvar vdd 0 bias_rppd

* tank at 0.4 V peak a node around the centre tap, phase in cycles
vphi phi 0 pwl(0 0 {t1} {p0+cycles} {t2} {p0+2*cycles} {t3} {p0+3*cycles}
+ {t4} {p0+4*cycles} {t5} {p0+5*cycles} {t6} {p0+6*cycles} {t7} {p0+7*cycles}
+ {t8} {p0+8*cycles})
btank_p tank_p 0 v=0.4*sin(2*pi*v(phi))
btank_n tank_n 0 v=-0.4*sin(2*pi*v(phi))

* feedback path as in hohlok_analog
xbuffb tank_p tank_n fbc_p fbc_n vb vdd 0 dco_buffer
xdiv2 fbc_p fbc_n div2_p div2_n vbn vdd 0 cml_div2
xc2c div2_p div2_n clk2g vdd 0 cml_to_cmos
xthold hold vdd 0 sg13g2_tielo
xdiv16 clk2g hold fb fb_b q0 q1 q2 vdd 0 tspc_div16
xtcen cnt_en vdd 0 sg13g2_tiehi
xtclr cnt_clr vdd 0 sg13g2_tielo
xcount clk2g cnt_en cnt_clr cnt0 cnt1 cnt2 cnt3 vdd 0 tspc_count16
cwclk2g clk2g 0 10f

* detector with its reference input tied off
xtref refclk vdd 0 sg13g2_tielo
xsaff refclk fb fb_b decide decide_b vdd 0 bbpd_saff
cwfb fb 0 10f
cwfbb fb_b 0 10f

* The dynamic nodes of the tspc stages have no dc path at ss and -40 C, where the
* operating point then fails; a 1e12 ohm shunt on every node gives them one.
.options rshunt=1e12

.control
set num_threads=1
save v(vdd) v(phi) v(fb)
* A 10 ps step limit gives the same steps as 5 ps at both ss corners, while 20 ps moved
* ss_1p14v_m40c from 5.0 to 4.8 GHz.
tran 2p $&tstop 0 10p

* rising fb crossings after the settling time, interpolated inside the step
let half = v(vdd)[0] / 2
let n = length(time)
let t0 = time[0,n-2]
let t1 = time[1,n-1]
let x0 = v(fb)[0,n-2] - half
let x1 = v(fb)[1,n-1] - half
let ph0 = v(phi)[0,n-2]
let ph1 = v(phi)[1,n-1]
let c = pos(x1) * (1 - pos(x0)) * pos(t0 - settle)
let a = c * (-x0) / (x1 - x0 + 1 - c)
let pc = c * (ph0 + a * (ph1 - ph0))
let k = floor(avg(c) * (vector(n-1) + 1) + 0.5)
let nc = k[n-2]
let pend = v(phi)[n-1]

* oscillator cycles in each fb period, judged in the step where the period ends;
* a missing edge is judged where it was due, 32.5 cycles after the one before, and a
* failure before the first step counts against the first step
let nsteps = 8
let periods = vector(nsteps) * 0
let first_bad = nsteps
let pprev = pstart
let j = 1
while j <= nc + 1
  if j <= nc
    let hit = c * (1 - pos(abs(k - j) - 0.5))
    let pj = mean(hit * pc) * (n - 1)
  else
    let pj = pend
  end
  let span = pj - pprev
  let due = min(pj, pprev + 32.5)
  let step = floor((due - p0) / cycles)
  if step < 0
    let step = 0
  end
  if (j > 1) & (j <= nc)
    if step < nsteps
      let periods[step] = periods[step] + 1
    end
  end
  if j <= nc
    if (j > 1) & (abs(span - 32) ge 0.5)
      let first_bad = min(first_bad, step)
    end
    if (j eq 1) & (span ge 32.5)
      let first_bad = min(first_bad, step)
    end
  else
    if span ge 32.5
      let first_bad = min(first_bad, step)
    end
  end
  let pprev = pj
  let j = j + 1
end

* report each step, then the highest step that holds with every step below it
let freqs = vector(nsteps)
let freqs[0] = f1
let freqs[1] = f2
let freqs[2] = f3
let freqs[3] = f4
let freqs[4] = f5
let freqs[5] = f6
let freqs[6] = f7
let freqs[7] = f8
let s = 0
let thin = 0
while s < nsteps
  let fs = freqs[s] / 1e9
  let ps = periods[s]
  if s < first_bad
    echo "step $&fs GHz: $&ps fb periods of 32 cycles"
    if ps < 2
      let thin = 1
    end
  end
  if s eq first_bad
    echo "step $&fs GHz: not divided by 32"
  end
  if s > first_bad
    echo "step $&fs GHz: above the first failure, not judged"
  end
  let s = s + 1
end
if nc eq 0
  echo "chain: no fb edge after the settling time"
else
  if first_bad eq 0
    echo "chain: not divided by 32 at the lowest step"
  else
    if thin
      echo "chain: a step below the first failure holds fewer than 2 fb periods"
    else
      let f_max_ghz = freqs[first_bad - 1] / 1e9
      echo "f_max_ghz = $&f_max_ghz"
    end
  end
end
.endc
.end
