varactor_cv testbench: one fine-bank varactor unit in both kit models, c-v and effective capacitance
.include header.spice

* one unit as in dco_core: source, drain and n-well on the driven node, gate on the tank side
vdrive drive 0 0
vg_rf tank_rf 0 dc 0 ac 1 sin(0 0.5 4e9)
vg_std tank_std 0 dc 0 ac 1 sin(0 0.5 4e9)
vg_unit tank_unit 0 dc 0 ac 1 sin(0 0.5 4e9)

* the unit that dco_core used, in the kit's rf mode
xrf drive tank_rf drive drive sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1
* the same drawn unit in the standard model
xstd drive tank_std drive drive sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* the unit of dco_core now, standard model, sized for 0.34 fF of large-signal step at typical,
* which the banks bench turns into 250 kHz at 4.0 GHz
xunit drive tank_unit drive drive sg13_lv_pmos w=0.68u l=0.13u ng=1 as=0.2312p ad=0.2312p ps=2.04u pd=2.04u

.control
set num_threads=1

* each analysis makes a new plot, so values kept across analyses are shell variables

* drive off (vss) and on (vvar)
foreach level 0 0.9
  alter vdrive dc = $level
  if $level eq 0
    set dl = off
  else
    set dl = on
  end

  * small-signal c-v at 1 GHz over the tank swing, in fF
  set k = 0
  foreach gl m0p5 m0p4 m0p3 m0p2 m0p1 0p0 p0p1 p0p2 p0p3 p0p4 p0p5
    let vgate = -0.5 + 0.1 * $k
    alter vg_rf dc = $&vgate
    alter vg_std dc = $&vgate
    alter vg_unit dc = $&vgate
    ac lin 1 1e9 1e9
    let c_rf = -imag(i(vg_rf)) / (2 * pi * 1e9) * 1e15
    let c_std = -imag(i(vg_std)) / (2 * pi * 1e9) * 1e15
    let c_unit = -imag(i(vg_unit)) / (2 * pi * 1e9) * 1e15
    echo "c_rf_{$dl}_{$gl} = $&c_rf"
    echo "c_std_{$dl}_{$gl} = $&c_std"
    echo "c_unit_{$dl}_{$gl} = $&c_unit"
    let next = $k + 1
    set k = "$&next"
  end

  * large signal: a 0.5 V sine at 4 GHz on the gate, and the quadrature part of the
  * fundamental gate current over cycles 5 to 8, as a capacitance in fF
  alter vg_rf dc = 0
  alter vg_std dc = 0
  alter vg_unit dc = 0
  tran 1p 2n 0 1p
  let weight = cos(2 * pi * 4e9 * time)
  let q_rf = i(vg_rf) * weight
  let q_std = i(vg_std) * weight
  let q_unit = i(vg_unit) * weight
  meas tran b_rf integ q_rf from=1n to=2n
  meas tran b_std integ q_std from=1n to=2n
  meas tran b_unit integ q_unit from=1n to=2n
  let scale = -2 / 1e-9 / (0.5 * 2 * pi * 4e9) * 1e15
  let ceff_rf = b_rf * scale
  let ceff_std = b_std * scale
  let ceff_unit = b_unit * scale
  echo "ceff_rf_{$dl} = $&ceff_rf"
  echo "ceff_std_{$dl} = $&ceff_std"
  echo "ceff_unit_{$dl} = $&ceff_unit"
  if $level eq 0
    set off_rf = "$&ceff_rf"
    set off_std = "$&ceff_std"
    set off_unit = "$&ceff_unit"
  end
end

* step of one unit, drive on minus off, and the unit's step against the rf unit's
let step_rf = ceff_rf - $off_rf
let step_std = ceff_std - $off_std
let step_unit = ceff_unit - $off_unit
let step_ratio = step_unit / step_rf
echo "step_rf = $&step_rf"
echo "step_std = $&step_std"
echo "step_unit = $&step_unit"
echo "step_ratio = $&step_ratio"
.endc
.end
