"""Neuron sizing tests"""

import json
import math
from functools import cache
from pathlib import Path

import numpy as np
import pytest

from sanecells.kit import KitError
from sanecells.primitives.device import check
from sanecells.rules import ROLE_LENGTH
from sanecells.sizing import SizingError, leak, ngspice
from sanecells.sizing.fits import (DRAINS, SATURATED_DRAIN, SOURCE_LIFT, Fit, Fits, corners, fit_body, fit_curve,
                                   fit_dibl, table)
from sanecells.sizing.neuron import (AREA_LIMIT, CURRENT_SIZED, GATE_LIMIT, GATE_TARGETS, LIMITS, VTH, Device, Neuron,
                                     area_miss, detector_fall, gate_misses, gates, linearity_pct,
                                     misses, worst)

ROOT = Path(__file__).parent.parent
BUILT = ROOT / "build" / "sizing"
PENDING = ROOT / "signoff" / "pending"

# kT/q at 27 C
UT = 0.025865
GATE = np.round(np.arange(0, 3.3001, 0.02), 4)
OFF_FLOOR = 1e-14

# (vt0, n, Ispec) of an nfet-like, a pfet-like and a steep device
EKV = [(0.9, 2.1, 2.5e-6), (0.75, 1.4, 4e-7), (1.0, 1.2, 1e-7)]

CORNERS = [("tt", "tt", 27.0), ("tt_cold", "tt", -40.0), ("tt_hot", "tt", 125.0), ("ss_cold", "ss", -40.0),
           ("ss_hot", "ss", 125.0), ("ff_cold", "ff", -40.0), ("ff_hot", "ff", 125.0)]

# a figure this far past its limit is a miss
STEP = 1e-6


def ekv(vgs, vt0, slope, ispec):
    return ispec * np.log1p(np.exp((vgs - vt0) / (2 * slope * UT))) ** 2 + OFF_FLOOR


def synthetic_fit(vt0=0.9, slope=1.5, ispec_square=1e-6, dibl=0.02, body=0.3):
    return Fit("nfet", "tt", "4F", 2.0, 2.0, 27.0, vt0, slope, ispec_square, 0.0, dibl, body,
               [0.0, 3.3], [1e-15, 1e-4], [0.0, 3.3], [0.0, 1e-15])


@cache
def built(name):
    path = BUILT / name
    assert path.is_file(), f"{path} is missing; make sizing builds it"
    return path


@cache
def sizing():
    return json.loads(built("neuron.json").read_text())


def pending_budgets():
    keys = [line.split()[0] for line in PENDING.read_text().splitlines()
            if line.strip() and not line.startswith("#")]
    prefix = "tests:sizing:"
    return {key[len(prefix):] for key in keys if key.startswith(prefix)}


def write_table(path, header, rows):
    path.write_text("\n".join([" ".join(header)] + [" ".join(row) for row in rows]) + "\n")
    return path


# EKV fit
@pytest.mark.parametrize("vt0, slope, ispec", EKV)
def test_fit_curve_recovers_known_ekv_parameters(vt0, slope, ispec):
    print(f"fitting a synthetic sweep of vt0 {vt0} V, n {slope}, Ispec {ispec:g} A")
    found_vt0, found_slope, found_ispec, error, chosen = fit_curve(GATE, ekv(GATE, vt0, slope, ispec), UT)
    assert found_vt0 == pytest.approx(vt0, rel=0.01)
    assert found_slope == pytest.approx(slope, rel=0.01)
    assert found_ispec == pytest.approx(ispec, rel=0.01)
    assert chosen.sum() >= 8
    assert error < 0.01


def test_fit_curve_refuses_a_sweep_it_cannot_fit():
    print("fitting short, non-finite and off-only sweeps")
    current = ekv(GATE, *EKV[0])
    with pytest.raises(SizingError, match="ten points"):
        fit_curve(GATE[:9], current[:9], UT)
    with pytest.raises(SizingError, match="ten points"):
        fit_curve(GATE, current[:-1], UT)
    broken = current.copy()
    broken[40] = math.nan
    with pytest.raises(SizingError, match="finite"):
        fit_curve(GATE, broken, UT)
    with pytest.raises(SizingError, match="above the off current"):
        fit_curve(GATE, np.full(len(GATE), 1e-12), UT)


def test_fit_dibl_gives_the_threshold_shift_per_volt():
    print("fitting DIBL from weak-inversion sweeps at the low and high drain")
    dibl, slope, vt0 = 0.03, 1.5, 0.9

    def weak(drain):
        threshold = vt0 - dibl * (drain - SATURATED_DRAIN)
        return 1e-7 * np.exp((GATE - threshold) / (slope * UT))

    chosen = (GATE > 0.3) & (GATE < 0.7)
    assert fit_dibl(weak(DRAINS["low"]), weak(DRAINS["high"]), chosen, slope, UT) == pytest.approx(dibl, rel=1e-9)
    assert fit_dibl(weak(DRAINS["high"]), weak(DRAINS["low"]), chosen, slope, UT) == pytest.approx(-dibl, rel=1e-9)

    low = weak(DRAINS["low"])
    low[np.nonzero(chosen)[0][2]] = 0.0
    with pytest.raises(SizingError):
        fit_dibl(low, weak(DRAINS["high"]), chosen, slope, UT)


def test_fit_body_gives_the_threshold_rise_per_volt_of_lift():
    print("fitting the body effect from a sweep with the source lifted")
    body, slope, vt0 = 0.35, 1.8, 0.9

    def weak(lift):
        return 1e-7 * np.exp((GATE - vt0 - body * lift) / (slope * UT))

    chosen = (GATE > 0.3) & (GATE < 0.7)
    assert fit_body(weak(0.0), weak(SOURCE_LIFT), chosen, slope, UT) == pytest.approx(body, rel=1e-9)
    assert fit_body(weak(SOURCE_LIFT), weak(0.0), chosen, slope, UT) == pytest.approx(-body, rel=1e-9)


def test_threshold_rises_with_source_body_voltage():
    print("threshold of a synthetic fit with the source lifted by 0.4 V")
    fit = synthetic_fit(body=0.3)
    assert fit.threshold(vsb=0.4) == pytest.approx(fit.vt0 + 0.12)
    squares, current = 4.0, 50e-9
    assert fit.vgs(squares, current, vsb=0.4) - fit.vgs(squares, current) == pytest.approx(0.12)


# Fit model
def test_fit_current_at_threshold_is_ispec_ln2_squared():
    print("hand check of the EKV current at vt0")
    fit = synthetic_fit()
    assert fit.current(3.0, fit.vt0) == pytest.approx(3.0 * 1e-6 * math.log(2) ** 2, rel=1e-12)
    assert fit.inversion(3.0, 3e-6) == pytest.approx(1.0)


def test_fit_vgs_and_current_are_inverses():
    print("vgs of current and current of vgs from 1 pA to 100 uA")
    fit = synthetic_fit()
    for current in np.logspace(-12, -4, 17):
        assert fit.current(4.0, fit.vgs(4.0, current)) == pytest.approx(current, rel=1e-9)
    for vgs in np.arange(0.2, 3.0, 0.1):
        assert fit.vgs(4.0, fit.current(4.0, vgs)) == pytest.approx(vgs, abs=1e-9)


def test_fit_gm_matches_the_derivative_of_current():
    print("gm against a central difference of the current")
    fit = synthetic_fit()
    step = 1e-6
    for current in np.logspace(-11, -4, 15):
        vgs = fit.vgs(4.0, current)
        slope = (fit.current(4.0, vgs + step) - fit.current(4.0, vgs - step)) / (2 * step)
        assert fit.gm(4.0, current) == pytest.approx(slope, rel=1e-5)


def test_saturation_voltage_is_four_ut_at_zero_inversion():
    print("saturation voltage in weak and strong inversion")
    fit = synthetic_fit()
    ut = fit.thermal_voltage
    assert ut == pytest.approx(UT, rel=1e-4)
    assert fit.saturation_voltage(4.0, 0.0) == pytest.approx(4 * ut, rel=1e-12)

    # inversion 2, so 2 sqrt(2.25) + 3 = 6
    assert fit.saturation_voltage(4.0, 8e-6) == pytest.approx(6 * ut, rel=1e-12)


def test_threshold_falls_with_drain_voltage_by_dibl():
    print("threshold at three drain voltages")
    fit = synthetic_fit(dibl=0.02)
    assert fit.threshold() == fit.vt0
    assert fit.threshold(SATURATED_DRAIN + 1.0) == pytest.approx(fit.vt0 - 0.02)
    assert fit.threshold(SATURATED_DRAIN - 1.0) == pytest.approx(fit.vt0 + 0.02)
    assert fit.current(4.0, 0.8, vds=2.8) > fit.current(4.0, 0.8) > fit.current(4.0, 0.8, vds=0.5)


# ngspice output
def test_read_table_reads_columns_by_name(tmp_path):
    print("reading a three-row wrdata table")
    path = write_table(tmp_path / "gate.txt", ["v-sweep", "i(vfit_a)", "i(vlow_a)"],
                       [["0", "1e-12", "2e-12"], ["0.5", "3e-9", "4e-9"], ["1", "5e-7", "6e-7"]])
    found = ngspice.read_table(path, ["I(VLOW_A)", "v-sweep"], 3)
    assert found == {"I(VLOW_A)": [2e-12, 4e-9, 6e-7], "v-sweep": [0.0, 0.5, 1.0]}


@pytest.mark.parametrize("what, columns, rows, body", [
    ("a missing column", ["v-sweep", "i(vhigh_a)"], 2, [["0", "1"], ["1", "2"]]),
    ("a wrong row count", ["v-sweep", "i(vfit_a)"], 3, [["0", "1"], ["1", "2"]]),
    ("a word that is not a number", ["v-sweep", "i(vfit_a)"], 2, [["0", "1"], ["1", "two"]]),
    ("a nan", ["v-sweep", "i(vfit_a)"], 2, [["0", "1"], ["1", "nan"]]),
])
def test_read_table_refuses_a_bad_table(tmp_path, what, columns, rows, body):
    print(f"reading a table with {what}")
    path = write_table(tmp_path / "gate.txt", ["v-sweep", "i(vfit_a)"], body)
    with pytest.raises(SizingError):
        ngspice.read_table(path, columns, rows)


def test_read_table_refuses_a_missing_file(tmp_path):
    print("reading a table ngspice did not write")
    with pytest.raises(SizingError):
        ngspice.read_table(tmp_path / "gate.txt", ["v-sweep"], 1)


def test_header_refuses_an_unknown_kit():
    print("asking for a deck header from kit nokit")
    with pytest.raises(KitError):
        ngspice.header("tt", 27, kit_name="nokit")


# corners
def test_corners_of_the_neuron_limits_in_order():
    print("reading the neuron's corners")
    found = corners(ROOT / "signoff" / "neuron.limits.toml")
    assert [(corner.name, corner.process, corner.temp) for corner in found] == CORNERS
    assert found[0].thermal_voltage == pytest.approx(UT, rel=1e-4)


@pytest.mark.parametrize("what, text", [
    ("garbled TOML", "[[corner]\nname = \"tt\"\n"),
    ("no corner", "kind = \"analog\"\n"),
    ("a corner without a temp", "[[corner]]\nname = \"tt\"\nprocess = \"tt\"\n"),
])
def test_corners_refuses_a_bad_limits_file(tmp_path, what, text):
    print(f"reading corners from {what}")
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(SizingError):
        corners(path)


def test_corners_refuses_a_missing_file(tmp_path):
    print("reading corners from no file")
    with pytest.raises(SizingError):
        corners(tmp_path / "limits.toml")


# leak divider
def leak_rows(levels, count=1):
    return [[f"{level:g}"] + [f"{-1e-10 * index * (1 + level):g}" for index in range(1, count + 1)] for level in levels]


def leak_columns(count):
    return ["v-sweep"] + [leak.column(index) for index in range(1, count + 1)]


def test_leak_curves_read_levels_and_each_divider(tmp_path):
    print(f"reading a leak table of two dividers at {len(leak.LEVELS)} levels")
    write_table(tmp_path / "leak.txt", leak_columns(2), leak_rows(leak.LEVELS, 2))
    (levels, first), (_, second) = leak.curves(tmp_path, 2)
    assert np.allclose(levels, leak.LEVELS)
    assert np.allclose(first, -1e-10 * (1 + leak.LEVELS))
    assert np.allclose(second, -2e-10 * (1 + leak.LEVELS))


def test_leak_curves_refuse_missing_short_shifted_and_narrow_tables(tmp_path):
    print("reading leak tables that are missing, short, at other levels and a divider short")
    with pytest.raises(SizingError):
        leak.curves(tmp_path, 1)
    write_table(tmp_path / "leak.txt", leak_columns(1), leak_rows(leak.LEVELS[:-1]))
    with pytest.raises(SizingError):
        leak.curves(tmp_path, 1)
    write_table(tmp_path / "leak.txt", leak_columns(1), leak_rows(leak.LEVELS + 0.01))
    with pytest.raises(SizingError):
        leak.curves(tmp_path, 1)
    write_table(tmp_path / "leak.txt", leak_columns(1), leak_rows(leak.LEVELS))
    with pytest.raises(SizingError, match="no column"):
        leak.curves(tmp_path, 2)


def test_leak_deck_keeps_each_divider_apart():
    from sanecells.sizing.fits import Corner
    corner = Corner("tt", "tt", 27)
    text = leak.deck([["XMA KR IBIAS VSS VSS model"], ["XMB KR IBIAS VSS VSS model"]], corner, 1e-7, 3.3)
    print("writing a leak deck of two dividers")
    assert text.count(".subckt divider") == 2 and "Xdivider2 VMEM2 AVDD VSS divider2" in text
    assert "wrdata leak.txt i(vleak1) i(vleak2)" in text
    with pytest.raises(SizingError):
        leak.deck([], corner, 1e-7, 3.3)


# linearity
def test_linearity_of_a_quadratic_bow_matches_the_hand_figure():
    print("linearity of nine rates bowed by (k - 5)^2")

    # the least-squares line of (k - 5)^2 over k = 1..9 is its mean 20/3, so the deviation is
    # largest at both ends, 16 - 20/3 = 28/3, over the largest rate 10 + 90 + 16 = 116
    steps = np.arange(1, 10)
    rates = 10 + 10 * steps + (steps - 5) ** 2
    assert linearity_pct(steps * 10e-9, rates) == pytest.approx(100 * 28 / 3 / 116, rel=1e-9)
    assert linearity_pct(steps * 10e-9, 10 + 10 * steps) == pytest.approx(0, abs=1e-9)


def test_linearity_refuses_too_few_or_non_finite_rates():
    print("linearity of two rates and of a nan")
    with pytest.raises(SizingError):
        linearity_pct([1e-9, 2e-9], [1.0, 2.0])
    with pytest.raises(SizingError):
        linearity_pct([1e-9, 2e-9, 3e-9], [1.0, math.nan, 3.0])


# budgets
def at_limits(upper=False):
    figures = {}
    for name, (sense, limit, _) in LIMITS.items():
        figures[name] = (limit[1] if upper else limit[0]) if sense == "range" else limit
    return figures


def past(sense, limit):
    if sense == "max":
        return [limit + STEP]
    if sense == "min":
        return [limit - STEP]
    return [limit[0] - STEP, limit[1] + STEP]


def test_limits_hold_every_sense():
    print("senses of the budget limits")
    assert {sense for sense, _, _ in LIMITS.values()} == {"max", "min", "range"}


def test_figures_at_their_limits_are_no_misses():
    print("every budget at its limit, ranges at both ends")
    assert misses({"tt": at_limits(), "ss_hot": at_limits(upper=True)}) == []


@pytest.mark.parametrize("name", list(LIMITS))
def test_figure_just_past_its_limit_is_a_miss(name):
    sense, limit, _ = LIMITS[name]
    for value in past(sense, limit):
        print(f"{name} ({sense}) at {value!r}")
        figures = at_limits()
        figures[name] = value
        assert misses({"tt": at_limits(), "ff_hot": figures}) == [("ff_hot", name, value, limit)]


def test_misses_refuses_a_missing_or_nan_budget():
    print("budgets with one figure missing and one nan")
    figures = at_limits()
    del figures["pulse_ns"]
    with pytest.raises(SizingError):
        misses({"tt": figures})
    figures = at_limits()
    figures["offset_sigma_mv"] = math.nan
    with pytest.raises(SizingError):
        misses({"tt": figures})


def test_area_over_its_limit_is_a_miss():
    print(f"area at and over {AREA_LIMIT:g} um2")
    assert area_miss(AREA_LIMIT) is None
    over = area_miss(AREA_LIMIT + 1)
    assert over == {"corner": "all", "budget": "area_um2", "figure": AREA_LIMIT + 1, "limit": AREA_LIMIT}
    with pytest.raises(SizingError):
        area_miss(math.nan)


# gate by block and by group of the plan
def gate_of(groups):
    return {"blocks": {}, "groups": dict(groups), "total": sum(groups.values())}


def test_gates_add_up_by_block_and_by_group():
    print("a bias stack, a tail and a pair, 4 um2 a device")
    table = [Device("bias", "MNB1", "nfet", "IBIAS", "IBIAS", "NB1", "VSS", 1.0, 2, "4F", "mirror", stack="MNB"),
             Device("preamp", "MAT", "nfet", "T1", "IBIAS", "VSS", "VSS", 1.0, 2, "4F", "mirror"),
             Device("preamp", "MA1", "nfet", "P1", "VMEM", "T1", "VSS", 1.0, 2, "4F", "pair")]
    gate = gates(table)
    assert gate["blocks"] == pytest.approx({"bias": 4.0, "preamp": 8.0})
    assert gate["groups"] == pytest.approx({"leak chain": 4.0, "sized for current": 4.0, "matched and logic": 4.0})
    assert gate["total"] == pytest.approx(12.0)


def test_gates_at_their_targets_are_no_misses():
    groups = dict(GATE_TARGETS)
    groups["matched and logic"] = GATE_LIMIT - GATE_TARGETS["leak chain"] - GATE_TARGETS["sized for current"]
    print(f"groups at their targets, {sum(groups.values()):g} um2 in all")
    assert gate_misses(gate_of(groups)) == []


@pytest.mark.parametrize("group", list(GATE_TARGETS))
def test_gate_just_past_its_target_is_a_miss(group):
    groups = {name: 0.0 for name in GATE_TARGETS}
    groups[group] = GATE_TARGETS[group] + 0.1
    print(f"{group} at {groups[group]:g} um2")
    found = gate_misses(gate_of(groups))
    assert [miss["budget"] for miss in found] == [f"gate_{group.replace(' ', '_')}_um2"]


def test_neuron_gate_just_past_its_limit_is_a_miss():
    # the targets add up to the limit, so one group is over with the neuron
    groups = dict(GATE_TARGETS)
    groups["matched and logic"] = GATE_LIMIT - GATE_TARGETS["leak chain"] - GATE_TARGETS["sized for current"] + 0.1
    print(f"{sum(groups.values()):g} um2 in all")
    assert [miss["budget"] for miss in gate_misses(gate_of(groups))] == ["gate_matched_and_logic_um2",
                                                                         "gate_neuron_um2"]


def test_gate_misses_refuse_a_nan():
    with pytest.raises(SizingError):
        gate_misses(gate_of({"leak chain": math.nan, "sized for current": 0.0, "matched and logic": 0.0}))


def test_copy_headroom_refuses_a_device_on_an_unknown_net():
    print("MAT moved onto a net that the operating point does not hold")
    neuron = Neuron(Fits.read(built("fits.json")))
    neuron.by_name["MAT"].drain = "NOWHERE"
    with pytest.raises(SizingError, match="MAT"):
        neuron.copy_headroom(neuron.fits.corners[0])


def test_built_headroom_is_printed_for_every_copy_at_every_corner():
    budgets = sizing()["budgets"]
    print(f"headroom of {', '.join(CURRENT_SIZED)} at {len(budgets)} corners")
    for corner, figures in budgets.items():
        assert set(figures["headroom_v"]) == set(CURRENT_SIZED), corner
        assert figures["headroom_least_v"] == min(figures["headroom_v"].values())


def test_worst_picks_the_corner_nearest_the_limit_in_either_order():
    print("worst corner of a max and a min budget, both orders")
    figures = {"tt": {"quiescent_ua": 2.0, "leak_low_na": 0.4},
               "ss_hot": {"quiescent_ua": 1.0, "leak_low_na": 0.3}}
    for order in (["tt", "ss_hot"], ["ss_hot", "tt"]):
        budgets = {corner: figures[corner] for corner in order}
        assert worst(budgets, "quiescent_ua") == ("tt", 2.0)
        assert worst(budgets, "leak_low_na") == ("ss_hot", 0.3)


def test_worst_of_a_range_is_the_corner_nearest_either_end():
    print("worst corner of the pulse range, both orders and both ends")
    for near_top in (True, False):
        figures = {"tt": {"pulse_ns": 500.0}, "ff_hot": {"pulse_ns": 990.0 if near_top else 25.0}}
        for order in (["tt", "ff_hot"], ["ff_hot", "tt"]):
            budgets = {corner: figures[corner] for corner in order}
            assert worst(budgets, "pulse_ns")[0] == "ff_hot"


# fits file
def test_fits_read_refuses_a_missing_or_garbled_file(tmp_path):
    print("reading a missing and a garbled fits file")
    with pytest.raises(SizingError):
        Fits.read(tmp_path / "fits.json")
    (tmp_path / "fits.json").write_text("{\"fits\": [")
    with pytest.raises(SizingError):
        Fits.read(tmp_path / "fits.json")


# built sizing
def test_built_devices_have_drawable_sizes():
    devices = sizing()["devices"]
    print(f"checking {len(devices)} sized devices")
    for device in devices:
        name = device["name"]
        assert device["fingers"] >= 2 and device["fingers"] % 2 == 0, name
        assert 0.42 <= device["width"] <= 12.0, name
        assert device["length_f"] == ROLE_LENGTH[device["role"]], name
        _, _, _, length_nm = check(device["type"], device["width"], device["fingers"], device["role"])
        assert length_nm == round(device["length_um"] * 1000), name


def test_built_reset_switch_holds_at_4f():
    print("role and length of MRS")
    reset = [device for device in sizing()["devices"] if device["name"] == "MRS"]
    assert len(reset) == 1
    assert (reset[0]["role"], reset[0]["length_f"]) == ("hold", "4F")


def test_every_built_miss_is_pending():
    missed = {miss["budget"] for miss in sizing()["misses"]}
    print(f"missed budgets {sorted(missed)}")
    assert missed <= pending_budgets()


def test_every_pending_sizing_row_is_a_built_miss():
    listed = pending_budgets()
    print(f"pending sizing rows {sorted(listed)}")
    assert listed <= {miss["budget"] for miss in sizing()["misses"]}


def test_device_fits_doc_matches_its_generator():
    print("comparing doc/device_fits.rst with the table of fits.json")
    assert (ROOT / "doc" / "device_fits.rst").read_text() == table(Fits.read(built("fits.json")))


# detector fall and source followers
def test_detector_fall_matches_its_small_charge_limit_and_its_equation():
    print("detector fall against x^2 / 2 for a small charge and the full equation for a large one")
    bias, slope, swing = 50e-9, 5e6, 0.057
    small = 1e-21
    assert detector_fall(small, bias, slope, swing) == pytest.approx(math.sqrt(2 * small * swing / (bias * slope)),
                                                                     rel=1e-3)
    charge = 11.5e-15
    time = detector_fall(charge, bias, slope, swing)
    x = time * slope / swing
    assert bias * swing / slope * (math.expm1(x) - x) == pytest.approx(charge, rel=1e-6)
    assert 30e-9 < time < 45e-9


def test_detector_fall_refuses_a_zero_bias():
    print("detector fall with no bias current")
    with pytest.raises(SizingError):
        detector_fall(1e-15, 0.0, 5e6, 0.057)


def test_follower_source_holds_its_own_body_effect():
    print("source of the preamplifier pair at VTH, with its body effect, at tt")
    fits = Fits.read(built("fits.json"))
    neuron = Neuron(fits)
    corner = fits.corners[0]
    source = neuron.follower("MA1", corner, VTH)
    fit = neuron.fit("MA1", corner)
    vgs = fit.vgs(neuron.squares("MA1"), neuron.by_name["MA1"].current, vsb=source)
    assert VTH - source == pytest.approx(vgs, abs=1e-9)
    assert 0 < source < VTH - fit.vt0 + 0.3


# area estimate from the layout's own rows
def test_area_estimate_is_the_layout_floorplan():
    print("estimating the area of the sized neuron")
    neuron = Neuron(Fits.read(built("fits.json")))
    area = neuron.area()
    gate = sum(device.area() for device in neuron.devices)
    print(f"gate {area['gate_um2']:.1f} um2 in {area['rows_um2']:.1f} um2 of rows, box {area['total_um2']:.1f} um2")
    assert area["gate_um2"] == pytest.approx(gate, rel=1e-6)
    assert area["rows_um2"] + area["margins_um2"] == pytest.approx(area["total_um2"], rel=1e-12)
    assert area["width_um"] * area["height_um"] == pytest.approx(area["total_um2"], rel=1e-9)


# ngspice workers
def test_workers_follow_sizing_jobs_and_refuse_a_bad_count(monkeypatch):
    print("reading SIZING_JOBS")
    monkeypatch.setenv("SIZING_JOBS", "3")
    assert ngspice.workers() == 3
    for bad in ("0", "two"):
        monkeypatch.setenv("SIZING_JOBS", bad)
        with pytest.raises(SizingError):
            ngspice.workers()
    monkeypatch.delenv("SIZING_JOBS")
    assert ngspice.workers() >= 1


def test_gate_table_prints_a_miss_only_on_its_group():
    from sanecells.sizing.__main__ import gate_table
    data = {"gate": {"blocks": {"leak": 240.0}, "groups": {"leak chain": 240.0, "sized for current": 100.0,
                                                             "matched and logic": 200.0}, "total": 540.0},
            "misses": [{"corner": "all", "budget": "gate_leak_chain_um2", "figure": 240.0, "limit": 230.0}]}
    lines = gate_table(data)
    print("\n".join(lines))
    states = {line.split()[0]: line.split()[-1] for line in lines if line.split()[-1] in ("MISS", "met")}
    assert states == {"leak": "MISS", "sized": "met", "matched": "met", "neuron": "met"}
