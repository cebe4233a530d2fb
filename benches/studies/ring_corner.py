"""Tap ring corner study"""

import argparse
import sys

from sanecells import kit
from sanecells.draw import Box, Drawing
from sanecells.primitives.device import WIDEST_F
from sanecells.primitives.ties import CORNER_KEEP, TAP_WIDTH, draw_taps
from sanecells.rules import RULES

# A device's ring opening is this much taller than its finger width
DEVICE_OPENING_NM = 1055

# Distance from a side's end to the strip's mcon row across the corner
STRIP_INSET_NM = (TAP_WIDTH - RULES["ct.1"]) // 2


def end_gaps(height, closed, body="p"):
    """Gaps from both ends of a vertical tap to its outer mcons, and its licon count."""
    drawing = Drawing("side")
    draw_taps(drawing, [Box(0, 0, TAP_WIDTH, height)], body, closed)
    mcons = [polygon.bbox() for polygon in drawing.region("mcon.drawing").each()]
    licons = drawing.region("licon1.drawing").count()
    if not mcons:
        raise ValueError(f"a side of {height} nm holds no mcon")
    return min(box.bottom for box in mcons), height - max(box.top for box in mcons), licons


def short_ranges(lowest, highest):
    """Runs of side heights whose filled mcon row ends under CORNER_KEEP from an end.

    Each run is (first height, last height, licons, least gap).
    """
    runs = []
    for height in range(lowest, highest + 1, RULES["grid"]):
        bottom, top, licons = end_gaps(height, closed=False)
        gap = min(bottom, top)
        if gap >= CORNER_KEEP:
            continue
        if runs and runs[-1][1] == height - RULES["grid"] and runs[-1][2] == licons:
            first, _, _, least = runs[-1]
            runs[-1] = (first, height, licons, min(least, gap))
        else:
            runs.append((height, height, licons, gap))
    return runs


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.studies.ring_corner",
                                     description="Print the side heights whose filled mcon row "
                                                 "comes within ct.2 of the strip's at a ring corner.")
    parser.add_argument("--lowest", type=float, default=1.0, help="least side height in um")
    parser.add_argument("--highest", type=float, default=16.0, help="greatest side height in um")
    args = parser.parse_args(argv)
    lowest, highest = round(args.lowest * 1000), round(args.highest * 1000)
    if lowest < 1000 or highest < lowest or lowest % RULES["grid"] or highest % RULES["grid"]:
        print("ring_corner: heights must be on the 5 nm grid, 1 um or more, lowest first", file=sys.stderr)
        return 2

    print(f"ring_corner: sides of {lowest} nm to {highest} nm, strip mcons {STRIP_INSET_NM} nm "
          f"beyond each end, sides keep {CORNER_KEEP} nm", flush=True)
    print("| Side height (um) | Licons | Least end gap (nm) | Corner spacing (nm) | Device width (um) |")
    print("|---|---|---|---|---|")
    for first, last, licons, gap in short_ranges(lowest, highest):
        widths = [height - DEVICE_OPENING_NM for height in (first, last)]
        drawable = RULES["difftap.2"] <= widths[0] and widths[1] <= WIDEST_F * kit.f_nm("nfet")
        device = f"{widths[0] / 1000:.3f} to {widths[1] / 1000:.3f}" if drawable else "none"
        print(f"| {first / 1000:.3f} to {last / 1000:.3f} | {licons} | {gap} | {gap + STRIP_INSET_NM} | {device} |")

    # the kept margin at every height
    least = min(min(end_gaps(height, closed=True)[:2])
                for height in range(lowest, highest + 1, RULES["grid"]))
    print(f"ring_corner: with the margin, the least end gap is {least} nm, "
          f"a corner spacing of {least + STRIP_INSET_NM} nm")
    return 0


if __name__ == "__main__":
    sys.exit(main())
