#!/usr/bin/env python3
"""The jitter budget's decks, their flattener and its ngspice runs, whose results
model/jitter_budget.py turns into phase noise and jitter."""

import argparse
import bisect
import concurrent.futures
import math
import os
import re
import shutil
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import jitter_budget  # noqa: E402
import measure  # noqa: E402
import ngrun  # noqa: E402
from jitter_budget import BAND, COARSE, F_OUT, FINE, dbc, fit_isf, isf_at, isf_rms  # noqa: E402

CELLS = ["dco_core", "coil_tank", "tank_wiring", "coil_feed", "dco_buffer", "cml_div2", "cml_to_cmos",
         "tspc_div16", "tspc_count16", "bbpd_saff", "bbpd_retime", "bias_rppd", "ref_buffer"]
UPPER = ["dco_osc"]

# impulse sensitivity run
KICKS = 24
KICK_CHARGE = 4e-15            # about 50 fs of shift, well inside the linear range
KICK_WIDTH = 6e-12             # triangle half width
KICK_SPACING = 5               # periods between kicks; the amplitude settles within two
SCALED_KICK = 2.0              # one more kick at twice the charge checks linearity
WINDOW_CROSSINGS = 3
SETTLE = 4e-9
STEPS_PER_PERIOD = 210         # a little over 200, as the period is only guessed here

# noise runs
POINTS = 24
BIG_L = 1e6                    # feeds the sampled bias to a free node, open at every noise frequency

GROUPS = [
    ("pair", r"^xcore\.xm[12]$"),
    ("limiter", r"^xcore\.xd[12]$"),
    ("coils", r"^x(tank|feed)\.r\d$"),
    ("capacitor_loss", r"^xcore\.(xc[123]|xcf)\.r1$"),
    ("coarse", r"^xcore\.(xs\d|xr[pn]\d|xg\d|xb\d|xc[pn]\d|xx[pn]\d)\b"),
    ("bias", r"^(xcore\.xr[12]$|xbias\.)"),
    ("varactor_drive", r"^(xcore\.(xf\d|xv[pn]\d|xp[pn])\b|xret\.)"),
    ("buffers", r"^(xbuf|xload)\d\."),
]


def bits(value, width):
    return [(value >> n) & 1 for n in range(width)]


def stdcells():
    return ngrun.pdk_models() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"


def includes(header, netlist):
    lines = [f".include {header}"]
    if "sg13g2_stdcell" not in Path(header).read_text():
        lines.append(f".include {stdcells()}")
    lines.append(f".include {netlist}")
    return lines


def surroundings(s, vdd, core, retime):
    """Bias, codes, prop driver, both buffers and their loads around one oscillator.

    core is the instance line of the oscillator, whose nets carry the suffix s.  With
    retime, prop comes from the retiming stage, whose driver noise the noise runs need.
    The kicked transient holds prop low by a tie cell, since the stage's flop costs CPU
    at every step and does nothing there.
    """
    lines = [
        "* supplies through the grid's resistance, the core on its own source",
        f"vsup{s} supply{s} 0 {vdd}",
        f"rgrid{s} supply{s} vdd{s} 0.1",
        f"vcore{s} feed{s} 0 {vdd}",
        f"rcore{s} feed{s} vddc{s} 0.1",
        "",
        "* bias, enabled",
        f"xten{s} hi{s} vdd{s} 0 sg13g2_tiehi",
        f"xtel{s} lo{s} vdd{s} 0 sg13g2_tielo",
        f"xbias{s} hi{s} vbn{s} vbp{s} vb{s} vvar{s} vdd{s} 0 bias_rppd",
        "",
    ]
    if retime:
        lines += ["* prop low from the retiming stage, reference and decision held low",
                  f"xret{s} lo{s} lo{s} early{s} prop{s} vvar{s} vdd{s} 0 bbpd_retime",
                  f"cwearly{s} early{s} 0 5f"]
    else:
        lines += ["* prop held low", f"xtp{s} prop{s} vdd{s} 0 sg13g2_tielo"]
    lines += [
        f"cwprop{s} prop{s} 0 15f",
        "",
        core,
        "",
        "* feedback and output buffers, each into the input pair of a cml stage",
        f"xbuf{s}1 tank{s}_p tank{s}_n fbc{s}_p fbc{s}_n vb{s} vdd{s} 0 dco_buffer",
        f"xbuf{s}2 tank{s}_p tank{s}_n outc{s}_p outc{s}_n vb{s} vdd{s} 0 dco_buffer",
        f"xload{s}1 fbc{s}_p fbc{s}_n vbn{s} vdd{s} 0 jb_cml_input",
        f"xload{s}2 outc{s}_p outc{s}_n vbn{s} vdd{s} 0 jb_cml_input",
    ]
    return lines


CML_INPUT = """* input pair of a cml stage with a 1 mA tail and rppd loads, as cml_div2 and postdiv present
.subckt jb_cml_input in_p in_n vbn vdd vss
xm1 out_n in_p tail vss sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
xm2 out_p in_n tail vss sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
xm3 tail vbn vss vss sg13_lv_nmos w=2u l=0.5u m=10 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xr1 vdd out_n vss rppd w=1u l=1.3u b=0
xr2 vdd out_p vss rppd w=1u l=1.3u b=0
cw1 out_n vss 10f
cw2 out_p vss 10f
.ends
"""


def code_nets(s):
    """Coarse and fine pins from the tie cells, as the codes are static here."""
    level = {0: f"lo{s}", 1: f"hi{s}"}
    coarse = " ".join(level[b] for b in bits(COARSE, 6))
    fine = " ".join(level[b] for b in bits(FINE, 7))
    return coarse, fine


def oscillator(s, vdd):
    coarse, fine = code_nets(s)
    core = (f"xosc{s} tank{s}_p tank{s}_n vbp{s} vvar{s} {coarse}\n+ {fine} prop{s} vddc{s} 0 "
            "dco_osc")
    return surroundings(s, vdd, core, retime=False)


def kick_times(period, count=KICKS, spacing=KICK_SPACING, settle=SETTLE):
    """Kick centres, one every spacing periods, at phases spread over the cycle.

    The phase offsets are a fixed shuffle of count equal steps, so the kicks still cover
    the cycle when the true period differs from the guess.
    """
    order = np.random.default_rng(7).permutation(count)
    offsets = (order + 0.5) / count
    return settle + period * (np.arange(count) * spacing + offsets)


def kick_source(times, charge, scale=None):
    """A pwl current of triangles, charge each (scale gives per-kick factors)."""
    scale = np.ones(len(times)) if scale is None else np.asarray(scale)
    peak = charge / KICK_WIDTH
    points = ["0 0"]
    for centre, factor in zip(times, scale):
        points += [f"{centre - KICK_WIDTH:.6e} 0", f"{centre:.6e} {peak * factor:.6e}",
                   f"{centre + KICK_WIDTH:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


BIAS_NODES = ["tank_p", "tank_n", "cs", "gate_p", "gate_n", "buf1_gate_p", "buf1_gate_n",
              "buf2_gate_p", "buf2_gate_n", "fbc_p", "fbc_n", "outc_p", "outc_n", "vbp"]


def transient_names(s):
    """Transient vector of each bias node of copy s."""
    core = f"xosc{s}.xcore"
    return {"tank_p": f"tank{s}_p", "tank_n": f"tank{s}_n", "cs": f"xosc{s}.cs",
            "gate_p": f"{core}.gate_p", "gate_n": f"{core}.gate_n",
            "buf1_gate_p": f"xbuf{s}1.gate_p", "buf1_gate_n": f"xbuf{s}1.gate_n",
            "buf2_gate_p": f"xbuf{s}2.gate_p", "buf2_gate_n": f"xbuf{s}2.gate_n",
            "fbc_p": f"fbc{s}_p", "fbc_n": f"fbc{s}_n", "outc_p": f"outc{s}_p",
            "outc_n": f"outc{s}_n", "vbp": f"vbp{s}"}


def isf_deck(header, netlist, vdd, period, times, scale, stop):
    """Copy a runs undisturbed, copy b takes the kicks; both share every time step."""
    lines = ["hohlok jitter budget: impulse sensitivity of the oscillator"]
    lines += includes(header, netlist)
    lines += [f".include {ROOT / 'spice' / (u + '.sp')}" for u in UPPER]
    lines.append(CML_INPUT)
    for s in "ab":
        lines += ["", f"* copy {s}"] + oscillator(s, vdd)
        lines += ["* start kick, 100 fC across the tank",
                  f"istart{s} tank{s}_n tank{s}_p pulse(0 2m 20p 20p 20p 30p 1)"]
    lines += ["", "* charge kicks into tank_p of copy b",
              f"ikick 0 tankb_p {kick_source(times, KICK_CHARGE, scale)}", ""]
    names = transient_names("a")
    saved = [f"v({names[n]})" for n in BIAS_NODES] + ["v(tankb_p)", "v(tankb_n)", "i(vcorea)"]
    step = period / STEPS_PER_PERIOD
    lines += [
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "* steps held at the limit, so both copies see the same integration error",
        "set xtrtol=100",
        "save " + " ".join(saved),
        f"tran {step:.4e} {stop:.6e} 0 {step:.4e}",
        "set wr_singlescale",
        "wrdata isf.txt " + " ".join(saved),
        ".endc",
        ".end"]
    return "\n".join(lines) + "\n", ["t"] + BIAS_NODES + ["kicked_p", "kicked_n", "core_current"]


def subckt_block(text, name):
    """The lines of one .subckt in a netlist, continuation lines joined."""
    joined = joined_lines(text)
    start = None
    for index, line in enumerate(joined):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1].lower() == name:
            start = index
        elif start is not None and fields and fields[0].lower() == ".ends":
            return joined[start:index + 1]
    raise RuntimeError(f"netlist has no complete subcircuit {name}")


def probe_copy(text, name, extra):
    """A copy of subcircuit name, renamed, with the internal nets extra added as ports."""
    block = subckt_block(text, name)
    body = " ".join(block[1:])
    for net in extra:
        if not re.search(rf"(?<![\w.]){re.escape(net)}(?![\w.])", body):
            raise RuntimeError(f"subcircuit {name} has no net {net} to force")
    return "\n".join([f"{block[0].replace(name, 'jb_' + name, 1)} {' '.join(extra)}"]
                     + block[1:]) + "\n"


def noise_deck(header, netlist, vdd, points, f_carrier):
    """One oscillator, its large-signal state forced point by point, and its noise currents.

    tank_p and tank_n are held by ideal sources, so the noise current of every generator
    into the tank is the current in those sources, turned into a voltage by unit ccvs.
    The other sampled nets are fed through a large inductor, which sets their bias and
    leaves them free at every noise frequency.
    """
    text = Path(netlist).read_text()
    coarse, fine = code_nets("")
    core_ports = ("tank_p tank_n cs vbp vvar " + coarse + " " + fine + " prop vddc 0 "
                  "gate_p gate_n")
    lines = ["hohlok jitter budget: device noise along the cycle"]
    lines += includes(header, netlist)
    lines += [CML_INPUT, probe_copy(text, "dco_core", ["gate_p", "gate_n"]),
              probe_copy(text, "dco_buffer", ["gate_p", "gate_n"])]
    body = surroundings("", vdd, "\n".join([
        "* oscillator as dco_osc joins it, gates brought out",
        f"xcore {core_ports} jb_dco_core",
        "xwire tank_p tank_n coil_p coil_n tank_wiring",
        "xtank coil_p coil_n 0 coil_tank",
        "xfeed vddc cs coil_feed"]), retime=True)
    body = [line.replace(" dco_buffer", " buf1_gate_p buf1_gate_n jb_dco_buffer", 1)
            if line.startswith("xbuf1 ") else line for line in body]
    body = [line.replace(" dco_buffer", " buf2_gate_p buf2_gate_n jb_dco_buffer", 1)
            if line.startswith("xbuf2 ") else line for line in body]
    lines += body
    first = points[0]
    lines += ["", "* tank held, noise current out as a voltage",
              f"vfp tank_p 0 dc {first['tank_p']:.6f}",
              f"vfn tank_n 0 dc {first['tank_n']:.6f}",
              "hsp sense_p 0 vfp 1",
              "hsn sense_n 0 vfn 1",
              "vin in 0 dc 0 ac 1",
              "rin in 0 1k",
              "", "* sampled bias of the free nets"]
    for node in BIAS_NODES[2:]:
        lines += [f"vf{node} f{node} 0 dc {first[node]:.6f}", f"lf{node} f{node} {node} {BIG_L:g}"]
    lines += [".control", "set num_threads=1", "set sqrnoise", "set filetype=ascii"]
    for index, point in enumerate(points):
        lines += [f"alter vfp dc = {point['tank_p']:.6f}", f"alter vfn dc = {point['tank_n']:.6f}"]
        lines += [f"alter vf{node} dc = {point[node]:.6f}" for node in BIAS_NODES[2:]]
        for output, probe in (("p", "v(sense_p)"), ("n", "v(sense_n)"), ("d", "v(sense_p,sense_n)")):
            # noise1 holds the densities by generator, noise2 only their integrals
            lines += [f"noise {probe} vin dec 3 {BAND[0]:g} 1e8 1",
                      "setplot noise1",
                      f"write noise_{index}_{output}_low.raw",
                      "destroy all",
                      f"noise {probe} vin lin 1 {f_carrier:.6e} {f_carrier:.6e} 1",
                      "setplot noise1",
                      f"write noise_{index}_{output}_carrier.raw",
                      "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_table(path, columns):
    """A wrdata table with single scale, every value finite."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise RuntimeError(f"{path}: unreadable waveform file ({error})") from None
    if data.shape[1] != len(columns) or data.shape[0] < 10 or not np.all(np.isfinite(data)):
        raise RuntimeError(f"{path}: {data.shape} values, {len(columns)} columns expected")
    return {name: data[:, index] for index, name in enumerate(columns)}


def matched_shifts(t, undisturbed, kicked):
    """Zero crossings of the undisturbed trace and the kicked trace's offset from each."""
    times, shifts = [], []
    for edge in ("rise", "fall"):
        ta = measure.crossings(t, undisturbed, 0.0, edge)
        tb = measure.crossings(t, kicked, 0.0, edge)
        if len(ta) < 4 or len(tb) < 4:
            raise RuntimeError("the oscillator did not start")
        nearest = np.clip(np.searchsorted(tb, ta), 1, len(tb) - 1)
        nearest -= (ta - tb[nearest - 1]) < (tb[nearest] - ta)
        times.append(ta)
        shifts.append(tb[nearest] - ta)
    order = np.argsort(np.concatenate(times))
    return np.concatenate(times)[order], np.concatenate(shifts)[order]


def kick_phases(t, undisturbed, kicks):
    """Phase of each kick after the last rising zero crossing of the undisturbed trace."""
    rises = measure.crossings(t, undisturbed, 0.0, "rise")
    index = np.searchsorted(rises, kicks) - 1
    if np.any(index < 0) or np.any(index + 1 >= len(rises)):
        raise RuntimeError("a kick lies outside the measured cycles")
    period = rises[index + 1] - rises[index]
    return 2 * np.pi * (kicks - rises[index]) / period


def phase_steps(crossing_times, shifts, kicks, period, stop):
    """Settled phase step of every kick (rad), from the mean shift before the next kick.

    A later edge is a phase lag, so a positive shift gives a negative step.
    """
    ends = np.append(kicks, stop) - KICK_WIDTH
    settled = []
    for end in ends:
        window = crossing_times[crossing_times < end][-WINDOW_CROSSINGS:]
        if len(window) < WINDOW_CROSSINGS:
            raise RuntimeError("too few crossings before a kick")
        settled.append(np.mean(shifts[np.isin(crossing_times, window)]))
    settled = np.array(settled)
    return -2 * np.pi * np.diff(settled) / period


def run_isf(run_dir, header, netlist, vdd, period_guess):
    """The kicked transient; gives the fitted sensitivity, bias points, power and amplitude."""
    kicks = kick_times(period_guess)
    extra = kicks[0] + period_guess * KICKS * KICK_SPACING
    kicks = np.append(kicks, extra)
    scale = np.append(np.ones(KICKS), SCALED_KICK)
    stop = kicks[-1] + period_guess * (KICK_SPACING - 0.5)
    text, columns = isf_deck(header, netlist, vdd, period_guess, kicks, scale, stop)
    deck_path = Path(run_dir) / "jitter_isf.sp"
    deck_path.write_text(text)
    _, cpu = ngrun.run_timed(deck_path, run_dir, timeout=3600)
    print(f"kicked transient: {len(kicks)} kicks, {cpu:.1f} s of CPU")
    wave = read_table(Path(run_dir) / "isf.txt", columns)

    t = wave["t"]
    undisturbed = wave["tank_p"] - wave["tank_n"]
    kicked = wave["kicked_p"] - wave["kicked_n"]
    late = t > SETTLE / 2
    rises = measure.crossings(t[late], undisturbed[late], 0.0, "rise")
    period = float(np.mean(np.diff(rises)))
    if abs(period / period_guess - 1) > 0.2:
        raise RuntimeError(f"oscillator period {period * 1e12:.1f} ps, far from the guess")
    crossing_times, shifts = matched_shifts(t, undisturbed, kicked)
    steps = phase_steps(crossing_times, shifts, kicks, period, stop)
    phases = kick_phases(t, undisturbed, kicks) % (2 * np.pi)
    gamma = steps / (KICK_CHARGE * scale)

    coefficients = fit_isf(phases[:KICKS], gamma[:KICKS])
    predicted = isf_at(coefficients, phases[KICKS:])[0]
    scatter = gamma[:KICKS] - isf_at(coefficients, phases[:KICKS])

    # bias points over the last whole cycle of the undisturbed copy
    last = rises[-2]
    samples = last + period * np.arange(POINTS) / POINTS
    points = [{node: float(np.interp(when, t, wave[node])) for node in BIAS_NODES}
              for when in samples]
    window = (t >= rises[0]) & (t <= rises[-1])
    current = -np.trapezoid(wave["core_current"][window], t[window]) / (t[window][-1] - t[window][0])
    cycle = (t >= rises[-2]) & (t <= rises[-1])
    amplitude = 0.5 * (wave["tank_p"][cycle].max() - wave["tank_p"][cycle].min())
    return {"coefficients": coefficients, "phases": phases[:KICKS], "gamma": gamma[:KICKS],
            "linearity": (gamma[KICKS] - predicted) / isf_rms(coefficients),
            "scatter": float(np.std(scatter)),
            "period": period, "points": points,
            "point_phases": 2 * np.pi * np.arange(POINTS) / POINTS,
            "core_current": current, "amplitude": amplitude, "cpu": cpu}


def read_raw(path):
    """Frequencies and per-generator densities of an ascii ngspice noise file."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise RuntimeError(f"{path}: {error}") from None
    try:
        count = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        rows = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
        names = [lines[start + k].split()[1] for k in range(count)]
        numbers = []
        for line in lines[values_at:]:
            fields = line.split()
            if fields:
                numbers.append(float(fields[-1]))
    except (StopIteration, ValueError, IndexError) as error:
        raise RuntimeError(f"{path}: not an ascii noise file ({error})") from None
    if len(numbers) != count * rows or names[0] != "frequency":
        raise RuntimeError(f"{path}: {len(numbers)} values for {count} names and {rows} points")
    data = np.array(numbers).reshape(rows, count)
    if not np.all(np.isfinite(data)):
        raise RuntimeError(f"{path}: a density is not finite")
    return data[:, 0], {name: data[:, k] for k, name in enumerate(names)}


def device_densities(columns):
    """Each device's total output density, keyed by its instance path."""
    names = sorted(n for n in columns if n.startswith("onoise_") and n != "onoise_spectrum")
    totals = {}
    for name in names:
        # a device's total is the name that its generators extend with a suffix
        after = bisect.bisect_left(names, name + "_")
        if after < len(names) and names[after].startswith(name + "_"):
            device = re.sub(r"^onoise_(r\.)?", "", name)
            device = re.sub(r"^n\.(.*)\.n(sg13_lv_[np]mos|r1)$", r"\1", device)
            if device != "rin":
                totals[device] = totals.get(device, 0) + columns[name]
    if not totals:
        raise RuntimeError("the noise file names no device")
    return totals


def core_groups(text):
    """Groups of the devices of an extracted dco_core, whose names carry no meaning, by the
    nets that they touch: {noise device name: group}. Empty for the schematic."""
    block = subckt_block(text, "dco_core")
    out = {}
    for line in block[1:]:
        fields = line.split()
        if not fields or not re.match(r"^X\d+$", fields[0]):
            continue
        name = "xcore." + fields[0].lower()
        at = next((i for i, f in enumerate(fields) if i > 0 and
                   f.lower().startswith(("sg13_", "rppd", "cap_cmim"))), None)
        if at is None:
            continue
        model, nets = fields[at].lower(), set(fields[1:at])
        if model == "cap_cmim":
            name += ".r1"
        tanks = {"tank_p", "tank_n"}
        if any(re.match(r"^(drive\d|prop|xf\d_)", n) for n in nets):
            group = "varactor_drive"
        elif any(re.match(r"^(sp\d|sn\d|gate\d|bias\d|x[gb]\d_)", n) for n in nets):
            group = "coarse"
        elif model == "rppd" and "vbp" in nets:
            group = "bias"
        elif model == "cap_cmim":
            group = "capacitor_loss"
        elif model.startswith("sg13_") and (nets & {"gate_p", "gate_n"}) and "cs" in nets:
            group = "pair"
        elif model.startswith("sg13_") and nets <= tanks | {"cs"}:
            group = "limiter"
        else:
            continue
        out[name] = group
    return out


def group_of(device, core=None):
    if core and device in core:
        return core[device]
    for group, pattern in GROUPS:
        if re.search(pattern, device):
            return group
    return "other"


def run_noise(run_dir, header, netlist, vdd, points, f_carrier):
    """Per-device densities: arrays [point, frequency] for outputs p, n, d, low and carrier."""
    deck_path = Path(run_dir) / "jitter_noise.sp"
    deck_path.write_text(noise_deck(header, netlist, vdd, points, f_carrier))
    _, cpu = ngrun.run_timed(deck_path, run_dir, timeout=3600)
    print(f"noise runs: {len(points)} bias points, {cpu:.1f} s of CPU")
    found = {}
    frequencies = None
    for band in ("low", "carrier"):
        for output in "pnd":
            rows = []
            for index in range(len(points)):
                f, columns = read_raw(Path(run_dir) / f"noise_{index}_{output}_{band}.raw")
                rows.append(device_densities(columns))
                if band == "low":
                    frequencies = f
            devices = sorted(rows[0])
            if any(sorted(row) != devices for row in rows):
                raise RuntimeError("the noise files name different devices")
            found[(output, band)] = {d: np.array([row[d] for row in rows]) for d in devices}
    return frequencies, found, cpu


# edge paths of the detector and the feedback divider
EDGE_POINTS = 4
EDGE_WHITE_HZ = 1e9            # the held nodes' current density is flat here, flicker long gone
EDGE_SLOW = 1e6                # lowest noise frequency; flicker carries on below at its slope
ADMITTANCE_HZ = 1e9
TANK_SOURCE_OHM = 10           # the tank holds its swing whatever the buffer draws
FLATTEN = ["ref_buffer", "bbpd_saff", "bbpd_saff_nor", "dco_buffer", "cml_div2",
           "cml_div2_latch", "cml_to_cmos", "tspc_div16", "tspc_div16_first", "tspc_div16_flop"]


def joined_lines(text):
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def subcircuits(text):
    """Ports and element lines of every .subckt in a netlist text."""
    found = {}
    current = None
    for line in joined_lines(text):
        fields = line.split(";")[0].split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            ports = [f for f in fields[2:] if "=" not in f]
            current = (fields[1].lower(), ports, [])
        elif keyword == ".ends":
            if current is None:
                raise RuntimeError("netlist has .ends without .subckt")
            found[current[0]] = {"ports": current[1], "lines": current[2]}
            current = None
        elif current is not None:
            if keyword.startswith("."):
                raise RuntimeError(f"cannot flatten {fields[0]} inside {current[0]}")
            current[2].append(fields)
    return found


NODE_COUNT = {"r": 2, "c": 2, "l": 2, "d": 2, "v": 2, "i": 2, "m": 4}


def element_nodes(fields):
    """Index range of the nodes of one element line."""
    letter = fields[0][0].lower()
    if letter == "x":
        end = next((k for k, f in enumerate(fields) if "=" in f), len(fields)) - 1
        return 1, end
    if letter not in NODE_COUNT:
        raise RuntimeError(f"cannot flatten element {fields[0]}")
    return 1, 1 + NODE_COUNT[letter]


def flatten(fields, definitions, path="", nets=None):
    """Element lines of one instance, project subcircuits in FLATTEN expanded.

    Nets inside an expanded instance become path_net and elements name_path, so the
    internal nets are top-level nets that a noise run can hold.
    """
    start, end = element_nodes(fields)
    nodes = [nets.get(n, n) if nets is not None else n for n in fields[start:end]]
    model = fields[end].lower() if fields[0][0].lower() == "x" else None
    name = fields[0] + (f"__{path}" if path else "")
    if model not in FLATTEN:
        return [" ".join([name] + nodes + fields[end:])]
    if model not in definitions:
        raise RuntimeError(f"netlist has no subcircuit {model}")
    definition = definitions[model]
    if len(definition["ports"]) != len(nodes):
        raise RuntimeError(f"{fields[0]}: {len(nodes)} nodes for the {len(definition['ports'])} "
                           f"ports of {model}")
    inner = (path + "_" if path else "") + fields[0].lower()
    mapping = dict(zip(definition["ports"], nodes))
    lines = []
    for element in definition["lines"]:
        first, last = element_nodes(element)
        local = {n: mapping.get(n, n if n == "0" else f"{inner}_{n}")
                 for n in element[first:last]}
        lines += flatten(element, definitions, inner, local)
    return lines


def flat_deck_body(text, top):
    definitions = subcircuits(text)
    lines = []
    for line in top:
        fields = line.split()
        if fields and fields[0][0].lower() == "x":
            lines += flatten(fields, definitions)
        else:
            lines.append(line)
    return lines


def path_supplies(vdd):
    return [
        "* supply through the grid's resistance, bias enabled",
        f"vsup supply 0 {vdd}",
        "rgrid supply vdd 0.1",
        "xten hi vdd 0 sg13g2_tiehi",
        "xtel lo vdd 0 sg13g2_tielo",
        "xbias hi vbn vbp vb vvar vdd 0 bias_rppd",
    ]


def reference_path(vdd):
    """ref_in to the detector's clock, the detector's inputs held level for its decision noise."""
    top = path_supplies(vdd) + [
        "* reference from a 50 ohm source, 200 ps 10-90 edges",
        f"vref ref_src 0 pulse(0 {vdd} 0.3n 250p 250p 3.75n 8n)",
        "rref ref_src ref_in 50",
        "xrefbuf ref_in ref vdd 0 ref_buffer",
        "cwref ref 0 15f",
        "xrefclk refq refq_n ref refq_n vdd vdd 0 sg13g2_dfrbp_1",
        "",
        "* detector and retiming stage on ref",
        "* d and d_b from one source, so the latch stays balanced and its inputs sit where they cross",
        f"vd d_src 0 {vdd / 2}",
        "rd d_src d 1k",
        "rdb d_src d_b 1k",
        "xsaff ref d d_b q q_b vdd 0 bbpd_saff",
        "xret ref q early prop vvar vdd 0 bbpd_retime",
        "cwq q 0 3f",
        "cwqb q_b 0 3f",
        "cwearly early 0 5f",
        "cwprop prop 0 15f",
    ]
    stages = [
        {"name": "ref_buffer_a", "block": "ref_buffer", "nodes": ["xrefbuf_a"]},
        {"name": "ref_buffer_b", "block": "ref_buffer", "nodes": ["xrefbuf_b"]},
        {"name": "ref_buffer_c", "block": "ref_buffer", "nodes": ["xrefbuf_c"]},
        {"name": "ref", "block": "ref_buffer", "nodes": ["ref"]},
        {"name": "bbpd_saff_decision", "block": "bbpd_saff", "nodes": ["xsaff_fall_d", "xsaff_fall_db"],
         "inputs": ["xsaff_d_late", "xsaff_db_late"]},
    ]
    held = ["ref_in", "xsaff_clk_n", "xsaff_clk_late", "xsaff_d_late", "xsaff_db_late",
            "xsaff_set_b", "xsaff_reset_b"]
    free = ["xsaff_tail"]
    return {"top": top, "stages": stages, "held": held, "free": free, "anchor": "ref"}


def feedback_path(vdd, amplitude, f_carrier):
    """Tank to the detector's inputs through the feedback dividers, each block on its next stage."""
    top = path_supplies(vdd) + [
        "* tank swing from two sines; the tank holds it whatever the buffer draws",
        f"vtp tank_src_p 0 sin(0 {amplitude:.4f} {f_carrier:.6e} 0 0 0)",
        f"vtn tank_src_n 0 sin(0 {amplitude:.4f} {f_carrier:.6e} 0 0 180)",
        f"rtp tank_src_p tank_p {TANK_SOURCE_OHM}",
        f"rtn tank_src_n tank_n {TANK_SOURCE_OHM}",
        "xbuf tank_p tank_n fbc_p fbc_n vb vdd 0 dco_buffer",
        "xdiv2 fbc_p fbc_n div2_p div2_n vbn vdd 0 cml_div2",
        "xc2c div2_p div2_n clk2g vdd 0 cml_to_cmos",
        "cwclk2g clk2g 0 10f",
        "* counter on the same clock, gated off",
        "xcount clk2g lo lo cnt0 cnt1 cnt2 cnt3 vdd 0 tspc_count16",
        "xdiv16 clk2g lo fb fb_b q0 q1 q2 vdd 0 tspc_div16",
        "cwq0 q0 0 5f",
        "cwq1 q1 0 5f",
        "cwq2 q2 0 5f",
        "",
        "* fb into the detector, reference held low, and into the logic's clock pin",
        "cwfb fb 0 10f",
        "xfbclk fbq fbq_n fb fbq_n vdd vdd 0 sg13g2_dfrbp_1",
        "xsaff lo fb fb_b dq dq_b vdd 0 bbpd_saff",
        "cwdq dq 0 3f",
        "cwdqb dq_b 0 3f",
    ]
    stages = [
        {"name": "dco_buffer_gate", "block": "dco_buffer", "nodes": ["xbuf_gate_p", "xbuf_gate_n"]},
        {"name": "dco_buffer_out", "block": "dco_buffer", "nodes": ["fbc_p", "fbc_n"]},
        {"name": "cml_div2_out", "block": "cml_div2", "nodes": ["div2_p", "div2_n"]},
        {"name": "cml_to_cmos_a", "block": "cml_to_cmos", "nodes": ["xc2c_a_n"]},
        {"name": "cml_to_cmos_b", "block": "cml_to_cmos", "nodes": ["xc2c_b_n"]},
        {"name": "cml_to_cmos_c", "block": "cml_to_cmos", "nodes": ["xc2c_c_n"]},
        {"name": "clk2g", "block": "cml_to_cmos", "nodes": ["clk2g"]},
        {"name": "tspc_div16_gate", "block": "tspc_div16", "nodes": ["xdiv16_gate_b"]},
        {"name": "tspc_div16_ck0", "block": "tspc_div16", "nodes": ["xdiv16_ck0"]},
        {"name": "tspc_div16_retime", "block": "tspc_div16", "nodes": ["xdiv16_fb_r"]},
        {"name": "tspc_div16_split", "block": "tspc_div16", "nodes": ["xdiv16_split_b", "xdiv16_split"]},
        {"name": "fb", "block": "tspc_div16", "nodes": ["fb", "fb_b"]},
        {"name": "bbpd_saff_inputs", "block": "bbpd_saff", "nodes": ["xsaff_d_late", "xsaff_db_late"]},
    ]
    held = (["tank_p", "tank_n", "xdiv2_mid_p", "xdiv2_mid_n", "xc2c_a_p", "xc2c_b_p", "xc2c_c_p",
             "xdiv16_s4_n2"]
            + [f"xdiv16_o{k}" for k in range(4)] + [f"xdiv16_s{k}_n2" for k in range(4)])
    free = ["xdiv2_xslave_track", "xdiv2_xslave_hold", "xdiv2_xslave_tail", "xc2c_trip",
            "xdiv16_x1", "xdiv16_xs4_x3"]
    return {"top": top, "stages": stages, "held": held, "free": free, "anchor": "fb"}


def path_nodes(path):
    nodes = []
    for stage in path["stages"]:
        nodes += stage["nodes"] + stage.get("inputs", [])
    for node in path["held"] + path["free"]:
        if node not in nodes:
            nodes.append(node)
    return nodes


def stage_signal(wave, stage):
    nodes = stage["nodes"]
    return wave[nodes[0]] - wave[nodes[1]] if len(nodes) == 2 else wave[nodes[0]]


def stage_levels(t, signal, stage):
    """Crossing level and the two rails of a stage's output."""
    late = signal[t > t[-1] / 4]
    low, high = np.percentile(late, [1, 99])
    if high - low <= 0:
        raise RuntimeError(f"{stage['name']} does not switch")
    middle = 0.0 if len(stage["nodes"]) == 2 else (low + high) / 2
    return middle, low, high


def slope_at(t, signal, when):
    k = int(np.clip(np.searchsorted(t, when), 1, len(t) - 1))
    return (signal[k] - signal[k - 1]) / (t[k] - t[k - 1])


def edge_window(t, signal, stage, crossing):
    """Bias times from the output's first tenth of its swing to its crossing."""
    middle, low, high = stage_levels(t, signal, stage)
    slope = slope_at(t, signal, crossing)
    start_level = low + 0.1 * (high - low) if slope > 0 else high - 0.1 * (high - low)
    before = measure.crossings(t, signal, start_level, "rise" if slope > 0 else "fall")
    before = before[before < crossing]
    if not len(before):
        raise RuntimeError(f"{stage['name']}: no start of the edge before {crossing:.4e} s")
    return np.linspace(before[-1], crossing, EDGE_POINTS), abs(slope)


def trace_edges(wave, path, anchor_time):
    """Each stage's crossing on the way to and from the anchor edge, with its bias times."""
    t = wave["t"]
    stages = [s for s in path["stages"] if "inputs" not in s]
    anchor = next(k for k, s in enumerate(stages) if s["name"] == path["anchor"])
    crossing = {anchor: anchor_time}
    for k in list(range(anchor - 1, -1, -1)) + list(range(anchor + 1, len(stages))):
        signal = stage_signal(wave, stages[k])
        middle, _, _ = stage_levels(t, signal, stages[k])
        times = measure.crossings(t, signal, middle, "both")
        if not len(times):
            raise RuntimeError(f"{stages[k]['name']} does not cross its middle")
        margin = 0.2 * min(np.min(np.diff(times), initial=100e-12), 100e-12)
        if k < anchor:
            found = times[times < crossing[k + 1] + margin]
            if not len(found):
                raise RuntimeError(f"{stages[k]['name']}: no edge before the next stage's")
            crossing[k] = found[-1]
        else:
            found = times[times > crossing[k - 1] - margin]
            if not len(found):
                raise RuntimeError(f"{stages[k]['name']}: no edge after the stage before")
            crossing[k] = found[0]
    edges = []
    for k, stage in enumerate(stages):
        signal = stage_signal(wave, stage)
        times, slew = edge_window(t, signal, stage, crossing[k])
        edges.append({"stage": stage, "crossing": crossing[k], "slew": slew, "times": times})
    return edges


def safe(node):
    return re.sub(r"\W", "_", node)


def path_noise_deck(header, netlist, path, jobs, name):
    """The path's nets held at each job's sampled state; noise and admittance of one stage a job.

    Stage outputs and the held nets sit on ideal sources, so a stage's noise current is the
    current in its own sources, seen through unit ccvs.  Free nets follow the state through
    a large inductor and are open at every noise frequency.
    """
    text = Path(netlist).read_text()
    lines = [f"hohlok jitter budget: {name} edge path, device noise at the edges"]
    lines += includes(header, netlist)
    lines += flat_deck_body(text, path["top"])
    first = jobs[0]["state"]
    free = path["free"]
    held = [n for n in path_nodes(path) if n not in free]
    lines += ["", "* held nets, noise current out as a voltage"]
    for node in held:
        lines += [f"vh{safe(node)} {node} 0 dc {first[node]:.6f}",
                  f"hs{safe(node)} s{safe(node)} 0 vh{safe(node)} 1"]
    lines += ["* free nets"]
    for node in free:
        lines += [f"vl{safe(node)} l{safe(node)} 0 dc {first[node]:.6f}",
                  f"ll{safe(node)} l{safe(node)} {node} {BIG_L:g}"]
    lines += ["vin in 0 dc 0 ac 1", "rin in 0 1k",
              "* every operating point needs gmin steps here, so the plain newton attempt is skipped",
              ".options noopiter", ".control", "set num_threads=1", "set sqrnoise", "set filetype=ascii"]
    for index, job in enumerate(jobs):
        state = job["state"]
        lines += [f"alter vh{safe(n)} dc = {state[n]:.6f}" for n in held]
        lines += [f"alter vl{safe(n)} dc = {state[n]:.6f}" for n in free]
        nodes = job["stage"]["nodes"]
        driven = job["stage"].get("inputs", nodes)
        if len(driven) == 2:
            drive = [(driven[0], 0.5, 0), (driven[1], 0.5, 180)]
        else:
            drive = [(driven[0], 1.0, 0)]
        frequency = job["admittance_hz"]
        lines += [f"alter @vh{safe(n)}[acmag] = {m}" for n, m, _ in drive]
        lines += [f"alter @vh{safe(n)}[acphase] = {p}" for n, _, p in drive]
        lines += [f"ac lin 1 {frequency:g} {frequency:g}"]
        current = " - ".join(f"i(vh{safe(n)})" for n in nodes)
        lines += [f"let y = -({current})", "let yr = real(y)", "let yi = imag(y)",
                  f'echo "admittance {index} $&yr $&yi" >> {name}_admittance.txt', "destroy all"]
        lines += [f"alter @vh{safe(n)}[acmag] = 0" for n, _, _ in drive]
        lines += [f"alter @vh{safe(n)}[acphase] = 0" for n, _, _ in drive]
        probe = ",".join(f"s{safe(n)}" for n in nodes)
        lines += [f"noise v({probe}) vin dec 1 {EDGE_SLOW:g} {EDGE_WHITE_HZ:g} 1",
                  "setplot noise1", f"write {name}_noise_{index}.raw", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_admittances(path, count):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RuntimeError(f"{path}: {error}") from None
    found = {}
    for line in text.splitlines():
        match = re.match(r"^admittance (\d+) (\S+) (\S+)\s*$", line.strip())
        if match:
            found[int(match.group(1))] = complex(float(match.group(2)), float(match.group(3)))
    if sorted(found) != list(range(count)):
        raise RuntimeError(f"{len(found)} admittances in the noise log, {count} expected")
    return [found[k] for k in range(count)]


BLOCKS = {"xrefbuf": "ref_buffer", "xsaff": "bbpd_saff", "xbuf": "dco_buffer", "xdiv2": "cml_div2",
          "xc2c": "cml_to_cmos", "xdiv16": "tspc_div16", "xbias": "bias_rppd",
          "xcount": "tspc_count16", "xret": "bbpd_retime"}


def block_of(device):
    instance = device.split("__")[1] if "__" in device else device
    return BLOCKS.get(re.split(r"[._]", instance)[0], "bench")


def time_weights(times):
    """Trapezoidal weights of samples at times."""
    times = np.asarray(times, dtype=float)
    steps = np.diff(times)
    if len(times) < 2 or np.any(steps <= 0):
        raise ValueError("bias times must increase")
    weights = np.zeros(len(times))
    weights[:-1] += steps / 2
    weights[1:] += steps / 2
    return weights


def edge_sensitivity(times, admittances, frequency, slew):
    """Shift of a stage's crossing (s/C) for charge into its output at each bias time.

    Charge left on the node decays at G/C of the frozen stage until the crossing, where it
    moves the crossing by its voltage over the slew.
    """
    admittances = np.asarray(admittances)
    capacitance = admittances.imag / (2 * np.pi * frequency)
    if np.any(capacitance <= 0) or not slew > 0:
        raise RuntimeError("a stage output shows no capacitance or no slew")
    rate = admittances.real / capacitance
    steps = np.diff(times) * (rate[:-1] + rate[1:]) / 2
    remaining = np.append(np.cumsum(steps[::-1])[::-1], 0.0)
    return np.exp(-remaining) / (capacitance[-1] * slew)


def decision_sensitivity(times, transconductances, slew):
    """Shift of the balance point (s/C) for charge into the latch while it integrates."""
    signal = np.sum(time_weights(times) * np.abs(np.asarray(transconductances).real))
    if not (signal > 0 and slew > 0):
        raise RuntimeError("the detector's input pair passes no signal into the latch")
    return np.full(len(times), 1.0 / (signal * slew))


def stage_jitter(times, sensitivity, densities, frequencies):
    """White variance (s^2) and slow jitter density (s^2/Hz at frequencies) by device.

    densities maps each device to an array [point, frequency] of its noise current into the
    stage's output.  The last frequency is taken as the white level.  Above it the noise is
    white and independent from point to point, below it the excess is flicker, which is the
    same current at every point of one edge.
    """
    weights = time_weights(times)
    white, slow = {}, {}
    for device, values in densities.items():
        values = np.asarray(values, dtype=float)
        level = values[:, -1]
        white[device] = float(np.sum(weights * sensitivity ** 2 * level) / 2)
        excess = np.sqrt(np.maximum(values - level[:, None], 0.0))
        slow[device] = (weights * sensitivity) @ excess
        slow[device] = slow[device] ** 2
    return white, slow


DECISION_DROP = 0.3            # latch nodes this far below vdd turn its pmos on and end the integration
# past the start-up of the divider state from the operating point, and past the stray fb
# edge that the ac-coupled divider can give there (at 2.35 ns at ss_1p14v_125c)
FEEDBACK_SETTLE = 4e-9


def feedback_transient(run_dir, header, netlist, vdd, path, period):
    """Tank to fb until the first fb rising edge after FEEDBACK_SETTLE and 0.25 ns beyond.

    The divider starts from the operating point's state, so that edge comes within one fb
    period; the run stops on it rather than at a fixed time.  Steps are 100 a carrier cycle,
    as the run only gives bias states along the edges.
    """
    text = Path(netlist).read_text()
    lines = ["hohlok jitter budget: feedback edge path, large signal"]
    lines += includes(header, netlist)
    lines += flat_deck_body(text, path["top"])
    saved = [f"v({n})" for n in path_nodes(path)]
    step = period / 100
    lines += [".options method=trap", ".control", "set num_threads=1", "save " + " ".join(saved),
              f"stop when v(fb) < {0.2 * vdd:.3f} when time > {FEEDBACK_SETTLE:.3e}",
              f"tran {step:.4e} {FEEDBACK_SETTLE + 12e-9:.4e} 0 {step:.4e}",
              "delete all", f"stop when v(fb) > {0.8 * vdd:.3f}", "resume",
              "let until = time[length(time) - 1] + 0.25n", "delete all",
              "stop when time > $&until", "resume", "set wr_singlescale",
              "wrdata feedback_edges.txt " + " ".join(saved), ".endc", ".end"]
    deck = Path(run_dir) / "jitter_feedback_edges.sp"
    deck.write_text("\n".join(lines) + "\n")
    _, cpu = ngrun.run_timed(deck, run_dir, timeout=3600)
    return read_table(Path(run_dir) / "feedback_edges.txt", ["t"] + path_nodes(path)), cpu


def reference_transient(run_dir, header, netlist, vdd, path, crossing_level):
    """ref_in to the detector's clock, the detector's inputs set where they cross in lock."""
    text = Path(netlist).read_text()
    lines = ["hohlok jitter budget: reference edge path, large signal"]
    lines += includes(header, netlist)
    lines += flat_deck_body(text, path["top"])
    saved = [f"v({n})" for n in path_nodes(path)]
    lines += [".options method=trap", ".control", "set num_threads=1",
              f"dc vd 0 {vdd} 1m",
              f"meas dc level when v(xsaff_d_late)={crossing_level:.5f}",
              "alter vd dc = $&level", "destroy all", "save " + " ".join(saved),
              "tran 1p 1.6n 0 1p", "set wr_singlescale",
              "wrdata reference_edges.txt " + " ".join(saved), ".endc", ".end"]
    deck = Path(run_dir) / "jitter_reference_edges.sp"
    deck.write_text("\n".join(lines) + "\n")
    _, cpu = ngrun.run_timed(deck, run_dir, timeout=3600)
    wave = read_table(Path(run_dir) / "reference_edges.txt", ["t"] + path_nodes(path))
    before = wave["t"] < 0.2e-9
    for node in ("xsaff_d_late", "xsaff_db_late"):
        if np.max(np.abs(wave[node][before] - crossing_level)) > 0.02:
            raise RuntimeError(f"detector input {node} not set to {crossing_level:.3f} V")
    return wave, cpu


def decision_window(wave, clock_time, vdd):
    """From the clock edge until the latch regenerates or the completion switches close."""
    t = wave["t"]
    latch = (wave["xsaff_set_b"] + wave["xsaff_reset_b"]) / 2
    ends = []
    for ended in (latch < vdd - DECISION_DROP, wave["xsaff_clk_late"] > vdd / 2):
        late = ended & (t > clock_time)
        if not np.any(late):
            raise RuntimeError("the detector's latch does not leave its precharge")
        ends.append(t[np.flatnonzero(late)[0]])
    return np.linspace(clock_time, min(ends), EDGE_POINTS)


def run_path(run_dir, header, netlist, path, name, wave, edges):
    """Noise runs at the bias times of every edge; white variance and slow density by device."""
    jobs = []
    for edge in edges:
        for when in edge["times"]:
            state = {n: float(np.interp(when, wave["t"], wave[n])) for n in path_nodes(path)}
            decision = "inputs" in edge["stage"]
            jobs.append({"stage": edge["stage"], "state": state,
                         "admittance_hz": 1e8 if decision else ADMITTANCE_HZ})
    deck = Path(run_dir) / f"jitter_{name}_noise.sp"
    deck.write_text(path_noise_deck(header, netlist, path, jobs, name))
    (Path(run_dir) / f"{name}_admittance.txt").unlink(missing_ok=True)
    _, cpu = ngrun.run_timed(deck, run_dir, timeout=3600)
    admittances = read_admittances(Path(run_dir) / f"{name}_admittance.txt", len(jobs))

    white, slow, stages = {}, {}, []
    frequencies = None
    for number, edge in enumerate(edges):
        rows = []
        for index in range(number * EDGE_POINTS, (number + 1) * EDGE_POINTS):
            f, columns = read_raw(Path(run_dir) / f"{name}_noise_{index}.raw")
            if frequencies is None:
                frequencies = f
            elif len(f) != len(frequencies) or np.any(f != frequencies):
                raise RuntimeError(f"{name}: noise runs at different frequencies")
            rows.append(device_densities(columns))
        devices = sorted(rows[0])
        if any(sorted(row) != devices for row in rows):
            raise RuntimeError(f"{name}: the noise files name different devices")
        densities = {d: np.array([row[d] for row in rows]) for d in devices}
        own = admittances[number * EDGE_POINTS:(number + 1) * EDGE_POINTS]
        if "inputs" in edge["stage"]:
            sensitivity = decision_sensitivity(edge["times"], own, edge["slew"])
        else:
            sensitivity = edge_sensitivity(edge["times"], own, ADMITTANCE_HZ, edge["slew"])
        stage_white, stage_slow = stage_jitter(edge["times"], sensitivity, densities, frequencies)
        for device in devices:
            white[device] = white.get(device, 0.0) + stage_white[device]
            slow[device] = slow.get(device, 0.0) + stage_slow[device]
        stages.append({"name": edge["stage"]["name"], "crossing": edge["crossing"],
                       "slew": edge["slew"], "white_fs": math.sqrt(sum(stage_white.values())) * 1e15,
                       "first_weight": float(sensitivity[0] / sensitivity[-1])})
    return {"white": white, "slow": slow, "frequencies": frequencies, "stages": stages,
            "cpu": cpu}


def edge_paths(run_dir, header, netlist, vdd, period, amplitude):
    """Timing noise of the feedback and reference edges at the detector."""
    feedback = feedback_path(vdd, amplitude, 1 / period)
    wave, transient_cpu = feedback_transient(run_dir, header, netlist, vdd, feedback, period)
    t = wave["t"]
    rises = measure.crossings(t, wave["fb"] - wave["fb_b"], 0.0, "rise")
    rises = rises[rises > FEEDBACK_SETTLE]
    if not len(rises):
        raise RuntimeError("no fb rising edge after the divider's start-up")
    edges = trace_edges(wave, feedback, rises[0])
    divider = run_path(run_dir, header, netlist, feedback, "feedback", wave, edges)
    divider["cpu"] += transient_cpu
    inputs = edges[-1]
    level = float(np.interp(inputs["crossing"], t, wave[inputs["stage"]["nodes"][0]]))

    reference = reference_path(vdd)
    wave, transient_cpu = reference_transient(run_dir, header, netlist, vdd, reference, level)
    clock = measure.crossings(wave["t"], wave["ref"], vdd / 2, "rise")
    if not len(clock):
        raise RuntimeError("ref does not rise")
    edges = trace_edges(wave, reference, clock[0])
    decision = reference["stages"][-1]
    edges.append({"stage": decision, "crossing": clock[0], "slew": inputs["slew"],
                  "times": decision_window(wave, clock[0], vdd)})
    detector = run_path(run_dir, header, netlist, reference, "reference", wave, edges)
    detector["cpu"] += transient_cpu
    return detector, divider


def edge_blocks(*paths):
    """White edge jitter (fs) by block over both paths."""
    blocks = {}
    for path in paths:
        for device, variance in path["white"].items():
            block = block_of(device)
            blocks[block] = blocks.get(block, 0.0) + variance
    return {block: math.sqrt(v) * 1e15 for block, v in blocks.items()}


def write_data(path, offsets, groups):
    names = sorted(groups)
    lines = ["# offset_hz " + " ".join(f"{n}_dbc" for n in names) + " total_dbc"]
    total = sum(groups.values())
    for k, f in enumerate(offsets):
        values = [dbc(groups[n][k]) for n in names] + [dbc(total[k])]
        lines.append(f"{f:.6e} " + " ".join(f"{v:.2f}" for v in values))
    Path(path).write_text("\n".join(lines) + "\n")


def report(result):
    print(result["note"])
    for name in ("dco_pn_1mhz_dbc", "dco_power_mw", "rj_linear_ps",
                 "rj_linear_without_quantization_ps", "dco_freq_ghz", "dco_amp_v",
                 "flicker_corner_khz", "isf_rms_rad_per_fc", "isf_scatter_rad_per_fc",
                 "isf_linearity_pct", "detector_sigma_ps", "limit_cycle_pp_ps",
                 "limit_cycle_rms_ps", "fine_step_khz", "prop_step_khz", "detector_white_fs",
                 "divider_white_fs", "edge_cpu_s", "cpu_s"):
        print(f"{name} = {result[name]:.4g}")
    for group, value in sorted(result["pn_1mhz_dbc_by_source"].items(), key=lambda x: -x[1]):
        share = result["pn_1mhz_share_pct"][group]
        print(f"pn_1mhz_{group}_dbc = {value:.2f}")
        print(f"pn_1mhz_{group}_share_pct = {share:.1f}")
    for name, value in result["rj_ps_by_source"].items():
        print(f"rj_linear_{name}_ps = {value:.4f}")
    for floor, value in result["rj_linear_ps_by_floor"].items():
        print(f"rj_linear_ref{-floor:.0f}_ps = {value:.4f}")
    for block, value in sorted(result["edge_white_fs_by_block"].items(), key=lambda x: -x[1]):
        print(f"edge_{block}_fs = {value:.2f}")
    for stage in result["edge_stages"]:
        print(f"edge_stage_{stage['name']}_fs = {stage['white_fs']:.2f}")
    print("limit cycle: the noise-free loop's; the linear budget carries the detector's "
          "quantization as noise instead")
    print(f"reference: {result['reference']}; detector and divider edges from device noise "
          f"at their switching instants; loop steps from {result['steps_from']}")


def provenance(corner, params_path, run=None, extracted=False):
    """Corner, core, parameter source and commit of a run, for a figure's title."""
    import subprocess
    try:
        commit = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"],
                                capture_output=True, text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain"],
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise RuntimeError(f"cannot read the commit: {error}") from None
    if run:
        source = f"parameters of the {run}"
    elif params_path:
        source = Path(params_path).resolve()
        source = "/".join(source.parts[-2:])
    else:
        source = "no parameter file"
    core = "extracted layout" if extracted else "schematic"
    return f"{corner}, {core}, {source}, {commit}{' + working tree' if changed else ''}"


def plot(result, path, title):
    """Phase noise by source; fails when matplotlib is missing."""
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        raise RuntimeError(f"matplotlib is not installed for {sys.executable}, no PNG written") \
            from None
    figure, axes = plt.subplots(figsize=(7, 4.5), dpi=100)
    offsets = result["offsets_hz"]
    for group, values in sorted(result["pn_by_source"].items()):
        axes.semilogx(offsets, 10 * np.log10(values), label=group, linewidth=1)
    axes.semilogx(offsets, 10 * np.log10(sum(result["pn_by_source"].values())), "k",
                  linewidth=2, label="total")
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title(f"DCO phase noise by source (estimate)\n{title}", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(path, dpi=100, pil_kwargs={"optimize": True})
    plt.close(figure)


def context(corner, out=None, extracted=None):
    """Run folder, header, netlist and supply; extracted names a netlist of dco_core
    (make extract) that takes the place of its schematic."""
    if extracted and not Path(extracted).is_file():
        raise RuntimeError(f"no extracted netlist {extracted}")
    name = corner + ("_extracted" if extracted else "")
    run_dir = Path(out) if out else ROOT / "build" / "jitter" / name
    if run_dir.exists():
        shutil.rmtree(run_dir)
    ngrun.prepare(run_dir, corner)
    netlist = run_dir / "cells.spice"
    netlist.write_text(ngrun.cells_netlist(CELLS, extracted))
    vdd = float(ngrun.corner(corner)["vdd"])
    return run_dir, run_dir / "header.spice", netlist, vdd


def budget(run_dir, header, netlist, vdd, corner, params):
    """Phase noise by source, DCO power and random jitter at one corner (see ESTIMATE)."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    work = run_dir / "jitter"
    work.mkdir(exist_ok=True)
    for name in (".spiceinit",):
        if (run_dir / name).exists():
            shutil.copy(run_dir / name, work / name)
    if not (work / ".spiceinit").exists():
        (work / ".spiceinit").write_text(ngrun.spiceinit())
    header, netlist = Path(header).resolve(), Path(netlist).resolve()

    if params:
        total = params[f"dco_coarse_share_{COARSE.bit_length() - 1}"]
        total += params[f"dco_fine_share_{FINE.bit_length() - 1}"]
        guess = params["dco_f0_hz"] / math.sqrt(1 + total)
    else:
        guess = F_OUT

    isf = run_isf(work, header, netlist, vdd, 1 / guess)
    f_carrier = 1 / isf["period"]

    # the device noise and the two edge paths side by side, each in its own folder
    folders = {}
    for name in ("noise", "edges"):
        folders[name] = work / name
        folders[name].mkdir(exist_ok=True)
        shutil.copy(work / ".spiceinit", folders[name] / ".spiceinit")
    side_by_side = max(1, min(2, len(os.sched_getaffinity(0))))
    with concurrent.futures.ThreadPoolExecutor(side_by_side) as pool:
        noise_job = pool.submit(run_noise, folders["noise"], header, netlist, vdd, isf["points"],
                                f_carrier)
        edge_job = pool.submit(edge_paths, folders["edges"], header, netlist, vdd, isf["period"],
                               isf["amplitude"])
    frequencies, found, noise_cpu = noise_job.result()
    detector, divider = edge_job.result()

    core = core_groups(Path(netlist).read_text())
    result = jitter_budget.evaluate(isf, frequencies, found, detector, divider, params,
                                    lambda device: group_of(device, core))
    result.update({
        "corner": corner,
        "dco_power_mw": vdd * isf["core_current"] * 1e3,
        "edge_white_fs_by_block": edge_blocks(detector, divider),
        "edge_stages": detector["stages"] + divider["stages"],
        "edge_cpu_s": detector["cpu"] + divider["cpu"],
        "dco_freq_ghz": f_carrier / 1e9,
        "dco_amp_v": isf["amplitude"],
        "isf_scatter_rad_per_fc": isf["scatter"] * 1e-15,
        "isf_linearity_pct": 100 * isf["linearity"],
        "cpu_s": isf["cpu"] + noise_cpu + detector["cpu"] + divider["cpu"],
        "isf_phases": isf["phases"],
        "isf_gamma": isf["gamma"],
        "isf_coefficients": isf["coefficients"],
    })
    write_data(run_dir / "phase_noise.txt", result["offsets_hz"], result["pn_by_source"])
    return result


def main():
    parser = argparse.ArgumentParser(description="The jitter budget at one corner.")
    parser.add_argument("--corner", default="tt_1p20v_25c")
    parser.add_argument("--params")
    parser.add_argument("--out")
    parser.add_argument("--extracted", help="this netlist of dco_core for its schematic")
    parser.add_argument("--run", help="the run that fitted --params, named in the plot's title")
    parser.add_argument("--plot")
    args = parser.parse_args()

    params = jitter_budget.read_params(args.params) if args.params else None
    run_dir, header, netlist, vdd = context(args.corner, args.out, args.extracted)
    started = time.time()
    result = budget(run_dir, header, netlist, vdd, args.corner, params)
    report(result)
    print(f"data: {run_dir / 'phase_noise.txt'}")
    if args.plot:
        plot(result, args.plot, provenance(args.corner, args.params, args.run,
                                           bool(args.extracted)))
        print(f"plot: {args.plot}")
    print(f"wall_s = {time.time() - started:.1f}")


def cli():
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        sys.exit(f"jitter_budget: {error}")


if __name__ == "__main__":
    cli()
