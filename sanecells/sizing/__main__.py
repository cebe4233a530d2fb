"""Neuron sizing tables"""

import argparse
import sys
from pathlib import Path

from sanecells.kit import KitError
from sanecells.sizing import SizingError
from sanecells.sizing.fits import Fits
from sanecells.sizing import leak
from sanecells.sizing.neuron import (AREA_LIMIT, AVDD, AVDD_LOW, CURRENT_SIZED, GATE_LIMIT, GATE_TARGETS, IBIAS,
                                     LIMITS, Neuron, first_misses, gate_budget, in_leak_chain, record, result,
                                     spice_lines, write)
from sanecells.sizing.area import rows_area
from sanecells.sizing.search import KNOBS, candidates, choose, order

# Budgets printed at each corner, with their unit and format
PRINTED = [
    ("quiescent_ua", "quiescent current", "uA", "{:.3f}"),
    ("leak_ratio_na", "leak by the unit ratios", "nA", "{:.3f}"),
    ("leak_na", "leak at VTH/2, kit operating point", "nA", "{:.3f}"),
    ("leak_sigma_pct", "leak sigma", "%", "{:.1f}"),
    ("leak_low_na", "leak, 3 sigma low", "nA", "{:.3f}"),
    ("sink_high_na", "VMEM sink, nominal, highest", "nA", "{:.3f}"),
    ("sources_na", "off-current sources into VMEM", "nA", "{:.3f}"),
    ("sink_margin_na", "least sink less sources, 0.2 V to VTH", "nA", "{:.3f}"),
    ("rest_v", "highest VMEM where the sink is short", "V", "{:.3f}"),
    ("offset_sigma_mv", "threshold offset sigma", "mV", "{:.2f}"),
    ("preamp_gain", "preamplifier gain", "", "{:.2f}"),
    ("trip_v", "timer trip point", "V", "{:.3f}"),
    ("recharge_na", "timer recharge current", "nA", "{:.1f}"),
    ("refractory_ns", "refractory time", "ns", "{:.0f}"),
    ("comparator_ns", "comparator delay at 100 nA", "ns", "{:.0f}"),
    ("comparator_return_ns", "comparator return after reset", "ns", "{:.0f}"),
    ("pulse_ns", "RESET high time", "ns", "{:.0f}"),
    ("dead_ns", "dead time at 100 nA", "ns", "{:.0f}"),
    ("dead_low_ns", "dead time at 2 nA", "ns", "{:.0f}"),
    ("linearity_pct", "rate linearity, of full scale", "%", "{:.2f}"),
    ("mirror_vds_ut", "membrane mirror VDS of M1, M2", "UT", "{:.2f}"),
    ("mirror_headroom_v", "VMEM saturated above VTH + 0.2 V at 3.0 V", "V", "{:.3f}"),
    ("pair_need_v", "preamplifier pair VGS + tail saturation", "V", "{:.3f}"),
    ("fire_high_drop_v", "FIRE high, below AVDD", "V", "{:.4f}"),
    ("fire_low_v", "FIRE low", "V", "{:.4f}"),
    ("shifter_on_off", "DVDD inverter on over off current", "", "{:.3g}"),
    ("spike_edge_ns", "SPIKE edge into 20 fF", "ns", "{:.2f}"),
    ("headroom_least_v", "least headroom, copies sized for current", "V", "{:.3f}"),
]


def limit_text(name):
    if name not in LIMITS:
        return ""
    sense, limit, _ = LIMITS[name]
    if sense == "range":
        return f"{limit[0]:g} to {limit[1]:g}"
    return f"{'at most' if sense == 'max' else 'at least'} {limit:g}"


def device_table(data):
    lines = ["Devices (tt, 27 C; the mirror at 100 nA, VMEM at VTH)",
             f"{'block':11}{'name':6}{'type':6}{'W/finger':>9}{'fingers':>8}{'L':>7}  {'role':9}"
             f"{'current':>10}{'IC':>9}{'VGS':>8}{'headroom':>9}"]
    for device in data["devices"]:
        current = f"{device['current'] * 1e9:.3g} nA" if device["current"] else "-"
        inversion = f"{device['inversion']:.3g}" if "inversion" in device else "-"
        vgs = f"{device['vgs_v']:.3f}" if "vgs_v" in device else "-"
        room = device.get("headroom_v")
        room = f"{room:.3f}" if room is not None else "-"
        lines.append(f"{device['block']:11}{device['name']:6}{device['type']:6}{device['width']:>9g}"
                     f"{device['fingers']:>8}{device['length_f']:>7}  {device['role']:9}{current:>10}"
                     f"{inversion:>9}{vgs:>8}{room:>9}")
    for capacitor in data["capacitors"]:
        lines.append(f"{capacitor['block']:11}{capacitor['name']:6}MiM {capacitor['rows']} x {capacitor['columns']} "
                     f"of {capacitor['unit_width']:g} um x {capacitor['unit_length']:g} um, "
                     f"{capacitor['capacitance_ff']:.1f} fF")
    return lines


def budget_table(data):
    corners = data["corners"]
    misses = {(miss["corner"], miss["budget"]) for miss in data["misses"]}
    lines = ["Budgets at each corner (MISS marks a figure outside its limit)",
             f"{'budget':44}{'unit':5}" + "".join(f"{corner:>10}" for corner in corners) + "  limit"]
    for name, what, unit, form in PRINTED:
        cells = []
        for corner in corners:
            text = form.format(data["budgets"][corner][name])
            cells.append(f"{text + ('!' if (corner, name) in misses else ''):>10}")
        lines.append(f"{what:44}{unit:5}" + "".join(cells) + f"  {limit_text(name)}")
    currents = data["conditions"]["bench_currents_na"]
    lines.append("")
    lines.append("Rate in kHz, f = (I - I_leak) / (C x VTH + (I - I_leak) x t_dead), t_dead at each current")
    lines.append(f"{'input':49}" + "".join(f"{corner:>10}" for corner in corners))
    for index, current in enumerate(currents):
        lines.append(f"{current:>5g} nA{'':42}" + "".join(
            f"{data['budgets'][corner]['rates_hz'][index] / 1e3:>10.3f}" for corner in corners))
    return lines


def headroom_table(data):
    corners = data["corners"]
    _, least, _ = LIMITS["headroom_least_v"]
    lines = [f"Headroom of the copies sized for current at AVDD = {AVDD_LOW:g} V: VDS less the saturation "
             "voltage (V)",
             f"  {'device':8}" + "".join(f"{corner:>10}" for corner in corners) + "  limit"]
    for name in CURRENT_SIZED:
        cells = []
        for corner in corners:
            figure = data["budgets"][corner]["headroom_v"][name]
            cells.append(f"{figure:>10.3f}" if figure >= least else f"{f'{figure:.3f}!':>10}")
        lines.append(f"  {name:8}" + "".join(cells) + f"  {limit_text('headroom_least_v')}")
    return lines


def gate_table(data):
    gate = data["gate"]
    missed = {miss["budget"] for miss in data["misses"]}
    lines = ["Gate area (um2)", f"  {'block':34}{'gate':>9}"]
    for block, area in gate["blocks"].items():
        lines.append(f"  {block:34}{area:>9.1f}")
    lines.append(f"  {'group of the plan':34}{'gate':>9}{'target':>9}")
    groups = [(group, gate["groups"][group], target) for group, target in GATE_TARGETS.items()]
    for group, area, target in groups + [("neuron", gate["total"], GATE_LIMIT)]:
        state = "MISS" if gate_budget(group) in missed else "met"
        lines.append(f"  {group:34}{area:>9.1f}{target:>9g}  {state}")
    return lines


def area_table(data):
    area = data["area"]
    lines = ["Area from the layout's rows and placement, routing left out (um2)",
             f"  {'row':34}{'gate':>9}{'area':>9}{'share':>8}"]
    for row, value in area["rows"].items():
        lines.append(f"  {row:34}{value['gate_um2']:>9.1f}{value['area_um2']:>9.1f}"
                     f"{value['gate_um2'] / value['area_um2']:>8.1%}")
    lines.append(f"  {'all rows':34}{area['gate_um2']:>9.1f}{area['rows_um2']:>9.1f}{area['gate_share']:>8.1%}")
    lines.append(f"  {'well margins, gaps and unused':34}{'':>9}{area['margins_um2']:>9.1f}")
    state = "MISS" if area["total_um2"] > AREA_LIMIT else "met"
    lines.append(f"  {'bounding box':34}{'':>9}{area['total_um2']:>9.1f}  "
                 f"{area['width_um']:.2f} um x {area['height_um']:.2f} um, at most {AREA_LIMIT:g}, {state}")
    return lines


def divider_lines(neuron):
    return spice_lines([record(device) for device in neuron.devices if in_leak_chain(device)])


# Dividers to one leak deck. A deck's time grows faster than its dividers: one corner took 11 s
# with ten and 122 s with forty.
LEAK_BATCH = 8


def search(fits, folder):
    """Draw the rows of every candidate, then check the budgets from the least row area up.

    The leak curves are run as the check reaches a divider without one, for it and the next
    dividers in order, a batch at a time. A candidate whose budgets cannot be worked out fails
    the sizing rather than being passed over.
    """
    found = candidates()
    cache = {}
    print(f"drawing the rows of {len(found)} candidates", flush=True)
    dividers = {}
    for candidate in found:
        neuron = Neuron(fits, candidate.design)
        candidate.rows_um2 = rows_area(neuron.devices, cache)
        candidate.fingers = sum(device.fingers for device in neuron.devices)
        dividers[candidate.index] = tuple(divider_lines(neuron))
    ordered = order(found)
    curves, batches = {}, []

    def curve_of(candidate):
        lines = dividers[candidate.index]
        if lines not in curves:
            start = ordered.index(candidate)
            batch = list(dict.fromkeys(dividers[later.index] for later in ordered[start:]
                                       if dividers[later.index] not in curves))[:LEAK_BATCH]
            batches.append(batch)
            place = folder / "leak" / f"batch{len(batches)}"
            curves.update(zip(batch, leak.points([list(lines) for lines in batch], fits.corners, place, IBIAS, AVDD)))
        return curves[lines]

    def misses_of(candidate):
        neuron = Neuron(fits, candidate.design, leak_curves=curve_of(candidate))
        print(f"checking candidate {candidate.index}: rows {candidate.rows_um2:.1f} um2, "
              f"{candidate.fingers} fingers", flush=True)
        missed = first_misses(neuron)
        for miss in missed[:1]:
            print(f"  misses {miss['budget']} = {miss['figure']:.4g} at {miss['corner']}, limit {miss['limit']}",
                  flush=True)
        return missed

    chosen, checked = choose(found, misses_of)
    neuron = Neuron(fits, chosen.design, leak_curves=curve_of(chosen))
    summary = {"candidates": len(found), "checked": checked, "chosen": chosen.index,
               "choices": dict(zip((name for name, _ in KNOBS), chosen.labels)), "rows_um2": chosen.rows_um2,
               "fingers": chosen.fingers, "leak_runs": len(curves)}
    return neuron, summary, cache


def search_table(summary):
    lines = [f"Search: {summary['candidates']} candidates drawn, {summary['checked']} checked against "
             f"every budget from the least row area up; candidate {summary['chosen']} chosen, "
             f"{summary['rows_um2']:.1f} um2 of rows in {summary['fingers']} fingers, "
             f"{summary['leak_runs']} leak dividers run"]
    for knob, label in summary["choices"].items():
        lines.append(f"  {knob:28}{label}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sanecells.sizing")
    parser.add_argument("folder", nargs="?", default="build/sizing", help="holds fits.json; gets neuron.json")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    try:
        fits = Fits.read(folder / "fits.json")
        neuron, summary, cache = search(fits, folder)
        data = result(neuron, cache)
    except (SizingError, KitError) as error:
        print(f"sizing failed: {error}", file=sys.stderr)
        return 2
    data["search"] = summary
    write(data, folder / "neuron.json")
    print("\n".join(device_table(data) + [""] + budget_table(data) + [""] + headroom_table(data) + [""]
                    + gate_table(data) + [""] + area_table(data) + [""] + search_table(summary)))
    print("")
    for miss in data["misses"]:
        print(f"MISS {miss['budget']} = {miss['figure']:.4g} at {miss['corner']}, limit {miss['limit']}")
    print(f"{len(data['misses'])} budget(s) missed; wrote {folder / 'neuron.json'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
