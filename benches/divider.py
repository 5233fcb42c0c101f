"""Divider testbench"""

import os
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from healq.corner import header_vdd  # noqa: E402
from healq.divider_char import SPACINGS, Rest, checked_divider_run, has_mismatch, rest_guess  # noqa: E402
from healq.measure import MeasureError  # noqa: E402

CURRENTS = {
    "osc": "vosc", "buffer": "vbuf", "quad": "vquad", "iq_driver": "viqd",
    "lane": "vlane", "fb_chain": "vdiv", "lane_load": "vrx",
}


def say(text):
    print(text, flush=True)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        workdir = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"missing environment variable {missing}", file=sys.stderr)
        return 1
    corner = os.environ.get("SIGNOFF_CORNER", "hand run")
    seed = int(os.environ.get("SIGNOFF_SEED", "1") or "1")

    try:
        vdd = header_vdd(header)
        with Path(header).open() as handle:
            with_fb = not has_mismatch(handle.read())
        run = "without mismatch" if with_fb else f"mismatch sample {seed}"

        # start the amplitude loop at its rest point without mismatch, checked by the divider run's own slope
        rest = Rest(rest_guess(vdd)[0], [])
        say(f"divider bench at {corner}, {run}: amplitude loop starts at {rest.control_v:.4f} V")

        # whole divider, with the feedback count in the run without mismatch
        say("running oscillator, dividers, bus drivers and lanes" + (" with the feedback count" if with_fb else ""))
        result = checked_divider_run(workdir / "divider", header, netlist, vdd, rest, with_fb, report=say)
    except MeasureError as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        return 1

    # lanes
    for lane, spacings in enumerate(result["lanes"]):
        text = ", ".join(f"{name} {spacings[name]:+.3f}" for name in SPACINGS)
        say(f"lane {lane} spacing deviations (deg): {text}")
    say(f"quad_error_deg = {result['quad_error_deg']:.4f}")

    # oscillator and bus
    say(f"vco_ghz = {result['frequency_hz'] / 1e9:.4f}")
    say(f"tank_amp_v = {result['tank_amplitude_v']:.4f}")
    say(f"amp_drift_mv = {result['amp_drift_v'] * 1e3:.3f}")
    say(f"rest_slope_v_per_us = {result['rest_slope_v_per_s'] * 1e-6:+.3f}")
    say(f"buffer_swing_v = {result['buffer_swing_v']:.4f}")
    say(f"bus_swing_v = {result['bus_swing_v']:.4f}")
    say(f"bus_edge_rate_v_per_ns = {result['bus_edge_rate_v_per_s'] * 1e-9:.3f}")

    # slower edge of each stage's output
    for stage, rate in result["edge_rates_v_per_s"].items():
        say(f"edge_rate_{stage}_v_per_ns = {rate * 1e-9:.3f}")

    # currents, with the whole feedback chain only in the run without mismatch
    currents = result["currents_a"]
    for name, supply in CURRENTS.items():
        if name != "fb_chain" or with_fb:
            say(f"{name}_current_ma = {currents[supply] * 1e3:.4f}")
    if with_fb:
        chain = sum(currents[CURRENTS[name]] for name in ("buffer", "quad", "iq_driver", "lane", "fb_chain"))
        say(f"divider_power_mw = {chain * vdd * 1e3:.3f}")

    # feedback count
    if with_fb:
        say(f"fb periods counted {result['fb_counts']}")
        for stage, counts in result["stage_counts"].items():
            say(f"{stage} oscillator cycles per period {counts}")
        say(f"fb_ratio = {result['fb_ratio']:.4f}")
        say(f"fb_delay_ps = {result['fb_delay_s'] * 1e12:.2f}")
    else:
        say("the feedback count, its chain's current and the divider power are left to the run without mismatch, "
            "because the samples carry only the front of the feedback chain")
    say(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
