"""Compact clock group: a local clock inverter and the two gates it drives."""

from dataclasses import dataclass, field

from lattx import circuit as tables, kit
from lattx.primitives import draw

# The one-row cell brings every terminal into its shared channel, which put 5 to 7 fF of
# Metal2 and Metal3 on the local clock of the ena flip-flop. This group keeps its NMOS just
# under the well instead, so that the local clock is one short Metal1 strip and each column
# joins its PMOS and NMOS gates on one poly line. Only the nets that leave the group get
# Metal2 verticals into the channel, and those stand still while en is low.

# Heights, in nm below the PMOS active bottom of the cell
WELL_OVERLAP = 620
WELL_TO_NACTIVE = 320
NMOS_TOP = WELL_OVERLAP + WELL_TO_NACTIVE
MIDDLE = NMOS_TOP // 2
HEAD = 300
NEAR_JOG = 400
JOG_PITCH = 520
VIA_HALF = 155

# Widths along x, in nm
WIRE = 300
PITCH = 520
ACTIVE_SPACE = 210
METAL2_SPACE = kit.METAL_RULES["Metal2"]["space"]
HEAD_SHIFT = 230
CONTACT = kit.CUT_RULES["Cont"]["size"]
POLY_ENCLOSURE = 70
ENDCAP = kit.CUT_RULES["Cont"]["above"][1]
LARGEST = 300
PASS_COLUMNS = ("first", "last")

# The tie column on the left brings its nBuLay to 0.24 um under the well edge, 0.7 um above
# the NMOS of the group, so the first column keeps clear of it along x for the 1 um space
# to unrelated N+ active (NBL.e)
LEFT_CLEAR = 600


@dataclass
class Block:
    """The group as one x slot of its section: devices by column and polarity, the x offset
    of every vertical by (column, polarity, strip) and its width, all in nm."""
    devices: dict
    local: str
    carrier: str
    shapes: dict = field(default_factory=dict)
    shift: dict = field(default_factory=dict)
    offsets: dict = field(default_factory=dict)
    terminals: dict = field(default_factory=dict)
    width: int = 0
    left: int = 0

    @property
    def exits(self):
        """Nets that leave the group, known before its layout."""
        nets = [self.carrier]
        for key in PASS_COLUMNS:
            for device in self.devices[key].values():
                nets += [device.source, device.drain]
        return list(dict.fromkeys(nets))

    @property
    def verticals(self):
        """(net, x offset) of the Metal2 verticals that reach the channel."""
        return list(self.terminals.values())

    @property
    def thick(self):
        return any(device.thick for pair in self.devices.values() for device in pair.values())


def check(section, circuit, well):
    """The group of a compact section, or stop where its table breaks the pattern.

    The section holds three columns of one PMOS over one NMOS each: a pass column on the
    carrier, an inverter on the rails whose output is the local clock, and a pass column on
    the local clock. The local clock reaches nothing else.
    """
    where = f"{circuit.name}.compact"
    if len(section.columns) != 3 or any(None in pair for pair in section.columns):
        raise kit.ParameterError(where, section.columns,
                                 "must be three columns, each a PMOS over an NMOS")
    devices = {key: dict(zip("pn", (circuit.device(name) for name in pair)))
               for key, pair in zip(("first", "inverter", "last"), section.columns)}
    inverter = devices["inverter"]
    local, carrier = inverter["p"].drain, inverter["p"].gate
    if not (inverter["n"].gate == carrier and inverter["n"].drain == local
            and inverter["p"].source == well and inverter["n"].source == tables.SUBSTRATE):
        raise kit.ParameterError(where, section.columns[1],
                                 "the middle column must be an inverter on the rails")
    for key, gate in (("first", carrier), ("last", local)):
        for device in devices[key].values():
            if device.gate != gate:
                raise kit.ParameterError(f"{where}.{device.name}", device.gate,
                                         f"the {key} column must take {gate} on its gates")
            if device.fingers != 1 or round(device.width * 1000) > LARGEST:
                raise kit.ParameterError(f"{where}.{device.name}", device.width,
                                         f"must be one finger of at most {LARGEST / 1000:g} um")
            if {device.source, device.drain} & {local, well, tables.SUBSTRATE}:
                raise kit.ParameterError(f"{where}.{device.name}",
                                         (device.source, device.drain),
                                         "a pass device may not join the clock or a rail")
    users = sorted(d.name for d in circuit.devices if local in (d.gate, d.source, d.drain))
    inside = sorted([inverter["p"].name, inverter["n"].name, devices["last"]["p"].name,
                     devices["last"]["n"].name])
    if users != inside:
        raise kit.ParameterError(where, local, "the local clock must stay inside the group")
    return Block(devices=devices, local=local, carrier=carrier)


def _probe(template, params):
    pins = template.generate(name="probe", params=params).pins
    return {name: draw.box_of(pins[name]) for name in ("ACTIVE", "G0", "SD0", "SD1")}


def layout(block, templates, params):
    """Decide the x offsets of the columns and verticals from the drawn devices."""
    shapes = {key: {polarity: _probe(templates[device.model], params[device.name])
                    for polarity, device in pair.items()}
              for key, pair in block.devices.items()}
    block.shapes = shapes

    # each column's devices shifted so that their gates share one x
    widths = {}
    for key, pair in shapes.items():
        gate = max(probe["G0"][0] - probe["ACTIVE"][0] for probe in pair.values())
        block.shift[key] = {polarity: gate - (probe["G0"][0] - probe["ACTIVE"][0])
                            for polarity, probe in pair.items()}
        widths[key] = max(block.shift[key][polarity] + probe["ACTIVE"][2] - probe["ACTIVE"][0]
                          for polarity, probe in pair.items())

    # a pass column, its two lanes and the carrier's vertical, the inverter, the last pass
    # column and its lanes
    lanes = {key: widths[key] + ACTIVE_SPACE for key in PASS_COLUMNS}
    first = LEFT_CLEAR
    carrier = first + lanes["first"] + PITCH + WIRE + METAL2_SPACE
    inverter = carrier + WIRE + METAL2_SPACE
    last = inverter + widths["inverter"] + ACTIVE_SPACE
    block.offsets = {"first": first, "inverter": inverter, "last": last}
    block.width = last + lanes["last"] + PITCH + WIRE

    # PMOS strips straight down, NMOS strips on the lanes, the far strip on the far lane
    block.terminals = {}
    for key in PASS_COLUMNS:
        x = block.offsets[key]
        pmos, nmos = block.devices[key]["p"], block.devices[key]["n"]
        for index, net in enumerate((pmos.source, pmos.drain)):
            strip = _strip(block, key, "p", index)
            block.terminals[(key, "p", index)] = (net, x + draw.snap(strip - WIRE // 2))
        for index, net in enumerate((nmos.source, nmos.drain)):
            block.terminals[(key, "n", index)] = (net, x + lanes[key] + (1 - index) * PITCH)
    block.terminals[("carrier",)] = (block.carrier, carrier)
    return block


def _strip(block, key, polarity, index):
    """x centre of a source (0) or drain (1) strip within its column."""
    probe = block.shapes[key][polarity]
    strip = probe[f"SD{index}"]
    return block.shift[key][polarity] + (strip[0] + strip[2]) // 2 - probe["ACTIVE"][0]


def draw_block(design, grid, templates, block, params, p_edge, track, rails):
    """Draw the group at block.left. track gives the y of each net's channel track, rails
    the vss strap and the well plate, all in nm."""
    n_top = p_edge - NMOS_TOP
    middle = p_edge - MIDDLE
    placed = {}

    # devices on a shared gate x, PMOS on p_edge and NMOS under the well
    for key, pair in block.devices.items():
        placed[key] = {}
        for polarity, device in pair.items():
            probe = block.shapes[key][polarity]
            active = probe["ACTIVE"]
            x = block.left + block.offsets[key] + block.shift[key][polarity] - active[0]
            y = p_edge - active[1] if polarity == "p" else n_top - active[3]
            placed[key][polarity] = draw.place(design, grid, templates[device.model],
                                               f"mos_{device.name}", x, y,
                                               params[device.name])
        p_gate = draw.box_of(placed[key]["p"].pins["G0"])
        n_gate = draw.box_of(placed[key]["n"].pins["G0"])
        draw.rect(design, "GatPoly", n_gate[0], n_gate[1], n_gate[2], p_gate[3])

    # gate heads in the gap under the well, the inverter's moved off its drain strip
    heads = {}
    for key, offset in (("first", 0), ("inverter", -HEAD_SHIFT), ("last", 0)):
        gate = draw.box_of(placed[key]["p"].pins["G0"])
        left = draw.snap((gate[0] + gate[2]) // 2 + offset - CONTACT // 2)
        draw.rect(design, "GatPoly", min(gate[0], left - POLY_ENCLOSURE), middle - HEAD // 2,
                  max(gate[2], left + CONTACT + POLY_ENCLOSURE), middle + HEAD // 2)
        draw.rect(design, "Cont", left, middle - CONTACT // 2, left + CONTACT,
                  middle + CONTACT // 2)
        heads[key] = (left, left + CONTACT)

    # local clock: the inverter's drains on one strip, on to the last column's gate head
    p_drain = draw.box_of(placed["inverter"]["p"].pins["SD1"])
    n_drain = draw.box_of(placed["inverter"]["n"].pins["SD1"])
    draw.rect(design, "Metal1", p_drain[0], n_drain[1], p_drain[2], p_drain[3])
    draw.rect(design, "Metal1", p_drain[0], middle - CONTACT // 2, heads["last"][1] + ENDCAP,
              middle + CONTACT // 2)

    # carrier: both gate heads on one Metal1 run, down to its track
    draw.rect(design, "Metal1", heads["first"][0] - ENDCAP, middle - CONTACT // 2,
              heads["inverter"][1] + ENDCAP, middle + CONTACT // 2)
    net, offset = block.terminals[("carrier",)]
    _vertical(design, block.left + offset, middle, track[net])

    # inverter sources: the PMOS into the well plate, the NMOS down to the vss strap
    p_source = draw.box_of(placed["inverter"]["p"].pins["SD0"])
    draw.rect(design, "Metal1", p_source[0], p_source[1], p_source[2], rails["well"][1] + WIRE)
    n_source = draw.box_of(placed["inverter"]["n"].pins["SD0"])
    x = draw.snap((n_source[0] + n_source[2]) // 2 - WIRE // 2)
    _vertical(design, x, (n_source[1] + n_source[3]) // 2, rails["vss"][3] - WIRE, rail=True)

    # pass columns: PMOS strips straight down, NMOS strips jogged out to their lanes
    for key in PASS_COLUMNS:
        for index in range(2):
            strip = draw.box_of(placed[key]["p"].pins[f"SD{index}"])
            net, offset = block.terminals[(key, "p", index)]
            _vertical(design, block.left + offset, (strip[1] + strip[3]) // 2, track[net])
        for index in range(2):
            strip = draw.box_of(placed[key]["n"].pins[f"SD{index}"])
            net, offset = block.terminals[(key, "n", index)]
            x = block.left + offset
            active = draw.box_of(placed[key]["n"].pins["ACTIVE"])
            jog = active[1] - NEAR_JOG - (1 - index) * JOG_PITCH
            draw.rect(design, "Metal1", strip[0], jog - WIRE // 2, strip[2], strip[3])
            draw.rect(design, "Metal1", strip[0], jog - WIRE // 2, x + WIRE, jog + WIRE // 2)
            _vertical(design, x, jog, track[net])


def _vertical(design, x, start, end, rail=False):
    """Metal2 from a Metal1 terminal at y start to a channel track, or into a strap, at y
    end."""
    draw.via(design, "Metal1", "Metal2", x, start - VIA_HALF, x + WIRE, start + VIA_HALF)
    low, high = min(start, end) - VIA_HALF, max(start, end) + VIA_HALF
    if not rail:
        draw.via(design, "Metal2", "Metal3", x, end - WIRE // 2, x + WIRE, end + WIRE // 2)
    draw.rect(design, "Metal2", x, low, x + WIRE, high)
