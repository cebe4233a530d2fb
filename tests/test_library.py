"""Library list tests"""

import re
import tomllib
from pathlib import Path

import pytest

from benches.studies.ring_corner import STRIP_INSET_NM, end_gaps
from sanecells.build import CELLS
from sanecells.primitives.device import draw_device
from sanecells.primitives.ties import TAP_WIDTH

ROOT = Path(__file__).parent.parent
RING_CORNER = {name: params for name, (_, params) in CELLS.items() if "_ring_corner" in name}


def signed_off_cells():
    with open(ROOT / "signoff" / "primitives.toml", "rb") as handle:
        return tomllib.load(handle)["library"]["cells"]


def test_every_library_cell_is_signed_off():
    assert sorted(signed_off_cells()) == sorted(CELLS)


def test_readme_lists_every_library_cell():
    readme = (ROOT / "README.md").read_text()
    missing = [name for name in CELLS if not re.search(rf"\b{name}\b", readme)]
    assert missing == []


def test_ring_corner_cells_cover_both_types():
    kinds = {params["device"] for params in RING_CORNER.values()}
    assert kinds == {"nfet", "pfet"}
    assert len(RING_CORNER) == 8


# The suffix names the corner's mcon spacing of the ring as drawn before its sides kept
# CORNER_KEEP, which is the side's end gap plus the strip's own mcon inset
@pytest.mark.parametrize("name", sorted(RING_CORNER))
def test_ring_corner_cell_sits_where_its_name_says(name):
    params = RING_CORNER[name]
    cell = draw_device(params["device"], params["width"], params["fingers"], role=params["role"])
    outer = cell.drawing.region("tap.drawing").bbox()
    height = outer.height() - 2 * TAP_WIDTH
    spacing = min(end_gaps(height, closed=False)[:2]) + STRIP_INSET_NM
    expected = int(name.rsplit("_", 1)[1]) if name[-1].isdigit() else 160
    print(f"{name}: opening {height} nm tall, old corner spacing {spacing} nm")
    assert spacing == expected
