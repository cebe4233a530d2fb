"""Device bench against a second simulation"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest
from conftest import printed, run_case

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "device.sp"

MODEL = {"nfet": "sky130_fd_pr__nfet_g5v0d10v5", "pfet": "sky130_fd_pr__pfet_g5v0d10v5"}


def kit_sizes(deck_text, model):
    """The w, l and nf of the kit device that a deck places."""
    found = [dict(re.findall(r"(\w+)=(\S+)", line)) for line in deck_text.splitlines()
             if not line.startswith("*") and f" {model} " in f" {line} "]
    if len(found) != 1:
        raise ValueError(f"expected one {model} in the deck, found {len(found)}")
    return {key: float(found[0][key]) for key in ("w", "l", "nf")}


@pytest.fixture(scope="module")
def built_cells(tmp_path_factory):
    from sanecells.build import LIBRARY

    root = tmp_path_factory.mktemp("cells")
    for name in ("nfet_device", "pfet_device"):
        LIBRARY[name](root)
    return root


def test_bench_places_the_cell_sizes(built_cells):
    text = BENCH.read_text()
    for kind, model in MODEL.items():
        cell = (built_cells / "spice" / f"{kind}_device.spice").read_text()
        print(f"comparing {kind} sizes")
        assert kit_sizes(text, model) == kit_sizes(cell, model)


def test_kit_sizes_refuses_a_deck_without_the_device():
    with pytest.raises(ValueError):
        kit_sizes("* title\nR1 a b 1k\n", MODEL["nfet"])


def test_printed_refuses_a_missing_or_doubled_value():
    with pytest.raises(ValueError):
        printed("x = 1\n", "y")
    with pytest.raises(ValueError):
        printed("y = 1\ny = 2\n", "y")


def run_second_simulation(folder, kind, sizes):
    forward = 1 if kind == "nfet" else -1
    output = run_case(folder, "device_dc.sp", corner="tt", temp=27, model=MODEL[kind],
                      vgs=3.3 * forward, vds=3.3 * forward, vds_end=3.4 * forward,
                      step=0.05 * forward, w=sizes["w"], l=sizes["l"], nf=int(sizes["nf"]))
    return printed(output, "current_ua")


def test_bench_current_matches_a_dc_sweep(tmp_path):
    # run the bench through the sign-off tool on the schematic cells at tt
    if shutil.which("signoff") is None:
        pytest.fail("the signoff command is not installed")
    print("running the device bench at tt on the schematic")
    result = subprocess.run(["signoff", "sim", "signoff/primitives.toml", "device", "--corner", "tt",
                             "--schematic"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    logs = list((ROOT / "build" / "signoff").glob("primitives.sim.device/spec/device/tt/run.log"))
    assert len(logs) == 1, "the bench left no run log"
    log = logs[0].read_text()

    text = BENCH.read_text()
    for kind in MODEL:
        bench_ua = printed(log, f"{kind}_on_current_ua")
        print(f"second simulation of the {kind}")
        swept_ua = run_second_simulation(tmp_path, kind, kit_sizes(text, MODEL[kind]))
        print(f"{kind}: bench {bench_ua:.2f} uA, dc sweep {swept_ua:.2f} uA")
        assert bench_ua == pytest.approx(swept_ua, rel=0.01)
