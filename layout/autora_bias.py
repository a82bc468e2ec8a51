"""Layout of autora_bias: the bias core and the VREF buffer in a strip on the quad's side, the MIM arrays beside it.

python3 layout/autora_bias.py writes build/gds/autora_bias.gds.
"""

from kit import Drawing

OUT = "build/gds/autora_bias.gds"

VARIANTS = {
    "tail": ("pmos", {"w": "880u", "l": "0.35u", "ng": "44"}),
    "pair_half": ("pmos", {"w": "240u", "l": "0.35u", "ng": "12"}),
    "load": ("nmos", {"w": "32u", "l": "1u", "ng": "4"}),
    "out_n": ("nmos", {"w": "10u", "l": "0.13u", "ng": "2"}),
    "out_p": ("pmos", {"w": "30u", "l": "0.13u", "ng": "6"}),
    "ob_diode": ("pmos", {"w": "2u", "l": "0.13u", "ng": "1"}),
    "mirror": ("nmos", {"w": "4u", "l": "1u", "ng": "1"}),
    "mirror_2": ("nmos", {"w": "8u", "l": "1u", "ng": "2"}),
    "mirror_half": ("nmos", {"w": "2u", "l": "1u", "ng": "1"}),
    "cascode": ("nmos", {"w": "8u", "l": "0.5u", "ng": "2"}),
    "cascode_bias": ("nmos", {"w": "4u", "l": "0.5u", "ng": "1"}),
    "source": ("pmos", {"w": "20u", "l": "0.35u", "ng": "1"}),
    "replica_n": ("nmos", {"w": "5u", "l": "0.13u", "ng": "1"}),
    "replica_p": ("pmos", {"w": "2.5u", "l": "0.13u", "ng": "1"}),
    "r_unit": ("rppd", {"w": "0.5u", "l": "9.9u", "b": "0"}),
    "r_load": ("rppd", {"w": "0.5u", "l": "38.86u", "b": "0"}),
    "r_ob": ("rppd", {"w": "0.5u", "l": "49.75u", "b": "0"}),
    "r_out": ("rppd", {"w": "0.5u", "l": "20u", "b": "0"}),
    "r_esr": ("rppd", {"w": "8.7u", "l": "0.5u", "b": "0"}),
    "diode": ("dpantenna", {"w": "0.78u", "l": "0.78u"}),
    "c_unit": ("cmim", {"w": "70u", "l": "70u"}),
    "c_out": ("cmim", {"w": "36u", "l": "36u"}),
    "ptap_wide": ("ptap1", {"w": "30u", "l": "1u"}),
    "ptap": ("ptap1", {"w": "6u", "l": "1u"}),
    "ptap_side": ("ptap1", {"w": "1u", "l": "8u"}),
    "ptap_replica": ("ptap1", {"w": "1u", "l": "2u"}),  # the nmos replica's own tie (LU.b)
    "ntap_tail": ("ntap1", {"w": "32u", "l": "1u"}),
    "ntap_pair": ("ntap1", {"w": "42u", "l": "1u"}),
    "ntap": ("ntap1", {"w": "8u", "l": "1u"}),
    "ntap_side": ("ntap1", {"w": "1u", "l": "20u"}),
}

drawing = Drawing("autora_bias", VARIANTS)
box, place, label, via, stack = drawing.box, drawing.place, drawing.label, drawing.via, drawing.stack


class Mos:
    """A placed kit transistor: its source/drain stripes, gate fingers and gate bar."""

    def __init__(self, variant, x, y, fingers, finger, length):
        place(variant, x, y)
        self.x, self.y, self.n, self.l = x, y, fingers, length
        self.pitch = length + 0.38
        self.top = y + finger

    def sx(self, k):
        return self.x + 0.15 + self.pitch * k

    def gx(self, k):
        return self.x + 0.34 + self.l / 2 + self.pitch * k

    def bar(self, up=True, diode=None, reach=()):
        """Poly bar with a contact on each finger and its Metal1; diode joins that stripe to it. Returns its y."""
        sign, edge = (1, self.top) if up else (-1, self.y)
        left, right = self.x + 0.25, self.x + 0.43 + self.l + self.pitch * (self.n - 1)
        box("GatPoly", left, edge + sign * 0.1, right, edge + sign * 0.55)
        for k in range(self.n):
            box("Cont", self.gx(k) - 0.08, edge + sign * 0.24, self.gx(k) + 0.08, edge + sign * 0.40)
        xs = [self.gx(0) - 0.13, self.gx(self.n - 1) + 0.13, *reach]
        if diode is not None:
            xs.append(self.sx(diode) - 0.08)
            xs.append(self.sx(diode) + 0.08)
            box("M1", self.sx(diode) - 0.08, edge, self.sx(diode) + 0.08, edge + sign * 0.2)
        box("M1", min(xs), edge + sign * 0.18, max(xs), edge + sign * 0.45)
        return edge + sign * 0.315

    def gate_via(self, x, up=True, lift=1.0):
        """A stub from the gate bar to a Metal2 pad beyond it."""
        sign, edge = (1, self.top) if up else (-1, self.y)
        y = edge + sign * lift
        box("M1", x - 0.15, min(edge + sign * 0.3, y), x + 0.15, max(edge + sign * 0.3, y))
        via(0, x, y)
        return y

    def strap(self, y, stripes, x1=None, x2=None):
        """Metal2 over the row at y with a Via1 on each listed stripe."""
        xs = [self.sx(k) for k in stripes]
        for x in xs:
            cut(x, y)
        box("M2", min(xs + [x1 if x1 is not None else xs[0]]) - 0.15, y - 0.3,
            max(xs + [x2 if x2 is not None else xs[-1]]) + 0.15, y + 0.3)


def cut(x, y):
    box("V1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("M1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box("M2", x - 0.15, y - 0.3, x + 0.15, y + 0.3)


def wire(layer, x1, y1, x2, y2, width=None):
    """A straight wire of one metal between two points on one axis."""
    half = (width or (0.3 if layer == "M1" else 0.6 if layer == "M2" else 0.8)) / 2
    if y1 == y2:
        box(layer, min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half)
    else:
        box(layer, x1 - half, min(y1, y2) - half, x1 + half, max(y1, y2) + half)


EVEN = lambda n: range(0, n + 1, 2)  # noqa: E731
ODD = lambda n: range(1, n + 1, 2)  # noqa: E731


# mim arrays: 70 um units on one Metal5 sheet at VSS, each group's top plates joined on TopMetal1
XA, PITCH = 84.0, 71.2
ROWS, COLUMNS = 5, 4


def group(row, column):
    if row == 0:
        return "VDD"
    if row == 1 or (row == 2 and column < 2):
        return "f"
    return "vesr"


for row in range(ROWS):
    for column in range(COLUMNS):
        x, y = XA + 0.6 + PITCH * column, 0.6 + PITCH * row
        place("c_unit", x, y)
        if column + 1 < COLUMNS and group(row, column + 1) == group(row, column):
            box("TM1", x + 69.0, y + 0.35, x + PITCH + 1.0, y + 69.65)
        if row + 1 < ROWS and group(row + 1, column) == group(row, column):
            box("TM1", x + 0.35, y + 69.0, x + 69.65, y + PITCH + 1.0)
box("M5", XA, 0.0, XA + COLUMNS * PITCH, ROWS * PITCH)

# each group leaves by a TopMetal1 tab on the strip's side, which no other net crosses
TAB_X = 81.0
TAB_Y = {"VDD": 35.6, "f": 106.8, "vesr": 249.2}
for name, y in TAB_Y.items():
    box("TM1", TAB_X - 1.0 if name != "VDD" else 77.5, y - 2.0, XA + 2.0, y + 2.0)
stack(TAB_X, TAB_Y["f"], "M3", "TM1")
stack(TAB_X, TAB_Y["vesr"], "M1", "TM1")

# vdd: a TopMetal2 spine from the decoupling row to the north
SPINE = 79.0
box("TM2", SPINE - 1.5, TAB_Y["VDD"] - 2.0, SPINE + 1.5, 354.0)
via(5, SPINE, TAB_Y["VDD"])

# vss: Metal4 beside the array, tied to its sheet by Metal5 tabs
VSS_X = 83.0
wire("M4", VSS_X, 3.0, VSS_X, 352.0)
for y in (3.0, 89.8, 180.0, 300.0, 351.0):
    box("M5", VSS_X - 0.4, y - 1.0, XA + 0.5, y + 1.0)
    via(3, VSS_X, y)
# the bias caps' sheet joins the array's along the south edge
box("M5", 0.0, 0.0, XA, 2.0)


# output filters: 2 pf on each bias output beside its pin on the quad's side, 10 kohm from its replica
OUTPUTS = [("VBPB", "rp"), ("VBPA", "rp"), ("VBNB", "rn"), ("VBNA", "rn")]
RAIL = {"rn": 44.0, "rp": 45.5}
for k, (name, rail) in enumerate(OUTPUTS):
    y0 = 0.6 + 37.2 * k
    yc = y0 + 18.0
    place("c_out", 0.6, y0)
    label("TM1", name, 2.0, yc)
    box("TM1", 35.0, yc - 1.0, 40.6, yc + 1.0)
    stack(39.8, yc, "M1", "TM1")
    place("r_out", 41.5, yc + 0.28)
    wire("M1", 39.8, yc, 41.75, yc)
    top = yc + 20.56
    wire("M1", 41.75, top, RAIL[rail], top)
    stack(RAIL[rail], top, "M1", "M3")
for rail, y1, y2 in (("rn", 113.56, 190.0), ("rp", 39.16, 176.6)):
    wire("M3", RAIL[rail], y1, RAIL[rail], y2)


# vref divider: 11 top (t) and 8 bottom (b) units interleaved about the middle, a dummy at each end
ORDER = "tbtbttbtbtbtbttbtbt"
R_X, R_Y, R_L = 49.0, 95.0, 9.9
TOP_END, BOTTOM_END = R_Y + R_L + 0.28, R_Y - 0.28
TRACK = {("t", 1): TOP_END + 1.2, ("b", 1): TOP_END + 2.4, ("t", 0): BOTTOM_END - 1.2, ("b", 0): BOTTOM_END - 2.4}
F_TOP, VDD_LINE, VSS_LINE, F_BOTTOM = TOP_END + 3.6, BOTTOM_END - 3.7, BOTTOM_END - 4.9, BOTTOM_END - 6.1


def unit_x(index):
    return R_X + 1.5 * (index + 1) + 0.25


for index in range(-1, len(ORDER) + 1):
    place("r_unit", unit_x(index) - 0.25, R_Y)


def end_to(index, upper, y):
    """Metal1 from a unit's end to a track, and a cut there."""
    start = TOP_END if upper else BOTTOM_END
    wire("M1", unit_x(index), start, unit_x(index), y)
    cut(unit_x(index), y)


for kind in "tb":
    chain = [i for i, c in enumerate(ORDER) if c == kind]
    if kind == "b":
        chain.reverse()
    upper = True
    for a, b in zip(chain, chain[1:]):
        y = TRACK[(kind, int(upper))]
        end_to(a, upper, y)
        end_to(b, upper, y)
        wire("M2", unit_x(a), y, unit_x(b), y)
        upper = not upper
    first, last = chain[0], chain[-1]
    if kind == "t":
        end_to(first, False, VDD_LINE)
        end_to(last, True, F_TOP)
    else:
        end_to(first, False, F_BOTTOM)
        end_to(last, False, VSS_LINE)
for index, side in ((-1, -1), (len(ORDER), 1)):
    x = unit_x(index) + side * 0.7
    box("M1", min(x, unit_x(index)) - 0.15, BOTTOM_END - 0.15, max(x, unit_x(index)) + 0.15, BOTTOM_END + 0.15)
    box("M1", min(x, unit_x(index)) - 0.15, TOP_END - 0.15, max(x, unit_x(index)) + 0.15, TOP_END + 0.15)
    wire("M1", x, BOTTOM_END, x, TOP_END)
    end_to(index, False, VSS_LINE)
wire("M2", unit_x(0), VDD_LINE, SPINE, VDD_LINE)
stack(SPINE, VDD_LINE, "M2", "TM2")
wire("M2", unit_x(-1), VSS_LINE, VSS_X, VSS_LINE)
stack(VSS_X, VSS_LINE, "M2", "M4")
F_X = 47.0
wire("M2", unit_x(len(ORDER) - 2), F_BOTTOM, TAB_X, F_BOTTOM)
wire("M2", F_X, F_TOP, TAB_X, F_TOP)
wire("M3", TAB_X, F_BOTTOM, TAB_X, F_TOP)
via(1, TAB_X, F_BOTTOM)
via(1, TAB_X, F_TOP)
via(1, F_X, F_TOP)
wire("M3", F_X, F_TOP, F_X, 324.9)


# the strip's channel: one Metal3 riser a net, Metal2 across
PB_X, OB_X, VREF_X, ITIA_X, PG_X = 38.5, 40.0, 41.5, 42.85, 48.5


# reference mirror, l = 1 um, gates on one bar
m0 = Mos("mirror", 4.0, 160.0, 1, 4, 1.0)
mpb = Mos("mirror", 7.0, 160.0, 1, 4, 1.0)
mob = Mos("mirror", 10.0, 160.0, 1, 4, 1.0)
mitia = Mos("mirror_2", 13.0, 160.0, 2, 4, 1.0)
mrps = Mos("mirror_half", 17.5, 162.0, 1, 2, 1.0)
mcb = Mos("mirror", 21.0, 160.0, 1, 4, 1.0)
iref_y = m0.bar(diode=1, reach=(0.3, mrps.gx(0) + 0.13))
for device in (mpb, mob, mitia, mrps):
    device.bar()
mcb.bar(diode=1, reach=(21.02,))
label("M1", "IREF", 0.5, iref_y)
box("M1", mrps.sx(0) - 0.08, 160.5, mrps.sx(0) + 0.08, 162.0)
for device in (m0, mpb, mob, mitia, mcb):
    device.strap(160.7, EVEN(device.n), x1=4.0, x2=21.3)
cut(mrps.sx(0), 160.7)
place("ptap_wide", 3.0, 157.0)
cut(5.0, 157.5)
wire("M2", 5.0, 157.5, 5.0, 160.7)
wire("M2", 5.0, 157.5, VSS_X, 157.5)
stack(VSS_X, 157.5, "M2", "M4")

# cascodes for itia, and their gate's diode stack
mcas = Mos("cascode", 13.0, 167.0, 2, 4, 0.5)
mct = Mos("cascode_bias", 21.0, 167.0, 1, 4, 0.5)
mcas.bar(reach=(mct.gx(0) + 0.13,))
mct.bar(diode=1)
box("M1", mct.sx(0) - 0.08, 164.3, mct.sx(0) + 0.08, 167.0)
cut(mitia.sx(1), 162.8)
wire("M2", mitia.sx(1), 162.8, mitia.sx(1), 167.6)
mcas.strap(167.6, EVEN(2))
cut(mcas.sx(1), 170.0)
wire("M2", mcas.sx(1), 170.0, ITIA_X, 170.0)
stack(ITIA_X, 170.0, "M2", "M4")
wire("M4", ITIA_X, 170.0, ITIA_X, 355.6)
label("M4", "ITIA", ITIA_X, 355.6)

# pmos sources from pb, and the pmos replica beside the nmos one
box("NWell", 2.0, 173.2, 14.2, 199.5)
place("ntap_side", 2.4, 176.0)
mpd = Mos("source", 4.0, 176.0, 1, 20, 0.35)
mrns = Mos("source", 6.5, 176.0, 1, 20, 0.35)
mcs = Mos("source", 9.0, 176.0, 1, 20, 0.35)
mrp = Mos("replica_p", 12.5, 176.0, 1, 2.5, 0.13)
mrn = Mos("replica_n", 15.5, 176.0, 1, 5, 0.13)
mpd.bar(up=False, diode=1, reach=(mcs.gx(0) + 0.13,))
mrns.bar(up=False)
mcs.bar(up=False)
mrp.bar(up=False, diode=1)
mrn.bar(diode=1)
# a substrate tie beside the nmos replica, whose far end is over 20 um from the mirror's (LU.b), to vss on Metal2
place("ptap_replica", 18.0, 179.0)
cut(18.5, 180.0)
wire("M2", 18.5, 180.0, VSS_X, 180.0)
stack(VSS_X, 180.0, "M2", "M4")
for device in (mpd, mrns, mcs):
    device.strap(195.0, [0], x1=2.9, x2=9.3)
cut(2.9, 195.0)
place("ntap", 4.0, 197.5)
cut(5.0, 198.0)
wire("M2", 5.0, 195.0, 5.0, 198.0)
wire("M2", 5.0, 198.0, SPINE, 198.0)
stack(SPINE, 198.0, "M2", "TM2")

# pb
cut(mpb.sx(1), 162.8)
y = mpd.gate_via(8.5, up=False, lift=1.2)
wire("M2", mpb.sx(1), 162.8, mpb.sx(1), y)
wire("M2", mpb.sx(1), y, PB_X, y)
via(1, PB_X, y)
wire("M3", PB_X, y, PB_X, 329.0)

# ob
cut(mob.sx(1), 161.8)
wire("M2", mob.sx(1), 161.8, OB_X, 161.8)
via(1, OB_X, 161.8)
wire("M3", OB_X, 161.8, OB_X, 343.0)

# rn
cut(mrns.sx(1), 190.0)
wire("M2", mrns.sx(1), 190.0, RAIL["rn"], 190.0)
via(1, RAIL["rn"], 190.0)
y = mrn.gate_via(16.0)
wire("M2", 16.0, y, 16.0, 190.0)

# vc
cut(mcs.sx(1), 186.0)
via(1, mcs.sx(1), 186.0)
wire("M3", mcs.sx(1), 186.0, mcs.sx(1), 172.0)
via(1, mcs.sx(1), 172.0)
y = mcas.gate_via(16.0)
wire("M2", mcs.sx(1), 172.0, 16.0, 172.0)

# rp
cut(mrps.sx(1), 163.3)
via(1, mrps.sx(1), 163.3)
wire("M3", mrps.sx(1), 163.3, mrps.sx(1), 176.6)
via(1, mrps.sx(1), 176.6)
cut(mrp.sx(1), 176.6)
wire("M2", mrp.sx(1), 176.6, RAIL["rp"], 176.6)
via(1, RAIL["rp"], 176.6)

# vref to the replicas' sources
cut(mrp.sx(0), 177.8)
cut(mrn.sx(0), 177.8)
wire("M2", mrp.sx(0), 177.8, VREF_X, 177.8)
via(1, VREF_X, 177.8)
wire("M3", VREF_X, 177.8, VREF_X, 355.6)
label("M3", "VREF", VREF_X, 355.6)


# buffer tail, 44 fingers
tail = Mos("tail", 4.0, 330.0, 44, 20, 0.35)
tail.bar(up=False)
tail.strap(348.8, EVEN(44), x1=2.9, x2=37.5)
tail.strap(331.2, ODD(44))
box("NWell", 2.0, 327.7, 38.3, 353.4)
for x in (2.4, 37.0):
    place("ntap_side", x, 330.0)
    cut(x + 0.5, 348.8)
place("ntap_tail", 4.2, 351.6)
for x in (6.0, 12.0, 18.0, 24.0, 30.0, 35.0):
    cut(x, 352.1)
wire("M2", 3.5, 352.1, SPINE, 352.1)
stack(SPINE, 352.1, "M2", "TM2")
label("M2", "VDD", 20.0, 352.1)
for k in (0, 44):
    wire("M2", tail.sx(k), 348.8, tail.sx(k), 352.1)
y = tail.gate_via(tail.gx(43), up=False)
wire("M2", tail.gx(43), y, PB_X, y)
via(1, PB_X, y)

# input pair, common centroid a b b a in its own well at the tail node
A1 = Mos("pair_half", 4.0, 302.0, 12, 20, 0.35)
B1 = Mos("pair_half", 15.26, 302.0, 12, 20, 0.35)
B2 = Mos("pair_half", 26.52, 302.0, 12, 20, 0.35)
A2 = Mos("pair_half", 37.78, 302.0, 12, 20, 0.35)
box("NWell", 3.2, 299.2, 47.6, 323.6)
# well ties between the halves
for x in (13.66, 24.92, 36.18):
    place("ntap_side", x, 302.0)
    cut(x + 0.5, 320.8)
A1.bar()
A2.bar()
B1.bar(reach=(B2.gx(11) + 0.13,))
B2.bar()
for half in (A1, B1, B2, A2):
    half.strap(320.8, EVEN(12))
    half.strap(312.0 if half in (A1, A2) else 303.2, ODD(12))
wire("M2", A1.x, 320.8, A2.x + 9.06, 320.8)
wire("M2", A1.sx(1), 312.0, A2.sx(11), 312.0)
wire("M2", B1.sx(1), 303.2, B2.sx(11), 303.2)
place("ntap_pair", 4.2, 299.8)
for x in (9.5, 30.5):
    cut(x, 300.3)
    via(1, x, 300.3)
    via(1, x, 320.8)
    via(1, x, 331.2)
    wire("M3", x, 300.3, x, 331.2)

# vrefs on the a gates, f on the b gates
ya = A1.gate_via(A1.gx(5), lift=1.5)
A2.gate_via(A2.gx(6), lift=1.5)
wire("M2", 2.0, ya, A2.gx(6), ya)
via(1, 2.0, ya)
wire("M3", 2.0, ya, 2.0, 355.6)
label("M3", "VREFS", 2.0, 355.6)
yb = B2.gate_via(B2.gx(0), lift=2.9)
wire("M2", B2.gx(0), yb, F_X, yb)
via(1, F_X, yb)

# loads, the diode on the a side
LA = Mos("load", 10.0, 288.0, 4, 8, 1.0)
LB = Mos("load", 24.0, 288.0, 4, 8, 1.0)
LA.bar(diode=1, reach=(LB.gx(3) + 0.13,))
LB.bar()
LA.strap(295.0, ODD(4))
LB.strap(295.0, ODD(4))
LA.strap(289.0, EVEN(4))
LB.strap(289.0, EVEN(4))
for x in (7.5, 31.0):
    place("ptap_side", x, 288.0)
    cut(x + 0.5, 289.0)
wire("M2", 7.5, 289.0, VSS_X, 289.0)
stack(VSS_X, 289.0, "M2", "M4")

# first-stage resistor in two units below the loads
for x in (20.0, 21.5):
    place("r_load", x, 246.0)
box("M1", 20.02, 245.57, 21.98, 245.87)
D_X, V1_X = 13.0, 27.0
for y in (312.0, 295.0):
    via(1, D_X, y)
wire("M3", D_X, 286.4, D_X, 312.0)
via(1, D_X, 286.4)
wire("M1", 21.75, 285.14, 21.75, 286.4)
cut(21.75, 286.4)
wire("M2", D_X, 286.4, 21.75, 286.4)
cut(20.25, 285.14)
wire("M2", 20.25, 285.14, V1_X, 285.14)
for y in (303.2, 295.0, 285.14, 327.0):
    via(1, V1_X, y)
wire("M3", V1_X, 244.2, V1_X, 327.0)

# miller-side capacitor: v1 on the top plate, pg on its own Metal5 plate
place("c_out", 0.6, 205.6)
box("TM1", V1_X - 0.9, 240.0, V1_X + 0.9, 245.0)
stack(V1_X, 244.2, "M3", "TM1")
box("M5", 30.0, 241.0, 31.0, 245.4)
stack(30.5, 245.0, "M3", "M5")
wire("M2", 30.5, 245.0, PG_X, 245.0)
via(1, 30.5, 245.0)
via(1, PG_X, 245.0)
wire("M3", PG_X, 245.0, PG_X, 342.0)

# output stage
mp = Mos("out_p", 52.0, 344.0, 6, 5, 0.13)
mob2 = Mos("ob_diode", 57.5, 344.0, 1, 2, 0.13)
mn = Mos("out_n", 52.0, 334.0, 2, 5, 0.13)
box("NWell", 51.0, 341.5, 59.8, 353.4)
place("ntap", 51.3, 351.6)
for x in (53.0, 58.0):
    cut(x, 352.1)
mp.bar(up=False)
mob2.bar(up=False, diode=1)
mn.bar(up=False)
mp.strap(348.0, EVEN(6))
mp.strap(345.0, ODD(6))
wire("M2", mp.sx(0), 348.0, mp.sx(0), 352.1)
cut(mob2.sx(0), 345.6)
wire("M2", mob2.sx(0), 345.6, mob2.sx(0), 352.1)
wire("M2", VREF_X, 345.0, mp.sx(5), 345.0)
via(1, VREF_X, 345.0)
cut(mn.sx(1), 338.0)
wire("M2", VREF_X, 338.0, mn.sx(1), 338.0)
via(1, VREF_X, 338.0)
# pg's antenna diode, p+ in the output pmos's well (vdd): one to vss stalled the start-up ramp once pg
# dipped under ground
place("diode", 48.61, 339.81)
box("NWell", 48.3, 339.5, 51.5, 342.0)
box("M1", 48.7, 339.9, 49.3, 340.5)
cut(49.0, 340.2)
wire("M2", PG_X, 340.2, 49.0, 340.2)
via(1, PG_X, 340.2)
y = mp.gate_via(53.5, up=False, lift=2.0)
wire("M2", PG_X, y, 53.5, y)
via(1, PG_X, y)
y = mob2.gate_via(58.0, up=False)
wire("M2", OB_X, y, 58.0, y)
via(1, OB_X, y)
y = mn.gate_via(mn.sx(1), up=False)
wire("M2", V1_X, 327.0, 50.0, 327.0)
via(1, 50.0, 327.0)
wire("M3", 50.0, 327.0, 50.0, y)
via(1, 50.0, y)
wire("M2", 50.0, y, mn.sx(1), y)
mn.strap(335.0, EVEN(2), x2=56.0)
place("ptap", 51.5, 331.0)
cut(56.0, 331.5)
wire("M2", 56.0, 331.5, 56.0, 335.0)
wire("M2", 56.0, 335.0, VSS_X, 335.0)
stack(VSS_X, 335.0, "M2", "M4")
label("M4", "VSS", VSS_X, 351.0)

# ob to pg, 200 kohm in eight units
for i in range(8):
    place("r_ob", 53.0 + 1.5 * i, 268.0)
for i in range(7):
    y = 268.0 + 49.75 + 0.28 if i % 2 == 0 else 268.0 - 0.28
    box("M1", 53.02 + 1.5 * i, y - 0.15, 53.48 + 1.5 * (i + 1), y + 0.15)
cut(53.25, 267.72)
wire("M2", OB_X, 267.72, 53.25, 267.72)
via(1, OB_X, 267.72)
wire("M1", 63.75, 267.72, 63.75, 266.5)
cut(63.75, 266.5)
wire("M2", PG_X, 266.5, 63.75, 266.5)
via(1, PG_X, 266.5)

# esr in series with the decoupling
place("r_esr", 66.0, 248.42)
for x in (67.0, 68.5, 70.0, 71.5, 73.0):
    cut(x, 249.2)
    cut(x, 248.14)
wire("M2", 67.0, 249.2, TAB_X, 249.2)
wire("M2", VREF_X, 248.14, 73.0, 248.14)
via(1, VREF_X, 248.14)

drawing.write(OUT)
