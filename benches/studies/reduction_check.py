"""Spike times on Magic's full RC netlist and on the reduced one"""

import argparse
import sys
import time
from pathlib import Path

from sanecells.figures import FigureError, printed
from sanecells.sizing.ngspice import header, run

DECK = """* spike times at {current} nA from VMEM near VTH
{header}.param vdd=3.3 dvdd=1.8
.include {netlist}
.option gmin=1e-15 chgtol=1e-16 reltol=1e-4
Vavdd AVDD 0 3.3
Vdvdd DVDD 0 1.8
Vvss VSS 0 0
Ibias 0 IBIAS 100n
Vvth VTH 0 1.5
Iin IN 0 {current}n
Xdut AVDD DVDD VSS IN VTH IBIAS SPIKE VMEM neuron
.ic v(VMEM)=1.45
.control
tran 0.1u {stop}u
let half = 0.9
meas tran rise1 when v(spike)=half rise=1
meas tran fall1 when v(spike)=half fall=1
meas tran rise2 when v(spike)=half rise=2
let points = length(time)
echo "points = $&points"
.endc
.end
"""

NAMES = ("rise1", "fall1", "rise2", "points")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare spike times on two extracted netlists.")
    parser.add_argument("full", help="Magic's RC netlist")
    parser.add_argument("reduced", help="the reduced netlist")
    parser.add_argument("--current", type=float, default=20.0, help="input in nA")
    parser.add_argument("--stop", type=float, default=120.0, help="simulated time in us")
    parser.add_argument("--folder", default="build/studies/reduction_check")
    args = parser.parse_args(argv)
    figures = {}
    for view in ("reduced", "full"):
        netlist = Path(getattr(args, view)).resolve()
        print(f"running {view}: {netlist}", flush=True)
        start = time.monotonic()
        deck = DECK.format(current=args.current, stop=args.stop, header=header("tt", 27), netlist=netlist)
        output = run(Path(args.folder) / view, deck)
        try:
            values = {name: printed(output, name) for name in NAMES}
        except FigureError as error:
            print(f"{view}: {error}; see {args.folder}/{view}/ngspice.out", file=sys.stderr)
            return 1
        figures[view] = values
        print(f"{view}: " + ", ".join(f"{name} = {values[name]:.6g}" for name in NAMES)
              + f", {time.monotonic() - start:.0f} s", flush=True)
    for name in ("rise1", "fall1", "rise2"):
        full, reduced = figures["full"][name], figures["reduced"][name]
        print(f"{name}: full {full * 1e6:.4f} us, reduced {reduced * 1e6:.4f} us, "
              f"difference {(reduced - full) * 1e9:+.1f} ns")
    period = (figures["full"]["rise2"] - figures["full"]["rise1"], figures["reduced"]["rise2"] - figures["reduced"]["rise1"])
    print(f"period: full {period[0] * 1e6:.4f} us, reduced {period[1] * 1e6:.4f} us, "
          f"{(period[1] / period[0] - 1) * 100:+.3f}%")
    return 0


if __name__ == "__main__":
    sys.exit(main())
