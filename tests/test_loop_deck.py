"""Tests of the held latch state in the loop deck of benches/loop.py."""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
import ngrun  # noqa: E402

HELD = re.compile(r"^\.ic v\(([^()\s]+)\)=(\S+)$")


def held(vdd):
    values = {}
    for line in loop.held_state(vdd):
        match = HELD.match(line)
        assert match, line
        values[match.group(1)] = float(match.group(2))
    return values


def statements(path):
    """Statements of a netlist, continuation lines joined, comments dropped, lower case."""
    joined = []
    for line in Path(path).read_text().lower().splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def subcircuits(paths):
    """Each subcircuit's ports, nodes and instances (instance name to cell)."""
    cells, current = {}, None
    for path in paths:
        for statement in statements(path):
            words = [w for w in statement.split() if "=" not in w]
            if words[0] == ".subckt":
                current = {"ports": set(words[2:]), "nodes": set(), "instances": {}}
                cells[words[1]] = current
            elif words[0] == ".ends":
                current = None
            elif current is not None and not words[0].startswith("."):
                if words[0].startswith("x"):
                    current["instances"][words[0]] = words[-1]
                    current["nodes"].update(words[1:-1])
                else:
                    current["nodes"].update(words[1:3])
    return cells


@pytest.fixture(scope="module")
def cells():
    kit = ngrun.pdk_models() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    sources = [ROOT / "spice" / f"{c}.sp" for c in loop.CELLS + loop.UPPER] + [kit]
    return subcircuits(sources)


def test_every_held_node_is_an_inner_node_of_the_schematic(cells):
    # A port takes the name of the net outside it, so a held node must be inner to its cell.
    for name in held(1.2):
        path = name.split(".")
        assert path[0] == "xtop"
        cell = "hohlok_analog"
        for instance in path[1:-1]:
            assert instance in cells[cell]["instances"], f"{name}: no {instance} in {cell}"
            cell = cells[cell]["instances"][instance]
        node = path[-1]
        assert node in cells[cell]["nodes"] and node not in cells[cell]["ports"], \
            f"{name}: {node} is not an inner node of {cell}"


def test_latches_held_opposite_and_in_one_state():
    values = held(1.2)
    for true, complement in [("xtop.xc2c.c_p", "xtop.xc2c.c_n"), ("xtop.decide", "xtop.decide_b"),
                             ("xtop.xdiv16.split", "xtop.xdiv16.split_b")]:
        assert {values[true], values[complement]} == {0.0, 1.2}

    # clk2g follows div2_p through cml_to_cmos, and the master tracks the inverted output
    assert values["xtop.xc2c.c_n"] == 1.2 and values["xtop.div2_p"] < values["xtop.div2_n"]
    assert values["xtop.xdiv2.mid_p"] > values["xtop.xdiv2.mid_n"]

    # the decision retimed into hold, the detector precharged while ref is low
    assert values["xtop.decide"] == values["xtop.xretime.xflop.net4"] == 1.2
    assert values["xtop.xsaff.set_b"] == values["xtop.xsaff.reset_b"] == 1.2

    # c4 high keeps clk4 low, and every select flop and latch holds 0
    assert values["xtop.xpost.c4_p"] > values["xtop.xpost.c4_n"]
    assert all(values[f"xtop.xpost.xs{n}.net5"] == 0.0 for n in range(6))
    for q in ("e1", "e2", "r1a", "r1d", "l1", "r2c", "h2"):
        assert values[f"xtop.xpost.{q}_p"] < values[f"xtop.xpost.{q}_n"]


def test_levels_follow_the_supply():
    low, high = held(1.14), held(1.26)
    assert low["xtop.xc2c.c_n"] == 1.14 and high["xtop.xc2c.c_n"] == 1.26
    assert low["xtop.div2_p"] == pytest.approx(0.76) and high["xtop.div2_p"] == pytest.approx(0.84)


def test_deck_holds_the_state_before_its_control_section(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header with the standard cells: sg13g2_stdcell\n")
    text = loop.deck(header, tmp_path / "cells.spice", 1.2, 29, 64, 50e-9, 1, None, 51e-9, "t")
    body = text[:text.index("\n.control\n")]
    assert [line for line in body.splitlines() if line.startswith(".ic ")] == loop.held_state(1.2)
    assert ".ic " not in text[text.index("\n.control\n"):]


def test_a_dropped_ic_fails_the_run(tmp_path, monkeypatch):
    log = "Warning : IC on non-existent node - xtop.xc2c.c_p, ignored\n"
    monkeypatch.setattr(loop.ngrun, "run_timed", lambda *args, **kwargs: (log, 1.0))
    with pytest.raises(RuntimeError, match="non-existent node"):
        loop.simulate(tmp_path, "deck\n", "t")
