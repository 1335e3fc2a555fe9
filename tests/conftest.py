"""Shared test helpers"""

import re
import subprocess
import sys
from pathlib import Path

import pytest


ROOT = Path(__file__).resolve().parent.parent

# Import minrect from this tree whatever the working folder
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from minrect.rules import RuleError  # noqa: E402
from minrect.spice import write_spiceinit  # noqa: E402,F401


def parse_spice(text):
    """Subcircuits of a deck as {name: {"ports": [...], "devices": [...]}}"""
    circuits = {}
    current = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            current = {"ports": words[2:], "devices": []}
            circuits[words[1]] = current
        elif words[0] == ".ends":
            current = None
        elif words[0].startswith("X") and current is not None:
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            nodes = [word for word in words[1:] if "=" not in word]
            current["devices"].append({"terminals": nodes[:-1], "model": nodes[-1], "params": params})
    return circuits


def microns(value):
    """SPICE size such as '2u' as a float in um"""
    assert value.endswith("u"), f"size {value!r} is not in um"
    return float(value[:-1])


def refused(call, *words, error=RuleError):
    """Run a call that must fail and check that its message names each word"""
    with pytest.raises(error) as caught:
        call()
    message = str(caught.value)
    print("refused:", message)
    for word in words:
        assert re.search(rf"(?<!\w){re.escape(word)}(?!\w)", message), f"{word!r} not named in: {message}"
    return message


# Own layout checks run as scripts on GDS drawn at test time

class Drawing:
    """A flat test cell in nm, turned as a whole when asked"""

    def __init__(self, name, turn=None, dbu=0.001):
        import klayout.db as db
        self.name = name
        self.turn = db.Trans(db.Trans.R0 if turn is None else turn)
        self.layout = db.Layout()
        self.layout.dbu = dbu
        self.cell = self.layout.create_cell(name)

    def paint(self, number, shape, datatype=0):
        self.cell.shapes(self.layout.layer(number, datatype)).insert(shape.transformed(self.turn))

    def write(self, directory):
        path = directory / f"{self.name}.gds"
        self.layout.write(str(path))
        print(f"wrote {path}")
        return path


def run_module(module, directory, *words):
    """Run a check module with --gds-dir and return its exit code and output"""
    command = [sys.executable, "-m", module, "--gds-dir", str(directory), *words]
    print("running:", " ".join(command[2:]))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)
    print(result.stdout + result.stderr)
    return result.returncode, result.stdout


def verdict(output, cell):
    """The PASS or FAIL line of one cell"""
    lines = [line for line in output.splitlines() if line.startswith(f"{cell}: PASS") or
             line.startswith(f"{cell}: FAIL")]
    assert len(lines) == 1, f"expected one verdict for {cell}, got {lines}"
    return lines[0]


def assert_passes(code, output, cell):
    assert code == 0
    assert verdict(output, cell) == f"{cell}: PASS"


def assert_fails(code, output, cell, *words):
    assert code != 0
    line = verdict(output, cell)
    assert line.startswith(f"{cell}: FAIL: ")
    for word in words:
        assert word in line, f"{word!r} not in: {line}"



def merged_region(cell, layers):
    """Merged rectangles of a generated cell on the given layers, in nm"""
    import klayout.db as db
    region = db.Region()
    for shape in cell.shapes:
        if shape.layer in layers:
            region.insert(db.Box(shape.x0, shape.y0, shape.x1, shape.y1))
    return region.merged()
