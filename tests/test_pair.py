"""Differential pair generator tests"""

import klayout.db as kdb
import numpy as np
import pytest

from conftest import instances
from sanecells.primitives import ParameterError
from sanecells.primitives.pair import draw_pair, pair
from sanecells.style import check as style_check
from sanecells.style.layout import Cell as StyleCell

MODELS = {"nfet": "sky130_fd_pr__nfet_g5v0d10v5", "pfet": "sky130_fd_pr__pfet_g5v0d10v5"}
PAIR_LENGTH_NM = 625
WELL_DISTANCE_NM = 2000

kinds = pytest.mark.parametrize("kind", ["nfet", "pfet"])


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    root = tmp_path_factory.mktemp("pairs")
    for kind in MODELS:
        pair(kind, width=1.5, fingers=4, name=f"{kind}_pair", root=root)
    return root


@kinds
def test_subcircuit_holds_two_matched_devices(built, kind):
    path = built / "spice" / f"{kind}_pair.spice"
    assert f".subckt {kind}_pair DA GA DB GB S B" in path.read_text()
    devices = instances(path.read_text())
    assert devices["XMA"][0] == ["DA", "GA", "S", "B"]
    assert devices["XMB"][0] == ["DB", "GB", "S", "B"]
    for terminals, model, params in devices.values():
        assert model == MODELS[kind]
        assert params == {"w": "6", "l": "0.625", "nf": "4"}


@kinds
def test_gates_of_both_devices_share_a_centroid(built, kind):
    cell = StyleCell(built / "gds" / f"{kind}_pair.gds")
    centres = {}
    for device in cell.devices:
        xs = [gate.box.center().x for gate in device.gates]
        print(f"{device.net_name}: {len(xs)} gates at {sorted(xs)}")
        assert {gate.length for gate in device.gates} == {PAIR_LENGTH_NM}
        centres[device.net_name] = sum(xs) / len(xs)
    assert set(centres) == {"GA", "GB"}
    assert centres["GA"] == centres["GB"]


@kinds
def test_pins_lie_on_their_metal(built, kind, readback):
    view = readback(built / "gds" / f"{kind}_pair.gds")
    assert view.strings("met1.label") == ["B"]
    met2 = view.layout.layer(69, 20)
    labels = view.layout.layer(69, 5)
    tracks = kdb.Region(view.cell.begin_shapes_rec(met2))
    texts = kdb.Texts(view.cell.begin_shapes_rec(labels))
    assert sorted(text.string for text in texts.each()) == ["DA", "DB", "GA", "GB", "S"]
    for text in texts.each():
        assert tracks.interacting(kdb.Texts([text])).count() == 1


def test_pfet_pair_keeps_its_well_distance(built, readback):
    view = readback(built / "gds" / "pfet_pair.gds")
    well = view.region("nwell")
    assert well.merged().count() == 1
    assert well.enclosing_check(view.region("diff"), WELL_DISTANCE_NM).is_empty()


@kinds
def test_style_checker_passes(built, kind):
    report = style_check(built / "gds" / f"{kind}_pair.gds")
    print(report.summary)
    assert report.passed


@kinds
def test_least_and_widest_fingers_are_drawn(kind):
    for width in (0.42, 12.0):
        assert draw_pair(kind, width=width, fingers=2).name


def test_most_fingers_and_a_long_name_are_drawn():
    cell = draw_pair("nfet", width=0.42, fingers=np.int64(64), name="n" * 64)
    assert instances(cell.subcircuit.text())["XMA"][2]["nf"] == "64"


@pytest.mark.parametrize("params, message", [
    ({"fingers": 1}, "two fingers"),
    ({"fingers": 3}, "odd"),
    ({"width": 0.415}, "no model"),
    ({"width": 12.005}, "over 24F"),
    ({"width": 1.501}, "grid"),
    ({"width": float("inf")}, "not a finite number"),
    ({"width": True}, "not a finite number"),
    ({"width": "0.5"}, "not a finite number"),
    ({"fingers": 66}, "over 64"),
    ({"fingers": 4.0}, "not a whole number"),
    ({"device": "xfet"}, "unknown device"),
    ({"name": "../escape"}, "cell name"),
    ({"name": "has space"}, "cell name"),
    ({"name": "n" * 65}, "cell name"),
])
def test_bad_parameters_write_nothing(tmp_path, files_in, params, message):
    arguments = {"device": "nfet", "width": 1.5, "fingers": 2, **params}
    with pytest.raises(ParameterError, match=message):
        pair(root=tmp_path, **arguments)
    assert files_in(tmp_path) == []
