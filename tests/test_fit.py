import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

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


def schedule_windows(base_coarse=18):
    windows, events = fit.dco_schedule(base_coarse)
    return windows, events, (base_coarse, fit.FIT_FINE, 1)


def u_of(params, state):
    return 1.0 / fit.model_frequency(params, *state) ** 2


def drift(t):
    # start-up drift and a coarse switch node's slow recovery, in u's units (about 1 MHz)
    return 4e-25 * (1 - np.exp(-t / 15e-9)) - 2e-25 * t / 50e-9


def measured_windows(params, base_coarse=18, g=0.0, dips=True):
    """The schedule's windows with u from params, a smooth drift and vvar dipping at each
    fine bit turned on and recovering, as in the loop deck; then the coarse runs' windows."""
    windows, _, base = schedule_windows(base_coarse)
    vvar, last, out = 0.8986, None, []
    for w in windows:
        if dips and last is not None and w["state"][1] & ~last[1]:
            vvar -= 2e-3 + 1e-4 * (w["state"][1] & ~last[1])
        last = w["state"]
        vvar += (0.8986 - vvar) * 0.03 * (w["stop"] - w["start"]) / 1e-9
        u = u_of(params, w["state"]) + drift(w["time"]) + g * fit.units_on(w["state"]) * (vvar - 0.8986)
        out.append(dict(w, u=u, vvar=vvar, f=u ** -0.5))
    coarse = []
    for (w,), _ in fit.coarse_schedule(base_coarse):
        u = u_of(params, w["state"]) + drift(w["time"])
        coarse.append(dict(w, u=u, vvar=0.8986, f=u ** -0.5))
    return out, base, coarse


def test_shares_recovered_from_the_windows():
    params = known_params()
    windows, base, coarse = measured_windows(params, dips=False)
    found, detail = fit.dco_shares(windows, base, coarse, windows[-5]["time"])
    for name in [f"dco_coarse_share_{k}" for k in range(6)] + [f"dco_fine_share_{k}" for k in range(7)]:
        assert found[name] == pytest.approx(params[name], rel=2e-3), name
    assert found["dco_prop_share"] == pytest.approx(params["dco_prop_share"], rel=5e-3)
    # the base is read on the base's own drift
    assert detail["f_base"] == pytest.approx(
        (u_of(params, base) + drift(windows[-5]["time"])) ** -0.5, rel=1e-7)


def test_each_fine_bit_on_its_own():
    # no binary split: bit 3 is 2.4 times bit 2, bit 1 exactly twice a larger bit 0
    params = known_params()
    params["dco_fine_share_3"] = 2.4 * params["dco_fine_share_2"]
    params["dco_fine_share_0"] *= 1.1
    params["dco_fine_share_1"] = 2.0 * params["dco_fine_share_0"]
    found, _ = fit.dco_shares(*measured_windows(params, dips=False))
    for k in range(7):
        name = f"dco_fine_share_{k}"
        assert found[name] == pytest.approx(params[name], rel=5e-3), name
    assert found["dco_fine_share_1"] / found["dco_fine_share_0"] == pytest.approx(2.0, rel=5e-3)
    assert found["dco_fine_share_3"] / found["dco_fine_share_2"] == pytest.approx(2.4, rel=5e-3)


def test_vvar_dips_are_taken_out():
    # each fine bit turned on dips vvar, and the units it drives follow it
    params = known_params()
    g = 2e-23 / 68      # about 13 kHz a mV at 4 GHz with 68 units on
    found, detail = fit.dco_shares(*measured_windows(params, g=g))
    assert detail["vvar_g"] == pytest.approx(g, rel=0.05)
    for k in range(7):
        name = f"dco_fine_share_{k}"
        assert found[name] == pytest.approx(params[name], rel=1e-2), name


def test_every_base_coarse_code():
    params = known_params()
    for coarse in (0, 10, 27, 63):
        found, _ = fit.dco_shares(*measured_windows(params, coarse, dips=False))
        assert found["dco_fine_share_6"] == pytest.approx(params["dco_fine_share_6"], rel=2e-3)
        assert found["dco_coarse_share_5"] == pytest.approx(params["dco_coarse_share_5"], rel=2e-3)


def test_swapped_bits_fail():
    params = known_params()
    params["dco_fine_share_2"], params["dco_fine_share_3"] = (params["dco_fine_share_3"],
                                                              params["dco_fine_share_2"])
    with pytest.raises(fit.FitError, match="out of order"):
        fit.dco_shares(*measured_windows(params, dips=False))
    params = known_params()
    params["dco_coarse_share_4"], params["dco_coarse_share_5"] = (params["dco_coarse_share_5"],
                                                                  params["dco_coarse_share_4"])
    with pytest.raises(fit.FitError, match="out of order"):
        fit.dco_shares(*measured_windows(params, dips=False))


def test_a_bit_that_did_not_switch_fails():
    params = known_params()
    params["dco_fine_share_4"] = 0.0
    with pytest.raises(fit.FitError):
        fit.dco_shares(*measured_windows(params, dips=False))


def test_missing_or_garbled_window_fails():
    params = known_params()
    windows, base, coarse = measured_windows(params, dips=False)
    missing = [w for w in windows if w["label"] != "fine bit 4 toggled"]
    with pytest.raises(fit.FitError, match="fine_4"):
        fit.dco_shares(missing, base, coarse)
    with pytest.raises(fit.FitError, match="coarse_3"):
        fit.dco_shares(windows, base, coarse[:3] + coarse[4:])
    garbled = [dict(w) for w in windows]
    garbled[9]["u"] = float("nan")
    with pytest.raises(fit.FitError):
        fit.dco_shares(garbled, base, coarse)
    twice = windows[:9] + [windows[7]] + windows[9:]
    with pytest.raises(fit.FitError, match="twice"):
        fit.dco_shares(twice, base, coarse)
    late = [dict(c) for c in coarse]
    late[2]["begin"] += 0.5e-9
    with pytest.raises(fit.FitError, match="another time"):
        fit.dco_shares(windows, base, late)


# crossings and windows

def test_cubic_crossings_of_a_sampled_sine():
    t = np.arange(0, 4e-9, 5e-12)
    v = np.sin(2 * np.pi * 4.0013e9 * t + 0.3)
    found = fit.tank_crossings(t, v)
    exact = (np.arange(1, 17) - 0.3 / (2 * np.pi)) / 4.0013e9
    exact = exact[(exact > found[0] - 1e-12) & (exact < found[-1] + 1e-12)]
    assert found.size == exact.size
    cubic = np.max(np.abs(found - exact))
    assert cubic < 0.1e-15
    # a linear interpolation is off by ten times more
    linear = measure.crossings(t, v, 0.0, "rise")
    linear = linear[(linear > found[0] - 1e-12) & (linear < found[-1] + 1e-12)]
    assert np.max(np.abs(linear - exact)) > 10 * cubic


def test_window_frequency_on_synthetic_crossings():
    t = np.arange(0, 6e-9, 5e-12)
    v = np.sin(2 * np.pi * 3.9974e9 * t)
    crossings = fit.tank_crossings(t, v)
    assert fit.window_frequency(crossings, 1e-9, 2.5e-9) == pytest.approx(3.9974e9, rel=1e-8)


def test_missing_or_garbled_crossings_fail():
    crossings = np.arange(40) / 4e9 + 1e-12
    with pytest.raises(fit.FitError, match="missing or garbled"):
        fit.window_frequency(np.delete(crossings, 7), 0, 9e-9)
    with pytest.raises(fit.FitError, match="missing or garbled"):
        fit.window_frequency(np.sort(np.append(crossings, 1.9e-9)), 0, 9e-9)
    with pytest.raises(fit.FitError, match="cycles"):
        fit.window_frequency(crossings, 2e-9, 2.6e-9)
    with pytest.raises(fit.FitError):
        fit.window_frequency(np.array([]), 0, 9e-9)


def test_shares_from_synthetic_crossings():
    # the whole extraction on a sampled tank whose frequency follows the schedule's codes
    params = known_params()
    windows, events, base = schedule_windows()
    t = np.arange(0, events["stop"], 5e-12)
    starts = np.array([w["start"] for w in windows])
    index = np.clip(np.searchsorted(starts, t, side="right") - 1, 0, len(windows) - 1)
    u = np.array([u_of(params, windows[i]["state"]) for i in range(len(windows))])[index] + drift(t)
    cycles = np.cumsum(u ** -0.5 * 5e-12) + 0.1
    crossings = fit.tank_crossings(t, np.sin(2 * np.pi * cycles))
    measured = [dict(w, f=f, u=f ** -2.0, vvar=0.9)
                for w in windows for f in [fit.window_frequency(crossings, w["begin"], w["stop"])]]
    coarse = []
    for (w,), run in fit.coarse_schedule(base[0]):
        x = np.arange(0, run["stop"], 5e-12)
        cycles = np.cumsum((u_of(params, w["state"]) + drift(x)) ** -0.5 * 5e-12) + 0.1
        f = fit.window_frequency(fit.tank_crossings(x, np.sin(2 * np.pi * cycles)), w["begin"], w["stop"])
        coarse.append(dict(w, f=f, u=f ** -2.0, vvar=0.9))
    found, _ = fit.dco_shares(measured, base, coarse)
    for k in range(7):
        name = f"dco_fine_share_{k}"
        assert found[name] == pytest.approx(params[name], rel=1e-2), name
    assert found["dco_prop_share"] == pytest.approx(params["dco_prop_share"], rel=1e-2)
    for k in range(6):
        name = f"dco_coarse_share_{k}"
        assert found[name] == pytest.approx(params[name], rel=5e-3), name


def test_prop_not_where_planned_fails():
    windows, events, _ = schedule_windows()
    t = np.arange(0, events["stop"], 5e-12)
    tank = np.sin(2 * np.pi * 4e9 * t) / 2
    wave = {"t": t, "tank_p": tank, "tank_n": -tank, "vvar": np.full(t.size, 0.9),
            "prop": np.full(t.size, 0.9)}
    with pytest.raises(fit.FitError, match="prop low"):
        fit.dco_windows(wave, 1.2, windows)
    low = next(w for w in windows if w["label"] == "prop low")
    wave["prop"][(t > low["start"] + 0.3e-9) & (t < low["stop"])] = 0.0
    assert len(fit.dco_windows(wave, 1.2, windows)) == len(windows)


# the schedule and the deck

def test_schedule_toggles_each_fine_bit_and_prop_from_the_base():
    for coarse in (18, 10, 27, 0, 63):
        windows, events, base = schedule_windows(coarse)
        assert all(w["state"][0] == coarse for w in windows)
        assert windows[0]["state"] == windows[-1]["state"] == base
        toggled = [w["state"][1] ^ fit.FIT_FINE for w in windows if w["label"].startswith("fine")]
        assert sorted(toggled) == [1 << k for k in range(7)]
        for w in windows:
            assert w["start"] < w["begin"] and w["begin"] + fit.SHORTEST <= w["stop"] + 1e-15
            # no reference edge and no hold release while a window reads
            for edge in events["ref_edges"]:
                for when in (edge, edge + fit.REF_WIDTH):
                    assert not w["begin"] - 0.2e-9 < when < w["stop"]
            assert not w["begin"] - fit.HOLD_MARGIN < events["hold"][1] < w["stop"]
        assert all(a["stop"] == pytest.approx(b["start"]) for a, b in zip(windows, windows[1:]))
        # the hold pulse sits in a settle time, and the reference's edges find fb low then high
        begin, release = events["hold"]
        assert any(w["start"] <= begin + 1e-15 and release <= w["begin"] - fit.HOLD_MARGIN + 1e-15
                   for w in windows)
        low = next(w for w in windows if w["label"] == "prop low")
        first, second = events["ref_edges"]
        assert first - release == pytest.approx(fit.RELEASE_TO_LOW)
        assert second - first == pytest.approx(fit.REF_SPACING)
        assert (low["start"], low["stop"]) == pytest.approx((first, second))
        # each coarse run flips one bit and is read as the main run's first window
        runs = fit.coarse_schedule(coarse)
        assert sorted(w["state"][0] ^ coarse for (w,), _ in runs) == [1 << k for k in range(6)]
        for (w,), run in runs:
            assert (w["begin"], w["stop"]) == (windows[0]["begin"], windows[0]["stop"])
            assert run["hold"] is None and run["ref_edges"] == []


def test_dco_deck_is_the_loop_deck_with_sources(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header with the standard cells: sg13g2_stdcell\n")
    windows, events, _ = schedule_windows()
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join((ROOT / "spice" / f"{c}.sp").read_text() for c in fit.CELLS))
    top_text, nodes = fit.reduced_top(netlist)
    top = tmp_path / "top.sp"
    top.write_text(top_text)
    text = fit.dco_deck(header, netlist, 1.2, events, top, nodes)
    plain = fit.loop.deck(header, netlist, 1.2, 18, 64, 50e-9, 1, None, 60e-9, "t")
    lines = text.splitlines()
    # the loop deck's options, step, supply, kick and held state
    for line in plain.splitlines():
        if line.startswith((".options", "set xtrtol", "ikick", "rgrid", "vsup", "xten", "xtcen",
                            "cwearly", "xtop", "+ fine0", "+ ref")) or (
                line.startswith(".ic ") and "xpost" not in line):
            assert line in lines, line
    assert f"tran 1e-12 {events['stop']:.6e} 0 5.0e-12" in lines
    assert "d_cosim" not in text and "dac_bridge" not in text
    assert [line for line in lines if line.startswith("vref ")] == [
        "vref refsrc 0 " + fit.reference_pwl(events["ref_edges"], 1.2)]
    for name in ["xthold", *[f"xtc{n}" for n in range(6)]]:
        assert not any(line.startswith(name + " ") for line in lines)
    for name in ["vhold hold", *[f"vfine{n} fine{n}" for n in range(7)]]:
        assert any(line.startswith(name + " 0 pwl(") for line in lines), name
    for n in range(6):
        assert f"vcoarse{n} coarse{n} 0 {1.2 if 18 >> n & 1 else 0:g}" in lines
    ics = sorted(line for line in lines if line.startswith(".ic v(xtop.xpost."))
    assert ics == sorted(f".ic v(xtop.xpost.{q})={v:.4g}" for q, v in
                         [("c2q_p", 0.8), ("c2q_n", 1.2), ("c2_p", 0.8), ("c2_n", 1.2)])
    # of the post-divider the stages on its clock input stay
    assert "postdiv_input" in top_text and "xd2a" not in top_text
    assert "idropped vdd vss" in top_text and "cwcount clk2g vss" in top_text
    assert not any(line.startswith(("xout ", "xcount ")) for line in top_text.splitlines())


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


def test_coarse_runs_share_one_deck(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header with the standard cells: sg13g2_stdcell\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join((ROOT / "spice" / f"{c}.sp").read_text() for c in fit.CELLS))
    top_text, nodes = fit.reduced_top(netlist)
    top = tmp_path / "top.sp"
    top.write_text(top_text)
    runs = fit.coarse_schedule(18)
    lines = fit.coarse_deck(header, netlist, 1.2, runs, top, nodes).splitlines()
    trans = [i for i, line in enumerate(lines) if line.startswith("tran ")]
    assert len(trans) == 6
    for k, ((w,), _) in enumerate(runs):
        at = trans[k]
        altered = lines[at - 6:at]
        assert altered == [f"alter vcoarse{n} dc = {1.2 if w['state'][0] >> n & 1 else 0:g}"
                           for n in range(6)]
        assert lines[at + 1].startswith(f"wrdata dco{k}.txt ")
    assert lines.index("set wr_singlescale") < trans[0]
    assert not any(line.startswith("wrdata dco.txt") for line in lines)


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


def test_supply_run_starts_again_with_the_enable_free(tmp_path, monkeypatch, capsys):
    calls = []
    waves = {-1: supply_wave(f_hz=4.0e9 - 1e6)[0], 1: supply_wave(f_hz=4.0e9 + 1e6)[0]}

    def simulate(folder, name, text, columns, echo=True):
        high = "high" in str(folder)
        calls.append((str(folder), echo, fit.SUPPLY_HELD_NODE in text))
        if high and fit.SUPPLY_HELD_NODE in text:
            failed = fit.FitError("ngspice failed: The operating point could not be simulated")
            failed.cpu = 5.0
            raise failed
        return waves[1 if high else -1], 1.0

    monkeypatch.setattr(fit, "supply_deck", lambda header, netlist, step:
                        (f"{fit.SUPPLY_HELD_NODE}=0\n* step {step}\n", []))
    monkeypatch.setattr(fit, "simulate", simulate)
    params, detail, cpu = fit.fit_supply(tmp_path, "header", "cells", 1.2)
    assert params["dco_pushing_hz_per_v"] == pytest.approx(2e6 / 0.06, rel=0.01)
    assert cpu == 7.0
    free = [c for c in calls if c[0].endswith("free_enable")]
    assert free == [(str(tmp_path / "supply" / "high" / "free_enable"), True, False)]
    assert all(not echo for folder, echo, _ in calls if not folder.endswith("free_enable"))
    out = capsys.readouterr()
    assert "starts again" in out.out and "+30 mV" in out.out
    assert "operating point could not" not in out.out + out.err


def test_supply_run_other_failures_are_not_retried(tmp_path, monkeypatch):
    def simulate(folder, name, text, columns, echo=True):
        (folder / "run.log").write_text("Error: no such vector v(tank_p)\n")
        raise fit.FitError("ngspice failed: no such vector")

    monkeypatch.setattr(fit, "supply_deck", lambda header, netlist, step:
                        (f"{fit.SUPPLY_HELD_NODE}=0\n", []))
    monkeypatch.setattr(fit, "simulate", simulate)
    with pytest.raises(fit.FitError, match="no such vector"):
        fit.fit_supply(tmp_path, "header", "cells", 1.2)
    assert not list(tmp_path.glob("supply/*/free_enable"))


# the fine code's latency

def toggled(t, times, high, width):
    level = np.zeros(t.size)
    for n, when in enumerate(times):
        level += (1 if n % 2 == 0 else -1) * np.clip((t - when) / width + 0.5, 0, 1)
    return level * high


def latency_wave(delays, skip=()):
    t = np.arange(0, 20e-9, 5e-12)
    wave = {"t": t, "vvar": np.full(t.size, 0.9)}
    for n in range(7):
        on = 1e-9 + 2e-9 * n
        wave[f"fine{n}"] = toggled(t, [on, on + 1e-9], 1.2, 40e-12)
        moved = [] if n in skip else [on + delays[n], on + 1e-9 + delays[n]]
        wave[f"drive{n}"] = toggled(t, moved, 0.9, 100e-12)
    return wave


def test_code_latency_from_the_drive_nodes():
    delays = [600e-12, 550e-12, 500e-12, 450e-12, 400e-12, 350e-12, 300e-12]
    latency, drivers = fit.code_latency(latency_wave(delays), 1.2)
    # every toggle is a change of one bit, weighed by the square of its step
    expected = sum(4**n * d for n, d in enumerate(delays)) / sum(4**n for n in range(7))
    assert drivers == pytest.approx(expected, abs=0.1e-12)
    assert latency == pytest.approx(fit.loop.LOGIC_DELAY + expected, abs=0.1e-12)


def test_code_latency_fails_for_a_bit_that_never_reaches_its_drive_node():
    with pytest.raises(fit.FitError, match="fine bits \\[4\\]"):
        fit.code_latency(latency_wave([400e-12] * 7, skip=(4,)), 1.2)
