"""SPICE subcircuit writer"""

import re
from dataclasses import dataclass, field
from pathlib import Path


def format_um(nm):
    text = f"{nm / 1000:.4f}".rstrip("0").rstrip(".")
    return text or "0"


@dataclass
class Device:
    name: str
    model: str
    terminals: tuple
    params: dict = field(default_factory=dict)

    def line(self):
        values = " ".join(f"{key}={value}" for key, value in self.params.items())
        return f"X{self.name} {' '.join(self.terminals)} {self.model} {values}".rstrip()


@dataclass
class Subcircuit:
    name: str
    ports: tuple
    devices: list = field(default_factory=list)

    def text(self):
        lines = [f"* {self.name}", f".subckt {self.name} {' '.join(self.ports)}"]
        lines += [device.line() for device in self.devices]
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"

    def write(self, path):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        Path(path).write_text(self.text())


def spice_ff(value):
    """A SPICE capacitance, plain or with the f suffix, in fF."""
    text = value.lower()
    if text.endswith("f"):
        return float(text[:-1])
    return float(text) * 1e15


def capacitance_ff(netlist, first, second):
    """The sum of the capacitors between two nets of a netlist, in fF."""
    found = re.findall(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)", netlist, re.M)
    return sum(spice_ff(value) for one, other, value in found if {one, other} == {first, second})
