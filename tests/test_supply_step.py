"""Tests of the supply-step deck and of its edge-log measurement (benches/supply_step.py)."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
import supply_step  # noqa: E402

CASES = ROOT / "tests" / "cases" / "supply_step"
PRESET = {"period": 8.0004e-9, "first_fb": 40.3e-9, "buffer_delay": 62e-12, "coarse": 20,
          "fine": 70}


def header(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text("* header with the standard cells: sg13g2_stdcell\n")
    return path


def pwl(text, name):
    line = next(l for l in text.splitlines() if l.startswith(name + " "))
    values = [float(v) for v in line[line.index("pwl(") + 4:line.rindex(")")].split()]
    return np.array(values[0::2]), np.array(values[1::2])


# deck

def test_plain_deck_keeps_a_dc_supply(tmp_path):
    text = loop.deck(header(tmp_path), tmp_path / "c.sp", 1.2, 29, 64, 50e-9, 1, None, 51e-9, "t")
    assert "vsup supply 0 1.2\n" in text


def test_step_deck_steps_the_supply_between_the_locked_and_the_stepped_edges(tmp_path):
    text, timing = supply_step.step_deck(header(tmp_path), tmp_path / "c.sp", 1.2, PRESET, -3e-12,
                                         step_v=0.03, lock_cycles=8, step_cycles=32)
    times, volts = pwl(text, "vsup")
    assert volts[0] == volts[1] == 1.2 and volts[-1] == pytest.approx(1.23)
    assert times[2] - times[1] == pytest.approx(1e-9)
    last_locked = timing["ref_first"] + 7 * PRESET["period"]
    assert last_locked < times[1] and times[2] < last_locked + PRESET["period"] - 0.5e-9

    # reference placed behind fb edge 0 by the balance point, one edge a cycle and one more
    assert timing["ref_first"] == pytest.approx(40.3e-9 + 3e-12 - 62e-12)
    ref = next(l for l in text.splitlines() if l.startswith("vref "))
    assert ref.split()[-1] == "41)" and f"{PRESET['period']:.6e}" in ref
    assert timing["stop"] > timing["ref_first"] + 40 * PRESET["period"]

    # tracking gear from the preset codes, the supply saved
    assert "vstart start_a 0 0\n" in text and "vtrack track_a 0 pwl(" in text
    assert "xtc0 coarse0 vdd 0 sg13g2_tielo" in text and "xtc2 coarse2 vdd 0 sg13g2_tiehi" in text
    assert "vp1 p1_a 0 1.2" in text and "vp0 p0_a 0 0" in text
    assert text.splitlines()[[l.startswith("save ") for l in text.splitlines()].index(True)].endswith("v(vdd)")


def test_step_down(tmp_path):
    text, _ = supply_step.step_deck(header(tmp_path), tmp_path / "c.sp", 1.2, PRESET, 0.0,
                                    step_v=-0.03)
    _, volts = pwl(text, "vsup")
    assert volts[-1] == pytest.approx(1.17)


def test_step_timing_refuses_too_few_cycles_and_a_late_edge():
    with pytest.raises(ValueError):
        supply_step.step_timing(PRESET, 0.0, lock_cycles=3)
    with pytest.raises(ValueError):
        supply_step.step_timing(PRESET, 0.0, step_cycles=2)
    with pytest.raises(ValueError):
        supply_step.step_timing(PRESET, 0.0, edge=4e-9)


def test_supply_source_refuses_bad_points():
    assert loop.supply_source(1.2) == "1.2"
    assert loop.supply_source(1.2, [(0, 1.2), (1e-9, 1.23)]) == "pwl(0.000000e+00 1.2 1.000000e-09 1.23)"
    for points in ([(1e-9, 1.2)], [(0, 1.2), (0, 1.23)], [(0, 1.2), (1e-9, -1)]):
        with pytest.raises(ValueError):
            loop.supply_source(1.2, points)


# edge log from waveforms

def synthetic_wave(offsets_ps, period=8e-9, vdd=1.2, step_at=None, dt=2e-12):
    """Square ref and fb edges with the given offsets, a 4 GHz tank, code lines at fine 70."""
    n = len(offsets_ps)
    t = np.arange(0, 40e-9 + (n + 1) * period, dt)
    ref_edges = 40e-9 + period * np.arange(n)
    fb_edges = ref_edges + np.array(offsets_ps) * 1e-12

    def square(edges):
        level = np.zeros_like(t)
        for e in edges:
            level += np.clip((t - e) / 20e-12 + 0.5, 0, 1) - np.clip((t - e - period / 2) / 20e-12 + 0.5, 0, 1)
        return level * vdd

    wave = {"t": t, "ref": square(ref_edges), "fb": square(fb_edges)}
    decisions = (np.array(offsets_ps[:-1]) < 0).astype(int)
    early = np.zeros_like(t)
    for k, e in enumerate(ref_edges[:-1]):
        early[(t >= e + period / 2) & (t < e + 1.5 * period)] = decisions[k] * vdd
    wave["early"] = early
    wave["prop"] = early * 0.75
    for b in range(7):
        wave[f"fine{b}"] = np.full_like(t, vdd * ((70 >> b) & 1))
    wave["vdd"] = np.where(t < (step_at or 1.0), 1.1975, 1.2275)
    wave["tank_p"] = 0.5 * np.sin(2 * np.pi * 4.0e9 * t)
    wave["tank_n"] = -wave["tank_p"]
    return wave, ref_edges, decisions


def test_edge_log_from_waveforms(tmp_path):
    offsets = [-3, 5, -2, 4, 1, -1, 20, 25, 30, 33, 30, 0]
    wave, ref, decisions = synthetic_wave(offsets, step_at=40e-9 + 5.5 * 8e-9)
    table = supply_step.edge_log(wave, 1.2, len(offsets) - 1, 8e-9)
    assert np.allclose((table[:, 2] - table[:, 1]) * 1e12, offsets[:-1], atol=0.05)
    assert np.allclose(table[:, 1], ref[:-1], atol=1e-13)
    assert list(table[:, 3]) == list(decisions)
    assert set(table[:, 4]) == {70}
    assert set(table[:, 6]) == {1}
    assert table[5, 7] == pytest.approx(1.1975) and table[6, 7] == pytest.approx(1.2275)
    assert np.allclose(table[:, 8], 4.0e9, rtol=1e-4)

    path = tmp_path / "steps.txt"
    supply_step.write_log(path, table, 6, 8e-9, 0.03, 0.0)
    figures = supply_step.measure_log(supply_step.read_log(path))
    assert figures["lock_point"] * 1e12 == pytest.approx(0.5, abs=0.05)
    assert figures["jump"] * 1e12 == pytest.approx(19.5, abs=0.1)
    assert figures["worst"] * 1e12 == pytest.approx(32.5, abs=0.1)


# known-answer edge logs

@pytest.mark.parametrize("name, jump, worst, worst_cycle, back, longest", [
    ("up_back", 18, 24, 5, 14, 11),
    ("down_back", -17, -22, 3, 10, 6),
    ("up_drift", 17, 45, 16, -1, 16),
    ("up_late", 18, 22, 3, -1, 14),
])
def test_known_answer_logs(name, jump, worst, worst_cycle, back, longest):
    figures = supply_step.measure_log(supply_step.read_log(CASES / f"{name}.txt"))
    assert figures["lock_point"] * 1e12 == pytest.approx(2.0)
    assert figures["jump"] * 1e12 == pytest.approx(jump)
    assert figures["worst"] * 1e12 == pytest.approx(worst)
    assert figures["worst_cycle"] == worst_cycle
    assert figures["back_cycle"] == back
    assert figures["left_window"] == 1
    assert figures["longest_run"] == longest


def test_fine_codes_and_decisions():
    figures = supply_step.measure_log(supply_step.read_log(CASES / "up_back.txt"))
    assert (figures["fine_before"], figures["fine_last"], figures["fine_low"], figures["fine_high"]) == (64, 62, 62, 64)
    assert (figures["early_after"], figures["late_after"]) == (6, 14)
    assert figures["count_errors"] == 0


def test_missed_feedback_edge_counts():
    log = supply_step.read_log(CASES / "up_back.txt")
    log["fb_edges"][12] = 0
    assert supply_step.measure_log(log)["count_errors"] == 1


def test_edge_that_never_leaves_the_window_is_back_at_once():
    log = supply_step.read_log(CASES / "up_back.txt")
    step = int(log["step_cycle"])
    log["fb_s"][step:] = log["ref_s"][step:] + 5e-12
    figures = supply_step.measure_log(log)
    assert figures["back_cycle"] == 1 and figures["left_window"] == 0


def garble(tmp_path, edit):
    lines = (CASES / "up_back.txt").read_text().splitlines()
    lines = edit(lines)
    path = tmp_path / "garbled.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def replace_field(row, column, value):
    def edit(lines):
        data = [k for k, l in enumerate(lines) if not l.startswith("#")]
        words = lines[data[row]].split()
        words[column] = value
        lines[data[row]] = " ".join(words)
        return lines
    return edit


@pytest.mark.parametrize("edit", [
    lambda lines: [l for l in lines if not l.startswith("# step_cycle")],
    lambda lines: [l for l in lines if not l.startswith("# period_s")],
    lambda lines: lines[:6],
    lambda lines: lines[:-1] + [lines[-1] + " 7"],
    lambda lines: lines[:10] + lines[11:],
    lambda lines: [l.replace("# step_cycle = 8", "# step_cycle = 18") for l in lines],
    lambda lines: [l.replace("# step_v = 0.03", "# step_v = 0.06") for l in lines],
    replace_field(3, 1, "x"),
    replace_field(3, 3, "2"),
    replace_field(3, 4, "128"),
    replace_field(3, 6, "5"),
    replace_field(3, 2, "4.50e-08"),
    replace_field(3, 8, "nan"),
])
def test_garbled_log_fails(tmp_path, edit):
    with pytest.raises(supply_step.LogError):
        supply_step.read_log(garble(tmp_path, edit))


def test_missing_log_fails(tmp_path):
    with pytest.raises(supply_step.LogError):
        supply_step.read_log(tmp_path / "none.txt")


# lock flag through the lock detector

def test_lock_held_through_alternating_decisions(tmp_path):
    flags = supply_step.lock_replay([1, 0] * 20, [1] * 40, tmp_path)
    assert flags.shape == (64, 40) and flags.all()


def test_run_within_twice_the_limit_holds_lock(tmp_path):
    decisions = [1, 0] * 4 + [0] * 24 + [1, 0] * 8
    assert supply_step.lock_replay(decisions, [1] * len(decisions), tmp_path).all()


def test_long_run_of_equal_decisions_drops_lock_at_each_window_end(tmp_path):
    decisions = [1, 0] * 4 + [0] * 40 + [1, 0] * 8
    flags = supply_step.lock_replay(decisions, [1] * len(decisions), tmp_path)
    assert flags[:, :43].all()
    fallen = [int(np.flatnonzero(row == 0)[0]) for row in flags if not row.all()]
    # The run of late decisions from cycle 7 reaches twice the run limit at cycle 40, and the
    # flag falls when the count of the window that holds it comes back.
    assert sorted(fallen) == list(range(43, 64))
    judged = supply_step.judge_lock(flags, 8)
    assert judged["lost"] == 1 and judged["before_step"] == 0
    assert (judged["first_drop"], judged["last_drop"], judged["phases_lost"]) == (36, 56, 21)


def test_missed_feedback_edge_drops_lock(tmp_path):
    # one edge missed stays within the count's tolerance, two do not
    counts = [1] * 40
    counts[12] = 0
    assert supply_step.lock_replay([1, 0] * 20, counts, tmp_path).all()
    counts[20] = 0
    flags = supply_step.lock_replay([1, 0] * 20, counts, tmp_path)
    assert not flags.all()
    assert supply_step.judge_lock(flags, 8)["lost"] == 1


def test_lock_replay_refuses_bad_input(tmp_path):
    with pytest.raises(ValueError):
        supply_step.lock_replay([1, 2], [1, 1], tmp_path)
    with pytest.raises(ValueError):
        supply_step.lock_replay([1, 0], [1], tmp_path)
