"""MiM array generator tests"""

import klayout.db as kdb
import pytest

from conftest import instances
from sanecells.primitives import ParameterError
from sanecells.primitives.mim import area_table, draw_mim, hand_capacitance_ff, mim_array

MODEL = "sky130_fd_pr__cap_mim_m3_1"

CAPM = (89, 44)
VIA3 = (70, 44)
MET3 = (70, 20)
MET4 = (71, 20)
MET3_LABEL = (70, 5)
MET4_LABEL = (71, 5)


def boxes(cell, layer):
    index = cell.drawing.layout.find_layer(*layer)
    if index is None:
        return []
    region = kdb.Region(cell.drawing.cell.begin_shapes_rec(index))
    found = [polygon.bbox() for polygon in region.each()]
    return sorted((box.left, box.bottom, box.right, box.top) for box in found)


def merged(cell, layer):
    index = cell.drawing.layout.find_layer(*layer)
    return kdb.Region(cell.drawing.cell.begin_shapes_rec(index)).merged()


def labels(cell, layer):
    index = cell.drawing.layout.find_layer(*layer)
    shapes = cell.drawing.cell.shapes(index)
    return {shape.text_string: (shape.text_pos.x, shape.text_pos.y) for shape in shapes.each() if shape.is_text()}


def test_least_unit_has_exact_coordinates():
    print("drawing one 1 um unit without a ring")
    cell = draw_mim(1.0, 1.0, 1, 1, ring=False, name="least")
    assert boxes(cell, MET3) == [(0, 0, 1280, 1280)]
    assert boxes(cell, CAPM) == [(140, 140, 1140, 1140)]

    # a stripe of met4 down the middle, one via3 column at the capm.4 inset
    assert merged(cell, MET4).bbox() == kdb.Box(475, 215, 805, 1065)
    assert boxes(cell, VIA3) == [(540, 340, 740, 540), (540, 740, 740, 940)]
    assert labels(cell, MET4_LABEL) == {"TOP": (640, 640)}
    assert labels(cell, MET3_LABEL) == {"BOT": (70, 640)}


def test_subcircuit_lists_each_unit_with_the_top_plate_first():
    cell = draw_mim(2.0, 5.0, 1, 3, ring=False, name="oblong")
    assert cell.subcircuit.ports == ("TOP", "BOT")
    devices = instances(cell.subcircuit.text())
    assert sorted(devices) == ["XC0", "XC1", "XC2"]
    for terminals, model, params in devices.values():
        assert terminals == ["TOP", "BOT"]
        assert model == MODEL
        assert params == {"w": "2", "l": "5"}


def test_ring_adds_dummies_with_both_plates_on_the_bottom_plate():
    print("drawing a 2 x 3 array with its dummy ring")
    cell = draw_mim(1.5, 1.5, 2, 3, ring=True, name="ringed")
    assert len(boxes(cell, CAPM)) == 4 * 5
    devices = instances(cell.subcircuit.text())
    active = {name: value for name, value in devices.items() if name.startswith("XC")}
    dummy = {name: value for name, value in devices.items() if name.startswith("XD")}
    assert len(active) == 6 and len(dummy) == 14
    assert all(terminals == ["TOP", "BOT"] for terminals, _, _ in active.values())
    assert all(terminals == ["BOT", "BOT"] for terminals, _, _ in dummy.values())

    # the lead takes TOP to the lower edge, in the gap left of the first active column
    x, y = labels(cell, MET4_LABEL)["TOP"]
    assert y == 150
    first_active_x = 140 + 1500 + 840
    assert first_active_x - 300 < x < first_active_x


def test_ring_grows_the_plate_by_one_unit_and_gap_a_side():
    plain = draw_mim(3.0, 2.0, 2, 2, ring=False).drawing.bbox()
    ringed = draw_mim(3.0, 2.0, 2, 2, ring=True).drawing.bbox()
    assert ringed.width - plain.width == 2 * (3000 + 840)
    assert ringed.height - plain.height == 2 * (2000 + 840)


def test_default_name_follows_the_parameters():
    assert draw_mim(4.0, 4.0, 2, 2, ring=True).name == "mim_w4_l4_2x2_ring"
    assert draw_mim(3.01, 1.5, 1, 2).name == "mim_w3p01_l1p5_1x2"
    assert draw_mim(3.01, 1.5, 1, 2).name == draw_mim(3.01, 1.5, 1, 2).name


def test_one_call_writes_one_gds_and_one_subcircuit(tmp_path, files_in):
    mim_array(2.0, 2.0, 1, 1, ring=True, name="written", root=tmp_path)
    assert files_in(tmp_path) == ["gds/written.gds", "spice/written.spice"]
    assert ".subckt written TOP BOT" in (tmp_path / "spice" / "written.spice").read_text()


@pytest.mark.parametrize("params, named", [
    ({"unit_width": 0.995}, "unit_width"),
    ({"unit_length": 0.995}, "unit_length"),
    ({"unit_width": 1.002}, "unit_width"),
    ({"unit_width": 100.005}, "unit_width"),
    ({"unit_length": 100.005}, "unit_length"),
    ({"unit_width": float("inf")}, "unit_width"),
    ({"unit_length": "4"}, "unit_length"),
    ({"rows": 0}, "rows"),
    ({"columns": 0}, "columns"),
    ({"rows": 1.5}, "rows"),
    ({"columns": True}, "columns"),
    ({"rows": 32, "columns": 33}, "rows x columns"),
    ({"ring": "yes"}, "ring"),
])
def test_bad_parameters_stop_with_the_name(params, named):
    with pytest.raises(ParameterError, match=named):
        draw_mim(**{"unit_width": 1.0, "unit_length": 1.0, "rows": 1, "columns": 1, **params})


def test_limits_themselves_are_drawn():
    print("drawing the least unit in a ring and 1024 units")
    assert len(boxes(draw_mim(1.0, 1.0, 1, 1, ring=True), CAPM)) == 9
    assert len(boxes(draw_mim(1.0, 1.0, 32, 32), CAPM)) == 1024
    assert len(boxes(draw_mim(100.0, 1.0, 1, 1), CAPM)) == 1


def test_hand_figure_adds_0p15_um_to_each_dimension():
    assert hand_capacitance_ff(9000, 9000) == pytest.approx(2 * 9.15 * 9.15)
    assert hand_capacitance_ff(2000, 5000, units=3) == pytest.approx(3 * 2 * 2.15 * 5.15)


def test_area_table_gives_both_capacitors_with_and_without_the_ring():
    print("drawing the area table")
    rows = [line.split("|")[1:-1] for line in area_table().splitlines()[2:]]
    assert [row[0].strip() for row in rows] == ["membrane, 0.67 pF", "membrane, 0.67 pF", "refractory timer, 20 fF"]
    for row in rows:
        capacitance, plain, ringed = (float(cell) for cell in row[2:])
        assert ringed > plain
    assert float(rows[0][2]) == pytest.approx(669.8, abs=0.05)
    assert float(rows[0][3]) == pytest.approx(19.12 * 19.12, abs=0.05)
    assert float(rows[2][2]) == pytest.approx(20.0, abs=0.05)
