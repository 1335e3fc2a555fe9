"""Operating and quiescent benches of the rectifier"""

import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from minrect import states, warm
from minrect.post import operating
from minrect.post.operating import BenchError, figures, read_run, ripple, source_power


PERIOD = operating.PERIOD


def deck(name, stand_in):
    """A bench deck with a stand-in for the block before it"""
    return stand_in + (ROOT / "benches" / name).read_text() + "\n.end\n"


def run_ngspice(folder, text):
    (folder / "run.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return result.stdout


# Operating bench: hand checks on a stand-in whose power and ripple are known

# Current pulses into the output: flat top and edges, in s
PULSE_TOP = 15e-12
PULSE_EDGE = 5e-12

# Cycles of a stand-in run: the settle window, the measured cycles and a few more
STAND_IN_CYCLES = 300

# Header of the stand-in runs, without the kit
HEADER = ".option reltol=1e-4\n.temp 27\n"


def stand_in_block(resistance=10e3, load=4e-6):
    """A resistor across the source, current pulses at twice the RF into vdc whose mean is the load,
    and a resistor to gnd on every inner node that the warm bench sets"""
    peak = load * (PERIOD / 2) / (PULSE_TOP + PULSE_EDGE)
    inner = [name.split(".")[1] for name in [*states.NODES, *states.TAPS, *states.DRIVER_TAPS] if "." in name]
    resistors = "\n".join(f"R{name} {name} gnd 1meg" for name in inner)
    return f"""* stand-in: a resistor loads the source, pulses feed the output
.subckt driven_gate_rectifier rf_p rf_n vdc gnd
Rin rf_p rf_n {resistance:g}
Ipulse gnd vdc pulse(0 {peak:.8g} 0 {PULSE_EDGE:g} {PULSE_EDGE:g} {PULSE_TOP:g} {PERIOD / 2:.8g})
{resistors}
.ends driven_gate_rectifier
"""


def stand_in_files(folder):
    """Header and netlist of a stand-in run"""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(HEADER)
    (folder / "stand_in.spice").write_text(stand_in_block())
    return folder / "header.spice", folder / "stand_in.spice"


def printed(output):
    """Figures that the bench printed, by name"""
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", output)}


@pytest.fixture(scope="module")
def stand_in_run(tmp_path_factory):
    # Run the bench's command as signoff runs it, from the environment
    folder = tmp_path_factory.mktemp("operating")
    header, netlist = stand_in_files(folder)
    environment = dict(os.environ, SIGNOFF_CORNER="tt", SIGNOFF_DIR=str(folder / "run"),
                       SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist))
    environment.pop("SPICE_USERINIT_DIR", None)
    command = [sys.executable, "-m", "minrect.warm", "--cycles", str(STAND_IN_CYCLES)]
    print("running:", " ".join(command[1:]))
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL, timeout=120)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    run = read_run(folder / "run" / operating.DATA_FILE)
    return run, printed(result.stdout)


def test_stand_in_run_prints_its_figures(stand_in_run):
    run, shown = stand_in_run
    found = figures(run)
    print("printed", shown)
    for name in ("settled_cycle", "drift", "vdc", "pce", "ripple"):
        assert shown[name] == pytest.approx(found[name], rel=1e-5, abs=1e-9)


def test_pce_against_v_squared_over_2r(stand_in_run):
    found = figures(stand_in_run[0])
    print(found)
    hand_power = 0.4 ** 2 / (2 * 10e3)
    hand_pce = found["vdc"] * 4e-6 / hand_power * 100
    print(f"pce {found['pce']:.4f} %, hand {hand_pce:.4f} % from V^2/2R = {hand_power * 1e6:.3f} uW")

    # The stand-in's pulses sit at the sine's zero crossings, so ngspice takes its
    # full 54 ps steps at the peaks, where the trapezoid reads the power about 0.5 %
    # low. The block itself gave the same PCE within 0.1 % at 27 ps and 54 ps steps.
    assert found["pce"] == pytest.approx(hand_pce, rel=1e-2)


def test_ripple_against_i_over_2fc(stand_in_run):
    found = figures(stand_in_run[0])

    # The output falls at I/C between pulses, so the swing is I/(2fC) less the part spent in a pulse
    duty = (PULSE_TOP + PULSE_EDGE) / (PERIOD / 2)
    hand = 4e-6 / (2 * operating.FREQUENCY * 5e-12) * (1 - duty) * 1e3
    print(f"ripple {found['ripple']:.4f} mV, hand I/(2fC) (1 - {duty:.4f}) = {hand:.4f} mV")
    assert found["ripple"] == pytest.approx(hand, rel=0.02)


def run_corner(folder, words, capsys):
    """Exit code and output of the bench on the stand-in"""
    header, netlist = stand_in_files(folder)
    code = warm.main([*words, "--folder", str(folder / "run"), "--header", str(header), "--netlist", str(netlist),
                      "--cycles", str(STAND_IN_CYCLES)])
    output = capsys.readouterr().out
    print(output)
    return code, output


@pytest.mark.parametrize("corner, by", [("tt", "option"), ("ss_cold", "option"), ("ff_hot", "option"),
                                        ("ss_cold", "environment")])
def test_state_file_of_the_corner_is_taken(tmp_path, capsys, monkeypatch, corner, by):
    # The stand-in's pulses balance the sink, so its output stays at the state's value
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    start = states.read(ROOT / "benches" / "states" / f"{corner}.toml")["nodes"]["vdc"]
    if by == "option":
        monkeypatch.setenv("SIGNOFF_CORNER", "tt" if corner != "tt" else "ff_hot")
        code, output = run_corner(tmp_path, ["--corner", corner], capsys)
    else:
        monkeypatch.setenv("SIGNOFF_CORNER", corner)
        code, output = run_corner(tmp_path, [], capsys)
    assert code == 0
    settled = printed(output)["vdc"]
    print(f"{corner} by {by}: state {start} V, settled {settled:.5f} V")
    assert settled == pytest.approx(start, abs=1e-3)


def test_corner_without_a_state_file_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    code, output = run_corner(tmp_path, ["--corner", "fs_warm"], capsys)
    assert code == 1
    assert f"operating: FAIL: no state file {ROOT / 'benches' / 'states' / 'fs_warm.toml'}" in output
    assert not (tmp_path / "run").exists()


def test_settled_stand_in_drifts_less_than_1_mv(stand_in_run):
    found = figures(stand_in_run[0])
    print("drift", found["drift"], "mV at cycle", found["settled_cycle"])
    assert found["drift"] < 1.0


# Operating bench on synthetic runs

def synthetic(settle_to, cycles=600, points=40):
    """A run whose output settles exponentially to 1.0 V and moves by settle_to over the last 200 cycles"""
    times = np.linspace(0, cycles * PERIOD, cycles * points + 1)
    tau = 80 * PERIOD
    span = math.exp(-(cycles - 200) * PERIOD / tau) - math.exp(-cycles * PERIOD / tau)
    vdc = 1.0 + settle_to / span * np.exp(-times / tau)
    vrf = 0.4 * np.sin(2 * math.pi * times / PERIOD)
    run = {"time": times, "vdc": vdc, "vrf": vrf, "irf": -vrf / 10e3}
    run.update({name: np.full_like(times, 0.1) for name in operating.TAPS})
    return run


def test_unsettled_run_gives_no_figures():
    assert figures(synthetic(5e-3)) is None


def test_settled_run_gives_figures():
    found = figures(synthetic(0.2e-3))
    print(found)
    assert found["vdc"] == pytest.approx(1.0, abs=1e-3)
    assert found["pce"] == pytest.approx(1.0 * 4e-6 / (0.16 / 2e4) * 100, rel=1e-3)


@pytest.mark.xfail(strict=True, reason="minrect:miss:slow_tap_tail: a tap 20 mV short of its level that recovers "
                   "with a 40 us time constant moves 0.1 mV per 200 cycles, so the settle rule takes it as settled")
def test_tap_far_below_its_level_on_a_slow_tail_is_not_settled():
    # Reservoir taps recover at a few nA, which is a tail of tens of microseconds
    run = synthetic(0.2e-3)
    run["vbn2"] = 0.45 - 0.02 * np.exp(-run["time"] / 40e-6)
    found = figures(run)
    print(found)
    assert found is None


def test_tap_that_moves_holds_the_settle_point():
    run = synthetic(0.2e-3)
    run["vbp3"] = 0.1 + 0.01 * run["time"] / run["time"][-1]
    assert figures(run) is None


def test_tail_of_an_unsettled_run_names_the_series_that_moved_most():
    # A tap that moves 3 mV and the output 2 mV over the last window, then the other way round
    run = synthetic(2e-3)
    run["vbn4"] = 0.5 + 3e-3 * run["time"] / (200 * PERIOD)
    last, worst, move = operating.tail(run)
    print(f"vdc {last:.5f} V, {worst} moved {move * 1e3:+.3f} mV")
    assert (worst, round(move * 1e3, 1)) == ("vbn4", 3.0)
    assert last == pytest.approx(run["vdc"][-20:].mean(), abs=1e-4)
    run["vbn4"] = np.full_like(run["time"], 0.5)
    run["vbp2"] = 0.5 - 1e-3 * run["time"] / (200 * PERIOD)
    last, worst, move = operating.tail(run)
    print(f"vdc {last:.5f} V, {worst} moved {move * 1e3:+.3f} mV")
    assert (worst, round(move * 1e3, 1)) == ("vdc", -2.0)


def test_tail_of_a_short_run_fails():
    run = synthetic(0.2e-3, cycles=150)
    with pytest.raises(operating.WaveformError):
        operating.tail(run)


def test_source_power_sign():
    times = np.linspace(0, 10 * PERIOD, 4001)
    voltage = 0.4 * np.sin(2 * math.pi * times / PERIOD)
    assert source_power(times, voltage, -voltage / 1e4, 0, 10 * PERIOD) == pytest.approx(8e-6, rel=1e-4)
    assert source_power(times, voltage, voltage / 1e4, 0, 10 * PERIOD) == pytest.approx(-8e-6, rel=1e-4)


def test_ripple_picks_the_worst_cycle_in_either_order():
    times = np.linspace(0, 4 * PERIOD, 4 * 100 + 1)
    small = 1e-3 * np.sin(2 * math.pi * times / PERIOD)
    values = np.where(times < 2 * PERIOD, small, 3 * small)
    assert ripple(times, values, 0, 4) == pytest.approx(6e-3, rel=1e-2)
    assert ripple(times, values[::-1], 0, 4) == pytest.approx(6e-3, rel=1e-2)


def test_missing_and_garbled_runs_fail(tmp_path, capsys):
    assert operating.main(["--folder", str(tmp_path)]) == 1
    assert "did not write" in capsys.readouterr().out
    (tmp_path / operating.DATA_FILE).write_text("time v(vdc)\n0 1.0\n1e-9 x\n")
    assert operating.main(["--folder", str(tmp_path)]) == 1
    assert "garbled" in capsys.readouterr().out


# Quiescent bench: the chain current against resistors

STAND_IN_CHAIN = """* stand-in: resistors from each stage-node port of the chain to ground, and a block of one resistor
.subckt bias_chain vdc v3 v2 v1 gnd vbn1 vbn2 vbn3 vbn4 vbp1 vbp2 vbp3 vbp4
R4 vdc gnd 20meg
R3 v3 gnd 30meg
R2 v2 gnd 40meg
R1 v1 gnd 50meg
.ends bias_chain
.subckt driven_gate_rectifier rf_p rf_n vdc gnd
Rb vdc gnd 25meg
Rrf rf_p rf_n 1meg
.ends driven_gate_rectifier
"""


def test_chain_current_against_resistors(tmp_path):
    output = run_ngspice(tmp_path, deck("quiescent.sp", STAND_IN_CHAIN))
    found = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)", output, re.M)}
    hand_chain = (1.0 ** 2 / 20e6 + 0.75 ** 2 / 30e6 + 0.5 ** 2 / 40e6 + 0.25 ** 2 / 50e6) / 1.0 * 1e9
    hand_block = 1.0 / 25e6 * 1e9
    print(found, f"hand chain {hand_chain:.4f} nA, block {hand_block:.4f} nA")
    assert found["chain_current"] == pytest.approx(hand_chain, rel=1e-6)
    assert found["block_current"] == pytest.approx(hand_block, rel=1e-6)
