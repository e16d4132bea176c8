import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))

import jitter_budget as jb  # noqa: E402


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


def test_slow_density():
    f = np.array([1e6, 1e7, 1e8, 1e9])
    values = np.array([1e-34, 1e-35, 1e-36, 0.0])
    result = jb.slow_density(f, values, np.array([1e4, 1e5, 3e6]))
    assert result == pytest.approx([1e-32, 1e-33, 1e-34 / 3], rel=1e-6)


def test_slow_divider_noise_raises_the_jitter():
    f = np.geomspace(1e3, jb.F_REF / 2, 200)
    dco = np.full(len(f), 1e-16)
    quiet, _, _ = jb.closed_loop(f, dco, 250e3, 1e6, 100e-15, 100e-15, -150, 1e-12)
    noisy, _, _ = jb.closed_loop(f, dco, 250e3, 1e6, 100e-15, 100e-15, -150, 1e-12,
                                 divider_slow=1e-30 * 1e6 / f)
    assert np.all(noisy["divider"] >= quiet["divider"])
    assert jb.integrate(f, noisy["divider"], 1e4, 4e7) > 1.5 * jb.integrate(
        f, quiet["divider"], 1e4, 4e7)
