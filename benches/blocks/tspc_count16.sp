tspc_count16 testbench: gated counts, hold, clear, speed
.param fclk=2e9
.include header.spice
.include spice/tspc_count16.sp

vdut vdd 0 {vdd}
vbench vddb 0 {vdd}

* clock squared from a sine by kit inverters (no source breakpoints); en and clr move near the
* rising clock edges, halfway between the falling edges at which the block samples en
vclk clk_src 0 sin({vdd/2} {vdd/2} {fclk} 0 0 0)
xclk1 clk_b clk_src vddb 0 sg13g2_inv_4
xclk2 clk clk_b vddb 0 sg13g2_inv_4

* en and clr from kit buffers, times in clock periods
* windows of 7, 6 (resumed), 13 and 19 (wraps to 3) falling edges, with clears before the third and the fourth
.param p={1/fclk}
venable en_src 0 pwl(0 0 {20*p} 0 {20*p+20p} {vdd} {27*p} {vdd} {27*p+20p} 0
+ {40*p} 0 {40*p+20p} {vdd} {46*p} {vdd} {46*p+20p} 0
+ {80*p} 0 {80*p+20p} {vdd} {93*p} {vdd} {93*p+20p} 0
+ {110*p} 0 {110*p+20p} {vdd} {129*p} {vdd} {129*p+20p} 0)
vclear clr_src 0 pwl(0 {vdd} {10*p} {vdd} {10*p+20p} 0 {60*p} 0 {60*p+20p} {vdd} {70*p} {vdd} {70*p+20p} 0
+ {100*p} 0 {100*p+20p} {vdd} {105*p} {vdd} {105*p+20p} 0)
xen en en_src vddb 0 sg13g2_buf_1
xclr clr clr_src vddb 0 sg13g2_buf_1

xdut clk en clr q0 q1 q2 q3 vdd 0 tspc_count16

* the logic reads the bits through kit gates
xq0 q0_l q0 vddb 0 sg13g2_inv_1
xq1 q1_l q1 vddb 0 sg13g2_inv_1
xq2 q2_l q2 vddb 0 sg13g2_inv_1
xq3 q3_l q3 vddb 0 sg13g2_inv_1
cw3 q3 0 5f

.control
* state kept across runs sits in shell variables, because each run opens a new plot
set misses = 0
set fmax = 0
set passing = 1
compose when values 30 39 55 75 97 107 135
compose expect values 7 7 13 0 13 0 3

* counts, hold and clear at 2 GHz, then 100 ns gated off
tran 4.93p 170n 0 4.93p
let per = 0.5e-9
let i = 0
while i lt length(when)
  let t = when[i]*per
  meas tran b0 find v(q0) at=$&t >> measures.log
  meas tran b1 find v(q1) at=$&t >> measures.log
  meas tran b2 find v(q2) at=$&t >> measures.log
  meas tran b3 find v(q3) at=$&t >> measures.log
  let count = (b0 gt 0.6) + 2*(b1 gt 0.6) + 4*(b2 gt 0.6) + 8*(b3 gt 0.6)
  let want = expect[i]
  echo "read at $&t s: $&count, expected $&want"
  if count ne want
    let acc = $misses + 1
    set misses = "$&acc"
  end
  let i = i + 1
end
meas tran b0 find v(q0) at=169n >> measures.log
meas tran b1 find v(q1) at=169n >> measures.log
meas tran b2 find v(q2) at=169n >> measures.log
meas tran b3 find v(q3) at=169n >> measures.log
let count = (b0 gt 0.6) + 2*(b1 gt 0.6) + 4*(b2 gt 0.6) + 8*(b3 gt 0.6)
echo "read after 100 ns gated off: $&count, expected 3"
if count ne 3
  let acc = $misses + 1
  set misses = "$&acc"
end
meas tran i_count avg i(vdut) from=55.5n to=64n >> measures.log
meas tran i_gated avg i(vdut) from=70n to=170n >> measures.log
let count_ua = -i_count*1e6
let gated_ua = -i_gated*1e6
echo "count_errors = $misses"
echo "i_counting_ua = $&count_ua"
echo "i_gated_ua = $&gated_ua"

* speed: the same sequence at rising clock frequency
if $misses eq 0
  set fmax = 2e9
else
  set passing = 0
end
foreach f 2.6e9 3e9 3.5e9 4e9 4.5e9 5e9 5.5e9 6e9 6.5e9 7e9
  if $passing gt 0
    alterparam fclk = $f
    reset
    let tstop = 140/$f
    tran 1.93p $&tstop 0 1.93p
    let per = 1/$f
    let wrong = 0
    let i = 0
    while i lt length(when)
      let t = when[i]*per
      meas tran b0 find v(q0) at=$&t >> measures.log
      meas tran b1 find v(q1) at=$&t >> measures.log
      meas tran b2 find v(q2) at=$&t >> measures.log
      meas tran b3 find v(q3) at=$&t >> measures.log
      let count = (b0 gt 0.6) + 2*(b1 gt 0.6) + 4*(b2 gt 0.6) + 8*(b3 gt 0.6)
      if count ne expect[i]
        let wrong = wrong + 1
      end
      let i = i + 1
    end
    echo "clock $f Hz: $&wrong wrong reads"
    if wrong eq 0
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
