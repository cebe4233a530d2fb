"""Primitive cell generators"""

import os
from dataclasses import dataclass
from pathlib import Path

from sanecells.draw import to_nm


class ParameterError(ValueError):
    pass


def size_nm(microns, what):
    """A size parameter in um as integer nm on the grid, or a ParameterError."""
    try:
        return to_nm(microns, what)
    except (TypeError, ValueError) as error:
        raise ParameterError(str(error)) from None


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
