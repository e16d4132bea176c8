postdiv switching between ratios: /1 and /4, back to back, and short select pulses

* The tank swings 0.531 to 0.625 V peak a side at the preset code over the five corners
* (a run by hand on 4b10db8 of the extracted core with its wiring estimate, bias_rppd and
* both buffers). The smallest, at ff_1p14v_125c, drives every corner. At ss_1p14v_m40c the
* corner's own 0.623 V moved min_phase_ps by only 0.2 ps.
.param fin=4e9 vtank=0.53

vdd vdd 0 {vdd}
vdut vdut 0 {vdd}

* bias
xtie en vdd 0 sg13g2_tiehi
xbias en vbn vbp vb vvar vdd 0 bias_rppd

* tank around the coil's grounded centre tap, into the output buffer
vtank_p tank_p 0 sin(0 {vtank} {fin})
vtank_n tank_n 0 sin(0 {-vtank} {fin})
xbufout tank_p tank_n in_p in_n vb vdd 0 dco_buffer

* register bits through kit buffers
* /1 to /4 and back three times, each edge at another point of the 1 ns cycle of c4;
* then /2, /4 and /1 0.9 ns apart; then /2 pulses of 1.0, 0.8, 1.2 and 0.9 ns, each
* reaching the flops 0.1 to 0.25 ns after a sampling edge (clk4 rises 0.57 to 0.73 ns
* past each whole nanosecond at the five corners), so only a pulse that lasts to the
* next edge is taken
vs0 s0 0 pwl(0 0 26.35n 0 26.4n {vdd} 27.25n {vdd} 27.3n 0
+ 31.72n 0 31.77n {vdd} 32.72n {vdd} 32.77n 0 35.72n 0 35.77n {vdd} 36.52n {vdd} 36.57n 0
+ 39.72n 0 39.77n {vdd} 40.92n {vdd} 40.97n 0 43.72n 0 43.77n {vdd} 44.62n {vdd} 44.67n 0)
vs1 s1 0 pwl(0 0 5.13n 0 5.18n {vdd} 8.72n {vdd} 8.77n 0 12.37n 0 12.42n {vdd} 15.96n {vdd} 16.01n 0
+ 19.6n 0 19.65n {vdd} 23.24n {vdd} 23.29n 0 27.25n 0 27.3n {vdd} 28.15n {vdd} 28.2n 0)
xb0 sel0 s0 vdd 0 sg13g2_buf_1
xb1 sel1 s1 vdd 0 sg13g2_buf_1

xdut in_p in_n sel0 sel1 out_p out_n vbn vdut 0 postdiv

* real next stage into the standard output load
xdrv out_p out_n clk_out_p clk_out_n vbn vdd 0 out_driver
xload clk_out_p clk_out_n vbn vdd 0 out_driver_load

* standard output load, copied from benches/blocks/out_driver.sp
* 50 fF of wiring a side and the cml-to-cmos receiver's w=4u l=0.13u input pair
.subckt out_driver_load p n vbn vdd vss
cwire1 p vss 50f
cwire2 n vss 50f
xrx1 rx_n p rx_tail vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrx2 rx_p n rx_tail vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrxtail rx_tail vbn vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=4
xrxload1 vdd rx_p vss rppd w=1u l=3.5u b=0
xrxload2 vdd rx_n vss rppd w=1u l=3.5u b=0
.ends

* KLU: the same supply current in 4.5 % less time (8 ns at tt)
.options klu

* the noiseless dividers need a nudge out of their balanced start
.ic v(xdut.c2_p)=1.2 v(xdut.c2_n)=0.8 v(xdut.c4_p)=1.2 v(xdut.c4_n)=0.8

.control
set num_threads=1
* 4 ps steps, 62 a cycle at 4 GHz: every phase within 0.03 ps of a run at 2 ps (tt), at half the CPU
tran 1p 50.5n 0 4p
let isup = -i(vdut)
linearize v(out_p) v(out_n) v(clk_out_p) v(clk_out_n) isup
let n = length(time)
let t0 = time[0,n-2]
let t1 = time[1,n-1]
let settled = pos(time - 4n)
let idd_ma = mean(isup * settled) / mean(settled) * 1e3

* output crossings after start-up, with the time interpolated inside the step
foreach stage 1 2
  if $stage eq 1
    let vd = v(out_p) - v(out_n)
  else
    let vd = v(clk_out_p) - v(clk_out_n)
  end
  let w = vd * settled
  let x0 = w[0,n-2]
  let x1 = w[1,n-1]
  let c = pos(-x0 * x1)
  let tc = c * (t0 + x0 * (t1 - t0) / (x0 - x1 + 1 - c))
  let k = floor(avg(c) * (vector(n-1) + 1) + 0.5)
  let nc = k[n-2]
  let crossing = vector(nc + 1)
  let j = 1
  while j <= nc
    let crossing[j] = mean(c * (1 - pos(abs(k - j) - 0.5)) * tc) * (n - 1)
    let j = j + 1
  end
  if $stage eq 1
    let mux_crossing = crossing
    let mux_count = nc
  end

* /1 and /4 alternating, up to 1.5 ns after the last change of that case
* A switch turns a run of short phases into long ones or back, so six switches
* must be seen before the figure is printed.
  let minph = 1
  let short = 1
  let switches = 0
  let j = 2
  while j <= nc
    if crossing[j] < 27.85n
      let ph = crossing[j] - crossing[j-1]
      if ph < minph
        let minph = ph
      end
      let isshort = 1 - pos(ph - 200p)
      if isshort ne short
        let switches = switches + 1
        let short = isshort
      end
    end
    let j = j + 1
  end
  let phase_ps = minph * 1e12
  if $stage eq 1
    if switches ne 6
      echo "postdiv: expected 6 ratio switches at the postdiv output, saw $&switches"
    else
      echo "min_phase_ps = $&phase_ps"
    end
  else
    if switches ne 6
      echo "postdiv: expected 6 ratio switches at the out_driver output, saw $&switches"
    else
      echo "min_phase_out_ps = $&phase_ps"
    end
  end
end

* back-to-back changes and select pulses, postdiv output
* Each window starts 1.5 ns after the last change before it, ahead of the output's
* response, and must end with six phases at 4 GHz. /2 counts as reached with a whole
* period of 200 to 300 ps phases, /4 with one phase of 400 to 600 ps, the most that
* a one-cycle request gives. No switch between /1 and /4 alone makes either.
let lower = vector(5)
let upper = vector(5)
let width = vector(5)
compose lower values 27.85n 33.22n 37.22n 41.22n 45.22n
compose upper values 33.22n 37.22n 41.22n 45.22n 50.5n
compose width values 0 1.0n 0.8n 1.2n 0.9n
let complete = 1
let b2b_div2 = 0
let b2b_div4 = 0
let b2b_min = 1
let pulse_min = 1
let taken_min = 1
let dropped_max = 0
let case = 0
while case < 5
  let count = 0
  let minph = 1
  let previous = 0
  let div2 = 0
  let div4 = 0
  let fast = 0
  let j = 2
  while j <= mux_count
    if mux_crossing[j-1] >= lower[case]
      if mux_crossing[j] <= upper[case]
        let ph = mux_crossing[j] - mux_crossing[j-1]
        let count = count + 1
        if ph < minph
          let minph = ph
        end
        if ph > 200p
          if ph < 300p
            if previous > 200p
              if previous < 300p
                let div2 = 1
              end
            end
          end
        end
        if ph > 400p
          if ph < 600p
            let div4 = 1
          end
        end
        if ph < 190p
          let fast = fast + 1
        else
          let fast = 0
        end
        let previous = ph
      end
    end
    let j = j + 1
  end
  if count < 8
    let complete = 0
  end
  if fast < 6
    let complete = 0
  end
  if case eq 0
    let b2b_min = minph
    let b2b_div2 = div2
    let b2b_div4 = div4
  else
    if minph < pulse_min
      let pulse_min = minph
    end
    if div2 eq 1
      if width[case] < taken_min
        let taken_min = width[case]
      end
    else
      if width[case] > dropped_max
        let dropped_max = width[case]
      end
    end
  end
  let case = case + 1
end

if complete eq 0
  echo "postdiv: an output window of the back-to-back or pulse cases missed its edges or did not return to 4 GHz"
else
  let b2b_min_phase_ps = b2b_min * 1e12
  let pulse_min_phase_ps = pulse_min * 1e12
  echo "b2b_min_phase_ps = $&b2b_min_phase_ps"
  echo "b2b_div2_reached = $&b2b_div2"
  echo "b2b_div4_reached = $&b2b_div4"
  echo "pulse_min_phase_ps = $&pulse_min_phase_ps"
  if taken_min < 1
    let select_pulse_taken_min_ns = taken_min * 1e9
    echo "select_pulse_taken_min_ns = $&select_pulse_taken_min_ns"
  else
    echo "postdiv: no select pulse was taken"
  end
  if dropped_max > 0
    let select_pulse_dropped_max_ns = dropped_max * 1e9
    echo "select_pulse_dropped_max_ns = $&select_pulse_dropped_max_ns"
  end
end

echo "idd_ma = $&idd_ma"
.endc
.end
