import math
import os
import pathlib
import re

import numpy as np
import pytest

from healq import noise_char
from healq.measure import MeasureError

RAW = """Title: noise
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: {count}
No. Points: 1
Variables:
{variables}
Values:
 0\t{first}
{rest}
"""


def write_raw(path, vectors):
    names = list(vectors)
    variables = "\n".join(f"\t{k}\t{name}\tvoltage-density" for k, name in enumerate(names))
    values = [vectors[name] for name in names]
    text = RAW.format(count=len(names), variables=variables, first=values[0],
                      rest="\n".join(f"\t{v}" for v in values[1:]))
    path.write_text(text)
    return str(path)


def noise_vectors():
    return {
        "frequency": 8e9,
        "onoise_n.xcore.xm1.nsg13_lv_nmos": 3e-12,
        "onoise_n.xcore.xm1.nsg13_lv_nmos_flicker": 1e-12,
        "onoise_n.xcore.xm1.nsg13_lv_nmos_flicker ": 2e-12,
        "onoise_n.xcore.xm1.nsg13_lv_nmos_idid": 2.5e-12,
        "onoise_r.xcoil.rp": 4e-12,
        "onoise_r.xcoil.rp_thermal": 4e-12,
        "onoise_n.xcore.xrvp.nr1": 1e-12,
        "onoise_n.xcore.xrvp.nr1_body thermal noise": 1e-12,
        "onoise_spectrum": 5.1e-12,
    }


def test_contributions_take_device_totals(tmp_path):
    vectors = noise_vectors()
    vectors["onoise_n.xcore.xm1.nsg13_lv_nmos_flicker#2"] = vectors.pop("onoise_n.xcore.xm1.nsg13_lv_nmos_flicker ")
    data = noise_char.read_raw(write_raw(tmp_path / "n.raw", vectors))
    total, devices, flicker = noise_char.contributions(data)
    print(devices, flicker)
    assert total == pytest.approx(5.1e-12 ** 2)
    assert devices == pytest.approx({"xcore.xm1": 9e-24, "xcoil.rp": 16e-24, "xcore.xrvp": 1e-24})
    assert flicker == pytest.approx({"xcore.xm1": 5e-24})


def test_repeated_names_are_kept(tmp_path):
    vectors = {"frequency": 1e6, "onoise_spectrum": 1e-9, "onoise_n.xa.xm.nsg13_lv_nmos": 1e-9}
    path = write_raw(tmp_path / "n.raw", vectors)
    text = open(path).read().replace("\t2\tonoise_n.xa.xm.nsg13_lv_nmos", "\t2\tonoise_spectrum")
    (tmp_path / "n.raw").write_text(text)
    data = noise_char.read_raw(path)
    assert set(data) == {"frequency", "onoise_spectrum", "onoise_spectrum#2"}


@pytest.mark.parametrize("case", ["missing", "short", "text", "nan"])
def test_garbled_raw_fails(tmp_path, case):
    path = write_raw(tmp_path / "n.raw", noise_vectors())
    text = open(path).read()
    if case == "missing":
        path = str(tmp_path / "none.raw")
    elif case == "short":
        (tmp_path / "n.raw").write_text(text.rsplit("\n", 3)[0])
    elif case == "text":
        (tmp_path / "n.raw").write_text(text.replace("4e-12", "four"))
    elif case == "nan":
        (tmp_path / "n.raw").write_text(text.replace("4e-12", "nan"))
    with pytest.raises(MeasureError):
        noise_char.read_raw(path)


def test_contributions_need_a_total():
    with pytest.raises(MeasureError):
        noise_char.contributions({"onoise_r.xcoil.rp": np.array([1e-12])})


def test_groups():
    assert noise_char.group_of("xcore.xm1") == "pair"
    assert noise_char.group_of("xcore.xm2") == "pair"
    assert noise_char.group_of("xcore.xm10") == "tank_other"
    assert noise_char.group_of("xcoil.rn") == "coil"


@pytest.mark.parametrize("order", [1, -1])
def test_nearest_band_in_both_orders(order):
    frequencies = {0: 7.70e9, 1: 7.86e9, 2: 8.03e9, 3: 8.19e9}
    if order < 0:
        frequencies = dict(reversed(list(frequencies.items())))
    assert noise_char.nearest_band(frequencies) == 2
    assert noise_char.nearest_band({0: 7.95e9, 1: 8.06e9}) == 0
    assert noise_char.nearest_band({0: 8.06e9, 1: 7.95e9}) == 1
    with pytest.raises(MeasureError):
        noise_char.nearest_band({})


def test_restart_takes_cycle_means_and_charges_the_tank():
    t = np.arange(0, 0.5e-9, 0.5e-12)
    wave = 0.35 * np.sin(2 * math.pi * 8e9 * t)
    data = {"time": t, "v(outp)": 1.2 + wave, "v(outn)": 1.2 - wave, "v(vdd)": np.full(t.size, 1.2),
            "v(n.xcore.xm1.nsg13_lv_nmos#gp)": np.ones(t.size), "v(xcoil.np)": np.ones(t.size),
            "i(vdd)": np.zeros(t.size)}
    for k in range(10):
        data[f"v(xcore.n{k})"] = 0.1 * k + 0.05 * np.sin(2 * math.pi * 8e9 * t)
    text = noise_char.restart_ic(data)
    print(text)
    assert ".ic v(xcore.n3)=0.3" in text
    for absent in ("vdd", "i(", "#", "xcoil", "v(outp)", "v(outn)"):
        assert absent not in text
    # 0.7 V over the 396 fF that 1 nH resonates at 8 GHz, in 11 ps: 25.2 mA
    current = float(text.split("Istart outn outp pwl(")[1].split()[3])
    assert current == pytest.approx(0.7 * 395.8e-15 / 11e-12, rel=0.01)
    with pytest.raises(MeasureError):
        noise_char.restart_ic({"time": t, "v(outp)": 1.2 + wave, "v(outn)": 1.2 - wave})


def test_last_cycle_is_the_final_full_period():
    t = np.arange(0, 1e-9, 1e-13)
    start, stop = noise_char.last_cycle(t, 0.8 * np.sin(2 * math.pi * 8e9 * t))
    assert stop - start == pytest.approx(125e-12, rel=1e-3)
    assert stop >= 1e-9 - 125e-12 - 1e-15
    with pytest.raises(MeasureError):
        noise_char.last_cycle(t[:300], np.sin(2 * math.pi * 8e9 * t[:300]))


def test_kick_charge_and_schedule():
    assert noise_char.kick_charge() == pytest.approx(3e-15)
    points = noise_char.kick_source([1e-9])
    t, i = zip(*points)
    assert np.trapezoid(i, t) == pytest.approx(noise_char.kick_charge())
    times = noise_char.kick_schedule(125e-12)
    phases = np.mod(times - times[0], 125e-12) / 125e-12
    assert len(times) == noise_char.KICKS
    assert np.sort(phases) == pytest.approx(np.arange(noise_char.KICKS) / noise_char.KICKS, abs=1e-6)


def sensitivity_table(k_gate, k_tail, times, period=125e-12, dt=1e-12, k_amplitude=6.0):
    # Synthetic record: the gates and the tail bias step, and the frequency follows both.
    t = np.arange(0, times["stop"], dt)
    gate_step = np.where(t >= times["gate"], 0.01 * (1 - np.exp(-(t - times["gate"]) / 4e-9)), 0.0)
    tail_step = np.where(t >= times["tail"], 0.005, 0.0)
    # a slow drift, as amp_ctrl recovers from the restart
    freq = 1 / period + 0.5e15 * t + k_gate * 2 * gate_step + k_tail * tail_step
    phase = 2 * math.pi * np.cumsum(freq) * dt
    table = np.zeros((t.size, 12))
    table[:, 0] = t
    table[:, 1] = (0.4 + 0.5 * k_amplitude * tail_step) * np.sin(phase)
    table[:, 2] = -table[:, 1]
    table[:, 3] = 0.9 + gate_step
    table[:, 4] = 0.9 + gate_step
    table[:, 6] = 0.5 + tail_step
    return table


@pytest.mark.parametrize("k_gate, k_tail", [(-400e6, 120e6), (-150e6, -60e6)])
def test_bias_sensitivities(k_gate, k_tail):
    times = {"gate": 5e-9, "tail": 17e-9, "stop": 21e-9}
    measured = noise_char.bias_sensitivities(sensitivity_table(k_gate, k_tail, times), times)
    print(f"gate {measured['gate'] / 1e6:.1f} MHz/V, tail {measured['tail'] / 1e6:.1f} MHz/V")
    assert measured["gate"] == pytest.approx(k_gate, rel=0.03)
    assert measured["tail"] == pytest.approx(k_tail, rel=0.05)
    assert measured["amplitude"] == pytest.approx(6.0, rel=0.02)


def test_bias_sensitivities_need_a_step():
    times = {"gate": 5e-9, "tail": 17e-9, "stop": 21e-9}
    table = sensitivity_table(-400e6, 100e6, times)
    table[:, 3] = 0.9
    table[:, 4] = 0.9
    with pytest.raises(MeasureError):
        noise_char.bias_sensitivities(table, times)


def test_pair_width_copy(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt vco_core outp outn tail vss\n"
                       "XM1 outp outn tail vss sg13_lv_nmos w=56u l=0.13u ng=28 ; note\n"
                       "XM2 outn outp tail vss sg13_lv_nmos w=56u l=0.13u ng=28 ; note\n"
                       ".ends\n")
    path = noise_char.with_pair_width(str(netlist), 40, str(tmp_path / "w40"))
    text = open(path).read()
    assert text.count("w=40u l=0.13u ng=20") == 2
    with pytest.raises(MeasureError):
        noise_char.with_pair_width(str(netlist), 41, str(tmp_path / "w41"))
    netlist.write_text("XM1 outp outn tail vss sg13_lv_nmos w=56u l=0.13u ng=28\n")
    with pytest.raises(MeasureError):
        noise_char.with_pair_width(str(netlist), 40, str(tmp_path / "w40b"))


def test_header_temp(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* slow\n.temp 125\n.param vdd=1.14\n")
    assert noise_char.header_temp(str(header)) == 125
    header.write_text("* slow\n.param vdd=1.14\n")
    with pytest.raises(MeasureError):
        noise_char.header_temp(str(header))


def test_pair_width_reads_the_drawn_width(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("XM1 outp outn tail vss sg13_lv_nmos w=56u l=0.13u ng=28 ; note\n"
                       "XM2 outn outp tail vss sg13_lv_nmos w=56u l=0.13u ng=28 ; note\n")
    assert noise_char.pair_width(str(netlist)) == 56
    netlist.write_text("XM1 outp outn tail vss sg13_lv_nmos w=56u l=0.13u ng=28\n"
                       "XM2 outn outp tail vss sg13_lv_nmos w=48u l=0.13u ng=24\n")
    with pytest.raises(MeasureError):
        noise_char.pair_width(str(netlist))


def test_pair_cycle_of_a_square_law_pair():
    # Square-law pair, 4 mA tail, Vod 0.2 V, tank 0.7 V peak: conduction asin(sqrt(2) 0.2/0.7) = 23.8 deg,
    # balanced Gm = I/(2 Vod) = 10 mS.
    tail, vod, v0, period = 4e-3, 0.2, 0.7, 125e-12
    t = np.arange(7.5e-9, 9.5e-9, 0.25e-12)
    vd = v0 * np.sin(2 * math.pi * t / period)
    x = np.clip(vd / (2 * vod), -1 / math.sqrt(2), 1 / math.sqrt(2))
    ids1 = tail / 2 + tail / 2 * (vd / vod) * np.sqrt(np.clip(1 - x * x, 0, None))
    ids1 = np.clip(np.where(np.abs(vd) >= math.sqrt(2) * vod, np.where(vd > 0, tail, 0.0), ids1), 0, tail)
    ids2 = tail - ids1
    k = tail / vod ** 2
    gm1 = np.sqrt(2 * k * ids1)
    gm2 = np.sqrt(2 * k * ids2)
    table = np.zeros((t.size, 12))
    table[:, 0], table[:, 1], table[:, 2] = t, vd / 2, -vd / 2
    table[:, 8], table[:, 9], table[:, 10], table[:, 11] = gm2, ids2, gm1, ids1
    cycle = noise_char.pair_cycle(table, {"kicks": [9.4e-9]})
    print(cycle)
    assert cycle["period"] == pytest.approx(period, rel=1e-4)
    assert cycle["amplitude"] == pytest.approx(v0, rel=1e-3)
    assert cycle["tail_current"] == pytest.approx(tail, rel=1e-3)
    assert cycle["overdrive"] == pytest.approx(vod, rel=1e-3)
    assert cycle["balanced_conductance"] == pytest.approx(tail / (2 * vod), rel=1e-3)
    assert cycle["conduction_angle"] == pytest.approx(math.radians(23.8), rel=0.1)
    assert cycle["fundamental"] > 0.5 * tail


def synthetic_points(count=24, detector_gain=0j):
    points = []
    for k in range(count):
        points.append({
            "rf_total": 3e-23, "rf": {"xcore.xm1": 1e-23, "xcore.xm2": 1e-23, "xcoil.rp": 1e-23},
            "flicker": {"xcore.xm1": 1e-20, "xamp.xmsd": 1e-16},
            "gate": 6.6e-17, "replica": 5e-17, "tail_bias": 1e-15 if k == count // 4 else 1e-10,
            "tail_devices": {"xamp.xmsd": 0.6e-15, "xamp.xrd": 0.4e-15}, "detector_gain": detector_gain,
        })
    return points


def test_estimate_adds_the_sources():
    c, v0, offset = 396e-15, 0.7, 1e6
    phases = 2 * math.pi * np.arange(24) / 24
    sensitivity = np.cos(phases) / (c * v0)
    slopes = {"gate": -300e6, "tail": -1000e6, "amplitude": 5.0}
    cycle = {"period": 125e-12, "amplitude": v0, "tail_current": 4e-3, "overdrive": 0.2,
             "balanced_conductance": 10e-3, "fundamental": 2.5e-3}
    result = noise_char.estimate(cycle, phases, sensitivity, slopes, synthetic_points(), 25.0)
    sources = result["sources"]
    dw2 = (2 * math.pi * offset) ** 2
    white = 10 * math.log10(0.5 / (c * v0) ** 2 * 1e-23 / (2 * dw2))
    print(sources)
    assert sources["pair"] == pytest.approx(white + 10 * math.log10(2), abs=0.01)
    assert sources["coil"] == pytest.approx(white, abs=0.01)
    assert result["pn_white_dbc"] == pytest.approx(white + 10 * math.log10(3), abs=0.01)
    assert sources["varactor_gates"] == pytest.approx(10 * math.log10(2 * 9e16 * 6.6e-17 / 2e12), abs=0.01)
    assert sources["replica"] == pytest.approx(10 * math.log10(36e16 * 5e-17 / 2e12), abs=0.01)
    # the tail bias density is taken at the peak only, and amp_ctrl's own flicker is not upconverted
    assert sources["tail_bias"] == pytest.approx(10 * math.log10(1e18 * 1e-15 / 2e12), abs=0.01)
    assert sources["upconverted"] < -200
    assert result["tail_bias_largest"][0] == ("xamp.xmsd", pytest.approx(0.6))
    expected = 10 * math.log10(sum(10 ** (v / 10) for v in (result["pn_white_dbc"], sources["upconverted"],
                                                               sources["varactor_gates"], sources["replica"],
                                                               sources["tail_bias"])))
    assert result["pn_1mhz_dbc"] == pytest.approx(expected, abs=1e-6)


def test_estimate_closes_the_amplitude_loop():
    phases = 2 * math.pi * np.arange(24) / 24
    sensitivity = np.cos(phases) / (396e-15 * 0.7)
    slopes = {"gate": -300e6, "tail": -1000e6, "amplitude": 5.0}
    cycle = {"period": 125e-12, "amplitude": 0.7, "tail_current": 4e-3, "overdrive": 0.2,
             "balanced_conductance": 10e-3, "fundamental": 2.5e-3}
    open_loop = noise_char.estimate(cycle, phases, sensitivity, slopes, synthetic_points(), 25.0)
    # -0.6 V/V of detector gain times 5 V/V of amplitude: a loop gain of 3 suppresses by 4, 12 dB
    closed = noise_char.estimate(cycle, phases, sensitivity, slopes, synthetic_points(detector_gain=-0.6 + 0j), 25.0)
    assert open_loop["sources"]["tail_bias"] - closed["sources"]["tail_bias"] == pytest.approx(
        20 * math.log10(4), abs=0.01)


# amp_ctrl rest point and band walk

def test_hold_drift_of_a_known_ramp():
    t = np.arange(0, 8e-9, 2.5e-12)
    hold = 0.55 - 2e5 * t + 1e-4 * np.sin(2 * math.pi * 16e9 * t)
    assert noise_char.hold_drift(t, hold, 4e-9) == pytest.approx(-2e-3, rel=0.02)
    assert noise_char.hold_drift(t, 0.55 + 1e5 * t, 4e-9) == pytest.approx(1e-3, rel=1e-6)
    with pytest.raises(MeasureError):
        noise_char.hold_drift(t, hold, 7.5e-9)
    with pytest.raises(MeasureError):
        noise_char.hold_drift(t, hold[:-1], 4e-9)
    with pytest.raises(MeasureError):
        noise_char.hold_drift(t, np.full(t.size, np.nan), 4e-9)


def fake_search(rest, offset):
    # The hold drifts towards its rest point, where the detector error equals the amplifier offset.
    def search(workdir, header, netlist, band, vctrl, hold, count):
        error = offset - 1.5 * (hold - rest)
        drift = -1.0 * (hold - rest)
        return drift, error
    return search


@pytest.mark.parametrize("rest, offset", [(0.55, -0.006), (0.39, -0.015)])
def test_settle_starts_from_the_rest_point_not_the_zero_error(monkeypatch, tmp_path, rest, offset):
    decks = []
    monkeypatch.setattr(noise_char, "search_run", fake_search(rest, offset))
    monkeypatch.setattr(noise_char, "run_deck", lambda folder, name, text: decks.append(text))
    t = np.arange(0, 0.6e-9, 1e-12)
    wave = 0.4 * np.sin(2 * math.pi * 8e9 * t)
    monkeypatch.setattr(noise_char, "read_raw", lambda path: {"time": t, "v(outp)": 1.2 + wave, "v(outn)": 1.2 - wave})
    _, zero_error, slope = noise_char.settle(str(tmp_path), "h.spice", "n.spice", 4, 0.6, 1.2, print)
    held = float(decks[-1].split(f"v({noise_char.HOLD})=")[1].split()[0])
    print(f"settled from {held:.4f} V, zero error at {zero_error:.4f} V")
    assert held == pytest.approx(rest, abs=1e-3)
    assert abs(held - (rest + offset / 1.5)) > 3e-3
    assert zero_error == pytest.approx(rest + offset / 1.5, abs=1e-6)
    assert slope == pytest.approx(-1.5)


def test_zero_error_hold_follows_the_detector_slope(monkeypatch, tmp_path):
    # a detector error of -0.6 V per volt of hold, zero at 0.37 V, while the hold rests at 0.38 V
    monkeypatch.setattr(noise_char, "search_run", lambda w, h, n, b, v, hold, c: (-1.0 * (hold - 0.38), -0.6 * (hold - 0.37)))
    monkeypatch.setattr(noise_char, "run_deck", lambda folder, name, text: None)
    t = np.arange(0, 0.6e-9, 1e-12)
    wave = 0.4 * np.sin(2 * math.pi * 8e9 * t)
    monkeypatch.setattr(noise_char, "read_raw", lambda path: {"time": t, "v(outp)": 1.2 + wave, "v(outn)": 1.2 - wave})
    _, zero_error, slope = noise_char.settle(str(tmp_path), "h.spice", "n.spice", 4, 0.57, 1.14, print)
    assert zero_error == pytest.approx(0.37, abs=1e-6)
    assert slope == pytest.approx(-0.6)


def test_settle_fails_without_a_rest_point(monkeypatch, tmp_path):
    monkeypatch.setattr(noise_char, "search_run", lambda *args: (0.02, 0.05))
    with pytest.raises(MeasureError, match="no rest point"):
        noise_char.settle(str(tmp_path), "h.spice", "n.spice", 4, 0.6, 1.2, print)


@pytest.mark.parametrize("order", [1, -1])
def test_band_walk_stops_past_the_target(order):
    mids = {0: 7.70e9, 1: 7.79e9, 2: 7.88e9, 3: 7.97e9, 4: 8.06e9, 5: 8.15e9, 6: 8.25e9, 7: 8.35e9}

    def walk(start, target):
        run = {start: mids[start]}
        band = noise_char.next_band(run, target)
        while band is not None:
            run[band] = mids[band]
            band = noise_char.next_band(dict(sorted(run.items(), reverse=order < 0)), target)
        return sorted(run)
    assert walk(4, 8e9) == [3, 4]
    assert walk(4, 8.2e9) == [4, 5, 6]
    assert walk(4, 7.6e9) == [0, 1, 2, 3, 4]
    assert walk(4, 8.5e9) == [4, 5, 6, 7]
    assert noise_char.nearest_band({b: mids[b] for b in walk(4, 8e9)}) == 3


@pytest.mark.parametrize("run", [{}, {2: 7.9e9, 4: 8.1e9}, {3: 8.1e9, 4: 8.0e9}, {8: 8.4e9}])
def test_band_walk_refuses_garbled_bands(run):
    with pytest.raises(MeasureError):
        noise_char.next_band(run)


# bias points in one ngspice run

def point_values(k):
    return {"outp": 1.2 + 0.01 * k, "outn": 1.2 - 0.01 * k, "xcore.tail": 0.2 + 0.001 * k, "xamp.vc": 0.55,
            "xcoil.mid": 1.2}


def test_one_deck_alters_every_source_for_each_point():
    instants = [point_values(k) for k in range(3)]
    deck, files = noise_char.bias_points_deck("h.spice", "n.spice", 3, 0.6, instants, 8e9, 1e6)
    head, control = deck.split(".control\n")
    assert "\n".join(noise_char.forcing_lines(instants[0])[0]) in head
    raws = ["port_rf.raw", "port_lf.raw", "gate.raw", "replica.raw", "tail.raw"]
    for k, (point_raws, gain_name) in enumerate(files):
        assert point_raws == [f"point{k:02d}_{raw}" for raw in raws]
        assert f"echo {gain_name} " in control
        for name, value in (("vforcep", 1.2 + 0.01 * k), ("vforcen", 1.2 - 0.01 * k)):
            assert f"alter {name} dc={value:.9g}\n" in control
    lines = control.splitlines()
    assert sum(line.startswith("alter ") for line in lines) == 3 * 4
    assert sum(line.startswith("noise ") for line in lines) == 3 * 5
    assert lines.count("destroy all") == 3
    assert lines.count("setplot noise1") == 3 and "setplot noise6" not in lines
    assert not any("xcoil" in line for line in lines if line.startswith("alter"))


def test_one_deck_refuses_points_over_other_nodes():
    with pytest.raises(MeasureError):
        noise_char.bias_points_deck("h.spice", "n.spice", 3, 0.6, [], 8e9, 1e6)
    moved = point_values(1)
    moved["xamp.vpk"] = moved.pop("xamp.vc")
    with pytest.raises(MeasureError, match="other nodes"):
        noise_char.bias_points_deck("h.spice", "n.spice", 3, 0.6, [point_values(0), moved], 8e9, 1e6)


def test_detector_gain_by_name():
    output = "detector_gain_00 -0.25 0.5\ndetector_gain_01 1.5e-1 -2\n"
    assert noise_char.detector_gain(output, "detector_gain_01") == pytest.approx(0.15 - 2j)
    assert noise_char.detector_gain(output, "detector_gain_00") == pytest.approx(-0.25 + 0.5j)
    assert noise_char.detector_gain("detector_gain 3 -4\n") == pytest.approx(3 - 4j)
    with pytest.raises(MeasureError, match="detector_gain_02"):
        noise_char.detector_gain(output, "detector_gain_02")
    with pytest.raises(MeasureError):
        noise_char.detector_gain("detector_gain_00 x 1\n", "detector_gain_00")


def fake_point_runs(monkeypatch):
    # Each run writes raws whose densities follow the forced outp value, so that a swapped or
    # repeated point shows.
    def run(folder, name, text):
        os.makedirs(folder, exist_ok=True)
        blocks = text.split("destroy all")
        output = []
        for block in blocks:
            found = re.search(r"alter vforcep dc=(\S+)", block)
            gain = re.search(r"echo (detector_gain\S*) ", block)
            if not (found and gain):
                continue
            level = float(found.group(1))
            for raw in re.findall(r"write (\S+)", block):
                vectors = noise_vectors()
                vectors["onoise_spectrum"] = level * 1e-9
                vectors["onoise_n.xcore.xm1.nsg13_lv_nmos"] = level * 2e-9
                write_raw(pathlib.Path(folder) / raw, vectors)
            output.append(f"{gain.group(1)} {level} {-level}")
        return "\n".join(output) + "\n"
    monkeypatch.setattr(noise_char, "run_deck", run)


def test_one_run_keeps_each_point_to_its_phase(monkeypatch, tmp_path):
    fake_point_runs(monkeypatch)
    t = np.arange(0, 0.2e-9, 1e-12)
    record = {"time": t, "v(outp)": 1.2 + 0.4 * np.sin(2 * math.pi * 8e9 * t),
              "v(outn)": 1.2 - 0.4 * np.sin(2 * math.pi * 8e9 * t), "v(xcore.tail)": 0.2 + 0 * t}
    found = noise_char.bias_point_noise(str(tmp_path), "h.spice", "n.spice", 3, 0.6, record, 0.0, 125e-12, 8e9, 16,
                                        print)
    assert len(found) == 16
    outp = 1.2 + 0.4 * np.sin(2 * math.pi * np.arange(16) / 16)
    assert [p["detector_gain"].real for p in found] == pytest.approx(outp, abs=1e-3)
    assert found[4]["rf_total"] == pytest.approx((1.6e-9) ** 2, rel=1e-3)
    assert found[12]["rf_total"] == pytest.approx((0.8e-9) ** 2, rel=1e-3)


def test_one_run_fails_on_a_missing_raw(monkeypatch, tmp_path):
    fake_point_runs(monkeypatch)
    real_read = noise_char.read_raw

    def lose_one(path):
        if "point05_tail" in path:
            os.remove(path)
        return real_read(path)
    monkeypatch.setattr(noise_char, "read_raw", lose_one)
    t = np.arange(0, 0.2e-9, 1e-12)
    record = {"time": t, "v(outp)": 1.2 + 0.4 * np.sin(2 * math.pi * 8e9 * t), "v(outn)": 1.2 + 0 * t}
    with pytest.raises(MeasureError, match="missing raw file"):
        noise_char.bias_point_noise(str(tmp_path), "h.spice", "n.spice", 3, 0.6, record, 0.0, 125e-12, 8e9, 16,
                                    print)
