"""Block model parameters for the real-number models"""

import json
import math
import sys

from healq.corner import control_window
from healq.measure import MeasureError

BANDS = 8
CODES = 8
GAIN_TAP_V = 0.12
FINE_CYCLES = 1024
GAIN_CYCLES = 4096
DIVIDE = 32
KEYS = ("corner", "vdd", "temps_c", "tuning_ghz", "pump_ua", "pump_mismatch_pct",
        "headroom_v", "filter", "comparator", "lock_sense_ps", "pfd_overlap_ps",
        "hold_ohm", "gain_target", "sources")
FILTER_KEYS = ("r_ohm", "c1_f", "c2_f", "c_vctrl_f")
COMPARATOR_KEYS = ("vlo_trip_v", "vhi_trip_v", "hi_hysteresis_v", "lo_hysteresis_v")
SLOPE_UNIT = 64


def _number(value, name, low, high):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasureError(f"{name} is not a number: {value!r}")
    if not low <= value <= high:
        raise MeasureError(f"{name} = {value} lies outside {low} to {high}")
    return float(value)


def fit_tuning(points_hz, vlo, vmid, vhi):
    """Quadratic f = f0 + f1 (v - vmid) + f2 (v - vmid)^2 through the three points."""
    low, middle, high = points_hz
    if not low < middle < high:
        raise MeasureError(f"tuning points {points_hz} do not rise from vlo to vhi")
    below = vlo - vmid
    above = vhi - vmid
    slope_low = (low - middle) / below
    slope_high = (high - middle) / above
    f2 = (slope_high - slope_low) / (above - below)
    f1 = slope_low - f2 * below
    return middle, f1, f2


def error_limit(band_vmid_hz):
    """Half the largest band step plus one count, in counts of a 1024-cycle window."""
    steps = [b - a for a, b in zip(band_vmid_hz, band_vmid_hz[1:])]
    if min(steps) <= 0:
        raise MeasureError("bands do not rise in frequency at vmid")
    largest = max(steps)
    at = band_vmid_hz[steps.index(largest)] + largest / 2
    return math.ceil(largest / 2 / at * FINE_CYCLES) + 1


def slope_ratio(fits, half_step_hz):
    """Slope above vmid over the slope below, in 1/64, for the band search's weighting.

    Each slope is the mean over the span that half_step_hz takes at the slope at vmid, on its
    own side, because the two candidate bands of a close choice lock about that far from vmid.
    Both are averaged over every fitted curve.
    """
    above = below = 0.0
    for _, f1, f2 in fits:
        if f1 <= 0:
            raise MeasureError(f"tuning slope {f1:g} Hz/V at vmid is not positive")
        dv = half_step_hz / f1
        above += f1 + f2 * dv
        below += f1 - f2 * dv
    if above <= 0 or below <= 0:
        raise MeasureError("tuning curves turn over within half a band step of vmid")
    ratio = round(SLOPE_UNIT * above / below)
    if not 1 <= ratio <= 255:
        raise MeasureError(f"slope ratio {ratio}/{SLOPE_UNIT} does not fit the 8-bit field")
    return ratio


def gain_target_product(vdd, kvco_hz_per_v, icp_ua, fosc_hz):
    """Target of Kvco count times pump current (counts uA) for the gain calibration."""
    tap = GAIN_TAP_V * vdd / 1.2
    return round(kvco_hz_per_v * tap / fosc_hz * GAIN_CYCLES * icp_ua)


def check(figures):
    """Validate the figures and return the fitted parameters."""
    for key in KEYS:
        if key not in figures:
            raise MeasureError(f"model figures lack {key}")
    vdd = _number(figures["vdd"], "vdd", 1.0, 1.4)
    vlo, vmid, vhi = control_window(vdd)

    # tuning curves at both temperature ends
    temps = figures["temps_c"]
    if len(temps) != 2:
        raise MeasureError("temps_c must hold the cold and the hot end")
    cold, hot = (_number(t, "temps_c", -60, 160) for t in temps)
    if not cold < hot:
        raise MeasureError(f"temps_c {temps} must be cold then hot")
    curves = []
    for temp in (cold, hot):
        table = figures["tuning_ghz"].get(f"{temp:g}")
        if table is None:
            raise MeasureError(f"no tuning curves at {temp:g} C")
        if len(table) != BANDS:
            raise MeasureError(f"{len(table)} bands at {temp:g} C, expected {BANDS}")
        fits = []
        for band, row in enumerate(table):
            if len(row) != 3:
                raise MeasureError(f"band {band} at {temp:g} C needs vlo, vmid and vhi")
            points = [_number(v, f"band {band}", 5.0, 12.0) * 1e9 for v in row]
            fits.append(fit_tuning(points, vlo, vmid, vhi))
        error_limit([fit[0] for fit in fits])
        curves.append(fits)

    half_step = max(b[0] - a[0] for fits in curves for a, b in zip(fits, fits[1:])) / 2
    ratio = slope_ratio([fit for fits in curves for fit in fits], half_step)

    # pump, filter, comparator and sense figures
    pump = figures["pump_ua"]
    if len(pump) != CODES:
        raise MeasureError(f"{len(pump)} pump codes, expected {CODES}")
    pump = [_number(i, "pump_ua", 20, 255) for i in pump]
    if any(b <= a for a, b in zip(pump, pump[1:])):
        raise MeasureError("pump currents do not rise with the code")
    loop_filter = {k: _number(figures["filter"].get(k), k, 0, 1e5) for k in FILTER_KEYS}
    comparator = {k: _number(figures["comparator"].get(k), k, 0, vdd) for k in COMPARATOR_KEYS}
    if not comparator["vlo_trip_v"] < vmid < comparator["vhi_trip_v"]:
        raise MeasureError("comparator trips do not straddle vmid")
    target = figures["gain_target"]
    product = gain_target_product(vdd, _number(target.get("kvco_mhz_per_v"), "kvco", 100, 3000) * 1e6,
                                  _number(target.get("icp_ua"), "icp_ua", 20, 1000),
                                  _number(target.get("fosc_ghz"), "fosc_ghz", 5, 12) * 1e9)
    return {
        "corner": str(figures["corner"]),
        "vdd": vdd,
        "temps": (cold, hot),
        "curves": curves,
        "pump_a": [i * 1e-6 for i in pump],
        "pump_ua": pump,
        "mismatch": _number(figures["pump_mismatch_pct"], "pump_mismatch_pct", 0, 50) / 100,
        "headroom_v": _number(figures["headroom_v"], "headroom_v", 0.05, 0.5),
        "filter": loop_filter,
        "comparator": comparator,
        "wide_ps": _number(figures["lock_sense_ps"], "lock_sense_ps", 50, 2000),
        "overlap_ps": _number(figures["pfd_overlap_ps"], "pfd_overlap_ps", 0, 1000),
        "hold_ohm": _number(figures["hold_ohm"], "hold_ohm", 10, 1e5),
        "error_limit": max(error_limit([fit[0] for fit in fits]) for fits in curves),
        "slope_ratio": ratio,
        "gain_target": product,
    }


def _reals(values):
    return "'{" + ", ".join(f"{v:.9e}" for v in values) + "}"


def package_text(figures, source):
    p = check(figures)
    lines = [
        f"// Generated by healq/model_params.py from {source}. Do not edit.",
        "",
        "package healq_corner_pkg;",
        "",
        f"  localparam string CORNER = \"{p['corner']}\";",
        f"  localparam real VDD = {p['vdd']:.6f};",
        f"  localparam real TEMP_COLD = {p['temps'][0]:.3f};",
        f"  localparam real TEMP_HOT = {p['temps'][1]:.3f};",
        "",
        "  // tuning f0 + f1 dv + f2 dv^2 about vmid (Hz, Hz/V, Hz/V^2)",
    ]
    for name, fits in zip(("COLD", "HOT"), p["curves"]):
        for index, part in enumerate(("F0", "F1", "F2")):
            lines.append(f"  localparam real {part}_{name} [8] = {_reals(fit[index] for fit in fits)};")
    loop_filter = p["filter"]
    comparator = p["comparator"]
    codes = ", ".join(f"8'd{round(i)}" for i in reversed(p["pump_ua"]))
    lines += [
        "",
        "  // pump and filter",
        f"  localparam real ICP_A [8] = {_reals(p['pump_a'])};",
        f"  localparam real PUMP_MISMATCH = {p['mismatch']:.6f};",
        f"  localparam real HEADROOM_V = {p['headroom_v']:.6f};",
        f"  localparam real R_OHM = {loop_filter['r_ohm']:.6e};",
        f"  localparam real C1_F = {loop_filter['c1_f']:.6e};",
        f"  localparam real C2_F = {loop_filter['c2_f'] + loop_filter['c_vctrl_f']:.6e};",
        f"  localparam real HOLD_OHM = {p['hold_ohm']:.6e};",
        f"  localparam real OVERLAP_PS = {p['overlap_ps']:.3f};",
        "",
        "  // window comparator and lock_sense",
        f"  localparam real VLO_TRIP = {comparator['vlo_trip_v']:.6f};",
        f"  localparam real VHI_TRIP = {comparator['vhi_trip_v']:.6f};",
        f"  localparam real HI_HYSTERESIS = {comparator['hi_hysteresis_v']:.6f};",
        f"  localparam real LO_HYSTERESIS = {comparator['lo_hysteresis_v']:.6f};",
        f"  localparam real WIDE_PS = {p['wide_ps']:.3f};",
        "",
        "  // calibration settings for healq_ctrl",
        f"  localparam int ERROR_LIMIT = {p['error_limit']};",
        f"  localparam int SLOPE_RATIO = {p['slope_ratio']};",
        f"  localparam int GAIN_TARGET = {p['gain_target']};",
        f"  localparam logic [63:0] ICP_UA = {{{codes}}};",
        "",
        "endpackage",
        "",
    ]
    return "\n".join(lines)


def write_package(figures_path, out_path):
    try:
        with open(figures_path) as handle:
            figures = json.load(handle)
    except (OSError, json.JSONDecodeError) as error:
        raise MeasureError(f"cannot read model figures {figures_path}: {error}") from error
    text = package_text(figures, figures_path)
    with open(out_path, "w") as handle:
        handle.write(text)
    return check(figures)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m healq.model_params FIGURES.json OUT.sv")
    params = write_package(sys.argv[1], sys.argv[2])
    print(f"model parameters for {params['corner']} written to {sys.argv[2]}")
