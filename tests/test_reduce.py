"""RC reduction of extracted netlists"""

import pytest

from sanecells import reduce
from sanecells.reduce import ReduceError

CASES = reduce.Path(__file__).parent / "cases"


@pytest.fixture
def parallel():
    return (CASES / "reduce_parallel.spice").read_text()


def results_by_net(text, bound):
    reduced, results = reduce.reduce(reduce.parse(text), bound)
    return reduced, {result.net: result for result in results}


def test_two_parallel_paths_give_half_the_resistance(parallel):
    print("net A: two 1 kohm paths, so 500 ohm, doubled to 1 kohm for the bound")
    _, results = results_by_net(parallel, 1e-9)
    assert results["A"].resistance == pytest.approx(1000.0, rel=1e-9)


def test_the_largest_branch_sets_the_bound_in_either_order(parallel):
    for first, second in (("300", "700"), ("700", "300")):
        text = parallel.replace("B__t1 300", f"B__t1 {first}").replace("B__t2 700", f"B__t2 {second}")
        _, results = results_by_net(text, 1e-9)
        print(f"branches {first} and {second} ohm: bound {results['B'].resistance} ohm")
        assert results["B"].resistance == pytest.approx(1400.0, rel=1e-9)


def test_capacitance_of_a_net_counts_every_capacitor_on_it(parallel):
    _, results = results_by_net(parallel, 1e-9)
    assert results["A"].capacitance == pytest.approx(0.25e-12 + 250e-15 + 10e-15 + 1e-15, rel=1e-9)
    assert results["B"].capacitance == pytest.approx(0.25e-12 + 250e-15 + 1e-15, rel=1e-9)


def test_a_net_just_under_the_bound_is_merged_and_one_at_it_is_kept(parallel):
    time_constant = 1000.0 * 511e-15
    _, kept = results_by_net(parallel, time_constant)
    assert not kept["A"].merged
    _, merged = results_by_net(parallel, time_constant * 1.001)
    assert merged["A"].merged


def test_merged_net_takes_the_port_name_and_loses_its_resistors(parallel):
    reduced, _ = results_by_net(parallel, 1e-6)
    assert reduced.devices[0][:5] == ["X1", "A", "B", "B", "B"]
    assert [element[0] for element in reduced.resistors] == []


def test_parallel_capacitors_are_added_and_a_floating_piece_goes_to_ground(parallel):
    reduced, results = results_by_net(parallel, 1e-6)
    found = {tuple(sorted(element[1:3])): element[3] for element in reduced.capacitors}
    assert found == {("A", "B"): pytest.approx(0.25e-12 + 250e-15 + 1e-15), ("0", "A"): pytest.approx(10e-15)}
    assert results["D"].floating and results["D"].merged


def test_kept_net_keeps_its_resistors(parallel):
    reduced, results = results_by_net(parallel, 1e-12)
    assert not results["A"].merged and not results["B"].merged
    assert sorted(element[0] for element in reduced.resistors) == ["Ra1", "Ra2", "Rb1", "Rb2"]


def test_a_terminal_cut_off_from_its_net_keeps_the_net(parallel):
    text = parallel.replace("Rb2 B B__t2 700\n", "")
    _, results = results_by_net(text, 1.0)
    assert results["B"].resistance == float("inf")
    assert not results["B"].merged


@pytest.mark.parametrize("change, message", [
    (("Ra1 A A__t 1k", "Ra1 A A__t 1kohm"), "not a number"),
    (("Ra1 A A__t 1k", "Ra1 A A__t -1k"), "non-negative"),
    (("Ra1 A A__t 1k", "Ra1 A A__t"), "NODE NODE VALUE"),
    (("C1 A__t B 0.25p", "L1 A__t B 1n"), "no device, resistor or capacitor"),
    ((".ends cell", ""), "no complete .subckt"),
    ((".subckt cell A B", ".subckt"), "one .subckt"),
    (("Rb1 B B__t1 300", "Rb1 B A__t 300"), "different nets"),
    (("* hand case", "+ hand case"), "continuation"),
])
def test_garbled_netlist_fails(parallel, change, message):
    old, new = change
    text = parallel.replace(old, new, 1)
    print(f"{new!r} in place of {old!r}")
    with pytest.raises(ReduceError, match=message):
        reduce.reduce(reduce.parse(text))


def test_command_line_fails_without_writing_on_a_missing_input(tmp_path):
    target = tmp_path / "reduced.spice"
    assert reduce.main([str(tmp_path / "missing.spice"), str(target)]) == 1
    assert not target.exists()


def test_command_line_writes_the_reduced_netlist(tmp_path, capsys):
    target = tmp_path / "reduced.spice"
    assert reduce.main([str(CASES / "reduce_parallel.spice"), str(target), "--time-constant", "1e-6"]) == 0
    text = target.read_text()
    assert text.startswith("* cell, Magic's RC extraction reduced by python3 -m sanecells.reduce")
    assert "\n.subckt cell A B\n" in text and text.endswith(".ends cell\n")
    print(capsys.readouterr().out)
