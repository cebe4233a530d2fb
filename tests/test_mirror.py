"""Wide-swing cascode mirror generator tests"""

import pytest

from conftest import instances
from sanecells.primitives import ParameterError
from sanecells.primitives.mirror import draw_mirror, mirror
from sanecells.style import check as style_check

MODELS = {"nfet": "sky130_fd_pr__nfet_g5v0d10v5", "pfet": "sky130_fd_pr__pfet_g5v0d10v5"}

kinds = pytest.mark.parametrize("kind", ["nfet", "pfet"])


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    root = tmp_path_factory.mktemp("mirrors")
    for kind in MODELS:
        mirror(kind, width=2.0, fingers=2, cascode_width=2.0, cascode_fingers=2, bias_width=0.5,
               bias_fingers=2, name=f"{kind}_mirror", root=root)
    return root


@kinds
def test_subcircuit_is_a_wide_swing_cascode(built, kind):
    text = (built / "spice" / f"{kind}_mirror.spice").read_text()
    assert f".subckt {kind}_mirror IN OUT BIAS RAIL B" in text
    devices = instances(text)
    expected = {
        "XM1": (["SIN", "IN", "RAIL", "B"], "2"),
        "XM2": (["SOUT", "IN", "RAIL", "B"], "2"),
        "XMC1": (["IN", "BIAS", "SIN", "B"], "1"),
        "XMC2": (["OUT", "BIAS", "SOUT", "B"], "1"),
        "XMB": (["BIAS", "BIAS", "RAIL", "B"], "6"),
    }
    assert set(devices) == set(expected)
    for name, (terminals, length) in expected.items():
        print(f"{name}: {devices[name]}")
        assert devices[name][0] == terminals
        assert devices[name][1] == MODELS[kind]
        assert devices[name][2]["l"] == length


@kinds
def test_style_checker_passes(built, kind):
    report = style_check(built / "gds" / f"{kind}_mirror.gds")
    print(report.summary)
    assert report.passed


@pytest.mark.parametrize("ratio, output, cascode", [(1, 4, 4), (2, 8, 8), ("1/2", 2, 2), (0.5, 2, 2),
                                                    ("0.5", 2, 2), (16, 64, 64)])
def test_ratio_scales_the_output_side(ratio, output, cascode):
    devices = instances(draw_mirror("nfet", fingers=4, cascode_fingers=4, ratio=ratio).subcircuit.text())
    assert devices["XM1"][2]["nf"] == "4" and devices["XMC1"][2]["nf"] == "4"
    assert int(devices["XM2"][2]["nf"]) == output
    assert int(devices["XMC2"][2]["nf"]) == cascode


@pytest.mark.parametrize("params, message", [
    ({"ratio": 0}, "positive"),
    ({"ratio": -1}, "positive"),
    ({"ratio": "two"}, "not a number"),
    ({"ratio": "1_0"}, "not a number"),
    ({"ratio": True}, "not a number"),
    ({"ratio": float("nan")}, "not a number"),
    ({"ratio": 0.1}, "0.2 output mirror"),
    ({"ratio": 33}, "66 output mirror"),
    ({"ratio": 0.5}, "1 output mirror"),
    ({"ratio": 1.5}, "3 output"),
    ({"fingers": 1}, "two fingers"),
    ({"cascode_fingers": 3}, "odd"),
    ({"bias_fingers": 0}, "two fingers"),
    ({"width": 12.005}, "over 24F"),
    ({"cascode_width": 0.415}, "no model"),
    ({"bias_width": 12.005}, "over 24F"),
    ({"device": "xfet"}, "unknown device"),
])
def test_bad_parameters_write_nothing(tmp_path, files_in, params, message):
    arguments = {"device": "nfet", "width": 2.0, "fingers": 2, "cascode_fingers": 2, **params}
    with pytest.raises(ParameterError, match=message):
        mirror(root=tmp_path, **arguments)
    assert files_in(tmp_path) == []
