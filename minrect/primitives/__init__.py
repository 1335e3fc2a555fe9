"""Layout primitives"""

from minrect.primitives.mos import mos
from minrect.primitives.pair import pair
from minrect.primitives.via import via

__all__ = ["mos", "pair", "via"]
