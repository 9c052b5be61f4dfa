"""Draw a PNG view of a GDS cell with the kit's layer colours: python3 layout/view.py GDS PNG"""

import os
import sys

import klayout.lay as lay


def main(gds, png, width=900):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()

    # size the picture to the cell's aspect
    box = view.active_cellview().cell.dbbox()
    height = max(1, round(width * box.height() / box.width()))
    print(f"drawing {gds} into {png}, {width} x {height} pixels")
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
