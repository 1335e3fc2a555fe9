#!/usr/bin/env python3
"""Random primitive sizes"""

import argparse
import json
import os
import random
import shutil
import subprocess
import sys
from pathlib import Path


ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from minrect.build import write_cell  # noqa: E402
from minrect.primitives import mos, pair, via  # noqa: E402
from minrect.primitives.via import stack_size  # noqa: E402
from minrect.rules import RuleError  # noqa: E402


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
        "least": {"m2": 0.29, "m3": 0.29, "m4": 0.29, "m5": 0.29, "m6": 1.64},  # via.stack_size
        "width": ("least", 3.00),
        "length": ("least", 10.00),
    },
}

RANDOM = ROOT / "build" / "random"
CONFIG = RANDOM / "random.toml"
REPORT = ROOT / "build" / "signoff" / "random" / "report.json"
MAGICRC = os.environ.get(
    "MAGICRC", "$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc")

# Expect this lvs failure of the via alone, whose schematic holds no device
VIA_LVS_EXPECTED = "the schematic holds no device"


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
    least = span["least"][top]
    width = draw_size(rng, least, span["width"][1])
    length = draw_size(rng, least, span["length"][1])
    return {"bottom": bottom, "top": top, "width": width, "length": length}


def check_table():
    """Refuse a via minimum that disagrees with the library's stack size"""
    span = RANGES["via"]
    for bottom in span["bottom"]:
        for top in span["top"]:
            library = stack_size(bottom, top) / 1000
            if abs(library - span["least"][top]) > 1e-9:
                raise SystemExit(f"random_sizes: table gives {span['least'][top]} um as the "
                                 f"least {bottom}-{top} stack, via.stack_size gives {library:g} um")


def draw_all(rng):
    """One size of each primitive, in a fixed order"""
    return [
        ("random_mos_n", "mos", draw_mos(rng, "n")),
        ("random_mos_p", "mos", draw_mos(rng, "p")),
        ("random_pair_n", "pair", draw_pair(rng, "n")),
        ("random_pair_p", "pair", draw_pair(rng, "p")),
        ("random_via", "via", draw_via(rng)),
    ]


def build_cell(name, primitive, size):
    if primitive == "mos":
        return mos(name, size["kind"], w=size["w"], l=size["l"], fingers=size["fingers"],
                   dummies=size["dummies"])
    if primitive == "pair":
        return pair(name, size["kind"], w=size["w"], l=size["l"], fingers=size["fingers"],
                    driven=size["driven"], dummies=size["dummies"])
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


def write_config(names, seed):
    cells = ", ".join(f'"{name}"' for name in names)
    CONFIG.write_text(
        f"# Random primitive sizes, seed {seed}\n"
        'include = "signoff/primitives.limits.toml"\n'
        'name = "random"\n'
        "\n"
        "[library]\n"
        f"cells = [{cells}]\n"
        'layout = "build/random/mag/{cell}.mag"\n'
        'schematic = "build/random/netlist/{cell}.spice"\n'
        'parasitics = "c"\n')


def run_signoff():
    """Run drc and lvs, echoing signoff's output; return its verdict line"""
    command = ["signoff", "run", str(CONFIG.relative_to(ROOT)), "--only", "drc,lvs"]
    print("random_sizes: " + " ".join(command), flush=True)
    process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True)
    verdict = ""
    for line in process.stdout:
        print(line, end="", flush=True)
        if line.startswith("SIGNOFF "):
            verdict = line.strip()
    process.wait()
    return verdict, process.returncode


def judge(verdict):
    """Split the failed drc and lvs items into expected and unexpected ones"""
    expected, unexpected = [], []
    if not REPORT.is_file():
        return expected, [f"no report at {REPORT.relative_to(ROOT)}"]
    report = json.loads(REPORT.read_text())
    checks = report.get("checks", {})
    for check in ("drc", "lvs"):
        if check not in checks:
            unexpected.append(f"{check}: not in the report")
            continue
        entry = checks[check]
        failed = [item for item in entry.get("items", []) if item.get("status") != "pass"]
        for item in failed:
            line = f"{check}:{item.get('name')}: {item.get('status')}: {item.get('text', '')}"
            if (check == "lvs" and item.get("name") == "random_via"
                    and VIA_LVS_EXPECTED in item.get("text", "")):
                expected.append(line)
            else:
                unexpected.append(line)
        if entry.get("status") != "pass" and not failed:
            unexpected.append(f"{check}: {entry.get('status')} with no failed item")
    for check, entry in checks.items():
        if check not in ("drc", "lvs") and entry.get("status") != "pass":
            unexpected.append(f"{check}: {entry.get('status')}")

    # Accept FAIL only when the expected via lvs failure is all that failed
    words = verdict.split()
    outcome = words[1] if len(words) > 1 else ""
    if outcome == "PARTIAL" and not expected:
        pass
    elif outcome == "FAIL" and expected and not unexpected:
        pass
    else:
        unexpected.append(f"verdict: {verdict or 'no verdict line'}")
    return expected, unexpected


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw one random size of each primitive "
                                     "and run drc and lvs on it")
    parser.add_argument("--seed", type=int, default=DEFAULT_SEED,
                        help=f"seed of the draw (default {DEFAULT_SEED})")
    args = parser.parse_args(argv)
    check_table()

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

    # Run drc and lvs on the cells that were built
    verdict, expected, unexpected = "", [], []
    if cells:
        write_config([cell.name for cell in cells], args.seed)
        print(f"random_sizes: wrote {CONFIG.relative_to(ROOT)}", flush=True)
        verdict, _ = run_signoff()
        expected, unexpected = judge(verdict)
    unexpected = refused + unexpected

    # Report the outcome
    print(f"random_sizes: seed {args.seed}: {verdict or 'no verdict line'}")
    for line in expected:
        print(f"random_sizes: expected: {line}")
    for line in unexpected:
        print(f"random_sizes: FAIL: {line}")
    if unexpected:
        return 1
    if expected:
        print("random_sizes: drc and lvs passed but for the expected via lvs failure")
    else:
        print("random_sizes: drc and lvs passed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
