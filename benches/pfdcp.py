"""Detector and pump bench"""

import os
import resource
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, os.getcwd())

from healq import kit_cells, vco_char
from healq.measure import MeasureError, crossings, mean_power_w, read_points, read_wrdata, spur_dbc, write_spiceinit
from healq.corner import control_window, header_at_temp
from healq.corner import supply_of as header_vdd
from healq.divider_char import has_mismatch
from healq.pump_char import (CODES, check_sweeps, code_bits, code_steps_pct, filter_resistance,
                             icpr_errors_pct, largest_load, mean_current, mismatch_pct,
                             net_charge, next_delay, overlap_s, pulse_threshold, pulse_width,
                             ripple_amplitude, sample_times, sense_margin, setup_time, worst)

FREF_HZ = 250e6
PERIOD_S = 1 / FREF_HZ
EDGE_S = 25e-12
FIRST_EDGE_S = 0.5e-9
# Start measuring half a period after the first edge. At the servoed delay the ripple and the mean charge
# there differ from those a period later by under 0.05 % and 0.003 fC (typ, slow, fast and two mismatch
# samples).
SETTLE_PERIODS = 0.5
# Measure one period only, because once settled the ripple repeats within 0.02 % from period to period.
MEASURE_PERIODS = 1
TAIL_PERIODS = 0.1
MAX_STEP_S = 5e-12
KVCO_STEP_V = 0.025
SERVO_RUNS = 5
# Over the first measured period the mean charge at code 4 moved 1.04, 1.07 and 1.10 times the static
# pump current per second of fb delay at slow, typical and fast, and 1.06 to 1.07 in three mismatch
# samples (CI run on commit e44fc45), so the first step lands within the tolerance.
SERVO_GAIN = 1.07
# Only the end bands are run, because Kvco at vmid rises steadily from band 0 to band 7
# (630 to 698 MHz/V at typical before amplitude control) and each point costs minutes with amp_ctrl.
# Band 7 goes first, so that its points start from the closest amplifier outputs. A mismatch sample runs
# band 7 alone, because band 0's Kvco lay 14 to 20 % below band 7's at every corner and 17 to 18 % below in
# all ten samples at typical (CI run on commit e44fc45).
KVCO_BANDS = (7, 0)
# Stop Kvco runs at 4 ns and measure from 2 ns, which moved Kvco by under 0.5 % at typical against 5 and 3 ns.
KVCO_TIMING = (4e-9, 2e-9, 2.5e-12)
SERVO_TOLERANCE_S = 0.1e-12
# lock_sense's flip-flop is held in reset until shortly before the first edges of a servo run.
SERVO_CLEAR_S = 0.3e-9
# lock_sense in lock: clear falls half a period after the first edges, and six reference cycles follow.
LOCK_CLEAR_S = FIRST_EDGE_S + PERIOD_S / 2
LOCK_CYCLES = 6
LOCK_PROBES = ("v(up)", "v(dn)", "v(xsense.sample)", "v(xsense.late)", "v(wide)")
# lock_sense in lock at the lowest and the highest pump current
LOCK_CODES = (0, 7)
# A real phase error of a tenth of the reference period must set wide within one cycle.
PHASE_ERROR_S = 400e-12
CONFIG = "signoff/healq.toml"
TIMEOUT_S = 900
COLD_C = -40
HOT_C = 125
DEFAULT_CODE = 4
# The gain calibration picks codes 0 and 1, and the lowest current gives the largest static offset
# for the oscillator's load.
OFFSET_CODE = 0
LEVELS = ("vlo", "vmid", "vhi")
STATES = ("up", "dn")
BLOCKS = ("bias_gen", "ref_rx", "pfd", "cp", "vctrl_ref", "lock_sense", "window_cmp")
DECKS = os.path.dirname(os.path.abspath(__file__))
SERVO_DECK = os.path.join(DECKS, "pfdcp_servo.spice")
STATIC_DECK = os.path.join(DECKS, "pfdcp_static.spice")
SENSE_DECK = os.path.join(DECKS, "pfdcp_sense.spice")

# lock_sense threshold, bisected on the source pulse width to 1.6 ps
SENSE_LOW_S = 150e-12
SENSE_HIGH_S = 950e-12
SENSE_RUNS = 9
SENSE_CLEAR_S = 0.4e-9
SENSE_START_S = 0.6e-9
# The flip-flop samples at the end of the delay line and resolves slowly near the threshold, so each
# run lasts 1.6 ns after the pulse begins. The largest step is the lock runs' own, because the setup
# taken from these runs is set against their D fall to clock times.
SENSE_STOP_S = 2.2e-9
SENSE_STEP_S = MAX_STEP_S
SENSE_RESOLUTION_S = 3e-12
SENSE_BUFFER_SPREAD_S = 100e-12
SENSE_PROBES = ("v(up)", "v(dn)", "v(xsense_up.sample)", "v(xsense_up.late)", "v(wide_up)",
                "v(xsense_dn.sample)", "v(xsense_dn.late)", "v(wide_dn)")


def progress(text):
    print(text.replace("=", ":"), flush=True)


def wrapper(title, header, netlist, params, deck, control):
    values = " ".join(f"{name}={value}" for name, value in params.items())
    return f"""{title}
.include {header}
.include {netlist}
.param {values}
.include {deck}

.control
{control}
.endc
.end
"""


def servo_params(delay, code, load, clear_at):
    bits = code_bits(code)
    return {"code0": bits[0], "code1": bits[1], "code2": bits[2], "iosc": f"{load:.6e}",
            "ref_period": f"{PERIOD_S:g}", "ref_edge": f"{EDGE_S:g}", "ref_at": f"{FIRST_EDGE_S:g}",
            "fb_at": repr(FIRST_EDGE_S + delay), "clear_at": f"{clear_at:g}"}


def transient_deck(header, netlist, delay, data, code=DEFAULT_CODE, load=0.0):
    stop = FIRST_EDGE_S + (SETTLE_PERIODS + MEASURE_PERIODS + TAIL_PERIODS) * PERIOD_S
    params = servo_params(delay, code, load, SERVO_CLEAR_S)

    # Sense sources carry supply current into their plus node, so flip the sign for mean_power_w.
    control = ["set wr_singlescale", "set wr_vecnames", f"tran 1p {stop} 0 {MAX_STEP_S}", "let ipump = i(vpump)"]
    control += [f"let i{block} = -i(v{block})" for block in BLOCKS]
    control.append(f"wrdata {data} ipump v(vctrl) v(up) v(dn) {' '.join('i' + block for block in BLOCKS)}")
    return wrapper(f"pfdcp transient, code {code}, fb delay {delay * 1e12:.4f} ps, load {load * 1e6:.4f} uA",
                   header, netlist, params, SERVO_DECK, "\n".join(control))


def lock_deck(header, netlist, delay, data, code, load, cycles=None):
    """The servo deck at an fb delay, with lock_sense's clear released half a period after the first
    edges and cycles (LOCK_CYCLES) reference cycles after that."""
    stop = LOCK_CLEAR_S + (LOCK_CYCLES if cycles is None else cycles) * PERIOD_S
    params = servo_params(delay, code, load, LOCK_CLEAR_S)
    control = ["set wr_singlescale", "set wr_vecnames", f"tran 1p {stop} 0 {MAX_STEP_S}",
               f"wrdata {data} {' '.join(LOCK_PROBES)}"]
    return wrapper(f"pfdcp lock_sense after clear, code {code}, fb delay {delay * 1e12:.4f} ps, "
                   f"load {load * 1e6:.4f} uA", header, netlist, params, SERVO_DECK, "\n".join(control))


def sweep_points(label, names):
    """Control lines that echo the pump current of each point of the last dc sweep, in sweep order."""
    lines = ["let current = i(vforce)", "let count = length(current)", f'echo "point {label}_count $&count"']
    for index, name in enumerate(names):
        sign = "-" if name.startswith("idn") else ""
        lines += [f"let value = {sign}current[{index}]", f'echo "point {name} $&value"']
    return lines


def static_names(levels, codes):
    """Point names of the static deck's sweeps, in sweep order: the window levels, then the codes."""
    sweeps = {}
    if levels:
        sweeps["levels"] = [f"i{state}_{level}" for state in STATES for level in levels]
    if codes:
        sweeps["codes"] = [f"i{state}_code{code}" for state in STATES for code in range(len(CODES))]
    if not sweeps:
        raise MeasureError("a static run needs window levels or codes")
    return sweeps


def static_deck(header, netlist, vdd, levels=LEVELS, codes=True):
    vlo, vmid, vhi = control_window(vdd)
    names = static_names(levels, codes)

    # Sweep the sources instead of altering them between op runs, because every op here falls back to
    # gmin stepping while a sweep point starts from the one before it.
    steps = []
    if tuple(levels) == LEVELS:
        steps.append(f"dc vforce {vlo:.6f} {vhi:.6f} {(vhi - vlo) / 2:.6f} vstate 0 {vdd} {vdd}")
    elif tuple(levels) == ("vmid",):
        steps += [f"alter vforce dc={vmid:.6f}", f"dc vstate 0 {vdd} {vdd}"]
    elif levels:
        raise MeasureError(f"no sweep for the levels {', '.join(levels)}")
    if levels:
        steps += sweep_points("levels", names["levels"])

    # sweep the codes at vmid
    if codes:
        steps += [f"alter vforce dc={vmid:.6f}", f"dc vcode 0 {len(CODES) - 1} 1 vstate 0 {vdd} {vdd}"]
        steps += sweep_points("codes", names["codes"])
    steps += ["ac lin 1 100meg 100meg", "let conductance = real(-i(vprobe))",
              'echo "point filter_g $&conductance"']
    return wrapper("pfdcp static currents", header, netlist, {"pump_code": DEFAULT_CODE}, STATIC_DECK,
                   "\n".join(steps))


def sense_deck(header, netlist, vdd):
    """lock_sense driven on up alone and on dn alone, each pulse width bisected on its own flag."""
    half = vdd / 2
    source = f"0 {vdd:g} {SENSE_START_S:g} {EDGE_S:g} {EDGE_S:g}"
    steps = ["set wr_singlescale", "set wr_vecnames",
             f"set up_low = {SENSE_LOW_S:g}", f"set up_high = {SENSE_HIGH_S:g}",
             f"set dn_low = {SENSE_LOW_S:g}", f"set dn_high = {SENSE_HIGH_S:g}"]

    # Start each run from zero with uic, because the operating point of the flip-flops in reset needed
    # 3.4 s of source stepping, against 1.3 s for the transient itself.
    for run in range(SENSE_RUNS):
        steps += [f"let up_source = ($up_low + $up_high) / 2", f"let dn_source = ($dn_low + $dn_high) / 2",
                  'set up_source = "$&up_source"', 'set dn_source = "$&dn_source"',
                  f"alter @vup[pulse] = [ {source} $up_source {PERIOD_S:g} ]",
                  f"alter @vdn[pulse] = [ {source} $dn_source {PERIOD_S:g} ]",
                  f"tran 1p {SENSE_STOP_S:g} 0 {SENSE_STEP_S:g} uic",
                  f"wrdata sense_{run}.txt {' '.join(SENSE_PROBES)}"]
        for side in ("up", "dn"):
            steps += [f"let {side}_flag = v(wide_{side})[length(time) - 1]",
                      f'echo "point {side}_source_{run} ${side}_source"',
                      f"if {side}_flag > {half:g}", f'set {side}_high = "${side}_source"',
                      "else", f'set {side}_low = "${side}_source"', "end"]
    params = {"clear_at": f"{SENSE_CLEAR_S:g}", "pulse_at": f"{SENSE_START_S:g}", "pulse_edge": f"{EDGE_S:g}",
              "pulse_period": f"{PERIOD_S:g}", "pulse_width": f"{SENSE_LOW_S:g}"}
    return wrapper("pfdcp lock_sense threshold and flip-flop setup", header, netlist, params, SENSE_DECK,
                   "\n".join(steps))


def sense_runs(workdir, header, netlist, vdd):
    """Narrowest up and dn pulse, at the lock_sense input, that raises wide, and the falling-D setup of
    lock_sense's flip-flop from the same runs, each the worse of the two inputs."""
    points = read_points(run_deck(workdir, "sense", sense_deck(header, netlist, vdd)))
    half = vdd / 2
    thresholds, setups = {}, {}
    for side in ("up", "dn"):
        widths, samples = [], []
        for run in range(SENSE_RUNS):
            name = f"{side}_source_{run}"
            if name not in points:
                raise MeasureError(f"the lock_sense run lacks {name}")
            wave = read_wrdata(os.path.join(workdir, f"sense_{run}.txt"), SENSE_PROBES)
            t = wave["time"]
            width = pulse_width(t, wave[f"v({side})"], half, SENSE_CLEAR_S)
            if abs(width - points[name]) > SENSE_BUFFER_SPREAD_S:
                raise MeasureError(f"a {points[name] * 1e12:.1f} ps {side} pulse reached lock_sense "
                                   f"{width * 1e12:.1f} ps wide")
            flag = wave[f"v(wide_{side})"][-1]
            widths.append((width, flag))
            edges = sample_times(t, wave[f"v(xsense_{side}.sample)"], wave[f"v(xsense_{side}.late)"], half,
                                 SENSE_START_S)
            if len(edges) != 1:
                raise MeasureError(f"{len(edges)} sampling edges in lock_sense run {run} on {side}, not one")
            samples.append((edges[0][1], flag > half))
        thresholds[side] = pulse_threshold(widths, half, SENSE_RESOLUTION_S)
        setups[side] = setup_time(samples, SENSE_RESOLUTION_S)
        progress(f"lock_sense raises wide above a {thresholds[side] * 1e12:.1f} ps {side} pulse; "
                 f"its flip-flop's falling-D setup there is {setups[side] * 1e12:.1f} ps")
    return min(thresholds.values()), max(setups.values())


def run_deck(workdir, name, text):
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
        raise MeasureError(f"ngspice failed on {name}, see {log_path}")
    for line in output.splitlines():
        if line.lower().startswith("error"):
            raise MeasureError(f"{name}: {line.strip()}")
    return output


def static_currents(workdir, header_text, netlist, vdd, label, levels=LEVELS, codes=True):
    header = os.path.join(workdir, f"header_{label}.spice")
    with open(header, "w") as handle:
        handle.write(header_text)
    deck = static_deck(header, netlist, vdd, levels, codes)
    points = read_points(run_deck(workdir, f"static_{label}", deck))

    # check each sweep's length, because the names follow the sweep order
    try:
        check_sweeps(points, static_names(levels, codes))
    except MeasureError as error:
        raise MeasureError(f"static run {label}: {error}")
    if "filter_g" not in points:
        raise MeasureError(f"static run {label} lacks filter_g")
    return points


def transient(workdir, header, netlist, vdd, delay, name, code, load):
    data = os.path.join(workdir, f"{name}.txt")
    if os.path.exists(data):
        os.remove(data)
    run_deck(workdir, name, transient_deck(header, netlist, delay, data, code, load))
    names = ["ipump", "v(vctrl)", "v(up)", "v(dn)"] + [f"i{block}" for block in BLOCKS]
    return read_wrdata(data, names)


def oscillator_gain(workdir, header, netlist, vdd, bands=KVCO_BANDS):
    """Larger local Kvco at vmid of the bands, the worst case for the spur, and the largest current
    into vctrl of the same runs."""
    vmid = control_window(vdd)[1]
    points = [(band, vmid + sign * KVCO_STEP_V, None) for band in bands for sign in (-1, 1)]
    runs = vco_char.track_points(os.path.join(workdir, "kvco"), header, netlist, points, report=progress,
                                 timing=KVCO_TIMING)
    gains = []
    for index, band in enumerate(bands):
        gains.append(vco_char.local_slope(runs[2 * index]["frequency"], runs[2 * index + 1]["frequency"],
                                          2 * KVCO_STEP_V))
        progress(f"Kvco of band {band} at vmid {gains[-1] / 1e6:.0f} MHz/V")
    for (band, vctrl, _), run in zip(points, runs):
        progress(f"band {band} at {vctrl:.4f} V puts {run['vctrl_current'] * 1e6:.4f} uA into vctrl")
    return max(gains), largest_load(run["vctrl_current"] for run in runs)


def corner_figures(workdir, header, header_text, netlist, vdd, static):
    """Pump currents over the window and the code table at three temperatures."""
    # Run only the code sweep at both temperature ends, because no figure reads their window ends.
    cold = static_currents(workdir, header_at_temp(header_text, COLD_C), netlist, vdd, "cold", ())
    hot = static_currents(workdir, header_at_temp(header_text, HOT_C), netlist, vdd, "hot", ())

    # code table at the corner and at both temperature ends
    tables = {}
    for label, points in (("", static), ("_cold", cold), ("_hot", hot)):
        currents = [(points[f"iup_code{code}"] + points[f"idn_code{code}"]) / 2 for code in range(len(CODES))]
        tables[label] = (currents, filter_resistance(points["filter_g"]))
        for code, current in enumerate(currents):
            progress(f"code {code}{label}: {current * 1e6:.1f} uA, Icp*R {current * tables[label][1]:.4f} V")
    errors = [error for currents, resistance in tables.values() for error in icpr_errors_pct(currents, resistance)]
    steps = code_steps_pct(tables[""][0])

    mismatch_lo = mismatch_pct(static["iup_vlo"], static["idn_vlo"])
    mismatch_hi = mismatch_pct(static["iup_vhi"], static["idn_vhi"])

    def icp_r(label):
        currents, resistance = tables[label]
        return currents[DEFAULT_CODE] * resistance

    figures = {
        "iup_vlo_ua": static["iup_vlo"] * 1e6,
        "idn_vlo_ua": static["idn_vlo"] * 1e6,
        "iup_vhi_ua": static["iup_vhi"] * 1e6,
        "idn_vhi_ua": static["idn_vhi"] * 1e6,
        "mismatch_pct": abs(worst([mismatch_lo, mismatch_hi])),
        "filter_r_kohm": filter_resistance(static["filter_g"]) / 1e3,
        "icpr_v": icp_r(""),
        "icpr_cold_v": icp_r("_cold"),
        "icpr_hot_v": icp_r("_hot"),
        "icpr_error_pct": worst(errors),
        "code_step_min_pct": min(steps),
        "code_step_max_pct": max(steps),
    }
    for label, (currents, resistance) in tables.items():
        for code, current in enumerate(currents):
            figures[f"icp_code{code}{label}_ua"] = current * 1e6
            figures[f"icpr_code{code}{label}_v"] = current * resistance
    return figures


def servo(workdir, header, netlist, vdd, code, icp, load, first, label="servo"):
    """fb delay at which the pump's mean current cancels the load, from a first guess."""
    start = FIRST_EDGE_S + SETTLE_PERIODS * PERIOD_S
    delays, charges = [first], []
    for index in range(SERVO_RUNS):
        wave = transient(workdir, header, netlist, vdd, delays[-1], f"{label}_code{code}_{index}", code, load)
        charge = net_charge(mean_current(wave["time"], wave["ipump"], start, PERIOD_S), load, PERIOD_S)
        charges.append(charge)
        progress(f"code {code} {label} run {index}: fb delay {delays[-1] * 1e12:.3f} ps, "
                 f"net charge {charge * 1e15:.4f} fC per cycle")
        if abs(charge) / icp < SERVO_TOLERANCE_S:
            return wave, delays[-1], len(charges)
        delays.append(next_delay(delays, charges, SERVO_GAIN * icp))
    raise MeasureError(f"fb delay servo at code {code} did not settle in {SERVO_RUNS} runs")


def spur_figures(workdir, header, netlist, vdd, pumps, bands=KVCO_BANDS):
    """Kvco and the load of the bands, then at each code of pumps (code: current) the fb delay servoed
    to zero net charge on vctrl, the ripple, the spur and the overlap there."""
    kvco, load = oscillator_gain(workdir, header, netlist, vdd, bands)
    progress(f"largest Kvco at vmid {kvco / 1e6:.0f} MHz/V, largest vctrl load {load * 1e6:.4f} uA")
    figures = {"kvco_used_mhz_per_v": kvco / 1e6, "vctrl_load_ua": load * 1e6}

    # Start each servo at the load's offset, and a later code from the first code's mismatch part.
    start = FIRST_EDGE_S + SETTLE_PERIODS * PERIOD_S
    stop = start + MEASURE_PERIODS * PERIOD_S
    offsets, spurs = {}, []
    mismatch_part = 0.0
    for code, icp in pumps.items():
        wave, delay, runs = servo(workdir, header, netlist, vdd, code, icp, load,
                                  mismatch_part - load * PERIOD_S / icp)
        mismatch_part = delay + load * PERIOD_S / icp
        ripple = ripple_amplitude(wave["time"], wave["v(vctrl)"], FREF_HZ, start)
        overlap = overlap_s(wave["time"], wave["v(up)"], wave["v(dn)"], vdd / 2, start)
        spurs.append(spur_dbc(ripple, kvco, FREF_HZ))
        offsets[code] = (delay, overlap)
        figures.update({
            f"spur_code{code}_dbc": spurs[-1],
            f"ripple_code{code}_uv": ripple * 1e6,
            f"static_offset_code{code}_ps": delay * 1e12,
            f"overlap_code{code}_ps": overlap * 1e12,
            f"servo_runs_code{code}": runs,
        })
        if code == DEFAULT_CODE:
            for block in BLOCKS:
                figures[f"{block}_power_uw"] = mean_power_w(wave["time"], wave[f"i{block}"], vdd, start, stop) * 1e6
    figures["spur_dbc"] = max(spurs)
    return figures, offsets


def kit_netlist(workdir, netlist):
    """The bench's netlist with every kit cell in it taken from its extracted layout."""
    with open(netlist) as handle:
        text = handle.read()
    names = kit_cells.kit_cell_names(text)
    cells = kit_cells.extract(CONFIG, names, os.path.join(workdir, "kit_cells"))
    path = os.path.join(workdir, "netlist_kit_extracted.spice")
    with open(path, "w") as handle:
        handle.write(kit_cells.replace_cells(text, cells))
    progress(f"kit cells from their extracted layouts: {', '.join(names)}")
    return path


def lock_run(workdir, header, netlist, vdd, delay, name, code, load, cycles=None):
    """One run after clear: the sampling edges' D fall to clock times (bounded where D was still high
    when wide rose) and whether wide is set at the end."""
    data = os.path.join(workdir, f"{name}.txt")
    if os.path.exists(data):
        os.remove(data)
    run_deck(workdir, name, lock_deck(header, netlist, delay, data, code, load, cycles))
    wave = read_wrdata(data, LOCK_PROBES)
    t, half = wave["time"], vdd / 2
    wide_rises = crossings(t, wave["v(wide)"], half, "rise")
    times = []
    for edge, time in sample_times(t, wave["v(xsense.sample)"], wave["v(xsense.late)"], half, LOCK_CLEAR_S):
        # Once wide is set, the flip-flop has nothing left to decide.
        if np.interp(edge, t, wave["v(wide)"]) > half:
            continue
        if time is None:
            later = wide_rises[wide_rises > edge]
            if not later.size:
                raise MeasureError(f"{name}: D stayed high past the edge at {edge:g} s and wide did not rise")
            time = edge - later[0]
            progress(f"{name}: D still high when wide rose {-time * 1e12:.1f} ps after the edge, so D fell "
                     f"{-time * 1e12:.1f} ps or more after it (a bound)")
        times.append(time)
    return times, bool(wave["v(wide)"][-1] > half)


def lock_sense_figures(workdir, header, netlist, vdd, static, load, first_delay):
    """lock_sense fed by the detector in lock on the kit cells' extracted layouts: wide after
    LOCK_CYCLES cycles at each of LOCK_CODES, the least D fall to clock less the flip-flop's setup,
    and wide after one cycle with fb a phase error early or late."""
    netlist = kit_netlist(workdir, netlist)
    threshold, setup = sense_runs(workdir, header, netlist, vdd)
    figures = {"lock_sense_threshold_ps": threshold * 1e12, "lock_sense_setup_ps": setup * 1e12}
    times, wide = [], 0
    for code in LOCK_CODES:
        icp = (static[f"iup_code{code}"] + static[f"idn_code{code}"]) / 2
        _, delay, _ = servo(workdir, header, netlist, vdd, code, icp, load, first_delay, "lock_servo")
        code_times, flag = lock_run(workdir, header, netlist, vdd, delay, f"lock_code{code}", code, load)
        if not code_times:
            raise MeasureError(f"no sampling edge after clear at code {code}")
        progress(f"code {code} in lock: D falls {min(code_times) * 1e12:.1f} ps before the sampling edge at "
                 f"least, wide {'set' if flag else 'low'} after {LOCK_CYCLES} cycles")
        times += code_times
        wide += flag
        figures.update({f"lock_offset_code{code}_ps": delay * 1e12, f"lock_wide_code{code}": int(flag),
                        f"lock_d_to_clock_code{code}_ps": min(code_times) * 1e12})
        if code == LOCK_CODES[0]:
            error_delay, error_code = delay, code
    figures["wide_in_lock"] = wide
    figures["lock_sense_margin_ps"] = sense_margin(times, setup) * 1e12

    # a real phase error either way must set wide within one cycle
    quiet = 0
    for sign, side in ((1, "late"), (-1, "early")):
        _, flag = lock_run(workdir, header, netlist, vdd, error_delay + sign * PHASE_ERROR_S, f"error_{side}",
                           error_code, load, 1)
        progress(f"fb {PHASE_ERROR_S * 1e12:.0f} ps {side} at code {error_code}: wide {'set' if flag else 'low'}")
        quiet += not flag
    figures["error_runs_quiet"] = quiet
    return figures


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        workdir = os.environ["SIGNOFF_DIR"]
    except KeyError as missing:
        raise MeasureError(f"{missing} is not set")
    write_spiceinit(workdir)
    with open(header) as handle:
        header_text = handle.read()
    vdd = header_vdd(header_text)
    sample = has_mismatch(header_text)
    corner = os.environ.get("SIGNOFF_CORNER", "hand run")
    started = time.time()
    progress(f"pfdcp bench at {corner}, vdd {vdd:g} V" + (", mismatch sample" if sample else ""))

    # static pump currents
    # A mismatch sample is judged on the spur alone, so it measures the pump at vmid for the servo and
    # leaves the window ends, the code table and both temperature ends to the corner run.
    if sample:
        progress("mismatch sample: the spur alone is measured; currents over the window, the code table "
                 "at three temperatures are left to the run without mismatch")
        static = static_currents(workdir, header_text, netlist, vdd, "corner", ("vmid",), False)
    else:
        static = static_currents(workdir, header_text, netlist, vdd, "corner")
    icp = (static["iup_vmid"] + static["idn_vmid"]) / 2
    progress(f"pump {icp * 1e6:.1f} uA at vmid")

    figures = {} if sample else corner_figures(workdir, header, header_text, netlist, vdd, static)
    pumps = {DEFAULT_CODE: icp}
    if not sample:
        pumps[OFFSET_CODE] = (static[f"iup_code{OFFSET_CODE}"] + static[f"idn_code{OFFSET_CODE}"]) / 2
    spur, offsets = spur_figures(workdir, header, netlist, vdd, pumps, KVCO_BANDS[:1] if sample else KVCO_BANDS)
    figures.update(spur)
    figures["icp_vmid_ua"] = icp * 1e6
    progress("spur_dbc is the worse of codes " + " and ".join(map(str, pumps)) if len(pumps) > 1
             else f"spur_dbc is at code {DEFAULT_CODE}")

    # offset and overlap at the code of the largest offset, then lock_sense in lock on the kit cells'
    # extracted layouts
    if not sample:
        delay, overlap = offsets[OFFSET_CODE]
        figures.update({"offset_code": OFFSET_CODE, "static_offset_ps": delay * 1e12, "overlap_ps": overlap * 1e12})
        progress(f"static_offset_ps and overlap_ps are at code {OFFSET_CODE}")
        figures.update(lock_sense_figures(workdir, header, netlist, vdd, static, load=spur["vctrl_load_ua"] * 1e-6,
                                          first_delay=delay))

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime
    progress(f"pfdcp done in {time.time() - started:.0f} s, {figures['cpu_s']:.0f} s of simulator CPU")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, subprocess.TimeoutExpired, OSError) as error:
        print(f"pfdcp failed: {error}".replace("=", ":"), file=sys.stderr, flush=True)
        sys.exit(1)
