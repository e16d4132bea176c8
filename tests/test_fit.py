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


# supply sensitivity from the pushing bench's circuit

def supply_wave(f_hz=4.0e9, stages=(60 * PS, 200 * PS, 240 * PS), vdd=1.2, stop=17e-9,
                step=1 * PS, prop=0.0, fb_phase=0.9e-9):
    """Waveforms of one supply run: a tank at f_hz, div2 rising after every second falling
    tank crossing by stages[0], clk2g after div2 by stages[1], and fb after every 16th
    clk2g rise by stages[2]."""
    t = np.arange(0.0, stop, step)
    tank = 0.4 * np.sin(2 * np.pi * f_hz * t)
    period = 1 / f_hz
    # falling tank crossings at (k + 1/2) periods; div2 toggles on each, so it rises on every other
    falls = (np.arange(int(stop * f_hz) + 1) + 0.5) * period
    div_rise = falls[::2] + stages[0]
    clk_rise = div_rise + stages[1]
    fb_rise = clk_rise[int(round(fb_phase * f_hz / 2))::16] + stages[2]

    def square(edges, width):
        level = np.zeros_like(t)
        for edge in edges:
            level[(t >= edge) & (t < edge + width)] = 1.0
        return level

    div2 = square(div_rise, period)
    clock = square(clk_rise, period)
    fb = square(fb_rise, 16 * period)
    return {"t": t, "tank_p": tank / 2, "tank_n": -tank / 2,
            "div2_p": 0.6 + 0.2 * (2 * div2 - 1), "div2_n": 0.6 - 0.2 * (2 * div2 - 1),
            "clk2g": vdd * clock, "fb": vdd * fb, "prop": np.full_like(t, prop),
            "vdd": np.full_like(t, vdd)}, fb_rise


def test_supply_point_known_answer():
    wave, fb_rise = supply_wave(f_hz=4.05e9, stages=(60 * PS, 200 * PS, 240 * PS))
    point = fit.supply_point(wave)
    assert point["f_hz"] == pytest.approx(4.05e9, rel=2e-6)
    assert point["delay_s"] == pytest.approx(500 * PS, abs=0.2 * PS)
    assert point["stages"] == pytest.approx((60 * PS, 200 * PS, 240 * PS), abs=0.2 * PS)


@pytest.mark.parametrize("mhz_per_v, ps_per_mv", [(-42.0, -0.77), (24.0, 0.5)])
def test_supply_sensitivity_both_signs(mhz_per_v, ps_per_mv):
    step = 0.03
    points = {}
    for sign in (-1, 1):
        dv = sign * step
        f = 4.0e9 + mhz_per_v * 1e6 * dv
        extra = ps_per_mv * 1e-9 * dv
        wave, _ = supply_wave(f_hz=f, stages=(60 * PS, 200 * PS + extra / 2, 240 * PS + extra / 2))
        points[sign] = fit.supply_point(wave)
    found = fit.supply_sensitivity(points[-1], points[1], 2 * step)
    assert found["dco_pushing_hz_per_v"] == pytest.approx(mhz_per_v * 1e6, rel=0.01)
    assert found["div_supply_s_per_v"] == pytest.approx(ps_per_mv * 1e-9, rel=0.02)


def test_supply_point_refuses_garbled_runs():
    wave, _ = supply_wave()
    for name in ("fb", "vdd"):
        broken = dict(wave)
        del broken[name]
        with pytest.raises(fit.FitError):
            fit.supply_point(broken)
    # prop high in the run: not the proportional state of the other run
    with pytest.raises(fit.FitError):
        fit.supply_point(supply_wave(prop=1.0)[0])
    # too few tank cycles after 4 ns
    with pytest.raises(fit.FitError):
        fit.supply_point(supply_wave(stop=12e-9)[0])
    # no fb rise after 7 ns
    flat = dict(wave, fb=np.zeros_like(wave["t"]))
    with pytest.raises(fit.FitError):
        fit.supply_point(flat)
    # a non-finite sample
    broken = dict(wave, tank_p=wave["tank_p"].copy())
    broken["tank_p"][100] = np.nan
    with pytest.raises(fit.FitError):
        fit.supply_point(broken)


def test_supply_sensitivity_refuses_a_wrapped_stage_or_span():
    low = fit.supply_point(supply_wave(stages=(60 * PS, 200 * PS, 240 * PS))[0])
    high = fit.supply_point(supply_wave(stages=(60 * PS, 200 * PS, 240 * PS))[0])
    assert fit.supply_sensitivity(low, high, 0.06)["dco_pushing_hz_per_v"] == pytest.approx(0, abs=1e3)
    wrapped = dict(high, stages=(60 * PS, 200 * PS + 300 * PS, 240 * PS))
    with pytest.raises(fit.FitError):
        fit.supply_sensitivity(low, wrapped, 0.06)
    for span in (0.0, -0.06, float("nan")):
        with pytest.raises(fit.FitError):
            fit.supply_sensitivity(low, high, span)


def test_supply_deck_is_the_pushing_bench_at_one_supply(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n.include /kit/sg13g2_stdcell.spice\n")
    text, columns = fit.supply_deck(header, tmp_path / "cells.spice", -0.03)
    bench = (ROOT / "benches" / "pushing.sp").read_text()
    circuit = bench.split("\n", 1)[1].split("\n.control\n")[0]
    assert circuit in text
    assert "alter vstep dc = -0.03" in text
    assert text.count(".control") == 1 and "foreach" not in text
    assert columns == ["tank_p", "tank_n", "div2_p", "div2_n", "clk2g", "fb", "prop", "vdd"]
