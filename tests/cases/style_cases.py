"""Style checker cases"""

import sys
from pathlib import Path

import klayout.db as kdb

# GDS numbers of the sky130 layer map, typed here so that the cases do not lean on the checker's reading
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "li.label": (67, 5), "hvi": (75, 20), "role": (200, 0),
}

# Library pitch: the least contacted extension twice, plus poly.4
GAP = 645
EXTENSION = 570
DUMMY_SPACE = 75
END_CAP = 130
TAP = 410


class Case:
    """Shapes in nm, drawn in a local frame and placed with a transformation."""

    def __init__(self, name):
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.trans = kdb.Trans()

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(kdb.Box(x1, y1, x2, y2).transformed(self.trans))

    def polygon(self, layer, points):
        index = self.layout.layer(*LAYERS[layer])
        shape = kdb.Polygon([kdb.Point(x, y) for x, y in points])
        self.cell.shapes(index).insert(shape.transformed(self.trans))

    def text(self, layer, string, x, y):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(kdb.Text(string, self.trans * kdb.Trans(x, y)))

    def place(self, x=0, y=0, turned=False):
        self.trans = kdb.Trans(kdb.Trans.R90 if turned else kdb.Trans.R0, x, y)

    def finish(self, margin=3000):
        """hvi over everything drawn."""
        self.trans = kdb.Trans()
        box = self.cell.bbox().enlarged(margin, margin)
        self.box("hvi", box.left, box.bottom, box.right, box.top)
        return self.layout


def device(case, length=2000, width=2000, fingers=2, extension=(EXTENSION, EXTENSION),
           gap=GAP, dummies=(DUMMY_SPACE, DUMMY_SPACE), role="mirror", tap_below=1000):
    """A device with its lower-left diffusion corner at the local origin.

    dummies gives the space from each end of the diffusion to its dummy, None for no dummy.
    Returns the diffusion box.
    """
    left, right = extension
    span = left + fingers * length + (fingers - 1) * gap + right
    case.box("diff", 0, 0, span, width)
    gates = [left + i * (length + gap) for i in range(fingers)]
    for x in gates:
        case.box("poly", x, -END_CAP, x + length, width + 400)
    case.box("poly", gates[0], width + 200, gates[-1] + length, width + 400)
    if dummies[0] is not None:
        case.box("poly", -dummies[0] - length, -END_CAP, -dummies[0], width + END_CAP)
    if dummies[1] is not None:
        case.box("poly", span + dummies[1], -END_CAP, span + dummies[1] + length, width + END_CAP)
    if role:
        case.text("role", role, span // 2, width // 2)
    if tap_below is not None:
        case.box("tap", 0, -tap_below - TAP, span, -tap_below)
    return kdb.Box(0, 0, span, width)


def labelled_tap(case, x1, y1, x2, y2, net):
    case.box("tap", x1, y1, x2, y2)
    cx, cy = (x1 + x2) // 2, (y1 + y2) // 2
    case.box("licon", cx - 85, cy - 85, cx + 85, cy + 85)
    case.box("li", cx - 85, cy - 165, cx + 85, cy + 165)
    case.text("li.label", net, cx, cy)


def well_with_tie(case, x1, y1, x2, y2, net):
    """An n-well tied to a labelled supply."""
    case.box("nwell", x1, y1, x2, y2)
    labelled_tap(case, x1 + 500, y1 + 500, x1 + 500 + TAP, y2 - 500, net)


# F lengths
def f_lengths_pass():
    case = Case("f_lengths_pass")
    device(case, length=625, role="pair")
    return case.finish()


def f_lengths_fail():
    case = Case("f_lengths_fail")
    device(case, length=635, role="pair")
    return case.finish()


def f_lengths_hold_pass():
    case = Case("f_lengths_hold_pass")
    device(case, length=2000, role="hold")
    return case.finish()


def f_lengths_hold_fail():
    case = Case("f_lengths_hold_fail")
    device(case, length=2010, role="hold")
    return case.finish()


# Two fingers
def two_fingers_pass():
    case = Case("two_fingers_pass")
    device(case, fingers=2)
    return case.finish()


def two_fingers_fail():
    case = Case("two_fingers_fail")
    device(case, fingers=1)
    return case.finish()


# One direction: a second device, upright or turned
def _two_devices(name, turned):
    case = Case(name)
    device(case)
    case.place(20000, 0 if not turned else 2000, turned)
    device(case)
    return case.finish()


def directions(*turned):
    """Devices in a row, each upright or turned."""
    case = Case("directions_" + "".join("h" if flag else "v" for flag in turned))
    for number, flag in enumerate(turned):
        case.place(number * 20000, 2000 if flag else 0, flag)
        device(case)
    return case.finish()


def one_direction_pass():
    return _two_devices("one_direction_pass", False)


def one_direction_fail():
    return _two_devices("one_direction_fail", True)


# Dummy poly
def dummy_poly_pass():
    case = Case("dummy_poly_pass")
    device(case)
    return case.finish()


def dummy_poly_fail():
    case = Case("dummy_poly_fail")
    device(case, dummies=(None, DUMMY_SPACE))
    return case.finish()


def dummy_poly_far():
    # the left dummy 5 nm beyond one finger pitch
    case = Case("dummy_poly_far")
    device(case, dummies=(DUMMY_SPACE + 5, DUMMY_SPACE))
    return case.finish()


def dummy_poly_short():
    # a left dummy that covers only the lower half of the diffusion
    case = Case("dummy_poly_short")
    device(case, dummies=(None, DUMMY_SPACE))
    case.box("poly", -DUMMY_SPACE - 2000, -END_CAP, -DUMMY_SPACE, 1000)
    return case.finish()


def pair_abba():
    """Two devices on one diffusion, A B B A, with their gate bars above and below."""
    case = Case("pair_abba")
    length, width = 625, 2000
    span = 2 * EXTENSION + 4 * length + 3 * GAP
    case.box("diff", 0, 0, span, width)
    gates = [EXTENSION + i * (length + GAP) for i in range(4)]
    for number, x in enumerate(gates):
        outer = number in (0, 3)
        case.box("poly", x, -END_CAP if outer else -400, x + length, width + 400 if outer else width + END_CAP)
    case.box("poly", gates[0], width + 200, gates[3] + length, width + 400)
    case.box("poly", gates[1], -400, gates[2] + length, -200)
    case.box("poly", -DUMMY_SPACE - length, -END_CAP, -DUMMY_SPACE, width + END_CAP)
    case.box("poly", span + DUMMY_SPACE, -END_CAP, span + DUMMY_SPACE + length, width + END_CAP)
    case.text("role", "pair", span // 2, width // 2)
    case.box("tap", 0, -1000 - TAP, span, -1000)
    return case.finish()


# Diffusion length
def diffusion_length_pass():
    case = Case("diffusion_length_pass")
    device(case, extension=(570, 570))
    return case.finish()


def diffusion_length_fail():
    case = Case("diffusion_length_fail")
    device(case, extension=(560, 570))
    return case.finish()


def diffusion_length_unequal(left, right):
    # a wider pitch keeps both dummies within one pitch of the longer end
    case = Case(f"diffusion_length_{left}_{right}")
    device(case, extension=(left, right), gap=max(left, right) + DUMMY_SPACE)
    return case.finish()


# Well distance: an untied n-well above the device
def _well_above(name, distance, role="mirror", length=2000, below=None):
    case = Case(name)
    diffusion = device(case, length=length, role=role, tap_below=1000)
    case.box("nwell", -3000, diffusion.top + distance, diffusion.right + 3000, diffusion.top + distance + 3000)
    if below is not None:
        top = -1000 - TAP - below
        case.box("nwell", -3000, top - 3000, diffusion.right + 3000, top)
    return case.finish()


def well_distance_pass():
    return _well_above("well_distance_pass", 2000)


def well_distance_fail():
    return _well_above("well_distance_fail", 1990)


def well_distance_unequal(above, below):
    # the second well lies below the tap, so its distance is counted from the diffusion
    return _well_above(f"well_distance_{above}_{below}", above, below=below - 1000 - TAP)


def well_distance_digital():
    return _well_above("well_distance_digital", 1990, role="digital", length=500)


def well_distance_no_role():
    return _well_above("well_distance_no_role", 1990, role=None)


def _pfet_in_well(name, margin_left):
    case = Case(name)
    diffusion = device(case, tap_below=1000)
    case.box("nwell", -margin_left, -1000 - TAP - 2000, diffusion.right + 3000, diffusion.top + 3000)
    return case.finish()


def well_distance_pfet_pass():
    return _pfet_in_well("well_distance_pfet_pass", 2000)


def well_distance_pfet_fail():
    return _pfet_in_well("well_distance_pfet_fail", 1990)


def outside_hvi():
    case = Case("outside_hvi")
    device(case)
    return case.layout


# Ties: the only tap of the device's body type, below it or at its sides
def ties_pass():
    case = Case("ties_pass")
    device(case, tap_below=5000)
    return case.finish()


def ties_fail():
    case = Case("ties_fail")
    device(case, tap_below=5010)
    return case.finish()


def ties_unequal(left, right):
    case = Case(f"ties_{left}_{right}")
    diffusion = device(case, tap_below=None)
    case.box("tap", -left - TAP, 0, -left, diffusion.top)
    case.box("tap", diffusion.right + right, 0, diffusion.right + right + TAP, diffusion.top)
    return case.finish()


# Guard ring: a device in a p-tap ring, beside wells of two supplies
def _ring(name, gap):
    case = Case(name)
    diffusion = device(case, tap_below=None)
    x1, y1 = -3500, -1500
    x2, y2 = diffusion.right + 3500, diffusion.top + 1500
    case.box("tap", x1, y1, x2, y1 + TAP)
    case.box("tap", x1, y2 - TAP, x2, y2)
    case.box("tap", x1, y1, x1 + TAP, y2)
    if gap:
        # the right side in two pieces with a gap halfway up
        middle = (y1 + y2) // 2
        case.box("tap", x2 - TAP, y1, x2, middle - gap // 2)
        case.box("tap", x2 - TAP, middle + gap // 2, x2, y2)
    else:
        case.box("tap", x2 - TAP, y1, x2, y2)
    well_with_tie(case, x2 + 3000, y1, x2 + 9000, y2, "AVDD")
    well_with_tie(case, x2 + 12000, y1, x2 + 18000, y2, "DVDD")
    return case.finish()


def _pfet_ring(name, gap):
    """A pfet in an n-tap ring inside its AVDD well, beside a DVDD well."""
    case = Case(name)
    diffusion = device(case, tap_below=None)
    x1, y1 = -3500, -1500
    x2, y2 = diffusion.right + 3500, diffusion.top + 1500
    case.box("nwell", x1 - 2500, y1 - 2500, x2 + 2500, y2 + 2500)
    labelled_tap(case, x1, y1, x1 + TAP, y2, "AVDD")
    case.box("tap", x1, y1, x2, y1 + TAP)
    case.box("tap", x1, y2 - TAP, x2, y2)
    case.box("tap", x2 - TAP, y1, x2, y2 - TAP - gap)
    well_with_tie(case, x2 + 6000, y1, x2 + 12000, y2, "DVDD")
    return case.finish()


def guard_ring_pfet_pass():
    return _pfet_ring("guard_ring_pfet_pass", 0)


def guard_ring_pfet_fail():
    return _pfet_ring("guard_ring_pfet_fail", 500)


def guard_ring_pass():
    return _ring("guard_ring_pass", 0)


def guard_ring_fail():
    return _ring("guard_ring_fail", 500)


# Cases from probing the checker
def one_well_two_taps():
    """One n-well with a tap strip at each side, which the well itself joins."""
    case = Case("one_well_two_taps")
    diffusion = device(case)
    x1 = diffusion.right + 6000
    case.box("nwell", x1, -2000, x1 + 8000, 4000)
    labelled_tap(case, x1 + 500, -1500, x1 + 500 + TAP, 3500, "AVDD")
    case.box("tap", x1 + 7500 - TAP, -1500, x1 + 7500, 3500)
    return case.finish()


def _subcell(case, name):
    sub = Case.__new__(Case)
    sub.layout, sub.cell, sub.trans = case.layout, case.layout.create_cell(name), kdb.Trans()
    return sub


def well_cell_twice():
    """A tied n-well drawn once in a subcell and placed twice, with nothing joining the two."""
    case = Case("well_cell_twice")
    diffusion = device(case)
    tie = _subcell(case, "well_tie")
    tie.box("nwell", 0, 0, 6000, 6000)
    labelled_tap(tie, 500, 500, 500 + TAP, 5500, "VDD")
    for x in (diffusion.right + 6000, diffusion.right + 15000):
        case.cell.insert(kdb.CellInstArray(tie.cell.cell_index(), kdb.Trans(x, -2000)))
    return case.finish()


def unit_twice():
    """One finger drawn in a subcell and placed twice on an abutting diffusion, with the gates apart."""
    case = Case("unit_twice")
    unit = _subcell(case, "unit")
    unit.box("diff", 0, 0, 3140, 2000)
    unit.box("poly", 570, -END_CAP, 2570, 2000 + END_CAP)
    for x in (0, 2645):
        case.cell.insert(kdb.CellInstArray(unit.cell.cell_index(), kdb.Trans(x, 0)))
    case.box("poly", -2075, -END_CAP, -75, 2000 + END_CAP)
    case.box("poly", 5860, -END_CAP, 7860, 2000 + END_CAP)
    case.text("role", "mirror", 2892, 1000)
    case.box("tap", 0, -1410, 5785, -1000)
    return case.finish()


def half_nanometre_unit():
    """dummy_poly_pass written with a database unit of 0.5 nm."""
    layout = dummy_poly_pass()
    layout.transform(kdb.ICplxTrans(2))
    layout.dbu = 0.0005
    return layout


def tenth_nanometre_unit(shift=0):
    """well_distance_pass written with a database unit of 0.1 nm, its well moved by shift units."""
    layout = well_distance_pass()
    layout.transform(kdb.ICplxTrans(10))
    layout.dbu = 0.0001
    top = layout.top_cell()
    top.shapes(layout.layer(*LAYERS["nwell"])).transform(kdb.Trans(0, -shift))
    return layout


def _switch_under_well(name, gap):
    case = Case(name)
    diffusion = device(case, length=500, role="switch")
    case.box("nwell", -3000, diffusion.top + gap, diffusion.right + 3000, diffusion.top + 4000)
    return case.finish()


def well_touching_switch():
    return _switch_under_well("well_touching_switch", 0)


def well_over_switch():
    return _switch_under_well("well_over_switch", -100)


def neighbour_as_dummy():
    """Two devices 270 nm apart, each without a dummy on the side that faces the other."""
    case = Case("neighbour_as_dummy")
    first = device(case, dummies=(DUMMY_SPACE, None), tap_below=None)
    case.place(first.right + 270, 0)
    second = device(case, length=500, gap=2910, role="digital", dummies=(None, DUMMY_SPACE), tap_below=None)
    case.place()
    case.box("tap", 0, -1410, first.right + 270 + second.right, -1000)
    return case.finish()


def dummy_over_tap():
    case = Case("dummy_over_tap")
    diffusion = device(case, dummies=(DUMMY_SPACE, None))
    case.box("tap", diffusion.right + 270, -500, diffusion.right + 2075, 2500)
    case.box("poly", diffusion.right + 270, -END_CAP, diffusion.right + 2075, 2000 + END_CAP)
    return case.finish()


def u_diffusion():
    """Two rows of gates on one U-shaped diffusion, with dummies on the left only."""
    case = Case("u_diffusion")
    case.box("diff", 0, 0, 5785, 2000)
    case.box("diff", 0, 4000, 5785, 6000)
    case.box("diff", 5785, 0, 6785, 6000)
    for x in (570, 3215):
        case.box("poly", x, -END_CAP, x + 2000, 6400)
    case.box("poly", 570, 6200, 5215, 6400)
    case.box("poly", -2075, -END_CAP, -75, 6000 + END_CAP)
    case.text("role", "mirror", 1570, 1000)
    case.box("tap", 0, -1410, 6785, -1000)
    return case.finish()


def c_diffusion(upper_end=5785):
    """A C-shaped diffusion: one gate on its back, one gate column across both arms."""
    case = Case(f"c_diffusion_{upper_end}")
    case.polygon("diff", [(0, 0), (5785, 0), (5785, 2000), (3140, 2000), (3140, 4000),
                          (upper_end, 4000), (upper_end, 6000), (0, 6000)])
    for x in (570, 3215):
        case.box("poly", x, -END_CAP, x + 2000, 6400)
    case.box("poly", 570, 6200, 5215, 6400)
    case.box("poly", -2075, -END_CAP, -75, 6000 + END_CAP)
    case.box("poly", 5860, -END_CAP, 7860, 6000 + END_CAP)
    case.text("role", "mirror", 1570, 3000)
    case.box("tap", 0, -1410, 5785, -1000)
    return case.finish()


def p_tap_touching_wells():
    """A p-tap strip that touches the lower edges of an AVDD and a DVDD well."""
    case = Case("p_tap_touching_wells")
    device(case)
    well_with_tie(case, 9000, -2000, 15000, 4000, "AVDD")
    well_with_tie(case, 18000, -2000, 24000, 4000, "DVDD")
    case.box("tap", 9000, -2000 - TAP, 24000, -2000)
    return case.finish()


def far_dummy(space):
    case = Case(f"far_dummy_{space}")
    device(case, dummies=(space, DUMMY_SPACE))
    return case.finish()


def wide_dummy(width=10000):
    """A right dummy block whose far edge lies its width plus 0.645 um beyond the gate."""
    case = Case(f"wide_dummy_{width}")
    diffusion = device(case, dummies=(DUMMY_SPACE, None))
    case.box("poly", diffusion.right + DUMMY_SPACE, -END_CAP, diffusion.right + DUMMY_SPACE + width,
             2000 + END_CAP)
    return case.finish()


def turned_without_dummy():
    case = Case("turned_without_dummy")
    case.place(10000, 0, True)
    device(case, dummies=(None, DUMMY_SPACE))
    return case.finish()


# Rule cases as the plan's table gives them: (passing case, case just past the limit)
RULE_CASES = {
    "f_lengths": (f_lengths_pass, f_lengths_fail),
    "two_fingers": (two_fingers_pass, two_fingers_fail),
    "one_direction": (one_direction_pass, one_direction_fail),
    "dummy_poly": (dummy_poly_pass, dummy_poly_fail),
    "diffusion_length": (diffusion_length_pass, diffusion_length_fail),
    "well_distance": (well_distance_pass, well_distance_fail),
    "ties": (ties_pass, ties_fail),
    "guard_ring": (guard_ring_pass, guard_ring_fail),
}


def write_all(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for rule, builders in RULE_CASES.items():
        for builder in builders:
            path = folder / f"{builder.__name__}.gds"
            builder().write(str(path))
            print(f"wrote {path}")


if __name__ == "__main__":
    write_all(sys.argv[1] if len(sys.argv) > 1 else "build/style_cases")
