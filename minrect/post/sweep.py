"""VRF sweep: peak efficiency and the output at 0.30 V"""

import math


VRF_300 = 0.30


class SweepError(Exception):
    """A sweep table that cannot be read"""


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SweepError(f"{what} = {value!r} is not a finite number")
    return float(value)


def rows(points):
    """Points as dicts of vrf, vdc, pce and drift in rising vrf; vdc, pce and drift are None for a run that did not settle"""
    if not points:
        raise SweepError("the sweep has no point")
    checked = []
    for point in points:
        if not isinstance(point, dict) or "vrf" not in point:
            raise SweepError(f"point {point!r} has no vrf")
        row = {"vrf": _number(point["vrf"], "vrf")}
        for name in ("vdc", "pce", "drift"):
            value = point.get(name)
            row[name] = None if value is None else _number(value, f"{name} at {row['vrf']} V")
        checked.append(row)
    checked.sort(key=lambda row: row["vrf"])
    if any(low["vrf"] == high["vrf"] for low, high in zip(checked, checked[1:])):
        raise SweepError("two points share one vrf")
    return checked


def peak(points):
    """(pce_peak, vrf_peak) over the settled points, the lower vrf on a tie, or (None, None) when none settled"""
    best = None
    for row in rows(points):
        if row["pce"] is not None and (best is None or row["pce"] > best["pce"]):
            best = row
    return (None, None) if best is None else (best["pce"], best["vrf"])


def vdc_at(points, vrf=VRF_300, tolerance=1e-9):
    """vdc of the point at exactly vrf; refuses a sweep without that point"""
    for row in rows(points):
        if abs(row["vrf"] - vrf) <= tolerance:
            return row["vdc"]
    raise SweepError(f"the sweep has no point at {vrf} V")


def figures(points):
    """pce_peak, vrf_peak, vdc_300 and drift (largest of any point, None if any point did not settle)"""
    pce_peak, vrf_peak = peak(points)
    table = rows(points)
    drifts = [row["drift"] for row in table]
    return {"pce_peak": pce_peak, "vrf_peak": vrf_peak, "vdc_300": vdc_at(table),
            "drift": None if any(value is None for value in drifts) else max(drifts)}
