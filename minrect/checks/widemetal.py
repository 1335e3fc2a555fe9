"""Wide metal spacing check"""

import argparse
import os
import sys

import klayout.db as db


from minrect.checks.vias import DRAWING, CheckError, load_cell
from minrect.rules import RULES


# Wide-line rules of SG13G2 sections 5.16, 5.17 and 5.25: the rule, and the line
# width and parallel run in um that a line must exceed to bring it in
METAL1_RULES = (("M1.e", 0.3, 1.0), ("M1.f", 10.0, 10.0))
METALN_RULES = (("Mn.e", 0.39, 1.0), ("Mn.f", 10.0, 10.0))
TOPMETAL2_RULES = (("TM2.bR", 5.0, 50.0),)

# Layers judged, with their GDS layer number on the drawing datatype
LAYERS = (
    ("Metal1", 8, METAL1_RULES),
    ("Metal2", 10, METALN_RULES),
    ("Metal3", 30, METALN_RULES),
    ("Metal4", 50, METALN_RULES),
    ("Metal5", 67, METALN_RULES),
    ("TopMetal2", 134, TOPMETAL2_RULES),
)

# Database unit that the measurement needs, in um
GRID = 0.001

# Quarter turns that bring each side of a shape to face up
TURNS = (db.Trans.R0, db.Trans.R90, db.Trans.R180, db.Trans.R270)


class WideRule:
    """One wide-line rule in database units"""

    def __init__(self, name, width_um, run_um):
        self.name = name
        self.width = round(width_um * 1000)
        self.run = round(run_um * 1000)
        self.space = RULES[name].nm

    def describe(self):
        return (f"line wider than {self.width / 1000:g} um, run above {self.run / 1000:g} um, "
                f"space {self.space / 1000:g} um")


class Pair:
    """A wide-line edge and the edge that faces it across the gap"""

    def __init__(self, space, width, run, gap):
        self.space = space
        self.width = width
        self.run = run
        self.gap = gap

    def where(self):
        box = self.gap
        return (f"gap from ({box.left / 1000:.3f}, {box.bottom / 1000:.3f}) "
                f"to ({box.right / 1000:.3f}, {box.top / 1000:.3f}) um")

    def order(self):
        return self.space, self.gap.left, self.gap.bottom, self.gap.right, self.gap.top


def counted(count, noun):
    """A count with its noun, plural unless one"""
    return f"{count} {noun}" + ("" if count == 1 else "s")


def metal_region(layout, cell, number):
    """Return the merged drawing shapes of a layer, empty if the layer is absent"""
    index = layout.find_layer(number, DRAWING)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def refuse_slanted(region, name):
    """Stop on any edge that is neither horizontal nor vertical"""
    for edge in region.edges():
        if edge.dx() != 0 and edge.dy() != 0:
            raise CheckError(f"{name} has a slanted edge from ({edge.p1.x / 1000:.3f}, {edge.p1.y / 1000:.3f}) "
                             f"to ({edge.p2.x / 1000:.3f}, {edge.p2.y / 1000:.3f}) um, and this check measures "
                             "horizontal and vertical edges only")


def sides(region):
    """Split the horizontal edges into tops (metal below) and bottoms (metal above)"""
    tops = []
    bottoms = []
    for edge in region.edges():
        if edge.dy() != 0:
            continue
        left, right = sorted((edge.p1.x, edge.p2.x))
        if edge.p2.x > edge.p1.x:
            tops.append((left, right, edge.p1.y))
        else:
            bottoms.append((left, right, edge.p1.y))
    return tops, bottoms


def widths(top, bottoms):
    """Cut a top edge into pieces, each with the width of metal straight below it"""
    left, right, y = top
    under = [(a, b, level) for a, b, level in bottoms if level < y and a < right and b > left]
    cuts = sorted({left, right} | {x for a, b, _ in under for x in (a, b) if left < x < right})
    pieces = []
    for start, end in zip(cuts, cuts[1:]):
        below = [level for a, b, level in under if a <= start and b >= end]
        if not below:
            raise CheckError(f"cannot measure the width below the edge from x = {start / 1000:.3f} um "
                             f"to {end / 1000:.3f} um of the turned layer")
        pieces.append((start, end, y - max(below)))
    return pieces


def wide_parts(pieces, width):
    """Join neighbouring pieces wider than the limit into wide parts"""
    parts = []
    current = []
    for piece in pieces:
        if piece[2] > width:
            current.append(piece)
        elif current:
            parts.append(current)
            current = []
    if current:
        parts.append(current)
    return parts


def add_span(spans, start, end):
    """Add an interval to a sorted list of disjoint intervals, joining those it touches"""
    joined = []
    for a, b in spans:
        if b < start or a > end:
            joined.append((a, b))
        else:
            start, end = min(start, a), max(end, b)
    joined.append((start, end))
    return sorted(joined)


def inside_spans(spans, start, end):
    """Tell whether an interval lies within one of the intervals"""
    return any(a <= start and end <= b for a, b in spans)


def edge_key(left, right, y, back):
    """An edge in cell coordinates, the same from either side"""
    edge = db.Edge(left, y, right, y).transformed(back)
    return tuple(sorted(((edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y))))


# How the width, the run and the space are decided. The layer is merged, so its
# edges are the boundary between metal and no metal, each with the metal on one
# side. Each edge is judged with its outside facing up, turning the layer by a
# quarter turn at a time, so one routine serves all four directions. The width at
# a point of a top edge is the length of metal straight below it, down to the
# first bottom edge. It changes only where a bottom edge below begins or ends,
# so the top edge is cut there and each piece gets one exact width. The wide part
# of an edge is a run of neighbouring pieces whose width exceeds the rule's width,
# and only a wide part longer than the rule's run can hold a run long enough to be
# judged. Each rule's run is at least its width, so such a part lies on metal that
# exceeds the width in both directions, and the end of a long narrow line, whose
# width measured this way is the line's length, is never judged.
#
# Every bottom edge above a wide part faces it across the gap, whether it belongs
# to another polygon or to the same one (a notch). The run is the overlap of the
# wide part and the facing edge along x, and the space is their distance in y.
# A pair is judged when the run exceeds the rule's run, and breaks the rule when
# the space is below the rule's space. A facing edge that nearer metal hides from
# the wide part along its whole overlap is not across the gap and is skipped, but
# one that is hidden along part of it is judged over its whole overlap, which can
# only make the check stricter. All numbers are integers on the 1 nm grid, so the
# strict limits are exact.
def judge(region, rule):
    """Return the wide-line edge count and the judged pairs of one rule"""
    count = 0
    pairs = {}
    for turn in TURNS:
        turned = region.transformed(db.Trans(turn))
        back = db.Trans(turn).inverted()
        tops, bottoms = sides(turned)
        for top in tops:
            y = top[2]
            for part in wide_parts(widths(top, bottoms), rule.width):
                left, right = part[0][0], part[-1][1]
                if right - left <= rule.run:
                    continue
                count += 1

                # Measure each edge that faces the wide part, nearest first
                ahead = sorted((level, a, b) for a, b, level in bottoms if level > y and a < right and b > left)
                nearer = []
                for level, a, b in ahead:
                    start, end = max(left, a), min(right, b)
                    hidden = inside_spans(nearer, start, end)
                    nearer = add_span(nearer, start, end)
                    if hidden or end - start <= rule.run:
                        continue
                    width = min(piece[2] for piece in part if piece[0] < end and piece[1] > start)
                    gap = db.Box(start, y, end, level).transformed(back)
                    pair = Pair(level - y, width, end - start, gap)

                    # Keep one pair per two edges, the longer run when both are wide
                    key = frozenset((edge_key(*top, back), edge_key(a, b, level, back)))
                    if key not in pairs or pair.run > pairs[key].run:
                        pairs[key] = pair
    return count, list(pairs.values())


def check_cell(path, cell_name):
    """Return the findings and the reasons for failure of one cell"""
    layout, cell = load_cell(path, cell_name)
    if abs(layout.dbu - GRID) > 1e-12:
        raise CheckError(f"database unit of {path} is {layout.dbu:g} um, and this check measures on the 1 nm grid")
    findings = []
    reasons = []
    absent = []

    for name, number, rules in LAYERS:
        region = metal_region(layout, cell, number)
        if region.is_empty():
            absent.append(name)
            continue
        refuse_slanted(region, name)
        findings.append(f"{name} {number}/{DRAWING}: {counted(region.count(), 'polygon')}")

        # Judge each rule of the layer
        for names in rules:
            rule = WideRule(*names)
            count, pairs = judge(region, rule)
            line = (f"{name} {rule.name} ({rule.describe()}): {counted(count, 'wide-line edge')} judged, "
                    f"{counted(len(pairs), 'facing edge')} over a run above {rule.run / 1000:g} um")
            if pairs:
                least = min(pairs, key=Pair.order)
                line += (f", least space {least.space / 1000:.3f} um (width {least.width / 1000:.3f} um, "
                         f"run {least.run / 1000:.3f} um) at {least.where()}")
            findings.append(line)

            # List every pair closer than the rule
            for pair in sorted(pairs, key=Pair.order):
                if pair.space >= rule.space:
                    continue
                findings.append(f"violation: {name} {rule.name}: space {pair.space / 1000:.3f} um, below "
                                f"{rule.space / 1000:g} um, beside a line {pair.width / 1000:.3f} um wide over "
                                f"a run of {pair.run / 1000:.3f} um, {pair.where()}")
                reasons.append(f"{name} {rule.name} space {pair.space / 1000:.3f} um at {pair.where()}")

    if len(absent) == len(LAYERS):
        raise CheckError(f"no metal on {', '.join(name for name, _, _ in LAYERS)} "
                         f"(datatype {DRAWING}), so there is nothing to judge")
    if absent:
        findings.append(f"absent: {', '.join(absent)}")
    return findings, reasons


def unique(names):
    """Keep the first of each name, in order"""
    return list(dict.fromkeys(names))


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Check the space beside wide metal lines (M1.e, M1.f, Mn.e, Mn.f, TM2.bR)")
    parser.add_argument("--gds-dir", required=True, help="folder that holds CELL.gds for each cell")
    parser.add_argument("cells", nargs="*", metavar="CELL", help="cells to check")
    args = parser.parse_args(argv)

    # Refuse to pass with nothing checked
    names = unique(args.cells)
    if not names:
        print("widemetal: FAIL: no cell to check")
        return 1

    status = 0
    for name in names:
        path = os.path.join(args.gds_dir, f"{name}.gds")
        print(f"{name}: checking {path}", flush=True)

        # Report every error as a failure
        try:
            findings, reasons = check_cell(path, name)
        except CheckError as error:
            print(f"{name}: FAIL: {error}")
            status = 1
            continue
        except Exception as error:
            print(f"{name}: FAIL: check crashed: {type(error).__name__}: {error}")
            status = 1
            continue
        for line in findings:
            print(f"  {line}")
        if reasons:
            print(f"{name}: FAIL: {counted(len(reasons), 'violation')}: {'; '.join(reasons)}")
            status = 1
        else:
            print(f"{name}: PASS")
    return status


if __name__ == "__main__":
    sys.exit(main())
