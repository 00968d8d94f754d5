#!/usr/bin/env python3
"""Layout picture"""
import argparse
import os
import struct
import sys
from pathlib import Path

try:
    import klayout.lay as lay
except ImportError:
    lay = None

LAYER_FILE = "sky130A/libs.tech/klayout/tech/sky130A.lyp"
BACKGROUND = "#ffffff"

# Keep a border of 5 % of the cell on each side. The height stays between an eighth of the width
# and the width, so a tall cell is centred in a square picture.
BORDER = 0.05
MAX_ASPECT = 1.0
MIN_ASPECT = 0.125


class Refused(Exception):
    pass


def layer_file():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise Refused("$PDK_ROOT is not set, so the kit's layer colours cannot be found")
    path = Path(root) / LAYER_FILE
    if not path.is_file():
        raise Refused(f"{path}: no such layer file")
    return path


def open_cell(view, gds, cell_name):
    path = Path(gds)
    if not path.is_file():
        raise Refused(f"{path}: no such file")

    # load the layout
    try:
        index = view.load_layout(str(path), True)
    except RuntimeError as error:
        raise Refused(f"{path}: cannot be read: {error}")
    cellview = view.cellview(index)
    layout = cellview.layout()

    # find the cell and its extent
    cell = layout.cell(cell_name)
    if cell is None:
        names = ", ".join(sorted(c.name for c in layout.each_cell())) or "none"
        raise Refused(f"{path}: no cell {cell_name} (cells: {names})")
    box = cell.dbbox()
    if box.empty():
        raise Refused(f"{path}: cell {cell_name} is empty")
    if box.width() == 0 or box.height() == 0:
        raise Refused(f"{path}: cell {cell_name} has no area to draw")
    cellview.cell = cell
    return box


def frame(box, width):
    """The box to show, with a border and the image's aspect ratio, and the image height."""
    border = BORDER * max(box.width(), box.height())
    shown = box.enlarged(border, border)
    aspect = min(MAX_ASPECT, max(MIN_ASPECT, shown.height() / shown.width()))
    height = max(1, round(width * aspect))

    # widen the short side so the cell keeps its proportions
    if shown.height() / shown.width() > aspect:
        grow = (shown.height() / aspect - shown.width()) / 2
        shown = shown.enlarged(grow, 0)
    else:
        grow = (shown.width() * aspect - shown.height()) / 2
        shown = shown.enlarged(0, grow)
    return shown, height


def png_size(path):
    with open(path, "rb") as stream:
        head = stream.read(24)
    if len(head) < 24 or head[:8] != b"\x89PNG\r\n\x1a\n" or head[12:16] != b"IHDR":
        raise Refused(f"{path}: not a PNG")
    return struct.unpack(">II", head[16:24])


def render(gds, cell_name, out, width):
    if width < 16:
        raise Refused(f"width {width} is too small (at least 16 px)")
    if Path(out).suffix.lower() != ".png":
        raise Refused(f"{out}: the picture must be a .png file")
    colours = layer_file()

    # Set up an off-screen view. Labels are hidden because they are unreadable at this size.
    view = lay.LayoutView()
    view.set_config("background-color", BACKGROUND)
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    box = open_cell(view, gds, cell_name)
    view.load_layer_props(str(colours), True)
    view.max_hier()

    # draw the cell into the file
    shown, height = frame(box, width)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(out), width, height, 1, 1, 0, shown, False)

    # check what was written
    if not out.is_file():
        raise Refused(f"{out}: nothing was written")
    written = png_size(out)
    if written != (width, height):
        raise Refused(f"{out}: written as {written[0]} x {written[1]} px, not {width} x {height}")
    return height, out.stat().st_size


def main():
    parser = argparse.ArgumentParser(description="Render one cell of a GDS file to a PNG picture.")
    parser.add_argument("--cell", required=True, help="cell to render, with everything below it")
    parser.add_argument("--out", required=True, help="PNG file to write")
    parser.add_argument("--width", type=int, default=800, help="image width in pixels (800)")
    parser.add_argument("gds", help="GDS file holding the cell")
    arguments = parser.parse_args()

    if lay is None:
        print(f"render: {sys.executable} cannot import klayout.lay; run with $PYTHON_EXE")
        return 1
    try:
        height, size = render(arguments.gds, arguments.cell, arguments.out, arguments.width)
    except Refused as error:
        print(f"render: refused: {error}")
        return 1
    print(f"render: wrote {arguments.out} ({arguments.cell}, {arguments.width} x {height} px, {size} bytes)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
