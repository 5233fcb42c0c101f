#!/usr/bin/env python3
"""Closed-loop bench"""

import os
import resource
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from healq import loop_meas, vco_char  # noqa: E402
from healq.measure import MeasureError, crossings, mean_power_w, read_wrdata, write_spiceinit  # noqa: E402

RATIO = 32
FREF = 250e6
PERIOD = 1 / FREF
SETTLE_STOP = 0.6e-6
SETTLE_STEP = 10e-12
INITIAL_LAG = 300e-12
TRANSISTOR_LAG = 100e-12
TRANSISTOR_CYCLES = 10
PRE_STOP = 12e-9
TIMEOUT = 3600


def say(text):
    print(text.replace("=", " is "), flush=True)


def run_ngspice(workdir, deck_name, text):
    with open(os.path.join(workdir, deck_name), "w") as handle:
        handle.write(text)
    log_name = deck_name.rsplit(".", 1)[0] + ".log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(os.path.join(workdir, log_name), "w") as log:
        done = subprocess.run(["ngspice", "-b", deck_name], cwd=workdir, stdout=log,
                              stderr=subprocess.STDOUT, timeout=TIMEOUT)
    if done.returncode != 0:
        raise MeasureError(f"ngspice failed on {deck_name} (exit {done.returncode}), see {log_name}")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


# tuning at the corner

def characterise(workdir, header, netlist, vdd):
    vlo, vmid, vhi = vco_char.control_window(vdd)
    target = RATIO * FREF
    folder = os.path.join(workdir, "tuning")
    points = [(band, vmid, None) for band in range(vco_char.BANDS)]
    middles = [r["frequency"] for r in vco_char.run_points(folder, header, netlist, points, report=say)]
    band = int(np.argmin([abs(f - target) for f in middles]))
    say(f"band {band} is nearest {target / 1e9:.3f} GHz at vmid ({middles[band] / 1e9:.4f} GHz)")

    edges = vco_char.run_points(folder, header, netlist, [(band, vlo, None), (band, vhi, None)], report=say)
    volts = [vlo, vmid, vhi]
    freqs = [edges[0]["frequency"], middles[band], edges[1]["frequency"]]
    if not freqs[0] < target < freqs[2]:
        raise MeasureError(f"band {band} spans {freqs[0] / 1e9:.4f} to {freqs[2] / 1e9:.4f} GHz, "
                           f"which misses {target / 1e9:.3f} GHz")
    fit, vlock = loop_meas.lock_point(volts, freqs, target, vlo, vhi)

    # local slope, and a refit that includes it
    step = 0.025
    slope_runs = vco_char.run_points(folder, header, netlist,
                                     [(band, vlock - step, None), (band, vlock + step, None)], report=say)
    below, above = slope_runs[0]["frequency"], slope_runs[1]["frequency"]
    kvco = vco_char.local_slope(below, above, 2 * step)
    volts += [vlock - step, vlock + step]
    freqs += [below, above]
    fit, vlock = loop_meas.lock_point(volts, freqs, target, vlo, vhi)
    return {"band": band, "vlock": vlock, "kvco": kvco, "fit": fit, "window": (vlo, vmid, vhi),
            "points": list(zip(volts, freqs))}


# settling run: behavioural oscillator and dividers, transistor detector, pump and filter

def settling_deck(header, netlist, vdd, tuning):
    a2, a1, a0 = tuning["fit"]
    vlock = tuning["vlock"]
    ref_delay = 1e-9
    edge = 30e-12
    ref_mid = ref_delay + edge / 2
    phase0 = (-(ref_mid + INITIAL_LAG) * FREF) % 1.0
    return f"""loop settling run
.include {header}
.include {netlist}

* supplies
Vdd vdd 0 {{vdd}}
Vbeh vbeh 0 {{vdd}}

* reference, 250 MHz through 50 ohm
Vref refsrc 0 PULSE(0 {{vdd}} {ref_delay:g} {edge:g} {edge:g} {PERIOD / 2 - edge:g} {PERIOD:g})
Rref refsrc refin 50
Xrx refin ref vdd 0 ref_rx

* detector, pump, filter, control window
Xpfd ref fb up upb dn dnb vdd 0 pfd
Xcp up upb dn dnb vctrl vdd vdd 0 ibcp vdd 0 cp
Xlf vctrl 0 loop_filter
Xref vctrl 0 vdd vmid vlo vhi vdd 0 vctrl_ref
Xcmp vctrl vlo vhi hi lo ibcmp vdd 0 window_cmp
Xls up dn 0 wide vdd 0 lock_sense
Xbias vdd nsp nsp nsp nsp nsp nsp nsp nsp nsp nsp nsp nsp nsp nsp nsp nsp nsp nsp nsp ibcp ibcmp vdd 0 bias_gen
Vsp nsp 0 0

* behavioural oscillator and feedback divider, fitted to the tuning curve at this corner
* phase node holds the feedback phase, in cycles, relative to the reference
Bph 0 ph I=(({a0:.9e})+({a1:.9e})*v(vctrl)+({a2:.9e})*v(vctrl)*v(vctrl))/{RATIO}-{FREF:g}
Cph ph 0 1
Rph ph 0 1e12
Bfb fbsrc 0 V=v(vbeh)/2*(1+tanh(70*sin(2*pi*({FREF:g}*time+v(ph)+{phase0:.9f}))))
Rfb fbsrc fb 100

.ic v(vctrl)={vlock:.6f} v(ph)=0
.options method=trap
.control
set wr_singlescale
set wr_vecnames
tran 1p {SETTLE_STOP:g} 0 {SETTLE_STEP:g}
wrdata settle.txt v(ref) v(fb) v(vctrl) v(up) v(dn)
quit
.endc
.end
"""


def settle(workdir, header, netlist, vdd, tuning):
    seconds = run_ngspice(workdir, "settle.spice", settling_deck(header, netlist, vdd, tuning))
    data = read_wrdata(os.path.join(workdir, "settle.txt"), ["v(ref)", "v(fb)", "v(vctrl)"])
    t = data["time"]
    if t[-1] < 0.99 * SETTLE_STOP:
        raise MeasureError(f"settling run stopped at {t[-1]:g} s")
    ref_edges = crossings(t, data["v(ref)"], vdd / 2)
    fb_edges = crossings(t, data["v(fb)"], vdd / 2)
    first = loop_meas.lock_error_s(ref_edges[:10], fb_edges, PERIOD)
    error = loop_meas.lock_error_s(ref_edges, fb_edges, PERIOD)
    say(f"settling run: initial error {first * 1e12:.0f} ps, last ten cycles {error * 1e12:.1f} ps, "
        f"vctrl {data['v(vctrl)'][-1]:.4f} V, {seconds:.0f} s of CPU")
    return error


# transistor run: the whole loop on transistors, started in lock

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PARENTS = ["circuits/div2_quad.spice", "circuits/div2_cml.spice", "circuits/fb_divider.spice",
           "circuits/healq_top.spice", "benches/lane_load.spice"]


def transistor_deck(header, netlist, vdd, tuning, ref_delay, enable_time, stop, pump_on):
    band = tuning["band"]
    bits = [(band >> k) & 1 for k in range(3)]
    edge = 30e-12
    includes = "\n".join(f".include {os.path.join(ROOT, name)}" for name in PARENTS)
    lanes = "\n".join(f"Xload{k}i l{k}ip l{k}in vlane 0 lane_load\nXload{k}q l{k}qp l{k}qn vlane 0 lane_load"
                      for k in range(4))
    pump = f"PULSE(0 {{vdd}} {enable_time:g} {edge:g} {edge:g} 1 2)" if pump_on else "0"
    return f"""whole loop on transistors
.include {header}
.include {netlist}
{includes}

* supplies, Healq apart from the lane loads
Vdd vdd 0 {{vdd}}
Vlane vlane 0 {{vdd}}

* reference, 250 MHz through 50 ohm
Vref refsrc 0 PULSE(0 {{vdd}} {ref_delay:g} {edge:g} {edge:g} {PERIOD / 2 - edge:g} {PERIOD:g})
Rref refsrc refin 50

* preset codes: band, loop closed, default pump current, lanes on
Vb0 b0 0 {{{bits[0]}*vdd}}
Vb1 b1 0 {{{bits[1]}*vdd}}
Vb2 b2 0 {{{bits[2]}*vdd}}
Vhold hold 0 0
Vcpen cp_en 0 {pump}
Vicp0 icp0 0 {{vdd}}
Vicp1 icp1 0 0
Ven en 0 {{vdd}}
Vlen len 0 {{vdd}}
Vrst rst_n 0 PULSE(0 {{vdd}} 0.2n {edge:g} {edge:g} 1 2)
Vclr clear 0 0

Xtop refin l0ip l0in l0qp l0qn l1ip l1in l1qp l1qn l2ip l2in l2qp l2qn l3ip l3in l3qp l3qn
+ b0 b1 b2 hold cp_en icp0 icp1 en len len len len rst_n clear
+ vctrl hi lo wide clk_ref4 clk_fb4 vdd 0 healq_top

* lane loads
{lanes}

.ic v(vctrl)={tuning["vlock"]:.6f} v(xtop.outp)={{vdd+0.05}} v(xtop.outn)={{vdd-0.05}}
.options method=trap
.control
set wr_singlescale
set wr_vecnames
save v(xtop.ref) v(xtop.fb) v(vctrl) v(xtop.outp) v(xtop.outn) v(xtop.up) v(xtop.dn) i(vdd)
tran 1p {stop:g} 0 2.5p
wrdata whole.txt v(xtop.ref) v(xtop.fb) v(vctrl) v(xtop.outp) v(xtop.outn) i(vdd)
quit
.endc
.end
"""


def whole_loop(workdir, header, netlist, vdd, tuning):
    """Ten reference cycles on transistors, the reference placed just ahead of the feedback edges."""
    names = ["v(xtop.ref)", "v(xtop.fb)", "v(vctrl)", "v(xtop.outp)", "v(xtop.outn)", "i(vdd)"]

    # find the feedback phase with the pump off
    pre = os.path.join(workdir, "whole_pre")
    os.makedirs(pre, exist_ok=True)
    write_spiceinit(pre)
    seconds = run_ngspice(pre, "whole.spice", transistor_deck(header, netlist, vdd, tuning, 1e-9, 0, PRE_STOP, False))
    data = read_wrdata(os.path.join(pre, "whole.txt"), names)
    t = data["time"]
    say(f"whole loop, pump off: {t[-1] * 1e9:.1f} ns in {seconds:.0f} s of CPU, "
        f"{seconds / (t[-1] * 1e9):.1f} s per simulated ns")
    fb_edges = crossings(t, data["v(xtop.fb)"], vdd / 2)
    fb_edges = fb_edges[fb_edges > 6e-9]
    ref_edges = crossings(t, data["v(xtop.ref)"], vdd / 2)
    src_edges = 1e-9 + 15e-12 + PERIOD * np.arange(ref_edges.size + 2)
    if fb_edges.size < 1 or ref_edges.size < 1:
        raise MeasureError("no feedback or reference edge in the pump-off run")
    receiver_delay = float(np.median([r - src_edges[np.argmin(np.abs(src_edges - r))] for r in ref_edges]))
    first_fb = fb_edges[0]
    ref_delay = (first_fb - TRANSISTOR_LAG - receiver_delay - 15e-12) % PERIOD
    # enable the pump once a reference and feedback pair has cleared the detector
    enable_time = first_fb + PERIOD / 2
    stop = first_fb + (TRANSISTOR_CYCLES + 1.5) * PERIOD

    # ten cycles with the pump on
    main_dir = os.path.join(workdir, "whole")
    os.makedirs(main_dir, exist_ok=True)
    write_spiceinit(main_dir)
    seconds = run_ngspice(main_dir, "whole.spice",
                          transistor_deck(header, netlist, vdd, tuning, ref_delay, enable_time, stop, True))
    data = read_wrdata(os.path.join(main_dir, "whole.txt"), names)
    t = data["time"]
    if t[-1] < 0.999 * stop:
        raise MeasureError(f"whole-loop run stopped at {t[-1]:g} s")
    ns = t[-1] * 1e9
    say(f"whole loop, pump on: {ns:.1f} ns in {seconds:.0f} s of CPU, {seconds / ns:.1f} s per simulated ns")

    result = measure_whole(data, vdd, enable_time, tuning["kvco"])
    result["seconds_per_ns"] = seconds / ns
    return result


def measure_whole(data, vdd, enable_time, kvco):
    t = data["time"]
    ref_edges = crossings(t, data["v(xtop.ref)"], vdd / 2)
    fb_edges = crossings(t, data["v(xtop.fb)"], vdd / 2)
    vco_edges = crossings(t, data["v(xtop.outp)"] - data["v(xtop.outn)"], 0.0)
    window_end = enable_time + TRANSISTOR_CYCLES * PERIOD
    result = {"power": mean_power_w(t, data["i(vdd)"], vdd, enable_time, window_end)}

    # count every feedback period that starts after the pump is enabled
    fb_run = fb_edges[fb_edges >= enable_time]
    counts = loop_meas.cycle_counts(fb_run, vco_edges)
    result["count_error"] = loop_meas.count_error(fb_run, vco_edges, RATIO)
    say(f"whole loop: {fb_run.size - 1} feedback periods of {counts.tolist()} oscillator cycles")

    # correction: lag at the detector, control voltage between pump pulses
    try:
        if result["count_error"] != 0:
            raise MeasureError("the feedback count is wrong, so the loop is not in lock")
        lags = loop_meas.phase_errors(ref_edges[ref_edges >= enable_time], fb_run, PERIOD)
        quiet = [enable_time + PERIOD / 2, window_end - PERIOD / 2]
        v_first, v_last = np.interp(quiet, t, data["v(vctrl)"])
        result["correction_sign"] = loop_meas.correction_sign(float(np.mean(lags)), v_last - v_first, kvco)
        result["mean_lag"] = float(np.mean(lags))
        say(f"whole loop: lags {np.round(lags * 1e12, 1).tolist()} ps, vctrl {v_first:.4f} to {v_last:.4f} V")
    except MeasureError as problem:
        say(f"whole loop: no correction sign, {problem}")
    return result


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    workdir = os.environ.get("SIGNOFF_DIR")
    if not (header and netlist and workdir):
        raise MeasureError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set")
    header, netlist, workdir = map(os.path.abspath, (header, netlist, workdir))
    write_spiceinit(workdir)
    vdd = vco_char.header_vdd(header)
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    say(f"loop bench at {corner}, {vdd} V")

    tuning = characterise(workdir, header, netlist, vdd)
    say(f"band {tuning['band']}, lock point {tuning['vlock']:.4f} V, local Kvco {tuning['kvco'] / 1e6:.0f} MHz/V")
    print(f"band = {tuning['band']}")
    print(f"vlock_v = {tuning['vlock']:.4f}")
    print(f"kvco_mhz_per_v = {tuning['kvco'] / 1e6:.1f}")

    error = settle(workdir, header, netlist, vdd, tuning)
    say("lock_error_ps comes from the settling run (behavioural oscillator and dividers, transistor detector, pump and filter)")
    print(f"lock_error_ps = {error * 1e12:.2f}")

    whole = whole_loop(workdir, header, netlist, vdd, tuning)
    say("count_error, correction_sign and power_mw come from the whole-loop transistor run (ten reference cycles)")
    print(f"count_error = {whole['count_error']}")
    print(f"power_mw = {whole['power'] * 1e3:.2f}")
    print(f"cpu_s_per_ns = {whole['seconds_per_ns']:.2f}")
    if "correction_sign" not in whole:
        raise MeasureError("the correction sign could not be measured")
    print(f"correction_sign = {whole['correction_sign']}")
    print(f"start_lag_ps = {whole['mean_lag'] * 1e12:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, subprocess.TimeoutExpired, OSError) as problem:
        print(f"loop bench failed: {problem}".replace("=", " is "), file=sys.stderr)
        sys.exit(1)
