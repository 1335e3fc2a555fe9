"""Closed ring check tests"""

import random
from pathlib import Path

import klayout.db as db
import pytest

from conftest import Drawing, assert_fails, assert_passes, run_module, verdict
from minrect.checks.rings import check_cell


ROOT = Path(__file__).resolve().parent.parent

# GDS layer numbers, datatype 0
ACTIV = 1
GATPOLY = 5
CONT = 6
PSD = 14
NWELL = 31
NBULAY = 32

# Tap ring around a row at the origin, in nm
RING = db.Box(-1000, -1000, 3000, 1600)
RING_WIDTH = 300
GAP = 5

# NWell ring over the nBuLay edge of an isolated well, with room for a second row
WELL_RING = db.Box(-3000, -3000, 8000, 3600)
WELL_RING_WIDTH = 1000
BURIED = db.Box(-2500, -2500, 7500, 3100)


def frame(outer, width):
    """Closed ring of a width inside an outer box"""
    return db.Region(outer) - db.Region(outer.enlarged(-width, -width))


def slit(outer, width):
    """Cut of one grid step across the right side of a ring"""
    middle = outer.center().y
    return db.Region(db.Box(outer.right - width, middle, outer.right, middle + GAP))


def nmos_row(drawing, x=0, y=0):
    """Draw an Activ row of 2000 by 600 with two gates"""
    drawing.paint(ACTIV, db.Box(x, y, x + 2000, y + 600))
    for offset in (500, 1370):
        drawing.paint(GATPOLY, db.Box(x + offset, y - 200, x + offset + 130, y + 800))


def pmos_row(drawing, x=0, y=0):
    """Draw an Activ row under pSD in an NWell, nBuLay under the NWell as Magic writes it"""
    nmos_row(drawing, x, y)
    drawing.paint(PSD, db.Box(x - 180, y - 180, x + 2180, y + 780))
    well = db.Box(x - 1500, y - 1500, x + 3500, y + 2100)
    drawing.paint(NWELL, well)
    drawing.paint(NBULAY, well)


def tap_ring(drawing, kind, outer=RING, gap=False, pieces=False, contact=True):
    """Draw a tap ring 300 wide, p-tap under a pSD ring 30 larger on each side"""
    if pieces:
        left, bottom, right, top = outer.left, outer.bottom, outer.right, outer.top
        for box in (db.Box(left, bottom, right, bottom + RING_WIDTH), db.Box(left, top - RING_WIDTH, right, top),
                    db.Box(left, bottom, left + RING_WIDTH, top), db.Box(right - RING_WIDTH, bottom, right, top)):
            drawing.paint(ACTIV, box)
    else:
        activ = frame(outer, RING_WIDTH)
        if gap:
            activ -= slit(outer, RING_WIDTH)
        drawing.paint(ACTIV, activ)

    if kind == "p":
        drawing.paint(PSD, frame(outer.enlarged(30, 30), RING_WIDTH + 60))

    # Put one Cont on the left side
    if contact:
        middle = outer.center().y
        drawing.paint(CONT, db.Box(outer.left + 70, middle - 80, outer.left + 230, middle + 80))


def run_check(directory, *words):
    """Run the check as a script and return its exit code and output"""
    return run_module("minrect.checks.rings", directory, *words)


def isolated_well(drawing, ring=WELL_RING, ring_width=WELL_RING_WIDTH, buried=BURIED, inner="ring", gap=False,
                  tapped=False):
    """Draw nBuLay, an NWell ring and an inner p-tap around an NMOS row at the origin"""
    drawing.paint(NBULAY, buried)
    nwell = frame(ring, ring_width)
    if gap:
        nwell -= slit(ring, ring_width)
    drawing.paint(NWELL, nwell)

    # Tap the NWell ring, which makes Magic write nBuLay under the whole NWell
    if tapped:
        taps = ring.enlarged(-200, -200)
        drawing.paint(ACTIV, frame(taps, RING_WIDTH))
        drawing.paint(CONT, db.Box(taps.left + 70, -80, taps.left + 230, 80))
        drawing.paint(NBULAY, nwell)

    nmos_row(drawing)
    if inner == "ring":
        tap_ring(drawing, "p")
    elif inner == "strip":
        drawing.paint(ACTIV, db.Box(RING.left, RING.bottom, RING.right, RING.bottom + RING_WIDTH))
        drawing.paint(PSD, db.Box(RING.left - 30, RING.bottom - 30, RING.right + 30, RING.bottom + RING_WIDTH + 30))
        drawing.paint(CONT, db.Box(RING.left + 70, RING.bottom + 70, RING.left + 230, RING.bottom + 230))


def test_closed_p_tap_ring_passes(tmp_path):
    drawing = Drawing("ringed")
    nmos_row(drawing)
    tap_ring(drawing, "p")
    drawing.write(tmp_path)
    code, output = run_check(tmp_path, "--pairs", "ringed")
    assert_passes(code, output, "ringed")
    assert "NMOS at (1.000, 0.300) um with 2 gates" in output
    assert "closed p-tap rings: 1 (1 with Cont)" in output


def test_p_tap_ring_with_gap_fails(tmp_path):
    drawing = Drawing("open")
    nmos_row(drawing)
    tap_ring(drawing, "p", gap=True)
    drawing.write(tmp_path)
    code, output = run_check(tmp_path, "--pairs", "open")
    assert_fails(code, output, "open", "NMOS row at (1.000, 0.300) um is not inside a closed p-tap ring")
    assert "closed p-tap rings: 0" in output


def test_ring_of_four_segments_passes(tmp_path):
    drawing = Drawing("segments")
    nmos_row(drawing)
    tap_ring(drawing, "p", pieces=True)
    drawing.write(tmp_path)
    code, output = run_check(tmp_path, "--pairs", "segments")
    assert_passes(code, output, "segments")


def test_closed_n_tap_ring_passes(tmp_path):
    drawing = Drawing("pmos")
    pmos_row(drawing)
    tap_ring(drawing, "n")
    drawing.write(tmp_path)
    code, output = run_check(tmp_path, "--pairs", "pmos")
    assert_passes(code, output, "pmos")
    assert "PMOS at (1.000, 0.300) um with 2 gates" in output
    assert "closed n-tap rings: 1 (1 with Cont)" in output

    # nBuLay exactly under the NWell is no isolated well
    assert "isolated wells: 0" in output


def test_n_tap_ring_with_gap_fails(tmp_path):
    drawing = Drawing("pmos_open")
    pmos_row(drawing)
    tap_ring(drawing, "n", gap=True)
    drawing.write(tmp_path)
    code, output = run_check(tmp_path, "--pairs", "pmos_open")
    assert_fails(code, output, "pmos_open", "PMOS row at (1.000, 0.300) um is not inside a closed n-tap ring")


def test_ring_of_wrong_kind_fails(tmp_path):
    drawing = Drawing("wrong")
    nmos_row(drawing)
    tap_ring(drawing, "n")
    drawing.write(tmp_path)
    code, output = run_check(tmp_path, "--pairs", "wrong")
    assert_fails(code, output, "wrong", "not inside a closed p-tap ring")


def test_ring_without_cont_fails(tmp_path):
    drawing = Drawing("bare")
    nmos_row(drawing)
    tap_ring(drawing, "p", contact=False)
    drawing.write(tmp_path)
    code, output = run_check(tmp_path, "--pairs", "bare")
    assert_fails(code, output, "bare", "p-tap ring around NMOS row at (1.000, 0.300) um has no Cont")


@pytest.mark.parametrize("stray_first", [False, True])
def test_one_row_outside_its_ring_fails(tmp_path, stray_first):
    drawing = Drawing("two_rows")
    if stray_first:
        nmos_row(drawing, x=5000)
    nmos_row(drawing)
    tap_ring(drawing, "p")
    if not stray_first:
        nmos_row(drawing, x=5000)
    drawing.write(tmp_path)
    code, output = run_check(tmp_path, "--pairs", "two_rows")
    assert_fails(code, output, "two_rows", "NMOS row at (6.000, 0.300) um is not inside a closed p-tap ring")
    assert "(1.000, 0.300) um is not inside" not in output


def test_isolated_well_passes(tmp_path):
    drawing = Drawing("well")
    isolated_well(drawing)
    drawing.write(tmp_path)
    code, output = run_check(tmp_path, "--wells", "well", "--pairs", "well")
    assert_passes(code, output, "well")
    assert "isolated wells: 1 at (2.500, 0.300) um" in output


def test_isolated_well_with_tapped_ring_passes(tmp_path):
    drawing = Drawing("tapped")
    isolated_well(drawing, tapped=True)
    drawing.write(tmp_path)
    code, output = run_check(tmp_path, "--wells", "tapped")
    assert_passes(code, output, "tapped")
    assert "isolated wells: 1" in output


def test_nwell_ring_outside_nbulay_fails(tmp_path):
    drawing = Drawing("apart")
    isolated_well(drawing, ring=WELL_RING.enlarged(500, 500), ring_width=800)
    drawing.write(tmp_path)
    code, output = run_check(tmp_path, "--wells", "apart")
    assert_fails(code, output, "apart", "not enclosed by a closed NWell ring over nBuLay")


def test_nwell_ring_with_gap_fails(tmp_path):
    drawing = Drawing("well_open")
    isolated_well(drawing, gap=True)
    drawing.write(tmp_path)
    code, output = run_check(tmp_path, "--wells", "well_open")
    assert_fails(code, output, "well_open", "not enclosed by a closed NWell ring over nBuLay")


def test_nbulay_short_of_tapped_ring_fails(tmp_path):
    # Magic writes nBuLay under the tapped ring, which leaves a 200 nm strip of substrate inside it
    drawing = Drawing("short")
    isolated_well(drawing, ring=WELL_RING.enlarged(500, 500), ring_width=800, tapped=True)
    drawing.write(tmp_path)
    code, output = run_check(tmp_path, "--wells", "short")
    assert_fails(code, output, "short", "does not reach its NWell ring")


def test_well_without_inner_p_tap_ring_fails(tmp_path):
    drawing = Drawing("no_inner")
    isolated_well(drawing, inner="strip")
    drawing.write(tmp_path)
    code, output = run_check(tmp_path, "--wells", "no_inner")
    assert_fails(code, output, "no_inner", "no closed p-tap ring inside")


def test_row_outside_inner_ring_fails(tmp_path):
    drawing = Drawing("stray")
    isolated_well(drawing)
    nmos_row(drawing, x=4500)
    drawing.write(tmp_path)
    code, output = run_check(tmp_path, "--wells", "stray")
    assert_fails(code, output, "stray",
                 "Activ at (5.500, 0.300) um in isolated well at (2.500, 0.300) um lies outside its p-tap ring")
    assert "(1.000, 0.300) um in isolated well" not in output


@pytest.mark.parametrize("outer_first", [False, True])
def test_nested_p_tap_rings_in_well_pass(tmp_path, outer_first):
    # The outer ring holds the inner ring and both rows, the inner ring only the first row
    drawing = Drawing("nested")
    outer = db.Box(-1700, -1700, 6700, 2300)
    if outer_first:
        tap_ring(drawing, "p", outer=outer)
    isolated_well(drawing)
    nmos_row(drawing, x=4000)
    if not outer_first:
        tap_ring(drawing, "p", outer=outer)
    drawing.write(tmp_path)
    code, output = run_check(tmp_path, "--wells", "nested", "--pairs", "nested")
    assert_passes(code, output, "nested")
    assert "closed p-tap rings: 2 (2 with Cont)" in output


def test_bad_well_fails_on_no_list(tmp_path):
    drawing = Drawing("plain")
    isolated_well(drawing, inner=None)
    drawing.write(tmp_path)
    code, output = run_check(tmp_path, "plain")
    assert_fails(code, output, "plain", "no closed p-tap ring inside")


def test_unringed_row_on_no_list_passes(tmp_path):
    drawing = Drawing("mos")
    nmos_row(drawing)
    drawing.write(tmp_path)
    code, output = run_check(tmp_path, "mos")
    assert_passes(code, output, "mos")
    assert "holds no isolated well" in output


def test_wells_cell_without_nbulay_fails(tmp_path):
    drawing = Drawing("no_well")
    nmos_row(drawing)
    tap_ring(drawing, "p")
    drawing.write(tmp_path)
    code, output = run_check(tmp_path, "--wells", "no_well")
    assert_fails(code, output, "no_well", "isolated wells: found none")


def test_pairs_cell_without_row_fails(tmp_path):
    drawing = Drawing("no_row")
    tap_ring(drawing, "p")
    drawing.write(tmp_path)
    code, output = run_check(tmp_path, "--pairs", "no_row")
    assert_fails(code, output, "no_row", "transistor rows: found none")


def test_one_failing_cell_fails_the_run(tmp_path):
    for name, gap in (("good", False), ("bad", True)):
        drawing = Drawing(name)
        nmos_row(drawing)
        tap_ring(drawing, "p", gap=gap)
        drawing.write(tmp_path)
    code, output = run_check(tmp_path, "--pairs", "good", "bad")
    assert code != 0
    assert verdict(output, "good") == "good: PASS"
    assert verdict(output, "bad").startswith("bad: FAIL: ")


def test_check_cell_returns_reasons(tmp_path):
    drawing = Drawing("open")
    nmos_row(drawing)
    tap_ring(drawing, "p", gap=True)
    path = drawing.write(tmp_path)
    findings, reasons = check_cell(str(path), "open", pairs=True)
    print(findings, reasons)
    assert reasons == ["NMOS row at (1.000, 0.300) um is not inside a closed p-tap ring"]
    findings, reasons = check_cell(str(path), "open")
    print(findings, reasons)
    assert reasons == []


def test_no_cell_fails(tmp_path):
    code, output = run_check(tmp_path)
    assert code != 0
    assert "FAIL: no cell to check" in output


def test_missing_gds_fails(tmp_path):
    code, output = run_check(tmp_path, "--pairs", "absent")
    assert_fails(code, output, "absent", "no GDS file at")


def test_garbled_gds_fails(tmp_path):
    (tmp_path / "garbled.gds").write_bytes(random.Random(13).randbytes(4096))
    code, output = run_check(tmp_path, "garbled")
    assert_fails(code, output, "garbled", "cannot read")


def test_unknown_cell_fails(tmp_path):
    drawing = Drawing("ringed")
    nmos_row(drawing)
    tap_ring(drawing, "p")
    drawing.write(tmp_path).rename(tmp_path / "renamed.gds")
    code, output = run_check(tmp_path, "--pairs", "renamed")
    assert_fails(code, output, "renamed", "no cell 'renamed'")


# Metal1 strap and label of a lone ring, in nm
METAL1 = 8
LABEL = 25


def strapped_ring(drawing, pieces=1, label="ring", label_y=None, contact=True):
    """Draw a p-tap ring with its Cont on the left, a Metal1 strap in one or two pieces, and a label on the left"""
    tap_ring(drawing, "p", contact=contact)
    strap = frame(RING.enlarged(-20, -20), RING_WIDTH - 40)

    # Cut both sides above the Cont, leaving a top and a bottom piece
    if pieces == 2:
        strap -= db.Region(db.Box(RING.left, RING.center().y + 200, RING.right, RING.center().y + 400))
    drawing.paint(METAL1, strap)
    if label:
        y = RING.center().y if label_y is None else label_y
        drawing.cell.shapes(drawing.layout.layer(METAL1, LABEL)).insert(db.Text(label, db.Trans(RING.left + 150, y)))


def test_strapped_ring_passes(tmp_path):
    drawing = Drawing("lone")
    strapped_ring(drawing)
    drawing.write(tmp_path)
    code, output = run_check(tmp_path, "--rings", "lone")
    assert_passes(code, output, "lone")
    assert "p-tap ring at (1.000, 0.300) um with 1 Cont, label 'ring' on 1 Metal1 piece" in output


def test_label_on_piece_with_cont_passes(tmp_path):
    drawing = Drawing("split_ok")
    strapped_ring(drawing, pieces=2)
    drawing.write(tmp_path)
    code, output = run_check(tmp_path, "--rings", "split_ok")
    assert_passes(code, output, "split_ok")


def test_label_on_piece_without_cont_fails(tmp_path):
    drawing = Drawing("split")
    strapped_ring(drawing, pieces=2, label_y=RING.top - 150)
    drawing.write(tmp_path)
    code, output = run_check(tmp_path, "--rings", "split")
    assert_fails(code, output, "split", "the Metal1 that carries label 'ring' holds no Cont of the ring")


def test_strap_without_label_fails(tmp_path):
    drawing = Drawing("unlabelled")
    strapped_ring(drawing, label="")
    drawing.write(tmp_path)
    code, output = run_check(tmp_path, "--rings", "unlabelled")
    assert_fails(code, output, "unlabelled", "no label 'ring' on the Metal1 of the ring")


def test_strap_with_other_label_fails(tmp_path):
    drawing = Drawing("misnamed")
    strapped_ring(drawing, label="net")
    drawing.write(tmp_path)
    code, output = run_check(tmp_path, "--rings", "misnamed")
    assert_fails(code, output, "misnamed", "no label 'ring'")


def test_ring_cell_without_cont_fails(tmp_path):
    drawing = Drawing("uncut")
    strapped_ring(drawing, contact=False)
    drawing.write(tmp_path)
    code, output = run_check(tmp_path, "--rings", "uncut")
    assert_fails(code, output, "uncut", "has no Cont")


def test_ring_cell_with_open_ring_fails(tmp_path):
    drawing = Drawing("gapped")
    tap_ring(drawing, "p", gap=True)
    drawing.write(tmp_path)
    code, output = run_check(tmp_path, "--rings", "gapped")
    assert_fails(code, output, "gapped", "guard ring: 0 closed tap rings, not one")


def test_ring_cell_with_two_rings_fails(tmp_path):
    drawing = Drawing("double")
    strapped_ring(drawing)
    tap_ring(drawing, "p", outer=RING.enlarged(1000, 1000))
    drawing.write(tmp_path)
    code, output = run_check(tmp_path, "--rings", "double")
    assert_fails(code, output, "double", "guard ring: 2 closed tap rings, not one")
