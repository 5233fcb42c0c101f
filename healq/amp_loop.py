"""Amplitude loop model"""

import cmath
import math
import os
import resource

import numpy as np

from healq.measure import MeasureError, crossings, read_columns
from healq.vco_char import amplitude_drift, differential_peak

# transients at two presets of vc
STEP_V = 0.015
START_PEAK_V = 0.8
START_HZ = 8e9
STOP_S = 6e-9
SETTLE_S = 3.5e-9
MAX_STEP_S = 2.5e-12
DRIFT_LIMIT = 0.01
MIN_AMPLITUDE_V = 0.1
MIN_SPLIT_V = 2e-3

# .ac run
# vc is held through 1 GH, because 1 MH would load the integrator's 15 pF below about 1 kHz.
HOLD_H = 1e9
AC_START_HZ = 10.0
AC_STOP_HZ = 1e7
AC_POINTS_PER_DECADE = 10
FIT_BAND_HZ = (100.0, 2e4)
FIT_TOLERANCE = 0.1
PROBE_HZ = 1e6
FILTER_DC_TOLERANCE = 0.05

HOLD = "xamp.vc"
DETECTOR = ("xamp.vpk", "xamp.vrep")
TAIL_BIAS = "itail"
TAIL_GATE = "xcore.tailg"
STAGE_KEYS = ("detector_gain", "tail_gain", "integrator_gain", "integrator_leak_hz", "filter_pole_hz")


# the model

def check_stages(stages):
    """The stage dict, or an error if a gain is missing, not a finite number, or the wrong sign."""
    if not isinstance(stages, dict):
        raise MeasureError("stages must be a dict")
    for key in STAGE_KEYS:
        value = stages.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value):
            raise MeasureError(f"stage {key} is {value!r}, not a number")
        if key != "filter_pole_hz" and not math.isfinite(value):
            raise MeasureError(f"stage {key} is not finite")
    if stages["detector_gain"] <= 0:
        raise MeasureError(f"detector gain {stages['detector_gain']} must be positive")
    if stages["integrator_leak_hz"] < 0:
        raise MeasureError(f"integrator leak {stages['integrator_leak_hz']} Hz is negative")
    if not stages["filter_pole_hz"] > 0:
        raise MeasureError(f"filter pole {stages['filter_pole_hz']} Hz must be positive")
    if loop_constant(stages) <= 0:
        raise MeasureError("the amplitude loop is positive feedback with these stage signs")
    return stages


def loop_constant(stages):
    """K = -Kd Ka g in 1/s, positive for negative feedback."""
    return -stages["detector_gain"] * stages["tail_gain"] * stages["integrator_gain"]


def integrator(f, stages):
    s = 2j * math.pi * f
    return stages["integrator_gain"] / (s + 2 * math.pi * stages["integrator_leak_hz"])


def tail_filter(f, stages):
    return 1 / (1 + 1j * f / stages["filter_pole_hz"])


def open_loop(f, stages):
    """Open-loop gain of the amplitude loop at f in Hz.

        L(s) = -Kd G(s) Ka F(s),   G(s) = g / (s + w0),   F(s) = 1 / (1 + s / wf)

    Kd is the mean detector error (vpk - vrep) per volt of differential tank amplitude, G the
    integrator from vpk to vc, Ka the tank amplitude per volt of vc with the tail filter at DC, and F
    the tail filter from itail to tailg. The loop's inversion is folded into L, so that a stable loop
    has L > 0 at low frequency, the closed loop is L / (1 + L), and a disturbance of the amplitude is
    suppressed by 1 / |1 + L|.
    """
    check_stages(stages)
    if not (isinstance(f, (int, float)) and f > 0 and math.isfinite(f)):
        raise MeasureError(f"frequency {f!r} must be positive and finite")
    return complex(-stages["detector_gain"] * integrator(f, stages) * stages["tail_gain"] * tail_filter(f, stages))


def crossover(stages):
    """Frequency in Hz where |L| = 1, and the phase margin in degrees, 180 + arg L there."""
    check_stages(stages)
    low, high = 1e-6, 1e12
    if abs(open_loop(low, stages)) <= 1:
        raise MeasureError("the loop gain stays below one, so the loop has no crossover")
    # |L| falls monotonically with frequency, so bisect on a log scale
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(open_loop(middle, stages)) > 1:
            low = middle
        else:
            high = middle
    fc = math.sqrt(low * high)
    return fc, 180 + math.degrees(cmath.phase(open_loop(fc, stages)))


def closed_loop_poles(stages):
    """Poles of the closed loop K wf / (s^2 + (w0 + wf) s + wf (w0 + K)), or -(w0 + K) without a filter pole."""
    check_stages(stages)
    k = loop_constant(stages)
    w0 = 2 * math.pi * stages["integrator_leak_hz"]
    if math.isinf(stages["filter_pole_hz"]):
        return [complex(-(w0 + k))]
    wf = 2 * math.pi * stages["filter_pole_hz"]
    b, c = w0 + wf, wf * (w0 + k)
    root = cmath.sqrt(b * b - 4 * c)
    return [(-b + root) / 2, (-b - root) / 2]


def step_response(stages, t):
    """Closed-loop response to a unit step, as a fraction of its final value, at times t."""
    t = np.asarray(t, dtype=float)
    poles = closed_loop_poles(stages)
    if len(poles) == 1:
        return 1 - np.exp(poles[0].real * t)
    p1, p2 = poles
    if abs(p1 - p2) < 1e-9 * abs(p1):
        p = p1.real
        return 1 - np.exp(p * t) + p * t * np.exp(p * t)
    y = 1 + (p2 * np.exp(p1 * t) - p1 * np.exp(p2 * t)) / (p1 - p2)
    return np.real(y)


def settling_time(stages, tolerance=0.01):
    """Time after a step at which the closed loop last leaves its final value by more than tolerance."""
    if not 0 < tolerance < 1:
        raise MeasureError(f"tolerance {tolerance} must lie between 0 and 1")
    slowest = min(-p.real for p in closed_loop_poles(stages))
    if slowest <= 0:
        raise MeasureError("the closed amplitude loop is unstable")
    span = 4 * math.log(1 / tolerance) / slowest
    t = np.linspace(0, span, 400001)
    outside = np.nonzero(np.abs(step_response(stages, t) - 1) > tolerance)[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] == t.size - 1:
        raise MeasureError("the step response has not settled in the span looked at")
    low, high = t[outside[-1]], t[outside[-1] + 1]
    for _ in range(60):
        middle = (low + high) / 2
        if abs(step_response(stages, middle) - 1) > tolerance:
            low = middle
        else:
            high = middle
    return float(high)


# fits of the measured responses

def _response(freqs, values, band=FIT_BAND_HZ):
    freqs = np.asarray(freqs, dtype=float)
    values = np.asarray(values, dtype=complex)
    if freqs.ndim != 1 or freqs.shape != values.shape or freqs.size < 3:
        raise MeasureError("a response needs equal one-dimensional frequency and value lists")
    if not (np.all(np.isfinite(freqs)) and np.all(np.isfinite(values))) or np.any(freqs <= 0):
        raise MeasureError("a response holds non-finite values or non-positive frequencies")
    inside = (freqs >= band[0]) & (freqs <= band[1])
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"fewer than three points of the response in {band[0]:g} to {band[1]:g} Hz")
    if np.any(values[inside] == 0):
        raise MeasureError("a response is zero inside the fitted band")
    return freqs[inside], values[inside]


def _misfit(model, values):
    return float(np.max(np.abs(model / values - 1)))


def fit_integrator(freqs, values, band=FIT_BAND_HZ, tolerance=FIT_TOLERANCE):
    """(g, leak in Hz) of g / (s + w0) fitted to a measured response, with g real and w0 >= 0."""
    f, h = _response(freqs, values, band)
    s = 2j * np.pi * f
    # h (s + w0) = g, split into real and imaginary parts, linear in g and w0
    lhs = np.concatenate([np.column_stack([np.ones(f.size), -h.real]), np.column_stack([np.zeros(f.size), -h.imag])])
    rhs = np.concatenate([(h * s).real, (h * s).imag])
    (g, w0), *_ = np.linalg.lstsq(lhs, rhs, rcond=None)
    w0 = max(float(w0), 0.0)
    misfit = _misfit(g / (s + w0), h)
    if misfit > tolerance:
        raise MeasureError(f"the integrator's response departs {misfit:.0%} from one pole over the fitted band")
    return float(g), w0 / (2 * math.pi)


def fit_filter(freqs, values, band=FIT_BAND_HZ, tolerance=FIT_TOLERANCE):
    """Pole in Hz of h0 / (1 + s / wf) fitted to a measured response, whose DC gain h0 must be near 1."""
    f, h = _response(freqs, values, band)
    s = 2j * np.pi * f
    # 1 / h = a + b s with a = 1 / h0 and b = 1 / (h0 wf), both real
    inverse = 1 / h
    lhs = np.concatenate([np.column_stack([np.ones(f.size), np.zeros(f.size)]),
                          np.column_stack([np.zeros(f.size), s.imag])])
    rhs = np.concatenate([inverse.real, inverse.imag])
    (a, b), *_ = np.linalg.lstsq(lhs, rhs, rcond=None)
    if a <= 0 or b <= 0:
        raise MeasureError("the tail filter's response is not a low-pass")
    if abs(1 / a - 1) > FILTER_DC_TOLERANCE:
        raise MeasureError(f"the tail filter passes {1 / a:.3f} of its input at DC, not 1")
    misfit = _misfit(1 / (a + b * s), h)
    if misfit > tolerance:
        raise MeasureError(f"the tail filter's response departs {misfit:.0%} from one pole over the fitted band")
    return float(a / b / (2 * math.pi))


def figures(stages):
    """Crossover, margin and settling of a stage dict."""
    fc, margin = crossover(stages)
    return {"crossover_hz": fc, "margin_deg": margin, "settle_s": settling_time(stages),
            "loop_constant_per_s": loop_constant(stages)}


# measurements on the running oscillator

def _cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def amplitude_run(folder, header, netlist, band, vctrl, vc):
    """Tank amplitude and mean detector error of a short run with vc preset, and the mean of vpk.

    The detector gain is taken from such runs of the running oscillator, because a tone on a forced
    tank through the detector's AC coupling reads it 15 to 20 times low.
    """
    from healq.noise_char import span_mean, start_pulse, transient_run  # noise_char calls this module
    saves = ["v(outp)", "v(outn)", f"v({DETECTOR[0]})", f"v({DETECTOR[1]})", f"v({HOLD})"]
    sources = f"{start_pulse(START_PEAK_V, START_HZ)}\n.ic v({HOLD})={vc:.6f}"
    table = transient_run(folder, header, netlist, band, vctrl, sources, saves, STOP_S, MAX_STEP_S)
    data = {name: table[:, column + 1] for column, name in enumerate(saves)}
    t = table[:, 0]
    if t[-1] < 0.99 * STOP_S:
        raise MeasureError(f"{folder}: the run stopped at {t[-1]:g} s")
    # average over whole tank cycles, so that both detector halves count alike
    rising = crossings(t, data["v(outp)"] - data["v(outn)"], 0.0, "rise")
    rising = rising[rising >= SETTLE_S]
    if rising.size < 5:
        raise MeasureError(f"{folder}: fewer than four whole cycles after {SETTLE_S:g} s")

    def mean(name):
        return span_mean(t, data[name], rising[0], rising[-1])

    amplitude = differential_peak(t, data["v(outp)"], data["v(outn)"], t[-1] - 1e-9)
    if amplitude < MIN_AMPLITUDE_V:
        raise MeasureError(f"{folder}: the oscillator did not start ({amplitude:.3g} V peak)")
    drift = amplitude_drift(t, data["v(outp)"], data["v(outn)"], SETTLE_S)
    if abs(drift) > DRIFT_LIMIT:
        raise MeasureError(f"{folder}: the amplitude moves {drift:+.1%} over the measurement")
    moved = abs(data[f"v({HOLD})"][-1] - vc)
    if moved > 1e-3:
        raise MeasureError(f"{folder}: vc moved {moved * 1e3:.1f} mV in a short run, so the integrator is not slow")
    return {"vc": vc, "amplitude": amplitude, "error": mean(f"v({DETECTOR[0]})") - mean(f"v({DETECTOR[1]})"),
            "vpk": mean(f"v({DETECTOR[0]})"), "drift": drift}


def static_gains(low, high):
    """Detector gain and tail gain from two amplitude runs at two presets of vc."""
    split = high["amplitude"] - low["amplitude"]
    step = high["vc"] - low["vc"]
    if step == 0:
        raise MeasureError("the two runs share one preset of vc")
    if abs(split) < MIN_SPLIT_V:
        raise MeasureError(f"the two presets of vc move the amplitude by only {split * 1e3:.2f} mV")
    return (high["error"] - low["error"]) / split, split / step


def ac_body(vpk, hold):
    """.ac run at the rest point: vpk driven with 1 V of AC, vc held at its preset through HOLD_H."""
    vectors = [f"v({HOLD})", f"v({TAIL_BIAS})", f"v({TAIL_GATE})"]
    lets = []
    names = []
    for k, vector in enumerate(vectors):
        lets += [f"let re{k} = real({vector})", f"let im{k} = imag({vector})"]
        names += [f"re{k}", f"im{k}"]
    return f"""Vpkac {DETECTOR[0]} 0 dc {vpk:.6f} ac 1
Lhold {HOLD} nhold {HOLD_H:g}
Vhold nhold 0 dc {hold:.6f}
.control
set wr_singlescale
set wr_vecnames
ac dec {AC_POINTS_PER_DECADE} {AC_START_HZ:g} {AC_STOP_HZ:g}
{chr(10).join(lets)}
wrdata ac.txt {' '.join(names)}
quit
.endc"""


def read_ac(path):
    """Frequencies and the complex vc, itail and tailg responses of the .ac run."""
    header, table = read_columns(path, "frequency")
    if header != ["frequency", "re0", "im0", "re1", "im1", "re2", "im2"]:
        raise MeasureError(f"{path}: unexpected columns {header}")
    if len(table) < 3 or np.any(np.diff(table[:, 0]) <= 0):
        raise MeasureError(f"{path}: too few or unordered frequencies")
    f = table[:, 0]
    vc, itail, tailg = (table[:, 1 + 2 * k] + 1j * table[:, 2 + 2 * k] for k in range(3))
    return f, vc, itail, tailg


def at_frequency(freqs, values, f, tolerance=1e-3):
    freqs = np.asarray(freqs, dtype=float)
    k = int(np.argmin(np.abs(freqs / f - 1)))
    if abs(freqs[k] / f - 1) > tolerance:
        raise MeasureError(f"the .ac run has no point at {f:g} Hz")
    return complex(values[k])


def measure(workdir, header, netlist, band, vctrl, hold, report=print):
    """Stage gains, crossover, margin, settling and the open-loop gain at 1 MHz at one rest point.

    Runs the vco_noise fixture in band `band` at control voltage `vctrl`: two short transients with
    amp_ctrl's vc preset STEP_V either side of `hold`, its rest point, and one .ac run at `hold`.
    Returns crossover_hz, margin_deg, settle_s (to 1 % of a step), gain_1mhz (complex L at 1 MHz from
    the measured responses), the five stage gains of open_loop and the rest amplitude and error.
    """
    from healq.noise_char import run_deck, wrapper  # here, because noise_char may call this module
    cpu_start = _cpu_seconds()
    os.makedirs(workdir, exist_ok=True)
    if not (isinstance(hold, (int, float)) and 0 < hold < 2):
        raise MeasureError(f"implausible hold {hold!r}")

    # measure the detector and tail gains on the running oscillator
    low = amplitude_run(os.path.join(workdir, "low"), header, netlist, band, vctrl, hold - STEP_V)
    high = amplitude_run(os.path.join(workdir, "high"), header, netlist, band, vctrl, hold + STEP_V)
    detector_gain, tail_gain = static_gains(low, high)
    report(f"amplitude loop: {low['amplitude']:.4f} and {high['amplitude']:.4f} V at vc {low['vc']:.4f} and "
           f"{high['vc']:.4f} V, detector error {low['error'] * 1e3:+.2f} and {high['error'] * 1e3:+.2f} mV")

    # measure the integrator and the tail filter at the rest point
    vpk = (low["vpk"] + high["vpk"]) / 2
    body = ac_body(vpk, hold)
    folder = os.path.join(workdir, "ac")
    run_deck(folder, "ac", wrapper(header, netlist, band, vctrl, body))
    f, vc, itail, tailg = read_ac(os.path.join(folder, "ac.txt"))
    filter_response = tailg / itail
    g, leak = fit_integrator(f, vc)
    pole = fit_filter(f, filter_response)
    stages = {"detector_gain": detector_gain, "tail_gain": tail_gain, "integrator_gain": g,
              "integrator_leak_hz": leak, "filter_pole_hz": pole}
    result = figures(check_stages(stages))

    # take the gain at 1 MHz from the measured responses, the reference path's shape included
    reference = itail / vc
    shape = (at_frequency(f, reference, PROBE_HZ) / reference[0]) * (at_frequency(f, filter_response, PROBE_HZ)
                                                                     / filter_response[0])
    gain_probe = -detector_gain * at_frequency(f, vc, PROBE_HZ) * tail_gain * shape
    result.update(stages)
    result.update({
        "gain_1mhz": complex(gain_probe),
        "model_gain_1mhz": open_loop(PROBE_HZ, stages),
        "hold_v": hold,
        "rest_amplitude_v": (low["amplitude"] + high["amplitude"]) / 2,
        "rest_error_v": (low["error"] + high["error"]) / 2,
        "integrator_per_s_at_1khz": abs(at_frequency(f, vc, 1e3)) * 2 * math.pi * 1e3,
        "cpu_s": _cpu_seconds() - cpu_start,
    })
    report(f"amplitude loop: Kd {detector_gain:.3f} V/V, Ka {tail_gain:.3f} V/V, integrator {g:.4g}/s with a "
           f"{leak:.2f} Hz leak, tail filter pole {pole / 1e3:.2f} kHz; crossover {result['crossover_hz'] / 1e3:.2f} kHz, "
           f"margin {result['margin_deg']:.1f} deg, 1 % settling {result['settle_s'] * 1e3:.3f} ms, "
           f"|L(1 MHz)| {abs(gain_probe):.2e} (estimates)")
    return result
