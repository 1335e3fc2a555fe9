"""Deliberate fault patches"""

import hashlib
import json
import math
import os
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT
from minrect.rules import rule


PATCH = "tests/faults/pair_metal_spacing.patch"

# Print the Metal1 shapes and ports of pair_n_medium from the tree on PYTHONPATH
DUMP = """
import json
import minrect
from minrect.cells import build
cell = build("pair_n_medium")
rect = lambda r: [r.x0, r.y0, r.x1, r.y1]
print(json.dumps({"module": minrect.__file__,
                  "m1": [rect(s) for s in cell.shapes if s.layer == "m1"],
                  "ports": {p.name: rect(p.rect) for p in cell.ports}}))
"""


def tracked_files():
    listing = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, check=True, capture_output=True)
    return [name for name in listing.stdout.decode().split("\0") if name]


def digests(root, names):
    return {name: hashlib.sha256((root / name).read_bytes()).hexdigest()
            for name in names if (root / name).is_file()}


def run_patch(copy, *options):
    result = subprocess.run(["patch", "-p1", "--forward", "--batch", *options, "-i", str(copy / PATCH)],
                            cwd=copy, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    print(f"patch {' '.join(options)}: {result.stdout.strip()} {result.stderr.strip()}")
    return result


@pytest.fixture(scope="module")
def patched(tmp_path_factory):
    """Copy of the tracked tree with the fault patch applied, and product digests"""
    names = tracked_files()
    assert PATCH in names, f"{PATCH} is not tracked"
    before = digests(ROOT, names)

    # Copy the tracked files
    copy = tmp_path_factory.mktemp("faulty")
    for name in names:
        if (ROOT / name).is_file():
            (copy / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(ROOT / name, copy / name)
    print(f"copied {len(names)} tracked files to {copy}")
    copied = digests(copy, names)

    # Try the patch, then apply it
    trial = run_patch(copy, "--dry-run")
    assert digests(copy, names) == copied, "the dry run changed the copy"
    applied = run_patch(copy)
    return {"names": names, "before": before, "copy": copy, "copied": copied, "trial": trial, "applied": applied}


def layout(root):
    """Metal1 shapes and ports of pair_n_medium built from the tree at root"""
    environment = dict(os.environ, PYTHONPATH=str(root), PYTHONDONTWRITEBYTECODE="1")
    result = subprocess.run([sys.executable, "-c", DUMP], cwd=root, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    data = json.loads(result.stdout)
    assert data["module"].startswith(str(root)), f"imported {data['module']}, not from {root}"
    return data


def touching(a, b):
    return min(a[2], b[2]) >= max(a[0], b[0]) and min(a[3], b[3]) >= max(a[1], b[1])


def net_shapes(shapes, port):
    """Metal1 shapes joined to a port rectangle"""
    found = [port]
    rest = list(shapes)
    grown = True
    while grown:
        grown = False
        for shape in list(rest):
            if any(touching(shape, member) for member in found):
                found.append(shape)
                rest.remove(shape)
                grown = True
    return found


def space(first, second):
    """Least edge-to-edge distance between two groups of rectangles"""
    least = math.inf
    for a in first:
        for b in second:
            dx = max(0, b[0] - a[2], a[0] - b[2])
            dy = max(0, b[1] - a[3], a[1] - b[3])
            least = min(least, math.hypot(dx, dy))
    return least


def source_to_drain(data):
    source = net_shapes(data["m1"], data["ports"]["s"])
    drain = net_shapes(data["m1"], data["ports"]["d1"])
    return space(source, drain)


def test_patch_names_itself_a_test_bug():
    first = (ROOT / PATCH).read_text().splitlines()[0]
    print("first line:", first)
    assert "deliberate test bug" in first


def test_patch_applies_cleanly(patched):
    for step in ("trial", "applied"):
        result = patched[step]
        assert result.returncode == 0, f"{step}: {result.stdout} {result.stderr}"
        assert "Hunk" not in result.stdout, f"{step} was not clean: {result.stdout}"
        assert "minrect/cells.py" in result.stdout


def test_patch_changes_copy_only(patched):
    names, copy = patched["names"], patched["copy"]
    after_copy = digests(copy, names)
    changed = sorted(name for name in names if after_copy.get(name) != patched["copied"].get(name))
    print("changed in the copy:", changed)
    assert changed == ["minrect/cells.py"]

    # Check the product's cells.py against its digest from before the copy
    target = ["minrect/cells.py"]
    assert digests(ROOT, target) == {name: patched["before"][name] for name in target}, "the product's cells.py changed"
    leftovers = sorted(path.name for path in (ROOT / "minrect").glob("cells.py.*"))
    assert not leftovers, f"patch files left in the product tree: {leftovers}"


def test_patched_pair_breaks_metal1_space(patched):
    least = rule("M1.b")
    assert least == 180
    product = source_to_drain(layout(ROOT))
    faulty = source_to_drain(layout(patched["copy"]))
    print(f"pair_n_medium Metal1 space s to d1: product {product:g} nm, patched {faulty:g} nm, M1.b {least} nm")
    assert product >= least
    assert faulty < least
