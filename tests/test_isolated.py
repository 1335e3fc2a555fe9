"""Isolated NMOS"""

import klayout.db as db
import pytest

from conftest import microns, parse_spice, refused
from minrect.primitives import nmos_iso
from minrect.primitives.ring import tap_width
from minrect.rules import rule


# W per finger and L in um, fingers, dummy ends
SIZES = [
    (0.5, 0.13, 1, False),
    (1.0, 0.5, 4, True),
    (1.0, 0.13, 10, True),
    (3.0, 1.0, 3, False),
]


def region(cell, layer):
    """Merged shapes of one layer"""
    shapes = db.Region()
    for shape in cell.shapes:
        if shape.layer == layer:
            shapes.insert(db.Box(shape.x0, shape.y0, shape.x1, shape.y1))
    return shapes.merged()


def holes(merged):
    """Every hole of the merged polygons as one region"""
    found = db.Region()
    for polygon in merged.each():
        for index in range(polygon.holes()):
            found.insert(db.Polygon(list(polygon.each_point_hole(index))))
    return found


@pytest.mark.parametrize("w, l, fingers, dummies", SIZES)
def test_netlist(w, l, fingers, dummies):
    cell = nmos_iso("iso", w=w, l=l, fingers=fingers, dummies=dummies)
    circuit = parse_spice(cell.to_spice())["iso"]
    print(circuit)

    # Check one device whose body, source and isolation are three nets
    assert circuit["ports"] == ["d", "g", "s", "b", "iso"]
    assert len(circuit["devices"]) == 1
    device = circuit["devices"][0]
    assert device["model"] == "sg13_lv_nmos"
    assert device["terminals"] == ["d", "g", "s", "b"]
    assert microns(device["params"]["w"]) == pytest.approx(w * fingers)
    assert microns(device["params"]["l"]) == pytest.approx(l)


@pytest.mark.parametrize("w, l, fingers, dummies", SIZES)
def test_rings_and_nbulay(w, l, fingers, dummies):
    cell = nmos_iso("iso", w=w, l=l, fingers=fingers, dummies=dummies)
    row = region(cell, "ndiff") + region(cell, "nfet") + region(cell, "ndc")
    body = region(cell, "ptap") + region(cell, "ptapc")
    isolation = region(cell, "ntap") + region(cell, "ntapc")
    nwell = region(cell, "nwell")
    nbulay = region(cell, "dnwell")
    print(f"iso {w}/{l} x{fingers}: body {body.merged().count()} polygon, NWell {nwell.count()}, "
          f"nBuLay {nbulay.bbox()}")

    # Check the body ring around the row, the NWell ring around the body
    assert (row - holes(body.merged())).is_empty(), "the row is not inside the p-tap ring"
    assert (body - holes(nwell)).is_empty(), "the p-tap ring is not inside the NWell ring"
    assert (isolation - nwell).is_empty(), "the n-tap is not inside the NWell ring"

    # Check the nBuLay under the whole well and ring, nmosi.b beyond the body tap
    assert nbulay.count() == 1 and (nwell - nbulay).is_empty()
    enclosure = min(body.bbox().left - nbulay.bbox().left, nbulay.bbox().right - body.bbox().right,
                    body.bbox().bottom - nbulay.bbox().bottom, nbulay.bbox().top - body.bbox().top)
    gap = min(body.bbox().left - holes(nwell).bbox().left, holes(nwell).bbox().right - body.bbox().right)
    print(f"nBuLay beyond the body tap {enclosure} nm, NWell clear of it {gap} nm")
    assert enclosure >= rule("nmosi.b")
    assert gap >= rule("nmosi.c")


def test_ring_widths():
    cell = nmos_iso("iso", w=1.0, l=0.13, fingers=2)
    nwell = region(cell, "nwell")
    across = holes(nwell).bbox().left - nwell.bbox().left
    print(f"NWell ring {across} nm wide, tap {tap_width()} nm")
    assert across >= max(rule("NBL.a"), rule("nmosi.d"))


@pytest.mark.parametrize("sizes, words", [
    ({"l": 0.12}, ["L", "Gat.a"]),
    ({"w": 0.25}, ["W per finger", "Cnt.a"]),
    ({"w": 1.0025}, ["W per finger", "grid"]),
    ({"fingers": 0}, ["fingers"]),
    ({"fingers": 3, "dummies": True}, ["fingers", "even"]),
    ({"pitch": 0.335}, ["contact pitch", "Cnt.b"]),
], ids=lambda value: str(value))
def test_refused(sizes, words):
    arguments = {"w": 1.0, "l": 0.13, "fingers": 2} | sizes
    refused(lambda: nmos_iso("iso", **arguments), *words)


def test_wrong_kit():
    refused(lambda: nmos_iso("iso", w=1.0, l=0.13, fingers=2, kit="nokit"), "'nokit'")
