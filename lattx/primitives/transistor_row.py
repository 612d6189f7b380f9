"""Transistor row with strapped gates, sources and drains."""

from lattx import kit
from lattx.primitives import draw

RAIL = 400
RAIL_SPACE = kit.LINE_SPACE_NM
TAP_HEIGHT = {"n": 780, "p": 1000}
TAP_GAP = 800
WELL_MARGIN = 620
OXIDE_MARGIN = 340


def generate(name, device, fingers, finger_width, length, templates, grids):
    """Draw one row of a MOS device over its bulk tap, ports D, G, S and B."""
    sizes = kit.mos(device, finger_width, length, fingers)
    polarity = kit.device(device)["polarity"]
    design = draw.new_design(name)
    grid = grids["placement"]

    # tap strip
    tap_name = "ptap1" if polarity == "n" else "ntap1"
    mos_params = {"w": sizes["finger_width"] * fingers, "l": sizes["length"], "ng": fingers}
    probe = templates[device].generate(name="probe", params=mos_params)
    active = draw.box_of(probe.pins["ACTIVE"])
    active_width = active[2] - active[0]
    tap_params = {"w": draw.snap(active_width), "l": TAP_HEIGHT[polarity]}
    tap = draw.place(design, grid, templates[tap_name], "tap", 0, 0, tap_params)
    tap_active = draw.box_of(tap.pins["ACTIVE"])

    # device above the tap
    mos_y = draw.snap(tap_active[3] + TAP_GAP - active[1], down=False)
    mos_x = draw.snap(tap_active[0] - active[0])
    mos = draw.place(design, grid, templates[device], "mos", mos_x, mos_y, mos_params)
    active = draw.box_of(mos.pins["ACTIVE"])

    # gate contacts and strap
    gate = draw.gate_contacts(design, mos, [f"G{i}" for i in range(fingers)], top_side=True)
    gate_left = min(gate[0], active[0])
    gate_right = max(gate[2], active[2])
    draw.rect(design, "Metal1", gate_left, gate[1], gate_right, gate[3])
    draw.pin(design, "Metal1", gate_left, gate[1], gate_right, gate[3], "G")

    # source and drain rails on Metal2
    # Rails over 0.39 um wide need 0.24 um between them (M2.e), so every row keeps that space.
    height = active[3] - active[1]
    middle = (active[1] + active[3]) // 2
    half_space = RAIL_SPACE // 2
    rail = min(RAIL, draw.snap((height - RAIL_SPACE) // 2))
    source_rail = (draw.snap(middle - half_space - rail), draw.snap(middle - half_space))
    drain_rail = (draw.snap(middle + half_space, False),
                  draw.snap(middle + half_space, False) + rail)
    strips = [f"SD{i}" for i in range(fingers + 1)]
    draw.strip_vias(design, mos, strips[0::2], *source_rail)
    draw.strip_vias(design, mos, strips[1::2], *drain_rail)
    left = draw.box_of(mos.pins["SD0"])[0] - 100
    right = draw.box_of(mos.pins[f"SD{fingers}"])[2] + 100
    draw.rect(design, "Metal2", left, source_rail[0], right, source_rail[1])
    draw.rect(design, "Metal2", left, drain_rail[0], right, drain_rail[1])
    draw.pin(design, "Metal2", left, source_rail[0], right, source_rail[1], "S")
    draw.pin(design, "Metal2", left, drain_rail[0], right, drain_rail[1], "D")

    # bulk tap label, thick oxide and well
    tap_metal = draw.box_of(tap.pins["TAP"])
    draw.pin(design, "Metal1", *tap_metal, "B")
    if device.startswith("sg13_hv"):
        draw.rect(design, "ThickGateOx", min(tap_active[0], active[0]) - WELL_MARGIN,
                  tap_active[1] - OXIDE_MARGIN, max(tap_active[2], active[2]) + WELL_MARGIN,
                  active[3] + WELL_MARGIN)
    if polarity == "p":
        draw.rect(design, "NWell", min(tap_active[0], active[0]) - WELL_MARGIN,
                  tap_active[1] - WELL_MARGIN, max(tap_active[2], active[2]) + WELL_MARGIN,
                  active[3] + WELL_MARGIN)
    return design
