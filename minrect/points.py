"""RF levels of the warm benches"""

import math
import tomllib
from pathlib import Path

from minrect import states


FILE = Path(__file__).resolve().parent.parent / "benches" / "points.toml"


class PointsError(Exception):
    """A table of levels that cannot be read"""


def _levels(value, where):
    if not isinstance(value, list) or not value:
        raise PointsError(f"{where} is not a list of levels")
    levels = []
    for level in value:
        if isinstance(level, bool) or not isinstance(level, (int, float)) or not math.isfinite(level) or level <= 0:
            raise PointsError(f"{where} holds {level!r}, which is not a positive number of volts")
        levels.append(round(float(level), 6))
    if len(set(levels)) != len(levels):
        raise PointsError(f"{where} names one level twice")
    return sorted(levels)


def read(path=None):
    """{"sweep": [vrf], "sensitivity": {design: {corner: [vrf]}}} from the table, refusing a garbled one"""
    path = Path(path or FILE)
    if not path.is_file():
        raise PointsError(f"no table of levels {path}")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise PointsError(f"{path} is garbled: {error}") from None
    sweep = _levels(data.get("sweep", {}).get("vrf"), f"{path} [sweep] vrf")
    sensitivity = {}
    for design, short in states.DESIGNS.items():
        table = data.get("sensitivity", {}).get(short)
        if not isinstance(table, dict):
            raise PointsError(f"{path} has no [sensitivity.{short}] table")
        sensitivity[design] = {corner: _levels(levels, f"{path} [sensitivity.{short}] {corner}")
                               for corner, levels in table.items()}
    return {"sweep": sweep, "sensitivity": sensitivity}


def levels(design, corner, path=None):
    """Every level at which make states records a state of design at corner, besides the operating point"""
    table = read(path)
    if corner not in table["sensitivity"][design]:
        raise PointsError(f"{path} gives no sensitivity levels of {states.DESIGNS[design]} at {corner}")
    found = set(table["sensitivity"][design][corner])
    if design == states.BLOCK:
        found |= set(table["sweep"])

        # The operating state of the block is recorded on its own
        found.discard(states.OPERATING_VRF)
    return sorted(found)
