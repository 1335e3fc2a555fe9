"""Operating bench: settle, then VDC, PCE, drift and ripple"""

# The deck writes the output, the source voltage and current and the eight
# taps from its transient. A run counts once the one-cycle means of the
# output and of every tap move less than 1 mV across 200 cycles. The drift is
# the change of the output's one-cycle mean across the last MEASURED_CYCLES
# cycles up to that point, and the other figures are taken over the next
# MEASURED_CYCLES whole cycles.

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from minrect.post.waveform import SETTLE_CYCLES, WaveformError, checked, cycle_means, integral, read_wrdata, settled_together


FREQUENCY = 915e6
PERIOD = 1 / FREQUENCY
LOAD_CURRENT = 4e-6
MEASURED_CYCLES = 20
DATA_FILE = "operating.txt"
TAPS = [f"vbn{index}" for index in range(1, 5)] + [f"vbp{index}" for index in range(1, 5)]
COLUMNS = ["time", "vdc", "vrf", "irf"] + TAPS


class BenchError(Exception):
    """A bench run that cannot be judged"""


def read_run(path, taps=TAPS):
    """Columns of the deck's wrdata file by name; a design without taps (the peer) writes none"""
    columns = COLUMNS[:4] + [tap.split(".")[-1] for tap in taps]
    table = read_wrdata(path, len(columns))
    return {name: table[:, index] for index, name in enumerate(columns)}


def series(run):
    """Names of the series that the settle rule follows: the output and every tap of the run"""
    return ["vdc"] + [name for name in TAPS if name in run]


def source_power(times, voltage, current, start, stop):
    """Mean power that the source delivers from start to stop

    ngspice gives the current through a voltage source from its plus node
    into it, so the delivered power is minus voltage times that current.
    """
    times, voltage = checked(times, voltage)
    _, current = checked(times, current)
    return -integral(times, voltage * current, start, stop) / (stop - start)


def ripple(times, values, start, cycles, period=PERIOD):
    """Largest peak-to-peak of values within any one of the cycles from start"""
    times, values = checked(times, values)
    worst = 0.0
    for index in range(cycles):
        low, high = start + index * period, start + (index + 1) * period
        inside = (times >= low) & (times <= high)
        if np.count_nonzero(inside) < 2:
            raise WaveformError(f"cycle {index} from {low:g} s holds fewer than two samples")
        worst = max(worst, float(np.ptp(values[inside])))
    return worst


def figures(run, period=PERIOD, cycles=MEASURED_CYCLES, load=LOAD_CURRENT):
    """The bench's figures, or None when the run never settles"""
    times = run["time"]
    start = times[0]
    means = {name: cycle_means(times, run[name], period, start) for name in series(run)}
    last = settled_together(list(means.values()))
    if last is None or last + cycles >= len(means["vdc"]):
        return None

    # Measure over the whole cycles after the settle point
    first = start + (last + 1) * period
    stop = first + cycles * period
    output = means["vdc"][last + 1:last + 1 + cycles]
    vdc = float(np.mean(output))
    power_in = source_power(times, run["vrf"], run["irf"], first, stop)
    if power_in <= 0:
        raise BenchError(f"the source delivered {power_in:g} W, so there is no PCE")
    before = means["vdc"][last - cycles]
    return {"settled_cycle": last,
            "drift": abs(float(means["vdc"][last] - before)) * 1e3,
            "vdc": vdc,
            "pce": vdc * load / power_in * 100,
            "ripple": ripple(times, run["vdc"], first, cycles, period) * 1e3,
            "taps": {name: float(np.mean(means[name][last + 1:last + 1 + cycles])) for name in series(run)[1:]}}


def tail(run, period=PERIOD, cycles=SETTLE_CYCLES):
    """Output's last one-cycle mean, and the series that moved most over the last window with its move"""
    times = run["time"]
    means = {name: cycle_means(times, run[name], period, times[0]) for name in series(run)}
    if len(means["vdc"]) <= cycles:
        raise WaveformError(f"{len(means['vdc'])} cycles hold no window of {cycles} cycles")
    moves = {name: float(series[-1] - series[-1 - cycles]) for name, series in means.items()}
    worst = max(moves, key=lambda name: abs(moves[name]))
    return float(means["vdc"][-1]), worst, moves[worst]


def report(found, run=None, figures=True):
    """Print the figures of a run, or say that it did not settle and where it ended

    With figures False a settled run is summed up on one line without the
    name = value form, so that a bench of several runs prints only its own figures.
    """
    if found is None:
        print("operating: the output and the taps did not settle within the run, so no value is printed")
        if run is not None and len(run["time"]) > 1:
            try:
                last, worst, move = tail(run)
            except WaveformError as error:
                print(f"operating: {error}")
                return
            print(f"operating: vdc {last:.4f} V over the last cycle; {worst} moved {move * 1e3:+.2f} mV "
                  f"over the last {SETTLE_CYCLES} cycles")
        return
    print(f"operating: settled at cycle {found['settled_cycle']}")
    if not figures:
        print(f"operating: vdc {found['vdc']:.4f} V, pce {found['pce']:.2f} %, drift {found['drift']:.4f} mV")
        return
    print(f"settled_cycle = {found['settled_cycle']}")
    for name in ("drift", "vdc", "pce", "ripple"):
        print(f"{name} = {found[name]:.6g}")
    for name, level in found["taps"].items():
        print(f"tap_{name} = {level:.5f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."),
                        help="run folder that holds the deck's output (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    # Report a run that cannot be judged as a failure
    try:
        run = read_run(Path(args.folder) / DATA_FILE)
        found = figures(run)
    except (BenchError, WaveformError) as error:
        print(f"operating: FAIL: {error}")
        return 1
    report(found, run)
    return 0


if __name__ == "__main__":
    sys.exit(main())
