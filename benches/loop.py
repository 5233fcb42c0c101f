#!/usr/bin/env python3
"""Closed-loop bench"""

import json
import os
import resource
import signal
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from healq import loop_meas, loop_model, vco_char  # noqa: E402
from healq.measure import MeasureError, crossings, mean_power_w, read_points, read_wrdata, write_spiceinit  # noqa: E402

RATIO = 32
FREF = 250e6
PERIOD = 1 / FREF
TARGET = RATIO * FREF
EDGE = 30e-12
SLOPE_STEP = 0.025
# The tuning points take the oscillator bench's 2.5 ps step. The loop reads only slopes and the lock
# point from them, and the pump-off search sets the whole loop's preset.
TUNING_TIMING = vco_char.TRACK_TIMING
TIMEOUT = 3600

# control step for the varactor bias doublet, from the unsettled start's gate drift to 12 ns after the step.
# 12 ns is about five time constants, and the fits moved by under 0.1 % in gain and 4 % in time
# constant from 24 ns (loop and model benches' doublet runs at every corner on commit e44fc45).
DOUBLET_STEP = 0.02
DOUBLET_AT = 2e-9
DOUBLET_STOP = 14e-9

SETTLE_DECK = os.path.join(ROOT, "benches", "loop_settle.spice")
WHOLE_DECK = os.path.join(ROOT, "benches", "loop_whole.spice")
PUMP_DECK = os.path.join(ROOT, "benches", "loop_pump.spice")
LANE_DECK = os.path.join(ROOT, "benches", "loop_lane.spice")
REF_DECK = os.path.join(ROOT, "benches", "loop_ref.spice")
REF_STEP_DECK = os.path.join(ROOT, "benches", "loop_ref_step.spice")
HOLD_DECK = os.path.join(ROOT, "benches", "loop_hold.spice")
HOLD_RELEASE_DECK = os.path.join(ROOT, "benches", "loop_hold_release.spice")
SETTLE_PROBE_DECK = os.path.join(ROOT, "benches", "loop_settle_probe.spice")
WHOLE_PROBE_DECK = os.path.join(ROOT, "benches", "loop_whole_probe.spice")
PARENTS = ["circuits/div2_quad.spice", "circuits/div2_cml.spice", "circuits/fb_divider.spice",
           "circuits/healq_top.spice", "benches/lane_load.spice"]

# settling run
SETTLE_REF_AT = 1e-9
SETTLE_SPAN = 0.5e-6
SETTLE_STOP = SETTLE_REF_AT + SETTLE_SPAN + 2.5e-9
# A 100 ps step with the settling deck's trtol=1 follows the loop at a fraction of the CPU time of 10 ps
# with the default trtol, but the divider's 15 ps output edge falls between points, so its edges come
# from its phase.
SETTLE_STEP = 100e-12
FB_AGREEMENT = 20e-12
INITIAL_LAG = 300e-12
CLEAR_AT = 0.4e-6
LAST_CYCLES = 10

# whole loop
# The first feedback edge after reset comes near 7 ns at slow. The stepped runs need only that one,
# because later edges follow it by a reference period once the search is within FREE_RUN_PPM.
PRE_STOP = 10e-9
FREE_RUNS = 3
FREE_RUN_PPM = 60
# Starting guesses only: with the pump off the whole loop ran this far above 32 fref at the tuning runs'
# lock point (loop bench on the third cut), from the dividers' and lanes' load on the oscillator.
WHOLE_LOOP_OFFSET_PPM = {"typ": 518, "slow": 949, "fast": 272}
PRE_REF_AT = 1e-9
FREQUENCY_FROM = 4e-9
WHOLE_STEP = 2.5e-12
REST_CYCLES = 3
STEP_LAG = 100e-12
STEP_CYCLES = 10
QUIET_HALF_WIDTH = 0.25e-9
# The pump-on runs hold vctrl at the preset through 10 ohm until a nanosecond before the first
# reference edge, as the pump-off runs do throughout. Left free, vctrl took an 8 mV kick at start
# at slow, and the feedback divider then came out of reset one 2 GHz cycle (494 ps) later than in
# the pump-off run whose edges place the reference.
HOLD_RELEASE_BEFORE = 1e-9
FIRST_LAG_LIMIT = 30e-12
LONGEST_LATENCY = PERIOD / 2
SMALLEST_DECLINE = 0.5e-12
SMALLEST_VCTRL_CHANGE = 0.5e-3

# lane receiver input, about where the lane buffers' outputs rest (1.004 V at typical in the whole loop)
LANE_FREQUENCY = 4e9
LANE_BELOW_VDD = 0.2

# filter admittance
HOLD_HENRY = 1.0
AC_SWEEP = "dec 10 100k 30meg"


def say(text):
    print(text.replace("=", " is "), flush=True)


def reap(process, kill):
    """Exit code and CPU seconds of a child, killed by kill() after TIMEOUT.

    wait4 gives the child's own CPU time, and its reaped children's, while other runs go on.
    """
    timer = threading.Timer(TIMEOUT, kill)
    timer.start()
    try:
        _, status, usage = os.wait4(process.pid, 0)
    finally:
        timer.cancel()
    return os.waitstatus_to_exitcode(status), usage.ru_utime + usage.ru_stime


def run_ngspice(workdir, deck_name, text):
    """Run one deck; returns the CPU seconds of that ngspice process alone."""
    os.makedirs(workdir, exist_ok=True)
    write_spiceinit(workdir)
    with open(os.path.join(workdir, deck_name), "w") as handle:
        handle.write(text)
    log_name = deck_name.rsplit(".", 1)[0] + ".log"
    with open(os.path.join(workdir, log_name), "w") as log:
        process = subprocess.Popen(["ngspice", "-b", deck_name], cwd=workdir, stdout=log,
                                   stderr=subprocess.STDOUT)
        code, seconds = reap(process, process.kill)
    if code != 0:
        raise MeasureError(f"ngspice failed on {deck_name} (exit {code}), see {log_name}")
    with open(os.path.join(workdir, log_name)) as handle:
        for line in handle:
            if line.lower().startswith("error"):
                raise MeasureError(f"{deck_name}: {line.strip()}")
    return seconds


def circuit(title, header, netlist, params, bodies, sources="", initial="", parents=()):
    """Wrapper text up to the control block: the bench decks in bodies follow the generated sources."""
    includes = "\n".join(f".include {os.path.join(ROOT, name)}" for name in parents)
    values = " ".join(f"{name}={value}" for name, value in params.items())
    decks = "\n".join(f".include {body}" for body in bodies)
    return f"""{title}
.include {header}
.include {netlist}
{includes}
.param {values}
{sources}
{decks}
{initial}
"""


def wrapper(title, header, netlist, params, bodies, sources="", initial="", control="", parents=()):
    return circuit(title, header, netlist, params, bodies, sources, initial, parents) + f""".control
set wr_singlescale
set wr_vecnames
{control}
quit
.endc
.end
"""


def reference_params(start):
    """Parameters of loop_ref.spice for a first reference edge centred on start."""
    return {"ref_start": f"{start - EDGE / 2:.6e}"}


def edge_wave(name, node, middles, vdd):
    """PWL source rising at each given time, high for half a period."""
    points = [(0.0, 0.0)]
    for middle in middles:
        points += [(middle - EDGE / 2, 0.0), (middle + EDGE / 2, vdd),
                   (middle + PERIOD / 2 - EDGE / 2, vdd), (middle + PERIOD / 2 + EDGE / 2, 0.0)]
    points = [f"{time:.6e} {value:g}" if time else "0 0" for time, value in points]
    lines = [" ".join(points[k:k + 4]) for k in range(0, len(points), 4)]
    return f"{name} {node} 0 PWL(" + "\n+ ".join(lines) + ")"


def reference_branches(rest_middles, step_middles, vdd):
    """The two edge waves of loop_ref_step.spice, whose refin follows rest_middles until refsel is
    altered to 1, then step_middles."""
    return "\n".join([edge_wave("Vrefrest", "refrest", rest_middles, vdd),
                      edge_wave("Vrefstep", "refstep", step_middles, vdd)])


def preset_hold(vctrl, release=None):
    """Deck and parameters of 10 ohm from the preset onto vctrl, opened at release or held throughout."""
    if release is None:
        return HOLD_DECK, {"preset_v": f"{vctrl:.6f}"}
    return HOLD_RELEASE_DECK, {"preset_v": f"{vctrl:.6f}", "hold_until": f"{release:.6e}",
                               "hold_ramp": f"{EDGE:g}"}


def split_time(rest_middles, step_middles):
    """Time between the last shared reference edge and the first stepped one, with both waves low."""
    shared = next((k for k, (a, b) in enumerate(zip(rest_middles, step_middles)) if a != b), None)
    if shared is None or shared == 0:
        raise MeasureError("the stepped and unstepped references share no edge or never part")
    fall_end = rest_middles[shared - 1] + PERIOD / 2 + EDGE / 2
    rise_start = min(rest_middles[shared], step_middles[shared]) - EDGE / 2
    if rise_start - fall_end < 4 * EDGE:
        raise MeasureError("no quiet span between the shared and the stepped reference edges")
    return (fall_end + rise_start) / 2


# Solve the operating point at a raised gmin before the AC run solves its own at the usual gmin, because
# the whole loop's failed at fast from a free start once the pump's matching amplifier had its input filter.
def admittance_control(node):
    return f"""option gmin=1e-9
op
option gmin=1e-12
ac {AC_SWEEP}
let zr = real(v({node}))
let zi = imag(v({node}))
wrdata admittance.txt zr zi"""


def admittance_params(vctrl):
    return {"probe_v": f"{vctrl:.6f}", "probe_henry": f"{HOLD_HENRY:g}"}


def settle_admittance_deck(header, netlist, tuning):
    params = {**settle_params(tuning), **reference_params(SETTLE_REF_AT), **admittance_params(tuning["vlock"])}
    return wrapper("settling run admittance", header, netlist, params, [REF_DECK, SETTLE_PROBE_DECK, SETTLE_DECK],
                   control=admittance_control("vctrl"))


def whole_admittance_deck(header, netlist, tuning):
    params = {**whole_params(tuning, True), **admittance_params(tuning["vlock"])}
    return wrapper("whole loop admittance", header, netlist, params, [WHOLE_PROBE_DECK, WHOLE_DECK],
                   control=admittance_control("vctrl"), parents=PARENTS)


# tuning at the corner

def nearest_run(runs, vlock):
    """(vctrl, result) of the run nearest vlock, from (vctrl, result) pairs."""
    runs = list(runs)
    if not runs or not all(np.isfinite(vctrl) for vctrl, _ in runs):
        raise MeasureError("no tuning run with a finite control voltage")
    return min(runs, key=lambda run: (abs(run[0] - vlock), run[0]))


def characterise(workdir, header, netlist, vdd):
    vlo, vmid, vhi = vco_char.control_window(vdd)
    folder = os.path.join(workdir, "tuning")

    # band nearest 32 fref at vmid, walking out from the two middle bands
    middles, seeds, runs_at_vmid = {}, {}, {}
    bands = [vco_char.BANDS // 2 - 1, vco_char.BANDS // 2]
    for _ in range(vco_char.BANDS):
        start = next(iter(seeds.values())) if seeds else None
        results = vco_char.run_points(folder, header, netlist, [(b, vmid, None) for b in bands], report=say,
                                      start=start, timing=TUNING_TIMING)
        for b, result in zip(bands, results):
            middles[b] = result["frequency"]
            runs_at_vmid[b] = result
            seeds[b] = (result["start_vc"], result["slope"])
        bands = loop_meas.bands_to_confirm(middles, TARGET, vco_char.BANDS)
        if not bands:
            break
    else:
        raise MeasureError("the band search did not settle")
    band = min(middles, key=lambda b: abs(middles[b] - TARGET))
    say(f"band {band} is nearest {TARGET / 1e9:.3f} GHz at vmid ({middles[band] / 1e9:.4f} GHz), "
        f"bands {sorted(middles)} run")

    # tuning curve of that band and its lock point, amp_ctrl starting from its state at vmid
    edges = vco_char.run_points(folder, header, netlist, [(band, vlo, None), (band, vhi, None)], report=say,
                                start=seeds[band], timing=TUNING_TIMING)
    volts = [vlo, vmid, vhi]
    freqs = [edges[0]["frequency"], middles[band], edges[1]["frequency"]]
    if not freqs[0] < TARGET < freqs[2]:
        raise MeasureError(f"band {band} spans {freqs[0] / 1e9:.4f} to {freqs[2] / 1e9:.4f} GHz, "
                           f"which misses {TARGET / 1e9:.3f} GHz")
    _, vfit = loop_meas.lock_point(volts, freqs, TARGET, vlo, vhi)

    # local slope, and the lock point between the two close points
    close = vco_char.run_points(folder, header, netlist,
                                [(band, vfit - SLOPE_STEP, None), (band, vfit + SLOPE_STEP, None)], report=say,
                                start=seeds[band], timing=TUNING_TIMING)
    below, above = close[0]["frequency"], close[1]["frequency"]
    kvco = vco_char.local_slope(below, above, 2 * SLOPE_STEP)
    vlock = loop_meas.local_lock_point(vfit - SLOPE_STEP, below, vfit + SLOPE_STEP, above, TARGET)
    volts += [vfit - SLOPE_STEP, vfit + SLOPE_STEP]
    freqs += [below, above]
    fit, vfit = loop_meas.lock_point(volts, freqs, TARGET, vlo, vhi)
    residual = float(np.max(np.abs(np.polyval(fit, volts) - freqs)))

    # amp_ctrl's rest and the gate state at the lock point, for the control step
    rests = [vco_char.rest_control(point["start_vc"], point["error"], point["slope"] or vco_char.ASSUMED_SLOPE)
             for point in close]
    _, gate_run = nearest_run(zip([vfit - SLOPE_STEP, vfit + SLOPE_STEP], close), vlock)

    # oscillator's current into vctrl in the run nearest the lock point
    load_at, load_run = nearest_run(zip(volts, [edges[0], runs_at_vmid[band], edges[1]] + close), vlock)
    return {"band": band, "vlock": vlock, "vfit": vfit, "kvco": kvco, "fit": fit, "residual": residual,
            "amp_vc": close[0].get("start_vc"), "amp_rest": float(np.mean(rests)), "gates": gate_run.get("gates"),
            "vctrl_load": load_run["vctrl_current"], "vctrl_load_at": load_at,
            "vctrl_conduction": load_run["vctrl_conduction"]}


def doublet(workdir, header, netlist, tuning):
    """Fraction, time constant and gain of the oscillator's answer to a vctrl step at the lock point."""
    rest, stepped = vco_char.step_edges(os.path.join(workdir, "doublet"), header, netlist, tuning["band"],
                                        tuning["vlock"], tuning["amp_rest"], DOUBLET_STEP, DOUBLET_AT, DOUBLET_STOP,
                                        tuning["gates"])
    times, added = loop_meas.step_frequency(rest, stepped, DOUBLET_AT)
    found = loop_meas.fit_doublet(times, added, DOUBLET_STEP)
    say(f"doublet: a {DOUBLET_STEP * 1e3:.0f} mV step at {tuning['vlock']:.4f} V adds {added[0] / 1e6:.2f} MHz at "
        f"once and {added[-1] / 1e6:.2f} MHz {times[-1] * 1e9:.1f} ns later; fit {found['fraction']:.3f} of "
        f"{found['gain'] / 1e6:.0f} MHz/V at once, {found['tau'] * 1e9:.2f} ns to the full gain, "
        f"worst point {found['miss'] * 100:.2f} % off")
    return found


# pump current and filter values

def pump_current(workdir, header, netlist, vdd, vforce):
    steps = []
    for name, up, down in (("up", 1, 0), ("down", 0, 1)):
        steps.append(f"alter vup dc={up * vdd:g}\nalter vupb dc={(1 - up) * vdd:g}\n"
                     f"alter vdn dc={down * vdd:g}\nalter vdnb dc={(1 - down) * vdd:g}\nop\n"
                     f"let current = {'' if up else '-'}i(vout)\necho \"point {name} $&current\"")
    text = wrapper("pump current", header, netlist, {"vforce": f"{vforce:.6f}"}, [PUMP_DECK],
                   control="\n".join(steps))
    folder = os.path.join(workdir, "pump")
    seconds = run_ngspice(folder, "pump.spice", text)
    with open(os.path.join(folder, "pump.log")) as handle:
        points = read_points(handle.read())
    if set(points) != {"up", "down"}:
        raise MeasureError(f"the pump run printed {sorted(points)}, not up and down")
    if not (points["up"] > 0 and points["down"] > 0):
        raise MeasureError(f"pump currents {points['up']:g} and {points['down']:g} A are not both positive")
    return points, seconds


def lane_capacitance(workdir, header, netlist, vdd, parents=("benches/lane_load.spice",)):
    """Capacitance a side that lane_load shows to a differential drive at 4 GHz."""
    control = (f"ac lin 1 {LANE_FREQUENCY:g} {LANE_FREQUENCY:g}\n"
               f"let cin = -imag(i(vp)) / (2 * pi * {LANE_FREQUENCY:g} * 0.5)\n"
               "echo \"point cin $&cin\"")
    text = wrapper("lane receiver input", header, netlist, {"vcm": f"{vdd - LANE_BELOW_VDD:.4f}"}, [LANE_DECK],
                   control=control, parents=parents)
    folder = os.path.join(workdir, "lane")
    seconds = run_ngspice(folder, "lane.spice", text)
    with open(os.path.join(folder, "lane.log")) as handle:
        points = read_points(handle.read())
    if "cin" not in points:
        raise MeasureError("the lane input run printed no capacitance")
    if not 10e-15 < points["cin"] < 500e-15:
        raise MeasureError(f"lane input capacitance {points['cin'] * 1e15:.1f} fF is implausible")
    return points["cin"], seconds


def filter_values(folder, text):
    seconds = run_ngspice(folder, "admittance.spice", text)
    freqs, admittance = loop_meas.read_admittance(os.path.join(folder, "admittance.txt"), HOLD_HENRY)
    return loop_meas.fit_filter(freqs, admittance), seconds


# settling run: behavioural oscillator and dividers, transistor detector, pump and filter

def settle_phase0():
    return round((-(SETTLE_REF_AT + INITIAL_LAG) * FREF) % 1.0, 9)


def settle_params(tuning):
    a2, a1, a0 = loop_meas.behavioural_tuning(tuning["fit"][0], tuning["vlock"], tuning["loop_gain"], TARGET)
    fraction, tau = tuning["doublet"]
    return {"a0": f"{a0:.9e}", "a1": f"{a1:.9e}", "a2": f"{a2:.9e}", "phase0": f"{settle_phase0():.9f}",
            "clear_at": f"{CLEAR_AT:g}", "ratio": RATIO, "fref": f"{FREF:g}",
            "doublet_fraction": f"{fraction:.6f}", "doublet_tau": f"{tau:.6e}",
            "vctrl_load": f"{tuning['vctrl_load']:.6e}"}


def settling_deck(header, netlist, tuning, stop):
    # Hold the detector's reset during the operating point, so that both flip-flops start cleared.
    initial = f".ic v(vctrl)={tuning['vlock']:.6f} v(ph)=0 v(xpfd.rstb)=0"
    control = (f"tran 1p {stop:g} 0 {SETTLE_STEP:g}\n"
               "wrdata settle.txt v(ref) v(fb) v(ph) v(vctrl) v(hi) v(lo) v(wide)")
    params = {**settle_params(tuning), **reference_params(SETTLE_REF_AT)}
    return wrapper("loop settling run", header, netlist, params, [REF_DECK, SETTLE_DECK], initial=initial,
                   control=control)


def settle(workdir, header, netlist, vdd, tuning, loop, stop=SETTLE_STOP):
    # Keep the settling run in the run folder itself, where the plot script reads it.
    folder = workdir
    seconds = run_ngspice(folder, "settle.spice", settling_deck(header, netlist, tuning, stop))
    data = read_wrdata(os.path.join(folder, "settle.txt"),
                       ["v(ref)", "v(fb)", "v(ph)", "v(vctrl)", "v(hi)", "v(lo)", "v(wide)"])
    t = data["time"]
    if t[-1] < 0.999 * stop:
        raise MeasureError(f"settling run stopped at {t[-1]:g} s")
    ref = crossings(t, data["v(ref)"], vdd / 2)
    ref = ref[ref < t[-1] - PERIOD / 2]

    # feedback edges from the divider phase, checked against its output
    fb = loop_meas.phase_edges(t, data["v(ph)"], FREF, settle_phase0())
    fb = fb[fb < t[-1] - PERIOD / 2]
    offset = loop_meas.largest_offset(fb, crossings(t, data["v(fb)"], vdd / 2))
    if abs(offset) > FB_AGREEMENT:
        raise MeasureError(f"the divider output crosses {offset * 1e12:+.1f} ps from its phase edge")
    result = {"seconds": seconds, "lock_error": loop_meas.lock_error_s(ref, fb, PERIOD, LAST_CYCLES)}

    # flags over the last ten cycles
    waves = {name: data[f"v({name})"] for name in ("hi", "lo", "wide")}
    high = loop_meas.flags_high(t, waves, vdd / 2, t[-1] - LAST_CYCLES * PERIOD)
    result["flags"] = len(high)

    # phase-step response against the model
    ref, fb = loop_meas.detector_pairs(ref, fb, PERIOD)
    lags = fb - ref
    times = ref - ref[0]
    inside = times <= SETTLE_SPAN * (1 + 1e-6)
    if times[inside][-1] < SETTLE_SPAN - PERIOD:
        raise MeasureError("the settling run does not cover the comparison span")
    # The load holds the lag at a static offset, which the model approaches from the initial error.
    static = -tuning["vctrl_load"] * PERIOD / loop["icp"]
    model = static + loop_model.phase_error_response(loop["icp"], loop["r"], loop["c1"], loop["c2_settle"],
                                                     tuning["loop_gain"], RATIO, FREF, times[inside], lags[0] - static,
                                                     doublet=tuning["doublet"])
    result["model_error"] = loop_meas.model_error_pct(lags[inside], model, lags[0])
    worst = int(np.argmax(np.abs(lags[inside] - model)))
    say(f"settling run: initial error {lags[0] * 1e12:.1f} ps, last ten cycles {result['lock_error'] * 1e12:.2f} ps, "
        f"flags high {high or 'none'}, vctrl {data['v(vctrl)'][-1]:.4f} V, {seconds:.0f} s of CPU; "
        f"divider output within {abs(offset) * 1e12:.1f} ps of its phase edges")
    say(f"settling run against the model: worst at {times[worst] * 1e9:.0f} ns, "
        f"{lags[worst] * 1e12:.1f} ps against {model[worst] * 1e12:.1f} ps")
    result["times"], result["lags"], result["model"] = times[inside], lags[inside], model
    return result


# whole loop on transistors

def whole_params(tuning, pump_on):
    bits = [(tuning["band"] >> k) & 1 for k in range(3)]
    return {"bit0": bits[0], "bit1": bits[1], "bit2": bits[2], "pump_on": 1 if pump_on else 0,
            "lane_cin": f"{tuning['lane_cin']:.4e}"}


def whole_initial(tuning, vctrl):
    # Start amp_ctrl where the oscillator bench found it holding still, since it would take a microsecond to settle.
    if tuning.get("amp_vc") is None:
        raise MeasureError("the tuning runs did not report amp_ctrl's settled output")
    kick = vco_char.KICK_V / 2
    return (f".ic v(vctrl)={vctrl:.6f} v(xtop.outp)={{vdd+{kick:g}}} v(xtop.outn)={{vdd-{kick:g}}}"
            f" v(xtop.xamp.vc)={tuning['amp_vc']:.6f} v(xtop.xpfd.rstb)=0")


def whole_deck(header, netlist, tuning, vctrl, params, bodies, stop, pump_on, names):
    control = (f"save {' '.join(names)}\n"
               f"tran 1p {stop:g} 0 {WHOLE_STEP:g}\n"
               f"wrdata whole.txt {' '.join(names)}")
    return wrapper("whole loop on transistors", header, netlist, {**whole_params(tuning, pump_on), **params},
                   bodies + [WHOLE_DECK], initial=whole_initial(tuning, vctrl), control=control, parents=PARENTS)


def free_run(workdir, header, netlist, vdd, tuning, vctrl, tag):
    """Pump off: feedback edges, receiver delay and the oscillator at the preset vctrl."""
    names = ["v(xtop.ref)", "v(xtop.fb)", "v(vctrl)", "v(xtop.outp)", "v(xtop.outn)"]
    folder = os.path.join(workdir, tag)

    # Hold vctrl at the preset through 10 ohm: with the pump off, every detector pulse shares charge
    # from the pump's idle nodes onto vctrl, which moved it by 57 mV in 10 ns.
    hold, held = preset_hold(vctrl)
    text = whole_deck(header, netlist, tuning, vctrl, {**reference_params(PRE_REF_AT), **held}, [REF_DECK, hold],
                      PRE_STOP, False, names)
    seconds = run_ngspice(folder, "whole.spice", text)
    data = read_wrdata(os.path.join(folder, "whole.txt"), names)
    t = data["time"]
    if t[-1] < 0.999 * PRE_STOP:
        raise MeasureError(f"{tag}: run stopped at {t[-1]:g} s")
    fb = crossings(t, data["v(xtop.fb)"], vdd / 2)
    ref = crossings(t, data["v(xtop.ref)"], vdd / 2)
    if fb.size < 1 or ref.size < 1:
        raise MeasureError(f"{tag}: no feedback or reference edge")
    delay = loop_meas.receiver_delay(ref, PRE_REF_AT, PERIOD)

    # oscillator once its amplitude has settled, taken back to the preset vctrl
    vco = crossings(t, data["v(xtop.outp)"] - data["v(xtop.outn)"], 0.0)
    measured = loop_meas.frequency_between(vco, FREQUENCY_FROM, t[-1])
    mean = loop_meas.window_mean(t, data["v(vctrl)"], FREQUENCY_FROM, t[-1])
    at_preset = loop_meas.frequency_at(measured, mean, vctrl, tuning["kvco"])
    say(f"{tag}: pump off at {vctrl:.4f} V, {measured / 1e9:.5f} GHz at a mean vctrl of {mean:.4f} V, "
        f"{at_preset / 1e9:.5f} GHz at the preset ({loop_meas.offset_ppm(at_preset, TARGET):+.0f} ppm), "
        f"{t[-1] * 1e9:.0f} ns in {seconds:.0f} s of CPU")
    return {"fb": fb, "delay": delay, "frequency": at_preset, "seconds": seconds}


WHOLE_NAMES = ["v(xtop.ref)", "v(xtop.fb)", "v(vctrl)", "v(xtop.xlf.nz)", "v(xtop.outp)", "v(xtop.outn)", "i(vdd)"]


def run_forked(deck_folder, deck_text, tran, split, branches, names):
    """Run the forked whole-loop transient; returns the CPU seconds of its processes and each part's."""
    write_spiceinit(deck_folder)
    with open(os.path.join(deck_folder, "whole.cir"), "w") as handle:
        handle.write(deck_text)
    command = [sys.executable, "-m", "healq.spice_fork", "whole.cir", "--tran", tran, "--split", f"{split:.6e}",
               "--save", " ".join(names)]
    for folder, commands in branches:
        command += ["--branch", folder] + commands
    environment = dict(os.environ, PYTHONPATH=ROOT)
    with open(os.path.join(deck_folder, "fork.log"), "w") as log:
        process = subprocess.Popen(command, cwd=deck_folder, stdout=log, stderr=subprocess.STDOUT,
                                   env=environment, start_new_session=True)

        # Kill the whole session on a time-out, because the runner forks its branches.
        code, seconds = reap(process, lambda: os.killpg(process.pid, signal.SIGKILL))
    if code != 0:
        raise MeasureError(f"the forked whole-loop run failed (exit {code}), "
                           f"see {os.path.join(deck_folder, 'fork.log')}")
    parts = {}
    for folder, _ in branches:
        with open(os.path.join(folder, "cpu.json")) as handle:
            parts[os.path.basename(folder)] = json.load(handle)
    return seconds, parts


def step_runs(workdir, header, netlist, vdd, tuning, vctrl, free):
    """Pump on from the start, reference on the feedback edges, then stepped ahead of them in one of two branches.

    Both branches share one transient up to the quiet half-cycle before the step and are forked there, so the shared
    start is simulated once.
    """
    fb = free["fb"]
    if fb[0] < PRE_REF_AT:
        raise MeasureError(f"the first feedback edge comes at {fb[0] * 1e9:.2f} ns, before the reference starts")

    # reference edges at the detector: on the free-running feedback edges, then stepped in one branch
    rest = [fb[k] if k < fb.size else fb[-1] + (k - fb.size + 1) * PERIOD for k in range(REST_CYCLES)]
    detectors = {step: np.array(rest + [rest[-1] + k * PERIOD - step for k in range(1, STEP_CYCLES + 2)])
                 for step in (STEP_LAG, 0.0)}
    stop = detectors[0.0][-1] + PERIOD / 2
    sources = {step: detectors[step] - free["delay"] for step in (STEP_LAG, 0.0)}
    split = split_time(sources[0.0], sources[STEP_LAG])

    # one deck, forked at the split with the stepped branch switched to the stepped reference
    folders = {tag: os.path.join(workdir, tag) for tag in ("whole_rest", "whole_step")}
    for folder in folders.values():
        os.makedirs(folder, exist_ok=True)
        for name in ("whole.txt", "cpu.json"):
            if os.path.exists(os.path.join(folder, name)):
                os.remove(os.path.join(folder, name))
    release = sources[0.0][0] - EDGE / 2 - HOLD_RELEASE_BEFORE
    hold, held = preset_hold(vctrl, release)
    text = circuit("whole loop on transistors", header, netlist, {**whole_params(tuning, True), **held},
                   [REF_STEP_DECK, hold, WHOLE_DECK], sources=reference_branches(sources[0.0], sources[STEP_LAG], vdd),
                   initial=whole_initial(tuning, vctrl), parents=PARENTS) + ".end\n"
    seconds, parts = run_forked(folders["whole_rest"], text, f"1p {stop:g} 0 {WHOLE_STEP:g}", split,
                                [(folders["whole_rest"], []), (folders["whole_step"], ["alter vrefsel dc=1"])],
                                WHOLE_NAMES)
    simulated = 2 * stop - split
    say(f"whole loop: pump on, {stop * 1e9:.1f} ns forked at {split * 1e9:.2f} ns, {seconds:.0f} s of CPU, "
        f"{seconds / (simulated * 1e9):.1f} s per simulated ns")

    data = {}
    for tag, folder in folders.items():
        data[tag] = read_wrdata(os.path.join(folder, "whole.txt"), WHOLE_NAMES)
        if data[tag]["time"][-1] < 0.999 * stop:
            raise MeasureError(f"{tag}: run stopped at {data[tag]['time'][-1]:g} s")
    cpu = {"shared": parts["whole_rest"]["shared_cpu_s"],
           "rest": parts["whole_rest"]["cpu_s"] - parts["whole_rest"]["shared_cpu_s"],
           "step": parts["whole_step"]["cpu_s"], "total": seconds, "per_ns": seconds / (simulated * 1e9)}
    return data["whole_step"], data["whole_rest"], cpu


def detector_edges(data, vdd, tag):
    t = data["time"]
    ref, fb = loop_meas.detector_pairs(crossings(t, data["v(xtop.ref)"], vdd / 2),
                                       crossings(t, data["v(xtop.fb)"], vdd / 2), PERIOD)
    if ref.size < REST_CYCLES + STEP_CYCLES + 1:
        raise MeasureError(f"{tag}: only {ref.size} detector cycles, {REST_CYCLES + STEP_CYCLES + 1} needed")
    vco = crossings(t, data["v(xtop.outp)"] - data["v(xtop.outn)"], 0.0)
    counts = loop_meas.centred_counts(fb, vco)
    say(f"{tag}: lags {np.round((fb - ref) * 1e12, 1).tolist()} ps, step before cycle {REST_CYCLES}; "
        f"{counts.size} feedback periods of {counts.tolist()} oscillator cycles")
    return ref, fb, loop_meas.centred_count_error(fb, vco, RATIO), vco


def measure_step(step_data, rest_data, vdd, loop, kvco, doublet):
    ref, fb, step_count, vco = detector_edges(step_data, vdd, "whole_step")
    ref_rest, fb_rest, rest_count, vco_rest = detector_edges(rest_data, vdd, "whole_rest")
    if abs(fb_rest[0] - ref_rest[0]) > FIRST_LAG_LIMIT:
        raise MeasureError(f"the pump-on runs start {(fb_rest[0] - ref_rest[0]) * 1e12:+.1f} ps from the reference "
                           "that the pump-off run's feedback edges placed")
    first, last = REST_CYCLES, REST_CYCLES + STEP_CYCLES
    t = step_data["time"]
    result = {"count_error": max(step_count, rest_count),
              "power": mean_power_w(t, step_data["i(vdd)"], vdd, ref[first], ref[last])}

    # current into the filter over the last rest cycles, beyond the pump's
    def quiet(time, name):
        return loop_meas.window_mean(rest_data["time"], rest_data[name], time - QUIET_HALF_WIDTH,
                                     time + QUIET_HALF_WIDTH)

    rest_from, rest_to = ref_rest[1] - PERIOD / 2, ref_rest[first] - PERIOD / 2
    result["rest_current"] = loop_meas.rest_current(
        loop["c1"], loop["c2_whole"], quiet(rest_to, "v(xtop.xlf.nz)") - quiet(rest_from, "v(xtop.xlf.nz)"),
        quiet(rest_to, "v(vctrl)") - quiet(rest_from, "v(vctrl)"),
        loop["icp"] * float(np.sum((fb_rest - ref_rest)[1:first])), rest_to - rest_from)

    # delay from the oscillator's phase to the feedback edges, from the step's shift of both
    stepped = slice(first, last + 1)
    result["latency"], miss = loop_meas.feedback_latency(vco_rest, vco, fb[stepped], (fb_rest - fb)[stepped],
                                                         LONGEST_LATENCY)
    say(f"whole loop: the feedback edges follow the oscillator's phase by {result['latency'] * 1e9:.3f} ns, "
        f"every stepped edge within {miss * 1e12:.2f} ps")

    # fall of the added lag against the pump's expected steps
    pairs, rest_pairs = (ref[stepped], fb[stepped]), (ref_rest[stepped], fb_rest[stepped])
    filter_ = loop_meas.Filter(loop["r"], loop["c1"], loop["c2_whole"])
    measured, expected = loop_meas.step_declines(pairs, rest_pairs, loop["icp"], filter_, kvco, TARGET, doublet,
                                                 result["latency"])
    result["step_error"] = loop_meas.worst_ratio_error_pct(measured, expected, SMALLEST_DECLINE)
    added = (fb - ref - fb_rest + ref_rest)[first:last]
    proportional = loop["icp"] * loop["r"] * kvco / TARGET * added
    say("whole loop: added lag falls per cycle " + ", ".join(
        f"{m * 1e12:.2f}/{e * 1e12:.2f}" for m, e in zip(measured, expected))
        + " ps (measured/expected); proportional path alone "
        + ", ".join(f"{p * 1e12:.2f}" for p in proportional) + " ps")

    # added vctrl against the pump's charge
    rest_vctrl = np.interp(t, rest_data["time"], rest_data["v(vctrl)"])
    change, explained = loop_meas.step_vctrl(t, step_data["v(vctrl)"], rest_vctrl, pairs, rest_pairs, loop["icp"],
                                             filter_, PERIOD, QUIET_HALF_WIDTH)
    result["charge_error"] = loop_meas.worst_ratio_error_pct([change], [explained], SMALLEST_VCTRL_CHANGE)
    say(f"whole loop: the step adds {change * 1e3:.3f} mV to vctrl over the ten cycles, the pump's charge "
        f"explains {explained * 1e3:.3f} mV; at rest {result['rest_current'] * 1e9:.0f} nA beyond the pump's "
        f"flowed into the filter over the {first - 1} cycles before the step")

    result["mean_lag"] = float(np.mean(added))
    result["correction_sign"] = loop_meas.correction_sign(result["mean_lag"], change, kvco)
    return result


def free_search(workdir, header, netlist, vdd, tuning, corner=None):
    """Search vctrl for 32 fref with the pump off, stepping by the step's gain and then by the secant."""
    offset_hz = WHOLE_LOOP_OFFSET_PPM.get(corner, 0) * 1e-6 * TARGET
    vctrl = tuning["vlock"] - offset_hz / tuning["loop_gain"]
    runs, history = [], []
    for count in range(FREE_RUNS):
        runs.append(free_run(workdir, header, netlist, vdd, tuning, vctrl, f"free{count}"))
        history.append((vctrl, runs[-1]["frequency"]))
        if abs(loop_meas.offset_ppm(runs[-1]["frequency"], TARGET)) <= FREE_RUN_PPM:
            break
        if count < FREE_RUNS - 1:
            vctrl = loop_meas.next_preset(history, TARGET, tuning["loop_gain"])
    return vctrl, runs


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    workdir = os.environ.get("SIGNOFF_DIR")
    if not (header and netlist and workdir):
        raise MeasureError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set")
    header, netlist, workdir = map(os.path.abspath, (header, netlist, workdir))
    write_spiceinit(workdir)
    vdd = vco_char.header_vdd(header)
    say(f"loop bench at {os.environ.get('SIGNOFF_CORNER', 'a hand run')}, {vdd} V")

    # tuning at the corner
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    tuning = characterise(workdir, header, netlist, vdd)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    tuning_seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    say(f"band {tuning['band']}, lock point {tuning['vlock']:.4f} V ({tuning['vfit']:.4f} V from the fit, "
        f"largest fit residual {tuning['residual'] / 1e6:.2f} MHz), local Kvco {tuning['kvco'] / 1e6:.0f} MHz/V, "
        f"{tuning_seconds:.0f} s of CPU")
    say(f"the oscillator puts {tuning['vctrl_load'] * 1e6:.4f} uA into vctrl at {tuning['vctrl_load_at']:.4f} V, "
        "carried by the settling run")

    # oscillator's answer to a vctrl step
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    found = doublet(workdir, header, netlist, tuning)
    tuning["doublet"] = (found["fraction"], found["tau"])
    tuning["loop_gain"] = loop_meas.loop_gain(tuning["kvco"], found["gain"])
    say(f"the loop takes the step's {found['gain'] / 1e6:.0f} MHz/V, the tuning curve's slope with amp_ctrl "
        f"settled being {tuning['kvco'] / 1e6:.0f} MHz/V")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    doublet_seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime

    # lane loads, then pump current and filter at the lock point
    tuning["lane_cin"], lane_seconds = lane_capacitance(workdir, header, netlist, vdd)
    say(f"each lane output carries {tuning['lane_cin'] * 1e15:.1f} fF a side, lane_load's input at "
        f"{LANE_FREQUENCY / 1e9:g} GHz")
    currents, pump_seconds = pump_current(workdir, header, netlist, vdd, tuning["vlock"])
    pump_seconds += lane_seconds
    (r, c1, c2_settle), settle_ac = filter_values(os.path.join(workdir, "settle_ac"),
                                                  settle_admittance_deck(header, netlist, tuning))
    (_, _, c2_whole), whole_ac = filter_values(os.path.join(workdir, "whole_ac"),
                                               whole_admittance_deck(header, netlist, tuning))
    loop = {"icp": (currents["up"] + currents["down"]) / 2, "r": r, "c1": c1,
            "c2_settle": c2_settle, "c2_whole": c2_whole}
    say(f"pump {currents['up'] * 1e6:.1f} uA up and {currents['down'] * 1e6:.1f} uA down at the lock point; "
        f"filter {r / 1e3:.3f} kohm, {c1 * 1e12:.2f} pF, C2 with vctrl's loads {c2_settle * 1e12:.3f} pF "
        f"(settling run) and {c2_whole * 1e12:.3f} pF (whole loop); "
        f"{pump_seconds + settle_ac + whole_ac:.0f} s of CPU")

    # settling run beside the whole loop, at most three ngspice runs at a time
    with ThreadPoolExecutor(max_workers=1) as pool:
        settling = pool.submit(settle, workdir, header, netlist, vdd, tuning, loop)
        vctrl, free = free_search(workdir, header, netlist, vdd, tuning, os.environ.get("SIGNOFF_CORNER"))
        step_data, rest_data, whole_cpu = step_runs(workdir, header, netlist, vdd, tuning, vctrl, free[-1])
        settled = settling.result()
    stepped = measure_step(step_data, rest_data, vdd, loop, tuning["loop_gain"], tuning["doublet"])

    # loop figures of the linear model with the measured values
    margins = {}
    for name, shape in (("doublet", tuning["doublet"]), ("none", None)):
        linear = loop_model.Loop(loop["icp"], r, c1, c2_whole, tuning["loop_gain"], RATIO, FREF, stepped["latency"],
                                 doublet=shape)
        margins[name] = (loop_model.phase_margin_deg(linear), loop_model.bandwidth_hz(linear))
    say(f"linear model with the whole loop's values: phase margin {margins['doublet'][0]:.1f} deg and bandwidth "
        f"{margins['doublet'][1] / 1e6:.2f} MHz, {margins['none'][0]:.1f} deg and {margins['none'][1] / 1e6:.2f} MHz "
        "without the doublet")

    say("lock_error_ps, settle_flags and model_error_pct come from the settling run "
        "(behavioural oscillator and dividers, transistor detector, pump and filter)")
    say("the other loop figures come from the whole loop on transistors")
    figures = {
        "band": tuning["band"],
        "vlock_v": tuning["vlock"],
        "kvco_mhz_per_v": tuning["kvco"] / 1e6,
        "fit_residual_mhz": tuning["residual"] / 1e6,
        "doublet_fraction": found["fraction"],
        "doublet_tau_ns": found["tau"] * 1e9,
        "doublet_gain_mhz_per_v": found["gain"] / 1e6,
        "lane_cin_ff": tuning["lane_cin"] * 1e15,
        "icp_ua": loop["icp"] * 1e6,
        "filter_r_kohm": r / 1e3,
        "filter_c1_pf": c1 * 1e12,
        "filter_c2_settle_pf": c2_settle * 1e12,
        "filter_c2_whole_pf": c2_whole * 1e12,
        "vctrl_load_ua": tuning["vctrl_load"] * 1e6,
        "vctrl_load_at_v": tuning["vctrl_load_at"],
        "lock_error_ps": settled["lock_error"] * 1e12,
        "settle_flags": settled["flags"],
        "model_error_pct": settled["model_error"],
        "preset_error_ppm": loop_meas.offset_ppm(free[0]["frequency"], TARGET),
        "vlock_whole_v": vctrl,
        "free_run_ppm": loop_meas.offset_ppm(free[-1]["frequency"], TARGET),
        "count_error": stepped["count_error"],
        "correction_sign": stepped["correction_sign"],
        "start_lag_ps": stepped["mean_lag"] * 1e12,
        "feedback_latency_ns": stepped["latency"] * 1e9,
        "model_phase_margin_deg": margins["doublet"][0],
        "model_bandwidth_mhz": margins["doublet"][1] / 1e6,
        "step_error_pct": stepped["step_error"],
        "charge_error_pct": stepped["charge_error"],
        "rest_current_na": stepped["rest_current"] * 1e9,
        "power_mw": stepped["power"] * 1e3,
        "cpu_tuning_s": tuning_seconds,
        "cpu_doublet_s": doublet_seconds,
        "cpu_pump_filter_s": pump_seconds + settle_ac + whole_ac,
        "cpu_settle_s": settled["seconds"],
        "cpu_free_run_s": sum(run["seconds"] for run in free),
        "cpu_whole_s": whole_cpu["total"],
    }
    figures["cpu_s"] = sum(value for name, value in figures.items() if name.startswith("cpu_"))
    figures.update({"cpu_shared_s": whole_cpu["shared"], "cpu_step_s": whole_cpu["step"],
                    "cpu_rest_s": whole_cpu["rest"], "cpu_s_per_ns": whole_cpu["per_ns"]})
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, loop_model.ModelError, subprocess.TimeoutExpired, OSError) as problem:
        print(f"loop bench failed: {problem}".replace("=", " is "), file=sys.stderr)
        sys.exit(1)
