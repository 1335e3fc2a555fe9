"""Tap recovery in an operating run"""

import numpy as np
import pytest

from minrect.post import operating, taps
from minrect.post.waveform import WaveformError, settled_cycle


PERIOD = operating.PERIOD
CYCLES = 1000
SAMPLES = 8


def times(cycles=CYCLES):
    return np.arange(cycles * SAMPLES + 1) * PERIOD / SAMPLES


def recovering(level, pull, tau_cycles, cycles=CYCLES):
    """A tap pulled by pull at the start that returns to level with time constant tau_cycles"""
    t = times(cycles)
    return level + pull * (1 - np.exp(-t / (2 * PERIOD))) * np.exp(-t / (tau_cycles * PERIOD))


def run_with(**series):
    """A run dict with every column, flat at 0.2 V unless given"""
    t = times()
    run = {name: np.full(t.size, 0.2) for name in operating.COLUMNS}
    run["time"] = t
    run.update(series)
    return run


def test_pull_and_settle_of_a_recovering_tap():
    found = taps.recovery(times(), recovering(0.3, -0.04, 100))
    print(found)
    assert -0.04 < found["pull"] < -0.025
    assert found["pull_cycle"] < 50
    assert found["settled_cycle"] is not None
    assert found["last_move"] > 0


def test_flat_series_settles_at_the_first_window():
    found = taps.recovery(times(), np.full(times().size, 0.5))
    print(found)
    assert found["settled_cycle"] == 200
    assert found["pull"] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("step, settles", [(0.9e-3, True), (1.1e-3, False)])
def test_ramp_just_inside_and_just_past_the_rule(step, settles):
    # A steady ramp that moves step over every 200 cycles
    t = times()
    values = 0.5 + step * t / (200 * PERIOD)
    found = taps.recovery(t, values)
    print(f"{step * 1e3:.1f} mV per window: settled at {found['settled_cycle']}, last move {found['last_move'] * 1e3:.3f} mV")
    assert (found["settled_cycle"] is not None) == settles
    assert found["last_move"] == pytest.approx(step, rel=1e-3)


@pytest.mark.parametrize("slow, fast", [("vbn1", "vbp3"), ("vbp3", "vbn1")])
def test_latest_picks_the_slower_tap_in_either_order(slow, fast):
    found = taps.report(run_with(**{slow: recovering(0.3, -0.05, 150), fast: recovering(0.3, -0.05, 40)}))
    for name in (slow, fast):
        print(name, found[name])
    assert found[slow]["settled_cycle"] > found[fast]["settled_cycle"]
    assert taps.latest(found) == [slow]


def test_latest_puts_a_tap_that_never_settles_last():
    never = 0.5 + 2e-3 * times() / (200 * PERIOD)
    found = taps.report(run_with(vbn4=never, vbp2=recovering(0.3, -0.05, 150)))
    print({name: found[name]["settled_cycle"] for name in taps.SERIES})
    assert found["vbn4"]["settled_cycle"] is None
    assert taps.latest(found) == ["vbn4"]


def test_a_tap_that_moves_again_settles_after_its_last_move():
    # Flat, then a 3 mV step at cycle 600, then flat to the end
    t = times()
    values = np.where(t < 600 * PERIOD, 0.4, 0.403)
    means_first = settled_cycle(taps.cycle_means(t, values, PERIOD, t[0]))
    found = taps.recovery(t, values)
    print(f"first settled at {means_first}, settled for good at {found['settled_cycle']}")
    assert means_first == 200
    assert 800 <= found["settled_cycle"] <= 802


@pytest.mark.parametrize("step, settles", [(0.9e-3, True), (1.1e-3, False)])
def test_last_window_just_inside_and_just_past_the_rule(step, settles):
    # Flat until the last window, which moves by step
    means = np.full(600, 0.4)
    means[-1] += step
    found = taps.settled_for_good(means)
    print(f"{step * 1e3:.1f} mV in the last window: {found}")
    assert (found is not None) == settles


def test_garbled_means_fail():
    with pytest.raises(WaveformError):
        taps.settled_for_good(np.array([0.4] * 300 + [float("nan")]))


def test_too_short_a_run_fails():
    with pytest.raises(WaveformError):
        taps.recovery(times(150), np.full(times(150).size, 0.5))


def test_latest_of_nothing_fails():
    with pytest.raises(WaveformError):
        taps.latest({})


def test_missing_output_fails(tmp_path, capsys):
    status = taps.main(["--folder", str(tmp_path)])
    print(capsys.readouterr().out)
    assert status == 1


def test_garbled_output_fails(tmp_path, capsys):
    (tmp_path / operating.DATA_FILE).write_text("time vdc\n1e-12 1.0 oops\n2e-12 1.0 0.1\n")
    status = taps.main(["--folder", str(tmp_path)])
    out = capsys.readouterr().out
    print(out)
    assert status == 1 and "FAIL" in out


def test_written_run_is_read_and_reported(tmp_path, capsys):
    run = run_with(vbn2=recovering(0.45, -0.03, 60))
    table = np.column_stack([run[name] for name in operating.COLUMNS])
    np.savetxt(tmp_path / operating.DATA_FILE, table, header=" ".join(operating.COLUMNS), comments="")
    status = taps.main(["--folder", str(tmp_path)])
    out = capsys.readouterr().out
    print(out)
    assert status == 0
    assert "settles last: vbn2" in out
