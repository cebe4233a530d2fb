"""Leakage and mirror sizing studies"""

import re
import subprocess
import sys
from pathlib import Path

import pytest
from conftest import printed, run_case

ROOT = Path(__file__).resolve().parent.parent
STUDIES = ROOT / "benches" / "studies"


def test_printed_refuses_a_missing_figure():
    with pytest.raises(ValueError):
        printed("ff_125c_unit_2p3v_pa = 1\n", "ff_125c_unit_0p5v_pa")


def test_run_script_fails_on_a_deck_without_figures(tmp_path):
    deck = tmp_path / "empty.sp"
    deck.write_text("* no figures\nR1 a 0 1k\n.end\n")
    result = subprocess.run(["sh", str(STUDIES / "run.sh"), str(deck), "tt:27"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0


def test_switch_leakage_matches_a_dc_sweep(tmp_path):
    print("running the switch leakage study at ff, 125 C")
    result = subprocess.run(["sh", str(STUDIES / "run.sh"), str(STUDIES / "switch_leakage.sp"),
                             "ff:125"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr[-2000:]
    study_pa = printed(result.stdout, "ff_125c_unit_2p3v_pa")

    # sweep the same switch alone, with the diffusion of the study's deck
    finger, drain_length, source_length = 0.42, 0.645, 0.57
    print("sweeping one switch alone")
    swept_pa = printed(run_case(tmp_path, "switch_off_dc.sp", corner="ff", temp=125,
                                drain_area=finger * drain_length,
                                drain_perimeter=2 * (finger + drain_length),
                                source_area=2 * finger * source_length,
                                source_perimeter=4 * (finger + source_length)), "current_pa")

    print(f"study {study_pa:.1f} pA, sweep {swept_pa:.1f} pA")
    assert study_pa == pytest.approx(swept_pa, rel=0.02)


@pytest.mark.parametrize("first, second", [(-0.3, 0.1), (0.1, -0.3)])
def test_mirror_study_keeps_the_worst_error_in_either_order(tmp_path, first, second):
    deck = (STUDIES / "mirror_sizing.sp").read_text()
    formulas = re.findall(r"^\s*(let worst = .*worst.*)$", deck, re.M)
    assert len(formulas) == 1, "the mirror study has no single running worst"
    print(f"running worst of {first} and {second}")
    output = run_case(tmp_path, "worst_of_two.sp", first=first, second=second, formula=formulas[0])
    assert printed(output, "worst") == pytest.approx(0.3)


# Magic's met4 over met3 area capacitance in the kit's tech file, in fF/um2
MET4_OVER_MET3_FF = 0.08403


def test_mim_wiring_study_prices_the_added_met4_and_the_unit_size():
    print("running the MiM wiring study")
    result = subprocess.run([sys.executable, "-m", "benches.studies.mim_wiring"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr[-2000:]
    stripes = printed(result.stdout, "stripes_wiring_ff")
    covered = printed(result.stdout, "covered_wiring_ff")
    added = printed(result.stdout, "added_met4_um2")

    # by hand, the added met4 over the plate at Magic's area coefficient, fringes left out
    hand = MET4_OVER_MET3_FF * added
    print(f"stripes {stripes:.3f} fF, covered {covered:.3f} fF, hand {hand:.3f} fF for {added:.1f} um2")
    assert 0.5 < stripes < covered
    assert 0.5 * hand < covered - stripes < 2 * hand

    # the swept 4 um plate is mim_plate itself, and a larger unit carries less wiring for its size
    assert printed(result.stdout, "w4_2x2_plate_wiring_pct") == pytest.approx(100 * stripes / (4 * 2 * 4.15 ** 2),
                                                                               rel=0.002)
    plates = [printed(result.stdout, f"w{size}_2x2_plate_wiring_pct") for size in (1, 2, 3, 4, 6, 9)]
    rings = [printed(result.stdout, f"w{size}_2x2_ring_wiring_pct") for size in (1, 2, 3, 4, 6, 9)]
    print("plates " + ", ".join(f"{value:.2f}%" for value in plates))
    print("rings " + ", ".join(f"{value:.2f}%" for value in rings))
    assert plates == sorted(plates, reverse=True)
    assert all(ring > plate for ring, plate in zip(rings, plates))


# Ring corner study

def test_ring_corner_gap_matches_a_hand_calculation():
    from benches.studies.ring_corner import end_gaps

    # A 9.25 um side holds (9250 - 70) // 340 = 27 licons over 27 x 340 - 170 = 9010 nm,
    # centred, and its li reaches 80 nm past them: 9170 nm long, 40 nm from each end.
    # (9170 + 190) // 360 = 26 mcons take 26 x 360 - 190 = 9170 nm, the whole li.
    bottom, top, licons = end_gaps(9250, closed=False)
    assert (bottom, top, licons) == (40, 40, 27)


def test_ring_corner_range_ends_just_past_its_last_short_height():
    from benches.studies.ring_corner import short_ranges

    # 9.305 um ends 65 nm short, 9.31 um exactly at the kept 70 nm
    assert short_ranges(9300, 9315) == [(9300, 9305, 27, 65)]
    assert short_ranges(9310, 9315) == []


@pytest.mark.parametrize("gaps", [[(65, 65, 27), (40, 45, 27)], [(40, 45, 27), (65, 65, 27)]],
                         ids=["least_last", "least_first"])
def test_ring_corner_range_keeps_its_least_gap(monkeypatch, gaps):
    from benches.studies import ring_corner

    found = iter(gaps)
    monkeypatch.setattr(ring_corner, "end_gaps", lambda height, closed: next(found))
    assert ring_corner.short_ranges(9300, 9305) == [(9300, 9305, 27, 40)]


@pytest.mark.parametrize("options", [["--lowest", "0.5"], ["--lowest", "1.0025"],
                                     ["--lowest", "3", "--highest", "2"], ["--lowest", "x"]],
                         ids=["under_1um", "off_grid", "reversed", "garbled"])
def test_ring_corner_refuses_bad_heights(options):
    result = subprocess.run([sys.executable, "-m", "benches.studies.ring_corner", *options], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0


# row density study
ROWS = [("region", "VSS", [("kept", [], ["A"], ["VSS"], {}),
                           ("laned", [], ["B"], [], {"top": ["L1"], "bottom": ["L2"]})])]


def test_row_density_puts_lanes_and_rails_back_on_tracks():
    from benches.studies import row_density
    print("moving lane nets and rails back onto tracks")
    rows = row_density.tracked(ROWS)[0][2]
    assert rows[0][2:] == (["A"], ["VSS"], {})
    assert rows[1][2:] == (["B", "L1"], ["L2", "VSS"], {})
    rows = row_density.with_rails(ROWS)[0][2]
    assert rows[1][2:] == (["B"], ["VSS"], {"top": ["L1"], "bottom": ["L2"]})
    rows = row_density.unlaned(ROWS)[0][2]
    assert rows[1][2:] == (["B", "L1"], ["L2"], {})


@pytest.mark.parametrize("kept, expected", [({"kept"}, ["VSS"]), (set(), [])])
def test_row_density_takes_rails_off_tracks_except_where_kept(kept, expected):
    from benches.studies import row_density
    rows = row_density.railed(ROWS, kept)[0][2]
    assert rows[0][3] == expected
    assert row_density.kept_rails(ROWS) == {"kept"}


def test_row_density_refuses_a_missing_sizing(tmp_path):
    from benches.studies import row_density
    assert row_density.main(["--sizing", str(tmp_path / "neuron.json")]) == 2


# leak chain study
def test_leak_chain_ratios_are_the_squares_of_the_stack_lengths():
    from benches.studies import leak_chain
    chain = leak_chain.CHAINS["kept"]
    print("ratios of the kept chain by W/L, and its gate")
    assert leak_chain.ratios(chain) == pytest.approx([1 / 4, 1 / 16, 1 / 16])
    assert leak_chain.gate_um2(chain) == pytest.approx(224.0)


def test_leak_chain_factors_divide_each_step_by_its_ratio():
    from benches.studies import leak_chain
    chain = leak_chain.CHAINS["kept"]
    print("a step that carries twice its ratio reads 2, the others 1")
    steps, leak = leak_chain.factors(chain, {"kr_na": 50.0, "lk_na": 3.125, "leak_na": 0.1953125})
    assert steps == pytest.approx([2.0, 1.0, 1.0])
    assert leak == pytest.approx(0.1953125)


@pytest.mark.parametrize("leaks", [[0.3, 0.45], [0.45, 0.3]])
def test_leak_chain_spread_is_greatest_over_least_in_either_order(leaks):
    from benches.studies import leak_chain
    assert leak_chain.spread(leaks) == pytest.approx(1.5)


@pytest.mark.parametrize("output", ["kr_na = 25\nlk_na = 1.5\n", "kr_na = 25\nlk_na = 1.5\nleak_na = 0\n",
                                    "kr_na = 25\nlk_na = nan\nleak_na = 0.4\n"])
def test_leak_chain_refuses_a_missing_zero_or_garbled_current(output):
    from benches.studies import leak_chain
    from sanecells.sizing import SizingError
    print("reading a run that printed a current too few, a zero or a nan")
    with pytest.raises(SizingError):
        leak_chain.currents(output)


# tracks over the devices study
def test_over_devices_refuses_a_missing_sizing(tmp_path):
    from benches.studies import over_devices
    assert over_devices.main(["--sizing", str(tmp_path / "neuron.json")]) == 2


def test_over_devices_puts_back_the_segment_order_before_the_step():
    from benches.studies import over_devices
    from sanecells.blocks import neuron
    before = over_devices.reordered(over_devices.KEPT_REGIONS, over_devices.CHANNEL_ORDER)
    rows = {name: specs for _, _, region_rows in before for name, specs, _, _, _ in region_rows}
    assert rows["mirror"][-1] == ("plain", "MPB") and rows["timer"][0] == ("plain", "MTR")
    kept = {name: specs for _, _, region_rows in over_devices.KEPT_REGIONS for name, specs, _, _, _ in region_rows}
    for name, specs in rows.items():
        assert sorted(map(str, specs)) == sorted(map(str, kept[name])), name
