"""Sizing search with the drawn rows as the cost"""

import json
from pathlib import Path

import pytest

from sanecells.sizing import SizingError
from sanecells.sizing.__main__ import main as sizing_main
from sanecells.sizing.neuron import LIMITS, Design, misses
from sanecells.sizing.search import (KNOBS, MAX_CANDIDATES, Candidate, candidates, choose, order, stack_choice,
                                     tail_choice)

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "build" / "sizing" / "neuron.json"


def drawn(index, rows, fingers=100):
    return Candidate(index, (f"candidate {index}",), Design(), rows_um2=rows, fingers=fingers)


def at_limit(corner="tt"):
    """A corner whose every budget sits on its limit, inside it."""
    figures = {}
    for name, (sense, limit, _) in LIMITS.items():
        figures[name] = limit[0] if sense == "range" else limit
    return {corner: figures}


# candidate table
def test_candidates_start_with_the_present_sizing_and_keep_their_order():
    found = candidates()
    print(f"{len(found)} candidates from {len(KNOBS)} knobs")
    assert found[0].design == Design()
    assert [candidate.index for candidate in found] == list(range(len(found)))
    assert len(found) <= MAX_CANDIDATES
    assert candidates()[len(found) // 2].design == found[len(found) // 2].design


def test_a_knob_table_over_the_count_is_refused():
    knobs = (("one", [("a", {}), ("b", {})]), ("two", [("c", {}), ("d", {})]))
    assert len(candidates(knobs, limit=4)) == 4
    with pytest.raises(SizingError, match="more than the 3 allowed"):
        candidates(knobs, limit=3)


def test_every_candidate_device_has_an_even_count_of_two_fingers_or_more():
    from sanecells.sizing.neuron import devices
    for candidate in candidates():
        for device in devices(candidate.design):
            assert device.fingers >= 2 and device.fingers % 2 == 0, (candidate.labels, device.name)


@pytest.mark.parametrize("diode, copy", [((3, 4.0), (4, 2, 1.0)), ((2, 4.0), (4, 1, 1.0)), ((0, 4.0), (4, 2, 1.0))])
def test_a_leak_step_of_an_odd_or_missing_finger_count_is_refused(diode, copy):
    with pytest.raises(SizingError, match="even count"):
        stack_choice("pmos", diode, copy)


def test_tails_of_other_width_than_twelve_um_are_refused():
    assert tail_choice(3.0, 4) == {"tail_width": 3.0, "tail_fingers": 4}
    with pytest.raises(SizingError, match="12 um"):
        tail_choice(4.0, 4)


# order and choice
@pytest.mark.parametrize("first, second", [(1000.0, 1000.1), (1000.1, 1000.0)])
def test_the_smaller_of_two_candidates_is_kept_in_either_order(first, second):
    pair = [drawn(0, first), drawn(1, second)]
    chosen, checked = choose(pair, lambda candidate: [])
    print(f"rows {first} and {second}: chose {chosen.rows_um2}")
    assert chosen.rows_um2 == min(first, second) and checked == 1


@pytest.mark.parametrize("first, second", [(90, 100), (100, 90)])
def test_equal_rows_go_to_the_fewer_fingers_in_either_order(first, second):
    ordered = order([drawn(0, 500.0, first), drawn(1, 500.0, second)])
    assert [candidate.fingers for candidate in ordered] == [90, 100]


@pytest.mark.parametrize("name", sorted(LIMITS))
def test_a_candidate_just_past_one_budget_at_one_corner_is_refused(name):
    sense, limit, _ = LIMITS[name]
    past = at_limit("ss_cold")
    edge = limit[1] if sense == "range" else limit
    step = max(abs(edge) * 1e-3, 1e-6)
    past["ss_cold"][name] = edge - step if sense == "min" else edge + step
    budgets = {0: {**at_limit("tt"), **past}, 1: {**at_limit("tt"), **at_limit("ss_cold")}}
    smaller, larger = drawn(0, 900.0), drawn(1, 950.0)
    chosen, checked = choose([larger, smaller], lambda candidate: misses(budgets[candidate.index]))
    print(f"{name} just past {edge} at ss_cold: candidate {smaller.index} misses {smaller.misses}")
    assert chosen is larger and checked == 2
    assert [(corner, budget) for corner, budget, _, _ in smaller.misses] == [("ss_cold", name)]


def test_no_candidate_within_every_budget_fails():
    with pytest.raises(SizingError, match="none of the 2 candidates"):
        choose([drawn(0, 1.0), drawn(1, 2.0)], lambda candidate: ["missed"])


def test_a_candidate_not_drawn_is_refused():
    with pytest.raises(SizingError, match="has not been drawn"):
        order([drawn(0, 1.0), Candidate(1, ("x",), Design())])


# fits file
@pytest.mark.parametrize("text", [None, "", "{not json", json.dumps({"corners": []})])
def test_a_missing_or_garbled_fits_file_fails_with_a_clear_error(tmp_path, capsys, text):
    if text is not None:
        (tmp_path / "fits.json").write_text(text)
    print(f"sizing with fits.json {'missing' if text is None else repr(text[:12])}")
    assert sizing_main([str(tmp_path)]) == 2
    error = capsys.readouterr().err
    assert "sizing failed" in error and "fits.json" in error
    assert not (tmp_path / "neuron.json").exists()


# the built search
def test_the_built_search_chose_the_least_rows_of_those_it_checked():
    if not SIZING.is_file():
        pytest.fail(f"no {SIZING.relative_to(ROOT)}; run make sizing")
    data = json.loads(SIZING.read_text())
    search = data["search"]
    print(f"candidate {search['chosen']} of {search['candidates']}: {search['rows_um2']:.1f} um2 of rows")
    assert search["checked"] >= 1 and search["candidates"] == len(candidates())
    assert search["rows_um2"] == pytest.approx(data["area"]["rows_um2"], abs=0.05)
    chosen = candidates()[search["chosen"]]
    assert chosen.design == Design(**data["design"])
    assert [miss["budget"] for miss in data["misses"]] in ([], ["area_um2"])
