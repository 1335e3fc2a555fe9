"""Gate driver charging, swing and the operating point"""

import math
from pathlib import Path

import numpy as np

from minrect.post.waveform import SETTLE_CYCLES as WINDOW
from minrect.post.waveform import WaveformError, checked, cycle_means, integral, settled_cycle


# A driver output is charged once its one-cycle extreme lies within this share of its
# settled offset from the rail (VL for an NMOS driver, VH for a PMOS driver)
CHARGE_SHARE = 0.1

# A clamped output settles a small drop beyond its tap (equations 1 and 3). A level
# farther than this from the tap is an output that the pair has not moved, however
# slowly it drifts, so it is never taken as charged.
STUCK_LIMIT = 0.1

# The one-cycle extremes are settled when they move less than this across the window
SETTLE_TOLERANCE = 1e-3
SETTLE_CYCLES = 200

# Whole cycles after the settle point that the figures are taken over
MEASURED_CYCLES = 20


def read_raw(path):
    """Vectors of a real ngspice raw file in binary format, as {name: array}"""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"no waveform file {path}")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise WaveformError(f"{path} is not a binary raw file (no 'Binary:' line)")
    try:
        head = data[:marker].decode("ascii")
    except UnicodeDecodeError:
        raise WaveformError(f"{path} has a header that is not text") from None
    fields = {}
    names = []
    in_variables = False
    for line in head.splitlines():
        if in_variables:
            words = line.split()
            if len(words) < 3 or not words[0].isdigit() or int(words[0]) != len(names):
                raise WaveformError(f"{path}: cannot read variable line {line!r}")
            names.append(words[1])
        elif line.startswith("Variables:"):
            in_variables = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()
    if fields.get("Flags") != "real":
        raise WaveformError(f"{path}: flags {fields.get('Flags')!r}, only real data is read")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise WaveformError(f"{path}: no variable or point count in the header") from None
    if count != len(names) or count < 2 or len(set(names)) != count:
        raise WaveformError(f"{path}: header counts {count} variables but names {names}")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != count * points * 8:
        raise WaveformError(f"{path}: {len(body)} bytes of data for {points} points of {count} variables")
    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    checked(table[:, 0], table[:, 1])
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path} holds NaN or infinite values")
    return {name: table[:, index].copy() for index, name in enumerate(names)}


def column(table, name):
    """One vector of a table, refusing a missing one"""
    if name not in table:
        raise WaveformError(f"no vector {name!r} in the waveform (has {', '.join(table)})")
    return table[name]


def cycle_extremes(times, values, period, kind, start=0.0):
    """Lowest (kind 'min') or highest ('max') value of each whole cycle from start"""
    times, values = checked(times, values)
    if kind not in ("min", "max"):
        raise WaveformError(f"kind = {kind!r} must be 'min' or 'max'")
    if not (isinstance(period, (int, float)) and math.isfinite(period) and period > 0):
        raise WaveformError(f"period = {period!r} must be a positive number of seconds")
    if start < times[0]:
        raise WaveformError(f"start {start:g} s lies before the waveform's first time {times[0]:g} s")
    count = int((times[-1] - start) / period * (1 + 1e-12))
    if count < 1:
        raise WaveformError(f"the waveform holds no whole cycle after {start:g} s")
    pick = np.min if kind == "min" else np.max
    edges = start + period * np.arange(count + 1)
    ends = np.interp(edges, times, values)
    first = np.searchsorted(times, edges[:-1], side="right")
    last = np.searchsorted(times, edges[1:], side="left")
    found = np.empty(count)
    for index in range(count):
        inside = values[first[index]:last[index]]
        found[index] = pick(ends[index:index + 2]) if inside.size == 0 else \
            pick((ends[index], ends[index + 1], pick(inside)))
    return found


def settled_level(extremes, cycles=SETTLE_CYCLES, tolerance=SETTLE_TOLERANCE, measured=MEASURED_CYCLES):
    """Mean of the last measured cycles, or None unless the last cycles + 1 values lie within tolerance"""
    extremes = np.asarray(extremes, dtype=float)
    if not np.all(np.isfinite(extremes)):
        raise WaveformError("cycle extremes hold NaN or infinite values")
    if len(extremes) < cycles + 1:
        return None
    window = extremes[-(cycles + 1):]
    if window.max() - window.min() >= tolerance:
        return None
    return float(np.mean(extremes[-measured:]))


def charge_time(extremes, period, rail, tap, share=CHARGE_SHARE, stuck=STUCK_LIMIT):
    """Time from the first cycle until the extremes stay within share of the settled offset from rail

    Returns (time, settled level), with time None when the extremes do not settle,
    settle farther than stuck from the tap, or leave the band again in the last
    cycle. The time is the end of the first cycle from which every later extreme
    lies in the band.
    """
    extremes = np.asarray(extremes, dtype=float)
    rail = float(rail)
    settled = settled_level(extremes)
    if settled is None:
        return None, None
    if abs(settled - float(tap)) > stuck:
        return None, settled
    band = share * abs(settled - rail)
    outside = np.flatnonzero(np.abs(extremes - settled) > band)
    first_inside = 0 if outside.size == 0 else int(outside[-1]) + 1
    if first_inside >= len(extremes):
        return None, settled
    return (first_inside + 1) * period, settled


def slowest(times):
    """Name of the latest charge time in {name: time}, where None (never charged) is the latest"""
    if not times:
        raise WaveformError("no charge times to compare")
    for name, time in times.items():
        if time is None:
            return name
    return max(times, key=lambda name: times[name])


def swing(times, values, period, cycles, start):
    """Mean peak-to-peak swing over cycles whole cycles from start"""
    highs = cycle_extremes(times, values, period, "max", start)
    lows = cycle_extremes(times, values, period, "min", start)
    if len(highs) < cycles:
        raise WaveformError(f"only {len(highs)} whole cycles after {start:g} s, {cycles} needed")
    return float(np.mean(highs[:cycles] - lows[:cycles]))


def operating_point(times, vdc, power, period, load_current, measured=MEASURED_CYCLES):
    """Settled output, PCE and settle times of a loaded run, or None if it never settles

    The output is settled at the first cycle whose one-cycle mean and those of the
    200 cycles before it lie within 1 mV. VDC and the source power are the means over
    the measured cycles that follow, and PCE is VDC times the load current over that
    power. The returned settle time is the start of the settled window.
    """
    times, vdc = checked(times, vdc)
    times, power = checked(times, power)
    means = cycle_means(times, vdc, period, times[0])
    last = settled_cycle(means)
    if last is None or last + measured >= len(means):
        return None
    start = times[0] + (last + 1) * period
    stop = start + measured * period
    level = float(np.mean(means[last + 1:last + 1 + measured]))
    source = integral(times, power, start, stop) / (stop - start)
    if not source > 0:
        raise WaveformError(f"mean source power {source:g} W is not positive")
    return {
        "vdc": level,
        "power": source,
        "pce": level * load_current / source,
        "settled_from": times[0] + (last - WINDOW) * period,
        "proven_at": stop,
    }
