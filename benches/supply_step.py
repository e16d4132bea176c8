#!/usr/bin/env python3
"""A supply step while locked, on transistors, in the ten-cycle form.

The figures come from the run's edge log alone, so --log measures a written log again. The run
costs about 0.12 CPU minutes a simulated nanosecond and stays out of CI (make supply-step).
"""

import argparse
import math
import os
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402
import measure  # noqa: E402
import ngrun  # noqa: E402

LOCK_CYCLES = 8            # reference cycles in lock before the step
STEP_CYCLES = 32           # reference cycles from the step on
STEP_V = 0.030
STEP_EDGE = 1e-9
STEP_PHASE = 0.5           # the step starts this share of a period after the last locked edge
START_ERROR = 0.0          # feedback edge at the balance point at the first decision
WINDOW = 10e-12            # the edge is back when it stays this close to the lock point
PRE_MEAN = 4               # cycles before the step whose mean is the lock point
BACK_HOLD = 4              # cycles the edge must stay back before the end to count as back
SUPPLY_TOLERANCE = 0.2     # the supply seen must step by the step within this share
TANK_WINDOW = (1e-9, 4e-9)  # after the reference edge, where that cycle's decision alone acts
PROBES = ["early", "xtop.prop", "xtop.tank_p", "xtop.tank_n"]
SAVES = ["v(vdd)"]
COLUMNS = ["cycle", "ref_s", "fb_s", "early", "fine", "prop_v", "fb_edges", "vdd_v", "f_tank_hz"]
HEADER_KEYS = ["step_cycle", "period_s", "step_v", "balance_s"]
LOCK_TB = ROOT / "benches" / "supply_lock_tb.sv"
LOCK_RTL = ROOT / "rtl" / "lock_detect.sv"
EXTRACTED = ROOT / "build" / "extracted" / "dco_core_merged.spice"
# the extracted core's coarse code nearest 4.0 GHz at fine 64 (3.996 GHz at tt), where the loop
# bench's guess of 29 took two more open-loop runs
COARSE = {"tt_1p20v_25c": 18}


class LogError(ValueError):
    """An edge log that cannot be measured."""


def supply_points(vdd, step_v, at, edge=STEP_EDGE):
    """Supply source points: vdd until at, then a linear edge to vdd + step_v."""
    if not (at > 0 and edge > 0):
        raise ValueError("the step needs a positive start and edge")
    return [(0.0, vdd), (at, vdd), (at + edge, vdd + step_v)]


def step_timing(preset, balance, lock_cycles=LOCK_CYCLES, step_cycles=STEP_CYCLES,
                start_error=START_ERROR, phase=STEP_PHASE, edge=STEP_EDGE):
    """First reference edge, step start, stop time and reference edge count of the run.

    fb edge 0 lands where the preset run put it, since both runs are the same circuit until
    the first reference edge, so the reference is placed behind it by the start offset.
    """
    if lock_cycles < PRE_MEAN + 1 or step_cycles < BACK_HOLD + 1:
        raise ValueError(f"at least {PRE_MEAN + 1} cycles before the step and "
                         f"{BACK_HOLD + 1} after it")
    period = preset["period"]
    ref_first = preset["first_fb"] - (balance + start_error) - preset["buffer_delay"]
    step_at = ref_first + (lock_cycles - 1 + phase) * period
    if step_at + edge > ref_first + lock_cycles * period - 0.5e-9:
        raise ValueError("the step's edge must end before the first edge it is to move")
    cycles = lock_cycles + step_cycles
    return {"ref_first": ref_first, "step_at": step_at, "edges": cycles + 1,
            "stop": ref_first + cycles * period + 1.5e-9, "cycles": cycles}


def step_deck(header, netlist, vdd, preset, balance, step_v=STEP_V, edge=STEP_EDGE,
              lock_cycles=LOCK_CYCLES, step_cycles=STEP_CYCLES, start_error=START_ERROR):
    """The loop deck in the tracking gear with the supply step; gives (text, timing)."""
    timing = step_timing(preset, balance, lock_cycles, step_cycles, start_error, edge=edge)
    text = loop.deck(header, netlist, vdd, preset["coarse"], preset["fine"],
                     timing["ref_first"], timing["edges"], timing["ref_first"], timing["stop"],
                     "step", gear="tracking", probes=PROBES, preload=loop.PRELOAD,
                     saves=SAVES, period=preset["period"],
                     supply=supply_points(vdd, step_v, timing["step_at"], edge))
    return text, timing


def tank_frequency(t, tank, ref, window=TANK_WINDOW):
    """Tank frequency (Hz) over each reference edge plus window, nan where too few cycles."""
    rises = measure.crossings(t, tank, 0.0, "rise")
    found = []
    for edge in ref:
        inside = rises[(rises >= edge + window[0]) & (rises <= edge + window[1])]
        found.append((len(inside) - 1) / (inside[-1] - inside[0]) if len(inside) > 2 else np.nan)
    return np.array(found)


def edge_log(wave, vdd, cycles, period):
    """Per-cycle table of a step run's waveforms, one row a reference edge but the last."""
    t = wave["t"]
    ref = measure.crossings(t, wave["ref"], vdd / 2, "rise")
    fb = measure.crossings(t, wave["fb"], vdd / 2, "rise")
    if len(ref) != cycles + 1:
        raise RuntimeError(f"{len(ref)} reference edges, {cycles + 1} expected")
    offsets = measure.phase_offsets(ref, fb, period)
    middle = ref[:-1] + 0.875 * period
    bounds = np.append(ref[:-1], ref[-2] + period) - period / 2
    return np.column_stack([
        np.arange(cycles), ref[:-1], ref[:-1] + offsets[:-1],
        (np.interp(middle, t, wave["early"]) > vdd / 2).astype(int),
        loop.fine_codes(wave, ref[:-1] + period / 2, vdd).astype(int),
        np.interp(middle, t, wave["prop"]),
        measure.edges_per_period(fb, bounds),
        np.interp(ref[:-1], t, wave["vdd"]),
        tank_frequency(t, wave["tank_p"] - wave["tank_n"], ref[:-1])])


def write_log(path, table, step_cycle, period, step_v, balance):
    header = "\n".join([
        "supply step while locked: one row a reference cycle",
        f"step_cycle = {step_cycle}",
        f"period_s = {period:.9e}",
        f"step_v = {step_v:.6g}",
        f"balance_s = {balance:.6e}",
        " ".join(COLUMNS)])
    np.savetxt(path, table, header=header,
               fmt=["%d", "%.9e", "%.9e", "%d", "%d", "%.4f", "%d", "%.5f", "%.6e"])


def read_log(path):
    """Header values and columns of an edge log; LogError on anything out of form."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LogError(f"{path}: {error}") from None
    values, rows = {}, []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("#"):
            name, equals, value = line[1:].partition("=")
            if equals and name.strip() in HEADER_KEYS:
                try:
                    values[name.strip()] = float(value)
                except ValueError:
                    raise LogError(f"{path}:{number}: {line.strip()!r}") from None
            continue
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(COLUMNS):
            raise LogError(f"{path}:{number}: {len(words)} columns, {len(COLUMNS)} expected")
        try:
            rows.append([float(w) for w in words])
        except ValueError:
            raise LogError(f"{path}:{number}: {line.strip()!r}") from None
    missing = [k for k in HEADER_KEYS if k not in values]
    if missing:
        raise LogError(f"{path}: no {', '.join(missing)} in the header")
    if not rows:
        raise LogError(f"{path}: no cycles")
    table = np.array(rows)
    log = {k: table[:, i] for i, k in enumerate(COLUMNS)}
    log.update(values)
    check_log(log, str(path))
    return log


def check_log(log, name="log"):
    period = log["period_s"]
    if not (math.isfinite(period) and 1e-9 < period < 1e-7):
        raise LogError(f"{name}: period {period} s")
    for key in COLUMNS:
        if not np.all(np.isfinite(log[key])):
            raise LogError(f"{name}: {key} holds a value that is not finite")
    count = len(log["cycle"])
    if not np.array_equal(log["cycle"], np.arange(count)):
        raise LogError(f"{name}: cycles are not numbered 0 to {count - 1}")
    spacing = np.diff(log["ref_s"])
    if np.any(np.abs(spacing - period) > 0.01 * period):
        raise LogError(f"{name}: reference edges not one period apart")
    offsets = log["fb_s"] - log["ref_s"]
    if np.any(np.abs(offsets) >= period / 2):
        raise LogError(f"{name}: a feedback edge more than half a period from its reference")
    if np.any(np.diff(log["fb_s"]) <= 0):
        raise LogError(f"{name}: feedback edges do not increase")
    if not np.all(np.isin(log["early"], (0, 1))):
        raise LogError(f"{name}: a decision other than 0 or 1")
    fine = log["fine"]
    if np.any((fine < 0) | (fine > 127) | (fine != np.round(fine))):
        raise LogError(f"{name}: a fine code outside 0 to 127")
    edges = log["fb_edges"]
    if np.any((edges < 0) | (edges > 3) | (edges != np.round(edges))):
        raise LogError(f"{name}: a feedback count outside 0 to 3")
    step = log["step_cycle"]
    if step != round(step) or not (PRE_MEAN <= step <= count - BACK_HOLD - 1):
        raise LogError(f"{name}: step at cycle {step} of {count}, with {PRE_MEAN} cycles "
                       f"before it and {BACK_HOLD + 1} after it needed")
    step = int(step)
    seen = np.mean(log["vdd_v"][step + 1:]) - np.mean(log["vdd_v"][:step])
    if abs(seen - log["step_v"]) > SUPPLY_TOLERANCE * abs(log["step_v"]) + 1e-4:
        raise LogError(f"{name}: the supply stepped by {seen * 1e3:.1f} mV, "
                       f"{log['step_v'] * 1e3:.1f} mV expected")


def longest_run(decisions):
    longest, run, last = 0, 0, None
    for d in decisions:
        run = run + 1 if d == last else 1
        last = d
        longest = max(longest, run)
    return longest


def measure_log(log, window=WINDOW):
    """Figures of a supply-step edge log (read_log's dict).

    The lock point is the mean offset of the last PRE_MEAN cycles before the step, and every
    figure after the step is taken from it. back_cycle counts cycles from the step (1 is the
    first edge after it) to the first from which the edge stays within window to the end, and
    is -1 when fewer than BACK_HOLD such cycles close the run.
    """
    check_log(log)
    step = int(log["step_cycle"])
    offsets = log["fb_s"] - log["ref_s"]
    point = float(np.mean(offsets[step - PRE_MEAN:step]))
    after = offsets[step:] - point
    worst = int(np.argmax(np.abs(after)))
    outside = np.flatnonzero(np.abs(after) > window)
    if outside.size == 0:
        back = 1
    elif outside[-1] + 1 <= after.size - BACK_HOLD:
        back = int(outside[-1]) + 2
    else:
        back = -1
    decisions = log["early"][step:].astype(int)
    fine = log["fine"].astype(int)
    return {
        "lock_point": point,
        "pre_pp": float(np.ptp(offsets[step - PRE_MEAN:step])),
        "jump": float(after[0]),
        "worst": float(after[worst]),
        "worst_cycle": worst + 1,
        "back_cycle": back,
        "left_window": int(outside.size > 0),
        "final": float(np.mean(after[-BACK_HOLD:])),
        "early_after": int(np.sum(decisions)),
        "late_after": int(decisions.size - np.sum(decisions)),
        "longest_run": longest_run(decisions),
        "fine_before": int(fine[step - 1]),
        "fine_last": int(fine[-1]),
        "fine_low": int(np.min(fine[step:])),
        "fine_high": int(np.max(fine[step:])),
        "count_errors": int(np.sum(log["fb_edges"] != 1)),
        "cycles_after": int(after.size),
    }


def lock_replay(decisions, fb_edges, folder=None, rtl=LOCK_RTL):
    """The lock flag after each cycle at each window phase, from the lock detector's RTL.

    Gives an array of 64 rows (phases) by cycles, 1 where the detector holds lock.
    """
    decisions = np.asarray(decisions).astype(int)
    fb_edges = np.asarray(fb_edges).astype(int)
    if decisions.shape != fb_edges.shape or decisions.ndim != 1 or decisions.size == 0:
        raise ValueError("one decision and one feedback count a cycle")
    if not np.all(np.isin(decisions, (0, 1))) or np.any((fb_edges < 0) | (fb_edges > 3)):
        raise ValueError("decisions 0 or 1, feedback counts 0 to 3")
    with tempfile.TemporaryDirectory(dir=folder) as scratch:
        scratch = Path(scratch)
        (scratch / "cycles.hex").write_text(
            "".join(f"{d + 2 * n:x}\n" for d, n in zip(decisions, fb_edges)))
        subprocess.run(["iverilog", "-g2012", "-o", str(scratch / "lock.vvp"), str(rtl),
                        str(LOCK_TB)], check=True, capture_output=True, text=True)
        run = subprocess.run(["vvp", "-n", str(scratch / "lock.vvp"),
                              f"+cycles={scratch / 'cycles.hex'}", f"+count={decisions.size}"],
                             check=True, capture_output=True, text=True)
    flags = {}
    done = None
    for line in run.stdout.splitlines():
        words = line.split()
        if words[:1] == ["error:"]:
            raise RuntimeError(f"lock replay: {line}")
        if len(words) == 3 and words[0] == "phase":
            flags[int(words[1])] = [int(c) for c in words[2]]
        elif len(words) == 2 and words[0] == "done":
            done = int(words[1])
    if done != decisions.size or sorted(flags) != list(range(64)) or \
            any(len(f) != decisions.size for f in flags.values()):
        raise RuntimeError("lock replay: incomplete output")
    return np.array([flags[p] for p in range(64)])


def judge_lock(flags, step):
    """Lock loss from the replayed flags (phases by cycles): lost where any phase drops it.

    The detector judges whole windows, so a failure whose window ends after the run is not seen.
    """
    fallen = [int(np.flatnonzero(row == 0)[0]) for row in flags if np.any(row == 0)]
    return {
        "phases_lost": len(fallen),
        "first_drop": min(fallen) - step + 1 if fallen else -1,
        "last_drop": max(fallen) - step + 1 if fallen else -1,
        "before_step": int(any(f < step for f in fallen)),
        "lost": int(bool(fallen)),
    }


def print_figures(log, figures, lock, prefix=""):
    step = int(log["step_cycle"])
    offsets = log["fb_s"] - log["ref_s"]
    locked = np.sum(lock["flags"], axis=0) if lock else None
    print("cycle  from_step  offset_ps  from_lock_ps  early  fine  prop_v  fb  vdd_v  "
          "f_tank_mhz  locked_phases")
    for k in range(len(offsets)):
        flag = f"{int(locked[k]):2d}/64" if locked is not None else "-"
        print(f"{k:5d}  {k - step + 1:9d}  {offsets[k] * 1e12:9.2f}  "
              f"{(offsets[k] - figures['lock_point']) * 1e12:12.2f}  {int(log['early'][k]):5d}  "
              f"{int(log['fine'][k]):4d}  {log['prop_v'][k]:6.3f}  {int(log['fb_edges'][k]):2d}  "
              f"{log['vdd_v'][k]:.4f}  {log['f_tank_hz'][k] / 1e6:10.3f}  {flag}")
    print(f"{prefix}step_mv = {log['step_v'] * 1e3:.1f}")
    print(f"{prefix}lock_point_ps = {figures['lock_point'] * 1e12:.2f}")
    print(f"{prefix}pre_step_pp_ps = {figures['pre_pp'] * 1e12:.2f}")
    print(f"{prefix}jump_ps = {figures['jump'] * 1e12:.2f}")
    print(f"{prefix}worst_excursion_ps = {figures['worst'] * 1e12:.2f}")
    print(f"{prefix}worst_cycle = {figures['worst_cycle']}")
    print(f"{prefix}back_cycle = {figures['back_cycle']}")
    print(f"{prefix}final_from_lock_ps = {figures['final'] * 1e12:.2f}")
    print(f"{prefix}cycles_after_step = {figures['cycles_after']}")
    print(f"{prefix}early_after_step = {figures['early_after']}")
    print(f"{prefix}late_after_step = {figures['late_after']}")
    print(f"{prefix}longest_run = {figures['longest_run']}")
    print(f"{prefix}fine_before = {figures['fine_before']}")
    print(f"{prefix}fine_last = {figures['fine_last']}")
    print(f"{prefix}fine_low = {figures['fine_low']}")
    print(f"{prefix}fine_high = {figures['fine_high']}")
    print(f"{prefix}count_errors = {figures['count_errors']}")
    if lock:
        print(f"{prefix}lock_phases_lost = {lock['phases_lost']}")
        print(f"{prefix}lock_first_drop_cycle = {lock['first_drop']}")
        print(f"{prefix}lock_last_drop_cycle = {lock['last_drop']}")
        print(f"{prefix}lock_lost = {lock['lost']}")
    back = figures["back_cycle"]
    if back > 0:
        print(f"the feedback edge is back within {WINDOW * 1e12:.0f} ps of the lock point from "
              f"cycle {back} after the step")
    else:
        print(f"the feedback edge is not back within {WINDOW * 1e12:.0f} ps of the lock point "
              f"in {figures['cycles_after']} cycles after the step")
    if lock and lock["before_step"]:
        print("lock flag fell before the step at some window phase: the run was not in lock")


def analyse(path, folder=None, rtl=LOCK_RTL):
    log = read_log(path)
    figures = measure_log(log)
    flags = lock_replay(log["early"], log["fb_edges"], folder, rtl)
    lock = judge_lock(flags, int(log["step_cycle"]))
    lock["flags"] = flags
    return log, figures, lock


def context(args):
    """Run folder, header, netlist (extracted core) and supply at the corner."""
    name = "up" if args.step_mv >= 0 else "down"
    run_dir = Path(args.out) if args.out else ROOT / "build" / "supply_step" / f"{args.corner}_{name}"
    extracted = Path(args.extracted) if args.extracted else None
    if extracted is not None and not extracted.is_file():
        raise RuntimeError(f"no extracted core {extracted}: run make extract, or give "
                           "--schematic")
    if run_dir.exists():
        shutil.rmtree(run_dir)
    ngrun.prepare(run_dir, args.corner, 0)
    header = run_dir / "header.spice"
    netlist = run_dir / "cells.spice"
    netlist.write_text(ngrun.cells_netlist(loop.CELLS, extracted))
    vdd = float(ngrun.corner(args.corner)["vdd"])
    return run_dir, header.resolve(), netlist.resolve(), vdd


def run(args):
    run_dir, header, netlist, vdd = context(args)
    wall = time.time()
    params = loop.read_params(args.params) if args.params else None
    balance = params["bbpd_offset_s"] if params and "bbpd_offset_s" in params else loop.BALANCE
    loop.compile_logic(run_dir)
    rtl = run_dir / LOCK_RTL.name
    shutil.copy(LOCK_RTL, rtl)
    coarse = args.coarse if args.coarse is not None else \
        COARSE.get(args.corner, loop.COARSE_GUESS.get(args.corner, 32))
    preset = loop.find_preset(run_dir, header, netlist, vdd, args.corner, (coarse, args.fine),
                              params)
    print(f"coarse = {preset['coarse']}")
    print(f"preset_fine = {preset['fine']}")
    print(f"preset_ghz = {preset['f_dco'] / 1e9:.6f}")
    print(f"reference_mhz = {1e-6 / preset['period']:.5f}")
    print(f"balance_ps = {balance * 1e12:.2f}")
    print(f"open_cpu_minutes = {preset['cpu'] / 60:.2f}")
    sys.stdout.flush()

    folder = run_dir / "step"
    folder.mkdir()
    for name in (".spiceinit", "loop_cosim.vvp"):
        shutil.copy(run_dir / name, folder / name)
    step_v = args.step_mv * 1e-3
    text, timing = step_deck(header, netlist, vdd, preset, balance, step_v,
                             args.edge_ns * 1e-9, args.lock_cycles, args.step_cycles)
    wave, cpu = loop.simulate(folder, text, "step", ["early", "prop", "tank_p", "tank_n", "vdd"])
    table = edge_log(wave, vdd, timing["cycles"], preset["period"])
    path = run_dir / "steps.txt"
    write_log(path, table, args.lock_cycles, preset["period"], step_v, balance)
    log, figures, lock = analyse(path, run_dir, rtl)
    print_figures(log, figures, lock)
    print(f"step_cpu_minutes = {cpu / 60:.2f}")
    print(f"cpu_minutes = {(cpu + preset['cpu']) / 60:.2f}")
    print(f"wall_minutes = {(time.time() - wall) / 60:.2f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="tt_1p20v_25c")
    parser.add_argument("--out")
    parser.add_argument("--extracted", default=str(EXTRACTED),
                        help="extracted dco_core netlist (make extract)")
    parser.add_argument("--schematic", action="store_true", help="the schematic core instead")
    parser.add_argument("--coarse", type=int, help="coarse code of the open-loop run")
    parser.add_argument("--fine", type=int, default=64, help="fine code of the open-loop run")
    parser.add_argument("--params", help="fitted parameters (params.txt): steps and balance")
    parser.add_argument("--step-mv", type=float, default=STEP_V * 1e3)
    parser.add_argument("--edge-ns", type=float, default=STEP_EDGE * 1e9)
    parser.add_argument("--lock-cycles", type=int, default=LOCK_CYCLES)
    parser.add_argument("--step-cycles", type=int, default=STEP_CYCLES)
    parser.add_argument("--log", help="measure this edge log (steps.txt) and run nothing")
    parser.add_argument("--lock-rtl", default=str(LOCK_RTL),
                        help="with --log, the lock detector to replay (a run keeps its own copy)")
    args = parser.parse_args()
    if args.schematic:
        args.extracted = None
    if args.log:
        log, figures, lock = analyse(args.log, rtl=Path(args.lock_rtl))
        print_figures(log, figures, lock)
        return
    run(args)


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError, subprocess.CalledProcessError) as error:
        sys.exit(f"supply_step: {error}")
