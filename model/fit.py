#!/usr/bin/env python3
"""Parameters of the real-number model, fitted from block transients at one corner.

The oscillator is read on the loop's own deck (benches/loop.py deck(), with bias_rppd and
bbpd_retime in place and the codes, the divider's hold and the reference from sources): one
main run toggles every fine bit and prop from the base codes, six short runs flip one coarse
bit each (dco_run). There the post-divider beyond its input stage, out_driver and the
gated-off prescaler, which load neither the tank nor the bias, are their loads (reduced_top):
at tt_1p20v_25c that leaves the oscillator 45 kHz lower than the whole blocks do.

Run by signoff with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD set, or by
hand with --corner (and --out), which builds its own header and netlist as the loop bench does.
Writes params.txt into the run folder and prints every parameter as a figure.
"""

import argparse
import hashlib
import concurrent.futures
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
import banks  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402
import ngrun  # noqa: E402

NAMES = (["dco_f0_hz"]
         + [f"dco_coarse_share_{k}" for k in range(6)]
         + [f"dco_fine_share_{k}" for k in range(7)]
         + ["dco_prop_share", "dco_amp_v", "dco_start_s", "dco_power_w",
            "div_delay_s", "div_realign_s", "cnt_delay_s", "ref_delay_s",
            "bbpd_offset_s", "bbpd_window_s", "bbpd_tau_s", "bbpd_clk_q_s", "retime_delay_s",
            "dco_pushing_hz_per_v", "div_supply_s_per_v", "dco_code_latency_s"])

# the loop deck's cells
CELLS = loop.CELLS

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

# base codes of the DCO fit, coarse nearest 4.0 GHz at fine 64 on the drawn core in the
# loop bench's preset runs of the CI run of 76b98f1
FIT_COARSE = {"tt_1p20v_25c": 18, "ss_1p14v_125c": 10, "ff_1p26v_m40c": 27}
FIT_COARSE_OTHER = 18
FIT_FINE = 64
PROP_UNITS = 4             # fine units of the proportional varactor
# window timing (settle, read)
# bits 0 to 2 hang on sg13g2_buf_1 drivers from vvar, and at ss_1p14v_125c bit 2 came
# within 2 % of its step 2 ns after turning on, where bit 3 took 1.1 ns
START_WINDOW = (1.5e-9, 1.0e-9)    # after the kick, in the main run and each coarse run
ON_SETTLE = 1.1e-9
OFF_SETTLE = 0.7e-9
SLOW_BITS = (0, 1, 2)
SLOW_SETTLE = {True: 2.0e-9, False: 1.8e-9}   # turned on, turned off
READ = 1.25e-9             # a toggled window's reading, a base window's READ_BASE
READ_BASE = 1.0e-9
PROP_SETTLE = 1.2e-9
SHORTEST = 1.0e-9          # a base window cut short to meet the prop windows' fixed start
# big and small bits in turn, so that vvar's dips are no smooth staircase in time
FINE_ORDER = [0, 6, 1, 5, 2, 4, 3]
# divider hold and reference pulses for prop
# after the release fb falls on the 8th and rises on the 16th clock edge, so pulses 6 and
# 10 ns later find fb low and then high; a reference edge moved the oscillator by about
# 0.2 MHz for 0.5 ns, so each pulse lies in a settle time
HOLD = 0.6e-9
HOLD_MARGIN = 0.3e-9
HOLD_START = 0.6e-9        # hold from 0.6 ns where it sits in the start-up window
RELEASE_TO_LOW = 6e-9
REF_SPACING = 4e-9
REF_WIDTH = 0.5e-9
MIN_CYCLES = 3
STEP_RATIO = (1.5, 2.7)    # a bit's share over the next lower bit's
# postdiv instances on its clock input, kept
POSTDIV_INPUT = ["xcin1", "xcin2", "xrb1", "xrb2", "xcb", "xrg1", "xrg2", "cw1", "cw2", "xrep",
                 "xa1", "xd1a", "xd1b", "cw3", "cw4", "cw7", "cw8"]
# gates of the dropped stages on the kept outputs, 1.55 fF/um for sg13_lv_nmos at 0.13 um
# and 4 GHz: 17 um on k (xa2, xr1d, xr1e), 11 um on c2 (xd2a, xd2b, xr2d, xma), 4 um on c2q
POSTDIV_LOADS = {"k_p": 26e-15, "k_n": 26e-15, "c2_p": 17e-15, "c2_n": 17e-15,
                 "c2q_p": 6e-15, "c2q_n": 6e-15}
# supply current of the dropped stages and out_driver at tt
DROPPED_CURRENT = 8.4e-3
CHAIN_STOP = 18e-9
CHAIN_SETTLED = 9e-9        # oscillator and dividers settled
KICK = "0 2m 20p 20p 20p 40p 1"  # the loop deck's start kick
BIAS_STOP = 2e-6
BIAS_SETTLED = 0.01        # within 1 % of the final rail voltages


class FitError(RuntimeError):
    pass


# arithmetic

def bits_of(state):
    """The bits of a (coarse, fine, prop) state by name, each 0 or 1."""
    coarse, fine, prop = state
    found = {f"coarse_{k}": coarse >> k & 1 for k in range(6)}
    found.update({f"fine_{k}": fine >> k & 1 for k in range(7)})
    found["prop"] = int(bool(prop))
    return found


def units_on(state):
    """Fine units driven from vvar in a state, the proportional varactor's included."""
    return state[1] + PROP_UNITS * int(bool(state[2]))


def tank_crossings(t, v):
    """Rising zero crossings of v, each from the cubic through the four samples around it."""
    return measure.cubic_crossings(t, v)


def window_frequency(crossings, begin, stop, least=MIN_CYCLES):
    """Frequency over the crossings from begin to stop: the slope of their times by count."""
    try:
        return measure.window_frequency(crossings, begin, stop, least)
    except ValueError as error:
        raise FitError(str(error)) from None


def lagrange(x, xs, ys):
    total = 0.0
    for i, (xi, yi) in enumerate(zip(xs, ys)):
        weight = 1.0
        for j, xj in enumerate(xs):
            if j != i:
                weight *= (x - xj) / (xi - xj)
        total += weight * yi
    return total


def base_curve(times, values):
    """The base's u at any time: the cubic through the four base windows nearest to it,
    straight beyond the first and last windows."""
    order = np.argsort(times)
    times, values = np.asarray(times, float)[order], np.asarray(values, float)[order]
    if times.size < 4 or np.any(np.diff(times) <= 0):
        raise FitError(f"{times.size} base windows at distinct times, at least 4 needed")

    def at(x):
        if x <= times[0] or x >= times[-1]:
            i = 0 if x <= times[0] else times.size - 2
            return values[i] + (values[i + 1] - values[i]) * (x - times[i]) / (times[i + 1] - times[i])
        nearest = np.sort(np.argsort(np.abs(times - x))[:4])
        return lagrange(x, times[nearest], values[nearest])
    return at


def dco_shares(windows, base, coarse=(), reference=None):
    """Capacitance shares of every bit from the measured windows of the DCO fit.

    windows, the main run's in time order, and coarse, one a coarse run, each hold the
    state (coarse, fine, prop), the time (middle of its reading), u = 1/f^2 and the mean
    vvar. In u every bit adds its capacitance as a constant, b = (2 pi)^2 L C. The main
    run's windows at the base state give the base's drift; a fine bit or prop is read in a
    window with that bit alone toggled from the base, against the base's drift there. A
    coarse bit is read from its own run, the base with that bit flipped, against the main
    run's first window over the same time after the start.
    Turning a fine bit on dips vvar by 2 to 10 mV for tens of ns, and each driven unit's
    capacitance follows vvar, so u carries g * units * (vvar - vvar at the first window);
    g is fitted with a cubic drift over the base windows.
    The base is read at reference (s; the last base window if None), the model's f0 is what
    is left without the base's bits, and a share is b over f0's u. Gives (params, detail).
    """
    if not windows:
        raise FitError("no measured window")
    for w in list(windows) + list(coarse):
        if not (np.isfinite(w["u"]) and w["u"] > 0 and np.isfinite(w["vvar"])):
            raise FitError(f"window {w.get('label', w['state'])}: u {w['u']}, vvar {w['vvar']}")
    base = tuple(base)
    v_ref = windows[0]["vvar"]
    base_windows = [w for w in windows if tuple(w["state"]) == base]
    if len(base_windows) < 4:
        raise FitError(f"{len(base_windows)} base windows, at least 4 needed")
    times = np.array([w["time"] for w in base_windows])
    x = (times - times.mean()) * 1e9
    dv = np.array([units_on(base) * (w["vvar"] - v_ref) for w in base_windows])
    u = np.array([w["u"] for w in base_windows])
    g = 0.0
    if len(base_windows) >= 6 and np.ptp(dv) > 0:
        design = np.column_stack([np.ones_like(x), x, x**2, x**3, dv])
        solution, *_ = np.linalg.lstsq(design, u, rcond=None)
        g = float(solution[-1])
    residual = u - g * dv
    drift = np.polyval(np.polyfit(x, residual, min(3, len(base_windows) - 1)), x)
    rms = float(np.sqrt(np.mean((residual - drift) ** 2)))

    def corrected(w):
        return w["u"] - g * units_on(w["state"]) * (w["vvar"] - v_ref)

    at = base_curve(times, [corrected(w) for w in base_windows])
    base_bits = bits_of(base)
    found = {}

    def record(name, value, how):
        if name in found:
            raise FitError(f"{name} measured twice ({found[name][1]} and {how})")
        found[name] = (value, how)

    for w in windows:
        state = tuple(w["state"])
        changed = [n for n, b in bits_of(state).items() if b != base_bits[n]]
        if len(changed) == 1 and not changed[0].startswith("coarse"):
            name = changed[0]
            sign = 1 if bits_of(state)[name] else -1
            record(name, sign * (corrected(w) - at(w["time"])), w.get("label", str(state)))
    first = windows[0]
    if tuple(first["state"]) != base:
        raise FitError("the main run does not start at the base")
    for w in coarse:
        changed = [n for n, b in bits_of(tuple(w["state"])).items() if b != base_bits[n]]
        if len(changed) != 1 or not changed[0].startswith("coarse"):
            raise FitError(f"coarse run {w.get('label', w['state'])} is not the base with "
                           "one coarse bit flipped")
        if abs(w["begin"] - first["begin"]) > 1e-15 or abs(w["stop"] - first["stop"]) > 1e-15:
            raise FitError(f"coarse run {w.get('label', w['state'])} is read over another "
                           "time than the main run's first window")
        name = changed[0]
        sign = 1 if bits_of(tuple(w["state"]))[name] else -1
        record(name, sign * (corrected(w) - corrected(first)), w.get("label", str(w["state"])))

    names = [f"coarse_{k}" for k in range(6)] + [f"fine_{k}" for k in range(7)] + ["prop"]
    missing = [n for n in names if n not in found]
    if missing:
        raise FitError(f"no window measures {', '.join(missing)}")
    b = {n: found[n][0] for n in names}
    if reference is None:
        reference = float(times.max())
    u_base = at(reference)
    a = u_base - sum(b[n] for n in names if base_bits[n])
    if not a > 0:
        raise FitError(f"u at coarse 0, fine 0 is {a:.4g}: the bits take more than the base")
    shares = {n: b[n] / a for n in names}
    for n in names:
        if not shares[n] > 0:
            raise FitError(f"{n}: share {shares[n]:.4g}, the bit does not add capacitance "
                           "(a bank that counts backwards, or a bit that did not switch)")
    for bank, count in (("coarse", 6), ("fine", 7)):
        for k in range(1, count):
            ratio = shares[f"{bank}_{k}"] / shares[f"{bank}_{k - 1}"]
            if not STEP_RATIO[0] <= ratio <= STEP_RATIO[1]:
                raise FitError(f"{bank} bit {k} is {ratio:.3f} times bit {k - 1}, the bits are "
                               "out of order or one did not switch")
    params = {"dco_f0_hz": 1.0 / math.sqrt(a), "dco_prop_share": shares["prop"]}
    params.update({f"dco_coarse_share_{k}": shares[f"coarse_{k}"] for k in range(6)})
    params.update({f"dco_fine_share_{k}": shares[f"fine_{k}"] for k in range(7)})
    detail = {"base": base, "f_base": 1.0 / math.sqrt(u_base), "reference": reference,
              "vvar_ref": v_ref, "vvar_g": g, "base_rms_u": rms, "u_base": u_base,
              "how": {n: found[n][1] for n in names}}
    return params, detail


def bit_steps(params, state):
    """Frequency step of each bit at a state: f with the bit off minus f with it on (Hz)."""
    steps = {}
    for name, on in bits_of(state).items():
        coarse, fine, prop = state
        if name.startswith("coarse"):
            k = int(name.split("_")[1])
            without, with_ = (coarse & ~(1 << k), fine, prop), (coarse | 1 << k, fine, prop)
        elif name.startswith("fine"):
            k = int(name.split("_")[1])
            without, with_ = (coarse, fine & ~(1 << k), prop), (coarse, fine | 1 << k, prop)
        else:
            without, with_ = (coarse, fine, 0), (coarse, fine, 1)
        steps[name] = model_frequency(params, *without) - model_frequency(params, *with_)
    return steps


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


def simulate(run_dir, name, text, columns, echo=True):
    """Run one deck in run_dir; returns the waveforms by column name and the CPU seconds."""
    path = Path(run_dir) / f"{name}.sp"
    path.write_text(text)
    data_file = Path(run_dir) / f"{name.split('_')[0]}.txt"
    if data_file.exists():
        data_file.unlink()
    try:
        _, cpu = ngrun.run_timed(path, run_dir, timeout=1800, echo=echo)
    except RuntimeError as error:
        failed = FitError(str(error))
        failed.cpu = getattr(error, "cpu", 0.0)
        raise failed from None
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


def fine_windows(coarse, fine, order=FINE_ORDER):
    """(label, state, settle) of the fine bits' windows, each bit toggled and back."""
    base = (coarse, fine, 1)
    found = []
    def settle(k, on):
        if k in SLOW_BITS:
            return SLOW_SETTLE[on]
        return ON_SETTLE if on else OFF_SETTLE

    for k in order:
        state = (coarse, fine ^ 1 << k, 1)
        on = bool(state[1] >> k & 1)
        found.append((f"fine bit {k} toggled", state, settle(k, on)))
        found.append(("base", base, settle(k, not on)))
    return found


def dco_schedule(coarse, fine=FIT_FINE):
    """Windows and events of the DCO fit's main transient, at the base codes (coarse, fine).

    After the kick's start-up window each fine bit is toggled from the base and back
    (FINE_ORDER), and once the proportional varactor goes low and back high. prop follows
    the detector: the feedback divider is held for 0.6 ns in a settle time and released,
    so that the reference's two pulses, 6 and 10 ns later, find fb low and then high; prop
    follows each pulse's fall, and the prop windows start at the pulses' rises, which the
    base window before them is cut or stretched to meet (the least change of them all).
    Gives (windows, events); a window has its state, start (the code change), begin and
    stop of its reading, and events the code changes, the hold pulse and the reference's
    edges.
    """
    if not (0 <= coarse < 64 and 0 <= fine < 128):
        raise FitError(f"base codes {coarse}, {fine} out of range")
    base = (coarse, fine, 1)
    plan = [("base", base, START_WINDOW[0], START_WINDOW[1])]
    plan += [(label, state, settle, READ_BASE if state == base else READ)
             for label, state, settle in fine_windows(coarse, fine)]

    def laid(hold_at, prop_before):
        """Windows with the hold in window hold_at's settle, the prop windows before
        window prop_before, or None where that does not fit."""
        windows, release, ref_first = [], None, None
        for i, (label, state, settle, read) in enumerate(plan):
            start = windows[-1]["stop"] if windows else 0.0
            if i == prop_before:
                if ref_first is None:
                    return None
                last = windows[-1]
                if last["state"] != base or ref_first < last["begin"] + SHORTEST:
                    return None
                last["stop"] = ref_first
                windows.append({"label": "prop low", "state": (coarse, fine, 0),
                                "start": ref_first, "begin": ref_first + REF_WIDTH + PROP_SETTLE,
                                "stop": ref_first + REF_SPACING})
                windows.append({"label": "base", "state": base, "start": ref_first + REF_SPACING,
                                "begin": ref_first + REF_SPACING + REF_WIDTH + ON_SETTLE,
                                "stop": ref_first + REF_SPACING + REF_WIDTH + ON_SETTLE
                                + READ_BASE})
                start = windows[-1]["stop"]
                if state == base:
                    continue
            if i == hold_at:
                settle = max(settle, HOLD + HOLD_MARGIN + (HOLD_START if i == 0 else 0.0))
                release = start + HOLD + (HOLD_START if i == 0 else 0.0)
                ref_first = release + RELEASE_TO_LOW
            windows.append({"label": label, "state": state, "start": start,
                            "begin": start + settle, "stop": start + settle + read})
        return windows, release, ref_first

    best = None
    for hold_at in range(len(plan)):
        for prop_before in range(hold_at + 1, len(plan)):
            found = laid(hold_at, prop_before)
            if found is None:
                continue
            windows, release, ref_first = found
            # least time added to the run, then the earliest
            key = (round(windows[-1]["stop"] * 1e12), hold_at)
            if best is None or key < best[0]:
                best = (key, found)
    if best is None:
        raise FitError("no place for the divider's hold and the prop windows")
    windows, release, ref_first = best[1]
    for w in windows:
        w["time"] = (w["begin"] + w["stop"]) / 2
    edges = [ref_first, ref_first + REF_SPACING]
    events = {"codes": [(w["start"], w["state"][0], w["state"][1]) for w in windows],
              "hold": (release - HOLD, release), "ref_edges": edges,
              "stop": windows[-1]["stop"] + 50e-12}
    return windows, events


def reference_pwl(edges, vdd, width=REF_WIDTH):
    """The reference source as a pwl: a pulse of the given width at each edge, with the
    loop deck's 125 ps ramps (benches/loop.py: EDGE / 0.8), or 0 without edges."""
    if not edges:
        return "0"
    ramp = loop.EDGE / 0.8
    points = ["0 0"]
    for edge in edges:
        for when, level in ((edge - ramp / 2, 0), (edge + ramp / 2, vdd),
                            (edge + width - ramp / 2, vdd), (edge + width + ramp / 2, 0)):
            points.append(f"{when:.6e} {level:g}")
    return "pwl(" + " ".join(points) + ")"


def coarse_schedule(coarse, fine=FIT_FINE):
    """One run for each coarse bit, the base with that bit flipped, each as long as the main
    run's first window, read over the same time and with the same hold pulse where the main
    run's lies in that time: (windows, events) for each.

    A coarse switch takes tens of ns either way: switched on, its node discharges through
    the bias resistors before it conducts; switched off from a settled on state, the node
    swings below ground and the switch stays half on until the node has charged to vdd (at
    tt from coarse 50 to 18 the oscillator came within 0.3 % of its step after 10 ns). So
    every coarse state starts from its own operating point.
    """
    hold = dco_schedule(coarse, fine)[1]["hold"]
    hold = hold if hold[1] < sum(START_WINDOW) else None
    runs = []
    for k in range(6):
        state = (coarse ^ 1 << k, fine, 1)
        window = {"label": f"coarse bit {k} {'off' if coarse >> k & 1 else 'on'}",
                  "state": state, "start": 0.0, "begin": START_WINDOW[0],
                  "stop": sum(START_WINDOW)}
        window["time"] = (window["begin"] + window["stop"]) / 2
        events = {"codes": [(0.0, state[0], state[1])], "hold": hold, "ref_edges": [],
                  "stop": window["stop"] + 50e-12}
        runs.append(([window], events))
    return runs


def pwl(changes, vdd, edge=40e-12):
    """A source's value from (time, level 0 or 1) pairs, each change an edge of 40 ps (the
    loop deck's bridges' edge): a pwl, or a dc level where nothing changes."""
    points = [(0.0, changes[0][1])]
    for when, level in changes[1:]:
        if level != points[-1][1]:
            points += [(when, points[-1][1]), (when + edge, level)]
    if len(points) == 1:
        return f"{points[0][1] * vdd:g}"
    return "pwl(" + " ".join(f"{t:.6e} {level * vdd:g}" for t, level in points) + ")"


def dco_drive(events, vdd):
    """Source lines of the codes and the divider's hold, for the loop deck's drive."""
    lines = []
    for name, width, index in (("coarse", 6, 1), ("fine", 7, 2)):
        for n in range(width):
            changes = [(c[0], c[index] >> n & 1) for c in events["codes"]]
            lines.append(f"v{name}{n} {name}{n} 0 {pwl(changes, vdd)}")
    changes = [(0.0, 0)]
    if events["hold"] is not None:
        begin, end = events["hold"]
        changes += [(begin, 1), (end, 0)]
    lines.append(f"vhold hold 0 {pwl(changes, vdd)}")
    return lines


def subcircuit(text, name):
    match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", text,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise FitError(f"no subcircuit {name} in the netlist")
    return match.group(0)


def reduced_top(netlist, top=ROOT / "spice" / "hohlok_analog.sp"):
    """hohlok_analog with the blocks that load neither the tank nor the bias as their loads.

    The gated-off prescaler is its clock pins (6.2 fF, as in the detector's deck). Of the
    post-divider the stages whose pins are on its clock input stay (coupling, bias, replica,
    the 4 GHz amplifier and the first divide-by-2), with the gates that the dropped stages
    put on their outputs; the rest and out_driver become their 8.4 mA supply current.
    At tt_1p20v_25c the oscillator is then 45 kHz lower than with the whole blocks, over
    0 to 28 ns at coarse 18, fine 64 (runs by hand; 0.86 MHz higher with the post-divider as
    20 fF a side). Gives (text, nodes of the kept post-divider).
    """
    body = subcircuit(Path(netlist).read_text(), "postdiv").splitlines()
    kept, nodes = [], set()
    for line in body[1:-1]:
        words = line.split()
        if words and words[0].lower() in POSTDIV_INPUT:
            kept.append(line)
            nodes.update(w for w in words[1:] if "=" not in w)
    found = {line.split()[0].lower() for line in kept}
    if found != set(POSTDIV_INPUT):
        raise FitError(f"postdiv lacks {sorted(set(POSTDIV_INPUT) - found)}")
    lines = [body[0].replace("postdiv", "postdiv_input", 1), *kept,
             "* gates of the dropped stages"]
    lines += [f"cg{node} {node} vss {c:.3g}" for node, c in POSTDIV_LOADS.items()]
    lines += [".ends postdiv_input", ""]
    replaced = set()
    for line in Path(top).read_text().splitlines():
        words = line.split()
        name = words[0].lower() if words else ""
        if name == "xpost":
            lines.append(line.replace(" postdiv", " postdiv_input"))
        elif name == "xout":
            lines.append(f"idropped vdd vss {DROPPED_CURRENT:.4g}")
        elif name == "xcount":
            lines.append(f"cwcount clk2g vss {PRESCALER_CLOCK_LOAD:.3g}")
        else:
            lines.append(line)
            continue
        replaced.add(name)
    if replaced != {"xpost", "xout", "xcount"}:
        raise FitError(f"hohlok_analog lacks {sorted({'xpost', 'xout', 'xcount'} - replaced)}")
    return "\n".join(lines) + "\n", nodes


DCO_PROBES = ["xtop.tank_p", "xtop.tank_n", "xtop.prop", "xtop.vvar"]
DCO_NAMES = ["tank_p", "tank_n", "prop", "vvar"]
# the main run also saves the fine bank's drive nodes
MAIN_PROBES = DCO_PROBES + [p for p in loop.BANK_PROBES if p not in DCO_PROBES]
MAIN_NAMES = DCO_NAMES + [n for n in loop.BANK_NAMES if n not in DCO_NAMES]


def dco_deck(header, netlist, vdd, events, top, postdiv_nodes, probes=DCO_PROBES):
    """The loop deck (benches/loop.py) with the codes and hold from sources, the reference's
    pulses for prop (its one source line as a pwl), and the analog top of reduced_top."""
    edges = events["ref_edges"]
    text = loop.deck(header, netlist, vdd, 0, 0, edges[0] if edges else 0.0, len(edges), None,
                     events["stop"], "dco", probes=probes, analog_top=top,
                     drive=dco_drive(events, vdd))
    kept, sources = [], 0
    for line in text.splitlines():
        match = re.match(r"\.ic v\(xtop\.xpost\.([^)]*)\)", line)
        if match and match.group(1) not in postdiv_nodes:
            continue
        if line.startswith("vref refsrc 0 "):
            line = f"vref refsrc 0 {reference_pwl(edges, vdd)}"
            sources += 1
        kept.append(line)
    if sources != 1:
        raise FitError(f"{sources} reference sources in the loop deck, one expected")
    return "\n".join(kept) + "\n"


def coarse_deck(header, netlist, vdd, runs, top, postdiv_nodes):
    """The coarse runs in one deck: the first run's deck, then for each run its coarse
    sources altered and a transient of its own (each from its own operating point), each
    written to dco<k>.txt. Saves the deck's setup, 2.5 s a run at tt."""
    text = dco_deck(header, netlist, vdd, runs[0][1], top, postdiv_nodes)
    lines = text.splitlines()
    tran = [i for i, line in enumerate(lines) if line.startswith("tran ")]
    write = [i for i, line in enumerate(lines) if line.startswith("wrdata dco.txt ")]
    if len(tran) != 1 or len(write) != 1 or write[0] < tran[0]:
        raise FitError("the loop deck has no single transient and waveform file")
    saved = lines[write[0]].split(None, 2)[2]
    block = []
    for k, (_, events) in enumerate(runs):
        (_, coarse, fine), = events["codes"]
        if fine != runs[0][1]["codes"][0][2] or events["stop"] != runs[0][1]["stop"]:
            raise FitError("the coarse runs differ in more than their coarse code")
        block += [f"alter vcoarse{n} dc = {(coarse >> n & 1) * vdd:g}" for n in range(6)]
        block += [lines[tran[0]], f"wrdata dco{k}.txt {saved}"]
    kept = [line for i, line in enumerate(lines) if i not in (tran[0], write[0])]
    at = kept.index("set wr_singlescale")
    return "\n".join(kept[:at + 1] + block + kept[at + 1:]) + "\n"


def dco_windows(wave, vdd, windows):
    """Frequency, u and vvar of every window, and prop's state checked against the plan."""
    t = wave["t"]
    crossings = tank_crossings(t, wave["tank_p"] - wave["tank_n"])
    measured = []
    for w in windows:
        inside = (t >= w["begin"]) & (t <= w["stop"])
        if not np.any(inside):
            raise FitError(f"{w['label']}: no samples in its window")
        rail = float(np.mean(wave["vvar"][inside]))
        level = float(np.mean(wave["prop"][inside])) / rail
        if not (level > 0.75 if w["state"][2] else level < 0.25):
            raise FitError(f"{w['label']} at {w['begin'] * 1e9:.2f} ns: prop at {level:.2f} of "
                           f"vvar, {'high' if w['state'][2] else 'low'} planned; the reference "
                           "edges did not find fb where the divider's hold put it")
        f = window_frequency(crossings, w["begin"], w["stop"])
        measured.append(dict(w, f=f, u=1.0 / f**2, vvar=rail))
    return measured


def code_latency(wave, vdd):
    """The fine code's latency from the logic's clock edge to the bank: the loop deck's logic
    delay (benches/loop.py LOGIC_DELAY) and the delay from each fine input of the analog top
    at half supply to its drive node in the core at half of vvar (measure.code_latency, each
    bit's toggles a change of its own).

    Gives (latency s, the drivers' share s)."""
    t = wave["t"]
    level = float(np.median(wave["vvar"])) / 2
    causes = [measure.crossings(t, wave[f"fine{n}"], vdd / 2, "both") for n in range(7)]
    rises = [measure.crossings(t, wave[f"drive{n}"], level, "rise") for n in range(7)]
    falls = [measure.crossings(t, wave[f"drive{n}"], level, "fall") for n in range(7)]
    missing = [n for n in range(7) if causes[n].size == 0 or rises[n].size + falls[n].size == 0]
    if missing:
        raise FitError(f"DCO main run: fine bits {missing} never reached their drive nodes")
    try:
        drivers, _ = measure.code_latency(causes, rises, falls, loop.LATENCY_REACH)
    except ValueError as error:
        raise FitError(f"DCO main run: {error}") from None
    return loop.LOGIC_DELAY + drivers, drivers


def dco_base(corner):
    return FIT_COARSE.get(corner, FIT_COARSE_OTHER), FIT_FINE


def dco_run(run_dir, header, netlist, vdd, corner=None):
    """The DCO fit's transients on the loop deck, the main run beside the six coarse runs:
    (main run's windows, coarse runs' windows, base, CPU seconds)."""
    folder = Path(run_dir) / "dco"
    folder.mkdir(parents=True, exist_ok=True)
    base = dco_base(corner)
    top_text, nodes = reduced_top(netlist)
    top = folder / "analog_top.sp"
    top.write_text(top_text)

    def one(name, windows, events):
        where = folder / name
        where.mkdir(exist_ok=True)
        (where / ".spiceinit").write_text(ngrun.spiceinit())
        text = dco_deck(header, netlist, vdd, events, top, nodes, MAIN_PROBES)
        try:
            wave, cpu = loop.simulate(where, text, "dco", MAIN_NAMES)
        except (RuntimeError, OSError, ValueError) as error:
            raise FitError(f"DCO run {name}: {error}") from None
        return dco_windows(wave, vdd, windows), code_latency(wave, vdd), cpu

    def coarse_runs():
        runs = coarse_schedule(*base)
        where = folder / "coarse"
        where.mkdir(exist_ok=True)
        (where / ".spiceinit").write_text(ngrun.spiceinit())
        path = where / "coarse.sp"
        path.write_text(coarse_deck(header, netlist, vdd, runs, top, nodes))
        columns = ["t", "ref_in", "ref", "fb", "isup"] + [f"fine{n}" for n in range(7)] + \
            ["tank_p", "tank_n", "prop", "vvar"]
        for k in range(len(runs)):
            (where / f"dco{k}.txt").unlink(missing_ok=True)
        try:
            _, cpu = ngrun.run_timed(path, where, timeout=3600)
        except RuntimeError as error:
            raise FitError(f"DCO coarse runs: {error}") from None
        found = []
        for k, (windows, _) in enumerate(runs):
            try:
                data = np.loadtxt(where / f"dco{k}.txt", ndmin=2)
            except (OSError, ValueError) as error:
                raise FitError(f"DCO coarse run {k}: unreadable waveform file: {error}") from None
            if data.shape[1] != len(columns) or not np.all(np.isfinite(data)):
                raise FitError(f"DCO coarse run {k}: waveform file has {data.shape[1]} columns")
            found += dco_windows({c: data[:, i] for i, c in enumerate(columns)}, vdd, windows)
        return found, cpu

    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        main_job = pool.submit(one, "main", *dco_schedule(*base))
        coarse_job = pool.submit(coarse_runs)
        main, latency, main_cpu = main_job.result()
        coarse, coarse_cpu = coarse_job.result()
    np.savetxt(folder / "windows.txt",
               [(w["begin"], w["stop"], *w["state"], w["f"], w["vvar"]) for w in main + coarse],
               fmt="%.6e %.6e %d %d %d %.6f %.6f",
               header="begin (s), stop (s), coarse, fine, prop, frequency (Hz), vvar (V); "
                      "the main run, then the coarse runs")
    return main, coarse, (base[0], base[1], 1), latency, main_cpu + coarse_cpu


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


SUPPLY_HELD_NODE = ".ic v(xbias.en_b)"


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
        try:
            wave, spent = simulate(sub, "supply", text, columns, echo=False)
        except FitError as error:
            # The held enable inverter got the operating point through at ff_1p26v_m40c
            # 30 mV low but lost it at ss_1p14v_125c 30 mV high, so a failed start is
            # taken once more with that node free. Its log stays in the run's folder, since
            # the sign-off takes any simulator error in a bench's output as a failed run.
            if "operating point" not in str(error) or SUPPLY_HELD_NODE not in text:
                sys.stderr.write((sub / "run.log").read_text(errors="replace")[-4000:])
                raise
            print(f"supply run {sign * step * 1e3:+.0f} mV: no operating point with the bias's "
                  f"enable inverter held, so it starts again with that node free ({sub}/run.log)")
            again = sub / "free_enable"
            again.mkdir(parents=True, exist_ok=True)
            (again / ".spiceinit").write_text(ngrun.spiceinit())
            free = "\n".join(line for line in text.splitlines() if SUPPLY_HELD_NODE not in line)
            wave, spent = simulate(again, "supply", free + "\n", columns)
            spent += getattr(error, "cpu", 0.0)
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


def dco_figures(points):
    """The DCO fit's figures by name: base codes and frequency, each bit's frequency step at
    the base (coarse in MHz, fine and prop in kHz), vvar's pull and the base's scatter."""
    base, f = points["base"], points["f_base"]
    figures = {"dco_fit_coarse": base[0], "dco_fit_fine": base[1],
               "dco_fit_base_ghz": f / 1e9}
    for name, step in points["steps"].items():
        unit, scale = ("mhz", 1e6) if name.startswith("coarse") else ("khz", 1e3)
        figures[f"dco_{name}_step_{unit}"] = step / scale
    # df = -f^3 / 2 du
    figures["dco_vvar_pull_khz_per_mv"] = (-f**3 / 2 * points["vvar_g"] * units_on(base) * 1e-3
                                           / 1e3)
    figures["dco_base_scatter_khz"] = f**3 / 2 * points["base_rms_u"] / 1e3
    figures["dco_code_latency_ps"] = points["params"]["dco_code_latency_s"] * 1e12
    figures["dco_drivers_delay_ps"] = points["drivers_delay_s"] * 1e12
    return figures


def print_dco(points, cpu=None):
    for name, value in dco_figures(points).items():
        print(f"{name} = {value:.6g}")
    if cpu is not None:
        print(f"dco_fit_cpu_s = {cpu:.1f}")


def fit_dco(run_dir, header, netlist, vdd, corner=None):
    """The DCO's shares from the loop's deck (dco_run): (params, points, CPU seconds).

    points holds the measured windows, the base, each bit's step at the base and the
    detail of dco_shares.
    """
    main, coarse, base, latency, cpu = dco_run(run_dir, header, netlist, vdd, corner)
    params, detail = dco_shares(main, base, coarse)
    params["dco_code_latency_s"] = latency[0]
    detail["drivers_delay_s"] = latency[1]
    detail["windows"] = main + coarse
    detail["steps"] = bit_steps(params, base)
    detail["params"] = params
    return params, detail, cpu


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
    params, points, dco_cpu = fit_dco(run_dir, header, netlist, vdd, corner)
    rest = fit_rest(run_dir, header, netlist, vdd, log=log)
    return finish(run_dir, corner, params, points, dco_cpu, rest, start)


# every committed source that the fit by hand reads, besides the kit: the cells' netlists,
# the drawn core's layout script (the extracted core comes from it), and the fit's code
INPUT_SOURCES = (["layout/dco_core.py", "signoff/dco_core.toml",
                  "scripts/merge_extracted.py", "model/fit.py", "benches/banks.py",
                  "benches/measure.py", "benches/loop.py", "benches/pushing.sp",
                  "scripts/ngrun.py"]
                 + [f"spice/{cell}.sp" for cell in CELLS + loop.UPPER])


def inputs_hash(root=ROOT):
    """sha256 over INPUT_SOURCES under root, each named, for a parameter file fitted by hand."""
    digest = hashlib.sha256()
    for name in INPUT_SOURCES:
        path = Path(root) / name
        if not path.is_file():
            raise FitError(f"no {name}, which the fit reads")
        digest.update(name.encode() + b"\0" + path.read_bytes() + b"\0")
    return digest.hexdigest()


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
    netlist.write_text(ngrun.cells_netlist(CELLS, args.extracted))
    vdd = float(ngrun.corner(args.corner)["vdd"])
    return run_dir, run_dir / "header.spice", netlist, vdd, args.corner


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt_1p20v_25c")
    parser.add_argument("--out")
    parser.add_argument("--extracted", help="by hand: this netlist of dco_core for its schematic "
                                            "(make extract writes build/extracted/dco_core_merged.spice)")
    args = parser.parse_args()
    run_dir, header, netlist, vdd, corner = context(args)
    try:
        params = fit(run_dir, header, netlist, vdd, corner)
    except FitError as error:
        sys.exit(f"fit: {error}")
    detail = fit.detail
    for name in NAMES:
        print(f"{name} = {params[name]:.6g}")
    print_dco(detail["points"])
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
