#!/usr/bin/env python3
"""Random primitive sizes"""

import argparse
import math
import os
import random
import shutil
import subprocess
import sys
from pathlib import Path


ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from minrect.build import write_cell  # noqa: E402
from minrect.primitives import mos, pair, via, ring, nmos_iso, chain, mim  # noqa: E402
from minrect.primitives.ring import least_pitch  # noqa: E402
from minrect.primitives.via import stack_size  # noqa: E402
from minrect.rules import RuleError, area_rule, rule  # noqa: E402


DEFAULT_SEED = 20261223
GRID_NM = 5

# Parameter range of each primitive, sizes in um on the 5 nm grid
RANGES = {
    "mos": {
        "kind": ("n", "p"),
        "w": (0.30, 5.00),             # per finger
        "l": (0.13, 2.00),
        "fingers": (1, 12),
        "dummies": (False, True),      # only with an even finger count
    },
    "pair": {
        "kind": ("n", "p"),
        "w": (0.30, 5.00),             # per finger
        "l": (0.13, 2.00),
        "fingers": (2, 12),            # per device, even
        "driven": (False, True),       # cross-connected or driven
        "dummies": (False, True),
    },
    "via": {
        "bottom": ("m1",),
        "top": ("m2", "m3", "m4", "m5", "m6"),
        "width": ("least", 3.00),          # least: via.stack_size of the stack
        "length": ("least", 10.00),
    },
    "ring": {
        "w": ("least", 20.00),             # clear opening; least: OPENING_RULE of the kind
        "h": ("least", 20.00),
        "pitch": ("least", 2.00),          # least: ring.least_pitch, from Cnt.a and Cnt.b
    },
    "nmos_iso": {
        "w": (0.30, 5.00),             # per finger
        "l": (0.13, 2.00),
        "fingers": (1, 12),
        "dummies": (False, True),      # only with an even finger count
        "pitch": ("least", 2.00),
    },
    "chain": {
        "kind": ("n", "p"),
        "w": (0.30, 5.00),
        "l": (0.13, 6.00),
        "count": (1, 8),
        "taps": "each node from 1 to count - 1, with odds of one half",
        "body": ("shared", "source"),  # source for PMOS only
        "pitch": ("least", 2.00),      # shared body only
    },
    "mim": {
        "w": ("least", 30.00),         # unit; least: MIM.a, with the area of MIM.f
        "l": ("least", 30.00),
        "rows": (1, 3),
        "columns": (1, 3),
    },
}

# Rule that sets the least clear opening of each kind of ring
OPENING_RULE = {"ptap": "Act.b", "nwell": "NBL.b"}

RANDOM = ROOT / "build" / "random"
MAGICRC = os.environ.get(
    "MAGICRC", "$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc")


def draw_size(rng, low, high):
    """Size in um drawn on the grid between low and high"""
    steps = rng.randint(round(low * 1000) // GRID_NM, round(high * 1000) // GRID_NM)
    return steps * GRID_NM / 1000


def draw_mos(rng, kind):
    span = RANGES["mos"]
    w = draw_size(rng, *span["w"])
    l = draw_size(rng, *span["l"])
    fingers = rng.randint(*span["fingers"])

    # Draw the dummy flag every time, so that later draws do not shift
    dummies = rng.choice(span["dummies"]) and fingers % 2 == 0
    return {"kind": kind, "w": w, "l": l, "fingers": fingers, "dummies": dummies}


def draw_pair(rng, kind):
    span = RANGES["pair"]
    w = draw_size(rng, *span["w"])
    l = draw_size(rng, *span["l"])
    fingers = 2 * rng.randint(span["fingers"][0] // 2, span["fingers"][1] // 2)
    driven = rng.choice(span["driven"])
    dummies = rng.choice(span["dummies"])
    return {"kind": kind, "w": w, "l": l, "fingers": fingers, "driven": driven,
            "dummies": dummies}


def draw_via(rng):
    span = RANGES["via"]
    bottom = rng.choice(span["bottom"])
    top = rng.choice(span["top"])
    least = stack_size(bottom, top) / 1000
    width = draw_size(rng, least, span["width"][1])
    length = draw_size(rng, least, span["length"][1])
    return {"bottom": bottom, "top": top, "width": width, "length": length}


def draw_ring(rng, kind):
    span = RANGES["ring"]
    least = rule(OPENING_RULE[kind]) / 1000
    w = draw_size(rng, least, span["w"][1])

    # Keep the opening at the Activ enclosed area of Act.e
    enclosed = area_rule("Act.e") / 1e6
    h = draw_size(rng, max(least, math.ceil(enclosed / w * 1000 / GRID_NM) * GRID_NM / 1000), span["h"][1])
    pitch = draw_size(rng, least_pitch() / 1000, span["pitch"][1])
    return {"kind": kind, "w": w, "h": h, "pitch": pitch}


def draw_nmos_iso(rng):
    span = RANGES["nmos_iso"]
    w = draw_size(rng, *span["w"])
    l = draw_size(rng, *span["l"])
    fingers = rng.randint(*span["fingers"])
    dummies = rng.choice(span["dummies"]) and fingers % 2 == 0
    pitch = draw_size(rng, least_pitch() / 1000, span["pitch"][1])
    return {"w": w, "l": l, "fingers": fingers, "dummies": dummies, "pitch": pitch}


def draw_chain(rng, kind):
    span = RANGES["chain"]
    w = draw_size(rng, *span["w"])
    l = draw_size(rng, *span["l"])
    count = rng.randint(*span["count"])
    taps = [node for node in range(1, count) if rng.random() < 0.5]

    # Draw body and pitch every time, so that later draws do not shift
    body = rng.choice(span["body"]) if kind == "p" else "shared"
    pitch = draw_size(rng, least_pitch() / 1000, span["pitch"][1])
    return {"kind": kind, "w": w, "l": l, "count": count, "taps": taps, "body": body,
            "pitch": pitch if body == "shared" else None}


def draw_mim(rng):
    span = RANGES["mim"]
    least = rule("MIM.a") / 1000
    w = draw_size(rng, least, span["w"][1])

    # Keep the unit at the MIM area of MIM.f
    area = area_rule("MIM.f") / 1e6
    l = draw_size(rng, max(least, math.ceil(area / w * 1000 / GRID_NM) * GRID_NM / 1000), span["l"][1])
    return {"w": w, "l": l, "rows": rng.randint(*span["rows"]), "columns": rng.randint(*span["columns"])}


def draw_all(rng):
    """One size of each primitive, in a fixed order

    New primitives are drawn after the old ones, so that a seed keeps
    drawing the same sizes for the primitives it drew before.
    """
    return [
        ("random_mos_n", "mos", draw_mos(rng, "n")),
        ("random_mos_p", "mos", draw_mos(rng, "p")),
        ("random_pair_n", "pair", draw_pair(rng, "n")),
        ("random_pair_p", "pair", draw_pair(rng, "p")),
        ("random_via", "via", draw_via(rng)),
        ("random_ring_ptap", "ring", draw_ring(rng, "ptap")),
        ("random_ring_nwell", "ring", draw_ring(rng, "nwell")),
        ("random_nmos_iso", "nmos_iso", draw_nmos_iso(rng)),
        ("random_chain_n", "chain", draw_chain(rng, "n")),
        ("random_chain_p", "chain", draw_chain(rng, "p")),
        ("random_mim", "mim", draw_mim(rng)),
    ]


def build_cell(name, primitive, size):
    if primitive == "mos":
        return mos(name, size["kind"], w=size["w"], l=size["l"], fingers=size["fingers"],
                   dummies=size["dummies"])
    if primitive == "pair":
        return pair(name, size["kind"], w=size["w"], l=size["l"], fingers=size["fingers"],
                    driven=size["driven"], dummies=size["dummies"])
    if primitive == "ring":
        return ring(name, size["kind"], w=size["w"], h=size["h"], pitch=size["pitch"])
    if primitive == "nmos_iso":
        return nmos_iso(name, w=size["w"], l=size["l"], fingers=size["fingers"],
                        dummies=size["dummies"], pitch=size["pitch"])
    if primitive == "chain":
        return chain(name, size["kind"], w=size["w"], l=size["l"], count=size["count"],
                     taps=size["taps"], body=size["body"], pitch=size["pitch"])
    if primitive == "mim":
        return mim(name, w=size["w"], l=size["l"], rows=size["rows"], columns=size["columns"])
    return via(name, size["bottom"], size["top"], width=size["width"], length=size["length"])


def describe(size):
    return " ".join(f"{key}={value}" for key, value in size.items())


def run_magic(name, mag_dir):
    """Paint one cell in a fresh Magic, as the Makefile does"""
    mag = mag_dir / f"{name}.mag"
    mag.unlink(missing_ok=True)
    rcfile = os.path.expandvars(MAGICRC)
    with open(mag_dir / f"{name}.log", "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile, f"../tcl/{name}.tcl"],
                       cwd=mag_dir, stdout=log, stderr=subprocess.STDOUT,
                       stdin=subprocess.DEVNULL, check=False)
    if not mag.is_file():
        raise SystemExit(f"random_sizes: magic wrote no {mag.relative_to(ROOT)}, "
                         f"see {mag_dir.relative_to(ROOT)}/{name}.log")


def write_config(path, config_name, names, seed):
    cells = ", ".join(f'"{name}"' for name in names)
    path.write_text(
        f"# Random primitive sizes, seed {seed}\n"
        'include = "signoff/primitives.limits.toml"\n'
        f'name = "{config_name}"\n'
        "\n"
        "[library]\n"
        f"cells = [{cells}]\n"
        'layout = "build/random/mag/{cell}.mag"\n'
        'schematic = "build/random/netlist/{cell}.spice"\n'
        'parasitics = "c"\n')


def run(command, cwd=ROOT):
    """Run one command, echoing its output; return its exit code"""
    print("random_sizes: " + " ".join(command), flush=True)
    return subprocess.run(command, cwd=cwd, check=False).returncode


def write_gds(name, mag_dir):
    """Write the GDS of one saved layout in a fresh Magic"""
    script = mag_dir / f"{name}_gds.tcl"
    script.write_text(f"load {name}\ngds write {name}.gds\nquit -noprompt\n")
    rcfile = os.path.expandvars(MAGICRC)
    with open(mag_dir / f"{name}_gds.log", "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile, script.name],
                       cwd=mag_dir, stdout=log, stderr=subprocess.STDOUT,
                       stdin=subprocess.DEVNULL, check=False)
    return mag_dir / f"{name}.gds"


def ring_check_command(cells, draws, gds_dir):
    """Ring check of every built cell, plain cells first"""
    primitive_of = {name: primitive for name, primitive, _ in draws}
    names = [cell.name for cell in cells]
    roles = {"--pairs": "pair", "--wells": "nmos_iso", "--rings": "ring"}
    plain = [name for name in names if primitive_of[name] not in roles.values()]
    command = [sys.executable, "-m", "minrect.checks.rings", "--gds-dir", str(gds_dir), *plain]

    # Give each option only when it has cells, because it takes one or more
    for option, primitive in roles.items():
        chosen = [name for name in names if primitive_of[name] == primitive]
        if chosen:
            command += [option, *chosen]
    return command


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw one random size of each primitive "
                                     "and run drc, lvs and the own checks on it")
    parser.add_argument("--seed", type=int, default=DEFAULT_SEED,
                        help=f"seed of the draw (default {DEFAULT_SEED})")
    args = parser.parse_args(argv)

    # Draw the sizes
    print(f"random_sizes: seed {args.seed}", flush=True)
    rng = random.Random(args.seed)
    draws = draw_all(rng)
    for name, _, size in draws:
        print(f"random_sizes: {name}: {describe(size)}", flush=True)

    # Build each cell, counting a refused size as a failure
    cells, refused = [], []
    for name, primitive, size in draws:
        try:
            cells.append(build_cell(name, primitive, size))
        except RuleError as error:
            refused.append(f"{name}: the library refused the drawn size: {error}")
            print(f"random_sizes: {name}: refused: {error}", flush=True)

    # Write scripts and netlists into emptied folders
    tcl_dir, netlist_dir, mag_dir = RANDOM / "tcl", RANDOM / "netlist", RANDOM / "mag"
    for folder in (tcl_dir, netlist_dir, mag_dir):
        shutil.rmtree(folder, ignore_errors=True)
        folder.mkdir(parents=True)
    for cell in cells:
        write_cell(cell, tcl_dir, netlist_dir)
        print(f"random_sizes: wrote {cell.name}", flush=True)

    # Paint each cell in Magic
    for cell in cells:
        run_magic(cell.name, mag_dir)
        print(f"random_sizes: magic saved {cell.name}.mag", flush=True)

    # Run drc on every cell and lvs on those with devices
    failures = list(refused)
    if cells:
        names = [cell.name for cell in cells]
        devices = [cell.name for cell in cells if cell.devices]
        write_config(RANDOM / "random.toml", "random", names, args.seed)
        if run(["signoff", "run", "build/random/random.toml", "--only", "drc"]):
            failures.append("signoff drc did not end SIGNOFF PARTIAL")
        if devices:
            write_config(RANDOM / "random_lvs.toml", "random_lvs", devices, args.seed)
            if run(["signoff", "run", "build/random/random_lvs.toml", "--only", "lvs"]):
                failures.append("signoff lvs did not end SIGNOFF PARTIAL")

    # Write the GDS of every cell for the own checks
    for cell in cells:
        write_gds(cell.name, mag_dir)
        print(f"random_sizes: magic wrote {cell.name}.gds", flush=True)

    # Check the via with the own check that stands in for its lvs
    drawn = {name: size for name, primitive, size in draws if primitive == "via"}
    for cell in cells:
        if cell.name in drawn:
            gds = mag_dir / f"{cell.name}.gds"
            size = drawn[cell.name]
            if run([sys.executable, "-m", "minrect.checks.vias", str(gds), cell.name,
                    size["bottom"], size["top"]]):
                failures.append(f"{cell.name}: the via check failed")

    # Run the ring check on every cell
    if cells:
        if run(ring_check_command(cells, draws, mag_dir)):
            failures.append("the ring check failed")

    # Run the latch-up and wide-metal checks on every cell
    if cells:
        names = [cell.name for cell in cells]
        for module in ("latchup", "widemetal"):
            if run([sys.executable, "-m", f"minrect.checks.{module}", "--gds-dir", str(mag_dir), *names]):
                failures.append(f"the {module} check failed")

    # Report the outcome
    for line in failures:
        print(f"random_sizes: seed {args.seed}: FAIL: {line}")
    if failures:
        return 1
    print(f"random_sizes: seed {args.seed}: drc, lvs, the via check, the ring check "
          "and the latch-up and wide-metal checks passed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
