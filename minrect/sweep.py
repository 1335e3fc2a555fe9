"""VRF sweep of the block with the 4 uA load"""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from minrect import points, record, spice, states, warm
from minrect.post import operating
from minrect.post import sweep as table
from minrect.post.waveform import WaveformError


FULL = [round(0.25 + 0.025 * index, 3) for index in range(19)]
FULL_CYCLES = 2000
FULL_RUNS = 3
TABLE = Path(__file__).resolve().parent.parent / "doc" / "sweep.txt"
COMMAND = "make sweep"


def point_line(row):
    """One line of the sweep: vrf, vdc, pce and drift, or that the run did not settle"""
    if row["vdc"] is None:
        return f"sweep: VRF {row['vrf']:.3f} V: not settled"
    return (f"sweep: VRF {row['vrf']:.3f} V: vdc {row['vdc']:.4f} V, pce {row['pce']:.2f} %, "
            f"drift {row['drift']:.3f} mV")


def bench(args):
    """The short list of CI, each point warm from its own state file"""
    rows = []
    for vrf in points.read(args.points)["sweep"]:
        state = warm.level_state(args.corner, args.states, states.BLOCK, vrf)
        folder = Path(args.folder) / f"vrf_{round(vrf * 1000)}"
        print(f"sweep: run at VRF {vrf:g} V in {folder}", flush=True)
        _, found, run = warm.run(folder, Path(args.header).resolve(), Path(args.netlist).resolve(), state,
                                 warm.CYCLES, vrf=vrf)
        operating.report(found, run, figures=False)
        rows.append({"vrf": vrf} | ({} if found is None else {name: found[name] for name in ("vdc", "pce", "drift")}))
        print(point_line(table.rows(rows[-1:])[0]), flush=True)
    return rows


def walk(corner, design, folder, netlist, cycles=FULL_CYCLES, runs=FULL_RUNS, levels=FULL):
    """Every level of levels for one design in the order of record.walk_plan, outside CI

    A level reruns from its own end, up to runs times, until a run settles.
    """
    folder = Path(folder) / corner / states.DESIGNS[design]
    folder.mkdir(parents=True, exist_ok=True)
    spice.write_spiceinit(folder)
    header = folder / "header.spice"
    header.write_text(spice.corner_header(corner))
    operating_state = states.read(warm.state_path(corner)) if design == states.BLOCK else None
    _, first, walks = record.walk_plan(corner, design, levels, operating_state)
    os.environ["SPICE_USERINIT_DIR"] = str(folder.resolve())
    rows = {}
    for direction in walks:
        state = first
        for vrf in direction:
            found = None
            for attempt in range(1, runs + 1):
                run_folder = folder / f"vrf_{round(vrf * 1000)}_{attempt}"

                # Walk on from the last state that a run recorded when a run is void
                try:
                    _, found, _ = warm.run(run_folder, header.resolve(), Path(netlist).resolve(), state, cycles,
                                           record=True, vrf=vrf)
                except warm.WarmError as error:
                    print(f"sweep: {corner} {states.DESIGNS[design]}: VRF {vrf:.3f} V, run {attempt} void: {error}",
                          flush=True)
                    break
                nodes, offsets = record.settled_state(run_folder, design)
                state = {"design": design, "nodes": nodes, "offsets": offsets}
                if found is not None:
                    break
            rows[vrf] = {"vrf": vrf, "runs": attempt} | ({} if found is None else
                        {name: found[name] for name in ("vdc", "pce", "drift", "settled_cycle")})
            print(f"sweep: {corner} {states.DESIGNS[design]}: {point_line(table.rows([rows[vrf]])[0])[7:]}", flush=True)
    return [rows[vrf] for vrf in sorted(rows)]


def write_table(path, results, netlists, kept=()):
    """The full sweep as a plain table, with the command and the netlists that made it"""
    lines = [f"# VRF sweep with the 4 uA load, written by {COMMAND} (python3 -m minrect.sweep --full)",
             f"# Warm runs of {FULL_CYCLES} cycles, each level from the end of the level before, rerun up to "
             f"{FULL_RUNS} times until settled",
             "# A dash: no run of the level settled, or a run was void (its DC point fell back to the transient op)",
             "# A negative vdc: the block cannot supply the 4 uA, and the bench's ideal sink pulls the output below gnd",
             "# The block has no limiter: an output above 1.6 V, the VDS_MAX and VDB_MAX of sg13_lv_nmos and sg13_lv_pmos "
             "in the kit's models, lies across the bias chain's devices, so such a row is simulated beyond the device "
             "rating and is not an operating point",
             *[f"# Walk kept from an earlier run of the same command (--keep-walks): {name}" for name in kept],
             *[f"# Netlist {name}: sha256 {states.netlist_hash(Path(netlist).read_text())[:12]}"
               for name, netlist in netlists.items()],
             "# design corner vrf_V vdc_V pce_pct drift_mV settled_cycle runs"]
    for (design, corner), rows in results.items():
        for row in rows:
            values = ["-" if row.get(name) is None else f"{row[name]:.4f}" if name == "vdc" else
                      f"{row[name]:.2f}" if name == "pce" else f"{row[name]:.3f}" if name == "drift" else str(row[name])
                      for name in ("vdc", "pce", "drift", "settled_cycle")]
            lines.append(f"{states.DESIGNS[design]} {corner} {row['vrf']:.3f} " + " ".join(values) + f" {row['runs']}")
    Path(path).write_text("\n".join(lines) + "\n")


def full(args):
    """make sweep: both designs at every corner over the full list, one process a core"""
    netlists = {design: states.netlist_path(design, Path(args.netlist_folder)) for design in states.DESIGNS}
    jobs = [(design, corner) for corner in spice.corners() for design in states.DESIGNS]
    cores = record.parse_cores(args.cores)

    kept = []

    def one(index_job):
        index, (design, corner) = index_job
        walked = Path(args.out) / corner / states.DESIGNS[design] / "walk.txt"
        if args.keep_walks and walked.is_file():
            print(f"sweep: kept the walk of {design} at {corner} in {walked}", flush=True)
            kept.append(f"{states.DESIGNS[design]} {corner}")
            return (design, corner), read_walk(walked)
        command = [sys.executable, "-m", "minrect.sweep", "--walk", corner, "--design", design,
                   "--netlist", str(netlists[design]), "--folder", args.out]
        if cores:
            command = ["taskset", "-c", str(cores[index % len(cores)])] + command
        import subprocess
        done = subprocess.run(command, stdin=subprocess.DEVNULL, capture_output=True, text=True)
        print(done.stdout, end="", flush=True)
        if done.returncode != 0:
            raise WaveformError(f"the walk of {design} at {corner} failed: {done.stdout[-300:]} {done.stderr[-300:]}")
        return (design, corner), read_walk(Path(args.out) / corner / states.DESIGNS[design] / "walk.txt")

    with ThreadPoolExecutor(max_workers=max(1, len(cores) or len(jobs))) as pool:
        results = dict(pool.map(one, enumerate(jobs)))
    write_table(args.table, {key: results[key] for key in jobs}, netlists, sorted(kept))
    print(f"sweep: wrote {args.table}")
    return 0


def read_walk(path):
    """Rows of one walk as written by --walk"""
    rows = []
    for line in Path(path).read_text().splitlines():
        vrf, vdc, pce, drift, settled, runs = line.split()
        value = lambda text, kind=float: None if text == "-" else kind(text)
        rows.append({"vrf": float(vrf), "vdc": value(vdc), "pce": value(pce), "drift": value(drift),
                     "settled_cycle": value(settled, int), "runs": int(runs)})
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    warm.add_bench_arguments(parser)
    parser.add_argument("--states", help="folder of the state files (default benches/states)")
    parser.add_argument("--points", default=str(points.FILE), help="table of levels (default benches/points.toml)")
    parser.add_argument("--full", action="store_true", help="the full list for both designs, outside CI")
    parser.add_argument("--walk", help="one corner of the full list (used by --full)")
    parser.add_argument("--design", default=states.BLOCK)
    parser.add_argument("--out", default="build/sweep", help="run folder of --full")
    parser.add_argument("--netlist-folder", default=str(states.NETLIST.parent))
    parser.add_argument("--cores", default="", help="cores of --full, such as 2-7")
    parser.add_argument("--table", default=str(TABLE))
    parser.add_argument("--keep-walks", action="store_true", help="with --full, keep every walk that has its walk.txt")
    args = parser.parse_args(argv)

    try:
        if args.full:
            return full(args)
        if args.walk:
            rows = walk(args.walk, args.design, args.out, args.netlist)
            lines = [f"{row['vrf']:.3f} " + " ".join("-" if row.get(name) is None else str(row[name])
                                                      for name in ("vdc", "pce", "drift", "settled_cycle"))
                     + f" {row['runs']}" for row in rows]
            (Path(args.out) / args.walk / states.DESIGNS[args.design] / "walk.txt").write_text("\n".join(lines) + "\n")
            return 0

        # Refuse a bench run without its inputs
        missing = warm.missing_input(args)
        if missing:
            print(f"sweep: FAIL: {missing}")
            return 1
        rows = bench(args)
        figures = table.figures(rows)
    except (states.StateError, warm.WarmError, WaveformError, operating.BenchError, points.PointsError,
            table.SweepError, record.RecordError) as error:
        print(f"sweep: FAIL: {error}")
        return 1

    # Print each figure that has a value
    for name in ("pce_peak", "vrf_peak", "vdc_300", "drift"):
        if figures[name] is None:
            print(f"sweep: {name} has no value, because a run did not settle")
        else:
            print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
