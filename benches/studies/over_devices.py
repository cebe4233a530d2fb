"""Neuron rows with tracks over their devices"""

import argparse
import sys
from dataclasses import replace
from pathlib import Path

from sanecells.blocks import neuron

# The devices of the step, before the re-sizing with the drawn rows as the cost
SIZING = Path(__file__).with_name("over_devices_sizing.json")

# The rows as the step left them
KEPT_REGIONS = [
    ("analog well", "AVDD", [
        ("leak_pfet", [("plain", "MKR"), ("join", ("plain", "MKP1"), ("plain", "MKP2")),
                       ("join", ("plain", "MKP3"), ("plain", "MKP4"))],
         ["KR"], ["LK"], {"top": ["KP1", "KP3"], "bottom": ["KP2"]}),
        ("mirror", [("plain", "MC1"), ("plain", "MC2"), ("centroid", "M1", "M2"), ("plain", "MPB"),
                    ("plain", "MB")],
         ["VMEM", "CBIAS", "IN", "PBIAS"], ["SIN", "SOUT"], {}),
        ("loads", [("centroid", "MBM1", "MBM2"), ("join", ("centroid", "MAD1", "MAD2"), ("centroid", "MAS1", "MAS2")),
                   ("plain", "MO")],
         ["O1", "P1", "PBIAS"], ["O2", "P2", "FIRE", "AVDD"], {}),
    ]),
    ("substrate", "VSS", [
        ("pairs", [("centroid", "MB1", "MB2"), ("centroid", "MA1", "MA2")],
         ["O1", "P1", "T1", "VMEM"], ["O2", "P2", "T2", "VTH"], {}),
        ("tails", [("shared", "MAT", "MBT", "MOL")], ["T1", "IBIAS"], ["T2", "FIRE"], {}),
        ("bias", [("shared", "MNP", "MNC", "MKD"), ("join", ("plain", "MNB1"), ("plain", "MNB2"))],
         ["IBIAS", "PBIAS", "CBIAS"], ["LK"], {"top": ["NB1"]}),
        ("leak_stack", [("join", ("plain", "MKS1"), ("plain", "MKS2")), ("join", ("plain", "MKS3"), ("plain", "MKS4")),
                        ("join", ("plain", "MNK1"), ("plain", "MNK2")), ("join", ("plain", "MNK3"), ("plain", "MNK4"))],
         ["LK", "VMEM", "IBIAS", "KR"], [], {"top": ["L1", "L3", "KN1", "KN3"], "bottom": ["L2", "KN2"]}),
        ("logic", [("plain", "MTD"), ("shared", "MDN", "MIAN", "MIBN", "MLN", "MSN"), ("plain", "MRS")],
         ["FIRE", "VMEM", "RESETB", "SPIKE", "VSS"], ["TIMER", "DET", "DETB", "RESET"], {}),
    ]),
    ("timer well", "AVDD", [
        ("timer", [("shared", "MIAP", "MIBP", "MLP"), ("plain", "MTR"), ("plain", "MDP")],
         ["TIMER", "DET", "DETB", "RESET", "RESETB"], ["CBIAS", "AVDD"], {}),
    ]),
    ("spike well", "DVDD", [
        ("spike", [("plain", "MSP")], ["RESETB", "SPIKE"], [], {}),
    ]),
]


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
    before = reordered(KEPT_REGIONS, {**CHANNEL_ORDER, **LOADS_ORDER})
    return [
        ("every track in a channel (before)", before, channels),
        ("tracks over the devices, rows as before", before, no_group_risers),
        ("MB, MTR, MDP, MNB1 and MNB2 at the right end of their rows", reordered(KEPT_REGIONS, LOADS_ORDER),
         no_group_risers),
        ("risers over every gate of a group on one gate net, MO at the right end of the loads (kept)",
         KEPT_REGIONS, neuron.DENSITY),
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
    parser.add_argument("--sizing", default=str(SIZING), help="devices that the step was measured on")
    args = parser.parse_args(argv)
    if not Path(args.sizing).exists():
        print(f"over_devices: {args.sizing} is missing", file=sys.stderr)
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
