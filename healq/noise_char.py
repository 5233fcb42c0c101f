"""Oscillator noise characterisation"""

import math
import os
import re
import resource
import subprocess

import numpy as np

from healq import isf
from healq.vco_char import next_control
from healq.corner import control_window
from healq.measure import MeasureError, crossings, read_columns, write_spiceinit

FIXTURE = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches",
                       "vco_noise.spice")
BANDS = 8
TARGET_HZ = 8e9
START_BAND = 4
COIL_H = 1.0e-9
TIMEOUT_S = 1800

# amp_ctrl search, settling and band choice
SEARCH_S = 8e-9
SEARCH_FROM_S = 4e-9
SEARCH_RUNS = 8
DRIFT_SPAN_S = 10e-9
DRIFT_TOLERANCE_V = 1e-3
FIRST_HOLD_BELOW_VDD_V = 0.6
DETECTOR_SLOPE = -1.5
SETTLE_S = 30e-9
SETTLE_STEP_S = 2.5e-12
QUICK_S = 3e-9
SNAPSHOT_S = 0.6e-9
START_PULSE_S = 10e-12

# kicks and bias steps
STEP_S = 1e-12
WARM_S = 6e-9
QUIET_S = 2e-9
KICKS = 20
KICK_CYCLES = 8
KICK_SETTLE_CYCLES = 4
KICK_CURRENT_A = 1e-3
KICK_EDGE_S = 1e-12
KICK_FLAT_S = 2e-12
BASELINE_S = 3e-9
GATE_STEP_A = 10e-6
GATE_HOLD_S = 12e-9
TAIL_STEP_A = 2.5e-6
TAIL_HOLD_S = 4e-9
RAMP_S = 50e-12

# cycle bias points
BIAS_POINTS = 24
FORCE_H = 1e6

DRIVEN_NODES = {"0", "vdd", "vddc", "vctrl", "b0", "b1", "b2"}
CORE = "xcore"
PAIR = (f"{CORE}.xm1", f"{CORE}.xm2")
GATES = (f"{CORE}.vgp", f"{CORE}.vgn")
REPLICA = f"{CORE}.vgb"
HOLD = "xamp.vc"
DETECTOR = ("xamp.vpk", "xamp.vrep")
TAIL_NODE = f"{CORE}.tail"
TAIL_BIAS = "itail"
TAIL_PATH = ("xamp.", "xbias.", f"{CORE}.xmd", f"{CORE}.xmt")


# ngspice runs

def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def header_temp(header):
    with open(header) as handle:
        found = re.search(r"^\s*\.temp\s+([0-9.eE+-]+)", handle.read(), re.MULTILINE)
    if not found:
        raise MeasureError(f"{header} has no .temp line")
    return float(found.group(1))


def run_deck(folder, name, text, timeout=TIMEOUT_S):
    """Write and run one deck in its own folder; fail on any ngspice error."""
    os.makedirs(folder, exist_ok=True)
    write_spiceinit(folder)
    with open(os.path.join(folder, f"{name}.spice"), "w") as handle:
        handle.write(text)
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", f"{name}.spice"], cwd=folder, stdout=handle,
                              stderr=subprocess.STDOUT, timeout=timeout)
    with open(log) as handle:
        output = handle.read()
    if done.returncode != 0:
        raise MeasureError(f"ngspice failed on {folder}/{name}.spice (exit {done.returncode})")
    for marker in ("aborted", "Error:", "error:", "Timestep too small"):
        if marker in output:
            raise MeasureError(f"{folder}/{name}.log reports '{marker}'")
    return output


def wrapper(header, netlist, band, vctrl, body):
    if not 0 <= band < BANDS:
        raise MeasureError(f"band {band} outside 0..{BANDS - 1}")
    bits = [(band >> k) & 1 for k in range(3)]
    return (f"oscillator noise\n.include {os.path.abspath(header)}\n.include {os.path.abspath(netlist)}\n"
            f".param vctrl_v={vctrl:.6f} bit0={bits[0]} bit1={bits[1]} bit2={bits[2]}\n"
            f".include {FIXTURE}\n\n{body}\n.end\n")


def read_raw(path):
    """Vectors of an ASCII raw file written by ngspice, keyed by name."""
    if not os.path.exists(path):
        raise MeasureError(f"missing raw file {path}")
    with open(path) as handle:
        lines = handle.read().split("\n")
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise MeasureError(f"{path}: not an ASCII raw file")
    names = []
    for line in lines[start:start + count]:
        fields = line.strip("\t").split("\t")
        if len(fields) < 2:
            raise MeasureError(f"{path}: garbled variable line '{line}'")
        name = fields[1]
        while name in names:
            name += "#2"
        names.append(name)
    numbers = []
    for line in lines[values_at:]:
        fields = line.split()
        if not fields:
            continue
        numbers.append(fields[-1])
    if len(numbers) != count * points or points < 1:
        raise MeasureError(f"{path}: {len(numbers)} values for {count} vectors of {points} points")
    try:
        table = np.array(numbers, dtype=float).reshape(points, count)
    except ValueError:
        raise MeasureError(f"{path}: a value is not a number")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: non-finite values")
    return {name: table[:, k] for k, name in enumerate(names)}


def node_name(vector):
    found = re.fullmatch(r"v\((.+)\)", vector)
    return found.group(1) if found else None


# snapshots

def last_cycle(t, vdiff):
    """Start and stop of the last full cycle, between rising zero crossings."""
    rising = crossings(t, vdiff, 0.0, "rise")
    if rising.size < 2:
        raise MeasureError("fewer than two cycles in the snapshot window")
    return rising[-2], rising[-1]


def restart_ic(data):
    """Restart lines from the last cycle of a record: .ic at each free node's cycle mean, and a
    current pulse that charges the tank to its recorded peak.

    Restarting from one instant does not work. With uic the transistors' internal nodes start at
    0 V, and their gate charge pulls amp_ctrl's hold node, which then takes some 100 ns to recover.
    Without uic the DC solution puts the coil's DC current into its inductors. Started from the
    cycle means, the coil holds no differential current, as at the tank's peak, and the pulse then
    brings the tank to that peak.
    """
    t, vdiff = tank(data)
    start, stop = last_cycle(t, vdiff)
    cycle = (t >= start) & (t <= stop)
    lines = []
    for vector, values in data.items():
        node = node_name(vector)
        if node is None or node in DRIVEN_NODES or "#" in node or node in ("outp", "outn"):
            continue
        if node.startswith("xcoil."):
            continue
        mean = np.trapezoid(values[cycle], t[cycle]) / (stop - start)
        lines.append(f".ic v({node})={mean:.9g}")
    if len(lines) < 10:
        raise MeasureError("snapshot holds too few node voltages")
    peak = 0.5 * np.ptp(vdiff[cycle])
    capacitance = (stop - start) ** 2 / ((2 * math.pi) ** 2 * COIL_H)
    current = capacitance * peak / (START_PULSE_S + KICK_EDGE_S)
    pulse = [(0.0, 0.0), (KICK_EDGE_S, current), (START_PULSE_S, current), (START_PULSE_S + KICK_EDGE_S, 0.0)]
    lines.append(f"Istart outn outp {pwl(pulse)}")
    return "\n".join(lines)


def tank(data):
    return data["time"], data["v(outp)"] - data["v(outn)"]


def transient_body(stop, step, start, saves, extra="", write=None):
    save = "save " + " ".join(saves) if saves else "save all"
    out = (f"set filetype=ascii\nwrite {write}" if write else "")
    return f"""{extra}
.control
{save}
tran {step:g} {stop:g} {start:g} {step:g}
{out}
quit
.endc"""


def hold_drift(t, hold, start, span=DRIFT_SPAN_S):
    """Change of amp_ctrl's hold voltage over span at its mean rate after start, from a straight-line fit."""
    t = np.asarray(t, dtype=float)
    hold = np.asarray(hold, dtype=float)
    if t.ndim != 1 or t.shape != hold.shape:
        raise MeasureError("time and hold voltage differ in shape")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(hold))):
        raise MeasureError("non-finite hold voltage")
    window = t >= start
    if np.count_nonzero(window) < 10 or t[-1] - start < 1e-9:
        raise MeasureError(f"less than 1 ns of hold voltage after {start:g} s")
    slope, _ = np.polyfit(t[window], hold[window], 1)
    return float(slope * span)


def search_run(workdir, header, netlist, band, vctrl, hold, count):
    """A short start-up from the hold voltage; returns its drift over DRIFT_SPAN_S and the detector error."""
    saves = ["v(outp)", "v(outn)", f"v({HOLD})", f"v({DETECTOR[0]})", f"v({DETECTOR[1]})"]
    body = f""".ic v(outp)={{vdd+0.05}} v(outn)={{vdd-0.05}} v({HOLD})={hold:.6f}
.control
set wr_singlescale
set wr_vecnames
save {' '.join(saves)}
tran {SETTLE_STEP_S:g} {SEARCH_S:g} 0 {SETTLE_STEP_S:g}
wrdata search.txt {' '.join(saves)}
quit
.endc"""
    folder = os.path.join(workdir, "search", f"run{count}")
    run_deck(folder, "search", wrapper(header, netlist, band, vctrl, body))
    table = read_table(os.path.join(folder, "search.txt"), len(saves))
    t = table[:, 0]
    window = t >= SEARCH_FROM_S
    error = float(np.mean(table[window, 4] - table[window, 5]))
    return hold_drift(t, table[:, 3], SEARCH_FROM_S), error


def settle(workdir, header, netlist, band, vctrl, vdd, report):
    """Find amp_ctrl's rest point, let the oscillator settle there and return the state at the end,
    the hold at which the detector error would be zero and the error's slope against the hold.

    The rest point is where the hold voltage stops drifting, not where the detector error is zero,
    because the amplifier's offset sits between the two. The first step follows the detector error,
    the later ones the drift. A start from rest slews the hold capacitor for about 200 ns at
    typical and had not settled after 350 ns at slow.
    """
    hold = vdd - FIRST_HOLD_BELOW_VDD_V
    history, errors = [], []
    for count in range(SEARCH_RUNS):
        drift, error = search_run(workdir, header, netlist, band, vctrl, hold, count)
        report(f"amp_ctrl hold at {hold:.4f} V drifts {drift * 1e3:+.2f} mV in {DRIFT_SPAN_S * 1e9:g} ns, "
               f"detector error {error * 1e3:+.1f} mV")
        history.append((hold, drift))
        errors.append((hold, error))
        if abs(drift) <= DRIFT_TOLERANCE_V:
            break
        hold = next_control(history if count else [(hold, error)], DETECTOR_SLOPE)
    else:
        raise MeasureError(f"amp_ctrl found no rest point in {SEARCH_RUNS} runs")
    slope = DETECTOR_SLOPE
    if len(errors) >= 2:
        (h1, e1), (h2, e2) = errors[-2:]
        if h1 != h2 and (e2 - e1) / (h2 - h1) < 0:
            slope = (e2 - e1) / (h2 - h1)
    zero_error = hold - error / slope
    if len(history) >= 2:
        hold = next_control(history, DETECTOR_SLOPE)

    # settle from the rest point and keep the last cycles
    folder = os.path.join(workdir, "settle")
    body = transient_body(SETTLE_S, SETTLE_STEP_S, SETTLE_S - SNAPSHOT_S, [],
                          f".ic v(outp)={{vdd+0.05}} v(outn)={{vdd-0.05}} v({HOLD})={hold:.6f}", "settle.raw")
    run_deck(folder, "settle", wrapper(header, netlist, band, vctrl, body))
    data = read_raw(os.path.join(folder, "settle.raw"))
    t, vdiff = tank(data)
    report(f"band {band} settled for {SETTLE_S * 1e9:.0f} ns from a hold of {hold:.4f} V, "
           f"{np.max(np.abs(vdiff)):.3f} V differential peak")
    return data, zero_error, slope


def quick_band(workdir, header, netlist, band, vctrl, state):
    """Restart from a settled state in another band; return its frequency and final state."""
    data = state
    folder = os.path.join(workdir, f"band{band}")
    body = transient_body(QUICK_S, SETTLE_STEP_S, QUICK_S - SNAPSHOT_S, [],
                          restart_ic(data), "band.raw")
    run_deck(folder, "band", wrapper(header, netlist, band, vctrl, body))
    record = read_raw(os.path.join(folder, "band.raw"))
    t, vdiff = tank(record)
    rising = crossings(t, vdiff, 0.0, "rise")
    if rising.size < 3:
        raise MeasureError(f"band {band}: no oscillation after the restart")
    return (rising.size - 1) / (rising[-1] - rising[0]), record


def nearest_band(frequencies, target=TARGET_HZ):
    """Band whose frequency is nearest the target, from a dict band -> Hz."""
    if not frequencies:
        raise MeasureError("no band frequencies")
    return min(sorted(frequencies), key=lambda band: abs(frequencies[band] - target))


def next_band(frequencies, target=TARGET_HZ, bands=BANDS):
    """Band to run next on a walk towards target, or None once the nearest band is among those run.

    Bands rise in frequency with their number, so the walk stops at the first band past the target.
    """
    if not frequencies:
        raise MeasureError("no band frequencies")
    order = sorted(frequencies)
    if order != list(range(order[0], order[-1] + 1)) or order[0] < 0 or order[-1] >= bands:
        raise MeasureError(f"bands {order} are not a run of adjacent bands within 0..{bands - 1}")
    values = [frequencies[band] for band in order]
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise MeasureError("band frequencies do not rise with the band")
    if values[-1] < target and order[-1] < bands - 1:
        return order[-1] + 1
    if values[0] > target and order[0] > 0:
        return order[0] - 1
    return None


# kicks and bias steps

def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def kick_schedule(period):
    """Kick start times, one every KICK_CYCLES cycles, stepping 1/KICKS of a cycle in phase."""
    first = WARM_S + QUIET_S
    return np.array([first + (k * KICK_CYCLES + k / KICKS) * period for k in range(KICKS)])


def kick_charge():
    return KICK_CURRENT_A * (KICK_FLAT_S + KICK_EDGE_S)


def kick_source(times):
    points = [(0.0, 0.0)]
    for start in times:
        points += [(start, 0.0), (start + KICK_EDGE_S, KICK_CURRENT_A),
                   (start + KICK_EDGE_S + KICK_FLAT_S, KICK_CURRENT_A),
                   (start + 2 * KICK_EDGE_S + KICK_FLAT_S, 0.0)]
    return points


def step_source(start, amplitude):
    return [(0.0, 0.0), (start, 0.0), (start + RAMP_S, amplitude)]


def main_times(period):
    kicks = kick_schedule(period)
    baseline = kicks[-1] + KICK_CYCLES * period
    gate = baseline + BASELINE_S
    tail = gate + GATE_HOLD_S
    return {"kicks": kicks, "baseline": baseline, "gate": gate, "tail": tail, "stop": tail + TAIL_HOLD_S}


MAIN_SAVES = ["v(outp)", "v(outn)", f"v({GATES[0]})", f"v({GATES[1]})", f"v({REPLICA})",
              f"v({TAIL_BIAS})", f"v({TAIL_NODE})"] + [
    f"@n.{device}.nsg13_lv_nmos[{item}]" for device in PAIR for item in ("gm", "ids")]


def main_run(workdir, header, netlist, band, vctrl, state, period):
    data = state
    times = main_times(period)
    sources = "\n".join([
        f"Ikick outn outp {pwl(kick_source(times['kicks']))}",
        f"Igate 0 {REPLICA} {pwl(step_source(times['gate'], GATE_STEP_A))}",
        f"Itailstep 0 {TAIL_BIAS} {pwl(step_source(times['tail'], TAIL_STEP_A))}",
        restart_ic(data)])
    body = f"""{sources}
.control
set wr_singlescale
set wr_vecnames
save {' '.join(MAIN_SAVES)}
tran {STEP_S:g} {times['stop']:g} 0 {STEP_S:g}
wrdata main.txt {' '.join(MAIN_SAVES)}
quit
.endc"""
    folder = os.path.join(workdir, "main")
    run_deck(folder, "main", wrapper(header, netlist, band, vctrl, body))
    return read_table(os.path.join(folder, "main.txt"), len(MAIN_SAVES)), times


def read_table(path, count):
    """wrdata table with a single time column; returns time and columns in save order."""
    header, table = read_columns(path, "time")
    if len(header) != count + 1 or len(table) < 100:
        raise MeasureError(f"{path}: garbled or short table")
    if np.any(np.diff(table[:, 0]) < 0):
        raise MeasureError(f"{path}: time running backwards")
    return table


def cycle_means(t, signal, edges):
    """Mean of signal over each cycle between successive edges."""
    means = []
    for start, stop in zip(edges[:-1], edges[1:]):
        mask = (t >= start) & (t <= stop)
        means.append(np.trapezoid(signal[mask], t[mask]) / (t[mask][-1] - t[mask][0]))
    return np.array(means)


def trend_step(values, centres, step, before, start, stop):
    """Mean of values over [step + start, step + stop] less the linear trend of [step - before, step]."""
    ahead = (centres >= step - before) & (centres < step)
    later = (centres >= step + start) & (centres < step + stop)
    if np.count_nonzero(ahead) < 5 or np.count_nonzero(later) < 3:
        raise MeasureError(f"too few cycles around the step at {step:g} s")
    slope, intercept = np.polyfit(centres[ahead], values[ahead], 1)
    return float(np.mean(values[later] - (intercept + slope * centres[later])))


def cycle_amplitudes(t, vdiff, edges):
    """Half the peak-to-peak of vdiff over each cycle between successive edges."""
    return np.array([0.5 * np.ptp(vdiff[(t >= start) & (t <= stop)]) for start, stop in zip(edges[:-1], edges[1:])])


def bias_sensitivities(table, times):
    """Frequency per volt of one varactor gate and of the tail bias node, and the tank amplitude per
    volt of the tail bias node.

    amp_ctrl may still be pulling the amplitude after the restart, so the regressions carry a
    linear drift in time.
    """
    t = table[:, 0]
    vdiff = table[:, 1] - table[:, 2]
    rising = crossings(t, vdiff, 0.0, "rise")
    centres = (rising[:-1] + rising[1:]) / 2
    freq = 1 / np.diff(rising)
    gates = cycle_means(t, table[:, 3] + table[:, 4], rising)
    tail_bias = cycle_means(t, table[:, 6], rising)
    amplitude = cycle_amplitudes(t, vdiff, rising)

    # regress frequency on the gate sum over the gate step
    mask = (centres >= times["gate"] - 3e-9) & (centres < times["tail"])
    if np.count_nonzero(mask) < 20:
        raise MeasureError("too few cycles over the gate step")
    swing = np.ptp(gates[mask])
    if swing < 1e-3:
        raise MeasureError(f"the gate step moved the gates by only {swing * 1e3:.2f} mV")
    design = np.column_stack([np.ones(np.count_nonzero(mask)), centres[mask] - times["gate"], gates[mask]])
    (_, _, k_gate), *_ = np.linalg.lstsq(design, freq[mask], rcond=None)

    # compare the tail step's early window with the trend just before it
    window = (times["tail"], 3e-9, 1.5e-9, 3.5e-9)
    delta_f = trend_step(freq, centres, *window)
    delta_gates = trend_step(gates, centres, *window)
    delta_bias = trend_step(tail_bias, centres, *window)
    delta_amplitude = trend_step(amplitude, centres, *window)
    if abs(delta_bias) < 1e-4:
        raise MeasureError(f"the tail step moved {TAIL_BIAS} by only {delta_bias * 1e3:.3f} mV")
    return {"gate": float(k_gate), "tail": float((delta_f - k_gate * delta_gates) / delta_bias),
            "amplitude": float(delta_amplitude / delta_bias)}


def pair_cycle(table, times, samples=512):
    """Pair conductance, tail current, overdrive and amplitude over the last quiet cycle before the kicks."""
    t = table[:, 0]
    vdiff = table[:, 1] - table[:, 2]
    rising = crossings(t, vdiff, 0.0, "rise")
    rising = rising[(rising >= WARM_S) & (rising < times["kicks"][0])]
    if rising.size < 2:
        raise MeasureError("no quiet cycle before the kicks")
    start, stop = rising[-2], rising[-1]
    grid = start + (stop - start) * np.arange(samples) / samples
    v, gm1, ids1, gm2, ids2 = (np.interp(grid, t, column) for column in
                               (vdiff, table[:, 8], table[:, 9], table[:, 10], table[:, 11]))
    if np.any(gm1 < 0) or np.any(gm2 < 0):
        raise MeasureError("negative pair transconductance")
    conductance = gm1 * gm2 / np.maximum(gm1 + gm2, 1e-30)

    # fundamental of the pair's differential current in phase with the tank
    phase = 2 * math.pi * np.arange(samples) / samples
    fundamental = abs(2 * np.mean((ids1 - ids2) / 2 * np.sin(phase)))

    # The grid starts at a zero crossing, where the pair is balanced.
    return {
        "period": stop - start,
        "amplitude": float(0.5 * np.ptp(v)),
        "tail_current": float(np.mean(ids1 + ids2)),
        "overdrive": float(2 * ids1[0] / gm1[0]),
        "balanced_conductance": float(conductance[0]),
        "fundamental": float(fundamental),
        "conduction_angle": isf.measured_conduction_angle(conductance),
    }


# bias-point noise

def forcing_lines(values):
    """Sources that hold every free node at values: the tank hard, the rest through inductors that
    are open at both analysis frequencies. Returns the lines and the (source, value) pairs."""
    lines = [f"Vforcep outp 0 dc {values['outp']:.9g} ac 0.5", f"Vforcen outn 0 dc {values['outn']:.9g} ac 0.5 180",
             "Hsensep nhalf 0 Vforcep 0.5", "Hsensen nport nhalf Vforcen -0.5"]
    sources = [("vforcep", values["outp"]), ("vforcen", values["outn"])]
    for k, (node, value) in enumerate(sorted(values.items())):
        if node in ("outp", "outn") or node.startswith("xcoil."):
            continue
        lines.append(f"Lforce{k} {node} nforce{k} {FORCE_H:g}")
        lines.append(f"Vforce{k} nforce{k} 0 dc {value:.9g}")
        sources.append((f"vforce{k}", value))
    return lines, sources


def point_analyses(f0, offset, prefix="", gain_name="detector_gain"):
    """Control lines of the five .noise runs and the detector-gain .ac run of one bias point, and the
    raw files that they write."""
    analyses = [
        (f"v(nport) Vforcep lin 1 {f0:.6g} {f0:.6g} 1", f"{prefix}port_rf.raw"),
        (f"v(nport) Vforcep lin 1 {offset:.6g} {offset:.6g} 1", f"{prefix}port_lf.raw"),
        (f"v({GATES[0]},{REPLICA}) Vforcep lin 1 {offset:.6g} {offset:.6g} 1", f"{prefix}gate.raw"),
        (f"v({REPLICA}) Vforcep lin 1 {offset:.6g} {offset:.6g} 1", f"{prefix}replica.raw"),
        (f"v({TAIL_BIAS}) Vforcep lin 1 {offset:.6g} {offset:.6g} 1", f"{prefix}tail.raw"),
    ]
    control = []
    for number, (analysis, raw) in enumerate(analyses):
        control += [f"noise {analysis}", f"setplot noise{number + 1}", f"write {raw}"]

    # tail bias per volt of differential tank swing, the amplitude loop's detector path
    control += [f"ac lin 1 {offset:.6g} {offset:.6g}", f"let gainr = real(v({TAIL_BIAS}))",
                f"let gaini = imag(v({TAIL_BIAS}))", f"echo {gain_name} $&gainr $&gaini"]
    return control, [raw for _, raw in analyses]


def bias_points_deck(header, netlist, band, vctrl, instants, f0, offset):
    """Every bias point in one deck: the forcing sources are altered to each instant's values in turn.

    instants is a list of node-value dicts over the same nodes. Returns the deck, and for each point
    its raw files and the name under which its detector gain is echoed.
    """
    if not instants:
        raise MeasureError("no bias points")
    lines, _ = forcing_lines(instants[0])
    control = ["set filetype=ascii"]
    files = []
    for k, values in enumerate(instants):
        if sorted(values) != sorted(instants[0]):
            raise MeasureError(f"bias point {k} holds other nodes than the first")
        _, sources = forcing_lines(values)
        control += [f"alter {name} dc={value:.9g}" for name, value in sources]
        gain_name = f"detector_gain_{k:02d}"
        analyses, raws = point_analyses(f0, offset, f"point{k:02d}_", gain_name)
        control += analyses

        # Drop the point's plots once written, because every plot kept slows the later analyses. The
        # next point's plots then take the names noise1 to noise5 again.
        control.append("destroy all")
        files.append((raws, gain_name))
    body = "\n".join(lines) + "\n.control\n" + "\n".join(control) + "\nquit\n.endc"
    return wrapper(header, netlist, band, vctrl, body), files


def contributions(data):
    """Squared noise density of each device and of its flicker part, keyed by instance path, and the total.

    A device's total is a vector whose name no other vector extends by an underscore part.
    """
    total = data.get("onoise_spectrum")
    if total is None:
        raise MeasureError("noise output has no onoise_spectrum")
    names = [n for n in data if re.match(r"onoise_[a-z]\.", n)]
    known = set(names)
    devices, flicker = {}, {}
    for name in names:
        cut = [i for i, c in enumerate(name) if c == "_" and i > 7]
        parent = next((name[:i] for i in cut if name[:i] in known), None)
        if parent is None:
            parts = name.split(".", 1)[1].split(".")
            path = ".".join(parts[:-1] if len(parts) >= 3 else parts)
            devices[path] = devices.get(path, 0.0) + float(data[name][0]) ** 2
        elif re.search(r"mos_flicker(#2)*$", name):
            parts = parent.split(".", 1)[1].split(".")
            path = ".".join(parts[:-1])
            flicker[path] = flicker.get(path, 0.0) + float(data[name][0]) ** 2
    if not devices:
        raise MeasureError("noise output lists no device contributions")
    return float(total[0]) ** 2, devices, flicker


def group_of(path):
    if path in PAIR:
        return "pair"
    if path.startswith("xcoil."):
        return "coil"
    return "tank_other"


def detector_gain(output, name="detector_gain"):
    """Complex value that a bias-point deck echoes under name."""
    found = re.search(rf"^{re.escape(name)}\s+(\S+)\s+(\S+)\s*$", output, re.MULTILINE)
    if not found:
        raise MeasureError(f"the bias-point run printed no {name}")
    try:
        return complex(float(found.group(1)), float(found.group(2)))
    except ValueError:
        raise MeasureError(f"unreadable {name} '{found.group(0)}'")


def point_densities(folder, raws, gain):
    """Densities of one bias point from its five raw files, and its detector gain."""
    rf_total, rf_devices, _ = contributions(read_raw(os.path.join(folder, raws[0])))
    _, _, lf_flicker = contributions(read_raw(os.path.join(folder, raws[1])))
    densities = [read_raw(os.path.join(folder, raw))["onoise_spectrum"][0] ** 2 for raw in raws[2:4]]
    tail_total, tail_devices, _ = contributions(read_raw(os.path.join(folder, raws[4])))
    return {"detector_gain": gain, "rf_total": rf_total, "rf": rf_devices, "flicker": lf_flicker,
            "gate": densities[0], "replica": densities[1], "tail_bias": tail_total,
            "tail_devices": tail_devices}


def bias_point_noise(workdir, header, netlist, band, vctrl, record, start, period, f0, points, report):
    """Port and bias-node densities at uniform phases of one cycle of a saved record, every point in
    one ngspice run."""
    t = record["time"]
    grid = start + period * np.arange(points) / points
    if grid[-1] > t[-1] or grid[0] < t[0]:
        raise MeasureError("bias points fall outside the saved cycle")
    nodes = {node_name(v): values for v, values in record.items()
             if node_name(v) and node_name(v) not in DRIVEN_NODES and "#" not in node_name(v)}
    instants = [{node: float(np.interp(instant, t, series)) for node, series in nodes.items()} for instant in grid]
    deck, files = bias_points_deck(header, netlist, band, vctrl, instants, f0, isf.OFFSET_HZ)
    folder = os.path.join(workdir, "points")
    output = run_deck(folder, "points", deck)
    result = [point_densities(folder, raws, detector_gain(output, gain_name)) for raws, gain_name in files]
    report(f"{points} bias points over one cycle, .noise at {f0 / 1e9:.3f} GHz and "
           f"{isf.OFFSET_HZ / 1e6:g} MHz")
    return result


# pair width

PAIR_LINE = r"^(XM[12] \S+ \S+ tail vss sg13_lv_nmos )w=(\S+?)u (l=\S+) ng=\S+"


def pair_width(netlist):
    """Width in um of XM1 and XM2 of vco_core, which must match."""
    with open(netlist) as handle:
        found = re.findall(PAIR_LINE, handle.read(), re.MULTILINE | re.IGNORECASE)
    if len(found) != 2 or found[0][1] != found[1][1]:
        raise MeasureError(f"expected XM1 and XM2 of one width in {netlist}")
    try:
        return float(found[0][1])
    except ValueError:
        raise MeasureError(f"unreadable pair width '{found[0][1]}'")


def with_pair_width(netlist, width_um, folder):
    """Copy of the netlist with XM1 and XM2 of vco_core at another width, 2 um a finger."""
    with open(netlist) as handle:
        text = handle.read()
    fingers = round(width_um / 2)
    if fingers < 1 or abs(fingers * 2 - width_um) > 1e-9:
        raise MeasureError(f"pair width {width_um} um is not a whole number of 2 um fingers")
    text, count = re.subn(PAIR_LINE, rf"\1w={width_um:g}u \3 ng={fingers}", text,
                          flags=re.MULTILINE | re.IGNORECASE)
    if count != 2:
        raise MeasureError(f"expected the two pair devices XM1 and XM2 in {netlist}, found {count}")
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "netlist.spice")
    with open(path, "w") as handle:
        handle.write(text)
    return path


# estimate

def estimate(cycle, phases, sensitivity, slopes, points, temp):
    """Phase noise at 1 MHz of every source, from the transient's figures and the bias points.

    sensitivity is the phase step per kick charge at phases, slopes the bias sensitivities, and
    points the bias-point densities at uniform phases from a rising zero crossing.
    """
    count = len(points)
    if count < isf.MIN_SAMPLES:
        raise MeasureError(f"{count} bias points, fewer than {isf.MIN_SAMPLES}")
    h = isf.periodic_resample(phases, sensitivity, count)

    # ISF-weighted white sources at the tank
    groups = {}
    for k, point in enumerate(points):
        for path, density in point["rf"].items():
            groups.setdefault(group_of(path), np.zeros(count))[k] += density
    sources = {name: isf.white_noise_dbc(h, density) for name, density in groups.items()}
    white = isf.white_noise_dbc(h, np.array([p["rf_total"] for p in points]))

    # Transistor flicker carried up by the cycle mean of the ISF. Devices that reach the tank
    # through the tail bias are counted in the tail bias source.
    flicker = []
    for path in points[0]["flicker"]:
        if path.startswith(TAIL_PATH):
            continue
        density = np.array([p["flicker"].get(path, 0.0) for p in points])
        if np.any(density > 0):
            flicker.append(10 ** (isf.upconverted_dbc(h, density) / 10))
    if not flicker:
        raise MeasureError("no transistor flicker noise in the 1 MHz analyses")
    sources["upconverted"] = isf.to_dbc(sum(flicker))

    # Bias nodes that tune the frequency. The two gate resistors are independent, so their powers add.
    gate = float(np.mean([p["gate"] for p in points]))
    replica = float(np.mean([p["replica"] for p in points]))
    sources["varactor_gates"] = isf.fm_noise_dbc(slopes["gate"], gate) + 10 * math.log10(2)
    sources["replica"] = isf.fm_noise_dbc(2 * slopes["gate"], replica)

    # The tank is held in the bias-point decks, so amp_ctrl's loop is open there. Take the tail
    # bias density at the tank's peak, where the detector conducts, and close the loop with the
    # detector gain there and the transient's amplitude per volt of tail bias.
    peak = points[count // 4]
    loop = peak["detector_gain"] * slopes["amplitude"]
    suppression = 1 / abs(1 - loop)
    tail = peak["tail_bias"] * suppression ** 2
    sources["tail_bias"] = isf.fm_noise_dbc(slopes["tail"], tail)
    largest = sorted(peak["tail_devices"].items(), key=lambda item: -item[1])[:3]
    total = isf.power_sum_dbc([white, sources["upconverted"], sources["varactor_gates"], sources["replica"],
                               sources["tail_bias"]])

    # closed form from the same transient and the balanced bias point
    f0 = 1 / cycle["period"]
    pair_density = sum(points[0]["rf"].get(d, 0.0) for d in PAIR)
    gamma = pair_density / (4 * isf.BOLTZMANN * (temp + 273.15) * cycle["balanced_conductance"])
    capacitance = 1 / ((2 * math.pi * f0) ** 2 * COIL_H)
    resistance = cycle["amplitude"] / cycle["fundamental"]
    closed = isf.closed_form_dbc(f0, cycle["amplitude"], capacitance, resistance, cycle["tail_current"],
                                 cycle["overdrive"], gamma, temp)
    return {
        "pn_1mhz_dbc": total,
        "pn_white_dbc": white,
        "pn_closed_form_dbc": closed,
        "sources": sources,
        "gate_density_v2_per_hz": gate,
        "replica_density_v2_per_hz": replica,
        "tail_density_v2_per_hz": tail,
        "amplitude_loop_gain": abs(loop),
        "tail_bias_largest": [(path, density / peak["tail_bias"]) for path, density in largest],
        "gamma": gamma,
        "tank_resistance_ohm": resistance,
        "tank_capacitance_f": capacitance,
        "isf_rms": float(np.sqrt(np.mean(h ** 2))),
    }


def oscillator_noise(workdir, header, netlist, vdd, report=print):
    """Phase-noise estimate of the oscillator at the corner that header sets.

    Runs at vmid in the band nearest 8 GHz. Returns figures in dBc/Hz at 1 MHz, with each source
    under "sources", and the carrier frequency.
    """
    cpu_start = cpu_seconds()
    os.makedirs(workdir, exist_ok=True)
    _, vmid, _ = control_window(vdd)
    temp = header_temp(header)

    # settle, then restart the bands from the settled state until one passes 8 GHz
    state, zero_error, error_slope = settle(workdir, header, netlist, START_BAND, vmid, vdd, report)
    frequencies, states = {}, {}
    band = START_BAND
    while band is not None:
        frequencies[band], states[band] = quick_band(workdir, header, netlist, band, vmid, state)
        report(f"band {band} at vmid: {frequencies[band] / 1e9:.4f} GHz")
        band = next_band(frequencies)
    band = nearest_band(frequencies)
    report(f"band {band} is nearest 8 GHz")

    # kicks and bias steps in one transient
    table, times = main_run(workdir, header, netlist, band, vmid, state, 1 / frequencies[band])
    t = table[:, 0]
    vdiff = table[:, 1] - table[:, 2]
    cycle = pair_cycle(table, times)
    period = cycle["period"]
    report(f"carrier {1 / period / 1e9:.4f} GHz, {cycle['amplitude']:.3f} V differential peak, "
           f"tail {cycle['tail_current'] * 1e3:.2f} mA, pair conducts {math.degrees(cycle['conduction_angle']):.1f} deg "
           f"either side of each crossing")
    centres = times["kicks"] + KICK_EDGE_S + KICK_FLAT_S / 2
    phases, steps, _ = isf.kick_phase_steps(t, vdiff, centres, (KICK_CYCLES - KICK_SETTLE_CYCLES) * period,
                                            KICK_SETTLE_CYCLES * period, KICK_CYCLES * period, 0.3 * period)
    sensitivity = steps / kick_charge()
    report(f"{KICKS} kicks of {kick_charge() * 1e15:.1f} fC, largest phase step "
           f"{np.max(np.abs(steps)) * 1e3:.2f} mrad")
    slopes = bias_sensitivities(table, times)
    report(f"sensitivity {slopes['gate'] / 1e6:.0f} MHz/V a varactor gate, {slopes['tail'] / 1e6:.0f} MHz/V "
           f"and {slopes['amplitude']:.2f} V/V of amplitude on {TAIL_BIAS}")

    # cycle bias points from the record of the chosen band
    record = states[band]
    start, stop = last_cycle(*tank(record))
    points = bias_point_noise(workdir, header, netlist, band, vmid, record, start, stop - start,
                              1 / period, BIAS_POINTS, report)
    result = estimate(cycle, phases, sensitivity, slopes, points, temp)
    ratio = cycle["overdrive"] / cycle["amplitude"]
    report(f"closed form: Vod {cycle['overdrive'] * 1e3:.0f} mV, gamma {result['gamma']:.2f}, "
           f"Rp {result['tank_resistance_ohm']:.0f} ohm, conduction angle "
           f"{math.degrees(isf.conduction_angle(min(ratio, 0.7))):.1f} deg from Vod/V0")

    result.update({
        "band": band,
        "frequency_hz": 1 / period,
        "amplitude_v": cycle["amplitude"],
        "tail_current_a": cycle["tail_current"],
        "k_gate_hz_per_v": slopes["gate"],
        "k_tail_hz_per_v": slopes["tail"],
        "amplitude_per_tail_volt": slopes["amplitude"],
        "isf_phase_rad": [float(x) for x in phases],
        "isf_rad_per_c": [float(x) for x in sensitivity],
        "conduction_angle_rad": cycle["conduction_angle"],
        "overdrive_v": cycle["overdrive"],
        "band_frequencies_hz": {str(b): f for b, f in frequencies.items()},
        "hold_zero_error_v": zero_error,
        "hold_error_slope": error_slope,
        "temp_c": temp,
        "cpu_s": cpu_seconds() - cpu_start,
    })
    return result
