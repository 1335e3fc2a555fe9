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


PATCHES = ["pair_metal_spacing", "ring_segment_removed", "nbulay_removed", "latchup_tie_far", "wide_metal_gap"]

# Print the shapes by layer and the ports of one cell from the tree on PYTHONPATH
DUMP = """
import json
import sys
import minrect
from minrect.cells import build
cell = build(sys.argv[1])
rect = lambda r: [r.x0, r.y0, r.x1, r.y1]
shapes = {}
for s in cell.shapes:
    shapes.setdefault(s.layer, []).append(rect(s))
print(json.dumps({"module": minrect.__file__, "shapes": shapes,
                  "ports": {p.name: rect(p.rect) for p in cell.ports}}))
"""


def tracked_files():
    listing = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, check=True, capture_output=True)
    return [name for name in listing.stdout.decode().split("\0") if name]


def digests(root, names):
    return {name: hashlib.sha256((root / name).read_bytes()).hexdigest()
            for name in names if (root / name).is_file()}


def patch_path(name):
    return f"tests/faults/{name}.patch"


def run_patch(copy, name, *options):
    result = subprocess.run(["patch", "-p1", "--forward", "--batch", *options, "-i", str(copy / patch_path(name))],
                            cwd=copy, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    print(f"patch {' '.join(options)}: {result.stdout.strip()} {result.stderr.strip()}")
    return result


@pytest.fixture(scope="module", params=PATCHES)
def patched(request, tmp_path_factory):
    """Copy of the tracked tree with one fault patch applied, and product digests"""
    fault = request.param
    names = tracked_files()
    assert patch_path(fault) in names, f"{patch_path(fault)} is not tracked"
    before = digests(ROOT, names)

    # Copy the tracked files
    copy = tmp_path_factory.mktemp(fault)
    for name in names:
        if (ROOT / name).is_file():
            (copy / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(ROOT / name, copy / name)
    print(f"copied {len(names)} tracked files to {copy}")
    copied = digests(copy, names)

    # Try the patch, then apply it
    trial = run_patch(copy, fault, "--dry-run")
    assert digests(copy, names) == copied, "the dry run changed the copy"
    applied = run_patch(copy, fault)
    return {"fault": fault, "names": names, "before": before, "copy": copy, "copied": copied,
            "trial": trial, "applied": applied}


def layout(root, cell):
    """Shapes by layer and ports of one cell built from the tree at root"""
    environment = dict(os.environ, PYTHONPATH=str(root), PYTHONDONTWRITEBYTECODE="1")
    result = subprocess.run([sys.executable, "-c", DUMP, cell], cwd=root, env=environment,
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
    source = net_shapes(data["shapes"]["m1"], data["ports"]["s"])
    drain = net_shapes(data["shapes"]["m1"], data["ports"]["d1"])
    return space(source, drain)


def holes(rects):
    """Holes of the merged rectangles"""
    import klayout.db as db
    region = db.Region()
    for x0, y0, x1, y1 in rects:
        region.insert(db.Box(x0, y0, x1, y1))
    return sum(polygon.holes() for polygon in region.merged().each())


@pytest.mark.parametrize("fault", PATCHES)
def test_patch_names_itself_a_test_bug(fault):
    first = (ROOT / patch_path(fault)).read_text().splitlines()[0]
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


def test_patched_fault_has_its_effect(patched):
    {"pair_metal_spacing": metal1_space_broken, "ring_segment_removed": ring_opened,
     "nbulay_removed": nbulay_dropped, "latchup_tie_far": tie_moved_away,
     "wide_metal_gap": wide_line_crowded}[patched["fault"]](patched["copy"])


def metal1_space_broken(copy):
    least = rule("M1.b")
    assert least == 180
    product = source_to_drain(layout(ROOT, "pair_n_medium"))
    faulty = source_to_drain(layout(copy, "pair_n_medium"))
    print(f"pair_n_medium Metal1 space s to d1: product {product:g} nm, patched {faulty:g} nm, M1.b {least} nm")
    assert product >= least
    assert faulty < least


def ring_opened(copy):
    product = holes(layout(ROOT, "pair_n_medium")["shapes"]["ptap"])
    faulty = holes(layout(copy, "pair_n_medium")["shapes"]["ptap"])
    print(f"pair_n_medium p-tap ring holes: product {product}, patched {faulty}")
    assert product == 1
    assert faulty == 0


def nbulay_dropped(copy):
    product = layout(ROOT, "nmos_iso_medium")["shapes"]
    faulty = layout(copy, "nmos_iso_medium")["shapes"]
    print(f"nmos_iso_medium nBuLay shapes: product {len(product.get('dnwell', []))}, "
          f"patched {len(faulty.get('dnwell', []))}")
    assert product.get("dnwell")
    assert not faulty.get("dnwell")
    assert holes(faulty["ntap"]) == 1, "the patch must leave the NWell ring's tap closed"


def farthest_n_plus(shapes):
    """Largest distance from the NMOS row's corners to the nearest p-tap, in nm"""
    row = shapes["ndiff"] + shapes["nfet"]
    corners = [(x, y) for x0, y0, x1, y1 in row for x in (x0, x1) for y in (y0, y1)]
    return max(space([(x, y, x, y)], shapes["ptap"]) for x, y in corners)


def tie_moved_away(copy):
    product = farthest_n_plus(layout(ROOT, "chain_n_large")["shapes"])
    faulty = farthest_n_plus(layout(copy, "chain_n_large")["shapes"])
    print(f"chain_n_large farthest NMOS row corner from a p-tap: product {product:g} nm, patched {faulty:g} nm")
    assert product <= 20000
    assert faulty > 20000


def wide_line_crowded(copy):
    product = layout(ROOT, "via_large")["shapes"]["m1"]
    faulty = layout(copy, "via_large")["shapes"]["m1"]
    added = [shape for shape in faulty if shape not in product]
    gap = space(product, added)
    print(f"via_large Metal1: product {product}, added {added}, space {gap:g} nm")
    assert len(product) == 1 and len(added) == 1
    assert rule("M1.b") <= gap < rule("M1.e")
    assert product[0][2] - product[0][0] > 1000 and product[0][3] - product[0][1] > 300
