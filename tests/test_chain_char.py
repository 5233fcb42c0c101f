import numpy as np
import pytest

from healq import chain_char
from healq.measure import MeasureError

VCO_PERIOD = 125e-12


def test_differential_peak_of_known_sines():
    t = np.linspace(0, 2e-9, 4001)
    plus = 1.0 + 0.2 * np.sin(2 * np.pi * 8e9 * t)
    minus = 1.0 - 0.2 * np.sin(2 * np.pi * 8e9 * t)
    assert chain_char.differential_peak(t, plus, minus, 0.0) == pytest.approx(0.4, rel=1e-3)
    assert chain_char.differential_peak(t, plus, np.ones_like(t), 0.0) == pytest.approx(0.2, rel=1e-3)


def test_differential_peak_ignores_start_up():
    t = np.linspace(0, 2e-9, 4001)
    plus = np.where(t < 1e-9, 1.0, 0.1 * np.sin(2 * np.pi * 8e9 * t))
    assert chain_char.differential_peak(t, plus, np.zeros_like(t), 1e-9) == pytest.approx(0.1, rel=1e-3)


def test_differential_peak_rejects_garbled_input():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        chain_char.differential_peak(t, np.zeros(10), np.zeros(10), 0.0)
    with pytest.raises(MeasureError):
        chain_char.differential_peak(t, np.full(11, np.nan), np.zeros(11), 0.0)
    with pytest.raises(MeasureError):
        chain_char.differential_peak(t, np.zeros(11), np.zeros(11), 2e-9)


def test_ratio_range_exact_division():
    vco = np.arange(0, 32 * 6 + 1) * VCO_PERIOD + 1e-12
    fb = np.arange(0, 6) * 32 * VCO_PERIOD + 5e-12
    assert chain_char.ratio_range(fb, vco) == (32, 32)


def test_ratio_range_finds_both_extremes_in_either_order():
    vco = np.arange(0, 200) * VCO_PERIOD + 1e-12
    counts = [32, 40, 32, 28, 32]
    fb = np.concatenate(([0.0], np.cumsum(counts))) * VCO_PERIOD + 5e-12
    assert chain_char.ratio_range(fb, vco) == (28, 40)
    fb = np.concatenate(([0.0], np.cumsum(counts[::-1]))) * VCO_PERIOD + 5e-12
    assert chain_char.ratio_range(fb, vco) == (28, 40)


def test_ratio_range_needs_span():
    vco = np.arange(0, 40) * VCO_PERIOD + 1e-12
    fb = np.arange(0, 3) * 32 * VCO_PERIOD + 5e-12
    with pytest.raises(MeasureError):
        chain_char.ratio_range(fb, vco)
    with pytest.raises(MeasureError):
        chain_char.ratio_range(fb[:1], vco)


def test_stage_counts_of_an_ideal_chain():
    vdd = 1.2
    t = np.arange(0, 40e-9, 2.5e-12)
    phase = t / VCO_PERIOD

    def square(ratio):
        delayed = phase - 0.1
        return np.where((delayed / ratio) % 1.0 < 0.5, vdd, 0.0)

    wave = {
        "outp": np.sin(2 * np.pi * phase), "outn": -np.sin(2 * np.pi * phase),
        "ip": square(2), "in": vdd - square(2),
        "d2p": square(4), "d2n": vdd - square(4),
        "c2c": square(4), "t2": square(8), "fb": square(32),
    }
    counts = chain_char.stage_counts(t, wave, 1e-9, vdd)
    assert counts == {"div2_quad": (2, 2), "div2_cml": (4, 4), "cml2cmos": (4, 4), "tspc_div2": (8, 8), "fb": (32, 32)}
    wave["t2"] = square(16)
    assert chain_char.stage_counts(t, wave, 1e-9, vdd)["tspc_div2"] == (16, 16)
