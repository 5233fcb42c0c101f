# Oscillator core layout

import klayout.db as db

OUTPUT = globals().get("output", "build/layout/vco_core.gds")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nsd": (7, 0), "m1": (8, 0), "psd": (14, 0),
    "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0),
    "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0), "topvia2": (133, 0),
    "tm2": (134, 0), "nwell": (31, 0), "tgo": (44, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1", "tm2"]
PIN_LAYERS = {metal: (LAYERS[metal][0], 2) for metal in METALS}

# cut size, space and enclosure of each via above a metal
CUTS = {
    "m1": ("via1", 0.19, 0.29, 0.05), "m2": ("via2", 0.19, 0.29, 0.05), "m3": ("via3", 0.19, 0.29, 0.05),
    "m4": ("via4", 0.19, 0.29, 0.05), "m5": ("topvia1", 0.42, 0.42, 0.42), "tm1": ("topvia2", 0.9, 1.06, 0.5),
}

# MOS finger geometry of the kit's PCells
STRIP = 0.3
GATE_OFFSET = 0.34
GATE_GAP = 0.38

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("vco_core")
index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
pin_index = {name: layout.layer(*spec) for name, spec in PIN_LAYERS.items()}


def um(value):
    """Database units on the kit's 5 nm grid."""
    return 5 * int(round(value * 200))


def rect(layer, x1, y1, x2, y2):
    top.shapes(index[layer]).insert(db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def pcell(name, x, y, rotate=False, **params):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    if cell is None:
        raise RuntimeError(f"the kit has no PCell {name}")
    turn = db.Trans.R90 if rotate else db.Trans.R0
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(turn, um(x), um(y))))
    return cell


def cuts(layer, x1, y1, x2, y2, size, space, margin):
    """Fill a box with a centred array of square cuts."""
    nx = int((x2 - x1 - 2 * margin + space + 1e-6) // (size + space))
    ny = int((y2 - y1 - 2 * margin + space + 1e-6) // (size + space))
    if nx < 1 or ny < 1:
        raise RuntimeError(f"no {layer} fits in ({x1:.3f}, {y1:.3f}, {x2:.3f}, {y2:.3f})")
    x0 = (x1 + x2 - nx * size - (nx - 1) * space) / 2
    y0 = (y1 + y2 - ny * size - (ny - 1) * space) / 2
    for i in range(nx):
        for j in range(ny):
            x = x0 + i * (size + space)
            y = y0 + j * (size + space)
            rect(layer, x, y, x + size, y + size)


def stack(x1, y1, x2, y2, low, high):
    """Metal from low to high over one box, with vias between every pair of levels."""
    first, last = METALS.index(low), METALS.index(high)
    for level in range(first, last + 1):
        rect(METALS[level], x1, y1, x2, y2)
    for level in range(first, last):
        cut, size, space, margin = CUTS[METALS[level]]
        cuts(cut, x1, y1, x2, y2, size, space, margin)


def pin(net, metal, x1, y1, x2, y2):
    """Port label on metal in the top cell."""
    rect(metal, x1, y1, x2, y2)
    top.shapes(pin_index[metal]).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))
    top.shapes(pin_index[metal]).insert(db.Text(net, db.Trans(um((x1 + x2) / 2), um((y1 + y2) / 2))))


def label(net, metal, x, y):
    """Net name on metal for probing, not a port."""
    top.shapes(index[metal]).insert(db.Text(net, db.Trans(um(x), um(y))))


# devices

def mos(x, y, w, l, ng, kind="nmos"):
    """Kit MOS with its active's lower left at (x, y); returns its strip centres and finger edges."""
    cell = pcell(kind, x, y, w=f"{w:g}u", l=f"{l:g}u", ng=ng)
    if cell.bbox_per_layer(index["cont"]).empty():
        raise RuntimeError(f"the kit drew no contacts in a {kind} of {w:g}/{l:g} um with {ng} fingers")
    pitch = l + GATE_GAP
    return {
        "x": x, "y": y, "l": l, "top": y + w / ng, "right": x + ng * pitch + STRIP,
        "strips": [x + k * pitch + STRIP / 2 for k in range(ng + 1)],
        "gates": [x + GATE_OFFSET + k * pitch for k in range(ng)],
    }


def gate_bar(device, side, fingers=None, m1_width=0.32):
    """Poly bar with contacts along one side of the fingers, and Metal1 over the contacts."""
    fingers = sorted(range(len(device["gates"])) if fingers is None else fingers)
    l = device["l"]
    if side == "bottom":
        poly_y = (device["y"] - 0.56, device["y"] - 0.10)
        cont_y = device["y"] - 0.49
        m1_y = (device["y"] - 0.28 - m1_width, device["y"] - 0.28)
    else:
        poly_y = (device["top"] + 0.10, device["top"] + 0.56)
        cont_y = device["top"] + 0.33
        m1_y = (device["top"] + 0.28, device["top"] + 0.28 + m1_width)
    centres = []
    for f in fingers:
        left = device["gates"][f]
        if l < 0.3:
            centres.append(left + l / 2)
        else:
            count = int((l - 0.14 + 0.18) // 0.34)
            start = left + (l - count * 0.34 + 0.18) / 2
            centres += [start + k * 0.34 + 0.08 for k in range(count)]

    # one poly bar for each run of neighbouring fingers
    runs = [[fingers[0]]]
    for f in fingers[1:]:
        if f == runs[-1][-1] + 1:
            runs[-1].append(f)
        else:
            runs.append([f])
    for run in runs:
        x1 = min(device["gates"][run[0]], device["gates"][run[0]] + l / 2 - 0.15)
        x2 = max(device["gates"][run[-1]] + l, device["gates"][run[-1]] + l / 2 + 0.15)
        rect("poly", x1, poly_y[0], x2, poly_y[1])
    for c in centres:
        rect("cont", c - 0.08, cont_y, c + 0.08, cont_y + 0.16)
    box = (min(centres) - 0.13, m1_y[0], max(centres) + 0.13, m1_y[1])
    rect("m1", *box)
    return box


def band(device, strips, y1, y2, x1=None, x2=None):
    """Metal2 band over the given strips, each tied down by one column of Via1."""
    for k in strips:
        xs = device["strips"][k]
        rect("m1", xs - 0.105, y1, xs + 0.105, y2)
        cuts("via1", xs - 0.145, y1, xs + 0.145, y2, 0.19, 0.22, 0.05)
    left = device["strips"][strips[0]] - 0.145 if x1 is None else x1
    right = device["strips"][strips[-1]] + 0.145 if x2 is None else x2
    rect("m2", left, y1, right, y2)
    return (left, y1, right, y2)


def bar_vias(box, step=2.0):
    """Via1 along a gate's Metal1 bar, with Metal2 over it."""
    x1, y1, x2, y2 = box
    count = max(1, int((x2 - x1) // step))
    pitch = (x2 - x1) / count
    for k in range(count):
        cx = x1 + (k + 0.5) * pitch
        cuts("via1", cx - 0.145, y1, cx + 0.145, y2, 0.19, 0.22, 0.05)
    rect("m2", *box)


def ptap_box(x1, y1, x2, y2):
    """Substrate tie over a box, its Metal1 returned."""
    w, l = round(x2 - x1, 2), round(y2 - y1, 2)
    pcell("ptap1", x1, y1, w=f"{w:g}u", l=f"{l:g}u")
    return (x1 + 0.08, y1 + 0.16, x2 - 0.08, y2 - 0.16)


def cap(x, y, side):
    """Kit MIM with its MIM's lower left at (x, y); the top plate is TopMetal1 and the bottom Metal5."""
    cell = pcell("cmim", x, y, w=f"{side:g}u", l=f"{side:g}u")
    if cell.bbox_per_layer(layout.layer(36, 0)).empty():
        raise RuntimeError(f"the kit drew no MIM for a cmim of {side} um")
    plate = cell.bbox_per_layer(index["tm1"]).to_dtype(layout.dbu)
    bottom = cell.bbox_per_layer(index["m5"]).to_dtype(layout.dbu)
    return {"x": x, "y": y, "right": x + side, "top": y + side, "side": side,
            "plate": (x + plate.left, y + plate.bottom, x + plate.right, y + plate.top),
            "bottom": (x + bottom.left, y + bottom.bottom, x + bottom.right, y + bottom.top)}


def resistor(kind, x, y, w, l, along_x=False):
    """Kit poly resistor with its body's lower left at (x, y), upright or along x; returns its two
    Metal1 heads, lower or left first."""
    low, high = (0.43, 0.13) if kind == "rppd" else (0.41, 0.15)
    if not along_x:
        pcell(kind, x, y, w=f"{w:g}u", l=f"{l:g}u")
        return (x + 0.02, y - low, x + w - 0.02, y - high), (x + 0.02, y + l + high, x + w - 0.02, y + l + low)
    pcell(kind, x + l, y, rotate=True, w=f"{w:g}u", l=f"{l:g}u")
    return (x - low, y + 0.02, x - high, y + w - 0.02), (x + l + high, y + 0.02, x + l + low, y + w - 0.02)


def series(kind, x, y, w, l, count, pitch):
    """Straight resistor segments side by side, joined head to head in Metal1; returns the two free heads."""
    heads = [resistor(kind, x + k * pitch, y, w, l) for k in range(count)]
    for k in range(count - 1):
        side = 1 if k % 2 == 0 else 0
        a, b = heads[k][side], heads[k + 1][side]
        rect("m1", a[0], a[1], b[2], b[3])
    return heads[0][0], heads[-1][1 if count % 2 == 1 else 0]


def mirror(x1, x2):
    """The span that mirrors x1 to x2 about the centre line."""
    return 2 * XC - x2, 2 * XC - x1


# floorplan
XC = 109.0
TANK_Y = 150.0
CAPS_Y = 194.0
PAIR_UNITS = 28
UNIT = 2 * (0.13 + GATE_GAP)
PAIR_WIDTH = PAIR_UNITS * UNIT + STRIP
PAIR_X = XC - PAIR_WIDTH / 2
Y = TANK_Y


def owner(unit):
    """Common-centroid order ABBA of the pair's two-finger units, A for XM1 and B for XM2."""
    return "A" if unit % 4 in (0, 3) else "B"


# cross-coupled pair
# Two-finger units share their source strips, so the pair is one active in ABBA order.
for unit in range(PAIR_UNITS):
    mos(PAIR_X + unit * UNIT, Y, 4, 0.13, 2)
pitch = 0.13 + GATE_GAP
pair = {"x": PAIR_X, "y": Y, "l": 0.13, "top": Y + 2, "right": PAIR_X + PAIR_WIDTH,
        "strips": [PAIR_X + k * pitch + STRIP / 2 for k in range(2 * PAIR_UNITS + 1)],
        "gates": [PAIR_X + GATE_OFFSET + k * pitch for k in range(2 * PAIR_UNITS)]}
fingers_a = [f for f in range(2 * PAIR_UNITS) if owner(f // 2) == "A"]
fingers_b = [f for f in range(2 * PAIR_UNITS) if owner(f // 2) == "B"]
drains_a = [2 * u + 1 for u in range(PAIR_UNITS) if owner(u) == "A"]
drains_b = [2 * u + 1 for u in range(PAIR_UNITS) if owner(u) == "B"]

# XM1 gates at the bottom with the XM2 drains (outn), XM2 gates at the top with the XM1 drains (outp)
bar_vias(gate_bar(pair, "bottom", fingers_a))
bar_vias(gate_bar(pair, "top", fingers_b))
# Narrow bands keep the drains far from the tail band.
band(pair, drains_b, Y, Y + 0.35)
tail_band = band(pair, list(range(0, 2 * PAIR_UNITS + 1, 2)), Y + 0.85, Y + 1.15)
band(pair, drains_a, Y + 1.65, Y + 2.0)
rect("m2", PAIR_X, Y - 0.6, pair["right"], Y + 0.35)
rect("m2", PAIR_X, Y + 1.65, pair["right"], Y + 2.6)

# tank nodes up to TopMetal2 at the pair's two ends
left_stack = (PAIR_X - 3.4, Y - 0.6, PAIR_X - 0.6, Y + 2.6)
right_stack = (pair["right"] + 0.6, Y - 0.6, pair["right"] + 3.4, Y + 2.6)
stack(*left_stack, "m2", "tm2")
stack(*right_stack, "m2", "tm2")
rect("m2", left_stack[2], Y + 1.65, PAIR_X, Y + 2.6)
rect("m2", pair["right"], Y - 0.6, right_stack[0], Y + 0.35)

# substrate ties under the tank row
tank_tie = ptap_box(30.0, Y - 1.9, 2 * XC - 30.0, Y - 1.1)

# fixed MOS capacitors and varactors, mirrored
FIXED_FINGERS = 18
varactor_gates = {}
for side in ("p", "n"):
    stack_box = left_stack if side == "p" else right_stack
    if side == "p":
        fixed_x = stack_box[0] - 0.8 - (FIXED_FINGERS * 0.63 + STRIP)
    else:
        fixed_x = stack_box[2] + 0.8
    fixed = mos(fixed_x, Y, 2 * FIXED_FINGERS, 0.25, FIXED_FINGERS)
    gate = gate_bar(fixed, "top")
    bar_vias(gate)
    if side == "p":
        rect("m2", gate[0], gate[1], stack_box[0], gate[3])
    else:
        rect("m2", stack_box[2], gate[1], gate[2], gate[3])
    for xs in fixed["strips"]:
        rect("m1", xs - 0.08, Y - 1.3, xs + 0.08, Y + 0.05)

    # varactor, gate on vgp or vgn and channel on vctrl
    width = 48 * 0.63 + STRIP
    var_x = fixed_x - 2.0 - width if side == "p" else fixed["right"] + 2.0
    varactor = mos(var_x, Y, 96, 0.25, 48)
    gate = gate_bar(varactor, "top")
    bar_vias(gate)
    varactor_gates[side] = (varactor, gate)
    band(varactor, list(range(49)), Y + 0.6, Y + 1.4)
    if side == "p":
        exit_box = (var_x - 2.0, Y + 0.6, var_x - 0.6, Y + 1.4)
        rect("m2", exit_box[0], Y + 0.6, var_x + 0.2, Y + 1.4)
    else:
        exit_box = (varactor["right"] + 0.6, Y + 0.6, varactor["right"] + 2.0, Y + 1.4)
        rect("m2", varactor["right"] - 0.2, Y + 0.6, exit_box[2], Y + 1.4)
    stack(*exit_box, "m2", "m4")
    rect("m4", exit_box[0], Y - 4.5, exit_box[2], exit_box[3])
    varactor_gates[side + "_exit"] = exit_box

# vctrl across the row in Metal4
vctrl_line = (varactor_gates["p_exit"][0], Y - 4.5, varactor_gates["n_exit"][2], Y - 3.5)
rect("m4", *vctrl_line)


def mim_centre(cap_box):
    return cap_box["x"] + cap_box["side"] / 2


def plate_tap(cap_box, x_centre, y_low, width=1.2):
    """Metal5 from a MIM's bottom plate down to y_low, where a stack takes it to Metal2."""
    rect("m5", x_centre - width / 2, y_low, x_centre + width / 2, cap_box["y"] - 0.3)
    box = (x_centre - width / 2, y_low, x_centre + width / 2, y_low + 0.8)
    stack(*box, "m2", "m5")
    return box


def top_vias(plate, bus):
    """TopVia2 between a MIM's top plate and a TopMetal2 bus where they overlap."""
    x1, y1 = max(plate["plate"][0], bus[0]), max(plate["plate"][1], bus[1])
    x2, y2 = min(plate["plate"][2], bus[2]), min(plate["plate"][3], bus[3])
    cuts("topvia2", x1, y1, x2, y2, 0.9, 1.06, 0.5)


# tank capacitors, mirrored: the bank units nearest the centre, the varactor coupling caps outside
BANK_SIDES = [4.66, 6.59, 9.31]
COUPLING_SIDE = 26.8
SWITCH_Y = [179.5, 173.0, 166.5]
SWITCH_FINGERS = [16, 32, 64]
tank_caps = {}
for side in ("p", "n"):
    edge = XC - 2.5
    placed = []
    for size in BANK_SIDES + [COUPLING_SIDE]:
        x = edge - 0.6 - size
        if side == "n":
            x = mirror(x, x + size)[0]
        placed.append(cap(x, CAPS_Y - size / 2, size))
        edge = edge - size - 1.2 - 1.5
    tank_caps[side] = placed
    bus = (placed[-1]["x"] + 1.0, CAPS_Y - 1.5, placed[0]["right"] - 1.0, CAPS_Y + 1.5)
    if side == "n":
        bus = (placed[0]["x"] + 1.0, CAPS_Y - 1.5, placed[-1]["right"] - 1.0, CAPS_Y + 1.5)
    rect("tm2", *bus)
    for plate in placed:
        top_vias(plate, bus)

    # leg down to the pair's stack, and the coil port
    stack_box = left_stack if side == "p" else right_stack
    rect("tm2", stack_box[0], stack_box[1], stack_box[2], CAPS_Y + 1.5)
    port_x = mirror(XC - 13.0, XC - 9.0) if side == "n" else (XC - 13.0, XC - 9.0)
    rect("tm2", port_x[0], CAPS_Y, port_x[1], 210.0)
    pin("out" + side, "tm2", port_x[0], 208.0, port_x[1], 210.0)

# fixed tank capacitor between the nodes, under the caps row
XCF_SIDE = 5.55
fixed_cap = cap(XC - XCF_SIDE / 2, 184.0, XCF_SIDE)
rect("tm1", left_stack[0], 184.5, fixed_cap["x"] + 1.0, 187.0)
cuts("topvia2", left_stack[0], 184.5, left_stack[2], 187.0, 0.9, 1.06, 0.5)
cuts("via4", fixed_cap["right"] + 0.05, 184.5, fixed_cap["right"] + 0.55, 187.0, 0.19, 0.29, 0.05)
rect("m4", fixed_cap["right"] + 0.05, 184.5, right_stack[2], 187.0)
stack(right_stack[0], 184.5, right_stack[2], 187.0, "m4", "tm2")

# band switches on the centre line, a bank unit's bottom plate on either side
B_LINES = [(153.2, 153.7), (154.2, 154.7), (155.2, 155.7)]
DRIVER_X = [XC - 3.75 + 2.5 * k for k in range(3)]
switch_gates = []
for k, (fingers, y) in enumerate(zip(SWITCH_FINGERS, SWITCH_Y)):
    width = fingers * 0.51 + STRIP
    switch = mos(XC - width / 2, y, 2 * fingers, 0.13, fingers)

    # The gate is static, so its poly bar takes one contact, under the strip nearest its driver.
    rect("poly", switch["gates"][0], y - 0.56, switch["gates"][-1] + 0.13, y - 0.10)
    riser = DRIVER_X[k] + 0.71
    xs = switch["strips"][min(range(0, fingers + 1, 2), key=lambda j: abs(switch["strips"][j] - riser))]
    rect("cont", xs - 0.08, y - 0.49, xs + 0.08, y - 0.33)
    rect("m1", xs - 0.13, y - 0.64, xs + 0.13, y - 0.28)
    gate = (xs - 0.2, y - 0.65, xs + 0.2, y - 0.22)
    rect("m2", *gate)
    cuts("via1", xs - 0.13, y - 0.64, xs + 0.13, y - 0.28, 0.19, 0.29, 0.035)
    switch_gates.append(gate)

    # The two sides leave the switch in opposite directions, so their buses sit apart.
    for j, xs in enumerate(switch["strips"]):
        if j % 2 == 0:
            rect("m1", xs - 0.08, switch["top"] - 0.05, xs + 0.08, switch["top"] + 1.0)
            rect("m1", xs - 0.105, switch["top"] + 0.3, xs + 0.105, switch["top"] + 1.0)
            cuts("via1", xs - 0.145, switch["top"] + 0.3, xs + 0.145, switch["top"] + 1.0, 0.19, 0.29, 0.05)
        else:
            rect("m1", xs - 0.08, y - 1.6, xs + 0.08, y + 0.05)
            rect("m1", xs - 0.105, y - 1.6, xs + 0.105, y - 0.9)
            cuts("via1", xs - 0.145, y - 1.6, xs + 0.145, y - 0.9, 0.19, 0.29, 0.05)
    upper = (switch["x"], switch["top"] + 0.3, switch["right"], switch["top"] + 1.0)
    lower = (switch["x"], y - 1.6, switch["right"], y - 0.9)
    rect("m2", *upper)
    rect("m2", *lower)
    for side, strap in (("p", upper), ("n", lower)):
        plate = tank_caps[side][k]
        tap = plate_tap(plate, mim_centre(plate), strap[1])
        if side == "p":
            rect("m2", tap[0], strap[1], strap[0] + 0.2, strap[3])
        else:
            rect("m2", strap[2] - 0.2, strap[1], tap[2], strap[3])

        # bias resistor from the bottom plate out to the bit line
        body_y = strap[1] + 0.15
        if side == "p":
            far, near = resistor("rppd", tap[0] - 1.0 - 20.0, body_y, 0.5, 20.0, along_x=True)
        else:
            near, far = resistor("rppd", tap[2] + 1.0, body_y, 0.5, 20.0, along_x=True)
        rect("m1", *near)
        cuts("via1", near[0], near[1], near[2], near[3], 0.19, 0.29, 0.05)
        rect("m2", min(near[0], tap[0]), near[1], max(near[2], tap[2]), near[3])
        line = B_LINES[k]
        cuts("via1", far[0], far[1], far[2], far[3], 0.19, 0.29, 0.05)
        rect("m2", far[0], line[0], far[2], far[3])
        cuts("via2", far[0], line[0], far[2], line[1], 0.19, 0.29, 0.05)

# bit lines
for k, line in enumerate(B_LINES):
    xs = []
    for side in ("p", "n"):
        plate = tank_caps[side][k]
        x = mim_centre(plate)
        xs.append(x - 0.6 - 1.0 - 20.0 - 0.43 if side == "p" else x + 0.6 + 1.0 + 20.0 + 0.43)
    rect("m3", xs[0], line[0], xs[1], line[1])
    pin(f"b{k}", "m3", xs[0], line[0], xs[0] + 0.5, line[1])

# substrate ties between the switch rows, tied to a Metal4 spine
SPINE_X = XC + 3.5
switch_ties = []
for y_tie in (169.95, 176.55):
    width = SWITCH_FINGERS[-1] * 0.51 + STRIP
    tie = ptap_box(XC - width / 2, y_tie, XC + width / 2, y_tie + 0.8)
    stack(SPINE_X - 0.5, tie[1], SPINE_X + 0.5, tie[3], "m1", "m4")
    switch_ties.append(tie)

# switch drivers
DRIVERS = [(1.0, 0.5), (1.0, 0.5), (2.0, 1.0)]
DRIVER_N_Y = 157.5
DRIVER_P_Y = 160.5
driver_tie = ptap_box(DRIVER_X[0] - 0.5, 156.2, DRIVER_X[-1] + 1.3, 157.0)
ntap_y = 163.5
pcell("ntap1", DRIVER_X[0] - 0.5, ntap_y, w=f"{DRIVER_X[-1] + 1.3 - DRIVER_X[0] + 0.5:g}u", l="1u")
rect("nwell", DRIVER_X[0] - 1.0, 159.9, DRIVER_X[-1] + 1.8, ntap_y + 1.25)
for k, ((wp, wn), x) in enumerate(zip(DRIVERS, DRIVER_X)):
    mos(x, DRIVER_N_Y, wn, 0.13, 1)
    mos(x, DRIVER_P_Y, wp, 0.13, 1, kind="pmos")
    rect("poly", x + 0.34, DRIVER_N_Y + wn, x + 0.47, DRIVER_P_Y)
    rect("poly", x + 0.0, 159.25, x + 0.47, 159.55)
    rect("cont", x + 0.07, 159.32, x + 0.23, 159.48)
    rect("m1", x + 0.0, 159.2, x + 0.31, 159.6)
    rect("m1", x + 0.07, driver_tie[1], x + 0.23, DRIVER_N_Y + 0.1)
    rect("m1", x + 0.07, DRIVER_P_Y + wp - 0.1, x + 0.23, ntap_y + 0.5)
    rect("m1", x + 0.58, DRIVER_N_Y + wn - 0.1, x + 0.74, DRIVER_P_Y + 0.1)

    # input down to its bit line, output up to its switch gate
    line = B_LINES[k]
    cuts("via1", x + 0.0, 159.2, x + 0.31, 159.6, 0.19, 0.29, 0.05)
    rect("m2", x + 0.0, line[0], x + 0.31, 159.6)
    cuts("via2", x + 0.0, line[0], x + 0.31, line[1], 0.19, 0.29, 0.05)
    stack(x + 0.55, 159.0, x + 0.87, 160.0, "m1", "m3")
    gate = switch_gates[k]
    rect("m3", x + 0.55, 159.0, x + 0.87, gate[3])
    rect("m3", min(x + 0.55, gate[0]), gate[1], max(x + 0.87, gate[2]), gate[3])
    cuts("via2", *gate, 0.19, 0.29, 0.05)

# varactor gates: riser to the coupling cap's bottom plate, and the gate resistor from vgb
for side in ("p", "n"):
    varactor, gate = varactor_gates[side]
    coupling = tank_caps[side][-1]
    riser_x = 60.0 if side == "p" else 2 * XC - 60.0
    stack(riser_x - 0.7, gate[1], riser_x + 0.7, gate[1] + 0.8, "m2", "m5")
    rect("m5", riser_x - 0.7, gate[1], riser_x + 0.7, coupling["y"] - 0.3)
    res_x = varactor["x"] - 3.5 if side == "p" else varactor["right"] + 2.5
    low, high = resistor("rppd", res_x, Y + 3.0, 1.0, 7.5)
    cuts("via1", *low, 0.19, 0.29, 0.05)
    if side == "p":
        rect("m2", low[0], gate[1], gate[0] + 0.3, low[3])
    else:
        rect("m2", gate[2] - 0.3, gate[1], low[2], low[3])
    stack(high[0], high[1], high[2], high[3], "m1", "m4")
    varactor_gates[side + "_bias"] = high

# supply spines at both edges, Metal5
LEFT_SPINE = (0.4, 1.8, 1.8, 150.0)
RIGHT_SPINE = (2 * XC - 1.8, 1.8, 2 * XC - 0.4, 146.0)
rect("m5", *LEFT_SPINE)
rect("m5", *RIGHT_SPINE)
pin("vss", "m5", LEFT_SPINE[0], 74.0, LEFT_SPINE[2], 76.0)


def to_left_spine(tie):
    """Metal1 from a tie strip's left end to a stack on the left spine."""
    rect("m1", LEFT_SPINE[0], tie[1], tie[0] + 0.3, tie[3])
    stack(LEFT_SPINE[0], tie[1], LEFT_SPINE[2], tie[3], "m1", "m5")


# tail gate filter capacitor, three units with their bottom plates on vss
FILTER_SIDE = 69.28
filter_caps = [cap(XC - FILTER_SIDE / 2 + k * (FILTER_SIDE + 2.2), 2.4, FILTER_SIDE) for k in (-1, 0, 1)]
# the straps to the spines run the bottom plates' full height: a shorter strap leaves a 0.48 um notch
# between spine and plate, under the 0.6 um that the kit sets beside a line wider than 10 um (M5.f)
plate_low, plate_high = filter_caps[0]["bottom"][1], filter_caps[0]["bottom"][3]
rect("m5", LEFT_SPINE[2] - 0.2, plate_low, filter_caps[0]["x"] - 0.3, plate_high)
rect("m5", filter_caps[-1]["right"] + 0.3, plate_low, RIGHT_SPINE[0] + 0.2, plate_high)
for left_cap, right_cap in zip(filter_caps, filter_caps[1:]):
    rect("m5", left_cap["right"] + 0.3, 10.0, right_cap["x"] - 0.3, 60.0)
plates_top = filter_caps[0]["plate"][3]
rect("tm1", filter_caps[0]["plate"][0], plates_top - 2.0, filter_caps[-1]["plate"][2], plates_top)
TAILG_X = 65.5
rect("tm1", TAILG_X - 1.3, plates_top - 2.0, TAILG_X + 1.3, 75.0)
stack(TAILG_X - 1.3, 73.0, TAILG_X + 1.3, 75.0, "m3", "tm1")

# replica filter capacitor: thick-oxide MOS, gate on vgb, ties above and below
hold = mos(3.0, 77.0, 1200, 4.0, 40, kind="nmosHV")
rect("tgo", hold["x"] - 0.27, hold["y"] - 0.52, hold["right"] + 0.27, hold["top"] + 0.9)
hold_gate = gate_bar(hold, "top")
bar_vias(hold_gate, step=4.38)
hold_low = ptap_box(hold["x"], 75.2, hold["right"], 76.0)
hold_high = ptap_box(hold["x"], 108.4, hold["right"], 109.2)
for xs in hold["strips"]:
    rect("m1", xs - 0.08, hold_low[1], xs + 0.08, hold["y"] + 0.05)
to_left_spine(hold_low)
to_left_spine(hold_high)
label("vgb", "m2", hold_gate[0] + 10.0, (hold_gate[1] + hold_gate[3]) / 2)

# vgb hold-up MIM beside it, on the right varactor's bias line
hold_cap = cap(181.0, 77.5, 25.8)
rect("m5", hold_cap["right"] + 0.3, 80.0, RIGHT_SPINE[0] + 0.2, 82.0)

# tail device under the pair, gate on tailg, drains on the upper band
tail_dev = mos(XC - (14 * 0.9 + STRIP) / 2, 124.0, 280, 0.52, 14)
tail_gate = gate_bar(tail_dev, "bottom")
bar_vias(tail_gate)
tail_vss = band(tail_dev, list(range(0, 15, 2)), 124.1, 133.7)
tail_top = band(tail_dev, list(range(1, 15, 2)), 134.3, 143.9)
label("tailg", "m2", tail_gate[0] + 1.0, (tail_gate[1] + tail_gate[3]) / 2)
label("tail", "m2", XC, Y + 1.0)

# tail risers from the pair's source band
for x in (104.0, 106.5, 111.0, 114.0):
    rect("m3", x - 0.4, tail_top[1], x + 0.4, tail_band[3])
    cuts("via2", x - 0.4, tail_band[1], x + 0.4, tail_band[3], 0.19, 0.29, 0.05)
    cuts("via2", x - 0.4, tail_top[1], x + 0.4, tail_top[3], 0.19, 0.29, 0.05)

# tail sources down to the filter device's upper tie
rect("m3", XC - 0.5, hold_high[1], XC + 0.5, tail_vss[3])
cuts("via2", XC - 0.5, tail_vss[1], XC + 0.5, tail_vss[3], 0.19, 0.29, 0.05)
stack(XC - 0.5, hold_high[1], XC + 0.5, hold_high[3], "m1", "m3")

# tail capacitor beside the tail device
tail_cap = cap(118.0, 108.9, 36.5)
rect("m2", tail_top[2] - 0.2, tail_top[1], tail_dev["right"] + 0.25, tail_top[3])
tail_link = (tail_dev["right"] + 0.1, 136.0, tail_cap["x"] - 0.85, 140.0)
stack(*tail_link, "m2", "tm1")
rect("tm1", tail_link[0], tail_link[1], tail_cap["plate"][0] + 1.5, tail_link[3])
rect("m5", tail_cap["right"] + 0.3, 108.3, RIGHT_SPINE[0] + 0.2, 110.3)

# tailg from the filter caps up to the tail gate
rect("m3", TAILG_X - 0.5, 73.0, TAILG_X + 0.5, tail_gate[3])
rect("m2", TAILG_X - 0.5, tail_gate[1], tail_gate[2], tail_gate[3])
cuts("via2", TAILG_X - 0.5, tail_gate[1], TAILG_X + 0.5, tail_gate[3], 0.19, 0.29, 0.05)

# tail filter resistor, 20 straight segments in series, and the itail diode
FILTER_RES_X = 37.0
first_head, last_head = series("rhigh", FILTER_RES_X, 113.0, 0.5, 20.5, 20, 1.6)
for head in (first_head, last_head):
    rect("m1", head[0], head[1] - 0.14, head[2], head[3])
    cuts("via1", head[0], head[1] - 0.14, head[2], head[3], 0.19, 0.29, 0.05)
rect("m2", last_head[0], last_head[1] - 0.14, last_head[2], tail_gate[3])
rect("m2", last_head[0], tail_gate[1], TAILG_X, tail_gate[3])

diode = mos(31.8, 117.0, 4, 0.52, 2)
diode_gate = gate_bar(diode, "bottom")
bar_vias(diode_gate)
rect("m1", diode["strips"][1] - 0.08, diode_gate[3] - 0.05, diode["strips"][1] + 0.08, diode["y"] + 0.1)
diode_tie = ptap_box(diode["x"] - 0.2, 119.6, diode["right"] + 0.2, 120.4)
for k in (0, 2):
    xs = diode["strips"][k]
    rect("m1", xs - 0.08, diode["top"] - 0.1, xs + 0.08, diode_tie[1] + 0.1)
to_left_spine(diode_tie)
rect("m2", diode_gate[0], diode_gate[1], first_head[2], diode_gate[3])
rect("m2", first_head[0], first_head[1] - 0.14, first_head[2], diode_gate[3])
pin("itail", "m2", diode_gate[0], diode_gate[1], diode_gate[0] + 0.5, diode_gate[3])

# threshold replica and its filter resistor, right of the tail capacitor
REPLICA_RES_X = 158.0
vgb_head, vgr_head = series("rhigh", REPLICA_RES_X, 112.5, 0.5, 28.0, 4, 1.6)
for head in (vgb_head, vgr_head):
    rect("m1", head[0], head[1] - 0.14, head[2], head[3])
    cuts("via1", head[0], head[1] - 0.14, head[2], head[3], 0.19, 0.29, 0.05)
feed_low, feed_high = resistor("rppd", 166.0, 113.0, 1.0, 18.0)
top_low, top_high = resistor("rppd", 168.0, 113.0, 1.0, 8.7)
bottom_low, bottom_high = resistor("rppd", 170.0, 113.0, 1.0, 8.3)
for head in (feed_low, feed_high, top_low, top_high, bottom_low, bottom_high):
    cuts("via1", *head, 0.19, 0.29, 0.05)

# vgb down to the filter device's gate
rect("m2", vgb_head[0], vgb_head[1] - 0.14, vgb_head[2], vgb_head[3])
rect("m3", vgb_head[0], hold_gate[1], vgb_head[2], vgb_head[3])
cuts("via2", vgb_head[0], vgb_head[1] - 0.14, vgb_head[2], vgb_head[3], 0.19, 0.29, 0.05)
cuts("via2", vgb_head[0], hold_gate[1], vgb_head[2], hold_gate[3], 0.19, 0.29, 0.05)

# vgr along the heads, vrs beside it
VGR_Y = (vgr_head[1] - 0.14, feed_low[3])
rect("m2", 159.3, VGR_Y[0], feed_low[2], VGR_Y[1])
rect("m2", top_low[0], VGR_Y[0], 187.6, VGR_Y[1])
vrs_link = (185.5, 111.0, 187.6, 113.0)
stack(*vrs_link, "m2", "tm1")

# vrs hold-up MIM
vrs_cap = cap(188.5, 114.0, 26.0)
rect("tm1", vrs_link[0], vrs_link[1], vrs_cap["plate"][0] + 1.5, vrs_cap["plate"][1] + 1.5)
rect("m5", vrs_cap["right"] + 0.3, 116.0, RIGHT_SPINE[0] + 0.2, 118.0)

# replica device, gate and drain on vgr, source on vrs
replica = mos(160.0, 142.0, 48, 0.25, 24)
replica_gate = gate_bar(replica, "top")
bar_vias(replica_gate)
replica_source = band(replica, list(range(0, 25, 2)), 142.05, 142.85, x2=replica["right"] + 1.3)
replica_drain = band(replica, list(range(1, 25, 2)), 143.15, 143.95, x1=replica["x"] - 1.3)
rect("m2", replica["x"] - 1.3, 143.15, replica["x"] - 0.3, replica_gate[3])
rect("m2", replica["x"] - 1.3, replica_gate[1], replica_gate[0] + 0.3, replica_gate[3])
rect("m3", 159.3, VGR_Y[0], 159.9, 143.95)
cuts("via2", 159.3, VGR_Y[0], 159.9, VGR_Y[1], 0.19, 0.29, 0.05)
cuts("via2", 159.3, 143.15, 159.9, 143.95, 0.19, 0.29, 0.05)
rect("m3", 176.0, VGR_Y[0], 176.6, 142.85)
cuts("via2", 176.0, 142.05, 176.6, 142.85, 0.19, 0.29, 0.05)
cuts("via2", 176.0, VGR_Y[0], 176.6, VGR_Y[1], 0.19, 0.29, 0.05)
label("vgr", "m2", 163.0, (VGR_Y[0] + VGR_Y[1]) / 2)
label("vrs", "m2", 180.0, (VGR_Y[0] + VGR_Y[1]) / 2)

# replica divider bottom to the tail capacitor's vss bridge
rect("m3", bottom_high[0], 108.3, bottom_high[2], bottom_high[3])
cuts("via2", *bottom_high, 0.19, 0.29, 0.05)
rect("m2", *bottom_high)
stack(bottom_high[0], 108.3, bottom_high[2], 110.3, "m3", "m5")

# vdd to the replica feeds
rect("m2", top_high[0], top_high[1], top_high[2], feed_high[3])
rect("m2", feed_high[0], feed_high[1], top_high[2], feed_high[3])
vdd_drop = (feed_high[0], feed_high[1], top_high[2], feed_high[1] + 1.0)
stack(*vdd_drop, "m2", "m5")

# vdd from the replica feeds to the driver well tie
ntap_m1 = (DRIVER_X[0] - 0.42, ntap_y + 0.16, DRIVER_X[-1] + 1.22, ntap_y + 0.84)
VDD_X = 101.0
rect("m5", vdd_drop[0], vdd_drop[1], vdd_drop[0] + 1.4, 147.6)
rect("m5", VDD_X, 146.65, vdd_drop[0] + 1.4, 147.6)
rect("m5", VDD_X, 146.65, VDD_X + 1.2, ntap_m1[3])
rect("m1", VDD_X, ntap_m1[1], ntap_m1[0] + 0.3, ntap_m1[3])
stack(VDD_X, ntap_m1[1], VDD_X + 1.2, ntap_m1[3], "m1", "m5")
pin("vdd", "m5", VDD_X, 155.0, VDD_X + 1.2, 156.0)

# vss: tank row tie to the left spine, and the switch area ties down a Metal4 spine
to_left_spine(tank_tie)
rect("m1", driver_tie[2] - 0.3, driver_tie[1], SPINE_X + 0.5, driver_tie[3])
for tie in (tank_tie, driver_tie):
    stack(SPINE_X - 0.5, tie[1], SPINE_X + 0.5, tie[3], "m1", "m4")
rect("m4", SPINE_X - 0.5, tank_tie[1], SPINE_X + 0.5, switch_ties[-1][3])

# vgb lines from the varactor gate resistors
left_bias, right_bias = varactor_gates["p_bias"], varactor_gates["n_bias"]
rect("m4", left_bias[0], hold_gate[1], left_bias[2], left_bias[3])
stack(left_bias[0], hold_gate[1], left_bias[2], hold_gate[3], "m2", "m4")
hold_top = (right_bias[0] - 0.2, 104.4, right_bias[2] + 0.8, 106.4)
rect("m4", right_bias[0], hold_top[1], right_bias[2], right_bias[3])
stack(*hold_top, "m4", "tm1")
rect("tm1", hold_top[0], hold_cap["plate"][3] - 1.5, max(hold_top[2], hold_cap["plate"][0] + 1.5), hold_top[3])
rect("m4", hold_gate[2] - 1.6, hold_gate[1], right_bias[2], hold_gate[3])
stack(hold_gate[2] - 1.6, hold_gate[1], hold_gate[2] - 0.2, hold_gate[3], "m2", "m4")

# control pin and probe names
pin("vctrl", "m4", vctrl_line[0], vctrl_line[1], vctrl_line[0] + 1.0, vctrl_line[3])
for side in ("p", "n"):
    gate = varactor_gates[side][1]
    label("vg" + side, "m2", (gate[0] + gate[2]) / 2, (gate[1] + gate[3]) / 2)

layout.write(OUTPUT)
