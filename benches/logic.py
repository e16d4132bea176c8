#!/usr/bin/env python3
"""Logic bench: the Icarus reset test of hohlok_logic and the self-checking bench around the model.

signoff runs it as a command bench with no corner, in $SIGNOFF_DIR; by hand it runs in
build/logic/. --reset-only runs the reset test alone, --only NAME the model cases whose
names start with NAME.

The model cases close the whole logic around the real-number model (model/tb_logic.sv) on
the typical parameters. Each case is judged from the run's event log and printed as one
pass or fail line with its figures. A run that fails, stops early or trips a model
assertion fails its case. Loss times are counted in reference periods from the first
missing rising edge at the logic's reference input.
"""

import argparse
import concurrent.futures
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import run as model_run  # noqa: E402

RESET_TESTBENCH = ROOT / "tests" / "rtl" / "reset_tb.sv"
RESET_FIGURE = re.compile(r"^reset_unknown_outputs = (\S+)$", re.MULTILINE)
RESET_END = "reset test complete"
FIGURES = ("failures", "ref_loss_flag_periods", "ref_loss_freeze_periods")

# The fitted typical parameters are not delivered yet, so the bench runs on the
# hand-written typical set.
PARAMS = ROOT / "tests" / "cases" / "model_params_tt.txt"
PARAMS_SOURCE = "hand-written typical parameters, tests/cases/model_params_tt.txt"
CORNER_PARAMS = {"ss_1p14v_125c": ROOT / "tests" / "cases" / "model_params_ss_1p14v_125c.txt",
                 "ff_1p26v_m40c": ROOT / "tests" / "cases" / "model_params_ff_1p26v_m40c.txt"}

F_TARGET = 4.0e9
PERIOD = 8e-9
LOSS_LIMIT = 4.0            # reference periods, the specification's
LOCK_LIMIT = 15e-6          # the specification's cold-start lock time, also used for relock
FAIL_HELD = 100e-6
LOCK_HELD = 2e-6
LONG_RUN = 1e-3
GAP = 20e-6
RESIDUAL_LIMIT = 4e6        # a quarter of the fine bank's half range
SAMPLE_MARGIN = 1e-9        # watchdog sample to a Gray transition, in lock
TRACK_STATE = 6
SKEWS = [-1e-9 + 2e-9 * k / 15 for k in range(16)]
SEEDS = 4
FB_PHASES = list(range(0, 32, 2))
FORCED_FAIL = (6, -20)
FORCED_WALK = (3, -3)
HELD_OFF = (76e6, -76e6)
GAP_PHASES = (["wait"] + [f"window{k}" for k in range(6)]
              + ["realign", "acquire", "shift", "track", "lock"])


class BenchError(RuntimeError):
    pass


def rtl_sources():
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not any(path.name == "hohlok_logic.sv" for path in sources):
        raise BenchError("rtl/hohlok_logic.sv is missing")
    return sources


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not installed")
    return path


def parse_reset_log(text):
    """Unknown output bits from the reset test's log; a run that did not finish is an error."""
    found = RESET_FIGURE.findall(text)
    if len(found) != 1:
        raise BenchError(f"expected one reset_unknown_outputs line, found {len(found)}")
    if not re.fullmatch(r"\d+", found[0]):
        raise BenchError(f"unreadable reset_unknown_outputs value {found[0]!r}")
    if RESET_END not in text.splitlines():
        raise BenchError("the reset test did not reach its end")
    return int(found[0])


def reset_test(run_dir):
    run_dir.mkdir(parents=True, exist_ok=True)
    image = run_dir / "reset_tb.vvp"
    log = run_dir / "reset_tb.log"
    compiled = subprocess.run(
        [tool("iverilog"), "-g2012", "-Wall", "-s", "reset_tb", "-o", str(image),
         *map(str, rtl_sources()), str(RESET_TESTBENCH)],
        cwd=ROOT, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError("iverilog failed:\n" + compiled.stdout + compiled.stderr)
    run = subprocess.run([tool("vvp"), "-n", str(image)], cwd=run_dir,
                         capture_output=True, text=True)
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp exited with status {run.returncode}, see {log}")
    return parse_reset_log(run.stdout)


# event logs

def read_events(path):
    """Event lines of a tb_logic run: name, time (s) and numeric values; start and end required."""
    events = []
    with open(path, encoding="ascii") as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            try:
                if len(fields) < 2 or not re.fullmatch(r"[a-z_]+", fields[0]):
                    raise ValueError
                values = [float(f) for f in fields[2:]]
                time = float(fields[1])
                if not all(math.isfinite(v) for v in values + [time]):
                    raise ValueError
            except ValueError:
                raise BenchError(f"{path}:{number}: cannot parse {line.strip()!r}") from None
            events.append((fields[0], time, values))
    names = [name for name, _, _ in events]
    if names.count("start") != 1:
        raise BenchError(f"{path}: {names.count('start')} start lines, one needed")
    if not events or events[-1][0] != "end" or names.count("end") != 1:
        raise BenchError(f"{path}: the run did not reach its end line")
    if len(events[-1][2]) != 6:
        raise BenchError(f"{path}: the end line has {len(events[-1][2])} values, 6 needed")
    return events


def the(events, name):
    """Time and values of an event that must occur exactly once."""
    found = [(t, values) for n, t, values in events if n == name]
    if len(found) != 1:
        raise BenchError(f"{len(found)} {name} events, one needed")
    return found[0]


def level_at(events, name, time):
    """Level of a logged signal just after the given time; low before its first event."""
    level = 0
    for n, t, values in events:
        if n == name and t <= time:
            level = int(values[0])
    return level


def rise_after(events, name, time):
    """First time at or after `time` at which the signal is high, or None."""
    if level_at(events, name, time):
        return time
    for n, t, values in events:
        if n == name and t >= time and values[0] == 1:
            return t
    return None


def fall_after(events, name, time):
    """First time at or after `time` at which the signal is low, or None."""
    if not level_at(events, name, time):
        return time
    for n, t, values in events:
        if n == name and t >= time and values[0] == 0:
            return t
    return None


def rises(events, name, after=0.0):
    return [t for n, t, values in events if n == name and t >= after and values[0] == 1]


def falls(events, name, after=0.0):
    return [t for n, t, values in events if n == name and t >= after and values[0] == 0]


def periods_after(time, reference, period=PERIOD):
    """Reference periods from `reference` to `time`; None (no event) stays None."""
    if time is None:
        return None
    return (time - reference) / period


def loss_periods(events, period=PERIOD):
    """Flag and freeze times of a stopped reference, in periods from the first missing edge."""
    stop_time, values = the(events, "stop")
    missing = values[1]
    if missing < stop_time or missing > stop_time + 2 * period:
        raise BenchError("the first missing edge does not follow the stop within two periods")
    return (periods_after(rise_after(events, "ref_lost", stop_time), missing, period),
            periods_after(rise_after(events, "frozen", stop_time), missing, period))


def worst(values):
    """Largest of the figures, None if any is missing."""
    if not values or any(v is None for v in values):
        return None
    return max(values)


def end_values(events):
    _, values = the(events, "end")
    return {"coarse": int(values[0]), "fine": int(values[1]), "errors": int(values[2]),
            "unsettled": int(values[3]), "f_hz": values[4], "locked": int(values[5])}


def lock_after(events, time):
    """Time of the last rise of locked after `time`, if locked holds from it to the end."""
    end = end_values(events)
    after = rises(events, "locked", time)
    if not end["locked"] or not after:
        return None
    return after[-1]


# results

@dataclass
class Result:
    passed: bool
    text: str
    flag: float = None
    freeze: float = None
    loss: bool = False
    search: tuple = None
    coarse: int = None
    residual: float = None


@dataclass
class Case:
    name: str
    plusargs: dict
    judge: object
    loss: bool = False
    after: list = field(default_factory=list)


def fmt(value, digits=2):
    return "none" if value is None else f"{value:.{digits}f}"


def checks(*pairs):
    """Joined text of the failed checks, from (condition, description) pairs."""
    return "; ".join(text for ok, text in pairs if not ok)


def verdict(failed, figures):
    return Result(not failed, figures + (f" -- failed: {failed}" if failed else ""))


def common_failures(events):
    """Checks every run shares: no model assertion, and no codes moved while frozen after a loss.

    The freeze that follows reset is no loss, and the presets are loaded during it.
    """
    end = end_values(events)
    stops = [t for n, t, _ in events if n == "stop"]
    start, _ = the(events, "start")
    since = max([start] + stops[:1]) if stops else math.inf
    moved = [t for n, t, _ in events if n == "frozen_codes" and t >= since]
    return [(end["errors"] == 0, f"{end['errors']} model assertions"),
            (not moved, f"codes moved while frozen at {moved[:1]}")]


# judges

def judge_cold(events, context):
    start, _ = the(events, "start")
    lock = lock_after(events, start)
    end = end_values(events)
    lock_s = None if lock is None else lock - start
    held = lock is not None and the(events, "end")[0] - lock >= LOCK_HELD * 0.999
    searches = [values for n, _, values in events if n == "search"]
    residual = searches[0][2] - F_TARGET if searches else None
    failed = checks(*common_failures(events),
                    (lock_s is not None and lock_s <= LOCK_LIMIT, "no lock within 15 us"),
                    (held, "lock not held 2 us"),
                    (not rises(events, "ref_lost", start), "ref_lost raised"),
                    (not rises(events, "cal_fail", start), "cal_fail raised"))
    result = verdict(failed, f"lock {fmt(lock_s and lock_s * 1e6)} us, coarse {end['coarse']}, "
                             f"fine {end['fine']}, search residual "
                             f"{fmt(residual and residual / 1e6, 3)} MHz")
    result.coarse = end["coarse"]
    return result


def judge_stop(events, context):
    flag, freeze = loss_periods(events)
    margin = the(events, "margin")[1][0] * 1e-12
    end = end_values(events)
    stop_time, _ = the(events, "stop")
    locked_before = level_at(events, "locked", stop_time)
    failed = checks(*common_failures(events),
                    (locked_before == 1, "not locked when the reference stopped"),
                    (flag is not None and flag <= LOSS_LIMIT, "flag late or missing"),
                    (freeze is not None and freeze <= LOSS_LIMIT, "freeze late or missing"),
                    (not falls(events, "ref_lost", stop_time), "ref_lost fell with no reference"),
                    (not end["locked"], "locked high with no reference"),
                    (margin >= SAMPLE_MARGIN, "watchdog samples within 1 ns of the Gray count's "
                                              "transitions"))
    result = verdict(failed, f"flag {fmt(flag)} periods, freeze {fmt(freeze)} periods, "
                             f"sampling margin {margin * 1e9:.2f} ns")
    result.flag, result.freeze, result.loss = flag, freeze, True
    return result


def judge_long(target):
    def judge(events, context):
        start, _ = the(events, "start")
        first = rises(events, "locked", start)
        end = end_values(events)
        lock_s = first[0] - start if first else None
        lost = rises(events, "ref_lost", start)
        dropped = falls(events, "locked", first[0]) if first else []
        span = the(events, "end")[0] - first[0] if first else 0.0
        failed = checks(*common_failures(events),
                        (lock_s is not None and lock_s <= LOCK_LIMIT, "no lock within 15 us"),
                        (not lost, f"false ref_lost at {lost[:1]}"),
                        (not dropped, f"lock dropped at {dropped[:1]}"),
                        (end["coarse"] == target, f"ended at coarse {end['coarse']}"),
                        (span >= LONG_RUN * 0.999, "run shorter than 1 ms in lock"))
        return verdict(failed, f"lock {fmt(lock_s and lock_s * 1e6)} us, "
                               f"{span * 1e3:.3f} ms in lock at coarse {end['coarse']}, "
                               f"{len(lost)} ref_lost rises")
    return judge


def judge_start_loss(events, context):
    """A reference absent when the oscillator starts, flagged from the oscillator's start."""
    start, _ = the(events, "start")
    osc = rises(events, "osc", start)
    if not osc:
        return verdict("oscillator never started", "no oscillator")
    flag = periods_after(rise_after(events, "ref_lost", osc[0]), osc[0])
    failed = checks(*common_failures(events),
                    (flag is not None and flag <= LOSS_LIMIT, "flag late or missing"),
                    (not rises(events, "locked", start), "locked raised"))
    return verdict(failed, f"flag {fmt(flag)} periods after the oscillator started")


def judge_gap(phase):
    def judge(events, context):
        flag, freeze = loss_periods(events)
        stop_time, values = the(events, "stop")
        missing = values[1]
        returns = [t for n, t, _ in events if n == "return"]
        probe = the(events, "probe")[1]
        hold, cnt_en, cnt_clr, upper, busy, request, acknowledge, _ = map(int, probe)
        back = returns[0] if returns else None
        lock = lock_after(events, back) if back is not None else None
        relock = None if lock is None else lock - back
        end = end_values(events)
        baseline = context.get("baseline")
        hold_released = periods_after(fall_after(events, "hold", stop_time), missing)
        pairs = [*common_failures(events),
                 (flag is not None and flag <= LOSS_LIMIT, "flag late or missing"),
                 (freeze is not None and freeze <= LOSS_LIMIT, "freeze late or missing"),
                 (back is not None, "reference never returned"),
                 (relock is not None and relock <= LOCK_LIMIT, "no relock within 15 us"),
                 (not rises(events, "cal_fail"), "cal_fail raised"),
                 (hold == 0 and cnt_en == 0 and cnt_clr == 1 and upper == 0,
                  f"counter not idle in the gap (hold {hold}, cnt_en {cnt_en}, "
                  f"cnt_clr {cnt_clr}, upper {upper})"),
                 (busy == 0 and request == acknowledge,
                  f"count handshake not idle in the gap (busy {busy}, request {request}, "
                  f"acknowledge {acknowledge})"),
                 (baseline is not None and abs(end["coarse"] - baseline) <= 1,
                  f"final coarse {end['coarse']} against {baseline} uninterrupted")]
        if phase == "realign":
            pairs.append((hold_released is not None and hold_released <= LOSS_LIMIT,
                          "hold not released within 4 periods"))
        result = verdict(checks(*pairs),
                         f"flag {fmt(flag)}, freeze {fmt(freeze)} periods, relock "
                         f"{fmt(relock and relock * 1e6)} us after the return, coarse "
                         f"{end['coarse']} against {baseline}"
                         + (f", hold released at {fmt(hold_released)} periods"
                            if phase == "realign" else ""))
        result.flag, result.freeze, result.loss = flag, freeze, True
        return result
    return judge


def judge_cal_fail(events, context):
    start, _ = the(events, "start")
    raised = rises(events, "cal_fail", start)
    at = raised[0] - start if raised else None
    end_time = the(events, "end")[0]
    dropped = falls(events, "cal_fail", raised[0]) if raised else []
    failed = checks(*common_failures(events),
                    (at is not None and at <= LOCK_LIMIT, "cal_fail not set within 15 us"),
                    (not dropped, "cal_fail fell"),
                    (bool(raised) and end_time - raised[0] >= FAIL_HELD * 0.999,
                     "cal_fail not held 100 us"),
                    (not rises(events, "locked", start), "locked raised"))
    return verdict(failed, f"cal_fail at {fmt(at and at * 1e6)} us, held "
                           f"{fmt(raised and (end_time - raised[0]) * 1e6, 1)} us")


def judge_forced_fail(events, context):
    start, _ = the(events, "start")
    raised = rises(events, "cal_fail", start)
    at = raised[0] - start if raised else None
    failed = checks(*common_failures(events),
                    (at is not None and at <= LOCK_LIMIT, "cal_fail not set within 15 us"),
                    (not rises(events, "locked", start), "locked raised"))
    return verdict(failed, f"cal_fail at {fmt(at and at * 1e6)} us, "
                           f"{len(rises(events, 'locked', start))} lock rises")


def judge_forced_walk(events, context):
    start, _ = the(events, "start")
    lock = lock_after(events, start)
    lock_s = None if lock is None else lock - start
    end = end_values(events)
    baseline = context.get("baseline")
    failed = checks(*common_failures(events),
                    (lock_s is not None and lock_s <= LOCK_LIMIT, "no lock within 15 us"),
                    (not rises(events, "cal_fail", start), "cal_fail raised"),
                    (baseline is not None and abs(end["coarse"] - baseline) <= 1,
                     f"final coarse {end['coarse']} against {baseline} uninterrupted"))
    return verdict(failed, f"lock {fmt(lock_s and lock_s * 1e6)} us, coarse {end['coarse']} "
                           f"against {baseline}")


def time_in_state(events, state):
    """Total time the sequencer spent in a state, up to the end line."""
    total, entered = 0.0, None
    for name, t, values in events:
        if name in ("state", "end"):
            if entered is not None:
                total += t - entered
                entered = None
            if name == "state" and int(values[0]) == state:
                entered = t
    return total


def judge_held(events, context):
    start, _ = the(events, "start")
    locks = rises(events, "locked", start)
    raised = rises(events, "cal_fail", start)
    span = the(events, "end")[0] - start
    tracking = time_in_state(events, TRACK_STATE)
    failed = checks(*common_failures(events), (not locks, f"locked raised at {locks[:1]}"),
                    (tracking >= 4 * 64 * PERIOD, "the lock detector ran under four windows"))
    return verdict(failed, f"locked low over {span * 1e6:.1f} us, {tracking / PERIOD:.0f} cycles "
                           f"in tracking, cal_fail "
                           f"{'at ' + fmt((raised[0] - start) * 1e6) + ' us' if raised else 'not set'}")


def judge_search(limit):
    def judge(events, context):
        searches = [values for n, _, values in events if n == "search"]
        if not searches:
            return verdict("the search never finished", "no search")
        coarse, fine, f_hz, failed_flag = searches[0]
        residual = f_hz - F_TARGET
        failed = checks(*common_failures(events),
                        (not failed_flag, "search failed"),
                        (abs(residual) <= limit, "residual over 4 MHz"),
                        (0 < fine < 127, f"fine preset {int(fine)} at a rail"))
        result = verdict(failed, f"coarse {int(coarse)}, fine {int(fine)}, residual "
                                 f"{residual / 1e6:+.3f} MHz")
        result.search = (int(coarse), int(fine))
        result.residual = residual
        return result
    return judge


def judge_latency(events, context):
    start, _ = the(events, "start")
    lock = lock_after(events, start)
    lock_s = None if lock is None else lock - start
    held = lock is not None and the(events, "end")[0] - lock >= LOCK_HELD * 0.999
    failed = checks(*common_failures(events),
                    (lock_s is not None and lock_s <= LOCK_LIMIT, "no lock within 15 us"),
                    (held, "lock not held 2 us"),
                    (not rises(events, "cal_fail", start), "cal_fail raised"))
    return verdict(failed, f"lock {fmt(lock_s and lock_s * 1e6)} us with early one cycle late")


# cases

def f0_offset(params, coarse, fine=64, f_target=F_TARGET):
    """dco_f0_hz shift that puts f_target at a coarse code (fractional codes interpolate)."""
    low = math.floor(coarse)
    high = min(low + 1, 63)
    fraction = coarse - low

    def share(code):
        return sum(params[f"dco_coarse_share_{k}"] for k in range(6) if code >> k & 1)

    total = (share(low) * (1 - fraction) + share(high) * fraction
             + sum(params[f"dco_fine_share_{k}"] for k in range(7) if fine >> k & 1)
             + params["dco_prop_share"] / 2)
    return f_target * math.sqrt(1 + total) - params["dco_f0_hz"]


def seed_args(params, seed):
    args = model_run.seed_plusargs(params, seed)
    args["ref_phase_ps"] = f"{float(args.pop('ref_phase_s')) * 1e12:.3f}"
    return args


def build_cases(params, path, run_dir):
    """Every model case with its plusargs and judge, on the parameter file `path`.

    The fb-phase cases of the count path read params_prop_nulled.txt from run_dir.
    """
    base = {"params": str(path), "out": "events.txt"}
    preset_coarse, _ = model_run.preset_codes(params)
    seed0 = seed_args(params, 0)
    forced_word = f"{64 << 8 | preset_coarse:x}"
    cases = []

    def add(name, judge, loss=False, **args):
        plusargs = dict(base)
        plusargs.update({k: str(v) for k, v in args.items()})
        cases.append(Case(name, plusargs, judge, loss))

    # cold start
    for seed in range(SEEDS):
        add(f"cold_seed{seed}", judge_cold, lock_hold_ps=LOCK_HELD * 1e12, limit_ps=30e6,
            **seed_args(params, seed))
    for corner, corner_path in CORNER_PARAMS.items():
        if corner_path.exists():
            values = model_run.read_params(corner_path)
            cases.append(Case(f"cold_{corner}", dict(base, params=str(corner_path),
                                                     lock_hold_ps="2e6", limit_ps="30e6",
                                                     **seed_args(values, 0)), judge_cold))

    # reference stopped in lock, at each skew between the logic's clocks
    for level in ("high", "low"):
        for skew in SKEWS:
            add(f"stop_{level}_skew{skew * 1e12:+.0f}ps", judge_stop, loss=True,
                ctrl="13", force=forced_word, skew_ps=f"{skew * 1e12:.3f}", stop_at="lock",
                stop_level=level, stop_delay=100, after_stop_ps=20 * PERIOD * 1e12,
                limit_ps=30e6, ref_phase_ps=seed0["ref_phase_ps"], div_phase=seed0["div_phase"])

    # long runs with the band at either end
    for target in (0, 63):
        add(f"long_coarse{target}", judge_long(target), limit_ps=(LOCK_LIMIT + LONG_RUN) * 1e12,
            dco_f0_offset_hz=f"{f0_offset(params, target):.6e}",
            ref_phase_ps=seed0["ref_phase_ps"], div_phase=seed0["div_phase"])

    # a reference absent when the oscillator starts
    add("never_started", judge_start_loss, ref_mode="never", limit_ps=2e6)
    add("lost_before_enable", judge_start_loss, ref_mode="before", limit_ps=2e6)

    # reference removed for 20 us in each phase of the sequence
    for n, phase in enumerate(GAP_PHASES):
        args = dict(seed0)
        if phase.startswith("window"):
            args.update(stop_at="window", window=phase[-1])
        else:
            args.update(stop_at=phase)
        if phase == "wait":
            args["stop_delay"] = 16
        if phase in ("acquire", "track"):
            args["stop_delay"] = 20
        if phase == "lock":
            args["stop_delay"] = 100
        # the realignment stops at once, while ref is high
        level = "high" if phase == "realign" or n % 2 == 0 else "low"
        add(f"gap_{phase}", judge_gap(phase), loss=True, stop_level=level, gap_ps=GAP * 1e12,
            lock_hold_ps=LOCK_HELD * 1e12, limit_ps=(LOCK_LIMIT + GAP + LOCK_LIMIT + 5e-6) * 1e12,
            **args)

    # calibration that cannot succeed
    fail_args = dict(fail_hold_ps=FAIL_HELD * 1e12, limit_ps=(LOCK_LIMIT + FAIL_HELD + 5e-6) * 1e12)
    add("cal_fail_ref100mhz", judge_cal_fail, ref_period_ps=10000, **fail_args)
    add("cal_fail_ref150mhz", judge_cal_fail, ref_period_ps=f"{1e12 / 150e6:.3f}", **fail_args)
    add("cal_fail_oscillator_off", judge_cal_fail, osc_off=1, **fail_args)
    add("cal_fail_f0_far", judge_cal_fail, dco_f0_offset_hz="-1.2e9", **fail_args)

    # forced coarse codes and a held oscillator
    for offset in FORCED_FAIL:
        add(f"forced_coarse{offset:+d}", judge_forced_fail, ctrl="13",
            force=f"{64 << 8 | (preset_coarse + offset):x}", fail_hold_ps=5e6, limit_ps=30e6,
            **seed0)
    for offset in FORCED_WALK:
        add(f"forced_coarse{offset:+d}", judge_forced_walk, ctrl="13",
            force=f"{64 << 8 | (preset_coarse + offset):x}", lock_hold_ps=LOCK_HELD * 1e12,
            limit_ps=30e6, **seed0)
    for offset in HELD_OFF:
        args = dict(seed0)
        args["dco_f0_offset_hz"] = f"{f0_offset(params, preset_coarse, 64, F_TARGET + offset):.6e}"
        add(f"held_{offset / 1e6:+.0f}mhz", judge_held, ctrl="13", force=forced_word, held=1,
            held_coarse=preset_coarse, held_fine=64, fail_hold_ps=5e6, limit_ps=40e6, **args)

    # band search against the fb phase and across the bands
    # The fb phase decides which state the detector holds prop in during a window,
    # and so moves the counted frequency by up to the proportional step. The count
    # path itself is judged with that step nulled, where every phase must give
    # the same codes.
    nulled = dict(base, params=str(Path(run_dir) / "params_prop_nulled.txt"))
    for label, offset in (("seed0", float(seed0["dco_f0_offset_hz"])),
                          ("3p80ghz", f0_offset(params, 32, 64, 3.80e9))):
        for mode, mode_args in (("count", nulled), ("prop", base)):
            for phase in FB_PHASES:
                cases.append(Case(f"fb_phase_{label}_{mode}_div{phase:02d}",
                                  dict(mode_args, end_at_search="1", limit_ps="15e6",
                                       div_phase=str(phase), dco_f0_offset_hz=f"{offset:.6e}",
                                       ref_phase_ps=seed0["ref_phase_ps"]),
                                  judge_search(RESIDUAL_LIMIT)))
    for slip in (-1, 0, 1):
        for k in range(127):
            add(f"band_{k / 2:04.1f}_slip{slip:+d}", judge_search(RESIDUAL_LIMIT), end_at_search=1,
                limit_ps=15e6, slip=slip, div_phase=(2 * k) % 32,
                dco_f0_offset_hz=f"{f0_offset(params, k / 2):.6e}")

    # one extra cycle of latency on early
    add("early_late", judge_latency, early_delay=1, lock_hold_ps=LOCK_HELD * 1e12, limit_ps=30e6,
        **seed0)

    # the model's assertions fire in this testbench
    add("assertions_live", None, provoke=1, limit_ps=3e6, **seed0)
    return cases


# runs

def simulate(vvp, folder, plusargs):
    """One vvp run; gives its log, CPU seconds and exit status."""
    folder.mkdir(parents=True, exist_ok=True)
    log_path = folder / "run.log"
    with open(log_path, "w") as log_file:
        process = subprocess.Popen([tool("vvp"), "-n", str(vvp)]
                                   + [f"+{k}={v}" for k, v in plusargs.items()],
                                   cwd=folder, stdout=log_file, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    return log_path.read_text(), usage.ru_utime + usage.ru_stime, os.waitstatus_to_exitcode(status)


def assertion_lines(log):
    return [line for line in log.splitlines() if line.startswith(("ERROR", "FATAL"))]


def run_case(vvp, folder, case):
    """Runs a case; gives its events (or the reason it has none) and CPU seconds."""
    log, cpu, status = simulate(vvp, folder, case.plusargs)
    bad = assertion_lines(log)
    if case.judge is None:
        return ("provoked", bad, status), cpu
    if status != 0 or bad or "tb_logic: done" not in log:
        reason = "; ".join(bad[:2]) or f"vvp status {status}, no end"
        return BenchError(f"run failed: {reason}"), cpu
    try:
        return read_events(folder / "events.txt"), cpu
    except (BenchError, OSError) as error:
        return BenchError(str(error)), cpu


def judge_case(case, outcome, context):
    if case.judge is None:
        _, bad, status = outcome
        fired = [line for line in bad if "count_model" in line]
        return verdict("" if fired and status == 0 else "the provoked assertion did not fire",
                       f"{len(fired)} assertion lines from the provoked clear")
    if isinstance(outcome, Exception):
        result = Result(False, f"-- failed: {outcome}")
        result.loss = case.loss
        return result
    try:
        result = case.judge(outcome, context)
    except BenchError as error:
        result = Result(False, f"-- failed: {error}")
    result.loss = case.loss
    return result


def workers():
    return max(1, min(2, os.cpu_count() or 1))


def logic_bench(run_dir, only=None, params_path=None):
    """Self-checking bench around the real-number model.

    Returns a dict with failures, ref_loss_flag_periods and ref_loss_freeze_periods; a loss
    figure is None when a loss case gave none. params_path replaces the typical set in hand runs.
    """
    run_dir = Path(run_dir)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    path = Path(params_path).resolve() if params_path else PARAMS
    try:
        params = model_run.read_params(path)
    except model_run.ModelError as error:
        raise BenchError(str(error)) from None
    print(f"logic: model parameters: {path if params_path else PARAMS_SOURCE}")
    missing = [corner for corner, path in CORNER_PARAMS.items() if not path.exists()]
    if missing:
        print(f"logic: cold start not run at {', '.join(missing)}: no parameter set for the corner")
    try:
        vvp = model_run.compile_bench(run_dir, "tb_logic", model_run.logic_sources())
    except model_run.ModelError as error:
        raise BenchError(str(error)) from None
    nulled = dict(params, dco_prop_share=1e-12)
    model_run.write_params(run_dir / "params_prop_nulled.txt", nulled)
    cases = build_cases(params, path, run_dir)
    if only:
        cases = [case for case in cases
                 if case.name.startswith(tuple(only)) or case.name == "cold_seed0"]
        if not cases:
            raise BenchError(f"no case starts with {only}")

    outcomes = {}
    cpu = 0.0
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers()) as pool:
        jobs = {case.name: pool.submit(run_case, vvp, run_dir / case.name, case) for case in cases}
        for name, job in jobs.items():
            outcomes[name], seconds = job.result()
            cpu += seconds

    context = {}
    baseline = next((case for case in cases if case.name == "cold_seed0"), None)
    if baseline is not None:
        result = judge_case(baseline, outcomes[baseline.name], {})
        context["baseline"] = result.coarse
    results = {case.name: judge_case(case, outcomes[case.name], context) for case in cases}

    for case in cases:
        result = results[case.name]
        print(f"{'pass' if result.passed else 'FAIL'} {case.name}: {result.text}")

    # band search against the fb phase: with prop nulled every phase gives the same codes
    groups = {}
    for case in cases:
        if case.name.startswith("fb_phase_"):
            groups.setdefault(case.name.rsplit("_", 1)[0], []).append(results[case.name])
    phase_failures = 0
    for group, found in groups.items():
        codes = [r.search for r in found]
        if group.endswith("_count"):
            same = None not in codes and len(set(codes)) == 1
            phase_failures += not same
            print(f"{'pass' if same else 'FAIL'} {group}: {len(codes)} fb phases give "
                  f"{sorted(set(c for c in codes if c is not None))}")
        else:
            fines = sorted(set(c[1] for c in codes if c is not None))
            print(f"note {group}: {len(codes)} fb phases give fine presets {fines} "
                  f"with the proportional step live")

    failures = sum(not r.passed for r in results.values()) + phase_failures
    loss = [r for r in results.values() if r.loss]
    flag = worst([r.flag for r in loss]) if loss else None
    freeze = worst([r.freeze for r in loss]) if loss else None
    print(f"logic: {len(cases)} runs, {cpu:.1f} s of CPU on {workers()} workers")
    return {"failures": failures,
            "ref_loss_flag_periods": None if flag is None else round(flag, 3),
            "ref_loss_freeze_periods": None if freeze is None else round(freeze, 3)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--reset-only", action="store_true",
                        help="run the reset test alone")
    parser.add_argument("--only", nargs="+", help="run the model cases whose names start so")
    parser.add_argument("--params", help="another params.txt, for hand runs")
    parser.add_argument("--out", help="run folder, for hand runs")
    args = parser.parse_args()

    if os.environ.get("SIGNOFF_DIR"):
        if args.params or args.out:
            print("logic: --params and --out are for hand runs", file=sys.stderr)
            return 1
        run_dir = Path(os.environ["SIGNOFF_DIR"])
    else:
        run_dir = Path(args.out) if args.out else ROOT / "build" / "logic"

    status = 0
    try:
        unknown = reset_test(run_dir / "reset")
    except BenchError as error:
        print(f"logic: reset test failed: {error}", file=sys.stderr)
        return 1
    print(f"reset_unknown_outputs = {unknown}")
    if unknown:
        status = 1
    if args.reset_only:
        return status

    try:
        figures = logic_bench(run_dir / "model", args.only, args.params)
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        if figures.get(name) is None:
            print(f"logic: no figure for {name}", file=sys.stderr)
            status = 1
        else:
            print(f"{name} = {figures[name]}")
    if figures["failures"]:
        status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
