"""Render a drawn block to a PNG with KLayout and the kit's layer colours."""

import os
import sys

import klayout.lay as lay

WIDTH_PX = 360
LAYERS = ["nwell", "dnwell", "diff", "tap", "poly", "li1", "met1", "met2", "met3", "met4", "met5", "capm"]


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py LAYOUT.gds OUT.png")
    gds, png = sys.argv[1:]
    if not os.path.isfile(gds):
        sys.exit(f"no layout at {gds}; run make layout first")
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(lyp)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    # Show drawing layers only; the kit's file also lists pins, labels and markers.
    shown = 0
    for layer in view.each_layer():
        base, _, purpose = layer.name.partition(".")
        layer.visible = base in LAYERS and purpose.startswith("drawing")
        shown += layer.visible
    if shown == 0:
        sys.exit("no drawing layer of the kit's layer file was found")

    box = view.cellview(0).layout().top_cell().dbbox()
    height_px = round(WIDTH_PX * box.height() / box.width())
    view.resize(WIDTH_PX, height_px)
    view.zoom_box(box)
    view.save_image(png, WIDTH_PX, height_px)
    if os.path.getsize(png) > 200_000:
        sys.exit(f"{png} is over 200 kB")


if __name__ == "__main__":
    main()
