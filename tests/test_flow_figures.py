import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"

spec = importlib.util.spec_from_file_location("figures", ROOT / "flow" / "figures.py")
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)


def case(name):
    return (CASES / name).read_text()


def test_slacks_of_one_corner():
    assert figures.read_slacks(case("sta_met_excerpt.txt")) == (0.412, 0.183)
    assert figures.read_slacks(case("sta_setup_missed_excerpt.txt")) == (-0.785, 0.351)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_over_corners_in_either_order(order):
    logs = {"slow": case("sta_setup_missed_excerpt.txt"), "fast": case("sta_hold_missed_excerpt.txt")}
    reports = {corner: logs[corner] for corner in order}
    assert figures.worst_slacks(reports) == (-0.785, -0.042)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_negative_setup_slack_wins_over_a_met_corner(order):
    logs = {"slow": case("sta_setup_missed_excerpt.txt"), "fast": case("sta_met_excerpt.txt")}
    reports = {corner: logs[corner] for corner in order}
    assert figures.worst_slacks(reports) == (-0.785, 0.183)


@pytest.mark.parametrize("name", ["sta_no_hold_excerpt.txt", "sta_garbled_excerpt.txt"])
def test_incomplete_or_garbled_timing_report_raises(name):
    with pytest.raises(figures.ReportError):
        figures.read_slacks(case(name))


def test_no_corner_raises():
    with pytest.raises(figures.ReportError):
        figures.worst_slacks({})


def test_route_violations_after_the_last_iteration():
    assert figures.read_route_violations(case("route_clean_excerpt.txt")) == 0
    assert figures.read_route_violations(case("route_left_excerpt.txt")) == 3


@pytest.mark.parametrize("name", ["route_unfinished_excerpt.txt", "route_no_count_excerpt.txt", "sta_met_excerpt.txt"])
def test_unfinished_or_missing_route_count_raises(name):
    with pytest.raises(figures.ReportError):
        figures.read_route_violations(case(name))


def test_area():
    assert figures.read_area(case("sta_met_excerpt.txt")) == 70696.0
    with pytest.raises(figures.ReportError):
        figures.read_area(case("route_clean_excerpt.txt"))


def test_main_prints_figures(capsys):
    status = figures.main([
        "--sta", f"slow={CASES / 'sta_setup_missed_excerpt.txt'}",
        "--sta", f"fast={CASES / 'sta_hold_missed_excerpt.txt'}",
        "--route", str(CASES / "route_left_excerpt.txt"),
    ])
    assert status == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = -0.785",
        "hold_slack_ns = -0.042",
        "route_violations = 3",
        "area_um2 = 70696.0",
    ]


def test_main_fails_on_a_missing_report(capsys, tmp_path):
    status = figures.main([
        "--sta", f"slow={CASES / 'sta_met_excerpt.txt'}",
        "--sta", f"fast={tmp_path / 'absent.log'}",
        "--route", str(CASES / "route_clean_excerpt.txt"),
    ])
    assert status == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "absent.log" in captured.err
