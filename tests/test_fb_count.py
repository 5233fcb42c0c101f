"""Feedback count with the tank driven by sources"""

import numpy as np
import pytest

from healq.divider_char import fb_periods, worst_count
from healq.measure import MeasureError

VDD = 1.2


def square(t, period, delay=0.0):
    """0 to VDD square wave, rising at delay + k * period."""
    phase = np.mod(t - delay, period) / period
    return np.where(phase < 0.5, VDD, 0.0)


def chain(ratio, f_hz=8e9, stop_s=40e-9, release_s=2e-9):
    step = 1 / f_hz / 40
    t = np.arange(0, stop_s, step)
    tank = np.sin(2 * np.pi * f_hz * t)
    fb = square(t, ratio / f_hz, release_s + 0.3e-9)
    fb[t < release_s] = 0.0
    return t, tank, fb


def test_worst_count_is_the_farthest_from_32_in_either_order():
    assert worst_count([32, 32, 33]) == 33
    assert worst_count([33, 32, 32]) == 33
    assert worst_count([31, 64]) == 64
    assert worst_count([64, 31]) == 64
    assert worst_count([32, 16]) == 16


def test_worst_count_refuses_nothing_or_garbage():
    for counts in ([], [32, np.nan], [[32, 32]]):
        with pytest.raises(MeasureError):
            worst_count(counts)


@pytest.mark.parametrize("ratio", [32, 64, 16])
def test_fb_periods_counts_a_known_ratio(ratio):
    t, tank, fb = chain(ratio)
    counts = fb_periods(t, tank, fb, 2e-9, VDD)
    print(f"ratio {ratio}: {counts}")
    assert counts and all(count == ratio for count in counts)


def test_fb_periods_of_a_stopped_divider_is_empty():
    t, tank, _ = chain(32)
    assert fb_periods(t, tank, np.zeros_like(t), 2e-9, VDD) == []


def test_fb_periods_ignores_edges_before_the_release():
    t, tank, fb = chain(32)
    early = square(t, 16 / 8e9)
    fb = np.where(t < 2e-9, early, fb)
    assert set(fb_periods(t, tank, fb, 2e-9, VDD)) == {32}


def test_fb_periods_refuses_garbled_waveforms():
    t, tank, fb = chain(32)
    with pytest.raises(MeasureError):
        fb_periods(t, tank[:-5], fb, 2e-9, VDD)
    tank = tank.copy()
    tank[100] = np.nan
    with pytest.raises(MeasureError):
        fb_periods(t, tank, fb, 2e-9, VDD)
