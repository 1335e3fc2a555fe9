"""Capacitance and area per pF of a MIM array"""

import argparse
import json
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path


# Small-signal frequency of the measurement, far below any corner of the array
FREQUENCY = 1e6

# Kit library section of each capacitance corner
CORNERS = {"typ": "cap_typ", "bcs": "cap_bcs", "wcs": "cap_wcs"}

RESULT = re.compile(r"^\s*c_top_bottom\s*=\s*([-+0-9.eE]+)\s*$", re.M)


class MeasureError(Exception):
    """A measurement that could not be made"""


def deck(netlist, cell, corner):
    """ngspice deck that drives top and reads the current into bottom"""
    models = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    return f"""* capacitance of {cell}
.lib "{models / 'cornerCAP.lib'}" {CORNERS[corner]}
.include "{netlist}"
Xcell top bottom {cell}
Vtop top 0 dc 0 ac 1
Vbottom bottom 0 dc 0
.control
set num_threads=1
ac lin 1 {FREQUENCY:g} {FREQUENCY:g}
let c_top_bottom = imag(i(vbottom)) / (2 * pi * {FREQUENCY:g})
print c_top_bottom
.endc
.end
"""


def measure(netlist, cell, corner="typ"):
    """Capacitance in F from top to bottom of a subcircuit with ports top and bottom first"""
    if corner not in CORNERS:
        raise MeasureError(f"corner {corner!r} is not one of {', '.join(CORNERS)}")
    netlist = Path(netlist)
    if not netlist.is_file():
        raise MeasureError(f"no netlist at {netlist}")
    if not re.search(rf"^\.subckt\s+{re.escape(cell)}\s", netlist.read_text(), re.M | re.I):
        raise MeasureError(f"no subcircuit {cell!r} in {netlist}")

    # Run one batch ngspice in a scratch folder
    with tempfile.TemporaryDirectory() as scratch:
        path = Path(scratch) / f"{cell}.sp"
        path.write_text(deck(netlist.resolve(), cell, corner))
        try:
            run = subprocess.run(["ngspice", "-b", str(path)], cwd=scratch, capture_output=True,
                                 text=True, stdin=subprocess.DEVNULL)
        except FileNotFoundError:
            raise MeasureError("ngspice is not on the PATH") from None
    found = RESULT.findall(run.stdout)
    if run.returncode != 0 or len(found) != 1:
        tail = "\n".join((run.stdout + run.stderr).strip().splitlines()[-8:])
        raise MeasureError(f"ngspice gave no single c_top_bottom (exit {run.returncode}):\n{tail}")
    value = float(found[0])
    if not math.isfinite(value) or value <= 0:
        raise MeasureError(f"ngspice gave c_top_bottom = {value!r}, not a positive capacitance")
    return value


def cell_area(report, cell):
    """Area in um2 of a cell from signoff's report.json"""
    try:
        figures = json.loads(Path(report).read_text())["figures"]
    except FileNotFoundError:
        raise MeasureError(f"no signoff report at {report}") from None
    except (ValueError, KeyError, TypeError):
        raise MeasureError(f"{report} holds no figures") from None
    key = f"{cell}.area_um2"
    if key not in figures:
        raise MeasureError(f"{report} has no figure {key}")
    return float(figures[key])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", required=True, help="extracted netlist of the cell")
    parser.add_argument("--cell", required=True, help="subcircuit whose first ports are top and bottom")
    parser.add_argument("--report", help="signoff report.json that holds CELL.area_um2")
    parser.add_argument("--corner", default="typ", choices=sorted(CORNERS))
    args = parser.parse_args(argv)

    # Measure, then divide the area by it
    try:
        capacitance = measure(args.netlist, args.cell, args.corner)
        print(f"{args.cell}: {capacitance * 1e15:.2f} fF from top to bottom at cap {args.corner}, "
              f"{FREQUENCY / 1e6:g} MHz")
        if args.report:
            area = cell_area(args.report, args.cell)
            print(f"{args.cell}: area {area:.2f} um2, {area / (capacitance * 1e12):.1f} um2 per pF")
    except MeasureError as error:
        print(f"capacitance: FAIL: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
