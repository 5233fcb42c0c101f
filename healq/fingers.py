"""Parallel fingers of an extracted netlist, merged into one device each.

Magic extracts every gate finger of a kit MOS as its own device. A finger group that shares drain,
gate, source and bulk (drain and source taken either way round), model, length and flags is one
device with ng fingers: its width is the sum of the fingers' widths, and its junction areas and
perimeters are the sums of the fingers' own, with drain and source swapped for a finger drawn the
other way round. The kit's MOS subcircuit takes given areas as they are and splits the width over ng,
so the merged device has the fingers' channel, gate and junctions, and the netlist needs one device
evaluation for the group instead of one a finger. Wire capacitors, resistors, capacitors and every
other line pass through unchanged.
"""

import re

__all__ = ["merge_parallel", "MergeError", "scaled", "MOS_MODELS", "name_after", "SEGMENT", "with_pre_layout"]

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SUMMED = ("w", "as", "ad", "ps", "pd")
# A zero area would send the kit's subcircuit to its own estimate, so a group whose fingers carry
# no area of their own gets this instead, which the kit takes as given.
NO_AREA = 1e-49

RESISTOR_MODELS = ("rhigh", "rppd", "rsil")
# name of the k-th segment of a resistor that the layout draws as segments in series
SEGMENT = "{name}_seg{k}"

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class MergeError(ValueError):
    pass


def scaled(text):
    """A SPICE number with its scale suffix, such as 0.38p or 2.38u."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise MergeError(f"{text!r} is not a number")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def _device(line):
    """(name, nodes, model, parameters) of a kit MOS line, or None for any other line."""
    tokens = line.split()
    if not tokens or tokens[0][0] not in "Xx" or len(tokens) < 6 or tokens[5].lower() not in MOS_MODELS:
        return None
    params = {}
    for token in tokens[6:]:
        if "=" not in token:
            raise MergeError(f"unparsed parameter {token!r} in: {line}")
        key, value = token.split("=", 1)
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise MergeError(f"{key} missing in: {line}")
    if "ng" in params and params["ng"] != "1":
        raise MergeError(f"a device with ng {params['ng']} is no single finger: {line}")
    if "m" in params and params["m"] != "1":
        raise MergeError(f"a device with m {params['m']} is no single finger: {line}")
    return tokens[0], tokens[1:5], tokens[5].lower(), params


def merge_parallel(text):
    """The netlist text with every group of parallel fingers as one device; returns (text, groups).

    groups maps each merged device's name to the names of its fingers.
    """
    if "+" in [line[:1] for line in text.splitlines()]:
        raise MergeError("continuation lines are not read; the extracted netlist has one device a line")
    lines = text.splitlines()
    groups = {}
    order = []
    for index, line in enumerate(lines):
        device = _device(line)
        if device is None:
            continue
        name, (d, g, s, b), model, params = device
        flags = tuple(sorted((key, value) for key, value in params.items() if key not in SUMMED + ("ng", "m")))
        flipped = (s, d) < (d, s)
        key = (min((d, s), (s, d)), g, b, model, flags)
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append((index, name, flipped, params))

    merged = {}
    replace = {}
    for key in order:
        fingers = groups[key]
        (low, high), g, b, model, flags = key
        sums = dict.fromkeys(SUMMED, 0.0)
        for _, name, flipped, params in fingers:
            sums["w"] += scaled(params["w"])
            # a finger's own drain is the group's source when it was drawn the other way round
            own = {"as": params.get("as", "0"), "ad": params.get("ad", "0"),
                   "ps": params.get("ps", "0"), "pd": params.get("pd", "0")}
            if flipped:
                own = {"as": own["ad"], "ad": own["as"], "ps": own["pd"], "pd": own["ps"]}
            for part in ("as", "ad", "ps", "pd"):
                sums[part] += scaled(own[part])
        for part in ("as", "ad", "ps", "pd"):
            if sums[part] <= 0.0:
                sums[part] = NO_AREA
        first = fingers[0][1]
        text_params = [f"w={sums['w']:.6g}", *(f"{k}={v}" for k, v in flags),
                       f"ng={len(fingers)}", *(f"{part}={sums[part]:.6g}" for part in ("as", "ad", "ps", "pd"))]
        replace[fingers[0][0]] = f"{first} {low} {g} {high} {b} {model} " + " ".join(text_params)
        for index, *_ in fingers[1:]:
            replace[index] = None
        merged[first] = [name for _, name, _, _ in fingers]

    out = []
    for index, line in enumerate(lines):
        if index in replace:
            if replace[index] is not None:
                out.append(replace[index])
        else:
            out.append(line)
    return "\n".join(out) + "\n", merged


def with_pre_layout(text):
    """The netlist text with pre_layout=1 on every kit MOS device; returns (text, count).

    `signoff extract` writes pre_layout=0, with which the kit drops the gate-to-contact and part of
    the overlap capacitance for the extractor to add back. Magic extracts wires only, so the devices
    take the kit's own capacitance and the wire capacitors stay as they are.
    """
    out = []
    count = 0
    for line in text.splitlines():
        tokens = line.split()
        if tokens and tokens[0][0] in "Xx" and len(tokens) >= 6 and tokens[5].lower() in MOS_MODELS:
            kept = [token for token in tokens[6:] if token.lower().split("=")[0] != "pre_layout"]
            line = " ".join(tokens[:6] + ["pre_layout=1"] + kept)
            count += 1
        out.append(line)
    return "\n".join(out) + "\n", count


def _elements(text, subckt):
    """(name, nets, model) of every element line of one subcircuit."""
    found = re.search(rf"^\.subckt\s+{subckt}\b.*?$(.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise MergeError(f"no subcircuit {subckt}")
    elements = []
    for line in found.group(1).splitlines():
        tokens = line.split(";")[0].split()
        if not tokens or tokens[0][0] not in "Xx":
            continue
        plain = [token for token in tokens[1:] if "=" not in token]
        values = dict(token.lower().split("=", 1) for token in tokens[1:] if "=" in token)
        elements.append((tokens[0], [net.lower() for net in plain[:-1]], plain[-1].lower(), values))
    return elements


def _mos_key(nets, model, length):
    d, g, s, b = nets[:4]
    return frozenset((d, s)), g, b, model, round(scaled(length) * 1e9)


def _length(line_params):
    return line_params.get("l", "0")


def name_after(schematic, merged, subckt):
    """The merged netlist with its devices named as the schematic's, where the nets say which is which.

    A MOS takes the name of the one schematic MOS with its model and nets (drain and source either
    way round). A resistor that the layout draws as segments in series takes the schematic
    resistor's name, and each segment SEGMENT; the chain runs between the schematic resistor's two
    nets through nets that the schematic does not have. Every other device keeps its extracted name.
    Returns (text, renamed), renamed mapping each new name to the old.
    """
    wanted = _elements(schematic, subckt)
    have = _elements(merged, subckt)
    known = {net for _, nets, _, _ in wanted for net in nets}
    rename = {}

    # MOS by their nets and length
    mos = {}
    for name, nets, model, values in wanted:
        if model in MOS_MODELS:
            mos.setdefault(_mos_key(nets, model, _length(values)), []).append(name)
    for name, nets, model, values in have:
        if model in MOS_MODELS:
            names = mos.get(_mos_key(nets, model, _length(values)), [])
            if len(names) == 1:
                rename[name] = names[0]

    # resistor chains between the schematic resistor's nets, through nets that touch nothing else
    touching = {}
    for name, nets, model, _ in have:
        for net in set(nets[:2] if model in RESISTOR_MODELS else nets):
            touching[net] = touching.get(net, 0) + 1
    for name, nets, model, _ in wanted:
        if model not in RESISTOR_MODELS:
            continue
        start, end = nets[0], nets[1]
        pieces = [(n, ns[:2]) for n, ns, m, _ in have if m == model]
        chain, net, used = [], start, set()
        while net != end:
            step = [(n, ends) for n, ends in pieces if net in ends and n not in used]
            onward = [(n, ends) for n, ends in step
                      if (ends[1] if ends[0] == net else ends[0]) == end
                      or (ends[1] if ends[0] == net else ends[0]) not in known]
            if len(onward) != 1 or (net != start and touching.get(net, 0) != 2):
                chain = []
                break
            piece, ends = onward[0]
            chain.append(piece)
            used.add(piece)
            net = ends[1] if ends[0] == net else ends[0]
        if chain and all(piece not in rename for piece in chain):
            if len(chain) == 1:
                rename[chain[0]] = name
            else:
                for k, piece in enumerate(chain, 1):
                    rename[piece] = SEGMENT.format(name=name, k=k)

    targets = list(rename.values())
    if len(set(t.lower() for t in targets)) != len(targets):
        raise MergeError("two extracted devices would take one name")
    taken = {n.lower() for n, _, _, _ in have if n not in rename}
    clash = [t for t in targets if t.lower() in taken]
    if clash:
        raise MergeError(f"names {clash} are already used in the extracted netlist")
    out = []
    for line in merged.splitlines():
        tokens = line.split(maxsplit=1)
        if tokens and tokens[0] in rename:
            line = rename[tokens[0]] + (" " + tokens[1] if len(tokens) > 1 else "")
        out.append(line)
    return "\n".join(out) + "\n", {new: old for old, new in rename.items()}
