import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import crossings  # noqa: E402


def test_signoff_deck_gets_the_extracted_core(tmp_path):
    core = tmp_path / "core.spice"
    core.write_text(".subckt dco_core a b\n.ends\n")
    (tmp_path / "run").mkdir()
    bare = tmp_path / "plain.sp"
    bare.write_text("title\nx1 a b dco_core\n")
    text = crossings.wrapped_deck(bare, tmp_path / "run", core).read_text()
    assert f".include {core}" in text
    assert "spice/dco_core.sp" not in text
    schematic = crossings.wrapped_deck(bare, tmp_path / "run").read_text()
    assert "spice/dco_core.sp" in schematic and str(core) not in schematic


def test_block_deck_include_is_swapped(tmp_path):
    deck = tmp_path / "dco_core.sp"
    deck.write_text("title\n.include header.spice\n.include spice/dco_core.sp\n"
                    ".include spice/coil_tank.sp\n")
    core = tmp_path / "core.spice"
    core.write_text("")
    (tmp_path / "run").mkdir()
    text = crossings.wrapped_deck(deck, tmp_path / "run", core).read_text()
    assert f".include {core}\n" in text
    assert ".include spice/coil_tank.sp" in text
    assert "spice/dco_core.sp" not in text
    assert crossings.wrapped_deck(deck, tmp_path / "run") == deck


def test_missing_core_netlist_fails(tmp_path):
    with pytest.raises(RuntimeError):
        crossings.ngrun.cells_netlist(crossings.BANKS_CELLS, tmp_path / "absent.spice")
