#!/usr/bin/env python3
"""DC currents into vctrl"""

import argparse
import math
import os
import resource
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import loop  # noqa: E402
from healq.corner import header_at_temp, supply_of  # noqa: E402
from healq.measure import MeasureError, read_points  # noqa: E402

CONFIG = os.path.join(ROOT, "signoff", "healq.toml")
LIMITS = os.path.join(ROOT, "signoff", "healq.limits.toml")
BENCH = "loop"
NODE = "vctrl"
HOLD = "vforce"
PUMP_ENABLE = "vcpen"
TEMPERATURES = (-40.0, 125.0)
LIMIT_A = 0.4e-6
# Lane loads are capacitors and carry no DC current, so the value at typical serves every corner.
LANE_CIN = 62.8e-15
# Largest difference between the hold's current and the sum over the terminals, absolute and as a share
# of the terminals' absolute sum.
KCL_ABS = 10e-12
KCL_REL = 1e-3
LEVEL_TOLERANCE = 1e-3
# Start the operating point from the detector in reset, and tie every node to ground through 1e14 ohm
# (at most 12 fA a node), because off switches leave nodes nearly floating and the operating point
# failed at -40 C without both.
NODESET = ".nodeset v(xtop.xpfd.rstb)=0"
SHUNT = "rshunt=1e14"
# Solve each operating point first with a thousand times the usual gmin and then again from there with
# the usual one, because a free start still failed at typical and -40 C.
OPERATING_POINT = ["option gmin=1e-9", "op", "option gmin=1e-12", "op"]

BLOCK_LABELS = {"vco_core": "varactor", "cp": "pump", "loop_filter": "filter", "vctrl_ref": "vctrl_ref",
                "window_cmp": "window_cmp"}
OSCILLATOR = "varactor"
# disabled: cp_en low; idle: cp_en high with up and dn low, as between pulses in lock
PUMP_STATES = ("disabled", "idle")
NODE_COUNTS = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "b": 2, "d": 2, "s": 4, "e": 4, "g": 4}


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
    """Header fields, ports and body statements of every .subckt in the text."""
    found, current = {}, None
    for fields in statements(text):
        if fields[0] == ".subckt":
            if len(fields) < 2:
                raise MeasureError("a .subckt line has no name")
            ports = [field for field in fields[2:] if "=" not in field]
            current = found[fields[1]] = {"header": fields, "ports": ports, "body": []}
        elif fields[0] == ".ends":
            current = None
        elif current is not None:
            current["body"].append(fields)
    return found


def element_nodes(fields):
    count = NODE_COUNTS.get(fields[0][0])
    if count is None or len(fields) < count + 1:
        raise MeasureError(f"cannot read the nodes of {fields[0]}")
    return fields[1:count + 1]


def net(name, nets, prefix):
    if name in ("0", "gnd"):
        return "0"
    return nets.get(name, f"{prefix}{name}")


def terminals_on(top, cells, node):
    """Every leaf terminal on a top-level node.

    A leaf is a kit device or a plain element, and subcircuits defined in cells are walked into. Each
    terminal is a dict of its path, kind, pin, chain of subcircuits, and site: the subcircuit that
    holds its statement (None at the top) with the statement's index in that body.
    """
    found = []

    def walk(body, nets, prefix, chain, owner):
        for index, fields in enumerate(body):
            if fields[0].startswith("."):
                continue
            name = fields[0]
            if name.startswith("x"):
                nodes, kind = instance_parts(fields)
                if kind in cells:
                    ports = cells[kind]["ports"]
                    if len(ports) != len(nodes):
                        raise MeasureError(f"{prefix}{name} gives {len(nodes)} nodes to {kind}'s {len(ports)} ports")
                    mapping = {port: net(node_name, nets, prefix) for port, node_name in zip(ports, nodes)}
                    walk(cells[kind]["body"], mapping, f"{prefix}{name}.", chain + (kind,), kind)
                    continue
            else:
                nodes, kind = element_nodes(fields), name[0]
            for pin, node_name in enumerate(nodes):
                if net(node_name, nets, prefix) == node:
                    found.append({"path": f"{prefix}{name}", "kind": kind, "pin": pin, "chain": chain,
                                  "site": (owner, index), "local": node_name})

    walk(top, {}, "", (), None)
    if not found:
        raise MeasureError(f"nothing connects to {node}")
    return found


# ammeters

def ammeter_name(device, pin):
    return f"vam_{device}_{pin}"


def ammeter_probe(path, pin):
    """ngspice expression for the current through a terminal's ammeter, into the device."""
    head, _, device = path.rpartition(".")
    source = ammeter_name(device, pin)
    return f"i(v.{head}.{source})" if head else f"i({source})"


def with_ammeters(body, sites):
    """Body statements with a zero-volt source in series with each (index, pin) of sites."""
    wanted = {}
    for index, pin in sites:
        wanted.setdefault(index, set()).add(pin)
    lines = []
    for index, fields in enumerate(body):
        fields = list(fields)
        for pin in sorted(wanted.get(index, ())):
            if pin + 1 >= len(fields):
                raise MeasureError(f"{fields[0]} has no pin {pin}")
            node = fields[pin + 1]
            inner = f"{node}_am_{fields[0]}_{pin}"
            fields[pin + 1] = inner
            lines.append(f"{ammeter_name(fields[0], pin)} {node} {inner} 0")
        lines.append(" ".join(fields))
    return lines


def ammeter_text(text, terminals, top=False):
    """The text with every terminal's ammeter placed, the subcircuits that hold none left as written.

    With top set, the text is the top-level body and is rewritten whole.
    """
    by_owner = {}
    for item in terminals:
        owner, index = item["site"]
        by_owner.setdefault(owner, set()).add((index, item["pin"]))
    if top:
        body = [fields for fields in statements(text)]
        return "\n".join(with_ammeters(body, by_owner.get(None, ()))) + "\n"
    cells = subcircuits(text)
    out, skipping = [], False
    for line in text.splitlines():
        fields = line.split(";", 1)[0].lower().split()
        if fields and fields[0] == ".subckt" and len(fields) > 1 and fields[1] in by_owner:
            name = fields[1]
            out.append(" ".join(cells[name]["header"]))
            out += with_ammeters(cells[name]["body"], by_owner[name])
            out.append(".ends")
            skipping = True
            continue
        if skipping:
            if fields and fields[0] == ".ends":
                skipping = False
            continue
        out.append(line)
    return "\n".join(out) + "\n"


def block_of(chain):
    if len(chain) < 2:
        return chain[0] if chain else "top"
    return BLOCK_LABELS.get(chain[1], chain[1])


# operating point

def read_text(path):
    with open(path) as handle:
        return handle.read()


def state_points(state, probes):
    lines = [f"let {state}_hold = i({HOLD})", f'echo "point {state}_hold $&{state}_hold"',
             f"let {state}_level = v({NODE})", f'echo "point {state}_level $&{state}_level"']
    for signal in ("up", "upb", "dn", "dnb"):
        lines += [f"let {state}_{signal} = v(xtop.{signal})", f'echo "point {state}_{signal} $&{state}_{signal}"']
    for item in probes:
        key = f"{state}_{item['key']}"
        lines += [f"let {key} = {item['expression']}", f'echo "point {key} $&{key}"']
    return lines


def op_deck(folder, header, netlist, band, vctrl, vdd):
    """Deck for two operating points at vctrl (pump disabled, then enabled and idle), with its probes."""
    top_text = read_text(loop.WHOLE_DECK)
    cell_text = read_text(netlist) + "".join("\n" + read_text(os.path.join(ROOT, name)) for name in loop.PARENTS)
    terminals = terminals_on(statements(top_text), subcircuits(cell_text), NODE)

    # Place an ammeter in series with each terminal, because the PSP opvars of a PMOS carry the opposite
    # sign and some in reverse mode read several pA off.
    cells_path = os.path.join(folder, "cells_ammeters.spice")
    body_path = os.path.join(folder, "whole_ammeters.spice")
    with open(cells_path, "w") as handle:
        handle.write("* Cells with an ammeter on each terminal on vctrl\n" + ammeter_text(cell_text, terminals))
    with open(body_path, "w") as handle:
        handle.write("* Whole loop with an ammeter on each terminal on vctrl\n"
                     + ammeter_text(top_text, terminals, top=True) + f".options {SHUNT}\n")

    probes = []
    for index, item in enumerate(terminals):
        probes.append({"name": f"{item['path']} pin {item['pin'] + 1}", "block": block_of(item["chain"]),
                       "key": f"term{index}", "expression": ammeter_probe(item["path"], item["pin"])})
    control = OPERATING_POINT + state_points(PUMP_STATES[0], probes)
    control += [f"alter {PUMP_ENABLE} dc={vdd:g}"] + OPERATING_POINT + state_points(PUMP_STATES[1], probes)
    tuning = {"band": band, "lane_cin": LANE_CIN}
    hold, held = loop.preset_hold(vctrl)
    deck = loop.wrapper("whole loop operating points, pump disabled and idle", header, cells_path,
                        {**loop.whole_params(tuning, False), **held}, [hold, body_path], sources="Vref refin 0 0",
                        initial=NODESET, control="\n".join(control))
    return deck, probes


def currents(points, probes, state):
    """Current into vctrl from each terminal, largest first, their sum and the sum of each block.

    The sum is checked against the hold's current.
    """
    hold = f"{state}_hold"
    missing = [key for key in [hold] + [f"{state}_{item['key']}" for item in probes] if key not in points]
    if missing:
        raise MeasureError(f"the run printed no {', '.join(missing)}")
    if not probes:
        raise MeasureError("no terminals to sum")

    # An ammeter reads the current into its device, so the current into vctrl is its negative.
    rows = [(item["name"], item["block"], -points[f"{state}_{item['key']}"]) for item in probes]
    rows.sort(key=lambda row: (-abs(row[2]), row[0]))
    total = sum(row[2] for row in rows)

    # The hold's source takes in, through its positive node, what the terminals push into vctrl.
    error = abs(total - points[hold])
    if error > KCL_ABS + KCL_REL * sum(abs(row[2]) for row in rows):
        raise MeasureError(f"{state}: the terminals sum to {total:.4g} A but the hold takes {points[hold]:.4g} A, "
                           "so a path into vctrl is missing")
    blocks = {}
    for _, block, value in rows:
        blocks[block] = blocks.get(block, 0.0) + value
    return rows, total, blocks


def check_idle(points, state, vdd):
    """Fail unless up and dn are low and their complements high."""
    for signal, high in (("up", False), ("dn", False), ("upb", True), ("dnb", True)):
        key = f"{state}_{signal}"
        if key not in points:
            raise MeasureError(f"the run printed no {key}")
        if (points[key] > vdd / 2) != high:
            raise MeasureError(f"{state}: {signal} sits at {points[key]:.3f} V, so the pump is not idle")


def in_lock(blocks, running):
    """Current into vctrl in lock: the idle operating point's, with the stopped tank's varactor current
    replaced by the running oscillator's."""
    if OSCILLATOR not in blocks:
        raise MeasureError("the operating point shows no varactor on vctrl")
    if not math.isfinite(running):
        raise MeasureError("the running oscillator's current is not finite")
    return sum(value for block, value in blocks.items() if block != OSCILLATOR) + running


def temperature_tag(temp):
    return f"m{-temp:g}c" if temp < 0 else f"{temp:g}c"


def run_point(folder, header_text, netlist, temp):
    os.makedirs(folder, exist_ok=True)
    header = os.path.join(folder, "header.spice")
    with open(header, "w") as handle:
        handle.write(header_at_temp(header_text, temp))
    vdd = supply_of(header_text)

    # lock point and the running oscillator's current there
    tuning = loop.characterise(folder, header, netlist, vdd)
    deck, probes = op_deck(folder, header, netlist, tuning["band"], tuning["vlock"], vdd)
    seconds = loop.run_ngspice(folder, "op.spice", deck)
    points = read_points(read_text(os.path.join(folder, "op.log")))
    states = {}
    for state in PUMP_STATES:
        level = points.get(f"{state}_level")
        if level is None or abs(level - tuning["vlock"]) > LEVEL_TOLERANCE:
            raise MeasureError(f"{state}: vctrl sat at {level} V, not at the {tuning['vlock']:.4f} V preset")
        check_idle(points, state, vdd)
        rows, total, blocks = currents(points, probes, state)
        states[state] = {"rows": rows, "total": total, "blocks": blocks}
    lock = in_lock(states["idle"]["blocks"], tuning["vctrl_conduction"])
    return {"tuning": tuning, "states": states, "lock": lock, "seconds": seconds}


def report(corner, temp, result):
    tuning = result["tuning"]
    say(f"{corner} at {temp:g} C: band {tuning['band']}, vctrl held at the lock point {tuning['vlock']:.4f} V, "
        f"tank stopped, {result['seconds']:.0f} s of CPU for the operating points")
    idle = {name: value for name, _, value in result["states"]["idle"]["rows"]}
    say(f"  {'pump disabled':>14s} {'pump idle':>12s}  block      terminal")
    for name, block, value in result["states"]["disabled"]["rows"]:
        say(f"  {value * 1e9:+11.4f} nA {idle[name] * 1e9:+9.4f} nA  {block:10s} {name}")
    for state in PUMP_STATES:
        blocks = result["states"][state]["blocks"]
        say(f"  pump {state}: " + ", ".join(f"{block} {value * 1e9:+.4f}" for block, value in sorted(blocks.items()))
            + f", in all {result['states'][state]['total'] * 1e9:+.4f} nA")
    say(f"  running oscillator at {tuning['vctrl_load_at']:.4f} V: {tuning['vctrl_conduction'] * 1e9:+.4f} nA "
        f"conducted into vctrl, {tuning['vctrl_load'] * 1e9:+.4f} nA with the varactors' charge")
    say(f"  in lock (pump idle, oscillator running): {result['lock'] * 1e9:+.4f} nA")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typ")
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
        header_text = read_text(header)
        netlist = os.path.abspath(netlist)
    else:
        pdk = os.environ.get("PDK_ROOT")
        if not pdk:
            raise MeasureError("PDK_ROOT is not set")
        header_text = corner_header(corner, read_text(LIMITS),
                                    os.path.join(pdk, "ihp-sg13g2", "libs.tech", "ngspice", "models"))
        cells = bench_cells(read_text(CONFIG), BENCH)
        library = os.path.join(pdk, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
        text = cell_netlist(cells, os.path.join(ROOT, "circuits"), read_text(library))
        netlist = os.path.join(workdir, "cells.spice")
        with open(netlist, "w") as handle:
            handle.write(f"* The cells of bench {BENCH}\n" + text)
    corner_temp = float(next(line.split()[1] for line in header_text.splitlines()
                             if line.lower().startswith(".temp")))
    temps = [corner_temp] + [temp for temp in TEMPERATURES if temp != corner_temp]

    # lock point, oscillator and operating points at each temperature
    figures = {}
    for temp in temps:
        tag = temperature_tag(temp)
        say(f"{corner} at {temp:g} C: tuning, then the operating points")
        result = run_point(os.path.join(workdir, tag), header_text, netlist, temp)
        report(corner, temp, result)
        figures[f"vctrl_lock_{tag}_na"] = result["lock"] * 1e9
        figures[f"vctrl_oscillator_{tag}_na"] = result["tuning"]["vctrl_conduction"] * 1e9
        for state in PUMP_STATES:
            figures[f"vctrl_{state}_{tag}_na"] = result["states"][state]["total"] * 1e9
            for block, value in sorted(result["states"][state]["blocks"].items()):
                figures[f"vctrl_{state}_{block}_{tag}_na"] = value * 1e9
    worst = max((value for name, value in figures.items() if name.startswith("vctrl_lock_")), key=abs)
    figures["vctrl_lock_worst_na"] = worst
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
    if abs(worst) > LIMIT_A * 1e9:
        raise MeasureError(f"{worst:+.1f} nA into vctrl in lock exceeds {LIMIT_A * 1e9:.0f} nA")
    say(f"every temperature within {LIMIT_A * 1e9:.0f} nA, worst {worst:+.3f} nA")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, KeyError, StopIteration, tomllib.TOMLDecodeError) as problem:
        print(f"vctrl currents failed: {problem}".replace("=", " is "), file=sys.stderr)
        sys.exit(1)
