"""Cell and its Tcl and SPICE writers"""

import re

import pytest

from conftest import refused
from minrect.cell import Cell
from minrect.primitives import mos
from minrect.rules import RuleError


BOX = re.compile(r"^box (-?\d+\.\d{3})um (-?\d+\.\d{3})um (-?\d+\.\d{3})um (-?\d+\.\d{3})um$")


def small_cells():
    """A child with one port and a parent that places it"""
    child = Cell("smoke_child")
    child.paint("ndiff", 0, 0, 1000, 500)
    child.port("a", "m1", 100, 100, 900, 400)
    parent = Cell("smoke_top")
    parent.paint("m2", -250, 0, 1250, 205)
    parent.port("z", "m2", -250, 0, 1250, 205)
    parent.place(child, "u1", 2005, -1500, ["z"])
    return child, parent


def test_tcl_smoke():
    child, parent = small_cells()
    tcl = parent.to_tcl()
    lines = tcl.splitlines()
    print(tcl)

    # Check each kind of line and the child ahead of the parent
    for wanted in ("load smoke_child -silent", "load smoke_top -silent", "paint ndiff", "paint m2",
                   "label a c m1", "label z c m2", "port make 1", "save smoke_child", "save smoke_top",
                   "getcell smoke_child child 0 0", "identify u1"):
        assert wanted in lines, f"no line {wanted!r}"
    assert lines.index("save smoke_child") < lines.index("load smoke_top -silent")

    # Check every coordinate in um to 3 decimals
    boxes = [line for line in lines if line.startswith("box ")]
    assert boxes
    for line in boxes:
        assert BOX.match(line), f"box line not in um to 3 decimals: {line!r}"
    assert "box 0.000um 0.000um 1.000um 0.500um" in lines
    assert "box -0.250um 0.000um 1.250um 0.205um" in lines
    assert "box 2.005um -1.500um 2.005um -1.500um" in lines


def test_spice_smoke():
    child, parent = small_cells()
    text = parent.to_spice()
    print(text)
    lines = text.strip().splitlines()
    assert lines[0] == ".subckt smoke_child a"
    assert lines[-1] == ".ends smoke_top"
    assert ".subckt smoke_top z" in lines
    assert "Xu1 z smoke_child" in lines

    # Check a cell on its own
    own = child.to_spice().strip().splitlines()
    assert own[0].startswith(".subckt smoke_child")
    assert own[-1] == ".ends smoke_child"

    # Check a generated primitive
    deck = mos("mos_smoke", "n", w=0.5, l=0.13, fingers=1).to_spice()
    print(deck)
    assert deck.startswith(".subckt mos_smoke ")
    assert deck.rstrip().endswith(".ends mos_smoke")


def test_paint_unknown_layer():
    refused(lambda: Cell("c").paint("metal9", 0, 0, 500, 500), "layer", "'metal9'")


def test_paint_off_grid():
    refused(lambda: Cell("c").paint("m1", 0, 0, 1322, 500), "x1", "grid")
    refused(lambda: Cell("c").paint("m1", 0, 3, 1000, 500), "y0", "grid")


def test_paint_not_integer():
    refused(lambda: Cell("c").paint("m1", 0, 0, 132.5, 500), "x1", "integer")


def test_paint_empty():
    refused(lambda: Cell("c").paint("m1", 500, 0, 500, 500), "empty")


def test_port_unknown_layer():
    refused(lambda: Cell("c").port("a", "metal9", 0, 0, 500, 500), "a", "'metal9'", "metal")
    refused(lambda: Cell("c").port("a", "poly", 0, 0, 500, 500), "a", "'poly'", "metal")


def test_port_off_grid():
    refused(lambda: Cell("c").port("a", "m1", 0, 0, 500, 502), "y1", "grid")


def test_port_twice():
    cell = Cell("c")
    cell.port("a", "m1", 0, 0, 500, 500)
    refused(lambda: cell.port("a", "m1", 1000, 0, 1500, 500), "a", "twice")


def test_place_off_grid():
    child, _ = small_cells()
    refused(lambda: Cell("c").place(child, "u1", 1322, 0, ["n"]), "x", "grid")
    refused(lambda: Cell("c").place(child, "u1", 0, -7, ["n"]), "y", "grid")


def test_place_wrong_nets():
    child, _ = small_cells()
    refused(lambda: Cell("c").place(child, "u1", 0, 0, ["n", "m"]), "u1", "nets")


def test_refused_shape_not_kept():
    cell = Cell("c")
    with pytest.raises(RuleError):
        cell.paint("m1", 0, 0, 1322, 500)
    with pytest.raises(RuleError):
        cell.port("a", "metal9", 0, 0, 500, 500)
    assert cell.shapes == [] and cell.ports == []
