#!/usr/bin/env python3
"""DC currents into vctrl"""

import argparse
import os
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import loop  # noqa: E402
from healq.corner import control_window, header_at_temp, supply_of  # noqa: E402
from healq.measure import MeasureError, read_points  # noqa: E402

CONFIG = os.path.join(ROOT, "signoff", "healq.toml")
LIMITS = os.path.join(ROOT, "signoff", "healq.limits.toml")
BENCH = "loop"
NODE = "vctrl"
HOLD = "vforce"
TEMPERATURES = (-40.0, 125.0)
BAND = 3
# Lane loads are capacitors and carry no DC current, so the value at typical serves every corner.
LANE_CIN = 62.8e-15
# Largest difference between the hold's current and the sum over the terminals, absolute and as a share
# of the terminals' absolute sum.
KCL_ABS = 10e-12
KCL_REL = 1e-3

BLOCK_LABELS = {"vco_core": "varactor", "cp": "pump", "loop_filter": "filter", "vctrl_ref": "vctrl_ref",
                "window_cmp": "window_cmp"}
MOS_PINS = ("drain", "gate", "source", "bulk")
MOS_PARTS = ("ide", "ige", "ise", "ibe")
KIT_MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
KIT_RESISTORS = ("rppd", "rhigh", "rsil")


def say(text):
    print(text.replace("=", " is "), flush=True)


# corner header and cells

def corner_header(corner, limits_text, models):
    """Header text for one corner of the locked limits, in the form signoff gives its benches."""
    corners = {entry["name"]: entry for entry in tomllib.loads(limits_text).get("corner", [])}
    if corner not in corners:
        raise MeasureError(f"corner {corner} is not one of {sorted(corners)}")
    entry = corners[corner]
    process = entry["process"]
    sections = [("cornerMOSlv.lib", f"mos_{process}"), ("cornerMOShv.lib", f"mos_{process}"),
                ("cornerRES.lib", f"res_{entry.get('res', 'typ')}"), ("cornerCAP.lib", f"cap_{entry.get('cap', 'typ')}"),
                ("cornerHBT.lib", f"hbt_{entry.get('hbt', 'typ')}"), ("cornerDIO.lib", f"dio_{process}")]
    lines = [f"* {corner}"] + [f".lib {os.path.join(models, name)} {section}" for name, section in sections]
    lines += [f".include {os.path.join(models, 'sg13g2_bondpad.lib')}", ".option seed=1",
              f".temp {entry['temp']:g}", f".param vdd={entry['vdd']:g}"]
    return "\n".join(lines) + "\n"


def bench_cells(config_text, bench):
    for entry in tomllib.loads(config_text).get("bench", []):
        if entry.get("name") == bench:
            return list(entry["cell"])
    raise MeasureError(f"no bench {bench} in the configuration")


def kit_cells(names, library_text):
    """The kit library's .subckt blocks of the named cells."""
    blocks, current = {}, None
    for line in library_text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            current = fields[1]
            blocks[current] = []
        if current is not None:
            blocks[current].append(line)
            if fields and fields[0].lower() == ".ends":
                current = None
    missing = sorted(set(names) - set(blocks))
    if missing:
        raise MeasureError(f"the kit library has no {', '.join(missing)}")
    return "\n".join("\n".join(blocks[name]) for name in sorted(names)) + "\n"


def cell_netlist(cells, circuits, library_text):
    """The cells' schematics with the kit's standard cells that they use."""
    texts = []
    for cell in cells:
        with open(os.path.join(circuits, f"{cell}.spice")) as handle:
            texts.append(handle.read())
    used = set()
    for text in texts:
        for fields in statements(text):
            if fields[0].startswith("x"):
                name = instance_parts(fields)[1]
                if name.startswith("sg13g2_"):
                    used.add(name)
    return kit_cells(used, library_text) + "".join(texts)


# netlist walk

def statements(text):
    """Lower-case fields of each statement, continuation lines joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        line = line.split(";", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise MeasureError(f"continuation with no statement: {line!r}")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return [line.lower().split() for line in joined]


def instance_parts(fields):
    """Nodes and subcircuit name of an X instance."""
    positional = [field for field in fields[1:] if "=" not in field]
    if len(positional) < 2:
        raise MeasureError(f"instance {fields[0]} has no nodes")
    return positional[:-1], positional[-1]


def subcircuits(text):
    """Ports and body statements of every .subckt in the text."""
    found, current = {}, None
    for fields in statements(text):
        if fields[0] == ".subckt":
            ports = [field for field in fields[2:] if "=" not in field]
            current = found[fields[1]] = (ports, [])
        elif fields[0] == ".ends":
            current = None
        elif current is not None:
            current[1].append(fields)
    return found


def element_nodes(fields):
    letter = fields[0][0]
    count = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "b": 2, "d": 2, "s": 4, "e": 4, "g": 4}.get(letter)
    if count is None or len(fields) < count + 1:
        raise MeasureError(f"cannot read the nodes of {fields[0]}")
    return fields[1:count + 1]


def terminals_on(top, cells, node):
    """Every leaf terminal on a top-level node, as (path, kind, pin, chain of subcircuits).

    A leaf is a kit device or a plain element. Subcircuits defined in cells are walked into.
    """
    found = []

    def walk(body, nets, prefix, chain):
        for fields in body:
            if fields[0].startswith("."):
                continue
            name = fields[0]
            if name.startswith("x"):
                nodes, kind = instance_parts(fields)
                if kind in cells:
                    ports, inner = cells[kind]
                    if len(ports) != len(nodes):
                        raise MeasureError(f"{prefix}{name} gives {len(nodes)} nodes to {kind}'s {len(ports)} ports")
                    mapping = {port: net(node_name, nets, prefix) for port, node_name in zip(ports, nodes)}
                    walk(inner, mapping, f"{prefix}{name}.", chain + (kind,))
                    continue
            else:
                nodes, kind = element_nodes(fields), name[0]
            for pin, node_name in enumerate(nodes):
                if net(node_name, nets, prefix) == node:
                    found.append((f"{prefix}{name}", kind, pin, chain))

    walk(top, {}, "", ())
    if not found:
        raise MeasureError(f"nothing connects to {node}")
    return found


def net(name, nets, prefix):
    if name in ("0", "gnd"):
        return "0"
    return nets.get(name, f"{prefix}{name}")


def probe(path, kind, pin):
    """ngspice expression for the DC current into the device at that pin, and the pin's name."""
    if kind in KIT_MOS:
        return f"@n.{path}.n{kind}[{MOS_PARTS[pin]}]", MOS_PINS[pin]
    if kind in KIT_RESISTORS and pin < 2:
        # The kit's resistor reports its body current from the second end to the first.
        sign = "-" if pin == 0 else ""
        return f"{sign}@n.{path}.nr1[ibody]", f"end {pin + 1}"
    if kind == "cap_cmim":
        sign = "" if pin == 0 else "-"
        return f"{sign}@r.{path}.r1[i]", ("plus", "minus")[pin]
    if kind == "r":
        sign = "" if pin == 0 else "-"
        return f"{sign}@{spice_name(path)}[i]", f"end {pin + 1}"
    if kind == "c":
        return "0", f"end {pin + 1}"
    raise MeasureError(f"no DC probe for pin {pin} of {path} ({kind})")


def spice_name(path):
    """ngspice's name of a plain element, whose letter leads its subcircuit path."""
    head, _, name = path.rpartition(".")
    return f"{name[0]}.{head}.{name}" if head else name


def block_of(chain):
    if len(chain) < 2:
        return chain[0] if chain else "top"
    return BLOCK_LABELS.get(chain[1], chain[1])


# operating point

def op_deck(header, netlist, band, vctrl):
    body = loop.WHOLE_DECK
    with open(body) as handle:
        text = handle.read()
    with open(netlist) as handle:
        cells = handle.read()
    for name in loop.PARENTS:
        with open(os.path.join(ROOT, name)) as handle:
            cells += "\n" + handle.read()
    terminals = terminals_on(statements(text), subcircuits(cells), NODE)
    lines = ["op", f"let hold = i({HOLD})", 'echo "point hold $&hold"', f"let level = v({NODE})",
             'echo "point level $&level"']
    probes = []
    for index, (path, kind, pin, chain) in enumerate(terminals):
        expression, pin_name = probe(path, kind, pin)
        probes.append({"name": f"{path} {pin_name}", "block": block_of(chain), "key": f"term{index}"})
        lines += [f"let term{index} = {expression}", f'echo "point term{index} $&term{index}"']
    tuning = {"band": band, "lane_cin": LANE_CIN}
    deck = loop.wrapper("whole loop operating point, pump off", header, netlist, loop.whole_params(tuning, False),
                        body, sources="Vref refin 0 0\n" + loop.preset_hold(vctrl), control="\n".join(lines),
                        parents=loop.PARENTS)
    return deck, probes


def currents(points, probes):
    """Current into vctrl from each terminal, largest first, and their sum; checked against the hold."""
    missing = [item["key"] for item in probes if item["key"] not in points]
    if "hold" not in points or missing:
        raise MeasureError(f"the run printed no {', '.join((['hold'] if 'hold' not in points else []) + missing)}")
    rows = [(item["name"], item["block"], -points[item["key"]]) for item in probes]
    rows.sort(key=lambda row: -abs(row[2]))
    total = sum(row[2] for row in rows)

    # The hold's source takes in, through its positive node, what the terminals push into vctrl.
    error = abs(total - points["hold"])
    if error > KCL_ABS + KCL_REL * sum(abs(row[2]) for row in rows):
        raise MeasureError(f"the terminals sum to {total:.4g} A but the hold takes {points['hold']:.4g} A, "
                           "so a path into vctrl is missing")
    blocks = {}
    for _, block, value in rows:
        blocks[block] = blocks.get(block, 0.0) + value
    return rows, total, blocks


def temperature_tag(temp):
    return f"m{-temp:g}c" if temp < 0 else f"{temp:g}c"


def run_point(folder, header_text, netlist, band, temp):
    os.makedirs(folder, exist_ok=True)
    header = os.path.join(folder, "header.spice")
    with open(header, "w") as handle:
        handle.write(header_at_temp(header_text, temp))
    vctrl = control_window(supply_of(header_text))[1]
    deck, probes = op_deck(header, netlist, band, vctrl)
    seconds = loop.run_ngspice(folder, "op.spice", deck)
    with open(os.path.join(folder, "op.log")) as handle:
        points = read_points(handle.read())
    rows, total, blocks = currents(points, probes)
    if abs(points["level"] - vctrl) > 1e-3:
        raise MeasureError(f"vctrl sat at {points['level']:.4f} V, not at the {vctrl:.4f} V preset")
    return {"vctrl": vctrl, "rows": rows, "total": total, "blocks": blocks, "seconds": seconds}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--band", type=int, default=BAND)
    parser.add_argument("--out", default=None)
    args = parser.parse_args()

    # header and cells from signoff when it runs the script, else built as it builds them
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    corner = os.environ.get("SIGNOFF_CORNER", args.corner)
    workdir = os.path.abspath(args.out or os.environ.get("SIGNOFF_DIR")
                              or os.path.join(ROOT, "build", "vctrl_currents", corner))
    os.makedirs(workdir, exist_ok=True)
    if header and netlist:
        with open(header) as handle:
            header_text = handle.read()
        netlist = os.path.abspath(netlist)
    else:
        pdk = os.environ.get("PDK_ROOT")
        if not pdk:
            raise MeasureError("PDK_ROOT is not set")
        with open(LIMITS) as handle:
            header_text = corner_header(corner, handle.read(),
                                        os.path.join(pdk, "ihp-sg13g2", "libs.tech", "ngspice", "models"))
        with open(CONFIG) as handle:
            cells = bench_cells(handle.read(), BENCH)
        library = os.path.join(pdk, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
        with open(library) as handle:
            text = cell_netlist(cells, os.path.join(ROOT, "circuits"), handle.read())
        netlist = os.path.join(workdir, "cells.spice")
        with open(netlist, "w") as handle:
            handle.write(f"* The cells of bench {BENCH}\n" + text)
    corner_temp = float(next(line.split()[1] for line in header_text.splitlines()
                             if line.lower().startswith(".temp")))
    temps = [corner_temp] + [temp for temp in TEMPERATURES if temp != corner_temp]

    # one operating point at each temperature
    figures = {}
    for temp in temps:
        tag = temperature_tag(temp)
        result = run_point(os.path.join(workdir, tag), header_text, netlist, args.band, temp)
        say(f"{corner} at {temp:g} C, band {args.band}, vctrl held at vmid ({result['vctrl']:.4f} V), pump off, "
            f"{result['seconds']:.0f} s of CPU; DC current into vctrl, largest first:")
        for name, block, value in result["rows"]:
            say(f"  {value * 1e9:+12.5f} nA  {block:10s} {name}")
        say(f"  {result['total'] * 1e9:+12.5f} nA  in all")
        figures[f"vctrl_dc_total_{tag}_na"] = result["total"] * 1e9
        for block, value in sorted(result["blocks"].items()):
            figures[f"vctrl_dc_{block}_{tag}_na"] = value * 1e9
    worst = max((value for name, value in figures.items() if name.startswith("vctrl_dc_total_")), key=abs)
    figures["vctrl_dc_worst_na"] = worst
    figures["band"] = args.band
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, KeyError, tomllib.TOMLDecodeError) as problem:
        print(f"vctrl currents failed: {problem}".replace("=", " is "), file=sys.stderr)
        sys.exit(1)
