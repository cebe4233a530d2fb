"""Devices under a full set of tracks"""

from sanecells.primitives import ParameterError
from sanecells.primitives.device import check
from sanecells.primitives.row import TRACK_WIDTH, Transistor, capacity, draw_cell, shared_segment


def draw_tracks(device="nfet", width=1.92, role="mirror", name=None):
    """Draw devices with a common gate and source and a drain each, one net for every track that fits.

    width is per finger in um. The gate, the source and each drain take one
    track over the devices, so that the row holds exactly as many nets as
    fit over a finger of this width, and no channel.
    """
    kind, model, w, l = check(device, width, 2, role)
    count = capacity(w, TRACK_WIDTH) - 2
    if count < 1:
        raise ParameterError(f"width = {width} um holds {count + 2} tracks, and the cell needs three")
    name = name or f"{kind}_tracks_w{w}"
    transistors = [Transistor(f"M{index}", f"D{index}", "G", "S") for index in range(1, count + 1)]
    segment = shared_segment(transistors, [2] * count, w, l, role)
    drains = [transistor.drain for transistor in transistors]
    channels = {"top": ["G"] + drains, "bottom": ["S"]}
    return draw_cell(name, kind, model, [segment], channels, ("G", "S", *drains, "B"))


def tracks(device="nfet", width=1.92, role="mirror", name=None, root=None):
    """Draw the tracks limit cell and write its GDS and SPICE files."""
    cell = draw_tracks(device, width, role, name)
    cell.write(root)
    return cell
