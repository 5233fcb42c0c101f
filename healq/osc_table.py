"""Oscillator noise table for the loop model"""

import hashlib
import json
import math
import os
import re

from healq.measure import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TABLE = os.path.join(ROOT, "models", "osc_noise.json")
GENERATOR = "scripts/osc_noise_table.py"
CELLS = ("vco_core", "coil", "amp_ctrl", "vco_buffer", "bias_gen")
# Files whose content the estimate follows: the vco_noise bench, its deck and the code it runs
CODE = ("benches/vco_noise.py", "benches/vco_noise.spice", "healq/noise_char.py", "healq/isf.py",
        "healq/amp_loop.py", "healq/vco_char.py", "healq/measure.py", "healq/corner.py")
FIGURES = ("pn_1mhz_dbc", "flicker_1mhz_dbc", "hold_zero_error_v", "temp_c")


def subcircuits(netlist_text, cells=CELLS):
    """Text of each named subcircuit, from .subckt to .ends, case-insensitive on the name."""
    found = {}
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+)\b.*?^\.ends\b[^\n]*", netlist_text):
        name = match.group(1).lower()
        if name in cells:
            if name in found:
                raise MeasureError(f"the netlist defines {name} twice")
            found[name] = match.group(0)
    missing = [cell for cell in cells if cell not in found]
    if missing:
        raise MeasureError(f"the netlist lacks {', '.join(missing)}")
    return found


def fingerprint(header_text, netlist_text, root=ROOT, code=None):
    """Hash of the corner header, the oscillator's subcircuits and the estimate's code (CODE unless given)."""
    code = CODE if code is None else code
    digest = hashlib.sha256()
    digest.update(header_text.encode())
    for name, text in sorted(subcircuits(netlist_text).items()):
        digest.update(f"\n{name}\n".encode() + text.encode())
    for path in code:
        try:
            with open(os.path.join(root, path), "rb") as handle:
                digest.update(f"\n{path}\n".encode() + handle.read())
        except OSError as error:
            raise MeasureError(f"cannot read {path} for the fingerprint: {error}") from error
    return digest.hexdigest()


def entry(result):
    """The table's figures from the vco_noise bench's result."""
    try:
        total = float(result["pn_1mhz_dbc"])
        flicker = float(result["sources"]["upconverted"])
        values = {"pn_1mhz_dbc": total, "flicker_1mhz_dbc": flicker,
                  "hold_zero_error_v": float(result["hold_zero_error_v"]), "temp_c": float(result["temp_c"])}
    except (KeyError, TypeError, ValueError) as error:
        raise MeasureError(f"the vco_noise result lacks a figure: {error}") from error
    check(values)
    return values


def check(values):
    for name in FIGURES:
        value = values.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"{name} is not a number: {value!r}")
    if not values["flicker_1mhz_dbc"] < values["pn_1mhz_dbc"] < 0:
        raise MeasureError(f"flicker {values['flicker_1mhz_dbc']} and total {values['pn_1mhz_dbc']} dBc/Hz "
                           "do not make a noise estimate")


def lookup(corner, header_text, netlist_text, path=TABLE, root=ROOT):
    """The corner's entry, refused unless it was made from this header, these circuits and this code."""
    try:
        with open(path) as handle:
            table = json.load(handle)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read the oscillator noise table {path}: {error}") from error
    if table.get("generator") != GENERATOR:
        raise MeasureError(f"{path} does not name {GENERATOR} as its generator")
    found = table.get("corners", {}).get(corner)
    if not isinstance(found, dict):
        raise MeasureError(f"{path} has no entry for corner {corner!r}; run {GENERATOR}")
    if found.get("fingerprint") != fingerprint(header_text, netlist_text, root):
        raise MeasureError(f"{path} was made for other oscillator circuits, header or estimate code at "
                           f"{corner}; run {GENERATOR} again")
    values = {name: found.get(name) for name in FIGURES}
    check(values)
    return dict(values, run=found.get("run", ""), commit=table.get("commit", ""))
