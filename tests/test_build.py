"""Script and netlist writer"""

import pytest

import minrect.build
import minrect.cells
from minrect.cells import CATALOGUE
from minrect.primitives import mos, pair, via


def good():
    return mos("good", "n", w=1.0, l=0.13, fingers=2)


# One bad cell for each kind of refusal
BAD = {
    "off_grid": lambda: mos("bad", "n", w=1.0, l=0.1325, fingers=2),
    "short_gate": lambda: pair("bad", "n", w=1.0, l=0.12, fingers=2),
    "narrow_finger": lambda: mos("bad", "p", w=0.1, l=0.13, fingers=2),
    "no_fingers": lambda: pair("bad", "n", w=1.0, l=0.13, fingers=0),
    "unknown_layer": lambda: via("bad", "m1", "m9", width=0.3, length=1.0),
    "wrong_kit": lambda: via("bad", "m1", "m2", width=0.3, length=1.0, kit="nokit"),
    "nan_size": lambda: mos("bad", "n", w=float("nan"), l=0.13, fingers=2),
    "none_size": lambda: mos("bad", "n", w=None, l=0.13, fingers=2),
    "bad_name": lambda: mos("a b;rm", "n", w=1.0, l=0.13, fingers=2),
}


def written(folder):
    return sorted(str(path.relative_to(folder)) for path in folder.rglob("*") if path.is_file())


def run(folder, catalogue, monkeypatch, capsys):
    """Run minrect.build.main on a stand-in catalogue, writing under folder"""
    monkeypatch.setattr(minrect.cells, "CATALOGUE", catalogue)
    monkeypatch.setattr(minrect.build, "CATALOGUE", catalogue)
    status = minrect.build.main(["--tcl", str(folder / "tcl"), "--netlist", str(folder / "netlist")])
    output = capsys.readouterr()
    print(output.out + output.err)
    return status, output.err


def test_good_catalogue_writes(tmp_path, monkeypatch, capsys):
    status, _ = run(tmp_path, {"good": good}, monkeypatch, capsys)
    assert status == 0
    assert written(tmp_path) == ["netlist/good.spice", "tcl/good.tcl"]
    assert (tmp_path / "tcl" / "good.tcl").read_text().rstrip().endswith("quit -noprompt")


@pytest.mark.parametrize("fault", list(BAD))
@pytest.mark.parametrize("bad_first", [False, True], ids=["good_first", "bad_first"])
def test_refused_cell_writes_nothing(tmp_path, monkeypatch, capsys, fault, bad_first):
    entries = [("good", good), ("bad", BAD[fault])]
    if bad_first:
        entries.reverse()
    status, error = run(tmp_path, dict(entries), monkeypatch, capsys)
    assert status != 0
    assert "minrect.build:" in error
    assert written(tmp_path) == [], f"files written after a refused cell: {written(tmp_path)}"


@pytest.mark.parametrize("fault, words", [
    ("nan_size", "W per finger = nan is not a finite number of um"),
    ("none_size", "W per finger = None is not a finite number of um"),
    ("bad_name", "cell name 'a b;rm' is refused"),
])
def test_refusal_is_printed(tmp_path, monkeypatch, capsys, fault, words):
    status, error = run(tmp_path, {"bad": BAD[fault]}, monkeypatch, capsys)
    assert status != 0
    assert f"minrect.build: {words}" in error


def test_unknown_cell_writes_nothing(tmp_path, capsys):
    status = minrect.build.main(["--tcl", str(tmp_path / "tcl"), "--netlist", str(tmp_path / "netlist"),
                                 "mos_n_small", "no_such_cell"])
    print(capsys.readouterr().err)
    assert status != 0
    assert written(tmp_path) == []


def test_catalogue_generates():
    assert len(CATALOGUE) == 34
    for name in CATALOGUE:
        cell = minrect.cells.build(name)
        print(f"built {name}: {len(cell.shapes)} shapes, ports {[port.name for port in cell.ports]}")
        assert cell.name == name
        assert cell.to_spice().startswith(f".subckt {name} ")
