"""Corner settings from a signoff header"""

import re

from healq.measure import MeasureError


def supply_of(text):
    """Supply voltage from the .param vdd line of a header's text."""
    found = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", text, re.MULTILINE | re.IGNORECASE)
    if not found:
        raise MeasureError("header has no .param vdd line")
    return float(found.group(1))


def header_vdd(path):
    """Supply voltage that the header file at path sets."""
    with open(path) as handle:
        return supply_of(handle.read())


def header_at_temp(text, temp):
    """The header's text with its one .temp line set to temp."""
    text, count = re.subn(r"^\s*\.temp\s+\S+", f".temp {temp:g}", text, flags=re.MULTILINE | re.IGNORECASE)
    if count != 1:
        raise MeasureError(f"expected one .temp line in the header, found {count}")
    return text


def control_window(vdd):
    """vlo, vmid and vhi of the control window: vdd/2 -/+ 0.25 V scaled with vdd."""
    if not 0.5 < vdd < 2.0:
        raise MeasureError(f"implausible supply {vdd} V")
    middle = vdd / 2
    half_span = 0.25 * vdd / 1.2
    return middle - half_span, middle, middle + half_span
