"""Long zero-state starts"""

import argparse
import math
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from minrect import record, spice, states, warm
from minrect.post import operating
from minrect.post.waveform import WaveformError, read_wrdata


ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "benches" / "longrun.toml"
LIMITS = ROOT / "signoff" / "rectifier.limits.toml"
REPORT = ROOT / "doc" / "longrun.txt"
COMMAND = "make longrun"

PERIOD = operating.PERIOD
SINK = operating.LOAD_CURRENT
VRF = states.OPERATING_VRF
HOLD_AFTER = record.HOLD_AFTER
MEASURED_CYCLES = 400
DRIFT_CYCLES = operating.MEASURED_CYCLES
MARK_CYCLES = 2000
DATA_FILE = "cycles.txt"
FIGURES_FILE = "figures.txt"

# Rows of the specification that judge a long run, and the figure of each
ROWS = {"vdc": "vdc_400", "pce": "pce_400", "drift": "settled", "hold": "startup_hold", "low": "startup_hold"}

# The source line of the start circuit, which a ramped case replaces
SOURCE = re.compile(r"^Vrf rf_p rf_n dc 0 sin\(0 0\.4 915meg 0 0 \{phase\}\)$", re.M)

# Bench nets that every run reduces, and the nets of a recording run
LEAN = ["vdc", "on"]
RECORDED = states.STAGE_OUTPUTS[:3] + states.OUTER_NODES + states.TAPS + list(states.DRIVER_TAPS)


class LongError(Exception):
    """A long run that cannot be judged"""


def read_cases(path=CASES):
    """(cycles, {name: case}) of the table of long runs, refusing a garbled one"""
    path = Path(path)
    if not path.is_file():
        raise LongError(f"no table of long runs {path}")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise LongError(f"{path} is garbled: {error}") from None
    cycles = data.get("cycles")
    if isinstance(cycles, bool) or not isinstance(cycles, int) or cycles <= MEASURED_CYCLES + DRIFT_CYCLES:
        raise LongError(f"{path}: cycles = {cycles!r} must be a whole number above {MEASURED_CYCLES + DRIFT_CYCLES}")
    corners = spice.corners()
    found = {}
    for case in data.get("case", []):
        name = case.get("name")
        if not isinstance(name, str) or not re.fullmatch(r"\w+", name) or name in found:
            raise LongError(f"{path}: case name {name!r} is missing, not a plain word or given twice")
        if case.get("corner") not in corners:
            raise LongError(f"{path}: case {name} names corner {case.get('corner')!r}, not one of {', '.join(corners)}")
        unknown = set(case) - {"name", "corner", "step", "ramp", "seed", "nets"}
        if unknown:
            raise LongError(f"{path}: case {name} has unknown keys {', '.join(sorted(unknown))}")
        step, ramp, seed = case.get("step"), case.get("ramp", 0.0), case.get("seed")
        for key, value in (("step", step), ("ramp", ramp)):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
                raise LongError(f"{path}: case {name} has {key} = {value!r}, not a number of seconds")
        if step <= 0 or step > PERIOD / 10:
            raise LongError(f"{path}: case {name} has a step of {step!r} s, not within (0, {PERIOD / 10:.3g}] s")
        if seed is not None and (isinstance(seed, bool) or not isinstance(seed, int) or seed < 1):
            raise LongError(f"{path}: case {name} has seed {seed!r}, not a whole number from 1")
        found[name] = {"name": name, "corner": case["corner"], "step": float(step), "ramp": float(ramp),
                       "seed": seed, "nets": bool(case.get("nets", False))}
    if not found:
        raise LongError(f"{path} names no case")
    return cycles, found


def read_limits(path=LIMITS):
    """{figure: (kind, limit)} of the rows that judge a long run, from the locked limits file"""
    try:
        rows = {row["name"]: row for row in tomllib.loads(Path(path).read_text()).get("spec", [])}
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise LongError(f"cannot read the rows of {path}: {error}") from None
    found = {}
    for figure, name in ROWS.items():
        row = rows.get(name)
        if row is None or ("min" in row) == ("max" in row):
            raise LongError(f"{path} has no row {name} with one limit")
        found[figure] = ("min", float(row["min"])) if "min" in row else ("max", float(row["max"]))
    return found


def circuit(ramp):
    """The start circuit, with a source whose amplitude rises over ramp seconds when ramp is given"""
    text = record.start_circuit(0, SINK)
    if len(SOURCE.findall(text)) != 1:
        raise LongError(f"{record.START_CIRCUIT} does not hold the one source line that the long runs expect")
    if not ramp:
        return text

    # Keep Vrf as the meter of the source current, in series with the ramped source
    lines = ["Vrf rf_p rf_ramp dc 0",
             f"Brf rf_ramp rf_n v = {VRF:g} * min(time / {ramp:.9g}, 1) * sin({2 * math.pi * operating.FREQUENCY:.12g} * time)"]
    return SOURCE.sub("\n".join(lines), text)


def nets(recorded):
    """Names of the reduced series, in the order of the data file's columns"""
    return ["energy"] + LEAN + (RECORDED if recorded else [])


def reduction(columns, stop, step, period=PERIOD):
    """Control lines: the transient, running integrals of every series, one point per cycle"""
    saved = " ".join(f"v({net})" for net in columns[1:])
    names = [f"int_{index}" for index in range(len(columns))]
    lines = ["set numdgt=15", f"save v(rf_p) v(rf_n) i(vrf) {saved}", f"tran {period:.15g} {stop:.15g} 0 {step:.6g}",

             # Integrate the delivered power as minus voltage times the current into Vrf
             f"let {names[0]} = integ(-v(rf_p,rf_n) * i(vrf))"]
    lines += [f"let {name} = integ(v({net}))" for name, net in zip(names[1:], columns[1:])]
    lines += [f"linearize {' '.join(names)}", f"wrdata {DATA_FILE} {' '.join(names)}"]
    return lines


def deck(case, cycles, header, netlist):
    """Text of one long run's deck"""
    stop = cycles * PERIOD
    lines = [f"* long zero-state start {case['name']}: {case['corner']}, {cycles} cycles, step {case['step']:g} s",
             f'.include "{header}"', f'.include "{netlist}"', circuit(case["ramp"]),
             ".control", "set wr_singlescale", "set wr_vecnames",
             *reduction(nets(case["nets"]), stop, case["step"]), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def cycle_table(path, columns, cycles, period=PERIOD):
    """{series: one-cycle means} from the file of running integrals at every cycle edge"""
    table = read_wrdata(path, len(columns) + 1)
    if table.shape[0] != cycles + 1:
        raise LongError(f"{path} holds {table.shape[0]} cycle edges, not the {cycles + 1} of {cycles} cycles")
    edges = period * np.arange(cycles + 1)
    if np.max(np.abs(table[:, 0] - edges)) > period * 1e-6:
        raise LongError(f"{path} has times that are not the cycle edges")
    if not np.all(np.isfinite(table)):
        raise LongError(f"{path} holds NaN or infinite values")
    return {name: np.diff(table[:, index + 1]) / period for index, name in enumerate(columns)}


def switch_cycle(on):
    """(index of the cycle in which the switch closed, time of closing) or None"""
    closed = np.nonzero(np.asarray(on) > 1e-3)[0]
    if closed.size == 0:
        return None
    index = int(closed[0])

    # Judge from the second cycle on, because the switch charges for part of the next
    after = np.asarray(on)[index + 2:]
    if after.size and after.min() < 0.999:
        raise LongError(f"the switch closed in cycle {index} but its cycle means fall to {after.min():.4f} later")

    # The switch charges within a small part of a cycle, so the part of its
    # cycle that it spent closed gives the time of closing
    return index, (index + 1 - float(np.clip(on[index], 0, 1))) * PERIOD


def figures(means, period=PERIOD, measured=MEASURED_CYCLES, drift_cycles=DRIFT_CYCLES, sink=SINK):
    """Figures of a long run from its one-cycle means; a figure that the run cannot give is None"""
    vdc = means["vdc"]
    count = len(vdc)
    if count <= measured + drift_cycles:
        raise LongError(f"{count} cycles are too few for the last {measured} and the drift")
    found = {"cycles": count, "switch": None, "hold": None, "low": None, "at_low": None}
    switch = switch_cycle(means["on"])
    if switch is not None:
        index, found["switch"] = switch
        first = int(math.ceil((found["switch"] + HOLD_AFTER) / period - 1e-9))
        if first < count:
            found["hold"] = float(vdc[first])
            lowest = first + int(np.argmin(vdc[first:]))
            found["low"], found["at_low"] = float(vdc[lowest]), lowest * period

    # Output, power and drift over the last whole cycles
    output = float(np.mean(vdc[-measured:]))
    power = float(np.mean(means["energy"][-measured:]))
    found["vdc"] = output
    found["pce"] = output * sink * float(np.mean(means["on"][-measured:])) / power * 100 if power > 0 else None
    found["power"] = power
    found["drift"] = abs(float(vdc[-1] - vdc[-1 - drift_cycles])) * 1e3
    return found


def judge(found, limits):
    """{figure: (value, limit text, met)}; a figure without a value is not met"""
    verdicts = {}
    for figure, (kind, limit) in limits.items():
        value = found.get(figure)
        met = value is not None and (value >= limit if kind == "min" else value <= limit)
        verdicts[figure] = (value, f"{kind} {limit:g} ({ROWS[figure]})", met)
    return verdicts


def trajectory(means, marks=MARK_CYCLES, measured=MEASURED_CYCLES, sink=SINK):
    """Rows of the output, PCE and driver offsets over the measured cycles before every mark"""
    rows = []
    for end in range(marks, len(means["vdc"]) + 1, marks):
        window = slice(end - measured, end)
        output = float(np.mean(means["vdc"][window]))
        power = float(np.mean(means["energy"][window]))
        row = {"us": end * PERIOD * 1e6, "vdc": output,
               "pce": output * sink * float(np.mean(means["on"][window])) / power * 100 if power > 0 else None}
        for node in states.OUTER_NODES:
            if node in means:
                row[node] = float(np.mean(means[node][window]))
        for output_net, tap in states.DRIVER_TAPS.items():
            if output_net in means:
                row[output_net] = float(np.mean(means[output_net][window]) - np.mean(means[tap][window]))
        rows.append(row)
    return rows


def lines_of(case, found, verdicts, rows):
    """Printed lines of one case"""
    lines = [f"longrun: {case['name']}: {found['cycles']} cycles at {case['corner']}, step {case['step'] * 1e12:g} ps"
             + (f", ramp {case['ramp'] * 1e6:g} us" if case["ramp"] else "")
             + (f", mismatch seed {case['seed']}" if case["seed"] else "")]
    if found["switch"] is None:
        lines.append("longrun: the switch never closed")
    else:
        lines.append(f"switch_time = {found['switch'] * 1e6:.4f}")
    for name in ("hold", "low", "vdc", "pce", "drift"):
        value = found[name]
        unit = {"hold": "V", "low": "V", "vdc": "V", "pce": "%", "drift": "mV"}[name]
        lines.append(f"{name} = {value:.6g}" if value is not None else f"longrun: {name} has no value")
        if name == "low" and value is not None:
            lines.append(f"longrun: lowest output after the hold at {found['at_low'] * 1e6:.2f} us")
    if any(net.startswith("xdut.") for row in rows for net in row):
        lines.append("longrun: over the 400 cycles before each time: x0, y0, x5 and y5 as cycle means, each driver output "
                     "as its cycle mean less its tap's, in mV")
    for row in rows:
        text = f"{row['us']:7.2f} us  vdc {row['vdc']:.4f} V  pce " + \
            (f"{row['pce']:5.1f} %" if row["pce"] is not None else "  -  ")
        offsets = [f"{net.split('.')[-1]} {value * 1e3:+.0f}" for net, value in row.items() if net.startswith("xdut.")]
        lines.append("longrun: " + text + ("  " + " ".join(offsets) if offsets else ""))
    missed = [f"{figure} {'-' if value is None else f'{value:.6g}'} against {limit}"
              for figure, (value, limit, met) in verdicts.items() if not met]
    lines.append(f"longrun: {case['name']}: " + ("PASS" if not missed else "FAIL: " + "; ".join(missed)))
    return lines


def run_case(case, cycles, netlist, folder, limits):
    """Run one case in folder, print and keep its lines; True when every row holds"""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spice.write_spiceinit(folder)
    header = folder / "header.spice"
    header.write_text(spice.corner_header(case["corner"], case["seed"]))
    (folder / DATA_FILE).unlink(missing_ok=True)
    print(f"longrun: {case['name']}: running in {folder}", flush=True)
    warm.run_ngspice(folder, "longrun", deck(case, cycles, header.resolve(), Path(netlist).resolve()))
    means = cycle_table(folder / DATA_FILE, nets(case["nets"]), cycles)
    found = figures(means)
    verdicts = judge(found, limits)
    lines = lines_of(case, found, verdicts, trajectory(means))
    (folder / FIGURES_FILE).write_text("\n".join(lines) + "\n")
    print("\n".join(lines), flush=True)
    return all(met for _, _, met in verdicts.values())


def write_report(cases, out, path=REPORT):
    """Write the table of every case from the figures files in out"""
    lines = ["Long zero-state starts of driven_gate_rectifier at schematic level",
             f"Generated by {COMMAND} (python3 -m minrect.longrun --report) from the runs in {out}; "
             "rewrite it with that command, never by editing.",
             f"Cases: {', '.join(cases)}", ""]
    for name in cases:
        figures_path = Path(out) / name / FIGURES_FILE
        if not figures_path.is_file():
            raise LongError(f"no figures of case {name} in {figures_path.parent}; run it first")
        lines += figures_path.read_text().splitlines() + [""]
    Path(path).write_text("\n".join(lines))
    print(f"longrun: wrote {path}")


def parse_cores(text):
    return record.parse_cores(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cases", nargs="*", help="names of benches/longrun.toml (default: every case)")
    parser.add_argument("--netlist", default=str(states.NETLIST))
    parser.add_argument("--out", default="build/longrun", help="run folder")
    parser.add_argument("--cases-file", default=str(CASES))
    parser.add_argument("--cycles", type=int, help="RF cycles of every run (default: the table's)")
    parser.add_argument("--cores", default="", help="cores for the runs, such as 2-7, one run a core")
    parser.add_argument("--report", action="store_true", help="write doc/longrun.txt from the runs in --out")
    args = parser.parse_args(argv)

    # Refuse a run without its inputs
    try:
        cycles, table = read_cases(args.cases_file)
        limits = read_limits()
        names = args.cases or list(table)
        unknown = [name for name in names if name not in table]
        if unknown:
            raise LongError(f"no case {', '.join(unknown)} in {args.cases_file}")
        if args.report:
            write_report(names, args.out)
            return 0
        if not Path(args.netlist).is_file():
            raise LongError(f"no netlist {args.netlist}; run make netlists first")
        cycles = args.cycles or cycles
        if cycles <= MEASURED_CYCLES + DRIFT_CYCLES:
            raise LongError(f"{cycles} cycles are too few for the last {MEASURED_CYCLES} and the drift")
    except (LongError, spice.KitError) as error:
        print(f"longrun: FAIL: {error}")
        return 1

    # Run the cases side by side, one core each
    cores = parse_cores(args.cores)

    def one(index, name):
        command = [sys.executable, "-m", "minrect.longrun", "--one", name, "--netlist", args.netlist,
                   "--out", args.out, "--cases-file", args.cases_file, "--cycles", str(cycles)]
        if cores:
            command = ["taskset", "-c", str(cores[index % len(cores)])] + command
        return subprocess.run(command, stdin=subprocess.DEVNULL).returncode

    with ThreadPoolExecutor(max_workers=len(cores) or 1) as pool:
        codes = dict(zip(names, pool.map(one, range(len(names)), names)))
    failed = [name for name, code in codes.items() if code != 0]
    print(f"longrun: {len(names) - len(failed)} of {len(names)} cases held every row"
          + (f"; failed: {', '.join(failed)}" if failed else ""))
    return 1 if failed else 0


def one_case(argv):
    """Run one case: the work of one process"""
    parser = argparse.ArgumentParser()
    parser.add_argument("--one", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--cases-file", required=True)
    parser.add_argument("--cycles", type=int, required=True)
    args = parser.parse_args(argv)
    try:
        _, table = read_cases(args.cases_file)
        held = run_case(table[args.one], args.cycles, args.netlist, Path(args.out) / args.one, read_limits())
    except (LongError, WaveformError, warm.WarmError, spice.KitError, KeyError) as error:
        print(f"longrun: {args.one}: FAIL: {error}")
        return 1
    return 0 if held else 1


if __name__ == "__main__":
    sys.exit(one_case(sys.argv[1:]) if "--one" in sys.argv else main())
