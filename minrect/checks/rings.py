"""Closed ring check"""

import argparse
import sys

import klayout.db as db


from minrect.checks.common import LABEL, judge_cells, layer_region, load_cell
from minrect.checks.vias import METALS


# GDS layer numbers of the front end, all on the drawing datatype
ACTIV = 1
GATPOLY = 5
CONT = 6
PSD = 14
NWELL = 31
NBULAY = 32
METAL1 = METALS["m1"][1]
RING_PORT = "ring"

# Tap ring that each kind of row needs
TAP_OF = {"NMOS": "p-tap", "PMOS": "n-tap"}


class Ring:
    """One merged tap polygon that has at least one hole"""

    def __init__(self, polygon, contacts):
        self.region = db.Region(polygon)
        self.holes = self.region.holes()
        self.contacted = not contacts.inside(self.region).is_empty()


def covered(inner, outer):
    """Tell whether every part of inner lies in outer"""
    return (inner - outer).is_empty()


def place(region, dbu):
    """Centre of a region's bounding box in um"""
    centre = region.bbox().center()
    return f"({centre.x * dbu:.3f}, {centre.y * dbu:.3f}) um"


def holes_of(region):
    """Return each hole of each merged polygon as a filled region"""
    return [db.Region(db.Polygon(list(polygon.each_point_hole(n))))
            for polygon in region.each_merged() for n in range(polygon.holes())]


def closed_rings(taps, contacts):
    """Return the tap polygons that close on themselves"""
    return [Ring(polygon, contacts) for polygon in taps.each_merged() if polygon.holes() > 0]


def check_rows(rows, nwell, gates, rings, dbu):
    """Return a description of each row and the reasons its ring fails"""
    descriptions = []
    reasons = []
    for polygon in rows.each_merged():
        row = db.Region(polygon)
        kind = "PMOS" if covered(row, nwell) else "NMOS"
        tap = TAP_OF[kind]
        count = gates.interacting(row).count()
        descriptions.append(f"{kind} at {place(row, dbu)} with {count} gate{'' if count == 1 else 's'}")

        # Find the rings of its own kind whose holes hold the row
        around = [ring for ring in rings[tap] if covered(row, ring.holes)]
        if not around:
            reasons.append(f"{kind} row at {place(row, dbu)} is not inside a closed {tap} ring")
        elif not any(ring.contacted for ring in around):
            reasons.append(f"{tap} ring around {kind} row at {place(row, dbu)} has no Cont")
    return descriptions, reasons


def check_well(well, well_holes, nbulay, activ, rings, dbu):
    """Return the reasons an isolated well fails"""
    reasons = []
    where = place(well, dbu)

    # Find the innermost hole of an NWell ring that holds the well
    around = [hole for hole in well_holes if covered(well, hole)]
    if not around:
        reasons.append(f"isolated well at {where} is not enclosed by a closed NWell ring over nBuLay")

    # Demand nBuLay over the whole hole, because a strip of bare substrate would tie the well to it
    elif not covered(min(around, key=lambda hole: hole.area()), nbulay):
        reasons.append(f"nBuLay of isolated well at {where} does not reach its NWell ring")

    # Look for an inner p-tap ring that holds every other Activ of the well
    inner = [ring for ring in rings["p-tap"] if covered(ring.region, well)]
    contacted = [ring for ring in inner if ring.contacted]
    if not inner:
        reasons.append(f"isolated well at {where} has no closed p-tap ring inside")
    elif not contacted:
        reasons.append(f"p-tap ring inside isolated well at {where} has no Cont")
    else:
        strays = min((outside_ring(activ.overlapping(well), ring) for ring in contacted), key=len)
        for stray in strays:
            reasons.append(f"Activ at {place(stray, dbu)} in isolated well at {where} lies outside its p-tap ring")
    return reasons


def outside_ring(activ, ring):
    """Return the Activ polygons, other than the ring, that are not in its holes"""
    others = (activ - ring.region).each_merged()
    return [db.Region(polygon) for polygon in others if not covered(db.Region(polygon), ring.holes)]


def check_strap(layout, cell, rings, contacts, metal, dbu):
    """Return the findings and reasons for a lone ring cell: one closed tap ring, its label on Metal1 over a Cont"""
    closed = [(tap, ring) for tap in ("p-tap", "n-tap") for ring in rings[tap]]
    if len(closed) != 1:
        return [], [f"guard ring: {len(closed)} closed tap rings, not one"]
    tap, ring = closed[0]
    cuts = contacts.inside(ring.region)

    # Find the Metal1 that carries the port label
    index = layout.find_layer(METAL1, LABEL)
    texts = db.Texts() if index is None else db.Texts(cell.begin_shapes_rec(index)).with_text(RING_PORT, False)
    labelled = metal.interacting(texts)
    findings = [f"{tap} ring at {place(ring.region, dbu)} with {cuts.count()} Cont, "
                f"label '{RING_PORT}' on {labelled.count()} Metal1 piece{'' if labelled.count() == 1 else 's'}"]
    reasons = []
    if cuts.is_empty():
        reasons.append(f"{tap} ring at {place(ring.region, dbu)} has no Cont")
    if labelled.is_empty():
        reasons.append(f"no label '{RING_PORT}' on the Metal1 of the ring")
    elif not cuts.is_empty() and labelled.interacting(cuts).is_empty():
        reasons.append(f"the Metal1 that carries label '{RING_PORT}' holds no Cont of the ring")
    return findings, reasons


def check_cell(path, cell_name, pairs=False, wells=False, strap=False):
    """Return the findings and the reasons for failure of one cell"""
    layout, cell = load_cell(path, cell_name)
    dbu = layout.dbu
    findings = []
    reasons = []

    # Derive the device layers
    activ = layer_region(layout, cell, ACTIV)
    gatpoly = layer_region(layout, cell, GATPOLY)
    contacts = layer_region(layout, cell, CONT)
    psd = layer_region(layout, cell, PSD)
    nwell = layer_region(layout, cell, NWELL)
    nbulay = layer_region(layout, cell, NBULAY)
    metal = layer_region(layout, cell, METAL1)
    gates = gatpoly & activ
    rows = activ.interacting(gates)

    # Collect the closed tap rings of each kind
    p_taps = ((activ & psd) - nwell).not_interacting(gates)
    n_taps = ((activ - psd) & nwell).not_interacting(gates)
    rings = {"p-tap": closed_rings(p_taps, contacts), "n-tap": closed_rings(n_taps, contacts)}

    # Judge the rows
    descriptions, row_reasons = check_rows(rows, nwell, gates, rings, dbu)
    findings.append(f"rows: {' and '.join(descriptions) or 'none'}")
    if pairs:
        reasons += row_reasons
        if not descriptions:
            reasons.append("transistor rows: found none")
    for tap in ("p-tap", "n-tap"):
        contacted = sum(ring.contacted for ring in rings[tap])
        findings.append(f"closed {tap} rings: {len(rings[tap])} ({contacted} with Cont)")

    # Judge every isolated well
    isolated = (nbulay - nwell).merged()
    well_holes = holes_of(nwell & nbulay)
    places = []
    for polygon in isolated.each_merged():
        well = db.Region(polygon)
        places.append(place(well, dbu))
        reasons += check_well(well, well_holes, nbulay, activ, rings, dbu)
    findings.append(f"isolated wells: {len(places)}" + (f" at {', '.join(places)}" if places else ""))
    if wells and not places:
        reasons.append("isolated wells: found none")
    elif not places:
        findings.append("note: holds no isolated well")

    # Judge a lone ring
    if strap:
        strap_findings, strap_reasons = check_strap(layout, cell, rings, contacts, metal, dbu)
        findings += strap_findings
        reasons += strap_reasons
    return findings, reasons


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Check the closed tap rings around transistor rows and the rings of isolated wells",
        epilog="Give the plain cells before --pairs, --wells and --rings, which take every name that follows them.")
    parser.add_argument("--gds-dir", required=True, help="folder that holds CELL.gds for each cell")
    parser.add_argument("--pairs", nargs="+", action="extend", default=[], metavar="CELL",
                        help="cells whose every transistor row must sit in a closed tap ring")
    parser.add_argument("--wells", nargs="+", action="extend", default=[], metavar="CELL",
                        help="cells that must hold at least one isolated well")
    parser.add_argument("--rings", nargs="+", action="extend", default=[], metavar="CELL",
                        help="lone ring cells: one closed tap ring, its label 'ring' on Metal1 over one of its Cont")
    parser.add_argument("cells", nargs="*", metavar="CELL", help="cells checked for isolated wells only")
    args = parser.parse_args(argv)

    # Judge every named cell once, plain cells first
    names = args.cells + args.pairs + args.wells + args.rings

    def roles(name):
        chosen = [role for role, members in (("pairs", args.pairs), ("wells", args.wells), ("ring", args.rings))
                  if name in members]
        return ", ".join(chosen) or "wells if any"

    def check(path, name):
        return check_cell(path, name, name in args.pairs, name in args.wells, name in args.rings)

    return judge_cells("rings", args.gds_dir, names, check, roles)

if __name__ == "__main__":
    sys.exit(main())
