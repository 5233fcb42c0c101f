"""Loop figures from detector and oscillator edges"""

import numpy as np
from scipy.optimize import least_squares

from healq.measure import MeasureError, phase_errors, read_columns


def lock_error_s(ref_edges, fb_edges, period, cycles=10):
    """Largest detector phase error over the last reference cycles."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    if ref_edges.size < cycles:
        raise MeasureError(f"only {ref_edges.size} reference edges, {cycles} needed")
    errors = phase_errors(ref_edges[-cycles:], fb_edges, period)
    if errors.size < cycles:
        raise MeasureError(f"only {errors.size} of the last {cycles} reference edges have a feedback edge")
    return float(np.max(np.abs(errors)))


def cycle_counts(fb_edges, vco_edges):
    """Oscillator rising edges in each feedback period."""
    fb_edges = np.asarray(fb_edges, dtype=float)
    vco_edges = np.asarray(vco_edges, dtype=float)
    if fb_edges.size < 2:
        raise MeasureError("fewer than two feedback edges")
    if vco_edges.size == 0 or vco_edges[0] > fb_edges[0] or vco_edges[-1] < fb_edges[-1]:
        raise MeasureError("oscillator edges do not span the feedback edges")
    starts = np.searchsorted(vco_edges, fb_edges)
    return np.diff(starts)


def count_error(fb_edges, vco_edges, ratio=32):
    counts = cycle_counts(fb_edges, vco_edges)
    return int(np.max(np.abs(counts - ratio)))


def correction_sign(mean_lag_s, delta_vctrl_v, kvco_hz_per_v, min_lag_s=10e-12, min_step_v=1e-4):
    """1 where the control voltage moves the oscillator so that a late (or early) feedback edge catches up.

    A late feedback edge (positive lag) needs a faster oscillator.
    """
    if abs(mean_lag_s) < min_lag_s:
        raise MeasureError(f"phase offset {mean_lag_s * 1e12:.1f} ps is too small to judge a correction")
    if abs(delta_vctrl_v) < min_step_v:
        return 0
    if kvco_hz_per_v == 0:
        raise MeasureError("oscillator gain is zero")
    frequency_step = np.sign(delta_vctrl_v) * np.sign(kvco_hz_per_v)
    return int(frequency_step == np.sign(mean_lag_s))


def lock_point(volts, freqs, target, vlo, vhi):
    """Quadratic tuning fit and the control voltage inside the window where it meets the target."""
    fit = np.polyfit(volts, freqs, 2)
    roots = [r.real for r in np.roots(fit - np.array([0, 0, target])) if abs(r.imag) < 1e-9 and vlo <= r.real <= vhi]
    if len(roots) != 1:
        raise MeasureError(f"{len(roots)} lock points inside the control window, one expected")
    return fit, roots[0]


# checks of arguments

def _finite(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {value!r}")
    if not np.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return value


def _positive(name, value):
    value = _finite(name, value)
    if value <= 0:
        raise MeasureError(f"{name} must be positive, got {value:g}")
    return value


def _rising(name, edges):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size == 0:
        raise MeasureError(f"{name} edges must be a non-empty 1-D list")
    if not np.all(np.isfinite(edges)):
        raise MeasureError(f"{name} edges are not finite")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{name} edges do not rise in time")
    return edges


# lock point and behavioural oscillator

def local_lock_point(v_below, f_below, v_above, f_above, target):
    """Control voltage where the line through two close tuning points meets the target."""
    v_below, v_above = _finite("lower voltage", v_below), _finite("upper voltage", v_above)
    f_below, f_above = _positive("lower frequency", f_below), _positive("upper frequency", f_above)
    target = _positive("target", target)
    if not v_below < v_above:
        raise MeasureError("the lower point must lie below the upper one")
    if f_below == f_above:
        raise MeasureError("the two points have the same frequency")
    if not min(f_below, f_above) <= target <= max(f_below, f_above):
        raise MeasureError(f"{f_below / 1e9:.4f} and {f_above / 1e9:.4f} GHz do not bracket "
                           f"{target / 1e9:.4f} GHz")
    slope = (f_above - f_below) / (v_above - v_below)
    return v_below + (target - f_below) / slope


def behavioural_tuning(curvature, vlock, kvco, target):
    """Coefficients (a2, a1, a0) of a quadratic through target at vlock with slope kvco there."""
    a2 = _finite("curvature", curvature)
    vlock = _finite("lock point", vlock)
    kvco = _finite("Kvco", kvco)
    target = _positive("target", target)
    if kvco == 0:
        raise MeasureError("Kvco is zero")
    a1 = kvco - 2 * a2 * vlock
    a0 = target - a1 * vlock - a2 * vlock ** 2
    return a2, a1, a0


# edges at the detector

def detector_pairs(ref_edges, fb_edges, period):
    """Each reference edge with its nearest feedback edge, which must lie within half a period."""
    ref = _rising("reference", ref_edges)
    fb = _rising("feedback", fb_edges)
    period = _positive("period", period)
    nearest = np.argmin(np.abs(fb[np.newaxis, :] - ref[:, np.newaxis]), axis=1)
    lags = fb[nearest] - ref
    lost = np.nonzero(np.abs(lags) > period / 2)[0]
    if lost.size:
        raise MeasureError(f"reference edge at {ref[lost[0]] * 1e9:.3f} ns has no feedback edge "
                           f"within half a period")
    if np.unique(nearest).size != nearest.size:
        raise MeasureError("two reference edges share one feedback edge")
    return ref, fb[nearest]


def window_mean(t, v, start, stop):
    """Mean of v over start to stop, with the ends interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("time and value must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("non-finite samples")
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the waveform")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return float(np.trapezoid(values, times) / (stop - start))


# settling run

def flags_high(t, waves, level, start):
    """Names of the waves that reach level at or after start."""
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2 or not t[0] <= start <= t[-1]:
        raise MeasureError(f"start {start:g} s lies outside the waveform")
    if not waves:
        raise MeasureError("no flags to check")
    after = t >= start
    if np.count_nonzero(after) < 2:
        raise MeasureError("fewer than two samples after start")
    high = []
    for name, wave in waves.items():
        wave = np.asarray(wave, dtype=float)
        if wave.shape != t.shape or not np.all(np.isfinite(wave)):
            raise MeasureError(f"flag {name} is garbled")
        if np.max(wave[after]) >= level:
            high.append(name)
    return high


def model_error_pct(measured_s, model_s, initial_s):
    """Largest difference of two phase-error responses, in percent of the initial error."""
    measured = np.asarray(measured_s, dtype=float)
    model = np.asarray(model_s, dtype=float)
    if measured.ndim != 1 or measured.shape != model.shape or measured.size < 2:
        raise MeasureError("the responses must be equal 1-D arrays of two or more cycles")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(model))):
        raise MeasureError("a response is not finite")
    initial = _finite("initial error", initial_s)
    if initial == 0:
        raise MeasureError("the initial error is zero")
    return float(100 * np.max(np.abs(measured - model)) / abs(initial))


# oscillator with the pump off

def frequency_between(edges, start, stop, least=10):
    """Mean frequency of the rising edges between start and stop."""
    edges = _rising("oscillator", edges)
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < least:
        raise MeasureError(f"only {inside.size} oscillator edges between {start:g} and {stop:g} s")
    return (inside.size - 1) / (inside[-1] - inside[0])


def frequency_at(frequency_hz, vctrl_mean, vctrl_preset, kvco):
    """Frequency at the preset control voltage, from one measured at a nearby mean control voltage."""
    frequency_hz = _positive("frequency", frequency_hz)
    kvco = _finite("Kvco", kvco)
    return frequency_hz - kvco * (_finite("mean vctrl", vctrl_mean) - _finite("preset vctrl", vctrl_preset))


def offset_ppm(frequency_hz, target_hz):
    return 1e6 * (_positive("frequency", frequency_hz) / _positive("target", target_hz) - 1)


# filter response to the pump's charge

class Filter:
    """R in series with C1, with C2 (and the vctrl parasitics) across both."""

    def __init__(self, r_ohm, c1_f, c2_f):
        self.r = _positive("R", r_ohm)
        self.c1 = _positive("C1", c1_f)
        self.c2 = _positive("C2", c2_f)
        self.total = self.c1 + self.c2
        self.tau = self.r * self.c1 * self.c2 / self.total

    def response(self, t):
        """vctrl in volts per coulomb at t after a charge lands on vctrl, zero before."""
        t = np.asarray(t, dtype=float)
        late = np.maximum(t, 0.0)
        value = 1 / self.total + (1 / self.c2 - 1 / self.total) * np.exp(-late / self.tau)
        return np.where(t >= 0, value, 0.0)

    def integral(self, start, stop, doublet=None):
        """Integral of the response from start to stop, in volt-seconds per coulomb.

        With a doublet (fraction, tau) the response is first passed through
        fraction + (1 - fraction)/(1 + s tau), as the oscillator sees vctrl.
        """
        start = np.maximum(np.asarray(start, dtype=float), 0.0)
        stop = np.maximum(np.asarray(stop, dtype=float), 0.0)

        def decay(tau):
            return tau * (np.exp(-start / tau) - np.exp(-stop / tau))

        settled, excess = 1 / self.total, 1 / self.c2 - 1 / self.total
        if doublet is None:
            return (stop - start) * settled + excess * decay(self.tau)
        fraction, tau = _positive("doublet fraction", doublet[0]), _positive("doublet time constant", doublet[1])

        # Move tau off the filter's own time constant, where the two terms below cancel to a t exp(-t/tau) term.
        if abs(tau / self.tau - 1) < 1e-6:
            tau = self.tau * (1 + 1e-6)
        lag = self.tau / (self.tau - tau)
        return ((stop - start) * settled + excess * (fraction + (1 - fraction) * lag) * decay(self.tau)
                - (1 - fraction) * (settled + excess * lag) * decay(tau))


def fit_filter(freqs_hz, admittance):
    """R, C1 and C2 from the admittance of the filter node over frequency."""
    freqs = np.asarray(freqs_hz, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if freqs.ndim != 1 or freqs.shape != admittance.shape or freqs.size < 4:
        raise MeasureError("the filter fit needs four or more frequencies with one admittance each")
    if not (np.all(np.isfinite(freqs)) and np.all(freqs > 0) and np.all(np.isfinite(admittance))):
        raise MeasureError("garbled admittance data")
    omega = 2 * np.pi * freqs

    # Start from the asymptotes: all capacitance at the lowest frequency, 1/R at the highest.
    total = admittance.imag[np.argmin(omega)] / omega.min()
    conductance = admittance.real[np.argmax(omega)]
    if not (total > 0 and conductance > 0):
        raise MeasureError("the admittance is not that of a loop filter")
    start = np.log([1 / conductance, 0.9 * total, 0.1 * total])

    def residual(x):
        r, c1, c2 = np.exp(x)
        s = 1j * omega
        model = s * c2 + s * c1 / (1 + s * r * c1)
        error = (model - admittance) / np.abs(admittance)
        return np.concatenate((error.real, error.imag))

    fit = least_squares(residual, start, xtol=1e-12, ftol=1e-12, gtol=1e-12)
    worst = np.max(np.abs(residual(fit.x)))
    if not fit.success or worst > 0.03:
        raise MeasureError(f"the filter fit misses the admittance by {worst * 100:.1f} %")
    return tuple(float(x) for x in np.exp(fit.x))


# whole-loop cycles after the phase step

def _pulses(centres, charges):
    centres = np.asarray(centres, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if centres.shape != charges.shape or centres.ndim != 1:
        raise MeasureError("pulse centres and charges must be equal 1-D lists")
    if not (np.all(np.isfinite(centres)) and np.all(np.isfinite(charges))):
        raise MeasureError("pulse centres or charges are not finite")
    return centres, charges


def charge_declines(filter_, fb_edges, centres, charges, kvco, f_osc, doublet=None):
    """Fall of the feedback lag over each feedback period that the pump's charges cause.

    Each charge lands on vctrl at its centre, and the oscillator follows vctrl with kvco, through
    the doublet (fraction, tau) where one is given.
    """
    fb = _rising("feedback", fb_edges)
    if fb.size < 2:
        raise MeasureError("two or more feedback edges are needed")
    centres, charges = _pulses(centres, charges)
    kvco = _finite("Kvco", kvco)
    f_osc = _positive("oscillator frequency", f_osc)
    return np.array([kvco / f_osc * float(np.sum(charges * filter_.integral(fb[k] - centres, fb[k + 1] - centres,
                                                                             doublet)))
                     for k in range(fb.size - 1)])


def charge_vctrl(filter_, centres, charges, t):
    """vctrl change at t that the pump's charges cause."""
    centres, charges = _pulses(centres, charges)
    return float(np.sum(charges * filter_.response(_finite("time", t) - centres)))


def _difference(step_pairs, rest_pairs):
    """Detector edges of the stepped run and its lag less that of the unstepped run."""
    ref, fb = (_rising("stepped", edges) for edges in step_pairs)
    ref_rest, fb_rest = (_rising("unstepped", edges) for edges in rest_pairs)
    if not (ref.size == fb.size == ref_rest.size == fb_rest.size) or ref.size < 2:
        raise MeasureError("both runs need the same number of detector pairs, two or more")
    return ref, fb, (fb - ref) - (fb_rest - ref_rest)


def step_declines(step_pairs, rest_pairs, icp, filter_, kvco, f_osc, doublet=None, latency=0.0):
    """Measured and expected fall, over each feedback period, of the lag that the step added.

    step_pairs and rest_pairs hold the (reference, feedback) detector edges of the stepped
    run and of the same run without the step, from the first stepped cycle to one past the
    last. Each pulse of the difference carries icp times the added lag. A feedback edge
    reports the oscillator's phase latency seconds before it (feedback_latency).
    """
    ref, fb, added = _difference(step_pairs, rest_pairs)
    latency = _finite("feedback latency", latency)
    if latency < 0:
        raise MeasureError(f"feedback latency {latency:g} s is negative")
    charges = _finite("pump current", icp) * added
    expected = charge_declines(filter_, fb - latency, (ref + fb) / 2, charges, kvco, f_osc, doublet)
    return added[:-1] - added[1:], expected


def feedback_latency(vco_rest, vco_step, fb_step, fb_shift, longest, resolution=0.5e-12, worst=0.03):
    """Time by which the feedback edges follow the oscillator's phase, from a stepped run and the same
    run without the step.

    vco_rest and vco_step are the oscillator's rising edges of the two runs, equal up to the step.
    fb_step holds the stepped run's feedback edges and fb_shift how much earlier each came than in
    the unstepped run. The latency is the delay, up to longest, at which the oscillator edges' own
    shift best matches fb_shift; every edge must then lie within `worst` of the largest shift.
    Returns (latency, worst miss in seconds).
    """
    rest, step = _rising("unstepped oscillator", vco_rest), _rising("stepped oscillator", vco_step)
    fb = _rising("stepped feedback", fb_step)
    shift = np.asarray(fb_shift, dtype=float)
    longest = _positive("longest latency", longest)
    if shift.shape != fb.shape or fb.size < 3:
        raise MeasureError("three or more feedback edges are needed, one shift each")
    if not np.all(np.isfinite(shift)):
        raise MeasureError("a feedback shift is not finite")
    scale = float(np.max(np.abs(shift)))
    if scale < 1e-12:
        raise MeasureError("the step moves the feedback edges by under 1 ps")
    count = min(rest.size, step.size)
    times, moved = step[:count], rest[:count] - step[:count]
    if fb[0] - longest < times[0] or fb[-1] > times[-1]:
        raise MeasureError("the oscillator edges do not cover the feedback edges and the longest latency")
    if abs(moved[np.searchsorted(times, fb[0] - longest)]) > worst * scale:
        raise MeasureError("the two runs' oscillator edges differ before the feedback edges")
    delays = np.arange(0.0, longest + resolution / 2, resolution)
    misses = np.array([np.max(np.abs(np.interp(fb - delay, times, moved) - shift)) for delay in delays])
    best = int(np.argmin(misses))
    if misses[best] > worst * scale:
        raise MeasureError(f"the feedback edges follow the oscillator at no one latency (best {misses[best] * 1e12:.2f} "
                           f"ps off at {delays[best] * 1e9:.3f} ns)")
    if best == delays.size - 1:
        raise MeasureError(f"the best latency lies at the longest, {longest * 1e9:.3f} ns")
    return float(delays[best]), float(misses[best])


def loop_gain(static_hz_per_v, step_hz_per_v, spread=0.25):
    """The oscillator gain that the loop sees, the step's, after checking it against the tuning curve's.

    amp_ctrl and the varactor gate bias follow vctrl only over microseconds, so within the loop's
    time scale the oscillator keeps the gain of a vctrl step with both held. It must lie within
    `spread` of the static slope, which includes their answer.
    """
    static = _finite("static Kvco", static_hz_per_v)
    step = _finite("step gain", step_hz_per_v)
    if static == 0 or not abs(step / static - 1) <= spread:
        raise MeasureError(f"the step gain of {step / 1e6:.0f} MHz/V lies more than {spread * 100:.0f} % from "
                           f"the tuning curve's {static / 1e6:.0f} MHz/V")
    return step


def step_vctrl(t, vctrl_step, vctrl_rest, step_pairs, rest_pairs, icp, filter_, period, half_width):
    """Measured and expected vctrl that the step added, half a period before the last reference edge.

    vctrl_step and vctrl_rest are the two runs on one time grid. The pulses are those of
    every pair but the last.
    """
    ref, fb, added = _difference(step_pairs, rest_pairs)
    end = ref[-1] - _positive("period", period) / 2
    start = ref[0] - period / 2
    difference = np.asarray(vctrl_step, dtype=float) - np.asarray(vctrl_rest, dtype=float)
    measured = (window_mean(t, difference, end - half_width, end + half_width)
                - window_mean(t, difference, start - half_width, start + half_width))
    charges = _finite("pump current", icp) * added[:-1]
    return measured, charge_vctrl(filter_, (ref[:-1] + fb[:-1]) / 2, charges, end)


def worst_ratio_error_pct(measured, expected, floor):
    """Largest |measured/expected - 1| in percent; every expected value must exceed floor in size."""
    measured = np.asarray(measured, dtype=float)
    expected = np.asarray(expected, dtype=float)
    if measured.ndim != 1 or measured.shape != expected.shape or measured.size == 0:
        raise MeasureError("measured and expected values must be equal, non-empty 1-D lists")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(expected))):
        raise MeasureError("a measured or expected value is not finite")
    if np.any(np.abs(expected) < floor):
        raise MeasureError(f"an expected value lies below {floor:g}, too small to judge")
    errors = 100 * (measured / expected - 1)
    return float(errors[np.argmax(np.abs(errors))])


def read_admittance(path, inductance):
    """Admittance of a node from a wrdata file of frequency, zr and zi, less a holding inductor."""
    header, data = read_columns(path, "frequency")
    if header != ["frequency", "zr", "zi"]:
        raise MeasureError(f"{path}: header is not frequency zr zi")
    if len(data) < 4:
        raise MeasureError(f"{path}: fewer than four frequencies")
    if np.any(data[:, 0] <= 0):
        raise MeasureError(f"{path}: garbled values")
    freqs = data[:, 0]
    impedance = data[:, 1] + 1j * data[:, 2]
    if np.any(impedance == 0):
        raise MeasureError(f"{path}: zero impedance")
    inductance = _positive("holding inductance", inductance)
    return freqs, 1 / impedance - 1 / (2j * np.pi * freqs * inductance)


def receiver_delay(ref_edges, first_source, period):
    """Median delay from each reference source edge to the detector's reference edge."""
    ref = _rising("reference", ref_edges)
    first_source = _finite("first source edge", first_source)
    period = _positive("period", period)
    sources = first_source + period * np.arange(ref.size)
    delays = ref - sources
    if np.any(delays <= 0) or np.any(delays >= period / 4):
        raise MeasureError("a reference edge does not follow its source edge within a quarter period")
    return float(np.median(delays))


def rest_current(c1, c2, node_change, vctrl_change_v, pump_charge, span):
    """Current into the filter beyond the pump's, from the change of its two voltages over span."""
    stored = _positive("C1", c1) * _finite("C1 node change", node_change)
    stored += _positive("C2", c2) * _finite("vctrl change", vctrl_change_v)
    return (stored - _finite("pump charge", pump_charge)) / _positive("span", span)


def centred_counts(fb_edges, vco_edges):
    """Oscillator cycles in each feedback period, counted between points that sit, on average,
    midway between oscillator edges.

    Each point lies a fixed time before its feedback edge, so a divider whose delay drifts by
    less than half an oscillator period still counts its own ratio.
    """
    fb = _rising("feedback", fb_edges)
    vco = _rising("oscillator", vco_edges)
    if fb.size < 2:
        raise MeasureError("fewer than two feedback edges")
    before = np.searchsorted(vco, fb) - 1
    if before[0] < 1 or before[-1] + 1 >= vco.size:
        raise MeasureError("oscillator edges do not span the feedback edges")
    spans = vco[before + 1] - vco[before]
    angles = 2 * np.pi * (fb - vco[before]) / spans

    # Average the phase on the circle, because edges that straddle an oscillator edge read near 0 and near 1.
    mean = np.arctan2(np.mean(np.sin(angles)), np.mean(np.cos(angles))) / (2 * np.pi) % 1.0
    shift = (mean - 0.5) * np.median(spans)
    return np.diff(np.searchsorted(vco, fb - shift))


def centred_count_error(fb_edges, vco_edges, ratio=32):
    """Largest deviation from ratio of the centred counts."""
    return int(np.max(np.abs(centred_counts(fb_edges, vco_edges) - ratio)))


# behavioural divider edges

def phase_edges(t, cycles, fref, phase0):
    """Rising edges of the behavioural feedback divider, where fref * t + cycles + phase0 passes a whole number."""
    t = np.asarray(t, dtype=float)
    cycles = np.asarray(cycles, dtype=float)
    if t.ndim != 1 or t.shape != cycles.shape or t.size < 2:
        raise MeasureError("time and phase must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(cycles))):
        raise MeasureError("non-finite samples")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not rise")
    phase = _positive("reference frequency", fref) * t + cycles + _finite("phase0", phase0)
    if np.any(np.diff(phase) <= 0):
        raise MeasureError("the divider phase does not advance at every step")
    whole = np.floor(phase)
    index = np.nonzero(np.diff(whole) > 0)[0]
    if np.any(np.diff(whole)[index] > 1):
        raise MeasureError("the divider phase passes a whole cycle within one step")
    fraction = (whole[index + 1] - phase[index]) / (phase[index + 1] - phase[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def largest_offset(edges, others):
    """Largest distance from an edge to the nearest of the other edges, with its sign (other minus edge)."""
    edges = _rising("first", edges)
    others = _rising("second", others)
    nearest = others[np.argmin(np.abs(others[np.newaxis, :] - edges[:, np.newaxis]), axis=1)]
    offsets = nearest - edges
    return float(offsets[np.argmax(np.abs(offsets))])


# pump-off search

def next_preset(history, target, kvco, spread=2.0):
    """Next control voltage for target, from (vctrl, frequency) runs.

    The secant through the last two runs gives the slope where it has kvco's sign and lies within
    a factor spread of it, and kvco does otherwise.
    """
    if not history:
        raise MeasureError("no run to step from")
    for vctrl, frequency_hz in history:
        _finite("vctrl", vctrl)
        _positive("frequency", frequency_hz)
    kvco = _finite("Kvco", kvco)
    if kvco == 0:
        raise MeasureError("Kvco is zero")
    slope = kvco
    if len(history) >= 2:
        (v1, f1), (v2, f2) = history[-2], history[-1]
        if v1 != v2:
            secant = (f2 - f1) / (v2 - v1)
            if 1 / spread <= secant / kvco <= spread:
                slope = secant
    vctrl, frequency_hz = history[-1]
    return vctrl + (_positive("target", target) - frequency_hz) / slope


# band search

def bands_to_confirm(measured, target, count):
    """Bands still to run before the band nearest target is known.

    measured maps band to frequency, which must rise with the band. The band nearest target among
    those measured is the nearest of all once both of its neighbours are measured, or lie outside
    0 to count - 1.
    """
    if not measured:
        raise MeasureError("no band measured")
    bands = sorted(measured)
    for band in bands:
        if not (isinstance(band, (int, np.integer)) and 0 <= band < count):
            raise MeasureError(f"band {band!r} outside 0 to {count - 1}")
    freqs = [_positive(f"band {band} frequency", measured[band]) for band in bands]
    if np.any(np.diff(freqs) <= 0):
        raise MeasureError("band frequencies do not rise with the band")
    target = _positive("target", target)
    best = min(bands, key=lambda band: abs(measured[band] - target))
    return [band for band in (best - 1, best + 1) if 0 <= band < count and band not in measured]


# oscillator answer to a control step

def cycle_frequencies(edges, cycles=8):
    """Mean frequency over each run of `cycles` periods, at the middle of its span."""
    edges = _rising("oscillator", edges)
    if int(cycles) != cycles or cycles < 1:
        raise MeasureError(f"cycles must be a positive whole number, got {cycles}")
    cycles = int(cycles)
    if edges.size <= 2 * cycles:
        raise MeasureError(f"only {edges.size} oscillator edges, more than {2 * cycles} needed")
    spans = edges[cycles:] - edges[:-cycles]
    return (edges[cycles:] + edges[:-cycles]) / 2, cycles / spans


def step_frequency(rest_edges, step_edges, step_at, cycles=8, before=1.5e-9, agreement=1e4):
    """Frequency that a control step added, from a stepped run and the same run without the step.

    Both runs must agree within `agreement` Hz over `before` seconds ahead of the step. Returns the
    times after the step and the added frequency, from the first span that starts after it.
    """
    step_at = _positive("step time", step_at)
    rest_t, rest_f = cycle_frequencies(rest_edges, cycles)
    step_t, step_f = cycle_frequencies(step_edges, cycles)
    half = cycles / np.median(rest_f) / 2
    if not (rest_t[0] <= step_t[0] + half and step_t[-1] <= rest_t[-1] + half):
        raise MeasureError("the unstepped run does not span the stepped one")
    ahead = (step_t + half < step_at) & (step_t - half > step_at - before)
    if np.count_nonzero(ahead) < 2:
        raise MeasureError("the runs hold too few cycles ahead of the step")
    apart = np.max(np.abs(step_f[ahead] - np.interp(step_t[ahead], rest_t, rest_f)))
    if apart > agreement:
        raise MeasureError(f"the runs differ by {apart / 1e6:.3f} MHz ahead of the step")
    after = (step_t - half > step_at) & (step_t <= rest_t[-1])
    if np.count_nonzero(after) < 8:
        raise MeasureError("fewer than eight spans after the step")
    times = step_t[after]
    return times - step_at, step_f[after] - np.interp(times, rest_t, rest_f)


def fit_doublet(times, added_hz, step_v, worst=0.03):
    """Gain, immediate fraction and time constant of an oscillator's answer to a control step.

    The added frequency is taken as step_v gain (1 - (1 - fraction) exp(-t/tau)), and every point
    must lie within `worst` of the fitted answer's final value.
    """
    t = np.asarray(times, dtype=float)
    added = np.asarray(added_hz, dtype=float)
    step_v = _finite("step", step_v)
    if t.ndim != 1 or t.shape != added.shape or t.size < 8:
        raise MeasureError("the step record needs eight or more times, one frequency each")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(added))):
        raise MeasureError("the step record is not finite")
    if np.any(t < 0) or np.any(np.diff(t) <= 0):
        raise MeasureError("the step record's times must rise from the step")
    if step_v == 0:
        raise MeasureError("the control step is zero")
    gain_seen = added / step_v
    final = np.mean(gain_seen[-max(2, t.size // 8):])
    if not final != 0:
        raise MeasureError("the oscillator does not answer the step")

    def answer(x):
        gain, fraction, tau = x
        return gain * (1 - (1 - fraction) * np.exp(-t / tau))

    def residual(x):
        return (answer(x) - gain_seen) / final

    start = [final, gain_seen[0] / final, (t[-1] - t[0]) / 4]
    fit = least_squares(residual, start, bounds=([-np.inf, 0.0, (t[1] - t[0]) / 4], [np.inf, 2.0, 10 * t[-1]]),
                        x_scale=[abs(final), 1.0, t[-1]], xtol=1e-12, ftol=1e-12, gtol=1e-12)
    gain, fraction, tau = fit.x
    miss = float(np.max(np.abs(residual(fit.x))))
    if not fit.success or miss > worst:
        raise MeasureError(f"the step record departs from one pole and zero by {miss * 100:.1f} % of its final value")
    if np.sign(gain) != np.sign(final) or not t[0] / 2 < tau < t[-1] / 2:
        raise MeasureError(f"the fitted time constant {tau * 1e9:.2f} ns does not lie within the record")
    return {"gain": float(gain), "fraction": float(fraction), "tau": float(tau), "miss": miss}
