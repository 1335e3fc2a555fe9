"""Recorded states of the block at every corner"""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from minrect import points, spice, states, warm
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
PEER_VDC = 0.90
OFFSET_N = 0.18
OFFSET_P = -0.168
XY_ABOVE_VL = 0.19
OUTER_SWING_HALF = 0.17


class RecordError(Exception):
    """A run that cannot give a state"""


def estimate(corner, output=None, design=states.BLOCK):
    """Stage outputs at even shares, x and y at VL plus half the swing, and the mean driver offsets"""
    output = ESTIMATED_VDC[corner] if output is None else output
    shares = {f"xdut.v{stage}": output * stage / 4 for stage in (1, 2, 3)} | {"vdc": output}
    nodes = dict(shares)
    nodes["rf_p"] = nodes["rf_n"] = XY_ABOVE_VL
    for stage in (2, 3, 4):
        low = shares[f"xdut.v{stage - 1}"]
        nodes[f"xdut.x{stage}"] = nodes[f"xdut.y{stage}"] = low + XY_ABOVE_VL
    if design == states.BLOCK:
        nodes.update({"xdut.x0": -OUTER_SWING_HALF, "xdut.y0": -OUTER_SWING_HALF,
                      "xdut.x5": output + OUTER_SWING_HALF, "xdut.y5": output + OUTER_SWING_HALF})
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


def settled_state(folder, design=states.BLOCK):
    """Stage outputs, x and y nodes and driver offsets over the last 20 cycles of a recording run"""
    nets = warm.read_nets(folder, design)
    times = nets["time"]
    means = {net: cycle_means(times, nets[net], operating.PERIOD, times[0])[-operating.MEASURED_CYCLES:].mean()
             for net in warm.record_nets(design)}
    nodes = {node: float(means[node]) for node in states.stage_nodes(design)}
    offsets = {output: float(means[output] - means[tap]) for output, tap in states.driver_taps(design).items()}
    return nodes, offsets


def settle(folder, header, netlist, initial, length, cycles, vrf=warm.VRF, label="operating run", tag=""):
    """Warm runs from initial until one settles within QUICK_SETTLE cycles of its own start

    Returns the state arguments (nodes, offsets), the notes, and a problem or None.
    Reruns start from the state that the run before recorded, and keep the state
    of the run that settled soonest.
    """
    design = initial.get("design", states.BLOCK)
    notes, starts, ends, best = [], [], [], None
    for attempt in range(1, PASSES + 1):
        run_folder = Path(folder) / f"{label.split()[0]}{attempt}"
        title = label[0].upper() + label[1:]
        name = f"{title} {attempt}"

        # Keep the state of the runs before a void rerun; a void first run has none
        try:
            _, found, _ = warm.run(run_folder, header, netlist, initial, length, record=True, vrf=vrf)
        except warm.WarmError as error:
            if attempt == 1:
                raise
            notes.append(f"{name}: void ({error})")
            print(f"states: {tag}: {notes[-1]}", flush=True)
            break
        nodes, offsets = settled_state(run_folder, design)
        if found is None:
            notes.append(f"{name}: not settled within {length} cycles; state from its last 20 cycles")
        else:
            notes.append(f"{name}: settled at cycle {found['settled_cycle']}, vdc {found['vdc']:.4f} V, "
                         f"pce {found['pce']:.2f} %; state from its last 20 cycles")
        print(f"states: {tag}: {notes[-1]}", flush=True)
        if found is not None and (best is None or found["settled_cycle"] < best[0]):
            best = (found["settled_cycle"], attempt, nodes, offsets)
        if found is not None and found["settled_cycle"] <= QUICK_SETTLE:
            return (nodes, offsets), notes, None, attempt
        if attempt == PASSES:
            break

        # Step towards the state that a run ends where it began; a plain rerun from
        # the end overshoots where the end swings to the other side (ss_cold)
        ends.append(nodes["vdc"])
        starts.append(initial["nodes"]["vdc"])
        fraction = step_fraction(starts, ends)
        if fraction < 1:
            notes.append(f"{title} {attempt + 1} starts {fraction:.2f} of the way from run "
                         f"{attempt}'s start to its end")
            print(f"states: {tag}: {notes[-1]}", flush=True)
        initial = {"design": design,
                   "nodes": {key: value + fraction * (nodes[key] - value) for key, value in initial["nodes"].items()},
                   "offsets": {key: value + fraction * (offsets[key] - value) for key, value in initial["offsets"].items()}}
        length = cycles

    # Keep the state of the run that settled soonest, since the last one may have swung away
    problem = f"no run of {PASSES} settled within {QUICK_SETTLE} cycles of its own start"
    if best is not None:
        _, kept, nodes, offsets = best
        notes.append(f"State from the end of {label} {kept}, which settled soonest")
    return (nodes, offsets), notes, problem, PASSES


def walk_plan(corner, design, levels, operating_state):
    """Where a walk over levels starts and the order of its levels

    The block walks up and then down from its operating state at 0.40 V, so that
    each level starts from the end of its neighbour. The peer starts from even
    shares of 0.90 V at its highest level, where it holds its output, and walks
    down. Returns the origin, the first state and the lists of levels in order.
    """
    if design == states.BLOCK:
        origin = states.OPERATING_VRF
        first = {"design": design, "nodes": operating_state["nodes"], "offsets": operating_state["offsets"]}
        return origin, first, [sorted(level for level in levels if level >= origin),
                               sorted((level for level in levels if level < origin), reverse=True)]
    first = {"design": design, "nodes": estimate(corner, PEER_VDC, design)[0], "offsets": {}}
    return max(levels), first, [sorted(levels, reverse=True)]


def fits(path, netlist):
    """True when a state file fits the netlist; a file that lacks a node of it does not"""
    try:
        return states.check(path, netlist) == []
    except states.StateError:
        return False


def level_runs(corner, base, netlist, operating_state, cycles, estimate_cycles, state_folder, missing_only=False):
    """States of the block and the peer at the levels of benches/points.toml, walked as walk_plan orders them;
    returns the failures"""
    failures = []
    header = (Path(base) / corner / "header.spice").resolve()
    for design in states.DESIGNS:
        levels = points.levels(design, corner)
        design_netlist = states.netlist_path(design, Path(netlist).parent).resolve()
        if not design_netlist.is_file():
            raise RecordError(f"no netlist {design_netlist}; run make netlists first")
        text = design_netlist.read_text()
        origin, first, walks = walk_plan(corner, design, levels, operating_state)
        length = cycles if design == states.BLOCK else estimate_cycles
        for walk in walks:
            state, run_length = first, length
            for level in walk:
                short = f"{states.DESIGNS[design]}-{round(level * 1000)}"
                tag = f"{corner} {short}"
                path = Path(state_folder) / states.file_name(corner, design, level)

                # Keep a level already recorded from this netlist, and walk on from it
                if missing_only and path.is_file() and fits(path, netlist):
                    kept = states.read(path)
                    print(f"states: {tag}: kept {path}", flush=True)
                    state, run_length = {"design": design, "nodes": kept["nodes"], "offsets": kept["offsets"]}, cycles
                    continue
                print(f"states: {tag}: warm runs at VRF {level:g} V", flush=True)
                (nodes, offsets), notes, problem = settle(Path(base) / corner / short, header, design_netlist,
                                                          state, run_length, cycles, level, "level run", tag)[:3]
                if problem:
                    notes.append(f"make states failed here: {problem}")
                    failures.append(f"{short}: {problem}")
                states.write(path, corner, text, COMMAND, f"warm runs of {cycles} cycles walking from VRF "
                             f"{origin:g} V", nodes, offsets, notes=notes, design=design, vrf=level)
                print(f"states: {tag}: wrote {path}", flush=True)
                state, run_length = {"design": design, "nodes": nodes, "offsets": offsets}, cycles
    return failures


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
    (nodes, offsets), run_notes, problem, attempt = settle(folder, header, netlist, initial, length, cycles,
                                                           tag=corner)
    notes += run_notes
    if problem:
        failure = f"{failure}; {problem}" if failure else problem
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
    parser.add_argument("--levels-only", action="store_true",
                        help="keep each corner's operating state and record the other levels alone")
    parser.add_argument("--levels-missing", action="store_true",
                        help="with --levels-only, keep every level whose state file fits the netlist")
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
               "--estimate-cycles", str(args.estimate_cycles)] + (["--levels-only"] if args.levels_only else []) \
        + (["--levels-missing"] if args.levels_missing else [])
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
    parser.add_argument("--levels-only", action="store_true")
    parser.add_argument("--levels-missing", action="store_true")
    args = parser.parse_args(argv)
    text = Path(args.netlist).read_text()

    # Load the kit's compiled models in every ngspice run of this corner
    init = Path(args.out) / args.one
    init.mkdir(parents=True, exist_ok=True)
    spice.write_spiceinit(init)
    os.environ["SPICE_USERINIT_DIR"] = str(init.resolve())
    try:
        if args.levels_only:
            state = states.read(Path(args.states) / f"{args.one}.toml")
            found, failure = {"nodes": state["nodes"], "offsets": state["offsets"]}, None
            (Path(args.out) / args.one).mkdir(parents=True, exist_ok=True)
            (Path(args.out) / args.one / "header.spice").write_text(spice.corner_header(args.one))
        else:
            found, failure = corner_run(args.one, args.out, args.netlist, args.cycles, args.estimate_cycles)
            notes = found.pop("notes")
            if failure:
                notes.append(f"make states failed at this corner: {failure}")
            path = Path(args.states) / f"{args.one}.toml"
            states.write(path, netlist_text=text, command=COMMAND, notes=notes, **found)
            print(f"states: {args.one}: wrote {path}")

        # Walk to the other levels from the operating state
        failures = level_runs(args.one, args.out, args.netlist, {"nodes": found["nodes"], "offsets": found["offsets"]},
                              args.cycles, args.estimate_cycles, args.states, args.levels_missing)
    except (RecordError, warm.WarmError, WaveformError, states.StateError, spice.KitError,
            points.PointsError) as error:
        print(f"states: {args.one}: FAIL: {error}")
        return 1
    failures = ([failure] if failure else []) + failures
    if failures:
        print(f"states: {args.one}: FAIL: {'; '.join(failures)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(one(sys.argv[1:]) if "--one" in sys.argv else main())
