pushing: oscillator frequency and feedback chain delay against supply at the preset code

* one supply for every block, stepped between the runs
vsupply supply 0 {vdd}
vstep vdd supply 0
vss vss 0 0

* bias, enabled
xtie en_logic vdd vss sg13g2_tiehi
xben en en_logic vdd vss sg13g2_buf_2
xbias en vbn vbp vb vvar vdd vss bias_rppd

* preset code, coarse 32 and fine 64, from logic levels through the code buffers
xbc0 coarse0 vss vdd vss sg13g2_buf_2
xbc1 coarse1 vss vdd vss sg13g2_buf_2
xbc2 coarse2 vss vdd vss sg13g2_buf_2
xbc3 coarse3 vss vdd vss sg13g2_buf_2
xbc4 coarse4 vss vdd vss sg13g2_buf_2
xbc5 coarse5 vdd vdd vss sg13g2_buf_2
xbf0 fine0 vss vdd vss sg13g2_buf_2
xbf1 fine1 vss vdd vss sg13g2_buf_2
xbf2 fine2 vss vdd vss sg13g2_buf_2
xbf3 fine3 vss vdd vss sg13g2_buf_2
xbf4 fine4 vss vdd vss sg13g2_buf_2
xbf5 fine5 vss vdd vss sg13g2_buf_2
xbf6 fine6 vdd vdd vss sg13g2_buf_2
cwc0 coarse0 vss 20f
cwc1 coarse1 vss 20f
cwc2 coarse2 vss 20f
cwc3 coarse3 vss 20f
cwc4 coarse4 vss 20f
cwc5 coarse5 vss 20f
cwf0 fine0 vss 20f
cwf1 fine1 vss 20f
cwf2 fine2 vss 20f
cwf3 fine3 vss 20f
cwf4 fine4 vss 20f
cwf5 fine5 vss 20f
cwf6 fine6 vss 20f

* divider running, counter cleared, output at 4 ghz
xbhold hold vss vdd vss sg13g2_buf_2
xbcen cnt_en vss vdd vss sg13g2_buf_2
xbclr cnt_clr vdd vdd vss sg13g2_buf_2
xbs0 sel0 vss vdd vss sg13g2_buf_2
xbs1 sel1 vss vdd vss sg13g2_buf_2

* oscillator as in dco_osc
xcore tank_p tank_n cs vbp vvar coarse0 coarse1 coarse2 coarse3 coarse4 coarse5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 prop vdd vss dco_core
xwire tank_p tank_n coil_p coil_n tank_wiring
xtank coil_p coil_n vss coil_tank
xfeed vdd cs coil_feed

* feedback path
xbuffb tank_p tank_n fbc_p fbc_n vb vdd vss dco_buffer
xdiv2 fbc_p fbc_n div2_p div2_n vbn vdd vss cml_div2
xc2c div2_p div2_n clk2g vdd vss cml_to_cmos
xdiv16 clk2g hold fb fb_b q0 q1 q2 vdd vss tspc_div16
xcount clk2g cnt_en cnt_clr cnt0 cnt1 cnt2 cnt3 vdd vss tspc_count16
cwclk2g clk2g vss 10f

* detector with the reference held low, so prop holds its state
xrefbuf vss ref vdd vss ref_buffer
xsaff ref fb fb_b decide decide_b vdd vss bbpd_saff
xretime ref decide early prop vvar vdd vss bbpd_retime
cwref ref vss 15f
cwfb fb vss 10f
cwfbb fb_b vss 10f
cwprop prop vss 15f
cwearly early vss 5f

* output path
xbufout tank_p tank_n outc_p outc_n vb vdd vss dco_buffer
xpost outc_p outc_n sel0 sel1 post_p post_n vbn vdd vss postdiv
xout post_p post_n clk_out_p clk_out_n vbn vdd vss out_driver
xload clk_out_p clk_out_n vbn vdd vss out_driver_load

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

* 1.56 pC kick, close to the final swing
ikick tank_n tank_p pulse(0 26m 0 10p 10p 50p 1)

* latches in a known state: the detector's decision and the retiming flop low, so prop
* sits at vss, and the cml-to-cmos pair high. A .nodeset on these nodes was lost in the
* gmin stepping that the operating point needs, so they are held there by .ic.
.ic v(decide)=0 v(decide_b)={vdd}
.ic v(xretime.xflop.net6)={vdd} v(xretime.xflop.net4)=0
.ic v(xc2c.c_p)={vdd} v(xc2c.c_n)=0
* the noiseless dividers need a nudge out of their balanced start
.ic v(div2_p)=1.2 v(div2_n)=0.8
.ic v(xpost.c2_p)=1.2 v(xpost.c2_n)=0.8 v(xpost.c4_p)=1.2 v(xpost.c4_n)=0.8

* steps held at the 5 ps limit, so the trapezoidal shift of (omega h)^2/12 is the same in every run
* A 10 Gohm shunt on every node gives the tspc nodes and the dividers' balanced points a dc
* path at the operating point.
* The bias's enable inverter is held at its level, since at ff_1p26v_m40c 30 mV low the
* operating point failed on it (timestep too small on xbias.en_b).
.ic v(xbias.en_b)=0
.options trtol=100 rshunt=1e10 klu

.control
set num_threads=1
save v(tank_p) v(tank_n) v(div2_p) v(div2_n) v(clk2g) v(fb) v(prop) v(vdd)

* frequency over 40 cycles once the kick has settled
* The chain's delay ends at the last fb rising edge after 7 ns, when its coupling
* capacitors have settled, and 10 ns holds a whole fb period at the preset code. It is traced
* back through the last clk2g rising edge, the last rising div2 crossing and the last
* falling tank crossing before it, which holds while each stage is faster than its input's
* period. Each measure starts at -1, so that a failed one cannot keep the last run's value.
* The trace is measured only where fb has risen after 7 ns. At 60 mV under a low-supply
* corner the chain can stop (it lost clk2g edges at ss_1p14v_m40c), and the frequency
* figures stand without it.
foreach step -0.06 0.06
  alter vstep dc = $step
  tran 5p 17n 0 5p
  let vd = v(tank_p) - v(tank_n)
  let vdiv = v(div2_p) - v(div2_n)
  let half = v(vdd)[0] / 2
  let t_first = -1
  let t_last = -1
  let t_fb = -1
  let t_clk2g = -1
  let t_div2 = -1
  let t_tank = -1
  let prop_max = -1
  meas tran t_first when vd=0 rise=1 from=4n >> measures.log
  meas tran t_last when vd=0 rise=41 from=4n >> measures.log
  meas tran prop_max max v(prop) from=4n >> measures.log
  let n = length(time)
  let up = pos(v(fb) - half)
  let fb_rises = mean((1 - up[0,n-2]) * up[1,n-1] * pos(time[1,n-1] - 7e-9)) * (n - 1)
  if fb_rises gt 0.5
    meas tran t_fb when v(fb)=$&half rise=last from=7n >> measures.log
    meas tran t_clk2g when v(clk2g)=$&half rise=last to=$&t_fb >> measures.log
    meas tran t_div2 when vdiv=0 rise=last to=$&t_clk2g >> measures.log
    meas tran t_tank when vd=0 fall=last to=$&t_div2 >> measures.log
  end
  let found = (t_first gt 0) & (t_last gt t_first) & (prop_max gt -1)
  let held = prop_max lt 0.2 * half
  let traced = t_tank gt 0
  let freq = 40 / (t_last - t_first + 1 - found)
  let stage1 = t_div2 - t_tank
  let stage2 = t_clk2g - t_div2
  let stage3 = t_fb - t_clk2g
  if $step lt 0
    set low_supply = $step
    set low_found = "$&found"
    set low_held = "$&held"
    set low_traced = "$&traced"
    set low_freq = "$&freq"
    set low_stage1 = "$&stage1"
    set low_stage2 = "$&stage2"
    set low_stage3 = "$&stage3"
  else
    set high_supply = $step
    set high_found = "$&found"
    set high_held = "$&held"
    set high_traced = "$&traced"
    set high_freq = "$&freq"
    set high_stage1 = "$&stage1"
    set high_stage2 = "$&stage2"
    set high_stage3 = "$&stage3"
  end
end

* figures only from complete runs with prop held low
let span = $high_supply - ($low_supply)
let found = $low_found * $high_found
let held = $low_held * $high_held
let traced = $low_traced * $high_traced
if found eq 1
  if held eq 1
*   pushing as a magnitude, and signed beside it
    let slope = ($high_freq - $low_freq) / span / 1e6
    let mhz_per_v = abs(slope)
    let mhz_per_v_signed = slope
    echo "mhz_per_v = $&mhz_per_v"
    echo "mhz_per_v_signed = $&mhz_per_v_signed"
  else
    echo "pushing: prop did not hold its low state, no figure"
  end
else
  echo "pushing: a tank crossing was not found, no figure"
end

* a stage that moves by more than half its input period may have wrapped to another edge
if found * held * traced eq 1
  let period = 2 / ($low_freq + $high_freq)
  let move1 = $high_stage1 - ($low_stage1)
  let move2 = $high_stage2 - ($low_stage2)
  let move3 = $high_stage3 - ($low_stage3)
  let wrapped = (abs(move1) gt period / 2) | (abs(move2) gt period) | (abs(move3) gt period)
  let delay_low = ($low_stage1 + $low_stage2 + $low_stage3) * 1e12
  let delay_high = ($high_stage1 + $high_stage2 + $high_stage3) * 1e12
  let ps1 = move1 * 1e12
  let ps2 = move2 * 1e12
  let ps3 = move3 * 1e12
  echo "pushing: chain delay $&delay_low ps at the low supply and $&delay_high ps at the high supply"
  echo "pushing: stage moves in ps, tank to div2 $&ps1, div2 to clk2g $&ps2, clk2g to fb $&ps3"
* positive when the fb edge comes later at the higher supply
  if wrapped eq 0
    let chain_ps_per_mv = (delay_high - delay_low) / (span * 1e3)
    echo "chain_ps_per_mv = $&chain_ps_per_mv"
  else
    echo "pushing: a stage of the chain moved by more than half its input period, no chain figure"
  end
else
  if traced eq 0
    echo "pushing: the chain was not traced at one supply, for want of an fb rise after 7 ns or a crossing before it, no chain figure"
  end
end
.endc
.end
