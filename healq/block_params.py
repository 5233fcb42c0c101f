"""Logic bench parameters from block runs"""

import math
import re

from healq.measure import MeasureError

BANDS = 8
CODES = 8
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (.*)$")
# Not measured by any bench, so the generator states them as assumptions
HEADROOM_V = 0.2
HOLD_OHM = 2000
GAIN_TARGET = {"kvco_mhz_per_v": 780, "icp_ua": 150, "fosc_ghz": 8.0}


def read_figures(text, bench):
    """Every `name = number` line of a bench log as a dict.

    A line of that form whose value is not one finite number, or a name printed twice, raises,
    because a garbled figure must not stand in for a measured one.
    """
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.rstrip())
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise MeasureError(f"{bench}: {name} = {value!r} is not a number") from None
        if not math.isfinite(number):
            raise MeasureError(f"{bench}: {name} = {value} is not finite")
        if name in figures:
            raise MeasureError(f"{bench}: {name} is printed twice")
        figures[name] = number
    if not figures:
        raise MeasureError(f"{bench}: the log holds no figures")
    return figures


def need(figures, bench, name):
    if name not in figures:
        raise MeasureError(f"{bench} prints no {name}")
    return figures[name]


def tuning(vco, cold_c, hot_c):
    """Tuning at vlo, vmid and vhi at both temperature ends, in GHz.

    The vco bench measures every band at the three points at the corner's temperature and at vmid
    only at the two ends, so each end's curve is the corner's curve moved by the band's own
    change at vmid.
    """
    curves = {f"{cold_c:g}": [], f"{hot_c:g}": []}
    for band in range(BANDS):
        points = [need(vco, "vco", f"band{band}_{point}_ghz") for point in ("vlo", "vmid", "vhi")]
        for temp, tag in ((cold_c, "cold"), (hot_c, "hot")):
            shift = need(vco, "vco", f"band{band}_{tag}_ghz") - points[1]
            curves[f"{temp:g}"].append([round(p + shift, 6) for p in points])
    return curves


def logic_figures(vco, model, pfdcp, window, vdd, corner_temp, cold_c, hot_c):
    """The model parameter file's figures, each with its source, from the four benches' figures."""
    pump = [need(pfdcp, "pfdcp", f"icp_code{code}_ua") for code in range(CODES)]
    vmid_ua = need(pfdcp, "pfdcp", "icp_vmid_ua")
    edges = [need(pfdcp, "pfdcp", f"i{side}_{end}_ua") for side in ("up", "dn") for end in ("vlo", "vhi")]
    edge_pct = max(abs(i / vmid_ua - 1) for i in edges) * 100

    c1 = [need(model, "model", f"filter_c1_{tag}_pf") for tag in ("cold", "hot")]
    c2 = [need(model, "model", f"filter_c2_{tag}_pf") for tag in ("cold", "hot")]
    node = [need(model, "model", f"vctrl_c_{tag}_pf") for tag in ("cold", "hot")]

    hi_assert = need(window, "window", "hi_assert_v")
    lo_assert = need(window, "window", "lo_assert_v")
    hi_release = need(window, "window", "hi_release_v")
    lo_release = need(window, "window", "lo_release_v")
    ends = f"{cold_c:g} and {hot_c:g} C"
    return {
        "corner": "typ",
        "vdd": vdd,
        "temps_c": [cold_c, hot_c],
        "tuning_ghz": tuning(vco, cold_c, hot_c),
        "pump_ua": pump,
        "pump_mismatch_pct": need(pfdcp, "pfdcp", "mismatch_pct"),
        "headroom_v": HEADROOM_V,
        "filter": {
            "r_ohm": need(pfdcp, "pfdcp", "filter_r_kohm") * 1e3,
            "c1_f": sum(c1) / 2 * 1e-12,
            "c2_f": sum(c2) / 2 * 1e-12,
            "c_vctrl_f": (sum(node) - sum(c2)) / 2 * 1e-12,
        },
        "comparator": {
            "vlo_trip_v": lo_assert,
            "vhi_trip_v": hi_assert,
            "hi_hysteresis_v": hi_assert - hi_release,
            "lo_hysteresis_v": lo_release - lo_assert,
        },
        "lock_sense_ps": need(pfdcp, "pfdcp", "lock_sense_threshold_ps"),
        "pfd_overlap_ps": need(model, "model", "pump_overlap_ps"),
        "hold_ohm": HOLD_OHM,
        "gain_target": dict(GAIN_TARGET),
        "sources": {
            "tuning_ghz": (f"vco bench: band0_vlo_ghz to band7_vhi_ghz at {corner_temp:g} C, moved for each "
                           f"band by its band_cold_ghz and band_hot_ghz less band_vmid_ghz, so the slopes at "
                           f"{ends} are those at {corner_temp:g} C"),
            "pump_ua": f"pfdcp bench: icp_code0_ua to icp_code7_ua at vmid and {corner_temp:g} C",
            "pump_mismatch_pct": "pfdcp bench: mismatch_pct",
            "headroom_v": (f"assumed, because no bench sweeps the pump to the rails. The pfdcp bench's up and "
                           f"down currents at vlo and vhi lie within {edge_pct:.2f} % of the current at vmid"),
            "filter": (f"pfdcp bench: filter_r_kohm at {corner_temp:g} C. model bench: filter_c1 and filter_c2 "
                       f"as the mean of {ends}, and vctrl_c less filter_c2 for the other blocks on vctrl"),
            "comparator": "window bench: hi_assert_v, hi_release_v, lo_assert_v and lo_release_v",
            "lock_sense_ps": "pfdcp bench: lock_sense_threshold_ps, the shorter of the up and dn thresholds",
            "pfd_overlap_ps": "model bench: pump_overlap_ps, up and dn overlap with aligned edges",
            "hold_ohm": "assumed on-resistance of the vctrl_ref hold and gain gates, which no bench measures",
            "gain_target": "Icp.Kvco target of 150 uA at 780 MHz/V at 8 GHz, a design target of the Healq "
                           "architecture plan (Loop dynamics), not a measurement",
        },
    }
