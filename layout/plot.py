#-------------------------------------------------------------------------------
# plot.py   PNG picture of a drawn cell
#-------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# drawing layers shown, bottom up
SHOWN = [(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (89, 44), (71, 20)]
LONG_SIDE = 1200


def plot(gds, png):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.add_layout(layout, True) if hasattr(view, "add_layout") else view.load_layout(str(gds), True)
    view.active_cellview().cell = top
    view.clear_layers()
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    view.load_layer_props(properties)
    shown = set(SHOWN)
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in shown
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    scale = LONG_SIDE / max(box.width(), box.height())
    width = max(200, int(scale * box.width()))
    height = max(200, int(scale * box.height()))
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(png), width, height, 0, 0, 0, db.DBox(), False)
    del index
    print(f"{png}: {Path(png).stat().st_size // 1024} kB")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot.py CELL.gds CELL.png")
    plot(sys.argv[1], sys.argv[2])
