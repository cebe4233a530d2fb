"""Device rows with routing channels"""

from dataclasses import dataclass, field

from sanecells import kit
from sanecells.draw import Box, Drawing, cut_array, snap_down, snap_up, stack_to_met1
from sanecells.netlist import Device, Subcircuit, format_um
from sanecells.primitives import Cell
from sanecells.primitives.ties import draw_taps, ring_boxes
from sanecells.rules import RULES, STYLE

BODY = {"nfet": "p", "pfet": "n"}

# Gate edge to gate edge: the contacted extension and poly.4 to the dummy
EXTENSION = snap_up(STYLE["diffusion_extension"])
GAP = snap_up(EXTENSION + RULES["poly.4"])

# Dummy stripes as wide as the gate, up to 4F, so that a 12F device keeps a short row
DUMMY_WIDEST_F = 4

# Bar clearance above the diffusion: licon.9 alone, or room for the other net's end caps
BAR_CLEARANCE = RULES["licon.9"] - RULES["licon.8a"]
BAR_CLEARANCE_SHARED = RULES["poly.8"] + RULES["poly.2"]

# Routing tracks on met2, each with one via1 per riser
VIA = RULES["via.1a"]
TRACK_WIDTH = VIA + 2 * RULES["m2.4"]

# Tracks that also take a via2 from met3 above
VIA2_TRACK_WIDTH = RULES["via2.1a"] + 2 * RULES["via2.4"]
RISER_WIDTH = VIA + 2 * RULES["via.4a"]
CHANNEL_CLEARANCE = 200

# Diffusion to the ring's taps, the larger of Magic's 3.3 V spacing and the hvntm clearance
RING_FROM_DIFFUSION = max(RULES["difftap.15b"], RULES["hvntm.3"] + RULES["hvntm.5"])
RING_FROM_CONTENT = 200


@dataclass
class Transistor:
    """One device of a row, by its nets."""

    name: str
    drain: str
    gate: str
    source: str


@dataclass
class Segment:
    """One diffusion: the device of each gate, left to right, and the net of each column."""

    width: int
    length: int
    role: str
    fingers: list
    columns: list
    transistors: dict = field(default_factory=dict)

    def gate_nets(self):
        return [self.transistors[name].gate for name in self.fingers]


def plain_segment(transistor, width, length, role, fingers):
    """One device alone, sources at both ends and drains between finger pairs."""
    columns = [transistor.source if j % 2 == 0 else transistor.drain for j in range(fingers + 1)]
    return Segment(width, length, role, [transistor.name] * fingers, columns,
                   {transistor.name: transistor})


def _spread(counts):
    """Labels spread evenly, as many of each as counted."""
    total = sum(counts.values())
    order, taken = [], {label: 0 for label in counts}
    for step in range(total):
        label = max(counts, key=lambda name: (counts[name] * (step + 1) / total - taken[name],
                                              counts[name]))
        order.append(label)
        taken[label] += 1
    return order


def _palindrome(counts):
    """Labels in a mirror-symmetric order, or None when two counts are odd."""
    odd = [label for label, count in counts.items() if count % 2]
    if len(odd) > 1:
        return None
    half = _spread({label: count // 2 for label, count in counts.items() if count // 2})
    return half + odd + half[::-1]


def _led(counts, lead):
    """Counts with the leading label first and empty ones left out."""
    order = [lead] + [label for label in counts if label != lead]
    return {label: counts[label] for label in order if counts[label] > 0}


def centroid_fingers(first, second, first_count, second_count):
    """Fingers of two devices with a common source in common centroid.

    Columns alternate between source and drain, so the fingers come in pairs
    that share a drain. Either sources or single fingers sit at the two ends.
    Of the orders that are mirror-symmetric, the one with most changes between
    the two devices is taken, then one with sources at the ends, then one
    with the larger device at the ends. Returns the order and whether sources
    are at the ends.
    """
    for count in (first_count, second_count):
        if count < 2 or count % 2:
            raise ValueError(f"{count} fingers cannot share drains in pairs")
    halves = {first: first_count // 2, second: second_count // 2}
    candidates = []

    # sources at both ends: pairs throughout
    for lead in (first, second):
        pairs = _palindrome(_led(halves, lead))
        if pairs is not None:
            candidates.append(([label for label in pairs for _ in range(2)], True))

    # one finger of a device at each end, pairs between
    for end in (first, second):
        inner = dict(halves)
        inner[end] -= 1
        for lead in (first, second):
            pairs = _palindrome(_led(inner, lead))
            if pairs is not None:
                candidates.append(([end] + [label for label in pairs for _ in range(2)] + [end], False))

    counts = {first: first_count, second: second_count}

    def preference(candidate):
        fingers, sources_at_ends = candidate
        changes = sum(a != b for a, b in zip(fingers, fingers[1:]))
        return changes, sources_at_ends, counts[fingers[0]]

    return max(candidates, key=preference)


def common_source_segment(first, second, width, length, role, fingers):
    """Two devices on one diffusion with a common source, in common centroid."""
    if first.source != second.source:
        raise ValueError("the two devices of a common-source segment need one source net")
    order, sources_at_ends = centroid_fingers(first.name, second.name, *fingers)
    transistors = {first.name: first, second.name: second}
    columns = []
    for j in range(len(order) + 1):
        if (j % 2 == 0) == sources_at_ends:
            columns.append(first.source)
        else:
            owner = order[j] if j < len(order) else order[j - 1]
            columns.append(transistors[owner].drain)
    return Segment(width, length, role, order, columns, transistors)


@dataclass
class Row:
    """What a drawn row leaves for its cell: tracks, ring and devices."""

    tracks: dict
    ring: list
    devices: list
    spans: list = field(default_factory=list)
    opening: Box = None


def _check_segment(segment):
    if len(segment.columns) != len(segment.fingers) + 1:
        raise ValueError("a segment needs one column more than it has fingers")
    for i, name in enumerate(segment.fingers):
        transistor = segment.transistors[name]
        ends = {segment.columns[i], segment.columns[i + 1]}
        if ends != {transistor.drain, transistor.source}:
            raise ValueError(f"finger {i} of {name} sits between {sorted(ends)}, "
                             f"not its drain and source")


def _channel_of(net, channels):
    for side, nets in channels.items():
        if net in nets:
            return side
    raise ValueError(f"net {net} has no routing track")


def draw_row(drawing, kind, model, segments, channels, body_net="B", sides=True, trim=False,
             track_width=TRACK_WIDTH):
    """Draw segments left to right with their tracks and a closed tie ring.

    channels maps "top" and "bottom" to the nets of the met2 tracks above and
    below the row, nearest first. A gate net is joined by a poly bar on the
    side of its track, and every column and gate pad rises to its net's track.
    Without sides, only the tap strips above and below the row are drawn, and
    the caller closes the ring. With trim, a track ends at its net's last
    riser, for a caller that joins every track at the left end of the row.
    """
    if track_width < TRACK_WIDTH:
        raise ValueError(f"tracks of {track_width} nm cannot hold a via1 landing of {TRACK_WIDTH} nm")
    track_pitch = track_width + RULES["m2.2"]
    for segment in segments:
        _check_segment(segment)
        for net in segment.columns + segment.gate_nets():
            _channel_of(net, channels)
    licon, enclosure = RULES["licon.1"], RULES["licon.8a"]
    widest_dummy = DUMMY_WIDEST_F * kit.f_nm(kind)
    rises = []
    poly_boxes, diffusions, bars = [], [], []
    devices = {}
    spans = []
    x = 0

    for segment in segments:
        w, l = segment.width, segment.length
        pitch = l + GAP
        gate_sides = {}
        for net in segment.gate_nets():
            gate_sides.setdefault(_channel_of(net, channels), set()).add(net)
        for side, nets in gate_sides.items():
            if len(nets) > 1:
                raise ValueError(f"two gate nets on the {side} side of one segment")
        shared = len(gate_sides) == 2

        # dummy, gates and diffusion
        dummy_width = min(l, widest_dummy)
        first_gate = x + dummy_width + GAP
        count = len(segment.fingers)
        gates = [Box(first_gate + i * pitch, 0, first_gate + i * pitch + l, w) for i in range(count)]
        diffusion = drawing.box("diff.drawing", Box(first_gate - EXTENSION, 0,
                                                    gates[-1].x2 + EXTENSION, w))
        diffusions.append(diffusion)
        cap = RULES["poly.8"]
        for dummy in (Box(x, -cap, x + dummy_width, w + cap),
                      Box(gates[-1].x2 + GAP, -cap, gates[-1].x2 + GAP + dummy_width, w + cap)):
            poly_boxes.append(drawing.box("poly.drawing", dummy))

        # gate bars, contacts and pads
        clearance = BAR_CLEARANCE_SHARED if shared else BAR_CLEARANCE
        for side, nets in gate_sides.items():
            net = next(iter(nets))
            own = [gate for gate, name in zip(gates, segment.fingers)
                   if segment.transistors[name].gate == net]
            if side == "top":
                cuts_y = w + clearance + enclosure
            else:
                cuts_y = -clearance - enclosure - licon
            bar = Box(own[0].x1, cuts_y - enclosure, own[-1].x2, cuts_y + licon + enclosure)
            bars.append(drawing.box("poly.drawing", bar))
            for gate in own:
                poly = (Box(gate.x1, -cap, gate.x2, bar.y2) if side == "top"
                        else Box(gate.x1, bar.y1, gate.x2, w + cap))
                poly_boxes.append(drawing.box("poly.drawing", poly))
            cuts = cut_array(drawing, "licon1.drawing", Box(bar.x1, cuts_y, bar.x2, cuts_y + licon),
                             licon, RULES["licon.2"], RULES["licon.8"], 0)
            drawing.box("npc.drawing", cuts.grow(RULES["licon.15"]))
            bar_li = drawing.box("li1.drawing", cuts.grow(RULES["li.5"], 0))
            pad_gate = own[0]
            mcons = cut_array(drawing, "mcon.drawing",
                              Box(pad_gate.x1, bar_li.y1, pad_gate.x2, bar_li.y2),
                              RULES["ct.1"], RULES["ct.2"], RULES["m1.5"], 0)
            pad = drawing.box("met1.drawing", mcons.grow(RULES["m1.5"], RULES["m1.4"]))
            rises.append((net, pad))

        # source and drain columns, contacted over the whole width
        for j, net in enumerate(segment.columns):
            x1 = diffusion.x1 if j == 0 else gates[j - 1].x2
            x2 = diffusion.x2 if j == count else gates[j].x1
            left = snap_down((x1 + x2 - licon) // 2)
            cuts = cut_array(drawing, "licon1.drawing", Box(left, 0, left + licon, w), licon,
                             RULES["licon.2"], 0, RULES["licon.5c"])
            strap = stack_to_met1(drawing, cuts, vertical=True)
            centre = (strap.x1 + strap.x2) // 2
            half = RISER_WIDTH // 2
            rises.append((net, Box(snap_down(centre - half), strap.y1,
                                   snap_down(centre - half) + RISER_WIDTH, strap.y2)))

        # devices of the segment
        for name, transistor in segment.transistors.items():
            fingers = segment.fingers.count(name)
            if name in devices:
                raise ValueError(f"device {name} lies in two segments")
            devices[name] = Device(name, model, (transistor.drain, transistor.gate,
                                                 transistor.source, body_net),
                                   {"w": format_um(w * fingers), "l": format_um(l), "nf": fingers})
        drawing.role(segment.role, diffusion)
        spans.append((x, gates[-1].x2 + GAP + dummy_width))
        x = gates[-1].x2 + GAP + dummy_width + RULES["poly.2"]

    # channels above and below everything drawn so far
    left = min(box.x1 for box in poly_boxes)
    right = max(box.x2 for box in poly_boxes)
    top = max([box.y2 for box in poly_boxes + bars] + [box.y2 for _, box in rises])
    bottom = min([box.y1 for box in poly_boxes + bars] + [box.y1 for _, box in rises])
    tracks = {}
    ends = {}
    for net, start in rises:
        via_x = snap_down(snap_down((start.x1 + start.x2) // 2) - VIA // 2)
        ends[net] = max(ends.get(net, left), via_x + VIA + RULES["m2.5"])
    for index, net in enumerate(channels.get("top", [])):
        y1 = top + CHANNEL_CLEARANCE + index * track_pitch
        tracks[net] = ("top", Box(left, y1, ends[net] if trim and net in ends else right, y1 + track_width))
    for index, net in enumerate(channels.get("bottom", [])):
        y2 = bottom - CHANNEL_CLEARANCE - index * track_pitch
        tracks[net] = ("bottom", Box(left, y2 - track_width, ends[net] if trim and net in ends else right, y2))
    for net, (_, track) in tracks.items():
        drawing.box("met2.drawing", track)

    # risers with their via1 on the track
    for net, start in rises:
        side, track = tracks[net]
        centre = snap_down((start.x1 + start.x2) // 2)
        via_x = snap_down(centre - VIA // 2)
        via_y = snap_down((track.y1 + track.y2 - VIA) // 2)
        via = drawing.box("via.drawing", Box(via_x, via_y, via_x + VIA, via_y + VIA))
        landing = via.grow(RULES["via.4a"], RULES["via.5a"])
        if side == "top":
            riser = Box(start.x1, start.y1, start.x2, landing.y2)
        else:
            riser = Box(start.x1, landing.y1, start.x2, start.y2)
        drawing.box("met1.drawing", riser)
        drawing.box("met1.drawing", landing)

    # closed tie ring
    content = Box(left, min(track.y1 for _, track in tracks.values()),
                  right, max(track.y2 for _, track in tracks.values()))
    for box in bars + poly_boxes:
        content = content.union(box)
    opening = content.grow(RING_FROM_CONTENT)
    for diffusion in diffusions:
        opening = opening.union(diffusion.grow(RING_FROM_DIFFUSION))
    boxes = ring_boxes(opening)
    if not sides:
        boxes = boxes[:2]
    body = BODY[kind]
    ring = draw_taps(drawing, boxes, body, closed=True)
    outline = opening.grow(boxes[0].height)

    # implant inside the ring, to meet the ring's own
    own = "nsdm.drawing" if kind == "nfet" else "psdm.drawing"
    drawing.box(own, opening.grow(-RULES["nsd.5a"]))

    # thick-oxide marker, hvntm and the well
    spread = diffusions[0]
    for diffusion in diffusions[1:]:
        spread = spread.union(diffusion)
    if kind == "nfet":
        drawing.box("hvntm.drawing", spread.grow(RULES["hvntm.3"]))
        drawing.box("hvi.drawing", outline.grow(RULES["nsd.5a"] + RULES["poly.8"]))
    else:
        reach = content.union(spread).grow(STYLE["well_distance"])
        well = reach.union(outline.grow(RULES["difftap.19"]))
        drawing.box("nwell.drawing", well)
        drawing.box("hvi.drawing", well)

    return Row({net: track for net, (_, track) in tracks.items()}, ring, list(devices.values()), spans, opening)


def draw_cell(name, kind, model, segments, channels, ports, body_net="B"):
    """A cell of one row, its pins on their tracks and the body pin on the ring."""
    drawing = Drawing(name)
    row = draw_row(drawing, kind, model, segments, channels, body_net)
    for net in ports:
        if net == body_net:
            drawing.pin("met1", net, row.ring[0])
        else:
            drawing.pin("met2", net, row.tracks[net])
    return Cell(drawing, Subcircuit(name, tuple(ports), row.devices))
