import importlib.util
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "plots"

spec = importlib.util.spec_from_file_location("plots", ROOT / "scripts" / "plots.py")
plots = importlib.util.module_from_spec(spec)
sys.modules["plots"] = plots
spec.loader.exec_module(plots)

PS = 1e-12
NS = 1e-9


# readers

def test_core_source_tells_extracted_from_schematic():
    assert plots.core_source(CASES / "core_extracted.spice") == "extracted layout"
    assert plots.core_source(CASES / "core_schematic.spice") == "schematic"


def test_core_source_needs_exactly_one_core(tmp_path):
    with pytest.raises(plots.PlotError, match="2 subcircuits"):
        plots.core_source(CASES / "core_twice.spice")
    with pytest.raises(plots.PlotError, match="0 subcircuits"):
        plots.core_source(CASES / "tuning_dip.txt")
    with pytest.raises(plots.PlotError, match="cannot read"):
        plots.core_source(tmp_path / "cells.spice")


def test_tuning_table_reads_every_code():
    table = plots.read_tuning(CASES / "tuning_dip.txt")
    assert table.shape == (64, 3)
    assert table[20, 2] == pytest.approx(4.4e9 - 240e6 - 16e6)


def test_garbled_or_incomplete_tuning_table_fails(tmp_path):
    with pytest.raises(plots.PlotError, match=r"tuning_garbled.txt:32"):
        plots.read_tuning(CASES / "tuning_garbled.txt")
    with pytest.raises(plots.PlotError, match="0 to 63"):
        plots.read_tuning(CASES / "tuning_missing_code.txt")
    with pytest.raises(plots.PlotError, match="cannot read"):
        plots.read_tuning(tmp_path / "tuning.txt")


def test_cycles_give_balance_offsets_and_codes():
    cycles = plots.read_cycles(CASES / "cycles_acquisition.txt")
    assert cycles["balance"] == pytest.approx(-2 * PS)
    assert cycles["offsets"][0] == pytest.approx(-50 * PS)
    assert cycles["offsets"][-1] == pytest.approx(-14 * PS)
    assert list(cycles["fine"][:3]) == [64, 66, 68]


def test_cycles_without_balance_or_with_a_failed_cycle_fail():
    with pytest.raises(plots.PlotError, match="no balance point"):
        plots.read_cycles(CASES / "cycles_no_balance.txt")
    with pytest.raises(plots.PlotError, match=r"cycles_failed.txt:6"):
        plots.read_cycles(CASES / "cycles_failed.txt")


def test_model_offsets_and_a_short_file(tmp_path):
    offsets = plots.read_offsets(CASES / "offsets_model.txt")
    assert offsets.size == 11
    assert offsets[8] == pytest.approx(-26 * PS)
    short = tmp_path / "offsets.txt"
    short.write_text("0 -5e-11\n8e-9 -4.7e-11\n")
    with pytest.raises(plots.PlotError, match="2 rows"):
        plots.read_offsets(short)


# summaries

def test_band_summary_finds_the_edges_and_the_worst_transition():
    summary = plots.band_summary(plots.read_tuning(CASES / "tuning_dip.txt"))
    assert summary["high_hz"] == pytest.approx(4.4e9)
    assert summary["low_hz"] == pytest.approx(4.4e9 - 63 * 12e6 - 20e6)
    assert summary["overlap_pct"] == pytest.approx(25.0)
    assert summary["worst_transition"] == 20


def test_settling_summary_times_both_half_step_crossings():
    cycles = plots.read_cycles(CASES / "cycles_acquisition.txt")
    model = plots.read_offsets(CASES / "offsets_model.txt")
    compared = plots.settling_summary(cycles, model)
    assert compared["crossing_transistor"] == pytest.approx(48 * NS)
    assert compared["crossing_model"] == pytest.approx(64 * NS)
    assert compared["mismatch_pct"] == pytest.approx(100 / 3)

    # the other way round: the model is the faster one
    swapped = dict(cycles, offsets=model[:10])
    compared = plots.settling_summary(swapped, cycles["offsets"].tolist() + [0.0])
    assert compared["crossing_transistor"] == pytest.approx(64 * NS)
    assert compared["crossing_model"] == pytest.approx(48 * NS)
    assert compared["mismatch_pct"] == pytest.approx(25.0)


def test_settling_summary_fails_without_a_crossing():
    cycles = plots.read_cycles(CASES / "cycles_acquisition.txt")
    with pytest.raises(plots.PlotError, match="model does not correct"):
        plots.settling_summary(cycles, np.full(11, -50 * PS))


# whole runs

def loop_folder(root):
    folder = root / "tt_1p20v_25c"
    for sub in ("acquisition", "against_acquisition/settle_acquisition", "settle_acquisition"):
        (folder / sub).mkdir(parents=True)
    shutil.copy(CASES / "cycles_acquisition.txt", folder / "acquisition" / "cycles.txt")
    shutil.copy(CASES / "offsets_model.txt",
                folder / "against_acquisition" / "settle_acquisition" / "offsets.txt")
    shutil.copy(CASES / "offsets_model.txt", folder / "settle_acquisition" / "offsets.txt")
    shutil.copy(CASES / "core_extracted.spice", folder / "cells.spice")
    return folder


def sweep_folder(root):
    folder = root / "sweep"
    folder.mkdir()
    shutil.copy(CASES / "tuning_dip.txt", folder / "tuning.txt")
    shutil.copy(CASES / "core_extracted.spice", folder / "netlist.spice")
    return folder


def test_a_missing_loop_input_names_its_file(tmp_path):
    folder = loop_folder(tmp_path)
    (folder / "settle_acquisition" / "offsets.txt").unlink()
    with pytest.raises(plots.PlotError, match="settle_acquisition/offsets.txt"):
        plots.main(["--sweep", "tt_1p20v_25c", str(sweep_folder(tmp_path)), "--sweep-run", "a",
                    "--loop", str(folder), "--loop-run", "b", "--out", str(tmp_path)])


def test_both_plots_are_written(tmp_path):
    folder = loop_folder(tmp_path)
    plots.main(["--sweep", "tt_1p20v_25c", str(sweep_folder(tmp_path)), "--sweep-run", "a",
                "--loop", str(folder), "--loop-run", "b", "--out", str(tmp_path)])
    for name in ("tuning_curves.png", "lock_transient.png"):
        assert (tmp_path / name).read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
