"""Impulse sensitivity and phase-noise arithmetic"""

import math

import numpy as np

from healq.measure import MeasureError, crossings

BOLTZMANN = 1.380649e-23
OFFSET_HZ = 1e6
MIN_SAMPLES = 16
WRAP_FACTOR = 3.0
MISFIT = 0.02


# records over one cycle

def cycle_record(name, values, size=None):
    """A finite one-dimensional record, optionally of a given length."""
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f"{name} is empty or not one-dimensional")
    if array.size < MIN_SAMPLES:
        raise MeasureError(f"{name} has {array.size} samples, fewer than {MIN_SAMPLES}")
    if size is not None and array.size != size:
        raise MeasureError(f"{name} has {array.size} samples, expected {size}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds non-finite samples")
    return array


def check_periodic(name, record):
    """Fail when the step from the last sample back to the first exceeds the record's own steps."""
    interior = np.max(np.abs(np.diff(record)))
    wrap = abs(record[0] - record[-1])
    scale = max(np.max(np.abs(record)), 1e-300)
    if wrap > WRAP_FACTOR * interior and wrap > 1e-9 * scale:
        raise MeasureError(f"{name} is not periodic: it jumps {wrap:.3g} at the wrap, "
                           f"its largest step is {interior:.3g}")


def periodic_resample(phase, values, count):
    """Values at arbitrary phases (radians) interpolated onto count uniform phases of one cycle."""
    phase = np.asarray(phase, dtype=float)
    values = np.asarray(values, dtype=float)
    if phase.ndim != 1 or phase.shape != values.shape or phase.size < 4:
        raise MeasureError("phases and values must be equal records of four points or more")
    if not (np.all(np.isfinite(phase)) and np.all(np.isfinite(values))):
        raise MeasureError("non-finite phase or value")
    wrapped = np.mod(phase, 2 * math.pi)
    order = np.argsort(wrapped)
    wrapped, values = wrapped[order], values[order]
    if np.any(np.diff(wrapped) <= 0):
        raise MeasureError("two samples share a phase")
    grid = 2 * math.pi * np.arange(count) / count
    return np.interp(grid, wrapped, values, period=2 * math.pi)


# effective ISF

def effective_isf_rms2(isf, nmf):
    """Mean square over one cycle of the ISF times the noise modulating function.

    Both records are sampled at the same uniform phases over exactly one cycle, without the
    closing sample.
    """
    isf = cycle_record("ISF", isf)
    nmf = cycle_record("noise modulating function", nmf, isf.size)
    check_periodic("ISF", isf)
    check_periodic("noise modulating function", nmf)
    return float(np.mean((isf * nmf) ** 2))


def square_law_nmf(phase, overdrive_ratio):
    """Square root of the pair conductance over its balanced value, for a tank voltage V0 sin(phase).

    overdrive_ratio is Vod/V0. The pair conducts where |V0 sin(phase)| < sqrt(2) Vod.
    """
    if not 0 < overdrive_ratio < 1 / math.sqrt(2):
        raise MeasureError(f"overdrive ratio {overdrive_ratio} outside 0 to 1/sqrt(2)")
    x = np.sin(np.asarray(phase, dtype=float)) / (2 * overdrive_ratio)
    ratio = np.zeros_like(x)
    inside = x * x < 0.5
    ratio[inside] = (1 - 2 * x[inside] ** 2) / np.sqrt(1 - x[inside] ** 2)
    return np.sqrt(ratio)


def conduction_angle(overdrive_ratio):
    """Half conduction angle in radians around each zero crossing, asin(sqrt(2) Vod/V0)."""
    if not 0 < overdrive_ratio < 1 / math.sqrt(2):
        raise MeasureError(f"overdrive ratio {overdrive_ratio} outside 0 to 1/sqrt(2)")
    return math.asin(math.sqrt(2) * overdrive_ratio)


def closed_form_isf_rms2(overdrive_ratio):
    """Small-overdrive effective ISF of the pair for a cosine tank ISF, both crossings of a cycle."""
    r = overdrive_ratio
    if not 0 < r < 1 / math.sqrt(2):
        raise MeasureError(f"overdrive ratio {r} outside 0 to 1/sqrt(2)")
    return (2 * r - (2 - math.pi / 2) * r ** 3) / math.pi


def measured_conduction_angle(conductance, fraction=0.1):
    """Half conduction angle from a pair conductance record over one cycle.

    The pair counts as conducting where its conductance is at least fraction of the peak. The
    record must hold two conducting regions, one around each zero crossing.
    """
    conductance = cycle_record("pair conductance", conductance)
    check_periodic("pair conductance", conductance)
    peak = conductance.max()
    if peak <= 0:
        raise MeasureError("the pair never conducts")
    on = conductance >= fraction * peak
    edges = np.count_nonzero(on != np.roll(on, 1))
    if edges != 4:
        raise MeasureError(f"expected two conducting regions a cycle, found {edges / 2:g}")
    return float(math.pi * np.count_nonzero(on) / conductance.size / 2)


# phase from kicks

def kick_phase_steps(t, vdiff, kick_times, before, settle, after, guard):
    """Phase step and oscillation phase at each kick, from the zero crossings of vdiff.

    The crossings in [kick - before, kick - guard] and [kick + settle, kick + after] (ending a guard
    before the next kick) are fitted with one period, a slow drift of the period and a step at the
    kick. Returns (phase at the kick in radians from a rising crossing, phase step in radians, period
    in seconds) arrays. A positive step is an advance.
    """
    t = np.asarray(t, dtype=float)
    kick_times = np.asarray(kick_times, dtype=float)
    if kick_times.ndim != 1 or kick_times.size == 0:
        raise MeasureError("no kicks")
    if np.any(np.diff(kick_times) <= 0):
        raise MeasureError("kick times must rise")
    rising = crossings(t, vdiff, 0.0, "rise")
    falling = crossings(t, vdiff, 0.0, "fall")
    if rising.size < 4 or falling.size < 4:
        raise MeasureError("too few zero crossings")
    phases, steps, periods = [], [], []
    for index, kick in enumerate(kick_times):
        stop = kick + after
        if index + 1 < kick_times.size:
            stop = min(stop, kick_times[index + 1] - guard)
        times, halves, flags = [], [], []
        reference = rising[rising <= kick - guard]
        if reference.size == 0:
            raise MeasureError(f"no rising crossing before the kick at {kick:g} s")
        origin = reference[-1]
        period_guess = np.median(np.diff(rising))
        for edges, offset in ((rising, 0.0), (falling, 0.5)):
            early = edges[(edges >= kick - before) & (edges <= kick - guard)]
            late = edges[(edges >= kick + settle) & (edges <= stop)]
            for chosen, flag in ((early, 0.0), (late, 1.0)):
                cycles = np.round((chosen - origin) / period_guess - offset) + offset
                times.extend(chosen)
                halves.extend(cycles)
                flags.extend([flag] * chosen.size)
        times, halves, flags = map(np.asarray, (times, halves, flags))
        if np.count_nonzero(flags == 0) < 4 or np.count_nonzero(flags == 1) < 4:
            raise MeasureError(f"too few crossings around the kick at {kick:g} s")
        design = np.column_stack([np.ones_like(times), halves, halves ** 2, flags])
        coefficients, *_ = np.linalg.lstsq(design, times, rcond=None)
        intercept, period, _, delay = coefficients
        if not period > 0:
            raise MeasureError(f"no period around the kick at {kick:g} s")
        misfit = np.max(np.abs(times - design @ coefficients))
        if misfit > MISFIT * period:
            raise MeasureError(f"crossings around the kick at {kick:g} s miss the fit by {misfit:.3g} s")
        phases.append(2 * math.pi * (((kick - intercept) / period) % 1.0))
        steps.append(-2 * math.pi * delay / period)
        periods.append(period)
    return np.array(phases), np.array(steps), np.array(periods)


# phase noise

def to_dbc(value):
    if not value > 0:
        raise MeasureError(f"noise power {value} is not positive")
    return 10 * math.log10(value)


def power_sum_dbc(values_dbc):
    values = list(values_dbc)
    if not values:
        raise MeasureError("nothing to add")
    return to_dbc(sum(10 ** (v / 10) for v in values))


def white_noise_dbc(sensitivity, density, offset=OFFSET_HZ):
    """Phase noise of a white cyclostationary current.

    sensitivity is the phase step per injected charge (rad/C) and density the current noise
    density (A^2/Hz) at the same uniform phases of one cycle.
    """
    density = cycle_record("noise density", density)
    if np.any(density < 0):
        raise MeasureError("negative noise density")
    rms2 = effective_isf_rms2(sensitivity, np.sqrt(density))
    return to_dbc(rms2 / (2 * (2 * math.pi * offset) ** 2))


def upconverted_dbc(sensitivity, density, offset=OFFSET_HZ):
    """Phase noise of a slow current noise whose density (A^2/Hz at the offset) follows the cycle.

    The source's path to the tank keeps one sign over the cycle, so only the cycle mean of the
    sensitivity times the noise amplitude converts.
    """
    sensitivity = cycle_record("sensitivity", sensitivity)
    density = cycle_record("noise density", density, sensitivity.size)
    check_periodic("sensitivity", sensitivity)
    check_periodic("noise density", density)
    if np.any(density < 0):
        raise MeasureError("negative noise density")
    mean = float(np.mean(sensitivity * np.sqrt(density)))
    return to_dbc(max(mean * mean, 1e-300) / (2 * (2 * math.pi * offset) ** 2))


def fm_noise_dbc(sensitivity_hz_per_v, density_v2_per_hz, offset=OFFSET_HZ):
    """Phase noise of a voltage noise that tunes the frequency, narrow-band FM."""
    if not (math.isfinite(sensitivity_hz_per_v) and math.isfinite(density_v2_per_hz)):
        raise MeasureError("non-finite sensitivity or density")
    if density_v2_per_hz < 0:
        raise MeasureError("negative noise density")
    return to_dbc(sensitivity_hz_per_v ** 2 * density_v2_per_hz / (2 * offset ** 2))


def closed_form_dbc(frequency, amplitude, capacitance, resistance, tail_current, overdrive, gamma,
                    temp_c, offset=OFFSET_HZ):
    """Tank and switching-pair phase noise from the small-overdrive closed form.

    amplitude is the differential peak, capacitance and resistance the differential tank's.
    """
    for name, value in (("frequency", frequency), ("amplitude", amplitude),
                        ("capacitance", capacitance), ("resistance", resistance),
                        ("tail current", tail_current), ("overdrive", overdrive), ("gamma", gamma)):
        if not (math.isfinite(value) and value > 0):
            raise MeasureError(f"{name} {value} must be positive")
    kt = BOLTZMANN * (temp_c + 273.15)
    q = 2 * math.pi * frequency * resistance * capacitance
    ratio = overdrive / amplitude
    tank = 4 * kt * resistance / amplitude ** 2 * (frequency / (2 * q * offset)) ** 2
    pair = 2 * gamma * tail_current * resistance / (math.pi * amplitude) * (1 - (1 - math.pi / 4) * ratio ** 2)
    return to_dbc(tank * (1 + pair))
