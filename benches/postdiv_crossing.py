#!/usr/bin/env python3
"""The post-divider switching bench at the crossing ff_1p14v_125c of benches/crossings.toml.

signoff runs it as a command bench with no corner: whatever corner it is given, the deck
runs at the crossing, in $SIGNOFF_DIR/crossing. By hand it runs in build/postdiv_crossing/.
It prints min_phase_ps and exits non-zero when the run fails or the figure is missing.
"""

import os
import re
import shutil
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import ngrun  # noqa: E402

DECK = ROOT / "benches" / "postdiv.sp"
CROSSINGS = ROOT / "benches" / "crossings.toml"
CONFIG = ROOT / "signoff" / "hohlok.toml"
CORNER = "ff_1p14v_125c"
FIGURE = "min_phase_ps"

# a guard against a hung ngspice only; the run takes about 2.5 CPU minutes
TIMEOUT = 3600


def crossing(name):
    for entry in tomllib.loads(CROSSINGS.read_text()).get("corner", []):
        if entry.get("name") == name:
            return entry
    raise RuntimeError(f"no corner {name} in {CROSSINGS}")


def cell_schematics():
    config = tomllib.loads(CONFIG.read_text())
    return [ROOT / cell["schematic"] for cell in config["cell"]]


def write_deck(run_dir):
    """The signoff deck with the header and every cell included after its title line."""
    text = DECK.read_text()
    if re.search(r"^\.include\b", text, re.MULTILINE | re.IGNORECASE):
        raise RuntimeError(f"{DECK} has includes of its own; signoff supplies them")
    title, _, body = text.partition("\n")
    includes = [".include header.spice"]
    for path in cell_schematics():
        if not path.is_file():
            raise RuntimeError(f"no cell schematic {path}")
        includes.append(f".include {path}")
    deck = run_dir / DECK.name
    deck.write_text(title + "\n" + "\n".join(includes) + "\n" + body)
    return deck


def main():
    if os.environ.get("SIGNOFF_DIR"):
        run_dir = Path(os.environ["SIGNOFF_DIR"]) / "crossing"
    else:
        run_dir = ROOT / "build" / "postdiv_crossing"
    if run_dir.exists():
        shutil.rmtree(run_dir)

    try:
        ngrun.prepare_entry(run_dir, crossing(CORNER))
        log, cpu = ngrun.run_timed(write_deck(run_dir), run_dir, TIMEOUT)
    except (RuntimeError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"postdiv_crossing: {error}", file=sys.stderr)
        return 1

    value = ngrun.figures(log).get(FIGURE)
    if value is None:
        print(f"postdiv_crossing: no {FIGURE} in {run_dir / 'run.log'}", file=sys.stderr)
        return 1
    print(f"{FIGURE} = {value:.4g}")
    print(f"postdiv_crossing: {CORNER}, {cpu:.0f} s of CPU", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
