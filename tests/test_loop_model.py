"""Loop model tests"""

import math
import os

import numpy as np
import pytest

from healq import loop_model as model
from synthetic import rising_edges

ICP = 150e-6
R = 6.2e3
C1 = 28e-12
C2 = 1.5e-12
KVCO = 780e6
N = 32
FREF = 250e6
TINY_C2 = 1e-17


def second_order(icp, r, c1, kvco, n):
    """Natural frequency and damping of the loop with C2 left out."""
    gain = icp * kvco / n
    omega = math.sqrt(gain / c1)
    zeta = gain * r / (2 * omega)
    return omega, zeta


# phase-step response

def test_step_matches_second_order_closed_form():
    omega, zeta = second_order(ICP, R, C1, KVCO, N)
    assert zeta < 1
    damped = omega * math.sqrt(1 - zeta ** 2)
    times = np.linspace(0, 1.5e-6, 301)
    expected = 100e-12 * np.exp(-zeta * omega * times) * (
        np.cos(damped * times) - zeta / math.sqrt(1 - zeta ** 2) * np.sin(damped * times))
    got = model.phase_error_response(ICP, R, C1, TINY_C2, KVCO, N, FREF, times, 100e-12)
    assert np.max(np.abs(got - expected)) < 0.2e-12


def test_step_starts_at_the_lag_and_overshoots_below_zero():
    times = np.linspace(0, 2e-6, 2001)
    got = model.phase_error_response(ICP, R, C1, C2, KVCO, N, FREF, times, 240e-12)
    assert got[0] == pytest.approx(240e-12, rel=1e-9)
    assert got.min() < -5e-12
    assert abs(got[-1]) < 0.1e-12


def test_step_is_linear_in_the_lag_and_keeps_its_sign():
    times = np.array([0.0, 20e-9, 50e-9])
    late = model.phase_error_response(ICP, R, C1, C2, KVCO, N, FREF, times, 100e-12)
    early = model.phase_error_response(ICP, R, C1, C2, KVCO, N, FREF, times, -50e-12)
    assert np.all(late[:2] > 0)
    np.testing.assert_allclose(early, -0.5 * late, rtol=1e-9, atol=1e-18)


def test_step_slope_at_start_is_set_by_the_proportional_path():
    # A late edge of e0 drives Icp e0 fref through R once C2 has charged, so de/dt = -Icp R Kvco e0 / N.
    times = np.array([0.1e-9, 0.2e-9])
    got = model.phase_error_response(ICP, R, C1, 1e-15, KVCO, N, FREF, times, 100e-12)
    slope = (got[1] - got[0]) / 0.1e-9
    assert slope == pytest.approx(-ICP * R * KVCO / N * 100e-12, rel=0.01)


def test_step_fallback_for_repeated_poles_agrees(monkeypatch):
    times = np.linspace(0, 1e-6, 21)
    modes = model.phase_error_response(ICP, R, C1, C2, KVCO, N, FREF, times, 100e-12)
    monkeypatch.setattr(model.np.linalg, "cond", lambda matrix: 1e12)
    matrices = model.phase_error_response(ICP, R, C1, C2, KVCO, N, FREF, times, 100e-12)
    np.testing.assert_allclose(matrices, modes, rtol=1e-6, atol=1e-16)


@pytest.mark.parametrize("bad", [
    dict(icp_a=-150e-6), dict(r_ohm=float("nan")), dict(c1_f=0.0), dict(c2_f=-1e-12),
    dict(kvco_hz_per_v=float("inf")), dict(n=0), dict(fref_hz="fast"),
    dict(times_s=[]), dict(times_s=[0.0, -1e-9]), dict(times_s=[0.0, float("nan")]),
    dict(initial_error_s=float("nan")),
])
def test_step_rejects_bad_arguments(bad):
    arguments = dict(icp_a=ICP, r_ohm=R, c1_f=C1, c2_f=C2, kvco_hz_per_v=KVCO, n=N, fref_hz=FREF,
                     times_s=[0.0, 1e-9], initial_error_s=100e-12)
    arguments.update(bad)
    with pytest.raises(model.ModelError):
        model.phase_error_response(**arguments)


# loop figures

def test_crossover_and_margin_match_the_cubic():
    # |G| = 1 is a cubic in w^2: Ct^2 tp^2 x^3 + Ct^2 x^2 - K^2 tz^2 x - K^2 = 0
    gain = ICP * KVCO / N
    total = C1 + C2
    tau_z = R * C1
    tau_p = R * C1 * C2 / total
    roots = np.roots([total ** 2 * tau_p ** 2, total ** 2, -gain ** 2 * tau_z ** 2, -gain ** 2])
    x = max(r.real for r in roots if abs(r.imag) < 1e-6 * abs(r) and r.real > 0)
    omega = math.sqrt(x)
    loop = model.Loop(ICP, R, C1, C2, KVCO, N, FREF)
    assert model.crossover_hz(loop) == pytest.approx(omega / (2 * math.pi), rel=1e-6)
    margin = math.degrees(math.atan(omega * tau_z) - math.atan(omega * tau_p))
    assert model.phase_margin_deg(loop) == pytest.approx(margin, abs=1e-4)


def test_hand_computed_loop():
    # 150 uA, 6.2 kohm, 28 pF, 1.5 pF, 780 MHz/V, N = 32: crossover 3.48 MHz, margin 64.3 deg
    loop = model.Loop(ICP, R, C1, C2, KVCO, N, FREF)
    assert model.crossover_hz(loop) == pytest.approx(3.477e6, rel=2e-3)
    assert model.phase_margin_deg(loop) == pytest.approx(64.31, abs=0.05)
    assert model.bandwidth_hz(loop) == pytest.approx(5.121e6, rel=2e-3)


def test_bandwidth_matches_second_order_closed_form():
    omega, zeta = second_order(ICP, R, C1, KVCO, N)
    a = 1 + 2 * zeta ** 2
    expected = omega * math.sqrt(a + math.sqrt(a ** 2 + 1)) / (2 * math.pi)
    loop = model.Loop(ICP, R, C1, TINY_C2, KVCO, N, FREF)
    assert model.bandwidth_hz(loop) == pytest.approx(expected, rel=1e-4)


def test_gain_moves_crossover_the_right_way():
    low = model.Loop(ICP, R, C1, C2, KVCO, N, FREF)
    high = model.Loop(2 * ICP, R, C1, C2, KVCO, N, FREF)
    assert 1.6 < model.crossover_hz(high) / model.crossover_hz(low) < 2.2
    assert model.bandwidth_hz(high) > 1.5 * model.bandwidth_hz(low)


def test_delay_costs_its_phase():
    plain = model.Loop(ICP, R, C1, C2, KVCO, N, FREF)
    delayed = model.Loop(ICP, R, C1, C2, KVCO, N, FREF, delay_s=2e-9)
    crossover = model.crossover_hz(plain)
    assert model.crossover_hz(delayed) == pytest.approx(crossover, rel=1e-9)
    lost = model.phase_margin_deg(plain) - model.phase_margin_deg(delayed)
    assert lost == pytest.approx(360 * crossover * 2e-9, rel=1e-6)


@pytest.mark.parametrize("bad", [
    dict(delay_s=-1e-12), dict(delay_s=5e-9), dict(delay_s=float("nan")), dict(c2_f=float("nan")),
])
def test_loop_rejects_bad_values(bad):
    arguments = dict(icp_a=ICP, r_ohm=R, c1_f=C1, c2_f=C2, kvco_hz_per_v=KVCO, n=N, fref_hz=FREF)
    arguments.update(bad)
    with pytest.raises(model.ModelError):
        model.Loop(**arguments)


def test_open_loop_rejects_an_empty_grid():
    loop = model.Loop(ICP, R, C1, C2, KVCO, N, FREF)
    for grid in ([], [0.0, 1e6], [float("nan")]):
        with pytest.raises(model.ModelError):
            loop.open_loop(grid)


# varactor bias doublet

def test_doublet_limits_are_the_plain_loops():
    print("a doublet of fraction 1, and one far below or far above the loop, against plain loops")
    plain = model.Loop(ICP, R, C1, C2, KVCO, N, FREF)
    unity = model.Loop(ICP, R, C1, C2, KVCO, N, FREF, doublet=(1.0, 5e-9))
    freqs = np.logspace(4, 9, 11)
    np.testing.assert_allclose(unity.open_loop(freqs), plain.open_loop(freqs), rtol=1e-12)

    # A doublet far above the loop leaves it alone, and one far below leaves fraction of Kvco.
    fast = model.Loop(ICP, R, C1, C2, KVCO, N, FREF, doublet=(0.5, 1e-13))
    slow = model.Loop(ICP, R, C1, C2, KVCO, N, FREF, doublet=(0.5, 1e-3))
    half = model.Loop(ICP, R, C1, C2, 0.5 * KVCO, N, FREF)
    assert model.phase_margin_deg(fast) == pytest.approx(model.phase_margin_deg(plain), abs=1e-3)
    assert model.crossover_hz(slow) == pytest.approx(model.crossover_hz(half), rel=1e-3)
    assert model.phase_margin_deg(slow) == pytest.approx(model.phase_margin_deg(half), abs=0.05)
    assert model.bandwidth_hz(slow) == pytest.approx(model.bandwidth_hz(half), rel=2e-3)


def test_doublet_gain_falls_from_one_to_its_fraction():
    loop = model.Loop(ICP, R, C1, C2, KVCO, N, FREF, doublet=(0.85, 5e-9))
    s = 2j * math.pi * np.array([1e3, 1 / (2 * math.pi * 5e-9), 1e12])
    gain = loop.oscillator_gain(s)
    assert gain[0] == pytest.approx(1, abs=1e-5)
    assert gain[-1] == pytest.approx(0.85, abs=1e-5)
    assert abs(gain[1]) == pytest.approx(abs((1 + 0.85j) / (1 + 1j)), rel=1e-9)
    assert np.angle(gain[1]) < 0


def test_doublet_costs_its_phase_at_crossover():
    plain = model.Loop(ICP, R, C1, C2, KVCO, N, FREF)
    loop = model.Loop(ICP, R, C1, C2, KVCO, N, FREF, doublet=(0.85, 5e-9))
    crossover = model.crossover_hz(loop)
    omega = 2 * math.pi * crossover
    lag = math.degrees(math.atan(omega * 5e-9) - math.atan(omega * 0.85 * 5e-9))
    print(f"crossover {crossover / 1e6:.3f} MHz, doublet lag {lag:.3f} deg")
    assert crossover < model.crossover_hz(plain)
    gain = plain.open_loop([crossover])[0]
    expected = 180 + math.degrees(np.angle(gain)) - lag
    assert model.phase_margin_deg(loop) == pytest.approx(expected, abs=1e-6)
    assert model.phase_margin_deg(loop) < model.phase_margin_deg(plain)


def test_step_with_a_doublet_starts_at_its_fraction_of_the_slope():
    times = np.array([0.05e-9, 0.1e-9])
    for fraction in (0.85, 0.5):
        got = model.phase_error_response(ICP, R, C1, 1e-15, KVCO, N, FREF, times, 100e-12,
                                         doublet=(fraction, 5e-9))
        slope = (got[1] - got[0]) / 0.05e-9
        print(f"fraction {fraction}: slope {slope:.4g} s/s")
        assert slope == pytest.approx(-fraction * ICP * R * KVCO / N * 100e-12, rel=0.02)


def test_step_with_a_doublet_matches_the_plain_loops_at_its_ends():
    times = np.linspace(0, 2e-6, 401)
    plain = model.phase_error_response(ICP, R, C1, C2, KVCO, N, FREF, times, 100e-12)
    fast = model.phase_error_response(ICP, R, C1, C2, KVCO, N, FREF, times, 100e-12, doublet=(0.6, 1e-13))
    assert np.max(np.abs(fast - plain)) < 0.01e-12
    half = model.phase_error_response(ICP, R, C1, C2, 0.6 * KVCO, N, FREF, times, 100e-12)
    slow = model.phase_error_response(ICP, R, C1, C2, KVCO, N, FREF, times, 100e-12, doublet=(0.6, 1e-2))
    assert np.max(np.abs(slow - half)) < 0.05e-12
    middle = model.phase_error_response(ICP, R, C1, C2, KVCO, N, FREF, times, 100e-12, doublet=(0.6, 20e-9))
    assert np.max(np.abs(middle - plain)) > 1e-12


@pytest.mark.parametrize("bad", [(0.0, 5e-9), (2.5, 5e-9), (0.85, 0.0), (0.85, float("nan")), (0.85,), "pole"])
def test_loop_rejects_a_bad_doublet(bad):
    with pytest.raises(model.ModelError):
        model.Loop(ICP, R, C1, C2, KVCO, N, FREF, doublet=bad)


# jitter

def test_flat_density_integrates_in_closed_form():
    # -120 dBc/Hz from 10 kHz to 100 MHz: 2e-12 rad^2/Hz over 99.99 MHz
    freqs = model.jitter_grid()
    density = np.full(freqs.shape, model.dbc_to_rad2(-120.0))
    expected = math.sqrt(2e-12 * (100e6 - 10e3)) / (2 * math.pi * 4e9)
    assert model.integrated_jitter_s(freqs, density, 4e9) == pytest.approx(expected, rel=1e-6)
    assert expected == pytest.approx(0.5627e-12, rel=1e-3)


def test_divide_by_two_keeps_seconds_and_drops_six_db():
    freqs = model.jitter_grid()
    density = model.oscillator_density(freqs, -105.0)
    output = model.to_output(density)
    assert model.rad2_to_dbc(output[0]) - model.rad2_to_dbc(density[0]) == pytest.approx(-6.0206, abs=1e-3)
    assert model.integrated_jitter_s(freqs, output, 4e9) == pytest.approx(
        model.integrated_jitter_s(freqs, density, 8e9), rel=1e-12)


def test_oscillator_density_falls_twenty_db_a_decade():
    density = model.oscillator_density([1e5, 1e6, 1e7], -105.0)
    np.testing.assert_allclose(model.rad2_to_dbc(density), [-85.0, -105.0, -125.0], atol=1e-9)
    flicker = model.oscillator_density([1e4, 1e6], -105.0, -115.0)
    assert model.rad2_to_dbc(flicker[1]) == pytest.approx(-105 + 10 * math.log10(1.1), abs=1e-9)
    expected = 10 * math.log10(10 ** (-6.5) + 10 ** (-5.5))
    assert model.rad2_to_dbc(flicker[0]) == pytest.approx(expected, abs=1e-9)
    with pytest.raises(model.ModelError):
        model.oscillator_density([1e6], float("nan"))


def test_oscillator_is_passed_above_and_held_below_the_bandwidth():
    loop = model.Loop(ICP, R, C1, C2, KVCO, N, FREF)
    transfer = np.abs(loop.error_transfer([10e3, 100e6])) ** 2
    assert transfer[0] < 1e-4
    assert transfer[1] == pytest.approx(1.0, abs=0.02)


def test_reference_is_multiplied_by_n_in_band_and_filtered_above():
    loop = model.Loop(ICP, R, C1, C2, KVCO, N, FREF)
    density = model.reference_source(loop, [10e3, 100e6], [1e-15, 1e-15])
    assert density[0] == pytest.approx(1e-15 * N ** 2, rel=1e-3)
    assert density[1] < 1e-15 * N ** 2 * 0.01


def test_pump_is_referred_through_its_gain_and_duty():
    loop = model.Loop(ICP, R, C1, C2, KVCO, N, FREF)
    density = model.pump_source(loop, [10e3], [1e-22], 0.1)
    assert density[0] == pytest.approx(1e-22 * 0.1 * (2 * math.pi / ICP) ** 2 * N ** 2, rel=1e-3)
    with pytest.raises(model.ModelError):
        model.pump_source(loop, [10e3], [1e-22], 0.0)
    with pytest.raises(model.ModelError):
        model.pump_source(loop, [10e3], [-1e-22], 0.1)


def test_resistor_reaches_the_oscillator_as_4ktr_times_kvco_over_f():
    loop = model.Loop(ICP, R, C1, TINY_C2, KVCO, N, FREF)
    density = model.resistor_source(loop, [100e6], 25.0)
    expected = 4 * model.BOLTZMANN * 298.15 * R * (KVCO / 100e6) ** 2
    assert density[0] == pytest.approx(expected, rel=0.01)
    hot = model.resistor_source(loop, [100e6], 125.0)
    assert hot[0] / density[0] == pytest.approx(398.15 / 298.15, rel=1e-9)
    with pytest.raises(model.ModelError):
        model.resistor_source(loop, [100e6], -300.0)


def test_edge_jitter_returns_its_variance_over_half_the_rate():
    rate = 250e6
    freqs = np.linspace(1.0, rate / 2, 1001)
    density = model.edge_jitter_density(100e-15, rate, freqs)
    assert model.integrated_jitter_s(freqs, density, rate) == pytest.approx(100e-15, rel=1e-6)
    with pytest.raises(model.ModelError):
        model.edge_jitter_density(float("nan"), rate, freqs)


def test_budget_adds_in_squares():
    freqs = model.jitter_grid()
    first = np.full(freqs.shape, 4 * model.dbc_to_rad2(-120.0))
    second = np.full(freqs.shape, 4 * model.dbc_to_rad2(-126.0206))
    budget = model.jitter_budget({"first": first, "second": second}, freqs, 8e9)
    assert budget["first"] == pytest.approx(0.5627e-12, rel=1e-3)
    assert budget["second"] == pytest.approx(0.5627e-12 / 2, rel=1e-3)
    assert budget["total"] == pytest.approx(math.hypot(budget["first"], budget["second"]), rel=1e-9)
    with pytest.raises(model.ModelError):
        model.jitter_budget({}, freqs, 8e9)


@pytest.mark.parametrize("bad", [[], [1e-12, float("nan")], [1e-12, -1e-12]])
def test_jitter_rejects_bad_densities(bad):
    freqs = [1e4, 1e5][:max(len(bad), 1)] if bad else []
    with pytest.raises(model.ModelError):
        model.integrated_jitter_s(freqs, bad, 4e9)


# gain calibration

def test_gain_tap_sits_on_the_lock_side():
    assert model.gain_tap(1.2, -1) == pytest.approx(0.48)
    assert model.gain_tap(1.2, 1) == pytest.approx(0.72)
    assert model.gain_tap(1.14, 1) == pytest.approx(0.57 + 0.114)
    with pytest.raises(model.ModelError):
        model.gain_tap(1.2, 0)


def test_gain_side_follows_the_vmid_frequency():
    assert model.gain_side(7.95e9, 8.0e9) == 1
    assert model.gain_side(8.05e9, 8.0e9) == -1


def test_gain_count_of_a_known_slope():
    # 780 MHz/V over 0.12 V is 93.6 MHz, 47.9 counts over 4096 cycles at N = 32 and 250 MHz
    assert model.gain_count(8.0e9, 8.0936e9, 1, 32, 250e6) == 47
    assert model.gain_count(8.0e9, 8.0936e9, 1, 32, 250e6, count_error=1) == 48
    assert model.gain_count(8.0936e9, 8.0e9, -1, 32, 250e6) == 47
    # a tap on the wrong side counts backwards
    assert model.gain_count(8.0e9, 8.0936e9, -1, 32, 250e6) == -48
    assert model.gain_count(8.0e9, 8.0936e9, 1, 32, 243.75e6) == 49
    with pytest.raises(model.ModelError):
        model.gain_count(8.0e9, 8.0936e9, 1, 32, 250e6, count_error=2)


def test_pick_code_matches_the_logic_table():
    # 47.9 counts at 150 uA is the target; 47 counts picks 156 uA (7332) over 139 uA (6533)
    assert model.pick_code(47) == 3
    # 40 counts (650 MHz/V) wants 180 uA: 176 uA gives 7040, 198 uA gives 7920
    assert model.pick_code(40) == 4
    # the table read backwards picks the same current
    assert model.pick_code(40, model.CODE_CURRENTS_UA[::-1]) == 3
    # 7188 / 110 = 65.3 and 7188 / 251 = 28.6 are the ends
    assert model.pick_code(65) == 0
    assert model.pick_code(29) == 7
    # a quarter of 7188 is 1797, so 81 counts at 110 uA and 22 at 251 uA are the last accepted
    assert model.pick_code(81) == 0
    assert model.pick_code(22) == 7


def test_pick_code_fails_where_the_logic_fails():
    for count in (0, -3, 82, 21):
        with pytest.raises(model.CalibrationError):
            model.pick_code(count)
    with pytest.raises(model.ModelError):
        model.pick_code(47.5)
    with pytest.raises(model.ModelError):
        model.pick_code(47, [])


def test_worst_bandwidth_picks_nearest_to_either_bound_in_both_orders():
    assert model.worst_bandwidth([4.0e6, 6.8e6], 3.5e6, 7e6) == 6.8e6
    assert model.worst_bandwidth([6.8e6, 4.0e6], 3.5e6, 7e6) == 6.8e6
    assert model.worst_bandwidth([3.6e6, 6.0e6], 3.5e6, 7e6) == 3.6e6
    assert model.worst_bandwidth([6.0e6, 3.6e6], 3.5e6, 7e6) == 3.6e6
    # a low fail just outside beats a high pass just inside
    assert model.worst_bandwidth([3.45e6, 6.95e6], 3.5e6, 7e6) == 3.45e6
    assert model.worst_bandwidth([3.52e6, 7.05e6], 3.5e6, 7e6) == 7.05e6
    with pytest.raises(model.ModelError):
        model.worst_bandwidth([], 3.5e6, 7e6)


# characterisation helpers

PUMP_TEXT = """* pump
.subckt cp up upb dn dnb out en icp0 icp1
+ icp2 ibias vdd vss
.ends
.subckt loop_filter vctrl vss
.ends
"""


def test_ports_follow_continuation_lines():
    assert model.subckt_ports(PUMP_TEXT, "cp") == "up upb dn dnb out en icp0 icp1 icp2 ibias vdd vss".split()
    assert model.subckt_ports(PUMP_TEXT, "loop_filter") == ["vctrl", "vss"]
    assert model.pump_code_ports(model.subckt_ports(PUMP_TEXT, "cp")) == ["icp0", "icp1", "icp2"]
    with pytest.raises(model.ModelError):
        model.subckt_ports(PUMP_TEXT, "pfd")
    with pytest.raises(model.ModelError):
        model.pump_code_ports(["icp0", "icp2"])


def test_instance_connects_by_port_name():
    line = model.instance("Xf", "loop_filter", ["vctrl", "vss"], {"vss": "0", "vctrl": "node"})
    assert line == "Xf node 0 loop_filter"
    spare = model.instance("Xb", "bias_gen", ["en", "icp", "ivco"], {"en": "vdd", "icp": "ib"},
                           spare=lambda port: f"s_{port}")
    assert spare == "Xb vdd ib s_ivco bias_gen"
    with pytest.raises(model.ModelError):
        model.instance("Xf", "loop_filter", ["vctrl", "vss"], {"vctrl": "node"})


def filter_admittance(freqs, r, c1, c2):
    omega = 2 * math.pi * np.asarray(freqs)
    return 1j * omega * c2 + 1 / (r + 1 / (1j * omega * c1))


def test_filter_fit_recovers_its_values():
    freqs = np.logspace(3, 9, 13)
    r, c1, c2 = model.fit_filter(freqs, filter_admittance(freqs, 6.2e3, 28e-12, 1.7e-12))
    assert r == pytest.approx(6.2e3, rel=1e-6)
    assert c1 == pytest.approx(28e-12, rel=1e-6)
    assert c2 == pytest.approx(1.7e-12, rel=1e-6)
    # swapped capacitors give a different, still exact, answer
    r, c1, c2 = model.fit_filter(freqs[::-1], filter_admittance(freqs, 3.1e3, 1.7e-12, 28e-12)[::-1])
    assert (r, c1, c2) == pytest.approx((3.1e3, 1.7e-12, 28e-12), rel=1e-6)


def test_filter_fit_rejects_other_networks():
    freqs = np.logspace(3, 9, 13)
    omega = 2 * math.pi * freqs
    with pytest.raises(model.ModelError):
        model.fit_filter(freqs, 1j * omega * 30e-12)
    with pytest.raises(model.ModelError):
        model.fit_filter(freqs, filter_admittance(freqs, 6.2e3, 28e-12, 1.7e-12) + 1e-3)
    with pytest.raises(model.ModelError):
        model.fit_filter(freqs[:2], filter_admittance(freqs[:2], 6.2e3, 28e-12, 1.7e-12))
    garbled = filter_admittance(freqs, 6.2e3, 28e-12, 1.7e-12)
    garbled[4] = complex("nan")
    with pytest.raises(model.ModelError):
        model.fit_filter(freqs, garbled)


def test_band_targets_split_halfway_with_a_count():
    mids = [7.70e9, 7.85e9, 8.00e9, 8.16e9, 8.30e9]
    assert model.band_targets(mids, 2, 8e6, 7.8e9, 8.2e9) == pytest.approx((7.917e9, 8.088e9))
    assert model.band_targets(mids, 1, 8e6, 7.8e9, 8.2e9) == pytest.approx((7.8e9, 7.933e9))
    assert model.band_targets(mids, 3, 8e6, 7.8e9, 8.2e9) == pytest.approx((8.072e9, 8.2e9))
    assert model.band_targets(mids, 0, 8e6, 7.8e9, 8.2e9) is None
    assert model.band_targets(mids, 4, 8e6, 7.8e9, 8.2e9) is None
    with pytest.raises(model.ModelError):
        model.band_targets(mids[::-1], 2, 8e6, 7.8e9, 8.2e9)


def test_pump_current_is_interpolated_between_voltages():
    volts = [0.35, 0.6, 0.85]
    assert model.pump_current_at(volts, [160e-6, 150e-6, 140e-6], [140e-6, 150e-6, 170e-6], 0.475) \
        == pytest.approx(150e-6)
    assert model.pump_current_at(volts, [100e-6, 200e-6, 200e-6], [100e-6, 200e-6, 200e-6], 0.35) \
        == pytest.approx(100e-6)
    with pytest.raises(model.ModelError):
        model.pump_current_at(volts, [1e-6] * 3, [1e-6] * 3, 0.9)
    with pytest.raises(model.ModelError):
        model.pump_current_at(volts, [1e-6, -1e-6, 1e-6], [1e-6] * 3, 0.5)


def test_stage_delay_takes_the_next_output_edge():
    inputs = np.arange(10) * 1e-9
    assert model.stage_delay(inputs, inputs[1:] + 0.3e-9) == pytest.approx(0.3e-9)
    assert model.stage_delay(inputs, inputs[1:] + 0.7e-9) == pytest.approx(0.7e-9)
    with pytest.raises(model.ModelError):
        model.stage_delay(inputs, [])
    with pytest.raises(model.ModelError):
        model.stage_delay(inputs + 5e-9, [1e-9])


def test_edge_slew_reports_the_slowest_crossing():
    t = np.linspace(0, 4e-9, 4001)
    v = np.interp(t, [0, 1e-9, 1.1e-9, 2e-9, 2.3e-9, 4e-9], [0, 0, 1.2, 1.2, 0, 0])
    assert model.edge_slew(t, v, 0.6) == pytest.approx(4e9, rel=1e-6)
    assert model.edge_slew(t, v[::-1], 0.6) == pytest.approx(4e9, rel=1e-6)
    with pytest.raises(model.ModelError):
        model.edge_slew(t, np.zeros_like(t), 0.6)


def test_edge_jitter_of_a_known_node():
    # sqrt(kT/C) at 300 K and 1 fF is 2.035 mV; over 10 V/ns that is 203.5 fs, and four nodes double it
    one = model.edge_jitter_s(10e9, 1e-15, 300 - model.KELVIN, 1)
    assert one == pytest.approx(203.5e-15, rel=1e-3)
    assert model.edge_jitter_s(10e9, 1e-15, 300 - model.KELVIN, 4) == pytest.approx(2 * one, rel=1e-6)
    with pytest.raises(model.ModelError):
        model.edge_jitter_s(10e9, 1e-15, 25, 0)


def test_node_capacitance_is_the_added_imaginary_part():
    freqs = np.logspace(3, 8, 11)
    alone = filter_admittance(freqs, 6.2e3, 28e-12, 1.7e-12)
    node = alone + 1j * 2 * math.pi * freqs * 0.3e-12
    assert model.node_capacitance(freqs, node, alone) == pytest.approx(0.3e-12, rel=1e-6)
    # swapping the runs gives a negative load, which is refused
    with pytest.raises(model.ModelError):
        model.node_capacitance(freqs, alone, node)
    # a resistor is not a capacitor
    with pytest.raises(model.ModelError):
        model.node_capacitance(freqs, alone + 1j * 2 * math.pi * freqs * 0.3e-12 * (freqs < 1e6), alone)
    with pytest.raises(model.ModelError):
        model.node_capacitance(freqs[:3], node, alone)


CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def test_spectrum_reads_its_columns():
    data = model.read_spectrum(os.path.join(CASES, "model_spectrum_good.txt"), ["onoise_spectrum"])
    np.testing.assert_allclose(data["frequency"], [1e4, 1e5, 1e6])
    np.testing.assert_allclose(data["onoise_spectrum"], [1.8221902747e-10, 6e-11, 2e-11])


@pytest.mark.parametrize("name", ["garbled", "short_row", "falling", "time", "missing", "cut_number"])
def test_spectrum_rejects_broken_files(name):
    with pytest.raises(model.ModelError):
        model.read_spectrum(os.path.join(CASES, f"model_spectrum_{name}.txt"), ["onoise_spectrum"])


def test_spectrum_rejects_a_missing_column():
    with pytest.raises(model.ModelError):
        model.read_spectrum(os.path.join(CASES, "model_spectrum_good.txt"), ["inoise_spectrum"])


def budget_inputs():
    loop = model.Loop(ICP, R, C1, C2, KVCO, N, FREF)
    freqs = model.jitter_grid(points=400)
    pump_freqs = np.logspace(4, 8, 41)
    pump_density = 4e-22 * (1 + 1e6 / pump_freqs)
    slews = {"reference": 36e9, "detector": 12e9, "divider": 15e9}
    return loop, freqs, pump_freqs, pump_density, slews


def test_budget_routes_each_source_through_its_transfer():
    loop, freqs, pump_freqs, pump_density, slews = budget_inputs()
    sources = model.budget_sources(loop, freqs, 25.0, (-108.0, -115.0), pump_freqs, pump_density, 150e-12, slews)
    assert set(sources) == {"oscillator", "pump", "resistor", "reference", "detector", "divider"}
    np.testing.assert_allclose(sources["oscillator"], model.oscillator_source(
        loop, freqs, model.oscillator_density(freqs, -108.0, -115.0)), rtol=1e-12)
    np.testing.assert_allclose(sources["pump"], model.pump_source(
        loop, freqs, 4e-22 * (1 + 1e6 / freqs), 150e-12 * FREF), rtol=0.005)
    np.testing.assert_allclose(sources["resistor"], model.resistor_source(loop, freqs, 25.0), rtol=1e-12)
    divider = model.edge_jitter_density(model.edge_jitter_s(15e9, model.NODE_F, 25.0, 10), FREF, freqs)
    np.testing.assert_allclose(sources["divider"], model.reference_source(loop, freqs, divider), rtol=1e-12)
    floor = model.dbc_to_rad2(model.REFERENCE_FLOOR_DBC)
    reference = model.edge_jitter_density(model.edge_jitter_s(36e9, model.NODE_F, 25.0, 2), FREF, freqs) + floor
    np.testing.assert_allclose(sources["reference"], model.reference_source(loop, freqs, reference), rtol=1e-12)


def test_budget_keeps_slower_edges_noisier():
    loop, freqs, pump_freqs, pump_density, slews = budget_inputs()
    fast = model.budget_sources(loop, freqs, 25.0, (-108.0, -115.0), pump_freqs, pump_density, 150e-12, slews)
    slow = model.budget_sources(loop, freqs, 25.0, (-108.0, -115.0), pump_freqs, pump_density, 150e-12,
                                dict(slews, detector=6e9))
    np.testing.assert_allclose(slow["detector"], 4 * fast["detector"], rtol=1e-12)
    np.testing.assert_allclose(slow["divider"], fast["divider"], rtol=1e-12)


def test_budget_refuses_missing_inputs():
    loop, freqs, pump_freqs, pump_density, slews = budget_inputs()
    with pytest.raises(model.ModelError):
        model.budget_sources(loop, freqs, 25.0, (-108.0, None), pump_freqs[5:], pump_density[5:], 150e-12, slews)
    with pytest.raises(model.ModelError):
        model.budget_sources(loop, freqs, 25.0, (-108.0, None), pump_freqs, pump_density, 150e-12,
                             {"reference": 36e9, "detector": 12e9})
    with pytest.raises(model.ModelError):
        model.budget_sources(loop, freqs, 25.0, (-108.0, None), pump_freqs, -pump_density, 150e-12, slews)
    with pytest.raises(model.ModelError):
        model.budget_sources(loop, freqs, 25.0, (-108.0, None), pump_freqs, pump_density, 0.0, slews)


def test_local_gain_of_known_curves():
    volts = [0.48, 0.6, 0.72]
    quadratic = [8e9 + 900e6 * (v - 0.6) - 1e9 * (v - 0.6) ** 2 for v in volts]
    assert model.local_gain(volts, quadratic, 0.55) == pytest.approx(900e6 + 2e9 * 0.05, rel=1e-9)
    assert model.local_gain(volts[::-1], quadratic[::-1], 0.66) == pytest.approx(900e6 - 2e9 * 0.06, rel=1e-9)
    four = [0.48, 0.55, 0.6, 0.72]
    cubic = [8e9 + 900e6 * (v - 0.6) - 2e9 * (v - 0.6) ** 3 for v in four]
    assert model.local_gain(four, cubic, 0.66) == pytest.approx(900e6 - 6e9 * 0.06 ** 2, rel=1e-9)


def test_local_gain_refuses_bad_curves():
    with pytest.raises(model.ModelError):
        model.local_gain([0.48, 0.6], [7.9e9, 8e9], 0.5)
    with pytest.raises(model.ModelError):
        model.local_gain([0.48, 0.6, 0.72], [7.9e9, 8e9, 8.1e9], 0.8)
    with pytest.raises(model.ModelError):
        model.local_gain([0.48, 0.6, 0.6], [7.9e9, 8e9, 8.1e9], 0.5)
    with pytest.raises(model.ModelError):
        model.local_gain([0.48, 0.6, 0.72], [7.9e9, float("nan"), 8.1e9], 0.5)


# band walk, tap interpolation and rest-point guesses

WALK_MIDS = [7.706e9, 7.791e9, 7.880e9, 7.972e9, 8.068e9, 8.166e9, 8.268e9, 8.374e9]
COUNT_HZ = 32 * 250e6 / 1024


def walk(mids, start=(3, 4)):
    measured = {band: mids[band] for band in start}
    order = []
    band = model.next_walk_band(measured, COUNT_HZ, 7.8e9, 8.2e9, len(mids))
    while band is not None:
        order.append(band)
        measured[band] = mids[band]
        band = model.next_walk_band(measured, COUNT_HZ, 7.8e9, 8.2e9, len(mids))
    return measured, order


def test_walk_stops_past_the_span_on_both_sides():
    measured, order = walk(WALK_MIDS)
    print("walk order", order)
    # band 6 lies 68 MHz above 8.2 GHz and band 1 9 MHz below 7.8 GHz, each more than a count
    assert order == [5, 6, 2, 1]
    shifted = [f - 65e6 for f in WALK_MIDS]
    measured, order = walk(shifted)
    print("walk order, 65 MHz lower", order)
    assert order == [5, 6, 7, 2, 1]
    assert 0 not in measured


def test_walk_takes_the_neighbour_of_a_band_within_a_count_of_the_span():
    # band 1 at 7.795 GHz lies less than a count below 7.8 GHz, so band 0 may still serve
    measured, order = walk([f + 4e6 for f in WALK_MIDS])
    print("walk order, 4 MHz higher", order)
    assert order == [5, 6, 2, 1, 0]


def test_walk_targets_match_the_whole_band_list():
    # every shift of the bands by 0.5 MHz steps over a band and a half either way
    shifts = np.arange(-150e6, 150.1e6, 0.5e6)
    walked = []
    for shift in shifts:
        mids = [f + shift for f in WALK_MIDS]
        measured, _ = walk(mids)
        found = model.walk_targets(measured, COUNT_HZ, 7.8e9, 8.2e9)
        whole = {band: model.band_targets(mids, band, COUNT_HZ, 7.8e9, 8.2e9) for band in range(len(mids))}
        whole = {band: value for band, value in whole.items() if value}
        assert found.keys() == whole.keys()
        for band in found:
            assert found[band] == pytest.approx(whole[band])
        walked.append(len(measured))
    print(f"{len(shifts)} shifts, {min(walked)} to {max(walked)} bands walked")


@pytest.mark.parametrize("measured", [{3: 7.97e9}, {3: 7.97e9, 5: 8.16e9}, {3: 8.07e9, 4: 7.97e9},
                                      {7: 8.3e9, 8: 8.4e9}, {3: 7.97e9, 4: float("nan")}])
def test_walk_refuses_garbled_bands(measured):
    with pytest.raises(model.ModelError):
        model.next_walk_band(measured, COUNT_HZ, 7.8e9, 8.2e9, 8)


def tank_frequency(band, volts, share=0.006):
    # 1/f^2 from a fixed part per band and a varactor part whose weight changes linearly with the band
    fixed = 1 / 7.7e9 ** 2 * (1 - 0.022 * band)
    varactor = -0.5e-21 * (volts - 0.6) / 0.12 * (1 - share * band)
    return (fixed + varactor) ** -0.5


@pytest.mark.parametrize("volts", [0.48, 0.72])
def test_interpolated_tap_recovers_a_linear_share(volts):
    tapped = {band: (tank_frequency(band, 0.6), tank_frequency(band, volts)) for band in (1, 5)}
    for band in (2, 3, 4):
        found = model.interpolated_tap(band, tank_frequency(band, 0.6), tapped)
        assert found == pytest.approx(tank_frequency(band, volts), rel=1e-9)
    # the same answer with the measured bands given in the other order
    reverse = dict(reversed(list(tapped.items())))
    assert model.interpolated_tap(3, tank_frequency(3, 0.6), reverse) == pytest.approx(tank_frequency(3, volts), rel=1e-9)
    # a tap shift taken from the wrong side would move the tap by more than half the tuning
    wrong = model.interpolated_tap(3, tank_frequency(3, 0.6), {1: tapped[1][::-1], 5: tapped[5][::-1]})
    assert abs(wrong - tank_frequency(3, volts)) > 100e6


def test_interpolated_tap_refuses_bad_input():
    tapped = {1: (7.8e9, 7.7e9), 5: (8.2e9, 8.1e9)}
    for band, given in ((5, tapped), (0, tapped), (3, {1: tapped[1]}), (3, {1: (7.8e9, -1.0), 5: tapped[5]})):
        with pytest.raises(model.ModelError):
            model.interpolated_tap(band, 8.0e9, given)


def test_predict_hold_follows_a_plane():
    def plane(band, volts):
        return 0.5 + 0.004 * band + 0.37 * (volts - 0.6)
    points = [(band, 0.6, plane(band, 0.6)) for band in range(2, 6)] + [(2, 0.48, plane(2, 0.48))]
    assert model.predict_hold(points, 5, 0.72) == pytest.approx(plane(5, 0.72), abs=1e-12)
    assert model.predict_hold(points, 7, 0.6) == pytest.approx(plane(7, 0.6), abs=1e-12)
    # one band only: no band direction, the control voltage direction still holds
    single = [(3, 0.6, plane(3, 0.6)), (3, 0.48, plane(3, 0.48))]
    assert model.predict_hold(single, 3, 0.72) == pytest.approx(plane(3, 0.72), abs=1e-12)
    assert model.predict_hold(single[:1], 6, 0.72) == pytest.approx(plane(3, 0.6))
    assert model.predict_hold([], 3, 0.6) is None
    with pytest.raises(model.ModelError):
        model.predict_hold([(3, 0.6)], 3, 0.6)
    with pytest.raises(model.ModelError):
        model.predict_hold([(3, 0.6, float("nan"))], 3, 0.6)


def test_sweep_indices_land_on_every_voltage():
    vdd = 1.14
    volts = [vdd / 2 - 0.25 * vdd / 1.2, vdd / 2 - 0.12 * vdd / 1.2, vdd / 2, vdd / 2 + 0.12 * vdd / 1.2,
             vdd / 2 + 0.25 * vdd / 1.2]
    step, indices = model.sweep_indices(volts, 0.01 * vdd / 1.2)
    assert indices == [0, 13, 25, 37, 50]
    assert step == pytest.approx(0.0095)
    with pytest.raises(model.ModelError):
        model.sweep_indices(volts, 0.02 * vdd / 1.2)
    with pytest.raises(model.ModelError):
        model.sweep_indices(volts[::-1], 0.01 * vdd / 1.2)
    with pytest.raises(model.ModelError):
        model.sweep_indices(volts, 0.0)


# tuning of the model bench, with the oscillator runs replaced by a known tank

class FakeCorner:
    vdd = 1.2
    vlo, vmid, vhi = 0.35, 0.6, 0.85
    taps = (0.48, 0.72)
    netlist = "cells.spice"

    def header_at(self, temp):
        return f"header_{temp:g}.spice"


def test_bench_tuning_walks_taps_and_interpolates(monkeypatch, tmp_path, load_bench):
    bench = load_bench("model")
    runs = []

    def rest(band, vctrl):
        return 0.55 + 0.004 * band + 0.37 * (vctrl - 0.6)

    def simulate_point(folder, header, netlist, band, vctrl, hold, timing):
        runs.append((band, round(vctrl, 4)))
        return {"frequency": tank_frequency(band, vctrl) + 50e6, "error": 1.5 * (hold - rest(band, vctrl)),
                "drift": 0.0, "tank_amplitude": 0.8, "start_vc": hold}
    monkeypatch.setattr(bench, "simulate_point", simulate_point)
    monkeypatch.setattr(bench, "say", lambda text: None)
    mids, cases = bench.tune_temperature(FakeCorner(), str(tmp_path), -40, 0.6, -1.0)
    print(sorted(set(runs)), len(runs))

    # every serving band has a case, and only the outer ones had their taps run
    serving = {c["band"] for c in cases}
    tapped = {band for band, v in runs if v != 0.6}
    assert tapped == {min(serving), max(serving)}
    whole = [tank_frequency(band, 0.6) + 50e6 for band in range(8)]
    expected = {band for band in range(8) if model.band_targets(whole, band, COUNT_HZ, 7.8e9, 8.2e9)}
    assert serving == expected
    for case in cases:
        for (target, vlock), kvco in zip(case["locks"], case["kvco"]):
            exact = tank_frequency(case["band"], vlock) + 50e6
            assert exact == pytest.approx(target, abs=0.5e6)
            slope = (tank_frequency(case["band"], vlock + 1e-4) - tank_frequency(case["band"], vlock - 1e-4)) / 2e-4
            assert kvco == pytest.approx(slope, rel=0.02)
    # the plane of rest points makes every point after the first few a single run
    assert len(runs) <= len(set(runs)) + 4


@pytest.mark.parametrize("rest", [0.50, 0.59])
def test_bench_search_reports_the_zero_error_hold(monkeypatch, tmp_path, rest, load_bench):
    bench = load_bench("model")
    holds = []

    def simulate_point(folder, header, netlist, band, vctrl, hold, timing):
        holds.append(hold)
        return {"frequency": 8e9, "error": 1.2 * (hold - rest), "drift": 0.0, "tank_amplitude": 0.8,
                "start_vc": hold}
    monkeypatch.setattr(bench, "simulate_point", simulate_point)
    result = bench.settle_at(str(tmp_path), "h", "n", 3, 0.6, 0.6, None)
    print(holds, result["rest"])
    assert abs(result["error"]) <= 2e-3
    assert result["rest"] == pytest.approx(rest, abs=1e-6)
    assert result["slope"] == pytest.approx(1.2)
    assert result["runs"] == len(holds)

    # a search that never meets the tolerance, or an amplitude still moving, fails
    monkeypatch.setattr(bench, "simulate_point", lambda *args: {"frequency": 8e9, "error": 0.05, "drift": 0.0,
                                                                 "tank_amplitude": 0.8, "start_vc": args[-2]})
    with pytest.raises(bench.MeasureError, match="did not settle"):
        bench.settle_at(str(tmp_path), "h", "n", 3, 0.6, 0.6, None)

    # an amplitude still moving in the short runs is searched again in long ones, and fails there too
    timings = []

    def moving(folder, header, netlist, band, vctrl, hold, timing):
        timings.append(timing)
        drift = 0.02 if timing == bench.SHORT_RUN or len(timings) > 3 else 0.0
        return {"frequency": 8e9, "error": 0.0, "drift": drift, "tank_amplitude": 0.8, "start_vc": hold}
    monkeypatch.setattr(bench, "simulate_point", moving)
    result = bench.settle_at(str(tmp_path), "h", "n", 3, 0.6, 0.6, None)
    assert timings == [bench.SHORT_RUN, bench.LONG_RUN] and result["runs"] == 2
    with pytest.raises(bench.MeasureError, match="amplitude moves"):
        bench.settle_at(str(tmp_path), "h", "n", 3, 0.6, 0.6, None)


# worst case over the lock points

def test_worst_case_picks_smallest_margin_in_both_orders():
    cases = [{"margin": 61.0, "band": 3}, {"margin": 55.5, "band": 4}]
    for order in (cases, cases[::-1]):
        assert model.worst_case(order, lambda c: c["margin"], largest=False)["band"] == 4


def test_worst_case_picks_largest_jitter_in_both_orders():
    cases = [{"jitter": 0.7e-12, "band": 3}, {"jitter": 1.4e-12, "band": 5}]
    for order in (cases, cases[::-1]):
        assert model.worst_case(order, lambda c: c["jitter"], largest=True)["band"] == 5


def test_worst_case_rejects_empty_and_missing_figures():
    with pytest.raises(model.ModelError):
        model.worst_case([], lambda c: c["margin"], largest=False)
    with pytest.raises(model.ModelError):
        model.worst_case([{"margin": float("nan")}, {"margin": 50.0}], lambda c: c["margin"], largest=False)
    with pytest.raises(model.ModelError):
        model.worst_case([{"margin": None}], lambda c: c["margin"], largest=False)


def synthetic_step_edges(fraction, tau, gain, step_v, step_at, stop):
    """Rising edges at 8 GHz with and without a control step answered by a known doublet."""
    t = np.arange(0, stop, 0.1e-12)
    after = np.maximum(t - step_at, 0.0)
    added = np.where(t >= step_at, step_v * gain * (1 - (1 - fraction) * np.exp(-after / tau)), 0.0)
    edges = [rising_edges(t, frequency) for frequency in (np.full(t.size, 8e9), 8e9 + added)]
    return tuple(edges)


def test_bench_steps_the_lock_point_nearest_the_target(monkeypatch, load_bench):
    bench = load_bench("model")
    calls = []

    def step_edges(folder, header, netlist, band, vctrl, hold, step_v, step_at, stop):
        calls.append((header, band, vctrl, hold, step_v))
        return synthetic_step_edges(0.82, 4e-9, 950e6, step_v, step_at, stop)
    monkeypatch.setattr(bench.vco_char, "step_edges", step_edges)
    monkeypatch.setattr(bench, "say", lambda text: None)
    cases = [{"band": 2, "temp": -40, "locks": [(7.8e9, 0.55), (7.93e9, 0.70)], "kvco": [1e9, 0.9e9],
              "holds": [0.50, 0.52]},
             {"band": 3, "temp": -40, "locks": [(7.93e9, 0.45), (8.06e9, 0.62)], "kvco": [1e9, 0.9e9],
              "holds": [0.53, 0.54]},
             {"band": 3, "temp": 125, "locks": [(8.02e9, 0.58)], "kvco": [1e9], "holds": [0.61]}]
    corner = FakeCorner()
    corner.workdir = "work"
    found = bench.doublet_at(corner, cases, -40)
    assert calls[-1] == ("header_-40.spice", 3, 0.62, 0.54, bench.DOUBLET_STEP_V)
    assert found["fraction"] == pytest.approx(0.82, abs=0.01)
    assert found["tau"] == pytest.approx(4e-9, rel=0.05)
    assert found["gain"] == pytest.approx(950e6, rel=0.01)
    bench.doublet_at(corner, cases, 125)
    assert calls[-1][:4] == ("header_125.spice", 3, 0.58, 0.61)
    with pytest.raises(bench.MeasureError):
        bench.doublet_at(corner, cases, 25)


def test_loop_bench_steps_its_lock_point(monkeypatch, load_bench):
    bench = load_bench("loop")
    calls = []

    gates = {"offsets": (0.03, -0.01), "current": 4e-9, "step": 0.0}

    def step_edges(folder, header, netlist, band, vctrl, hold, step_v, step_at, stop, start_gates):
        calls.append((band, vctrl, hold, step_v, step_at, stop, start_gates))
        return synthetic_step_edges(0.8, 3e-9, 1.0e9, step_v, step_at, stop)
    monkeypatch.setattr(bench.vco_char, "step_edges", step_edges)
    monkeypatch.setattr(bench, "say", lambda text: None)
    found = bench.doublet("work", "h", "n", {"band": 3, "vlock": 0.6322, "amp_rest": 0.5678, "gates": gates})
    assert calls == [(3, 0.6322, 0.5678, bench.DOUBLET_STEP, bench.DOUBLET_AT, bench.DOUBLET_STOP, gates)]
    assert (found["fraction"], found["tau"]) == pytest.approx((0.8, 3e-9), rel=0.02)
