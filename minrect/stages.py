"""Rectifier stages"""

from minrect.cell import Cell
from minrect.rules import RuleError, area_rule, check_kit, rule
from minrect.primitives.mos import grid_down, grid_up, strap_width
from minrect.primitives.pair import pair
from minrect.primitives.via import cut_size


# Stage net of each port of the two cross-coupled pairs
PAIR_NETS = {
    "n": {"d1": "x", "d2": "y", "s": "vl", "b": "vl"},
    "p": {"d1": "x", "d2": "y", "s": "vh", "b": "vh"},
}


def bridge_stage(name, wn, wp, l, fingers, kit="ihp-sg13g2"):
    """Conventional four-transistor stage with ports x y vl vh; W per finger and L in um, fingers per device

    The cell is that of Section II, Figure 1(a), of "A High-Efficiency CMOS
    Rectifier for Low-Power RFID Tags". M1 and M2 are the cross-coupled NMOS
    pair from x and y to vl, M3 and M4 the cross-coupled PMOS pair from x and
    y to vh. Each pair sits in its own guard ring, which is tied to its
    source: the p-tap ring to vl and the n-well ring to vh.
    """
    check_kit(kit)
    cell = Cell(name)
    nmos = pair(f"{name}_n", "n", w=wn, l=l, fingers=fingers)
    pmos = pair(f"{name}_p", "p", w=wp, l=l, fingers=fingers)

    # Paint both pairs, the PMOS pair above the NMOS pair
    ports = {}
    for kind, part, rise in (("n", nmos, 0), ("p", pmos, pmos_rise(nmos, pmos))):
        for shape in part.shapes:
            cell.paint(shape.layer, shape.x0, shape.y0 + rise, shape.x1, shape.y1 + rise)
        ports[kind] = {port.name: port.rect.moved(0, rise) for port in part.ports}
    half, reach = pad_half_sizes()

    # Join the x straps with Metal3 lines over the NMOS pair
    lower, upper = ports["n"]["d1"], ports["p"]["d1"]
    spans = [(lower.x0, lower.x1)]
    for strap in (lower, upper):
        spans = overlap(spans, free_spans(cell, "m2", strap.x0, strap.x1,
                                          middle(strap) - reach, middle(strap) + reach, half))
    x_lines = link_straps(cell, lower, upper, spans, half, reach)

    # Join the y straps with Metal3 lines over the PMOS pair, clear of the x lines
    lower, upper = ports["n"]["d2"], ports["p"]["d2"]
    spans = [(lower.x0, lower.x1)]
    for strap in (lower, upper):
        spans = overlap(spans, free_spans(cell, "m2", strap.x0, strap.x1,
                                          middle(strap) - reach, middle(strap) + reach, half))
    spans = overlap(spans, free_spans(cell, "m3", lower.x0, lower.x1,
                                      middle(lower) - reach, middle(upper) + reach, half))
    y_lines = link_straps(cell, lower, upper, spans, half, reach)

    # Tie each source strap to its ring with Metal2 stubs onto a rail over the ring's bottom side
    rails = {kind: tie_source(cell, ports[kind]["s"], ports[kind]["b"], half) for kind in ("n", "p")}

    # Label the ports in the order x y vl vh, each on one line or rail of its net
    for net, lines in (("x", x_lines), ("y", y_lines)):
        layer, *rect = lines[0]
        cell.port(net, layer, *rect)
        for layer, *rect in lines[1:]:
            cell.paint(layer, *rect)
    cell.port("vl", "m2", *rails["n"])
    cell.port("vh", "m2", *rails["p"])

    # List the pairs' devices on the stage nets, M1 and M2 NMOS, M3 and M4 PMOS
    for kind, part in (("n", nmos), ("p", pmos)):
        for device in part.devices:
            cell.device(device.model, [PAIR_NETS[kind][net] for net in device.terminals], **dict(device.params))
    return cell


def pmos_rise(nmos, pmos):
    """Height at which the PMOS pair is placed over the NMOS pair

    Magic's GDS writer puts nBuLay under the whole NWell of the PMOS pair,
    because that NWell holds a tap. The NWell edge is therefore placed by the
    nBuLay spaces to the p-tap ring (NBL.f) and to the NMOS row (NBL.e), as
    well as by NW.f.
    """
    tap_top = extent(nmos, {"ptap"})[3]
    row_top = extent(nmos, {"ndiff", "nfet"})[3]
    well_bottom = extent(pmos, {"nwell"})[1]
    floor = max(tap_top + max(rule("NW.f"), rule("NBL.f")), row_top + rule("NBL.e"))
    return grid_up(floor - well_bottom)


def extent(cell, layers):
    """Bounding box of a cell's shapes on the given layers"""
    shapes = [shape for shape in cell.shapes if shape.layer in layers]
    if not shapes:
        raise RuleError(f"cell {cell.name} has no shape on {', '.join(sorted(layers))}")
    return (min(shape.x0 for shape in shapes), min(shape.y0 for shape in shapes),
            max(shape.x1 for shape in shapes), max(shape.y1 for shape in shapes))


def pad_half_sizes():
    """Half width and half length of the Metal2 pad over a Via1 and Via2 stack on a strap

    The pad is a strap wide and long enough for the Metal2 area rule Mn.d.
    """
    width = strap_width()
    length = max(width, -(-area_rule("Mn.d") // width))
    return width // 2, grid_up(-(-length // 2))


def middle(rect):
    """Centre line of a horizontal strap"""
    return (rect.y0 + rect.y1) // 2


def free_spans(cell, layer, x0, x1, y0, y1, half):
    """Stretches of pad centres on x0..x1 whose pad, half wide and spanning y0..y1, keeps Mn.b to the layer"""
    space = rule("Mn.b")
    blocked = sorted((shape.x0 - space - half, shape.x1 + space + half) for shape in cell.shapes
                     if shape.layer == layer and shape.y0 < y1 + space and shape.y1 > y0 - space)
    spans = []
    start, end = x0 + half, x1 - half
    for low, high in blocked:
        if low >= start:
            spans.append((start, min(low, end)))
        start = max(start, high)
    spans.append((start, end))
    return [(low, high) for low, high in spans if low <= high]


def overlap(first, second):
    """Stretches common to two lists of stretches"""
    found = []
    for a0, a1 in first:
        for b0, b1 in second:
            low, high = max(a0, b0), min(a1, b1)
            if low <= high:
                found.append((low, high))
    return sorted(found)


def paint_cut(cell, via, cx, cy):
    """One via cut area centred at (cx, cy)"""
    size = cut_size(via) // 2
    cell.paint(via, cx - size, cy - size, cx + size, cy + size)


def link_straps(cell, lower, upper, spans, half, reach):
    """Join two horizontal Metal1 straps by a Metal3 line at the middle of each stretch"""
    if not spans:
        raise RuleError(f"cell {cell.name}: no place on the straps at y = {middle(lower) / 1000:g} um and "
                        f"{middle(upper) / 1000:g} um keeps {rule('Mn.b') / 1000:g} um (Mn.b) to the Metal2 risers")
    lines = []
    for low, high in spans:
        centre = grid_down((low + high) // 2)

        # Stack Via1, a Metal2 pad and Via2 on each strap
        for strap in (lower, upper):
            y = middle(strap)
            paint_cut(cell, "via1", centre, y)
            cell.paint("m2", centre - half, y - reach, centre + half, y + reach)
            paint_cut(cell, "via2", centre, y)
        lines.append(("m3", centre - half, middle(lower) - reach, centre + half, middle(upper) + reach))
    return lines


def tie_source(cell, source, ring, half):
    """Join a source strap to the ring's bottom side below it and return the Metal2 rail over that side"""
    space = rule("Mn.b")
    ring_y = middle(ring)
    rail = (ring.x0, ring_y - half, ring.x1, ring_y + half)

    # Keep the rail clear of the pair's own Metal2
    crowded = [shape for shape in cell.shapes if shape.layer == "m2" and shape.x0 < rail[2] + space
               and shape.x1 > rail[0] - space and shape.y0 < rail[3] + space and shape.y1 > rail[1] - space]
    if crowded:
        raise RuleError(f"cell {cell.name}: the Metal2 rail at y = {ring_y / 1000:g} um lies within "
                        f"{space / 1000:g} um (Mn.b) of other Metal2")

    # Drop a stub from the strap to the rail at the middle of each free stretch
    spans = free_spans(cell, "m2", source.x0, source.x1, rail[1], middle(source) + half, half)
    if not spans:
        raise RuleError(f"cell {cell.name}: no place on the source strap at y = {middle(source) / 1000:g} um "
                        f"keeps {space / 1000:g} um (Mn.b) to the Metal2 risers")
    for low, high in spans:
        centre = grid_down((low + high) // 2)
        paint_cut(cell, "via1", centre, middle(source))
        paint_cut(cell, "via1", centre, ring_y)
        cell.paint("m2", centre - half, ring_y, centre + half, middle(source) + half)
    return rail
