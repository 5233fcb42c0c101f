"""Oscillator cycles per feedback period"""

import numpy as np
import pytest

from healq import loop_meas
from healq.divider_char import division_ratio
from healq.measure import MeasureError

VCO_PERIOD = 125e-12
REF_PERIOD = 4e-9


def chain(counts):
    """Oscillator and feedback edges with the given cycle count in each feedback period."""
    vco = np.arange(sum(counts) + 2) * VCO_PERIOD + 1e-12
    fb = np.concatenate(([0.0], np.cumsum(counts))) * VCO_PERIOD + 5e-12
    return fb, vco


# count_error

def test_count_error_exact():
    print("ten periods of 32")
    fb, vco = chain([32] * 10)
    assert list(loop_meas.cycle_counts(fb, vco)) == [32] * 10
    assert loop_meas.count_error(fb, vco) == 0


@pytest.mark.parametrize("counts, error", [
    ([31] + [32] * 8 + [33], 1),
    ([33] + [32] * 8 + [31], 1),
    ([31] + [32] * 9, 1),
    ([32] * 9 + [31], 1),
    ([33] + [32] * 9, 1),
    ([32] * 9 + [33], 1),
    ([30] + [32] * 8 + [33], 2),
    ([33] + [32] * 8 + [30], 2),
    ([31] + [32] * 8 + [34], 2),
    ([34] + [32] * 8 + [31], 2),
])
def test_count_error_sees_first_and_last_period(counts, error):
    print(f"periods {counts[0]}, 32 x {len(counts) - 2}, {counts[-1]}")
    fb, vco = chain(counts)
    assert list(loop_meas.cycle_counts(fb, vco)) == counts
    assert loop_meas.count_error(fb, vco) == error


def test_count_error_against_another_ratio():
    print("periods of 32 judged against 16")
    fb, vco = chain([32] * 4)
    assert loop_meas.count_error(fb, vco, ratio=16) == 16


def test_count_error_needs_edges_that_span():
    print("oscillator edges that stop early or start late")
    fb, vco = chain([32] * 4)
    with pytest.raises(MeasureError):
        loop_meas.count_error(fb, vco[:100])
    with pytest.raises(MeasureError):
        loop_meas.count_error(fb, vco[10:])
    with pytest.raises(MeasureError):
        loop_meas.count_error(fb[:1], vco)


# lock error window

def test_lock_error_uses_its_cycle_count():
    print("lock error over the last three and the last ten cycles")
    ref = np.arange(20) * REF_PERIOD
    lags = np.zeros(20)
    lags[12] = -60e-12
    lags[18] = 15e-12
    assert loop_meas.lock_error_s(ref, ref + lags, REF_PERIOD, cycles=3) == pytest.approx(15e-12, abs=1e-13)
    assert loop_meas.lock_error_s(ref, ref + lags, REF_PERIOD) == pytest.approx(60e-12, abs=1e-13)
    lags[12], lags[18] = 15e-12, -60e-12
    assert loop_meas.lock_error_s(ref, ref + lags, REF_PERIOD, cycles=3) == pytest.approx(60e-12, abs=1e-13)
    assert loop_meas.lock_error_s(ref, ref + lags, REF_PERIOD) == pytest.approx(60e-12, abs=1e-13)


def test_lock_error_fails_on_a_missing_feedback_edge():
    print("a feedback edge missing from the last ten cycles")
    ref = np.arange(20) * REF_PERIOD
    fb = np.delete(ref, 15)
    with pytest.raises(MeasureError):
        loop_meas.lock_error_s(ref, fb, REF_PERIOD)


# division ratio

def test_division_ratio_of_thirty_two():
    print("divide by 32")
    fb, vco = chain([32] * 6)
    assert division_ratio(vco, fb) == 32.0


@pytest.mark.parametrize("counts", [[31, 33] * 3, [33, 31] * 3, [32] * 5 + [33], [33] + [32] * 5])
def test_division_ratio_fails_when_periods_differ(counts):
    print(f"periods {counts}")
    fb, vco = chain(counts)
    with pytest.raises(MeasureError):
        division_ratio(vco, fb)
