#!/usr/bin/env python3
"""Band overlap from every coarse code at fine 0 and 127, beside the overlap composed
from the 14 points that the banks bench simulates."""

import argparse
import sys

import banks
from measure import compose_bands, sweep_overlap


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt_1p20v_25c")
    parser.add_argument("--seed", type=int, default=0)
    parser.add_argument("--out")
    parser.add_argument("--extracted", help="this netlist of dco_core for its schematic")
    args = parser.parse_args()

    run_dir, header, netlist, text, vdd = banks.by_hand(args.corner, args.seed, args.out,
                                                        "banks_sweep", args.extracted)
    runs = [(coarse, fine, 0) for coarse in range(64) for fine in (0, 127)]
    points, _ = banks.simulate(run_dir, header.resolve(), netlist.resolve(),
                               banks.stdcell_include(text, netlist.read_text()), vdd, runs, startup=False)
    measured = {(coarse, fine): value[0] for (coarse, fine, _), value in points.items()}
    with open(run_dir / "tuning.txt", "w") as handle:
        handle.write("# coarse, frequency at fine 0 (Hz), frequency at fine 127 (Hz)\n")
        for coarse in range(64):
            handle.write(f"{coarse} {measured[(coarse, 0)]:.9e} {measured[(coarse, 127)]:.9e}\n")
    try:
        swept = sweep_overlap(measured)
        composed = compose_bands({(c, f): measured[(c, f)] for c, f, _ in banks.BAND})
    except ValueError as error:
        sys.exit(f"banks_sweep: {error}")

    print(f"overlap_pct_sweep = {swept['overlap_pct']:.6g}")
    print(f"overlap_pct_composed = {composed['overlap_pct']:.6g}")
    print(f"worst_transition_sweep = {swept['worst_transition']}")
    print(f"worst_transition_composed = {composed['worst_transition']}")
    error = max(abs(composed["freq"][code] / measured[code] - 1) for code in measured)
    print(f"compose_error_ppm = {error * 1e6:.6g}")


if __name__ == "__main__":
    main()
