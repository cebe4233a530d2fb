"""Primitive cell generators"""

import os
from dataclasses import dataclass
from pathlib import Path


class ParameterError(ValueError):
    pass


def build_dir():
    return Path(os.environ.get("SANECELLS_BUILD", "build"))


@dataclass
class Cell:
    """A drawn cell with its schematic, not yet written."""

    drawing: object
    subcircuit: object

    @property
    def name(self):
        return self.drawing.name

    def write(self, root=None):
        root = Path(root) if root is not None else build_dir()
        gds = root / "gds" / f"{self.name}.gds"
        spice = root / "spice" / f"{self.name}.spice"
        self.drawing.write_gds(gds)
        self.subcircuit.write(spice)
        return gds, spice
