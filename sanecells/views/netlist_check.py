"""Schematic netlist against the sizing"""

import argparse
import json
import re
import sys
from dataclasses import dataclass, field
from decimal import Decimal
from fractions import Fraction
from pathlib import Path

from sanecells.kit import DEVICES, KitError, f_nm
from sanecells.netlist import format_um
from sanecells.rules import F_QUARTERS, ROLE_LENGTH

CAPACITOR = "sky130_fd_pr__cap_mim_m3_1"
TRANSISTORS = set(DEVICES.values())
TERMINALS = ("drain", "gate", "source", "body")
PLATES = ("top", "bottom")

# Instance parameters that the comparison reads
NEEDED = {"transistor": ("w", "l", "nf", "m"), "capacitor": ("w", "l", "m")}
OPTIONAL = {"transistor": ("mult",), "capacitor": ("mf",)}
SPELLING = {"w": "W", "l": "L", "nf": "nf", "m": "m", "mult": "mult", "mf": "MF"}

TRANSISTOR_KEYS = ("block", "type", "model", "width", "fingers", "length_um", "length_f", "role") + TERMINALS
CAPACITOR_KEYS = ("block", "unit_width", "unit_length", "rows", "columns") + PLATES

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class CheckError(Exception):
    pass


class NetlistError(CheckError):
    def __init__(self, message, number=None, text=None):
        where = f"line {number}: " if number is not None else ""
        line = f": {text}" if text is not None else ""
        super().__init__(f"{where}{message}{line}")


class SizingError(CheckError):
    pass


@dataclass
class Instance:
    name: str
    nets: list
    model: str
    params: dict
    number: int
    text: str
    values: dict = field(default_factory=dict)


@dataclass
class Subcircuit:
    name: str
    ports: list
    number: int
    text: str
    instances: list = field(default_factory=list)


@dataclass
class Placed:
    """A kit device of the flattened netlist, named and wired by leaf names."""

    name: str
    model: str
    nets: list
    values: dict
    params: dict
    subcircuit: str
    path: str


@dataclass
class Netlist:
    top: str
    subcircuits: dict
    devices: dict


def kind_of(model):
    if model in TRANSISTORS:
        return "transistor"
    if model == CAPACITOR:
        return "capacitor"
    return None


# Read the netlist
def logical_lines(text):
    """Each statement with the number of its first line, continuations joined."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation before any statement", number, raw)
            first, joined = lines[-1]
            lines[-1] = (first, f"{joined} {line[1:].strip()}")
        else:
            lines.append((number, line))
    return lines


def read_instance(number, line):
    words = line.split()
    plain = []
    params = {}
    for word in words[1:]:
        if "=" not in word:
            if params:
                raise NetlistError(f"word {word} after the parameters", number, line)
            plain.append(word)
            continue
        key, value = word.split("=", 1)
        if not key or not value:
            raise NetlistError(f"garbled parameter {word}", number, line)
        if key.lower() in params:
            raise NetlistError(f"parameter {key} given twice", number, line)
        params[key.lower()] = value
    if not plain:
        raise NetlistError(f"instance {words[0]} has no model", number, line)
    return Instance(words[0], plain[:-1], plain[-1], params, number, line)


def parse(text):
    """The subcircuits of a netlist by name."""
    subcircuits = {}
    current = None
    for number, line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f".subckt inside {current.name}, which has no .ends", number, line)
            if len(words) < 2:
                raise NetlistError(".subckt without a name", number, line)
            ports = words[2:]
            if any("=" in port for port in ports) or len(set(ports)) != len(ports):
                raise NetlistError("garbled port list", number, line)
            if words[1] in subcircuits:
                raise NetlistError(f"subcircuit {words[1]} defined twice", number, line)
            current = Subcircuit(words[1], ports, number, line)
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt", number, line)
            if len(words) > 1 and words[1] != current.name:
                raise NetlistError(f".ends of {words[1]} closes {current.name}", number, line)
            subcircuits[current.name] = current
            current = None
        elif keyword == ".end" and current is None:
            continue
        elif keyword.startswith("x"):
            if current is None:
                raise NetlistError("instance outside any .subckt", number, line)
            current.instances.append(read_instance(number, line))
        else:
            # Refuse every other statement, because a directive or element skipped here
            # would change the circuit without being checked.
            raise NetlistError("statement the check cannot read", number, line)
    if current is not None:
        raise NetlistError(f".subckt {current.name} without .ends", current.number, current.text)
    return subcircuits


def number_of(instance, key):
    text = instance.params.get(key)
    if text is None:
        raise NetlistError(f"{instance.name} has no {SPELLING[key]}", instance.number, instance.text)
    if not NUMBER.fullmatch(text):
        raise NetlistError(f"{instance.name} {SPELLING[key]}={text} is not a plain number",
                           instance.number, instance.text)
    return Decimal(text)


def validate(subcircuits):
    """Resolve every model and read the numbers of the kit devices."""
    for subcircuit in subcircuits.values():
        for instance in subcircuit.instances:
            child = subcircuits.get(instance.model)
            if child is not None:
                if len(instance.nets) != len(child.ports):
                    raise NetlistError(f"{instance.name} has {len(instance.nets)} nets, "
                                       f"{child.name} has {len(child.ports)} ports",
                                       instance.number, instance.text)
                continue
            kind = kind_of(instance.model)
            if kind is None:
                raise NetlistError(f"{instance.name}: {instance.model} is neither a subcircuit "
                                   "of the netlist nor a kit device", instance.number, instance.text)
            terminals = TERMINALS if kind == "transistor" else PLATES
            if len(instance.nets) != len(terminals):
                raise NetlistError(f"{instance.name} has {len(instance.nets)} nets, "
                                   f"{instance.model} has {len(terminals)}", instance.number, instance.text)
            instance.values = {key: number_of(instance, key) for key in NEEDED[kind]}
            instance.values.update({key: number_of(instance, key)
                                    for key in OPTIONAL[kind] if key in instance.params})


def flatten(subcircuits, top):
    """Every kit device under the top subcircuit, by leaf name."""
    if top not in subcircuits:
        raise NetlistError(f"no top subcircuit {top}")
    devices = {}
    owners = {}

    def resolve(net, path, mapping, instance):
        if net in mapping:
            return mapping[net]
        full = f"{path}/{net}" if path else net
        if owners.setdefault(net, full) != full:
            raise NetlistError(f"net {net} names both {owners[net]} and {full}",
                               instance.number, instance.text)
        return net

    def walk(subcircuit, path, mapping, stack):
        for instance in subcircuit.instances:
            nets = [resolve(net, path, mapping, instance) for net in instance.nets]
            child = subcircuits.get(instance.model)
            where = f"{path}/{instance.name}" if path else instance.name
            if child is not None:
                if child.name in stack:
                    raise NetlistError(f"{child.name} instantiates itself", instance.number, instance.text)
                walk(child, where, dict(zip(child.ports, nets)), stack + [child.name])
                continue
            leaf = instance.name[1:]
            if not leaf:
                raise NetlistError("instance without a name", instance.number, instance.text)
            if leaf in devices:
                raise NetlistError(f"two devices named {leaf}: {devices[leaf].path} and {where}",
                                   instance.number, instance.text)
            devices[leaf] = Placed(leaf, instance.model, nets, instance.values, instance.params,
                                   subcircuit.name, where)

    ports = subcircuits[top].ports
    for port in ports:
        owners[port] = port
    walk(subcircuits[top], "", {port: port for port in ports}, [top])
    return devices


def read_netlist(path, top="neuron"):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"no netlist at {path}")
    try:
        subcircuits = parse(path.read_text())
        validate(subcircuits)
        devices = flatten(subcircuits, top)
    except NetlistError as error:
        raise NetlistError(f"{path}, {error}") from None
    return Netlist(top, subcircuits, devices)


# Read the sizing
def read_sizing(path):
    """The transistors and capacitors of a sizing file, by name."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"no sizing at {path}")
    try:
        sizing = json.loads(path.read_text())
    except ValueError as error:
        raise SizingError(f"{path} is not JSON: {error}") from None
    entries = {}
    for group, kind, keys in (("devices", "transistor", TRANSISTOR_KEYS),
                              ("capacitors", "capacitor", CAPACITOR_KEYS)):
        if not isinstance(sizing.get(group), list):
            raise SizingError(f"{path} has no {group} list")
        for entry in sizing[group]:
            name = entry.get("name")
            if not name:
                raise SizingError(f"{path}: an entry of {group} has no name")
            missing = [key for key in keys if key not in entry]
            if missing:
                raise SizingError(f"{path}: {name} has no {', '.join(missing)}")
            if name in entries:
                raise SizingError(f"{path}: {name} is sized twice")
            entries[name] = (kind, entry)
    return entries


# Compare
def nm_of(um):
    return round(um * 1000)


def transistor_differences(entry, placed):
    values = placed.values
    found = []

    # Compare the sizes
    fingers = entry["fingers"]
    width = nm_of(entry["width"] * fingers)
    if values["w"] * 1000 != width:
        found.append(f"W {placed.params['w']} um, sizing {format_um(width)} um "
                     f"({fingers} x {entry['width']:g} um)")
    length = nm_of(entry["length_um"])
    if values["l"] * 1000 != length:
        found.append(f"L {placed.params['l']} um, sizing {format_um(length)} um")
    if values["nf"] != fingers:
        found.append(f"nf {placed.params['nf']}, sizing {fingers}")
    multiplier = entry.get("multiplier", 1)
    if values["m"] != multiplier:
        found.append(f"m {placed.params['m']}, sizing {multiplier}")
    # Check mult against m, because the kit scales mismatch by mult rather than m.
    if "mult" in values and values["mult"] != values["m"]:
        found.append(f"mult {placed.params['mult']} differs from m {placed.params['m']}")

    # Check the length rule of the role
    role = entry["role"]
    if role not in ROLE_LENGTH:
        found.append(f"role {role} has no length rule")
    elif DEVICES.get(entry["type"]) != entry["model"]:
        found.append(f"type {entry['type']} in the sizing, but model {entry['model']}")
    else:
        rule = ROLE_LENGTH[role]
        if entry["length_f"] != rule:
            found.append(f"length {entry['length_f']} in the sizing, role {role} takes {rule}")
        role_nm = Fraction(f_nm(entry["type"]) * F_QUARTERS[rule], 4)
        if Fraction(values["l"] * 1000) != role_nm:
            found.append(f"L {placed.params['l']} um is not {rule} of role {role} "
                         f"({float(role_nm) / 1000:g} um)")

    # Compare the terminals
    for terminal, net in zip(TERMINALS, placed.nets):
        if net != entry[terminal]:
            found.append(f"{terminal} on {net}, sizing {entry[terminal]}")
    return found


def capacitor_differences(entry, placed):
    values = placed.values
    found = []
    for key, size in (("w", "unit_width"), ("l", "unit_length")):
        expected = nm_of(entry[size])
        if values[key] * 1000 != expected:
            found.append(f"{key.upper()} {placed.params[key]} um, sizing {format_um(expected)} um")
    units = entry["rows"] * entry["columns"]
    if values["m"] != units:
        found.append(f"m {placed.params['m']}, sizing {units} ({entry['rows']} x {entry['columns']})")
    if "mf" in values and values["mf"] != values["m"]:
        found.append(f"MF {placed.params['mf']} differs from m {placed.params['m']}")
    for plate, net in zip(PLATES, placed.nets):
        if net != entry[plate]:
            found.append(f"{plate} on {net}, sizing {entry[plate]}")
    return found


def compare(netlist, entries):
    """Every difference between the flattened netlist and the sizing, one line each."""
    differences = []
    for name, (kind, entry) in entries.items():
        placed = netlist.devices.get(name)
        if placed is None:
            differences.append(f"{name}: sized in block {entry['block']}, missing from the netlist")
            continue
        block = f"{netlist.top}_{entry['block']}"
        home = block if block in netlist.subcircuits else netlist.top
        found = []
        if placed.subcircuit != home:
            found.append(f"placed in {placed.subcircuit}, sizing block {entry['block']} belongs in {home}")
        model = entry["model"] if kind == "transistor" else CAPACITOR
        if kind_of(placed.model) != kind:
            found.append(f"model {placed.model}, sizing {model}")
        elif kind == "transistor":
            if placed.model != model:
                found.append(f"model {placed.model}, sizing {model}")
            found += transistor_differences(entry, placed)
        else:
            found += capacitor_differences(entry, placed)
        differences += [f"{name}: {difference}" for difference in found]

    for name, placed in netlist.devices.items():
        if name not in entries:
            differences.append(f"{name}: in the netlist ({placed.path} in {placed.subcircuit}), "
                               "missing from the sizing")
    return differences


def check(netlist_path, sizing_path, top="neuron"):
    return compare(read_netlist(netlist_path, top), read_sizing(sizing_path))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sanecells.views.netlist_check",
                                     description="Compare the neuron's xschem netlist with its sizing.")
    parser.add_argument("netlist", help="SPICE netlist written by xschem")
    parser.add_argument("sizing", help="neuron.json of make sizing")
    parser.add_argument("--top", default="neuron", help="top subcircuit (default: neuron)")
    arguments = parser.parse_args(argv)

    try:
        netlist = read_netlist(arguments.netlist, arguments.top)
        print(f"netlist_check: read {len(netlist.devices)} devices from {arguments.netlist} "
              f"({len(netlist.subcircuits)} subcircuits, top {arguments.top})", flush=True)
        entries = read_sizing(arguments.sizing)
        transistors = sum(kind == "transistor" for kind, _ in entries.values())
        print(f"netlist_check: read {transistors} transistors and {len(entries) - transistors} "
              f"capacitors from {arguments.sizing}", flush=True)
        differences = compare(netlist, entries)
    except (CheckError, KitError) as error:
        print(f"netlist_check: error: {error}", file=sys.stderr)
        return 1

    print(f"netlist_check: compared models, W, L, nf, m, role lengths and nets of {len(entries)} devices")
    for difference in differences:
        print(f"netlist_check: {difference}")
    if differences:
        print(f"netlist_check: {len(differences)} differences, the netlist does not match the sizing")
        return 1
    print(f"netlist_check: {arguments.netlist} matches {arguments.sizing}, {len(entries)} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
