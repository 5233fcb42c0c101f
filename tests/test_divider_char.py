from pathlib import Path

import numpy as np
import pytest

from healq.divider_char import (
    SPACINGS,
    cycles_per_period,
    division_ratio,
    edge_rate,
    edge_spacings_deg,
    has_mismatch,
    header_vdd,
    last_edge_before,
    mean_current_a,
    mean_slope,
    measure_divider,
    quad_error_deg,
    Rest,
    rest_guess,
    run_until_still,
    slowest_edge_rate,
    trace_latency,
    worst_signed,
)
from healq.measure import MeasureError


# latency through a chain

def test_trace_latency_of_a_divide_by_four():
    period = 125e-12
    clock = np.arange(64) * period
    divided = clock[::4] + 30e-12
    output = divided + 200e-12
    delay = trace_latency([clock, divided, output], output[5])
    assert delay == pytest.approx(230e-12)


def test_trace_latency_longer_than_half_an_input_period():
    period = 125e-12
    clock = np.arange(64) * period
    output = clock[::2] + 100e-12
    assert trace_latency([clock, output], output[3]) == pytest.approx(100e-12)


def test_trace_latency_needs_two_stages():
    with pytest.raises(MeasureError):
        trace_latency([np.arange(4.0)], 2.0)


def test_last_edge_before_the_first_edge_fails():
    with pytest.raises(MeasureError):
        last_edge_before([1.0, 2.0], 0.5)


# division ratio

def test_ratio_of_thirty_two():
    clock = np.arange(200) * 125e-12
    output = clock[5::32] + 10e-12
    assert division_ratio(clock, output) == 32.0


def test_ratio_with_an_uneven_period_fails():
    clock = np.arange(200) * 1.0
    output = np.array([3.5, 35.5, 68.5])
    assert list(cycles_per_period(clock, output)) == [32, 33]
    with pytest.raises(MeasureError):
        division_ratio(clock, output)


def test_ratio_fails_when_the_input_stops_early():
    clock = np.arange(40) * 1.0
    with pytest.raises(MeasureError):
        division_ratio(clock, np.array([3.5, 35.5, 67.5]))


def test_ratio_fails_on_one_output_edge():
    with pytest.raises(MeasureError):
        division_ratio(np.arange(40.0), np.array([3.5]))


# worst lane

def test_worst_signed_keeps_a_negative_sign_in_both_orders():
    assert worst_signed([0.5, -1.5, 1.0]) == -1.5
    assert worst_signed([1.0, -1.5, 0.5]) == -1.5


def test_worst_signed_keeps_a_positive_sign_in_both_orders():
    assert worst_signed([-0.5, 2.0, -1.9]) == 2.0
    assert worst_signed([-1.9, 2.0, -0.5]) == 2.0


def test_worst_signed_rejects_empty_and_nan():
    with pytest.raises(MeasureError):
        worst_signed([])
    with pytest.raises(MeasureError):
        worst_signed([0.1, float("nan")])


# supply current

def test_mean_current_of_a_square_wave():
    t = np.linspace(0, 4e-9, 4001)
    i = np.where((t * 1e9) % 1 < 0.25, 4e-3, 0.0)
    assert mean_current_a(t, i, 0.0, 4e-9) == pytest.approx(1e-3, rel=0.01)


def test_mean_current_rejects_a_window_outside_the_run():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        mean_current_a(t, np.ones(11), 0.5e-9, 2e-9)


def test_mean_current_rejects_garbled_samples():
    t = np.linspace(0, 1e-9, 11)
    i = np.ones(11)
    i[3] = np.nan
    with pytest.raises(MeasureError):
        mean_current_a(t, i, 0.0, 1e-9)
    with pytest.raises(MeasureError):
        mean_current_a(t, np.ones(10), 0.0, 1e-9)


# header supply

def test_header_vdd_reads_the_slow_supply(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* slow\n.temp 125\n.param vdd=1.14\n")
    assert header_vdd(header) == pytest.approx(1.14)


def test_header_without_vdd_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* slow\n.temp 125\n.param vdda=1.14\n")
    with pytest.raises(MeasureError):
        header_vdd(header)


# edge spacings

PERIOD = 250e-12


def square(t, delay, duty=0.5, rise=0.08):
    """Differential clock of PERIOD that crosses zero rising at delay and falling duty later."""
    phase = ((t - delay) / PERIOD + rise) % 1.0 - rise
    return np.interp(phase, [-rise, rise, duty - rise, duty + rise, 1.0 - rise],
                     [-1.0, 1.0, 1.0, -1.0, -1.0])


def clocks(q_delay_deg=90.0, i_duty=0.5, q_duty=0.5):
    t = np.arange(0, 12 * PERIOD, 0.5e-12)
    i = square(t, 0.0, i_duty)
    q = square(t, q_delay_deg / 360 * PERIOD, q_duty)
    return t, i, q


def test_spacings_of_exact_quadrature_are_zero():
    t, i, q = clocks()
    spacings = edge_spacings_deg(t, i, -i, q, -q, start=PERIOD)
    for name in SPACINGS:
        assert spacings[name] == pytest.approx(0.0, abs=0.02)


def test_late_q_opens_the_rising_and_falling_spacings_after_i():
    t, i, q = clocks(q_delay_deg=93.0)
    spacings = edge_spacings_deg(t, i, -i, q, -q, start=PERIOD)
    assert spacings["i_rise_q_rise"] == pytest.approx(3.0, abs=0.05)
    assert spacings["q_rise_i_fall"] == pytest.approx(-3.0, abs=0.05)
    assert spacings["i_fall_q_fall"] == pytest.approx(3.0, abs=0.05)
    assert spacings["q_fall_i_rise"] == pytest.approx(-3.0, abs=0.05)


def test_duty_error_shows_only_in_the_spacings_around_the_fall():
    # I high for 52 % of the period moves I fall by 7.2 degrees
    t, i, q = clocks(i_duty=0.52)
    spacings = edge_spacings_deg(t, i, -i, q, -q, start=PERIOD)
    assert spacings["i_rise_q_rise"] == pytest.approx(0.0, abs=0.05)
    assert spacings["q_rise_i_fall"] == pytest.approx(7.2, abs=0.05)
    assert spacings["i_fall_q_fall"] == pytest.approx(-7.2, abs=0.05)
    assert spacings["q_fall_i_rise"] == pytest.approx(0.0, abs=0.05)


def test_swapped_legs_are_not_quadrature():
    t, i, q = clocks()
    with pytest.raises(MeasureError):
        # Q inverted leads I, so the edges come out of order
        edge_spacings_deg(t, i, -i, -q, q, start=PERIOD)


def test_spacings_ignore_edges_before_the_start():
    t, i, q = clocks(q_delay_deg=92.0)
    q = np.where(t < 2 * PERIOD, square(t, 0.4 * PERIOD), q)
    spacings = edge_spacings_deg(t, i, -i, q, -q, start=3 * PERIOD)
    assert spacings["i_rise_q_rise"] == pytest.approx(2.0, abs=0.05)


def test_spacings_reject_garbled_input():
    t, i, q = clocks()
    with pytest.raises(MeasureError):
        edge_spacings_deg(t, i, -i, q[:-1], -q[:-1])
    broken = q.copy()
    broken[100] = np.nan
    with pytest.raises(MeasureError):
        edge_spacings_deg(t, i, -i, broken, -q)
    with pytest.raises(MeasureError):
        edge_spacings_deg(t, i, -i, np.ones_like(q), -np.ones_like(q))
    with pytest.raises(MeasureError):
        edge_spacings_deg(t, i, -i, q, -q, start=t[-1] - PERIOD)


def test_missing_q_edge_fails():
    t, i, q = clocks()
    q = np.where((t > 4 * PERIOD) & (t < 5 * PERIOD), q.min(), q)
    with pytest.raises(MeasureError):
        edge_spacings_deg(t, i, -i, q, -q)


def test_quad_error_is_the_worst_spacing_of_any_lane_in_both_orders():
    quiet = dict.fromkeys(SPACINGS, 0.2)
    late = {"i_rise_q_rise": 1.0, "q_rise_i_fall": -2.5, "i_fall_q_fall": 1.2, "q_fall_i_rise": 0.3}
    early = {"i_rise_q_rise": 2.0, "q_rise_i_fall": -1.0, "i_fall_q_fall": -0.5, "q_fall_i_rise": -0.5}
    assert quad_error_deg([quiet, late, early]) == -2.5
    assert quad_error_deg([early, late, quiet]) == -2.5
    assert quad_error_deg([early, quiet]) == 2.0
    assert quad_error_deg([quiet, early]) == 2.0


def test_quad_error_rejects_a_lane_without_its_four_spacings():
    with pytest.raises(MeasureError):
        quad_error_deg([{"i_rise_q_rise": 1.0}])
    with pytest.raises(MeasureError):
        quad_error_deg([])


# edge rate

def test_edge_rate_of_a_sine():
    t = np.arange(0, 2e-9, 0.5e-12)
    plus = 0.2 * np.sin(2 * np.pi * 4e9 * t)
    rate = edge_rate(t, plus, -plus)
    assert rate == pytest.approx(2 * np.pi * 4e9 * 0.4, rel=0.01)


def test_edge_rate_takes_the_slower_edge_in_both_orders():
    t = np.arange(0, 4e-9, 0.5e-12)
    phase = (t * 1e9) % 1
    # rises over 0.2 ns, falls over 0.1 ns
    slow_rise = np.interp(phase, [0, 0.2, 0.5, 0.6, 1.0], [-1, 1, 1, -1, -1])
    assert edge_rate(t, slow_rise, np.zeros_like(t), 0.3e-9) == pytest.approx(10e9, rel=0.01)
    slow_fall = np.interp(phase, [0, 0.1, 0.5, 0.7, 1.0], [-1, 1, 1, -1, -1])
    assert edge_rate(t, slow_fall, np.zeros_like(t), 0.3e-9) == pytest.approx(10e9, rel=0.01)


def test_edge_rate_needs_edges():
    t = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(MeasureError):
        edge_rate(t, np.ones_like(t), np.zeros_like(t))
    with pytest.raises(MeasureError):
        edge_rate(t, np.ones(10), np.zeros(10))


def sine_pairs(amplitudes, frequency=4e9):
    t = np.arange(0, 2e-9, 0.5e-12)
    nodes = {}
    for number, amplitude in enumerate(amplitudes):
        wave = amplitude * np.sin(2 * np.pi * frequency * t + number)
        nodes[f"p{number}"], nodes[f"n{number}"] = 0.6 + wave, 0.6 - wave
    return t, nodes


def test_slowest_edge_rate_takes_the_smaller_swing_in_both_orders():
    expected = 2 * np.pi * 4e9 * 0.2 * np.sinc(2 * 4e9 * 5e-12)
    for amplitudes in ((0.1, 0.2), (0.2, 0.1)):
        t, nodes = sine_pairs(amplitudes)
        rate = slowest_edge_rate(t, nodes, (("p0", "n0"), ("p1", "n1")))
        assert rate == pytest.approx(expected, rel=1e-3)


def test_slowest_edge_rate_halves_with_the_swing():
    t, nodes = sine_pairs((0.2,))
    full = slowest_edge_rate(t, nodes, (("p0", "n0"),))
    t, nodes = sine_pairs((0.1,))
    assert slowest_edge_rate(t, nodes, (("p0", "n0"),)) == pytest.approx(full / 2, rel=1e-3)


def test_slowest_edge_rate_skips_edges_before_the_start():
    t, nodes = sine_pairs((0.2,))
    full = slowest_edge_rate(t, nodes, (("p0", "n0"),))
    early = t < 1e-9
    for name in ("p0", "n0"):
        nodes[name][early] = 0.6 + (nodes[name][early] - 0.6) / 2
    assert slowest_edge_rate(t, nodes, (("p0", "n0"),)) < 0.9 * full
    assert slowest_edge_rate(t, nodes, (("p0", "n0"),), 1e-9) == pytest.approx(full, rel=1e-3)


def test_slowest_edge_rate_rejects_garbled_input():
    t, nodes = sine_pairs((0.2,))
    with pytest.raises(MeasureError):
        slowest_edge_rate(t, nodes, ())
    with pytest.raises(MeasureError, match="n1"):
        slowest_edge_rate(t, nodes, (("p0", "n1"),))
    nodes["p0"][100] = np.nan
    with pytest.raises(MeasureError):
        slowest_edge_rate(t, nodes, (("p0", "n0"),))


# amplitude loop rest check

def saturating_loop(rest, gain=30e6, ceiling=3.5e6):
    """Slope of a control node that falls through zero at rest and saturates either side."""
    calls = []

    def measure(x):
        calls.append(x)
        return ceiling * np.tanh(gain * (rest - x) / ceiling)
    return measure, calls


def test_rest_guess_follows_the_corner_supply():
    assert rest_guess(1.2) == pytest.approx((0.487, -0.012e6))
    assert rest_guess(1.14) == pytest.approx((0.584, -0.009e6))
    assert rest_guess(1.26) == pytest.approx((0.429, -0.017e6))
    assert rest_guess(1.17)[0] == pytest.approx(0.5355)
    assert rest_guess(1.5) == pytest.approx((0.429, -0.017e6))
    with pytest.raises(MeasureError):
        rest_guess(3.3)


def checked_loop(rest, gain):
    """run(x) of a divider run whose control node has the slope of saturating_loop."""
    measure, calls = saturating_loop(rest, gain)

    def run(x):
        return {"control_v": x}, measure(x)
    return run, calls


def test_run_until_still_takes_a_run_that_holds_still():
    run, calls = checked_loop(0.53, 31e6)
    result = run_until_still(run, Rest(0.531, [(0.55, -0.62e6)]), 0.15, 0.95, -31e6, 2, 0.2e6, report=print)
    assert result["control_v"] == 0.531
    assert calls == [0.531]


def test_run_until_still_moves_along_the_secant_after_a_failed_check():
    # The assumed derivative is half the true one, so the handed-off point stops halfway.
    run, calls = checked_loop(0.50, 31e6)
    first = 0.55 - 1.55e6 / 62e6
    result = run_until_still(run, Rest(first, [(0.55, -1.55e6)]), 0.15, 0.95, -15.5e6, 2, 0.2e6, report=print)
    assert len(calls) == 2
    assert result["control_v"] == pytest.approx(0.50, abs=0.2e6 / 31e6)


def test_run_until_still_fails_when_the_node_keeps_moving():
    run, calls = checked_loop(0.40, 31e6)
    with pytest.raises(MeasureError, match="still moves"):
        run_until_still(run, Rest(0.55, [(0.60, -3.4e6)]), 0.15, 0.95, -31e6, 1, 0.2e6, report=print)
    assert calls == [0.55]


def test_run_until_still_leaves_a_rest_at_the_range_end_unchecked():
    run, calls = checked_loop(0.05, 31e6)
    result = run_until_still(run, Rest(0.15, [(0.15, -3e6)], at_end=True), 0.15, 0.95, -31e6, 2, 0.2e6,
                             report=print)
    assert result["control_v"] == 0.15
    assert len(calls) == 1


def test_run_until_still_rejects_garbled_input():
    with pytest.raises(MeasureError):
        run_until_still(lambda x: ({}, float("nan")), Rest(0.5, []), 0.15, 0.95, -31e6, 2, 0.2e6, report=print)
    with pytest.raises(MeasureError):
        run_until_still(lambda x: ({}, 0.0), Rest(0.5, []), 0.15, 0.95, -31e6, 0, 0.2e6, report=print)


def test_mean_slope_uses_its_window():
    t = np.linspace(0, 3e-9, 301)
    v = np.where(t < 1.5e-9, 0.0, (t - 1.5e-9) * 2e6)
    assert mean_slope(t, v, 1.5e-9, 3e-9) == pytest.approx(2e6, rel=1e-6)
    assert mean_slope(t, v, 0.0, 1.4e-9) == pytest.approx(0.0, abs=1e-3)
    with pytest.raises(MeasureError):
        mean_slope(t, v, 2e-9, 4e-9)


# corner header

def test_mismatch_header_is_told_from_a_plain_one():
    plain = ".lib /pdk/cornerMOSlv.lib mos_ss\n.lib /pdk/cornerRES.lib res_wcs\n.temp 125\n.param vdd=1.14\n"
    sample = ".lib /pdk/cornerMOSlv.lib mos_ss_mismatch\n.lib /pdk/cornerRES.lib res_wcs_mismatch\n.option seed=3\n"
    assert has_mismatch(plain) is False
    assert has_mismatch(sample) is True


def test_header_without_libraries_fails():
    with pytest.raises(MeasureError):
        has_mismatch(".temp 25\n.param vdd=1.2\n")
    with pytest.raises(MeasureError):
        has_mismatch(".lib /pdk/cornerMOSlv.lib\n")


# whole divider run

def divider_wave(q_late_deg=0.0, lane_q_late_deg=0.0, fb_ratio=32):
    """Waveforms of an ideal divider run: 8 GHz tank, 4 GHz bus and lanes, feedback chain."""
    t = np.arange(0, 17.5e-9, 1e-12)
    vdd = 1.2
    period = 250e-12

    def clock(delay_deg, divide=1):
        return square(t, delay_deg / 360 * period) if divide == 1 else np.interp(
            ((t - 0.1e-9) / (divide * period)) % 1.0, [0, 0.02, 0.5, 0.52, 1.0], [-1, 1, 1, -1, -1])

    tank = 0.4 * np.sin(2 * np.pi * 8e9 * t)
    wave = {"time": t, "v(outp)": vdd + tank, "v(outn)": vdd - tank, "v(ckp)": vdd + tank / 2, "v(ckn)": vdd - tank / 2}
    i_bus, q_bus = clock(0.0) * 0.2, clock(90.0 + q_late_deg) * 0.2
    wave.update({"v(ipl)": vdd + i_bus, "v(inl)": vdd - i_bus, "v(qpl)": vdd + q_bus, "v(qnl)": vdd - q_bus})
    for plus, minus, swing in (("ip", "in", 0.3), ("qp", "qn", 0.3), ("id_p", "id_n", 0.25), ("qd_p", "qd_n", 0.25)):
        bus = (i_bus if plus[0] == "i" else q_bus) * swing / 0.2
        wave.update({f"v({plus})": vdd + bus, f"v({minus})": vdd - bus})
    for lane in range(4):
        extra = lane_q_late_deg if lane == 2 else 0.0
        q_lane = clock(90.0 + q_late_deg + extra) * 0.2
        wave.update({f"v(l{lane}ip)": vdd + i_bus, f"v(l{lane}in)": vdd - i_bus,
                     f"v(l{lane}qp)": vdd + q_lane, f"v(l{lane}qn)": vdd - q_lane})
    d2 = clock(0.0, 2) * 0.2
    wave.update({"v(xfb.d2p)": vdd + d2, "v(xfb.d2n)": vdd - d2})
    wave["v(xfb.c2c)"] = vdd / 2 + clock(0.0, 2) * vdd / 2
    wave["v(xfb.t2)"] = vdd / 2 + clock(0.0, 4) * vdd / 2
    wave["v(fb)"] = vdd / 2 + clock(0.0, fb_ratio // 2) * vdd / 2
    wave["v(xamp.vc)"] = np.full_like(t, 0.55)
    for name in ("vosc", "vbuf", "vquad", "viqd", "vlane", "vdiv", "vrx"):
        wave[f"i({name})"] = np.full_like(t, -2e-3)
    return wave


def test_divider_figures_of_an_ideal_run():
    result = measure_divider(divider_wave(q_late_deg=1.5, lane_q_late_deg=-4.0), 1.2, True)
    assert result["quad_error_deg"] == pytest.approx(-2.5, abs=0.05)
    assert result["lanes"][0]["i_rise_q_rise"] == pytest.approx(1.5, abs=0.05)
    assert result["fb_ratio"] == 32.0
    assert result["frequency_hz"] == pytest.approx(8e9, rel=1e-3)
    assert result["tank_amplitude_v"] == pytest.approx(0.8, rel=1e-3)
    assert result["currents_a"]["viqd"] == pytest.approx(2e-3)


def test_divider_figures_give_each_stage_edge_rate():
    # clock edges of 40 ps, so 20 V/ns for each 0.2 V of single-ended swing
    result = measure_divider(divider_wave(), 1.2, False)
    rates = result["edge_rates_v_per_s"]
    assert rates["tank"] == pytest.approx(2 * np.pi * 8e9 * 0.8 * np.sinc(2 * 8e9 * 5e-12), rel=1e-3)
    assert rates["buffer"] == pytest.approx(2 * np.pi * 8e9 * 0.4 * np.sinc(2 * 8e9 * 5e-12), rel=1e-3)
    assert rates["latch"] == pytest.approx(30e9, rel=0.01)
    assert rates["driver"] == pytest.approx(25e9, rel=0.01)
    assert rates["lane"] == pytest.approx(20e9, rel=0.01)
    assert result["bus_edge_rate_v_per_s"] == pytest.approx(20e9, rel=0.01)


def test_divider_figures_take_the_slowest_lane_edge():
    wave = divider_wave()
    half = (wave["v(l3qp)"] - wave["v(l3qn)"]) / 4
    wave["v(l3qp)"], wave["v(l3qn)"] = 1.2 + half, 1.2 - half
    rates = measure_divider(wave, 1.2, False)["edge_rates_v_per_s"]
    assert rates["lane"] == pytest.approx(10e9, rel=0.01)
    assert rates["driver"] == pytest.approx(25e9, rel=0.01)


def test_divider_figures_see_a_wrong_count():
    assert measure_divider(divider_wave(fb_ratio=16), 1.2, True)["fb_ratio"] == 16.0


def test_divider_figures_count_two_periods_or_fail():
    wave = divider_wave()
    assert measure_divider(wave, 1.2, True)["fb_counts"] == [32, 32]
    short = {name: values[wave["time"] < 15.5e-9] for name, values in wave.items()}
    with pytest.raises(MeasureError, match="two whole periods"):
        measure_divider(short, 1.2, True)


def test_divider_figures_fail_without_feedback_edges():
    wave = divider_wave()
    wave["v(fb)"] = np.zeros_like(wave["time"])
    with pytest.raises(MeasureError):
        measure_divider(wave, 1.2, True)
    assert measure_divider(wave, 1.2, False)["quad_error_deg"] == pytest.approx(0.0, abs=0.05)


def test_divider_figures_of_a_sample_stop_at_the_quadrature_window():
    wave = divider_wave()
    wave = {name: values[wave["time"] <= 5e-9] for name, values in wave.items()}
    late = wave["time"] > 4.6e-9
    assert measure_divider(wave, 1.2, False)["quad_error_deg"] == pytest.approx(0.0, abs=0.05)
    wave["v(l1qp)"] = np.where(late, 1.2, wave["v(l1qp)"])
    wave["v(l1qn)"] = np.where(late, 1.2, wave["v(l1qn)"])
    wave["i(vosc)"] = np.where(late, -1.0, wave["i(vosc)"])
    result = measure_divider(wave, 1.2, False)
    assert result["quad_error_deg"] == pytest.approx(0.0, abs=0.05)
    assert result["currents_a"]["vosc"] == pytest.approx(2e-3)


def test_divider_figures_give_the_control_node_slope_over_its_window():
    wave = divider_wave()
    t = wave["time"]
    # a step before 3 ns and a -0.3 V/us ramp from 3 ns on
    wave["v(xamp.vc)"] = np.where(t < 3e-9, 0.56, 0.55 - 0.3e6 * (t - 3e-9))
    result = measure_divider(wave, 1.2, True)
    assert result["rest_slope_v_per_s"] == pytest.approx(-0.3e6, rel=1e-3)
    assert result["amp_drift_v"] == pytest.approx(-0.01 - 0.3e6 * (t[-1] - 3e-9), rel=1e-3)


def test_divider_figures_need_the_control_node_to_5_ns():
    wave = divider_wave()
    short = {name: values[wave["time"] <= 4.5e-9] for name, values in wave.items()}
    with pytest.raises(MeasureError):
        measure_divider(short, 1.2, False)
    del wave["v(xamp.vc)"]
    with pytest.raises(MeasureError):
        measure_divider(wave, 1.2, False)


def element_lines(text):
    lines = []
    for line in text.splitlines():
        line = line.split(";")[0].strip()
        if line and not line.startswith("*"):
            lines.append(line)
    return lines


def test_feedback_front_matches_the_divider_front():
    root = Path(__file__).resolve().parents[1]
    whole = element_lines((root / "circuits" / "fb_divider.spice").read_text())
    front = element_lines((root / "benches" / "divider_fb_front.spice").read_text())
    body = front[front.index(next(line for line in front if line.startswith(".subckt fb_front"))) + 1:front.index(".ends")]
    start = next(k for k, line in enumerate(whole) if line.startswith("XD2 "))
    print(f"fb_front keeps {len(body)} of fb_divider's lines")
    assert body == whole[start:start + len(body)]
    assert body[-1].startswith("XC ")
