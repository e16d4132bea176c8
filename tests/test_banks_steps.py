import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import banks  # noqa: E402


def points(low, high, coarse=32):
    return {(coarse, 0, 0): (low, 0.5, 1.0), (coarse, 0, 1): (high, 0.5, 1.0)}


def test_prop_step_is_low_minus_high_in_khz():
    assert banks.prop_step_khz(points(4.001e9, 4.0e9), 32) == pytest.approx(1000.0)


def test_prop_step_keeps_its_sign_when_the_varactor_pulls_the_wrong_way():
    assert banks.prop_step_khz(points(4.0e9, 4.001e9), 32) == pytest.approx(-1000.0)


def test_prop_step_reads_the_coarse_code_asked_for():
    both = points(4.001e9, 4.0e9, 32) | points(3.602e9, 3.6e9, 63)
    assert banks.prop_step_khz(both, 63) == pytest.approx(2000.0)
    assert banks.prop_step_khz(both, 32) == pytest.approx(1000.0)


def test_prop_step_without_its_high_run_fails():
    with pytest.raises(ValueError):
        banks.prop_step_khz({(32, 0, 0): (4.0e9, 0.5, 1.0)}, 32)


def test_typical_runs_the_steps_at_every_sample():
    for seed in ("", "1", "2", "8"):
        assert banks.signoff_runs("tt", seed) is banks.RUNS


def test_other_corners_run_the_steps_at_their_first_sample_alone():
    assert banks.signoff_runs("ss", "1") is banks.RUNS
    assert banks.signoff_runs("ff", "") is banks.RUNS
    assert banks.signoff_runs("ff", "2") is banks.STRESS_RUNS
    assert banks.signoff_runs("ss", "8") is banks.STRESS_RUNS


def test_reduced_runs_keep_the_band_and_the_stress_point():
    assert set(banks.BAND) < set(banks.STRESS_RUNS)
    assert (0, 0, 1) in banks.STRESS_RUNS
    assert not set(banks.STEPS) - {(0, 0, 1)} & set(banks.STRESS_RUNS)


@pytest.mark.parametrize("process, seed", [("", "1"), ("nokit", "1"), ("ss", "x"), ("ss", "-1")])
def test_garbled_corner_or_seed_fails(process, seed):
    with pytest.raises(SystemExit):
        banks.signoff_runs(process, seed)


def band(stress_top=1.5):
    """Band points of a plain oscillator: 12 MHz a coarse code, 250 kHz a fine code."""
    found = {}
    for coarse, fine, prop in banks.BAND:
        f = 4.3e9 - 12e6 * coarse - 250e3 * fine
        found[(coarse, fine, prop)] = (f, 0.6 - 0.001 * coarse, 1.4)
    found[(0, 0, 1)] = (4.3e9 - 1e6, 0.6, stress_top)
    return found


def test_figures_without_the_steps_still_take_the_stress_point():
    out = banks.figures(band(1.55), (-4e-3, 2e-3))
    assert out["vgs_peak_v"] == pytest.approx(1.55)
    assert out["amp_v"] == pytest.approx(0.6 - 0.063)
    assert "fine_step_khz" not in out and "prop_step_khz" not in out


def test_figures_with_the_steps_give_them():
    found = band()
    for coarse, fine, prop in banks.STEPS:
        found[(coarse, fine, prop)] = (4.3e9 - 12e6 * coarse - 250e3 * fine - 1e6 * prop, 0.6, 1.4)
    out = banks.figures(found, (-4e-3, 2e-3))
    assert out["fine_step_khz"] == pytest.approx(250.0)
    assert out["prop_step_khz"] == pytest.approx(1000.0)


def run_window(tmp_path, window, tank):
    """The window's measures on a tank given as two sources, in ngspice."""
    import subprocess
    lines = ["banks window on a known tank", *tank, ".control", *banks.window_lines(window),
             "print freq amp", ".endc", ".end"]
    (tmp_path / "w.sp").write_text("\n".join(lines) + "\n")
    out = subprocess.run(["ngspice", "-b", "w.sp"], cwd=tmp_path, capture_output=True, text=True)
    found = dict(line.replace(" ", "").split("=") for line in out.stdout.splitlines()
                 if line.replace(" ", "").startswith(("freq=", "amp=")))
    return float(found["freq"]), float(found["amp"])


# 3.7 GHz, 0.55 V a side, tank_p offset to 0.6 V: the swing is read on tank_p alone
TANK = ["vp tank_p 0 sin(0.6 0.55 3.7e9)", "vn tank_n 0 sin(0.6 -0.55 3.7e9)"]


@pytest.mark.parametrize("window", [banks.LONG, banks.SHORT])
def test_window_reads_a_known_tank(tmp_path, window):
    freq, amp = run_window(tmp_path, window, TANK)
    assert freq == pytest.approx(3.7e9, rel=2e-5)
    assert amp == pytest.approx(0.55, rel=1e-3)


def test_window_skips_the_cycles_before_its_settling_time(tmp_path):
    # 3.0 GHz up to 2 ns, then 3.7 GHz: a window that started at 0 would read between
    phase = "(time < 2n ? 3e9 * time : 6 + 3.7e9 * (time - 2n))"
    tank = [f"bp tank_p 0 v=0.6 + 0.55 * sin(2 * pi * {phase})",
            f"bn tank_n 0 v=0.6 - 0.55 * sin(2 * pi * {phase})"]
    for window in (banks.LONG, banks.SHORT):
        freq, _ = run_window(tmp_path, window, tank)
        assert freq == pytest.approx(3.7e9, rel=2e-5)


def test_short_window_is_shorter_and_long_window_keeps_the_steps_runs():
    assert banks.SHORT["stop"] < banks.LONG["stop"]
    long_deck = "\n".join(banks.window_lines(banks.LONG))
    short_deck = "\n".join(banks.window_lines(banks.SHORT))
    assert "tran 5p 1.2e-08" in long_deck and "rise=25 from=4e-09" in long_deck
    assert "tran 5p 8e-09" in short_deck and "rise=17 from=3e-09" in short_deck


@pytest.mark.parametrize("window", [{"settle": 5e-9, "stop": 8e-9, "stress": 4e-9, "cycles": 16},
                                    {"settle": 3e-9, "stop": 8e-9, "stress": 5e-9, "cycles": 4},
                                    {"settle": 3e-9, "stop": 8e-9, "stress": 5e-9}])
def test_garbled_window_fails(window):
    with pytest.raises((ValueError, KeyError)):
        banks.window_lines(window)
