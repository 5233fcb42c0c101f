"""Oscillator noise characterisation"""

import math
import os
import re
import resource
import subprocess
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from healq import isf
from healq.vco_char import ASSUMED_SLOPE, first_control
from healq.corner import control_window
from healq.measure import MeasureError, crossings, read_columns, write_spiceinit

FIXTURE = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches",
                       "vco_noise.spice")
BANDS = 8
TARGET_HZ = 8e9
START_BAND = 4
COIL_H = 1.0e-9
TIMEOUT_S = 1800

# amp_ctrl rest search and band choice
# Every run starts cold with the tank charged by a pulse. A search run's error reads about 1 mV above
# its settled value, because amp_ctrl's detector and set point settle over some 30 ns behind their
# 10 ns filters, which is 1.4 mV of hold and 0.4 % of amplitude at typical.
SEARCH_S = 6e-9
SEARCH_FROM_S = 3e-9
SETTLE_S = 12e-9
SNAPSHOT_S = 0.6e-9
SEARCH_RUNS = 8
HOLD_TOLERANCE_V = 0.5e-3
HOLD_FIRST_STEP_V = 0.01
HOLD_MAX_STEP_V = 0.1
OFFSET_SPAN_V = 0.03
OFFSET_STEP_V = 0.5e-3
SETTLE_STEP_S = 2.5e-12
START_PULSE_S = 10e-12
START_EDGE_S = 1e-12
START_PEAK_V = 0.8

# kicks
STEP_S = 1e-12
WARM_S = 4e-9
QUIET_S = 2e-9
KICKS = 20
KICK_CYCLES = 8
KICK_SETTLE_CYCLES = 4
KICK_CURRENT_A = 1e-3
# Edges of 1 ps stopped a kicked transient at slow (timestep too small on vdd).
KICK_EDGE_S = 2e-12
KICK_FLAT_S = 1e-12

# bias steps
STEPS_WARM_S = 2e-9
STEPS_BASELINE_S = 1.5e-9
INJECT_F = 1e-9
TAIL_STEP_V = 6e-3
TAIL_HOLD_S = 3e-9
TAIL_SKIP_S = 1e-9
GATE_STEP_V = 10e-3
GATE_HOLD_S = 4e-9
RAMP_S = 50e-12

# cycle bias points
BIAS_POINTS = 24
FORCE_H = 1e6
SHARE_SHOWN = 0.01

DRIVEN_NODES = {"0", "vdd", "vddc", "vctrl", "b0", "b1", "b2", "nhold", "ntailstep", "ngatestep", "ntone",
                "ntailpreset"}
CORE = "xcore"
PAIR = (f"{CORE}.xm1", f"{CORE}.xm2")
GATES = (f"{CORE}.vgp", f"{CORE}.vgn")
REPLICA = f"{CORE}.vgb"
HOLD = "xamp.vc"
HOLD_SOURCE = "vhold"
HOLD_DRIVE = "nhold"
DETECTOR = ("xamp.vpk", "xamp.vrep")
TAIL_NODE = f"{CORE}.tail"
TAIL_FILTERED = f"{CORE}.tailg"
TAIL_DIODE = "itail"
TAIL_DEVICE = f"{CORE}.xmt"
TAIL_PRESET = "ntailpreset"
TAIL_PRESET_OHM = 30
TAIL_PATH = ("xamp.", "xbias.", f"{CORE}.xmd", TAIL_DEVICE)
FILTER_RESISTORS = (f"{CORE}.xrtg", f"{CORE}.xrrf", f"{CORE}.xrvp", f"{CORE}.xrvn", "xamp.xri", "xamp.xrs")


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


def span_mean(t, values, start, stop):
    """Time average of sampled values from start to stop, with both ends interpolated.

    A coarse record's samples inside a cycle span up to two steps less than the cycle, so dividing
    their integral by the cycle itself reads every node a few percent low.
    """
    t = np.asarray(t, dtype=float)
    values = np.asarray(values, dtype=float)
    if t.ndim != 1 or t.shape != values.shape:
        raise MeasureError("time and values differ in shape")
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError(f"span {start:g} to {stop:g} s lies outside the record")
    inside = (t > start) & (t < stop)
    grid = np.concatenate([[start], t[inside], [stop]])
    return float(np.trapezoid(np.interp(grid, t, values), grid) / (stop - start))


def restart_ic(data, hold=None, tail_source=None):
    """Restart lines from the last cycle of a record: .ic at each free node's cycle mean, and a
    current pulse that charges the tank to its recorded peak. With hold, amp_ctrl's hold node is
    driven there instead. tail_source gives the value of the tail filter's tie from its level.

    Restarting from one instant does not work. With uic the transistors' internal nodes start at
    0 V, and their gate charge pulls amp_ctrl's hold node, which then takes some 100 ns to recover.
    Without uic the DC solution puts the coil's DC current into its inductors. Started from the
    cycle means, the coil holds no differential current, as at the tank's peak, and the pulse then
    brings the tank to that peak.
    """
    t, vdiff = tank(data)
    start, stop = last_cycle(t, vdiff)
    cycle = (t >= start) & (t <= stop)
    lines = [] if hold is None else [hold_line(hold)]
    for vector, values in data.items():
        node = node_name(vector)
        if node is None or node in DRIVEN_NODES or "#" in node or node in ("outp", "outn"):
            continue
        if node.startswith("xcoil.") or (hold is not None and node == HOLD):
            continue
        mean = span_mean(t, values, start, stop)
        lines.append(f".ic v({node})={mean:.9g}")
    if len(lines) < 10:
        raise MeasureError("snapshot holds too few node voltages")

    # The restart pulse pumps charge through the tail device's gate overlap onto the tail filter,
    # which moved the tail gate 10 mV at slow in each restart and held it there for microseconds.
    # The gate is therefore tied to the diode's mean, where the filter rests, through TAIL_PRESET_OHM.
    if f"v({TAIL_FILTERED})" in data and f"v({TAIL_DIODE})" in data:
        diode = data[f"v({TAIL_DIODE})"]
        level = span_mean(t, diode, start, stop)
        value = tail_source(level) if tail_source else f"dc {level:.9g}"
        lines += [f"Vtailpreset {TAIL_PRESET} 0 {value}",
                  f"Rtailpreset {TAIL_PRESET} {TAIL_FILTERED} {TAIL_PRESET_OHM:g}"]
    lines.append(start_pulse(0.5 * np.ptp(vdiff[cycle]), 1 / (stop - start)))
    return "\n".join(lines)


def start_pulse(peak, frequency):
    """Differential current pulse that charges the tank from rest to peak.

    A cold start from an .ic of opposite tank voltages charged amp_ctrl's two detector couplings
    85 mV apart, so that for tens of nanoseconds only one detector conducted.
    """
    if not (peak > 0 and frequency > 0):
        raise MeasureError(f"bad start peak {peak} V or frequency {frequency} Hz")
    capacitance = 1 / ((2 * math.pi * frequency) ** 2 * COIL_H)
    current = capacitance * peak / (START_PULSE_S + START_EDGE_S)
    pulse = [(0.0, 0.0), (START_EDGE_S, current), (START_PULSE_S, current), (START_PULSE_S + START_EDGE_S, 0.0)]
    return f"Istart outn outp {pwl(pulse)}"


def tank(data):
    return data["time"], data["v(outp)"] - data["v(outn)"]


def hold_line(hold):
    """Source that holds amp_ctrl's output. The operating point then presets every slow node behind
    it (the tail filter among them) at its DC value, and the source's current is amp_ctrl's pull."""
    if not (isinstance(hold, (int, float)) and math.isfinite(hold)):
        raise MeasureError(f"bad hold voltage {hold}")

    # Straight onto the node, the source stopped a kicked transient at 1 ps (timestep too small).
    return f"{HOLD_SOURCE} {HOLD_DRIVE} 0 dc {hold:.6f}\nRhold {HOLD_DRIVE} {HOLD} 100"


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


def record_figures(record, start=0.0):
    """Detector error and frequency over the whole tank cycles of a record after start, so that
    both half-cycles' peaks count alike."""
    t, vdiff = tank(record)
    rising = crossings(t, vdiff, 0.0, "rise")
    rising = rising[rising >= start]
    if rising.size < 5:
        raise MeasureError(f"fewer than four whole cycles after {start:g} s")
    missing = [name for name in DETECTOR if f"v({name})" not in record]
    if missing:
        raise MeasureError(f"the record holds no {', '.join(missing)}")
    error = record[f"v({DETECTOR[0]})"] - record[f"v({DETECTOR[1]})"]
    return span_mean(t, error, rising[0], rising[-1]), (rising.size - 1) / (rising[-1] - rising[0])


def cold_start(hold):
    return f"{hold_line(hold)}\n{start_pulse(START_PEAK_V, TARGET_HZ)}"


def search_run(workdir, header, netlist, band, vctrl, hold, count):
    """A start-up with amp_ctrl's output held; returns the detector error and the frequency over
    the whole cycles after SEARCH_FROM_S."""
    saves = ["v(outp)", "v(outn)", f"v({DETECTOR[0]})", f"v({DETECTOR[1]})"]
    body = f"""{cold_start(hold)}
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
    record = dict(zip(["time"] + saves, table.T))
    error, frequency = record_figures(record, SEARCH_FROM_S)
    return {"error": error, "frequency": frequency, "hold": hold}


def offset_run(workdir, header, netlist, band, vctrl, hold, count):
    """amp_ctrl's input offset with its output held: the detector error at which it pulls no current.

    The detector output is forced and swept at DC around the replica. The integrator's own nodes
    carry some 50 nA and take microseconds to follow the detector, so a transient of a few
    nanoseconds cannot show its rest.
    """
    body = f"""{hold_line(hold)}
Vforcepk {DETECTOR[0]} 0 dc 0
.control
set wr_singlescale
set wr_vecnames
op
let start = v({DETECTOR[1]}) - {OFFSET_SPAN_V:g}
let stop = v({DETECTOR[1]}) + {OFFSET_SPAN_V:g}
dc Vforcepk $&start $&stop {OFFSET_STEP_V:g}
wrdata offset.txt v({DETECTOR[0]}) v({DETECTOR[1]}) i({HOLD_SOURCE})
quit
.endc"""
    folder = os.path.join(workdir, "offset", f"run{count}")
    run_deck(folder, "offset", wrapper(header, netlist, band, vctrl, body))
    header_names, table = read_columns(os.path.join(folder, "offset.txt"), "v-sweep")
    if len(header_names) != 4 or len(table) < 10:
        raise MeasureError(f"{folder}/offset.txt: garbled or short sweep")
    return zero_current_error(table[:, 1] - table[:, 2], table[:, 3])


def zero_current_error(error, current):
    """Detector error at which amp_ctrl's output current crosses zero, from a DC sweep."""
    error = np.asarray(error, dtype=float)
    current = np.asarray(current, dtype=float)
    if error.ndim != 1 or error.shape != current.shape or error.size < 3:
        raise MeasureError("error and current sweeps differ in shape")
    if not (np.all(np.isfinite(error)) and np.all(np.isfinite(current))):
        raise MeasureError("non-finite offset sweep")
    order = np.argsort(error)
    error, current = error[order], current[order]
    signs = np.sign(current)
    crossings_at = np.nonzero(signs[:-1] * signs[1:] < 0)[0]
    if crossings_at.size != 1:
        raise MeasureError(f"amp_ctrl's current crosses zero {crossings_at.size} times over the offset sweep")
    k = crossings_at[0]
    return float(error[k] - current[k] * (error[k + 1] - error[k]) / (current[k + 1] - current[k]))


def secant(history):
    """Slope of the last two (hold, value) pairs, or None where it is flat or undefined."""
    if len(history) < 2 or history[-1][0] == history[-2][0] or history[-1][1] == history[-2][1]:
        return None
    return (history[-1][1] - history[-2][1]) / (history[-1][0] - history[-2][0])


def next_hold(misses, slope=None):
    """Next hold voltage of the rest search from (hold, detector error less offset) pairs.

    The error's slope against the hold depends on amp_ctrl's polarity, so the second run takes a
    fixed step and later ones the secant, or a given slope. The step stays inside the bracket that
    the runs have found and bisects it otherwise.
    """
    hold, miss = misses[-1]
    slope = secant(misses) or slope
    if slope is None:
        return hold + HOLD_FIRST_STEP_V
    guess = hold - miss / slope
    guess = min(max(guess, hold - HOLD_MAX_STEP_V), hold + HOLD_MAX_STEP_V)
    above = [h for h, m in misses if m * slope > 0]
    below = [h for h, m in misses if m * slope < 0]
    low, high = max(below, default=-math.inf), min(above, default=math.inf)
    if math.isfinite(low) and math.isfinite(high) and low < high and not low < guess < high:
        guess = (low + high) / 2
    return guess


def rest_hold(workdir, header, netlist, band, vctrl, hold, report, slope=None, tag="", first=None):
    """Hold voltage at which the detector error equals amp_ctrl's input offset, so that the held
    output is the loop's rest point whatever the integrator's speed, the hold at which the detector
    error would be zero.

    slope is the error's slope against the hold, known from an earlier search, and first a search
    run already made in this band, which then stands for the first run. The search stops once the
    remaining correction is under HOLD_TOLERANCE_V.
    """
    misses, errors = [], []
    if first is not None:
        hold = first["hold"]
    for count in range(SEARCH_RUNS):
        if count == 0 and first is not None:
            run = first
        else:
            run = search_run(workdir, header, netlist, band, vctrl, hold, f"{tag}{count}")
        error = run["error"]
        offset = offset_run(workdir, header, netlist, band, vctrl, hold, f"{tag}{count}")
        misses.append((hold, error - offset))
        errors.append((hold, error))
        slope = secant(misses) or slope
        report(f"band {band}, amp_ctrl held at {hold:.4f} V: detector error {error * 1e3:+.2f} mV, "
               f"input offset {offset * 1e3:+.2f} mV, {run['frequency'] / 1e9:.4f} GHz")
        if slope is not None and abs((error - offset) / slope) <= HOLD_TOLERANCE_V:
            hold -= (error - offset) / slope
            break
        hold = next_hold(misses, slope)
    else:
        raise MeasureError(f"amp_ctrl found no rest point in band {band} in {SEARCH_RUNS} runs")
    zero_error = errors[-1][0] - errors[-1][1] / slope
    return {"hold": hold, "slope": slope, "zero_error": zero_error, "error": error, "offset": offset,
            "runs": len(misses), "frequency": run["frequency"]}


def settle(workdir, header, netlist, band, vctrl, hold, report):
    """Run the oscillator at a held amp_ctrl output long enough for the tank and the varactor gates
    to settle, and return the record of its last cycles."""
    folder = os.path.join(workdir, "settle")
    body = transient_body(SETTLE_S, SETTLE_STEP_S, SETTLE_S - SNAPSHOT_S, [], cold_start(hold), "settle.raw")
    run_deck(folder, "settle", wrapper(header, netlist, band, vctrl, body))
    data = read_raw(os.path.join(folder, "settle.raw"))
    t, vdiff = tank(data)
    report(f"band {band} settled for {SETTLE_S * 1e9:.0f} ns at a hold of {hold:.4f} V, "
           f"{0.5 * np.ptp(vdiff):.3f} V differential peak")
    return data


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


def level_source(levels):
    """Piecewise-linear source through (time, level) changes, each ramped over RAMP_S from 0 V."""
    points = [(0.0, 0.0)]
    for start, level in levels:
        points += [(start, points[-1][1]), (start + RAMP_S, level)]
    return points


def kick_stop(period):
    return kick_schedule(period)[-1] + KICK_CYCLES * period


def step_times():
    """Level changes of the stepped bias sources: each node goes up by its step and then as far down."""
    tail_up = STEPS_WARM_S + STEPS_BASELINE_S
    tail_down = tail_up + TAIL_HOLD_S
    gate_up = tail_down + TAIL_HOLD_S
    gate_down = gate_up + GATE_HOLD_S
    return {"tail_up": tail_up, "tail_down": tail_down, "gate_up": gate_up, "gate_down": gate_down,
            "stop": gate_down + GATE_HOLD_S}


MAIN_SAVES = ["v(outp)", "v(outn)"] + [
    f"@n.{device}.nsg13_lv_nmos[{item}]" for device in PAIR for item in ("gm", "ids")]


def transient_run(folder, header, netlist, band, vctrl, sources, saves, stop, step):
    body = f"""{sources}
.control
set wr_singlescale
set wr_vecnames
save {' '.join(saves)}
tran {step:g} {stop:g} 0 {step:g}
wrdata run.txt {' '.join(saves)}
quit
.endc"""
    run_deck(folder, "run", wrapper(header, netlist, band, vctrl, body))
    return read_table(os.path.join(folder, "run.txt"), len(saves))


def kick_run(workdir, header, netlist, band, vctrl, state, hold, period):
    """Charge kicks at stepped phases in one transient at 1 ps."""
    times = kick_schedule(period)
    sources = f"Ikick outn outp {pwl(kick_source(times))}\n{restart_ic(state, hold)}"
    table = transient_run(os.path.join(workdir, "kicks"), header, netlist, band, vctrl, sources, MAIN_SAVES,
                          kick_stop(period), STEP_S)
    return table, times


def step_saves(tail_gate):
    return ["v(outp)", "v(outn)", f"v({GATES[0]})", f"v({GATES[1]})", f"v({REPLICA})", f"v({tail_gate})"]


def step_run(workdir, header, netlist, band, vctrl, state, hold, tail_gate, stepped=True):
    """Steps of both signs on the tail gate and then on the varactor gate bias, or the same run with
    every step source held at zero.

    The gate bias takes its step through INJECT_F from a stepped source. The charge moves the node
    by nearly the source's step whatever the node's own capacitance, and holds it there for
    microseconds behind a slow filter or a diode alike. A tail filter takes its steps through its tie
    to the diode's level instead.
    """
    times = step_times()
    scale = 1.0 if stepped else 0.0
    tail = level_source([(times["tail_up"], scale * TAIL_STEP_V), (times["tail_down"], -scale * TAIL_STEP_V)])
    gate = level_source([(times["gate_up"], scale * GATE_STEP_V), (times["gate_down"], -scale * GATE_STEP_V)])
    lines = [f"Cgatestep {REPLICA} ngatestep {INJECT_F:g}", f"Vgatestep ngatestep 0 {pwl(gate)}"]
    if tail_gate == TAIL_FILTERED:
        restart = restart_ic(state, hold, lambda level: pwl([(t, level + v) for t, v in tail]))
    else:
        lines += [f"Ctailstep {tail_gate} ntailstep {INJECT_F:g}", f"Vtailstep ntailstep 0 {pwl(tail)}"]
        restart = restart_ic(state, hold)
    folder = os.path.join(workdir, "steps" if stepped else "steps_reference")
    table = transient_run(folder, header, netlist, band, vctrl, "\n".join(lines + [restart]), step_saves(tail_gate),
                          times["stop"], SETTLE_STEP_S)
    return table, times


def step_runs(workdir, header, netlist, band, vctrl, state, hold, tail_gate):
    """The stepped run and its reference, one after the other."""
    table, times = step_run(workdir, header, netlist, band, vctrl, state, hold, tail_gate)
    reference, _ = step_run(workdir, header, netlist, band, vctrl, state, hold, tail_gate, stepped=False)
    return table, reference, times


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
    return np.array([span_mean(t, signal, start, stop) for start, stop in zip(edges[:-1], edges[1:])])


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


def step_slope(centres, response, level, step, before, stop, skip=0.0, least=1e-3):
    """Response per volt of level over one step, from the cycles in [step - before, stop) less those
    within skip after the step, with an offset fitted alongside."""
    mask = (centres >= step - before) & (centres < stop) & ~((centres >= step) & (centres < step + skip))
    if np.count_nonzero(mask & (centres < step)) < 5 or np.count_nonzero(mask & (centres >= step)) < 5:
        raise MeasureError(f"too few cycles around the step at {step:g} s")
    swing = np.ptp(level[mask])
    if not swing >= least:
        raise MeasureError(f"the step at {step:g} s moved its node by only {swing * 1e3:.3f} mV")
    design = np.column_stack([np.ones(np.count_nonzero(mask)), level[mask]])
    (_, slope), *_ = np.linalg.lstsq(design, response[mask], rcond=None)
    return float(slope)


def scatter_pct(first, second):
    """Difference of two sensitivities as a percentage of their mean magnitude."""
    if not (math.isfinite(first) and math.isfinite(second)):
        raise MeasureError("non-finite sensitivity")
    mean = abs(first + second) / 2
    if mean == 0:
        raise MeasureError("two sensitivities of opposite sign and equal size have no scatter")
    return 100 * abs(first - second) / mean


def cycle_figures(table):
    """Cycle centres, frequency, varactor gate sum and tail gate of a step run."""
    t = table[:, 0]
    rising = crossings(t, table[:, 1] - table[:, 2], 0.0, "rise")
    if rising.size < 20:
        raise MeasureError("too few cycles in a step run")
    centres = (rising[:-1] + rising[1:]) / 2
    return (centres, 1 / np.diff(rising), cycle_means(t, table[:, 3] + table[:, 4], rising),
            cycle_means(t, table[:, 6], rising))


def bias_sensitivities(table, reference, times):
    """Frequency per volt of one varactor gate and of the tail gate, each from the step up and the
    step down, and the scatter between the two.

    Every figure is taken as its difference from the reference run without steps, which cancels
    the restart's own settling. The tail gate's cycles right after each step are left out while the
    tank amplitude follows, and the tail step's small pull on the varactor gates is taken out with
    the gate sensitivity.
    """
    centres, freq, gates, tail_gate = cycle_figures(table)
    base = cycle_figures(reference)
    if base[0][0] > centres[0] + 1e-9 or base[0][-1] < centres[-1] - 1e-9:
        raise MeasureError("the reference run does not span the step run")
    inside = (centres >= base[0][0]) & (centres <= base[0][-1])
    centres, freq, gates, tail_gate = (values[inside] for values in (centres, freq, gates, tail_gate))
    freq, gates, tail_gate = (values - np.interp(centres, base[0], base_values)
                              for values, base_values in zip((freq, gates, tail_gate), base[1:]))

    # varactor gates, up then down
    gate_up = step_slope(centres, freq, gates, times["gate_up"], 1e-9, times["gate_down"])
    gate_down = step_slope(centres, freq, gates, times["gate_down"], 1e-9, times["stop"])
    k_gate = (gate_up + gate_down) / 2

    # tail gate, up then down
    residual = freq - k_gate * gates
    tail_up = step_slope(centres, residual, tail_gate, times["tail_up"], 1e-9, times["tail_down"], TAIL_SKIP_S)
    tail_down = step_slope(centres, residual, tail_gate, times["tail_down"], TAIL_HOLD_S - TAIL_SKIP_S,
                           times["gate_up"], TAIL_SKIP_S)
    return {"gate": k_gate, "gate_up": gate_up, "gate_down": gate_down,
            "gate_scatter_pct": scatter_pct(gate_up, gate_down),
            "tail": (tail_up + tail_down) / 2, "tail_up": tail_up, "tail_down": tail_down,
            "tail_scatter_pct": scatter_pct(tail_up, tail_down)}


def pair_cycle(table, first_kick, samples=512):
    """Pair conductance, tail current, overdrive and amplitude over the last quiet cycle before the kicks."""
    t = table[:, 0]
    vdiff = table[:, 1] - table[:, 2]
    rising = crossings(t, vdiff, 0.0, "rise")
    rising = rising[(rising >= WARM_S) & (rising < first_kick)]
    if rising.size < 2:
        raise MeasureError("no quiet cycle before the kicks")
    start, stop = rising[-2], rising[-1]
    grid = start + (stop - start) * np.arange(samples) / samples
    v, gm1, ids1, gm2, ids2 = (np.interp(grid, t, column) for column in
                               (vdiff, table[:, 3], table[:, 4], table[:, 5], table[:, 6]))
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


ANALYSES = ("port_rf", "port_lf", "gate", "gate_n", "replica", "tail_gate", "tail_node")
BIAS_ANALYSES = ANALYSES[2:]


def point_analyses(f0, offset, tail_gate, prefix=""):
    """Control lines of the .noise runs of one bias point, and the raw files that they write."""
    outputs = {
        "port_rf": ("v(nport)", f0),
        "port_lf": ("v(nport)", offset),
        "gate": (f"v({GATES[0]},{REPLICA})", offset),
        "gate_n": (f"v({GATES[1]},{REPLICA})", offset),
        "replica": (f"v({REPLICA})", offset),
        "tail_gate": (f"v({tail_gate})", offset),
        "tail_node": (f"v({TAIL_NODE})", offset),
    }
    control, raws = [], []
    for number, name in enumerate(ANALYSES):
        output, frequency = outputs[name]
        raw = f"{prefix}{name}.raw"
        control += [f"noise {output} Vforcep lin 1 {frequency:.6g} {frequency:.6g} 1",
                    f"setplot noise{number + 1}", f"write {raw}"]
        raws.append(raw)
    return control, raws


def bias_points_deck(header, netlist, band, vctrl, instants, f0, offset, tail_gate):
    """Every bias point in one deck: the forcing sources are altered to each instant's values in turn.

    instants is a list of node-value dicts over the same nodes. Returns the deck and each point's
    raw files.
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
        analyses, raws = point_analyses(f0, offset, tail_gate, f"point{k:02d}_")
        control += analyses

        # Drop the point's plots once written, because every plot kept slows the later analyses. The
        # next point's plots then take the names noise1 to noise7 again.
        control.append("destroy all")
        files.append(raws)
    body = "\n".join(lines) + "\n.control\n" + "\n".join(control) + "\nquit\n.endc"
    return wrapper(header, netlist, band, vctrl, body), files


def device_of(path):
    """The schematic device of an instance path: a resistor that the layout draws as segments in
    series counts once, with the noise of all its segments (healq/fingers.py names them)."""
    return re.sub(r"_seg\d+$", "", path)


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
            path = device_of(".".join(parts[:-1] if len(parts) >= 3 else parts))
            devices[path] = devices.get(path, 0.0) + float(data[name][0]) ** 2
        elif re.search(r"mos_flicker(#2)*$", name):
            parts = parent.split(".", 1)[1].split(".")
            path = device_of(".".join(parts[:-1]))
            flicker[path] = flicker.get(path, 0.0) + float(data[name][0]) ** 2
    if not devices:
        raise MeasureError("noise output lists no device contributions")
    return float(total[0]) ** 2, devices, flicker


def resistors(data):
    """Instance paths of the kit resistors in a noise output, whose noisy element is nr1 in the kit."""
    found = set()
    for name in data:
        match = re.fullmatch(r"onoise_n\.(.+)\.nr\d+", name)
        if match:
            found.add(device_of(match.group(1)))
    return found


def group_of(path):
    if path in PAIR:
        return "pair"
    if path.startswith("xcoil."):
        return "coil"
    return "tank_other"


def point_densities(folder, raws):
    """Densities of one bias point from its raw files, in the order of ANALYSES."""
    if len(raws) != len(ANALYSES):
        raise MeasureError(f"{len(raws)} raw files for {len(ANALYSES)} analyses")
    data = dict(zip(ANALYSES, (read_raw(os.path.join(folder, raw)) for raw in raws)))
    rf_total, rf_devices, _ = contributions(data["port_rf"])
    _, _, lf_flicker = contributions(data["port_lf"])
    point = {"rf_total": rf_total, "rf": rf_devices, "flicker": lf_flicker, "resistors": set()}
    for name in BIAS_ANALYSES:
        total, devices, _ = contributions(data[name])
        point[name] = total
        point[f"{name}_devices"] = devices
        point["resistors"] |= resistors(data[name])
    return point


def tail_gate_node(netlist):
    """The node that sets the tail current: the tail filter's output where vco_core has one, else
    the tail diode's node itself."""
    with open(netlist) as handle:
        text = handle.read()
    found = re.search(r"^\.subckt\s+vco_core\b(.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise MeasureError(f"{netlist} holds no vco_core")
    body = [line.split(";")[0] for line in found.group(1).splitlines() if not line.startswith("*")]
    nodes = {field.lower() for line in body for field in line.split()[1:]}
    return TAIL_FILTERED if TAIL_FILTERED.split(".", 1)[1] in nodes else TAIL_DIODE


def bias_point_noise(workdir, header, netlist, band, vctrl, record, start, period, f0, points, tail_gate, report):
    """Port and bias-node densities at uniform phases of one cycle of a saved record, every point in
    one ngspice run."""
    t = record["time"]
    grid = start + period * np.arange(points) / points
    if grid[-1] > t[-1] or grid[0] < t[0]:
        raise MeasureError("bias points fall outside the saved cycle")
    nodes = {node_name(v): values for v, values in record.items()
             if node_name(v) and node_name(v) not in DRIVEN_NODES and "#" not in node_name(v)}
    instants = [{node: float(np.interp(instant, t, series)) for node, series in nodes.items()} for instant in grid]
    deck, files = bias_points_deck(header, netlist, band, vctrl, instants, f0, isf.OFFSET_HZ, tail_gate)
    folder = os.path.join(workdir, "points")
    run_deck(folder, "points", deck)
    result = [point_densities(folder, raws) for raws in files]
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

def loop_suppression(loop_gain):
    """Closed-loop share of a disturbance inside the amplitude loop, 1 / |1 + L| for the open-loop
    gain L with the loop's own inversion taken into L."""
    if not isinstance(loop_gain, (int, float, complex)) or not np.isfinite(loop_gain):
        raise MeasureError(f"bad amplitude loop gain {loop_gain}")
    loop_gain = complex(loop_gain)
    if abs(1 + loop_gain) < 1e-6:
        raise MeasureError("amplitude loop gain of -1 at the offset")
    return 1 / abs(1 + loop_gain)


def mean_density(points, key):
    values = np.array([p[key] for p in points], dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values < 0):
        raise MeasureError(f"bad {key} densities")
    return float(np.mean(values))


def mean_devices(points, key):
    """Cycle mean of each device's squared density in one bias-node analysis."""
    paths = set().union(*(p[key] for p in points))
    return {path: float(np.mean([p[key].get(path, 0.0) for p in points])) for path in paths}


def tail_device_density(points, device=TAIL_DEVICE, tail_gate=None):
    """The tail device's own noise referred to the tail gate, V^2/Hz, and the device that referred it.

    Every source ahead of the tail gate reaches the tail node with the same gain, so the largest of
    them gives the gain from the gate to the tail node at each point. The device's own noise at the
    tail node over the cycle mean of that gain squared is its gate-referred density.
    """
    gate = mean_devices(points, "tail_gate_devices")
    own = mean_devices(points, "tail_node_devices")
    if own.get(device, 0.0) <= 0:
        raise MeasureError(f"no noise of {device} at the tail node")
    candidates = [(value, path) for path, value in gate.items()
                  if path != device and path not in PAIR and not path.startswith("xcoil.")
                  and own.get(path, 0.0) > 0]
    if not candidates:
        raise MeasureError("no source ahead of the tail gate reaches the tail node")
    _, reference = max(candidates)
    gains = []
    for point in points:
        ahead = point["tail_gate_devices"].get(reference, 0.0)
        if ahead <= 0:
            raise MeasureError(f"{reference} has no noise at the tail gate at one bias point")
        gains.append(point["tail_node_devices"].get(reference, 0.0) / ahead)
    return own[device] / float(np.mean(gains)), reference


def fm_power(slope, density, offset=isf.OFFSET_HZ):
    """Phase noise power at offset, relative to the carrier, of a density that tunes by slope."""
    return slope ** 2 * density / (2 * offset ** 2)


def bias_paths(slopes, suppression):
    """Each bias-node source as (analysis, Hz per volt, density scale) terms whose powers add."""
    return {"varactor_gates": [("gate", slopes["gate"], 1.0), ("gate_n", slopes["gate"], 1.0)],
            "replica": [("replica", 2 * slopes["gate"], 1.0)],
            "tail_gate": [("tail_gate", slopes["tail"], suppression ** 2)]}


def estimate(cycle, phases, sensitivity, slopes, points, temp, loop_gain):
    """Phase noise at 1 MHz of every source, from the transient's figures and the bias points.

    sensitivity is the phase step per kick charge at phases, slopes the bias sensitivities, points
    the bias-point densities at uniform phases from a rising zero crossing, and loop_gain the
    amplitude loop's open-loop gain at 1 MHz.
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
    # through the tail gate are counted in the tail sources.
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

    # Bias nodes that tune the frequency, each gate against the gate bias, and the gate bias, which
    # moves both gates. The tank is held in the bias-point decks, so the amplitude loop is open there
    # and its gain closes it. The detector conducts near each peak, so the densities are averaged
    # over the cycle.
    suppression = loop_suppression(loop_gain)
    paths = bias_paths(slopes, suppression)
    powers = {source: sum(fm_power(slope, mean_density(points, analysis) * scale)
                          for analysis, slope, scale in analyses)
              for source, analyses in paths.items()}
    for source, power in powers.items():
        sources[source] = isf.to_dbc(power)
    gate = mean_density(points, "gate")
    replica = mean_density(points, "replica")
    tail_gate = mean_density(points, "tail_gate") * suppression ** 2
    tail_own, reference = tail_device_density(points)
    tail_own *= suppression ** 2
    sources["tail_device"] = isf.fm_noise_dbc(slopes["tail"], tail_own)
    total = isf.power_sum_dbc([white, sources["upconverted"], sources["varactor_gates"], sources["replica"],
                               sources["tail_gate"], sources["tail_device"]])

    # every resistor's part of each bias-node source, the filters' always
    kinds = set().union(*(p["resistors"] for p in points))
    shares, filters = {}, {}
    for source, analyses in paths.items():
        parts = {}
        for analysis, slope, scale in analyses:
            for path, value in mean_devices(points, f"{analysis}_devices").items():
                if path in kinds:
                    parts[path] = parts.get(path, 0.0) + fm_power(slope, value * scale)
        for path, power in parts.items():
            if path in FILTER_RESISTORS:
                filters[path] = filters.get(path, 0.0) + power
            if power > 0 and (power >= SHARE_SHOWN * powers[source] or path in FILTER_RESISTORS):
                shares[f"{source}:{path}"] = isf.to_dbc(power)
    missing = [path for path in FILTER_RESISTORS if filters.get(path, 0.0) <= 0]
    if missing:
        raise MeasureError(f"no noise of the filter resistors {', '.join(missing)} in any bias-node analysis")
    tail_devices = mean_devices(points, "tail_gate_devices")
    tail_total = mean_density(points, "tail_gate")
    largest = sorted(tail_devices.items(), key=lambda item: -item[1])[:3]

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
        "resistors": shares,
        "filter_resistors": {path: isf.to_dbc(power) for path, power in filters.items()},
        "gate_density_v2_per_hz": gate,
        "replica_density_v2_per_hz": replica,
        "tail_density_v2_per_hz": tail_gate,
        "tail_device_density_v2_per_hz": tail_own,
        "tail_device_reference": reference,
        "amplitude_loop_gain": abs(complex(loop_gain)),
        "loop_suppression": suppression,
        "tail_gate_largest": [(path, density / tail_total) for path, density in largest],
        "gamma": gamma,
        "tank_resistance_ohm": resistance,
        "tank_capacitance_f": capacitance,
        "isf_rms": float(np.sqrt(np.mean(h ** 2))),
    }


def amplitude_loop(workdir, header, netlist, band, vctrl, hold, report):
    """The amplitude loop's figures at the rest point, from stage gains measured on the running
    oscillator."""
    try:
        from healq import amp_loop
    except ImportError as missing:
        raise MeasureError(f"the amplitude loop measurement is missing ({missing})")
    loop = amp_loop.measure(os.path.join(workdir, "amp_loop"), header, netlist, band, vctrl, hold, report)
    for key in ("crossover_hz", "margin_deg", "settle_s", "gain_1mhz"):
        if key not in loop:
            raise MeasureError(f"the amplitude loop measurement returned no {key}")
        value = loop[key]
        if not isinstance(value, (int, float, complex)) or not np.isfinite(value):
            raise MeasureError(f"the amplitude loop measurement returned a bad {key} ({value})")
    return loop


def rest_point(workdir, header, netlist, vdd, vctrl, report):
    """Band nearest 8 GHz at vctrl, amp_ctrl's rest hold there and a settled record of its last cycles.

    The band walk takes each band's frequency from one search run at the first hold, which places it
    well within a band step, and the rest search then runs in the chosen band alone.
    """
    hold = first_control(vdd)
    walk, frequencies = {}, {}
    band = START_BAND
    while band is not None:
        walk[band] = search_run(workdir, header, netlist, band, vctrl, hold, f"b{band}_walk")
        frequencies[band] = walk[band]["frequency"]
        report(f"band {band} at {vctrl:.4f} V and a hold of {hold:.4f} V: {frequencies[band] / 1e9:.4f} GHz, "
               f"detector error {walk[band]['error'] * 1e3:+.2f} mV")
        band = next_band(frequencies)
    band = nearest_band(frequencies)
    report(f"band {band} is nearest 8 GHz")
    rest = rest_hold(workdir, header, netlist, band, vctrl, hold, report, ASSUMED_SLOPE, f"b{band}_",
                     first=walk[band])
    report(f"amp_ctrl rests at {rest['hold']:.4f} V in band {band}, detector error {rest['error'] * 1e3:+.2f} mV, "
           f"input offset {rest['offset'] * 1e3:+.2f} mV, after {rest['runs']} runs")
    state = settle(os.path.join(workdir, f"band{band}"), header, netlist, band, vctrl, rest["hold"], report)
    return band, frequencies, rest, state


def oscillator_noise(workdir, header, netlist, vdd, report=print):
    """Phase-noise estimate of the oscillator at the corner that header sets.

    Runs at vmid in the band nearest 8 GHz with amp_ctrl held at its rest point. Returns figures in
    dBc/Hz at 1 MHz, with each source under "sources", and the carrier frequency.
    """
    cpu_start = cpu_seconds()
    os.makedirs(workdir, exist_ok=True)
    _, vmid, _ = control_window(vdd)
    temp = header_temp(header)
    tail_gate = tail_gate_node(netlist)
    report(f"the tail current is set at {tail_gate}")
    band, frequencies, rest, record = rest_point(workdir, header, netlist, vdd, vmid, report)
    hold = rest["hold"]

    # kicks and bias steps side by side
    period = 1 / frequencies[band]
    with ThreadPoolExecutor(max_workers=2) as pool:
        kicks = pool.submit(kick_run, workdir, header, netlist, band, vmid, record, hold, period)
        steps = pool.submit(step_runs, workdir, header, netlist, band, vmid, record, hold, tail_gate)
        (table, times), (step_table, step_reference, step_marks) = kicks.result(), steps.result()
    t = table[:, 0]
    vdiff = table[:, 1] - table[:, 2]
    cycle = pair_cycle(table, times[0])
    period = cycle["period"]
    report(f"carrier {1 / period / 1e9:.4f} GHz, {cycle['amplitude']:.3f} V differential peak, "
           f"tail {cycle['tail_current'] * 1e3:.2f} mA, pair conducts {math.degrees(cycle['conduction_angle']):.1f} deg "
           f"either side of each crossing")
    centres = times + KICK_EDGE_S + KICK_FLAT_S / 2
    phases, steps, _ = isf.kick_phase_steps(t, vdiff, centres, (KICK_CYCLES - KICK_SETTLE_CYCLES) * period,
                                            KICK_SETTLE_CYCLES * period, KICK_CYCLES * period, 0.3 * period)
    sensitivity = steps / kick_charge()
    report(f"{KICKS} kicks of {kick_charge() * 1e15:.1f} fC, largest phase step "
           f"{np.max(np.abs(steps)) * 1e3:.2f} mrad")
    slopes = bias_sensitivities(step_table, step_reference, step_marks)
    report(f"a varactor gate tunes {slopes['gate_up'] / 1e6:.0f} and {slopes['gate_down'] / 1e6:.0f} MHz/V "
           f"up and down, the tail gate {slopes['tail_up'] / 1e6:.0f} and {slopes['tail_down'] / 1e6:.0f} MHz/V")

    # cycle bias points from the record at the rest point, then the amplitude loop
    start, stop = last_cycle(*tank(record))
    points = bias_point_noise(workdir, header, netlist, band, vmid, record, start, stop - start,
                              1 / period, BIAS_POINTS, tail_gate, report)
    loop = amplitude_loop(workdir, header, netlist, band, vmid, hold, report)
    result = estimate(cycle, phases, sensitivity, slopes, points, temp, loop["gain_1mhz"])
    ratio = cycle["overdrive"] / cycle["amplitude"]
    report(f"closed form: Vod {cycle['overdrive'] * 1e3:.0f} mV, gamma {result['gamma']:.2f}, "
           f"Rp {result['tank_resistance_ohm']:.0f} ohm, conduction angle "
           f"{math.degrees(isf.conduction_angle(min(ratio, 0.7))):.1f} deg from Vod/V0")

    result.update({
        "band": band,
        "frequency_hz": 1 / period,
        "amplitude_v": cycle["amplitude"],
        "tail_current_a": cycle["tail_current"],
        "tail_gate_node": tail_gate,
        "k_gate_hz_per_v": slopes["gate"],
        "k_tail_hz_per_v": slopes["tail"],
        "slopes": slopes,
        "amp_loop": {key: (value if not isinstance(value, complex) else [value.real, value.imag])
                     for key, value in loop.items() if isinstance(value, (int, float, complex))},
        "isf_phase_rad": [float(x) for x in phases],
        "isf_rad_per_c": [float(x) for x in sensitivity],
        "conduction_angle_rad": cycle["conduction_angle"],
        "overdrive_v": cycle["overdrive"],
        "band_frequencies_hz": {str(b): f for b, f in frequencies.items()},
        "hold_v": hold,
        "hold_zero_error_v": rest["zero_error"],
        "detector_error_v": rest["error"],
        "temp_c": temp,
        "cpu_s": cpu_seconds() - cpu_start,
    })
    return result


# sideband check

SIDEBAND_TONE_HZ = 10e6
SIDEBAND_PERIODS = 2
SIDEBAND_WARM_S = 4e-9
SIDEBAND_TONE_V = {"tail": 3e-3, "gate": 5e-3}
SIDEBAND_LEAST_V = 1e-4


def sideband_run(workdir, header, netlist, band, vctrl, state, hold, node, tone_v, tone_hz=SIDEBAND_TONE_HZ,
                 periods=SIDEBAND_PERIODS):
    """The running oscillator with a sine on one bias node from SIDEBAND_WARM_S, through INJECT_F or
    through a tail filter's tie."""
    stop = SIDEBAND_WARM_S + periods / tone_hz
    if node == TAIL_FILTERED:
        lines = [restart_ic(state, hold, lambda level: f"dc {level:.9g} sin({level:.9g} {tone_v:g} {tone_hz:g} "
                                                       f"{SIDEBAND_WARM_S:g})")]
    else:
        lines = [f"Ctone {node} ntone {INJECT_F:g}", f"Vtone ntone 0 sin(0 {tone_v:g} {tone_hz:g} {SIDEBAND_WARM_S:g})",
                 restart_ic(state, hold)]
    saves = ["v(outp)", "v(outn)", f"v({node})"]
    return transient_run(os.path.join(workdir, "sideband"), header, netlist, band, vctrl, "\n".join(lines), saves,
                         stop, SETTLE_STEP_S)


def tone_fit(centres, values, tone_hz):
    """Complex amplitude of a tone in cycle values, fitted with an offset and a linear drift."""
    design = np.column_stack([np.ones_like(centres), centres - centres[0], np.cos(2 * math.pi * tone_hz * centres),
                              np.sin(2 * math.pi * tone_hz * centres)])
    (_, _, cosine, sine), *_ = np.linalg.lstsq(design, values, rcond=None)
    return complex(cosine, -sine)


def fm_tone(table, tone_hz, start):
    """Frequency deviation and bias-node tone, both complex amplitudes, over whole tone periods after start."""
    t = table[:, 0]
    vdiff = table[:, 1] - table[:, 2]
    rising = crossings(t, vdiff, 0.0, "rise")
    rising = rising[rising >= start]
    whole = start + math.floor((t[-1] - start) * tone_hz) / tone_hz
    rising = rising[rising <= whole]
    if rising.size < 100 or whole - start < 1 / tone_hz:
        raise MeasureError("less than one tone period of oscillation")
    centres = (rising[:-1] + rising[1:]) / 2
    deviation = tone_fit(centres, 1 / np.diff(rising), tone_hz)
    tone = tone_fit(centres, cycle_means(t, table[:, 3], rising), tone_hz)
    if abs(tone) < SIDEBAND_LEAST_V:
        raise MeasureError(f"only {abs(tone) * 1e3:.4f} mV of tone on the bias node")
    return deviation, tone


def sideband_dbc(deviation_hz, tone_hz):
    """Each FM sideband of a small frequency deviation, relative to the carrier."""
    if not (deviation_hz > 0 and tone_hz > 0):
        raise MeasureError(f"bad deviation {deviation_hz} Hz or tone {tone_hz} Hz")
    return 20 * math.log10(deviation_hz / (2 * tone_hz))


def sideband_check(workdir, header, netlist, vdd, which, report=print):
    """A sine on the tail gate or the varactor gate bias of the running oscillator at its rest point,
    its FM sideband against the estimate's sensitivity times the tone."""
    if which not in SIDEBAND_TONE_V:
        raise MeasureError(f"no sideband check on '{which}', only on {', '.join(SIDEBAND_TONE_V)}")
    cpu_start = cpu_seconds()
    os.makedirs(workdir, exist_ok=True)
    _, vmid, _ = control_window(vdd)
    tail_gate = tail_gate_node(netlist)
    node = tail_gate if which == "tail" else REPLICA
    band, frequencies, rest, record = rest_point(workdir, header, netlist, vdd, vmid, report)
    with ThreadPoolExecutor(max_workers=2) as pool:
        steps = pool.submit(step_runs, workdir, header, netlist, band, vmid, record, rest["hold"], tail_gate)
        tone = pool.submit(sideband_run, workdir, header, netlist, band, vmid, record, rest["hold"], node,
                           SIDEBAND_TONE_V[which])
        (step_table, step_reference, step_marks), table = steps.result(), tone.result()
    slopes = bias_sensitivities(step_table, step_reference, step_marks)

    # A gate bias tone moves both gates.
    slope = slopes["tail"] if which == "tail" else 2 * slopes["gate"]
    deviation, level = fm_tone(table, SIDEBAND_TONE_HZ, SIDEBAND_WARM_S + 1 / SIDEBAND_TONE_HZ / 4)
    predicted = slope * level
    ratio = (deviation / predicted).real
    report(f"{abs(level) * 1e3:.3f} mV at {SIDEBAND_TONE_HZ / 1e6:g} MHz on {node}: deviation "
           f"{abs(deviation) / 1e3:.1f} kHz measured, {abs(predicted) / 1e3:.1f} kHz from {slope / 1e6:.0f} MHz/V")
    return {
        "node": node,
        "band": band,
        "hold_v": rest["hold"],
        "tone_v": abs(level),
        "slope_hz_per_v": slope,
        "slopes": slopes,
        "deviation_hz": abs(deviation),
        "predicted_hz": abs(predicted),
        "measured_dbc": sideband_dbc(abs(deviation), SIDEBAND_TONE_HZ),
        "predicted_dbc": sideband_dbc(abs(predicted), SIDEBAND_TONE_HZ),
        "ratio": ratio,
        "phase_deg": math.degrees(np.angle(deviation / predicted)),
        "cpu_s": cpu_seconds() - cpu_start,
    }
