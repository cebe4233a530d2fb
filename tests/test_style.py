"""Style checker tests"""

import subprocess
import sys
import importlib.util
from pathlib import Path

import klayout.db as kdb
import pytest

from sanecells.build import LIBRARY
from sanecells.style import NAMES, StyleError, check

CASES_FILE = Path(__file__).parent / "cases" / "style_cases.py"
spec = importlib.util.spec_from_file_location("style_cases", CASES_FILE)
cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cases)

ROOT = Path(__file__).parent.parent


@pytest.fixture
def checked(tmp_path):
    def run(layout, cell=None):
        path = tmp_path / "case.gds"
        layout.write(str(path))
        return check(path, cell)
    return run


def rules_of(report):
    return {finding.rule for finding in report.violations}


def failing(report, rule):
    return [finding for finding in report.violations if finding.rule == rule]


# Sixteen rule cases
def test_every_rule_has_cases():
    assert sorted(cases.RULE_CASES) == sorted(NAMES)


@pytest.mark.parametrize("rule", NAMES)
def test_rule_passes_at_its_limit(rule, checked):
    report = checked(cases.RULE_CASES[rule][0]())
    print(report.summary())
    assert report.passed, [finding.line() for finding in report.violations]
    assert any(finding.rule == rule and finding.ok for finding in report.findings)


@pytest.mark.parametrize("rule", NAMES)
def test_rule_fails_just_past_its_limit(rule, checked):
    report = checked(cases.RULE_CASES[rule][1]())
    print(report.summary())
    assert rules_of(report) == {rule}


# Measured values against the drawn ones
def test_gate_length_is_measured_exactly(checked):
    assert set(checked(cases.f_lengths_pass()).measured("f_lengths")) == {625}
    assert set(checked(cases.f_lengths_fail()).measured("f_lengths")) == {635}


def test_hold_length_is_4f(checked):
    print("checking a hold device at 2000 nm and at 2010 nm")
    exact = checked(cases.f_lengths_hold_pass())
    assert exact.passed
    assert set(exact.measured("f_lengths")) == {2000}

    long = checked(cases.f_lengths_hold_fail())
    assert rules_of(long) == {"f_lengths"}
    assert {finding.value for finding in failing(long, "f_lengths")} == {2010}


def test_dummy_distance_is_one_pitch(checked):
    # pitch = L + 645 nm, and the dummy is one gate length wide
    assert checked(cases.dummy_poly_pass()).measured("dummy_poly") == [2645, 2645]
    far = checked(cases.dummy_poly_far())
    assert [finding.value for finding in failing(far, "dummy_poly")] == [2650]


def test_diffusion_extension_is_measured_exactly(checked):
    assert checked(cases.diffusion_length_pass()).measured("diffusion_length") == [570, 570]
    assert [f.value for f in failing(checked(cases.diffusion_length_fail()), "diffusion_length")] == [560]


def test_well_distance_is_measured_exactly(checked):
    assert checked(cases.well_distance_pass()).measured("well_distance") == [2000]
    assert checked(cases.well_distance_fail()).measured("well_distance") == [1990]


def test_tie_distance_is_measured_exactly(checked):
    assert checked(cases.ties_pass()).measured("ties") == [5000]
    assert checked(cases.ties_fail()).measured("ties") == [5010]


# Least and greatest values, in both orders
@pytest.mark.parametrize("left, right", [(600, 700), (700, 600)])
def test_shortest_diffusion_end_is_found(left, right, checked):
    report = checked(cases.diffusion_length_unequal(left, right))
    assert report.passed
    assert sorted(report.measured("diffusion_length")) == [600, 700]


@pytest.mark.parametrize("left, right", [(560, 700), (700, 560)])
def test_short_end_fails_on_its_own_side(left, right, checked):
    report = checked(cases.diffusion_length_unequal(left, right))
    [finding] = failing(report, "diffusion_length")
    assert finding.value == 560
    gates = sorted(gate.box for gate in report.cell.gates)
    edge = gates[0].left if left == 560 else gates[-1].right
    assert finding.place.x == edge


@pytest.mark.parametrize("above, below", [(2500, 3000), (3000, 2500)])
def test_nearest_well_edge_is_found(above, below, checked):
    report = checked(cases.well_distance_unequal(above, below))
    assert report.measured("well_distance") == [2500]
    assert report.passed


@pytest.mark.parametrize("above, below", [(1990, 3000), (3000, 1990)])
def test_near_well_fails_in_either_place(above, below, checked):
    report = checked(cases.well_distance_unequal(above, below))
    assert [finding.value for finding in failing(report, "well_distance")] == [1990]


@pytest.mark.parametrize("left, right", [(4000, 6000), (6000, 4000)])
def test_nearest_tap_is_found(left, right, checked):
    report = checked(cases.ties_unequal(left, right))
    assert report.measured("ties") == [4000]
    assert report.passed


@pytest.mark.parametrize("left, right", [(5010, 6000), (6000, 5010)])
def test_far_taps_fail_on_the_nearer(left, right, checked):
    report = checked(cases.ties_unequal(left, right))
    assert [finding.value for finding in failing(report, "ties")] == [5010]


@pytest.mark.parametrize("turned, flagged", [
    ((False, True, True), {"M1"}),
    ((True, True, False), {"M3"}),
    ((True, False, False), {"M1"}),
    ((False, False, True), {"M3"}),
])
def test_fewer_direction_is_flagged(turned, flagged, checked):
    report = checked(cases.directions(*turned))
    names = {finding.device.split()[0] for finding in failing(report, "one_direction")}
    assert names == flagged


# Roles and wells
def test_pfet_inside_its_well(checked):
    assert checked(cases.well_distance_pfet_pass()).measured("well_distance") == [2000]
    report = checked(cases.well_distance_pfet_fail())
    assert rules_of(report) == {"well_distance"}
    assert report.cell.devices[0].kind == "pfet"


def test_digital_device_may_sit_near_a_well(checked):
    assert checked(cases.well_distance_digital()).passed


def test_device_without_role_is_checked_as_matched(checked):
    report = checked(cases.well_distance_no_role())
    assert report.cell.devices[0].role is None
    assert rules_of(report) == {"well_distance"}


def test_gate_outside_hvi_fails(checked):
    report = checked(cases.outside_hvi())
    assert {finding.measured for finding in failing(report, "f_lengths")} == {"gate outside hvi"}


def test_guard_ring_needs_two_supply_domains(checked):
    report = checked(cases.ties_pass())
    assert not [finding for finding in report.findings if finding.rule == "guard_ring"]
    assert any(note.startswith("guard_ring: not applicable") for note in report.notes)
    ring = checked(cases.guard_ring_pass())
    assert ring.cell.supply_domains() == ["AVDD", "DVDD"]


# Library cells
@pytest.mark.parametrize("name", sorted(LIBRARY))
def test_library_cell_passes(name, tmp_path):
    LIBRARY[name](tmp_path)
    report = check(tmp_path / "gds" / f"{name}.gds")
    print(report.summary())
    assert report.passed, [finding.line() for finding in report.violations]


def test_cell_without_devices_says_so(tmp_path):
    LIBRARY["ptap_ring"](tmp_path)
    report = check(tmp_path / "gds" / "ptap_ring.gds")
    assert report.passed
    assert report.notes[0].startswith("no devices")


# Bad input
def with_label(text, x=1000, y=1000):
    layout = cases.dummy_poly_pass()
    cell = layout.top_cell()
    cell.shapes(layout.layer(200, 0)).insert(kdb.Text(text, kdb.Trans(x, y)))
    return layout


def test_missing_file(tmp_path):
    with pytest.raises(StyleError, match="no GDS file"):
        check(tmp_path / "none.gds")


def test_garbled_gds(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 10)
    with pytest.raises(StyleError, match="cannot read"):
        check(path)


def test_missing_cell(checked):
    with pytest.raises(StyleError, match="no cell 'nothere'"):
        checked(cases.dummy_poly_pass(), "nothere")


def test_unknown_role_label(checked):
    with pytest.raises(StyleError, match="unknown role label 'mirorr'"):
        checked(with_label("mirorr"))


def test_two_role_labels_on_one_device(checked):
    with pytest.raises(StyleError, match="two role labels"):
        checked(with_label("pair"))


def test_role_label_off_the_diffusion(checked):
    with pytest.raises(StyleError, match="lies on no device"):
        checked(with_label("mirror", -20000, -20000))


def test_two_top_cells(checked):
    layout = cases.dummy_poly_pass()
    layout.create_cell("stray")
    with pytest.raises(StyleError, match="2 top cells"):
        checked(layout)


def test_unknown_kit(tmp_path):
    path = tmp_path / "case.gds"
    cases.dummy_poly_pass().write(str(path))
    with pytest.raises(StyleError, match="nokit"):
        check(path, kit_name="nokit")


# Command line
def run_command(*args):
    return subprocess.run([sys.executable, "-m", "sanecells.style", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True)


def test_command_passes_and_fails(tmp_path):
    good, bad = tmp_path / "good.gds", tmp_path / "bad.gds"
    cases.well_distance_pass().write(str(good))
    cases.well_distance_fail().write(str(bad))

    result = run_command(good)
    assert result.returncode == 0, result.stdout
    assert result.stdout.splitlines()[-1].startswith("style well_distance_pass: PASS")

    result = run_command(bad)
    assert result.returncode == 1
    assert "FAIL well_distance M1" in result.stdout
    assert "1.990 um" in result.stdout
    assert result.stdout.splitlines()[-1].startswith("style well_distance_fail: FAIL")


def test_command_stops_on_bad_input(tmp_path):
    result = run_command(tmp_path / "none.gds")
    assert result.returncode == 2
    assert "no GDS file" in result.stderr
    assert "PASS" not in result.stdout


def test_placed_cell_is_checked_flat(checked):
    # the case's supply labels now sit in a subcell, so the wells count by connection alone
    layout = cases.guard_ring_fail()
    inner = layout.top_cell()
    wrapper = layout.create_cell("wrapper")
    wrapper.insert(kdb.CellInstArray(inner.cell_index(), kdb.Trans(kdb.Trans.R0, 7000, -3000)))
    report = checked(layout)
    assert report.cell.name == "wrapper"
    assert len(report.cell.supply_domains()) == 2
    [finding] = report.violations
    assert finding.rule == "guard_ring"
    assert (finding.place.x, finding.place.y) == (1570 + 7000, 1000 - 3000)


# Devices that share a diffusion, and other shapes
def test_pair_on_one_diffusion_is_two_devices(checked):
    report = checked(cases.pair_abba())
    assert [len(device.gates) for device in report.cell.devices] == [2, 2]
    assert {device.role for device in report.cell.devices} == {"pair"}
    assert report.measured("dummy_poly") == [1270, 1270]
    assert report.passed, [finding.line() for finding in report.violations]


def test_dummy_across_half_the_width_fails(checked):
    report = checked(cases.dummy_poly_short())
    assert [finding.measured for finding in failing(report, "dummy_poly")] == ["no stripe at the left end"]


def test_pfet_guard_ring_is_an_n_tap_ring(checked):
    assert checked(cases.guard_ring_pfet_pass()).passed
    assert rules_of(checked(cases.guard_ring_pfet_fail())) == {"guard_ring"}


# Cases from probing the checker
def test_taps_of_one_well_are_one_domain(checked):
    report = checked(cases.one_well_two_taps())
    assert report.cell.supply_domains() == ["AVDD"]
    assert report.passed


def test_well_placed_twice_is_two_domains(checked):
    report = checked(cases.well_cell_twice())
    assert len(report.cell.supply_domains()) == 2
    assert rules_of(report) == {"guard_ring"}


def test_gates_placed_apart_are_two_devices(checked):
    report = checked(cases.unit_twice())
    assert [len(device.gates) for device in report.cell.devices] == [1, 1]
    assert len(failing(report, "two_fingers")) == 2


def test_database_unit_is_read(checked):
    report = checked(cases.half_nanometre_unit())
    assert report.passed
    assert report.measured("dummy_poly") == [2645, 2645]
    assert report.cell.devices[0].place == kdb.Point(1570, 1000)


def test_well_touching_a_gate_leaves_it_an_nfet(checked):
    report = checked(cases.well_touching_switch())
    assert report.cell.devices[0].kind == "nfet"
    assert report.passed


def test_gate_across_a_well_edge_is_refused(checked):
    with pytest.raises(StyleError, match="partly inside an n-well"):
        checked(cases.well_over_switch())


def test_neighbour_gate_is_no_dummy(checked):
    # each device's nearest stripe on that side is the other one's far dummy
    report = checked(cases.neighbour_as_dummy())
    found = [(f.measured, f.value) for f in failing(report, "dummy_poly")]
    assert found == [("stripe 6.465 um beyond the right gate edge", 6465),
                     ("stripe 8.700 um beyond the left gate edge", 8700)]


def test_poly_over_a_tap_is_no_dummy(checked):
    report = checked(cases.dummy_over_tap())
    assert [f.measured for f in failing(report, "dummy_poly")] == ["no stripe at the right end"]


def test_rows_of_a_u_diffusion(checked):
    report = checked(cases.u_diffusion())
    lefts = [f for f in report.findings if f.rule == "dummy_poly" and "left" in f.measured]
    assert [(f.ok, f.value) for f in lefts] == [(True, 2645), (True, 2645)]
    assert [f.measured for f in failing(report, "dummy_poly")] == ["no stripe at the right end"] * 2


def test_wide_dummy_is_measured_to_its_far_edge(checked):
    report = checked(cases.wide_dummy())
    assert [f.value for f in failing(report, "dummy_poly")] == [10645]


def test_turned_device_names_its_ends_by_the_cell(checked):
    report = checked(cases.turned_without_dummy())
    [finding] = failing(report, "dummy_poly")
    assert finding.measured == "no stripe at the lower end"
    assert (finding.place.x, finding.place.y) == (10000 - 1000, 570)


def test_c_diffusion_ends_and_pitch(checked):
    report = checked(cases.c_diffusion())
    assert report.passed, [finding.line() for finding in report.violations]
    assert report.measured("dummy_poly") == [2645, 2645, 2645]


def test_short_arm_of_a_c_diffusion_fails(checked):
    report = checked(cases.c_diffusion(upper_end=5515))
    [finding] = failing(report, "diffusion_length")
    assert (finding.value, finding.place.x, finding.place.y) == (300, 5215, 5000)


def test_p_tap_touching_wells_joins_no_domains(checked):
    report = checked(cases.p_tap_touching_wells())
    assert report.cell.supply_domains() == ["AVDD", "DVDD"]
    assert rules_of(report) == {"guard_ring"}


@pytest.mark.parametrize("space, far", [(6000, 570 + 6000 + 2000), (200000, 570 + 200000 + 2000)])
def test_far_dummy_is_measured(space, far, checked):
    report = checked(cases.far_dummy(space))
    assert [finding.value for finding in failing(report, "dummy_poly")] == [far]


def test_very_wide_dummy_is_measured(checked):
    report = checked(cases.wide_dummy(200000))
    assert [finding.value for finding in failing(report, "dummy_poly")] == [200645]


def test_tenth_nanometre_unit_on_the_nm_grid(checked):
    report = checked(cases.tenth_nanometre_unit())
    assert report.measured("well_distance") == [2000]


def test_shape_between_nanometres_is_refused(checked):
    with pytest.raises(StyleError, match="off the 1 nm grid"):
        checked(cases.tenth_nanometre_unit(shift=4))


def test_zero_database_unit_is_refused(tmp_path):
    path = tmp_path / "case.gds"
    cases.dummy_poly_pass().write(str(path))
    data = bytearray(path.read_bytes())
    units = data.index(b"\x00\x14\x03\x05") + 4
    data[units:units + 16] = bytes(16)
    path.write_bytes(bytes(data))
    with pytest.raises(StyleError, match="database unit"):
        check(path)


def test_array_step_between_nanometres_is_refused(checked):
    layout = cases.tenth_nanometre_unit()
    inner = layout.top_cell()
    wrapper = layout.create_cell("wrapper")
    wrapper.insert(kdb.CellInstArray(inner.cell_index(), kdb.Trans(), kdb.Vector(200005, 0),
                                     kdb.Vector(0, 200000), 2, 1))
    with pytest.raises(StyleError, match="placement in cell wrapper"):
        checked(layout)
