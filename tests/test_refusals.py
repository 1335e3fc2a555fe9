"""Refusal of garbled sizes and names"""

import math
import subprocess

import pytest

from conftest import refused
from minrect.build import write_cell
from minrect.cell import Cell
from minrect.primitives import mos, pair, via, ring, nmos_iso, mim, chain


# Each primitive with good arguments and the name that each size parameter goes by
PRIMITIVES = {
    "mos": (mos, dict(kind="n", w=1.0, l=0.13, fingers=2),
            {"w": "W per finger", "l": "L", "fingers": "fingers"}),
    "pair": (pair, dict(kind="n", w=1.0, l=0.13, fingers=2),
             {"w": "W per finger", "l": "L", "fingers": "fingers per device"}),
    "via": (via, dict(bottom="m1", top="m2", width=0.3, length=1.0),
            {"width": "width", "length": "length"}),
    "ring": (ring, dict(kind="ptap", w=1.0, h=1.0, pitch=0.34),
             {"w": "inner width", "h": "inner height", "pitch": "contact pitch"}),
    "nmos_iso": (nmos_iso, dict(w=0.5, l=0.13, fingers=1, pitch=0.34),
                 {"w": "W per finger", "l": "L", "fingers": "fingers", "pitch": "contact pitch"}),
    "mim": (mim, dict(w=3.0, l=3.0, rows=1, columns=1),
            {"w": "unit width", "l": "unit length", "rows": "rows", "columns": "columns"}),
    "chain": (chain, dict(kind="n", w=0.5, l=0.13, count=2, taps=[1]),
              {"w": "W per finger", "l": "L", "count": "count"}),
}

# Inputs that are no finite number, as the caller would write them
GARBLED = {"nan": math.nan, "inf": math.inf, "minus_inf": -math.inf, "none": None, "string": "1.0", "bool": True}

# Optional parameters whose None means the default
DEFAULTS = {"pitch"}

CASES = [(primitive, parameter, label)
         for primitive, (_, _, names) in PRIMITIVES.items()
         for parameter in names
         for label, value in GARBLED.items()
         if not (value is None and parameter in DEFAULTS)]


def call(primitive, name="a", **changes):
    generator, arguments, _ = PRIMITIVES[primitive]
    arguments = dict(arguments, **changes)
    return generator(name, **arguments)


@pytest.mark.parametrize("primitive", list(PRIMITIVES))
def test_good_arguments_build(primitive):
    cell = call(primitive)
    print(f"{primitive}: {len(cell.shapes)} shapes")


@pytest.mark.parametrize("primitive, parameter, label", CASES)
def test_garbled_size_refused(primitive, parameter, label):
    value = GARBLED[label]
    words = PRIMITIVES[primitive][2][parameter]
    message = refused(lambda: call(primitive, **{parameter: value}), *words.split())
    assert words in message


# The rows of the table, with what each prints now

def test_nan_width_refused():
    message = refused(lambda: mos("a", "n", w=float("nan"), l=0.13, fingers=2))
    assert message == "W per finger = nan is not a finite number of um"


def test_inf_width_refused():
    message = refused(lambda: mos("a", "n", w=float("inf"), l=0.13, fingers=2))
    assert message == "W per finger = inf is not a finite number of um"


def test_none_width_refused():
    message = refused(lambda: mos("a", "n", w=None, l=0.13, fingers=2))
    assert message == "W per finger = None is not a finite number of um"


def test_garbled_cell_name_refused():
    message = refused(lambda: mos("a b;rm", "n", w=1, l=0.13, fingers=2))
    assert message.startswith("cell name 'a b;rm' is refused")


# Names

BAD_NAMES = ["a b;rm", "1a", "", "_a", "a-b", "a.b", "a\n", "a\u00e9", None, 5]


@pytest.mark.parametrize("primitive", list(PRIMITIVES))
@pytest.mark.parametrize("name", BAD_NAMES, ids=repr)
def test_bad_cell_name_refused(primitive, name):
    refused(lambda: call(primitive, name=name), "cell", "name")


@pytest.mark.parametrize("name", BAD_NAMES, ids=repr)
def test_bad_port_name_refused(name):
    cell = Cell("a")
    refused(lambda: cell.port(name, "m1", 0, 0, 200, 200), "port", "name")
    assert not cell.shapes and not cell.ports


@pytest.mark.parametrize("name", BAD_NAMES, ids=repr)
def test_bad_net_name_refused(name):
    cell = Cell("a")
    refused(lambda: cell.device("sg13_lv_nmos", ("d", name, "s", "b"), w="1u", l="0.13u"), "net", "name")
    child = mos("child", "n", w=1.0, l=0.13, fingers=2)
    refused(lambda: cell.place(child, "x1", 0, 0, ("d", "g", name, "b")), "net", "name")
    refused(lambda: cell.place(child, name, 0, 0, ("d", "g", "s", "b")), "instance", "name")
    assert not cell.devices and not cell.instances


@pytest.mark.parametrize("primitive", list(PRIMITIVES))
def test_name_just_inside_builds(tmp_path, primitive):
    cell = call(primitive, name="a_1")
    write_cell(cell, tmp_path, tmp_path)
    print((tmp_path / "a_1.spice").read_text())
    assert (tmp_path / "a_1.tcl").read_text().count("load a_1 -silent") == 1


def test_name_just_inside_paints_in_magic(tmp_path):
    import os
    rcfile = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "magic", "ihp-sg13g2.magicrc")
    write_cell(mos("a_1", "n", w=1.0, l=0.13, fingers=2), tmp_path, tmp_path)
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile, "a_1.tcl"], cwd=tmp_path,
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    print(result.stdout[-1500:])
    assert (tmp_path / "a_1.mag").is_file()


# The examples in the README's table of primitives

README_EXAMPLES = [
    lambda: mos("a", "n", w=float("nan"), l=0.13, fingers=2),
    lambda: pair("a", "n", w=1.0, l=0.13, fingers=3),
    lambda: via("a", "m1", "m2", width=None, length=1.0),
    lambda: ring("a", "ptap", w=1.0, h=float("inf"), pitch=0.34),
    lambda: nmos_iso("a b;rm", w=0.5, l=0.13, fingers=1),
    lambda: mim("a", w=80.0, l=80.0, rows=1, columns=1),
    lambda: chain("a", "n", w=0.5, l=0.13, count=True, taps=[]),
]


@pytest.mark.parametrize("example", range(len(README_EXAMPLES)))
def test_readme_example_is_what_the_library_prints(example):
    from conftest import ROOT
    message = refused(README_EXAMPLES[example])
    assert f"`{message}`" in (ROOT / "README.md").read_text(), f"README does not show: {message}"
