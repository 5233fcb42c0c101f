"""Window comparator bench"""

import numpy as np
import pytest

from healq.measure import MeasureError


def triangles(bench, vdd, hi_trips, lo_trips):
    """Triangle on vctrl with hi and lo switching at the given (assert, release) levels."""
    ramp = bench.RAMP_S
    vlo, vhi = vdd / 2 - 0.25 * vdd / 1.2, vdd / 2 + 0.25 * vdd / 1.2
    span = bench.SPAN_V
    times = [0, ramp, 2 * ramp, 2.5 * ramp, 3.5 * ramp, 4.5 * ramp]
    levels = [vhi - span, vhi + span, vhi - span, vlo + span, vlo - span, vlo + span]
    t = np.linspace(0, 4.5 * ramp, 9001)
    vctrl = np.interp(t, times, levels)
    rising = np.gradient(vctrl) > 0
    hi = np.where((rising & (vctrl > hi_trips[0])) | (~rising & (vctrl > hi_trips[1])), vdd, 0.0)
    hi[t > 2.25 * ramp] = 0.0
    lo = np.where((~rising & (vctrl < lo_trips[0])) | (rising & (vctrl < lo_trips[1])), vdd, 0.0)
    lo[t < 2.25 * ramp] = 0.0
    return {"time": t, "v(vctrl)": vctrl, "v(hi)": hi, "v(lo)": lo}


@pytest.mark.parametrize("hi_trips, lo_trips", [((0.848, 0.830), (0.352, 0.377)),
                                                ((0.855, 0.842), (0.345, 0.361))])
def test_trips_of_known_thresholds(load_bench, hi_trips, lo_trips):
    bench = load_bench("window")
    hi, lo = bench.trips(triangles(bench, 1.2, hi_trips, lo_trips), 1.2)
    assert hi["assert"] == pytest.approx(hi_trips[0], abs=0.5e-3)
    assert hi["release"] == pytest.approx(hi_trips[1], abs=0.5e-3)
    assert lo["assert"] == pytest.approx(lo_trips[0], abs=0.5e-3)
    assert lo["release"] == pytest.approx(lo_trips[1], abs=0.5e-3)


def test_trips_refuse_a_comparator_that_never_asserts(load_bench):
    bench = load_bench("window")
    wave = triangles(bench, 1.2, (0.848, 0.830), (0.352, 0.377))
    wave["v(lo)"] = np.zeros_like(wave["v(lo)"])
    with pytest.raises(MeasureError):
        bench.trips(wave, 1.2)


def test_wrapper_sets_the_window_of_the_supply(load_bench):
    bench = load_bench("window")
    text = bench.wrapper("/h.spice", "/n.spice", 1.14)
    assert ".param win_lo=0.332500 win_hi=0.807500" in text
    assert f"tran 5e-09 {4.5 * bench.RAMP_S:g} 0 5e-09" in text
    assert text.splitlines()[0] == "window comparator trips"
