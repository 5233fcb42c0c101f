"""Waveform measurements"""

import math

import numpy as np
import pytest

from healq import measure
from healq.measure import MeasureError, read_points

PERIOD = 4e-9


def sine(t, f, amplitude=1.0, offset=0.0, phase_deg=0.0):
    return offset + amplitude * np.sin(2 * math.pi * f * t - math.radians(phase_deg))


# crossings

def test_crossings_rise_and_fall():
    print("rising and falling crossings of a sine")
    t = np.linspace(0, 4e-9, 4001)
    v = 0.6 + 0.6 * np.sin(2 * math.pi * 1e9 * t)
    rise = measure.crossings(t, v, 0.6, "rise")
    fall = measure.crossings(t, v, 0.6, "fall")
    assert rise[0] == pytest.approx(1e-9, abs=1e-13)
    assert fall[0] == pytest.approx(0.5e-9, abs=1e-13)


def test_crossings_of_a_short_pulse_keep_their_edge():
    print("edges of a 100 ps pulse at 1 ns")
    t = np.array([0.0, 0.9e-9, 1.0e-9, 1.1e-9, 1.2e-9, 2e-9])
    v = np.array([0.0, 0.0, 1.2, 1.2, 0.0, 0.0])
    assert measure.crossings(t, v, 0.6, "rise") == pytest.approx([0.95e-9], abs=1e-13)
    assert measure.crossings(t, v, 0.6, "fall") == pytest.approx([1.15e-9], abs=1e-13)
    assert measure.crossings(t, v, 0.6, "both") == pytest.approx([0.95e-9, 1.15e-9], abs=1e-13)
    assert measure.crossings(t, v, 0.3, "rise") == pytest.approx([0.925e-9], abs=1e-13)


def test_crossings_reject_garbled_input():
    print("crossings with a bad edge name, unequal arrays or NaN")
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        measure.crossings(t, t, 0.5e-9, "up")
    with pytest.raises(MeasureError):
        measure.crossings(t, t[:-1], 0.5e-9)
    bad = t.copy()
    bad[4] = np.nan
    with pytest.raises(MeasureError):
        measure.crossings(t, bad, 0.5e-9)


# frequency

def test_frequency_catches_factor_of_two():
    print("frequency of 8 and 4 GHz sines")
    t = np.linspace(0, 5e-9, 50001)
    assert measure.frequency(t, sine(t, 8e9), 0.0) == pytest.approx(8e9, rel=1e-4)
    assert measure.frequency(t, sine(t, 4e9), 0.0) == pytest.approx(4e9, rel=1e-4)


def test_frequency_counts_only_after_start():
    print("frequency after a start-up at half the rate")
    t = np.linspace(0, 6e-9, 60001)
    v = np.where(t < 2e-9, sine(t, 4e9), sine(t, 8e9))
    assert measure.frequency(t, v, 0.0, 2.1e-9) == pytest.approx(8e9, rel=1e-4)
    assert measure.frequency(t, v, 0.0) < 7e9


def test_frequency_uses_its_level():
    print("frequency at the level of an offset sine")
    t = np.linspace(0, 5e-9, 50001)
    v = sine(t, 8e9, 0.3, 0.9)
    assert measure.frequency(t, v, 0.9) == pytest.approx(8e9, rel=1e-4)
    with pytest.raises(MeasureError):
        measure.frequency(t, v, 0.0)


def pulses(rises, width=0.2e-9, edge=2e-12):
    """Piecewise-linear 0 to 1 V pulses that cross 0.5 V at each rise."""
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, 1.0), (rise + width, 1.0), (rise + width + edge, 0.0)]
    points.append((rises[-1] + 1e-9, 0.0))
    t, v = zip(*points)
    return np.array(t), np.array(v)


def test_frequency_needs_three_edges():
    print("frequency from two and from three unevenly spaced edges")
    t, v = pulses([0.5e-9, 1.5e-9])
    with pytest.raises(MeasureError):
        measure.frequency(t, v, 0.5)

    # two periods over 3 ns, where the first period alone would read 1 GHz
    t, v = pulses([0.5e-9, 1.5e-9, 3.5e-9])
    assert measure.frequency(t, v, 0.5) == pytest.approx(2 / 3e-9, rel=1e-9)
    with pytest.raises(MeasureError):
        measure.frequency(t, v, 0.5, 1e-9)


def test_frequency_needs_edges():
    print("frequency of a flat line and after the run")
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(MeasureError):
        measure.frequency(t, np.zeros_like(t), 0.5)
    t = np.linspace(0, 5e-9, 50001)
    with pytest.raises(MeasureError):
        measure.frequency(t, sine(t, 8e9), 0.0, 5e-9)


# phase errors

def test_phase_errors_sign():
    print("feedback 100 ps late and 100 ps early")
    ref = np.arange(10) * PERIOD
    late = measure.phase_errors(ref, ref + 100e-12, PERIOD)
    early = measure.phase_errors(ref, ref - 100e-12, PERIOD)
    assert late == pytest.approx(np.full(10, 100e-12), abs=1e-13)
    assert early == pytest.approx(np.full(10, -100e-12), abs=1e-13)


def test_phase_errors_keep_each_lag_in_order():
    print("unequal lags in both orders")
    ref = np.arange(4) * PERIOD
    lags = np.array([-30e-12, 0.0, 10e-12, 250e-12])
    assert measure.phase_errors(ref, ref + lags, PERIOD) == pytest.approx(lags, abs=1e-13)
    assert measure.phase_errors(ref, ref + lags[::-1], PERIOD) == pytest.approx(lags[::-1], abs=1e-13)


def test_phase_errors_skip_a_reference_edge_without_feedback():
    print("a feedback edge more than half a period away is not paired")
    ref = np.arange(3) * PERIOD
    errors = measure.phase_errors(ref, np.array([50e-12]), PERIOD)
    assert errors == pytest.approx([50e-12], abs=1e-13)
    with pytest.raises(MeasureError):
        measure.phase_errors(ref, np.array([20 * PERIOD]), PERIOD)
    with pytest.raises(MeasureError):
        measure.phase_errors(ref, np.array([]), PERIOD)


# tones and spurs

def test_tone_amplitude_and_spur():
    print("1 mV tone at 250 MHz beside a 5 mV tone at 500 MHz")
    t = np.linspace(0, 40e-9, 40001)
    v = 0.6 + 1e-3 * np.cos(2 * math.pi * 250e6 * t + 0.3) + 5e-3 * np.cos(2 * math.pi * 500e6 * t)
    amplitude = measure.tone_amplitude(t, v, 250e6, 0.0)
    assert amplitude == pytest.approx(1e-3, rel=1e-3)

    # 650 MHz/V x 1 mV / (2 x 250 MHz) = 1.3e-3, -57.7 dBc
    assert measure.spur_dbc(amplitude, 650e6, 250e6) == pytest.approx(20 * math.log10(1.3e-3), abs=0.01)
    assert measure.spur_dbc(2e-3, 650e6, 250e6) == pytest.approx(20 * math.log10(2.6e-3), abs=0.01)


def test_tone_amplitude_counts_only_after_start():
    print("tone that falls from 10 mV to 1 mV at 8 ns")
    t = np.linspace(0, 40e-9, 40001)
    amplitude = np.where(t < 8e-9, 10e-3, 1e-3)
    v = 0.6 + amplitude * np.sin(2 * math.pi * 250e6 * t)
    assert measure.tone_amplitude(t, v, 250e6, 8e-9) == pytest.approx(1e-3, rel=1e-3)
    assert measure.tone_amplitude(t, v, 250e6, 0.0) > 2e-3


def test_tone_amplitude_takes_every_whole_period():
    print("tone of 1 mV for three periods, 3 mV in the fourth, 20 mV in a last half period")
    t = np.linspace(0, 18e-9, 18001)
    amplitude = np.select([t < 12e-9, t < 16e-9], [1e-3, 3e-3], 20e-3)
    v = 0.6 + amplitude * np.sin(2 * math.pi * 250e6 * t)
    assert measure.tone_amplitude(t, v, 250e6, 0.0) == pytest.approx(1.5e-3, rel=1e-3)


def test_tone_amplitude_of_a_slice_cut_at_start():
    print("tone of a slice whose first sample lies 10 ps after start")
    t = np.linspace(8.01e-9, 40e-9, 32001)
    v = 1e-3 * np.sin(2 * math.pi * 250e6 * t)
    assert measure.tone_amplitude(t, v, 250e6, 8e-9) == pytest.approx(1e-3, rel=0.01)


def test_tone_amplitude_rejects_bad_window():
    print("tone with a bad frequency or window")
    t = np.linspace(10e-9, 40e-9, 30001)
    v = 1e-3 * np.sin(2 * math.pi * 250e6 * t)
    with pytest.raises(MeasureError):
        measure.tone_amplitude(t, v, 0.0, 10e-9)
    with pytest.raises(MeasureError):
        measure.tone_amplitude(t, v, 250e6, 38e-9)
    with pytest.raises(MeasureError):
        measure.tone_amplitude(t, v, 250e6, 0.0)


def test_spur_rejects_non_positive_inputs():
    print("spur with zero ripple, gain or reference")
    for arguments in ((0.0, 650e6, 250e6), (1e-3, -650e6, 250e6), (1e-3, 650e6, 0.0)):
        with pytest.raises(MeasureError):
            measure.spur_dbc(*arguments)


# power

def test_mean_power_sign():
    print("10 mA delivered at 1.2 V")
    t = np.linspace(0, 10e-9, 1001)
    i = -0.01 * np.ones_like(t)
    assert measure.mean_power_w(t, i, 1.2, 0.0, 10e-9) == pytest.approx(0.012)
    assert measure.mean_power_w(t, -i, 1.2, 0.0, 10e-9) == pytest.approx(-0.012)


def test_mean_power_uses_its_window_in_both_orders():
    print("10 mA then 30 mA, and the reverse")
    t = np.linspace(0, 10e-9, 1001)
    step = np.where(t < 5e-9, -0.01, -0.03)
    assert measure.mean_power_w(t, step, 1.2, 0.0, 4e-9) == pytest.approx(0.012)
    assert measure.mean_power_w(t, step, 1.2, 6e-9, 10e-9) == pytest.approx(0.036)
    reverse = step[::-1]
    assert measure.mean_power_w(t, reverse, 1.2, 0.0, 4e-9) == pytest.approx(0.036)
    assert measure.mean_power_w(t, reverse, 1.2, 6e-9, 10e-9) == pytest.approx(0.012)


def test_mean_power_rejects_bad_window():
    print("power windows outside the run, reversed or empty")
    t = np.linspace(0, 10e-9, 1001)
    i = -0.01 * np.ones_like(t)
    with pytest.raises(MeasureError):
        measure.mean_power_w(t, i, 1.2, 0.0, 20e-9)
    with pytest.raises(MeasureError):
        measure.mean_power_w(t, i, 1.2, -1e-9, 5e-9)
    with pytest.raises(MeasureError):
        measure.mean_power_w(t, i, 1.2, 6e-9, 5e-9)
    with pytest.raises(MeasureError):
        measure.mean_power_w(t, i, 1.2, 5.001e-9, 5.002e-9)


# ngspice set-up

def test_spiceinit_loads_every_model(tmp_path, monkeypatch):
    print("spiceinit with the four OSDI libraries")
    osdi = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    osdi.mkdir(parents=True)
    for name in measure.SPICEINIT_OSDI:
        (osdi / name).write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    run = tmp_path / "run"
    run.mkdir()
    measure.write_spiceinit(run)
    lines = (run / ".spiceinit").read_text().splitlines()
    assert "set num_threads=1" in lines
    assert [line for line in lines if line.startswith("osdi ")] == [f"osdi {osdi / name}" for name in measure.SPICEINIT_OSDI]


def test_spiceinit_fails_without_the_kit(tmp_path, monkeypatch):
    print("spiceinit with no PDK_ROOT and with a library missing")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(MeasureError):
        measure.write_spiceinit(tmp_path)
    osdi = tmp_path / "nokit" / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    osdi.mkdir(parents=True)
    (osdi / measure.SPICEINIT_OSDI[0]).write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(MeasureError):
        measure.write_spiceinit(tmp_path)


def test_read_points():
    print("echoed operating points")
    log = "Circuit: x\npoint iup_vlo 1.75e-04\nnoise\npoint filter_g 1.6e-4\n"
    assert read_points(log) == {"iup_vlo": 1.75e-4, "filter_g": 1.6e-4}
    for garbled in ("point iup_vlo\n", "point iup_vlo abc\n", "point iup_vlo nan\n", "no points\n"):
        with pytest.raises(MeasureError):
            read_points(garbled)
