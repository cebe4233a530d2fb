"""Schematic netlist checker tests"""

import copy
import json
import re
import subprocess
from pathlib import Path

import pytest

from sanecells.views.netlist_check import NetlistError, SizingError, check, compare, read_netlist, read_sizing

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
SPICE = (CASES / "netlist_small.spice").read_text()
SIZING = json.loads((CASES / "netlist_small.json").read_text())


def edited(old, new):
    assert SPICE.count(old) == 1, old
    return SPICE.replace(old, new)


def resized(name, **changes):
    sizing = copy.deepcopy(SIZING)
    for entry in sizing["devices"]:
        if entry["name"] == name:
            entry.update(changes)
    return sizing


def without(sizing, name):
    return {**sizing, "devices": [entry for entry in sizing["devices"] if entry["name"] != name]}


@pytest.fixture
def small(tmp_path):
    def run(spice=SPICE, sizing=SIZING):
        netlist_path = tmp_path / "small.spice"
        sizing_path = tmp_path / "small.json"
        netlist_path.write_text(spice)
        sizing_path.write_text(json.dumps(sizing))
        differences = check(netlist_path, sizing_path, top="small")
        print("\n".join(differences) or "no differences")
        return differences
    return run


# Built neuron
def test_built_netlist_matches_sizing():
    netlist_path = ROOT / "build" / "spice" / "neuron.spice"
    sizing_path = ROOT / "build" / "sizing" / "neuron.json"
    for path in (netlist_path, sizing_path):
        assert path.is_file(), f"{path} is missing: run make sizing and make netlist"
    netlist = read_netlist(netlist_path)
    entries = read_sizing(sizing_path)
    print(f"read {len(netlist.devices)} netlist devices and {len(entries)} sized devices")
    assert netlist.devices and entries
    assert compare(netlist, entries) == []


# Small case
def test_small_case_matches(small):
    assert small() == []


def test_wider_device_fails(small):
    differences = small(edited("L=2 W=4 nf=2", "L=2 W=4.005 nf=2"))
    assert differences == ["MN1: W 4.005 um, sizing 4 um (2 x 2 um)"]


def test_device_missing_from_sizing_is_extra(small):
    differences = small(sizing=without(SIZING, "MS2"))
    assert differences == ["MS2: in the netlist (xreset/XMS2 in small_reset), missing from the sizing"]


def test_device_missing_from_netlist(small):
    spice = re.sub(r"^XMS2 .*\n(\+.*\n)*", "", SPICE, flags=re.M)
    assert "XMS2" not in spice
    assert small(spice) == ["MS2: sized in block reset, missing from the netlist"]


def test_length_off_role_multiple_fails(small):
    differences = small(edited("L=6 W=2", "L=5.5 W=2"), resized("MPB", length_um=5.5))
    assert differences == ["MPB: L 5.5 um is not 12F of role bias (6 um)"]


def test_swapped_drain_and_source_fail(small):
    differences = small(edited("XMN1 PBIAS IBIAS VSS VSS", "XMN1 VSS IBIAS PBIAS VSS"))
    assert differences == ["MN1: drain on VSS, sizing PBIAS", "MN1: source on PBIAS, sizing VSS"]


@pytest.mark.parametrize("old, new, message", [
    ("L=0.5 W=1 nf=2", "L=0.5 W=1.2.3 nf=2", "line 26: XMS1 W=1.2.3 is not a plain number"),
    ("MID VSS sky130_fd_pr__nfet_g5v0d10v5", "MID VSS", "line 26: XMS1: VSS is neither a subcircuit"),
    ("+ mult=1 m=1\n.ends", "+ mult=1 m=1", "line 24: .subckt small_reset without .ends"),
    ("+ mult=1 m=1\n.ends", "+ mult=1 m=1\n.ends\n.ends", "line 31: .ends without .subckt"),
    ("pfet_g5v0d10v5", "pfet_01v8", "line 16: XMPB: sky130_fd_pr__pfet_01v8 is neither"),
    ("xreset VSS IN OUT", "xreset VSS IN", "line 5: xreset has 2 nets, small_reset has 3 ports"),
    ("XMS2", "XMS1", "line 28: two devices named MS1"),
    ("XCL OUT VSS", "XCL OUT MID", "line 6: net MID names both xreset/MID and MID"),
    (".subckt small ", ".subckt large ", "no top subcircuit small"),
], ids=["number", "model", "open", "close", "kit", "ports", "twice", "ambiguous", "top"])
def test_garbled_netlist_raises(small, old, new, message):
    with pytest.raises(NetlistError, match=re.escape(message)) as error:
        small(edited(old, new))
    print(error.value)


@pytest.mark.parametrize("missing, error", [("netlist", NetlistError), ("sizing", SizingError)])
def test_missing_file_fails(tmp_path, missing, error):
    paths = {"netlist": CASES / "netlist_small.spice", "sizing": CASES / "netlist_small.json"}
    paths[missing] = tmp_path / "absent"
    with pytest.raises(error, match="absent"):
        check(paths["netlist"], paths["sizing"], top="small")


# Command line
def test_command_exit_codes(tmp_path):
    wider = tmp_path / "wider.spice"
    wider.write_text(edited("L=2 W=4 nf=2", "L=2 W=4.005 nf=2"))
    for netlist_path, code, shown in ((CASES / "netlist_small.spice", 0, "matches"),
                                      (wider, 1, "MN1: W 4.005 um"),
                                      (tmp_path / "absent", 1, "no netlist")):
        result = subprocess.run(["python3", "-m", "sanecells.views.netlist_check", str(netlist_path),
                                 str(CASES / "netlist_small.json"), "--top", "small"],
                                cwd=ROOT, capture_output=True, text=True)
        print(result.stdout + result.stderr)
        assert result.returncode == code
        assert shown in result.stdout + result.stderr
