"""Neuron schematic views"""

import copy
import json
import re
from pathlib import Path

import pytest

from sanecells.views import schematic

ROOT = Path(__file__).parent.parent
SIZING = ROOT / "build" / "sizing" / "neuron.json"


@pytest.fixture(scope="module")
def sizing():
    assert SIZING.exists(), f"{SIZING} is missing: run make sizing"
    return json.loads(SIZING.read_text())


def test_committed_views_equal_the_generator_output(sizing):
    for name, text in schematic.views(sizing).items():
        committed = ROOT / "xschem" / name
        assert committed.exists(), f"{committed} is missing: run make schematic"
        assert committed.read_text() == text, f"{committed} is stale: run make schematic"


def test_no_other_view_lies_in_the_schematic_folder(sizing):
    written = set(schematic.views(sizing))
    present = {path.name for path in (ROOT / "xschem").iterdir() if path.suffix in (".sch", ".sym")}
    assert present == written


def test_neuron_symbol_has_the_pin_table_in_order(sizing):
    text = schematic.views(sizing)["neuron.sym"]
    pins = re.findall(r"^B 5 .*\{name=(\S+) dir=(\S+)\}$", text, re.M)
    assert pins == [("AVDD", "inout"), ("DVDD", "inout"), ("VSS", "inout"), ("IN", "in"),
                    ("VTH", "in"), ("IBIAS", "in"), ("SPIKE", "out"), ("VMEM", "out")]


def test_block_ports_are_the_shared_nets(sizing):
    ports = schematic.block_ports(sizing)
    assert ports["mirror"] == ["AVDD", "IN", "VMEM", "CBIAS"]
    assert ports["shifter"] == ["AVDD", "DVDD", "VSS", "SPIKE", "RESET"]
    assert "SIN" not in ports["mirror"]


def test_device_instance_carries_total_width_length_and_junctions(sizing):
    device = next(device for device in sizing["devices"] if device["name"] == "MKD")
    attributes = schematic.device_attributes(device)
    total = device["width"] * device["fingers"]
    print(f"MKD: {device['fingers']} fingers of {device['width']:g} um at {device['length_um']:g} um")
    assert f"W={total:g}\n" in attributes and f"L={device['length_um']:g}\n" in attributes
    assert f"nf={device['fingers']}\n" in attributes
    assert "model=nfet_g5v0d10v5" in attributes and "spiceprefix=X" in attributes
    assert re.search(r"ad=[0-9.]+\npd=[0-9.]+\nas=[0-9.]+\nps=[0-9.]+", attributes)


def test_a_device_in_an_unknown_block_is_refused(sizing):
    broken = copy.deepcopy(sizing)
    broken["devices"][0]["block"] = "nokit"
    with pytest.raises(schematic.SchematicError, match="nokit"):
        schematic.views(broken)


def test_a_block_without_devices_is_refused(sizing):
    broken = copy.deepcopy(sizing)
    broken["devices"] = [device for device in broken["devices"] if device["block"] != "output"]
    with pytest.raises(schematic.SchematicError, match="output"):
        schematic.views(broken)


def test_cli_fails_on_a_missing_sizing(tmp_path):
    assert schematic.main([str(tmp_path / "neuron.json"), str(tmp_path / "xschem")]) == 1
    assert not (tmp_path / "xschem").exists()
