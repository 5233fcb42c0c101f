import math

import numpy as np
import pytest

from healq import vco_char
from healq.vco_char import MeasureError


def test_control_window_at_both_supplies():
    assert vco_char.control_window(1.2) == pytest.approx((0.35, 0.6, 0.85))
    assert vco_char.control_window(1.14) == pytest.approx((0.3325, 0.57, 0.8075))


def test_control_window_rejects_bad_supply():
    with pytest.raises(MeasureError):
        vco_char.control_window(12.0)


def test_header_vdd_and_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* slow\n.lib models mos_ss\n.temp 125\n.param vdd=1.14\n")
    assert vco_char.header_vdd(str(header)) == pytest.approx(1.14)
    copy = vco_char._header_at(str(tmp_path / "run"), str(header), None)
    assert copy == str(header)
    (tmp_path / "run").mkdir()
    copy = vco_char._header_at(str(tmp_path / "run"), str(header), -40)
    text = open(copy).read()
    assert ".temp -40\n" in text and ".temp 125" not in text


def test_header_without_lines_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* garbled\n.lib models mos_tt\n")
    with pytest.raises(MeasureError):
        vco_char.header_vdd(str(header))
    with pytest.raises(MeasureError):
        vco_char._header_at(str(tmp_path), str(header), 125)


def test_differential_peak_known_amplitude():
    t = np.linspace(0, 4e-9, 8001)
    vp = 1.2 + 0.45 * np.sin(2 * math.pi * 8e9 * t)
    vn = 1.2 - 0.45 * np.sin(2 * math.pi * 8e9 * t)
    assert vco_char.differential_peak(t, vp, vn, 1e-9) == pytest.approx(0.9, rel=1e-3)
    assert vco_char.differential_peak(t, vn, vp, 1e-9) == pytest.approx(0.9, rel=1e-3)


def test_differential_peak_ignores_start_up():
    t = np.linspace(0, 4e-9, 8001)
    envelope = np.where(t < 1e-9, 2.0, 0.3)
    vp = 1.2 + envelope * np.sin(2 * math.pi * 8e9 * t)
    assert vco_char.differential_peak(t, vp, np.full_like(t, 1.2), 2e-9) == pytest.approx(0.3, rel=1e-3)


def test_differential_peak_garbled_fails():
    t = np.linspace(0, 4e-9, 100)
    with pytest.raises(MeasureError):
        vco_char.differential_peak(t, t[:-1], t[:-1], 0.0)
    bad = np.full_like(t, np.nan)
    with pytest.raises(MeasureError):
        vco_char.differential_peak(t, bad, t, 0.0)
    with pytest.raises(MeasureError):
        vco_char.differential_peak(t, t, t, 5e-9)


def test_local_slope_sign_and_scale():
    assert vco_char.local_slope(8.0e9, 8.0325e9, 0.05) == pytest.approx(650e6)
    assert vco_char.local_slope(8.0325e9, 8.0e9, 0.05) == pytest.approx(-650e6)
    with pytest.raises(MeasureError):
        vco_char.local_slope(8e9, float("nan"), 0.05)
    with pytest.raises(MeasureError):
        vco_char.local_slope(8e9, 8.1e9, 0.0)


def bands(steps, half_range):
    mid = 7.4e9 * np.cumprod([1.0] + [1 + s for s in steps])
    return list(mid * (1 - half_range)), list(mid), list(mid * (1 + half_range))


def test_overlap_known_answer():
    # two bands 100 MHz apart, each 150 MHz wide: 50 MHz overlap is half a step
    low, mid, high = [7.925e9, 8.025e9], [8.0e9, 8.1e9], [8.075e9, 8.175e9]
    assert vco_char.band_overlap_steps(low, mid, high) == pytest.approx(0.5)


def test_overlap_picks_worst_pair_in_either_order():
    low, mid, high = [7.9e9, 8.0e9, 8.1e9], [8.0e9, 8.1e9, 8.2e9], [8.1e9, 8.2e9, 8.3e9]
    low_a, high_a = list(low), list(high)
    low_a[1] = 8.05e9
    assert vco_char.band_overlap_steps(low_a, mid, high_a) == pytest.approx(0.5)
    high_b = list(high)
    high_b[1] = 8.15e9
    assert vco_char.band_overlap_steps(low, mid, high_b) == pytest.approx(0.5)
    reverse = [list(reversed(x)) for x in (low_a, mid, high_a)]
    assert vco_char.band_overlap_steps(*reverse) == pytest.approx(0.5)


def test_overlap_gap_is_negative():
    low, mid, high = [7.95e9, 8.15e9], [8.0e9, 8.2e9], [8.05e9, 8.25e9]
    assert vco_char.band_overlap_steps(low, mid, high) == pytest.approx(-0.5)


def test_overlap_garbled_fails():
    low, mid, high = bands([0.02] * 7, 0.02)
    with pytest.raises(MeasureError):
        vco_char.band_overlap_steps(low[:-1], mid, high)
    with pytest.raises(MeasureError):
        vco_char.band_overlap_steps(high, mid, low)
    with pytest.raises(MeasureError):
        vco_char.band_overlap_steps(low, [mid[0]] * len(mid), high)
    with pytest.raises(MeasureError):
        vco_char.band_overlap_steps([float("nan")] + low[1:], mid, high)
    with pytest.raises(MeasureError):
        vco_char.band_overlap_steps(low[:1], mid[:1], high[:1])


def test_bench_deck_sets_band_bits():
    deck = vco_char.bench_deck("h.spice", "n.spice", 5, 0.6)
    assert "Vb0 b0 0 {1*vdd}" in deck
    assert "Vb1 b1 0 {0*vdd}" in deck
    assert "Vb2 b2 0 {1*vdd}" in deck
    assert "Vctrl vctrl 0 0.600000" in deck
    with pytest.raises(MeasureError):
        vco_char.bench_deck("h.spice", "n.spice", 8, 0.6)


def test_settled_accepts_steady_and_rejects_ring_down():
    t = np.linspace(0, 7e-9, 14001)
    carrier = np.sin(2 * math.pi * 8e9 * t)
    steady = vco_char.check_settled(t, 1.2 + 0.4 * carrier, 1.2 - 0.4 * carrier, 3.5e-9)
    assert steady == pytest.approx(0.8, rel=1e-3)
    decaying = 0.4 * np.exp(-t / 3e-9) * carrier
    with pytest.raises(MeasureError):
        vco_char.check_settled(t, 1.2 + decaying, 1.2 - decaying, 3.5e-9)
    growing = 0.4 * np.exp(t / 3e-9) * carrier
    with pytest.raises(MeasureError):
        vco_char.check_settled(t, 1.2 + growing, 1.2 - growing, 3.5e-9)
