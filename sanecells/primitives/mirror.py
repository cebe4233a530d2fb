"""Wide-swing cascode mirror"""

import math
import numbers
import re
from fractions import Fraction

from sanecells.primitives import ParameterError
from sanecells.primitives.device import MOST_FINGERS, check
from sanecells.primitives.row import Transistor, common_source_segment, draw_cell, plain_segment

PORTS = ("IN", "OUT", "BIAS", "RAIL", "B")

RATIO_TEXT = re.compile(r"[0-9]+(\.[0-9]+)?(/[1-9][0-9]*)?")

# Gate nets and the drains of the cascodes above the row, the sources below
CHANNELS = {"top": ["IN", "BIAS", "OUT"], "bottom": ["SIN", "SOUT", "RAIL"]}


def _ratio(ratio):
    """The ratio as a fraction, from a number or a string such as "3/2" or "0.5"."""
    if isinstance(ratio, bool):
        value = None
    elif isinstance(ratio, numbers.Rational):
        value = Fraction(ratio)
    elif isinstance(ratio, float) and math.isfinite(ratio):
        value = Fraction(repr(ratio))
    elif isinstance(ratio, str) and RATIO_TEXT.fullmatch(ratio):
        value = Fraction(ratio)
    else:
        value = None
    if value is None:
        raise ParameterError(f"ratio = {ratio!r} is not a number such as 2, 0.5 or '3/2'")
    if value <= 0:
        raise ParameterError(f"ratio = {ratio!r} must be positive")
    return value


def _scaled(fingers, ratio, given, what):
    scaled = fingers * ratio
    if scaled.denominator != 1 or scaled < 2 or scaled % 2 or scaled > MOST_FINGERS:
        raise ParameterError(f"ratio = {given!r} gives {float(scaled):.6g} {what} fingers; "
                             f"a whole, even count from 2 to {MOST_FINGERS} is needed")
    return int(scaled)


def draw_mirror(device="nfet", width=4.0, fingers=2, cascode_width=4.0, cascode_fingers=2,
                bias_width=0.5, bias_fingers=2, ratio=1, name=None):
    """Draw a wide-swing cascode mirror, and return the cell unwritten.

    Widths are per finger in um. fingers and cascode_fingers count the input
    side; the output side takes ratio times as many, so ratio is the output
    current over the input current. The mirror pair is 4F in common centroid,
    the cascodes 2F and the bias diode 12F.
    """
    given, ratio = ratio, _ratio(ratio)
    kind, model, w, l = check(device, width, fingers, "mirror")
    _, _, cascode_w, cascode_l = check(device, cascode_width, cascode_fingers, "cascode")
    _, _, bias_w, bias_l = check(device, bias_width, bias_fingers, "bias")
    output_fingers = _scaled(fingers, ratio, given, "output mirror")
    output_cascode_fingers = _scaled(cascode_fingers, ratio, given, "output cascode")
    name = name or (f"{kind}_mirror_{ratio.numerator}to{ratio.denominator}_w{w}_nf{fingers}"
                    f"_c{cascode_w}_nf{cascode_fingers}_b{bias_w}_nf{bias_fingers}")
    # input cascode, centroid pair, output cascode, bias diode
    segments = [
        plain_segment(Transistor("MC1", "IN", "BIAS", "SIN"), cascode_w, cascode_l, "cascode",
                      cascode_fingers),
        common_source_segment(Transistor("M1", "SIN", "IN", "RAIL"),
                              Transistor("M2", "SOUT", "IN", "RAIL"), w, l, "mirror",
                              (fingers, output_fingers)),
        plain_segment(Transistor("MC2", "OUT", "BIAS", "SOUT"), cascode_w, cascode_l, "cascode",
                      output_cascode_fingers),
        plain_segment(Transistor("MB", "BIAS", "BIAS", "RAIL"), bias_w, bias_l, "bias",
                      bias_fingers),
    ]
    return draw_cell(name, kind, model, segments, CHANNELS, PORTS)


def mirror(device="nfet", width=4.0, fingers=2, cascode_width=4.0, cascode_fingers=2,
           bias_width=0.5, bias_fingers=2, ratio=1, name=None, root=None):
    """Draw a wide-swing cascode mirror and write its GDS and SPICE files."""
    cell = draw_mirror(device, width, fingers, cascode_width, cascode_fingers, bias_width,
                       bias_fingers, ratio, name)
    cell.write(root)
    return cell
