"""Neuron rows with tracks over their devices"""

import argparse
import sys
from dataclasses import replace
from pathlib import Path

from sanecells.blocks import neuron

SIZING = Path("build/sizing/neuron.json")

# Segment order of the rows before the tracks went over the devices
CHANNEL_ORDER = {
    "mirror": [("plain", "MC1"), ("plain", "MC2"), ("centroid", "M1", "M2"), ("plain", "MB"), ("plain", "MPB")],
    "bias": [("join", ("plain", "MNB1"), ("plain", "MNB2")), ("shared", "MNP", "MNC", "MKD")],
    "timer": [("plain", "MTR"), ("plain", "MDP"), ("shared", "MIAP", "MIBP", "MLP")],
}


def reordered(regions, order):
    """The regions with the segments of the named rows in the given order."""
    return [(region, rail, [(name, order.get(name, specs), top, bottom, lanes)
                            for name, specs, top, bottom, lanes in rows])
            for region, rail, rows in regions]


# Segment order of the loads row before MO moved to its right end
LOADS_ORDER = {"loads": [("plain", "MO"), ("centroid", "MBM1", "MBM2"),
                         ("join", ("centroid", "MAD1", "MAD2"), ("centroid", "MAS1", "MAS2"))]}


def layouts():
    """Each layout as (name, regions, density)."""
    channels = replace(neuron.DENSITY, over_devices=False)
    no_group_risers = replace(neuron.DENSITY, risers_over_groups=False)
    before = reordered(neuron.REGIONS, {**CHANNEL_ORDER, **LOADS_ORDER})
    return [
        ("every track in a channel (before)", before, channels),
        ("tracks over the devices, rows as before", before, no_group_risers),
        ("MB, MTR, MDP, MNB1 and MNB2 at the right end of their rows", reordered(neuron.REGIONS, LOADS_ORDER),
         no_group_risers),
        ("risers over every gate of a group on one gate net, MO at the right end of the loads (kept)",
         neuron.REGIONS, neuron.DENSITY),
    ]


def measure(devices, capacitors, regions, density):
    """Rows, channels, gate and bounding box of a layout, in um2."""
    plan = neuron.place(neuron.build_rows(devices, regions, density))
    rows = sum(neuron.um2(row.outer) for row in plan.rows)
    channels = sum(neuron.channel_area(row) for row in plan.rows)
    gate = sum(neuron.row_gate(row) for row in plan.rows)
    return rows, channels, gate, neuron.um2(neuron.bounding_box(plan, capacitors))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.studies.over_devices",
                                     description="Print the rows, channels and box of the neuron with its "
                                                 "tracks in channels and over its devices.")
    parser.add_argument("--sizing", default=str(SIZING), help="neuron.json of make sizing")
    args = parser.parse_args(argv)
    if not Path(args.sizing).exists():
        print(f"over_devices: {args.sizing} is missing: run make sizing", file=sys.stderr)
        return 2
    devices, capacitors = neuron.load(args.sizing)
    print(f"over_devices: devices of {args.sizing}", flush=True)
    print("| Layout | Rows (um2) | Channels (um2) | Gate share | Bounding box (um2) |")
    print("|---|---|---|---|---|")
    for name, regions, density in layouts():
        rows, channels, gate, box = measure(devices, capacitors, regions, density)
        print(f"| {name} | {rows:.1f} | {channels:.1f} | {gate / rows:.1%} | {box:.1f} |", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
