"""Leak divider operating points from the kit"""

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from sanecells import kit
from sanecells.sizing import SizingError, ngspice

# VMEM held from VSS to VTH in steps
LEVELS = np.round(np.arange(0.0, 1.5001, 0.025), 3)


def deck(lines, corner, ibias, avdd, kit_name=kit.KIT):
    """The bias diode and the leak divider, with VMEM swept from a source."""
    return "\n".join([
        f"Leak divider at {corner.name}", ngspice.header(corner.process, corner.temp, kit_name),
        "* gmin far below the leak, as in the leakage studies",
        ".option gmin=1e-18",
        f"Vavdd AVDD 0 {avdd}", "Vvss VSS 0 0", f"Ibias 0 IBIAS {ibias:g}", "Vvmem VMEM 0 0.75",
        *lines,
        ".control", "set wr_singlescale", "set wr_vecnames",
        f"dc Vvmem {LEVELS[0]:g} {LEVELS[-1]:g} {LEVELS[1] - LEVELS[0]:g}",
        "wrdata leak.txt i(vvmem)",
        ".endc", ".end", ""])


def curve(folder):
    """VMEM levels and the current that the divider sinks from VMEM at each, in A."""
    table = ngspice.read_table(Path(folder) / "leak.txt", ["v-sweep", "i(vvmem)"], len(LEVELS))
    levels = np.array(table["v-sweep"])
    if not np.allclose(levels, LEVELS, atol=1e-6):
        raise SizingError(f"{folder}/leak.txt holds other VMEM levels than swept")
    return levels, np.array(table["i(vvmem)"])


def points(lines, corners, folder, ibias, avdd, jobs=None, kit_name=kit.KIT):
    """Sink curve of the divider at every corner, one ngspice run and folder each."""
    jobs = jobs or ngspice.workers()

    def one(corner):
        place = Path(folder) / corner.name
        print(f"running the leak divider at {corner.name} in {place}", flush=True)
        ngspice.run(place, deck(lines, corner, ibias, avdd, kit_name), kit_name)
        return corner.name, curve(place)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return dict(pool.map(one, corners))
