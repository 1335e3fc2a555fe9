"""cap_cmim unit array"""

from minrect.cell import Cell, need
from minrect.rules import RuleError, rule, area_rule, cite, check_kit, check_whole, to_nm


# Magic cuts the MIM contact into Vmim squares with this border, cut size and
# space (the MIMCC squares-grid of the kit's ihp-sg13g2-cifout.tech)
MAGIC_MIM_CUTS = {"border": 360, "size": 420, "space": 840}


def contact_inset():
    """MIM contact inside its unit, so that the cuts keep MIM.d from the unit edge"""
    return max(0, rule("MIM.d") - MAGIC_MIM_CUTS["border"])


def unit_pitch(size):
    """Unit side plus the MIM space to the next unit"""
    return size + rule("MIM.b")


def grid_up(value):
    grid = rule("grid")
    return -(-value // grid) * grid


def mim(name, w, l, rows, columns, kit="ihp-sg13g2"):
    """Array of rows by columns cap_cmim units of w by l um, with ports top and bottom

    Every unit is its own MIM device. The bottom plates share one Metal5
    plate and the top plates one TopMetal1 plate over the whole array.
    """
    check_kit(kit)
    width = to_nm(w, "unit width")
    length = to_nm(l, "unit length")
    check_whole(rows, "rows")
    check_whole(columns, "columns")

    # Refuse a unit that the MIM rules or Magic's contact cuts cannot draw
    need(width, "MIM.a", "unit width")
    need(length, "MIM.a", "unit length")
    if width * length < area_rule("MIM.f"):
        raise RuleError(f"unit width times length = {width * length / 1e6:g} um2 is below {cite('MIM.f')}")
    if width * length > area_rule("MIM.g"):
        raise RuleError(f"unit width times length = {width * length / 1e6:g} um2 is above {cite('MIM.g')}")

    cell = Cell(name)
    array_x = columns * width + (columns - 1) * rule("MIM.b")
    array_y = rows * length + (rows - 1) * rule("MIM.b")

    # Bottom plate around the whole array
    enclosure = rule("MIM.c")
    cell.paint("m5", -enclosure, -enclosure, array_x + enclosure, array_y + enclosure)

    # Units, each a MIM with its contact over the unit
    inset = contact_inset()
    for row in range(rows):
        for column in range(columns):
            x0, y0 = column * unit_pitch(width), row * unit_pitch(length)
            cell.paint("mimcap", x0, y0, x0 + width, y0 + length)
            cell.paint("mimcc", x0 + inset, y0 + inset, x0 + width - inset, y0 + length - inset)
            cell.device("cap_cmim", ("top", "bottom"), prefix="C",
                        w=f"{width / 1000:g}u", l=f"{length / 1000:g}u")

    # Top plate over every unit and the spaces between them, at least TM1.a wide
    grow_x = grid_up(max(0, rule("TM1.a") - array_x) // 2)
    grow_y = grid_up(max(0, rule("TM1.a") - array_y) // 2)
    cell.port("top", "m6", -grow_x, -grow_y, array_x + grow_x, array_y + grow_y)
    cell.port("bottom", "m5", -enclosure, -enclosure, array_x + enclosure, 0)
    return cell
