"""xschem schematic of the neuron"""

import argparse
import json
import sys
from pathlib import Path

from sanecells.netlist import format_um
from sanecells.sizing.fits import junctions

XSCHEM_VERSION = "xschem version=3.4.7 file_version=1.2"
KIT_SYMBOLS = "sky130_fd_pr"
PREFIX = "neuron"

# Blocks in the order of the plan, each drawn as one sub-schematic
BLOCKS = ("bias", "mirror", "leak", "preamp", "stage", "output", "refractory", "shifter")

# Pins of the plan's pin table, in its order
PINS = (
    ("AVDD", "inout"),
    ("DVDD", "inout"),
    ("VSS", "inout"),
    ("IN", "in"),
    ("VTH", "in"),
    ("IBIAS", "in"),
    ("SPIKE", "out"),
    ("VMEM", "out"),
)
PIN_SYMBOL = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}

# Drawing grid of the sub-schematics, in xschem units
COLUMNS = 6
PITCH_X = 240
PITCH_Y = 200
PIN_STEP = 20


class SchematicError(Exception):
    pass


def header(text):
    return [f"v {{{XSCHEM_VERSION}}}", "G {}", "K {}", "V {}", "S {}", "E {}",
            f"T {{{text}}} 0 -120 0 0 0.3 0.3 {{}}"]


def note(source):
    return f"Written by python3 -m sanecells.views.schematic from {source}. Change the sizing, then rewrite this file."


def label(x, y, net, flip):
    return f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l_{x}_{y} sig_type=std_logic lab={net}}}"


def device_attributes(device):
    """Instance attributes of one kit transistor, with the junctions of the row drawer."""
    fingers = device["fingers"]
    width = device["width"]
    area = junctions(width, fingers)
    total = format_um(round(width * fingers * 1000))
    length = format_um(round(device["length_um"] * 1000))
    model = device["model"].removeprefix("sky130_fd_pr__")
    return (f"name={device['name']}\nW={total}\nL={length}\nnf={fingers}\nmult=1\n"
            f"ad={area['ad']:.6g}\npd={area['pd']:.6g}\nas={area['as']:.6g}\nps={area['ps']:.6g}\n"
            f"nrd=0 nrs=0\nsa=0 sb=0 sd=0\nmodel={model}\nspiceprefix=X")


def capacitor_attributes(capacitor):
    units = capacitor["rows"] * capacitor["columns"]
    return (f"name={capacitor['name']} model=cap_mim_m3_1 W={capacitor['unit_width']:g} "
            f"L={capacitor['unit_length']:g} MF={units} spiceprefix=X")


def place_device(device, x, y):
    """A kit transistor with a label on each terminal."""
    symbol = f"{KIT_SYMBOLS}/{device['type']}_g5v0d10v5.sym"
    # the pfet symbol has its source on top
    top, bottom = ("drain", "source") if device["type"] == "nfet" else ("source", "drain")
    return [
        f"C {{{symbol}}} {x} {y} 0 0 {{{device_attributes(device)}}}",
        label(x - 20, y, device["gate"], 0),
        label(x + 20, y - 30, device[top], 1),
        label(x + 20, y + 30, device[bottom], 1),
        label(x + 20, y, device["body"], 1),
    ]


def place_capacitor(capacitor, x, y):
    return [
        f"C {{{KIT_SYMBOLS}/cap_mim_m3_1.sym}} {x} {y} 0 0 {{{capacitor_attributes(capacitor)}}}",
        label(x, y - 30, capacitor["top"], 1),
        label(x, y + 30, capacitor["bottom"], 1),
    ]


def block_ports(sizing):
    """Ports of each block: the nets that it shares with a pin, another block or the top level."""
    nets = {block: set() for block in BLOCKS}
    for device in sizing["devices"]:
        nets[device["block"]].update(device[terminal] for terminal in ("drain", "gate", "source", "body"))
    for capacitor in sizing["capacitors"]:
        if capacitor["block"] in nets:
            nets[capacitor["block"]].update((capacitor["top"], capacitor["bottom"]))
    top = {name for name, _ in PINS}
    top.update(net for capacitor in sizing["capacitors"] if capacitor["block"] not in nets
               for net in (capacitor["top"], capacitor["bottom"]))
    order = [name for name, _ in PINS]
    ports = {}
    for block in BLOCKS:
        shared = {net for net in nets[block]
                  if net in top or any(net in nets[other] for other in BLOCKS if other != block)}
        ports[block] = sorted(shared, key=lambda net: (order.index(net) if net in order else len(order), net))
    return ports


def block_schematic(block, sizing, ports, source):
    """One block: its devices in rows of the drawing grid, its ports as pins."""
    devices = [device for device in sizing["devices"] if device["block"] == block]
    capacitors = [capacitor for capacitor in sizing["capacitors"] if capacitor["block"] == block]
    if not devices:
        raise SchematicError(f"block {block} has no device in the sizing")
    lines = header(note(source))

    # pins down the left edge, all bidirectional because several blocks drive VMEM
    for index, net in enumerate(ports):
        symbol = PIN_SYMBOL["inout"]
        lines.append(f"C {{{symbol}}} -200 {index * PIN_STEP} 0 0 {{name=p{index + 1} lab={net}}}")

    # devices and capacitors on the grid
    for index, device in enumerate(devices):
        x = (index % COLUMNS) * PITCH_X
        y = (index // COLUMNS) * PITCH_Y
        lines.extend(place_device(device, x, y))
    for index, capacitor in enumerate(capacitors, start=len(devices)):
        x = (index % COLUMNS) * PITCH_X
        y = (index // COLUMNS) * PITCH_Y
        lines.extend(place_capacitor(capacitor, x, y))
    return "\n".join(lines) + "\n"


def symbol(name, ports, directions):
    """A box with one pin a port down its left side."""
    height = max(len(ports), 1) * PIN_STEP + PIN_STEP
    lines = [f"v {{{XSCHEM_VERSION}}}", "G {}",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
             "V {}", "S {}", "E {}",
             f"L 4 -100 {-PIN_STEP} 100 {-PIN_STEP} {{}}",
             f"L 4 -100 {height - PIN_STEP} 100 {height - PIN_STEP} {{}}",
             f"L 4 -100 {-PIN_STEP} -100 {height - PIN_STEP} {{}}",
             f"L 4 100 {-PIN_STEP} 100 {height - PIN_STEP} {{}}"]
    for index, net in enumerate(ports):
        y = index * PIN_STEP
        lines.append(f"L 7 -120 {y} -100 {y} {{}}")
        lines.append(f"B 5 -122.5 {y - 2.5} -117.5 {y + 2.5} {{name={net} dir={directions.get(net, 'inout')}}}")
        lines.append(f"T {{{net}}} -95 {y - 6} 0 0 0.2 0.2 {{}}")
    lines.append(f"T {{@symname}} -95 {height - PIN_STEP + 5} 0 0 0.25 0.25 {{}}")
    lines.append(f"T {{@name}} -95 {-PIN_STEP - 25} 0 0 0.25 0.25 {{}}")
    return "\n".join(lines) + "\n"


def top_schematic(sizing, ports, source):
    """The neuron: one instance a block, the top-level capacitors and the pins."""
    lines = header(note(source))
    for index, (net, direction) in enumerate(PINS):
        lines.append(f"C {{{PIN_SYMBOL[direction]}}} -400 {index * PIN_STEP} 0 0 {{name=p{index + 1} lab={net}}}")

    # blocks in two columns, each pin with its net's label
    y = 0
    for index, block in enumerate(BLOCKS):
        x = 200 if index % 2 == 0 else 700
        for position, net in enumerate(ports[block]):
            lines.append(label(x - 120, y + position * PIN_STEP, net, 0))
        lines.append(f"C {{{PREFIX}_{block}.sym}} {x} {y} 0 0 {{name=x{block}}}")
        if index % 2 == 1:
            y += max(len(ports[BLOCKS[index - 1]]), len(ports[block])) * PIN_STEP + 100

    top_capacitors = [capacitor for capacitor in sizing["capacitors"] if capacitor["block"] not in BLOCKS]
    for index, capacitor in enumerate(top_capacitors):
        lines.extend(place_capacitor(capacitor, 1100 + index * PITCH_X, 0))
    return "\n".join(lines) + "\n"


def views(sizing, source="build/sizing/neuron.json"):
    """Every schematic and symbol file of the neuron, by file name."""
    known = set(BLOCKS)
    for device in sizing["devices"]:
        if device["block"] not in known:
            raise SchematicError(f"device {device['name']} is in block {device['block']}, which has no sub-schematic")
    ports = block_ports(sizing)
    directions = dict(PINS)
    files = {}
    for block in BLOCKS:
        files[f"{PREFIX}_{block}.sch"] = block_schematic(block, sizing, ports[block], source)
        files[f"{PREFIX}_{block}.sym"] = symbol(block, ports[block], {})
    files[f"{PREFIX}.sch"] = top_schematic(sizing, ports, source)
    files[f"{PREFIX}.sym"] = symbol(PREFIX, [name for name, _ in PINS], directions)
    return files


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sanecells.views.schematic",
                                     description="Write the neuron's xschem schematic from the sizing.")
    parser.add_argument("sizing", help="neuron.json of make sizing")
    parser.add_argument("folder", help="folder for the .sch and .sym files")
    arguments = parser.parse_args(argv)
    try:
        sizing = json.loads(Path(arguments.sizing).read_text())
        files = views(sizing)
    except (OSError, ValueError, KeyError, SchematicError) as error:
        print(f"schematic: {error}", file=sys.stderr)
        return 1
    folder = Path(arguments.folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in files.items():
        (folder / name).write_text(text)
        print(f"wrote {folder / name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
