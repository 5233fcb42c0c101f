"""Oscillator bench"""

import os
import resource
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from healq import vco_char  # noqa: E402
from healq.vco_char import BANDS, MeasureError  # noqa: E402

COLD_C = -40
HOT_C = 125
TARGET_HZ = 8e9


def progress(text):
    print(text.replace("=", ":"), flush=True)


def largest(values):
    """The value of largest magnitude, sign kept."""
    values = list(values)
    if not values:
        raise MeasureError("no value to judge")
    return max(values, key=abs)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    try:
        header = os.path.abspath(os.environ["SIGNOFF_HEADER"])
        netlist = os.path.abspath(os.environ["SIGNOFF_NETLIST"])
        workdir = os.path.join(os.path.abspath(os.environ["SIGNOFF_DIR"]), "runs")
    except KeyError as missing:
        raise MeasureError(f"{missing} is not set")
    vdd = vco_char.header_vdd(header)
    vlo, vmid, vhi = vco_char.control_window(vdd)
    corner_temp = vco_char.header_temp(header)
    corner = os.environ.get("SIGNOFF_CORNER", "hand run")
    progress(f"vco bench at {corner}: vdd {vdd:g} V, {corner_temp:g} C, window {vlo:.4f} to {vhi:.4f} V")
    started = time.time()


    # every band at vmid and the window ends, then the temperature ends at vmid
    # The corner's own runs stand for the temperature end that equals the corner's temperature.
    missing = [temp for temp in (COLD_C, HOT_C) if temp != corner_temp]
    points = [(band, v, None) for band in range(BANDS) for v in (vmid, vlo, vhi)]
    points += [(band, vmid, temp) for temp in missing for band in range(BANDS)]
    settled = vco_char.track_points(workdir, header, netlist, points, report=progress)
    runs, extra = settled[:3 * BANDS], settled[3 * BANDS:]
    f_mid = [runs[3 * band]["frequency"] for band in range(BANDS)]
    f_low = [runs[3 * band + 1]["frequency"] for band in range(BANDS)]
    f_high = [runs[3 * band + 2]["frequency"] for band in range(BANDS)]
    ends = {temp: [runs[3 * band] for band in range(BANDS)] for temp in (COLD_C, HOT_C) if temp == corner_temp}
    for number, temp in enumerate(missing):
        ends[temp] = extra[number * BANDS:(number + 1) * BANDS]

    # figures
    slopes = vco_char.window_slopes(f_low, f_mid, f_high, vlo, vmid, vhi)
    amplitudes = [r["tank_amplitude"] for r in settled]
    nearest = min(range(BANDS), key=lambda band: abs(f_mid[band] - TARGET_HZ))
    centre = runs[3 * nearest]
    figures = {
        "f_low_ghz": min(f_low) / 1e9,
        "f_high_ghz": max(f_high) / 1e9,
        "overlap_steps": vco_char.band_overlap_steps(f_low, f_mid, f_high),
        "step_max_mhz": vco_char.largest_step_near(f_mid) / 1e6,
        "slope_min_mhz_per_v": vco_char.smallest_slope(slopes) / 1e6,
        "amp_worst_v": vco_char.worst_amplitude(amplitudes),
        "amp_min_v": min(amplitudes),
        "amp_max_v": max(amplitudes),
        "nearest_band": nearest,
        "tank_amp_v": centre["tank_amplitude"],
        "buffer_amp_v": centre["buffer_amplitude"],
        "core_current_ma": centre["core_current"] * 1e3,
        "amp_ctrl_current_ma": centre["amp_current"] * 1e3,
        "vco_power_mw": (centre["core_current"] + centre["amp_current"]) * vdd * 1e3,
        # vctrl load and gate bias drop
        "vctrl_current_ua": largest(r["vctrl_current"] for r in settled) * 1e6,
        "vctrl_current_cold_ua": largest(r["vctrl_current"] for r in ends[COLD_C]) * 1e6,
        "vctrl_current_hot_ua": largest(r["vctrl_current"] for r in ends[HOT_C]) * 1e6,
        "vctrl_conduction_na": largest(r["vctrl_conduction"] for r in settled) * 1e9,
        "gate_current_na": largest(r["gate_current"] for r in settled) * 1e9,
        "gate_bias_drop_mv": largest(r["gate_bias_drop"] for r in settled) * 1e3,
    }
    for band in range(BANDS):
        figures[f"band{band}_vlo_ghz"] = f_low[band] / 1e9
        figures[f"band{band}_vmid_ghz"] = f_mid[band] / 1e9
        figures[f"band{band}_vhi_ghz"] = f_high[band] / 1e9
        figures[f"band{band}_slope_low_mhz_per_v"] = slopes[band][0] / 1e6
        figures[f"band{band}_slope_high_mhz_per_v"] = slopes[band][1] / 1e6
        figures[f"band{band}_amp_v"] = runs[3 * band]["tank_amplitude"]
    for band in range(BANDS - 1):
        figures[f"step{band}{band + 1}_mhz"] = (f_mid[band + 1] - f_mid[band]) / 1e6
    for band in range(BANDS):
        cold = ends[COLD_C][band]
        hot = ends[HOT_C][band]
        figures[f"band{band}_cold_ghz"] = cold["frequency"] / 1e9
        figures[f"band{band}_hot_ghz"] = hot["frequency"] / 1e9
        figures[f"band{band}_drift_mhz"] = (hot["frequency"] - cold["frequency"]) / 1e6
        figures[f"band{band}_cold_amp_v"] = cold["tank_amplitude"]
        figures[f"band{band}_hot_amp_v"] = hot["tank_amplitude"]
    search_runs = sum(r["runs"] for r in settled)
    figures["ngspice_runs"] = search_runs
    figures["cpu_s"] = cpu_seconds()
    progress(f"{search_runs} ngspice runs for {len(settled)} points, {time.time() - started:.0f} s of wall time")
    progress("every figure comes from the schematic at this corner, amp_ctrl settled for each point")

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"vco bench failed: {error}".replace("=", ":"), file=sys.stderr)
        sys.exit(1)
