import cmath
import math

import numpy as np
import pytest

from healq import amp_loop
from healq.measure import MeasureError


def stages(k=2 * math.pi * 2e3, fp=6e3, leak=0.0, kd=0.35, ka=2.0):
    """An integrator with one filter pole whose loop constant is k in 1/s."""
    return {"detector_gain": kd, "tail_gain": ka, "integrator_gain": -k / (kd * ka),
            "integrator_leak_hz": leak, "filter_pole_hz": fp}


def closed_form(k, fp):
    """Crossover and margin of k / (s (1 + s / wf)): |L| = 1 at w^2 (1 + w^2 / wf^2) = k^2."""
    wf = 2 * math.pi * fp
    w = wf * math.sqrt((math.sqrt(1 + 4 * k * k / (wf * wf)) - 1) / 2)
    return w / (2 * math.pi), 90 - math.degrees(math.atan(w / wf))


def test_open_loop_reads_like_its_equation():
    s = stages()
    f = 3e3
    expected = 2 * math.pi * 2e3 / (2j * math.pi * f) / (1 + 1j * f / 6e3)
    assert amp_loop.open_loop(f, s) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("k_hz, fp", [(2e3, 6e3), (1e3, 10e3), (4e3, 8e3), (3e3, 3e3)])
def test_crossover_and_margin_known_answer(k_hz, fp):
    k = 2 * math.pi * k_hz
    fc, margin = amp_loop.crossover(stages(k, fp))
    expected_fc, expected_margin = closed_form(k, fp)
    print(f"crossover {fc:.1f} Hz, margin {margin:.2f} deg, closed form {expected_fc:.1f} Hz, {expected_margin:.2f} deg")
    assert fc == pytest.approx(expected_fc, rel=1e-6)
    assert margin == pytest.approx(expected_margin, abs=1e-4)


def test_first_order_loop_settles_in_ln100_time_constants():
    k = 2 * math.pi * 2e3
    settle = amp_loop.settling_time(stages(k, math.inf))
    print(f"first-order loop settles to 1 % in {settle * 1e6:.2f} us")
    assert settle == pytest.approx(math.log(100) / k, rel=1e-6)
    # a leak adds to the loop constant of a first-order loop
    leak = 50.0
    assert amp_loop.settling_time(stages(k, math.inf, leak)) == pytest.approx(
        math.log(100) / (k + 2 * math.pi * leak), rel=1e-6)


def test_two_pole_step_response_matches_a_direct_integration():
    s = stages(2 * math.pi * 3e3, 5e3, 20.0)
    k = amp_loop.loop_constant(s)
    w0, wf = 2 * math.pi * 20.0, 2 * math.pi * 5e3
    # y'' + (w0 + wf) y' + wf (w0 + k) y = k wf, normalised by the final value
    dt, y, v = 1e-9, 0.0, 0.0
    final = k / (w0 + k)
    t_end = 4e-4
    for _ in range(int(t_end / dt)):
        a = k * wf - (w0 + wf) * v - wf * (w0 + k) * y
        v += a * dt
        y += v * dt
    assert amp_loop.step_response(s, [t_end])[0] == pytest.approx(y / final, rel=1e-3)


def test_a_swapped_sign_is_refused():
    s = stages()
    s["integrator_gain"] = -s["integrator_gain"]
    with pytest.raises(MeasureError, match="positive feedback"):
        amp_loop.crossover(s)
    s = stages()
    s["tail_gain"] = -s["tail_gain"]
    with pytest.raises(MeasureError, match="positive feedback"):
        amp_loop.settling_time(s)


def test_a_factor_of_two_shows():
    base = stages(2 * math.pi * 2e3, 6e3)
    double = dict(base, detector_gain=2 * base["detector_gain"])
    fc1, pm1 = amp_loop.crossover(base)
    fc2, pm2 = amp_loop.crossover(double)
    assert fc2 / fc1 > 1.5
    assert pm2 < pm1 - 5
    assert abs(amp_loop.open_loop(1e6, double) / amp_loop.open_loop(1e6, base)) == pytest.approx(2)
    assert amp_loop.settling_time(stages(2 * math.pi * 1e3, math.inf)) == pytest.approx(
        2 * amp_loop.settling_time(stages(2 * math.pi * 2e3, math.inf)), rel=1e-6)


@pytest.mark.parametrize("key, value", [("detector_gain", float("nan")), ("tail_gain", None), ("integrator_gain", "1"),
                                        ("detector_gain", -0.3), ("filter_pole_hz", 0.0), ("integrator_leak_hz", -1.0),
                                        ("integrator_gain", float("inf")), ("tail_gain", True)])
def test_garbled_stages_fail(key, value):
    s = stages()
    s[key] = value
    with pytest.raises(MeasureError):
        amp_loop.crossover(s)
    with pytest.raises(MeasureError):
        amp_loop.check_stages({k: v for k, v in stages().items() if k != key})


def test_no_crossover_fails():
    s = stages(k=2 * math.pi * 0.5, fp=6e3, leak=10.0)
    with pytest.raises(MeasureError, match="no crossover"):
        amp_loop.crossover(s)


def test_fits_recover_a_pole_and_an_integrator():
    f = np.logspace(1, 7, 61)
    s = 2j * np.pi * f
    g, w0 = -1.4e4, 2 * math.pi * 12.0
    assert amp_loop.fit_integrator(f, g / (s + w0)) == pytest.approx((g, 12.0), rel=1e-6)
    assert amp_loop.fit_filter(f, 1 / (1 + s / (2 * math.pi * 6.3e3))) == pytest.approx(6.3e3, rel=1e-6)


def test_fits_refuse_what_is_not_their_shape():
    f = np.logspace(1, 7, 61)
    s = 2j * np.pi * f
    with pytest.raises(MeasureError):
        amp_loop.fit_integrator(f, -1e4 / (s + 10) / (1 + s / (2 * math.pi * 3e3)))
    with pytest.raises(MeasureError, match="at DC"):
        amp_loop.fit_filter(f, 0.5 / (1 + s / (2 * math.pi * 6e3)))
    with pytest.raises(MeasureError):
        amp_loop.fit_filter(f, 1 + s / (2 * math.pi * 6e3))
    with pytest.raises(MeasureError):
        amp_loop.fit_integrator(f[:2], np.ones(2))
    with pytest.raises(MeasureError):
        amp_loop.fit_integrator(f, np.full(f.size, np.nan))


def test_static_gains_known_answer_and_refusals():
    low = {"vc": 0.50, "amplitude": 0.80, "error": -0.010}
    high = {"vc": 0.53, "amplitude": 0.87, "error": 0.0145}
    kd, ka = amp_loop.static_gains(low, high)
    assert kd == pytest.approx(0.35)
    assert ka == pytest.approx(0.07 / 0.03)
    with pytest.raises(MeasureError):
        amp_loop.static_gains(low, dict(high, vc=0.50))
    with pytest.raises(MeasureError):
        amp_loop.static_gains(low, dict(high, amplitude=0.8005))


def test_read_ac_reads_and_refuses(tmp_path):
    path = tmp_path / "ac.txt"
    rows = ["frequency re0 im0 re1 im1 re2 im2"]
    for f in (10.0, 100.0, 1e6):
        rows.append(f"{f} -1 -2 3 4 5 6")
    path.write_text("\n".join(rows) + "\n")
    f, vc, itail, tailg = amp_loop.read_ac(str(path))
    assert vc[1] == -1 - 2j and tailg[2] == 5 + 6j
    assert amp_loop.at_frequency(f, itail, 1e6) == 3 + 4j
    with pytest.raises(MeasureError):
        amp_loop.at_frequency(f, itail, 2e5)
    path.write_text("\n".join(rows[:1] + ["10 1 2 3 4 5"]) + "\n")
    with pytest.raises(MeasureError):
        amp_loop.read_ac(str(path))
    path.write_text("frequency re0 im0\n10 1 2\n100 1 2\n1000 1 2\n")
    with pytest.raises(MeasureError):
        amp_loop.read_ac(str(path))


def test_margin_sign_convention():
    # a lone integrator has 90 degrees of margin, and each pole costs its own phase at crossover
    fc, margin = amp_loop.crossover(stages(2 * math.pi * 2e3, 1e12))
    assert fc == pytest.approx(2e3, rel=1e-6)
    assert margin == pytest.approx(90, abs=1e-3)
    assert cmath.phase(amp_loop.open_loop(fc, stages(2 * math.pi * 2e3, 1e12))) == pytest.approx(-math.pi / 2, abs=1e-6)


def test_ac_body_drives_vpk_and_holds_vc():
    body = amp_loop.ac_body(0.5321, 0.4876)
    print(body)
    assert "Vpkac xamp.vpk 0 dc 0.532100 ac 1" in body
    assert "Lhold xamp.vc nhold 1e+09" in body
    assert "Vhold nhold 0 dc 0.487600" in body
    assert "wrdata ac.txt re0 im0 re1 im1 re2 im2" in body
    assert "real(v(xamp.vc))" in body and "imag(v(xcore.tailg))" in body and "real(v(itail))" in body


def test_amplitude_run_starts_symmetric_and_averages_whole_cycles(monkeypatch, tmp_path):
    from healq import noise_char
    decks = []
    t = np.arange(0, amp_loop.STOP_S, 2.5e-12)
    wave = 0.4 * np.sin(2 * math.pi * 7.96e9 * t)
    # the detector's 2f ripple only averages out over whole cycles
    vpk = 0.512 + 0.02 * np.cos(4 * math.pi * 7.96e9 * t)
    columns = {"time": t, "v(outp)": 1.2 + wave, "v(outn)": 1.2 - wave, "v(xamp.vpk)": vpk,
               "v(xamp.vrep)": np.full(t.size, 0.5), "v(xamp.vc)": np.full(t.size, 0.45)}
    monkeypatch.setattr(noise_char, "run_deck", lambda folder, name, text: decks.append(text))
    saves = ["v(outp)", "v(outn)", "v(xamp.vpk)", "v(xamp.vrep)", "v(xamp.vc)"]
    monkeypatch.setattr(noise_char, "read_table",
                        lambda path, count: np.column_stack([columns["time"]] + [columns[name] for name in saves]))
    run = amp_loop.amplitude_run(str(tmp_path), "h.spice", "n.spice", 3, 0.6, 0.45)
    assert "Istart outn outp" in decks[0] and ".ic v(outp)" not in decks[0]
    assert ".ic v(xamp.vc)=0.450000" in decks[0]
    assert run["error"] == pytest.approx(0.012, abs=1e-4)
    assert run["amplitude"] == pytest.approx(0.8, rel=1e-3)
    columns["v(outp)"] = columns["v(outn)"] = np.full(t.size, 1.2)
    with pytest.raises(MeasureError):
        amp_loop.amplitude_run(str(tmp_path), "h.spice", "n.spice", 3, 0.6, 0.45)
