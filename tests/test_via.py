"""Via stacks"""

import pytest

from conftest import parse_spice, refused
from minrect.primitives import via
from minrect.primitives.via import STACK, VIA_BETWEEN


# Bottom and top metal, width and length in um
SIZES = [
    ("m1", "m2", 0.3, 1.0),
    ("m1", "m4", 0.6, 2.0),
    ("m2", "m3", 0.3, 0.5),
    ("m1", "m6", 1.64, 4.0),
    ("m5", "m6", 1.7, 1.7),
]


@pytest.mark.parametrize("bottom, top, width, length", SIZES)
def test_stack(bottom, top, width, length):
    print(f"via {bottom} to {top} width={width} length={length}")
    cell = via("v", bottom, top, width=width, length=length)
    layers = STACK[STACK.index(bottom):STACK.index(top) + 1]
    painted = {shape.layer for shape in cell.shapes}

    # Check metal on every layer and a cut between each two
    for layer in layers:
        assert layer in painted, f"no {layer}"
    for lower, upper in zip(layers, layers[1:]):
        assert VIA_BETWEEN[(lower, upper)] in painted
    assert painted <= set(layers) | set(VIA_BETWEEN.values())

    # Check the one port on the top metal and the netlist
    assert [(port.name, port.rect.layer) for port in cell.ports] == [("net", top)]
    assert (cell.ports[0].rect.width, cell.ports[0].rect.height) == (round(length * 1000), round(width * 1000))
    circuit = parse_spice(cell.to_spice())["v"]
    assert circuit == {"ports": ["net"], "devices": []}


@pytest.mark.parametrize("arguments, words", [
    (("m1", "m2", 0.3025, 1.0), ["width", "grid"]),
    (("m1", "m2", 0.3, 1.0025), ["length", "grid"]),
    (("m1", "m2", 0.15, 1.0), ["width on Metal1", "M1.a"]),
    (("m2", "m3", 0.19, 1.0), ["width on Metal2", "Mn.a"]),
    (("m1", "m6", 1.0, 4.0), ["width on TopMetal1", "TM1.a"]),
    (("m1", "m2", 0.2, 1.0), ["stack width", "V1.a"]),
    (("m1", "m2", 0.3, 0.2), ["stack length", "V1.a"]),
    (("m9", "m2", 0.3, 1.0), ["bottom layer", "'m9'"]),
    (("m1", "metal9", 0.3, 1.0), ["top layer", "'metal9'"]),
    (("m3", "m2", 0.3, 1.0), ["top layer", "m2"]),
], ids=lambda value: str(value))
def test_refused(arguments, words):
    bottom, top, width, length = arguments
    refused(lambda: via("v", bottom, top, width=width, length=length), *words)


def test_wrong_kit():
    refused(lambda: via("v", "m1", "m2", width=0.3, length=1.0, kit="nokit"), "'nokit'")
