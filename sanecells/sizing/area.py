"""Neuron area from the layout's own rows and placement"""

from dataclasses import asdict

from sanecells.blocks import neuron as layout


def layout_devices(devices):
    """Sized devices as the layout reads them from neuron.json."""
    table = {}
    for device in devices:
        entry = asdict(device)
        entry["length_um"] = device.length()
        table[device.name] = entry
    return table


def estimate(devices, capacitors, cache=None):
    """Rows, margins and bounding box of the neuron, in um2, as the layout would draw them.

    The rows are drawn by the row drawer and placed as the layout places them,
    so the estimate holds the well margins and the gaps between regions. The
    routing drawn after placement is left out. A cache dictionary keeps drawn rows for the next call.
    """
    plan = layout.place(layout.build_rows(layout_devices(devices), cache=cache))
    plates = [asdict(capacitor) for capacitor in capacitors]
    rows, rest = layout.areas(plan, plates)
    outline = layout.bounding_box(plan, plates)
    gate = sum(gate for gate, _ in rows.values())
    return {"rows": {name: {"gate_um2": gate_of, "area_um2": area} for name, (gate_of, area) in rows.items()},
            "gate_um2": gate, "rows_um2": rest["rows"], "gate_share": gate / rest["rows"],
            "margins_um2": rest["well margins, gaps and unused"],
            "width_um": outline.width / 1000, "height_um": outline.height / 1000,
            "total_um2": rest["total"]}


def rows_area(devices, cache=None):
    """Area of the drawn rows alone, in um2, with their rings; a cache dictionary keeps drawn rows."""
    return sum(layout.um2(row.outer) for row in layout.build_rows(layout_devices(devices), cache=cache))
