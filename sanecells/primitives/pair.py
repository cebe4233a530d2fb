"""Differential pair"""

from sanecells.primitives.device import check
from sanecells.primitives.row import Transistor, common_source_segment, draw_cell

PORTS = ("DA", "GA", "DB", "GB", "S", "B")

# Gate A and drain A above the row, the rest below it
CHANNELS = {"top": ["GA", "DA"], "bottom": ["GB", "DB", "S"]}


def draw_pair(device="nfet", width=4.5, fingers=4, name=None):
    """Draw two matched devices interdigitated on one diffusion, and return the cell unwritten.

    width is per finger in um and fingers is the count of each device. The
    length is 1.25F, the one of role pair.
    """
    kind, model, w, l = check(device, width, fingers, "pair")
    name = name or f"{kind}_pair_w{w}_nf{fingers}"
    first = Transistor("MA", "DA", "GA", "S")
    second = Transistor("MB", "DB", "GB", "S")
    segment = common_source_segment(first, second, w, l, "pair", (fingers, fingers))
    return draw_cell(name, kind, model, [segment], CHANNELS, PORTS)


def pair(device="nfet", width=4.5, fingers=4, name=None, root=None):
    """Draw a differential pair and write its GDS and SPICE files."""
    cell = draw_pair(device, width, fingers, name)
    cell.write(root)
    return cell
