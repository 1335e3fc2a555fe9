"""Wide metal spacing check"""

import argparse
import sys

import klayout.db as db


from minrect.checks.common import DRAWING, CheckError, judge_cells, load_cell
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


class Piece:
    """A part of a top edge with one width below it and one space above it"""

    def __init__(self, start, end, level, width, space):
        self.start = start
        self.end = end
        self.level = level
        self.width = width
        self.space = space


class Run:
    """A stretch beside a wide line with metal across it, in cell coordinates"""

    def __init__(self, pieces, back):
        self.space = max(piece.space for piece in pieces)
        self.nearest = min(piece.space for piece in pieces)
        self.width = min(piece.width for piece in pieces)
        self.run = pieces[-1].end - pieces[0].start
        self.region = db.Region()
        for piece in pieces:
            box = db.Box(piece.start, piece.level, piece.end, piece.level + piece.space)
            self.region.insert(box.transformed(back))
        self.gap = self.region.bbox()

    def where(self):
        box = self.gap
        return (f"gap from ({box.left / 1000:.3f}, {box.bottom / 1000:.3f}) "
                f"to ({box.right / 1000:.3f}, {box.top / 1000:.3f}) um")

    def order(self):
        return self.space, self.gap.left, self.gap.bottom, self.gap.right, self.gap.top

    def covers(self, other):
        """Tell whether this run is as close as the other and holds its whole gap"""
        return (self.space <= other.space and self.gap.contains(other.gap.p1) and self.gap.contains(other.gap.p2)
                and (other.region - self.region).is_empty())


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


def first_cover(left, right, candidates):
    """Give each part of an interval the distance of the first candidate edge over it, nearest first"""
    free = [(left, right)]
    found = []
    for distance, a, b in sorted(candidates):
        remaining = []
        for start, end in free:
            low, high = max(start, a), min(end, b)
            if low >= high:
                remaining.append((start, end))
                continue
            found.append((low, high, distance))
            if start < low:
                remaining.append((start, low))
            if high < end:
                remaining.append((high, end))
        free = remaining
        if not free:
            break
    return sorted(found), free


def value_at(parts, start):
    """Return the value of the part that holds a point, None if none"""
    for low, high, value in parts:
        if low <= start < high:
            return value
    return None


def profile(top, bottoms):
    """Cut a top edge into pieces, each with one width below it and one space above it"""
    left, right, y = top
    below = [(y - level, a, b) for a, b, level in bottoms if level < y and a < right and b > left]
    above = [(level - y, a, b) for a, b, level in bottoms if level > y and a < right and b > left]
    widths, open_below = first_cover(left, right, below)
    if open_below:
        start, end = open_below[0]
        raise CheckError(f"cannot measure the width below the edge from x = {start / 1000:.3f} um "
                         f"to {end / 1000:.3f} um of the turned layer")
    spaces, _ = first_cover(left, right, above)

    # Cut wherever the width or the space changes
    cuts = sorted({left, right} | {x for low, high, _ in widths + spaces for x in (low, high)})
    return [Piece(start, end, y, value_at(widths, start), value_at(spaces, start))
            for start, end in zip(cuts, cuts[1:])]


class View:
    """The layer turned so that one side of its shapes faces up, its top edges cut into pieces"""

    def __init__(self, region, turn):
        turned = region.transformed(db.Trans(turn))
        self.back = db.Trans(turn).inverted()
        tops = []
        bottoms = []
        rises = {}
        for edge in turned.edges():
            if edge.dy() == 0:
                left, right = sorted((edge.p1.x, edge.p2.x))
                if edge.p2.x > edge.p1.x:
                    tops.append((left, right, edge.p1.y))
                else:
                    bottoms.append((left, right, edge.p1.y))
            else:
                rises.setdefault((edge.p1.x, edge.p1.y), []).append((edge.p2.x, edge.p2.y))
        self.pieces = {top: profile(top, bottoms) for top in tops}

        # Link each top edge to the top edge that follows one vertical edge after it
        starts = {(left, y): (left, right, y) for left, right, y in tops}
        self.following = {}
        for top in tops:
            for point in rises.get((top[1], top[2]), []):
                if point in starts:
                    self.following[top] = starts[point]

    def chains(self, step):
        """Return the pieces in chains that follow the outline across each step lower than the limit"""
        following = {top: after for top, after in self.following.items() if abs(after[2] - top[2]) < step}
        found = []
        for head in sorted(set(self.pieces) - set(following.values())):
            pieces = []
            top = head
            while top is not None:
                pieces.extend(self.pieces[top])
                top = following.get(top)
            found.append(pieces)
        return found


def wide_parts(pieces, width):
    """Split a chain into parts of neighbouring pieces wider than the limit"""
    parts = []
    current = []
    for piece in pieces:
        if piece.width > width:
            current.append(piece)
        elif current:
            parts.append(current)
            current = []
    if current:
        parts.append(current)
    return parts


def groups(part, limit):
    """Split a wide part into stretches of neighbouring pieces whose space is at most the limit"""
    found = []
    current = []
    for piece in part:
        if piece.space is not None and piece.space <= limit:
            current.append(piece)
        elif current:
            found.append(current)
            current = []
    if current:
        found.append(current)
    return found


def distinct(runs):
    """Drop each run that a run as close covers, such as the same gap seen from the other side"""
    kept = []
    for run in sorted(runs, key=lambda run: (-run.run,) + run.order()):
        if not any(other.covers(run) for other in kept):
            kept.append(run)
    return kept


# How the width, the run and the space are decided. The layer is merged, so its
# edges are the boundary between metal and no metal, each with the metal on one
# side. Each edge is judged with its outside facing up, turning the layer by a
# quarter turn at a time, so one routine serves all four directions.
#
# The width at a point of a top edge is the length of metal straight below it,
# down to the first bottom edge, and the space is the length of free space
# straight above it, up to the first bottom edge, which is the nearest metal
# across the gap, another shape or a notch of the same polygon. Metal hidden
# behind nearer metal does not count. The top edge is cut wherever a bottom edge
# below or above begins or ends, so each piece has one exact width and space.
#
# The top edges of one outline that follow one another across a vertical edge
# lower than the rule's space (a jog) form a chain, so the pieces of a chain lie
# end to end along x. A higher step is a side of the line and ends the chain.
# Metal above the lower edge right at a step lies higher than the step, or it
# would touch the step and belong to the same outline, so no run closer than the
# rule's space could cross such a step anyway. A wide part is a stretch of
# neighbouring pieces of a chain whose width exceeds the rule's width, and only a
# wide part longer than the rule's run is judged. Each rule's run is at least its
# width and its space at most its width, so the metal under such a part reaches
# deeper than the width below each point of it and spans more than the run along
# it, and the end of a long narrow line, whose width measured this way is the
# line's length, is never judged.
#
# A run is a stretch of neighbouring pieces of a wide part with metal above each
# of them. Its length is its extent along x, however many edges on either side
# of the gap make it up, and its space is the greatest space along it, so the
# metal lies at that space or closer over the whole run. A run breaks only where
# the line stops being wide or where no metal lies within its space. The rule is
# broken where the pieces with a space below the rule's space form a run longer
# than the rule's run, and each such stretch, taken whole, is one violation. For
# the report, the least space is the least space of any run longer than the
# rule's run, found by taking each space along a wide part in turn as the limit.
# A gap between two wide lines is seen from both sides, so a run that an equal
# or longer run as close covers is dropped. All numbers are integers on the 1 nm
# grid, so the strict limits are exact.
def judge(views, rule):
    """Return the wide-line edge count, the runs over the rule's run and the violations of one rule"""
    count = 0
    runs = []
    violations = []
    for view in views:
        back = view.back
        for chain in view.chains(rule.space):
            for part in wide_parts(chain, rule.width):
                if part[-1].end - part[0].start <= rule.run:
                    continue
                count += 1

                # Take each space along the part as the limit of a run
                seen = set()
                for limit in sorted({piece.space for piece in part if piece.space is not None}):
                    for group in groups(part, limit):
                        key = (group[0].start, group[-1].end)
                        if key in seen or group[-1].end - group[0].start <= rule.run:
                            continue
                        seen.add(key)
                        runs.append(Run(group, back))

                # Keep each whole stretch closer than the rule as a violation
                for group in groups(part, rule.space - 1):
                    if group[-1].end - group[0].start > rule.run:
                        violations.append(Run(group, back))
    return count, distinct(runs), distinct(violations)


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
        views = [View(region, turn) for turn in TURNS]
        for names in rules:
            rule = WideRule(*names)
            count, runs, broken = judge(views, rule)
            line = (f"{name} {rule.name} ({rule.describe()}): {counted(count, 'wide-line edge')} judged, "
                    f"{counted(len(runs), 'run')} above {rule.run / 1000:g} um")
            if runs:
                least = min(runs, key=Run.order)
                line += (f", least space {least.space / 1000:.3f} um (width {least.width / 1000:.3f} um, "
                         f"run {least.run / 1000:.3f} um) at {least.where()}")
            findings.append(line)

            # List every stretch closer than the rule
            for run in sorted(broken, key=Run.order):
                nearest = f" (nearest {run.nearest / 1000:.3f} um)" if run.nearest < run.space else ""
                findings.append(f"violation: {name} {rule.name}: space {run.space / 1000:.3f} um, below "
                                f"{rule.space / 1000:g} um, beside a line {run.width / 1000:.3f} um wide over "
                                f"a run of {run.run / 1000:.3f} um{nearest}, {run.where()}")
                reasons.append(f"{name} {rule.name} space {run.space / 1000:.3f} um at {run.where()}")

    if len(absent) == len(LAYERS):
        raise CheckError(f"no metal on {', '.join(name for name, _, _ in LAYERS)} "
                         f"(datatype {DRAWING}), so there is nothing to judge")
    if absent:
        findings.append(f"absent: {', '.join(absent)}")
    return findings, reasons


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Check the space beside wide metal lines (M1.e, M1.f, Mn.e, Mn.f, TM2.bR)")
    parser.add_argument("--gds-dir", required=True, help="folder that holds CELL.gds for each cell")
    parser.add_argument("cells", nargs="*", metavar="CELL", help="cells to check")
    args = parser.parse_args(argv)

    return judge_cells("widemetal", args.gds_dir, args.cells, check_cell,
                       summary=lambda reasons: f"{counted(len(reasons), 'violation')}: {'; '.join(reasons)}")

if __name__ == "__main__":
    sys.exit(main())
