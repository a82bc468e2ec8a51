"""Layout of autora_lobuf: two six-inverter chains mirrored about x = 0, the supply decoupling between them.

python3 layout/autora_lobuf.py writes build/gds/autora_lobuf.gds.
"""

from kit import Drawing

OUT = "build/gds/autora_lobuf.gds"

# stages from the input: nmos width, pmos width, fingers; every finger 1.5 um (n) or 3 um (p)
STAGES = [(7.5, 15, 5), (4.5, 9, 3), (4.5, 9, 3), (6, 12, 4), (7.5, 15, 5), (12, 24, 8)]
FN, FP = 1.5, 3.0
PITCH = 0.51
DECAP_W, DECAP_L = 54.0, 54.0           # each of two, under the largest mim the kit allows

VARIANTS = {"cmim_in": ("cmim", {"w": "14u", "l": "14u"}),
            "cmim_j": ("cmim", {"w": "10u", "l": "10u"}),
            "cmim_d": ("cmim", {"w": f"{DECAP_W:g}u", "l": f"{DECAP_L:g}u"}),
            "rppd": ("rppd", {"w": "0.5u", "l": "40u", "b": "0"}),
            "rppd_s": ("rppd", {"w": "40u", "l": "0.6u", "b": "0"}),
            "ptap": ("ptap1", {"w": "5u", "l": "1u"}),
            "ntap": ("ntap1", {"w": "5u", "l": "1u"})}
for _, _, fingers in STAGES:
    VARIANTS[f"n{fingers}"] = ("nmos", {"w": f"{FN * fingers:g}u", "l": "0.13u", "ng": str(fingers)})
    VARIANTS[f"p{fingers}"] = ("pmos", {"w": f"{FP * fingers:g}u", "l": "0.13u", "ng": str(fingers)})

drawing = Drawing("autora_lobuf", VARIANTS)
box, place, label, via, stack = drawing.box, drawing.place, drawing.label, drawing.via, drawing.stack

# chain geometry in the b frame: x' from the chain's inner edge, which sits XD from the axis
XD = DECAP_W + 0.6 + 0.6 + 0.5
SPINE_VSS, SPINE_VDD = 0.8, 2.2
INNER = 3.9                           # oa3 and the output
COLUMN = 5.4                          # the devices' inner edge
TRACK = {"oa": 10.9, "ia": 12.0, "ja": 13.6}  # outer tracks: outputs nearest, the gates' long runs apart
RES_F, RES_G = 14.6, 16.1             # feedback resistors' left edges
PLATE = 17.0                          # stacks up to the coupling caps' top plates
CAPS = 18.5                           # coupling caps' left edges
GAP, BAND = 0.7, 1.0                  # tap to device, and the gate bar between the devices
TAP_W = 5.0
TOP = 59.0
DECAP_Y = 4.0                         # the mims' lower edge, over the supply resistor


def drawn(name, w, y, side, x):
    """A kit cell of active width w whose inner edge is x' in the frame of side (+1 b, -1 a); its left edge."""
    left = XD + x if side > 0 else -(XD + x + w)
    place(name, left, y)
    return left


def stage(side, y, fingers, flipped):
    """One inverter: lower device at y, gate bar, upper device. Returns the band's centre and the output bar's ends."""
    width = 0.3 + PITCH * fingers
    lower, upper = ("p", "n") if flipped else ("n", "p")
    height = {"n": FN, "p": FP}
    low_top = y + height[lower]
    high = low_top + BAND
    left = drawn(f"{lower}{fingers}", width, y, side, COLUMN)
    place(f"{upper}{fingers}", left, high)
    centre = low_top + BAND / 2

    # gate bar joining both devices' fingers
    box("GatPoly", left + 0.25, low_top + 0.1, left + 0.56 + PITCH * (fingers - 1), high - 0.1)
    for k in range(fingers):
        xc = left + 0.405 + PITCH * k
        box("Cont", xc - 0.08, centre - 0.08, xc + 0.08, centre + 0.08)
    box("M1", left + 0.275, centre - 0.14, left + 0.535 + PITCH * (fingers - 1), centre + 0.14)

    # drains up on metal2, sources out to the taps on either side; roles counted from the inner edge
    drains = []
    for k in range(fingers + 1):
        xk = left + 0.15 + PITCH * k
        if (k if side > 0 else fingers - k) % 2:
            drains.append(xk)
            for yc in (y + height[lower] / 2, high + height[upper] / 2):
                box("M1", xk - 0.145, yc - 0.15, xk + 0.145, yc + 0.15)
                box("V1", xk - 0.095, yc - 0.095, xk + 0.095, yc + 0.095)
            box("M2", xk - 0.15, y + height[lower] / 2 - 0.3, xk + 0.15, high + height[upper] / 2 + 0.3)
        else:
            box("M1", xk - 0.08, y - GAP - 0.1, xk + 0.08, y)
            box("M1", xk - 0.08, high + height[upper], xk + 0.08, high + height[upper] + GAP + 0.1)
    return centre, high + height[upper], drains


def x(side, offset):
    return side * (XD + offset)


def gate_to(side, centre, target):
    """Gate bar's metal1 out to x' = target, either side of the devices."""
    inner = x(side, COLUMN + 0.3)
    box("M1", inner, centre - 0.14, x(side, target), centre + 0.14)


def output_to(side, centre, target, drains):
    ends = drains + [x(side, target)]
    box("M2", min(ends) - 0.15, centre - 0.3, max(ends) + 0.15, centre + 0.3)


def vertical(side, offset, y1, y2, layer="M3"):
    box(layer, x(side, offset) - 0.4, min(y1, y2) - 0.3, x(side, offset) + 0.4, max(y1, y2) + 0.3)


def chain(side):
    # taps and inverters from the bottom, each tap row shared by the stages either side of it
    y = 1.0
    taps = []
    bands = []
    nwells = []
    for index, (_, _, fingers) in enumerate(STAGES):
        tap = "ntap" if index % 2 else "ptap"
        drawn(tap, TAP_W, y, side, COLUMN - 0.3)
        taps.append((tap, y))
        y += 1.0 + GAP
        flipped = index % 2 == 1
        centre, y_top, span = stage(side, y, fingers, flipped)
        bands.append((centre, span, fingers))
        if flipped:
            nwells.append((y - GAP - 1.0 - 0.24, y + FP + 0.31))
        else:
            nwells.append((centre + BAND / 2 - 0.31, y_top + GAP + 1.0 + 0.24))
        y = y_top + GAP
    last = "ntap" if len(STAGES) % 2 else "ptap"
    drawn(last, TAP_W, y, side, COLUMN - 0.3)
    taps.append((last, y))
    for low, high in nwells:
        box("NWell", x(side, COLUMN - 0.55), low, x(side, COLUMN + TAP_W - 0.05), high)

    # supply spines on metal2 at the inner edge, the tap rows out to them
    for tap, y0 in taps:
        spine = SPINE_VSS if tap == "ptap" else SPINE_VDD
        box("M1", x(side, spine - 0.4), y0 + 0.03, x(side, COLUMN), y0 + 0.97)
        via(0, x(side, spine), y0 + 0.5)
    for spine, rows in ((SPINE_VSS, "ptap"), (SPINE_VDD, "ntap")):
        ys = [y0 + 0.5 for tap, y0 in taps if tap == rows]
        box("M2", x(side, spine) - 0.5, min(ys) - 0.3, x(side, spine) + 0.5, max(ys) + 0.3)

    (c1, s1, _), (c2, s2, _), (c3, s3, _), (c4, s4, _), (c5, s5, _), (c6, s6, _) = bands

    # each feedback resistor's near end takes the stage's output, its far end the gate: the long way
    # back is on the gate, which its coupling cap drives, and the outputs stay short
    y_f, y_g = c1 + 0.28, c2 + 0.28
    top_f, top_g = y_f + 40.28, y_g + 40.28
    drawn("rppd", 0.5, y_f, side, RES_F)
    drawn("rppd", 0.5, y_g, side, RES_G)
    middle_f, middle_g = RES_F + 0.25, RES_G + 0.25

    # stage 1: gate out to its track, up to the resistor's far end, across to the input cap's top plate
    gate_to(side, c1, TRACK["ia"])
    stack(x(side, TRACK["ia"]), c1, "M1", "M3")
    vertical(side, TRACK["ia"], c1, top_f)
    via(2, x(side, TRACK["ia"]), top_f)
    box("M4", x(side, TRACK["ia"]), top_f - 0.3, x(side, middle_f), top_f + 0.3)
    stack(x(side, middle_f), top_f, "M1", "M4")
    via(2, x(side, TRACK["ia"]), 8.0)
    box("M4", x(side, TRACK["ia"]), 7.7, x(side, PLATE), 8.3)
    stack(x(side, PLATE), 8.0, "M4", "TM1")

    # stage 1's output over on metal4 to the resistor's near end, up on metal5 to the coupling cap's bottom plate
    output_to(side, c1, TRACK["oa"], s1)
    stack(x(side, TRACK["oa"]), c1, "M2", "M4")
    box("M4", x(side, TRACK["oa"]), c1 - 0.3, x(side, middle_f), c1 + 0.3)
    stack(x(side, middle_f), c1, "M1", "M5")
    vertical(side, middle_f, c1, 22.0, "M5")
    box("M5", x(side, middle_f), 21.7, x(side, CAPS - 0.1), 22.3)

    # stage 2 the same, its gate to the coupling cap's top plate
    gate_to(side, c2, TRACK["ja"])
    stack(x(side, TRACK["ja"]), c2, "M1", "M3")
    vertical(side, TRACK["ja"], c2, top_g)
    box("M3", x(side, TRACK["ja"]), top_g - 0.3, x(side, middle_g), top_g + 0.3)
    stack(x(side, middle_g), top_g, "M1", "M3")
    via(2, x(side, TRACK["ja"]), 24.0)
    box("M4", x(side, TRACK["ja"]), 23.7, x(side, PLATE), 24.3)
    stack(x(side, PLATE), 24.0, "M4", "TM1")
    output_to(side, c2, TRACK["oa"], s2)
    stack(x(side, TRACK["oa"]), c2, "M2", "M4")
    box("M4", x(side, TRACK["oa"]), c2 - 0.3, x(side, middle_g), c2 + 0.3)
    stack(x(side, middle_g), c2, "M1", "M4")
    vertical(side, TRACK["oa"], c2, c3)

    # coupling caps: input at the bottom, the second above it
    drawn("cmim_in", 14.0, 0.6, side, CAPS)
    drawn("cmim_j", 10.0, 16.6, side, CAPS)
    for plate_y in (8.0, 24.0):
        box("TM1", x(side, PLATE), plate_y - 0.82, x(side, CAPS + 1.0), plate_y + 0.82)

    # from stage 3 on, each output crosses to the other side's track for the next gate
    gate_to(side, c3, TRACK["oa"])
    stack(x(side, TRACK["oa"]), c3, "M1", "M3")
    for (centre, drains), (after, track) in zip(((c3, s3), (c4, s4), (c5, s5)),
                                                ((c4, INNER), (c5, TRACK["oa"]), (c6, INNER))):
        output_to(side, centre, track, drains)
        via(1, x(side, track), centre)
        vertical(side, track, centre, after)
        gate_to(side, after, track)
        stack(x(side, track), after, "M1", "M3")

    # the driver's output up the outer track to its pin on metal5 at the top edge
    output_to(side, c6, TRACK["oa"], s6)
    via(1, x(side, TRACK["oa"]), c6)
    vertical(side, TRACK["oa"], c6, TOP - 1.0)
    stack(x(side, TRACK["oa"]), TOP - 1.0, "M3", "M5")
    box("M5", x(side, TRACK["oa"]) - 0.5, TOP - 1.3, x(side, TRACK["oa"]) + 0.5, TOP)
    label("M5", "LOB" if side > 0 else "LOA", x(side, TRACK["oa"]), TOP - 0.3)
    label("M5", "LOIN" if side > 0 else "LOIP", x(side, CAPS + 7.0), 0.2)

    # spines to the decoupling plates: vss to the top plate, vdd to the bottom plate
    for y0 in (8.0, 30.0, 48.0):
        stack(x(side, SPINE_VSS), y0, "M2", "TM1")
        box("TM1", x(side, SPINE_VSS), y0 - 0.82, x(side, -2.0), y0 + 0.82)
    for y0 in (4.0, 20.0, 40.0):
        stack(x(side, SPINE_VDD), y0, "M2", "M5")
        box("M5", x(side, SPINE_VDD), y0 - 0.5, x(side, -1.0), y0 + 0.5)


for side in (-1, 1):
    chain(side)

# decoupling between the chains, top plates on vss, bottom plates joined on metal5
for left in (-DECAP_W - 0.6, 0.6):
    place("cmim_d", left, DECAP_Y)
box("TM1", -DECAP_W - 0.64, DECAP_Y - 0.04, DECAP_W + 0.64, DECAP_Y + DECAP_L + 0.04)
label("TM1", "VSS", 0.0, DECAP_Y + DECAP_L / 2)

# the supply's series resistor under the plates: the pin on its lower contacts, the plates on its upper ones
place("rppd_s", -20.0, 1.5)
box("M1", -19.98, 0.2, 19.98, 1.37)
label("M1", "VDD", 0.0, 0.5)
box("M1", -19.98, 2.23, 19.98, 3.2)
for k in range(7):
    stack(-18.0 + 6.0 * k, 2.9, "M1", "M5")
box("M5", -18.4, 2.6, 18.4, DECAP_Y)

drawing.write(OUT)
