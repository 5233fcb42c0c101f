"""Kit cells' extracted netlists in place of their schematic netlists"""

import os
import re
import subprocess

from healq.measure import MeasureError

KIT_PREFIX = "sg13g2_"
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)(.*)$", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)


def _logical_lines(text):
    """Lines with SPICE continuation lines (+) joined to the line before, each with its source span."""
    lines = []
    for number, line in enumerate(text.splitlines()):
        if line.startswith("+") and lines:
            first, _, joined = lines[-1]
            lines[-1] = (first, number, joined + " " + line[1:])
        else:
            lines.append((number, number, line))
    return lines


def subckt_blocks(text):
    """(name, ports, first line, last line) of every top-level subcircuit, names in lower case."""
    blocks, open_block = [], None
    for first, last, line in _logical_lines(text):
        match = SUBCKT.match(line)
        if match:
            if open_block:
                raise MeasureError(f"subcircuit {match.group(1)} starts inside {open_block[0]}")
            ports = [word.lower() for word in match.group(2).split() if "=" not in word]
            open_block = (match.group(1).lower(), ports, first)
        elif ENDS.match(line):
            if not open_block:
                raise MeasureError(f"line {first + 1}: .ends without .subckt")
            blocks.append(open_block + (last,))
            open_block = None
    if open_block:
        raise MeasureError(f"subcircuit {open_block[0]} has no .ends")
    return blocks


def kit_cell_names(text):
    """Kit cells that the netlist defines, sorted."""
    return sorted({name for name, _, _, _ in subckt_blocks(text) if name.startswith(KIT_PREFIX)})


def replace_cells(text, extracted):
    """The netlist with every definition of each cell in extracted (name: netlist text of that cell
    alone) taken out and the extracted definition added once. Ports must agree in order."""
    if not extracted:
        raise MeasureError("no extracted cells to put in")
    ports_of = {}
    for name, cell_text in extracted.items():
        blocks = subckt_blocks(cell_text)
        if [block[0] for block in blocks] != [name.lower()]:
            raise MeasureError(f"the extracted netlist of {name} does not define {name} alone")
        ports_of[name.lower()] = blocks[0][1]

    # drop the schematic definitions
    lines = text.splitlines()
    keep = [True] * len(lines)
    found = set()
    for name, ports, first, last in subckt_blocks(text):
        if name in ports_of:
            if ports != ports_of[name]:
                raise MeasureError(f"{name}: extracted ports {' '.join(ports_of[name])} against "
                                   f"{' '.join(ports)}")
            found.add(name)
            keep[first:last + 1] = [False] * (last + 1 - first)
    missing = sorted(set(ports_of) - found)
    if missing:
        raise MeasureError(f"the netlist does not define {', '.join(missing)}")
    kept = [line for line, flag in zip(lines, keep) if flag]
    added = [extracted[name].rstrip("\n") for name in sorted(extracted)]
    return "\n".join(kept + ["", "* kit cells from their extracted layouts (signoff extract)"] + added) + "\n"


def extract(config, names, folder, timeout=600):
    """Run signoff extract on the kit cells into folder and return {name: netlist text}."""
    if not names:
        raise MeasureError("no kit cells to extract")
    os.makedirs(folder, exist_ok=True)
    log_path = os.path.join(folder, "extract.log")
    command = ["signoff", "extract", config, *names, "--to", folder, "--out", os.path.join(folder, "log"),
               "-j", "1"]
    with open(log_path, "w") as log:
        done = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, timeout=timeout)
    if done.returncode != 0:
        raise MeasureError(f"signoff extract failed on the kit cells, see {log_path}")
    cells = {}
    for name in names:
        path = os.path.join(folder, f"{name}.spice")
        if not os.path.exists(path):
            raise MeasureError(f"signoff extract wrote no {path}")
        with open(path) as handle:
            cells[name] = handle.read()
    return cells
