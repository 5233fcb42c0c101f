#!/usr/bin/env python3
"""Datasheet plots"""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from healq.measure import crossings, read_wrdata  # noqa: E402

LOOP_RUN = "build/signoff/healq.sim.loop/spec/loop/typ"
VCO_RUN = "build/signoff/healq.sim.vco/spec/vco/typ"


def lock_transient(run, out):
    data = read_wrdata(os.path.join(run, "settle.txt"), ["v(ref)", "v(fb)", "v(vctrl)"])
    t = data["time"]
    vdd = 1.2
    ref = crossings(t, data["v(ref)"], vdd / 2)
    fb = crossings(t, data["v(fb)"], vdd / 2)
    lags = np.array([fb[np.argmin(np.abs(fb - edge))] - edge for edge in ref])

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
    top.plot(ref * 1e9, lags * 1e12, ".-", markersize=2)
    top.axhline(50, color="grey", linestyle=":")
    top.axhline(-50, color="grey", linestyle=":")
    top.set_ylabel("fb lag (ps)")
    top.set_title("Lock from a 240 ps phase step, settling run, typical corner")
    bottom.plot(t * 1e9, data["v(vctrl)"], linewidth=0.6)
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    print(f"wrote {out}")


def printed_figures(log):
    figures = {}
    with open(log) as handle:
        for line in handle:
            name, sep, value = line.partition(" = ")
            if sep:
                figures[name.strip()] = float(value)
    return figures


def tuning_curves(run, out):
    figures = printed_figures(os.path.join(run, "command.log"))
    vdd = 1.2
    middle = vdd / 2
    span = 0.25 * vdd / 1.2
    volts = [middle - span, middle, middle + span]
    figure, axes = plt.subplots(figsize=(6, 4))
    for band in range(8):
        try:
            freqs = [figures[f"band{band}_{edge}_ghz"] for edge in ("vlo", "vmid", "vhi")]
        except KeyError as missing:
            raise SystemExit(f"{run}: no figure {missing} in the vco bench log")
        axes.plot(volts, freqs, "o-", label=f"band {band}")
    axes.axhspan(7.8, 8.2, color="grey", alpha=0.15, label="7.8 to 8.2 GHz")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("Tuning curves, vco bench, typical corner, extracted core")
    axes.legend(fontsize=7, ncol=3)
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    print(f"wrote {out}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--loop-run", default=os.path.join(ROOT, LOOP_RUN))
    parser.add_argument("--vco-run", default=os.path.join(ROOT, VCO_RUN))
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"))
    args = parser.parse_args()
    tuning_curves(args.vco_run, os.path.join(args.out, "tuning_curves.png"))
    lock_transient(args.loop_run, os.path.join(args.out, "lock_transient.png"))


if __name__ == "__main__":
    main()
