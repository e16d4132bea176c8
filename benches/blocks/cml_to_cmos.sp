cml_to_cmos testbench: duty cycle, delay and current at 2 GHz from cml_div2
.param fin=4e9 vtank=0.6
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
xtie en vddb 0 sg13g2_tiehi
xbias en vbn vbp vb vvar vddb 0 bias_rppd

* tank at the oscillator's amplitude at tt_1p20v_25c (dco_core bench), about its grounded centre tap
vtank_p tank_p 0 sin(0 {vtank} {fin} 0 0 0)
vtank_n tank_n 0 sin(0 {vtank} {fin} 0 0 180)

* feedback path as in hohlok_analog
xbuffb tank_p tank_n fbc_p fbc_n vb vddb 0 dco_buffer
xdiv fbc_p fbc_n div_p div_n vbn vddb 0 cml_div2

xdut div_p div_n clk vdd 0 cml_to_cmos

* loads: both tspc blocks, the divider running and the prescaler gated off as in lock
xdiv16 clk 0 fb fb_b q0 q1 q2 vddb 0 tspc_div16
xcount clk 0 0 c0 c1 c2 c3 vddb 0 tspc_count16
cwclk clk 0 10f

* the divider's latches start balanced, and a nudge fixes the phase that they divide in from
* the first tank cycle
.ic v(xdiv.mid_p)=1.0 v(xdiv.mid_n)=0.8

* The dynamic nodes of the tspc stages have no dc path at ss and -40 C, where the
* operating point then fails; a 1e12 ohm shunt on every node gives them one.
.options rshunt=1e12

.control
tran 1.93p 14n 0 1.93p
meas tran t_rise when v(clk)=0.6 rise=1 td=10n >> measures.log
meas tran t_fall when v(clk)=0.6 fall=1 td=t_rise >> measures.log
meas tran t_next when v(clk)=0.6 rise=1 td=t_fall >> measures.log
meas tran t_in when v(div_p)=v(div_n) rise=1 td=9.5n >> measures.log
let period = t_next - t_rise
let duty_pct = 100*(t_fall - t_rise)/period
let delay = t_rise - t_in
let delay_ps = 1e12*(delay - period*floor(delay/period))
let period_ps = period*1e12
echo "period_ps = $&period_ps"
echo "duty_pct = $&duty_pct"
echo "delay_ps = $&delay_ps"
meas tran t10r when v(clk)=0.12 rise=1 td=10n >> measures.log
meas tran t90r when v(clk)=1.08 rise=1 td=t10r >> measures.log
meas tran t90f when v(clk)=1.08 fall=1 td=10n >> measures.log
meas tran t10f when v(clk)=0.12 fall=1 td=t90f >> measures.log
let rise_ps = 1e12*(t90r - t10r)
let fall_ps = 1e12*(t10f - t90f)
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
meas tran i_dut avg i(vdut) from=t_rise to=t_next >> measures.log
let i_ua = -i_dut*1e6
echo "i_ua = $&i_ua"
.endc
.end
