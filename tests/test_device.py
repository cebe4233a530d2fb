"""Device generator tests"""

from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb
import pytest

from sanecells.primitives import ParameterError
from sanecells.primitives.device import device

MODELS = {"nfet": "sky130_fd_pr__nfet_g5v0d10v5", "pfet": "sky130_fd_pr__pfet_g5v0d10v5"}

# Role lengths at F = 500 nm
LENGTH_NM = {"digital": 500, "pair": 625, "cascode": 1000, "mirror": 2000, "bias": 6000}

# 2 x (licon.11 + licon.1 + licon.5c), on grid already
EXTENSION_NM = 570
DUMMY_SPACE_NM = 75
END_CAP_NM = 130
WELL_DISTANCE_NM = 2000

WIDTH_UM = 1.5
SWEEP = [(kind, fingers, role)
         for kind in ("nfet", "pfet") for fingers in (2, 4, 6) for role in LENGTH_NM]

sweep = pytest.mark.parametrize("kind, fingers, role", SWEEP)
pfet_sweep = pytest.mark.parametrize("kind, fingers, role", [c for c in SWEEP if c[0] == "pfet"])


@dataclass
class Built:
    kind: str
    fingers: int
    role: str
    root: Path
    name: str
    view: object

    @property
    def diffusion(self):
        return self.view.region("diff")

    @property
    def poly(self):
        return self.view.region("poly")

    @property
    def gates(self):
        return [polygon for polygon in (self.poly & self.diffusion).merged().each()]


def outer_boxes(boxes):
    """Leftmost and rightmost of some boxes."""
    ordered = sorted(boxes, key=lambda box: box.left)
    return ordered[0], ordered[-1]


def extensions(diffusion, gates):
    """Diffusion beyond the outer gates, left end and right end."""
    first, last = outer_boxes(gates)
    return first.left - diffusion.left, diffusion.right - last.right


def subcircuit(path):
    """Header words, then terminals, model and parameters of the one device."""
    lines = [line.split() for line in path.read_text().splitlines()
             if line.strip() and not line.startswith("*")]
    header, instance = lines[0], lines[1]
    params = dict(word.split("=", 1) for word in instance[6:])
    return header, instance[1:5], instance[5], params


@pytest.fixture(scope="module")
def build(tmp_path_factory, readback):
    root = tmp_path_factory.mktemp("sweep")
    made = {}

    def build(kind, fingers, role):
        key = (kind, fingers, role)
        if key not in made:
            cell = device(kind, width=WIDTH_UM, fingers=fingers, role=role, root=root)
            view = readback(root / "gds" / f"{cell.name}.gds")
            made[key] = Built(kind, fingers, role, root, cell.name, view)
        return made[key]

    return build


# Helpers

@pytest.mark.parametrize("order", [1, -1])
def test_outer_boxes_in_either_order(order):
    left, right = kdb.Box(500, 0, 1000, 10), kdb.Box(2000, 0, 2300, 10)
    assert outer_boxes([left, right][::order]) == (left, right)


@pytest.mark.parametrize("order", [1, -1])
def test_extensions_of_unequal_ends(order):
    diffusion = kdb.Box(0, 0, 3000, 10)
    gates = [kdb.Box(500, 0, 1000, 10), kdb.Box(2000, 0, 2300, 10)][::order]
    assert extensions(diffusion, gates) == (500, 700)


# Parameter limits

@pytest.mark.parametrize("kind", ["nfet", "pfet"])
@pytest.mark.parametrize("params", [
    {"fingers": 2},
    {"fingers": 4},
    {"width": 0.42},
    {"width": 12.0},
    {"length": 0.625, "role": "pair"},
], ids=["fingers2", "fingers4", "width0.42", "width12.0", "pair0.625"])
def test_limit_just_inside_writes_cell(tmp_path, files_in, kind, params):
    device(kind, name="limit", root=tmp_path, **params)
    assert files_in(tmp_path) == ["gds/limit.gds", "spice/limit.spice"]


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
@pytest.mark.parametrize("params, message", [
    ({"fingers": 1}, "two fingers at least"),
    ({"fingers": 3}, "is odd"),
    ({"width": 0.415}, "under 0.42 um"),
    ({"width": 0.4225}, "not on the 5 nm grid"),
    ({"width": 12.005}, "over 24F = 12.0 um"),
    ({"length": 0.63, "role": "pair"}, "no F multiple"),
    ({"length": 0.625 + 0.01, "role": "pair"}, "no F multiple"),
    ({"length": 1.0, "role": "mirror"}, "does not suit role 'mirror'"),
    ({"role": "follower"}, "unknown role 'follower'"),
], ids=["fingers1", "fingers3", "width0.415", "width0.4225", "width12.005", "length0.63", "length0.635",
        "mirror1.0", "role"])
def test_limit_just_past_writes_nothing(tmp_path, files_in, kind, params, message):
    with pytest.raises(ParameterError, match=message):
        device(kind, name="limit", root=tmp_path, **params)
    assert files_in(tmp_path) == []


def test_unknown_device_writes_nothing(tmp_path, files_in):
    with pytest.raises(ParameterError, match="unknown device 'nfet_nokit'"):
        device("nfet_nokit", name="limit", root=tmp_path)
    assert files_in(tmp_path) == []


def test_pair_length_is_drawn(tmp_path, readback):
    device("nfet", length=0.625, role="pair", name="pair", root=tmp_path)
    view = readback(tmp_path / "gds" / "pair.gds")

    gates = (view.region("poly") & view.region("diff")).merged()
    assert [gate.bbox().width() for gate in gates.each()] == [625, 625]


def test_hold_role_takes_4f(tmp_path):
    print("drawing an nfet of role hold")
    cell = device("nfet", width=0.5, fingers=2, role="hold", name="hold", root=tmp_path)
    _, _, _, params = subcircuit(tmp_path / "spice" / f"{cell.name}.spice")
    assert float(params["l"]) == pytest.approx(2.0)

    with pytest.raises(ParameterError, match="does not suit role 'hold'"):
        device("nfet", width=0.5, fingers=2, length=0.5, role="hold", name="short", root=tmp_path)


def test_cell_goes_to_build_folder_without_root(tmp_path, monkeypatch, files_in):
    monkeypatch.setenv("SANECELLS_BUILD", str(tmp_path / "library"))
    device("pfet", role="digital", name="plain")
    assert files_in(tmp_path / "library") == ["gds/plain.gds", "spice/plain.spice"]


# Drawn rules over the sweep

@sweep
def test_files_are_named_after_cell(build, files_in, kind, fingers, role):
    built = build(kind, fingers, role)
    assert f"gds/{built.name}.gds" in files_in(built.root)
    assert f"spice/{built.name}.spice" in files_in(built.root)


@sweep
def test_subcircuit_ports_and_sizes(build, kind, fingers, role):
    built = build(kind, fingers, role)
    header, terminals, model, params = subcircuit(built.root / "spice" / f"{built.name}.spice")

    assert header == [".subckt", built.name, "D", "G", "S", "B"]
    assert terminals == ["D", "G", "S", "B"]
    assert model == MODELS[kind]
    assert float(params["w"]) == pytest.approx(WIDTH_UM * fingers)
    assert float(params["l"]) == pytest.approx(LENGTH_NM[role] / 1000)
    assert int(params["nf"]) == fingers


@sweep
def test_gate_count_and_length(build, kind, fingers, role):
    gates = build(kind, fingers, role).gates

    assert len(gates) == fingers
    assert all(gate.is_box() for gate in gates)
    assert {gate.bbox().width() for gate in gates} == {LENGTH_NM[role]}


@sweep
def test_gates_run_vertically(build, kind, fingers, role):
    built = build(kind, fingers, role)
    diffusion = built.diffusion.bbox()

    # Check poly across diffusion and both end caps
    for gate in built.gates:
        column = kdb.Region(kdb.Box(gate.bbox().left, diffusion.bottom - END_CAP_NM,
                                    gate.bbox().right, diffusion.top + END_CAP_NM))
        assert (column - built.poly).is_empty()


@sweep
def test_diffusion_extends_past_outer_gates(build, kind, fingers, role):
    built = build(kind, fingers, role)

    assert built.diffusion.merged().count() == 1
    gates = [gate.bbox() for gate in built.gates]
    assert extensions(built.diffusion.bbox(), gates) == (EXTENSION_NM, EXTENSION_NM)


@sweep
def test_dummy_poly_beyond_outer_gates(build, kind, fingers, role):
    built = build(kind, fingers, role)
    field = built.diffusion + built.view.region("tap")
    dummies = built.poly.merged().not_interacting(field)

    assert dummies.count() == 2
    first, last = outer_boxes([gate.bbox() for gate in built.gates])
    left, right = outer_boxes([dummy.bbox() for dummy in dummies.each()])
    assert left.right < first.left
    assert right.left > last.right
    assert dummies.separation_check(built.diffusion, DUMMY_SPACE_NM).is_empty()


@sweep
def test_device_lies_inside_hvi(build, kind, fingers, role):
    built = build(kind, fingers, role)
    drawn = built.diffusion + built.poly + built.view.region("tap")

    assert not built.view.region("hvi").is_empty()
    assert (drawn - built.view.region("hvi")).is_empty()


@pfet_sweep
def test_pfet_well_keeps_its_distance(build, kind, fingers, role):
    built = build(kind, fingers, role)
    well = built.view.region("nwell")
    gates = kdb.Region()
    for gate in built.gates:
        gates.insert(gate)

    assert well.merged().count() == 1
    assert (built.diffusion - well).is_empty()
    assert well.enclosing_check(built.diffusion, WELL_DISTANCE_NM).is_empty()
    assert well.enclosing_check(gates, WELL_DISTANCE_NM).is_empty()


@sweep
def test_tap_has_body_implant_and_well(build, kind, fingers, role):
    view = build(kind, fingers, role).view
    tap = view.region("tap")
    own, other = ("psdm", "nsdm") if kind == "nfet" else ("nsdm", "psdm")

    assert not tap.is_empty()
    assert (tap - view.region(own)).is_empty()
    assert (tap & view.region(other)).is_empty()
    if kind == "nfet":
        assert view.region("nwell").is_empty()
    else:
        assert (tap - view.region("nwell")).is_empty()


@sweep
def test_pins_sit_on_their_metal(build, kind, fingers, role):
    view = build(kind, fingers, role).view
    assert view.strings("met1.label") == ["B"]
    assert view.strings("met2.label") == ["D", "G", "S"]
    for metal, pins in (("met1", "B"), ("met2", "DGS")):
        labels = view.texts(f"{metal}.label")
        for pin in pins:
            assert labels.with_text(pin, False).interacting(view.region(metal)).count() == 1


@sweep
def test_role_label(build, kind, fingers, role):
    assert build(kind, fingers, role).view.strings("role") == [role]


@sweep
def test_drawing_is_on_grid(build, kind, fingers, role):
    view = build(kind, fingers, role).view
    assert view.layout.dbu == pytest.approx(0.001)
    assert view.off_grid() == []


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
@pytest.mark.parametrize("role", ["digital", "pair", "mirror"])
def test_every_met1_piece_meets_its_area(tmp_path, readback, kind, role):
    device(kind, width=0.42, role=role, name="small", root=tmp_path)
    view = readback(tmp_path / "gds" / "small.gds")
    pieces = view.region("met1").merged()
    assert pieces.count() > 0
    assert min(piece.area() for piece in pieces.each()) >= 83000


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_tie_ring_surrounds_diffusion(tmp_path, readback, kind):
    device(kind, width=12.0, fingers=6, role="bias", name="wide", root=tmp_path)
    view = readback(tmp_path / "gds" / "wide.gds")
    tap = view.region("tap").merged()
    diffusion = view.region("diff").bbox()

    # one closed tap ring with the diffusion in its opening
    assert tap.count() == 1
    ring = next(tap.each())
    assert ring.holes() == 1
    opening = kdb.Region(kdb.Polygon(list(ring.each_point_hole(0))))
    assert (kdb.Region(diffusion) - opening).is_empty()

    # farthest diffusion corner to its nearest tap, within the 15 um of LU.2 and LU.3
    corners = [(diffusion.left, diffusion.top), (diffusion.right, diffusion.top),
               (diffusion.center().x, diffusion.top)]
    for x, y in corners:
        probe = kdb.Region(kdb.Box(x - 1, y - 1, x + 1, y + 1))
        assert not (probe.sized(15000) & tap).is_empty()
