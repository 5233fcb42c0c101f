import math

import numpy as np
import pytest

from healq import isf
from healq.measure import MeasureError

SAMPLES = 20000


def uniform_phase(count=SAMPLES):
    return 2 * math.pi * np.arange(count) / count


def pair_nmf(phase, theta_c):
    # Square-law pair: Gm/Gm0 = (1 - 2x^2)/sqrt(1 - x^2) with x = V0 sin(phase)/(2 Vod),
    # and V0 sin(theta_c) = sqrt(2) Vod at the edge of conduction.
    ratio = math.sin(theta_c) / math.sqrt(2)
    x = np.sin(phase) / (2 * ratio)
    gm = np.where(x * x < 0.5, (1 - 2 * x * x) / np.sqrt(np.clip(1 - x * x, 1e-12, None)), 0.0)
    return np.sqrt(gm)


# effective ISF against the closed form

def test_cosine_isf_alone_is_one_half():
    phase = uniform_phase(256)
    print("cosine ISF, flat NMF")
    assert isf.effective_isf_rms2(np.cos(phase), np.ones_like(phase)) == pytest.approx(0.5, rel=1e-9)


@pytest.mark.parametrize("theta_c", [0.141897, 0.3])
def test_cosine_isf_at_a_conduction_angle(theta_c):
    # Closed form for both crossings of a cycle: (2r - (2 - pi/2) r^3)/pi with r = Vod/V0,
    # and sin(theta_c) = sqrt(2) r. Its next term is about -0.1 r^5/pi.
    r = math.sin(theta_c) / math.sqrt(2)
    expected = (2 * r - (2 - math.pi / 2) * r ** 3) / math.pi
    phase = uniform_phase()
    value = isf.effective_isf_rms2(np.cos(phase), pair_nmf(phase, theta_c))
    print(f"conduction angle {theta_c} rad: {value:.6f} against {expected:.6f}")
    assert value == pytest.approx(expected, rel=1e-3)


def test_closed_form_numbers():
    # r = 0.1: theta_c = asin(0.1414214) = 0.1418971 rad, (0.2 - 0.4292037e-3)/pi = 0.0635254
    assert isf.conduction_angle(0.1) == pytest.approx(0.1418971, abs=1e-7)
    assert isf.closed_form_isf_rms2(0.1) == pytest.approx(0.0635254, abs=1e-7)


def test_library_nmf_matches_square_law():
    phase = uniform_phase(4096)
    theta_c = isf.conduction_angle(0.15)
    assert isf.square_law_nmf(phase, 0.15) == pytest.approx(pair_nmf(phase, theta_c), abs=1e-6)


def test_sine_isf_misses_the_conduction_window():
    # A quarter-cycle shift puts the ISF zero where the pair conducts, far below the cosine's value.
    phase = uniform_phase()
    value = isf.effective_isf_rms2(np.sin(phase), pair_nmf(phase, 0.141897))
    assert value < 0.01 * 0.0635254


# garbled records

@pytest.mark.parametrize("case", ["nan", "length", "periodic", "empty", "short"])
def test_garbled_records_fail(case):
    phase = uniform_phase(256)
    gamma, nmf = np.cos(phase), np.ones_like(phase)
    if case == "nan":
        gamma[40] = np.nan
    elif case == "length":
        nmf = nmf[:-1]
    elif case == "periodic":
        gamma = np.cos(1.3 * phase)
    elif case == "empty":
        gamma, nmf = np.array([]), np.array([])
    elif case == "short":
        gamma, nmf = gamma[:8], nmf[:8]
    with pytest.raises(MeasureError):
        isf.effective_isf_rms2(gamma, nmf)
    with pytest.raises(MeasureError):
        isf.effective_isf_rms2(nmf, gamma)


# phase noise figures

def test_white_tank_noise():
    # Cosine ISF over qmax = C V0 with 4kT/R: L = kT/(R V0^2 C^2 dw^2)
    c, v0, r, kt = 400e-15, 0.8, 400.0, isf.BOLTZMANN * 300.0
    dw = 2 * math.pi * 1e6
    expected = 10 * math.log10(kt / (r * v0 ** 2 * c ** 2 * dw ** 2))
    phase = uniform_phase(64)
    density = np.full(64, 4 * kt / r)
    value = isf.white_noise_dbc(np.cos(phase) / (c * v0), density)
    print(f"tank alone: {value:.2f} against {expected:.2f} dBc/Hz")
    assert value == pytest.approx(expected, abs=0.01)


def test_closed_form_doubles_the_tank_when_current_limited():
    # With I R = pi V0 / 2, gamma = 1 and a vanishing overdrive, the pair adds as much as the tank.
    c, v0, rp, temp = 400e-15, 0.8, 400.0, 26.85
    f0 = 8e9
    kt = isf.BOLTZMANN * 300.0
    tank = 10 * math.log10(kt / (rp * v0 ** 2 * c ** 2 * (2 * math.pi * 1e6) ** 2))
    value = isf.closed_form_dbc(f0, v0, c, rp, math.pi * v0 / (2 * rp), 1e-4, 1.0, temp)
    assert value - tank == pytest.approx(10 * math.log10(2), abs=0.01)
    larger = isf.closed_form_dbc(f0, v0, c, rp, math.pi * v0 / (2 * rp), 0.2, 1.0, temp)
    assert larger < value


def test_fm_noise():
    # 1 GHz/V with 10 nV/sqrt(Hz): 1e18 * 1e-16 / 2e12 = 5e-11, -103.01 dBc/Hz
    assert isf.fm_noise_dbc(1e9, 1e-16) == pytest.approx(-103.0103, abs=1e-3)
    assert isf.fm_noise_dbc(-1e9, 1e-16) == pytest.approx(-103.0103, abs=1e-3)
    with pytest.raises(MeasureError):
        isf.fm_noise_dbc(1e9, float("nan"))


def test_upconversion_keeps_the_mean_only():
    phase = uniform_phase(64)
    density = np.full(64, 1e-20)
    assert isf.upconverted_dbc(np.cos(phase) + 0.1, density) == pytest.approx(
        10 * math.log10(0.01 * 1e-20 / (2 * (2 * math.pi * 1e6) ** 2)), abs=0.01)


def test_power_sum():
    assert isf.power_sum_dbc([-100.0, -100.0]) == pytest.approx(-96.9897, abs=1e-3)
    assert isf.power_sum_dbc([-110.0, -100.0]) == pytest.approx(isf.power_sum_dbc([-100.0, -110.0]))
    with pytest.raises(MeasureError):
        isf.power_sum_dbc([])


# kicks

def stepped_wave(steps, kicks, frequency=8e9, stop=6e-9, dt=0.5e-12):
    t = np.arange(0, stop, dt)
    phi = np.zeros_like(t)
    for step, kick in zip(steps, kicks):
        phi += np.where(t >= kick, step, 0.0)
    return t, 0.8 * np.sin(2 * math.pi * frequency * t + phi)


@pytest.mark.parametrize("steps", [(0.02, -0.01), (-0.01, 0.02)])
def test_kick_steps_and_phases(steps):
    period = 125e-12
    kicks = [2e-9 + 0.25 * period, 3.5e-9 + 0.6 * period]
    t, v = stepped_wave(steps, kicks)
    phases, measured, periods = isf.kick_phase_steps(t, v, kicks, 8 * period, 2 * period, 10 * period, 0.3 * period)
    print(f"steps {measured} at phases {phases}")
    assert measured == pytest.approx(steps, abs=2e-4)
    assert phases[0] == pytest.approx(0.5 * math.pi, abs=0.01)
    # The second kick's phase counts the first step, which advanced the wave by 0.02 or -0.01 rad.
    assert phases[1] == pytest.approx(1.2 * math.pi + steps[0], abs=0.01)
    assert periods == pytest.approx([period, period], rel=1e-4)


def test_kick_step_under_a_drifting_frequency():
    # The frequency rises 0.1 % over 6 ns, as it does while amp_ctrl recovers.
    t = np.arange(0, 6e-9, 0.5e-12)
    frequency = 8e9 * (1 + 1e-3 * t / 6e-9)
    kick = 3e-9 + 0.4 * 125e-12
    phase = 2 * math.pi * np.cumsum(frequency) * 0.5e-12 + np.where(t >= kick, -0.012, 0.0)
    _, measured, _ = isf.kick_phase_steps(t, np.sin(phase), [kick], 8 * 125e-12, 2 * 125e-12,
                                          10 * 125e-12, 0.3 * 125e-12)
    assert measured[0] == pytest.approx(-0.012, abs=3e-4)


def test_kick_with_a_lost_cycle_fails():
    # A record that skips half a cycle after the kick cannot be fitted.
    t, v = stepped_wave([0.01, math.pi], [2e-9, 2.6e-9])
    with pytest.raises(MeasureError):
        isf.kick_phase_steps(t, v, [2e-9], 8 * 125e-12, 2 * 125e-12, 10 * 125e-12, 0.3 * 125e-12)


def test_kick_without_crossings_fails():
    t = np.arange(0, 2e-9, 1e-12)
    with pytest.raises(MeasureError):
        isf.kick_phase_steps(t, np.ones_like(t), [1e-9], 0.5e-9, 0.2e-9, 0.5e-9, 0.05e-9)
    t, v = stepped_wave([0.01], [2e-9])
    with pytest.raises(MeasureError):
        isf.kick_phase_steps(t, v, [], 1e-9, 0.25e-9, 1e-9, 0.04e-9)


# conduction angle and resampling

def test_measured_conduction_angle():
    phase = uniform_phase(8192)
    gm = pair_nmf(phase, 0.3) ** 2
    assert isf.measured_conduction_angle(gm, 1e-6) == pytest.approx(0.3, rel=0.01)
    assert isf.measured_conduction_angle(gm, 0.5) < 0.3
    with pytest.raises(MeasureError):
        isf.measured_conduction_angle(np.zeros(64))


def test_periodic_resample_wraps():
    phase = np.array([0.1, 1.7, 3.0, 4.4, 5.9, 6.2])
    values = np.cos(phase)
    grid = isf.periodic_resample(phase + 2 * math.pi, values, 32)
    assert grid.size == 32
    assert grid[0] == pytest.approx(np.interp(2 * math.pi, [6.2, 0.1 + 2 * math.pi],
                                              [math.cos(6.2), math.cos(0.1)]))
    with pytest.raises(MeasureError):
        isf.periodic_resample(phase[:3], values[:3], 32)
