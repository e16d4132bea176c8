bias_rppd start-up, outputs, vvar load step and power-down
.include header.spice
.include spice/bias_rppd.sp

.param tramp=10n
.param tload=0.6u
.param toff=1.8u
.param ton=2.6u
.param vstart=0
.param tail_ripple=0
.param gate_swing=0

* supplies
vsup vdd 0 pwl(0 {vstart*vdd} {tramp} {vdd})
vdig vdig 0 pwl(0 {vstart*vdd} {tramp} {vdd})

* common-mode ripple of the cml tails at twice the clock
vtail tails 0 dc 0.45 sin(0.45 {tail_ripple} 8g)

* enable from logic
ven en_src 0 pwl(0 {vdd} {toff} {vdd} {toff+50p} 0 {ton} 0 {ton+50p} {vdd})
xenbuf en en_src vdig 0 sg13g2_buf_1

xdut en vbn vbp vb vvar vdd 0 bias_rppd

* cml tails on vbn and dco_buffer sinks on vb, about 1.3 pF of gate each
xtailn tails vbn 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=120
xtailb tails vb 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=120
cwbn vbn 0 30f
cwb vb 0 30f

* oscillator pair gates fed through 10 kohm, cross-coupled from the tank
xrgate1 vbp gate1 0 rppd w=0.5u l=19u b=0
xrgate2 vbp gate2 0 rppd w=0.5u l=19u b=0
xcgate1 gate1 vdd cap_cmim w=14.1u l=14.1u
xcgate2 gate2 vdd cap_cmim w=14.1u l=14.1u
xccross1 gate1 tank_n cap_cmim w=25.8u l=25.8u
xccross2 gate2 tank_p cap_cmim w=25.8u l=25.8u
vtankp tank_p 0 sin(0 {gate_swing} 4g)
vtankn tank_n 0 sin(0 {gate_swing} 4g 0 0 180)
cwbp vbp 0 20f

* vvar load: seven fine-bank drivers at 100 fF and the retime output stage at 50 fF
vclk clk_src 0 pulse(0 {vdd} 0 50p 50p 3.95n 8n)
vgate gate_src 0 pwl(0 0 {tload} 0 {tload+50p} {vdd} {toff} {vdd} {toff+50p} 0)
xclkgate clk_gated clk_src gate_src vdig 0 sg13g2_and2_1
xclkbuf clk clk_gated vdig 0 sg13g2_buf_8
xdrv0 bank0 clk vvar 0 sg13g2_inv_1
xdrv1 bank1 clk vvar 0 sg13g2_inv_1
xdrv2 bank2 clk vvar 0 sg13g2_inv_1
xdrv3 bank3 clk vvar 0 sg13g2_inv_1
xdrv4 bank4 clk vvar 0 sg13g2_inv_1
xdrv5 bank5 clk vvar 0 sg13g2_inv_1
xdrv6 bank6 clk vvar 0 sg13g2_inv_1
xdrv7 prop clk vvar 0 sg13g2_inv_1
xcl0 bank0 0 cap_cmim w=8.16u l=8.16u
xcl1 bank1 0 cap_cmim w=8.16u l=8.16u
xcl2 bank2 0 cap_cmim w=8.16u l=8.16u
xcl3 bank3 0 cap_cmim w=8.16u l=8.16u
xcl4 bank4 0 cap_cmim w=8.16u l=8.16u
xcl5 bank5 0 cap_cmim w=8.16u l=8.16u
xcl6 bank6 0 cap_cmim w=8.16u l=8.16u
xcl7 prop 0 cap_cmim w=5.77u l=5.77u
cwvar vvar 0 50f

.save v(vdd) v(en) v(vbn) v(vb) v(vbp) v(vvar) i(vsup) i(vtail)
.save @n.xdut.xbn2.nsg13_lv_nmos[ids] @n.xdut.xbp1.nsg13_lv_pmos[ids]

.control
set num_threads=1

* fast ramp, then the vvar load step, power-down and restart
tran 10p 3.4u 0 50p
let iref = @n.xdut.xbn2.nsg13_lv_nmos[ids]
let isup = -i(vsup)
meas tran vbn_final avg v(vbn) from=0.5u to=0.6u
meas tran vb_final avg v(vb) from=0.5u to=0.6u
meas tran vbp_final avg v(vbp) from=0.5u to=0.6u
meas tran vvar_final avg v(vvar) from=0.5u to=0.6u
meas tran iref_final avg iref from=0.5u to=0.6u
meas tran irep_final avg @n.xdut.xbp1.nsg13_lv_pmos[ids] from=0.5u to=0.6u
meas tran isup_final avg isup from=0.5u to=0.6u
meas tran itail_final avg i(vtail) from=0.5u to=0.6u
meas tran vdd_final avg v(vdd) from=0.5u to=0.6u
let dvbn = abs(v(vbn) - vbn_final)
let dvvar = abs(v(vvar) - vvar_final)
meas tran fast_vbn_settle when dvbn=0.005 cross=last from=0 to=0.6u
meas tran fast_vvar_settle when dvvar=0.005 cross=last from=0 to=0.6u
meas tran fast_vvar_near when dvvar=0.02 cross=last from=0 to=0.6u

meas tran vvar_min min v(vvar) from=0.6u to=1.8u
meas tran vvar_loaded avg v(vvar) from=1.4u to=1.8u
meas tran vvar_loaded_max max v(vvar) from=1.4u to=1.8u
meas tran vvar_loaded_min min v(vvar) from=1.4u to=1.8u
meas tran isup_loaded avg isup from=1.4u to=1.8u

meas tran off_vbn avg v(vbn) from=2.4u to=2.6u
meas tran off_vb avg v(vb) from=2.4u to=2.6u
meas tran off_vbp avg v(vbp) from=2.4u to=2.6u
meas tran off_vvar avg v(vvar) from=2.4u to=2.6u
meas tran off_isup avg isup from=2.4u to=2.6u
meas tran on_vbn_settle when dvbn=0.005 cross=last from=2.6u to=3.4u
meas tran on_vvar_settle when dvvar=0.005 cross=last from=2.6u to=3.4u
meas tran on_vvar_near when dvvar=0.02 cross=last from=2.6u to=3.4u

let ref_ua = iref_final*1e6
let replica_ua = abs(irep_final)*1e6
let tail_unit_ua = -itail_final/240*1e6
let supply_ua = isup_final*1e6
let power_mw = isup_final*vdd_final*1e3
let vsg_replica = vdd_final - vbp_final
let fast_vbn_ns = (fast_vbn_settle - 10n)*1e9
let fast_vvar_ns = (fast_vvar_settle - 10n)*1e9
let fast_vvar_near_ns = (fast_vvar_near - 10n)*1e9
let droop_mv = (vvar_final - vvar_min)*1e3
let loaded_shift_mv = (vvar_final - vvar_loaded)*1e3
let ripple_mv = (vvar_loaded_max - vvar_loaded_min)*1e3
let load_ua = (isup_loaded - isup_final)*1e6
let off_vbp_below_vdd = vdd_final - off_vbp
let off_supply_na = off_isup*1e9
let on_vbn_ns = (on_vbn_settle - 2.6u)*1e9
let on_vvar_ns = (on_vvar_settle - 2.6u)*1e9
let on_vvar_near_ns = (on_vvar_near - 2.6u)*1e9
echo "ref_ua = $&ref_ua"
echo "tail_unit_ua = $&tail_unit_ua"
echo "vbn_v = $&vbn_final"
echo "vb_v = $&vb_final"
echo "vbp_v = $&vbp_final"
echo "vsg_replica_v = $&vsg_replica"
echo "replica_ua = $&replica_ua"
echo "vvar_v = $&vvar_final"
echo "supply_ua = $&supply_ua"
echo "power_mw = $&power_mw"
echo "fast_vbn_settle_ns = $&fast_vbn_ns"
echo "fast_vvar_settle_ns = $&fast_vvar_ns"
echo "fast_vvar_20mv_ns = $&fast_vvar_near_ns"
echo "vvar_droop_mv = $&droop_mv"
echo "vvar_loaded_shift_mv = $&loaded_shift_mv"
echo "vvar_ripple_mv = $&ripple_mv"
echo "vvar_load_ua = $&load_ua"
echo "off_vbn_v = $&off_vbn"
echo "off_vb_v = $&off_vb"
echo "off_vbp_below_vdd_v = $&off_vbp_below_vdd"
echo "off_vvar_v = $&off_vvar"
echo "off_supply_na = $&off_supply_na"
echo "on_vbn_settle_ns = $&on_vbn_ns"
echo "on_vvar_settle_ns = $&on_vvar_ns"
echo "on_vvar_20mv_ns = $&on_vvar_near_ns"

* slow ramp
alterparam tramp=20u
alterparam tload=100u
alterparam toff=100u
alterparam ton=110u
reset
tran 1n 22u 0 5n
let iref = @n.xdut.xbn2.nsg13_lv_nmos[ids]
meas tran slow_vbn_final avg v(vbn) from=21.5u to=22u
meas tran slow_vvar_final avg v(vvar) from=21.5u to=22u
meas tran slow_iref avg iref from=21.5u to=22u
meas tran slow_start_vdd find v(vdd) when iref=50u cross=1
let dvbn = abs(v(vbn) - slow_vbn_final)
let dvvar = abs(v(vvar) - slow_vvar_final)
meas tran slow_vbn_settle when dvbn=0.005 cross=last from=0 to=22u
meas tran slow_vvar_settle when dvvar=0.005 cross=last from=0 to=22u
let slow_ref_ua = slow_iref*1e6
let slow_vbn_us = slow_vbn_settle*1e6
let slow_vvar_us = slow_vvar_settle*1e6
echo "slow_ref_ua = $&slow_ref_ua"
echo "slow_vbn_v = $&slow_vbn_final"
echo "slow_vvar_v = $&slow_vvar_final"
echo "slow_start_vdd_v = $&slow_start_vdd"
echo "slow_vbn_settle_us = $&slow_vbn_us"
echo "slow_vvar_settle_us = $&slow_vvar_us"

* coupling from the cml tails and the oscillator gates
alterparam vstart=1
alterparam tail_ripple=0.1
alterparam gate_swing=0.5
reset
tran 1p 20n 0 2.5p
meas tran vbn_max max v(vbn) from=15n to=20n
meas tran vbn_min min v(vbn) from=15n to=20n
meas tran vb_max max v(vb) from=15n to=20n
meas tran vb_min min v(vb) from=15n to=20n
meas tran vbp_max max v(vbp) from=15n to=20n
meas tran vbp_min min v(vbp) from=15n to=20n
let vbn_ripple_mv = (vbn_max - vbn_min)*1e3
let vb_ripple_mv = (vb_max - vb_min)*1e3
let vbp_ripple_mv = (vbp_max - vbp_min)*1e3
echo "coupled_vbn_ripple_mv = $&vbn_ripple_mv"
echo "coupled_vb_ripple_mv = $&vb_ripple_mv"
echo "coupled_vbp_ripple_mv = $&vbp_ripple_mv"
.endc
.end
