"""Tests of the ten-cycle checks of benches/loop.py on a synthetic loop."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402

PS = 1e-12
NS = 1e-9
VDD = 1.2
PERIOD = 8 * NS
PROP_STEP = 1e6
FIRST = 20 * NS
DIVIDER = 0.6 * NS
RETIME = 4.4 * NS
STEP = 5 * PS


def ramp(t, edges, high, width=20 * PS):
    """A level that steps to 1 at each of edges[0::2] and back at edges[1::2], times high,
    each ramp half-way at its edge."""
    level = np.zeros(t.size)
    for n, edge in enumerate(edges):
        level += (1 if n % 2 == 0 else -1) * np.clip((t - edge) / width + 0.5, 0, 1)
    return level * high


def synthetic_ten(start=-6 * PS, pull=-PROP_STEP, offset_hz=0.0, prop_start=1, fine=51,
                  latency=None):
    """A ten-cycle run of a bang-bang loop around an ideal tank at 32 times the reference.

    prop high moves the tank by pull from its frequency with prop low, and the reference
    is matched half-way, off by offset_hz. Decision k is the sign of the fb edge's offset at
    reference edge k and sets prop RETIME later. latency, where given, steps fine bit 0 that
    long after every reference edge.
    """
    stop = FIRST + 10 * PERIOD + 1 * NS
    t = np.arange(0, stop, STEP)
    target = 32 / PERIOD
    ref = FIRST + PERIOD * np.arange(11)
    prop = np.full(t.size, float(prop_start))
    decisions = []
    shift = None
    for k in range(11):
        frequency = target + offset_hz + pull * (prop - 0.5)
        cycles = np.concatenate(([0.0], np.cumsum(frequency[:-1] * STEP)))
        if shift is None:
            # the tank edge behind fb edge 0 on a whole multiple of 32 cycles
            shift = 32 * 4 - np.interp(ref[0] + start - DIVIDER, t, cycles)
        cycles += shift
        fb = np.interp(32 * (4 + k), cycles, t) + DIVIDER
        decisions.append(int(fb - ref[k] < 0))
        prop[t >= ref[k] + RETIME] = decisions[-1]
    fb = np.interp(32 * np.arange(1, 4 + 12), cycles, t) + DIVIDER
    fb = fb[fb < stop]
    turns = [ref[0] + RETIME] + [ref[k] + RETIME for k in range(1, 11)
                                 if decisions[k] != decisions[k - 1]]
    levels = [prop_start] + [decisions[0]] + [decisions[k] for k in range(1, 11)
                                              if decisions[k] != decisions[k - 1]]
    early = np.full(t.size, float(prop_start))
    for when, level in zip(turns, levels[1:]):
        early[t >= when] = level
    sine = np.sin(2 * np.pi * cycles)
    wave = {"t": t, "ref": ramp(t, np.ravel(np.column_stack([ref, ref + PERIOD / 2])), VDD),
            "fb": ramp(t, np.ravel(np.column_stack([fb, fb + PERIOD / 2])), VDD),
            "early": early * VDD, "prop": prop * 0.9, "tank_p": 0.6 + 0.3 * sine,
            "tank_n": 0.6 - 0.3 * sine, "isup": np.full(t.size, -0.03),
            "vvar": np.full(t.size, 0.9), "ref_in": np.zeros(t.size)}
    for n in range(7):
        bit = float(fine >> n & 1)
        wave[f"fine{n}"] = np.full(t.size, bit * VDD)
        wave[f"drive{n}"] = np.full(t.size, bit * 0.9)
    if latency is not None:
        # bit 0 from 0, turned over at every edge after the first
        wave["drive0"] = ramp(t, ref[1:] + latency, 0.9, width=100 * PS)
        wave["fine0"] = ramp(t, ref[1:] + loop.LOGIC_DELAY, VDD, width=40 * PS)
    return wave, decisions


def analysed(gear, **options):
    wave, decisions = synthetic_ten(**options)
    result = loop.analyse_ten(wave, VDD, 0.0, PROP_STEP, gear, options.get("prop_start", 1),
                              PERIOD)
    return result, decisions


def test_a_working_loop_passes_in_both_gears():
    for gear in ("acquisition", "tracking"):
        result, decisions = analysed(gear)
        assert result["count_errors"] == 0
        assert result["sign_errors"] == 0
        assert list(result["decisions"]) == decisions[:10]
        assert result["failures"] == []
    # from 6 ps early the edge moves 1 ps a cycle, so decisions 6 and 8 reverse
    assert list(result["reversals"]) == [6, 8]
    assert result["reversal_moves"] == pytest.approx([PROP_STEP] * 2, rel=1e-3)
    assert result["margins"] == pytest.approx([PROP_STEP / 2] * 9, rel=1e-3)


def test_each_window_reads_its_own_decision():
    result, decisions = analysed("tracking")
    target = 32 / PERIOD
    expected = [target + (0.5 - d) * PROP_STEP for d in [1] + decisions[:9]]
    assert result["acting"] == pytest.approx(expected, abs=2e3)


def test_a_dead_proportional_path_fails_the_tracking_gear():
    result, _ = analysed("tracking", pull=0.0)
    assert result["failures"]
    assert any("side of 32 times the reference" in f for f in result["failures"])
    assert np.max(result["margins"]) == pytest.approx(0.0, abs=2e3)


def test_a_proportional_path_of_the_wrong_sign_fails():
    result, _ = analysed("tracking", pull=PROP_STEP)
    assert any("side of 32 times the reference" in f for f in result["failures"])
    assert np.min(result["margins"]) == pytest.approx(-PROP_STEP / 2, abs=2e3)


def test_a_reversal_that_moves_too_little_fails():
    # a step of 0.4 of the prop step, less than the half the check asks
    result, _ = analysed("acquisition", pull=-0.4 * PROP_STEP, start=-2 * PS)
    assert result["reversals"].size
    assert any("less than 0.500 MHz" in f for f in result["failures"])


def test_an_offset_reference_fails_the_tracking_gear_alone():
    # 0.3 MHz leaves the early windows 0.2 MHz below, less than a quarter of the step
    tracking, _ = analysed("tracking", offset_hz=0.3e6)
    assert any("side of 32 times the reference" in f for f in tracking["failures"])
    acquisition, _ = analysed("acquisition", offset_hz=0.3e6)
    assert acquisition["failures"] == []


def test_a_reversal_from_the_start_state_is_judged():
    result, _ = analysed("tracking", prop_start=0, start=-3 * PS)
    assert result["reversals"][0] == 0
    assert result["reversal_moves"][0] == pytest.approx(PROP_STEP, rel=1e-3)


def test_latency_from_the_reference_edge_to_the_drive_node():
    wave, _ = synthetic_ten(latency=480 * PS)
    result = loop.analyse_ten(wave, VDD, 0.0, PROP_STEP, "acquisition", 1, PERIOD)
    latency, count = result["latency"]
    assert latency == pytest.approx(480 * PS, abs=1 * PS)
    assert count == 10
    unmoved, _ = synthetic_ten()
    assert loop.analyse_ten(unmoved, VDD, 0.0, PROP_STEP, "tracking", 1, PERIOD)["latency"] is None


def test_a_missing_tank_cycle_fails():
    wave, _ = synthetic_ten()
    t = wave["t"]
    gap = (t > FIRST + 9.0 * NS) & (t < FIRST + 9.3 * NS)
    wave["tank_p"] = np.where(gap, 0.9, wave["tank_p"])
    wave["tank_n"] = np.where(gap, 0.3, wave["tank_n"])
    result = loop.analyse_ten(wave, VDD, 0.0, PROP_STEP, "tracking", 1, PERIOD)
    assert result["count_errors"] > 0
    assert result["failures"]


def test_bad_inputs_fail():
    wave, _ = synthetic_ten()
    with pytest.raises(RuntimeError):
        loop.analyse_ten(wave, VDD, 0.0, float("nan"), "tracking", 1, PERIOD)
    short = {k: v[: v.size // 2] for k, v in wave.items()}
    with pytest.raises(RuntimeError):
        loop.analyse_ten(short, VDD, 0.0, PROP_STEP, "tracking", 1, PERIOD)
    del wave["vvar"]
    with pytest.raises(KeyError):
        loop.analyse_ten(wave, VDD, 0.0, PROP_STEP, "tracking", 1, PERIOD)
