"""Guard rings"""

from minrect.cell import Cell, need
from minrect.rules import RuleError, rule, area_rule, cite, check_kit, to_nm


KINDS = {
    "ptap": {"tap": "ptap", "contact": "ptapc", "well": False, "what": "p-tap"},
    "nwell": {"tap": "ntap", "contact": "ntapc", "well": True, "what": "n-well"},
}


# Derived sizes, each from the rules it serves

def tap_width():
    """Tap diffusion across the ring: one contact with its enclosure"""
    return rule("Cnt.a") + 2 * rule("Cnt.c")


def metal_width():
    """Metal1 across the ring, with the endcap enclosure on both sides"""
    return rule("Cnt.a") + 2 * rule("M1.c1")


def least_pitch():
    return rule("Cnt.a") + rule("Cnt.b")


def well_margin():
    """NWell beyond the tap on each side of an n-well ring

    The ring's NWell is at least NBL.a wide, because Magic's GDS writer puts
    nBuLay under every NWell that holds a tap.
    """
    width = max(tap_width() + 2 * rule("NW.e"), rule("NBL.a"), rule("NW.a"))
    return _grid_up((width - tap_width() + 1) // 2)


def inset(kind):
    """Distance from the ring's tap diffusion in to its clear opening"""
    return well_margin() if KINDS[kind]["well"] else 0


def clearance():
    """Space from the shapes inside a ring to its tap diffusion

    Covers diffusion to diffusion, the pSD that Magic grows around a p-tap
    against an N+ row, and Metal1 beside a line near 0.3 um wide.
    """
    return _grid_up(max(rule("Act.b"), rule("pSD.d") + rule("pSD.c1"), rule("M1.e")))


def _grid_up(value):
    grid = rule("grid")
    return -(-value // grid) * grid


def _grid_down(value):
    return value // rule("grid") * rule("grid")


def spread(start, end, pitch):
    """Contact centres from start to end, evenly, at most pitch apart where the Cont rules allow"""
    length = end - start

    def places(count):
        return [start + _grid_down(length * index // count) for index in range(count)] + [end]

    def gaps(found):
        return [b - a for a, b in zip(found, found[1:])]

    # Try the fewest steps that keep within the pitch after snapping to the grid
    least = -(-length // pitch)
    for count in (least, least + 1, least + 2):
        found = places(count)
        if max(gaps(found)) <= pitch and min(gaps(found)) >= least_pitch():
            return found

    # Fall back, near the least pitch, to the most steps that keep the Cont space
    count = max(1, length // least_pitch())
    while count > 1 and min(gaps(places(count))) < least_pitch():
        count -= 1
    return places(count)


def draw_ring(cell, kind, x0, y0, x1, y1, pitch):
    """Paint a closed ring whose tap diffusion has the inner edge (x0, y0, x1, y1)

    Returns the four Metal1 sides (bottom, top, left, right), the outer
    extent of every ring layer, and the clear opening inside.
    """
    spec = KINDS[kind]
    if pitch < least_pitch():
        raise RuleError(f"contact pitch = {pitch / 1000:g} um is below the {least_pitch() / 1000:g} um "
                        f"of {cite('Cnt.a')} and {cite('Cnt.b')}")
    tap = tap_width()
    outer = (x0 - tap, y0 - tap, x1 + tap, y1 + tap)

    # Paint the tap diffusion as four overlapping sides
    cell.paint(spec["tap"], outer[0], outer[1], outer[2], y0)
    cell.paint(spec["tap"], outer[0], y1, outer[2], outer[3])
    cell.paint(spec["tap"], outer[0], y0, x0, y1)
    cell.paint(spec["tap"], x1, y0, outer[2], y1)

    # Place contacts on the centre line, corners first
    half_tap = tap // 2
    left, bottom, right, top = x0 - half_tap, y0 - half_tap, x1 + half_tap, y1 + half_tap
    centres = set()
    for x in spread(left, right, pitch):
        centres.update({(x, bottom), (x, top)})
    for y in spread(bottom, top, pitch):
        centres.update({(left, y), (right, y)})
    half_cut = rule("Cnt.a") // 2
    for x, y in sorted(centres):
        cell.paint(spec["contact"], x - half_cut, y - half_cut, x + half_cut, y + half_cut)

    # Strap the contacts with a Metal1 ring
    half_metal = metal_width() // 2
    metal = [
        (left - half_metal, bottom - half_metal, right + half_metal, bottom + half_metal),
        (left - half_metal, top - half_metal, right + half_metal, top + half_metal),
        (left - half_metal, bottom + half_metal, left + half_metal, top - half_metal),
        (right - half_metal, bottom + half_metal, right + half_metal, top - half_metal),
    ]
    for rect in metal:
        cell.paint("m1", *rect)

    # Surround an n-tap with its NWell ring
    opening = (x0, y0, x1, y1)
    if spec["well"]:
        margin = well_margin()
        outer = (outer[0] - margin, outer[1] - margin, outer[2] + margin, outer[3] + margin)
        opening = (x0 + margin, y0 + margin, x1 - margin, y1 - margin)
        cell.paint("nwell", outer[0], outer[1], outer[2], opening[1])
        cell.paint("nwell", outer[0], opening[3], outer[2], outer[3])
        cell.paint("nwell", outer[0], opening[1], opening[0], opening[3])
        cell.paint("nwell", opening[2], opening[1], outer[2], opening[3])
    return {"metal": metal, "outer": outer, "opening": opening, "contacts": len(centres)}


def ring_around(cell, kind, pitch, space=None):
    """Paint a closed ring around every shape that the cell holds so far"""
    x0, y0, x1, y1 = cell.bbox()
    space = clearance() if space is None else space
    return draw_ring(cell, kind, x0 - space, y0 - space, x1 + space, y1 + space, pitch)


def ring(name, kind, w, h, pitch=None, kit="ihp-sg13g2"):
    """Closed guard ring with one port 'ring'; w, h (the clear opening) and pitch in um

    The contacts are spread evenly along each side, at most pitch apart
    (by default the least pitch that the Cont rules allow).
    """
    check_kit(kit)
    if kind not in KINDS:
        raise RuleError(f"ring type {kind!r} is not 'ptap' (p-tap ring) or 'nwell' (n-well ring with n-tap)")
    width = to_nm(w, "inner width")
    height = to_nm(h, "inner height")
    pitch_nm = least_pitch() if pitch is None else to_nm(pitch, "contact pitch")

    # Refuse an opening that the ring's own layers cannot leave
    opening_rule = "NBL.b" if KINDS[kind]["well"] else "Act.b"
    need(width, opening_rule, "inner width")
    need(height, opening_rule, "inner height")
    if width * height < area_rule("Act.e"):
        raise RuleError(f"inner width times inner height = {width * height / 1e6:g} um2 is below {cite('Act.e')}")

    cell = Cell(name)
    edge = inset(kind)
    drawn = draw_ring(cell, kind, -edge, -edge, width + edge, height + edge, pitch_nm)
    cell.port("ring", "m1", *drawn["metal"][0])
    return cell
