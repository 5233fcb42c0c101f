"""Detector and pump measurements"""

import math

import numpy as np

from healq.measure import MeasureError, crossings, read_points, tone_amplitude


# signoff header

def check_sweeps(points, sweeps):
    """Raise unless each sweep echoed as many points as it has names, and every named point.

    sweeps maps a sweep's label to its point names in sweep order, and the deck echoes the length
    of each sweep as the point LABEL_count.
    """
    for label, names in sweeps.items():
        count = points.get(f"{label}_count")
        if count != len(names):
            raise MeasureError(f"the {label} sweep has {count} points, not {len(names)}")
        missing = [name for name in names if name not in points]
        if missing:
            raise MeasureError(f"the {label} sweep lacks {', '.join(missing)}")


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
    if t.shape != current.shape or not (np.all(np.isfinite(t)) and np.all(np.isfinite(current))):
        raise MeasureError("garbled current waveform")
    if start < t[0]:
        raise MeasureError(f"start {start:g} s lies before the waveform")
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


def net_charge(mean_pump, load, period):
    """Charge per period into vctrl from the pump's mean current and the oscillator's load."""
    values = (mean_pump, load, period)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values) or period <= 0:
        raise MeasureError(f"bad pump current {mean_pump}, load {load} or period {period}")
    return (mean_pump + load) * period


def largest_load(currents):
    """Largest of the oscillator's currents into vctrl (positive into the node)."""
    currents = [float(value) for value in currents]
    if not currents:
        raise MeasureError("no oscillator run gave a vctrl current")
    if not all(math.isfinite(value) for value in currents):
        raise MeasureError("non-finite vctrl current")
    return max(currents)


def filter_resistance(conductance):
    """Series resistance from the real part of the filter's admittance well above its zero."""
    if not conductance > 0:
        raise MeasureError(f"filter conductance must be positive, got {conductance}")
    return 1.0 / conductance


# lock detector

def pulse_threshold(runs, level, resolution):
    """Pulse width halfway between the widest that left the flag low and the narrowest that raised it.

    runs holds (width, flag voltage) pairs of one input. Both outcomes must be seen, no raising
    pulse may be narrower than a quiet one, and the two must lie within resolution.
    """
    runs = [(float(width), float(flag)) for width, flag in runs]
    if not all(math.isfinite(width) and width > 0 and math.isfinite(flag) for width, flag in runs):
        raise MeasureError("pulse widths must be positive and flags finite")
    quiet = [width for width, flag in runs if flag <= level]
    raised = [width for width, flag in runs if flag > level]
    if not quiet or not raised:
        raise MeasureError(f"{len(quiet)} quiet and {len(raised)} raising pulses, both are needed")
    below, above = max(quiet), min(raised)
    if above <= below:
        raise MeasureError(f"a {above * 1e12:.1f} ps pulse raised the flag and a {below * 1e12:.1f} ps one did not")
    if above - below > resolution:
        raise MeasureError(f"the threshold lies between {below * 1e12:.1f} and {above * 1e12:.1f} ps, "
                           f"wider than {resolution * 1e12:.1f} ps")
    return (below + above) / 2


def pulse_width(t, v, level, start):
    """Time from the first rise of v through level after start to the fall that follows it."""
    rises = crossings(t, v, level, "rise")
    rises = rises[rises >= start]
    if not rises.size:
        raise MeasureError(f"no pulse rises after {start:g} s")
    falls = crossings(t, v, level, "fall")
    falls = falls[falls > rises[0]]
    if not falls.size:
        raise MeasureError(f"the pulse that rises at {rises[0]:g} s does not fall")
    return float(falls[0] - rises[0])


def sample_times(t, d, clock, level, start):
    """For each rising clock edge after start, the time from D's fall to that edge (positive when D
    fell first), or None when D did not fall after its last rise before the edge. An edge with no D
    rise after start and since the edge before it (D held high, or low throughout) is left out."""
    t = np.asarray(t, dtype=float)
    d_rises = crossings(t, d, level, "rise")
    d_falls = crossings(t, d, level, "fall")
    edges = crossings(t, clock, level, "rise")
    edges = edges[edges > start]
    samples = []
    for index, edge in enumerate(edges):
        before = edges[index - 1] if index else start
        after = edges[index + 1] if index + 1 < edges.size else math.inf
        rises = d_rises[(d_rises > before) & (d_rises < edge)]
        if not rises.size:
            continue
        falls = d_falls[(d_falls > rises[-1]) & (d_falls < after)]
        samples.append((float(edge), float(edge - falls[0]) if falls.size else None))
    return samples


def setup_time(runs, resolution):
    """Falling-D setup of the flip-flop from bisection runs of (D fall to clock, flag raised).

    Halfway between the longest D fall to clock that still raised the flag and the shortest that
    left it low. Runs whose D never fell (None) raised the flag far from the boundary and are
    left out; both outcomes must remain, and the two must lie within resolution."""
    quiet, raised = [], []
    for time, flag in runs:
        if time is None:
            if not flag:
                raise MeasureError("D never fell and yet the flag stayed low")
            continue
        if not math.isfinite(time):
            raise MeasureError(f"bad D fall to clock time {time}")
        (raised if flag else quiet).append(float(time))
    if not quiet or not raised:
        raise MeasureError(f"{len(quiet)} quiet and {len(raised)} raising runs with a D fall, both are needed")
    shortest, longest = min(quiet), max(raised)
    if shortest <= longest:
        raise MeasureError(f"D fell {longest * 1e12:.1f} ps before the clock and raised the flag, "
                           f"{shortest * 1e12:.1f} ps and left it low")
    if shortest - longest > resolution:
        raise MeasureError(f"the setup lies between {longest * 1e12:.1f} and {shortest * 1e12:.1f} ps, "
                           f"wider than {resolution * 1e12:.1f} ps")
    return (shortest + longest) / 2


def sense_margin(samples, setup):
    """Least room, over the sampling edges, between D's fall before the clock and the setup.

    samples holds D fall to clock times (None: D still high when the flag rose, with the clock to
    flag rise time in its place as a bound); the result is the shortest time less the setup."""
    times = [float(time) for time in samples]
    if not times or not all(math.isfinite(time) for time in times):
        raise MeasureError("no finite D fall to clock times")
    if not (math.isfinite(setup) and setup > 0):
        raise MeasureError(f"bad setup {setup}")
    return min(times) - setup


# pump code

CODES = (112.5e-6, 125e-6, 137.5e-6, 156.25e-6, 175e-6, 200e-6, 225e-6, 250e-6)
FILTER_R_OHM = 6.2e3


def code_bits(code):
    """icp0, icp1 and icp2 of a pump code."""
    if not isinstance(code, int) or not 0 <= code < len(CODES):
        raise MeasureError(f"no pump code {code!r}")
    return [(code >> bit) & 1 for bit in range(3)]


def _currents(currents):
    currents = [float(value) for value in currents]
    if len(currents) != len(CODES):
        raise MeasureError(f"expected {len(CODES)} code currents, got {len(currents)}")
    if not all(math.isfinite(value) and value > 0 for value in currents):
        raise MeasureError("code currents must be positive and finite")
    return currents


def icpr_errors_pct(currents, resistance):
    """Icp*R of every code against its design value, in percent."""
    currents = _currents(currents)
    if not (math.isfinite(resistance) and resistance > 0):
        raise MeasureError(f"filter resistance must be positive, got {resistance}")
    return [100.0 * (current * resistance / (design * FILTER_R_OHM) - 1.0)
            for current, design in zip(currents, CODES)]


def code_steps_pct(currents):
    """Rise from each code to the next, in percent of the lower one."""
    currents = _currents(currents)
    steps = [100.0 * (upper / lower - 1.0) for lower, upper in zip(currents, currents[1:])]
    if min(steps) <= 0:
        raise MeasureError("pump current does not rise with the code")
    return steps


# window comparator

def trip_points(t, vin, vout, level):
    """vin where vout rises through level (assert) and where it falls back (release)."""
    t = np.asarray(t, dtype=float)
    vin = np.asarray(vin, dtype=float)
    if vin.shape != t.shape:
        raise MeasureError("input and time differ in length")
    rises = crossings(t, vout, level, "rise")
    falls = crossings(t, vout, level, "fall")
    if rises.size != 1 or falls.size != 1:
        raise MeasureError(f"expected one assert and one release, found {rises.size} and {falls.size}")
    if falls[0] < rises[0]:
        raise MeasureError("comparator released before it asserted")
    return {"assert": float(np.interp(rises[0], t, vin)), "release": float(np.interp(falls[0], t, vin))}


def hysteresis_v(trips, side):
    """Distance from the asserting trip to the releasing one, positive into the window."""
    if side == "hi":
        return trips["assert"] - trips["release"]
    if side == "lo":
        return trips["release"] - trips["assert"]
    raise MeasureError(f"unknown comparator side {side!r}")
