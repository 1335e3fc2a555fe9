"""Layout cell with Magic Tcl and SPICE writers"""

import re
from dataclasses import dataclass, field

from minrect.rules import RuleError, rule, cite, snap_check


# Magic layer names of the ihp-sg13g2 technology that the generators paint
LAYERS = {
    "nwell", "dnwell", "pwell",
    "ndiff", "pdiff", "nfet", "pfet", "ndc", "pdc",
    "ptap", "ntap", "ptapc", "ntapc",
    "poly", "pc",
    "m1", "m2", "m3", "m4", "m5", "m6",
    "via1", "via2", "via3", "via4", "via5",
    "mimcap", "mimcc",
}

# Layers that can carry a port label
METALS = ("m1", "m2", "m3", "m4", "m5", "m6")

# Names that Magic and SPICE both take as they are
NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")


def check_name(name, what):
    """Refuse a cell, port, net or instance name that is not a letter, then letters, digits and underscores"""
    if not isinstance(name, str) or not NAME.fullmatch(name):
        raise RuleError(f"{what} {name!r} is refused: a name must be a letter, then letters, digits "
                        "and underscores, so that Magic and SPICE take it as it is")


@dataclass(frozen=True)
class Rect:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    def moved(self, dx, dy):
        return Rect(self.layer, self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)


@dataclass(frozen=True)
class Port:
    name: str
    rect: Rect


@dataclass(frozen=True)
class Device:
    """A kit device line of the LVS netlist"""
    name: str
    model: str
    terminals: tuple
    params: tuple


@dataclass(frozen=True)
class Instance:
    cell: "Cell"
    name: str
    x: int
    y: int
    nets: tuple


@dataclass
class Cell:
    name: str
    shapes: list = field(default_factory=list)
    ports: list = field(default_factory=list)
    devices: list = field(default_factory=list)
    instances: list = field(default_factory=list)
    nets: dict = field(default_factory=dict)

    def __post_init__(self):
        check_name(self.name, "cell name")

    # Painting

    def paint(self, layer, x0, y0, x1, y1):
        """Add one rectangle in nanometres"""
        if layer not in LAYERS:
            raise RuleError(f"unknown layer {layer!r} in cell {self.name}: not a Magic layer that minrect paints")
        for value, what in ((x0, "x0"), (y0, "y0"), (x1, "x1"), (y1, "y1")):
            if not isinstance(value, int):
                raise RuleError(f"{what} of a {layer} rectangle in cell {self.name} is {value!r}, not integer nanometres")
            snap_check(value, f"{what} of a {layer} rectangle in cell {self.name}")
        if x1 <= x0 or y1 <= y0:
            raise RuleError(f"empty {layer} rectangle ({x0}, {y0}, {x1}, {y1}) in cell {self.name}")
        shape = Rect(layer, x0, y0, x1, y1)
        self.shapes.append(shape)
        return shape

    def port(self, name, layer, x0, y0, x1, y1):
        """Label a metal rectangle as a port, in the order of the call"""
        check_name(name, f"port name in cell {self.name}:")
        if layer not in METALS:
            raise RuleError(f"port {name} of cell {self.name} is on {layer!r}: ports are labelled on metal")
        if any(existing.name == name for existing in self.ports):
            raise RuleError(f"port {name} of cell {self.name} is labelled twice")
        shape = self.paint(layer, x0, y0, x1, y1)
        self.ports.append(Port(name, shape))
        return shape

    def device(self, model, terminals, prefix="M", **params):
        """Add a kit device to the LVS netlist, named by its prefix and its place"""
        for net in terminals:
            check_name(net, f"net name of a {model} in cell {self.name}:")
        name = f"{prefix}{len(self.devices) + 1}"
        self.devices.append(Device(name, model, tuple(terminals), tuple(params.items())))

    def place(self, child, name, x, y, nets):
        """Place a child cell, its ports joined to the given parent nets"""
        check_name(name, f"instance name in cell {self.name}:")
        for net in nets:
            check_name(net, f"net name of instance {name} in cell {self.name}:")
        snap_check(x, f"x of instance {name} in cell {self.name}")
        snap_check(y, f"y of instance {name} in cell {self.name}")
        if len(nets) != len(child.ports):
            raise RuleError(f"instance {name} of {child.name} needs {len(child.ports)} nets, got {len(nets)}")
        self.instances.append(Instance(child, name, x, y, tuple(nets)))

    # Geometry

    def bbox(self):
        boxes = [(s.x0, s.y0, s.x1, s.y1) for s in self.shapes]
        for inst in self.instances:
            cx0, cy0, cx1, cy1 = inst.cell.bbox()
            boxes.append((cx0 + inst.x, cy0 + inst.y, cx1 + inst.x, cy1 + inst.y))
        if not boxes:
            raise RuleError(f"cell {self.name} is empty")
        return (min(b[0] for b in boxes), min(b[1] for b in boxes),
                max(b[2] for b in boxes), max(b[3] for b in boxes))

    def children(self):
        """Every child cell once, deepest first"""
        seen = []
        for inst in self.instances:
            for sub in inst.cell.children() + [inst.cell]:
                if sub.name not in [c.name for c in seen]:
                    seen.append(sub)
        return seen

    # Writers

    def to_tcl(self):
        """Magic Tcl that paints this cell and its children, and saves each"""
        lines = []
        for child in self.children():
            lines += child._tcl_body()
        lines += self._tcl_body()
        return "\n".join(lines) + "\n"

    def _tcl_body(self):
        lines = [f"# cell {self.name}", f"load {self.name} -silent"]
        for inst in self.instances:
            lines.append(f"box {_um(inst.x)}um {_um(inst.y)}um {_um(inst.x)}um {_um(inst.y)}um")
            lines.append(f"getcell {inst.cell.name} child 0 0")
            lines.append(f"identify {inst.name}")
        for shape in self.shapes:
            lines.append(f"box {_um(shape.x0)}um {_um(shape.y0)}um {_um(shape.x1)}um {_um(shape.y1)}um")
            lines.append(f"paint {shape.layer}")
        for index, port in enumerate(self.ports, start=1):
            shape = port.rect
            lines.append(f"box {_um(shape.x0)}um {_um(shape.y0)}um {_um(shape.x1)}um {_um(shape.y1)}um")
            lines.append(f"label {port.name} c {shape.layer}")
            lines.append(f"port make {index}")
        lines.append(f"save {self.name}")
        return lines

    def to_spice(self):
        """SPICE subcircuits that LVS compares the layout against"""
        blocks = [child._spice_body() for child in self.children()]
        blocks.append(self._spice_body())
        return "\n".join(blocks)

    def _spice_body(self):
        lines = [f".subckt {self.name} " + " ".join(p.name for p in self.ports)]
        for dev in self.devices:
            params = " ".join(f"{key}={value}" for key, value in dev.params)
            lines.append(f"X{dev.name} " + " ".join(dev.terminals) + f" {dev.model} {params}")
        for inst in self.instances:
            lines.append(f"X{inst.name} " + " ".join(inst.nets) + f" {inst.cell.name}")
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"


def _um(value_nm):
    """Nanometres as a micrometre string"""
    return f"{value_nm / 1000:.3f}"


def need(value_nm, name, what):
    """Refuse a size below the named rule"""
    if value_nm < rule(name):
        raise RuleError(f"{what} = {value_nm / 1000:g} um is below {cite(name)}")
