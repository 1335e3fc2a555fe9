"""Series transistor chain"""

import klayout.db as db
import pytest

from conftest import merged_region, microns, parse_spice, refused
from minrect.cell import METALS
from minrect.primitives import chain
from minrect.rules import area_rule, rule


# Type, W and L in um, count, taps, body
SIZES = [
    ("n", 0.5, 0.13, 2, [1], "shared"),
    ("n", 1.0, 1.0, 4, [1, 2, 3], "shared"),
    ("n", 0.5, 5.0, 8, [2, 4, 6], "shared"),
    ("n", 0.3, 0.13, 1, [], "shared"),
    ("n", 2.0, 0.35, 5, [4, 1], "shared"),
    ("p", 0.5, 0.13, 2, [1], "shared"),
    ("p", 1.0, 1.0, 4, [2], "source"),
    ("p", 0.5, 5.0, 6, [2, 4], "source"),
    ("p", 0.3, 0.13, 3, [], "source"),
    ("p", 0.3, 0.2, 1, [], "source"),
    ("p", 3.0, 0.5, 3, [1, 2], "shared"),
]

MODELS = {"n": ("sg13_lv_nmos", "nfet", "ndc"), "p": ("sg13_lv_pmos", "pfet", "pdc")}


def build(kind, w, l, count, taps, body):
    print(f"chain {kind} w={w} l={l} count={count} taps={taps} body={body}")
    return chain("c", kind, w=w, l=l, count=count, taps=taps, body=body)




def box(shape):
    return db.Region(db.Box(shape.x0, shape.y0, shape.x1, shape.y1))


class Metal1Nets:
    """Merged Metal1 polygons, each a net, and the net that covers a shape"""

    def __init__(self, cell):
        self.polygons = [db.Region(polygon) for polygon in merged_region(cell, {"m1"}).each()]

    def of(self, shape):
        found = [index for index, polygon in enumerate(self.polygons) if (box(shape) - polygon).is_empty()]
        assert len(found) == 1, f"{shape} lies on {len(found)} Metal1 nets"
        return found[0]


def sides(shapes, gate):
    """The diffusion contacts just left and right of a gate, in its row"""
    row = [s for s in shapes if s.y0 < gate.y1 and s.y1 > gate.y0]
    left = max((s for s in row if s.x1 <= gate.x0), key=lambda s: s.x1)
    right = min((s for s in row if s.x0 >= gate.x1), key=lambda s: s.x0)
    return left, right


@pytest.mark.parametrize("kind, w, l, count, taps, body", SIZES)
def test_netlist(kind, w, l, count, taps, body):
    cell = build(kind, w, l, count, taps, body)
    text = cell.to_spice()
    circuit = parse_spice(text)["c"]
    model = MODELS[kind][0]
    print(text)

    # Check the ports in their order
    expected = ["top", "bottom"] + [f"t{node}" for node in sorted(taps)] + (["b"] if body == "shared" else [])
    assert circuit["ports"] == expected
    assert [port.name for port in cell.ports] == expected

    # Check count single-finger devices and no multiplier
    devices = circuit["devices"]
    assert len(devices) == count
    assert " m=" not in text
    for device in devices:
        assert device["model"] == model
        assert microns(device["params"]["w"]) == pytest.approx(w)
        assert microns(device["params"]["l"]) == pytest.approx(l)
        assert device["params"]["ng"] == "1"
        assert set(device["params"]) == {"w", "l", "ng"}

    # Find each device's upper and lower node, checking the diode connection and body
    chain_nodes = []
    for device in devices:
        drain, gate, source, bulk = device["terminals"]
        assert gate == drain, f"gate not on drain: {device['terminals']}"
        upper, lower = (drain, source) if kind == "n" else (source, drain)
        assert bulk == ("b" if body == "shared" else source)
        chain_nodes.append((upper, lower))

    # Check the series order from top to bottom, each tap between its two devices
    assert chain_nodes[0][0] == "top" and chain_nodes[-1][1] == "bottom"
    for index in range(count - 1):
        assert chain_nodes[index][1] == chain_nodes[index + 1][0]
    inner = [lower for _, lower in chain_nodes[:-1]]
    assert len(set(inner + ["top", "bottom"])) == count + 1
    for node in taps:
        assert inner[node - 1] == f"t{node}"


@pytest.mark.parametrize("kind, w, l, count, taps, body", SIZES)
def test_ports_on_their_regions(kind, w, l, count, taps, body):
    cell = build(kind, w, l, count, taps, body)
    _, fet, contact = MODELS[kind]
    contacts = sorted((s for s in cell.shapes if s.layer == contact), key=lambda s: s.x0)
    nets = Metal1Nets(cell)

    # Take the contact of each node: the row's regions in order, or each device's drain
    if body == "shared":
        of_node = contacts
    else:
        of_node = [contacts[0]] + contacts[1::2]
    assert len(of_node) == count + 1

    # Check each port on metal, meeting M1.d, on the net of its node's contact
    nodes = {"top": 0, "bottom": count} | {f"t{node}": node for node in taps}
    for port in cell.ports:
        rect = port.rect
        print(f"{port.name}: {rect.layer} ({rect.x0}, {rect.y0}, {rect.x1}, {rect.y1})")
        assert rect.layer in METALS
        assert rect.width * rect.height >= area_rule("M1.d")
        if port.name in nodes:
            assert nets.of(rect) == nets.of(of_node[nodes[port.name]])

    # Check that no two nodes share a net
    assert len({nets.of(shape) for shape in of_node}) == count + 1


@pytest.mark.parametrize("kind, w, l, count, taps, body", SIZES)
def test_gates_join_their_drains(kind, w, l, count, taps, body):
    cell = build(kind, w, l, count, taps, body)
    _, fet, contact = MODELS[kind]
    gates = sorted((s for s in cell.shapes if s.layer == fet), key=lambda s: s.x0)
    contacts = [s for s in cell.shapes if s.layer == contact]
    poly = [db.Region(polygon) for polygon in merged_region(cell, {"poly", "pc", fet}).each()]
    heads = [s for s in cell.shapes if s.layer == "pc"]
    nets = Metal1Nets(cell)
    assert len(gates) == count

    # Follow each gate through its poly to its contact and Metal1
    for number, gate in enumerate(gates, start=1):
        shapes = [polygon for polygon in poly if not polygon.interacting(box(gate)).is_empty()]
        assert len(shapes) == 1
        mine = [head for head in heads if not shapes[0].interacting(box(head)).is_empty()]
        assert len(mine) == 1, f"gate {number} has {len(mine)} poly contacts"
        left, right = sides(contacts, gate)
        drain, source = (left, right) if kind == "n" else (right, left)
        print(f"gate {number}: head at ({mine[0].x0}, {mine[0].y0}), drain at {drain.x0}, source at {source.x0}")
        assert nets.of(mine[0]) == nets.of(drain)
        assert nets.of(mine[0]) != nets.of(source)


@pytest.mark.parametrize("kind, w, l, count, taps, body",
                         [size for size in SIZES if size[5] == "shared"])
def test_shared_body_ring(kind, w, l, count, taps, body):
    cell = build(kind, w, l, count, taps, body)
    tap = {"n": "ptap", "p": "ntap"}[kind]
    ring = merged_region(cell, {tap})

    # Check one closed tap ring around every device shape, the port b on it
    assert ring.count() == 1 and next(ring.each()).holes() == 1
    hole = db.Region(db.Polygon(list(next(ring.each()).each_point_hole(0))))
    inner = merged_region(cell, {"ndiff", "pdiff", "nfet", "pfet", "poly", "pc"})
    assert (inner - hole).is_empty()
    for port in cell.ports:
        if port.name != "b":
            assert (box(port.rect) - hole).is_empty(), f"port {port.name} is not inside the ring"
    b = next(port for port in cell.ports if port.name == "b")
    assert (box(b.rect) - ring).is_empty()
    if kind == "p":
        assert merged_region(cell, {"nwell"}).count() == 1
        assert (db.Region(ring.bbox()) - merged_region(cell, {"nwell"})).is_empty()


@pytest.mark.parametrize("kind, w, l, count, taps, body",
                         [size for size in SIZES if size[5] == "source"])
def test_own_well_per_device(kind, w, l, count, taps, body):
    cell = build(kind, w, l, count, taps, body)
    wells = merged_region(cell, {"nwell"})
    gates = merged_region(cell, {"pfet"})
    taps_found = merged_region(cell, {"ntap"})
    nets = Metal1Nets(cell)
    print(f"{wells.count()} wells for {count} devices")

    # Check one well per device, each with one gate and one tap
    assert wells.count() == count
    for well in wells.each():
        inside = db.Region(well)
        assert gates.interacting(inside).count() == 1
        assert (taps_found & inside).count() == 1

    # Check the space between wells: NW.b1 for wells of different nets, NBL.c for the nBuLay under each
    least = max(rule("NW.b1"), rule("NBL.c"))
    assert wells.space_check(least).is_empty()
    assert not wells.space_check(least + rule("grid")).is_empty() or count == 1

    # Check each tap on the net of its device's source, and each drain linked to the next source
    contacts = [s for s in cell.shapes if s.layer == "pdc"]
    tap_contacts = [s for s in cell.shapes if s.layer == "ntapc"]
    previous = None
    for gate in sorted((s for s in cell.shapes if s.layer == "pfet"), key=lambda s: s.x0):
        source, drain = sides(contacts, gate)
        well = next(db.Region(w) for w in wells.each() if not db.Region(w).interacting(box(gate)).is_empty())
        own = [s for s in tap_contacts if not well.interacting(box(s)).is_empty()]
        assert len(own) == 1
        assert nets.of(own[0]) == nets.of(source) != nets.of(drain)
        if previous:
            assert nets.of(previous) == nets.of(source), "a drain is not linked to the next source"
        previous = drain


@pytest.mark.parametrize("sizes", [
    {"count": 1, "taps": []},
    {"count": 3, "taps": [2, 1]},
    {"pitch": 0.34},
    {"kind": "p", "count": 2, "taps": [1], "body": "source"},
], ids=str)
def test_accepted_at_the_limits(sizes):
    arguments = {"kind": "n", "w": 0.3, "l": 0.13, "count": 3, "taps": [2]} | sizes
    cell = chain("c", **arguments)
    print(f"{arguments}: ports {[port.name for port in cell.ports]}")
    assert len(cell.devices) == arguments["count"]


@pytest.mark.parametrize("sizes, words", [
    ({"l": 0.1325}, ["L", "grid"]),
    ({"w": 0.5025}, ["W per finger", "grid"]),
    ({"l": 0.125}, ["L", "Gat.a"]),
    ({"w": 0.1}, ["W per finger", "Act.a"]),
    ({"w": 0.295}, ["W per finger", "Cnt.a"]),
    ({"count": 0, "taps": []}, ["count"]),
    ({"count": -2, "taps": []}, ["count"]),
    ({"count": 2.5}, ["count"]),
    ({"count": 3.0}, ["count"]),
    ({"count": True, "taps": []}, ["count"]),
    ({"count": "3"}, ["count"]),
    ({"taps": [0]}, ["taps"]),
    ({"taps": [3]}, ["taps"]),
    ({"taps": [-1]}, ["taps"]),
    ({"taps": [1, 2, 1]}, ["taps", "twice"]),
    ({"taps": [1.0]}, ["taps"]),
    ({"taps": [True]}, ["taps"]),
    ({"taps": 1}, ["taps"]),
    ({"taps": "1"}, ["taps"]),
    ({"taps": None}, ["taps"]),
    ({"body": "well"}, ["body", "'well'"]),
    ({"body": None}, ["body"]),
    ({"body": "source"}, ["body", "'n'", "isolated"]),
    ({"kind": "x"}, ["type", "'x'"]),
    ({"pitch": 0.335}, ["contact pitch", "Cnt.a", "Cnt.b"]),
    ({"pitch": 0.3425}, ["contact pitch", "grid"]),
    ({"kind": "p", "body": "source", "pitch": 0.5}, ["pitch", "body"]),
    ({"kit": "nokit"}, ["'nokit'"]),
], ids=str)
def test_refused(sizes, words):
    arguments = {"kind": "n", "w": 0.5, "l": 0.13, "count": 3, "taps": [1]} | sizes
    refused(lambda: chain("c", **arguments), *words)
