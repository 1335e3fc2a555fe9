"""Bridge stage bench: deck writer and post script"""

# The bench drives bridge_stage from a floating sine of amplitude VIN at a
# ladder of resistive loads, each with its own copy of the stage, and takes
# the PMOS threshold from a DC sweep of the stage itself. The post script
# measures each load's settled output, picks the loads whose chi = Vthp/Vout
# lies nearest fixed targets just below 1 (the range where the seminar's
# fixed-resistor model holds: the output slightly above the PMOS threshold),
# fits R at one load and compares the model's current with the simulated one
# at three others.

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from minrect.models import ModelError
from minrect.models.bridge import fit_resistance, output_current, threshold
from minrect.post.waveform import WaveformError, cycle_means, read_wrdata, settled_cycle


# Source, loads and run length
VIN = 0.7
FREQUENCY = 915e6
PERIOD = 1 / FREQUENCY
LOAD_COUNT = 80
LOAD_LEAST = 1e3
LOAD_MOST = 250e3
LOAD_TIME_CONSTANT = 50e-9
START_FRACTION = 0.6
STOP = 0.6e-6
SAVE_FROM = 0.1e-6
STEP = 27e-12
CYCLES_AFTER = 20

# PMOS threshold sweep: source and body at SWEEP_SOURCE, drain at |Vds| below it
SWEEP_SOURCE = 1.0
SWEEP_DRAIN = 0.05
SWEEP_STEP = 0.005

# Targets of chi for the compared loads and the fitting load, and how far a picked load may miss them
TARGETS = {"light": 0.89, "middle": 0.93, "heavy": 0.97}
FIT_TARGET = 0.95
TARGET_MISS = 0.02

THRESHOLD_FILE = "bridge_threshold.txt"
LADDER_FILE = "bridge_ladder.txt"


def loads(count=LOAD_COUNT, least=LOAD_LEAST, most=LOAD_MOST):
    """Load resistances in ohm, evenly spaced on a log scale and rounded to four digits"""
    return [float(f"{least * (most / least) ** (index / (count - 1)):.4g}") for index in range(count)]


def deck(ladder=None, stop=STOP, title="bridge stage against the differential-bridge model"):
    """The bench deck as text"""
    ladder = loads() if ladder is None else ladder
    lines = [f"* {title}",
             "* written by minrect.post.bridge (python3 -m minrect.post.bridge --write-deck); do not edit",
             "",
             "* PMOS threshold: source and body at vht, drain and the NMOS sources just below,",
             "* so that of the four devices only the PMOS from vht to xt conducts into xt",
             "Xthr xt yt vlt vht bridge_stage",
             f"Vht vht 0 dc {SWEEP_SOURCE:g}",
             f"Vxt xt 0 dc {SWEEP_SOURCE - SWEEP_DRAIN:g}",
             f"Vlt vlt 0 dc {SWEEP_SOURCE - SWEEP_DRAIN:g}",
             f"Vyt yt 0 dc {SWEEP_SOURCE:g}",
             "",
             f"* One stage for each load, each fed by a floating sine of {VIN:g} V at {FREQUENCY / 1e6:g} MHz",
             f"* and loaded by R in parallel with a capacitor of {LOAD_TIME_CONSTANT * 1e9:g} ns / R"]
    for index, resistance in enumerate(ladder, start=1):
        lines += [f"X{index} x{index} y{index} 0 vh{index} bridge_stage",
                  f"V{index} x{index} y{index} dc 0 sin(0 {VIN:g} {FREQUENCY:g})",
                  f"Rref{index} y{index} 0 1g",
                  f"Rload{index} vh{index} 0 {resistance:g}",
                  f"Cload{index} vh{index} 0 {LOAD_TIME_CONSTANT / resistance:.4g}"]
    start = START_FRACTION * VIN
    lines += ["", "* Start every output near its settled value",
              ".ic " + " ".join(f"v(vh{index})={start:g}" for index in range(1, len(ladder) + 1)),
              "", ".control", "set wr_singlescale", "set wr_vecnames",
              f"dc Vyt {SWEEP_SOURCE:g} 0 {-SWEEP_STEP:g}",
              f"wrdata {THRESHOLD_FILE} i(vxt)",
              f"tran {STEP:g} {stop:g} {SAVE_FROM:g}",
              f"wrdata {LADDER_FILE} " + " ".join(f"v(vh{index})" for index in range(1, len(ladder) + 1)),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_table(path, columns):
    """Numbers of a wrdata file with a header line, as an array of the given column count"""
    return read_wrdata(path, columns)


def pmos_threshold(folder):
    """Threshold of the stage's PMOS from the DC sweep, as a positive voltage"""
    table = read_table(folder / THRESHOLD_FILE, 2)
    gate_source = SWEEP_SOURCE - table[:, 0]
    order = np.argsort(gate_source)
    return threshold(list(gate_source[order]), list(np.abs(table[order, 1])), SWEEP_DRAIN)


def load_points(folder, ladder):
    """(load, settled mean output, mean load current) of each load, None where the output never settles"""
    table = read_table(folder / LADDER_FILE, len(ladder) + 1)
    times = table[:, 0]
    points = []
    for index, resistance in enumerate(ladder, start=1):
        means = cycle_means(times, table[:, index], PERIOD)
        last = settled_cycle(means)
        if last is None or last + CYCLES_AFTER >= len(means):
            points.append((resistance, None, None))
            continue
        output = float(np.mean(means[last + 1:last + 1 + CYCLES_AFTER]))
        points.append((resistance, output, output / resistance))
    return points


def heavy_branch(points, v_thp):
    """Settled loads with chi below 1, from the heaviest up while chi falls

    A light load can hold chi at its least and turn back up, so only the
    branch where a lighter load gives a higher output is kept.
    """
    branch = []
    for resistance, output, current in sorted(points):
        if output is None or output <= v_thp:
            continue
        if branch and output <= branch[-1][1]:
            break
        branch.append((resistance, output, current, v_thp / output))
    return branch


def pick(branch, target, taken):
    """The load of the branch whose chi is nearest the target, among those not taken"""
    free = [point for point in branch if point[0] not in taken]
    if not free:
        return None
    best = min(free, key=lambda point: abs(point[3] - target))
    return best if abs(best[3] - target) <= TARGET_MISS else None


def judge(folder, ladder=None):
    """Print the bench's figures for the run in folder; return the exit status"""
    ladder = loads() if ladder is None else ladder
    v_thp = pmos_threshold(folder)
    print(f"vthp = {v_thp:.5f}")
    points = load_points(folder, ladder)
    unsettled = [resistance for resistance, output, _ in points if output is None]
    if unsettled:
        print(f"bridge: {len(unsettled)} of {len(points)} loads did not settle: "
              + ", ".join(f"{r:g}" for r in unsettled))
    branch = heavy_branch(points, v_thp)

    # Pick the fitting load first, then the three compared loads apart from it
    fit = pick(branch, FIT_TARGET, set())
    if fit is None:
        print(f"bridge: no settled load with chi within {TARGET_MISS} of {FIT_TARGET}, so no R and no errors")
        return 0
    r = fit_resistance(VIN, fit[1], fit[2], v_thp)
    print(f"load_fit = {fit[0]:g}")
    print(f"chi_fit = {fit[3]:.4f}")
    print(f"r_fit = {r:.2f}")
    taken = {fit[0]}
    for name, target in TARGETS.items():
        chosen = pick(branch, target, taken)
        if chosen is None:
            print(f"bridge: error_{name}: no settled load with chi within {TARGET_MISS} of {target}, so no value")
            continue
        taken.add(chosen[0])
        resistance, output, current, chi = chosen
        model = output_current(VIN, output, v_thp, r)
        print(f"load_{name} = {resistance:g}")
        print(f"chi_{name} = {chi:.4f}")
        print(f"vout_{name} = {output:.5f}")
        print(f"current_{name} = {current * 1e6:.4f}")
        print(f"model_{name} = {model * 1e6:.4f}")
        print(f"error_{name} = {abs(model - current) / current * 100:.3f}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--write-deck", metavar="PATH", help="write the bench deck and stop")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."),
                        help="run folder that holds the deck's output (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if args.write_deck:
        Path(args.write_deck).write_text(deck())
        print(f"bridge: wrote {args.write_deck}")
        return 0

    # Report a run that cannot be judged as a failure
    try:
        return judge(Path(args.folder))
    except (WaveformError, ModelError) as error:
        print(f"bridge: FAIL: {error}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
