import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

WIDTH = 1200
# the height follows the cell's outline within these bounds, in widths
ASPECT = (0.25, 4.0)


class RenderError(Exception):
    pass


def layer_properties():
    """The kit's KLayout layer properties, which hold its layer colours and fills."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RenderError("PDK_ROOT is not set, so the kit's layer properties can't be found")
    path = Path(root, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if not path.is_file():
        raise RenderError(f"the kit's layer properties {path} are missing")
    return path


def render(gds, cell, png, width=WIDTH):
    """Draw one cell of a GDS file with every level of its hierarchy in the kit's layer colours on white, and write
    it as a PNG of the given width, whose height follows the cell's outline."""
    gds, png = Path(gds), Path(png)
    properties = layer_properties()
    if not gds.is_file():
        raise RenderError(f"{gds}: no such file")
    view = lay.LayoutView()
    try:
        index = view.load_layout(str(gds), True)
    except RuntimeError as reason:
        raise RenderError(f"{gds} is not a readable layout: {reason}") from None
    cellview = view.cellview(index)
    layout = cellview.layout()
    if not layout.has_cell(cell):
        raise RenderError(f"{gds} holds no cell {cell}")
    box = layout.cell(cell).dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise RenderError(f"{gds}: the cell {cell} holds no shapes")
    cellview.cell_name = cell
    view.load_layer_props(str(properties))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    low, high = ASPECT
    height = round(width * min(max(box.height() / box.width(), low), high))
    png.parent.mkdir(parents=True, exist_ok=True)
    png.unlink(missing_ok=True)
    view.save_image(str(png), width, height)
    if not png.is_file() or png.stat().st_size == 0:
        raise RenderError(f"KLayout wrote no image to {png}")
    return png


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lervik_sizer.layout.render",
                                     description="draw one cell of a GDS file into a PNG in the kit's layer colours")
    parser.add_argument("gds", type=Path, help="the GDS file")
    parser.add_argument("cell", help="the cell to draw")
    parser.add_argument("png", type=Path, help="the PNG to write")
    parser.add_argument("--width", type=int, default=WIDTH, help=f"width in pixels (default {WIDTH})")
    arguments = parser.parse_args(argv)
    try:
        print(render(arguments.gds, arguments.cell, arguments.png, arguments.width))
    except RenderError as error:
        print(f"render: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
