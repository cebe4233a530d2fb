"""Block areas from rows of the primitives' drawer"""

import math

from sanecells import kit
from sanecells.draw import Drawing
from sanecells.primitives.mim import draw_mim
from sanecells.primitives.row import RING_FROM_CONTENT, Transistor, draw_row, plain_segment

RAILS = ("AVDD", "DVDD", "VSS")

# Roles of the devices that a capacitor may be placed over
UNDER_CAPACITOR = ("digital", "switch", "hold")


def row_area(name, kind, devices):
    """One row of devices in one tap ring with a met2 track for every net: its content and its margin."""
    segments, top, bottom = [], [], []
    for device in devices:
        transistor = Transistor(device.name, device.drain, device.gate, device.source)
        segments.append(plain_segment(transistor, round(device.width * 1000), round(device.length() * 1000),
                                      device.role, device.fingers))
        for net in (device.gate, device.drain, device.source):
            if net in RAILS and net not in bottom:
                bottom.append(net)
            elif net not in RAILS and net not in top:
                top.append(net)
    drawing = Drawing(name)
    row = draw_row(drawing, kind, kit.device_name(kind), segments, {"top": top, "bottom": bottom})
    inner = row.ring[0]
    for box in row.ring[1:]:
        inner = inner.union(box)
    outline = drawing.bbox()
    margin = max(outline.width - inner.width, outline.height - inner.height) / 2 + RING_FROM_CONTENT
    content = (inner.width - 2 * RING_FROM_CONTENT) * (inner.height - 2 * RING_FROM_CONTENT)
    return content / 1e6, margin / 1000


def block_areas(neuron):
    """Area of each block and of each region, from rows of the row drawer, in um2.

    Each block and device type is drawn as one row, and its content, the row
    inside its ring, is its area. The rows of one region (the NMOS devices, the
    PMOS devices in the AVDD well, the DVDD well) are packed into a square with
    one ring and well margin round it. The wiring between rows is left out.
    """
    blocks, rows, regions, margins = {}, {}, {}, {}
    under = 0.0
    for device in neuron.devices:
        region = "dvdd well" if device.body == "DVDD" else ("avdd well" if device.type == "pfet" else "substrate")
        rows.setdefault((device.block, region), []).append(device)
    for (block, region), devices in rows.items():
        content, margin = row_area(f"{block}_{region.split()[0]}", devices[0].type, devices)
        blocks[block] = blocks.get(block, 0.0) + content
        regions[region] = regions.get(region, 0.0) + content
        margins[region] = max(margins.get(region, 0.0), margin)
        if all(device.role in UNDER_CAPACITOR for device in devices):
            under += content
    packed = {region: (math.sqrt(content) + 2 * margins[region]) ** 2 for region, content in regions.items()}

    capacitors = 0.0
    for capacitor in neuron.capacitors:
        box = draw_mim(capacitor.unit_width, capacitor.unit_length, capacitor.rows, capacitor.columns,
                       ring=False, name=capacitor.name).drawing.bbox()
        capacitors += box.width * box.height / 1e6
    # capacitors go over the digital rows and over the rings and well margins of the regions
    overlap = min(capacitors, under + sum(packed.values()) - sum(regions.values()))
    devices_area = sum(packed.values())
    return {"blocks_um2": blocks, "regions_um2": packed, "devices_um2": devices_area,
            "capacitors_um2": capacitors, "overlap_um2": overlap, "total_um2": devices_area + capacitors - overlap}
