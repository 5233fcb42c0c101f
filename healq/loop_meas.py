"""Loop figures from detector and oscillator edges"""

import numpy as np

from healq.measure import MeasureError, phase_errors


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
