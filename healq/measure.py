"""Waveform measurements"""

import math
import os

import numpy as np


class MeasureError(Exception):
    pass


# ngspice set-up

SPICEINIT_OSDI = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")


def write_spiceinit(workdir):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise MeasureError("PDK_ROOT is not set")
    osdi_dir = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for name in SPICEINIT_OSDI:
        path = os.path.join(osdi_dir, name)
        if not os.path.exists(path):
            raise MeasureError(f"missing model library {path}")
        lines.append(f"osdi {path}")
    with open(os.path.join(workdir, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


# wrdata files

def read_columns(path, scale, error=MeasureError):
    """Header and rows of a wrdata file whose first column is scale, every row whole and finite."""
    if not os.path.exists(path):
        raise error(f"missing data file {path}")
    with open(path) as handle:
        text = handle.read()
    if not text.strip():
        raise error(f"{path}: empty data file")

    # A run cut short leaves its last row without a newline, possibly in the middle of a number.
    if not text.endswith("\n"):
        raise error(f"{path}: last row is truncated")

    # check the header
    lines = text.splitlines()
    header = lines[0].split()
    if not header or header[0] != scale:
        raise error(f"{path}: no {scale} column in the header")

    # read the rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise error(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(x) for x in fields])
        except ValueError:
            raise error(f"{path}:{number}: not a number")
    data = np.array(rows).reshape(len(rows), len(header))
    if not np.all(np.isfinite(data)):
        raise error(f"{path}: non-finite values")
    return [word.lower() for word in header], data


def read_wrdata(path, names):
    """Read a file written by wrdata with wr_singlescale and wr_vecnames."""
    lower, data = read_columns(path, "time")
    if len(set(lower)) != len(lower):
        raise MeasureError(f"{path}: a vector appears twice in the header")
    if len(data) < 2:
        raise MeasureError(f"{path}: fewer than two time points")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")

    # pick the vectors
    result = {"time": data[:, 0]}
    for name in names:
        key = name.lower()
        if key not in lower:
            raise MeasureError(f"{path}: no vector {name}")
        result[name] = data[:, lower.index(key)]
    return result


# echoed operating points

def read_points(log_text):
    """Values echoed by a deck as lines 'point NAME VALUE'."""
    points = {}
    for line in log_text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "point":
            continue
        if len(fields) != 3:
            raise MeasureError(f"garbled point line: {line!r}")
        try:
            value = float(fields[2])
        except ValueError:
            raise MeasureError(f"garbled point line: {line!r}")
        if not math.isfinite(value):
            raise MeasureError(f"non-finite point {fields[1]}")
        points[fields[1]] = value
    if not points:
        raise MeasureError("no point lines in the log")
    return points


# edges

def _check(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("time and value must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("non-finite samples")
    return t, v


def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, linearly interpolated."""
    t, v = _check(t, v)
    if edge not in ("rise", "fall", "both"):
        raise MeasureError(f"unknown edge {edge}")
    above = v >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if edge == "rise":
        index = index[above[index + 1]]
    elif edge == "fall":
        index = index[~above[index + 1]]
    v0 = v[index]
    v1 = v[index + 1]
    fraction = (level - v0) / (v1 - v0)
    return t[index] + fraction * (t[index + 1] - t[index])


def frequency(t, v, level, start=0.0):
    """Mean frequency from rising crossings after start."""
    edges = crossings(t, v, level)
    edges = edges[edges >= start]
    if edges.size < 3:
        raise MeasureError(f"only {edges.size} rising edges after {start:g} s")
    return (edges.size - 1) / (edges[-1] - edges[0])


def phase_errors(ref_edges, fb_edges, period):
    """For each reference edge, the nearest feedback edge's lag (positive: fb late)."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.size == 0 or fb_edges.size == 0:
        raise MeasureError("no edges to compare")
    errors = []
    for edge in ref_edges:
        nearest = fb_edges[np.argmin(np.abs(fb_edges - edge))]
        lag = nearest - edge
        if abs(lag) <= period / 2:
            errors.append(lag)
    if not errors:
        raise MeasureError("no feedback edge within half a period of a reference edge")
    return np.array(errors)


# spectra and power

def tone_amplitude(t, v, f, start):
    """Amplitude of the component of v at f, over whole periods after start."""
    t, v = _check(t, v)
    if f <= 0:
        raise MeasureError("tone frequency must be positive")

    # Let start precede the first sample by up to 1% of a period, because callers pass a slice cut at start.
    if start < t[0] - 0.01 / f:
        raise MeasureError(f"start {start:g} s lies before the waveform")
    periods = math.floor((t[-1] - start) * f + 1e-9)
    if periods < 1:
        raise MeasureError("less than one period after start")
    stop = start + periods / f
    grid = np.linspace(start, stop, 64 * periods, endpoint=False)
    sampled = np.interp(grid, t, v)
    phase = 2 * math.pi * f * grid
    c = 2 * np.mean(sampled * np.cos(phase))
    s = 2 * np.mean(sampled * np.sin(phase))
    return float(math.hypot(c, s))


def spur_dbc(amplitude_v, kvco_hz_per_v, fref_hz):
    """Sideband of a control-voltage ripple under narrow-band FM."""
    if amplitude_v <= 0 or kvco_hz_per_v <= 0 or fref_hz <= 0:
        raise MeasureError("spur needs positive ripple, gain and reference")
    return 20 * math.log10(kvco_hz_per_v * amplitude_v / (2 * fref_hz))


def mean_power_w(t, i_supply, vdd, start, stop):
    """Mean power drawn from a supply whose source current is i_supply (ngspice sign: negative when it delivers)."""
    t, i_supply = _check(t, i_supply)
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError("power window outside the waveform")
    mask = (t >= start) & (t <= stop)
    if np.count_nonzero(mask) < 2:
        raise MeasureError("too few points in the power window")
    charge = np.trapezoid(i_supply[mask], t[mask])
    return float(-vdd * charge / (t[mask][-1] - t[mask][0]))
