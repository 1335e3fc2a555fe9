"""Bridge stage bench"""

import re
import subprocess

import numpy as np
import pytest

from conftest import ROOT
from minrect.models.bridge import output_current
from minrect.post import bridge
from minrect.post.bridge import heavy_branch, judge, load_points, pick
from minrect.post.waveform import WaveformError


def test_committed_deck_is_the_generators():
    committed = (ROOT / "benches" / "bridge.sp").read_text()
    assert committed == bridge.deck(), "benches/bridge.sp is stale: run python3 -m minrect.post.bridge --write-deck"


def test_deck_holds_every_load_once():
    text = bridge.deck()
    values = [float(value) for value in re.findall(r"^Rload\d+ vh\d+ 0 (\S+)$", text, re.M)]
    print(f"{len(values)} loads from {values[0]:g} to {values[-1]:g} ohm")
    assert values == bridge.loads()
    assert len(set(values)) == bridge.LOAD_COUNT
    assert all(b > a for a, b in zip(values, values[1:]))


# The measurement against a hand calculation: a resistor and a source in place of the stage

STAND_IN = """* stand-in: 0.5 V with a 0.2 V sine, through 10 kohm, in place of the stage
.subckt bridge_stage x y vl vh
Vs mid vl dc 0.5 sin(0.5 0.2 915e6)
Rs mid vh 10k
.ends bridge_stage
"""


def test_measured_current_against_hand_calculation(tmp_path):
    ladder = [2e3, 20e3]
    text = bridge.deck(ladder=ladder, title="stand-in measurement")
    (tmp_path / "run.sp").write_text(STAND_IN + text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    for resistance, output, current in load_points(tmp_path, ladder):
        hand = 0.5 / (resistance + 10e3)
        print(f"{resistance:g} ohm: measured {current * 1e6:.4f} uA, hand {hand * 1e6:.4f} uA")
        assert current == pytest.approx(hand, rel=1e-3)


# The whole post script on data made with the model itself

def square_law(v_th, k=2e-3, v_ds=bridge.SWEEP_DRAIN):
    """|Vgs| and |Id| of a sweep with a threshold v_th"""
    gate = np.arange(0.0, 1.0 + 1e-9, bridge.SWEEP_STEP)
    strong = k * np.maximum(gate - v_th - v_ds / 2, 0.0) * v_ds
    weak = 1e-8 * np.exp(np.minimum(gate - v_th, 0.0) / 0.03)
    return gate, strong + weak


def model_output(resistance, v_thp, r):
    """Output at which the model's current equals the load's, by bisection"""
    low, high = v_thp * 1.0001, bridge.VIN * 0.9999
    for _ in range(100):
        middle = (low + high) / 2
        if output_current(bridge.VIN, middle, v_thp, r) > middle / resistance:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def write_model_run(folder, v_thp=0.45, r=900.0, ladder=None, unsettled=()):
    ladder = bridge.loads() if ladder is None else ladder
    gate, current = square_law(v_thp)
    sweep = bridge.SWEEP_SOURCE - gate
    rows = np.column_stack([sweep[::-1], -current[::-1]])
    np.savetxt(folder / bridge.THRESHOLD_FILE, rows, header="v-sweep i(vxt)", comments="")
    times = np.linspace(0, 300 * bridge.PERIOD, 300 * 20 + 1)
    columns = [times]
    for index, resistance in enumerate(ladder):
        # Below the threshold the model has no output; give such heavy loads a rising output under it
        lowest = v_thp * 1.0001
        if output_current(bridge.VIN, lowest, v_thp, r) > lowest / resistance:
            level = model_output(resistance, v_thp, r)
        else:
            level = v_thp * (0.9 + 0.05 * index / len(ladder))
        wave = np.full_like(times, level)
        if index in unsettled:
            wave = wave + 0.01 * times / times[-1]
        columns.append(wave)
    np.savetxt(folder / bridge.LADDER_FILE, np.column_stack(columns), header="time " + " ".join(
        f"v(vh{i})" for i in range(1, len(ladder) + 1)), comments="")
    return ladder


def figures(output):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", output, re.M)}


def test_post_on_model_data_gives_no_error(tmp_path, capsys):
    write_model_run(tmp_path)
    assert judge(tmp_path) == 0
    found = figures(capsys.readouterr().out)
    print(found)
    assert found["vthp"] == pytest.approx(0.45, abs=1e-3)
    assert found["r_fit"] == pytest.approx(900.0, rel=1e-2)
    for name in ("light", "middle", "heavy"):
        assert found[f"error_{name}"] < 1.0
        assert abs(found[f"chi_{name}"] - bridge.TARGETS[name]) <= bridge.TARGET_MISS
    assert len({found["load_fit"], found["load_light"], found["load_middle"], found["load_heavy"]}) == 4


def test_unsettled_load_gives_no_value(tmp_path, capsys):
    # Drift every load so that none settles: no R, no errors
    ladder = write_model_run(tmp_path, unsettled=range(bridge.LOAD_COUNT))
    assert judge(tmp_path, ladder) == 0
    output = capsys.readouterr().out
    print(output)
    assert "error_" not in "".join(line for line in output.splitlines() if " = " in line)
    assert "did not settle" in output


def test_missing_run_files_fail(tmp_path, capsys):
    assert bridge.main(["--folder", str(tmp_path)]) == 1
    assert "no bridge_threshold.txt" in capsys.readouterr().out


def test_garbled_ladder_fails(tmp_path, capsys):
    write_model_run(tmp_path)
    (tmp_path / bridge.LADDER_FILE).write_text("time v(vh1)\n0 0.4\n1e-9 garbled\n")
    assert bridge.main(["--folder", str(tmp_path)]) == 1
    assert "garbled" in capsys.readouterr().out


def test_no_conduction_in_the_sweep_fails(tmp_path, capsys):
    write_model_run(tmp_path)
    gate = np.arange(0.0, 1.0, bridge.SWEEP_STEP)
    np.savetxt(tmp_path / bridge.THRESHOLD_FILE, np.column_stack([bridge.SWEEP_SOURCE - gate, gate * 0 + 1e-13]),
               header="v-sweep i(vxt)", comments="")
    assert bridge.main(["--folder", str(tmp_path)]) == 1
    assert "conduction" in capsys.readouterr().out


# Choosing loads

def test_branch_stops_where_the_output_turns_down():
    points = [(1e3, 0.40, 4e-4), (2e3, 0.50, 2.5e-4), (4e3, 0.55, 1.4e-4), (8e3, 0.54, 7e-5), (16e3, 0.60, 4e-5)]
    branch = heavy_branch(points, 0.45)
    print(branch)
    assert [point[0] for point in branch] == [2e3, 4e3]
    assert [round(point[3], 4) for point in branch] == [0.9, 0.8182]


@pytest.mark.parametrize("reverse", [False, True])
def test_pick_takes_the_nearest_chi_in_either_order(reverse):
    branch = [(1e3, 0.46, 0, 0.966), (2e3, 0.47, 0, 0.957), (3e3, 0.50, 0, 0.900)]
    if reverse:
        branch.reverse()
    assert pick(branch, 0.95, set())[0] == 2e3
    assert pick(branch, 0.95, {2e3})[0] == 1e3
    assert pick(branch, 0.93, {2e3, 1e3}) is None


def test_pick_refuses_a_miss_just_past_the_limit():
    branch = [(1e3, 0.5, 0, 0.92)]
    assert pick(branch, 0.92 + bridge.TARGET_MISS - 1e-9, set()) is not None
    assert pick(branch, 0.92 + bridge.TARGET_MISS + 1e-6, set()) is None


def test_missing_file_is_a_waveform_error(tmp_path):
    with pytest.raises(WaveformError, match="did not write"):
        load_points(tmp_path, [1e3])
