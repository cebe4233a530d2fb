"""Two-finger device"""

from sanecells import kit
from sanecells.draw import Box, Drawing, cut_array, snap_down, snap_up, stack_to_met1
from sanecells.netlist import Device, Subcircuit, format_um
from sanecells.primitives import Cell, ParameterError, size_nm
from sanecells.primitives.ties import TAP_WIDTH, draw_tap
from sanecells.rules import F_QUARTERS, ROLE_LENGTH, RULES, STYLE

BODY = {"nfet": "p", "pfet": "n"}

WIDEST_F = 24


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
    if not isinstance(fingers, int) or isinstance(fingers, bool):
        raise ParameterError(f"fingers = {fingers!r} is not a whole number")
    if fingers < 2:
        raise ParameterError(f"fingers = {fingers}, but every device has two fingers at least")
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
    """Draw one device with its ties, and return the cell unwritten.

    width is per finger in um, length in um (taken from the role when None).
    """
    kind, model, w, l = check(device, width, fingers, role, length)
    name = name or f"{kind}_{role}_w{w}_l{l}_nf{fingers}"
    drawing = Drawing(name)

    # poly pitch: the dummy sits one pitch from the outer gate
    extension = snap_up(STYLE["diffusion_extension"])
    gap = snap_up(extension + RULES["poly.4"])
    extension = gap - RULES["poly.4"]
    pitch = l + gap
    length_x = 2 * extension + fingers * l + (fingers - 1) * gap
    diffusion = drawing.box("diff.drawing", Box(0, 0, length_x, w))

    # gates and the bar that joins them
    licon, enclosure = RULES["licon.1"], RULES["licon.8a"]
    bar_licon_y = w + max(RULES["licon.14"], RULES["licon.9"])
    bar = Box(extension, bar_licon_y - enclosure,
              extension + (fingers - 1) * pitch + l, bar_licon_y + licon + enclosure)
    gates = []
    for i in range(fingers):
        x = extension + i * pitch
        gates.append(drawing.box("poly.drawing", Box(x, -RULES["poly.8"], x + l, bar.y2)))
    drawing.box("poly.drawing", bar)

    # dummy poly on field oxide, one pitch beyond each outer gate
    dummies = [Box(gates[0].x1 - pitch, -RULES["poly.8"], gates[0].x1 - gap, w + RULES["poly.8"]),
               Box(gates[-1].x2 + gap, -RULES["poly.8"], gates[-1].x2 + pitch, w + RULES["poly.8"])]
    for dummy in dummies:
        drawing.box("poly.drawing", dummy)

    # gate contacts along the bar, with npc round them
    bar_cuts = Box(bar.x1, bar_licon_y, bar.x2, bar_licon_y + licon)
    licons = cut_array(drawing, "licon1.drawing", bar_cuts, licon, RULES["licon.2"],
                       RULES["licon.8"], 0)
    drawing.box("npc.drawing", licons.grow(RULES["licon.15"]))
    bar_li = drawing.box("li1.drawing", licons.grow(RULES["li.5"], 0))

    # gate pin pad over the first gate, clear of the drain straps
    pad_area = Box(gates[0].x1, bar_li.y1, gates[0].x2, bar_li.y2)
    mcons = cut_array(drawing, "mcon.drawing", pad_area, RULES["ct.1"], RULES["ct.2"],
                      RULES["m1.5"], 0)
    gate_pad = mcons.grow(RULES["m1.5"], RULES["m1.4"])
    if gate_pad.width * gate_pad.height < RULES["m1.6"]:
        # one cut on a short gate leaves too little met1, so the pad grows upwards
        height = snap_up(-(-RULES["m1.6"] // gate_pad.width))
        gate_pad = Box(gate_pad.x1, gate_pad.y1, gate_pad.x2, gate_pad.y1 + height)
    drawing.box("met1.drawing", gate_pad)

    # source and drain columns
    straps = []
    for j in range(fingers + 1):
        x1 = 0 if j == 0 else gates[j - 1].x2
        x2 = length_x if j == fingers else gates[j].x1
        left = snap_down((x1 + x2 - licon) // 2)
        column = Box(left, 0, left + licon, w)
        cuts = cut_array(drawing, "licon1.drawing", column, licon, RULES["licon.2"],
                         0, RULES["licon.5c"])
        straps.append(stack_to_met1(drawing, cuts, vertical=True))

    metal_space = RULES["m1.2"]
    strap_bottom = min(strap.y1 for strap in straps)
    bus = RULES["ct.1"] + 2 * RULES["m1.5"]

    # drain bus above the gate pad
    drain_bus = Box(straps[1].x1, gate_pad.y2 + metal_space,
                    straps[-2].x2, gate_pad.y2 + metal_space + bus)
    drawing.box("met1.drawing", drain_bus)
    for strap in straps[1::2]:
        drawing.box("met1.drawing", Box(strap.x1, strap.y1, strap.x2, drain_bus.y2))

    # source bus below the columns and below the diffusion
    source_top = min(strap_bottom, diffusion.y1) - metal_space
    source_bus = Box(straps[0].x1, source_top - bus, straps[-1].x2, source_top)
    drawing.box("met1.drawing", source_bus)
    for strap in straps[0::2]:
        drawing.box("met1.drawing", Box(strap.x1, source_bus.y1, strap.x2, strap.y2))

    # body tie in a U: strips beyond the dummies and one below the source bus
    body = BODY[kind]
    if kind == "nfet":
        # n-diffusion to p-tap (difftap.15b) and hvntm clearance (hvntm.3 + hvntm.5)
        reach = max(RULES["difftap.15b"], RULES["hvntm.3"] + RULES["hvntm.5"])
    else:
        reach = RULES["difftap.3"]
    tie_x = [min(dummies[0].x1 - RULES["poly.5"], -reach) - TAP_WIDTH,
             max(dummies[1].x2 + RULES["poly.5"], length_x + reach)]
    tap_metal_inset = (TAP_WIDTH - RULES["ct.1"]) // 2 - RULES["m1.4"]
    bottom_top = min(source_bus.y1 - metal_space + tap_metal_inset,
                     -reach, -RULES["poly.8"] - RULES["poly.5"])
    bottom = Box(tie_x[0], bottom_top - TAP_WIDTH, tie_x[1] + TAP_WIDTH, bottom_top)
    ties = [Box(x, bottom.y2, x + TAP_WIDTH, w) for x in tie_x]
    body_bus = draw_tap(drawing, bottom, body)
    tie_metals = [draw_tap(drawing, tie, body) for tie in ties]

    # join the li of the three strips, whose cut rows stop short of each other
    cut_inset = RULES["licon.7"]
    drawing.box("li1.drawing", Box(bottom.x1 + cut_inset - RULES["li.5"], bottom.y1 + cut_inset,
                                   bottom.x2 - cut_inset + RULES["li.5"], bottom.y2 - cut_inset))
    for tie in ties:
        drawing.box("li1.drawing", Box(tie.x1 + cut_inset, bottom.y1 + cut_inset,
                                       tie.x2 - cut_inset, tie.y1 + cut_inset + RULES["licon.1"]))
    for metal in tie_metals:
        drawing.box("met1.drawing", Box(metal.x1, body_bus.y1, metal.x2, metal.y2))

    # implants meet halfway between diffusion and tie
    own, other = ("nsdm.drawing", "psdm.drawing") if kind == "nfet" else ("psdm.drawing", "nsdm.drawing")
    split_left = snap_down((ties[0].x2 + diffusion.x1) // 2)
    split_right = snap_down((diffusion.x2 + ties[1].x1) // 2)
    split_bottom = snap_down((bottom.y2 + diffusion.y1) // 2)
    enclose = RULES["nsd.5a"]
    top = diffusion.y2 + enclose
    drawing.box(own, Box(split_left, split_bottom, split_right, top))
    drawing.box(other, Box(ties[0].x1 - enclose, bottom.y1 - enclose, split_left, top))
    drawing.box(other, Box(split_right, bottom.y1 - enclose, ties[1].x2 + enclose, top))
    drawing.box(other, Box(split_left, bottom.y1 - enclose, split_right, split_bottom))

    # wells and markers
    outline = ties[0].union(ties[1]).union(bottom).union(bar).union(diffusion)
    if kind == "nfet":
        drawing.box("hvntm.drawing", diffusion.grow(RULES["hvntm.3"]))
        drawing.box("hvi.drawing", outline.grow(RULES["nsd.5a"] + RULES["poly.8"]))
    else:
        poly = dummies[0].union(dummies[1]).union(bar).union(gates[0])
        well = poly.union(diffusion).grow(STYLE["well_distance"]).union(
            ties[0].grow(RULES["difftap.19"])).union(ties[1].grow(RULES["difftap.19"])).union(
            bottom.grow(RULES["difftap.19"]))
        drawing.box("nwell.drawing", well)
        drawing.box("hvi.drawing", well)

    # labels
    drawing.role(role, diffusion)
    drawing.pin("met1", "D", drain_bus)
    drawing.pin("met1", "G", gate_pad)
    drawing.pin("met1", "S", source_bus)
    drawing.pin("met1", "B", body_bus)

    subcircuit = Subcircuit(name, ("D", "G", "S", "B"), [
        Device("M1", model, ("D", "G", "S", "B"),
               {"w": format_um(w * fingers), "l": format_um(l), "nf": fingers}),
    ])
    return Cell(drawing, subcircuit)


def device(device="nfet", width=4.0, fingers=2, length=None, role="mirror", name=None, root=None):
    """Draw one device and write its GDS and SPICE files."""
    cell = draw_device(device, width, fingers, length, role, name)
    cell.write(root)
    return cell
