import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "chain.sp"

VDD = 1.2
EDGE = 4e-12
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15}

NO_EDGE = "chain: no fb edge after the settling time"
LOWEST = "chain: not divided by 32 at the lowest step"
THIN = "chain: a step below the first failure holds fewer than 2 fb periods"


def cards(text):
    """Logical netlist cards, each with its continuation lines, as written."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += "\n" + line
        else:
            joined.append(line)
    return joined


def control():
    text = DECK.read_text()
    start = text.index(".control")
    end = text.index(".endc") + len(".endc")
    return text[start:end]


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.lower())
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def value(text, names):
    if text.startswith("{"):
        return float(eval(text.strip("{}"), {}, dict(names)))
    return number(text)


class Geometry:
    """Parameters, phase ramp and steps of the deck, read from its own cards."""

    def __init__(self):
        text = DECK.read_text()
        self.lines = []
        self.names = {}
        for card in cards(text):
            word = card.split(maxsplit=1)[0].lower() if card.strip() else ""
            if word == ".param":
                self.lines.append(card)
                body = card.replace("\n+", " ")[len(".param"):]
                for name, expression in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", body):
                    self.names[name] = value(expression, self.names)
            elif word == ".csparam" or word == "vphi":
                self.lines.append(card)
            if word == "vphi":
                body = card.replace("\n+", " ")
                arguments = re.search(r"pwl\((.*)\)", body).group(1).split()
                values = [value(argument, self.names) for argument in arguments]
                self.ramp = list(zip(values[0::2], values[1::2]))
        self.p0 = self.names["p0"]
        self.cycles = self.names["cycles"]
        self.pstart = self.names["pstart"]
        self.pend = self.ramp[-1][1]
        count = len([name for name in self.names if re.fullmatch(r"f\d+", name)])
        self.ghz = [self.names[f"f{index}"] / 1e9 for index in range(1, count + 1)]

    def step(self, phase):
        return math.floor((phase - self.p0) / self.cycles)

    def start(self, step):
        return self.p0 + step * self.cycles

    def time(self, phase):
        for (t0, p0), (t1, p1) in zip(self.ramp, self.ramp[1:]):
            if p0 <= phase <= p1:
                return t0 + (phase - p0) / (p1 - p0) * (t1 - t0)
        raise ValueError(f"phase {phase} outside the ramp")


G = Geometry()


def divided(first=10.0, failure=None, divisor=32, stop=None):
    """Rising fb edges every 32 cycles from `first` cycles after settling; every period that
    would end at or above step `failure` lasts `divisor` cycles instead."""
    edges = [G.pstart + first]
    while True:
        following = edges[-1] + 32
        if failure is not None and G.step(following) >= failure:
            following = edges[-1] + divisor
        if following >= (G.pend if stop is None else G.start(stop)):
            return edges
        edges.append(following)


def inside(edges, step):
    return [index for index, edge in enumerate(edges) if G.step(edge) == step]


def moved(edges, step, delta, which=0):
    edges = list(edges)
    edges[inside(edges, step)[which]] += delta
    return edges


def square(rising, invert=False):
    """PWL points of a 0 to vdd wave that rises at the given phases and falls 16 cycles later,
    or halfway to a nearer rise."""
    falling = [min(a + 16, (a + b) / 2) for a, b in zip(rising, rising[1:])]
    if rising:
        falling.append(rising[-1] + 16)
    changes = sorted([(phase, VDD) for phase in rising] + [(phase, 0.0) for phase in falling])
    level = 0.0
    points = [(0.0, level)]
    for phase, new in changes:
        if phase >= G.pend:
            break
        t = G.time(phase)
        points += [(t - EDGE / 2, level), (t + EDGE / 2, new)]
        level = new
    if invert:
        points = [(t, VDD - v) for t, v in points]
    return " ".join(f"{t:.9e} {v:g}" for t, v in points)


def run(tmp_path, rising, invert=False):
    deck = tmp_path / "synthetic.sp"
    deck.write_text(
        "synthetic chain waveforms\n"
        + "\n".join(G.lines) + "\n"
        f"vdd vdd 0 {VDD}\n"
        f"vfb fb 0 pwl({square(rising, invert)})\n"
        + control() + "\n.end\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path,
                            capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    assert f"step {G.ghz[0]:g} GHz" in log, log
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, log


def assert_figure(figures, log, step):
    assert figures["f_max_ghz"] == pytest.approx(G.ghz[step], abs=1e-6), log


def assert_no_figure(figures, log, reason):
    assert "f_max_ghz" not in figures, log
    assert reason in log, log


def test_geometry_is_read():
    assert len(G.ghz) == 8
    assert G.p0 - G.pstart == pytest.approx(32)
    assert G.pend == pytest.approx(G.p0 + len(G.ghz) * G.cycles)
    assert G.step(divided()[1]) == 0


@pytest.mark.parametrize("good, divisor", [(2, 31), (5, 33), (0, 33), (6, 31)])
def test_known_answer(tmp_path, good, divisor):
    figures, log = run(tmp_path, divided(failure=good + 1, divisor=divisor))
    assert_figure(figures, log, good)
    assert f"step {G.ghz[good]:g} GHz: 2 fb periods of 32 cycles" in log
    assert f"step {G.ghz[good + 1]:g} GHz: not divided by 32" in log


def test_every_step_divided_gives_top_step(tmp_path):
    figures, log = run(tmp_path, divided())
    assert_figure(figures, log, len(G.ghz) - 1)


def test_stray_edge_before_settling_is_ignored(tmp_path):
    figures, log = run(tmp_path, [G.pstart / 3] + divided(failure=4, divisor=31))
    assert_figure(figures, log, 3)


@pytest.mark.parametrize("step, delta", [(1, -1.0), (1, 1.0), (6, -1.0), (6, 1.0)])
def test_single_bad_period(tmp_path, step, delta):
    figures, log = run(tmp_path, moved(divided(), step, delta))
    assert_figure(figures, log, step - 1)


@pytest.mark.parametrize("early, late", [(-1.0, 1.0), (1.0, -1.0)])
def test_first_failing_step_decides(tmp_path, early, late):
    figures, log = run(tmp_path, moved(moved(divided(), 2, early), 5, late))
    assert_figure(figures, log, 1)


@pytest.mark.parametrize("delta, good", [(0.4, 7), (-0.4, 7), (0.6, 2), (-0.6, 2)])
def test_half_cycle_tolerance(tmp_path, delta, good):
    figures, log = run(tmp_path, moved(divided(), 3, delta))
    assert_figure(figures, log, good)


@pytest.mark.parametrize("good, divisor", [(3, 31), (5, 33)])
def test_inverted_fb_keeps_the_answer(tmp_path, good, divisor):
    figures, log = run(tmp_path, divided(failure=good + 1, divisor=divisor), invert=True)
    assert_figure(figures, log, good)


@pytest.mark.parametrize("which", [0, 1])
def test_missing_edge_fails_its_step(tmp_path, which):
    edges = divided()
    del edges[inside(edges, 4)[which]]
    figures, log = run(tmp_path, edges)
    assert_figure(figures, log, 3)


def test_extra_edge_fails_its_step(tmp_path):
    edges = divided()
    index = inside(edges, 4)[0]
    edges.insert(index + 1, edges[index] + 3)
    figures, log = run(tmp_path, edges)
    assert_figure(figures, log, 3)


def test_stopped_fb_fails_the_step_it_stops_in(tmp_path):
    figures, log = run(tmp_path, divided(stop=6))
    assert_figure(figures, log, 5)


@pytest.mark.parametrize("rising, invert, reason", [
    ([], False, NO_EDGE),
    ([], True, NO_EDGE),
    ([G.pstart / 3], False, NO_EDGE),
    ([G.pstart + 10], False, LOWEST),
    (divided(failure=0, divisor=31), False, LOWEST),
    (divided(failure=0, divisor=16), False, LOWEST),
    (divided(failure=0, divisor=64), False, LOWEST),
    (divided(first=33.0), False, LOWEST),
], ids=["stuck_low", "stuck_high", "edge_only_before_settling", "single_edge", "by_31",
        "by_16", "by_64", "late_first_edge"])
def test_no_figure_without_division(tmp_path, rising, invert, reason):
    figures, log = run(tmp_path, rising, invert)
    assert_no_figure(figures, log, reason)


def thin(failure):
    """Edges 31.8 and 63.8 cycles into each step, two periods of 32.4 leave step 3 a single
    period, and periods of 33 from step `failure` on."""
    edges = divided(first=31.8, failure=failure, divisor=33, stop=3)
    edges += [edges[-1] + 32.4, edges[-1] + 64.8]
    while edges[-1] + 32 < G.pend:
        following = edges[-1] + 32
        if G.step(following) >= failure:
            following = edges[-1] + 33
        edges.append(following)
    return edges


def test_thin_step_below_failure_prints_no_figure(tmp_path):
    edges = thin(6)
    assert len(inside(edges, 3)) == 1
    figures, log = run(tmp_path, edges)
    assert_no_figure(figures, log, THIN)
    assert f"step {G.ghz[3]:g} GHz: 1 fb periods of 32 cycles" in log


def test_thin_step_above_failure_is_not_judged(tmp_path):
    figures, log = run(tmp_path, thin(2))
    assert_figure(figures, log, 1)
