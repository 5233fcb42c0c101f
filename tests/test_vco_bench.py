"""Oscillator bench figures"""

import pytest

from healq.measure import MeasureError


def test_largest_keeps_the_sign_in_every_order(load_bench):
    print("largest of unequal values of both signs")
    vco = load_bench("vco")
    for values in ([0.1e-6, -0.5e-6, 0.3e-6], [-0.5e-6, 0.3e-6, 0.1e-6], [0.3e-6, 0.1e-6, -0.5e-6]):
        assert vco.largest(values) == pytest.approx(-0.5e-6)
        assert vco.largest([-value for value in values]) == pytest.approx(0.5e-6)
    assert vco.largest(iter([2e-3, -1e-3])) == pytest.approx(2e-3)
    with pytest.raises(MeasureError):
        vco.largest([])
