"""Corner header settings"""

import pytest

from healq.corner import header_at_temp
from healq.measure import MeasureError

HEADER = "* slow\n.lib models mos_ss\n{temps}.param vdd=1.14\n"


def test_header_at_temp_sets_its_one_line():
    print("header with one .temp line, in lower and in upper case")
    text = header_at_temp(HEADER.format(temps=".temp 125\n"), -40)
    assert text == HEADER.format(temps=".temp -40\n")
    text = header_at_temp(HEADER.format(temps=".TEMP 125\n"), 27)
    assert text == HEADER.format(temps=".temp 27\n")


@pytest.mark.parametrize("temps", ["", ".temp 125\n.temp 27\n", ".temp 27\n.option gmin=1e-15\n  .temp 125\n",
                                   ".temp 27\n.TEMP 125\n"])
def test_header_at_temp_needs_exactly_one_line(temps):
    print(f"header with {temps.lower().count('.temp')} .temp lines")
    with pytest.raises(MeasureError):
        header_at_temp(HEADER.format(temps=temps), -40)
