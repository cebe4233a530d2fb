"""Device rows with their routing"""

from dataclasses import dataclass, field

import klayout.db as kdb

from sanecells import kit
from sanecells.draw import Box, Drawing, contact_row, cut_array, snap_down, snap_up, stack_to_met1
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

# Roles whose devices are matched to no other device, whose dummies are 1F wide
UNMATCHED_ROLES = ("digital", "switch", "hold")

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

# met1 lanes of the nets that stay in their row, outside the tracks
LANE_WIDTH = RULES["m1.1"]

# met1 landing of a via1 on a column or a gate riser, narrow across the column and long along it
LANDING_WIDTH = VIA + 2 * RULES["via.4a"]
LANDING_HEIGHT = VIA + 2 * RULES["via.5a"]


@dataclass(frozen=True)
class Density:
    """How closely a row is drawn: shared and 1F dummies, bars near the diffusion, and clearances in nm."""

    shared_dummies: bool = True
    narrow_dummies: bool = True
    near_bars: bool = True
    channel_clearance: int = CHANNEL_CLEARANCE
    ring_clearance: int = RING_FROM_CONTENT
    over_devices: bool = True
    risers_over_groups: bool = True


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
    groups: dict = field(default_factory=dict)

    def gate_nets(self):
        return [self.transistors[name].gate for name in self.fingers]


def plain_segment(transistor, width, length, role, fingers, ends=None):
    """One device alone, its source at both ends, or the net ends, and the other net between."""
    outer = transistor.source if ends is None else ends
    if outer not in (transistor.source, transistor.drain):
        raise ValueError(f"{transistor.name} has no terminal on {outer}")
    inner = transistor.drain if outer == transistor.source else transistor.source
    columns = [outer if j % 2 == 0 else inner for j in range(fingers + 1)]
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


def joined_segment(segments):
    """Segments of one size and role on one diffusion, each starting on the net that the last ends on."""
    first = segments[0]
    columns, fingers, transistors = list(first.columns), list(first.fingers), dict(first.transistors)
    groups = dict(first.groups)
    for segment in segments[1:]:
        size = (segment.width, segment.length, segment.role)
        if size != (first.width, first.length, first.role):
            raise ValueError(f"{', '.join(segment.transistors)} differ from {', '.join(first.transistors)} "
                             f"in width, length or role")
        if segment.columns[0] != columns[-1]:
            raise ValueError(f"{', '.join(segment.transistors)} start on {segment.columns[0]}, "
                             f"not on {columns[-1]}")
        for name in segment.transistors:
            if name in transistors:
                raise ValueError(f"device {name} is joined twice")
        columns += segment.columns[1:]
        fingers += segment.fingers
        transistors.update(segment.transistors)
        groups.update(segment.groups)
    return Segment(first.width, first.length, first.role, fingers, columns, transistors, groups)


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
    label = f"{first.name}+{second.name}"
    return Segment(width, length, role, order, columns, transistors, {first.name: label, second.name: label})


def shared_segment(transistors, fingers, width, length, role):
    """Devices with one source on one diffusion, each in drain-sharing finger pairs."""
    source = transistors[0].source
    columns, order = [source], []
    for transistor, count in zip(transistors, fingers):
        if transistor.source != source:
            raise ValueError(f"{transistor.name} does not share the source {source}")
        if count < 2 or count % 2:
            raise ValueError(f"{transistor.name} has {count} fingers, not an even count")
        for _ in range(count // 2):
            order += [transistor.name, transistor.name]
            columns += [transistor.drain, source]
    return Segment(width, length, role, order, columns, {t.name: t for t in transistors})


def strap_span(width):
    """Lowest and highest y in nm of the met1 strap over a contacted column of a diffusion this wide."""
    licons, licon_y = contact_row(width, RULES["licon.1"], RULES["licon.2"], RULES["licon.5c"])
    if licons < 1:
        raise ValueError(f"no contact fits in a column {width} nm wide")
    li_y1 = licon_y - RULES["li.5"]
    li_height = licons * RULES["licon.1"] + (licons - 1) * RULES["licon.2"] + 2 * RULES["li.5"]
    mcons, mcon_y = contact_row(li_height, RULES["ct.1"], RULES["ct.2"], 0)
    y1 = li_y1 + mcon_y - RULES["m1.5"]
    return y1, y1 + mcons * RULES["ct.1"] + (mcons - 1) * RULES["ct.2"] + 2 * RULES["m1.5"]


def landing_window(width):
    """The y range in nm that a via1 landing over a column may take: the strap, or the diffusion where it is taller."""
    y1, y2 = strap_span(width)
    return min(y1, 0), max(y2, width)


def slot_base(widths):
    """Centre in nm of the lowest track over the devices of a row with these finger widths."""
    return snap_up(max(landing_window(width)[0] for width in widths) + LANDING_HEIGHT // 2)


def capacity(width, track_width=TRACK_WIDTH, base=None):
    """Tracks that fit over a device of this finger width, each with its via1 landing inside the window."""
    pitch = track_width + RULES["m2.2"]
    base = slot_base([width]) if base is None else base
    room = landing_window(width)[1] - LANDING_HEIGHT // 2 - base
    return 0 if room < 0 else room // pitch + 1


@dataclass
class Row:
    """What a drawn row leaves for its cell: tracks, lanes, ring and devices."""

    tracks: dict
    ring: list
    devices: list
    spans: list = field(default_factory=list)
    opening: Box = None
    lanes: dict = field(default_factory=dict)
    over: list = field(default_factory=list)
    gates: dict = field(default_factory=dict)
    groups: dict = field(default_factory=dict)
    channel: int = 0


def _check_segment(segment):
    if len(segment.columns) != len(segment.fingers) + 1:
        raise ValueError("a segment needs one column more than it has fingers")
    for i, name in enumerate(segment.fingers):
        transistor = segment.transistors[name]
        ends = {segment.columns[i], segment.columns[i + 1]}
        if ends != {transistor.drain, transistor.source}:
            raise ValueError(f"finger {i} of {name} sits between {sorted(ends)}, "
                             f"not its drain and source")


def dummy_width(kind, segment, narrow=True):
    """Width of a segment's dummy stripes in nm, 1F where narrow and its role is matched to nothing."""
    f = kit.f_nm(kind)
    if narrow and segment.role in UNMATCHED_ROLES:
        return f
    return min(segment.length, DUMMY_WIDEST_F * f)


def _gate_groups(segment, sides):
    """Gate nets of a segment by side, each with its first and last finger."""
    groups = {}
    for index, net in enumerate(segment.gate_nets()):
        first, last = groups.setdefault(sides[net], {}).get(net, (index, index))
        groups[sides[net]][net] = (min(first, index), max(last, index))
    for side, nets in groups.items():
        spans = sorted(nets.values())
        for (_, last), (first, _) in zip(spans, spans[1:]):
            if first <= last:
                raise ValueError(f"two gate nets on the {side} side of one segment interleave")
    return groups


def _overlaps(box, x1, x2, space):
    return box.x1 - space < x2 and x1 < box.x2 + space


@dataclass
class Placed:
    """A drawn segment: its gates by device, its diffusion and its columns."""

    segment: Segment
    gates: list
    diffusion: Box
    columns: list


@dataclass
class Pad:
    """A gate bar's met1 pad, the gate under it, and every gate of the bar's net in the segment."""

    box: Box
    gate: Box
    item: Placed
    owner: str
    bar: Box
    gates: list


def shared_gate(pad, net, matched):
    """Whether the pad's matched group lies in the pad's segment with every one of its gates on the net."""
    group = matched[pad.owner]
    members = {name for name, label in matched.items() if label == group}
    segment = pad.item.segment
    if not members <= set(segment.transistors):
        return False
    gates = {id(gate) for name, gate in pad.item.gates if name in members}
    return (all(segment.transistors[name].gate == net for name in members)
            and gates == {id(gate) for _, gate in pad.gates})


def matched_devices(placed, groups, bare):
    """Group of each matched device of a row: its segment's own, or one given by the caller."""
    found = {}
    for item in placed:
        for name in item.segment.transistors:
            label = groups.get(name) or item.segment.groups.get(name)
            if label is not None or name in bare:
                found[name] = label or name
    return found


def group_spans(placed, matched):
    """Left and right gate edge of each matched group in the row."""
    spans = {}
    for item in placed:
        for name, gate in item.gates:
            if name in matched:
                x1, x2 = spans.get(matched[name], (gate.x1, gate.x2))
                spans[matched[name]] = (min(x1, gate.x1), max(x2, gate.x2))
    return spans


def plan_over_devices(placed, candidates, local, pads, reach, track_width, matched, bare, group_risers=True):
    """Tracks over the devices: the slot centre and the x range of each net that fits, in nm.

    A net fits when every gate riser that it needs fits between its columns,
    when its track crosses no bare device, and when a slot is free over the
    narrowest device that the track crosses. A gate riser may lie over a
    matched group only where every gate of the group belongs to the net, and
    then every gate of the group takes one. A track that enters a matched
    group is stretched over the whole group.
    """
    pitch = track_width + RULES["m2.2"]
    base = slot_base([item.segment.width for item in placed])
    room = {id(item): capacity(item.segment.width, track_width, base) for item in placed}
    spans = group_spans(placed, matched)
    bare_gates = [gate for item in placed for name, gate in item.gates if name in bare]
    wanted = []
    for net in candidates:
        own = pads.get(net, [])
        if any(pad.owner in bare or (pad.owner in matched and not (group_risers and shared_gate(pad, net, matched)))
               for pad in own):
            continue
        if any(not riser_fits(gate, pad.item) for pad in own for gate in risers(pad, matched)):
            continue
        x1, x2 = reach[net]
        moved = True
        while moved:
            moved = False
            for g1, g2 in spans.values():
                if x1 < g2 and g1 < x2 and (g1 < x1 or g2 > x2):
                    x1, x2, moved = min(x1, g1), max(x2, g2), True
        if any(x1 < gate.x2 and gate.x1 < x2 for gate in bare_gates):
            continue
        crossed = [room[id(item)] for item in placed if x1 < item.diffusion.x2 and item.diffusion.x1 < x2]
        if crossed and min(crossed) > 0:
            wanted.append((net, x1, x2, min(crossed)))

    # channel nets before local ones, those with the fewest slots first, then those without risers
    # over a matched group, then the shorter, each on the lowest free slot
    taken, plan = [], {}
    order = {net: index for index, net in enumerate(candidates)}
    over_group = {net for net in candidates for pad in pads.get(net, []) if pad.owner in matched}
    for net, x1, x2, slots in sorted(wanted, key=lambda item: (item[0] in local, item[3], item[0] in over_group,
                                                               item[2] - item[1], order[item[0]])):
        for slot in range(slots):
            if not any(other == slot and a - RULES["m2.2"] < x2 and x1 < b + RULES["m2.2"]
                       for other, a, b in taken):
                taken.append((slot, x1, x2))
                plan[net] = (base + slot * pitch, x1, x2)
                break
    return plan


def risers(pad, matched):
    """Gates that take a riser for a pad: every gate of the bar over a matched group, else the pad's own."""
    return [gate for _, gate in pad.gates] if pad.owner in matched else [pad.gate]


def riser_fits(gate, item):
    """Whether a met1 riser with its via1 landing fits over a gate between the columns beside it."""
    centre = snap_down((gate.x1 + gate.x2) // 2)
    x1, x2 = centre - LANDING_WIDTH // 2, centre - LANDING_WIDTH // 2 + LANDING_WIDTH
    return all(box.x2 + RULES["m1.2"] <= x1 or x2 + RULES["m1.2"] <= box.x1 for box in item.columns)


def draw_row(drawing, kind, model, segments, channels, body_net="B", sides=True, trim=False,
             track_width=TRACK_WIDTH, lanes=None, density=Density(), groups=None, bare=()):
    """Draw segments left to right with their tracks and a closed tie ring.

    channels maps "top" and "bottom" to the nets of the met2 tracks of the
    row, nearest first, and lanes maps a side to the nets that stay in the
    row. A gate net is joined by a poly bar on its side. Where density allows
    it, a net runs on a met2 track over the devices, with a via1 on each of
    its columns and a met1 riser over the gate under each of its gate pads.
    The other nets run on tracks in a channel above or below the row, or on
    a met1 lane outside that side's tracks, where the lanes of one side must
    not overlap. Columns of the body net without a track rise to the ring.

    groups names the matched group of devices beyond the centroid segments,
    which are a group each, and bare lists devices that carry no track. With
    shared dummies, neighbouring segments whose dummies have one width share
    the stripe between them. Without sides, only the tap strips above and
    below the row are drawn, and the caller closes the ring. With trim, a
    track ends at its net's last riser, for a caller that joins every track
    at the left end of the row.
    """
    if track_width < TRACK_WIDTH:
        raise ValueError(f"tracks of {track_width} nm cannot hold a via1 landing of {TRACK_WIDTH} nm")
    lanes = lanes or {}
    groups = groups or {}
    track_pitch = track_width + RULES["m2.2"]
    side_of = {}
    for routes in (channels, lanes):
        for side, nets in routes.items():
            for net in nets:
                if net in side_of:
                    raise ValueError(f"net {net} has two routes")
                side_of[net] = side
    for segment in segments:
        _check_segment(segment)
        for net in [net for net in segment.columns if net != body_net] + segment.gate_nets():
            if net not in side_of:
                raise ValueError(f"net {net} has no routing track")
    licon, enclosure = RULES["licon.1"], RULES["licon.8a"]
    cap = RULES["poly.8"]
    rises, rail_rises = [], []
    diffusions, bars, dummies = [], [], []
    gate_boxes = []
    devices = {}
    spans = []
    placed = []
    pads = {}
    x = 0
    previous = None

    for segment in segments:
        w, l = segment.width, segment.length
        pitch = l + GAP
        groups_of_gates = _gate_groups(segment, side_of)

        # left dummy, shared with the segment before where the widths agree
        width = dummy_width(kind, segment, density.narrow_dummies)
        if density.shared_dummies and previous is not None and previous[1] - previous[0] == width:
            previous[3] = max(previous[3], w + cap)
            left = previous
        else:
            if previous is not None:
                x = previous[1] + RULES["poly.2"]
            left = [x, x + width, -cap, w + cap]
            dummies.append(left)

        # gates and diffusion
        first_gate = left[1] + GAP
        count = len(segment.fingers)
        gates = [Box(first_gate + i * pitch, 0, first_gate + i * pitch + l, w) for i in range(count)]
        diffusion = drawing.box("diff.drawing", Box(first_gate - EXTENSION, 0,
                                                    gates[-1].x2 + EXTENSION, w))
        diffusions.append(diffusion)
        right = [gates[-1].x2 + GAP, gates[-1].x2 + GAP + width, -cap, w + cap]
        dummies.append(right)
        item = Placed(segment, list(zip(segment.fingers, gates)), diffusion, [])
        placed.append(item)

        # gate bars, contacts and pads; a bar over the end caps of other gates keeps poly.2 from them
        for side, nets in groups_of_gates.items():
            for net, (first, last) in nets.items():
                own = [gate for gate, name in zip(gates, segment.fingers)
                       if segment.transistors[name].gate == net]
                crossed = len(own) < last - first + 1 or (not density.near_bars and len(groups_of_gates) == 2)
                clearance = BAR_CLEARANCE_SHARED if crossed else BAR_CLEARANCE
                if side == "top":
                    cuts_y = w + clearance + enclosure
                else:
                    cuts_y = -clearance - enclosure - licon
                bar = Box(gates[first].x1, cuts_y - enclosure, gates[last].x2, cuts_y + licon + enclosure)
                bars.append(drawing.box("poly.drawing", bar))
                for gate in own:
                    poly = (Box(gate.x1, -cap, gate.x2, bar.y2) if side == "top"
                            else Box(gate.x1, bar.y1, gate.x2, w + cap))
                    gate_boxes.append(drawing.box("poly.drawing", poly))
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
                owners = [(name, gate) for gate, name in zip(gates, segment.fingers)
                          if segment.transistors[name].gate == net]
                pads.setdefault(net, []).append(Pad(pad, pad_gate, item, owners[0][0], bar_li, owners))

        # source and drain columns, contacted over the whole width
        for j, net in enumerate(segment.columns):
            x1 = diffusion.x1 if j == 0 else gates[j - 1].x2
            x2 = diffusion.x2 if j == count else gates[j].x1
            column = snap_down((x1 + x2 - licon) // 2)
            cuts = cut_array(drawing, "licon1.drawing", Box(column, 0, column + licon, w), licon,
                             RULES["licon.2"], 0, RULES["licon.5c"])
            strap = stack_to_met1(drawing, cuts, vertical=True)
            centre = (strap.x1 + strap.x2) // 2
            half = RISER_WIDTH // 2
            riser = Box(snap_down(centre - half), strap.y1, snap_down(centre - half) + RISER_WIDTH, strap.y2)
            item.columns.append(riser)
            (rises if net in side_of else rail_rises).append((net, riser))

        # devices of the segment
        for name, transistor in segment.transistors.items():
            fingers = segment.fingers.count(name)
            if name in devices:
                raise ValueError(f"device {name} lies in two segments")
            devices[name] = Device(name, model, (transistor.drain, transistor.gate,
                                                 transistor.source, body_net),
                                   {"w": format_um(w * fingers), "l": format_um(l), "nf": fingers})
        drawing.role(segment.role, diffusion)
        spans.append((left[0], right[1]))
        previous = right

    # dummy stripes, each as high as the taller diffusion beside it
    poly_boxes = gate_boxes + [drawing.box("poly.drawing", Box(x1, y1, x2, y2)) for x1, x2, y1, y2 in dummies]
    left = min(box.x1 for box in poly_boxes)
    right = max(box.x2 for box in poly_boxes)
    everything = poly_boxes + bars + [box for _, box in rises + rail_rises]
    top = max(box.y2 for box in everything)
    bottom = min(box.y1 for box in everything)

    # reach of each net's track: from its first via1 to its last, from the row's left end for a
    # channel net, and to its right end too where the caller does not trim
    vias_x = {}
    for net, start in rises:
        centre = snap_down((start.x1 + start.x2) // 2)
        vias_x.setdefault(net, []).append(snap_down(centre - VIA // 2))
    reach = {}
    channel_nets = [net for side in ("top", "bottom") for net in channels.get(side, [])]
    lane_nets = [net for side in ("top", "bottom") for net in lanes.get(side, [])]
    for net, places in vias_x.items():
        x1 = min(places) - RULES["m2.5"]
        x2 = max(places) + VIA + RULES["m2.5"]
        if net in channel_nets:
            x1 = left
            x2 = max(x2, left) if trim else right
        reach[net] = (x1, x2)

    # tracks over the devices, where they fit
    over = {}
    matched = matched_devices(placed, groups, set(bare))
    if density.over_devices:
        candidates = [net for net in channel_nets + lane_nets if net in reach]
        over = plan_over_devices(placed, candidates, set(lane_nets), pads, reach, track_width, matched,
                                 set(bare), density.risers_over_groups)
    tracks = {}
    for net, (centre, x1, x2) in over.items():
        y1 = centre - track_width // 2
        tracks[net] = ("over", drawing.box("met2.drawing", Box(x1, y1, x2, y1 + track_width)))
    pad_boxes = {id(pad.box) for entries in pads.values() for pad in entries}

    def landing_at(middle, centre):
        via_x = snap_down(middle - VIA // 2)
        via = drawing.box("via.drawing", Box(via_x, centre - VIA // 2, via_x + VIA, centre - VIA // 2 + VIA))
        return drawing.box("met1.drawing", via.grow(RULES["via.4a"], RULES["via.5a"]))

    # via1 on each column of a net over the devices, and a riser from each of its gate pads
    for net, start in rises:
        if net in over and id(start) not in pad_boxes:
            landing_at(snap_down((start.x1 + start.x2) // 2), over[net][0])
    for net in over:
        for pad in pads.get(net, []):
            for gate in risers(pad, matched):
                box = pad.box
                if gate is not pad.gate:
                    mcons = cut_array(drawing, "mcon.drawing", Box(gate.x1, pad.bar.y1, gate.x2, pad.bar.y2),
                                      RULES["ct.1"], RULES["ct.2"], RULES["m1.5"], 0)
                    box = drawing.box("met1.drawing", mcons.grow(RULES["m1.5"], RULES["m1.4"]))
                landing = landing_at(snap_down((gate.x1 + gate.x2) // 2), over[net][0])
                drawing.box("met1.drawing", Box(landing.x1, min(landing.y1, box.y1), landing.x2,
                                                max(landing.y2, box.y2)))
    pads_and_columns = rises
    rises = [(net, start) for net, start in rises if net not in over]

    # channels above and below everything drawn so far
    ends = {}
    for net, start in rises:
        via_x = snap_down(snap_down((start.x1 + start.x2) // 2) - VIA // 2)
        ends[net] = max(ends.get(net, left), via_x + VIA + RULES["m2.5"])
    for index, net in enumerate([net for net in channels.get("top", []) if net not in over]):
        y1 = top + density.channel_clearance + index * track_pitch
        tracks[net] = ("top", Box(left, y1, ends[net] if trim and net in ends else right, y1 + track_width))
    for index, net in enumerate([net for net in channels.get("bottom", []) if net not in over]):
        y2 = bottom - density.channel_clearance - index * track_pitch
        tracks[net] = ("bottom", Box(left, y2 - track_width, ends[net] if trim and net in ends else right, y2))
    for net, (side, track) in tracks.items():
        if side != "over":
            drawing.box("met2.drawing", track)

    # met1 lanes outside the tracks, one a side, m1.2 clear of the via1 landings on the tracks.
    # A gate longer than 3 um rises to its track as wide metal, which needs m1.3b instead.
    lane_boxes = {}
    overhang = max(0, RULES["via.5a"] - (track_width - VIA) // 2)
    for side in ("top", "bottom"):
        wide = any(start.x2 - start.x1 > RULES["m1.3a"] for net, start in pads_and_columns
                   if side_of.get(net) == side and net not in lanes.get(side, []))
        lane_gap = (RULES["m1.3b"] if wide else RULES["m1.2"]) + overhang
        outer = [track for where, track in tracks.values() if where == side]
        if side == "top":
            y1 = max([track.y2 for track in outer] + [top]) + lane_gap
            level = (y1, y1 + LANE_WIDTH)
        else:
            y2 = min([track.y1 for track in outer] + [bottom]) - lane_gap
            level = (y2 - LANE_WIDTH, y2)
        for net in [net for net in lanes.get(side, []) if net not in over]:
            own = [box for name, box in rises if name == net]
            if not own:
                raise ValueError(f"local net {net} has nothing in the row")
            lane = Box(min(box.x1 for box in own), level[0], max(box.x2 for box in own), level[1])
            for other, placed_lane in lane_boxes.items():
                if placed_lane.y1 == lane.y1 and _overlaps(placed_lane, lane.x1, lane.x2, RULES["m1.2"]):
                    raise ValueError(f"local nets {other} and {net} overlap on the {side} lane")
            lane_boxes[net] = drawing.box("met1.drawing", lane)

    # risers with their via1 on the track, or up to their lane
    for net, start in rises:
        if net in lane_boxes:
            lane = lane_boxes[net]
            riser = (Box(start.x1, start.y1, start.x2, lane.y2) if side_of[net] == "top"
                     else Box(start.x1, lane.y1, start.x2, start.y2))
            drawing.box("met1.drawing", riser)
            continue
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
    content = Box(left, bottom, right, top)
    opening = content.grow(RING_FROM_CONTENT)
    for diffusion in diffusions:
        opening = opening.union(diffusion.grow(RING_FROM_DIFFUSION))
    devices_only = opening
    for box in [track for _, track in tracks.values()] + list(lane_boxes.values()):
        content = content.union(box)
        opening = opening.union(box.grow(density.ring_clearance))
    boxes = ring_boxes(opening)
    if not sides:
        boxes = boxes[:2]
    body = BODY[kind]
    ring = draw_taps(drawing, boxes, body, closed=True)
    outline = opening.grow(boxes[0].height)

    # body columns straight up or down to the ring, clear of the lanes on that side
    for net, start in rail_rises:
        for side, band in (("top", ring[1]), ("bottom", ring[0])):
            crossed = [lane for name, lane in lane_boxes.items()
                       if side_of[name] == side and _overlaps(lane, start.x1, start.x2, RULES["m1.2"])]
            if not crossed:
                break
        else:
            raise ValueError(f"a column of {net} at x = {start.x1} nm is walled in by lanes on both sides")
        riser = (Box(start.x1, start.y1, start.x2, band.y2) if side == "top"
                 else Box(start.x1, band.y1, start.x2, start.y2))
        drawing.box("met1.drawing", riser)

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
        reach_box = content.union(spread).grow(STYLE["well_distance"])
        well = reach_box.union(outline.grow(RULES["difftap.19"]))
        drawing.box("nwell.drawing", well)
        drawing.box("hvi.drawing", well)

    gates_of, members = {}, {}
    for item in placed:
        for name, gate in item.gates:
            gates_of.setdefault(name, []).append(gate)
    for name, group in matched_devices(placed, groups, set(bare)).items():
        members.setdefault(group, []).append(name)
    return Row({net: track for net, (_, track) in tracks.items()}, ring, list(devices.values()), spans,
               opening, lane_boxes, sorted(over), gates_of, members, opening.height - devices_only.height)


def draw_cell(name, kind, model, segments, channels, ports, body_net="B"):
    """A cell of one row, its pins on their tracks and the body pin on the ring."""
    drawing = Drawing(name)
    row = draw_row(drawing, kind, model, segments, channels, body_net)
    for net in ports:
        if net == body_net:
            drawing.pin("met1", net, row.ring[0])
        else:
            drawing.pin("met2", net, row.tracks[net])
    return Cell(drawing, Subcircuit(name, tuple(ports), row.devices), row)


def metal_share(metal, gates):
    """Share of the summed area of the gate boxes that a klayout.db region of metal covers."""
    area = sum(box.width * box.height for box in gates)
    if area <= 0:
        raise ValueError("no gate area to cover")
    region = kdb.Region()
    for box in gates:
        region.insert(kdb.Box(box.x1, box.y1, box.x2, box.y2))
    return (region.merged() & metal.merged()).area() / area


def unequal_groups(metal, gates, groups, tolerance=0.001):
    """Matched groups whose devices differ in the share of their gate area under the metal.

    gates maps each device to its gate boxes and groups maps a group to its
    devices. Returns each failing group with the share of each device.
    """
    found = {}
    for group, members in groups.items():
        if len(members) < 2:
            raise ValueError(f"group {group} has {len(members)} device, not two or more")
        missing = [name for name in members if not gates.get(name)]
        if missing:
            raise ValueError(f"group {group}: no gates of {', '.join(missing)}")
        shares = {name: metal_share(metal, gates[name]) for name in members}
        if max(shares.values()) - min(shares.values()) > tolerance:
            found[group] = shares
    return found
