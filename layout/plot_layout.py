# rm_sa layout picture through KLayout's own renderer
import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "layout", "rm_sa.gds")
PNG = os.path.join(ROOT, "doc", "rm_sa_layout.png")
PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (31, 0), (14, 0), (30, 25), (10, 25)}


def main(gds=GDS, png=PNG, width=400):
    if not os.path.exists(gds):
        sys.exit(f"plot_layout: no layout at {gds}; run layout/rm_sa.py first")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(PROPERTIES)
    layout = view.cellview(0).layout()
    top = layout.top_cell()
    view.select_cell(top.cell_index(), 0)
    for properties in view.each_layer():
        properties.visible = (properties.source_layer, properties.source_datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    height = int(round(width * box.height() / box.width()))
    os.makedirs(os.path.dirname(png), exist_ok=True)
    view.save_image_with_options(png, width, height, 0, 0, 0, box.enlarged(1.0, 1.0), False)
    size = os.path.getsize(png)
    print(f"{png}: {width} x {height} pixels, {size // 1024} kB")
    if size > 300 * 1024:
        sys.exit("plot_layout: the picture is over 300 kB")


if __name__ == "__main__":
    main(*sys.argv[1:2])
