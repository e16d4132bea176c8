import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402

COMPLETE = "in reset: 0 unknown output bits\nreset_unknown_outputs = {}\nreset test complete\n"


def test_count_read():
    assert logic.parse_reset_log(COMPLETE.format(0)) == 0
    assert logic.parse_reset_log(COMPLETE.format(12)) == 12


def test_missing_figure_fails():
    with pytest.raises(logic.BenchError):
        logic.parse_reset_log("in reset: 0 unknown output bits\nreset test complete\n")


def test_garbled_figure_fails():
    with pytest.raises(logic.BenchError):
        logic.parse_reset_log(COMPLETE.format("x"))


def test_unfinished_run_fails():
    with pytest.raises(logic.BenchError):
        logic.parse_reset_log("reset_unknown_outputs = 0\n")


def test_repeated_figure_fails():
    with pytest.raises(logic.BenchError):
        logic.parse_reset_log(COMPLETE.format(0) + "reset_unknown_outputs = 3\n")


# event logs of the model cases

STOP = CASES / "logic_events_stop.txt"


def test_stop_log_read():
    events = logic.read_events(STOP)
    assert events[0][0] == "start"
    assert logic.end_values(events)["coarse"] == 28


@pytest.mark.parametrize("name", ["logic_events_garbled.txt", "logic_events_unfinished.txt"])
def test_bad_log_fails(name):
    with pytest.raises(logic.BenchError):
        logic.read_events(CASES / name)


def test_missing_log_fails(tmp_path):
    with pytest.raises(OSError):
        logic.read_events(tmp_path / "events.txt")


def test_loss_periods_known_answer():
    # first missing edge at 4.00808 us, flag and freeze 28 ns later
    flag, freeze = logic.loss_periods(logic.read_events(STOP))
    assert flag == pytest.approx(3.5, abs=1e-6)
    assert freeze == pytest.approx(3.5, abs=1e-6)


def test_loss_periods_flag_missing():
    events = [e for e in logic.read_events(STOP) if e[0] != "ref_lost"]
    flag, freeze = logic.loss_periods(events)
    assert flag is None
    assert freeze == pytest.approx(3.5, abs=1e-6)


def test_level_and_edges():
    events = logic.read_events(STOP)
    assert logic.level_at(events, "locked", 3.5e-6) == 1
    assert logic.level_at(events, "locked", 4.1e-6) == 0
    assert logic.rise_after(events, "locked", 3.5e-6) == 3.5e-6
    assert logic.rise_after(events, "ref_lost", 4.0e-6) == pytest.approx(4.03608e-6)
    assert logic.fall_after(events, "locked", 3.5e-6) == pytest.approx(4.03608e-6)


def test_periods_sign():
    assert logic.periods_after(40e-9, 8e-9) == pytest.approx(4.0)
    assert logic.periods_after(0.0, 8e-9) == pytest.approx(-1.0)
    assert logic.periods_after(None, 8e-9) is None


def test_worst_either_order_and_missing():
    assert logic.worst([3.2, 3.9]) == 3.9
    assert logic.worst([3.9, 3.2]) == 3.9
    assert logic.worst([3.2, None]) is None
    assert logic.worst([]) is None


def test_stop_judged():
    result = logic.judge_stop(logic.read_events(STOP), {})
    assert result.passed, result.text
    assert result.flag == pytest.approx(3.5, abs=1e-6)


def test_late_flag_fails():
    events = [(n, t + 8e-9 if n in ("ref_lost", "frozen") else t, v)
              for n, t, v in logic.read_events(STOP)]
    result = logic.judge_stop(events, {})
    assert not result.passed
    assert result.flag == pytest.approx(4.5, abs=1e-6)


def test_small_sampling_margin_fails():
    events = [(n, t, [500.0] if n == "margin" else v) for n, t, v in logic.read_events(STOP)]
    assert not logic.judge_stop(events, {}).passed


def test_codes_moved_while_frozen_fail():
    events = logic.read_events(STOP)
    events.insert(-1, ("frozen_codes", 4.1e-6, [28.0, 64.0]))
    assert not logic.judge_stop(events, {}).passed


def test_f0_offset_puts_target_at_coarse():
    params = logic.model_run.read_params(CASES / "model_params_tt.txt")
    for coarse in (0, 28, 63):
        offset = logic.f0_offset(params, coarse)
        mean = (logic.model_run.frequency(params, coarse, 64, 0, offset)
                + logic.model_run.frequency(params, coarse, 64, 1, offset)) / 2
        assert mean == pytest.approx(4.0e9, abs=50e3)
    # halfway between two codes lies between their frequencies
    offset = logic.f0_offset(params, 27.5)
    assert (logic.model_run.frequency(params, 28, 64, 0, offset) < 4.0e9
            < logic.model_run.frequency(params, 27, 64, 0, offset))


def test_time_in_state():
    events = [("start", 0.0, [3.0]), ("state", 1e-6, [6.0]), ("state", 3e-6, [8.0]),
              ("state", 4e-6, [6.0]), ("end", 5e-6, [0, 0, 0, 0, 4e9, 0])]
    assert logic.time_in_state(events, 6) == pytest.approx(3e-6)
    assert logic.time_in_state(events, 8) == pytest.approx(1e-6)
    assert logic.time_in_state(events, 5) == 0.0
