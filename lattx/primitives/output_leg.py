"""Output leg of the segment unit, with its clamp device."""

from lattx import kit
from lattx.primitives import draw

SLICE_GAP = 600
ROW_GAP = 2600
TAP_GAP = 900
WELL_MARGIN = 620
OXIDE_MARGIN = 340
DRAIN_WIRE = 400
RAIL_INSET = 300
EDGE = 1000


def _mos_params(sizes, fingers=2):
    return {"w": sizes["finger_width"] * fingers, "l": sizes["length"], "ng": fingers}


def _active(templates, device, params):
    instance = templates[device].generate(name="probe", params=params)
    return draw.box_of(instance.pins["ACTIVE"])


def generate(name, slices, pullup_width, pullup_length, pulldown_width, pulldown_length,
             ballast_width, ballast_length, clamp_fingers, clamp_width, clamp_length,
             templates, grids):
    """Draw F slices of pull-up, pull-down and ballast, and the clamp to vdd.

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
    grid = grids["placement"]

    # slice pitch from the widest column member
    up_params = _mos_params(pullup)
    down_params = _mos_params(pulldown)
    clamp_params = _mos_params(clamp, clamp_fingers)
    clamp_active = _active(templates, "sg13_hv_pmos", clamp_params)
    up_active = _active(templates, "sg13_hv_pmos", up_params)
    down_active = _active(templates, "sg13_hv_nmos", down_params)
    ballast_probe = templates["rppd"].generate(name="probe", params=ballast)
    ballast_size = ballast_probe.size
    pitch = draw.snap(max(up_active[2] - up_active[0], down_active[2] - down_active[0],
                          ballast_size[0]) + SLICE_GAP, down=False)

    # rows from the bottom: ballast, substrate tap, pull-down, pull-up, well tap
    ballast_y = EDGE
    ballast_top = ballast_y + ballast_size[1]
    ptap_y = ballast_top + TAP_GAP
    ptap_height = 780
    down_y = ptap_y + ptap_height + TAP_GAP
    down_top = down_y + (down_active[3] - down_active[1])
    up_y = down_top + ROW_GAP
    up_top = up_y + max(up_active[3] - up_active[1], clamp_active[3] - clamp_active[1])
    ntap_y = up_top + TAP_GAP + WELL_MARGIN
    ntap_height = 1000

    columns = []
    for index in range(slices):
        centre = EDGE + index * pitch + pitch // 2
        up = draw.place(design, grid, templates["sg13_hv_pmos"], f"up{index}",
                        draw.snap(centre - (up_active[0] + up_active[2]) // 2),
                        up_y - up_active[1], up_params)
        down = draw.place(design, grid, templates["sg13_hv_nmos"], f"down{index}",
                          draw.snap(centre - (down_active[0] + down_active[2]) // 2),
                          down_y - down_active[1], down_params)
        res = draw.place(design, grid, templates["rppd"], f"ballast{index}",
                         draw.snap(centre - ballast_size[0] // 2), ballast_y, ballast)
        columns.append((up, down, res))
    slices_right = EDGE + slices * pitch

    # clamp device right of the slices
    clamp_x = draw.snap(slices_right + SLICE_GAP - clamp_active[0])
    clamp_device = draw.place(design, grid, templates["sg13_hv_pmos"], "clamp", clamp_x,
                              up_y - clamp_active[1], clamp_params)
    clamp_box = draw.box_of(clamp_device.pins["ACTIVE"])
    right = clamp_box[2] + EDGE

    # substrate and well taps across the cell
    tap_width = draw.snap(right - 2 * EDGE)
    ptap = draw.place(design, grid, templates["ptap1"], "ptap", EDGE, ptap_y,
                      {"w": tap_width, "l": ptap_height})
    ntap = draw.place(design, grid, templates["ntap1"], "ntap", EDGE, ntap_y,
                      {"w": tap_width, "l": ntap_height})
    ptap_metal = draw.box_of(ptap.pins["TAP"])
    ntap_metal = draw.box_of(ntap.pins["TAP"])

    # gate contacts and straps
    up_gates = []
    down_gates = []
    for up, down, _ in columns:
        up_gates.append(draw.gate_contacts(design, up, ["G0", "G1"], top_side=False))
        down_gates.append(draw.gate_contacts(design, down, ["G0", "G1"], top_side=True))
    clamp_gate = draw.gate_contacts(design, clamp_device,
                                    [f"G{i}" for i in range(clamp_fingers)], top_side=False)
    gp = (up_gates[0][0], up_gates[0][1], up_gates[-1][2], up_gates[0][3])
    gn = (down_gates[0][0], down_gates[0][1], down_gates[-1][2], down_gates[0][3])
    for box, net in ((gp, "gp"), (gn, "gn"), (clamp_gate, "gc")):
        draw.rect(design, "Metal1", *box)
        draw.pin(design, "Metal1", *box, net)

    # rails on Metal3
    up_box = draw.box_of(columns[0][0].pins["ACTIVE"])
    down_box = draw.box_of(columns[0][1].pins["ACTIVE"])
    vdd_rail = (EDGE, up_box[1] + RAIL_INSET, right - EDGE, ntap_metal[3])
    vss_rail = (EDGE, ptap_metal[1], right - EDGE, down_box[3] - RAIL_INSET)
    draw.rect(design, "Metal3", *vdd_rail)
    draw.rect(design, "Metal3", *vss_rail)
    draw.pin(design, "Metal3", *vdd_rail, "vdd")
    draw.pin(design, "Metal3", *vss_rail, "vss")

    # output rail on Metal3 over the ballast heads, and TopMetal1 above it
    foot = draw.box_of(columns[0][2].pins["PLUS"])
    out_rail = (EDGE, foot[1] - 200, right - EDGE, foot[3] + 200)
    draw.rect(design, "Metal3", *out_rail)
    top_height = max(kit.METAL_RULES["TopMetal1"]["width"], out_rail[3] - out_rail[1])
    top_rail = (EDGE, out_rail[1], right - EDGE, out_rail[1] + top_height)
    draw.rect(design, "TopMetal1", *top_rail)
    draw.pin(design, "TopMetal1", *top_rail, "out")
    stack_step = 6000
    for x in range(EDGE, right - EDGE - 3000, stack_step):
        draw.stack(design, "Metal3", "TopMetal1", x, top_rail[1], x + 3000, top_rail[3])

    # per-slice drain wire and ballast taps
    half = DRAIN_WIRE // 2
    for up, down, res in columns:
        up_drain = draw.box_of(up.pins["SD1"])
        down_drain = draw.box_of(down.pins["SD1"])
        head = draw.box_of(res.pins["MINUS"])
        foot = draw.box_of(res.pins["PLUS"])
        centre = (up_drain[0] + up_drain[2]) // 2
        wire = (draw.snap(centre - half), head[1], draw.snap(centre + half, False), up_drain[3])
        draw.rect(design, "Metal2", *wire)
        draw.strip_vias(design, up, ["SD1"], up_drain[1] + 200, up_drain[3] - 200)
        draw.strip_vias(design, down, ["SD1"], down_drain[1] + 200, down_drain[3] - 200)
        draw.via(design, "Metal1", "Metal2", head[0], head[1], head[2], head[3])
        draw.stack(design, "Metal1", "Metal3", foot[0], foot[1], foot[2], foot[3])

        # sources up to the rails
        for strip in ("SD0", "SD2"):
            box = draw.box_of(up.pins[strip])
            _source(design, box, vdd_rail[1], up_box[3] - 200)
            box = draw.box_of(down.pins[strip])
            _source(design, box, down_box[1] + 200, vss_rail[3])

    # clamp drains down to the output rail, sources to vdd
    for index in range(clamp_fingers + 1):
        box = draw.box_of(clamp_device.pins[f"SD{index}"])
        if index % 2:
            centre = (box[0] + box[2]) // 2
            draw.strip_vias(design, clamp_device, [f"SD{index}"], box[1] + 200, box[3] - 200)
            draw.rect(design, "Metal2", draw.snap(centre - half), out_rail[1],
                      draw.snap(centre + half, False), box[3] - 200)
            draw.via(design, "Metal2", "Metal3", draw.snap(centre - half), out_rail[1],
                     draw.snap(centre + half, False), out_rail[3])
        else:
            _source(design, box, vdd_rail[1], clamp_box[3] - 200)

    # taps up to the rails between the drain wires
    for metal, rail in ((ptap_metal, vss_rail), (ntap_metal, vdd_rail)):
        for index in range(slices + (metal is ntap_metal)):
            left = EDGE + index * pitch - pitch // 2 + half + 400
            right_edge = left + pitch - DRAIN_WIRE - 800
            if index == 0:
                left = metal[0]
            if index == slices:
                right_edge = metal[2]
            draw.stack(design, "Metal1", "Metal3", left, metal[1], right_edge, metal[3])

    # thick oxide over every device and the well over the pull-ups
    well_tie = draw.box_of(ntap.pins["ACTIVE"])
    well = (min(well_tie[0], up_box[0]) - WELL_MARGIN, up_box[1] - WELL_MARGIN - 600,
            max(well_tie[2], clamp_box[2]) + WELL_MARGIN, well_tie[3] + WELL_MARGIN)
    draw.rect(design, "ThickGateOx", well[0], ballast_y - OXIDE_MARGIN, well[2], well[3])
    draw.rect(design, "NWell", *well)
    return design


def _source(design, strip, bottom, top):
    """Source strip up to a Metal3 rail over a y range."""
    centre = (strip[0] + strip[2]) // 2
    half = (kit.CUT_RULES["Via1"]["size"] + 2 * kit.CUT_RULES["Via1"]["below"][1]) // 2
    left = draw.snap(centre - half)
    right = draw.snap(centre + half, False)
    draw.via(design, "Metal1", "Metal2", left, bottom, right, top)
    draw.via(design, "Metal2", "Metal3", left, bottom, right, top)
