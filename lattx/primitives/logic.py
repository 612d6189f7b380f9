"""Static CMOS stages in HV devices."""

import math
from dataclasses import dataclass, field

from lattx import kit
from lattx.primitives import draw
from lattx.tables.stages import MAX_FINGER_WIDTH, Inverter, Mos, Nand2  # noqa: F401

PMOS = "sg13_hv_pmos"
NMOS = "sg13_hv_nmos"

# Rows outwards from an active edge: strip run, bar, space, gate strap, in nm
COMB_GAP = 220
BAR = 300
STRAP_FROM = 2 * COMB_GAP + BAR
INNER = STRAP_FROM + BAR
CONTACT_FROM = STRAP_FROM + (BAR - kit.CUT_RULES["Cont"]["size"]) // 2
TAP_GAP = 2 * COMB_GAP + BAR

# Wires, tracks, spacing along x and cell edges, in nm
WIRE = 300
TRACK_PITCH = 600
COLUMN_GAP = 900
STAGE_GAP = 900
WELL_MARGIN = 620
OXIDE_MARGIN = 340
TAP_HEIGHT = {"ptap1": 780, "ntap1": 1000}

# Tie columns between stages keep every device within the latch-up reach of a tap
TIE_WIDTH = {"ptap1": 500, "ntap1": 1000}
TIE_SLOT = max(TIE_WIDTH.values())
TIE_GAP = 400
TIE_SPAN = 30000


def split(device, width, length, max_finger_width=MAX_FINGER_WIDTH):
    """Device of a total width in um, on the grid, never below the kit minimum, in fingers."""
    facts = kit.device(device)
    most = kit.length_nm("max_finger_width", max_finger_width, facts["wmin_nm"])
    total = max(facts["wmin_nm"], kit.GRID_NM * round(width * 1000 / kit.GRID_NM))
    fingers = math.ceil(total / most)
    finger = max(facts["wmin_nm"], kit.GRID_NM * round(total / fingers / kit.GRID_NM))
    return Mos(width=finger * fingers / 1000, length=length, fingers=fingers)


def mos_params(device, mos, name):
    """PCell parameters (nm) of a device, or stop naming the stage parameter."""
    facts = kit.device(device)
    fingers = kit.count(f"{name}.fingers", mos.fingers)
    width = kit.length_nm(f"{name}.width", mos.width)
    if width % (fingers * kit.GRID_NM):
        raise kit.ParameterError(f"{name}.width", mos.width,
                                 f"does not split into {fingers} fingers on the "
                                 f"{kit.GRID_NM} nm grid")
    if width // fingers < facts["wmin_nm"]:
        raise kit.ParameterError(f"{name}.width", mos.width,
                                 f"gives fingers below the kit minimum of "
                                 f"{facts['wmin_nm'] / 1000:g} um")
    length = kit.length_nm(f"{name}.length", mos.length, facts["lmin_nm"])
    return {"w": width, "l": length, "ng": fingers}


def columns(stage, index):
    """Columns of a stage as (input, pmos field, nmos field, nmos drain net, nmos source net)."""
    if isinstance(stage, Inverter):
        return [("in", "pmos", "nmos", "out", "vss")]
    if isinstance(stage, Nand2):
        if stage.inner not in ("a", "b"):
            raise kit.ParameterError(f"stages[{index}].inner", stage.inner, 'must be "a" or "b"')
        outer = "b" if stage.inner == "a" else "a"
        return [(stage.inner, f"pmos_{stage.inner}", f"nmos_{stage.inner}", "out", "mid"),
                (outer, f"pmos_{outer}", f"nmos_{outer}", "mid", "vss")]
    raise kit.ParameterError(f"stages[{index}]", stage, "is not an Inverter or a Nand2")


def check(stages):
    """Columns of every stage with their PCell parameters, or stop naming a bad value."""
    if not stages:
        raise kit.ParameterError("stages", stages, "must hold at least one stage")
    plan = []
    for index, stage in enumerate(stages):
        stage_columns = []
        for pin, p_field, n_field, drain, source in columns(stage, index):
            prefix = f"stages[{index}]"
            stage_columns.append({
                "pin": pin, "drain": drain, "source": source,
                "p_params": mos_params(PMOS, getattr(stage, p_field), f"{prefix}.{p_field}"),
                "n_params": mos_params(NMOS, getattr(stage, n_field), f"{prefix}.{n_field}")})
        plan.append(stage_columns)
    return plan


@dataclass
class Block:
    """A drawn stage sequence with its pins, in the coordinates of the design that holds it.

    stages[k] maps each input and "out" of stage k to its Metal2 wire, rails holds the
    Metal3 straps vdd and vss, tracks the y centres of the Metal3 channel tracks.
    """
    design: object
    stages: list
    rails: dict
    tracks: list
    bbox: tuple
    templates: dict = field(repr=False)

    def pin(self, stage, name):
        return self.stages[stage][name]

    def place(self, design, x=0, y=0, transform="R0", prefix=""):
        """Copy the block into another design, mirrored (MX, MY), turned (R180) and offset."""
        draw.copy_design(design, self.design, self.templates, x, y, transform, prefix)

        def move(box):
            return draw.moved(box, x, y, transform)
        sy = draw.FLIPS[transform][1]
        return Block(design=design,
                     stages=[{name: move(box) for name, box in pins.items()}
                             for pins in self.stages],
                     rails={name: move(box) for name, box in self.rails.items()},
                     tracks=[sy * track + y for track in self.tracks],
                     bbox=move(self.bbox), templates=self.templates)


def link(design, source, target, track):
    """Join two vertical Metal2 wires with a Metal3 track at a y centre."""
    half = WIRE // 2
    left = min(source[0], target[0])
    right = max(source[2], target[2])
    draw.rect(design, "Metal3", left, track - half, right, track + half)
    for wire in (source, target):
        draw.via(design, "Metal2", "Metal3", wire[0], track - half, wire[2], track + half)


def _chain_links(stages):
    """Each output to the next stage's inner input, so that no two links overlap."""
    return [(index, index + 1, columns(stages[index + 1], index + 1)[0][0], 0)
            for index in range(len(stages) - 1)]


def generate(name, stages, templates, grids, links="chain", tracks=1):
    """Draw stages side by side over one substrate tap row and under one well tap row.

    links is "chain" (each output to the inner input of the next stage) or a list of
    (from stage, to stage, input, track), where links from one stage may share a track;
    tracks is the number of Metal3 channel tracks.
    """
    plan = check(stages)
    tracks = kit.count("tracks", tracks)
    design = draw.new_design(name)
    grid = grids["placement"]

    # actives of every device
    for stage_columns in plan:
        for column in stage_columns:
            column["p_active"] = draw.active_of(templates[PMOS], column["p_params"])
            column["n_active"] = draw.active_of(templates[NMOS], column["n_params"])

    # columns along x, actives left-aligned in each, with tie slots at the ends and
    # wherever the stages since the last slot grow wider than the tie span
    slots = [WELL_MARGIN]
    x = WELL_MARGIN + TIE_SLOT + TIE_GAP
    for index, stage_columns in enumerate(plan):
        widths = [max(c["p_active"][2] - c["p_active"][0], c["n_active"][2] - c["n_active"][0])
                  for c in stage_columns]
        width = sum(widths) + COLUMN_GAP * (len(widths) - 1)
        if index and x + STAGE_GAP + width - (slots[-1] + TIE_SLOT) > TIE_SPAN:
            slots.append(x + TIE_GAP)
            x = slots[-1] + TIE_SLOT + TIE_GAP
        elif index:
            x += STAGE_GAP
        for column, column_width in zip(stage_columns, widths):
            column["left"] = x
            column["right"] = x + column_width
            x = column["right"] + COLUMN_GAP
        x = stage_columns[-1]["right"]
    slots.append(x + TIE_GAP)
    tap_right = slots[-1] + TIE_SLOT

    # substrate tap, then the NMOS row with its actives hanging from one top edge
    tap_width = tap_right - WELL_MARGIN
    ptap_params = {"w": tap_width, "l": TAP_HEIGHT["ptap1"]}
    ptap_active = draw.active_of(templates["ptap1"], ptap_params)
    ptap = draw.place(design, grid, templates["ptap1"], "ptap", WELL_MARGIN - ptap_active[0],
                      OXIDE_MARGIN - ptap_active[1], ptap_params)
    ptap_metal = draw.box_of(ptap.pins["TAP"])
    n_height = max(c["n_active"][3] - c["n_active"][1] for s in plan for c in s)
    p_height = max(c["p_active"][3] - c["p_active"][1] for s in plan for c in s)
    n_edge = ptap_metal[3] + TAP_GAP + n_height
    p_edge = n_edge + 2 * INNER + tracks * TRACK_PITCH

    # well tap above the PMOS row
    ntap_params = {"w": tap_width, "l": TAP_HEIGHT["ntap1"]}
    ntap_probe = templates["ntap1"].generate(name="probe", params=ntap_params)
    ntap_active = draw.box_of(ntap_probe.pins["ACTIVE"])
    ntap_metal_rel = draw.box_of(ntap_probe.pins["TAP"])
    ntap = draw.place(design, grid, templates["ntap1"], "ntap", WELL_MARGIN - ntap_active[0],
                      p_edge + p_height + TAP_GAP - ntap_metal_rel[1], ntap_params)
    ntap_metal = draw.box_of(ntap.pins["TAP"])

    # tie columns clear of the tap rows, whose contacts would crowd theirs
    ptap_box = draw.box_of(ptap.pins["ACTIVE"])
    ntap_box = draw.box_of(ntap.pins["ACTIVE"])
    for number, slot in enumerate(slots):
        for kind, bottom, top, metal in (("ptap1", ptap_box[3] + TIE_GAP, n_edge, ptap_metal),
                                         ("ntap1", p_edge, ntap_box[1] - TIE_GAP, ntap_metal)):
            params = {"w": TIE_WIDTH[kind], "l": top - bottom}
            _tie(design, grid, templates[kind], f"{kind}_{number}", params,
                 slot + (TIE_SLOT - TIE_WIDTH[kind]) // 2, bottom, metal)

    # devices
    for index, stage_columns in enumerate(plan):
        for number, column in enumerate(stage_columns):
            tag = f"s{index}c{number}"
            p_active, n_active = column["p_active"], column["n_active"]
            column["p"] = draw.place(design, grid, templates[PMOS], f"{tag}p",
                                     column["left"] - p_active[0], p_edge - p_active[1],
                                     column["p_params"])
            column["n"] = draw.place(design, grid, templates[NMOS], f"{tag}n",
                                     column["left"] - n_active[0], n_edge - n_active[3],
                                     column["n_params"])

    # rows of every device: drain bar, gate strap, source bar or supply plate
    pins = []
    for stage_columns in plan:
        stage_pins = {}
        p_bar = None
        for column in stage_columns:
            p_rows = _rows(design, column["p"], "p", supply=ntap_metal)
            n_rows = _rows(design, column["n"], "n",
                           supply=ptap_metal if column["source"] == "vss" else None)
            column["p_rows"], column["n_rows"] = p_rows, n_rows
            p_bar = p_rows["drain"] if p_bar is None else _union(p_bar, p_rows["drain"])

            # input wire at the column's left edge
            wire = (column["left"], n_rows["gate"][1], column["left"] + WIRE, p_rows["gate"][3])
            for rows in (p_rows, n_rows):
                rows["gate"] = _union(rows["gate"], (wire[0], rows["gate"][1], wire[2],
                                                     rows["gate"][3]))
                draw.via(design, "Metal1", "Metal2", wire[0], rows["gate"][1], wire[2],
                         rows["gate"][3])
            draw.rect(design, "Metal2", *wire)
            stage_pins[column["pin"]] = wire

        # output wire at the right edge of the NMOS next to the output
        output = stage_columns[0]
        n_right = draw.box_of(output["n"].pins["ACTIVE"])[2]
        wire = (n_right - WIRE, output["n_rows"]["drain"][1], n_right, p_bar[3])
        p_bar = _union(p_bar, (wire[0], p_bar[1], wire[2], p_bar[3]))
        output["n_rows"]["drain"] = _union(output["n_rows"]["drain"],
                                           (wire[0], 0, wire[2], 0), y=False)
        for bar in (p_bar, output["n_rows"]["drain"]):
            draw.via(design, "Metal1", "Metal2", wire[0], bar[1], wire[2], bar[3])
        draw.rect(design, "Metal2", *wire)
        stage_pins["out"] = wire

        # series node of a NAND on Metal1 between its two NMOS
        if len(stage_columns) == 2:
            inner, outer = stage_columns
            mid = (n_right + COMB_GAP, inner["n_rows"]["source"][1], n_right + COMB_GAP + WIRE,
                   outer["n_rows"]["drain"][3])
            draw.rect(design, "Metal1", *mid)
            inner["n_rows"]["source"] = _union(inner["n_rows"]["source"],
                                               (mid[0], 0, mid[2], 0), y=False)
            outer["n_rows"]["drain"] = _union(outer["n_rows"]["drain"],
                                              (mid[0], 0, mid[2], 0), y=False)

        # bars and straps at their final extent
        draw.rect(design, "Metal1", *p_bar)
        for column in stage_columns:
            draw.rect(design, "Metal1", *column["p_rows"]["gate"])
            for box in column["n_rows"].values():
                if box is not None:
                    draw.rect(design, "Metal1", *box)
        pins.append(stage_pins)

    # stage to stage links in the channel
    track_ys = [n_edge + INNER + TRACK_PITCH // 2 + number * TRACK_PITCH
                for number in range(tracks)]
    chosen = _chain_links(stages) if links == "chain" else list(links)
    used = {}
    for source, target, pin, track in chosen:
        if not (0 <= source < len(pins) and 0 <= target < len(pins) and 0 <= track < tracks):
            raise kit.ParameterError("links", (source, target, pin, track),
                                     "names a stage or track that is not drawn")
        if pin not in pins[target] or pin == "out":
            raise kit.ParameterError("links", (source, target, pin, track),
                                     f"stage {target} has no input {pin}")
        ends = sorted((pins[source]["out"][0], pins[target][pin][2]))
        for other, other_source in used.get(track, []):
            if other_source != source and ends[0] < other[1] + WIRE and other[0] < ends[1] + WIRE:
                raise kit.ParameterError("links", (source, target, pin, track),
                                         f"overlaps another link on track {track}")
        used.setdefault(track, []).append((ends, source))
        link(design, pins[source]["out"], pins[target][pin], track_ys[track])

    # supply straps on Metal3 across the cell
    right = tap_right + WELL_MARGIN
    rails = {}
    for net, metal in (("vss", ptap_metal), ("vdd", ntap_metal)):
        draw.stack(design, "Metal1", "Metal3", *metal)
        rails[net] = (0, metal[1], right, metal[3])
        draw.rect(design, "Metal3", *rails[net])

    # well over the PMOS row and the well tap, thick oxide over everything
    ntap_top = draw.box_of(ntap.pins["ACTIVE"])[3]
    top = ntap_top + WELL_MARGIN
    draw.rect(design, "NWell", 0, p_edge - WELL_MARGIN, right, top)
    draw.rect(design, "ThickGateOx", 0, 0, right, top)
    return Block(design=design, stages=pins, rails=rails, tracks=track_ys,
                 bbox=(0, 0, right, top), templates=templates)


def _union(box, other, y=True):
    if y:
        return (min(box[0], other[0]), min(box[1], other[1]), max(box[2], other[2]),
                max(box[3], other[3]))
    return (min(box[0], other[0]), box[1], max(box[2], other[2]), box[3])


def _rows(design, instance, polarity, supply=None):
    """Run drains to a bar on the gap side, sources to a bar or a supply tap on the far side.

    Returns the drain bar, gate strap and source bar still to be drawn; a supply plate is
    drawn here.
    """
    active = draw.box_of(instance.pins["ACTIVE"])
    fingers = instance.params["ng"]
    strips = [f"SD{index}" for index in range(fingers + 1)]
    left = draw.box_of(instance.pins["SD0"])[0]
    right = draw.box_of(instance.pins[strips[-1]])[2]
    inward = 1 if polarity == "n" else -1
    near = active[3] if polarity == "n" else active[1]
    far = active[1] if polarity == "n" else active[3]

    def span(edge, direction, start, stop):
        ends = sorted((edge + direction * start, edge + direction * stop))
        return (left, ends[0], right, ends[1])

    # drains to the bar on the gap side
    drain = span(near, inward, COMB_GAP, COMB_GAP + BAR)
    draw.extend_strips(design, instance, strips[1::2], near + inward * (COMB_GAP + BAR))

    # gates contacted past the drain bar
    gates = [f"G{index}" for index in range(fingers)]
    contacts = draw.gate_contacts(design, instance, gates, top_side=polarity == "n",
                                  clearance=CONTACT_FROM)
    strap = span(near, inward, STRAP_FROM, INNER)
    strap = (contacts[0], strap[1], contacts[2], strap[3])

    # sources to a bar, or a plate into the supply tap
    draw.extend_strips(design, instance, strips[0::2], far - inward * (COMB_GAP + BAR))
    if supply is None:
        source = span(far, -inward, COMB_GAP, COMB_GAP + BAR)
    else:
        reach = supply[3] - BAR if polarity == "n" else supply[1] + BAR
        plate = span(far, -inward, COMB_GAP, abs(reach - far))
        draw.rect(design, "Metal1", *plate)
        source = None
    return {"drain": drain, "gate": strap, "source": source}


def _tie(design, grid, template, name, params, left, bottom, tap_metal):
    """Tap column beside a tap row, its Metal1 joined to the row's."""
    active = draw.active_of(template, params)
    tie = draw.place(design, grid, template, name, left - active[0], bottom - active[1], params)
    metal = draw.box_of(tie.pins["TAP"])
    if metal[1] > tap_metal[3]:
        draw.rect(design, "Metal1", metal[0], tap_metal[3] - BAR, metal[2], metal[1] + BAR)
    else:
        draw.rect(design, "Metal1", metal[0], metal[3] - BAR, metal[2], tap_metal[1] + BAR)
