"""Extracted oscillator core bench"""

import math
import os
import resource
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from healq import vco_char  # noqa: E402
from healq.vco_char import BANDS, MeasureError  # noqa: E402

DECK = os.path.join(os.path.dirname(os.path.abspath(__file__)), "core.spice")
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def progress(text):
    print(text.replace("=", ":"), flush=True)


def highest(frequencies):
    """Highest of the bands' frequencies, one a band, each finite and positive."""
    try:
        values = [float(f) for f in frequencies]
    except (TypeError, ValueError):
        raise MeasureError(f"band frequencies {frequencies} are not all numbers")
    if len(values) != BANDS:
        raise MeasureError(f"expected {BANDS} band frequencies, got {len(values)}")
    if not all(math.isfinite(f) and f > 0 for f in values):
        raise MeasureError(f"band frequencies {values} must be finite and positive")
    return max(values)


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
    vhi = vco_char.control_window(vdd)[2]

    # bias_gen's enable inverter is a kit cell, which only the bias operating point needs
    # The kit's cell library adds about 15 s to every transient that includes it, so the transients go without.
    stdcells = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), STDCELLS)
    if not os.path.exists(stdcells):
        raise MeasureError(f"the kit's cell netlist {stdcells} is missing")
    bias = os.path.join(os.path.dirname(workdir), "core_bias.spice")
    with open(bias, "w") as handle:
        handle.write(f".include {stdcells}\n.include {vco_char.BIAS_DECK}\n")
    bench = vco_char.Bench(DECK, device_currents=True, bias=bias)
    corner = os.environ.get("SIGNOFF_CORNER", "hand run")
    progress(f"core bench at {corner}: vdd {vdd:g} V, every band at vhi {vhi:.4f} V, core from {netlist}")
    started = time.time()

    # every band at the top of the window, amp_ctrl settled for each
    # HEALQ_CORE_BANDS (such as "7") runs some bands alone while the layout is worked on; such a run
    # prints no f_high_ghz, so the row fails.
    bands = [int(band) for band in os.environ.get("HEALQ_CORE_BANDS", "").split()] or list(range(BANDS))
    points = [(band, vhi, None) for band in bands]
    settled = vco_char.track_points(workdir, header, netlist, points, report=progress, bench=bench)
    frequencies = [result["frequency"] for result in settled]

    figures = {"f_high_ghz": highest(frequencies) / 1e9} if len(bands) == BANDS else {}
    for band, frequency, result in zip(bands, frequencies, settled):
        figures[f"band{band}_vhi_ghz"] = frequency / 1e9
        figures[f"band{band}_amp_v"] = result["tank_amplitude"]
    search_runs = sum(result["runs"] for result in settled)
    figures["ngspice_runs"] = search_runs
    figures["cpu_s"] = cpu_seconds()
    progress(f"{search_runs} ngspice runs for {len(settled)} points, {time.time() - started:.0f} s of wall time")
    progress("every figure comes from the extracted core at this corner, amp_ctrl settled for each point")

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"core bench failed: {error}".replace("=", ":"), file=sys.stderr)
        sys.exit(1)
