"""Layout style rules"""

import math
from dataclasses import dataclass

import klayout.db as kdb

from sanecells.rules import F_QUARTERS, ROLE_LENGTH, RULES, STYLE
from sanecells.style.layout import HORIZONTAL, VERTICAL

NAMES = ["f_lengths", "two_fingers", "one_direction", "dummy_poly", "diffusion_length",
         "well_distance", "ties", "guard_ring"]


@dataclass
class Finding:
    rule: str
    device: str
    measured: str
    limit: str
    place: kdb.Point
    ok: bool
    value: float = None    # nm for a length or distance, a count for fingers

    def line(self):
        verdict = "pass" if self.ok else "FAIL"
        where = f"({self.place.x / 1000:.3f}, {self.place.y / 1000:.3f}) um"
        return f"{verdict} {self.rule} {self.device}: {self.measured}, limit {self.limit}, at {where}"


def um(nm):
    return f"{nm / 1000:.3f} um"


def lengths_of(cell, kind):
    f = cell.f_nm[kind]
    return {name: f * quarters // 4 for name, quarters in F_QUARTERS.items()}


# F lengths
def f_lengths(cell):
    findings = []
    for device in cell.devices:
        allowed = lengths_of(cell, device.kind)
        listed = ", ".join(f"{name} = {um(value)}" for name, value in allowed.items())
        for gate in device.gates:
            place = gate.box.center()
            if not gate.in_hvi:
                findings.append(Finding("f_lengths", device.describe(), "gate outside hvi",
                                        "every gate inside hvi, where 1F is known", place, False))
                continue
            if gate.length is None:
                findings.append(Finding("f_lengths", device.describe(),
                                        "gate is no rectangle with source and drain on two sides",
                                        "one length per gate", place, False))
                continue
            if device.role:
                wanted = allowed[ROLE_LENGTH[device.role]]
                limit = f"{ROLE_LENGTH[device.role]} = {um(wanted)} for role {device.role}"
                ok = gate.length == wanted
            else:
                limit = listed
                ok = gate.length in allowed.values()
            findings.append(Finding("f_lengths", device.describe(), f"L = {um(gate.length)}", limit,
                                    place, ok, gate.length))
    return _fold(findings)


# Two fingers
def two_fingers(cell):
    return [Finding("two_fingers", device.describe(), f"{len(device.gates)} finger(s)",
                    "2 fingers or more", device.place, len(device.gates) >= 2, len(device.gates))
            for device in cell.devices]


def reference_direction(cell):
    """The direction of most gates; vertical on a tie, as the library draws."""
    counts = {VERTICAL: 0, HORIZONTAL: 0}
    for gate in cell.gates:
        if gate.direction:
            counts[gate.direction] += 1
    return HORIZONTAL if counts[HORIZONTAL] > counts[VERTICAL] else VERTICAL


# One direction
def one_direction(cell):
    reference = reference_direction(cell)
    findings = []
    for device in cell.devices:
        turned = [gate for gate in device.gates if gate.direction and gate.direction != reference]
        for gate in turned:
            findings.append(Finding("one_direction", device.describe(), gate.direction,
                                    f"{reference}, as most gates of the cell", gate.box.center(), False))
        if not turned:
            findings.append(Finding("one_direction", device.describe(),
                                    device.gates[0].direction or "unknown", reference,
                                    device.place, True))
    return findings


class Frame:
    """A diffusion turned so that its gates run vertically."""

    def __init__(self, cell, island):
        gates = [gate for gate in cell.gates if gate.island == island and gate.direction]
        self.devices = ", ".join(device.name for device in cell.devices if device.island == island)
        horizontal = sum(gate.direction == HORIZONTAL for gate in gates)
        turn = horizontal * 2 > len(gates) or (horizontal * 2 == len(gates) and
                                               reference_direction(cell) == HORIZONTAL)
        self.trans = kdb.Trans(kdb.Trans.R90 if turn else kdb.Trans.R0)
        self.back = self.trans.inverted()
        self.island = kdb.Region(cell.islands[island]).transformed(self.trans)
        self.outline = self.island.bbox()
        self.field = (cell.poly - cell.diff - cell.tap).transformed(self.trans)
        self.limit = cell.top.bbox().transformed(self.trans)
        upright = HORIZONTAL if turn else VERTICAL
        self.gates = [gate.box.transformed(self.trans) for gate in gates if gate.direction == upright]
        self.source_drain = self.island - kdb.Region(self.gates)

    def place(self, x, y):
        return self.back * kdb.Point(x, y)

    def side(self, sign):
        """The end's side in the cell's own frame."""
        away = self.back * kdb.Vector(sign, 0)
        if away.x:
            return "left" if away.x < 0 else "right"
        return "lower" if away.y < 0 else "upper"

    def ends(self):
        """Gate edges that no other gate faces across a source or drain, with their sign and pitch."""
        for gate in sorted(self.gates, key=lambda box: (box.left, box.bottom)):
            for sign in (-1, 1):
                if not self._inner(gate, sign):
                    yield gate, sign, self._pitch(gate, sign)

    def _inner(self, gate, sign):
        edge = _edge(gate, sign)
        strip = _outward(edge, sign, edge + sign, gate)
        beside = self.source_drain.interacting(kdb.Region(strip))

        # another gate faces this edge across the same source or drain
        faces = kdb.Region([kdb.Box(other.left - 1, other.bottom, other.left, other.top) if sign > 0 else
                            kdb.Box(other.right, other.bottom, other.right + 1, other.top)
                            for other in self.gates if other != gate])
        return not (beside & faces).is_empty()

    def _pitch(self, gate, sign):
        """Least centre distance to a gate on the inner side that shares some width, or the least
        pitch that the rules allow."""
        centre = gate.center().x
        distances = [(other.center().x - centre) * -sign for other in self.gates
                     if other.bottom < gate.top and gate.bottom < other.top and
                     (other.center().x - centre) * -sign > 0]
        if distances:
            return min(distances)
        return gate.width() + STYLE["diffusion_extension"] + RULES["poly.4"]


def _edge(gate, sign):
    return gate.left if sign < 0 else gate.right


def _outward(edge, sign, far, gate):
    """The band from a gate edge out to a far x, across the gate's width."""
    return kdb.Box(far, gate.bottom, edge, gate.top) if sign < 0 else kdb.Box(edge, gate.bottom, far, gate.top)


def _islands_with_gates(cell):
    return sorted({gate.island for gate in cell.gates if gate.direction})


def _uncovered(intervals, low, high):
    """Parts of [low, high] that no interval covers."""
    free, start = [], low
    for left, right in sorted(intervals):
        if left > start:
            free.append((start, min(left, high)))
        start = max(start, right)
        if start >= high:
            break
    if start < high:
        free.append((start, high))
    return [(a, b) for a, b in free if b > a]


def _stripe(frame, gate, sign):
    """Span of the nearest full-width poly stripe on field oxide beyond a gate edge, or None."""
    edge = _edge(gate, sign)
    far = min(frame.limit.left, edge) - 5 if sign < 0 else max(frame.limit.right, edge) + 5
    band = _outward(edge, sign, far, gate)
    gaps = (kdb.Region(band) - frame.field).merged()
    stripes = _uncovered([(gap.bbox().left, gap.bbox().right) for gap in gaps.each()],
                         band.left, band.right)
    if not stripes:
        return None
    return stripes[-1] if sign < 0 else stripes[0]


# Dummy poly
def dummy_poly(cell):
    findings = []
    for island in _islands_with_gates(cell):
        frame = Frame(cell, island)
        for gate, sign, pitch in frame.ends():
            edge = _edge(gate, sign)
            place = frame.place(edge, gate.center().y)
            side = frame.side(sign)
            stripe = _stripe(frame, gate, sign)
            if stripe is None:
                findings.append(Finding("dummy_poly", frame.devices, f"no stripe at the {side} end",
                                        f"a stripe on field oxide across the gate width within {um(pitch)}",
                                        place, False))
                continue
            distance = edge - stripe[0] if sign < 0 else stripe[1] - edge
            findings.append(Finding("dummy_poly", frame.devices,
                                    f"stripe {um(distance)} beyond the {side} gate edge",
                                    f"at most one finger pitch, {um(pitch)}", place,
                                    distance <= pitch, distance))
    return findings


# Diffusion length
def diffusion_length(cell):
    least = STYLE["diffusion_extension"]
    findings = []
    for island in _islands_with_gates(cell):
        frame = Frame(cell, island)
        for gate, sign, _ in frame.ends():
            edge = _edge(gate, sign)
            far = frame.outline.left - 5 if sign < 0 else frame.outline.right + 5
            beyond = kdb.Region(_outward(edge, sign, far, gate)) - frame.island
            extension = min(abs(edge - (polygon.bbox().right if sign < 0 else polygon.bbox().left))
                            for polygon in beyond.each())
            findings.append(Finding("diffusion_length", frame.devices,
                                    f"{um(extension)} beyond the {frame.side(sign)} gate",
                                    f"at least {um(least)}", frame.place(edge, gate.center().y),
                                    extension >= least, extension))
    return findings


def _segment_distance(a, b):
    if a.intersects(b):
        return 0.0
    return min(_point_distance(a.p1, b), _point_distance(a.p2, b),
               _point_distance(b.p1, a), _point_distance(b.p2, a))


def _point_distance(point, edge):
    dx, dy = edge.dx(), edge.dy()
    length = dx * dx + dy * dy
    t = 0.0 if length == 0 else max(0.0, min(1.0, ((point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy) / length))
    return math.hypot(point.x - (edge.p1.x + t * dx), point.y - (edge.p1.y + t * dy))


def polygon_distance(polygon, other):
    """Edge to edge distance of two polygons, zero where they touch or overlap."""
    if not (kdb.Region(polygon) & kdb.Region(other)).is_empty():
        return 0.0
    return edges_distance(polygon, list(other.each_edge()))


def edges_distance(polygon, edges):
    """Least distance from a polygon's edges to some edges."""
    return min((_segment_distance(edge, other) for edge in polygon.each_edge() for other in edges),
               default=math.inf)


# Well distance
def well_distance(cell):
    least = STYLE["well_distance"]
    edges = list(cell.nwell.edges().each())
    findings = []
    for device in cell.devices:
        if not device.matched:
            continue
        island = cell.islands[device.island]
        if not edges:
            findings.append(Finding("well_distance", device.describe(), "no n-well in the cell",
                                    f"at least {um(least)}", device.place, True))
            continue
        distance = edges_distance(island, edges)
        findings.append(Finding("well_distance", device.describe(), f"{um(distance)} to an n-well edge",
                                f"at least {um(least)}", device.place, distance >= least, distance))
    return findings


# Ties
def ties(cell):
    most = STYLE["tie_distance"]
    findings = []
    for device in cell.devices:
        body = "p-tap" if device.kind == "nfet" else "n-tap in its well"
        taps = cell.taps(device)
        island = cell.islands[device.island]
        if not taps:
            findings.append(Finding("ties", device.describe(), f"no {body}", f"within {um(most)}",
                                    device.place, False))
            continue
        distance = min(polygon_distance(island, tap) for tap in taps)
        findings.append(Finding("ties", device.describe(), f"{um(distance)} to the nearest {body}",
                                f"at most {um(most)}", device.place, distance <= most, distance))
    return findings


def _holes(polygon):
    return [kdb.Polygon(list(polygon.each_point_hole(n))) for n in range(polygon.holes())]


# Guard ring
def guard_ring(cell, notes):
    domains = cell.supply_domains()
    if len(domains) < 2:
        named = ", ".join(domains) if domains else "none"
        notes.append(f"guard_ring: not applicable, one supply domain or none (n-well ties: {named})")
        return []
    findings = []
    for device in cell.devices:
        if not device.matched:
            continue
        island = kdb.Region(cell.islands[device.island])
        body = "p-tap" if device.kind == "nfet" else "n-tap"
        enclosed = any((island - kdb.Region(hole)).is_empty()
                       for tap in cell.taps(device) for hole in _holes(tap))
        findings.append(Finding("guard_ring", device.describe(),
                                f"inside a closed {body} ring" if enclosed else f"in no closed {body} ring",
                                f"a closed {body} ring, {len(domains)} supply domains ({', '.join(domains)})",
                                device.place, enclosed))
    return findings


def _fold(findings):
    """One passing finding per device and value, every failing one."""
    kept, seen = [], set()
    for finding in findings:
        key = (finding.device, finding.measured)
        if finding.ok and key in seen:
            continue
        seen.add(key)
        kept.append(finding)
    return kept


def check_all(cell):
    notes = []
    findings = []
    for rule in (f_lengths, two_fingers, one_direction, dummy_poly, diffusion_length,
                 well_distance, ties):
        findings += rule(cell)
    findings += guard_ring(cell, notes)
    return findings, notes
