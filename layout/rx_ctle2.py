import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("rx_ctle2")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "TGO": (44, 0),
    "M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0), "TM1": (126, 0),
    "Via1": (19, 0), "Via2": (29, 0), "Via3": (49, 0), "Via4": (66, 0), "TV1": (125, 0),
}
PIN = {"M1": (8, 2), "M2": (10, 2), "M3": (30, 2), "M4": (50, 2)}
TEXT = {"M1": (8, 25), "M2": (10, 25), "M3": (30, 25), "M4": (50, 25)}
METALS = ["M1", "M2", "M3", "M4", "M5"]
CUTS = ["Via1", "Via2", "Via3", "Via4"]


def layer(name):
    return layout.layer(*LAYERS[name])


def grid(value):
    return int(round(value / 0.005)) * 5


def rect(name, x1, y1, x2, y2):
    box = pya.Box(grid(min(x1, x2)), grid(min(y1, y2)), grid(max(x1, x2)), grid(max(y1, y2)))
    top.shapes(layer(name)).insert(box)


def hwire(name, x1, x2, y, width):
    rect(name, x1, y - width / 2, x2, y + width / 2)


def vwire(name, x, y1, y2, width):
    rect(name, x - width / 2, y1, x + width / 2, y2)


# Via stack with its pads, centred on (x, y)
def vias(x, y, low, high, nx=1, ny=1):
    pitch = 0.41
    pad_x = (nx - 1) * pitch + 0.19 + 2 * 0.08
    pad_y = (ny - 1) * pitch + 0.19 + 2 * 0.08
    pad_x, pad_y = max(pad_x, 0.42), max(pad_y, 0.42)
    low_index, high_index = METALS.index(low), METALS.index(high)
    for metal in METALS[low_index:high_index + 1]:
        rect(metal, x - pad_x / 2, y - pad_y / 2, x + pad_x / 2, y + pad_y / 2)
    for cut in CUTS[low_index:high_index]:
        for i in range(nx):
            for j in range(ny):
                cx = x + (i - (nx - 1) / 2) * pitch
                cy = y + (j - (ny - 1) / 2) * pitch
                rect(cut, cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)


def label(metal, net, x, y, size=0.4):
    top.shapes(layout.layer(*PIN[metal])).insert(
        pya.Box(grid(x - size / 2), grid(y - size / 2), grid(x + size / 2), grid(y + size / 2)))
    top.shapes(layout.layer(*TEXT[metal])).insert(pya.Text(net, grid(x), grid(y)))


def place(name, params, x, y, rotation=0):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DCplxTrans(1, rotation, False, x, y)))
    return cell


def npn(x, y, nx=1):
    return place("npn13G2", {"Nx": nx}, x, y)


def rppd(x, y, w, l, rotation=0):
    return place("rppd", {"w": "%gu" % w, "l": "%gu" % l, "b": 0}, x, y, rotation)


# Resistor along x, centred on the axis; returns its ends' x
def rppd_across(y, w, l):
    rppd(l / 2, y - w / 2, w, l, rotation=90)
    return l / 2 + 0.28


def cmim(x, y, side):
    return place("cmim", {"w": "%gu" % side, "l": "%gu" % side}, x, y)


def ptap(x, y):
    place("ptap1", {"w": "1u", "l": "1u"}, x - 0.5, y - 0.5)


# Sizes from the kit's PCells
NPN_PITCH = 5.8          # rings shared between neighbours
NX4_SPAN = 5.55          # first to last emitter of an Nx = 4 device
LEFT_EDGE = -33.5
RIGHT_EDGE = 34.0


# Pair row
Y_PAIR = 0.0
Q1_X = -8.45                       # first emitter of Q1
Q2_X = 2.9
FLAT_X = [14.25, 20.05, 25.85]     # Q3/Q4, Q5/Q6, Q7/Q8
npn(Q1_X, Y_PAIR, 4)
npn(Q2_X, Y_PAIR, 4)
for x in FLAT_X:
    npn(-x, Y_PAIR)
    npn(x, Y_PAIR)

# Collector and base bars
BAR_OUTER = FLAT_X[-1] + 0.925
BAR_INNER = 1.975
for side in (-1, 1):
    rect("M1", side * BAR_INNER, Y_PAIR + 1.01, side * BAR_OUTER, Y_PAIR + 2.4)
    rect("M1", side * BAR_INNER, Y_PAIR - 1.5, side * BAR_OUTER, Y_PAIR - 1.02)
    # the flat pairs' collector current, up to 1.75 mA, also on Metal2
    rect("M2", side * (Q2_X + NX4_SPAN / 2), Y_PAIR + 1.05, side * BAR_OUTER, Y_PAIR + 2.35)
    x = Q2_X + NX4_SPAN / 2
    while x < BAR_OUTER - 0.3:
        vias(side * x, Y_PAIR + 1.7, "M1", "M2", 1, 2)
        x += 1.0


# Loads over Q1 and Q2
LOAD_W, LOAD_L = 6.0, 1.86
Y_LOAD = 4.8
LOAD_X = Q2_X + NX4_SPAN / 2 - LOAD_W / 2      # 2.675
for side in (-1, 1):
    x0 = side * LOAD_X if side > 0 else -LOAD_X - LOAD_W
    rppd(x0, Y_LOAD, LOAD_W, LOAD_L)
    rect("M1", x0 + 0.02, Y_PAIR + 2.4, x0 + LOAD_W - 0.02, Y_LOAD - 0.13)
    rect("M1", x0 + 0.02, Y_LOAD + LOAD_L + 0.13, x0 + LOAD_W - 0.02, 7.6)

# VCC rail
Y_VCC = 8.7
for metal in ("M1", "M2"):
    hwire(metal, LEFT_EDGE, RIGHT_EDGE, Y_VCC, 2.6)
for x in range(-32, 33, 2):
    vias(x, Y_VCC, "M1", "M2", 2, 4)
label("M2", "VCC", 0, Y_VCC)


# Outputs
# Both leave from the inner end of their half. OUTP climbs over C2 first, so
# the two lines run 2.2 um apart.
Y_OUTN, Y_OUTP = 3.2, 5.9
Y_OUTP_TAP = 4.3
vias(-3.1, Y_OUTN, "M1", "M4")
hwire("M4", -3.1, RIGHT_EDGE, Y_OUTN, 0.5)
vias(3.1, Y_OUTP_TAP, "M1", "M4")
vwire("M4", 3.1, Y_OUTP_TAP, Y_OUTP, 0.5)
hwire("M4", 2.85, RIGHT_EDGE, Y_OUTP, 0.5)
label("M4", "OUTN", RIGHT_EDGE - 0.3, Y_OUTN)
label("M4", "OUTP", RIGHT_EDGE - 0.3, Y_OUTP)


# Inputs
# Both run to x = +11.3, so they have the same length.
Y_INP, Y_INN = -1.9, -3.6
TAP_X = 11.3
for y in (Y_INP, Y_INN):
    hwire("M3", LEFT_EDGE, TAP_X + 0.25, y, 0.4)
vwire("M1", -TAP_X, Y_PAIR - 1.5, Y_INP, 0.3)
vias(-TAP_X, Y_INP, "M1", "M3")
vwire("M1", TAP_X, Y_PAIR - 1.5, Y_INN, 0.3)
vias(TAP_X, Y_INN, "M1", "M3")
label("M3", "INP", LEFT_EDGE + 0.3, Y_INP)
label("M3", "INN", LEFT_EDGE + 0.3, Y_INN)


# Cross-coupled MIMs over the loads
CROSS_SIDE = 3.2
CROSS_X = LOAD_X + LOAD_W / 2                   # centre over the load
CROSS_Y = 4.6
for side, y_input in ((-1, Y_INN), (1, Y_INP)):
    xc = side * CROSS_X
    cmim(xc - CROSS_SIDE / 2, CROSS_Y - CROSS_SIDE / 2, CROSS_SIDE)
    # bottom plate
    vias(xc + side * (CROSS_SIDE / 2 + 0.3), Y_OUTP_TAP, "M1", "M5")
    # top plate to the input line
    rect("TM1", xc, CROSS_Y - 0.83, side * (TAP_X + 0.9), CROSS_Y + 0.83)
    rect("TV1", side * TAP_X - 0.21, CROSS_Y - 0.21, side * TAP_X + 0.21, CROSS_Y + 0.21)
    rect("M5", side * TAP_X - 0.35, CROSS_Y - 0.35, side * TAP_X + 0.35, CROSS_Y + 0.35)
    vwire("M5", side * TAP_X, y_input - 0.25, CROSS_Y, 0.5)
    vias(side * TAP_X, y_input, "M3", "M5")


# Degeneration of the peaking pair
Y_EP = -4.6
EP_SPINE = 10.3
R3_END = rppd_across(-5.0, 2.0, 2.6)
for side in (-1, 1):
    # emitter drop, 2 mA
    x_in, x_out = side * 4.0, side * 8.5
    rect("M2", x_in, Y_PAIR - 0.785, x_out, Y_EP - 0.4)
    rect("M2", side * (R3_END - 0.15), Y_EP - 0.4, side * (EP_SPINE + 0.3), Y_EP + 0.4)
    vias(side * R3_END, Y_EP, "M1", "M2")
    vias(side * EP_SPINE, Y_EP, "M2", "M4", 2, 1)

C1_SIDE = 16.5
C1_TOP = -7.0
cmim(-C1_SIDE / 2, C1_TOP - C1_SIDE, C1_SIDE)
Y_C1_TAP = C1_TOP - 1.5
# top plate, EP1
rect("TM1", -C1_SIDE / 2 + 0.06, Y_C1_TAP - 0.83, -EP_SPINE - 0.9, Y_C1_TAP + 0.83)
rect("TV1", -EP_SPINE - 0.21, Y_C1_TAP - 0.21, -EP_SPINE + 0.21, Y_C1_TAP + 0.21)
rect("M5", -EP_SPINE - 0.35, Y_C1_TAP - 0.35, -EP_SPINE + 0.35, Y_C1_TAP + 0.35)
vias(-EP_SPINE, Y_C1_TAP, "M4", "M5")
# bottom plate, EP2
rect("M5", C1_SIDE / 2, Y_C1_TAP - 0.35, EP_SPINE + 0.35, Y_C1_TAP + 0.35)
vias(EP_SPINE, Y_C1_TAP, "M4", "M5")


# Degeneration of the flat pairs
FLAT_R = [(2.0, 8.0), (2.0, 3.5), (2.0, 1.2)]      # R4, R5, R6
Y_FLAT_R = [-33.0, -30.0, -27.0]
for x in FLAT_X:
    for side in (-1, 1):
        vias(side * x, Y_PAIR, "M2", "M4")
for (w, l), y, x in zip(FLAT_R, Y_FLAT_R, FLAT_X):
    end = rppd_across(y, w, l)
    for side in (-1, 1):
        vias(side * end, y, "M1", "M3")
        hwire("M3", side * end, side * x, y, 0.4)
        vias(side * x, y, "M3", "M4")


# Tail units
# The units of one group and side are in parallel at every node, and LVS
# needs every node joined, so they share a row. Each group fills mirrored
# slots, so both sides' centroids lie on the axis; the single units (A, B, E)
# take the slots next to it, A1 and B1 on opposite sides.
GROUPS = {
    # group: (gate, net of side 1, net of side 2)
    "A": ("VCC", "EP1", "EP2"), "B": ("K0", "EP1", "EP2"), "C": ("K1", "EP1", "EP2"),
    "D": ("K2", "EP1", "EP2"), "E": ("K0B", "EF01", "EF02"), "F": ("K1B", "EF11", "EF12"),
    "G": ("K2B", "EF21", "EF22"),
}
# slots 1..5 from the axis, as (left, right) = ((group, side), (group, side))
ROWS = [
    [(("A", 1), ("A", 2)), (("D", 1), ("D", 1)), (("D", 2), ("D", 2)), (("D", 2), ("D", 2)), (("D", 1), ("D", 1))],
    [(("B", 2), ("B", 1)), (("C", 1), ("C", 1)), (("C", 2), ("C", 2)), (("F", 1), ("F", 1)), (("F", 2), ("F", 2))],
    [(("E", 1), ("E", 2)), (("G", 1), ("G", 1)), (("G", 2), ("G", 2)), (("G", 2), ("G", 2)), (("G", 1), ("G", 1))],
]
TRUNK_X = {
    "EP1": -EP_SPINE, "EP2": EP_SPINE,
    "EF01": -FLAT_X[0], "EF02": FLAT_X[0], "EF11": -FLAT_X[1], "EF12": FLAT_X[1],
    "EF21": -FLAT_X[2], "EF22": FLAT_X[2],
    "VBT": 0.0, "K0": -3.5, "K0B": 3.5, "K1": -6.5, "K1B": 6.5, "K2": -17.2, "K2B": 17.2,
}
ARRAY_HALF = 5 * NPN_PITCH + 0.35
VSS_STRAP = 31.1
VCC_STRAP = 33.0

# Heights in a row, down from its top
BUS_PITCH = 0.9
ROW_RC = 5.6 + 0.4 + 4.84         # collector resistor, 1.1 kohm
ROW_Q = ROW_RC + 4.79              # tail npn
ROW_RE = ROW_Q + 7.16              # emitter resistor, 800 ohm
ROW_M = ROW_RE + 11.53 + 2.8       # switch, 40 um, under the drain buses
ROW_VSS = ROW_M + 4.3
ROW_PITCH = ROW_VSS + 1.0 + 0.4
Y_ROW1 = -36.0


def tail_row(y0, row):
    slots = []
    for k, (left, right) in enumerate(row):
        xc = (k + 0.5) * NPN_PITCH
        slots.append((-xc, left))
        slots.append((xc, right))
    units = {}
    for xc, key in slots:
        units.setdefault(key, []).append(xc)
    bus_nets = sorted({GROUPS[g][side] for g, side in units},
                      key=lambda n: (TRUNK_X[n] > 0, abs(TRUNK_X[n])))
    gate_nets = []
    for g, _ in units:
        if GROUPS[g][0] not in gate_nets:
            gate_nets.append(GROUPS[g][0])
    shared = [key for key, xs in units.items() if len(xs) > 1]

    y_rc, y_q, y_re, y_m = y0 - ROW_RC, y0 - ROW_Q, y0 - ROW_RE, y0 - ROW_M
    y_vss = y0 - ROW_VSS
    bus_y = {net: y0 - 0.45 - BUS_PITCH * i for i, net in enumerate(bus_nets)}
    gate_y = {net: y_m - 1.3 - 0.7 * i for i, net in enumerate(gate_nets)}
    collector_y = {key: y_q + 1.4 + 0.75 * i for i, key in enumerate(shared)}
    emitter_y = {key: y_q - 2.0 - 0.7 * i for i, key in enumerate(shared)}
    drain_y = {key: y_m + 10.9 + 0.7 * i for i, key in enumerate(shared)}

    # collector nets
    for net, y in bus_y.items():
        xs = [xc for key, x_list in units.items() if GROUPS[key[0]][key[1]] == net for xc in x_list]
        xs.append(TRUNK_X[net])
        hwire("M2", min(xs) - 0.4, max(xs) + 0.4, y, 0.6)
        vias(TRUNK_X[net], y, "M2", "M4", 2, 1)

    # shared inner nodes
    for key in shared:
        x1, x2 = min(units[key]), max(units[key])
        hwire("M2", x1 - 0.3, x2 + 0.3, collector_y[key], 0.4)
        hwire("M3", x1 - 0.3, x2 + 0.3, emitter_y[key], 0.4)
        hwire("M2", x1 - 0.3, x2 + 0.3, drain_y[key], 0.4)
        for xc in units[key]:
            vias(xc, collector_y[key], "M1", "M2")
            vias(xc, emitter_y[key], "M2", "M3")
            vias(xc, drain_y[key], "M1", "M2")

    # base bar (VBT)
    rect("M1", -ARRAY_HALF, y_q - 1.5, ARRAY_HALF, y_q - 1.02)
    vias(TRUNK_X["VBT"], y_q - 1.26, "M1", "M4")

    for xc, (group, side) in slots:
        gate, net = GROUPS[group][0], GROUPS[group][side]
        rppd(xc - 0.5, y_rc, 1.0, 4.23)
        vwire("M1", xc, y_rc + 4.36, bus_y[net], 0.5)
        vias(xc, bus_y[net], "M1", "M2")
        npn(xc, y_q)
        vwire("M1", xc, y_q + 1.01, y_rc - 0.13, 0.7)
        rppd(xc - 0.5, y_re, 1.0, 2.82)
        vwire("M2", xc, y_re + 2.9, y_q - 0.785, 0.6)
        vias(xc, y_re + 3.1, "M1", "M2")
        # switch
        # The PCell joins neither its gates nor its drains and sources.
        x_m = xc - 1.81
        place("nmosHV", {"w": "40u", "l": "0.45u", "ng": 4}, x_m, y_m)
        rect("M1", x_m + 0.9, y_m + 10.2, x_m + 2.72, y_m + 10.5)
        for d in (0.9, 2.56):
            rect("M1", x_m + d, y_m + 10.0, x_m + d + 0.16, y_m + 10.2)
        vwire("M1", xc, y_m + 10.2, y_re - 0.13, 0.6)
        for s in (0.07, 1.73, 3.39):
            rect("M1", x_m + s, y_m, x_m + s + 0.16, y_vss)
        rect("GatPoly", x_m + 0.34, y_m - 0.62, x_m + 3.28, y_m - 0.18)
        rect("TGO", x_m - 0.27, y_m - 0.9, x_m + 3.89, y_m + 10.52)
        rect("Cont", x_m + 0.9, y_m - 0.48, x_m + 1.06, y_m - 0.32)
        rect("M1", x_m + 0.83, y_m - 0.6, x_m + 1.13, y_m - 0.2)
        rect("Via1", x_m + 0.885, y_m - 0.495, x_m + 1.075, y_m - 0.305)
        rect("M2", x_m + 0.83, y_m - 0.2, x_m + 1.13, gate_y[gate])
        vias(x_m + 0.98, gate_y[gate], "M2", "M3")
        ptap(xc, y_vss)

    # gate buses
    for gate, y in gate_y.items():
        right = VCC_STRAP + 0.4 if gate == "VCC" else ARRAY_HALF
        hwire("M3", -ARRAY_HALF, right, y, 0.4)
        if gate != "VCC":
            vias(TRUNK_X[gate], y, "M3", "M4")

    # VSS bar
    hwire("M1", -VSS_STRAP - 0.9, VSS_STRAP + 0.9, y_vss, 2.0)
    hwire("M2", -VSS_STRAP - 0.9, VSS_STRAP + 0.7, y_vss, 2.0)
    for x in range(-29, 30, 2):
        vias(x + 0.5, y_vss, "M1", "M2", 2, 3)
    return y_vss, gate_y


row_vss = []
for r, row in enumerate(ROWS):
    y_vss, gate_y = tail_row(Y_ROW1 - r * ROW_PITCH, row)
    row_vss.append(y_vss)
    if r == 0:
        y_vcc_gate = gate_y["VCC"]

# Trunks
Y_VSS = row_vss[-1]
Y_BOTTOM_EDGE = Y_VSS - 3.0
TRUNK_ROWS = {"EP1": 1, "EP2": 1, "EF11": 1, "EF12": 1, "EF01": 2, "EF02": 2, "EF21": 2, "EF22": 2}
for net, last in TRUNK_ROWS.items():
    y_from = Y_EP if net.startswith("EP") else Y_PAIR
    width = 1.5 if net.startswith("EP") else 1.0
    vwire("M4", TRUNK_X[net], Y_ROW1 - last * ROW_PITCH - 3.5, y_from, width)
for net in ("VBT", "K0", "K0B", "K1", "K1B", "K2", "K2B"):
    vwire("M4", TRUNK_X[net], Y_BOTTOM_EDGE, Y_ROW1 - 12.0, 0.5)
    label("M4", net, TRUNK_X[net], Y_BOTTOM_EDGE + 0.3)

# VSS straps and substrate ties
for side in (-1, 1):
    for metal in ("M1", "M2"):
        vwire(metal, side * VSS_STRAP, Y_VSS - 1.0, -5.0, 1.8)
    for y in range(-6, int(Y_VSS), -3):
        vias(side * VSS_STRAP, y, "M1", "M2", 3, 2)
    for y in range(-8, int(Y_VSS), -6):
        ptap(side * VSS_STRAP, y)
label("M2", "VSS", 0, Y_VSS)

# VCC to the fixed units' gates
vwire("M2", VCC_STRAP, y_vcc_gate, Y_VCC, 0.8)
vias(VCC_STRAP, y_vcc_gate, "M2", "M3")

layout.write(output)
