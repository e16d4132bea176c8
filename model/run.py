#!/usr/bin/env python3
"""Icarus runs of the hohlok real-number model: settling, limit cycle, cold start, noise."""

import argparse
import concurrent.futures
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

MODEL = ["model_params.sv", "supply_model.sv", "dco_model.sv", "div_model.sv", "count_model.sv", "bbpd_model.sv",
         "ref_buffer_model.sv", "hohlok_model.sv"]
NAMES = (["dco_f0_hz"] + [f"dco_coarse_share_{k}" for k in range(6)]
         + [f"dco_fine_share_{k}" for k in range(7)]
         + ["dco_prop_share", "dco_amp_v", "dco_start_s", "dco_power_w", "div_delay_s",
            "div_realign_s", "cnt_delay_s", "ref_delay_s", "bbpd_offset_s", "bbpd_window_s",
            "bbpd_tau_s", "bbpd_clk_q_s", "retime_delay_s", "dco_pushing_hz_per_v",
            "div_supply_s_per_v", "dco_code_latency_s"])

F_TARGET = 4.0e9
PERIOD = 8e-9
WINDOW = 10e-12            # settling window, as in the transistor loop bench
LIMIT_CYCLES = 1000        # tracking cycles measured for the limit cycle
LIMIT_SETTLE = 400         # cycles before them, acquisition and gear shift included
COLD_SEEDS = 64
COLD_LIMIT_S = 30e-6       # cold-start runs stop here, locked or not
NOISY_CYCLES = 2**17     # measured cycles of a noisy run: three Welch segments of 2**16
NOISY_SIDE_CYCLES = 2**16  # those of the runs at the floors beside the assumed one
NOISY_SETTLE = 1024      # cycles before them, acquisition and gear shift included
SUPPLY_STEP_V = 0.03       # the supply step of the model case, both signs
# Steps after lock and the gear shift (lock by 12.4 us in every cold start), 9 cycles and
# a little apart, so that the lock detector's 64-cycle windows and the limit cycle meet
# the step at different phases.
SUPPLY_STEP_AT = tuple(16e-6 + k * 72.37e-9 for k in range(4))
SUPPLY_AFTER_S = 8e-6      # run length after the step
SUPPLY_LOG_BEFORE_S = 2e-6
SUPPLY_BASE_CYCLES = 64    # cycles before the step whose mean offset is the edge's place
SUPPLY_WINDOW = 10e-12     # the edge is back once it stays this close to that place


class ModelError(RuntimeError):
    pass


# parameters

def write_params(path, params):
    """Write params.txt from a dict, every name once."""
    missing = [name for name in NAMES if name not in params]
    if missing:
        raise ModelError(f"parameters missing: {missing}")
    lines = []
    for name in NAMES:
        value = float(params[name])
        if not math.isfinite(value):
            raise ModelError(f"parameter {name} is {value}")
        lines.append(f"{name} = {value:.9g}\n")
    Path(path).write_text("".join(lines))


def read_params(path):
    """Parameters from a params.txt, refusing a garbled line, an unknown or a missing name."""
    found = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = re.fullmatch(r"\s*([a-z0-9_]+)\s*=\s*(\S+)\s*", line)
        if not match or match.group(1) not in NAMES or match.group(1) in found:
            raise ModelError(f"{path}:{number}: bad line {line!r}")
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            raise ModelError(f"{path}:{number}: {match.group(2)!r} is not a number") from None
    missing = [name for name in NAMES if name not in found]
    if missing:
        raise ModelError(f"{path}: parameters missing: {missing}")
    return found


def params_file(run_dir, params):
    """params.txt in run_dir from a dict, or the given file itself."""
    if isinstance(params, (str, Path)):
        read_params(params)
        return Path(params).resolve()
    path = Path(run_dir) / "params.txt"
    write_params(path, params)
    return path.resolve()


def frequency(params, coarse, fine, prop=0, f0_offset=0.0):
    share = sum(params[f"dco_coarse_share_{k}"] for k in range(6) if coarse >> k & 1)
    share += sum(params[f"dco_fine_share_{k}"] for k in range(7) if fine >> k & 1)
    share += params["dco_prop_share"] * prop
    return (params["dco_f0_hz"] + f0_offset) / math.sqrt(1.0 + share)


def preset_codes(params):
    """Coarse code nearest the target at fine 64, and the fine code nearest it there.

    As in the transistor loop bench, the frequency is taken half-way between the states
    of the proportional varactor.
    """
    def middle(coarse, fine):
        return (frequency(params, coarse, fine, 0) + frequency(params, coarse, fine, 1)) / 2

    coarse = min(range(64), key=lambda c: abs(middle(c, 64) - F_TARGET))
    fine = min(range(128), key=lambda f: abs(middle(coarse, f) - F_TARGET))
    return coarse, fine


def coarse_step(params):
    """Mean coarse step near the target, in Hz."""
    base = (params["dco_f0_hz"] / F_TARGET) ** 2
    lsb = sum(params[f"dco_coarse_share_{k}"] for k in range(6)) / 63
    return F_TARGET * 0.5 * lsb / base


# compile and run

def compile_bench(run_dir, bench, rtl):
    """Compile one testbench with the model and the named RTL files; gives the vvp path."""
    Path(run_dir).mkdir(parents=True, exist_ok=True)
    out = Path(run_dir) / f"{bench}.vvp"
    sources = [ROOT / "model" / name for name in MODEL + [f"{bench}.sv"]]
    sources += [ROOT / "rtl" / name for name in rtl]
    missing = [str(s) for s in sources if not s.exists()]
    if missing:
        raise ModelError(f"sources missing: {missing}")
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(ROOT / "model"), "-s", bench, "-o", str(out)]
                            + [str(s) for s in sources], capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed on {bench}:\n{result.stdout}{result.stderr}")
    return out


def logic_sources():
    """The whole logic: every RTL file except the cosimulation wrapper of the transistor bench."""
    files = sorted(p.name for p in (ROOT / "rtl").glob("*.sv") if p.name != "loop_cosim.sv")
    if "hohlok_logic.sv" not in files:
        raise ModelError("rtl/hohlok_logic.sv is missing")
    return files


def simulate(vvp, folder, plusargs, name):
    """One vvp run in folder; gives its log and CPU seconds, and raises on a failure or an error line."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    log_path = folder / f"{name}.log"
    with open(log_path, "w") as log_file:
        process = subprocess.Popen(["vvp", "-n", str(vvp)]
                                   + [f"+{k}={v}" for k, v in plusargs.items()],
                                   cwd=folder, stdout=log_file, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    log = log_path.read_text()
    bad = [line for line in log.splitlines() if line.startswith(("ERROR", "FATAL"))]
    if process.returncode != 0 or bad:
        raise ModelError(f"{name}: vvp failed ({process.returncode}): "
                         + ("; ".join(bad[:3]) or log[-500:]))
    return log, usage.ru_utime + usage.ru_stime


def workers():
    return max(1, min(2, os.cpu_count() or 1))


# edge logs

def read_edges(path):
    """Reference and feedback rising edges of a testbench log, with the logic's state per cycle.

    An F line may give the dividers' noise on that edge after its time (0 when it does not).
    """
    ref, fb, fb_noise, fine, early, acquiring, tracking = [], [], [], [], [], [], []
    with open(path, encoding="ascii") as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            try:
                if fields and fields[0] == "R" and len(fields) == 6:
                    ref.append(float(fields[1]))
                    fine.append(int(fields[2]))
                    early.append(int(fields[3]))
                    acquiring.append(int(fields[4]))
                    tracking.append(int(fields[5]))
                    continue
                if fields and fields[0] == "F" and len(fields) in (2, 3):
                    fb.append(float(fields[1]))
                    fb_noise.append(float(fields[2]) if len(fields) == 3 else 0.0)
                    continue
            except ValueError:
                pass
            raise ValueError(f"{path}:{number}: cannot parse {line.strip()!r}")
    if not ref or not fb:
        raise ValueError(f"{path}: no reference or no feedback edges")
    return {"ref": np.array(ref), "fb": np.array(fb), "fb_noise": np.array(fb_noise),
            "fine": np.array(fine),
            "early": np.array(early), "acquiring": np.array(acquiring, dtype=bool),
            "tracking": np.array(tracking, dtype=bool)}


def cycle_offsets(edges, cycles):
    """fb-minus-ref offsets at the first `cycles` reference edges."""
    ref = edges["ref"][:cycles]
    if ref.size < cycles:
        raise ValueError(f"{ref.size} reference edges, {cycles} needed")
    return measure.phase_offsets(ref, edges["fb"], PERIOD)


# measurements

def limit_cycle_pp(offsets, tracking, count=LIMIT_CYCLES):
    """Peak-to-peak offset over the last count cycles, all of which must be in the tracking gear."""
    offsets = np.asarray(offsets, dtype=float)
    tracking = np.asarray(tracking, dtype=bool)
    if offsets.shape != tracking.shape:
        raise ValueError(f"{offsets.size} offsets against {tracking.size} gear flags")
    if offsets.size < count:
        raise ValueError(f"{offsets.size} cycles, {count} needed")
    tail = offsets[-count:]
    if not np.all(tracking[-count:]):
        raise ValueError("the loop left the tracking gear within the measured cycles")
    if not np.all(np.isfinite(tail)):
        raise ValueError("an offset is not finite")
    return float(np.max(tail) - np.min(tail))


def settle_time(offsets, window=WINDOW):
    """Time from the first reference edge to the start of the trailing held run, as on transistors."""
    offsets = np.asarray(offsets, dtype=float)
    ref = np.arange(offsets.size) * PERIOD
    return measure.settle_time(ref, offsets, window, 0.0)


def read_events(path):
    """Event lines of a cold-start log: name, time (s) and integer values."""
    events = []
    with open(path, encoding="ascii") as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            try:
                if len(fields) < 2 or not re.fullmatch(r"[a-z_]+", fields[0]):
                    raise ValueError
                events.append((fields[0], float(fields[1]), [float(f) for f in fields[2:]]))
            except ValueError:
                raise ValueError(f"{path}:{number}: cannot parse {line.strip()!r}") from None
    if not events or events[-1][0] != "end":
        raise ValueError(f"{path}: the run did not reach its end line")
    return events


def lock_time(events):
    """Time from start to the last rise of locked, which must then hold to the end of the run."""
    starts = [t for name, t, _ in events if name == "start"]
    if len(starts) != 1:
        raise ValueError(f"{len(starts)} start events, one needed")
    locked = [(t, values[0]) for name, t, values in events if name == "locked"]
    end = [t for name, t, _ in events if name == "end"][-1]
    if not locked or locked[-1][1] != 1:
        raise ValueError("locked is low at the end of the run")
    rise = locked[-1][0]
    if rise < starts[0] or rise > end:
        raise ValueError("the last rise of locked lies outside the run")
    return rise - starts[0]


def search_residual(events):
    """Frequency error when the loop first closes, after the search's final correction (Hz)."""
    closes = [values for name, _, values in events if name == "search_done"]
    if not closes:
        raise ValueError("the band search never finished")
    return closes[0][0] - closes[0][1]


def realign_offsets(events):
    """fb-minus-ref offset of the first feedback edge after each realignment (s)."""
    return [values[0] for name, _, values in events if name == "realign"]


# runs

def settle(run_dir, params, gear, start_error_s, cycles, coarse=None, preset=None, prop_start=0,
           preload=None):
    """Per-cycle fb-minus-ref offsets (s) at the detector inputs from the transistor bench's start.

    preload, where given, is the time at which the filter is loaded with the preset once
    before the first reference edge, as in the ten-cycle transistor deck.
    """
    if gear not in ("acquisition", "tracking"):
        raise ValueError(f"gear {gear!r}")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    path = params_file(run_dir, params)
    values = read_params(path)
    found = preset_codes(values)
    coarse = found[0] if coarse is None else coarse
    preset = found[1] if preset is None else preset
    vvp = compile_bench(run_dir, "tb_loop", ["loop_filter.sv"])
    folder = run_dir / f"settle_{gear}"
    plusargs = {"params": path, "gear": gear, "start_error_s": f"{start_error_s:.6e}",
                "cycles": cycles, "coarse": coarse, "preset": preset,
                "prop_start": int(bool(prop_start)), "out": "edges.txt"}
    if preload is not None:
        plusargs["preload_s"] = f"{preload:.6e}"
    simulate(vvp, folder, plusargs, "settle")
    edges = read_edges(folder / "edges.txt")
    offsets = cycle_offsets(edges, cycles)
    np.savetxt(folder / "offsets.txt", np.column_stack([edges["ref"][:cycles], offsets]),
               header=f"{gear} gear: reference edge (s), feedback minus reference (s)")
    return offsets


def limit_cycle(run_dir, params):
    """Tracking-gear limit cycle in lock, noiseless; peak to peak (s) and the run's CPU time."""
    run_dir = Path(run_dir)
    path = params_file(run_dir, params)
    coarse, preset = preset_codes(read_params(path))
    vvp = compile_bench(run_dir, "tb_loop", ["loop_filter.sv"])
    folder = run_dir / "limit_cycle"
    cycles = LIMIT_SETTLE + LIMIT_CYCLES
    _, cpu = simulate(vvp, folder, {"params": path, "gear": "acquisition", "start_error_s": "0",
                                    "cycles": cycles, "coarse": coarse, "preset": preset,
                                    "out": "edges.txt"}, "limit_cycle")
    edges = read_edges(folder / "edges.txt")
    offsets = cycle_offsets(edges, cycles)
    return limit_cycle_pp(offsets, edges["tracking"][:cycles]), cpu


def seed_plusargs(params, seed):
    """Start phase of the reference against oscillator and dividers, the band offset, and the
    detector's coin for decisions inside its metastable window, of one seed.

    The cold starts run without noise, so no oscillator noise seed is given: it would move
    nothing. The detector's seed acts only where an edge falls inside bbpd_window_s.
    """
    rng = np.random.default_rng(1000 + seed)
    step = coarse_step(params)
    return {"ref_phase_s": f"{rng.uniform(0.0, PERIOD):.6e}",
            "div_phase": f"{2 * rng.integers(0, 16)}",
            "dco_phase": f"{rng.uniform(0.0, 1.0):.6f}",
            "dco_f0_offset_hz": f"{rng.uniform(-0.5, 0.5) * step:.6e}",
            "bbpd_seed": f"{seed + 1}"}


def cold_run(vvp, folder, path, plusargs):
    args = {"params": path, "out": "events.txt", "limit_s": f"{COLD_LIMIT_S:.3e}"}
    args.update(plusargs)
    _, cpu = simulate(vvp, folder, args, "cold")
    events = read_events(Path(folder) / "events.txt")
    realigned = realign_offsets(events)
    if not realigned:
        raise ModelError(f"{folder}: no realignment after the search")
    return lock_time(events), search_residual(events), cpu, realigned[0]


def cold_start(run_dir, params, seeds=COLD_SEEDS):
    """Cold start over seeds: worst lock time (s), worst search residual (Hz), CPU time (s)."""
    run_dir = Path(run_dir)
    path = params_file(run_dir, params)
    values = read_params(path)
    vvp = compile_bench(run_dir, "tb_cold", logic_sources())
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers()) as pool:
        jobs = {seed: pool.submit(cold_run, vvp, run_dir / f"cold_{seed:02d}", path,
                                  seed_plusargs(values, seed)) for seed in range(seeds)}
        for seed, job in jobs.items():
            results[seed] = job.result()
    worst_lock = max(results, key=lambda s: results[s][0])
    worst_residual = max(results, key=lambda s: abs(results[s][1]))
    return {"lock_time_s": results[worst_lock][0], "lock_seed": worst_lock,
            "residual_hz": abs(results[worst_residual][1]), "residual_seed": worst_residual,
            "cpu": sum(r[2] for r in results.values()),
            "realign_worst_s": max(abs(r[3]) for r in results.values()),
            "by_seed": results}


# The noisy run: each source's noise on, each with its own fixed seed; the figures are the
# edges' errors against the reference's ideal grid, in the tracking gear after lock.
NOISE_SOURCES = {"dco_jitter_s": "dco_seed", "ref_jitter_s": "ref_seed",
                 "bbpd_noise_s": "bbpd_seed", "div_jitter_s": "div_seed"}


def noise_seeds(seed=0):
    """The four sources' seeds of a run seed: fixed, and each source's own stream."""
    values = np.random.default_rng(5000 + seed).choice(2**31 - 2, size=len(NOISE_SOURCES),
                                                       replace=False) + 1
    return {name: int(v) for name, v in zip(NOISE_SOURCES.values(), values)}


def noisy_run(run_dir, params, sources, cycles=NOISY_CYCLES, seed=0, name="noisy",
              settle=NOISY_SETTLE):
    """Tracking-gear run after lock with the given noise sources (s rms each, see NOISE_SOURCES).

    Gives the errors from noisy_edges() and the run's CPU time. This is a model estimate from
    the given sources and says nothing when they are all zero.
    """
    unknown = sorted(set(sources) - set(NOISE_SOURCES))
    if unknown:
        raise ValueError(f"unknown noise sources {unknown}")
    values = {k: float(v) for k, v in sources.items()}
    if any(not (math.isfinite(v) and v >= 0) for v in values.values()):
        raise ValueError(f"noise sources must be finite and not negative: {values}")
    if not any(v > 0 for v in values.values()):
        raise ValueError("a noise run needs at least one noise source on")
    run_dir = Path(run_dir)
    path = params_file(run_dir, params)
    coarse, preset = preset_codes(read_params(path))
    folder = run_dir / name
    # compiled in its own folder, as noisy runs go side by side
    vvp = compile_bench(folder, "tb_loop", ["loop_filter.sv"])
    total = settle + cycles
    plusargs = {"params": path, "gear": "acquisition", "start_error_s": "0", "cycles": total,
                "coarse": coarse, "preset": preset, "out": "edges.txt"}
    plusargs.update({k: f"{v:.6e}" for k, v in values.items()})
    plusargs.update(noise_seeds(seed))
    _, cpu = simulate(vvp, folder, plusargs, "noisy")
    errors = noisy_edges(read_edges(folder / "edges.txt"), cycles, settle)
    errors["cpu"] = cpu
    return errors


def noisy_edges(edges, cycles, settle):
    """Errors (s) of the last `cycles` of settle + cycles reference cycles, against the ideal grid.

    The grid is the reference's own period from its mean place over those cycles, so the noisy
    reference edges do not enter it. "output" is the oscillator's edge, the fb edge less the
    dividers' own noise on it (what the 4 GHz output carries), "fb" the edge at the detector and
    "ref" the reference edge; "early" holds the detector's decisions. Every measured cycle
    must be in the tracking gear.
    """
    total = settle + cycles
    if edges["ref"].size < total:
        raise ValueError(f"{edges['ref'].size} reference edges, {total} needed")
    if edges["fb_noise"].size != edges["fb"].size:
        raise ValueError("feedback edges without their noise field")
    if not np.all(edges["tracking"][settle:total]):
        raise ModelError("noisy run: the loop is not in the tracking gear over the measured cycles")
    ref = edges["ref"][:total]
    offsets = measure.phase_offsets(ref, edges["fb"], PERIOD)[settle:]
    ref = ref[settle:]
    fb = ref + offsets
    matched = np.searchsorted(edges["fb"], fb - PERIOD / 4)
    if np.any(np.abs(edges["fb"][matched] - fb) > 1e-15):
        raise ValueError("a feedback edge does not match its reference cycle")
    grid = np.arange(cycles) * PERIOD
    grid += np.mean(ref - grid)
    errors = {"ref": ref - grid, "fb": fb - grid, "output": fb - edges["fb_noise"][matched] - grid}
    if not all(np.all(np.isfinite(v)) for v in errors.values()):
        raise ValueError("an edge time is not finite")
    errors["early"] = edges["early"][settle:total]
    return errors


def supply_figures(events, step_at):
    """Figures of one supply run: the fb edge's worst excursion after the step from its mean
    place over the cycles before (s), the cycles until it stays within SUPPLY_WINDOW of that
    place, whether lock was lost after the step and whether cal_fail was ever set.

    The loop must be locked and in the tracking gear when the step comes, or the run judges
    nothing and fails.
    """
    ref = np.array([t for name, t, _ in events if name == "ref"])
    tracking = np.array([values[1] for name, _, values in events if name == "ref"], dtype=bool)
    fb = np.array([t for name, t, _ in events if name == "fb"])
    if ref.size == 0 or fb.size == 0:
        raise ValueError("no reference or no fb edges logged")
    first = int(np.searchsorted(ref, step_at))
    if first < SUPPLY_BASE_CYCLES or first >= ref.size - SUPPLY_BASE_CYCLES:
        raise ValueError(f"the step at {step_at:.6e} s leaves fewer than {SUPPLY_BASE_CYCLES} "
                         "logged cycles on one side")
    locked = [(t, values[0]) for name, t, values in events if name == "locked"]
    before = [v for t, v in locked if t <= step_at]
    if not before or before[-1] != 1:
        raise ValueError(f"not locked when the step came at {step_at:.6e} s")
    if not np.all(tracking[first - SUPPLY_BASE_CYCLES:first]):
        raise ValueError("not in the tracking gear before the step")
    offsets = measure.phase_offsets(ref, fb, PERIOD)
    place = float(np.mean(offsets[first - SUPPLY_BASE_CYCLES:first]))
    moved = offsets[first:] - place
    outside = np.flatnonzero(np.abs(moved) > SUPPLY_WINDOW)
    back = int(outside[-1] + 1) if outside.size else 0
    return {"excursion_s": float(np.max(np.abs(moved))), "back_cycles": back,
            "came_back": back < moved.size - SUPPLY_BASE_CYCLES,
            "lost": any(v == 0 for t, v in locked if t > step_at),
            "cal_fail": any(v == 1 for name, _, values in events if name == "cal_fail"
                            for v in values[:1]),
            "left_tracking": not bool(np.all(tracking[first:])),
            "place_s": place}


def supply_run(vvp, folder, path, plusargs, step_at):
    """One tb_supply run with the given supply plusargs; its figures and CPU seconds."""
    args = {"params": path, "out": "events.txt", "log_from_s": f"{step_at - SUPPLY_LOG_BEFORE_S:.6e}",
            "limit_s": f"{step_at + SUPPLY_AFTER_S:.6e}"}
    args.update(plusargs)
    _, cpu = simulate(vvp, folder, args, "supply")
    return supply_figures(read_events(Path(folder) / "events.txt"), step_at), cpu


def supply_step(run_dir, params, size=SUPPLY_STEP_V, times=SUPPLY_STEP_AT, seed=0):
    """Supply steps of both signs in lock at each of the given times, from the cold start of
    one seed: worst excursion (s), worst cycles back, runs that lost lock or set cal_fail."""
    run_dir = Path(run_dir)
    path = params_file(run_dir, params)
    values = read_params(path)
    vvp = compile_bench(run_dir, "tb_supply", logic_sources())
    cases = [(sign * size, at) for sign in (1, -1) for at in times]
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers()) as pool:
        jobs = {}
        for n, (step, at) in enumerate(cases):
            plusargs = dict(seed_plusargs(values, seed), supply_step_v=f"{step:.6e}",
                            supply_step_s=f"{at:.6e}")
            jobs[(step, at)] = pool.submit(supply_run, vvp, run_dir / f"supply_{n:02d}", path,
                                           plusargs, at)
        for case, job in jobs.items():
            results[case] = job.result()
    return dict(supply_worst([r[0] for r in results.values()]),
                cpu=sum(r[1] for r in results.values()),
                by_case={case: r[0] for case, r in results.items()})


def supply_worst(figures):
    """Worst excursion and cycles back over supply runs, and the runs that lost lock or set cal_fail."""
    if not figures:
        raise ValueError("no supply runs")
    return {"excursion_s": max(f["excursion_s"] for f in figures),
            "back_cycles": max(f["back_cycles"] for f in figures),
            "all_back": all(f["came_back"] for f in figures),
            "lost": sum(bool(f["lost"]) for f in figures),
            "cal_fail": sum(bool(f["cal_fail"]) for f in figures),
            "left_tracking": sum(bool(f["left_tracking"]) for f in figures),
            "runs": len(figures)}


def jitter_from_phase_noise(dbc, offset_hz=1e6, carrier_hz=F_TARGET):
    """Period jitter (s rms) of white frequency noise with the given phase noise at an offset."""
    level = 10 ** (dbc / 10)
    return math.sqrt(level * offset_hz**2 / carrier_hz**3)


def main():
    parser = argparse.ArgumentParser(description="Model runs on a params.txt.")
    parser.add_argument("params", help="params.txt")
    parser.add_argument("--out", default=str(ROOT / "build" / "model_run"))
    parser.add_argument("--run", choices=["settle", "limit", "cold", "supply"], default="limit")
    parser.add_argument("--gear", default="acquisition")
    parser.add_argument("--start-error", type=float, default=-48e-12)
    parser.add_argument("--cycles", type=int, default=100)
    parser.add_argument("--seeds", type=int, default=COLD_SEEDS)
    args = parser.parse_args()
    out = Path(args.out)
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    params = Path(args.params).resolve()
    if args.run == "settle":
        offsets = settle(out, params, args.gear, args.start_error, args.cycles)
        for n, value in enumerate(offsets):
            print(f"{n:4d} {value * 1e12:8.2f} ps")
        print(f"settle_ns = {settle_time(offsets) * 1e9:.2f}")
    elif args.run == "limit":
        pp, cpu = limit_cycle(out, params)
        print(f"limit_cycle_pp_ps = {pp * 1e12:.3f}")
        print(f"cpu_s = {cpu:.2f}")
    elif args.run == "supply":
        result = supply_step(out, params)
        for (step, at), f in sorted(result["by_case"].items()):
            print(f"step {step * 1e3:+.0f} mV at {at * 1e6:.3f} us: excursion "
                  f"{f['excursion_s'] * 1e12:.1f} ps, back in {f['back_cycles']} cycles, "
                  f"lock {'lost' if f['lost'] else 'held'}, cal_fail {int(f['cal_fail'])}")
        print(f"supply_step_excursion_ps = {result['excursion_s'] * 1e12:.2f}")
        print(f"supply_step_back_cycles = {result['back_cycles']}")
        print(f"supply_step_lock_losses = {result['lost']}")
        print(f"supply_step_cal_fails = {result['cal_fail']}")
        print(f"cpu_s = {result['cpu']:.2f}")
    else:
        result = cold_start(out, params, args.seeds)
        for seed, (lock, residual, _, realigned) in sorted(result["by_seed"].items()):
            print(f"seed {seed:2d}: lock {lock * 1e6:.3f} us, residual {residual / 1e6:+.3f} MHz, "
                  f"first edge after realignment {realigned * 1e12:+.1f} ps")
        print(f"realign_worst_ps = {result['realign_worst_s'] * 1e12:.1f}")
        print(f"lock_time_us = {result['lock_time_s'] * 1e6:.3f}")
        print(f"search_residual_mhz = {result['residual_hz'] / 1e6:.3f}")
        print(f"cpu_s = {result['cpu']:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, ValueError, OSError) as error:
        sys.exit(f"model run: {error}")
