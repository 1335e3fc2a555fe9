"""Start, startup and switch benches"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from minrect import record, states, warm
from minrect.post import operating
from minrect.post.waveform import WaveformError, checked, cycle_means, integral, read_wrdata


ROOT = Path(__file__).resolve().parent.parent
CIRCUIT = record.START_CIRCUIT
BENCHES = ("start", "startup", "switch")

PERIOD = operating.PERIOD
STEP = warm.STEP
LEVEL = record.SWITCH_LEVEL
SINK = operating.LOAD_CURRENT
LOAD = 5e-12
CAP_CYCLES = 18300            # 20 us of RF cycles
HOLD_CYCLES = 1830            # 2 us of RF cycles
CHUNK_CYCLES = 100
FRACTION = 0.90
START_LEVELS = (0.30, 0.60, 0.90)
SLOPE_CYCLES = 100
AFTER_CYCLES = SLOPE_CYCLES // 2

START_FILE = "start.txt"
STARTUP_FILE = "startup.txt"
NETS_FILE = "startup_nets.txt"
SWITCH_FILE = "switch.txt"

# Stage outputs and taps that the startup bench reads at the switch
OUTPUTS = ["xdut.v1", "xdut.v2", "xdut.v3", "vdc"]
BIAS_N = [f"xdut.vbn{stage}" for stage in range(1, 5)]
BIAS_P = [f"xdut.vbp{stage}" for stage in range(1, 5)]

# ngspice puts a vector into a command with six digits, so a measure window at
# 20 us lies up to 0.1 ns off and its mean can miss the exact one by about 1 mV.
# The startup deck runs on until its mean is this much above the target.
TARGET_MARGIN = 1e-3


class BenchError(Exception):
    """A bench run that cannot be judged"""


def phase_at(time, frequency=operating.FREQUENCY):
    """Phase in degrees that puts the source at time t of an unshifted run at the run's start"""
    turns = time * frequency
    return 360.0 * (turns - math.floor(turns))


def deck(title, header, netlist, phase, sink, ics, control):
    """Text of one bench deck"""
    return "\n".join([f"* {title}", f'.include "{header}"', f'.include "{netlist}"',
                      record.start_circuit(phase, sink), ics,
                      ".control", "set wr_singlescale", "set wr_vecnames", *control, ".endc", ".end"]) + "\n"


def vectors(nets):
    return " ".join(f"v({net})" for net in nets)


def stop_after(seconds):
    """Control lines that move the breakpoint to the last point plus seconds, and run on"""
    return ["delete all", f"let until = tlast + {seconds:.9g}", "stop when time > $&until", "resume",
            "let tlast = time[length(time) - 1]"]


def start_deck(header, netlist, cycles=CAP_CYCLES):
    """Zero-state start with the sink off, stopped 50 cycles after the output first reaches 0.90 V"""
    stop = cycles * PERIOD
    control = ["save v(vdc)", f"stop when v(vdc) > {LEVEL}", f"tran {STEP:g} {stop:.9g}",
               "let tlast = time[length(time) - 1]", f"if tlast < {stop * (1 - 1e-6):.9g}",
               *stop_after((AFTER_CYCLES + 1) * PERIOD), "end", f"wrdata {START_FILE} v(vdc)"]
    return deck("start bench: zero-state start with the sink off", header, netlist, 0, 0, "", control)


def startup_deck(header, netlist, target, cycles=CAP_CYCLES, chunk=CHUNK_CYCLES):
    """Zero-state start with the latching sink, stopped 2 us after the switch once the output has reached target"""
    stop = cycles * PERIOD
    nets = OUTPUTS + BIAS_N + BIAS_P
    control = [f"save v(on) {vectors(nets)}", f"stop when v(vdc) > {LEVEL}", f"tran {STEP:g} {stop:.9g}",
               "let tlast = time[length(time) - 1]", f"let tcap = {stop * (1 - 1e-6):.9g}",
               "if tlast < tcap",

               # Write the nets up to the switch, then run to the end of the hold cycle
               f"wrdata {NETS_FILE} {vectors(nets)}",
               *stop_after(HOLD_CYCLES * PERIOD + 2 * PERIOD),

               # Run on in chunks until the last whole cycle's mean reaches the target
               "while tlast < tcap",
               f"let edge = floor(tlast / {PERIOD:.12g}) * {PERIOD:.12g}",
               f"let begin = edge - {PERIOD:.12g}",
               "meas tran lastmean avg v(vdc) from=$&begin to=$&edge",
               f"if lastmean >= {target + TARGET_MARGIN:.9g}", "break", "end",
               *stop_after(chunk * PERIOD),
               "end",
               "end",
               f"wrdata {STARTUP_FILE} v(vdc) v(on)"]
    return deck("startup bench: zero-state start with the sink behind a latching switch", header, netlist, 0, SINK,
                "", control)


def switch_deck(header, netlist, switch):
    """Run from the nets recorded at the switch, with the source's phase matched and the sink on"""
    stop = (HOLD_CYCLES + 1) * PERIOD + STEP
    ics = states.ic_lines({**switch["nets"], "on": 1.0})
    control = ["save v(vdc) v(rf_p) v(rf_n)", f"tran {STEP:g} {stop:.9g}", f"wrdata {SWITCH_FILE} v(vdc) v(rf_p,rf_n)"]
    return deck("switch bench: from the nets at the switch with the sink on", header, netlist,
                phase_at(switch["time"]), SINK, ics, control)


# Measurements

def switch_time(times, values, level=LEVEL):
    """Time at which the output first reaches the switch level, or None"""
    return record.crossing(times, values, level)


def means_at(times, values, end):
    """Mean of values over the cycle that ends at end"""
    times, values = checked(times, values)
    if end - PERIOD < times[0] or end > times[-1]:
        raise WaveformError(f"the cycle that ends at {end:g} s is not inside the waveform "
                            f"({times[0]:g} s to {times[-1]:g} s)")
    return integral(times, values, end - PERIOD, end) / PERIOD


def level_time(times, values, level):
    """Time at which the one-cycle means from the first sample first reach level, between cycle middles, or None"""
    means = cycle_means(times, values, PERIOD, times[0])
    above = np.nonzero(means >= level)[0]
    if above.size == 0:
        return None
    index = int(above[0])
    middle = times[0] + (index + 0.5) * PERIOD
    if index == 0:
        return float(middle)
    low = means[index - 1]
    return float(middle - PERIOD * (means[index] - level) / (means[index] - low))


def startup_figures(times, values, operating_vdc):
    """Switch time, hold and t90 of a startup run; a figure that the run cannot give is None"""
    times, values = checked(times, values)
    target = FRACTION * operating_vdc
    switch = switch_time(times, values)
    found = {"switch": switch, "hold": None, "t90": None, "target": target, "reached": level_time(times, values, target),
             "last": float(cycle_means(times, values, PERIOD, times[0])[-1])}
    if switch is None:
        return found
    found["hold"] = record.hold(times, values, switch)
    if found["hold"] is not None and found["hold"] >= LEVEL and found["reached"] is not None \
            and found["last"] >= target:
        found["t90"] = found["reached"]
    return found


def crossing_current(times, values, level, load=LOAD):
    """Net current into the load as the output passes level, from the slope of the 100 cycle means
    centred on the crossing; returns (amperes, window start, crossing) or None without a whole window"""
    times, values = checked(times, values)
    crossed = record.crossing(times, values, level)
    if crossed is None:
        return None

    # Shift a window that would begin before the run to the run's start
    start = max(times[0], crossed - AFTER_CYCLES * PERIOD)
    means = cycle_means(times, values, PERIOD, start)
    if len(means) < SLOPE_CYCLES:
        return None
    middles = start + (np.arange(SLOPE_CYCLES) + 0.5) * PERIOD
    slope = np.polyfit(middles - middles[0], means[:SLOPE_CYCLES], 1)[0]
    return float(load * slope), float(start), float(crossed)


def switch_lines(outputs, bias_n, bias_p, warm_n, warm_p):
    """Printed lines of the shares, the Vos of every tap and the tap lag, from volts

    outputs are v1, v2, v3 and vdc; bias_n and bias_p the taps of stages 1 to 4;
    warm_n and warm_p the Vos of each tap in the warm DC step.
    """
    lows = [0.0] + list(outputs[:3])
    lines = [f"share_{stage} = {(outputs[stage - 1] - lows[stage - 1]) * 1e3:.3f}" for stage in range(1, 5)]
    lags = {}
    for stage in range(1, 5):
        vos_n = bias_n[stage - 1] - lows[stage - 1]
        vos_p = outputs[stage - 1] - bias_p[stage - 1]
        lines += [f"vos_n_{stage} = {vos_n * 1e3:.3f}", f"vos_p_{stage} = {vos_p * 1e3:.3f}"]
        lags[f"vbn{stage}"] = warm_n[stage - 1] - vos_n
        lags[f"vbp{stage}"] = warm_p[stage - 1] - vos_p

    # Name the first tap of the largest lag, in the order vbn1 to vbn4, vbp1 to vbp4
    worst = max(lags, key=lambda tap: lags[tap])
    lag = lags[worst] * 1e3
    lines.append(f"tap_lag = {lag:.3f}")
    if lag >= 0:
        lines.append(f"startup: tap {worst} lags most at the switch, {lag:.3f} mV below its warm Vos")
    else:
        lines.append(f"startup: every tap is above its warm Vos at the switch, {worst} least, by {-lag:.3f} mV")
    return lines


def check_end(times, due, cap=CAP_CYCLES * PERIOD):
    """Refuse a run that ended before the time its deck's rule gives, or before the cap"""
    if times[-1] < min(due, cap) - STEP:
        raise BenchError(f"the run ended at {times[-1] * 1e6:.4f} us, before {min(due, cap) * 1e6:.4f} us, "
                         f"which its stop rule gives")


# Benches

def run_start(folder, header, netlist):
    warm.run_ngspice(folder, "start", start_deck(header, netlist))
    table = read_wrdata(folder / START_FILE, 2)
    times, values = checked(table[:, 0], table[:, 1])
    crossed = record.crossing(times, values, LEVEL)
    check_end(times, math.inf if crossed is None else crossed + AFTER_CYCLES * PERIOD)
    if crossed is None:
        print(f"start: the output never reached {LEVEL:.2f} V within {CAP_CYCLES} cycles "
              f"({values[-1]:.4f} V at the end), so no value is printed")
        return
    currents = {}
    for level in START_LEVELS:
        found = crossing_current(times, values, level)
        if found is None:
            print(f"start: the run holds no {SLOPE_CYCLES} cycles about the {level:.2f} V crossing")
            continue
        current, start, passed = found
        note = " (window moved to the run's start)" if start > passed - AFTER_CYCLES * PERIOD else ""
        print(f"start: {level:.2f} V at {passed * 1e6:.4f} us, {current * 1e9:.2f} nA{note}")
        currents[level] = current
    for level, current in currents.items():
        print(f"i_{round(level * 1e3)} = {current * 1e9:.4f}")
    if len(currents) == len(START_LEVELS):
        print(f"margin = {min(currents.values()) * 1e9:.4f}")


def run_startup(folder, header, netlist, state):
    # The operating value is the vdc of the state file, which make states took
    # from the settled warm operating run
    operating_vdc = state["nodes"]["vdc"]
    target = FRACTION * operating_vdc
    print(f"startup: warm DC step for the taps in {folder}", flush=True)
    taps = warm.solve_taps(folder, header, netlist, state)
    print(f"startup: zero-state start to {target:.4f} V and 2 us past the switch, {CAP_CYCLES} cycles at most",
          flush=True)
    warm.run_ngspice(folder, "startup", startup_deck(header, netlist, target))
    table = read_wrdata(folder / STARTUP_FILE, 3)
    times, values = checked(table[:, 0], table[:, 1])
    found = startup_figures(times, values, operating_vdc)
    print(f"startup: run ended at {times[-1] * 1e6:.4f} us, last cycle {found['last']:.4f} V")

    # A run that ended before the cap must have met both ends of its rule
    if found["switch"] is None:
        check_end(times, math.inf)
    else:
        check_end(times, found["switch"] + (HOLD_CYCLES + 1) * PERIOD)
        if times[-1] < CAP_CYCLES * PERIOD - STEP and found["last"] < target:
            raise BenchError(f"the run ended at {times[-1] * 1e6:.4f} us with its last cycle at {found['last']:.4f} V, "
                             f"below the {target:.4f} V that its stop rule waits for")
    if found["switch"] is None:
        print(f"startup: the output never reached {LEVEL:.2f} V within {CAP_CYCLES} cycles, so no value is printed")
        return

    # Refuse a switch that did not close fully within a cycle
    closed = table[times >= found["switch"] + PERIOD, 2]
    if closed.size and closed.min() < 0.999:
        raise BenchError(f"the switch closed only to {closed.min():.4f} of its sink after {found['switch'] * 1e6:.4f} us")

    # Stage outputs and taps over the cycle that ends at the switch
    nets = OUTPUTS + BIAS_N + BIAS_P
    before = read_wrdata(folder / NETS_FILE, len(nets) + 1)
    means = {net: means_at(before[:, 0], before[:, index + 1], found["switch"]) for index, net in enumerate(nets)}
    nodes = state["nodes"]
    lows = [0.0] + [nodes[net] for net in OUTPUTS[:3]]
    warm_n = [taps[tap] - low for tap, low in zip(BIAS_N, lows)]
    warm_p = [nodes[net] - taps[tap] for net, tap in zip(OUTPUTS, BIAS_P)]

    print(f"switch_time = {found['switch'] * 1e6:.6f}")
    if found["hold"] is None:
        print("startup: the run ended before the hold cycle, so vdc_hold has no value")
    else:
        print(f"vdc_hold = {found['hold']:.6f}")
    if found["t90"] is not None:
        print(f"t90 = {found['t90'] * 1e6:.6f}")
    elif found["reached"] is None:
        print(f"startup: the one-cycle means never reached {found['target']:.4f} V, so t90 has no value")
    else:
        print(f"startup: the means reached {found['target']:.4f} V at {found['reached'] * 1e6:.4f} us but the output "
              f"did not hold, so t90 has no value")
    for line in switch_lines([means[net] for net in OUTPUTS], [means[net] for net in BIAS_N],
                             [means[net] for net in BIAS_P], warm_n, warm_p):
        print(line)


def run_switch(folder, header, netlist, state):
    switch = state["switch"]
    if switch is None:
        raise BenchError(f"the state file of {state['corner']} has no [switch] table")
    print(f"switch: from the nets at {switch['time'] * 1e6:.4f} us, phase {phase_at(switch['time']):.3f} degrees",
          flush=True)
    warm.run_ngspice(folder, "switch", switch_deck(header, netlist, switch))
    table = read_wrdata(folder / SWITCH_FILE, 3)
    times, values = checked(table[:, 0], table[:, 1])

    # Refuse a source whose first value is not the recorded one, as a sign or phase error gives
    recorded = switch["nets"]["rf_p"] - switch["nets"]["rf_n"]
    if abs(table[0, 2] - recorded) > 0.01:
        raise BenchError(f"the source starts at {table[0, 2]:.4f} V, not at the recorded {recorded:.4f} V")
    hold = record.hold(times, values, 0.0, HOLD_CYCLES * PERIOD)
    if hold is None:
        raise BenchError(f"the run ended at {times[-1]:g} s, before the hold cycle")
    print(f"vdc_hold = {hold:.6f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=BENCHES)
    warm.add_bench_arguments(parser)
    parser.add_argument("--state", help="state file (default benches/states/CORNER.toml)")
    args = parser.parse_args(argv)
    bench = args.bench

    # Refuse a run without its inputs
    missing = warm.missing_input(args)
    if missing:
        print(f"{bench}: FAIL: {missing}")
        return 1

    folder = Path(args.folder)
    header, netlist = Path(args.header).resolve(), Path(args.netlist).resolve()
    try:
        if bench == "start":
            folder.mkdir(parents=True, exist_ok=True)
            run_start(folder, header, netlist)
        else:
            state = states.read(args.state or warm.state_path(args.corner))
            folder.mkdir(parents=True, exist_ok=True)
            if bench == "startup":
                run_startup(folder, header, netlist, state)
            else:
                run_switch(folder, header, netlist, state)
    except (BenchError, states.StateError, warm.WarmError, WaveformError) as error:
        print(f"{bench}: FAIL: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
