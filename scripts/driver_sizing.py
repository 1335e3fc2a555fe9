#!/usr/bin/env python3
"""Gate driver sizing and the ideal-tap reference of the block"""

import argparse
import json
import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from minrect import spice  # noqa: E402
from minrect.models.driver import cmim, gate_load, swing_ratio  # noqa: E402
from minrect.post.driver import (charge_time, column, cycle_extremes, operating_point, read_raw,  # noqa: E402
                                 slowest, swing)
from minrect.post.waveform import WaveformError, cycle_means  # noqa: E402


CORNERS = {
    "tt": ("mos_tt", "cap_typ", "typ", 27),
    "ss_cold": ("mos_ss", "cap_bcs", "bcs", -40),
    "ff_hot": ("mos_ff", "cap_bcs", "bcs", 85),
}

# Vos of both drivers of every stage, 0.15 V + 0.5 (Vth - 0.43 V)
VOS = {"tt": 0.15, "ss_cold": 0.20, "ff_hot": 0.10}

FREQUENCY = 915e6
PERIOD = 1 / FREQUENCY
STEP = PERIOD / 40
VRF = 0.40
LOAD_CURRENT = 4e-6
LOAD_CAPACITANCE = 5e-12

# First guess of the settled output when no state file is given
GUESS = {"tt": 1.24, "ss_cold": 1.25, "ff_hot": 1.22}

# At ss_cold the DC point of the block does not converge at ngspice's own 1 uV, and
# ngspice then falls back to its transient operating point, which drops every .ic.
# 100 uV converges at every corner, and at tt and ff_hot the waveforms of the charge
# deck came out the same at both tolerances.
VNTOL = 1e-4

# Largest number of ngspice runs at once, and the cores they may use
JOBS = 4
CORES = "2-7"

STAGES = range(1, 5)
RAILS = ["gnd", "v1", "v2", "v3", "vdc"]
NETLIST = ROOT / "build" / "xschem" / "driven_gate_rectifier.spice"

# Rectifier devices of one stage (W, L in um, fingers)
RECTIFIER_N = (10.0, 0.13, 10)
RECTIFIER_P = (20.0, 0.13, 10)


CLAMPS = ("negative_clamp", "positive_clamp")


class SizingError(Exception):
    """A run that cannot be judged"""


def xy(stage):
    return ("rf_p", "rf_n") if stage == 1 else (f"x{stage}", f"y{stage}")


def outputs(stage):
    """Driver output nets of a stage: NMOS gx, gy, then PMOS gx, gy"""
    return [f"gnx{stage}", f"gny{stage}", f"gpx{stage}", f"gpy{stage}"]


def subcircuits(text):
    """Body lines of each subcircuit of a netlist, and its port line"""
    found = {}
    current = None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = words[1]
            found[current] = {"ports": words[2:], "lines": []}
        elif words and words[0].lower() == ".ends":
            current = None
        elif current is not None and words and not words[0].startswith("*"):
            found[current]["lines"].append(line)
    return found


def replaced(lines, device, width, length):
    """Driver lines with w and l of the pair device (XM or XC, 1 and 2) replaced"""
    changed = []
    for line in lines:
        if re.match(rf"^{device}[12]\s", line):
            line = re.sub(r"\bw=\S+", f"w={width}", line)
            line = re.sub(r"\bl=\S+", f"l={length}", line)
        changed.append(line)
    return changed


def resized(lines, size):
    """Driver lines with the W and L of M1 and M2 replaced"""
    if size is None:
        return lines
    width, length = size
    return replaced(lines, "XM", f"{width}u", f"{length}u")


def driver_size(lines):
    """W and L in um of M1 of a driver, which must equal those of M2"""
    sizes = set()
    for line in lines:
        if re.match(r"^XM[12]\s", line):
            width = re.search(r"\bw=(\S+?)u\b", line).group(1)
            length = re.search(r"\bl=(\S+?)u\b", line).group(1)
            sizes.add((float(width), float(length)))
    if len(sizes) != 1:
        raise SizingError(f"driver M1 and M2 differ or are missing: {sizes}")
    return sizes.pop()


def driver_cap(lines):
    """Side in m of C1 of a driver, which must equal C2"""
    sides = set()
    for line in lines:
        if re.match(r"^XC[12]\s", line):
            width = float(re.search(r"\bw=(\S+)", line).group(1))
            length = float(re.search(r"\bl=(\S+)", line).group(1))
            sides.add((width, length))
    if len(sides) != 1:
        raise SizingError(f"driver C1 and C2 differ or are missing: {sides}")
    return sides.pop()


# Driver cells of the block by the short name of their sizes: the cross-coupled pairs,
# and the pairs whose clamp gates are taken from the neighbouring stage
DRIVERS = {"n": "gate_driver_n", "p": "gate_driver_p", "nb": "gate_driver_nb", "pb": "gate_driver_pb"}


def resized_cap(lines, side):
    """Driver lines with C1 and C2 made squares of side um"""
    if side is None:
        return lines
    return replaced(lines, "XC", f"{side}e-6", f"{side}e-6")


def instance(lines, name):
    """Index and words of the one block line of an instance"""
    found = [index for index, line in enumerate(lines) if line.split()[0] == name]
    if len(found) != 1:
        raise SizingError(f"the block holds {len(found)} instances {name}, a variant needs exactly one")
    return found[0], lines[found[0]].split()


def stage1_driver(lines):
    """Index and words of Xdp1, which must be the cross-coupled PMOS driver of stage 1"""
    index, words = instance(lines, "Xdp1")
    if words[1:] != ["rf_p", "rf_n", "vbp1", "gpx1", "gpy1", "v1", "gate_driver_p"]:
        raise SizingError(f"Xdp1 is not the stage-1 gate_driver_p: {' '.join(words)}")
    return index, words


def body_on_gate(circuits, cell):
    """Pair of a driver cell with each body on its own gate, for a cell that the block uses once"""
    uses = [line for line in circuits["driven_gate_rectifier"]["lines"] if line.split()[-1] == cell]
    if len(uses) != 1 or cell not in circuits:
        raise SizingError(f"the block uses {cell} {len(uses)} times, the variant needs exactly one")
    changed = []
    for line in circuits[cell]["lines"]:
        if re.match(r"^XM[12]\s", line):
            words = line.split()
            words[4] = words[2]
            line = " ".join(words)
        changed.append(line)
    circuits[cell] = {**circuits[cell], "lines": changed}


def apply_variant(circuits, variant, vos_p):
    """Rewrite the edge-stage drivers of the block's netlist for one variant

    Every variant is for scratch decks only. stage1-nmos-driver puts an ideal source
    in the block for the negative tap that the chain does not have.
    """
    lines = list(circuits["driven_gate_rectifier"]["lines"])
    if variant == "stage1-conventional":
        # Put each stage-1 PMOS gate on the other RF node, as in the plain four-transistor cell
        for name, gate, other in (("XMP1x", "gpx1", "rf_n"), ("XMP1y", "gpy1", "rf_p")):
            index, words = instance(lines, name)
            if words[2] != gate:
                raise SizingError(f"{name} has its gate on {words[2]}, not {gate}")
            words[2] = other
            lines[index] = " ".join(words)
    elif variant == "stage1-bodies-gnd":
        index, words = stage1_driver(lines)
        words[6] = "gnd"
        lines[index] = " ".join(words)
    elif variant == "stage1-rf-clamps":
        index, words = stage1_driver(lines)
        lines[index] = " ".join(words[:7] + ["rf_p", "rf_n", "gate_driver_pb"])
    elif variant == "stage1-rf-clamps-parallel":
        index, words = stage1_driver(lines)
        width, length = driver_size(circuits["gate_driver_p"]["lines"])
        lines[index + 1:index + 1] = [
            f"XM3s1 vbp1 rf_p gpx1 v1 sg13_lv_pmos w={width}u l={length}u ng=1 m=1",
            f"XM4s1 vbp1 rf_n gpy1 v1 sg13_lv_pmos w={width}u l={length}u ng=1 m=1",
        ]
    elif variant == "stage1-nmos-driver":
        # Drive the stage-1 PMOS gates from an NMOS driver on a tap at -Vos,p
        index, words = stage1_driver(lines)
        lines[index] = "Xdp1 rf_p rf_n vneg1 gpx1 gpy1 vneg1 rf_p rf_n gate_driver_nb"
        lines.insert(index + 1, f"Vneg1 vneg1 gnd DC {-vos_p:g}")
    elif variant == "stage1-dtmos":
        body_on_gate(circuits, "gate_driver_p")
    elif variant == "stage4-dtmos":
        body_on_gate(circuits, "gate_driver_n")
    else:
        raise SizingError(f"no variant {variant!r}; the variants are {', '.join(VARIANTS)}")
    circuits["driven_gate_rectifier"] = {**circuits["driven_gate_rectifier"], "lines": lines}


VARIANTS = ["stage1-conventional", "stage1-bodies-gnd", "stage1-rf-clamps", "stage1-rf-clamps-parallel",
            "stage1-nmos-driver", "stage1-dtmos", "stage4-dtmos"]


def block_netlist(pairs=None, caps=None, netlist=None, variants=(), vos_p=None):
    """The block's elements at top level, its drivers as subcircuits, and no bias_chain

    pairs and caps map a short driver name (n, p, nb, pb) to a new W, L of its pair
    in um or a new side of its C1 and C2 in um. variants rewrite the edge-stage
    drivers for a scratch deck (see apply_variant).
    """
    pairs = pairs or {}
    caps = caps or {}
    netlist = NETLIST if netlist is None else Path(netlist)
    if not netlist.is_file():
        raise SizingError(f"no {netlist}: run make netlists first")
    circuits = subcircuits(netlist.read_text())
    if "driven_gate_rectifier" not in circuits:
        raise SizingError(f"{netlist} holds no subcircuit driven_gate_rectifier")
    if circuits["driven_gate_rectifier"]["ports"] != ["rf_p", "rf_n", "vdc", "gnd"]:
        raise SizingError(f"block ports are {circuits['driven_gate_rectifier']['ports']}")
    for variant in variants:
        if variant == "stage1-nmos-driver" and vos_p is None:
            raise SizingError("the variant stage1-nmos-driver needs Vos,p for its tap")
        apply_variant(circuits, variant, vos_p)

    # Take every driver cell that the block instantiates
    used = {line.split()[-1] for line in circuits["driven_gate_rectifier"]["lines"] if line.startswith("X")}
    present = {short: name for short, name in DRIVERS.items() if name in used}
    if not any(short.startswith("n") for short in present) or not any(short.startswith("p") for short in present):
        raise SizingError(f"the block uses no NMOS or no PMOS driver cell: {sorted(used)}")
    for short in set(pairs) | set(caps):
        if short not in present:
            raise SizingError(f"a size is given for {DRIVERS.get(short, short)}, which the block does not use")
    text = []
    sizes = {}
    for short, name in present.items():
        if name not in circuits:
            raise SizingError(f"{netlist} holds no subcircuit {name}")
        circuit = circuits[name]
        lines = resized_cap(resized(circuit["lines"], pairs.get(short)), caps.get(short))
        text.append(f".subckt {name} {' '.join(circuit['ports'])}")
        text += lines
        text.append(".ends")
        sizes[f"driver_{short}"] = driver_size(lines)
        sizes[f"cap_{short}"] = driver_cap(lines)
    # Copy the clamps that make the edge drivers' gate nodes as they are
    for name in sorted(used & set(CLAMPS)):
        if name not in circuits:
            raise SizingError(f"{netlist} holds no subcircuit {name}")
        text.append(f".subckt {name} {' '.join(circuits[name]['ports'])}")
        text += circuits[name]["lines"]
        text.append(".ends")
    text.append("* block elements at top level, so that the stage nodes can be held")
    text += circuits["driven_gate_rectifier"]["lines"]
    return "\n".join(text), sizes


def ideal_taps(vos_n, vos_p):
    """A bias_chain of ideal sources, for scratch decks only"""
    lines = [".subckt bias_chain vdc v3 v2 v1 gnd vbn1 vbn2 vbn3 vbn4 vbp1 vbp2 vbp3 vbp4"]
    for stage in STAGES:
        low, high = RAILS[stage - 1], RAILS[stage]
        lines.append(f"Vn{stage} vbn{stage} {low} DC {vos_n}")
        lines.append(f"Vp{stage} {high} vbp{stage} DC {vos_p}")
    lines.append(".ends")
    return "\n".join(lines)


def guess_state(corner):
    """Stage outputs at equal steps of the guessed output, x and y at the middle of their stage"""
    vdc = GUESS[corner]
    state = {}
    for stage in STAGES:
        low, high = vdc * (stage - 1) / 4, vdc * stage / 4
        if stage < 4:
            state[f"v{stage}"] = high
        for node in xy(stage):
            state[node] = (low + high) / 2
    state["vdc"] = vdc
    return state


def header(title, corner, vntol=None):
    mos, cap, _, temp = CORNERS[corner]
    option = f".option reltol=1e-4 vntol={VNTOL if vntol is None else vntol:g}"
    try:
        kit, _ = spice.kit_folder()
    except spice.KitError as error:
        raise SizingError(str(error)) from None
    return "\n".join([
        title,
        f".lib {kit}/models/cornerMOSlv.lib {mos}",
        f".lib {kit}/models/cornerCAP.lib {cap}",
        f".temp {temp}",
        option,
    ])


def charge_deck(corner, state, vos_n, vos_p, cycles, netlist, vntol=None, stages=STAGES):
    """The charge deck: stage outputs held, .ic on the x and y nodes, ideal taps, RF on at t = 0"""
    saved = [node for stage in stages for node in xy(stage) + tuple(outputs(stage))]
    lines = [
        header(f"* driver charging at {corner}: stage outputs held, ideal taps at {vos_n} / {vos_p} V", corner, vntol),
        netlist,
        ideal_taps(vos_n, vos_p),
        f"Vrf rf_p rf_n DC 0 SIN(0 {VRF} {FREQUENCY:.6g})",
    ]
    lines += [f"Vhold_{node} {node} 0 DC {state[node]:.6f}" for node in ("v1", "v2", "v3", "vdc")]
    ic = [f"v({node})={state[node]:.6f}" for stage in STAGES for node in xy(stage)]
    lines += [".ic " + " ".join(ic[index:index + 4]) for index in range(0, len(ic), 4)]
    lines += [
        f".tran {STEP:.4e} {cycles * PERIOD:.6e} 0 {STEP:.4e}",
        ".save " + " ".join(f"v({node})" for node in saved),
        ".control",
        "set filetype=binary",
        "run",
        "write charge.raw " + " ".join(f"v({node})" for node in saved),
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def operating_deck(corner, state, vos_n, vos_p, cycles, netlist, vntol=None, preset=None):
    """The operating deck: 5 pF and 4 uA, .ic on the stage outputs and the x and y nodes only

    With preset, the driver outputs are also set, preset volts above their NMOS tap
    or below their PMOS tap. That is a diagnostic only, never the reference run.
    """
    nodes = ["v1", "v2", "v3", "vdc"] + [node for stage in STAGES for node in xy(stage)]
    saved = ["vdc", "v1", "v2", "v3"] + [node for stage in (1, 4) for node in outputs(stage)]
    ic = [f"v({node})={state[node]:.6f}" for node in nodes]
    if preset is not None:
        for stage in STAGES:
            low, high = (0.0 if stage == 1 else state[f"v{stage - 1}"]), state["vdc" if stage == 4 else f"v{stage}"]
            gnx, gny, gpx, gpy = outputs(stage)
            ic += [f"v({node})={low + vos_n + preset:.6f}" for node in (gnx, gny)]
            ic += [f"v({node})={high - vos_p - preset:.6f}" for node in (gpx, gpy)]
    lines = [
        header(f"* block at {corner}: ideal taps at {vos_n} / {vos_p} V, VRF {VRF} V, 5 pF, 4 uA", corner, vntol),
        netlist,
        ideal_taps(vos_n, vos_p),
        f"Vrf rf_p rf_n DC 0 SIN(0 {VRF} {FREQUENCY:.6g})",
        f"Cload vdc 0 {LOAD_CAPACITANCE:g}",
        f"Iload vdc 0 DC {LOAD_CURRENT:g}",
    ]
    lines += [".ic " + " ".join(ic[index:index + 6]) for index in range(0, len(ic), 6)]
    lines += [
        f".tran {STEP:.4e} {cycles * PERIOD:.6e} 0 {STEP:.4e}",
        ".save " + " ".join(f"v({node})" for node in saved + ["rf_p", "rf_n", "x2", "y2", "x3", "y3", "x4", "y4"])
        + " i(vrf)",
        ".control",
        "set filetype=binary",
        "run",
        "let power = -(v(rf_p) - v(rf_n)) * i(vrf)",
        "write operating.raw power " + " ".join(f"v({node})" for node in
                                                   saved + ["rf_p", "rf_n", "x2", "y2", "x3", "y3", "x4", "y4"]),
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def write_spiceinit(folder):
    try:
        spice.write_spiceinit(folder)
    except spice.KitError as error:
        raise SizingError(str(error)) from None


LOCK = threading.Lock()


def set_cores(cores):
    """Pin every later ngspice run to cores, a taskset list such as 2-4"""
    global CORES
    if not re.fullmatch(r"\d+(-\d+)?(,\d+(-\d+)?)*", cores):
        raise SystemExit(f"--cores {cores!r} is not a core list such as 2-4")
    CORES = cores


def simulate(folder, deck, output, stop):
    """Run ngspice on one deck in its folder; return the CPU seconds of the run"""
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    (folder / "deck.sp").write_text(deck)
    (folder / output).unlink(missing_ok=True)
    with open(folder / "ngspice.log", "w") as log:
        process = subprocess.Popen(["taskset", "-c", CORES, "ngspice", "-b", "deck.sp"], cwd=folder,
                                   stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    seconds = usage.ru_utime + usage.ru_stime
    with LOCK:
        print(f"{folder.name}: ngspice exit {process.returncode}, {seconds:.1f} s of one core", flush=True)
    text = (folder / "ngspice.log").read_text()
    if process.returncode != 0 or not (folder / output).is_file():
        raise SizingError(f"{folder}: ngspice failed, see {folder / 'ngspice.log'}")
    if re.search(r"timestep too small|simulation\(s\) aborted|singular matrix", text, re.I):
        raise SizingError(f"{folder}: ngspice stopped early, see {folder / 'ngspice.log'}")
    end = read_raw(folder / output)["time"][-1]
    if end < stop * (1 - 1e-6):
        raise SizingError(f"{folder}: the run ends at {end * 1e6:.4f} us, before {stop * 1e6:.4f} us")
    if re.search(r"transient op started", text, re.I):
        raise SizingError(f"{folder}: the DC point did not converge and ngspice took its transient "
                          f"operating point, which drops the .ic, see {folder / 'ngspice.log'}")
    return seconds


def judge_charge(folder, corner, state, vos_n, vos_p, sizes, stages=STAGES):
    """Charge time and swing ratio of each driver output"""
    table = read_raw(folder / "charge.raw")
    times = column(table, "time")
    report = {"outputs": {}}
    for stage in stages:
        low, high = (0.0 if stage == 1 else state[f"v{stage - 1}"]), state["vdc" if stage == 4 else f"v{stage}"]
        x, y = xy(stage)
        for name in outputs(stage):
            kind = "min" if name.startswith("gn") else "max"
            rail = low if kind == "min" else high
            tap = low + vos_n if kind == "min" else high - vos_p
            values = column(table, f"v({name})")
            extremes = cycle_extremes(times, values, PERIOD, kind)
            time, level = charge_time(extremes, PERIOD, rail, tap)
            coupled = y if name[2] == "x" else x
            tail = len(extremes) - 20
            ratio = None
            if level is not None:
                ratio = (swing(times, values, PERIOD, 20, tail * PERIOD) /
                         swing(times, column(table, f"v({coupled})"), PERIOD, 20, tail * PERIOD))
            report["outputs"][name] = {
                "kind": kind, "rail": rail, "tap": tap, "first": float(extremes[0]), "settled": level,
                "charge_time": time, "ratio": ratio,
                "offset": None if level is None else abs(level - rail),
            }
    times_by_name = {name: entry["charge_time"] for name, entry in report["outputs"].items()}
    report["slowest_n"] = slowest({k: v for k, v in times_by_name.items() if k.startswith("gn")})
    report["slowest_p"] = slowest({k: v for k, v in times_by_name.items() if k.startswith("gp")})
    return report


def judge_operating(folder, corner, seconds, cycles):
    table = read_raw(folder / "operating.raw")
    times = column(table, "time")
    found = operating_point(times, column(table, "v(vdc)"), column(table, "power"), PERIOD, LOAD_CURRENT)
    report = {"cpu_seconds": seconds, "simulated_us": cycles * PERIOD * 1e6,
              "cost_per_us": seconds / (cycles * PERIOD * 1e6), "settled": found is not None}
    means = {}
    last = 20
    for name in table:
        if name.startswith("v("):
            values = cycle_means(times, table[name], PERIOD, times[0])
            means[name[2:-1]] = float(np.mean(values[-last:]))
    report["last_means"] = means
    if found is not None:
        report.update(found)
    return report


# Step from the x node of one stage to that of its neighbour, at which the hand model
# puts the clamp gates of a boosted pair
STAGE_STEP = 0.25


def hand_caps(corner, sizes, vos_n, vos_p, ratio_guess, folder):
    """Gate loads of every driver's outputs from the kit's operating-point capacitances

    Each device is put at three phases of the swing (the driven gate low, at the
    middle and high, with the rectifier drain and the other driver output in
    antiphase), and the capacitances are averaged with weights 1/4, 1/2, 1/4.
    Capacitance to a node that swings in antiphase is counted twice. The clamp
    gate of a boosted pair (kx) sits STAGE_STEP beyond the antiphase output and is
    counted twice as well, since it swings with the x node of the stage.
    """
    kinds = [kind for kind in DRIVERS if f"driver_{kind}" in sizes]
    top = 1.2
    phases = [(0.0, 0.25), (0.5, 0.5), (1.0, 0.25)]
    lines = [header(f"* driver gate loads at {corner}", corner), f"Vtop top 0 {top}"]
    probes = []
    for kind in kinds:
        width, length = sizes[f"driver_{kind}"]
        swing = VRF * ratio_guess[kind]
        boosted = kind.endswith("b")
        for index, (u, _) in enumerate(phases):
            tag = f"{kind}{index}"
            if kind.startswith("n"):
                gate = vos_n + swing * u
                other = vos_n + swing * (1 - u)
                clamp = other + STAGE_STEP if boosted else other
                levels = {"g": gate, "o": other, "k": clamp, "d": VRF * (1 - u), "b": vos_n}
                rectifier = f"XR{tag} d{tag} g{tag} 0 0 sg13_lv_nmos w={RECTIFIER_N[0]}u l={RECTIFIER_N[1]}u " \
                            f"ng={RECTIFIER_N[2]}"
                model, body = "nmos", "0"
            else:
                gate = top - vos_p - swing * u
                other = top - vos_p - swing * (1 - u)
                clamp = other - STAGE_STEP if boosted else other
                levels = {"g": gate, "o": other, "k": clamp, "d": top - VRF * (1 - u), "b": top - vos_p}
                rectifier = f"XR{tag} d{tag} g{tag} top top sg13_lv_pmos w={RECTIFIER_P[0]}u l={RECTIFIER_P[1]}u " \
                            f"ng={RECTIFIER_P[2]}"
                model, body = "pmos", "top"
            lines += [f"V{node}{tag} {node}{tag} 0 {level:.4f}" for node, level in levels.items()]
            lines.append(rectifier)

            # Put M1 with its source on the output and its gate on the antiphase output or
            # the clamp gate, M2 with its gate on the output
            lines.append(f"XA{tag} b{tag} k{tag} g{tag} {body} sg13_lv_{model} w={width}u l={length}u ng=1")
            if not boosted:
                lines.append(f"XB{tag} b{tag} g{tag} o{tag} {body} sg13_lv_{model} w={width}u l={length}u ng=1")
            devices = ["r", "a"] if boosted else ["r", "a", "b"]
            probes += [f"@n.x{device}{tag}.nsg13_lv_{model}" for device in devices]
    fields = ["cgg", "cgs", "cgd", "cgb", "cgsol", "cgdol", "css", "csg", "cjs"]
    lines += [".control", "op"]
    for device in probes:
        lines.append("print " + " ".join(f"{device}[{field}]" for field in fields))
    lines += ["quit", ".endc", ".end"]
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    (folder / "driver_caps.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["taskset", "-c", CORES, "ngspice", "-b", "driver_caps.sp"], cwd=folder,
                            capture_output=True, text=True, timeout=600)
    (folder / "driver_caps.log").write_text(result.stdout + result.stderr)
    values = {}
    for device, field, value in re.findall(r"^@n\.x(\w+?)\.nsg13_lv_\w+\[(\w+)\]\s*=\s*(\S+)", result.stdout, re.M):
        values[(device, field)] = float(value)
    loads = {}
    for kind in kinds:
        load = {"c_gs": 0.0, "c_gd": 0.0, "c_other": 0.0}
        for index, (_, weight) in enumerate(phases):
            def get(device, field):
                key = (f"{device}{kind}{index}", field)
                if key not in values:
                    raise SizingError(f"no {field} of {key[0]} in {folder / 'driver_caps.log'}")
                return values[key]
            c_gd = get("r", "cgd") + get("r", "cgdol")
            c_gs = get("r", "cgg") + get("r", "cgsol") - get("r", "cgd")
            # M1: source on the output, gate on the antiphase output or the clamp gate
            c_m1_anti = get("a", "csg") + get("a", "cgsol")
            c_m1_fixed = get("a", "css") - get("a", "csg") + get("a", "cjs")
            load["c_gs"] += weight * c_gs
            load["c_gd"] += weight * c_gd
            load["c_other"] += weight * (2 * c_m1_anti + c_m1_fixed)
            # M2: gate on the output, source on the antiphase output
            if not kind.endswith("b"):
                c_m2_anti = get("b", "cgs") + get("b", "cgsol")
                c_m2_fixed = get("b", "cgg") - get("b", "cgs") + get("b", "cgdol")
                load["c_other"] += weight * (2 * c_m2_anti + c_m2_fixed)
        loads[kind] = load
    return loads


def hand_ratios(corner, sizes, vos_n, vos_p, folder):
    """Swing ratio of equations 2 and 4 with C1 at cap_bcs and at the corner's own cap"""
    kinds = [kind for kind in DRIVERS if f"driver_{kind}" in sizes]
    guess = {kind: 0.83 for kind in kinds}
    for _ in range(3):
        loads = hand_caps(corner, sizes, vos_n, vos_p, guess, folder)
        bcs = {}
        for kind in kinds:
            width, length = sizes[f"cap_{kind}"]
            c_load = gate_load(**loads[kind])
            bcs[kind] = swing_ratio(cmim(width, length, "bcs"), c_load)
        guess = bcs
    report = {}
    for kind in kinds:
        width, length = sizes[f"cap_{kind}"]
        c_load = gate_load(**loads[kind])
        own = cmim(width, length, CORNERS[corner][2])
        report[kind] = {"c1_bcs": cmim(width, length, "bcs"), "c1_own": own, "c_load": c_load,
                        "ratio_bcs": bcs[kind], "ratio_own": swing_ratio(own, c_load), **loads[kind]}
    return report


def load_state(path, corner):
    if path is None:
        return guess_state(corner)
    saved = json.loads(Path(path).read_text())
    if corner not in saved:
        raise SizingError(f"{path} holds no state for {corner}")
    state = saved[corner]
    missing = [node for node in guess_state(corner) if node not in state]
    if missing:
        raise SizingError(f"{path} lacks {missing} at {corner}")
    return state


def task(arguments, corner):
    vos_n = arguments.vos_n if arguments.vos_n is not None else VOS[corner]
    vos_p = arguments.vos_p if arguments.vos_p is not None else VOS[corner]
    pairs = {kind: getattr(arguments, f"driver_{kind}") for kind in DRIVERS}
    caps = {kind: getattr(arguments, f"cap_{kind}") for kind in DRIVERS}
    netlist, sizes = block_netlist({kind: size for kind, size in pairs.items() if size is not None},
                                   {kind: side for kind, side in caps.items() if side is not None},
                                   arguments.netlist, arguments.variant, vos_p)
    state = load_state(arguments.state, corner)
    folder = Path(arguments.out) / f"{arguments.mode}_{corner}"
    if arguments.mode == "charge":
        deck = charge_deck(corner, state, vos_n, vos_p, arguments.cycles, netlist, arguments.vntol, arguments.stages)
        seconds = simulate(folder, deck, "charge.raw", arguments.cycles * PERIOD)
        report = judge_charge(folder, corner, state, vos_n, vos_p, sizes, arguments.stages)
        report["hand"] = hand_ratios(corner, sizes, vos_n, vos_p, folder)
    else:
        deck = operating_deck(corner, state, vos_n, vos_p, arguments.cycles, netlist, arguments.vntol,
                              arguments.preset_drivers)
        seconds = simulate(folder, deck, "operating.raw", arguments.cycles * PERIOD)
        report = judge_operating(folder, corner, seconds, arguments.cycles)
    report.update({"corner": corner, "vos_n": vos_n, "vos_p": vos_p, "sizes": sizes, "cpu_seconds": seconds,
                   "cycles": arguments.cycles, "variants": list(arguments.variant)})
    (folder / "report.json").write_text(json.dumps(report, indent=1))
    return report


def print_charge(report):
    corner = report["corner"]
    pairs = ", ".join(f"{DRIVERS[kind]} W/L {report['sizes'][f'driver_{kind}']}" for kind in DRIVERS
                      if f"driver_{kind}" in report["sizes"])
    variants = f", variants {' '.join(report['variants'])}" if report.get("variants") else ""
    print(f"{corner}: {pairs}, Vos {report['vos_n']} / {report['vos_p']} V{variants}")
    for name, entry in report["outputs"].items():
        time = "not charged" if entry["charge_time"] is None else f"{entry['charge_time'] * 1e6:.3f} us"
        settled = "unsettled" if entry["settled"] is None else f"{entry['settled']:.4f} V"
        if entry["settled"] is not None and entry["charge_time"] is None:
            settled += f" (stuck {abs(entry['settled'] - entry['tap']) * 1e3:.0f} mV from its tap)"
        offset = "" if entry["offset"] is None else f", {entry['offset'] * 1e3:.1f} mV from the rail"
        ratio = "" if entry["ratio"] is None else f", swing ratio {entry['ratio']:.3f}"
        print(f"  {name}: one-cycle {entry['kind']} first {entry['first']:.4f} V, settled {settled}{offset}, "
              f"charged at {time}{ratio}")
    for kind, hand in report["hand"].items():
        print(f"  hand model {kind}: C1 {hand['c1_bcs'] * 1e15:.1f} fF (bcs), {hand['c1_own'] * 1e15:.1f} fF (own), "
              f"Cload {hand['c_load'] * 1e15:.1f} fF (Cgs {hand['c_gs'] * 1e15:.1f}, Cgd {hand['c_gd'] * 1e15:.1f} "
              f"twice, driver {hand['c_other'] * 1e15:.1f}), ratio {hand['ratio_bcs']:.3f} (bcs), "
              f"{hand['ratio_own']:.3f} (own)")
    print(f"  slowest NMOS output {report['slowest_n']}, slowest PMOS output {report['slowest_p']}")


def print_operating(report):
    corner = report["corner"]
    line = f"{corner}: Vos {report['vos_n']} / {report['vos_p']} V, "
    if report.get("variants"):
        line += f"variants {' '.join(report['variants'])}, "
    if report["settled"]:
        line += (f"VDC {report['vdc']:.4f} V, PCE {report['pce'] * 100:.1f} %, settled from "
                 f"{report['settled_from'] * 1e6:.3f} us, proven at {report['proven_at'] * 1e6:.3f} us, ")
    else:
        line += "not settled, "
    line += (f"{report['cpu_seconds']:.1f} s for {report['simulated_us']:.3f} us, "
             f"{report['cost_per_us']:.1f} s of one core per simulated us")
    print(line)
    means = report["last_means"]
    print("  last 20 cycle means: " + ", ".join(f"{name} {value:.4f}" for name, value in means.items()))


def size(text):
    try:
        width, length = (float(word) for word in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not W,L in um") from None
    return width, length


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=["charge", "operating"])
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    parser.add_argument("--cycles", type=int, required=True, help="length of each run in RF cycles")
    parser.add_argument("--stages", type=int, nargs="+", default=list(STAGES), choices=list(STAGES),
                        help="stages whose driver outputs a charge run saves and judges")
    for kind, name in DRIVERS.items():
        parser.add_argument(f"--driver-{kind}", type=size, help=f"W,L in um of the pair of {name} "
                            "(default: the schematic)")
        parser.add_argument(f"--cap-{kind}", type=float, metavar="UM", help=f"side in um of the square C1 and C2 "
                            f"of {name} (default: the schematic)")
    parser.add_argument("--vos-n", type=float, help="Vos of the NMOS drivers (default: 0.15, 0.20, 0.10 V)")
    parser.add_argument("--vos-p", type=float, help="Vos of the PMOS drivers (default: as the NMOS)")
    parser.add_argument("--state", help="JSON of the stage outputs and x and y nodes at each corner")
    parser.add_argument("--write-state", help="write the last 20 cycle means of an operating run as a state file")
    parser.add_argument("--vntol", type=float, help=f"absolute voltage tolerance of ngspice (default: {VNTOL:g} V)")
    parser.add_argument("--preset-drivers", type=float, metavar="VOLTS",
                        help="diagnostic only: also set each driver output VOLTS beyond its tap by .ic")
    parser.add_argument("--out", required=True, help="folder for the run folders")
    parser.add_argument("--netlist", help=f"netlist of the block (default: {NETLIST.relative_to(ROOT)})")
    parser.add_argument("--variant", nargs="+", default=[], choices=VARIANTS,
                        help="rewrite the edge-stage drivers in the scratch deck (stage1-nmos-driver adds an ideal "
                             "tap at -Vos,p)")
    parser.add_argument("--cores", default=CORES, help=f"cores that ngspice may use (default: {CORES})")
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"ngspice runs at once (default: {JOBS})")
    arguments = parser.parse_args()
    if arguments.jobs < 1:
        parser.error("--jobs must be 1 or more")
    set_cores(arguments.cores)

    status = 0
    reports = {}
    with ThreadPoolExecutor(max_workers=min(arguments.jobs, len(arguments.corners))) as pool:
        futures = {corner: pool.submit(task, arguments, corner) for corner in arguments.corners}
        for corner, future in futures.items():
            try:
                reports[corner] = future.result()
            except (SizingError, WaveformError) as error:
                print(f"{corner}: FAIL: {error}")
                status = 1
    for corner, report in reports.items():
        (print_charge if arguments.mode == "charge" else print_operating)(report)
    if arguments.write_state and arguments.mode == "operating":
        state = {corner: report["last_means"] for corner, report in reports.items()}
        Path(arguments.write_state).write_text(json.dumps(state, indent=1))
        print(f"wrote {arguments.write_state}")
    return status


if __name__ == "__main__":
    sys.exit(main())
