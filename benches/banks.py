#!/usr/bin/env python3
"""Oscillator bank figures for one corner and one mismatch sample.

Run by signoff with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set, or by
hand with --corner (and --seed, --out), which builds its own header and netlist.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))

from ngrun import cells_netlist, prepare, spiceinit  # noqa: E402
from measure import compose_bands  # noqa: E402

CELLS = ["dco_core", "coil_tank", "tank_wiring", "coil_feed", "dco_buffer", "bias_rppd"]
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# Each run: the kick, settling, then the frequency over CYCLES tank cycles from
# settle and the swing and stress from stress to stop.
# LONG reads the steps, which are differences of under 0.1 % between two runs. SHORT reads
# a sample's band and stress points alone: against LONG, by hand on the drawn core at the
# three corners, the band edges moved by at most 0.15 MHz, the overlap by at most 0.24 points
# of the fine range and the largest stress by at most 0.2 mV, in two thirds of the time.
# In SHORT the prop step at coarse 32 read 975 kHz where LONG read 1004, too coarse for a step.
LONG = {"settle": 4e-9, "stop": 12e-9, "stress": 8e-9, "cycles": 24}
SHORT = {"settle": 3e-9, "stop": 8e-9, "stress": 5e-9, "cycles": 16}

# the 14 band points, then fine and proportional steps at coarse 0, 32 and 63
BAND = [(0, 0, 0), (63, 127, 0)]
for bit in range(6):
    BAND += [(2**bit - 1, 127, 0), (2**bit, 0, 0)]
STEPS = [(32, 127, 0), (63, 0, 0), (0, 0, 1), (32, 0, 1), (63, 0, 1)]
RUNS = BAND + STEPS
# prop high at the band's top set the worst stress of two samples in the CI run of 08ce8c3
STRESS_RUNS = BAND + [(0, 0, 1)]

POINT = re.compile(r"^run_c(\d+)_f(\d+)_p(\d)_(freq|amp|stress)\s*=\s*(\S+)\s*$")
GAIN = re.compile(r"^startup gon=(\S+) goff=(\S+)\s*$")
BAD = re.compile(r"\berror\b|fatal|no such|could not|timestep too small|out of interval",
                 re.IGNORECASE)


def stress_pairs():
    """Node pairs across the gate oxide of every device that sees the tank."""
    core = "xosc.xcore"
    pairs = []
    for side in "pn":
        gate = f"{core}.gate_{side}"
        pairs += [(gate, "xosc.cs"), (gate, f"tank_{side}")]
    pairs.append(("tank_p", "tank_n"))
    for bit in range(6):
        for node in (f"{core}.sp{bit}", f"{core}.sn{bit}"):
            pairs.append((f"{core}.gate{bit}", node))
    for bit in range(7):
        for tank in ("tank_p", "tank_n"):
            pairs.append((tank, f"{core}.drive{bit}"))
    for tank in ("tank_p", "tank_n"):
        pairs.append((tank, "prop"))
    for buffer, outputs in (("xbuf1", ("div_p", "div_n")), ("xbuf2", ("post_p", "post_n"))):
        for side, out in zip("pn", outputs):
            pairs += [(f"{buffer}.gate_{side}", out), (f"{buffer}.gate_{side}", "vdd")]
    return pairs


def alter_lines(coarse, fine, prop, vdd):
    lines = [f"alter vc{bit} dc = {vdd if coarse >> bit & 1 else 0}" for bit in range(6)]
    lines += [f"alter vf{bit} dc = {vdd if fine >> bit & 1 else 0}" for bit in range(7)]
    lines.append(f"alter vp dc = {0.9 if prop else 0}")
    return lines


def window_lines(window):
    """One run's transient and its frequency (freq), swing (amp) and stress window (window)."""
    settle, stop, stress, cycles = (window[k] for k in ("settle", "stop", "stress", "cycles"))
    if not 0 < settle < stress < stop or cycles < 8:
        raise ValueError(f"banks: window {window} does not hold its cycles")
    return [
        f"tran 5p {stop:g} 0 5p",
        "let vd = v(tank_p) - v(tank_n)",
        f"meas tran t_first when vd=0 rise=1 from={settle:g} >> measures.log",
        f"meas tran t_last when vd=0 rise={cycles + 1} from={settle:g} >> measures.log",
        f"meas tran peak max v(tank_p) from={stress:g} to={stop:g} >> measures.log",
        f"meas tran trough min v(tank_p) from={stress:g} to={stop:g} >> measures.log",
        f"let freq = {cycles} / (t_last - t_first)",
        "let amp = (peak - trough) / 2",
        f"let window = time ge {stress:g}",
    ]


def deck(header, netlist, stdcells, vdd, runs=RUNS, startup=True, window=LONG):
    measured = window_lines(window)
    lines = [
        "banks: dco_osc with both buffers, band edges, carries, steps and start-up gain",
        f".include {header}",
    ]
    if stdcells:
        lines.append(f".include {stdcells}")
    lines += [
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'dco_osc.sp'}",
        "",
        "* input pair of a cml stage with a 1 mA tail and rppd loads, standing in for cml_div2 and postdiv",
        ".subckt banks_next_stage in_p in_n vb vdd vss",
        "xm1 out_n in_p tail vss sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u",
        "xm2 out_p in_n tail vss sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u",
        "xm3 tail vb vss vss sg13_lv_nmos w=2u l=0.5u m=10 as=0.68p ad=0.68p ps=4.68u pd=4.68u",
        "xr1 vdd out_n vss rppd w=1u l=1.3u b=0",
        "xr2 vdd out_p vss rppd w=1u l=1.3u b=0",
        "cw1 out_n vss 10f",
        "cw2 out_p vss 10f",
        ".ends",
        "",
        "vcore vdd_core 0 {vdd}",
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "",
        "* the oscillator's own bias, enabled from the supply: vbp from the pair replica,",
        "* vvar from its regulator, vb for the buffers and their next stages",
        "xbias vdd vbn vbp_bias vb vvar vdd vss bias_rppd",
        "* vbp reaches the pair through rbp; the start-up gain's second run opens rbp and",
        "* closes rcut, which pulls the pair's gates to the supply and leaves vvar and vb in place",
        "rbp vbp_bias vbp 1m",
        "rcut vdd_core vbp 1e12",
        "",
        "* codes through 1 kohm, set between runs",
    ]
    for bit in range(6):
        lines += [f"vc{bit} code_c{bit} 0 0", f"rc{bit} code_c{bit} coarse{bit} 1k"]
    for bit in range(7):
        lines += [f"vf{bit} code_f{bit} 0 0", f"rf{bit} code_f{bit} fine{bit} 1k"]
    lines += ["vp code_p 0 0", "rp code_p prop 1k", ""]
    lines += [
        "xosc tank_p tank_n vbp vvar coarse0 coarse1 coarse2 coarse3 coarse4 coarse5",
        "+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 prop vdd_core vss dco_osc",
        "xbuf1 tank_p tank_n div_p div_n vb vdd vss dco_buffer",
        "xbuf2 tank_p tank_n post_p post_n vb vdd vss dco_buffer",
        "xload1 div_p div_n vb vdd vss banks_next_stage",
        "xload2 post_p post_n vb vdd vss banks_next_stage",
        "",
        "* steps held at the 5 ps limit, so the trapezoidal shift of (omega h)^2/12 is the same in every run;",
        "* KLU gave the same figures to eight digits in 3 % less time",
        ".option trtol=100 klu",
        "",
        "* 1.56 pC kick, close to the final swing, so each run settles within a few ns",
        "ikick tank_n tank_p pulse(0 26m 0 10p 10p 50p 1)",
        "* differential probe for the start-up gain",
        "iprobe tank_n tank_p dc 0 ac 0",
        "",
        ".control",
    ]

    pairs = stress_pairs()
    for coarse, fine, prop in runs:
        lines += alter_lines(coarse, fine, prop, vdd)
        lines += measured + ["let stress = 0"]
        for a, b in pairs:
            lines += [
                f"let across = vecmax(abs(v({a}) - v({b})) * window)",
                "if across > stress",
                "let stress = across",
                "end",
            ]
        for quantity in ("freq", "amp", "stress"):
            name = f"run_c{coarse}_f{fine}_p{prop}_{quantity}"
            lines += [f"let {name} = {quantity}", f"print {name}"]

    if not startup:
        return "\n".join(lines + [".endc", ".end"]) + "\n"

    # The start-up gain is the pair's negative conductance over the loss of the loaded tank,
    # both taken at the tank's resonance from the differential admittance at the operating
    # point. The loss is measured with the pair cut off (its gates taken from the bias and
    # pulled to the supply), and the pair's conductance is the drop from that to the admittance
    # with the pair biased.
    lines += alter_lines(63, 127, 0, vdd)
    lines += [
        "alter ikick pulse = [ 0 0 0 10p 10p 50p 1 ]",
        "alter iprobe ac = 1",
        "ac lin 301 2.5g 5.5g",
        "let y = 1 / (v(tank_p) - v(tank_n))",
        "let y_re = real(y)",
        "let y_im = imag(y)",
        "meas ac g_on find y_re when y_im=0 cross=1 >> measures.log",
        'set g_on_value = "$&g_on"',
        "alter rbp = 1e12",
        "alter rcut = 1m",
        "ac lin 301 2.5g 5.5g",
        "let y = 1 / (v(tank_p) - v(tank_n))",
        "let y_re = real(y)",
        "let y_im = imag(y)",
        "meas ac g_off find y_re when y_im=0 cross=1 >> measures.log",
        'echo "startup gon=$g_on_value goff=$&g_off"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def number(text):
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(text)
    return value


def simulate(run_dir, header, netlist, stdcells, vdd, runs=RUNS, startup=True, window=LONG):
    run_dir = Path(run_dir)
    (run_dir / ".spiceinit").write_text(spiceinit())
    (run_dir / "banks.sp").write_text(deck(header, netlist, stdcells, vdd, runs, startup, window))
    measures = run_dir / "measures.log"
    if measures.exists():
        measures.unlink()
    env = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "banks.sp"], cwd=run_dir, env=env,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (run_dir / "run.log").write_text(log)
    text = log + (measures.read_text() if measures.exists() else "")
    bad = [line for line in text.splitlines() if BAD.search(line)]
    if result.returncode != 0 or bad:
        sys.stderr.write(log[-3000:])
        sys.exit("banks: ngspice failed: " + "; ".join(bad[:3]))

    values, gain = {}, None
    for line in log.splitlines():
        match = POINT.match(line.strip())
        if match:
            run = tuple(int(match.group(k)) for k in (1, 2, 3))
            values.setdefault(run, {})[match.group(4)] = number(match.group(5))
        match = GAIN.match(line.strip())
        if match:
            gain = (number(match.group(1)), number(match.group(2)))
    points = {run: (found["freq"], found["amp"], found["stress"])
              for run, found in values.items() if len(found) == 3}
    missing = [run for run in runs if run not in points]
    if missing or (startup and gain is None):
        sys.exit(f"banks: no result for {missing or 'the start-up gain'}")
    for run, (freq, amp, stress) in points.items():
        if not (2e9 < freq < 7e9 and 0.1 < amp < 2.0 and stress > 0):
            sys.exit(f"banks: run {run} gave freq {freq:g}, amp {amp:g}, stress {stress:g}")
    return points, gain


def prop_step_khz(points, coarse):
    """Frequency with prop low minus with prop high, fine 0, in kHz."""
    try:
        low, high = points[(coarse, 0, 0)][0], points[(coarse, 0, 1)][0]
    except KeyError as missing:
        raise ValueError(f"no run at {missing}") from None
    return (low - high) / 1e3


def signoff_runs(process, seed):
    """Every run at typical process and at the first mismatch sample of the other corners;
    elsewhere the band points and the stress point alone, since no row takes the steps.

    The steps' spread over mismatch is shown at typical. The smallest amplitude fell on a band
    point, and the worst stress on a band point or the stress point, at every sample of the CI
    run of 08ce8c3.
    """
    if process not in ("tt", "ss", "ff", "sf", "fs"):
        raise SystemExit(f"banks: SIGNOFF_PROCESS is {process!r}")
    if seed not in ("", "0") and not seed.isdigit():
        raise SystemExit(f"banks: SIGNOFF_SEED is {seed!r}")
    return RUNS if process == "tt" or seed in ("", "0", "1") else STRESS_RUNS


def figures(points, gain):
    freq = {run: value[0] for run, value in points.items()}
    try:
        bands = compose_bands({(c, f): freq[(c, f, 0)] for c, f, _ in BAND})
    except ValueError as error:
        sys.exit(f"banks: {error}")
    g_on, g_off = gain
    if g_off <= 0:
        sys.exit(f"banks: tank loss {g_off:g} S is not positive")

    out = {
        "f_low_ghz": bands["f_low_hz"] / 1e9,
        "f_high_ghz": bands["f_high_hz"] / 1e9,
        "overlap_pct": bands["overlap_pct"],
        "startup_gain": (g_off - g_on) / g_off,
        "vgs_peak_v": max(value[2] for value in points.values()),
        "amp_v": min(value[1] for value in points.values()),
    }
    if all(run in points for run in STEPS):
        out["fine_step_khz"] = (freq[(32, 0, 0)] - freq[(32, 127, 0)]) / 127 / 1e3
        out["prop_step_khz"] = prop_step_khz(points, 32)
        out["fine_step_khz_c0"] = (freq[(0, 0, 0)] - freq[(0, 127, 0)]) / 127 / 1e3
        out["fine_step_khz_c63"] = (freq[(63, 0, 0)] - freq[(63, 127, 0)]) / 127 / 1e3
        out["prop_step_khz_c0"] = prop_step_khz(points, 0)
        out["prop_step_khz_c63"] = prop_step_khz(points, 63)
    out["amp_v_max"] = max(value[1] for value in points.values())
    out["worst_transition"] = bands["worst_transition"]
    out["compose_residual_pct"] = bands["residual_pct"]
    out["tank_loss_ms"] = g_off * 1e3
    for coarse, fine, _ in BAND:
        out[f"f_c{coarse}_f{fine}_ghz"] = freq[(coarse, fine, 0)] / 1e9
    return out


# the core joined straight to the coils, for comparisons by hand
NO_WIRING = """.subckt tank_wiring core_p core_n coil_p coil_n
rp coil_p core_p 1e-6
rn coil_n core_n 1e-6
.ends
"""


def by_hand(corner, seed, out, folder, extracted=None, wiring=True):
    """Header, netlist and run folder for a run outside signoff; extracted names a netlist
    of dco_core (make extract writes build/extracted/dco_core_merged.spice) for the schematic's."""
    name = (corner + (f"_seed{seed}" if seed else "") + ("_extracted" if extracted else "")
            + ("" if wiring else "_no_wiring"))
    run_dir = Path(out) if out else ROOT / "build" / folder / name
    prepare(run_dir, corner, seed)
    header = run_dir / "header.spice"
    netlist = run_dir / "netlist.spice"
    cells = CELLS if wiring else [cell for cell in CELLS if cell != "tank_wiring"]
    netlist.write_text(cells_netlist(cells, extracted) + ("" if wiring else NO_WIRING))
    text = header.read_text()
    vdd = float(re.search(r"^\.param vdd=(\S+)", text, re.MULTILINE).group(1))
    return run_dir, header, netlist, text, vdd


def stdcell_include(header_text, netlist_text):
    if "sg13g2_stdcell.spice" in header_text or re.search(
            r"^\s*\.subckt\s+sg13g2_inv_1\b", netlist_text, re.MULTILINE | re.IGNORECASE):
        return None
    if not os.environ.get("PDK_ROOT"):
        sys.exit("banks: PDK_ROOT is not set")
    return os.path.expandvars(STDCELLS)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="run by hand at this corner, outside signoff")
    parser.add_argument("--seed", type=int, default=0)
    parser.add_argument("--out")
    parser.add_argument("--extracted", help="by hand: this netlist of dco_core for its schematic")
    parser.add_argument("--no-wiring", action="store_true",
                        help="by hand: the coils straight on the core, without the tank wiring's estimate")
    parser.add_argument("--band-top", action="store_true",
                        help="only the top of the band (coarse and fine banks empty): f_high_ghz")
    parser.add_argument("--prop-step", action="store_true",
                        help="only the proportional step at coarse 32, fine 0: prop_step_khz")
    args = parser.parse_args()

    if args.corner:
        run_dir, header, netlist, text, vdd = by_hand(args.corner, args.seed, args.out, "banks",
                                                      args.extracted, not args.no_wiring)
    else:
        try:
            header = Path(os.environ["SIGNOFF_HEADER"])
            netlist = Path(os.environ["SIGNOFF_NETLIST"])
            run_dir = Path(os.environ["SIGNOFF_DIR"])
            vdd = float(os.environ["SIGNOFF_VDD"])
        except KeyError as missing:
            sys.exit(f"banks: {missing} is not set; give --corner to run by hand")
        text = header.read_text()
        extra = []
        for pattern, line, variable in (
            (r"^\.temp\b", ".temp {}", "SIGNOFF_TEMP"),
            (r"^\.param\s+vdd\b", ".param vdd={}", "SIGNOFF_VDD"),
            (r"^\.param\s+coil_q\b", ".param coil_q={}", "SIGNOFF_COIL_Q"),
        ):
            if not re.search(pattern, text, re.MULTILINE | re.IGNORECASE):
                if variable not in os.environ:
                    sys.exit(f"banks: the header lacks {line.split()[0]} and {variable} is not set")
                extra.append(line.format(os.environ[variable]))
        if extra:
            local = run_dir / "banks_header.spice"
            local.write_text(f".include {header}\n" + "\n".join(extra) + "\n")
            header = local

    stdcells = stdcell_include(text, netlist.read_text())
    if args.band_top:
        points, _ = simulate(run_dir, header.resolve(), netlist.resolve(), stdcells, vdd,
                             runs=[(0, 0, 0)], startup=False)
        freq, amp, _ = points[(0, 0, 0)]
        print(f"f_high_ghz = {freq / 1e9:.6g}")
        print(f"amp_v = {amp:.6g}")
        return
    if args.prop_step:
        runs = [(32, 0, 0), (32, 0, 1)]
        points, _ = simulate(run_dir, header.resolve(), netlist.resolve(), stdcells, vdd,
                             runs=runs, startup=False)
        print(f"prop_step_khz = {prop_step_khz(points, 32):.6g}")
        print(f"f_ghz = {points[runs[0]][0] / 1e9:.6g}")
        return
    runs = RUNS if args.corner else signoff_runs(os.environ.get("SIGNOFF_PROCESS", ""),
                                                 os.environ.get("SIGNOFF_SEED", ""))
    window = SHORT if runs is STRESS_RUNS else LONG
    points, gain = simulate(run_dir, header.resolve(), netlist.resolve(), stdcells, vdd, runs,
                            window=window)
    if runs is STRESS_RUNS:
        print("steps not run: a mismatch sample beyond the first, away from typical process; "
              f"band and stress read over {SHORT['cycles']} cycles from {SHORT['settle'] * 1e9:g} ns")
    for key, value in figures(points, gain).items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    main()
