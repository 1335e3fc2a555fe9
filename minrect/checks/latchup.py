"""Latch-up tie distance check"""

import argparse
import functools
import math
import sys

import klayout.db as db


from minrect.checks.common import CheckError, judge_cells, layer_region, load_cell
from minrect.checks.rings import ACTIV, CONT, NBULAY, NWELL, PSD
from minrect.checks.vias import shapes_on


# LU.b limit and the grid of the distance search, in um
LIMIT = 20.0
STEP = 0.0001
LIMIT_STEPS = round(LIMIT / STEP)

# Kit rule for the nBuLay under wide NWell (section 4.2), in um
WIDE_NWELL = 3.0
WIDE_NBULAY_GROW = 1.0

# Layers that change what is PWell or N+ Activ, which this check does not derive
UNMODELLED = {(46, 0): "PWell drawing", (46, 21): "PWell:block", (7, 0): "nSD drawing", (7, 21): "nSD:block"}

# Points per side of the sampling grid that starts the distance search
SAMPLES = 8


def turn(origin, a, b):
    """Cross product of origin to a and origin to b"""
    return (a[0] - origin[0]) * (b[1] - origin[1]) - (a[1] - origin[1]) * (b[0] - origin[0])


def convex_hull(points):
    """Convex hull of integer points, counter-clockwise"""
    points = sorted(set(points))
    lower = []
    upper = []
    for point in points:
        while len(lower) >= 2 and turn(lower[-2], lower[-1], point) <= 0:
            lower.pop()
        lower.append(point)
    for point in reversed(points):
        while len(upper) >= 2 and turn(upper[-2], upper[-1], point) <= 0:
            upper.pop()
        upper.append(point)
    return lower[:-1] + upper[:-1]


@functools.lru_cache(maxsize=None)
def lattice_disk(radius):
    """Convex hull of the grid points within a radius of the origin, radius in grid steps"""
    # Use the hull of grid points rather than a regular polygon: it never reaches past the radius, it holds
    # every grid point within it, and it falls short of the circle by less than 1.5 grid steps
    if radius < 1:
        raise CheckError(f"distance search asked for a disk of radius {radius}")

    # Keep the convex chain of the column tops of one octant
    square = radius * radius
    end = min(math.isqrt(square // 2) + 1, radius)
    chain = []
    for x in range(end + 1):
        point = (x, math.isqrt(square - x * x))
        while len(chain) >= 2 and turn(chain[-2], chain[-1], point) >= 0:
            chain.pop()
        chain.append(point)

    # Mirror the chain into all eight octants
    mirrored = {(sign_a * a, sign_b * b) for x, y in chain for a, b in ((x, y), (y, x))
                for sign_a in (1, -1) for sign_b in (1, -1)}
    return db.Polygon([db.Point(x, y) for x, y in convex_hull(mirrored)])


class Ties:
    """The substrate ties of one well, on the search grid"""

    def __init__(self, region):
        self.region = region
        self.edges = [edge for polygon in region.each_merged() for edge in polygon.each_edge()]
        self.grown_by = {}

    def grown(self, radius):
        """The ties grown by the lattice disk of a radius"""
        if radius not in self.grown_by:
            disk = lattice_disk(radius)
            grown = self.region.dup()
            for edge in self.edges:
                grown.insert(disk.minkowski_sum(edge, False))
            self.grown_by[radius] = grown
        return self.grown_by[radius]

    def distance(self, x, y):
        """Distance from a point outside the ties to their nearest edge, in grid steps"""
        nearest = math.inf
        for edge in self.edges:
            x1, y1, x2, y2 = edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y
            dx, dy = x2 - x1, y2 - y1
            along = ((x - x1) * dx + (y - y1) * dy) / (dx * dx + dy * dy)
            along = min(1.0, max(0.0, along))
            nearest = min(nearest, math.hypot(x - x1 - along * dx, y - y1 - along * dy))
        return nearest


def sample_points(area):
    """Vertices of an area and a coarse grid of points inside it"""
    for polygon in area.each_merged():
        yield from ((point.x, point.y) for point in polygon.each_point_hull())
        for hole in range(polygon.holes()):
            yield from ((point.x, point.y) for point in polygon.each_point_hole(hole))
        box = polygon.bbox()
        for i in range(SAMPLES + 1):
            for j in range(SAMPLES + 1):
                point = db.Point(box.left + box.width() * i // SAMPLES, box.bottom + box.height() * j // SAMPLES)
                if polygon.inside(point):
                    yield point.x, point.y


def reach(area, ties):
    """Return the least radius r for which the grown ties cover the area, and the part left uncovered at r - 1"""
    # Start from the largest distance at the sampled points, each a point of the area
    found = max(ties.distance(x, y) for x, y in sample_points(area))
    guess = max(1, math.ceil(found - 1e-6))
    box = area.bbox() + ties.region.bbox()
    bound = math.ceil(math.hypot(box.width(), box.height())) + 2

    # Take radius 0 as the first uncovered one, because the area and the ties share no area
    low, left = 0, area
    if guess > 1:
        rest = area - ties.grown(guess - 1)
        if not rest.is_empty():
            low, left = guess - 1, rest

    # Widen the step upwards until the grown ties cover the area
    high = guess + 2
    step = 4
    while True:
        rest = area - ties.grown(high)
        if rest.is_empty():
            break
        if high >= bound:
            raise CheckError(f"ties grown by {high * STEP:.4f} um still leave N+ Activ uncovered")
        low, left = high, rest
        high = min(bound, high + step)
        step *= 2

    # Bisect down to one grid step
    while high - low > 1:
        middle = (low + high) // 2
        rest = area - ties.grown(middle)
        if rest.is_empty():
            high = middle
        else:
            low, left = middle, rest
    return high, left


def microns(value, digits=4):
    """A length in grid steps as um"""
    return f"{value * STEP:.{digits}f}"


def place(region):
    """Centre of a region's bounding box in um"""
    centre = region.bbox().center()
    return f"({microns(centre.x, 3)}, {microns(centre.y, 3)}) um"


def first_piece(region):
    """The piece of a region with the lowest left, then bottom edge"""
    return db.Region(min(region.each_merged(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom)))


def span(region):
    """Corners of a region's bounding box in um"""
    box = region.bbox()
    corners = (microns(value, 3) for value in (box.left, box.bottom, box.right, box.top))
    return "({}, {}) to ({}, {}) um".format(*corners)


def grid_factor(dbu):
    """Scale from database units to the search grid, which must be a whole number"""
    factor = round(dbu / STEP)
    if factor < 1 or abs(factor * STEP - dbu) > 1e-12:
        raise CheckError(f"database unit {dbu} um is not a whole multiple of the {STEP} um search grid")
    return factor


def wells(nwell, nbulay, frame):
    """Split everything outside NWell into the substrate and the isolated wells, as (name, region)"""
    # Keep parts that touch only at a corner apart
    parts = (db.Region(frame) - nwell).merged(True, 0)

    # Count a part that NWell encloses as a well of its own when nBuLay lies under any of it, the cautious
    # choice, because splitting a well can take ties away from N+ Activ but never adds one
    substrate = db.Region()
    isolated = []
    for polygon in parts.each():
        part = db.Region(polygon)
        if polygon.bbox() == frame or (part & nbulay).is_empty():
            substrate += part
        else:
            isolated.append(part)
    return [("the substrate", substrate.merged())] + [(f"isolated well at {place(part)}", part) for part in isolated]


def missing_tie(well, psd, contacts, p_plus):
    """Say why a well holds no tie"""
    if psd.is_empty():
        return "no pSD in the cell"
    if contacts.is_empty():
        return "no Cont in the cell"
    if (p_plus & well).is_empty():
        return "no P+ Activ there"
    return "its P+ Activ holds no Cont"


def check_cell(path, cell_name):
    """Return the findings and the reasons for failure of one cell"""
    layout, cell = load_cell(path, cell_name)
    for (number, datatype), name in UNMODELLED.items():
        count = shapes_on(layout, cell, number, datatype)
        if count:
            raise CheckError(f"{count} shapes on {name} {number}/{datatype}, which this check does not model")

    # Derive the device layers on the search grid
    scale = db.ICplxTrans(float(grid_factor(layout.dbu)))
    activ, contacts, psd, nwell, nbulay = (layer_region(layout, cell, number).transformed(scale)
                                           for number in (ACTIV, CONT, PSD, NWELL, NBULAY))
    n_plus = activ - psd - nwell
    p_plus = (activ & psd) - nwell
    ties = p_plus.overlapping(contacts)
    untied = p_plus.not_overlapping(contacts)
    findings = []
    reasons = []
    if n_plus.is_empty():
        findings.append("no N+ Activ outside NWell")
        return findings, reasons

    # Add the nBuLay that the kit derives under NWell of 3.0 um or more
    half = round(WIDE_NWELL / 2 / STEP) - 1
    nbulay = nbulay + nwell.sized(-half).sized(half).sized(round(WIDE_NBULAY_GROW / STEP))
    frame = (activ.bbox() + nwell.bbox()).enlarged(round(1.0 / STEP), round(1.0 / STEP))

    # Report P+ Activ that ties nothing
    if not untied.is_empty():
        places = ", ".join(place(db.Region(polygon)) for polygon in untied.each_merged())
        findings.append(f"P+ Activ without Cont, not a tie: {untied.count()} at {places}")

    # Judge each well against its own ties
    worst = None
    for name, well in wells(nwell, nbulay, frame):
        well_n_plus = (n_plus & well).merged()
        if well_n_plus.is_empty():
            continue
        well_ties = (ties & well).merged()
        areas = well_n_plus.count()
        if well_ties.is_empty():
            findings.append(f"{name}: {areas} N+ area{'' if areas == 1 else 's'}, no tie")
            reasons.append(f"N+ Activ at {place(well_n_plus)} in {name} has no tie in it "
                           f"({missing_tie(well, psd, contacts, p_plus)})")
            continue

        # Measure the worst N+ point of the well
        grown = Ties(well_ties)
        radius, left = reach(well_n_plus, grown)
        where = place(first_piece(left))
        count = well_ties.count()
        findings.append(f"{name}: {areas} N+ area{'' if areas == 1 else 's'}, {count} tie{'' if count == 1 else 's'}, "
                        f"worst {microns(radius)} um at {where}")
        if worst is None or radius > worst[0]:
            worst = (radius, where, name)

        # Judge against the limit itself, not the measured worst. Only N+ Activ inside the ties grown by the
        # 20 um lattice disk passes, and that disk lies inside the 20 um circle. A point 5 nm too far has a patch
        # around it that is also too far (a quarter disk of 50 grid steps or more for Manhattan and 45 degree
        # shapes), which the boolean's rounding by half a step cannot close
        beyond = well_n_plus - grown.grown(LIMIT_STEPS)
        if beyond.is_empty() != (radius <= LIMIT_STEPS):
            raise CheckError(f"distance search in {name} disagrees with the {LIMIT:.3f} um test")
        pieces = list(beyond.each_merged())
        for polygon in pieces:
            piece = db.Region(polygon)
            distance, _ = reach(piece, grown)
            findings.append(f"N+ Activ in {name} beyond {LIMIT:.3f} um of a tie: {span(piece)}, "
                            f"{microns(distance)} um from its nearest tie")
        if pieces:
            reasons.append(f"N+ Activ in {name} lies up to {microns(radius)} um from its nearest tie at {where} "
                           f"({len(pieces)} area{'' if len(pieces) == 1 else 's'} beyond the LU.b limit of "
                           f"{LIMIT:.3f} um)")

    if worst is not None:
        radius, where, name = worst
        findings.append(f"worst: {microns(radius)} um at {where} in {name}, limit {LIMIT:.4f} um, "
                        f"margin {microns(LIMIT_STEPS - radius)} um")
    return findings, reasons


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Check that all N+ Activ outside NWell lies within 20 um of a tie in its own well (LU.b)")
    parser.add_argument("--gds-dir", required=True, help="folder that holds CELL.gds for each cell")
    parser.add_argument("cells", nargs="*", metavar="CELL", help="cells to check")
    args = parser.parse_args(argv)

    return judge_cells("latchup", args.gds_dir, args.cells, check_cell)

if __name__ == "__main__":
    sys.exit(main())
