"""Long zero-state starts"""

import math
import subprocess

import numpy as np
import pytest

from minrect import longrun, states
from minrect.post import operating


PERIOD = operating.PERIOD
LIMITS = {"vdc": ("min", 0.90), "pce": ("min", 25.0), "drift": ("max", 1.0), "hold": ("min", 0.90),
          "low": ("min", 0.90)}


def means(cycles=3000, vdc=1.1, power=10e-6, switch_cycle=100, closed=0.4):
    """One-cycle means of a run whose switch closes in switch_cycle, closed for that share of it"""
    on = np.zeros(cycles)
    on[switch_cycle] = closed
    on[switch_cycle + 1:] = 1.0
    return {"vdc": np.full(cycles, vdc, dtype=float), "energy": np.full(cycles, power), "on": on}


# Cases and limits

def test_table_of_cases_names_every_failing_case_of_the_start():
    cycles, cases = longrun.read_cases()
    print(f"{cycles} cycles: " + ", ".join(cases))
    assert cycles * PERIOD >= 70e-6 * (1 - 1e-3)
    steps = {case["step"] for case in cases.values() if case["corner"] == "ss_cold" and not case["seed"]}
    assert {5e-12, 10e-12, 20e-12} <= steps
    assert any(case["ramp"] == 10e-6 for case in cases.values())
    assert {1, 2, 3, 4} <= {case["seed"] for case in cases.values() if case["corner"] == "ss_cold"}
    assert {"tt", "ff_hot"} <= {case["corner"] for case in cases.values()}


@pytest.mark.parametrize("text, words", [
    ("", "cycles"),
    ("cycles = 64050\n", "names no case"),
    ("cycles = 400\n[[case]]\nname = 'a'\ncorner = 'tt'\nstep = 20e-12\n", "cycles"),
    ("cycles = 64050\n[[case]]\nname = 'a'\ncorner = 'nokit_corner'\nstep = 20e-12\n", "corner"),
    ("cycles = 64050\n[[case]]\nname = 'a'\ncorner = 'tt'\nstep = 0\n", "step"),
    ("cycles = 64050\n[[case]]\nname = 'a'\ncorner = 'tt'\nstep = 20e-12\nseed = 0\n", "seed"),
    ("cycles = 64050\n[[case]]\nname = 'a'\ncorner = 'tt'\nstep = 20e-12\nsteps = 1\n", "unknown keys"),
    ("cycles = 64050\n[[case]]\nname = 'a'\ncorner = 'tt'\nstep = 20e-12\n[[case]]\nname = 'a'\ncorner = 'tt'\n"
     "step = 20e-12\n", "given twice"),
    ("cycles = [\n", "garbled"),
])
def test_garbled_tables_of_cases_are_refused(tmp_path, text, words):
    path = tmp_path / "longrun.toml"
    path.write_text(text)
    with pytest.raises(longrun.LongError, match=words):
        longrun.read_cases(path)
    with pytest.raises(longrun.LongError, match="no table"):
        longrun.read_cases(tmp_path / "missing.toml")


def test_limits_are_the_locked_rows():
    limits = longrun.read_limits()
    print(limits)
    assert limits == LIMITS


def test_limits_without_a_row_are_refused(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "vdc_400"\nmin = 0.9\n')
    with pytest.raises(longrun.LongError, match="pce_400"):
        longrun.read_limits(path)


# Deck

def test_ramped_source_replaces_the_one_source_line():
    plain = longrun.circuit(0)
    ramped = longrun.circuit(10e-6)
    print(ramped)
    assert "Vrf rf_p rf_n dc 0 sin(0 0.4 915meg 0 0 {phase})" in plain
    assert "Vrf rf_p rf_ramp dc 0" in ramped
    assert "Brf rf_ramp rf_n v = 0.4 * min(time / 1e-05, 1) * sin(5749114556.07 * time)" in ramped
    assert "sin(0 0.4 915meg" not in ramped


def test_circuit_without_its_source_line_is_refused(monkeypatch, tmp_path):
    changed = tmp_path / "startup.sp"
    changed.write_text(longrun.record.START_CIRCUIT.read_text().replace("sin(0 0.4", "sin(0 0.3"))
    monkeypatch.setattr(longrun.record, "START_CIRCUIT", changed)
    with pytest.raises(longrun.LongError, match="source line"):
        longrun.circuit(10e-6)


def test_deck_reduces_every_series_to_one_point_a_cycle():
    case = {"name": "a", "corner": "ss_cold", "step": 20e-12, "ramp": 0.0, "seed": None, "nets": True}
    text = longrun.deck(case, 1000, "/h.spice", "/n.spice")
    print("\n".join(line for line in text.splitlines() if not line.startswith(("let", "*", "B", "C", "R"))))
    assert f"tran {PERIOD:.15g} {1000 * PERIOD:.15g} 0 2e-11" in text
    assert "let int_0 = integ(-v(rf_p,rf_n) * i(vrf))" in text
    assert f"let int_{len(longrun.nets(True)) - 1} = integ(v({longrun.RECORDED[-1]}))" in text
    assert "linearize int_0 " in text and "set numdgt=15" in text
    assert len(longrun.nets(False)) == 3


# Figures, against the values that the synthetic cycle means give by arithmetic

def test_figures_of_a_steady_run():
    found = longrun.figures(means())
    print(found)
    assert found["switch"] == pytest.approx(100.6 * PERIOD)
    assert found["vdc"] == pytest.approx(1.1) and found["drift"] == pytest.approx(0)
    assert found["pce"] == pytest.approx(1.1 * 4e-6 / 10e-6 * 100)
    assert found["hold"] == pytest.approx(1.1) and found["low"] == pytest.approx(1.1)


def test_hold_is_the_first_whole_cycle_two_microseconds_after_the_switch():
    run = means()
    run["vdc"] = np.arange(len(run["vdc"]), dtype=float)
    found = longrun.figures(run)
    first = math.ceil((100.6 * PERIOD + 2e-6) / PERIOD)
    print(f"hold in cycle {found['hold']:.0f}, expected {first}")
    assert found["hold"] == first


@pytest.mark.parametrize("order", ["dip first", "dip last"])
def test_lowest_output_after_the_hold_is_the_least(order):
    run = means()
    early, late = (2500, 2900) if order == "dip first" else (2900, 2500)
    run["vdc"][early] = 0.95
    run["vdc"][late] = 0.93
    found = longrun.figures(run)
    print(order, found["low"], found["at_low"] / PERIOD)
    assert found["low"] == pytest.approx(0.93) and round(found["at_low"] / PERIOD) == late


@pytest.mark.parametrize("sign", [1, -1])
def test_drift_is_the_move_over_the_last_twenty_cycles(sign):
    run = means()
    run["vdc"][-1] += sign * 0.7e-3
    found = longrun.figures(run)
    print(sign, found["drift"])
    assert found["drift"] == pytest.approx(0.7, rel=1e-6)


def test_run_whose_switch_never_closes_has_no_hold():
    run = means()
    run["on"][:] = 0
    found = longrun.figures(run)
    verdicts = longrun.judge(found, LIMITS)
    print(verdicts)
    assert found["switch"] is None and not verdicts["hold"][2] and not verdicts["low"][2]
    assert found["pce"] == 0 and not verdicts["pce"][2]


def test_switch_that_opens_again_is_refused():
    run = means()
    run["on"][2000] = 0.5
    with pytest.raises(longrun.LongError, match="switch closed"):
        longrun.figures(run)


def test_switch_still_charging_in_the_next_cycle_is_closed():
    run = means()
    run["on"][101] = 0.95
    assert longrun.figures(run)["switch"] == pytest.approx(100.6 * PERIOD)
    run["on"][102] = 0.95
    with pytest.raises(longrun.LongError, match="fall to 0.9500"):
        longrun.figures(run)


def test_run_too_short_for_its_figures_is_refused():
    with pytest.raises(longrun.LongError, match="too few"):
        longrun.figures(means(cycles=420, switch_cycle=10))


@pytest.mark.parametrize("figure, value, met", [
    ("vdc", 0.8999, False), ("vdc", 0.9001, True), ("pce", 24.99, False), ("pce", 25.01, True),
    ("drift", 1.001, False), ("drift", 0.999, True), ("hold", 0.8999, False), ("low", 0.9001, True),
    ("low", None, False),
])
def test_each_limit_just_inside_and_just_past(figure, value, met):
    found = {"vdc": 1.1, "pce": 50.0, "drift": 0.1, "hold": 1.0, "low": 1.0, figure: value}
    verdicts = longrun.judge(found, LIMITS)
    print(figure, verdicts[figure])
    assert verdicts[figure][2] is met
    assert all(verdict[2] for name, verdict in verdicts.items() if name != figure)


# Data file

def test_missing_or_garbled_data_file_fails(tmp_path):
    columns = longrun.nets(False)
    with pytest.raises(Exception, match="did not write"):
        longrun.cycle_table(tmp_path / "cycles.txt", columns, 10)
    path = tmp_path / "cycles.txt"
    path.write_text("time int_0 int_1 int_2\n0 0 0 0\n1e-9 x 0 0\n")
    with pytest.raises(Exception, match="garbled"):
        longrun.cycle_table(path, columns, 1)
    rows = "\n".join(f"{index * PERIOD:.15e} 0 0 0" for index in range(5))
    path.write_text("time int_0 int_1 int_2\n" + rows + "\n")
    with pytest.raises(longrun.LongError, match="cycle edges"):
        longrun.cycle_table(path, columns, 10)
    path.write_text("time int_0 int_1 int_2\n" + "\n".join(f"{index * 2e-9:.15e} 0 0 0" for index in range(11)) + "\n")
    with pytest.raises(longrun.LongError, match="not the cycle edges"):
        longrun.cycle_table(path, columns, 10)


# Second simulation: the reduction against a hand calculation

def test_reduction_gives_the_power_of_a_resistor_and_the_mean_of_a_node(tmp_path):
    amplitude, resistance, switch = 0.4, 10e3, 3.3 * PERIOD
    cycles = 20
    circuit = "\n".join([
        f"Vrf rf_p rf_n dc 0 sin(0 {amplitude} 915meg)",
        "Rref rf_n 0 1k",
        f"Rload rf_p rf_n {resistance:g}",
        "Vdc vdc 0 sin(1.05 0.02 915meg)",
        f"Von on 0 pwl(0 0 {switch:.9g} 0 {switch + 1e-12:.9g} 1)",
    ])
    columns = longrun.nets(False)
    lines = ["* reduction check", circuit, ".control", "set wr_singlescale", "set wr_vecnames",
             *longrun.reduction(columns, cycles * PERIOD, 20e-12), ".endc", ".end"]
    (tmp_path / "check.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    run = longrun.cycle_table(tmp_path / longrun.DATA_FILE, columns, cycles)
    power = amplitude ** 2 / 2 / resistance
    print(f"power {run['energy'][-5:]} against {power:.6e} W; vdc {run['vdc'][-5:]}; on {run['on'][:5]}")
    assert run["energy"] == pytest.approx(np.full(cycles, power), rel=2e-3)
    assert run["vdc"] == pytest.approx(np.full(cycles, 1.05), abs=1e-5)
    closed = longrun.switch_cycle(run["on"])
    assert closed[0] == 3 and closed[1] == pytest.approx(switch, abs=0.01 * PERIOD)


def test_report_needs_the_figures_of_every_case(tmp_path):
    (tmp_path / "a").mkdir()
    (tmp_path / "a" / longrun.FIGURES_FILE).write_text("longrun: a: PASS\n")
    with pytest.raises(longrun.LongError, match="no figures of case b"):
        longrun.write_report(["a", "b"], tmp_path, tmp_path / "report.txt")
    longrun.write_report(["a"], tmp_path, tmp_path / "report.txt")
    text = (tmp_path / "report.txt").read_text()
    print(text)
    assert "Generated by make longrun" in text and "longrun: a: PASS" in text
    assert "Cases: a\n" in text


def test_recorded_nets_are_the_drivers_and_their_taps():
    assert set(states.DRIVER_TAPS) <= set(longrun.RECORDED)
    assert set(states.DRIVER_TAPS.values()) <= set(longrun.RECORDED)
