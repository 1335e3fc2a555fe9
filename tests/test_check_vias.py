"""Via stack check tests"""

import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db


ROOT = Path(__file__).resolve().parent.parent
CELL = "stack"

# GDS layer numbers of Metal1 to Metal5 and of the vias between them
METAL = {"m1": 8, "m2": 10, "m3": 30, "m4": 50, "m5": 67}
VIA = {"m1": 19, "m2": 29, "m3": 49}
LABEL = 25


def write_stack(path, top="m4", skip_via=None, pieces=1, label=True, extra=()):
    """Write a stack from Metal1 up, in nm, with one cut per via layer"""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(CELL)
    layers = list(METAL)[:list(METAL).index(top) + 1]

    # Paint every piece side by side
    for piece in range(pieces):
        x = piece * 4000
        for layer in layers:
            cell.shapes(layout.layer(METAL[layer], 0)).insert(db.Box(x, 0, x + 2000, 600))
        for layer in layers[:-1]:
            if layer != skip_via:
                cell.shapes(layout.layer(VIA[layer], 0)).insert(db.Box(x + 205, 205, x + 395, 395))

    # Add metal that the stack must not hold
    for layer in extra:
        cell.shapes(layout.layer(METAL[layer], 0)).insert(db.Box(0, 0, 2000, 600))

    if label:
        cell.shapes(layout.layer(METAL[top], LABEL)).insert(db.Text("net", db.Trans(1000, 300)))
    layout.write(str(path))
    return path


def run_check(gds, cell=CELL, bottom="m1", top="m4"):
    """Run the check as a script and return its exit code and output"""
    result = subprocess.run([sys.executable, "-m", "minrect.checks.vias", str(gds), cell, bottom, top],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    print(result.stdout + result.stderr)
    return result.returncode, result.stdout


def test_good_stack_passes(tmp_path):
    code, output = run_check(write_stack(tmp_path / "good.gds"))
    assert code == 0
    assert f"{CELL}: PASS" in output
    assert "nets: 1" in output


def test_missing_via2_fails(tmp_path):
    code, output = run_check(write_stack(tmp_path / "novia2.gds", skip_via="m2"))
    assert code != 0
    assert "FAIL" in output and "no Via2 cut" in output


def test_two_pieces_fail(tmp_path):
    code, output = run_check(write_stack(tmp_path / "split.gds", pieces=2))
    assert code != 0
    assert "FAIL" in output and "metal forms 2 nets" in output


def test_missing_label_fails(tmp_path):
    code, output = run_check(write_stack(tmp_path / "nolabel.gds", label=False))
    assert code != 0
    assert "FAIL" in output and "no label 'net'" in output


def test_metal_above_top_fails(tmp_path):
    code, output = run_check(write_stack(tmp_path / "extra.gds", extra=("m5",)))
    assert code != 0
    assert "FAIL" in output and "shapes on Metal5" in output


def test_missing_gds_fails(tmp_path):
    code, output = run_check(tmp_path / "absent.gds")
    assert code != 0
    assert "FAIL: no GDS file at" in output


def test_garbled_gds_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(random.Random(13).randbytes(4096))
    code, output = run_check(garbled)
    assert code != 0
    assert "FAIL: cannot read" in output


def test_unknown_cell_fails(tmp_path):
    code, output = run_check(write_stack(tmp_path / "good.gds"), cell="other")
    assert code != 0
    assert "FAIL: no cell 'other'" in output
