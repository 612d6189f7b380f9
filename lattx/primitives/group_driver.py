"""Group driver: gating and pre-drivers of one binary group."""

from lattx import kit
from lattx.primitives import draw, logic

# Stages along x, so that each net spans few others
ORDER = ["gate_a", "pre_pu_p", "pre_pd_p", "invert_clamp", "delay_clamp_1", "delay_clamp_2",
         "pre_cl", "pre_pd_n", "pre_pu_n", "gate_b"]


def pins_along(gates):
    """Every pin of a stage row as (net, stage, pin), in the order the row draws them."""
    found = []
    for index, gate in enumerate(gates):
        first, *rest = [column[0] for column in logic.columns(gate.stage, index)]
        for pin in [first, "out"] + rest:
            found.append((gate.nets[pin], index, pin))
    return found


def plan(gates):
    """Links of every net shared by stages, on channel tracks.

    Returns the links from outputs as logic.generate takes them, the joins between input
    wires of one net as (stage, pin, stage, pin, track), and the number of tracks. Nets
    that overlap along x get different tracks.
    """
    spans = {}
    for position, (net, index, pin) in enumerate(pins_along(gates)):
        spans.setdefault(net, []).append((position, index, pin))

    # give tracks by first fit, nets in order of their left end
    shared = sorted((wires for wires in spans.values() if len(wires) > 1),
                    key=lambda wires: wires[0][0])
    ends = []
    links = []
    joins = []
    for wires in shared:
        track = next((number for number, end in enumerate(ends) if end < wires[0][0]),
                     len(ends))
        if track == len(ends):
            ends.append(0)
        ends[track] = wires[-1][0]
        drivers = [(index, pin) for _, index, pin in wires if pin == "out"]
        if drivers:
            source = drivers[0][0]
            links += [(source, index, pin, track) for _, index, pin in wires if pin != "out"]
        else:
            joins += [(first[1], first[2], second[1], second[2], track)
                      for first, second in zip(wires, wires[1:])]
    return links, joins, max(1, len(ends))


def generate(name, gates, ports, templates, grids):
    """Draw the stages of a group driver's table in ORDER."""
    by_name = {gate.name: gate for gate in gates}
    missing = sorted(set(ORDER) ^ set(by_name))
    if missing:
        raise kit.ParameterError(f"{name}.gates", ", ".join(missing),
                                 "differ from the group driver's stages")
    return stage_row(name, [by_name[gate] for gate in ORDER], ports, templates, grids)


def stage_row(name, gates, ports, templates, grids):
    """Draw gates in one row in the given order, linked by their nets on channel tracks,
    with each port labelled on its driving output wire or on the first wire of an input."""
    links, joins, tracks = plan(gates)
    block = logic.generate(name, [gate.stage for gate in gates], templates, grids, links=links,
                           tracks=tracks)
    design = block.design

    # join inputs shared by two stages
    for source, source_pin, target, target_pin, track in joins:
        logic.link(design, block.pin(source, source_pin), block.pin(target, target_pin),
                   block.tracks[track])

    # label ports on the driving output wire, or on the first wire of an input
    wires = {}
    for net, index, pin in pins_along(gates):
        if pin == "out" or net not in wires:
            wires[net] = block.pin(index, pin)
    for net in ports:
        if net in block.rails:
            draw.pin(design, "Metal3", *block.rails[net], net)
        elif net in wires:
            draw.pin(design, "Metal2", *wires[net], net)
        else:
            raise kit.ParameterError(f"{name}.ports", net, "is on no stage")
    return design
