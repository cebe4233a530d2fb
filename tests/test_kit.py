"""Kit fact tests"""

import os
from pathlib import Path

import pytest

from sanecells import kit

# Hand-read bins of models_fet.spice
BIN_COUNT = {"nfet": 56, "pfet": 49}
LMIN_UM = [0.5, 0.6, 0.8, 1.0, 2.0, 4.0, 8.0]
WMIN_UM = {
    "nfet": [0.42, 0.75, 1.0, 3.0, 5.0, 7.0, 15.0, 20.0],
    "pfet": [0.42, 0.75, 1.0, 3.0, 7.0, 15.0, 20.0],
}
LEAST_LMIN_UM = 0.5
LEAST_WMIN_UM = 0.42

LAYERS = {
    "diff.drawing": (65, 20),
    "poly.drawing": (66, 20),
    "met1.label": (68, 5),
    "hvi.drawing": (75, 20),
}


def microns(values):
    return sorted({round(value * 1e6, 3) for value in values})


@pytest.mark.parametrize("device", ["nfet", "pfet"])
def test_f_is_half_micron(device):
    assert kit.f_nm(device) == 500
    assert kit.f_nm(device) == round(LEAST_LMIN_UM * 1000)


@pytest.mark.parametrize("device", ["nfet", "pfet"])
def test_bins_match_hand_reading(device):
    bins = kit.model_bins(device)

    assert len(bins) == BIN_COUNT[device]
    assert microns(lmin for lmin, _, _, _ in bins) == LMIN_UM
    assert microns(wmin for _, _, wmin, _ in bins) == WMIN_UM[device]


@pytest.mark.parametrize("device", ["nfet", "pfet"])
def test_least_width_is_least_wmin(device):
    assert kit.least_width_nm(device) == round(LEAST_WMIN_UM * 1000)


def test_model_library_sits_in_pdk_root():
    expected = Path(os.environ["PDK_ROOT"]) / "sky130A" / kit.MODEL_LIBRARY
    assert kit.kit_file(kit.MODEL_LIBRARY) == expected


@pytest.mark.parametrize("short, full", [
    ("nfet", "sky130_fd_pr__nfet_g5v0d10v5"),
    ("pfet", "sky130_fd_pr__pfet_g5v0d10v5"),
])
def test_device_names(short, full):
    assert kit.device_name(short) == full
    assert kit.device_name(full) == full


@pytest.mark.parametrize("name", sorted(LAYERS))
def test_layer_numbers(name):
    assert kit.layer(name) == kit.Layer(*LAYERS[name])


def test_layer_map_text_is_parsed():
    text = "<name>diff.drawing - 65/20</name>\n<name>met1.label - 68/5</name>"
    assert kit.layers_from_text(text) == {
        "diff.drawing": kit.Layer(65, 20),
        "met1.label": kit.Layer(68, 5),
    }


# Failures

def test_made_up_kit_is_refused():
    with pytest.raises(kit.KitError, match="'nokit' is not installed"):
        kit.kit_path("nokit")
    with pytest.raises(kit.KitError, match="'nokit' is not installed"):
        kit.f_nm("nfet", kit="nokit")


def test_unset_pdk_root_is_refused(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")

    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.kit_path()
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.kit_file(kit.LAYER_MAP)


def test_missing_kit_file_is_refused():
    with pytest.raises(kit.KitError, match="no file libs.tech/nokit.spice"):
        kit.kit_file("libs.tech/nokit.spice")


def test_unknown_device_is_refused():
    with pytest.raises(kit.KitError, match="unknown device 'nfet_nokit'"):
        kit.device_name("nfet_nokit")
    with pytest.raises(kit.KitError, match="unknown device 'nfet_nokit'"):
        kit.f_nm("nfet_nokit")


def test_bins_without_lmin_are_refused(cases):
    text = (cases / "garbled_models.spice").read_text()
    with pytest.raises(kit.KitError, match="nhv_model has no lmin"):
        kit.bins_from_text(text, "nfet")


def test_missing_subcircuit_is_refused(cases):
    text = (cases / "garbled_models.spice").read_text()
    with pytest.raises(kit.KitError, match="no subcircuit for sky130_fd_pr__pfet_g5v0d10v5"):
        kit.bins_from_text(text, "pfet")


def test_empty_layer_map_is_refused():
    with pytest.raises(kit.KitError, match="names no layer"):
        kit.layers_from_text("")


def test_unknown_layer_is_refused():
    with pytest.raises(kit.KitError, match="'nokit.drawing' is not in"):
        kit.layer("nokit.drawing")


# Oxide capacitance of the model: epsrox = 3.9 and toxe = 11.6 nm give 2.977 fF/um2 by hand
OXIDE_FF = 3.9 * 8.854e-12 / 11.6e-9 * 1e3


@pytest.mark.parametrize("device", ["nfet", "pfet"])
def test_oxide_capacitance_matches_a_hand_figure(device):
    value = kit.oxide_capacitance_ff(device)
    print(f"{device}: {value:.3f} fF/um2 against {OXIDE_FF:.3f} by hand")
    assert value == pytest.approx(OXIDE_FF, rel=0.02)


def test_oxide_capacitance_refuses_a_model_without_toxe(cases):
    print("reading toxe from the garbled model file")
    with pytest.raises(kit.KitError, match="no toxe"):
        kit.oxide_from_text((cases / "garbled_models.spice").read_text(), "nfet")


def test_oxide_capacitance_refuses_a_garbled_toxe():
    text = (".subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b\n"
            "Mn d g s b nhv_model l = 1 w = 1\n.ends\n"
            ".model nhv_model.1 nmos toxe = 1.16E-8x\n")
    with pytest.raises(kit.KitError, match="cannot read"):
        kit.oxide_from_text(text, "nfet")
