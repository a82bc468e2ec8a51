"""Layout of autora_tia: the two-stage Miller op-amp, its feedback Rf and Cf and the input capacitor C_IF.

python3 layout/autora_tia.py writes build/gds/autora_tia.gds.
"""

from kit import Drawing

OUT = "build/gds/autora_tia.gds"

RF_W, RF_L = 2.0, 6.7                 # feedback resistor
RZ_W, RZ_L = 4.0, 6.3                 # miller nulling resistor
RB_W, RB_L = 1.0, 28.0                # cascode bias resistor

# kit cells, drawn once each by the kit's own pcells
VARIANTS = {
    "pair": ("pmos", {"w": "600u", "l": "0.5u", "ng": "30"}),
    "pair_dummy": ("pmos", {"w": "40u", "l": "0.5u", "ng": "2"}),
    "mirror": ("nmos", {"w": "50u", "l": "1u", "ng": "5"}),
    "mirror_dummy": ("nmos", {"w": "10u", "l": "1u", "ng": "1"}),
    "tail": ("pmos", {"w": "700u", "l": "0.5u", "ng": "50"}),
    "diode": ("pmos", {"w": "28u", "l": "0.5u", "ng": "2"}),
    "source": ("pmos", {"w": "756u", "l": "0.5u", "ng": "54"}),
    "driver": ("nmos", {"w": "108u", "l": "0.5u", "ng": "9"}),
    "replica": ("nmos", {"w": "5.5u", "l": "1u", "ng": "1"}),
    "rf": ("rppd", {"w": f"{RF_W}u", "l": f"{RF_L}u", "b": "0"}),
    "rz": ("rppd", {"w": f"{RZ_W}u", "l": f"{RZ_L}u", "b": "0"}),
    "rb": ("rppd", {"w": f"{RB_W}u", "l": f"{RB_L}u", "b": "0"}),
    "cc": ("cmim", {"w": "66u", "l": "66u"}),
    "cf": ("cmim", {"w": "51.6u", "l": "51.6u"}),
    "ntap_pair": ("ntap1", {"w": "116.9u", "l": "1u"}),
    "ntap_out": ("ntap1", {"w": "96.3u", "l": "1u"}),
    "ptap_mirror": ("ptap1", {"w": "38.1u", "l": "1u"}),
    "ptap_driver": ("ptap1", {"w": "1u", "l": "12u"}),
    "ptap_replica": ("ptap1", {"w": "1u", "l": "5.5u"}),
}

# fingers, finger pitch, gate length and finger width of each transistor cell
GEOMETRY = {"pair": (30, 0.88, 0.5, 20.0), "pair_dummy": (2, 0.88, 0.5, 20.0),
            "mirror": (5, 1.38, 1.0, 10.0), "mirror_dummy": (1, 1.38, 1.0, 10.0),
            "tail": (50, 0.88, 0.5, 14.0), "diode": (2, 0.88, 0.5, 14.0), "source": (54, 0.88, 0.5, 14.0),
            "driver": (9, 0.88, 0.5, 12.0), "replica": (1, 1.38, 1.0, 5.5)}

drawing = Drawing("autora_tia", VARIANTS)
box, place, label, via, stack = drawing.box, drawing.place, drawing.label, drawing.via, drawing.stack


def width(cell):
    fingers, pitch, _, _ = GEOMETRY[cell]
    return 0.3 + fingers * pitch


def gate_bar(cell, x, y, up):
    """Poly bar across the gate ends with a contact on each finger and its Metal1; the y of a via pad on it."""
    fingers, pitch, length, finger = GEOMETRY[cell]
    edge, sign = (y + finger, 1) if up else (y, -1)
    first, last = x + 0.34, x + 0.34 + length + pitch * (fingers - 1)
    box("GatPoly", first - 0.09, edge + sign * 0.1, last + 0.09, edge + sign * 0.55)
    for k in range(fingers):
        middle = first + length / 2 + pitch * k
        box("Cont", middle - 0.08, edge + sign * 0.24, middle + 0.08, edge + sign * 0.40)
    box("M1", first + length / 2 - 0.13, edge + sign * 0.18, last - length / 2 + 0.13, edge + sign * 0.45)
    return edge + sign * 0.48


def stripes(cell, x, y, height, parity):
    """Via1 on every other source/drain stripe at one height (parity 0: the outer stripe first)."""
    fingers, pitch, _, _ = GEOMETRY[cell]
    for k in range(parity, fingers + 1, 2):
        middle = x + 0.15 + pitch * k
        box("M1", middle - 0.145, y + height - 0.15, middle + 0.145, y + height + 0.15)
        box("V1", middle - 0.095, y + height - 0.095, middle + 0.095, y + height + 0.095)


def hline(layer, x1, x2, y, half=0.3):
    box(layer, min(x1, x2) - 0.4, y - half, max(x1, x2) + 0.4, y + half)


def vline(layer, x, y1, y2, half=0.4):
    box(layer, x - half, min(y1, y2) - 0.3, x + half, max(y1, y2) + 0.3)


def dummy(cell, x, y, up):
    """A dummy with its gate and both stripes joined on Metal1."""
    _, _, _, finger = GEOMETRY[cell]
    gate_bar(cell, x, y, up)
    box("M1", x, y - (0 if up else 0.45), x + width(cell), y + finger + (0.45 if up else 0))


def resistor(cell, x, y, length):
    """An rppd with its body from y to y + length; the centres of its two heads."""
    place(cell, x, y)
    return y - 0.28, y + length + 0.28


def capacitor(cell, x, y):
    """A MIM capacitor whose bottom plate (Metal5) has its corner at x, y."""
    place(cell, x + 0.6, y + 0.6)


# input pair: two rows of four units, abba and baab, dummies at the row ends, in one n-well at the tail
GAP = 1.2
PX, R1, R2 = 152.0, 10.0, 35.0
UNIT = width("pair") + GAP
ROW = 2 * width("pair_dummy") + 4 * width("pair") + 5 * GAP
XC = PX + ROW / 2
UNITS = [PX + width("pair_dummy") + GAP + UNIT * k for k in range(4)]
DUMMIES = [PX, PX + ROW - width("pair_dummy")]
EAST = PX + ROW + 4.0
IF_X, VREF_X, VSS_X = PX - 1.6, EAST - 1.1, EAST - 3.5
TAIL_XS = [x + width("pair_dummy") / 2 for x in DUMMIES]
D1_X, X_X, S3_X, S4_X = XC - 1.0, XC + 1.0, XC - 3.0, XC + 3.0

# rows: bottom edge, units of the if input (a), gate side, gate lines (if, vref)
PAIR_ROWS = [(R1, "abba", False, (R1 - 5.0, R1 - 6.4)), (R2, "baab", True, (R2 + 25.0, R2 + 26.4))]
for y, order, up, (if_line, vref_line) in PAIR_ROWS:
    for x in DUMMIES:
        place("pair_dummy", x, y)
        dummy("pair_dummy", x, y, up)
    for x, kind in zip(UNITS, order):
        place("pair", x, y)
        pad = gate_bar("pair", x, y, up)
        middle = x + width("pair") / 2
        line = if_line if kind == "a" else vref_line
        via(0, middle, pad)
        vline("M2", middle, pad, line, 0.3)
        stack(middle, line, "M2", "M4")
        stripes("pair", x, y, 8.0 if kind == "a" else 12.0, 1)
        for height in (3.0, 17.0):
            stripes("pair", x, y, height, 0)
    for x in TAIL_XS:
        for height in (3.0, 17.0):
            box("V1", x - 0.095, y + height - 0.095, x + 0.095, y + height + 0.095)
            via(1, x, y + height)
    for height in (3.0, 8.0, 12.0, 17.0):
        hline("M2", PX, PX + ROW, y + height)
    a_units = [x + width("pair") / 2 for x, kind in zip(UNITS, order) if kind == "a"]
    b_units = [x + width("pair") / 2 for x, kind in zip(UNITS, order) if kind == "b"]
    hline("M4", IF_X, max(a_units), if_line)
    hline("M4", min(b_units), VREF_X, vref_line)
    via(2, IF_X, if_line)
    via(2, VREF_X, vref_line)
    via(1, D1_X, y + 8.0)
    via(1, X_X, y + 12.0)

# the tail well and its ties: below, between and above the rows
for y in (R1 - 3.0, R1 + 22.0, R2 + 22.0):
    place("ntap_pair", PX, y)
    for x in TAIL_XS:
        stack(x, y + 0.5, "M1", "M3")
box("NWell", PX - 0.6, R1 - 3.5, PX + ROW + 0.6, R2 + 23.5)
vline("M3", IF_X, 0.3, PAIR_ROWS[1][3][0])
vline("M3", VREF_X, PAIR_ROWS[0][3][1], PAIR_ROWS[1][3][1])
label("M3", "IF", IF_X, 0.4)
label("M3", "VREF", VREF_X, R2)

# mirror and cascodes: four rows of four units (abba, baab), dummies at the ends, a substrate tie under each row
MW = 2 * width("mirror_dummy") + 4 * width("mirror") + 5 * GAP
MX = XC - MW / 2
M_UNITS = [MX + width("mirror_dummy") + GAP + (width("mirror") + GAP) * k for k in range(4)]
M_DUMMIES = [MX, MX + MW - width("mirror_dummy")]
M_VSS = [x + width("mirror_dummy") / 2 for x in M_DUMMIES]
# rows: bottom edge, order, the a and b nets of the odd stripes and straps {height: (net of a, net of b, parity)}
MIRROR_ROWS = [
    (68.0, "abba", {2.0: ("vss", "vss", 0), 5.0: ("s3", None, 1), 8.0: ("s4", None, 1)}),
    (82.0, "baab", {2.0: ("vss", "vss", 0), 5.0: ("s3", None, 1), 8.0: ("s4", None, 1)}),
    (96.0, "abba", {1.6: ("s3", None, 0), 3.8: ("s4", None, 0), 6.2: ("d1", None, 1), 8.4: ("x", None, 1)}),
    (110.0, "baab", {1.6: ("s3", None, 0), 3.8: ("s4", None, 0), 6.2: ("d1", None, 1), 8.4: ("x", None, 1)}),
]
SIDE = {"s3": "a", "s4": "b", "d1": "a", "x": "b", "vss": None}
VERTICAL = {"s3": S3_X, "s4": S4_X, "d1": D1_X, "x": X_X}
for row, (y, order, straps) in enumerate(MIRROR_ROWS):
    place("ptap_mirror", MX, y - 4.0 + (1.0 if row else 0.0))
    for x in M_VSS:
        stack(x, y - 3.5 + (1.0 if row else 0.0), "M1", "M3")
    gate_line = None
    for x in M_DUMMIES:
        place("mirror_dummy", x, y)
        dummy("mirror_dummy", x, y, False)
    for x, kind in zip(M_UNITS, order):
        place("mirror", x, y)
        gate_line = gate_bar("mirror", x, y, False)
        via(0, x + width("mirror") / 2, gate_line)
        for height, (net, _, parity) in straps.items():
            if net == "vss" or SIDE[net] == kind:
                stripes("mirror", x, y, height, parity)
    hline("M2", MX, MX + MW + (7.0 if row >= 2 else 0.0), gate_line)
    if row < 2:
        via(1, D1_X, gate_line)
    for height, (net, _, _) in straps.items():
        hline("M2", MX, MX + MW, y + height)
        if net == "vss":
            for x in M_VSS:
                box("V1", x - 0.095, y + height - 0.095, x + 0.095, y + height + 0.095)
                via(1, x, y + height)
        else:
            via(1, VERTICAL[net], y + height)
    if row >= 2:
        for x in M_VSS:
            stack(x, y + 5.0, "M1", "M3")
place("ptap_mirror", MX, 121.0)
for x in M_VSS:
    stack(x, 121.5, "M1", "M3")
    vline("M3", x, 64.5, 121.5)
vline("M3", D1_X, R1 + 8.0, 110.0 + 6.2)
vline("M3", X_X, R1 + 12.0, 110.0 + 8.4)
vline("M3", S3_X, 73.0, 111.6)
vline("M3", S4_X, 76.0, 113.8)

# cascode bias: the resistor from vbc down to the replica diode
RB_X, RP_X, RP_Y = 235.5, 241.0, 68.0
low, high = resistor("rb", RB_X, 70.0, RB_L)
VBC_X = RB_X + RB_W / 2
stack(VBC_X, high, "M1", "M3")
for y in (MIRROR_ROWS[2][0] - 0.48, MIRROR_ROWS[3][0] - 0.48):
    via(1, VBC_X, y)
vline("M3", VBC_X, MIRROR_ROWS[2][0] - 0.48, 125.0)
place("replica", RP_X, RP_Y)
top = gate_bar("replica", RP_X, RP_Y, True)
drain = RP_X + 0.15 + 1.38
box("M1", drain - 0.1, RP_Y + 5.2, drain + 0.1, RP_Y + 5.5 + 0.45)
box("M1", RP_X + 0.8, RP_Y + 5.5 + 0.18, drain + 0.1, RP_Y + 5.5 + 0.45)
stripes("replica", RP_X, RP_Y, low - RP_Y, 1)
via(0, VBC_X, low)
hline("M2", VBC_X, drain, low)
place("ptap_replica", RP_X - 2.5, RP_Y)
source = RP_X + 0.15
box("M1", RP_X - 2.27, RP_Y + 4.0, source + 0.08, RP_Y + 4.5)
box("M1", RP_X - 2.27, 65.7, RP_X - 1.73, RP_Y + 0.1)
stack(RP_X - 2.0, 66.0, "M1", "M4")

# second stage driver and its substrate tie, left of the mirror
DX, DY = 170.0, 68.0
place("driver", DX, DY)
pad = gate_bar("driver", DX, DY, False)
via(0, DX + width("driver") / 2, pad)
vline("M2", DX + width("driver") / 2, pad, 66.0, 0.3)
stack(DX + width("driver") / 2, 66.0, "M2", "M4")
place("ptap_driver", DX - 2.0, DY)
stripes("driver", DX, DY, 2.0, 0)
stripes("driver", DX, DY, 10.0, 0)
stripes("driver", DX, DY, 6.0, 1)
box("V1", DX - 1.595, DY + 2.0 - 0.095, DX - 1.405, DY + 2.0 + 0.095)
box("M1", DX - 1.9, DY + 1.7, DX - 1.1, DY + 2.3)
hline("M2", DX - 1.5, MX, DY + 2.0)
hline("M2", DX, DX + width("driver"), DY + 10.0)
OUT_X = 185.0
hline("M2", DX, OUT_X, DY + 6.0)
via(1, OUT_X, DY + 6.0)

# x: from the cascode row to the driver's gate and the nulling resistor
X_LINE = 66.0
RZ_X = 143.0
hline("M4", RZ_X + RZ_W / 2, X_X, X_LINE)
via(2, X_X, X_LINE)
vline("M3", X_X, X_LINE, R1 + 12.0)

# nulling resistor in the lane beside the miller capacitors, its cz head up to their top plates
low, high = resistor("rz", RZ_X, X_LINE + 0.28, RZ_L)
stack(RZ_X + RZ_W / 2, low, "M1", "M4")
stack(RZ_X + RZ_W / 2, high, "M1", "TM1")

# miller capacitors: one bottom plate (out) for both, top plates (cz) joined
CC_Y = 64.0
capacitor("cc", 0.0, CC_Y)
capacitor("cc", 69.2, CC_Y)
box("M5", 67.2, CC_Y, 69.2, CC_Y + 67.2)
box("TM1", 65.0, CC_Y + 31.0, 71.0, CC_Y + 36.0)
box("TM1", 134.0, high - 0.82, RZ_X + RZ_W / 2 + 0.82, high + 0.82)
box("M5", 136.0, 112.0, OUT_X + 0.4, 114.0)
stack(OUT_X, 113.0, "M3", "M5")

# output stage: tail halves around the bias diodes, then the output source, in one n-well at vdd
P1, P2 = 130.0, 150.0
PW = 2 * width("tail") + 2 * width("diode") + 3 * GAP
PL = XC - PW / 2
TAIL_UNITS = [PL, PL + width("tail") + 2 * width("diode") + 3 * GAP]
XM8 = PL + width("tail") + GAP
XM10 = XM8 + width("diode") + GAP
SX = XC - width("source") / 2
VDD_XS = [PL - 1.8, PL + PW + 1.8]
for x in TAIL_UNITS:
    place("tail", x, P1)
    via(0, x + width("tail") / 2, gate_bar("tail", x, P1, False))
    stripes("tail", x, P1, 5.0, 1)
for x in (XM8, XM10):
    place("diode", x, P1)
    via(0, x + width("diode") / 2, gate_bar("diode", x, P1, False))
    stripes("diode", x, P1, 8.0, 1)
for x in TAIL_UNITS + [XM8, XM10]:
    for height in (2.0, 12.0):
        stripes("tail" if x in TAIL_UNITS else "diode", x, P1, height, 0)
hline("M2", PL, EAST - 1.1, P1 - 0.48)
hline("M2", TAIL_XS[0], TAIL_XS[1], P1 + 5.0)
for x in TAIL_XS:
    via(1, x, P1 + 5.0)
    vline("M3", x, R1 - 2.5, P1 + 5.0)
ITIA_X = XM8 + 0.15 + 0.88
VBC_TOP = XM10 + 0.15 + 0.88
hline("M2", ITIA_X, ITIA_X, P1 + 8.0)
hline("M2", VBC_TOP, VBC_TOP, P1 + 8.0)
via(1, ITIA_X, P1 + 8.0)
via(1, VBC_TOP, P1 + 8.0)
vline("M3", VBC_TOP, 125.0, P1 + 8.0)
via(2, VBC_TOP, 125.0)
hline("M4", VBC_TOP, VBC_X, 125.0)
via(2, VBC_X, 125.0)

place("source", SX, P2)
via(0, XC, gate_bar("source", SX, P2, False))
hline("M2", SX, SX + width("source"), P2 - 0.48)
for height in (2.0, 12.0):
    stripes("source", SX, P2, height, 0)
    hline("M2", VDD_XS[0], VDD_XS[1], P2 + height)
for height in (5.0, 9.0):
    stripes("source", SX, P2, height, 1)
    hline("M2", OUT_X, SX + width("source"), P2 + height)
    via(1, OUT_X, P2 + height)
via(1, ITIA_X, P1 - 0.48)
via(1, ITIA_X, P2 - 0.48)
vline("M3", ITIA_X, P1 - 0.48, P2 - 0.48)
for height in (2.0, 12.0):
    hline("M2", VDD_XS[0], EAST - 1.1 if height == 2.0 else VDD_XS[1], P1 + height)
for y in (P1 - 3.5, P1 + 16.0, P2 + 16.0):
    place("ntap_out", PL, y)
    for x in VDD_XS:
        box("M1", min(x, PL) - 0.4, y + 0.2, max(x, PL + PW) + 0.4 if x > PL else PL + 0.5, y + 0.8)
        stack(x, y + 0.5, "M1", "M3")
for x in VDD_XS:
    vline("M3", x, P1 - 3.0, P2 + 16.5)
    for y in (P1 + 2.0, P1 + 12.0, P2 + 2.0, P2 + 12.0):
        via(1, x, y)
box("NWell", PL - 2.6, P1 - 4.1, PL + PW + 2.6, P2 + 17.6)
vline("M3", OUT_X, DY + 6.0, P2 + 20.0)

# pins on the east edge, toward the bias block
for y, text in ((P1 - 0.48, "ITIA"), (P1 + 2.0, "VDD")):
    via(1, EAST - 1.1, y)
    label("M3", text, EAST - 1.1, y)

# feedback: c_if and cf at the input, rf between them and the input line, iffb up the lane to the top
capacitor("cf", 8.0, 4.0)
capacitor("cf", 64.0, 4.0)
box("TM1", 59.0, 28.0, 66.0, 32.0)
box("TM1", 114.0, 29.18, PX - 5.0 + 0.82, 30.82)
stack(PX - 5.0, 30.0, "M4", "TM1")
hline("M4", PX - 5.0, IF_X, 30.0)
via(2, IF_X, 30.0)
RF_X = 128.0
low, high = resistor("rf", RF_X, 36.0, RF_L)
stack(RF_X + RF_W / 2, low, "M1", "M4")
hline("M4", RF_X + RF_W / 2, IF_X, low)
via(2, IF_X, low)
IFFB_X = 138.5
stack(RF_X + RF_W / 2, high, "M1", "M3")
hline("M3", RF_X + RF_W / 2, IFFB_X, high)
box("M5", 116.0, 46.0, IFFB_X + 0.4, 48.0)
stack(IFFB_X, 47.0, "M3", "M5")
TOPEDGE = P2 + 21.0
vline("M3", IFFB_X, high, TOPEDGE - 1.7)
via(2, IFFB_X, TOPEDGE - 1.7)
hline("M4", IFFB_X, OUT_X - 3.0, TOPEDGE - 1.7)
via(2, OUT_X - 3.0, TOPEDGE - 1.7)
vline("M3", OUT_X - 3.0, TOPEDGE - 1.7, TOPEDGE - 0.3)
box("M3", OUT_X - 0.4, P2 + 19.0, OUT_X + 0.4, TOPEDGE)
label("M3", "IFOUT", OUT_X, TOPEDGE - 0.4)
label("M3", "IFFB", OUT_X - 3.0, TOPEDGE - 0.4)

# vss: c_if's bottom plate and the mirror's ties to one rail along the bottom and up the east side
box("M5", 30.0, 1.0, 32.0, 4.0)
stack(31.0, 1.5, "M4", "M5")
hline("M4", 31.0, VSS_X, 1.5)
via(2, VSS_X, 1.5)
vline("M3", VSS_X, 1.5, 66.0)
via(2, VSS_X, 66.0)
hline("M4", M_VSS[1], VSS_X, 66.0)
via(2, M_VSS[1], 66.0)
hline("M4", RP_X - 2.0, VSS_X, 66.0)
label("M3", "VSS", VSS_X, 40.0)

drawing.write(OUT)
