import numpy as np
import pytest

from healq import loop_meas
from healq.measure import MeasureError

PERIOD = 4e-9


def test_lock_error_picks_worst_of_last_ten():
    ref = np.arange(30) * PERIOD
    lags = np.zeros(30)
    lags[5] = 300e-12
    lags[25] = -40e-12
    lags[28] = 20e-12
    fb = ref + lags
    assert loop_meas.lock_error_s(ref, fb, PERIOD) == pytest.approx(40e-12)
    lags[25], lags[28] = 20e-12, -40e-12
    assert loop_meas.lock_error_s(ref, ref + lags, PERIOD) == pytest.approx(40e-12)


def test_lock_error_needs_ten_cycles():
    ref = np.arange(5) * PERIOD
    with pytest.raises(MeasureError):
        loop_meas.lock_error_s(ref, ref, PERIOD)


def test_count_error_exact_and_off_by_one():
    vco = np.arange(0, 32 * 12 + 1) * (PERIOD / 32) + 1e-12
    fb = np.arange(0, 11) * PERIOD + 5e-12
    assert loop_meas.count_error(fb, vco) == 0
    fast = np.arange(0, 33 * 12 + 1) * (PERIOD / 33)
    assert loop_meas.count_error(fb, fast) == 1
    assert loop_meas.count_error(fb, vco, ratio=16) == 16


def test_count_error_needs_span():
    fb = np.arange(0, 11) * PERIOD
    with pytest.raises(MeasureError):
        loop_meas.count_error(fb, np.arange(0, 10) * PERIOD / 32)


def test_correction_sign_all_quadrants():
    assert loop_meas.correction_sign(100e-12, 5e-3, 650e6) == 1
    assert loop_meas.correction_sign(100e-12, -5e-3, 650e6) == 0
    assert loop_meas.correction_sign(-100e-12, -5e-3, 650e6) == 1
    assert loop_meas.correction_sign(-100e-12, 5e-3, 650e6) == 0
    assert loop_meas.correction_sign(100e-12, -5e-3, -650e6) == 1
    assert loop_meas.correction_sign(100e-12, 1e-6, 650e6) == 0
    with pytest.raises(MeasureError):
        loop_meas.correction_sign(1e-12, 5e-3, 650e6)


def test_lock_point_known_root_and_misses():
    volts = [0.35, 0.6, 0.85]
    freqs = [7.9e9 + 600e6 * (v - 0.6) - 100e6 * (v - 0.6) ** 2 for v in volts]
    _, vlock = loop_meas.lock_point(volts, freqs, 8e9, 0.35, 0.85)
    assert vlock == pytest.approx(0.6 + 3 - 8 ** 0.5, abs=1e-6)
    falling = [2 * 7.9e9 - f for f in freqs]
    _, vdown = loop_meas.lock_point(volts, falling, 7.8e9, 0.35, 0.85)
    assert vdown == pytest.approx(vlock, abs=1e-6)
    with pytest.raises(MeasureError):
        loop_meas.lock_point(volts, freqs, 9e9, 0.35, 0.85)
