"""Sizing search with the drawn rows as the cost"""

from dataclasses import dataclass, field, replace
from itertools import product

from sanecells.sizing import SizingError
from sanecells.sizing.neuron import Design

# The search refuses a knob table with more combinations than this
MAX_CANDIDATES = 800


def tail_choice(width, fingers):
    """The three 300 nA tails, each fingers of width um, as twelve um of width."""
    if width * fingers != 12.0:
        raise SizingError(f"{fingers} fingers of {width:g} um are not the tails' 12 um of width")
    return {"tail_width": width, "tail_fingers": fingers}


def stack_choice(prefix, diode, copy):
    """Design fields of one leak step: the diode's fingers and width, the copy's series count,
    fingers and width."""
    diode_fingers, diode_width = diode
    series, copy_fingers, copy_width = copy
    for count in (diode_fingers, copy_fingers):
        if count < 2 or count % 2:
            raise SizingError(f"{prefix}: {count} fingers, where every device takes an even count of two or more")
    return dict(zip(LEAK_FIELDS[prefix], (diode_fingers, diode_width, series, copy_fingers, copy_width)))


# Design fields of each leak step, as diode fingers and width, copy series, fingers and width
LEAK_FIELDS = {
    "pmos": ("leak_pfet_fingers", "leak_pfet_width", "leak_pfet_series", "leak_pfet_copy_fingers",
             "leak_pfet_copy_width"),
    "nmos": ("leak_diode_fingers", "leak_diode_width", "leak_series", "leak_fingers", "leak_width"),
}

# PMOS steps at 12F and last NMOS steps at 4F, as (diode fingers, width), (copy series, fingers, width).
# Equal areas divide by the series count squared; a narrower copy trades its mismatch for fingers.
LEAK_PMOS_STEPS = (
    ("2 x 4 um over 4 x 2 x 1 um (present)", (2, 4.0), (4, 2, 1.0)),
    ("2 x 4 um over 3 x 2 x 1 um", (2, 4.0), (3, 2, 1.0)),
    ("2 x 4 um over 4 x 2 x 0.5 um", (2, 4.0), (4, 2, 0.5)),
    ("2 x 4 um over 3 x 2 x 0.5 um", (2, 4.0), (3, 2, 0.5)),
    ("2 x 4 um over 2 x 2 x 0.5 um", (2, 4.0), (2, 2, 0.5)),
    ("2 x 2 um over 4 x 2 x 0.5 um", (2, 2.0), (4, 2, 0.5)),
    ("2 x 2 um over 3 x 2 x 0.5 um", (2, 2.0), (3, 2, 0.5)),
)
LEAK_NMOS_STEPS = (
    ("8 x 2 um over 4 x 2 x 2 um (present)", (8, 2.0), (4, 2, 2.0)),
    ("4 x 4 um over 4 x 2 x 2 um", (4, 4.0), (4, 2, 2.0)),
    ("6 x 4 um over 4 x 2 x 2 um", (6, 4.0), (4, 2, 2.0)),
    ("4 x 4 um over 3 x 2 x 2 um", (4, 4.0), (3, 2, 2.0)),
    ("6 x 4 um over 3 x 2 x 2 um", (6, 4.0), (3, 2, 2.0)),
    ("8 x 2 um over 5 x 2 x 2 um", (8, 2.0), (5, 2, 2.0)),
    ("8 x 2 um over 3 x 2 x 2 um", (8, 2.0), (3, 2, 2.0)),
)

# Series count of the first step's copy of the bias stack MNB, of 2 x 2 um members
LEAK_FIRST_SERIES = (4, 5)


def leak_choices():
    """Each first step with each PMOS step and each last NMOS step."""
    choices = []
    for series, (pmos, *pmos_step), (nmos, *nmos_step) in product(LEAK_FIRST_SERIES, LEAK_PMOS_STEPS,
                                                                   LEAK_NMOS_STEPS):
        first = f"MNK of {series} x 2 x 2 um{' (present)' if series == 4 else ''}"
        choices.append((f"{first}, PMOS {pmos}, NMOS {nmos}",
                        {"leak_copy_series": series, **stack_choice("pmos", *pmos_step),
                         **stack_choice("nmos", *nmos_step)}))
    return choices


# Choices of each knob as Design fields, the present sizing first, every device with an even count
# of two fingers or more. MTR and MDP keep their squares, so their currents stay.
KNOBS = (
    ("tails MAT, MBT and MOL", [("6 fingers of 2 um (present)", tail_choice(2.0, 6)),
                                ("4 fingers of 3 um", tail_choice(3.0, 4))]),
    ("leak chain", leak_choices()),
    ("timer and detector sources", [
        ("12F copies of MB, 0.5 um fingers (present)",
         {"recharge_width": 0.5, "recharge_fingers": 4, "detector_width": 0.5, "detector_fingers": 2}),
        ("12F copies of MB, MTR of 1 um fingers",
         {"recharge_width": 1.0, "recharge_fingers": 2, "detector_width": 0.5, "detector_fingers": 2}),
    ]),
    ("membrane mirror cascodes", [(f"{count} fingers of 4 um{' (present)' if count == 4 else ''}",
                                   {"mirror_cascode_fingers": count}) for count in (4, 2)]),
)


@dataclass
class Candidate:
    index: int
    labels: tuple
    design: Design
    rows_um2: float = None
    fingers: int = None
    misses: list = field(default_factory=list)


def candidates(knobs=KNOBS, base=None, limit=MAX_CANDIDATES):
    """Every combination of the knobs' choices, in a fixed order, on the present sizing."""
    base = base or Design()
    combinations = list(product(*(choices for _, choices in knobs)))
    if len(combinations) > limit:
        raise SizingError(f"the knobs give {len(combinations)} candidates, more than the {limit} allowed")
    found = []
    for combination in combinations:
        fields = {}
        for _, overrides in combination:
            fields.update(overrides)
        found.append(Candidate(len(found), tuple(label for label, _ in combination), replace(base, **fields)))
    return found


def order(drawn):
    """Candidates by row area, then by finger count, then by their place in the table."""
    for candidate in drawn:
        if candidate.rows_um2 is None or candidate.fingers is None:
            raise SizingError(f"candidate {candidate.index} has not been drawn")
    return sorted(drawn, key=lambda candidate: (candidate.rows_um2, candidate.fingers, candidate.index))


def choose(drawn, misses_of):
    """The first candidate in order whose budgets misses_of finds none missed, and how many were checked.

    misses_of returns the missed budgets of a candidate, so that the budgets are worked out only
    for candidates smaller than the one chosen.
    """
    checked = 0
    for candidate in order(drawn):
        checked += 1
        candidate.misses = misses_of(candidate)
        if not candidate.misses:
            return candidate, checked
    raise SizingError(f"none of the {len(drawn)} candidates meets every budget at every corner")
