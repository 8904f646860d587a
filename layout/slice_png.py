"""Draw the slice's GDS as a small PNG: python3 layout/slice_png.py GDS PNG (KLayout's Python module)."""

import sys

import klayout.db as db
import klayout.lay as lay

# (layer, datatype, name, colour): wells, diffusion, poly, local interconnect, metal 1, metal 2
LAYERS = [(64, 20, "nwell", 0xd0d0d0), (65, 20, "diff", 0x20a020), (65, 44, "tap", 0x108010),
          (66, 20, "poly", 0xd02020), (67, 20, "li1", 0xa060d0), (68, 20, "met1", 0x3070f0),
          (69, 20, "met2", 0xf0a000)]


def main(gds, png, width=420):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, False)
    view.max_hier()
    view.clear_layers()
    for layer, datatype, name, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = props.frame_color = colour
        props.dither_pattern = 0  # solid, which keeps the file small
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    box = view.cellview(index).layout().top_cell().dbbox()
    view.zoom_box(box.enlarged(0.5, 0.5))
    height = round(width * (box.height() + 1) / (box.width() + 1))
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(*sys.argv[1:3])
