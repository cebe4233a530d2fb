"""Build every library cell"""

import sys

from sanecells.primitives import build_dir
from sanecells.primitives.device import device
from sanecells.primitives.mirror import mirror
from sanecells.primitives.pair import pair
from sanecells.primitives.ties import ntap_ring, ntap_strip, ptap_ring, ptap_strip

# Default mirror device: 8F fingers at 4F
LIBRARY = {
    "nfet_device": lambda root: device("nfet", width=4.0, fingers=2, role="mirror", name="nfet_device", root=root),
    "pfet_device": lambda root: device("pfet", width=4.0, fingers=2, role="mirror", name="pfet_device", root=root),
    # limit cells, so that sign-off sees the generator at both ends of its range
    "nfet_device_narrow": lambda root: device("nfet", width=0.42, fingers=2, role="digital", name="nfet_device_narrow", root=root),
    "pfet_device_narrow": lambda root: device("pfet", width=0.42, fingers=2, role="digital", name="pfet_device_narrow", root=root),
    "nfet_device_wide": lambda root: device("nfet", width=12.0, fingers=6, role="bias", name="nfet_device_wide", root=root),
    "pfet_device_wide": lambda root: device("pfet", width=12.0, fingers=6, role="bias", name="pfet_device_wide", root=root),
    # pairs for about 3.5 mV of offset sigma: 11.25 um2 (NMOS) and 25 um2 (PMOS) of gate a device
    "nfet_diffpair": lambda root: pair("nfet", width=4.5, fingers=4, name="nfet_diffpair", root=root),
    "pfet_diffpair": lambda root: pair("pfet", width=10.0, fingers=4, name="pfet_diffpair", root=root),
    # 1:1 mirrors sized by benches/studies/mirror_sizing.sp for 10 nA to 100 nA
    "nfet_mirror": lambda root: mirror("nfet", width=4.0, fingers=2, cascode_width=6.0, cascode_fingers=8,
                                       bias_width=0.5, bias_fingers=2, name="nfet_mirror", root=root),
    "pfet_mirror": lambda root: mirror("pfet", width=6.0, fingers=2, cascode_width=6.0, cascode_fingers=8,
                                       bias_width=0.5, bias_fingers=2, name="pfet_mirror", root=root),
    # limit cells of the pair and the mirror: least and widest fingers, a ratio other than 1
    "nfet_diffpair_narrow": lambda root: pair("nfet", width=0.42, fingers=2, name="nfet_diffpair_narrow", root=root),
    "pfet_diffpair_narrow": lambda root: pair("pfet", width=0.42, fingers=2, name="pfet_diffpair_narrow", root=root),
    "nfet_diffpair_wide": lambda root: pair("nfet", width=12.0, fingers=6, name="nfet_diffpair_wide", root=root),
    "pfet_diffpair_wide": lambda root: pair("pfet", width=12.0, fingers=6, name="pfet_diffpair_wide", root=root),
    "nfet_mirror_narrow": lambda root: mirror("nfet", width=0.42, fingers=2, cascode_width=0.42, cascode_fingers=2,
                                              bias_width=0.42, bias_fingers=2, name="nfet_mirror_narrow", root=root),
    "pfet_mirror_narrow": lambda root: mirror("pfet", width=0.42, fingers=2, cascode_width=0.42, cascode_fingers=2,
                                              bias_width=0.42, bias_fingers=2, name="pfet_mirror_narrow", root=root),
    "nfet_mirror_wide": lambda root: mirror("nfet", width=12.0, fingers=4, cascode_width=12.0, cascode_fingers=2,
                                            bias_width=12.0, bias_fingers=4, ratio=2, name="nfet_mirror_wide", root=root),
    "pfet_mirror_wide": lambda root: mirror("pfet", width=12.0, fingers=4, cascode_width=12.0, cascode_fingers=2,
                                            bias_width=12.0, bias_fingers=4, ratio=2, name="pfet_mirror_wide", root=root),
    "ptap_ring": lambda root: ptap_ring(root=root),
    "ntap_ring": lambda root: ntap_ring(root=root),
    "ptap_strip": lambda root: ptap_strip(root=root),
    "ntap_strip": lambda root: ntap_strip(root=root),
}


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
