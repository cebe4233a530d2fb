"""Two-finger device"""

import numbers

from sanecells import kit
from sanecells.primitives import ParameterError, size_nm
from sanecells.primitives.row import Transistor, draw_cell, plain_segment
from sanecells.rules import F_QUARTERS, ROLE_LENGTH, RULES

PORTS = ("D", "G", "S", "B")

# Gate and drain above the diffusion, source below
CHANNELS = {"top": ["G", "D"], "bottom": ["S"]}

WIDEST_F = 24

# Most fingers of one device, which keeps a row within a few hundred um
MOST_FINGERS = 64


def _kind(device):
    try:
        name = kit.device_name(device)
    except kit.KitError as error:
        raise ParameterError(str(error)) from None
    return next(kind for kind, full in kit.DEVICES.items() if full == name), name


def gate_length(device, role, length=None):
    """Gate length in nm from the role, or checked against the F table."""
    kind, _ = _kind(device)
    if role not in ROLE_LENGTH:
        raise ParameterError(f"unknown role {role!r}; known: {', '.join(ROLE_LENGTH)}")
    f = kit.f_nm(kind)
    allowed = {name: f * quarters // 4 for name, quarters in F_QUARTERS.items()}
    wanted = allowed[ROLE_LENGTH[role]]
    if length is None:
        return wanted
    length_nm = round(length * 1000)
    if abs(length_nm - length * 1000) > 1e-6 or length_nm not in allowed.values():
        listed = ", ".join(f"{name} = {value / 1000} um" for name, value in allowed.items())
        raise ParameterError(f"length = {length} um is no F multiple of the table ({listed})")
    if length_nm != wanted:
        raise ParameterError(f"length = {length} um does not suit role {role!r}, "
                             f"which takes {ROLE_LENGTH[role]} = {wanted / 1000} um")
    return length_nm


def check(device, width, fingers, role, length=None):
    kind, model = _kind(device)
    if not isinstance(fingers, numbers.Integral) or isinstance(fingers, bool):
        raise ParameterError(f"fingers = {fingers!r} is not a whole number")
    fingers = int(fingers)
    if fingers < 2:
        raise ParameterError(f"fingers = {fingers}, but every device has two fingers at least")
    if fingers > MOST_FINGERS:
        raise ParameterError(f"fingers = {fingers} is over {MOST_FINGERS}")
    if fingers % 2:
        raise ParameterError(f"fingers = {fingers} is odd, so the drain cannot sit in the middle")
    width_nm = size_nm(width, "width")
    least = max(RULES["difftap.2"], kit.least_width_nm(kind))
    if width_nm < least:
        raise ParameterError(f"width = {width} um per finger is under {least / 1000} um, "
                             "which has no model")

    # the widest finger of the talk, which keeps the diffusion within LU.2 of the ties
    most = WIDEST_F * kit.f_nm(kind)
    if width_nm > most:
        raise ParameterError(f"width = {width} um per finger is over {WIDEST_F}F = {most / 1000} um")
    return kind, model, width_nm, gate_length(kind, role, length)


def draw_device(device="nfet", width=4.0, fingers=2, length=None, role="mirror", name=None):
    """Draw one device with its tie ring, and return the cell unwritten.

    width is per finger in um, length in um (taken from the role when None).
    """
    kind, model, w, l = check(device, width, fingers, role, length)
    name = name or f"{kind}_{role}_w{w}_l{l}_nf{fingers}"
    segment = plain_segment(Transistor("M1", "D", "G", "S"), w, l, role, fingers)
    return draw_cell(name, kind, model, [segment], CHANNELS, PORTS)


def device(device="nfet", width=4.0, fingers=2, length=None, role="mirror", name=None, root=None):
    """Draw one device and write its GDS and SPICE files."""
    cell = draw_device(device, width, fingers, length, role, name)
    cell.write(root)
    return cell
