"""Divider testbench"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from healq.divider_char import fb_chain, quad_lanes, worst_signed  # noqa: E402
from healq.measure import MeasureError  # noqa: E402

F_IN_HZ = 8e9


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        workdir = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"missing environment variable {missing}", file=sys.stderr)
        return 1
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")

    try:
        # quadrature at every lane load
        print(f"running quadrature divider with lane loads at corner {corner}", flush=True)
        quad = quad_lanes(workdir / "quad", header, netlist, F_IN_HZ)
        for lane, error in enumerate(quad["errors_deg"]):
            print(f"lane {lane} quadrature error {error:+.3f} deg")
        currents = quad["currents_a"]
        print(f"quad_error_deg = {worst_signed(quad['errors_deg']):.4f}")
        print(f"buffer_current_ma = {currents['vdd_buf'] * 1e3:.4f}")
        print(f"quad_current_ma = {currents['vdd_quad'] * 1e3:.4f}")
        print(f"div2_cml_current_ma = {currents['vdd_div'] * 1e3:.4f}")
        print(f"lane_current_ma = {currents['vdd_lane'] * 1e3:.4f}")
        print(f"conv_current_ma = {currents['vdd_conv'] * 1e3:.4f}")
        total = currents["vdd_quad"] + currents["vdd_div"] + currents["vdd_lane"]
        print(f"divider_current_ma = {total * 1e3:.4f}", flush=True)

        # feedback chain from the tank, once per corner
        seed = int(os.environ.get("SIGNOFF_SEED", "1") or "1")
        if seed > 1:
            print(f"feedback chain left to the first sample, this is seed {seed}")
            return 0
        print("running feedback chain from the tank", flush=True)
        chain = fb_chain(workdir / "fb", header, netlist, F_IN_HZ)
        print(f"fb edges measured after reset {chain['fb_edges']}")
        print(f"fb_ratio = {chain['ratio']:.4f}")
        print(f"fb_delay_ps = {chain['delay_s'] * 1e12:.2f}")
    except MeasureError as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
