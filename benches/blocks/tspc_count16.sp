tspc_count16 testbench: gated counts, hold, clear, speed
.param fclk=2e9 vtank=0.6 tzero=0
.include header.spice
.include spice/bias_rppd.sp
.include spice/dco_buffer.sp
.include spice/cml_div2.sp
.include spice/cml_to_cmos.sp
.include spice/tspc_div16.sp
.include spice/tspc_count16.sp

vdut vdd 0 {vdd}
vbench vddb 0 {vdd}

* bias
xtie en_bias vddb 0 sg13g2_tiehi
xbias en_bias vbn vbp vb vvar vddb 0 bias_rppd

* tank at twice the clock, at the oscillator's amplitude at tt_1p20v_25c (dco_core bench),
* about its grounded centre tap
vtank_p tank_p 0 sin(0 {vtank} {2*fclk} 0 0 0)
vtank_n tank_n 0 sin(0 {vtank} {2*fclk} 0 0 180)

* clock from the feedback path as in hohlok_analog, the divider running
xbuffb tank_p tank_n fbc_p fbc_n vb vddb 0 dco_buffer
xdiv2 fbc_p fbc_n div2_p div2_n vbn vddb 0 cml_div2
xc2c div2_p div2_n clk vddb 0 cml_to_cmos
xdiv16 clk 0 fb fb_b f0 f1 f2 vddb 0 tspc_div16
cwclk clk 0 10f

* the divider's latches start balanced, and a nudge fixes the phase that they divide in, so
* that the calibration runs and the measured runs see the same clock edges
.ic v(xdiv2.mid_p)=1.0 v(xdiv2.mid_n)=0.8

* en and clr from kit buffers, times in clock periods from tzero, which the control section
* sets so that they reach the block on rising clock edges, halfway between the falling edges
* at which it samples en
* windows of 7, 6 (resumed), 13 and 19 (wraps to 3) falling edges, with clears before the third and the fourth
.param p={1/fclk}
venable en_src 0 pwl(0 0 {tzero+20*p} 0 {tzero+20*p+20p} {vdd} {tzero+27*p} {vdd} {tzero+27*p+20p} 0
+ {tzero+40*p} 0 {tzero+40*p+20p} {vdd} {tzero+46*p} {vdd} {tzero+46*p+20p} 0
+ {tzero+80*p} 0 {tzero+80*p+20p} {vdd} {tzero+93*p} {vdd} {tzero+93*p+20p} 0
+ {tzero+110*p} 0 {tzero+110*p+20p} {vdd} {tzero+129*p} {vdd} {tzero+129*p+20p} 0)
vclear clr_src 0 pwl(0 {vdd} {tzero+10*p} {vdd} {tzero+10*p+20p} 0 {tzero+60*p} 0
+ {tzero+60*p+20p} {vdd} {tzero+70*p} {vdd} {tzero+70*p+20p} 0
+ {tzero+100*p} 0 {tzero+100*p+20p} {vdd} {tzero+105*p} {vdd} {tzero+105*p+20p} 0)
xen en en_src vddb 0 sg13g2_buf_1
xclr clr clr_src vddb 0 sg13g2_buf_1

* clock pin current, for the load that the gated-off counter puts on clk
vclkpin clk clk_dut 0
xdut clk_dut en clr q0 q1 q2 q3 vdd 0 tspc_count16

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

* the clock's phase against the tank is set by the chain, so a short run at each frequency
* with tzero at 0 finds the first rising clock edge after 4 ns, by when the chain has passed
* its start-up edges, and the buffer's delay on the first clr edge
* counts, hold and clear at 2 GHz, then 100 ns gated off
tran 4.93p 6n 0 4.93p
let half = v(vddb)[0]/2
meas tran first_edge when v(clk)=$&half rise=1 td=4n >> measures.log
meas tran clr_edge when v(clr)=$&half fall=1 >> measures.log
let zero = first_edge - (clr_edge - 10*0.5e-9)
set zero = "$&zero"
alterparam tzero = $zero
reset
let tstop = $zero + 170e-9
tran 4.93p $&tstop 0 4.93p
let per = 0.5e-9
let i = 0
while i lt length(when)
  let t = $zero + when[i]*per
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
let t = $zero + 169e-9
meas tran b0 find v(q0) at=$&t >> measures.log
meas tran b1 find v(q1) at=$&t >> measures.log
meas tran b2 find v(q2) at=$&t >> measures.log
meas tran b3 find v(q3) at=$&t >> measures.log
let count = (b0 gt 0.6) + 2*(b1 gt 0.6) + 4*(b2 gt 0.6) + 8*(b3 gt 0.6)
echo "read after 100 ns gated off: $&count, expected 3"
if count ne 3
  let acc = $misses + 1
  set misses = "$&acc"
end
let from = $zero + 55.5e-9
let to = $zero + 64e-9
meas tran i_count avg i(vdut) from=$&from to=$&to >> measures.log
let from = $zero + 70e-9
let to = $zero + 170e-9
meas tran i_gated avg i(vdut) from=$&from to=$&to >> measures.log
* charge into the clock pins over one rising clock edge while gated off
let half = v(vddb)[0]/2
meas tran edge_start when v(clk)=0.05 rise=1 td=$&from >> measures.log
meas tran edge_end when v(clk)=$&half rise=1 td=$&from >> measures.log
let edge_end = edge_end + 0.15e-9
meas tran q_edge integ i(vclkpin) from=$&edge_start to=$&edge_end >> measures.log
let clk_load_gated_ff = q_edge / v(vddb)[0] * 1e15
echo "clk_load_gated_ff = $&clk_load_gated_ff"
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
    alterparam tzero = 0
    reset
    tran 1.93p 6n 0 1.93p
    let half = v(vddb)[0]/2
    let c = v(clk) gt half
    let len = length(c)
    let late = time gt 4e-9
    let nrise = floor(mean(c[1,len-1] * (1 - c[0,len-2]) * late[1,len-1]) * (len - 1) + 0.5)
    let wrong = 1
    if nrise gt 0
      meas tran first_edge when v(clk)=$&half rise=1 td=4n >> measures.log
      meas tran clr_edge when v(clr)=$&half fall=1 >> measures.log
      let zero = first_edge - (clr_edge - 10/$f)
      set zero = "$&zero"
      alterparam tzero = $zero
      reset
      let tstop = $zero + 140/$f
      tran 1.93p $&tstop 0 1.93p
      let per = 1/$f
      let wrong = 0
      let i = 0
      while i lt length(when)
        let t = $zero + when[i]*per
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
    else
      echo "clock $f Hz: no clock edge after 4 ns"
    end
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
