# Caval layout plot: the drawn layers of one cell, as a small PNG

import sys

import klayout.db as db
import klayout.lay as lay

# drawn layers of sky130A, bottom to top: GDS layer, datatype, colour, fill pattern
LAYERS = [
    ("diff", 65, 20, 0x40a040, 0),
    ("poly", 66, 20, 0xe08080, 0),
    ("met1", 68, 20, 0x4070e0, 1),
    ("met2", 69, 20, 0x9050c0, 2),
    ("met3", 70, 20, 0x20a0a0, 2),
    ("capm", 89, 44, 0xd0c020, 3),
    ("met4", 71, 20, 0xa06010, 1),
]

# image width in pixels; the height follows the cell's aspect, within these bounds
WIDTH = 640
HEIGHT_RANGE = (240, 1100)


def main(gds, png):
    print(f"plot_layout: reading {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    view.max_hier()

    # show the drawn layers only
    view.clear_layers()
    for name, layer, datatype, colour, pattern in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@{index + 1}"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = pattern
        view.insert_layer(view.end_layers(), properties)

    # fit the whole cell, then write a small image of the cell's own aspect
    box = view.cellview(index).layout().top_cell().dbbox()
    if box.empty() or box.width() <= 0:
        sys.exit(f"plot_layout: {gds} holds no drawn shapes")
    height = round(WIDTH * box.height() / box.width())
    height = min(max(height, HEIGHT_RANGE[0]), HEIGHT_RANGE[1])
    view.zoom_fit()
    view.save_image_with_options(png, WIDTH, height, 0, 0, 0, db.DBox(), False)
    print(f"plot_layout: wrote {png}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py LAYOUT.gds IMAGE.png")
    main(sys.argv[1], sys.argv[2])
