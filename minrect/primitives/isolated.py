"""Isolated NMOS"""

from minrect.cell import Cell
from minrect.rules import rule, check_kit, to_nm
from minrect.primitives.mos import KINDS, check_sizes, draw_mos
from minrect.primitives.ring import least_pitch, ring_around, tap_width, well_margin


def nmos_iso(name, w, l, fingers, dummies=False, pitch=None, kit="ihp-sg13g2"):
    """sg13_lv_nmos in a p-well over nBuLay, with ports d g s b iso; sizes in um, w per finger

    The body b is a closed p-tap ring inside the well. The isolation iso is
    the NWell ring over the nBuLay edge, with its own n-tap. Both rings take
    the contact pitch, by default the least that the Cont rules allow.
    """
    check_kit(kit)
    width = to_nm(w, "W per finger")
    length = to_nm(l, "L")
    pitch_nm = least_pitch() if pitch is None else to_nm(pitch, "contact pitch")
    check_sizes("n", width, length, fingers)
    cell = Cell(name)
    core = draw_mos(cell, "n", width, length, fingers, dummies)

    # Body ring around the device
    body = ring_around(cell, "ptap", pitch_nm)

    # Isolation ring, its NWell nmosi.c clear of the body tap and its nBuLay nmosi.b beyond it
    edge = max(rule("nmosi.c") + well_margin(), rule("nmosi.b") - tap_width() - well_margin())
    isolation = ring_around(cell, "nwell", pitch_nm, space=edge)

    # nBuLay under the well and the whole ring, so that the NWell over it is the full ring width
    cell.paint("dnwell", *isolation["outer"])

    # Ports in the order d g s b iso
    cell.port("d", "m2", *core["d"])
    cell.port("g", "m1", *core["g"])
    cell.port("s", "m1", *core["s"])
    cell.port("b", "m1", *body["metal"][0])
    cell.port("iso", "m1", *isolation["metal"][0])
    cell.device(KINDS["n"]["model"], ("d", "g", "s", "b"),
                w=f"{width * fingers / 1000:g}u", l=f"{length / 1000:g}u", ng=fingers)
    return cell
