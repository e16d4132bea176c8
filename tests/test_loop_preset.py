"""Tests of the preset search and the matched reference of the ten-cycle form."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402

def test_reference_is_half_way_between_the_prop_states():
    period, middle = loop.matched_reference(3.9995e9, True, 1e6)
    assert middle == pytest.approx(4.0e9)
    assert period == pytest.approx(8e-9)
    period, middle = loop.matched_reference(4.0005e9, False, 1e6)
    assert middle == pytest.approx(4.0e9)
    assert period == pytest.approx(8e-9)


def test_reference_follows_the_oscillator():
    slow, _ = loop.matched_reference(3.99e9, False, 1e6)
    fast, _ = loop.matched_reference(4.01e9, False, 1e6)
    assert slow == pytest.approx(32 / 3.9895e9)
    assert fast == pytest.approx(32 / 4.0095e9)


@pytest.mark.parametrize("f_dco, step", [(float("nan"), 1e6), (0.0, 1e6), (-4e9, 1e6), (4e9, 0.0)])
def test_garbled_frequency_fails(f_dco, step):
    with pytest.raises(RuntimeError):
        loop.matched_reference(f_dco, True, step)


def test_reference_period_reaches_the_deck(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header with the standard cells: sg13g2_stdcell\n")
    text = loop.deck(header, tmp_path / "cells.spice", 1.2, 29, 64, 50e-9, 11, 50e-9, 140e-9,
                     "t", period=8.01e-9)
    source = next(line for line in text.splitlines() if line.startswith("vref "))
    assert source.split()[-2] == f"{8.01e-9:.6e}"


def runs(frequencies):
    """A stand-in for the open-loop run: the frequency at each code pair, prop low."""
    seen = []

    def run(run_dir, header, netlist, vdd, coarse, fine, preload, name):
        seen.append((coarse, fine))
        return {"f_dco": frequencies(coarse, fine), "prop_high": False, "first_fb": 40.1e-9,
                "buffer_delay": 0.17e-9, "probe": 66.1e-9, "edges": 3, "cpu": 1.0}
    return run, seen


def test_fit_codes_take_one_run(monkeypatch):
    run, seen = runs(lambda coarse, fine: 4.0045e9 - 250e3 * (fine - 60))
    monkeypatch.setattr(loop, "preset_run", run)
    preset = loop.find_preset(Path("."), None, None, 1.2, "tt", (18, 60), None)
    assert seen == [(18, 60)]
    assert preset["offset"] == pytest.approx(4.0e6)
    assert preset["period"] == pytest.approx(32 / 4.004e9)
    assert (preset["coarse"], preset["fine"]) == (18, 60)


def test_codes_far_off_move_by_the_measurement(monkeypatch):
    run, seen = runs(lambda coarse, fine: 4.011e9 - 250e3 * (fine - 60))
    monkeypatch.setattr(loop, "preset_run", run)
    preset = loop.find_preset(Path("."), None, None, 1.2, "tt", (18, 60), None)
    assert seen == [(18, 60), (18, 102)]
    assert preset["offset"] == pytest.approx(0.0, abs=1.0)
    assert preset["fine"] == 102


def test_fine_out_of_reach_moves_the_coarse_code(monkeypatch):
    run, seen = runs(lambda coarse, fine: 4.0005e9 - 12e6 * (coarse - 20) - 250e3 * (fine - 64))
    monkeypatch.setattr(loop, "preset_run", run)
    preset = loop.find_preset(Path("."), None, None, 1.2, "tt", (18, 60), None)
    assert seen[0] == (18, 60)
    assert seen[1][1] == 64 and seen[1][0] > 18
    assert abs(preset["offset"]) <= loop.TEN_REACH
    assert abs(preset["fine"] - 64) <= loop.PRESET_FINE_REACH


def test_no_preset_within_reach_fails(monkeypatch):
    run, _ = runs(lambda coarse, fine: 4.5e9)
    monkeypatch.setattr(loop, "preset_run", run)
    with pytest.raises(RuntimeError, match="no preset"):
        loop.find_preset(Path("."), None, None, 1.2, "tt", (18, 60), None)
