#!/usr/bin/env python3
"""Each block's share of the supply sensitivity at one corner.

Every block of the oscillator, its bias, the tank buffers, the feedback chain and a copy of the
reference path runs on a supply of its own, and each run but the first raises one of them, so
that a block's share is its run's move against the first: the tank frequency (prop held high,
the reference held low), the feedback edge's delay from the tank crossing that launches it, and
the reference path's delay. The bias's share is split over its lines by a source in series with
each line.
"""

import argparse
import concurrent.futures
import shutil
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import ngrun  # noqa: E402

CELLS = ["dco_core", "coil_tank", "tank_wiring", "coil_feed", "dco_buffer", "cml_div2",
         "cml_to_cmos", "tspc_div16", "tspc_count16", "bbpd_saff", "bbpd_retime", "bias_rppd",
         "postdiv", "out_driver", "ref_buffer"]
EXTRACTED = ROOT / "build" / "extracted" / "dco_core_merged.spice"
STEP_V = 0.030
STOP = 20.0013e-9          # off the 5 ps grid: a stop on it left a last step of 1e-23 s
MAX_STEP = 5e-12
WINDOW = (8e-9, 18e-9)       # tank frequency and bias lines, after the coupling caps settle
CHAIN_FROM = 8e-9            # feedback edges traced from here to the end
REF_PERIOD = 8e-9
REF_FIRST = 9e-9
REF_EDGE = 100e-12           # 10-90
COARSE = 18                  # 3.996 GHz at fine 64 at tt, on the extracted core
FINE = 64
BIAS_LINES = ["vbp", "vvar", "vb", "vbn"]

# supply domains, each a block or a group that shares one row of the table
DOMAINS = {
    "feed": "pair through the feed coil and resistor (coil_feed)",
    "banks": "dco_core's own supply (bank switches and drivers)",
    "bias": "bias_rppd, every line",
    "fb_buffer": "feedback dco_buffer",
    "out_buffer": "output dco_buffer",
    "div2": "cml_div2",
    "c2c": "cml_to_cmos",
    "tspc": "tspc_div16",
    "prop_driver": "bbpd_retime (proportional driver)",
    "code_buffers": "code buffers to the banks",
    "ref_buffer": "ref_buffer",
}
# Rows with a bias line shifted by the bias run's move of it. The pair's gate bias is referred
# to the supply, so the pair's row steps its feed with vbp following one to one, and the vbp row
# carries only vbp's departure from that; vvar and the tails are referred to vss.
SPLITS = {"pair": (("feed",), {"vbp": 1.0}), "vbp": ((), {"vbp": "tracking"}),
          "vvar": ((), {"vvar": "move"}), "tails": ((), {"vb": "move", "vbn": "move"})}
ROWS = ["pair", "banks", "vbp", "vvar", "tails", "fb_buffer", "out_buffer", "prop_driver",
        "code_buffers", "div2", "c2c", "tspc", "ref_buffer", "bias", "all"]
SUMMED = ROWS[:-2]
COLUMNS = ["t", "tank_p", "tank_n", "div2_p", "div2_n", "clk2g", "fb", "prop", "ref_in", "ref",
           "vbp", "vvar", "vb", "vbn"]


def supplies(vdd, stepped=(), step=STEP_V):
    """Each domain's supply in one run: the stepped ones raised by step, 'all' every one."""
    every = list(DOMAINS) + ["rest"]
    raised = every if "all" in stepped else list(stepped)
    unknown = [d for d in raised if d not in every]
    if unknown:
        raise ValueError(f"no supply domain {', '.join(unknown)}")
    return {d: vdd + (step if d in raised else 0.0) for d in every}


def deck(header, netlist, vdd, levels, shifts=None, name="run", coarse=COARSE, fine=FINE):
    """One run's deck: levels maps each domain to its supply, shifts each bias line to the
    voltage in series with it."""
    shifts = {line: 0.0 for line in BIAS_LINES} | dict(shifts or {})
    code = [(coarse >> n) & 1 for n in range(6)] + [(fine >> n) & 1 for n in range(7)]
    names = [f"coarse{n}" for n in range(6)] + [f"fine{n}" for n in range(7)]
    lines = [f"supply shares {name}", f".include {header}", f".include {netlist}", "",
             "* one supply a block", "vss vss 0 0"]
    lines += [f"vd_{d} vdd_{d} 0 {v:.6g}" for d, v in levels.items()]
    lines += ["", "* bias, with a source in series with each line",
              "xtie en_logic vdd_rest vss sg13g2_tiehi",
              "xben en en_logic vdd_rest vss sg13g2_buf_2",
              "xbias en vbn_b vbp_b vb_b vvar_b vdd_bias vss bias_rppd"]
    lines += [f"vs_{line} {line} {line}_b {shifts[line]:.6g}" for line in BIAS_LINES]
    lines += ["", "* codes through the code buffers"]
    for net, bit in zip(names, code):
        lines.append(f"xb{net} {net} {'vdd_code_buffers' if bit else 'vss'} vdd_code_buffers vss "
                     "sg13g2_buf_2")
        lines.append(f"cw{net} {net} vss 20f")
    lines += ["", "* divider running, counter cleared, output at 4 ghz"]
    for net, level in (("hold", 0), ("cnt_en", 0), ("cnt_clr", 1), ("sel0", 0), ("sel1", 0)):
        lines.append(f"xb{net} {net} {'vdd_rest' if level else 'vss'} vdd_rest vss sg13g2_buf_2")
    lines += [
        "",
        "* oscillator as in dco_osc",
        "xcore tank_p tank_n cs vbp vvar coarse0 coarse1 coarse2 coarse3 coarse4 coarse5",
        "+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 prop vdd_banks vss dco_core",
        "xwire tank_p tank_n coil_p coil_n tank_wiring",
        "xtank coil_p coil_n vss coil_tank",
        "xfeed vdd_feed cs coil_feed",
        "",
        "* feedback path",
        "xbuffb tank_p tank_n fbc_p fbc_n vb vdd_fb_buffer vss dco_buffer",
        "xdiv2 fbc_p fbc_n div2_p div2_n vbn vdd_div2 vss cml_div2",
        "xc2c div2_p div2_n clk2g vdd_c2c vss cml_to_cmos",
        "xdiv16 clk2g hold fb fb_b q0 q1 q2 vdd_tspc vss tspc_div16",
        "xcount clk2g cnt_en cnt_clr cnt0 cnt1 cnt2 cnt3 vdd_rest vss tspc_count16",
        "cwclk2g clk2g vss 10f",
        "",
        "* detector with its reference held low, so prop holds its state",
        "xrefbuf vss ref_held vdd_rest vss ref_buffer",
        "xsaff ref_held fb fb_b decide decide_b vdd_rest vss bbpd_saff",
        "xretime ref_held decide early prop vvar vdd_prop_driver vss bbpd_retime",
        "cwrefh ref_held vss 15f",
        "cwfb fb vss 10f",
        "cwfbb fb_b vss 10f",
        "cwprop prop vss 15f",
        "cwearly early vss 5f",
        "",
        "* reference path copy into a detector's clock pins, with its own edges",
        f"vref refsrc 0 pulse(0 {vdd} {REF_FIRST - REF_EDGE / 1.6:.6e} {REF_EDGE / 0.8:.3e} "
        f"{REF_EDGE / 0.8:.3e} {REF_PERIOD / 2 - REF_EDGE / 0.8:.6e} {REF_PERIOD:.6e} 2)",
        "rref refsrc ref_in 50",
        "cpad ref_in vss 150f",
        "xrefcopy ref_in ref vdd_ref_buffer vss ref_buffer",
        "xsaffcopy ref vss vdd_rest dcopy dcopy_b vdd_rest vss bbpd_saff",
        "xretimecopy ref dcopy earlycopy propcopy vvar vdd_rest vss bbpd_retime",
        "cwref ref vss 15f",
        "cwpropc propcopy vss 15f",
        "",
        "* output path",
        "xbufout tank_p tank_n outc_p outc_n vb vdd_out_buffer vss dco_buffer",
        "xpost outc_p outc_n sel0 sel1 post_p post_n vbn vdd_rest vss postdiv",
        "xout post_p post_n clk_out_p clk_out_n vbn vdd_rest vss out_driver",
        "cwoutp clk_out_p vss 50f",
        "cwoutn clk_out_n vss 50f",
        "xmrp rxp clk_out_p rxs vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.76p ad=0.76p ps=5.52u pd=5.52u",
        "xmrn rxn clk_out_n rxs vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.76p ad=0.76p ps=5.52u pd=5.52u",
        "rrxp vdd_rest rxp 2k",
        "rrxn vdd_rest rxn 2k",
        "rrxs rxs vss 2k",
        "",
        "* kick close to the final swing",
        "ikick tank_n tank_p pulse(0 26m 0 10p 10p 50p 1)",
        "",
        "* latches held in one state through the operating point",
        "* The decision and the retiming flop high, so prop sits at vvar and the run passes",
        "* through the proportional driver's high level, whose supply is vvar.",
        f".ic v(decide)={vdd} v(decide_b)=0",
        f".ic v(xretime.xflop.net4)={vdd} v(xretime.xflop.net6)=0",
        f".ic v(dcopy)=0 v(dcopy_b)={vdd}",
        f".ic v(xretimecopy.xflop.net6)={vdd} v(xretimecopy.xflop.net4)=0",
        f".ic v(xc2c.c_p)={vdd} v(xc2c.c_n)=0",
        ".ic v(div2_p)=1.2 v(div2_n)=0.8",
        ".ic v(xpost.c2_p)=1.2 v(xpost.c2_n)=0.8 v(xpost.c4_p)=1.2 v(xpost.c4_n)=0.8",
        "",
        ".options method=trap klu rshunt=1e10 trtol=100",
        "",
        ".control",
        "set num_threads=1",
        f"save {' '.join(f'v({c})' for c in COLUMNS[1:])}",
        f"tran 1e-12 {STOP:.6e} 0 {MAX_STEP:.1e}",
        "set wr_singlescale",
        f"wrdata {name}.txt {' '.join(f'v({c})' for c in COLUMNS[1:])}",
        ".endc",
        ".end"]
    return "\n".join(lines) + "\n"


def read_wave(path):
    """Columns of a run's waveform file; ValueError when it is out of form."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: {error}") from None
    if data.shape[1] != len(COLUMNS) or data.shape[0] < 100 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: unreadable waveform file")
    return {c: data[:, i] for i, c in enumerate(COLUMNS)}


def measure_run(wave, vdd, window=WINDOW, chain_from=CHAIN_FROM):
    """Tank frequency, feedback chain delay by stage, reference path delay and bias lines.

    Each feedback rise after chain_from is traced back through the last clk2g rise, the last
    rising div2 crossing and the last falling tank crossing before it, which holds while each
    stage is faster than its input's period. Levels are the nominal mid-rail, where the
    detector on its own supply takes its inputs.
    """
    t = wave["t"]
    tank = wave["tank_p"] - wave["tank_n"]
    rises = measure.crossings(t, tank, 0.0, "rise")
    inside = rises[(rises >= window[0]) & (rises <= window[1])]
    if inside.size < 10:
        raise ValueError(f"{inside.size} tank cycles in the window")
    frequency = (inside.size - 1) / (inside[-1] - inside[0])

    half = vdd / 2
    fb = measure.crossings(t, wave["fb"], half, "rise")
    fb = fb[fb >= chain_from]
    if fb.size == 0:
        raise ValueError("no feedback edge to trace")
    clk2g = measure.crossings(t, wave["clk2g"], half, "rise")
    div2 = measure.crossings(t, wave["div2_p"] - wave["div2_n"], 0.0, "rise")
    falls = measure.crossings(t, tank, 0.0, "fall")
    stages = []
    for edge in fb:
        c = clk2g[clk2g < edge]
        d = div2[div2 < (c[-1] if c.size else -1)]
        f = falls[falls < (d[-1] if d.size else -1)]
        if not (c.size and d.size and f.size):
            raise ValueError(f"feedback edge at {edge:.4e} s not traced to the tank")
        stages.append((d[-1] - f[-1], c[-1] - d[-1], edge - c[-1]))
    stages = np.mean(np.array(stages), axis=0)

    ref_in = measure.crossings(t, wave["ref_in"], half, "rise")
    ref = measure.crossings(t, wave["ref"], half, "rise")
    if ref_in.size == 0 or ref.size != ref_in.size:
        raise ValueError(f"{ref_in.size} reference edges in, {ref.size} out")
    ref_delay = float(np.mean(ref - ref_in))
    if not 0 < ref_delay < REF_PERIOD / 2:
        raise ValueError(f"reference path delay {ref_delay:.3e} s")

    span = (t >= window[0]) & (t <= window[1])
    lines = {line: float(np.mean(wave[line][span])) for line in BIAS_LINES}
    return {"f_tank": frequency, "stages": stages, "chain": float(np.sum(stages)),
            "ref_delay": ref_delay, "prop": float(np.mean(wave["prop"][span])),
            "lines": lines, "fb_edges": int(fb.size)}


def shares(runs, step=STEP_V):
    """Each row's change against the nominal run, per volt and per millivolt.

    runs maps "nominal" and each row to measure_run's result. A stage that moves by more
    than half of its input's period (a tank period for the first two, two for the last) may
    have been traced to another edge, and fails the table.
    """
    if "nominal" not in runs:
        raise ValueError("no nominal run")
    base = runs["nominal"]
    period = 1 / base["f_tank"]
    table = {}
    for row, run in runs.items():
        if row == "nominal":
            continue
        moves = np.asarray(run["stages"]) - np.asarray(base["stages"])
        if abs(moves[0]) > period / 2 or abs(moves[1]) > period or abs(moves[2]) > period:
            raise ValueError(f"{row}: a chain stage moved by more than half its input period")
        chain = run["chain"] - base["chain"]
        ref = run["ref_delay"] - base["ref_delay"]
        df = run["f_tank"] - base["f_tank"]
        table[row] = {"df_hz": df, "mhz_per_v": df / step / 1e6,
                      "chain_ps": chain * 1e12, "chain_ps_per_mv": chain * 1e12 / (step * 1e3),
                      "stages_ps": moves * 1e12,
                      "ref_ps": ref * 1e12, "ref_ps_per_mv": ref * 1e12 / (step * 1e3),
                      "edge_ps_per_mv": (chain - ref) * 1e12 / (step * 1e3)}
    return table


def line_shifts(nominal, bias):
    """Shift of each bias line between the nominal run and the bias run (V)."""
    return {line: bias["lines"][line] - nominal["lines"][line] for line in BIAS_LINES}


def split_shifts(kinds, moved, step=STEP_V):
    """Series voltages of one split row: a number is that share of the step, "move" the bias
    run's move of the line, "tracking" its move less the step."""
    shifts = {}
    for line, kind in kinds.items():
        if kind == "move":
            shifts[line] = moved[line]
        elif kind == "tracking":
            shifts[line] = moved[line] - step
        else:
            shifts[line] = float(kind) * step
    return shifts


def run_one(run_dir, header, netlist, vdd, row, stepped, shifts=None, codes=(COARSE, FINE)):
    folder = run_dir / row
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(run_dir / ".spiceinit", folder / ".spiceinit")
    text = deck(header, netlist, vdd, supplies(vdd, stepped), shifts, row, *codes)
    (folder / f"{row}.sp").write_text(text)
    _, cpu = ngrun.run_timed(folder / f"{row}.sp", folder, timeout=3 * 3600)
    result = measure_run(read_wave(folder / f"{row}.txt"), vdd)
    result["cpu"] = cpu
    return result


def print_table(table, runs, corner):
    print(f"supply shares at {corner}, each row's supply raised by {STEP_V * 1e3:.0f} mV")
    print(f"{'row':14s} {'df MHz':>8s} {'MHz/V':>8s} {'chain ps':>9s} {'ps/mV':>7s} "
          f"{'buf+div2':>9s} {'c2c':>7s} {'tspc':>7s} {'ref ps':>7s} {'edge ps/mV':>10s}")
    for row in ROWS:
        if row not in table:
            continue
        r = table[row]
        s = r["stages_ps"]
        print(f"{row:14s} {r['df_hz'] / 1e6:8.3f} {r['mhz_per_v']:8.2f} {r['chain_ps']:9.2f} "
              f"{r['chain_ps_per_mv']:7.3f} {s[0]:9.2f} {s[1]:7.2f} {s[2]:7.2f} "
              f"{r['ref_ps']:7.2f} {r['edge_ps_per_mv']:10.3f}")
    for row in ROWS:
        if row in table:
            r = table[row]
            print(f"{row}_mhz_per_v = {r['mhz_per_v']:.3f}")
            print(f"{row}_chain_ps_per_mv = {r['chain_ps_per_mv']:.4f}")
            print(f"{row}_ref_ps_per_mv = {r['ref_ps_per_mv']:.4f}")
    base = runs["nominal"]
    print(f"nominal_f_tank_ghz = {base['f_tank'] / 1e9:.6f}")
    print(f"nominal_chain_ps = {base['chain'] * 1e12:.2f}")
    print(f"nominal_ref_delay_ps = {base['ref_delay'] * 1e12:.2f}")
    print(f"nominal_prop_v = {base['prop']:.4f}")
    for line, value in base["lines"].items():
        print(f"nominal_{line}_v = {value:.4f}")
    if "bias" in runs:
        for line, value in line_shifts(base, runs["bias"]).items():
            print(f"bias_{line}_shift_mv = {value * 1e3:.3f}")
    parts = [r for r in SUMMED if r in table]
    if "all" in table and parts:
        print(f"sum_of_blocks_mhz_per_v = {sum(table[r]['mhz_per_v'] for r in parts):.3f}")
        print(f"sum_of_blocks_chain_ps_per_mv = "
              f"{sum(table[r]['chain_ps_per_mv'] for r in parts):.4f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="tt_1p20v_25c")
    parser.add_argument("--out")
    parser.add_argument("--extracted", default=str(EXTRACTED))
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--coarse", type=int, default=COARSE)
    parser.add_argument("--fine", type=int, default=FINE)
    args = parser.parse_args()

    run_dir = Path(args.out) if args.out else ROOT / "build" / "supply_blocks" / args.corner
    extracted = Path(args.extracted)
    if not extracted.is_file():
        raise RuntimeError(f"no extracted core {extracted}: run make extract")
    if run_dir.exists():
        shutil.rmtree(run_dir)
    ngrun.prepare(run_dir, args.corner, 0)
    netlist = run_dir / "cells.spice"
    netlist.write_text(ngrun.cells_netlist(CELLS, extracted))
    header = (run_dir / "header.spice").resolve()
    netlist = netlist.resolve()
    vdd = float(ngrun.corner(args.corner)["vdd"])
    wall = time.time()

    first = {"nominal": (), "bias": ("bias",)}
    plain = {row: (row,) for row in ROWS if row in DOMAINS and row != "bias"}
    plain["all"] = ("all",)
    runs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        codes = (args.coarse, args.fine)
        jobs = {row: pool.submit(run_one, run_dir, header, netlist, vdd, row, stepped,
                                 codes=codes)
                for row, stepped in first.items()}
        runs.update({row: job.result() for row, job in jobs.items()})
        moved = line_shifts(runs["nominal"], runs["bias"])
        jobs = {row: pool.submit(run_one, run_dir, header, netlist, vdd, row, stepped,
                                 split_shifts(kinds, moved), codes)
                for row, (stepped, kinds) in SPLITS.items()}
        jobs |= {row: pool.submit(run_one, run_dir, header, netlist, vdd, row, stepped,
                                  codes=codes)
                 for row, stepped in plain.items()}
        runs.update({row: job.result() for row, job in jobs.items()})

    print(f"coarse = {args.coarse}")
    print(f"fine = {args.fine}")
    print_table(shares(runs), runs, args.corner)
    print(f"cpu_minutes = {sum(r['cpu'] for r in runs.values()) / 60:.2f}")
    print(f"wall_minutes = {(time.time() - wall) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        sys.exit(f"supply_blocks: {error}")
