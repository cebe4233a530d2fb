"""Mirror bench against a second simulation"""

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest
from conftest import instances, printed, run_case

ROOT = Path(__file__).resolve().parent.parent
LOG = ROOT / "build" / "signoff" / "primitives.sim.mirror" / "spec" / "mirror" / "tt" / "run.log"

MODEL = {"nfet": "sky130_fd_pr__nfet_g5v0d10v5", "pfet": "sky130_fd_pr__pfet_g5v0d10v5"}
DEVICES = ("M1", "M2", "MC1", "MC2", "MB")

# Cascode bias of each cell, as in benches/mirror.sp
BIAS = {"nfet": 25e-9, "pfet": 40e-9}


def cell_sizes(netlist):
    """The w, l and nf of each of the five devices in a mirror subcircuit."""
    found = instances(netlist)
    missing = [name for name in DEVICES if f"X{name}" not in found]
    if missing:
        raise ValueError(f"expected devices {', '.join(DEVICES)}, missing {', '.join(missing)}")
    return {name: {key: float(found[f"X{name}"][2][key]) for key in ("w", "l", "nf")}
            for name in DEVICES}


def cell_netlist(kind, root):
    """The SPICE text of a mirror cell, built by the library."""
    from sanecells.build import LIBRARY

    name = f"{kind}_mirror"
    LIBRARY[name](root)
    return (root / "spice" / f"{name}.spice").read_text()


def finite(value, name):
    if not math.isfinite(value):
        raise ValueError(f"{name} is {value}")
    return value


def worst_value(text, name):
    """The largest of the values that a deck printed under one name."""
    values = [float(value) for value in re.findall(rf"^{re.escape(name)} = (\S+)$", text, re.M)]
    if not values:
        raise ValueError(f"{name} was not printed")
    return max(finite(value, name) for value in values)


def test_printed_fails_on_a_missing_or_garbled_figure():
    with pytest.raises(ValueError):
        printed("nfet_100n_lo_error_pct = 0.1\n", "nfet_100n_hi_error_pct")
    with pytest.raises(ValueError):
        printed("nfet_100n_hi_error_pct = 0.1.2\n", "nfet_100n_hi_error_pct")
    with pytest.raises(ValueError):
        printed("nfet_100n_hi_error_pct = nan\n", "nfet_100n_hi_error_pct")


def test_worst_value_picks_the_largest_in_either_order():
    print("picking the worst of two unequal values")
    assert worst_value("ratio_error_pct = 0.1\nratio_error_pct = 0.3\n", "ratio_error_pct") == 0.3
    assert worst_value("ratio_error_pct = 0.3\nratio_error_pct = 0.1\n", "ratio_error_pct") == 0.3
    with pytest.raises(ValueError):
        worst_value("other = 1\n", "ratio_error_pct")


def test_cell_sizes_refuses_a_netlist_without_every_device():
    netlist = "XM1 SIN IN RAIL B model w=8 l=2 nf=2\nXM2 SOUT IN RAIL B model w=8 l=2 nf=2\n"
    with pytest.raises(ValueError):
        cell_sizes(netlist)


def run_second_simulation(folder, kind, sizes):
    forward = 1 if kind == "nfet" else -1
    values = {f"{device.lower()}_{key}": f"{value:g}"
              for device, size in sizes.items() for key, value in size.items()}
    output = run_case(folder, "mirror_dc.sp", corner="tt", temp=27, model=MODEL[kind],
                      supply=3.3, rail="0" if kind == "nfet" else "supply",
                      input=100e-9 * forward, magnitude=100e-9, bias=BIAS[kind] * forward,
                      output=2.8, start=2.7, stop=2.9, sign=-forward, **values)
    return printed(output, "error_pct")


def test_bench_error_matches_a_plain_schematic(tmp_path):
    if shutil.which("signoff") is None:
        pytest.fail("the signoff command is not installed")
    netlists = {kind: cell_netlist(kind, tmp_path) for kind in MODEL}

    # run the bench through the sign-off tool on the schematic cells at tt
    print("running the mirror bench at tt on the schematic")
    result = subprocess.run(["signoff", "sim", "signoff/primitives.toml", "mirror", "--corner", "tt",
                             "--schematic"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert LOG.exists(), "the bench left no run log"
    log = LOG.read_text()
    print(f"bench worst ratio error {worst_value(log, 'ratio_error_pct'):.3f}%")
    assert len(re.findall(r"^ratio_error_pct = ", log, re.M)) == 12

    # compare each cell at 100 nA with OUT 0.5 V inside the supply
    simulated = (LOG.parent / "cells.spice").read_text()
    for kind in MODEL:
        block = simulated[simulated.index(f".subckt {kind}_mirror"):]
        assert cell_sizes(block[:block.index(".ends")]) == cell_sizes(netlists[kind])
        bench = printed(log, f"{kind}_100n_hi_error_pct")
        print(f"second simulation of {kind}_mirror")
        swept = run_second_simulation(tmp_path, kind, cell_sizes(netlists[kind]))
        print(f"{kind}: bench {bench:+.4f}%, plain schematic {swept:+.4f}%")
        assert abs(swept) > 0.01, "the error is too small to tell a factor of 2 or a sign"
        assert bench == pytest.approx(swept, rel=0.05, abs=0.005)
