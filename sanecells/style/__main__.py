"""Style checker command"""

import argparse
import sys

from sanecells.style import StyleError, check


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sanecells.style",
                                     description="Check a GDS cell against the layout style rules.")
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("cell", nargs="?", help="cell to check (default: the top cell)")
    parser.add_argument("-v", "--verbose", action="store_true", help="print passing findings too")
    args = parser.parse_args(argv)

    print(f"style: reading {args.gds}" + (f", cell {args.cell}" if args.cell else ""), flush=True)
    try:
        report = check(args.gds, args.cell)
    except StyleError as error:
        print(f"style: error: {error}", file=sys.stderr)
        print(f"style {args.cell or args.gds}: ERROR, not checked")
        return 2

    cell = report.cell
    print(f"style: {cell.name}: {len(cell.gates)} gate(s) in {len(cell.devices)} device(s), "
          f"{len(cell.roles)} role label(s)")
    for device in cell.devices:
        print(f"style: device {device.describe()}, {len(device.gates)} finger(s)")
    for note in report.notes:
        print(f"note: {note}")
    for finding in report.findings:
        if args.verbose or not finding.ok:
            print(finding.line())
    print(report.summary())
    return 0 if report.passed else 1


if __name__ == "__main__":
    sys.exit(main())
