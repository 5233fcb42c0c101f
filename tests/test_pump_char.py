"""Tests of the detector and pump measurements"""

import math
import re

import numpy as np
import pytest

from healq.measure import MeasureError
from healq.corner import control_window, header_at_temp
from healq.corner import supply_of as header_vdd
from healq.pump_char import (CODES, FILTER_R_OHM, check_sweeps, code_bits, code_steps_pct,
                             filter_resistance, hysteresis_v, icpr_errors_pct, largest_load,
                             mean_current, mismatch_pct, net_charge, next_delay, overlap_s,
                             pulse_threshold, ripple_amplitude, sense_margin, trip_points, worst)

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


def test_sense_margin_takes_the_offset_magnitude():
    print("lock_sense margin")
    assert sense_margin(300e-12, 180e-12, -25e-12) == pytest.approx(95e-12)
    assert sense_margin(300e-12, 180e-12, 25e-12) == pytest.approx(95e-12)
    assert sense_margin(300e-12, 180e-12, -150e-12) == pytest.approx(-30e-12)
    for args in ((0.0, 180e-12, 0.0), (300e-12, -1e-12, 0.0), (300e-12, 180e-12, math.nan)):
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


def sense_log(bench, thresholds, widen=27e-12, flag_of=None):
    """Log of the bisection that a lock_sense with the given source thresholds would print."""
    lines = []
    bounds = {side: [bench.SENSE_LOW_S, bench.SENSE_HIGH_S] for side in thresholds}
    for run in range(bench.SENSE_RUNS):
        for side, threshold in thresholds.items():
            source = sum(bounds[side]) / 2
            raised = source > threshold
            flag = 1.2 if raised else 0.0
            if flag_of:
                flag = flag_of(side, run, flag)
            lines += [f"point {side}_source_{run} {source:.6g}", f"point {side}_width_{run} {source + widen:.6g}",
                      f"point {side}_flag_{run} {flag:g}"]
            bounds[side][1 if raised else 0] = source
    return "\n".join(lines) + "\n"


def test_sense_threshold_of_a_known_bisection(load_bench, monkeypatch):
    print("lock_sense threshold from an echoed bisection")
    bench = load_bench("pfdcp")
    monkeypatch.setattr(bench, "run_deck", lambda *args: sense_log(bench, {"up": 280e-12, "dn": 290e-12}))
    assert bench.sense_threshold("", "", "", 1.2) == pytest.approx(307e-12, abs=1.6e-12)
    monkeypatch.setattr(bench, "run_deck", lambda *args: sense_log(bench, {"up": 300e-12, "dn": 270e-12}))
    assert bench.sense_threshold("", "", "", 1.2) == pytest.approx(297e-12, abs=1.6e-12)


def test_sense_threshold_refuses_garbled_runs(load_bench, monkeypatch):
    bench = load_bench("pfdcp")
    cases = [
        sense_log(bench, {"up": 280e-12}),
        sense_log(bench, {"up": 280e-12, "dn": 600e-12}),
        sense_log(bench, {"up": 280e-12, "dn": 290e-12}, widen=150e-12),
        sense_log(bench, {"up": 280e-12, "dn": 290e-12}, flag_of=lambda side, run, flag: 0.0 if run == 0 else flag),
    ]
    for log in cases:
        monkeypatch.setattr(bench, "run_deck", lambda *args, log=log: log)
        with pytest.raises(MeasureError):
            bench.sense_threshold("", "", "", 1.2)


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
    for side in ("up", "dn"):
        assert f'echo "point {side}_flag_{last} $&{side}_flag"' in deck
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
