postdiv switching between /1 and /4

.param fin=4e9 vcm=0.8 vamp=0.15

vdd vdd 0 {vdd}
vdut vdut 0 {vdd}

* mirror bias
xtie en vdd 0 sg13g2_tiehi
xbias en vbn vbp vb vvar vdd 0 bias_rppd

* dco_buffer output: 0.3 V peak to peak on each side through its output resistance
vip sp 0 sin({vcm} {vamp} {fin})
vin sn 0 sin({vcm} {-vamp} {fin})
xrs1 sp in_p 0 rppd w=2u l=1.2u b=0
xrs2 sn in_n 0 rppd w=2u l=1.2u b=0

* register bits through kit buffers, /1 to /4 and back three times
* the edges sit at different points of the 1 ns cycle of c4
vs0 s0 0 0
vs1 s1 0 pwl(0 0 8.13n 0 8.18n {vdd} 14.52n {vdd} 14.57n 0 20.77n 0 20.82n {vdd} 26.96n {vdd} 27.01n 0 33.40n 0 33.45n {vdd} 39.64n {vdd} 39.69n 0)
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

* the noiseless dividers need a nudge out of their balanced start
.ic v(xdut.c2_p)=1.2 v(xdut.c2_n)=0.8 v(xdut.c4_p)=1.2 v(xdut.c4_n)=0.8

.control
set num_threads=1
tran 1p 46n 0 2p
let isup = -i(vdut)
linearize v(out_p) v(out_n) v(clk_out_p) v(clk_out_n) isup
let n = length(time)
let t0 = time[0,n-2]
let t1 = time[1,n-1]
let settled = pos(time - 4n)
let idd_ma = mean(isup * settled) / mean(settled) * 1e3

* postdiv output, then the out_driver output
foreach stage 1 2
  if $stage eq 1
    set where = postdiv
    let vd = v(out_p) - v(out_n)
  else
    set where = out_driver
    let vd = v(clk_out_p) - v(clk_out_n)
  end

* crossings after start-up, with the time interpolated inside the step
  let w = vd * settled
  let x0 = w[0,n-2]
  let x1 = w[1,n-1]
  let c = pos(-x0 * x1)
  let tc = c * (t0 + x0 * (t1 - t0) / (x0 - x1 + 1 - c))
  let k = floor(avg(c) * (vector(n-1) + 1) + 0.5)
  let nc = k[n-2]

* phases between crossings
* A switch turns a run of short phases into long ones or back, so six switches
* must be seen before the figure is printed.
  let tprev = 0
  let j = 1
  let minph = 1
  let short = 1
  let switches = 0
  while j <= nc
    let hit = c * (1 - pos(abs(k - j) - 0.5))
    let tj = mean(hit * tc) * (n - 1)
    if j > 1
      let ph = tj - tprev
      if ph < minph
        let minph = ph
      end
      let isshort = 1 - pos(ph - 200p)
      if isshort ne short
        let switches = switches + 1
        let short = isshort
      end
    end
    let tprev = tj
    let j = j + 1
  end

  let phase_ps = minph * 1e12
  if switches ne 6
    echo "postdiv: expected 6 ratio switches at the $where output, saw $&switches"
  else
    if $stage eq 1
      echo "min_phase_ps = $&phase_ps"
    else
      echo "min_phase_out_ps = $&phase_ps"
    end
  end
end

echo "idd_ma = $&idd_ma"
.endc
.end
