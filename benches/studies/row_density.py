"""Gate share of the neuron's rows, change by change"""

import argparse
import sys
from dataclasses import replace
from pathlib import Path

from sanecells.blocks import neuron
from sanecells.primitives.row import CHANNEL_CLEARANCE, RING_FROM_CONTENT, Density

# Rows of the first whole layout, with a track for every net and a segment for every device or pair
FIRST_REGIONS = [
    ("analog well", "AVDD", [
        ("leak_pfet", [("shared", "MKR", "MKP")], ["KR"], ["LK", "AVDD"], {}),
        ("mirror", [("plain", "MC2"), ("centroid", "M1", "M2"), ("plain", "MC1"), ("plain", "MB"),
                    ("plain", "MPB")],
         ["VMEM", "CBIAS", "IN", "PBIAS"], ["SIN", "SOUT", "AVDD"], {}),
        ("loads", [("plain", "MO"), ("centroid", "MBM1", "MBM2"), ("centroid", "MAD1", "MAD2"),
                   ("centroid", "MAS1", "MAS2")],
         ["O1", "P1", "PBIAS"], ["O2", "P2", "FIRE", "AVDD"], {}),
    ]),
    ("substrate", "VSS", [
        ("pairs", [("centroid", "MB1", "MB2"), ("centroid", "MA1", "MA2"), ("shared", "MKD", "MKS7")],
         ["O1", "P1", "T1", "LK", "VMEM"], ["O2", "P2", "T2", "VTH", "L6", "VSS"], {}),
        ("tails", [("shared", "MAT", "MBT")], ["T1", "IBIAS"], ["T2", "VSS"], {}),
        ("bias", [("shared", "MOL", "MNB", "MNP", "MNC", "MNK")],
         ["IBIAS", "PBIAS", "CBIAS"], ["FIRE", "VSS", "KR"], {}),
        ("leak_stack", [("plain", "MKS1"), ("plain", "MKS2"), ("plain", "MKS3"), ("plain", "MKS4"),
                        ("plain", "MKS5"), ("plain", "MKS6")],
         ["LK", "VMEM", "L1", "L2"], ["L3", "L4", "L5", "L6"], {}),
        ("logic", [("plain", "MTD"), ("plain", "MDN"), ("plain", "MIAN"), ("plain", "MIBN"), ("plain", "MRS"),
                   ("plain", "MLN"), ("plain", "MSN")],
         ["FIRE", "VMEM", "RESETB", "SPIKE", "VSS"], ["TIMER", "DET", "DETB", "RESET"], {}),
    ]),
    ("timer well", "AVDD", [
        ("timer", [("shared", "MTR", "MDP"), ("plain", "MIAP"), ("plain", "MIBP"), ("plain", "MLP")],
         ["TIMER", "DET", "DETB", "RESET", "RESETB"], ["PBIAS", "AVDD"], {}),
    ]),
    ("spike well", "DVDD", [
        ("spike", [("plain", "MSP")], ["RESETB", "SPIKE"], ["DVDD"], {}),
    ]),
]

# Rows of the denser layout that the study measured, on the same devices
DENSE_REGIONS = [
    ("analog well", "AVDD", [
        ("leak_pfet", [("shared", "MKR", "MKP")], ["KR"], ["LK"], {}),
        ("mirror", [("plain", "MC1"), ("plain", "MC2"), ("centroid", "M1", "M2"), ("plain", "MB"),
                    ("plain", "MPB")],
         ["VMEM", "CBIAS", "IN", "PBIAS"], ["SIN", "SOUT"], {}),
        ("loads", [("plain", "MO"), ("centroid", "MBM1", "MBM2"),
                   ("join", ("centroid", "MAD1", "MAD2"), ("centroid", "MAS1", "MAS2"))],
         ["O1", "P1", "PBIAS"], ["O2", "P2", "FIRE", "AVDD"], {}),
    ]),
    ("substrate", "VSS", [
        ("pairs", [("centroid", "MB1", "MB2"), ("centroid", "MA1", "MA2"), ("plain", "MKD")],
         ["O1", "P1", "T1", "LK", "VMEM"], ["O2", "P2", "T2", "VTH"], {}),
        ("tails", [("shared", "MAT", "MBT")], ["T1", "IBIAS"], ["T2"], {}),
        ("bias", [("shared", "MOL", "MNB", "MNP", "MNC", "MNK")],
         ["IBIAS", "PBIAS", "CBIAS"], ["FIRE", "KR"], {}),
        ("leak_stack", [("join", ("plain", "MKS1"), ("plain", "MKS2")),
                        ("join", ("plain", "MKS3"), ("plain", "MKS4")),
                        ("join", ("plain", "MKS5"), ("plain", "MKS6")),
                        ("plain", "MKS7")],
         ["LK", "VMEM"], [], {"top": ["L1", "L3", "L5"], "bottom": ["L2", "L4", "L6"]}),
        ("logic", [("plain", "MTD"), ("shared", "MDN", "MIAN", "MIBN", "MLN", "MSN"), ("plain", "MRS")],
         ["FIRE", "VMEM", "RESETB", "SPIKE", "VSS"], ["TIMER", "DET", "DETB", "RESET"], {}),
    ]),
    ("timer well", "AVDD", [
        ("timer", [("shared", "MTR", "MDP"), ("shared", "MIAP", "MIBP", "MLP")],
         ["TIMER", "DET", "DETB", "RESET", "RESETB"], ["PBIAS", "AVDD"], {}),
    ]),
    ("spike well", "DVDD", [
        ("spike", [("plain", "MSP")], ["RESETB", "SPIKE"], [], {}),
    ]),
]

# The devices before the re-sizing, on which each change was measured
SIZING = Path(__file__).with_name("row_density_sizing.json")

FIRST_DENSITY = Density(shared_dummies=False, narrow_dummies=False, near_bars=False,
                        channel_clearance=CHANNEL_CLEARANCE, ring_clearance=RING_FROM_CONTENT,
                        over_devices=False)


def tracked(regions):
    """The regions with every lane net and every rail of a row back on a track of its side."""
    return with_rails(unlaned(regions))


def railed(regions, kept):
    """The regions with each rail taken from the ring, except in the rows that keep its track."""
    result = []
    for region, rail, rows in regions:
        changed = []
        for name, specs, top, bottom, lanes in rows:
            if name not in kept:
                top = [net for net in top if net != rail]
                bottom = [net for net in bottom if net != rail]
            changed.append((name, specs, top, bottom, lanes))
        result.append((region, rail, changed))
    return result


def with_rails(regions):
    """The regions with every rail of a row back on a bottom track, and the lanes left as they are."""
    return [(region, rail, [(name, specs, top, bottom if rail in top + bottom else bottom + [rail], lanes)
                            for name, specs, top, bottom, lanes in rows])
            for region, rail, rows in regions]


def unlaned(regions):
    """The regions with every lane net back on a track, and the rails left as they are."""
    return [(region, rail, [(name, specs, top + lanes.get("top", []), bottom + lanes.get("bottom", []), {})
                            for name, specs, top, bottom, lanes in rows])
            for region, rail, rows in regions]


def kept_rails(regions):
    return {name for _, rail, rows in regions for name, _, top, bottom, _ in rows if rail in top + bottom}


def measure(devices, regions, density):
    """Gate and area of all rows in um2."""
    plan = neuron.place(neuron.build_rows(devices, regions, density))
    gate = sum(neuron.row_gate(row) for row in plan.rows)
    area = sum(neuron.um2(row.outer) for row in plan.rows)
    return gate, area


def steps():
    """Each change as (name, layout alone, layout with the changes before it), layouts as (regions, density)."""
    dense = replace(neuron.DENSITY, over_devices=False)
    joined = unlaned(railed(DENSE_REGIONS, kept_rails(DENSE_REGIONS)))
    joined_tracked = tracked(DENSE_REGIONS)
    clear = replace(FIRST_DENSITY, channel_clearance=dense.channel_clearance, ring_clearance=dense.ring_clearance)
    shared = replace(FIRST_DENSITY, shared_dummies=True)
    narrow = replace(shared, narrow_dummies=True)
    near = replace(narrow, near_bars=True)
    return [
        ("shared dummy stripes", (FIRST_REGIONS, shared), (FIRST_REGIONS, shared)),
        ("1F dummies of unmatched roles", (FIRST_REGIONS, replace(FIRST_DENSITY, narrow_dummies=True)),
         (FIRST_REGIONS, narrow)),
        ("bars near a diffusion whose gates they cross no end cap of",
         (FIRST_REGIONS, replace(FIRST_DENSITY, near_bars=True)), (FIRST_REGIONS, near)),
        ("copies and series devices on one diffusion", (joined_tracked, FIRST_DENSITY), (joined_tracked, near)),
        ("rails taken from the ring", (railed(FIRST_REGIONS, kept_rails(DENSE_REGIONS)), FIRST_DENSITY),
         (joined, near)),
        ("local nets on met1 lanes, on the joined rows", (with_rails(DENSE_REGIONS), FIRST_DENSITY),
         (DENSE_REGIONS, near)),
        ("tracks and ring nearer the row", (FIRST_REGIONS, clear), (DENSE_REGIONS, dense)),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.studies.row_density",
                                     description="Print the gate share of the neuron's rows for each "
                                                 "change of the row drawer, alone and in turn.")
    parser.add_argument("--sizing", default=str(SIZING), help="devices of the sizing that the drawer was measured on")
    args = parser.parse_args(argv)
    if not Path(args.sizing).exists():
        print(f"row_density: {args.sizing} is missing", file=sys.stderr)
        return 2
    devices, _ = neuron.load(args.sizing)

    # the first layout, then each change alone and in turn
    gate, first = measure(devices, FIRST_REGIONS, FIRST_DENSITY)
    print(f"row_density: first layout, {gate:.1f} um2 of gate in {first:.1f} um2 of rows, "
          f"{gate / first:.1%}", flush=True)
    print("| Change | Rows alone (um2) | Share alone | Rows in turn (um2) | Share in turn | Gain in turn (um2) |")
    print("|---|---|---|---|---|---|")
    before = first
    for name, alone, turn in steps():
        _, by_itself = measure(devices, *alone)
        _, cumulative = measure(devices, *turn)
        print(f"| {name} | {by_itself:.1f} | {gate / by_itself:.1%} | {cumulative:.1f} | "
              f"{gate / cumulative:.1%} | {before - cumulative:.1f} |", flush=True)
        before = cumulative
    print(f"row_density: all changes, {before:.1f} um2 of rows, {gate / before:.1%}, "
          f"{first - before:.1f} um2 less than the first layout")
    return 0


if __name__ == "__main__":
    sys.exit(main())
