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

CELLS = ["dco_core", "coil_tank", "coil_feed", "dco_buffer", "cml_div2", "cml_to_cmos",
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
# coarse codes that the open-loop search found at each corner
COARSE_GUESS = {"tt_1p20v_25c": 28, "ss_1p14v_125c": 18, "ff_1p26v_m40c": 38}
EDGE = 100e-12             # reference 10-90 edge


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
        run_dir = Path(args.out) if args.out else ROOT / "build" / "loop" / args.corner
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


def deck(header, netlist, vdd, coarse, preset, ref_first, ref_edges, start_at, stop, name,
         gear="acquisition"):
    """The loop deck; before the first reference edge both runs are the same circuit."""
    tie = {0: "sg13g2_tielo", 1: "sg13g2_tiehi"}
    lines = [f"hohlok {name}", f".include {header}"]
    if "sg13g2_stdcell" not in Path(header).read_text():
        lines.append(f".include {stdcells()}")
    lines.append(f".include {netlist}")
    lines += [f".include {ROOT / 'spice' / (u + '.sp')}" for u in UPPER]
    lines += ["",
              "* supply through the grid's resistance",
              "* An ideal source straight onto the circuit stopped runs with a time step too small",
              "* on its branch current.",
              f"vsup supply 0 {vdd}",
              "rgrid supply vdd 0.1",
              "",
              "* reference through 50 ohm with real edges, held low before its first edge"]
    if ref_edges:
        lines.append(f"vref refsrc 0 pulse(0 {vdd} {ref_first - EDGE / 1.6:.6e} {EDGE / 0.8:.3e} "
                     f"{EDGE / 0.8:.3e} {PERIOD / 2 - EDGE / 0.8:.6e} {PERIOD:.6e} {ref_edges})")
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
    pulse = "0"
    if start_at is not None:
        pulse = (f"pwl(0 0 {start_at - 4e-9:.6e} 0 {start_at - 3.9e-9:.6e} {vdd} "
                 f"{start_at + 3e-9:.6e} {vdd} {start_at + 3.1e-9:.6e} 0)")
    lines.append(f"vstart start_a 0 {pulse if gear == 'acquisition' else 0}")
    lines.append(f"vtrack track_a 0 {pulse if gear == 'tracking' else 0}")
    for n, bit in enumerate(bits(preset, 7)):
        lines.append(f"vp{n} p{n}_a 0 {bit * vdd}")
    for n, bit in enumerate(bits(KICK, 4)):
        lines.append(f"vk{n} k{n}_a 0 {bit * vdd}")
    lines += [
        "ain [ref early rst_a start_a track_a p6_a p5_a p4_a p3_a p2_a p1_a p0_a k3_a k2_a k1_a k0_a]",
        "+ [clk_d early_d rst_d start_d track_d p6 p5 p4 p3 p2 p1 p0 k3 k2 k1 k0] adc",
        f".model adc adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12",
        "afilter [clk_d rst_d early_d start_d track_d p6 p5 p4 p3 p2 p1 p0 k3 k2 k1 k0]",
        "+ [d6 d5 d4 d3 d2 d1 d0 tracking acquiring at_rail rail_high rc5 rc4 rc3 rc2 rc1 rc0] filter",
        '.model filter d_cosim simulation="ivlng" sim_args=["loop_cosim.vvp"] delay=250e-12',
        "aout [d6 d5 d4 d3 d2 d1 d0] [fine6 fine5 fine4 fine3 fine2 fine1 fine0] dac",
        f".model dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=40e-12 t_fall=40e-12",
        "",
        "* start kick, 120 fC across the tank",
        "* An .ic on the tank nodes stopped runs at start-up with a time step too small.",
        "ikick xtop.tank_n xtop.tank_p pulse(0 2m 20p 20p 20p 40p 1)",
        "* Trapezoidal rule: Gear ran the ff run past the varactor gate node where this one",
        "* stops (see the design failures), but took a third longer, too long for CI.",
        ".options method=trap klu",
        "",
        ".control",
        "set num_threads=1",
        "* every step at the 5 ps limit, as in the banks bench, so that open and closed runs step alike",
        "set xtrtol=100",
        "save v(ref_in) v(ref) v(fb) i(vsup) v(fine0) v(fine1) v(fine2) v(fine3) v(fine4) v(fine5) v(fine6)",
        f"tran 1e-12 {stop:.6e} 0 {MAX_STEP:.1e}",
        "set wr_singlescale",
        f"wrdata {name}.txt v(ref_in) v(ref) v(fb) i(vsup) v(fine0) v(fine1) v(fine2) v(fine3) v(fine4) v(fine5) v(fine6)",
        ".endc",
        ".end"]
    return "\n".join(lines) + "\n"


def simulate(run_dir, text, name):
    path = run_dir / f"{name}.sp"
    path.write_text(text)
    _, cpu = ngrun.run_timed(path, run_dir, timeout=4 * 3600)
    data = np.loadtxt(run_dir / f"{name}.txt")
    if data.ndim != 2 or data.shape[1] != 12 or not np.all(np.isfinite(data)):
        raise RuntimeError(f"{name}: unreadable waveform file")
    columns = ["t", "ref_in", "ref", "fb", "isup"] + [f"fine{n}" for n in range(7)]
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
    args = parser.parse_args()

    corner = os.environ.get("SIGNOFF_CORNER", args.corner)
    if args.corners and corner not in args.corners:
        sys.exit(f"loop: not run at {corner}: the 100-cycle transistor loop takes over an hour "
                 f"of CPU a corner, so it is run at {', '.join(args.corners)} alone, and the "
                 "two-run form that stands in at the other corners is not built yet")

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
        for attempt in range(4):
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


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, subprocess.CalledProcessError, OSError) as error:
        sys.exit(f"loop: {error}")
