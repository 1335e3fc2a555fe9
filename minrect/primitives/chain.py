"""Series transistor chain"""

from minrect.cell import Cell
from minrect.rules import RuleError, rule, area_rule, cite, check_kit, check_whole, to_nm
from minrect.primitives.mos import (
    KINDS, check_sizes, draw_row, draw_tap, draw_well, grid_up, grid_down,
    strip_width, strip_inset, tap_height,
)
from minrect.primitives.ring import least_pitch, ring_around


BODIES = ("shared", "source")


class _Shifted:
    """Paints into a cell, moved right by dx"""

    def __init__(self, cell, dx):
        self.cell = cell
        self.dx = dx

    def paint(self, layer, x0, y0, x1, y1):
        return self.cell.paint(layer, x0 + self.dx, y0, x1 + self.dx, y1)


def node_names(count, taps):
    """Net name of each node: top, the taps, inner nodes, bottom"""
    names = {0: "top", count: "bottom"}
    for node in range(1, count):
        names[node] = f"t{node}" if node in taps else f"n{node}"
    return names


def joined_region(kind, gate):
    """Region that gate number gate (from 0) is diode-connected to

    Regions are numbered as the nodes. An NMOS gate joins its drain, the
    region before it; a PMOS gate joins its drain, the region after it.
    """
    return gate if kind == "n" else gate + 1


def check_taps(taps, count):
    """Refuse taps that are not distinct inner nodes"""
    if not isinstance(taps, (list, tuple)):
        raise RuleError(f"taps = {taps!r} must be a list of node numbers from 1 to count - 1")
    seen = set()
    for node in taps:
        if isinstance(node, bool) or not isinstance(node, int):
            raise RuleError(f"taps = {list(taps)!r}: {node!r} is not a whole node number")
        if not 1 <= node <= count - 1:
            raise RuleError(f"taps = {list(taps)!r}: node {node} does not lie between two devices "
                            f"(nodes 1 to {count - 1} for count = {count})")
        if node in seen:
            raise RuleError(f"taps = {list(taps)!r} names node {node} twice")
        seen.add(node)


def contact_span(gate, joined, other):
    """x range of a gate's poly contact, pushed toward the region it joins

    The far Metal1 endcap stays M1.b clear of the strip on the gate's other side.
    """
    margin = rule("M1.b") + rule("M1.c1")
    if joined.centre < gate.x0:
        x1 = min(gate.x0 + rule("Cnt.d") + rule("Cnt.a"), other.strip[0] - margin)
        return x1 - rule("Cnt.a"), x1
    x0 = max(gate.x1 - rule("Cnt.d") - rule("Cnt.a"), other.strip[1] + margin)
    return x0, x0 + rule("Cnt.a")


def draw_heads(cell, row, heads, above):
    """Join each gate to its region through a poly contact on one side of the row

    heads holds (gate, joined region, other region) index triples. Returns the
    y of the heads' far edge, to which the joined strips run.
    """
    spans = []
    crowded = False
    for gate_index, joined_index, other_index in heads:
        gate = row.gates[gate_index]
        joined, other = row.regions[joined_index], row.regions[other_index]
        x0, x1 = contact_span(gate, joined, other)
        spans.append((gate, joined, x0, x1))

        # Find a pad that reaches within Gat.b of the next gate beyond its region
        if joined.centre < gate.x0 and gate_index > 0:
            gap = x0 - rule("Cnt.d") - row.gates[gate_index - 1].x1
        elif joined.centre > gate.x1 and gate_index + 1 < len(row.gates):
            gap = row.gates[gate_index + 1].x0 - x1 - rule("Cnt.d")
        else:
            continue
        crowded = crowded or gap < rule("Gat.b")

    # Raise the contacts clear of the row, the other strips and, if crowded, the other endcaps
    edge = max(rule("Cnt.e"), rule("M1.b") - strip_inset())
    if crowded:
        edge = max(edge, rule("Gat.c") + rule("Gat.b") + rule("Cnt.d"))
    if above:
        pc_y0 = row.width + edge
    else:
        pc_y0 = -edge - rule("Cnt.a")
    pc_y1 = pc_y0 + rule("Cnt.a")
    pad_y0, pad_y1 = pc_y0 - rule("Cnt.d"), pc_y1 + rule("Cnt.d")

    # Paint contact, pad, gate extension and Metal1 flag of each head
    for gate, joined, x0, x1 in spans:
        cell.paint("pc", x0, pc_y0, x1, pc_y1)
        cell.paint("poly", x0 - rule("Cnt.d"), pad_y0, x1 + rule("Cnt.d"), pad_y1)
        if above:
            cell.paint("poly", gate.x0, row.width, gate.x1, pad_y1)
        else:
            cell.paint("poly", gate.x0, pad_y0, gate.x1, 0)
        cell.paint("m1", min(joined.strip[0], x0 - rule("M1.c1")), pc_y0,
                   max(joined.strip[1], x1 + rule("M1.c1")), pc_y1)
    return pc_y1 if above else pc_y0


def draw_endcaps(cell, row, gates, above):
    for index in gates:
        gate = row.gates[index]
        if above:
            cell.paint("poly", gate.x0, row.width, gate.x1, row.width + rule("Gat.c"))
        else:
            cell.paint("poly", gate.x0, -rule("Gat.c"), gate.x1, 0)


def least_strip():
    """Length of a lone strip that meets the Metal1 area rule"""
    return grid_up(-(-area_rule("M1.d") // strip_width()))


def draw_shared(cell, kind, width, length, count, names):
    """One row of all devices, gate heads alternately above and below

    Returns the Metal1 strip of each node.
    """
    row = draw_row(cell, kind, width, length, [names[node] for node in range(count + 1)],
                   [f"g{index + 1}" for index in range(count)], False)

    # Put the heads alternately above and below, the first above
    sides = {True: [], False: []}
    for index in range(count):
        joined = joined_region(kind, index)
        other = index + 1 if joined == index else index
        sides[index % 2 == 0].append((index, joined, other))

    # Draw endcaps and heads, noting how far each joined strip runs
    reach = {}
    for above, heads in sides.items():
        draw_endcaps(cell, row, [index for index, _, _ in sides[not above]], above)
        if not heads:
            continue
        far = draw_heads(cell, row, heads, above)
        for _, joined, _ in heads:
            reach[joined] = far

    # Run joined strips to their heads, and grow a short free strip away from its gate's head
    strips = {}
    for node, region in enumerate(row.regions):
        y0, y1 = strip_inset(), width - strip_inset()
        if node in reach:
            y0, y1 = min(y0, reach[node]), max(y1, reach[node])
        elif y1 - y0 < least_strip():
            gate = node - 1 if node > 0 else 0
            if gate % 2 == 0:
                y0 = y1 - least_strip()
            else:
                y1 = y0 + least_strip()
        strips[node] = (region.strip[0], y0, region.strip[1], y1)
    return strips


def draw_device(cell, width, length, source, drain):
    """One PMOS in its own n-well, its n-tap below the row tied to its source

    Returns the source and drain strips.
    """
    row = draw_row(cell, "p", width, length, [source, drain], [drain], False)
    far = draw_heads(cell, row, [(0, 1, 0)], above=True)
    draw_endcaps(cell, row, [0], above=False)

    # Place the tap clear of the row, of the pSD around the gate, of the endcap and of the drain strip
    clear = max(rule("Act.b"), rule("pSD.i") + rule("pSD.d1"), rule("Gat.c") + rule("Gat.d"))
    metal = rule("Cnt.a") + 2 * rule("M1.c1")
    top = min(-clear - (tap_height() - metal) // 2, strip_inset() - rule("M1.b"))
    left, right = row.regions
    tap_m1, tap_y0 = draw_tap(cell, "p", left.strip[0], right.strip[1], grid_down(top))
    cell.paint("m1", *tap_m1)
    draw_well(cell, "p", row, left.strip[0], right.strip[1], tap_y0)

    # Source strip runs down into the tap metal, drain strip up to the head
    source_strip = (left.strip[0], tap_m1[1], left.strip[1], width - strip_inset())
    drain_strip = (right.strip[0], strip_inset(), right.strip[1], far)
    return source_strip, drain_strip


def draw_separate(cell, width, length, count, names):
    """Devices side by side, each in its own well, linked on Metal1

    Returns the strip of each node that carries its port, and the other strips.
    """
    probe = Cell("probe")
    draw_device(probe, width, length, "s", "d")
    well = next(shape for shape in probe.shapes if shape.layer == "nwell")

    # Space the wells by NBL.c as well as NW.b1, because Magic writes nBuLay under each tapped well
    space = grid_up(max(rule("NW.b1"), rule("NBL.c")))
    step = well.width + space

    strips, others = {}, []
    previous = None
    for index in range(count):
        dx = index * step
        source, drain = draw_device(_Shifted(cell, dx), width, length, names[index], names[index + 1])
        source = (source[0] + dx, source[1], source[2] + dx, source[3])
        drain = (drain[0] + dx, drain[1], drain[2] + dx, drain[3])
        if index == 0:
            strips[0] = source
        else:
            others.append(source)

            # Link the previous drain to this source across the well space
            y0 = grid_down((width - strip_width()) // 2)
            cell.paint("m1", previous[0], y0, source[2], y0 + strip_width())
        strips[index + 1] = drain
        previous = drain
    return strips, others


def chain(name, kind, w, l, count, taps, body="shared", pitch=None, kit="ihp-sg13g2"):
    """count diode-connected devices in series from port top to port bottom; sizes in um

    Node 0 is top, node count is bottom, and node k lies between devices k
    and k + 1. NMOS device k has drain and gate on node k - 1 and source on
    node k; PMOS device k has source on node k - 1 and gate and drain on
    node k. Each node in taps is a port t<k>. With body "shared" the
    devices sit in one guard ring, which is port b (a p-tap ring for NMOS,
    an n-well ring filled with NWell for PMOS). With body "source" each PMOS
    has its own n-well tied to its source. pitch is the ring's contact pitch.
    """
    check_kit(kit)
    width = to_nm(w, "W per finger")
    length = to_nm(l, "L")
    check_whole(count, "count")
    check_sizes(kind, width, length, count, what="count")
    if body not in BODIES:
        raise RuleError(f"body = {body!r} is not 'shared' (one guard ring, port b) "
                        "or 'source' (each PMOS well tied to its source)")
    if body == "source" and kind == "n":
        raise RuleError("body = 'source' is refused for type 'n': each NMOS would need its own "
                        "isolated p-well over nBuLay, which chain does not draw")
    check_taps(taps, count)
    if body == "source" and pitch is not None:
        raise RuleError(f"pitch = {pitch!r} is given with body = 'source', which draws no guard ring")
    pitch_nm = least_pitch() if pitch is None else to_nm(pitch, "contact pitch")
    if pitch_nm < least_pitch():
        raise RuleError(f"contact pitch = {pitch_nm / 1000:g} um is below the {least_pitch() / 1000:g} um "
                        f"of {cite('Cnt.a')} and {cite('Cnt.b')}")

    cell = Cell(name)
    names = node_names(count, set(taps))

    # Draw the devices and their strips
    if body == "shared":
        strips = draw_shared(cell, kind, width, length, count, names)
        others = []
    else:
        strips, others = draw_separate(cell, width, length, count, names)

    # Paint the strips, labelling the ports in the order top, bottom, taps
    ports = [0, count] + sorted(taps)
    for node, strip in strips.items():
        if node not in ports:
            cell.paint("m1", *strip)
    for strip in others:
        cell.paint("m1", *strip)
    for node in ports:
        cell.port(names[node], "m1", *strips[node])

    # Ring the shared body as the last port b, filled with NWell for PMOS
    if body == "shared":
        guard = ring_around(cell, "nwell" if KINDS[kind]["well"] else "ptap", pitch_nm)
        if KINDS[kind]["well"]:
            cell.paint("nwell", *guard["outer"])
        cell.port("b", "m1", *guard["metal"][0])

    # Netlist: one single-finger device per link of the chain
    size = {"w": f"{width / 1000:g}u", "l": f"{length / 1000:g}u", "ng": 1}
    for device in range(1, count + 1):
        upper, lower = names[device - 1], names[device]
        if kind == "n":
            terminals = (upper, upper, lower, "b")
        else:
            terminals = (lower, lower, upper, "b" if body == "shared" else upper)
        cell.device(KINDS[kind]["model"], terminals, **size)
    return cell
