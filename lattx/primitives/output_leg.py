"""Output leg of the segment unit, with its clamp device."""

from lattx import kit
from lattx.primitives import draw

EDGE = 1000
METAL_EDGE = 500
SPACE = 240
PAD = 290
TIE_WIDTH = 1000
TIE_GAP = 800
TIE_COLUMN = 500
SLICE_GAP = 600
WELL_MARGIN = 620
BAND = 5000
BAND_GAP = 500
GATE_BAND = 2400
GATE_STRAP = 600
GATE_LEFT = 100
BALLAST_GAP = 1000
HEAD_OVER = 4000
HEAD_OUT = 500
REGION_GAP = 1500
TOP_INSET = 820
WIDE_METAL = 10000
WIDE_SPACE = 600
SLIT_WIDTH = 30000
BAND_HEIGHT = 25000
BAND_SPACE = 2000


def generate(name, slices, pullup_width, pullup_length, pulldown_width, pulldown_length,
             ballast_width, ballast_length, clamp_fingers, clamp_width, clamp_length,
             templates, grids):
    """Draw the slices of pull-up, pull-down and ballast, and the clamp to vdd.

    Ports: out, vdd, vss, gp (pull-up gates), gn (pull-down gates), gc (clamp gate).
    """
    slices = kit.count("slices", slices)
    clamp_fingers = kit.count("clamp_fingers", clamp_fingers, least=2)
    if clamp_fingers % 2:
        raise kit.ParameterError("clamp_fingers", clamp_fingers,
                                 "must be even, so that vdd sits on both ends")
    clamp = kit.mos("sg13_hv_pmos", clamp_width, clamp_length, clamp_fingers)
    pullup = kit.mos("sg13_hv_pmos", pullup_width, pullup_length, 2)
    pulldown = kit.mos("sg13_hv_nmos", pulldown_width, pulldown_length, 2)
    ballast = {"w": kit.length_nm("ballast_width", ballast_width, 500),
               "l": kit.length_nm("ballast_length", ballast_length, 500)}
    design = draw.new_design(name)
    place = _placer(design, grids["placement"], templates)

    # device variants and their drawn sizes
    up_params = _mos_params(pullup, 2)
    down_params = _mos_params(pulldown, 2)
    clamp_params = _mos_params(clamp, clamp_fingers)
    up_active = _size(templates, "sg13_hv_pmos", up_params, "ACTIVE")
    down_active = _size(templates, "sg13_hv_nmos", down_params, "ACTIVE")
    clamp_active = _size(templates, "sg13_hv_pmos", clamp_params, "ACTIVE")
    ballast_height = templates["rppd"].generate(name="probe", params=ballast).size[1]

    # columns across the cell: clamp, tie, slices, tie
    first = EDGE + clamp_active[0] + 2 * TIE_GAP + TIE_WIDTH
    least_pitch = max(up_active[0], down_active[0]) + SLICE_GAP
    width = max(ballast["w"] + 2 * EDGE,
                first + slices * least_pitch + TIE_GAP + TIE_WIDTH + EDGE)
    width = draw.snap(width, down=False)
    pitch = draw.snap((width - EDGE - TIE_WIDTH - TIE_GAP - first) // slices)
    centres = [first + index * pitch + pitch // 2 for index in range(slices)]
    bounds = [first + index * pitch for index in range(slices + 1)]
    bounds[-1] = width - METAL_EDGE

    # Keep the wide-metal space between drain columns once the last one passes 10 um.
    gap = WIDE_SPACE if bounds[-1] - bounds[-2] > WIDE_METAL else SPACE
    clamp_slot = (METAL_EDGE, first - gap // 2)
    slots = [(bounds[i] + gap // 2, bounds[i + 1] - (gap // 2 if i < slices - 1 else 0))
             for i in range(slices)]

    # rows from the bottom: ballasts, vdd band, pull-ups, gates, pull-downs, vss band
    ballast_pitch = ballast_height + BALLAST_GAP
    ballasts = []
    for index in range(slices):
        bottom = EDGE + (slices - 1 - index) * ballast_pitch
        ballasts.append(place("rppd", f"ballast{index}", ballast, EDGE, bottom, "BODY"))
    heads = [draw.box_of(res.pins["MINUS"]) for res in ballasts]
    feet = [draw.box_of(res.pins["PLUS"]) for res in ballasts]
    region_top = heads[0][3] + HEAD_OUT
    region_bottom = feet[-1][1] - HEAD_OUT
    vdd_band = (region_top + REGION_GAP, region_top + REGION_GAP + BAND)
    up_bottom = vdd_band[1] + BAND_GAP
    gate_row = up_bottom + max(up_active[1], clamp_active[1] + GATE_STRAP + SPACE)
    down_bottom = gate_row + GATE_BAND
    down_top = down_bottom + down_active[1]
    vss_band = (down_top + BAND_GAP, down_top + BAND_GAP + BAND)
    height = vss_band[1] + BAND_GAP

    # switches, clamp and well ties
    ups = []
    downs = []
    for index, centre in enumerate(centres):
        ups.append(place("sg13_hv_pmos", f"up{index}", up_params,
                         draw.snap(centre - up_active[0] // 2), gate_row - up_active[1]))
        downs.append(place("sg13_hv_nmos", f"down{index}", down_params,
                           draw.snap(centre - down_active[0] // 2), down_bottom))
    clamp_device = place("sg13_hv_pmos", "clamp", clamp_params, EDGE, up_bottom)
    clamp_top = up_bottom + clamp_active[1]
    tie_left = EDGE + clamp_active[0] + TIE_GAP
    tie_right = width - EDGE - TIE_WIDTH
    tie_height = gate_row - up_bottom
    columns = [place("ntap1", f"tie{index}", {"w": TIE_WIDTH, "l": tie_height}, x, up_bottom)
               for index, x in enumerate((tie_left, tie_right))]

    # supply bands with their tap rows
    tap_width = width - 2 * EDGE
    well_tap = place("ntap1", "well_tap", {"w": tap_width, "l": 1000}, EDGE,
                     (vdd_band[0] + vdd_band[1] - 1000) // 2)
    substrate_tap = place("ptap1", "substrate_tap", {"w": tap_width, "l": 780}, EDGE,
                          draw.snap((vss_band[0] + vss_band[1] - 780) // 2))
    for band, tap, net in ((vdd_band, well_tap, "vdd"), (vss_band, substrate_tap, "vss")):
        draw.stack(design, "Metal1", "Metal3", *draw.box_of(tap.pins["TAP"]))
        for metal in ("Metal2", "Metal3"):
            draw.rect(design, metal, 0, band[0], width, band[1])
        draw.pin(design, "Metal3", 0, band[0], width, band[1], net)
    for column in columns:
        draw.stack(design, "Metal1", "Metal3", *draw.box_of(column.pins["TAP"]))

    # sources to the bands, drains up to Metal5
    up_drains = [span for up in ups for span in _strips(design, up, 2)]
    down_drains = [span for down in downs for span in _strips(design, down, 2)]
    clamp_drains = _strips(design, clamp_device, clamp_fingers)
    well_metal = draw.box_of(well_tap.pins["TAP"])
    substrate_metal = draw.box_of(substrate_tap.pins["TAP"])
    for index, span in enumerate(_gaps(clamp_drains + up_drains, width)):
        top = clamp_top if index < len(clamp_drains) else gate_row
        metal_top = clamp_top if index <= len(clamp_drains) else gate_row
        for left, right in _split(*span):
            draw.rect(design, "Metal1", left, well_metal[1], right, metal_top)
            for metal in ("Metal2", "Metal3"):
                draw.rect(design, metal, left, vdd_band[1], right, top)
    down_straps = [piece for span in _gaps(down_drains, width, first) for piece in _split(*span)]
    for left, right in down_straps:
        draw.rect(design, "Metal1", left, down_bottom, right, substrate_metal[3])
        for metal in ("Metal2", "Metal3"):
            draw.rect(design, metal, left, down_bottom, right, vss_band[0])
    clamp_box = draw.box_of(clamp_device.pins["ACTIVE"])

    # substrate tie columns beside the pull-downs, under their source straps
    # The vss band alone leaves the far end of a long finger beyond the 20 um of LU.b.
    down_boxes = [draw.box_of(down.pins["ACTIVE"]) for down in downs]
    for index, (left, right) in enumerate(_tie_slots(down_boxes, down_straps)):
        centre = (left + right) // 2
        place("ptap1", f"down_tie{index}", {"w": TIE_COLUMN, "l": down_active[1]},
              draw.snap(centre - TIE_COLUMN // 2), down_bottom)

    # gate straps, all reaching the left side
    for devices, fingers, top_side, net in ((ups, 2, True, "gp"), (downs, 2, False, "gn"),
                                            ([clamp_device], clamp_fingers, True, "gc")):
        pads = [draw.gate_contacts(design, device, [f"G{i}" for i in range(fingers)], top_side)
                for device in devices]
        right = max(pad[2] for pad in pads)
        if top_side:
            strap = (GATE_LEFT, pads[0][1], right, pads[0][1] + GATE_STRAP)
        else:
            strap = (GATE_LEFT, pads[0][3] - GATE_STRAP, right, pads[0][3])
        draw.rect(design, "Metal1", *strap)
        draw.pin(design, "Metal1", *strap, net)

    # drain straps on Metal4 and Metal5 down to the ballast heads
    over = min(HEAD_OVER, ballast["l"] // 2 - 1000)
    head_straps = [(EDGE, head[1] - over, EDGE + ballast["w"], head[3] + HEAD_OUT)
                   for head in heads]
    foot_straps = [(EDGE, foot[1] - HEAD_OUT, EDGE + ballast["w"], foot[3] + over)
                   for foot in feet]
    outs = [(clamp_slot, clamp_top)]
    for index, slot in enumerate(slots):
        head = head_straps[slices - 1 - index]
        for metal in ("Metal4", "Metal5"):
            draw.rect(design, metal, slot[0], head[1], slot[1], down_top)
        draw.via(design, "Metal3", "Metal4", slot[0], head[1], slot[1], head[3])
        draw.via(design, "Metal4", "Metal5", slot[0], head[1], slot[1], head[3])
        outs.append((slot, head[1] - max(2 * SPACE, gap)))
    for metal in ("Metal4", "Metal5"):
        draw.rect(design, metal, clamp_slot[0], region_bottom, clamp_slot[1], clamp_top)
    draw.via(design, "Metal4", "Metal5", clamp_slot[0], region_bottom, clamp_slot[1],
             clamp_box[1] - 2 * SPACE)

    # ballast heads and feet strapped along their width
    # The head's own Metal1 holds one row of Via1, so the pad is carried in over the
    # body, under the strap, to spread the slice current over more cuts.
    for head, foot, straps in zip(heads, feet, zip(head_straps, foot_straps)):
        pads = ((head[0], straps[0][1], head[2], head[3]),
                (foot[0], foot[1], foot[2], straps[1][3]))
        for pad, strap in zip(pads, straps):
            draw.via(design, "Metal1", "Metal2", *pad)
            for metal in ("Metal2", "Metal3"):
                draw.rect(design, metal, *strap)
            draw.via(design, "Metal2", "Metal3", *strap)

        # feet up to the free columns
        strap = straps[1]
        for slot, top in outs:
            if top >= strap[3]:
                draw.via(design, "Metal3", "Metal4", slot[0], strap[1], slot[1], strap[3])

    # split a plate too wide for TopMetal1 without a slit into bands of whole ballasts
    # The gaps fall over the heads, so that every foot keeps its TopVia1 rows.
    plate_left, plate_right = TOP_INSET, width - TOP_INSET
    per_band = slices
    if plate_right - plate_left > SLIT_WIDTH:
        per_band = max(1, (BAND_HEIGHT + BALLAST_GAP) // ballast_pitch)
    bands = []
    top = region_top
    for first_ballast in range(0, slices, per_band):
        last_ballast = min(first_ballast + per_band, slices) - 1
        bottom = feet[last_ballast][1] - HEAD_OUT
        bands.append((plate_left, bottom, plate_right, top))
        top = bottom - BAND_SPACE

    # free columns up to the output bands on TopMetal1
    for slot, top in outs:
        top = min(top, region_top)
        if slot != clamp_slot:
            for metal in ("Metal4", "Metal5"):
                draw.rect(design, metal, slot[0], region_bottom, slot[1], top)
            draw.via(design, "Metal4", "Metal5", slot[0], region_bottom, slot[1], top)
        for band in bands:
            if min(top, band[3]) > band[1]:
                draw.via(design, "Metal5", "TopMetal1", max(slot[0], plate_left), band[1],
                         min(slot[1], plate_right), min(top, band[3]))
    for band in bands:
        draw.rect(design, "TopMetal1", *band)
    draw.pin(design, "TopMetal1", *bands[-1], "out")

    # well over the pull-ups
    well_box = draw.box_of(well_tap.pins["ACTIVE"])
    draw.rect(design, "NWell", 0, well_box[1] - WELL_MARGIN, width, gate_row + WELL_MARGIN)

    # Keep the thick oxide off the ballasts, since KLayout's LVS drops an rppd under it.
    draw.rect(design, "ThickGateOx", 0, vdd_band[0], width, height)
    return design


def _mos_params(sizes, fingers):
    return {"w": sizes["finger_width"] * fingers, "l": sizes["length"], "ng": fingers}


def _size(templates, device, params, pin):
    """Width and height of a pin of a device variant."""
    box = draw.box_of(templates[device].generate(name="probe", params=params).pins[pin])
    return box[2] - box[0], box[3] - box[1]


def _placer(design, grid, templates):
    """Place devices by the lower-left corner of their active.

    A ballast is placed by the left side of its body and the bottom of its drawn box.
    """
    def place(device, name, params, x, y, pin="ACTIVE"):
        probe = templates[device].generate(name="probe", params=params)
        box = draw.box_of(probe.pins[pin])
        bottom = 0 if pin == "BODY" else box[1]
        return draw.place(design, grid, templates[device], name, x - box[0], y - bottom, params)
    return place


def _strips(design, device, fingers):
    """Via pads on the sources and a via stack up to Metal5 on each drain.

    Returns the x span of each drain stack.
    """
    active = draw.box_of(device.pins["ACTIVE"])
    centres = []
    for index in range(fingers + 1):
        left, _, right, _ = draw.box_of(device.pins[f"SD{index}"])
        centres.append((left + right) // 2)
    spans = []
    for index in range(0, fingers + 1, 2):
        left = draw.snap(centres[index] - PAD // 2)
        draw.via(design, "Metal1", "Metal2", left, active[1], left + PAD, active[3])
        draw.via(design, "Metal2", "Metal3", left, active[1], left + PAD, active[3])
    for index in range(1, fingers, 2):
        left = draw.snap(centres[index] - PAD // 2)
        draw.stack(design, "Metal1", "Metal5", left, active[1], left + PAD, active[3])
        spans.append((left, left + PAD))
    return spans


def _gaps(drains, width, left_edge=METAL_EDGE):
    """Source strap spans between the drain stacks and out to the cell sides."""
    edges = [left_edge] + [edge for span in drains for edge in span] + [width - METAL_EDGE]
    return [(left + (SPACE if index else 0), right - (SPACE if index < len(drains) else 0))
            for index, (left, right) in enumerate(zip(edges[0::2], edges[1::2]))]


def _tie_slots(actives, straps):
    """Span of strap between each pair of neighbouring actives, or right of a single one.

    Where a split strap leaves two pieces in the gap, the wider part is taken.
    """
    gaps = [(a[2], b[0]) for a, b in zip(actives, actives[1:])]
    if not gaps:
        gaps = [(actives[0][2], max(strap[1] for strap in straps))]
    slots = []
    for low, high in gaps:
        spans = [(max(low, strap[0]), min(high, strap[1])) for strap in straps]
        slots.append(max(spans, key=lambda span: span[1] - span[0]))
    return slots


def _split(left, right):
    """Split a source strap wider than 10 um down the middle.

    A wide strap would need the wide-metal space to the drain stacks beside it.
    """
    if right - left <= WIDE_METAL:
        return [(left, right)]
    middle = draw.snap((left + right - SPACE) // 2)
    return [(left, middle), (middle + SPACE, right)]
