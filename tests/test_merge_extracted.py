"""Tests of scripts/merge_extracted.py on small netlists in tests/cases/merge_extracted."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "merge_extracted"
sys.path.insert(0, str(ROOT / "scripts"))

from merge_extracted import merge  # noqa: E402


def devices(lines):
    out = {}
    for line in lines:
        if line.startswith("X") and "mos" in line:
            words = line.split()
            params = dict(re.findall(r"(\w+)=(\S+)", line))
            out[(words[2], float(params["w"]))] = (words, params)
    return out


def read(name):
    return (CASES / name).read_text().splitlines(keepends=True)


def test_fingers_merge_into_one_device_each():
    found = devices(merge(read("fingers.spice")))
    assert sorted(found) == [("g1", 1e-06), ("g1", 2e-06), ("g2", 1e-06)]
    words, params = found[("g1", 1e-06)]
    assert params["m"] == "3"
    # mean of the six junction areas (0.2, 0.4, 0.2, 0.2, 0.6, 0.2 pF-um2) and perimeters
    assert float(params["ad"]) == pytest.approx(0.3e-12)
    assert float(params["as"]) == pytest.approx(0.3e-12)
    assert float(params["pd"]) == pytest.approx(1.5e-6)
    assert params["pre_layout"] == "0"
    assert found[("g2", 1e-06)][1]["m"] == "1"
    assert found[("g1", 2e-06)][1]["m"] == "1"


def test_other_lines_are_kept_and_devices_stay_inside_the_subcircuit():
    lines = merge(read("fingers.spice"))
    assert "Cw0 d s 1e-15" in lines
    assert "X5 d s cap_cmim l=5u w=5u" in lines
    assert lines[-1].startswith(".ends")


def test_order_of_the_fingers_does_not_matter():
    lines = read("fingers.spice")
    body = [line for line in lines if line.startswith("X") and "mos" in line]
    rest = [line for line in lines if line not in body]
    flipped = rest[:2] + body[::-1] + rest[2:]
    a = devices(merge(lines))
    b = devices(merge(flipped))
    assert {k: (v[1]["m"], v[1]["ad"]) for k, v in a.items()} == \
        {k: (v[1]["m"], v[1]["ad"]) for k, v in b.items()}


@pytest.mark.parametrize("name", ["no_width.spice", "bad_number.spice", "no_ends.spice"])
def test_a_garbled_netlist_fails(name):
    with pytest.raises(ValueError):
        merge(read(name))


def test_the_command_fails_on_a_missing_file(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "merge_extracted.py"),
                             str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
