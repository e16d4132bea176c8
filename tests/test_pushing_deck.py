import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "pushing.sp"

VDD = 1.2
NO_TANK = "pushing: a tank crossing was not found, no figure"
NOT_HELD = "pushing: prop did not hold its low state, no figure"
NO_TRACE = ("pushing: the chain was not traced at one supply, for want of an fb rise after 7 ns "
            "or a crossing before it, no chain figure")
WRAPPED = "pushing: a stage of the chain moved by more than half its input period, no chain figure"


def control():
    text = DECK.read_text()
    start = text.index(".control")
    end = text.index(".endc") + len(".endc")
    return text[start:end]


def synthetic(mhz_per_v=-40.0, stage_ps=(60.0, 80.0, 300.0), ps_per_mv=(0.0, 0.0, 1.0),
              fb_only_above=None, tank=True, prop=0.0):
    """Tank, div2, clk2g and fb waves of a 4 GHz oscillator whose frequency and stage delays
    move linearly with the supply. Each stage's edge follows the edge before it by its delay:
    div2 rises after a falling tank crossing, clk2g after a rising div2 crossing, and fb
    after every 16th clk2g rise."""
    delays = []
    total = "0"
    for delay, slope in zip(stage_ps, ps_per_mv):
        total += f" + {delay * 1e-12:.6e} + {slope * 1e-9:.6e} * (v(vdd) - {VDD})"
        delays.append(f"({total})")
    phase = "({f} * (time - {d}))"
    f = f"(4e9 + {mhz_per_v * 1e6:.6e} * (v(vdd) - {VDD}))"
    tank_level = "0.4" if tank else "0"
    fb_gate = "" if fb_only_above is None else f"(v(vdd) > {fb_only_above}) * "
    return "\n".join([
        "synthetic pushing waveforms",
        "vsupply supply 0 1.2",
        "vstep vdd supply 0",
        f"btp tank_p 0 v={tank_level} * sin(2 * pi * {phase.format(f=f, d=0)})",
        f"btn tank_n 0 v=-{tank_level} * sin(2 * pi * {phase.format(f=f, d=0)})",
        f"bdp div2_p 0 v=0.2 * sin(pi * ({phase.format(f=f, d=delays[0])} - 0.5))",
        f"bdn div2_n 0 v=-0.2 * sin(pi * ({phase.format(f=f, d=delays[0])} - 0.5))",
        f"bck clk2g 0 v=v(vdd) / 2 * (1 + sin(pi * ({phase.format(f=f, d=delays[1])} - 0.5)))",
        f"bfb fb 0 v={fb_gate}v(vdd) / 2 * (1 + sin(2 * pi * ({phase.format(f=f, d=delays[2])} - 0.5) / 32))",
        f"vprop prop 0 {prop}",
        control(),
        ".end",
    ]) + "\n"


def run(tmp_path, **waves):
    deck = tmp_path / "synthetic.sp"
    deck.write_text(synthetic(**waves))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path,
                            capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    assert "pushing:" in log or "mhz_per_v" in log, log
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, log


@pytest.mark.parametrize("mhz_per_v, ps_per_mv", [(-40.0, 1.0), (25.0, -0.5)])
def test_known_answer_both_signs(tmp_path, mhz_per_v, ps_per_mv):
    figures, log = run(tmp_path, mhz_per_v=mhz_per_v, ps_per_mv=(0.0, 0.0, ps_per_mv))
    assert figures["mhz_per_v"] == pytest.approx(abs(mhz_per_v), rel=0.02), log
    assert figures["mhz_per_v_signed"] == pytest.approx(mhz_per_v, rel=0.02), log
    assert figures["chain_ps_per_mv"] == pytest.approx(ps_per_mv, abs=0.02), log


@pytest.mark.parametrize("ps_per_mv", [(0.5, 0.0, 0.0), (0.0, 0.8, 0.0), (0.2, -0.4, 0.6)])
def test_every_stage_counts(tmp_path, ps_per_mv):
    figures, log = run(tmp_path, ps_per_mv=ps_per_mv)
    assert figures["chain_ps_per_mv"] == pytest.approx(sum(ps_per_mv), abs=0.02), log


def test_chain_longer_than_a_tank_period(tmp_path):
    figures, log = run(tmp_path, stage_ps=(200.0, 400.0, 450.0), ps_per_mv=(0.3, 0.3, 0.3))
    assert figures["chain_ps_per_mv"] == pytest.approx(0.9, abs=0.02), log
    delays = re.search(r"chain delay (\S+) ps at the low supply and (\S+) ps", log)
    assert delays, log
    assert float(delays.group(1)) == pytest.approx(1050 - 3 * 18, abs=1), log
    assert float(delays.group(2)) == pytest.approx(1050 + 3 * 18, abs=1), log


def test_wrapped_stage_gives_no_chain_figure(tmp_path):
    # the tank to div2 delay passes 250 ps, the tank period, between the runs
    figures, log = run(tmp_path, stage_ps=(250.0, 80.0, 300.0), ps_per_mv=(20 / 120, 0.0, 0.0))
    assert "chain_ps_per_mv" not in figures, log
    assert WRAPPED in log, log
    assert "mhz_per_v" in figures, log


@pytest.mark.parametrize("above", [1.2, 1.3])
def test_stopped_chain_keeps_frequency_figures(tmp_path, above):
    figures, log = run(tmp_path, fb_only_above=above)
    assert "chain_ps_per_mv" not in figures, log
    assert NO_TRACE in log, log
    assert figures["mhz_per_v"] == pytest.approx(40.0, rel=0.02), log


def test_no_tank_gives_no_figure(tmp_path):
    figures, log = run(tmp_path, tank=False)
    assert not figures, log
    assert NO_TANK in log, log


def test_prop_not_held_gives_no_figure(tmp_path):
    figures, log = run(tmp_path, prop=0.9)
    assert not figures, log
    assert NOT_HELD in log, log
