"""Neuron bench figures"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

RATE_CURRENTS_NA = (2, 3, 5, 10, 20, 30, 50, 70, 100)
PULSE_CURRENTS_NA = (2, 100)
QUIESCENT_CURRENTS = ("avdd_a", "dvdd_a", "ibias_a")

# Distance from VTH beyond which FIRE must sit at its rail
RAIL_MARGIN = 0.05

# Plain decimal numbers only, so that Python spellings such as nan, inf or 1_0 are refused
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class FigureError(ValueError):
    pass


def number(text, what):
    if not NUMBER.fullmatch(text):
        raise FigureError(f"{what} is {text!r}, not a number")
    value = float(text)
    if not math.isfinite(value):
        raise FigureError(f"{what} is {text!r}, not a finite number")
    return value


def read_log(folder):
    return (Path(folder) / "run.log").read_text()


def printed(log, name):
    """The one value printed as 'name = value' at the start of a line of run.log."""
    found = re.findall(rf"^{re.escape(name)}[ \t]*=[ \t]*(\S+)", log, re.M)
    if len(found) != 1:
        raise FigureError(f"{name} appears {len(found)} times in run.log, not once")
    return number(found[0], name)


def read_table(path, names):
    """Named columns of a wrdata table written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    lines = [(index, line.split()) for index, line in enumerate(path.read_text().splitlines(), 1) if line.strip()]
    if not lines:
        raise FigureError(f"{path.name} is empty")
    header = lines[0][1]
    for name in names:
        if header.count(name) != 1:
            raise FigureError(f"{path.name} has {header.count(name)} columns named {name}, not one")

    rows = []
    for index, words in lines[1:]:
        if len(words) != len(header):
            raise FigureError(f"{path.name} line {index} has {len(words)} values for {len(header)} columns")
        rows.append([number(word, f"{path.name} line {index}") for word in words])
    if len(rows) < 2:
        raise FigureError(f"{path.name} has {len(rows)} rows, two or more are needed")

    table = np.array(rows)
    return {name: table[:, header.index(name)] for name in names}


def linearity_pct(currents, rates):
    """Largest deviation of the rates from their least-squares line, in percent of the largest rate."""
    currents = np.asarray(currents, dtype=float)
    rates = np.asarray(rates, dtype=float)
    top = np.abs(rates).max()
    if top == 0:
        return 100.0
    centred = currents - currents.mean()
    slope = np.dot(centred, rates) / np.dot(centred, centred)
    line = rates.mean() + slope * centred
    return float(100 * np.abs(rates - line).max() / top)


def rate(folder):
    log = read_log(folder)
    figures = []
    rates = []
    for current in RATE_CURRENTS_NA:
        first = printed(log, f"first_{current}na_s")
        second = printed(log, f"second_{current}na_s")

        # Show a neuron that did not fire twice as a zero rate, which fails the row
        value = 1 / (second - first) if 0 <= first < second else 0.0
        rates.append(value)
        figures.append((f"rate_{current}na_hz", value))

    figures.append(("linearity_pct", linearity_pct(RATE_CURRENTS_NA, rates)))
    return figures


def pulse(folder):
    log = read_log(folder)
    figures = []
    for current in PULSE_CURRENTS_NA:
        rise = printed(log, f"rise_{current}na_s")
        falls = [printed(log, f"fall{edge}_{current}na_s") for edge in (1, 2)]

        # Skip a fall that comes before the rise, as when SPIKE starts high
        later = [fall for fall in falls if fall > rise] if rise >= 0 else []
        width = (min(later) - rise) * 1e9 if later else 0.0
        print(f"pulse: {current} nA, width {width:.1f} ns", file=sys.stderr)
        figures.append(("width_ns", width))
    return figures


def zero_input(folder):
    table = read_table(Path(folder) / "zero_input.txt", ("time", "v(spike)", "v(vmem)", "v(dvdd)"))
    spike, vmem, dvdd = table["v(spike)"], table["v(vmem)"], table["v(dvdd)"]

    # Count high intervals, one that is high at the start included
    high = spike > dvdd / 2
    intervals = int(high[0]) + int(np.count_nonzero(high[1:] & ~high[:-1]))

    # Add the spike that a membrane charging with no input will give after the window
    spikes = intervals + int(vmem[-1] > vmem[0])

    # Report the membrane ends as magnitudes, as for every other figure
    return [("spikes", spikes), ("intervals", intervals),
            ("vmem_start_v", abs(float(vmem[0]))), ("vmem_end_v", abs(float(vmem[-1])))]


def quiescent(folder):
    log = read_log(folder)
    total = sum(abs(printed(log, name)) for name in QUIESCENT_CURRENTS)
    return [("current_ua", total * 1e6)]


def comparator_sweep(folder):
    table = read_table(Path(folder) / "comparator_sweep.txt", ("v(vmem)", "v(xdut.fire)", "v(avdd)", "v(vth)"))
    vmem, fire, avdd, vth = table["v(vmem)"], table["v(xdut.fire)"], table["v(avdd)"], table["v(vth)"]

    # Find the rail levels away from VTH
    low = vmem <= vth - RAIL_MARGIN
    high = vmem >= vth + RAIL_MARGIN
    if not low.any():
        raise FigureError(f"the sweep has no point {RAIL_MARGIN * 1e3:.0f} mV below VTH")
    if not high.any():
        raise FigureError(f"the sweep has no point {RAIL_MARGIN * 1e3:.0f} mV above VTH")
    fire_low = float(np.abs(fire[low]).max())
    fire_high_drop = float(np.abs(avdd[high] - fire[high]).max())

    # Find the crossings of AVDD/2
    offset = vmem - vth
    distance = fire - avdd / 2
    above = distance > 0
    crossed = np.flatnonzero(above[1:] != above[:-1])

    # Interpolate VMEM less VTH at the first crossing
    if crossed.size:
        index = crossed[0]
        fraction = distance[index] / (distance[index] - distance[index + 1])
        trip = offset[index] + fraction * (offset[index + 1] - offset[index])
        trip_mv = abs(float(trip)) * 1e3
    else:
        print("comparator_sweep: FIRE never crosses AVDD/2", file=sys.stderr)
        trip_mv = float(np.abs(offset).max()) * 1e3

    return [("fire_low_v", fire_low), ("fire_high_drop_v", fire_high_drop),
            ("trip_offset_mv", trip_mv), ("crossings", int(crossed.size))]


BENCHES = {"rate": rate, "pulse": pulse, "zero_input": zero_input, "quiescent": quiescent,
           "comparator_sweep": comparator_sweep}


def figures(bench, folder):
    """The figures of one bench as (name, value) pairs, each checked to be finite and not negative."""
    found = BENCHES[bench](folder)
    for name, value in found:
        if not (math.isfinite(value) and value >= 0):
            raise FigureError(f"{name} came out as {value}")
    return found


def line(name, value):
    text = str(value) if isinstance(value, int) else f"{value:.6g}"
    return f"{name} = {text}\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sanecells.figures",
                                     description="Print the figures of one neuron bench from its run folder.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folder", nargs="?", help="run folder (default $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)

    folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("figures: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    if not Path(folder).is_dir():
        print(f"figures: run folder {folder} does not exist", file=sys.stderr)
        return 2

    # Print nothing until every figure is known, so that a void run leaves stdout empty
    print(f"figures: {arguments.bench} in {folder}", file=sys.stderr)
    try:
        found = figures(arguments.bench, folder)
    except (FigureError, OSError, UnicodeDecodeError) as error:
        print(f"figures: {arguments.bench}: {error}", file=sys.stderr)
        return 1
    sys.stdout.write("".join(line(name, value) for name, value in found))
    return 0


if __name__ == "__main__":
    sys.exit(main())
