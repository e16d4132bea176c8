import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
EXAMPLE = CASES / "model_params_tt.txt"
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import jitter_budget as jb  # noqa: E402

spec = importlib.util.spec_from_file_location("model_run", ROOT / "model" / "run.py")
run = importlib.util.module_from_spec(spec)
sys.modules.setdefault("model_run", run)
spec.loader.exec_module(run)

PS = 1e-12
RATE = jb.F_REF
CYCLES = 2 ** 17


def tone(amplitude, frequency, cycles=CYCLES, phase=0.3):
    return amplitude * np.sin(2 * np.pi * frequency * np.arange(cycles) / RATE + phase)


# integration of a time interval error

def test_a_tone_in_the_band_gives_its_rms():
    assert jb.integrated_tie(tone(1 * PS, 1e6)) == pytest.approx(PS / math.sqrt(2), rel=0.01)
    assert jb.integrated_tie(tone(2 * PS, 1e6)) == pytest.approx(math.sqrt(2) * PS, rel=0.01)
    # two tones add in power, each wherever it falls among the bins
    both = tone(1 * PS, 1e6) + tone(1 * PS, 12.345e6, phase=1.1)
    assert jb.integrated_tie(both) == pytest.approx(PS, rel=0.01)


def test_tones_outside_the_band_are_left_out():
    inside = tone(1 * PS, 1e6)
    outside = tone(3 * PS, 2e3, phase=0.7) + tone(3 * PS, 60e6, phase=2.0)
    assert jb.integrated_tie(outside) < 0.01 * PS
    assert jb.integrated_tie(inside + outside) == pytest.approx(PS / math.sqrt(2), rel=0.01)
    # and a constant or a slow drift of the edge is no jitter in the band
    drift = 50 * PS + 1e-3 * PS * np.arange(CYCLES) / CYCLES
    assert jb.integrated_tie(inside + drift) == pytest.approx(PS / math.sqrt(2), rel=0.01)


def test_white_error_gives_the_band_share_of_its_variance():
    sigma = 1 * PS
    white = np.random.default_rng(3).normal(0, sigma, CYCLES)
    share = (jb.BAND[1] - jb.BAND[0]) / (RATE / 2)
    assert jb.integrated_tie(white) == pytest.approx(sigma * math.sqrt(share), rel=0.01)
    f, density = jb.tie_spectrum(white)
    assert np.mean(density[1:-1]) == pytest.approx(2 * sigma ** 2 / RATE, rel=0.01)
    assert f[1] == pytest.approx(RATE / jb.TIE_SEGMENT)


def test_a_factor_of_two_is_caught():
    # the rms of A sin is A / sqrt(2): a two-sided density or a lost window gain would miss it
    rms = jb.integrated_tie(tone(1 * PS, 1e6))
    for wrong in (PS, PS / 2, 2 * PS / math.sqrt(2)):
        assert abs(rms / wrong - 1) > 0.1


def test_too_short_or_bad_errors_fail():
    with pytest.raises(ValueError):
        jb.integrated_tie(tone(PS, 1e6, cycles=jb.TIE_SEGMENT - 1))
    with pytest.raises(ValueError):
        jb.integrated_tie(tone(PS, 1e6), segment=2 ** 12)  # 30 kHz bins for a 10 kHz edge
    with pytest.raises(ValueError):
        jb.integrated_tie(tone(PS, 1e6), band=(1e4, 70e6))
    bad = tone(PS, 1e6)
    bad[100] = np.nan
    with pytest.raises(ValueError):
        jb.integrated_tie(bad)
    with pytest.raises(ValueError):
        jb.integrated_tie(np.zeros((2, CYCLES)))


# the reference edge's jitter from its floor

def test_reference_edge_sigma_from_its_floor():
    # L = 1e-15 at 125 MHz: phase variance L f_ref = 1.25e-7 rad^2, sigma = 0.354 mrad, 450 fs
    assert jb.reference_edge_sigma(-150.0) == pytest.approx(450.16e-15, rel=1e-4)
    assert jb.reference_edge_sigma(-145.0) / jb.reference_edge_sigma(-150.0) == pytest.approx(
        10 ** 0.25)
    # edges with that jitter give back the floor: a timing density of 2 L / (2 pi f_ref)^2
    edges = np.random.default_rng(5).normal(0, jb.reference_edge_sigma(-150.0), CYCLES)
    _, density = jb.tie_spectrum(edges)
    floor = np.mean(density[1:-1]) * (2 * np.pi * RATE) ** 2 / 2
    assert 10 * math.log10(floor) == pytest.approx(-150.0, abs=0.1)
    # and the budget's reference term is the same density
    f = np.geomspace(1e3, RATE / 2, 50)
    parts, _, gain = jb.closed_loop(f, np.full(f.size, 1e-30), 250e3, 1e6, 1e-18, 1e-18, -150.0)
    low = np.abs(gain / (1 + gain)) ** 2
    assert parts["reference"] == pytest.approx(low * 2 * jb.reference_edge_sigma(-150.0) ** 2
                                               / RATE, rel=1e-6)


# the detector's quantization at its fixed point

def test_quantization_fixed_point_against_a_hand_value():
    # sigma^2 = R + (pi/2 - 1) sigma^2 through a unit transfer: sigma = sqrt(R / (2 - pi/2))
    rest = (1 * PS) ** 2
    sigma = jb.detector_sigma(lambda s: rest + jb.QUANTIZATION * s ** 2)
    assert jb.QUANTIZATION == pytest.approx(0.5707963, rel=1e-6)
    assert sigma == pytest.approx(1.52640 * PS, rel=1e-5)
    assert sigma == pytest.approx(math.sqrt(rest / (2 - math.pi / 2)), rel=1e-8)
    with pytest.raises(RuntimeError):
        jb.detector_sigma(lambda s: 4 * s ** 2)


def test_closed_loop_quantization_is_consistent():
    f = np.geomspace(1e3, RATE / 2, 400)
    dco = 1e-12 * (1e6 / f) ** 2
    args = (f, dco, 250e3, 1e6, 100e-15, 200e-15, -150.0)
    with_q, sigma, gain = jb.closed_loop(*args, lc_rms=0.7 * PS)
    without, sigma_without, _ = jb.closed_loop(*args, lc_rms=0.7 * PS, quantization=False)
    assert "quantization" not in without
    low = np.abs(gain / (1 + gain)) ** 2
    high = np.abs(1 / (1 + gain)) ** 2
    assert with_q["quantization"] == pytest.approx(low * 2 * jb.QUANTIZATION * sigma ** 2 / RATE)
    # sigma is the rms of the detector's input, the quantization through G / (1 + G) included
    sources = (with_q["dco"] / high + with_q["reference"] / low + with_q["detector"] / low
               + with_q["divider"] / low)
    variance = jb.integrate(f, high * sources + with_q["quantization"], f[0], f[-1])
    assert sigma == pytest.approx(math.sqrt(variance + (0.7 * PS) ** 2), rel=1e-6)
    # the term lowers the detector's gain and adds jitter
    assert sigma > sigma_without
    total = {k: sum(jb.integrate(f, v, *jb.BAND) for v in parts.values())
             for k, parts in (("with", with_q), ("without", without))}
    assert total["with"] > 1.5 * total["without"]


# the noisy run: seeds, sources and edge logs

def test_noise_seeds_are_fixed_and_their_own():
    first = run.noise_seeds(0)
    assert first == run.noise_seeds(0)
    assert sorted(first) == sorted(run.NOISE_SOURCES.values())
    assert len(set(first.values())) == 4
    assert all(0 < v < 2 ** 31 for v in first.values())
    assert set(run.noise_seeds(1).values()).isdisjoint(first.values())


SHORT = 1500
SETTLE = 600


def noisy(folder, sources, seed=0):
    return run.noisy_run(folder, EXAMPLE, sources, cycles=SHORT, seed=seed, settle=SETTLE)


def test_the_same_seed_gives_the_same_run_and_others_differ(tmp_path):
    sources = {"dco_jitter_s": 8e-15, "ref_jitter_s": 450e-15, "bbpd_noise_s": 100e-15,
               "div_jitter_s": 250e-15}
    first = noisy(tmp_path / "a", sources)
    again = noisy(tmp_path / "b", sources)
    other = noisy(tmp_path / "c", sources, seed=1)
    for name in ("ref", "fb", "output", "early"):
        assert np.array_equal(first[name], again[name])
        assert not np.array_equal(first[name], other[name])


def test_each_source_moves_what_it_names(tmp_path):
    # the reference's noise moves the reference edges from their grid, and only them
    ref = [noisy(tmp_path / f"ref{s}", {"ref_jitter_s": 450e-15}, s) for s in (0, 1)]
    for one in ref:
        assert np.std(one["ref"]) == pytest.approx(450e-15, rel=0.1)
        assert np.array_equal(one["fb"], one["output"])
    assert not np.allclose(ref[0]["ref"], ref[1]["ref"], rtol=0, atol=1e-16)
    # the dividers' noise moves the fb edge from the oscillator's, by its sigma
    div = noisy(tmp_path / "div", {"div_jitter_s": 250e-15})
    assert np.std(div["fb"] - div["output"]) == pytest.approx(250e-15, rel=0.1)
    assert np.max(np.abs(div["ref"])) < 1e-17
    # the oscillator's noise moves its phase: the edges, with ref on its grid and fb on the
    # oscillator's edge
    dco = [noisy(tmp_path / f"dco{s}", {"dco_jitter_s": 8e-15}, s) for s in (0, 1)]
    for one in dco:
        assert np.max(np.abs(one["ref"])) < 1e-17
        assert np.array_equal(one["fb"], one["output"])
    assert not np.allclose(dco[0]["output"], dco[1]["output"], rtol=0, atol=1e-16)
    # the detector's noise moves its decisions
    det = [noisy(tmp_path / f"det{s}", {"bbpd_noise_s": 300e-15}, s) for s in (0, 1)]
    assert not np.array_equal(det[0]["early"], det[1]["early"])
    for one in det:
        assert np.max(np.abs(one["ref"])) < 1e-17
        assert np.array_equal(one["fb"], one["output"])


def test_noisy_run_refuses_bad_sources(tmp_path):
    with pytest.raises(ValueError):
        run.noisy_run(tmp_path, EXAMPLE, {"dco_jitter_s": 0.0})
    with pytest.raises(ValueError):
        run.noisy_run(tmp_path, EXAMPLE, {"ref_jitter_s": -1e-15})
    with pytest.raises(ValueError):
        run.noisy_run(tmp_path, EXAMPLE, {"vco_jitter_s": 1e-15})


def write_log(path, cycles, noise=0.0, tracking=1, extra=""):
    ref = 1e-6 + np.arange(cycles) * run.PERIOD
    lines = []
    for n, t in enumerate(ref):
        lines.append(f"R {t:.15e} 64 {n % 2} {1 - tracking} {tracking}")
        lines.append(f"F {t + 2e-12:.15e} {noise:.6e}")
    path.write_text("\n".join(lines) + "\n" + extra)
    return ref


def test_noisy_edges_against_the_grid(tmp_path):
    write_log(tmp_path / "e.txt", 400, noise=1e-13)
    errors = run.noisy_edges(run.read_edges(tmp_path / "e.txt"), 300, 100)
    assert errors["ref"] == pytest.approx(np.zeros(300), abs=1e-18)
    assert errors["fb"] - errors["ref"] == pytest.approx(np.full(300, 2e-12), abs=1e-18)
    assert errors["fb"] - errors["output"] == pytest.approx(np.full(300, 1e-13), abs=1e-18)
    assert list(errors["early"][:2]) == [0, 1]


@pytest.mark.parametrize("extra", ["F 1.0e-6 x\n", "F 1.0e-6 1e-13 4\n", "R 1.0e-6 64 0 0\n",
                                   "F\n", "rubbish\n"])
def test_garbled_edge_logs_fail(tmp_path, extra):
    write_log(tmp_path / "e.txt", 400, extra=extra)
    with pytest.raises(ValueError):
        run.noisy_edges(run.read_edges(tmp_path / "e.txt"), 300, 100)


def test_too_short_or_untracked_edge_logs_fail(tmp_path):
    write_log(tmp_path / "short.txt", 399)
    with pytest.raises(ValueError):
        run.noisy_edges(run.read_edges(tmp_path / "short.txt"), 300, 100)
    write_log(tmp_path / "acquiring.txt", 400, tracking=0)
    with pytest.raises(run.ModelError):
        run.noisy_edges(run.read_edges(tmp_path / "acquiring.txt"), 300, 100)
    # a reference cycle without its feedback edge
    text = (tmp_path / "short.txt").read_text().splitlines()
    del text[501]
    (tmp_path / "gap.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(ValueError):
        run.noisy_edges(run.read_edges(tmp_path / "gap.txt"), 300, 50)
    # errors of a run shorter than one segment cannot be integrated
    write_log(tmp_path / "e.txt", 400)
    errors = run.noisy_edges(run.read_edges(tmp_path / "e.txt"), 300, 100)
    with pytest.raises(ValueError):
        jb.integrated_tie(errors["output"])
