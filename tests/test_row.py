"""Row drawer tests"""

import klayout.db as kdb
import pytest

from sanecells.draw import Drawing
from sanecells.build import CELLS
from sanecells.primitives.mirror import draw_mirror, mirror
from sanecells.primitives.pair import draw_pair, pair
from sanecells.primitives.row import (GAP, TRACK_WIDTH, Density, Transistor, _palindrome, capacity,
                                      centroid_fingers, common_source_segment, draw_row, dummy_width,
                                      joined_segment, landing_window, metal_share, plain_segment,
                                      shared_segment, strap_span, unequal_groups)
from sanecells.primitives.tracks import draw_tracks
from sanecells.primitives.ties import TAP_WIDTH
from sanecells.rules import RULES

CHANNELS_ONLY = Density(over_devices=False)

COUNTS = [(2, 2), (4, 4), (6, 6), (2, 4), (2, 6), (4, 8), (2, 10), (8, 8)]


def centroid(order, label):
    places = [index for index, name in enumerate(order) if name == label]
    return sum(places) / len(places)


def test_two_by_two_is_abba():
    assert centroid_fingers("A", "B", 2, 2) == (list("ABBA"), False)


def test_four_by_four_interleaves():
    assert centroid_fingers("A", "B", 4, 4) == (list("ABBAABBA"), False)


@pytest.mark.parametrize("counts", COUNTS)
def test_order_is_symmetric_and_keeps_counts(counts):
    order, _ = centroid_fingers("A", "B", *counts)
    print(f"{counts}: {''.join(order)}")
    assert order == order[::-1]
    assert (order.count("A"), order.count("B")) == counts
    assert centroid(order, "A") == centroid(order, "B")


@pytest.mark.parametrize("counts", [(2, 4), (2, 6), (4, 8)])
def test_unequal_counts_in_either_order(counts):
    forward, ends = centroid_fingers("A", "B", *counts)
    backward, ends_back = centroid_fingers("A", "B", *counts[::-1])
    swapped = ["A" if name == "B" else "B" for name in forward]
    assert backward == swapped and ends == ends_back


def test_two_odd_counts_make_no_palindrome():
    assert _palindrome({"A": 1, "B": 3}) is None
    assert _palindrome({"A": 1, "B": 2}) == ["B", "A", "B"]


@pytest.mark.parametrize("counts", COUNTS)
def test_columns_alternate_source_and_drain(counts):
    first = Transistor("MA", "DA", "GA", "S")
    second = Transistor("MB", "DB", "GB", "S")
    segment = common_source_segment(first, second, 1000, 625, "pair", counts)
    sources = [net == "S" for net in segment.columns]
    assert all(a != b for a, b in zip(sources, sources[1:]))
    for i, name in enumerate(segment.fingers):
        own = segment.transistors[name]
        assert {segment.columns[i], segment.columns[i + 1]} == {own.drain, own.source}


def test_common_source_segment_needs_one_source():
    with pytest.raises(ValueError, match="one source net"):
        common_source_segment(Transistor("MA", "DA", "GA", "S"), Transistor("MB", "DB", "GB", "T"),
                              1000, 625, "pair", (2, 2))


def test_plain_segment_has_sources_outside():
    segment = plain_segment(Transistor("M", "D", "G", "S"), 1000, 500, "digital", 4)
    assert segment.columns == ["S", "D", "S", "D", "S"]


def test_net_without_track_is_refused():
    segment = plain_segment(Transistor("M", "D", "G", "S"), 1000, 500, "digital", 2)
    with pytest.raises(ValueError, match="no routing track"):
        draw_row(Drawing("x"), "nfet", "model", [segment], {"top": ["G", "D"], "bottom": []})


def test_two_gate_nets_on_one_side_are_refused():
    segment = common_source_segment(Transistor("MA", "DA", "GA", "S"),
                                    Transistor("MB", "DB", "GB", "S"), 1000, 625, "pair", (2, 2))
    with pytest.raises(ValueError, match="two gate nets"):
        draw_row(Drawing("x"), "nfet", "model", [segment],
                 {"top": ["GA", "GB", "DA"], "bottom": ["DB", "S"]})


def test_sources_at_the_ends_break_a_tie():
    # BAABBBBAAB has as many changes, but drains at both ends
    assert centroid_fingers("A", "B", 4, 6) == (list("BBAABBAABB"), True)


@pytest.mark.parametrize("counts", [(3, 3), (0, 2), (2, 0), (1, 1)])
def test_odd_or_missing_finger_counts_are_refused(counts):
    with pytest.raises(ValueError, match="cannot share drains"):
        centroid_fingers("A", "B", *counts)


def stripes(drawing):
    """Poly stripes on field oxide that span a diffusion's whole height, left to right."""
    poly = drawing.region("poly.drawing").merged()
    field = poly - drawing.region("diff.drawing")
    return sorted((box.bbox().left, box.bbox().right) for box in field.each()
                  if box.bbox().bottom < 0 and box.bbox().top > 500)


def digital(name, drain):
    return plain_segment(Transistor(name, drain, "G" + name, "S"), 1000, 500, "digital", 2)


def test_plain_segment_can_put_its_drain_outside():
    segment = plain_segment(Transistor("M", "D", "G", "S"), 1000, 500, "digital", 4, ends="D")
    assert segment.columns == ["D", "S", "D", "S", "D"]
    with pytest.raises(ValueError, match="no terminal on X"):
        plain_segment(Transistor("M", "D", "G", "S"), 1000, 500, "digital", 2, ends="X")


def test_series_devices_join_on_their_common_net():
    first = plain_segment(Transistor("M1", "A", "G", "B"), 4000, 2000, "mirror", 2, ends="B")
    second = plain_segment(Transistor("M2", "B", "G", "C"), 4000, 2000, "mirror", 2, ends="B")
    joined = joined_segment([first, second])
    assert joined.columns == ["B", "A", "B", "C", "B"]
    assert joined.fingers == ["M1", "M1", "M2", "M2"]


@pytest.mark.parametrize("width, start, message", [(4000, "C", "start on C"), (3000, "B", "differ")])
def test_a_join_of_unlike_sizes_or_apart_nets_is_refused(width, start, message):
    first = plain_segment(Transistor("M1", "A", "G", "B"), 4000, 2000, "mirror", 2, ends="B")
    second = plain_segment(Transistor("M2", "B", "G", "C"), width, 2000, "mirror", 2, ends=start)
    with pytest.raises(ValueError, match=message):
        joined_segment([first, second])


@pytest.mark.parametrize("role, length, narrow, expected", [
    ("hold", 2000, True, 500), ("hold", 2000, False, 2000), ("mirror", 2000, True, 2000),
    ("bias", 6000, True, 2000), ("digital", 500, True, 500), ("cascode", 1000, True, 1000)])
def test_dummy_width_follows_the_role(role, length, narrow, expected):
    segment = plain_segment(Transistor("M", "D", "G", "S"), 1000, length, role, 2)
    assert dummy_width("nfet", segment, narrow) == expected


@pytest.mark.parametrize("order", [("digital", "digital"), ("digital", "mirror"), ("mirror", "digital")])
def test_neighbours_share_a_stripe_only_of_one_width(order):
    segments = []
    for index, role in enumerate(order):
        length = 500 if role == "digital" else 2000
        segments.append(plain_segment(Transistor(f"M{index}", f"D{index}", "G", "S"), 1000, length, role, 2))
    drawing = Drawing("x")
    draw_row(drawing, "nfet", "model", segments, {"top": ["G", "D0", "D1"], "bottom": ["S"]})
    found = stripes(drawing)
    print(f"{order}: stripes {found}")
    assert len(found) == (3 if order[0] == order[1] else 4)


def test_shared_stripes_can_be_switched_off():
    drawing = Drawing("x")
    draw_row(drawing, "nfet", "model", [digital("M0", "D0"), digital("M1", "D1")],
             {"top": ["GM0", "GM1", "D0", "D1"], "bottom": ["S"]}, density=Density(shared_dummies=False))
    assert len(stripes(drawing)) == 4


def test_two_gate_nets_side_by_side_share_one_side():
    segment = joined_segment([digital("M0", "D0"), digital("M1", "D1")])
    drawing = Drawing("x")
    draw_row(drawing, "nfet", "model", [segment], {"top": ["GM0", "GM1", "D0", "D1"], "bottom": ["S"]})
    bars = [box.bbox() for box in drawing.region("poly.drawing").merged().each()]
    print(f"poly pieces {len(bars)}")
    assert len(bars) == 4


def met1_piece(drawing, box):
    """The merged met1 polygon that holds a box."""
    region = drawing.region("met1.drawing").merged()
    probe = kdb.Region(kdb.Box(box.x1, box.y1, box.x2, box.y2))
    pieces = region.interacting(probe)
    assert pieces.count() == 1
    return pieces


def test_body_columns_rise_to_the_ring_without_a_track():
    segment = plain_segment(Transistor("M", "D", "G", "B"), 1000, 500, "digital", 2)
    drawing = Drawing("x")
    row = draw_row(drawing, "nfet", "model", [segment], {"top": ["G", "D"], "bottom": []}, body_net="B")
    assert "B" not in row.tracks
    piece = met1_piece(drawing, row.ring[1])
    diffusion = drawing.region("diff.drawing").bbox()
    outer = kdb.Region(kdb.Box(diffusion.left, 0, diffusion.left + 300, 500))
    assert not piece.interacting(outer).is_empty()


def test_local_nets_share_a_lane_side_by_side():
    first = plain_segment(Transistor("M1", "A", "G", "S"), 1000, 500, "digital", 2, ends="A")
    second = plain_segment(Transistor("M2", "C", "G", "S"), 1000, 500, "digital", 2, ends="C")
    drawing = Drawing("x")
    row = draw_row(drawing, "nfet", "model", [first, second], {"top": ["G", "S"], "bottom": []},
                   lanes={"bottom": ["A", "C"]}, density=CHANNELS_ONLY)
    assert set(row.lanes) == {"A", "C"} and not (set(row.lanes) & set(row.tracks))
    assert row.lanes["A"].y1 == row.lanes["C"].y1
    assert row.lanes["A"].x2 < row.lanes["C"].x1


def lane_clearance(length, density=CHANNELS_ONLY):
    """Height of the lane of A over the met1 below it, for a device of a gate length whose gate rises above."""
    segment = plain_segment(Transistor("M1", "A", "G", "S"), 1000, length, "bias", 4)
    drawing = Drawing("x")
    row = draw_row(drawing, "pfet", "model", [segment], {"top": ["G"], "bottom": ["S"]}, lanes={"top": ["A"]},
                   density=density)
    lane = row.lanes["A"]
    others = drawing.region("met1.drawing").merged().not_interacting(
        kdb.Region(kdb.Box(lane.x1, lane.y1, lane.x2, lane.y2)))
    below = [piece.bbox() for piece in others.each() if piece.bbox().top <= lane.y1]
    return lane.y1 - max(box.top for box in below)


# The rise is the bar's met1, which grows by a contact pitch: 2810 nm at a 3160 nm gate, 3170 nm at 3170 nm
@pytest.mark.parametrize("length, wide", [(6000, True), (3170, True), (3160, False), (2000, False)])
@pytest.mark.parametrize("density", [CHANNELS_ONLY, Density()], ids=["channels", "over devices"])
def test_lane_keeps_wide_metal_spacing_from_a_long_gate_rise(length, wide, density):
    space = lane_clearance(length, density)
    print(f"lane {space} nm from the met1 below it, gate {length} nm long")
    assert space >= RULES["m1.2"]
    assert (space >= RULES["m1.3b"]) == wide


def test_overlapping_local_nets_on_one_side_are_refused():
    first = plain_segment(Transistor("M1", "A", "G", "S"), 1000, 500, "digital", 2, ends="A")
    second = plain_segment(Transistor("M2", "A", "G", "C"), 1000, 500, "digital", 2, ends="A")
    segment = joined_segment([plain_segment(Transistor("M0", "C", "G", "A"), 1000, 500, "digital", 2,
                                            ends="A"), first, second])
    with pytest.raises(ValueError, match="overlap on the bottom lane"):
        draw_row(Drawing("x"), "nfet", "model", [segment], {"top": ["G"], "bottom": []},
                 lanes={"bottom": ["A", "C", "S"]}, density=CHANNELS_ONLY)


def test_body_column_between_lanes_on_both_sides_is_refused():
    segment = joined_segment([
        plain_segment(Transistor("M1", "A", "G", "C"), 1000, 500, "digital", 2),
        plain_segment(Transistor("M2", "B", "G", "C"), 1000, 500, "digital", 2),
        plain_segment(Transistor("M3", "A", "G", "C"), 1000, 500, "digital", 2)])
    assert segment.columns == ["C", "A", "C", "B", "C", "A", "C"]
    with pytest.raises(ValueError, match="walled in"):
        draw_row(Drawing("x"), "nfet", "model", [segment], {"top": ["G"], "bottom": []},
                 body_net="B", lanes={"top": ["A"], "bottom": ["C"]}, density=CHANNELS_ONLY)


def test_row_outline_matches_a_hand_figure():
    # by hand: two 4 um fingers at 4F with 2 um dummies one gap apart, the ring 200 nm outside them;
    # above the diffusion the gate bar (155 nm clear, 330 nm high) and the 260 nm G and D tracks
    # 200 nm clear, below it the poly end cap and the S track, and 410 nm of tap on every side
    segment = plain_segment(Transistor("M", "D", "G", "S"), 4000, 2000, "mirror", 2)
    drawing = Drawing("x")
    row = draw_row(drawing, "nfet", "model", [segment], {"top": ["G", "D"], "bottom": ["S"]},
                   density=CHANNELS_ONLY)
    outer = row.opening.grow(TAP_WIDTH)
    width = 2 * 2000 + 2 * 2000 + 3 * GAP + 2 * 200 + 2 * TAP_WIDTH
    height = (4000 + 155 + 330 + 200 + 2 * 260 + 140 + 200) + (130 + 200 + 260 + 200) + 2 * TAP_WIDTH
    print(f"outline {outer.width} x {outer.height} nm, hand {width} x {height} nm")
    assert (outer.width, outer.height) == (width, height)

    # without tracks the ring would sit 200 nm above the bar and 370 nm (the diffusion's own
    # clearance) below the diffusion, so the channels add 2 x 260 + 140 + 200 above and
    # 130 + 200 + 260 + 200 - 370 below
    channel = (2 * 260 + 140 + 200) + (130 + 200 + 260 + 200 - 370)
    print(f"channel {row.channel} nm, hand {channel} nm")
    assert row.channel == channel


def test_row_outline_over_the_devices_matches_a_hand_figure():
    # by hand: as above, with G, D and S over the 4 um fingers, so the ring sits 200 nm above the
    # gate bar and 370 nm below the diffusion, and the row has no channel
    segment = plain_segment(Transistor("M", "D", "G", "S"), 4000, 2000, "mirror", 2)
    row = draw_row(Drawing("x"), "nfet", "model", [segment], {"top": ["G", "D"], "bottom": ["S"]})
    outer = row.opening.grow(TAP_WIDTH)
    height = (4000 + 155 + 330 + 200) + 370 + 2 * TAP_WIDTH
    print(f"outline height {outer.height} nm, hand {height} nm, over {row.over}")
    assert sorted(row.over) == ["D", "G", "S"]
    assert (outer.height, row.channel) == (height, 0)


def test_shared_segment_puts_each_device_in_drain_sharing_pairs():
    first, second = Transistor("MA", "DA", "G", "S"), Transistor("MB", "DB", "G", "S")
    segment = shared_segment([first, second], [2, 4], 4000, 2000, "mirror")
    assert segment.fingers == ["MA", "MA", "MB", "MB", "MB", "MB"]
    assert segment.columns == ["S", "DA", "S", "DB", "S", "DB", "S"]


@pytest.mark.parametrize("fingers, source, message", [((3, 2), "S", "not an even count"),
                                                      ((2, 2), "T", "does not share the source")])
def test_shared_segment_refuses_odd_fingers_and_a_foreign_source(fingers, source, message):
    first, second = Transistor("MA", "DA", "G", "S"), Transistor("MB", "DB", "G", source)
    with pytest.raises(ValueError, match=message):
        shared_segment([first, second], list(fingers), 4000, 2000, "mirror")


def test_a_joined_segment_keeps_the_groups_of_its_parts():
    first = common_source_segment(Transistor("MA", "DA", "G", "S"), Transistor("MB", "DB", "G", "S"),
                                  1000, 2000, "mirror", (2, 2))
    second = common_source_segment(Transistor("MC", "DA", "H", "S"), Transistor("MD", "DD", "H", "S"),
                                   1000, 2000, "mirror", (2, 2))
    segment = joined_segment([first, second])
    assert segment.groups == {"MA": "MA+MB", "MB": "MA+MB", "MC": "MC+MD", "MD": "MC+MD"}


# Tracks over the devices

def test_strap_span_is_the_drawn_column_strap():
    segment = plain_segment(Transistor("M", "D", "G", "S"), 1920, 500, "digital", 2)
    drawing = Drawing("x")
    draw_row(drawing, "nfet", "model", [segment], {"top": ["G", "D"], "bottom": ["S"]}, density=CHANNELS_ONLY)
    diffusion = drawing.region("diff.drawing").bbox()
    mcon = drawing.region("mcon.drawing") & kdb.Region(kdb.Box(diffusion.left, 0, diffusion.right, 1920))
    column = mcon.bbox()
    assert strap_span(1920) == (column.bottom - RULES["m1.5"], column.top + RULES["m1.5"])


@pytest.mark.parametrize("width, tracks", [(420, 1), (500, 1), (1000, 2), (1915, 4), (1920, 5), (2000, 5)])
def test_capacity_matches_a_hand_count(width, tracks):
    # by hand: via1 landings 320 nm tall on a pitch of 260 + 140 nm, from the bottom of the window
    # (the strap or the diffusion, whichever reaches lower) to its top
    low, high = landing_window(width)
    room = high - low - 320
    hand = room // 400 + 1 if room >= 0 else 0
    print(f"{width} nm: window {low} to {high} nm, {capacity(width)} tracks, {hand} by hand")
    assert capacity(width) == hand == tracks


def shared_row(count, width=2000, density=Density()):
    """Devices with one gate and one source and a drain each, every track across the whole row."""
    transistors = [Transistor(f"M{index}", f"D{index}", "G", "S") for index in range(count)]
    segment = shared_segment(transistors, [2] * count, width, 2000, "mirror")
    channels = {"top": ["G"] + [transistor.drain for transistor in transistors], "bottom": ["S"]}
    drawing = Drawing("x")
    return drawing, draw_row(drawing, "nfet", "model", [segment], channels, density=density)


def outside(row, width):
    return sorted(net for net, track in row.tracks.items() if track.y2 <= 0 or track.y1 >= width)


def test_nets_that_fit_over_the_devices_draw_no_channel_track():
    count = capacity(2000) - 2
    _, row = shared_row(count)
    print(f"{count + 2} nets over {capacity(2000)} slots: over {row.over}")
    assert len(row.over) == count + 2
    assert outside(row, 2000) == []


def test_one_net_more_than_fits_draws_exactly_one_channel_track():
    count = capacity(2000) - 1
    _, row = shared_row(count)
    print(f"{count + 2} nets over {capacity(2000)} slots: channel {outside(row, 2000)}")
    assert len(row.over) == capacity(2000)
    assert len(outside(row, 2000)) == 1


def test_channels_only_keeps_every_track_outside():
    _, row = shared_row(2, density=CHANNELS_ONLY)
    assert row.over == [] and len(outside(row, 2000)) == 4


def unequal_row(order, bare=()):
    """A 2 um and a 0.5 um device side by side, each track from the left end to its last via1."""
    devices = {"wide": (Transistor("MW", "DW", "GW", "S"), 2000), "narrow": (Transistor("MN", "DN", "GN", "S"), 500)}
    segments = [plain_segment(devices[name][0], devices[name][1], 500, "digital", 2) for name in order]
    drawing = Drawing("x")
    row = draw_row(drawing, "nfet", "model", segments, {"top": ["GW", "DW", "GN", "DN"], "bottom": ["S"]},
                   trim=True, bare=bare)
    return drawing, row


@pytest.mark.parametrize("order, count", [(("wide", "narrow"), 3), (("narrow", "wide"), 1)])
def test_capacity_is_taken_over_the_narrowest_device_that_a_track_crosses(order, count):
    _, row = unequal_row(order)
    narrow = row.gates["MN"][0]
    crossing = [net for net in row.over if row.tracks[net].x1 < narrow.x2 and narrow.x1 < row.tracks[net].x2]
    print(f"{' then '.join(order)}: over {row.over}, over the narrow device {crossing}")
    assert len(row.over) == count
    assert len(crossing) == capacity(500)


@pytest.mark.parametrize("order, over", [(("wide", "narrow"), ["DW", "GW"]), (("narrow", "wide"), [])])
def test_a_bare_device_carries_no_track(order, over):
    drawing, row = unequal_row(order, bare=("MN",))
    print(f"{' then '.join(order)}: over {row.over}")
    assert row.over == over
    assert metal_share(drawing.region("met2.drawing"), row.gates["MN"]) == 0


def test_a_track_that_enters_a_group_spans_the_whole_group():
    pair_segment = common_source_segment(Transistor("MA", "DA", "GA", "S"), Transistor("MB", "DB", "GB", "S"),
                                         2000, 625, "pair", (4, 4))
    drawing = Drawing("x")
    row = draw_row(drawing, "nfet", "model", [pair_segment], {"top": ["GA", "DA"], "bottom": ["GB", "DB", "S"]},
                   trim=True)
    right = max(gate.x2 for name in ("MA", "MB") for gate in row.gates[name])
    print(f"over {row.over}; group ends at {right} nm, tracks end at "
          f"{ {net: row.tracks[net].x2 for net in row.over} }")
    assert set(row.over) == {"DA", "DB", "S"}
    assert all(row.tracks[net].x2 >= right for net in row.over)


def test_a_pair_takes_no_gate_riser_because_its_halves_have_two_gate_nets():
    cell = draw_pair("nfet", 4.5, 4)
    assert set(cell.row.over) == {"DA", "DB", "S"}
    assert metal_share(cell.drawing.region("met1.drawing"), cell.row.gates["MA"] + cell.row.gates["MB"]) == 0


@pytest.mark.parametrize("risers, over", [(True, True), (False, False)])
def test_a_mirror_on_one_gate_net_takes_a_riser_over_every_gate(risers, over):
    mirror_segment = common_source_segment(Transistor("M1", "SIN", "IN", "S"), Transistor("M2", "SOUT", "IN", "S"),
                                           2000, 2000, "mirror", (2, 4))
    drawing = Drawing("x")
    row = draw_row(drawing, "nfet", "model", [mirror_segment], {"top": ["IN", "SIN"], "bottom": ["SOUT", "S"]},
                   density=Density(risers_over_groups=risers))
    metal = drawing.region("met1.drawing")
    shares = [metal_share(metal, [gate]) for name in ("M1", "M2") for gate in row.gates[name]]
    print(f"risers over groups {risers}: over {row.over}, met1 over each gate {[round(s, 3) for s in shares]}")
    assert ("IN" in row.over) == over
    assert len(set(round(share, 6) for share in shares)) == 1
    assert (shares[0] > 0) == over


LIBRARY_GROUPS = sorted(name for name, (generator, _) in CELLS.items() if generator in (pair, mirror))


@pytest.mark.parametrize("name", LIBRARY_GROUPS)
def test_metal_over_the_halves_of_every_library_pair_and_mirror_is_equal(name):
    generator, params = CELLS[name]
    cell = (draw_pair if generator is pair else draw_mirror)(name=name, **params)
    assert cell.row.groups
    for layer in ("met1.drawing", "met2.drawing"):
        metal = cell.drawing.region(layer)
        shares = {group: [round(metal_share(metal, cell.row.gates[device]), 4) for device in members]
                  for group, members in cell.row.groups.items()}
        print(f"{name} {layer}: {shares}")
        assert unequal_groups(metal, cell.row.gates, cell.row.groups) == {}


@pytest.mark.parametrize("half", ["MA", "MB"])
def test_a_track_over_one_half_only_is_found(half):
    cell = draw_pair("nfet", 4.5, 4)
    gate = cell.row.gates[half][0]
    metal = cell.drawing.region("met2.drawing")
    metal.insert(kdb.Box(gate.x1, gate.y1 + 1000, gate.x2, gate.y1 + 1000 + TRACK_WIDTH))
    found = unequal_groups(metal, cell.row.gates, cell.row.groups)
    print(f"extra met2 over {half}: {found}")
    assert list(found) == ["MA+MB"]
    shares = found["MA+MB"]
    assert max(shares, key=shares.get) == half


def test_a_share_just_past_the_tolerance_is_found():
    cell = draw_pair("nfet", 4.5, 4)
    gates = cell.row.gates["MA"]
    gate = gates[0]
    area = sum(box.width * box.height for box in gates)
    for share, expected in ((0.0009, []), (0.0011, ["MA+MB"])):
        height = round(share * area / gate.width)
        trial = cell.drawing.region("met2.drawing").dup()
        trial.insert(kdb.Box(gate.x1, gate.y1, gate.x2, gate.y1 + height))
        found = unequal_groups(trial, cell.row.gates, cell.row.groups)
        print(f"met2 over {share:.2%} of MA: {found}")
        assert list(found) == expected


@pytest.mark.parametrize("groups, message", [({"A": ["MA"]}, "not two or more"),
                                             ({"A": ["MA", "MX"]}, "no gates of MX")])
def test_a_garbled_group_is_refused(groups, message):
    cell = draw_pair("nfet", 4.5, 4)
    with pytest.raises(ValueError, match=message):
        unequal_groups(cell.drawing.region("met2.drawing"), cell.row.gates, groups)


@pytest.mark.parametrize("device", ["nfet", "pfet"])
def test_tracks_limit_cell_fills_every_slot(device):
    cell = draw_tracks(device, 1.92)
    print(f"{cell.name}: over {cell.row.over}")
    assert len(cell.row.over) == capacity(1920) and outside(cell.row, 1920) == []
    assert len(draw_tracks(device, 1.915).row.over) == capacity(1915)
