#!/usr/bin/env python3
"""Closed transistor loop of hohlok at one corner.

Run by signoff as a command bench (SIGNOFF_* environment), or by hand with
--corner.  An open-loop run of the same deck finds the preset codes, then the
loop is closed from them with the feedback edge 48 ps early, twice at once: in
the acquisition gear (kick of 8 fine steps, the figures without a prefix) and in
the tracking gear with no kick, where the proportional varactor is the only
damping (figures prefixed tracking_). signoff runs the two gears as two benches
(--gear acquisition, --gear tracking), since it voids a command's run when any
ngspice error is in its output; by hand, --gear both runs them side by side.

Each 100-cycle run takes over an hour of CPU, so signoff runs it only at the
corners given with --corners, and the bench fails at the others with the reason.
With --ten-cycle the bench makes the transistor half of the two-run form instead:
ten reference cycles in each gear, started in lock from a short preset run.
"""

import argparse
import concurrent.futures
import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import ngrun  # noqa: E402

CELLS = ["dco_core", "coil_tank", "tank_wiring", "coil_feed", "dco_buffer", "cml_div2", "cml_to_cmos",
         "tspc_div16", "tspc_count16", "bbpd_saff", "bbpd_retime", "bias_rppd", "postdiv",
         "out_driver", "ref_buffer"]
UPPER = ["dco_osc", "hohlok_analog"]

F_TARGET = 4.0e9
PERIOD = 8e-9
FINE_STEP = 250e3          # design fine step, used to turn codes into frequency
COARSE_STEP = 12e6         # design coarse step
FINE_REACH = 14e6          # preset fine stays well inside 0..127
START_ERROR = -48e-12      # feedback edge early at the first decision
WINDOW = 10e-12
CYCLES = 100
OPEN_CYCLES = 16
SEARCH_CYCLES = 4
BANK_SHARE = 0.0069        # one coarse step of capacitance over the tank's at code 0
MAX_STEP = 5e-12
SETTLE_TIME = 24e-9        # oscillator and dividers settle before the open-loop window
KICK = 8
# coarse codes nearest 4.0 GHz at fine 64, from the preset runs and the fitted bank shares
COARSE_GUESS = {"tt_1p20v_25c": 29, "ss_1p14v_125c": 19, "ff_1p26v_m40c": 40}
EDGE = 100e-12             # reference 10-90 edge
SAVED = ["v(ref_in)", "v(ref)", "v(fb)", "i(vsup)"] + [f"v(fine{n})" for n in range(7)]
# the logic's stand-in: bridge delays and the cosimulation's output delay
ADC_DELAY = 1e-12
COSIM_DELAY = 250e-12
DAC_EDGE = 40e-12
LOGIC_DELAY = ADC_DELAY + COSIM_DELAY + DAC_EDGE / 2

# ten-cycle form
TEN_CYCLES = 10
# With the codes loaded at PRELOAD the fb period is within 0.3 ps of its final value
# from 40 ns on at every corner (preset runs of the CI run of 5a0b23d: 8.0009 against
# 8.0012 ns at tt, 8.0009 against 8.0010 at ss, 7.9989 against 7.9991 at ff), a drift of
# under 0.1 MHz, which the two decisions' mean move cancels in the tracking check.
PRESET_SETTLE = 40e-9
PRESET_PERIODS = 3.2       # window length: at least two feedback cycles, 0.01 MHz of resolution
PRESET_EDGES = 3           # feedback edges a window holds near 4.0 GHz
PRELOAD = 10e-9            # clock edge that loads the preset codes, after the reset
PROP_STEP = 1e6            # design step of the proportional varactor, high minus low
GEAR_START = {"acquisition": -48e-12, "tracking": -6e-12}
SIGN_TOLERANCE = 3e-12     # offsets this close to the balance point are not judged
POWER_CYCLES = 8
# the fine bank's drive nodes, driven from vvar inside the core
BANK_PROBES = ["xtop.vvar"] + [f"xtop.xosc.xcore.drive{n}" for n in range(7)]
BANK_NAMES = ["vvar"] + [f"drive{n}" for n in range(7)]
PROBES = ["early", "xtop.prop", "xtop.tank_p", "xtop.tank_n"] + BANK_PROBES
PROBE_NAMES = ["early", "prop", "tank_p", "tank_n"] + BANK_NAMES
BALANCE = 0.0              # design fb-minus-ref offset at which the decision is balanced
TEN_REACH = 10e6           # the reference at most 0.25 % from 125 MHz
PRESET_FINE_REACH = 40     # preset fine within 64 +- 40, so that the kick of 8 never clamps
# From 1 ns after reference edge k + 1 the code of decision k is at the bank (it takes up to
# 0.75 ns), and prop holds decision k until the retimed decision k + 1 lands 4.4 ns after
# the edge.
ACTS_BEGIN = 1e-9
ACTS_STOP = 4e-9
REVERSAL_SHARE = 0.5       # least frequency move at a reversal, in prop steps
SIDE_SHARE = 0.25          # tracking: least distance from 32 times the reference, in prop steps
LATENCY_REACH = 2e-9       # a drive node's edge this long after a reference edge at most


def context(args):
    """Run folder, header, netlist and corner supply, from signoff or from --corner."""
    if os.environ.get("SIGNOFF_DIR"):
        run_dir = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        run_dir.mkdir(parents=True, exist_ok=True)
        (run_dir / ".spiceinit").write_text(ngrun.spiceinit())
    else:
        form = "loop_ten" if args.ten_cycle else "loop"
        run_dir = Path(args.out) if args.out else ROOT / "build" / form / args.corner
        if run_dir.exists():
            shutil.rmtree(run_dir)
        ngrun.prepare(run_dir, args.corner, args.seed)
        header = run_dir / "header.spice"
        netlist = run_dir / "cells.spice"
        netlist.write_text("".join((ROOT / "spice" / f"{c}.sp").read_text() for c in CELLS))
        vdd = float(ngrun.corner(args.corner)["vdd"])
    return run_dir, header.resolve(), netlist.resolve(), vdd


def stdcells():
    kit = ngrun.pdk_models()
    return kit / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"


def compile_logic(run_dir):
    subprocess.run(
        ["iverilog", "-g2012", "-s", "loop_cosim", "-o", str(run_dir / "loop_cosim.vvp"),
         str(ROOT / "rtl" / "loop_cosim.sv"), str(ROOT / "rtl" / "loop_filter.sv")],
        check=True)


def bits(value, width):
    return [(value >> n) & 1 for n in range(width)]


def held_state(vdd):
    """.ic lines that hold each regenerative pair of the analog top in one state.

    The state is one the running loop passes through with ref low and the output at /1.
    clk2g is low with the feedback divider's master tracking, the detector is precharged
    with its last decision (early) retimed into hold, and the post-divider has c2 low,
    c4 high and clk4 low, with every select latch and flop at 0.
    """
    # CML low level: the post-divider's replica sets a swing of a third of vdd
    cml_low = 2 * vdd / 3
    cmos = {1: (vdd, 0.0), 0: (0.0, vdd)}
    cml = {1: (vdd, cml_low), 0: (cml_low, vdd)}
    pairs = [("xtop.xc2c.c_p", "xtop.xc2c.c_n", cmos[0]),
             ("xtop.div2_p", "xtop.div2_n", cml[0]),
             ("xtop.xdiv2.mid_p", "xtop.xdiv2.mid_n", cml[1]),
             ("xtop.xdiv16.split", "xtop.xdiv16.split_b", cmos[1]),
             ("xtop.xsaff.set_b", "xtop.xsaff.reset_b", (vdd, vdd)),
             ("xtop.decide", "xtop.decide_b", cmos[1])]

    # The kit flop's master holds on net4 and net6 while its clock is high, its slave
    # on net5 and net2 while the clock is low, and q follows net5.
    pairs.append(("xtop.xretime.xflop.net4", "xtop.xretime.xflop.net6", cmos[1]))
    pairs += [(f"xtop.xpost.xs{n}.net5", f"xtop.xpost.xs{n}.net2", cmos[0]) for n in range(6)]

    post = {"c2q": 0, "c2": 0, "c4q": 0, "c4": 1, "e1": 0, "e2": 0, "r1a": 0, "r1b": 0,
            "r1c": 0, "r1d": 0, "l1": 0, "r2a": 0, "r2b": 0, "r2c": 0, "h2": 0}
    pairs += [(f"xtop.xpost.{q}_p", f"xtop.xpost.{q}_n", cml[state]) for q, state in post.items()]
    return [f".ic v({node})={level:.4g}"
            for true, complement, levels in pairs for node, level in zip((true, complement), levels)]


def supply_source(vdd, points=None):
    """The supply source's value: vdd, or a PWL through the given (time, volts) points."""
    if points is None:
        return f"{vdd}"
    points = [(float(t), float(v)) for t, v in points]
    times = [t for t, _ in points]
    if not points or times[0] != 0.0 or any(b <= a for a, b in zip(times, times[1:])):
        raise ValueError("supply points must start at time 0 and increase in time")
    if not all(np.isfinite(v) and v > 0 for _, v in points):
        raise ValueError("supply points must be positive voltages")
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def deck(header, netlist, vdd, coarse, preset, ref_first, ref_edges, start_at, stop, name,
         gear="acquisition", probes=(), preload=None, analog_top=None, saves=(),
         period=PERIOD, supply=None, drive=None):
    """The loop deck; before the first reference edge both runs are the same circuit.

    analog_top names a file that replaces spice/hohlok_analog.sp, and saves adds vectors
    to the waveform file after the probes. period is the reference's. supply, where given,
    is a list of (time s, volts) points of the supply source behind the grid resistance,
    which feeds every block of the analog top, the tie cells and the output's receiver;
    the reference source keeps its swing of vdd. drive, where given, is a list of source
    lines that drive fine0 to fine6 in place of the cosimulated logic (model/fit.py), and
    each static control they drive (coarse0, hold, ...) loses its tie cell; preset,
    start_at, gear and preload then change nothing.
    """
    tie = {0: "sg13g2_tielo", 1: "sg13g2_tiehi"}
    saved = " ".join(SAVED + [f"v({p})" for p in probes] + list(saves))
    lines = [f"hohlok {name}", f".include {header}"]
    if "sg13g2_stdcell" not in Path(header).read_text():
        lines.append(f".include {stdcells()}")
    lines.append(f".include {netlist}")
    upper = {u: ROOT / "spice" / f"{u}.sp" for u in UPPER}
    if analog_top is not None:
        upper["hohlok_analog"] = Path(analog_top)
    lines += [f".include {path}" for path in upper.values()]
    lines += ["",
              "* supply through the grid's resistance",
              "* An ideal source straight onto the circuit stopped runs with a time step too small",
              "* on its branch current.",
              f"vsup supply 0 {supply_source(vdd, supply)}",
              "rgrid supply vdd 0.1",
              "",
              "* reference through 50 ohm with real edges, held low before its first edge"]
    if ref_edges:
        lines.append(f"vref refsrc 0 pulse(0 {vdd} {ref_first - EDGE / 1.6:.6e} {EDGE / 0.8:.3e} "
                     f"{EDGE / 0.8:.3e} {period / 2 - EDGE / 0.8:.6e} {period:.6e} {ref_edges})")
    else:
        lines.append("vref refsrc 0 0")
    lines += ["rref refsrc ref_in 50",
              "cpad ref_in 0 150f",
              "",
              "* static controls from register outputs",
              f"xten en vdd 0 {tie[1]}",
              f"xthold hold vdd 0 {tie[0]}",
              f"xtcen cnt_en vdd 0 {tie[0]}",
              f"xtclr cnt_clr vdd 0 {tie[1]}",
              f"xts0 sel0 vdd 0 {tie[0]}",
              f"xts1 sel1 vdd 0 {tie[0]}"]
    for n, bit in enumerate(bits(coarse, 6)):
        lines.append(f"xtc{n} coarse{n} vdd 0 {tie[bit]}")
    lines += ["",
              "xtop ref_in en coarse0 coarse1 coarse2 coarse3 coarse4 coarse5",
              "+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 hold cnt_en cnt_clr sel0 sel1",
              "+ ref early fb q0 q1 q2 cnt0 cnt1 cnt2 cnt3 clk_out_p clk_out_n vdd 0 hohlok_analog",
              "",
              "* next stage of the output: clock tree wiring and a receiver pair",
              "cwoutp clk_out_p 0 50f",
              "cwoutn clk_out_n 0 50f",
              "xmrp rxp clk_out_p rxs 0 sg13_lv_nmos w=4u l=0.13u ng=2 as=0.76p ad=0.76p ps=5.52u pd=5.52u",
              "xmrn rxn clk_out_n rxs 0 sg13_lv_nmos w=4u l=0.13u ng=2 as=0.76p ad=0.76p ps=5.52u pd=5.52u",
              "rrxp vdd rxp 2k",
              "rrxn vdd rxn 2k",
              "rrxs rxs 0 2k",
              "",
              "* logic inputs: flop pins and wiring",
              "cwearly early 0 5f",
              "",
              "* loop filter in the logic, through bridges",
              f"vrst rst_a 0 pwl(0 0 4n 0 4.1n {vdd})"]
    logic = len(lines) - 2
    windows = [at for at in (preload, start_at) if at is not None]
    pulse = "0"
    if windows:
        pulse = "pwl(0 0 " + " ".join(
            f"{at - 4e-9:.6e} 0 {at - 3.9e-9:.6e} {vdd} {at + 3e-9:.6e} {vdd} {at + 3.1e-9:.6e} 0"
            for at in windows) + ")"
    lines.append(f"vstart start_a 0 {pulse if gear == 'acquisition' else 0}")
    lines.append(f"vtrack track_a 0 {pulse if gear == 'tracking' else 0}")
    for n, bit in enumerate(bits(preset, 7)):
        lines.append(f"vp{n} p{n}_a 0 {bit * vdd}")
    for n, bit in enumerate(bits(KICK, 4)):
        lines.append(f"vk{n} k{n}_a 0 {bit * vdd}")
    lines += [
        "ain [ref early rst_a start_a track_a p6_a p5_a p4_a p3_a p2_a p1_a p0_a k3_a k2_a k1_a k0_a]",
        "+ [clk_d early_d rst_d start_d track_d p6 p5 p4 p3 p2 p1 p0 k3 k2 k1 k0] adc",
        f".model adc adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay={ADC_DELAY:g} "
        f"fall_delay={ADC_DELAY:g}",
        f"afilter [{'clk_f' if preload is not None else 'clk_d'} rst_d early_d start_d track_d "
        "p6 p5 p4 p3 p2 p1 p0 k3 k2 k1 k0]",
        "+ [d6 d5 d4 d3 d2 d1 d0 tracking acquiring at_rail rail_high rc5 rc4 rc3 rc2 rc1 rc0] filter",
        f'.model filter d_cosim simulation="ivlng" sim_args=["loop_cosim.vvp"] delay={COSIM_DELAY:g}',
    ]
    if preload is not None:
        # One clock edge long before the compared window loads the preset codes, as the
        # logic's forced codes would. A jump of 36 fine codes at the start edge left a
        # frequency error that decayed over 30 ns at ss, which hid the prop path.
        lines += [
            f"vpre pre_a 0 pwl(0 0 {preload:.6e} 0 {preload + 50e-12:.6e} {vdd} "
            f"{preload + 4e-9:.6e} {vdd} {preload + 4.05e-9:.6e} 0)",
            "apre [pre_a] [pre_d] adc",
            "aclock [clk_d pre_d] clk_f preload",
            ".model preload d_or rise_delay=1e-12 fall_delay=1e-12"]
    lines += [
        "aout [d6 d5 d4 d3 d2 d1 d0] [fine6 fine5 fine4 fine3 fine2 fine1 fine0] dac",
        f".model dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise={DAC_EDGE:g} "
        f"t_fall={DAC_EDGE:g}",
    ]
    if drive is not None:
        driven = {line.split()[1] for line in drive if line.strip() and line[0] not in "*+"}
        lines = [line for line in lines[:logic]
                 if not (line.startswith("xt") and line.split()[1] in driven)]
        lines += ["* codes and controls from sources in place of the logic and the ties", *drive]
    lines += [
        "",
        "* start kick, 120 fC across the tank",
        "* An .ic on the tank nodes stopped runs at start-up with a time step too small.",
        "ikick xtop.tank_n xtop.tank_p pulse(0 2m 20p 20p 20p 40p 1)",
        "* Trapezoidal rule: Gear ran the ff run past the varactor gate node where this one",
        "* stops (see the design failures), but took a third longer, too long for CI.",
        "* A 10 Gohm shunt on every node: with the extracted core the operating point at",
        "* ss_1p14v_125c failed in gmin and source stepping (the divider's CML ring and the",
        "* cross-coupled pair have a singular balance point), and with the replica-biased",
        "* post-divider 1 Tohm was no longer enough; 100 pA a volt is far below any bias",
        "* current here and leaks a TSPC node's charge over tens of microseconds.",
        ".options method=trap klu rshunt=1e10",
        "",
        "* regenerative pairs in one state",
        "* A symmetric latch has a metastable DC solution, and gmin stepping through it left",
        "* the operating point singular at clk2g. The plain Newton pass fails here, and gmin",
        "* stepping starts at 1 mS a node and releases a .nodeset after its first step, where",
        "* the latches fell back to balance. An .ic holds through the whole operating point and",
        "* is released at the first time step. TSPC stage outputs float while clk2g is low and",
        "* get none.",
        *held_state(vdd),
        "",
        ".control",
        "set num_threads=1",
        "* every step at the 5 ps limit, as in the banks bench, so that open and closed runs step alike",
        "set xtrtol=100",
        f"save {saved}",
        f"tran 1e-12 {stop:.6e} 0 {MAX_STEP:.1e}",
        "set wr_singlescale",
        f"wrdata {name}.txt {saved}",
        ".endc",
        ".end"]
    return "\n".join(lines) + "\n"


def simulate(run_dir, text, name, probes=()):
    path = run_dir / f"{name}.sp"
    path.write_text(text)
    log, cpu = ngrun.run_timed(path, run_dir, timeout=4 * 3600)
    # ngspice only warns of an .ic on a node that is not in the netlist
    dropped = [line.strip() for line in log.splitlines() if "non-existent node" in line]
    if dropped:
        raise RuntimeError(f"{name}: {'; '.join(dropped[:3])}")
    columns = ["t", "ref_in", "ref", "fb", "isup"] + [f"fine{n}" for n in range(7)] + list(probes)
    data = np.loadtxt(run_dir / f"{name}.txt")
    if data.ndim != 2 or data.shape[1] != len(columns) or not np.all(np.isfinite(data)):
        raise RuntimeError(f"{name}: unreadable waveform file")
    return {k: data[:, i] for i, k in enumerate(columns)}, cpu


def open_loop(run_dir, header, netlist, vdd, coarse, cycles=OPEN_CYCLES):
    """Codes forced and no reference edge before the probe, so prop holds its state."""
    window_end = SETTLE_TIME + (cycles + 1) * PERIOD
    probe = window_end + 6e-9
    text = deck(header, netlist, vdd, coarse, 64, probe, 1, None, probe + 1.5e-9, "open")
    wave, cpu = simulate(run_dir, text, "open")
    t = wave["t"]
    fb = measure.crossings(t, wave["fb"], vdd / 2, "rise")
    inside = fb[(fb > SETTLE_TIME) & (fb < window_end)]
    if len(inside) < cycles:
        raise RuntimeError(f"open loop: {len(inside)} feedback edges in the window, "
                           f"{cycles} needed")
    inside = inside[-cycles:]
    fb_period = (inside[-1] - inside[0]) / (len(inside) - 1)
    ref_in = measure.crossings(t, wave["ref_in"], vdd / 2, "rise")
    ref = measure.crossings(t, wave["ref"], vdd / 2, "rise")
    if len(ref_in) != 1 or len(ref) != 1:
        raise RuntimeError("open loop: the probe edge did not pass the reference buffer")
    return {"f_dco": 32 / fb_period, "fb_edges": fb, "buffer_delay": ref[0] - probe,
            "window_end": window_end, "probe": probe, "cpu": cpu}


def next_coarse(coarse, f_dco):
    """Coarse code for the target, with the tank capacitance linear in the code."""
    # bank capacitance per code as a share of the capacitance at code 0
    share = BANK_SHARE
    total = (1 + coarse * share) * (f_dco / F_TARGET) ** 2
    wanted = int(round((total - 1) / share))
    if wanted == coarse:
        wanted += 1 if f_dco > F_TARGET else -1
    return min(63, max(0, wanted))


def fine_codes(wave, times, vdd):
    """Fine code at each time, read from the bridged code lines."""
    code = np.zeros(len(times))
    for n in range(7):
        level = np.interp(times, wave["t"], wave[f"fine{n}"])
        code += (level > vdd / 2) * 2 ** n
    return code


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt_1p20v_25c")
    parser.add_argument("--seed", type=int, default=0)
    parser.add_argument("--out")
    parser.add_argument("--coarse", type=int, help="coarse code of the first open-loop run")
    parser.add_argument("--open-only", action="store_true")
    parser.add_argument("--gear", choices=["both", "acquisition", "tracking"], default="both",
                        help="gear the closed loop starts in (tracking has no kick); both runs "
                             "the two at once from one open-loop run")
    parser.add_argument("--corners", nargs="+",
                        help="the only corners at which the 100-cycle runs are made")
    parser.add_argument("--ten-cycle", action="store_true",
                        help="the transistor half of the two-run form: ten reference cycles "
                             "in each gear, started in lock")
    parser.add_argument("--params", help="fitted parameters (params.txt) for the ten-cycle runs")
    args = parser.parse_args()

    corner = os.environ.get("SIGNOFF_CORNER", args.corner)
    if args.ten_cycle:
        params = read_params(args.params) if args.params else None
        run_dir, header, netlist, vdd = context(args)
        wall = time.time()
        coarse = args.coarse if args.coarse is not None else COARSE_GUESS.get(corner, 32)
        gears = ["acquisition", "tracking"] if args.gear == "both" else [args.gear]
        results, failed = ten_cycle(run_dir, header, netlist, vdd, corner, (coarse, 64), params,
                                    gears)
        print_ten(results, failed, wall)
        if failed:
            raise RuntimeError("; ".join(f"{g} gear: {e}" for g, e in failed.items()))
        return

    if args.corners and corner not in args.corners:
        sys.exit(f"loop: not run at {corner}: the 100-cycle transistor loop takes over an hour "
                 f"of CPU a corner, so it is run at {', '.join(args.corners)} alone; the "
                 "ten-cycle runs (--ten-cycle) stand in at the other corners")

    run_dir, header, netlist, vdd = context(args)
    compile_logic(run_dir)
    wall = time.time()

    # preset from a full open-loop run at the expected coarse code; short runs
    # search for another code only when that one is out of the fine bank's reach
    coarse = args.coarse if args.coarse is not None else COARSE_GUESS.get(corner, 32)
    cpu_total = 0.0
    found = open_loop(run_dir, header, netlist, vdd, coarse)
    cpu_total += found["cpu"]
    print(f"open loop at coarse {coarse} fine 64: {found['f_dco'] / 1e9:.6f} GHz")
    if abs(found["f_dco"] - F_TARGET) > FINE_REACH:
        for _ in range(4):
            coarse = next_coarse(coarse, found["f_dco"])
            found = open_loop(run_dir, header, netlist, vdd, coarse, SEARCH_CYCLES)
            cpu_total += found["cpu"]
            print(f"search at coarse {coarse} fine 64: {found['f_dco'] / 1e9:.6f} GHz")
            if abs(found["f_dco"] - F_TARGET) <= FINE_REACH:
                break
        else:
            raise RuntimeError("no coarse code puts the oscillator within the fine bank's reach")
        found = open_loop(run_dir, header, netlist, vdd, coarse)
        cpu_total += found["cpu"]
    error = found["f_dco"] - F_TARGET
    print(f"open loop at coarse {coarse} fine 64: {found['f_dco'] / 1e9:.6f} GHz")
    preset = int(round(64 + error / FINE_STEP))
    preset = min(127, max(0, preset))
    if args.open_only:
        print(f"buffer_delay_ps = {found['buffer_delay'] * 1e12:.2f}")
        print(f"open_cpu_minutes = {cpu_total / 60:.2f}")
        return

    # first feedback edge after the settling time, the reference placed behind it;
    # up to that edge the closed-loop runs repeat the open-loop run
    fb_edges = found["fb_edges"]
    first_fb = fb_edges[fb_edges > SETTLE_TIME][0]
    if first_fb > found["probe"] - 0.5e-9:
        raise RuntimeError("open loop: the probe edge came before the first compared edge")
    ref_first = first_fb - START_ERROR - found["buffer_delay"]

    # both gears from the same preset, one ngspice process and one folder each
    gears = ["acquisition", "tracking"] if args.gear == "both" else [args.gear]
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(gears)) as pool:
        jobs = {g: pool.submit(closed_loop, run_dir, header, netlist, vdd, coarse, preset,
                               ref_first, g) for g in gears}
        results, failed = {}, {}
        for gear, job in jobs.items():
            try:
                results[gear] = job.result()
            except (RuntimeError, ValueError, OSError, IndexError) as error:
                failed[gear] = error
    # The acquisition run makes the bench's own figures, so its failure fails the bench.
    # A failed tracking run is printed and prints no figures, so every row on them fails.
    if "acquisition" in failed or not results:
        raise RuntimeError("; ".join(f"{g} gear: {e}" for g, e in failed.items()))
    for gear, error in failed.items():
        print(f"{gear} gear: closed run failed, no figures: {error}")

    print(f"coarse = {coarse}")
    print(f"preset_fine = {preset}")
    print(f"open_loop_ghz = {found['f_dco'] / 1e9:.6f}")
    print(f"open_cpu_minutes = {cpu_total / 60:.2f}")
    for gear in results:
        result = results[gear]
        prefix = "" if gear == "acquisition" else "tracking_"
        print(f"{prefix}start_error_ps = {result['start_error'] * 1e12:.2f}")
        print(f"{prefix}final_offset_ps = {result['final_offset'] * 1e12:.2f}")
        print(f"{prefix}hold_cycles = {result['held']}")
        print(f"{prefix}settle_ns = {result['settle'] * 1e9:.2f}")
        print(f"{prefix}power_mw = {result['power'] * 1e3:.3f}")
        print(f"{prefix}preset_error_mhz = {result['preset_error'] / 1e6:.3f}")
        # CPU of the open-loop run and this gear's closed run: one corner's loop run
        print(f"{prefix}cpu_minutes = {(cpu_total + result['cpu']) / 60:.2f}")
    print(f"wall_minutes = {(time.time() - wall) / 60:.2f}")


def closed_loop(run_dir, header, netlist, vdd, coarse, preset, ref_first, gear):
    """One closed run in its own folder; gives the loop's figures."""
    folder = run_dir / gear
    folder.mkdir(exist_ok=True)
    for name in (".spiceinit", "loop_cosim.vvp"):
        if (run_dir / name).exists():
            shutil.copy(run_dir / name, folder / name)
    stop = ref_first + (CYCLES + 1) * PERIOD + 1e-9
    text = deck(header, netlist, vdd, coarse, preset, ref_first, CYCLES + 2, ref_first, stop,
                "closed", gear)
    wave, cpu = simulate(folder, text, "closed")

    t = wave["t"]
    ref = measure.crossings(t, wave["ref"], vdd / 2, "rise")
    fb = measure.crossings(t, wave["fb"], vdd / 2, "rise")
    ref = ref[:CYCLES]
    if len(ref) < CYCLES:
        raise RuntimeError(f"closed loop, {gear}: {len(ref)} reference edges, {CYCLES} needed")
    offsets = measure.phase_offsets(ref, fb, PERIOD)
    held = measure.hold_cycles(offsets, WINDOW)
    try:
        settle = measure.settle_time(ref, offsets, WINDOW, ref[0])
    except ValueError:
        # never settled: the whole run
        settle = ref[-1] - ref[0]
    tail = ref[-max(held, 1):]
    codes = fine_codes(wave, tail + PERIOD / 2, vdd)
    preset_error = (np.mean(codes) - preset) * FINE_STEP

    last = (t >= ref[-32]) & (t <= ref[-1])
    power = -vdd * np.trapezoid(wave["isup"][last], t[last]) / (t[last][-1] - t[last][0])

    np.savetxt(run_dir / f"offsets_{gear}.txt",
               np.column_stack([ref, offsets, fine_codes(wave, ref + PERIOD / 2, vdd)]),
               header=f"{gear} gear: reference edge (s), feedback minus reference (s), fine code")
    return {"start_error": offsets[0], "final_offset": np.mean(offsets[-16:]), "held": held,
            "settle": settle, "power": power, "preset_error": preset_error, "cpu": cpu}


def read_params(path):
    """name = value lines of a fitted parameter file; any other line is an error."""
    params = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        name, equals, value = text.partition("=")
        try:
            if not equals:
                raise ValueError
            params[name.strip()] = float(value)
        except ValueError:
            raise ValueError(f"{path}:{number}: cannot parse {line.strip()!r}") from None
    return params


def loop_steps(params, f_dco):
    """Fine step and prop step (Hz) at f_dco."""
    if params is None:
        return FINE_STEP, PROP_STEP

    # df = f^3 / (2 f0^2) times a share of the tank capacitance at coarse 0, fine 0
    try:
        slope = f_dco**3 / (2 * params["dco_f0_hz"] ** 2)
        fine_step = slope * sum(params[f"dco_fine_share_{k}"] for k in range(7)) / 127
        prop_step = slope * params["dco_prop_share"]
    except KeyError as missing:
        raise RuntimeError(f"fitted parameters: no {missing}") from None
    return fine_step, prop_step


def preset_run(run_dir, header, netlist, vdd, coarse, fine=64, preload=None, name="preset"):
    """Short open-loop run: frequency, fb edges, buffer delay and prop level."""
    window_start, window_end = PRESET_SETTLE, PRESET_SETTLE + PRESET_PERIODS * PERIOD
    probe = window_end + 0.5e-9
    text = deck(header, netlist, vdd, coarse, fine, probe, 1, None, probe + 1.5e-9, name,
                probes=["xtop.prop"], preload=preload)
    wave, cpu = simulate(run_dir, text, name, ["prop"])
    t = wave["t"]
    fb = measure.crossings(t, wave["fb"], vdd / 2, "rise")
    inside = fb[(fb > window_start) & (fb < window_end)]
    if len(inside) < PRESET_EDGES:
        raise RuntimeError(f"preset run at coarse {coarse}: {len(inside)} feedback edges "
                           f"in the window, {PRESET_EDGES} needed")
    ref = measure.crossings(t, wave["ref"], vdd / 2, "rise")
    if len(ref) != 1:
        raise RuntimeError("preset run: the probe edge did not pass the reference buffer")
    prop = float(np.interp(inside[-1], t, wave["prop"]))
    return {"f_dco": 32 * (len(inside) - 1) / (inside[-1] - inside[0]), "edges": len(inside),
            "first_fb": inside[0], "buffer_delay": ref[0] - probe, "probe": probe,
            "prop_high": prop > 0.375 * vdd, "cpu": cpu}


def matched_reference(f_dco, prop_high, prop_step):
    """Reference period at which the loop is in lock: 32 periods of the frequency half-way
    between prop's states, from the state that the open-loop run held."""
    if not (np.isfinite(f_dco) and f_dco > 0 and prop_step > 0):
        raise RuntimeError(f"open-loop frequency {f_dco} Hz, prop step {prop_step} Hz")
    middle = f_dco + (prop_step / 2 if prop_high else -prop_step / 2)
    return 32 / middle, middle


def find_preset(run_dir, header, netlist, vdd, corner, codes, params):
    """Preset codes and the reference that puts the loop in lock at them.

    codes are the fit's codes for 4.0 GHz. One open-loop run of the closed runs' own deck,
    with those codes loaded at PRELOAD, gives the oscillator's frequency there, and the
    reference period is matched to it, since the codes step the oscillator by a quarter of
    the proportional step and the fit sits some MHz off this deck. A second run follows only
    where the frequency lies beyond TEN_REACH or the fine code beyond PRESET_FINE_REACH.
    """
    coarse, fine = codes
    cpu = 0.0
    for _ in range(4):
        found = preset_run(run_dir, header, netlist, vdd, coarse, fine, PRELOAD, "loaded")
        cpu += found["cpu"]
        print(f"preset run at coarse {coarse} fine {fine}: {found['f_dco'] / 1e9:.6f} GHz")
        fine_step, prop_step = loop_steps(params, found["f_dco"])
        period, middle = matched_reference(found["f_dco"], found["prop_high"], prop_step)
        if abs(middle - F_TARGET) <= TEN_REACH and abs(fine - 64) <= PRESET_FINE_REACH:
            break
        # codes the fit missed by more than the reach: move by what was measured
        wanted = int(round(fine + (middle - F_TARGET) / fine_step))
        if abs(wanted - 64) > PRESET_FINE_REACH:
            coarse, wanted = next_coarse(coarse, middle + (fine - 64) * fine_step), 64
        fine = wanted
    else:
        raise RuntimeError(f"no preset puts the oscillator within {TEN_REACH / 1e6:.0f} MHz of "
                           f"the target with fine within 64 +- {PRESET_FINE_REACH} at {corner}")

    return dict(found, coarse=coarse, fine=fine, period=period, offset=middle - F_TARGET,
                fine_step=fine_step, prop_step=prop_step, cpu=cpu)


def closed_ten(run_dir, header, netlist, vdd, preset, balance, gear):
    """Ten reference cycles closed in one gear, started from the preset codes near balance."""
    folder = run_dir / gear
    folder.mkdir(exist_ok=True)
    for name in (".spiceinit", "loop_cosim.vvp"):
        shutil.copy(run_dir / name, folder / name)

    # fb edge 0 lands where the preset run put it, since both runs are the
    # same circuit until the first reference edge
    start = balance + GEAR_START[gear]
    ref_first = preset["first_fb"] - start - preset["buffer_delay"]
    stop = ref_first + TEN_CYCLES * preset["period"] + 1e-9
    text = deck(header, netlist, vdd, preset["coarse"], preset["fine"], ref_first,
                TEN_CYCLES + 1, ref_first, stop, "ten", gear, probes=PROBES, preload=PRELOAD,
                period=preset["period"])
    wave, cpu = simulate(folder, text, "ten", PROBE_NAMES)
    result = analyse_ten(wave, vdd, balance, preset["prop_step"], gear, preset["prop_high"],
                         preset["period"])
    result["cpu"] = cpu
    write_cycles(folder / "cycles.txt", result, gear, balance)
    return result


def write_cycles(path, result, gear, balance):
    """The cycles table of one ten-cycle run; a cycle without a figure holds nan."""
    size = TEN_CYCLES

    def column(values):
        values = np.full(size, np.nan) if values is None else np.asarray(values, dtype=float)
        return np.append(values, np.full(size - values.size, np.nan))[:size]

    offsets = result["offsets"][:-1] if result["offsets"] is not None else None
    acts = result.get("acting")
    table = np.column_stack([result["ref"][:-1], column(offsets), result["decisions"],
                             result["prop"], result["fine"], result["fb_counts"],
                             column(None if acts is None else acts[1:])])
    np.savetxt(path, table, fmt="%.6e %.4e %d %.4f %d %d %.6e",
               header=f"{gear} gear, balance {balance:.4e} s: reference edge (s), "
                      "fb minus ref (s), early, prop (V), fine code, fb edges in the period, "
                      "tank frequency where the decision alone acts (Hz)")


def analyse_ten(wave, vdd, balance, prop_step, gear, prop_start, period=PERIOD):
    """Per-cycle table and the count, sign and frequency checks of one ten-cycle run.

    Decision k is judged on the tank's frequency from ACTS_BEGIN to ACTS_STOP after
    reference edge k + 1, where its code and prop alone act. acting[0] is that window
    after edge 0, where the preset codes and prop_start act.
    """
    t = wave["t"]
    ref = measure.crossings(t, wave["ref"], vdd / 2, "rise")
    fb = measure.crossings(t, wave["fb"], vdd / 2, "rise")
    if len(ref) != TEN_CYCLES + 1:
        raise RuntimeError(f"{len(ref)} reference edges, {TEN_CYCLES + 1} expected")
    if not (np.isfinite(prop_step) and prop_step > 0):
        raise RuntimeError(f"prop step {prop_step} Hz")

    # count: one fb edge within half a period of each reference edge, 32 oscillator
    # cycles a fb period
    fb_counts = measure.edges_per_period(fb, np.append(ref[:-1], ref[-2] + period) - period / 2)
    tank = measure.cubic_crossings(t, wave["tank_p"] - wave["tank_n"])
    fb_inside = fb[(fb > ref[0] - period / 2) & (fb < ref[-1] + period / 2)]
    dco_counts = measure.edges_per_period(tank, fb_inside) if len(fb_inside) > 1 else np.array([])
    count_errors = int(np.sum(fb_counts != 1) + np.sum(dco_counts != 32)
                       + max(0, TEN_CYCLES - len(dco_counts)))
    result = {"ref": ref, "fb_counts": fb_counts, "dco_counts": dco_counts,
              "count_errors": count_errors, "target": 32 / period, "prop_step": prop_step}

    # decision on edge k, retimed on the falling edge, read before edge k + 1
    middle = ref[:-1] + 0.875 * period
    result["decisions"] = (np.interp(middle, t, wave["early"]) > vdd / 2).astype(int)
    result["prop"] = np.interp(middle, t, wave["prop"])
    result["fine"] = fine_codes(wave, ref[:-1] + period / 2, vdd).astype(int)
    result["latency"] = bank_latency(wave, ref)
    failures = []
    if count_errors:
        failures.append(f"{count_errors} periods with a wrong count")
    result["failures"] = failures
    try:
        result["offsets"] = measure.phase_offsets(ref, fb, period)
    except ValueError as error:
        # a wrong count can leave a reference edge without its fb edge
        if not count_errors:
            raise
        result["offsets"] = None
        failures.append(f"no offsets: {error}")
        return result

    offsets, decisions = result["offsets"], result["decisions"]
    result["sign_errors"] = measure.sign_errors(offsets[:-1], decisions, balance, SIGN_TOLERANCE)
    if result["sign_errors"]:
        failures.append(f"{result['sign_errors']} decisions of the wrong sign")
    try:
        result["crossing"] = measure.crossing_time(ref, offsets, balance) - ref[0]
    except ValueError:
        result["crossing"] = None

    last = (t >= ref[-1 - POWER_CYCLES]) & (t <= ref[-1])
    result["power"] = -vdd * np.trapezoid(wave["isup"][last], t[last]) / (t[last][-1] - t[last][0])

    # The run stops 1 ns after its last edge, so the last decision has no window.
    try:
        acting = measure.window_frequencies(tank, ref[:-1], ACTS_BEGIN, ACTS_STOP)
    except ValueError as error:
        failures.append(f"no frequency where the decisions act: {error}")
        result["acting"] = None
        return result
    result["acting"] = acting
    commands = np.append(int(bool(prop_start)), decisions[:-1])
    judged = decisions[:-1]
    reversals, moves = measure.reversal_moves(acting, commands)
    result["reversals"] = reversals - 1
    result["reversal_moves"] = moves
    least = REVERSAL_SHARE * prop_step
    for k, move in zip(reversals - 1, moves):
        if move < least:
            before = "the start" if k == 0 else f"decision {k - 1}"
            failures.append(f"decision {k} ({'early' if judged[k] else 'late'}) moved the "
                            f"frequency {move / 1e6:+.3f} MHz from {before} the commanded way, "
                            f"less than {least / 1e6:.3f} MHz")
    result["margins"] = measure.side_margins(acting[1:], judged, result["target"])
    if gear == "tracking":
        least = SIDE_SHARE * prop_step
        for k, margin in enumerate(result["margins"]):
            if margin < least:
                failures.append(f"decision {k} ({'early' if judged[k] else 'late'}) left the "
                                f"frequency {margin / 1e6:+.3f} MHz on the side of 32 times the "
                                f"reference that moves the edge toward balance, less than "
                                f"{least / 1e6:.3f} MHz")
    return result


def bank_latency(wave, ref):
    """Reference edge to the fine bank's drive nodes at half of vvar, after the first edge:
    (latency s, code changes) from measure.code_latency, or None where the code never moved."""
    level = float(np.median(wave["vvar"])) / 2
    edges = {}
    for way in ("rise", "fall"):
        found = [measure.crossings(wave["t"], wave[f"drive{n}"], level, way) for n in range(7)]
        edges[way] = [e[e > ref[0]] for e in found]
    if not any(e.size for way in edges.values() for e in way):
        return None
    return measure.code_latency([ref] * 7, edges["rise"], edges["fall"], LATENCY_REACH)


def ten_cycle(run_dir, header, netlist, vdd, corner, codes, params=None,
              gears=("acquisition", "tracking"), complete=None):
    """Preset run, then ten closed reference cycles in each gear at once.

    codes are the preset (coarse, fine) to start from. params is the fitted parameter dict,
    or None for the design steps and balance point.
    complete, where given, returns the whole fitted dict once the preset is found, for a
    fit whose DCO part alone was ready when the preset search began.
    """
    run_dir = Path(run_dir)
    compile_logic(run_dir)
    preset = find_preset(run_dir, header, netlist, vdd, corner, codes, params)
    if complete is not None:
        params = complete()
    balance = BALANCE
    if params is not None:
        if "bbpd_offset_s" not in params:
            raise RuntimeError("fitted parameters: no bbpd_offset_s")
        balance = params["bbpd_offset_s"]

    with concurrent.futures.ThreadPoolExecutor(max_workers=len(gears)) as pool:
        jobs = {g: pool.submit(closed_ten, run_dir, header, netlist, vdd, preset, balance, g)
                for g in gears}
        results, failed = {}, {}
        for gear, job in jobs.items():
            try:
                results[gear] = job.result()
            except (RuntimeError, ValueError, OSError) as error:
                failed[gear] = error
    for gear in results:
        results[gear]["preset"] = preset
        results[gear]["balance"] = balance
    return results, failed


def cycle_rows(result):
    """One row of the cycles table for each decision: reference edge (ns from the first),
    fb minus ref (ps), decision, prop (V), fine code, and the tank's frequency where the
    decision acts against 32 times the reference (MHz); a missing figure is None."""
    ref = result["ref"]
    offsets = result["offsets"]
    acting = result.get("acting")
    rows = []
    for k in range(TEN_CYCLES):
        frequency = None
        if acting is not None and k + 1 < acting.size:
            frequency = (acting[k + 1] - result["target"]) / 1e6
        rows.append({"ref_ns": (ref[k] - ref[0]) * 1e9,
                     "offset_ps": None if offsets is None else offsets[k] * 1e12,
                     "early": int(result["decisions"][k]), "prop_v": float(result["prop"][k]),
                     "fine": int(result["fine"][k]), "acting_mhz": frequency})
    return rows


def row_text(row):
    offset = "-" if row["offset_ps"] is None else f"{row['offset_ps']:+8.3f}"
    acting = "-" if row["acting_mhz"] is None else f"{row['acting_mhz']:+7.3f}"
    return (f"{row['ref_ns']:7.3f} {offset:>8} {'early' if row['early'] else 'late':>5} "
            f"{row['prop_v']:6.3f} {row['fine']:4d} {acting:>7}")


ROW_HEADER = "ref (ns)  fb-ref (ps) decision prop (V) fine  acts (MHz from 32 fref)"


def print_ten(results, failed, wall, table=True):
    """Figures of the ten-cycle runs; the acquisition gear's have no prefix. table prints
    each gear's cycles table too."""
    preset = next(iter(results.values()))["preset"] if results else None
    if preset is not None:
        print(f"coarse = {preset['coarse']}")
        print(f"preset_fine = {preset['fine']}")
        print(f"preset_ghz = {preset['f_dco'] / 1e9:.6f}")
        print(f"open_prop_high = {int(preset['prop_high'])}")
        print(f"preset_offset_mhz = {preset['offset'] / 1e6:.3f}")
        print(f"reference_mhz = {1e-6 / preset['period']:.5f}")
        print(f"prop_step_mhz = {preset['prop_step'] / 1e6:.4f}")
        print(f"balance_ps = {next(iter(results.values()))['balance'] * 1e12:.2f}")
        print(f"open_cpu_minutes = {preset['cpu'] / 60:.2f}")
    for gear, error in failed.items():
        print(f"{gear} gear: ten-cycle run failed, no figures: {error}")
    for gear, result in results.items():
        prefix = "" if gear == "acquisition" else "tracking_"
        print(f"{prefix}count_errors = {result['count_errors']}")
        if result["latency"] is not None:
            print(f"{prefix}code_latency_ps = {result['latency'][0] * 1e12:.1f}")
        else:
            print(f"{gear} gear: the fine code did not move, no latency")
        if result["offsets"] is None:
            print(f"{prefix}check_failures = {len(result['failures'])}")
            for reason in result["failures"]:
                print(f"{gear} gear: check failed: {reason}")
            continue
        print(f"{prefix}start_error_ps = {(result['offsets'][0] - result['balance']) * 1e12:.2f}")
        print(f"{prefix}sign_errors = {result['sign_errors']}")
        if result["acting"] is not None:
            moves = result["reversal_moves"]
            print(f"{prefix}reversals = {moves.size}")
            if moves.size:
                print(f"{prefix}reversal_move_mhz = {np.min(moves) / 1e6:.3f}")
            if gear == "tracking":
                print(f"{prefix}side_margin_mhz = {np.min(result['margins']) / 1e6:.3f}")
        if gear == "acquisition":
            if result["crossing"] is not None:
                print(f"crossing_ns = {result['crossing'] * 1e9:.3f}")
            else:
                print("acquisition gear: the offset did not reach the balance point in ten cycles")
            print(f"power_mw = {result['power'] * 1e3:.3f}")
        print(f"{prefix}check_failures = {len(result['failures'])}")
        print(f"{prefix}cpu_minutes = {(result['cpu'] + result['preset']['cpu']) / 60:.2f}")
        for reason in result["failures"]:
            print(f"{gear} gear: check failed: {reason}")
        if table:
            print(f"{gear} gear, transistors: {ROW_HEADER}")
            for row in cycle_rows(result):
                print(f"  {row_text(row)}")
    print(f"wall_minutes = {(time.time() - wall) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, subprocess.CalledProcessError, OSError) as error:
        sys.exit(f"loop: {error}")
