"""Row drawer tests"""

import pytest

from sanecells.draw import Drawing
from sanecells.primitives.row import (Transistor, _palindrome, centroid_fingers,
                                      common_source_segment, draw_row, plain_segment)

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
