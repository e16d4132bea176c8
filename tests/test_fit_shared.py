"""The fit's parts shared between the benches of one signoff run at one corner."""
import sys
import threading
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import fit  # noqa: E402

HEADER = "* tt\n.temp 25\n.param vdd=1.2\n"
CELLS = "* The cells of bench {}\n.subckt a p n\nr1 p n 1k\n.ends\n"


def files(tmp_path, bench, header=HEADER, cells=CELLS):
    folder = tmp_path / bench
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(cells.format(bench))
    return folder / "header.spice", folder / "cells.spice"


def folder_of(tmp_path, monkeypatch, bench, corner="tt_1p20v_25c", vdd=1.2, **text):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "spec" / bench / corner))
    header, cells = files(tmp_path, bench, **text)
    return fit.shared_folder(header, cells, vdd, corner)


def test_no_sharing_outside_signoff(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    header, cells = files(tmp_path, "model")
    assert fit.shared_folder(header, cells, 1.2, "tt_1p20v_25c") is None
    calls = []
    assert fit.once(None, "dco", lambda: calls.append(1) or 7)[0] == 7
    assert fit.once(None, "dco", lambda: calls.append(1) or 7)[0] == 7
    assert len(calls) == 2


def test_benches_at_one_corner_share_a_folder_in_the_run(tmp_path, monkeypatch):
    model = folder_of(tmp_path, monkeypatch, "model")
    loop = folder_of(tmp_path, monkeypatch, "loop")
    assert model == loop
    assert model.parent == (tmp_path / "spec" / fit.SHARED).resolve()


@pytest.mark.parametrize("change", [
    {"corner": "ss_1p14v_125c"},
    {"vdd": 1.14},
    {"header": HEADER.replace("25", "125")},
    {"cells": CELLS.replace("1k", "2k")},
])
def test_any_other_input_gets_its_own_folder(tmp_path, monkeypatch, change):
    model = folder_of(tmp_path, monkeypatch, "model")
    assert folder_of(tmp_path, monkeypatch, "loop", **change) != model


def test_a_part_runs_once_and_names_the_run_that_ran_it(tmp_path, monkeypatch):
    shared = tmp_path / "shared"
    calls = []
    monkeypatch.setenv("SIGNOFF_DIR", "/run/model/tt")
    first = fit.once(shared, "dco", lambda: calls.append("model") or {"f0": 4.2e9})
    monkeypatch.setenv("SIGNOFF_DIR", "/run/loop/tt")
    second = fit.once(shared, "dco", lambda: calls.append("loop") or {"f0": 3.9e9})
    assert calls == ["model"]
    assert first == second == ({"f0": 4.2e9}, "/run/model/tt")
    # another part of the same fit is run apart
    assert fit.once(shared, "rest", lambda: 5) == (5, "/run/loop/tt")


def test_a_part_that_failed_is_run_again(tmp_path):
    shared = tmp_path / "shared"

    def broken():
        raise fit.FitError("calibration: fewer than two fb edges")

    with pytest.raises(fit.FitError):
        fit.once(shared, "rest", broken)
    assert fit.once(shared, "rest", lambda: 3)[0] == 3


def test_a_second_caller_waits_for_the_first(tmp_path):
    shared = tmp_path / "shared"
    calls, results = [], []

    def slow():
        calls.append("first")
        time.sleep(0.4)
        return 11

    first = threading.Thread(target=lambda: results.append(fit.once(shared, "dco", slow)[0]))
    first.start()
    time.sleep(0.1)
    results.append(fit.once(shared, "dco", lambda: calls.append("second") or 12)[0])
    first.join()
    assert calls == ["first"] and results == [11, 11]


def test_a_garbled_result_fails(tmp_path):
    shared = tmp_path / "shared"
    shared.mkdir()
    (shared / "dco.pickle").write_bytes(b"not a pickle")
    with pytest.raises(Exception):
        fit.once(shared, "dco", lambda: 1)


def test_a_part_from_another_run_is_written_down(tmp_path, monkeypatch):
    monkeypatch.setattr(fit, "taken", {})
    lines = []
    fit.note_source(tmp_path, "DCO", "/run/model/tt", log=lines.append)
    fit.note_source(tmp_path, "DCO", str(tmp_path), log=lines.append)
    assert lines == ["fit: DCO part taken from the run in /run/model/tt (same inputs)"]
    assert (tmp_path / "fit_source.txt").read_text() == lines[0] + "\n"
    assert fit.taken == {"DCO": "/run/model/tt"}


def test_the_bench_names_a_fit_cpu_that_was_spent_elsewhere(capsys, monkeypatch):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
    import model
    monkeypatch.setattr(fit, "taken", {})
    model.print_fit_cpu(fit, 306.0)
    assert capsys.readouterr().out == "fit_cpu_s = 306.0\n"
    monkeypatch.setattr(fit, "taken", {"DCO": "/run/model/tt"})
    model.print_fit_cpu(fit, 306.0)
    out = capsys.readouterr().out.splitlines()
    assert out[0] == "fit_cpu_s_with_shared_parts = 306.0"
    assert "/run/model/tt" in out[1]
