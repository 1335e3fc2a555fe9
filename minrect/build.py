"""Write Magic Tcl and LVS netlists"""

import argparse
import sys
from pathlib import Path

from minrect.cells import CATALOGUE, build
from minrect.rules import RuleError


def write_cell(cell, tcl_dir, netlist_dir):
    """Write one cell's Magic script and netlist"""
    script = "drc off\nsnap internal\n" + cell.to_tcl() + "quit -noprompt\n"
    (tcl_dir / f"{cell.name}.tcl").write_text(script)
    (netlist_dir / f"{cell.name}.spice").write_text(
        f"* {cell.name}: written by minrect.build\n" + cell.to_spice())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tcl", default="build/tcl", help="folder for Magic scripts")
    parser.add_argument("--netlist", default="build/netlist", help="folder for LVS netlists")
    parser.add_argument("cells", nargs="*", help="cells to write (default: the whole catalogue)")
    args = parser.parse_args(argv)

    # Generate every cell before writing any
    names = args.cells or list(CATALOGUE)
    try:
        cells = [build(name) for name in names]
    except (RuleError, KeyError) as error:
        print(f"minrect.build: {error}", file=sys.stderr)
        return 1

    tcl_dir, netlist_dir = Path(args.tcl), Path(args.netlist)
    tcl_dir.mkdir(parents=True, exist_ok=True)
    netlist_dir.mkdir(parents=True, exist_ok=True)
    for cell in cells:
        write_cell(cell, tcl_dir, netlist_dir)
        print(f"minrect.build: wrote {cell.name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
