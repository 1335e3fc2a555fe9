"""Start, startup and switch benches"""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from minrect import spice, startup, states, warm
from minrect.post import operating
from minrect.post.waveform import cycle_means, integral, read_wrdata
from test_states import block  # noqa: F401 (the block netlist fixture)
from test_warm import kit, kit_models  # noqa: F401 (the kit's models in every run, no signoff variables)


PERIOD = operating.PERIOD
LEVEL = startup.LEVEL
HEADER = ".option reltol=1e-4\n.temp 27\n"


def figures(output):
    """{name: value} of the figure lines of a bench's output"""
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", output)}


def run_main(capsys, *words):
    code = startup.main([str(word) for word in words])
    output = capsys.readouterr().out
    print(output)
    return code, output


# Bench circuit and decks

def test_decks_hold_the_bench_elements_and_the_latch_at_the_switch_level():
    circuit = startup.CIRCUIT.read_text().splitlines()
    print("\n".join(line for line in circuit if not line.startswith("*")))
    assert "Cload vdc 0 5p" in circuit
    assert "Bon 0 on i = 10m * (1 - v(on)) * u(u(v(vdc) - {level}) + u(v(on) - 0.05) - 0.5)" in circuit
    assert "Bsink vdc 0 i = {sink} * v(on)" in circuit
    assert not [line for line in circuit if line.lower().startswith((".ic", "iload", ".control"))]
    decks = {"start": startup.start_deck("/h.spice", "/n.spice"),
             "startup": startup.startup_deck("/h.spice", "/n.spice", 1.08),
             "switch": startup.switch_deck("/h.spice", "/n.spice", {"time": 0.5e-6,
                                                                      "nets": {net: 0.1 for net in states.SWITCH_NETS}})}
    sinks = {"start": "sink=0", "startup": "sink=4e-06", "switch": "sink=4e-06"}
    for name, text in decks.items():
        lines = text.splitlines()
        print(f"{name}: " + " | ".join(line for line in lines if line.startswith((".param", "tran", "stop"))))
        assert lines[0].startswith("* ") and lines[-1] == ".end"
        assert '.include "/h.spice"' in lines and '.include "/n.spice"' in lines
        parameters = next(line for line in lines if line.startswith(".param"))
        assert sinks[name] in parameters and f"level={LEVEL:g}" in parameters
        assert f"tran {startup.STEP:g} " in text
    assert "stop when v(vdc) > 0.9" in decks["start"] and "stop when v(vdc) > 0.9" in decks["startup"]
    for name in ("start", "startup"):
        assert not [line for line in decks[name].splitlines() if line.startswith(".ic")]
    assert "v(on)=1" in decks["switch"] and "stop " not in decks["switch"]


# Switch time

def triangle(peak, rate=1e8, spacing=0.7e-9):
    """Rise at rate to peak and fall back, with the peak itself as a sample"""
    top = peak / rate
    times = np.union1d(np.arange(0, 2 * top, spacing), [top])
    return times, peak - rate * np.abs(times - top)


def test_ramp_just_below_the_level_never_switches():
    times, values = triangle(LEVEL - 1e-4)
    found = startup.switch_time(times, values)
    print(f"top {values.max():.5f} V: switch {found}")
    assert found is None


def test_ramp_just_above_the_level_switches_on_its_rise():
    times, values = triangle(LEVEL + 1e-4)
    found = startup.switch_time(times, values)
    print(f"top {values.max():.5f} V: switch at {found * 1e9:.6f} ns, hand {LEVEL / 1e8 * 1e9:.6f} ns")
    assert found == pytest.approx(LEVEL / 1e8, abs=1e-15)


# Hold and t90 on an RC charge

FULL, TAU = 1.2, 0.5e-6


def rc_charge(end, full=FULL, tau=TAU, points=40):
    times = np.linspace(0, end, int(end / PERIOD * points) + 1)
    return times, full * (1 - np.exp(-times / tau))


def cycle_mean(start, full=FULL, tau=TAU):
    """Closed-form mean of the charge over one period from start"""
    return full - full * tau / PERIOD * (math.exp(-start / tau) - math.exp(-(start + PERIOD) / tau))


def test_hold_and_t90_against_an_rc_charge():
    switch = TAU * math.log(FULL / (FULL - LEVEL))
    times, values = rc_charge(switch + 2e-6 + 3 * PERIOD)
    found = startup.startup_figures(times, values, FULL)

    # The means reach 90 % of the full value where the charge itself does, to second order
    hand_t90 = TAU * math.log(10)
    hand_hold = cycle_mean(switch + 2e-6)
    print(f"switch {found['switch'] * 1e9:.4f} ns, hand {switch * 1e9:.4f} ns")
    print(f"hold {found['hold']:.9f} V, closed form {hand_hold:.9f} V")
    print(f"t90 {found['t90'] * 1e9:.4f} ns, hand {hand_t90 * 1e9:.4f} ns ({(found['t90'] - hand_t90) / PERIOD:+.4f} cycles)")
    assert found["switch"] == pytest.approx(switch, abs=1e-3 * PERIOD)
    assert found["hold"] == pytest.approx(hand_hold, abs=1e-7)
    assert found["t90"] == pytest.approx(hand_t90, abs=0.05 * PERIOD)


def test_hold_cycle_is_the_one_that_begins_2_us_after_the_switch():
    # A slow charge moves about 27 uV a cycle here, far beyond the tolerance, so a cycle early or late shows
    tau = 10e-6
    switch = tau * math.log(FULL / (FULL - LEVEL))
    times, values = rc_charge(switch + 2e-6 + 3 * PERIOD, tau=tau)
    found = startup.startup_figures(times, values, FULL)
    hand = [cycle_mean(switch + 2e-6 + shift * PERIOD, tau=tau) for shift in (-1, 0, 1)]
    print(f"hold {found['hold']:.7f} V; cycles before, at and after: " + " ".join(f"{value:.7f}" for value in hand))
    assert abs(hand[2] - hand[0]) > 40e-6
    assert found["hold"] == pytest.approx(hand[1], abs=1e-7)


def test_no_t90_when_the_output_falls_back():
    # Charge to the full value, then discharge below 90 % of it before the end of the run
    switch = TAU * math.log(FULL / (FULL - LEVEL))
    times, values = rc_charge(switch + 2e-6 + 100 * PERIOD)
    late = times > switch + 2e-6 + PERIOD
    values[late] *= np.exp(-(times[late] - times[late][0]) / 20e-9)
    found = startup.startup_figures(times, values, FULL)
    print(f"hold {found['hold']:.4f} V, last cycle {found['last']:.4f} V, means reached 90 % at "
          f"{found['reached'] * 1e6:.4f} us, t90 {found['t90']}")
    assert found["hold"] >= LEVEL and found["last"] < 0.9 * FULL
    assert found["t90"] is None


def test_no_t90_when_the_hold_is_low():
    # Full value above 0.90 V / 0.9, and a collapse to below 0.90 V at the hold cycle
    switch = TAU * math.log(FULL / (FULL - LEVEL))
    times, values = rc_charge(switch + 2e-6 + 3 * PERIOD)
    values = np.where(times > switch + 1e-6, values * 0.7, values)
    found = startup.startup_figures(times, values, FULL * 0.75)
    print(f"hold {found['hold']:.4f} V, last {found['last']:.4f} V, target {found['target']:.4f} V, t90 {found['t90']}")
    assert found["hold"] < LEVEL and found["last"] >= found["target"]
    assert found["t90"] is None


# Crossing current of the start bench

def test_crossing_current_of_a_ramp_with_ripple():
    # 6 uA into 5 pF with a ripple of whole cycles, which the cycle means remove
    current = 6e-6
    times = np.arange(0, 1.2e-6, PERIOD / 40)
    values = current / startup.LOAD * times + 5e-3 * np.sin(2 * np.pi * times / PERIOD)
    for level in startup.START_LEVELS:
        found, start, crossed = startup.crossing_current(times, values, level)
        print(f"{level:.2f} V at {crossed * 1e9:.2f} ns: {found * 1e9:.4f} nA, window from {start * 1e9:.2f} ns")
        assert found == pytest.approx(current, rel=1e-6)
        assert start == pytest.approx(max(0, crossed - 50 * PERIOD), abs=1e-18)


def test_crossing_current_needs_the_whole_window():
    times = np.arange(0, 200 * PERIOD, PERIOD / 40)
    values = times / times[-1]
    crossed = LEVEL * times[-1]
    print(f"0.90 V at cycle {crossed / PERIOD:.1f} of 200")
    assert startup.crossing_current(times, values, LEVEL) is None
    assert startup.crossing_current(times, values, 0.5) is not None


# Shares and Vos at the switch, against a table

OUTPUTS = [0.25, 0.47, 0.70, 0.90]
BIAS_N = [0.13, 0.36, 0.58, 0.81]
BIAS_P = [0.05, 0.29, 0.52, 0.74]

# Share, Vos n and Vos p of each stage in mV
TABLE = {1: (250.0, 130.0, 200.0), 2: (220.0, 110.0, 180.0), 3: (230.0, 110.0, 180.0), 4: (200.0, 110.0, 160.0)}


def expected_lines(worst, lag):
    lines = [f"share_{stage} = {TABLE[stage][0]:.3f}" for stage in range(1, 5)]
    for stage in range(1, 5):
        lines += [f"vos_n_{stage} = {TABLE[stage][1]:.3f}", f"vos_p_{stage} = {TABLE[stage][2]:.3f}"]
    if lag >= 0:
        named = f"startup: tap {worst} lags most at the switch, {lag:.3f} mV below its warm Vos"
    else:
        named = f"startup: every tap is above its warm Vos at the switch, {worst} least, by {-lag:.3f} mV"
    return lines + [f"tap_lag = {lag:.3f}", named]


@pytest.mark.parametrize("worst", ["vbn1", "vbp4"])
def test_switch_lines_against_a_table(worst):
    # Warm Vos 10 mV above every tap's, and 35 mV above for the worst
    warm_n = [TABLE[stage][1] / 1e3 + 0.010 for stage in range(1, 5)]
    warm_p = [TABLE[stage][2] / 1e3 + 0.010 for stage in range(1, 5)]
    if worst == "vbn1":
        warm_n[0] += 0.025
    else:
        warm_p[3] += 0.025
    found = startup.switch_lines(OUTPUTS, BIAS_N, BIAS_P, warm_n, warm_p)
    print("\n".join(found))
    assert found == expected_lines(worst, 35.0)


def test_switch_lines_print_a_lead_as_a_negative_lag():
    # Every tap 20 mV above its warm Vos, vbn3 only 5 mV
    warm_n = [TABLE[stage][1] / 1e3 - 0.020 for stage in range(1, 5)]
    warm_p = [TABLE[stage][2] / 1e3 - 0.020 for stage in range(1, 5)]
    warm_n[2] += 0.015
    found = startup.switch_lines(OUTPUTS, BIAS_N, BIAS_P, warm_n, warm_p)
    print("\n".join(found[-2:]))
    assert found == expected_lines("vbn3", -5.0)


# Source phase

def test_source_phase_puts_the_run_at_the_recorded_time(tmp_path):
    # A run from phase_at(t0) must follow the unshifted source from t0 on, slope included
    t0 = 0.8297680e-6
    source = next(line for line in startup.CIRCUIT.read_text().splitlines() if line.startswith("Vrf "))
    cycles = 2
    runs = {}
    for name, phase in (("plain", 0.0), ("shifted", startup.phase_at(t0))):
        text = "\n".join([f"* source phase {name}", f".param phase={phase:.9g}", source, "Rref rf_n 0 1g",
                          "Rload rf_p rf_n 1k", ".control", "set wr_singlescale",
                          f"tran {startup.STEP:g} {t0 + cycles * PERIOD:.9g}", "wrdata rf.txt v(rf_p,rf_n)",
                          ".endc", ".end"]) + "\n"
        folder = tmp_path / name
        folder.mkdir()
        warm.run_ngspice(folder, "phase", text)
        table = np.loadtxt(folder / "rf.txt")
        runs[name] = table
    shifted = runs["shifted"]
    inside = shifted[:, 0] <= cycles * PERIOD
    plain = np.interp(shifted[inside, 0] + t0, runs["plain"][:, 0], runs["plain"][:, 1])
    hand = 0.4 * np.sin(2 * np.pi * operating.FREQUENCY * (shifted[inside, 0] + t0))
    print(f"phase {startup.phase_at(t0):.4f} degrees; first point {shifted[0, 1]:.5f} V, plain run at t0 {plain[0]:.5f} V")
    print(f"worst difference from the closed form {np.abs(shifted[inside, 1] - hand).max() * 1e3:.4f} mV")
    assert np.abs(shifted[inside, 1] - hand).max() < 1e-3
    assert np.abs(shifted[inside, 1] - plain).max() < 10e-3


# Stand-in block: a current source that charges the output, a leak, and a resistor on every labelled net

def stand_in(folder, current, leak, extra=()):
    inner = [name.split(".", 1)[1] for name in states.SWITCH_NETS if name.startswith("xdut.")]
    block = [f"R{index} {name} gnd 1meg" for index, name in enumerate(inner) if not name.startswith("xbias.")]
    chain = [f"R{index} {name.split('.')[1]} a 1meg" for index, name in enumerate(inner) if name.startswith("xbias.")]
    text = "\n".join([".subckt stand_in_chain a", *chain, ".ends stand_in_chain",
                      ".subckt driven_gate_rectifier rf_p rf_n vdc gnd", "Rin rf_p rf_n 10k",
                      f"Icharge gnd vdc {current}", *extra, f"Rleak vdc gnd {leak:g}", "Xbias gnd stand_in_chain", *block,
                      ".ends driven_gate_rectifier"]) + "\n"
    path = folder / "stand_in.spice"
    path.write_text(text)
    (folder / "header.spice").write_text(HEADER)
    return path


def stand_in_state(folder, vdc, switch_time=None):
    """A state file whose operating output is vdc, with a [switch] table at 0.90 V if switch_time is given"""
    nodes = {name: 0.1 for name in states.NODES}
    nodes["vdc"] = vdc
    offsets = {name: 0.0 for name in states.DRIVER_TAPS}
    switch = None
    if switch_time is not None:
        difference = 0.4 * math.sin(2 * math.pi * operating.FREQUENCY * switch_time)
        nets = {name: 0.1 for name in states.SWITCH_NETS}
        nets.update({"vdc": LEVEL, "rf_p": difference / 2, "rf_n": -difference / 2})
        switch = {"time": switch_time, "nets": nets}
    path = folder / "state.toml"
    states.write(path, "tt", "* stand-in\n", "make states", "test stand-in", nodes, offsets, switch)
    return path


def stand_in_run(tmp_path, capsys, bench, current, leak, vdc=1.2, switch_time=None):
    netlist = stand_in(tmp_path, current, leak)
    state = stand_in_state(tmp_path, vdc, switch_time)
    return run_main(capsys, bench, "--corner", "tt", "--state", state, "--folder", tmp_path / "run",
                    "--header", tmp_path / "header.spice", "--netlist", netlist)


# Charge of 10 uA through 1 ns into 5 pF with a 200 kohm leak: 2 V at most before the
# switch, 1.2 V after it, with a time constant of 1 us
CHARGE, LEAK = 10e-6, 200e3
RAMP = f"pwl(0 0 1n {CHARGE:g})"
STAND_IN_TAU = LEAK * startup.LOAD


def stand_in_output(time, switch):
    """Output of the stand-in after the switch, ignoring the 1 ns ramp and the latch's 1 ns"""
    return 1.2 - 0.3 * math.exp(-(time - switch) / STAND_IN_TAU)


def ended(tmp_path, name):
    table = read_wrdata(tmp_path / "run" / name, 3)
    return table[:, 0]


def test_startup_ends_2_us_after_the_switch_when_90_percent_came_first(tmp_path, capsys):
    code, output = stand_in_run(tmp_path, capsys, "startup", RAMP, LEAK)
    found = figures(output)
    times = ended(tmp_path, startup.STARTUP_FILE)
    end = found["switch_time"] * 1e-6 + 2e-6
    print(f"run ends {(times[-1] - end) / PERIOD:.3f} cycles after switch plus 2 us")
    assert code == 0
    assert end + PERIOD <= times[-1] <= end + 2 * PERIOD + 2 * startup.STEP
    hand = stand_in_output(end + PERIOD / 2, found["switch_time"] * 1e-6)
    print(f"vdc_hold {found['vdc_hold']:.5f} V, hand {hand:.5f} V; t90 {found['t90']:.4f} us")
    assert found["vdc_hold"] == pytest.approx(hand, abs=2e-4)
    assert found["t90"] * 1e-6 < end


def test_startup_runs_on_until_the_means_reach_90_percent(tmp_path, capsys):
    # An operating value of 1.31 V puts 90 % at 1.179 V, 2.7 us after the switch
    code, output = stand_in_run(tmp_path, capsys, "startup", RAMP, LEAK, vdc=1.31)
    found = figures(output)
    switch = found["switch_time"] * 1e-6
    target = 0.9 * 1.31
    hand_t90 = switch + STAND_IN_TAU * math.log(0.3 / (1.2 - target))
    reached = switch + STAND_IN_TAU * math.log(0.3 / (1.2 - target - startup.TARGET_MARGIN))
    times = ended(tmp_path, startup.STARTUP_FILE)
    print(f"t90 {found['t90']:.4f} us, hand {hand_t90 * 1e6:.4f} us; run ends {(times[-1] - reached) / PERIOD:.1f} cycles "
          f"after the means pass the target plus 1 mV")
    assert code == 0
    assert found["t90"] * 1e-6 == pytest.approx(hand_t90, abs=1e-9)
    assert reached <= times[-1] <= reached + (startup.CHUNK_CYCLES + 2) * PERIOD


def test_startup_stops_at_the_cap_when_90_percent_is_never_reached(tmp_path, capsys):
    code, output = stand_in_run(tmp_path, capsys, "startup", RAMP, LEAK, vdc=1.4)
    times = ended(tmp_path, startup.STARTUP_FILE)
    print(f"run ends at {times[-1] * 1e6:.4f} us")
    assert code == 0
    assert times[-1] == pytest.approx(startup.CAP_CYCLES * PERIOD, abs=1e-15)
    assert "vdc_hold" in figures(output) and "t90" not in figures(output)
    assert "never reached 1.2600 V, so t90 has no value" in output


def test_startup_without_a_switch_prints_no_value(tmp_path, capsys):
    # 4 uA through 200 kohm: 0.80 V at most
    code, output = stand_in_run(tmp_path, capsys, "startup", "pwl(0 0 1n 4u)", LEAK)
    assert code == 0
    assert figures(output) == {}
    assert "never reached 0.90 V within 18300 cycles" in output


def test_switch_closes_fully_on_a_crossing_at_a_ripple_peak(tmp_path, capsys):
    # A mean that settles at 0.899 V with a 5 mV ripple crosses 0.90 V at ripple peaks alone
    netlist = stand_in(tmp_path, "pwl(0 0 1n 4.495u)", LEAK, ["Iripple gnd vdc sin(0 144u 915meg)"])
    state = stand_in_state(tmp_path, 1.2)
    code, output = run_main(capsys, "startup", "--corner", "tt", "--state", state, "--folder", tmp_path / "run",
                            "--header", tmp_path / "header.spice", "--netlist", netlist)
    table = read_wrdata(tmp_path / "run" / startup.STARTUP_FILE, 3)
    switch = figures(output)["switch_time"] * 1e-6
    after = table[:, 0] > switch + 2e-9
    print(f"switch at {switch * 1e6:.4f} us; on {table[after, 2].min():.6f} at least from 2 ns after it, "
          f"vdc_hold {figures(output)['vdc_hold']:.4f} V")
    assert code == 0
    assert table[after, 2].min() > 0.999


def test_start_bench_against_a_leaky_current_source(tmp_path, capsys):
    # 10 uA less the leak's V / 1 Mohm at each level
    leak = 1e6
    code, output = stand_in_run(tmp_path, capsys, "start", RAMP, leak)
    found = figures(output)
    times = read_wrdata(tmp_path / "run" / startup.START_FILE, 2)[:, 0]
    crossed = -leak * startup.LOAD * math.log(1 - LEVEL / (CHARGE * leak)) + 0.5e-9
    print(f"run ends {(times[-1] - crossed) / PERIOD:.2f} cycles after 0.90 V")
    assert code == 0
    for level in startup.START_LEVELS:
        name = f"i_{round(level * 1e3)}"
        hand = (CHARGE - level / leak) * 1e9
        print(f"{name} {found[name]:.2f} nA, hand {hand:.2f} nA")
        assert found[name] == pytest.approx(hand, rel=2e-3)
    assert found["margin"] == found["i_900"]
    assert 50 * PERIOD < times[-1] - crossed <= 52 * PERIOD


def test_start_bench_without_0_90_v_prints_no_value(tmp_path, capsys):
    code, output = stand_in_run(tmp_path, capsys, "start", "pwl(0 0 1n 4u)", LEAK)
    assert code == 0
    assert figures(output) == {}
    assert "never reached 0.90 V" in output


def test_switch_bench_on_the_stand_in(tmp_path, capsys):
    code, output = stand_in_run(tmp_path, capsys, "switch", f"{CHARGE:g}", LEAK, switch_time=0.52e-6)
    hand = stand_in_output(2e-6 + PERIOD / 2, 0.0)
    found = figures(output)
    print(f"vdc_hold {found['vdc_hold']:.6f} V, hand {hand:.6f} V")
    assert code == 0
    assert found["vdc_hold"] == pytest.approx(hand, abs=1e-4)


def test_switch_bench_refuses_a_source_out_of_phase(tmp_path, capsys):
    # Swap rf_p and rf_n of the recorded nets, as a phase of the wrong sign would leave them
    netlist = stand_in(tmp_path, f"{CHARGE:g}", LEAK)
    path = stand_in_state(tmp_path, 1.2, switch_time=0.52e-6)
    state = states.read(path)
    nets = dict(state["switch"]["nets"])
    nets["rf_p"], nets["rf_n"] = nets["rf_n"], nets["rf_p"]
    states.write(path, "tt", "* stand-in\n", "make states", "test stand-in", state["nodes"], state["offsets"],
                 {"time": state["switch"]["time"], "nets": nets})
    code, output = run_main(capsys, "switch", "--corner", "tt", "--state", path, "--folder", tmp_path / "run",
                            "--header", tmp_path / "header.spice", "--netlist", netlist)
    assert code == 1
    assert re.search(r"(?m)^switch: FAIL: the source starts at -?[0-9.]+ V, not at the recorded -?[0-9.]+ V$", output)
    assert figures(output) == {}


# Runs that cannot be judged

def dc_rows():
    """A DC step's file: every tap at 0.1 V on its first two points"""
    return "time " + " ".join(states.TAPS) + "\n" + "".join(f"{time:g} " + "0.1 " * 8 + "\n" for time in (0, 1e-12))


def fake_ngspice(defect):
    """A stand-in for warm.run_ngspice that writes the DC step's taps and a defective waveform"""
    def run(folder, name, text):
        folder = Path(folder)
        (folder / f"{name}.sp").write_text(text)
        if name == "step1":
            (folder / warm.DC_FILE).write_text(dc_rows())
            return ""
        written = re.findall(r"(?m)^wrdata (\S+) (.*)$", text)
        for file, columns in written:
            count = len(columns.split()) + 1
            rows = ["time " + columns] + [" ".join([f"{index * 1e-9:g}"] + ["0.5"] * (count - 1)) for index in range(5)]
            if defect == "garbled" and file != startup.NETS_FILE:
                rows[3] = rows[3].replace("0.5", "abc", 1)
            if defect == "nan" and file != startup.NETS_FILE:
                rows[3] = rows[3].replace("0.5", "nan", 1)
            if defect == "missing" and file != startup.NETS_FILE:
                continue
            (folder / file).write_text("\n".join(rows) + "\n")
        return ""
    return run



@pytest.mark.parametrize("defect", ["missing", "garbled", "nan"])
@pytest.mark.parametrize("bench", startup.BENCHES)
def test_defective_waveform_fails(tmp_path, capsys, monkeypatch, bench, defect):
    monkeypatch.setattr(warm, "run_ngspice", fake_ngspice(defect))
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    netlist = stand_in(tmp_path, RAMP, LEAK)
    state = stand_in_state(tmp_path, 1.2, switch_time=0.5e-6)
    code, output = run_main(capsys, bench, "--corner", "tt", "--state", state, "--folder", tmp_path / "run",
                            "--header", header, "--netlist", netlist)
    assert code == 1
    assert re.search(rf"(?m)^{bench}: FAIL: ", output)
    assert figures(output) == {}


def test_startup_without_its_nets_file_fails(tmp_path, capsys, monkeypatch):
    # A run that switched must have written the nets up to the switch
    times = np.arange(0, 3e-6, startup.STEP)
    ramp = np.minimum(times / 1e-6, 1.1)

    def run(folder, name, text):
        if name == "step1":
            (Path(folder) / warm.DC_FILE).write_text(dc_rows())
        else:
            np.savetxt(Path(folder) / startup.STARTUP_FILE, np.column_stack([times, ramp, ramp > 0.9]), header="h")
        return ""

    monkeypatch.setattr(warm, "run_ngspice", run)
    netlist = stand_in(tmp_path, RAMP, LEAK)
    state = stand_in_state(tmp_path, 1.2)
    code, output = run_main(capsys, "startup", "--corner", "tt", "--state", state, "--folder", tmp_path / "run",
                            "--header", tmp_path / "header.spice", "--netlist", netlist)
    assert code == 1
    assert f"startup: FAIL: no {startup.NETS_FILE}" in output
    assert figures(output) == {}


@pytest.mark.parametrize("bench, end, words", [
    ("start", 0.95e-6, "before 0.9546 us"),
    ("startup", 2.5e-6, "before 2.9011 us"),
    ("startup", 3.2e-6, "below the 1.0800 V")])
def test_run_that_stopped_early_fails(tmp_path, capsys, monkeypatch, bench, end, words):
    # A ramp through 0.90 V at 0.9 us that flattens at 1.05 V, cut off at end
    times = np.arange(0, end, startup.STEP)
    ramp = np.minimum(times / 1e-6, 1.05)

    def run(folder, name, text):
        folder = Path(folder)
        if name == "step1":
            (folder / warm.DC_FILE).write_text(dc_rows())
        elif name == "start":
            np.savetxt(folder / startup.START_FILE, np.column_stack([times, ramp]), header="h")
        else:
            np.savetxt(folder / startup.STARTUP_FILE, np.column_stack([times, ramp, ramp > 0.9]), header="h")
        return ""

    monkeypatch.setattr(warm, "run_ngspice", run)
    netlist = stand_in(tmp_path, RAMP, LEAK)
    state = stand_in_state(tmp_path, 1.2)
    code, output = run_main(capsys, bench, "--corner", "tt", "--state", state, "--folder", tmp_path / "run",
                            "--header", tmp_path / "header.spice", "--netlist", netlist)
    assert code == 1
    assert re.search(rf"(?m)^{bench}: FAIL: the run ended at .*{re.escape(words)}", output)
    assert figures(output) == {}


def test_switch_that_closes_part_way_fails(tmp_path, capsys, monkeypatch):
    times = np.arange(0, 3e-6, startup.STEP)
    ramp = np.minimum(times / 1e-6, 1.1)

    def run(folder, name, text):
        if name == "step1":
            (Path(folder) / warm.DC_FILE).write_text(dc_rows())
        else:
            on = np.where(ramp >= 0.9, 0.4, 0.0)
            np.savetxt(Path(folder) / startup.STARTUP_FILE, np.column_stack([times, ramp, on]), header="h")
        return ""

    monkeypatch.setattr(warm, "run_ngspice", run)
    netlist = stand_in(tmp_path, RAMP, LEAK)
    state = stand_in_state(tmp_path, 1.2)
    code, output = run_main(capsys, "startup", "--corner", "tt", "--state", state, "--folder", tmp_path / "run",
                            "--header", tmp_path / "header.spice", "--netlist", netlist)
    assert code == 1
    assert "startup: FAIL: the switch closed only to 0.4000 of its sink after 0.9000 us" in output
    assert figures(output) == {}


@pytest.mark.parametrize("bench", ["startup", "switch"])
def test_missing_state_file_fails(tmp_path, capsys, bench):
    netlist = stand_in(tmp_path, RAMP, LEAK)
    code, output = run_main(capsys, bench, "--corner", "tt", "--state", tmp_path / "none.toml",
                            "--folder", tmp_path / "run", "--header", tmp_path / "header.spice", "--netlist", netlist)
    assert code == 1
    assert output.strip() == f"{bench}: FAIL: no state file {tmp_path / 'none.toml'}"


def test_switch_bench_without_a_switch_table_fails(tmp_path, capsys):
    netlist = stand_in(tmp_path, RAMP, LEAK)
    state = stand_in_state(tmp_path, 1.2)
    code, output = run_main(capsys, "switch", "--corner", "tt", "--state", state, "--folder", tmp_path / "run",
                            "--header", tmp_path / "header.spice", "--netlist", netlist)
    assert code == 1
    assert output.strip() == "switch: FAIL: the state file of tt has no [switch] table"


@pytest.mark.parametrize("bench", startup.BENCHES)
def test_ngspice_error_fails(tmp_path, capsys, bench):
    # A netlist without the block makes ngspice refuse the deck
    netlist = tmp_path / "empty.spice"
    netlist.write_text("* no block\n")
    (tmp_path / "header.spice").write_text(HEADER)
    state = stand_in_state(tmp_path, 1.2, switch_time=0.5e-6)
    code, output = run_main(capsys, bench, "--corner", "tt", "--state", state, "--folder", tmp_path / "run",
                            "--header", tmp_path / "header.spice", "--netlist", netlist)
    assert code == 1
    assert re.search(rf"(?m)^{bench}: FAIL: .*ngspice", output)
    assert figures(output) == {}


# The start bench's crossing current on the block at tt

CROSSING = 0.60


@pytest.fixture(scope="module")
def tt_start(block, tmp_path_factory, kit):
    """The start bench at tt, and a second zero-state start with a 0 V source under the load that
    records every labelled net at the 0.60 V crossing, as make states does at 0.90 V"""
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("SPICE_USERINIT_DIR", str(kit))
        return start_runs(block, tmp_path_factory.mktemp("tt_start"))


def start_runs(block, base):
    header = base / "header.spice"
    header.write_text(spice.corner_header("tt"))

    # Run the bench as signoff does
    print("start bench at tt", flush=True)
    code = startup.main(["start", "--corner", "tt", "--folder", str(base / "start"), "--header", str(header),
                         "--netlist", str(block)])
    assert code == 0
    text = (base / "start" / "start.log").read_text()
    assert "simulation interrupted" in text

    # Repeat it with the load's current sensed and the nets recorded at the crossing
    deck = startup.start_deck(header, block)
    deck = deck.replace("Cload vdc 0 5p\n", "Cload vdc sense 5p\nVsense sense 0 0\n")
    deck = deck.replace("save v(vdc)\n", "")
    deck = deck.replace(f"wrdata {startup.START_FILE} v(vdc)\n",
                        f"wrdata sensed.txt v(vdc) i(vsense)\nmeas tran tcross when v(vdc)={CROSSING} rise=1\n"
                        + "".join(f"meas tran net{index} find v({net}) at=tcross\n"
                                  for index, net in enumerate(states.SWITCH_NETS)))
    assert deck.count("Vsense") == 1 and deck.count("meas tran net") == len(states.SWITCH_NETS)
    folder = base / "sensed"
    folder.mkdir()
    print(f"zero-state start with the load sensed, nets recorded at {CROSSING} V", flush=True)
    log = warm.run_ngspice(folder, "sensed", deck)
    found = {name.lower(): float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)\s", log)}
    table = read_wrdata(folder / "sensed.txt", 3)
    bench = read_wrdata(base / "start" / startup.START_FILE, 2)
    return {"header": header, "block": block, "base": base, "bench": bench, "sensed": table, "crossing": found["tcross"],
            "nets": {net: found[f"net{index}"] for index, net in enumerate(states.SWITCH_NETS)}}


def test_current_at_each_crossing_against_the_sensed_load(tt_start):
    # The 0 V source moves the run's time steps, which moves its crossings by about
    # 0.6 % at tt, so the two runs agree to 2 %. Within a run, the fitted slope and the
    # load's mean current weigh a curved rise differently, so they agree to 2 % too.
    bench, sensed = tt_start["bench"], tt_start["sensed"]
    found = []
    for level in startup.START_LEVELS:
        current, _, _ = startup.crossing_current(bench[:, 0], bench[:, 1], level)
        again, start_again, _ = startup.crossing_current(sensed[:, 0], sensed[:, 1], level)
        window = startup.SLOPE_CYCLES * PERIOD
        mean = integral(sensed[:, 0], sensed[:, 2], start_again, start_again + window) / window
        print(f"{level:.2f} V: bench {current * 1e9:.1f} nA, sensed run {again * 1e9:.1f} nA, "
              f"mean current of the load {mean * 1e9:.1f} nA")
        found.append((current, again, mean))
    for current, again, mean in found:
        assert again == pytest.approx(current, rel=0.02)
        assert mean == pytest.approx(again, rel=0.02)


@pytest.fixture(scope="module")
def held(tt_start, kit):
    """i_600 of the start bench, and the one-cycle means of the current into a source that holds
    vdc for 100 cycles from the nets at the 0.60 V crossing, the RF source in phase"""
    bench = tt_start["bench"]
    i_600, _, _ = startup.crossing_current(bench[:, 0], bench[:, 1], CROSSING)
    nets, crossed = tt_start["nets"], tt_start["crossing"]
    print(f"{CROSSING} V at {crossed * 1e6:.4f} us, vdc there {nets['vdc']:.6f} V")
    cycles = startup.SLOPE_CYCLES
    held = {net: value for net, value in nets.items() if net != "vdc"}
    lines = f"Vhold vdc 0 dc {nets['vdc']:.9g}\n" + states.ic_lines(held)
    control = [f"tran {startup.STEP:g} {cycles * PERIOD + startup.STEP:.9g}", "wrdata held.txt i(vhold)"]
    folder = tt_start["base"] / "held"
    folder.mkdir()
    print(f"output held for {cycles} cycles", flush=True)
    deck = startup.deck("output held at the 0.60 V crossing", tt_start["header"], tt_start["block"],
                        startup.phase_at(crossed), 0, lines, control)
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("SPICE_USERINIT_DIR", str(kit))
        warm.run_ngspice(folder, "held", deck)
    table = read_wrdata(folder / "held.txt", 2)
    means = cycle_means(table[:, 0], table[:, 1], PERIOD, 0)[:cycles]
    print(f"held current {means[0] * 1e9:.1f} nA in the first cycle, {means[-1] * 1e9:.1f} nA in the last")
    return i_600, means


def test_current_at_0_60_v_against_the_first_cycle_of_a_held_output(held):
    i_600, means = held
    print(f"i_600 {i_600 * 1e9:.1f} nA from the start bench, {means[0] * 1e9:.1f} nA into the held source "
          f"in its first cycle ({(means[0] / i_600 - 1) * 100:+.1f} %)")
    assert means[0] == pytest.approx(i_600, rel=0.25)


@pytest.mark.xfail(strict=True, reason="the held output draws about half as much again as i_600 over the 100 cycles "
                   "at tt (53 % more on the block of 88232e3, 16 % more in its first cycle, then rising), because "
                   "with vdc held the stage nodes and taps go on charging; the reservoirs from the taps to vdc "
                   "(XCFN1 to XCFN4, XCRP4) are the likely path, which this test does not separate")
def test_current_at_0_60_v_against_a_held_output(held):
    i_600, means = held
    mean = float(np.mean(means))
    print(f"i_600 {i_600 * 1e9:.1f} nA from the start bench, {mean * 1e9:.1f} nA into the held source "
          f"over {len(means)} cycles ({(mean / i_600 - 1) * 100:+.1f} %)")
    assert mean == pytest.approx(i_600, rel=0.25)
