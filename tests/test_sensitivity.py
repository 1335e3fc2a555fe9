"""Sensitivity search and sweep figures"""

import math

import pytest

from minrect import points, states
from minrect.post import sensitivity, sweep


def line(vrf):
    return 2.0 * vrf + 0.2


def curve(vrf):
    return 8.0 * vrf * vrf


# Bracket and crossing

def test_crossing_of_a_straight_line_is_exact():
    found = sensitivity.crossing([(vrf, line(vrf)) for vrf in (0.30, 0.34, 0.38)])
    print(f"crossing of 2 vrf + 0.2: {found:.6f} V (0.35 V by hand)")
    assert found == pytest.approx(0.35, abs=1e-12)


def test_crossing_of_a_curve_interpolates_between_the_bracketing_pair():
    # 8 vrf^2 crosses 0.90 V at 0.3354 V; the chord from 0.32 to 0.34 crosses it at
    # 0.32 + (0.90 - 0.8192) / (0.9248 - 0.8192) * 0.02 = 0.335303 V
    found = sensitivity.crossing([(vrf, curve(vrf)) for vrf in (0.30, 0.32, 0.34, 0.36)])
    print(f"crossing of 8 vrf^2: {found:.6f} V, true {math.sqrt(0.9 / 8):.6f} V")
    assert found == pytest.approx(0.335303, abs=1e-6)
    assert abs(found - math.sqrt(0.9 / 8)) < 2e-4


def test_points_in_any_order_give_one_crossing():
    ordered = [(vrf, line(vrf)) for vrf in (0.30, 0.34, 0.38)]
    assert sensitivity.crossing(ordered[::-1]) == sensitivity.crossing(ordered)


def test_points_that_do_not_bracket_give_no_value():
    above = [(vrf, line(vrf) + 0.5) for vrf in (0.30, 0.34, 0.38)]
    below = [(vrf, line(vrf) - 0.5) for vrf in (0.30, 0.34, 0.38)]
    print(f"all above: {sensitivity.crossing(above)}, all below: {sensitivity.crossing(below)}")
    assert sensitivity.crossing(above) is None
    assert sensitivity.crossing(below) is None


def test_an_unsettled_point_gives_no_value():
    found = sensitivity.crossing([(0.30, 0.80), (0.34, None), (0.38, 0.96)])
    print(f"unsettled middle point: {found}")
    assert found is None


def test_margin_keeps_its_sign_with_the_crossings_in_both_orders():
    driven = [(vrf, line(vrf)) for vrf in (0.30, 0.34, 0.38)]          # crosses at 0.35 V
    peer = [(vrf, line(vrf) - 0.28) for vrf in (0.46, 0.49, 0.52)]      # crosses at 0.49 V
    found = sensitivity.figures(driven, peer, [0.1, 0.5])
    swapped = sensitivity.figures(peer, driven, [0.5, 0.1])
    print(f"margin {found['margin']:.3f} mV, swapped {swapped['margin']:.3f} mV")
    assert found["margin"] == pytest.approx(140.0, abs=1e-6)
    assert swapped["margin"] == pytest.approx(-140.0, abs=1e-6)
    assert found["drift"] == swapped["drift"] == 0.5


def test_a_run_without_drift_leaves_drift_without_value():
    driven = [(vrf, line(vrf)) for vrf in (0.30, 0.34, 0.38)]
    assert sensitivity.figures(driven, driven, [0.1, None])["drift"] is None
    assert sensitivity.figures(driven, driven, [])["drift"] is None


@pytest.mark.parametrize("garbled", [[(0.30, 0.8)], [(0.30, 0.8), (0.30, 0.95)], [(0.30, float("nan")), (0.34, 0.95)],
                                     [(0.30, 0.8), ("0.34", 0.95)], [(0.30, 0.8), (0.34,)], [(True, 0.8), (0.34, 0.95)]])
def test_garbled_points_are_refused(garbled):
    with pytest.raises(sensitivity.SearchError) as error:
        sensitivity.crossing(garbled)
    print(f"refused {garbled}: {error.value}")


# Sweep figures

TABLE = [{"vrf": 0.25, "vdc": 0.41, "pce": 30.5, "drift": 0.2},
         {"vrf": 0.30, "vdc": 0.88, "pce": 52.1, "drift": 0.1},
         {"vrf": 0.35, "vdc": 1.05, "pce": 64.3, "drift": 0.3},
         {"vrf": 0.40, "vdc": 1.17, "pce": 64.2, "drift": 0.05},
         {"vrf": 0.45, "vdc": 1.25, "pce": 58.0, "drift": 0.4}]


def test_peak_and_vdc_300_from_a_table():
    found = sweep.figures(TABLE)
    print(f"sweep figures {found}")
    assert (found["pce_peak"], found["vrf_peak"]) == (64.3, 0.35)
    assert found["vdc_300"] == 0.88
    assert found["drift"] == 0.4


def test_near_equal_peaks_in_both_orders_pick_the_higher():
    first = [{"vrf": 0.35, "pce": 64.30}, {"vrf": 0.40, "pce": 64.31}, {"vrf": 0.30, "pce": 50.0}]
    second = [{"vrf": 0.35, "pce": 64.31}, {"vrf": 0.40, "pce": 64.30}, {"vrf": 0.30, "pce": 50.0}]
    print(f"peaks {sweep.peak(first)} and {sweep.peak(second)}")
    assert sweep.peak(first) == (64.31, 0.40)
    assert sweep.peak(second) == (64.31, 0.35)
    assert sweep.peak(first[::-1]) == (64.31, 0.40)


def test_an_unsettled_point_has_no_pce_and_no_drift():
    table = [dict(row) for row in TABLE]
    table[2] = {"vrf": 0.35}
    found = sweep.figures(table)
    print(f"with 0.35 V unsettled: {found}")
    assert (found["pce_peak"], found["vrf_peak"]) == (64.2, 0.40)
    assert found["drift"] is None


def test_vdc_300_needs_the_point_at_exactly_300_mV():
    shifted = [dict(row) for row in TABLE]
    shifted[1]["vrf"] = 0.3001
    with pytest.raises(sweep.SweepError) as error:
        sweep.figures(shifted)
    print(f"refused: {error.value}")
    with pytest.raises(sweep.SweepError):
        sweep.vdc_at([row for row in TABLE if row["vrf"] != 0.30])


@pytest.mark.parametrize("garbled", [[], [{"vdc": 1.0}], [{"vrf": 0.3, "pce": float("nan")}],
                                     [{"vrf": 0.3, "pce": 40.0}, {"vrf": 0.3, "pce": 41.0}], [{"vrf": "0.3"}]])
def test_garbled_sweep_is_refused(garbled):
    with pytest.raises(sweep.SweepError) as error:
        sweep.figures(garbled)
    print(f"refused {garbled}: {error.value}")


# Table of levels

def test_committed_levels_hold_every_corner_and_0_30_V():
    table = points.read()
    print(f"levels {table}")
    assert 0.30 in table["sweep"] and len(table["sweep"]) == 3
    for design in states.DESIGNS:
        assert set(table["sensitivity"][design]) == {"tt", "ss_cold", "ff_hot"}
        assert all(len(levels) == 3 for levels in table["sensitivity"][design].values())
    block = points.levels(states.BLOCK, "tt")
    assert states.OPERATING_VRF not in block and 0.30 in block


@pytest.mark.parametrize("text", ["[sweep]\nvrf = [0.3, 0.3]\n", "[sweep]\nvrf = [0.3, -0.1]\n", "[sweep\n",
                                  "[sweep]\nvrf = [0.3, 0.35, 0.4]\n"])
def test_garbled_levels_are_refused(tmp_path, text):
    path = tmp_path / "points.toml"
    path.write_text(text)
    with pytest.raises(points.PointsError) as error:
        points.read(path)
    print(f"refused: {error.value}")
    with pytest.raises(points.PointsError):
        points.read(tmp_path / "missing.toml")


# Command benches with the warm runs stood in for

def fake_runs(monkeypatch, outputs, error=None):
    """warm.run stood in for: vdc of each (design, vrf) from outputs, None for a run that does not settle"""
    from minrect import warm

    def run(folder, header, netlist, state, cycles, record=False, vrf=0.4):
        if error is not None:
            raise error
        vdc = outputs[(state["design"], round(vrf, 3))]
        found = None if vdc is None else {"vdc": vdc, "pce": 50.0, "drift": 0.05 + vrf / 100, "settled_cycle": 200,
                                          "ripple": 0.4, "taps": {}}
        return {}, found, {"time": [0.0, 1.0], "vdc": [vdc or 0.0] * 2}
    monkeypatch.setattr(warm, "run", run)
    monkeypatch.setattr("minrect.post.operating.report", lambda found, run=None, figures=True: None)


def write_states(folder, corner, levels):
    """State files of both designs at the given levels, with made-up nodes"""
    nodes = {name: 0.1 for name in states.NODES}
    offsets = {name: 0.18 for name in states.DRIVER_TAPS}
    for design, design_levels in levels.items():
        for vrf in design_levels:
            states.write(folder / states.file_name(corner, design, vrf), corner, "* netlist\n", "test", "test values",
                         nodes, offsets if design == states.BLOCK else {}, design=design, vrf=vrf)


def points_file(folder):
    path = folder / "points.toml"
    path.write_text("[sweep]\nvrf = [0.30, 0.375, 0.45]\n[sensitivity.driven]\ntt = [0.33, 0.35, 0.37]\n"
                    "[sensitivity.peer]\ntt = [0.45, 0.47, 0.49]\n")
    return path


def bench_arguments(tmp_path, extra=()):
    header, netlist = tmp_path / "header.spice", tmp_path / "netlist.spice"
    header.write_text("* header\n")
    netlist.write_text("* netlist\n")
    return ["--corner", "tt", "--folder", str(tmp_path / "run"), "--header", str(header), "--netlist", str(netlist),
            "--states", str(tmp_path), "--points", str(points_file(tmp_path)), *extra]


def test_sensitivity_bench_prints_the_interpolated_figures(tmp_path, monkeypatch, capsys):
    from minrect import sensitivity as bench
    write_states(tmp_path, "tt", {states.BLOCK: [0.33, 0.35, 0.37], states.PEER: [0.45, 0.47, 0.49]})
    fake_runs(monkeypatch, {(states.BLOCK, 0.33): 0.80, (states.BLOCK, 0.35): 0.95, (states.BLOCK, 0.37): 1.05,
                            (states.PEER, 0.45): 0.60, (states.PEER, 0.47): 0.85, (states.PEER, 0.49): 1.10})
    code = bench.main(bench_arguments(tmp_path))
    output = capsys.readouterr().out
    print(output)
    found = dict(line.split(" = ") for line in output.splitlines() if " = " in line)
    # By hand: 0.33 + 0.1 / 0.15 * 0.02 = 0.343333 V and 0.47 + 0.05 / 0.25 * 0.02 = 0.474 V
    assert code == 0
    assert float(found["vrf_driven"]) == pytest.approx(0.343333, abs=1e-6)
    assert float(found["vrf_peer"]) == pytest.approx(0.474, abs=1e-6)
    assert float(found["margin"]) == pytest.approx(130.667, abs=1e-3)
    assert float(found["drift"]) == pytest.approx(0.05 + 0.49 / 100)


def test_sensitivity_bench_without_a_bracket_prints_no_margin(tmp_path, monkeypatch, capsys):
    from minrect import sensitivity as bench
    write_states(tmp_path, "tt", {states.BLOCK: [0.33, 0.35, 0.37], states.PEER: [0.45, 0.47, 0.49]})
    fake_runs(monkeypatch, {(states.BLOCK, 0.33): 0.80, (states.BLOCK, 0.35): 0.95, (states.BLOCK, 0.37): 1.05,
                            (states.PEER, 0.45): 0.60, (states.PEER, 0.47): 0.85, (states.PEER, 0.49): None})
    code = bench.main(bench_arguments(tmp_path))
    output = capsys.readouterr().out
    print(output)
    assert code == 0
    assert "vrf_driven = " in output and "vrf_peer = " not in output and "margin = " not in output
    assert "drift = " not in output


@pytest.mark.parametrize("case", ["missing waveform", "missing state"])
def test_sensitivity_and_sweep_benches_fail_on_a_missing_input(tmp_path, monkeypatch, capsys, case):
    from minrect import sensitivity as bench
    from minrect import sweep as sweep_bench
    from minrect.post.waveform import WaveformError
    if case == "missing waveform":
        write_states(tmp_path, "tt", {states.BLOCK: [0.30, 0.33, 0.35, 0.37, 0.375, 0.45],
                                      states.PEER: [0.45, 0.47, 0.49]})
    fake_runs(monkeypatch, {}, WaveformError("no operating.txt in run: the deck did not write it")
              if case == "missing waveform" else None)
    for main in (bench.main, sweep_bench.main):
        code = main(bench_arguments(tmp_path))
        output = capsys.readouterr().out
        print(output)
        assert code == 1 and "FAIL" in output
        assert not [line for line in output.splitlines() if " = " in line]


def test_sweep_bench_prints_every_point_and_its_figures(tmp_path, monkeypatch, capsys):
    from minrect import sweep as sweep_bench
    write_states(tmp_path, "tt", {states.BLOCK: [0.30, 0.375, 0.45]})
    fake_runs(monkeypatch, {(states.BLOCK, 0.30): 0.70, (states.BLOCK, 0.375): 1.10, (states.BLOCK, 0.45): 1.40})
    code = sweep_bench.main(bench_arguments(tmp_path))
    output = capsys.readouterr().out
    print(output)
    lines = [line for line in output.splitlines() if line.startswith("sweep: VRF ")]
    found = dict(line.split(" = ") for line in output.splitlines() if " = " in line)
    assert code == 0 and len(lines) == 3
    assert float(found["vdc_300"]) == 0.70 and float(found["pce_peak"]) == 50.0 and float(found["vrf_peak"]) == 0.30
    assert float(found["drift"]) == pytest.approx(0.05 + 0.45 / 100)


def test_a_run_of_a_bench_of_several_runs_prints_no_figure_line(capsys):
    from minrect.post import operating
    operating.report({"settled_cycle": 200, "vdc": 1.1, "pce": 60.0, "drift": 0.01, "ripple": 0.4, "taps": {}},
                     figures=False)
    output = capsys.readouterr().out
    print(output)
    assert "settled at cycle 200" in output and "vdc 1.1000 V" in output
    assert not [line for line in output.splitlines() if " = " in line]
