"""Second simulations of the neuron budgets"""

import json
import statistics
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest
from conftest import printed, run_case

from sanecells.primitives.mim import MODEL as MIM_MODEL
from sanecells.sizing.fits import LIMITS, corners, junctions
from sanecells import kit
from sanecells.sizing.neuron import DRAIN_FF_PER_UM, VMEM_MARGIN, WIRING_FF, spice_lines
from sanecells.sizing.ngspice import workers

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "build" / "sizing" / "neuron.json"

SAMPLES = 40

# Within 5%. The deck holds the divider that gave the hand leak, and the off devices at widths
# that the fits swept, so only the mirror branch is estimated, near 1% of the sink.
SINK_TOLERANCE = 0.05

# Within 25%, about 34 mV: the hand VSD is the difference of two gate voltages from the fits,
# each good to a few mV, over one plus the fitted body effect. A factor of 2 moves it by 68 mV.
MIRROR_VSD_TOLERANCE = 0.25

# Within 10%, about 0.1 V: the hand puts the top where the cascode keeps ln(100) thermal
# voltages of VDS, and M2's own current drifts a little before that.
HEADROOM_TOLERANCE = 0.10

# As the pair bench test: three sigmas of a sigma from 40 samples
PAIR_TOLERANCE = 0.35

# A sigma from 200 samples is good to 5% at one standard error, 10% at two. The hand adds each
# step's threshold sigmas times gm/I, and fails by a third, as a factor of 2 or a step left out would.
LEAK_SAMPLES = 200
LEAK_SEED = 11
LEAK_TOLERANCE = 1 / 3

# Within 30%. The hand charges TIMER at the recharge current up to the detector's trip point,
# with node capacitance from gate area, drain width and 2 fF of wiring where the deck has the
# kit's own, and adds the detector's fall and the inverters.
REFRACTORY_TOLERANCE = 0.30

# Within 45%, so that a factor of 2 either way still fails. The hand delays add a slew time for
# each node, with the capacitance by hand and the average of each node's current, which reads
# slow against the deck.
COMPARATOR_TOLERANCE = 0.45

# Both FIRE figures are a millivolt or less, so they get an absolute bound. 0.3 mV still tells
# 1 mV from 2 mV or 0.5 mV, and a swapped O2 level moves FIRE by volts.
FIRE_BOUND_V = 0.3e-3


@pytest.fixture(scope="module")
def sizing():
    if not SIZING.is_file():
        pytest.fail(f"no {SIZING.relative_to(ROOT)}; run make sizing")
    return json.loads(SIZING.read_text())


@pytest.fixture(scope="module")
def kit_corners():
    return {corner.name: corner for corner in corners(ROOT / LIMITS)}


def device_lines(sizing, names, diffusion=()):
    """Deck lines of the named devices, a stack by its name, with the row's drain and source diffusion
    on those in diffusion."""
    chosen = [device for device in sizing["devices"] if device["name"] in names or device.get("stack") in names]
    missing = sorted(set(names) - {device["name"] for device in chosen} - {device.get("stack") for device in chosen})
    if missing:
        raise ValueError(f"the sizing has no device {', '.join(missing)}")
    stray = sorted(set(diffusion) - set(names))
    if stray:
        raise ValueError(f"diffusion asked for {', '.join(stray)}, which the deck does not hold")

    by_name = {device["name"]: device for device in chosen}
    lines = []
    for line in spice_lines(chosen):
        device = by_name[line.split()[0][1:]]
        if device["name"] in diffusion:
            areas = junctions(device["width"], device["fingers"])
            line += " " + " ".join(f"{key}={value:.6g}" for key, value in areas.items())
        lines.append(line)
    return "\n".join(lines)


def capacitor_lines(sizing, name):
    """Kit MiM units of one capacitor, top plate first."""
    found = [capacitor for capacitor in sizing["capacitors"] if capacitor["name"] == name]
    if len(found) != 1:
        raise ValueError(f"the sizing has {len(found)} capacitors {name}")
    capacitor = found[0]
    return "\n".join(f"X{name}{unit} {capacitor['top']} {capacitor['bottom']} {MIM_MODEL} "
                     f"w={capacitor['unit_width']:g} l={capacitor['unit_length']:g}"
                     for unit in range(1, capacitor["rows"] * capacitor["columns"] + 1))


# deck lines
def test_device_lines_refuse_a_device_the_sizing_lacks(sizing):
    print("asking for a device that the sizing does not hold")
    with pytest.raises(ValueError, match="no device MXX"):
        device_lines(sizing, ["MNB", "MXX"])
    with pytest.raises(ValueError, match="diffusion asked for MRS"):
        device_lines(sizing, ["MNB"], diffusion=["MRS"])


# VMEM sink
def test_vmem_sink_matches_the_hand_figure_at_ff_hot(tmp_path, sizing, kit_corners):
    corner = kit_corners["ff_hot"]
    conditions = sizing["conditions"]
    figures = sizing["budgets"][corner.name]
    hand = figures["sink_half_na"] - figures["mirror_off_half_na"]

    # The fits measured every off current with the row's diffusion, so the switch and the mirror
    # output carry it too. The leak curve was run without it, so the divider goes without.
    leak = [device["name"] for device in sizing["devices"] if device["block"] == "leak"]
    devices = device_lines(sizing, ["MNB", *leak, "MRS", "M2", "MC2", "MB", "MNC"], diffusion=["MRS", "M2", "MC2"])

    vmem = conditions["vth"] / 2
    print(f"running the VMEM sink at {corner.name} with VMEM held at {vmem:g} V")
    output = run_case(tmp_path, "vmem_sink_op.sp", process=corner.process, temp=corner.temp,
                      avdd=conditions["avdd"], ibias=conditions["ibias"], vmem=vmem, devices=devices)
    sink = printed(output, "sink_na")
    print(f"net sink: deck {sink:.4f} nA, hand {hand:.4f} nA "
          f"({figures['sink_half_na']:.4f} nA sink less {figures['mirror_off_half_na']:.4f} nA mirror)")
    assert sink == pytest.approx(hand, rel=SINK_TOLERANCE)


# leak sigma
def test_leak_sigma_matches_a_monte_carlo_at_its_worst_corner(tmp_path, sizing, kit_corners):
    worst = max(sizing["budgets"], key=lambda name: sizing["budgets"][name]["leak_sigma_pct"])
    corner = kit_corners[worst]
    conditions = sizing["conditions"]
    hand = sizing["budgets"][corner.name]["leak_sigma_pct"]
    divider = [device["name"] for device in sizing["devices"]
               if device["block"] == "leak" or device.get("stack") == "MNB"]
    vmem = conditions["vth"] / 2

    # every copy of the divider gets its own mismatch draw from the kit
    copies = "\n".join(f"Xdivider{index} VMEM{index} AVDD VSS divider\nVvmem{index} VMEM{index} 0 {vmem:g}"
                       for index in range(1, LEAK_SAMPLES + 1))
    prints = "\n".join(f"let leak = -vvmem{index}#branch * 1e9\necho \"leak_na_{index} = $&leak\""
                       for index in range(1, LEAK_SAMPLES + 1))
    print(f"running {LEAK_SAMPLES} mismatch samples of the leak divider at {corner.name}, seed {LEAK_SEED}, "
          f"VMEM at {vmem:g} V")
    output = run_case(tmp_path, "leak_mismatch_op.sp", process=corner.process, temp=corner.temp,
                      seed=LEAK_SEED, ibias=conditions["ibias"], avdd=conditions["avdd"],
                      devices=device_lines(sizing, divider), copies=copies, prints=prints)
    leaks = [printed(output, f"leak_na_{index}") for index in range(1, LEAK_SAMPLES + 1)]
    if min(leaks) <= 0:
        pytest.fail(f"a sample sinks no current: {min(leaks):g} nA")
    deck = statistics.stdev(leaks) / statistics.mean(leaks) * 100
    print(f"leak sigma: deck {deck:.2f}% from {len(leaks)} samples (mean {statistics.mean(leaks):.4f} nA), "
          f"hand {hand:.2f}%")
    assert deck == pytest.approx(hand, rel=LEAK_TOLERANCE)


# membrane mirror headroom
@pytest.fixture(scope="module")
def headroom_output(tmp_path_factory, sizing, kit_corners):
    corner = kit_corners["ss_cold"]
    conditions = sizing["conditions"]
    current = sizing["budgets"][corner.name]["mirror_at_na"] * 1e-9
    devices = device_lines(sizing, ["MNB", "MNP", "MPB", "MNC", "M1", "M2", "MC1", "MC2", "MB"])
    print(f"running the membrane mirror at {corner.name}, AVDD {conditions['avdd_low']:g} V, "
          f"{current * 1e9:g} nA out of IN, VMEM swept")
    return run_case(tmp_path_factory.mktemp("headroom"), "mirror_headroom_dc.sp", process=corner.process,
                    temp=corner.temp, avdd=conditions["avdd_low"], ibias=conditions["ibias"], input=current,
                    vth=conditions["vth"], step=0.005, devices=devices)


def test_mirror_vsd_matches_the_hand_figure_at_ss_cold(sizing, headroom_output):
    hand = sizing["budgets"]["ss_cold"]["mirror_vds_v"]
    deck = printed(headroom_output, "m1_vsd_v")
    print(f"VSD of M1 at VMEM = VTH: deck {deck * 1e3:.1f} mV, hand {hand * 1e3:.1f} mV")
    assert deck == pytest.approx(hand, rel=MIRROR_VSD_TOLERANCE)


def test_vmem_top_matches_the_hand_figure_at_ss_cold(sizing, headroom_output):
    floor = sizing["conditions"]["vth"] + VMEM_MARGIN
    hand = sizing["budgets"]["ss_cold"]["vmem_top_v"] - floor
    deck = printed(headroom_output, "vmem_top_v") - floor
    print(f"VMEM top above {floor:g} V, output within 1% of its value at VTH: "
          f"deck {deck:.3f} V, hand {hand:.3f} V")
    assert deck == pytest.approx(hand, rel=HEADROOM_TOLERANCE)


# preamplifier offset
def test_pair_offset_sigma_matches_pelgrom_at_tt(tmp_path, sizing, kit_corners):
    corner = kit_corners["tt"]
    conditions = sizing["conditions"]
    figures = sizing["budgets"][corner.name]
    hand = figures["pair_mv"]
    devices = device_lines(sizing, ["MNB", "MA1", "MA2", "MAT"])

    def offset_mv(seed):
        output = run_case(tmp_path / f"seed_{seed}", "pair_offset_dc.sp", process=corner.process,
                          temp=corner.temp, seed=seed, ibias=conditions["ibias"], vth=conditions["vth"],
                          preamp=figures["preamp_out_v"], devices=devices)
        return printed(output, "offset_mv")

    print(f"running {SAMPLES} mismatch samples of the preamplifier pair at {corner.name}, seeds 1 to {SAMPLES}")
    with ThreadPoolExecutor(max_workers=workers()) as pool:
        offsets = list(pool.map(offset_mv, range(1, SAMPLES + 1)))
    deck = statistics.stdev(offsets)
    print(f"pair offset sigma: deck {deck:.3f} mV from {len(offsets)} samples "
          f"(mean {statistics.mean(offsets):+.3f} mV), Pelgrom {hand:.3f} mV")
    assert deck == pytest.approx(hand, rel=PAIR_TOLERANCE)


# refractory time
def test_refractory_time_matches_the_hand_figure_at_tt(tmp_path, sizing, kit_corners):
    corner = kit_corners["tt"]
    conditions = sizing["conditions"]
    hand = sizing["budgets"][corner.name]["refractory_ns"]
    devices = device_lines(sizing, ["MNB", "MNC", "MB", "MTR", "MTD", "MDN", "MDP", "MIAN", "MIAP", "MIBN",
                                    "MIBP", "MRS", "MLN", "MLP"])

    # give each node the wiring that the hand figure allows it
    wiring = "\n".join(f"Cwiring_{node} {node} 0 {WIRING_FF:g}f" for node in ("TIMER", "DET", "DETB", "RESET"))

    print(f"running the refractory timer at {corner.name} with FIRE pulsed and {WIRING_FF:g} fF of wiring a node")
    output = run_case(tmp_path, "refractory_tran.sp", process=corner.process, temp=corner.temp,
                      avdd=conditions["avdd"], half=conditions["avdd"] / 2, ibias=conditions["ibias"],
                      devices=devices, capacitors=capacitor_lines(sizing, "CT") + "\n" + wiring)
    deck = printed(output, "refractory_ns")
    print(f"FIRE falling to RESET falling: deck {deck:.1f} ns, hand {hand:.1f} ns")
    assert deck == pytest.approx(hand, rel=REFRACTORY_TOLERANCE)


# FIRE levels
@pytest.fixture(scope="module")
def fire_output(tmp_path_factory, sizing, kit_corners):
    corner = kit_corners["tt"]
    conditions = sizing["conditions"]
    o2_low = sizing["budgets"][corner.name]["o2_low_v"]
    print(f"running the output stage at {corner.name} with O2 at {o2_low:.3f} V, then at AVDD")
    return run_case(tmp_path_factory.mktemp("fire"), "fire_levels_op.sp", process=corner.process,
                    temp=corner.temp, avdd=conditions["avdd"], ibias=conditions["ibias"], o2_low=o2_low,
                    devices=device_lines(sizing, ["MNB", "MO", "MOL", "MTD"]))


@pytest.mark.parametrize("name, what", [("fire_high_drop_v", "FIRE high, below AVDD"),
                                        ("fire_low_v", "FIRE low")])
def test_fire_level_matches_the_hand_figure_at_tt(sizing, fire_output, name, what):
    hand = sizing["budgets"]["tt"][name]
    deck = printed(fire_output, name)
    print(f"{what}: deck {deck * 1e3:.3g} mV, hand {hand * 1e3:.3g} mV")
    assert deck == pytest.approx(hand, abs=FIRE_BOUND_V, rel=0)


# comparator delays
@pytest.fixture(scope="module")
def comparator_output(tmp_path_factory, sizing, kit_corners):
    corner = kit_corners["tt"]
    conditions = sizing["conditions"]
    figures = sizing["budgets"][corner.name]
    membrane = next(capacitor for capacitor in sizing["capacitors"] if capacitor["name"] == "CM")
    slope = max(conditions["bench_currents_na"]) * 1e-9 / (membrane["capacitance_ff"] * 1e-15)
    start = conditions["vth"] - 0.05

    # ramp well past the hand delay, hold, then reset and wait for FIRE to fall
    ramp_end = 0.05 / slope + 3 * figures["comparator_ns"] * 1e-9
    hold_end = ramp_end + 0.5e-6
    reset_end = hold_end + 10e-9
    stop = reset_end + 3 * figures["comparator_return_ns"] * 1e-9
    devices = device_lines(sizing, ["MNB", "MNP", "MPB", "MA1", "MA2", "MAT", "MAD1", "MAD2", "MAS1", "MAS2",
                                    "MB1", "MB2", "MBT", "MBM1", "MBM2", "MO", "MOL", "MTD"])
    wiring = "\n".join(f"Cwiring_{node} {node} 0 {WIRING_FF:g}f" for node in ("P1", "P2", "O1", "O2", "FIRE"))
    print(f"running the comparator at {corner.name} on a VMEM ramp of {slope * 1e-6:.3f} V/us, then a reset, "
          f"with {WIRING_FF:g} fF of wiring a node")
    return run_case(tmp_path_factory.mktemp("comparator"), "comparator_tran.sp", process=corner.process,
                    temp=corner.temp, avdd=conditions["avdd"], ibias=conditions["ibias"], vth=conditions["vth"],
                    half=conditions["avdd"] / 2, start=start, ramp_end=ramp_end, top=start + slope * ramp_end,
                    hold_end=hold_end, reset_end=reset_end, stop=stop, devices=devices, wiring=wiring)


@pytest.mark.parametrize("name, what", [("comparator_ns", "VMEM rising through VTH to FIRE rising"),
                                        ("comparator_return_ns", "VMEM reset through VTH to FIRE falling")])
def test_comparator_delay_matches_the_hand_figure_at_tt(sizing, comparator_output, name, what):
    hand = sizing["budgets"]["tt"][name]
    deck = printed(comparator_output, name)
    print(f"{what}: deck {deck:.1f} ns, hand {hand:.1f} ns")
    assert deck == pytest.approx(hand, rel=COMPARATOR_TOLERANCE)


# drain capacitance of the hand nodes
@pytest.mark.parametrize("kind, supply, gate, drain, width, length", [
    ("nfet", 0.0, 0.3, 1.65, 1.0, 0.5),
    ("pfet", 3.3, 2.4, 0.3, 16.0, 2.0)])
def test_drain_capacitance_matches_the_hand_figure(tmp_path, kind, supply, gate, drain, width, length):
    print(f"measuring the drain capacitance of a {width:g} um {kind} at {length:g} um")
    output = run_case(tmp_path, "drain_capacitance_ac.sp", supply=supply, gate=gate, drain=drain,
                      model=kit.device_name(kind), width=width, length=length)
    deck = printed(output, "drain_ff_per_um")
    print(f"drain capacitance: deck {deck:.3f} fF/um, hand {DRAIN_FF_PER_UM:.3f} fF/um")
    assert deck == pytest.approx(DRAIN_FF_PER_UM, rel=0.2)
