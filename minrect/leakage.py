"""Leakage bench of the driver bias nodes"""

import argparse
import sys
from pathlib import Path

from minrect import states, warm
from minrect.post import leakage, operating
from minrect.post.waveform import WaveformError


FREQUENCY = operating.FREQUENCY
PERIOD = operating.PERIOD

# Take 80 steps a cycle. At the warm bench's 20 the one-cycle means of a tap
# current scattered by 0.4 to 0.8 nA, far beyond the settle rule, at 40 by up to
# 0.08 nA and at 80 by 0.015 nA; 160 moved no settled current at ss_cold by more
# than 0.001 nA.
DIVISIONS = 80
STEP = PERIOD / DIVISIONS
# Run 3,000 cycles. The latest settle point in 6,000-cycle runs was cycle 1525
# (ss_cold, stage-3 PMOS driver), against 1101 at tt and 387 at ff_hot.
CYCLES = 3000
SWING_CYCLES = 60
DRIVER_PREFIX = "gate_driver"
SWING_PORTS = ("x", "y", "kx", "ky")
RAIL_PORTS = ("vl", "vh")
OUTPUT_PORTS = ("gx", "gy")


class LeakageError(Exception):
    """A block or state that the bench cannot place"""


# Block netlist

def block_devices(text, block=states.BLOCK):
    """[(instance, nets, model, parameters)] of the block's own lines, and the ports of every subcircuit"""
    ports, devices, inside = {}, [], None
    for line in states.logical_lines(text.lower()):
        words = line.split()
        if words[0] == ".subckt" and len(words) > 1:
            ports[words[1]] = [word for word in words[2:] if "=" not in word]
            inside = words[1]
        elif words[0] == ".ends":
            inside = None
        elif inside == block and not words[0].startswith("."):
            plain = [word for word in words if "=" not in word]
            parameters = [word for word in words if "=" in word]
            if words[0][0] != "x" or len(plain) < 3:
                devices.append((words[0], plain[1:], None, parameters))
            else:
                devices.append((words[0], plain[1:-1], plain[-1], parameters))
    if block not in ports:
        raise LeakageError(f"the netlist holds no .subckt {block}")
    return devices, ports


def drivers(text):
    """[(instance, model, {port: net})] of every gate driver of the block"""
    devices, ports = block_devices(text)
    found = []
    for instance, nets, model, _ in devices:
        if model is None or not model.startswith(DRIVER_PREFIX):
            continue
        if model not in ports or len(ports[model]) != len(nets):
            raise LeakageError(f"{instance} is a {model}, whose ports the netlist does not give for {len(nets)} nets")
        found.append((instance, model, dict(zip(ports[model], nets))))
    if not found:
        raise LeakageError(f"{states.BLOCK} holds no instance of a {DRIVER_PREFIX} cell")
    return found


def state_key(net):
    """Name of a block net in the state file and the taps"""
    return net if net in states.BENCH_PORTS else f"{states.INSTANCE}.{net}"


def bench_net(net):
    return "0" if net == "gnd" else net


# Deck

def bias_line(instance, volts):
    """Bench source that holds one driver's own bias node

    Its plus node is the bias node, so the current drawn from the node is minus
    the source's current.
    """
    return f"{leakage.source_name(instance)} bias_{instance} 0 dc {volts:.9g}"


def control(cycles, instances):
    """Control lines of the transient that writes every bias current"""
    # Run half a cycle past the last whole cycle. ngspice's last step to the stop
    # time is short, and it moved the last one-cycle mean by up to 0.68 nA at tt.
    stop = (cycles + 0.5) * PERIOD
    currents = " ".join(leakage.column(instance) for instance in instances)
    saved = " ".join(f"{leakage.source_name(instance)}#branch" for instance in instances)
    return [".control", "set wr_singlescale", "set wr_vecnames", f"save {saved}",
            f"tran {STEP:.9g} {stop:.12g}", f"wrdata {leakage.DATA_FILE} {currents}", ".endc", ".end"]


def deck(header, netlist, lines, ics, cycles, instances):
    return "\n".join([f"* leakage bench: bias currents of the gate drivers, {cycles} cycles", f'.include "{header}"',
                      f'.include "{netlist}"', *lines, ics, *control(cycles, instances)]) + "\n"


def bench_lines(text, state, taps, swings):
    """Sources, driver instances and gate loads of the bench, the .ic values, and the instances in order

    swings maps each x and y node of the state to its fitted amplitude and phase.
    """
    found = drivers(text)
    nodes = state["nodes"]
    sines, rails, outputs, lines, ics, instances = {}, {}, {}, [], {}, []

    # Hold each driver's stage nodes, rail and bias node
    for instance, model, nets in found:
        for port, net in nets.items():
            key = state_key(net)
            if port in SWING_PORTS:
                if key not in swings or key not in nodes:
                    raise LeakageError(f"{instance} has {port} on {net}, which is no x or y node of the state")
                sines[net] = key
            elif port in RAIL_PORTS:
                if net != "gnd" and key not in nodes:
                    raise LeakageError(f"{instance} has {port} on {net}, which is no stage output of the state")
                rails[net] = key
            elif port in OUTPUT_PORTS:
                if key not in state["offsets"]:
                    raise LeakageError(f"{instance} has {port} on {net}, which has no offset in the state")
                outputs[net] = (key, state_key(nets["vb"]))
            elif port != "vb":
                raise LeakageError(f"{instance} is a {model} with a port {port} that the bench does not know")
        tap = state_key(nets["vb"])
        if tap not in taps:
            raise LeakageError(f"{instance} has vb on {nets['vb']}, which is not one of the taps {', '.join(taps)}")
        lines.append(bias_line(instance, taps[tap]))
        lines.append(f"{instance} " + " ".join(f"bias_{instance}" if port == "vb" else bench_net(net)
                                                for port, net in nets.items()) + f" {model}")
        instances.append(instance)

    # Load each driver output with the block's devices on it, the gates of the
    # stage transistors. Without that load the stage-1 PMOS driver swung more and
    # drew 0.94 nA instead of 0.18 nA after 3,000 cycles at ss_cold (state file
    # of commit 906a07b).
    devices, _ = block_devices(text)
    held = set(sines) | set(rails) | set(outputs) | {"gnd"}
    driver_names = {instance for instance, _, _ in found}
    loads = 0
    for instance, nets, model, parameters in devices:
        if instance in driver_names or not set(nets) & set(outputs):
            continue
        if model is None or not set(nets) <= held:
            raise LeakageError(f"{instance} of the block sits on a driver output and on nets that the bench does "
                               f"not hold: {' '.join(nets)}")
        lines.append(" ".join([instance, *map(bench_net, nets), model, *parameters]))
        loads += 1

    # Sources of the stage nodes and rails
    sources = [f"vnode_{net} {net} 0 dc 0 sin({nodes[key]:.9g} {swings[key]['amplitude']:.9g} {FREQUENCY:g} 0 0 "
               f"{swings[key]['phase']:.9g})" for net, key in sines.items()]
    sources += [f"vnode_{net} {net} 0 dc {nodes[key]:.9g}" for net, key in rails.items() if net != "gnd"]

    # Start each output at its tap plus the state's offset, as the warm bench does
    for net, (key, tap) in outputs.items():
        ics[net] = taps[tap] + state["offsets"][key]
    return sources + lines, states.ic_lines(ics), instances, loads


# Runs

# The x and y nodes (and kx and ky of the boosted cells) are held as sines at
# the DC level of the state file, with the amplitude and phase of the
# fundamental fitted over the last 20 cycles of a short recorded warm run from
# the same state. That run's source starts at phase 0, as the bench's time does.
# A sine keeps each node's own swing and phase without the block's stages, and
# every corner and mismatch sample gets its own fit. Against the x and y nodes
# of recorded warm runs of 300 cycles the sines stayed within 2.5 to 5.2 mV rms
# at tt and 8.0 to 9.6 mV rms at ff_hot (mostly the second harmonic), against a
# swing of 0.18 to 0.20 V.
def measure_swings(folder, header, netlist, state, taps, cycles=SWING_CYCLES):
    """Fitted fundamental of every x and y node in a short recorded warm run"""
    warm.transient(folder, header, netlist, warm.start_values(state, taps), cycles, True)
    nets = warm.read_nets(folder)
    return {node: leakage.fundamental(nets["time"], nets[node]) for node in states.xy_nodes(states.BLOCK)}


def run(folder, header, netlist, state, cycles=CYCLES):
    """Run the bench; returns {instance: driver figure} and the tap of each instance"""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    print(f"leakage: warm DC step for the taps in {folder}", flush=True)
    taps = warm.solve_taps(folder, header, netlist, state)
    print("leakage: taps " + " ".join(f"{tap.split('.')[-1]} {value:.5f}" for tap, value in taps.items()), flush=True)

    print(f"leakage: recorded warm run of {SWING_CYCLES} cycles for the x and y swings", flush=True)
    swings = measure_swings(folder, header, netlist, state, taps)
    for node, fit in swings.items():
        print(f"leakage: {node} {state['nodes'][node]:.4f} V + {fit['amplitude']:.4f} V at "
              f"{fit['phase']:+.2f} degrees, residual {fit['residual'] * 1e3:.2f} mV rms", flush=True)

    text = Path(netlist).read_text()
    lines, ics, instances, loads = bench_lines(text, state, taps, swings)
    print(f"leakage: {len(instances)} drivers and {loads} gate loads, {cycles} cycles at {DIVISIONS} steps a cycle",
          flush=True)
    warm.run_ngspice(folder, "leakage", deck(header, netlist, lines, ics, cycles, instances))
    times, currents = leakage.read_currents(folder / leakage.DATA_FILE, instances)
    taps_of = {instance: nets["vb"] for instance, _, nets in drivers(text)}
    return {instance: leakage.driver_figure(times, currents[instance]) for instance in instances}, taps_of


def report(found, taps_of):
    """Print one line for each driver and the largest current, or say why there is none"""
    for instance, figure in found.items():
        means = figure["means"]
        if figure["current"] is None:
            window = min(leakage.SETTLE_CYCLES, len(means) - 1)
            move = (means[-1] - means[-1 - window]) * 1e9
            print(f"leakage: {instance} ({taps_of[instance]}) did not settle within {len(means)} cycles, "
                  f"{means[-1] * 1e9:+.4f} nA over the last cycle, moving {move:+.4f} nA over the last {window}")
        else:
            print(f"leakage: {instance} ({taps_of[instance]}) {figure['current'] * 1e9:+.4f} nA, "
                  f"settled at cycle {figure['settled_cycle']}")
    worst = leakage.largest({instance: figure["current"] for instance, figure in found.items()})
    if worst is None:
        print("leakage: a driver did not settle within the run, so no value is printed")
        return
    instance, current = worst
    print(f"leakage: largest on {instance} ({taps_of[instance]}), {current * 1e9:+.4f} nA drawn")
    print(f"bias_node = {abs(current) * 1e9:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cycles", type=int, default=CYCLES, help=f"RF cycles of the transient (default {CYCLES})")
    warm.add_bench_arguments(parser)
    parser.add_argument("--state", help="state file (default benches/states/CORNER.toml)")
    args = parser.parse_args(argv)

    # Refuse a run without its inputs
    missing = warm.missing_input(args)
    if not missing and args.cycles <= leakage.SETTLE_CYCLES + operating.MEASURED_CYCLES:
        missing = f"{args.cycles} cycles hold no settle window and measurement"
    if missing:
        print(f"leakage: FAIL: {missing}")
        return 1

    try:
        state = states.read(args.state or warm.state_path(args.corner))
        found, taps_of = run(args.folder, Path(args.header).resolve(), Path(args.netlist).resolve(), state,
                             args.cycles)
        report(found, taps_of)
    except (LeakageError, states.StateError, warm.WarmError, WaveformError) as error:
        print(f"leakage: FAIL: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
