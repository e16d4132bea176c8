import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "retime.sp"

PS = 1e-12
NS = 1e-9
VDD = 1.2
VVAR = 0.9
NOT_RUNNING = "retime: the oscillator is not running, tank amplitude"
DELAYS = ("prop_rise_delay_ps", "prop_fall_delay_ps", "prop_delay_ps")


def control():
    text = DECK.read_text()
    start = text.index(".control")
    end = text.index(".endc") + len(".endc")
    return text[start:end]


def edges(start, toggles, high, width):
    """PWL points of a wave from level start that toggles between 0 and high at the given
    times, each a linear edge of the given width centred on its time."""
    level = start
    points = [(0.0, level)]
    for time in toggles:
        points.append((time - width / 2, level))
        level = high - level
        points.append((time + width / 2, level))
    return " ".join(f"{time:.6e} {value:g}" for time, value in points)


def synthetic(rise_ps=300.0, fall_ps=450.0, second_rise_ps=None, tank_v=0.4, prop="edges"):
    """Reference, prop and tank waves as the deck sees them. The reference falls at 5, 13, 21
    and 29 ns, and prop follows with the decisions 0, 1, 0, 1 from a high start, so it falls
    after 5 ns, rises after 13 ns, falls after 21 ns and rises after 29 ns."""
    if second_rise_ps is None:
        second_rise_ps = rise_ps
    ref_toggles = []
    for rising in (1, 9, 17, 25, 33):
        ref_toggles += [rising * NS, (rising + 4) * NS]
    ref_toggles = [time for time in ref_toggles if time < 35 * NS]
    prop_toggles = [5 * NS + fall_ps * PS, 13 * NS + rise_ps * PS, 21 * NS + fall_ps * PS,
                    29 * NS + second_rise_ps * PS]
    if prop == "edges":
        prop_source = f"vprop prop 0 pwl({edges(VVAR, prop_toggles, VVAR, 40 * PS)})"
    elif prop == "low":
        prop_source = "vprop prop 0 0"
    elif prop == "no fall":
        prop_source = f"vprop prop 0 pwl({edges(VVAR, prop_toggles[:2], VVAR, 40 * PS)})"
    else:
        raise ValueError(prop)
    return "\n".join([
        "synthetic retiming waveforms",
        f"vdd vdd 0 {VDD}",
        f"vvar vvar 0 {VVAR}",
        f"vref ref 0 pwl({edges(0.0, ref_toggles, VDD, 100 * PS)})",
        prop_source,
        f"btp tank_p 0 v=0.6 + {tank_v} * sin(2 * pi * 4e9 * time)",
        f"btn tank_n 0 v=0.6 - {tank_v} * sin(2 * pi * 4e9 * time)",
        control(),
        ".end",
    ]) + "\n"


def run(tmp_path, **waves):
    deck = tmp_path / "synthetic.sp"
    deck.write_text(synthetic(**waves))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path,
                            capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    assert "tank_amp_v" in log, log
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, log


@pytest.mark.parametrize("rise_ps, fall_ps", [(300.0, 450.0), (450.0, 300.0)])
def test_known_answer_both_orders(tmp_path, rise_ps, fall_ps):
    figures, log = run(tmp_path, rise_ps=rise_ps, fall_ps=fall_ps)
    assert figures["prop_rise_delay_ps"] == pytest.approx(rise_ps, abs=1), log
    assert figures["prop_fall_delay_ps"] == pytest.approx(fall_ps, abs=1), log
    assert figures["prop_delay_ps"] == pytest.approx(max(rise_ps, fall_ps), abs=1), log
    assert NOT_RUNNING not in log, log


def test_late_second_rise_sets_the_worst(tmp_path):
    figures, log = run(tmp_path, rise_ps=300.0, fall_ps=350.0, second_rise_ps=500.0)
    assert figures["prop_delay_ps"] == pytest.approx(500.0, abs=1), log


def test_small_running_tank_gives_figures(tmp_path):
    figures, log = run(tmp_path, tank_v=0.35)
    assert figures["tank_amp_v"] == pytest.approx(0.35, abs=0.01), log
    assert figures["prop_delay_ps"] == pytest.approx(450.0, abs=1), log
    assert NOT_RUNNING not in log, log


def test_dead_tank_gives_no_figure(tmp_path):
    figures, log = run(tmp_path, tank_v=0.2)
    assert figures["tank_amp_v"] == pytest.approx(0.2, abs=0.01), log
    assert not set(DELAYS) & set(figures), log
    assert NOT_RUNNING in log, log


# ngspice leaves a failed measure's vector undefined, so the figure's line is printed empty
@pytest.mark.parametrize("prop, withheld", [("low", DELAYS), ("no fall", DELAYS[1:])])
def test_missing_prop_crossing_gives_no_figure(tmp_path, prop, withheld):
    figures, log = run(tmp_path, prop=prop)
    assert not set(withheld) & set(figures), log
    assert "failed" in log, log
    if prop == "no fall":
        assert figures["prop_rise_delay_ps"] == pytest.approx(300.0, abs=1), log
    for name in withheld:
        assert re.search(rf"^{name} =\s*$", log, re.MULTILINE), log
