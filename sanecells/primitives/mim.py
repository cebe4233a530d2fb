"""MiM capacitor array"""

import numbers

from sanecells.draw import Box, Drawing, cut_array
from sanecells.netlist import Device, Subcircuit, format_um
from sanecells.primitives import Cell, ParameterError, size_nm
from sanecells.rules import RULES

MODEL = "sky130_fd_pr__cap_mim_m3_1"

# c0 is the top plate, c1 the bottom plate, in the kit's order
PORTS = ("TOP", "BOT")

GAP = RULES["capm.2a"]
MARGIN = RULES["capm.3"]
VIA = RULES["via3.1"]
VIA_SPACE = RULES["via3.2"]
VIA_INSET = RULES["capm.4"]
LEAD = RULES["m4.1"]
LEAD_SPACE = RULES["m4.2"]
STRIPE = VIA + 2 * RULES["m4.3"]
MOST_UNITS = 1024

# Neither deck bounds a unit, but one larger than this is better drawn as several
LARGEST_UNIT = 100000

# Hand figure: 2 fF/um2 over the unit grown by 0.15 um, the kit model's area and edge terms together
HAND_DENSITY_FF = 2.0
HAND_GROWTH = 150


def hand_capacitance_ff(width_nm, length_nm, units=1):
    """Capacitance of units of the drawn size by the hand figure, in fF."""
    grown = (width_nm + HAND_GROWTH) * (length_nm + HAND_GROWTH) / 1e6
    return units * HAND_DENSITY_FF * grown


def _count(value, what):
    if not isinstance(value, numbers.Integral) or isinstance(value, bool):
        raise ParameterError(f"{what} = {value!r} is not a whole number")
    if value < 1:
        raise ParameterError(f"{what} = {value}, but an array has one {what[:-1]} at least")
    return int(value)


def check(unit_width, unit_length, rows, columns):
    width = size_nm(unit_width, "unit_width")
    length = size_nm(unit_length, "unit_length")
    least = RULES["capm.1"]
    for value, what in ((width, "unit_width"), (length, "unit_length")):
        if value < least:
            raise ParameterError(f"{what} = {value / 1000} um is under the least MiM unit of "
                                 f"{least / 1000} um (capm.1)")
        if value > LARGEST_UNIT:
            raise ParameterError(f"{what} = {value / 1000} um is over the largest unit of {LARGEST_UNIT / 1000} um")
    rows = _count(rows, "rows")
    columns = _count(columns, "columns")
    if rows * columns > MOST_UNITS:
        raise ParameterError(f"rows x columns = {rows * columns} is over {MOST_UNITS} units")
    return width, length, rows, columns


class Grid:
    """Unit places of an array, the dummy ring included."""

    def __init__(self, width, length, rows, columns, ring):
        self.width, self.length = width, length
        self.edge = 1 if ring else 0
        self.rows = rows + 2 * self.edge
        self.columns = columns + 2 * self.edge
        self.active_rows = range(self.edge, self.edge + rows)
        self.active_columns = range(self.edge, self.edge + columns)

    def capm(self, row, column):
        x = MARGIN + column * (self.width + GAP)
        y = MARGIN + row * (self.length + GAP)
        return Box(x, y, x + self.width, y + self.length)

    def active(self, row, column):
        return row in self.active_rows and column in self.active_columns

    def places(self):
        return [(row, column) for row in range(self.rows) for column in range(self.columns)]

    def inside(self, row, column):
        return 0 <= row < self.rows and 0 <= column < self.columns

    def outer_sides(self, row, column):
        sides = []
        if row == 0:
            sides.append("south")
        if row == self.rows - 1:
            sides.append("north")
        if column == 0:
            sides.append("west")
        if column == self.columns - 1:
            sides.append("east")
        return sides

    def strip(self, row, column, side):
        """Met4 along one side of a unit, wide enough for a via3 column at the capm.4 inset."""
        capm = self.capm(row, column)
        near = VIA_INSET - RULES["m4.3"]
        far = near + STRIPE
        return {
            "south": Box(capm.x1, capm.y1 + near, capm.x2, capm.y1 + far),
            "north": Box(capm.x1, capm.y2 - far, capm.x2, capm.y2 - near),
            "west": Box(capm.x1 + near, capm.y1, capm.x1 + far, capm.y2),
            "east": Box(capm.x2 - far, capm.y1, capm.x2 - near, capm.y2),
        }[side]

    def outer_strips(self, row, column):
        return [self.strip(row, column, side) for side in self.outer_sides(row, column)]

    def strip_joints(self, first, second):
        """Met4 across the gap between the strips of two neighbouring dummies on a common outer side."""
        joints = []
        for side in set(self.outer_sides(*first)) & set(self.outer_sides(*second)):
            one, other = self.strip(*first, side), self.strip(*second, side)
            joints.append(_joint(one, other))
        return joints

    def plate(self):
        corner = self.capm(self.rows - 1, self.columns - 1)
        return Box(0, 0, corner.x2 + MARGIN, corner.y2 + MARGIN)


def _joint(first, second):
    """The box that spans the gap between two boxes in a line."""
    if first.x2 < second.x1 or second.x2 < first.x1:
        left, right = sorted((first, second), key=lambda box: box.x1)
        return Box(left.x2, max(left.y1, right.y1), right.x1, min(left.y2, right.y2))
    lower, upper = sorted((first, second), key=lambda box: box.y1)
    return Box(max(lower.x1, upper.x1), lower.y2, min(lower.x2, upper.x2), upper.y1)


def draw_mim(unit_width=4.0, unit_length=4.0, rows=2, columns=2, ring=False, name=None):
    """Draw an array of MiM units in parallel, and return the cell unwritten.

    Units are unit_width (x) by unit_length (y) um of capm on one met3 bottom
    plate (BOT). Their top plates are joined on met4 (TOP). With ring, a ring of
    dummy units with both plates on BOT surrounds the array, and a met4 lead
    takes TOP out through the ring to the lower edge.
    """
    width, length, rows, columns = check(unit_width, unit_length, rows, columns)
    if not isinstance(ring, bool):
        raise ParameterError(f"ring = {ring!r} is not True or False")
    if name is None:
        size = f"w{format_um(width)}_l{format_um(length)}".replace(".", "p")
        name = f"mim_{size}_{rows}x{columns}" + ("_ring" if ring else "")
    drawing = Drawing(name)
    grid = Grid(width, length, rows, columns, ring)

    # bottom plate under every unit
    plate = drawing.box("met3.drawing", grid.plate())

    # one met4 stripe down the middle of each active column, and a strap along the first active row
    columns_x = [grid.capm(grid.edge, column).centre[0] for column in grid.active_columns]
    bottom = grid.capm(grid.active_rows[0], grid.edge)
    top = grid.capm(grid.active_rows[-1], grid.edge)
    half = STRIPE // 2
    stripes = [Box(x - half, bottom.y1 + VIA_INSET - RULES["m4.3"], x + half, top.y2 - VIA_INSET + RULES["m4.3"])
               for x in columns_x]
    y = bottom.y1 + VIA_INSET - RULES["m4.3"]
    strap = Box(columns_x[0] - half, y, columns_x[-1] + half, y + STRIPE)

    # lead down the gap left of the first active unit, clear of every dummy's met4
    lead = crossed = None
    if ring:
        lead = Box(bottom.x1 - LEAD, 0, bottom.x1, strap.y2)
        strap = Box(lead.x1, strap.y1, strap.x2, strap.y2)
        crossed = (0, grid.edge)
    for box in stripes + [strap] + ([lead] if ring else []):
        drawing.box("met4.drawing", box)

    # units: via3 under the stripe of an active unit, under the outer strips of a dummy
    devices, dummies = [], []
    size = {"w": format_um(width), "l": format_um(length)}
    for row, column in grid.places():
        capm = drawing.box("capm.drawing", grid.capm(row, column))
        if grid.active(row, column):
            stripe = stripes[column - grid.edge]
            column_of_vias = Box(stripe.x1, capm.y1, stripe.x2, capm.y2)
            cut_array(drawing, "via3.drawing", column_of_vias, VIA, VIA_SPACE, RULES["m4.3"], VIA_INSET)
            devices.append(Device(f"C{len(devices)}", MODEL, PORTS, size))
            continue
        strips = grid.outer_strips(row, column)
        if (row, column) == crossed:
            strips = [Box(max(strip.x1, lead.x2 + LEAD_SPACE), strip.y1, strip.x2, strip.y2) for strip in strips]
        for strip in strips:
            drawing.box("met4.drawing", strip)

        # one via3 column a dummy, because the two strips of a corner unit overlap
        strip = strips[0]
        if strip.width > strip.height:
            cut_array(drawing, "via3.drawing", strip, VIA, VIA_SPACE, VIA_INSET, RULES["m4.3"])
        else:
            cut_array(drawing, "via3.drawing", strip, VIA, VIA_SPACE, RULES["m4.3"], VIA_INSET)
        dummies.append(Device(f"D{len(dummies)}", MODEL, ("BOT", "BOT"), size))

    # join the dummy strips round the ring, with via3 to the plate in each gap
    for row, column in grid.places():
        for neighbour in ((row, column + 1), (row + 1, column)):
            if grid.active(row, column) or not grid.inside(*neighbour) or grid.active(*neighbour):
                continue
            if {(row, column), neighbour} == {(0, grid.edge - 1), crossed}:
                continue
            for joint in grid.strip_joints((row, column), neighbour):
                drawing.box("met4.drawing", joint)
                across, along = RULES["capm.5"], RULES["m4.3"]
                if joint.height > joint.width:
                    across, along = along, across
                cut_array(drawing, "via3.drawing", joint, VIA, VIA_SPACE, across, along)

    # pins
    if ring:
        drawing.pin("met4", "TOP", Box(lead.x1, lead.y1, lead.x2, lead.y1 + LEAD))
    else:
        drawing.pin("met4", "TOP", stripes[0])
    drawing.pin("met3", "BOT", Box(plate.x1, plate.y1, plate.x1 + MARGIN, plate.y2))

    return Cell(drawing, Subcircuit(name, PORTS, devices + dummies))


def mim_array(unit_width=4.0, unit_length=4.0, rows=2, columns=2, ring=False, name=None, root=None):
    """Draw a MiM array and write its GDS and SPICE files."""
    cell = draw_mim(unit_width, unit_length, rows, columns, ring, name)
    cell.write(root)
    return cell


# Capacitors of the neuron
TABLE = (
    ("membrane, 0.67 pF", 9.0, 9.0, 2, 2),
    ("membrane, 0.67 pF", 18.15, 18.15, 1, 1),
    ("refractory timer, 20 fF", 3.01, 3.01, 1, 1),
)


def area_table():
    """Capacitance and drawn area of the neuron's capacitors, with and without the ring."""
    lines = ["| Capacitor | Units | Kit model (fF) | Area without ring (um2) | Area with ring (um2) |",
             "|---|---|---|---|---|"]
    for what, width, length, rows, columns in TABLE:
        areas = []
        for ring in (False, True):
            box = draw_mim(width, length, rows, columns, ring, name="table").drawing.bbox()
            areas.append(box.width * box.height / 1e6)
        capacitance = hand_capacitance_ff(round(width * 1000), round(length * 1000), rows * columns)
        units = f"{rows} x {columns} of {width:g} um x {length:g} um"
        lines.append(f"| {what} | {units} | {capacitance:.1f} | {areas[0]:.1f} | {areas[1]:.1f} |")
    return "\n".join(lines)


if __name__ == "__main__":
    print(area_table())
