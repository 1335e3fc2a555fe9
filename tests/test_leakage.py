"""Leakage bench of the driver bias nodes"""

import re

import numpy as np
import pytest

from conftest import ROOT
from minrect import leakage, states, warm
from minrect.post import leakage as post
from minrect.post.operating import MEASURED_CYCLES, PERIOD
from minrect.post.waveform import WaveformError
from test_states import block  # noqa: F401 (the block netlist fixture)
from test_warm import header, kit, kit_models  # noqa: F401 (the kit's models in every run, no signoff variables)


TOLERANCE = post.SETTLE_TOLERANCE
WINDOW = post.SETTLE_CYCLES


def ramp(move, cycles=300, level=2e-9):
    """One-cycle means that move by move across every window of the settle rule"""
    return level + move / WINDOW * np.arange(cycles)


# Settle rule

def test_ramp_just_inside_the_tolerance_settles_at_the_first_window():
    means = ramp(0.99 * TOLERANCE)
    last, value = post.settle(means)
    print(f"move {0.99 * TOLERANCE * 1e9:.3f} nA per window: settled at cycle {last}, {value * 1e9:.5f} nA")
    assert last == WINDOW
    assert value == pytest.approx(np.mean(means[WINDOW + 1:WINDOW + 1 + MEASURED_CYCLES]), rel=1e-12)


def test_ramp_just_past_the_tolerance_never_settles():
    last, value = post.settle(ramp(1.01 * TOLERANCE))
    print(f"move {1.01 * TOLERANCE * 1e9:.3f} nA per window: settled at {last}, value {value}")
    assert last is None and value is None


def test_step_late_in_the_run_moves_the_settle_point_past_it():
    # A flat stretch followed by a move must not count as settled
    means = np.full(700, 1e-9)
    means[450:] += 1.5 * TOLERANCE
    last, value = post.settle(means)
    print(f"step at cycle 450: settled at cycle {last}, {value * 1e9:.4f} nA")
    assert last == 450 + WINDOW
    assert value == pytest.approx(1e-9 + 1.5 * TOLERANCE)


def test_settled_run_without_the_measured_cycles_gives_no_value():
    last, value = post.settle(np.full(WINDOW + MEASURED_CYCLES, 1e-9))
    print(f"{WINDOW + MEASURED_CYCLES} flat cycles: {last}, {value}")
    assert last is None and value is None


def test_driver_figure_takes_the_mean_through_a_large_swing():
    times = np.arange(300 * 80 + 1) * PERIOD / 80
    current = 0.7e-9 + 5e-6 * np.sin(2 * np.pi * times / PERIOD + 0.3)
    found = post.driver_figure(times, current)
    print(f"0.7 nA under 5 uA of swing: {found['current'] * 1e9:.6f} nA, settled at {found['settled_cycle']}")
    assert found["settled_cycle"] == WINDOW
    assert found["current"] == pytest.approx(0.7e-9, abs=1e-3 * TOLERANCE)


# Largest current

@pytest.mark.parametrize("currents, instance", [
    ({"xdn1": 1e-9, "xdp1": 2e-9}, "xdp1"),
    ({"xdp1": 2e-9, "xdn1": 1e-9}, "xdp1"),
    ({"xdn1": 1e-9, "xdp1": -3e-9}, "xdp1"),
    ({"xdp1": -3e-9, "xdn1": 1e-9}, "xdp1"),
    ({"xdn1": 4e-9, "xdp1": -3e-9}, "xdn1"),
    ({"xdp1": -3e-9, "xdn1": 4e-9}, "xdn1"),
])
def test_largest_takes_the_largest_magnitude_in_either_order(currents, instance):
    found = post.largest(currents)
    print(f"{currents}: {found}")
    assert found == (instance, currents[instance])


def test_largest_gives_no_value_when_a_driver_has_none():
    assert post.largest({"xdn1": 1e-9, "xdp1": None}) is None
    assert post.largest({"xdp1": None, "xdn1": 9e-9}) is None
    with pytest.raises(WaveformError):
        post.largest({})


def test_report_prints_the_magnitude_and_no_value_without_settling(capsys):
    figure = {"means": np.zeros(400), "settled_cycle": 250, "current": 1e-9}
    taps = {"xdn1": "vbn1", "xdp1": "vbp1"}
    leakage.report({"xdn1": figure, "xdp1": dict(figure, current=-5e-9)}, taps)
    settled = capsys.readouterr().out
    leakage.report({"xdn1": figure, "xdp1": dict(figure, current=None, settled_cycle=None)}, taps)
    unsettled = capsys.readouterr().out

    # Print both before judging either
    print(settled + unsettled)
    assert re.findall(r"(?m)^(\w+) = (\S+)$", settled) == [("bias_node", "5.0000")]
    assert "bias_node" not in unsettled and "xdp1 (vbp1) did not settle" in unsettled


# Waveform file

def write_currents(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_file_gives_the_drawn_current_with_the_sign_turned(tmp_path):
    rows = [[0.0, -2e-9, 3e-9], [1e-12, -2e-9, 3e-9]]
    path = write_currents(tmp_path / post.DATA_FILE, ["time", "i(vbias_xdn1)", "i(vbias_xdp1)"], rows)
    _, currents = post.read_currents(path, ["xdn1", "xdp1"])
    print({name: values.tolist() for name, values in currents.items()})
    assert currents["xdn1"].tolist() == [2e-9, 2e-9] and currents["xdp1"].tolist() == [-3e-9, -3e-9]


@pytest.mark.parametrize("case", ["missing", "text", "short row", "one row", "swapped", "nan"])
def test_missing_or_garbled_file_is_refused(tmp_path, case):
    path = tmp_path / post.DATA_FILE
    names = ["time", "i(vbias_xdn1)", "i(vbias_xdp1)"]
    rows = [[0.0, 1e-9, 2e-9], [1e-12, 1e-9, 2e-9], [2e-12, 1e-9, 2e-9]]
    if case == "text":
        path.write_text("time i(vbias_xdn1) i(vbias_xdp1)\n0 1e-9 garbage\n1e-12 1e-9 2e-9\n")
    elif case == "short row":
        path.write_text("time i(vbias_xdn1) i(vbias_xdp1)\n0 1e-9 2e-9\n1e-12 1e-9\n")
    elif case == "one row":
        write_currents(path, names, rows[:1])
    elif case == "swapped":
        write_currents(path, [names[0], names[2], names[1]], rows)
    elif case == "nan":
        write_currents(path, names, rows[:2] + [[2e-12, float("nan"), 2e-9]])
    with pytest.raises(WaveformError) as caught:
        post.read_currents(path, ["xdn1", "xdp1"])
    print(f"{case}: {caught.value}")


# Swing fit

def test_fit_gives_the_amplitude_and_phase_of_a_sine():
    times = np.arange(40 * 20 + 1) * PERIOD / 20
    angle = 2 * np.pi * times / PERIOD
    values = 0.48 + 0.18 * np.sin(angle - np.radians(179.5)) + 0.003 * np.sin(2 * angle)
    found = post.fundamental(times, values)
    print(found)
    assert found["mean"] == pytest.approx(0.48, abs=1e-6)
    assert found["amplitude"] == pytest.approx(0.18, abs=1e-6)
    assert found["phase"] == pytest.approx(-179.5, abs=1e-3)
    assert found["residual"] == pytest.approx(0.003 / np.sqrt(2), rel=0.05)


# Second simulation: known resistors on two bias nodes

def test_bias_current_of_a_resistor_matches_ohms_law(tmp_path):
    # The far node of the first resistor swings, so that only the cycle means give its DC current
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    lines = [leakage.bias_line("xa", 0.2), "vfar far 0 dc 0 sin(0.5 0.3 915meg)", "ra bias_xa far 100meg",
             leakage.bias_line("xb", 0.45), "vnear near 0 dc 0.05", "rb bias_xb near 50meg"]
    cycles = WINDOW + MEASURED_CYCLES + 10
    warm.run_ngspice(tmp_path, "resistors", leakage.deck(empty, empty, lines, "", cycles, ["xa", "xb"]))
    times, currents = post.read_currents(tmp_path / post.DATA_FILE, ["xa", "xb"])
    wanted = {"xa": (0.2 - 0.5) / 100e6, "xb": (0.45 - 0.05) / 50e6}
    for name, current in wanted.items():
        found = post.driver_figure(times, currents[name])
        print(f"{name}: {found['current'] * 1e9:+.5f} nA against {current * 1e9:+.5f} nA by hand, "
              f"settled at cycle {found['settled_cycle']}")
        assert found["current"] == pytest.approx(current, rel=2e-3)


# Bench deck and runs on the block

def test_deck_places_every_driver_on_its_own_bias_source(block):
    state = states.read(ROOT / states.FOLDER / "tt.toml")
    taps = {tap: 0.1 + 0.01 * index for index, tap in enumerate(states.TAPS)}
    swings = {node: {"amplitude": 0.2, "phase": 0.0} for node in states.xy_nodes(states.BLOCK)}
    lines, ics, instances, loads = leakage.bench_lines(block.read_text(), state, taps, swings)
    print("\n".join(lines) + "\n" + ics)
    drivers = leakage.drivers(block.read_text())
    assert instances == [instance for instance, _, _ in drivers] and len(instances) == 8
    for instance, _, nets in drivers:
        source = [line for line in lines if line.startswith(f"vbias_{instance} ")]
        assert source == [f"vbias_{instance} bias_{instance} 0 dc {taps['xdut.' + nets['vb']]:.9g}"]
        assert len([line for line in lines if f" bias_{instance} " in f" {line} "]) == 2
        for side in ("gx", "gy"):
            value = taps["xdut." + nets["vb"]] + state["offsets"]["xdut." + nets[side]]
            assert f"v({nets[side]})={value:.9g}" in ics
    assert loads == 16
    assert not [line for line in lines if line.split()[0].startswith("x") and " gnd " in f" {line} "]


def test_main_refuses_missing_inputs(block, tmp_path, capsys):
    good = ["--corner", "tt", "--folder", str(tmp_path / "run"), "--header", str(header(tmp_path, "tt")),
            "--netlist", str(block)]
    cases = [(good[2:], "no corner given"), (good[:4] + good[6:], "no header given"),
             (good + ["--cycles", "220"], "220 cycles hold no settle window and measurement")]
    found = []
    for words, message in cases:
        code = leakage.main(words)
        found.append((message, code, capsys.readouterr().out.strip()))

    # Print every case before judging any
    for message, code, output in found:
        print(f"{message}: exit {code}, {output}")
    for message, code, output in found:
        assert code == 1 and output == f"leakage: FAIL: {message}"
    assert not (tmp_path / "run").exists()


def test_short_run_at_tt_gives_no_value_while_a_driver_still_moves(block, tmp_path, capsys):
    # At tt the stage-1 PMOS driver needs more than 250 cycles
    code = leakage.main(["--corner", "tt", "--folder", str(tmp_path / "run"), "--header", str(header(tmp_path, "tt")),
                         "--netlist", str(block), "--cycles", "250"])
    output = capsys.readouterr().out
    print(output)
    assert code == 0
    assert len(re.findall(r"(?m)^leakage: x\w+ \(vb[np]\d\) ", output)) == 8
    assert "xdp1 (vbp1) did not settle" in output
    assert not re.search(r"(?m)^bias_node = ", output)
