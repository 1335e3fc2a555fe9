"""Bias chain characterisation: decks and tables"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from minrect.post.waveform import WaveformError, read_wrdata


PORTS = ("vdc", "v3", "v2", "v1", "gnd", "vbn1", "vbn2", "vbn3", "vbn4", "vbp1", "vbp2", "vbp3", "vbp4")
FRACTIONS = {"vdc": 1.0, "v3": 0.75, "v2": 0.5, "v1": 0.25}
LOWS = ("gnd", "v1", "v2", "v3")
HIGHS = ("v1", "v2", "v3", "vdc")
TAPS = ("vbn1", "vbn2", "vbn3", "vbn4", "vbp1", "vbp2", "vbp3", "vbp4")
OFFSETS = ("vos_n1", "vos_n2", "vos_n3", "vos_n4", "vos_p1", "vos_p2", "vos_p3", "vos_p4")

# Supply points, and the one that the bias_current row uses
SUPPLIES = (0.9, 1.0, 1.25)
QUIESCENT = 1.0

# Kit sections and temperature of each corner
CORNERS = {
    "tt": ("mos_tt", "cap_typ", 27),
    "ss_cold": ("mos_ss", "cap_bcs", -40),
    "ff_hot": ("mos_ff", "cap_bcs", 85),
}

# Ramp from zero to RAMP_TOP; taps are read when vdc first reaches RAMP_READ.
# Each corner ramps about as fast as the block's own zero-state start there.
RAMP_TOP = 1.0
RAMP_READ = 0.9
RAMP_TIMES = {"tt": 1.5e-6, "ss_cold": 100e-6, "ff_hot": 0.4e-6}
RAMP_POINTS = 400

# Driver charge as a capacitor from each tap to its own stage rail: about
# 24 fC per NMOS driver output at 0.15 V, two outputs per tap, and the PMOS
# driver's 220 fF coupling capacitors in place of 150 fF
NMOS_LOAD = 2 * 24e-15 / 0.15
PMOS_LOAD = NMOS_LOAD * 220 / 150

# A tap is up when it has reached this share of its DC value at RAMP_READ
LAG_LIMIT = 0.2

DC_FILE = "bias_chain_dc.txt"
RAMP_FILE = "bias_chain_ramp.txt"


class ChainError(Exception):
    """A run that cannot be read"""


def port_sources(lines, value):
    """Voltage sources that hold the chain's ports at the stage fractions of value"""
    for port, fraction in FRACTIONS.items():
        lines.append(f"V{port} {port} 0 dc {value * fraction:g}")


def dc_deck(title="bias_chain: tap offsets and chain current with the ports held"):
    """The DC deck as text"""
    lines = [f"* {title}",
             "* written by minrect.post.chain (python3 -m minrect.post.chain --write-deck); do not edit",
             "",
             "* Kit models, temperature and the chain's netlist, all from the run folder",
             ".include corner.spi",
             ".include bias_chain.spice",
             ".option reltol=1e-4",
             "",
             "Xchain " + " ".join("0" if port == "gnd" else port for port in PORTS) + " bias_chain"]
    port_sources(lines, QUIESCENT)
    lines += ["", ".control", f"echo \"points {len(SUPPLIES)}\" > {DC_FILE}"]
    for index, supply in enumerate(SUPPLIES):
        lines += [f"alter V{port} {supply * fraction:g}" for port, fraction in FRACTIONS.items()]
        lines.append("op")
        for node in PORTS:
            if node != "gnd":
                lines += [f"let value = v({node})", f"echo \"{index} {supply:g} v {node} $&value\" >> {DC_FILE}"]
        for port in FRACTIONS:
            lines += [f"let value = i(V{port})", f"echo \"{index} {supply:g} i {port} $&value\" >> {DC_FILE}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def ramp_deck(title="bias_chain: taps on a supply ramp from zero, with the drivers' charge as capacitors"):
    """The ramp deck as text; corner.spi sets the parameter tramp"""
    lines = [f"* {title}",
             "* written by minrect.post.chain (python3 -m minrect.post.chain --write-deck); do not edit",
             "",
             ".include corner.spi",
             ".include bias_chain.spice",
             ".option reltol=1e-4",
             "",
             "Xchain " + " ".join("0" if port == "gnd" else port for port in PORTS) + " bias_chain",
             f"Vvdc vdc 0 pwl(0 0 {{tramp}} {RAMP_TOP:g})"]
    for port, fraction in FRACTIONS.items():
        if port != "vdc":
            lines.append(f"E{port} {port} 0 vdc 0 {fraction:g}")
    lines += ["", "* Drivers' charge on each tap"]
    for tap, low in zip(TAPS[:4], LOWS):
        lines.append(f"Cload_{tap} {tap} {'0' if low == 'gnd' else low} {NMOS_LOAD:.4g}")
    for tap, high in zip(TAPS[4:], HIGHS):
        lines.append(f"Cload_{tap} {high} {tap} {PMOS_LOAD:.4g}")
    lines += ["", f".tran {{tramp/{RAMP_POINTS}}} {{2*tramp}} 0 {{tramp/{RAMP_POINTS}}} uic",
              ".control", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata {RAMP_FILE} v(vdc) " + " ".join(f"v({tap})" for tap in TAPS),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def corner_file(corner, models):
    """Text of corner.spi: kit sections, temperature and ramp time of a corner"""
    if corner not in CORNERS:
        raise ChainError(f"corner {corner!r} is not one of {', '.join(CORNERS)}")
    mos, cap, temp = CORNERS[corner]
    return (f".lib {models}/cornerMOSlv.lib {mos}\n"
            f".lib {models}/cornerCAP.lib {cap}\n"
            f".temp {temp}\n"
            f".param tramp={RAMP_TIMES[corner]:g}\n")


def read_dc(path):
    """Port voltages and source currents of a DC run as {supply: {("v"|"i", name): value}}"""
    path = Path(path)
    if not path.is_file():
        raise ChainError(f"no {path.name} in {path.parent}: the deck did not write it")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["points", str(len(SUPPLIES))]:
        raise ChainError(f"{path} does not begin with 'points {len(SUPPLIES)}'")
    points = {}
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        try:
            index, supply, kind, name, value = int(words[0]), float(words[1]), words[2], words[3], float(words[4])
        except (IndexError, ValueError):
            raise ChainError(f"{path} line {number} is garbled: {line!r}") from None
        if len(words) != 5 or kind not in ("v", "i") or not math.isfinite(value):
            raise ChainError(f"{path} line {number} is garbled: {line!r}")
        if not 0 <= index < len(SUPPLIES) or not math.isclose(supply, SUPPLIES[index]):
            raise ChainError(f"{path} line {number} names supply point {index} at {supply:g} V")
        points.setdefault(SUPPLIES[index], {})[(kind, name)] = value
    wanted = {("v", node) for node in PORTS if node != "gnd"} | {("i", port) for port in FRACTIONS}
    for supply in SUPPLIES:
        missing = wanted - set(points.get(supply, {}))
        if missing:
            names = ", ".join(f"{kind}({name})" for kind, name in sorted(missing))
            raise ChainError(f"{path} has no {names} at vdc = {supply:g} V")
    return points


def offsets(voltages):
    """Vos_n,i = vbn_i - VL_i and Vos_p,i = VH_i - vbp_i from node voltages, in V"""
    node = dict(voltages)
    node["gnd"] = 0.0
    values = [node[tap] - node[low] for tap, low in zip(TAPS[:4], LOWS)]
    values += [node[high] - node[tap] for tap, high in zip(TAPS[4:], HIGHS)]
    return dict(zip(OFFSETS, values))


def chain_current(point, supply):
    """Power that the cell draws from its held ports, divided by supply, in A

    A source's current runs from its positive node through the source, so
    the cell draws -i from each port.
    """
    power = -sum(point[("v", port)] * point[("i", port)] for port in FRACTIONS)
    return power / supply


def dc_table(points):
    """{supply: (offsets, chain current)} of one corner"""
    table = {}
    for supply in SUPPLIES:
        point = points[supply]
        voltages = {name: value for (kind, name), value in point.items() if kind == "v"}
        table[supply] = (offsets(voltages), chain_current(point, supply))
    return table


def largest(values):
    """(key, value) of the largest value of a dict"""
    if not values:
        raise ChainError("no values to compare")
    key = max(values, key=lambda name: values[name])
    return key, values[key]


def least(values):
    """(key, value) of the least value of a dict"""
    if not values:
        raise ChainError("no values to compare")
    key = min(values, key=lambda name: values[name])
    return key, values[key]


def read_ramp(path):
    """Times, vdc and tap voltages of a ramp run"""
    try:
        table = read_wrdata(path, 2 + len(TAPS))
    except WaveformError as error:
        raise ChainError(str(error)) from None
    if not np.all(np.isfinite(table)):
        raise ChainError(f"{path} holds NaN or infinite values")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise ChainError(f"{path}: times do not rise strictly")
    return table[:, 0], table[:, 1], {tap: table[:, 2 + index] for index, tap in enumerate(TAPS)}


def first_crossing(times, values, level):
    """Time at which values first reach level, interpolated, or None"""
    above = np.nonzero(np.asarray(values) >= level)[0]
    if above.size == 0:
        return None
    index = int(above[0])
    if index == 0:
        return float(times[0])
    t0, t1, v0, v1 = times[index - 1], times[index], values[index - 1], values[index]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def ramp_offsets(times, supply, taps, level=RAMP_READ):
    """Tap offsets at the first time vdc reaches level, with the stage nodes at their fractions"""
    crossing = first_crossing(times, supply, level)
    if crossing is None:
        raise ChainError(f"vdc never reached {level:g} V in the ramp run")
    voltages = {tap: float(np.interp(crossing, times, values)) for tap, values in taps.items()}
    for port, fraction in FRACTIONS.items():
        voltages[port] = level * fraction
    return crossing, offsets(voltages)


def shares(ramp, reference):
    """Each tap's offset on the ramp as a share of its DC offset"""
    result = {}
    for name, value in ramp.items():
        if reference[name] <= 0:
            raise ChainError(f"{name} has a DC offset of {reference[name] * 1e3:.1f} mV, so no share can be taken")
        result[name] = value / reference[name]
    return result


def lagging(share_of, limit=LAG_LIMIT):
    """Taps whose share falls short of 1 - limit"""
    return sorted(name for name, share in share_of.items() if share < 1 - limit)


def write_decks(folder):
    """Write both decks into folder"""
    folder = Path(folder)
    (folder / "bias_chain.sp").write_text(dc_deck())
    (folder / "bias_chain_ramp.sp").write_text(ramp_deck())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--write-deck", metavar="FOLDER", help="write bias_chain.sp and bias_chain_ramp.sp into FOLDER")
    args = parser.parse_args(argv)
    if not args.write_deck:
        parser.error("nothing to do: give --write-deck FOLDER")
    write_decks(args.write_deck)
    print(f"chain: wrote the decks into {args.write_deck}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
