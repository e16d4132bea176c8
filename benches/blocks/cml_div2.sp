cml_div2 testbench: division at 4 GHz, speed, output swing, common mode, current
.param fin=4e9 vcm=0.8 vamp=0.15
.include header.spice
.include spice/cml_div2.sp
.include spice/cml_to_cmos.sp

vdut vdd 0 {vdd}
vbench vddb 0 {vdd}

* bias stand-in until bias_rppd exists: ideal 100 uA into one diode-connected unit
ibias vddb vbn dc 100u
xmbias vbn vbn 0 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* dco_buffer output: 0.3 V peak to peak a side through the follower's output resistance;
* 2 mV of offset starts the divider, which a noiseless simulation can leave at its symmetric point
vinp src_p 0 sin({vcm+2m} {vamp} {fin} 0 0 0)
vinn src_n 0 sin({vcm} {vamp} {fin} 0 0 180)
rsrcp src_p in_p 150
rsrcn src_n in_n 150

xdut in_p in_n out_p out_n vbn vdd 0 cml_div2

* next stage
xconv out_p out_n clk vddb 0 cml_to_cmos
xload1 clk_1 clk vddb 0 sg13g2_inv_1
xload2 clk_2 clk vddb 0 sg13g2_inv_1

.control
set fmax = 0
set passing = 1

* 4 GHz: division, swing, common mode, current over 40 input periods after 3 ns
tran 4.93p 13.5n 0 4.93p
let in_d = v(in_p) - v(in_n)
let out_d = v(out_p) - v(out_n)
let len = length(time)
let inside = (time gt 3n) * (time le 13n)
let a = in_d gt 0
let b = out_d gt 0
let n_in = floor(mean(a[1,len-1] * (1 - a[0,len-2]) * inside[1,len-1]) * (len - 1) + 0.5)
let n_out = floor(mean(b[1,len-1] * (1 - b[0,len-2]) * inside[1,len-1]) * (len - 1) + 0.5)
let ratio = n_in / n_out
echo "4 GHz: $&n_in input periods, $&n_out output periods"
echo "ratio_4ghz = $&ratio"
meas tran out_max max v(out_p) from=3n to=13n >> measures.log
meas tran out_min min v(out_p) from=3n to=13n >> measures.log
meas tran out_cm avg v(out_p) from=3n to=13n >> measures.log
meas tran i_dut avg i(vdut) from=3n to=13n >> measures.log
let swing = out_max - out_min
let i_ma = -i_dut*1e3
echo "swing_v = $&swing"
echo "cm_v = $&out_cm"
echo "i_ma = $&i_ma"

* speed: 40 input periods a point, the sweep stops at the first point that does not divide
foreach f 4.5e9 5e9 5.1e9 5.5e9 6e9 6.5e9 7e9 7.5e9 8e9 8.5e9 9e9 9.5e9 10e9 11e9 12e9
  if $passing gt 0
    alterparam fin = $f
    reset
    let t0 = 3e-9
    let t1 = 3e-9 + 40/$f
    let tstop = t1 + 1/$f
    let tmax = 0.0193/$f
    tran $&tmax $&tstop 0 $&tmax
    let in_d = v(in_p) - v(in_n)
    let out_d = v(out_p) - v(out_n)
    let len = length(time)
    let inside = (time gt 3e-9) * (time le 3e-9 + 40/$f)
    let a = in_d gt 0
    let b = out_d gt 0
    let n_in = floor(mean(a[1,len-1] * (1 - a[0,len-2]) * inside[1,len-1]) * (len - 1) + 0.5)
    let n_out = floor(mean(b[1,len-1] * (1 - b[0,len-2]) * inside[1,len-1]) * (len - 1) + 0.5)
    let late = time gt 3e-9
    let pp = vecmax(out_d * late) - vecmin(out_d * late)
    echo "input $f Hz: $&n_in input periods, $&n_out output periods, $&pp V differential swing"
    if (abs(2*n_out - n_in) le 1) & (pp gt 0.2)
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
