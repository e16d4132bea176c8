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


# where each decision acts

def stepped_sine(steps, stop, dt=5 * PS):
    """A tank sine sampled every dt whose frequency changes at known times: steps is a list of
    (time, frequency), the first at time 0."""
    t = np.arange(0, stop, dt)
    times = np.array([s for s, _ in steps])
    frequency = np.array([f for _, f in steps])[np.searchsorted(times, t, side="right") - 1]
    cycles = np.concatenate(([0.0], np.cumsum(frequency[:-1] * dt))) + 0.137
    return t, 0.6 * np.sin(2 * np.pi * cycles)


def test_window_frequencies_follow_the_steps():
    # 4.0 GHz, 3.9995 GHz from 8.6 ns, 4.0015 GHz from 16.5 ns: each window after a start
    steps = [(0.0, 4.0e9), (8.6 * NS, 3.9995e9), (16.5 * NS, 4.0015e9)]
    t, v = stepped_sine(steps, 30 * NS)
    crossings = measure.cubic_crossings(t, v)
    found = measure.window_frequencies(crossings, [0.0, 8 * NS, 16 * NS], 1 * NS, 4 * NS)
    assert found == pytest.approx([4.0e9, 3.9995e9, 4.0015e9], abs=2e3)
    # a window that straddles a step reads between its two frequencies
    mixed = measure.window_frequencies(crossings, [6 * NS], 1 * NS, 4 * NS)[0]
    assert 3.9995e9 + 1e5 < mixed < 4.0e9 - 1e5


def test_cubic_crossings_at_a_level():
    t = np.arange(0, 3 * NS, 5 * PS)
    v = 0.2 + 0.5 * np.sin(2 * np.pi * 4e9 * t)
    found = measure.cubic_crossings(t, v, 0.2)
    assert np.diff(found) == pytest.approx(0.25 * NS, abs=1e-16)
    assert found[0] == pytest.approx(0.25 * NS, abs=1e-16)


@pytest.mark.parametrize("change", ["missing_cycle", "extra_crossing", "short", "backwards", "empty"])
def test_window_frequencies_refuse_garbled_windows(change):
    crossings = np.arange(80) / 4e9 + 1 * PS
    starts, begin, stop = [0.0, 8 * NS], 1 * NS, 4 * NS
    if change == "missing_cycle":
        crossings = np.delete(crossings, 45)
    elif change == "extra_crossing":
        crossings = np.sort(np.append(crossings, 9.61 * NS))
    elif change == "short":
        begin, stop = 1 * NS, 1.5 * NS
    elif change == "backwards":
        begin, stop = 4 * NS, 1 * NS
    else:
        crossings = np.array([])
    with pytest.raises(ValueError):
        measure.window_frequencies(crossings, starts, begin, stop)


def test_reversal_moves_in_the_commanded_direction():
    # early (1) commands a lower frequency, late (0) a higher one
    frequencies = np.array([4000.0, 3999.5, 3999.4, 4000.6, 4000.5, 3999.7]) * 1e6
    decisions = [1, 1, 1, 0, 0, 1]
    reversals, moves = measure.reversal_moves(frequencies, decisions)
    assert list(reversals) == [3, 5]
    assert moves == pytest.approx([1.2e6, 0.8e6])
    # a proportional path that pulls the wrong way gives negative moves
    _, wrong = measure.reversal_moves(frequencies[::-1].copy(), decisions)
    assert wrong[0] < 0
    # the same steps with the decisions the other way round are moves against the command
    _, swapped = measure.reversal_moves(frequencies, [0, 0, 0, 1, 1, 0])
    assert swapped == pytest.approx([-1.2e6, -0.8e6])
    # no reversal, no moves
    reversals, moves = measure.reversal_moves(frequencies, [1] * 6)
    assert reversals.size == 0 and moves.size == 0


def test_side_margins_known_answer():
    target = 4000e6
    frequencies = np.array([3999.5, 3999.9, 4000.45, 4000.1]) * 1e6
    margins = measure.side_margins(frequencies, [1, 1, 0, 0], target)
    assert margins == pytest.approx([0.5e6, 0.1e6, 0.45e6, 0.1e6])
    # a window on the wrong side has a negative margin
    assert measure.side_margins(frequencies, [0, 1, 1, 0], target) == pytest.approx(
        [-0.5e6, 0.1e6, -0.45e6, 0.1e6])


@pytest.mark.parametrize(
    "frequencies, decisions, target",
    [
        ([4e9, 4e9], [1], 4e9),
        ([4e9, math.nan], [1, 0], 4e9),
        ([4e9, 4e9], [1, 2], 4e9),
        ([4e9, -4e9], [1, 0], 4e9),
        ([4e9, 4e9], [1, 0], 0.0),
    ],
    ids=["too_few_decisions", "nan", "not_binary", "negative", "no_target"],
)
def test_side_margins_and_reversals_refuse_bad_input(frequencies, decisions, target):
    with pytest.raises(ValueError):
        measure.side_margins(frequencies, decisions, target)
    if target > 0:
        with pytest.raises(ValueError):
            measure.reversal_moves(frequencies, decisions)


def test_code_latency_is_the_least_squares_delay_of_the_code_changes():
    ref = np.array([10.0, 18.0, 26.0]) * NS
    none = np.array([])
    # edge 0: bit 0 on after 100 ps, a step of 1; edge 1: bit 3 off after 400 ps and bit 4
    # on after 300 ps, a step of 8 whose phase is that of 8 codes after (16 300 - 8 400) / 8 ps
    rises = [ref[:1] + 100 * PS, none, none, none, ref[1:2] + 300 * PS]
    falls = [none, none, none, ref[1:2] + 400 * PS, none]
    latency, count = measure.code_latency([ref] * 5, rises, falls, 2 * NS)
    assert count == 2
    assert latency == pytest.approx((1 * 100 + 64 * 200) / (1 + 64) * PS)
    # the same bits the other way round give the same latency
    assert measure.code_latency([ref] * 5, falls, rises, 2 * NS)[0] == pytest.approx(latency)
    # crossings of one slow edge count once, at their mean, in the last one's direction
    rises = [ref[:1] + np.array([380, 420]) * PS]
    falls = [ref[:1] + np.array([400]) * PS]
    assert measure.code_latency([ref], rises, falls, 2 * NS) == (pytest.approx(400 * PS), 1)
    # each bit from its own cause, each a change of its own: weighed by the square of its step
    causes = [ref[:1], ref[1:2] + 250 * PS]
    rises = [ref[:1] + 100 * PS, ref[1:2] + 450 * PS]
    found = measure.code_latency(causes, rises, [none, none], 2 * NS)
    assert found == (pytest.approx((1 * 100 + 4 * 200) / 5 * PS), 2)


@pytest.mark.parametrize("change", ["before_any_cause", "beyond_reach", "nothing_moved", "bits"])
def test_code_latency_refuses_bad_input(change):
    ref = np.array([10.0, 18.0]) * NS
    none = np.array([])
    causes, rises, falls = [ref, ref], [ref + 100 * PS, none], [none, none]
    if change == "before_any_cause":
        rises[0] = np.array([9.0, 10.1]) * NS
    elif change == "beyond_reach":
        rises[0] = ref + 2.5 * NS
    elif change == "nothing_moved":
        rises[0] = none
    else:
        causes = [ref]
    with pytest.raises(ValueError):
        measure.code_latency(causes, rises, falls, 2 * NS)


def test_move_agreement_finds_the_worst_cycle_in_either_order():
    measured = np.array([-6.0, -5.0, -3.8, -2.9, -2.6]) * PS
    simulated = np.array([-6.0, -4.9, -3.9, -2.6, -2.2, -1.0]) * PS
    found = measure.move_agreement(measured, simulated)
    assert found["transistor"] == pytest.approx(np.array([1.0, 1.2, 0.9, 0.3]) * PS)
    assert found["model"] == pytest.approx(np.array([1.1, 1.0, 1.3, 0.4]) * PS)
    assert found["worst_cycle"] == 2
    assert found["worst"] == pytest.approx(-0.4 * PS)
    swapped = measure.move_agreement(simulated[:5], np.append(measured, 0.0))
    assert swapped["worst_cycle"] == 2
    assert swapped["worst"] == pytest.approx(0.4 * PS)


def test_move_agreement_refuses_a_short_or_garbled_model_run():
    measured = np.array([-6.0, -5.0, -3.8]) * PS
    with pytest.raises(ValueError):
        measure.move_agreement(measured, measured[:2])
    with pytest.raises(ValueError):
        measure.move_agreement(measured, np.array([-6.0, math.nan, -3.8]) * PS)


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
