"""Draw a PNG view of a drawn cell from its GDS."""

import sys

import klayout.db as db
import klayout.lay as lay
from PIL import Image

LAYERS = [
    ("NWell", 31, 0, 0x80c080, 9),
    ("Activ", 1, 0, 0x40a040, 5),
    ("pSD", 14, 0, 0xc0a060, 9),
    ("GatPoly", 5, 0, 0xd03030, 0),
    ("Cont", 6, 0, 0x202020, 0),
    ("Metal1", 8, 0, 0x3060d0, 5),
    ("Via1", 19, 0, 0x101010, 0),
    ("Metal2", 10, 0, 0xc0c040, 7),
    ("Via2", 29, 0, 0x101010, 0),
    ("Metal3", 30, 0, 0xc040c0, 11),
    ("Via3", 49, 0, 0x101010, 0),
    ("Metal4", 50, 0, 0x40b0b0, 13),
    ("Via4", 66, 0, 0x101010, 0),
    ("Metal5", 67, 0, 0xe08020, 15),
]

# pin labels, one text layer for each metal
PINS = [8, 10, 30, 50, 67]


def main(gds, png, size=1100):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()

    # show only the layers that matter for a review
    view.clear_layers()
    for name, layer, datatype, color, dither in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{name} {layer}/{datatype}@1"
        node.fill_color = color
        node.frame_color = color
        node.dither_pattern = dither
        view.insert_layer(view.end_layers(), node)

    # name the pins in the top cell
    for layer in PINS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/25@1"
        node.frame_color = 0x000000
        node.fill_color = 0x000000
        node.dither_pattern = 1
        node.set_upper_hier_level(1, False, 0)
        view.insert_layer(view.end_layers(), node)
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")

    view.set_config("background-color", "#ffffff")
    # leave room around the cell for the names of pins on its edge
    box = view.cellview(0).cell.dbbox()
    box = box.enlarged(0.04 * box.width(), 0.04 * box.height())
    view.zoom_box(box)
    scale = size / max(box.width(), box.height())
    width = max(200, int(scale * box.width()))
    height = max(200, int(scale * box.height()))
    print(f"writing {png}, {width} x {height} px")
    view.save_image(png, width, height)

    # store the few colours of the view as a palette, which halves the file
    Image.open(png).convert("RGB").quantize(colors=32, dither=Image.Dither.NONE).save(png, optimize=True)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
