import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
EXAMPLE = CASES / "model_params_tt.txt"

spec = importlib.util.spec_from_file_location("model_run", ROOT / "model" / "run.py")
run = importlib.util.module_from_spec(spec)
sys.modules["model_run"] = run
spec.loader.exec_module(run)

PS = 1e-12
NS = 1e-9


# parameters

def test_example_params_read_and_round_trip(tmp_path):
    params = run.read_params(EXAMPLE)
    assert set(params) == set(run.NAMES)
    assert params["bbpd_offset_s"] == pytest.approx(9e-12)
    run.write_params(tmp_path / "params.txt", params)
    assert run.read_params(tmp_path / "params.txt") == pytest.approx(params, rel=1e-8)


@pytest.mark.parametrize("name", ["model_params_garbled.txt", "model_params_missing.txt",
                                  "model_params_misspelt.txt"])
def test_bad_params_fail(name):
    with pytest.raises(run.ModelError):
        run.read_params(CASES / name)


def test_write_params_refuses_missing_and_nan(tmp_path):
    params = run.read_params(EXAMPLE)
    del params["cnt_delay_s"]
    with pytest.raises(run.ModelError):
        run.write_params(tmp_path / "p.txt", params)
    params = run.read_params(EXAMPLE)
    params["dco_amp_v"] = float("nan")
    with pytest.raises(run.ModelError):
        run.write_params(tmp_path / "p.txt", params)


def test_frequency_and_preset():
    params = run.read_params(EXAMPLE)
    assert run.frequency(params, 0, 0) == pytest.approx(4.4e9)
    # codes count capacitance: each bank lowers the frequency
    assert run.frequency(params, 1, 0) < run.frequency(params, 0, 0)
    assert run.frequency(params, 0, 1) < run.frequency(params, 0, 0)
    assert run.frequency(params, 0, 0, 1) < run.frequency(params, 0, 0)
    coarse, fine = run.preset_codes(params)
    middle = (run.frequency(params, coarse, fine) + run.frequency(params, coarse, fine, 1)) / 2
    assert abs(middle - 4e9) <= 130e3
    assert run.frequency(params, coarse, fine, 0) - middle == pytest.approx(0.5e6, rel=0.05)
    assert abs(run.frequency(params, coarse, 64) - 4e9) <= 8e6
    # the example's steps are 12 MHz coarse and 250 kHz fine near 4 GHz
    assert run.coarse_step(params) == pytest.approx(11.8e6, rel=0.03)
    step = run.frequency(params, coarse, 64) - run.frequency(params, coarse, 65)
    assert step == pytest.approx(250e3, rel=0.05)


def test_jitter_from_phase_noise():
    # white frequency noise: L = f0^3 sigma^2 / offset^2
    sigma = run.jitter_from_phase_noise(-112.0)
    assert sigma == pytest.approx(9.92e-15, rel=0.01)
    assert run.jitter_from_phase_noise(-118.0) == pytest.approx(sigma / 2, rel=0.01)


# edge logs and offsets

def write_edges(path, ref, fb, tracking=None):
    tracking = [0] * len(ref) if tracking is None else tracking
    lines = [f"R {t:.15e} 64 0 {1 - g} {g}" for t, g in zip(ref, tracking)]
    lines += [f"F {t:.15e}" for t in fb]
    path.write_text("\n".join(lines) + "\n")


def test_offsets_from_edges(tmp_path):
    ref = 100 * NS + np.arange(6) * 8 * NS
    wanted = np.array([-48, -30, -12, 3, 12, 9]) * PS
    write_edges(tmp_path / "e.txt", ref, ref + wanted)
    edges = run.read_edges(tmp_path / "e.txt")
    offsets = run.cycle_offsets(edges, 6)
    assert np.allclose(offsets, wanted, rtol=0, atol=1e-18)
    # swapping ref and fb swaps the sign
    write_edges(tmp_path / "s.txt", ref + wanted, ref)
    swapped = run.cycle_offsets(run.read_edges(tmp_path / "s.txt"), 6)
    assert np.allclose(swapped, -wanted, rtol=0, atol=1e-18)
    with pytest.raises(ValueError):
        run.cycle_offsets(edges, 7)


def test_garbled_edges_fail(tmp_path):
    with pytest.raises(ValueError):
        run.read_edges(CASES / "model_edges_garbled.txt")
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(ValueError):
        run.read_edges(tmp_path / "empty.txt")


# limit cycle

def test_limit_cycle_peak_to_peak():
    pattern = np.array([8.0, 9.5, 10.1, 9.0, 7.9, 8.6]) * PS
    offsets = np.concatenate([np.full(50, -40 * PS), np.resize(pattern, 1000)])
    tracking = np.concatenate([np.zeros(50, bool), np.ones(1000, bool)])
    assert run.limit_cycle_pp(offsets, tracking) == pytest.approx(2.2 * PS, abs=1e-16)
    # the start is left out, and a larger swing inside the window is caught in both orders
    for spike in (14.0 * PS, 3.0 * PS):
        changed = offsets.copy()
        changed[600] = spike
        wanted = max(10.1 * PS, spike) - min(7.9 * PS, spike)
        assert run.limit_cycle_pp(changed, tracking) == pytest.approx(wanted, abs=1e-16)


def test_limit_cycle_refuses_short_runs_and_other_gears():
    offsets = np.zeros(1200)
    tracking = np.ones(1200, bool)
    with pytest.raises(ValueError):
        run.limit_cycle_pp(offsets[:999], tracking[:999])
    tracking[700] = False
    with pytest.raises(ValueError):
        run.limit_cycle_pp(offsets, tracking)
    with pytest.raises(ValueError):
        run.limit_cycle_pp(offsets, tracking[:10])


# settling

def test_settle_time_from_offsets():
    offsets = np.concatenate([np.linspace(-48, 20, 12), np.full(40, 9.0)]) * PS
    offsets[30] = 12 * PS
    # the last cycle outside 10 ps of the final mean is 11 (20 ps), so it settles at cycle 12
    assert run.settle_time(offsets) == pytest.approx(12 * 8 * NS)
    late = offsets.copy()
    late[45] = 25 * PS
    assert run.settle_time(late) == pytest.approx(46 * 8 * NS)
    with pytest.raises(ValueError):
        run.settle_time([np.nan, 0.0])


# cold start events

def test_lock_time_takes_the_last_rise():
    events = run.read_events(CASES / "model_events_relock.txt")
    assert run.lock_time(events) == pytest.approx(12.1e-6 - 0.1e-6)
    assert run.search_residual(events) == pytest.approx(300e3)


def test_lock_time_fails_without_lock(tmp_path):
    path = tmp_path / "ev.txt"
    path.write_text("start 1e-7 0\nlocked 5e-6 1\nlocked 6e-6 0\nend 3e-5 0\n")
    with pytest.raises(ValueError):
        run.lock_time(run.read_events(path))
    path.write_text("start 1e-7 0\nlocked 5e-6 1\n")
    with pytest.raises(ValueError):
        run.read_events(path)
    path.write_text("start 1e-7 0\nstart 2e-7 0\nlocked 5e-6 1\nend 3e-5 0\n")
    with pytest.raises(ValueError):
        run.lock_time(run.read_events(path))
    path.write_text("start 1e-7 0\nlocked 5e-6 one\nend 3e-5 0\n")
    with pytest.raises(ValueError):
        run.read_events(path)
    path.write_text("start 1e-7 0\nlocked 5e-6 1\nend 3e-5 0\n")
    with pytest.raises(ValueError):
        run.search_residual(run.read_events(path))


def test_residual_sign_kept(tmp_path):
    path = tmp_path / "ev.txt"
    path.write_text("start 0 0\nsearch_done 8e-6 3999100000 4000000000\nlocked 9e-6 1\nend 2e-5 0\n")
    assert run.search_residual(run.read_events(path)) == pytest.approx(-900e3)


# the model itself

def test_model_settles_toward_the_detector_offset(tmp_path):
    offsets = run.settle(tmp_path, EXAMPLE, "acquisition", -48 * PS, 100)
    assert offsets[0] == pytest.approx(-48 * PS, abs=0.01 * PS)
    # fb early slows the oscillator, so the offset first grows
    assert offsets[5] > offsets[0] + 10 * PS
    assert np.mean(offsets[-16:]) == pytest.approx(9 * PS, abs=2 * PS)
    assert run.settle_time(offsets) < 400 * NS


def test_model_fb_period_follows_the_codes(tmp_path):
    params = run.read_params(EXAMPLE)
    run.settle(tmp_path, EXAMPLE, "tracking", 0.0, 20, coarse=30, preset=64)
    edges = run.read_edges(tmp_path / "settle_tracking" / "edges.txt")
    before = edges["fb"][edges["fb"] < edges["ref"][0] - 1 * NS]
    period = np.diff(before)
    assert np.allclose(period, 32 / run.frequency(params, 30, 64), rtol=0, atol=2e-15)


def test_preload_loads_the_preset_before_the_first_edge(tmp_path):
    # far from fine 64, the first period runs on 64 unless the preset is loaded before it;
    # from 60 ps early every decision is early, so prop and the code hold
    params = dict(run.read_params(EXAMPLE), dco_code_latency_s=0.0)
    coarse, _ = run.preset_codes(params)
    moves = {}
    for preload in (None, 10 * NS):
        offsets = run.settle(tmp_path / str(preload), params, "tracking", -60 * PS, 4,
                             coarse=coarse, preset=30, prop_start=1, preload=preload)
        moves[preload] = np.diff(offsets)
    assert moves[10 * NS][0] == pytest.approx(moves[10 * NS][1], abs=0.01 * PS)
    assert abs(moves[None][0] - moves[None][1]) > 0.3 * PS


def test_code_latency_delays_each_code_change(tmp_path):
    # a code change reaches the oscillator that much later, so at edge n the edge lags by
    # the latency times the frequency the code moved since the start, over the frequency
    params = run.read_params(EXAMPLE)
    coarse, fine = run.preset_codes(params)
    runs = {}
    for latency in (0.0, 1 * NS):
        folder = tmp_path / f"{latency:g}"
        offsets = run.settle(folder, dict(params, dco_code_latency_s=latency), "acquisition",
                             -48 * PS, 8, coarse=coarse, preset=fine, prop_start=1,
                             preload=10 * NS)
        runs[latency] = (offsets, run.read_edges(folder / "settle_acquisition" / "edges.txt"))
    offsets, edges = runs[0.0]
    # the log gives each edge the code from before it, so the code set at edge n - 1 is
    # logged at edge n
    codes = edges["fine"][:8]
    assert list(runs[1 * NS][1]["fine"][:8]) == list(codes)
    assert codes[2] > codes[1] + 8
    start = run.frequency(params, coarse, fine, 1)
    for n in (2, 5):
        moved = start - run.frequency(params, coarse, int(codes[n]), 1)
        lag = runs[1 * NS][0][n] - offsets[n]
        assert lag == pytest.approx(-1 * NS * moved / start, rel=0.03)


def test_a_code_latency_out_of_range_fails(tmp_path):
    params = dict(run.read_params(EXAMPLE), dco_code_latency_s=5 * NS)
    with pytest.raises(run.ModelError, match="dco_code_latency_s"):
        run.settle(tmp_path, params, "tracking", 0.0, 4)

def test_model_refuses_a_garbled_params_file(tmp_path):
    with pytest.raises(run.ModelError):
        run.settle(tmp_path, CASES / "model_params_garbled.txt", "tracking", 0.0, 10)
    vvp = run.compile_bench(tmp_path, "tb_loop", ["loop_filter.sv"])
    for name in ("model_params_garbled.txt", "model_params_missing.txt", "model_params_misspelt.txt"):
        with pytest.raises(run.ModelError):
            run.simulate(vvp, tmp_path / name, {"params": CASES / name, "cycles": 10}, "bad")


def test_cold_start_one_seed(tmp_path):
    params = run.read_params(EXAMPLE)
    vvp = run.compile_bench(tmp_path, "tb_cold", run.logic_sources())
    lock, residual, _, realigned = run.cold_run(vvp, tmp_path / "seed", EXAMPLE.resolve(),
                                                run.seed_plusargs(params, 3))
    events = run.read_events(tmp_path / "seed" / "events.txt")
    start = [t for name, t, _ in events if name == "start"][0]
    assert 8e-6 < lock < 15e-6
    assert abs(residual) < 2e6
    assert abs(realigned) < 0.7e-9
    # the search ends before the loop locks
    done = [t for name, t, _ in events if name == "search_done"][0]
    assert start < done < start + lock


def test_cold_start_seed_moves_the_first_reference_edge(tmp_path):
    params = run.read_params(EXAMPLE)
    vvp = run.compile_bench(tmp_path, "tb_cold", run.logic_sources())
    first = {}
    for phase in (4.5e-9, 1.0e-9):
        plusargs = dict(run.seed_plusargs(params, 3), ref_phase_s=f"{phase:.6e}")
        folder = tmp_path / f"phase_{phase:.1e}"
        run.cold_run(vvp, folder, EXAMPLE.resolve(), plusargs)
        edges = [t for name, t, _ in run.read_events(folder / "events.txt") if name == "reference"]
        assert len(edges) == 1
        first[phase] = edges[0]
    # 50 ns after the bench's start, plus the seed's phase
    assert first[1.0e-9] == pytest.approx(51.0e-9, abs=1e-12)
    assert first[4.5e-9] == pytest.approx(54.5e-9, abs=1e-12)


def test_cold_start_seeds_differ_in_every_start_state():
    params = run.read_params(EXAMPLE)
    seeds = [run.seed_plusargs(params, seed) for seed in range(run.COLD_SEEDS)]
    for name in ("ref_phase_s", "dco_phase", "dco_f0_offset_hz"):
        assert len({seed[name] for seed in seeds}) == run.COLD_SEEDS, name
    assert len({seed["div_phase"] for seed in seeds}) > 8


# comparison with the ten-cycle transistor runs

def load_bench():
    sys.path.insert(0, str(ROOT / "scripts"))
    sys.path.insert(0, str(ROOT / "benches"))
    sys.path.insert(0, str(ROOT / "model"))
    bench_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    bench = importlib.util.module_from_spec(bench_spec)
    bench_spec.loader.exec_module(bench)
    return bench


def test_compare_settling_crossings():
    bench = load_bench()
    balance = 9 * PS
    transistor = (-39 + 6.0 * np.arange(11)) * PS     # half the step (-15 ps) at 4 cycles
    model = (-39 + 4.8 * np.arange(11)) * PS          # at 5 cycles
    result = bench.compare_settling(model, transistor, balance)
    assert result["crossing_transistor"] == pytest.approx(4 * 8 * NS)
    assert result["crossing_model"] == pytest.approx(5 * 8 * NS)
    assert result["mismatch_pct"] == pytest.approx(25.0)
    assert result["moved_transistor"] == pytest.approx(60 * PS)
    # swapped, the same difference over the other time
    swapped = bench.compare_settling(transistor, model, balance)
    assert swapped["mismatch_pct"] == pytest.approx(20.0)
    # a step from above the balance point
    falling = bench.compare_settling(-model + 18 * PS, -transistor + 18 * PS, balance)
    assert falling["mismatch_pct"] == pytest.approx(25.0)
    # three quarters of the step, -3 ps
    three = bench.compare_settling(model, transistor, balance, share=0.75)
    assert three["crossing_transistor"] == pytest.approx(6 * 8 * NS)
    assert three["crossing_model"] == pytest.approx(7.5 * 8 * NS)


def test_compare_settling_failures():
    bench = load_bench()
    balance = 9 * PS
    never = (-39 + 1.0 * np.arange(11)) * PS
    crossing = (-39 + 6.0 * np.arange(11)) * PS
    with pytest.raises(bench.BenchError):
        bench.compare_settling(crossing, never, balance)
    with pytest.raises(bench.BenchError):
        bench.compare_settling(never, crossing, balance)
    with pytest.raises(bench.BenchError):
        bench.compare_settling(crossing[:5], crossing, balance)
    with pytest.raises(bench.BenchError):
        bench.compare_settling(crossing, crossing, balance, share=0.0)


def test_reference_scaled_is_the_model_on_another_reference():
    bench = load_bench()
    params = run.read_params(EXAMPLE)
    period = 32 / 3.9974e9
    scaled = bench.reference_scaled(params, period)
    # against 8 ns the scaled oscillator is as far from 32 periods as the fitted one against
    # the given period, at every code
    for codes in ((29, 82, 1), (18, 59, 0), (0, 0, 0)):
        error = run.frequency(params, *codes) * period / 32 - 1
        assert run.frequency(scaled, *codes) * run.PERIOD / 32 - 1 == pytest.approx(error, abs=1e-12)
    assert {k: v for k, v in scaled.items() if k != "dco_f0_hz"} == \
        {k: v for k, v in params.items() if k != "dco_f0_hz"}


@pytest.mark.parametrize("period", [0.0, -8e-9, float("nan")])
def test_reference_scaled_refuses_a_bad_period(period):
    bench = load_bench()
    params = run.read_params(EXAMPLE)
    with pytest.raises(bench.BenchError):
        bench.reference_scaled(params, period)


# supply input

def supply_params(tmp_path, pushing, delay):
    params = dict(run.read_params(EXAMPLE), dco_pushing_hz_per_v=pushing, div_supply_s_per_v=delay)
    path = tmp_path / "supply_params.txt"
    run.write_params(path, params)
    return path


def step_offsets(tmp_path, path, step_v, at=3e-6, cycles=500):
    params = run.read_params(path)
    coarse, preset = run.preset_codes(params)
    vvp = run.compile_bench(tmp_path, "tb_loop", ["loop_filter.sv"])
    folder = tmp_path / f"step_{step_v:+.3f}"
    run.simulate(vvp, folder, {"params": path, "gear": "tracking", "start_error_s": "0",
                               "cycles": cycles, "coarse": coarse, "preset": preset,
                               "out": "edges.txt", "supply_step_v": step_v,
                               "supply_step_s": f"{at:.6e}"}, "step")
    edges = run.read_edges(folder / "edges.txt")
    offsets = run.cycle_offsets(edges, cycles)
    return offsets, int(np.searchsorted(edges["ref"][:cycles], at))


@pytest.mark.parametrize("step_v", [0.03, -0.03])
def test_supply_step_moves_the_fb_edge_by_the_delay_sensitivity(tmp_path, step_v):
    # 2 ps/mV and no pushing: the edge jumps by 60 ps at the step, in the delay's direction
    path = supply_params(tmp_path, 0.0, -2e-9)
    offsets, first = step_offsets(tmp_path, path, step_v)
    jump = offsets[first] - offsets[first - 1]
    assert jump == pytest.approx(-2e-9 * step_v, abs=3 * PS)


@pytest.mark.parametrize("step_v", [0.05, -0.05])
def test_supply_step_moves_the_oscillator_by_the_pushing(tmp_path, step_v):
    # 100 MHz/V: 5 MHz, 10 ps a cycle at the fb edge, far beyond what the loop pulls at once
    path = supply_params(tmp_path, 1e8, 0.0)
    offsets, first = step_offsets(tmp_path, path, step_v)
    drift = (offsets[first + 3] - offsets[first + 1]) / 2
    # a faster oscillator brings the fb edge earlier
    assert drift == pytest.approx(-1e8 * step_v / 4.0e9 * 8e-9, abs=2 * PS)


def test_supply_settings_out_of_range_fail(tmp_path):
    vvp = run.compile_bench(tmp_path, "tb_loop", ["loop_filter.sv"])
    for bad in ({"supply_step_v": "0.8", "supply_step_s": "1e-6"},
                {"supply_sine_v": "0.01", "supply_sine_hz": "0"},
                {"supply_ramp_v": "0.1", "supply_ramp_len_s": "-1e-6"}):
        with pytest.raises(run.ModelError):
            run.simulate(vvp, tmp_path / "bad", dict({"params": EXAMPLE.resolve(), "cycles": 10},
                                                     **bad), "bad")


def test_supply_ramp_and_sine_reach_the_oscillator(tmp_path):
    # a ramp of 60 mV over 1 us at 100 MHz/V: the tracking loop follows a 6 MHz/us slew,
    # and a sinusoid of 10 mV at 20 MHz moves the edge by a few ps at its period
    path = supply_params(tmp_path, -1e8, -1e-9)
    params = run.read_params(path)
    coarse, preset = run.preset_codes(params)
    vvp = run.compile_bench(tmp_path, "tb_loop", ["loop_filter.sv"])
    for name, plusargs in (("ramp", {"supply_ramp_v": "0.06", "supply_ramp_s": "2e-6",
                                     "supply_ramp_len_s": "1e-6"}),
                           ("sine", {"supply_sine_v": "0.01", "supply_sine_hz": "20e6",
                                     "supply_sine_s": "2e-6"})):
        folder = tmp_path / name
        run.simulate(vvp, folder, dict({"params": path, "gear": "tracking", "start_error_s": "0",
                                        "cycles": 500, "coarse": coarse, "preset": preset,
                                        "out": "edges.txt"}, **plusargs), name)
        edges = run.read_edges(folder / "edges.txt")
        offsets = run.cycle_offsets(edges, 500)
        before = offsets[edges["ref"][:500] < 2e-6]
        after = offsets[(edges["ref"][:500] > 2.1e-6) & (edges["ref"][:500] < 3.5e-6)]
        assert np.ptp(after) > np.ptp(before[-100:]) + 2 * PS, name
        if name == "ramp":
            # the fine code follows: 6 MHz is about 24 fine codes
            fine = edges["fine"][:500]
            assert fine[edges["ref"][:500] > 3.5e-6].mean() < fine[edges["ref"][:500] < 2e-6].mean() - 10


def supply_events(step_at=16e-6, offsets_ps=(), lost=False, cal_fail=False, tracking=True):
    events = [("start", 0.0, [0.0]), ("locked", 12e-6, [1.0])]
    ref = 14e-6 + np.arange(1000) * 8e-9
    for n, t in enumerate(ref):
        events.append(("ref", t, [64.0, 1.0 if tracking else 0.0]))
        shift = offsets_ps[n] if n < len(offsets_ps) else 0.0
        events.append(("fb", t + 1e-12 + shift * PS, []))
    if lost:
        events.append(("locked", step_at + 1e-6, [0.0]))
    if cal_fail:
        events.append(("cal_fail", step_at + 2e-6, [1.0]))
    events.sort(key=lambda e: e[1])
    return events + [("end", 30e-6, [0.0])]


def test_supply_figures_known_answer():
    first = 250   # the reference edge at 16 us
    moved = np.zeros(1000)
    moved[first:first + 30] = np.linspace(-25, 0, 30)   # jumps 25 ps early and comes back
    figures = run.supply_figures(supply_events(offsets_ps=moved), 16e-6)
    assert figures["excursion_s"] == pytest.approx(25 * PS, abs=0.01 * PS)
    # 10 ps is passed between the 18th and 19th cycles of the ramp back
    assert figures["back_cycles"] == 18
    assert figures["came_back"] and not figures["lost"] and not figures["cal_fail"]
    lost = run.supply_figures(supply_events(offsets_ps=moved, lost=True, cal_fail=True), 16e-6)
    assert lost["lost"] and lost["cal_fail"]


def test_supply_figures_refuse_a_run_not_locked_or_not_tracking():
    events = [e for e in supply_events() if e[0] != "locked"]
    with pytest.raises(ValueError):
        run.supply_figures(events, 16e-6)
    with pytest.raises(ValueError):
        run.supply_figures(supply_events(tracking=False), 16e-6)
    # a step outside the logged cycles
    with pytest.raises(ValueError):
        run.supply_figures(supply_events(), 30e-6)


def test_supply_worst_in_either_order():
    calm = {"excursion_s": 20 * PS, "back_cycles": 31, "came_back": True, "lost": False,
            "cal_fail": False, "left_tracking": False}
    rough = {"excursion_s": 37 * PS, "back_cycles": 12, "came_back": True, "lost": True,
             "cal_fail": False, "left_tracking": False}
    for order in ([calm, rough], [rough, calm]):
        worst = run.supply_worst(order)
        assert worst["excursion_s"] == pytest.approx(37 * PS)
        assert worst["back_cycles"] == 31
        assert worst["lost"] == 1 and worst["cal_fail"] == 0 and worst["runs"] == 2
    assert not run.supply_worst([calm, dict(rough, came_back=False)])["all_back"]
    with pytest.raises(ValueError):
        run.supply_worst([])


def test_bench_latency_weighs_each_run_by_its_edges():
    bench = load_bench()
    results = {"acquisition": {"latency": (500 * PS, 30)}, "tracking": {"latency": (700 * PS, 10)}}
    assert bench.bench_latency(results) == pytest.approx(550 * PS)
    results["tracking"]["latency"] = None
    assert bench.bench_latency(results) == pytest.approx(500 * PS)
    results["acquisition"]["latency"] = None
    with pytest.raises(bench.BenchError):
        bench.bench_latency(results)


@pytest.mark.parametrize("sign", [1, -1], ids=["model_slower", "model_faster"])
def test_agreement_fails_a_cycle_beyond_the_tolerance(sign):
    bench = load_bench()
    measured = np.array([-6.0, -5.0, -4.0, -3.0, -2.0]) * PS
    simulated = measured.copy()
    simulated[3:] += sign * 0.31 * PS
    found, failure = bench.agreement(measured, simulated)
    assert found["worst_cycle"] == 2
    assert failure is not None and "cycle 2" in failure
    within = measured.copy()
    within[3:] += sign * 0.29 * PS
    assert bench.agreement(measured, within)[1] is None
    with pytest.raises(bench.BenchError):
        bench.agreement(measured, simulated[:3])
