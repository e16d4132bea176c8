import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "measure.py"

spec = importlib.util.spec_from_file_location("measure", SCRIPT)
measure = importlib.util.module_from_spec(spec)
spec.loader.exec_module(measure)

PS = 1e-12
NS = 1e-9


# edges and frequency

def test_sine_crossings_and_frequency():
    frequency = 3.987e9
    phase = 0.3
    t = np.arange(0.0, 40 * NS, 1.3 * PS)
    v = 0.6 + 0.4 * np.sin(2 * math.pi * frequency * t + phase)

    rise = measure.crossings(t, v, 0.6, "rise")
    fall = measure.crossings(t, v, 0.6, "fall")
    start = phase / (2 * math.pi)
    assert np.allclose(rise, (np.arange(rise.size) + 1 - start) / frequency, rtol=0, atol=1e-15)
    assert np.allclose(fall, (np.arange(fall.size) + 0.5 - start) / frequency, rtol=0, atol=1e-15)

    measured = measure.mean_frequency(t, v, 0.6, skip=2 * NS)
    assert measured == pytest.approx(frequency, rel=1e-6)


def test_square_duty_separates_rise_and_fall():
    period = 1 * NS
    corners_t, corners_v = [], []
    for k in range(12):
        start = k * period
        corners_t += [start, start + 20 * PS, start + 300 * PS, start + 320 * PS]
        corners_v += [0.0, 1.2, 1.2, 0.0]
    t = np.arange(0.37 * PS, 12 * period, 1 * PS)
    v = np.interp(t, corners_t, corners_v)

    rise = measure.crossings(t, v, 0.6, "rise")
    fall = measure.crossings(t, v, 0.6, "fall")
    both = measure.crossings(t, v, 0.6, "both")
    assert np.allclose(rise, np.arange(12) * period + 10 * PS, rtol=0, atol=1e-16)
    assert np.allclose(fall, np.arange(12) * period + 310 * PS, rtol=0, atol=1e-16)
    assert np.array_equal(both, np.sort(np.concatenate((rise, fall))))
    assert measure.mean_frequency(t, v, 0.6) == pytest.approx(1e9, rel=1e-12)


def test_sample_on_level_gives_one_edge_each_way():
    t = np.arange(5.0)
    v = np.array([0.0, 0.6, 1.2, 0.6, 0.0])
    assert list(measure.crossings(t, v, 0.6, "rise")) == [1.0]
    assert list(measure.crossings(t, v, 0.6, "fall")) == [3.0]


@pytest.mark.parametrize(
    "t, v",
    [
        ([], []),
        ([0.0, 1.0, 2.0], [0.0, 1.0]),
        ([0.0, 1.0, 2.0], [0.0, math.nan, 1.0]),
        ([0.0, math.nan, 2.0], [0.0, 1.0, 0.0]),
        ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    ],
    ids=["empty", "mismatched", "nan_voltage", "nan_time", "time_backwards"],
)
def test_crossings_refuses_bad_trace(t, v):
    with pytest.raises(ValueError):
        measure.crossings(t, v, 0.5, "rise")


def test_crossings_refuses_unknown_edge():
    with pytest.raises(ValueError):
        measure.crossings([0.0, 1.0], [0.0, 1.0], 0.5, "up")


def test_frequency_needs_enough_crossings():
    t = np.linspace(0.0, 12 * NS, 12001)
    v = np.sin(2 * math.pi * 1e9 * t - 0.5)
    assert measure.mean_frequency(t, v, 0.0) == pytest.approx(1e9, rel=1e-6)
    with pytest.raises(ValueError):
        measure.mean_frequency(t, v, 0.0, skip=4 * NS)


# phase, hold and settling

REF = 1 * NS + 8 * NS * np.arange(20)


@pytest.mark.parametrize("shift", [30 * PS, -30 * PS])
def test_phase_offset_sign(shift):
    offsets = measure.phase_offsets(REF, REF + shift, 8 * NS)
    assert np.allclose(offsets, shift, rtol=0, atol=1e-18)


def test_phase_offsets_pair_nearest_edge():
    wanted = 48 * PS * np.exp(-np.arange(REF.size) / 4.0) - 3 * PS
    feedback = np.concatenate(([REF[0] - 8 * NS], REF + wanted, [REF[-1] + 8 * NS]))
    offsets = measure.phase_offsets(REF, feedback, 8 * NS)
    assert np.allclose(offsets, wanted, rtol=0, atol=1e-18)


def test_phase_offsets_refuse_missing_edge():
    feedback = np.delete(REF + 30 * PS, 7)
    with pytest.raises(ValueError):
        measure.phase_offsets(REF, feedback, 8 * NS)
    with pytest.raises(ValueError):
        measure.phase_offsets(REF, REF + 4.4 * NS, 8 * NS)
    with pytest.raises(ValueError):
        measure.phase_offsets(REF, [], 8 * NS)


# settles to a mean of 1 ps, with a window of 10 ps only the last 24 cycles hold
SETTLING = np.array([48.0, 30.0, 9.0, -14.0, 12.0] + [3.0, -1.0] * 12) * PS


@pytest.mark.parametrize("window, held", [(10, 24), (12, 25), (16, 27), (50, 29)])
def test_hold_cycles(window, held):
    assert measure.hold_cycles(SETTLING, window * PS) == held


def test_hold_uses_last_sixteen_for_final_mean():
    offsets = np.array([100.0] * 10 + [0.0] * 16) * PS
    assert measure.hold_cycles(offsets, 5 * PS) == 16
    assert measure.hold_cycles(np.array([5.0, 1.0, 3.0]) * PS, 1.5 * PS) == 1
    assert measure.hold_cycles(np.array([5.0, 1.0, 3.0]) * PS, 2.5 * PS) == 3


def test_hold_refuses_bad_offsets():
    with pytest.raises(ValueError):
        measure.hold_cycles([], 10 * PS)
    with pytest.raises(ValueError):
        measure.hold_cycles([1 * PS, math.nan], 10 * PS)


def test_settle_time():
    edges = 1 * NS + 8 * NS * np.arange(SETTLING.size)
    assert measure.settle_time(edges, SETTLING, 10 * PS, 1 * NS) == pytest.approx(40 * NS, rel=1e-12)
    assert measure.settle_time(edges, SETTLING, 12 * PS, 1 * NS) == pytest.approx(32 * NS, rel=1e-12)
    assert measure.settle_time(edges, SETTLING, 50 * PS, 5 * NS) == 0.0


def test_settle_time_refuses_unsettled_run():
    offsets = np.array([0.0] * 15 + [50.0]) * PS
    edges = 8 * NS * np.arange(offsets.size)
    with pytest.raises(ValueError):
        measure.settle_time(edges, offsets, 10 * PS, 0.0)
    with pytest.raises(ValueError):
        measure.settle_time(edges[:-1], offsets, 10 * PS, 0.0)



# ten-cycle loop checks

def test_edges_per_period_counts_each_period():
    bounds = 1 * NS + 8 * NS * np.arange(6)
    edges = np.array([1.2, 9.1, 17.4, 17.9, 33.5, 41.0]) * NS
    assert list(measure.edges_per_period(edges, bounds)) == [1, 1, 2, 0, 1]
    assert list(measure.edges_per_period([], bounds)) == [0, 0, 0, 0, 0]
    # an edge on a bound belongs to the period that it starts
    assert list(measure.edges_per_period([9 * NS], [1 * NS, 9 * NS, 17 * NS])) == [0, 1]


def test_edges_per_period_gives_thirty_two_cycles():
    dco = 0.3 * NS + np.arange(200) / 4e9
    fb = dco[::32]
    assert list(measure.edges_per_period(dco, fb)) == [32] * (fb.size - 1)


@pytest.mark.parametrize(
    "edges, bounds",
    [
        ([1.0, 0.5], [0.0, 2.0]),
        ([1.0, math.nan], [0.0, 2.0]),
        ([1.0], [0.0]),
        ([1.0], [2.0, 0.0]),
        ([[1.0]], [0.0, 2.0]),
    ],
    ids=["edges_backwards", "nan", "one_bound", "bounds_backwards", "two_dimensional"],
)
def test_edges_per_period_refuses_bad_input(edges, bounds):
    with pytest.raises(ValueError):
        measure.edges_per_period(edges, bounds)


# start 6 ps early, the proportional path moves it 1 ps a cycle, the decision flips at the balance
TRACK_OFFSETS = np.array([-6.0, -5.1, -4.1, -3.1, -2.1, -1.1, -0.1, 0.9, 0.9, -0.1, -0.1]) * PS
TRACK_DECISIONS = [1, 1, 1, 1, 1, 1, 1, 0, 0, 1]


def test_correction_per_cycle_known_answer():
    result = measure.correction_per_cycle(TRACK_OFFSETS, TRACK_DECISIONS)
    assert result["early"] == pytest.approx(1.0 * PS, abs=1e-18)
    assert result["late"] == pytest.approx(1.0 * PS, abs=1e-18)
    assert result["cycles"] == 7
    assert result["worst"] == pytest.approx(1.0 * PS, abs=1e-18)


@pytest.mark.parametrize("flip", [False, True], ids=["early_first", "late_first"])
def test_correction_per_cycle_takes_worse_decision(flip):
    # the move toward the balance is 1.5 ps a cycle on one side and 0.25 ps on the other
    decisions = np.array([1, 1, 1, 1, 0, 0, 0, 0, 0])
    moves = np.array([0.0, 1.5, 1.5, 1.5, 0.0, -0.25, -0.25, -0.25, -0.25]) * PS
    if flip:
        decisions, moves = 1 - decisions, -moves
    offsets = np.concatenate(([-5 * PS], -5 * PS + np.cumsum(moves)))
    result = measure.correction_per_cycle(offsets, decisions)
    first, second = ("late", "early") if flip else ("early", "late")
    assert result[first] == pytest.approx(1.5 * PS, abs=1e-18)
    assert result[second] == pytest.approx(0.25 * PS, abs=1e-18)
    assert result["worst"] == pytest.approx(0.25 * PS, abs=1e-18)
    # a drift of 0.625 ps a cycle adds to one side and takes from the other
    assert result["shift"] == pytest.approx(0.875 * PS, abs=1e-18)


def test_correction_per_cycle_is_negative_when_phase_runs_away():
    offsets = -6 * PS - 0.4 * PS * np.arange(11)
    result = measure.correction_per_cycle(offsets, [1] * 10)
    assert result["late"] is None
    assert result["worst"] == pytest.approx(-0.4 * PS, abs=1e-18)
    assert result["shift"] == pytest.approx(-0.4 * PS, abs=1e-18)


@pytest.mark.parametrize(
    "offsets, decisions",
    [
        (TRACK_OFFSETS, TRACK_DECISIONS[:-1]),
        (TRACK_OFFSETS, TRACK_DECISIONS + [1]),
        (TRACK_OFFSETS, [1, 1, 1, 1, 1, 2, 1, 0, 0, 1]),
        (np.where(np.arange(11) == 4, math.nan, TRACK_OFFSETS), TRACK_DECISIONS),
        (TRACK_OFFSETS, [1, 0, 1, 0, 1, 0, 1, 0, 1, 0]),
        (TRACK_OFFSETS[:2], TRACK_DECISIONS[:1]),
    ],
    ids=["too_few_decisions", "too_many_decisions", "not_binary", "nan", "no_held_cycle", "too_short"],
)
def test_correction_per_cycle_refuses_bad_input(offsets, decisions):
    with pytest.raises(ValueError):
        measure.correction_per_cycle(offsets, decisions)


def test_sign_errors_with_detector_offset():
    balance = 9 * PS
    offsets = np.array([-39.0, 2.0, 7.0, 10.0, 13.0, 20.0]) * PS
    # 7 and 10 ps lie within 3 ps of the balance point and are not judged
    assert measure.sign_errors(offsets, [1, 1, 0, 1, 0, 0], balance, 3 * PS) == 0
    assert measure.sign_errors(offsets, [1, 0, 0, 1, 1, 0], balance, 3 * PS) == 2
    # a detector taken as balanced at 0 ps finds the 2 and 10 ps decisions wrong
    assert measure.sign_errors(offsets, [1, 1, 0, 1, 0, 0], 0.0, 1 * PS) == 2
    assert measure.sign_errors(offsets, [0, 0, 0, 1, 1, 1], balance, 0.0) == 6


def test_sign_errors_refuses_bad_input():
    with pytest.raises(ValueError):
        measure.sign_errors([1 * PS, 2 * PS], [1], 0.0, 1 * PS)
    with pytest.raises(ValueError):
        measure.sign_errors([1 * PS, 2 * PS], [1, 0.5], 0.0, 1 * PS)
    with pytest.raises(ValueError):
        measure.sign_errors([1 * PS, 2 * PS], [1, 0], math.nan, 1 * PS)
    with pytest.raises(ValueError):
        measure.sign_errors([1 * PS, 2 * PS], [1, 0], 0.0, -1 * PS)


@pytest.mark.parametrize("sign", [1, -1], ids=["from_early", "from_late"])
def test_crossing_time_interpolates(sign):
    times = 20 * NS + 8 * NS * np.arange(6)
    offsets = 9 * PS + sign * np.array([-48.0, -30.0, -12.0, -3.0, 6.0, -1.0]) * PS
    # 3 ps short of the balance at 44 ns, 6 ps past it at 52 ns
    assert measure.crossing_time(times, offsets, 9 * PS) == pytest.approx(20 * NS + 26.6667 * NS, rel=1e-5)


def test_crossing_time_on_a_sample_and_at_start():
    times = 8 * NS * np.arange(4)
    assert measure.crossing_time(times, np.array([-4.0, -2.0, 0.0, 3.0]) * PS, 0.0) == 16 * NS
    assert measure.crossing_time(times, np.array([0.0, -2.0, 0.0, 3.0]) * PS, 0.0) == 0.0


def test_crossing_time_refuses_bad_input():
    times = 8 * NS * np.arange(4)
    with pytest.raises(ValueError):
        measure.crossing_time(times, np.array([-4.0, -3.0, -2.0, -1.0]) * PS, 0.0)
    with pytest.raises(ValueError):
        measure.crossing_time(times[:3], np.array([-4.0, -3.0, -2.0, 1.0]) * PS, 0.0)
    with pytest.raises(ValueError):
        measure.crossing_time(times[::-1], np.array([-4.0, -3.0, -2.0, 1.0]) * PS, 0.0)
    with pytest.raises(ValueError):
        measure.crossing_time(times, np.array([-4.0, math.nan, -2.0, 1.0]) * PS, 0.0)

# band composition

Y_BASE = 4.2e9**-2
LSB = 0.006 * Y_BASE
FINE = 0.016 * Y_BASE


def band_model(excess=(0, 0, 0, 0, 0, 0), fine=FINE):
    """Per-bit weights and a frequency function from known capacitances."""
    weights = [LSB * (2**k + excess[k] / 0.006) for k in range(6)]

    def frequency(coarse, code):
        y = Y_BASE + sum(w for k, w in enumerate(weights) if coarse >> k & 1) + code / 127 * fine
        return y**-0.5

    return weights, frequency


def required_points(frequency, every=False):
    codes = [(0, 0), (63, 127)] + [(2**k - 1, 127) for k in range(6)] + [(2**k, 0) for k in range(6)]
    if every:
        codes = [(c, f) for c in range(64) for f in (0, 127)]
    return {code: frequency(*code) for code in codes}


def exact_overlaps(frequency):
    share = []
    for n in range(63):
        smaller = min(frequency(n, 0) - frequency(n, 127), frequency(n + 1, 0) - frequency(n + 1, 127))
        share.append(100 * (frequency(n + 1, 0) - frequency(n, 127)) / smaller)
    return np.array(share)


def test_compose_recovers_bits_and_worst_carry():
    weights, frequency = band_model(excess=(0, 0, 0, 0, 0, 0.003))
    result = measure.compose_bands(required_points(frequency))

    assert result["bits"]["y_base"] == pytest.approx(Y_BASE, rel=1e-9)
    assert result["bits"]["F"] == pytest.approx(FINE, rel=1e-9)
    assert result["bits"]["w"] == pytest.approx(weights, rel=1e-9)
    assert result["residual_pct"] < 1e-9
    assert result["f_high_hz"] == 4.2e9
    assert result["f_low_hz"] == frequency(63, 127)
    assert len(result["freq"]) == 128
    assert result["freq"][(45, 127)] == pytest.approx(frequency(45, 127), rel=1e-12)

    expected = exact_overlaps(frequency)
    assert result["worst_transition"] == 31 == int(np.argmin(expected))
    assert result["overlap_pct"] == pytest.approx(expected[31], rel=1e-9)
    assert result["overlap_pct"] == pytest.approx(43.996, abs=0.001)


def test_compose_reports_gap_as_negative():
    _, frequency = band_model(excess=(0, 0, 0, 0, 0, 0.012))
    result = measure.compose_bands(required_points(frequency))
    assert result["worst_transition"] == 31
    assert result["overlap_pct"] == pytest.approx(-12.640, abs=0.001)


def carry_dips(first, second, reverse):
    """Full sweep with the measured top of codes 8 and 16 lowered by the given shares of the fine range."""
    _, frequency = band_model()
    points = required_points(frequency, every=True)
    for code, share in (((8, 0), first), ((16, 0), second)):
        points[code] -= share * (frequency(code[0], 0) - frequency(code[0], 127))
    if reverse:
        points = dict(reversed(list(points.items())))
    return points


@pytest.mark.parametrize("reverse", [False, True], ids=["ascending", "descending"])
@pytest.mark.parametrize("first, second, worst", [(0.3, 0.1, 7), (0.1, 0.3, 15)])
def test_compose_picks_worst_carry_in_either_order(first, second, worst, reverse):
    points = carry_dips(first, second, reverse)
    result = measure.compose_bands(points)
    freq = result["freq"]
    smaller = min(freq[(worst, 0)] - freq[(worst, 127)], freq[(worst + 1, 0)] - freq[(worst + 1, 127)])
    direct = 100 * (points[(worst + 1, 0)] - points[(worst, 127)]) / smaller

    assert result["worst_transition"] == worst
    assert result["overlap_pct"] == pytest.approx(direct, rel=1e-12)
    assert result["overlap_pct"] == pytest.approx(62.70 - 100 * max(first, second), abs=1.0)

    # the sweep takes both fine ranges from the measured points as well
    smaller = min(points[(worst, 0)] - points[(worst, 127)], points[(worst + 1, 0)] - points[(worst + 1, 127)])
    swept = measure.sweep_overlap(points)
    assert swept["worst_transition"] == worst
    assert swept["overlap_pct"] == pytest.approx(100 * (points[(worst + 1, 0)] - points[(worst, 127)]) / smaller, rel=1e-12)


def test_sweep_overlap_refuses_missing_code():
    _, frequency = band_model()
    points = required_points(frequency, every=True)
    del points[(40, 127)]
    with pytest.raises(ValueError):
        measure.sweep_overlap(points)


def damaged(change):
    _, frequency = band_model()
    points = required_points(frequency)
    change(points)
    return points


@pytest.mark.parametrize(
    "change",
    [
        lambda p: p.pop((8, 0)),
        lambda p: p.update({(16, 0): math.nan}),
        lambda p: p.update({(1, 0): 0.0}),
        lambda p: p.update({(3, 127): -4e9}),
        lambda p: p.update({(32, 0): math.inf}),
        lambda p: p.update({(64, 0): 3.6e9}),
        lambda p: p.update({(1.5, 0): 4.1e9}),
        lambda p: p.update({(4, 0): p[(0, 0)] * 1.01}),
        lambda p: p.update({(0, 127): p[(0, 0)] * 1.004}),
    ],
    ids=["missing", "nan", "zero", "negative", "infinite", "coarse_range", "not_integer",
         "coarse_reversed", "fine_reversed"],
)
def test_compose_refuses_bad_points(change):
    with pytest.raises(ValueError):
        measure.compose_bands(damaged(change))


# command line

def test_command_line_frequency(capsys):
    square = str(CASES / "measure_square.txt")
    assert measure.main([square, "--level", "0.6", "--minimum", "5"]) == 0
    assert float(capsys.readouterr().out.split("=")[1]) == pytest.approx(5e9, rel=1e-9)
    assert measure.main([square, "--level", "0.6", "--pair", "2", "--minimum", "3"]) == 0
    assert float(capsys.readouterr().out.split("=")[1]) == pytest.approx(2.5e9, rel=1e-9)


@pytest.mark.parametrize(
    "name, options",
    [
        ("measure_garbled.txt", ["--minimum", "5"]),
        ("measure_ragged.txt", ["--minimum", "5"]),
        ("measure_absent.txt", ["--minimum", "5"]),
        ("measure_square.txt", ["--pair", "3", "--minimum", "5"]),
        ("measure_square.txt", []),
    ],
    ids=["garbled", "ragged", "absent", "no_pair", "too_few_crossings"],
)
def test_command_line_fails(name, options, capsys):
    assert measure.main([str(CASES / name), "--level", "0.6"] + options) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and captured.err.startswith("measure:")


def test_command_line_exit_status():
    run = subprocess.run(
        [sys.executable, str(SCRIPT), str(CASES / "measure_garbled.txt"), "--level", "0.6"],
        capture_output=True, text=True, timeout=60,
    )
    assert run.returncode != 0
    assert "measure_garbled.txt:13" in run.stderr
