"""Layout of autora_quad: four N+P legs meeting at IF, their gate capacitors and bias resistors, the neutralisers.

python3 layout/autora_quad.py writes build/gds/autora_quad.gds.
"""

from kit import Drawing

OUT = "build/gds/autora_quad.gds"

# kit cells, drawn once each by the kit's own pcells
VARIANTS = {
    "nmos_switch": ("nmos", {"w": "15.2u", "l": "0.13u", "ng": "8"}),
    "pmos_switch": ("pmos", {"w": "30.4u", "l": "0.13u", "ng": "16"}),
    "nmos_dummy": ("nmos", {"w": "3.8u", "l": "0.13u", "ng": "2"}),
    "pmos_dummy": ("pmos", {"w": "3.8u", "l": "0.13u", "ng": "2"}),
    "cmim_n": ("cmim", {"w": "14.7u", "l": "14.7u"}),
    "cmim_p": ("cmim", {"w": "18.39u", "l": "18.39u"}),
    "cmim_k": ("cmim", {"w": "1.8u", "l": "1.8u"}),
    "rppd_n": ("rppd", {"w": "0.5u", "l": "64.1u", "b": "0"}),
    "rppd_p": ("rppd", {"w": "0.5u", "l": "37.5u", "b": "0"}),
    "ptap": ("ptap1", {"w": "43u", "l": "1u"}),
    "ntap": ("ntap1", {"w": "46u", "l": "1u"}),
}


drawing = Drawing("autora_quad", VARIANTS)
box, place, label, via, stack = drawing.box, drawing.place, drawing.label, drawing.via, drawing.stack


# core geometry: columns of legs, nmos row below the channel, pmos row above
H = 3.0                               # half height of the channel between the rows
FINGER, PITCH = 1.9, 0.51
COLUMNS = [(-16.5, "na1", "pa1"), (-5.5, "nb2", "pb2"), (5.5, "nb1", "pb1"), (16.5, "na2", "pa2")]
TRACK = {"IF": 0.0, "RFP": -1.2, "RFN": 1.2}
OUTER = {"na1": "RFP", "nb2": "IF", "nb1": "RFN", "na2": "IF",
         "pa1": "IF", "pb2": "RFN", "pb1": "IF", "pa2": "RFP"}

# gate nodes: track height, the side its resistor sits on, its capacitor lead's x
GATE = {"na1": (-6.4, -1, -27.85), "nb1": (-6.4, 1, 27.85), "na2": (-7.6, -1, -11.95), "nb2": (-8.8, 1, 11.95),
        "pb2": (6.4, -1, -27.0), "pa2": (6.4, 1, 27.0), "pb1": (7.6, -1, -13.795), "pa1": (8.8, 1, 13.795)}
RESISTOR_X = {"pb2": 45.0, "pa2": 45.0, "pb1": 46.5, "pa1": 46.5,
              "na1": 48.0, "nb1": 48.0, "na2": 49.5, "nb2": 49.5}


def gate_bar(x0, fingers, y, up):
    """Poly bar across the gate ends with a contact on each finger, and its Metal1."""
    sign = 1 if up else -1
    near, far = y + sign * 0.1, y + sign * 0.55
    box("GatPoly", x0 + 0.25, min(near, far), x0 + 0.56 + PITCH * (fingers - 1), max(near, far))
    for k in range(fingers):
        xc = x0 + 0.405 + PITCH * k
        box("Cont", xc - 0.08, y + sign * 0.24, xc + 0.08, y + sign * 0.40)
    box("M1", x0 + 0.275, y + sign * 0.18, x0 + 0.535 + PITCH * (fingers - 1), y + sign * 0.45)


def strap(x0, fingers, y, odd, left, right):
    """Metal2 strap over a row of fingers, with a Via1 on every other source/drain stripe."""
    for k in range(1 if odd else 0, fingers + 1, 2):
        xc = x0 + 0.15 + PITCH * k
        box("M1", xc - 0.145, y - 0.15, xc + 0.145, y + 0.15)
        box("V1", xc - 0.095, y - 0.095, xc + 0.095, y + 0.095)
    box("M2", left, y - 0.3, right, y + 0.3)


def vertical(x, y1, y2):
    box("M3", x - 0.4, min(y1, y2) - 0.3, x + 0.4, max(y1, y2) + 0.3)


# switches: m node on the even stripes, rf or if on the odd ones
for c, n, p in COLUMNS:
    xn, xp = c - 2.19, c - 4.23
    yn, yp = -H - FINGER, H
    place("nmos_switch", xn, yn)
    place("pmos_switch", xp, yp)
    gate_bar(xn, 8, yn, up=False)
    gate_bar(xp, 16, yp + FINGER, up=True)
    strap(xn, 8, yn + 1.5, False, c - 3.15, c + 3.15)
    strap(xn, 8, yn + 0.4, True, c - 1.85, c + 1.85)
    strap(xp, 16, yp + 0.4, False, c - 4.28, c + 4.28)
    strap(xp, 16, yp + 1.5, True, c - 3.77, c + 3.77)
    for dx in (-2.7, 2.7):
        vertical(c + dx, yn + 1.5, yp + 0.4)
        via(1, c + dx, yn + 1.5)
        via(1, c + dx, yp + 0.4)
    for x, y, net in ((c - 0.9, yn + 0.4, OUTER[n]), (c + 0.9, yp + 1.5, OUTER[p])):
        vertical(x, y, TRACK[net])
        via(1, x, y)
        via(2, x, TRACK[net])

# equal if wiring: each drop lands 4.6 um from its branch's middle, each branch 11 um from the trunk's;
# the rf tracks run the whole row on either side of the branches, so that if couples to both alike
box("M4", -16.0, -0.3, -6.0, 0.3)
box("M4", 6.0, -0.3, 16.0, 0.3)
box("M5", -11.4, -0.3, 11.4, 0.3)
for x in (-11.0, 11.0):
    via(3, x, 0.0)
for y in (-1.2, 1.2):
    box("M4", -17.8, y - 0.3, 17.8, y + 0.3)

# rf down and if up to the edges
BOTTOM, TOPEDGE = -35.6, 30.09
vertical(0.0, 0.0, TOPEDGE - 0.3)
stack(0.0, 0.0, "M3", "M5")
for x, net in ((-1.5, "RFP"), (1.5, "RFN")):
    vertical(x, TRACK[net], BOTTOM + 0.3)
    via(2, x, TRACK[net])
label("M3", "IF", 0.0, TOPEDGE - 0.4)
label("M3", "RFP", -1.5, BOTTOM + 0.4)
label("M3", "RFN", 1.5, BOTTOM + 0.4)

# dummies and taps
for x in (-20.61, 19.29):
    place("nmos_dummy", x, -H - FINGER)
    gate_bar(x, 2, -H - FINGER, up=False)
    box("M1", x, -H - FINGER - 0.45, x + 1.32, -H + 1.1)
for x in (-22.65, 21.33):
    place("pmos_dummy", x, H)
    gate_bar(x, 2, H + FINGER, up=True)
    box("M1", x, H - 1.1, x + 1.32, H + FINGER + 0.45)
place("ptap", -21.5, -H + 0.6)
place("ntap", -23.0, H - 1.6)
box("NWell", -24.0, H - 2.2, 24.0, H + FINGER + 0.5)
box("pSD", -22.83, H - 0.3, 22.83, H + FINGER + 0.3)
label("M1", "VSS", -20.0, -H + 1.1)
label("M1", "VDD", 20.0, H - 1.1)

# gate nodes: track to the resistor, stack to the top plate
for c, n, p in COLUMNS:
    for name, y0 in ((n, -H - FINGER - 0.3), (p, H + FINGER + 0.3)):
        y, side, lead = GATE[name]
        box("M1", c - 0.4, min(y0, y), c + 0.4, max(y0, y))
        via(0, c, y)
        end = side * RESISTOR_X[name]
        box("M2", min(c, end) - 0.4, y - 0.3, max(c, end) + 0.4, y + 0.3)
        stack(lead, y, "M2", "TM1")
        plate = -11.8 if y < 0 else 11.8
        box("TM1", lead - 0.82, min(y, plate), lead + 0.82, max(y, plate))

# capacitors: one Metal5 sheet for each phase
N_CAP, P_CAP, K_CAP = 15.9, 19.59, 3.00
for x in (-4.0 - 2 * N_CAP, -4.0 - N_CAP, 4.0, 4.0 + N_CAP):
    place("cmim_n", x + 0.6, -10.5 - N_CAP + 0.6)
for x in (-4.0 - 2 * P_CAP, -4.0 - P_CAP, 4.0, 4.0 + P_CAP):
    place("cmim_p", x + 0.6, 10.5 + 0.6)
# the gate groups' sheets: nmos a and pmos b on the left, nmos b and pmos a on the right, nmos below
for side, nmos, pmos in ((-1, "LONA", "LOPB"), (1, "LONB", "LOPA")):
    box("M5", side * 35.8, -10.6, side * 30.0, -0.5)
    box("M5", side * 35.8, 0.5, side * 30.0, 10.6)
    label("M5", nmos, side * 33.0, -5.0)
    label("M5", pmos, side * 33.0, 5.0)

# neutralisers, top plate to rf
for side in (-1, 1):
    place("cmim_k", -6.40 if side < 0 else 4.6, -10.5 - N_CAP - K_CAP + 0.6)
    y = -10.5 - N_CAP - K_CAP / 2
    stack(side * 2.0, y, "M3", "TM1")
    box("TM1", side * 1.18, y - 0.82, side * 6.39, y + 0.82)

# bias resistors, a column for each phase: gate end at the track's level or the column's foot
END = 0.28                            # rppd contact centre beyond the body
N_LOW, P_HIGH = -34.6, 9.8
N_BIAS, P_BIAS = N_LOW + 64.1 + END, P_HIGH - 2 * END - 37.5
for name, (y, side, _) in GATE.items():
    x = side * RESISTOR_X[name]
    if name[0] == "n":
        place("rppd_n", x - 0.25, N_LOW)
        end = N_LOW - END
    else:
        place("rppd_p", x - 0.25, P_HIGH - END - 37.5)
        end = P_HIGH
    vertical(x, y, end)
    via(1, x, y)
    box("M1", x - 0.4, end - 0.15, x + 0.4, end + 0.15)
    box("V1", x - 0.095, end - 0.095, x + 0.095, end + 0.095)
    box("M2", x - 0.4, end - 0.3, x + 0.4, end + 0.3)
    via(1, x, end)
for names, text, y in ((("na1", "na2"), "VBNA", N_BIAS), (("nb1", "nb2"), "VBNB", N_BIAS),
                       (("pa1", "pa2"), "VBPA", P_BIAS), (("pb1", "pb2"), "VBPB", P_BIAS)):
    xs = [GATE[name][1] * RESISTOR_X[name] for name in names]
    box("M1", min(xs) - 0.4, y - 0.15, max(xs) + 0.4, y + 0.15)
    label("M1", text, sum(xs) / 2, y)

drawing.write(OUT)
