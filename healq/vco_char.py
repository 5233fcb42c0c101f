"""Oscillator characterisation"""

import math
import os
import re
import subprocess
import threading
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from healq.corner import control_window, header_at_temp, header_vdd
from healq.measure import MeasureError, crossings, frequency as rising_frequency, read_points, read_wrdata, write_spiceinit

__all__ = [
    "MeasureError", "write_spiceinit", "control_window", "header_vdd", "header_temp", "bench_deck", "check_settled",
    "amplitude_drift", "measure_run", "next_control", "simulate", "settle_point", "run_points",
    "frequency", "tuning_curve", "differential_peak", "band_overlap_steps", "local_slope",
    "largest_step_near", "window_slopes", "smallest_slope", "worst_amplitude",
    "first_control", "predict_control", "track_points", "bias_currents", "step_deck", "step_edges",
]
__all__ += ["quiet_point", "read_quiet", "whole_periods", "period_mean", "gate_start_error", "gate_presets",
            "next_gates", "predict_gates", "point_report", "Bench", "VCO_BENCH", "bench_vectors"]

BANDS = 8
STOP_S = 5e-9
SETTLE_S = 3e-9
MAX_STEP_S = 2e-12
KICK_V = 0.1
WORKERS = 2
MIN_AMPLITUDE_V = 0.1
DRIFT_LIMIT = 0.01
DRIFT_SPAN_S = 1e-9
ERROR_TOLERANCE_V = 2e-3
SEARCH_RUNS = 8
FIRST_VC_BELOW_VDD_V = 0.68
# amp_ctrl's vc sets the tail reference through a degenerated NMOS, so a larger vc gives a larger swing and
# the detector error rises with vc, about 0.6 to 0.9 V per volt over the corners (detector gain times the
# tail gain, see healq/amp_loop.py). Every search below steps along an error slope of this sign.
ASSUMED_SLOPE = 0.8
MAX_VC_STEP_V = 0.15
TIMEOUT_S = 900
ENABLE_AT_S = 1e-9
# Tracked points keep the settled runs' window and take the coarsest step that an 8 GHz node allows.
TRACK_TIMING = (STOP_S, SETTLE_S, 2.5e-12)
TRACK_RUNS = 6
# Start each search from these until the points before it show better values. At typical the
# error rose about 0.9 V per volt of amplifier output, and the rest point fell about 0.27 V per volt
# of vctrl (0.18 at fast, 0.35 at slow) and 3 mV a band.
TRACK_SLOPE = 0.8
TRACK_CONTROL_GAIN = -0.27
TRACK_BAND_GAIN = -0.003
# amp_ctrl rested near 0.61, 0.50 and 0.43 V in band 0 at vmid at 1.14, 1.2 and 1.26 V over the corners,
# so a first guess follows the supply at -1.45 V per volt.
FIRST_GUESS_V = 0.50
FIRST_GUESS_PER_VDD = -1.45
DECK = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches", "vco.spice")
BIAS_DECK = os.path.join(os.path.dirname(DECK), "vco_bias.spice")
QUIET_DECK = os.path.join(os.path.dirname(DECK), "vco_quiet.spice")
BIAS_OUTPUTS = ("ivco", "ivbuf", "iq1", "iq2")
# varactor gate bias
# The bias node's filter takes microseconds, so every run presets it and both gates. The kit's model
# reports each varactor's conduction currents (ige, ise, ide), whose means are DC without stored charge.
CORE = "xcore"
BIAS_NODE = f"{CORE}.vgb"
GATE_NODES = (f"{CORE}.vgp", f"{CORE}.vgn")
VARACTORS = (f"{CORE}.xmvp", f"{CORE}.xmvn")
KIT_DEVICE = "nsg13_lv_nmos"
GATE_CURRENTS = [f"@n.{name}.{KIT_DEVICE}[ige]" for name in VARACTORS]
CHANNEL_CURRENTS = [f"@n.{name}.{KIT_DEVICE}[{part}]" for name in VARACTORS for part in ("ise", "ide")]
NODE_VECTORS = ["v(outp)", "v(outn)", "v(bufp)", "v(bufn)", "i(vcore)", "i(vamp)",
                "v(xamp.vpk)", "v(xamp.vrep)", "v(xamp.vc)", "i(vctrl)", f"v({BIAS_NODE})",
                f"v({GATE_NODES[0]})", f"v({GATE_NODES[1]})"]
VECTORS = NODE_VECTORS + GATE_CURRENTS + CHANNEL_CURRENTS
# deck, probes and bias_gen include of an oscillator bench
# A bench without device probes reads node voltages only, and its gate current counts as zero: the
# bias node is then preset at its unloaded value, about 1 to 2 mV high. The extracted core keeps the
# schematic's device names (make extract), so every bench here reads the varactor currents.
Bench = namedtuple("Bench", "deck device_currents bias", defaults=(BIAS_DECK,))
VCO_BENCH = Bench(DECK, True)


def bench_vectors(bench):
    """The vectors that a run of bench writes."""
    return VECTORS if bench.device_currents else NODE_VECTORS


TEST_CURRENT_A = 1e-7
# The kick and the growing swing move each gate's mean off the bias node, and the gates then settle
# for several nanoseconds through the varactors' charge, which flows in vctrl. Each run therefore
# starts the gates at offsets that the runs before it learnt, and the bias node at its loaded value
# plus the start-up step that they saw.
GATE_START = {"offsets": (0.048, -0.029), "current": 0.0, "step": 0.0}
GATE_EARLY_S = 1e-9
GATE_SWING_S = 0.5e-9
GATE_RATIO_MAX = 8.0
# settling limits, about 40 nA into vctrl
GATE_TOLERANCE_V = 0.5e-3
DROP_TOLERANCE_V = 0.3e-3


# deck

def header_temp(path):
    """Temperature that the header file at path sets with its one .temp line."""
    with open(path) as handle:
        found = re.findall(r"^\s*\.temp\s+(\S+)", handle.read(), re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise MeasureError(f"expected one .temp line in {path}, found {len(found)}")
    try:
        return float(found[0])
    except ValueError:
        raise MeasureError(f"{path}: .temp {found[0]} is not a number")


def _header_at(workdir, header, temp):
    """Copy the header with its .temp line set to temp, or return it unchanged."""
    if temp is None:
        return header
    with open(header) as handle:
        text = header_at_temp(handle.read(), temp)
    path = os.path.join(workdir, "header.spice")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def bias_params(bias):
    """.param values of the bias currents, from a dict of amperes by bias_gen output."""
    if set(bias) != set(BIAS_OUTPUTS):
        raise MeasureError(f"bias currents {sorted(bias)} are not {sorted(BIAS_OUTPUTS)}")
    for name, value in bias.items():
        if not (isinstance(value, float) and math.isfinite(value) and 1e-6 < value < 1e-3):
            raise MeasureError(f"bias current {name} of {value} A is implausible")
    return " ".join(f"{name}_a={bias[name]:.6e}" for name in BIAS_OUTPUTS)


def bench_deck(header, netlist, band, vctrl, bias, vc=None, stop=STOP_S, max_step=MAX_STEP_S, presets=None,
               bench=VCO_BENCH):
    """Wrapper around the bench's deck (benches/vco.spice) with bias_gen's output currents from bias_currents.

    With vc given, amp_ctrl starts enabled with its capacitor at vc and the tank kicked to about
    its regulated swing, and presets (node to volts) start the varactor bias nodes. Without it,
    amp_ctrl is enabled at ENABLE_AT_S from rest and only the tank's difference and the amplifier
    output are written.
    """
    if not 0 <= band < BANDS:
        raise MeasureError(f"band {band} outside 0..{BANDS - 1}")
    currents = bias_params(bias)
    bits = [(band >> k) & 1 for k in range(3)]
    save = ""
    if vc is None:
        if presets:
            raise MeasureError("a run from rest takes no presets")
        start = "0"
        initial = ""
        vectors = "v(outp)-v(outn) v(xamp.vc)"
    else:
        start = "1"
        initial = (f".ic v(outp)={{vdd+{KICK_V / 2:g}}} v(outn)={{vdd-{KICK_V / 2:g}}} "
                   f"v(xamp.vc)={vc:.6f}\n")
        for node, value in (presets or {}).items():
            if not (isinstance(value, float) and math.isfinite(value) and 0 < value < 2):
                raise MeasureError(f"preset of {node} at {value} V is implausible")
            initial += f".ic v({node})={value:.6f}\n"
        vectors = " ".join(bench_vectors(bench))
        if bench.device_currents:
            save = f"save all {' '.join(GATE_CURRENTS + CHANNEL_CURRENTS)}\n"
    return f"""oscillator bench, band {band} at {vctrl:.4f} V
.include {header}
.include {netlist}
.param ctrl_v={vctrl:.6f} bit0={bits[0]} bit1={bits[1]} bit2={bits[2]} en_start={start}
.param {currents}
.include {bench.deck}
{initial}
.control
set wr_singlescale
set wr_vecnames
{save}tran {max_step:g} {stop:g} 0 {max_step:g}
wrdata wave.txt {vectors}
quit
.endc
.end
"""


_bias_lock = threading.Lock()
_bias_found = {}


def bias_deck(header, netlist, band=0, vctrl=0.6, bench=VCO_BENCH):
    """Operating point of the bench's deck with bias_gen in place of its current sources."""
    zero = {name: 0.0 for name in BIAS_OUTPUTS}
    bits = [(band >> k) & 1 for k in range(3)]
    sense = "\n".join(f'echo "point {name} $&i(vsense_{name})"' for name in BIAS_OUTPUTS)
    return f"""oscillator bench bias
.include {header}
.include {netlist}
.param ctrl_v={vctrl:.6f} bit0={bits[0]} bit1={bits[1]} bit2={bits[2]} en_start=1
.param {" ".join(f"{name}_a={value:g}" for name, value in zero.items())}
.include {bench.deck}
.include {bench.bias}
.control
op
{sense}
quit
.endc
.end
"""


def read_bias(log_text):
    """Bias currents echoed by bias_deck, one for each bias_gen output and nothing else."""
    found = read_points(log_text)
    bias_params(found)
    return found


def bias_currents(workdir, header, netlist, bench=VCO_BENCH):
    """bias_gen's output currents into the oscillator bench at this header's corner and temperature.

    Each header text is run once in a bench process, and the later runs take the same currents.
    """
    with open(header) as handle:
        key = (handle.read(), os.path.abspath(netlist), bench.deck, bench.bias)
    vctrl = control_window(header_vdd(header))[1]
    return _cached_run(_bias_found, key, os.path.join(workdir, "bias"), "bias",
                       lambda: bias_deck(os.path.abspath(header), os.path.abspath(netlist), vctrl=vctrl, bench=bench),
                       read_bias)


def _cached_run(found, key, folder, name, deck, reader):
    """reader's result for the log of deck() run in folder, once for each key in a bench process."""
    with _bias_lock:
        if key not in found:
            os.makedirs(folder, exist_ok=True)
            write_spiceinit(folder)
            with open(os.path.join(folder, f"{name}.spice"), "w") as handle:
                handle.write(deck())
            with open(os.path.join(folder, "ngspice.log"), "w") as log:
                done = subprocess.run(["ngspice", "-b", f"{name}.spice"], cwd=folder, stdout=log,
                                      stderr=subprocess.STDOUT, timeout=TIMEOUT_S)
            if done.returncode != 0:
                raise MeasureError(f"ngspice failed in {folder} (exit {done.returncode})")
            with open(os.path.join(folder, "ngspice.log")) as handle:
                found[key] = reader(handle.read())
        return dict(found[key])


def quiet_deck(header, netlist, vctrl, bias, bench=VCO_BENCH):
    """Two operating points of the bench's deck with the tank quiet: the gate bias node as it is, and
    with TEST_CURRENT_A drawn from it."""
    return f"""oscillator bench quiet point at {vctrl:.4f} V
.include {header}
.include {netlist}
.param ctrl_v={vctrl:.6f} bit0=0 bit1=0 bit2=0 en_start=1
.param {bias_params(bias)}
.include {bench.deck}
.include {QUIET_DECK}
.control
op
echo "point quiet $&v({BIAS_NODE})"
alter Itest_bias dc = {TEST_CURRENT_A:g}
op
echo "point loaded $&v({BIAS_NODE})"
quit
.endc
.end
"""


def read_quiet(log_text):
    """Gate bias node with the tank quiet, in volts, and its DC resistance, in ohms, from quiet_deck's log."""
    found = read_points(log_text)
    if set(found) != {"quiet", "loaded"}:
        raise MeasureError(f"quiet point lines {sorted(found)} are not quiet and loaded")
    resistance = (found["quiet"] - found["loaded"]) / TEST_CURRENT_A
    if not (0 < found["quiet"] < 2 and 0 <= resistance < 1e9):
        raise MeasureError(f"gate bias node at {found['quiet']} V with {resistance} ohm is implausible")
    return {"vgb": found["quiet"], "resistance": resistance}


_quiet_found = {}


def quiet_point(workdir, header, netlist, vctrl, bias, bench=VCO_BENCH):
    """Gate bias node with the tank quiet and its DC resistance, once for each header text and vctrl."""
    with open(header) as handle:
        key = (handle.read(), os.path.abspath(netlist), round(vctrl, 6), bench.deck)
    return _cached_run(_quiet_found, key, os.path.join(workdir, "quiet"), "quiet",
                       lambda: quiet_deck(os.path.abspath(header), os.path.abspath(netlist), vctrl, bias, bench),
                       read_quiet)


def _run_deck(workdir, deck, names, stop):
    """Run one deck in workdir and read its waveforms."""
    os.makedirs(workdir, exist_ok=True)
    write_spiceinit(workdir)
    with open(os.path.join(workdir, "vco.spice"), "w") as handle:
        handle.write(deck)
    wave = os.path.join(workdir, "wave.txt")
    if os.path.exists(wave):
        os.remove(wave)
    with open(os.path.join(workdir, "ngspice.log"), "w") as log:
        done = subprocess.run(["ngspice", "-b", "vco.spice"], cwd=workdir, stdout=log,
                              stderr=subprocess.STDOUT, timeout=TIMEOUT_S)
    if done.returncode != 0:
        raise MeasureError(f"ngspice failed in {workdir} (exit {done.returncode})")
    data = read_wrdata(wave, names)
    if data["time"][-1] < 0.99 * stop:
        raise MeasureError(f"{workdir}: transient stopped at {data['time'][-1]:g} s")
    return data


# waveform figures

def differential_peak(t, vp, vn, start):
    """Half the peak-to-peak of vp - vn after start."""
    t = np.asarray(t, dtype=float)
    diff = np.asarray(vp, dtype=float) - np.asarray(vn, dtype=float)
    if t.shape != diff.shape or t.ndim != 1:
        raise MeasureError("time and waveforms differ in shape")
    if not np.all(np.isfinite(diff)):
        raise MeasureError("non-finite samples")
    window = diff[t >= start]
    if window.size < 10:
        raise MeasureError(f"fewer than 10 samples after {start:g} s")
    return float((window.max() - window.min()) / 2)


def amplitude_drift(t, vp, vn, start, span=DRIFT_SPAN_S):
    """Relative change of the amplitude from the first span after start to the last span."""
    t = np.asarray(t, dtype=float)
    vp = np.asarray(vp, dtype=float)
    vn = np.asarray(vn, dtype=float)
    if t.ndim != 1 or t.shape != vp.shape or t.shape != vn.shape:
        raise MeasureError("time and waveforms differ in shape")
    if t[-1] - start < 2 * span:
        raise MeasureError(f"the measurement after {start:g} s is shorter than two spans of {span:g} s")
    head = t < start + span
    early = differential_peak(t[head], vp[head], vn[head], start)
    late = differential_peak(t, vp, vn, t[-1] - span)
    if early <= 0:
        raise MeasureError("no swing at the start of the measurement")
    return late / early - 1


def check_settled(t, vp, vn, start, span=DRIFT_SPAN_S, limit=DRIFT_LIMIT):
    """Amplitude at the end, or an error if it moved by more than limit over the measurement."""
    drift = amplitude_drift(t, vp, vn, start, span)
    if abs(drift) > limit:
        raise MeasureError(f"amplitude moves by {drift * 100:+.2f} % over the measurement, not settled")
    return differential_peak(t, vp, vn, t[-1] - span)


def whole_periods(t, diff, start):
    """First and last rising zero crossing of diff at or after start, or None with fewer than two.

    A mean over whole periods of the tank is free of the large ripple that the tank's capacitive
    currents carry, which a mean over an arbitrary window keeps as an error of up to a charge swing
    over the window.
    """
    edges = crossings(t, diff, 0.0, "rise")
    edges = edges[edges >= start]
    if edges.size < 2:
        return None
    return float(edges[0]), float(edges[-1])


def period_mean(t, y, span):
    """Mean of y over span (a, b), trapezoidal, with y interpolated at both ends."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    a, b = span
    if t.ndim != 1 or t.shape != y.shape:
        raise MeasureError("time and waveform differ in shape")
    if not np.all(np.isfinite(y)):
        raise MeasureError("non-finite samples")
    if not t[0] <= a < b <= t[-1]:
        raise MeasureError(f"span {a:g} to {b:g} s lies outside the run")
    inside = (t > a) & (t < b)
    times = np.concatenate(([a], t[inside], [b]))
    values = np.concatenate(([np.interp(a, t, y)], y[inside], [np.interp(b, t, y)]))
    return float(np.trapezoid(values, times) / (b - a))


def gate_start_error(early, settled, early_time, settled_time, swing_time=GATE_SWING_S, ratio_max=GATE_RATIO_MAX):
    """A gate's offset error at the start of the swing, from its mean errors early and settled.

    The gate settles exponentially through its resistor, so two errors of the same sign that shrink give
    the time constant, and the early error is extrapolated back to swing_time, with the ratio of the two
    errors capped at ratio_max. An error of the same sign that grows, as where the amplitude still drifts,
    stands as the settled one, and one that changes sign as the early one.
    """
    for value in (early, settled, early_time, settled_time):
        if not math.isfinite(value):
            raise MeasureError("non-finite gate error")
    if not swing_time <= early_time < settled_time:
        raise MeasureError("the early window must lie between the swing's start and the settled window")
    if early * settled > 0 and abs(early) > abs(settled):
        ratio = min(early / settled, ratio_max)
        return early * ratio ** ((early_time - swing_time) / (settled_time - early_time))
    if early * settled > 0:
        return settled
    return early


def measure_run(data, start=SETTLE_S, quiet=None, bench=VCO_BENCH):
    """Figures of one settled-state run from its waveforms (names as in bench_vectors).

    vctrl_current is the mean of i(vctrl) over whole tank periods after start, positive when the
    oscillator pushes current into vctrl. It holds, besides the DC current, the charge that the
    varactors take or give back while the amplitude or the gates still move. vctrl_conduction is the
    varactors' mean conduction current out of their sources and drains into vctrl, the DC part alone.
    gate_current is their mean conduction current into the gates, which flows in through the gate
    bias path.

    gate_bias_drop is the gate bias node's value with the tank quiet (quiet, from an operating point of
    the same deck, or else the run's first sample) less its mean over the same periods. A path of
    resistance R that carries the gate current I shows I*R: a fast node falls by that much within the
    run, and a slow one is preset at its loaded value (gate_presets). gate_error is each gate's mean
    less the bias node's, and gate_offset_error each gate's offset error at the start of the swing.
    A bench without device currents gives None for vctrl_conduction and gate_current.
    """
    missing = [name for name in bench_vectors(bench) if name not in data]
    if missing or "time" not in data:
        raise MeasureError(f"the run lacks {', '.join(missing) or 'time'}")
    t = data["time"]
    window = t >= start
    if np.count_nonzero(window) < 10:
        raise MeasureError(f"fewer than 10 samples after {start:g} s")
    duration = t[window][-1] - t[window][0]

    def mean(name):
        return float(np.trapezoid(data[name][window], t[window]) / duration)

    amplitude = differential_peak(t, data["v(outp)"], data["v(outn)"], start)
    diff = data["v(outp)"] - data["v(outn)"]
    span = whole_periods(t, diff, start) or (float(t[window][0]), float(t[-1]))
    bias_mean = period_mean(t, data[f"v({BIAS_NODE})"], span)
    if quiet is None:
        quiet = float(data[f"v({BIAS_NODE})"][0])
    gate_error = [period_mean(t, data[f"v({node})"], span) - bias_mean for node in GATE_NODES]
    early = whole_periods(t[t <= start], diff[t <= start], GATE_EARLY_S)
    if early is None:
        offset_error = list(gate_error)
    else:
        early_bias = period_mean(t, data[f"v({BIAS_NODE})"], early)
        offset_error = [gate_start_error(period_mean(t, data[f"v({node})"], early) - early_bias, settled,
                                         sum(early) / 2, sum(span) / 2)
                        for node, settled in zip(GATE_NODES, gate_error)]
    result = {
        "tank_amplitude": amplitude,
        "buffer_amplitude": differential_peak(t, data["v(bufp)"], data["v(bufn)"], start),
        "core_current": -mean("i(vcore)"),
        "amp_current": -mean("i(vamp)"),
        "error": mean("v(xamp.vpk)") - mean("v(xamp.vrep)"),
        "vc": float(data["v(xamp.vc)"][-1]),
        "vctrl_current": period_mean(t, data["i(vctrl)"], span),
        "vctrl_conduction": None,
        "gate_current": None,
        "gate_bias_drop": quiet - bias_mean,
        "gate_error": gate_error,
        "gate_offset_error": offset_error,
        "frequency": None,
        "drift": None,
    }
    if bench.device_currents:
        result["vctrl_conduction"] = -period_mean(t, sum(data[name] for name in CHANNEL_CURRENTS), span)
        result["gate_current"] = period_mean(t, sum(data[name] for name in GATE_CURRENTS), span)
    if amplitude >= MIN_AMPLITUDE_V:
        result["frequency"] = rising_frequency(t, diff, 0.0, start)
        result["drift"] = amplitude_drift(t, data["v(outp)"], data["v(outn)"], start)
    return result


def gate_presets(quiet, gates, prefix=""):
    """.ic values of the gate bias node, at its loaded value plus the start-up step, and of both gates,
    from a gate state; prefix names the oscillator's parent instance in a larger deck (such as "xtop.")."""
    node = quiet["vgb"] - gates["current"] * quiet["resistance"] + gates["step"]
    presets = {prefix + BIAS_NODE: node}
    for gate, offset in zip(GATE_NODES, gates["offsets"]):
        presets[prefix + gate] = node + offset
    return presets


def next_gates(gates, result, quiet):
    """The gate state that the next run should start from, and whether this run's gates had settled.

    quiet is the quiet_point of the run. The bias node's error is its mean in the run less its loaded
    value, the quiet value less the run's gate current times the node's DC resistance. A run without
    device currents (gate_current None) counts no gate current.
    """
    offsets = tuple(offset - error for offset, error in zip(gates["offsets"], result["gate_offset_error"]))
    current = 0.0 if result["gate_current"] is None else result["gate_current"]
    loaded = quiet["vgb"] - current * quiet["resistance"]
    miss = (quiet["vgb"] - result["gate_bias_drop"]) - loaded
    settled = max(abs(error) for error in result["gate_error"]) <= GATE_TOLERANCE_V and abs(miss) <= DROP_TOLERANCE_V
    return {"offsets": offsets, "current": current, "step": gates["step"] - miss}, settled


# amplitude loop equilibrium

def next_control(history, assumed_slope=ASSUMED_SLOPE, max_step=MAX_VC_STEP_V):
    """Next amplifier output voltage from (vc, error) pairs, where error moves with vc along the sign
    of assumed_slope (it falls as vc rises for a negative one).

    Uses the secant through the two latest runs when it has that sign, or the assumed slope, and
    stays inside any bracket that the runs have found, bisecting when the secant leaves it.
    """
    if not (math.isfinite(assumed_slope) and assumed_slope != 0):
        raise MeasureError(f"assumed slope {assumed_slope} must be finite and non-zero")
    sign = 1.0 if assumed_slope > 0 else -1.0
    if not history:
        raise MeasureError("no run to start the search from")
    for vc, error in history:
        if not (math.isfinite(vc) and math.isfinite(error)):
            raise MeasureError(f"bad search point ({vc}, {error})")
    vc, error = history[-1]
    slope = assumed_slope
    if len(history) >= 2:
        vc_before, error_before = history[-2]
        if vc != vc_before and sign * (error - error_before) / (vc - vc_before) > 0:
            slope = (error - error_before) / (vc - vc_before)
    step = max(-max_step, min(max_step, -error / slope))
    guess = vc + step
    low = [v for v, e in history if sign * e < 0]
    high = [v for v, e in history if sign * e > 0]
    lower = max(low) if low else -math.inf
    upper = min(high) if high else math.inf
    if lower < upper and not lower < guess < upper and math.isfinite(lower) and math.isfinite(upper):
        guess = (lower + upper) / 2
    return guess


def simulate(workdir, header, netlist, band, vctrl, temp=None, vc=None, stop=STOP_S, settle=SETTLE_S,
             max_step=MAX_STEP_S, gates=None, bench=VCO_BENCH):
    """One run from the amplifier output vc and a gate state (GATE_START without one); returns the
    figures of measure_run, the gate state for the next run and whether the gates had settled."""
    os.makedirs(workdir, exist_ok=True)
    vdd = header_vdd(header)
    if vc is None:
        vc = vdd - FIRST_VC_BELOW_VDD_V
    if gates is None:
        gates = GATE_START
    header = _header_at(workdir, os.path.abspath(header), temp)
    bias = bias_currents(workdir, header, netlist, bench)
    quiet = quiet_point(workdir, header, netlist, vctrl, bias, bench)
    presets = gate_presets(quiet, gates)
    deck = bench_deck(os.path.abspath(header), os.path.abspath(netlist), band, vctrl, bias, vc, stop, max_step,
                      presets, bench)
    result = measure_run(_run_deck(workdir, deck, bench_vectors(bench), stop), settle, quiet["vgb"], bench)
    result["start_vc"] = vc
    result["gate_preset"] = presets[BIAS_NODE]
    result["gates"], result["gate_settled"] = next_gates(gates, result, quiet)
    return result


def settle_point(workdir, header, netlist, band, vctrl, temp=None, vc=None, slope=None, runs=SEARCH_RUNS,
                 timing=(STOP_S, SETTLE_S, MAX_STEP_S), gates=None, bench=VCO_BENCH):
    """Search the amplifier output at which amp_ctrl holds still, and measure the point there.

    timing is the (stop, settle, max_step) of every run. Each run starts the varactor gates from the
    gate state that the run before left (gates for the first), and a run is accepted only once its gates
    had settled too. A run repeated for the gates alone keeps its amplifier output.
    """
    history = []
    result = None
    amp_settled = False
    for count in range(runs):
        if history and not amp_settled:
            vc = next_control(history, slope if slope is not None and len(history) == 1 else ASSUMED_SLOPE)
        result = simulate(os.path.join(workdir, f"run{count}"), header, netlist, band, vctrl, temp, vc, *timing,
                          gates=gates, bench=bench)
        vc = result["start_vc"]
        gates = result.get("gates", gates)
        history.append((vc, result["error"]))
        amp_settled = abs(result["error"]) <= ERROR_TOLERANCE_V and result["frequency"] is not None
        if amp_settled and result.get("gate_settled", True):
            break
    else:
        if amp_settled:
            raise MeasureError(f"{workdir}: the varactor gates did not settle in {runs} runs (gate errors "
                               f"{', '.join(f'{e * 1e3:+.2f}' for e in result['gate_error'])} mV)")
        raise MeasureError(f"{workdir}: amp_ctrl did not settle in {runs} runs "
                           f"(last error {result['error'] * 1e3:.1f} mV at vc {vc:.4f} V)")
    if result["tank_amplitude"] < MIN_AMPLITUDE_V:
        raise MeasureError(f"{workdir}: the oscillator did not start ({result['tank_amplitude']:.3g} V peak)")
    if abs(result["drift"]) > DRIFT_LIMIT:
        raise MeasureError(f"{workdir}: amplitude moves by {result['drift'] * 100:+.2f} % over the measurement")
    result["runs"] = len(history)
    result["slope"] = slope
    if len(history) >= 2:
        (v1, e1), (v2, e2) = history[-2], history[-1]
        if v1 != v2 and ASSUMED_SLOPE * (e2 - e1) / (v2 - v1) > 0:
            result["slope"] = (e2 - e1) / (v2 - v1)
    return result


def _tag(temp):
    return "nom" if temp is None else f"t{temp:g}".replace("-", "m")


def run_points(workdir, header, netlist, points, workers=WORKERS, report=None, start=None,
               timing=(STOP_S, SETTLE_S, MAX_STEP_S)):
    """Simulate (band, vctrl, temp) points, at most `workers` ngspice runs at once.

    Points of the same band and temperature form a group, run in order. The first point of a
    group searches amp_ctrl's equilibrium, and the later ones start from the state that it settled
    at. Without a start (vc, slope), the first group runs alone from a fixed guess and seeds the
    searches of the others.
    """
    groups = {}
    for index, (band, vctrl, temp) in enumerate(points):
        groups.setdefault((band, temp), []).append(index)
    results = [None] * len(points)

    def one(key, seed):
        band, temp = key
        vc, slope, gates = (tuple(seed) + (None,))[:3] if seed else (None, None, None)
        for index in groups[key]:
            vctrl = points[index][1]
            folder = os.path.join(workdir, f"b{band}_v{vctrl * 1000:.0f}_{_tag(temp)}")
            result = settle_point(folder, header, netlist, band, vctrl, temp, vc, slope, timing=timing, gates=gates)
            vc, slope, gates = result["start_vc"], result["slope"], result.get("gates")
            results[index] = result
            if report:
                report(point_report(band, vctrl, temp, result))
        return vc, slope, gates

    keys = list(groups)
    if start is None and keys:
        start = one(keys.pop(0), None)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        list(pool.map(lambda key: one(key, start), keys))
    return results


def point_report(band, vctrl, temp, result):
    """One progress line for a settled point."""
    line = (f"band {band} vctrl {vctrl:.4f} V {_tag(temp)}: {result['frequency'] / 1e9:.4f} GHz, "
            f"{result['tank_amplitude']:.3f} V, {result['runs']} runs")
    if result.get("vctrl_conduction") is not None:
        line += (f", {result['vctrl_current'] * 1e9:+.1f} nA into vctrl "
                 f"({result['vctrl_conduction'] * 1e9:+.2f} conducted), gate {result['gate_current'] * 1e9:.2f} nA, "
                 f"drop {result['gate_bias_drop'] * 1e3:.3f} mV")
    elif "vctrl_current" in result:
        line += f", {result['vctrl_current'] * 1e9:+.1f} nA into vctrl, drop {result['gate_bias_drop'] * 1e3:.3f} mV"
    return line


def predict_gates(gate_states, vctrl, temp, latest):
    """Gate state for a point: the latest point's at the same control voltage and temperature, then at the
    same control voltage, then at the same temperature, then the latest of all."""
    for match in (lambda v, t: v == vctrl and t == temp, lambda v, t: v == vctrl, lambda v, t: t == temp):
        found = [state for (v, t), state in gate_states.items() if match(v, t)]
        if found:
            return found[-1]
    return latest


def first_control(vdd):
    """First guess of the amplifier output at which amp_ctrl rests, from the supply alone."""
    return min(vdd - 0.3, max(0.15, FIRST_GUESS_V + FIRST_GUESS_PER_VDD * (vdd - 1.2)))


def rest_control(vc, error, slope):
    """Amplifier output at which the amp_ctrl error would be zero, from one run and the error's slope.

    amp_ctrl's integrator has a DC gain of about 200 and an offset within about 1 mV (3 mV at fast and
    125 C) over vc's range, so its rest point lies within that of zero detector error.
    """
    values = (vc, error, slope)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise MeasureError(f"bad amp_ctrl run ({vc}, {error}, {slope})")
    if not slope * ASSUMED_SLOPE > 0:
        raise MeasureError(f"amp_ctrl error must move with its output along the sign of {ASSUMED_SLOPE}, "
                           f"slope {slope}")
    return vc - error / slope


def predict_control(settled, point, guess, gain=TRACK_CONTROL_GAIN, band_gain=TRACK_BAND_GAIN):
    """First amplifier output for a (band, vctrl, temp) point from the settled points' outputs.

    settled maps (band, vctrl, temp) to the output at which amp_ctrl held still. A point takes the
    nearest band at its own control voltage and temperature, moved by the difference between the
    two bands where both have settled under another condition, or else extrapolated from a second
    band, or else moved by band_gain a band. Without such a band it takes its own band at the nearest control voltage, moved along
    the slope that another band shows at that temperature (gain until one does), then its own
    band and control voltage at another temperature, then the latest point, then guess.
    """
    band, vctrl, temp = point
    if point in settled:
        return settled[point]

    def nearest(values, target):
        return sorted(values, key=lambda value: (abs(value - target), value))

    # same control voltage and temperature
    bands = nearest([b for (b, v, t) in settled if v == vctrl and t == temp], band)
    if bands:
        first = bands[0]
        base = settled[(first, vctrl, temp)]
        others = sorted({(v, t) for (b, v, t) in settled if b == band} & {(v, t) for (b, v, t) in settled if b == first},
                        key=lambda key: (key[1] != temp, abs(key[0] - vctrl), key[0], str(key[1])))
        if others:
            v, t = others[0]
            return base + settled[(band, v, t)] - settled[(first, v, t)]
        if len(bands) >= 2:
            second = bands[1]
            return base + (base - settled[(second, vctrl, temp)]) * (band - first) / (first - second)
        return base + band_gain * (band - first)

    # same band and temperature
    controls = nearest([v for (b, v, t) in settled if b == band and t == temp], vctrl)
    if controls:
        slope = gain
        for other in nearest(sorted({b for (b, v, t) in settled if t == temp}), band):
            levels = nearest([v for (b, v, t) in settled if b == other and t == temp], vctrl)
            if len(levels) >= 2:
                slope = (settled[(other, levels[0], temp)] - settled[(other, levels[1], temp)]) / (levels[0] - levels[1])
                break
        return settled[(band, controls[0], temp)] + slope * (vctrl - controls[0])

    # same band and control voltage at another temperature
    for (b, v, t), value in settled.items():
        if b == band and v == vctrl:
            return value
    if settled:
        return list(settled.values())[-1]
    return guess


def track_points(workdir, header, netlist, points, report=None, vc=None, timing=TRACK_TIMING, bench=VCO_BENCH):
    """Settle (band, vctrl, temp) points one after another, with (stop, settle, max_step) runs.

    Each point starts from predict_control on the points before it (first_control without any), and
    its search steps along the slope that the latest search at the same control voltage and
    temperature found, because the slope changes most with those, so that most points need one run.
    """
    if vc is None:
        vc = first_control(header_vdd(header))
    settled = {}
    slopes = {}
    gate_states = {}
    latest = TRACK_SLOPE
    latest_gates = None
    results = []
    for band, vctrl, temp in points:
        start = predict_control(settled, (band, vctrl, temp), vc)
        folder = os.path.join(workdir, f"b{band}_v{vctrl * 1000:.0f}_{_tag(temp)}")
        result = settle_point(folder, header, netlist, band, vctrl, temp, start, slopes.get((vctrl, temp), latest),
                              TRACK_RUNS, timing, gates=predict_gates(gate_states, vctrl, temp, latest_gates),
                              bench=bench)
        if result["slope"] is not None:
            slopes[(vctrl, temp)] = latest = result["slope"]
        if result.get("gates") is not None:
            gate_states.pop((vctrl, temp), None)
            gate_states[(vctrl, temp)] = latest_gates = result["gates"]

        # Keep the rest point that the accepted run's error points to, not the run's own start,
        # because the next point's first guess is then closer by up to the 2 mV tolerance.
        settled[(band, vctrl, temp)] = rest_control(result["start_vc"], result["error"], latest)
        results.append(result)
        if report:
            report(point_report(band, vctrl, temp, result))
    return results


def frequency(workdir, header, netlist, band, vctrl, temp=None):
    """Oscillation frequency in Hz of one band at one control voltage."""
    return run_points(workdir, header, netlist, [(band, vctrl, temp)], workers=1)[0]["frequency"]


def tuning_curve(workdir, header, netlist, band, vctrls):
    """Frequencies in Hz of one band over a list of control voltages."""
    results = run_points(workdir, header, netlist, [(band, v, None) for v in vctrls])
    return [r["frequency"] for r in results]


# tuning figures

def local_slope(f_below, f_above, step):
    """Slope in Hz/V from two frequencies step volts apart."""
    if step <= 0:
        raise MeasureError("slope step must be positive")
    for value in (f_below, f_above):
        if not (math.isfinite(value) and value > 0):
            raise MeasureError(f"bad frequency {value}")
    return (f_above - f_below) / step


def _bands(*lists):
    rows = [np.asarray(x, dtype=float) for x in lists]
    if len({r.shape for r in rows}) != 1 or rows[0].ndim != 1 or rows[0].size < 2:
        raise MeasureError("band lists must be equal, one-dimensional and hold two bands or more")
    if not all(np.all(np.isfinite(r)) and np.all(r > 0) for r in rows):
        raise MeasureError("band frequencies must be finite and positive")
    return rows


def band_overlap_steps(f_low, f_mid, f_high):
    """Smallest overlap of adjacent bands, in band steps.

    Each list holds one frequency a band at vlo, vmid and vhi. Bands are ordered by
    their frequency at vmid. For each adjacent pair the overlap is the upper edge of the
    lower band minus the lower edge of the upper band, over the step between their
    vmid frequencies.
    """
    low, mid, high = _bands(f_low, f_mid, f_high)
    if np.any(high <= low):
        raise MeasureError("a band does not rise from vlo to vhi")
    order = np.argsort(mid)
    low, mid, high = low[order], mid[order], high[order]
    steps = np.diff(mid)
    if np.any(steps <= 0):
        raise MeasureError("two bands share a frequency at vmid")
    return float(np.min((high[:-1] - low[1:]) / steps))


def largest_step_near(f_mid, low=7.8e9, high=8.2e9):
    """Largest step between bands adjacent at vmid whose span reaches into low to high."""
    (mid,) = _bands(f_mid)
    if not 0 < low < high:
        raise MeasureError("the frequency span must be positive and ordered")
    mid = np.sort(mid)
    steps = np.diff(mid)
    if np.any(steps <= 0):
        raise MeasureError("two bands share a frequency at vmid")
    near = (mid[1:] >= low) & (mid[:-1] <= high)
    if not np.any(near):
        raise MeasureError(f"no band step reaches into {low / 1e9:g} to {high / 1e9:g} GHz")
    return float(np.max(steps[near]))


def window_slopes(f_low, f_mid, f_high, vlo, vmid, vhi):
    """Mean slopes in Hz/V from vmid down to vlo and up to vhi, one pair a band."""
    low, mid, high = _bands(f_low, f_mid, f_high)
    if not vlo < vmid < vhi:
        raise MeasureError("the control window must be ordered vlo < vmid < vhi")
    return list(zip(((mid - low) / (vmid - vlo)).tolist(), ((high - mid) / (vhi - vmid)).tolist()))


def smallest_slope(slopes):
    """Smallest of the (lower, upper) slope pairs that window_slopes returns."""
    values = [value for pair in slopes for value in pair]
    if not values or any(len(pair) != 2 for pair in slopes):
        raise MeasureError("slopes must be a non-empty list of pairs")
    if not all(math.isfinite(value) for value in values):
        raise MeasureError("non-finite slope")
    return min(values)


def worst_amplitude(amplitudes, target=0.8):
    """The amplitude furthest from target."""
    values = [float(a) for a in amplitudes]
    if not values:
        raise MeasureError("no amplitude to judge")
    if not all(math.isfinite(a) and a > 0 for a in values):
        raise MeasureError("amplitudes must be finite and positive")
    return max(values, key=lambda a: abs(a - target))


# control step

def step_deck(header, netlist, band, vctrl, bias, vc, low, high, step_at, stop, max_step=TRACK_TIMING[2],
              presets=None):
    """bench_deck with vctrl stepped from low to high at step_at; low == high keeps the same time points."""
    deck = bench_deck(header, netlist, band, vctrl, bias, vc, stop, max_step, presets)
    if deck.count("\ntran ") != 1:
        raise MeasureError("the oscillator deck does not hold exactly one transient")
    step = f"alter @vctrl[pulse] = [ {low:.6f} {high:.6f} {step_at:g} 10p 10p 1 2 ]"
    return deck.replace("\ntran ", f"\n{step}\ntran ", 1)


def step_edges(workdir, header, netlist, band, vctrl, vc, step_v, step_at, stop, gates=None):
    """Rising tank edges of two runs from amp_ctrl's rest hold vc, vctrl held at vctrl - step_v/2 in
    one and stepped by step_v at step_at in the other; returns (unstepped, stepped) edges.

    Both runs preset the varactor gates from the gate state gates (GATE_START without one), which a
    settled run at a nearby control voltage leaves.
    """
    header, netlist = os.path.abspath(header), os.path.abspath(netlist)
    bias = bias_currents(workdir, header, netlist)
    low = vctrl - step_v / 2
    presets = gate_presets(quiet_point(workdir, header, netlist, low, bias), gates or GATE_START)

    def run(tag, high):
        deck = step_deck(header, netlist, band, vctrl, bias, vc, low, high, step_at, stop, presets=presets)
        data = _run_deck(os.path.join(workdir, tag), deck, VECTORS, stop)
        return crossings(data["time"], data["v(outp)"] - data["v(outn)"], 0.0)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = [pool.submit(run, "rest", low), pool.submit(run, "step", low + step_v)]
        return tuple(job.result() for job in jobs)
