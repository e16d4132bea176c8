import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("fit", ROOT / "model" / "fit.py")
fit = importlib.util.module_from_spec(spec)
spec.loader.exec_module(fit)

PS = 1e-12


def known_params():
    params = {name: 0.0 for name in fit.NAMES}
    params["dco_f0_hz"] = 4.41e9
    for k in range(6):
        params[f"dco_coarse_share_{k}"] = 0.0031 * 2**k * (1 + 0.02 * k)
    for k in range(7):
        params[f"dco_fine_share_{k}"] = 1.2e-4 * 2**k
    params["dco_fine_share_6"] = 1.25e-4 * 64
    params["dco_prop_share"] = 4.9e-4
    return params


def points_of(params):
    return {p: fit.model_frequency(params, *p) for p in fit.DCO_POINTS}


# shares from frequencies

def test_shares_recovered_from_model_frequencies():
    params = known_params()
    shares = fit.shares_from_frequencies(points_of(params))
    assert shares["dco_f0_hz"] == pytest.approx(4.41e9, rel=1e-12)
    for k in range(6):
        name = f"dco_coarse_share_{k}"
        assert shares[name] == pytest.approx(params[name], rel=1e-9)
    assert shares["dco_fine_share_6"] == pytest.approx(1.25e-4 * 64, rel=1e-9)
    assert shares["dco_fine_share_0"] == pytest.approx(1.2e-4, rel=1e-9)
    assert shares["dco_prop_share"] == pytest.approx(4.9e-4, rel=1e-9)


def test_share_of_one_fine_step_at_4ghz():
    # 250 kHz at 4.0 GHz is a capacitance share of 2 * 250e3 / 4e9
    points = {p: 4.0e9 for p in fit.DCO_POINTS}
    for k in range(6):
        points[(2**k, 0, 0)] = 4.0e9 / math.sqrt(1 + 0.003 * 2**k)
    points[(0, 0, 0)] = 4.0e9
    base = 4.0e9 / math.sqrt(1 + 0.096)
    points[(32, 0, 0)] = base
    points[(32, 64, 0)] = 4.0e9 / math.sqrt(1 + 0.096 + 64 * 1.25e-4)
    points[(32, 127, 0)] = 4.0e9 / math.sqrt(1 + 0.096 + 127 * 1.25e-4)
    points[(32, 64, 1)] = 4.0e9 / math.sqrt(1 + 0.096 + 68 * 1.25e-4)
    shares = fit.shares_from_frequencies(points)
    assert shares["dco_fine_share_0"] == pytest.approx(1.25e-4, rel=1e-6)
    assert shares["dco_prop_share"] == pytest.approx(4 * 1.25e-4, rel=1e-6)
    assert shares["dco_coarse_share_5"] == pytest.approx(0.096, rel=1e-9)


def test_swapped_fine_points_fail():
    points = points_of(known_params())
    points[(32, 127, 0)], points[(32, 64, 0)] = points[(32, 64, 0)], points[(32, 127, 0)]
    with pytest.raises(fit.FitError):
        fit.shares_from_frequencies(points)


def test_missing_or_garbled_frequency_fails():
    points = points_of(known_params())
    del points[(4, 0, 0)]
    with pytest.raises(fit.FitError):
        fit.shares_from_frequencies(points)
    points = points_of(known_params())
    points[(32, 64, 1)] = float("nan")
    with pytest.raises(fit.FitError):
        fit.shares_from_frequencies(points)


# offset search

def test_bisection_finds_a_known_threshold():
    threshold = 7.3 * PS
    found = fit.bisect(lambda skew: skew < threshold, -30 * PS, 50 * PS, 20)
    assert found == pytest.approx(threshold, abs=0.001 * PS)


def test_bisection_refuses_an_interval_without_the_threshold():
    with pytest.raises(fit.FitError):
        fit.bisect(lambda skew: skew < 70 * PS, -30 * PS, 50 * PS, 10)
    with pytest.raises(fit.FitError):
        fit.bisect(lambda skew: skew > 7 * PS, -30 * PS, 50 * PS, 10)


def test_bracket_in_either_order():
    samples = [(-30 * PS, True), (54 * PS, False), (-2 * PS, True), (12 * PS, False), (26 * PS, False)]
    assert fit.bracket(samples) == (-2 * PS, 12 * PS)
    assert fit.bracket(list(reversed(samples))) == (-2 * PS, 12 * PS)


def test_bracket_of_a_swapped_or_flat_decision_fails():
    with pytest.raises(fit.FitError):
        fit.bracket([(-30 * PS, False), (30 * PS, True)])
    with pytest.raises(fit.FitError):
        fit.bracket([(-30 * PS, True), (0, False), (30 * PS, True)])
    with pytest.raises(fit.FitError):
        fit.bracket([(-30 * PS, True), (30 * PS, True)])
    with pytest.raises(fit.FitError):
        fit.bracket([])


def test_regeneration_recovers_threshold_and_time_constant():
    s0, tau, a = 6.37 * PS, 11 * PS, 40 * PS
    skews = np.array([-8, -3, 1, 4, 5.5, 7, 8, 9.5, 12, 18]) * PS
    samples = [(s, a - tau * math.log(abs(s - s0))) for s in skews]
    found, found_tau, found_a = fit.regeneration(samples, 5.5 * PS, 7 * PS)
    assert found == pytest.approx(s0, abs=0.01 * PS)
    assert found_tau == pytest.approx(tau, rel=1e-3)
    assert found_a == pytest.approx(a, rel=1e-3)


def test_regeneration_needs_both_sides():
    samples = [(s * PS, 100 * PS - s * PS) for s in (8, 9, 10, 12)]
    with pytest.raises(fit.FitError):
        fit.regeneration(samples, 6 * PS, 7 * PS)


def test_window_of_a_known_latch():
    # decision time a - tau ln|d| reaches the time available at |d| = exp((a - available) / tau)
    assert fit.window(10 * PS, 50 * PS, 50 * PS + 10 * PS * math.log(1e3)) == pytest.approx(2e-3, rel=1e-9)
    with pytest.raises(fit.FitError):
        fit.window(-1 * PS, 50 * PS, 1e-9)


# params.txt

def test_params_round_trip(tmp_path):
    params = known_params()
    params["bbpd_offset_s"] = 9.4 * PS
    fit.write_params(tmp_path / "params.txt", params)
    back = fit.read_params(tmp_path / "params.txt")
    assert back == pytest.approx(params, rel=1e-8)


def test_params_missing_name_fails(tmp_path):
    params = known_params()
    del params["retime_delay_s"]
    with pytest.raises(fit.FitError):
        fit.write_params(tmp_path / "params.txt", params)


def test_garbled_or_missing_params_file_fails(tmp_path):
    with pytest.raises(fit.FitError):
        fit.read_params(CASES / "fit_params_garbled.txt")
    with pytest.raises(OSError):
        fit.read_params(tmp_path / "absent.txt")


def test_netlist_without_proportional_varactors_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt dco_core tank_p tank_n\nxm1 a b c d sg13_lv_pmos w=1u l=0.13u\n.ends\n")
    with pytest.raises(fit.FitError):
        fit.varactor_load(netlist)
