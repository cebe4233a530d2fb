"""Style checker for the talk's layout rules"""

from dataclasses import dataclass, field

from sanecells import kit
from sanecells.style.layout import Cell, StyleError
from sanecells.style.rules import NAMES, Finding, check_all

__all__ = ["NAMES", "Cell", "Finding", "Report", "StyleError", "check"]


@dataclass
class Report:
    cell: Cell
    findings: list
    notes: list = field(default_factory=list)

    @property
    def violations(self):
        return [finding for finding in self.findings if not finding.ok]

    @property
    def passed(self):
        return not self.violations

    def measured(self, rule):
        return [finding.value for finding in self.findings if finding.rule == rule]

    def summary(self):
        devices = len(self.cell.devices)
        if self.passed:
            return f"style {self.cell.name}: PASS, {devices} device(s), no violation of {len(NAMES)} rules"
        rules = sorted({finding.rule for finding in self.violations}, key=NAMES.index)
        return (f"style {self.cell.name}: FAIL, {len(self.violations)} violation(s) of "
                f"{', '.join(rules)} in {devices} device(s)")


def check(path, cell=None, kit_name=kit.KIT):
    """Check one cell of a GDS file, the top cell by default."""
    try:
        read = Cell(path, cell, kit_name)
    except kit.KitError as error:
        raise StyleError(str(error)) from None
    findings, notes = check_all(read)
    if not read.devices:
        notes.insert(0, "no devices: the cell holds no gate, so only its role labels were checked")
    return Report(read, findings, notes)
