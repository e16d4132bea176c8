import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "postdiv.sp"

PS = 1e-12
NS = 1e-9
EDGE = 10 * PS


def control():
    text = DECK.read_text()
    start = text.index(".control")
    end = text.index(".endc") + len(".endc")
    return text[start:end]


def square(phases, start=0.0):
    """PWL points of a +-0.2 V square wave whose phases have the given lengths."""
    points = [(0.0, 0.2)]
    level = 0.2
    t = start
    for phase in phases:
        t += phase
        points.append((t - EDGE / 2, level))
        level = -level
        points.append((t + EDGE / 2, level))
    return " ".join(f"{time:.6e} {value:g}" for time, value in points)


def fill(segments):
    """Phases from (end time, phase length) segments, each filled up to its end time."""
    phases = []
    t = 0.0
    for end, length in segments:
        while t + length <= end + 1 * PS:
            phases.append(length)
            t += length
    return phases


def build(short, taken, stop=50.6 * NS, back_to_back=True):
    """Main case with one planted short phase, back-to-back case, then the four pulses."""
    segments = [(7 * NS, 125 * PS), (10 * NS, 500 * PS), (14 * NS, 125 * PS), (17 * NS, 500 * PS),
                (21 * NS, 125 * PS), (24 * NS, 500 * PS), (29 * NS, 125 * PS)]
    if back_to_back:
        segments += [(30 * NS, 250 * PS), (30.5 * NS, 500 * PS)]
    segments += [(35 * NS, 125 * PS)]
    for index, is_taken in enumerate(taken):
        middle = (35 + 4 * index) * NS
        if is_taken:
            segments += [(middle + 1 * NS, 250 * PS)]
        segments += [(middle + 4 * NS, 125 * PS)]
    segments += [(stop, 125 * PS)]
    phases = fill(segments)
    at = phases.index(125 * PS, 90)
    phases[at] = short
    phases[at + 1] = 250 * PS - short
    total = 0.0
    kept = []
    for phase in phases:
        total += phase
        if total > stop:
            break
        kept.append(phase)
    return kept


def run(tmp_path, mux, out):
    deck = tmp_path / "synthetic.sp"
    deck.write_text(
        "synthetic postdiv outputs\n"
        "vdut vdut 0 1.2\n"
        "rdut vdut 0 240\n"
        f"vmp out_p 0 pwl({square(mux)})\n"
        "vmn out_n 0 0\n"
        f"vop clk_out_p 0 pwl({square(out)})\n"
        "von clk_out_n 0 0\n"
        + control() + "\n.end\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path,
                            capture_output=True, text=True, timeout=300)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, result.stdout


def test_known_phases_and_pulses(tmp_path):
    taken = [True, False, True, False]
    others = [False, True, False, True]
    figures, log = run(tmp_path, build(113 * PS, taken),
                       build(117 * PS, others, back_to_back=False))
    assert figures["min_phase_ps"] == pytest.approx(113, abs=0.5), log
    assert figures["min_phase_out_ps"] == pytest.approx(117, abs=0.5), log
    assert figures["b2b_div2_reached"] == 1
    assert figures["b2b_div4_reached"] == 1
    assert figures["b2b_min_phase_ps"] == pytest.approx(125, abs=0.5)
    assert figures["select_pulse_taken_min_ns"] == pytest.approx(1.0)
    assert figures["select_pulse_dropped_max_ns"] == pytest.approx(0.9)


def test_pulse_figures_other_order(tmp_path):
    taken = [False, True, False, True]
    figures, log = run(tmp_path, build(124 * PS, taken), build(121 * PS, taken))
    assert figures["min_phase_ps"] == pytest.approx(124, abs=0.5), log
    assert figures["min_phase_out_ps"] == pytest.approx(121, abs=0.5), log
    assert figures["select_pulse_taken_min_ns"] == pytest.approx(0.8)
    assert figures["select_pulse_dropped_max_ns"] == pytest.approx(1.2)


def test_stopped_output_prints_no_late_figures(tmp_path):
    taken = [True, True, True, True]
    phases = build(120 * PS, taken, stop=36 * NS)
    figures, log = run(tmp_path, phases, phases)
    assert figures["min_phase_ps"] == pytest.approx(120, abs=0.5), log
    for name in ("b2b_min_phase_ps", "b2b_div2_reached", "b2b_div4_reached",
                 "pulse_min_phase_ps", "select_pulse_taken_min_ns", "select_pulse_dropped_max_ns"):
        assert name not in figures


def test_missing_switch_prints_no_min_phase(tmp_path):
    phases = fill([(50.6 * NS, 125 * PS)])
    figures, log = run(tmp_path, phases, phases)
    assert "min_phase_ps" not in figures
    assert "min_phase_out_ps" not in figures
    assert "expected 6 ratio switches" in log
