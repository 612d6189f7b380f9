"""Segment unit: two output legs and the last stages of their gate chains."""

from laygo2.object.physical import Pin, Rect

from lattx import kit
from lattx.primitives import draw, logic, output_leg

# Stages of each block, left to right; the last one drives the gate nearest the leg
BLOCKS = {"p": ["gcl", "gpd_p", "gpu_p"], "n": ["gpd_n", "gpu_n"]}

# Landing of the gate wires on the legs' gate straps, in nm
LANDING = 1500
LANDING_GAP = 300
GCL_BUS = 2000
VDD_BUS = 3000
BUS_INSET = 500
FILL_GAP = 200

# TopMetal1 straps at most this high, in nm, with gaps between them outside the leg's plate
STRAP = 25000
STRAP_GAP = 2000


def pins_of(design):
    """Pins of a design as {net: box}."""
    return {element.netname: draw.box_of(element) for element in design.elements.values()
            if isinstance(element, Pin)}


def extent(design):
    """Outline of a design's drawn shapes as (left, bottom, right, top)."""
    boxes = [draw.box_of(element) for element in design.elements.values()
             if isinstance(element, (Rect, Pin))]
    return (min(box[0] for box in boxes), min(box[1] for box in boxes),
            max(box[2] for box in boxes), max(box[3] for box in boxes))


def generate(name, leg, gates, templates, grids):
    """Draw leg n mirrored above leg p, their vss bands meeting, and the drivers on the left.

    leg holds the output leg's parameters and gates the five stages.Gate of the drivers.
    Ports: outp, outn, pu_p, pd_p_b, pu_n, pd_n_b, cl, vdd, vss.
    """
    by_output = {gate.output: gate for gate in gates}
    wanted = [net for nets in BLOCKS.values() for net in nets]
    if sorted(by_output) != sorted(wanted):
        raise kit.ParameterError("gates", [gate.output for gate in gates],
                                 f"must drive exactly {', '.join(wanted)}")
    design = draw.new_design(name)

    # draw the leg and the two driver blocks alone
    leg_design = output_leg.generate(f"{name}_leg", templates=templates, grids=grids, **leg)
    leg_pins = pins_of(leg_design)
    leg_box = extent(leg_design)
    height = leg_box[3]
    blocks = {side: logic.generate(f"{name}_{side}", [by_output[net].stage for net in nets],
                                   templates, grids, links=[])
              for side, nets in BLOCKS.items()}
    column = max(block.bbox[2] for block in blocks.values())
    width = column + leg_box[2]

    # place leg p at the bottom and leg n mirrored on top of it
    placements = {"p": (0, "R0"), "n": (2 * height, "MX")}
    legs = {}
    for side, (y, transform) in placements.items():
        nets = {"out": None, "vdd": None, "vss": None, "gp": f"gpu_{side}",
                "gn": f"gpd_{side}", "gc": "gcl"}
        draw.copy_design(design, leg_design, templates, column, y, transform, f"leg{side}_",
                         nets)
        legs[side] = {net: draw.moved(box, column, y, transform)
                      for net, box in leg_pins.items()}

    # set each block against its leg, its outputs centred on the leg's gate straps
    placed = {}
    for side, block in blocks.items():
        transform = "MX" if placements[side][1] == "R0" else "R0"
        straps = [legs[side][net] for net in ("gp", "gn")]
        low, high = min(s[1] for s in straps), max(s[3] for s in straps)
        out = block.pin(len(BLOCKS[side]) - 1, "out")
        sy = draw.FLIPS[transform][1]
        y = draw.snap((low + high) // 2 - sy * (out[1] + out[3]) // 2)
        placed[side] = block.place(design, column - block.bbox[2], y, transform, f"{side}_")
        moved = placed[side].pin(0, "out")
        if moved[1] > low or moved[3] < high:
            raise kit.ParameterError("gates", BLOCKS[side],
                                     "give a channel lower than the leg's gate straps")

    # run the last stage's output on Metal2 and the one before it on Metal3
    for side, block in placed.items():
        count = len(BLOCKS[side])
        land = (block.bbox[2] - logic.WELL_MARGIN - logic.TIE_SLOT, block.bbox[2] - LANDING_GAP)
        for stage, net, metal in ((count - 1, "gp", "Metal2"), (count - 2, "gn", "Metal3")):
            strap = legs[side][net]
            out = block.pin(stage, "out")
            draw.rect(design, metal, out[0], strap[1], land[1], strap[3])
            if metal == "Metal3":
                draw.via(design, "Metal2", "Metal3", out[0], strap[1], out[2], strap[3])
            draw.stack(design, "Metal1", metal, land[0], strap[1], land[1], strap[3])
            draw.rect(design, "Metal1", land[0], strap[1], strap[0] + LANDING, strap[3])

    # bus the clamp gate on Metal4 from the first stage of block p to both clamp straps
    out = placed["p"].pin(0, "out")
    middle = (out[0] + out[2]) // 2
    bus = (draw.snap(middle - GCL_BUS // 2), draw.snap(middle + GCL_BUS // 2))
    draw.stack(design, "Metal2", "Metal4", *out)
    straps = [legs[side]["gc"] for side in ("p", "n")]
    draw.rect(design, "Metal4", bus[0], min(s[1] for s in straps), bus[1],
              max(s[3] for s in straps))
    for strap in straps:
        draw.rect(design, "Metal4", bus[0], strap[1], strap[0] + LANDING, strap[3])
        draw.stack(design, "Metal1", "Metal4", strap[0], strap[1], strap[0] + LANDING,
                   strap[3])

    # draw the supply straps across the unit and join the blocks' rails on Metal3
    bands = {(net, side): (0, legs[side][net][1], width, legs[side][net][3])
             for net in ("vdd", "vss") for side in ("p", "n")}
    vss = (0, min(bands[("vss", side)][1] for side in "pn"), width,
           max(bands[("vss", side)][3] for side in "pn"))
    for metal in ("Metal2", "Metal3"):
        draw.rect(design, metal, *vss)
    draw.pin(design, "Metal3", *vss, "vss")
    for side in "pn":
        for metal in ("Metal2", "Metal3"):
            draw.rect(design, metal, *bands[("vdd", side)])
    draw.pin(design, "Metal3", *bands[("vdd", "p")], "vdd")
    for side, block in placed.items():
        for net, rail in block.rails.items():
            strap = vss if net == "vss" else bands[("vdd", side)]
            right = min(rail[2], column - FILL_GAP)
            if strap[1] > rail[3]:
                draw.rect(design, "Metal3", rail[0], rail[1], right, strap[1])
            else:
                draw.rect(design, "Metal3", rail[0], strap[3], right, rail[3])

    # join the two vdd straps on Metal5 along the left side
    low, high = bands[("vdd", "p")], bands[("vdd", "n")]
    join = (BUS_INSET, low[1], BUS_INSET + VDD_BUS, high[3])
    draw.rect(design, "Metal5", *join)
    for band in (low, high):
        draw.stack(design, "Metal3", "Metal5", join[0], band[1], join[2], band[3])

    # split the TopMetal1 output straps over each band of the leg so that none needs a slit
    out = leg_pins["out"]
    bands = [box for box in (draw.box_of(element) for element in leg_design.elements.values()
                             if isinstance(element, Rect) and element.layer[0] == "TopMetal1")
             if (box[0], box[2]) == (out[0], out[2])]
    for side, (y, transform) in placements.items():
        labelled = False
        for band in bands:
            plate = draw.moved(band, column, y, transform)
            count = -(-(plate[3] - plate[1] + STRAP_GAP) // (STRAP + STRAP_GAP))
            pitch = draw.snap((plate[3] - plate[1] + STRAP_GAP) // count)
            for number in range(count):
                bottom = plate[1] + number * pitch
                top = plate[3] if number == count - 1 else bottom + pitch - STRAP_GAP
                draw.rect(design, "TopMetal1", 0, bottom, width, top)
                if not labelled:
                    draw.pin(design, "TopMetal1", 0, bottom, width, top, f"out{side}")
                    labelled = True

    # label the inputs on the stages' input wires
    for side, nets in BLOCKS.items():
        for index, net in enumerate(nets):
            draw.pin(design, "Metal2", *placed[side].pin(index, "in"),
                     by_output[net].inputs["in"])

    # widen each leg's well over the column, so that no notch is left beside the blocks
    well = [draw.box_of(element) for element in leg_design.elements.values()
            if isinstance(element, Rect) and element.layer[0] == "NWell"]
    for side, (y, transform) in placements.items():
        for box in well:
            moved = draw.moved(box, column, y, transform)
            draw.rect(design, "NWell", 0, moved[1], column, moved[3])

    # cover the whole unit with thick oxide
    draw.rect(design, "ThickGateOx", 0, 0, width, 2 * height)
    return design
