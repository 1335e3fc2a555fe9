"""Via stacks and straps"""

from minrect.cell import Cell, need
from minrect.rules import RuleError, rule, area_rule, cite, check_kit, to_nm


# Metal stack from Metal1 to TopMetal1 as Magic names it
STACK = ("m1", "m2", "m3", "m4", "m5", "m6")
METAL_NAMES = {"m1": "Metal1", "m2": "Metal2", "m3": "Metal3", "m4": "Metal4",
               "m5": "Metal5", "m6": "TopMetal1"}
VIA_BETWEEN = {("m1", "m2"): "via1", ("m2", "m3"): "via2", ("m3", "m4"): "via3",
               ("m4", "m5"): "via4", ("m5", "m6"): "via5"}

# Magic draws each cut inside its via area with this border (the squares-grid
# border of the kit's ihp-sg13g2-cifout.tech); the cut enclosure that a rule
# asks for is the border plus the metal painted outside
MAGIC_VIA_BORDER = {"via1": 5, "via2": 5, "via3": 5, "via4": 5, "via5": 100}


def min_width(layer):
    """Minimum line width of a metal layer"""
    return {"m1": rule("M1.a"), "m6": rule("TM1.a")}.get(layer, rule("Mn.a"))


def min_width_rule(layer):
    return {"m1": "M1.a", "m6": "TM1.a"}.get(layer, "Mn.a")


def cut_margin(via):
    """Distance from a metal edge to the via area for an endcap on every side"""
    if via == "via5":
        return rule("TV1.d") - MAGIC_VIA_BORDER[via]
    if via == "via1":
        return rule("V1.c1") - MAGIC_VIA_BORDER[via]
    return rule("Vn.c1") - MAGIC_VIA_BORDER[via]


def cut_size(via):
    """Smallest via area that holds one cut"""
    if via == "via5":
        return rule("TV1.a") + 2 * MAGIC_VIA_BORDER[via]
    if via == "via1":
        return rule("V1.a") + 2 * MAGIC_VIA_BORDER[via]
    return rule("Vn.a") + 2 * MAGIC_VIA_BORDER[via]


def stack_size(bottom, top):
    """Smallest side of a stack from bottom to top"""
    layers = _layers(bottom, top)
    side = max(min_width(layer) for layer in layers)
    for lower, upper in zip(layers, layers[1:]):
        via = VIA_BETWEEN[(lower, upper)]
        side = max(side, cut_size(via) + 2 * cut_margin(via))
    return side


def _layers(bottom, top):
    if bottom not in STACK:
        raise RuleError(f"bottom layer {bottom!r} is not one of {', '.join(STACK)}")
    if top not in STACK:
        raise RuleError(f"top layer {top!r} is not one of {', '.join(STACK)}")
    low, high = STACK.index(bottom), STACK.index(top)
    if high <= low:
        raise RuleError(f"top layer {top} must lie above bottom layer {bottom}")
    return STACK[low:high + 1]


def paint_stack(cell, bottom, top, x0, y0, x1, y1):
    """Paint metal on every layer from bottom to top, with vias between"""
    layers = _layers(bottom, top)
    side = stack_size(bottom, top)
    for value, what in ((x1 - x0, "stack length"), (y1 - y0, "stack width")):
        if value < side:
            raise RuleError(f"{what} = {value / 1000:g} um is below the {side / 1000:g} um that "
                            f"one cut from {METAL_NAMES[bottom]} to {METAL_NAMES[top]} needs "
                            f"({', '.join(_stack_rules(layers))})")
    for layer in layers:
        area_name = {"m1": "M1.d", "m6": None}.get(layer, "Mn.d")
        if area_name and (x1 - x0) * (y1 - y0) < area_rule(area_name):
            raise RuleError(f"stack area = {(x1 - x0) * (y1 - y0) / 1e6:g} um2 on {METAL_NAMES[layer]} "
                            f"is below {cite(area_name)}")
        cell.paint(layer, x0, y0, x1, y1)
    for lower, upper in zip(layers, layers[1:]):
        via = VIA_BETWEEN[(lower, upper)]
        margin = cut_margin(via)
        cell.paint(via, x0 + margin, y0 + margin, x1 - margin, y1 - margin)


def paint_via1(cell, cx, cy):
    """One Via1 cut centred at (cx, cy); the caller paints the metal around it"""
    half = cut_size("via1") // 2
    cell.paint("via1", cx - half, cy - half, cx + half, cy + half)


def _stack_rules(layers):
    names = [min_width_rule(layer) for layer in layers]
    for lower, upper in zip(layers, layers[1:]):
        via = VIA_BETWEEN[(lower, upper)]
        names += {"via1": ["V1.a", "V1.c1"], "via5": ["TV1.a", "TV1.d"]}.get(via, ["Vn.a", "Vn.c1"])
    return names


def via(name, bottom, top, width, length, kit="ihp-sg13g2"):
    """Via stack strap cell, sizes in um, one port 'net' on the top metal"""
    check_kit(kit)
    width_nm = to_nm(width, "width")
    length_nm = to_nm(length, "length")
    layers = _layers(bottom, top)
    for layer in layers:
        need(width_nm, min_width_rule(layer), f"width on {METAL_NAMES[layer]}")
    cell = Cell(name)
    paint_stack(cell, bottom, top, 0, 0, length_nm, width_nm)
    cell.port("net", top, 0, 0, length_nm, width_nm)
    return cell
