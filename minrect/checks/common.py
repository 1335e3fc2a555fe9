"""Shared parts of the own layout checks"""

import os

import klayout.db as db


# GDS datatypes of drawn shapes and of labels
DRAWING = 0
LABEL = 25


class CheckError(Exception):
    """A check that could not run"""


def load_cell(path, cell_name):
    """Read the GDS and return its layout and the flattened cell"""
    if not os.path.isfile(path):
        raise CheckError(f"no GDS file at {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"cannot read {path} as GDS: {error}") from None
    if not layout.has_cell(cell_name):
        names = ", ".join(sorted(cell.name for cell in layout.each_cell())) or "none"
        raise CheckError(f"no cell {cell_name!r} in {path} (cells: {names})")

    # Flatten so that the nets of the cell are the nets of one circuit
    cell = layout.cell(cell_name)
    cell.flatten(True)
    return layout, cell


def layer_region(layout, cell, number):
    """Return the merged shapes of a drawing layer, empty if the layer is absent"""
    index = layout.find_layer(number, DRAWING)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def judge(name, heading, run, summary=None):
    """Print one cell's findings and verdict; return 0 on a pass and 1 otherwise

    run returns the findings and the reasons for failure, and summary, if
    given, words the reasons. Every error, a crash included, is a failure.
    """
    print(f"{name}: checking {heading}", flush=True)
    try:
        findings, reasons = run()
    except CheckError as error:
        print(f"{name}: FAIL: {error}")
        return 1
    except Exception as error:
        print(f"{name}: FAIL: check crashed: {type(error).__name__}: {error}")
        return 1
    for line in findings:
        print(f"  {line}")
    if reasons:
        print(f"{name}: FAIL: {summary(reasons) if summary else '; '.join(reasons)}")
        return 1
    print(f"{name}: PASS")
    return 0


def judge_cells(tool, gds_dir, names, check_cell, roles=None, summary=None):
    """Judge CELL.gds in gds_dir for each name once; return the exit status

    check_cell takes the path and the cell name, and roles, if given, maps
    a name to the words that say how it is judged.
    """
    names = list(dict.fromkeys(names))
    if not names:
        print(f"{tool}: FAIL: no cell to check")
        return 1
    status = 0
    for name in names:
        path = os.path.join(gds_dir, f"{name}.gds")
        heading = f"{path} ({roles(name)})" if roles else path
        status |= judge(name, heading, lambda: check_cell(path, name), summary)
    return status
