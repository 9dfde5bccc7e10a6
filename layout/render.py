"""Renders a block's layout to a PNG for the datasheet."""
import os
import sys

import klayout.db as db
import klayout.lay as lay

source, target = sys.argv[1], sys.argv[2]
layout = db.Layout(True)
layout.read(source)
top = layout.top_cell()
# only the ports keep their names; the generators' terminal labels are dropped
for cell in layout.each_cell():
    if cell.cell_index() != top.cell_index():
        for layer in layout.layer_indexes():
            for shape in [shape for shape in cell.shapes(layer).each() if shape.is_text()]:
                cell.shapes(layer).erase(shape)

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.show_layout(layout, False)
view.load_layer_props(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.max_hier()
view.zoom_fit()
# 20 px a um keeps each finger apart, and a large cell is drawn smaller to
# keep the file small
box = top.dbbox()
scale = min(20, 1200 / max(box.width(), box.height()))
view.save_image(target, int(box.width() * scale), int(box.height() * scale))
