"""Writes doc/autora_quad_layout.png, a picture of build/gds/autora_quad.gds in the kit's colours."""
import os

import klayout.db as db
import klayout.lay as lay

GDS = "build/gds/autora_quad.gds"
PNG = "doc/autora_quad_layout.png"
COLOURS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(COLOURS)
view.max_hier()

# the pcells' own annotation text would cover the port labels
layout = view.cellview(0).layout()
for cell in layout.each_cell():
    if cell.name != "autora_quad":
        for layer in layout.layer_indexes():
            cell.shapes(layer).clear(db.Shapes.STexts)

view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.save_image(PNG, 1000, 660)
