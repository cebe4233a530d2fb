"""Neuron bench figures"""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np
import pytest

from sanecells import figures
from sanecells.figures import FigureError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
CURRENTS = (2, 3, 5, 10, 20, 30, 50, 70, 100)

# Case file and the name that the deck gives it in the run folder
INPUTS = {
    "rate": ("figures_rate_run.txt", "run.log"),
    "pulse": ("figures_pulse_run.txt", "run.log"),
    "quiescent": ("figures_quiescent_run.txt", "run.log"),
    "zero_input": ("figures_zero_input.txt", "zero_input.txt"),
    "comparator_sweep": ("figures_comparator_sweep.txt", "comparator_sweep.txt"),
}


def case(bench):
    return (CASES / INPUTS[bench][0]).read_text()


def run_folder(tmp_path, bench, text):
    folder = Path(tempfile.mkdtemp(dir=tmp_path))
    (folder / INPUTS[bench][1]).write_text(text)
    return folder


def run(tmp_path, bench, text):
    """Figures of one bench from text placed in a fresh run folder."""
    found = figures.figures(bench, run_folder(tmp_path, bench, text))
    print(f"{bench}: " + ", ".join(f"{name} {value:.6g}" for name, value in found))
    return found


def value(found, name):
    values = [number for key, number in found if key == name]
    assert len(values) == 1, f"{name} printed {len(values)} times"
    return values[0]


def set_line(text, name, number):
    edited, count = re.subn(rf"^{re.escape(name)} = \S+$", f"{name} = {number}", text, flags=re.M)
    assert count == 1, f"{name} is not in the case once"
    return edited


def drop_line(text, name):
    edited, count = re.subn(rf"^{re.escape(name)}\s*=.*\n", "", text, flags=re.M)
    assert count == 1, f"{name} is not in the case once"
    return edited


def with_rates(text, rates):
    """The rate log with edges 1 us apart from the given rates, -1 for a rate of 0."""
    for current, rate in zip(CURRENTS, rates, strict=True):
        text = set_line(text, f"first_{current}na_s", "1e-06")
        text = set_line(text, f"second_{current}na_s", repr(1e-06 + 1 / float(rate)) if rate else "-1")
    return text


def set_column(text, column, numbers):
    """A wrdata table with one column replaced."""
    lines = text.splitlines()
    index = lines[0].split().index(column)
    rows = [line.split() for line in lines[1:]]
    for row, number in zip(rows, numbers, strict=True):
        row[index] = repr(float(number))
    return "\n".join([lines[0]] + ["  ".join(row) for row in rows]) + "\n"


def reference_linearity(rates):
    currents = np.array(CURRENTS, dtype=float)
    slope, offset = np.polyfit(currents, rates, 1)
    return 100 * np.abs(rates - (slope * currents + offset)).max() / np.abs(rates).max()


# rate

def test_rate_good_case(tmp_path):
    found = run(tmp_path, "rate", case("rate"))
    assert [name for name, _ in found] == [f"rate_{current}na_hz" for current in CURRENTS] + ["linearity_pct"]

    # Periods of 1 / (1000 Hz/nA x I), written to six digits
    for current in CURRENTS:
        assert value(found, f"rate_{current}na_hz") == pytest.approx(1000 * current, rel=1e-5)
    assert value(found, "linearity_pct") < 1e-3


@pytest.mark.parametrize("bumps", [{20: 4000, 70: -1500}, {20: -4000, 70: 1500}],
                         ids=["largest_above", "largest_below"])
def test_rate_finds_the_largest_deviation_on_either_side(tmp_path, bumps):
    rates = np.array([1000.0 * current + bumps.get(current, 0) for current in CURRENTS])

    # Check that the case puts its largest residual at 20 nA, on the side of that bump
    currents = np.array(CURRENTS, dtype=float)
    residuals = rates - np.polyval(np.polyfit(currents, rates, 1), currents)
    worst = int(np.argmax(np.abs(residuals)))
    assert CURRENTS[worst] == 20 and np.sign(residuals[worst]) == np.sign(bumps[20])

    found = run(tmp_path, "rate", with_rates(case("rate"), rates))
    assert value(found, "linearity_pct") == pytest.approx(reference_linearity(rates), rel=1e-6)


def test_rate_linearity_by_hand(tmp_path):
    # Put the rates on 500 Hz + 990 Hz/nA, with a bump of 2000 Hz at 100 nA only
    bump = 2000.0
    rates = [500 + 990 * current for current in CURRENTS]
    rates[-1] += bump

    # Work the least-squares residual at 100 nA: mean 32.222 nA, Sxx 9493.56 nA2, leverage 0.5950
    mean = 290 / 9
    spread = 18838 - 9 * mean ** 2
    leverage = 1 / 9 + (100 - mean) ** 2 / spread
    residual = bump * (1 - leverage)

    # Express 810.0 Hz in percent of the largest rate, 101500 Hz
    expected = 100 * residual / (500 + 990 * 100 + bump)
    assert expected == pytest.approx(0.798, abs=1e-3)

    found = run(tmp_path, "rate", with_rates(case("rate"), rates))
    assert value(found, "linearity_pct") == pytest.approx(expected, rel=0.005)


def test_rate_without_a_second_edge_is_zero(tmp_path):
    found = run(tmp_path, "rate", set_line(case("rate"), "second_50na_s", "-1"))
    assert value(found, "rate_50na_hz") == 0
    assert value(found, "linearity_pct") > 20


def test_rate_without_any_second_edge_is_full_scale(tmp_path):
    found = run(tmp_path, "rate", with_rates(case("rate"), [0] * len(CURRENTS)))
    assert all(value(found, f"rate_{current}na_hz") == 0 for current in CURRENTS)
    assert value(found, "linearity_pct") == 100


def test_rate_missing_line_fails(tmp_path):
    with pytest.raises(FigureError):
        run(tmp_path, "rate", drop_line(case("rate"), "first_30na_s"))


@pytest.mark.parametrize("garbled", ["1.2.3", "nan", "inf", "1_0", "2e-5x", "1e999"])
def test_rate_garbled_value_fails(tmp_path, garbled):
    with pytest.raises(FigureError):
        run(tmp_path, "rate", set_line(case("rate"), "second_10na_s", garbled))


def test_rate_duplicated_line_fails(tmp_path):
    with pytest.raises(FigureError):
        run(tmp_path, "rate", case("rate") + "second_5na_s = 0.000209\n")


# pulse

def test_pulse_good_case(tmp_path):
    found = run(tmp_path, "pulse", case("pulse"))
    assert [name for name, _ in found] == ["width_ns", "width_ns"]
    assert [number for _, number in found] == pytest.approx([500, 600], rel=1e-6)


def test_pulse_skips_a_fall_before_the_rise(tmp_path):
    text = set_line(case("pulse"), "rise_100na_s", "1e-06")
    text = set_line(text, "fall1_100na_s", "4e-07")
    text = set_line(text, "fall2_100na_s", "1.45e-06")
    found = run(tmp_path, "pulse", text)
    assert [number for _, number in found] == pytest.approx([500, 450], rel=1e-6)


@pytest.mark.parametrize("edits", [{"rise_2na_s": "-1"}, {"fall1_2na_s": "-1", "fall2_2na_s": "-1"},
                                   {"fall1_2na_s": "1e-05", "fall2_2na_s": "-1"}],
                         ids=["no_rise", "no_fall", "no_fall_after_rise"])
def test_pulse_without_a_width_is_zero(tmp_path, edits):
    text = case("pulse")
    for name, number in edits.items():
        text = set_line(text, name, number)
    found = run(tmp_path, "pulse", text)
    assert [number for _, number in found] == pytest.approx([0, 600], rel=1e-6)


def test_pulse_missing_name_fails(tmp_path):
    with pytest.raises(FigureError):
        run(tmp_path, "pulse", drop_line(case("pulse"), "fall2_100na_s"))


# zero_input

def test_zero_input_good_case(tmp_path):
    found = run(tmp_path, "zero_input", case("zero_input"))
    assert [name for name, _ in found] == ["spikes", "intervals", "vmem_start_v", "vmem_end_v"]
    assert value(found, "spikes") == 1
    assert value(found, "intervals") == 1
    assert value(found, "vmem_start_v") == pytest.approx(1.45)
    assert value(found, "vmem_end_v") == pytest.approx(0.28)


@pytest.mark.parametrize("spike, intervals", [
    ([0, 0, 0, 0, 0, 0, 0, 0], 0),
    ([1.8, 1.8, 0, 0, 0, 0, 0, 0], 1),
    ([0, 1.8, 0, 0, 1.8, 1.8, 0, 0], 2),
    ([0, 0, 0, 0, 0, 0, 0, 1.8], 1),
    ([0, 0, 1.0, 0, 0, 0, 0, 0], 1),
], ids=["none", "starts_high", "two_intervals", "ends_high", "just_above_half"])
def test_zero_input_counts_high_intervals(tmp_path, spike, intervals):
    found = run(tmp_path, "zero_input", set_column(case("zero_input"), "v(spike)", spike))
    assert value(found, "intervals") == intervals
    assert value(found, "spikes") == intervals


def test_zero_input_takes_half_of_dvdd_at_the_same_point(tmp_path):
    text = set_column(case("zero_input"), "v(spike)", [0, 0, 1.0, 0, 0, 0, 0, 0])
    text = set_column(text, "v(dvdd)", [1.8, 1.8, 2.2, 1.8, 1.8, 1.8, 1.8, 1.8])
    assert value(run(tmp_path, "zero_input", text), "intervals") == 0


@pytest.mark.parametrize("end, spikes", [(1.47, 2), (1.43, 1)], ids=["ends_above", "ends_below"])
def test_zero_input_adds_a_charging_membrane(tmp_path, end, spikes):
    vmem = [1.45, 1.4, 1.35, 1.3, 0.9, 0.6, 0.4, end]
    found = run(tmp_path, "zero_input", set_column(case("zero_input"), "v(vmem)", vmem))
    assert value(found, "intervals") == 1
    assert value(found, "spikes") == spikes


def short_row(text):
    lines = text.splitlines()
    lines[3] = lines[3].rsplit(None, 1)[0]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("v(vmem)", "v(vmem_x)", 1),
    short_row,
    lambda text: "\n".join(text.splitlines()[:2]) + "\n",
    lambda text: text.replace("1.3000000000e+00", "1.3O00000000e+00", 1),
    lambda text: "",
], ids=["missing_column", "short_row", "one_row", "not_a_number", "empty"])
def test_zero_input_garbled_table_fails(tmp_path, edit):
    with pytest.raises(FigureError):
        run(tmp_path, "zero_input", edit(case("zero_input")))


def test_zero_input_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        figures.figures("zero_input", tmp_path)


# quiescent

def test_quiescent_good_case(tmp_path):
    found = run(tmp_path, "quiescent", case("quiescent"))
    assert found == [("current_ua", pytest.approx(0.55 + 0.002 + 0.1, rel=1e-9))]


@pytest.mark.parametrize("signs", [(-1, 1, 1), (1, -1, -1)], ids=["avdd_negative", "avdd_positive"])
def test_quiescent_adds_magnitudes(tmp_path, signs):
    text = case("quiescent")
    for name, sign, amps in zip(("avdd_a", "dvdd_a", "ibias_a"), signs, (5.5e-07, 2e-09, 1e-07)):
        text = re.sub(rf"^{name}(\s*=\s*)\S+", rf"{name}\g<1>{sign * amps:e}", text, flags=re.M)
    assert value(run(tmp_path, "quiescent", text), "current_ua") == pytest.approx(0.652, rel=1e-9)


def test_quiescent_missing_line_fails(tmp_path):
    with pytest.raises(FigureError):
        run(tmp_path, "quiescent", drop_line(case("quiescent"), "dvdd_a"))


# comparator_sweep

def sweep(fire, vmem=None):
    text = set_column(case("comparator_sweep"), "v(xdut.fire)", fire)
    return set_column(text, "v(vmem)", vmem) if vmem else text


def test_comparator_sweep_good_case(tmp_path):
    found = run(tmp_path, "comparator_sweep", case("comparator_sweep"))
    assert [name for name, _ in found] == ["fire_low_v", "fire_high_drop_v", "trip_offset_mv", "crossings"]

    # Take FIRE at 1.44 V, 3.3 V less FIRE at 1.56 V, and 1.65 V reached 0.65 / 1.6 of the way from 1.50 V to 1.52 V
    assert value(found, "fire_low_v") == pytest.approx(0.05)
    assert value(found, "fire_high_drop_v") == pytest.approx(0.1)
    assert value(found, "trip_offset_mv") == pytest.approx(20 * 0.65 / 1.6)
    assert value(found, "crossings") == 1


def test_comparator_sweep_finds_the_worst_point_at_either_end_of_a_side(tmp_path):
    found = run(tmp_path, "comparator_sweep", sweep([0.05, 0.02, 0.30, 1.00, 2.60, 3.25, 3.20]))
    assert value(found, "fire_low_v") == pytest.approx(0.05)
    assert value(found, "fire_high_drop_v") == pytest.approx(0.1)


def test_comparator_sweep_trip_below_vth_is_a_magnitude(tmp_path):
    found = run(tmp_path, "comparator_sweep", sweep([0.02, 0.05, 1.00, 2.60, 3.00, 3.20, 3.25]))

    # Cross at 1.48 V + 20 mV x 0.65 / 1.6, 11.875 mV below VTH
    assert value(found, "trip_offset_mv") == pytest.approx(11.875)


def test_comparator_sweep_takes_the_first_of_several_crossings(tmp_path):
    found = run(tmp_path, "comparator_sweep", sweep([0.02, 0.05, 1.70, 1.00, 2.60, 3.20, 3.25]))
    assert value(found, "crossings") == 3

    # Cross between 1.44 V and 1.48 V, 1.6 / 1.65 of the way
    assert value(found, "trip_offset_mv") == pytest.approx(60 - 40 * 1.6 / 1.65)


def test_comparator_sweep_without_a_crossing_gives_the_whole_sweep(tmp_path):
    found = run(tmp_path, "comparator_sweep", sweep([0.02, 0.05, 0.30, 1.00, 1.20, 1.50, 1.60]))
    assert value(found, "crossings") == 0
    assert value(found, "trip_offset_mv") == pytest.approx(120)
    assert value(found, "fire_high_drop_v") == pytest.approx(1.8)


@pytest.mark.parametrize("low, high, fire_low, drop", [(1.4495, 1.5505, 0.9, 0.8), (1.4505, 1.5495, 0.02, 0.05)],
                         ids=["inside_the_sides", "just_past_the_margin"])
def test_comparator_sweep_sides_end_50mv_from_vth(tmp_path, low, high, fire_low, drop):
    text = sweep([0.02, 0.9, 0.30, 1.00, 2.60, 2.50, 3.25], [1.40, low, 1.48, 1.50, 1.52, high, 1.62])
    found = run(tmp_path, "comparator_sweep", text)
    assert value(found, "fire_low_v") == pytest.approx(fire_low)
    assert value(found, "fire_high_drop_v") == pytest.approx(drop)


@pytest.mark.parametrize("vmem", [[1.46, 1.47, 1.48, 1.50, 1.52, 1.56, 1.62],
                                  [1.40, 1.44, 1.48, 1.50, 1.52, 1.53, 1.54]], ids=["no_low_side", "no_high_side"])
def test_comparator_sweep_without_a_side_fails(tmp_path, vmem):
    with pytest.raises(FigureError):
        run(tmp_path, "comparator_sweep", sweep([0.02, 0.05, 0.30, 1.00, 2.60, 3.20, 3.25], vmem))


# command line

def command(*arguments, folder=None):
    environment = {key: text for key, text in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    result = subprocess.run([sys.executable, "-m", "sanecells.figures", *arguments], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    print(f"figures {' '.join(arguments)}: exit {result.returncode}, {result.stderr.strip()}")
    return result


def test_command_prints_figures_from_signoff_dir(tmp_path):
    result = command("rate", folder=run_folder(tmp_path, "rate", case("rate")))
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == [f"rate_{current}na_hz" for current in CURRENTS] + [
        "linearity_pct"]
    assert all(re.fullmatch(r"\w+ = [0-9.e+-]+", line) for line in lines)
    assert float(lines[0].split(" = ")[1]) == pytest.approx(2000, rel=1e-5)


def test_command_takes_the_folder_as_an_argument(tmp_path):
    result = command("quiescent", str(run_folder(tmp_path, "quiescent", case("quiescent"))))
    assert result.returncode == 0, result.stderr
    assert result.stdout == "current_ua = 0.652\n"


@pytest.mark.parametrize("bench, text", [
    ("rate", None),
    ("zero_input", None),
    ("pulse", set_line(case("pulse"), "rise_2na_s", "1.2.3")),
    ("comparator_sweep", case("comparator_sweep").replace("v(vth)", "vth")),
], ids=["missing_log", "missing_table", "garbled_log", "garbled_table"])
def test_command_fails_quietly_on_a_void_run(tmp_path, bench, text):
    folder = run_folder(tmp_path, bench, text) if text is not None else tmp_path
    result = command(bench, folder=folder)
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("arguments", [("spike_rate",), ("rate",)], ids=["unknown_bench", "no_folder"])
def test_command_fails_on_bad_arguments(tmp_path, arguments):
    folder = run_folder(tmp_path, "rate", case("rate")) if arguments[0] != "rate" else None
    result = command(*arguments, folder=folder)
    assert result.returncode != 0
    assert result.stdout == ""
