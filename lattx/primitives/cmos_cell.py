"""Transistor-level cells drawn from a device table."""

from dataclasses import dataclass, field

from lattx import circuit as tables, kit
from lattx.primitives import clock_group, draw, logic

# Rows of a device and of the taps, as in the logic stages, in nm
COMB_GAP = logic.COMB_GAP
BAR = logic.BAR
STRAP_FROM = logic.STRAP_FROM
INNER = logic.INNER
CONTACT_FROM = logic.CONTACT_FROM
TAP_GAP = logic.TAP_GAP
TAP_HEIGHT = logic.TAP_HEIGHT
WELL_MARGIN = logic.WELL_MARGIN
OXIDE_MARGIN = logic.OXIDE_MARGIN
TIE_WIDTH = logic.TIE_WIDTH
TIE_SLOT = logic.TIE_SLOT
TIE_GAP = logic.TIE_GAP
TIE_SPAN = logic.TIE_SPAN

# Metal2 verticals and Metal3 tracks, in nm
WIRE = 300
PITCH = 520
TRACK_SPACE = kit.METAL_RULES["Metal3"]["space"]
SHORTEST_TRACK = 600
SHORTEST_STRAP = 400

# Columns stand far enough apart to keep the pSD of neighbouring PMOS apart (pSD.b)
COLUMN_GAP = 700

# The ntap1 PCell draws nBuLay 0.24 um around its active, so sections with wells stand apart
# by the nBuLay space: 1.5 um on one net (NBL.b) and 3.2 um on different nets (NBL.c), the
# latter never less than the 1.8 um NWell space (NW.b1)
TAP_BURIED = 240
SAME_WELL_SPACE = max(0, 1500 - 2 * (WELL_MARGIN - TAP_BURIED))
WELL_SPACE = max(1800, 3200 - 2 * (WELL_MARGIN - TAP_BURIED))

# Tie slots of one section hang from the well tap row, so the notch between them keeps the
# same-net nBuLay space too
TIE_CLEAR = 1500 + 2 * TAP_BURIED

# Fingers below 0.3 um off the 10 nm grid get no contacts from the kit's PCells
NARROW_FINGER = 300
NARROW_GRID = 10

# Joins to the rails sit in the tie slots: vss at the left edge, the well at the right
JOIN_OFFSET = {"vss": 0, "well": TIE_SLOT - WIRE}
KINDS = ("source", "gate", "drain")


@dataclass
class Column:
    """One x slot: its devices by polarity, their routed terminals and the Metal2 verticals,
    or a compact clock group drawn as a whole."""
    devices: dict
    terminals: list = field(default_factory=list)
    nets: list = field(default_factory=list)
    left: int = 0
    right: int = 0
    block: object = None

    def x(self, net):
        return self.left + self.nets.index(net) * PITCH

    def verticals(self):
        """(net, x) of every Metal2 vertical into the channel."""
        if self.block is not None:
            return [(net, self.left + offset) for net, offset in self.block.verticals]
        return [(net, self.x(net)) for net in self.nets]


@dataclass
class Section:
    well: str
    thick: bool
    has_well: bool
    columns: list
    ties: tuple = None
    left: int = 0
    right: int = 0
    slots: list = field(default_factory=list)


@dataclass
class Plan:
    """What a circuit needs drawn: sections, the routed net of every terminal, the nets that
    get a channel track and the runs of adjacent sections that share each rail."""
    circuit: object
    sections: list
    routes: dict
    tracked: list
    rails: dict
    joins: dict = field(default_factory=dict)
    spans: dict = field(default_factory=dict)
    tracks: dict = field(default_factory=dict)

    @property
    def named(self):
        nets = [net for net, _ in self.circuit.ports] + list(self.circuit.labels)
        return list(dict.fromkeys(nets))


def routes(device, well):
    """Routed net of each terminal of a device; the source is None where it runs straight to
    its tap plate. Source and drain swap when only the drain is on the row's supply."""
    supply = tables.SUBSTRATE if device.polarity == "n" else well
    drain, source = device.drain, device.source
    if drain == supply and source != supply:
        drain, source = source, drain
    return {"source": None if source == supply else source, "gate": device.gate,
            "drain": drain}


def plan(circuit):
    """Check a circuit and decide its sections, terminals, tracks and rails."""
    tables.check(circuit)
    for device in circuit.devices:
        finger = round(device.width * 1000) // device.fingers
        if finger < NARROW_FINGER and finger % NARROW_GRID:
            raise kit.ParameterError(f"{circuit.name}.{device.name}.width", device.width,
                                     f"gives fingers below {NARROW_FINGER / 1000:g} um off the "
                                     f"{NARROW_GRID} nm grid, which the PCell leaves uncontacted")

    # sections and their columns
    sections = []
    device_routes = {}
    for section in circuit.sections:
        if section.well == tables.SUBSTRATE:
            raise kit.ParameterError(f"{circuit.name}.sections", section.well,
                                     "a well cannot be the substrate net")
        if section.compact:
            block = clock_group.check(section, circuit, section.well)
            column = Column(devices={"p": None, "n": None}, block=block,
                            terminals=[("p", "block", net) for net in block.exits])
            sections.append(Section(well=section.well, thick=block.thick, has_well=True,
                                    columns=[column]))
            continue
        columns = []
        for pair in section.columns:
            if pair == (None, None):
                raise kit.ParameterError(f"{circuit.name}.columns", pair, "holds no device")
            devices = {polarity: None if name is None else circuit.device(name)
                       for polarity, name in zip("pn", pair)}
            columns.append(Column(devices=devices))
        if not columns:
            raise kit.ParameterError(f"{circuit.name}.sections", section.well,
                                     "holds no columns")
        placed = [d for column in columns for d in column.devices.values() if d is not None]
        sections.append(Section(well=section.well, thick=placed[0].thick,
                                has_well=any(column.devices["p"] for column in columns),
                                columns=columns, ties=section.ties))
        for column in columns:
            for polarity, device in column.devices.items():
                if device is not None:
                    device_routes[device.name] = routes(device, section.well)

    # routed terminals of each column, sources first, then gates and drains
    for section in sections:
        for column in section.columns:
            if column.block is not None:
                continue
            for kind in KINDS:
                for polarity in "pn":
                    device = column.devices[polarity]
                    if device is not None and device_routes[device.name][kind] is not None:
                        column.terminals.append((polarity, kind,
                                                 device_routes[device.name][kind]))

    # runs of adjacent sections that share a rail; vss runs under every section
    rails = {tables.SUBSTRATE: [list(range(len(sections)))]}
    for index, section in enumerate(sections):
        if not section.has_well:
            continue
        runs = rails.setdefault(section.well, [])
        if runs and runs[-1][-1] == index - 1:
            runs[-1].append(index)
        else:
            runs.append([index])

    # tracks for nets in two columns, named nets off the rails and rails to join
    spread = {}
    for section in sections:
        for column in section.columns:
            for net in dict.fromkeys(net for _, _, net in column.terminals):
                spread[net] = spread.get(net, 0) + 1
    named = [net for net, _ in circuit.ports] + list(circuit.labels)
    tracked = [net for net in circuit.nets
               if (spread.get(net, 0) >= 2 or (net in spread and (net in named or net in rails))
                   or len(rails.get(net, [])) >= 2)]

    # a vertical for each tracked net of a column and for nets that join within one
    for section in sections:
        for column in section.columns:
            if column.block is not None:
                column.nets = column.block.exits
                continue
            nets = [net for _, _, net in column.terminals]
            column.nets = [net for net in dict.fromkeys(nets)
                           if net in tracked or nets.count(net) >= 2]
    return Plan(circuit=circuit, sections=sections, routes=device_routes, tracked=tracked,
                rails=rails)


def place(floorplan, widths):
    """Lay sections, columns and tie slots along x, from device widths in nm; returns the
    right edge."""
    x = 0
    for index, section in enumerate(floorplan.sections):
        if index:
            before = floorplan.sections[index - 1]
            if before.has_well and section.has_well:
                x += SAME_WELL_SPACE if before.well == section.well else WELL_SPACE
        section.left = x
        section.slots = [x + WELL_MARGIN]
        cursor = section.slots[0] + TIE_SLOT + TIE_GAP
        previous = None
        for index, column in enumerate(section.columns):
            if column.block is not None:
                width = column.block.width
            else:
                width = max([widths[d.name] for d in column.devices.values() if d is not None]
                            + [len(column.nets) * PITCH - (PITCH - WIRE)])
            if section.ties is None:
                wanted = previous is not None and cursor + width \
                    - (section.slots[-1] + TIE_SLOT) > TIE_SPAN
            else:
                wanted = index - 1 in section.ties
            if wanted:
                section.slots.append(previous + TIE_GAP)
                cursor = section.slots[-1] + TIE_SLOT + TIE_GAP
            if section.ties is not None:
                _check_chosen(section, cursor + width)
            column.left = cursor
            column.right = cursor + width
            if column.block is not None:
                column.block.left = cursor
            previous = column.right
            cursor = column.right + COLUMN_GAP
        section.slots.append(max(previous + TIE_GAP, section.slots[-1] + TIE_SLOT + TIE_CLEAR))
        section.right = section.slots[-1] + TIE_SLOT + WELL_MARGIN
        x = section.right
    return x


def _check_chosen(section, right):
    """Stop where chosen tie slots stand closer than the nBuLay notch allows or leave a
    column ending at right beyond the latch-up reach of the last slot."""
    slots = section.slots
    if len(slots) > 1 and slots[-1] - slots[-2] - TIE_SLOT < TIE_CLEAR:
        raise kit.ParameterError("ties", section.ties,
                                 f"leave {(slots[-1] - slots[-2] - TIE_SLOT) / 1000:g} um "
                                 f"between tie slots, less than {TIE_CLEAR / 1000:g} um")
    if right - (slots[-1] + TIE_SLOT) > TIE_SPAN:
        raise kit.ParameterError("ties", section.ties,
                                 f"leave a column {(right - slots[-1] - TIE_SLOT) / 1000:g} um "
                                 f"past its tie slot, more than {TIE_SPAN / 1000:g} um")


def route(floorplan):
    """Join points of the rails and the span of every tracked net, both in nm."""
    verticals = {}
    for section in floorplan.sections:
        for column in section.columns:
            for net, x in column.verticals():
                verticals.setdefault(net, []).append(x)
    floorplan.joins = {}
    for net in floorplan.tracked:
        if net not in floorplan.rails:
            continue
        offset = JOIN_OFFSET["vss" if net == tables.SUBSTRATE else "well"]
        runs = [[slot + offset for index in run for slot in floorplan.sections[index].slots]
                for run in floorplan.rails[net]]
        xs = verticals.get(net) or [sum(run) // len(run) for run in runs]
        low, high = min(xs), max(xs)
        floorplan.joins[net] = [min(run, key=lambda x: max(low - x, x - high, 0)) for run in runs]
    floorplan.spans = {}
    for net in floorplan.tracked:
        xs = verticals.get(net, []) + floorplan.joins.get(net, [])
        left, right = min(xs), max(xs) + WIRE
        if right - left < SHORTEST_TRACK:
            middle = (left + right) // 2
            left = draw.snap(middle - SHORTEST_TRACK // 2)
            right = left + SHORTEST_TRACK
        floorplan.spans[net] = (left, right)
    floorplan.tracks = left_edge(floorplan.spans)
    return floorplan.tracks


def left_edge(spans, space=TRACK_SPACE):
    """Tracks by the left-edge algorithm: nets sorted by their left end, each on the lowest
    track whose last net ends at least space before it. Returns {net: track}."""
    ends = []
    tracks = {}
    for net, (left, right) in sorted(spans.items(), key=lambda item: (item[1], item[0])):
        for index, end in enumerate(ends):
            if left >= end + space:
                ends[index] = right
                tracks[net] = index
                break
        else:
            tracks[net] = len(ends)
            ends.append(right)
    return tracks


def mos_params(device):
    return {"w": round(device.width * 1000), "l": round(device.length * 1000),
            "ng": device.fingers}


def generate(name, circuit, templates, grids):
    """Draw a circuit's sections left to right, PMOS over NMOS, joined in one channel."""
    floorplan = plan(circuit)
    design = draw.new_design(name)
    grid = grids["placement"]
    devices = {device.name: device for device in circuit.devices}
    params = {device.name: mos_params(device) for device in circuit.devices}
    actives = {device.name: draw.active_of(templates[device.model], params[device.name])
               for device in circuit.devices}

    # x of every column, then the tracks
    blocks = [column.block for section in floorplan.sections for column in section.columns
              if column.block is not None]
    for block in blocks:
        clock_group.layout(block, templates, params)
    right = place(floorplan, {owner: box[2] - box[0] for owner, box in actives.items()})
    route(floorplan)
    count = max(floorplan.tracks.values(), default=-1) + 1

    # rows along y: substrate taps, NMOS hanging from n_edge, channel, PMOS on p_edge, well taps
    heights = {polarity: max([box[3] - box[1] for owner, box in actives.items()
                              if devices[owner].polarity == polarity], default=0)
               for polarity in "pn"}
    probes = {kind: templates[kind].generate(name="probe", params={
        "w": TIE_SLOT, "l": TAP_HEIGHT[kind]}).pins for kind in ("ptap1", "ntap1")}
    ptap_active = draw.box_of(probes["ptap1"]["ACTIVE"])
    ptap_y = OXIDE_MARGIN - ptap_active[1]
    n_edge = ptap_y + draw.box_of(probes["ptap1"]["TAP"])[3] + TAP_GAP + heights["n"]
    p_edge = n_edge + 2 * INNER + count * PITCH
    track_ys = [n_edge + INNER + PITCH // 2 + number * PITCH for number in range(count)]
    ntap_active = draw.box_of(probes["ntap1"]["ACTIVE"])
    ntap_y = p_edge + heights["p"] + TAP_GAP - draw.box_of(probes["ntap1"]["TAP"])[1]
    ntap_bottom, ntap_top = ntap_y + ntap_active[1], ntap_y + ntap_active[3]
    top = ntap_top + WELL_MARGIN
    rail_ends = {"vss": ptap_y + draw.box_of(probes["ptap1"]["TAP"])[1],
                 "well": ntap_y + draw.box_of(probes["ntap1"]["TAP"])[3]}

    # taps and tie columns of each section
    metals = {}
    for number, section in enumerate(floorplan.sections):
        left = section.slots[0]
        width = section.slots[-1] + TIE_SLOT - left
        ptap_params = {"w": width, "l": TAP_HEIGHT["ptap1"]}
        ptap = draw.place(design, grid, templates["ptap1"], f"ptap_{number}",
                          left - ptap_active[0], ptap_y, ptap_params)
        metals[("vss", number)] = draw.box_of(ptap.pins["TAP"])
        ptap_box = draw.box_of(ptap.pins["ACTIVE"])
        if section.has_well:
            ntap_params = {"w": width, "l": TAP_HEIGHT["ntap1"]}
            ntap = draw.place(design, grid, templates["ntap1"], f"ntap_{number}",
                              left - ntap_active[0], ntap_y, ntap_params)
            metals[("well", number)] = draw.box_of(ntap.pins["TAP"])
        for index, slot in enumerate(section.slots):
            ties = [("ptap1", ptap_box[3] + TIE_GAP, n_edge, metals[("vss", number)])]
            if section.has_well:
                ties.append(("ntap1", p_edge, ntap_bottom - TIE_GAP, metals[("well", number)]))
            for kind, bottom, upper, metal in ties:
                logic._tie(design, grid, templates[kind], f"{kind}_{number}_{index}",
                           {"w": TIE_WIDTH[kind], "l": upper - bottom},
                           slot + (TIE_SLOT - TIE_WIDTH[kind]) // 2, bottom, metal)

    # devices and their rows
    rows = {}
    for number, section in enumerate(floorplan.sections):
        for column in section.columns:
            if column.block is not None:
                rails = {"vss": metals[("vss", number)], "well": metals[("well", number)]}
                clock_group.draw_block(design, grid, templates, column.block, params, p_edge,
                                       {net: track_ys[floorplan.tracks[net]]
                                        for net in column.block.exits}, rails)
                continue
            for polarity, device in column.devices.items():
                if device is None:
                    continue
                active = actives[device.name]
                y = n_edge - active[3] if polarity == "n" else p_edge - active[1]
                instance = draw.place(design, grid, templates[device.model],
                                      f"mos_{device.name}", column.left - active[0], y,
                                      params[device.name])
                plate = None
                if floorplan.routes[device.name]["source"] is None:
                    plate = metals[("vss" if polarity == "n" else "well", number)]
                rows[device.name] = _rows(design, instance, polarity, plate)

    # Metal2 verticals from the rows into the channel
    for section in floorplan.sections:
        for column in section.columns:
            if column.block is not None:
                continue
            for net in column.nets:
                x = column.x(net)
                ends = []
                for polarity, kind, terminal in column.terminals:
                    if terminal != net:
                        continue
                    owner = column.devices[polarity].name
                    box = rows[owner][kind]
                    rows[owner][kind] = (min(box[0], x), box[1], max(box[2], x + WIRE), box[3])
                    draw.via(design, "Metal1", "Metal2", x, box[1], x + WIRE, box[3])
                    ends += [box[1], box[3]]
                if net in floorplan.tracks:
                    track = track_ys[floorplan.tracks[net]]
                    draw.via(design, "Metal2", "Metal3", x, track - WIRE // 2, x + WIRE,
                             track + WIRE // 2)
                    ends += [track - WIRE // 2, track + WIRE // 2]
                draw.rect(design, "Metal2", x, min(ends), x + WIRE, max(ends))

    # bars and straps at their final extent
    for boxes in rows.values():
        for kind, box in boxes.items():
            if box is None:
                continue
            if kind == "gate" and box[2] - box[0] < SHORTEST_STRAP:
                middle = (box[0] + box[2]) // 2
                box = (draw.snap(middle - SHORTEST_STRAP // 2), box[1],
                       draw.snap(middle + SHORTEST_STRAP // 2, False), box[3])
            draw.rect(design, "Metal1", *box)

    # rails joined to their tracks in the tie slots
    for net, xs in floorplan.joins.items():
        track = track_ys[floorplan.tracks[net]]
        for x in xs:
            draw.via(design, "Metal2", "Metal3", x, track - WIRE // 2, x + WIRE,
                     track + WIRE // 2)
            if net == tables.SUBSTRATE:
                draw.rect(design, "Metal2", x, rail_ends["vss"], x + WIRE, track + WIRE // 2)
            else:
                draw.rect(design, "Metal2", x, track - WIRE // 2, x + WIRE, rail_ends["well"])

    # channel tracks, labelled where named
    named = floorplan.named
    for net, track in floorplan.tracks.items():
        left, right_end = floorplan.spans[net]
        box = (left, track_ys[track] - WIRE // 2, right_end, track_ys[track] + WIRE // 2)
        if net in named and net not in floorplan.rails:
            draw.pin(design, "Metal3", *box, net)
        else:
            draw.rect(design, "Metal3", *box)

    # vss across the cell, each well across its sections
    for (kind, number), metal in metals.items():
        draw.stack(design, "Metal1", "Metal3", *metal)
    vss = metals[("vss", 0)]
    rail = (0, vss[1], right, vss[3])
    if tables.SUBSTRATE in named:
        draw.pin(design, "Metal3", *rail, tables.SUBSTRATE)
    else:
        draw.rect(design, "Metal3", *rail)
    for net, runs in floorplan.rails.items():
        if net == tables.SUBSTRATE:
            continue
        for order, run in enumerate(runs):
            first, last = floorplan.sections[run[0]], floorplan.sections[run[-1]]
            metal = metals[("well", run[0])]
            rail = (first.left, metal[1], last.right, metal[3])
            if order == 0 and net in named:
                draw.pin(design, "Metal3", *rail, net)
            else:
                draw.rect(design, "Metal3", *rail)

    # wells over the PMOS rows and well taps, thick oxide over thick sections and the gaps
    # between them, which are narrower than the oxide space
    for section in floorplan.sections:
        if section.has_well:
            draw.rect(design, "NWell", section.left, p_edge - WELL_MARGIN, section.right, top)
    for section, after in zip(floorplan.sections, floorplan.sections[1:] + [None]):
        if section.thick:
            right_edge = after.left if after is not None and after.thick else section.right
            draw.rect(design, "ThickGateOx", section.left, 0, right_edge, top)
    return design


def _rows(design, instance, polarity, plate=None):
    """Run drains to a bar on the channel side and sources to a bar or a tap plate on the far
    side, and contact the gates past the drain bar. Returns the drain bar, gate strap and source
    bar (None on a plate), still to be drawn."""
    active = draw.box_of(instance.pins["ACTIVE"])
    fingers = instance.params["ng"]
    strips = [draw.box_of(instance.pins[f"SD{index}"]) for index in range(fingers + 1)]
    inward = 1 if polarity == "n" else -1
    near = active[3] if polarity == "n" else active[1]
    far = active[1] if polarity == "n" else active[3]
    left, right = strips[0][0], strips[-1][2]

    def band(edge, direction, start, stop):
        ends = sorted((edge + direction * start, edge + direction * stop))
        return (left, ends[0], right, ends[1])

    # drains to the bar on the channel side
    drain = band(near, inward, COMB_GAP, COMB_GAP + BAR)
    for strip in strips[1::2]:
        _extend(design, strip, near + inward * (COMB_GAP + BAR))

    # gates contacted past the drain bar
    strap = band(near, inward, STRAP_FROM, INNER)
    contacts = _gate_heads(design, instance, polarity == "n", active)
    strap = (contacts[0], strap[1], contacts[1], strap[3])

    # sources to a bar, or a plate into the tap
    for strip in strips[0::2]:
        _extend(design, strip, far - inward * (COMB_GAP + BAR))
    source = None
    if plate is None:
        source = band(far, -inward, COMB_GAP, COMB_GAP + BAR)
    else:
        reach = plate[3] - BAR if polarity == "n" else plate[1] + BAR
        draw.rect(design, "Metal1", *band(far, -inward, COMB_GAP, abs(reach - far)))
    return {"drain": drain, "gate": strap, "source": source}


def _extend(design, strip, edge):
    """Run a source or drain strip on Metal1 out to a y coordinate."""
    draw.rect(design, "Metal1", strip[0], min(strip[1], edge), strip[2], max(strip[3], edge))


def _gate_heads(design, instance, top_side, active):
    """Run every gate finger out to one poly head with a contact per finger; returns the
    x range of the Metal1 over the contacts."""
    size = kit.CUT_RULES["Cont"]["size"]
    enclosure = kit.CUT_RULES["Cont"]["below"][0]
    pad = kit.CUT_RULES["Cont"]["above"][1]
    if top_side:
        cut_bottom = active[3] + CONTACT_FROM
    else:
        cut_bottom = active[1] - CONTACT_FROM - size
    head = (cut_bottom - enclosure, cut_bottom + size + enclosure)
    lefts = []
    for index in range(instance.params["ng"]):
        gate_left, _, gate_right, _ = draw.box_of(instance.pins[f"G{index}"])
        cut_left = draw.snap((gate_left + gate_right) // 2 - size // 2)
        if top_side:
            draw.rect(design, "GatPoly", gate_left, active[3] - 100, gate_right, head[1])
        else:
            draw.rect(design, "GatPoly", gate_left, head[0], gate_right, active[1] + 100)
        draw.rect(design, "Cont", cut_left, cut_bottom, cut_left + size, cut_bottom + size)
        lefts.append(cut_left)

    # short gates are narrower than a contact, so the head is widened around the cuts
    draw.rect(design, "GatPoly", min(lefts) - enclosure, head[0],
              max(lefts) + size + enclosure, head[1])
    return (min(lefts) - pad, max(lefts) + size + pad)
