"""Cycle means and the settle rule"""

import math

import numpy as np
import pytest

from minrect.post.waveform import WaveformError, cycle_means, settled_cycle, settled_mean, settled_together


PERIOD = 1 / 915e6


def exponential(change, cycles=1000, tail=200, tau=80.0):
    """One-cycle means of an exponential that moves by change over the last tail cycles"""
    index = np.arange(cycles)
    span = math.exp(-(cycles - 1 - tail) / tau) - math.exp(-(cycles - 1) / tau)
    return 0.5 + change / span * np.exp(-index / tau)


@pytest.mark.parametrize("change, settles", [(0.9e-3, True), (1.1e-3, False)])
def test_exponential_settles_by_its_change_over_200_cycles(change, settles):
    means = exponential(change)
    moved = means[-201] - means[-1]
    found = settled_cycle(means)
    print(f"change over the last 200 cycles {moved * 1e3:.4f} mV, settled at cycle {found}")
    assert moved == pytest.approx(change, rel=1e-9)
    assert (found is not None) == settles
    if settles:
        # The window that first settles moved below 1 mV, the one before it did not
        assert means[found - 200] - means[found] < 1e-3 <= means[found - 201] - means[found - 1]


def test_rising_and_falling_settle_alike():
    falling = exponential(0.9e-3)
    rising = 1.0 - falling
    print(settled_cycle(falling), settled_cycle(rising))
    assert settled_cycle(falling) == settled_cycle(rising)


def test_swing_inside_the_window_is_not_settled():
    # A 1.2 mV swing at cycle 100 of a flat run: every window that holds it is unsettled
    means = np.full(302, 0.5)
    means[100] += 1.2e-3
    print(settled_cycle(means[:301]), settled_cycle(means))
    assert settled_cycle(means[:301]) is None
    assert settled_cycle(means) == 301


def test_cycle_means_of_a_sine_with_offset():
    # Hand value: the mean of 0.3 + 0.2 sin over whole cycles is 0.3
    times = np.linspace(0, 50 * PERIOD, 50 * 80 + 1)
    values = 0.3 + 0.2 * np.sin(2 * math.pi * times / PERIOD)
    means = cycle_means(times, values, PERIOD)
    print(len(means), means[:3])
    assert len(means) == 50
    assert np.allclose(means, 0.3, atol=1e-5)


def test_cycle_means_of_a_ramp():
    # Hand value: the mean of t over cycle k is (k + 1/2) times the period
    times = np.linspace(0, 10 * PERIOD, 1001)
    means = cycle_means(times, times, PERIOD)
    assert np.allclose(means, (np.arange(10) + 0.5) * PERIOD, rtol=1e-9)


def test_settled_mean_takes_the_following_cycles():
    times = np.linspace(0, 400 * PERIOD, 400 * 40 + 1)
    values = np.full_like(times, 0.25)
    values[times > 300 * PERIOD] = 0.35
    found = settled_mean(times, values, PERIOD, cycles_after=20)
    print("settled mean", found)
    assert found == pytest.approx(0.25)
    assert settled_mean(times, values, PERIOD, cycles_after=200) is None


@pytest.mark.parametrize("times, values, words", [
    ([], [], "0 points"),
    ([0, 1e-9, 2e-9], [0.1, 0.2], "times against"),
    ([0, 1e-9, 2e-9], [0.1, float("nan"), 0.2], "NaN"),
    ([0, 2e-9, 1e-9], [0.1, 0.2, 0.3], "rise"),
    ([0, 1e-9, 2e-9], ["a", "b", "c"], "not numbers"),
])
def test_garbled_waveform_fails(times, values, words):
    with pytest.raises(WaveformError, match=words):
        cycle_means(times, values, PERIOD)


def test_bad_period_fails():
    with pytest.raises(WaveformError, match="period"):
        cycle_means([0, 1e-9, 2e-9], [0, 0, 0], 0)


@pytest.mark.parametrize("slow_first", [False, True])
def test_series_settle_together_at_the_later(slow_first):
    fast = exponential(0.9e-3, tau=40.0)
    slow = exponential(0.9e-3, tau=80.0)
    alone = [settled_cycle(fast), settled_cycle(slow)]
    series = [slow, fast] if slow_first else [fast, slow]
    found = settled_together(series)
    print(alone, found)
    assert found == max(alone)


def dip(cycles=1200, bottom=500, curvature=1e-8):
    """Cycle means that fall to a flat bottom and rise again, in V"""
    index = np.arange(cycles, dtype=float)
    return 1.0 + curvature * (index - bottom) ** 2


def test_flat_bottom_of_a_dip_is_not_settled():
    # Over the 200 cycles about the bottom the means move by 0.1 mV, but they rise by 4.9 mV after it
    means = dip()
    window = means[400:601]
    print(f"bottom window {np.ptp(window) * 1e3:.3f} mV, rise to the end {(means[-1] - means[500]) * 1e3:.1f} mV")
    assert np.ptp(window) < 1e-3
    assert settled_together([means]) is None


@pytest.mark.parametrize("dip_first", [False, True])
def test_dip_that_levels_out_settles_after_it(dip_first):
    # A dip whose bottom alone would pass, rising to cycle 700 and flat after it, beside a flat series
    rising = dip(cycles=700, curvature=5e-8)
    means = np.concatenate([rising, np.full(500, rising[-1])])
    flat = np.full(len(means), 0.1)
    series = [means, flat] if dip_first else [flat, means]
    found = settled_together(series)
    print("settled at", found)
    assert found is not None and 700 < found < 900


def test_one_unsettled_series_holds_the_rest():
    assert settled_together([exponential(0.9e-3), exponential(1.1e-3)]) is None


def test_unequal_series_fail():
    with pytest.raises(WaveformError, match="unequal"):
        settled_together([np.zeros(300), np.zeros(301)])
    with pytest.raises(WaveformError, match="no series"):
        settled_together([])
