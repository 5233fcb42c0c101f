"""Divider characterisation"""

import subprocess
from pathlib import Path
from typing import NamedTuple

import numpy as np

from healq.chain_char import differential_peak, stage_counts
from healq.corner import control_window, header_vdd
from healq.loop_meas import cycle_counts
from healq.measure import MeasureError, crossings, frequency, read_wrdata, write_spiceinit
from healq.vco_char import next_control

ROOT = Path(__file__).resolve().parents[1]

LANES = 4
SPACINGS = ("i_rise_q_rise", "q_rise_i_fall", "i_fall_q_fall", "q_fall_i_rise")
EDGE_ORDER = ("I rise", "Q rise", "I fall", "Q fall")


# edge arithmetic

def last_edge_before(edges, time):
    """Latest edge at or before time."""
    edges = np.asarray(edges, dtype=float)
    earlier = edges[edges <= time]
    if earlier.size == 0:
        raise MeasureError(f"no edge before {time:g} s")
    return float(earlier[-1])


def trace_latency(stages, time):
    """Walk an output edge back through the stages' rising edges, last stage first.

    Every stage must answer within one period of its own input, because the
    edge that caused an output edge is taken as the latest input edge before it.
    """
    if len(stages) < 2:
        raise MeasureError("a latency needs an input and an output stage")
    cause = float(time)
    for edges in reversed(stages[:-1]):
        cause = last_edge_before(edges, cause)
    return float(time) - cause


def cycles_per_period(input_edges, output_edges):
    """Input rising edges in each output period."""
    return cycle_counts(output_edges, input_edges)


def division_ratio(input_edges, output_edges):
    """Input cycles per output cycle, the same in every output period."""
    counts = cycles_per_period(input_edges, output_edges)

    # Raise rather than average, because periods of 31 and 33 would average to 32.
    if np.any(counts != counts[0]):
        raise MeasureError(f"the division ratio changes between periods: {counts.tolist()}")
    return float(counts[0])


def _differential(t, plus, minus):
    t = np.asarray(t, dtype=float)
    plus = np.asarray(plus, dtype=float)
    minus = np.asarray(minus, dtype=float)
    if t.ndim != 1 or t.size < 2 or plus.shape != t.shape or minus.shape != t.shape:
        raise MeasureError("time and signals must be equal 1-D arrays")
    diff = plus - minus
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(diff))):
        raise MeasureError("non-finite samples")
    return t, diff


# quadrature

def edge_spacings_deg(t, ip, in_, qp, qn, start=0.0):
    """Mean deviation from 90 degrees of each of the four edge spacings of a cycle.

    The differential edges must alternate I rise, Q rise, I fall, Q fall. Each
    spacing is taken against its own cycle, from one I rise to the next, and
    a positive value means that the later edge comes late.
    """
    t, i_diff = _differential(t, ip, in_)
    _, q_diff = _differential(t, qp, qn)
    edges = []
    for name, diff in (("I", i_diff), ("Q", q_diff)):
        for kind in ("rise", "fall"):
            edges += [(time, f"{name} {kind}") for time in crossings(t, diff, 0.0, kind) if time >= start]
    edges.sort()

    # start at the first I rise and check the order
    labels = [label for _, label in edges]
    if "I rise" not in labels:
        raise MeasureError("no rising I edge after the start")
    edges = edges[labels.index("I rise"):]
    for number, (time, label) in enumerate(edges):
        if label != EDGE_ORDER[number % 4]:
            raise MeasureError(f"{label} at {time:g} s where {EDGE_ORDER[number % 4]} was due")
    cycles = (len(edges) - 1) // 4
    if cycles < 2:
        raise MeasureError(f"only {cycles} whole I/Q cycles after the start")

    # deviation of each spacing
    times = np.array([time for time, _ in edges[:4 * cycles + 1]])
    deviations = {name: [] for name in SPACINGS}
    for cycle in range(cycles):
        block = times[4 * cycle:4 * cycle + 5]
        period = block[4] - block[0]
        for number, name in enumerate(SPACINGS):
            deviations[name].append((block[number + 1] - block[number]) / period * 360.0 - 90.0)
    return {name: float(np.mean(values)) for name, values in deviations.items()}


def quad_error_deg(lanes):
    """Worst spacing deviation over every lane, sign kept."""
    values = []
    for spacings in lanes:
        if set(spacings) != set(SPACINGS):
            raise MeasureError(f"a lane needs the four spacings {', '.join(SPACINGS)}")
        values += [spacings[name] for name in SPACINGS]
    return worst_signed(values)


def edge_rate(t, plus, minus, start=0.0, half_width=5e-12):
    """Smaller of the mean rising and mean falling slopes of plus - minus at zero, in V/s."""
    t, diff = _differential(t, plus, minus)
    rates = []
    for kind, sign in (("rise", 1.0), ("fall", -1.0)):
        times = crossings(t, diff, 0.0, kind)
        times = times[(times >= start + half_width) & (times <= t[-1] - half_width)]
        if times.size < 2:
            raise MeasureError(f"fewer than two {kind} edges for an edge rate")
        slopes = (np.interp(times + half_width, t, diff) - np.interp(times - half_width, t, diff)) / (2 * half_width)
        rates.append(float(np.mean(sign * slopes)))
    return min(rates)


def slowest_edge_rate(t, nodes, pairs, start=0.0):
    """Smallest edge_rate over the differential pairs, each a (plus, minus) pair of node names."""
    if not pairs:
        raise MeasureError("no node pairs for an edge rate")
    missing = sorted({name for pair in pairs for name in pair} - set(nodes))
    if missing:
        raise MeasureError(f"no waveform for {', '.join(missing)}")
    return min(edge_rate(t, nodes[plus], nodes[minus], start) for plus, minus in pairs)


def worst_signed(values):
    """Value of largest magnitude, sign kept."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values to choose from")
    return float(values[np.argmax(np.abs(values))])


# ngspice

def run_ngspice(workdir, deck_name):
    workdir = Path(workdir)
    log = workdir / (Path(deck_name).stem + ".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck_name], cwd=workdir, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited with {result.returncode}, see {log}")
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "simulation interrupted" in lowered or "timestep too small" in lowered:
            raise MeasureError(f"ngspice: {line.strip()} (see {log})")
    return text


def mean_current_a(t, i, start, stop):
    """Time average of a current over [start, stop]."""
    t = np.asarray(t, dtype=float)
    i = np.asarray(i, dtype=float)
    if t.shape != i.shape or t.size < 2 or not (np.all(np.isfinite(t)) and np.all(np.isfinite(i))):
        raise MeasureError("garbled current waveform")
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError("averaging window outside the waveform")
    mask = (t >= start) & (t <= stop)
    if np.count_nonzero(mask) < 2:
        raise MeasureError("too few points in the averaging window")
    return float(np.trapezoid(i[mask], t[mask]) / (t[mask][-1] - t[mask][0]))




# amplitude loop equilibrium

def mean_slope(t, v, start, stop):
    """Mean slope of v over [start, stop] by a straight-line fit."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("garbled waveform for a slope")
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError("slope window outside the waveform")
    mask = (t >= start) & (t <= stop)
    if np.count_nonzero(mask) < 3:
        raise MeasureError("too few points in the slope window")
    return float(np.polyfit(t[mask], v[mask], 1)[0])


# bench decks

AMP_NODE = "xamp.vc"
DETECTOR_NODE = "xamp.vpk"
BAND = 3
MAX_STEP_S = 2.5e-12
# Judge the slope from 3 ns on, because the tank and the core's tail take a few ns to settle after the kick.
SLOPE_STOP_S = 5e-9
SLOPE_FROM_S = 3e-9
STILL_V_PER_S = 0.2e6
# Rest points and slope derivatives of the three corners without mismatch, from the vco bench's rest
# points of band 3 at vmid. The supply stands in for the corner, as it does for the oscillator bench's
# first guess. amp_ctrl's integrator is slow (about 15000 per second from vpk to vc), so the divider run
# starts at the guess and its own slope check moves it only if the node still runs.
REST_VDD_V = (1.14, 1.2, 1.26)
REST_GUESS_V = (0.584, 0.487, 0.429)
REST_DERIVATIVE = (-0.009e6, -0.012e6, -0.017e6)
DIVIDER_RUNS = 2
PARENTS = ("circuits/div2_quad.spice", "circuits/div2_cml.spice", "circuits/fb_divider.spice",
           "benches/lane_load.spice")


def _transient_control(stop_s, vectors, data):
    """Control lines of a transient to stop_s that writes vectors to data."""
    return [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {' '.join(vectors)}",
        f"tran 1p {stop_s:g} 0 {MAX_STEP_S:g}",
        f"wrdata {data} {' '.join(vectors)}",
        "quit",
        ".endc",
        ".end",
    ]


def _deck(title, header, netlist, vdd, bodies, initial, stop_s, vectors, data):
    _, vmid, _ = control_window(vdd)
    bits = [(BAND >> bit) & 1 for bit in range(3)]
    lines = [title, f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}"]
    lines += [f".include {ROOT / name}" for name in PARENTS]
    lines += [f".param vctrl_v={vmid:.6f} b0v={bits[0] * vdd:g} b1v={bits[1] * vdd:g} b2v={bits[2] * vdd:g}"]
    lines += [f".include {ROOT / 'benches' / body}" for body in bodies]
    lines += ["", ".ic " + " ".join(f"v({node})={value:.6f}" for node, value in initial.items())]
    return "\n".join(lines + _transient_control(stop_s, vectors, data)) + "\n"


def _tank_start(vdd, vc):
    """Amplitude loop at vc, the peak detector low and the rings off their balance points.

    The peak detector starts well below its level, because it charges within a
    cycle but discharges only at its sink current's slow rate.
    """
    return {AMP_NODE: vc, DETECTOR_NODE: vdd / 4, "xquad.ipw": vdd, "xquad.inw": vdd - 0.4}


class Rest(NamedTuple):
    control_v: float
    runs: list
    at_end: bool = False


def rest_guess(vdd):
    """First control node value and slope derivative for the supply."""
    if not 0.5 < vdd < 2.0:
        raise MeasureError(f"implausible supply {vdd} V")
    return float(np.interp(vdd, REST_VDD_V, REST_GUESS_V)), float(np.interp(vdd, REST_VDD_V, REST_DERIVATIVE))


def search_range(vdd):
    return 0.15, vdd - 0.25


def run_until_still(run, rest, low, high, derivative, attempts, still, report=print):
    """Result of run(x) once the control node's slope that it returns is below still.

    run(x) gives (result, slope). A failed check moves x along the secant through the earlier runs,
    and after attempts runs the check fails. A rest at a range end is not
    checked, because the node would run past it.
    """
    if attempts < 1:
        raise MeasureError("at least one run is needed")
    history = list(rest.runs)
    x = rest.control_v
    for _ in range(attempts):
        result, slope = run(x)
        if not np.isfinite(slope):
            raise MeasureError(f"non-finite slope at {x:g}")
        report(f"amplitude loop: slope {slope * 1e-6:+.3f} V/us at {x:.4f} V in the divider run")
        if rest.at_end or abs(slope) < still:
            return result
        history.append((x, slope))
        x = min(high, max(low, next_control(history, derivative)))
    raise MeasureError(f"amplitude loop still moves {slope * 1e-6:+.3f} V/us after {attempts} divider runs, "
                       f"more than {still * 1e-6:.2f} V/us")


QUAD_FROM_S = 1.5e-9
QUAD_STOP_S = 4.5e-9
RESET_S = 0.3e-9
# The first fb edge after the reset came at 3.5 ns at slow, so 4.3 periods leave two whole ones after it.
FB_PERIODS = 4.3
SUPPLIES = ("vosc", "vbuf", "vquad", "viqd", "vlane", "vdiv", "vrx")


def has_mismatch(header_text):
    """True when a corner header loads the kit's mismatch sections."""
    libraries = [line.split() for line in header_text.splitlines() if line.strip().lower().startswith(".lib")]
    if not libraries:
        raise MeasureError("the header loads no model library")
    sections = [fields[-1].lower() for fields in libraries if len(fields) >= 3]
    if len(sections) != len(libraries):
        raise MeasureError("a .lib line of the header names no section")
    return any(section.endswith("_mismatch") for section in sections)


def lane_nodes(lane):
    return {"I": (f"l{lane}ip", f"l{lane}in"), "Q": (f"l{lane}qp", f"l{lane}qn")}


# stage outputs for the edge rates, the bus at the lane buffer inputs
BUS_PAIRS = (("ipl", "inl"), ("qpl", "qnl"))
EDGE_STAGES = {
    "tank": (("outp", "outn"),),
    "buffer": (("ckp", "ckn"),),
    "latch": (("ip", "in"), ("qp", "qn")),
    "driver": (("id_p", "id_n"), ("qd_p", "qd_n")),
    "lane": tuple(pair for lane in range(LANES) for pair in lane_nodes(lane).values()),
}


def divider_run(workdir, header, netlist, vdd, vc, with_fb):
    """Oscillator, dividers, bus drivers and lanes, with the amplitude loop started at vc."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    write_spiceinit(workdir)
    stop_s = RESET_S + FB_PERIODS * 32 / 8e9 if with_fb else max(QUAD_STOP_S, SLOPE_STOP_S)
    nodes = ["outp", "outn", "ckp", "ckn", "ip", "in", "qp", "qn", "id_p", "id_n", "qd_p", "qd_n",
             "ipl", "inl", "qpl", "qnl", AMP_NODE]
    if with_fb:
        nodes += ["fb", "xfb.d2p", "xfb.d2n", "xfb.c2c", "xfb.t2"]
    for lane in range(LANES):
        for plus, minus in lane_nodes(lane).values():
            nodes += [plus, minus]
    vectors = [f"v({node})" for node in nodes] + [f"i({name})" for name in SUPPLIES]
    initial = _tank_start(vdd, vc)
    initial.update({"xfb.d2p": vdd, "xfb.d2n": vdd - 0.4, "xfb.xd2.dmp": vdd, "xfb.xd2.dmn": vdd - 0.4})
    chain = "divider_fb.spice" if with_fb else "divider_fb_front.spice"
    deck = _deck("divider bench, oscillator to the lanes", header, netlist, vdd,
                 ["divider_tank.spice", "divider_lanes.spice", chain], initial, stop_s, vectors, "divider.txt")
    (workdir / "divider.sp").write_text(deck)
    run_ngspice(workdir, "divider.sp")
    wave = read_wrdata(workdir / "divider.txt", vectors)
    if wave["time"][-1] < 0.999 * stop_s:
        raise MeasureError(f"divider run stopped at {wave['time'][-1]:g} s")
    return measure_divider(wave, vdd, with_fb)


def measure_divider(wave, vdd, with_fb):
    """Figures of a divider run from QUAD_FROM_S to QUAD_STOP_S, or to its end with the feedback count.

    rest_slope_v_per_s is taken from SLOPE_FROM_S to SLOPE_STOP_S, so it checks the rest point that the
    run started from.
    """
    if "time" not in wave or f"v({AMP_NODE})" not in wave:
        raise MeasureError("the divider run needs time and the amplitude loop's control node")
    rest_slope = mean_slope(wave["time"], wave[f"v({AMP_NODE})"], SLOPE_FROM_S, SLOPE_STOP_S)

    # cut the waveforms to the measurement window
    end = wave["time"][-1] if with_fb else QUAD_STOP_S
    if wave["time"][-1] < 0.999 * end:
        raise MeasureError(f"the divider run ends at {wave['time'][-1]:g} s, before {end:g} s")
    keep = wave["time"] <= end
    wave = {name: np.asarray(values)[keep] for name, values in wave.items()}

    t = wave["time"]
    v = {name[2:-1]: values for name, values in wave.items() if name.startswith("v(")}
    result = {
        "frequency_hz": frequency(t, v["outp"] - v["outn"], 0.0, QUAD_FROM_S),
        "tank_amplitude_v": differential_peak(t, v["outp"], v["outn"], QUAD_FROM_S),
        "buffer_swing_v": differential_peak(t, v["ckp"], v["ckn"], QUAD_FROM_S),
        "bus_swing_v": min(differential_peak(t, v["ipl"], v["inl"], QUAD_FROM_S),
                           differential_peak(t, v["qpl"], v["qnl"], QUAD_FROM_S)),
        "bus_edge_rate_v_per_s": slowest_edge_rate(t, v, BUS_PAIRS, QUAD_FROM_S),
        "edge_rates_v_per_s": {stage: slowest_edge_rate(t, v, pairs, QUAD_FROM_S)
                               for stage, pairs in EDGE_STAGES.items()},
        "amp_drift_v": float(v[AMP_NODE][-1] - v[AMP_NODE][np.searchsorted(t, QUAD_FROM_S)]),
        "rest_slope_v_per_s": rest_slope,
    }

    # edge spacings at every lane
    lanes = []
    for lane in range(LANES):
        (ip, in_), (qp, qn) = lane_nodes(lane).values()
        lanes.append(edge_spacings_deg(t, v[ip], v[in_], v[qp], v[qn], QUAD_FROM_S))
    result["lanes"] = lanes
    result["quad_error_deg"] = quad_error_deg(lanes)

    # supply currents
    result["currents_a"] = {name: -mean_current_a(t, wave[f"i({name})"], QUAD_FROM_S, t[-1]) for name in SUPPLIES}

    # feedback count from the tank
    if with_fb:
        tank = crossings(t, v["outp"] - v["outn"], 0.0)
        # The first edge after the reset can come a cycle off, so the count starts at the second.
        fb = crossings(t, v["fb"], vdd / 2)
        fb = fb[fb > RESET_S][1:]
        if fb.size < 3:
            raise MeasureError(f"only {fb.size} fb edges after the first one that follows the reset, "
                               "fewer than two whole periods to count")
        stages = [tank, crossings(t, v["ipl"] - v["inl"], 0.0), crossings(t, v["xfb.d2p"] - v["xfb.d2n"], 0.0),
                  crossings(t, v["xfb.c2c"], vdd / 2), crossings(t, v["xfb.t2"], vdd / 2), fb]
        delays = [trace_latency(stages, edge) for edge in fb]
        result["fb_ratio"] = division_ratio(tank, fb)
        result["fb_counts"] = [int(count) for count in cycles_per_period(tank, fb)]
        result["fb_delay_s"] = float(np.mean(delays))
        chain = {"outp": v["outp"], "outn": v["outn"], "ip": v["ipl"], "in": v["inl"], "d2p": v["xfb.d2p"],
                 "d2n": v["xfb.d2n"], "c2c": v["xfb.c2c"], "t2": v["xfb.t2"], "fb": v["fb"]}
        result["stage_counts"] = stage_counts(t, chain, QUAD_FROM_S, vdd)
    return result


def checked_divider_run(workdir, header, netlist, vdd, rest, with_fb, report=print):
    """divider_run from the rest point, moved and run again while the control node still moves."""
    low, high = search_range(vdd)
    _, derivative = rest_guess(vdd)
    count = [0]

    def run(x):
        result = divider_run(Path(workdir) / f"run{count[0]}", header, netlist, vdd, x, with_fb)
        count[0] += 1
        return result, result["rest_slope_v_per_s"]

    return run_until_still(run, rest, low, high, derivative, DIVIDER_RUNS, STILL_V_PER_S, report)


# feedback count with the tank driven by sources

COUNT_FREQUENCIES_HZ = (7.8e9, 8.2e9)
COUNT_RELEASE_S = 2e-9
COUNT_STOP_S = 26e-9
COUNT_PARENTS = ("circuits/div2_quad.spice", "circuits/div2_cml.spice", "circuits/fb_divider.spice")
COUNT_NODES = ("outp", "outn", "ckp", "ckn", "ipl", "inl", "xfb.d2p", "xfb.d2n", "xfb.c2c", "xfb.t2", "fb")


def worst_count(counts, ratio=32):
    """Count of the period farthest from ratio, the first of equal ones."""
    counts = np.asarray(counts, dtype=float)
    if counts.ndim != 1 or counts.size == 0 or not np.all(np.isfinite(counts)):
        raise MeasureError("no counts to choose from")
    return float(counts[np.argmax(np.abs(counts - ratio))])


def fb_periods(t, tank, fb, release_s, vdd):
    """Tank rising edges in each whole fb period after the first fb edge that follows the release.

    Gives an empty list when fewer than two such fb edges come, so that a divider that stops is a figure
    rather than a crash. The first edge after the release can come a cycle off, so the count starts at the
    second.
    """
    t = np.asarray(t, dtype=float)
    fb_edges = crossings(t, fb, vdd / 2)
    fb_edges = fb_edges[fb_edges > release_s][1:]
    if fb_edges.size < 2:
        return []
    return [int(count) for count in cycles_per_period(crossings(t, tank, 0.0), fb_edges)]


def count_deck(header, netlist, f_hz, stop_s, vectors, data):
    lines = ["feedback count bench, tank driven by sources", f".include {Path(header).resolve()}",
             f".include {Path(netlist).resolve()}"]
    lines += [f".include {ROOT / name}" for name in COUNT_PARENTS]
    lines += [f".param f_tank={f_hz:.6e}", f".include {ROOT / 'benches' / 'fb_count.spice'}"]
    return "\n".join(lines + _transient_control(stop_s, vectors, data)) + "\n"


def count_run(workdir, header, netlist, vdd, f_hz):
    """Feedback count at one tank frequency: the counts of the whole fb periods and each stage's (min, max)."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    write_spiceinit(workdir)
    vectors = [f"v({node})" for node in COUNT_NODES]
    (workdir / "count.sp").write_text(count_deck(header, netlist, f_hz, COUNT_STOP_S, vectors, "count.txt"))
    run_ngspice(workdir, "count.sp")
    wave = read_wrdata(workdir / "count.txt", vectors)
    t = wave["time"]
    if t[-1] < 0.999 * COUNT_STOP_S:
        raise MeasureError(f"count run stopped at {t[-1]:g} s")
    v = {name[2:-1]: values for name, values in wave.items() if name.startswith("v(")}
    tank = v["outp"] - v["outn"]
    measured = frequency(t, tank, 0.0, COUNT_RELEASE_S)
    if abs(measured / f_hz - 1) > 1e-3:
        raise MeasureError(f"the tank runs at {measured / 1e9:.4f} GHz, not {f_hz / 1e9:.4f} GHz")
    chain = {"outp": v["outp"], "outn": v["outn"], "ip": v["ipl"], "in": v["inl"], "d2p": v["xfb.d2p"],
             "d2n": v["xfb.d2n"], "c2c": v["xfb.c2c"], "t2": v["xfb.t2"], "fb": v["fb"]}
    return {
        "counts": fb_periods(t, tank, v["fb"], COUNT_RELEASE_S, vdd),
        "stage_counts": stage_counts(t, chain, COUNT_RELEASE_S, vdd),
        "buffer_swing_v": differential_peak(t, v["ckp"], v["ckn"], COUNT_RELEASE_S),
        "bus_swing_v": differential_peak(t, v["ipl"], v["inl"], COUNT_RELEASE_S),
        "d2_swing_v": differential_peak(t, v["xfb.d2p"], v["xfb.d2n"], COUNT_RELEASE_S),
    }
