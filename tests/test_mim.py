"""MIM array tests"""

import os
import re
import subprocess

import pytest

from conftest import parse_spice, microns, refused
from minrect.build import write_cell
from minrect.capacitance import MeasureError, cell_area, measure
from minrect.primitives import mim
from minrect.rules import rule


MAGICRC = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "magic", "ihp-sg13g2.magicrc")

# Kit cap_cmim model at cap_typ: area and perimeter capacitance
AREA_CAP = 1.5e-15
PERIMETER_CAP = 40e-18

SIZES = [(7.0, 7.0, 1, 2), (12.9, 12.9, 2, 2), (5.0, 8.0, 3, 1)]


def shapes(cell, layer):
    return [s for s in cell.shapes if s.layer == layer]


@pytest.mark.parametrize("w, l, rows, columns", SIZES)
def test_netlist(w, l, rows, columns):
    cell = mim("m", w=w, l=l, rows=rows, columns=columns)
    circuit = parse_spice(cell.to_spice())["m"]
    print(circuit)
    assert circuit["ports"] == ["top", "bottom"]
    assert len(circuit["devices"]) == rows * columns
    for device in circuit["devices"]:
        assert device["model"] == "cap_cmim"
        assert device["terminals"] == ["top", "bottom"]
        assert microns(device["params"]["w"]) == w and microns(device["params"]["l"]) == l
        assert "m" not in device["params"]


@pytest.mark.parametrize("w, l, rows, columns", SIZES)
def test_units_plates_and_spaces(w, l, rows, columns):
    cell = mim("m", w=w, l=l, rows=rows, columns=columns)
    units = shapes(cell, "mimcap")
    contacts = shapes(cell, "mimcc")
    print(f"{len(units)} units, {len(contacts)} contacts")
    assert len(units) == rows * columns
    assert sorted((c.x0, c.y0, c.x1, c.y1) for c in contacts) == sorted((u.x0, u.y0, u.x1, u.y1) for u in units)

    # Units keep MIM.b apart
    xs = sorted({u.x0 for u in units})
    ys = sorted({u.y0 for u in units})
    for a, b in zip(xs, xs[1:]):
        assert b - a == round(w * 1000) + rule("MIM.b")
    for a, b in zip(ys, ys[1:]):
        assert b - a == round(l * 1000) + rule("MIM.b")

    # Metal5 encloses every unit by MIM.c and TopMetal1 covers them all
    plate = shapes(cell, "m5")[0]
    top = shapes(cell, "m6")[0]
    for unit in units:
        assert unit.x0 - plate.x0 >= rule("MIM.c") and plate.x1 - unit.x1 >= rule("MIM.c")
        assert unit.y0 - plate.y0 >= rule("MIM.c") and plate.y1 - unit.y1 >= rule("MIM.c")
        assert top.x0 <= unit.x0 and top.x1 >= unit.x1 and top.y0 <= unit.y0 and top.y1 >= unit.y1
    assert [p.name for p in cell.ports] == ["top", "bottom"]
    assert cell.ports[0].rect.layer == "m6" and cell.ports[1].rect.layer == "m5"


@pytest.mark.parametrize("sizes, words", [
    (dict(w=1.135, l=3.0), ["unit width", "MIM.a"]),
    (dict(w=3.0, l=1.135), ["unit length", "MIM.a"]),
    (dict(w=1.14, l=1.14), ["MIM.f"]),
    (dict(w=75.005, l=75.0), ["MIM.g"]),
    (dict(w=3.0025, l=3.0), ["unit width", "grid"]),
    (dict(rows=0), ["rows"]),
    (dict(columns=1.5), ["columns"]),
    (dict(rows=True), ["rows"]),
    (dict(columns="2"), ["columns"]),
])
def test_refused(sizes, words):
    arguments = dict(w=3.0, l=3.0, rows=1, columns=1)
    arguments.update(sizes)
    refused(lambda: mim("m", **arguments), *words)


def test_largest_unit_builds():
    cell = mim("m", w=75.0, l=75.0, rows=1, columns=1)
    print(len(cell.shapes), "shapes at 75 by 75 um, the area of MIM.g")


def test_least_unit_gets_a_wide_top_plate():
    # A unit of MIM.a by just over MIM.f needs a TopMetal1 plate wider than itself
    cell = mim("m", w=1.14, l=1.145, rows=1, columns=1)
    top = shapes(cell, "m6")[0]
    unit = shapes(cell, "mimcap")[0]
    print(f"unit {unit.width} by {unit.height} nm, top plate {top.width} by {top.height} nm")
    assert top.width >= rule("TM1.a") and top.height >= rule("TM1.a")
    assert top.x0 <= unit.x0 and top.x1 >= unit.x1 and top.y0 <= unit.y0 and top.y1 >= unit.y1


def test_wrong_kit():
    refused(lambda: mim("m", w=3.0, l=3.0, rows=1, columns=1, kit="nokit"), "nokit")


# Extraction by Magic itself

def magic(script, folder):
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, script], cwd=folder,
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]


@pytest.mark.parametrize("w, l, rows, columns", [(7.0, 7.0, 1, 2), (12.9, 12.9, 2, 2)])
def test_extracted_area(tmp_path, w, l, rows, columns):
    cell = mim("mimx", w=w, l=l, rows=rows, columns=columns)
    write_cell(cell, tmp_path, tmp_path)
    magic("mimx.tcl", tmp_path)
    (tmp_path / "extract.tcl").write_text(
        "load mimx\nextract all\next2spice lvs\next2spice -o mimx_extracted.spice\nquit -noprompt\n")
    magic("extract.tcl", tmp_path)
    text = (tmp_path / "mimx_extracted.spice").read_text()
    print(text)

    # Sum the area of every extracted cap_cmim
    units = re.findall(r"^X\S*\s+(\S+)\s+(\S+)\s+cap_cmim\s+(.*)$", text, re.M)
    assert len(units) == rows * columns
    total = 0.0
    for top, bottom, params in units:
        assert (top, bottom) == ("top", "bottom")
        values = dict(word.split("=", 1) for word in params.split())
        total += microns(values["w"]) * microns(values["l"])
    print(f"extracted {total:.4f} um2 against {rows * columns * w * l:.4f} um2")
    assert total == pytest.approx(rows * columns * w * l, abs=1e-6)


# Capacitance measurement

def test_measured_capacitance_against_hand_calculation(tmp_path):
    cell = mim("mimc", w=12.9, l=12.9, rows=2, columns=2)
    netlist = tmp_path / "mimc.spice"
    netlist.write_text(cell.to_spice())
    hand = 4 * (AREA_CAP * 12.9 * 12.9 + PERIMETER_CAP * 4 * 12.9)
    found = measure(netlist, "mimc")
    print(f"measured {found * 1e15:.3f} fF, hand {hand * 1e15:.3f} fF")
    assert found == pytest.approx(hand, rel=1e-3)


def test_measure_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasureError, match="no netlist"):
        measure(tmp_path / "none.spice", "mimc")


def test_measure_unknown_cell_fails(tmp_path):
    netlist = tmp_path / "mimc.spice"
    netlist.write_text(mim("mimc", w=3.0, l=3.0, rows=1, columns=1).to_spice())
    with pytest.raises(MeasureError, match="no subcircuit"):
        measure(netlist, "other")


def test_measure_garbled_netlist_fails(tmp_path):
    netlist = tmp_path / "mimc.spice"
    netlist.write_text(".subckt mimc top bottom\nXC1 top bottom no_such_model w=3u l=3u\n.ends mimc\n")
    with pytest.raises(MeasureError, match="c_top_bottom"):
        measure(netlist, "mimc")


def test_area_figure(tmp_path):
    report = tmp_path / "report.json"
    report.write_text('{"figures": {"mim_medium.area_um2": 761.76, "mim_small.area_um2": 129.56}}')
    assert cell_area(report, "mim_medium") == 761.76
    with pytest.raises(MeasureError, match="mim_large.area_um2"):
        cell_area(report, "mim_large")
    report.write_text("not json")
    with pytest.raises(MeasureError, match="no figures"):
        cell_area(report, "mim_medium")
    with pytest.raises(MeasureError, match="no signoff report"):
        cell_area(tmp_path / "none.json", "mim_medium")
