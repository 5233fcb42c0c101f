import math
import os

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


@pytest.mark.parametrize("low, mid, high", [
    ([7.9e9, 8.0e9, 8.2e9], [8.0e9, 8.1e9, 8.3e9], [8.06e9, 8.27e9, 8.4e9]),
    ([7.9e9, 8.1e9, 8.2e9], [8.0e9, 8.2e9, 8.3e9], [8.17e9, 8.26e9, 8.4e9]),
])
def test_overlap_takes_each_pair_over_its_own_step(low, mid, high):
    print(f"overlaps of 60 and 70 MHz over steps of {(mid[1] - mid[0]) / 1e6:.0f} "
          f"and {(mid[2] - mid[1]) / 1e6:.0f} MHz")

    # 70 MHz over the 200 MHz step, where the 100 MHz step alone would read 0.3 or 0.6
    assert vco_char.band_overlap_steps(low, mid, high) == pytest.approx(0.35)
    reverse = [list(reversed(x)) for x in (low, mid, high)]
    assert vco_char.band_overlap_steps(*reverse) == pytest.approx(0.35)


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


BIAS = {"ivco": 52.5e-6, "ivbuf": 52.4e-6, "iq1": 52.3e-6, "iq2": 52.2e-6}


def test_bench_deck_sets_band_bits_start_and_bias():
    deck = vco_char.bench_deck("h.spice", "n.spice", 5, 0.6, BIAS, vc=0.62)
    assert ".param ctrl_v=0.600000 bit0=1 bit1=0 bit2=1 en_start=1" in deck
    assert ".param ivco_a=5.250000e-05 ivbuf_a=5.240000e-05 iq1_a=5.230000e-05 iq2_a=5.220000e-05" in deck
    assert "v(xamp.vc)=0.620000" in deck
    assert deck.index(".include h.spice") < deck.index(".include n.spice") < deck.index(vco_char.DECK)
    deck = vco_char.bench_deck("h.spice", "n.spice", 2, 0.35, BIAS)
    assert ".param ctrl_v=0.350000 bit0=0 bit1=1 bit2=0 en_start=0" in deck
    assert ".ic" not in deck
    with pytest.raises(MeasureError):
        vco_char.bench_deck("h.spice", "n.spice", 8, 0.6, BIAS)
    with pytest.raises(MeasureError):
        vco_char.bench_deck("h.spice", "n.spice", -1, 0.6, BIAS)


def test_bench_deck_refuses_bad_bias():
    for bias in ({key: value for key, value in BIAS.items() if key != "iq2"}, dict(BIAS, ivco=0.0),
                 dict(BIAS, ivco=-52e-6), dict(BIAS, ivco=float("nan")), dict(BIAS, extra=1e-5)):
        with pytest.raises(MeasureError):
            vco_char.bench_deck("h.spice", "n.spice", 3, 0.6, bias)


def test_bench_circuit_has_the_probed_nets():
    text = open(vco_char.DECK).read()
    for name in ("ctrl_v", "bit0", "bit1", "bit2", "en_start", "Vcore", "Vamp", "Xamp", "Xcore"):
        assert name in text
    bias = open(vco_char.BIAS_DECK).read().lower()
    for name in vco_char.BIAS_OUTPUTS:
        assert f"{{{name}_a}}" in text
        assert f"vsense_{name} bias_{name} {name} 0" in bias


def test_read_bias_needs_every_current():
    good = "".join(f"point {name} {value:.6e}\n" for name, value in BIAS.items())
    assert vco_char.read_bias("ngspice output\n" + good) == pytest.approx(BIAS)
    for log in ("", good.replace("point iq2", "point nothing"), good + "point ivco\n",
                good.replace("5.2200", "x5.2200"), good.replace("5.250000e-05", "-5.250000e-05")):
        with pytest.raises(MeasureError):
            vco_char.read_bias(log)


def test_bias_currents_of_known_sources(tmp_path):
    print("bias run on stand-in cells that source 40, 50, 60 and 70 uA")
    cases = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
    header = tmp_path / "header.spice"
    header.write_text("* header without models\n.param vdd=1.2\n.temp 25\n")
    found = vco_char.bias_currents(str(tmp_path), str(header), os.path.join(cases, "vco_bias_standin.spice"))
    assert found == pytest.approx({"ivco": 40e-6, "ivbuf": 50e-6, "iq1": 60e-6, "iq2": 70e-6}, rel=1e-6)


def steady_wave(amplitude, envelope=None, stop=6e-9, points=12001):
    t = np.linspace(0, stop, points)
    carrier = np.sin(2 * math.pi * 8e9 * t)
    scale = amplitude if envelope is None else amplitude * envelope(t)
    return t, 1.2 + scale / 2 * carrier, 1.2 - scale / 2 * carrier


def test_settled_accepts_steady_and_rejects_ring_down():
    t, vp, vn = steady_wave(0.8)
    assert vco_char.check_settled(t, vp, vn, 3e-9) == pytest.approx(0.8, rel=1e-3)
    t, vp, vn = steady_wave(0.8, lambda t: np.exp(-t / 100e-9))
    with pytest.raises(MeasureError):
        vco_char.check_settled(t, vp, vn, 3e-9)
    t, vp, vn = steady_wave(0.8, lambda t: np.exp(t / 100e-9))
    with pytest.raises(MeasureError):
        vco_char.check_settled(t, vp, vn, 3e-9)


def test_drift_has_sign_and_size():
    # 2 % over 2 ns of a 3 ns window is about 1.33 % from the first to the last nanosecond
    t, vp, vn = steady_wave(0.8, lambda t: 1 + 0.01 * (t - 3e-9) / 1e-9)
    assert vco_char.amplitude_drift(t, vp, vn, 3e-9) == pytest.approx(0.02 / 1.005, rel=0.05)
    t, vp, vn = steady_wave(0.8, lambda t: 1 - 0.01 * (t - 3e-9) / 1e-9)
    assert vco_char.amplitude_drift(t, vp, vn, 3e-9) == pytest.approx(-0.02 / 0.995, rel=0.05)
    with pytest.raises(MeasureError):
        vco_char.amplitude_drift(t, vp, vn, 4.5e-9)
    with pytest.raises(MeasureError):
        vco_char.amplitude_drift(t, vp[:-1], vn[:-1], 3e-9)


def run_data(amplitude=0.8, vpk=0.70, vrep=0.69, stop=6e-9, into_vctrl=0.0, ripple=2e-3, vgb=1.0, gate=0.0,
             conducted=0.0, offsets=(0.0, 0.0)):
    """A settled run. vctrl carries into_vctrl (A) under a 16 GHz ripple of ripple (A) peak, the gate bias node
    sits at vgb with a 16 GHz ripple of 1 mV, each gate swings 0.35 V about vgb plus its offset, and the
    varactors draw gate (A) into their gates and push conducted (A) into vctrl."""
    t, vp, vn = steady_wave(amplitude, stop=stop)
    ramp = np.where(t < 3e-9, 1.0, 0.0)
    carrier = (vp - vn) / amplitude
    second = np.sin(2 * math.pi * 16e9 * t + 0.3)
    data = {
        "time": t, "v(outp)": vp, "v(outn)": vn,
        "v(bufp)": 0.9 + 0.15 * (vp - 1.2), "v(bufn)": 0.9 + 0.15 * (vn - 1.2),
        "i(vcore)": np.full_like(t, -4e-3) - 1e-3 * ramp, "i(vamp)": np.full_like(t, -1e-4),
        "v(xamp.vpk)": np.full_like(t, vpk) + 0.1 * ramp, "v(xamp.vrep)": np.full_like(t, vrep),
        "v(xamp.vc)": np.linspace(0.60, 0.61, t.size),
        "i(vctrl)": into_vctrl + ripple * second,
        "v(xcore.vgb)": vgb + 1e-3 * second,
        "v(xcore.vgp)": vgb + offsets[0] + 0.35 * carrier,
        "v(xcore.vgn)": vgb + offsets[1] - 0.35 * carrier,
    }
    # each varactor's gate current peaks with its gate, and its source and drain share the conducted current
    for name, sign in zip(vco_char.GATE_CURRENTS, (1, -1)):
        data[name] = gate / 2 * (1 + sign * carrier)
    for name in vco_char.CHANNEL_CURRENTS:
        data[name] = np.full_like(t, -conducted / 4) + 1e-4 * second
    return data


def test_measure_run_known_figures():
    result = vco_char.measure_run(run_data(), start=3e-9)
    assert result["frequency"] == pytest.approx(8e9, rel=1e-4)
    assert result["tank_amplitude"] == pytest.approx(0.8, rel=1e-3)
    assert result["buffer_amplitude"] == pytest.approx(0.12, rel=1e-3)
    assert result["core_current"] == pytest.approx(4e-3, rel=1e-3)
    assert result["amp_current"] == pytest.approx(1e-4, rel=1e-3)
    assert result["error"] == pytest.approx(0.01, abs=1e-4)
    assert result["vc"] == pytest.approx(0.61)
    assert abs(result["drift"]) < 1e-3
    swapped = run_data(vpk=0.69, vrep=0.70)
    assert vco_char.measure_run(swapped, start=3e-9)["error"] == pytest.approx(-0.01, abs=1e-4)


def test_measure_run_dc_current_into_vctrl_over_whole_periods():
    print("0.3 uA into vctrl under a 2 mA ripple, both signs, the window starting mid-period")
    for into in (0.3e-6, -0.3e-6, 0.0):
        result = vco_char.measure_run(run_data(into_vctrl=into), start=3.03e-9)
        assert result["vctrl_current"] == pytest.approx(into, abs=2e-9)
    # a plain mean over the same window keeps most of a charge swing of the ripple
    data = run_data(into_vctrl=0.3e-6)
    window = data["time"] >= 3.03e-9
    plain = np.trapezoid(data["i(vctrl)"][window], data["time"][window]) / (data["time"][-1] - 3.03e-9)
    assert abs(plain - 0.3e-6) > 1e-6


def test_measure_run_gate_current_and_drop():
    print("1 nA of gate current through 330 kohm, with the node preset at its loaded value")
    loaded = 1.0 - 1e-9 * 330e3
    result = vco_char.measure_run(run_data(vgb=loaded, gate=1e-9, conducted=0.8e-9), start=3e-9, quiet=1.0)
    assert result["gate_current"] == pytest.approx(1e-9, rel=1e-4)
    assert result["vctrl_conduction"] == pytest.approx(0.8e-9, rel=1e-4)
    assert result["gate_bias_drop"] == pytest.approx(1e-9 * 330e3, abs=2e-6)
    # without a quiet value the run's first sample of the node stands for it
    data = run_data(vgb=loaded)
    data["v(xcore.vgb)"][0] = 1.0
    assert vco_char.measure_run(data, start=3e-9)["gate_bias_drop"] == pytest.approx(0.33e-3, abs=2e-6)
    # each gate's error against the node
    result = vco_char.measure_run(run_data(offsets=(2e-3, -1e-3)), start=3e-9)
    assert result["gate_error"] == pytest.approx([2e-3, -1e-3], abs=2e-6)
    assert result["gate_offset_error"] == pytest.approx([2e-3, -1e-3], abs=2e-6)


def test_measure_run_garbled_fails():
    for name in ("i(vctrl)", "v(xcore.vgb)", vco_char.GATE_CURRENTS[1], vco_char.CHANNEL_CURRENTS[0]):
        data = run_data()
        del data[name]
        with pytest.raises(MeasureError, match="lacks"):
            vco_char.measure_run(data, start=3e-9)
    data = run_data()
    data["i(vctrl)"][-5] = float("nan")
    with pytest.raises(MeasureError):
        vco_char.measure_run(data, start=3e-9)


def test_period_mean_and_whole_periods():
    t = np.linspace(0, 1e-9, 2001)
    diff = np.sin(2 * math.pi * 8e9 * t)
    span = vco_char.whole_periods(t, diff, 0.1e-9)
    assert span[0] == pytest.approx(0.125e-9, abs=1e-15) and span[1] == pytest.approx(1e-9, abs=1e-15)
    assert vco_char.whole_periods(t, diff, 0.95e-9) is None
    assert vco_char.period_mean(t, 3 + diff, span) == pytest.approx(3, abs=1e-6)
    assert vco_char.period_mean(t, t, (0.2e-9, 0.4e-9)) == pytest.approx(0.3e-9)
    with pytest.raises(MeasureError):
        vco_char.period_mean(t, t, (0.4e-9, 1.2e-9))
    with pytest.raises(MeasureError):
        vco_char.period_mean(t, t[:-1], (0.2e-9, 0.4e-9))


def test_gate_start_error_extrapolates_a_decay():
    print("an error that halves from 2 to 4 ns started at four times the early one at 0 ns")
    assert vco_char.gate_start_error(2e-3, 1e-3, 2e-9, 4e-9, swing_time=0.0) == pytest.approx(4e-3)
    assert vco_char.gate_start_error(-2e-3, -1e-3, 2e-9, 4e-9, swing_time=0.0) == pytest.approx(-4e-3)
    # capped ratio, the settled error where it grows, and the early one where it changes sign
    assert vco_char.gate_start_error(2e-3, 1e-6, 2e-9, 4e-9, swing_time=0.0) == pytest.approx(2e-3 * 8)
    assert vco_char.gate_start_error(2e-3, -1e-3, 2e-9, 4e-9) == 2e-3
    assert vco_char.gate_start_error(1e-3, 2e-3, 2e-9, 4e-9) == 2e-3
    with pytest.raises(MeasureError):
        vco_char.gate_start_error(1e-3, 2e-3, 4e-9, 2e-9)
    with pytest.raises(MeasureError):
        vco_char.gate_start_error(float("nan"), 2e-3, 2e-9, 4e-9)


def test_next_gates_learns_offsets_and_the_loaded_node():
    quiet = {"vgb": 1.0, "resistance": 330e3}
    gates = {"offsets": (0.05, -0.03), "current": 0.5e-9, "step": 0.0}
    presets = vco_char.gate_presets(quiet, gates)
    assert presets == pytest.approx({"xcore.vgb": 1.0 - 0.165e-3, "xcore.vgp": 1.05 - 0.165e-3,
                                     "xcore.vgn": 0.97 - 0.165e-3})
    # the run drew 1 nA and its node sat 0.1 mV below where 1 nA puts it
    result = {"gate_error": [0.1e-3, -0.2e-3], "gate_offset_error": [1e-3, -2e-3], "gate_current": 1e-9,
              "gate_bias_drop": 0.43e-3}
    state, settled = vco_char.next_gates(gates, result, quiet)
    assert state["offsets"] == pytest.approx((0.049, -0.028))
    assert state["current"] == 1e-9 and state["step"] == pytest.approx(0.1e-3)
    assert settled
    assert vco_char.gate_presets(quiet, state)["xcore.vgb"] == pytest.approx(1.0 - 0.33e-3 + 0.1e-3)
    assert set(vco_char.gate_presets(quiet, state, "xtop.")) == {"xtop.xcore.vgb", "xtop.xcore.vgp", "xtop.xcore.vgn"}
    assert not vco_char.next_gates(gates, dict(result, gate_error=[0.6e-3, 0.0]), quiet)[1]
    assert not vco_char.next_gates(gates, dict(result, gate_bias_drop=0.73e-3), quiet)[1]


def test_read_quiet_known_answer_and_garbled():
    assert vco_char.read_quiet("x\npoint quiet 1.0\npoint loaded 0.967\n") == pytest.approx(
        {"vgb": 1.0, "resistance": 330e3})
    for log in ("point quiet 1.0\n", "point quiet 1.0\npoint loaded 1.1\n", "point quiet 2.5\npoint loaded 2.4\n",
                "point quiet 1.0\npoint loaded x\n", "point quiet 1.0\npoint loaded 0.9\npoint other 1\n"):
        with pytest.raises(MeasureError):
            vco_char.read_quiet(log)


def test_quiet_point_of_a_known_divider(tmp_path):
    print("gate bias node of a stand-in core: vdd/2 through 50 kohm")
    cases = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
    header = tmp_path / "header.spice"
    header.write_text("* header without models\n.param vdd=1.2\n.temp 25\n")
    found = vco_char.quiet_point(str(tmp_path), str(header), os.path.join(cases, "vco_quiet_standin.spice"), 0.6,
                                 BIAS)
    assert found == pytest.approx({"vgb": 0.6, "resistance": 50e3}, rel=1e-6)


def test_bench_deck_presets_the_gate_bias():
    presets = {"xcore.vgb": 1.0123456, "xcore.vgp": 1.05, "xcore.vgn": 0.98}
    deck = vco_char.bench_deck("h.spice", "n.spice", 5, 0.6, BIAS, vc=0.62, presets=presets)
    for node, value in presets.items():
        assert f".ic v({node})={value:.6f}" in deck
    assert "save all " + " ".join(vco_char.GATE_CURRENTS + vco_char.CHANNEL_CURRENTS) in deck
    assert deck.index("save all") < deck.index("tran ")
    with pytest.raises(MeasureError):
        vco_char.bench_deck("h.spice", "n.spice", 5, 0.6, BIAS, presets=presets)
    with pytest.raises(MeasureError):
        vco_char.bench_deck("h.spice", "n.spice", 5, 0.6, BIAS, vc=0.62, presets={"xcore.vgb": float("nan")})


def test_measure_run_without_oscillation_has_no_frequency():
    result = vco_char.measure_run(run_data(amplitude=0.01), start=3e-9)
    assert result["frequency"] is None and result["drift"] is None
    with pytest.raises(MeasureError):
        vco_char.measure_run(run_data(), start=5.999e-9)


def test_next_control_converges_on_a_known_loop():
    # error rises 2 V per volt of vc and is zero at 0.655 V
    def error(vc):
        return 2.0 * (vc - 0.655) + 0.3 * (vc - 0.655) ** 2

    history = [(0.6, error(0.6))]
    for _ in range(6):
        vc = vco_char.next_control(history)
        history.append((vc, error(vc)))
    assert history[-1][0] == pytest.approx(0.655, abs=1e-4)


def test_next_control_direction_and_limits():
    assert vco_char.next_control([(0.6, 0.04)], assumed_slope=-4.0) == pytest.approx(0.61)
    assert vco_char.next_control([(0.6, -0.04)], assumed_slope=-4.0) == pytest.approx(0.59)
    assert vco_char.next_control([(0.6, 0.04)], assumed_slope=4.0) == pytest.approx(0.59)
    assert vco_char.next_control([(0.6, -4.0)]) == pytest.approx(0.6 + vco_char.MAX_VC_STEP_V)
    assert vco_char.next_control([(0.6, 4.0)]) == pytest.approx(0.6 - vco_char.MAX_VC_STEP_V)
    assert vco_char.next_control([(0.6, 0.02)], assumed_slope=-1.0) == pytest.approx(0.62)
    # a secant that leaves the bracket is replaced by its middle
    assert vco_char.next_control([(0.6, 0.01), (0.7, -0.01), (0.65, 0.001)], assumed_slope=-1.0) < 0.7
    assert vco_char.next_control([(0.6, 0.01), (0.7, -0.01), (0.62, 0.002), (0.63, 0.0019)],
                                 assumed_slope=-1.0) == pytest.approx(0.665)
    assert vco_char.next_control([(0.6, -0.01), (0.7, 0.01), (0.62, -0.002), (0.63, -0.0019)]) == pytest.approx(0.665)
    # a secant against the assumed sign is not taken
    assert vco_char.next_control([(0.6, 0.01), (0.7, -0.01)], assumed_slope=1.0) == pytest.approx(0.71)
    with pytest.raises(MeasureError):
        vco_char.next_control([(0.6, 0.01)], assumed_slope=0.0)
    with pytest.raises(MeasureError):
        vco_char.next_control([])
    with pytest.raises(MeasureError):
        vco_char.next_control([(0.6, float("nan"))])


def test_largest_step_near_picks_the_worst_in_range():
    mid = [7.5e9, 7.65e9, 7.78e9, 7.90e9, 8.05e9, 8.17e9, 8.31e9, 8.50e9]
    # 7.5 to 7.65 and 8.31 to 8.5 lie outside 7.8 to 8.2 GHz, 7.65 to 7.78 does not reach it
    assert vco_char.largest_step_near(mid) == pytest.approx(150e6)
    assert vco_char.largest_step_near(list(reversed(mid))) == pytest.approx(150e6)
    mid[5] = 8.14e9
    assert vco_char.largest_step_near(mid) == pytest.approx(170e6)
    assert vco_char.largest_step_near(mid, 7.0e9, 9.0e9) == pytest.approx(190e6)


def test_largest_step_near_garbled_fails():
    with pytest.raises(MeasureError):
        vco_char.largest_step_near([7.0e9, 7.1e9])
    with pytest.raises(MeasureError):
        vco_char.largest_step_near([7.9e9, 7.9e9, 8.1e9])
    with pytest.raises(MeasureError):
        vco_char.largest_step_near([7.9e9, float("nan")])
    with pytest.raises(MeasureError):
        vco_char.largest_step_near([7.9e9, 8.0e9], 8.2e9, 7.8e9)


def test_window_slopes_known_answer_and_worst():
    slopes = vco_char.window_slopes([7.8e9, 7.9e9], [8.0e9, 8.1e9], [8.18e9, 8.35e9], 0.35, 0.6, 0.85)
    assert slopes[0] == pytest.approx((800e6, 720e6))
    assert slopes[1] == pytest.approx((800e6, 1000e6))
    assert vco_char.smallest_slope(slopes) == pytest.approx(720e6)
    assert vco_char.smallest_slope([(900e6, 700e6), (650e6, 800e6)]) == pytest.approx(650e6)
    assert vco_char.smallest_slope([(650e6, 800e6), (900e6, 700e6)]) == pytest.approx(650e6)
    falling = vco_char.window_slopes([8.1e9, 8.0e9], [8.0e9, 8.1e9], [8.2e9, 8.3e9], 0.35, 0.6, 0.85)
    assert falling[0][0] == pytest.approx(-400e6)
    uneven = vco_char.window_slopes([7.76e9, 7.88e9], [8.0e9, 8.1e9], [8.18e9, 8.26e9], 0.3, 0.6, 0.8)
    assert np.array(uneven) == pytest.approx(np.array([[800e6, 900e6], [733.3e6, 800e6]]), rel=1e-4)


def test_window_slopes_garbled_fails():
    with pytest.raises(MeasureError):
        vco_char.window_slopes([7.8e9], [8.0e9, 8.1e9], [8.2e9, 8.3e9], 0.35, 0.6, 0.85)
    with pytest.raises(MeasureError):
        vco_char.window_slopes([7.8e9, 7.9e9], [8.0e9, 8.1e9], [8.2e9, 8.3e9], 0.85, 0.6, 0.35)
    with pytest.raises(MeasureError):
        vco_char.smallest_slope([])
    with pytest.raises(MeasureError):
        vco_char.smallest_slope([(1e9, float("nan"))])


def test_worst_amplitude_either_side():
    assert vco_char.worst_amplitude([0.78, 0.86, 0.75]) == pytest.approx(0.86)
    assert vco_char.worst_amplitude([0.75, 0.86, 0.78]) == pytest.approx(0.86)
    assert vco_char.worst_amplitude([0.81, 0.73, 0.85]) == pytest.approx(0.73)
    assert vco_char.worst_amplitude([0.85, 0.73, 0.81]) == pytest.approx(0.73)
    with pytest.raises(MeasureError):
        vco_char.worst_amplitude([])
    with pytest.raises(MeasureError):
        vco_char.worst_amplitude([0.8, float("nan")])


def test_header_temp(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* fast\n.temp -40\n.param vdd=1.26\n")
    assert vco_char.header_temp(str(header)) == pytest.approx(-40)
    header.write_text("* fast\n.TEMP 125\n.param vdd=1.26\n")
    assert vco_char.header_temp(str(header)) == pytest.approx(125)
    for garbled in ("* garbled\n.param vdd=1.26\n", "* fast\n.temp -40\n.temp 125\n", "* fast\n.temp -40\n.TEMP 125\n"):
        header.write_text(garbled)
        with pytest.raises(MeasureError):
            vco_char.header_temp(str(header))


def test_run_points_keeps_order_and_seeds_groups(monkeypatch):
    calls = []

    timings = []

    def fake(workdir, header, netlist, band, vctrl, temp=None, vc=None, slope=None, timing=None, gates=None):
        calls.append((band, vctrl, temp, vc, slope))
        timings.append(timing)
        return {"start_vc": 0.5 + band / 100 + vctrl / 1000, "slope": -2.0 - band, "frequency": 8e9 + band * 1e8 + vctrl,
                "tank_amplitude": 0.8, "runs": 1}

    monkeypatch.setattr(vco_char, "settle_point", fake)
    points = [(3, 0.6, None), (3, 0.35, None), (5, 0.6, None), (5, 0.85, None), (3, 0.6, -40)]
    results = vco_char.run_points("unused", "h", "n", points, workers=1)
    assert [r["frequency"] for r in results] == [8e9 + b * 1e8 + v for b, v, _ in points]
    by_point = {(b, v, t): (vc, slope) for b, v, t, vc, slope in calls}
    assert by_point[(3, 0.6, None)] == (None, None)
    assert by_point[(3, 0.35, None)] == pytest.approx((0.5 + 0.03 + 0.0006, -5.0))
    assert by_point[(5, 0.6, None)] == pytest.approx((0.5 + 0.03 + 0.00035, -5.0))
    assert by_point[(5, 0.85, None)] == pytest.approx((0.5 + 0.05 + 0.0006, -7.0))
    assert by_point[(3, 0.6, -40)] == pytest.approx((0.5 + 0.03 + 0.00035, -5.0))
    calls.clear()
    vco_char.run_points("unused", "h", "n", points[:1], workers=1, start=(0.7, -1.0))
    assert calls == [(3, 0.6, None, 0.7, -1.0)]

    # the bench's own timing by default, another when asked
    assert set(timings) == {(vco_char.STOP_S, vco_char.SETTLE_S, vco_char.MAX_STEP_S)}
    timings.clear()
    vco_char.run_points("unused", "h", "n", points[:1], workers=1, start=(0.7, -1.0), timing=vco_char.TRACK_TIMING)
    assert timings == [vco_char.TRACK_TIMING]


def fake_simulate(error_of, drift=0.0, amplitude=0.8, calls=None):
    def simulate(workdir, header, netlist, band, vctrl, temp=None, vc=None, *timing, gates=None, bench=vco_char.VCO_BENCH):
        vc = 0.6 if vc is None else vc
        if calls is not None:
            calls.append((band, vctrl, temp, vc, timing))
        return {"start_vc": vc, "error": error_of(vc), "frequency": 8e9 + band * 1e8 + vctrl * 1e9,
                "tank_amplitude": amplitude, "drift": drift}
    return simulate


def test_settle_point_converges_and_reports_slope(monkeypatch):
    monkeypatch.setattr(vco_char, "simulate", fake_simulate(lambda vc: 2.0 * (vc - 0.55)))
    result = vco_char.settle_point("unused", "h", "n", 4, 0.6)
    assert abs(result["error"]) <= vco_char.ERROR_TOLERANCE_V
    assert result["start_vc"] == pytest.approx(0.55, abs=1e-3)
    assert result["slope"] == pytest.approx(2.0)
    assert 2 <= result["runs"] <= 4


def test_settle_point_failures(monkeypatch):
    monkeypatch.setattr(vco_char, "simulate", fake_simulate(lambda vc: 0.5))
    with pytest.raises(MeasureError, match="did not settle"):
        vco_char.settle_point("unused", "h", "n", 4, 0.6)
    monkeypatch.setattr(vco_char, "simulate", fake_simulate(lambda vc: 0.0, drift=0.015))
    with pytest.raises(MeasureError, match="moves"):
        vco_char.settle_point("unused", "h", "n", 4, 0.6)
    monkeypatch.setattr(vco_char, "simulate", fake_simulate(lambda vc: 0.0, drift=-0.015))
    with pytest.raises(MeasureError, match="moves"):
        vco_char.settle_point("unused", "h", "n", 4, 0.6)
    monkeypatch.setattr(vco_char, "simulate", fake_simulate(lambda vc: 0.0, amplitude=0.05))
    with pytest.raises(MeasureError):
        vco_char.settle_point("unused", "h", "n", 4, 0.6)


def test_settle_point_repeats_a_run_whose_gates_moved(monkeypatch):
    print("amp_ctrl at rest at once, the gates settled on the third run, from the state each run left")
    calls = []

    def simulate(workdir, header, netlist, band, vctrl, temp=None, vc=None, *timing, gates=None, bench=vco_char.VCO_BENCH):
        calls.append((vc, gates))
        count = len(calls)
        return {"start_vc": vc, "error": 0.5e-3, "frequency": 8e9, "tank_amplitude": 0.8, "drift": 0.0,
                "gate_error": [1e-3, 0.0], "gates": {"run": count}, "gate_settled": count >= 3}

    monkeypatch.setattr(vco_char, "simulate", simulate)
    result = vco_char.settle_point("unused", "h", "n", 4, 0.6, vc=0.55, gates={"run": 0})
    assert calls == [(0.55, {"run": 0}), (0.55, {"run": 1}), (0.55, {"run": 2})]
    assert result["runs"] == 3 and result["gates"] == {"run": 3}
    calls.clear()
    monkeypatch.setattr(vco_char, "simulate",
                        lambda *args, **kwargs: dict(simulate(*args, **kwargs), gate_settled=False))
    with pytest.raises(MeasureError, match="gates did not settle"):
        vco_char.settle_point("unused", "h", "n", 4, 0.6, vc=0.55, runs=3)


def test_predict_gates_order():
    states = {(0.6, None): "mid", (0.35, None): "low", (0.6, 125): "mid hot"}
    assert vco_char.predict_gates(states, 0.6, 125, "latest") == "mid hot"
    assert vco_char.predict_gates(states, 0.35, 125, "latest") == "low"
    assert vco_char.predict_gates(states, 0.85, 125, "latest") == "mid hot"
    assert vco_char.predict_gates(states, 0.85, -40, "latest") == "latest"
    assert vco_char.predict_gates({}, 0.6, None, None) is None


def test_predict_control_from_a_neighbour_band_and_its_difference():
    settled = {(0, 0.6, None): 0.55, (0, 0.35, None): 0.45, (1, 0.6, None): 0.556}
    for table in (settled, dict(reversed(list(settled.items())))):
        # band 1 at vlo: band 0 at vlo, moved by the two bands' difference at vmid
        assert vco_char.predict_control(table, (1, 0.35, None), None) == pytest.approx(0.456)
        # band 2 at vmid: the line through bands 0 and 1
        assert vco_char.predict_control(table, (2, 0.6, None), None) == pytest.approx(0.562)
        # band 0 at vhi: along the slope from vlo to vmid, 0.4 V per volt
        assert vco_char.predict_control(table, (0, 0.85, None), None) == pytest.approx(0.65)
        # another temperature starts from the corner's own point
        assert vco_char.predict_control(table, (1, 0.6, -40), None) == pytest.approx(0.556)


def test_predict_control_defaults():
    assert vco_char.predict_control({}, (0, 0.6, None), 0.61) == 0.61
    assert vco_char.predict_control({}, (0, 0.6, None), None) is None
    settled = {(4, 0.6, None): 0.55}
    assert vco_char.predict_control(settled, (4, 0.6, None), None) == 0.55
    assert vco_char.predict_control(settled, (4, 0.35, None), None) == pytest.approx(0.55 - 0.25 * vco_char.TRACK_CONTROL_GAIN)
    assert vco_char.predict_control(settled, (2, 0.35, 125), None) == 0.55
    assert vco_char.predict_control(settled, (7, 0.6, None), None) == pytest.approx(0.55 + 3 * vco_char.TRACK_BAND_GAIN)
    assert vco_char.predict_control(settled, (1, 0.6, None), None) == pytest.approx(0.55 - 3 * vco_char.TRACK_BAND_GAIN)


def rest_of(band, vctrl, temp):
    return 0.5 + 0.004 * band + 0.2 * (vctrl - 0.6) + (0.0 if temp is None else -0.0005 * (temp - 25))


def test_track_points_settles_each_point_in_order_with_few_runs(monkeypatch):
    calls = []
    points = [(band, v, None) for band in range(8) for v in (0.6, 0.35, 0.85)] + [(band, 0.6, 125) for band in range(8)]

    def simulate(workdir, header, netlist, band, vctrl, temp=None, vc=None, *timing, gates=None, bench=vco_char.VCO_BENCH):
        vc = 0.6 if vc is None else vc
        calls.append((band, vctrl, temp, vc, timing))
        return {"start_vc": vc, "error": 1.1 * (vc - rest_of(band, vctrl, temp)), "frequency": 8e9 + band * 1e8 + vctrl * 1e9,
                "tank_amplitude": 0.8, "drift": 0.0}

    monkeypatch.setattr(vco_char, "simulate", simulate)
    results = vco_char.track_points("unused", "h", "n", points, report=print, vc=0.6)
    assert [r["frequency"] for r in results] == [8e9 + b * 1e8 + v * 1e9 for b, v, _ in points]
    for (band, vctrl, temp), result in zip(points, results):
        assert result["start_vc"] == pytest.approx(rest_of(band, vctrl, temp), abs=vco_char.ERROR_TOLERANCE_V / 1.1)
    print(f"{len(calls)} runs for {len(points)} points")
    assert len(calls) <= len(points) + 8
    assert {timing for *_, timing in calls} == {vco_char.TRACK_TIMING}
    calls.clear()
    vco_char.track_points("unused", "h", "n", points[:2], vc=0.6, timing=(4e-9, 2e-9, 2.5e-12))
    assert {timing for *_, timing in calls} == {(4e-9, 2e-9, 2.5e-12)}


def test_rest_control_known_answer():
    print("amp_ctrl rest point from one run")
    assert vco_char.rest_control(0.55, -3.03e-3, 0.953) == pytest.approx(0.55 + 3.03e-3 / 0.953)
    assert vco_char.rest_control(0.55, 10e-3, 0.5) == pytest.approx(0.53)
    assert vco_char.rest_control(0.55, 10e-3, 1.0) == pytest.approx(0.54)
    assert vco_char.rest_control(0.55, 0.0, 1.0) == 0.55
    for bad in ((0.55, 1e-3, 0.0), (0.55, 1e-3, -0.5), (float("nan"), 1e-3, 1.0), (0.55, None, 1.0)):
        with pytest.raises(MeasureError):
            vco_char.rest_control(*bad)


def test_track_points_starts_from_the_rest_point_of_the_run_before(monkeypatch):
    print("a repeated point starts where the accepted run's error points")
    calls = []

    def simulate(workdir, header, netlist, band, vctrl, temp=None, vc=None, *timing, gates=None, bench=vco_char.VCO_BENCH):
        calls.append(vc)
        return {"start_vc": vc, "error": vco_char.TRACK_SLOPE * (vc - 0.5015), "frequency": 8e9, "tank_amplitude": 0.8,
                "drift": 0.0}

    monkeypatch.setattr(vco_char, "simulate", simulate)
    vco_char.track_points("unused", "h", "n", [(3, 0.6, None), (4, 0.6, None)], vc=0.5)
    # 1.5 mV of error is within the tolerance, so band 3 takes one run; band 4 starts from 0.5015 V plus a band
    assert calls[0] == 0.5
    assert calls[1] == pytest.approx(0.5015 + vco_char.TRACK_BAND_GAIN)


def test_track_points_fails_a_point_whose_amplitude_moves(monkeypatch):
    monkeypatch.setattr(vco_char, "simulate", fake_simulate(lambda vc: 0.0, drift=0.011))
    with pytest.raises(MeasureError, match="moves"):
        vco_char.track_points("unused", "h", "n", [(0, 0.6, None)], vc=0.6)
    monkeypatch.setattr(vco_char, "simulate", fake_simulate(lambda vc: 0.5))
    with pytest.raises(MeasureError, match="did not settle"):
        vco_char.track_points("unused", "h", "n", [(0, 0.6, None)], vc=0.6)


def test_first_control_follows_the_supply(tmp_path, monkeypatch):
    assert vco_char.first_control(1.2) == pytest.approx(0.50)
    assert vco_char.first_control(1.14) == pytest.approx(0.587)
    assert vco_char.first_control(1.26) == pytest.approx(0.413)
    header = tmp_path / "header.spice"
    header.write_text("* fast\n.temp -40\n.param vdd=1.26\n")
    calls = []
    monkeypatch.setattr(vco_char, "simulate", fake_simulate(lambda vc: 0.0, calls=calls))
    vco_char.track_points(str(tmp_path), str(header), "n", [(0, 0.6, None)])
    assert calls[0][3] == pytest.approx(0.413)


NODE_ONLY = vco_char.Bench("benches/core.spice", device_currents=False)


def test_node_only_bench_deck_reads_node_voltages_alone():
    print("a bench without device currents includes its own deck and saves no device vector")
    deck = vco_char.bench_deck("h.spice", "n.spice", 3, 0.6, BIAS, vc=0.62, bench=NODE_ONLY)
    assert ".include benches/core.spice" in deck and vco_char.DECK not in deck
    assert "save all" not in deck and "@n." not in deck
    assert "wrdata wave.txt " + " ".join(vco_char.NODE_VECTORS) in deck
    assert vco_char.bench_vectors(NODE_ONLY) == vco_char.NODE_VECTORS
    assert vco_char.bench_vectors(vco_char.VCO_BENCH) == vco_char.VECTORS
    own_bias = vco_char.Bench("benches/core.spice", False, "run/core_bias.spice")
    deck = vco_char.bias_deck("h.spice", "n.spice", bench=own_bias)
    assert ".include run/core_bias.spice" in deck and vco_char.BIAS_DECK not in deck
    assert vco_char.BIAS_DECK in vco_char.bias_deck("h.spice", "n.spice", bench=NODE_ONLY)
    for writer in (vco_char.bias_deck("h.spice", "n.spice", bench=NODE_ONLY),
                   vco_char.quiet_deck("h.spice", "n.spice", 0.6, BIAS, bench=NODE_ONLY)):
        assert ".include benches/core.spice" in writer and vco_char.DECK not in writer


def test_measure_run_node_only_leaves_the_device_currents_unknown():
    print("a node-only run measures the tank as a full one does, and gives no gate or conduction current")
    data = run_data(gate=1e-9, conducted=0.8e-9)
    for name in vco_char.GATE_CURRENTS + vco_char.CHANNEL_CURRENTS:
        del data[name]
    result = vco_char.measure_run(data, start=3e-9, quiet=1.0, bench=NODE_ONLY)
    assert result["frequency"] == pytest.approx(8e9, rel=1e-4)
    assert result["tank_amplitude"] == pytest.approx(0.8, rel=1e-3)
    assert result["gate_current"] is None and result["vctrl_conduction"] is None
    with pytest.raises(MeasureError, match="lacks"):
        vco_char.measure_run(data, start=3e-9, quiet=1.0)
    del data["v(xcore.vgn)"]
    with pytest.raises(MeasureError, match="lacks"):
        vco_char.measure_run(data, start=3e-9, quiet=1.0, bench=NODE_ONLY)


def test_next_gates_counts_no_gate_current_when_unknown():
    print("an unknown gate current leaves the bias node at its unloaded value")
    quiet = {"vgb": 1.0, "resistance": 330e3}
    result = {"gate_offset_error": [0.0, 0.0], "gate_error": [0.0, 0.0], "gate_current": None,
              "gate_bias_drop": -0.2e-3}
    state, settled = vco_char.next_gates({"offsets": (0.01, -0.01), "current": 0.0, "step": 0.0}, result, quiet)
    assert state["current"] == 0.0
    assert state["step"] == pytest.approx(-0.2e-3)
    assert settled
    result["gate_current"] = 1e-9
    state, settled = vco_char.next_gates({"offsets": (0.01, -0.01), "current": 0.0, "step": 0.0}, result, quiet)
    assert state["step"] == pytest.approx(-0.2e-3 - 0.33e-3)
    assert not settled


def test_track_points_hands_its_bench_to_every_run(monkeypatch, tmp_path):
    print("each settled point runs on the bench it was given")
    seen = []

    def simulate(workdir, header, netlist, band, vctrl, temp=None, vc=None, *timing, gates=None,
                 bench=vco_char.VCO_BENCH):
        seen.append(bench)
        return {"start_vc": vc, "error": 0.0, "frequency": 8e9 + band * 1e8, "tank_amplitude": 0.8,
                "drift": 0.0, "gate_settled": True}

    monkeypatch.setattr(vco_char, "simulate", simulate)
    monkeypatch.setattr(vco_char, "header_vdd", lambda header: 1.2)
    results = vco_char.track_points(str(tmp_path), "h.spice", "n.spice", [(0, 0.8, None), (7, 0.8, None)],
                                    bench=NODE_ONLY)
    assert [r["frequency"] for r in results] == [8e9, 8.7e9]
    assert seen == [NODE_ONLY, NODE_ONLY]
