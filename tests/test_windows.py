"""Start times and averaging windows of the block measurements"""

import math

import numpy as np
import pytest

from healq import chain_char, noise_char
from healq.divider_char import mean_current_a
from healq.measure import MeasureError
from healq.pump_char import mean_current, overlap_s, ripple_amplitude, whole_periods

PERIOD = 4e-9
VCO_PERIOD = 125e-12


def pulses(t, rise, fall, level=175e-6):
    """A pulse from rise to fall in every reference period."""
    phase = np.mod(t, PERIOD)
    return np.where((phase > rise) & (phase < fall), level, 0.0)


# pump currents

def test_whole_periods_known_stop():
    print("stop of the last whole period")
    t = np.linspace(0, 10.5 * PERIOD, 1001)
    assert whole_periods(t, 0.5 * PERIOD, PERIOD) == pytest.approx(10.5 * PERIOD)
    assert whole_periods(t, 0.7 * PERIOD, PERIOD) == pytest.approx(9.7 * PERIOD)
    with pytest.raises(MeasureError):
        whole_periods(t, 9.8 * PERIOD, PERIOD)


def test_mean_current_ignores_what_precedes_start():
    print("pump current with a 1 mA start-up before start")
    t = np.linspace(0, 6 * PERIOD, 60001)
    current = pulses(t, 1e-9, 1.1e-9) + np.where(t < 2 * PERIOD, 1e-3, 0.0)
    expected = 175e-6 * 100e-12 / PERIOD
    assert mean_current(t, current, 2 * PERIOD, PERIOD) == pytest.approx(expected, rel=0.02)
    assert mean_current(t, current, 0.0, PERIOD) > 10 * expected


def test_mean_current_stops_at_a_whole_period():
    print("pump current with 1 mA in a last partial period")
    t = np.linspace(0, 5.5 * PERIOD, 55001)
    current = pulses(t, 1e-9, 1.1e-9) + np.where(t > 5.05 * PERIOD, 1e-3, 0.0)
    expected = 175e-6 * 100e-12 / PERIOD
    assert mean_current(t, current, 0.0, PERIOD) == pytest.approx(expected, rel=0.02)


def test_ripple_ignores_what_precedes_start():
    print("ripple of 300 uV after a 10 mV start-up")
    t = np.linspace(0, 8 * PERIOD, 16001)
    amplitude = np.where(t < 2 * PERIOD, 10e-3, 300e-6)
    v = 0.6 + 1e5 * t + amplitude * np.sin(2 * math.pi * 250e6 * t)
    assert ripple_amplitude(t, v, 250e6, 2 * PERIOD) == pytest.approx(300e-6, rel=0.02)
    assert ripple_amplitude(t, v, 250e6, 0.0) > 600e-6


def test_overlap_ignores_what_precedes_start():
    print("overlap of 400 ps before start and 200 ps after")
    t = np.linspace(0, 6 * PERIOD, 120001)
    up = np.where(t < 2 * PERIOD, pulses(t, 1.0e-9, 1.45e-9, 1.2), pulses(t, 1.0e-9, 1.25e-9, 1.2))
    down = np.where(t < 2 * PERIOD, pulses(t, 1.05e-9, 1.45e-9, 1.2), pulses(t, 1.05e-9, 1.25e-9, 1.2))
    assert overlap_s(t, up, down, 0.6, 2 * PERIOD) == pytest.approx(200e-12, abs=2e-12)
    assert overlap_s(t, down, up, 0.6, 2 * PERIOD) == pytest.approx(200e-12, abs=2e-12)
    assert overlap_s(t, up, down, 0.6, 0.0) == pytest.approx(800e-12 / 3, abs=2e-12)


def test_overlap_uses_its_level():
    print("overlap of ramped pulses at two levels")
    t = np.linspace(0, 2 * PERIOD, 80001)
    phase = np.mod(t, PERIOD)

    # Ramp both pulses over 100 ps so that the overlap shrinks as the level rises.
    ramp = np.clip((phase - 1.0e-9) / 100e-12, 0, 1) * np.clip((1.4e-9 - phase) / 100e-12, 0, 1)
    both = 1.2 * ramp
    assert overlap_s(t, both, both, 0.6, 0.0) == pytest.approx(300e-12, abs=2e-12)
    assert overlap_s(t, both, both, 0.3, 0.0) == pytest.approx(350e-12, abs=2e-12)


# divider supply current

def test_divider_current_uses_its_window_in_both_orders():
    print("4 mA then 1 mA, and the reverse")
    t = np.linspace(0, 4e-9, 4001)
    step = np.where(t < 2e-9, 4e-3, 1e-3)
    assert mean_current_a(t, step, 0.0, 1.5e-9) == pytest.approx(4e-3, rel=1e-6)
    assert mean_current_a(t, step, 2.5e-9, 4e-9) == pytest.approx(1e-3, rel=1e-6)
    reverse = step[::-1]
    assert mean_current_a(t, reverse, 0.0, 1.5e-9) == pytest.approx(1e-3, rel=1e-6)
    assert mean_current_a(t, reverse, 2.5e-9, 4e-9) == pytest.approx(4e-3, rel=1e-6)


# feedback chain stages

def test_stage_counts_ignore_what_precedes_start():
    print("feedback dividing by 16 before start and by 32 after")
    vdd = 1.2
    t = np.arange(0, 40e-9, 2.5e-12)
    phase = t / VCO_PERIOD - 0.1

    def square(ratio):
        return np.where((phase / ratio) % 1.0 < 0.5, vdd, 0.0)

    wave = {
        "outp": np.sin(2 * np.pi * t / VCO_PERIOD), "outn": -np.sin(2 * np.pi * t / VCO_PERIOD),
        "ip": square(2), "in": vdd - square(2),
        "d2p": square(4), "d2n": vdd - square(4),
        "c2c": square(4), "t2": square(8),
        "fb": np.where(t < 12e-9, square(16), square(32)),
    }
    assert chain_char.stage_counts(t, wave, 12e-9, vdd)["fb"] == (32, 32)
    assert chain_char.stage_counts(t, wave, 1e-9, vdd)["fb"][0] == 16


def test_mean_current_rejects_garbled_input():
    print("pump current with a NaN, unequal arrays or a start before the run")
    t = np.linspace(PERIOD, 6 * PERIOD, 50001)
    current = pulses(t, 1e-9, 1.1e-9)
    bad = current.copy()
    bad[100] = np.nan
    with pytest.raises(MeasureError):
        mean_current(t, bad, 2 * PERIOD, PERIOD)
    with pytest.raises(MeasureError):
        mean_current(t, current[:-1], 2 * PERIOD, PERIOD)
    with pytest.raises(MeasureError):
        mean_current(t, current, 0.0, PERIOD)


# oscillator noise cycles

def test_cycle_means_and_amplitudes_in_both_orders():
    print("cycle means and amplitudes of three unequal cycles, and the reverse")
    t = np.linspace(0, 3 * VCO_PERIOD, 3001)
    edges = np.arange(4) * VCO_PERIOD
    cycle = np.minimum((t // VCO_PERIOD).astype(int), 2)
    offsets = np.array([0.1, 0.5, 0.3])
    swings = np.array([0.8, 0.4, 0.6])
    carrier = np.sin(2 * np.pi * t / VCO_PERIOD)
    for order in (slice(None), slice(None, None, -1)):
        signal = offsets[order][cycle] + swings[order][cycle] * carrier
        assert noise_char.cycle_means(t, signal, edges) == pytest.approx(offsets[order], abs=1e-3)
        assert noise_char.cycle_amplitudes(t, signal, edges) == pytest.approx(swings[order], rel=1e-3)


def test_trend_step_uses_its_windows():
    print("step of 10 over a rising trend, with a ramp and a later step outside the window")
    centres = np.arange(100) * 1e-9
    index = np.arange(100)
    values = 2.0 * index + 10 * np.clip((index - 50) / 5, 0, 1) + np.where(index >= 80, 100.0, 0.0)
    assert noise_char.trend_step(values, centres, 50e-9, 20e-9, 5e-9, 25e-9) == pytest.approx(10.0, abs=1e-9)
    assert noise_char.trend_step(values, centres, 50e-9, 20e-9, 0.0, 25e-9) < 9.5
    assert noise_char.trend_step(values, centres, 50e-9, 20e-9, 5e-9, 45e-9) > 20
    with pytest.raises(MeasureError):
        noise_char.trend_step(values, centres, 50e-9, 3e-9, 5e-9, 25e-9)
    with pytest.raises(MeasureError):
        noise_char.trend_step(values, centres, 50e-9, 20e-9, 60e-9, 80e-9)
