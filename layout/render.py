import os
import sys

import klayout.lay as lay

WIDTH = 800
HIDDEN = {(111, 0), (189, 0)}            # EXTBlock and the boundary hide the devices


def main(gds, top_name, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    layout = view.cellview(index).layout()
    top = layout.cell(top_name)
    if top is None:
        sys.exit(f"render: no cell {top_name} in {gds}")
    view.select_cell(top.cell_index(), index)
    view.max_hier()
    for layer in view.each_layer():
        info = layout.get_info(layer.layer_index()) if layer.layer_index() >= 0 else None
        if info is not None and (info.layer, info.datatype) in HIDDEN:
            layer.visible = False
    view.zoom_fit()
    box = top.dbbox()
    height = round(WIDTH * box.height() / box.width())
    view.save_image(png, WIDTH, height)
    print(f"render: {png}, {WIDTH} x {height} px")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: render.py GDS TOP PNG")
    main(*sys.argv[1:])
