"""MiM wiring capacitance study"""

import subprocess
import sys
import tempfile
from pathlib import Path

import klayout.db as kdb

from sanecells.build import LIBRARY
from sanecells.netlist import capacitance_ff
from sanecells.primitives.mim import hand_capacitance_ff, mim_array

CELL = "mim_plate"
CAPM = (89, 44)
MET4 = (71, 20)

# Square units in a 2 x 2 array, and the neuron's 20 fF timer unit alone
SIZES = [(size, 2, 2) for size in (1.0, 2.0, 3.0, 4.0, 6.0, 9.0)] + [(3.01, 1, 1)]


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


def label(size, count, ring):
    return f"w{size:g}_{count}x{count}_{'ring' if ring else 'plate'}".replace(".", "p")


def main():
    root = Path(tempfile.mkdtemp(prefix="mim_wiring."))
    print(f"drawing the cells in {root}", file=sys.stderr)

    # the library's mim_plate, and a copy with met4 over every unit
    LIBRARY[CELL](root)
    covered = f"{CELL}_covered"
    added = cover(root / "gds" / f"{CELL}.gds", root / "gds" / f"{covered}.gds", covered)
    schematic = (root / "spice" / f"{CELL}.spice").read_text()
    (root / "spice" / f"{covered}.spice").write_text(schematic.replace(CELL, covered))

    # arrays of each unit size, with and without the ring
    swept = {}
    for size, count, ring in ((size, count, ring) for size, count, _ in SIZES for ring in (False, True)):
        name = label(size, count, ring)
        mim_array(size, size, count, count, ring, name=name, root=root)
        swept[name] = hand_capacitance_ff(round(size * 1000), round(size * 1000), count * count)

    cells = [CELL, covered, *swept]
    config = root / "study.toml"
    listed = ", ".join(f'"{name}"' for name in cells)
    config.write_text(f'include = "signoff/primitives.limits.toml"\n\n[library]\ncells = [{listed}]\n'
                      f'layout = "{root}/gds/{{cell}}.gds"\nschematic = "{root}/spice/{{cell}}.spice"\n')

    # extract every cell with signoff, which also matches each against its schematic
    print(f"extracting {len(cells)} cells", file=sys.stderr)
    result = subprocess.run(["signoff", "extract", str(config), *cells, "--out", str(root / "logs"),
                             "--to", str(root / "extracted")], capture_output=True, text=True)
    if result.returncode:
        print(result.stdout + result.stderr, file=sys.stderr)
        return 1

    def wiring(name):
        return capacitance_ff((root / "extracted" / f"{name}.spice").read_text(), "TOP", "BOT")

    print(f"stripes_wiring_ff = {wiring(CELL):.3f}")
    print(f"covered_wiring_ff = {wiring(covered):.3f}")
    print(f"added_met4_um2 = {added:.3f}")
    for name, units in swept.items():
        print(f"{name}_wiring_pct = {100 * wiring(name) / units:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
