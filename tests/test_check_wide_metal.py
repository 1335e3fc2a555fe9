"""Wide metal spacing check tests"""

import random
import re
from pathlib import Path

import klayout.db as db
import pytest

from conftest import Drawing, assert_fails, run_module, verdict
from conftest import assert_passes as passes
from minrect.checks.widemetal import check_cell, counted


ROOT = Path(__file__).resolve().parent.parent

# GDS layer numbers, datatype 0
ACTIV = 1
METAL1 = 8
METAL2 = 10
METAL3 = 30
METAL4 = 50
METAL5 = 67
TOPMETAL2 = 134


def wide_and_narrow(drawing, number, width, length, gap, run=None, narrow=200, x=0):
    """Draw a wide line along x and a narrow line above it across a gap, overlapping over run"""
    run = length if run is None else run
    drawing.paint(number, db.Box(x, 0, x + length, width))
    drawing.paint(number, db.Box(x, width + gap, x + run, width + gap + narrow))


def violations(output):
    return [line.strip() for line in output.splitlines() if line.strip().startswith("violation:")]


def summary(output, layer, rule):
    """The finding line of one rule on one layer"""
    lines = [line.strip() for line in output.splitlines() if line.strip().startswith(f"{layer} {rule} (")]
    assert len(lines) == 1, f"expected one line for {layer} {rule}, got {lines}"
    return lines[0]


def assert_passes(code, output, cell):
    passes(code, output, cell)
    assert not violations(output)


def check_one(tmp_path, drawing):
    drawing.write(tmp_path)
    return run_check(tmp_path, drawing.name)


def run_check(directory, *words):
    """Run the check as a script and return its exit code and output"""
    return run_module("minrect.checks.widemetal", directory, *words)


@pytest.mark.parametrize("turn", [db.Trans.R0, db.Trans.R90, db.Trans.R180, db.Trans.R270],
                         ids=["r0", "r90", "r180", "r270"])
@pytest.mark.parametrize("gap, fails", [(235, True), (240, False)])
def test_metal2_gap_beside_wide_line(tmp_path, turn, gap, fails):
    drawing = Drawing("m2", turn)
    wide_and_narrow(drawing, METAL2, width=400, length=1100, gap=gap)
    code, output = check_one(tmp_path, drawing)
    line = summary(output, "Metal2", "Mn.e")
    assert f"least space {gap / 1000:.3f} um (width 0.400 um, run 1.100 um)" in line
    if fails:
        assert_fails(code, output, "m2", "Metal2 Mn.e space 0.235 um")
        assert len(violations(output)) == 1
        assert "space 0.235 um, below 0.24 um, beside a line 0.400 um wide over a run of 1.100 um" in output
    else:
        assert_passes(code, output, "m2")


def test_place_of_gap(tmp_path):
    drawing = Drawing("placed")
    wide_and_narrow(drawing, METAL2, width=400, length=1100, gap=235)
    code, output = check_one(tmp_path, drawing)
    assert_fails(code, output, "placed", "gap from (0.000, 0.400) to (1.100, 0.635) um")


@pytest.mark.parametrize("number, name", [(METAL3, "Metal3"), (METAL4, "Metal4"), (METAL5, "Metal5")])
@pytest.mark.parametrize("gap, fails", [(235, True), (240, False)])
def test_upper_metals_gap_beside_wide_line(tmp_path, number, name, gap, fails):
    drawing = Drawing("upper")
    wide_and_narrow(drawing, number, width=400, length=1100, gap=gap)
    code, output = check_one(tmp_path, drawing)
    if fails:
        assert_fails(code, output, "upper", f"{name} Mn.e space 0.235 um")
    else:
        assert_passes(code, output, "upper")
    assert "absent: Metal1" in output


@pytest.mark.parametrize("width, fails", [(390, False), (395, True)])
def test_width_limit_is_strict(tmp_path, width, fails):
    # Mn.b (0.21 um) holds at 0.235 um, so only Mn.e can fail this gap
    drawing = Drawing("width")
    wide_and_narrow(drawing, METAL2, width=width, length=1100, gap=235)
    code, output = check_one(tmp_path, drawing)
    if fails:
        assert_fails(code, output, "width", "Metal2 Mn.e space 0.235 um")
        assert "beside a line 0.395 um wide" in output
    else:
        assert_passes(code, output, "width")
        assert "0 wide-line edges judged" in summary(output, "Metal2", "Mn.e")


@pytest.mark.parametrize("run, fails", [(1000, False), (1005, True)])
def test_run_limit_is_strict(tmp_path, run, fails):
    drawing = Drawing("run")
    wide_and_narrow(drawing, METAL2, width=400, length=3000, gap=235, run=run)
    code, output = check_one(tmp_path, drawing)
    if fails:
        assert_fails(code, output, "run", "Metal2 Mn.e space 0.235 um")
        assert "over a run of 1.005 um" in output
    else:
        assert_passes(code, output, "run")
        assert "0 runs above 1 um" in summary(output, "Metal2", "Mn.e")


@pytest.mark.parametrize("gap, fails", [(215, True), (220, False)])
def test_metal1_gap_beside_wide_line(tmp_path, gap, fails):
    drawing = Drawing("m1")
    wide_and_narrow(drawing, METAL1, width=310, length=1100, gap=gap)
    code, output = check_one(tmp_path, drawing)
    if fails:
        assert_fails(code, output, "m1", "Metal1 M1.e space 0.215 um")
        assert "below 0.22 um, beside a line 0.310 um wide over a run of 1.100 um" in output
    else:
        assert_passes(code, output, "m1")
        assert "least space 0.220 um" in summary(output, "Metal1", "M1.e")


def test_metal1_width_limit_is_strict(tmp_path):
    drawing = Drawing("m1_width")
    wide_and_narrow(drawing, METAL1, width=300, length=1100, gap=215)
    code, output = check_one(tmp_path, drawing)
    assert_passes(code, output, "m1_width")


@pytest.mark.parametrize("number, layer, rule, narrow_rule", [(METAL1, "Metal1", "M1.f", "M1.e"),
                                                               (METAL3, "Metal3", "Mn.f", "Mn.e")])
@pytest.mark.parametrize("gap, fails", [(595, True), (600, False)])
def test_very_wide_line(tmp_path, number, layer, rule, narrow_rule, gap, fails):
    drawing = Drawing("plate")
    wide_and_narrow(drawing, number, width=10005, length=10005, gap=gap)
    code, output = check_one(tmp_path, drawing)
    assert f"least space {gap / 1000:.3f} um (width 10.005 um, run 10.005 um)" in summary(output, layer, rule)
    if fails:
        assert_fails(code, output, "plate", f"{layer} {rule} space 0.595 um")
        assert len(violations(output)) == 1
        assert narrow_rule not in verdict(output, "plate")
    else:
        assert_passes(code, output, "plate")


@pytest.mark.parametrize("number, layer, rule, narrow_rule, small_gap", [
    (METAL1, "Metal1", "M1.f", "M1.e", 215), (METAL3, "Metal3", "Mn.f", "Mn.e", 235)])
def test_run_of_exactly_10_um_keeps_the_narrow_rule(tmp_path, number, layer, rule, narrow_rule, small_gap):
    drawing = Drawing("plate_run")
    wide_and_narrow(drawing, number, width=10005, length=10005, gap=595, run=10000)
    code, output = check_one(tmp_path, drawing)
    assert_passes(code, output, "plate_run")
    assert "0 runs above 10 um" in summary(output, layer, rule)

    # Close the gap below the narrow rule, which alone then fails
    drawing = Drawing("plate_close")
    wide_and_narrow(drawing, number, width=10005, length=10005, gap=small_gap, run=10000)
    code, output = check_one(tmp_path, drawing)
    assert_fails(code, output, "plate_close", f"{layer} {narrow_rule} space {small_gap / 1000:.3f} um")
    assert f" {rule} " not in verdict(output, "plate_close")


def test_width_of_exactly_10_um_keeps_the_narrow_rule(tmp_path):
    drawing = Drawing("plate_width")
    wide_and_narrow(drawing, METAL2, width=10000, length=10005, gap=595)
    code, output = check_one(tmp_path, drawing)
    assert_passes(code, output, "plate_width")
    assert "0 wide-line edges judged" in summary(output, "Metal2", "Mn.f")


@pytest.mark.parametrize("gap, fails", [(4995, True), (5000, False)])
def test_topmetal2_gap_beside_wide_line(tmp_path, gap, fails):
    drawing = Drawing("tm2")
    wide_and_narrow(drawing, TOPMETAL2, width=5005, length=50005, gap=gap, narrow=2000)
    code, output = check_one(tmp_path, drawing)
    assert f"least space {gap / 1000:.3f} um (width 5.005 um, run 50.005 um)" in summary(output, "TopMetal2",
                                                                                         "TM2.bR")
    if fails:
        assert_fails(code, output, "tm2", "TopMetal2 TM2.bR space 4.995 um")
    else:
        assert_passes(code, output, "tm2")
    assert "absent: Metal1, Metal2, Metal3, Metal4, Metal5" in output


@pytest.mark.parametrize("width, run", [(5000, 50005), (5005, 50000)])
def test_topmetal2_limits_are_strict(tmp_path, width, run):
    drawing = Drawing("tm2_limit")
    wide_and_narrow(drawing, TOPMETAL2, width=width, length=50005, gap=4995, run=run, narrow=2000)
    code, output = check_one(tmp_path, drawing)
    assert_passes(code, output, "tm2_limit")


@pytest.mark.parametrize("gap, fails", [(235, True), (240, False)])
def test_notch_of_one_polygon(tmp_path, gap, fails):
    # U shape, arms 0.4 um wide and 1.5 um tall above a base 0.4 um thick
    right = 800 + gap
    drawing = Drawing("notch")
    drawing.paint(METAL2, db.Polygon([db.Point(0, -400), db.Point(0, 1500), db.Point(400, 1500),
                                      db.Point(400, 0), db.Point(400 + gap, 0), db.Point(400 + gap, 1500),
                                      db.Point(right, 1500), db.Point(right, -400)]))
    code, output = check_one(tmp_path, drawing)
    assert "Metal2 10/0: 1 polygon\n" in output
    assert f"least space {gap / 1000:.3f} um (width 0.400 um, run 1.500 um)" in summary(output, "Metal2", "Mn.e")
    if fails:
        assert_fails(code, output, "notch", "Metal2 Mn.e space 0.235 um",
                     "gap from (0.400, 0.000) to (0.635, 1.500) um")
        assert len(violations(output)) == 1
    else:
        assert_passes(code, output, "notch")


@pytest.mark.parametrize("wide_length, fails", [(600, False), (1100, True)])
def test_only_the_wide_part_counts(tmp_path, wide_length, fails):
    # One polygon, 0.4 um wide along its first part and 0.2 um along the next 0.6 um
    drawing = Drawing("stepped")
    total = wide_length + 600
    drawing.paint(METAL2, db.Polygon([db.Point(0, 0), db.Point(0, 400), db.Point(total, 400),
                                      db.Point(total, 200), db.Point(wide_length, 200), db.Point(wide_length, 0)]))
    drawing.paint(METAL2, db.Box(0, 635, total, 835))
    code, output = check_one(tmp_path, drawing)
    if fails:
        assert_fails(code, output, "stepped", "Metal2 Mn.e space 0.235 um")
        assert "beside a line 0.400 um wide over a run of 1.100 um" in output
    else:
        assert_passes(code, output, "stepped")


def test_two_wide_lines_give_one_violation(tmp_path):
    drawing = Drawing("both_wide")
    drawing.paint(METAL2, db.Box(0, 0, 1100, 400))
    drawing.paint(METAL2, db.Box(0, 635, 1100, 1135))
    code, output = check_one(tmp_path, drawing)
    assert_fails(code, output, "both_wide", "Metal2 Mn.e space 0.235 um")
    assert len(violations(output)) == 1


@pytest.mark.parametrize("gaps", [(300, 235), (235, 300)], ids=["wider_first", "narrower_first"])
def test_least_of_two_gaps(tmp_path, gaps):
    drawing = Drawing("two_gaps")
    for index, gap in enumerate(gaps):
        wide_and_narrow(drawing, METAL2, width=400, length=1100, gap=gap, x=index * 5000)
    code, output = check_one(tmp_path, drawing)
    left = gaps.index(235) * 5
    place = f"gap from ({left:.3f}, 0.400) to ({left + 1.1:.3f}, 0.635) um"
    assert f"least space 0.235 um (width 0.400 um, run 1.100 um) at {place}" in summary(output, "Metal2", "Mn.e")
    assert "2 runs above 1 um" in summary(output, "Metal2", "Mn.e")
    assert_fails(code, output, "two_gaps", f"1 violation: Metal2 Mn.e space 0.235 um at {place}")
    assert len(violations(output)) == 1
    assert "0.300 um" not in verdict(output, "two_gaps")


@pytest.mark.parametrize("gaps", [(300, 260), (260, 300)], ids=["wider_first", "narrower_first"])
def test_least_of_two_passing_gaps(tmp_path, gaps):
    drawing = Drawing("two_passing")
    for index, gap in enumerate(gaps):
        wide_and_narrow(drawing, METAL2, width=400, length=1100, gap=gap, x=index * 5000)
    code, output = check_one(tmp_path, drawing)
    assert_passes(code, output, "two_passing")
    assert "least space 0.260 um" in summary(output, "Metal2", "Mn.e")


def test_slanted_edge_fails(tmp_path):
    drawing = Drawing("slanted")
    drawing.paint(METAL1, db.Polygon([db.Point(0, 0), db.Point(0, 500), db.Point(1000, 500), db.Point(1500, 0)]))
    code, output = check_one(tmp_path, drawing)
    assert_fails(code, output, "slanted", "Metal1 has a slanted edge", "horizontal and vertical edges only")


def test_coarse_database_unit_fails(tmp_path):
    drawing = Drawing("coarse", dbu=0.005)
    wide_and_narrow(drawing, METAL2, width=80, length=220, gap=48)
    code, output = check_one(tmp_path, drawing)
    assert_fails(code, output, "coarse", "database unit", "1 nm grid")


def test_no_metal_fails(tmp_path):
    drawing = Drawing("bare")
    drawing.paint(ACTIV, db.Box(0, 0, 1000, 1000))
    code, output = check_one(tmp_path, drawing)
    assert_fails(code, output, "bare", "no metal on Metal1, Metal2, Metal3, Metal4, Metal5, TopMetal2",
                 "nothing to judge")


def test_no_cell_fails(tmp_path):
    code, output = run_check(tmp_path)
    assert code != 0
    assert "FAIL: no cell to check" in output


def test_missing_gds_fails(tmp_path):
    code, output = run_check(tmp_path, "absent")
    assert_fails(code, output, "absent", "no GDS file at")


def test_garbled_gds_fails(tmp_path):
    (tmp_path / "garbled.gds").write_bytes(random.Random(17).randbytes(4096))
    code, output = run_check(tmp_path, "garbled")
    assert_fails(code, output, "garbled", "cannot read")


def test_unknown_cell_fails(tmp_path):
    drawing = Drawing("drawn")
    wide_and_narrow(drawing, METAL2, width=400, length=1100, gap=240)
    drawing.write(tmp_path).rename(tmp_path / "renamed.gds")
    code, output = run_check(tmp_path, "renamed")
    assert_fails(code, output, "renamed", "no cell 'renamed'")


def test_one_failing_cell_fails_the_run(tmp_path):
    for name, gap in (("first", 240), ("bad", 235), ("last", 300)):
        drawing = Drawing(name)
        wide_and_narrow(drawing, METAL2, width=400, length=1100, gap=gap)
        drawing.write(tmp_path)
    code, output = run_check(tmp_path, "first", "bad", "last")
    assert code == 1
    assert verdict(output, "first") == "first: PASS"
    assert verdict(output, "bad").startswith("bad: FAIL: ")
    assert verdict(output, "last") == "last: PASS"
    assert re.findall(r"^(\w+): checking ", output, re.M) == ["first", "bad", "last"]


def test_check_cell_returns_reasons(tmp_path):
    drawing = Drawing("direct")
    wide_and_narrow(drawing, METAL2, width=400, length=1100, gap=235)
    path = drawing.write(tmp_path)
    findings, reasons = check_cell(str(path), "direct")
    print(findings, reasons)
    assert reasons == ["Metal2 Mn.e space 0.235 um at gap from (0.000, 0.400) to (1.100, 0.635) um"]
    assert "absent: Metal1, Metal3, Metal4, Metal5, TopMetal2" in findings


@pytest.mark.parametrize("turn, place", [
    (db.Trans.R0, "(0.000, 0.400) to (1.700, 0.635)"), (db.Trans.R180, "(-1.700, -0.635) to (0.000, -0.400)")],
    ids=["partly_wide_below", "partly_wide_above"])
def test_pair_of_wide_lines_keeps_the_longer_run(tmp_path, turn, place):
    # One line is wide along 1.1 um of its 1.7 um edge, the other is wide all along
    drawing = Drawing("longer", turn)
    drawing.paint(METAL2, db.Polygon([db.Point(0, 0), db.Point(0, 400), db.Point(1700, 400),
                                      db.Point(1700, 200), db.Point(1100, 200), db.Point(1100, 0)]))
    drawing.paint(METAL2, db.Box(0, 635, 1700, 1135))
    code, output = check_one(tmp_path, drawing)
    assert_fails(code, output, "longer", f"Metal2 Mn.e space 0.235 um at gap from {place} um")
    assert len(violations(output)) == 1
    assert "beside a line 0.500 um wide over a run of 1.700 um" in output


def test_crash_fails_the_cell(tmp_path, monkeypatch, capsys):
    from minrect.checks import widemetal

    def broken(path, cell_name):
        raise ZeroDivisionError("planted")

    monkeypatch.setattr(widemetal, "check_cell", broken)
    code = widemetal.main(["--gds-dir", str(tmp_path), "any"])
    output = capsys.readouterr().out
    print(output)
    assert code == 1
    assert verdict(output, "any") == "any: FAIL: check crashed: ZeroDivisionError: planted"


@pytest.mark.parametrize("slot, fails", [(235, True), (240, False)])
def test_slot_in_closed_ring(tmp_path, slot, fails):
    # Ring 0.4 um wide around a slot 1.5 um tall, so the gap is between edges of the hole
    drawing = Drawing("slot")
    outer = db.Box(0, 0, 800 + slot, 2300)
    drawing.paint(METAL2, db.Region(outer) - db.Region(outer.enlarged(-400, -400)))
    code, output = check_one(tmp_path, drawing)
    assert "Metal2 10/0: 1 polygon\n" in output
    if fails:
        assert_fails(code, output, "slot", "Metal2 Mn.e space 0.235 um",
                     "gap from (0.400, 0.400) to (0.635, 1.900) um")
    else:
        assert_passes(code, output, "slot")


def test_ends_of_narrow_lines_are_not_wide(tmp_path):
    # Two lines 0.2 um wide and 3 um long, end to end
    drawing = Drawing("ends")
    drawing.paint(METAL2, db.Box(0, 0, 200, 3000))
    drawing.paint(METAL2, db.Box(0, 3235, 200, 6235))
    code, output = check_one(tmp_path, drawing)
    assert_passes(code, output, "ends")
    assert "0 wide-line edges judged" in summary(output, "Metal2", "Mn.e")


def test_limits_agree_with_kit_table():
    import json
    import os
    from minrect.checks.widemetal import LAYERS, WideRule
    table = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "drc",
                         "rule_decks", "sg13g2_tech_default.json")
    values = json.load(open(table))["drc_rules"]
    names = {names for _, _, rules in LAYERS for names in rules}
    assert {name for name, _, _ in names} == {"M1.e", "M1.f", "Mn.e", "Mn.f", "TM2.bR"}
    for name, width_um, run_um in sorted(names):
        rule = WideRule(name, width_um, run_um)
        key = name.replace(".", "_")
        kit = (values[key], values[f"{key}_w"], values[f"{key}_cr"])
        print(f"{name}: space, width, run {rule.space}, {rule.width}, {rule.run} nm, kit table {kit} um")
        assert (rule.space, rule.width, rule.run) == tuple(round(value * 1000) for value in kit)

        # Keep the run at least the width and the space at most the width, which the method relies on
        assert rule.run >= rule.width
        assert rule.space <= rule.width


def test_edge_hidden_behind_nearer_metal_is_skipped(tmp_path):
    # Two narrow lines in a row above a wide one, 0.3 um apart
    drawing = Drawing("hidden")
    wide_and_narrow(drawing, METAL2, width=400, length=1100, gap=300)
    drawing.paint(METAL2, db.Box(0, 1200, 1100, 1400))
    code, output = check_one(tmp_path, drawing)
    assert_passes(code, output, "hidden")
    line = summary(output, "Metal2", "Mn.e")
    assert "2 wide-line edges judged, 1 run above 1 um, least space 0.300 um" in line


def test_partly_hidden_line_is_one_run(tmp_path):
    # A stub 1.0 um long stands between the plate and a line 0.52 um away, so metal lies within 0.52 um all along
    drawing = Drawing("partly")
    wide_and_narrow(drawing, METAL1, width=10005, length=10005, gap=520)
    drawing.paint(METAL1, db.Box(4000, 10185, 5000, 10345))
    code, output = check_one(tmp_path, drawing)
    assert_fails(code, output, "partly", "Metal1 M1.f space 0.520 um")
    assert "beside a line 10.005 um wide over a run of 10.005 um (nearest 0.180 um)" in output
    assert len(violations(output)) == 1

    # The stub alone is 0.18 um away over exactly 1.0 um, which M1.e does not judge
    assert "M1.e" not in verdict(output, "partly")


def stepped_gap(drawing, steps, jog_in, start=200, length=2000):
    """Draw a Metal2 line along x and a shape above it whose gap follows steps of (length, gap) from start

    With the jog in the facing shape, the line is 0.4 um wide and the lower edge of the shape steps. With the
    jog in the wide line, the shape's lower edge is straight and the line's upper edge steps, 0.4 um wide
    where the gap is widest.
    """
    gaps = [gap for _, gap in steps]
    facing = 400 + max(gaps)
    end = start + sum(run for run, _ in steps)
    points = []
    x = start
    for run, gap in steps:
        level = 400 + gap if jog_in == "facing" else facing - gap
        points += [db.Point(x, level), db.Point(x + run, level)]
        x += run
    if jog_in == "facing":
        drawing.paint(METAL2, db.Box(0, 0, length, 400))
        drawing.paint(METAL2, db.Polygon(points + [db.Point(end, facing + 200), db.Point(start, facing + 200)]))
    else:
        points[0].x = 0
        points[-1].x = length
        drawing.paint(METAL2, db.Polygon([db.Point(0, 0)] + points + [db.Point(length, 0)]))
        drawing.paint(METAL2, db.Box(start, facing, end, facing + 200))


@pytest.mark.parametrize("jog_in", ["facing", "wide"])
@pytest.mark.parametrize("steps", [((600, 230), (600, 235)), ((600, 235), (600, 230))],
                         ids=["nearer_first", "nearer_last"])
@pytest.mark.parametrize("turn", [db.Trans.R0, db.Trans.R90], ids=["r0", "r90"])
def test_jog_does_not_split_the_run(tmp_path, jog_in, steps, turn):
    # Gaps of 0.230 and 0.235 um over 0.6 um each, 1.2 um together
    drawing = Drawing("jog", turn)
    stepped_gap(drawing, steps, jog_in)
    code, output = check_one(tmp_path, drawing)
    assert_fails(code, output, "jog", "Metal2 Mn.e space 0.235 um")
    assert violations(output) == [violations(output)[0]]
    assert ("space 0.235 um, below 0.24 um, beside a line 0.400 um wide over a run of 1.200 um "
            "(nearest 0.230 um)") in output
    line = summary(output, "Metal2", "Mn.e")
    assert "least space 0.230 um" not in line
    if turn == db.Trans.R0:
        assert "gap from (0.200, 0.400) to (1.400, 0.635) um" in verdict(output, "jog")
        assert "1 run above 1 um, least space 0.235 um (width 0.400 um, run 1.200 um)" in line


@pytest.mark.parametrize("jog_in", ["facing", "wide"])
@pytest.mark.parametrize("steps", [((600, 240), (600, 245)), ((600, 245), (600, 240))],
                         ids=["nearer_first", "nearer_last"])
def test_jog_at_the_space_passes(tmp_path, jog_in, steps):
    # Gaps of 0.240 and 0.245 um over 0.6 um each
    drawing = Drawing("jog_clear")
    stepped_gap(drawing, steps, jog_in)
    code, output = check_one(tmp_path, drawing)
    assert_passes(code, output, "jog_clear")
    line = summary(output, "Metal2", "Mn.e")
    assert "1 run above 1 um, least space 0.245 um (width 0.400 um, run 1.200 um)" in line


@pytest.mark.parametrize("jog_in", ["facing", "wide"])
@pytest.mark.parametrize("steps", [((600, 230), (350, 235), (600, 240)), ((600, 240), (350, 235), (600, 230))],
                         ids=["nearer_first", "nearer_last"])
def test_close_part_of_0_95_um_passes(tmp_path, jog_in, steps):
    # Gaps of 0.230 um over 0.6 um and 0.235 um over 0.35 um, the rest at 0.240 um
    drawing = Drawing("jog_short")
    stepped_gap(drawing, steps, jog_in)
    code, output = check_one(tmp_path, drawing)
    assert_passes(code, output, "jog_short")
    line = summary(output, "Metal2", "Mn.e")
    assert "1 run above 1 um, least space 0.240 um (width 0.400 um, run 1.550 um)" in line


@pytest.mark.parametrize("jog_in, width, bottom, top", [("facing", "0.400", "0.400", "0.635"),
                                                        ("wide", "0.405", "0.405", "0.640")])
@pytest.mark.parametrize("steps, left, right", [(((600, 230), (405, 235), (600, 240)), "0.200", "1.205"),
                                                (((600, 240), (405, 235), (600, 230)), "0.800", "1.805")],
                         ids=["nearer_first", "nearer_last"])
def test_close_part_of_1_005_um_fails(tmp_path, jog_in, width, bottom, top, steps, left, right):
    # Gaps of 0.230 um over 0.6 um and 0.235 um over 0.405 um, the rest at 0.240 um
    drawing = Drawing("jog_long")
    stepped_gap(drawing, steps, jog_in)
    code, output = check_one(tmp_path, drawing)
    assert len(violations(output)) == 1
    assert (f"space 0.235 um, below 0.24 um, beside a line {width} um wide over a run of 1.005 um "
            "(nearest 0.230 um)") in output
    place = f"gap from ({left}, {bottom}) to ({right}, {top}) um"
    assert_fails(code, output, "jog_long", f"1 violation: Metal2 Mn.e space 0.235 um at {place}")
    line = summary(output, "Metal2", "Mn.e")
    assert f"2 runs above 1 um, least space 0.235 um (width {width} um, run 1.005 um)" in line


@pytest.mark.parametrize("steps", [((600, 235), (100, 240), (600, 235)), ((600, 240), (100, 235), (600, 240))],
                         ids=["opening", "closing"])
def test_gap_at_the_space_splits_the_run(tmp_path, steps):
    # A middle step at 0.240 um leaves two runs of 0.6 um at 0.235 um; a middle step at 0.235 um is 0.1 um long
    drawing = Drawing("split")
    stepped_gap(drawing, steps, "facing")
    code, output = check_one(tmp_path, drawing)
    assert_passes(code, output, "split")
    assert "1 run above 1 um, least space 0.240 um (width 0.400 um, run 1.300 um)" in summary(output, "Metal2",
                                                                                             "Mn.e")


@pytest.mark.parametrize("height, judged, runs", [(235, 2, 1), (240, 1, 0)])
def test_step_lower_than_the_space_is_a_jog(tmp_path, height, judged, runs):
    # Strap 1.1 by 0.4 um with fingers 0.2 um wide at both ends, a line 0.235 um above the fingers
    drawing = Drawing("fingers")
    drawing.paint(METAL2, db.Polygon([db.Point(0, 0), db.Point(0, 400 + height), db.Point(200, 400 + height),
                                      db.Point(200, 400), db.Point(900, 400), db.Point(900, 400 + height),
                                      db.Point(1100, 400 + height), db.Point(1100, 0)]))
    drawing.paint(METAL2, db.Box(0, 635 + height, 1100, 835 + height))
    code, output = check_one(tmp_path, drawing)
    assert_passes(code, output, "fingers")
    line = summary(output, "Metal2", "Mn.e")
    assert f"{counted(judged, 'wide-line edge')} judged, {counted(runs, 'run')} above 1 um" in line
    if runs:
        assert f"least space {(235 + height) / 1000:.3f} um (width 0.400 um, run 1.100 um)" in line


@pytest.mark.parametrize("gaps", [(235, 240), (240, 235), (235, 235)])
def test_two_wide_parts_of_one_edge(tmp_path, gaps):
    # One line 0.2 um wide and 3.3 um long, 0.4 um wide along 1.1 um at each end, above a long narrow line
    drawing = Drawing("two_parts")
    drawing.paint(METAL2, db.Polygon([db.Point(0, 0), db.Point(0, 400), db.Point(1100, 400), db.Point(1100, 200),
                                      db.Point(2200, 200), db.Point(2200, 400), db.Point(3300, 400),
                                      db.Point(3300, 0)]))
    drawing.paint(METAL2, db.Polygon([db.Point(0, -gaps[0]), db.Point(1650, -gaps[0]), db.Point(1650, -gaps[1]),
                                      db.Point(3300, -gaps[1]), db.Point(3300, -600), db.Point(0, -600)]))
    code, output = check_one(tmp_path, drawing)
    places = [f"gap from ({left:.3f}, {-gap / 1000:.3f}) to ({left + 1.1:.3f}, 0.000) um"
              for left, gap in zip((0, 2.2), gaps) if gap == 235]
    assert_fails(code, output, "two_parts", *places)
    assert len(violations(output)) == len(places)
    line = summary(output, "Metal2", "Mn.e")
    assert f"least space 0.235 um (width 0.400 um, run 1.100 um) at {places[0]}" in line


class Kissing(Exception):
    """Two shapes meet at a corner on the outline being followed"""


def column_profile(boxes, step):
    """Merged metal intervals of each column, step nm wide, of boxes on a step nm grid"""
    left = min(box.left for box in boxes)
    right = max(box.right for box in boxes)
    columns = {}
    for x in range(left, right, step):
        merged = []
        for bottom, top in sorted((box.bottom, box.top) for box in boxes if box.left <= x < box.right):
            if merged and bottom <= merged[-1][1]:
                merged[-1][1] = max(merged[-1][1], top)
            else:
                merged.append([bottom, top])
        columns[x] = merged
    return columns


def next_top(columns, x, top, step):
    """Follow the outline from the top of a column to the next top, with the height of the step between"""
    here = columns.get(x, [])
    there = columns.get(x + step, [])
    below = any(bottom < top <= high for bottom, high in there)
    above = any(bottom <= top < high for bottom, high in there)
    if below and not above:
        return top, 0
    if above and not below:
        raise Kissing
    if above:
        # Climb while metal lies right and no metal left
        wall = next(high for bottom, high in there if bottom <= top < high)
        blocked = min([bottom for bottom, _ in here if bottom > top], default=None)
        if blocked is not None and blocked <= wall:
            if blocked == wall:
                raise Kissing
            return None
        return wall, wall - top
    # Descend while metal lies left and no metal right
    floor = next(bottom for bottom, high in here if high == top)
    landing = max([high for _, high in there if high < top], default=None)
    if landing is None or landing < floor:
        return None
    if landing == floor:
        raise Kissing
    return landing, top - landing


def stretches(part, tops, limit):
    """Split a wide part into stretches of columns whose gap is at most the limit"""
    found = [[]]
    for unit in part:
        if tops[unit][1] is not None and tops[unit][1] <= limit:
            found[-1].append(unit)
        elif found[-1]:
            found.append([])
    return [stretch for stretch in found if stretch]


def reference_judge(boxes, width, run, space, step=5):
    """Judge one rule column by column: wide-line count, least space of a long run, region of violations"""
    count = 0
    least = None
    broken = db.Region()
    for turn in (db.Trans.R0, db.Trans.R90, db.Trans.R180, db.Trans.R270):
        back = db.Trans(turn).inverted()
        columns = column_profile([box.transformed(db.Trans(turn)) for box in boxes], step)

        # Chain the tops of neighbouring columns along the outline across steps lower than the space
        tops = {}
        for x, merged in columns.items():
            for index, (bottom, top) in enumerate(merged):
                gap = merged[index + 1][0] - top if index + 1 < len(merged) else None
                tops[(x, top)] = (top - bottom, gap)
        following = {}
        for x, top in tops:
            found = next_top(columns, x, top, step)
            if found is not None and found[1] < space:
                following[(x, top)] = (x + step, found[0])
        for head in sorted(set(tops) - set(following.values())):
            chain = [head]
            while chain[-1] in following:
                chain.append(following[chain[-1]])

            # Split into wide parts, then into stretches below each limit
            parts = [[]]
            for unit in chain:
                if tops[unit][0] > width:
                    parts[-1].append(unit)
                elif parts[-1]:
                    parts.append([])
            for part in parts:
                if len(part) * step <= run:
                    continue
                count += 1
                gaps = sorted({tops[unit][1] for unit in part if tops[unit][1] is not None})
                for limit in gaps + [space - 1]:
                    for stretch in stretches(part, tops, limit):
                        if len(stretch) * step <= run:
                            continue
                        if limit in gaps:
                            least = limit if least is None else min(least, limit)
                        if limit == space - 1:
                            for x, top in stretch:
                                broken.insert(db.Box(x, top, x + step, top + tops[(x, top)][1]).transformed(back))
    return count, least, broken.merged()


def random_layout(generator):
    """A wide line, a line across a gap from it, small jogs on either, and a few boxes about, on the 5 nm grid"""
    def grid(low, high):
        return 5 * generator.randint(low // 5, high // 5)

    length = generator.choice([900, 1000, 1005, 1100, 1500, 2000])
    width = generator.choice([390, 395, 400, 600])
    gap = generator.choice([200, 230, 235, 240, 245, 300])
    start = grid(-300, 600)
    boxes = [db.Box(0, 0, length, width), db.Box(start, width + gap, start + grid(400, 2000), width + gap + 200)]
    for _ in range(generator.randint(0, 4)):
        left = grid(-200, 2000)
        right = left + grid(5, 800)
        height = grid(5, 15)
        if generator.random() < 0.5:
            boxes.append(db.Box(left, width, right, width + height))
        else:
            boxes.append(db.Box(left, width + gap - height, right, width + gap))
    for _ in range(generator.randint(0, 2)):
        left, bottom = grid(-800, 2000), grid(-800, 1500)
        boxes.append(db.Box(left, bottom, left + grid(100, 1500), bottom + grid(100, 1500)))
    return boxes


def test_random_layouts_agree_with_column_reference():
    # Compare with an independent column-by-column reading of the same method, Mn.e on the 5 nm grid
    from minrect.checks.widemetal import TURNS, View, WideRule, judge
    rule = WideRule("Mn.e", 0.39, 1.0)
    generator = random.Random(4)
    compared = 0
    failing = 0
    for case in range(300):
        boxes = random_layout(generator)
        try:
            expected = reference_judge(boxes, rule.width, rule.run, rule.space)
        except Kissing:
            continue
        region = db.Region()
        for box in boxes:
            region.insert(box)
        region.merge()
        views = [View(region, turn) for turn in TURNS]
        count, runs, broken = judge(views, rule)
        found = db.Region()
        for run in broken:
            found += run.region
        least = min((run.space for run in runs), default=None)
        assert (count, least) == expected[:2], f"case {case}: {boxes}"
        assert (found.merged() ^ expected[2]).is_empty(), f"case {case}: {boxes}"
        compared += 1
        failing += bool(broken)
    print(f"{compared} random layouts compared, {failing} with a violation")
    assert compared >= 200
    assert 20 <= failing <= compared - 20
