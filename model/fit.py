#!/usr/bin/env python3
"""Parameters of the real-number model, fitted from block transients at one corner.

Run by signoff with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD set, or by
hand with --corner (and --out), which builds its own header and netlist as the loop bench does.
Writes params.txt into the run folder and prints every parameter as a figure.
"""

import argparse
import concurrent.futures
import math
import os
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
import banks  # noqa: E402
import measure  # noqa: E402
import ngrun  # noqa: E402

NAMES = (["dco_f0_hz"]
         + [f"dco_coarse_share_{k}" for k in range(6)]
         + [f"dco_fine_share_{k}" for k in range(7)]
         + ["dco_prop_share", "dco_amp_v", "dco_start_s", "dco_power_w",
            "div_delay_s", "div_realign_s", "cnt_delay_s", "ref_delay_s",
            "bbpd_offset_s", "bbpd_window_s", "bbpd_tau_s", "bbpd_clk_q_s", "retime_delay_s",
            "dco_pushing_hz_per_v", "div_supply_s_per_v"])

CELLS = ["dco_core", "coil_tank", "tank_wiring", "coil_feed", "dco_buffer", "cml_div2", "cml_to_cmos",
         "tspc_div16", "tspc_count16", "bbpd_saff", "bbpd_retime", "bias_rppd", "ref_buffer",
         "postdiv", "out_driver"]

MAX_STEP = 5e-12
PERIOD = 8e-9
EDGE = 125e-12             # reference source ramp, 100 ps from 10 to 90 %
FB_GUESS = 8.3e-9          # first fb edge after the hold release, within 0.3 ns at any corner
BUFFER_GUESS = 170e-12     # ref_in to ref
CALIBRATION_SKEWS = [250e-12, -250e-12]
COARSE_SKEWS = [-30e-12, 50e-12, -14e-12, 34e-12, 2e-12, 18e-12]
FINE_POINTS = 5
DECISION_SETTLE = 1.5e-9
PRE_EDGE = 0.8e-9   # decision read this long after the reference edge
# gated-off prescaler's clock pins (clk_load_gated_ff of its block bench, 6.24 fF at tt)
PRESCALER_CLOCK_LOAD = 6.2e-15

# frequency points: coarse 0, each coarse bit alone, the fine bank at coarse 32, prop
DCO_POINTS = ([(0, 0, 0)] + [(2**k, 0, 0) for k in range(6)]
              + [(32, 127, 0), (32, 64, 0), (32, 64, 1)])
CHAIN_STOP = 18e-9
CHAIN_SETTLED = 9e-9        # oscillator and dividers settled
KICK = "0 2m 20p 20p 20p 40p 1"  # the loop deck's start kick
BIAS_STOP = 2e-6
BIAS_SETTLED = 0.01        # within 1 % of the final rail voltages


class FitError(RuntimeError):
    pass


def cpu_of_children():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# arithmetic

def shares_from_frequencies(points):
    """Capacitance shares of every bit from the measured frequency points.

    points maps (coarse, fine, prop) to frequency and must hold DCO_POINTS.  A share is the
    bit's capacitance over the tank's at coarse 0, fine 0, so with capacitance as 1/f^2 the
    share of a bit measured alone on a base is (f0/f_bit)^2 - (f0/f_base)^2.
    """
    missing = [p for p in DCO_POINTS if p not in points]
    if missing:
        raise FitError(f"frequency points missing: {missing}")
    freq = {}
    for key, value in points.items():
        value = float(value)
        if not (math.isfinite(value) and value > 0):
            raise FitError(f"frequency point {key} is {value}")
        freq[key] = value
    f0 = freq[(0, 0, 0)]

    def load(key):
        return (f0 / freq[key]) ** 2 - 1.0

    coarse = [load((2**k, 0, 0)) for k in range(6)]
    base = load((32, 0, 0))
    fine_all = load((32, 127, 0)) - base
    fine_top = load((32, 64, 0)) - base
    prop = load((32, 64, 1)) - load((32, 64, 0))
    # bits 0 to 5 share what bit 6 leaves of the full bank, in binary weights
    fine = [(fine_all - fine_top) * 2**k / 63 for k in range(6)] + [fine_top]
    shares = {"dco_f0_hz": f0, "dco_prop_share": prop}
    shares.update({f"dco_coarse_share_{k}": s for k, s in enumerate(coarse)})
    shares.update({f"dco_fine_share_{k}": s for k, s in enumerate(fine)})
    for name, value in shares.items():
        if name != "dco_f0_hz" and not value > 0:
            raise FitError(f"{name} = {value:.4g}: the bank counts backwards or did not switch")
    return shares


def model_frequency(params, coarse, fine, prop):
    total = sum(params[f"dco_coarse_share_{k}"] for k in range(6) if coarse >> k & 1)
    total += sum(params[f"dco_fine_share_{k}"] for k in range(7) if fine >> k & 1)
    if prop:
        total += params["dco_prop_share"]
    return params["dco_f0_hz"] / math.sqrt(1.0 + total)


def bracket(samples):
    """Narrowest skew interval over which the decision flips from early to late.

    samples are (skew, early) pairs; early must hold for every skew below the interval and
    late for every skew above it, otherwise the decision is not monotonic and this fails.
    """
    ordered = sorted((float(s), bool(e)) for s, e in samples)
    if not ordered:
        raise FitError("no decisions to bracket")
    decisions = [e for _, e in ordered]
    flips = [i for i in range(len(ordered) - 1) if decisions[i] != decisions[i + 1]]
    if not flips:
        side = "early" if decisions[0] else "late"
        raise FitError(f"every decision is {side} from {ordered[0][0]:.4g} to {ordered[-1][0]:.4g} s")
    if len(flips) > 1 or not decisions[0]:
        raise FitError("decisions are not early below and late above one skew")
    i = flips[0]
    return ordered[i][0], ordered[i + 1][0]


def bisect(decide, low, high, steps):
    """Threshold of decide(skew) -> early between low (early) and high (late), by halving."""
    if not (decide(low) and not decide(high)):
        raise FitError("the bisection interval does not hold the threshold")
    for _ in range(steps):
        middle = (low + high) / 2
        if decide(middle):
            low = middle
        else:
            high = middle
    return (low + high) / 2


def regeneration(samples, low, high, reach=15e-12):
    """Threshold, time constant and intercept from decision times near the threshold.

    samples are (skew, decision time) pairs; within reach of the bracket the latch follows
    t = a - tau ln|skew - s0|.  s0 is searched inside the bracket (low, high) for the best
    straight line against ln|skew - s0|; returns (s0, tau, a).
    """
    middle = (low + high) / 2
    near = [(s, t) for s, t in samples if abs(s - middle) <= reach]
    if len(near) < 3:
        raise FitError(f"{len(near)} decision times near the threshold, 3 needed")
    skew = np.array([s for s, _ in near])
    when = np.array([t for _, t in near])
    if not (np.any(skew <= low) and np.any(skew >= high)):
        raise FitError("no decision time on one side of the threshold")
    best = None
    for s0 in np.linspace(low, high, 201)[1:-1]:
        gap = np.abs(skew - s0)
        if np.any(gap <= 0):
            continue
        design = np.column_stack([np.ones_like(gap), -np.log(gap)])
        solution, residual, *_ = np.linalg.lstsq(design, when, rcond=None)
        error = float(np.sum((design @ solution - when) ** 2))
        if best is None or error < best[0]:
            best = (error, float(s0), float(solution[1]), float(solution[0]))
    if best is None or not best[2] > 0:
        raise FitError("decision times do not grow toward the threshold")
    return best[1], best[2], best[3]


def window(tau, intercept, available):
    """Skew range whose decision time a - tau ln|skew - s0| exceeds the time available."""
    if not (tau > 0 and available > 0):
        raise FitError(f"window from tau {tau:g} and {available:g} s")
    return 2.0 * math.exp(-(available - intercept) / tau)


def write_params(path, params):
    missing = [name for name in NAMES if name not in params]
    if missing:
        raise FitError(f"parameters missing: {missing}")
    lines = []
    for name in NAMES:
        value = float(params[name])
        if not math.isfinite(value):
            raise FitError(f"{name} is {value}")
        lines.append(f"{name} = {value:.9g}\n")
    Path(path).write_text("".join(lines))


def read_params(path):
    """Parameters from a params.txt, every name present, nothing else and nothing garbled."""
    found = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*([a-z0-9_]+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise FitError(f"{path}:{number}: cannot parse {line!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise FitError(f"{path}:{number}: {match.group(2)!r} is not a number") from None
        if not math.isfinite(value) or match.group(1) not in NAMES or match.group(1) in found:
            raise FitError(f"{path}:{number}: bad entry {line!r}")
        found[match.group(1)] = value
    missing = [name for name in NAMES if name not in found]
    if missing:
        raise FitError(f"{path}: parameters missing: {missing}")
    return found


# decks

def stdcells(header):
    """The kit's standard cells, unless the header already includes them."""
    if "sg13g2_stdcell" in Path(header).read_text():
        return None
    return ngrun.pdk_models() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"


def stdcell_line(header):
    path = stdcells(header)
    return [] if path is None else [f".include {path}"]


def varactor_load(netlist):
    """The proportional varactors of dco_core, as the load on prop with the tank at its 0 V common mode."""
    text = Path(netlist).read_text()
    # by their nets, as the schematic (xpp, xpn) and the extracted netlist (X...) name them
    found = re.findall(r"^\s*x\S*\s+prop\s+(tank_[pn])\s+prop\s+prop\s+(.+)$", text,
                       re.MULTILINE | re.IGNORECASE)
    if sorted(tank for tank, _ in found) != ["tank_n", "tank_p"]:
        raise FitError(f"{len(found)} proportional varactors found in dco_core, "
                       "one on each tank node expected")
    return [f"xvar{tank[-1]} prop 0 prop prop {rest.strip()}" for tank, rest in found]


def detector_deck(header, netlist, vdd, ref_edges, stop, fbb_load=0.0,
                  max_step=MAX_STEP):
    """ref_buffer, bbpd_saff and bbpd_retime with tspc_div16 driving fb and fb_b.

    ref_edges are the midpoints of the reference source's rising ramps, each high for half
    a period.  The divider is held until 0.3 ns, so fb rises first near FB_GUESS.
    """
    points = ["0 0"]
    # a first edge while fb still stands high sets the decision early before the compared edges
    for t in [PRE_EDGE] + list(ref_edges):
        for when, level in ((t - EDGE / 2, 0), (t + EDGE / 2, vdd),
                            (t + PERIOD / 2 - EDGE / 2, vdd), (t + PERIOD / 2 + EDGE / 2, 0)):
            points.append(f"{when:.6e} {level:g}")
    lines = ["fit detector: ref_buffer, bbpd_saff, bbpd_retime, fb from tspc_div16",
             f".include {header}"] + stdcell_line(header) + [f".include {netlist}", "",
             f"vdd vdd 0 {vdd}",
             "xtie en vdd 0 sg13g2_tiehi",
             "xbias en vbn vbp vb vvar vdd 0 bias_rppd",
             "",
             "* 2 GHz clock squared from a sine by kit inverters",
             f"vclk clk_src 0 sin({vdd / 2} {vdd / 2} 2e9 0 0 0)",
             "xclk1 clk_b clk_src vdd 0 sg13g2_inv_4",
             "xclk2 clk clk_b vdd 0 sg13g2_inv_4",
             "cwclk2g clk 0 10f",
             f"vhold hold_src 0 pwl(0 {vdd} 0.3n {vdd} 0.33n 0)",
             "xbhold hold hold_src vdd 0 sg13g2_buf_2",
             "xdiv16 clk hold fb fb_b q0 q1 q2 vdd 0 tspc_div16",
             "cwfb fb 0 10f",
             "cwfbb fb_b 0 10f"]
    if fbb_load:
        lines.append(f"cwextra fb_b 0 {fbb_load:.4g}")
    # The prescaler is gated off in lock and loads the clock by its clock pins alone. Its
    # transistors took 44 % of this deck's CPU, and nothing of it reaches fb, ref or the decision.
    lines += ["* prescaler gated off, as in lock: its clock pins",
              f"cwcount clk 0 {PRESCALER_CLOCK_LOAD:.3g}"]
    lines += ["",
              "* reference through 50 ohm and the pad",
              "vref refsrc 0 pwl(" + " ".join(points) + ")",
              "rref refsrc ref_in 50",
              "cpad ref_in 0 150f",
              "xrefbuf ref_in ref vdd 0 ref_buffer",
              "cwref ref 0 15f",
              "xsaff ref fb fb_b decide decide_b vdd 0 bbpd_saff",
              "xretime ref decide early prop vvar vdd 0 bbpd_retime",
              "cwprop prop 0 15f",
              "cwearly early 0 5f"]
    lines += varactor_load(netlist)
    probes = ["v(ref_in)", "v(ref)", "v(fb)", "v(fb_b)", "v(hold)", "v(decide)",
              "v(xsaff.set_b)", "v(xsaff.reset_b)", "v(early)", "v(prop)", "v(vvar)"]
    lines += [".options method=trap",
              "",
              ".control",
              "set num_threads=1",
              "save " + " ".join(probes),
              f"tran 1e-12 {stop:.6e} 0 {max_step:.3g}",
              "set wr_singlescale",
              "wrdata detector.txt " + " ".join(probes),
              ".endc",
              ".end"]
    names = [p[2:-1].replace("xsaff.", "") for p in probes]
    return "\n".join(lines) + "\n", names


def simulate(run_dir, name, text, columns):
    """Run one deck in run_dir; returns the waveforms by column name and the CPU seconds."""
    path = Path(run_dir) / f"{name}.sp"
    path.write_text(text)
    data_file = Path(run_dir) / f"{name.split('_')[0]}.txt"
    if data_file.exists():
        data_file.unlink()
    try:
        _, cpu = ngrun.run_timed(path, run_dir, timeout=1800)
    except RuntimeError as error:
        raise FitError(str(error)) from None
    try:
        data = np.loadtxt(data_file, ndmin=2)
    except (OSError, ValueError) as error:
        raise FitError(f"{name}: unreadable waveform file: {error}") from None
    if data.shape[1] != len(columns) + 1 or not np.all(np.isfinite(data)):
        raise FitError(f"{name}: waveform file has {data.shape[1]} columns, "
                       f"{len(columns) + 1} expected")
    wave = {"t": data[:, 0]}
    wave.update({c: data[:, i + 1] for i, c in enumerate(columns)})
    return wave, cpu


def last_before(edges, when):
    before = edges[edges < when]
    if before.size == 0:
        raise FitError(f"no edge before {when:.6e} s")
    return before[-1]


def first_after(edges, when, limit):
    after = edges[(edges > when) & (edges < when + limit)]
    return after[0] if after.size else None


def detector_cycles(wave, vdd):
    """One record a reference edge: skew, decision, decision time and delays."""
    t = wave["t"]
    half = vdd / 2
    ref = measure.crossings(t, wave["ref"], half, "rise")
    ref_fall = measure.crossings(t, wave["ref"], half, "fall")
    ref_in = measure.crossings(t, wave["ref_in"], half, "rise")
    fb = measure.crossings(t, wave["fb"], half, "rise")
    fb_b = measure.crossings(t, wave["fb_b"], half, "fall")
    cross = measure.crossings(t, wave["fb"] - wave["fb_b"], 0.0, "rise")
    low = np.minimum(wave["set_b"], wave["reset_b"])
    latch = measure.crossings(t, low, half, "fall")
    decide = measure.crossings(t, wave["decide"], half, "both")
    rail = float(np.median(wave["vvar"]))
    prop = measure.crossings(t, wave["prop"], rail / 2, "both")
    early = measure.crossings(t, wave["early"], half, "both")
    records = []
    for edge in ref:
        if edge + DECISION_SETTLE > t[-1] or fb.size == 0:
            continue
        nearest = fb[np.argmin(np.abs(fb - edge))]
        if abs(nearest - edge) > 1e-9:
            continue
        record = {
            "ref": edge,
            "skew": nearest - edge,
            "skew_cross": cross[np.argmin(np.abs(cross - edge))] - edge,
            "skew_fbb": fb_b[np.argmin(np.abs(fb_b - edge))] - edge,
            "early": bool(np.interp(edge + DECISION_SETTLE, t, wave["decide"]) > half),
            "buffer": edge - last_before(ref_in, edge),
        }
        resolved = first_after(latch, edge, 1e-9)
        record["latch"] = None if resolved is None else resolved - edge
        toggled = first_after(decide, edge, DECISION_SETTLE)
        record["clk_q"] = None if toggled is None else toggled - edge
        fall = first_after(ref_fall, edge, PERIOD)
        record["fall"] = fall
        record["prop"] = record["early_out"] = None
        if fall is not None:
            moved = first_after(prop, fall, 2e-9)
            record["prop"] = None if moved is None else moved - fall
            moved = first_after(early, fall, 2e-9)
            record["early_out"] = None if moved is None else moved - fall
        records.append(record)
    return records


def place(skews, first_fb, fb_period, buffer_delay):
    """Source midpoints that put each reference edge skews[k] before the k-th fb edge."""
    return [first_fb + k * fb_period - s - buffer_delay for k, s in enumerate(skews)]


def detector_run(run_dir, name, header, netlist, vdd, edges, fbb_load=0.0, max_step=MAX_STEP):
    stop = edges[-1] + PERIOD / 2 + 1.2e-9
    text, columns = detector_deck(header, netlist, vdd, edges, stop, fbb_load, max_step)
    wave, cpu = simulate(run_dir, name, text, columns)
    records = detector_cycles(wave, vdd)
    if len(records) != len(edges):
        raise FitError(f"{name}: {len(records)} compared reference edges, {len(edges)} expected")
    return wave, records, cpu


def fit_detector(run_dir, header, netlist, vdd, fbb_load=0.0, max_step=MAX_STEP, log=print):
    """Detector, prescaler, realignment and reference figures from three short runs."""
    cpu = 0.0
    folder = Path(run_dir)

    # calibration: one large lag and one large lead
    guess = place(CALIBRATION_SKEWS, FB_GUESS, PERIOD, BUFFER_GUESS)
    wave, records, spent = detector_run(folder, "detector_calibration", header, netlist, vdd,
                                        guess, fbb_load, max_step)
    cpu += spent
    t = wave["t"]
    half = vdd / 2
    fb = measure.crossings(t, wave["fb"], half, "rise")
    if fb.size < 2:
        raise FitError("calibration: fewer than two fb edges")
    first_fb, fb_period = fb[0], fb[1] - fb[0]
    if abs(fb_period - PERIOD) > 5e-12:
        raise FitError(f"calibration: fb period {fb_period:.6e} s, the divider does not divide by 16")
    buffer_delay = float(np.mean([r["ref"] - g for r, g in zip(records, guess)]))
    late, lead = records
    if late["skew"] < 100e-12 or lead["skew"] > -100e-12:
        raise FitError(f"calibration skews {late['skew']:.3e} and {lead['skew']:.3e} s are not large")
    if late["early"] or not lead["early"]:
        raise FitError("calibration: the detector gives the wrong sign for a large skew")
    for record in (late, lead):
        if None in (record["clk_q"], record["prop"], record["early_out"]):
            raise FitError("calibration: the decision, prop or early did not move")

    hold = measure.crossings(t, wave["hold"], half, "fall")
    if hold.size != 1:
        raise FitError("calibration: hold did not fall once")
    realign = first_fb - hold[0]
    ref_delay = float(np.mean([r["buffer"] for r in records]))

    # coarse grid, then the bracket it leaves split again
    samples = [(r["skew"], r["early"]) for r in records]
    times = [(r["skew"], r["latch"]) for r in records if r["latch"] is not None]
    all_records = list(records)
    grid = COARSE_SKEWS
    for stage in ("coarse", "fine"):
        edges = place(grid, first_fb, fb_period, buffer_delay)
        _, found, spent = detector_run(folder, f"detector_{stage}", header, netlist, vdd, edges,
                                       fbb_load, max_step)
        cpu += spent
        all_records += found
        samples += [(r["skew"], r["early"]) for r in found]
        times += [(r["skew"], r["latch"]) for r in found if r["latch"] is not None]
        low, high = bracket(samples)
        log(f"detector {stage}: threshold between {low * 1e12:.2f} and {high * 1e12:.2f} ps")
        step = (high - low) / (FINE_POINTS + 1)
        inner = [low + step * (k + 1) for k in range(FINE_POINTS)]
        # alternate the sides, so that each decision follows the opposite one where it can
        grid = [inner[k // 2] if k % 2 == 0 else inner[-1 - k // 2] for k in range(FINE_POINTS)]

    offset, tau, intercept = regeneration(times, low, high)
    sr_delay = float(np.mean([r["clk_q"] - r["latch"] for r in (late, lead)]))
    available = float(np.mean([r["fall"] - r["ref"] for r in (late, lead)])) - sr_delay
    result = {
        "bbpd_offset_s": offset,
        "bbpd_tau_s": tau,
        "bbpd_window_s": window(tau, intercept, available),
        "bbpd_clk_q_s": float(np.mean([late["clk_q"], lead["clk_q"]])),
        "retime_delay_s": float(np.mean([late["prop"], lead["prop"]])),
        "div_realign_s": realign,
        "ref_delay_s": ref_delay,
    }
    detail = {
        "bracket": (low, high),
        "clk_q_late": late["clk_q"], "clk_q_early": lead["clk_q"],
        "prop_rise": lead["prop"], "prop_fall": late["prop"],
        "early_rise": lead["early_out"], "early_fall": late["early_out"],
        "fb_after_cross": float(np.mean([r["skew"] - r["skew_cross"] for r in all_records])),
        "fb_after_fbb": float(np.mean([r["skew"] - r["skew_fbb"] for r in all_records])),
        "records": all_records,
        "cpu": cpu,
    }
    return result, detail


def counter_delay(wave, half):
    """Clock edge to cnt3, traced back through the ripple one bit at a time."""
    t = wave["t"]
    clock = measure.crossings(t, wave["clk2g"], half, "rise")
    bit_fall = [measure.crossings(t, wave[f"cnt{k}"], half, "fall") for k in range(3)]
    top = measure.crossings(t, wave["cnt3"], half, "both")
    top = top[top > CHAIN_SETTLED]
    if top.size == 0:
        raise FitError("calibration: cnt3 never moved")
    delays = []
    for edge in top:
        cause = edge
        for k in (2, 1, 0):
            cause = last_before(bit_fall[k], cause)
        delays.append(edge - last_before(clock, cause))
    return float(np.mean(delays))


def dco_points(run_dir, header, netlist, vdd):
    """Frequency, amplitude and stress of every DCO point, in the banks bench's deck."""
    folder = Path(run_dir) / "dco"
    folder.mkdir(parents=True, exist_ok=True)
    before = cpu_of_children()
    points, _ = banks.simulate(folder, header, netlist, stdcells(header), vdd, DCO_POINTS,
                               startup=False)
    return points, cpu_of_children() - before


def chain_deck(header, netlist, vdd):
    """dco_osc at coarse 32, fine 64, with the feedback divider chain in place of its stand-in."""
    text = banks.deck(header, netlist, stdcells(header), vdd, runs=[], startup=False)
    body, tail = text.split("\n.control\n")
    if "\nxload1 " not in body:
        raise FitError("the banks deck has no divider stand-in to replace")
    body = body.replace("\n" + next(l for l in body.splitlines() if l.startswith("xload1 ")), "")
    lines = [body, "",
             "* feedback chain as in hohlok_analog, the detector's inputs on fb and fb_b",
             "xdiv2 div_p div_n div2_p div2_n vb vdd vss cml_div2",
             "xc2c div2_p div2_n clk2g vdd vss cml_to_cmos",
             "xthold hold vdd vss sg13g2_tielo",
             "xdiv16 clk2g hold fb fb_b q0 q1 q2 vdd vss tspc_div16",
             "* prescaler counting, for its delay",
             "xtcen cnt_en vdd vss sg13g2_tiehi",
             "xtclr cnt_clr vdd vss sg13g2_tielo",
             "xcount clk2g cnt_en cnt_clr cnt0 cnt1 cnt2 cnt3 vdd vss tspc_count16",
             "cwclk2g clk2g vss 10f",
             "xtref refclk vdd vss sg13g2_tielo",
             "xsaff refclk fb fb_b decide decide_b vdd vss bbpd_saff",
             "cwfb fb vss 10f",
             "cwfbb fb_b vss 10f",
             ".control",
             "set num_threads=1"]
    lines += banks.alter_lines(32, 64, 0, vdd)
    probes = ["v(tank_p)", "v(tank_n)", "v(div2_p)", "v(div2_n)", "v(clk2g)", "v(fb)", "i(vcore)",
              "v(cnt0)", "v(cnt1)", "v(cnt2)", "v(cnt3)"]
    lines += [f"alter ikick pulse = [ {KICK} ]",
              "save " + " ".join(probes),
              f"tran 5p {CHAIN_STOP:.4g} 0 5p",
              "set wr_singlescale",
              "wrdata chain.txt " + " ".join(probes),
              ".endc", ".end"]
    return "\n".join(lines) + "\n", ["tank_p", "tank_n", "div2_p", "div2_n", "clk2g", "fb", "icore",
                                     "cnt0", "cnt1", "cnt2", "cnt3"]


def fit_chain(run_dir, header, netlist, vdd):
    text, columns = chain_deck(header, netlist, vdd)
    folder = Path(run_dir) / "chain"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(ngrun.spiceinit())
    wave, cpu = simulate(folder, "chain", text, columns)
    t = wave["t"]
    half = vdd / 2
    tank = wave["tank_p"] - wave["tank_n"]

    # amplitude and power over the last 4 ns, start-up to 90 % of the final swing
    tail = t >= CHAIN_STOP - 4e-9
    amp = (np.max(wave["tank_p"][tail]) - np.min(wave["tank_p"][tail])) / 2
    swing = np.max(np.abs(tank[tail]))
    reached = np.flatnonzero(np.abs(tank) >= 0.9 * swing)
    start = t[reached[0]] - 20e-12
    window_t = t[tail]
    power = -vdd * np.trapezoid(wave["icore"][tail], window_t) / (window_t[-1] - window_t[0])

    # fb edge traced back to the tank crossing that caused it
    fb = measure.crossings(t, wave["fb"], half, "rise")
    fb = fb[fb > CHAIN_SETTLED]
    if fb.size == 0:
        raise FitError("chain: no fb edge after the oscillator and dividers settled")
    clock = measure.crossings(t, wave["clk2g"], half, "rise")
    divided = measure.crossings(t, wave["div2_p"] - wave["div2_n"], 0.0, "both")
    crossing = measure.crossings(t, tank, 0.0, "rise")
    delays = []
    for edge in fb:
        cause = last_before(divided, last_before(clock, edge))
        delays.append(edge - last_before(crossing, cause))
    result = {"dco_amp_v": amp, "dco_start_s": start, "dco_power_w": power,
              "div_delay_s": float(np.mean(delays)), "cnt_delay_s": counter_delay(wave, half)}
    return result, cpu


def bias_deck(header, netlist, vdd):
    lines = ["fit bias: bias_rppd start-up from en",
             f".include {header}"] + stdcell_line(header) + [f".include {netlist}",
             f"vdd vdd 0 {vdd}",
             f"ven en_src 0 pwl(0 0 10n 0 10.03n {vdd})",
             "xben en en_src vdd 0 sg13g2_buf_2",
             "xbias en vbn vbp vb vvar vdd 0 bias_rppd",
             "* loads: oscillator gate bias, buffer and divider tails, the fine bank's drivers",
             "* vbp feeds only gates through the core's resistors, so its load is capacitive",
             "cvbp vbp 0 1p",
             "cvbn vbn 0 200f",
             "cvb vb 0 200f",
             "rvvar vvar 0 10k",
             ".control",
             "set num_threads=1",
             "save v(vbp) v(vbn) v(vb) v(vvar)",
             f"tran 1n {BIAS_STOP:.3g} 0 1n",
             "set wr_singlescale",
             "wrdata bias.txt v(vbp) v(vbn) v(vb) v(vvar)",
             ".endc", ".end"]
    return "\n".join(lines) + "\n", ["vbp", "vbn", "vb", "vvar"]


def fit_bias(run_dir, header, netlist, vdd):
    """Time from en until every bias rail stays within 1 % of its final value."""
    text, columns = bias_deck(header, netlist, vdd)
    folder = Path(run_dir) / "bias"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(ngrun.spiceinit())
    wave, cpu = simulate(folder, "bias", text, columns)
    t = wave["t"]
    settled = 0.0
    for name in columns:
        final = np.mean(wave[name][t > BIAS_STOP * 0.9])
        if not final > 0.05:
            raise FitError(f"bias: {name} ends at {final:.3g} V")
        off = np.flatnonzero(np.abs(wave[name] - final) > BIAS_SETTLED * final)
        if off.size and t[off[-1]] > BIAS_STOP * 0.9:
            raise FitError(f"bias: {name} has not settled by {BIAS_STOP:g} s")
        settled = max(settled, t[off[-1]] if off.size else 0.0)
    return settled - 10e-9, cpu


# supply sensitivity, from the pushing bench's deck

PUSHING_DECK = ROOT / "benches" / "pushing.sp"
SUPPLY_STEP = 0.03          # each run's supply offset, the size of the step the model case applies
SUPPLY_STOP = 17e-9         # as the pushing bench: 40 tank cycles from 4 ns, an fb rise after 7 ns
SUPPLY_FREQ_FROM = 4e-9
SUPPLY_FREQ_CYCLES = 40
SUPPLY_CHAIN_FROM = 7e-9    # the chain's coupling capacitors have settled
SUPPLY_PROBES = ["v(tank_p)", "v(tank_n)", "v(div2_p)", "v(div2_n)", "v(clk2g)", "v(fb)",
                 "v(prop)", "v(vdd)"]


def supply_deck(header, netlist, step):
    """The pushing bench's circuit with the supply offset by step (V), one transient.

    The circuit is the bench's own text up to its control section: the real bias, the code
    buffers, the feedback chain, the detector holding prop low and the output path. The
    measurement is done here, from the waveforms, rather than by the bench's meas lines.
    """
    text = PUSHING_DECK.read_text()
    if "\n.control\n" not in text or "\nvstep vdd supply 0\n" not in text:
        raise FitError(f"{PUSHING_DECK} has no control section or no vstep source")
    title, body = text.split("\n", 1)
    body = body.split("\n.control\n")[0]
    lines = [f"fit supply: {title.strip()}, supply offset {step * 1e3:+.1f} mV",
             f".include {header}"] + stdcell_line(header) + [f".include {netlist}", body,
             ".control",
             "set num_threads=1",
             f"alter vstep dc = {step:.6g}",
             "save " + " ".join(SUPPLY_PROBES),
             f"tran 5p {SUPPLY_STOP:.4g} 0 5p",
             "set wr_singlescale",
             "wrdata supply.txt " + " ".join(SUPPLY_PROBES),
             ".endc", ".end"]
    return "\n".join(lines) + "\n", [p[2:-1] for p in SUPPLY_PROBES]


def supply_point(wave):
    """Frequency (Hz) and chain delay (s) of one supply run, as the pushing bench takes them.

    The frequency is that of 40 rising tank crossings from 4 ns. The delay is that of the last
    fb rise after 7 ns, traced back through the last clk2g rise, rising div2 crossing and
    falling tank crossing before it. prop must have stayed low, so that both runs are at the
    same proportional state.
    """
    for name in ("t", "tank_p", "tank_n", "div2_p", "div2_n", "clk2g", "fb", "prop", "vdd"):
        if name not in wave:
            raise FitError(f"supply run: no {name} waveform")
    t = np.asarray(wave["t"], dtype=float)
    try:
        half = float(np.median(wave["vdd"])) / 2
        tank = np.asarray(wave["tank_p"]) - np.asarray(wave["tank_n"])
        rises = measure.crossings(t, tank, 0.0, "rise")
        rises = rises[rises >= SUPPLY_FREQ_FROM]
        if rises.size < SUPPLY_FREQ_CYCLES + 1:
            raise FitError(f"supply run: {rises.size} tank cycles from "
                           f"{SUPPLY_FREQ_FROM * 1e9:g} ns, {SUPPLY_FREQ_CYCLES + 1} needed")
        frequency = SUPPLY_FREQ_CYCLES / (rises[SUPPLY_FREQ_CYCLES] - rises[0])
        if np.max(wave["prop"][t >= SUPPLY_FREQ_FROM]) > 0.2 * half:
            raise FitError("supply run: prop did not hold its low state")
        fb = measure.crossings(t, wave["fb"], half, "rise")
        fb = fb[fb > SUPPLY_CHAIN_FROM]
        if fb.size == 0:
            raise FitError(f"supply run: no fb rise after {SUPPLY_CHAIN_FROM * 1e9:g} ns")
        clock = last_before(measure.crossings(t, wave["clk2g"], half, "rise"), fb[-1])
        divided = last_before(measure.crossings(t, np.asarray(wave["div2_p"]) - wave["div2_n"],
                                                0.0, "rise"), clock)
        crossing = last_before(measure.crossings(t, tank, 0.0, "fall"), divided)
    except ValueError as error:
        raise FitError(f"supply run: {error}") from None
    period = 1.0 / frequency
    stages = (divided - crossing, clock - divided, fb[-1] - clock)
    return {"f_hz": float(frequency), "delay_s": float(fb[-1] - crossing), "stages": stages,
            "period": period}


def supply_sensitivity(low, high, span):
    """Pushing (Hz/V) and the fb edge's delay sensitivity (s/V) from the runs at two supplies.

    low and high are supply_point results span volts apart, low at the lower supply. A stage
    that moved by more than half its input period may have been traced to another edge.
    """
    span = float(span)
    if not (math.isfinite(span) and span > 0):
        raise FitError(f"supply span {span}")
    period = (low["period"] + high["period"]) / 2
    inputs = (period, 2 * period, 2 * period)   # tank, div2 and clk2g periods
    for stage, (a, b, wave_period) in enumerate(zip(low["stages"], high["stages"], inputs)):
        if abs(b - a) > wave_period / 2:
            raise FitError(f"supply: stage {stage + 1} of the chain moved by {(b - a) * 1e12:.1f} ps, "
                           "more than half its input period")
    result = {"dco_pushing_hz_per_v": (high["f_hz"] - low["f_hz"]) / span,
              "div_supply_s_per_v": (high["delay_s"] - low["delay_s"]) / span}
    for name, value in result.items():
        if not math.isfinite(value):
            raise FitError(f"supply: {name} is {value}")
    return result


def fit_supply(run_dir, header, netlist, vdd, step=SUPPLY_STEP):
    """Supply parameters from two runs of the pushing bench's circuit, at vdd minus and plus
    step, side by side: (params, detail, CPU seconds)."""
    folder = Path(run_dir) / "supply"
    points, cpu = {}, 0.0

    def one(sign):
        sub = folder / ("low" if sign < 0 else "high")
        sub.mkdir(parents=True, exist_ok=True)
        (sub / ".spiceinit").write_text(ngrun.spiceinit())
        text, columns = supply_deck(header, netlist, sign * step)
        wave, spent = simulate(sub, "supply", text, columns)
        return supply_point(wave), spent

    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        jobs = {sign: pool.submit(one, sign) for sign in (-1, 1)}
        for sign, job in jobs.items():
            points[sign], spent = job.result()
            cpu += spent
    params = supply_sensitivity(points[-1], points[1], 2 * step)
    detail = {"supply_low": points[-1], "supply_high": points[1], "supply_vdd": vdd,
              "supply_step": step, "cpu": cpu}
    return params, detail, cpu


def workers():
    """Simulations run side by side: the cores this process may use, at most four."""
    return max(1, min(4, len(os.sched_getaffinity(0))))


def fit_dco(run_dir, header, netlist, vdd):
    """The DCO's shares from its frequency points: (params, points, CPU seconds).

    It runs alone, since its CPU time is read from every child process reaped meanwhile.
    """
    points, cpu = dco_points(run_dir, header, netlist, vdd)
    params = shares_from_frequencies({key: value[0] for key, value in points.items()})
    return params, points, cpu


def fit_rest(run_dir, header, netlist, vdd, log=print, supply=True):
    """Chain, bias, detector and supply parameters, side by side: (params, detail, CPU by run).

    With supply False the supply runs are left out and both supply parameters are 0, for a
    bench that applies no supply disturbance (the loop bench), and the detail says so.
    """
    # each run has its own folder, as each writes run.log there
    detector_dir = Path(run_dir) / "detector"
    detector_dir.mkdir(parents=True, exist_ok=True)
    (detector_dir / ".spiceinit").write_text(ngrun.spiceinit())
    with concurrent.futures.ThreadPoolExecutor(workers()) as pool:
        detector_job = pool.submit(fit_detector, detector_dir, header, netlist, vdd, log=log)
        chain_job = pool.submit(fit_chain, run_dir, header, netlist, vdd)
        bias_job = pool.submit(fit_bias, run_dir, header, netlist, vdd)
        jobs = [chain_job, bias_job, detector_job]
        if supply:
            jobs.append(pool.submit(fit_supply, run_dir, header, netlist, vdd))
    for job in jobs:
        if job.exception() is not None:
            raise job.exception()
    (chain, chain_cpu), (bias_time, bias_cpu) = chain_job.result(), bias_job.result()
    detector, detail = detector_job.result()
    chain["dco_start_s"] += bias_time
    params = dict(chain, **detector)
    detail["bias_start_s"] = bias_time
    cpu = {"chain": chain_cpu, "bias": bias_cpu, "detector": detail["cpu"]}
    if supply:
        found, detail["supply"], cpu["supply"] = jobs[3].result()
        params.update(found)
    else:
        params.update({"dco_pushing_hz_per_v": 0.0, "div_supply_s_per_v": 0.0})
        detail["supply"] = None
    return params, detail, cpu


def prepared(run_dir, header, netlist):
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text(ngrun.spiceinit())
    return run_dir, Path(header).resolve(), Path(netlist).resolve()


def finish(run_dir, corner, params, points, dco_cpu, rest, start):
    """Joins the two parts, writes run_dir/params.txt and keeps the detail on fit.detail."""
    more, detail, cpu = rest
    params = dict(params, **more)
    cpu = dict({"dco": dco_cpu}, **cpu)
    write_params(Path(run_dir) / "params.txt", params)
    detail.update({"cpu_by_run": cpu, "cpu": sum(cpu.values()), "wall": time.time() - start,
                   "points": points, "corner": corner})
    fit.detail = detail
    return params


def fit(run_dir, header, netlist, vdd, corner, log=print):
    """Fit every model parameter at one corner; writes run_dir/params.txt."""
    run_dir, header, netlist = prepared(run_dir, header, netlist)
    start = time.time()
    params, points, dco_cpu = fit_dco(run_dir, header, netlist, vdd)
    rest = fit_rest(run_dir, header, netlist, vdd, log=log)
    return finish(run_dir, corner, params, points, dco_cpu, rest, start)


def context(args):
    """Run folder, header, netlist and supply, from signoff or from --corner."""
    if os.environ.get("SIGNOFF_DIR"):
        try:
            return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]),
                    Path(os.environ["SIGNOFF_NETLIST"]), float(os.environ["SIGNOFF_VDD"]),
                    os.environ["SIGNOFF_CORNER"])
        except KeyError as missing:
            sys.exit(f"fit: {missing} is not set")
    run_dir = Path(args.out) if args.out else ROOT / "build" / "fit" / args.corner
    ngrun.prepare(run_dir, args.corner)
    netlist = run_dir / "cells.spice"
    netlist.write_text("".join((ROOT / "spice" / f"{c}.sp").read_text() for c in CELLS))
    vdd = float(ngrun.corner(args.corner)["vdd"])
    return run_dir, run_dir / "header.spice", netlist, vdd, args.corner


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt_1p20v_25c")
    parser.add_argument("--out")
    args = parser.parse_args()
    run_dir, header, netlist, vdd, corner = context(args)
    try:
        params = fit(run_dir, header, netlist, vdd, corner)
    except FitError as error:
        sys.exit(f"fit: {error}")
    detail = fit.detail
    for name in NAMES:
        print(f"{name} = {params[name]:.6g}")
    print(f"bbpd_offset_ps = {params['bbpd_offset_s'] * 1e12:.2f}")
    print(f"bbpd_window_ps = {params['bbpd_window_s'] * 1e12:.3g}")
    print(f"bbpd_tau_ps = {params['bbpd_tau_s'] * 1e12:.2f}")
    print(f"fb_after_crossing_ps = {detail['fb_after_cross'] * 1e12:.2f}")
    print(f"fb_after_fb_b_ps = {detail['fb_after_fbb'] * 1e12:.2f}")
    print(f"supply_pushing_mhz_per_v = {params['dco_pushing_hz_per_v'] / 1e6:.3f}")
    print(f"supply_fb_delay_ps_per_mv = {params['div_supply_s_per_v'] * 1e9:.4f}")
    for name, value in detail["cpu_by_run"].items():
        print(f"cpu_{name}_s = {value:.1f}")
    print(f"cpu_s = {detail['cpu']:.1f}")


if __name__ == "__main__":
    main()
