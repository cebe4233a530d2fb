"""Drawing helpers on the 5 nm grid"""

from pathlib import Path

import klayout.db as kdb

from sanecells import kit
from sanecells.rules import RULES

GRID = RULES["grid"]

# Role labels go on a layer that the kit does not use
ROLE_LAYER = (200, 0)


def snap_down(value):
    return (int(value) // GRID) * GRID


def snap_up(value):
    return -snap_down(-int(value))


def to_nm(microns, what):
    nm = round(microns * 1000)
    if abs(nm - microns * 1000) > 1e-6 or nm % GRID:
        raise ValueError(f"{what} = {microns} um is not on the {GRID} nm grid")
    return int(nm)


class Box:
    __slots__ = ("x1", "y1", "x2", "y2")

    def __init__(self, x1, y1, x2, y2):
        if x2 < x1 or y2 < y1:
            raise ValueError(f"box has negative size: {x1} {y1} {x2} {y2}")
        for value in (x1, y1, x2, y2):
            if int(value) != value or value % GRID:
                raise ValueError(f"coordinate {value} nm is off the {GRID} nm grid")
        self.x1, self.y1, self.x2, self.y2 = int(x1), int(y1), int(x2), int(y2)

    @property
    def width(self):
        return self.x2 - self.x1

    @property
    def height(self):
        return self.y2 - self.y1

    @property
    def centre(self):
        return snap_down((self.x1 + self.x2) // 2), snap_down((self.y1 + self.y2) // 2)

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x1 - dx, self.y1 - dy, self.x2 + dx, self.y2 + dy)

    def union(self, other):
        return Box(min(self.x1, other.x1), min(self.y1, other.y1),
                   max(self.x2, other.x2), max(self.y2, other.y2))

    def __repr__(self):
        return f"Box({self.x1}, {self.y1}, {self.x2}, {self.y2})"


class Drawing:
    """One cell in its own layout, drawn in integer nm."""

    def __init__(self, name):
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.name = name
        self._layers = {}

    def _index(self, name):
        if name not in self._layers:
            if isinstance(name, tuple):
                number, datatype = name
            else:
                found = kit.layer(name)
                number, datatype = found.layer, found.datatype
            self._layers[name] = self.layout.layer(number, datatype)
        return self._layers[name]

    def box(self, layer, box):
        self.cell.shapes(self._index(layer)).insert(kdb.Box(box.x1, box.y1, box.x2, box.y2))
        return box

    def text(self, layer, string, x, y):
        self.cell.shapes(self._index(layer)).insert(kdb.Text(string, kdb.Trans(int(x), int(y))))

    def pin(self, metal, net, box):
        """Label a net on metal, with a pin shape over the given box."""
        self.box(f"{metal}.pin", box)
        x, y = box.centre
        self.text(f"{metal}.label", net, x, y)

    def role(self, role, box):
        x, y = box.centre
        self.text(ROLE_LAYER, role, x, y)

    def bbox(self):
        found = self.cell.bbox()
        return Box(found.left, found.bottom, found.right, found.top)

    def region(self, layer):
        return kdb.Region(self.cell.begin_shapes_rec(self._index(layer)))

    def write_gds(self, path):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))


def contact_row(count_length, size, space, enclosure):
    """Number of cuts and the offset of the first, centred in a length."""
    usable = count_length - 2 * enclosure
    count = (usable + space) // (size + space)
    if count < 1:
        return 0, 0
    used = count * size + (count - 1) * space
    return count, snap_down((count_length - used) // 2)


def cut_array(drawing, layer, area, size, space, enclosure_x, enclosure_y):
    """Fill an area with square cuts, centred, and return their bounding box."""
    nx, offset_x = contact_row(area.width, size, space, enclosure_x)
    ny, offset_y = contact_row(area.height, size, space, enclosure_y)
    if nx < 1 or ny < 1:
        raise ValueError(f"no {layer} cut fits in {area}")
    for i in range(nx):
        for j in range(ny):
            x = area.x1 + offset_x + i * (size + space)
            y = area.y1 + offset_y + j * (size + space)
            drawing.box(layer, Box(x, y, x + size, y + size))
    x1 = area.x1 + offset_x
    y1 = area.y1 + offset_y
    return Box(x1, y1, x1 + nx * size + (nx - 1) * space, y1 + ny * size + (ny - 1) * space)


def stack_to_met1(drawing, licons, vertical, within=None):
    """li over a row of licons, mcons on the li and met1 over those.

    The li and met1 reach past the cuts along the row, where li.5 and m1.5 ask
    for their larger enclosure. With within, the mcons stay inside that box.
    Returns the met1 box.
    """
    li_end = RULES["li.5"]
    if vertical:
        li = licons.grow(0, li_end)
    else:
        li = licons.grow(li_end, 0)
    drawing.box("li1.drawing", li)

    # mcon area on the li
    area = li
    if within is not None:
        area = Box(max(li.x1, within.x1), max(li.y1, within.y1),
                   min(li.x2, within.x2), min(li.y2, within.y2))

    size, space = RULES["ct.1"], RULES["ct.2"]
    mcons = cut_array(drawing, "mcon.drawing", area, size, space, 0, 0)
    if vertical:
        met1 = mcons.grow(RULES["m1.4"], RULES["m1.5"])
    else:
        met1 = mcons.grow(RULES["m1.5"], RULES["m1.4"])
    drawing.box("met1.drawing", met1)
    return met1
