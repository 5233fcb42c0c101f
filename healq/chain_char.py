"""Feedback chain counts"""

import numpy as np

from healq.loop_meas import cycle_counts
from healq.measure import MeasureError, crossings


# measurement

def differential_peak(t, plus, minus, start):
    """Half the peak-to-peak of plus - minus after start."""
    t = np.asarray(t, dtype=float)
    diff = np.asarray(plus, dtype=float) - np.asarray(minus, dtype=float)
    if t.shape != diff.shape or t.ndim != 1:
        raise MeasureError("time and signals must be equal 1-D arrays")
    window = diff[t >= start]
    if window.size < 2 or not np.all(np.isfinite(window)):
        raise MeasureError(f"no finite samples after {start:g} s")
    return float((window.max() - window.min()) / 2)


def ratio_range(fb_edges, vco_edges):
    """Smallest and largest oscillator cycle count over the feedback periods."""
    counts = cycle_counts(fb_edges, vco_edges)
    return int(counts.min()), int(counts.max())


def stage_counts(t, wave, start, vdd):
    """Oscillator cycles per period at each stage, as (min, max) pairs."""
    vco_edges = crossings(t, wave["outp"] - wave["outn"], 0.0)
    stages = {
        "div2_quad": crossings(t, wave["ip"] - wave["in"], 0.0),
        "div2_cml": crossings(t, wave["d2p"] - wave["d2n"], 0.0),
        "cml2cmos": crossings(t, wave["c2c"], vdd / 2),
        "tspc_div2": crossings(t, wave["t2"], vdd / 2),
        "fb": crossings(t, wave["fb"], vdd / 2),
    }
    result = {}
    for name, edges in stages.items():
        edges = edges[(edges >= start) & (edges <= vco_edges[-1])]
        if edges.size < 2:
            result[name] = None
            continue
        result[name] = ratio_range(edges, vco_edges)
    return result
