#!/usr/bin/env python3
"""Window comparator bench"""

import os
import resource
import sys

sys.path.insert(0, os.getcwd())

from healq.corner import control_window, header_vdd
from healq.divider_char import run_ngspice
from healq.measure import MeasureError, read_wrdata, write_spiceinit
from healq.pump_char import hysteresis_v, trip_points

DECK = "benches/window.spice"
SPAN_V = 0.04
RAMP_S = 4e-6
STEP_S = 5e-9
VECTORS = ["v(vctrl)", "v(hi)", "v(lo)", "v(vlo)", "v(vhi)"]


def progress(text):
    print(text.replace("=", ":"), flush=True)


def wrapper(header, netlist, vdd):
    vlo, _, vhi = control_window(vdd)
    return f"""window comparator trips
.include {header}
.include {netlist}
.param win_lo={vlo:.6f} win_hi={vhi:.6f} span={SPAN_V:g} ramp={RAMP_S:g}
.include {os.path.abspath(DECK)}
.control
set wr_singlescale
set wr_vecnames
tran {STEP_S:g} {4.5 * RAMP_S:g} 0 {STEP_S:g}
wrdata window.txt {' '.join(VECTORS)}
quit
.endc
.end
"""


def run(workdir, text):
    with open(os.path.join(workdir, "window.spice"), "w") as handle:
        handle.write(text)
    run_ngspice(workdir, "window.spice")


def trips(wave, vdd):
    """Asserting and releasing trips of both comparators, hi from the first triangle and lo from the second."""
    upper = wave["time"] < 2.25 * RAMP_S
    lower = ~upper
    hi = trip_points(wave["time"][upper], wave["v(vctrl)"][upper], wave["v(hi)"][upper], vdd / 2)
    lo = trip_points(wave["time"][lower], wave["v(vctrl)"][lower], wave["v(lo)"][lower], vdd / 2)
    return hi, lo


def main():
    try:
        header = os.path.abspath(os.environ["SIGNOFF_HEADER"])
        netlist = os.path.abspath(os.environ["SIGNOFF_NETLIST"])
        workdir = os.environ["SIGNOFF_DIR"]
    except KeyError as missing:
        raise MeasureError(f"{missing} is not set")
    os.makedirs(workdir, exist_ok=True)
    write_spiceinit(workdir)
    vdd = header_vdd(header)
    vlo, _, vhi = control_window(vdd)
    progress(f"window bench at {os.environ.get('SIGNOFF_CORNER', 'a hand run')}, vdd {vdd:g} V, "
             f"triangles of {SPAN_V * 1e3:.0f} mV about {vhi:.4f} and {vlo:.4f} V")

    # run the triangles and find the trips
    run(workdir, wrapper(header, netlist, vdd))
    wave = read_wrdata(os.path.join(workdir, "window.txt"), VECTORS)
    if wave["time"][-1] < 0.999 * 4.5 * RAMP_S:
        raise MeasureError(f"window run stopped at {wave['time'][-1]:g} s")
    hi, lo = trips(wave, vdd)
    progress(f"hi asserts at {hi['assert']:.4f} V and releases at {hi['release']:.4f} V, "
             f"lo asserts at {lo['assert']:.4f} V and releases at {lo['release']:.4f} V")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = {
        "hi_assert_v": hi["assert"],
        "hi_release_v": hi["release"],
        "lo_assert_v": lo["assert"],
        "lo_release_v": lo["release"],
        "hi_trip_error_mv": (hi["assert"] - vhi) * 1e3,
        "lo_trip_error_mv": (lo["assert"] - vlo) * 1e3,
        "hi_hysteresis_mv": hysteresis_v(hi, "hi") * 1e3,
        "lo_hysteresis_mv": hysteresis_v(lo, "lo") * 1e3,
        "ladder_vlo_v": float(wave["v(vlo)"][0]),
        "ladder_vhi_v": float(wave["v(vhi)"][0]),
        "cpu_s": usage.ru_utime + usage.ru_stime,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        print(f"window bench failed: {error}".replace("=", ":"), file=sys.stderr, flush=True)
        sys.exit(1)
