"""Multi-finger MOS"""

import pytest

from conftest import microns, parse_spice, refused
from minrect.primitives import mos


# Type, W per finger and L in um, fingers, dummy ends
SIZES = [
    ("n", 0.5, 0.13, 1, False),
    ("n", 1.0, 0.5, 4, True),
    ("n", 0.3, 0.13, 3, False),
    ("n", 0.75, 1.0, 2, True),
    ("p", 1.0, 0.13, 1, False),
    ("p", 2.0, 0.13, 10, True),
    ("p", 5.0, 0.35, 6, False),
]

MODELS = {"n": ("sg13_lv_nmos", "nfet"), "p": ("sg13_lv_pmos", "pfet")}


@pytest.mark.parametrize("kind, w, l, fingers, dummies", SIZES)
def test_sizes_in_netlist(kind, w, l, fingers, dummies):
    print(f"mos {kind} w={w} l={l} fingers={fingers} dummies={dummies}")
    cell = mos("m", kind, w=w, l=l, fingers=fingers, dummies=dummies)
    circuit = parse_spice(cell.to_spice())["m"]
    model, fet = MODELS[kind]

    # Check ports and the one device
    assert circuit["ports"] == ["d", "g", "s", "b"]
    assert [port.name for port in cell.ports] == ["d", "g", "s", "b"]
    assert len(circuit["devices"]) == 1
    device = circuit["devices"][0]
    assert device["terminals"] == ["d", "g", "s", "b"]
    assert device["model"] == model

    # Check total W, L and finger count
    params = device["params"]
    assert microns(params["w"]) == pytest.approx(w * fingers)
    assert microns(params["l"]) == pytest.approx(l)
    assert int(params["ng"]) == fingers

    # Check the drawn gates against the netlist
    gates = [shape for shape in cell.shapes if shape.layer == fet]
    assert len(gates) == fingers + (2 if dummies else 0)
    for gate in gates:
        assert gate.width == round(l * 1000) and gate.height == round(w * 1000)


@pytest.mark.parametrize("sizes, words", [
    ({"l": 0.1325}, ["L", "grid"]),
    ({"l": 0.133}, ["L", "grid"]),
    ({"w": 0.5025}, ["W per finger", "grid"]),
    ({"l": 0.12}, ["L", "Gat.a"]),
    ({"w": 0.1}, ["W per finger", "Act.a"]),
    ({"w": 0.25}, ["W per finger", "Cnt.a"]),
    ({"fingers": 0}, ["fingers"]),
    ({"fingers": -2}, ["fingers"]),
    ({"fingers": 2.5}, ["fingers"]),
    ({"kind": "x"}, ["type", "'x'"]),
    ({"fingers": 3, "dummies": True}, ["fingers", "even"]),
], ids=lambda value: str(value))
def test_refused(sizes, words):
    arguments = {"kind": "n", "w": 1.0, "l": 0.13, "fingers": 2} | sizes
    refused(lambda: mos("m", **arguments), *words)


def test_wrong_kit():
    refused(lambda: mos("m", "n", w=1.0, l=0.13, fingers=2, kit="nokit"), "'nokit'")


@pytest.mark.parametrize("kind, w, l, fingers", [("n", 0.985, 1.585, 2), ("p", 0.9, 1.395, 8), ("n", 1.0, 0.135, 2)])
def test_dummy_heads_stay_on_grid(kind, w, l, fingers):
    # Found by the random size draw (seed 1): an odd number of 5 nm steps in L put the dummy contact off the grid
    cell = mos("grid_case", kind, w=w, l=l, fingers=fingers, dummies=True)
    off = [shape for shape in cell.shapes if any(v % 5 for v in (shape.x0, shape.y0, shape.x1, shape.y1))]
    print(f"{kind} W={w} L={l} fingers={fingers}: {len(cell.shapes)} shapes, {len(off)} off the grid")
    assert not off
