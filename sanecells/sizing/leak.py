"""Leak divider operating points from the kit"""

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from sanecells import kit
from sanecells.sizing import SizingError, ngspice

# VMEM held from VSS to VTH in steps
LEVELS = np.round(np.arange(0.0, 1.5001, 0.025), 3)


def column(index):
    """Column of the wrdata table that holds the sink of the divider of that index."""
    return f"i(vleak{index})"


def deck(dividers, corner, ibias, avdd, kit_name=kit.KIT):
    """Each divider with its own bias diode and current, all on one VMEM swept from a source.

    dividers is a list of device lists. Each divider is a subcircuit, so their inner nets stay apart,
    and its sink is read through a zero-volt source of its own.
    """
    if not dividers:
        raise SizingError("the leak deck needs one divider or more")
    lines = [f"Leak dividers at {corner.name}", ngspice.header(corner.process, corner.temp, kit_name),
             "* gmin far below the leak, as in the leakage studies",
             ".option gmin=1e-18",
             f"Vavdd AVDD 0 {avdd}", "Vvss VSS 0 0", "Vvmem VMEM 0 0.75"]
    for index, devices in enumerate(dividers, start=1):
        lines += [f".subckt divider{index} VMEM AVDD VSS", f"Ibias 0 IBIAS {ibias:g}", *devices, ".ends",
                  f"Vleak{index} VMEM VMEM{index} 0", f"Xdivider{index} VMEM{index} AVDD VSS divider{index}"]
    columns = " ".join(column(index) for index in range(1, len(dividers) + 1))
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"dc Vvmem {LEVELS[0]:g} {LEVELS[-1]:g} {LEVELS[1] - LEVELS[0]:g}",
              f"wrdata leak.txt {columns}",
              ".endc", ".end", ""]
    return "\n".join(lines)


def curves(folder, count):
    """VMEM levels and the current that each of count dividers sinks from VMEM at each level, in A."""
    names = [column(index) for index in range(1, count + 1)]
    table = ngspice.read_table(Path(folder) / "leak.txt", ["v-sweep", *names], len(LEVELS))
    levels = np.array(table["v-sweep"])
    if not np.allclose(levels, LEVELS, atol=1e-6):
        raise SizingError(f"{folder}/leak.txt holds other VMEM levels than swept")
    return [(levels, np.array(table[name])) for name in names]


def points(dividers, corners, folder, ibias, avdd, jobs=None, kit_name=kit.KIT):
    """Sink curve of every divider at every corner, one ngspice run and folder a corner.

    Returns one dictionary a divider, from corner name to levels and currents.
    """
    jobs = jobs or ngspice.workers()

    def one(corner):
        place = Path(folder) / corner.name
        print(f"running {len(dividers)} leak divider(s) at {corner.name} in {place}", flush=True)
        ngspice.run(place, deck(dividers, corner, ibias, avdd, kit_name), kit_name)
        return corner.name, curves(place, len(dividers))

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        found = dict(pool.map(one, corners))
    return [{name: found[name][index] for name in found} for index in range(len(dividers))]
