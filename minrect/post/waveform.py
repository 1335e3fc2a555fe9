"""Cycle means and the settle rule of the benches"""

import math

import numpy as np


# One-cycle means must move less than this across the settle window
SETTLE_TOLERANCE = 1e-3
SETTLE_CYCLES = 200


class WaveformError(Exception):
    """A waveform that cannot be measured"""


def read_wrdata(path, columns):
    """Numbers of an ngspice wrdata file with a header line, refusing a missing or garbled file"""
    from pathlib import Path
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"no {path.name} in {path.parent}: the deck did not write it")
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise WaveformError(f"{path} is garbled: {error}") from None
    if table.shape[1] != columns or table.shape[0] < 2:
        raise WaveformError(f"{path} has {table.shape[0]} rows of {table.shape[1]} columns, not rows of {columns}")
    return table


def checked(times, values):
    """Return times and values as arrays, refusing a garbled waveform"""
    try:
        times = np.asarray(times, dtype=float)
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise WaveformError("waveform holds values that are not numbers") from None
    if times.ndim != 1 or values.shape != times.shape:
        raise WaveformError(f"waveform has {times.shape} times against {values.shape} values")
    if times.size < 2:
        raise WaveformError(f"waveform has {times.size} points")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise WaveformError("waveform holds NaN or infinite values")
    if np.any(np.diff(times) <= 0):
        raise WaveformError("waveform times do not rise strictly")
    return times, values


def running_integral(times, values, at):
    """Trapezoidal integral of values from the first time up to each time in at"""
    cumulative = np.concatenate(([0.0], np.cumsum((values[1:] + values[:-1]) * np.diff(times) / 2)))
    at = np.asarray(at, dtype=float)
    index = np.clip(np.searchsorted(times, at, side="right") - 1, 0, len(times) - 2)
    base = times[index]
    level = np.interp(at, times, values)
    return cumulative[index] + (at - base) * (values[index] + level) / 2


def integral(times, values, start, stop):
    """Trapezoidal integral from start to stop, with the end points interpolated"""
    ends = running_integral(times, values, [start, stop])
    return float(ends[1] - ends[0])


def cycle_means(times, values, period, start=None):
    """Mean of each whole cycle of period from start (default the first sample) to the end"""
    times, values = checked(times, values)
    if not (isinstance(period, (int, float)) and math.isfinite(period) and period > 0):
        raise WaveformError(f"period = {period!r} must be a positive number of seconds")
    start = times[0] if start is None else start
    if start < times[0]:
        raise WaveformError(f"start {start:g} s lies before the waveform's first time {times[0]:g} s")
    count = int((times[-1] - start) / period * (1 + 1e-12))
    edges = start + period * np.arange(count + 1)
    return np.diff(running_integral(times, values, edges)) / period


def settled_cycle(means, cycles=SETTLE_CYCLES, tolerance=SETTLE_TOLERANCE):
    """First cycle n at which the means of cycles n - cycles to n lie within less than tolerance

    Returns None when the means never settle.
    """
    means = np.asarray(means, dtype=float)
    if not np.all(np.isfinite(means)):
        raise WaveformError("cycle means hold NaN or infinite values")
    for last in range(cycles, len(means)):
        window = means[last - cycles:last + 1]
        if window.max() - window.min() < tolerance:
            return last
    return None


def settled_together(series, cycles=SETTLE_CYCLES, tolerance=SETTLE_TOLERANCE):
    """First cycle from which the one-cycle means of every series stay settled to the end, or None"""
    if not series:
        raise WaveformError("no series to settle")
    lengths = {len(means) for means in series}
    if len(lengths) != 1:
        raise WaveformError(f"series of unequal length {sorted(lengths)}")
    arrays = [np.asarray(means, dtype=float) for means in series]
    if not all(np.all(np.isfinite(means)) for means in arrays):
        raise WaveformError("cycle means hold NaN or infinite values")

    # Walk back from the end of the run, so that the flat bottom of a dip that
    # later recovers is never taken as the settle point
    found = None
    for last in range(lengths.pop() - 1, cycles - 1, -1):
        if not all(np.ptp(means[last - cycles:last + 1]) < tolerance for means in arrays):
            break
        found = last
    return found


def settled_mean(times, values, period, cycles_after, start=None):
    """Mean over the cycles_after whole cycles that follow the settle point, or None if the run never settles"""
    means = cycle_means(times, values, period, start)
    last = settled_cycle(means)
    if last is None or last + cycles_after >= len(means):
        return None
    return float(np.mean(means[last + 1:last + 1 + cycles_after]))
