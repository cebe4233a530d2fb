"""Layout picture in the kit's colours"""

import argparse
import re
import sys
from pathlib import Path

import klayout.lay as klay

from sanecells import kit
from sanecells.draw import ROLE_LAYER

WIDTH = 1200
WIDEST = 20000

# Share of the cell's longer side left blank around it
MARGIN = 0.03

# Hide the role labels (200/0) and the implants. Role text lands on the pin names, and the
# implant dither covers the whole row and hides the diffusion and poly.
HIDDEN = ("nsdm.drawing", "psdm.drawing", "hvi.drawing", "hvntm.drawing")


class PictureError(Exception):
    pass


def hidden_layers():
    found = [kit.layer(name) for name in HIDDEN]
    return {(layer.layer, layer.datatype) for layer in found} | {ROLE_LAYER}


def reason(error):
    """KLayout's message without the method name that it appends."""
    return re.sub(r" in LayoutViewBase\.\w+$", "", str(error).splitlines()[0])


def load(view, gds):
    if not Path(gds).is_file():
        raise PictureError(f"no GDS file at {gds}")
    try:
        return view.load_layout(str(gds), False)
    except RuntimeError as error:
        raise PictureError(f"cannot read {gds}: {reason(error)}") from None


def pick_cell(layout, gds, name):
    if name is not None:
        if not layout.has_cell(name):
            raise PictureError(f"{gds} has no cell {name!r}")
        return layout.cell(name)
    tops = layout.top_cells()
    if not tops:
        raise PictureError(f"{gds} contains no cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise PictureError(f"{gds} has {len(tops)} top cells ({names}), so --cell is needed")
    return tops[0]


def framed(cell, width):
    """The cell's box with a margin, and the image height that keeps its aspect."""
    box = cell.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise PictureError(f"cell {cell.name!r} has no area to draw")
    box = box.enlarged(MARGIN * max(box.width(), box.height()))
    return box, max(1, round(width * box.height() / box.width()))


def draw(gds, png, width=WIDTH, cell_name=None):
    """Write a PNG of one cell and return the cell's name and the image height."""
    properties = kit.kit_file(kit.LAYER_MAP)
    hidden = hidden_layers()

    # load the layout and its cell
    view = klay.LayoutView()
    index = load(view, gds)
    layout = view.cellview(index).layout()
    cell = pick_cell(layout, gds, cell_name)
    box, height = framed(cell, width)
    view.select_cell(cell.cell_index(), index)

    # apply the kit's colours
    view.load_layer_props(str(properties), index, True)
    view.set_config("grid-visible", "false")
    view.max_hier()

    # hide the clutter
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        if (node.source_layer, node.source_datatype) in hidden:
            node.visible = False
        layers.next()

    # render
    view.zoom_box(box)
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    try:
        view.save_image_with_options(str(png), width, height, linewidth=0, oversampling=2,
                                     resolution=0, target=box, monochrome=False)
    except RuntimeError as error:
        raise PictureError(f"cannot write {png}: {reason(error)}") from None
    return cell.name, height


def pixels(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if not 1 <= value <= WIDEST:
        raise argparse.ArgumentTypeError(f"{value} is outside 1 to {WIDEST} px")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sanecells.views.picture",
                                     description="Draw a PNG of a GDS cell in the kit's layer colours.")
    parser.add_argument("gds", help="GDS file to draw")
    parser.add_argument("png", help="PNG file to write")
    parser.add_argument("--width", type=pixels, default=WIDTH, help=f"image width in px (default {WIDTH})")
    parser.add_argument("--cell", help="cell to draw (default: the single top cell)")
    arguments = parser.parse_args(argv)
    try:
        name, height = draw(arguments.gds, arguments.png, arguments.width, arguments.cell)
    except (kit.KitError, PictureError) as error:
        print(f"picture: {error}", file=sys.stderr)
        return 1
    print(f"picture: wrote {arguments.png}, cell {name}, {arguments.width} x {height} px")
    return 0


if __name__ == "__main__":
    sys.exit(main())
