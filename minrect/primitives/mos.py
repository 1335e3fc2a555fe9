"""Multi-finger MOS"""

from dataclasses import dataclass

from minrect.cell import Cell, need
from minrect.rules import RuleError, rule, area_rule, cite, check_kit, check_whole, to_nm
from minrect.primitives.via import paint_via1


KINDS = {
    "n": {"model": "sg13_lv_nmos", "diff": "ndiff", "fet": "nfet", "contact": "ndc",
          "tap": "ptap", "tap_contact": "ptapc", "well": None, "length_rule": "Gat.a1"},
    "p": {"model": "sg13_lv_pmos", "diff": "pdiff", "fet": "pfet", "contact": "pdc",
          "tap": "ntap", "tap_contact": "ntapc", "well": "nwell", "length_rule": "Gat.a2"},
}


# Width below which Magic's GDS reader takes an nBuLay island in NWell for a
# vertical PNP (the small_dnwell layer of the kit's ihp-sg13g2-cifin.tech)
MAGIC_PNP_ISLAND = 2280


# Derived sizes, each from the rules it serves

def inner_region():
    """Diffusion between two gates: contact with its gate spacing both sides"""
    return 2 * rule("Cnt.f") + rule("Cnt.a")


def end_region():
    """Diffusion beyond the last gate: contact, its enclosure and gate spacing"""
    return rule("Cnt.c") + rule("Cnt.a") + rule("Cnt.f")


def strip_width():
    """Metal1 over a source or drain contact, wide enough for a Via1 cut"""
    return rule("V1.a") + 2 * rule("V1.c")


def strip_inset():
    """Metal1 strip end inside the diffusion edge, leaving the contact endcap"""
    return rule("Cnt.c") - rule("M1.c1")


def strap_width():
    """Metal strap that holds a Via1 cut with an endcap on both sides"""
    return rule("V1.a") + 2 * rule("V1.c1")


def tap_height():
    return rule("Cnt.a") + 2 * rule("Cnt.c")


def min_finger_width():
    """Narrowest finger that holds a source or drain contact"""
    return rule("Cnt.a") + 2 * rule("Cnt.c")


def grid_up(value):
    """Round up to the drawing grid"""
    grid = rule("grid")
    return -(-value // grid) * grid


def grid_down(value):
    """Round down to the drawing grid"""
    return value // rule("grid") * rule("grid")


@dataclass
class Region:
    net: str
    x0: int
    x1: int
    contact_x0: int
    contact_x1: int

    @property
    def centre(self):
        return (self.contact_x0 + self.contact_x1) // 2

    @property
    def strip(self):
        half = strip_width() // 2
        return self.centre - half, self.centre + half


@dataclass
class Gate:
    net: str
    x0: int
    x1: int
    dummy: bool


@dataclass
class Row:
    kind: str
    width: int
    length: int
    regions: list
    gates: list
    extent: int


def check_sizes(kind, width_nm, length_nm, fingers, what="fingers"):
    """Refuse a type, finger width, length or count that the row cannot draw"""
    if kind not in KINDS:
        raise RuleError(f"type {kind!r} is not 'n' (sg13_lv_nmos) or 'p' (sg13_lv_pmos)")
    need(length_nm, "Gat.a", "L")
    need(length_nm, KINDS[kind]["length_rule"], "L")
    need(width_nm, "Act.a", "W per finger")
    if width_nm < min_finger_width():
        raise RuleError(f"W per finger = {width_nm / 1000:g} um is below the "
                        f"{min_finger_width() / 1000:g} um that a contacted finger needs "
                        f"({cite('Cnt.a')} plus twice {cite('Cnt.c')})")
    check_whole(fingers, what)


def draw_row(cell, kind, width, length, region_nets, gate_nets, dummies):
    """Paint the diffusion, gates and contacts of one finger row at the origin"""
    spec = KINDS[kind]
    gates = [Gate(net, 0, 0, False) for net in gate_nets]
    regions_nets = list(region_nets)
    if dummies:
        gates = [Gate(regions_nets[0], 0, 0, True)] + gates + [Gate(regions_nets[-1], 0, 0, True)]
        regions_nets = [regions_nets[0]] + regions_nets + [regions_nets[-1]]

    # Place regions and gates from left to right
    regions = []
    x = 0
    for index, net in enumerate(regions_nets):
        first, last = index == 0, index == len(regions_nets) - 1
        size = end_region() if (first or last) else inner_region()
        if first:
            contact_x0 = x + rule("Cnt.c")
        else:
            contact_x0 = x + rule("Cnt.f")
        regions.append(Region(net, x, x + size, contact_x0, contact_x0 + rule("Cnt.a")))
        x += size
        if not last:
            gates[index].x0, gates[index].x1 = x, x + length
            x += length
    extent = x

    # Paint diffusion, channels and contacts
    cell.paint(spec["diff"], 0, 0, extent, width)
    for gate in gates:
        cell.paint(spec["fet"], gate.x0, 0, gate.x1, width)
    for region in regions:
        cell.paint(spec["contact"], region.contact_x0, rule("Cnt.c"), region.contact_x1, width - rule("Cnt.c"))
    return Row(kind, width, length, regions, gates, extent)


def draw_dummy_heads(cell, row):
    """Tie each dummy gate to its own source through a contact below the row"""
    pad_y1 = -rule("Cnt.e")
    pad_y0 = pad_y1 - rule("Cnt.a")
    for index, gate in enumerate(row.gates):
        if not gate.dummy:
            continue
        pc_x0 = gate.x0 + grid_down((row.length - rule("Cnt.a")) // 2)
        pc_x1 = pc_x0 + rule("Cnt.a")
        cell.paint("pc", pc_x0, pad_y0, pc_x1, pad_y1)
        head_x0 = min(gate.x0, pc_x0 - rule("Cnt.d"))
        head_x1 = max(gate.x1, pc_x1 + rule("Cnt.d"))
        cell.paint("poly", head_x0, pad_y0 - rule("Cnt.d"), head_x1, -rule("Gat.d"))
        cell.paint("poly", gate.x0, -rule("Gat.d"), gate.x1, 0)
        cell.paint("poly", gate.x0, row.width, gate.x1, row.width + rule("Gat.c"))
        left, right = row.regions[index], row.regions[index + 1]
        cell.paint("m1", left.strip[0], pad_y0, right.strip[1], pad_y1)
    return pad_y0


def draw_gate_bar(cell, row, gate_net, pc_edge, above):
    """Join the gates of one net with a poly bar and a Metal1 bar over its contacts"""
    gates = [g for g in row.gates if g.net == gate_net and not g.dummy]
    x0, x1 = gates[0].x0, gates[-1].x1
    least = rule("Cnt.a") + 2 * rule("Cnt.d")
    if x1 - x0 < least:
        grow = grid_up((least - (x1 - x0) + 1) // 2)
        x0, x1 = x0 - grow, x1 + grow
    pc_x0, pc_x1 = x0 + rule("Cnt.d"), x1 - rule("Cnt.d")
    if above:
        pc_y0, pc_y1 = pc_edge, pc_edge + rule("Cnt.a")
    else:
        pc_y0, pc_y1 = pc_edge - rule("Cnt.a"), pc_edge
    cell.paint("pc", pc_x0, pc_y0, pc_x1, pc_y1)
    bar_y0, bar_y1 = pc_y0 - rule("Cnt.d"), pc_y1 + rule("Cnt.d")
    cell.paint("poly", x0, bar_y0, x1, bar_y1)
    for gate in gates:
        if above:
            cell.paint("poly", gate.x0, row.width, gate.x1, bar_y0)
        else:
            cell.paint("poly", gate.x0, bar_y1, gate.x1, 0)

    # Grow the Metal1 bar away from the row until it meets the area rule
    m1_x0, m1_x1 = pc_x0 - rule("M1.c1"), pc_x1 + rule("M1.c1")
    height = rule("Cnt.a")
    least_height = grid_up(-(-area_rule("M1.d") // (m1_x1 - m1_x0)))
    height = max(height, least_height)
    if above:
        return (m1_x0, pc_y0, m1_x1, pc_y0 + height)
    return (m1_x0, pc_y1 - height, m1_x1, pc_y1)


def draw_endcaps(cell, row, nets, above):
    """Plain poly endcaps for the gates of the given nets"""
    for gate in row.gates:
        if gate.net in nets and not gate.dummy:
            if above:
                cell.paint("poly", gate.x0, row.width, gate.x1, row.width + rule("Gat.c"))
            else:
                cell.paint("poly", gate.x0, -rule("Gat.c"), gate.x1, 0)


def strip_via(row, up):
    """Via1 cut centre on a strip, at its top or bottom end"""
    half = rule("V1.a") // 2
    if up:
        top = row.width - strip_inset() - rule("V1.c1")
        return top - half
    bottom = strip_inset() + rule("V1.c1")
    return bottom + half


def strip_span(row, up):
    """Metal1 strip extent with a Via1 cut at one end"""
    y0, y1 = strip_inset(), row.width - strip_inset()
    centre = strip_via(row, up)
    half = rule("V1.a") // 2
    y0 = min(y0, centre - half - rule("V1.c1"))
    y1 = max(y1, centre + half + rule("V1.c1"))

    # Lengthen a short strip away from its via to meet the area rule
    least = grid_up(-(-area_rule("M1.d") // strip_width()))
    if y1 - y0 < least:
        if up:
            y0 = y1 - least
        else:
            y1 = y0 + least
    return y0, y1


def draw_tap(cell, kind, x0, x1, top):
    """Body tap row below the device, its Metal1 top edge at top"""
    spec = KINDS[kind]
    m1_height = rule("Cnt.a") + 2 * rule("M1.c1")
    m1_y0 = top - m1_height
    centre = top - m1_height // 2
    tap_y0, tap_y1 = centre - tap_height() // 2, centre + tap_height() // 2
    cell.paint(spec["tap"], x0, tap_y0, x1, tap_y1)
    cell.paint(spec["tap_contact"], x0 + rule("Cnt.c"), centre - rule("Cnt.a") // 2,
               x1 - rule("Cnt.c"), centre + rule("Cnt.a") // 2)
    return (x0 + rule("Cnt.c") - rule("M1.c1"), m1_y0, x1 - rule("Cnt.c") + rule("M1.c1"), top), tap_y0


def draw_well(cell, kind, row, tap_x0, tap_x1, tap_y0):
    """N-well around a PMOS row and its tap"""
    if KINDS[kind]["well"] is None:
        return
    x0 = min(-rule("NW.c"), tap_x0 - rule("NW.e"))
    x1 = max(row.extent + rule("NW.c"), tap_x1 + rule("NW.e"))
    y0, y1 = tap_y0 - rule("NW.e"), row.width + rule("NW.c")

    # Widen a narrow well: Magic reads back an nBuLay island narrower than
    # this as a pnpMPA, and its GDS puts nBuLay under every tapped well
    least = MAGIC_PNP_ISLAND + rule("grid")
    if x1 - x0 < least:
        grow = grid_up((least - (x1 - x0) + 1) // 2)
        x0, x1 = x0 - grow, x1 + grow
    if y1 - y0 < least:
        y0 = y1 - least
    cell.paint("nwell", x0, y0, x1, y1)


def draw_mos(cell, kind, width, length, fingers, dummies):
    """Paint the row, gate bar and straps of a multi-finger MOS at the origin

    Returns the Metal rectangles of d, g and s and the x extent of the straps.
    """
    if dummies and fingers % 2:
        raise RuleError(f"fingers = {fingers} with dummy ends: an even count is needed, "
                        "so that both ends are source and the dummies tie to it")

    # Row: source, then drain and source in turn
    region_nets = ["s" if i % 2 == 0 else "d" for i in range(fingers + 1)]
    row = draw_row(cell, kind, width, length, region_nets, ["g"] * fingers, dummies)

    # Drain strips with a Via1 at the top, source strips run down to the strap
    drain_bottom = min(strip_span(row, up=True)[0] for r in row.regions if r.net == "d")
    source_top = drain_bottom - rule("M1.e")
    strap_y0 = source_top - strap_width()
    for region in row.regions:
        sx0, sx1 = region.strip
        if region.net == "d":
            y0, y1 = strip_span(row, up=True)
            cell.paint("m1", sx0, y0, sx1, y1)
        else:
            cell.paint("m1", sx0, strap_y0, sx1, row.width - strip_inset())
    if dummies:
        draw_dummy_heads(cell, row)
    draw_endcaps(cell, row, {"g"}, above=False)

    # Gate bar above the row
    strips_top = max(strip_span(row, up=True)[1], row.width - strip_inset())
    pc_edge = max(row.width + rule("Cnt.e"), strips_top + rule("M1.b"))
    gate_bar = draw_gate_bar(cell, row, "g", pc_edge, above=True)

    # Straps span every strip
    x0 = min(r.strip[0] for r in row.regions)
    x1 = max(r.strip[1] for r in row.regions)
    drain_y0 = gate_bar[3] + rule("Mn.b")
    drain_y1 = drain_y0 + strap_width()
    for region in row.regions:
        if region.net != "d":
            continue
        centre_y = strip_via(row, up=True)
        paint_via1(cell, region.centre, centre_y)
        half = rule("Mn.a") // 2
        cell.paint("m2", region.centre - half, centre_y - rule("V1.a") // 2 - rule("Mn.c1"),
                   region.centre + half, drain_y1)
    return {"row": row, "x0": x0, "x1": x1,
            "d": (x0, drain_y0, x1, drain_y1), "g": gate_bar, "s": (x0, strap_y0, x1, source_top)}


def mos(name, kind, w, l, fingers, dummies=False, kit="ihp-sg13g2"):
    """Multi-finger MOS cell with ports d g s b; sizes in um, w per finger"""
    check_kit(kit)
    width = to_nm(w, "W per finger")
    length = to_nm(l, "L")
    check_sizes(kind, width, length, fingers)
    cell = Cell(name)
    core = draw_mos(cell, kind, width, length, fingers, dummies)

    # Body tap below the source strap
    tap_m1, tap_y0 = draw_tap(cell, kind, core["x0"], core["x1"], core["s"][1] - rule("M1.e"))
    draw_well(cell, kind, core["row"], core["x0"], core["x1"], tap_y0)

    # Ports in the order d g s b
    cell.port("d", "m2", *core["d"])
    cell.port("g", "m1", *core["g"])
    cell.port("s", "m1", *core["s"])
    cell.port("b", "m1", *tap_m1)
    cell.device(KINDS[kind]["model"], ("d", "g", "s", "b"),
                w=f"{width * fingers / 1000:g}u", l=f"{length / 1000:g}u", ng=fingers)
    return cell
