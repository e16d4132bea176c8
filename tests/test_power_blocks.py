"""Tests of the average power and the supply transform of benches/power_blocks.py."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "power_blocks"
sys.path.insert(0, str(ROOT / "benches"))

import power_blocks  # noqa: E402

NS = 1e-9
PS = 1e-12
PERIOD = 8 * NS
VDD = 1.2


def trapezoid_wave(offset=0.0):
    """2 mA low, 10 mA high for 1.98 ns with 20 ps edges: a mean of exactly 4 mA a period."""
    corners = []
    for k in range(8):
        at = offset + k * PERIOD
        corners += [(at, 2e-3), (at + 20 * PS, 10e-3), (at + 2 * NS, 10e-3), (at + 2.02 * NS, 2e-3)]
    t_corner, i_corner = np.array(corners).T
    extra = np.random.default_rng(7).uniform(t_corner[0], t_corner[-1], 3000)
    t = np.unique(np.concatenate([t_corner, extra]))
    return t, np.interp(t, t_corner, i_corner)


# average power

def test_square_wave_mean_over_whole_periods():
    t, current = trapezoid_wave(offset=0.4 * NS)
    edges = 3.3 * NS + PERIOD * np.arange(6)
    powers = power_blocks.block_power(t, {"block": current}, VDD, edges, periods=4)
    assert powers["block"] == pytest.approx(VDD * 4e-3, rel=1e-9)

    # a single period anywhere in the wave has the same mean
    for start in (1.1 * NS, 20.7 * NS):
        one = power_blocks.block_power(t, {"block": current}, VDD, [start, start + PERIOD], 1)
        assert one["block"] == pytest.approx(VDD * 4e-3, rel=1e-9)


def test_window_ends_are_exact():
    t, current = trapezoid_wave()
    edges = 1.0 * NS + PERIOD * np.arange(6)
    four = power_blocks.block_power(t, {"block": current}, VDD, edges, periods=4)
    assert four["block"] == pytest.approx(4.8e-3, rel=1e-9)
    half = power_blocks.block_power(t, {"block": current}, VDD, [0.5 * NS, 4.5 * NS], 1)
    # high from 0.5 to 2.0 ns and half of the 20 ps fall, in a window of 4 ns
    assert half["block"] == pytest.approx(VDD * (2e-3 + 8e-3 * 1.51 / 4), rel=1e-9)


def test_unequal_blocks_keep_their_own_values_in_both_orders():
    t, square = trapezoid_wave()
    steady = 1e-3 + 0.5e-3 * np.sin(2 * np.pi * t / PERIOD)
    edges = 2.0 * NS + PERIOD * np.arange(5)
    for order in (("square", "steady"), ("steady", "square")):
        waves = {"square": square, "steady": steady}
        powers = power_blocks.block_power(t, {name: waves[name] for name in order}, VDD, edges)
        assert list(powers) == list(order)
        assert powers["square"] == pytest.approx(4.8e-3, rel=1e-9)
        assert powers["steady"] == pytest.approx(1.2e-3, rel=1e-4)


def test_supply_current_of_the_other_sign_gives_negative_power():
    t, current = trapezoid_wave()
    edges = 2.0 * NS + PERIOD * np.arange(5)
    powers = power_blocks.block_power(t, {"supply": -current}, VDD, edges)
    assert powers["supply"] == pytest.approx(-4.8e-3, rel=1e-9)


@pytest.mark.parametrize("fault", ["nan", "short", "few_edges", "late_window", "time_back",
                                   "no_current", "falling_edges"])
def test_bad_input_fails(fault):
    t, current = trapezoid_wave()
    edges = 2.0 * NS + PERIOD * np.arange(5)
    currents = {"block": current}
    if fault == "nan":
        current[100] = np.nan
    elif fault == "short":
        currents = {"block": current[:-1]}
    elif fault == "few_edges":
        edges = edges[:4]
    elif fault == "late_window":
        edges = edges + 40 * NS
    elif fault == "time_back":
        t = t.copy()
        t[50] = t[49]
    elif fault == "no_current":
        currents = {}
    elif fault == "falling_edges":
        edges = edges[::-1]
    with pytest.raises(ValueError):
        power_blocks.block_power(t, currents, VDD, edges)


# supply transform

def test_each_instance_gets_its_own_source():
    text, blocks, loads = power_blocks.sense_supplies((CASES / "top.sp").read_text())
    assert blocks == {
        "bias_rppd": ["vdd_xbias"],
        "code_buffers": ["vdd_xbc0", "vdd_xben"],
        "dco_osc": ["vdd_xosc"],
        "dco_buffer_fb": ["vdd_xbuffb"],
        "dco_buffer_out": ["vdd_xbufout"],
        "bbpd_retime": ["vdd_xretime"],
    }
    assert loads == {"dco_osc": ["vvar_xosc"], "bbpd_retime": ["vvar_xretime"]}

    lines = text.splitlines()
    assert "xosc tank_p tank_n vvar_xosc_pin code_b0 vdd_xosc_pin vss dco_osc" in lines
    assert "vdd_xosc vdd vdd_xosc_pin 0" in lines
    assert "vvar_xosc vvar vvar_xosc_pin 0" in lines
    # the bias block drives vvar, so its own vvar pin stays on the net
    assert "xbias en_b vbn vvar vdd_xbias_pin vss bias_rppd" in lines
    assert "cwc0 code_b0 vss 20f" in lines
    assert "+ clk_p clk_n vdd vss" in lines
    for line in lines:
        if line.startswith("x"):
            assert "vdd" not in line.split()


def test_every_instance_of_the_analog_top_is_a_block():
    text = (ROOT / "spice" / "hohlok_analog.sp").read_text()
    instances = [line.split()[0] for line in text.splitlines() if line.startswith("x")]
    _, blocks, _ = power_blocks.sense_supplies(text)
    sources = [source for group in blocks.values() for source in group]
    assert sorted(sources) == sorted(f"vdd_{name}" for name in instances)
    assert len(blocks["code_buffers"]) == 19


@pytest.mark.parametrize("case", ["top_vdd_outside.sp", "top_no_ends.sp", "top_same_cell.sp"])
def test_bad_netlist_fails(case):
    with pytest.raises(ValueError):
        power_blocks.sense_supplies((CASES / case).read_text())


def test_missing_subcircuit_fails():
    with pytest.raises(ValueError):
        power_blocks.sense_supplies((CASES / "top.sp").read_text(), subckt="hohlok_digital")


# operating point

def test_node_voltages_become_nodesets():
    lines = power_blocks.nodeset((CASES / "op_nodes.txt").read_text()).splitlines()
    assert lines == [".nodeset v(supply)=1.14", ".nodeset v(vdd)=1.13809",
                     ".nodeset v(xtop.xosc.xcore.gate_n)=-0.0015"]


@pytest.mark.parametrize("text", [(CASES / "op_nodes_garbled.txt").read_text(),
                                  "* Circuit: hohlok op\n"])
def test_garbled_node_voltages_fail(text):
    with pytest.raises(ValueError):
        power_blocks.nodeset(text)
