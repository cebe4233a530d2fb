"""Build every library cell"""

import sys
from functools import partial

from sanecells.primitives import build_dir
from sanecells.primitives.device import device
from sanecells.primitives.mim import mim_array
from sanecells.primitives.mirror import mirror
from sanecells.primitives.pair import pair
from sanecells.primitives.ties import ntap_ring, ntap_strip, ptap_ring, ptap_strip
from sanecells.primitives.tracks import tracks

NARROW = {"width": 0.42, "fingers": 2}
MIRROR_NARROW = {**NARROW, "cascode_width": 0.42, "cascode_fingers": 2, "bias_width": 0.42, "bias_fingers": 2}
MIRROR_WIDE = {"width": 12.0, "fingers": 4, "cascode_width": 12.0, "cascode_fingers": 2, "bias_width": 12.0,
               "bias_fingers": 4, "ratio": 2}
RING_CORNER = {"fingers": 8, "role": "pair"}

# Generator and parameters of each cell
CELLS = {
    # default mirror device: 8F fingers at 4F
    "nfet_device": (device, {"device": "nfet", "width": 4.0, "fingers": 2, "role": "mirror"}),
    "pfet_device": (device, {"device": "pfet", "width": 4.0, "fingers": 2, "role": "mirror"}),

    # pairs for about 3.5 mV of offset sigma: 11.25 um2 (NMOS) and 25 um2 (PMOS) of gate a device
    "nfet_diffpair": (pair, {"device": "nfet", "width": 4.5, "fingers": 4}),
    "pfet_diffpair": (pair, {"device": "pfet", "width": 10.0, "fingers": 4}),

    # 1:1 mirrors sized by benches/studies/mirror_sizing.sp for 10 nA to 100 nA
    "nfet_mirror": (mirror, {"device": "nfet", "width": 4.0, "fingers": 2, "cascode_width": 6.0,
                             "cascode_fingers": 8, "bias_width": 0.5, "bias_fingers": 2}),
    "pfet_mirror": (mirror, {"device": "pfet", "width": 6.0, "fingers": 2, "cascode_width": 6.0,
                             "cascode_fingers": 8, "bias_width": 0.5, "bias_fingers": 2}),

    # limit cells, so that sign-off sees each generator at both ends of its range
    "nfet_device_narrow": (device, {"device": "nfet", **NARROW, "role": "digital"}),
    "pfet_device_narrow": (device, {"device": "pfet", **NARROW, "role": "digital"}),
    "nfet_device_wide": (device, {"device": "nfet", "width": 12.0, "fingers": 6, "role": "bias"}),
    "pfet_device_wide": (device, {"device": "pfet", "width": 12.0, "fingers": 6, "role": "bias"}),
    "nfet_diffpair_narrow": (pair, {"device": "nfet", **NARROW}),
    "pfet_diffpair_narrow": (pair, {"device": "pfet", **NARROW}),
    "nfet_diffpair_wide": (pair, {"device": "nfet", "width": 12.0, "fingers": 6}),
    "pfet_diffpair_wide": (pair, {"device": "pfet", "width": 12.0, "fingers": 6}),
    "nfet_mirror_narrow": (mirror, {"device": "nfet", **MIRROR_NARROW}),
    "pfet_mirror_narrow": (mirror, {"device": "pfet", **MIRROR_NARROW}),
    "nfet_mirror_wide": (mirror, {"device": "nfet", **MIRROR_WIDE}),
    "pfet_mirror_wide": (mirror, {"device": "pfet", **MIRROR_WIDE}),

    # limit cells at the ring's corners, in rings 8.57 um to 9.31 um tall. The suffix is the
    # corner's mcon spacing in nm before the sides kept CORNER_KEEP, and 160 nm for no suffix.
    "nfet_device_ring_corner": (device, {"device": "nfet", **RING_CORNER, "width": 8.195}),
    "nfet_device_ring_corner_170": (device, {"device": "nfet", **RING_CORNER, "width": 7.855}),
    "nfet_device_ring_corner_180": (device, {"device": "nfet", **RING_CORNER, "width": 7.515}),
    "nfet_device_ring_corner_190": (device, {"device": "nfet", **RING_CORNER, "width": 8.255}),
    "pfet_device_ring_corner": (device, {"device": "pfet", **RING_CORNER, "width": 8.195}),
    "pfet_device_ring_corner_170": (device, {"device": "pfet", **RING_CORNER, "width": 7.855}),
    "pfet_device_ring_corner_180": (device, {"device": "pfet", **RING_CORNER, "width": 7.515}),
    "pfet_device_ring_corner_190": (device, {"device": "pfet", **RING_CORNER, "width": 8.255}),

    # limit cells of the tracks over the devices: at 1.92 um a finger, the fifth track's via1
    # landing reaches the end of the column's met1 strap
    "nfet_tracks": (tracks, {"device": "nfet", "width": 1.92}),
    "pfet_tracks": (tracks, {"device": "pfet", "width": 1.92}),

    # four 4 um MiM units, with a dummy ring and without one
    "mim_array": (mim_array, {"unit_width": 4.0, "unit_length": 4.0, "rows": 2, "columns": 2, "ring": True}),
    "mim_plate": (mim_array, {"unit_width": 4.0, "unit_length": 4.0, "rows": 2, "columns": 2, "ring": False}),

    # limit cells: the least unit in a ring, and oblong units in a row
    "mim_array_narrow": (mim_array, {"unit_width": 1.0, "unit_length": 1.0, "rows": 1, "columns": 1,
                                     "ring": True}),
    "mim_plate_oblong": (mim_array, {"unit_width": 2.0, "unit_length": 5.0, "rows": 1, "columns": 3,
                                     "ring": False}),

    # the neuron's 0.67 pF membrane: four 9 um units on one bottom plate
    "mim_plate_wide": (mim_array, {"unit_width": 9.0, "unit_length": 9.0, "rows": 2, "columns": 2, "ring": False}),

    "ptap_ring": (ptap_ring, {}),
    "ntap_ring": (ntap_ring, {}),
    "ptap_strip": (ptap_strip, {}),
    "ntap_strip": (ntap_strip, {}),
}


def build(name, root):
    """Write one library cell under root."""
    generator, params = CELLS[name]
    return generator(name=name, root=root, **params)


LIBRARY = {name: partial(build, name) for name in CELLS}


def main(argv=None):
    names = (argv if argv is not None else sys.argv[1:]) or list(LIBRARY)
    root = build_dir()
    for name in names:
        if name not in LIBRARY:
            print(f"unknown cell {name}", file=sys.stderr)
            return 2
        LIBRARY[name](root)
        print(f"built {name}: {root}/gds/{name}.gds, {root}/spice/{name}.spice")
    return 0


if __name__ == "__main__":
    sys.exit(main())
