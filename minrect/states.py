"""State files of the warm benches"""

import argparse
import hashlib
import math
import re
import sys
import tomllib
from pathlib import Path


BLOCK = "driven_gate_rectifier"
PEER = "four_transistor_rectifier"
DESIGNS = {BLOCK: "driven", PEER: "peer"}
INSTANCE = "xdut"
NETLIST = Path("build/xschem") / f"{BLOCK}.spice"
FOLDER = Path("benches/states")
OPERATING_VRF = 0.40

# Bench nets on the block's ports, in port order; gnd is the bench's node 0
BENCH_PORTS = {"rf_p": "rf_p", "rf_n": "rf_n", "vdc": "vdc", "gnd": "0"}

STAGE_OUTPUTS = ["xdut.v1", "xdut.v2", "xdut.v3", "vdc"]
XY_NODES = ["rf_p", "rf_n"] + [f"xdut.{side}{stage}" for stage in (2, 3, 4) for side in "xy"]

# Nodes that the block's clamps make from rf_p and rf_n for its edge drivers: x and y
# of a stage 0 below gnd for the stage-1 PMOS driver and of a stage 5 above vdc for
# the stage-4 NMOS driver; the peer has none
OUTER_NODES = ["xdut.x0", "xdut.y0", "xdut.x5", "xdut.y5"]
NODES = STAGE_OUTPUTS + XY_NODES + OUTER_NODES
TAPS = [f"xdut.vbn{stage}" for stage in range(1, 5)] + [f"xdut.vbp{stage}" for stage in range(1, 5)]

# Each driver output and the tap of its driver
DRIVER_TAPS = {f"xdut.g{kind}{side}{stage}": f"xdut.vb{kind}{stage}"
               for kind in "np" for stage in range(1, 5) for side in "xy"}

# Labelled nets of the chain, recorded at the switch beside the others
CHAIN_NETS = [f"xdut.xbias.{net}" for net in ("g0", "h0", "pm", "nm", "gn2", "gn3", "gp2", "gp3")]
SWITCH_NETS = NODES + TAPS + list(DRIVER_TAPS) + CHAIN_NETS


def stage_nodes(design):
    """Stage outputs and x and y nodes of a design, the outer ones for the block alone"""
    return list(NODES) if design == BLOCK else [node for node in NODES if node not in OUTER_NODES]


def xy_nodes(design):
    """x and y nodes of a design"""
    return [node for node in stage_nodes(design) if node not in STAGE_OUTPUTS]


def taps(design):
    """Taps of a design: the block's eight, none for the peer"""
    return list(TAPS) if design == BLOCK else []


def driver_taps(design):
    """Driver outputs of a design and their taps: none for the peer"""
    return dict(DRIVER_TAPS) if design == BLOCK else {}


def file_name(corner, design=BLOCK, vrf=OPERATING_VRF):
    """CORNER.toml for the block at the operating point, CORNER-DESIGN-MV.toml for any other design or level"""
    if design == BLOCK and abs(vrf - OPERATING_VRF) < 1e-9:
        return f"{corner}.toml"
    if design not in DESIGNS:
        raise StateError(f"no design {design}")
    return f"{corner}-{DESIGNS[design]}-{round(vrf * 1000):d}.toml"


def netlist_path(design, folder=NETLIST.parent):
    return Path(folder) / f"{design}.spice"


ICS_IGNORED = re.compile(r"Warning\s*:\s*IC on non-existent node - (\S+?),? ignored", re.I)


class StateError(Exception):
    """A state file that cannot serve its netlist"""


def netlist_hash(text):
    """SHA-256 of a netlist's circuit lines, so that a comment (xschem writes its machine path) does not count"""
    lines = [" ".join(line.split()).lower() for line in text.splitlines()]
    kept = [line for line in lines if line and not line.startswith("*")]
    return hashlib.sha256("\n".join(kept).encode()).hexdigest()


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise StateError(f"{where} = {value!r} is not a finite number")
    return float(value)


def _table(data, key, names, path):
    """Exactly the named numbers of one table"""
    table = data.get(key)
    if not isinstance(table, dict):
        raise StateError(f"{path} has no [{key}] table")
    missing = [name for name in names if name not in table]
    unknown = [name for name in table if name not in names]

    # Name both sides, so that a renamed node reads as such
    found = [f"lacks {', '.join(missing)}"] if missing else []
    found += [f"names {', '.join(unknown)}, which is not one of its nodes"] if unknown else []
    if found:
        raise StateError(f"{path} [{key}] {' and '.join(found)}")
    return {name: _number(table[name], f"{path} [{key}] {name}") for name in names}


def read(path):
    """A state file as a dict, refusing a missing, garbled or incomplete one"""
    path = Path(path)
    if not path.is_file():
        raise StateError(f"no state file {path}")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise StateError(f"{path} is garbled: {error}") from None
    for key in ("corner", "netlist_sha256", "command", "source"):
        if not isinstance(data.get(key), str) or not data[key].strip():
            raise StateError(f"{path} has no {key}")
    if not re.fullmatch(r"[0-9a-f]{64}", data["netlist_sha256"]):
        raise StateError(f"{path} netlist_sha256 = {data['netlist_sha256']!r} is not a SHA-256 digest")
    state = {key: data[key] for key in ("corner", "netlist_sha256", "command", "source")}
    state["design"] = data.get("design", BLOCK)
    if state["design"] not in DESIGNS:
        raise StateError(f"{path} design = {state['design']!r} is neither {BLOCK} nor {PEER}")
    state["vrf"] = _number(data.get("vrf", OPERATING_VRF), f"{path} vrf")
    state["nodes"] = _table(data, "nodes", stage_nodes(state["design"]), path)
    state["offsets"] = _table(data, "offsets", list(driver_taps(state["design"])), path) if driver_taps(state["design"]) \
        else {}
    state["switch"] = None
    if "switch" in data:
        switch = data["switch"]
        if not isinstance(switch, dict):
            raise StateError(f"{path} [switch] is not a table")
        state["switch"] = {"time": _number(switch.get("time"), f"{path} [switch] time"),
                           "nets": _table(switch, "nets", SWITCH_NETS, f"{path} [switch]")}
    return state


def _quoted(table):
    return "\n".join(f'"{name}" = {value:.9g}' for name, value in table.items())


def write(path, corner, netlist_text, command, source, nodes, offsets, switch=None, notes=(), design=BLOCK,
          vrf=OPERATING_VRF):
    """Write a state file; notes become comment lines of its header"""
    at = "" if abs(vrf - OPERATING_VRF) < 1e-9 else f" at VRF {vrf:g} V"
    header = [f"# State of {design} at {corner}{at} for the warm benches",
              f"# Generated by {command}; rewrite it with that command, never by editing"]
    header += [f"# {line}" for line in notes]
    body = [f'corner = "{corner}"', f'netlist_sha256 = "{netlist_hash(netlist_text)}"',
            f'command = "{command}"', f'source = "{source}"']
    if design != BLOCK or at:
        body += [f'design = "{design}"', f"vrf = {vrf:.9g}"]
    body += ["", "# Stage outputs and x and y nodes, in V", "[nodes]", _quoted({name: nodes[name] for name in stage_nodes(design)})]
    if driver_taps(design):
        body += ["", "# Cycle mean of each driver output less its tap, in V", "[offsets]",
                 _quoted({name: offsets[name] for name in DRIVER_TAPS})]
    if switch is not None:
        body += ["", "# Labelled nets when the output first reached 0.90 V in the zero-state start",
                 "[switch]", f"time = {switch['time']:.9g}", "", "[switch.nets]",
                 _quoted({name: switch["nets"][name] for name in SWITCH_NETS})]
    Path(path).write_text("\n".join(header + body) + "\n")
    read(path)


def ic_lines(values):
    """.ic lines of {node: volts}, four nodes a line"""
    items = [f"v({name})={value:.9g}" for name, value in values.items()]
    return "\n".join(".ic " + " ".join(items[index:index + 4]) for index in range(0, len(items), 4))


def ignored_ics(log):
    """Nodes of the .ic lines that ngspice ignored because they do not exist"""
    return ICS_IGNORED.findall(log)


# Nets of a netlist

def logical_lines(text):
    """Lines of a netlist with continuations joined and comments dropped"""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """{name: (ports, [(instance, nets, model)])} of a netlist's subcircuits, lower case"""
    found, current = {}, None
    for line in logical_lines(text.lower()):
        words = line.split()
        if words[0] == ".subckt":
            if len(words) < 2:
                raise StateError(f"a .subckt line names no subcircuit: {line!r}")
            current = found.setdefault(words[1], ([word for word in words[2:] if "=" not in word], []))
        elif words[0] == ".ends":
            current = None
        elif current is not None and not words[0].startswith("."):
            plain = [word for word in words[1:] if "=" not in word]
            if words[0][0] == "x":
                if not plain:
                    raise StateError(f"instance {words[0]} names no subcircuit")
                current[1].append((words[0], plain[:-1], plain[-1]))
            else:
                count = {"m": 4, "q": 3}.get(words[0][0], 2)
                current[1].append((words[0], plain[:count], None))
    return found


def nets(text, block=BLOCK, instance=INSTANCE, bench_ports=BENCH_PORTS):
    """Every node name that ngspice gives the block's nets when the bench instantiates it as instance"""
    circuits = subcircuits(text)
    if block not in circuits:
        raise StateError(f"the netlist holds no .subckt {block}")
    ports, _ = circuits[block]
    if ports != list(bench_ports):
        raise StateError(f"{block} has the ports {' '.join(ports)}, not {' '.join(bench_ports)}")
    names = {net for net in bench_ports.values() if net != "0"}

    # A port of a subcircuit is named by the net it is tied to, so only inner nets get a path
    def walk(name, prefix, depth):
        if depth > 20:
            raise StateError(f"subcircuit {name} nests more than 20 levels deep")
        ports, devices = circuits[name]
        for device, terminals, model in devices:
            names.update(f"{prefix}.{net}" for net in terminals if net not in ports and net != "0")
            if model in circuits:
                walk(model, f"{prefix}.{device}", depth + 1)

    walk(block, instance, 0)
    return names


def check(state_path, block_netlist):
    """Problems of one state file against the netlist just built, as a list of messages

    block_netlist is the block's netlist; a state of the peer is checked against
    the peer's netlist in the same folder.
    """
    state = read(state_path)
    path = Path(block_netlist)
    if state["design"] != BLOCK:
        path = netlist_path(state["design"], path.parent)
    if not path.is_file():
        raise StateError(f"no netlist {path}: build it first")
    text = path.read_text()
    problems = []
    if state["netlist_sha256"] != netlist_hash(text):
        problems.append(f"written from another netlist than {path} (hash {state['netlist_sha256'][:12]}, "
                        f"netlist {netlist_hash(text)[:12]}); run make states")
    known = nets(text, block=state["design"])
    named = [*state["nodes"], *state["offsets"], *driver_taps(state["design"]).values()]
    if state["switch"]:
        named += list(state["switch"]["nets"])
    missing = sorted({name for name in named if name.lower() not in known})
    if missing:
        problems.append(f"names nodes that the netlist lacks: {', '.join(missing)}")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("states", nargs="+", help="state files")
    parser.add_argument("--netlist", default=str(NETLIST), help="netlist just built")
    args = parser.parse_args(argv)

    # Report every file, failing on any problem or unreadable input
    failed = 0
    for path in args.states:
        try:
            problems = check(path, args.netlist)
        except StateError as error:
            problems = [str(error)]
        for problem in problems:
            print(f"states: {path}: FAIL: {problem}")
        if problems:
            failed += 1
        else:
            design = read(path)["design"]
            checked = args.netlist if design == BLOCK else netlist_path(design, Path(args.netlist).parent)
            print(f"states: {path}: PASS ({checked})")
    print(f"states: {len(args.states) - failed} of {len(args.states)} state files fit {args.netlist}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
