"""Pair bench against the Pelgrom figure"""

import math
import re
import shutil
import statistics
import subprocess
from pathlib import Path

import pytest
from conftest import printed

from sanecells.kit import DEVICES, GLOBALS, KitError, kit_file
from sanecells.kit import mismatch_constants_of_file as mismatch_constants

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff" / "primitives.sim.pair" / "spec" / "pair"

PAIRS = {"nfet": "nfet_diffpair", "pfet": "pfet_diffpair"}
SAMPLES = 40

# Accept 35% either way. A sigma from 40 samples scatters by about 11%, so this
# is three standard deviations, and the kit varies only the threshold, so no
# other term widens the spread. A factor of 2 (+100% or -50%) is well outside.
TOLERANCE = 0.35

# Systematic offset of an extracted default pair, a tenth of its random sigma
SYSTEMATIC_MV = 0.35


def subcircuit(text, cell):
    """Logical lines of one subcircuit, continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    starts = [index for index, line in enumerate(lines)
              if re.match(rf"\.subckt\s+{re.escape(cell)}\s", line, re.I)]
    if len(starts) != 1:
        raise ValueError(f"expected one subcircuit {cell}, found {len(starts)}")
    body = lines[starts[0]:]
    ends = [index for index, line in enumerate(body) if line.lower().startswith(".ends")]
    if not ends:
        raise ValueError(f"subcircuit {cell} has no .ends")
    return body[:ends[0]]


def gate_areas(text, cell, model):
    """Gate area of the kit devices on each input, w x l x mult summed, in um2."""
    lines = subcircuit(text, cell)
    ports = lines[0].split()[2:]
    if len(ports) != 6:
        raise ValueError(f"{cell} has {len(ports)} ports, expected DA GA DB GB S B")

    areas = {ports[1]: 0.0, ports[3]: 0.0}
    for line in lines[1:]:
        words = line.split()
        nodes = [word for word in words[1:] if "=" not in word]
        if len(nodes) != 5 or nodes[4] != model:
            continue
        gate = nodes[1]
        if gate not in areas:
            raise ValueError(f"{words[0]} in {cell} has its gate on {gate}")
        sizes = {key.lower(): float(value) for key, value in re.findall(r"(\w+)=(\S+)", line)}
        areas[gate] += sizes["w"] * sizes["l"] * sizes.get("mult", 1) * sizes.get("m", 1)

    empty = [gate for gate, area in areas.items() if area == 0]
    if empty:
        raise ValueError(f"{cell} has no {model} on {', '.join(empty)}")
    return list(areas.values())


def pelgrom_sigma_mv(constant, areas):
    return 1e3 * constant * math.sqrt(sum(1 / area for area in areas))


def sample_figures(folder, name):
    """The figure name from every sample's run log, in sample order."""
    logs = {int(path.parent.name.rsplit("_", 1)[1]): path
            for path in Path(folder).glob("tt_sample_*/run.log")}
    if sorted(logs) != list(range(1, SAMPLES + 1)):
        raise ValueError(f"expected run logs of samples 1 to {SAMPLES} in {folder}, found {len(logs)}")
    return [printed(logs[sample].read_text(), name) for sample in sorted(logs)]


@pytest.fixture(scope="module")
def built_cells(tmp_path_factory):
    from sanecells.build import LIBRARY

    root = tmp_path_factory.mktemp("cells")
    for cell in PAIRS.values():
        print(f"building {cell}")
        LIBRARY[cell](root)
    return root


@pytest.fixture(scope="module")
def bench_runs(tmp_path_factory):
    if shutil.which("signoff") is None:
        pytest.fail("the signoff command is not installed")

    # clear old samples so that a short run cannot pass on stale logs
    shutil.rmtree(RUNS.parent.parent, ignore_errors=True)
    print(f"running the pair bench at tt on the schematic, {SAMPLES} samples")
    result = subprocess.run(["signoff", "sim", "signoff/primitives.toml", "pair", "--corner", "tt",
                             "--schematic", "--samples", str(SAMPLES)],
                            cwd=ROOT, capture_output=True, text=True)

    # Ignore the exit status, which carries the row verdict. A void run shows up below as a missing figure.
    output = (result.stdout + result.stderr).strip().splitlines()
    print(output[-1:])

    # fail on a run that simulated no cells, such as one without build/spice
    if not (RUNS / "tt_sample_1" / "cells.spice").is_file():
        pytest.fail("the pair bench simulated no cells:\n" + "\n".join(output[-3:]))

    # keep the logs, because the next signoff sim empties the run folder
    kept = tmp_path_factory.mktemp("pair_runs") / "pair"
    shutil.copytree(RUNS, kept)
    return kept


# kit parameters
def test_mismatch_constants_are_read_from_the_kit():
    constants = mismatch_constants(kit_file(GLOBALS))
    print(f"kit constants: {constants}")
    assert constants == {"nfet": pytest.approx(8.2e-3), "pfet": pytest.approx(12e-3)}


def test_mismatch_constants_refuse_a_missing_file(tmp_path):
    with pytest.raises(KitError, match="no kit parameter file"):
        mismatch_constants(tmp_path / "models_global.spice")


def test_mismatch_constants_refuse_a_garbled_file(cases):
    with pytest.raises(KitError, match="gives sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 as '8.2e-O3'"):
        mismatch_constants(cases / "garbled_global.spice")


def test_mismatch_constants_refuse_a_missing_parameter(tmp_path):
    path = tmp_path / "models_global.spice"
    path.write_text(".param\n+ sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 = 8.200e-03\n")
    with pytest.raises(KitError, match="sky130_fd_pr__pfet_g5v0d10v5 0 times"):
        mismatch_constants(path)


# cell sizes
def test_gate_areas_add_up_split_devices():
    text = (".subckt pair DA GA DB GB S B\n"
            "XA1 DA GA S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=2\n"
            "XA2 DA GA S B sky130_fd_pr__nfet_g5v0d10v5\n+ w=4 l=0.5 nf=2 mult=2\n"
            "XB DB GB S B sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2\n"
            "XD S S S B sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5\n"
            ".ends\n")
    assert gate_areas(text, "pair", DEVICES["nfet"]) == [6.0, 5.0]


def test_gate_areas_refuse_an_input_without_a_device():
    text = (".subckt pair DA GA DB GB S B\n"
            "XA DA GA S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=2\n"
            ".ends\n")
    with pytest.raises(ValueError, match="no sky130_fd_pr__nfet_g5v0d10v5 on GB"):
        gate_areas(text, "pair", DEVICES["nfet"])


# bench output
def write_logs(folder, lines):
    for sample, line in enumerate(lines, start=1):
        run = folder / f"tt_sample_{sample}"
        run.mkdir()
        (run / "run.log").write_text(f"No. of Data Rows : 1\n{line}\n")


def test_sample_figures_are_read_in_sample_order(tmp_path):
    write_logs(tmp_path, [f"nfet_offset_mv = {sample}" for sample in range(1, SAMPLES + 1)])
    assert sample_figures(tmp_path, "nfet_offset_mv") == [float(n) for n in range(1, SAMPLES + 1)]


@pytest.mark.parametrize("bad", ["pfet_offset_mv = 1.5", "nfet_offset_mv = 1.5.2", "nfet_offset_mv = nan",
                                 "nfet_offset_mv = 1.5\nnfet_offset_mv = 1.5"])
def test_sample_figures_refuse_a_missing_or_garbled_figure(tmp_path, bad):
    write_logs(tmp_path, ["nfet_offset_mv = 1.5"] * (SAMPLES - 1) + [bad])
    with pytest.raises(ValueError):
        sample_figures(tmp_path, "nfet_offset_mv")


def test_sample_figures_refuse_a_short_run(tmp_path):
    write_logs(tmp_path, ["nfet_offset_mv = 1.5"] * (SAMPLES - 1))
    with pytest.raises(ValueError, match="found 39"):
        sample_figures(tmp_path, "nfet_offset_mv")


# offset against Pelgrom
@pytest.mark.parametrize("kind", PAIRS)
def test_offset_sigma_matches_pelgrom(kind, built_cells, bench_runs):
    cell = PAIRS[kind]
    areas = gate_areas((built_cells / "spice" / f"{cell}.spice").read_text(), cell, DEVICES[kind])
    constant = mismatch_constants(kit_file(GLOBALS))[kind]
    expected = pelgrom_sigma_mv(constant, areas)
    print(f"{cell}: gate areas {areas} um2, A = {constant * 1e3:.1f} mV um, Pelgrom sigma {expected:.3f} mV")

    # check that the bench simulated the cell as built
    simulated = (bench_runs / "tt_sample_1" / "cells.spice").read_text()
    assert gate_areas(simulated, cell, DEVICES[kind]) == pytest.approx(areas)

    values = sample_figures(bench_runs, f"{kind}_offset_mv")
    measured = statistics.stdev(values)
    print(f"{cell}: sigma of {len(values)} samples {measured:.3f} mV, {measured / expected:.2f} of Pelgrom")
    assert measured == pytest.approx(expected, rel=TOLERANCE)


def test_extracted_pairs_have_no_systematic_offset():
    # A constant offset moves every sample alike and leaves the sigma rows blind to it
    print("running the pair bench at tt on the extracted cells, mismatch off")
    result = subprocess.run(["signoff", "sim", "signoff/primitives.toml", "pair", "--corner", "tt",
                             "--samples", "0"], cwd=ROOT, capture_output=True, text=True)
    log = RUNS / "tt" / "run.log"
    assert log.exists(), result.stdout[-2000:] + result.stderr[-2000:]
    for kind in PAIRS:
        offset = printed(log.read_text(), f"{kind}_offset_mv")
        print(f"{PAIRS[kind]}: systematic offset {offset:.2e} mV")
        assert abs(offset) < SYSTEMATIC_MV
