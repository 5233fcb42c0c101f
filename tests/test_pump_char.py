"""Tests of the detector and pump measurements"""

import math
import os
import re

import numpy as np
import pytest

from healq.measure import MeasureError
from healq.corner import control_window, header_at_temp
from healq.corner import supply_of as header_vdd
from healq.pump_char import (CODES, FILTER_R_OHM, check_sweeps, code_bits, code_steps_pct,
                             filter_resistance, hysteresis_v, icpr_errors_pct, largest_load,
                             mean_current, mismatch_pct, net_charge, next_delay, overlap_s,
                             pulse_threshold, pulse_width, ripple_amplitude, sample_times, sense_margin,
                             setup_time, trip_points, worst)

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


def test_code_bits():
    print("pump code bits")
    assert code_bits(0) == [0, 0, 0]
    assert code_bits(1) == [1, 0, 0]
    assert code_bits(4) == [0, 0, 1]
    assert code_bits(6) == [0, 1, 1]
    for bad in (-1, 8, 2.0, "3"):
        with pytest.raises(MeasureError):
            code_bits(bad)


def test_icpr_errors_known_answer():
    print("Icp*R against the design values")
    assert icpr_errors_pct(CODES, FILTER_R_OHM) == pytest.approx([0.0] * 8, abs=1e-9)
    assert icpr_errors_pct(CODES, 1.05 * FILTER_R_OHM) == pytest.approx([5.0] * 8)
    currents = list(CODES)
    currents[0] *= 2
    currents[7] *= 0.9
    errors = icpr_errors_pct(currents, FILTER_R_OHM)
    assert errors[0] == pytest.approx(100.0)
    assert errors[7] == pytest.approx(-10.0)
    assert worst(errors) == pytest.approx(100.0)
    with pytest.raises(MeasureError):
        icpr_errors_pct(CODES[:7], FILTER_R_OHM)
    with pytest.raises(MeasureError):
        icpr_errors_pct(CODES, 0.0)
    with pytest.raises(MeasureError):
        icpr_errors_pct([float("nan")] + list(CODES[1:]), FILTER_R_OHM)


def test_code_steps():
    print("code steps")
    steps = code_steps_pct(CODES)
    assert len(steps) == 7
    assert steps[0] == pytest.approx(100 * (125 / 112.5 - 1))
    assert steps[-1] == pytest.approx(100 * (250 / 225 - 1))
    assert min(steps) == pytest.approx(10.0)
    assert max(steps) == pytest.approx(100 * (200 / 175 - 1))
    swapped = list(CODES)
    swapped[2], swapped[3] = swapped[3], swapped[2]
    with pytest.raises(MeasureError):
        code_steps_pct(swapped)
    with pytest.raises(MeasureError):
        code_steps_pct(CODES[::-1])
    with pytest.raises(MeasureError):
        code_steps_pct(CODES[:5])


def triangle(low, high, assert_at, release_at, rising_asserts):
    """A triangle on vin and an ideal comparator output with the given trips."""
    t = np.linspace(0, 2e-6, 20001)
    vin = np.where(t < 1e-6, low + (high - low) * t / 1e-6, high - (high - low) * (t - 1e-6) / 1e-6)
    if rising_asserts:
        first = np.argmax(vin >= assert_at)
        second = first + np.argmax(vin[first:] <= release_at)
    else:
        vin = high + low - vin
        first = np.argmax(vin <= assert_at)
        second = first + np.argmax(vin[first:] >= release_at)
    out = np.zeros_like(t)
    out[first:second] = 1.2
    return t, vin, out


def test_trip_points_hi():
    print("hi comparator trips")
    t, vin, out = triangle(0.80, 0.90, 0.852, 0.835, True)
    trips = trip_points(t, vin, out, 0.6)
    assert trips["assert"] == pytest.approx(0.852, abs=2e-4)
    assert trips["release"] == pytest.approx(0.835, abs=2e-4)
    assert hysteresis_v(trips, "hi") == pytest.approx(0.017, abs=4e-4)
    assert hysteresis_v(trips, "lo") == pytest.approx(-0.017, abs=4e-4)


def test_trip_points_lo():
    print("lo comparator trips")
    t, vin, out = triangle(0.30, 0.40, 0.347, 0.371, False)
    trips = trip_points(t, vin, out, 0.6)
    assert trips["assert"] == pytest.approx(0.347, abs=2e-4)
    assert trips["release"] == pytest.approx(0.371, abs=2e-4)
    assert hysteresis_v(trips, "lo") == pytest.approx(0.024, abs=4e-4)
    with pytest.raises(MeasureError):
        hysteresis_v(trips, "mid")


def test_trip_points_reject_chatter_and_garble():
    print("chattering, silent and garbled comparators")
    t, vin, out = triangle(0.80, 0.90, 0.852, 0.835, True)
    chatter = out.copy()
    chatter[12000:12010] = 0.0
    with pytest.raises(MeasureError):
        trip_points(t, vin, chatter, 0.6)
    with pytest.raises(MeasureError):
        trip_points(t, vin, np.zeros_like(t), 0.6)
    with pytest.raises(MeasureError):
        trip_points(t, vin, 1.2 - out, 0.6)
    with pytest.raises(MeasureError):
        trip_points(t, vin[:-1], out, 0.6)


def test_check_sweeps():
    print("sweep lengths and names")
    sweeps = {"levels": ["iup_vmid", "idn_vmid"]}
    check_sweeps({"levels_count": 2.0, "iup_vmid": 1.8e-4, "idn_vmid": 1.8e-4}, sweeps)
    for points in ({"levels_count": 3.0, "iup_vmid": 1.8e-4, "idn_vmid": 1.8e-4},
                   {"levels_count": 1.0, "iup_vmid": 1.8e-4},
                   {"iup_vmid": 1.8e-4, "idn_vmid": 1.8e-4},
                   {"levels_count": 2.0, "iup_vmid": 1.8e-4}):
        with pytest.raises(MeasureError):
            check_sweeps(points, sweeps)


def deck_params(text):
    """Values of a wrapper's .param line, by name."""
    lines = [line for line in text.splitlines() if line.startswith(".param ")]
    assert len(lines) == 1
    return dict(item.split("=") for item in lines[0].split()[1:])


def test_static_deck_code_tables(load_bench):
    print("code bits as tables over the swept code")
    bench = load_bench("pfdcp")
    text = open(bench.STATIC_DECK).read()
    assert "Vcode code 0 {pump_code}" in text
    wrapper = bench.static_deck("header.spice", "cells.spice", 1.2)
    assert deck_params(wrapper) == {"pump_code": str(bench.DEFAULT_CODE)}
    for bit in range(3):
        table = re.search(rf"Bicp{bit} icp{bit} 0 V = pwl\(v\(code\), ([^)]*)\)", text).group(1)
        values = [float(value.strip().replace("{vdd}", "1.2")) for value in table.split(",")]
        assert values[0::2] == list(range(len(CODES)))
        assert values[1::2] == [1.2 * code_bits(code)[bit] for code in range(len(CODES))]


def test_static_deck_sweep_order(load_bench):
    print("static sweep order and signs")
    bench = load_bench("pfdcp")
    names = bench.static_names(bench.LEVELS, True)
    assert names["levels"] == ["iup_vlo", "iup_vmid", "iup_vhi", "idn_vlo", "idn_vmid", "idn_vhi"]
    assert names["codes"][:2] == ["iup_code0", "iup_code1"] and names["codes"][8] == "idn_code0"
    assert len(names["codes"]) == 16
    lines = bench.sweep_points("levels", names["levels"])
    assert 'echo "point levels_count $&count"' in lines
    assert lines[lines.index('echo "point iup_vhi $&value"') - 1] == "let value = current[2]"
    assert lines[lines.index('echo "point idn_vlo $&value"') - 1] == "let value = -current[3]"

    deck = bench.static_deck("header.spice", "cells.spice", 1.14)
    assert "dc vforce 0.332500 0.807500 0.237500 vstate 0 1.14 1.14" in deck
    assert "dc vcode 0 7 1 vstate 0 1.14 1.14" in deck
    sample = bench.static_deck("header.spice", "cells.spice", 1.2, ("vmid",), False)
    assert "dc vstate 0 1.2 1.2" in sample and "vcode 0 7" not in sample
    assert "point idn_vmid" in sample and "point iup_vlo" not in sample
    ends = bench.static_deck("header.spice", "cells.spice", 1.2, (), True)
    assert "dc vforce" not in ends and "point iup_code7" in ends
    with pytest.raises(MeasureError):
        bench.static_deck("header.spice", "cells.spice", 1.2, ("vlo", "vhi"), True)
    with pytest.raises(MeasureError):
        bench.static_deck("header.spice", "cells.spice", 1.2, (), False)


def test_net_charge_adds_the_load():
    print("net charge per cycle with the oscillator's load")
    assert net_charge(-0.67e-6, 0.67e-6, PERIOD) == pytest.approx(0.0, abs=1e-24)
    assert net_charge(-1e-6, 0.5e-6, PERIOD) == pytest.approx(-2e-15)
    assert net_charge(1e-6, 0.5e-6, PERIOD) == pytest.approx(6e-15)
    for args in ((math.nan, 0.5e-6, PERIOD), (1e-6, math.inf, PERIOD), (1e-6, 0.5e-6, 0.0)):
        with pytest.raises(MeasureError):
            net_charge(*args)


def test_largest_load_in_both_orders():
    print("largest current into vctrl")
    assert largest_load([0.38e-6, 1.2e-6, -2e-6]) == pytest.approx(1.2e-6)
    assert largest_load([-2e-6, 1.2e-6, 0.38e-6]) == pytest.approx(1.2e-6)
    assert largest_load(value for value in (0.5e-6, 0.67e-6)) == pytest.approx(0.67e-6)
    for currents in ([], [0.5e-6, math.nan]):
        with pytest.raises(MeasureError):
            largest_load(currents)


def test_pulse_threshold_between_quiet_and_raised():
    print("lock_sense threshold from bisection runs")
    runs = [(350e-12, 1.2), (250e-12, 0.0), (300e-12, 1.19), (275e-12, 0.01), (287.5e-12, 1.2),
            (281.25e-12, 0.59), (284.375e-12, 0.61)]
    assert pulse_threshold(runs, 0.6, 3.2e-12) == pytest.approx((281.25e-12 + 284.375e-12) / 2)
    assert pulse_threshold(runs[::-1], 0.6, 3.2e-12) == pytest.approx((281.25e-12 + 284.375e-12) / 2)
    with pytest.raises(MeasureError):
        pulse_threshold(runs, 0.6, 3e-12)
    bad = [
        [(350e-12, 1.2), (300e-12, 1.2)],
        [(250e-12, 0.0), (300e-12, 0.0)],
        [(280e-12, 1.2), (282e-12, 0.0)],
        [(280e-12, 0.0), (290e-12, 1.2)],
        [(280e-12, 0.0), (282e-12, math.nan)],
        [(-280e-12, 0.0), (282e-12, 1.2)],
    ]
    for case in bad:
        with pytest.raises(MeasureError):
            pulse_threshold(case, 0.6, 3e-12)


def square(t, edges, high=1.2):
    """A waveform that steps high at each rise and low at each fall, with 10 ps ramps."""
    v = np.zeros_like(t)
    for rise, fall in edges:
        v = np.maximum(v, high * np.clip((t - rise) / 10e-12 + 0.5, 0, 1) * np.clip((fall - t) / 10e-12 + 0.5, 0, 1))
    return v


def test_pulse_width_of_a_known_pulse():
    print("pulse width of a 240 ps pulse after start")
    t = np.linspace(0, 2e-9, 20001)
    v = square(t, [(0.05e-9, 0.1e-9), (0.9e-9, 1.14e-9)])
    assert pulse_width(t, v, 0.6, 0.5e-9) == pytest.approx(240e-12, abs=0.2e-12)
    assert pulse_width(t, v, 0.6, 0.0) == pytest.approx(50e-12, abs=0.2e-12)
    with pytest.raises(MeasureError):
        pulse_width(t, v, 0.6, 1.5e-9)
    with pytest.raises(MeasureError):
        pulse_width(t, square(t, [(0.9e-9, 3e-9)]), 0.6, 0.5e-9)


def test_sample_times_sign_and_held_d():
    print("D fall to clock: before, after, held high and low throughout")
    t = np.linspace(0, 16e-9, 160001)
    # cycle 1: D falls 80 ps before the clock; cycle 2: 30 ps after; cycle 3: D never falls (held by the
    # flag); cycle 4: D stays high from cycle 3, so it has no rise and is left out
    d = square(t, [(1.0e-9, 1.32e-9), (5.0e-9, 5.43e-9), (9.0e-9, 16.5e-9)])
    clock = square(t, [(1.4e-9, 1.7e-9), (5.4e-9, 5.7e-9), (9.4e-9, 9.7e-9), (13.4e-9, 13.7e-9)])
    samples = sample_times(t, d, clock, 0.6, 0.5e-9)
    assert [edge for edge, _ in samples] == pytest.approx([1.4e-9, 5.4e-9, 9.4e-9], abs=0.2e-12)
    assert samples[0][1] == pytest.approx(80e-12, abs=0.2e-12)
    assert samples[1][1] == pytest.approx(-30e-12, abs=0.2e-12)
    assert samples[2][1] is None
    # edges before start and D rises before start are left out
    assert [edge for edge, _ in sample_times(t, d, clock, 0.6, 3e-9)] == pytest.approx([5.4e-9, 9.4e-9], abs=0.2e-12)
    assert sample_times(t, np.zeros_like(t), clock, 0.6, 0.5e-9) == []


def test_setup_time_between_raised_and_quiet():
    print("falling-D setup from bisection runs")
    runs = [(None, True), (150e-12, False), (60e-12, True), (82e-12, False), (79e-12, True), (80.5e-12, False)]
    assert setup_time(runs, 2e-12) == pytest.approx((79e-12 + 80.5e-12) / 2)
    assert setup_time(runs[::-1], 2e-12) == pytest.approx((79e-12 + 80.5e-12) / 2)
    with pytest.raises(MeasureError):
        setup_time(runs, 1e-12)
    bad = [
        [(None, True), (None, True)],
        [(80e-12, False), (90e-12, False)],
        [(80e-12, True), (79e-12, False)],
        [(None, False), (80e-12, True), (81e-12, False)],
        [(math.nan, True), (81e-12, False)],
    ]
    for case in bad:
        with pytest.raises(MeasureError):
            setup_time(case, 3e-12)


def test_sense_margin_takes_the_shortest_time():
    print("lock_sense margin: shortest D fall to clock less setup, both orders")
    assert sense_margin([150e-12, 67e-12], 81e-12) == pytest.approx(-14e-12)
    assert sense_margin([67e-12, 150e-12], 81e-12) == pytest.approx(-14e-12)
    assert sense_margin([250e-12, 220e-12], 80e-12) == pytest.approx(140e-12)
    assert sense_margin([-120e-12], 80e-12) == pytest.approx(-200e-12)
    for args in (([], 80e-12), ([math.nan], 80e-12), ([100e-12], 0.0), ([100e-12], math.inf)):
        with pytest.raises(MeasureError):
            sense_margin(*args)


def test_transient_deck_carries_the_load_and_code(load_bench):
    print("servo deck with the load and code 0")
    bench = load_bench("pfdcp")
    body = open(bench.SERVO_DECK).read()
    assert "Iosc 0 vctrl {iosc}" in body
    assert all(f"Vicp{bit} icp{bit} 0 {{code{bit}*vdd}}" in body for bit in range(3))
    params = deck_params(bench.transient_deck("header.spice", "cells.spice", -20e-12, "wave.txt", 0, 0.67e-6))
    assert params["iosc"] == "6.700000e-07"
    assert [params[f"code{bit}"] for bit in range(3)] == ["0", "0", "0"]
    assert float(params["fb_at"]) - float(params["ref_at"]) == pytest.approx(-20e-12, abs=1e-18)
    default = deck_params(bench.transient_deck("header.spice", "cells.spice", 0.0, "wave.txt"))
    assert default["iosc"] == "0.000000e+00"
    assert [default[f"code{bit}"] for bit in range(3)] == ["0", "0", "1"]
    assert default["fb_at"] == default["ref_at"] == "5e-10"


def test_lock_deck_releases_clear_and_runs_its_cycles(load_bench):
    print("lock deck: clear half a period after the first edges, six cycles, or one")
    bench = load_bench("pfdcp")
    body = open(bench.SERVO_DECK).read()
    assert "Vclear clear 0 PWL(0 {vdd} {clear_at} {vdd} {clear_at+ref_edge} 0)" in body
    assert "Xsense up dn clear wide s_lock_sense 0 lock_sense" in body
    deck = bench.lock_deck("header.spice", "cells.spice", -3e-12, "lock.txt", 7, 1e-8)
    params = deck_params(deck)
    assert float(params["clear_at"]) == pytest.approx(bench.FIRST_EDGE_S + PERIOD / 2)
    assert [params[f"code{bit}"] for bit in range(3)] == ["1", "1", "1"]
    assert float(params["fb_at"]) - float(params["ref_at"]) == pytest.approx(-3e-12, abs=1e-18)
    stop = float(re.search(r"^tran 1p (\S+) ", deck, re.M).group(1))
    assert stop == pytest.approx(bench.FIRST_EDGE_S + PERIOD / 2 + 6 * PERIOD)
    assert f"wrdata lock.txt {' '.join(bench.LOCK_PROBES)}" in deck
    one = bench.lock_deck("header.spice", "cells.spice", 0.0, "lock.txt", 0, 0.0, 1)
    assert float(re.search(r"^tran 1p (\S+) ", one, re.M).group(1)) == pytest.approx(bench.FIRST_EDGE_S + 1.5 * PERIOD)
    servo = deck_params(bench.transient_deck("header.spice", "cells.spice", 0.0, "wave.txt"))
    assert float(servo["clear_at"]) < float(servo["ref_at"])


def fake_transient(icp, mismatch):
    """Pump whose mean current rises icp/T per second of fb delay, plus a mismatch current."""
    def transient(workdir, header, netlist, vdd, delay, name, code, load):
        t = np.linspace(0, 7e-9, 701)
        return {"time": t, "ipump": np.full_like(t, icp * delay / PERIOD + mismatch)}
    return transient


def test_servo_lands_on_the_load_offset(load_bench, monkeypatch):
    print("servo with 0.67 uA into vctrl at 112.5 uA")
    bench = load_bench("pfdcp")
    monkeypatch.setattr(bench, "transient", fake_transient(112.5e-6, 0.0))
    _, delay, runs = bench.servo("", "", "", 1.2, 0, 112.5e-6, 0.67e-6, 0.0)
    assert delay == pytest.approx(-0.67e-6 * PERIOD / 112.5e-6, abs=0.1e-12)
    assert delay == pytest.approx(-23.8e-12, abs=0.1e-12)
    assert runs >= 2
    monkeypatch.setattr(bench, "transient", fake_transient(112.5e-6, 0.1e-6))
    _, delay, runs = bench.servo("", "", "", 1.2, 0, 112.5e-6, 0.67e-6, -27.4e-12)
    assert delay == pytest.approx(-0.77e-6 * PERIOD / 112.5e-6, abs=0.1e-12)
    assert runs == 1


def sense_case(bench, folder, thresholds, setups, widen=27e-12, d_delay=60e-12, flag_of=None):
    """Log and wave files of the bisection that a lock_sense with the given source thresholds and
    flip-flop setups would give: its clock edge lies threshold plus setup after the pulse starts."""
    lines = []
    start = bench.SENSE_START_S
    t = np.arange(0, bench.SENSE_STOP_S, 1e-12)
    bounds = {side: [bench.SENSE_LOW_S, bench.SENSE_HIGH_S] for side in ("up", "dn")}
    for run in range(bench.SENSE_RUNS):
        columns = {}
        for side in ("up", "dn"):
            source = sum(bounds[side]) / 2
            threshold, setup = thresholds[side], setups[side]
            raised = source > threshold
            flag = 1.2 if raised else 0.0
            if flag_of:
                flag = flag_of(side, run, flag)
            width = source + widen
            clock = start + threshold + widen + d_delay + setup
            columns[f"v({side})"] = square(t, [(start, start + width)])
            columns[f"v(xsense_{side}.sample)"] = square(t, [(start + 20e-12, start + width + d_delay)])
            columns[f"v(xsense_{side}.late)"] = square(t, [(clock, clock + 300e-12)])
            columns[f"v(wide_{side})"] = square(t, [(clock + 100e-12, 1.0)]) if flag > 0.6 else np.zeros_like(t)
            lines.append(f"point {side}_source_{run} {source:.6g}")
            bounds[side][1 if raised else 0] = source
        with open(os.path.join(folder, f"sense_{run}.txt"), "w") as handle:
            handle.write("time " + " ".join(bench.SENSE_PROBES) + "\n")
            for index, time in enumerate(t):
                handle.write(f"{time:.6e} " + " ".join(f"{columns[name][index]:.6f}" for name in bench.SENSE_PROBES) + "\n")
    return "\n".join(lines) + "\n"


def test_sense_runs_of_a_known_bisection(load_bench, monkeypatch, tmp_path):
    print("lock_sense threshold and flip-flop setup from a bisection, the worse input either way round")
    bench = load_bench("pfdcp")
    for thresholds, setups, threshold, setup in (
            ({"up": 280e-12, "dn": 290e-12}, {"up": 80e-12, "dn": 60e-12}, 307e-12, 80e-12),
            ({"up": 300e-12, "dn": 270e-12}, {"up": 60e-12, "dn": 80e-12}, 297e-12, 80e-12)):
        log = sense_case(bench, tmp_path, thresholds, setups)
        monkeypatch.setattr(bench, "run_deck", lambda *args, log=log: log)
        found = bench.sense_runs(str(tmp_path), "", "", 1.2)
        assert found[0] == pytest.approx(threshold, abs=1.6e-12)
        assert found[1] == pytest.approx(setup, abs=1.6e-12)


def test_sense_runs_refuse_garbled_runs(load_bench, monkeypatch, tmp_path):
    bench = load_bench("pfdcp")
    both = ({"up": 280e-12, "dn": 290e-12}, {"up": 80e-12, "dn": 80e-12})
    cases = [
        lambda: sense_case(bench, tmp_path, {"up": 280e-12, "dn": 1000e-12}, both[1]),
        lambda: sense_case(bench, tmp_path, *both, widen=150e-12),
        lambda: sense_case(bench, tmp_path, *both, flag_of=lambda side, run, flag: 0.0 if run == 0 else flag),
        lambda: sense_case(bench, tmp_path, *both).replace("point dn_source_3", "point dn_sauce_3"),
    ]
    for make in cases:
        log = make()
        monkeypatch.setattr(bench, "run_deck", lambda *args, log=log: log)
        with pytest.raises(MeasureError):
            bench.sense_runs(str(tmp_path), "", "", 1.2)
    log = sense_case(bench, tmp_path, *both)
    os.remove(tmp_path / "sense_5.txt")
    monkeypatch.setattr(bench, "run_deck", lambda *args: log)
    with pytest.raises(MeasureError):
        bench.sense_runs(str(tmp_path), "", "", 1.2)


def test_sense_deck_bisects_both_inputs(load_bench):
    print("lock_sense bisection deck")
    bench = load_bench("pfdcp")
    deck = bench.sense_deck("header.spice", "cells.spice", 1.2)
    assert deck.count("\ntran 1p ") == bench.SENSE_RUNS
    assert f".include {bench.SENSE_DECK}" in deck.splitlines()
    body = open(bench.SENSE_DECK).read()
    assert "Xsense_up up low clear wide_up vdd 0 lock_sense" in body
    assert "Xsense_dn low dn clear wide_dn vdd 0 lock_sense" in body
    last = bench.SENSE_RUNS - 1
    assert f"wrdata sense_{last}.txt {' '.join(bench.SENSE_PROBES)}" in deck
    for side in ("up", "dn"):
        assert f'echo "point {side}_source_{last} ${side}_source"' in deck
        assert f"if {side}_flag > 0.6" in deck and f'set {side}_high = "${side}_source"' in deck


def test_oscillator_gain_takes_the_largest_load_in_both_orders(load_bench, monkeypatch):
    print("Kvco and vctrl load from the four Kvco runs")
    bench = load_bench("pfdcp")
    for currents in ((0.3e-6, 1.2e-6, -0.5e-6, 0.7e-6), (0.7e-6, -0.5e-6, 1.2e-6, 0.3e-6)):
        runs = [{"frequency": f, "vctrl_current": i} for f, i in zip((8.30e9, 8.35e9, 7.70e9, 7.74e9), currents)]
        monkeypatch.setattr(bench.vco_char, "track_points", lambda *args, runs=runs, **kwargs: runs)
        kvco, load = bench.oscillator_gain("", "", "", 1.2)
        assert kvco == pytest.approx(0.05e9 / (2 * bench.KVCO_STEP_V))
        assert load == pytest.approx(1.2e-6)


def test_oscillator_gain_of_one_band_runs_its_two_points(load_bench, monkeypatch):
    print("Kvco and vctrl load of band 7 alone, as a mismatch sample runs it")
    bench = load_bench("pfdcp")
    asked = []

    def track_points(folder, header, netlist, points, **kwargs):
        asked.extend(points)
        return [{"frequency": 8.30e9, "vctrl_current": -0.2e-6}, {"frequency": 8.36e9, "vctrl_current": 0.1e-6}]
    monkeypatch.setattr(bench.vco_char, "track_points", track_points)
    kvco, load = bench.oscillator_gain("", "", "", 1.2, bands=(7,))
    assert [point[0] for point in asked] == [7, 7]
    assert [point[1] for point in asked] == pytest.approx([0.6 - bench.KVCO_STEP_V, 0.6 + bench.KVCO_STEP_V])
    assert kvco == pytest.approx(0.06e9 / (2 * bench.KVCO_STEP_V))
    assert load == pytest.approx(0.1e-6)


def lock_wave(bench, path, pulses, clocks, wide_at=None):
    """Lock run data: D high over each pulse, the clock's rising edges, wide rising at wide_at."""
    t = np.arange(0, bench.LOCK_CLEAR_S + bench.LOCK_CYCLES * PERIOD, 2e-12)
    columns = {"v(up)": np.zeros_like(t), "v(dn)": np.zeros_like(t),
               "v(xsense.sample)": square(t, pulses), "v(xsense.late)": square(t, [(c, c + 300e-12) for c in clocks]),
               "v(wide)": square(t, [(wide_at, 1.0)]) if wide_at else np.zeros_like(t)}
    with open(path, "w") as handle:
        handle.write("time " + " ".join(bench.LOCK_PROBES) + "\n")
        for index, time in enumerate(t):
            handle.write(f"{time:.6e} " + " ".join(f"{columns[name][index]:.6f}" for name in bench.LOCK_PROBES) + "\n")


def test_lock_run_times_and_flag(load_bench, monkeypatch, tmp_path):
    print("lock run: D fall to clock per cycle, edges after wide left out, the bound where D stays high")
    bench = load_bench("pfdcp")
    starts = [bench.LOCK_CLEAR_S + (k + 0.5) * PERIOD for k in range(-1, bench.LOCK_CYCLES)]
    clocks = [start + 400e-12 for start in starts]
    cases = (
        # D falls 150 ps before every clock edge; the edge before clear is left out
        ([(s, s + 250e-12) for s in starts], None, [150e-12] * bench.LOCK_CYCLES, False),
        # in the second cycle after clear D falls 70 ps before the edge and wide rises 120 ps after it;
        # later edges are left out
        ([(s, s + 250e-12) for s in starts[:2]] + [(starts[2], starts[2] + 330e-12), (clocks[2] + 120e-12, 1.0)],
         clocks[2] + 120e-12, [150e-12, 70e-12], True),
        # D still high when wide rises 110 ps after the edge: the bound -110 ps
        ([(s, s + 250e-12) for s in starts[:1]] + [(starts[1], 1.0)], clocks[1] + 110e-12, [-110e-12], True),
    )
    for pulses, wide_at, expected, flag in cases:
        path = tmp_path / "lock_code0.txt"
        monkeypatch.setattr(bench, "run_deck", lambda *args, pulses=pulses, wide_at=wide_at, path=path:
                            lock_wave(bench, path, pulses, clocks, wide_at))
        times, wide = bench.lock_run(str(tmp_path), "", "", 1.2, 0.0, "lock_code0", 0, 0.0)
        assert times == pytest.approx(expected, abs=0.5e-12)
        assert wide is flag

    # D stays high past an edge and wide never rises: the run cannot be read
    monkeypatch.setattr(bench, "run_deck", lambda *args: lock_wave(bench, tmp_path / "lock_code0.txt",
                                                                   [(starts[1], 1.0)], clocks))
    with pytest.raises(MeasureError):
        bench.lock_run(str(tmp_path), "", "", 1.2, 0.0, "lock_code0", 0, 0.0)
