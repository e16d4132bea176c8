#!/usr/bin/env python3
"""Phase error of the two starts of benches/smoke_loop.sp, from its VCD of digital nodes."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import measure  # noqa: E402

PERIOD = 8e-9
WINDOW = 10e-12
CYCLES = 100
GEAR_SHIFT_CYCLES = 64
FINE_BITS = [f"f{n}" for n in range(6, -1, -1)]
SIGNALS = ["ref", "fb", "start", "start_tracking", "tracking", "acquiring"] + FINE_BITS


def read_vcd(path):
    """Value changes of every scalar signal, as name -> list of (time in s, value)."""
    names = {}
    changes = {}
    scale = None
    time = None
    with open(path, encoding="ascii") as handle:
        words = handle.read().split()
    index = 0
    while index < len(words):
        word = words[index]
        if word == "$timescale":
            amount, unit = words[index + 1], words[index + 2]
            units = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
            if unit not in units or words[index + 3] != "$end":
                raise ValueError(f"cannot read the time scale {amount} {unit}")
            scale = float(amount) * units[unit]
            index += 4
        elif word == "$var":
            code, name = words[index + 3], words[index + 4]
            names[code] = name
            changes[name] = []
            index = words.index("$end", index) + 1
        elif word in ("$dumpvars", "$dumpall", "$dumpon", "$dumpoff", "$end"):
            index += 1
        elif word.startswith("$"):
            index = words.index("$end", index) + 1
        elif word.startswith("#"):
            if scale is None:
                raise ValueError("time before $timescale")
            time = int(word[1:]) * scale
            index += 1
        else:
            value, code = word[0], word[1:]
            if code not in names:
                raise ValueError(f"value change for unknown signal {code!r}")
            changes[names[code]].append((0.0 if time is None else time, value))
            index += 1
    missing = [name for name in SIGNALS if name not in changes]
    if missing:
        raise ValueError(f"signals missing from {path}: {missing}")
    return changes


def rising(changes):
    times = []
    last = None
    for time, value in changes:
        if value == "1" and last != "1":
            times.append(time)
        last = value
    return np.array(times)


def value_before(changes, when):
    """Value held just before time when."""
    value = "x"
    for time, new in changes:
        if time >= when:
            break
        value = new
    return value


def code_before(changes, when):
    bits = [value_before(changes[name], when) for name in FINE_BITS]
    if any(bit not in "01" for bit in bits):
        raise ValueError(f"fine code unknown at {when:.4e} s")
    return int("".join(bits), 2)


def start_edge(ref, pulse):
    """Index of the first reference edge at which the pulse is high."""
    for index, edge in enumerate(ref):
        if value_before(pulse, edge) == "1":
            return index
    raise ValueError("the start pulse meets no reference edge")


def summary(label, changes, ref, fb, first):
    edges = ref[first:first + CYCLES + 1]
    if edges.size != CYCLES + 1:
        raise ValueError(f"{label}: {edges.size} reference edges after the start, {CYCLES + 1} needed")
    offsets = measure.phase_offsets(edges, fb, PERIOD)
    final = float(np.mean(offsets[-measure.FINAL_CYCLES:]))
    held = measure.hold_cycles(offsets, WINDOW)
    settle = measure.settle_time(edges, offsets, WINDOW, edges[0])
    codes = [code_before(changes, edge) for edge in edges[-measure.FINAL_CYCLES:]]

    trajectory = " ".join(f"{value * 1e12:.1f}" for value in offsets[::10])
    print(f"{label} offset every 10 cycles (ps): {trajectory}")
    print(f"{label}_start_ps = {offsets[0] * 1e12:.3f}")
    print(f"{label}_final_ps = {final * 1e12:.3f}")
    print(f"{label}_settle_ns = {settle * 1e9:.3f}")
    print(f"{label}_hold_cycles = {held}")
    print(f"{label}_fine_final = {np.mean(codes):.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("vcd", help="VCD written by eprvcd in the run folder")
    args = parser.parse_args(argv)

    try:
        changes = read_vcd(args.vcd)
        ref = rising(changes["ref"])
        fb = rising(changes["fb"])
        first = start_edge(ref, changes["start"])
        restart = start_edge(ref, changes["start_tracking"])

        # the filter must have answered: acquisition right after the start edge,
        # the gear shift at least 64 cycles later, tracking after the restart
        acquiring = rising(changes["acquiring"])
        if acquiring.size == 0 or not 0 < acquiring[0] - ref[first] < PERIOD / 2:
            raise ValueError("the filter did not enter the acquisition gear at the start edge")
        tracking = rising(changes["tracking"])
        shifts = (tracking - ref[first]) / PERIOD
        shifts = shifts[(shifts > 0) & (tracking < ref[restart])]
        if shifts.size and shifts[0] < GEAR_SHIFT_CYCLES:
            raise ValueError(f"gear shift after {shifts[0]:.2f} cycles, fewer than {GEAR_SHIFT_CYCLES}")
        if value_before(changes["acquiring"], ref[restart] + PERIOD / 2) != "0" or \
                value_before(changes["tracking"], ref[restart] + PERIOD / 2) != "1":
            raise ValueError("the filter is not in the tracking gear after the restart")

        summary("acq", changes, ref, fb, first)
        if shifts.size:
            print(f"acq_shift_cycles = {round(shifts[0])}")
        else:
            print("acq: no gear shift before the restart")
        summary("trk", changes, ref, fb, restart)
    except (OSError, ValueError) as error:
        print(f"smoke_phase error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
