"""Driver charging, swing and operating-point measurement"""

import math

import numpy as np
import pytest

from minrect.post.driver import (charge_time, cycle_extremes, operating_point, read_raw, settled_level, slowest,
                                 swing)
from minrect.post.waveform import WaveformError


PERIOD = 1 / 915e6


def write_raw(path, names, table, flags="real", points=None, cut=0):
    """A binary raw file as ngspice writes it"""
    table = np.asarray(table, dtype="<f8")
    lines = ["Title: * test", "Date: today", "Plotname: Transient Analysis", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {len(table) if points is None else points}",
             "Variables:"]
    kinds = ["time"] + ["voltage"] * (len(names) - 1)
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(zip(names, kinds))]
    body = table.tobytes()
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + body[:len(body) - cut])
    return path


def sine_run(cycles, points=40, offset=0.3, amplitude=0.15, jitter=0.3, seed=1):
    """Times on an uneven grid and a sine of offset and amplitude on them"""
    generator = np.random.default_rng(seed)
    steps = PERIOD / points * (1 + jitter * (generator.random(cycles * points) - 0.5))
    times = np.concatenate(([0.0], np.cumsum(steps)))
    times = times[times <= cycles * PERIOD]
    times = np.append(times, cycles * PERIOD)
    return times, offset + amplitude * np.sin(2 * math.pi * times / PERIOD)


def test_raw_round_trip(tmp_path):
    times = np.linspace(0, 1e-9, 11)
    table = np.column_stack((times, np.sin(times * 1e9), np.cos(times * 1e9)))
    found = read_raw(write_raw(tmp_path / "a.raw", ["time", "v(a)", "v(b)"], table))
    print({name: values[:3] for name, values in found.items()})
    assert list(found) == ["time", "v(a)", "v(b)"]
    assert np.array_equal(found["v(b)"], table[:, 2])


@pytest.mark.parametrize("case, words", [
    ("missing", "no waveform file"),
    ("no_binary", "not a binary raw file"),
    ("complex", "only real data"),
    ("cut", "bytes of data"),
    ("count", "variables but names"),
    ("nan", "NaN"),
    ("backwards", "do not rise"),
])
def test_raw_refuses_garbled_files(tmp_path, case, words):
    times = np.linspace(0, 1e-9, 11)
    table = np.column_stack((times, times * 2))
    path = tmp_path / "a.raw"
    if case == "no_binary":
        path.write_text("Title: x\nFlags: real\n")
    elif case == "complex":
        write_raw(path, ["time", "v(a)"], table, flags="complex")
    elif case == "cut":
        write_raw(path, ["time", "v(a)"], table, cut=8)
    elif case == "count":
        write_raw(path, ["time", "v(a)", "v(a)"], np.column_stack((times, times, times)))
    elif case == "nan":
        table[4, 1] = np.nan
        write_raw(path, ["time", "v(a)"], table)
    elif case == "backwards":
        table[4, 0] = table[3, 0]
        write_raw(path, ["time", "v(a)"], table)
    with pytest.raises(WaveformError) as caught:
        read_raw(path)
    print(case, "refused:", caught.value)
    assert words in str(caught.value)


def test_cycle_extremes_of_a_sine_on_an_uneven_grid():
    times, values = sine_run(30, points=200)
    lows = cycle_extremes(times, values, PERIOD, "min")
    highs = cycle_extremes(times, values, PERIOD, "max")
    print(f"{len(lows)} cycles, lows {lows.min():.5f} to {lows.max():.5f}, highs {highs.min():.5f} to {highs.max():.5f}")
    assert len(lows) == 30
    assert np.allclose(lows, 0.15, atol=1e-4)
    assert np.allclose(highs, 0.45, atol=1e-4)


def test_cycle_extremes_take_the_interpolated_cycle_ends():
    # A ramp has its extremes at the ends of each cycle, between the samples
    times = np.array([0.0, 0.3, 1.7, 2.0]) * PERIOD
    values = times / PERIOD
    lows = cycle_extremes(times, values, PERIOD, "min")
    highs = cycle_extremes(times, values, PERIOD, "max")
    print(lows, highs)
    assert np.allclose(lows, [0.0, 1.0])
    assert np.allclose(highs, [1.0, 2.0])


@pytest.mark.parametrize("kind, period, start, words", [
    ("mean", PERIOD, 0.0, "must be 'min' or 'max'"),
    ("min", -PERIOD, 0.0, "positive number"),
    ("min", PERIOD, -1e-9, "before the waveform"),
    ("min", 1.0, 0.0, "no whole cycle"),
])
def test_cycle_extremes_refuse_bad_arguments(kind, period, start, words):
    times, values = sine_run(3)
    with pytest.raises(WaveformError) as caught:
        cycle_extremes(times, values, period, kind, start)
    print("refused:", caught.value)
    assert words in str(caught.value)


def approach(level, rail, step, cycles=600, tau=40.0):
    """One-cycle extremes that start step away from level and approach it exponentially"""
    return level - step * np.exp(-np.arange(cycles) / tau) * math.copysign(1, level - rail)


@pytest.mark.parametrize("level, rail", [(0.19, 0.0), (0.7625, 0.9625)])
def test_charge_time_of_an_exponential(level, rail):
    # An NMOS output above its VL and a PMOS output below its VH, the same distance away
    step, tau = 0.15, 40.0
    extremes = approach(level, rail, step, tau=tau)
    band = 0.1 * abs(level - rail)
    expected = math.floor(tau * math.log(step / band)) + 1
    time, settled = charge_time(extremes, PERIOD, rail, level)
    print(f"level {level} V, rail {rail} V: charged at cycle {time / PERIOD:.0f}, expected {expected + 1}")
    assert settled == pytest.approx(level, abs=1e-6)
    assert time == pytest.approx((expected + 1) * PERIOD)


@pytest.mark.parametrize("outside, charged_at", [(1.01, 52), (0.99, 51)])
def test_charge_time_band_edge(outside, charged_at):
    # Settled at 0.2 V over VL, band 20 mV: cycle 50 lies just past or just inside it
    extremes = np.full(400, 0.2)
    extremes[:50] = 0.1
    extremes[50] = 0.2 - 0.02 * outside
    time, settled = charge_time(extremes, PERIOD, 0.0, 0.2)
    print(f"cycle 50 at {0.02 * outside * 1e3:.1f} mV from the settled level: charged at cycle {time / PERIOD:.0f}")
    assert time == pytest.approx(charged_at * PERIOD)


def test_charge_time_none_when_never_settled():
    extremes = approach(0.19, 0.0, 0.15, cycles=600, tau=400.0)
    print("still moving by", (extremes[-1] - extremes[-201]) * 1e3, "mV across 200 cycles")
    assert charge_time(extremes, PERIOD, 0.0, 0.19) == (None, None)
    assert settled_level(extremes[:150]) is None


@pytest.mark.parametrize("tap, charged", [(0.2 + 0.0999, True), (0.2 + 0.1001, False),
                                          (0.2 - 0.0999, True), (0.2 - 0.1001, False)])
def test_charge_time_refuses_a_level_stuck_away_from_its_tap(tap, charged):
    # A PMOS output that settles 250 mV above its tap has not been moved by its pair
    extremes = np.full(400, 0.2)
    time, settled = charge_time(extremes, PERIOD, 0.5, tap)
    print(f"settled 0.2 V, tap {tap:.4f} V: charged at {time}")
    assert settled == pytest.approx(0.2)
    assert (time is not None) == charged


def test_settled_level_just_inside_and_past_the_tolerance():
    flat = np.full(300, 0.5)
    inside = flat.copy()
    inside[-150] += 0.99e-3
    past = flat.copy()
    past[-150] += 1.01e-3
    print(settled_level(inside), settled_level(past))
    assert settled_level(inside) == pytest.approx(0.5)
    assert settled_level(past) is None


@pytest.mark.parametrize("times, name", [
    ({"a": 1e-7, "b": 2e-7}, "b"),
    ({"b": 2e-7, "a": 1e-7}, "b"),
    ({"a": 3e-7, "b": None}, "b"),
    ({"b": None, "a": 3e-7}, "b"),
])
def test_slowest_in_both_orders(times, name):
    print(times, "->", slowest(times))
    assert slowest(times) == name


def test_slowest_refuses_nothing():
    with pytest.raises(WaveformError):
        slowest({})


def test_swing_of_a_sine():
    times, values = sine_run(10, points=200, amplitude=0.16)
    found = swing(times, values, PERIOD, 5, 2 * PERIOD)
    print(f"swing {found:.5f} V against 0.32 V")
    assert found == pytest.approx(0.32, abs=2e-4)
    with pytest.raises(WaveformError):
        swing(times, values, PERIOD, 20, 2 * PERIOD)


def loaded_run(change, cycles=800, tau=60.0, level=1.1, power=8e-6, points=20):
    """An output with ripple settling exponentially, and a constant source power"""
    times = np.linspace(0, cycles * PERIOD, cycles * points + 1)
    index = times / PERIOD
    vdc = level + change * np.exp(-index / tau) + 2e-3 * np.sin(2 * math.pi * index * 2)
    return times, vdc, np.full_like(times, power)


def test_operating_point_against_hand_figures():
    times, vdc, power = loaded_run(0.2)
    found = operating_point(times, vdc, power, PERIOD, 4e-6)
    print(found)

    # Cycle n has the mean 1.1 V + a exp(-n/60), so the window from n - 200 to n moves under 1 mV from n = 516
    a = 0.2 * 60 * (1 - math.exp(-1 / 60))
    last = math.ceil(60 * math.log(a * (math.exp(200 / 60) - 1) / 1e-3))
    tail = 0.2 * 60 * (math.exp(-(last + 1) / 60) - math.exp(-(last + 21) / 60)) / 20
    print("expected settle cycle", last, "and output", 1.1 + tail)
    assert found["vdc"] == pytest.approx(1.1 + tail, abs=1e-6)
    assert found["pce"] == pytest.approx((1.1 + tail) * 4e-6 / 8e-6, rel=1e-5)
    assert found["power"] == pytest.approx(8e-6)
    assert found["settled_from"] == pytest.approx((last - 200) * PERIOD, abs=1.5 * PERIOD)
    assert found["proven_at"] == pytest.approx((last + 21) * PERIOD, abs=1.5 * PERIOD)


def test_operating_point_none_when_never_settled():
    times, vdc, power = loaded_run(0.2, tau=400.0)
    assert operating_point(times, vdc, power, PERIOD, 4e-6) is None


def test_operating_point_refuses_power_that_is_not_positive():
    times, vdc, power = loaded_run(0.2)
    with pytest.raises(WaveformError) as caught:
        operating_point(times, vdc, -power, PERIOD, 4e-6)
    print("refused:", caught.value)
