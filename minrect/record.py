"""Recorded states of the block at every corner"""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from minrect import spice, states, warm
from minrect.post import operating
from minrect.post.waveform import WaveformError, cycle_means, read_wrdata


SWITCH_LEVEL = 0.90
HOLD_AFTER = 2e-6
START_CYCLES = 18300          # 20 us of RF cycles
OPERATING_CYCLES = 4000
ESTIMATE_CYCLES = 10000
PASSES = 6
SMALLEST_STEP = 0.15
QUICK_SETTLE = 250
START_FILE = "start.txt"
START_CIRCUIT = Path(__file__).resolve().parent.parent / "benches" / "startup.sp"
SINK = 4e-6
COMMAND = "make states"

# Estimated output of each corner, and the estimated driver offsets
ESTIMATED_VDC = {"tt": 1.16, "ss_cold": 1.25, "ff_hot": 1.22}
OFFSET_N = 0.18
OFFSET_P = -0.168
XY_ABOVE_VL = 0.19


class RecordError(Exception):
    """A run that cannot give a state"""


def estimate(corner):
    """Stage outputs at even shares, x and y at VL plus half the swing, and the mean driver offsets"""
    output = ESTIMATED_VDC[corner]
    shares = {f"xdut.v{stage}": output * stage / 4 for stage in (1, 2, 3)} | {"vdc": output}
    nodes = dict(shares)
    nodes["rf_p"] = nodes["rf_n"] = XY_ABOVE_VL
    for stage in (2, 3, 4):
        low = shares[f"xdut.v{stage - 1}"]
        nodes[f"xdut.x{stage}"] = nodes[f"xdut.y{stage}"] = low + XY_ABOVE_VL
    offsets = {output_net: OFFSET_N if ".gn" in output_net else OFFSET_P for output_net in states.DRIVER_TAPS}
    return nodes, offsets


def start_circuit(phase, sink):
    """The circuit of the start benches with its source phase (degrees), sink (A) and switch level"""
    return f".param phase={phase:.9g} sink={sink:g} level={SWITCH_LEVEL:g}\n" + START_CIRCUIT.read_text()


def start_deck(header, netlist, cycles):
    """Zero-state start with a latching 4 uA sink; measures the switch nets and the last 20 cycles"""
    period = operating.PERIOD
    stop = cycles * period
    lines = [f"* zero-state start with the sink behind a latching switch at {SWITCH_LEVEL} V",
             f'.include "{header}"', f'.include "{netlist}"', start_circuit(0, SINK),
             ".control", "set wr_singlescale", "set wr_vecnames",
             f"tran {warm.STEP:g} {stop:.9g}",
             f"wrdata {START_FILE} v(vdc) v(on)",
             f"meas tran tswitch when v(vdc)={SWITCH_LEVEL} rise=1"]
    lines += [f"meas tran sw{index} find v({net}) at=tswitch" for index, net in enumerate(states.SWITCH_NETS)]
    window = f"from={stop - operating.MEASURED_CYCLES * period:.9g} to={stop:.9g}"
    lines += [f"meas tran end{index} avg v({node}) {window}" for index, node in enumerate(states.NODES)]
    lines += [f"meas tran out{index} avg v({output}) {window}" for index, output in enumerate(states.DRIVER_TAPS)]
    lines += [f"meas tran tap{index} avg v({tap}) {window}" for index, tap in enumerate(states.TAPS)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def measures(log):
    """{name: value} of the measure lines of an ngspice log"""
    found = {}
    for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", log):
        try:
            found[name.lower()] = float(value)
        except ValueError:
            continue
    return found


def crossing(times, values, level=SWITCH_LEVEL):
    """First time at which values rise to level, interpolated, or None"""
    above = np.nonzero(np.asarray(values) >= level)[0]
    if above.size == 0:
        return None
    index = int(above[0])
    if index == 0:
        raise WaveformError(f"the output starts at or above {level} V, so this is no zero-state start")
    t0, t1, v0, v1 = times[index - 1], times[index], values[index - 1], values[index]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def hold(times, values, switch, after=HOLD_AFTER, period=operating.PERIOD):
    """One-cycle mean of the output one period from switch plus after, or None if the run ends first"""
    start = switch + after
    if start + period > times[-1]:
        return None
    means = cycle_means(times, values, period, start)
    return float(means[0])


def zero_start(folder, header, netlist, cycles=START_CYCLES):
    """Run the start; returns its switch time, hold, switch nets and end state"""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    log = warm.run_ngspice(folder, "start", start_deck(header, netlist, cycles))
    found = measures(log)
    wanted = [f"end{index}" for index in range(len(states.NODES))] + [f"out{index}" for index in range(len(states.DRIVER_TAPS))]
    wanted += [f"tap{index}" for index in range(len(states.TAPS))]
    missing = [name for name in wanted if name not in found]
    if missing:
        raise RecordError(f"the start's measures {', '.join(missing[:4])} failed; see {folder / 'start.log'}")
    table = read_wrdata(folder / START_FILE, 3)
    times, output = table[:, 0], table[:, 1]
    switch = crossing(times, output)
    result = {"switch": switch, "hold": None, "nets": None,
              "end": {node: found[f"end{index}"] for index, node in enumerate(states.NODES)},
              "offsets": {output_net: found[f"out{index}"] - found[f"tap{states.TAPS.index(tap)}"]
                          for index, (output_net, tap) in enumerate(states.DRIVER_TAPS.items())},
              "end_vdc": float(cycle_means(times, output, operating.PERIOD)[-1])}
    if switch is not None:
        missing = [f"sw{index}" for index in range(len(states.SWITCH_NETS)) if f"sw{index}" not in found]
        if "tswitch" not in found or missing:
            raise RecordError(f"the switch measures {', '.join((['tswitch'] if 'tswitch' not in found else []) + missing[:4])} "
                              f"failed; see {folder / 'start.log'}")
        if abs(found["tswitch"] - switch) > 1e-10:
            raise RecordError(f"ngspice put the switch at {found['tswitch']:g} s and the waveform at {switch:g} s")
        result["hold"] = hold(times, output, switch)
        result["nets"] = {net: found[f"sw{index}"] for index, net in enumerate(states.SWITCH_NETS)}
    return result


def step_fraction(starts, ends, smallest=SMALLEST_STEP):
    """Share of the way from a run's start to its end for the next start, from the output of the last two runs

    The slope of end against start comes from the last two runs, and the step
    1 / (1 - slope) lands where a straight line through them meets end = start.
    """
    if len(starts) != len(ends) or not starts:
        raise RecordError(f"{len(starts)} starts against {len(ends)} ends of the operating runs")
    if len(starts) < 2 or starts[-1] == starts[-2]:
        return 1.0
    slope = (ends[-1] - ends[-2]) / (starts[-1] - starts[-2])
    if slope >= 1:
        return 1.0
    return float(min(1.0, max(smallest, 1 / (1 - slope))))


def settled_state(folder):
    """Stage outputs, x and y nodes and driver offsets over the last 20 cycles of a recording run"""
    nets = warm.read_nets(folder)
    times = nets["time"]
    means = {net: cycle_means(times, nets[net], operating.PERIOD, times[0])[-operating.MEASURED_CYCLES:].mean()
             for net in warm.record_nets()}
    nodes = {node: float(means[node]) for node in states.NODES}
    offsets = {output: float(means[output] - means[tap]) for output, tap in states.DRIVER_TAPS.items()}
    return nodes, offsets


def corner_run(corner, base, netlist, cycles, estimate_cycles):
    """Every run of one corner; returns (state arguments, failure or None)"""
    folder = Path(base) / corner
    folder.mkdir(parents=True, exist_ok=True)
    header = (folder / "header.spice").resolve()
    header.write_text(spice.corner_header(corner))
    netlist = Path(netlist).resolve()
    print(f"states: {corner}: zero-state start of {START_CYCLES} cycles in {folder / 'start'}", flush=True)
    start = zero_start(folder / "start", header, netlist)
    notes, failure = [], None
    if start["switch"] is None:
        failure = f"the output never reached {SWITCH_LEVEL} V in the zero-state start"
    elif start["hold"] is None or start["hold"] < SWITCH_LEVEL:
        hold_text = "the run ended first" if start["hold"] is None else f"{start['hold']:.4f} V"
        failure = f"the output did not hold after the switch ({hold_text} at switch plus 2 us)"
    if start["switch"] is not None:
        notes.append(f"Zero-state start: output first at {SWITCH_LEVEL:.2f} V at {start['switch'] * 1e6:.3f} us, "
                     + (f"{start['hold']:.4f} V at switch plus 2 us" if start["hold"] is not None else "no hold value"))
    notes.append(f"Zero-state start: output {start['end_vdc']:.4f} V over the last cycle of {START_CYCLES}")
    for note in notes:
        print(f"states: {corner}: {note}", flush=True)

    # Run warm from the end of the start, or from estimates where the start did not hold
    if failure is None:
        initial = {"nodes": start["end"], "offsets": start["offsets"]}
        source, length = f"warm operating run of {cycles} cycles from the end of the zero-state start", cycles
    else:
        nodes, offsets = estimate(corner)
        initial = {"nodes": nodes, "offsets": offsets}
        source = f"warm operating run of {estimate_cycles} cycles from estimates, because {failure}"
        length = estimate_cycles
    print(f"states: {corner}: {source}", flush=True)

    # Rerun from each recorded state until a run from it settles at once, so that
    # the state is one that the warm bench itself holds, taps from the DC point included
    starts, ends, best = [], [], None
    for attempt in range(1, PASSES + 1):
        run_folder = folder / f"operating{attempt}"
        _, found, _ = warm.run(run_folder, header, netlist, initial, length, record=True)
        nodes, offsets = settled_state(run_folder)
        if found is None:
            notes.append(f"Operating run {attempt}: not settled within {length} cycles; state from its last 20 cycles")
        else:
            notes.append(f"Operating run {attempt}: settled at cycle {found['settled_cycle']}, vdc {found['vdc']:.4f} V, "
                         f"pce {found['pce']:.2f} %; state from its last 20 cycles")
        print(f"states: {corner}: {notes[-1]}", flush=True)
        if found is not None and (best is None or found["settled_cycle"] < best[0]):
            best = (found["settled_cycle"], attempt, nodes, offsets)
        if found is not None and found["settled_cycle"] <= QUICK_SETTLE:
            break
        if attempt == PASSES:
            continue

        # Step towards the state that a run ends where it began; a plain rerun from
        # the end overshoots where the end swings to the other side (ss_cold)
        ends.append(nodes["vdc"])
        starts.append(initial["nodes"]["vdc"])
        fraction = step_fraction(starts, ends)
        if fraction < 1:
            notes.append(f"Operating run {attempt + 1} starts {fraction:.2f} of the way from run {attempt}'s start "
                         f"to its end")
            print(f"states: {corner}: {notes[-1]}", flush=True)
        initial = {key: {name: initial[key][name] + fraction * (end[name] - initial[key][name]) for name in end}
                   for key, end in (("nodes", nodes), ("offsets", offsets))}
        length = cycles
    else:
        problem = f"no run of {PASSES} settled within {QUICK_SETTLE} cycles of its own start"
        failure = f"{failure}; {problem}" if failure else problem

        # Keep the state of the run that settled soonest, since the last one may have swung away
        if best is not None:
            _, kept, nodes, offsets = best
            notes.append(f"State from the end of operating run {kept}, which settled soonest")
    source += f", then {attempt - 1} more from the states it recorded" if attempt > 1 else ""
    switch = {"time": start["switch"], "nets": start["nets"]} if start["nets"] else None
    return dict(corner=corner, source=source, nodes=nodes, offsets=offsets, switch=switch, notes=notes), failure


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", default=list(spice.corners()))
    parser.add_argument("--netlist", default=str(states.NETLIST))
    parser.add_argument("--out", default="build/states", help="run folder")
    parser.add_argument("--states", default=str(states.FOLDER), help="folder of the state files")
    parser.add_argument("--cores", default="", help="cores for the runs, such as 2-7 (default: any)")
    parser.add_argument("--cycles", type=int, default=OPERATING_CYCLES)
    parser.add_argument("--estimate-cycles", type=int, default=ESTIMATE_CYCLES)
    args = parser.parse_args(argv)

    netlist = Path(args.netlist)
    if not netlist.is_file():
        print(f"states: FAIL: no netlist {netlist}; run make netlists first")
        return 1
    text = netlist.read_text()
    cores = parse_cores(args.cores)

    # Run the corners side by side, one core each where cores are given
    with ThreadPoolExecutor(max_workers=len(args.corners)) as pool:
        jobs = {corner: pool.submit(run_in_process, corner, args, cores[index % len(cores)] if cores else None)
                for index, corner in enumerate(args.corners)}
        outcomes = {corner: job.result() for corner, job in jobs.items()}

    failed = [corner for corner, code in outcomes.items() if code != 0]
    for corner in args.corners:
        if corner in failed and not Path(args.states, f"{corner}.toml").is_file():
            print(f"states: {corner}: no state file was written")
    if failed:
        print(f"states: FAIL: {', '.join(failed)} did not hold after the switch or did not settle")
        return 1
    print(f"states: every corner held and settled; state files in {args.states} fit {netlist}"
          f" ({states.netlist_hash(text)[:12]})")
    return 0


def parse_cores(text):
    cores = []
    for part in filter(None, text.split(",")):
        low, _, high = part.partition("-")
        cores += list(range(int(low), int(high or low) + 1))
    return cores


def run_in_process(corner, args, core):
    """One corner in its own Python process on its own core; its lines name the corner"""
    command = [sys.executable, "-m", "minrect.record", "--one", corner, "--netlist", args.netlist,
               "--out", args.out, "--states", args.states, "--cycles", str(args.cycles),
               "--estimate-cycles", str(args.estimate_cycles)]
    if core is not None:
        command = ["taskset", "-c", str(core)] + command
    done = subprocess.run(command, stdin=subprocess.DEVNULL)
    return done.returncode


def one(argv):
    """Record one corner: the work of one process"""
    parser = argparse.ArgumentParser()
    parser.add_argument("--one", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--states", required=True)
    parser.add_argument("--cycles", type=int, required=True)
    parser.add_argument("--estimate-cycles", type=int, required=True)
    args = parser.parse_args(argv)
    text = Path(args.netlist).read_text()

    # Load the kit's compiled models in every ngspice run of this corner
    init = Path(args.out) / args.one
    init.mkdir(parents=True, exist_ok=True)
    spice.write_spiceinit(init)
    os.environ["SPICE_USERINIT_DIR"] = str(init.resolve())
    try:
        found, failure = corner_run(args.one, args.out, args.netlist, args.cycles, args.estimate_cycles)
    except (RecordError, warm.WarmError, WaveformError, states.StateError, spice.KitError) as error:
        print(f"states: {args.one}: FAIL: {error}")
        return 1
    notes = found.pop("notes")
    if failure:
        notes.append(f"make states failed at this corner: {failure}")
    path = Path(args.states) / f"{args.one}.toml"
    states.write(path, netlist_text=text, command=COMMAND, notes=notes, **found)
    print(f"states: {args.one}: wrote {path}")
    if failure:
        print(f"states: {args.one}: FAIL: {failure}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(one(sys.argv[1:]) if "--one" in sys.argv else main())
