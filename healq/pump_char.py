"""Detector and pump measurements"""

import math

import numpy as np

from healq.measure import MeasureError, crossings, tone_amplitude


# signoff header

# operating points

def read_points(log_text):
    """Values echoed by a deck as lines 'point NAME VALUE'."""
    points = {}
    for line in log_text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "point":
            continue
        if len(fields) != 3:
            raise MeasureError(f"garbled point line: {line!r}")
        try:
            value = float(fields[2])
        except ValueError:
            raise MeasureError(f"garbled point line: {line!r}")
        if not math.isfinite(value):
            raise MeasureError(f"non-finite point {fields[1]}")
        points[fields[1]] = value
    if not points:
        raise MeasureError("no point lines in the log")
    return points


def mismatch_pct(i_up, i_down):
    """Up against down current, in percent of their mean."""
    if i_up <= 0 or i_down <= 0:
        raise MeasureError(f"pump currents must be positive, got {i_up} and {i_down}")
    return 200.0 * (i_up - i_down) / (i_up + i_down)


def worst(values):
    """The value of largest magnitude, sign kept."""
    values = list(values)
    if not values:
        raise MeasureError("nothing to pick the worst of")
    return max(values, key=abs)


# waveforms

def whole_periods(t, start, period):
    """Stop time of the last whole period after start."""
    count = math.floor((t[-1] - start) / period + 1e-6)
    if count < 1:
        raise MeasureError("less than one whole period after start")
    return start + count * period


def mean_current(t, current, start, period):
    """Mean of a current over whole periods after start."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    stop = whole_periods(t, start, period)
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, current)], current[inside],
                             [np.interp(stop, t, current)]))
    return float(np.trapezoid(values, times) / (stop - start))


def ripple_amplitude(t, v, f, start):
    """Tone of v at f after start, with the straight-line drift taken out."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    stop = whole_periods(t, start, 1.0 / f)
    mask = (t >= start) & (t <= stop)
    if np.count_nonzero(mask) < 8:
        raise MeasureError("too few points for a ripple measurement")
    # Take the drift from the end points: they are whole periods apart, so the ripple cancels there.
    slope = (np.interp(stop, t, v) - np.interp(start, t, v)) / (stop - start)
    return tone_amplitude(t[mask], v[mask] - slope * (t[mask] - start), f, start)


def overlap_s(t, up, down, level, start):
    """Mean time per pulse with both up and down above level."""
    t = np.asarray(t, dtype=float)
    both = np.minimum(np.asarray(up, dtype=float), np.asarray(down, dtype=float))
    rises = crossings(t, both, level, "rise")
    falls = crossings(t, both, level, "fall")
    widths = []
    for rise in rises[rises >= start]:
        later = falls[falls > rise]
        if later.size:
            widths.append(later[0] - rise)
    if not widths:
        raise MeasureError("up and down are never high together")
    return float(np.mean(widths))


# servo

def next_delay(delays, charges, gain):
    """Next fb delay toward zero charge: secant on the last two runs, else the gain."""
    if len(delays) != len(charges) or not delays:
        raise MeasureError("servo needs equal, non-empty delay and charge lists")
    if len(delays) >= 2 and delays[-1] != delays[-2] and charges[-1] != charges[-2]:
        slope = (charges[-1] - charges[-2]) / (delays[-1] - delays[-2])
        if slope > 0:
            return delays[-1] - charges[-1] / slope
    if gain <= 0:
        raise MeasureError("servo gain must be positive")
    return delays[-1] - charges[-1] / gain


def filter_resistance(conductance):
    """Series resistance from the real part of the filter's admittance well above its zero."""
    if not conductance > 0:
        raise MeasureError(f"filter conductance must be positive, got {conductance}")
    return 1.0 / conductance
