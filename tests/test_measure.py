import math

import numpy as np
import pytest

from healq import measure
from healq.measure import MeasureError


def square(t, f, delay=0.0):
    return np.where(np.sin(2 * math.pi * f * (t - delay)) >= 0, 1.0, 0.0)


def test_crossings_rise_and_fall():
    t = np.linspace(0, 4e-9, 4001)
    v = 0.6 + 0.6 * np.sin(2 * math.pi * 1e9 * t)
    rise = measure.crossings(t, v, 0.6, "rise")
    fall = measure.crossings(t, v, 0.6, "fall")
    assert rise[0] == pytest.approx(1e-9, abs=1e-13)
    assert fall[0] == pytest.approx(0.5e-9, abs=1e-13)


def test_frequency_catches_factor_of_two():
    t = np.linspace(0, 5e-9, 50001)
    v = np.sin(2 * math.pi * 8e9 * t)
    assert measure.frequency(t, v, 0.0) == pytest.approx(8e9, rel=1e-4)
    v2 = np.sin(2 * math.pi * 4e9 * t)
    assert measure.frequency(t, v2, 0.0) == pytest.approx(4e9, rel=1e-4)


def test_frequency_needs_edges():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(MeasureError):
        measure.frequency(t, np.zeros_like(t), 0.5)


def test_phase_errors_sign():
    ref = np.arange(10) * 4e-9
    late = measure.phase_errors(ref, ref + 100e-12, 4e-9)
    early = measure.phase_errors(ref, ref - 100e-12, 4e-9)
    assert np.allclose(late, 100e-12)
    assert np.allclose(early, -100e-12)


def test_quadrature_error_known_skew():
    t = np.linspace(0, 3e-9, 30001)
    f = 4e9
    i = np.sin(2 * math.pi * f * t)
    q = np.sin(2 * math.pi * f * t - math.radians(92.0))
    err = measure.quadrature_error_deg(t, i, -i, q, -q)
    assert err == pytest.approx(2.0, abs=0.05)
    q_lead = np.sin(2 * math.pi * f * t - math.radians(87.0))
    assert measure.quadrature_error_deg(t, i, -i, q_lead, -q_lead) == pytest.approx(-3.0, abs=0.05)


def test_tone_amplitude_and_spur():
    t = np.linspace(0, 40e-9, 40001)
    v = 0.6 + 1e-3 * np.cos(2 * math.pi * 250e6 * t + 0.3) + 5e-3 * np.cos(2 * math.pi * 500e6 * t)
    amp = measure.tone_amplitude(t, v, 250e6, 0.0)
    assert amp == pytest.approx(1e-3, rel=1e-3)
    # 650 MHz/V x 1 mV / (2 x 250 MHz) = 1.3e-3, -57.7 dBc
    assert measure.spur_dbc(amp, 650e6, 250e6) == pytest.approx(20 * math.log10(1.3e-3), abs=0.01)
    with pytest.raises(MeasureError):
        measure.spur_dbc(0.0, 650e6, 250e6)


def test_mean_power_sign():
    t = np.linspace(0, 10e-9, 1001)
    i = -0.01 * np.ones_like(t)
    assert measure.mean_power_w(t, i, 1.2, 0.0, 10e-9) == pytest.approx(0.012)
    with pytest.raises(MeasureError):
        measure.mean_power_w(t, i, 1.2, 0.0, 20e-9)


def test_read_wrdata(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" time v(a) v(b)\n 0 1 2\n 1e-9 3 4\n")
    data = measure.read_wrdata(good, ["v(a)", "v(b)"])
    assert list(data["v(b)"]) == [2, 4]
    with pytest.raises(MeasureError):
        measure.read_wrdata(good, ["v(c)"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" time v(a)\n 0 1\n 1e-9 x\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(garbled, ["v(a)"])
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "none.txt", ["v(a)"])
