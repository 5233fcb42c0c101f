"""Tests of the detector and pump measurements"""

import math

import numpy as np
import pytest

from healq.measure import MeasureError
from healq.corner import control_window, header_at_temp
from healq.corner import supply_of as header_vdd
from healq.pump_char import (filter_resistance,
                             mean_current, mismatch_pct, next_delay, overlap_s, read_points,
                             ripple_amplitude, worst)

HEADER = "* typ\n.lib models mos_tt\n.option seed=1\n.temp 25\n.param vdd=1.14\n"
PERIOD = 4e-9


def test_header_vdd_and_temp():
    print("header supply and temperature")
    assert header_vdd(HEADER) == pytest.approx(1.14)
    hot = header_at_temp(HEADER, 125)
    assert ".temp 125" in hot and ".temp 25\n" not in hot
    with pytest.raises(MeasureError):
        header_vdd("* no supply\n.temp 25\n")
    with pytest.raises(MeasureError):
        header_at_temp("* no temperature\n", -40)


def test_control_window_at_low_supply():
    print("control window at 1.14 V")
    vlo, vmid, vhi = control_window(1.14)
    assert (vlo, vmid, vhi) == pytest.approx((0.3325, 0.57, 0.8075))
    with pytest.raises(MeasureError):
        control_window(12.0)


def test_read_points():
    print("echoed operating points")
    log = "Circuit: x\npoint iup_vlo 1.75e-04\nnoise\npoint filter_g 1.6e-4\n"
    assert read_points(log) == {"iup_vlo": 1.75e-4, "filter_g": 1.6e-4}
    for garbled in ("point iup_vlo\n", "point iup_vlo abc\n", "point iup_vlo nan\n", "no points\n"):
        with pytest.raises(MeasureError):
            read_points(garbled)


def test_mismatch_sign_and_scale():
    print("mismatch sign and scale")
    assert mismatch_pct(103e-6, 97e-6) == pytest.approx(6.0)
    assert mismatch_pct(97e-6, 103e-6) == pytest.approx(-6.0)
    with pytest.raises(MeasureError):
        mismatch_pct(0.0, 100e-6)


def test_worst_keeps_sign_in_both_orders():
    print("worst of two, both orders")
    assert worst([1.5, -2.5]) == -2.5
    assert worst([-2.5, 1.5]) == -2.5
    assert worst([0.5, 3.0]) == 3.0
    assert worst([3.0, 0.5]) == 3.0
    with pytest.raises(MeasureError):
        worst([])


def test_mean_current_of_pulses():
    print("mean current of 100 ps, 175 uA pulses")
    t = np.linspace(0, 5 * PERIOD, 50001)
    phase = np.mod(t, PERIOD)
    current = np.where((phase > 1e-9) & (phase < 1.1e-9), 175e-6, 0.0)
    expected = 175e-6 * 100e-12 / PERIOD
    assert mean_current(t, current, PERIOD / 2, PERIOD) == pytest.approx(expected, rel=0.02)
    assert mean_current(t, -current, PERIOD / 2, PERIOD) == pytest.approx(-expected, rel=0.02)
    with pytest.raises(MeasureError):
        mean_current(t[:10], current[:10], 0.0, PERIOD)


def test_ripple_ignores_drift():
    print("ripple under a drifting control voltage")
    t = np.linspace(0, 6 * PERIOD, 12001)
    v = 0.6 + 1e5 * t + 300e-6 * np.sin(2 * math.pi * 250e6 * t)
    assert ripple_amplitude(t, v, 250e6, PERIOD) == pytest.approx(300e-6, rel=0.02)
    with pytest.raises(MeasureError):
        ripple_amplitude(t, v, 250e6, 5.9 * PERIOD)


def test_overlap_of_pulses():
    print("up and down overlap")
    t = np.linspace(0, 3 * PERIOD, 60001)
    phase = np.mod(t, PERIOD)
    up = np.where((phase > 1.0e-9) & (phase < 1.25e-9), 1.2, 0.0)
    down = np.where((phase > 1.05e-9) & (phase < 1.25e-9), 1.2, 0.0)
    assert overlap_s(t, up, down, 0.6, 0.0) == pytest.approx(200e-12, abs=2e-12)
    assert overlap_s(t, down, up, 0.6, 0.0) == pytest.approx(200e-12, abs=2e-12)
    with pytest.raises(MeasureError):
        overlap_s(t, up, np.zeros_like(t), 0.6, 0.0)


def test_servo_steps_toward_zero():
    print("servo steps")
    gain = 175e-6
    assert next_delay([0.0], [-1.75e-15], gain) == pytest.approx(10e-12)
    assert next_delay([0.0], [1.75e-15], gain) == pytest.approx(-10e-12)
    delays = [0.0, 10e-12]
    charges = [-2e-15, 1e-15]
    assert next_delay(delays, charges, gain) == pytest.approx(20e-12 / 3)
    with pytest.raises(MeasureError):
        next_delay([0.0, 1e-12], [1e-15], gain)


def test_filter_resistance():
    print("filter resistance from conductance")
    assert filter_resistance(1 / 6200) == pytest.approx(6200)
    with pytest.raises(MeasureError):
        filter_resistance(-1e-4)
