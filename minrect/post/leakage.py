"""Leakage bench: tap currents, their settle point and the largest"""

from pathlib import Path

import numpy as np

from minrect.post.operating import MEASURED_CYCLES, PERIOD
from minrect.post.waveform import WaveformError, checked, cycle_means, read_wrdata, settled_together


SETTLE_CYCLES = 200
SETTLE_TOLERANCE = 0.1e-9
DATA_FILE = "leakage.txt"


def source_name(instance):
    """Bench source that holds the bias node of one driver instance"""
    return f"vbias_{instance}"


def column(instance):
    return f"i({source_name(instance)})"


def read_currents(path, instances):
    """Time and the current drawn from each bias node, in A, refusing a missing, garbled or misnamed file

    ngspice gives the current through a source from its plus node into it, and
    the plus node of each bias source is the bias node, so the current drawn
    from the node by the driver is minus that.
    """
    path = Path(path)
    table = read_wrdata(path, len(instances) + 1)

    # Check the column names, so that a reordered deck cannot swap two drivers
    names = path.read_text().split("\n", 1)[0].split()
    wanted = ["time"] + [column(instance) for instance in instances]
    if [name.lower() for name in names] != wanted:
        raise WaveformError(f"{path} has the columns {' '.join(names)}, not {' '.join(wanted)}")
    times = table[:, 0]
    currents = {}
    for index, instance in enumerate(instances):
        times, values = checked(times, table[:, index + 1])
        currents[instance] = -values
    return times, currents


def settle(means, cycles=SETTLE_CYCLES, tolerance=SETTLE_TOLERANCE, measured=MEASURED_CYCLES):
    """Settle cycle and mean of the measured cycles after it, or None for both when the means never settle

    The settle cycle is the first from which every window of cycles one-cycle
    means to the end of the run spans less than tolerance, so that the flat top
    of a current that later moves on is never taken as settled.
    """
    means = np.asarray(means, dtype=float)
    if means.ndim != 1:
        raise WaveformError(f"cycle means have the shape {means.shape}")
    last = settled_together([means], cycles, tolerance) if len(means) > cycles else None
    if last is None or last + measured >= len(means):
        return None, None
    return last, float(np.mean(means[last + 1:last + 1 + measured]))


def driver_figure(times, current, period=PERIOD):
    """One-cycle means from the first sample, the settle cycle and the settled mean of one driver"""
    means = cycle_means(times, current, period, times[0])
    last, value = settle(means)
    return {"means": means, "settled_cycle": last, "current": value}


def largest(currents):
    """Instance and current of the largest magnitude, or None when any driver has no value

    currents maps each instance to its settled current in A, or None. The first
    instance wins a tie.
    """
    if not currents:
        raise WaveformError("no driver to judge")
    if any(value is None for value in currents.values()):
        return None
    worst = max(currents, key=lambda instance: abs(currents[instance]))
    return worst, currents[worst]


def fundamental(times, values, period=PERIOD, cycles=MEASURED_CYCLES):
    """Mean, amplitude, phase (degrees) and rms residual of a sine fit over the last whole cycles

    The sine is mean + amplitude * sin(2 pi t / period + phase), with t as written
    by the run, so that a source with this phase starts where the run started.
    """
    times, values = checked(times, values)
    end = times[0] + np.floor((times[-1] - times[0]) / period * (1 + 1e-12)) * period
    start = end - cycles * period
    if start < times[0]:
        raise WaveformError(f"the run holds {(times[-1] - times[0]) / period:.1f} cycles, fewer than {cycles}")
    inside = (times >= start) & (times <= end)
    angle = 2 * np.pi * times[inside] / period
    basis = np.column_stack([np.ones_like(angle), np.sin(angle), np.cos(angle)])
    coefficients, *_ = np.linalg.lstsq(basis, values[inside], rcond=None)
    residual = values[inside] - basis @ coefficients
    return {"mean": float(coefficients[0]), "amplitude": float(np.hypot(coefficients[1], coefficients[2])),
            "phase": float(np.degrees(np.arctan2(coefficients[2], coefficients[1]))),
            "residual": float(np.sqrt(np.mean(residual ** 2)))}
