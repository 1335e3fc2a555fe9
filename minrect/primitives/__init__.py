"""Layout primitives"""

from minrect.primitives.mos import mos
from minrect.primitives.pair import pair
from minrect.primitives.via import via
from minrect.primitives.ring import ring
from minrect.primitives.isolated import nmos_iso
from minrect.primitives.mim import mim
from minrect.primitives.chain import chain

__all__ = ["mos", "pair", "via", "ring", "nmos_iso", "mim", "chain"]
