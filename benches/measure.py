#!/usr/bin/env python3
"""Edge, frequency, phase and band measurements for the hohlok benches."""

import argparse
import math
import operator
import sys

import numpy as np

COARSE_BITS = 6
FINE_MAX = 127
COARSE_MAX = 2**COARSE_BITS - 1
FINAL_CYCLES = 16


def _trace(t, v):
    """Return t and v as checked float arrays of equal length."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise ValueError("time and voltage must be one-dimensional")
    if t.size != v.size:
        raise ValueError(f"{t.size} time points against {v.size} voltages")
    if t.size < 2:
        raise ValueError("a trace needs at least two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("trace holds a value that is not finite")
    if np.any(np.diff(t) < 0):
        raise ValueError("time decreases")
    return t, v


def _edges(edges, name):
    """Return edge times as a checked, increasing float array."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size == 0:
        raise ValueError(f"{name} must be a non-empty list of times")
    if not np.all(np.isfinite(edges)):
        raise ValueError(f"{name} holds a value that is not finite")
    if np.any(np.diff(edges) <= 0):
        raise ValueError(f"{name} must increase")
    return edges


def _positive(value, name):
    """Return value as a float, refusing zero, negative and non-finite values."""
    value = float(value)
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be positive and finite, got {value}")
    return value


def crossings(t, v, level, edge="rise"):
    """Interpolated times at which v crosses level on edge "rise", "fall" or "both"."""
    t, v = _trace(t, v)
    level = float(level)
    if not math.isfinite(level):
        raise ValueError("level must be finite")
    if edge not in ("rise", "fall", "both"):
        raise ValueError(f"edge must be rise, fall or both, not {edge!r}")

    # a sample exactly at the level counts as high, so rises and falls alternate
    high = v >= level
    rise = np.flatnonzero(~high[:-1] & high[1:])
    fall = np.flatnonzero(high[:-1] & ~high[1:])
    if edge == "rise":
        index = rise
    elif edge == "fall":
        index = fall
    else:
        index = np.sort(np.concatenate((rise, fall)))

    v0, v1 = v[index], v[index + 1]
    t0, t1 = t[index], t[index + 1]
    return t0 + (t1 - t0) * (level - v0) / (v1 - v0)


def mean_frequency(t, v, level, skip=0.0, minimum=10):
    """Mean frequency (Hz) of the rising crossings after the first skip seconds."""
    skip = float(skip)
    if not (math.isfinite(skip) and skip >= 0):
        raise ValueError(f"skip must be zero or positive, got {skip}")
    t, v = _trace(t, v)
    edges = crossings(t, v, level, "rise")
    edges = edges[edges >= t[0] + skip]
    if edges.size < max(int(minimum), 2):
        raise ValueError(f"{edges.size} rising crossings after the skip, {minimum} needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


def phase_offsets(ref_edges, fb_edges, period):
    """Offset of the nearest feedback edge from every reference edge (s, positive when late)."""
    ref = _edges(ref_edges, "reference edges")
    fb = _edges(fb_edges, "feedback edges")
    period = _positive(period, "period")

    after = np.minimum(np.searchsorted(fb, ref), fb.size - 1)
    before = np.maximum(after - 1, 0)
    nearest = np.where(np.abs(fb[before] - ref) <= np.abs(fb[after] - ref), before, after)
    offsets = fb[nearest] - ref

    missing = np.flatnonzero(np.abs(offsets) >= period / 2)
    if missing.size:
        when = ref[missing[0]]
        raise ValueError(f"no feedback edge within half a period of reference edge {when:.6e}")
    if np.any(np.diff(nearest) == 0):
        raise ValueError("two reference edges share one feedback edge")
    return offsets


def _final_mean(offsets):
    """Mean of the last FINAL_CYCLES offsets, or of all when fewer."""
    return float(np.mean(offsets[-FINAL_CYCLES:]))


def hold_cycles(offsets, window):
    """Number of trailing cycles whose offset stays within window of the final mean offset."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or offsets.size == 0:
        raise ValueError("offsets must be a non-empty list")
    if not np.all(np.isfinite(offsets)):
        raise ValueError("offsets hold a value that is not finite")
    window = _positive(window, "window")

    outside = np.flatnonzero(np.abs(offsets - _final_mean(offsets)) > window)
    if outside.size == 0:
        return int(offsets.size)
    return int(offsets.size - 1 - outside[-1])


def settle_time(ref_edges, offsets, window, start):
    """Time from start to the first edge of the trailing held run, ValueError if never settled."""
    ref = _edges(ref_edges, "reference edges")
    offsets = np.asarray(offsets, dtype=float)
    if offsets.shape != ref.shape:
        raise ValueError(f"{ref.size} reference edges against {offsets.size} offsets")
    start = float(start)
    if not math.isfinite(start):
        raise ValueError("start must be finite")

    # an unsettled run has no settling time, and raising keeps it from being printed as one
    held = hold_cycles(offsets, window)
    if held == 0:
        raise ValueError("the offset never settles within the window")

    # a run held since before start is settled at start
    return max(0.0, float(ref[ref.size - held]) - start)



def edges_per_period(edges, bounds):
    """Number of edges in each period [bounds[k], bounds[k + 1])."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise ValueError("edges must be a one-dimensional list of times")
    if edges.size:
        edges = _edges(edges, "edges")
    bounds = _edges(bounds, "period bounds")
    if bounds.size < 2:
        raise ValueError("a period needs two bounds")
    return np.searchsorted(edges, bounds[1:]) - np.searchsorted(edges, bounds[:-1])


def _decisions(decisions, size):
    """Return decisions as a checked int array of 0 (late) and 1 (early)."""
    decisions = np.asarray(decisions)
    if decisions.ndim != 1 or decisions.size != size:
        raise ValueError(f"{decisions.size} decisions where {size} are needed")
    if not np.all((decisions == 0) | (decisions == 1)):
        raise ValueError("decisions must be 0 (late) or 1 (early)")
    return decisions.astype(int)


def _offsets(offsets, least=1):
    """Return offsets as a checked float array of at least least entries."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or offsets.size < least:
        raise ValueError(f"at least {least} offsets needed")
    if not np.all(np.isfinite(offsets)):
        raise ValueError("offsets hold a value that is not finite")
    return offsets


def sign_errors(offsets, decisions, balance, tolerance):
    """Decisions on the wrong side of the balance point, offsets within tolerance of it not judged.

    A decision of 1 (early) is right when the feedback edge is early, below the balance
    point; offsets and decisions pair one to one.
    """
    offsets = _offsets(offsets)
    decisions = _decisions(decisions, offsets.size)
    balance = float(balance)
    if not math.isfinite(balance):
        raise ValueError("balance must be finite")
    tolerance = float(tolerance)
    if not (math.isfinite(tolerance) and tolerance >= 0):
        raise ValueError(f"tolerance must be zero or positive, got {tolerance}")

    early = offsets < balance - tolerance
    late = offsets > balance + tolerance
    return int(np.sum(early & (decisions == 0)) + np.sum(late & (decisions == 1)))


def crossing_time(times, offsets, balance):
    """Interpolated time at which the offset first reaches the balance point from its start."""
    times = _edges(times, "times")
    offsets = _offsets(offsets)
    if offsets.size != times.size:
        raise ValueError(f"{times.size} times against {offsets.size} offsets")
    balance = float(balance)
    if not math.isfinite(balance):
        raise ValueError("balance must be finite")

    distance = offsets - balance
    if distance[0] == 0:
        return float(times[0])
    reached = np.flatnonzero(np.sign(distance) != np.sign(distance[0]))
    if reached.size == 0:
        raise ValueError("the offset never reaches the balance point")
    k = reached[0]
    share = distance[k - 1] / (distance[k - 1] - distance[k])
    return float(times[k - 1] + share * (times[k] - times[k - 1]))

def cubic_crossings(t, v, level=0.0):
    """Rising crossings of level, each from the cubic through the four samples around it.

    A linear interpolation at 50 steps a cycle leaves an error of about 10 fs that beats with
    the time grid; over a 1.5 ns window that is tens of kHz, against about 3 kHz for the cubic.
    """
    t, v = _trace(t, v)
    level = float(level)
    if not math.isfinite(level):
        raise ValueError("level must be finite")
    v = v - level
    k = np.flatnonzero((v[:-1] < 0) & (v[1:] >= 0))
    k = k[(k >= 1) & (k + 2 < v.size)]
    if k.size == 0:
        return np.array([])
    index = k[:, None] + np.arange(-1, 3)[None, :]
    tt, vv = t[index], v[index]
    monotonic = np.all(np.diff(vv, axis=1) > 0, axis=1)

    # inverse Lagrange interpolation of t at the level
    found = np.zeros(k.size)
    for i in range(4):
        weight = np.ones(k.size)
        for j in range(4):
            if j != i:
                weight *= (0.0 - vv[:, j]) / np.where(monotonic, vv[:, i] - vv[:, j], 1.0)
        found += weight * tt[:, i]
    linear = t[k] - v[k] * (t[k + 1] - t[k]) / (v[k + 1] - v[k])
    return np.where(monotonic, found, linear)


def window_frequency(crossings, begin, stop, least=3):
    """Frequency over the crossings from begin to stop: the slope of their times by count."""
    crossings = np.asarray(crossings, dtype=float)
    inside = crossings[(crossings >= begin) & (crossings <= stop)]
    if inside.size < least + 1 or not np.all(np.isfinite(inside)):
        raise ValueError(f"window {begin * 1e9:.3f} to {stop * 1e9:.3f} ns holds "
                         f"{max(inside.size - 1, 0)} tank cycles, {least} needed")
    periods = np.diff(inside)
    middle = float(np.median(periods))
    if not middle > 0 or np.any(np.abs(periods / middle - 1) > 0.1):
        raise ValueError(f"window {begin * 1e9:.3f} to {stop * 1e9:.3f} ns: tank cycles from "
                         f"{periods.min() * 1e12:.1f} to {periods.max() * 1e12:.1f} ps, "
                         "a cycle missing or garbled")
    slope = np.polyfit(np.arange(inside.size), inside, 1)[0]
    return 1.0 / slope


def window_frequencies(crossings, starts, begin, stop, least=3):
    """window_frequency from begin to stop after each start, for each start."""
    starts = _edges(starts, "window starts")
    begin, stop = float(begin), float(stop)
    if not (math.isfinite(begin) and math.isfinite(stop) and 0 <= begin < stop):
        raise ValueError(f"window from {begin} to {stop} s after its start")
    return np.array([window_frequency(crossings, s + begin, s + stop, least) for s in starts])


def _frequencies(frequencies, least=1):
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.ndim != 1 or frequencies.size < least:
        raise ValueError(f"at least {least} window frequencies needed")
    if not np.all(np.isfinite(frequencies) & (frequencies > 0)):
        raise ValueError("a window frequency is not positive and finite")
    return frequencies


def reversal_moves(frequencies, decisions):
    """Frequency move at each reversal of the decisions, in the direction the new one commands.

    frequencies[k] is the window in which decisions[k] alone acts. An early decision (1)
    commands a lower frequency, so its move counts positive when the frequency falls. Gives
    the indices of the reversals and their moves (Hz); none when the decisions never reverse.
    """
    frequencies = _frequencies(frequencies, least=2)
    decisions = _decisions(decisions, frequencies.size)
    reversals = np.flatnonzero(decisions[1:] != decisions[:-1]) + 1
    moves = np.diff(frequencies)[reversals - 1]
    return reversals, np.where(decisions[reversals] == 1, -moves, moves)


def side_margins(frequencies, decisions, target):
    """How far each window lies on the side of target that its decision commands (Hz).

    An early decision (1) commands a frequency below target, a late one above it; a window
    on the wrong side has a negative margin.
    """
    frequencies = _frequencies(frequencies)
    decisions = _decisions(decisions, frequencies.size)
    target = _positive(target, "target frequency")
    return np.where(decisions == 1, target - frequencies, frequencies - target)


def code_latency(causes, rises, falls, reach):
    """The fine code's latency from its causes to the bank, fitted over the code's changes.

    causes[k] are the times that move bit k (the reference edges, or the bit at the logic's
    output), rises[k] and falls[k] the times at which its node at the bank crosses the level
    each way. The crossings that follow one cause (a slow edge with the tank's ripple on it
    can cross more than once) give that bit's delay as their mean and its direction as the
    last one's. A change of the code at one cause steps it by D codes, the signed sum of 2 to
    the k of its bits, and shifts the tank's phase as D times a delay P / D, where P sums each
    bit's signed 2 to the k times its delay; the latency is the least-squares delay over the
    changes, sum D P / sum D^2. Gives the latency and the number of changes; a crossing
    without a cause within reach before it fails, and so does a code that never moved.
    """
    if not (len(causes) == len(rises) == len(falls)) or not len(causes):
        raise ValueError(f"{len(causes)}, {len(rises)} and {len(falls)} bits of causes, rises "
                         "and falls")
    reach = _positive(reach, "reach")
    changes = {}
    for bit in range(len(causes)):
        found = []
        for direction, edges in ((1, rises[bit]), (-1, falls[bit])):
            edges = np.asarray(edges, dtype=float)
            if edges.size:
                found += [(float(x), direction) for x in _edges(edges, f"bit {bit}'s bank edges")]
        if not found:
            continue
        found.sort()
        cause = _edges(causes[bit], f"bit {bit}'s causes")
        times = np.array([x for x, _ in found])
        before = np.searchsorted(cause, times) - 1
        if np.any(before < 0):
            raise ValueError(f"bit {bit} moved at {times[before < 0][0]:.6e} s before any cause")
        late = times - cause[before] > reach
        if np.any(late):
            raise ValueError(f"bit {bit} moved at {times[late][0]:.6e} s, more than "
                             f"{reach * 1e9:.2f} ns after its cause")
        for k in np.unique(before):
            mine = np.flatnonzero(before == k)
            delay = float(np.mean(times[mine])) - cause[k]
            step = found[mine[-1]][1] * 2**bit
            total = changes.setdefault(float(cause[k]), [0.0, 0.0])
            total[0] += step
            total[1] += step * delay
    steps = np.array([step for step, _ in changes.values()])
    shifts = np.array([shift for _, shift in changes.values()])
    if not changes or not np.any(steps):
        raise ValueError("no change of the code")
    return float(np.sum(steps * shifts) / np.sum(steps**2)), len(changes)


def move_agreement(measured, simulated):
    """Per-cycle move of the offsets, transistors against model from the same start.

    Gives both moves and the cycle whose moves differ most; the model run must cover
    every transistor cycle.
    """
    measured = _offsets(measured, least=2)
    simulated = _offsets(simulated, least=2)
    if simulated.size < measured.size:
        raise ValueError(f"{simulated.size} model cycles against {measured.size} on transistors")
    ours, theirs = np.diff(measured), np.diff(simulated[:measured.size])
    worst = int(np.argmax(np.abs(ours - theirs)))
    return {"transistor": ours, "model": theirs, "worst_cycle": worst,
            "worst": float(ours[worst] - theirs[worst])}


def _code(key):
    """Return a band point key as a checked (coarse, fine) pair of ints."""
    try:
        coarse, fine = (operator.index(part) for part in key)
    except (TypeError, ValueError):
        raise ValueError(f"band point {key!r} is not a (coarse, fine) pair of integers") from None
    if not (0 <= coarse <= COARSE_MAX and 0 <= fine <= FINE_MAX):
        raise ValueError(f"band point {key!r} is out of range")
    return coarse, fine


def _band_points(points):
    """Return the band points as a checked dict of (coarse, fine) to frequency."""
    checked = {}
    for key, frequency in points.items():
        code = _code(key)
        frequency = float(frequency)
        if not (math.isfinite(frequency) and frequency > 0):
            raise ValueError(f"band point {code} has frequency {frequency}")
        checked[code] = frequency
    return checked


def _transition_overlaps(high, low, carries=None):
    """Overlap of every transition n to n + 1 in percent of the smaller fine range."""
    overlap = high[1:] - low[:-1]
    for n, value in (carries or {}).items():
        overlap[n] = value
    fine_range = high - low
    return 100.0 * overlap / np.minimum(fine_range[:-1], fine_range[1:])


def compose_bands(points):
    """Least band overlap of all coarse transitions, composed from fitted per-bit capacitances."""
    measured = _band_points(points)
    required = [(0, 0), (COARSE_MAX, FINE_MAX)]
    for k in range(COARSE_BITS):
        required += [(2**k - 1, FINE_MAX), (2**k, 0)]
    missing = [code for code in required if code not in measured]
    if missing:
        raise ValueError(f"band points missing: {missing}")

    # direction of the banks
    top = measured[(0, 0)]
    if measured[(0, FINE_MAX)] >= top:
        raise ValueError("fine 127 is not below fine 0 at coarse 0, the fine bank counts backwards")
    for k in range(COARSE_BITS):
        if measured[(2**k, 0)] >= top:
            raise ValueError(f"coarse {2**k} is not below coarse 0, bit {k} counts backwards")
    if measured[(COARSE_MAX, FINE_MAX)] >= min(measured[code] for code in required[2:]):
        raise ValueError("coarse 63 at fine 127 is not the lowest point, the banks count backwards")

    # least-squares fit of y = 1/f^2, scaled to the top point to keep the numbers near 1
    codes = sorted(measured)
    design = np.array(
        [[1.0] + [float(c >> k & 1) for k in range(COARSE_BITS)] + [f / FINE_MAX] for c, f in codes]
    )
    frequency = np.array([measured[code] for code in codes])
    scale = top**-2
    y = frequency**-2 / scale
    solution = np.linalg.lstsq(design, y, rcond=None)[0]
    fitted = 1.0 / np.sqrt(design @ solution * scale)
    residual_pct = 100.0 * float(np.max(np.abs(fitted / frequency - 1.0)))

    y_base, weights, fine_full = solution[0], solution[1:-1], solution[-1]
    if fine_full <= 0 or np.any(weights <= 0):
        raise ValueError("a fitted bank weight is not positive, the banks count backwards")

    # composed band edges
    coarse = np.arange(COARSE_MAX + 1)
    y_coarse = y_base + sum(weights[k] * (coarse >> k & 1) for k in range(COARSE_BITS))
    high = 1.0 / np.sqrt(y_coarse * scale)
    low = 1.0 / np.sqrt((y_coarse + fine_full) * scale)

    # the six major carries take their overlap from the measured points
    carries = {}
    for k in range(COARSE_BITS):
        n = 2**k - 1
        carries[n] = measured[(n + 1, 0)] - measured[(n, FINE_MAX)]
    overlaps = _transition_overlaps(high, low, carries)
    worst = int(np.argmin(overlaps))

    freq = {}
    for c in coarse:
        freq[(int(c), 0)] = float(high[c])
        freq[(int(c), FINE_MAX)] = float(low[c])
    return {
        "overlap_pct": float(overlaps[worst]),
        "worst_transition": worst,
        "f_low_hz": measured[(COARSE_MAX, FINE_MAX)],
        "f_high_hz": top,
        "freq": freq,
        "bits": {
            "y_base": float(y_base * scale),
            "w": [float(w * scale) for w in weights],
            "F": float(fine_full * scale),
        },
        "residual_pct": residual_pct,
    }


def sweep_overlap(points):
    """Least band overlap from a sweep that measured every coarse code at fine 0 and 127."""
    measured = _band_points(points)
    missing = [
        (c, f) for c in range(COARSE_MAX + 1) for f in (0, FINE_MAX) if (c, f) not in measured
    ]
    if missing:
        raise ValueError(f"band points missing: {missing}")

    high = np.array([measured[(c, 0)] for c in range(COARSE_MAX + 1)])
    low = np.array([measured[(c, FINE_MAX)] for c in range(COARSE_MAX + 1)])
    if np.any(low >= high):
        raise ValueError("a band has fine 127 at or above fine 0, the fine bank counts backwards")
    overlaps = _transition_overlaps(high, low)
    worst = int(np.argmin(overlaps))
    return {"overlap_pct": float(overlaps[worst]), "worst_transition": worst}


def read_wrdata(path, pair=1):
    """Time and voltage of one column pair of an ngspice wrdata file, refusing any bad line."""
    if pair < 1:
        raise ValueError(f"column pair {pair} does not exist")
    rows = []
    width = None
    with open(path, encoding="ascii") as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise ValueError(f"{path}:{number}: cannot parse {line.strip()!r}") from None
            if not values or len(values) % 2:
                raise ValueError(f"{path}:{number}: {len(values)} columns, not time and value pairs")
            if width is None:
                width = len(values)
            elif len(values) != width:
                raise ValueError(f"{path}:{number}: {len(values)} columns where line 1 has {width}")
            rows.append(values)
    if not rows:
        raise ValueError(f"{path}: no data")
    if 2 * pair > width:
        raise ValueError(f"{path}: column pair {pair} does not exist in {width} columns")
    data = np.array(rows)
    return data[:, 2 * pair - 2], data[:, 2 * pair - 1]


def main(argv=None):
    """Print the mean frequency of one trace of a wrdata file."""
    parser = argparse.ArgumentParser(description="Mean frequency of an ngspice wrdata trace.")
    parser.add_argument("file", help="wrdata file (time and voltage columns, in pairs)")
    parser.add_argument("--level", type=float, required=True, help="threshold voltage (V)")
    parser.add_argument("--skip", type=float, default=0.0, help="start-up time to leave out (s)")
    parser.add_argument("--pair", type=int, default=1, help="column pair to measure, from 1")
    parser.add_argument("--minimum", type=int, default=10, help="least number of rising crossings")
    args = parser.parse_args(argv)

    try:
        t, v = read_wrdata(args.file, args.pair)
        frequency = mean_frequency(t, v, args.level, args.skip, args.minimum)
    except (OSError, ValueError) as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    print(f"frequency_hz = {frequency:.10e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
