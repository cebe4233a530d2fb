"""Leak chains over the corners"""

import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from sanecells.sizing import SizingError, ngspice
from sanecells.sizing.fits import LIMITS, corners, role_lengths
from sanecells.sizing.neuron import record, spice_lines, stack

IBIAS = 100e-9
AVDD = 3.3
VMEM = 0.75

# Stacks of each chain as (series, fingers, finger width in um); MKR and MKP are 12F, the rest 4F
CHAINS = {
    "kept": {"MNB": (2, 4, 2.0), "MNK": (4, 2, 2.0), "MKR": (1, 2, 4.0), "MKP": (4, 2, 1.0),
             "MKD": (1, 8, 2.0), "MKS": (4, 2, 2.0)},
    "one finger width a step": {"MNB": (2, 4, 2.0), "MNK": (4, 2, 2.0), "MKR": (1, 4, 2.0),
                                "MKP": (2, 2, 2.0), "MKD": (1, 8, 2.0), "MKS": (4, 2, 2.0)},
    "searched with the drawn rows as the cost": {"MNB": (2, 4, 2.0), "MNK": (4, 2, 2.0), "MKR": (1, 2, 2.0),
                                                 "MKP": (3, 2, 0.5), "MKD": (1, 6, 4.0), "MKS": (3, 2, 2.0)},
}

# Nets of each stack: drain, gate, source, body, inner net prefix
NETS = {"MNB": ("IBIAS", "IBIAS", "VSS", "VSS", "NB"), "MNK": ("KRM", "IBIAS", "VSS", "VSS", "KN"),
        "MKR": ("KR", "KR", "AVDD", "AVDD", "KRR"), "MKP": ("LKM", "KR", "AVDD", "AVDD", "KP"),
        "MKD": ("LK", "LK", "VSS", "VSS", "KD"), "MKS": ("VMEM", "LK", "VSS", "VSS", "L")}
STEPS = (("MNB", "MNK"), ("MKR", "MKP"), ("MKD", "MKS"))


def kind(name):
    return "pfet" if name in ("MKR", "MKP") else "nfet"


def length_um(name):
    return role_lengths(kind(name))["12F" if kind(name) == "pfet" else "4F"]


def squares(chain, name):
    series, fingers, width = chain[name]
    return fingers * width / (length_um(name) * series)


def gate_um2(chain):
    return sum(series * fingers * width * length_um(name) for name, (series, fingers, width) in chain.items())


def ratios(chain):
    """Current of each step's copy over its diode's, by W/L."""
    return [squares(chain, copy) / squares(chain, diode) for diode, copy in STEPS]


def stack_lines(chain, name):
    series, fingers, width = chain[name]
    drain, gate, source, body, inner = NETS[name]
    length_f = "12F" if kind(name) == "pfet" else "4F"
    devices = stack("leak", name, kind(name), drain, gate, source, body, width, fingers, length_f, "", 0.0,
                    series, inner)
    return spice_lines([record(device) for device in devices])


def deck(chain, corner):
    """The chain with zero-volt sources in the copies' drains, VMEM held at VTH/2."""
    lines = [line for name in chain for line in stack_lines(chain, name)]
    return "\n".join([
        f"Leak chain at {corner.name}", ngspice.header(corner.process, corner.temp),
        "* gmin far below the leak, as in the sizing's divider deck", ".option gmin=1e-18",
        f"Vavdd AVDD 0 {AVDD:g}", "Vvss VSS 0 0", f"Ibias 0 IBIAS {IBIAS:g}", f"Vvmem VMEM 0 {VMEM:g}",
        "Vkr KRM KR 0", "Vlk LK LKM 0", *lines,
        ".control", "op",
        "let kr = i(vkr) * 1e9", 'echo "kr_na = $&kr"',
        "let lk = i(vlk) * 1e9", 'echo "lk_na = $&lk"',
        "let leak = i(vvmem) * 1e9", 'echo "leak_na = $&leak"',
        ".endc", ".end", ""])


def currents(output):
    """The three step currents in nA that a run printed."""
    found = {}
    for name in ("kr_na", "lk_na", "leak_na"):
        values = re.findall(rf"^{name} = (\S+)$", output, re.M)
        if len(values) != 1:
            raise SizingError(f"{name} printed {len(values)} times")
        value = abs(float(values[0]))
        if not math.isfinite(value) or value == 0:
            raise SizingError(f"{name} is {value}")
        found[name] = value
    return found


def factors(chain, found):
    """Each step's current over its ratio by W/L, then the leak at VMEM."""
    first, second, third = ratios(chain)
    kr, lk, leak = found["kr_na"], found["lk_na"], found["leak_na"]
    return [kr / (IBIAS * 1e9 * first), lk / (kr * second), leak / (lk * third)], leak


def spread(leaks):
    """Greatest over least leak of the corners."""
    if not leaks or min(leaks) <= 0:
        raise SizingError(f"no spread of {leaks}")
    return max(leaks) / min(leaks)


def run(chain, folder, jobs):
    def one(corner):
        place = Path(folder) / corner.name
        print(f"leak_chain: running {corner.name} in {place}", flush=True)
        return corner.name, factors(chain, currents(ngspice.run(place, deck(chain, corner))))

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return dict(pool.map(one, corners(LIMITS)))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.studies.leak_chain",
                                     description="Print each step of the leak chains over its W/L ratio, and "
                                                 "the leak at VTH/2, at every corner.")
    parser.add_argument("--folder", default="build/studies/leak_chain")
    args = parser.parse_args(argv)
    try:
        for name, chain in CHAINS.items():
            results = run(chain, Path(args.folder) / name.replace(" ", "_"), ngspice.workers())
            leak_ratio = IBIAS * 1e9 * math.prod(ratios(chain))
            print(f"leak_chain: {name}, {gate_um2(chain):.1f} um2 of gate, {leak_ratio:.4f} nA by W/L")
            print("| Corner | MNK over W/L | MKP over W/L | MKS over W/L | Leak at VTH/2 (nA) |")
            print("|---|---|---|---|---|")
            for corner, (steps, leak) in results.items():
                print(f"| {corner} | " + " | ".join(f"{step:.3f}" for step in steps) + f" | {leak:.3f} |")
            leaks = [leak for _, leak in results.values()]
            print(f"leak_chain: {name}, spread {spread(leaks):.3f} over the corners", flush=True)
    except SizingError as error:
        print(f"leak_chain: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
