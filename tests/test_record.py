"""Recorded states: switch time, hold, estimates and the zero-state start"""

import math
import re

import numpy as np
import pytest

from minrect import record, states
from minrect.post import operating
from minrect.post.waveform import WaveformError


PERIOD = operating.PERIOD


# Switch time

def triangle(peak, rate=1e8, spacing=0.7e-9):
    """Rise at rate to peak and fall back, sampled every spacing with the peak itself as a sample"""
    top = peak / rate
    times = np.union1d(np.arange(0, 2 * top, spacing), [top])
    return times, peak - rate * np.abs(times - top)


def test_ramp_just_below_the_level_gives_no_switch():
    times, values = triangle(record.SWITCH_LEVEL - 1e-4)
    print(f"peak {values.max():.5f} V: {record.crossing(times, values)}")
    assert record.crossing(times, values) is None


def test_ramp_just_above_the_level_switches_on_its_rise():
    times, values = triangle(record.SWITCH_LEVEL + 1e-4)
    found = record.crossing(times, values)
    hand = record.SWITCH_LEVEL / 1e8
    print(f"peak {values.max():.5f} V: switch at {found * 1e9:.6f} ns, hand {hand * 1e9:.6f} ns")
    assert found == pytest.approx(hand, abs=1e-15)


def test_crossing_is_interpolated_between_samples():
    # 0.80 V at 1 ns and 1.00 V at 2 ns put 0.90 V halfway
    times, values = [0.0, 1e-9, 2e-9, 3e-9], [0.0, 0.8, 1.0, 0.5]
    found = record.crossing(times, values)
    print(f"switch at {found * 1e9:.6f} ns, hand 1.5 ns")
    assert found == pytest.approx(1.5e-9, abs=1e-18)


def test_only_the_first_rise_counts():
    times = np.arange(6) * 1e-9
    values = np.array([0.0, 0.95, 0.5, 0.7, 1.1, 1.2])
    found = record.crossing(times, values)
    hand = 1e-9 * 0.9 / 0.95
    print(f"switch at {found * 1e9:.6f} ns, hand {hand * 1e9:.6f} ns")
    assert found == pytest.approx(hand, abs=1e-18)


@pytest.mark.parametrize("first", [record.SWITCH_LEVEL, record.SWITCH_LEVEL + 0.1])
def test_waveform_starting_at_or_above_the_level_is_refused(first):
    times, values = [0.0, 1e-9, 2e-9], [first, 1.0, 1.1]
    with pytest.raises(WaveformError, match="no zero-state start") as caught:
        record.crossing(times, values)
    print("refused:", caught.value)


# Hold after the switch

def rc_charge(end, full=1.2, tau=1e-6, points=100):
    times = np.linspace(0, end, int(end / PERIOD * points) + 1)
    return times, full * (1 - np.exp(-times / tau))


def test_hold_against_an_rc_charge():
    full, tau, switch = 1.2, 1e-6, 0.3e-6
    times, values = rc_charge(3e-6, full, tau)
    found = record.hold(times, values, switch)

    # Mean of V (1 - exp(-t/tau)) over one period from switch plus 2 us
    start = switch + record.HOLD_AFTER
    hand = full - full * tau / PERIOD * (math.exp(-start / tau) - math.exp(-(start + PERIOD) / tau))
    print(f"hold {found:.9f} V, closed form {hand:.9f} V")
    assert found == pytest.approx(hand, rel=1e-7)


@pytest.mark.parametrize("short, held", [(1e-3, False), (-1e-3, True)])
def test_hold_needs_the_whole_cycle(short, held):
    switch = 0.3e-6
    times, values = rc_charge(switch + record.HOLD_AFTER + PERIOD * (1 - short))
    found = record.hold(times, values, switch)
    print(f"run ends {short:+g} of a period short of the cycle: hold {found}")
    assert (found is not None) == held


# Estimates

@pytest.mark.parametrize("corner", list(record.ESTIMATED_VDC))
def test_estimate_gives_even_stage_shares(corner, tmp_path):
    nodes, offsets = record.estimate(corner)
    output = record.ESTIMATED_VDC[corner]
    print(corner, nodes)
    assert list(nodes) == sorted(nodes, key=states.NODES.index) and set(nodes) == set(states.NODES)
    for stage in (1, 2, 3):
        assert nodes[f"xdut.v{stage}"] == pytest.approx(output * stage / 4)
    assert nodes["vdc"] == output
    assert nodes["rf_p"] == nodes["rf_n"] == pytest.approx(record.XY_ABOVE_VL)
    for stage in (2, 3, 4):
        low = output * (stage - 1) / 4
        assert nodes[f"xdut.x{stage}"] == nodes[f"xdut.y{stage}"] == pytest.approx(low + record.XY_ABOVE_VL)
    assert set(offsets) == set(states.DRIVER_TAPS)
    assert all(offsets[name] == (record.OFFSET_N if ".gn" in name else record.OFFSET_P) for name in offsets)

    # Write them as a state file, which reads them back
    path = tmp_path / f"{corner}.toml"
    states.write(path, corner, "* netlist\n", record.COMMAND, "estimates", nodes, offsets)
    assert states.read(path)["nodes"] == pytest.approx(nodes, abs=1e-9)


# Zero-state start deck

def test_start_deck_holds_the_latch_and_one_measure_per_switch_net():
    text = record.start_deck("/h/header.spice", "/n/block.spice", 1000)
    lines = text.splitlines()
    print("\n".join(line for line in lines if not line.startswith("meas tran sw")))

    assert '.include "/h/header.spice"' in lines and '.include "/n/block.spice"' in lines
    assert "Cload vdc 0 5p" in lines
    assert "Con on 0 1p" in lines
    assert f".param phase=0 sink=4e-06 level={record.SWITCH_LEVEL:g}" in lines
    assert "Bon 0 on i = 10m * (1 - v(on)) * u(u(v(vdc) - {level}) + u(v(on) - 0.05) - 0.5)" in lines
    assert "Bsink vdc 0 i = {sink} * v(on)" in lines
    assert not [line for line in lines if line.lower().startswith((".ic", "iload"))]
    assert f"meas tran tswitch when v(vdc)={record.SWITCH_LEVEL} rise=1" in lines
    assert f"tran {54e-12:g} {1000 * PERIOD:.9g}" in lines

    found = re.findall(r"(?m)^meas tran sw\d+ find v\(([\w.]+)\) at=tswitch$", text)
    print(f"{len(found)} switch measures for {len(states.SWITCH_NETS)} switch nets")
    assert found == states.SWITCH_NETS


# Zero-state start on a stand-in, as make states runs it

# Charging current into the output, its step down and the leak that gives the DC point a path
CHARGE, LATER, DROP_AT, LEAK = 6e-6, 2e-6, 1.2e-6, 1e10
LOAD, SINK = 5e-12, 4e-6


def stand_in_block(drop_at=DROP_AT):
    """A source that charges the output, then less than the sink takes, and a resistor on every switch net"""
    inner = [name.split(".", 1)[1] for name in states.SWITCH_NETS if name.startswith("xdut.")]
    block = [f"R{index} {name} gnd 1meg" for index, name in enumerate(inner) if not name.startswith("xbias.")]
    chain = [f"R{index} {name.split('.')[1]} a 1meg" for index, name in enumerate(inner) if name.startswith("xbias.")]
    return "\n".join([".subckt stand_in_chain a", *chain, ".ends stand_in_chain",
                      ".subckt driven_gate_rectifier rf_p rf_n vdc gnd",
                      "Rin rf_p rf_n 10k",
                      f"Icharge gnd vdc pwl(0 0 1n {CHARGE:g} {drop_at:g} {CHARGE:g} {drop_at + 10e-9:g} {LATER:g})",
                      f"Rleak vdc gnd {LEAK:g}",
                      "Xbias gnd stand_in_chain", *block,
                      ".ends driven_gate_rectifier"]) + "\n"


def charge(time, drop_at=DROP_AT):
    """Charge that the stand-in's source has delivered by time, in C, after its 1 ns rise"""
    if time <= drop_at:
        return CHARGE * (time - 0.5e-9)
    step = (CHARGE + LATER) / 2 * 10e-9
    return CHARGE * (drop_at - 0.5e-9) + step + LATER * (time - drop_at - 10e-9)


def test_zero_state_start_on_a_stand_in_latches_the_sink(tmp_path):
    (tmp_path / "header.spice").write_text(".option reltol=1e-4\n.temp 27\n")
    (tmp_path / "stand_in.spice").write_text(stand_in_block())
    cycles = 2600
    found = record.zero_start(tmp_path / "start", tmp_path / "header.spice", tmp_path / "stand_in.spice", cycles)
    print({key: found[key] for key in ("switch", "hold", "end_vdc")})

    # Switch: 0.90 V on 5 pF, and the leak at half that level for the rise
    hand_switch = 0.5e-9 + (record.SWITCH_LEVEL * LOAD + record.SWITCH_LEVEL / 2 / LEAK * 0.75e-6) / CHARGE
    print(f"switch {found['switch'] * 1e9:.4f} ns, hand {hand_switch * 1e9:.4f} ns")
    assert found["switch"] == pytest.approx(hand_switch, abs=0.01e-9)

    # Hold: the source falls below the sink, which stays latched as the output drops below 0.90 V;
    # the latch takes about 0.1 ns to close, which leaves 4 uA x 0.1 ns on the output
    middle = found["switch"] + record.HOLD_AFTER + PERIOD / 2
    hand_hold = (charge(middle) - SINK * (middle - found["switch"]) + SINK * 0.1e-9) / LOAD
    print(f"hold {found['hold']:.5f} V, hand {hand_hold:.5f} V (below {record.SWITCH_LEVEL} V, so the sink held)")
    assert found["hold"] < record.SWITCH_LEVEL
    assert found["hold"] == pytest.approx(hand_hold, abs=2e-4)

    # Switch nets: every one measured, the output at the level
    assert set(found["nets"]) == set(states.SWITCH_NETS)
    print(f"vdc at the switch {found['nets']['vdc']:.6f} V")
    assert found["nets"]["vdc"] == pytest.approx(record.SWITCH_LEVEL, abs=1e-6)
    assert set(found["end"]) == set(states.NODES) and set(found["offsets"]) == set(states.DRIVER_TAPS)


def test_a_crossing_at_a_ripple_peak_closes_the_latch_fully(tmp_path):
    # The source stops charging 0.2 ns after the output passes 0.90 V, so the output
    # is above the level only for a moment, as at the peak of the ripple
    hand_switch = 0.5e-9 + (record.SWITCH_LEVEL * LOAD + record.SWITCH_LEVEL / 2 / LEAK * 0.75e-6) / CHARGE
    drop_at = hand_switch + 0.2e-9
    (tmp_path / "header.spice").write_text(".option reltol=1e-4\n.temp 27\n")
    (tmp_path / "stand_in.spice").write_text(stand_in_block(drop_at))
    found = record.zero_start(tmp_path / "start", tmp_path / "header.spice", tmp_path / "stand_in.spice", 2600)

    # Check that the sink took its whole 4 uA from the switch on
    middle = found["switch"] + record.HOLD_AFTER + PERIOD / 2
    hand_hold = (charge(middle, drop_at) - SINK * (middle - found["switch"]) + SINK * 0.1e-9) / LOAD
    print(f"switch {found['switch'] * 1e9:.4f} ns, hold {found['hold']:.5f} V, hand {hand_hold:.5f} V")
    assert found["hold"] == pytest.approx(hand_hold, abs=2e-4)


# Step between operating runs

def test_step_fraction_is_one_for_the_first_rerun_and_a_converging_map():
    print("first rerun, a map whose end rises with its start, and one that swings back by half")
    assert record.step_fraction([1.17], [1.175]) == 1.0
    assert record.step_fraction([1.20, 1.21], [1.213, 1.2151]) == 1.0
    assert record.step_fraction([1.20, 1.21], [1.213, 1.208]) == pytest.approx(1 / 1.5)


def test_step_fraction_lands_on_the_fixed_point_of_a_swinging_map():
    # End = 1.1668 - 2 (start - 1.1668): each plain rerun swings twice as far the other way
    def end(start):
        return 1.1668 - 2 * (start - 1.1668)
    starts = [1.1703, 1.1751]
    ends = [end(value) for value in starts]
    fraction = record.step_fraction(starts, ends)
    following = starts[-1] + fraction * (ends[-1] - starts[-1])
    print(f"fraction {fraction:.4f}, next start {following:.5f} V against 1.16680 V")
    assert fraction == pytest.approx(1 / 3)
    assert following == pytest.approx(1.1668, abs=1e-9)

    # The same two runs in the other order give the same step
    assert record.step_fraction(starts[::-1], ends[::-1]) == pytest.approx(1 / 3)


def test_step_fraction_is_bounded_and_refuses_unequal_lists():
    print("a steep swing takes the smallest step; a rising map takes the whole step")
    assert record.step_fraction([1.0, 1.1], [1.0, -1.0]) == record.SMALLEST_STEP
    assert record.step_fraction([1.0, 1.1], [1.0, 1.2]) == 1.0
    with pytest.raises(record.RecordError):
        record.step_fraction([1.0, 1.1], [1.0])
    with pytest.raises(record.RecordError):
        record.step_fraction([], [])


# Walks to the levels of benches/points.toml

def test_level_runs_walk_out_from_the_operating_state_and_down_for_the_peer(tmp_path, monkeypatch):
    from minrect import points, states
    table = tmp_path / "points.toml"
    table.write_text("[sweep]\nvrf = [0.30, 0.375, 0.45]\n[sensitivity.driven]\ntt = [0.33, 0.35, 0.37]\n"
                     "[sensitivity.peer]\ntt = [0.45, 0.47, 0.49]\n")
    monkeypatch.setattr(points, "FILE", table)
    for design in states.DESIGNS:
        (tmp_path / f"{design}.spice").write_text(f".subckt {design} rf_p rf_n vdc gnd\n.ends\n")
    (tmp_path / "tt").mkdir()
    calls = []

    def settle(folder, header, netlist, initial, length, cycles, vrf, label, tag):
        calls.append((initial["design"], vrf, initial["nodes"]["vdc"], length))
        nodes = dict(initial["nodes"], vdc=vrf)
        return (nodes, initial["offsets"]), [f"settled at {vrf}"], None, 1
    monkeypatch.setattr(record, "settle", settle)
    nodes = {name: 1.2 for name in states.NODES}
    offsets = {name: 0.18 for name in states.DRIVER_TAPS}
    failures = record.level_runs("tt", tmp_path, tmp_path / f"{states.BLOCK}.spice", {"nodes": nodes, "offsets": offsets},
                                 4000, 10000, tmp_path)
    for call in calls:
        print(f"{states.DESIGNS[call[0]]} at {call[1]} V from vdc {call[2]} V, {call[3]} cycles")
    block = [(vrf, start) for design, vrf, start, _ in calls if design == states.BLOCK]
    peer = [(vrf, start, length) for design, vrf, start, length in calls if design == states.PEER]
    assert failures == []
    assert block == [(0.45, 1.2), (0.375, 1.2), (0.37, 0.375), (0.35, 0.37), (0.33, 0.35), (0.30, 0.33)]
    assert peer == [(0.49, record.PEER_VDC, 10000), (0.47, 0.49, 4000), (0.45, 0.47, 4000)]
    written = sorted(path.name for path in tmp_path.glob("tt-*.toml"))
    print(f"written {written}")
    assert written == ["tt-driven-300.toml", "tt-driven-330.toml", "tt-driven-350.toml", "tt-driven-370.toml",
                       "tt-driven-375.toml", "tt-driven-450.toml", "tt-peer-450.toml", "tt-peer-470.toml",
                       "tt-peer-490.toml"]
    assert states.read(tmp_path / "tt-peer-470.toml")["vrf"] == 0.47


def test_peer_keeps_the_operating_level_and_the_block_does_not(tmp_path):
    from minrect import points, states
    table = tmp_path / "points.toml"
    table.write_text("[sweep]\nvrf = [0.30, 0.40, 0.45]\n[sensitivity.driven]\nff_hot = [0.33, 0.35, 0.40]\n"
                     "[sensitivity.peer]\nff_hot = [0.37, 0.385, 0.40]\n")
    block, peer = points.levels(states.BLOCK, "ff_hot", table), points.levels(states.PEER, "ff_hot", table)
    print(f"block {block}, peer {peer}")
    assert 0.40 not in block and peer == [0.37, 0.385, 0.40]


def test_a_void_rerun_keeps_the_state_of_the_run_before(tmp_path, monkeypatch):
    from minrect import states, warm
    nodes = {name: 1.1 for name in states.NODES}
    calls = []

    def run(folder, header, netlist, state, cycles, record=False, vrf=0.4):
        calls.append(folder.name)
        if len(calls) == 2:
            raise warm.WarmError("step1: ngspice printed 'Note: Transient op finished successfully'")
        return {}, None, None
    monkeypatch.setattr(warm, "run", run)
    monkeypatch.setattr(record, "settled_state", lambda folder, design: (dict(nodes, vdc=0.8), {}))
    (found_nodes, _), notes, problem, _ = record.settle(tmp_path, "h", "n", {"design": states.PEER, "nodes": nodes,
                                                                             "offsets": {}}, 100, 100, 0.3, "level run",
                                                        "test")
    print(notes, problem)
    assert calls == ["level1", "level2"] and found_nodes["vdc"] == 0.8
    assert "Level run 2: void" in notes[-1] and problem

    # A void first run has no state to keep
    calls.clear()
    calls.append("before")
    with pytest.raises(warm.WarmError):
        record.settle(tmp_path, "h", "n", {"design": states.PEER, "nodes": nodes, "offsets": {}}, 100, 100, 0.3,
                      "level run", "test")
