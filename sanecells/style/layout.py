"""Devices of a flattened cell"""

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from sanecells import kit
from sanecells.draw import ROLE_LAYER
from sanecells.rules import ROLE_LENGTH

# Cuts with the conductors that they join
CUTS = [("licon1", ("poly", "tap", "source_drain"), "li1"), ("mcon", ("li1",), "met1"),
        ("via", ("met1",), "met2"), ("via2", ("met2",), "met3"), ("via4", ("met4",), "met5")]

LABELLED = ["poly", "li1", "met1", "met2", "met3", "met4", "met5"]

NM = 0.001

VERTICAL = "vertical"
HORIZONTAL = "horizontal"


class StyleError(RuntimeError):
    """Input that the checker cannot judge."""


@dataclass
class Gate:
    box: kdb.Box
    kind: str
    island: int
    net: int
    net_name: str = None
    direction: str = None
    in_hvi: bool = True

    @property
    def length(self):
        if self.direction == VERTICAL:
            return self.box.width()
        if self.direction == HORIZONTAL:
            return self.box.height()
        return None


@dataclass
class Device:
    name: str
    kind: str
    island: int
    net: int
    gates: list = field(default_factory=list)
    role: str = None
    net_name: str = None

    @property
    def matched(self):
        """Matched and bias devices, and every device without a role."""
        return self.role in (None, "pair", "mirror", "cascode", "bias")

    @property
    def place(self):
        box = self.gates[0].box
        return box.center()

    def describe(self):
        words = [self.kind, f"role {self.role}" if self.role else "no role"]
        if self.net_name:
            words.append(f"gate {self.net_name}")
        return f"{self.name} ({', '.join(words)})"


class Cell:
    """One cell of a GDS file, flattened, with its gates grouped into devices."""

    def __init__(self, path, cell=None, kit_name=kit.KIT):
        self.path = Path(path)
        self.kit = kit_name
        self.layout = _read(self.path)
        self.top = _pick(self.layout, cell, self.path)
        self.name = self.top.name
        self.f_nm = {kind: kit.f_nm(kind, kit_name) for kind in kit.DEVICES}

        # name nets from the top cell's labels only, because every placed primitive labels its own pins
        self.labels = {}
        for conductor in LABELLED:
            index = self._index(f"{conductor}.label")
            if index is None:
                continue
            self.labels[conductor] = self.layout.layer()
            for shape in self.top.shapes(index).each():
                if shape.is_text():
                    self.top.shapes(self.labels[conductor]).insert(shape.text)
        self.top.flatten(True)

        self.diff = self.region("diff.drawing")
        self.tap = self.region("tap.drawing")
        self.poly = self.region("poly.drawing")
        self.nwell = self.region("nwell.drawing")
        self.hvi = self.region("hvi.drawing")
        self.islands = list(self.diff.each())
        self.wells = list(self.nwell.each())

        self._connect()
        self.gates = self._gates()
        self.devices = self._devices()
        self.roles = self._roles()

    # layers
    def _index(self, name):
        found = kit.layer(name, self.kit)
        return self.layout.find_layer(found.layer, found.datatype)

    def region(self, name):
        index = self._index(name)
        if index is None:
            return kdb.Region()
        return kdb.Region(self.top.begin_shapes_rec(index)).merged()

    def _texts(self, pair):
        index = self.layout.find_layer(*pair)
        if index is None:
            return []
        found = []
        shapes = self.top.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                text = shape.text.transformed(shapes.trans())
                found.append((text.string, text.position()))
            shapes.next()
        return found

    # nets from poly up, and of the taps
    def _connect(self):
        self.netlist = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(self.layout, self.top, []))
        empty = self.layout.layer()
        made = {}

        def layer(name):
            if name not in made:
                index = self._index(f"{name}.drawing")
                made[name] = self.netlist.make_layer(empty if index is None else index, name)
            return made[name]

        made["source_drain"] = layer("diff") - layer("poly")
        self.netlist.register(made["source_drain"], "source_drain")
        for name in ("poly", "tap", "source_drain", "li1", "met1", "met2", "met3", "met4", "met5", "capm",
                     "licon1", "mcon", "via", "via2", "via4"):
            self.netlist.connect(layer(name))
        for cut, lowers, upper in CUTS:
            for lower in lowers:
                self.netlist.connect(layer(lower), layer(cut))
            self.netlist.connect(layer(cut), layer(upper))

        # via3 lands on met3 or on the MiM top plate, so split it to keep the plates apart
        on_plate = layer("via3") & layer("capm")
        on_met3 = layer("via3") - layer("capm")
        for name, region, lower in (("via3_capm", on_plate, "capm"), ("via3_met3", on_met3, "met3")):
            self.netlist.register(region, name)
            self.netlist.connect(region)
            self.netlist.connect(layer(lower), region)
            self.netlist.connect(region, layer("met4"))

        # n-taps of one well are joined through the well, and a p-tap that only touches it is not
        inside_well = layer("tap") & layer("nwell")
        self.netlist.register(inside_well, "ntap")
        self.netlist.connect(layer("nwell"))
        self.netlist.connect(inside_well)
        self.netlist.connect(layer("nwell"), inside_well)
        self.netlist.connect(inside_well, layer("tap"))

        for conductor, index in self.labels.items():
            text = self.netlist.make_text_layer(index, f"{conductor}.label")
            self.netlist.connect(layer(conductor), text)
        self._poly_layer = layer("poly")
        self._tap_layer = layer("tap")
        self.netlist.extract_netlist()

    def net_at(self, layer, point):
        net = self.netlist.probe_net(layer, point)
        if net is None:
            return None, None
        return net.cluster_id, net.name or None

    # gates as poly over diffusion
    def _gates(self):
        gates = []
        source_drain = self.diff - self.poly
        for polygon in (self.poly & self.diff).merged().each():
            box = polygon.bbox()
            island = next(i for i, shape in enumerate(self.islands)
                          if box.inside(shape.bbox()) and
                          not (kdb.Region(shape) & kdb.Region(polygon)).is_empty())
            inside = kdb.Region(polygon) - self.hvi
            kind = self._kind(polygon)
            net, name = self.net_at(self._poly_layer, _point_in(polygon))
            gate = Gate(box, kind, island, net, name, in_hvi=inside.is_empty())
            if polygon.is_box():
                gate.direction = _direction(box, source_drain)
            gates.append(gate)
        return gates

    def _kind(self, polygon):
        gate = kdb.Region(polygon)
        if (gate - self.nwell).is_empty():
            return "pfet"
        if (gate & self.nwell).is_empty():
            return "nfet"
        raise StyleError(f"gate at {_um(polygon.bbox().center())} lies partly inside an n-well, "
                         "so its device type is undecided")

    def _devices(self):
        groups = {}
        for gate in self.gates:
            groups.setdefault((gate.island, gate.net), []).append(gate)
        ordered = sorted(groups.items(), key=lambda item: min((g.box.left, g.box.bottom) for g in item[1]))
        devices = []
        for number, ((island, net), gates) in enumerate(ordered, start=1):
            kind = gates[0].kind
            if any(gate.kind != kind for gate in gates):
                raise StyleError(f"gates of one device at {_um(gates[0].box.center())} "
                                 "lie inside and outside an n-well")
            gates.sort(key=lambda gate: (gate.box.left, gate.box.bottom))
            devices.append(Device(f"M{number}", kind, island, net, gates, net_name=gates[0].net_name))
        return devices

    # role labels
    def _roles(self):
        labels = self._texts(ROLE_LAYER)
        for string, point in labels:
            if string not in ROLE_LENGTH:
                raise StyleError(f"unknown role label {string!r} at {_um(point)}; "
                                 f"known: {', '.join(ROLE_LENGTH)}")
            owners = [device for device in self.devices
                      if any(_contains(gate.box, point) for gate in device.gates)]
            if not owners:
                island = next((i for i, shape in enumerate(self.islands) if shape.inside(point)), None)
                owners = [device for device in self.devices if device.island == island]
            if not owners:
                raise StyleError(f"role label {string!r} at {_um(point)} lies on no device's diffusion")
            for device in owners:
                if device.role and device.role != string:
                    raise StyleError(f"device {device.name} has two role labels, "
                                     f"{device.role!r} and {string!r}")
                device.role = string
        return labels

    # body ties
    def taps(self, device):
        """Tap polygons of a device's body type; an n-tap must share the device's well."""
        if device.kind == "nfet":
            return list((self.tap - self.nwell).merged().each())
        well = self.well_of(device)
        if well is None:
            return []
        return list((self.tap & kdb.Region(well)).merged().each())

    def well_of(self, device):
        island = kdb.Region(self.islands[device.island])
        return next((well for well in self.wells if not (island & kdb.Region(well)).is_empty()), None)

    def supply_domains(self):
        """The nets that tie n-wells, one name each, counted by connection and not by label."""
        nets = {}
        for polygon in (self.tap & self.nwell).merged().each():
            net, name = self.net_at(self._tap_layer, _point_in(polygon))
            nets[net] = name or f"unlabelled net {net}"
        return sorted(nets.values())


def _read(path):
    if not path.is_file():
        raise StyleError(f"no GDS file {path}")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise StyleError(f"cannot read {path} as GDS: {error}") from None

    # work in nm whatever the file's database unit
    if not layout.dbu > 0:
        raise StyleError(f"{path} has a database unit of {layout.dbu} um")
    if abs(layout.dbu - NM) > 1e-12:
        scale = layout.dbu / NM
        if scale < 1:
            _check_nm_grid(layout, round(1 / scale), path)
        layout.transform(kdb.ICplxTrans(scale))
        layout.dbu = NM
    return layout


def _check_nm_grid(layout, step, path):
    """Refuse a finer database unit where a coordinate falls between nm, which reading in nm would round."""
    def off(points):
        return any(point.x % step or point.y % step for point in points)

    for cell in layout.each_cell():
        for index in layout.layer_indexes():
            for shape in cell.shapes(index).each():
                if shape.is_text():
                    points = [shape.text_pos]
                else:
                    polygon = shape.polygon
                    points = list(polygon.each_point_hull()) + [
                        point for hole in range(polygon.holes()) for point in polygon.each_point_hole(hole)]
                if off(points):
                    raise StyleError(f"{path}: a shape of cell {cell.name} lies off the 1 nm grid")
        for instance in cell.each_inst():
            steps = [instance.trans.disp, instance.a, instance.b] if instance.is_regular_array() else \
                [instance.trans.disp]
            if off(steps):
                raise StyleError(f"{path}: a placement in cell {cell.name} lies off the 1 nm grid")


def _pick(layout, name, path):
    if name:
        cell = layout.cell(name)
        if cell is None:
            raise StyleError(f"{path} has no cell {name!r}")
        return cell
    tops = list(layout.each_top_cell())
    if not tops:
        raise StyleError(f"{path} holds no cell")
    if len(tops) > 1:
        names = ", ".join(layout.cell(index).name for index in tops)
        raise StyleError(f"{path} has {len(tops)} top cells ({names}); name one")
    return layout.cell(tops[0])


def _direction(box, source_drain):
    """Vertical when source and drain lie left and right of the gate."""
    def touches(side):
        return not (source_drain & kdb.Region(side)).is_empty()

    grid = 5
    sideways = touches(kdb.Box(box.left - grid, box.bottom, box.left, box.top)) or \
        touches(kdb.Box(box.right, box.bottom, box.right + grid, box.top))
    along = touches(kdb.Box(box.left, box.bottom - grid, box.right, box.bottom)) or \
        touches(kdb.Box(box.left, box.top, box.right, box.top + grid))
    if sideways and not along:
        return VERTICAL
    if along and not sideways:
        return HORIZONTAL
    return None


def _point_in(polygon):
    """A point inside a polygon, for probing its net."""
    box = polygon.bbox()
    if polygon.inside(box.center()):
        return box.center()
    trapezoids = kdb.Region(polygon).decompose_trapezoids_to_region()
    return next(trapezoids.each()).bbox().center()


def _contains(box, point):
    return box.left <= point.x <= box.right and box.bottom <= point.y <= box.top


def _um(point):
    return f"({point.x / 1000:.3f}, {point.y / 1000:.3f}) um"
