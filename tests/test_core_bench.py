"""Extracted core bench figures"""

import math

import pytest

from healq.measure import MeasureError


def test_highest_band_in_every_order(load_bench):
    print("highest of eight unequal band frequencies, wherever it stands")
    core = load_bench("core")
    bands = [7.95e9, 8.01e9, 8.07e9, 8.12e9, 8.18e9, 8.24e9, 8.29e9, 8.35e9]
    for order in (bands, bands[::-1], bands[3:] + bands[:3]):
        assert core.highest(order) == pytest.approx(8.35e9)
    assert core.highest([8.35e9] + bands[:7]) == pytest.approx(8.35e9)
    # a band off by a factor of two is the one picked
    doubled = bands[:-1] + [2 * bands[-1]]
    assert core.highest(doubled) == pytest.approx(16.7e9)


def test_highest_refuses_missing_or_garbled_bands(load_bench):
    print("seven bands, a missing one, a NaN, a zero and a negative frequency fail")
    core = load_bench("core")
    bands = [8e9 + k * 5e7 for k in range(8)]
    for bad in (bands[:7], bands + [8.5e9], bands[:7] + [math.nan], bands[:7] + [0.0], bands[:7] + [-8e9],
                bands[:7] + [None], []):
        with pytest.raises(MeasureError):
            core.highest(bad)
