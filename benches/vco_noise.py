"""Oscillator phase-noise bench"""

import json
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.getcwd())

from healq.corner import header_vdd
from healq.measure import MeasureError
from healq.noise_char import oscillator_noise, pair_width, sideband_check, with_pair_width

# Each estimate runs two transients side by side.
SWEEP_WORKERS = 1


def progress(text):
    print(text.replace("=", ":"), flush=True)


def estimate(workdir, header, netlist, vdd, tag=""):
    started = time.time()
    result = oscillator_noise(workdir, header, netlist, vdd, report=lambda text: progress(tag + text))
    result["wall_s"] = time.time() - started
    return result


def print_sources(result, tag=""):
    progress(f"{tag}estimates at 1 MHz from {result['frequency_hz'] / 1e9:.4f} GHz, dBc/Hz:")
    for name, value in sorted(result["sources"].items(), key=lambda item: -item[1]):
        progress(f"{tag}  {name:15s} {value:7.1f} (estimate)")
    progress(f"{tag}  {'total':15s} {result['pn_1mhz_dbc']:7.1f} (estimate)")
    progress(f"{tag}  {'closed form':15s} {result['pn_closed_form_dbc']:7.1f} (estimate)")
    progress(f"{tag}resistors within the bias-node sources, dBc/Hz:")
    for key, value in sorted(result["resistors"].items(), key=lambda item: -item[1]):
        source, path = key.split(":")
        progress(f"{tag}  {path:15s} {value:7.1f} in {source} (estimate)")
    progress(f"{tag}filter resistors, each over every source it reaches, dBc/Hz:")
    for path, value in sorted(result["filter_resistors"].items(), key=lambda item: -item[1]):
        progress(f"{tag}  {path:15s} {value:7.1f} (estimate)")
    slopes = result["slopes"]
    progress(f"{tag}steps of both signs: varactor gate {slopes['gate_up'] / 1e6:.0f} and "
             f"{slopes['gate_down'] / 1e6:.0f} MHz/V ({slopes['gate_scatter_pct']:.1f} % apart), tail gate "
             f"{slopes['tail_up'] / 1e6:.0f} and {slopes['tail_down'] / 1e6:.0f} MHz/V "
             f"({slopes['tail_scatter_pct']:.1f} % apart)")
    loop = result["amp_loop"]
    progress(f"{tag}amplitude loop: crossover {loop['crossover_hz'] / 1e3:.2f} kHz, margin {loop['margin_deg']:.1f} deg, "
             f"1 % settling {loop['settle_s'] * 1e3:.3f} ms (model from stage gains on the running oscillator)")
    shares = ", ".join(f"{path} {share:.0%}" for path, share in result["tail_gate_largest"])
    progress(f"{tag}largest shares of the {result['tail_density_v2_per_hz'] ** 0.5 * 1e9:.1f} nV/rtHz on "
             f"{result['tail_gate_node']}: {shares}; the tail device adds "
             f"{result['tail_device_density_v2_per_hz'] ** 0.5 * 1e9:.2f} nV/rtHz at its gate; "
             f"amplitude loop gain {result['amplitude_loop_gain']:.2g} at 1 MHz")


def sweep(widths, workdir, header, netlist, vdd):
    def one(width):
        folder = os.path.join(workdir, f"pair_{width:g}u")
        copy = with_pair_width(netlist, width, folder)
        return estimate(folder, header, copy, vdd, f"[{width:g} um] ")

    with ThreadPoolExecutor(max_workers=SWEEP_WORKERS) as pool:
        results = list(pool.map(one, widths))
    for width, result in zip(widths, results):
        print_sources(result, f"[{width:g} um] ")
    progress("pair width sweep, estimates in dBc/Hz at 1 MHz:")
    progress(f"{'width um':>9s} {'total':>7s} {'pair':>7s} {'closed':>7s} {'amp V':>6s} {'cond deg':>8s}")
    for width, result in zip(widths, results):
        progress(f"{width:9g} {result['pn_1mhz_dbc']:7.1f} {result['sources']['pair']:7.1f} "
                 f"{result['pn_closed_form_dbc']:7.1f} {result['amplitude_v']:6.3f} "
                 f"{result['conduction_angle_rad'] * 57.29578:8.1f}")
    for width, result in zip(widths, results):
        print(f"pn_1mhz_dbc_w{width:g} = {result['pn_1mhz_dbc']:.4g}")
    with open(os.path.join(workdir, "sweep.json"), "w") as handle:
        json.dump({f"{w:g}": r for w, r in zip(widths, results)}, handle, indent=1)
    return dict(zip(widths, results))


def sideband(workdir, header, netlist, vdd, which):
    result = sideband_check(workdir, header, netlist, vdd, which, report=progress)
    with open(os.path.join(os.environ["SIGNOFF_DIR"], "sideband.json"), "w") as handle:
        json.dump(result, handle, indent=1)
    progress(f"sideband on {result['node']}: {result['measured_dbc']:.2f} dBc measured, "
             f"{result['predicted_dbc']:.2f} dBc predicted, ratio {result['ratio']:.3f}, "
             f"phase {result['phase_deg']:+.1f} deg")
    figures = {
        "sideband_measured_dbc": result["measured_dbc"],
        "sideband_predicted_dbc": result["predicted_dbc"],
        "sideband_ratio": result["ratio"],
        "sideband_phase_deg": result["phase_deg"],
        "sideband_tone_mv": result["tone_v"] * 1e3,
        "sideband_k_mhz_per_v": result["slope_hz_per_v"] / 1e6,
        "cpu_s": result["cpu_s"],
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        workdir = os.path.join(os.environ["SIGNOFF_DIR"], "runs")
    except KeyError as missing:
        raise MeasureError(f"{missing} is not set")
    vdd = header_vdd(header)
    corner = os.environ.get("SIGNOFF_CORNER", "hand run")
    progress(f"vco_noise bench at {corner}: vdd {vdd:g} V; every figure below is an estimate")

    # A sideband run replaces the estimate.
    which = os.environ.get("HEALQ_SIDEBAND")
    if which:
        sideband(workdir, header, netlist, vdd, which)
        return

    # The sweep's run at the drawn width stands for the bench's own figures.
    widths = os.environ.get("HEALQ_PAIR_WIDTHS")
    if widths:
        drawn = pair_width(netlist)
        widths = sorted({float(w) for w in widths.replace(",", " ").split()} | {drawn})
        progress(f"pair width sweep over {', '.join(f'{w:g}' for w in widths)} um, drawn at {drawn:g} um")
        result = sweep(widths, workdir, header, netlist, vdd)[drawn]
    else:
        result = estimate(workdir, header, netlist, vdd)
        print_sources(result)
    with open(os.path.join(os.environ["SIGNOFF_DIR"], "noise.json"), "w") as handle:
        json.dump(dict(result, corner=corner), handle, indent=1)
    progress(f"{result['cpu_s']:.0f} s of ngspice CPU, {result['wall_s']:.0f} s wall")

    # print figures
    figures = {
        "pn_1mhz_dbc": result["pn_1mhz_dbc"],
        "pn_closed_form_dbc": result["pn_closed_form_dbc"],
        "pn_white_dbc": result["pn_white_dbc"],
        "frequency_ghz": result["frequency_hz"] / 1e9,
        "band": result["band"],
        "amplitude_v": result["amplitude_v"],
        "tail_ma": result["tail_current_a"] * 1e3,
        "conduction_deg": result["conduction_angle_rad"] * 57.29578,
        "hold_v": result["hold_v"],
        "detector_error_mv": result["detector_error_v"] * 1e3,
        "kgate_mhz_per_v": result["k_gate_hz_per_v"] / 1e6,
        "kgate_scatter_pct": result["slopes"]["gate_scatter_pct"],
        "ktail_mhz_per_v": result["k_tail_hz_per_v"] / 1e6,
        "ktail_scatter_pct": result["slopes"]["tail_scatter_pct"],
        "ktail_spread_mhz_per_v": abs(result["slopes"]["tail_up"] - result["slopes"]["tail_down"]) / 1e6,
        "amp_loop_crossover_khz": result["amp_loop"]["crossover_hz"] / 1e3,
        "amp_loop_margin_deg": result["amp_loop"]["margin_deg"],
        "amp_loop_settle_ms": result["amp_loop"]["settle_s"] * 1e3,
        "amp_loop_gain_1mhz": result["amplitude_loop_gain"],
        "cpu_s": result["cpu_s"],
    }
    for name, value in result["sources"].items():
        figures[f"pn_{name}_dbc"] = value
    for key, value in result["resistors"].items():
        source, path = key.split(":")
        figures[f"pn_{source}_{path.replace('.', '_')}_dbc"] = value
    for path, value in result["filter_resistors"].items():
        figures[f"pn_filter_{path.replace('.', '_')}_dbc"] = value
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"vco_noise bench failed: {error}".replace("=", ":"), file=sys.stderr)
        sys.exit(1)
