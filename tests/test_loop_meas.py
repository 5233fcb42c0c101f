import os

import numpy as np
import pytest

from healq import loop_meas
from healq.measure import MeasureError
from synthetic import rising_edges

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


@pytest.mark.parametrize("outside, inside", [(300e-12, 40e-12), (40e-12, 300e-12)])
def test_lock_error_window_ends_at_the_last_cycle(outside, inside):
    print(f"{outside * 1e12:.0f} ps eleven cycles from the end, {inside * 1e12:.0f} ps in the last cycle")
    ref = np.arange(30) * PERIOD
    lags = np.zeros(30)
    lags[19] = outside
    lags[29] = -inside
    assert loop_meas.lock_error_s(ref, ref + lags, PERIOD) == pytest.approx(inside)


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

    # refuse a curve that meets the target twice inside the window
    peaked = [8.0e9 - 1e9 * (v - 0.6) ** 2 for v in volts]
    with pytest.raises(MeasureError):
        loop_meas.lock_point(volts, peaked, 7.99e9, 0.35, 0.85)


# lock point and behavioural oscillator

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def test_local_lock_point_rising_and_falling():
    print("lock point on a line through two points")
    assert loop_meas.local_lock_point(0.48, 7.98e9, 0.52, 8.02e9, 8.0e9) == pytest.approx(0.50, abs=1e-9)
    assert loop_meas.local_lock_point(0.48, 7.99e9, 0.52, 8.03e9, 8.0e9) == pytest.approx(0.49, abs=1e-9)
    assert loop_meas.local_lock_point(0.48, 8.03e9, 0.52, 7.99e9, 8.0e9) == pytest.approx(0.51, abs=1e-9)


@pytest.mark.parametrize("args", [
    (0.48, 8.01e9, 0.52, 8.03e9, 8.0e9),
    (0.52, 7.98e9, 0.48, 8.02e9, 8.0e9),
    (0.48, 8.0e9, 0.52, 8.0e9, 8.0e9),
    (0.48, float("nan"), 0.52, 8.02e9, 8.0e9),
    (0.48, "7.98 GHz", 0.52, 8.02e9, 8.0e9),
])
def test_local_lock_point_rejects(args):
    print(f"rejects {args}")
    with pytest.raises(MeasureError):
        loop_meas.local_lock_point(*args)


@pytest.mark.parametrize("kvco", [825e6, -400e6])
def test_behavioural_tuning_meets_target_with_slope(kvco):
    print(f"behavioural tuning with {kvco / 1e6:.0f} MHz/V")
    a2, a1, a0 = loop_meas.behavioural_tuning(-7e8, 0.505, kvco, 8e9)
    assert a2 == -7e8
    assert a2 * 0.505 ** 2 + a1 * 0.505 + a0 == pytest.approx(8e9, rel=1e-12)
    assert 2 * a2 * 0.505 + a1 == pytest.approx(kvco, rel=1e-9)


def test_behavioural_tuning_rejects_zero_slope():
    with pytest.raises(MeasureError):
        loop_meas.behavioural_tuning(-7e8, 0.505, 0.0, 8e9)


# detector pairs

def test_detector_pairs_keeps_sign_and_order():
    print("pairs with a late and an early feedback edge")
    ref = np.arange(6) * PERIOD + 1e-9
    lags = np.array([100e-12, -100e-12, 30e-12, -1.9e-9, 1.9e-9, 0.0])
    paired_ref, paired_fb = loop_meas.detector_pairs(ref, ref + lags, PERIOD)
    assert np.allclose(paired_ref, ref, rtol=0, atol=1e-15)
    assert np.allclose(paired_fb - paired_ref, lags, rtol=0, atol=1e-15)


def test_detector_pairs_rejects_missing_and_shared_edges():
    ref = np.arange(6) * PERIOD + 1e-9
    print("a missing feedback edge")
    with pytest.raises(MeasureError):
        loop_meas.detector_pairs(ref, np.delete(ref + 50e-12, 3), PERIOD)
    print("one feedback edge for two reference edges")
    with pytest.raises(MeasureError):
        loop_meas.detector_pairs([0.0, 1e-9], [0.5e-9], PERIOD)
    print("edges out of order")
    with pytest.raises(MeasureError):
        loop_meas.detector_pairs(ref[::-1], ref, PERIOD)


# averages and flags

def test_window_mean_known_values():
    print("mean of a ramp and of a sine over whole periods")
    t = np.linspace(0, 10e-9, 10001)
    assert loop_meas.window_mean(t, 2 * t / 1e-9, 2e-9, 6e-9) == pytest.approx(8.0, rel=1e-9)
    assert loop_meas.window_mean(t, 2 * t / 1e-9, 6e-9, 8e-9) == pytest.approx(14.0, rel=1e-9)
    ripple = 0.5 + 0.006 * np.sin(2 * np.pi * 16e9 * t)
    assert loop_meas.window_mean(t, ripple, 1e-9, 1.5e-9) == pytest.approx(0.5, abs=2e-6)
    with pytest.raises(MeasureError):
        loop_meas.window_mean(t, t, 9e-9, 11e-9)
    with pytest.raises(MeasureError):
        loop_meas.window_mean(t, t[:-1], 1e-9, 2e-9)


def test_flags_high_after_start_only():
    print("a flag high before the window and one high inside it")
    t = np.linspace(0, 100e-9, 1001)
    early = np.where(t < 40e-9, 1.2, 0.0)
    late = np.where((t > 95e-9) & (t < 96e-9), 1.2, 0.0)
    quiet = np.zeros_like(t)
    assert loop_meas.flags_high(t, {"hi": early, "lo": quiet, "wide": late}, 0.6, 60e-9) == ["wide"]
    assert loop_meas.flags_high(t, {"wide": late, "hi": early}, 0.6, 20e-9) == ["wide", "hi"]
    assert loop_meas.flags_high(t, {"hi": early, "lo": quiet}, 0.6, 60e-9) == []


def test_flags_high_rejects_garbled():
    t = np.linspace(0, 100e-9, 1001)
    with pytest.raises(MeasureError):
        loop_meas.flags_high(t, {"hi": np.zeros(10)}, 0.6, 60e-9)
    with pytest.raises(MeasureError):
        loop_meas.flags_high(t, {"hi": np.full_like(t, np.nan)}, 0.6, 60e-9)
    with pytest.raises(MeasureError):
        loop_meas.flags_high(t, {}, 0.6, 60e-9)
    with pytest.raises(MeasureError):
        loop_meas.flags_high(t, {"hi": np.zeros_like(t)}, 0.6, 200e-9)


# model comparison

def test_model_error_takes_largest_difference_in_both_orders():
    print("worst difference as a share of the step")
    model = np.array([240e-12, 150e-12, 60e-12, 10e-12])
    measured = np.array([240e-12, 160e-12, 36e-12, 10e-12])
    assert loop_meas.model_error_pct(measured, model, 240e-12) == pytest.approx(10.0)
    assert loop_meas.model_error_pct(model, measured, 240e-12) == pytest.approx(10.0)
    assert loop_meas.model_error_pct(measured, model, -240e-12) == pytest.approx(10.0)
    assert loop_meas.model_error_pct(2 * model, model, 240e-12) == pytest.approx(100.0)


def test_model_error_rejects_garbled():
    good = np.array([1e-10, 5e-11])
    with pytest.raises(MeasureError):
        loop_meas.model_error_pct(good, good[:1], 1e-10)
    with pytest.raises(MeasureError):
        loop_meas.model_error_pct(good, np.array([1e-10, np.nan]), 1e-10)
    with pytest.raises(MeasureError):
        loop_meas.model_error_pct(good, good, 0.0)


# oscillator with the pump off

def test_frequency_between_uses_its_window():
    print("two frequencies in two halves")
    slow = np.arange(0, 40) * 125e-12
    fast = slow[-1] + np.arange(1, 41) * 100e-12
    edges = np.concatenate((slow, fast))
    assert loop_meas.frequency_between(edges, 0, slow[-1]) == pytest.approx(8e9, rel=1e-9)
    assert loop_meas.frequency_between(edges, slow[-1] + 1e-12, edges[-1]) == pytest.approx(10e9, rel=1e-9)
    with pytest.raises(MeasureError):
        loop_meas.frequency_between(edges, 0, 500e-12)
    assert loop_meas.frequency_between(edges, 0, 9 * 125e-12) == pytest.approx(8e9, rel=1e-9)
    with pytest.raises(MeasureError):
        loop_meas.frequency_between(edges, 0, 8 * 125e-12)


def test_frequency_at_preset_and_offset():
    print("frequency moved back to the preset control voltage")
    assert loop_meas.frequency_at(7.99e9, 0.502, 0.505, 800e6) == pytest.approx(7.9924e9, rel=1e-12)
    assert loop_meas.frequency_at(7.99e9, 0.508, 0.505, 800e6) == pytest.approx(7.9876e9, rel=1e-12)
    assert loop_meas.frequency_at(7.99e9, 0.508, 0.505, -800e6) == pytest.approx(7.9924e9, rel=1e-12)
    assert loop_meas.offset_ppm(7.992e9, 8e9) == pytest.approx(-1000.0)
    assert loop_meas.offset_ppm(8.004e9, 8e9) == pytest.approx(500.0)
    with pytest.raises(MeasureError):
        loop_meas.frequency_at(float("nan"), 0.5, 0.5, 800e6)


# filter

R, C1, C2 = 6.2e3, 28e-12, 1.7e-12


def numeric_response(t):
    """Charge on vctrl at 0 with R, C1 and C2, by Euler steps of the two capacitor voltages."""
    step = 1e-12
    v, node = 1 / C2, 0.0
    values, times = [], np.arange(0, t[-1] + step, step)
    for _ in times:
        values.append(v)
        current = (v - node) / R
        v -= current / C2 * step
        node += current / C1 * step
    return np.interp(t, times, values)


def test_filter_response_matches_circuit():
    print("filter response to a charge against Euler steps")
    filter_ = loop_meas.Filter(R, C1, C2)
    t = np.array([-1e-9, 0.0, 2e-9, 10e-9, 40e-9])
    exact = filter_.response(t)
    assert exact[0] == 0.0
    assert np.allclose(exact[1:], numeric_response(t[1:]), rtol=1e-3)
    assert filter_.response(1.0) == pytest.approx(1 / (C1 + C2), rel=1e-9)


def test_filter_integral_matches_sum():
    print("integral of the response")
    filter_ = loop_meas.Filter(R, C1, C2)
    grid = np.linspace(3e-9, 7e-9, 40001)
    assert filter_.integral(3e-9, 7e-9) == pytest.approx(np.trapezoid(filter_.response(grid), grid), rel=1e-7)
    assert filter_.integral(-5e-9, -1e-9) == 0.0
    with pytest.raises(MeasureError):
        loop_meas.Filter(R, 0.0, C2)


def admittance(freqs, r, c1, c2):
    s = 2j * np.pi * freqs
    return s * c2 + s * c1 / (1 + s * r * c1)


def test_fit_filter_recovers_values():
    print("filter values from a known admittance")
    freqs = np.logspace(5, np.log10(30e6), 25)
    r, c1, c2 = loop_meas.fit_filter(freqs, admittance(freqs, R, C1, C2))
    assert (r, c1, c2) == pytest.approx((R, C1, C2), rel=1e-4)
    r, c1, c2 = loop_meas.fit_filter(freqs, admittance(freqs, 3.1e3, 28e-12, 3.4e-12))
    assert (r, c1, c2) == pytest.approx((3.1e3, 28e-12, 3.4e-12), rel=1e-4)


def test_fit_filter_rejects_garbled():
    freqs = np.logspace(5, np.log10(30e6), 25)
    with pytest.raises(MeasureError):
        loop_meas.fit_filter(freqs, np.full(freqs.size, 1e-3 + 0j))
    bad = admittance(freqs, R, C1, C2)
    bad[3] = np.nan
    with pytest.raises(MeasureError):
        loop_meas.fit_filter(freqs, bad)
    with pytest.raises(MeasureError):
        loop_meas.fit_filter(freqs[:3], admittance(freqs[:3], R, C1, C2))


def test_read_admittance_known_row_and_garbled_files():
    print("admittance less the holding inductor")
    freqs, values = loop_meas.read_admittance(os.path.join(CASES, "loop_admittance_small.txt"), 1.0)
    assert freqs.tolist() == [1e5, 1.6e5, 2.5e5, 4e5]
    expected = 1 / (6.5e3 - 5.8e4j) - 1 / (2j * np.pi * 1e5)
    assert values[0] == pytest.approx(expected, rel=1e-12)
    for name in ("loop_admittance_short_row.txt", "loop_admittance_nan.txt", "loop_admittance_header.txt",
                 "missing.txt"):
        print(f"rejects {name}")
        with pytest.raises(MeasureError):
            loop_meas.read_admittance(os.path.join(CASES, name), 1.0)


# whole-loop cycles after the phase step

KVCO = 800e6
F0 = 8e9


@pytest.mark.parametrize("lag", [100e-12, -60e-12])
def test_charge_declines_from_one_pulse(lag):
    print(f"one pulse of {lag * 1e12:.0f} ps")
    filter_ = loop_meas.Filter(R, C1, C2)
    ref = np.arange(4) * PERIOD + 10e-9
    fb = ref + lag
    charge = 175e-6 * lag
    centre = ref[0] + lag / 2
    declines = loop_meas.charge_declines(filter_, fb, [centre], [charge], KVCO, F0)
    for k in range(3):
        grid = np.linspace(fb[k], fb[k + 1], 20001)
        area = np.trapezoid(numeric_response(grid - centre) * (grid >= centre), grid)
        assert declines[k] == pytest.approx(KVCO / F0 * charge * area, rel=2e-3)
    assert np.sign(declines[0]) == np.sign(lag)

    # Over a long span the zero's excess adds up to the proportional step, Icp R (C1/(C1+C2))^2 per second of lag.
    long_fb = np.array([fb[0], fb[0] + 1e-6])
    total = loop_meas.charge_declines(filter_, long_fb, [centre], [charge], KVCO, F0)[0]
    integral = charge * (R * (C1 / (C1 + C2)) ** 2 + (long_fb[1] - centre) / (C1 + C2))
    assert total == pytest.approx(KVCO / F0 * integral, rel=1e-6)


def test_charge_declines_rejects_garbled():
    filter_ = loop_meas.Filter(R, C1, C2)
    fb = np.arange(4) * PERIOD + 10e-9
    with pytest.raises(MeasureError):
        loop_meas.charge_declines(filter_, fb[:1], [], [], KVCO, F0)
    with pytest.raises(MeasureError):
        loop_meas.charge_declines(filter_, fb, [11e-9], [np.nan], KVCO, F0)
    with pytest.raises(MeasureError):
        loop_meas.charge_declines(filter_, fb, [11e-9, 12e-9], [1e-15], KVCO, F0)
    with pytest.raises(MeasureError):
        loop_meas.charge_declines(filter_, fb[::-1], [11e-9], [1e-15], KVCO, F0)


def test_charge_vctrl_at_once_and_later():
    print("vctrl after one charge, at once and much later")
    filter_ = loop_meas.Filter(R, C1, C2)
    assert loop_meas.charge_vctrl(filter_, [1e-9], [17.5e-15], 1e-9) == pytest.approx(17.5e-15 / C2)
    assert loop_meas.charge_vctrl(filter_, [1e-9], [17.5e-15], 1.0) == pytest.approx(17.5e-15 / (C1 + C2))
    assert loop_meas.charge_vctrl(filter_, [1e-9], [-17.5e-15], 0.5e-9) == 0.0
    with pytest.raises(MeasureError):
        loop_meas.charge_vctrl(filter_, [1e-9], [17.5e-15], float("nan"))


REST_LAGS = np.array([-0.2, -2.6, -5.6, -7.6, -9.1, -10.2, -10.8, -11.2, -11.0, -10.5, -9.9]) * 1e-12


def stepped_pair(step, icp=175e-6, latency=0.0):
    """Detector edges of an unstepped run that drifts, and of the same run with the model's response to a step
    seen through the feedback latency."""
    filter_ = loop_meas.Filter(R, C1, C2)
    ref_rest = 10e-9 + PERIOD * np.arange(REST_LAGS.size)
    fb_rest = ref_rest + REST_LAGS
    ref_step = ref_rest - step
    added = [step]
    for k in range(REST_LAGS.size - 1):
        guess = added[-1]
        for _ in range(30):
            trial = np.array(added + [guess])
            fb_step = ref_step[:k + 2] + REST_LAGS[:k + 2] + trial
            centres = (ref_step[:k + 2] + fb_step) / 2
            declines = loop_meas.charge_declines(filter_, fb_step - latency, centres, icp * trial, KVCO, F0)
            guess = added[-1] - declines[-1]
        added.append(guess)
    fb_step = ref_step + REST_LAGS + np.array(added)
    return filter_, (ref_step, fb_step), (ref_rest, fb_rest)


@pytest.mark.parametrize("step", [100e-12, -100e-12])
def test_step_declines_match_the_model_and_catch_errors(step):
    print(f"ten cycles after a {step * 1e12:.0f} ps step on a drifting run")
    filter_, stepped, rest = stepped_pair(step)
    measured, expected = loop_meas.step_declines(stepped, rest, 175e-6, filter_, KVCO, F0)
    assert measured.size == REST_LAGS.size - 1
    assert np.sign(measured[0]) == np.sign(step)
    assert np.allclose(measured, expected, rtol=1e-6, atol=1e-17)

    print("a response twice as strong")
    ref, fb = stepped
    rest_lags = rest[1] - rest[0]
    added = (fb - ref) - rest_lags
    doubled = added.copy()
    doubled[1:] = added[0] - 2 * np.cumsum(measured)
    twice = loop_meas.step_declines((ref, ref + rest_lags + doubled), rest, 175e-6, filter_, KVCO, F0)
    assert loop_meas.worst_ratio_error_pct(*twice, 0.1e-12) > 60

    print("a lag that never falls")
    flat = loop_meas.step_declines((ref, ref + rest_lags + added[0]), rest, 175e-6, filter_, KVCO, F0)
    assert loop_meas.worst_ratio_error_pct(*flat, 0.1e-12) == pytest.approx(-100)

    print("a pump at half its current")
    half = loop_meas.step_declines(stepped, rest, 87.5e-6, filter_, KVCO, F0)
    assert loop_meas.worst_ratio_error_pct(*half, 0.1e-12) == pytest.approx(100, rel=0.05)


def test_step_declines_through_the_feedback_latency():
    print("a step seen 0.5 ns late at the feedback edges")
    filter_, stepped, rest = stepped_pair(100e-12, latency=0.5e-9)
    measured, expected = loop_meas.step_declines(stepped, rest, 175e-6, filter_, KVCO, F0, latency=0.5e-9)
    assert np.allclose(measured, expected, rtol=1e-6, atol=1e-17)

    print("the same step judged without the latency, and with twice it")
    early = loop_meas.step_declines(stepped, rest, 175e-6, filter_, KVCO, F0)
    late = loop_meas.step_declines(stepped, rest, 175e-6, filter_, KVCO, F0, latency=1e-9)
    assert loop_meas.worst_ratio_error_pct(*early, 0.1e-12) < -10
    assert loop_meas.worst_ratio_error_pct(*late, 0.1e-12) > 10
    with pytest.raises(MeasureError):
        loop_meas.step_declines(stepped, rest, 175e-6, filter_, KVCO, F0, latency=-0.1e-9)
    with pytest.raises(MeasureError):
        loop_meas.step_declines(stepped, rest, 175e-6, filter_, KVCO, F0, latency=float("nan"))


def latency_runs(latency, step_at=20e-9, stop=70e-9):
    """Oscillator edges of a run and of the same run whose frequency a step lifts and lets fall, with
    feedback edges every 4 ns that report the oscillator's phase latency seconds late."""
    t = np.arange(0, stop, 0.1e-12)
    after = np.maximum(t - step_at, 0.0)
    added = 20e6 * (np.exp(-after / 15e-9) - np.exp(-after / 2e-9))
    edges = [rising_edges(t, frequency) for frequency in (np.full(t.size, 8e9), 8e9 + added)]
    rest, step = edges
    fb = step_at - 0.05e-9 + PERIOD * np.arange(11)
    count = min(rest.size, step.size)
    shift = np.interp(fb - latency, step[:count], rest[:count] - step[:count])
    return rest, step, fb, shift


@pytest.mark.parametrize("latency", [0.3e-9, 0.6e-9])
def test_feedback_latency_recovers_known_delays(latency):
    print(f"feedback edges {latency * 1e9:.1f} ns behind the oscillator's phase")
    rest, step, fb, shift = latency_runs(latency)
    assert shift[-1] > 20e-12
    found, miss = loop_meas.feedback_latency(rest, step, fb, shift, 2e-9)
    assert found == pytest.approx(latency, abs=1e-12)
    assert miss < 0.05e-12


def test_feedback_latency_refuses_swapped_and_garbled_runs():
    rest, step, fb, shift = latency_runs(0.5e-9)
    print("runs swapped")
    with pytest.raises(MeasureError):
        loop_meas.feedback_latency(step, rest, fb, shift, 2e-9)
    print("a latency beyond the longest")
    with pytest.raises(MeasureError):
        loop_meas.feedback_latency(rest, step, fb, shift, 0.4e-9)
    print("feedback shifts off one latency")
    bent = shift.copy()
    bent[5] *= 1.2
    with pytest.raises(MeasureError):
        loop_meas.feedback_latency(rest, step, fb, bent, 2e-9)
    print("runs that differ before the step")
    with pytest.raises(MeasureError):
        loop_meas.feedback_latency(rest + 2e-12, step, fb, shift, 2e-9)
    print("missing, short and garbled records")
    with pytest.raises(MeasureError):
        loop_meas.feedback_latency(rest, step, fb, shift[:-1], 2e-9)
    with pytest.raises(MeasureError):
        loop_meas.feedback_latency(rest, step, fb, np.where(np.arange(fb.size) == 3, np.nan, shift), 2e-9)
    with pytest.raises(MeasureError):
        loop_meas.feedback_latency(rest, step, fb, shift * 1e-3, 2e-9)
    with pytest.raises(MeasureError):
        loop_meas.feedback_latency(rest[:100], step[:100], fb, shift, 2e-9)
    with pytest.raises(MeasureError):
        loop_meas.feedback_latency([], step, fb, shift, 2e-9)


def test_loop_gain_takes_the_step_within_its_spread():
    print("step gain against the tuning curve's slope")
    assert loop_meas.loop_gain(1050e6, 947e6) == 947e6
    assert loop_meas.loop_gain(-900e6, -1000e6) == -1000e6
    for static, step in ((1000e6, 700e6), (700e6, 1000e6), (1000e6, 2000e6), (1000e6, -1000e6),
                         (0.0, 1e9), (1e9, float("nan"))):
        with pytest.raises(MeasureError):
            loop_meas.loop_gain(static, step)


def test_step_declines_rejects_garbled():
    filter_, (ref, fb), rest = stepped_pair(100e-12)
    with pytest.raises(MeasureError):
        loop_meas.step_declines((ref, fb[:-1]), rest, 175e-6, filter_, KVCO, F0)
    with pytest.raises(MeasureError):
        loop_meas.step_declines((ref, fb), (rest[0][:-1], rest[1][:-1]), 175e-6, filter_, KVCO, F0)
    with pytest.raises(MeasureError):
        loop_meas.step_declines((ref, fb), rest, float("nan"), filter_, KVCO, F0)


def test_step_vctrl_matches_charge_and_catches_a_drift():
    print("vctrl that the step added, over a leaking, rippling rest run")
    filter_, (ref, fb), rest = stepped_pair(100e-12)
    added = (fb - ref) - (rest[1] - rest[0])
    t = np.linspace(ref[0] - 3e-9, ref[-1] + 1e-9, 20001)
    base = 0.52 + 1e-3 * (t - t[0]) / 40e-9 + 6e-3 * np.sin(2 * np.pi * 16e9 * t)
    centres = (ref[:-1] + fb[:-1]) / 2
    extra = np.array([loop_meas.charge_vctrl(filter_, centres, 175e-6 * added[:-1], x) for x in t])
    measured, expected = loop_meas.step_vctrl(t, base + extra, base, (ref, fb), rest, 175e-6, filter_,
                                              PERIOD, 0.25e-9)
    assert expected > 2e-3
    assert measured == pytest.approx(expected, rel=0.02)

    print("a slow rise of 60 mV in the stepped run, like a pump that is still settling")
    rising = base + extra + 60e-3 * (t - t[0]) / (t[-1] - t[0])
    measured, expected = loop_meas.step_vctrl(t, rising, base, (ref, fb), rest, 175e-6, filter_, PERIOD, 0.25e-9)
    assert loop_meas.worst_ratio_error_pct([measured], [expected], 1e-4) > 300

    print("runs swapped")
    measured, expected = loop_meas.step_vctrl(t, base, base + extra, (ref, fb), rest, 175e-6, filter_,
                                              PERIOD, 0.25e-9)
    assert loop_meas.worst_ratio_error_pct([measured], [expected], 1e-4) == pytest.approx(-200, rel=0.02)

def test_worst_ratio_error_keeps_sign_in_both_orders():
    print("worst ratio error")
    assert loop_meas.worst_ratio_error_pct([11e-12, 6e-12], [10e-12, 8e-12], 1e-12) == pytest.approx(-25.0)
    assert loop_meas.worst_ratio_error_pct([6e-12, 11e-12], [8e-12, 10e-12], 1e-12) == pytest.approx(-25.0)
    assert loop_meas.worst_ratio_error_pct([20e-12, 8e-12], [10e-12, 8e-12], 1e-12) == pytest.approx(100.0)
    assert loop_meas.worst_ratio_error_pct([-10e-12], [10e-12], 1e-12) == pytest.approx(-200.0)
    with pytest.raises(MeasureError):
        loop_meas.worst_ratio_error_pct([1e-12], [0.1e-12], 1e-12)
    with pytest.raises(MeasureError):
        loop_meas.worst_ratio_error_pct([1e-12, 2e-12], [1e-12], 1e-13)


def test_receiver_delay_median_and_garbled():
    print("receiver delay from the source edges")
    ref = 1e-9 + PERIOD * np.arange(5) + np.array([60e-12, 61e-12, 59e-12, 80e-12, 60e-12])
    assert loop_meas.receiver_delay(ref, 1e-9, PERIOD) == pytest.approx(60e-12, abs=1e-15)
    with pytest.raises(MeasureError):
        loop_meas.receiver_delay(ref - 100e-12, 1e-9, PERIOD)
    with pytest.raises(MeasureError):
        loop_meas.receiver_delay(ref + 1.5e-9, 1e-9, PERIOD)


def test_rest_current_known_values():
    print("current into the filter at rest")
    assert loop_meas.rest_current(28e-12, 2e-12, 1e-3, 0.5e-3, -4e-15, 16e-9) == pytest.approx(33e-15 / 16e-9)
    assert loop_meas.rest_current(28e-12, 2e-12, -1e-3, -0.5e-3, 4e-15, 16e-9) == pytest.approx(-33e-15 / 16e-9)
    with pytest.raises(MeasureError):
        loop_meas.rest_current(28e-12, 2e-12, 1e-3, 0.5e-3, 0.0, 0.0)


# cycle counts with a drifting divider delay

VCO_PERIOD = 125e-12


def divided(counts, delays):
    """Oscillator edges and feedback edges after each count, each delayed by its own divider delay."""
    vco = np.arange(sum(counts) + 40) * VCO_PERIOD + 1e-12
    taken = np.concatenate(([4], 4 + np.cumsum(counts)))
    return vco[taken] + np.asarray(delays), vco


def test_centred_counts_ride_out_a_drifting_delay():
    print("delay drifting by 0.4 of an oscillator period, feedback edges near oscillator edges")
    counts = [32] * 10
    delays = 1.0e-9 + 0.03 * VCO_PERIOD + np.linspace(0, -0.4, 11) * VCO_PERIOD
    fb, vco = divided(counts, delays)
    assert loop_meas.count_error(fb, vco) == 1
    assert loop_meas.centred_counts(fb, vco).tolist() == counts

    print("feedback edges on both sides of an oscillator edge")
    delays = 1.0e-9 + np.array([0.02, -0.02] * 5 + [0.01]) * VCO_PERIOD
    fb, vco = divided(counts, delays)
    assert loop_meas.count_error(fb, vco) == 1
    assert loop_meas.centred_counts(fb, vco).tolist() == counts


@pytest.mark.parametrize("counts", [[32, 33] + [32] * 8, [32] * 8 + [31, 32], [31, 33] * 5])
def test_centred_counts_keep_a_wrong_ratio(counts):
    print(f"divider counting {counts}")
    fb, vco = divided(counts, np.full(len(counts) + 1, 1.0e-9 + 0.5 * VCO_PERIOD))
    assert loop_meas.centred_counts(fb, vco).tolist() == counts
    assert loop_meas.centred_count_error(fb, vco) == 1
    assert loop_meas.centred_count_error(fb, vco, ratio=30) == max(counts) - 30
    fb, vco = divided(counts, 1.0e-9 + np.linspace(0.1, 0.4, len(counts) + 1) * VCO_PERIOD)
    assert loop_meas.centred_counts(fb, vco).tolist() == counts


def test_centred_counts_reject_garbled():
    fb, vco = divided([32] * 4, np.full(5, 1e-9))
    with pytest.raises(MeasureError):
        loop_meas.centred_counts(fb, vco[:100])
    with pytest.raises(MeasureError):
        loop_meas.centred_counts(fb[:1], vco)
    with pytest.raises(MeasureError):
        loop_meas.centred_counts(fb[::-1], vco)


# behavioural divider edges

def test_phase_edges_known_offsets():
    print("divider edges from a lagging and a leading phase")
    t = np.arange(0, 20e-9, 37e-12)
    late = loop_meas.phase_edges(t, np.full(t.size, -0.05), 250e6, 0.0)
    assert late == pytest.approx((np.arange(5) + 0.05) * PERIOD, abs=1e-15)
    early = loop_meas.phase_edges(t, np.full(t.size, 0.025), 250e6, 0.0)
    assert early == pytest.approx((np.arange(1, 6) - 0.025) * PERIOD, abs=1e-15)
    shifted = loop_meas.phase_edges(t, np.full(t.size, -0.05), 250e6, 0.25)
    assert shifted[0] == pytest.approx(0.8 * PERIOD, abs=1e-15)


def test_phase_edges_rejects_garbled():
    t = np.arange(0, 20e-9, 50e-12)
    with pytest.raises(MeasureError):
        loop_meas.phase_edges(t, np.zeros(t.size - 1), 250e6, 0.0)
    with pytest.raises(MeasureError):
        loop_meas.phase_edges(t, np.full(t.size, np.nan), 250e6, 0.0)
    with pytest.raises(MeasureError):
        loop_meas.phase_edges(t[::-1], np.zeros(t.size), 250e6, 0.0)
    with pytest.raises(MeasureError):
        loop_meas.phase_edges(t, -2 * 250e6 * t, 250e6, 0.0)
    with pytest.raises(MeasureError):
        loop_meas.phase_edges(np.array([0.0, 9e-9]), np.zeros(2), 250e6, 0.0)


def test_largest_offset_keeps_sign_in_both_orders():
    print("largest edge offset, late and early")
    edges = np.arange(10) * PERIOD
    others = edges.copy()
    others[3] += 4e-12
    others[7] -= 9e-12
    assert loop_meas.largest_offset(edges, others) == pytest.approx(-9e-12, abs=1e-18)
    others[3], others[7] = edges[3] + 9e-12, edges[7] - 4e-12
    assert loop_meas.largest_offset(edges, others) == pytest.approx(9e-12, abs=1e-18)
    with pytest.raises(MeasureError):
        loop_meas.largest_offset(edges, [])


# pump-off search

def test_next_preset_uses_the_secant_when_it_is_sane():
    print("preset steps by Kvco, then by the secant")
    assert loop_meas.next_preset([(0.6, 7.997e9)], 8e9, 1e9) == pytest.approx(0.603)
    history = [(0.6, 7.997e9), (0.603, 7.9997e9)]
    assert loop_meas.next_preset(history, 8e9, 1e9) == pytest.approx(0.603 + 0.3e6 / 0.9e9)
    falling = [(0.6, 7.997e9), (0.603, 7.9967e9)]
    assert loop_meas.next_preset(falling, 8e9, 1e9) == pytest.approx(0.603 + 3.3e6 / 1e9)
    steep = [(0.6, 7.997e9), (0.603, 8.0045e9)]
    assert loop_meas.next_preset(steep, 8e9, 1e9) == pytest.approx(0.603 - 4.5e6 / 1e9)
    with pytest.raises(MeasureError):
        loop_meas.next_preset([], 8e9, 1e9)
    with pytest.raises(MeasureError):
        loop_meas.next_preset([(0.6, 7.997e9)], 8e9, 0.0)


# band search

def test_bands_to_confirm_walks_to_the_nearest():
    print("band search from the two middle bands")
    freqs = {band: 7.7e9 + band * 0.1e9 for band in range(8)}
    assert loop_meas.bands_to_confirm({3: freqs[3], 4: freqs[4]}, 8.02e9, 8) == [2]
    assert loop_meas.bands_to_confirm({3: freqs[3], 4: freqs[4]}, 8.08e9, 8) == [5]
    assert loop_meas.bands_to_confirm({2: freqs[2], 3: freqs[3], 4: freqs[4]}, 8.02e9, 8) == []
    assert loop_meas.bands_to_confirm({6: freqs[6], 7: freqs[7]}, 8.5e9, 8) == []
    assert loop_meas.bands_to_confirm({0: freqs[0], 1: freqs[1]}, 7.5e9, 8) == []
    assert loop_meas.bands_to_confirm({4: freqs[4]}, 8.1e9, 8) == [3, 5]


def test_bands_to_confirm_rejects_garbled():
    with pytest.raises(MeasureError):
        loop_meas.bands_to_confirm({}, 8e9, 8)
    with pytest.raises(MeasureError):
        loop_meas.bands_to_confirm({3: 8.0e9, 4: 7.9e9}, 8e9, 8)
    with pytest.raises(MeasureError):
        loop_meas.bands_to_confirm({8: 8.0e9}, 8e9, 8)
    with pytest.raises(MeasureError):
        loop_meas.bands_to_confirm({3: float("nan")}, 8e9, 8)


# oscillator answer to a control step

def doublet_numeric(t, fraction, tau):
    """Filter response seen through fraction + (1 - fraction)/(1 + s tau), by Euler steps."""
    step = 1e-12
    times = np.arange(0, t[-1] + step, step)
    raw = numeric_response(times)
    slow, seen = 0.0, []
    for value in raw:
        seen.append(fraction * value + (1 - fraction) * slow)
        slow += (value - slow) / tau * step
    return np.interp(t, times, seen)


@pytest.mark.parametrize("doublet", [(0.85, 5e-9), (0.6, 2e-9), (0.9, R * C1 * C2 / (C1 + C2))])
def test_filter_integral_through_a_doublet_matches_euler(doublet):
    print(f"filter response through a doublet of {doublet[0]:.2f} and {doublet[1] * 1e9:.2f} ns")
    filter_ = loop_meas.Filter(R, C1, C2)
    grid = np.linspace(0, 12e-9, 12001)
    seen = doublet_numeric(grid, *doublet)
    inside = (grid >= 3e-9) & (grid <= 7e-9)
    expected = np.trapezoid(seen[inside], grid[inside])
    assert filter_.integral(3e-9, 7e-9, doublet) == pytest.approx(expected, rel=2e-3)
    assert filter_.integral(3e-9, 7e-9, (1.0, doublet[1])) == pytest.approx(filter_.integral(3e-9, 7e-9), rel=1e-9)

    # the doublet takes away from the early part and gives it back later
    assert filter_.integral(0, 4e-9, doublet) < filter_.integral(0, 4e-9)
    long = filter_.integral(0, 1e-6, doublet) - filter_.integral(0, 1e-6)
    assert abs(long) < 1e-3 * filter_.integral(0, 1e-6)


def test_charge_declines_shrink_with_the_doublet():
    filter_ = loop_meas.Filter(R, C1, C2)
    fb = np.arange(4) * PERIOD + 10e-9
    plain = loop_meas.charge_declines(filter_, fb, [fb[0] - 50e-12], [17.5e-15], KVCO, F0)
    seen = loop_meas.charge_declines(filter_, fb, [fb[0] - 50e-12], [17.5e-15], KVCO, F0, (0.85, 5e-9))
    print(f"declines {plain * 1e12} ps plain, {seen * 1e12} ps through the doublet")
    assert seen[0] < 0.95 * plain[0]
    assert seen[0] > 0.8 * plain[0]
    with pytest.raises(MeasureError):
        loop_meas.charge_declines(filter_, fb, [fb[0]], [17.5e-15], KVCO, F0, (0.85, -5e-9))


def step_edges(fraction, tau, step_v=0.03, gain=800e6, step_at=2e-9, stop=24e-9, drift=-0.3e15):
    """Rising edges of an oscillator at 8 GHz that drifts, with and without a control step."""
    t = np.arange(0, stop, 0.1e-12)
    after = np.maximum(t - step_at, 0.0)
    added = np.where(t >= step_at, step_v * gain * (1 - (1 - fraction) * np.exp(-after / tau)), 0.0)
    rest = 8e9 + drift * t
    edges = []
    for frequency in (rest, rest + added):
        phase = np.concatenate(([0.0], np.cumsum((frequency[1:] + frequency[:-1]) / 2) * 0.1e-12))
        whole = np.floor(phase)
        index = np.nonzero(np.diff(whole) > 0)[0]
        edges.append(t[index] + (whole[index + 1] - phase[index]) / (phase[index + 1] - phase[index]) * 0.1e-12)
    return edges


@pytest.mark.parametrize("fraction, tau", [(0.85, 5e-9), (0.7, 2.5e-9), (1.05, 3e-9)])
def test_doublet_fit_recovers_a_known_answer(fraction, tau):
    print(f"step answer of {fraction:.2f} at once, {tau * 1e9:.1f} ns to the full gain, on a drifting run")
    rest, stepped = step_edges(fraction, tau)
    times, added = loop_meas.step_frequency(rest, stepped, 2e-9)
    found = loop_meas.fit_doublet(times, added, 0.03)
    print(found)
    assert found["fraction"] == pytest.approx(fraction, abs=0.01)
    assert found["tau"] == pytest.approx(tau, rel=0.05)
    assert found["gain"] == pytest.approx(800e6, rel=0.005)


def test_doublet_fit_tells_a_factor_of_two():
    rest, stepped = step_edges(0.85, 5e-9)
    found = loop_meas.fit_doublet(*loop_meas.step_frequency(rest, stepped, 2e-9), 0.03)
    rest, stepped = step_edges(0.85, 2.5e-9)
    faster = loop_meas.fit_doublet(*loop_meas.step_frequency(rest, stepped, 2e-9), 0.03)
    assert found["tau"] / faster["tau"] == pytest.approx(2, rel=0.05)
    rest, stepped = step_edges(0.7, 5e-9, gain=1600e6)
    doubled = loop_meas.fit_doublet(*loop_meas.step_frequency(rest, stepped, 2e-9), 0.03)
    assert doubled["gain"] / found["gain"] == pytest.approx(2, rel=0.01)
    assert doubled["fraction"] == pytest.approx(0.7, abs=0.01)

    print("a falling step and a falling gain give the same answer")
    rest, stepped = step_edges(0.85, 5e-9, step_v=-0.03)
    falling = loop_meas.fit_doublet(*loop_meas.step_frequency(rest, stepped, 2e-9), -0.03)
    assert falling["gain"] == pytest.approx(found["gain"], rel=0.005)
    assert falling["fraction"] == pytest.approx(0.85, abs=0.01)


def test_doublet_fit_refuses_garbled_records():
    rest, stepped = step_edges(0.85, 5e-9)
    times, added = loop_meas.step_frequency(rest, stepped, 2e-9)

    print("the runs swapped: the stepped one is taken as the rest run")
    swapped = loop_meas.fit_doublet(*loop_meas.step_frequency(stepped, rest, 2e-9), 0.03)
    assert swapped["gain"] < 0

    print("runs that part before the step")
    with pytest.raises(MeasureError):
        loop_meas.step_frequency(rest, stepped, 6e-9)
    print("a noisy record")
    noisy = added + np.where(np.arange(added.size) % 2, 3e6, -3e6)
    with pytest.raises(MeasureError):
        loop_meas.fit_doublet(times, noisy, 0.03)
    print("no answer, a zero step, too few points and a missing value")
    with pytest.raises(MeasureError):
        loop_meas.fit_doublet(times, np.zeros(times.size), 0.03)
    with pytest.raises(MeasureError):
        loop_meas.fit_doublet(times, added, 0.0)
    with pytest.raises(MeasureError):
        loop_meas.fit_doublet(times[:5], added[:5], 0.03)
    bad = added.copy()
    bad[10] = np.nan
    with pytest.raises(MeasureError):
        loop_meas.fit_doublet(times, bad, 0.03)
    print("a step with no relaxation in the record has no doublet")
    assert loop_meas.fit_doublet(times, np.full(times.size, 24e6), 0.03)["fraction"] == pytest.approx(1, abs=1e-3)
    with pytest.raises(MeasureError):
        loop_meas.step_frequency(rest[:10], stepped, 2e-9)
