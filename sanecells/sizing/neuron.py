"""Hand sizing of the neuron"""

import json
import math
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from sanecells import figures, kit
from sanecells.netlist import format_um
from sanecells.primitives.mim import hand_capacitance_ff
from sanecells.sizing.area import estimate
from sanecells.sizing import SizingError
from sanecells.sizing.fits import role_lengths

# Operating conditions of the plan
AVDD = 3.3
AVDD_LOW = 3.0
DVDD = 1.8
VTH = 1.5
IBIAS = 100e-9
BENCH_CURRENTS = (2e-9, 3e-9, 5e-9, 10e-9, 20e-9, 30e-9, 50e-9, 70e-9, 100e-9)

# Four synapses on IN at the code-0 limit of the synapse's own row
SYNAPSES = 4
SYNAPSE_CODE0 = 0.05e-9

# VMEM overshoots VTH by the comparator delay times the fastest slope; keep 0.2 V above VTH
VMEM_MARGIN = 0.2

# A weak-inversion current is within 1% of saturation at ln(100) thermal voltages of VDS
SETTLED = math.log(100)

# The second stage's mirror diode idles at this fraction of its current while its side is off
MIRROR_REST = 100

# Highest VMEM at which an idle membrane may rest, where the sink first exceeds the sources
REST_LIMIT = 0.2

# Node capacitance by hand: the gates, the drains' overlap and fringe, which the kit gives as about
# 0.31 fF per um of width at tt (an AC test of a drain compares it), and the wiring
DRAIN_FF_PER_UM = 0.31
WIRING_FF = 20.0

# Load on SPIKE for its edge time, a few gates and a short wire
SPIKE_LOAD_FF = 20.0

# Limits of the budgets: the specification's rows, the plan's budgets and the sizing's own targets
LIMITS = {
    "quiescent_ua": ("max", 5.0, "uA"),
    "leak_low_na": ("min", 0.25, "nA"),
    "sink_high_na": ("max", 0.5, "nA"),
    "sink_margin_na": ("min", 0.0, "nA"),
    "rest_v": ("max", REST_LIMIT, "V"),
    "offset_sigma_mv": ("max", 10.0, "mV"),
    "refractory_ns": ("max", 300.0, "ns"),
    "pulse_ns": ("range", (20.0, 1000.0), "ns"),
    "linearity_pct": ("max", 3.0, "% FS"),
    "mirror_headroom_v": ("min", 0.0, "V"),
    "mirror_vds_ut": ("min", 4.0, "UT"),
    "pair_need_v": ("max", VTH, "V"),
    "fire_high_drop_v": ("max", 0.2, "V"),
    "fire_low_v": ("max", 0.2, "V"),
    "shifter_on_off": ("min", 1000.0, ""),
    "headroom_least_v": ("min", 0.0, "V"),
}
AREA_LIMIT = 3000.0

# Gate targets of the plan, in um2: each group, and the whole neuron
GATE_TARGETS = {"leak chain": 230.0, "sized for current": 170.0, "matched and logic": 225.0}
GATE_LIMIT = 625.0

# Diode and copy of each step of the leak chain, a stack named by its top device
LEAK_STEPS = (("MNB1", "MNK1"), ("MKR", "MKP1"), ("MKD", "MKS1"))

# Copies whose mismatch sets no figure, sized for their current and headroom
CURRENT_SIZED = ("MAT", "MBT", "MOL", "MNP", "MNC", "MPB", "MTR", "MDP")


@dataclass
class Device:
    block: str
    name: str
    type: str
    drain: str
    gate: str
    source: str
    body: str
    width: float
    fingers: int
    length_f: str
    role: str
    current: float = 0.0
    series: int = 1
    stack: str = ""

    @property
    def model(self):
        return kit.device_name(self.type)

    def length(self):
        return role_lengths(self.type)[self.length_f]

    def squares(self):
        return self.width * self.fingers / self.length()

    def area(self):
        """Gate area in um2."""
        return self.width * self.fingers * self.length()


@dataclass
class Capacitor:
    block: str
    name: str
    top: str
    bottom: str
    unit_width: float
    unit_length: float
    rows: int
    columns: int

    def capacitance_ff(self):
        return hand_capacitance_ff(self.unit_width * 1000, self.unit_length * 1000, self.rows * self.columns)


@dataclass
class Design:
    """Sizes of the neuron, per finger in um. A series count makes a stack of that many devices."""

    bias_width: float = 2.0
    bias_fingers: int = 4
    bias_series: int = 2
    pbias_copy_fingers: int = 2
    pbias_width: float = 4.0
    pbias_fingers: int = 4
    cascode_bias_fingers: int = 2
    mirror_width: float = 4.0
    mirror_fingers: int = 2
    mirror_cascode_width: float = 4.0
    mirror_cascode_fingers: int = 4
    mirror_bias_width: float = 0.5
    mirror_bias_fingers: int = 2
    leak_copy_width: float = 2.0
    leak_copy_fingers: int = 2
    leak_copy_series: int = 4
    leak_pfet_width: float = 4.0
    leak_pfet_fingers: int = 2
    leak_pfet_copy_width: float = 1.0
    leak_pfet_copy_fingers: int = 2
    leak_pfet_series: int = 4
    leak_diode_width: float = 2.0
    leak_diode_fingers: int = 8
    leak_width: float = 2.0
    leak_fingers: int = 2
    leak_series: int = 4
    tail_width: float = 2.0
    tail_fingers: int = 6
    preamp_pair_width: float = 4.0
    preamp_pair_fingers: int = 4
    preamp_load_width: float = 3.0
    preamp_load_fingers: int = 2
    preamp_source_width: float = 3.0
    preamp_source_fingers: int = 6
    stage_pair_width: float = 2.0
    stage_pair_fingers: int = 2
    stage_load_width: float = 3.0
    stage_load_fingers: int = 2
    output_width: float = 1.0
    recharge_width: float = 0.5
    recharge_fingers: int = 4
    detector_width: float = 0.5
    detector_fingers: int = 2
    switch_width: float = 0.5
    digital_pfet_width: float = 1.0
    membrane_unit: float = 9.0
    timer_unit: float = 3.01


def stack(block, name, kind, drain, gate, source, body, width, fingers, length_f, role, current, series, inner):
    """A stack of equal devices with one gate, named name1 to nameN from the drain, inner nets inner1 on."""
    devices = []
    for index in range(series):
        top = drain if index == 0 else f"{inner}{index}"
        bottom = source if index == series - 1 else f"{inner}{index + 1}"
        devices.append(Device(block, f"{name}{index + 1}", kind, top, gate, bottom, body, width, fingers, length_f,
                              role, current, series, name))
    return devices


def devices(design):
    """Every device of the neuron with its nets, size, role and nominal current."""
    d = design
    lengths = {kind: role_lengths(kind) for kind in ("nfet", "pfet")}

    def squares(kind, width, fingers, length_f, series=1):
        return width * fingers / (lengths[kind][length_f] * series)

    # NMOS copies run at the density of the bias stack, PMOS copies at that of their diode
    reference = squares("nfet", d.bias_width, d.bias_fingers, "4F", d.bias_series)

    def ncopy(width, fingers, series=1):
        return IBIAS * squares("nfet", width, fingers, "4F", series) / reference

    pbias = ncopy(d.bias_width, d.pbias_copy_fingers)
    cascode = ncopy(d.bias_width, d.cascode_bias_fingers)
    tail = ncopy(d.tail_width, d.tail_fingers)

    def pcopy(width, fingers):
        return pbias * width * fingers / (d.pbias_width * d.pbias_fingers)

    def ccopy(width, fingers):
        return cascode * width * fingers / (d.mirror_bias_width * d.mirror_bias_fingers)

    source_current = pcopy(d.preamp_source_width, d.preamp_source_fingers)
    load_current = tail / 2 - source_current
    detector = ccopy(d.detector_width, d.detector_fingers)

    # leak: an NMOS stack copy into a 12F PMOS diode, a PMOS stack into a 4F NMOS diode, and an NMOS
    # stack on VMEM
    leak_copy = ncopy(d.leak_copy_width, d.leak_copy_fingers, d.leak_copy_series)
    leak_first = leak_copy * (squares("pfet", d.leak_pfet_copy_width, d.leak_pfet_copy_fingers, "12F",
                                      d.leak_pfet_series)
                              / squares("pfet", d.leak_pfet_width, d.leak_pfet_fingers, "12F"))
    leak = leak_first * (squares("nfet", d.leak_width, d.leak_fingers, "4F", d.leak_series)
                         / squares("nfet", d.leak_diode_width, d.leak_diode_fingers, "4F"))
    bw = d.bias_width
    table = [
        # bias: IBIAS into a stack of two NMOS, NMOS copies at its density, and one PMOS diode
        *stack("bias", "MNB", "nfet", "IBIAS", "IBIAS", "VSS", "VSS", bw, d.bias_fingers, "4F", "mirror", IBIAS,
               d.bias_series, "NB"),
        Device("bias", "MNP", "nfet", "PBIAS", "IBIAS", "VSS", "VSS", bw, d.pbias_copy_fingers, "4F", "mirror", pbias),
        Device("bias", "MPB", "pfet", "PBIAS", "PBIAS", "AVDD", "AVDD", d.pbias_width, d.pbias_fingers, "4F",
               "mirror", pbias),
        Device("bias", "MNC", "nfet", "CBIAS", "IBIAS", "VSS", "VSS", bw, d.cascode_bias_fingers, "4F", "mirror",
               cascode),

        # membrane mirror: wide-swing cascode from IN to VMEM
        Device("mirror", "M1", "pfet", "SIN", "IN", "AVDD", "AVDD", d.mirror_width, d.mirror_fingers, "4F",
               "mirror", 100e-9),
        Device("mirror", "M2", "pfet", "SOUT", "IN", "AVDD", "AVDD", d.mirror_width, d.mirror_fingers, "4F",
               "mirror", 100e-9),
        Device("mirror", "MC1", "pfet", "IN", "CBIAS", "SIN", "AVDD", d.mirror_cascode_width,
               d.mirror_cascode_fingers, "2F", "cascode", 100e-9),
        Device("mirror", "MC2", "pfet", "VMEM", "CBIAS", "SOUT", "AVDD", d.mirror_cascode_width,
               d.mirror_cascode_fingers, "2F", "cascode", 100e-9),
        Device("mirror", "MB", "pfet", "CBIAS", "CBIAS", "AVDD", "AVDD", d.mirror_bias_width,
               d.mirror_bias_fingers, "12F", "bias", cascode),

        # preamplifier: NMOS pair, diode loads and PMOS sources of three quarters of the current
        Device("preamp", "MA1", "nfet", "P1", "VMEM", "T1", "VSS", d.preamp_pair_width, d.preamp_pair_fingers,
               "1.25F", "pair", tail / 2),
        Device("preamp", "MA2", "nfet", "P2", "VTH", "T1", "VSS", d.preamp_pair_width, d.preamp_pair_fingers,
               "1.25F", "pair", tail / 2),
        Device("preamp", "MAT", "nfet", "T1", "IBIAS", "VSS", "VSS", d.tail_width, d.tail_fingers, "4F", "mirror",
               tail),
        Device("preamp", "MAD1", "pfet", "P1", "P1", "AVDD", "AVDD", d.preamp_load_width, d.preamp_load_fingers,
               "4F", "mirror", load_current),
        Device("preamp", "MAD2", "pfet", "P2", "P2", "AVDD", "AVDD", d.preamp_load_width, d.preamp_load_fingers,
               "4F", "mirror", load_current),
        Device("preamp", "MAS1", "pfet", "P1", "PBIAS", "AVDD", "AVDD", d.preamp_source_width,
               d.preamp_source_fingers, "4F", "mirror", source_current),
        Device("preamp", "MAS2", "pfet", "P2", "PBIAS", "AVDD", "AVDD", d.preamp_source_width,
               d.preamp_source_fingers, "4F", "mirror", source_current),

        # second stage: NMOS pair into a PMOS mirror, output O2
        Device("stage", "MB1", "nfet", "O1", "P1", "T2", "VSS", d.stage_pair_width, d.stage_pair_fingers,
               "1.25F", "pair", tail / 2),
        Device("stage", "MB2", "nfet", "O2", "P2", "T2", "VSS", d.stage_pair_width, d.stage_pair_fingers,
               "1.25F", "pair", tail / 2),
        Device("stage", "MBT", "nfet", "T2", "IBIAS", "VSS", "VSS", d.tail_width, d.tail_fingers, "4F", "mirror",
               tail),
        Device("stage", "MBM1", "pfet", "O1", "O1", "AVDD", "AVDD", d.stage_load_width, d.stage_load_fingers,
               "4F", "mirror", tail / 2),
        Device("stage", "MBM2", "pfet", "O2", "O1", "AVDD", "AVDD", d.stage_load_width, d.stage_load_fingers,
               "4F", "mirror", tail / 2),

        # output stage: PMOS common source into an NMOS load of the tail current
        Device("output", "MO", "pfet", "FIRE", "O2", "AVDD", "AVDD", d.output_width, 2, "1F", "digital", tail),
        Device("output", "MOL", "nfet", "FIRE", "IBIAS", "VSS", "VSS", d.tail_width, d.tail_fingers, "4F", "mirror",
               tail),

        # refractory timer and detector, their sources copying the cascode bias diode, and reset
        Device("refractory", "MTD", "nfet", "TIMER", "FIRE", "VSS", "VSS", d.switch_width, 2, "1F", "switch"),
        Device("refractory", "MTR", "pfet", "TIMER", "CBIAS", "AVDD", "AVDD", d.recharge_width, d.recharge_fingers,
               "12F", "bias", ccopy(d.recharge_width, d.recharge_fingers)),
        Device("refractory", "MDN", "nfet", "DET", "TIMER", "VSS", "VSS", d.switch_width, 2, "1F", "digital",
               detector),
        Device("refractory", "MDP", "pfet", "DET", "CBIAS", "AVDD", "AVDD", d.detector_width, d.detector_fingers,
               "12F", "bias", detector),
        Device("refractory", "MIAN", "nfet", "DETB", "DET", "VSS", "VSS", d.switch_width, 2, "1F", "digital"),
        Device("refractory", "MIAP", "pfet", "DETB", "DET", "AVDD", "AVDD", d.digital_pfet_width, 2, "1F",
               "digital"),
        Device("refractory", "MIBN", "nfet", "RESET", "DETB", "VSS", "VSS", d.switch_width, 2, "1F", "digital"),
        Device("refractory", "MIBP", "pfet", "RESET", "DETB", "AVDD", "AVDD", d.digital_pfet_width, 2, "1F",
               "digital"),
        Device("refractory", "MRS", "nfet", "VMEM", "RESET", "VSS", "VSS", d.switch_width, 2, "4F", "hold"),

        # level shifter: 3.3 V inverter, then an inverter in the DVDD well
        Device("shifter", "MLN", "nfet", "RESETB", "RESET", "VSS", "VSS", d.switch_width, 2, "1F", "digital"),
        Device("shifter", "MLP", "pfet", "RESETB", "RESET", "AVDD", "AVDD", d.digital_pfet_width, 2, "1F",
               "digital"),
        Device("shifter", "MSN", "nfet", "SPIKE", "RESETB", "VSS", "VSS", d.switch_width, 2, "1F", "digital"),
        Device("shifter", "MSP", "pfet", "SPIKE", "RESETB", "DVDD", "DVDD", d.digital_pfet_width, 2, "1F",
               "digital"),
    ]

    # leak chain after the bias stack, three steps, each copy a stack
    table += [
        *stack("leak", "MNK", "nfet", "KR", "IBIAS", "VSS", "VSS", d.leak_copy_width, d.leak_copy_fingers, "4F",
               "mirror", leak_copy, d.leak_copy_series, "KN"),
        Device("leak", "MKR", "pfet", "KR", "KR", "AVDD", "AVDD", d.leak_pfet_width, d.leak_pfet_fingers, "12F",
               "bias", leak_copy),
        *stack("leak", "MKP", "pfet", "LK", "KR", "AVDD", "AVDD", d.leak_pfet_copy_width, d.leak_pfet_copy_fingers,
               "12F", "bias", leak_first, d.leak_pfet_series, "KP"),
        Device("leak", "MKD", "nfet", "LK", "LK", "VSS", "VSS", d.leak_diode_width, d.leak_diode_fingers, "4F",
               "mirror", leak_first),
        *stack("leak", "MKS", "nfet", "VMEM", "LK", "VSS", "VSS", d.leak_width, d.leak_fingers, "4F", "mirror", leak,
               d.leak_series, "L"),
    ]
    return table


def capacitors(design):
    return [Capacitor("membrane", "CM", "VMEM", "VSS", design.membrane_unit, design.membrane_unit, 2, 2),
            Capacitor("refractory", "CT", "TIMER", "VSS", design.timer_unit, design.timer_unit, 1, 1)]


class Neuron:
    """The sized neuron and its budgets, from the device fits."""

    def __init__(self, fits, design=None, leak_curves=None):
        self.fits = fits
        self.design = design or Design()
        self.leak_curves = leak_curves
        self.devices = devices(self.design)
        self.capacitors = capacitors(self.design)
        self.by_name = {device.name: device for device in self.devices}
        if len(self.by_name) != len(self.devices):
            raise SizingError("two devices share a name")
        self.oxide_ff = {kind: kit.oxide_capacitance_ff(kind) for kind in kit.DEVICES}
        self.mismatch = kit.mismatch_constants()

    # device helpers
    def fit(self, name, corner):
        device = self.by_name[name]
        return self.fits(device.type, corner, device.length_f, device.width)

    def squares(self, name):
        device = self.by_name[name]
        return device.squares() / device.series

    def vgs(self, name, corner, current=None):
        current = self.by_name[name].current if current is None else current
        return self.fit(name, corner).vgs(self.squares(name), current)

    def follower(self, name, corner, gate, current=None):
        """Source voltage, from the body, of a device whose gate sits gate volts from the body."""
        fit = self.fit(name, corner)
        vgs = self.vgs(name, corner, current)
        return (gate - vgs) / (1 + fit.body)

    def gm(self, name, corner, current=None):
        current = self.by_name[name].current if current is None else current
        return self.fit(name, corner).gm(self.squares(name), current)

    def saturation(self, name, corner, current=None):
        current = self.by_name[name].current if current is None else current
        return self.fit(name, corner).saturation_voltage(self.squares(name), current)

    def off(self, name, corner, drain):
        return self.fit(name, corner).off_current(self.squares(name), drain)

    def sigma_vt(self, name):
        """Threshold sigma of one device in V, from the kit's matching constant."""
        device = self.by_name[name]
        return self.mismatch[device.type] / math.sqrt(device.area() * device.series)

    def gate_ff(self, name, corner):
        """Gate capacitance: in weak inversion the oxide in series with the depletion layer, Cox (n - 1) / n,
        and two thirds of the oxide for the switches and logic, which switch in strong inversion."""
        device = self.by_name[name]
        oxide = self.oxide_ff[device.type] * device.area() * device.series
        if device.role in ("digital", "switch", "hold"):
            return 2 / 3 * oxide
        slope = self.fit(name, corner).slope
        return oxide * (slope - 1) / slope

    def node_ff(self, corner, gates, drains):
        """Capacitance of a node with the gates and the drains of the named devices."""
        widths = sum(self.by_name[name].width * self.by_name[name].fingers for name in drains)
        return sum(self.gate_ff(name, corner) for name in gates) + DRAIN_FF_PER_UM * widths + WIRING_FF

    def copied(self, reference, name, corner, drain):
        """Current of a device on the gate of a diode, with the drain voltage of each in the fits' DIBL."""
        diode = self.fit(reference, corner)
        squares = self.squares(reference)
        current = self.by_name[reference].current
        vgs = diode.vgs(squares, current)
        for _ in range(4):
            vgs = diode.vgs(squares, current, vds=vgs)
        return self.fit(name, corner).current(self.squares(name), vgs, vds=drain)

    def on_resistance(self, name, corner, vgs):
        """Drain-source resistance near zero VDS, from the saturated current at the same gate voltage."""
        fit = self.fit(name, corner)
        saturated = fit.swept_current(self.squares(name), vgs)
        return (vgs - fit.vt0) / (2 * saturated)

    # membrane mirror
    def mirror_headroom(self, corner, avdd=AVDD_LOW):
        worst = None
        for current in (min(BENCH_CURRENTS), max(BENCH_CURRENTS)):
            # the cascode's source sits VDS from its body, so the body effect raises its VSG
            vds = self.follower("MC1", corner, self.vgs("MB", corner), current)
            margin = vds - self.saturation("M1", corner, current)
            edge = max(self.saturation("MC2", corner, current), SETTLED * corner.thermal_voltage)
            top = avdd - vds - edge
            headroom = top - (VTH + VMEM_MARGIN)
            entry = {"current_na": current * 1e9, "vds_m1_v": vds, "m1_margin_v": margin,
                     "vds_ut": vds / corner.thermal_voltage, "vmem_top_v": top, "headroom_v": headroom,
                     "in_v": avdd - self.vgs("M1", corner, current)}
            if worst is None or min(headroom, margin) < min(worst["headroom_v"], worst["m1_margin_v"]):
                worst = entry
        return worst

    # leak and the zero-input sink
    def leak(self, corner):
        """Leak by the ratios of W/L, and its relative sigma.

        Each step copies a diode's current, so its sigma is the threshold sigma of the diode and
        of the copy, each times gm/I at its own current. The three steps add in quadrature.
        """
        nominal = self.by_name["MKS1"].current
        steps = [math.hypot(*(self.sigma_vt(name) * self.gm(name, corner) / self.by_name[name].current
                              for name in pair))
                 for pair in LEAK_STEPS]
        return nominal, math.sqrt(sum(step ** 2 for step in steps))

    def leak_curve(self, corner):
        """VMEM levels and the divider's sink at each, from its kit operating points."""
        if self.leak_curves is None or corner.name not in self.leak_curves:
            raise SizingError(f"no leak operating points at {corner.name}")
        levels, currents = self.leak_curves[corner.name]
        return np.asarray(levels, dtype=float), np.abs(np.asarray(currents, dtype=float))

    def sink(self, corner, avdd=AVDD):
        """The sink on VMEM against the off-current sources into it, from VSS to VTH.

        Near VSS the divider has no drain voltage and sinks nothing, so an idle membrane rests
        where the sink meets the sources. The margin is taken above that resting point, which
        must lie within a few thermal voltages of VSS.
        """
        ratio, sigma = self.leak(corner)
        levels, leak = self.leak_curve(corner)
        switch = np.array([self.off("MRS", corner, level) for level in levels])
        sources = np.array([self.off("M2", corner, avdd - level) + self.off("MC2", corner, avdd - level)
                            for level in levels]) + SYNAPSES * SYNAPSE_CODE0
        least = leak * (1 - 3 * sigma) + switch
        margin = least - sources
        short = np.nonzero(margin < 0)[0]
        rest = float(levels[short[-1]]) if len(short) else float(levels[0])
        above = levels >= REST_LIMIT
        worst = int(np.argmin(np.where(above, margin, np.inf)))
        middle = int(np.argmin(abs(levels - VTH / 2)))
        half = VTH / 2
        mirror_half = self.off("M2", corner, avdd - half) + self.off("MC2", corner, avdd - half)
        return {"sink_half_na": float(leak[middle] + switch[middle]) * 1e9, "mirror_off_half_na": mirror_half * 1e9,
                "leak_ratio_na": ratio * 1e9, "leak_na": float(leak[middle]) * 1e9, "leak_sigma_pct": sigma * 100,
                "leak_low_na": float(leak[above].min() * (1 - 3 * sigma)) * 1e9,
                "leak_high_na": float(leak.max() * (1 + 3 * sigma)) * 1e9, "switch_na": float(switch[-1]) * 1e9,
                "sink_low_na": float(least[above].min()) * 1e9, "sink_high_na": float((leak + switch).max()) * 1e9,
                "sources_na": float(sources.max()) * 1e9, "sink_margin_na": float(margin[worst]) * 1e9,
                "worst_vmem_v": float(levels[worst]), "rest_v": rest}

    # comparator
    def offset(self, corner):
        pair = self.gm("MA1", corner)
        terms = [self.sigma_vt("MA1"),
                 self.gm("MAD1", corner) / pair * self.sigma_vt("MAD1"),
                 self.gm("MAS1", corner) / pair * self.sigma_vt("MAS1")]
        gain = pair / self.gm("MAD1", corner)
        stage = self.gm("MB1", corner)
        second = math.hypot(self.sigma_vt("MB1"), self.gm("MBM1", corner) / stage * self.sigma_vt("MBM1")) / gain
        sigma = math.sqrt(2 * sum(term ** 2 for term in terms) + 2 * second ** 2)
        return {"offset_sigma_mv": sigma * 1e3, "preamp_gain": gain, "pair_mv": math.sqrt(2) * terms[0] * 1e3,
                "loads_mv": math.sqrt(2) * math.hypot(terms[1], terms[2]) * 1e3,
                "stage_mv": math.sqrt(2) * second * 1e3}

    def levels(self, corner, avdd=AVDD):
        """Node voltages of the comparator at its trip point, the pairs' sources with their body effect."""
        preamp = avdd - self.vgs("MAD1", corner)
        tail = self.follower("MB1", corner, preamp)
        return {"T1": self.follower("MA1", corner, VTH), "P": preamp, "T2": tail, "O2_low": tail,
                "VSG_on": avdd - tail}

    def comparator_nodes(self, corner, avdd=AVDD):
        """Capacitance in F and voltages of the comparator's inner nodes."""
        ut = corner.thermal_voltage
        diode = self.by_name["MAD1"].current
        load = self.by_name["MBM1"].current
        nodes = {
            "preamp_f": self.node_ff(corner, ["MAD1", "MB1"], ["MA1", "MAD1", "MAS1"]) * 1e-15,
            "mirror_f": self.node_ff(corner, ["MBM1", "MBM2"], ["MB1", "MBM1"]) * 1e-15,
            "stage_f": self.node_ff(corner, ["MO"], ["MB2", "MBM2"]) * 1e-15,
            "fire_f": self.node_ff(corner, ["MTD"], ["MO", "MOL"]) * 1e-15,
            "preamp_balance": avdd - self.vgs("MAD1", corner),
            "preamp_rail": avdd - SETTLED * ut,
            "preamp_low": avdd - self.vgs("MAD1", corner, self.by_name["MAT"].current - self.by_name["MAS1"].current),
            "mirror_swing": self.vgs("MBM1", corner, load) - self.vgs("MBM1", corner, load / MIRROR_REST),
            "stage_trip": avdd - self.vgs("MO", corner),
            "stage_low": self.levels(corner, avdd)["O2_low"]}
        if nodes["preamp_low"] >= nodes["preamp_balance"]:
            raise SizingError(f"the preamplifier output has no swing at {corner.name}")
        return nodes

    def preamp_slew(self, corner, slope, avdd=AVDD):
        """Time from VMEM crossing VTH at a slope until the railed preamplifier output reaches balance.

        The output rests near AVDD while VMEM is below VTH, because its source pushes more
        current than the pair draws. The pair's current into it grows as VMEM ramps, so the
        charge is integrated over the ramp.
        """
        nodes = self.comparator_nodes(corner, avdd)
        tail = self.by_name["MAT"].current
        source = self.by_name["MAS1"].current
        swing = self.fit("MA1", corner).slope * corner.thermal_voltage
        charge = nodes["preamp_f"] * (nodes["preamp_rail"] - nodes["preamp_balance"])
        start = -swing / slope * math.log(tail / source - 1)
        step = swing / slope / 50
        time, delivered = start, 0.0
        while delivered < charge:
            pulled = tail / (1 + math.exp(-slope * time / swing)) - source
            delivered += max(pulled, 0.0) * step
            time += step
            if time > start + 1e4 * swing / slope:
                raise SizingError(f"the preamplifier output never reaches balance at {corner.name}")
        return time

    def comparator_delay(self, corner, slope, avdd=AVDD):
        """Time from VMEM crossing VTH upwards at a slope until FIRE rises through AVDD/2."""
        nodes = self.comparator_nodes(corner, avdd)
        stage = self.by_name["MBT"].current
        levels = self.levels(corner, avdd)
        drive = self.fit("MO", corner).swept_current(self.squares("MO"), levels["VSG_on"]) - self.by_name["MOL"].current
        if drive <= 0:
            raise SizingError(f"MO cannot drive FIRE above its load at {corner.name}")
        preamp = max(self.preamp_slew(corner, slope, avdd), 0.0)
        output = nodes["stage_f"] * (avdd - nodes["stage_trip"]) / (stage / 2)
        fire = nodes["fire_f"] * avdd / 2 / drive
        return preamp + output + fire

    def comparator_return(self, corner, avdd=AVDD):
        """Time from VMEM stepping below VTH until FIRE falls through AVDD/2."""
        nodes = self.comparator_nodes(corner, avdd)
        source = self.by_name["MAS1"].current
        stage = self.by_name["MBT"].current
        load = self.by_name["MOL"].current
        preamp = nodes["preamp_f"] * (nodes["preamp_balance"] - nodes["preamp_low"]) / source
        mirror = nodes["mirror_f"] * nodes["mirror_swing"] / (stage * 3 / 4)
        output = nodes["stage_f"] * max(nodes["stage_trip"] - nodes["stage_low"], 0.0) / (stage / 2)
        # MO is off by the time O2 passes its trip point, so the load discharges FIRE alone
        fire = nodes["fire_f"] * avdd / 2 / load
        return preamp + mirror + output + fire

    def fire_levels(self, corner, avdd=AVDD):
        levels = self.levels(corner, avdd)
        load = self.by_name["MOL"].current
        drop = load * self.on_resistance("MO", corner, levels["VSG_on"])
        leak = self.off("MO", corner, avdd)
        low = -corner.thermal_voltage * math.log(1 - leak / load) if leak < load else avdd
        return {"fire_high_drop_v": drop, "fire_low_v": low}

    # refractory, reset and dead time
    def refractory(self, corner, avdd=AVDD):
        """Timer and reset delays. The refractory time runs from FIRE falling to RESET falling."""
        detector = self.copied("MB", "MDP", corner, avdd / 2)
        timer_ff = self.capacitors[1].capacitance_ff() + self.node_ff(corner, ["MDN"], ["MTD", "MTR"])
        detector_ff = self.node_ff(corner, ["MIAN", "MIAP"], ["MDN", "MDP"])
        sensor = self.fit("MDN", corner)
        trip = sensor.vgs(self.squares("MDN"), detector, vds=avdd / 2)
        recharge_current = self.copied("MB", "MTR", corner, avdd - trip / 2)
        recharge = timer_ff * 1e-15 * trip / recharge_current
        detector_delay = detector_ff * 1e-15 * avdd / 2 / detector
        falling = detector_fall(detector_ff * 1e-15 * avdd / 2, detector, recharge_current / (timer_ff * 1e-15),
                                sensor.slope * corner.thermal_voltage)
        inverters = 0.0
        for load, drains, (n, p) in ((["MIBN", "MIBP"], ["MIAN", "MIAP"], ("MIAN", "MIAP")),
                                     (["MRS", "MLN", "MLP"], ["MIBN", "MIBP"], ("MIBN", "MIBP"))):
            strength = min(self.fit(n, corner).swept_current(self.squares(n), avdd),
                           self.fit(p, corner).swept_current(self.squares(p), avdd))
            inverters += self.node_ff(corner, load, drains) * 1e-15 * avdd / 2 / strength
        reset = 5 * self.on_resistance("MRS", corner, avdd) * self.membrane_ff(corner) * 1e-15
        comparator = self.comparator_delay(corner, self.slope(corner, max(BENCH_CURRENTS)), avdd)
        back = self.comparator_return(corner, avdd)
        refractory = recharge + falling + inverters
        pulse = reset + back + refractory
        return {"trip_v": trip, "recharge_na": recharge_current * 1e9, "detector_na": detector * 1e9,
                "recharge_ns": recharge * 1e9, "detector_ns": detector_delay * 1e9, "detector_fall_ns": falling * 1e9,
                "inverters_ns": inverters * 1e9, "reset_ns": reset * 1e9, "comparator_ns": comparator * 1e9,
                "comparator_return_ns": back * 1e9,
                "refractory_ns": refractory * 1e9, "pulse_ns": pulse * 1e9,
                "dead_ns": (comparator + detector_delay + inverters + pulse) * 1e9}

    def slope(self, corner, current):
        """VMEM slope in V/s at an input current."""
        return current / (self.membrane_ff(corner) * 1e-15)

    def membrane_ff(self, corner):
        return self.capacitors[0].capacitance_ff() + self.node_ff(corner, ["MA1"], ["MC2", "MRS", "MKS1"])

    # rate
    def rates(self, corner):
        """Rate at each bench current, with the comparator delay of that current's VMEM slope."""
        timing = self.refractory(corner)
        sink = self.sink(corner)
        leak = (sink["leak_na"] + self.off("MRS", corner, VTH / 2) * 1e9) * 1e-9
        rest = (timing["dead_ns"] - timing["comparator_ns"]) * 1e-9
        charge = self.membrane_ff(corner) * 1e-15 * VTH
        currents = np.array(BENCH_CURRENTS)
        dead = np.array([rest + self.comparator_delay(corner, self.slope(corner, current - leak)) for current in currents])
        rates = (currents - leak) / (charge + (currents - leak) * dead)
        return rates, leak, dead, linearity_pct(currents, rates)

    # supply current
    def quiescent(self, corner, avdd=AVDD):
        static = sum(self.by_name[name].current for name in ("MNB1", "MNP", "MNC", "MAT", "MBT", "MDP", "MNK1", "MKP1"))
        leakage = (self.off("MO", corner, avdd) + self.off("MTD", corner, avdd) + self.off("MIAN", corner, avdd)
                   + self.off("MIBP", corner, avdd) + self.off("MLN", corner, avdd) + self.off("MSP", corner, DVDD)
                   + self.off("MTR", corner, 0.0))
        return {"quiescent_ua": (static + leakage) * 1e6, "leakage_na": leakage * 1e9}

    def pair_need(self, corner):
        """VMEM that the preamplifier pair needs: its VGS, with the body effect, over the tail's saturation."""
        return VTH - self.follower("MA1", corner, VTH) + self.saturation("MAT", corner)

    def shifter(self, corner):
        on = self.fit("MSP", corner).swept_current(self.squares("MSP"), DVDD)
        off = self.off("MSN", corner, DVDD)
        return {"shifter_on_na": on * 1e9, "shifter_off_na": off * 1e9, "shifter_on_off": on / max(off, 1e-30),
                "spike_edge_ns": SPIKE_LOAD_FF * 1e-15 * DVDD / 2 / on * 1e9}

    def budgets(self, corner):
        """Every budget at one corner."""
        figures = {}
        figures.update(self.quiescent(corner))
        figures.update(self.sink(corner))
        figures.update(self.offset(corner))
        figures.update(self.refractory(corner))
        mirror = self.mirror_headroom(corner)
        figures.update({"mirror_headroom_v": mirror["headroom_v"], "mirror_vds_ut": mirror["vds_ut"],
                        "mirror_vds_v": mirror["vds_m1_v"], "mirror_at_na": mirror["current_na"],
                        "vmem_top_v": mirror["vmem_top_v"], "in_v": mirror["in_v"]})
        figures["pair_need_v"] = self.pair_need(corner)
        figures.update(self.fire_levels(corner))
        levels = self.levels(corner)
        figures.update({"o2_low_v": levels["O2_low"], "preamp_out_v": levels["P"]})
        figures.update(self.shifter(corner))
        rates, leak, dead, linearity = self.rates(corner)
        figures["linearity_pct"] = linearity
        figures["rate_leak_na"] = leak * 1e9
        figures["dead_low_ns"] = float(dead[0]) * 1e9
        figures["rate_dead_ns"] = [float(time) * 1e9 for time in dead]
        figures["membrane_ff"] = self.membrane_ff(corner)
        figures["rates_hz"] = [float(rate) for rate in rates]
        room = self.copy_headroom(corner)
        figures["headroom_v"] = room
        figures["headroom_least_v"] = min(room.values())
        return figures

    def copy_headroom(self, corner, avdd=AVDD_LOW):
        """Drain-source voltage less the saturation voltage of each copy sized for current, at low AVDD."""
        voltages = operating_point(self, corner, avdd)
        room = {}
        for name in CURRENT_SIZED:
            figure = headroom(self, self.by_name[name], voltages, corner)
            if figure is None:
                raise SizingError(f"no operating point for both ends of {name}")
            room[name] = figure
        return room

    def area(self, cache=None):
        return estimate(self.devices, self.capacitors, cache)


def linearity_pct(currents, rates):
    """Largest deviation of the rates from their least-squares line, in percent of the largest rate."""
    currents = np.asarray(currents, dtype=float)
    rates = np.asarray(rates, dtype=float)
    if len(currents) != len(rates) or len(currents) < 3:
        raise SizingError("linearity needs three rates or more, one for each current")
    if not (np.all(np.isfinite(rates)) and np.all(np.isfinite(currents))):
        raise SizingError("a rate or a current is not finite")
    return figures.linearity_pct(currents, rates)


def misses(budgets):
    """Every budget outside its limit, as (corner, name, figure, limit)."""
    found = []
    for corner, figures in budgets.items():
        for name, (sense, limit, _) in LIMITS.items():
            if name not in figures:
                raise SizingError(f"budget {name} is missing at {corner}")
            value = figures[name]
            if not math.isfinite(value):
                raise SizingError(f"budget {name} is {value} at {corner}")
            if ((sense == "max" and value > limit) or (sense == "min" and value < limit)
                    or (sense == "range" and not limit[0] <= value <= limit[1])):
                found.append((corner, name, value, limit))
    return found


def detector_fall(charge, bias, slope, swing):
    """Time for a detector to pull its output down by a charge, once its gate ramps past the trip point.

    The gate rises at slope V/s and the sensor's weak-inversion current grows as
    bias x exp(t slope / swing), swing being n UT, so the charge that it removes beyond the
    bias is bias x swing / slope x (exp(x) - 1 - x) with x = t slope / swing.
    """
    if not all(math.isfinite(value) and value > 0 for value in (charge, bias, slope, swing)):
        raise SizingError(f"detector fall needs positive figures, not {charge}, {bias}, {slope}, {swing}")
    target = charge * slope / (bias * swing)
    if not (math.isfinite(target) and target > 0):
        raise SizingError(f"detector fall has no solution for a charge ratio of {target}")
    low, high = 0.0, max(1.0, math.log1p(target) + 1)
    while math.expm1(high) - high < target:
        high *= 2
    for _ in range(100):
        middle = (low + high) / 2
        if math.expm1(middle) - middle < target:
            low = middle
        else:
            high = middle
    return (low + high) / 2 * swing / slope


def in_leak_chain(device):
    """The bias stack MNB and the leak block, which copies it."""
    return device.block == "leak" or device.stack == "MNB"


def gate_group(device):
    if in_leak_chain(device):
        return "leak chain"
    if device.name in CURRENT_SIZED:
        return "sized for current"
    return "matched and logic"


def gates(devices):
    """Gate area in um2 by block, by group of the plan, and in all."""
    blocks, groups = {}, {name: 0.0 for name in GATE_TARGETS}
    for device in devices:
        area = device.area()
        blocks[device.block] = blocks.get(device.block, 0.0) + area
        groups[gate_group(device)] += area
    return {"blocks": blocks, "groups": groups, "total": sum(blocks.values())}


def gate_budget(group):
    """Name of the gate budget of a group, or of the whole neuron."""
    return f"gate_{group.replace(' ', '_')}_um2"


def gate_misses(gate):
    """Each group over its target, and the neuron over its limit, as misses."""
    found = []
    for name, target in [*GATE_TARGETS.items(), ("neuron", GATE_LIMIT)]:
        figure = gate["total"] if name == "neuron" else gate["groups"][name]
        if not math.isfinite(figure):
            raise SizingError(f"gate of {name} is {figure}")
        if figure > target:
            found.append({"corner": "all", "budget": gate_budget(name), "figure": figure, "limit": target})
    return found


def area_miss(total):
    """The area as a miss when it is over the specification's cell area."""
    if not math.isfinite(total):
        raise SizingError(f"area is {total}")
    if total > AREA_LIMIT:
        return {"corner": "all", "budget": "area_um2", "figure": total, "limit": AREA_LIMIT}
    return None


def worst(budgets, name):
    """The corner where a budget is closest to its limit, and the figure there."""
    sense, limit, _ = LIMITS[name]
    if sense == "range":
        low, high = limit
        corner = min(budgets, key=lambda key: min(budgets[key][name] - low, high - budgets[key][name]))
    else:
        pick = max if sense == "max" else min
        corner = pick(budgets, key=lambda key: budgets[key][name])
    return corner, budgets[corner][name]


def miss_records(budgets):
    """Every budget outside its limit, as neuron.json holds a miss."""
    return [{"corner": c, "budget": n, "figure": v, "limit": l} for c, n, v, l in misses(budgets)]


def budget_misses(neuron):
    """Budgets at every corner and the gate budgets, with every miss among them."""
    budgets = {corner.name: neuron.budgets(corner) for corner in neuron.fits.corners}
    gate = gates(neuron.devices)
    return budgets, gate, miss_records(budgets) + gate_misses(gate)


def first_misses(neuron):
    """The misses of the first corner that has any, or else of the gate budgets, for a verdict alone."""
    for corner in neuron.fits.corners:
        found = miss_records({corner.name: neuron.budgets(corner)})
        if found:
            return found
    return gate_misses(gates(neuron.devices))


def result(neuron, cache=None):
    """The sizing as one dictionary, as neuron.json holds it."""
    budgets, gate, missed = budget_misses(neuron)
    blocks = neuron.area(cache)
    over = area_miss(blocks["total_um2"])
    tt = neuron.fits.corners[0]
    voltages = operating_point(neuron, tt)
    table = []
    for device in neuron.devices:
        entry = record(device)
        if device.current and device.role not in ("digital", "switch", "hold"):
            fit = neuron.fit(device.name, tt)
            entry["inversion"] = fit.inversion(neuron.squares(device.name), device.current)
            entry["vgs_v"] = fit.vgs(neuron.squares(device.name), device.current)
            entry["headroom_v"] = headroom(neuron, device, voltages, tt)
        table.append(entry)
    return {"generator": "python3 -m sanecells.sizing", "kit": kit.KIT, "corners": [c.name for c in neuron.fits.corners],
            "conditions": {"avdd": AVDD, "avdd_low": AVDD_LOW, "dvdd": DVDD, "vth": VTH, "ibias": IBIAS,
                           "bench_currents_na": [current * 1e9 for current in BENCH_CURRENTS]},
            "design": asdict(neuron.design),
            "devices": table,
            "capacitors": [dict(asdict(capacitor), capacitance_ff=capacitor.capacitance_ff())
                           for capacitor in neuron.capacitors],
            "budgets": budgets, "gate": gate, "area": blocks,
            "misses": missed + ([over] if over else [])}


def write(data, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1) + "\n")


def operating_point(neuron, corner, avdd=AVDD):
    """Node voltages of the analog nets at the trip point, VMEM at VTH and 100 nA in the mirror."""
    vgs = neuron.vgs
    levels = neuron.levels(corner, avdd)
    stage = avdd - vgs("MBM1", corner)
    cascode = vgs("MB", corner)
    mirror = avdd - neuron.follower("MC1", corner, cascode)
    return {"VSS": 0.0, "AVDD": avdd, "DVDD": DVDD, "VTH": VTH, "VMEM": VTH,
            "IBIAS": vgs("MNB1", corner), "PBIAS": avdd - vgs("MPB", corner), "CBIAS": avdd - cascode,
            "IN": avdd - vgs("M1", corner), "SIN": mirror, "SOUT": mirror,
            "T1": levels["T1"], "P1": levels["P"], "P2": levels["P"], "T2": levels["T2"],
            "O1": stage, "O2": stage, "FIRE": avdd / 2, "LK": vgs("MKD", corner),
            "TIMER": neuron.refractory(corner, avdd)["trip_v"], "DET": avdd / 2}


def headroom(neuron, device, voltages, corner):
    """Drain-source voltage less the saturation voltage, where both ends are known."""
    if not device.current or device.role in ("digital", "switch", "hold"):
        return None
    source = device.body if device.series > 1 else device.source
    if device.drain not in voltages or source not in voltages:
        return None
    vds = abs(voltages[device.drain] - voltages[source])
    return vds - neuron.saturation(device.name, corner)


def record(device):
    """A device as neuron.json holds it."""
    entry = asdict(device)
    entry.update({"model": device.model, "length_um": device.length(), "w_um": round(device.width * device.fingers, 4)})
    return entry


def spice_lines(devices, blocks=None):
    """Device lines of the sized devices in neuron.json, written as the cell netlists write them."""
    lines = []
    for device in devices:
        if blocks is not None and device["block"] not in blocks:
            continue
        total = format_um(round(device["width"] * device["fingers"] * 1000))
        length = format_um(round(device["length_um"] * 1000))
        lines.append(f"X{device['name']} {device['drain']} {device['gate']} {device['source']} {device['body']} "
                     f"{device['model']} w={total} l={length} nf={device['fingers']}")
    if not lines:
        raise SizingError(f"no device of blocks {blocks} in the sizing")
    return lines
