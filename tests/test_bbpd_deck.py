import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "blocks" / "bbpd_saff.sp"
DETECTOR = ROOT / "tests" / "cases" / "bbpd_ideal_detector.sp"

PS = 1e-12
# the failure words of scripts/ngrun.py
FAILURE = re.compile(r"\berror\b|fatal|no such|could not|timestep too small", re.IGNORECASE)


def control():
    text = DECK.read_text()
    start = text.index(".control")
    end = text.index(".endc") + len(".endc")
    return text[start:end]


def reference_source():
    """The deck's source parameters and its reference expression, continuation lines and all."""
    lines = DECK.read_text().splitlines()
    kept = [line for line in lines if line.startswith(".param")]
    start = next(index for index, line in enumerate(lines) if line.startswith("bref "))
    kept.append(lines[start])
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        kept.append(line)
    return kept


def synthetic(after_early, after_late, high_ps=40.0, low_ps=40.0, wrong_beyond=1.0,
              fb_lag=1 * PS):
    """The deck's control section on an ideal detector whose thresholds after an early and a
    late decision are given in seconds. Its decision lands high_ps or low_ps plus 8 ps times
    ln(1 ps over the distance from the threshold) after the clock, and q follows 30 ps later.
    Decisions farther than wrong_beyond seconds from their threshold take the wrong sign, and
    fb crosses mid-rail fb_lag after its crossing with fb_b."""
    return "\n".join([
        "ideal detector on the bbpd_saff bench's control section",
        ".param vdd=1.2",
        *reference_source(),
        f".param after_early={after_early} after_late={after_late}",
        f".param high_ps={high_ps} low_ps={low_ps} wrong_beyond={wrong_beyond}",
        f".param fb_lag={fb_lag}",
        f".include {DETECTOR}",
        "vsupply vdd 0 {vdd}",
        "vdetector vdd_saff 0 {vdd}",
        "vlink ref_src ref 0",
        "xsaff ref fb fb_b q q_b vdd_saff 0 ideal_detector",
        control(),
        ".end",
    ]) + "\n"


def run(tmp_path, **detector):
    deck = tmp_path / "synthetic.sp"
    deck.write_text(synthetic(**detector))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path,
                            capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, log


def latch_ps(base_ps, distance_ps):
    return base_ps + 8.0 * math.log(1.0 / distance_ps)


# thresholds on odd multiples of 0.125 ps, where the bisection ends exactly
@pytest.mark.parametrize("after_early, after_late, high_ps, low_ps",
                         [(-1.125 * PS, -5.375 * PS, 40.0, 55.0),
                          (-5.375 * PS, -1.125 * PS, 55.0, 40.0)])
def test_known_detector(tmp_path, after_early, after_late, high_ps, low_ps):
    figures, log = run(tmp_path, after_early=after_early, after_late=after_late,
                       high_ps=high_ps, low_ps=low_ps)
    assert not FAILURE.search(log), log
    assert figures["sign_threshold_after_early_ps"] == pytest.approx(after_early / PS, abs=0.01)
    assert figures["sign_threshold_after_late_ps"] == pytest.approx(after_late / PS, abs=0.01)
    assert figures["sign_errors"] == 0
    assert figures["offset_ps"] == pytest.approx(-3.25, abs=0.01)
    assert figures["offset_fb_ps"] == pytest.approx(-2.25, abs=0.1)
    assert figures["hysteresis_ps"] == pytest.approx(4.25, abs=0.01)
    assert figures["resolve_ps"] == pytest.approx(max(high_ps, low_ps) + 30.0, abs=0.2)
    assert figures["tau_ps"] == pytest.approx(8.0, abs=0.1)
    assert figures["clk_to_q_early_ps"] == pytest.approx(latch_ps(high_ps, 50.0) + 30.0, abs=0.2)
    assert figures["clk_to_q_late_ps"] == pytest.approx(latch_ps(low_ps, 50.0) + 30.0, abs=0.2)


def test_wrong_decisions_are_counted(tmp_path):
    # Every decision beyond 30 ps is wrong, so both decisions at 50 ps and the first one at
    # the other four. The resolution check then finds q without an edge and the run fails.
    figures, log = run(tmp_path, after_early=-2.125 * PS, after_late=-4.375 * PS,
                       wrong_beyond=30 * PS)
    assert figures["sign_errors"] == 8
    assert FAILURE.search(log)


def test_fb_at_mid_rail_before_the_crossing(tmp_path):
    figures, log = run(tmp_path, after_early=-2.125 * PS, after_late=-2.125 * PS,
                       fb_lag=-1.5 * PS)
    assert not FAILURE.search(log), log
    assert figures["offset_fb_ps"] == pytest.approx(-3.625, abs=0.1)
    assert figures["sign_errors"] == 0


def test_threshold_out_of_range_fails(tmp_path):
    figures, log = run(tmp_path, after_early=-20 * PS, after_late=-20 * PS)
    assert "error: bbpd_saff threshold outside the search range" in log
