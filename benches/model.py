#!/usr/bin/env python3
"""Loop model bench"""

import os
import resource
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from healq import loop_meas, osc_table, vco_char  # noqa: E402
from healq import loop_model as model  # noqa: E402
from healq.corner import control_window, header_at_temp, supply_of  # noqa: E402
from healq.measure import MeasureError, crossings, read_points, read_wrdata, write_spiceinit  # noqa: E402
from healq.pump_char import overlap_s  # noqa: E402

RATIO = 32
FREF_HZ = 250e6
SPAN_HZ = (7.8e9, 8.2e9)
FINE_WINDOW = 1024
COUNT_ERRORS = (0, 1)
COLD_C = -40
HOT_C = 125
SLOPE_STEP_V = 0.025
WALK_START = (3, 4)
# Tuning runs are shorter and coarser than the vco bench's, because each starts near its rest point.
# 2.5 ps is 50 steps a cycle, enough for frequency, and the whole curve moves by about 0.05 % from 2 ps.
# The short runs measure for 2.1 ns, because the amplitude drift check needs two whole 1 ns spans.
SHORT_RUN = (4.5e-9, 2.4e-9)
LONG_RUN = (vco_char.STOP_S, vco_char.SETTLE_S)
TUNING_STEP_S = 2.5e-12
# Starting guesses only, for amp_ctrl's rest hold in the tuning runs, from the vco bench with the slow
# integrator: at typical the rest hold moved +0.30 mV/K times the change of T and +1.26 uV/K^2 times the
# change of T^2 from 25 C, the detector error rose about 0.9 V per volt of hold at -40 C and 0.65 at
# 125 C, and the rest hold fell about 1.3 and 3 mV a band and 0.22 and 0.33 V per volt of vctrl.
HOLD_PER_KELVIN_V = 0.30e-3
HOLD_PER_KELVIN2_V = 1.26e-6
ERROR_SLOPE = {COLD_C: 0.9, HOT_C: 0.65}
HOLD_PER_BAND_V = {COLD_C: -1.3e-3, HOT_C: -3.0e-3}
HOLD_PER_VCTRL = {COLD_C: -0.22, HOT_C: -0.33}
SWEEP_STEP_V = 0.01
WORKERS = 2
TIMEOUT_S = 900
BANDWIDTH_LIMITS_HZ = (3.5e6, 7e6)
# control step for the varactor bias doublet, from the unsettled start's gate drift to 12 ns after the step,
# about five time constants (the loop bench has the comparison with 24 ns)
DOUBLET_STEP_V = 0.02
DOUBLET_AT_S = 2e-9
DOUBLET_STOP_S = 14e-9

PARENTS = ("circuits/div2_cml.spice", "circuits/fb_divider.spice")
DECKS = os.path.join(ROOT, "benches")


def say(text):
    print(text.replace("=", " is "), flush=True)


def cpu_seconds():
    """CPU of this process and of every ngspice run it has waited for."""
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return children.ru_utime + children.ru_stime + time.process_time()


def run_ngspice(workdir, name, text):
    """Run one deck in workdir and return its log."""
    os.makedirs(workdir, exist_ok=True)
    write_spiceinit(workdir)
    deck = os.path.join(workdir, f"{name}.spice")
    with open(deck, "w") as handle:
        handle.write(text)
    log_path = os.path.join(workdir, f"{name}.log")
    with open(log_path, "w") as log:
        done = subprocess.run(["ngspice", "-b", deck], cwd=workdir, stdout=log,
                              stderr=subprocess.STDOUT, timeout=TIMEOUT_S)
    with open(log_path) as handle:
        output = handle.read()
    if done.returncode != 0:
        raise MeasureError(f"ngspice failed on {name} (exit {done.returncode}), see {log_path}")
    for line in output.splitlines():
        if line.lower().startswith("error"):
            raise MeasureError(f"{name}: {line.strip()}")
    return output


class Corner:
    """Header, netlist, pump code ports and window of the corner."""

    def __init__(self, header, netlist, workdir):
        self.header = header
        self.netlist = netlist
        self.workdir = workdir
        with open(header) as handle:
            self.header_text = handle.read()
        with open(netlist) as handle:
            self.netlist_text = handle.read()
        self.codes = model.pump_code_ports(model.subckt_ports(self.netlist_text, "cp"))
        self.vdd = supply_of(self.header_text)
        self.vlo, self.vmid, self.vhi = control_window(self.vdd)
        self.taps = (model.gain_tap(self.vdd, -1), model.gain_tap(self.vdd, 1))

    def header_at(self, temp):
        """Path of the header at temp, written whole before it appears, because two threads may ask."""
        path = os.path.join(self.workdir, f"header_{temp:g}.spice")
        if not os.path.exists(path):
            partial = f"{path}.{threading.get_ident()}"
            with open(partial, "w") as handle:
                handle.write(header_at_temp(self.header_text, temp))
            os.replace(partial, path)
        return path

# oscillator

def simulate_point(folder, header, netlist, band, vctrl, hold, timing):
    """One oscillator run of (stop, settle) timing from amp_ctrl's hold voltage; the figures of
    vco_char.measure_run."""
    stop, start = timing
    os.makedirs(folder, exist_ok=True)
    bias = vco_char.bias_currents(folder, header, netlist)
    deck = vco_char.bench_deck(header, netlist, band, vctrl, bias, hold, stop, TUNING_STEP_S)
    run_ngspice(folder, "vco", deck)
    data = read_wrdata(os.path.join(folder, "wave.txt"), vco_char.VECTORS)
    if data["time"][-1] < 0.99 * stop:
        raise MeasureError(f"{folder}: transient stopped at {data['time'][-1]:g} s")
    result = vco_char.measure_run(data, start)
    result["start_vc"] = hold
    return result


def settle_at(folder, header, netlist, band, vctrl, hold, slope, timing=SHORT_RUN):
    """Search amp_ctrl's hold voltage for a zero detector error, as the vco bench does, from a guess.

    A point whose amplitude still moves at the end of the short runs is searched again in runs of
    the vco bench's length.
    """
    history = []
    result = None
    for count in range(vco_char.SEARCH_RUNS):
        if history:
            first = slope is not None and len(history) == 1
            hold = vco_char.next_control(history, slope if first else vco_char.ASSUMED_SLOPE)
        result = simulate_point(os.path.join(folder, f"run{count}"), header, netlist, band, vctrl, hold, timing)
        history.append((hold, result["error"]))
        if abs(result["error"]) <= vco_char.ERROR_TOLERANCE_V and result["frequency"] is not None:
            break
    else:
        raise MeasureError(f"{folder}: amp_ctrl did not settle in {vco_char.SEARCH_RUNS} runs "
                           f"(last error {result['error'] * 1e3:.1f} mV at {hold:.4f} V)")
    if abs(result["drift"]) > vco_char.DRIFT_LIMIT:
        if timing != LONG_RUN:
            longer = settle_at(os.path.join(folder, "long"), header, netlist, band, vctrl, hold, slope, LONG_RUN)
            longer["runs"] += len(history)
            return longer
        raise MeasureError(f"{folder}: amplitude moves by {result['drift'] * 100:+.2f} % over the measurement")
    result["runs"] = len(history)
    result["slope"] = slope
    if len(history) >= 2:
        (v1, e1), (v2, e2) = history[-2], history[-1]
        if v1 != v2 and vco_char.ASSUMED_SLOPE * (e2 - e1) / (v2 - v1) > 0:
            result["slope"] = (e2 - e1) / (v2 - v1)

    # The hold at zero error, for the guesses of later points. The accepted run may sit anywhere
    # within the tolerance, and guesses from it would scatter as much.
    result["rest"] = hold - result["error"] / (result["slope"] or vco_char.ASSUMED_SLOPE)
    return result


class Tuning:
    """Oscillator points at one temperature, each search started from a plane through the earlier rest points."""

    def __init__(self, corner, folder, temp, first_hold, first_slope):
        self.corner = corner
        self.folder = folder
        self.temp = temp
        self.first_hold = first_hold
        self.header = corner.header_at(temp)
        self.points = {}
        self.slope = first_slope

    def point(self, band, vctrl):
        key = (band, round(vctrl, 6))
        if key not in self.points:
            holds = [(b, v, r["rest"]) for (b, v), r in self.points.items()]
            guess = model.predict_hold(holds, band, vctrl)
            if guess is None:
                guess = self.first_hold
            if len({b for b, _, _ in holds}) == 1:
                guess += HOLD_PER_BAND_V[self.temp] * (band - holds[0][0])
            if len({v for _, v, _ in holds}) < 2:
                guess += HOLD_PER_VCTRL[self.temp] * (vctrl - self.corner.vmid)
            tag = f"b{band}_t{self.temp:g}_v{vctrl * 1000:.0f}".replace("-", "m")
            result = settle_at(os.path.join(self.folder, tag), self.header, self.corner.netlist, band, vctrl,
                               guess, self.slope)
            self.slope = result["slope"]
            self.points[key] = result
            say(f"band {band} at {self.temp:g} C, {vctrl:.4f} V: {result['frequency'] / 1e9:.4f} GHz, "
                f"{result['tank_amplitude']:.3f} V, {result['runs']} runs")
        return self.points[key]["frequency"]


def tune_temperature(corner, folder, temp, first_hold, first_slope):
    """Walk the bands at vmid, measure the taps of the outer serving bands and fit every serving band.

    The inner serving bands take their tap frequencies from model.interpolated_tap, which lay within
    0.15 MHz of measured taps at typical, below the spread of the amp_ctrl search itself.
    """
    tuning = Tuning(corner, folder, temp, first_hold, first_slope)
    count_hz = RATIO * FREF_HZ / FINE_WINDOW

    # vmid of the bands that serve 7.8 to 8.2 GHz and of their neighbours
    mids = {band: tuning.point(band, corner.vmid) for band in WALK_START}
    band = model.next_walk_band(mids, count_hz, *SPAN_HZ, vco_char.BANDS)
    while band is not None:
        mids[band] = tuning.point(band, corner.vmid)
        band = model.next_walk_band(mids, count_hz, *SPAN_HZ, vco_char.BANDS)
    serving = model.walk_targets(mids, count_hz, *SPAN_HZ)

    # taps of the lowest and highest serving band, the others between them
    outer = sorted({min(serving), max(serving)}) if serving else []
    taps = {(band, v): tuning.point(band, v) for band in outer for v in corner.taps}
    for band in serving:
        for v in corner.taps:
            if (band, v) not in taps:
                taps[(band, v)] = model.interpolated_tap(
                    band, mids[band], {b: (mids[b], taps[(b, v)]) for b in outer})

    # lock points at both ends of each band's targets, from a quadratic through vmid and the taps
    cases = []
    for band, targets in sorted(serving.items()):
        curve = {corner.vmid: mids[band]}
        curve.update({v: taps[(band, v)] for v in corner.taps})
        points = sorted(curve.items())
        locks = []
        for target in targets:
            _, vlock = loop_meas.lock_point([p[0] for p in points], [p[1] for p in points], target,
                                            corner.vlo, corner.vhi)
            locks.append((target, vlock))

        # Take Kvco from the quadratic's slope where the lock point lies between the taps, because at
        # typical it lay within 1.6 % of slopes measured 25 mV either side of each lock point. Measure
        # it those 25 mV either side where the lock point lies beyond a tap.
        kvco = []
        for _, v in locks:
            if corner.taps[0] <= v <= corner.taps[1]:
                volts_here, freqs_here = zip(*points)
                kvco.append(model.local_gain(volts_here, freqs_here, v))
            else:
                below = tuning.point(band, v - SLOPE_STEP_V)
                above = tuning.point(band, v + SLOPE_STEP_V)
                kvco.append(vco_char.local_slope(below, above, 2 * SLOPE_STEP_V))
        holds = [model.predict_hold([(b, v, r["rest"]) for (b, v), r in tuning.points.items()], band, v)
                 for _, v in locks]
        cases.append({"band": band, "temp": temp, "curve": curve, "locks": locks, "kvco": kvco, "holds": holds})
    runs = sum(r["runs"] for r in tuning.points.values())
    say(f"tuning at {temp:g} C: {len(tuning.points)} points in {runs} runs, taps measured on bands "
        + " and ".join(str(b) for b in outer))
    return mids, cases


def rest_guess(zero_error_v, from_c, to_c):
    """Guess of amp_ctrl's rest hold at to_c from the ISF run's zero-error hold at from_c."""
    return (zero_error_v + HOLD_PER_KELVIN_V * (to_c - from_c)
            + HOLD_PER_KELVIN2_V * (to_c ** 2 - from_c ** 2))


def oscillator(corner, osc):
    """Tuning at both temperature ends, one temperature a worker.

    The first search at each temperature starts from the hold at which the ISF run's detector error
    was zero, moved to that temperature, and steps along the error slope usual there.
    """
    folder = os.path.join(corner.workdir, "tuning")
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = [pool.submit(tune_temperature, corner, folder, temp,
                            rest_guess(osc["hold_zero_error_v"], osc["temp_c"], temp), ERROR_SLOPE[temp])
                for temp in (COLD_C, HOT_C)]
        results = [job.result() for job in jobs]
    middles = {(band, temp): f for (mids, _), temp in zip(results, (COLD_C, HOT_C)) for band, f in mids.items()}
    cases = [case for _, found in results for case in found]
    return middles, cases


def doublet_at(corner, cases, temp):
    """The oscillator's answer to a vctrl step at the lock point nearest 32 fref, amp_ctrl at its rest."""
    target = RATIO * FREF_HZ
    here = [(case, index) for case in cases if case["temp"] == temp for index in range(len(case["locks"]))]
    if not here:
        raise MeasureError(f"no lock point at {temp:g} C to step")
    case, index = min(here, key=lambda pick: abs(pick[0]["locks"][pick[1]][0] - target))
    vlock = case["locks"][index][1]
    folder = os.path.join(corner.workdir, "doublet", f"t{temp:g}")
    rest, stepped = vco_char.step_edges(folder, corner.header_at(temp), corner.netlist, case["band"], vlock,
                                        case["holds"][index], DOUBLET_STEP_V, DOUBLET_AT_S, DOUBLET_STOP_S)
    times, added = loop_meas.step_frequency(rest, stepped, DOUBLET_AT_S)
    found = loop_meas.fit_doublet(times, added, DOUBLET_STEP_V)
    say(f"doublet at {temp:g} C, band {case['band']} at {vlock:.4f} V: {found['fraction']:.3f} of "
        f"{found['gain'] / 1e6:.0f} MHz/V at once, {found['tau'] * 1e9:.2f} ns to the full gain, "
        f"Kvco {case['kvco'][index] / 1e6:.0f} MHz/V from the tuning, worst point {found['miss'] * 100:.2f} % off")
    return found


# pump

def wrapper(title, header, corner, params, decks, control, lines=(), parents=()):
    """Wrapper around bench decks: the generated lines follow the first deck."""
    text = [title, f".include {header}", f".include {corner.netlist}"]
    text += [f".include {os.path.join(ROOT, name)}" for name in parents]
    text.append(".param " + " ".join(f"{name}={value}" for name, value in params.items()))
    text.append(f".include {os.path.join(DECKS, decks[0])}")
    text += list(lines)
    text += [f".include {os.path.join(DECKS, deck)}" for deck in decks[1:]]
    return "\n".join(text + [".control", control, ".endc", ".end"]) + "\n"


def pump_deck(corner, header, volts):
    """One DC sweep of the forced output a code and a switch state, read at the indices of volts."""
    step, indices = model.sweep_indices(volts, SWEEP_STEP_V * corner.vdd / 1.2)
    steps = []
    for code in range(2 ** len(corner.codes)):
        bits = [(code >> k) & 1 for k in range(len(corner.codes))]
        steps.append("\n".join(f"alter vcode{k} dc={bit * corner.vdd}" for k, bit in enumerate(bits)))
        for state, (up, dn) in (("up", (corner.vdd, 0)), ("dn", (0, corner.vdd))):
            steps.append(f"alter vup dc={up}\nalter vupb dc={corner.vdd - up}\n"
                         f"alter vdn dc={dn}\nalter vdnb dc={corner.vdd - dn}")
            sign = "" if state == "up" else "-"
            steps.append(f"dc vforce {volts[0]:.6f} {volts[-1] + step / 2:.6f} {step:.6f}\n"
                         f"let current = {sign}i(vforce)")
            for index, position in enumerate(indices):
                steps.append(f"let picked = current[{position}]\n"
                             f"echo \"point i{state}_{code}_{index} $&picked\"")
    return wrapper("pump currents for every code", header, corner, {"force_v": repr(corner.vmid)},
                   ["model_pump.spice"], "\n".join(steps))


def pump_currents(corner, temp):
    """Up and down currents of every code over vlo, the taps, vmid and vhi."""
    volts = [corner.vlo, corner.taps[0], corner.vmid, corner.taps[1], corner.vhi]
    folder = os.path.join(corner.workdir, "pump")
    points = read_points(run_ngspice(folder, f"currents_{temp:g}", pump_deck(corner, corner.header_at(temp), volts)))
    table = {}
    for code in range(2 ** len(corner.codes)):
        try:
            up = [points[f"iup_{code}_{k}"] for k in range(len(volts))]
            down = [points[f"idn_{code}_{k}"] for k in range(len(volts))]
        except KeyError as missing:
            raise MeasureError(f"pump run at {temp:g} C lacks {missing}")
        table[code] = (volts, up, down)
    return table


def noise_deck(corner, header, vctrl, code):
    codes = " ".join("vdd" if (code >> k) & 1 else "0" for k in range(len(corner.codes)))
    control = f"""noise v(out,force) vforce dec 10 10k 100meg
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata pump_noise_{code}.txt onoise_spectrum"""

    # The code inputs are tied straight to vdd or ground, so the pump line is written here.
    return wrapper(f"pump noise with up and down on, code {code}", header, corner, {"force_v": f"{vctrl:.6f}"},
                   ["model_pump_bias.spice", "model_pump_noise.spice"], control,
                   [f"Xcp vdd 0 vdd 0 out vdd {codes} ibcp vdd 0 cp"])


def pump_noise(corner, temp, vctrl, code):
    """Pump output current density in A^2/Hz with both sources on."""
    folder = os.path.join(corner.workdir, "pump", f"noise_{temp:g}")
    run_ngspice(folder, f"noise_{code}", noise_deck(corner, corner.header_at(temp), vctrl, code))
    data = model.read_spectrum(os.path.join(folder, f"pump_noise_{code}.txt"), ["onoise_spectrum"])
    freqs = data["frequency"]
    density = data["onoise_spectrum"] ** 2
    if freqs[0] > 10e3 * 1.01 or freqs[-1] < 100e6 * 0.99:
        raise MeasureError("pump noise does not span 10 kHz to 100 MHz")
    return freqs, density


# filter and vctrl node

def node_deck(corner, header, with_node):
    control = """ac dec 5 1k 100meg
let admittance = -i(vprobe)
set wr_singlescale
set wr_vecnames
wrdata node.txt real(admittance) imag(admittance)"""
    decks = ["model_filter.spice", "model_node.spice"] if with_node else ["model_filter.spice"]
    return wrapper("vctrl node admittance", header, corner, {"probe_v": f"{corner.vmid:.6f}"}, decks, control)


def node_admittance(corner, temp, with_node):
    folder = os.path.join(corner.workdir, "node", f"{'node' if with_node else 'filter'}_{temp:g}")
    run_ngspice(folder, "node", node_deck(corner, corner.header_at(temp), with_node))
    data = model.read_spectrum(os.path.join(folder, "node.txt"), ["real(admittance)", "imag(admittance)"])
    return data["frequency"], data["real(admittance)"] + 1j * data["imag(admittance)"]


def filter_values(corner, temp):
    """R, C1 and C2 of the filter, and C2 with every other block on vctrl."""
    freqs, alone = node_admittance(corner, temp, False)
    node_freqs, node = node_admittance(corner, temp, True)
    if not np.array_equal(freqs, node_freqs):
        raise MeasureError("the two vctrl runs differ in frequency")
    r, c1, c2 = model.fit_filter(freqs, alone)
    return (r, c1, c2), (r, c1, c2 + model.node_capacitance(freqs, node, alone))


# divider delay

def divider_deck(corner, header):
    control = """set wr_singlescale
set wr_vecnames
* 50 steps a 4 GHz cycle; the delay moved by 0.25 ps from 2.5 ps steps at typical
tran 1p 12n 0 5p
wrdata divider.txt v(ckp) v(ckn) v(xfb.d2pw) v(xfb.d2nw) v(xfb.c2c) v(xfb.t2) v(fb)"""
    return wrapper("feedback divider delay", header, corner, {"fclk": f"{RATIO * FREF_HZ / 2:g}"},
                   ["model_divider.spice"], control, parents=PARENTS)


def divider_delay(corner, temp):
    """Delay from a 4 GHz input crossing to the fb rising edge that it clocks, stage by stage.

    Each stage is timed from the clock edge just before each of its output edges, which holds while
    its delay is shorter than the spacing of the edges that clock it, and the stages are added.
    """
    folder = os.path.join(corner.workdir, "divider", f"t{temp:g}")
    run_ngspice(folder, "divider", divider_deck(corner, corner.header_at(temp)))
    names = ["v(ckp)", "v(ckn)", "v(xfb.d2pw)", "v(xfb.d2nw)", "v(xfb.c2c)", "v(xfb.t2)", "v(fb)"]
    data = read_wrdata(os.path.join(folder, "divider.txt"), names)
    t = data["time"]
    keep = t > 3e-9
    t = t[keep]
    level = corner.vdd / 2
    clock = crossings(t, (data["v(ckp)"] - data["v(ckn)"])[keep], 0.0, "both")
    half = crossings(t, (data["v(xfb.d2pw)"] - data["v(xfb.d2nw)"])[keep], 0.0, "both")
    cmos = crossings(t, data["v(xfb.c2c)"][keep], level, "both")
    cmos_rise = crossings(t, data["v(xfb.c2c)"][keep], level, "rise")
    tspc = crossings(t, data["v(xfb.t2)"][keep], level, "both")
    tspc_rise = crossings(t, data["v(xfb.t2)"][keep], level, "rise")
    fb = crossings(t, data["v(fb)"][keep], level, "rise")
    if fb.size < 2:
        raise MeasureError(f"divider at {temp:g} C gives {fb.size} feedback edges after 3 ns")
    if np.any(np.abs(np.diff(fb) * RATIO * FREF_HZ / 2 - RATIO / 2) > 0.1):
        raise MeasureError(f"divider at {temp:g} C does not divide by {RATIO // 2} from 4 GHz")
    stages = [model.stage_delay(clock, half), model.stage_delay(half, cmos),
              model.stage_delay(cmos_rise, tspc), model.stage_delay(tspc_rise, fb)]
    slew = model.edge_slew(t, data["v(fb)"][keep], level)
    return sum(stages), stages, slew


# detector transient: pump duty and edge rates

def detector_deck(corner, header):
    period = 1 / FREF_HZ
    control = f"""set wr_singlescale
set wr_vecnames
* two pulses after the first period; a third moved the overlap by 0.003 ps at typical
tran 1p {1e-9 + 2.5 * period:g} 0 5p
wrdata detector.txt v(ref) v(fb) v(up) v(dn)"""
    params = {"ref_period": f"{period:g}", "ref_edge": "3e-11", "vctrl_v": f"{corner.vmid:.6f}"}
    return wrapper("detector and pump, edges aligned", header, corner, params, ["model_detector.spice"], control)


def detector(corner):
    folder = os.path.join(corner.workdir, "detector")
    run_ngspice(folder, "detector", detector_deck(corner, corner.header))
    data = read_wrdata(os.path.join(folder, "detector.txt"), ["v(ref)", "v(fb)", "v(up)", "v(dn)"])
    t = data["time"]
    start = 1e-9 + 1 / FREF_HZ
    window = t >= start
    level = corner.vdd / 2
    overlap = overlap_s(t, data["v(up)"], data["v(dn)"], level, start)
    slews = {name: model.edge_slew(t[window], data[f"v({name})"][window], level) for name in ("ref", "up", "dn")}
    return overlap, slews


# budget

def oscillator_noise(corner, name):
    """The oscillator's own estimate at this corner, split by offset slope, from the vco_noise bench's
    runs that models/osc_noise.json holds.

    The upconverted flicker falls 30 dB a decade and every other source 20, all given at 1 MHz.
    """
    found = osc_table.lookup(name, corner.header_text, corner.netlist_text)
    total, flicker = found["pn_1mhz_dbc"], found["flicker_1mhz_dbc"]
    white = model.rad2_to_dbc(model.dbc_to_rad2(total) - model.dbc_to_rad2(flicker))
    return {"pn_1mhz_dbc": total, "white_1mhz_dbc": float(white), "flicker_1mhz_dbc": flicker,
            "hold_zero_error_v": found["hold_zero_error_v"], "temp_c": found["temp_c"],
            "run": found["run"], "commit": found["commit"]}


def main():
    started = time.time()
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    workdir = os.environ.get("SIGNOFF_DIR")
    if not (header and netlist and workdir):
        raise MeasureError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set")
    corner = Corner(*map(os.path.abspath, (header, netlist, workdir)))
    name = os.environ.get("SIGNOFF_CORNER", "hand run")
    say(f"model bench at {name}: vdd {corner.vdd:g} V, window {corner.vlo:.4f} to {corner.vhi:.4f} V, "
        f"taps {corner.taps[0]:.4f} and {corner.taps[1]:.4f} V, pump codes {len(corner.codes)} bits")
    temps = (COLD_C, HOT_C)

    # characterise the pump, filter, divider and detector first, because they are quick
    pumps = {temp: pump_currents(corner, temp) for temp in temps}
    say("pump currents measured at both temperature ends")
    filters, nodes = {}, {}
    for temp in temps:
        filters[temp], nodes[temp] = filter_values(corner, temp)
    for temp in temps:
        r, c1, c2 = filters[temp]
        say(f"filter at {temp:g} C: R {r / 1e3:.3f} kohm, C1 {c1 * 1e12:.2f} pF, C2 {c2 * 1e12:.3f} pF, "
            f"C2 with the vctrl node {nodes[temp][2] * 1e12:.3f} pF")
    delays, fb_slews = {}, []
    for temp in temps:
        delays[temp], stages, fb_slew = divider_delay(corner, temp)
        fb_slews.append(fb_slew)
        say(f"divider delay at {temp:g} C: {delays[temp] * 1e12:.0f} ps, stages "
            + ", ".join(f"{stage * 1e12:.0f}" for stage in stages) + f" ps, fb edge {fb_slew / 1e9:.1f} V/ns")
    overlap, detector_slews = detector(corner)
    slews = {"reference": detector_slews["ref"], "detector": min(detector_slews["up"], detector_slews["dn"]),
             "divider": min(fb_slews)}
    say(f"detector: overlap {overlap * 1e12:.0f} ps, slowest edges "
        + ", ".join(f"{k} {v / 1e9:.1f} V/ns" for k, v in slews.items()) + " (fb from the divider run)")

    say(f"pump, filter, divider and detector runs took {cpu_seconds():.0f} s of CPU")

    # oscillator noise from the vco_noise bench's table, then tuning
    osc = oscillator_noise(corner, name)
    say(f"oscillator estimate at the corner: {osc['pn_1mhz_dbc']:.1f} dBc/Hz at 1 MHz, "
        f"{osc['flicker_1mhz_dbc']:.1f} of it upconverted flicker, from models/osc_noise.json "
        f"({osc['run']}, commit {osc['commit'][:7]}), whose fingerprint matches this corner's header, "
        "oscillator circuits and estimate code")
    before = cpu_seconds()
    middles, cases = oscillator(corner, osc)
    say(f"tuning runs took {cpu_seconds() - before:.0f} s of CPU")

    # oscillator's answer to a vctrl step at each temperature end
    before = cpu_seconds()
    doublets = {temp: doublet_at(corner, cases, temp) for temp in temps}
    doublet_cpu = cpu_seconds() - before
    say(f"doublet runs took {doublet_cpu:.0f} s of CPU")

    # evaluate every case with the code that the calibration picks
    results = evaluate(corner, cases, pumps, nodes, delays, osc, overlap, slews, doublets)
    print_figures(corner, results, pumps, filters, nodes, delays, overlap, started, doublets, doublet_cpu)


def evaluate(corner, cases, pumps, nodes, delays, osc, overlap, slews, doublets):
    """Loop figures and jitter of every lock point and count, with the code that the logic picks."""
    freqs = model.jitter_grid()
    results = []
    noise_cache = {}
    for case in cases:
        temp = case["temp"]
        f_vmid = case["curve"][corner.vmid]
        for (target, vlock), kvco in zip(case["locks"], case["kvco"]):
            side = model.gain_side(f_vmid, target)
            f_tap = case["curve"][corner.taps[0] if side < 0 else corner.taps[1]]
            fref = target / RATIO
            for error in COUNT_ERRORS:
                count = model.gain_count(f_vmid, f_tap, side, RATIO, fref, count_error=error)
                code = model.pick_code(count)
                if code not in pumps[temp]:
                    raise MeasureError(f"the logic picks code {code}, which the pump's {len(corner.codes)} bits lack")
                icp = model.pump_current_at(*pumps[temp][code], vlock)
                r, c1, c2 = nodes[temp]
                found = doublets[temp]
                loop = model.Loop(icp, r, c1, c2, kvco, RATIO, fref, delays[temp],
                                  doublet=(found["fraction"], found["tau"]))
                key = (temp, code)
                if key not in noise_cache:
                    noise_cache[key] = pump_noise(corner, temp, corner.vmid, code)
                pump_f, pump_density = noise_cache[key]
                sources = model.budget_sources(loop, freqs, temp, (osc["white_1mhz_dbc"], osc["flicker_1mhz_dbc"]),
                                               pump_f, pump_density, overlap, slews)
                jitter = model.jitter_budget(sources, freqs, target)
                results.append({"temp": temp, "band": case["band"], "target": target, "vlock": vlock,
                                "kvco": kvco, "count": count, "code": code, "icp": icp,
                                "bandwidth": model.bandwidth_hz(loop), "margin": model.phase_margin_deg(loop),
                                "crossover": model.crossover_hz(loop), "jitter": jitter})
                last = results[-1]
                say(f"{temp:g} C band {case['band']} at {target / 1e9:.4f} GHz: vctrl {vlock:.4f} V, "
                    f"Kvco {kvco / 1e6:.0f} MHz/V, count {count}, code {code}, Icp {icp * 1e6:.1f} uA, "
                    f"bandwidth {last['bandwidth'] / 1e6:.2f} MHz, margin {last['margin']:.1f} deg, "
                    f"jitter {jitter['total'] * 1e12:.3f} ps")
    if not results:
        raise MeasureError("no band serves 7.8 to 8.2 GHz at either temperature end")
    return results



def print_figures(corner, results, pumps, filters, nodes, delays, overlap, started, doublets, doublet_cpu):
    bandwidths = [r["bandwidth"] for r in results]
    worst_bw = model.worst_bandwidth(bandwidths, *BANDWIDTH_LIMITS_HZ)
    worst_margin = model.worst_case(results, lambda r: r["margin"], largest=False)
    worst_jitter = model.worst_case(results, lambda r: r["jitter"]["total"], largest=True)
    kvcos = [r["kvco"] for r in results]
    codes = [r["code"] for r in results]
    cpu_s = cpu_seconds()

    say("every figure below comes from the linear model with block parameters simulated at this corner "
        "(schematic); jitter is an estimate")
    figures = {
        "bandwidth_mhz": worst_bw / 1e6,
        "bandwidth_min_mhz": min(bandwidths) / 1e6,
        "bandwidth_max_mhz": max(bandwidths) / 1e6,
        "phase_margin_deg": worst_margin["margin"],
        "crossover_min_mhz": min(r["crossover"] for r in results) / 1e6,
        "jitter_ps": worst_jitter["jitter"]["total"] * 1e12,
    }
    for source, value in worst_jitter["jitter"].items():
        if source != "total":
            figures[f"jitter_{source}_ps"] = value * 1e12
    figures.update({
        "kvco_min_mhz_per_v": min(kvcos) / 1e6,
        "kvco_max_mhz_per_v": max(kvcos) / 1e6,
        "code_min": min(codes),
        "code_max": max(codes),
        "cases": len(results),
        "divider_delay_ps": max(delays.values()) * 1e12,
        "pump_overlap_ps": overlap * 1e12,
    })
    for temp in (COLD_C, HOT_C):
        tag = "cold" if temp < 25 else "hot"
        r, c1, c2 = filters[temp]
        figures[f"filter_r_{tag}_kohm"] = r / 1e3
        figures[f"filter_c1_{tag}_pf"] = c1 * 1e12
        figures[f"filter_c2_{tag}_pf"] = c2 * 1e12
        figures[f"vctrl_c_{tag}_pf"] = nodes[temp][2] * 1e12
        figures[f"doublet_fraction_{tag}"] = doublets[temp]["fraction"]
        figures[f"doublet_tau_{tag}_ns"] = doublets[temp]["tau"] * 1e9
        figures[f"doublet_gain_{tag}_mhz_per_v"] = doublets[temp]["gain"] / 1e6
    for code in sorted(pumps[COLD_C]):
        figures[f"icp_code{code}_cold_ua"] = model.pump_current_at(*pumps[COLD_C][code], corner.vmid) * 1e6
        figures[f"icp_code{code}_hot_ua"] = model.pump_current_at(*pumps[HOT_C][code], corner.vmid) * 1e6
    figures["cpu_doublet_s"] = doublet_cpu
    figures["cpu_s"] = cpu_s
    say(f"worst bandwidth at {worst_bw / 1e6:.2f} MHz, worst margin {worst_margin['temp']:g} C band "
        f"{worst_margin['band']} at {worst_margin['target'] / 1e9:.4f} GHz, worst jitter {worst_jitter['temp']:g} C "
        f"band {worst_jitter['band']} at {worst_jitter['target'] / 1e9:.4f} GHz; "
        f"{time.time() - started:.0f} s wall, {cpu_s:.0f} s CPU")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, model.ModelError, subprocess.TimeoutExpired, OSError) as problem:
        print(f"model bench failed: {problem}".replace("=", " is "), file=sys.stderr, flush=True)
        sys.exit(1)
