"""Via stack connectivity check"""

import argparse
import sys

import klayout.db as db


from minrect.checks.common import DRAWING, LABEL, CheckError, judge, load_cell
from minrect.primitives.via import STACK, METAL_NAMES


# GDS layer number of each metal of the stack and of the via above it
METALS = {layer: (METAL_NAMES[layer], number) for layer, number in
          zip(STACK, (8, 10, 30, 50, 67, 126))}
VIAS_ABOVE = {"m1": ("Via1", 19), "m2": ("Via2", 29), "m3": ("Via3", 49),
              "m4": ("Via4", 66), "m5": ("TopVia1", 125)}
PORT_NAME = "net"


def shapes_on(layout, cell, number, datatype=None):
    """Count the shapes of the cell on a layer number, on one or every datatype"""
    count = 0
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer == number and (datatype is None or info.datatype == datatype):
            count += cell.shapes(index).size()
    return count


def check(path, cell_name, bottom, top):
    """Return the findings and the reasons for failure of one via stack"""
    for layer in (bottom, top):
        if layer not in STACK:
            raise CheckError(f"layer {layer!r} is not one of {', '.join(STACK)}")
    if STACK.index(top) <= STACK.index(bottom):
        raise CheckError(f"top layer {top} must lie above bottom layer {bottom}")
    layout, cell = load_cell(path, cell_name)
    inside = STACK[STACK.index(bottom):STACK.index(top) + 1]
    findings = []
    reasons = []

    # Count metal and cuts inside the stack
    for layer in inside:
        name, number = METALS[layer]
        count = shapes_on(layout, cell, number, DRAWING)
        findings.append(f"{name} {number}/{DRAWING}: {count} shapes")
        if count == 0:
            reasons.append(f"no {name}")
        if layer == top:
            continue
        name, number = VIAS_ABOVE[layer]
        cuts = db.Region(cell.begin_shapes_rec(layout.layer(number, DRAWING))).merged().count()
        findings.append(f"{name} {number}/{DRAWING}: {cuts} cuts")
        if cuts == 0:
            reasons.append(f"no {name} cut")

    # Look for anything on the metals and vias outside the stack
    outside = [METALS[layer] for layer in STACK if layer not in inside]
    outside += [VIAS_ABOVE[layer] for layer in STACK[:-1] if layer not in inside[:-1]]
    for name, number in outside:
        count = shapes_on(layout, cell, number)
        if count:
            findings.append(f"{name} {number}/*: {count} shapes outside the stack")
            reasons.append(f"{count} shapes on {name}, outside {METALS[bottom][0]} to {METALS[top][0]}")

    # Connect metal through the cuts
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    metal_regions = {}
    for layer in inside:
        name, number = METALS[layer]
        metal_regions[layer] = l2n.make_layer(layout.layer(number, DRAWING), name)
        l2n.connect(metal_regions[layer])
    for lower, upper in zip(inside, inside[1:]):
        name, number = VIAS_ABOVE[lower]
        cut_region = l2n.make_layer(layout.layer(number, DRAWING), name)
        l2n.connect(cut_region)
        l2n.connect(metal_regions[lower], cut_region)
        l2n.connect(cut_region, metal_regions[upper])
    top_name, top_number = METALS[top]
    labels = l2n.make_text_layer(layout.layer(top_number, LABEL), "label")
    l2n.connect(metal_regions[top], labels)
    l2n.extract_netlist()

    # Keep the nets that hold metal
    circuit = l2n.netlist().circuit_by_name(cell_name)
    if circuit is None:
        raise CheckError(f"connectivity extraction gave no circuit for {cell_name}")
    nets = []
    for net in circuit.each_net():
        if any(not l2n.shapes_of_net(net, region, True).is_empty() for region in metal_regions.values()):
            nets.append(net)
    names = ", ".join(net.expanded_name() for net in nets) or "none"
    findings.append(f"nets: {len(nets)} ({names})")
    if len(nets) != 1:
        reasons.append(f"metal forms {len(nets)} nets, not one")

    # Find the port label on the top metal of the single net
    texts = db.Texts(cell.begin_shapes_rec(layout.layer(top_number, LABEL))).with_text(PORT_NAME, False)
    findings.append(f"label '{PORT_NAME}' on {top_name} {top_number}/{LABEL}: {texts.count()}")
    if texts.is_empty():
        reasons.append(f"no label '{PORT_NAME}' on {top_name}")
    elif len(nets) == 1 and texts.interacting(l2n.shapes_of_net(nets[0], metal_regions[top], True)).is_empty():
        reasons.append(f"label '{PORT_NAME}' is not on the {top_name} of the net")
    return findings, reasons


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check that a via stack cell is one labelled net")
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("cell", help="cell name in the GDS")
    parser.add_argument("bottom", help="bottom metal, m1 to m6")
    parser.add_argument("top", help="top metal, m1 to m6 (m6 is TopMetal1)")
    args = parser.parse_args(argv)

    return judge(args.cell, f"{args.gds} from {args.bottom} to {args.top}",
                 lambda: check(args.gds, args.cell, args.bottom, args.top))


if __name__ == "__main__":
    sys.exit(main())
