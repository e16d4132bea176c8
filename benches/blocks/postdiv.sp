postdiv output at each ratio
.include header.spice
.include spice/postdiv.sp
.include spice/bias_rppd.sp
.include spice/out_driver.sp
.include spice/dco_buffer.sp

.param fin=4e9 vtank=0.6

vdd vdd 0 {vdd}
vdut vdut 0 {vdd}

* mirror bias
xtie en vdd 0 sg13g2_tiehi
xbias en vbn vbp vb vvar vdd 0 bias_rppd

* tank at the oscillator's amplitude at tt_1p20v_25c (dco_core bench), about its grounded
* centre tap, into the output dco_buffer
vtank_p tank_p 0 sin(0 {vtank} {fin} 0 0 0)
vtank_n tank_n 0 sin(0 {vtank} {fin} 0 0 180)
xbuf tank_p tank_n in_p in_n vb vdd 0 dco_buffer

* register bits through kit buffers: 00, 01 at 12 ns, 10 at 22.5 ns through 1 ns of 00, 11 at 32 ns
vs0 s0 0 pwl(0 0 12n 0 12.05n {vdd} 21.5n {vdd} 21.55n 0 32n 0 32.05n {vdd})
vs1 s1 0 pwl(0 0 22.5n 0 22.55n {vdd})
xb0 sel0 s0 vdd 0 sg13g2_buf_2
xb1 sel1 s1 vdd 0 sg13g2_buf_2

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
tran 1p 40n 0 2p
linearize v(out_p) v(out_n) i(vdut)
let n = length(time)
let vd = v(out_p) - v(out_n)
let t0 = time[0,n-2]
let t1 = time[1,n-1]
let index = vector(n-1) + 1

* each code is measured once the output and both path enables have settled
foreach code 1 2 3 4
  if $code eq 1
    set name = div1
    let lower = 5n
    let upper = 11.5n
  end
  if $code eq 2
    set name = div2
    let lower = 17n
    let upper = 23n
  end
  if $code eq 3
    set name = div4
    let lower = 28.5n
    let upper = 34n
  end
  if $code eq 4
    set name = sel11
    let lower = 35.5n
    let upper = 40n
  end
  let inside = pos(time - lower) * pos(upper - time)
  let span = mean(inside) * n

* frequency over whole 1 ns patterns of crossings in the window
  let w = vd * inside
  let x0 = w[0,n-2]
  let x1 = w[1,n-1]
  let c = pos(-x0 * x1)
  let tc = c * (t0 + x0 * (t1 - t0) / (x0 - x1 + 1 - c))
  let k = floor(avg(c) * index + 0.5)
  let nc = 1 + 8 * floor((k[n-2] - 1) / 8)
  let first = mean(c * (1 - pos(abs(k - 1) - 0.5)) * tc) * (n - 1)
  let last = mean(c * (1 - pos(abs(k - nc) - 0.5)) * tc) * (n - 1)
  let fghz = (nc - 1) / (2 * (last - first)) / 1e9
  let swing = (vecmax(w) - vecmin(w)) * 1e3
  let idd = -mean(i(vdut) * inside) * n / span * 1e3
  echo "f_{$name}_ghz = $&fghz"
  echo "swing_{$name}_mv = $&swing"
  echo "idd_{$name}_ma = $&idd"
end

* shortest phase over the whole run, every code change included
let w = vd * pos(time - 4n)
let x0 = w[0,n-2]
let x1 = w[1,n-1]
let c = pos(-x0 * x1)
let tc = c * (t0 + x0 * (t1 - t0) / (x0 - x1 + 1 - c))
let k = floor(avg(c) * index + 0.5)
let nc = k[n-2]
let j = 1
let minph = 1
let tprev = 0
while j <= nc
  let tj = mean(c * (1 - pos(abs(k - j) - 0.5)) * tc) * (n - 1)
  if j > 1
    if tj - tprev < minph
      let minph = tj - tprev
    end
  end
  let tprev = tj
  let j = j + 1
end
let min_phase_all_ps = minph * 1e12
echo "min_phase_all_ps = $&min_phase_all_ps"
.endc
.end
