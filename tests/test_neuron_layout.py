"""Neuron floorplan and layout"""

import json
from pathlib import Path

import klayout.db as kdb
import pytest

from sanecells.blocks import neuron
from sanecells.draw import Box
from sanecells.primitives.row import metal_share, unequal_groups

ROOT = Path(__file__).parent.parent
SIZING = ROOT / "build" / "sizing" / "neuron.json"
LIMITS = ROOT / "signoff" / "neuron.limits.toml"


def sizing_text():
    assert SIZING.exists(), f"{SIZING} is missing: run make sizing"
    return SIZING.read_text()


@pytest.fixture(scope="module")
def sizing():
    sizing_text()
    return neuron.load(SIZING)


@pytest.fixture(scope="module")
def plan(sizing):
    devices, _ = sizing
    print("placing the rows of the sizing")
    return neuron.place(neuron.build_rows(devices))


def test_a_segment_of_unlike_devices_is_refused(sizing):
    devices, _ = sizing
    with pytest.raises(ValueError, match="differ in width, length or role"):
        neuron.segment(("shared", "MAT", "MO"), devices)


def test_every_transistor_of_the_sizing_lies_in_exactly_one_row(sizing):
    devices, _ = sizing
    placed = [name for _, _, rows in neuron.regions(devices) for _, specs, _, _, _ in rows for spec in specs
              for name in neuron._names(spec)]
    assert sorted(placed) == sorted(devices)


def test_a_series_pair_joins_on_the_net_between_them(sizing):
    devices, _ = sizing
    segment = neuron.segment(("join", ("plain", "MKS1"), ("plain", "MKS2")), devices)
    print(f"columns {segment.columns}")
    assert segment.columns == ["L1", "VMEM", "L1", "L2", "L1"]


@pytest.mark.parametrize("spec, message", [(("join", ("plain", "MKS1"), ("plain", "MKS3")), "shares no net"),
                                           (("join", ("plain", "MKS1")), "two parts or more")])
def test_a_join_without_a_common_net_or_a_second_part_is_refused(sizing, spec, message):
    devices, _ = sizing
    with pytest.raises(ValueError, match=message):
        neuron.segment(spec, devices)


def test_a_region_starts_below_the_lowest_well_above_it_in_either_order():
    def row(name, region, top, well_bottom):
        outer = Box(0, top - 5000, 10000, top)
        well = None if well_bottom is None else Box(-2000, well_bottom, 12000, top + 2000)
        return neuron.Row(name, region, "AVDD", "pfet", [], {"top": [], "bottom": []}, {}, False, outer=outer,
                          well=well)

    for wells in ((-7000, -9000), (-9000, -7000)):
        rows = [row("first", "well", 0, wells[0]), row("second", "well", 0, wells[1]),
                row("third", "substrate", 0, None)]
        plan = neuron.place(rows)
        print(f"wells ending at {wells}: third row top at {plan.rows[2].placed(plan.rows[2].outer).y2}")
        lowest = min(r.placed(r.well).y1 for r in plan.rows[:2])
        assert plan.rows[2].placed(plan.rows[2].outer).y2 == lowest - neuron.WELL_CLEARANCE


def test_area_limit_is_the_cell_area_row():
    assert neuron.area_limit(LIMITS) == 3000.0


@pytest.mark.parametrize("text", ["", "[[spec]]\nname = 'cell_area'\nfigure = 'neuron.area_um2'\n",
                                  "[[spec]\nfigure = 'neuron.area_um2'\nmax = 3000\n",
                                  "[[spec]]\nfigure = 'neuron.area_um2'\nmax = 1\n"
                                  "[[spec]]\nfigure = 'neuron.area_um2'\nmax = 2\n"])
def test_area_limit_fails_on_a_missing_or_garbled_row(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(ValueError):
        neuron.area_limit(path)


def test_report_says_miss_just_past_the_limit(plan, sizing):
    _, capacitors = sizing
    total = neuron.um2(neuron.bounding_box(plan, capacitors))
    assert "within the" in neuron.report(plan, capacitors, total + 0.1)
    assert "MISS, over the" in neuron.report(plan, capacitors, total - 0.1)


def test_rows_and_the_rest_add_up_to_the_bounding_box(plan, sizing):
    _, capacitors = sizing
    rows, rest = neuron.areas(plan, capacitors)
    assert sum(area for _, area in rows.values()) == pytest.approx(rest["rows"], rel=1e-12)
    assert rest["rows"] + rest["well margins, gaps and unused"] == pytest.approx(rest["total"], rel=1e-12)
    assert rest["total"] == pytest.approx(neuron.um2(neuron.bounding_box(plan, capacitors)), rel=1e-12)


def test_gate_of_the_rows_is_the_sizing_gate(plan, sizing):
    devices, _ = sizing
    by_hand = sum(device["width"] * device["fingers"] * device["length_um"] for device in devices.values())
    drawn = sum(neuron.row_gate(row) for row in plan.rows)
    print(f"gate of the rows {drawn:.2f} um2, of the sizing {by_hand:.2f} um2")
    assert drawn == pytest.approx(by_hand, rel=1e-6)


@pytest.fixture(scope="module")
def drawn(plan, sizing):
    _, capacitors = sizing
    print("drawing the neuron")
    drawing, _ = neuron.draw(plan, capacitors)
    return drawing


LEAK_AND_CENTROID_GROUPS = {"MKR", "MNB", "MKD", "M1+M2", "MBM1+MBM2", "MAD1+MAD2", "MAS1+MAS2", "MB1+MB2",
                            "MA1+MA2"}


@pytest.mark.parametrize("layer", ["met1", "met2", "met3", "met4"])
def test_metal_over_the_halves_of_every_matched_group_is_equal(plan, drawn, layer):
    gates, groups = neuron.matched_groups(plan)
    assert set(groups) == LEAK_AND_CENTROID_GROUPS
    metal = drawn.region(f"{layer}.drawing")
    shares = {group: round(metal_share(metal, [box for name in members for box in gates[name]]), 4)
              for group, members in groups.items()}
    print(f"{layer} over each group: {shares}")
    assert unequal_groups(metal, gates, groups) == {}


def test_no_track_runs_over_the_leak_chain(sizing, plan, drawn):
    gates, groups = neuron.matched_groups(plan)
    metal = drawn.region("met2.drawing") + drawn.region("met3.drawing")
    for group in neuron.leak_groups(sizing[0]):
        assert metal_share(metal, [box for name in groups[group] for box in gates[name]]) == 0


def test_capacitors_lie_over_no_matched_device(plan, drawn):
    gates, groups = neuron.matched_groups(plan)
    matched = kdb.Region()
    for members in groups.values():
        for box in (box for name in members for box in gates[name]):
            matched.insert(kdb.Box(box.x1, box.y1, box.x2, box.y2))
    overlap = drawn.region("capm.drawing") & matched
    print(f"capm over matched gates: {overlap.area()} nm2")
    assert drawn.region("capm.drawing").area() > 0 and overlap.is_empty()


def build(folder, monkeypatch):
    """Draw the neuron from the sizing into a build folder of its own, and read it back."""
    monkeypatch.setenv("SANECELLS_BUILD", str(folder))
    (folder / "sizing").mkdir()
    (folder / "sizing" / "neuron.json").write_text(sizing_text())
    assert neuron.main(["--limits", str(LIMITS)]) == 0
    layout = kdb.Layout()
    layout.read(str(folder / "gds" / "neuron.gds"))
    return layout


def test_drawn_layout_keeps_the_floorplan_bounding_box(tmp_path, monkeypatch, plan, sizing):
    _, capacitors = sizing
    layout = build(tmp_path, monkeypatch)
    drawn = layout.top_cell().bbox()
    predicted = neuron.um2(neuron.bounding_box(plan, capacitors))
    area = drawn.width() * drawn.height() / 1e6
    print(f"floorplan {predicted:.1f} um2, drawn {area:.1f} um2")
    assert area == pytest.approx(predicted, rel=0.01)


def test_sizing_estimate_is_within_5_percent_of_the_drawn_box(tmp_path, monkeypatch):
    estimate = json.loads(sizing_text())["area"]["total_um2"]
    layout = build(tmp_path, monkeypatch)
    drawn = layout.top_cell().bbox()
    area = drawn.width() * drawn.height() / 1e6
    print(f"make sizing {estimate:.1f} um2, drawn {area:.1f} um2, {estimate / area - 1:+.2%}")
    assert abs(estimate / area - 1) <= 0.05


def test_drawn_layout_labels_every_pin_of_the_symbol(tmp_path, monkeypatch):
    layout = build(tmp_path, monkeypatch)
    labels = set()
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype == 5:
            labels |= {shape.text.string for shape in layout.top_cell().shapes(index).each() if shape.is_text()}
    assert labels == {"AVDD", "DVDD", "VSS", "IN", "VTH", "IBIAS", "SPIKE", "VMEM"}


def test_command_fails_without_writing_on_a_missing_sizing(tmp_path, monkeypatch):
    monkeypatch.setenv("SANECELLS_BUILD", str(tmp_path))
    assert neuron.main(["--limits", str(LIMITS)]) == 1
    assert not (tmp_path / "gds" / "neuron.gds").exists()


def test_command_fails_on_a_garbled_sizing(tmp_path, monkeypatch):
    monkeypatch.setenv("SANECELLS_BUILD", str(tmp_path))
    (tmp_path / "sizing").mkdir()
    data = json.loads(sizing_text())
    del data["capacitors"]
    (tmp_path / "sizing" / "neuron.json").write_text(json.dumps(data))
    assert neuron.main(["--limits", str(LIMITS)]) == 1
    assert not (tmp_path / "gds" / "neuron.gds").exists()
