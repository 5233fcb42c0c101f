"""Oscillator characterisation"""

import math
import os
import subprocess
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from healq.corner import control_window, header_at_temp, header_vdd
from healq.measure import MeasureError, frequency as rising_frequency, read_wrdata, write_spiceinit

__all__ = [
    "MeasureError", "write_spiceinit", "control_window", "header_vdd", "bench_deck",
    "check_settled", "simulate", "run_points", "frequency", "tuning_curve", "differential_peak",
    "band_overlap_steps", "local_slope",
]

BANDS = 8
STOP_S = 7e-9
SETTLE_S = 3.5e-9
MAX_STEP_S = 2e-12
WORKERS = 2
MIN_AMPLITUDE_V = 0.1
SETTLED_RATIO = 0.1
TIMEOUT_S = 900


# deck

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


def bench_deck(header, netlist, band, vctrl, stop=STOP_S, max_step=MAX_STEP_S):
    """Oscillator, coil and buffer driving the quadrature divider, with bias_gen."""
    if not 0 <= band < BANDS:
        raise MeasureError(f"band {band} outside 0..{BANDS - 1}")
    bits = [(band >> k) & 1 for k in range(3)]
    return f"""oscillator characterisation
.include {header}
.include {netlist}

* supplies, core and coil apart from the rest
Vcore vddc 0 {{vdd}}
Vdd vdd 0 {{vdd}}
Vctrl vctrl 0 {vctrl:.6f}
Vb0 b0 0 {{{bits[0]}*vdd}}
Vb1 b1 0 {{{bits[1]}*vdd}}
Vb2 b2 0 {{{bits[2]}*vdd}}

* bias, unused outputs sink to ground
Xbias vdd ivco ivbuf iq1 iq2 nspare nspare nspare nspare nspare nspare nspare nspare nspare nspare nspare nspare nspare nspare nspare nspare nspare vdd 0 bias_gen
Vspare nspare 0 0

* oscillator and tank
Xcore outp outn vctrl b0 b1 b2 ivco vddc 0 vco_core
Xcoil outp outn vddc 0 coil
Cwtp outp 0 15f ; tank wire estimate
Cwtn outn 0 15f ; tank wire estimate

* buffer and quadrature divider
Xbuf outp outn bufp bufn ivbuf vdd 0 vco_buffer
Cwbp bufp 0 10f ; buffer to divider wire estimate
Cwbn bufn 0 10f ; buffer to divider wire estimate
Xlati qqn qqp bufp bufn qip qin iq1 vdd 0 cml_latch
Xlatq qip qin bufn bufp qqp qqn iq2 vdd 0 cml_latch
Cwip qip 0 20f ; divider output wire and next stage estimate
Cwin qin 0 20f ; divider output wire and next stage estimate
Cwqp qqp 0 20f ; divider output wire and next stage estimate
Cwqn qqn 0 20f ; divider output wire and next stage estimate

* start-up kick
.ic v(outp)={{vdd+0.05}} v(outn)={{vdd-0.05}} v(qip)={{vdd}} v(qin)={{vdd-0.4}}

.options method=trap
.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(bufp) v(bufn) i(vcore)
tran {max_step:g} {stop:g} 0 {max_step:g}
wrdata wave.txt v(outp) v(outn) v(bufp) v(bufn) i(vcore)
quit
.endc
.end
"""


# runs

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


def check_settled(t, vp, vn, start, span=1e-9):
    """Fail unless the amplitude of the first and last span after start agree within SETTLED_RATIO."""
    t = np.asarray(t, dtype=float)
    vp = np.asarray(vp, dtype=float)
    vn = np.asarray(vn, dtype=float)
    head = t < start + span
    early = differential_peak(t[head], vp[head], vn[head], start)
    late = differential_peak(t, vp, vn, t[-1] - span)
    if early <= 0 or not 1 - SETTLED_RATIO < late / early < 1 + SETTLED_RATIO:
        raise MeasureError(f"amplitude moves from {early:.3g} to {late:.3g} V, not settled")
    return late


def simulate(workdir, header, netlist, band, vctrl, temp=None):
    """One transient; returns frequency, tank and buffer amplitudes and core current."""
    os.makedirs(workdir, exist_ok=True)
    write_spiceinit(workdir)
    header = _header_at(workdir, os.path.abspath(header), temp)
    deck = bench_deck(os.path.abspath(header), os.path.abspath(netlist), band, vctrl)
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
    data = read_wrdata(wave, ["v(outp)", "v(outn)", "v(bufp)", "v(bufn)", "i(vcore)"])
    t = data["time"]
    if t[-1] < 0.99 * STOP_S:
        raise MeasureError(f"{workdir}: transient stopped at {t[-1]:g} s")
    tank = data["v(outp)"] - data["v(outn)"]
    window = t >= SETTLE_S
    amplitude = differential_peak(t, data["v(outp)"], data["v(outn)"], SETTLE_S)
    if amplitude < MIN_AMPLITUDE_V:
        raise MeasureError(f"{workdir}: the oscillator did not start ({amplitude:.3g} V peak)")
    check_settled(t, data["v(outp)"], data["v(outn)"], SETTLE_S)
    return {
        "frequency": rising_frequency(t, tank, 0.0, SETTLE_S),
        "tank_amplitude": amplitude,
        "buffer_amplitude": differential_peak(t, data["v(bufp)"], data["v(bufn)"], SETTLE_S),
        "core_current": float(-np.trapezoid(data["i(vcore)"][window], t[window]) / (t[-1] - t[window][0])),
    }


def run_points(workdir, header, netlist, points, workers=WORKERS, report=None):
    """Simulate (band, vctrl, temp) points, at most `workers` ngspice runs at once."""
    def one(index):
        band, vctrl, temp = points[index]
        tag = "cold" if temp is not None and temp < 25 else "hot" if temp is not None else "nom"
        folder = os.path.join(workdir, f"b{band}_v{vctrl * 1000:.0f}_{tag}")
        result = simulate(folder, header, netlist, band, vctrl, temp)
        if report:
            report(f"band {band} vctrl {vctrl:.4f} V {tag}: {result['frequency'] / 1e9:.4f} GHz")
        return result

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(one, range(len(points))))


def frequency(workdir, header, netlist, band, vctrl, temp=None):
    """Oscillation frequency in Hz of one band at one control voltage."""
    return simulate(workdir, header, netlist, band, vctrl, temp)["frequency"]


def tuning_curve(workdir, header, netlist, band, vctrls):
    """Frequencies in Hz of one band over a list of control voltages."""
    results = run_points(workdir, header, netlist, [(band, v, None) for v in vctrls])
    return [r["frequency"] for r in results]


# figures

def local_slope(f_below, f_above, step):
    """Slope in Hz/V from two frequencies step volts apart."""
    if step <= 0:
        raise MeasureError("slope step must be positive")
    for value in (f_below, f_above):
        if not (math.isfinite(value) and value > 0):
            raise MeasureError(f"bad frequency {value}")
    return (f_above - f_below) / step


def band_overlap_steps(f_low, f_mid, f_high):
    """Smallest overlap of adjacent bands, in band steps.

    Each list holds one frequency a band at vlo, vmid and vhi. Bands are ordered by
    their frequency at vmid. For each adjacent pair the overlap is the upper edge of the
    lower band minus the lower edge of the upper band, over the step between their
    vmid frequencies.
    """
    rows = [np.asarray(x, dtype=float) for x in (f_low, f_mid, f_high)]
    if len({r.shape for r in rows}) != 1 or rows[0].ndim != 1 or rows[0].size < 2:
        raise MeasureError("band lists must be equal, one-dimensional and hold two bands or more")
    low, mid, high = rows
    if not all(np.all(np.isfinite(r)) and np.all(r > 0) for r in rows):
        raise MeasureError("band frequencies must be finite and positive")
    if np.any(high <= low):
        raise MeasureError("a band does not rise from vlo to vhi")
    order = np.argsort(mid)
    low, mid, high = low[order], mid[order], high[order]
    steps = np.diff(mid)
    if np.any(steps <= 0):
        raise MeasureError("two bands share a frequency at vmid")
    return float(np.min((high[:-1] - low[1:]) / steps))
