#!/usr/bin/env python3
"""Peer rectifier schematic writer"""

import argparse
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELL = "four_transistor_rectifier"
PORTS = ["rf_p", "rf_n", "vdc", "gnd"]
RAILS = ["gnd", "v1", "v2", "v3", "vdc"]

# Sizes of the driven-gate block's rectifier transistors and coupling capacitors
NMOS = {"l": "0.13u", "w": "10u", "ng": "10"}
PMOS = {"l": "0.13u", "w": "20u", "ng": "10"}
CR_SIDE = "25.8e-6"

# Columns as in the block's schematic
STAGE_PITCH = 900
SIDE_PITCH = 400


class Sheet:
    """Lines of an xschem schematic, with numbered net labels"""

    def __init__(self):
        self.lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.labels = 0

    def text(self, words, x, y, size):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def label(self, x0, y0, x1, y1, net, rotation, flip):
        """A short wire from a pin at (x0, y0) to a label at (x1, y1)"""
        self.labels += 1
        self.lines.append(f"N {min(x0, x1)} {min(y0, y1)} {max(x0, x1)} {max(y0, y1)} {{lab={net}}}")
        self.lines.append(f"C {{devices/lab_pin.sym}} {x1} {y1} {rotation} {flip} {{name=l{self.labels} lab={net}}}")

    def transistor(self, kind, name, x, y, drain, gate, source):
        """A kit transistor with its body on its source"""
        sizes = NMOS if kind == "nmos" else PMOS
        model = f"sg13_lv_{kind}"
        self.lines.append(f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 {{name={name}\nl={sizes['l']}\n"
                          f"w={sizes['w']}\nng={sizes['ng']}\nm=1\nmodel={model}\nspiceprefix=X\n}}")

        # Put the drain below a PMOS and above an NMOS, as in the block
        if kind == "pmos":
            self.label(x + 20, y + 30, x + 20, y + 50, drain, 1, 0)
            self.label(x + 20, y - 30, x + 20, y - 50, source, 3, 0)
        else:
            self.label(x + 20, y - 30, x + 20, y - 50, drain, 3, 0)
            self.label(x + 20, y + 30, x + 20, y + 50, source, 1, 0)
        self.label(x - 20, y, x - 40, y, gate, 0, 0)
        self.label(x + 20, y, x + 40, y, source, 0, 1)

    def capacitor(self, name, x, y, top, bottom):
        self.lines.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={name}\nmodel=cap_cmim\n"
                          f"w={CR_SIDE}\nl={CR_SIDE}\nm=1\nspiceprefix=X}}")
        self.label(x, y - 30, x, y - 50, top, 3, 0)
        self.label(x, y + 30, x, y + 50, bottom, 1, 0)


def stage_nodes(stage):
    """x and y nodes of a stage, with rf_p and rf_n for stage 1"""
    return ("rf_p", "rf_n") if stage == 1 else (f"x{stage}", f"y{stage}")


def draw():
    sheet = Sheet()

    # Write the origin, title, source and ports
    sheet.text("written by scripts/peer_schematic.py; edit the script, not this file", -400, -725, 0.2)
    sheet.text(f"{CELL}: four cross-coupled four-transistor stages, the peer of driven_gate_rectifier", -400, -700, 0.5)
    sheet.text('Section II, Figure 1(a), of "A High-Efficiency CMOS Rectifier for Low-Power RFID Tags", '
               "four stages in series", -400, -650, 0.25)
    sheet.text("The block's MN, MP and Cr, with each gate on the other node of its stage and no driver or bias chain",
               -400, -625, 0.25)
    for number, port in enumerate(PORTS, 1):
        sheet.lines.append(f"C {{devices/iopin.sym}} -380 {-590 + 30 * number} 0 0 "
                           f"{{name=p{number} lab={port} sim_pinnumber={number}}}")

    # Draw each stage in the block's order: Cr, then PMOS, then NMOS
    for stage in range(1, 5):
        left = (stage - 1) * STAGE_PITCH
        low, high = RAILS[stage - 1], RAILS[stage]
        x, y = stage_nodes(stage)
        sheet.text(f"stage {stage}: VL = {low}, VH = {high}", left, -470, 0.35)
        if stage > 1:
            sheet.capacitor(f"Crp{stage}", left + 100, -360, "rf_p", x)
            sheet.capacitor(f"Crn{stage}", left + 100 + SIDE_PITCH, -360, "rf_n", y)
        for kind, letter, row in (("pmos", "P", -180), ("nmos", "N", 20)):
            sheet.transistor(kind, f"M{letter}{stage}x", left + 100, row, x, y, high if kind == "pmos" else low)
            sheet.transistor(kind, f"M{letter}{stage}y", left + 100 + SIDE_PITCH, row, y, x,
                             high if kind == "pmos" else low)
    return "\n".join(sheet.lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "xschem" / f"{CELL}.sch")
    args = parser.parse_args()

    # Write the schematic
    args.out.write_text(draw())
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
