cml_to_cmos testbench: duty cycle, delay and current at 2 GHz from cml_div2
.param fin=4e9 vcm=0.8 vamp=0.15
.include header.spice
.include spice/cml_div2.sp
.include spice/cml_to_cmos.sp
.include spice/tspc_div16.sp
.include spice/tspc_count16.sp

vdut vdd 0 {vdd}
vbench vddb 0 {vdd}

* bias stand-in until bias_rppd exists: ideal 100 uA into one diode-connected unit
ibias vddb vbn dc 100u
xmbias vbn vbn 0 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* dco_buffer output as in the cml_div2 testbench, 2 mV of offset starts the divider
vinp src_p 0 sin({vcm+2m} {vamp} {fin} 0 0 0)
vinn src_n 0 sin({vcm} {vamp} {fin} 0 0 180)
rsrcp src_p in_p 150
rsrcn src_n in_n 150
xdiv in_p in_n div_p div_n vbn vddb 0 cml_div2

xdut div_p div_n clk vdd 0 cml_to_cmos

* loads: both tspc blocks, the divider running and the prescaler gated off as in lock
xdiv16 clk 0 fb fb_b q0 q1 q2 vddb 0 tspc_div16
xcount clk 0 0 c0 c1 c2 c3 vddb 0 tspc_count16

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
