"""Guard rings"""

import pytest

from conftest import parse_spice, refused
from minrect.primitives import ring
from minrect.primitives.ring import least_pitch, spread, tap_width
from minrect.rules import rule


# Type, opening width and height and contact pitch in um
SIZES = [
    ("ptap", 1.0, 1.0, None),
    ("ptap", 6.0, 4.0, 0.5),
    ("ptap", 20.0, 12.0, 1.0),
    ("ptap", 0.21, 0.75, 0.345),
    ("nwell", 1.5, 1.5, None),
    ("nwell", 6.0, 4.0, 0.5),
    ("nwell", 20.0, 12.0, 1.0),
]

LAYERS = {"ptap": ("ptap", "ptapc"), "nwell": ("ntap", "ntapc")}


def overlaps(a, b):
    return min(a.x1, b[2]) > max(a.x0, b[0]) and min(a.y1, b[3]) > max(a.y0, b[1])


def inside_any(box, shapes):
    return any(s.x0 <= box.x0 and s.y0 <= box.y0 and s.x1 >= box.x1 and s.y1 >= box.y1 for s in shapes)


@pytest.mark.parametrize("kind, w, h, pitch", SIZES)
def test_opening_is_clear(kind, w, h, pitch):
    cell = ring("r", kind, w=w, h=h, pitch=pitch)
    opening = (0, 0, round(w * 1000), round(h * 1000))
    x0, y0, x1, y1 = cell.bbox()
    print(f"{kind} {w} x {h}: bbox ({x0}, {y0}, {x1}, {y1}), opening {opening}")

    # Check that nothing lies in the opening and the ring surrounds it
    inner = [shape for shape in cell.shapes if overlaps(shape, opening)]
    assert not inner, f"ring shapes inside the opening: {inner}"
    assert x0 < 0 and y0 < 0 and x1 > opening[2] and y1 > opening[3]


@pytest.mark.parametrize("kind, w, h, pitch", SIZES)
def test_contacts_on_ring(kind, w, h, pitch):
    cell = ring("r", kind, w=w, h=h, pitch=pitch)
    tap_layer, contact_layer = LAYERS[kind]
    taps = [s for s in cell.shapes if s.layer == tap_layer]
    metal = [s for s in cell.shapes if s.layer == "m1"]
    contacts = [s for s in cell.shapes if s.layer == contact_layer]
    print(f"{kind} {w} x {h} pitch {pitch}: {len(contacts)} contacts")
    assert len(contacts) >= 4

    # Check each contact: inside the tap with its enclosure, under the metal
    enclosure = rule("Cnt.c")
    for contact in contacts:
        assert contact.width == rule("Cnt.a") and contact.height == rule("Cnt.a")
        grown = type(contact)(contact.layer, contact.x0 - enclosure, contact.y0 - enclosure,
                              contact.x1 + enclosure, contact.y1 + enclosure)
        assert inside_any(grown, taps), f"contact {contact} is not on the tap ring"
        assert inside_any(contact, metal), f"contact {contact} is not under the Metal1 ring"


@pytest.mark.parametrize("kind, w, h, pitch", SIZES)
def test_contact_pitch(kind, w, h, pitch):
    cell = ring("r", kind, w=w, h=h, pitch=pitch)
    contact_layer = LAYERS[kind][1]
    centres = sorted(((s.x0 + s.x1) // 2, (s.y0 + s.y1) // 2) for s in cell.shapes if s.layer == contact_layer)
    bottom = min(y for _, y in centres)
    row = sorted(x for x, y in centres if y == bottom)
    gaps = [b - a for a, b in zip(row, row[1:])]
    asked = least_pitch() if pitch is None else round(pitch * 1000)
    print(f"{kind} {w} x {h}: bottom side gaps {sorted(set(gaps))} nm, pitch asked {asked} nm")
    assert min(gaps) >= least_pitch()

    # Allow half a least pitch more near the least, or one step on a side too short for two
    if asked >= 2 * least_pitch():
        assert max(gaps) <= asked
    assert max(gaps) <= max(asked + least_pitch() // 2, 2 * least_pitch())


@pytest.mark.parametrize("pitch", [340, 345, 400, 505, 510, 680, 1000])
def test_spread_bounds(pitch):
    # Sweep side lengths from one least pitch to 20 um
    worst = 0
    for length in range(least_pitch(), 20000, rule("grid")):
        places = spread(0, length, pitch)
        gaps = [b - a for a, b in zip(places, places[1:])]
        assert places[0] == 0 and places[-1] == length
        assert min(gaps) >= least_pitch()
        if length >= 2 * least_pitch():
            worst = max(worst, max(gaps) - pitch)
    print(f"pitch {pitch} nm: largest step beyond it {worst} nm")
    assert worst <= least_pitch() // 2
    if pitch > 505:
        assert worst <= 0


def test_spread_keeps_cont_space():
    # Check a side whose length is no multiple of the least pitch
    places = spread(0, 1000, least_pitch())
    gaps = [b - a for a, b in zip(places, places[1:])]
    print("places", places, "gaps", gaps)
    assert places[0] == 0 and places[-1] == 1000
    assert min(gaps) >= least_pitch()


def test_nwell_ring_is_nbl_wide():
    cell = ring("r", "nwell", w=2.0, h=2.0)
    wells = [s for s in cell.shapes if s.layer == "nwell"]
    across = min(min(s.width, s.height) for s in wells)
    print(f"narrowest NWell side {across} nm, tap {tap_width()} nm")
    assert across >= rule("NBL.a")


def test_ports_and_netlist():
    cell = ring("r", "ptap", w=2.0, h=2.0)
    circuit = parse_spice(cell.to_spice())["r"]
    print(circuit)
    assert circuit["ports"] == ["ring"]
    assert circuit["devices"] == []


@pytest.mark.parametrize("kind, sizes, words", [
    ("ptap", {"w": 0.2}, ["inner width", "Act.b"]),
    ("ptap", {"h": 0.205}, ["inner height", "Act.b"]),
    ("nwell", {"w": 1.495}, ["inner width", "NBL.b"]),
    ("nwell", {"h": 1.0}, ["inner height", "NBL.b"]),
    ("ptap", {"w": 0.21, "h": 0.71}, ["inner width times inner height", "Act.e"]),
    ("ptap", {"w": 0.71, "h": 0.21}, ["inner width times inner height", "Act.e"]),
    ("ptap", {"pitch": 0.335}, ["contact pitch", "Cnt.a", "Cnt.b"]),
    ("ptap", {"w": 1.0025}, ["inner width", "grid"]),
    ("ptap", {"pitch": 0.5002}, ["contact pitch", "grid"]),
    ("pwell", {}, ["ring type", "'pwell'"]),
], ids=lambda value: str(value))
def test_refused(kind, sizes, words):
    arguments = {"w": 2.0, "h": 2.0} | sizes
    refused(lambda: ring("r", kind, **arguments), *words)


@pytest.mark.parametrize("kind, w, h", [("ptap", 0.21, 0.715), ("ptap", 0.715, 0.21), ("ptap", 0.39, 0.39),
                                        ("nwell", 1.5, 1.5)])
def test_least_sizes_accepted(kind, w, h):
    # Signoff drc was run once on three of these outside CI: 0.21 by 0.715 and 0.39 by 0.39 um
    # passed, and 0.21 by 0.71 um failed Act.e
    cell = ring("r", kind, w=w, h=h, pitch=0.34)
    print(f"{kind} at {w} by {h} um: {len(cell.shapes)} shapes")


def test_wrong_kit():
    refused(lambda: ring("r", "ptap", w=2.0, h=2.0, kit="nokit"), "'nokit'")
