"""Tap rows and guard rings."""

from lattx import kit
from lattx.primitives import draw

# Tap heights that hold one line of contacts; an ntap1 below 0.52 um leaves its nBuLay narrow
TAP_HEIGHT = {"ptap1": 460, "ntap1": 520}
STRAP = 500
STRAP_OVERHANG = 100

# Ring cross-section
RING_WIDTH = 400
PSD_MARGIN = 30
RING_WELL_MARGIN = 240
KINDS = {"substrate": ("ptap1", "vss"), "nwell": ("ntap1", "vdd")}


def tap_row(name, kind, contacts, templates, grids):
    """Draw a row of substrate or well taps in one line of contacts under a Metal2 strap."""
    tap, supply = _kind(kind)
    contacts = kit.count("contacts", contacts, 2)
    cont = kit.CUT_RULES["Cont"]
    design = draw.new_design(name)

    # tap as wide as its contacts at their pitch
    width = contacts * (cont["size"] + cont["space"])
    instance = draw.place(design, grids["placement"], templates[tap], "tap", 0, 0,
                          {"w": width, "l": TAP_HEIGHT[tap]})
    metal = draw.box_of(instance.pins["TAP"])

    # Metal2 strap over the tap metal
    middle = (metal[1] + metal[3]) // 2
    strap = (metal[0] - STRAP_OVERHANG, draw.snap(middle - STRAP // 2),
             metal[2] + STRAP_OVERHANG, draw.snap(middle - STRAP // 2) + STRAP)
    draw.via(design, "Metal1", "Metal2", metal[0], metal[1], metal[2], metal[3])
    draw.rect(design, "Metal2", *strap)
    draw.pin(design, "Metal2", *strap, supply)
    return design


def guard_ring(name, kind, inside_width, inside_height, templates, grids):
    """Draw a closed tap ring around a hole of the given size, its lower-left corner at 0, 0.

    The kit's ptap1 and ntap1 PCells draw rectangles only, so the ring is drawn from shapes.
    """
    _, supply = _kind(kind)
    hole_width = kit.length_nm("inside_width", inside_width, 2 * RING_WIDTH)
    hole_height = kit.length_nm("inside_height", inside_height, 2 * RING_WIDTH)
    design = draw.new_design(name)
    outer = (-RING_WIDTH, -RING_WIDTH, hole_width + RING_WIDTH, hole_height + RING_WIDTH)

    # diffusion and Metal1 loops
    for layer in ("Activ", "Metal1"):
        for side in _sides(outer, RING_WIDTH):
            draw.rect(design, layer, *side)
    if kind == "substrate":
        for side in _sides(_grown(outer, PSD_MARGIN), RING_WIDTH + 2 * PSD_MARGIN):
            draw.rect(design, "pSD", *side)
    else:
        draw.rect(design, "NWell", *_grown(outer, RING_WELL_MARGIN))

    # contacts along the centre line, one in every corner
    for left, bottom in _contacts(outer):
        size = kit.CUT_RULES["Cont"]["size"]
        draw.rect(design, "Cont", left, bottom, left + size, bottom + size)

    # supply label on the bottom side
    draw.pin(design, "Metal1", outer[0], outer[1], outer[2], outer[1] + RING_WIDTH, supply)
    return design


def _kind(kind):
    if kind not in KINDS:
        raise kit.ParameterError("kind", kind, f"must be one of {', '.join(KINDS)}")
    return KINDS[kind]


def _grown(box, margin):
    return (box[0] - margin, box[1] - margin, box[2] + margin, box[3] + margin)


def _sides(outer, width):
    """Four boxes of a ring: bottom and top over the full width, left and right between."""
    left, bottom, right, top = outer
    return [(left, bottom, right, bottom + width), (left, top - width, right, top),
            (left, bottom + width, left + width, top - width),
            (right - width, bottom + width, right, top - width)]


def _contacts(outer):
    """Lower-left corners of contacts spread evenly along each side between the corners."""
    size = kit.CUT_RULES["Cont"]["size"]
    space = kit.CUT_RULES["Cont"]["space"]
    pitch = size + space
    offset = (RING_WIDTH - size) // 2
    left, bottom, right, top = outer
    x0, y0 = left + offset, bottom + offset
    x1, y1 = right - offset - size, top - offset - size
    corners = [(x0, y0), (x1, y0), (x0, y1), (x1, y1)]
    found = list(corners)
    for start, stop, fixed, along_x in ((x0, x1, y0, True), (x0, x1, y1, True),
                                        (y0, y1, x0, False), (y0, y1, x1, False)):
        # contacts between two corner contacts, gaps at least the contact space
        length = stop - start - size
        count = (length - space) // pitch
        if count < 1:
            continue
        steps = (length - count * size) // kit.GRID_NM
        for index in range(count):
            gaps = steps * (index + 1) // (count + 1) * kit.GRID_NM
            position = start + size + index * size + gaps
            found.append((position, fixed) if along_x else (fixed, position))
    return found
