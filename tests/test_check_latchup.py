"""Latch-up tie distance check tests"""

import random
import re
from pathlib import Path

import klayout.db as db
import pytest

from conftest import Drawing, assert_fails, assert_passes, run_module, verdict
from minrect.checks.latchup import check_cell, lattice_disk


ROOT = Path(__file__).resolve().parent.parent

# GDS layer numbers, datatype 0
ACTIV = 1
CONT = 6
PSD = 14
NWELL = 31
NBULAY = 32
METAL1 = 8
PWELL = 46
PWELL_BLOCK = 21

# Tie of 1 um square left of the origin, in nm
TIE = db.Box(-1000, 0, 0, 1000)


def tie(drawing, box, contact=True, implant=True):
    """Draw P+ Activ under pSD with one Cont in its middle"""
    drawing.paint(ACTIV, box)
    if implant:
        drawing.paint(PSD, box)
    if contact:
        centre = box.center()
        drawing.paint(CONT, db.Box(centre.x - 80, centre.y - 80, centre.x + 80, centre.y + 80))


def n_plus(drawing, box):
    """Draw N+ Activ, which is Activ without pSD"""
    drawing.paint(ACTIV, box)


def nwell_ring(drawing, outer, width, buried=True):
    """Draw a closed NWell ring, with nBuLay under all of it if buried"""
    drawing.paint(NWELL, db.Region(outer) - db.Region(outer.enlarged(-width, -width)))
    if buried:
        drawing.paint(NBULAY, outer)


def far_edge(name, distance):
    """N+ Activ of 1 um square whose far edge lies a distance in nm right of the tie"""
    drawing = Drawing(name)
    tie(drawing, TIE)
    n_plus(drawing, db.Box(distance - 1000, 0, distance, 1000))
    return drawing


def run_check(directory, *words):
    """Run the check as a script and return its exit code and output"""
    return run_module("minrect.checks.latchup", directory, *words)


@pytest.mark.parametrize("distance, worst", [(19995, "19.9950"), (20000, "20.0000")])
def test_n_plus_within_limit_passes(tmp_path, distance, worst):
    far_edge("near", distance).write(tmp_path)
    code, output = run_check(tmp_path, "near")
    assert_passes(code, output, "near")
    assert f"the substrate: 1 N+ area, 1 tie, worst {worst} um" in output
    assert f"worst: {worst} um at" in output


def test_n_plus_past_limit_fails(tmp_path):
    far_edge("far", 20005).write(tmp_path)
    code, output = run_check(tmp_path, "far")
    assert_fails(code, output, "far", "N+ Activ in the substrate lies up to 20.0050 um from its nearest tie",
                 "1 area beyond the LU.b limit of 20.000 um")
    assert "beyond 20.000 um of a tie: (20.000, 0.000) to (20.005, 1.000) um, 20.0050 um from its nearest tie" in output
    assert "margin -0.0050 um" in output


@pytest.mark.parametrize("gap, worst, passes", [(39990, "19.9950", True), (40010, "20.0050", False)])
def test_middle_between_two_ties(tmp_path, gap, worst, passes):
    # N+ Activ fills the gap between two ties but for 0.5 um at each end, so its worst point is in its middle
    drawing = Drawing("between")
    tie(drawing, TIE)
    tie(drawing, db.Box(gap, 0, gap + 1000, 1000))
    n_plus(drawing, db.Box(500, 0, gap - 500, 1000))
    drawing.write(tmp_path)
    code, output = run_check(tmp_path, "between")
    assert f"worst {worst} um at ({gap / 2000:.3f}, 0.500) um" in output
    if passes:
        assert_passes(code, output, "between")
    else:
        assert_fails(code, output, "between", f"lies up to {worst} um")


def printed_worst(output):
    """The worst distance of a cell in um, as printed"""
    found = re.findall(r"^  worst: (-?[0-9.]+) um at", output, re.MULTILINE)
    assert len(found) == 1, f"expected one worst line, got {found}"
    return float(found[0])


@pytest.mark.parametrize("corner, distance, passes", [
    ((14140, 14140), 19.996970, True),
    ((14150, 14150), 20.011122, False),
    ((12000, 16000), 20.000000, True),
    ((12000, 16001), 20.000800, False),
])
def test_diagonal_distance_decides(tmp_path, corner, distance, passes):
    # N+ Activ up and right of a tie corner at the origin; dx and dy each stay below 20 um
    x, y = corner
    drawing = Drawing("diagonal")
    tie(drawing, db.Box(-1000, -1000, 0, 0))
    n_plus(drawing, db.Box(x - 1000, y - 1000, x, y))
    drawing.write(tmp_path)
    code, output = run_check(tmp_path, "diagonal")
    worst = printed_worst(output)
    assert abs(worst - distance) <= 0.00025, f"printed {worst} um, drawn {distance} um"
    assert f"at ({x / 1000:.3f}, {y / 1000:.3f}) um" in output
    if passes:
        assert_passes(code, output, "diagonal")
    else:
        assert_fails(code, output, "diagonal", "lies up to 20.0")


@pytest.mark.parametrize("near_first", [True, False])
def test_nearest_tie_is_chosen(tmp_path, near_first):
    # The N+ far edge lies 5 um from the near tie and 25 um from the far one
    drawing = Drawing("two_ties")
    near = TIE
    far = db.Box(-21000, 0, -20000, 1000)
    for box in ((near, far) if near_first else (far, near)):
        tie(drawing, box)
    n_plus(drawing, db.Box(4000, 0, 5000, 1000))
    drawing.write(tmp_path)
    code, output = run_check(tmp_path, "two_ties")
    assert_passes(code, output, "two_ties")
    assert "the substrate: 1 N+ area, 2 ties, worst 5.0000 um" in output


@pytest.mark.parametrize("far_first", [True, False])
def test_worst_of_two_areas_is_reported(tmp_path, far_first):
    # One N+ area ends 3 um right of the tie, the other 7 um
    drawing = Drawing("two_areas")
    tie(drawing, TIE)
    near = db.Box(2000, 0, 3000, 1000)
    far = db.Box(6000, 0, 7000, 1000)
    for box in ((far, near) if far_first else (near, far)):
        n_plus(drawing, box)
    drawing.write(tmp_path)
    code, output = run_check(tmp_path, "two_areas")
    assert_passes(code, output, "two_areas")
    assert "the substrate: 2 N+ areas, 1 tie, worst 7.0000 um at (7.000, 0.500) um" in output


def test_tie_without_cont_does_not_count(tmp_path):
    # A bare P+ area 5 um from the N+ far edge, the contacted tie 25 um away
    drawing = Drawing("bare")
    tie(drawing, TIE, contact=False)
    tie(drawing, db.Box(-21000, 0, -20000, 1000))
    n_plus(drawing, db.Box(4000, 0, 5000, 1000))
    drawing.write(tmp_path)
    code, output = run_check(tmp_path, "bare")
    assert_fails(code, output, "bare", "lies up to 25.0000 um from its nearest tie")
    assert "P+ Activ without Cont, not a tie: 1 at (-0.500, 0.500) um" in output


def test_only_bare_p_plus_fails(tmp_path):
    drawing = Drawing("no_cont")
    tie(drawing, TIE, contact=False)
    tie(drawing, db.Box(-3000, 0, -2000, 1000), contact=False)
    n_plus(drawing, db.Box(1000, 0, 2000, 1000))
    drawing.paint(CONT, db.Box(1420, 420, 1580, 580))
    drawing.write(tmp_path)
    code, output = run_check(tmp_path, "no_cont")
    assert_fails(code, output, "no_cont",
                 "N+ Activ at (1.500, 0.500) um in the substrate has no tie in it (its P+ Activ holds no Cont)")


# NWell ring 1 um wide around an isolated well from x = -30 to 10 um, in nm
WELL = db.Box(-30000, -10000, 10000, 10000)
RING_WIDTH = 1000


@pytest.mark.parametrize("buried", [True, False])
def test_tie_in_isolated_well_does_not_tie_substrate(tmp_path, buried):
    # Substrate N+ right of the ring lies 13 um from the tie in the well and 22 um from the substrate tie
    drawing = Drawing("outside")
    nwell_ring(drawing, WELL, RING_WIDTH, buried=buried)
    tie(drawing, db.Box(-2000, -500, -1000, 500))
    tie(drawing, db.Box(33000, -500, 34000, 500))
    n_plus(drawing, db.Box(11000, -500, 12000, 500))
    drawing.write(tmp_path)
    code, output = run_check(tmp_path, "outside")
    if buried:
        assert_fails(code, output, "outside", "N+ Activ in the substrate lies up to 22.0000 um from its nearest tie")
    else:
        # Without nBuLay the hole of the ring is substrate, so its tie counts
        assert_passes(code, output, "outside")
        assert "the substrate: 1 N+ area, 2 ties, worst 13.0000 um" in output


@pytest.mark.parametrize("buried", [True, False])
def test_substrate_tie_does_not_tie_isolated_well(tmp_path, buried):
    # N+ in the well ends 10 um from the substrate tie outside the ring and 29 um from the tie in the well
    drawing = Drawing("inside")
    nwell_ring(drawing, WELL, RING_WIDTH, buried=buried)
    tie(drawing, db.Box(11000, -500, 12000, 500))
    tie(drawing, db.Box(-28000, -500, -27000, 500))
    n_plus(drawing, db.Box(1000, -500, 2000, 500))
    drawing.write(tmp_path)
    code, output = run_check(tmp_path, "inside")
    if buried:
        assert_fails(code, output, "inside",
                     "N+ Activ in isolated well at (-10.000, 0.000) um lies up to 29.0000 um from its nearest tie")
    else:
        assert_passes(code, output, "inside")
        assert "the substrate: 1 N+ area, 2 ties, worst 10.0000 um" in output


def test_isolated_well_with_its_own_tie_passes(tmp_path):
    drawing = Drawing("own")
    nwell_ring(drawing, WELL, RING_WIDTH)
    tie(drawing, db.Box(-2000, -500, -1000, 500))
    n_plus(drawing, db.Box(1000, -500, 2000, 500))
    drawing.write(tmp_path)
    code, output = run_check(tmp_path, "own")
    assert_passes(code, output, "own")
    assert "isolated well at (-10.000, 0.000) um: 1 N+ area, 1 tie, worst 3.0000 um" in output
    assert "the substrate" not in output


def test_isolated_well_without_tie_fails(tmp_path):
    drawing = Drawing("untied_well")
    nwell_ring(drawing, WELL, RING_WIDTH)
    tie(drawing, db.Box(11000, -500, 12000, 500))
    n_plus(drawing, db.Box(1000, -500, 2000, 500))
    drawing.write(tmp_path)
    code, output = run_check(tmp_path, "untied_well")
    assert_fails(code, output, "untied_well",
                 "N+ Activ at (1.500, 0.000) um in isolated well at (-10.000, 0.000) um has no tie in it "
                 "(no P+ Activ there)")


@pytest.mark.parametrize("width, isolated", [(3000, True), (2995, False)])
def test_wide_nwell_ring_isolates_without_drawn_nbulay(tmp_path, width, isolated):
    # The kit puts nBuLay 1 um beyond NWell of 3.0 um or more, which reaches into the hole of the ring
    drawing = Drawing("wide")
    nwell_ring(drawing, db.Box(-10000, -10000, 10000, 10000), width, buried=False)
    tie(drawing, db.Box(11000, -500, 12000, 500))
    n_plus(drawing, db.Box(1000, -500, 2000, 500))
    drawing.write(tmp_path)
    code, output = run_check(tmp_path, "wide")
    if isolated:
        assert_fails(code, output, "wide", "in isolated well at (0.000, 0.000) um has no tie in it")
    else:
        assert_passes(code, output, "wide")
        assert "worst 10.0000 um" in output


def test_n_plus_inside_nwell_is_not_judged(tmp_path):
    # An n-tap in NWell and a via with no Activ hold no N+ Activ outside NWell
    drawing = Drawing("n_tap")
    drawing.paint(NWELL, db.Box(-1000, -1000, 2000, 2000))
    n_plus(drawing, db.Box(0, 0, 1000, 1000))
    drawing.write(tmp_path)
    drawing = Drawing("metal")
    drawing.paint(METAL1, db.Box(0, 0, 1000, 1000))
    drawing.write(tmp_path)
    code, output = run_check(tmp_path, "n_tap", "metal")
    assert code == 0
    for cell in ("n_tap", "metal"):
        assert verdict(output, cell) == f"{cell}: PASS"
    assert output.count("no N+ Activ outside NWell") == 2


def test_n_plus_without_psd_fails(tmp_path):
    drawing = Drawing("no_psd")
    tie(drawing, TIE, implant=False)
    drawing.write(tmp_path)
    code, output = run_check(tmp_path, "no_psd")
    assert_fails(code, output, "no_psd", "in the substrate has no tie in it (no pSD in the cell)")


def test_n_plus_without_cont_fails(tmp_path):
    drawing = Drawing("no_contact")
    tie(drawing, TIE, contact=False)
    n_plus(drawing, db.Box(1000, 0, 2000, 1000))
    drawing.write(tmp_path)
    code, output = run_check(tmp_path, "no_contact")
    assert_fails(code, output, "no_contact", "has no tie in it (no Cont in the cell)")


def test_pwell_block_fails(tmp_path):
    drawing = far_edge("blocked", 5000)
    drawing.paint(PWELL, db.Box(0, 0, 1000, 1000), PWELL_BLOCK)
    drawing.write(tmp_path)
    code, output = run_check(tmp_path, "blocked")
    assert_fails(code, output, "blocked", "PWell:block 46/21, which this check does not model")


def test_one_failing_cell_fails_the_run(tmp_path):
    far_edge("good", 10000).write(tmp_path)
    far_edge("bad", 20005).write(tmp_path)
    far_edge("fine", 19995).write(tmp_path)
    code, output = run_check(tmp_path, "good", "bad", "fine")
    assert code == 1
    assert verdict(output, "good") == "good: PASS"
    assert verdict(output, "bad").startswith("bad: FAIL: ")
    assert verdict(output, "fine") == "fine: PASS"


def test_passing_cells_pass_the_run(tmp_path):
    far_edge("good", 10000).write(tmp_path)
    far_edge("fine", 19995).write(tmp_path)
    code, output = run_check(tmp_path, "good", "fine")
    assert code == 0


def test_check_cell_returns_reasons(tmp_path):
    path = far_edge("far", 20005).write(tmp_path)
    findings, reasons = check_cell(str(path), "far")
    print(findings, reasons)
    assert reasons == ["N+ Activ in the substrate lies up to 20.0050 um from its nearest tie at (20.005, 0.500) um "
                       "(1 area beyond the LU.b limit of 20.000 um)"]


def test_no_cell_fails(tmp_path):
    code, output = run_check(tmp_path)
    assert code != 0
    assert "latchup: FAIL: no cell to check" in output


def test_missing_gds_fails(tmp_path):
    code, output = run_check(tmp_path, "absent")
    assert_fails(code, output, "absent", "no GDS file at")


def test_garbled_gds_fails(tmp_path):
    (tmp_path / "garbled.gds").write_bytes(random.Random(17).randbytes(4096))
    code, output = run_check(tmp_path, "garbled")
    assert_fails(code, output, "garbled", "cannot read")


def test_unknown_cell_fails(tmp_path):
    far_edge("near", 5000).write(tmp_path).rename(tmp_path / "renamed.gds")
    code, output = run_check(tmp_path, "renamed")
    assert_fails(code, output, "renamed", "no cell 'renamed'")


def holds(polygon, x, y):
    """Tell whether a point lies inside a convex polygon or on its edge, in whole numbers"""
    points = [(point.x, point.y) for point in polygon.each_point_hull()]
    turns = [(x2 - x1) * (y - y1) - (y2 - y1) * (x - x1) for (x1, y1), (x2, y2) in zip(points, points[1:] + points[:1])]
    return all(turn >= 0 for turn in turns) or all(turn <= 0 for turn in turns)


@pytest.mark.parametrize("radius", [1, 2, 3, 7, 10, 25, 50])
def test_lattice_disk_holds_exactly_the_grid_points_of_the_disk(radius):
    disk = lattice_disk(radius)
    for x in range(-radius - 1, radius + 2):
        for y in range(-radius - 1, radius + 2):
            assert holds(disk, x, y) == (x * x + y * y <= radius * radius), (x, y)


def test_lattice_disk_at_the_limit_stays_inside_the_circle():
    radius = 200000
    disk = lattice_disk(radius)
    points = [(point.x, point.y) for point in disk.each_point_hull()]
    print(f"{len(points)} vertices")
    assert all(x * x + y * y <= radius * radius for x, y in points)
    for x, y in ((radius, 0), (0, radius), (-radius, 0), (0, -radius), (120000, 160000), (-160000, 120000)):
        assert holds(disk, x, y), (x, y)
