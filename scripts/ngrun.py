#!/usr/bin/env python3
"""Run one ngspice deck at one corner of the locked limits or of a corners file, outside signoff.

usage: ngrun.py DECK --corner NAME [--corners-file TOML] [--seed N] [--out DIR]
                 [--param NAME=VALUE ...]

The run folder gets header.spice (kit models, standard cells and corner
parameters, in the same form that signoff writes for its own runs) and a
.spiceinit with the kit's OSDI models and one thread.  The deck includes
header.spice and finds project files through the source path.  Every
"name = number" line that the deck prints goes to figures.txt.
"""

import argparse
import os
import re
import shutil
import subprocess
import threading
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "hohlok.limits.toml"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def pdk_models():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        sys.exit("ngrun: PDK_ROOT is not set")
    kit = Path(pdk_root) / "ihp-sg13g2"
    if not kit.is_dir():
        sys.exit(f"ngrun: no ihp-sg13g2 kit under {pdk_root}")
    return kit


def corner(name):
    limits = tomllib.loads(LIMITS.read_text())
    for entry in limits["corner"]:
        if entry["name"] == name:
            return entry
    sys.exit(f"ngrun: no corner {name} in {LIMITS}")


def corner_in(path, name):
    """The [[corner]] entry NAME of a corners file such as benches/crossings.toml."""
    path = Path(path)
    if not path.is_file():
        sys.exit(f"ngrun: no corners file {path}")
    entries = tomllib.loads(path.read_text()).get("corner", [])
    for entry in entries:
        if entry.get("name") == name:
            return entry
    sys.exit(f"ngrun: no corner {name} in {path}")


def header(entry, seed):
    kit = pdk_models()
    models = kit / "libs.tech" / "ngspice" / "models"
    suffix = "_mismatch" if seed else ""
    res = entry.get("res", "typ")
    cap = entry.get("cap", "typ")
    hbt = entry.get("hbt", "typ")
    process = entry["process"]
    lines = [
        f"* {entry['name']}" + (f" sample {seed}" if seed else ""),
        f".lib {models}/cornerMOSlv.lib mos_{process}{suffix}",
        f".lib {models}/cornerMOShv.lib mos_{process}{suffix}",
        f".lib {models}/cornerRES.lib res_{res}{suffix}",
        f".lib {models}/cornerCAP.lib cap_{cap}{suffix}",
        f".lib {models}/cornerHBT.lib hbt_{hbt}{suffix}",
        f".lib {models}/cornerDIO.lib dio_{process}",
        f".include {models}/sg13g2_bondpad.lib",
        f".include {kit}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        f".option seed={seed or 1}",
        f".temp {entry['temp']}",
        f".param vdd={entry['vdd']}",
    ]
    for key, value in entry.get("params", {}).items():
        lines.append(f".param {key}={value}")
    return "\n".join(lines) + "\n"


def spiceinit():
    kit = pdk_models()
    osdi = kit / "libs.tech" / "ngspice" / "osdi"
    lines = [
        "set num_threads=1",
        "set ng_nomodcheck",
        "set norefvalue",
        "set numdgt=10",
    ]
    for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc"):
        lines.append(f"osdi {osdi}/{name}.osdi")
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    return "\n".join(lines) + "\n"


def prepare(run_dir, corner_name, seed=0):
    """Write header.spice and .spiceinit into run_dir and return it."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "header.spice").write_text(header(corner(corner_name), seed))
    (run_dir / ".spiceinit").write_text(spiceinit())
    return run_dir


def prepare_entry(run_dir, entry, seed=0):
    """As prepare, for a corner entry read from any corners file."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "header.spice").write_text(header(entry, seed))
    (run_dir / ".spiceinit").write_text(spiceinit())
    return run_dir


def cells_netlist(cells, extracted=None):
    """The cells' schematics as one text; extracted names a netlist of dco_core (make
    extract writes build/extracted/dco_core_merged.spice) that takes the schematic's place."""
    sources = [Path(extracted) if extracted and cell == "dco_core" else
               ROOT / "spice" / f"{cell}.sp" for cell in cells]
    missing = [str(path) for path in sources if not path.is_file()]
    if missing:
        raise RuntimeError(f"no netlist {', '.join(missing)}")
    return "".join(path.read_text() for path in sources)


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def run(deck, run_dir, timeout=3600):
    """Run ngspice in batch mode in run_dir; fail on any error."""
    return run_timed(deck, run_dir, timeout)[0]


def run_timed(deck, run_dir, timeout=3600, echo=True):
    """As run, and also give the CPU seconds of this ngspice process alone.

    The child is reaped with wait4, so two runs at once from two threads
    each get their own CPU time. With echo false a failed run's log stays in
    its run.log alone, for a caller that starts the run again.
    """
    deck = Path(deck)
    target = Path(run_dir) / deck.name
    if deck.resolve() != target.resolve():
        shutil.copy(deck, target)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    log_path = Path(run_dir) / "run.log"
    with open(log_path, "w") as log_file:
        proc = subprocess.Popen(["ngspice", "-b", target.name], cwd=run_dir, env=env,
                                stdout=log_file, stderr=subprocess.STDOUT)
        timer = threading.Timer(timeout, proc.kill)
        timer.start()
        try:
            _, status, usage = os.wait4(proc.pid, 0)
        finally:
            timer.cancel()
    proc.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    log = log_path.read_text(errors="replace")
    bad = [l for l in log.splitlines()
           if re.search(r"\berror\b|fatal|no such|could not|timestep too small",
                        l, re.IGNORECASE)]
    if proc.returncode != 0 or bad:
        if echo:
            sys.stderr.write(log[-4000:])
        reason = "; ".join(bad[:3]) or f"exit status {proc.returncode}"
        failed = RuntimeError(f"ngspice failed in {run_dir}: {reason}")
        failed.cpu = cpu
        raise failed
    return log, cpu


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt_1p20v_25c")
    parser.add_argument("--corners-file",
                        help="take --corner from this file, not from the locked limits")
    parser.add_argument("--seed", type=int, default=0)
    parser.add_argument("--out")
    parser.add_argument("--param", action="append", default=[])
    args = parser.parse_args()

    deck = Path(args.deck)
    out = Path(args.out) if args.out else ROOT / "build" / "bench" / deck.stem / args.corner
    if out.exists():
        shutil.rmtree(out)
    if args.corners_file:
        prepare_entry(out, corner_in(args.corners_file, args.corner), args.seed)
    else:
        prepare(out, args.corner, args.seed)
    if args.param:
        with open(out / "header.spice", "a") as handle:
            for item in args.param:
                handle.write(f".param {item}\n")
    try:
        log = run(deck, out)
    except (RuntimeError, subprocess.TimeoutExpired) as error:
        sys.exit(f"ngrun: {error}")
    values = figures(log)
    if not values:
        sys.exit(f"ngrun: {deck} printed no figure (see {out}/run.log)")
    (out / "figures.txt").write_text("".join(f"{k} = {v:.6g}\n" for k, v in values.items()))
    for key, value in values.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    main()
