"""Oscillator bench"""

import os
import subprocess
import sys
import time

sys.path.insert(0, os.getcwd())

from healq.vco_char import (BANDS, MeasureError, band_overlap_steps, control_window, header_vdd,
                            local_slope, run_points)

SLOPE_STEP_V = 0.025
COLD_C = -40
HOT_C = 125
TARGET_HZ = 8e9


def progress(text):
    print(text.replace("=", ":"), flush=True)


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        workdir = os.path.join(os.environ["SIGNOFF_DIR"], "runs")
    except KeyError as missing:
        raise MeasureError(f"{missing} is not set")
    vdd = header_vdd(header)
    vlo, vmid, vhi = control_window(vdd)
    corner = os.environ.get("SIGNOFF_CORNER", "hand run")
    progress(f"vco bench at {corner}: vdd {vdd:g} V, window {vlo:.4f} to {vhi:.4f} V")
    started = time.time()

    # sweep every band over the window
    points = [(band, v, None) for band in range(BANDS) for v in (vlo, vmid, vhi)]
    window = run_points(workdir, header, netlist, points, report=progress)
    f_low = [window[3 * band]["frequency"] for band in range(BANDS)]
    f_mid = [window[3 * band + 1]["frequency"] for band in range(BANDS)]
    f_high = [window[3 * band + 2]["frequency"] for band in range(BANDS)]

    # local gain at vmid on every band
    points = [(band, vmid + sign * SLOPE_STEP_V, None) for band in range(BANDS) for sign in (-1, 1)]
    slope_runs = run_points(workdir, header, netlist, points, report=progress)
    kvco = [local_slope(slope_runs[2 * band]["frequency"], slope_runs[2 * band + 1]["frequency"],
                        2 * SLOPE_STEP_V) for band in range(BANDS)]

    # temperature ends at vmid
    points = [(band, vmid, temp) for temp in (COLD_C, HOT_C) for band in range(BANDS)]
    ends = run_points(workdir, header, netlist, points, report=progress)

    nearest = min(range(BANDS), key=lambda band: abs(f_mid[band] - TARGET_HZ))
    centre = window[3 * nearest + 1]
    progress(f"band nearest 8 GHz is {nearest}, {time.time() - started:.0f} s of simulation")

    figures = {
        "f_low_ghz": min(f_low) / 1e9,
        "f_high_ghz": max(f_high) / 1e9,
        "overlap_steps": band_overlap_steps(f_low, f_mid, f_high),
        "kvco_mhz_per_v": kvco[nearest] / 1e6,
        "kvco_min_mhz_per_v": min(kvco) / 1e6,
        "kvco_max_mhz_per_v": max(kvco) / 1e6,
        "tank_amp_v": centre["tank_amplitude"],
        "buffer_amp_v": centre["buffer_amplitude"],
        "vco_current_ma": centre["core_current"] * 1e3,
        "vco_power_mw": centre["core_current"] * vdd * 1e3,
        "nearest_band": nearest,
    }
    for band in range(BANDS):
        figures[f"band{band}_vlo_ghz"] = f_low[band] / 1e9
        figures[f"band{band}_vmid_ghz"] = f_mid[band] / 1e9
        figures[f"band{band}_vhi_ghz"] = f_high[band] / 1e9
        figures[f"band{band}_kvco_mhz_per_v"] = kvco[band] / 1e6
    for band in range(BANDS):
        figures[f"band{band}_cold_ghz"] = ends[band]["frequency"] / 1e9
        figures[f"band{band}_hot_ghz"] = ends[BANDS + band]["frequency"] / 1e9

    # print figures
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"vco bench failed: {error}".replace("=", ":"), file=sys.stderr)
        sys.exit(1)
