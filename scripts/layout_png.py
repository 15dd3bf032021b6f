"""Layout picture for the documents."""

import os
import sys

import klayout.lay as lay

WIDTH = 1800


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py LAYOUT.gds PICTURE.png")
    source, target = sys.argv[1], sys.argv[2]

    # Open the layout with the kit's layer colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(source, True)
    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.exists(layers):
        view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()

    # Size the picture to the cell's aspect ratio
    box = view.active_cellview().cell.dbbox()
    height = max(200, int(WIDTH * box.height() / box.width()) + 40)
    print(f"layout_png: {box.width():.1f} x {box.height():.1f} um, {WIDTH} x {height} pixels")
    view.save_image(target, WIDTH, height)
    print(f"layout_png: wrote {target}, {os.path.getsize(target)} bytes")


if __name__ == "__main__":
    main()
