"""Primitive cell generators"""

import math
import numbers
import os
import re
from dataclasses import dataclass
from pathlib import Path

from sanecells.draw import to_nm


class ParameterError(ValueError):
    pass


# Cell names become file names and SPICE subcircuit names
CELL_NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]{0,63}")


def size_nm(microns, what):
    """A size parameter in um as integer nm on the grid, or a ParameterError."""
    if isinstance(microns, bool) or not isinstance(microns, numbers.Real) or not math.isfinite(microns):
        raise ParameterError(f"{what} = {microns!r} is not a finite number of um")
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
    row: object = None

    def __post_init__(self):
        if not CELL_NAME.fullmatch(self.drawing.name):
            raise ParameterError(f"cell name {self.drawing.name!r} must be a letter, then up to 63 "
                                 "letters, digits or underscores")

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
