"""Sensitivity search: bracket and crossing"""

import math


LEVEL = 0.90


class SearchError(Exception):
    """A set of points that cannot be searched"""


def _points(points):
    """Points as (vrf, vdc) pairs in rising vrf, refusing a garbled set"""
    if len(points) < 2:
        raise SearchError(f"{len(points)} points hold no bracket")
    checked = []
    for point in points:
        try:
            vrf, vdc = point
        except (TypeError, ValueError):
            raise SearchError(f"point {point!r} is not a (vrf, vdc) pair") from None
        if isinstance(vrf, bool) or not isinstance(vrf, (int, float)) or not math.isfinite(vrf):
            raise SearchError(f"vrf {vrf!r} is not a finite number of volts")
        if vdc is not None and (isinstance(vdc, bool) or not isinstance(vdc, (int, float)) or not math.isfinite(vdc)):
            raise SearchError(f"vdc {vdc!r} at {vrf} V is neither a finite number of volts nor None")
        checked.append((float(vrf), None if vdc is None else float(vdc)))
    checked.sort()
    if any(low[0] == high[0] for low, high in zip(checked, checked[1:])):
        raise SearchError("two points share one vrf")
    return checked


def crossing(points, level=LEVEL):
    """VRF at which vdc first rises through level, interpolated between the bracketing pair, or None

    A point whose run did not settle carries None. The search brackets only when
    a settled point lies below level and the next point in vrf lies at or above
    it, and both have settled; otherwise there is no value.
    """
    ordered = _points(points)
    for (vrf_low, vdc_low), (vrf_high, vdc_high) in zip(ordered, ordered[1:]):
        if vdc_low is None or vdc_high is None:
            return None
        if vdc_low < level <= vdc_high:
            return vrf_low + (level - vdc_low) * (vrf_high - vrf_low) / (vdc_high - vdc_low)
    return None


def figures(driven, peer, drifts, level=LEVEL):
    """vrf_driven, vrf_peer (V), margin (mV) and drift (mV, largest of any run); None where there is no value"""
    vrf_driven = crossing(driven, level)
    vrf_peer = crossing(peer, level)
    margin = None if vrf_driven is None or vrf_peer is None else (vrf_peer - vrf_driven) * 1e3
    drift = None if not drifts or any(value is None for value in drifts) else max(drifts)
    return {"vrf_driven": vrf_driven, "vrf_peer": vrf_peer, "margin": margin, "drift": drift}
