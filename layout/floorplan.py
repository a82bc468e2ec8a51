"""Floorplan of the 50 % core from the drawn blocks' bounding boxes and pins, and the wire loads it implies.

python3 layout/floorplan.py [--plot doc/autora_floorplan.png]
Prints each wire between blocks (half-perimeter of its pins, its metal and width) with its capacitance to the
substrate from the area and fringe terms of the kit's Magic extraction rules (ihp-sg13g2-extract.tech); the
cw_* lines of cells/autora_top.sp are copied from what it prints.
"""

import argparse
import sys

import gdstk

BLOCKS = ("autora_quad", "autora_rftune", "autora_lobuf", "autora_tia", "autora_bias")
GAP = 8.0

# aF/um2 and aF/um of edge, metal to substrate
CAPACITANCE = {"M2": (18.180, 34.798), "M3": (11.994, 31.352), "M4": (8.948, 29.083), "M5": (7.136, 27.527),
               "TM1": (5.649, 37.383)}

# net: (metal, width, pins as (block, port) or (edge of the core, None))
WIRES = {
    "loa": ("M5", 2.0, [("autora_lobuf", "LOA"), ("autora_quad", "LONA"), ("autora_quad", "LOPB")]),
    "lob": ("M5", 2.0, [("autora_lobuf", "LOB"), ("autora_quad", "LONB"), ("autora_quad", "LOPA")]),
    "if": ("M3", 1.0, [("autora_quad", "IF"), ("autora_tia", "IF")]),
    "vbna": ("M2", 0.5, [("autora_bias", "VBNA"), ("autora_quad", "VBNA")]),
    "vbnb": ("M2", 0.5, [("autora_bias", "VBNB"), ("autora_quad", "VBNB")]),
    "vbpa": ("M2", 0.5, [("autora_bias", "VBPA"), ("autora_quad", "VBPA")]),
    "vbpb": ("M2", 0.5, [("autora_bias", "VBPB"), ("autora_quad", "VBPB")]),
    "itia": ("M2", 0.5, [("autora_bias", "ITIA"), ("autora_tia", "ITIA")]),
    "VREF": ("M4", 2.0, [("autora_bias", "VREF"), ("autora_bias", "VREFS"), ("autora_tia", "VREF"), ("top", None)]),
    "IFOUT": ("M4", 1.0, [("autora_tia", "IFOUT"), ("autora_tia", "IFFB"), ("top", None)]),
    "RFP": ("M5", 2.0, [("autora_quad", "RFP"), ("autora_rftune", "RFP"), ("left", None)]),
    "RFN": ("M5", 2.0, [("autora_quad", "RFN"), ("autora_rftune", "RFN"), ("left", None)]),
    "LOIP": ("M5", 2.0, [("autora_lobuf", "LOIP"), ("bottom", None)]),
    "LOIN": ("M5", 2.0, [("autora_lobuf", "LOIN"), ("bottom", None)]),
}


def read_block(name):
    """Bounding box and {port: (x, y)} of a block's top cell, from its GDS."""
    library = gdstk.read_gds(f"build/gds/{name}.gds")
    top = next(cell for cell in library.cells if cell.name == name)
    pins = {}
    for label in top.labels:
        pins.setdefault(label.text, label.origin)
    return top.bounding_box(), pins


def place(blocks):
    """Each block's offset: the quad at the origin, the TIA above its IF pin, the tuning cell under its RF pins,
    the LO buffer under that, the bias block to the right of the quad and TIA."""
    (qx0, qy0), (qx1, qy1) = blocks["autora_quad"][0]
    offsets = {"autora_quad": (0.0, 0.0)}

    def centred_on(name, x, above=None, below=None):
        (x0, y0), (x1, y1) = blocks[name][0]
        dx = x - 0.5 * (x0 + x1)
        dy = above + GAP - y0 if above is not None else below - GAP - y1
        offsets[name] = (dx, dy)
        return y0 + dy, y1 + dy

    quad_if = blocks["autora_quad"][1]["IF"][0]
    tia_if = blocks["autora_tia"][1]["IF"][0]
    (tx0, _), (tx1, _) = blocks["autora_tia"][0]
    centred_on("autora_tia", quad_if - tia_if + 0.5 * (tx0 + tx1), above=qy1)
    tune_bottom, _ = centred_on("autora_rftune", 0.5 * (qx0 + qx1), below=qy0)
    centred_on("autora_lobuf", 0.5 * (qx0 + qx1), below=tune_bottom)
    (bx0, by0), _ = blocks["autora_bias"][0]
    right = max(qx1, tx1 + offsets["autora_tia"][0])
    offsets["autora_bias"] = (right + GAP - bx0, qy0 - by0)
    return offsets


def boxes(blocks, offsets):
    placed = {}
    for name, ((x0, y0), (x1, y1)) in ((name, blocks[name][0]) for name in BLOCKS):
        dx, dy = offsets[name]
        placed[name] = (x0 + dx, y0 + dy, x1 + dx, y1 + dy)
    return placed


def overlaps(placed):
    names = list(placed)
    found = []
    for i, one in enumerate(names):
        for two in names[i + 1:]:
            a, b = placed[one], placed[two]
            if a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]:
                found.append((one, two))
    return found


def wire_loads(blocks, offsets, placed):
    """{net: (length in um, capacitance in fF)}, each wire the half-perimeter of its pins' box."""
    core = (min(box[0] for box in placed.values()), min(box[1] for box in placed.values()),
            max(box[2] for box in placed.values()), max(box[3] for box in placed.values()))
    loads = {}
    for net, (metal, width, pins) in WIRES.items():
        points = []
        for block, port in pins:
            if port is None:
                continue
            if port not in blocks[block][1]:
                raise SystemExit(f"{block} has no pin {port}")
            x, y = blocks[block][1][port]
            points.append((x + offsets[block][0], y + offsets[block][1]))
        for block, port in pins:
            if port is None:
                x = sum(point[0] for point in points) / len(points)
                y = sum(point[1] for point in points) / len(points)
                points.append({"left": (core[0], y), "right": (core[2], y), "top": (x, core[3]),
                               "bottom": (x, core[1])}[block])
        xs, ys = [point[0] for point in points], [point[1] for point in points]
        length = (max(xs) - min(xs)) + (max(ys) - min(ys))
        area, edge = CAPACITANCE[metal]
        loads[net] = (length, length * (area * width + 2 * edge) * 1e-3, metal, width, points)
    return loads, core


def plot(path, placed, loads, core):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 6.4))
    for name, (x0, y0, x1, y1) in placed.items():
        axes.add_patch(plt.Rectangle((x0, y0), x1 - x0, y1 - y0, fill=False, linewidth=1.2))
        axes.text(0.5 * (x0 + x1), 0.5 * (y0 + y1), name.replace("autora_", ""), ha="center", va="center", fontsize=9)
    for net, (_, _, _, _, points) in loads.items():
        xs, ys = zip(*points)
        axes.plot(xs, ys, ".-", linewidth=0.7, markersize=3)
        axes.text(xs[-1], ys[-1], net, fontsize=6)
    axes.set_xlim(core[0] - 20, core[2] + 20)
    axes.set_ylim(core[1] - 20, core[3] + 20)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"50 % core floorplan, {core[2] - core[0]:.0f} um x {core[3] - core[1]:.0f} um", fontsize=10)
    figure.text(0.01, 0.01, "layout/floorplan.py", fontsize=6)
    figure.tight_layout()
    figure.savefig(path, dpi=110)


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--plot")
    args = parser.parse_args(argv)
    blocks = {name: read_block(name) for name in BLOCKS}
    offsets = place(blocks)
    placed = boxes(blocks, offsets)
    clash = overlaps(placed)
    if clash:
        raise SystemExit(f"blocks overlap: {clash}")
    loads, core = wire_loads(blocks, offsets, placed)
    print("| block | width (um) | height (um) | area (um2) | placed at (um) |\n|---|---|---|---|---|")
    total = 0.0
    for name, (x0, y0, x1, y1) in placed.items():
        total += (x1 - x0) * (y1 - y0)
        print(f"| {name} | {x1 - x0:.2f} | {y1 - y0:.2f} | {(x1 - x0) * (y1 - y0):.0f} | {x0:.1f}, {y0:.1f} |")
    print(f"blocks {total:.0f} um2; core box {core[2] - core[0]:.1f} x {core[3] - core[1]:.1f} um = "
          f"{(core[2] - core[0]) * (core[3] - core[1]):.0f} um2\n")
    print("| net | metal | width (um) | length (um) | to substrate (fF) |\n|---|---|---|---|---|")
    for net, (length, farads, metal, width, _) in loads.items():
        print(f"| {net} | {metal} | {width:g} | {length:.0f} | {farads:.1f} |")
    if args.plot:
        plot(args.plot, placed, loads, core)


if __name__ == "__main__":
    main(sys.argv[1:])
