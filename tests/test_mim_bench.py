"""MiM bench against the hand figure and the extracted wiring"""

import shutil
import subprocess
from pathlib import Path

import pytest
from conftest import instances, printed

from sanecells.netlist import capacitance_ff
from sanecells.primitives.mim import hand_capacitance_ff

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "mim.sp"
LOG = ROOT / "build" / "signoff" / "primitives.sim.mim" / "spec" / "mim" / "tt" / "run.log"

# Deck prefix of each cell's kit units
CELLS = {"mim_array": ("array", "Xak"), "mim_plate": ("plate", "Xpk"), "mim_plate_wide": ("wide", "Xwk")}


def kit_units(deck_text, prefix):
    """The count, w and l of the kit units that a deck places under one name prefix."""
    found = instances("\n".join(line for line in deck_text.splitlines() if line.startswith(prefix)))
    if not found:
        raise ValueError(f"the deck places no kit units named {prefix}*")
    sizes = {(params.get("w"), params.get("l")) for _, _, params in found.values()}
    if len(sizes) != 1 or None in next(iter(sizes)):
        raise ValueError(f"the kit units {prefix}* differ or lack w and l: {sorted(sizes, key=str)}")
    width, length = next(iter(sizes))
    return len(found), float(width), float(length)


def cell_units(spice_text):
    """The count, w and l of a cell's active units, those with the top plate on TOP."""
    active = [params for terminals, _, params in instances(spice_text).values() if terminals == ["TOP", "BOT"]]
    sizes = {(params["w"], params["l"]) for params in active}
    if len(sizes) != 1:
        raise ValueError(f"expected one unit size, found {sorted(sizes)}")
    width, length = next(iter(sizes))
    return len(active), float(width), float(length)


def plate_wiring_ff(netlist, cell):
    """The wiring capacitance from TOP to BOT in one extracted subcircuit, in fF."""
    start = netlist.index(f".subckt {cell} ")
    return capacitance_ff(netlist[start:netlist.index(".ends", start)], "TOP", "BOT")


def run_bench(*options):
    if shutil.which("signoff") is None:
        pytest.fail("the signoff command is not installed")
    result = subprocess.run(["signoff", "sim", "signoff/primitives.toml", "mim", "--corner", "tt", *options],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert LOG.exists(), "the bench left no run log"
    return LOG.read_text()


def test_kit_units_fail_on_a_missing_or_garbled_deck():
    with pytest.raises(ValueError):
        kit_units("Vta ta 0 dc 0 ac 1\n", "Xak")
    with pytest.raises(ValueError):
        kit_units("Xak1 t b sky130_fd_pr__cap_mim_m3_1 w=4 l=4\nXak2 t b sky130_fd_pr__cap_mim_m3_1 w=4 l=3\n", "Xak")
    with pytest.raises(ValueError):
        kit_units("Xak1 t b sky130_fd_pr__cap_mim_m3_1 w=4\n", "Xak")
    with pytest.raises(ValueError):
        printed("array_ff = nan\n", "array_ff")


def test_plate_wiring_adds_only_top_to_bottom():
    netlist = (".subckt mim_plate TOP BOT\nCw0 BOT TOP 7.0e-15\nCw1 BOT untied_substrate 2.5e-15\n"
               "Cw2 TOP BOT 1f\n.ends mim_plate\n")
    assert plate_wiring_ff(netlist, "mim_plate") == pytest.approx(8.0)
    with pytest.raises(ValueError):
        plate_wiring_ff(netlist.replace("1f", "1x"), "mim_plate")
    with pytest.raises(ValueError):
        plate_wiring_ff(netlist, "mim_array")


def test_deck_places_the_units_of_each_cell(tmp_path):
    from sanecells.build import LIBRARY

    deck = BENCH.read_text()
    for cell, (_, prefix) in CELLS.items():
        LIBRARY[cell](tmp_path)
        drawn = cell_units((tmp_path / "spice" / f"{cell}.spice").read_text())
        print(f"{cell}: {drawn[0]} units of {drawn[1]:g} um x {drawn[2]:g} um")
        assert kit_units(deck, prefix) == drawn


def test_schematic_capacitance_is_the_hand_printed():
    print("running the mim bench at tt on the schematic")
    log = run_bench("--schematic")
    for cell, (short, _) in CELLS.items():
        count, width, length = cell_units((ROOT / "build" / "spice" / f"{cell}.spice").read_text())
        hand = hand_capacitance_ff(round(width * 1000), round(length * 1000), count)
        bench = printed(log, f"{short}_ff")
        print(f"{cell}: bench {bench:.3f} fF, hand {hand:.3f} fF")
        assert bench == pytest.approx(hand, rel=0.005)
        assert printed(log, f"{short}_kit_ff") == pytest.approx(hand, rel=0.005)


def test_extracted_capacitance_is_the_units_and_the_wiring():
    print("running the mim bench at tt on the extracted cells")
    log = run_bench()
    netlist = (LOG.parent / "cells.spice").read_text()
    for cell, (short, _) in CELLS.items():
        count, width, length = cell_units((ROOT / "build" / "spice" / f"{cell}.spice").read_text())
        hand = hand_capacitance_ff(round(width * 1000), round(length * 1000), count)
        wiring = plate_wiring_ff(netlist, cell)
        bench = printed(log, f"{short}_ff")
        error = printed(log, f"{short}_error_pct")
        print(f"{cell}: bench {bench:.3f} fF, units {hand:.3f} fF and wiring {wiring:.3f} fF, error {error:.3f}%")
        assert wiring > 0.5, "the extracted cell shows no wiring between its plates"
        assert bench == pytest.approx(hand + wiring, rel=0.002)
        assert error == pytest.approx(100 * wiring / hand, rel=0.01)
