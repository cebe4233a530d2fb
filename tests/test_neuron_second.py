"""Neuron bench figures against the hand sizing"""

import json
from pathlib import Path

import pytest

from conftest import printed, run_bench
from sanecells.figures import printed as printed_meas

ROOT = Path(__file__).parent.parent
NETLIST = ROOT / "build" / "spice" / "neuron.spice"
SIZING = ROOT / "build" / "sizing" / "neuron.json"
VTH = 1.5


@pytest.fixture(scope="module")
def budgets():
    assert SIZING.exists(), f"{SIZING} is missing: run make sizing"
    assert NETLIST.exists(), f"{NETLIST} is missing: run make netlist"
    return json.loads(SIZING.read_text())["budgets"]


def hand_rate(current, budget, index):
    """The sizing's rate formula with its own leak, dead time and membrane capacitance."""
    net = current - budget["rate_leak_na"] * 1e-9
    dead = budget["rate_dead_ns"][index] * 1e-9
    return net / (budget["membrane_ff"] * 1e-15 * VTH + net * dead)


def test_rate_at_10na_matches_the_sizing_formula_at_tt(tmp_path, budgets):
    # run the rate deck at 10 nA only
    def only_10na(deck):
        assert "foreach current 2 3 5 10 20 30 50 70 100" in deck
        return deck.replace("foreach current 2 3 5 10 20 30 50 70 100", "foreach current 10")

    log = run_bench(tmp_path, "rate.sp", NETLIST, edit=only_10na)
    period = printed(log, "second_10na_s") - printed(log, "first_10na_s")
    assert period > 0
    deck = 1 / period
    hand = hand_rate(10e-9, budgets["tt"], 3)
    print(f"rate at 10 nA, tt: deck {deck:.1f} Hz, sizing formula {hand:.1f} Hz")

    # 5% catches a leak added instead of taken away (8.5% at 10 nA) and a period counted twice
    assert deck == pytest.approx(hand, rel=0.05)


def test_quiescent_current_matches_the_sizing_budget_at_tt(tmp_path, budgets):
    log = run_bench(tmp_path, "quiescent.sp", NETLIST)
    total = sum(abs(printed_meas(log, name)) for name in ("avdd_a", "dvdd_a", "ibias_a")) * 1e6
    hand = budgets["tt"]["quiescent_ua"]
    print(f"quiescent current, tt: deck {total:.3f} uA, sizing {hand:.3f} uA")

    # 10% catches a missing 100 nA bias input (11%) or a doubled branch
    assert total == pytest.approx(hand, rel=0.10)



def test_rate_step_limit_does_not_move_the_3na_rate(tmp_path, budgets):
    # run the 3 nA rate with the bench's step limit and with one forty times smaller
    def only_3na(divider):
        def edit(deck):
            for text in ("foreach current 2 3 5 10 20 30 50 70 100", "let step = stop / 500"):
                assert text in deck, f"the rate deck no longer holds {text!r}"
            return (deck.replace("foreach current 2 3 5 10 20 30 50 70 100", "foreach current 3")
                    .replace("let step = stop / 500", f"let step = stop / {divider}"))
        return edit

    rates = []
    for divider in (500, 20000):
        log = run_bench(tmp_path / str(divider), "rate.sp", NETLIST, edit=only_3na(divider))
        rates.append(1 / (printed(log, "second_3na_s") - printed(log, "first_3na_s")))
    print(f"rate at 3 nA, tt: {rates[0]:.2f} Hz with the bench's steps, {rates[1]:.2f} Hz with fine steps")
    assert rates[0] == pytest.approx(rates[1], rel=0.002)
