import math
import os
import pathlib
import re
import sys
import types

import numpy as np
import pytest

import healq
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


def test_restart_holds_the_amp_ctrl_output():
    t = np.arange(0, 0.5e-9, 0.5e-12)
    wave = 0.35 * np.sin(2 * math.pi * 8e9 * t)
    data = {"time": t, "v(outp)": 1.2 + wave, "v(outn)": 1.2 - wave, "v(xamp.vc)": np.full(t.size, 0.31)}
    for k in range(10):
        data[f"v(xcore.n{k})"] = 0.1 * k + 0 * t
    text = noise_char.restart_ic(data, 0.4567)
    assert "vhold nhold 0 dc 0.456700\nRhold nhold xamp.vc 100" in text
    assert ".ic v(xamp.vc)" not in text
    assert ".ic v(xamp.vc)=0.31" in noise_char.restart_ic(data)
    assert "tailpreset" not in text

    # a tail filter is tied to the diode's mean, not to its own
    data["v(itail)"] = 0.57 + 0.01 * np.sin(2 * math.pi * 16e9 * t)
    data["v(xcore.tailg)"] = np.full(t.size, 0.559)
    text = noise_char.restart_ic(data, 0.4567)
    assert "Vtailpreset ntailpreset 0 dc 0.57" in text
    assert "Rtailpreset ntailpreset xcore.tailg 30" in text
    with pytest.raises(MeasureError):
        noise_char.restart_ic(data, float("nan"))


def test_kick_charge_and_schedule():
    assert noise_char.kick_charge() == pytest.approx(3e-15)
    points = noise_char.kick_source([1e-9])
    t, i = zip(*points)
    assert np.trapezoid(i, t) == pytest.approx(noise_char.kick_charge())
    times = noise_char.kick_schedule(125e-12)
    phases = np.mod(times - times[0], 125e-12) / 125e-12
    assert len(times) == noise_char.KICKS
    assert np.sort(phases) == pytest.approx(np.arange(noise_char.KICKS) / noise_char.KICKS, abs=1e-6)


def test_level_source_steps_up_and_down():
    points = noise_char.level_source([(1e-9, 0.006), (3e-9, -0.006)])
    t, v = zip(*points)
    assert list(t) == sorted(t)
    assert np.interp(0.9e-9, t, v) == 0
    assert np.interp(2e-9, t, v) == pytest.approx(0.006)
    assert np.interp(5e-9, t, v) == pytest.approx(-0.006)


def step_table(k_gate, k_tail, times, curve=0.0, period=125e-12, dt=1e-12, tau=3e-9, stepped=True):
    # Synthetic record: the tail gate and the varactor gates step up and then down while the
    # frequency settles from the restart. With curve, each sensitivity grows by that share over the
    # up step. Without steps it is the reference run.
    t = np.arange(0, times["stop"], dt)
    scale = 1.0 if stepped else 0.0

    def settle(start):
        return np.where(t >= start, 1 - np.exp(-(t - start) / tau), 0.0)

    gate = scale * (0.01 * settle(times["gate_up"]) - 0.02 * settle(times["gate_down"]))
    tail = scale * (0.006 * (t >= times["tail_up"]) - 0.012 * (t >= times["tail_down"]))
    restart = 0.004 * np.exp(-t / 5e-9)
    gate_freq = k_gate * (2 * (gate + restart) + curve * (2 * gate) ** 2 / 0.02)
    tail_freq = k_tail * (tail + curve * tail ** 2 / 0.006)
    freq = 1 / period + 3e6 * np.exp(-t / 2e-9) + gate_freq + tail_freq
    phase = 2 * math.pi * np.cumsum(freq) * dt
    table = np.zeros((t.size, 7))
    table[:, 0] = t
    table[:, 1] = 0.2 * np.sin(phase)
    table[:, 2] = -table[:, 1]
    table[:, 3] = 0.9 + gate + restart
    table[:, 4] = 0.9 + gate + restart
    table[:, 5] = 0.9
    table[:, 6] = 0.5 + tail
    return table


def sensitivities(k_gate, k_tail, curve=0.0, tau=3e-9):
    times = noise_char.step_times()
    table = step_table(k_gate, k_tail, times, curve, tau=tau)
    reference = step_table(k_gate, k_tail, times, curve, tau=tau, stepped=False)
    return noise_char.bias_sensitivities(table, reference, times)


@pytest.mark.parametrize("k_gate, k_tail", [(-400e6, 120e6), (-150e6, -900e6)])
def test_bias_sensitivities(k_gate, k_tail):
    measured = sensitivities(k_gate, k_tail)
    print(f"gate {measured['gate'] / 1e6:.1f} MHz/V, tail {measured['tail'] / 1e6:.1f} MHz/V")
    assert measured["gate"] == pytest.approx(k_gate, rel=0.03)
    assert measured["tail"] == pytest.approx(k_tail, rel=0.05)
    assert measured["gate_scatter_pct"] < 3
    assert measured["tail_scatter_pct"] < 5


@pytest.mark.parametrize("curve", [0.5, -0.5])
def test_steps_of_both_signs_keep_their_own_slopes(curve):
    # The up step spans 0 to +dV and the down step +dV to -dV, so with a curved response the up
    # step reads (1 + curve) times the down step's slope, which is the slope at rest.
    measured = sensitivities(-400e6, -800e6, curve, tau=0.5e-9)
    print({key: value / 1e6 for key, value in measured.items() if "pct" not in key})
    for name, k in (("gate", -400e6), ("tail", -800e6)):
        assert measured[f"{name}_up"] == pytest.approx(k * (1 + curve), rel=0.05)
        assert measured[f"{name}_down"] == pytest.approx(k, rel=0.05)
        assert measured[name] == pytest.approx(k * (1 + curve / 2), rel=0.05)
        assert measured[f"{name}_scatter_pct"] == pytest.approx(100 * abs(curve) / (1 + curve / 2), rel=0.2)


def test_bias_sensitivities_need_the_reference():
    times = noise_char.step_times()
    table = step_table(-400e6, 100e6, times)
    with pytest.raises(MeasureError, match="reference"):
        noise_char.bias_sensitivities(table, table[: table.shape[0] // 2], times)


def test_bias_sensitivities_need_a_step():
    times = noise_char.step_times()
    table = step_table(-400e6, 100e6, times)
    table[:, 6] = 0.5
    with pytest.raises(MeasureError, match="moved its node"):
        noise_char.bias_sensitivities(table, step_table(-400e6, 100e6, times, stepped=False), times)


def test_scatter_in_both_orders():
    assert noise_char.scatter_pct(-300e6, -100e6) == pytest.approx(100)
    assert noise_char.scatter_pct(-100e6, -300e6) == pytest.approx(100)
    assert noise_char.scatter_pct(50e6, -30e6) == pytest.approx(800)
    with pytest.raises(MeasureError):
        noise_char.scatter_pct(10e6, -10e6)
    with pytest.raises(MeasureError):
        noise_char.scatter_pct(float("nan"), 1.0)


@pytest.mark.parametrize("tail_gate", ["itail", "xcore.tailg"])
def test_step_run_drives_both_nodes(monkeypatch, tmp_path, tail_gate):
    decks = []
    monkeypatch.setattr(noise_char, "run_deck", lambda folder, name, text: decks.append(text))
    monkeypatch.setattr(noise_char, "read_table", lambda path, count: np.zeros((200, count + 1)))
    t = np.arange(0, 0.4e-9, 1e-12)
    wave = 0.4 * np.sin(2 * math.pi * 8e9 * t)
    state = {"time": t, "v(outp)": 1.2 + wave, "v(outn)": 1.2 - wave, "v(itail)": 0.57 + 0 * t,
             "v(xcore.tailg)": 0.56 + 0 * t}
    for k in range(10):
        state[f"v(xcore.n{k})"] = 0 * t
    noise_char.step_run(str(tmp_path), "h.spice", "n.spice", 3, 0.6, state, 0.45, tail_gate)
    deck = decks[0]
    assert "Cgatestep xcore.vgb ngatestep 1e-09" in deck
    assert "vhold nhold 0 dc 0.450000" in deck
    assert f"save v(outp) v(outn) v(xcore.vgp) v(xcore.vgn) v(xcore.vgb) v({tail_gate})" in deck
    times = noise_char.step_times()
    if tail_gate == "itail":
        assert "Ctailstep itail ntailstep 1e-09" in deck
        return

    # the filter's tie to the diode level carries the tail steps
    assert "Ctailstep" not in deck
    tie = deck.split("Vtailpreset ntailpreset 0 pwl(")[1].split(")")[0].split()
    tie_t, tie_v = np.array(tie[::2], dtype=float), np.array(tie[1::2], dtype=float)
    assert np.interp(times["tail_up"] - 1e-9, tie_t, tie_v) == pytest.approx(0.57)
    assert np.interp(times["tail_down"] - 1e-9, tie_t, tie_v) == pytest.approx(0.57 + noise_char.TAIL_STEP_V)
    assert np.interp(times["stop"], tie_t, tie_v) == pytest.approx(0.57 - noise_char.TAIL_STEP_V)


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
    table = np.zeros((t.size, 7))
    table[:, 0], table[:, 1], table[:, 2] = t, vd / 2, -vd / 2
    table[:, 3], table[:, 4], table[:, 5], table[:, 6] = gm2, ids2, gm1, ids1
    cycle = noise_char.pair_cycle(table, 9.4e-9)
    print(cycle)
    assert cycle["period"] == pytest.approx(period, rel=1e-4)
    assert cycle["amplitude"] == pytest.approx(v0, rel=1e-3)
    assert cycle["tail_current"] == pytest.approx(tail, rel=1e-3)
    assert cycle["overdrive"] == pytest.approx(vod, rel=1e-3)
    assert cycle["balanced_conductance"] == pytest.approx(tail / (2 * vod), rel=1e-3)
    assert cycle["conduction_angle"] == pytest.approx(math.radians(23.8), rel=0.1)
    assert cycle["fundamental"] > 0.5 * tail


def synthetic_points(count=24, tail_gain=4.0):
    points = []
    for k in range(count):
        # The tail gate density differs between the two halves of the cycle, so one peak alone reads wrong.
        tail_gate = 1e-15 if k < count // 2 else 3e-15
        points.append({
            "rf_total": 3e-23, "rf": {"xcore.xm1": 1e-23, "xcore.xm2": 1e-23, "xcoil.rp": 1e-23},
            "flicker": {"xcore.xm1": 1e-20, "xamp.xmsd": 1e-16, "xcore.xmt": 1e-16},
            "gate": 6.6e-17, "gate_devices": {"xcore.xrvp": 6e-17, "xcore.xmvp": 0.6e-17},
            "gate_n": 6.6e-17, "gate_n_devices": {"xcore.xrvn": 6e-17, "xcore.xmvn": 0.6e-17},
            "replica": 5e-17, "replica_devices": {"xcore.xrrf": 4e-17, "xcore.xmr": 1e-17},
            "tail_gate": tail_gate,
            "tail_gate_devices": {"xcore.xrtg": 0.5 * tail_gate, "xamp.xmsd": 0.5 * tail_gate, "xcore.xmt": 1e-19,
                                  "xamp.xri": 1e-4 * tail_gate, "xamp.xrs": 1e-5 * tail_gate},
            "tail_node_devices": {"xcore.xrtg": 0.5 * tail_gate * tail_gain, "xamp.xmsd": 0.5 * tail_gate * tail_gain,
                                  "xcore.xmt": 8e-16 * tail_gain},
            "resistors": {"xcore.xrvp", "xcore.xrvn", "xcore.xrrf", "xcore.xrtg", "xamp.xri", "xamp.xrs"},
        })
    return points


CYCLE = {"period": 125e-12, "amplitude": 0.7, "tail_current": 4e-3, "overdrive": 0.2,
         "balanced_conductance": 10e-3, "fundamental": 2.5e-3}


def cosine_isf(c=396e-15, v0=0.7):
    phases = 2 * math.pi * np.arange(24) / 24
    return phases, np.cos(phases) / (c * v0)


def test_estimate_adds_the_sources():
    c, v0, offset = 396e-15, 0.7, 1e6
    phases, sensitivity = cosine_isf(c, v0)
    slopes = {"gate": -300e6, "tail": -1000e6}
    result = noise_char.estimate(CYCLE, phases, sensitivity, slopes, synthetic_points(), 25.0, 0j)
    sources = result["sources"]
    dw2 = (2 * math.pi * offset) ** 2
    white = 10 * math.log10(0.5 / (c * v0) ** 2 * 1e-23 / (2 * dw2))
    print(sources)
    assert sources["pair"] == pytest.approx(white + 10 * math.log10(2), abs=0.01)
    assert sources["coil"] == pytest.approx(white, abs=0.01)
    assert result["pn_white_dbc"] == pytest.approx(white + 10 * math.log10(3), abs=0.01)
    assert sources["varactor_gates"] == pytest.approx(10 * math.log10(2 * 9e16 * 6.6e-17 / 2e12), abs=0.01)
    assert sources["replica"] == pytest.approx(10 * math.log10(36e16 * 5e-17 / 2e12), abs=0.01)

    # the tail gate density is the mean over both half-cycles, 2e-15 V^2/Hz
    assert sources["tail_gate"] == pytest.approx(10 * math.log10(1e18 * 2e-15 / 2e12), abs=0.01)

    # 8e-16 V^2/Hz at the tail node over a gain of 4 squared from the gate, whatever the gain
    assert result["tail_device_density_v2_per_hz"] == pytest.approx(8e-16, rel=1e-6)
    assert sources["tail_device"] == pytest.approx(10 * math.log10(1e18 * 8e-16 / 2e12), abs=0.01)

    # the tail device and amp_ctrl are left out of the upconverted flicker
    assert sources["upconverted"] < -200
    assert result["tail_gate_largest"][0][1] == pytest.approx(0.5, rel=1e-3)
    expected = 10 * math.log10(sum(10 ** (v / 10) for v in (result["pn_white_dbc"], sources["upconverted"],
                                                               sources["varactor_gates"], sources["replica"],
                                                               sources["tail_gate"], sources["tail_device"])))
    assert result["pn_1mhz_dbc"] == pytest.approx(expected, abs=1e-6)


def test_estimate_names_every_resistor():
    phases, sensitivity = cosine_isf()
    result = noise_char.estimate(CYCLE, phases, sensitivity, {"gate": -300e6, "tail": -1000e6},
                                 synthetic_points(), 25.0, 0j)
    sources, resistors, filters = result["sources"], result["resistors"], result["filter_resistors"]
    print(resistors, filters)
    assert set(resistors) == {"varactor_gates:xcore.xrvp", "varactor_gates:xcore.xrvn", "replica:xcore.xrrf",
                              "tail_gate:xcore.xrtg", "tail_gate:xamp.xri", "tail_gate:xamp.xrs"}
    # each gate resistor carries half of the two gates' source
    for path in ("xcore.xrvp", "xcore.xrvn"):
        assert resistors[f"varactor_gates:{path}"] == pytest.approx(
            sources["varactor_gates"] + 10 * math.log10(6 / 6.6 / 2), abs=0.01)
    assert resistors["replica:xcore.xrrf"] == pytest.approx(sources["replica"] + 10 * math.log10(0.8), abs=0.01)
    assert resistors["tail_gate:xcore.xrtg"] == pytest.approx(sources["tail_gate"] - 10 * math.log10(2), abs=0.01)

    # the degeneration resistors are listed although far under the shown share
    assert filters["xamp.xri"] == pytest.approx(sources["tail_gate"] - 40, abs=0.01)
    assert filters["xamp.xrs"] == pytest.approx(sources["tail_gate"] - 50, abs=0.01)
    assert set(filters) == set(noise_char.FILTER_RESISTORS)


@pytest.mark.parametrize("order", [1, -1])
def test_estimate_adds_unequal_gates_in_both_orders(order):
    phases, sensitivity = cosine_isf()
    points = synthetic_points()
    densities = (2e-17, 8e-17)[::order]
    for point in points:
        point["gate"], point["gate_n"] = densities
        point["gate_devices"]["xcore.xrvp"], point["gate_n_devices"]["xcore.xrvn"] = densities
    result = noise_char.estimate(CYCLE, phases, sensitivity, {"gate": -300e6, "tail": -1000e6}, points, 25.0, 0j)
    assert result["sources"]["varactor_gates"] == pytest.approx(10 * math.log10(9e16 * 1e-16 / 2e12), abs=0.01)
    assert result["filter_resistors"]["xcore.xrvp"] == pytest.approx(
        10 * math.log10(9e16 * densities[0] / 2e12), abs=0.01)


@pytest.mark.parametrize("path", ["xamp.xri", "xcore.xrvn", "xcore.xrtg"])
def test_estimate_fails_without_a_filter_resistor(path):
    phases, sensitivity = cosine_isf()
    points = synthetic_points()
    for point in points:
        for analysis in noise_char.BIAS_ANALYSES:
            point.get(f"{analysis}_devices", {}).pop(path, None)
    with pytest.raises(MeasureError, match=path):
        noise_char.estimate(CYCLE, phases, sensitivity, {"gate": -300e6, "tail": -1000e6}, points, 25.0, 0j)


def test_tail_device_density_takes_the_gain_from_the_gate():
    for gain in (2.0, 8.0):
        density, reference = noise_char.tail_device_density(synthetic_points(tail_gain=gain))
        assert density == pytest.approx(8e-16, rel=1e-6)
        assert reference in ("xcore.xrtg", "xamp.xmsd")
    points = synthetic_points()
    for point in points:
        del point["tail_node_devices"]["xcore.xmt"]
    with pytest.raises(MeasureError, match="xcore.xmt"):
        noise_char.tail_device_density(points)
    points = synthetic_points()
    for point in points:
        point["tail_node_devices"] = {"xcore.xmt": 1e-15}
    with pytest.raises(MeasureError, match="ahead of the tail gate"):
        noise_char.tail_device_density(points)


def test_estimate_closes_the_amplitude_loop():
    phases, sensitivity = cosine_isf()
    slopes = {"gate": -300e6, "tail": -1000e6}
    open_loop = noise_char.estimate(CYCLE, phases, sensitivity, slopes, synthetic_points(), 25.0, 0j)
    # a loop gain of 3 suppresses by 4, 12 dB, and one of -0.5 doubles the noise
    for gain, change in ((3 + 0j, 20 * math.log10(4)), (-0.5, -20 * math.log10(2)), (3j, 10 * math.log10(10))):
        closed = noise_char.estimate(CYCLE, phases, sensitivity, slopes, synthetic_points(), 25.0, gain)
        for name in ("tail_gate", "tail_device"):
            assert open_loop["sources"][name] - closed["sources"][name] == pytest.approx(change, abs=0.01)
        assert closed["sources"]["replica"] == open_loop["sources"]["replica"]


@pytest.mark.parametrize("gain", [float("nan"), "0.1", None, -1.0])
def test_garbled_loop_gain_fails(gain):
    with pytest.raises(MeasureError):
        noise_char.loop_suppression(gain)


def test_resistors_from_noise_names():
    data = {"onoise_spectrum": 1, "onoise_n.xcore.xrvp.nr1": 1, "onoise_n.xcore.xrvp.nr1_thermal": 1,
            "onoise_n.xcore.xm1.nsg13_lv_nmos": 1, "onoise_n.xamp.xrgp.nr1": 1}
    assert noise_char.resistors(data) == {"xcore.xrvp", "xamp.xrgp"}


CORE_NETLIST = """.subckt vco_core outp outn vctrl b0 b1 b2 itail vdd vss
XMD itail itail vss vss sg13_lv_nmos w=2u l=0.26u ng=1 ; diode
{filter}XMT tail {gate} vss vss sg13_lv_nmos w=140u l=0.26u ng=70 ; tail
.ends
"""


def test_tail_gate_node(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CORE_NETLIST.format(filter="", gate="itail"))
    assert noise_char.tail_gate_node(str(netlist)) == "itail"
    netlist.write_text(CORE_NETLIST.format(filter="XRTF itail tailg vss rhigh w=0.5u l=50u ; filter\n", gate="tailg"))
    assert noise_char.tail_gate_node(str(netlist)) == "xcore.tailg"
    netlist.write_text("* comment naming tailg\n" + CORE_NETLIST.format(filter="", gate="itail"))
    assert noise_char.tail_gate_node(str(netlist)) == "itail"
    netlist.write_text(".subckt amp_ctrl a b\n.ends\n")
    with pytest.raises(MeasureError, match="vco_core"):
        noise_char.tail_gate_node(str(netlist))


# amplitude loop

def fake_loop(monkeypatch, figures):
    module = types.ModuleType("healq.amp_loop")
    calls = []

    def measure(workdir, header, netlist, band, vctrl, hold, report):
        calls.append((band, vctrl, hold))
        return dict(figures)
    module.measure = measure
    monkeypatch.setitem(sys.modules, "healq.amp_loop", module)
    monkeypatch.setattr(healq, "amp_loop", module, raising=False)
    return calls


LOOP = {"crossover_hz": 2.1e3, "margin_deg": 66.0, "settle_s": 0.6e-3, "gain_1mhz": 0.002 - 0.001j,
        "detector_gain": 0.8}


def test_amplitude_loop_passes_the_rest_point(monkeypatch, tmp_path):
    calls = fake_loop(monkeypatch, LOOP)
    loop = noise_char.amplitude_loop(str(tmp_path), "h.spice", "n.spice", 5, 0.6, 0.4321, print)
    assert calls == [(5, 0.6, 0.4321)]
    assert loop["gain_1mhz"] == 0.002 - 0.001j


@pytest.mark.parametrize("key, value", [("gain_1mhz", None), ("crossover_hz", float("nan")),
                                        ("settle_s", "1 ms"), ("margin_deg", "missing")])
def test_amplitude_loop_refuses_garbled_figures(monkeypatch, tmp_path, key, value):
    figures = dict(LOOP)
    if value == "missing":
        del figures[key]
    else:
        figures[key] = value
    fake_loop(monkeypatch, figures)
    with pytest.raises(MeasureError, match=key):
        noise_char.amplitude_loop(str(tmp_path), "h.spice", "n.spice", 5, 0.6, 0.4321, print)


def test_amplitude_loop_must_exist(monkeypatch, tmp_path):
    monkeypatch.setitem(sys.modules, "healq.amp_loop", None)
    monkeypatch.delattr(healq, "amp_loop", raising=False)
    with pytest.raises(MeasureError, match="missing"):
        noise_char.amplitude_loop(str(tmp_path), "h.spice", "n.spice", 5, 0.6, 0.4321, print)


# amp_ctrl rest point and band walk

def tank_record(t, peak=0.4, frequency=7.96e9, vpk=0.7, vrep=0.7):
    wave = peak / 2 * np.sin(2 * math.pi * frequency * t)
    return {"time": t, "v(outp)": 1.2 + wave, "v(outn)": 1.2 - wave,
            "v(xamp.vpk)": vpk + 0 * t, "v(xamp.vrep)": vrep + 0 * t}


def test_span_mean_of_a_coarse_record():
    # 2.5 ps samples against a 125.6 ps cycle: the ends fall between samples
    t = np.arange(0, 1e-9, 2.5e-12)
    start, stop = 101.3e-12, 101.3e-12 + 1 / 7.96e9
    assert noise_char.span_mean(t, np.full(t.size, 0.7), start, stop) == pytest.approx(0.7, rel=1e-9)
    ripple = 0.7 + 0.1 * np.sin(2 * math.pi * 7.96e9 * (t - start))
    assert noise_char.span_mean(t, ripple, start, stop) == pytest.approx(0.7, abs=2e-4)
    assert noise_char.span_mean(t, 1e9 * t, start, stop) == pytest.approx(1e9 * (start + stop) / 2, rel=1e-9)
    with pytest.raises(MeasureError):
        noise_char.span_mean(t, ripple, 0.9e-9, 1.1e-9)
    with pytest.raises(MeasureError):
        noise_char.span_mean(t, ripple[:-1], start, stop)


def test_record_figures_count_whole_cycles():
    t = np.arange(0, 1.5e-9, 2.5e-12)
    record = tank_record(t, vpk=0.712, vrep=0.703)
    # a 2f ripple on vpk averages out over whole cycles only
    record["v(xamp.vpk)"] = record["v(xamp.vpk)"] + 0.02 * np.cos(4 * math.pi * 7.96e9 * t)
    error, frequency = noise_char.record_figures(record)
    assert error == pytest.approx(0.009, abs=1e-4)
    assert frequency == pytest.approx(7.96e9, rel=1e-4)
    del record["v(xamp.vrep)"]
    with pytest.raises(MeasureError):
        noise_char.record_figures(record)
    with pytest.raises(MeasureError):
        noise_char.record_figures(tank_record(np.arange(0, 0.4e-9, 2.5e-12)))


def test_start_pulse_charges_the_tank_to_its_peak():
    # 0.8 V over the 396 fF that 1 nH resonates at 8 GHz, in 11 ps: 28.8 mA
    line = noise_char.start_pulse(0.8, 8e9)
    assert line.startswith("Istart outn outp pwl(")
    assert float(line.split("pwl(")[1].split()[3]) == pytest.approx(0.8 * 395.8e-15 / 11e-12, rel=0.01)
    for peak, frequency in ((0.0, 8e9), (0.8, -1.0), (float("nan"), 8e9)):
        with pytest.raises(MeasureError):
            noise_char.start_pulse(peak, frequency)


def fake_amp_ctrl(monkeypatch, rest, offset, error_slope=-1.5, offset_slope=0.0):
    # The detector error moves error_slope V per volt of hold and equals amp_ctrl's offset at rest;
    # the offset may move with the hold as well.
    runs = []

    def search(workdir, header, netlist, band, vctrl, hold, count):
        runs.append(hold)
        error = offset + offset_slope * (hold - rest) + error_slope * (hold - rest)
        return {"error": error, "frequency": 8e9, "hold": hold}

    monkeypatch.setattr(noise_char, "search_run", search)
    monkeypatch.setattr(noise_char, "offset_run", lambda w, h, n, b, v, hold, c: offset + offset_slope * (hold - rest))
    return runs


@pytest.mark.parametrize("rest, offset, start, error_slope", [(0.55, -0.006, 0.6, -1.5), (0.39, -0.015, 0.3, -1.5),
                                                              (0.52, 0.001, 0.587, 0.6), (0.45, 0.002, 0.40, 0.6)])
def test_rest_hold_finds_the_offset_not_zero_error(monkeypatch, tmp_path, rest, offset, start, error_slope):
    runs = fake_amp_ctrl(monkeypatch, rest, offset, error_slope)
    found = noise_char.rest_hold(str(tmp_path), "h.spice", "n.spice", 4, 0.6, start, print)
    print(f"rest at {found['hold']:.4f} V after {len(runs)} runs, zero error at {found['zero_error']:.4f} V")
    assert found["hold"] == pytest.approx(rest, abs=1e-4)
    assert found["zero_error"] == pytest.approx(rest - offset / error_slope, abs=1e-6)
    assert found["slope"] == pytest.approx(error_slope)
    assert found["offset"] == pytest.approx(offset)
    assert len(runs) <= 4


def test_rest_hold_follows_an_offset_that_moves(monkeypatch, tmp_path):
    fake_amp_ctrl(monkeypatch, 0.5, 0.003, 0.6, offset_slope=0.05)
    found = noise_char.rest_hold(str(tmp_path), "h.spice", "n.spice", 4, 0.6, 0.58, print)
    assert found["hold"] == pytest.approx(0.5, abs=1e-4)


def test_rest_hold_takes_a_given_slope(monkeypatch, tmp_path):
    runs = fake_amp_ctrl(monkeypatch, 0.40, -0.01, 0.6)
    found = noise_char.rest_hold(str(tmp_path), "h.spice", "n.spice", 5, 0.6, 0.4003, print, slope=0.6)
    assert runs == [0.4003]
    assert found["hold"] == pytest.approx(0.40, abs=1e-6)


def test_rest_hold_fails_without_a_rest_point(monkeypatch, tmp_path):
    monkeypatch.setattr(noise_char, "search_run", lambda *args: {"error": 0.05, "frequency": 8e9, "hold": 0.6})
    monkeypatch.setattr(noise_char, "offset_run", lambda *args: 0.0)
    with pytest.raises(MeasureError, match="no rest point"):
        noise_char.rest_hold(str(tmp_path), "h.spice", "n.spice", 4, 0.6, 0.6, print)


@pytest.mark.parametrize("order", [1, -1])
def test_zero_current_error_in_both_orders(order):
    error = np.linspace(-0.03, 0.03, 121)
    current = -2e-8 * np.tanh((error - 0.0012) / 0.004)
    assert noise_char.zero_current_error(error[::order], current[::order]) == pytest.approx(0.0012, abs=2e-5)
    assert noise_char.zero_current_error(error[::order], -current[::order]) == pytest.approx(0.0012, abs=2e-5)


@pytest.mark.parametrize("case", ["none", "two", "nan", "short"])
def test_zero_current_error_refuses_bad_sweeps(case):
    error = np.linspace(-0.03, 0.03, 121)
    current = -2e-8 * np.tanh((error - 0.0012) / 0.004)
    if case == "none":
        current = np.abs(current) + 1e-9
    elif case == "two":
        current = 1e-8 * np.cos(error / 0.006)
    elif case == "nan":
        current[5] = np.nan
    else:
        error, current = error[:2], current[:2]
    with pytest.raises(MeasureError):
        noise_char.zero_current_error(error, current)


def test_search_run_holds_the_output_and_reads_the_error(monkeypatch, tmp_path):
    decks = []

    def run(folder, name, text):
        os.makedirs(folder, exist_ok=True)
        decks.append(text)
        t = np.arange(0, 6e-9, 2.5e-12)
        wave = 0.4 * np.sin(2 * math.pi * 7.96e9 * t)
        rows = np.column_stack([t, 1.2 + wave, 1.2 - wave, np.where(t > 2.9e-9, 0.71, 0.9), 0.70 + 0 * t])
        with open(os.path.join(folder, "search.txt"), "w") as handle:
            handle.write("time v(outp) v(outn) v(xamp.vpk) v(xamp.vrep)\n")
            handle.write("\n".join(" ".join(f"{x:.9g}" for x in row) for row in rows) + "\n")
    monkeypatch.setattr(noise_char, "run_deck", run)
    found = noise_char.search_run(str(tmp_path), "h.spice", "n.spice", 4, 0.6, 0.5, 0)
    assert "vhold nhold 0 dc 0.500000" in decks[0]
    # a symmetric start: a pulse, no opposite tank voltages
    assert "Istart outn outp" in decks[0] and ".ic v(outp)" not in decks[0]
    assert found["error"] == pytest.approx(0.01, rel=1e-6)
    assert found["frequency"] == pytest.approx(7.96e9, rel=1e-4)


def test_offset_run_sweeps_the_detector(monkeypatch, tmp_path):
    decks = []

    def run(folder, name, text):
        os.makedirs(folder, exist_ok=True)
        decks.append(text)
        vpk = np.arange(0.45, 0.51, 0.0005)
        rows = np.column_stack([vpk, vpk, 0.48 + 0 * vpk, -2e-8 * np.tanh((vpk - 0.4815) / 0.004)])
        with open(os.path.join(folder, "offset.txt"), "w") as handle:
            handle.write("v-sweep v(xamp.vpk) v(xamp.vrep) i(vhold)\n")
            handle.write("\n".join(" ".join(f"{x:.9g}" for x in row) for row in rows) + "\n")
    monkeypatch.setattr(noise_char, "run_deck", run)
    offset = noise_char.offset_run(str(tmp_path), "h.spice", "n.spice", 4, 0.6, 0.5, 0)
    assert offset == pytest.approx(0.0015, abs=2e-5)
    assert "Vforcepk xamp.vpk 0 dc 0" in decks[0]
    assert "dc Vforcepk $&start $&stop 0.0005" in decks[0]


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
    deck, files = noise_char.bias_points_deck("h.spice", "n.spice", 3, 0.6, instants, 8e9, 1e6, "xcore.tailg")
    head, control = deck.split(".control\n")
    assert "\n".join(noise_char.forcing_lines(instants[0])[0]) in head
    raws = ["port_rf.raw", "port_lf.raw", "gate.raw", "gate_n.raw", "replica.raw", "tail_gate.raw", "tail_node.raw"]
    for k, point_raws in enumerate(files):
        assert point_raws == [f"point{k:02d}_{raw}" for raw in raws]
        for name, value in (("vforcep", 1.2 + 0.01 * k), ("vforcen", 1.2 - 0.01 * k)):
            assert f"alter {name} dc={value:.9g}\n" in control
    lines = control.splitlines()
    assert sum(line.startswith("alter ") for line in lines) == 3 * 4
    assert sum(line.startswith("noise ") for line in lines) == 3 * 7
    assert "noise v(xcore.vgn,xcore.vgb) Vforcep lin 1 1e+06 1e+06 1" in lines
    assert "noise v(xcore.tailg) Vforcep lin 1 1e+06 1e+06 1" in lines
    assert "noise v(xcore.tail) Vforcep lin 1 1e+06 1e+06 1" in lines
    assert lines.count("destroy all") == 3
    assert lines.count("setplot noise1") == 3 and "setplot noise8" not in lines
    assert not any("xcoil" in line for line in lines if line.startswith("alter"))
    assert not any(line.startswith("ac ") for line in lines)


def test_one_deck_refuses_points_over_other_nodes():
    with pytest.raises(MeasureError):
        noise_char.bias_points_deck("h.spice", "n.spice", 3, 0.6, [], 8e9, 1e6, "itail")
    moved = point_values(1)
    moved["xamp.vpk"] = moved.pop("xamp.vc")
    with pytest.raises(MeasureError, match="other nodes"):
        noise_char.bias_points_deck("h.spice", "n.spice", 3, 0.6, [point_values(0), moved], 8e9, 1e6, "itail")


def fake_point_runs(monkeypatch):
    # Each run writes raws whose densities follow the forced outp value, so that a swapped or
    # repeated point shows.
    def run(folder, name, text):
        os.makedirs(folder, exist_ok=True)
        for block in text.split("destroy all"):
            found = re.search(r"alter vforcep dc=(\S+)", block)
            if not found:
                continue
            level = float(found.group(1))
            for raw in re.findall(r"write (\S+)", block):
                vectors = noise_vectors()
                vectors["onoise_spectrum"] = level * 1e-9
                vectors["onoise_n.xcore.xm1.nsg13_lv_nmos"] = level * 2e-9
                if raw.endswith("tail_gate.raw"):
                    vectors["onoise_spectrum"] = level * 3e-9
                write_raw(pathlib.Path(folder) / raw, vectors)
        return ""
    monkeypatch.setattr(noise_char, "run_deck", run)


def test_one_run_keeps_each_point_to_its_phase(monkeypatch, tmp_path):
    fake_point_runs(monkeypatch)
    t = np.arange(0, 0.2e-9, 1e-12)
    record = {"time": t, "v(outp)": 1.2 + 0.4 * np.sin(2 * math.pi * 8e9 * t),
              "v(outn)": 1.2 - 0.4 * np.sin(2 * math.pi * 8e9 * t), "v(xcore.tail)": 0.2 + 0 * t}
    found = noise_char.bias_point_noise(str(tmp_path), "h.spice", "n.spice", 3, 0.6, record, 0.0, 125e-12, 8e9, 16,
                                        "xcore.tailg", print)
    assert len(found) == 16
    outp = 1.2 + 0.4 * np.sin(2 * math.pi * np.arange(16) / 16)
    assert [p["rf_total"] for p in found] == pytest.approx((outp * 1e-9) ** 2, rel=1e-3)
    assert [p["tail_gate"] for p in found] == pytest.approx((outp * 3e-9) ** 2, rel=1e-3)
    assert found[4]["gate_devices"]["xcore.xm1"] == pytest.approx((1.6 * 2e-9) ** 2 + (3e-12) ** 2, rel=1e-3)
    assert found[0]["resistors"] == {"xcore.xrvp"}


def test_one_run_fails_on_a_missing_raw(monkeypatch, tmp_path):
    fake_point_runs(monkeypatch)
    real_read = noise_char.read_raw

    def lose_one(path):
        if "point05_tail_node" in path:
            os.remove(path)
        return real_read(path)
    monkeypatch.setattr(noise_char, "read_raw", lose_one)
    t = np.arange(0, 0.2e-9, 1e-12)
    record = {"time": t, "v(outp)": 1.2 + 0.4 * np.sin(2 * math.pi * 8e9 * t), "v(outn)": 1.2 + 0 * t}
    with pytest.raises(MeasureError, match="missing raw file"):
        noise_char.bias_point_noise(str(tmp_path), "h.spice", "n.spice", 3, 0.6, record, 0.0, 125e-12, 8e9, 16,
                                    "itail", print)


# rest point across bands

@pytest.mark.parametrize("start, walked", [(4, {3, 4}), (2, {2, 3, 4}), (3, {3, 4})])
def test_rest_point_searches_in_the_chosen_band_only(monkeypatch, tmp_path, start, walked):
    chosen = 3
    searches, settled = [], []
    rests = {2: 0.42, 3: 0.41, 4: 0.40, 5: 0.39}
    frequencies = {2: 7.88e9, 3: 7.97e9, 4: 8.06e9, 5: 8.15e9}

    def search(workdir, header, netlist, band, vctrl, hold, count):
        searches.append((band, round(hold, 4)))
        return {"error": -0.005 + 0.8 * (hold - rests[band]), "frequency": frequencies[band], "hold": hold}

    def settle(workdir, header, netlist, band, vctrl, hold, report):
        settled.append((band, round(hold, 4)))
        return {"band": band, "hold": hold}
    monkeypatch.setattr(noise_char, "START_BAND", start)
    monkeypatch.setattr(noise_char, "search_run", search)
    monkeypatch.setattr(noise_char, "offset_run", lambda *args: -0.005)
    monkeypatch.setattr(noise_char, "settle", settle)
    band, found, rest, record = noise_char.rest_point(str(tmp_path), "h.spice", "n.spice", 1.2, 0.6, print)
    assert band == chosen
    assert rest["hold"] == pytest.approx(rests[chosen], abs=1e-4)
    assert record == {"band": chosen, "hold": rest["hold"]}
    assert settled == [(chosen, 0.41)]
    assert set(found) == walked

    # the walk runs every band at the first hold, the search only the chosen band
    walk = len(found)
    assert all(hold == searches[0][1] for _, hold in searches[:walk])
    assert {b for b, _ in searches[walk:]} <= {chosen}


# sideband check

def fm_table(deviation, tone_v, tone_hz=10e6, carrier=8e9, stop=250e-9, dt=2.5e-12, sign=1):
    t = np.arange(0, stop, dt)
    level = tone_v * np.sin(2 * math.pi * tone_hz * (t - 4e-9)) * (t >= 4e-9)
    freq = carrier + sign * deviation / tone_v * level + 1e13 * t
    phase = 2 * math.pi * np.cumsum(freq) * dt
    table = np.zeros((t.size, 4))
    table[:, 0] = t
    table[:, 1] = 0.2 * np.sin(phase)
    table[:, 2] = -table[:, 1]
    table[:, 3] = 0.5 + level
    return table


@pytest.mark.parametrize("sign", [1, -1])
def test_fm_tone_of_a_known_deviation(sign):
    deviation, level = noise_char.fm_tone(fm_table(2e6, 3e-3, sign=sign), 10e6, 4e-9 + 25e-9)
    print(deviation, level)
    assert abs(deviation) == pytest.approx(2e6, rel=0.02)
    assert abs(level) == pytest.approx(3e-3, rel=0.02)
    assert (deviation / level).real == pytest.approx(sign * 2e6 / 3e-3, rel=0.03)


def test_fm_tone_needs_a_tone_period():
    with pytest.raises(MeasureError):
        noise_char.fm_tone(fm_table(2e6, 3e-3, stop=60e-9), 10e6, 29e-9)
    table = fm_table(2e6, 3e-3)
    table[:, 3] = 0.5
    with pytest.raises(MeasureError):
        noise_char.fm_tone(table, 10e6, 29e-9)


def test_sideband_level():
    # 1 MHz of deviation at 10 MHz: beta 0.1, each sideband 0.05 of the carrier
    assert noise_char.sideband_dbc(1e6, 10e6) == pytest.approx(20 * math.log10(0.05))
    with pytest.raises(MeasureError):
        noise_char.sideband_dbc(0.0, 10e6)
    with pytest.raises(MeasureError):
        noise_char.sideband_check("w", "h.spice", "n.spice", 1.2, "coil")
