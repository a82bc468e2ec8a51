"""Layout of autora_rftune: the two RF tuning capacitors, top plates to RFP and RFN, bottom plates to VSS.

python3 layout/autora_rftune.py writes build/gds/autora_rftune.gds.
"""

from kit import Drawing

OUT = "build/gds/autora_rftune.gds"
SIDE = 14.0

drawing = Drawing("autora_rftune", {"cmim_t": ("cmim", {"w": "14u", "l": "14u"})})

# rfp left and rfn right, as the quad's rf pins run; one metal5 sheet joins the bottom plates
GAP = 3.0
for x in (0.0, SIDE + 1.2 + GAP):
    drawing.place("cmim_t", x + 0.6, 0.6)
drawing.box("M5", 0.0, 0.0, 2 * SIDE + 2.4 + GAP, 2.0)

# pins on each top plate's topmetal1 and on the sheet
drawing.label("TM1", "RFP", 0.6 + SIDE / 2, 0.6 + SIDE / 2)
drawing.label("TM1", "RFN", SIDE + 1.8 + GAP + SIDE / 2, 0.6 + SIDE / 2)
drawing.label("M5", "VSS", SIDE + 1.2 + GAP / 2, 1.0)

drawing.write(OUT)
