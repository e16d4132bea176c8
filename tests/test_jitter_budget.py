import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))

import jitter_budget as jb  # noqa: E402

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
    kicks = jb.kick_times(PERIOD, count=24, spacing=5, settle=2e-9)
    t, undisturbed, kicked, stop = kicked_sinusoid(gamma, kicks)
    times, shifts = jb.matched_shifts(t, undisturbed, kicked)
    steps = jb.phase_steps(times, shifts, kicks, PERIOD, stop)
    phases = jb.kick_phases(t, undisturbed, kicks)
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


def test_isf_rms():
    assert jb.isf_rms([0.0, 1.0, 0.0]) == pytest.approx(math.sqrt(0.5))
    assert jb.isf_rms([0.5, 0.0, 1.0]) == pytest.approx(math.sqrt(0.75))


def test_isf_fit_refuses_too_few_kicks():
    with pytest.raises(ValueError):
        jb.fit_isf(np.linspace(0, 6, 5), np.ones(5))
    with pytest.raises(ValueError):
        jb.fit_isf(np.linspace(0, 6, 20), np.ones(19))


def test_integration_of_known_spectra():
    f = np.geomspace(1e3, 1e8, 300)
    assert jb.integrate(f, np.full(f.shape, 1e-20), 1e4, 4e7) == pytest.approx(
        1e-20 * (4e7 - 1e4), rel=1e-3)
    assert jb.integrate(f, 1e-8 / f ** 2, 1e4, 4e7) == pytest.approx(
        1e-8 * (1 / 1e4 - 1 / 4e7), rel=1e-3)


def test_integration_refuses_bad_input():
    f = np.geomspace(1e3, 1e8, 10)
    with pytest.raises(ValueError):
        jb.integrate(f, -np.ones(10), 1e4, 1e7)
    with pytest.raises(ValueError):
        jb.integrate(f, np.ones(10), 1e2, 1e7)
    with pytest.raises(ValueError):
        jb.integrate(f[::-1], np.ones(10), 1e4, 1e7)


def test_bang_bang_gain():
    assert jb.bang_bang_gain(1e-12) == pytest.approx(3.98942e11, rel=1e-5)
    assert jb.bang_bang_gain(2e-12) == pytest.approx(jb.bang_bang_gain(1e-12) / 2)
    for bad in (0.0, -1e-12, float("nan")):
        with pytest.raises(ValueError):
            jb.bang_bang_gain(bad)


def flat(density, points=4, frequencies=(1e4, 1e8)):
    return np.full((points, len(frequencies)), density)


def test_white_noise_through_a_cosine_isf():
    # generator on tank_p alone, h cos(phase): L = h^2 S / 2 / (2 (2 pi f)^2)
    h, density, points = 1e13, 1e-22, 8
    phases = 2 * np.pi * np.arange(points) / points
    found = {("p", band): flat(density, points) for band in ("low", "carrier")}
    found.update({(o, band): flat(0.0, points) for o in "n" for band in ("low", "carrier")})
    found.update({("d", band): flat(density, points) for band in ("low", "carrier")})
    found = {k: (v[:, :1] if k[1] == "carrier" else v) for k, v in found.items()}
    noise, varying, upconverted = jb.phase_noise(h * np.cos(phases), h * np.cos(phases + np.pi),
                                                 found, np.array([1e6]), np.array([1e4, 1e8]))
    expected = h ** 2 * density / 2 / (2 * (2 * np.pi * 1e6) ** 2)
    assert noise[0] == pytest.approx(expected, rel=1e-6)
    assert upconverted[0] == pytest.approx(0.0, abs=1e-9 * varying)


def test_low_frequency_noise_through_the_isf_mean():
    # a constant isf passes the low band at the offset and nothing from the carrier band
    h, points = 1e12, 8
    found = {("p", "carrier"): flat(1e-22, points)[:, :1], ("p", "low"): flat(4e-22, points),
             ("n", "carrier"): flat(0.0, points)[:, :1], ("n", "low"): flat(0.0, points),
             ("d", "carrier"): flat(1e-22, points)[:, :1], ("d", "low"): flat(4e-22, points)}
    gamma = np.full(points, h)
    noise, varying, _ = jb.phase_noise(gamma, gamma, found, np.array([1e6]), np.array([1e4, 1e8]))
    assert varying == pytest.approx(0.0, abs=1e-6 * h ** 2 * 1e-22)
    assert noise[0] == pytest.approx(h ** 2 * 4e-22 / (2 * (2 * np.pi * 1e6) ** 2), rel=1e-6)


def test_noise_file_by_device():
    frequencies, columns = jb.read_raw(CASES / "jitter_noise_two_devices.txt")
    assert list(frequencies) == [1e6, 1e7]
    totals = jb.device_densities(columns)
    assert sorted(totals) == ["xcore.xm1", "xtank.r1"]
    assert totals["xcore.xm1"][1] == pytest.approx(2.2e-22)
    assert jb.group_of("xcore.xm1") == "pair"
    assert jb.group_of("xcore.xd2") == "limiter"
    assert jb.group_of("xtank.r1") == "coils"
    assert jb.group_of("xbias.xbp1") == "bias"


def test_garbled_or_missing_noise_file_fails():
    with pytest.raises(RuntimeError):
        jb.read_raw(CASES / "jitter_noise_garbled.txt")
    with pytest.raises(RuntimeError):
        jb.read_raw(CASES / "no_such_file.raw")


def test_garbled_or_missing_waveform_fails(tmp_path):
    bad = tmp_path / "isf.txt"
    bad.write_text("0 1 2\n1e-12 nan 2\n")
    with pytest.raises(RuntimeError):
        jb.read_table(bad, ["t", "a", "b"])
    with pytest.raises(RuntimeError):
        jb.read_table(tmp_path / "none.txt", ["t", "a", "b"])


def test_params_and_loop_steps():
    params = jb.read_params(CASES / "model_params_tt.txt")
    fine, prop = jb.loop_steps(params)
    f0 = params["dco_f0_hz"]
    base = 1 + params["dco_coarse_share_5"]
    top = base + sum(params[f"dco_fine_share_{k}"] for k in range(7))
    assert fine == pytest.approx((f0 / math.sqrt(base) - f0 / math.sqrt(top)) / 127, rel=1e-9)
    middle = base + params["dco_fine_share_6"]
    assert prop == pytest.approx(f0 / math.sqrt(middle)
                                 - f0 / math.sqrt(middle + params["dco_prop_share"]), rel=1e-9)
    with pytest.raises(ValueError):
        jb.read_params(CASES / "jitter_params_garbled.txt")
    with pytest.raises(KeyError):
        jb.loop_steps({"dco_f0_hz": 4e9})


def test_limit_cycle_is_bounded_and_centred():
    offsets = jb.limit_cycle(250e3, 1e6)
    # one proportional step moves the edge 1 ps a cycle; the orbit spans a few of them
    assert 1e-12 <= np.ptp(offsets) <= 8e-12
    assert abs(np.mean(offsets)) < 2e-12


def test_flattening_names_inner_nets_and_keeps_kit_devices():
    definitions = jb.subcircuits((CASES / "jitter_flatten.sp").read_text())
    lines = jb.flatten("xdiv2 clk fb 0 cml_div2".split(), definitions)
    assert len(lines) == 6
    assert "xm1__xdiv2_xslave fb xdiv2_mid xdiv2_xslave_track 0 sg13_lv_nmos w=6u l=0.13u ng=2" \
        in lines
    assert "xm5__xdiv2_xmaster xdiv2_xmaster_track clk 0 0 sg13_lv_nmos w=12u l=0.13u ng=4" in lines
    assert "cw1__xdiv2_xmaster xdiv2_mid 0 2f" in lines
    assert jb.block_of("xm1__xdiv2_xslave") == "cml_div2"
    assert jb.block_of("xbias.xm3") == "bias_rppd"
    assert jb.block_of("rgrid") == "bench"


def test_flattening_refuses_a_missing_or_miswired_subcircuit():
    definitions = jb.subcircuits((CASES / "jitter_flatten.sp").read_text())
    with pytest.raises(RuntimeError):
        jb.flatten("xdiv2 clk fb cml_div2".split(), definitions)
    with pytest.raises(RuntimeError):
        jb.flatten("xbuf a b c d vb vdd 0 dco_buffer".split(), definitions)


def test_edge_sensitivity_of_a_decaying_node():
    times = np.linspace(0, 30e-12, 4)
    capacitance, slew, tau = 20e-15, 1e10, 10e-12
    omega = 2 * np.pi * jb.ADMITTANCE_HZ
    held = np.full(4, 1j * omega * capacitance)
    assert np.allclose(jb.edge_sensitivity(times, held, jb.ADMITTANCE_HZ, slew),
                       1 / (capacitance * slew))
    leaky = held + capacitance / tau
    expected = np.exp(-(times[-1] - times) / tau) / (capacitance * slew)
    assert np.allclose(jb.edge_sensitivity(times, leaky, jb.ADMITTANCE_HZ, slew), expected,
                       rtol=1e-9)
    with pytest.raises(RuntimeError):
        jb.edge_sensitivity(times, -held, jb.ADMITTANCE_HZ, slew)


def test_decision_sensitivity_and_white_variance():
    times = np.linspace(0, 100e-12, 4)
    sensitivity = jb.decision_sensitivity(times, np.full(4, 1e-3 + 0j), 1e10)
    assert np.allclose(sensitivity, 1e3)
    # white current S on an integrating node: variance h^2 S T / 2
    frequencies = np.array([1e6, 1e7, 1e9])
    white, slow = 1e-23, 9e-22
    densities = {"xm1__xsaff": np.tile([white + slow, white + slow / 10, white], (4, 1))}
    variance, density = jb.stage_jitter(times, sensitivity, densities, frequencies)
    assert variance["xm1__xsaff"] == pytest.approx(1e6 * white * 100e-12 / 2, rel=1e-9)
    assert density["xm1__xsaff"][0] == pytest.approx((1e3 * 100e-12) ** 2 * slow, rel=1e-9)
    assert density["xm1__xsaff"][1] == pytest.approx((1e3 * 100e-12) ** 2 * slow / 10, rel=1e-9)
    with pytest.raises(RuntimeError):
        jb.decision_sensitivity(times, np.zeros(4, dtype=complex), 1e10)


def test_time_weights_and_slow_density():
    assert np.allclose(jb.time_weights([0.0, 1.0, 3.0]), [0.5, 1.5, 1.0])
    with pytest.raises(ValueError):
        jb.time_weights([0.0, 2.0, 1.0])
    f = np.array([1e6, 1e7, 1e8, 1e9])
    values = np.array([1e-34, 1e-35, 1e-36, 0.0])
    result = jb.slow_density(f, values, np.array([1e4, 1e5, 3e6]))
    assert result == pytest.approx([1e-32, 1e-33, 1e-34 / 3], rel=1e-6)


def test_garbled_or_missing_admittances_fail(tmp_path):
    with pytest.raises(RuntimeError):
        jb.read_admittances(CASES / "jitter_admittance_garbled.txt", 3)
    with pytest.raises(RuntimeError):
        jb.read_admittances(tmp_path / "none.txt", 1)
    good = tmp_path / "good.txt"
    good.write_text("admittance 1 3e-4 -1e-5\nadmittance 0 1e-4 2e-4\n")
    assert jb.read_admittances(good, 2) == [complex(1e-4, 2e-4), complex(3e-4, -1e-5)]


def test_slow_divider_noise_raises_the_jitter():
    f = np.geomspace(1e3, jb.F_REF / 2, 200)
    dco = np.full(len(f), 1e-16)
    quiet, _, _ = jb.closed_loop(f, dco, 250e3, 1e6, 100e-15, 100e-15, -150, 1e-12)
    noisy, _, _ = jb.closed_loop(f, dco, 250e3, 1e6, 100e-15, 100e-15, -150, 1e-12,
                                 divider_slow=1e-30 * 1e6 / f)
    assert np.all(noisy["divider"] >= quiet["divider"])
    assert jb.integrate(f, noisy["divider"], 1e4, 4e7) > 1.5 * jb.integrate(
        f, quiet["divider"], 1e4, 4e7)


def test_extracted_core_devices_are_grouped_by_their_nets():
    text = (CASES / "jitter_core_groups.spice").read_text()
    groups = jb.core_groups(text)
    assert groups == {
        "xcore.x0": "pair", "xcore.x1": "limiter", "xcore.x2": "coarse",
        "xcore.x3": "varactor_drive", "xcore.x4": "varactor_drive", "xcore.x5": "bias",
        "xcore.x6.r1": "capacitor_loss", "xcore.x7.r1": "coarse",
        "xcore.x8": "varactor_drive"}
    assert jb.group_of("xcore.x0", groups) == "pair"
    assert jb.group_of("xcore.xm1") == "pair"
    assert jb.group_of("xcore.x9", groups) == "other"


def test_core_groups_of_a_netlist_without_dco_core_fails():
    with pytest.raises(RuntimeError):
        jb.core_groups(".subckt other a b\n.ends\n")


def test_extracted_core_takes_the_place_of_the_schematic(tmp_path):
    extracted = CASES / "jitter_core_groups.spice"
    _, _, netlist, _ = jb.context("tt_1p20v_25c", tmp_path / "run", extracted)
    text = netlist.read_text()
    assert extracted.read_text() in text
    assert (ROOT / "spice" / "dco_core.sp").read_text() not in text
    assert (ROOT / "spice" / "coil_tank.sp").read_text() in text
    with pytest.raises(RuntimeError, match="no extracted netlist"):
        jb.context("tt_1p20v_25c", tmp_path / "other", tmp_path / "missing.spice")
