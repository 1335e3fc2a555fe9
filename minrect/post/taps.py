"""Tap recovery in an operating run"""

# Reads the operating bench's output and tells, for the output and each tap,
# how far its one-cycle mean was pulled from the first cycle, from which cycle
# on it keeps to the settle rule up to the end of the run, and how far it
# moved over the last window. The series that settles last holds the run back.

import argparse
import sys
from pathlib import Path

import numpy as np

from minrect.post.operating import DATA_FILE, PERIOD, TAPS, read_run
from minrect.post.waveform import SETTLE_CYCLES, SETTLE_TOLERANCE, WaveformError, cycle_means, settled_together


SERIES = ["vdc"] + TAPS


def settled_for_good(means, cycles=SETTLE_CYCLES, tolerance=SETTLE_TOLERANCE):
    """First cycle from which every window up to the end moves less than tolerance, or None"""
    means = np.asarray(means, dtype=float)
    if len(means) <= cycles:
        raise WaveformError(f"{len(means)} cycles hold no settle window of {cycles} cycles")
    return settled_together([means], cycles, tolerance)


def recovery(times, values, period=PERIOD, cycles=SETTLE_CYCLES):
    """Pull, its cycle, the cycle it stays settled from (None if never) and the last window's move"""
    means = cycle_means(times, values, period, times[0])

    # Take the farthest excursion from the first cycle, keeping its sign
    offsets = means - means[0]
    farthest = int(np.argmax(np.abs(offsets)))
    return {"pull": float(offsets[farthest]),
            "pull_cycle": farthest,
            "settled_cycle": settled_for_good(means, cycles),
            "last_move": float(means[-1] - means[-1 - cycles])}


def latest(found):
    """Names of the series that settle last; a series that never settles is the latest of all"""
    if not found:
        raise WaveformError("no series to compare")
    never = sorted(name for name, values in found.items() if values["settled_cycle"] is None)
    if never:
        return never
    last = max(values["settled_cycle"] for values in found.values())
    return sorted(name for name, values in found.items() if values["settled_cycle"] == last)


def report(run, period=PERIOD):
    """Recovery of the output and every tap of a run read by read_run"""
    return {name: recovery(run["time"], run[name], period) for name in SERIES}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=".", help="run folder that holds the operating bench's output")
    args = parser.parse_args(argv)

    # Refuse a run that cannot be read
    try:
        found = report(read_run(Path(args.folder) / DATA_FILE))
        holding = latest(found)
    except WaveformError as error:
        print(f"taps: FAIL: {error}")
        return 1

    # Print one row per series
    print(f"{'series':6s} {'pull_mV':>8s} {'at_us':>7s} {'settled_us':>10s} {'last_window_mV':>14s}")
    for name, values in found.items():
        settled = values["settled_cycle"]
        when = "never" if settled is None else f"{settled * PERIOD * 1e6:.3f}"
        print(f"{name:6s} {values['pull'] * 1e3:8.1f} {values['pull_cycle'] * PERIOD * 1e6:7.3f} {when:>10s} "
              f"{values['last_move'] * 1e3:14.2f}")
    print(f"settles last: {', '.join(holding)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
