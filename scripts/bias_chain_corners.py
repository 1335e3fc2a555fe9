#!/usr/bin/env python3
"""Bias chain corners"""

import argparse
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path


ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from minrect import spice  # noqa: E402
from minrect.post import chain  # noqa: E402


# Run at most this many simulations at once
PARALLEL = 3


def kit_folder():
    """The kit's ngspice folder and compiled models, refusing a missing kit"""
    try:
        return spice.kit_folder()
    except spice.KitError as error:
        raise chain.ChainError(str(error)) from None


def prepare(folder, corner, netlist, kit, osdi):
    """Fill one run folder with the decks, the netlist, corner.spi and .spiceinit"""
    folder.mkdir(parents=True, exist_ok=True)
    chain.write_decks(folder)
    shutil.copy(netlist, folder / "bias_chain.spice")
    (folder / "corner.spi").write_text(chain.corner_file(corner, kit / "models"))
    spice.write_spiceinit(folder)


def simulate(folder, deck):
    """Run one deck in batch mode; a failed run raises"""
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    (folder / (Path(deck).stem + ".log")).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise chain.ChainError(f"ngspice failed on {folder / deck}, see {Path(deck).stem}.log")


def run_corner(base, corner, netlist, kit, osdi, ramp):
    """DC table and, if asked, ramp offsets of one corner"""
    folder = base / corner
    prepare(folder, corner, netlist, kit, osdi)
    print(f"chain: {corner}: DC points in {folder}", flush=True)
    simulate(folder, "bias_chain.sp")
    table = chain.dc_table(chain.read_dc(folder / chain.DC_FILE))
    if not ramp:
        return table, None
    print(f"chain: {corner}: ramp of {chain.RAMP_TIMES[corner] * 1e6:g} us", flush=True)
    simulate(folder, "bias_chain_ramp.sp")
    times, supply, taps = chain.read_ramp(folder / chain.RAMP_FILE)
    return table, chain.ramp_offsets(times, supply, taps)


def print_tables(results):
    """Print the offsets and currents, the worst current and the ramp shares; return the exit status"""
    print()
    print("Vos in mV with the ports held at vdc and 3/4, 1/2, 1/4 of it; current = power / vdc")
    print(f"{'corner':8s} {'vdc':>5s}  " + " ".join(f"{name:>6s}" for name in chain.OFFSETS) + "  current_nA")
    for corner, (table, _) in results.items():
        for supply, (values, current) in table.items():
            print(f"{corner:8s} {supply:5.2f}  " + " ".join(f"{values[name] * 1e3:6.1f}" for name in chain.OFFSETS)
                  + f"  {current * 1e9:10.2f}")
    print()
    currents = {corner: table[chain.QUIESCENT][1] for corner, (table, _) in results.items()}
    for corner, current in currents.items():
        print(f"quiescent.chain_current[{corner}] = {current * 1e9:.2f}")
    corner, current = chain.largest(currents)
    print(f"largest chain current: {current * 1e9:.2f} nA at {corner}")
    for corner, (table, _) in results.items():
        spread = {f"{name}@{supply:g}": values[name] for supply, (values, _) in table.items() for name in values}
        low, high = chain.least(spread), chain.largest(spread)
        print(f"{corner}: Vos from {low[1] * 1e3:.1f} mV ({low[0]}) to {high[1] * 1e3:.1f} mV ({high[0]})")

    status = 0
    ramps = {corner: ramp for corner, (_, ramp) in results.items() if ramp is not None}
    if ramps:
        print()
        print(f"Taps when vdc first reaches {chain.RAMP_READ:g} V on the ramp, as a share of their DC value there")
        for corner, (crossing, values) in ramps.items():
            reference = results[corner][0][chain.RAMP_READ][0]
            share_of = chain.shares(values, reference)
            print(f"{corner:8s} t = {crossing * 1e6:7.3f} us  "
                  + " ".join(f"{share_of[name] * 100:5.0f}%" for name in chain.OFFSETS))
            late = chain.lagging(share_of)
            if late:
                print(f"{corner}: more than {chain.LAG_LIMIT * 100:.0f} % short: {', '.join(late)}")
                status = 1
    return status


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default=str(ROOT / "build" / "xschem" / "bias_chain.spice"),
                        help="netlist that make netlists wrote from xschem/bias_chain.sch")
    parser.add_argument("--runs", default=str(ROOT / "build" / "bias_chain"), help="folder for the run folders")
    parser.add_argument("--corners", nargs="+", default=list(chain.CORNERS), choices=list(chain.CORNERS))
    parser.add_argument("--no-ramp", action="store_true", help="run the DC points only")
    args = parser.parse_args(argv)

    # Refuse a missing netlist, kit or simulator before any run
    try:
        netlist = Path(args.netlist)
        if not netlist.is_file():
            raise chain.ChainError(f"no netlist {netlist}: run make netlists")
        if shutil.which("ngspice") is None:
            raise chain.ChainError("ngspice is not on the path")
        kit, osdi = kit_folder()
        base = Path(args.runs)
        with ThreadPoolExecutor(PARALLEL) as pool:
            jobs = {corner: pool.submit(run_corner, base, corner, netlist, kit, osdi, not args.no_ramp)
                    for corner in args.corners}
            results = {corner: job.result() for corner, job in jobs.items()}
        return print_tables(results)
    except chain.ChainError as error:
        print(f"chain: FAIL: {error}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
