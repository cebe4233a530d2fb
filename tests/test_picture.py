"""Layout picture"""

import os
import random
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from sanecells.primitives.device import draw_device

ROOT = Path(__file__).parent.parent
SIGNATURE = b"\x89PNG\r\n\x1a\n"


def picture(folder, *arguments, environment=None):
    """Run the script in folder, with the project on the path."""
    env = {**os.environ, "PYTHONPATH": str(ROOT), **(environment or {})}
    return subprocess.run([sys.executable, "-m", "sanecells.views.picture", *map(str, arguments)],
                          cwd=folder, env=env, capture_output=True, text=True)


def failed(result, png):
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1, result.stderr
    assert result.stderr.startswith("picture: ")
    assert not png.exists()


@pytest.fixture
def device_gds(tmp_path):
    path = tmp_path / "nfet.gds"
    draw_device("nfet", name="nfet_picture").drawing.write_gds(path)
    return path


def image_width(png):
    return int.from_bytes(png.read_bytes()[16:20], "big")


@pytest.mark.parametrize("width", [None, 400])
def test_draws_a_png_of_the_requested_width(tmp_path, device_gds, width):
    png = tmp_path / "out" / "nfet.png"
    extra = [] if width is None else ["--width", width]
    result = picture(tmp_path, device_gds, png, *extra)
    assert result.returncode == 0, result.stderr
    assert "wrote" in result.stdout
    assert png.read_bytes()[:8] == SIGNATURE
    assert image_width(png) == (width or 1200)


def test_draws_a_named_cell(tmp_path, device_gds):
    png = tmp_path / "nfet.png"
    result = picture(tmp_path, device_gds, png, "--cell", "nfet_picture", "--width", 300)
    assert result.returncode == 0, result.stderr
    assert image_width(png) == 300


def test_missing_gds_fails(tmp_path):
    png = tmp_path / "missing.png"
    failed(picture(tmp_path, tmp_path / "missing.gds", png), png)


def test_garbled_gds_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(random.Random(130).randbytes(64))
    png = tmp_path / "garbled.png"
    failed(picture(tmp_path, gds, png), png)


def test_truncated_gds_fails(tmp_path, device_gds):
    gds = tmp_path / "truncated.gds"
    gds.write_bytes(device_gds.read_bytes()[:1000])
    png = tmp_path / "truncated.png"
    failed(picture(tmp_path, gds, png), png)


def test_unknown_cell_fails(tmp_path, device_gds):
    png = tmp_path / "unknown.png"
    result = picture(tmp_path, device_gds, png, "--cell", "no_such_cell")
    failed(result, png)
    assert "no_such_cell" in result.stderr


def test_two_top_cells_need_a_name(tmp_path):
    layout = kdb.Layout()
    for name in ("left", "right"):
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(68, 20)).insert(kdb.Box(0, 0, 1000, 1000))
    gds = tmp_path / "two.gds"
    layout.write(str(gds))
    png = tmp_path / "two.png"
    failed(picture(tmp_path, gds, png), png)
    assert picture(tmp_path, gds, png, "--cell", "right").returncode == 0


def test_unset_pdk_root_fails(tmp_path, device_gds):
    png = tmp_path / "unset.png"
    failed(picture(tmp_path, device_gds, png, environment={"PDK_ROOT": ""}), png)


def test_missing_layer_properties_fail(tmp_path, device_gds):
    (tmp_path / "pdk" / "sky130A").mkdir(parents=True)
    png = tmp_path / "no_lyp.png"
    result = picture(tmp_path, device_gds, png, environment={"PDK_ROOT": str(tmp_path / "pdk")})
    failed(result, png)
    assert "sky130A.lyp" in result.stderr
