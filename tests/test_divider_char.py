import numpy as np
import pytest

from healq.divider_char import (
    cycles_per_period,
    division_ratio,
    header_vdd,
    last_edge_before,
    mean_current_a,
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


def test_ratio_with_an_uneven_period_is_not_whole():
    clock = np.arange(200) * 1.0
    output = np.array([3.5, 35.5, 68.5])
    assert list(cycles_per_period(clock, output)) == [32, 33]
    assert division_ratio(clock, output) == 32.5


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
