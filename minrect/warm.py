"""Warm operating bench in two steps"""

import argparse
import os
import subprocess
import sys
from pathlib import Path

from minrect import states
from minrect.post import operating
from minrect.post.waveform import WaveformError, read_wrdata


ROOT = Path(__file__).resolve().parent.parent
CIRCUIT = ROOT / "benches" / "operating.sp"
CYCLES = 1000
VRF = states.OPERATING_VRF
STEP = 54e-12
DC_FILE = "dc.txt"
DC_OPTIONS = ".option gmin=1e-15 vntol=1e-4"
NETS_FILE = "nets.txt"

# Lines of an ngspice log that void a run
FAILURES = ("Error", "ERROR", "error:", "Timestep too small", "simulation(s) aborted", "Fatal", "FATAL",
            "Transient op finished")


class WarmError(Exception):
    """A step that did not run cleanly"""


def circuit(design=states.BLOCK, vrf=VRF):
    """The design under test with the source and load at vrf"""
    if design not in states.DESIGNS:
        raise WarmError(f"no design {design}; the warm benches know {', '.join(states.DESIGNS)}")
    return f"Xdut rf_p rf_n vdc 0 {design}\n.param vrf={vrf:.9g}\n" + CIRCUIT.read_text()


def deck(title, header, netlist, ics, control, design=states.BLOCK, vrf=VRF):
    """Text of one step's deck"""
    return "\n".join([f"* {title}", f'.include "{header}"', f'.include "{netlist}"',
                      circuit(design, vrf), ics, ".control", "set wr_singlescale", "set wr_vecnames",
                      *control, ".endc", ".end"]) + "\n"


def run_ngspice(folder, name, text):
    """Run one deck in folder and return its log, refusing a failed or voided run"""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    ignored = states.ignored_ics(log)
    if ignored:
        raise WarmError(f"{name}: ngspice ignored .ic on the non-existent nodes {', '.join(ignored)}, "
                        f"so the run is void")
    if result.returncode != 0:
        raise WarmError(f"{name}: ngspice exited {result.returncode}; see {folder / name}.log")

    # The transient fallback of the DC search drops every .ic, so it voids the run too.
    # A failed measure is left to the caller, which checks each value it needs.
    for line in log.splitlines():
        if any(word in line for word in FAILURES) and "measure" not in line.lower():
            raise WarmError(f"{name}: ngspice printed '{line.strip()[:160]}'; see {folder / name}.log")
    return log


def solve_taps(folder, header, netlist, state, vrf=VRF):
    """Step 1: the taps of the DC point with the stage outputs and the x and y nodes set"""
    columns = " ".join(f"v({tap})" for tap in states.TAPS)

    # Lower gmin for this DC search alone. The chain carries a fraction of a nA at
    # ss_cold, so the default 1 pA/V on every junction is a large share of it, and
    # with the chain open the search then fell back to the transient op. Solve it
    # at a vntol of 100 uV too: at the benches' 1 uV the search from a collapsed
    # ss_cold state fell back the same way, and the taps it gives need no more.
    ics = states.ic_lines(state["nodes"]) + "\n" + DC_OPTIONS
    text = deck("warm operating bench, step 1: DC point", header, netlist, ics,
                [f"tran {STEP:g} {STEP:g}", f"wrdata {DC_FILE} {columns}"], vrf=vrf)
    run_ngspice(folder, "step1", text)
    table = read_wrdata(Path(folder) / DC_FILE, len(states.TAPS) + 1)
    if table[0, 0] != 0:
        raise WarmError(f"{DC_FILE} begins at {table[0, 0]:g} s, not at the DC point")
    return {tap: float(value) for tap, value in zip(states.TAPS, table[0, 1:])}


def start_values(state, taps):
    """Every .ic of step 2: the state's nodes, the taps, and each driver output at its tap plus its offset"""
    values = dict(state["nodes"])
    if not taps:
        return values
    values.update(taps)
    values.update({output: taps[tap] + state["offsets"][output] for output, tap in states.DRIVER_TAPS.items()})
    return values


def transient(folder, header, netlist, values, cycles, record=False, design=states.BLOCK, vrf=VRF):
    """Step 2: the operating run of cycles RF periods from values"""
    # Write a deck of its own, because an .ic line holds its node in every analysis
    # of a deck, and a driver output held in step 1 would drag its tap through a
    # boosted clamp. The same header draws the same mismatch sample.
    columns = ["v(vdc)", "v(rf_p,rf_n)", "i(vrf)"] + [f"v({tap})" for tap in states.taps(design)]
    control = [f"tran {STEP:g} {cycles * operating.PERIOD:.9g}", f"wrdata {operating.DATA_FILE} {' '.join(columns)}"]
    if record:
        control.append(f"wrdata {NETS_FILE} " + " ".join(f"v({net})" for net in record_nets(design)))
    text = deck(f"warm operating bench, step 2: {cycles} cycles", header, netlist, states.ic_lines(values), control,
                design, vrf)
    run_ngspice(folder, "step2", text)


def record_nets(design=states.BLOCK):
    """Nets that a recording run writes: stage outputs, x and y, taps and driver outputs"""
    return states.stage_nodes(design) + states.taps(design) + list(states.driver_taps(design))


def read_nets(folder, design=states.BLOCK):
    """Columns of a recording run by net name, with the time first"""
    nets = record_nets(design)
    table = read_wrdata(Path(folder) / NETS_FILE, len(nets) + 1)
    found = {"time": table[:, 0]}
    found.update({net: table[:, index + 1] for index, net in enumerate(nets)})
    return found


def state_path(corner, folder=None, design=states.BLOCK, vrf=VRF):
    return Path(folder or ROOT / states.FOLDER) / states.file_name(corner, design, vrf)


def run(folder, header, netlist, state, cycles=CYCLES, record=False, vrf=VRF):
    """Both steps; returns the taps of step 1 and the figures, or None for figures when the run does not settle

    The design is the state's. A design without taps (the peer) has no first step,
    and its second step holds .ic on the state's nodes alone.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    design = state.get("design", states.BLOCK)
    taps = {}
    if states.taps(design):
        print(f"warm: step 1, DC point in {folder}", flush=True)
        taps = solve_taps(folder, header, netlist, state, vrf)
        print("warm: taps " + " ".join(f"{tap.split('.')[-1]} {value:.5f}" for tap, value in taps.items()), flush=True)
    print(f"warm: step 2, {design} at VRF {vrf:g} V, {cycles} cycles", flush=True)
    transient(folder, header, netlist, start_values(state, taps), cycles, record, design, vrf)
    result = operating.read_run(folder / operating.DATA_FILE, states.taps(design))
    return taps, operating.figures(result), result


def add_bench_arguments(parser):
    """The corner, folder, header and netlist of a command bench, from the SIGNOFF variables by default"""
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"), help="default $SIGNOFF_CORNER")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="default $SIGNOFF_HEADER")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="default $SIGNOFF_NETLIST")


def level_state(corner, folder, design, vrf):
    """The state file of design at vrf, refusing one that records another design or level"""
    state = states.read(state_path(corner, folder, design, vrf))
    if abs(state["vrf"] - vrf) > 1e-9 or state["design"] != design:
        raise states.StateError(f"the state file for {design} at {vrf:g} V holds {state['design']} at "
                                f"{state['vrf']:g} V")
    return state


def missing_input(args):
    """What a bench run lacks of its corner, folder, header and netlist, or None"""
    for name in ("corner", "folder", "header", "netlist"):
        if not getattr(args, name):
            return f"no {name} given"
    for path in (args.header, args.netlist):
        if not Path(path).is_file():
            return f"no file {path}"
    return None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cycles", type=int, default=CYCLES, help="RF cycles of the transient (default 1000)")
    add_bench_arguments(parser)
    parser.add_argument("--state", help="state file (default benches/states/CORNER.toml)")
    parser.add_argument("--record", action="store_true", help=f"also write every labelled net to {NETS_FILE}")
    args = parser.parse_args(argv)

    # Refuse a run without its inputs
    missing = missing_input(args)
    if not missing and args.cycles <= operating.MEASURED_CYCLES:
        missing = f"{args.cycles} cycles hold no measurement"
    if missing:
        print(f"operating: FAIL: {missing}")
        return 1

    try:
        state = states.read(args.state or state_path(args.corner))
        _, found, result = run(args.folder, Path(args.header).resolve(), Path(args.netlist).resolve(), state,
                       args.cycles, args.record)
    except (states.StateError, WarmError, WaveformError, operating.BenchError) as error:
        print(f"operating: FAIL: {error}")
        return 1
    operating.report(found, result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
