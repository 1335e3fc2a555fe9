"""Interdigitated cross-coupled pair"""

from minrect.cell import Cell
from minrect.rules import RuleError, rule, check_kit, to_nm
from minrect.primitives.mos import (
    KINDS, check_sizes, draw_row, draw_dummy_heads, draw_gate_bar, draw_endcaps,
    strip_span, strip_via, strap_width,
)
from minrect.primitives.ring import least_pitch, ring_around
from minrect.primitives.via import paint_via1


def unit_order(units):
    """Device of each two-finger unit from left to right: 1, 2, 1, 2, ..."""
    return [1 + index % 2 for index in range(2 * units)]


def pair(name, kind, w, l, fingers, driven=False, dummies=True, kit="ihp-sg13g2"):
    """Pair of equal devices 1 and 2 with a shared source; sizes in um, fingers per device

    Cross-connected, the gate of device 1 is d2 and that of device 2 is d1
    (ports d1 d2 s b). Driven, both gates are ports (d1 d2 g1 g2 s b). The
    pair sits in its own closed guard ring, which is the body port b.
    """
    check_kit(kit)
    width = to_nm(w, "W per finger")
    length = to_nm(l, "L")
    check_sizes(kind, width, length, fingers, what="fingers per device")
    if fingers % 2:
        raise RuleError(f"fingers per device = {fingers} must be even: the devices alternate "
                        "in units of two fingers that share one drain")
    cell = Cell(name)
    gate_of = {1: "g1", 2: "g2"}
    drain_of = {1: "d1", 2: "d2"}

    # Row: source, then each unit's drain and the next source
    order = unit_order(fingers // 2)
    region_nets = ["s"]
    gate_nets = []
    for device in order:
        region_nets += [drain_of[device], "s"]
        gate_nets += [gate_of[device]] * 2
    row = draw_row(cell, kind, width, length, region_nets, gate_nets, dummies)

    # Strips: d2 climbs to its strap above, d1 and s drop to theirs below
    up_nets = {"d2"}
    for region in row.regions:
        up = region.net in up_nets
        y0, y1 = strip_span(row, up)
        if region.net == "s" and dummies and region in _dummy_neighbours(row):
            y0 = min(y0, -rule("Cnt.e") - rule("Cnt.a"))
        cell.paint("m1", region.strip[0], y0, region.strip[1], y1)
    lowest = min(strip_span(row, False)[0], strip_span(row, True)[0])
    highest = max(strip_span(row, False)[1], strip_span(row, True)[1])
    if dummies:
        lowest = min(lowest, draw_dummy_heads(cell, row))

    # Gate bars: g1 above the row, g2 below it, each clear of the other's endcaps
    clear = rule("Gat.c") + rule("Gat.b") + rule("Cnt.d")
    top_edge = max(row.width + clear, highest + rule("M1.b"), row.width + rule("Cnt.e"))
    bottom_edge = min(-clear, lowest - rule("M1.b"), -rule("Cnt.e"))
    bar1 = draw_gate_bar(cell, row, "g1", top_edge, above=True)
    bar2 = draw_gate_bar(cell, row, "g2", bottom_edge, above=False)
    draw_endcaps(cell, row, {"g1"}, above=False)
    draw_endcaps(cell, row, {"g2"}, above=True)

    # Straps: d2 above bar 1; d1 and then s below bar 2
    x0 = min(r.strip[0] for r in row.regions)
    x1 = max(r.strip[1] for r in row.regions)
    if not driven:
        jog = strap_width()
        x0 = min(x0, bar2[0]) - rule("M1.e") - jog
        x1 = max(x1, bar1[2]) + rule("M1.e") + jog
    d2_y0 = bar1[3] + rule("M1.e")
    d2 = (x0, d2_y0, x1, d2_y0 + strap_width())
    d1_y1 = bar2[1] - rule("M1.e")
    d1 = (x0, d1_y1 - strap_width(), x1, d1_y1)
    s_y1 = d1[1] - rule("M1.e")
    source = (x0, s_y1 - strap_width(), x1, s_y1)

    # Metal2 risers from each strip to its strap
    strap_of = {"d1": d1, "d2": d2, "s": source}
    half = rule("Mn.a") // 2
    cut = rule("V1.a") // 2
    for region in row.regions:
        up = region.net in up_nets
        strap = strap_of[region.net]
        start = strip_via(row, up)
        end = (strap[1] + strap[3]) // 2
        paint_via1(cell, region.centre, start)
        paint_via1(cell, region.centre, end)
        low, high = min(start, end), max(start, end)
        cell.paint("m2", region.centre - half, low - cut - rule("Mn.c1"),
                   region.centre + half, high + cut + rule("Mn.c1"))

    # Cross connection: bar 1 to d2 at the right, bar 2 to d1 at the left
    if not driven:
        bar1 = (bar1[0], bar1[1], x1, bar1[3])
        bar2 = (x0, bar2[1], bar2[2], bar2[3])
        cell.paint("m1", x1 - jog, bar1[1], x1, d2[3])
        cell.paint("m1", x0, d1[1], x0 + jog, bar2[3])
        cell.paint("m1", *bar1)
        cell.paint("m1", *bar2)

    # Guard ring around the pair as its body tie, filled with NWell for a PMOS pair
    guard = ring_around(cell, "nwell" if KINDS[kind]["well"] else "ptap", least_pitch())
    if KINDS[kind]["well"]:
        cell.paint("nwell", *guard["outer"])

    # Ports and the netlist
    model = KINDS[kind]["model"]
    size = {"w": f"{width * fingers / 1000:g}u", "l": f"{length / 1000:g}u", "ng": fingers}
    cell.port("d1", "m1", *d1)
    cell.port("d2", "m1", *d2)
    if driven:
        cell.port("g1", "m1", *bar1)
        cell.port("g2", "m1", *bar2)
        cell.device(model, ("d1", "g1", "s", "b"), **size)
        cell.device(model, ("d2", "g2", "s", "b"), **size)
    cell.port("s", "m1", *source)
    cell.port("b", "m1", *guard["metal"][0])
    if not driven:
        cell.device(model, ("d1", "d2", "s", "b"), **size)
        cell.device(model, ("d2", "d1", "s", "b"), **size)
    return cell


def _dummy_neighbours(row):
    """Regions on either side of a dummy gate"""
    found = []
    for index, gate in enumerate(row.gates):
        if gate.dummy:
            found += [row.regions[index], row.regions[index + 1]]
    return found
