"""Layout of autora_lobuf: two five-stage chains mirrored about x = 0, the supply decoupling between them.

The chains differ only in the latch pmos, which has two fingers in phase b and one in phase a.

python3 layout/autora_lobuf.py writes build/gds/autora_lobuf.gds.
"""

from kit import Drawing

OUT = "build/gds/autora_lobuf.gds"

# stages from the input: fingers and kind; every finger 1.5 um (n) or 3 um (p)
STAGES = [(2, "split"), (2, "split"), (2, "biased"), (5, "plain"), (8, "plain")]
FN, FP = 1.5, 3.0
LATCH = 0.5                           # the latch inverters' width against one finger
CROSS = 12.0                          # the latch outputs' metal4 riser
PITCH = 0.51
DECAP_W, DECAP_L = 56.0, 52.0          # each of two, under the largest mim the kit allows
CAP = 10.0

VARIANTS = {"cmim": ("cmim", {"w": f"{CAP:g}u", "l": f"{CAP:g}u"}),
            "cmim_d": ("cmim", {"w": f"{DECAP_W:g}u", "l": f"{DECAP_L:g}u"}),
            "rppd": ("rppd", {"w": "0.5u", "l": "40u", "b": "0"}),
            "rppd_h": ("rppd", {"w": "0.5u", "l": "20u", "b": "0"}),
            "rppd_r": ("rppd", {"w": "0.5u", "l": "27.5u", "b": "0"}),
            "rppd_s": ("rppd", {"w": "40u", "l": "0.6u", "b": "0"}),
            "diode": ("dpantenna", {"w": "0.78u", "l": "0.78u"}),
            "replica": ("pmos", {"w": "3u", "l": "0.13u", "ng": "1"}),
            "ptap": ("ptap1", {"w": "5u", "l": "1u"}),
            "ntap": ("ntap1", {"w": "5u", "l": "1u"})}
for fingers, _ in STAGES:
    VARIANTS[f"n{fingers}"] = ("nmos", {"w": f"{FN * fingers:g}u", "l": "0.13u", "ng": str(fingers)})
    VARIANTS[f"p{fingers}"] = ("pmos", {"w": f"{FP * fingers:g}u", "l": "0.13u", "ng": str(fingers)})

VARIANTS["nk"] = ("nmos", {"w": f"{FN * LATCH:g}u", "l": "0.13u", "ng": "1"})
VARIANTS["pk"] = ("pmos", {"w": f"{FP * LATCH:g}u", "l": "0.13u", "ng": "1"})
VARIANTS["pk2"] = ("pmos", {"w": f"{2 * FP * LATCH:g}u", "l": "0.13u", "ng": "2"})

drawing = Drawing("autora_lobuf", VARIANTS)
box, place, label, via, stack = drawing.box, drawing.place, drawing.label, drawing.via, drawing.stack

# chain geometry in the b frame: x' from the chain's inner edge, which sits XD from the axis
XD = DECAP_W + 0.6 + 0.6 + 0.5
SPINE_VSS, SPINE_VDD = 0.8, 2.2       # metal2
SPINE_VDDA = 3.4                      # metal3, clear of the other spines' stacks to the plates
BIAS = (3.3, 4.8, 6.3)                # inner resistors' left edges: the replica's, the second and first pmos gates'
INNER = 7.8                           # oa4
COLUMN = 9.0                          # the devices' inner edge
TRACK = (14.5, 15.6)                  # outer tracks on metal3
FOLDS = (16.7, 18.2, 19.7, 21.2)      # folded feedback resistors' left edges: output halves, then gate halves
PLATE = 22.9                          # stacks up to the first column's top plates
CAPS = (24.5, 38.6)                   # the two columns of coupling caps: nmos gates, pmos gates
GAP_STACK = 37.0                      # stacks up to the second column's top plates, 1.64 um from the first
UP = 22.1                             # where the pmos gates go up to metal4
ROWS = (0.6, 12.4, 24.2)              # the caps' lower edges, a row for each ac-coupled stage
GAP = 0.7                             # tap to device
BAND, SPLIT = 1.0, 2.6                # the gate bar between the devices; two bars for split gates
TAP_W = 5.0
DECAP_Y = 4.0                         # the mims' lower edge, over the supply resistor
WELL_DIODE = 12.5                     # antenna diodes beside the class a pmos, in its well
PLATES_VSS = (6.0, 16.0, 30.0)        # spine stacks to the decoupling's top plate
PLATES_VDD = (14.0, 24.0, 40.0)       # and to its bottom plate


def x(side, offset):
    return side * (XD + offset)


def drawn(name, w, y, side, offset):
    """A kit cell of active width w whose inner edge is x' in the frame of side (+1 b, -1 a); its left edge."""
    left = XD + offset if side > 0 else -(XD + offset + w)
    place(name, left, y)
    return left


def vertical(side, offset, y1, y2, layer="M3"):
    box(layer, x(side, offset) - 0.4, min(y1, y2) - 0.3, x(side, offset) + 0.4, max(y1, y2) + 0.3)


def across(side, layer, offset1, offset2, y, half=0.3):
    box(layer, x(side, offset1), y - half, x(side, offset2), y + half)


def bar(left, fingers, y1, y2, contact):
    """Poly across the gate ends from y1 to y2, a contact on each finger at contact, and its metal1."""
    box("GatPoly", left + 0.25, y1, left + 0.56 + PITCH * (fingers - 1), y2)
    for k in range(fingers):
        xc = left + 0.405 + PITCH * k
        box("Cont", xc - 0.08, contact - 0.08, xc + 0.08, contact + 0.08)
    box("M1", left + 0.275, contact - 0.135, left + 0.535 + PITCH * (fingers - 1), contact + 0.135)


def stripe(side, role):
    """The x of a device's stripe counted from the inner edge, every device's inner edge at x' = COLUMN."""
    return x(side, COLUMN + 0.15 + PITCH * role)


def drains(side, low, high, y_low, y_high, out):
    """Drains up on metal2, a via1 at y_low on the lower device's (low fingers) and at y_high on the upper's
    (high fingers), each run reaching the output bar at out where one device has no such stripe."""
    found = []
    for role in range(1, max(low, high) + 1, 2):
        xk = stripe(side, role)
        found.append(xk)
        ends = [yc for yc, fingers in ((y_low, low), (y_high, high)) if role <= fingers]
        for yc in ends:
            box("M1", xk - 0.145, yc - 0.15, xk + 0.145, yc + 0.15)
            box("V1", xk - 0.095, yc - 0.095, xk + 0.095, yc + 0.095)
        box("M2", xk - 0.15, min(ends + [out]) - 0.3, xk + 0.15, max(ends + [out]) + 0.3)
    return found


def sources(side, fingers, y_from, y_to):
    """Metal1 from each source stripe of a device of that many fingers, from height y_from to y_to."""
    for role in range(0, fingers + 1, 2):
        xk = stripe(side, role)
        box("M1", xk - 0.08, y_from, xk + 0.08, y_to)


def stage(side, y, fingers, flipped, split, small=False):
    """One inverter: lower device at y, gate bar or bars, upper device; fingers is {"n": count, "p": count}.

    Returns the lower device's gate height, the upper device's (the same unless split), the output bar's height,
    the top and the drains.
    """
    lower, upper = ("p", "n") if flipped else ("n", "p")
    height = {"n": FN * LATCH, "p": FP * LATCH} if small else {"n": FN, "p": FP}
    names = {kind: (f"{kind}k{count if count > 1 else ''}" if small else f"{kind}{count}")
             for kind, count in fingers.items()}
    low_top = y + height[lower]
    high = low_top + (SPLIT if split else BAND)
    top = high + height[upper]
    left = {lower: drawn(names[lower], 0.3 + PITCH * fingers[lower], y, side, COLUMN),
            upper: drawn(names[upper], 0.3 + PITCH * fingers[upper], high, side, COLUMN)}
    centre = (low_top + high) / 2
    if split:
        bar(left[lower], fingers[lower], low_top + 0.1, low_top + 0.55, low_top + 0.315)
        bar(left[upper], fingers[upper], high - 0.55, high - 0.1, high - 0.315)
        gates = (low_top + 0.315, high - 0.315)
    else:
        wide = max(fingers, key=fingers.get)
        bar(left[wide], fingers[wide], low_top + 0.1, high - 0.1, centre)
        gates = (centre,) * 2
    found = drains(side, fingers[lower], fingers[upper], y + height[lower] / 2, high + height[upper] / 2, centre)
    sources(side, fingers[lower], y - GAP - 0.1, y)
    sources(side, fingers[upper], top, top + GAP + 0.1)
    return gates[0], gates[1], centre, top, found


def gate_to(side, y, target, half=0.135):
    """A gate bar's metal1 out to x' = target, either side of the devices."""
    box("M1", x(side, COLUMN + 0.3), y - half, x(side, target), y + half)


def output_to(side, y, target, found):
    ends = found + [x(side, target)]
    box("M2", min(ends) - 0.15, y - 0.3, max(ends) + 0.15, y + 0.3)


def resistor(side, name, offset, near, length):
    """A resistor whose lower contact is at height near; the x' of its contacts and the height of its upper one."""
    drawn(name, 0.5, near + 0.28, side, offset)
    return offset + 0.25, near + 0.28 + length + 0.28


def fold(side, column, output, gate):
    """A feedback resistor in two halves side by side, output half first, joined by metal1 at the top."""
    near, top_output = resistor(side, "rppd_h", FOLDS[column], output, 20.0)
    far, top_gate = resistor(side, "rppd_h", FOLDS[column + 1], gate, 20.0)
    return near, far, (top_output, top_gate)


def strap(side, near, far, tops):
    box("M1", x(side, near - 0.23), min(tops) - 0.15, x(side, far + 0.23), max(tops) + 0.15)


def plate(side, offset, y, reach):
    """A stack from metal4 up to a top plate at x' = offset, and its top metal1 over to x' = reach."""
    stack(x(side, offset), y, "M4", "TM1")
    box("TM1", x(side, offset), y - 0.82, x(side, reach), y + 0.82)


def diode(side, offset, y, gate):
    """An antenna diode in a pmos's well centred at x' = offset, height y, and metal3 over to a gate bar at height gate."""
    drawn("diode", 0.78, y - 0.39, side, offset - 0.39)
    box("M1", x(side, offset) - 0.4, y - 0.4, x(side, offset) + 0.4, y + 0.4)
    stack(x(side, offset), y, "M1", "M3")
    vertical(side, offset, y, gate)
    stack(x(side, offset), gate, "M1", "M3")


def class_a(side, out, feedback, found, row, gate_n, gate_half, well, gate_p, bias, bias_below=0.0):
    """A class a stage's output to the next row's plates, its nmos gate to its feedback resistor, diode and cap,
    and its pmos gate to its bias resistor (whose contact lies bias_below under the bar) and its cap."""
    output_to(side, out, feedback, found)
    stack(x(side, feedback), out, "M1", "M5")
    vertical(side, feedback, out, row - 0.1, "M5")
    across(side, "M5", feedback, CAPS[0], row - 0.1)

    gate_to(side, gate_n, gate_half)
    diode(side, WELL_DIODE, well, gate_n)
    stack(x(side, gate_half), gate_n, "M1", "M4")
    across(side, "M4", gate_half, PLATE, gate_n)
    plate(side, PLATE, gate_n, CAPS[0] + 1.0)

    gate_to(side, gate_p, bias)
    if bias_below:
        box("M1", x(side, bias - 0.15), gate_p - bias_below, x(side, bias + 0.15), gate_p)
    gate_to(side, gate_p, UP)
    stack(x(side, UP), gate_p, "M1", "M4")
    across(side, "M4", UP, GAP_STACK, gate_p)
    plate(side, GAP_STACK, gate_p, CAPS[1] + 1.0)


def chain(side):
    # taps and inverters from the bottom, each tap row shared by the stages either side of it; the first two
    # stages' pmos share a well on vdda, away from the drivers' supply current
    y = 1.0
    taps, bands, nwells, wells = [], [], [], []
    for index, (fingers, kind) in enumerate(STAGES):
        tap = "ntap" if index % 2 else "ptap"
        spine = SPINE_VSS if tap == "ptap" else SPINE_VDDA if index == 1 else SPINE_VDD
        drawn(tap, TAP_W, y, side, COLUMN - 0.3)
        taps.append((tap, y, spine))
        y += 1.0 + GAP
        flipped = index % 2 == 1
        low_gate, high_gate, centre, y_top, found = stage(side, y, {"n": fingers, "p": fingers}, flipped,
                                                          kind == "split")
        bands.append((low_gate, high_gate, centre, found))
        wells.append(y + FP / 2 if flipped else y_top - FP / 2)
        if flipped:
            nwells.append((y - GAP - 1.0 - 0.24, y + FP + 0.31))
        else:
            nwells.append((y_top - FP - 0.31, y_top + GAP + 1.0 + 0.24))
        y = y_top + GAP
    drawn("ntap", TAP_W, y, side, COLUMN - 0.3)
    taps.append(("ntap", y, SPINE_VDD))

    # this phase's half of the latch over the driver's n-tap, pmos below in the driver's well, then a substrate
    # tap row
    y_latch = y + 1.0 + GAP
    latch, _, _, y_top, latch_found = stage(side, y_latch, {"n": 1, "p": 2 if side > 0 else 1}, True, False,
                                            small=True)
    nwells.append((y - 0.24, y_latch + FP * LATCH + 0.31))
    y = y_top + GAP
    drawn("ptap", TAP_W, y, side, COLUMN - 0.3)
    taps.append(("ptap", y, SPINE_VSS))

    # the pmos bias replica in a vdda well of its own, its gate bar below it and its drain down to the bar;
    # the well keeps the 1.8 um the kit asks between wells on different nets
    y_replica = y + 1.0 + GAP + BAND
    left = drawn("replica", 0.81, y_replica, side, COLUMN)
    gate_replica = y_replica - BAND / 2
    bar(left, 1, y_replica - BAND + 0.1, y_replica - 0.1, gate_replica)
    drains(side, 1, 1, gate_replica, y_replica + FP / 2, gate_replica)
    sources(side, 1, y_replica + FP, y_replica + FP + GAP + 0.1)
    y = y_replica + FP + GAP
    drawn("ntap", TAP_W, y, side, COLUMN - 0.3)
    taps.append(("ntap", y, SPINE_VDDA))
    nwells.append((y_replica - 0.31, y + 1.0 + 0.24))
    top = y + 1.0 + 1.5
    cross = (y + 0.3, y + 1.5)
    rail = (cross[0] + cross[1]) / 2
    for low, high in nwells:
        box("NWell", x(side, COLUMN - 0.55), low, x(side, COLUMN + TAP_W - 0.05), high)

    # supply spines at the inner edge, the tap rows out to them: vss and vdd on metal2, vdda on metal3 up to
    # its run over the axis, which passes between the latch's two metal4 crossings
    for _, y0, spine in taps:
        box("M1", x(side, spine - 0.4), y0 + 0.03, x(side, COLUMN), y0 + 0.97)
        stack(x(side, spine), y0 + 0.5, "M1", "M3" if spine == SPINE_VDDA else "M2")
    for spine, plates in ((SPINE_VSS, PLATES_VSS), (SPINE_VDD, PLATES_VDD)):
        ys = [y0 + 0.5 for _, y0, tied in taps if tied == spine] + list(plates)
        box("M2", x(side, spine) - 0.5, min(ys) - 0.3, x(side, spine) + 0.5, max(ys) + 0.3)
    ys = [y0 + 0.5 for _, y0, tied in taps if tied == SPINE_VDDA]
    box("M3", x(side, SPINE_VDDA) - 0.4, min(ys) - 0.3, x(side, SPINE_VDDA) + 0.4, rail + 0.25)
    box("M3", x(side, SPINE_VDDA + 0.4), rail - 0.25, 0.0, rail + 0.25)

    (n1, p1, out1, s1), (p2, n2, out2, s2), (g3, _, out3, s3), (g4, _, out4, s4), (g5, _, out5, s5) = bands
    t1, t2 = TRACK

    # coupling caps beside their stages: nmos gates in the first column, pmos gates in the second
    for row, count in zip(ROWS, (2, 2, 1)):
        for column in range(count):
            drawn("cmim", CAP, row, side, CAPS[column])
    for row, y0 in zip(ROWS[:2], (8.0, 20.0)):
        across(side, "M5", CAPS[0] + CAP + 0.4, CAPS[1] - 0.4, y0, 0.5)

    # feedback resistors folded beside their stages; the self-biased stage's sits over the first one
    f1, g1, tops1 = fold(side, 0, out1, n1)
    f2, g2, tops2 = fold(side, 2, out2, n2)
    folded3 = max(tops1) + 1.3
    f3, g3_end, tops3 = fold(side, 0, folded3, folded3 + 1.0)
    strap(side, f1, g1, tops1)
    strap(side, f2, g2, tops2)
    strap(side, f3, g3_end, tops3)

    # pmos gate bias resistors on the inner side, the replica's between them and the vss spine
    b1, top_b1 = resistor(side, "rppd", BIAS[2], p1, 40.0)
    b2, top_b2 = resistor(side, "rppd", BIAS[1], p2 - 1.0, 40.0)
    vss_tap = taps[2][1] + 0.5
    r_bias, top_bias = resistor(side, "rppd_r", BIAS[0], vss_tap, 27.5)

    class_a(side, out1, f1, s1, ROWS[1], n1, g1, wells[0], p1, b1)
    class_a(side, out2, f2, s2, ROWS[2], n2, g2, wells[1], p2, b2, bias_below=1.0)

    # stage 3, self-biased: output and gate up the two tracks to its resistor, the gate over to the third cap
    output_to(side, out3, t1, s3)
    via(1, x(side, t1), out3)
    vertical(side, t1, out3, g4)
    via(2, x(side, t1), folded3)
    across(side, "M4", t1, f3, folded3)
    stack(x(side, f3), folded3, "M1", "M4")
    gate_to(side, g3, t2)
    stack(x(side, t2), g3, "M1", "M3")
    vertical(side, t2, g3, ROWS[2] + 6.3)
    via(2, x(side, t2), folded3 + 1.0)
    across(side, "M4", t2, g3_end, folded3 + 1.0)
    stack(x(side, g3_end), folded3 + 1.0, "M1", "M4")
    via(2, x(side, t2), ROWS[2] + 6.3)
    across(side, "M4", t2, PLATE, ROWS[2] + 6.3)
    plate(side, PLATE, ROWS[2] + 6.3, CAPS[0] + 1.0)

    # the dc-coupled taper: the predriver's gate on the first track, its output in to the inner track
    gate_to(side, g4, t1)
    stack(x(side, t1), g4, "M1", "M3")
    output_to(side, out4, INNER, s4)
    via(1, x(side, INNER), out4)
    vertical(side, INNER, out4, g5)
    gate_to(side, g5, INNER)
    stack(x(side, INNER), g5, "M1", "M3")

    # the latch: its gate from this phase's predriver output, its output across the axis on metal4 to the other's
    gate_to(side, latch, INNER)
    stack(x(side, INNER), latch, "M1", "M3")
    vertical(side, INNER, g5, max(cross))
    output_to(side, latch, CROSS, latch_found)
    stack(x(side, CROSS), latch, "M2", "M4")
    height = cross[side > 0]
    vertical(side, CROSS, latch, height, "M4")
    box("M4", x(side, CROSS), height - 0.3, x(-side, INNER), height + 0.3)
    stack(x(-side, INNER), height, "M3", "M4")

    # the driver's output up the first track to its pin on metal5 at the top edge
    output_to(side, out5, t1, s5)
    via(1, x(side, t1), out5)
    vertical(side, t1, out5, top - 1.0)
    stack(x(side, t1), top - 1.0, "M3", "M5")
    box("M5", x(side, t1) - 0.5, top - 1.3, x(side, t1) + 0.5, top)
    label("M5", "LOB" if side > 0 else "LOA", x(side, t1), top - 0.3)
    label("M5", "LOIN" if side > 0 else "LOIP", x(side, CAPS[0] + 5.0), 0.2)

    # pmos bias: the replica's gate in to a metal2 spine that joins the far ends of the three inner resistors
    gate_to(side, gate_replica, b2, 0.14)
    stack(x(side, b2), gate_replica, "M1", "M2")
    ends = (top_bias, top_b1, top_b2)
    box("M2", x(side, b2) - 0.15, min(ends), x(side, b2) + 0.15, max(ends))
    for end, column in ((top_bias, r_bias), (top_b1, b1), (top_b2, b2)):
        stack(x(side, column), end, "M1", "M2")
        across(side, "M2", column, b2, end)

    # spines to the decoupling plates: vss to the top plate, vdd to the bottom plate
    for y0 in PLATES_VSS:
        stack(x(side, SPINE_VSS), y0, "M2", "TM1")
        box("TM1", x(side, SPINE_VSS), y0 - 0.82, x(side, -2.0), y0 + 0.82)
    for y0 in PLATES_VDD:
        stack(x(side, SPINE_VDD), y0, "M2", "M5")
        box("M5", x(side, SPINE_VDD), y0 - 0.5, x(side, -1.0), y0 + 0.5)
    return rail


for side in (-1, 1):
    rail = chain(side)
label("M3", "VDDA", 0.0, rail)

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
