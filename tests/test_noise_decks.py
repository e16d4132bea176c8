import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import jitter_budget as jb  # noqa: E402
import noise_decks as nd  # noqa: E402

PERIOD = 250e-12
CHARGE = 4e-15


def kicked_sinusoid(gamma, kicks, period=PERIOD, stop=None):
    """A sinusoid and its copy whose phase steps by gamma(phase) * charge at each kick."""
    stop = stop or kicks[-1] + 5 * period
    t = np.arange(0, stop, period / 200)
    omega = 2 * np.pi / period
    phases = (omega * kicks) % (2 * np.pi)
    steps = gamma(phases) * CHARGE
    extra = np.zeros_like(t)
    for when, step in zip(kicks, steps):
        extra[t >= when] += step
    return t, np.sin(omega * t), np.sin(omega * t + extra), stop


def recovered(gamma):
    kicks = nd.kick_times(PERIOD, count=24, spacing=5, settle=2e-9)
    t, undisturbed, kicked, stop = kicked_sinusoid(gamma, kicks)
    times, shifts = nd.matched_shifts(t, undisturbed, kicked)
    steps = nd.phase_steps(times, shifts, kicks, PERIOD, stop)
    phases = nd.kick_phases(t, undisturbed, kicks)
    return jb.fit_isf(phases, steps / CHARGE)


def test_isf_of_a_known_sinusoid():
    # 1e13 rad/C is 0.04 rad for a 4 fC kick
    coefficients = recovered(lambda phase: 1e13 * (0.1 + np.cos(phase) + 0.3 * np.sin(2 * phase)))
    assert coefficients[0] == pytest.approx(1e12, rel=0.05)
    assert coefficients[1] == pytest.approx(1e13, rel=0.02)
    assert abs(coefficients[2]) < 2e11
    assert coefficients[4] == pytest.approx(3e12, rel=0.05)


def test_isf_sign_follows_the_phase_step():
    advance = recovered(lambda phase: 1e13 * np.cos(phase))
    lag = recovered(lambda phase: -1e13 * np.cos(phase))
    assert advance[1] > 0 > lag[1]


def test_noise_file_by_device():
    frequencies, columns = nd.read_raw(CASES / "jitter_noise_two_devices.txt")
    assert list(frequencies) == [1e6, 1e7]
    totals = nd.device_densities(columns)
    assert sorted(totals) == ["xcore.xm1", "xtank.r1"]
    assert totals["xcore.xm1"][1] == pytest.approx(2.2e-22)
    assert nd.group_of("xcore.xm1") == "pair"
    assert nd.group_of("xcore.xd2") == "limiter"
    assert nd.group_of("xtank.r1") == "coils"
    assert nd.group_of("xbias.xbp1") == "bias"


def test_garbled_or_missing_noise_file_fails():
    with pytest.raises(RuntimeError):
        nd.read_raw(CASES / "jitter_noise_garbled.txt")
    with pytest.raises(RuntimeError):
        nd.read_raw(CASES / "no_such_file.raw")


def test_garbled_or_missing_waveform_fails(tmp_path):
    bad = tmp_path / "isf.txt"
    bad.write_text("0 1 2\n1e-12 nan 2\n")
    with pytest.raises(RuntimeError):
        nd.read_table(bad, ["t", "a", "b"])
    with pytest.raises(RuntimeError):
        nd.read_table(tmp_path / "none.txt", ["t", "a", "b"])


def test_flattening_names_inner_nets_and_keeps_kit_devices():
    definitions = nd.subcircuits((CASES / "jitter_flatten.sp").read_text())
    lines = nd.flatten("xdiv2 clk fb 0 cml_div2".split(), definitions)
    assert len(lines) == 6
    assert "xm1__xdiv2_xslave fb xdiv2_mid xdiv2_xslave_track 0 sg13_lv_nmos w=6u l=0.13u ng=2" \
        in lines
    assert "xm5__xdiv2_xmaster xdiv2_xmaster_track clk 0 0 sg13_lv_nmos w=12u l=0.13u ng=4" in lines
    assert "cw1__xdiv2_xmaster xdiv2_mid 0 2f" in lines
    assert nd.block_of("xm1__xdiv2_xslave") == "cml_div2"
    assert nd.block_of("xbias.xm3") == "bias_rppd"
    assert nd.block_of("rgrid") == "bench"


def test_flattening_refuses_a_missing_or_miswired_subcircuit():
    definitions = nd.subcircuits((CASES / "jitter_flatten.sp").read_text())
    with pytest.raises(RuntimeError):
        nd.flatten("xdiv2 clk fb cml_div2".split(), definitions)
    with pytest.raises(RuntimeError):
        nd.flatten("xbuf a b c d vb vdd 0 dco_buffer".split(), definitions)


def test_edge_sensitivity_of_a_decaying_node():
    times = np.linspace(0, 30e-12, 4)
    capacitance, slew, tau = 20e-15, 1e10, 10e-12
    omega = 2 * np.pi * nd.ADMITTANCE_HZ
    held = np.full(4, 1j * omega * capacitance)
    assert np.allclose(nd.edge_sensitivity(times, held, nd.ADMITTANCE_HZ, slew),
                       1 / (capacitance * slew))
    leaky = held + capacitance / tau
    expected = np.exp(-(times[-1] - times) / tau) / (capacitance * slew)
    assert np.allclose(nd.edge_sensitivity(times, leaky, nd.ADMITTANCE_HZ, slew), expected,
                       rtol=1e-9)
    with pytest.raises(RuntimeError):
        nd.edge_sensitivity(times, -held, nd.ADMITTANCE_HZ, slew)


def test_decision_sensitivity_and_white_variance():
    times = np.linspace(0, 100e-12, 4)
    sensitivity = nd.decision_sensitivity(times, np.full(4, 1e-3 + 0j), 1e10)
    assert np.allclose(sensitivity, 1e3)
    # white current S on an integrating node: variance h^2 S T / 2
    frequencies = np.array([1e6, 1e7, 1e9])
    white, slow = 1e-23, 9e-22
    densities = {"xm1__xsaff": np.tile([white + slow, white + slow / 10, white], (4, 1))}
    variance, density = nd.stage_jitter(times, sensitivity, densities, frequencies)
    assert variance["xm1__xsaff"] == pytest.approx(1e6 * white * 100e-12 / 2, rel=1e-9)
    assert density["xm1__xsaff"][0] == pytest.approx((1e3 * 100e-12) ** 2 * slow, rel=1e-9)
    assert density["xm1__xsaff"][1] == pytest.approx((1e3 * 100e-12) ** 2 * slow / 10, rel=1e-9)
    with pytest.raises(RuntimeError):
        nd.decision_sensitivity(times, np.zeros(4, dtype=complex), 1e10)


def test_time_weights():
    assert np.allclose(nd.time_weights([0.0, 1.0, 3.0]), [0.5, 1.5, 1.0])
    with pytest.raises(ValueError):
        nd.time_weights([0.0, 2.0, 1.0])


def test_garbled_or_missing_admittances_fail(tmp_path):
    with pytest.raises(RuntimeError):
        nd.read_admittances(CASES / "jitter_admittance_garbled.txt", 3)
    with pytest.raises(RuntimeError):
        nd.read_admittances(tmp_path / "none.txt", 1)
    good = tmp_path / "good.txt"
    good.write_text("admittance 1 3e-4 -1e-5\nadmittance 0 1e-4 2e-4\n")
    assert nd.read_admittances(good, 2) == [complex(1e-4, 2e-4), complex(3e-4, -1e-5)]


def test_extracted_core_devices_are_grouped_by_their_nets():
    text = (CASES / "jitter_core_groups.spice").read_text()
    groups = nd.core_groups(text)
    assert groups == {
        "xcore.x0": "pair", "xcore.x1": "limiter", "xcore.x2": "coarse",
        "xcore.x3": "varactor_drive", "xcore.x4": "varactor_drive", "xcore.x5": "bias",
        "xcore.x6.r1": "capacitor_loss", "xcore.x7.r1": "coarse",
        "xcore.x8": "varactor_drive"}
    assert nd.group_of("xcore.x0", groups) == "pair"
    assert nd.group_of("xcore.xm1") == "pair"
    assert nd.group_of("xcore.x9", groups) == "other"


def test_core_groups_of_a_netlist_without_dco_core_fails():
    with pytest.raises(RuntimeError):
        nd.core_groups(".subckt other a b\n.ends\n")


def test_extracted_core_takes_the_place_of_the_schematic(tmp_path):
    extracted = CASES / "jitter_core_groups.spice"
    _, _, netlist, _ = nd.context("tt_1p20v_25c", tmp_path / "run", extracted)
    text = netlist.read_text()
    assert extracted.read_text() in text
    assert (ROOT / "spice" / "dco_core.sp").read_text() not in text
    assert (ROOT / "spice" / "coil_tank.sp").read_text() in text
    with pytest.raises(RuntimeError, match="no extracted netlist"):
        nd.context("tt_1p20v_25c", tmp_path / "other", tmp_path / "missing.spice")
