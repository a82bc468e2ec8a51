"""The few drawing helpers that every block's layout script shares.

Each block's script draws its kit devices once with the kit's own PCells (KLayout's Python module),
then places and wires them with gdstk through a Drawing. Nothing here routes or decides a shape.
"""

import os
import shutil
import sys
import tempfile
from datetime import datetime

import gdstk

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
          "M1": (8, 0), "V1": (19, 0), "M2": (10, 0), "V2": (29, 0), "M3": (30, 0), "V3": (49, 0),
          "M4": (50, 0), "V4": (66, 0), "M5": (67, 0), "TV1": (125, 0), "TM1": (126, 0),
          "TV2": (133, 0), "TM2": (134, 0)}
METALS = ["M1", "M2", "M3", "M4", "M5", "TM1", "TM2"]
VIAS = ["V1", "V2", "V3", "V4", "TV1", "TV2"]


def snap(value):
    """To the 5 nm grid."""
    return round(value * 200) / 200


def kit_cells(prefix, variants):
    """{variant: gdstk cell} for {variant: (pcell, {parameter: string})}, each drawn once by the kit's PCell."""
    # the kit's pcell library writes and deletes files of fixed names in the temporary folder, so two
    # builds at once break each other unless each has a folder of its own
    folder = tempfile.mkdtemp(prefix=prefix)
    tempfile.tempdir = folder
    try:
        sys.path += [KIT, os.path.join(KIT, "pycell4klayout-api/source/python")]
        import pya
        import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)

        layout = pya.Layout()
        layout.dbu = 0.001
        for name, (pcell, params) in variants.items():
            proxy = layout.create_cell(pcell, "SG13_dev", params)
            layout.cell(layout.convert_cell_to_static(proxy.cell_index())).name = prefix + name
        options = pya.SaveLayoutOptions()
        options.write_context_info = False
        path = os.path.join(folder, "kit.gds")
        layout.write(path, options)
        cells = gdstk.read_gds(path).cells
    finally:
        tempfile.tempdir = None
        shutil.rmtree(folder, ignore_errors=True)
    return {cell.name[len(prefix):]: cell for cell in cells if cell.name.startswith(prefix)}


class Drawing:
    """One block's top cell, with its kit devices drawn once each."""

    def __init__(self, name, variants):
        self.name = name
        self.top = gdstk.Cell(name)
        self.kit = kit_cells(name + "_", variants)

    def box(self, layer, x1, y1, x2, y2):
        corner = (snap(min(x1, x2)), snap(min(y1, y2)))
        self.top.add(gdstk.rectangle(corner, (snap(max(x1, x2)), snap(max(y1, y2))), *LAYERS[layer]))

    def place(self, name, x, y, **kwargs):
        self.top.add(gdstk.Reference(self.kit[name], (snap(x), snap(y)), **kwargs))

    def label(self, layer, text, x, y):
        """A port: its text on the metal's label datatype and a small pin shape under it."""
        number = LAYERS[layer][0]
        self.top.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=25))
        self.top.add(gdstk.rectangle((snap(x - 0.1), snap(y - 0.1)), (snap(x + 0.1), snap(y + 0.1)), number, 2))

    def via(self, level, x, y):
        """Two cuts from METALS[level] to the metal above, side by side in x, or one TopVia."""
        lower, upper, cut = METALS[level], METALS[level + 1], VIAS[level]
        if cut == "TV1":
            self.box("TV1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
            self.box("M5", x - 0.4, y - 0.4, x + 0.4, y + 0.4)
            self.box("TM1", x - 0.82, y - 0.82, x + 0.82, y + 0.82)
            return
        if cut == "TV2":
            self.box("TV2", x - 0.45, y - 0.45, x + 0.45, y + 0.45)
            self.box("TM1", x - 0.95, y - 0.95, x + 0.95, y + 0.95)
            self.box("TM2", x - 1.0, y - 1.0, x + 1.0, y + 1.0)
            return
        for dx in (-0.205, 0.205):
            self.box(cut, x + dx - 0.095, y - 0.095, x + dx + 0.095, y + 0.095)
        for metal in (lower, upper):
            self.box(metal, x - 0.4, y - 0.3, x + 0.4, y + 0.3)

    def stack(self, x, y, lower, upper):
        for level in range(METALS.index(lower), METALS.index(upper)):
            self.via(level, x, y)

    def write(self, path):
        """The GDS with a fixed time stamp, so that a rebuild gives the same bytes."""
        os.makedirs(os.path.dirname(path), exist_ok=True)
        library = gdstk.Library(self.name)
        library.add(self.top, *self.top.dependencies(True))
        library.write_gds(path, timestamp=datetime(2000, 1, 1))
