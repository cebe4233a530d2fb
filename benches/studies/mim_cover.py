"""MiM top plate wiring study"""

import subprocess
import sys
import tempfile
from pathlib import Path

import klayout.db as kdb

from sanecells.build import LIBRARY
from sanecells.netlist import capacitance_ff

CELL = "mim_plate"
CAPM = (89, 44)
MET4 = (71, 20)


def cover(source, target, name):
    """Copy a cell with met4 drawn over the whole of every capm, and return the met4 added in um2."""
    layout = kdb.Layout()
    layout.read(str(source))
    cell = layout.top_cell()
    cell.name = name
    capm = kdb.Region(cell.begin_shapes_rec(layout.find_layer(*CAPM)))
    met4 = kdb.Region(cell.begin_shapes_rec(layout.find_layer(*MET4)))
    added = (capm - met4).area() * layout.dbu ** 2
    cell.shapes(layout.layer(*MET4)).insert(capm)
    layout.write(str(target))
    return added


def main():
    root = Path(tempfile.mkdtemp(prefix="mim_cover."))
    print(f"drawing {CELL} and a copy covered with met4 in {root}", file=sys.stderr)
    LIBRARY[CELL](root)
    covered = f"{CELL}_covered"
    added = cover(root / "gds" / f"{CELL}.gds", root / "gds" / f"{covered}.gds", covered)
    schematic = (root / "spice" / f"{CELL}.spice").read_text()
    (root / "spice" / f"{covered}.spice").write_text(schematic.replace(CELL, covered))

    config = root / "study.toml"
    config.write_text(f'include = "signoff/primitives.limits.toml"\n\n[library]\n'
                      f'cells = ["{CELL}", "{covered}"]\n'
                      f'layout = "{root}/gds/{{cell}}.gds"\nschematic = "{root}/spice/{{cell}}.spice"\n')

    # extract both with signoff, which matches each against the same schematic
    print("extracting both cells", file=sys.stderr)
    result = subprocess.run(["signoff", "extract", str(config), CELL, covered, "--out", str(root / "logs"),
                             "--to", str(root / "extracted")], capture_output=True, text=True)
    if result.returncode:
        print(result.stdout + result.stderr, file=sys.stderr)
        return 1
    for name, label in ((CELL, "stripes"), (covered, "covered")):
        wiring = capacitance_ff((root / "extracted" / f"{name}.spice").read_text(), "TOP", "BOT")
        print(f"{label}_wiring_ff = {wiring:.3f}")
    print(f"added_met4_um2 = {added:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
