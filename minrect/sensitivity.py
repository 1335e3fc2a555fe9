"""Sensitivity bench: VRF of a settled 0.90 V, block against peer"""

import argparse
import sys
from pathlib import Path

from minrect import points, states, warm
from minrect.post import operating
from minrect.post import sensitivity as search
from minrect.post.waveform import WaveformError


def run_level(folder, header, netlist, corner, design, vrf, state_folder=None, cycles=warm.CYCLES):
    """One warm run of design at vrf from its own state file; returns (vdc, drift), None for an unsettled run"""
    state = warm.level_state(corner, state_folder, design, vrf)
    _, found, run = warm.run(folder, header, netlist, state, cycles, vrf=vrf)
    operating.report(found, run, figures=False)
    if found is None:
        return None, None
    return found["vdc"], found["drift"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    warm.add_bench_arguments(parser)
    parser.add_argument("--states", help="folder of the state files (default benches/states)")
    parser.add_argument("--points", default=str(points.FILE), help="table of levels (default benches/points.toml)")
    args = parser.parse_args(argv)

    # Refuse a run without its inputs
    missing = warm.missing_input(args)
    if missing:
        print(f"sensitivity: FAIL: {missing}")
        return 1

    found, drifts = {}, []
    try:
        table = points.read(args.points)["sensitivity"]
        for design, short in states.DESIGNS.items():
            if args.corner not in table[design]:
                raise points.PointsError(f"{args.points} gives no levels of {short} at {args.corner}")
            found[design] = []
            for vrf in table[design][args.corner]:
                folder = Path(args.folder) / f"{short}_{round(vrf * 1000)}"
                print(f"sensitivity: {short} at VRF {vrf:g} V in {folder}", flush=True)
                vdc, drift = run_level(folder, Path(args.header).resolve(), Path(args.netlist).resolve(), args.corner,
                                       design, vrf, args.states)
                found[design].append((vrf, vdc))
                drifts.append(drift)
                print(f"sensitivity: {short} at VRF {vrf:g} V: " + ("not settled" if vdc is None else
                      f"vdc {vdc:.4f} V, drift {drift:.3f} mV"), flush=True)
        figures = search.figures(found[states.BLOCK], found[states.PEER], drifts)
    except (states.StateError, warm.WarmError, WaveformError, operating.BenchError, points.PointsError,
            search.SearchError) as error:
        print(f"sensitivity: FAIL: {error}")
        return 1

    # Print each figure that has a value
    for design, name in ((states.BLOCK, "vrf_driven"), (states.PEER, "vrf_peer")):
        if figures[name] is None:
            print(f"sensitivity: the runs of {states.DESIGNS[design]} do not bracket 0.90 V with settled runs, "
                  f"so {name} has no value")
    for name, unit in (("vrf_driven", "V"), ("vrf_peer", "V"), ("margin", "mV"), ("drift", "mV")):
        if figures[name] is not None:
            print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
