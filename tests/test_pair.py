"""Interdigitated pair"""

import pytest

from conftest import microns, parse_spice, refused
from minrect.primitives import pair


# Type, W per finger and L in um, fingers per device, driven gates, dummy ends
SIZES = [
    ("n", 0.5, 0.13, 2, False, True),
    ("n", 1.0, 0.13, 4, True, True),
    ("n", 1.0, 0.13, 10, False, True),
    ("n", 0.3, 0.5, 6, False, False),
    ("p", 1.0, 0.13, 2, True, False),
    ("p", 2.0, 0.13, 10, True, True),
    ("p", 2.0, 0.35, 8, False, True),
]

MODELS = {"n": ("sg13_lv_nmos", "nfet"), "p": ("sg13_lv_pmos", "pfet")}


def touching(a, b):
    """Rectangles that overlap or share an edge of non-zero length"""
    overlap_x = min(a.x1, b.x1) - max(a.x0, b.x0)
    overlap_y = min(a.y1, b.y1) - max(a.y0, b.y0)
    return overlap_x >= 0 and overlap_y >= 0 and (overlap_x > 0 or overlap_y > 0)


def components(shapes):
    """Connected groups of rectangles as lists of indices"""
    group = list(range(len(shapes)))

    def find(i):
        while group[i] != i:
            group[i] = group[group[i]]
            i = group[i]
        return i

    for i, a in enumerate(shapes):
        for j in range(i + 1, len(shapes)):
            if touching(a, shapes[j]):
                group[find(i)] = find(j)
    found = {}
    for i in range(len(shapes)):
        found.setdefault(find(i), []).append(i)
    return list(found.values())


def devices_from_geometry(cell, fet):
    """Device of each gate from left to right: 1 to the bar above, 2 below, 0 dummy"""
    gates = sorted((shape for shape in cell.shapes if shape.layer == fet), key=lambda shape: shape.x0)
    poly = [shape for shape in cell.shapes if shape.layer == "poly"]
    group_of = {}
    for number, members in enumerate(components(poly)):
        for i in members:
            group_of[i] = number

    # Find the poly groups touching each gate's top and bottom edge
    above, below = [], []
    for gate in gates:
        above.append({group_of[i] for i, shape in enumerate(poly)
                      if shape.y0 == gate.y1 and shape.x0 < gate.x1 and shape.x1 > gate.x0})
        below.append({group_of[i] for i, shape in enumerate(poly)
                      if shape.y1 == gate.y0 and shape.x0 < gate.x1 and shape.x1 > gate.x0})

    # Take as a gate bar a poly group that joins two or more gates
    def bars(sides):
        counts = {}
        for groups in sides:
            for number in groups:
                counts[number] = counts.get(number, 0) + 1
        return {number for number, count in counts.items() if count >= 2}

    bar_above, bar_below = bars(above), bars(below)
    assert len(bar_above) == 1 and len(bar_below) == 1, "expected one gate bar above and one below the row"

    order = []
    for up, down in zip(above, below):
        to_above, to_below = bool(up & bar_above), bool(down & bar_below)
        assert not (to_above and to_below), "a gate runs to both gate bars"
        order.append(1 if to_above else 2 if to_below else 0)
    return order


@pytest.mark.parametrize("kind, w, l, fingers, driven, dummies", SIZES)
def test_sizes_in_netlist(kind, w, l, fingers, driven, dummies):
    print(f"pair {kind} w={w} l={l} fingers={fingers} driven={driven} dummies={dummies}")
    cell = pair("p", kind, w=w, l=l, fingers=fingers, driven=driven, dummies=dummies)
    circuit = parse_spice(cell.to_spice())["p"]
    model = MODELS[kind][0]

    # Check two devices of equal size
    assert len(circuit["devices"]) == 2
    for device in circuit["devices"]:
        assert device["model"] == model
        assert microns(device["params"]["w"]) == pytest.approx(w * fingers)
        assert microns(device["params"]["l"]) == pytest.approx(l)
        assert int(device["params"]["ng"]) == fingers


@pytest.mark.parametrize("kind, w, l, fingers, driven, dummies", SIZES)
def test_fingers_alternate(kind, w, l, fingers, driven, dummies):
    cell = pair("p", kind, w=w, l=l, fingers=fingers, driven=driven, dummies=dummies)
    order = devices_from_geometry(cell, MODELS[kind][1])
    print(f"pair {kind} fingers={fingers} dummies={dummies}: gates {order}")

    # Check dummies at the ends only
    if dummies:
        assert order[0] == 0 and order[-1] == 0
        order = order[1:-1]
    assert 0 not in order

    # Check units of two, alternating, with equal counts
    assert order.count(1) == fingers and order.count(2) == fingers
    units = [order[i:i + 2] for i in range(0, len(order), 2)]
    assert all(unit[0] == unit[1] for unit in units), f"fingers not in units of two: {order}"
    assert [unit[0] for unit in units] == [1 + i % 2 for i in range(len(units))], f"units do not alternate: {order}"


def test_gate_ports_on_their_bars():
    cell = pair("p", "n", w=1.0, l=0.13, fingers=4, driven=True)
    ports = {port.name: port.rect for port in cell.ports}
    gates = [shape for shape in cell.shapes if shape.layer == "nfet"]
    top, bottom = max(gate.y1 for gate in gates), min(gate.y0 for gate in gates)
    print("g1", ports["g1"], "g2", ports["g2"])
    assert ports["g1"].y0 > top and ports["g2"].y1 < bottom


def test_cross_connected_ports():
    cell = pair("p", "n", w=1.0, l=0.13, fingers=2)
    circuit = parse_spice(cell.to_spice())["p"]
    print(circuit)
    assert circuit["ports"] == ["d1", "d2", "s", "b"]
    assert [port.name for port in cell.ports] == ["d1", "d2", "s", "b"]
    assert [device["terminals"] for device in circuit["devices"]] == [["d1", "d2", "s", "b"], ["d2", "d1", "s", "b"]]


def test_driven_ports():
    cell = pair("p", "p", w=2.0, l=0.13, fingers=4, driven=True)
    circuit = parse_spice(cell.to_spice())["p"]
    print(circuit)
    assert circuit["ports"] == ["d1", "d2", "g1", "g2", "s", "b"]
    assert [port.name for port in cell.ports] == ["d1", "d2", "g1", "g2", "s", "b"]
    assert [device["terminals"] for device in circuit["devices"]] == [["d1", "g1", "s", "b"], ["d2", "g2", "s", "b"]]


@pytest.mark.parametrize("sizes, words", [
    ({"l": 0.1325}, ["L", "grid"]),
    ({"w": 0.5025}, ["W per finger", "grid"]),
    ({"l": 0.12}, ["L", "Gat.a"]),
    ({"w": 0.1}, ["W per finger", "Act.a"]),
    ({"w": 0.25}, ["W per finger", "Cnt.a"]),
    ({"fingers": 0}, ["fingers per device"]),
    ({"fingers": 3}, ["fingers per device", "even"]),
    ({"kind": "x"}, ["type", "'x'"]),
], ids=lambda value: str(value))
def test_refused(sizes, words):
    arguments = {"kind": "n", "w": 1.0, "l": 0.13, "fingers": 2} | sizes
    refused(lambda: pair("p", **arguments), *words)


def test_wrong_kit():
    refused(lambda: pair("p", "n", w=1.0, l=0.13, fingers=2, kit="nokit"), "'nokit'")


@pytest.mark.parametrize("kind, w, l, fingers", [("p", 0.445, 1.125, 8), ("n", 0.3, 0.13, 2)])
def test_narrow_strips_meet_metal1_area(kind, w, l, fingers):
    # Found by the random size draw (seed 1): strips on a 0.445 um finger fell below M1.d
    from minrect.primitives.mos import strip_width, strip_span, draw_row
    from minrect.cell import Cell
    from minrect.rules import area_rule, to_nm
    row = draw_row(Cell("probe"), kind, to_nm(w, "w"), to_nm(l, "l"), ["s", "d", "s"], ["g", "g"], False)
    for up in (True, False):
        y0, y1 = strip_span(row, up)
        area = (y1 - y0) * strip_width()
        print(f"{kind} W={w}: strip with via {'up' if up else 'down'} is {y1 - y0} nm long, {area / 1e6:.4f} um2")
        assert area >= area_rule("M1.d")


@pytest.mark.parametrize("kind, w, l, fingers, driven, dummies", SIZES)
def test_pair_inside_its_ring(kind, w, l, fingers, driven, dummies):
    import klayout.db as db
    cell = pair("p", kind, w=w, l=l, fingers=fingers, driven=driven, dummies=dummies)
    tap = {"n": "ptap", "p": "ntap"}[kind]

    def merged(layers):
        found = db.Region()
        for shape in cell.shapes:
            if shape.layer in layers:
                found.insert(db.Box(shape.x0, shape.y0, shape.x1, shape.y1))
        return found.merged()

    # Check that everything but the ring lies in the ring's hole
    ring = merged({tap})
    assert ring.count() == 1 and next(ring.each()).holes() == 1, "the tap ring is not one closed polygon"
    hole = db.Region(db.Polygon(list(next(ring.each()).each_point_hole(0))))
    inner = merged({"ndiff", "pdiff", "nfet", "pfet", "poly", "m2"})
    print(f"pair {kind} x{fingers}: ring {ring.bbox()}, inner {inner.bbox()}")
    assert (inner - hole).is_empty()

    # Check the body port on the ring and the well over all of a PMOS pair
    body = db.Region(next(db.Box(p.rect.x0, p.rect.y0, p.rect.x1, p.rect.y1) for p in cell.ports if p.name == "b"))
    assert (body - ring).is_empty(), "the body port does not lie on the tap ring"
    if kind == "p":
        assert (db.Region(ring.bbox()) - merged({"nwell"})).is_empty(), "the NWell does not cover the ring"
