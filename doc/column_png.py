"""Renders doc/column.png from the GDS that layout/nutsa_column.tcl draws (make layout)."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS = "build/layout/nutsa_column.gds"
PNG = "doc/column.png"
LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# well, diffusion, poly, contacts and the first four metals, as GDS layer/datatype
SHOWN = {(31, 0), (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (14, 0), (49, 0), (50, 0)}


def main(gds=GDS, png=PNG):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    layout = db.Layout()
    layout.read(gds)
    column = layout.top_cell()
    # turned on its side so that a page holds it, the periphery on the left
    turned = layout.create_cell("turned")
    turned.insert(db.CellInstArray(column.cell_index(), db.Trans(db.Trans.R270)))
    view.show_layout(layout, False)
    view.active_cellview().cell = turned
    view.load_layer_props(LAYERS)
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        layers.next()
    view.max_hier()
    view.zoom_fit()
    box = turned.dbbox()
    scale = 26
    view.save_image_with_options(png, int(box.width() * scale), int(box.height() * scale), 0, 0, 0, box, False)


if __name__ == "__main__":
    main(*sys.argv[1:])
