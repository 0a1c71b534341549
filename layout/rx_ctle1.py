# rx_ctle1, the stage's axis at x = 0: EP half on the left, EN half on the right

import pya

output = globals().get("output", "build/gds/rx_ctle1.gds")

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("rx_ctle1")

# Layers
ACTIV = layout.layer(1, 0)
GATPOLY = layout.layer(5, 0)
CONT = layout.layer(6, 0)
THICKOX = layout.layer(44, 0)
METAL = [layout.layer(8, 0), layout.layer(10, 0), layout.layer(30, 0),
         layout.layer(50, 0), layout.layer(67, 0), layout.layer(126, 0)]
PIN = [layout.layer(8, 2), layout.layer(10, 2), layout.layer(30, 2),
       layout.layer(50, 2), layout.layer(67, 2), layout.layer(126, 2)]
VIA = [layout.layer(19, 0), layout.layer(29, 0), layout.layer(49, 0),
       layout.layer(66, 0), layout.layer(125, 0)]
M1, M2, M3, M4, M5, TM1 = range(6)


def snap(value):
    return round(value / 0.005) * 0.005


def rect(level, x1, y1, x2, y2, cell_layer=None):
    x1, x2 = snap(min(x1, x2)), snap(max(x1, x2))
    y1, y2 = snap(min(y1, y2)), snap(max(y1, y2))
    box = pya.DBox(x1, y1, x2, y2)
    top.shapes(METAL[level] if cell_layer is None else cell_layer).insert(box)
    return box


def via(x1, y1, x2, y2, bottom, upper):
    """Metal pads on every level from bottom to upper with full via arrays."""
    x1, x2 = min(x1, x2), max(x1, x2)
    y1, y2 = min(y1, y2), max(y1, y2)
    for level in range(bottom, upper):
        rect(level, x1, y1, x2, y2)
        rect(level + 1, x1, y1, x2, y2)
        if level == M5:
            size, space, margin = 0.42, 0.42, 0.42
        else:
            # Wide enough for V1.b1 and Vn.b1, which apply to arrays over 3 x 3
            size, space, margin = 0.19, 0.30, 0.06
        pitch = size + space
        columns = max(1, int((x2 - x1 - 2 * margin - size) / pitch + 1e-6) + 1)
        rows = max(1, int((y2 - y1 - 2 * margin - size) / pitch + 1e-6) + 1)
        x0 = (x1 + x2) / 2 - ((columns - 1) * pitch + size) / 2
        y0 = (y1 + y2) / 2 - ((rows - 1) * pitch + size) / 2
        for column in range(columns):
            for row in range(rows):
                vx = snap(x0 + column * pitch)
                vy = snap(y0 + row * pitch)
                top.shapes(VIA[level]).insert(pya.DBox(vx, vy, vx + size, vy + size))


def label(level, name, box):
    top.shapes(PIN[level]).insert(box)
    top.shapes(PIN[level]).insert(pya.DText(name, pya.DTrans(pya.DVector(box.center().x, box.center().y))))


def shapes(cell, layer_index):
    boxes = []
    iterator = cell.begin_shapes_rec(layer_index)
    while not iterator.at_end():
        if not iterator.shape().is_text():
            boxes.append(iterator.shape().dbbox().transformed(iterator.dtrans()))
        iterator.next()
    return boxes


def place(name, params, x, y, rotation=0, mirror=False):
    cell = layout.create_cell(name, "SG13_dev", params)
    trans = pya.DCplxTrans(1, rotation, mirror, snap(x), snap(y))
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return cell, trans


# Orientations: R0, mirrored about the axis, turned 90 degrees and its mirror
R0, MX = (0, False), (180, True)
R90, R90MX = (90, False), (90, True)


def npn(nx, x, y, orientation=R0):
    """npn13G2 with its emitter strip centred on x; returns C, B (Metal1) and E (Metal2)."""
    rotation, mirror = orientation
    shift = 0.925 * (nx - 1)
    if orientation == R0:
        origin = (x - shift, y)
    elif orientation == MX:
        origin = (x + shift, y)
    else:
        origin = (x, y)
    cell, trans = place("npn13G2", {"Nx": nx}, origin[0], origin[1], rotation, mirror)
    pins = sorted(shapes(cell, PIN[M1]), key=lambda box: box.center().y)
    emitter = shapes(cell, METAL[M2])[0]
    return {"C": trans * pins[1], "B": trans * pins[0], "E": trans * emitter,
            "box": trans * cell.dbbox()}


def rppd(width, length, x, y, rotation=0):
    """Straight rppd centred on (x, y); returns its two Metal1 ends, low end first."""
    cell = layout.create_cell("rppd", "SG13_dev",
                              {"w": "%gu" % width, "l": "%gu" % length, "b": 0})
    centre = pya.DCplxTrans(1, rotation, False, 0, 0) * pya.DPoint(width / 2, length / 2)
    trans = pya.DCplxTrans(1, rotation, False, snap(x - centre.x), snap(y - centre.y))
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    ends = [trans * box for box in shapes(cell, PIN[M1])]
    key = (lambda box: box.center().y) if rotation % 180 == 0 else (lambda box: box.center().x)
    return sorted(ends, key=key) + [trans * cell.dbbox()]


def cmim(side, x, y):
    """cap_cmim centred on (x, y); returns the top plate (TopMetal1) and the bottom plate (Metal5)."""
    cell, trans = place("cmim", {"w": "%gu" % side, "l": "%gu" % side}, x - side / 2, y - side / 2)
    return {"top": trans * shapes(cell, METAL[TM1])[0], "bottom": trans * shapes(cell, METAL[M5])[0]}


def switch(width, fingers, x, y, gate_side):
    """sg13_hv_nmos centred on x with its active area from y up; the even
    source/drain strips are side A and the odd ones side B. Returns the A and B
    bars (Metal2) and the gate bar (Metal1), which spans the device."""
    finger = width / fingers
    cell = layout.create_cell("nmosHV", "SG13_dev",
                              {"w": "%gu" % width, "l": "0.45u", "ng": fingers})
    active = max(shapes(cell, ACTIV), key=lambda box: box.area())
    trans = pya.DCplxTrans(1, 0, False, snap(x - active.width() / 2), snap(y))
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    strips = sorted([trans * box for box in shapes(cell, METAL[M1])], key=lambda box: box.left)
    gates = sorted([trans * box for box in shapes(cell, GATPOLY)], key=lambda box: box.left)
    left = x - active.width() / 2
    right = x + active.width() / 2

    # Source and drain bars
    if gate_side == "top":
        bar_a = (y + finger / 2 - 0.2, y + finger / 2 + 0.2)
    else:
        bar_a = (y + finger - 0.9, y + finger - 0.5) if finger >= 3 else (y + finger * 0.6, y + finger * 0.6 + 0.4)
    bar_b = (y + 0.5, y + 0.9)
    for index, strip in enumerate(strips):
        bar = bar_a if index % 2 == 0 else bar_b
        centre = strip.center().x
        rect(M1, centre - 0.16, bar[0], centre + 0.16, bar[1])
        via(centre - 0.16, bar[0], centre + 0.16, bar[1], M1, M2)
    side_a = rect(M2, strips[0].left - 0.1, bar_a[0], strips[-1 - (len(strips) + 1) % 2].right + 0.1, bar_a[1])
    side_b = rect(M2, strips[1].left - 0.1, bar_b[0], strips[-1 - len(strips) % 2].right + 0.1, bar_b[1])

    # Gate bar with its contacts
    if gate_side == "top":
        poly = (y + finger + 0.10, y + finger + 0.60)
        contact = (y + finger + 0.30, y + finger + 0.46)
        metal = (y + finger + 0.24, y + finger + 0.52)
    else:
        poly = (y - 0.60, y - 0.10)
        contact = (y - 0.46, y - 0.30)
        metal = (y - 0.52, y - 0.24)
    rect(None, gates[0].left, poly[0], gates[-1].right, poly[1], GATPOLY)
    for gate in gates:
        centre = gate.center().x
        rect(None, centre - 0.08, contact[0], centre + 0.08, contact[1], CONT)
    rect(None, left - 0.27, min(y - 0.52, poly[0] - 0.3), right + 0.27,
         max(y + finger + 0.52, poly[1] + 0.3), THICKOX)
    gate_bar = rect(M1, gates[0].left, metal[0], gates[-1].right, metal[1])
    return {"A": side_a, "B": side_b, "G": gate_bar,
            "box": pya.DBox(left - 0.27, poly[0] - 0.3, right + 0.27, poly[1] + 0.3)}


def ptap(x1, y1, x2, y2):
    place("ptap1", {"w": "%gu" % (x2 - x1), "l": "%gu" % (y2 - y1)}, x1, y1)


def both_ptap(x1, y1, x2, y2):
    ptap(snap(x1), snap(y1), snap(x2), snap(y2))
    ptap(-snap(x2), snap(y1), -snap(x1), snap(y2))


def mirror(box):
    return pya.DBox(-box.right, box.bottom, -box.left, box.top)


def both(level, x1, y1, x2, y2):
    """A wire and its mirror image about the axis."""
    rect(level, x1, y1, x2, y2)
    rect(level, -x1, y1, -x2, y2)


def both_via(x1, y1, x2, y2, bottom, upper):
    via(x1, y1, x2, y2, bottom, upper)
    via(-x1, y1, -x2, y2, bottom, upper)


# Columns and edges
BUS = 21.5            # EP bus at -BUS, EN bus at +BUS
CASCODE = BUS - 8.625  # FTRIM cascodes Q6 (BUSN) left and Q5 (BUSP) right
EDGE = 32.0           # half width of the cell
LEFT, RIGHT = -EDGE, EDGE


# Pair row
q1 = npn(2, -BUS, 0.0)
q2 = npn(2, BUS, 0.0, MX)
q6 = npn(1, -CASCODE, 0.0)
q5 = npn(1, CASCODE, 0.0, MX)

# Loads and VCC rail
r2 = rppd(4, 1.68, -BUS, 5.64)
r1 = rppd(4, 1.68, BUS, 5.64)
vcc = rect(M1, LEFT, r2[1].bottom, RIGHT, r2[1].bottom + 2.8)
label(M1, "VCC", pya.DBox(-2, vcc.bottom, 2, vcc.top))

# Collectors to loads and outputs
OUTN_Y, OUTP_Y = (2.1, 2.5), (3.3, 3.7)
both(M1, -BUS - 1.5, q1["C"].bottom, -BUS + 1.5, r2[0].top)
rect(M2, -BUS - 1.0, OUTN_Y[0], RIGHT, OUTN_Y[1])
rect(M2, -BUS - 1.0, OUTP_Y[0], RIGHT, OUTP_Y[1])
via(-BUS - 1.0, OUTN_Y[0], -BUS + 1.0, OUTN_Y[1], M1, M2)
via(BUS - 1.0, OUTP_Y[0], BUS + 1.0, OUTP_Y[1], M1, M2)
rect(M1, q6["C"].left, q6["C"].bottom, q6["C"].right, OUTN_Y[1])
via(q6["C"].left, OUTN_Y[0], q6["C"].right, OUTN_Y[1], M1, M2)
rect(M1, q5["C"].left, q5["C"].bottom, q5["C"].right, OUTP_Y[1])
via(q5["C"].left, OUTP_Y[0], q5["C"].right, OUTP_Y[1], M1, M2)
label(M2, "OUTP", pya.DBox(RIGHT - 1.0, OUTP_Y[0], RIGHT, OUTP_Y[1]))
label(M2, "OUTN", pya.DBox(RIGHT - 1.0, OUTN_Y[0], RIGHT, OUTN_Y[1]))

# Inputs and cascode bases
INP_Y, INN_Y, VLFE_Y = (-2.0, -1.6), (-2.8, -2.4), (-4.6, -4.2)
rect(M2, LEFT, INP_Y[0], BUS + 1.0, INP_Y[1])
rect(M2, LEFT, INN_Y[0], BUS + 1.0, INN_Y[1])
rect(M2, LEFT, VLFE_Y[0], CASCODE + 1.0, VLFE_Y[1])
rect(M1, -BUS - 0.9, INP_Y[0], -BUS + 0.9, q1["B"].top)
via(-BUS - 0.9, INP_Y[0], -BUS + 0.9, INP_Y[1], M1, M2)
rect(M1, BUS - 0.9, INN_Y[0], BUS + 0.9, q2["B"].top)
via(BUS - 0.9, INN_Y[0], BUS + 0.9, INN_Y[1], M1, M2)
both(M1, -CASCODE - 0.9, VLFE_Y[0], -CASCODE + 0.9, q6["B"].top)
both_via(-CASCODE - 0.9, VLFE_Y[0], -CASCODE + 0.9, VLFE_Y[1], M1, M2)
label(M2, "INP", pya.DBox(LEFT, INP_Y[0], LEFT + 1.0, INP_Y[1]))
label(M2, "INN", pya.DBox(LEFT, INN_Y[0], LEFT + 1.0, INN_Y[1]))
label(M2, "VLFE", pya.DBox(LEFT, VLFE_Y[0], LEFT + 1.0, VLFE_Y[1]))

# Emitters onto the EP and EN buses
for emitter in (q1["E"], q2["E"]):
    via(emitter.left, emitter.bottom, emitter.right, emitter.top, M2, M3)

# Cascode emitters: BUSN and BUSP turn outwards under the input tracks and run
# down outside the emitter buses to the FTRIM array
CASCODE_BUS = BUS + 5.0
CASCODE_TURN = (-4.6, -4.1)
for emitter in (q6["E"], q5["E"]):
    via(emitter.left, emitter.bottom, emitter.right, emitter.top, M2, M3)
both(M3, -CASCODE - 0.3, CASCODE_TURN[0], -CASCODE + 0.3, q6["E"].bottom)
both_via(-CASCODE - 0.3, CASCODE_TURN[0], -CASCODE + 0.3, CASCODE_TURN[1], M3, M4)
both(M4, -CASCODE_BUS - 0.3, CASCODE_TURN[0], -CASCODE + 0.3, CASCODE_TURN[1])
both_via(-CASCODE_BUS - 0.3, CASCODE_TURN[0], -CASCODE_BUS + 0.3, CASCODE_TURN[1], M3, M4)


# Degeneration legs
# Each leg is one row: the EP-side rppd and MIM side by side at the left, the
# switch on the axis and the EN-side pair mirrored at the right. The schematic
# puts the MIM top plates on EP and LB and the bottom plates on LA and EN.
ROW_GAP = 1.4


def bus_jog(end, level_to, x_bus):
    """A Metal1 resistor end up to level_to and across to a bus or spine at x_bus."""
    via(end.left, end.bottom, end.right, end.top, M1, level_to)
    rect(level_to, min(x_bus, end.left), end.bottom, max(x_bus, end.right), end.top)


def gate_out(gate_bar, y_top, name):
    """Gate bar up into the gap above the row, then out to the left edge on Metal4."""
    riser = (gate_bar.left, min(gate_bar.right, gate_bar.left + 1.0))
    rect(M1, riser[0], gate_bar.bottom, riser[1], y_top + 0.85)
    via(riser[0], y_top + 0.45, riser[1], y_top + 0.85, M1, M4)
    rect(M4, LEFT, y_top + 0.45, riser[1], y_top + 0.85)
    label(M4, name, pya.DBox(LEFT, y_top + 0.45, LEFT + 1.0, y_top + 0.85))


def base_leg(y_top, cap):
    plate = cap + 1.2
    centre = y_top - plate / 2
    cmim(cap, 0.0, centre)
    rect(TM1, -BUS - 0.9, centre - 0.82, 0.0, centre + 0.82)
    via(-BUS - 0.45, centre - 0.45, -BUS + 0.45, centre + 0.45, M3, TM1)
    rect(M5, 0.0, centre - 0.5, BUS + 0.45, centre + 0.5)
    via(BUS - 0.45, centre - 0.45, BUS + 0.45, centre + 0.45, M3, M5)

    # R5 and R6 with MID0 between them
    row = y_top - plate - 0.4 - 1.2
    r5 = rppd(2, 1.09, -BUS + 2.5, row, 90)
    r6 = rppd(2, 1.09, BUS - 2.5, row, 90)
    bus_jog(r5[0], M3, -BUS - 0.3)
    bus_jog(r6[1], M3, BUS + 0.3)
    via(r5[1].left, r5[1].bottom, r5[1].right, r5[1].top, M1, M2)
    via(r6[0].left, r6[0].bottom, r6[0].right, r6[0].top, M1, M2)
    rect(M2, r5[1].left, row - 0.2, r6[0].right, row + 0.2)
    return row - 1.2


def leg(y_top, cap, r_width, r_length, width, fingers, gate):
    plate = cap + 1.2
    finger = width / fingers
    device = switch(width, fingers, 0.0, y_top - finger - 0.9, "top")
    spine = device["box"].right + 1.0
    column = BUS - 1.5 - plate / 2
    centre = y_top - plate / 2
    cap_a = cmim(cap, -column, centre)
    cap_b = cmim(cap, column, centre)
    row = y_top - plate - 0.4 - (r_width + 0.4) / 2
    res_a = rppd(r_width, r_length, -column, row, 90)
    res_b = rppd(r_width, r_length, column, row, 90)

    # EP side: top plate to the bus, bottom plate and rppd to LA
    rect(TM1, -BUS - 0.9, centre - 0.82, -column, centre + 0.82)
    via(-BUS - 0.45, centre - 0.45, -BUS + 0.45, centre + 0.45, M3, TM1)
    rect(M5, cap_a["bottom"].right, y_top - 1.5, -spine + 0.5, y_top - 0.5)
    via(-spine - 0.5, y_top - 1.5, -spine + 0.5, y_top - 0.5, M2, M5)
    rect(M2, -spine - 0.3, row - 0.2, -spine + 0.3, y_top - 0.5)
    rect(M2, -spine, device["A"].bottom, device["A"].left, device["A"].top)
    bus_jog(res_a[0], M3, -BUS - 0.3)
    bus_jog(res_a[1], M2, -spine + 0.3)

    # EN side: bottom plate to the bus, top plate and rppd to LB
    rect(M5, cap_b["bottom"].right, centre - 0.5, BUS + 0.45, centre + 0.5)
    via(BUS - 0.45, centre - 0.45, BUS + 0.45, centre + 0.45, M3, M5)
    rect(TM1, spine - 0.9, centre - 0.82, column, centre + 0.82)
    via(spine - 0.45, centre - 0.45, spine + 0.45, centre + 0.45, M2, TM1)
    rect(M2, spine - 0.3, row - 0.2, spine + 0.3, centre + 0.82)
    rect(M2, device["B"].right, device["B"].bottom, spine, device["B"].top)
    bus_jog(res_b[1], M3, BUS + 0.3)
    bus_jog(res_b[0], M2, spine - 0.3)

    gate_out(device["G"], y_top, gate)

    # Substrate ties in the gap above, for the switch's latch-up distance
    both_ptap(spine + 2.0, y_top + 0.35, spine + 4.0, y_top + 1.05)
    return min(row - (r_width + 0.4) / 2, device["box"].bottom)


NETWORK_TOP = -5.4
y = base_leg(NETWORK_TOP, 7.81)
y = leg(y - ROW_GAP, 6.01, 1, 5.95, 16, 2, "K0B")
y = leg(y - ROW_GAP, 8.23, 1, 2.84, 32, 4, "K1B")
y = leg(y - ROW_GAP, 11.43, 1, 1.29, 64, 8, "K2B")
NETWORK_BOTTOM = y

# R13 and R14 under the legs; the buses carry the pair's current down to them
r13 = rppd(8, 2.86, -BUS, NETWORK_BOTTOM - 0.6 - 0.61 - 1.43)
r14 = rppd(8, 2.86, BUS, NETWORK_BOTTOM - 0.6 - 0.61 - 1.43)
both(M3, -BUS - 0.8, r13[1].bottom, -BUS + 0.8, q1["E"].top)
both_via(-BUS - 2.0, r13[1].bottom, -BUS + 2.0, r13[1].top, M1, M3)
both_via(-BUS - 3.9, r13[0].bottom, -BUS + 3.9, r13[0].top, M1, M2)

# Code bits that this stage does not use
for index, name in enumerate(("K0", "K1", "K2")):
    pad = pya.DBox(LEFT, -6.0 - index * 1.0, LEFT + 1.0, -5.6 - index * 1.0)
    rect(M2, pad.left, pad.bottom, pad.right, pad.top)
    label(M2, name, pad)


# Tail row, common centroid: Q3[1] Q4[1] | Q4[0] Q3[0]
# TP runs above VBFE and TN below it, so the two never run side by side.
TAIL_X = (11.4, 3.8)
TP_Y = (r13[0].bottom - 1.2, r13[0].bottom - 0.4)
VBFE_Y = (TP_Y[0] - 1.6, TP_Y[0] - 1.2)
TN_Y = (VBFE_Y[0] - 1.4, VBFE_Y[0] - 0.6)
tail_origin = TN_Y[0] - 1.4 - 12.6
tails = {
    "Q3[1]": npn(6, -TAIL_X[0], tail_origin, R90),
    "Q4[1]": npn(6, -TAIL_X[1], tail_origin, R90),
    "Q4[0]": npn(6, TAIL_X[1], tail_origin, R90MX),
    "Q3[0]": npn(6, TAIL_X[0], tail_origin, R90MX),
}
tail_x = {"Q3[1]": -TAIL_X[0], "Q4[1]": -TAIL_X[1], "Q4[0]": TAIL_X[1], "Q3[0]": TAIL_X[0]}

# R13 and R14 to the tail collectors
rect(M2, -BUS - 0.8, TP_Y[0] - 0.8, -BUS + 0.8, r13[0].top)
rect(M2, -BUS - 0.8, TP_Y[0], TAIL_X[0] + 2.2, TP_Y[1])
rect(M2, -BUS - 0.8, TP_Y[0] - 0.8, -TAIL_X[0] + 0.6, TP_Y[1])
rect(M2, BUS - 0.8, TN_Y[0] - 0.8, BUS + 0.8, r14[0].top)
rect(M2, -TAIL_X[0] - 2.2, TN_Y[0], BUS + 0.8, TN_Y[1])
rect(M2, TAIL_X[1] - 0.6, TN_Y[0] - 0.8, BUS + 0.8, TN_Y[1])
for name, unit in tails.items():
    track = TP_Y if name.startswith("Q3") else TN_Y
    collector = unit["C"]
    riser = (collector.left - 0.6, collector.right) if collector.center().x < 0 else (collector.left, collector.right + 0.6)
    rect(M1, riser[0], collector.top - 0.5, riser[1], track[1])
    via(riser[0], track[0], riser[1], track[1], M1, M2)

    # Bases to VBFE
    base = unit["B"]
    rect(M1, base.left, base.top - 0.5, base.right, VBFE_Y[1])
    via(base.left, VBFE_Y[0], base.right, VBFE_Y[1], M1, M2)
rect(M2, -TAIL_X[0] - 1.5, VBFE_Y[0], TAIL_X[0] + 1.5, VBFE_Y[1])

# Tail emitter resistors below the row: R3 outside, R4 inside
RESISTOR_X = {"Q3[1]": -19.5, "Q4[1]": -6.5, "Q4[0]": 6.5, "Q3[0]": 19.5}
resistor_top = tail_origin - 3.35 - 2.4
resistor_centre = resistor_top - 0.61 - 11.66 / 2
tail_resistors = {name: rppd(12, 11.66, RESISTOR_X[name], resistor_centre) for name in tails}
for index, (name, unit) in enumerate(tails.items()):
    emitter = unit["E"]
    x = tail_x[name]
    high = tail_resistors[name][1]
    turn = tail_origin - 3.35 - (1.1 if name.startswith("Q3") else 2.3)
    via(emitter.left, emitter.bottom, emitter.right, emitter.top, M2, M3)
    rect(M3, x - 0.75, turn - 0.4, x + 0.75, emitter.bottom + 0.5)
    rect(M3, min(x, RESISTOR_X[name]) - 0.75, turn - 0.4, max(x, RESISTOR_X[name]) + 0.75, turn + 0.4)
    rect(M3, RESISTOR_X[name] - 0.75, high.bottom, RESISTOR_X[name] + 0.75, turn + 0.4)
    via(RESISTOR_X[name] - 3.0, high.bottom, RESISTOR_X[name] + 3.0, high.top, M1, M3)

# SP and SN ties under the tails, clear of the TP and TN collectors
for name, resistor_x in (("Q3[0]", 19.5), ("Q4[0]", 6.5)):
    turn = tail_origin - 3.35 - (1.1 if name.startswith("Q3") else 2.3)
    rect(M4, -resistor_x - 0.75, turn - 0.4, resistor_x + 0.75, turn + 0.4)
    middle = (resistor_x + tail_x[name]) / 2
    both_via(middle - 0.5, turn - 0.4, middle + 0.5, turn + 0.4, M3, M4)

# Core VSS rail with its substrate tie
low = tail_resistors["Q3[1]"][0]
core_vss = rect(M1, LEFT, low.bottom - 2.6, RIGHT, low.top)
ptap(LEFT + 0.5, core_vss.bottom + 0.3, RIGHT - 0.5, core_vss.bottom + 1.3)
label(M1, "VSS", pya.DBox(-2, core_vss.bottom, 2, core_vss.top))


# FTRIM array: BUSN half (Q11..Q14, R19..R22, M8..M11, M13) at the left and
# the BUSP half (Q7..Q10, R15..R18, M4..M7, M12) mirrored at the right
TRIM = [  # column, Nx, rppd width, switch width and fingers, gate
    (4.95, 8, 8, 32, 4, "FT3"),
    (12.45, 4, 4, 16, 2, "FT2"),
    (19.95, 2, 2, 8, 1, "FT1"),
    (27.45, 1, 1, 4, 1, "FT0"),
]
top_of_trim = core_vss.bottom
VBFE_TRIM_Y = (top_of_trim - 1.0, top_of_trim - 0.6)
BUS_TRIM_Y = (top_of_trim - 1.8, top_of_trim - 1.4)
rect(M2, LEFT, VBFE_TRIM_Y[0], RIGHT - 1.0, VBFE_TRIM_Y[1])
rect(M2, LEFT + 1.5, BUS_TRIM_Y[0], -0.6, BUS_TRIM_Y[1])
rect(M2, 0.6, BUS_TRIM_Y[0], RIGHT - 1.5, BUS_TRIM_Y[1])
both(M3, -CASCODE_BUS - 0.3, BUS_TRIM_Y[0], -CASCODE_BUS + 0.3, CASCODE_TURN[1])
both_via(-CASCODE_BUS - 0.3, BUS_TRIM_Y[0], -CASCODE_BUS + 0.3, BUS_TRIM_Y[1], M2, M3)

label(M2, "VBFE", pya.DBox(LEFT, VBFE_TRIM_Y[0], LEFT + 1.0, VBFE_TRIM_Y[1]))

# VBFE up the axis to the tail row
rect(M3, -0.3, VBFE_TRIM_Y[0], 0.3, VBFE_Y[1])
via(-0.3, VBFE_Y[0], 0.3, VBFE_Y[1], M2, M3)
via(-0.3, VBFE_TRIM_Y[0], 0.3, VBFE_TRIM_Y[1], M2, M3)

hbt_top = top_of_trim - 2.4
resistor_top = hbt_top - 19.65 - 0.6
resistor_centre = resistor_top - 0.61 - 20.0
switch_y = resistor_top - 40.0 - 1.22 - 1.0 - 8.0
FT_Y = {"FT3": (switch_y - 1.6, switch_y - 1.2), "FT2": (switch_y - 2.4, switch_y - 2.0),
        "FT1": (switch_y - 3.2, switch_y - 2.8), "FT0": (switch_y - 4.0, switch_y - 3.6),
        "FTSB": (switch_y - 4.8, switch_y - 4.4), "FTS": (switch_y - 5.6, switch_y - 5.2)}
for name, track in FT_Y.items():
    rect(M4, LEFT, track[0], RIGHT - 1.0, track[1])
    label(M4, name, pya.DBox(LEFT, track[0], LEFT + 1.0, track[1]))

for column, nx, resistor_width, width, fingers, gate in TRIM:
    for side, orientation in ((-1, R90), (1, R90MX)):
        x = side * column
        unit = npn(nx, x, hbt_top - 3.35 - 1.85 * (nx - 1), orientation)

        # Collector to the bus, base to VBFE
        collector, base = unit["C"], unit["B"]
        rect(M1, collector.left, collector.top - 0.5, collector.right, BUS_TRIM_Y[1])
        via(collector.left, BUS_TRIM_Y[0], collector.right, BUS_TRIM_Y[1], M1, M2)
        rect(M1, base.left, base.top - 0.5, base.right, VBFE_TRIM_Y[1])
        via(base.left, VBFE_TRIM_Y[0], base.right, VBFE_TRIM_Y[1], M1, M2)

        # Emitter to its 40 um rppd
        ends = rppd(resistor_width, 40.0, x, resistor_centre)
        emitter = unit["E"]
        via(emitter.left, emitter.bottom, emitter.right, emitter.top, M2, M3)
        rect(M3, x - 0.45, ends[1].bottom, x + 0.45, emitter.bottom + 0.5)
        via(x - 0.45, ends[1].bottom, x + 0.45, ends[1].top, M1, M3)

        # Bit switch: side A to the rppd, side B to YN or YP, gate to its track
        device = switch(width, fingers, x, switch_y, "bottom")
        via(x - 0.45, ends[0].bottom, x + 0.45, ends[0].top, M1, M2)
        rect(M2, x - 0.3, device["A"].bottom, x + 0.3, ends[0].top)
        gate_bar = device["G"]
        rect(M1, gate_bar.left, FT_Y[gate][0], gate_bar.right, gate_bar.top)
        via(gate_bar.left, FT_Y[gate][0], gate_bar.right, FT_Y[gate][1], M1, M4)

        # Substrate tie between the switch columns
        ptap(x - side * 3.95 - 0.3, switch_y, x - side * 3.95 + 0.3, switch_y + 8.0)

# YN and YP
Y_TRACK = (switch_y + 0.5, switch_y + 0.9)
rect(M2, LEFT + 1.5, Y_TRACK[0], -0.6, Y_TRACK[1])
rect(M2, 0.6, Y_TRACK[0], RIGHT - 1.5, Y_TRACK[1])

# Sign switches M13 (YN, FTSB) and M12 (YP, FTS) above the bottom VSS rail
SIGN_X = 16.0
sign_y = FT_Y["FTS"][0] - 0.6 - 10.9
for side, gate in ((-1, "FTSB"), (1, "FTS")):
    device = switch(80, 8, side * SIGN_X, sign_y, "top")
    rect(M2, side * SIGN_X - 0.3, device["A"].bottom, side * SIGN_X + 0.3, Y_TRACK[1])
    # Gate riser at the outer end, clear of the YN or YP riser on the axis of the device
    gate_bar = device["G"]
    riser = (gate_bar.left, gate_bar.left + 1.2) if side < 0 else (gate_bar.right - 1.2, gate_bar.right)
    rect(M1, riser[0], gate_bar.bottom, riser[1], FT_Y[gate][1])
    via(riser[0], FT_Y[gate][0], riser[1], FT_Y[gate][1], M1, M4)
    source = device["B"]
    rect(M2, source.left, sign_y - 2.8, source.right, source.top)
    via(source.left, sign_y - 2.8, source.right, sign_y - 1.0, M1, M2)

bottom_vss = rect(M1, LEFT, sign_y - 3.0, RIGHT, sign_y - 0.8)
ptap(LEFT + 0.5, bottom_vss.bottom + 0.3, RIGHT - 0.5, bottom_vss.bottom + 1.3)
label(M1, "VSS", pya.DBox(-2, bottom_vss.bottom, 2, bottom_vss.top))

# Core VSS to the bottom rail along both edges
both(M3, LEFT + 1.2, bottom_vss.bottom, LEFT + 2.2, core_vss.top)
both_via(LEFT + 1.2, core_vss.bottom, LEFT + 2.2, core_vss.top, M1, M3)
both_via(LEFT + 1.2, bottom_vss.bottom, LEFT + 2.2, bottom_vss.top, M1, M3)

layout.write(output)
