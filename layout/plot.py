"""Writes doc/CELL_layout.png, a picture of build/gds/CELL.gds in the kit's colours.

python3 layout/plot.py autora_quad [width height]
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

COLOURS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def picture(cell_name, width=1000, height=660):
    view = lay.LayoutView()
    view.load_layout(f"build/gds/{cell_name}.gds", True)
    view.load_layer_props(COLOURS)
    view.max_hier()

    # the pcells' own annotation text would cover the port labels
    layout = view.cellview(0).layout()
    for cell in layout.each_cell():
        if cell.name != cell_name:
            for layer in layout.layer_indexes():
                cell.shapes(layer).clear(db.Shapes.STexts)

    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.save_image(f"doc/{cell_name}_layout.png", width, height)


if __name__ == "__main__":
    picture(sys.argv[1], *(int(size) for size in sys.argv[2:4]))
