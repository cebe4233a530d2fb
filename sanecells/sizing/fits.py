"""Device fits from the kit's models"""

import json
import math
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from sanecells import kit
from sanecells.rules import F_QUARTERS, STYLE
from sanecells.sizing import SizingError
from sanecells.sizing import ngspice

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# Widths per finger that are swept, in um; a device takes the fit of the nearest one
FIT_WIDTHS = (0.5, 1.0, 2.0, 4.0, 8.0)
FINGERS = 2

# Gate sweeps at three drain voltages, the fit at the middle one, and a drain sweep with the
# gate at the source
SUPPLY = 3.3
SATURATED_DRAIN = 1.65
DRAINS = {"low": 0.5, "fit": SATURATED_DRAIN, "high": 2.8}
GATE_STEP = 0.02
DRAIN_STEP = 0.1

# One more gate sweep at the fit's drain voltage with the source this far from the body
SOURCE_LIFT = 0.5

# Fit the channel current from this far above the off current and above 10 pA, where the
# 12F bins bend, up to where the log slope falls to a quarter of its weak-inversion value
FLOOR_FACTOR = 20
FLOOR = 1e-11
TOP_SLOPE = 0.25

# Diffusion columns as the row drawer draws them: 0.645 um between gates, 0.57 um at the ends
INNER_COLUMN = 0.645
END_COLUMN = STYLE["diffusion_extension"] / 1000

LIMITS = Path("signoff/neuron.limits.toml")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float

    @property
    def thermal_voltage(self):
        return BOLTZMANN * (self.temp + 273.15) / CHARGE


def corners(path=LIMITS):
    """The corners of a limits file, in its order."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"no limits file {path}")
    try:
        entries = tomllib.loads(path.read_text()).get("corner", [])
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path} is not TOML: {error}") from None
    found = []
    for entry in entries:
        try:
            found.append(Corner(entry["name"], entry["process"], float(entry["temp"])))
        except (KeyError, TypeError, ValueError):
            raise SizingError(f"{path} has a corner without a name, process and temp: {entry}") from None
    if not found:
        raise SizingError(f"{path} names no corner")
    return found


def role_lengths(device, kit_name=kit.KIT):
    """Gate length in um of each F multiple of the table."""
    f = kit.f_nm(device, kit_name)
    return {name: f * quarters / 4 / 1000 for name, quarters in F_QUARTERS.items()}


def junctions(width, fingers=FINGERS):
    """Drain and source areas and perimeters of a row device, drains between finger pairs."""
    drains = fingers // 2
    sources = fingers // 2 + 1
    inner_sources = sources - 2
    drain_area = drains * width * INNER_COLUMN
    source_area = 2 * width * END_COLUMN + inner_sources * width * INNER_COLUMN
    return {"ad": drain_area, "pd": drains * 2 * (width + INNER_COLUMN),
            "as": source_area, "ps": 2 * 2 * (width + END_COLUMN) + inner_sources * 2 * (width + INNER_COLUMN)}


@dataclass
class Fit:
    """EKV fit of one device at one corner, length and finger width."""

    device: str
    corner: str
    length_f: str
    length_um: float
    width_um: float
    temp: float
    vt0: float
    slope: float
    ispec_square: float
    worst_log_error: float
    dibl: float
    body: float
    gate: list
    on_per_square: list
    off_drain: list
    off_per_square: list

    @property
    def thermal_voltage(self):
        return BOLTZMANN * (self.temp + 273.15) / CHARGE

    def squares(self, width, fingers, length=None):
        return width * fingers / (length or self.length_um)

    def threshold(self, vds=SATURATED_DRAIN, vsb=0.0):
        """vt0 at drain-source and source-body voltage magnitudes, with DIBL and body effect."""
        return self.vt0 - self.dibl * (vds - SATURATED_DRAIN) + self.body * vsb

    def current(self, squares, vgs, vds=SATURATED_DRAIN, vsb=0.0):
        """Saturated drain current magnitude at gate-source and drain-source voltage magnitudes."""
        x = (vgs - self.threshold(vds, vsb)) / (2 * self.slope * self.thermal_voltage)
        return self.ispec_square * squares * _ln_squared(x)

    def inversion(self, squares, current):
        return current / (self.ispec_square * squares)

    def vgs(self, squares, current, vds=SATURATED_DRAIN, vsb=0.0):
        """Gate-source voltage magnitude that carries a saturated current."""
        coefficient = self.inversion(squares, current)
        root = math.sqrt(coefficient)
        log = math.log(math.expm1(root)) if root < 30 else root
        return self.threshold(vds, vsb) + 2 * self.slope * self.thermal_voltage * log

    def gm(self, squares, current):
        coefficient = self.inversion(squares, current)
        root = math.sqrt(coefficient)
        return current / (self.slope * self.thermal_voltage) * (1 - math.exp(-root)) / root

    def saturation_voltage(self, squares, current):
        """Least drain-source voltage for saturation, 2 UT sqrt(IC + 1/4) + 3 UT."""
        coefficient = self.inversion(squares, current)
        return self.thermal_voltage * (2 * math.sqrt(coefficient + 0.25) + 3)

    def swept_current(self, squares, vgs):
        """Saturated drain current magnitude read from the sweep itself, for strong inversion."""
        if not self.gate[0] <= vgs <= self.gate[-1]:
            raise SizingError(f"gate voltage {vgs:.3f} V is outside the sweep")
        return squares * float(np.exp(np.interp(vgs, self.gate, np.log(np.maximum(self.on_per_square, 1e-30)))))

    def off_current(self, squares, drain):
        """Off current magnitude with the gate at the source, at a drain-source voltage magnitude."""
        return squares * float(np.interp(drain, self.off_drain, self.off_per_square))


def _listed(values):
    return [float(value) for value in values]


def _ln_squared(x):
    if x > 30:
        return x ** 2
    return math.log1p(math.exp(x)) ** 2


def fit_curve(vgs, current, thermal_voltage):
    """vt0, slope and specific current per square of a gate sweep, and the worst log error."""
    vgs = np.asarray(vgs, dtype=float)
    current = np.abs(np.asarray(current, dtype=float))
    if len(vgs) != len(current) or len(vgs) < 10:
        raise SizingError("a gate sweep needs ten points or more")
    if not np.all(np.isfinite(current)) or current[-1] <= 0:
        raise SizingError("the gate sweep holds no finite on current")
    floor = max(FLOOR_FACTOR * current[0], FLOOR)
    slope = np.gradient(np.log(np.maximum(current, 1e-30)), vgs)
    above = np.nonzero(current > floor)[0]
    if len(above) == 0:
        raise SizingError("no point of the gate sweep lies above the off current")
    steepest = above[0] + int(np.argmax(slope[above[0]:]))
    flat = np.nonzero(slope[steepest:] < TOP_SLOPE * slope[steepest])[0]
    top = steepest + (int(flat[0]) if len(flat) else len(vgs) - steepest)
    chosen = np.zeros(len(vgs), dtype=bool)
    chosen[above[0]:top] = True
    if chosen.sum() < 8:
        raise SizingError(f"only {int(chosen.sum())} points of the gate sweep lie above the off current")
    x, y = vgs[chosen], np.log(current[chosen])

    def residual(parameters):
        vt0, slope, log_ispec = parameters
        model = log_ispec + np.log(np.logaddexp(0, (x - vt0) / (2 * slope * thermal_voltage)) ** 2)
        return model - y

    start = (float(x[np.argmin(abs(current[chosen] - 1e-7))]), 1.4, math.log(1e-7))
    result = least_squares(residual, start, bounds=([-1, 1.0, math.log(1e-12)], [3, 4.0, math.log(1e-3)]))
    if not result.success:
        raise SizingError(f"the EKV fit did not converge: {result.message}")
    vt0, slope, log_ispec = result.x
    return float(vt0), float(slope), float(math.exp(log_ispec)), float(np.max(np.abs(result.fun))), chosen


def threshold_shift(before, after, chosen, slope, thermal_voltage):
    """Threshold shift between two gate sweeps, from their current ratio where the fit was made."""
    before = np.abs(np.asarray(before, dtype=float))[chosen]
    after = np.abs(np.asarray(after, dtype=float))[chosen]
    if len(before) == 0 or np.any(before <= 0) or np.any(after <= 0):
        raise SizingError("the sweeps hold no current where the fit was made")
    return slope * thermal_voltage * float(np.median(np.log(before / after)))


def fit_dibl(low, high, chosen, slope, thermal_voltage):
    """Threshold shift per volt of drain voltage, from gate sweeps at the low and high drain voltage."""
    return threshold_shift(high, low, chosen, slope, thermal_voltage) / (DRAINS["high"] - DRAINS["low"])


def fit_body(grounded, lifted, chosen, slope, thermal_voltage):
    """Threshold rise per volt of source-body voltage, from gate sweeps with the source at the body and lifted."""
    return threshold_shift(grounded, lifted, chosen, slope, thermal_voltage) / SOURCE_LIFT


def _sweep_deck(device, corner, lengths, kit_name):
    """A deck with devices of each length and width, each with its own drain source."""
    model = kit.device_name(device)
    sign = 1 if device == "nfet" else -1
    lines = [f"Fits of {model} at {corner.name}", ngspice.header(corner.process, corner.temp, kit_name),
             ".option gmin=1e-18",
             f"Vsupply rail 0 {SUPPLY if sign < 0 else 0}",
             "Vgate gate rail 0", "Vdrain_off off rail 0",
             f"Vlift lift rail {sign * SOURCE_LIFT}", "Elift lifted lift gate rail 1"]
    names = []
    for length_f, length in lengths.items():
        for width in FIT_WIDTHS:
            name = f"{length_f.replace('.', 'p')}_w{str(width).replace('.', 'p')}"
            names.append((name, length_f, length, width))
            area = " ".join(f"{key}={value:.6g}" for key, value in junctions(width).items())
            size = f"w={width * FINGERS:g} l={length:g} nf={FINGERS} {area}"
            for drain, voltage in DRAINS.items():
                lines.append(f"V{drain}_{name} {drain}_{name} rail {sign * voltage}")
                lines.append(f"X{drain}_{name} {drain}_{name} gate rail rail {model} {size}")
            lines.append(f"Vbody_{name} body_{name} lift {sign * SATURATED_DRAIN}")
            lines.append(f"Xbody_{name} body_{name} lifted lift rail {model} {size}")
            lines.append(f"Voff_{name} off_{name} off 0")
            lines.append(f"Xoff_{name} off_{name} rail rail rail {model} {size}")
    gate_points = round(SUPPLY / GATE_STEP)
    drain_points = round(SUPPLY / DRAIN_STEP)
    gate_columns = " ".join(f"i(v{drain}_{name})" for name, *_ in names for drain in (*DRAINS, "body"))
    drain_columns = " ".join(f"i(voff_{name})" for name, *_ in names)
    lines += [
        ".control",
        "set wr_singlescale", "set wr_vecnames",
        f"dc Vgate 0 {sign * SUPPLY} {sign * SUPPLY / gate_points:.6g}",
        f"wrdata gate.txt {gate_columns}",
        "alter Vgate dc=0",
        f"dc Vdrain_off 0 {sign * SUPPLY} {sign * SUPPLY / drain_points:.6g}",
        f"wrdata drain.txt {drain_columns}",
        ".endc", ".end", ""]
    return "\n".join(lines), names, gate_points + 1, drain_points + 1


def fit_corner(device, corner, folder, kit_name=kit.KIT):
    """Sweep and fit every length and width of one device at one corner."""
    lengths = role_lengths(device, kit_name)
    deck, names, gate_rows, drain_rows = _sweep_deck(device, corner, lengths, kit_name)
    print(f"sweeping {device} at {corner.name} in {folder}", flush=True)
    ngspice.run(folder, deck, kit_name)
    return read_corner(device, corner, folder, names, gate_rows, drain_rows)


def read_corner(device, corner, folder, names, gate_rows, drain_rows):
    """Fits of one corner from the tables that its deck wrote."""
    folder = Path(folder)
    gate_columns = [f"i(v{drain}_{name})" for name, *_ in names for drain in (*DRAINS, "body")]
    gate = ngspice.read_table(folder / "gate.txt", ["v-sweep"] + gate_columns, gate_rows)
    drain = ngspice.read_table(folder / "drain.txt", ["v-sweep"] + [f"i(voff_{name})" for name, *_ in names],
                               drain_rows)
    vgs = np.abs(np.array(gate["v-sweep"]))
    vds = np.abs(np.array(drain["v-sweep"]))
    fits = []
    for name, length_f, length, width in names:
        try:
            vt0, slope, ispec, error, chosen = fit_curve(vgs, gate[f"i(vfit_{name})"], corner.thermal_voltage)
            dibl = fit_dibl(gate[f"i(vlow_{name})"], gate[f"i(vhigh_{name})"], chosen, slope,
                            corner.thermal_voltage)
            body = fit_body(gate[f"i(vfit_{name})"], gate[f"i(vbody_{name})"], chosen, slope,
                            corner.thermal_voltage)
        except SizingError as failure:
            raise SizingError(f"{device} {name} at {corner.name}: {failure}") from None
        squares = width * FINGERS / length
        on = np.abs(np.array(gate[f"i(vfit_{name})"])) / squares
        off = np.abs(np.array(drain[f"i(voff_{name})"])) / squares
        fits.append(Fit(device, corner.name, length_f, length, width, corner.temp, vt0, slope, ispec / squares,
                        error, dibl, body, _listed(vgs), _listed(on), _listed(vds), _listed(off)))
    return fits


class Fits:
    """Every fit, looked up by device, corner, length and the nearest swept width."""

    def __init__(self, fits, corner_list):
        self.corners = list(corner_list)
        self._fits = {}
        for fit in fits:
            self._fits[(fit.device, fit.corner, fit.length_f, fit.width_um)] = fit

    def __call__(self, device, corner, length_f, width=2.0):
        name = corner.name if isinstance(corner, Corner) else corner
        nearest = min(FIT_WIDTHS, key=lambda swept: abs(math.log(swept / width)))
        try:
            return self._fits[(device, name, length_f, nearest)]
        except KeyError:
            raise SizingError(f"no fit of {device} at {name}, {length_f}, {nearest} um") from None

    def all(self):
        return list(self._fits.values())

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise SizingError(f"no corner {name}")

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps({"corners": [asdict(corner) for corner in self.corners],
                                    "fits": [asdict(fit) for fit in self.all()]}, indent=1))

    @classmethod
    def read(cls, path):
        path = Path(path)
        if not path.is_file():
            raise SizingError(f"no fits file {path}")
        try:
            data = json.loads(path.read_text())
            return cls([Fit(**fit) for fit in data["fits"]], [Corner(**corner) for corner in data["corners"]])
        except (json.JSONDecodeError, KeyError, TypeError) as error:
            raise SizingError(f"{path} is no fits file: {error}") from None


def measure(folder, corner_list=None, jobs=None, kit_name=kit.KIT):
    """Sweep both devices at every corner, one ngspice run and folder each."""
    corner_list = corner_list or corners()
    jobs = jobs or ngspice.workers()
    tasks = [(device, corner) for device in kit.DEVICES for corner in corner_list]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = pool.map(lambda task: fit_corner(task[0], task[1], Path(folder) / f"{task[0]}_{task[1].name}",
                                                   kit_name), tasks)
        fits = [fit for group in results for fit in group]
    return Fits(fits, corner_list)


def table(fits, width=2.0):
    """The fitted values at one finger width as an RST table, with the command that made it."""
    header = ("Device", "Corner", "L", "vt0 (V)", "n", "Ispec (nA/sq)", "DIBL (mV/V)", "Body (mV/V)",
              "Fit error (%)", "Off at 1.5 V (pA/sq)")
    rows = []
    order = [corner.name for corner in fits.corners]
    for fit in sorted((fit for fit in fits.all() if fit.width_um == width),
                      key=lambda fit: (fit.device, order.index(fit.corner), fit.length_um)):
        rows.append((fit.device, fit.corner, fit.length_f, f"{fit.vt0:.3f}", f"{fit.slope:.2f}",
                     f"{fit.ispec_square * 1e9:.0f}", f"{fit.dibl * 1e3:.1f}", f"{fit.body * 1e3:.0f}",
                     f"{100 * math.expm1(fit.worst_log_error):.0f}", f"{fit.off_current(1.0, 1.5) * 1e12:.3g}"))
    widths = [max(len(row[column]) for row in rows + [header]) for column in range(len(header))]
    rule = " ".join("=" * width for width in widths)

    def line(cells):
        return " ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return "\n".join([
        ".. Generated by make sizing, which writes build/sizing/device_fits.rst; this copy must match it.",
        "",
        "Device fits",
        "===========",
        "",
        f"These are the EKV fits of the kit's g5v0d10v5 devices with two fingers of {width:g} um, the drain "
        f"at {SATURATED_DRAIN:g} V and the body at the source. DIBL is the threshold shift per volt of drain "
        f"voltage between {DRAINS['low']:g} V and {DRAINS['high']:g} V, and body the threshold rise per volt "
        f"of source-body voltage with the source {SOURCE_LIFT:g} V from the body. The fit error is the largest error "
        "of the fitted current over the fitted range. The off current is per square, with the gate at the "
        "source, the drain at 1.5 V and the drain junction included.",
        "",
        rule, line(header), rule, *[line(row) for row in rows], rule, ""])


def main(argv=None):
    import argparse
    import sys
    parser = argparse.ArgumentParser(prog="python3 -m sanecells.sizing.fits")
    parser.add_argument("folder", nargs="?", default="build/sizing")
    parser.add_argument("--doc", help="write the fit table here too")
    args = parser.parse_args(argv)
    try:
        fits = measure(Path(args.folder) / "runs")
    except (SizingError, kit.KitError) as error:
        print(f"fits failed: {error}", file=sys.stderr)
        return 2
    fits.write(Path(args.folder) / "fits.json")
    print(f"wrote {len(fits.all())} fits to {Path(args.folder) / 'fits.json'}")
    if args.doc:
        Path(args.doc).write_text(table(fits))
        print(f"wrote {args.doc}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
