"""IHP SG13G2 layout rules"""

# Values are taken from "SG13G2 Layout Rules" (IHP, Rev. 0.4), at the section
# given with each rule, and a test compares them with the kit's KLayout table
# sg13g2_tech_default.json, which holds all but Mn.c1. They are held in um as
# printed and handed out in integer nanometres.

import math
import numbers
from dataclasses import dataclass


KIT = "ihp-sg13g2"


class RuleError(ValueError):
    """A requested size breaks a layout rule"""


@dataclass(frozen=True)
class Rule:
    name: str
    value_um: float
    section: str
    text: str

    @property
    def nm(self):
        return round(self.value_um * 1000)


_TABLE = [
    # Grid
    ("grid", 0.005, "3.1", "drawing grid"),

    # NWell
    ("NW.a", 0.62, "5.1", "min NWell width"),
    ("NW.b", 0.62, "5.1", "min NWell space or notch, same net"),
    ("NW.b1", 1.80, "5.1", "min PWell width between NWell regions of different nets"),
    ("NW.c", 0.31, "5.1", "min NWell enclosure of P+Activ"),
    ("NW.d", 0.31, "5.1", "min NWell space to external N+Activ"),
    ("NW.e", 0.24, "5.1", "min NWell enclosure of an NWell tie in N+Activ"),
    ("NW.f", 0.24, "5.1", "min NWell space to a substrate tie in P+Activ"),

    # nBuLay
    ("NBL.a", 1.00, "5.3", "min nBuLay width"),
    ("NBL.b", 1.50, "5.3", "min nBuLay space or notch, same net"),
    ("NBL.c", 3.20, "5.3", "min PWell width between nBuLay regions of different nets"),
    ("NBL.e", 1.00, "5.3", "min nBuLay space to unrelated N+Activ"),
    ("NBL.f", 0.50, "5.3", "min nBuLay space to unrelated P+Activ"),

    # Activ
    ("Act.a", 0.15, "5.5", "min Activ width"),
    ("Act.b", 0.21, "5.5", "min Activ space or notch"),
    ("Act.c", 0.23, "5.5", "min Activ drain/source extension"),
    ("Act.d", 0.122, "5.5", "min Activ area (um2)"),
    ("Act.e", 0.15, "5.5", "min Activ enclosed area (um2)"),

    # GatPoly
    ("Gat.a", 0.13, "5.8", "min GatPoly width"),
    ("Gat.a1", 0.13, "5.8", "min GatPoly width for the channel length of a 1.2 V NFET"),
    ("Gat.a2", 0.13, "5.8", "min GatPoly width for the channel length of a 1.2 V PFET"),
    ("Gat.b", 0.18, "5.8", "min GatPoly space or notch"),
    ("Gat.c", 0.18, "5.8", "min GatPoly extension over Activ (end cap)"),
    ("Gat.d", 0.07, "5.8", "min GatPoly space to Activ"),
    ("Gat.e", 0.09, "5.8", "min GatPoly area (um2)"),

    # pSD
    ("pSD.c", 0.18, "5.10", "min pSD enclosure of P+Activ in NWell"),
    ("pSD.c1", 0.03, "5.10", "min pSD enclosure of P+Activ in PWell"),
    ("pSD.d", 0.18, "5.10", "min pSD space to unrelated N+Activ in PWell"),
    ("pSD.d1", 0.03, "5.10", "min pSD space to N+Activ in NWell"),
    ("pSD.i", 0.30, "5.10", "min pSD enclosure of a PFET gate"),
    ("pSD.j", 0.30, "5.10", "min pSD space to an NFET gate"),

    # Cont
    ("Cnt.a", 0.16, "5.14", "min and max Cont width"),
    ("Cnt.b", 0.18, "5.14", "min Cont space"),
    ("Cnt.b1", 0.20, "5.14", "min Cont space in an array of more than 4 by 4"),
    ("Cnt.c", 0.07, "5.14", "min Activ enclosure of Cont"),
    ("Cnt.d", 0.07, "5.14", "min GatPoly enclosure of Cont"),
    ("Cnt.e", 0.14, "5.14", "min Cont on GatPoly space to Activ"),
    ("Cnt.f", 0.11, "5.14", "min Cont on Activ space to GatPoly"),

    # Metal1
    ("M1.a", 0.16, "5.16", "min Metal1 width"),
    ("M1.b", 0.18, "5.16", "min Metal1 space or notch"),
    ("M1.c", 0.00, "5.16", "min Metal1 enclosure of Cont"),
    ("M1.c1", 0.05, "5.16", "min Metal1 endcap enclosure of Cont"),
    ("M1.d", 0.09, "5.16", "min Metal1 area (um2)"),
    ("M1.e", 0.22, "5.16", "min Metal1 space beside a line wider than 0.3 um with a parallel run above 1 um"),
    ("M1.f", 0.60, "5.16", "min Metal1 space beside a line wider than 10 um with a parallel run above 10 um"),

    # Metal2 to Metal5
    ("Mn.a", 0.20, "5.17", "min Metal(n) width"),
    ("Mn.b", 0.21, "5.17", "min Metal(n) space or notch"),
    ("Mn.c", 0.005, "5.17", "min Metal(n) enclosure of Via(n-1)"),
    ("Mn.c1", 0.05, "5.17", "min Metal(n) endcap enclosure of Via(n-1)"),
    ("Mn.d", 0.144, "5.17", "min Metal(n) area (um2)"),
    ("Mn.e", 0.24, "5.17", "min Metal(n) space beside a line wider than 0.39 um with a parallel run above 1 um"),
    ("Mn.f", 0.60, "5.17", "min Metal(n) space beside a line wider than 10 um with a parallel run above 10 um"),

    # Via1
    ("V1.a", 0.19, "5.19", "min and max Via1 width"),
    ("V1.b", 0.22, "5.19", "min Via1 space"),
    ("V1.b1", 0.29, "5.19", "min Via1 space in an array of more than 3 by 3"),
    ("V1.c", 0.01, "5.19", "min Metal1 enclosure of Via1"),
    ("V1.c1", 0.05, "5.19", "min Metal1 endcap enclosure of Via1"),

    # Via2 to Via4
    ("Vn.a", 0.19, "5.20", "min and max Via(n) width"),
    ("Vn.b", 0.22, "5.20", "min Via(n) space"),
    ("Vn.b1", 0.29, "5.20", "min Via(n) space in an array of more than 3 by 3"),
    ("Vn.c", 0.005, "5.20", "min Metal(n) enclosure of Via(n)"),
    ("Vn.c1", 0.05, "5.20", "min Metal(n) endcap enclosure of Via(n)"),

    # Isolated NMOS (nmosi)
    ("nmosi.b", 1.24, "6.5", "min nBuLay enclosure of Activ in the isolated PWell"),
    ("nmosi.c", 0.39, "6.5", "min NWell space to Activ in the isolated PWell"),
    ("nmosi.d", 0.62, "6.5", "min width of the NWell over nBuLay that rings the isolated PWell"),

    # TopVia1 and TopMetal1
    ("TV1.a", 0.42, "5.21", "min and max TopVia1 width"),
    ("TV1.b", 0.42, "5.21", "min TopVia1 space"),
    ("TV1.c", 0.10, "5.21", "min Metal5 enclosure of TopVia1"),
    ("TV1.d", 0.42, "5.21", "min TopMetal1 enclosure of TopVia1"),
    ("TM1.a", 1.64, "5.22", "min TopMetal1 width"),
    ("TM1.b", 1.64, "5.22", "min TopMetal1 space or notch"),

    # TopMetal2
    ("TM2.bR", 5.00, "5.25", "min TopMetal2 space beside a line wider than 5 um with a parallel run above 50 um, "
                             "not checked within IND"),

    # MIM
    ("MIM.a", 1.14, "6.11", "min MIM width"),
    ("MIM.b", 0.60, "6.11", "min MIM space"),
    ("MIM.c", 0.60, "6.11", "min Metal5 enclosure of MIM"),
    ("MIM.d", 0.36, "6.11", "min MIM enclosure of TopVia1"),
    ("MIM.e", 0.60, "6.11", "min TopMetal1 space to MIM"),
    ("MIM.f", 1.30, "6.11", "min MIM area per MIM device (um2)"),
    ("MIM.g", 5625.0, "6.11", "max MIM area per MIM device (um2)"),
]

RULES = {name: Rule(name, value, section, text) for name, value, section, text in _TABLE}


def rule(name):
    """Value of the named rule in nanometres"""
    try:
        return RULES[name].nm
    except KeyError:
        raise RuleError(f"no layout rule named {name!r} in minrect.rules") from None


def area_rule(name):
    """Value of the named area rule in square nanometres"""
    try:
        return round(RULES[name].value_um * 1_000_000)
    except KeyError:
        raise RuleError(f"no layout rule named {name!r} in minrect.rules") from None


def cite(name):
    """Rule name with its section, for error messages"""
    entry = RULES[name]
    unit = "um2" if entry.text.endswith("(um2)") else "um"
    return f"{name} ({entry.text}, {entry.value_um:g} {unit}, SG13G2 Layout Rules section {entry.section})"


def check_kit(kit):
    """Refuse any kit but the one whose rules are held here"""
    if kit != KIT:
        raise RuleError(f"kit {kit!r} is not supported: minrect holds the rules of {KIT} only")


def snap_check(value_nm, what):
    """Refuse a size that is off the drawing grid"""
    if value_nm % rule("grid"):
        raise RuleError(f"{what} = {value_nm / 1000:g} um is off the 5 nm grid, {cite('grid')}")


def to_nm(value_um, what):
    """Micrometres to integer nanometres, refusing anything but a finite number on the grid"""
    if isinstance(value_um, bool) or not isinstance(value_um, numbers.Real) or not math.isfinite(value_um):
        raise RuleError(f"{what} = {value_um!r} is not a finite number of um")
    value_nm = round(value_um * 1000)
    if abs(value_nm - value_um * 1000) > 1e-6:
        raise RuleError(f"{what} = {value_um} um is off the 5 nm grid, {cite('grid')}")
    snap_check(value_nm, what)
    return value_nm


def check_whole(value, what):
    """Refuse a count that is not a whole number of at least 1 (a bool is no count)"""
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < 1:
        raise RuleError(f"{what} = {value!r} must be a whole number of at least 1")
