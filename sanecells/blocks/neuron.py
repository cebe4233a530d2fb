"""Neuron layout"""

import argparse
import copy
import json
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from sanecells import kit
from sanecells.draw import ROLE_LAYER, Box, Drawing
from sanecells.primitives import build_dir
from sanecells.primitives.mim import draw_mim
from sanecells.primitives.row import (VIA2_TRACK_WIDTH, Density, Transistor, common_source_segment, draw_row,
                                      joined_segment, plain_segment, shared_segment)
from sanecells.primitives.ties import TAP_WIDTH, draw_taps
from sanecells.rules import RULES

def stack_members(devices, name):
    """Members of a stack in order from its drain, or the device of that name alone."""
    members = sorted((device for device in devices.values() if device.get("stack") == name
                      and device.get("series", 1) > 1), key=lambda device: int(device["name"][len(name):]))
    if members:
        return [device["name"] for device in members]
    if name not in devices:
        raise ValueError(f"the sizing has no device or stack {name}")
    return [name]


def stack_parts(devices, name):
    """Segments of a stack, its members joined two to a diffusion."""
    members = stack_members(devices, name)
    parts = []
    for start in range(0, len(members), 2):
        pair = members[start:start + 2]
        parts.append(("join", *(("plain", member) for member in pair)) if len(pair) == 2 else ("plain", pair[0]))
    return parts


def stack_lanes(devices, names):
    """Met1 lanes of the inner nets of the named stacks, alternately above and below."""
    lanes = {"top": [], "bottom": []}
    for name in names:
        members = stack_members(devices, name)
        for index, member in enumerate(members[:-1]):
            lanes["top" if index % 2 == 0 else "bottom"].append(devices[member]["source"])
    return {side: nets for side, nets in lanes.items() if nets}


def source_parts(devices, names):
    """Devices on one source in drain-sharing finger pairs, one diffusion for each size."""
    sizes = {}
    for name in names:
        device = devices[name]
        sizes.setdefault((device["width"], device["length_um"], device["role"]), []).append(name)
    return [("shared", *group) if len(group) > 1 else ("plain", group[0]) for group in sizes.values()]


def regions(devices):
    """Regions top to bottom, each with its rail and its rows: segments, the nets of the tracks above
    and below, and the nets that stay in the row on met1 lanes.

    The refractory PMOS devices have their own AVDD well beside the logic row, because the timing and
    detector nodes are slowed by every femtofarad of wiring. A rail without a track in a row is taken
    from the row's ring.
    """
    return [
        ("analog well", "AVDD", [
            ("leak_pfet", [("plain", "MKR"), *stack_parts(devices, "MKP")], ["KR"], ["LK"],
             stack_lanes(devices, ["MKP"])),
            ("mirror", [("plain", "MC1"), ("plain", "MC2"), ("centroid", "M1", "M2"), ("plain", "MPB"),
                        ("plain", "MB")],
             ["VMEM", "CBIAS", "IN", "PBIAS"], ["SIN", "SOUT"], {}),
            ("loads", [("centroid", "MBM1", "MBM2"),
                       ("join", ("centroid", "MAD1", "MAD2"), ("centroid", "MAS1", "MAS2")), ("plain", "MO")],
             ["O1", "P1", "PBIAS"], ["O2", "P2", "FIRE", "AVDD"], {}),
        ]),
        ("substrate", "VSS", [
            ("pairs", [("centroid", "MB1", "MB2"), ("centroid", "MA1", "MA2")],
             ["O1", "P1", "T1", "VMEM"], ["O2", "P2", "T2", "VTH"], {}),
            ("tails", source_parts(devices, ["MAT", "MBT", "MOL"]), ["T1", "IBIAS"], ["T2", "FIRE"], {}),
            ("bias", [*source_parts(devices, ["MNP", "MNC"]), *stack_parts(devices, "MNB"),
                      *stack_parts(devices, "MNK")],
             ["IBIAS", "PBIAS", "CBIAS", "KR"], [], stack_lanes(devices, ["MNB", "MNK"])),
            ("leak_stack", [*stack_parts(devices, "MKS"), ("plain", "MKD")], ["LK", "VMEM"], [],
             stack_lanes(devices, ["MKS"])),
            ("logic", [("plain", "MTD"), ("shared", "MDN", "MIAN", "MIBN", "MLN", "MSN"), ("plain", "MRS")],
             ["FIRE", "VMEM", "RESETB", "SPIKE", "VSS"], ["TIMER", "DET", "DETB", "RESET"], {}),
        ]),
        ("timer well", "AVDD", [
            ("timer", [("shared", "MIAP", "MIBP", "MLP"), *source_parts(devices, ["MTR", "MDP"])],
             ["TIMER", "DET", "DETB", "RESET", "RESETB"], ["CBIAS", "AVDD"], {}),
        ]),
        ("spike well", "DVDD", [
            ("spike", [("plain", "MSP")], ["RESETB", "SPIKE"], [], {}),
        ]),
    ]


def leak_groups(devices):
    """Matched groups of the leak chain, each a diode and its copies, by the name of the diode.

    Each group is bare: no track runs over it, so its halves carry equal metal whatever their
    finger widths and rows.
    """
    groups = {}
    for diode, copies in (("MNB", "MNK"), ("MKR", "MKP"), ("MKD", "MKS")):
        groups[diode] = tuple(stack_members(devices, diode) + stack_members(devices, copies))
    return groups


def group_of(devices):
    return {device: group for group, members in leak_groups(devices).items() for device in members}


COMMAND = "python3 -m sanecells.blocks.neuron"

RAILS = ("AVDD", "VSS", "DVDD")

# Tracks start just clear of the gate bars, and the ring keeps m1.2 from the tracks' via1 landings
DENSITY = Density(channel_clearance=40, ring_clearance=100)

# Clearance from an n-well edge to the taps and diffusions outside it
WELL_CLEARANCE = 1000

# HV n-well to HV n-well, Magic's nwell.8
WELL_SPACING = 2000

# met3 jumpers from track to track across the rows, each on a via2 clear of the tracks' via1
JUMPER_WIDTH = RULES["via2.1a"] + 2 * RULES["via2.5"]
JUMPER_PITCH = JUMPER_WIDTH + RULES["m3.2"]
JUMPER_START = 1000
JUMPER_CLEARANCE = 350

# Vias and their landings. The met3 of a via is drawn with the pad or jumper that holds it.
VIA = RULES["via.1a"]
VIA2 = RULES["via2.1a"]
VIA2_MET2 = RULES["via2.4a"]
VIA2_MET3 = RULES["via2.5"]
VIA3 = 200
VIA3_MET3 = 90
VIA3_MET4 = 65
MET4_WIDTH = 300

# A via stack from met2 to met4 sets its via3 this far right of its via2
VIA3_OFFSET = 500
STACK_REACH = VIA2 // 2 + VIA2_MET3 + VIA3_OFFSET + VIA3 // 2 + VIA3_MET3

# MiM clearances of Magic's capm.11 and the KLayout deck's capm.2b, and the VSS strap of a plate
CAPM_TO_MET3 = 1340
PLATE_TO_MET3 = 1200
STRAP = 600

# The membrane's units start this far left of the logic row's right end, over its last devices
MEMBRANE_OVERLAP = 3000

PIN_LAYERS = ("met1.pin", "met1.label", "met2.pin", "met2.label", "met3.pin", "met3.label",
              "met4.pin", "met4.label")

# Inset of a ring's li and met1 band from its tap edge
BAND_MARGIN = (TAP_WIDTH - (RULES["ct.1"] + 2 * RULES["m1.4"])) // 2


def load(path):
    with open(path) as handle:
        data = json.load(handle)
    devices = {device["name"]: device for device in data["devices"]}
    return devices, data["capacitors"]


def _transistor(device):
    return Transistor(device["name"], device["drain"], device["gate"], device["source"])


def _size(devices, names):
    """Width a finger, length and role that the devices of one segment share, in nm."""
    found = {(round(devices[name]["width"] * 1000), round(devices[name]["length_um"] * 1000),
              devices[name]["role"]) for name in names}
    if len(found) != 1:
        raise ValueError(f"devices {', '.join(names)} differ in width, length or role: {sorted(found)}")
    return found.pop()


def _names(spec):
    if spec[0] == "join":
        return [name for part in spec[1:] for name in _names(part)]
    return list(spec[1:])


def _terminals(spec, devices):
    """Nets that a part of a join may start or end on."""
    if spec[0] == "plain":
        device = devices[spec[1]]
        return {device["source"], device["drain"]}
    return {segment(spec, devices).columns[0]}


def joined(specs, devices):
    """Parts on one diffusion, a lone device turned so that it starts where the part before ends."""
    if len(specs) < 2:
        raise ValueError(f"a join needs two parts or more, not {len(specs)}")
    parts = []
    for index, spec in enumerate(specs):
        if spec[0] != "plain":
            parts.append(segment(spec, devices))
            continue
        device = devices[spec[1]]
        if parts:
            ends = parts[-1].columns[-1]
        else:
            common = _terminals(spec, devices) & _terminals(specs[index + 1], devices)
            if not common:
                raise ValueError(f"{spec[1]} shares no net with the next part of its join")
            ends = device["source"] if device["source"] in common else common.pop()
        width, length, role = _size(devices, [spec[1]])
        parts.append(plain_segment(_transistor(device), width, length, role, device["fingers"], ends))
    return joined_segment(parts)


def segment(spec, devices):
    kind, names = spec[0], spec[1:]
    if kind == "join":
        return joined(names, devices)
    width, length, role = _size(devices, names)
    transistors = [_transistor(devices[name]) for name in names]
    fingers = [devices[name]["fingers"] for name in names]
    if kind == "plain":
        return plain_segment(transistors[0], width, length, role, fingers[0])
    if kind == "centroid":
        return common_source_segment(*transistors, width, length, role, tuple(fingers))
    if kind == "shared":
        return shared_segment(transistors, fingers, width, length, role)
    raise ValueError(f"unknown segment kind {kind!r}")


class Shifted:
    """A drawing seen through an offset, so that a row drawer draws in place."""

    def __init__(self, drawing, dx, dy):
        self.drawing, self.dx, self.dy = drawing, dx, dy

    def box(self, layer, box):
        self.drawing.box(layer, shift(box, self.dx, self.dy))
        return box

    def text(self, layer, string, x, y):
        self.drawing.text(layer, string, x + self.dx, y + self.dy)

    def role(self, role, box):
        x, y = box.centre
        self.text(ROLE_LAYER, role, x, y)


def shift(box, dx, dy):
    return Box(box.x1 + dx, box.y1 + dy, box.x2 + dx, box.y2 + dy)


@dataclass
class Row:
    name: str
    region: str
    rail: str
    kind: str
    segments: list
    channels: dict
    device_blocks: dict
    sides: bool
    lanes: dict = None
    density: Density = DENSITY
    outer: Box = None
    well: Box = None
    extent: Box = None
    measured_tracks: dict = None
    groups: dict = None
    channel: int = 0
    dx: int = 0
    dy: int = 0
    drawn: object = None

    def draw(self, drawing):
        model = kit.device_name(self.kind)
        return draw_row(drawing, self.kind, model, self.segments, self.channels, self.rail, self.sides,
                        trim=True, track_width=VIA2_TRACK_WIDTH, lanes=self.lanes, density=self.density,
                        groups=self.groups, bare=tuple(self.groups))

    def measure(self):
        scratch = Drawing(f"measure_{self.name}")
        drawn = self.draw(scratch)
        self.outer = drawn.opening.grow(TAP_WIDTH)
        self.extent = scratch.bbox()
        self.well = scratch.region("nwell.drawing").bbox() if self.kind == "pfet" else None
        if self.well is not None:
            self.well = Box(self.well.left, self.well.bottom, self.well.right, self.well.top)
        self.measured_tracks = drawn.tracks
        self.channel = drawn.channel

    def placed(self, box):
        return shift(box, self.dx, self.dy)


def build_rows(devices, table=None, density=DENSITY, cache=None):
    """Rows of the regions table, or of the table that regions() gives for the devices, each measured.

    A row that a cache dictionary already holds, with the same devices, nets and density, is taken
    from it as a copy rather than drawn again.
    """
    table = regions(devices) if table is None else table
    groups = group_of(devices)
    rows = []
    for region, rail, specs in table:
        for name, specs_of_row, top, bottom, lanes in specs:
            names = [device for spec in specs_of_row for device in _names(spec)]
            key = repr((region, rail, name, specs_of_row, top, bottom, lanes, density,
                        [sorted(devices[device].items()) for device in names],
                        sorted((device, group) for device, group in groups.items() if device in names)))
            if cache is not None and key in cache:
                rows.append(copy.copy(cache[key]))
                continue
            segments = [segment(spec, devices) for spec in specs_of_row]
            blocks = {device: devices[device]["block"] for device in names}
            kind = devices[names[0]]["type"]
            row = Row(name, region, rail, kind, segments, {"top": top, "bottom": bottom}, blocks,
                      sides=(rail == "DVDD"), lanes=lanes, density=density, groups=groups)
            row.measure()
            if cache is not None:
                cache[key] = copy.copy(row)
            rows.append(row)
    return rows


def jumper_nets(rows):
    """Nets that leave their row, and rails that leave their region, in the order of their first row."""
    seen = {}
    for row in rows:
        for net in row.channels["top"] + row.channels["bottom"]:
            seen.setdefault(net, set()).add(row.region if net in RAILS else row.name)
    return [net for net, where in seen.items() if len(where) > 1]


@dataclass
class Floorplan:
    rows: list
    jumpers: list


def place(rows):
    """Stack the rows region by region under each other, their rings on one left edge."""
    cursor, previous = 0, None
    for row in rows:
        if previous is not None and row.region != previous.region:
            above = [r for r in rows if r.region == previous.region]
            bottom = min(r.placed(r.outer).y1 for r in above)
            wells = [r.placed(r.well).y1 for r in above if r.well is not None]
            cursor = min([bottom] + wells) - (WELL_SPACING if wells and row.well is not None else WELL_CLEARANCE)
            if row.well is not None:
                cursor -= row.well.y2 - row.outer.y2
        row.dx = -row.outer.x1
        row.dy = cursor - row.outer.y2
        cursor = row.placed(row.outer).y1
        previous = row
    return Floorplan(rows, jumper_nets(rows))


def centred(x, y, size):
    half = size // 2
    return Box(x - half, y - half, x - half + size, y - half + size)


def paste(drawing, cell, dx, dy):
    """Copy the shapes of a primitive's drawing into the neuron, without its pins."""
    skipped = {(kit.layer(name).layer, kit.layer(name).datatype) for name in PIN_LAYERS}
    source = cell.drawing.layout
    for index in source.layer_indexes():
        info = source.get_info(index)
        if (info.layer, info.datatype) in skipped:
            continue
        for shape in cell.drawing.cell.shapes(index).each():
            if shape.is_box():
                box = shape.box
                drawing.box((info.layer, info.datatype), shift(Box(box.left, box.bottom, box.right, box.top), dx, dy))
            elif not shape.is_text():
                raise ValueError(f"shape {shape} of {cell.name} is no box")


def via1(drawing, x, y):
    """via1 centred on x, y with met1 and met2 landings."""
    via = centred(x, y, VIA)
    drawing.box("via.drawing", via)
    drawing.box("met1.drawing", via.grow(RULES["via.4a"], RULES["via.5a"]))
    drawing.box("met2.drawing", via.grow(RULES["m2.5"], RULES["m2.4"]))
    return via


def via2(drawing, x, y):
    """via2 centred on x, y with its met2 landing; the caller draws the met3."""
    via = centred(x, y, VIA2)
    drawing.box("via2.drawing", via)
    drawing.box("met2.drawing", via.grow(VIA2_MET2, RULES["via2.4"]))
    return via


def via3(drawing, x, y):
    """via3 centred on x, y with its met4 landing; the caller draws the met3."""
    via = centred(x, y, VIA3)
    drawing.box("via3.drawing", via)
    drawing.box("met4.drawing", via.grow(VIA3_MET4 + 35))
    return via


def left_piece(row):
    outer = row.placed(row.outer)
    inner = outer.grow(-TAP_WIDTH)
    return Box(outer.x1, inner.y1, inner.x1, inner.y2)


def right_piece(row):
    outer = row.placed(row.outer)
    inner = outer.grow(-TAP_WIDTH)
    return Box(inner.x2, inner.y1, outer.x2, inner.y2)


def guard_ring(drawing, rows, body):
    """Close the tap strips of a region's rows into one ring round each row."""
    pieces = []
    for row in rows:
        pieces += [left_piece(row), right_piece(row)]
    draw_taps(drawing, pieces, body, closed=True)


def join_strips(drawing, rows):
    """Join the met1 of the abutting tap strips of two rows, one above the other."""
    for upper, lower in zip(rows, rows[1:]):
        top, bottom = lower.placed(lower.outer), upper.placed(upper.outer)
        x1 = max(top.x1, bottom.x1) + BAND_MARGIN
        x2 = min(top.x2, bottom.x2) - BAND_MARGIN
        drawing.box("met1.drawing", Box(x1, top.y2 - TAP_WIDTH + BAND_MARGIN, x2, bottom.y1 + TAP_WIDTH - BAND_MARGIN))


def track(row, net):
    return row.placed(row.drawn.tracks[net])


def draw(plan, capacitors):
    drawing = Drawing("neuron")
    rows = plan.rows

    # draw the rows in place
    for row in rows:
        row.drawn = row.draw(Shifted(drawing, row.dx, row.dy))

    # close the guard rings and draw one n-well a PMOS region
    for region, rail in dict.fromkeys((row.region, row.rail) for row in rows):
        members = [row for row in rows if row.region == region]
        if not members[0].sides:
            guard_ring(drawing, members, "p" if rail == "VSS" else "n")
            join_strips(drawing, members)
        wells = [row.placed(row.well) for row in members if row.well is not None]
        if wells:
            well = wells[0]
            for box in wells[1:]:
                well = well.union(box)
            drawing.box("nwell.drawing", well)

    # cover the cell with one thick-oxide marker
    marker = bounding_box(plan, capacitors)
    drawing.box("hvi.drawing", Box(0, marker.y1, marker.x2, marker.y2))

    # drop each rail track on the ring piece left of its row
    for row in rows:
        rail = row.rail
        if rail not in row.drawn.tracks:
            continue
        piece = left_piece(row)
        line = track(row, rail)
        x = (piece.x1 + piece.x2) // 2 // 5 * 5
        y = (line.y1 + line.y2) // 2 // 5 * 5
        via1(drawing, x, y)
        drawing.box("met2.drawing", Box(x - VIA // 2 - RULES["m2.5"], line.y1, line.x1, line.y2))

    # join the tracks of each net on a met3 jumper, clear of the capacitors' met3
    jumpers = route(drawing, plan, capacitor_boxes(plan, capacitors).values())

    # place the membrane and timing capacitors
    places, stack_x = capacitor_places(plan, {capacitor["name"]: capacitor for capacitor in capacitors})
    membrane(drawing, plan, places["CM"], stack_x)
    timer(drawing, plan, places["CT"])
    pins(drawing, plan)
    return drawing, jumpers


def matched_groups(plan):
    """Gates of every device in place, and the devices of each matched group over all rows."""
    gates, groups = {}, {}
    for row in plan.rows:
        for name, boxes in row.drawn.gates.items():
            gates[name] = [row.placed(box) for box in boxes]
        for group, members in row.drawn.groups.items():
            groups.setdefault(group, []).extend(members)
    return gates, groups


def bare_gates(row):
    """Gates of the row's bare devices, in place."""
    return [row.placed(gate) for name in row.drawn.gates if name in row.groups
            for gate in row.drawn.gates[name]]


def matched_gates(row):
    """Gates of the row's matched and bare devices, in place."""
    return [row.placed(gate) for members in row.drawn.groups.values() for name in members
            for gate in row.drawn.gates[name]]


def over_groups(row, line, end):
    """Where a track carried right to end must stop, so that it runs over the whole of every group that it enters."""
    spans = []
    for members in row.drawn.groups.values():
        gates = [row.placed(gate) for name in members for gate in row.drawn.gates[name]]
        if any(gate.y1 < line.y2 and line.y1 < gate.y2 for gate in gates):
            spans.append((min(gate.x1 for gate in gates), max(gate.x2 for gate in gates)))
    moved = True
    while moved:
        moved = False
        for x1, x2 in spans:
            if line.x2 < x2 and x1 < end < x2:
                end, moved = x2, True
    return end


def route(drawing, plan, keep_out=()):
    """Place one met3 jumper a net, left to right, clear of the via1 on its tracks, of other jumpers
    and of the boxes in keep_out.

    A jumper never crosses a gate of a matched group, so that the halves of each group carry equal metal.
    """
    vias = drawing.region("via.drawing")
    taken, jumpers = [], {}
    half = JUMPER_WIDTH // 2

    def ceiling(net):
        """The least x of a bare gate that a track of the net would reach if carried right."""
        found = [gate.x1 for row in plan.rows if net in row.drawn.tracks for line in [track(row, net)]
                 for gate in bare_gates(row) if gate.x1 >= line.x2 and gate.y1 < line.y2 and line.y1 < gate.y2]
        return min(found, default=math.inf)

    def span(net):
        lines = [track(row, net) for row in plan.rows if net in row.drawn.tracks]
        return max(line.y2 for line in lines) - min(line.y1 for line in lines)

    # jumpers held left of a bare device first, then the longest, because they cross the most
    # matched gates
    for net in sorted(plan.jumpers, key=lambda net: (ceiling(net), -span(net))):
        lines = [track(row, net) for row in plan.rows if net in row.drawn.tracks]
        low = min(line.y1 for line in lines)
        high = max(line.y2 for line in lines)
        blocked = []
        for row in plan.rows:
            outer = row.placed(row.outer)
            if outer.y1 < high and low < outer.y2:
                blocked += [(gate.x1 - half, gate.x2 + half) for gate in matched_gates(row)]
        for box in keep_out:
            if box.y1 - RULES["m3.2"] < high and low < box.y2 + RULES["m3.2"]:
                blocked.append((box.x1 - RULES["m3.2"] - half, box.x2 + RULES["m3.2"] + half))
        for line in lines:
            for via in vias.interacting(kdb.Region(kdb.Box(line.x1, line.y1, line.x2, line.y2))).each():
                box = via.bbox()
                blocked.append((box.left - JUMPER_CLEARANCE, box.right + JUMPER_CLEARANCE))
        for x1, y1, y2 in taken:
            if y1 - JUMPER_PITCH < high and low < y2 + JUMPER_PITCH:
                blocked.append((x1 - JUMPER_PITCH, x1 + JUMPER_PITCH))
        x = JUMPER_START
        moved = True
        while moved:
            moved = False
            for start, end in blocked:
                if start < x < end:
                    x, moved = (end + 4) // 5 * 5, True

        # a track carried to its jumper must not reach a bare gate
        if x + VIA2 // 2 + VIA2_MET2 > ceiling(net):
            raise ValueError(f"the jumper of {net} at x = {x} nm would carry a track over a bare device "
                             f"at x = {ceiling(net)} nm")
        taken.append((x, low, high))

        # carry the tracks to the jumper, with a via2 on each; a track that enters a matched group
        # over its devices is carried over the whole group
        for row in plan.rows:
            if net not in row.drawn.tracks:
                continue
            line = track(row, net)
            end = x + VIA2 // 2 + VIA2_MET2
            if line.x2 < end:
                end = over_groups(row, line, end)
                drawing.box("met2.drawing", Box(line.x2 - 100, line.y1, end, line.y2))
            via2(drawing, x, (line.y1 + line.y2) // 2 // 5 * 5)
        jumpers[net] = drawing.box("met3.drawing", Box(x - half, low + (VIA2_TRACK_WIDTH - JUMPER_WIDTH) // 2 - 5,
                                                       x - half + JUMPER_WIDTH,
                                                       high - (VIA2_TRACK_WIDTH - JUMPER_WIDTH) // 2 + 5))
    return jumpers


def by_name(rows, name):
    return next(row for row in rows if row.name == name)


def mim(capacitor, rows, columns):
    if rows * columns != capacitor["rows"] * capacitor["columns"]:
        raise ValueError(f"{capacitor['name']} has {capacitor['rows'] * capacitor['columns']} units, "
                         f"not {rows} x {columns}")
    return draw_mim(capacitor["unit_width"], capacitor["unit_length"], rows, columns, ring=False,
                    name=f"neuron_{capacitor['name']}")


def stripe(cell, dx, dy):
    """The placed met4 stripe over the first column of units, where the TOP pin was."""
    pin = kit.layer("met4.pin")
    shapes = cell.drawing.cell.shapes(cell.drawing.layout.layer(pin.layer, pin.datatype))
    box = next(iter(shapes.each())).box
    return shift(Box(box.left, box.bottom, box.right, box.top), dx, dy)


def plate(cell, dx, dy):
    return shift(cell.drawing.bbox(), dx, dy)


def up_to_met4(drawing, x, y):
    """via2 at x, y on met2, then via3 beside it on one met3 pad; returns the via3."""
    via2(drawing, x, y)
    drawing.box("met3.drawing", Box(x - VIA2 // 2 - VIA2_MET3, y - VIA3 // 2 - VIA3_MET3,
                                    x + VIA3_OFFSET + VIA3 // 2 + VIA3_MET3, y + VIA3 // 2 + VIA3_MET3))
    return via3(drawing, x + VIA3_OFFSET, y)


def lead(drawing, start, x, y):
    """met4 from a stripe's end to a via3 at x, y, up or down and then across."""
    middle = (start.x1 + start.x2) // 2 // 5 * 5
    half = MET4_WIDTH // 2
    top = max(y + half, start.y2)
    bottom = min(y - half, start.y1)
    drawing.box("met4.drawing", Box(middle - half, bottom if y < start.y1 else start.y1, middle + half,
                                    top if y > start.y2 else start.y2))
    drawing.box("met4.drawing", Box(min(x, middle) - half, y - half, max(x, middle) + half, y + half))


def capacitor_places(plan, capacitors):
    """Offsets of the membrane and timing units over the logic row, and the x of the VMEM stack.

    Both plates hang from the logic row's VSS track. The membrane's units lie in
    one row from the right end of the logic row, over free ground and the gap
    above the timer well. The timing unit sits left of them, its TIMER stack
    clear of both units and of the membrane's plate strap.
    """
    row = by_name(plan.rows, "logic")
    right = row.placed(row.outer).x2
    ground = row.placed(row.measured_tracks["VSS"])
    units = capacitors["CM"]["rows"] * capacitors["CM"]["columns"]
    membrane_cell = mim(capacitors["CM"], 1, units)
    timer_cell = mim(capacitors["CT"], 1, 1)
    places = {}
    x = right - MEMBRANE_OVERLAP
    size = membrane_cell.drawing.bbox()
    places["CM"] = (membrane_cell, x, ground.y2 + 500 - size.y2)
    stack_x = x + size.x2 - RULES["capm.3"] + CAPM_TO_MET3 + VIA2 // 2 + VIA2_MET3
    timer_stack = x - STRAP - PLATE_TO_MET3 - VIA3_OFFSET - VIA3 // 2 - VIA3_MET3
    size = timer_cell.drawing.bbox()
    plate_right = timer_stack - VIA2 // 2 - VIA2_MET3 - CAPM_TO_MET3 - STRAP + RULES["capm.3"]
    places["CT"] = (timer_cell, plate_right - size.x2, ground.y2 + 500 - size.y2)
    return places, stack_x


def capacitor_boxes(plan, capacitors):
    """Plates of the membrane and timing capacitors in place, with their straps and via stacks."""
    capacitors = {capacitor["name"]: capacitor for capacitor in capacitors}
    places, _ = capacitor_places(plan, capacitors)
    boxes = {}
    for name, (cell, dx, dy) in places.items():
        body = plate(cell, dx, dy)
        if name == "CM":
            stack = body.x2 - RULES["capm.3"] + CAPM_TO_MET3 + STACK_REACH
            boxes[name] = Box(body.x1 - STRAP, body.y1, stack, body.y2)
        else:
            boxes[name] = Box(body.x1, body.y1, body.x2 + STRAP + CAPM_TO_MET3 + STACK_REACH, body.y2)
    return boxes


def reach(drawing, line, x):
    """Carry a track to the right as far as x."""
    if line.x2 < x:
        drawing.box("met2.drawing", Box(line.x2 - 100, line.y1, x, line.y2))


def membrane(drawing, plan, place_of, stack_x):
    """Membrane over the right end of the logic row, its plate on the row's VSS track and its top on VMEM."""
    row = by_name(plan.rows, "logic")
    cell, dx, dy = place_of
    body = plate(cell, dx, dy)
    paste(drawing, cell, dx, dy)

    # tie the plate to VSS through a strap left of the units
    ground = track(row, "VSS")
    strap = Box(body.x1 - STRAP, body.y1, body.x1 + RULES["capm.3"], body.y2)
    drawing.box("met3.drawing", strap)
    reach(drawing, ground, strap.x2)
    via2(drawing, strap.x1 + STRAP // 2, (ground.y1 + ground.y2) // 2 // 5 * 5)

    # take the top plate to the VMEM track right of the units
    node = track(row, "VMEM")
    y = (node.y1 + node.y2) // 2 // 5 * 5
    reach(drawing, node, stack_x + VIA2 // 2 + VIA2_MET2)
    via = up_to_met4(drawing, stack_x, y)
    lead(drawing, stripe(cell, dx, dy), (via.x1 + via.x2) // 2, y)


def timer(drawing, plan, place_of):
    """Timing unit left of the membrane, its plate on the logic row's VSS track and its top on TIMER."""
    row = by_name(plan.rows, "logic")
    cell, dx, dy = place_of
    body = plate(cell, dx, dy)
    paste(drawing, cell, dx, dy)

    # tie the plate to VSS through a strap right of the unit
    ground, node = track(row, "VSS"), track(row, "TIMER")
    strap = Box(body.x2 - RULES["capm.3"], body.y1, body.x2 + STRAP, body.y2)
    drawing.box("met3.drawing", strap)
    reach(drawing, ground, strap.x2)
    via2(drawing, strap.x2 - STRAP // 2, (ground.y1 + ground.y2) // 2 // 5 * 5)

    # take the top plate to the TIMER track right of the strap
    x = strap.x2 + CAPM_TO_MET3 + VIA2 // 2 + VIA2_MET3
    y = (node.y1 + node.y2) // 2 // 5 * 5
    reach(drawing, node, x + VIA3_OFFSET + VIA2 // 2 + VIA2_MET2)
    via = up_to_met4(drawing, x, y)
    lead(drawing, stripe(cell, dx, dy), (via.x1 + via.x2) // 2, y)


def pins(drawing, plan):
    """Label every pin of the neuron on its metal."""
    rows = plan.rows
    for region, net in (("analog well", "AVDD"), ("substrate", "VSS")):
        piece = left_piece(next(row for row in rows if row.region == region))
        drawing.pin("met1", net, Box(piece.x1 + BAND_MARGIN, piece.y1, piece.x2 - BAND_MARGIN, piece.y2))
    spike = by_name(rows, "spike")
    drawing.pin("met1", "DVDD", spike.placed(spike.drawn.ring[2]))
    for net, row_name in (("IN", "mirror"), ("VTH", "pairs"), ("IBIAS", "bias"), ("VMEM", "logic"),
                          ("SPIKE", "spike")):
        row = by_name(rows, row_name)
        drawing.pin("met2", net, track(row, net))


def um2(box):
    return box.width * box.height / 1e6


def bounding_box(plan, capacitors):
    """The rows with their wells and markers, and the capacitors in place, before any routing."""
    first = plan.rows[0].placed(plan.rows[0].outer)
    box = Box(0, first.y1, 0, first.y2)
    for row in plan.rows:
        box = box.union(row.placed(row.extent))
    for plate_box in capacitor_boxes(plan, capacitors).values():
        box = box.union(plate_box)
    return box


def channel_area(row):
    """Area in um2 that a row's tracks and lanes outside its devices take."""
    return row.channel * row.outer.width / 1e6


def row_gate(row):
    """Gate area of a drawn row in um2."""
    return sum(segment.width * segment.length * len(segment.fingers) for segment in row.segments) / 1e6


def areas(plan, capacitors):
    """Rows, with the gate and area of each, and what the bounding box holds besides them, in um2."""
    outline = bounding_box(plan, capacitors)
    rows = {row.name: (row_gate(row), um2(row.outer)) for row in plan.rows}
    total = sum(area for _, area in rows.values())
    return rows, {"rows": total, "well margins, gaps and unused": um2(outline) - total, "total": um2(outline)}


def area_limit(path):
    """The cell area row of the specification, in um2."""
    with open(path, "rb") as handle:
        limits = tomllib.load(handle)
    rows = [row for row in limits.get("spec", []) if row.get("figure") == "neuron.area_um2"]
    if len(rows) != 1 or "max" not in rows[0]:
        raise ValueError(f"{path} has no single neuron.area_um2 row with a max")
    return float(rows[0]["max"])


def report(plan, capacitors, limit):
    """The floorplan printout: rows with their gate share, capacitors and the total against the limit."""
    outline = bounding_box(plan, capacitors)
    rows, rest = areas(plan, capacitors)
    lines = [f"Neuron floorplan, written by {COMMAND} --floorplan",
             "from build/sizing/neuron.json before any routing is drawn", "",
             f"Bounding box: {outline.width / 1000:.2f} um x {outline.height / 1000:.2f} um",
             "", "Rows, top to bottom, in um and um2",
             f"  {'row':12s} {'region':12s} {'width':>7s} {'height':>7s} {'gate':>7s} {'area':>7s} "
             f"{'share':>6s} {'channel':>7s}  blocks"]
    for row in plan.rows:
        gate, area = rows[row.name]
        names = ", ".join(dict.fromkeys(row.device_blocks.values()))
        lines.append(f"  {row.name:12s} {row.region:12s} {row.outer.width / 1000:7.2f} "
                     f"{row.outer.height / 1000:7.2f} {gate:7.1f} {area:7.1f} {gate / area:6.1%} "
                     f"{channel_area(row):7.1f}  {names}")
    gate = sum(gate for gate, _ in rows.values())
    channels = sum(channel_area(row) for row in plan.rows)
    lines.append(f"  {'all rows':12s} {'':12s} {'':7s} {'':7s} {gate:7.1f} {rest['rows']:7.1f} "
                 f"{gate / rest['rows']:6.1%} {channels:7.1f}")
    lines.append("  The channel is the height that the tracks and lanes outside the devices add to a row, "
                 "times its width.")
    lines += ["", "Capacitors, with their straps and via stacks, in um"]
    where = {"CM": "over the right end of the logic row", "CT": "over the logic row"}
    for name, box in capacitor_boxes(plan, capacitors).items():
        lines.append(f"  {name:12s} {box.width / 1000:7.2f} x {box.height / 1000:6.2f}  {where[name]}")
    lines += ["", "Area in um2"]
    for what in ("rows", "well margins, gaps and unused"):
        lines.append(f"  {what:32s} {rest[what]:8.1f}")
    total = rest["total"]
    verdict = "within" if total <= limit else "MISS, over"
    lines += [f"  {'bounding box':32s} {total:8.1f}  {verdict} the {limit:g} um2 cell area"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Draw the neuron layout.")
    parser.add_argument("--sizing", default=None, help="neuron.json of make sizing")
    parser.add_argument("--limits", default="signoff/neuron.limits.toml")
    parser.add_argument("--floorplan", metavar="FILE", help="write the floorplan printout here too")
    args = parser.parse_args(argv)
    sizing = Path(args.sizing) if args.sizing else build_dir() / "sizing" / "neuron.json"
    try:
        devices, capacitors = load(sizing)
        limit = area_limit(args.limits)
    except (OSError, ValueError, KeyError) as error:
        print(f"neuron: {error}", file=sys.stderr)
        return 1

    # print the floorplan first
    plan = place(build_rows(devices))
    text = report(plan, capacitors, limit)
    print(text, end="")
    if args.floorplan:
        Path(args.floorplan).parent.mkdir(parents=True, exist_ok=True)
        Path(args.floorplan).write_text(text)

    # draw rows, rings, routing and capacitors
    drawing, _ = draw(plan, capacitors)
    gds = build_dir() / "gds" / "neuron.gds"
    drawing.write_gds(gds)
    outline = drawing.bbox()
    print(f"wrote {gds}: {outline.width / 1000:.2f} um x {outline.height / 1000:.2f} um = {um2(outline):.0f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
