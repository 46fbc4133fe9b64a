# Layout picture

import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(arguments):
    if len(arguments) not in (2, 3):
        print("usage: $PYTHON_EXE tools/layout_picture.py GDS PNG [WIDTH]", file=sys.stderr)
        return 2
    gds, png = arguments[0], arguments[1]
    width = int(arguments[2]) if len(arguments) == 3 else 300

    # Find the kit's layer colours
    pdk_root = os.environ.get("PDK_ROOT", "")
    properties = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if not os.path.isfile(properties):
        print(f"layout_picture: no layer properties at '{properties}' (check PDK_ROOT)", file=sys.stderr)
        return 1
    if not os.path.isfile(gds):
        print(f"layout_picture: no GDS at {gds}; run make views first", file=sys.stderr)
        return 1

    # Read the cell and size the picture to its outline
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    box = top.dbbox()
    if box.empty():
        print(f"layout_picture: {gds} has an empty top cell", file=sys.stderr)
        return 1
    height = round(width * box.height() / box.width())

    # Draw every level of the hierarchy on the default dark background
    view = lay.LayoutView()
    view.set_config("grid-visible", "false")
    view.load_layout(gds)
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    os.makedirs(os.path.dirname(os.path.abspath(png)), exist_ok=True)
    view.save_image_with_options(png, width, height, 0, 0, 0, db.DBox(), False)

    size = os.path.getsize(png)
    print(f"layout_picture: wrote {png} ({width} x {height} pixels, {size // 1024} kB) of {top.name}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
