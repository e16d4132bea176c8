#!/usr/bin/env python3
"""Supply power of each analog block at one corner, open loop with the output at 4.0 GHz.

The loop deck runs with a copy of hohlok_analog in which every instance takes vdd
through its own 0 V source, and the consumers of vvar take it through another.
"""

import argparse
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402
import measure  # noqa: E402
import ngrun  # noqa: E402

TOP = ROOT / "spice" / "hohlok_analog.sp"
START = 20e-9              # oscillator and dividers running
PERIODS = 4                # reference periods averaged
REF_FIRST = 5e-9
# The filter is never started, so it holds its reset code and the loop stays open.
FINE = 64
SEARCHES = 5
OUTPUT_TOLERANCE = 1e-3    # output against 32 feedback cycles, so the post-divider is at /1
BALANCE_LIMIT = 1.0        # percent, sum of the blocks against the supply
BIAS = "xbias"
SENSED = ("vdd", "vvar")
CODE_BUFFERS = "code_buffers"
NAMES = {"xbuffb": "dco_buffer_fb", "xbufout": "dco_buffer_out"}
# coarse codes nearest 4.0 GHz at fine 64 on the extracted core, from runs of this bench
COARSE_GUESS_EXTRACTED = {"tt_1p20v_25c": 18, "ss_1p14v_125c": 9, "ff_1p26v_m40c": 29}


def statements(lines):
    """Lines joined with their continuation lines, each with its line numbers."""
    joined = []
    for number, line in enumerate(lines):
        if line.startswith("+") and joined:
            joined[-1][0].append(number)
            joined[-1][1] += " " + line[1:].strip()
        else:
            joined.append([[number], line.strip()])
    return joined


def sense_supplies(text, subckt="hohlok_analog"):
    """The subcircuit with vdd, and vvar outside the bias block, through a 0 V source an instance.

    Gives the new text, each block's vdd sources and each block's vvar sources, in the
    order of the netlist. The standard-cell buffers of the codes and controls form one block.
    """
    lines = text.splitlines()
    begin = [n for n, line in enumerate(lines)
             if re.match(rf"\.subckt\s+{subckt}\b", line.strip(), re.IGNORECASE)]
    if len(begin) != 1:
        raise ValueError(f"{len(begin)} definitions of {subckt}, one expected")
    begin = begin[0]
    end = next((n for n in range(begin + 1, len(lines))
                if re.match(r"\.ends\b", lines[n].strip(), re.IGNORECASE)), None)
    if end is None:
        raise ValueError(f"{subckt} has no .ends")

    body = statements(lines[begin:end])
    ports, statement = body.pop(0)
    if "vdd" not in statement.lower().split():
        raise ValueError(f"{subckt} has no vdd port")

    rewritten = [lines[begin + n] for n in ports]
    blocks, loads = {}, {}
    for numbers, statement in body:
        words = statement.split()
        nodes = [w.lower() for w in words[1:] if "=" not in w]
        if not words or words[0].startswith("*") or not (
                words[0].lower().startswith("x") or "vdd" in nodes):
            rewritten += [lines[begin + n] for n in numbers]
            continue
        instance = words[0].lower()
        if not instance.startswith("x"):
            raise ValueError(f"{instance} is on vdd outside every block")

        cell = nodes.pop()
        sensed = [net for net in SENSED
                  if net in nodes and not (net == "vvar" and instance == BIAS)]
        if "vdd" not in sensed:
            raise ValueError(f"{instance} has no vdd pin")
        for net in sensed:
            words = [words[0]] + [f"{net}_{instance}_pin" if w.lower() == net else w
                                  for w in words[1:]]
        rewritten.append(" ".join(words))
        rewritten += [f"{net}_{instance} {net} {net}_{instance}_pin 0" for net in sensed]

        name = NAMES.get(instance, CODE_BUFFERS if cell.startswith("sg13g2_") else cell)
        if name in blocks and name != CODE_BUFFERS:
            raise ValueError(f"two instances are named {name}; give {instance} its own name")
        blocks.setdefault(name, []).append(f"vdd_{instance}")
        if "vvar" in sensed:
            loads.setdefault(name, []).append(f"vvar_{instance}")

    if not blocks:
        raise ValueError(f"{subckt} has no instance")
    out = lines[:begin] + rewritten + lines[end:]
    return "\n".join(out) + "\n", blocks, loads


def block_power(t, currents, vdd, edges, periods=PERIODS):
    """Mean supply power of each current over whole periods, from the first edge to edge `periods`.

    currents maps a name to the current it draws from the supply (A), sampled at t.
    """
    t = np.asarray(t, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if t.ndim != 1 or t.size < 2 or not np.all(np.diff(t) > 0):
        raise ValueError("time is not a rising sequence")
    if edges.size < periods + 1 or not np.all(np.diff(edges[:periods + 1]) > 0):
        raise ValueError(f"{edges.size} rising edges, {periods + 1} needed")
    start, stop = edges[0], edges[periods]
    if start < t[0] or stop > t[-1]:
        raise ValueError(f"window {start:.4e} to {stop:.4e} s outside the waveform")
    if not currents:
        raise ValueError("no current given")

    # exact ends, so whole periods are integrated
    grid = np.concatenate([[start], t[(t > start) & (t < stop)], [stop]])
    powers = {}
    for name, current in currents.items():
        current = np.asarray(current, dtype=float)
        if current.shape != t.shape or not np.all(np.isfinite(current)):
            raise ValueError(f"{name}: no readable current")
        powers[name] = vdd * np.trapezoid(np.interp(grid, t, current), grid) / (stop - start)
    return powers


def context(args):
    name = args.corner + (f"_seed{args.seed}" if args.seed else "") + \
        ("_extracted" if args.extracted else "")
    run_dir = Path(args.out) if args.out else ROOT / "build" / "power" / name
    if run_dir.exists():
        shutil.rmtree(run_dir)
    ngrun.prepare(run_dir, args.corner, args.seed)
    netlist = run_dir / "cells.spice"
    netlist.write_text(ngrun.cells_netlist(loop.CELLS, args.extracted))
    vdd = float(ngrun.corner(args.corner)["vdd"])
    return run_dir, (run_dir / "header.spice").resolve(), netlist.resolve(), vdd


def nodeset(text):
    """.nodeset lines from the .ic lines that ngspice's wrnodev writes."""
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.startswith("*"):
            continue
        match = re.fullmatch(r"\.ic\s+v\(([^()\s]+)\)\s*=\s*(\S+)", line.strip())
        try:
            if not match:
                raise ValueError
            value = float(match.group(2))
            if not np.isfinite(value):
                raise ValueError
        except ValueError:
            raise ValueError(f"node voltages, line {number}: "
                             f"cannot parse {line.strip()!r}") from None
        lines.append(f".nodeset v({match.group(1)})={value:.9g}")
    if not lines:
        raise ValueError("node voltages: no node")
    return "\n".join(lines) + "\n"


def run(run_dir, header, netlist, top, vdd, coarse, columns):
    """One open-loop run with the reference running; the waveform and its CPU seconds."""
    before = int(np.ceil((START - REF_FIRST) / loop.PERIOD))
    edges = before + PERIODS + 1
    stop = REF_FIRST + (edges - 1) * loop.PERIOD + 1e-9
    probes = ["clk_out_p", "clk_out_n"]
    settings = (header, netlist, vdd, coarse, FINE, REF_FIRST, edges, None, stop)

    # With the 0 V sources in place the operating point failed at ss_1p14v_125c (gmin and
    # source stepping both), so it starts from that of the same deck without them.
    plain = loop.deck(*settings, "op")
    if "\n.control\n" not in plain:
        raise RuntimeError("the loop deck has no .control section")
    circuit = plain[:plain.index("\n.control\n") + 1]
    (run_dir / "op_nodes.txt").unlink(missing_ok=True)
    (run_dir / "op.sp").write_text(circuit + ".control\nset num_threads=1\nop\n"
                                   "wrnodev op_nodes.txt\n.endc\n.end\n")
    _, cpu = ngrun.run_timed(run_dir / "op.sp", run_dir)
    (run_dir / "nodeset.spice").write_text(nodeset((run_dir / "op_nodes.txt").read_text()))

    text = loop.deck(*settings, "power", probes=probes, analog_top=top,
                     saves=[f"i(v.xtop.{column})" for column in columns])
    text = text.replace("\n.control\n", f"\n.include {run_dir.resolve() / 'nodeset.spice'}\n"
                        ".control\n", 1)
    wave, seconds = loop.simulate(run_dir, text, "power", probes + list(columns))
    return wave, cpu + seconds


def frequencies(wave, vdd, window):
    """Oscillator frequency from the feedback divider, and output frequency, in the window."""
    t = wave["t"]
    start, stop = window
    fb = measure.crossings(t, wave["fb"], vdd / 2, "rise")
    fb = fb[(fb > start) & (fb < stop)]
    out = measure.crossings(t, wave["clk_out_p"] - wave["clk_out_n"], 0.0, "rise")
    out = out[(out > start) & (out < stop)]
    if len(fb) < 2 or len(out) < 2:
        raise RuntimeError(f"{len(fb)} feedback and {len(out)} output edges in the window")
    return (32 * (len(fb) - 1) / (fb[-1] - fb[0]),
            (len(out) - 1) / (out[-1] - out[0]))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt_1p20v_25c")
    parser.add_argument("--seed", type=int, default=0)
    parser.add_argument("--out")
    parser.add_argument("--extracted", help="this netlist of dco_core for its schematic "
                        "(make extract writes build/extracted/dco_core_merged.spice)")
    parser.add_argument("--coarse", type=int, help="coarse code of the first run")
    args = parser.parse_args()

    wall = time.time()
    run_dir, header, netlist, vdd = context(args)
    loop.compile_logic(run_dir)
    text, blocks, loads = sense_supplies(TOP.read_text())
    top = run_dir / "hohlok_analog_sensed.sp"
    top.write_text(f"* generated by benches/power_blocks.py from {TOP.relative_to(ROOT)}: "
                   "supplies through 0 V sources\n" + text)
    columns = [s for group in (blocks, loads) for sources in group.values() for s in sources]

    # coarse search at fine 64, each step a whole power run
    guesses = COARSE_GUESS_EXTRACTED if args.extracted else loop.COARSE_GUESS
    coarse = args.coarse if args.coarse is not None else guesses.get(args.corner, 32)
    cpu = 0.0
    for _ in range(SEARCHES):
        wave, seconds = run(run_dir, header, netlist, top, vdd, coarse, columns)
        cpu += seconds
        ref = measure.crossings(wave["t"], wave["ref"], vdd / 2, "rise")
        ref = ref[ref > START]
        if len(ref) < PERIODS + 1:
            raise RuntimeError(f"{len(ref)} reference edges after {START * 1e9:g} ns, "
                               f"{PERIODS + 1} needed")
        window = (ref[0], ref[PERIODS])
        f_dco, f_out = frequencies(wave, vdd, window)
        print(f"run at coarse {coarse} fine {FINE}: {f_dco / 1e9:.6f} GHz")
        if abs(f_dco - loop.F_TARGET) <= loop.TEN_REACH:
            break
        coarse = loop.next_coarse(coarse, f_dco)
    else:
        raise RuntimeError(f"no coarse code puts the oscillator within "
                           f"{loop.TEN_REACH / 1e6:.0f} MHz of the target")
    if abs(f_out / f_dco - 1) > OUTPUT_TOLERANCE:
        raise RuntimeError(f"output at {f_out / 1e9:.6f} GHz, oscillator at {f_dco / 1e9:.6f} GHz")

    currents = {name: sum(wave[s] for s in sources) for name, sources in blocks.items()}
    powers = block_power(wave["t"], currents, vdd, ref)
    shares = block_power(wave["t"], {name: sum(wave[s] for s in sources)
                                      for name, sources in loads.items()}, vdd, ref)
    supply = block_power(wave["t"], {"supply": -wave["isup"]}, vdd, ref)["supply"]
    total_by_period = [block_power(wave["t"], {"total": -wave["isup"]}, vdd, ref[k:k + 2], 1)
                       ["total"] for k in range(PERIODS)]
    total = sum(powers.values())
    if not np.all(np.isfinite(list(powers.values()) + [supply])) or supply <= 0:
        raise RuntimeError(f"no usable power figure (supply {supply:g} W)")
    balance = 100 * (total - supply) / supply

    print(f"coarse = {coarse}")
    print(f"fine = {FINE}")
    print(f"f_dco_ghz = {f_dco / 1e9:.6f}")
    print(f"f_out_ghz = {f_out / 1e9:.6f}")
    print(f"window_start_ns = {window[0] * 1e9:.3f}")
    print(f"window_stop_ns = {window[1] * 1e9:.3f}")
    for name, value in powers.items():
        print(f"power_{name}_mw = {value * 1e3:.4f}")
    print(f"power_total_mw = {total * 1e3:.4f}")
    print(f"power_supply_mw = {supply * 1e3:.4f}")
    # the receiver pair and the tie cells of the deck, outside hohlok_analog
    print(f"power_outside_mw = {(supply - total) * 1e3:.4f}")
    # part of the bias block's power that it delivers on vvar to each consumer
    for name, value in shares.items():
        print(f"vvar_{name}_uw = {value * 1e6:.3f}")
    spread = (max(total_by_period) - min(total_by_period)) / supply
    print(f"supply_period_spread_pct = {100 * spread:.3f}")
    print(f"balance_pct = {balance:.3f}")
    print(f"cpu_minutes = {cpu / 60:.2f}")
    print(f"wall_minutes = {(time.time() - wall) / 60:.2f}")
    verdict = "pass" if abs(balance) <= BALANCE_LIMIT else "fail"
    print(f"check: sum of the blocks {total * 1e3:.3f} mW against the supply's "
          f"{supply * 1e3:.3f} mW, {balance:+.3f} % (limit {BALANCE_LIMIT:g} %): {verdict}")
    if verdict == "fail":
        raise RuntimeError("the blocks do not add up to the supply's power")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, subprocess.CalledProcessError, OSError) as error:
        sys.exit(f"power_blocks: {error}")
