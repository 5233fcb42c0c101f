"""Feedback count bench: the divider chain from the buffer to fb, the tank driven at the range's ends"""

import os
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from healq.corner import header_vdd  # noqa: E402
from healq.divider_char import COUNT_FREQUENCIES_HZ, count_run, worst_count  # noqa: E402
from healq.measure import MeasureError  # noqa: E402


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

    try:
        vdd = header_vdd(header)
        for f_hz in COUNT_FREQUENCIES_HZ:
            tag = f"{f_hz / 1e9:.1f}".replace(".", "g")
            say(f"feedback count at {corner}, tank driven at {f_hz / 1e9:.1f} GHz")
            result = count_run(workdir / f"count_{tag}", header, netlist, vdd, f_hz)
            say(f"buffer_swing_{tag}_v = {result['buffer_swing_v']:.4f}")
            say(f"bus_swing_{tag}_v = {result['bus_swing_v']:.4f}")
            say(f"div2_cml_swing_{tag}_v = {result['d2_swing_v']:.4f}")
            for stage, counts in result["stage_counts"].items():
                say(f"{stage} oscillator cycles per period at {f_hz / 1e9:.1f} GHz: {counts}")
            if result["counts"]:
                say(f"tank cycles in each fb period at {f_hz / 1e9:.1f} GHz: {result['counts']}")
                say(f"fb_count_{tag} = {worst_count(result['counts']):.1f}")
            else:
                # no figure, so that the row fails as missing
                say(f"no whole fb period after the reset's release at {f_hz / 1e9:.1f} GHz, so no count")
    except MeasureError as error:
        print(f"feedback count bench failed: {error}", file=sys.stderr)
        return 1
    say(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
