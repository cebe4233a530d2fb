"""Shared test fixtures"""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest

CASES = Path(__file__).parent / "cases"

# GDS numbers from the layer map
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1.label": (68, 5),
    "met2": (69, 20),
    "met2.label": (69, 5),
    "hvi": (75, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "role": (200, 0),
}


class Readback:
    """One cell read back from its written GDS."""

    def __init__(self, path):
        self.layout = kdb.Layout()
        self.layout.read(str(path))
        self.cell = self.layout.top_cell()

    def index(self, name):
        return self.layout.find_layer(*LAYERS[name])

    def _shapes(self, name):
        index = self.index(name)
        if index is None:
            return None
        return self.cell.begin_shapes_rec(index)

    def region(self, name):
        shapes = self._shapes(name)
        return kdb.Region(shapes) if shapes is not None else kdb.Region()

    def texts(self, name):
        shapes = self._shapes(name)
        return kdb.Texts(shapes) if shapes is not None else kdb.Texts()

    def strings(self, name):
        return sorted(text.string for text in self.texts(name).each())

    def off_grid(self, grid=5):
        """Points of any shape or text that miss the grid."""
        missed = []
        for index in self.layout.layer_indexes():
            shapes = self.cell.begin_shapes_rec(index)
            while not shapes.at_end():
                shape = shapes.shape()
                if shape.is_text():
                    points = [shapes.trans() * kdb.Point(shape.text_pos)]
                else:
                    points = shape.polygon.transformed(shapes.trans()).each_point_hull()
                missed += [point for point in points if point.x % grid or point.y % grid]
                shapes.next()
        return missed


@pytest.fixture(scope="session")
def readback():
    return Readback


@pytest.fixture(scope="session")
def layers():
    return LAYERS


@pytest.fixture(scope="session")
def cases():
    return CASES


@pytest.fixture(autouse=True)
def build_outside_tree(tmp_path, monkeypatch):
    # Keep default writes out of build/
    monkeypatch.setenv("SANECELLS_BUILD", str(tmp_path / "default_build"))


def written_files(root):
    return sorted(str(path.relative_to(root))
                  for folder in ("gds", "spice") for path in (Path(root) / folder).glob("*"))


@pytest.fixture
def files_in():
    return written_files


def instances(text):
    """Each device line of a subcircuit as (terminals, model, parameters), by name."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].startswith("X"):
            continue
        plain = [word for word in words[1:] if "=" not in word]
        if len(plain) < 2:
            raise ValueError(f"device line without terminals and model: {line!r}")
        found[words[0]] = (plain[:-1], plain[-1], dict(word.split("=", 1) for word in words[1:] if "=" in word))
    return found


def printed(text, name):
    """The one finite value that a deck printed as 'name = value'."""
    values = re.findall(rf"^{re.escape(name)} = (\S+)$", text, re.M)
    if len(values) != 1:
        raise ValueError(f"{name} printed {len(values)} times")
    value = float(values[0])
    if not math.isfinite(value):
        raise ValueError(f"{name} is {value}")
    return value


def combined():
    return Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"


def run_ngspice(folder, deck, name="deck.sp"):
    """Run one deck in folder with the kit's spinit on one thread, and return ngspice's output."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(combined() / "spinit", folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as spinit:
        spinit.write("set num_threads=1\n")
    (folder / name).write_text(deck)
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True,
                            text=True, env={**os.environ, "OMP_NUM_THREADS": "1"})
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return result.stdout


def run_case(folder, case, **values):
    """Fill a deck of tests/cases with the kit's library and run it in folder."""
    deck = (CASES / case).read_text().format(models=combined() / "sky130.lib.spice", **values)
    return run_ngspice(folder, deck)


def run_bench(folder, bench, netlist, process="tt", temp=27, avdd=3.3, dvdd=1.8, edit=None):
    """Run a deck of benches/ on a netlist with the kit's library, apart from the sign-off.

    The title line stays first, and the library, temperature, supplies and netlist follow it,
    as the sign-off adds them. edit changes the deck's text first, for a shorter stimulus.
    """
    deck = (Path(__file__).parent.parent / "benches" / bench).read_text()
    if edit is not None:
        deck = edit(deck)
    title, body = deck.split("\n", 1)
    header = (f".lib {combined() / 'sky130.lib.spice'} {process}\n.temp {temp}\n"
              f".param vdd={avdd} dvdd={dvdd}\n.include {Path(netlist).resolve()}\n")
    output = run_ngspice(folder, f"{title}\n{header}{body}", "run.sp")
    (folder / "run.log").write_text(output)
    return output
