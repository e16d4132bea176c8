#!/usr/bin/env python3
"""Block benches, the post-divider switching bench and the banks bench at the
crossing corners of benches/crossings.toml, outside CI.

usage: crossings.py [--corners NAME ...] [--benches NAME ...] [--jobs N] [--out DIR]
                    [--extracted NETLIST] [--table-only]

Each run has its own folder under build/crossings/BENCH/CORNER.  The table
goes to build/crossings/table.md and every figure to results.json beside it.
The exit status is non-zero when a run fails or a check is missed.
"""

import argparse
import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import ngrun  # noqa: E402

CROSSINGS = ROOT / "benches" / "crossings.toml"
CONFIG = ROOT / "signoff" / "hohlok.toml"
BANKS_CELLS = ["dco_core", "coil_tank", "tank_wiring", "coil_feed", "dco_buffer", "bias_rppd"]
CORE_INCLUDE = re.compile(r"^(\.include\s+)spice/dco_core\.sp\s*$", re.MULTILINE | re.IGNORECASE)
TIMEOUT = 3600

# pass checks: bench -> (figure, min, max, reason)
# rows of the specification first, then each bench's own criteria and the design targets
CHECKS = {
    "banks": [
        ("f_low_ghz", None, 3.90, "band_low row"),
        ("f_high_ghz", 4.10, None, "band_high row"),
        ("overlap_pct", 30, None, "band_overlap row"),
        ("startup_gain", 2, None, "dco_startup row"),
        ("vgs_peak_v", None, 1.65, "gate_stress row"),
    ],
    "postdiv": [
        ("min_phase_ps", 112, None, "postdiv_min_phase row"),
    ],
    "bbpd_retime": [
        ("early_rise_ps", None, 4000, "early settles before the next rising reference edge"),
        ("early_fall_ps", None, 4000, "early settles before the next rising reference edge"),
        ("prop_settle_rise_ps", None, 4000, "prop within 1 % of vvar before the next rising edge"),
        ("prop_settle_fall_ps", None, 4000, "prop within 1 % of vss before the next rising edge"),
    ],
    "bbpd_saff": [
        ("sign_errors", None, 0, "right sign down to 1 ps from the measured threshold"),
        ("resolve_ps", None, 1000, "resolution 1 ps from the threshold within the 1 ns design target"),
    ],
    "bias_rppd": [
        ("vvar_v", 0.855, 0.945, "vvar within 5 % of its 0.9 V target"),
    ],
    "cml_div2": [
        ("ratio_4ghz", 1.95, 2.05, "divides by 2 at 4 GHz"),
        ("swing_v", 0.4, None, "swing for cml_to_cmos, which lost its edges at 0.31 V at ss_1p14v_m40c"),
    ],
    "cml_to_cmos": [
        ("period_ps", 495, 505, "2 GHz out from the 4 GHz input"),
        ("duty_pct", 40, 60, "duty cycle for the tspc stages"),
    ],
    "dco_core": [
        ("amp_v", 0.3, 0.7, "amplitude in the 0.3 to 0.7 V range of the varactor design"),
    ],
    "out_driver": [],
    "postdiv_block": [
        ("f_div1_ghz", 3.9, 4.1, "divide by 1"),
        ("f_div2_ghz", 1.95, 2.05, "divide by 2"),
        ("f_div4_ghz", 0.975, 1.025, "divide by 4"),
        ("f_sel11_ghz", 0.975, 1.025, "select 11 gives divide by 4"),
        ("min_phase_all_ps", 112, None, "no phase under the row's 112 ps at any code change"),
    ],
    "ref_buffer": [],
    "tspc_count16": [
        ("count_errors", None, 0, "counts, hold and clear read right at 2 GHz"),
        ("fmax_ghz", 2.25, None, "counts the highest raw frequency over 2, 2.25 GHz"),
    ],
    "tspc_div16": [
        ("realign_ps", None, 700, "first fb edge within 0.7 ns of the reference edge after hold"),
        ("fmax_ghz", 2.25, None, "divides the highest raw frequency over 2, 2.25 GHz"),
    ],
}


def benches():
    """Name, kind and path of every bench of the set, the dco_core ones last."""
    found = []
    for deck in sorted((ROOT / "benches" / "blocks").glob("*.sp")):
        name = "postdiv_block" if deck.stem == "postdiv" else deck.stem
        found.append((name, "deck", deck))
    found.append(("postdiv", "deck", ROOT / "benches" / "postdiv.sp"))
    found.append(("banks", "banks", ROOT / "benches" / "banks.py"))
    late = {"dco_core", "banks"}
    return [b for b in found if b[0] not in late] + [b for b in found if b[0] in late]


def corner_entry(name):
    """A crossing corner, or a corner of the locked limits for comparison."""
    for entry in tomllib.loads(CROSSINGS.read_text())["corner"]:
        if entry["name"] == name:
            return entry
    return ngrun.corner(name)


def cell_schematics():
    config = tomllib.loads(CONFIG.read_text())
    return {cell["name"]: ROOT / cell["schematic"] for cell in config["cell"]}


def wrapped_deck(deck, run_dir, extracted=None):
    """A deck written for signoff gets the header and every cell, as signoff gives them.
    With extracted, that netlist of dco_core takes the schematic's place in either form."""
    text = deck.read_text()
    if re.search(r"^\.include\s+header\.spice\s*$", text, re.MULTILINE | re.IGNORECASE):
        if not extracted or not CORE_INCLUDE.search(text):
            return deck
        target = Path(run_dir) / deck.name
        target.write_text(CORE_INCLUDE.sub(lambda match: match.group(1) + str(extracted), text))
        return target
    title, _, body = text.partition("\n")
    schematics = cell_schematics()
    if extracted:
        schematics["dco_core"] = Path(extracted)
    includes = [".include header.spice"]
    includes += [f".include {path}" for path in schematics.values()]
    target = Path(run_dir) / deck.name
    target.write_text(title + "\n" + "\n".join(includes) + "\n" + body)
    return target


def run_deck(deck, run_dir, extracted=None):
    log, cpu = ngrun.run_timed(wrapped_deck(deck, run_dir, extracted), run_dir, TIMEOUT)
    return ngrun.figures(log), cpu


def run_banks(entry, run_dir, extracted=None):
    header = run_dir / "header.spice"
    netlist = run_dir / "netlist.spice"
    netlist.write_text(ngrun.cells_netlist(BANKS_CELLS, extracted))
    env = dict(os.environ, OMP_NUM_THREADS="1",
               SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
               SIGNOFF_DIR=str(run_dir), SIGNOFF_CORNER=entry["name"],
               SIGNOFF_PROCESS=entry["process"], SIGNOFF_VDD=str(entry["vdd"]),
               SIGNOFF_TEMP=str(entry["temp"]), SIGNOFF_SEED="0")
    for key, value in entry.get("params", {}).items():
        env[f"SIGNOFF_{key.upper()}"] = str(value)
    with open(run_dir / "banks.out", "w") as out, open(run_dir / "banks.err", "w") as err:
        proc = subprocess.Popen([sys.executable, str(ROOT / "benches" / "banks.py")],
                                cwd=ROOT, env=env, stdout=out, stderr=err)
        _, status, usage = os.wait4(proc.pid, 0)
    cpu = usage.ru_utime + usage.ru_stime
    code = os.waitstatus_to_exitcode(status)
    if code != 0:
        reason = (run_dir / "banks.err").read_text(errors="replace").strip().splitlines()
        raise RuntimeError(f"banks failed in {run_dir}: {reason[-1] if reason else code}")
    return ngrun.figures((run_dir / "banks.out").read_text()), cpu


def judge(bench, values):
    results = []
    for figure, low, high, reason in CHECKS.get(bench, []):
        value = values.get(figure)
        ok = value is not None and (low is None or value >= low) and (high is None or value <= high)
        results.append({"figure": figure, "min": low, "max": high, "value": value,
                        "ok": ok, "reason": reason})
    return results


def verdict_of(result):
    if result["error"]:
        return "run failed"
    checks = judge(result["bench"], result["figures"])
    return "pass" if all(c["ok"] for c in checks) else "check missed"


def one(job, out, extracted=None):
    bench, kind, path, corner = job
    run_dir = out / bench / corner
    result = {"bench": bench, "corner": corner, "figures": {}, "cpu_s": None, "error": None,
              "core": "extracted" if extracted else "schematic"}
    try:
        entry = corner_entry(corner)
        if run_dir.exists():
            shutil.rmtree(run_dir)
        result["spice"] = spice_digest()
        result["bench_digest"] = hashlib.sha1(path.read_bytes()).hexdigest()[:10]
        if extracted:
            result["core_digest"] = hashlib.sha1(Path(extracted).read_bytes()).hexdigest()[:10]
        ngrun.prepare_entry(run_dir, entry)
        if kind == "banks":
            values, cpu = run_banks(entry, run_dir, extracted)
        else:
            values, cpu = run_deck(path, run_dir, extracted)
        if not values:
            raise RuntimeError(f"{bench} printed no figure (see {run_dir})")
        result["figures"] = values
        result["cpu_s"] = round(cpu, 1)
    except (RuntimeError, OSError, SystemExit) as error:
        result["error"] = str(error)
    result["checks"] = [] if result["error"] else judge(bench, result["figures"])
    result["verdict"] = verdict = verdict_of(result)
    cpu = f"{result['cpu_s']:.0f} s" if result["cpu_s"] is not None else "-"
    print(f"{bench} at {corner}: {verdict} ({cpu} CPU)", flush=True)
    return result


def spice_digest():
    digest = hashlib.sha1()
    for path in sorted((ROOT / "spice").glob("*.sp")):
        digest.update(path.name.encode() + b"\0" + path.read_bytes())
    return digest.hexdigest()[:10]


def source_state():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True).stdout.strip() or "unknown"
    changed = subprocess.run(["git", "status", "--porcelain", "--", "spice", "benches"],
                             cwd=ROOT, capture_output=True, text=True).stdout.split("\n")
    changed = [line[3:] for line in changed if line.strip()]
    return head, changed


def bound(check):
    if check["min"] is not None and check["max"] is not None:
        return f"{check['min']:g} to {check['max']:g}"
    if check["min"] is not None:
        return f">= {check['min']:g}"
    return f"<= {check['max']:g}"


def table(results, corners, bench_names):
    head, changed = source_state()
    lines = ["# Benches at the crossing corners", "",
             f"Sources at commit {head}" + (f", with local changes in {', '.join(changed)}."
                                            if changed else ", no local changes."), ""]
    lines += ["| Corner | Process | Supply (V) | Temperature (C) | res | cap | coil_q |",
              "|---|---|---|---|---|---|---|"]
    for corner in corners:
        entry = corner_entry(corner)
        lines.append(f"| {corner} | {entry['process']} | {entry['vdd']} | {entry['temp']} | "
                     f"{entry.get('res', 'typ')} | {entry.get('cap', 'typ')} | "
                     f"{entry.get('params', {}).get('coil_q', '-')} |")
    lines.append("")

    by_key = {(r["bench"], r["corner"]): r for r in results}
    lines += ["## Verdicts", "", "| Bench | " + " | ".join(corners) + " |",
              "|---|" + "---|" * len(corners)]
    for bench in bench_names:
        cells = []
        for corner in corners:
            result = by_key.get((bench, corner))
            cells.append(verdict_of(result) if result else "not run")
        lines.append(f"| {bench} | " + " | ".join(cells) + " |")
    lines.append("")

    for bench in bench_names:
        rows = [by_key.get((bench, corner)) for corner in corners]
        names = []
        for result in rows:
            for name in (result or {}).get("figures", {}):
                if name not in names:
                    names.append(name)
        lines += [f"## {bench}", "", "| Figure | " + " | ".join(corners) + " |",
                  "|---|" + "---|" * len(corners)]
        for name in names:
            cells = []
            for result in rows:
                value = (result or {}).get("figures", {}).get(name)
                cells.append("-" if value is None else f"{value:.4g}")
            lines.append(f"| {name} | " + " | ".join(cells) + " |")
        lines.append("| spice/ digest | " + " | ".join(
            (r or {}).get("spice") or "-" for r in rows) + " |")
        lines.append("| dco_core | " + " | ".join(
            "-" if not r else r.get("core", "schematic") + (
                f" ({r['core_digest']})" if r.get("core_digest") else "") for r in rows) + " |")
        lines.append("| bench digest | " + " | ".join(
            (r or {}).get("bench_digest") or "-" for r in rows) + " |")
        lines.append("| CPU (s) | " + " | ".join(
            "-" if not r or r["cpu_s"] is None else f"{r['cpu_s']:.0f}" for r in rows) + " |")
        lines.append("")
        checks = CHECKS.get(bench, [])
        if checks:
            lines += ["| Check | Bound | Reason | " + " | ".join(corners) + " |",
                      "|---|---|---|" + "---|" * len(corners)]
            for index, (figure, low, high, reason) in enumerate(checks):
                cells = []
                for result in rows:
                    if not result or result["error"]:
                        cells.append("no figure")
                    else:
                        ok = judge(bench, result["figures"])[index]["ok"]
                        cells.append("met" if ok else "missed")
                spec = {"min": low, "max": high}
                lines.append(f"| {figure} | {bound(spec)} | {reason} | " + " | ".join(cells) + " |")
            lines.append("")
        else:
            lines += ["The bench sets no pass criterion, so its figures are reported alone.", ""]
        for result in rows:
            if result and result["error"]:
                lines += [f"At {result['corner']} the run failed: {result['error']}", ""]
    return "\n".join(lines)


def main():
    every = benches()
    names = [b[0] for b in every]
    crossings = [entry["name"] for entry in tomllib.loads(CROSSINGS.read_text())["corner"]]
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", nargs="+", default=crossings,
                        help="crossing corners, or locked corners for comparison")
    parser.add_argument("--benches", nargs="+", default=names, choices=names)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default=str(ROOT / "build" / "crossings"))
    parser.add_argument("--extracted", help="this netlist of dco_core in place of its schematic "
                        "(make extract writes build/extracted/dco_core_merged.spice)")
    parser.add_argument("--table-only", action="store_true",
                        help="rewrite the table from results.json without running")
    args = parser.parse_args()

    # one ngspice process a worker, at most as many workers as cores
    jobs = max(1, min(args.jobs, os.cpu_count() or 1))
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for corner in args.corners:
        corner_entry(corner)
    if args.extracted and not Path(args.extracted).is_file():
        sys.exit(f"crossings: no netlist {args.extracted}")
    chosen = [b for b in every if b[0] in args.benches]
    work = [(bench, kind, path, corner) for bench, kind, path in chosen for corner in args.corners]
    results = []
    if not args.table_only:
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            results = list(pool.map(lambda job: one(job, out, args.extracted), work))

    # earlier runs of other benches or corners stay in the table, each with its spice/ digest
    store = out / "results.json"
    earlier = json.loads(store.read_text()) if store.exists() else []
    fresh = {(r["bench"], r["corner"]) for r in results}
    merged = [r for r in earlier if (r["bench"], r["corner"]) not in fresh] + results
    store.write_text(json.dumps(merged, indent=1) + "\n")
    corners = [c for c in crossings if any(r["corner"] == c for r in merged)]
    corners += [c for c in dict.fromkeys(r["corner"] for r in merged) if c not in corners]
    shown = [name for name in names if any(r["bench"] == name for r in merged)]
    (out / "table.md").write_text(table(merged, corners, shown))
    print(f"table: {out / 'table.md'}")
    failed = [r for r in results if r["verdict"] != "pass"]
    for result in failed:
        print(f"{result['bench']} at {result['corner']}: {result['verdict']}"
              + (f" ({result['error']})" if result["error"] else ""))
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
