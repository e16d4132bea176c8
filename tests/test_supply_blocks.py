"""Tests of the supply-share decks and their measurement (benches/supply_blocks.py)."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))

import supply_blocks  # noqa: E402


def instances(text):
    """Instance name to its words, continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            joined.append(line)
    return {words[0]: words for words in (l.split() for l in joined)}


def test_one_supply_raised_at_a_time():
    levels = supply_blocks.supplies(1.2, ("div2",))
    assert levels["div2"] == pytest.approx(1.23)
    assert all(v == 1.2 for d, v in levels.items() if d != "div2")
    assert all(v == pytest.approx(1.23) for v in supply_blocks.supplies(1.2, ("all",)).values())
    with pytest.raises(ValueError):
        supply_blocks.supplies(1.2, ("dco",))


def test_each_block_on_its_own_supply(tmp_path):
    text = supply_blocks.deck(tmp_path / "h", tmp_path / "c", 1.2,
                              supply_blocks.supplies(1.2, ("tspc",)))
    found = instances(text)
    supply_of = {"xcore": "vdd_banks", "xfeed": "vdd_feed", "xbias": "vdd_bias",
                 "xbuffb": "vdd_fb_buffer", "xbufout": "vdd_out_buffer", "xdiv2": "vdd_div2",
                 "xc2c": "vdd_c2c", "xdiv16": "vdd_tspc", "xretime": "vdd_prop_driver",
                 "xrefcopy": "vdd_ref_buffer", "xbfine6": "vdd_code_buffers",
                 "xsaff": "vdd_rest", "xpost": "vdd_rest"}
    for name, supply in supply_of.items():
        assert supply in found[name], name
    assert found["vd_tspc"][3] == "1.23" and found["vd_div2"][3] == "1.2"

    # the feed coil joins the pair's sources to its own supply, the core's pin to the banks'
    assert found["xfeed"][1:3] == ["vdd_feed", "cs"]
    assert found["xcore"][found["xcore"].index("cs")] == "cs"


def test_bias_lines_shifted_in_series(tmp_path):
    text = supply_blocks.deck(tmp_path / "h", tmp_path / "c", 1.2, supply_blocks.supplies(1.2),
                              {"vvar": 0.0021})
    found = instances(text)
    assert found["vs_vvar"][1:4] == ["vvar", "vvar_b", "0.0021"]
    assert found["vs_vbp"][3] == "0"
    assert found["xbias"][1:5] == ["en", "vbn_b", "vbp_b", "vb_b"]


def test_codes_reach_the_buffers(tmp_path):
    text = supply_blocks.deck(tmp_path / "h", tmp_path / "c", 1.2, supply_blocks.supplies(1.2),
                              coarse=20, fine=70)
    found = instances(text)
    assert found["xbcoarse2"][2] == "vdd_code_buffers" and found["xbcoarse0"][2] == "vss"
    assert found["xbfine1"][2] == "vdd_code_buffers" and found["xbfine0"][2] == "vss"


def synthetic(f_tank=4.0e9, stages=(60e-12, 185e-12, 225e-12), ref_delay=160e-12, dt=1e-12,
              vdd=1.2):
    """A tank at f_tank, div2 and clk2g at half of it, fb every 16 clk2g periods, each stage
    the given delay after the one before, and reference edges delayed by ref_delay."""
    t = np.arange(0, supply_blocks.STOP, dt)
    tank = 0.5 * np.sin(2 * np.pi * f_tank * t)
    falls = (np.arange(1, int(supply_blocks.STOP * f_tank)) - 0.5) / f_tank
    div_rises = falls[::2] + stages[0]
    clk_rises = div_rises + stages[1]
    fb_rises = clk_rises[::16] + stages[2]

    def square(rises, period, swing=vdd):
        level = np.zeros_like(t)
        for r in rises:
            level += np.clip((t - r) / 10e-12 + 0.5, 0, 1) - np.clip((t - r - period / 2) / 10e-12 + 0.5, 0, 1)
        return level * swing

    div2 = square(div_rises, 2 / f_tank, 0.4) - 0.2
    ref_in_edges = supply_blocks.REF_FIRST + supply_blocks.REF_PERIOD * np.arange(2)
    wave = {"t": t, "tank_p": tank / 2, "tank_n": -tank / 2, "div2_p": div2 / 2, "div2_n": -div2 / 2,
            "clk2g": square(clk_rises, 2 / f_tank), "fb": square(fb_rises, 16 * 2 / f_tank),
            "prop": np.full_like(t, 0.9), "ref_in": square(ref_in_edges, supply_blocks.REF_PERIOD),
            "ref": square(ref_in_edges + ref_delay, supply_blocks.REF_PERIOD)}
    for line, value in zip(supply_blocks.BIAS_LINES, (0.34, 0.9, 0.679, 0.68)):
        wave[line] = np.full_like(t, value)
    return wave


def test_known_answer_run():
    result = supply_blocks.measure_run(synthetic(), 1.2)
    assert result["f_tank"] == pytest.approx(4.0e9, rel=1e-5)
    assert np.allclose(result["stages"], (60e-12, 185e-12, 225e-12), atol=0.2e-12)
    assert result["ref_delay"] == pytest.approx(160e-12, abs=0.2e-12)
    assert result["lines"]["vvar"] == pytest.approx(0.9)
    assert result["fb_edges"] >= 1


def test_shares_with_signs():
    runs = {"nominal": supply_blocks.measure_run(synthetic(), 1.2),
            "feed": supply_blocks.measure_run(synthetic(f_tank=3.9988e9), 1.2),
            "tspc": supply_blocks.measure_run(synthetic(stages=(60e-12, 185e-12, 213e-12)), 1.2),
            "ref_buffer": supply_blocks.measure_run(synthetic(ref_delay=155e-12), 1.2)}
    table = supply_blocks.shares(runs)
    assert table["feed"]["mhz_per_v"] == pytest.approx(-40.0, abs=0.3)
    assert table["feed"]["chain_ps_per_mv"] == pytest.approx(0.0, abs=0.01)
    assert table["tspc"]["chain_ps_per_mv"] == pytest.approx(-0.4, abs=0.01)
    assert table["tspc"]["stages_ps"][2] == pytest.approx(-12, abs=0.2)
    assert table["tspc"]["mhz_per_v"] == pytest.approx(0.0, abs=0.3)
    assert table["ref_buffer"]["ref_ps_per_mv"] == pytest.approx(-1 / 6, abs=0.01)
    # a later reference edge moves the feedback edge earlier against it
    assert table["ref_buffer"]["edge_ps_per_mv"] == pytest.approx(1 / 6, abs=0.01)


def test_wrapped_stage_fails():
    runs = {"nominal": supply_blocks.measure_run(synthetic(), 1.2),
            "c2c": supply_blocks.measure_run(synthetic(stages=(60e-12, 185e-12 + 300e-12, 225e-12)), 1.2)}
    with pytest.raises(ValueError, match="half its input period"):
        supply_blocks.shares(runs)


def test_no_nominal_run_fails():
    with pytest.raises(ValueError):
        supply_blocks.shares({"feed": supply_blocks.measure_run(synthetic(), 1.2)})


def test_line_shifts():
    nominal = supply_blocks.measure_run(synthetic(), 1.2)
    raised = dict(nominal, lines=dict(nominal["lines"], vbp=0.352))
    assert supply_blocks.line_shifts(nominal, raised)["vbp"] == pytest.approx(0.012)
    assert supply_blocks.line_shifts(nominal, raised)["vvar"] == 0


def test_stopped_chain_fails():
    wave = synthetic()
    wave["fb"] = np.zeros_like(wave["t"])
    with pytest.raises(ValueError, match="no feedback edge"):
        supply_blocks.measure_run(wave, 1.2)


@pytest.mark.parametrize("text", ["", "1 2 3\n" * 200, "x y\n"])
def test_garbled_wave_fails(tmp_path, text):
    path = tmp_path / "w.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        supply_blocks.read_wave(path)


def test_missing_wave_fails(tmp_path):
    with pytest.raises(ValueError):
        supply_blocks.read_wave(tmp_path / "none.txt")


def test_split_shifts():
    moved = {"vbp": 0.0253, "vvar": 0.0172, "vb": 0.0007, "vbn": 0.0008}
    assert supply_blocks.split_shifts({"vbp": 1.0}, moved) == {"vbp": pytest.approx(0.03)}
    assert supply_blocks.split_shifts({"vbp": "tracking"}, moved)["vbp"] == pytest.approx(-0.0047)
    assert supply_blocks.split_shifts({"vb": "move", "vbn": "move"}, moved) == {"vb": 0.0007, "vbn": 0.0008}
    stepped, kinds = supply_blocks.SPLITS["pair"]
    assert stepped == ("feed",) and kinds == {"vbp": 1.0}


def test_every_row_runs_once():
    plain = [r for r in supply_blocks.ROWS if r in supply_blocks.DOMAINS]
    assert sorted(plain + list(supply_blocks.SPLITS) + ["all"]) == sorted(supply_blocks.ROWS)
    assert "bias" not in supply_blocks.SUMMED and "all" not in supply_blocks.SUMMED
