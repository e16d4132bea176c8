smoke loop: behavioural bang-bang loop around the cosimulated loop filter

* The loop filter runs in Icarus through d_cosim, compiled from rtl/loop_cosim.sv
* into the run folder by benches/smoke/smoke_build.sh. Preset and kick enter as
* constant digital inputs, one source and adc_bridge a bit, computed from the
* parameters below. The header is included after the defaults, so --param of
* scripts/ngrun.py overrides them. Plusargs in sim_args also reach the Verilog,
* but they are fixed strings of the model line and would need code in the wrapper.
*
* A process can load only one VVP simulation, so both starts share this run.
* After the acquisition start and 105 cycles the reference switches to a copy
* shifted by restart_ps, and start_tracking restarts the filter with zero kick
* from the code of the average frequency.

.param f_nominal = 4e9
.param fine_step = 250e3
.param prop_step = 1e6
.param offset_mhz = 1.0
.param start_ps = 48
.param restart_ps = -48
.param preset = 64
.param kick = 8
.param gate_delay = 1e-12
.param cosim_delay = 10e-12
.param bridge_edge = 10e-12

.include header.spice

* fine 64 with the proportional varactor half on gives the nominal frequency
.param f0 = {f_nominal + 64 * fine_step + prop_step / 2}
.param restart_preset = {floor(64 + offset_mhz * 1e6 / fine_step + 0.5)}
.func bit(value, n) {floor(value / 2**n) - 2 * floor(value / 2**(n + 1))}

* timing of the two starts
* The retime flop starts low, so the oscillator runs 0.5 MHz plus the offset
* fast until the start. The feedback edge met by the start edge is the second.
.param period = 8e-9
.param f_before = {f_nominal + prop_step / 2 + offset_mhz * 1e6}
.param t_fb1 = {32.5 / f_before + gate_delay}
.param t_start = {t_fb1 - start_ps * 1e-12}
.param t_raw = {t_start - 2 * gate_delay}
.param t_first = {t_raw - period * floor(t_raw / period)}
.param phase_a = {360 * (0.5 - t_first / period)}
.param phase_b = {phase_a + 360 * restart_ps * 1e-12 / period}
.param t_switch = {t_start + 104 * period + 6e-9}
.param t_restart = {t_start + 105 * period}

* reference, and its shifted copy selected for the restart
* Reference and feedback stay digital from their oscillators, so that no
* adc_bridge adds a time step of jitter to their edges.
vrefctl refctl 0 1
arefa refctl refa refosc_a
arefb refctl refb refosc_b
.model refosc_a d_osc cntl_array=[0 2] freq_array=[100e6 150e6] duty_cycle=0.5
+ init_phase={phase_a} rise_delay={gate_delay} fall_delay={gate_delay}
.model refosc_b d_osc cntl_array=[0 2] freq_array=[100e6 150e6] duty_cycle=0.5
+ init_phase={phase_b} rise_delay={gate_delay} fall_delay={gate_delay}

* the select changes while both copies are low
asel_n sel sel_n inv
asel_a [refa sel_n] ref_a and2
asel_b [refb sel] ref_b and2
aref [ref_a ref_b] ref or2

* oscillator and divider
* control in MHz from the nominal frequency, so that 0 V is a valid frequency
bctl ctl 0 v = {(f0 - f_nominal) / 1e6 + offset_mhz}
+ - {fine_step / 1e6} * (64 * v(fa6) + 32 * v(fa5) + 16 * v(fa4) + 8 * v(fa3)
+   + 4 * v(fa2) + 2 * v(fa1) + v(fa0))
+ - {prop_step / 1e6} * v(prop)
adco ctl dco dco
.model dco d_osc cntl_array=[-1000 1000] freq_array=[{f_nominal - 1e9} {f_nominal + 1e9}]
+ duty_cycle=0.5 init_phase=0 rise_delay={gate_delay} fall_delay={gate_delay}
adiv dco fb div32
.model div32 d_fdiv div_factor=32 high_cycles=16 i_count=0
+ rise_delay={gate_delay} fall_delay={gate_delay}

* detector on the rising reference edge, retime on the falling edge
adetect fb ref null null decision decision_n flop
aref_n ref ref_n inv
aretime decision ref_n null null early early_n flop
.model flop d_dff ic=0 clk_delay=10e-12 set_delay=10e-12 reset_delay=10e-12
+ rise_delay={gate_delay} fall_delay={gate_delay}

* loop filter
afilter [ref rst_n early start start_tracking p6 p5 p4 p3 p2 p1 p0 k3 k2 k1 k0]
+ [f6 f5 f4 f3 f2 f1 f0 tracking acquiring at_rail rail_high
+  rc5 rc4 rc3 rc2 rc1 rc0] filter
.model filter d_cosim simulation="ivlng" sim_args=["loop_cosim.vvp"]
+ delay={cosim_delay}

* codes into the oscillator control
acodes [f6 f5 f4 f3 f2 f1 f0 early] [fa6 fa5 fa4 fa3 fa2 fa1 fa0 prop] dac
.model dac dac_bridge out_low=0 out_high=1 out_undef=0.5
+ t_rise={bridge_edge} t_fall={bridge_edge}

* control inputs
vrst rst_a 0 pwl(0 0 4n 0 4.01n 1)
vstart start_a 0 pwl(0 0 {t_start - 4e-9} 0 {t_start - 3.99e-9} 1
+ {t_start + 3e-9} 1 {t_start + 3.01e-9} 0)
vrestart start_tracking_a 0 pwl(0 0 {t_restart - 3e-9} 0 {t_restart - 2.99e-9} 1
+ {t_restart + 3e-9} 1 {t_restart + 3.01e-9} 0)
vsel sel_a 0 pwl(0 0 {t_switch} 0 {t_switch + 10e-12} 1)
vp6 p6_a 0 pwl(0 {bit(preset, 6)} {t_switch} {bit(preset, 6)} {t_switch + 10e-12} {bit(restart_preset, 6)})
vp5 p5_a 0 pwl(0 {bit(preset, 5)} {t_switch} {bit(preset, 5)} {t_switch + 10e-12} {bit(restart_preset, 5)})
vp4 p4_a 0 pwl(0 {bit(preset, 4)} {t_switch} {bit(preset, 4)} {t_switch + 10e-12} {bit(restart_preset, 4)})
vp3 p3_a 0 pwl(0 {bit(preset, 3)} {t_switch} {bit(preset, 3)} {t_switch + 10e-12} {bit(restart_preset, 3)})
vp2 p2_a 0 pwl(0 {bit(preset, 2)} {t_switch} {bit(preset, 2)} {t_switch + 10e-12} {bit(restart_preset, 2)})
vp1 p1_a 0 pwl(0 {bit(preset, 1)} {t_switch} {bit(preset, 1)} {t_switch + 10e-12} {bit(restart_preset, 1)})
vp0 p0_a 0 pwl(0 {bit(preset, 0)} {t_switch} {bit(preset, 0)} {t_switch + 10e-12} {bit(restart_preset, 0)})
vk3 k3_a 0 pwl(0 {bit(kick, 3)} {t_switch} {bit(kick, 3)} {t_switch + 10e-12} 0)
vk2 k2_a 0 pwl(0 {bit(kick, 2)} {t_switch} {bit(kick, 2)} {t_switch + 10e-12} 0)
vk1 k1_a 0 pwl(0 {bit(kick, 1)} {t_switch} {bit(kick, 1)} {t_switch + 10e-12} 0)
vk0 k0_a 0 pwl(0 {bit(kick, 0)} {t_switch} {bit(kick, 0)} {t_switch + 10e-12} 0)
ainputs [rst_a start_a start_tracking_a sel_a p6_a p5_a p4_a p3_a p2_a p1_a p0_a
+ k3_a k2_a k1_a k0_a]
+ [rst_n start start_tracking sel p6 p5 p4 p3 p2 p1 p0 k3 k2 k1 k0] adc
.model adc adc_bridge in_low=0.5 in_high=0.5
+ rise_delay={gate_delay} fall_delay={gate_delay}

.model inv d_inverter rise_delay={gate_delay} fall_delay={gate_delay}
.model and2 d_and rise_delay={gate_delay} fall_delay={gate_delay}
.model or2 d_or rise_delay={gate_delay} fall_delay={gate_delay}

.control
set num_threads=1

* compile the filter into the run folder (the project root is on the source path)
foreach dir $sourcepath
  shell sh -c "test -f $dir/benches/smoke/smoke_build.sh \|\| exit 0 \; sh $dir/benches/smoke/smoke_build.sh $dir"
end

tran 10p 1656n 0 50p
eprvcd ref fb start start_tracking tracking acquiring f6 f5 f4 f3 f2 f1 f0 > smoke_loop.vcd

* edge times to phase offsets, settling and hold
foreach dir $sourcepath
  shell sh -c "test -f $dir/benches/smoke/smoke_phase.py \|\| exit 0 \; python3 $dir/benches/smoke/smoke_phase.py smoke_loop.vcd"
end
.endc
.end
