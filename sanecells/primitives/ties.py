"""Guard rings and tie strips"""

from sanecells.draw import Box, Drawing, cut_array, stack_to_met1
from sanecells.netlist import Subcircuit
from sanecells.primitives import Cell, ParameterError, size_nm
from sanecells.rules import RULES

# Tap strip width across its run: a contact with licon.7 on both sides
TAP_WIDTH = RULES["licon.1"] + 2 * RULES["licon.7"]

BODY = {
    "p": {"implant": "psdm.drawing", "net": "VSS"},
    "n": {"implant": "nsdm.drawing", "net": "VDD"},
}

# Shortest strip that still holds one contact and meets the met1 area rule
LEAST_LENGTH = 1000

# A strip's mcon row runs out to the ring's corners, 120 nm beyond each end of
# a side. A side's li can end 40 nm short of the side's end, and an mcon row
# filling it came 160 nm from the strip's for 7, 8 or 9 licons over a multiple
# of 18, so the sides keep their mcons this far inside to hold ct.2 there.
CORNER_KEEP = RULES["ct.2"] - (TAP_WIDTH - RULES["ct.1"]) // 2


def draw_tap(drawing, box, body, ends=0):
    """Draw a contacted tap over box, running along its longer side.

    The mcons keep ends nm inside both ends of the run. Returns the met1 box.
    The caller draws the implant, the well and hvi, so that neighbouring taps
    of one cell can share them.
    """
    if body not in BODY:
        raise ParameterError(f"body must be 'p' or 'n', not {body!r}")
    vertical = box.height >= box.width
    across = box.width if vertical else box.height
    if across < TAP_WIDTH:
        raise ParameterError(f"tap is {across} nm across, less than {TAP_WIDTH} nm")
    drawing.box("tap.drawing", box)

    size, space, enclosure = RULES["licon.1"], RULES["licon.2"], RULES["licon.7"]
    licons = cut_array(drawing, "licon1.drawing", box, size, space, enclosure, enclosure)
    within = box.grow(0, -ends) if vertical else box.grow(-ends, 0)
    return stack_to_met1(drawing, licons, vertical, within)


def tap_implant(drawing, box, body):
    drawing.box(BODY[body]["implant"], box.grow(RULES["nsd.5a"]))


def ring_boxes(inner):
    """The four tap boxes of a closed ring round an inner opening."""
    t = TAP_WIDTH
    outer = inner.grow(t)
    return [
        Box(outer.x1, outer.y1, outer.x2, inner.y1),
        Box(outer.x1, inner.y2, outer.x2, outer.y2),
        Box(outer.x1, inner.y1, inner.x1, inner.y2),
        Box(inner.x2, inner.y1, outer.x2, inner.y2),
    ]


def draw_taps(drawing, boxes, body, closed=False):
    """Draw contacted taps with their implant, and return their met1 boxes.

    In a closed ring the vertical boxes are the sides, which meet the strips
    above and below at the corners.
    """
    metals = [draw_tap(drawing, box, body, CORNER_KEEP if closed and box.height >= box.width else 0)
              for box in boxes]

    # close li and met1 round a ring, because the cut rows of two sides stop short of each other
    if closed:
        for box in boxes:
            for layer, width in (("li1.drawing", RULES["licon.1"]),
                                 ("met1.drawing", RULES["ct.1"] + 2 * RULES["m1.4"])):
                margin = (TAP_WIDTH - width) // 2
                if box.height >= box.width:
                    drawing.box(layer, Box(box.x1 + margin, box.y1 - TAP_WIDTH + margin,
                                           box.x2 - margin, box.y2 + TAP_WIDTH - margin))
                else:
                    drawing.box(layer, Box(box.x1 + margin, box.y1 + margin,
                                           box.x2 - margin, box.y2 - margin))
    for box in boxes:
        tap_implant(drawing, box, body)
    return metals


def _tie_cell(name, body, net, boxes, closed=False):
    drawing = Drawing(name)
    metals = draw_taps(drawing, boxes, body, closed)

    outline = boxes[0]
    for box in boxes[1:]:
        outline = outline.union(box)
    if body == "n":
        well = outline.grow(RULES["difftap.19"])
        drawing.box("nwell.drawing", well)
        drawing.box("hvi.drawing", well)
    else:
        drawing.box("hvi.drawing", outline.grow(RULES["difftap.22"]))

    drawing.pin("met1", net, metals[0])
    return Cell(drawing, Subcircuit(name, (net,)))


def _check_body(body, net):
    if body not in BODY:
        raise ParameterError(f"body must be 'p' or 'n', not {body!r}")
    net = net or BODY[body]["net"]
    if not net.isidentifier():
        raise ParameterError(f"net name {net!r} is not a plain identifier")
    return net


def draw_strip(body, length=5.0, net=None, name=None):
    """A straight vertical tap strip of the given length in um."""
    net = _check_body(body, net)
    length_nm = size_nm(length, "length")
    if length_nm < LEAST_LENGTH:
        raise ParameterError(f"length = {length} um is less than {LEAST_LENGTH / 1000} um")
    name = name or f"{body}tap_strip_l{length_nm}"
    return _tie_cell(name, body, net, [Box(0, 0, TAP_WIDTH, length_nm)])


def draw_ring(body, width=5.0, height=5.0, net=None, name=None):
    """A closed tap ring around an opening of width by height in um."""
    net = _check_body(body, net)
    inner_x = size_nm(width, "width")
    inner_y = size_nm(height, "height")

    # the implant ring keeps its inner opening at nsdm.1
    least = 2 * RULES["nsd.5a"] + RULES["nsdm.1"]
    least = max(least, LEAST_LENGTH)
    for value, what in ((inner_x, "width"), (inner_y, "height")):
        if value < least:
            raise ParameterError(f"{what} = {value / 1000} um is less than {least / 1000} um")

    boxes = ring_boxes(Box(TAP_WIDTH, TAP_WIDTH, TAP_WIDTH + inner_x, TAP_WIDTH + inner_y))
    name = name or f"{body}tap_ring_{inner_x}x{inner_y}"
    return _tie_cell(name, body, net, boxes, closed=True)


def ptap_strip(length=5.0, net=None, name="ptap_strip", root=None):
    cell = draw_strip("p", length, net, name)
    cell.write(root)
    return cell


def ntap_strip(length=5.0, net=None, name="ntap_strip", root=None):
    cell = draw_strip("n", length, net, name)
    cell.write(root)
    return cell


def ptap_ring(width=5.0, height=5.0, net=None, name="ptap_ring", root=None):
    cell = draw_ring("p", width, height, net, name)
    cell.write(root)
    return cell


def ntap_ring(width=5.0, height=5.0, net=None, name="ntap_ring", root=None):
    cell = draw_ring("n", width, height, net, name)
    cell.write(root)
    return cell
