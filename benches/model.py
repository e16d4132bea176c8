#!/usr/bin/env python3
"""Real-number model of hohlok at one corner, fitted to the corner's block benches.

With --loop it is the second bench, which sets the model's settling against the
ten-cycle transistor runs. --params skips the fit for hand runs; its figures do not
come from the corner, and signoff never runs the bench that way.
"""

import argparse
import concurrent.futures
import os
import shutil
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import loop  # noqa: E402
import measure  # noqa: E402
import ngrun  # noqa: E402
import run as model_run  # noqa: E402

CELLS = ["dco_core", "coil_tank", "tank_wiring", "coil_feed", "dco_buffer", "cml_div2", "cml_to_cmos",
         "tspc_div16", "tspc_count16", "bbpd_saff", "bbpd_retime", "bias_rppd", "postdiv",
         "out_driver", "ref_buffer"]
SETTLE_START = -48e-12       # the transistor loop bench's start
SETTLE_CYCLES = 100
HOLD_WINDOW = 10e-12       # the transistor loop bench's window around the final mean
HALF_STEP = 0.5              # share of the ten-cycle run's step whose correction time is compared
AGREEMENT = 0.3e-12          # largest difference of a cycle's move, transistors against model


class BenchError(RuntimeError):
    pass


def context(args):
    """Run folder, header, netlist, corner supply and corner name, from signoff or from --corner."""
    if os.environ.get("SIGNOFF_DIR"):
        if args.params:
            raise BenchError("--params is for hand runs; under signoff the model is fitted")
        try:
            run_dir = Path(os.environ["SIGNOFF_DIR"])
            header = Path(os.environ["SIGNOFF_HEADER"])
            netlist = Path(os.environ["SIGNOFF_NETLIST"])
            vdd = float(os.environ["SIGNOFF_VDD"])
            corner = os.environ["SIGNOFF_CORNER"]
        except KeyError as missing:
            raise BenchError(f"{missing} is not set") from None
        run_dir.mkdir(parents=True, exist_ok=True)
        (run_dir / ".spiceinit").write_text(ngrun.spiceinit())
    else:
        corner = args.corner
        run_dir = Path(args.out) if args.out else ROOT / "build" / "model" / corner
        if run_dir.exists():
            shutil.rmtree(run_dir)
        ngrun.prepare(run_dir, corner, args.seed)
        header = run_dir / "header.spice"
        netlist = run_dir / "cells.spice"
        netlist.write_text("".join((ROOT / "spice" / f"{c}.sp").read_text() for c in CELLS))
        vdd = float(ngrun.corner(corner)["vdd"])
    return run_dir, header.resolve(), netlist.resolve(), vdd, corner


def fitted(run_dir, header, netlist, vdd, corner, given=None):
    """Parameters of the corner from model/fit.py, which writes run_dir/params.txt."""
    if given:
        params = model_run.read_params(given)
        model_run.write_params(run_dir / "params.txt", params)
        print(f"parameters from {given}, not fitted at {corner}")
        return params
    try:
        import fit
    except ImportError as error:
        raise BenchError(f"model/fit.py cannot be imported: {error}") from None
    try:
        params = fit.fit(run_dir, header, netlist, vdd, corner)
    except fit.FitError as error:
        raise BenchError(f"fit: {error}") from None
    if not (run_dir / "params.txt").exists():
        raise BenchError("the fit wrote no params.txt")
    model_run.read_params(run_dir / "params.txt")
    detail = getattr(fit.fit, "detail", {})
    if "cpu" in detail:
        fit.print_dco(detail["points"], detail["cpu_by_run"]["dco"])
        print(f"fit_cpu_s = {detail['cpu']:.1f}")
    return params


def fit_in_parts(pool, run_dir, header, netlist, vdd, corner):
    """The DCO's part of the fit now, and a call that waits for the rest and joins them."""
    try:
        import fit
    except ImportError as error:
        raise BenchError(f"model/fit.py cannot be imported: {error}") from None
    start = time.time()
    run_dir, header, netlist = fit.prepared(run_dir, header, netlist)
    try:
        early, points, dco_cpu = fit.fit_dco(run_dir, header, netlist, vdd, corner)
    except fit.FitError as error:
        raise BenchError(f"fit: {error}") from None
    fit.print_dco(points, dco_cpu)
    # The loop bench applies no supply disturbance, so its fit leaves the supply runs out.
    rest_job = pool.submit(fit.fit_rest, run_dir, header, netlist, vdd, supply=False)
    joined = {}

    def complete():
        if "params" not in joined:
            try:
                rest = rest_job.result()
            except fit.FitError as error:
                raise BenchError(f"fit: {error}") from None
            joined["params"] = fit.finish(run_dir, corner, early, points, dco_cpu, rest, start)
            model_run.read_params(run_dir / "params.txt")
            print(f"fit_cpu_s = {fit.fit.detail['cpu']:.1f}")
        return joined["params"]

    return early, complete


def budget(run_dir, header, netlist, vdd, corner, params):
    """Random jitter, phase noise and power from the jitter budget's runs (benches/noise_decks.py)
    and equations (model/jitter_budget.py)."""
    try:
        import noise_decks
    except ImportError as error:
        raise BenchError(f"the jitter budget cannot be imported: {error}") from None
    result = noise_decks.budget(run_dir, header, netlist, vdd, corner, params)
    for name in ("rj_linear_ps", "dco_pn_1mhz_dbc"):
        if name not in result or not np.isfinite(result[name]):
            raise BenchError(f"the jitter budget gave no {name}")
    return result


def noisy_jitter(run_dir, path, noise):
    """random_jitter from the model's noisy run, printed beside the linear budget; its CPU (s).

    The sources: the oscillator's phase noise at 1 MHz as white-FM period jitter, the reference
    floor as each edge's jitter, the detector's and the dividers' white edge jitter from the
    budget's edge paths, each with its fixed seed. The run at the assumed floor gives rj_ps; two
    shorter runs with the same seeds give it at 5 dB either side.
    """
    import jitter_budget as jb
    base = {"dco_jitter_s": model_run.jitter_from_phase_noise(noise["dco_pn_1mhz_dbc"]),
            "bbpd_noise_s": noise["detector_white_s"], "div_jitter_s": noise["divider_white_s"]}
    floors = {jb.REF_FLOOR_DBC: model_run.NOISY_CYCLES}
    floors.update({floor: model_run.NOISY_SIDE_CYCLES for floor in jb.REF_FLOORS_DBC})
    with concurrent.futures.ThreadPoolExecutor(model_run.workers()) as pool:
        jobs = {floor: pool.submit(model_run.noisy_run, run_dir, path,
                                   dict(base, ref_jitter_s=jb.reference_edge_sigma(floor)),
                                   cycles, 0, f"noisy_ref{-floor:.0f}")
                for floor, cycles in floors.items()}
        runs = {floor: job.result() for floor, job in jobs.items()}
    rj = {floor: jb.integrated_tie(run["output"]) for floor, run in runs.items()}
    nominal = runs[jb.REF_FLOOR_DBC]
    linear = noise["rj_linear_ps"] * 1e-12

    print(f"model_noise_dco_period_jitter_fs = {base['dco_jitter_s'] * 1e15:.2f}")
    print(f"model_noise_ref_edge_fs = {jb.reference_edge_sigma(jb.REF_FLOOR_DBC) * 1e15:.1f}")
    print(f"model_noise_detector_fs = {base['bbpd_noise_s'] * 1e15:.1f}")
    print(f"model_noise_divider_fs = {base['div_jitter_s'] * 1e15:.1f}")
    # what the sources moved
    print(f"noisy_ref_edge_rms_fs = {np.std(nominal['ref']) * 1e15:.1f}")
    print(f"noisy_divider_rms_fs = {np.std(nominal['fb'] - nominal['output']) * 1e15:.1f}")
    print(f"noisy_detector_input_rms_ps = {np.std(nominal['fb'] - nominal['ref']) * 1e12:.3f}")
    print(f"detector_sigma_ps = {noise['detector_sigma_ps']:.3f}")
    print(f"noisy_cycles = {nominal['output'].size}")
    print(f"rj_ps = {rj[jb.REF_FLOOR_DBC] * 1e12:.4f}")
    print(f"rj_fb_edge_ps = {jb.integrated_tie(nominal['fb']) * 1e12:.4f}")
    print(f"rj_linear_ps = {linear * 1e12:.4f}")
    print(f"rj_noisy_over_linear = {rj[jb.REF_FLOOR_DBC] / linear:.3f}")
    print(f"rj_linear_without_quantization_ps = {noise['rj_linear_without_quantization_ps']:.4f}")
    for floor in jb.REF_FLOORS_DBC:
        print(f"rj_ref{-floor:.0f}_ps = {rj[floor] * 1e12:.4f}")
        print(f"rj_linear_ref{-floor:.0f}_ps = {noise['rj_linear_ps_by_floor'][floor]:.4f}")
    for name, value in noise["rj_ps_by_source"].items():
        print(f"rj_linear_{name}_ps = {value:.4f}")
    print(f"random_jitter takes rj_ps, the model's noisy run at a {jb.REF_FLOOR_DBC:.0f} dBc/Hz "
          "reference floor, with the oscillator's edge against the reference's ideal grid over "
          f"{nominal['output'].size} tracking cycles integrated from {jb.BAND[0]:g} to "
          f"{jb.BAND[1]:g} Hz, and rj_linear_ps is the linear budget with its breakdown by source")
    return sum(run["cpu"] for run in runs.values())


def model_bench(args):
    run_dir, header, netlist, vdd, corner = context(args)
    wall = time.time()
    cpu = {}
    failures = []

    params = fitted(run_dir, header, netlist, vdd, corner, args.params)
    path = (run_dir / "params.txt").resolve()
    coarse, preset = model_run.preset_codes(params)
    print(f"preset_coarse = {coarse}")
    print(f"preset_fine = {preset}")

    pp, cpu["limit_cycle"] = model_run.limit_cycle(run_dir, path)
    print(f"limit_cycle_pp_ps = {pp * 1e12:.3f}")

    # supply steps of both signs in lock, through the fitted pushing and fb delay sensitivity
    print(f"supply_pushing_mhz_per_v = {params['dco_pushing_hz_per_v'] / 1e6:.3f}")
    print(f"supply_fb_delay_ps_per_mv = {params['div_supply_s_per_v'] * 1e9:.4f}")
    try:
        supply = model_run.supply_step(run_dir, path)
    except (model_run.ModelError, ValueError) as error:
        failures.append(f"supply step: {error}")
    else:
        cpu["supply_step"] = supply["cpu"]
        for (step, at), found in sorted(supply["by_case"].items()):
            print(f"supply step {step * 1e3:+.0f} mV at {at * 1e6:.3f} us: excursion "
                  f"{found['excursion_s'] * 1e12:.1f} ps, back within 10 ps after "
                  f"{found['back_cycles']} cycles, lock {'lost' if found['lost'] else 'held'}, "
                  f"cal_fail {int(found['cal_fail'])}")
        print(f"supply_step_excursion_ps = {supply['excursion_s'] * 1e12:.2f}")
        if supply["all_back"]:
            print(f"supply_step_back_cycles = {supply['back_cycles']}")
        else:
            print("supply step: the fb edge did not come back within 10 ps in a run, no figure")
        print(f"supply_step_lock_losses = {supply['lost']}")
        print(f"supply_step_cal_fails = {supply['cal_fail']}")

    # the cold starts run beside the jitter budget's simulations
    with concurrent.futures.ThreadPoolExecutor(1) as pool:
        cold_job = pool.submit(model_run.cold_start, run_dir, path, args.seeds)
        try:
            noise = budget(run_dir, header, netlist, vdd, corner, params)
        except BenchError as error:
            failures.append(str(error))
            noise = None
        try:
            cold = cold_job.result()
        except model_run.ModelError as error:
            failures.append(f"cold start: {error}")
        else:
            cpu["cold_start"] = cold["cpu"]
            print(f"lock_time_us = {cold['lock_time_s'] * 1e6:.3f}")
            print(f"lock_time_seed = {cold['lock_seed']}")
            print(f"search_residual_mhz = {cold['residual_hz'] / 1e6:.3f}")
            print(f"search_residual_seed = {cold['residual_seed']}")

    if noise is not None:
        print(f"dco_pn_1mhz_dbc = {noise['dco_pn_1mhz_dbc']:.2f}")
        power = noise.get("dco_power_mw", params["dco_power_w"] * 1e3)
        print(f"dco_power_mw = {power:.3f}")
        try:
            cpu["noisy"] = noisy_jitter(run_dir, path, noise)
        except (model_run.ModelError, ValueError) as error:
            failures.append(f"noisy run: {error}")

    for name, value in cpu.items():
        print(f"cpu_{name}_s = {value:.2f}")
    print(f"wall_minutes = {(time.time() - wall) / 60:.2f}")
    if failures:
        raise BenchError("; ".join(failures))


def compare_settling(model, transistor, balance, share=HALF_STEP):
    """Model against transistors on one gear's ten-cycle run from the same start.

    Both are per-cycle fb-minus-ref offsets from the same first offset. The settling
    compared is the time the offset takes to correct the given share of its step to
    the balance point; a ten-cycle run need not reach the balance point itself. The
    phase moved over the run is given beside it.
    """
    measured = np.asarray(transistor, dtype=float)
    simulated = np.asarray(model, dtype=float)[:measured.size]
    if measured.size < 3 or simulated.size < measured.size:
        raise BenchError(f"{simulated.size} model cycles against {measured.size} on transistors")
    if not 0 < share <= 1:
        raise BenchError(f"share {share} of the step")
    level = measured[0] + share * (balance - measured[0])
    times = np.arange(measured.size) * model_run.PERIOD
    try:
        crossing_transistor = measure.crossing_time(times, measured, level)
    except ValueError:
        raise BenchError(f"the transistor run does not correct {share:.0%} of its step within "
                         "its cycles") from None
    try:
        crossing_model = measure.crossing_time(times, simulated, level)
    except ValueError:
        raise BenchError(f"the model does not correct {share:.0%} of its step within the "
                         "transistor run's cycles") from None
    if crossing_transistor <= 0:
        raise BenchError("the transistor run starts at the balance point, no step to compare")
    return {"crossing_model": crossing_model, "crossing_transistor": crossing_transistor,
            "mismatch_pct": 100.0 * abs(crossing_model - crossing_transistor) / crossing_transistor,
            "moved_model": simulated[-1] - simulated[0],
            "moved_transistor": measured[-1] - measured[0]}


def reference_scaled(params, period):
    """Parameters whose oscillator runs against the model's 8 ns reference as the fitted one
    runs against a reference of the given period: its frequency times the periods' ratio.
    The model's reference is fixed, so this is the model on the transistor run's reference,
    a change of time scale, not a frequency taken from the transistors."""
    if not (np.isfinite(period) and period > 0):
        raise BenchError(f"reference period {period}")
    return dict(params, dco_f0_hz=params["dco_f0_hz"] * period / model_run.PERIOD)


def bench_latency(results):
    """The code latency over both gears' ten-cycle runs, each run weighed by its count of
    code changes; BenchError where the code moved in neither."""
    found = [r["latency"] for r in results.values() if r.get("latency") is not None]
    if not found:
        raise BenchError("the fine code moved in no ten-cycle run, so no code latency")
    count = sum(n for _, n in found)
    return sum(value * n for value, n in found) / count


def agreement(measured, simulated, tolerance=AGREEMENT):
    """measure.move_agreement of one gear, and the failure it makes, if any."""
    try:
        found = measure.move_agreement(measured, simulated)
    except ValueError as error:
        raise BenchError(f"no cycle-by-cycle comparison: {error}") from None
    k = found["worst_cycle"]
    failure = None
    if abs(found["worst"]) > tolerance:
        failure = (f"cycle {k} moved the edge {found['transistor'][k] * 1e12:+.3f} ps on "
                   f"transistors and {found['model'][k] * 1e12:+.3f} ps in the model, more "
                   f"than {tolerance * 1e12:.1f} ps apart")
    return found, failure


def print_side_by_side(gear, result, simulated):
    """The transistor run's cycles table with the model's offsets and moves beside it."""
    print(f"{gear} gear, transistors and model: {loop.ROW_HEADER} | model fb-ref (ps), "
          "move (ps), transistor move less the model's (ps)")
    measured = result["offsets"]
    for k, row in enumerate(loop.cycle_rows(result)):
        text = f"  {loop.row_text(row)} | {simulated[k] * 1e12:+8.3f}"
        if k + 1 < measured.size:
            ours = measured[k + 1] - measured[k]
            theirs = simulated[k + 1] - simulated[k]
            text += f" {theirs * 1e12:+7.3f} {(ours - theirs) * 1e12:+7.3f}"
        print(text)


def loop_bench(args):
    run_dir, header, netlist, vdd, corner = context(args)
    wall = time.time()

    # The preset search needs the DCO's part of the fit alone, so it starts once that part is
    # done, and the chain, bias and detector runs go on beside it.
    with concurrent.futures.ThreadPoolExecutor(1) as pool:
        if args.params:
            params = fitted(run_dir, header, netlist, vdd, corner, args.params)
            early, complete = params, None
        else:
            early, complete = fit_in_parts(pool, run_dir, header, netlist, vdd, corner)
        results, failed = loop.ten_cycle(run_dir, header, netlist, vdd, corner,
                                         model_run.preset_codes(early), params=early,
                                         complete=complete)
        params = complete() if complete else params
    loop.print_ten(results, failed, wall, table=False)
    if failed:
        raise BenchError("; ".join(f"{g} gear on transistors: {e}" for g, e in failed.items()))

    # Every model run of this bench takes the code latency from its own ten-cycle runs,
    # which time the code from the reference edge itself.
    values = model_run.read_params(run_dir / "params.txt")
    values["dco_code_latency_s"] = bench_latency(results)
    print(f"model_code_latency_ps = {values['dco_code_latency_s'] * 1e12:.1f}")
    path = run_dir / "params_loop.txt"
    model_run.write_params(path, values)

    # model settling from the transistor loop bench's start, 100 cycles in each gear
    held = {}
    for gear in ("acquisition", "tracking"):
        offsets = model_run.settle(run_dir, path, gear, SETTLE_START, SETTLE_CYCLES)
        prefix = "" if gear == "acquisition" else "tracking_"
        held[gear] = measure.hold_cycles(offsets, HOLD_WINDOW)
        print(f"model_{prefix}hold_cycles = {held[gear]}")
        try:
            print(f"model_{prefix}settle_ns = {model_run.settle_time(offsets) * 1e9:.2f}")
        except ValueError:
            print(f"model {gear} gear: no settling within {SETTLE_CYCLES} cycles")
        print(f"model_{prefix}final_offset_ps = {np.mean(offsets[-16:]) * 1e12:.2f}")

    # The compared model run starts from the transistor run's codes, prop state and first
    # offset, with the preset loaded at the same time, on the transistor run's reference,
    # which is matched to the open-loop frequency there. The model keeps its 8 ns, so its
    # frequency is scaled by the periods' ratio.
    agreed = {}
    for gear, result in results.items():
        prefix = "" if gear == "acquisition" else "tracking_"
        if result["offsets"] is None:
            agreed[gear] = "the transistor run gave no offsets"
            continue
        measured = np.asarray(result["offsets"], dtype=float)
        preset = result["preset"]
        prop = int(bool(preset["prop_high"]))
        error = model_run.frequency(values, preset["coarse"], preset["fine"], prop) - preset["f_dco"]
        print(f"{prefix}model_open_loop_error_mhz = {error / 1e6:.3f}")
        scaled = reference_scaled(values, preset["period"])
        simulated = model_run.settle(run_dir / f"against_{gear}", scaled, gear,
                                     float(measured[0]), measured.size, coarse=preset["coarse"],
                                     preset=preset["fine"], prop_start=prop, preload=loop.PRELOAD)
        print_side_by_side(gear, result, simulated)
        try:
            found, agreed[gear] = agreement(measured, simulated)
        except BenchError as failure:
            agreed[gear] = str(failure)
        else:
            print(f"{prefix}model_move_difference_ps = {found['worst'] * 1e12:.3f}")
            print(f"{prefix}model_move_worst_cycle = {found['worst_cycle']}")
        try:
            compared = compare_settling(simulated, measured, result["balance"])
        except BenchError as failure:
            # No agreement figure then, so its row fails.
            print(f"{gear} gear: no settling comparison: {failure}")
            continue
        print(f"{prefix}model_crossing_ns = {compared['crossing_model'] * 1e9:.3f}")
        print(f"{prefix}transistor_crossing_ns = {compared['crossing_transistor'] * 1e9:.3f}")
        print(f"{prefix}model_moved_ps = {compared['moved_model'] * 1e12:.2f}")
        print(f"{prefix}transistor_moved_ps = {compared['moved_transistor'] * 1e12:.2f}")
        print(f"{prefix}settle_mismatch_pct = {compared['mismatch_pct']:.1f}")

    # The two-run form: the cycles held come from the model's 100-cycle run, and stand
    # only where the ten transistor cycles of that gear pass their count, sign and
    # frequency checks and move the edge as the model does in every cycle; otherwise the
    # figure is 0.
    for gear, result in results.items():
        prefix = "" if gear == "acquisition" else "tracking_"
        reasons = list(result["failures"])
        if agreed.get(gear):
            reasons.append(f"against the model: {agreed[gear]}")
        figure = held[gear] if result["offsets"] is not None and not reasons else 0
        print(f"{prefix}hold_cycles = {figure}")
        print(f"{gear} gear: hold_cycles from the model's 100-cycle settling run at {corner}; "
              f"ten transistor cycles {'failed' if reasons else 'passed'} their checks")
        for reason in reasons:
            print(f"{gear} gear: check failed: {reason}")
    print(f"wall_minutes = {(time.time() - wall) / 60:.2f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt_1p20v_25c")
    parser.add_argument("--seed", type=int, default=0)
    parser.add_argument("--out")
    parser.add_argument("--seeds", type=int, default=model_run.COLD_SEEDS,
                        help="cold-start seeds (at least 32)")
    parser.add_argument("--params", help="hand runs only: a params.txt in place of the fit")
    parser.add_argument("--loop", action="store_true",
                        help="the second bench: model settling against the transistor runs")
    args = parser.parse_args()
    if args.seeds < 32:
        raise BenchError("the cold start needs at least 32 seeds")
    if args.loop:
        loop_bench(args)
    else:
        model_bench(args)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model_run.ModelError, ValueError, OSError) as error:
        sys.exit(f"model: {error}")
