"""Tie generator tests"""

from dataclasses import dataclass

import klayout.db as kdb
import pytest

from benches.studies.ring_corner import end_gaps
from sanecells.draw import Box, Drawing, stack_to_met1
from sanecells.primitives import ParameterError
from sanecells.primitives.ties import (CORNER_KEEP, TAP_WIDTH, draw_ring, draw_strip, ntap_ring,
                                       ntap_strip, ptap_ring, ptap_strip)
from sanecells.rules import RULES

STACK = ["tap", "licon", "li", "mcon", "met1"]

# max(2 x nsd.5a + nsdm.1, LEAST_LENGTH)
LEAST_OPENING_UM = 1.0
LEAST_STRIP_UM = 1.0

TIE_CELLS = [
    (ptap_ring, {}, "VSS"),
    (ntap_ring, {}, "VDD"),
    (ptap_strip, {}, "VSS"),
    (ntap_strip, {}, "VDD"),
    (ptap_ring, {"width": LEAST_OPENING_UM, "height": LEAST_OPENING_UM}, "VSS"),
    (ntap_ring, {"width": LEAST_OPENING_UM, "height": LEAST_OPENING_UM}, "VDD"),
    (ptap_strip, {"length": LEAST_STRIP_UM}, "VSS"),
    (ntap_strip, {"length": LEAST_STRIP_UM}, "VDD"),
]
TIE_IDS = ["ptap_ring", "ntap_ring", "ptap_strip", "ntap_strip",
           "least_ptap_ring", "least_ntap_ring", "least_ptap_strip", "least_ntap_strip"]


@dataclass
class Net:
    name: str
    shapes: dict


def tie_nets(view):
    """Nets of the tap to met1 stack, named by the met1 labels on them."""
    extractor = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(view.layout, view.cell, []))

    # Give a layer missing from the file an empty region: a None index would read as layer 0
    def stack_layer(name, make):
        index = view.index(name)
        return make(index, name) if index is not None else extractor.make_layer(name)

    layers = {name: stack_layer(name, extractor.make_layer) for name in STACK}
    labels = stack_layer("met1.label", extractor.make_text_layer)

    # Connect each layer to the one above
    for name in STACK:
        extractor.connect(layers[name])
    for lower, upper in zip(STACK, STACK[1:]):
        extractor.connect(layers[lower], layers[upper])
    extractor.connect(layers["met1"], labels)

    # Extract and collect nets
    extractor.extract_netlist()
    circuit = extractor.netlist().circuit_by_name(view.cell.name)
    return [Net(net.name, {name: extractor.shapes_of_net(net, layer, True)
                           for name, layer in layers.items()})
            for net in circuit.each_net()]


def erase(drawing, layers, names, box=None):
    """Erase a box, or everything, from some layers of a drawing."""
    for name in names:
        shapes = drawing.cell.shapes(drawing.layout.find_layer(*layers[name]))
        kept = kdb.Region(shapes) - kdb.Region(box) if box else kdb.Region()
        shapes.clear()
        shapes.insert(kept)


def write_and_read(cell, root, readback):
    gds, _ = cell.write(root)
    return readback(gds)


# Limits

@pytest.mark.parametrize("writer", [ptap_strip, ntap_strip])
def test_least_strip_is_written(tmp_path, files_in, writer):
    writer(length=LEAST_STRIP_UM, name="strip", root=tmp_path)
    assert files_in(tmp_path) == ["gds/strip.gds", "spice/strip.spice"]


@pytest.mark.parametrize("writer", [ptap_strip, ntap_strip])
def test_short_strip_writes_nothing(tmp_path, files_in, writer):
    with pytest.raises(ParameterError, match="less than 1.0 um"):
        writer(length=LEAST_STRIP_UM - 0.005, name="strip", root=tmp_path)
    assert files_in(tmp_path) == []


@pytest.mark.parametrize("writer", [ptap_ring, ntap_ring])
def test_least_ring_opening_is_written(tmp_path, files_in, writer):
    writer(width=LEAST_OPENING_UM, height=LEAST_OPENING_UM, name="ring", root=tmp_path)
    assert files_in(tmp_path) == ["gds/ring.gds", "spice/ring.spice"]


@pytest.mark.parametrize("writer", [ptap_ring, ntap_ring])
@pytest.mark.parametrize("side", ["width", "height"])
def test_narrow_ring_opening_writes_nothing(tmp_path, files_in, writer, side):
    with pytest.raises(ParameterError, match=f"{side} = 0.995 um is less than 1.0 um"):
        writer(**{side: LEAST_OPENING_UM - 0.005}, name="ring", root=tmp_path)
    assert files_in(tmp_path) == []


# Off-grid sizes are bad parameters like any other, so they must raise ParameterError
@pytest.mark.parametrize("writer, params", [
    (ptap_strip, {"length": 1.0025}),
    (ntap_ring, {"width": 1.0025}),
], ids=["strip", "ring"])
def test_off_grid_size_writes_nothing(tmp_path, files_in, writer, params):
    with pytest.raises(ParameterError, match="not on the 5 nm grid"):
        writer(**params, name="tie", root=tmp_path)
    assert files_in(tmp_path) == []


@pytest.mark.parametrize("draw", [draw_strip, draw_ring])
def test_bad_body_is_refused(draw):
    with pytest.raises(ParameterError, match="body must be 'p' or 'n', not 'x'"):
        draw("x")


@pytest.mark.parametrize("writer", [ptap_strip, ntap_strip, ptap_ring, ntap_ring])
@pytest.mark.parametrize("net", ["V DD", "1VSS", "VSS!"])
def test_bad_net_name_writes_nothing(tmp_path, files_in, writer, net):
    with pytest.raises(ParameterError, match="is not a plain identifier"):
        writer(net=net, name="tie", root=tmp_path)
    assert files_in(tmp_path) == []


def test_own_net_name_is_the_pin(tmp_path, readback):
    view = write_and_read(draw_strip("p", net="AVSS", name="strip"), tmp_path, readback)
    assert view.strings("met1.label") == ["AVSS"]


# Stand-in for LVS, which the sign-off tool refuses on a cell without a device

@pytest.mark.parametrize("writer, params, net", TIE_CELLS, ids=TIE_IDS)
def test_tie_cells_form_one_net_with_their_pin(tmp_path, readback, writer, params, net):
    cell = writer(**params, root=tmp_path)
    view = readback(tmp_path / "gds" / f"{cell.name}.gds")
    nets = tie_nets(view)

    assert view.strings("met1.label") == [net]
    assert [found.name for found in nets] == [net]
    for layer in ("tap", "li", "met1"):
        assert not view.region(layer).is_empty()
        assert (view.region(layer) - nets[0].shapes[layer]).is_empty()


def hvi_short(hvi, marked, least):
    """The parts of a region within least nm of the marked shapes that hvi leaves bare."""
    return marked.sized(least) - hvi


# Stand-in for the kit's difftap.22, which the sign-off tool's drc does not report on these cells

@pytest.mark.parametrize("writer, params, net", TIE_CELLS, ids=TIE_IDS)
def test_tie_cells_hold_their_taps_inside_hvi(tmp_path, readback, writer, params, net):
    cell = writer(**params, root=tmp_path)
    view = readback(tmp_path / "gds" / f"{cell.name}.gds")
    marked = view.region("tap") + view.region("diff")

    assert not marked.is_empty()
    assert hvi_short(view.region("hvi"), marked, RULES["difftap.22"]).is_empty()


@pytest.mark.parametrize("enclosure, short", [(RULES["difftap.22"], False),
                                              (RULES["difftap.22"] - 5, True)])
def test_hvi_short_of_a_tap_is_found(enclosure, short):
    tap = kdb.Region(kdb.Box(0, 0, TAP_WIDTH, 2000))
    hvi = kdb.Region(kdb.Box(0, 0, TAP_WIDTH, 2000).enlarged(enclosure, enclosure))
    assert (not hvi_short(hvi, tap, RULES["difftap.22"]).is_empty()) == short


def test_tap_outside_hvi_is_found():
    tap = kdb.Region(kdb.Box(0, 0, TAP_WIDTH, 2000))
    assert not hvi_short(kdb.Region(), tap, RULES["difftap.22"]).is_empty()


@pytest.mark.parametrize("body, net", [("p", "VSS"), ("n", "VDD")])
def test_cut_ring_forms_two_nets(tmp_path, readback, layers, body, net):
    cell = draw_ring(body, name="ring")

    # Cut both sides at mid height
    outline = cell.drawing.bbox()
    middle = (outline.y1 + outline.y2) // 2 // 5 * 5
    erase(cell.drawing, layers, STACK,
          kdb.Box(outline.x1 - 100, middle - 100, outline.x2 + 100, middle + 100))

    nets = tie_nets(write_and_read(cell, tmp_path, readback))
    assert sorted(found.name for found in nets) == ["", net]


@pytest.mark.parametrize("body, net", [("p", "VSS"), ("n", "VDD")])
def test_strip_without_mcon_forms_two_nets(tmp_path, readback, layers, body, net):
    cell = draw_strip(body, name="strip")
    erase(cell.drawing, layers, ["mcon"])

    nets = {found.name: found for found in tie_nets(write_and_read(cell, tmp_path, readback))}
    assert sorted(nets) == ["", net]
    assert nets[net].shapes["tap"].is_empty()
    assert not nets[""].shapes["tap"].is_empty()


def test_stray_met1_forms_second_net(tmp_path, readback, layers):
    cell = draw_strip("p", name="strip")
    outline = cell.drawing.bbox()
    cell.drawing.cell.shapes(cell.drawing.layout.find_layer(*layers["met1"])).insert(
        kdb.Box(outline.x2 + 1000, outline.y1, outline.x2 + 1500, outline.y2))

    nets = tie_nets(write_and_read(cell, tmp_path, readback))
    assert sorted(found.name for found in nets) == ["", "VSS"]


# Ring corners

# Side heights whose filled mcon row ends 60, 50 and 40 nm short of the side's ends, and
# 9.25 um, which repeats the last one 18 licons higher
CORNER_HEIGHTS_NM = [2450, 2790, 3130, 9250]


@pytest.mark.parametrize("body", ["p", "n"])
@pytest.mark.parametrize("height", CORNER_HEIGHTS_NM)
def test_ring_side_keeps_its_mcons_from_the_corners(body, height):
    print(f"{body}-tap side of {height} nm")
    assert min(end_gaps(height, closed=True, body=body)[:2]) >= CORNER_KEEP


@pytest.mark.parametrize("height", CORNER_HEIGHTS_NM)
def test_open_strip_fills_its_li(height):
    assert min(end_gaps(height, closed=False)[:2]) < CORNER_KEEP


def test_corner_keep_reaches_the_strip_spacing():
    assert CORNER_KEEP + (TAP_WIDTH - RULES["ct.1"]) // 2 == RULES["ct.2"]


# Six mcons at 360 nm pitch take 1970 nm of the 2000 nm box, nine take 3050 nm of the 3160 nm li
@pytest.mark.parametrize("within, count", [(Box(0, 500, 170, 2500), 6), (None, 9)])
def test_mcons_stay_within_their_box(within, count):
    drawing = Drawing("stack")
    stack_to_met1(drawing, Box(0, 0, 170, 3000), vertical=True, within=within)
    mcons = [polygon.bbox() for polygon in drawing.region("mcon.drawing").each()]
    assert len(mcons) == count
    if within is not None:
        assert min(box.bottom for box in mcons) >= within.y1
        assert max(box.top for box in mcons) <= within.y2


def test_mcons_without_room_are_refused():
    drawing = Drawing("stack")
    with pytest.raises(ValueError):
        stack_to_met1(drawing, Box(0, 0, 170, 3000), vertical=True, within=Box(0, 4000, 170, 5000))
