"""Drawing helpers shared by the primitives."""

import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Instance, Pin, Rect, VirtualInstance

from lattx import kit, templates


def snap(value, down=True):
    """Snap a coordinate to the manufacturing grid."""
    remainder = int(value) % kit.GRID_NM
    if remainder == 0:
        return int(value)
    return int(value) - remainder if down else int(value) - remainder + kit.GRID_NM


def box_of(pin):
    """Pin or rect as (left, bottom, right, top)."""
    (x0, y0), (x1, y1) = pin.bbox
    return int(x0), int(y0), int(x1), int(y1)


def rect(design, layer, left, bottom, right, top, net=None):
    """Append a drawn rectangle."""
    if right <= left or top <= bottom:
        raise ValueError(f"empty {layer} rectangle ({left}, {bottom}, {right}, {top})")
    design.append(Rect(xy=[[left, bottom], [right, top]], layer=[layer, "drawing"],
                       netname=net))


def pin(design, layer, left, bottom, right, top, net):
    """Append a port pin, labelled on the metal's pin purpose by the exporter."""
    design.append(Pin(xy=[[left, bottom], [right, top]], layer=[layer, "drawing"],
                      netname=net, name=net))


def via(design, bottom, top, left, lower, right, upper):
    """Append a via array filling a box between two adjacent metals."""
    cut = kit.CUTS[top]
    for element in templates.via_rects(cut, bottom, top, (left, lower, right, upper)):
        design.append(element)


def stack(design, bottom, top, left, lower, right, upper):
    """Append vias from one metal up to another over the same box."""
    metals = kit.METALS
    for index in range(metals.index(bottom), metals.index(top)):
        via(design, metals[index], metals[index + 1], left, lower, right, upper)


def place(design, grid, template, name, x, y, params, transform="R0"):
    """Place a device template with its lower-left corner at (x, y)."""
    instance = template.generate(name=name, params=params, transform=transform)
    design.place(inst=instance, grid=grid, mn=grid.mn(np.array([x, y])))
    return instance


def gate_contacts(design, instance, gates, top_side, clearance=300):
    """Contact each gate finger above or below the active and return the M1 span."""
    active = box_of(instance.pins["ACTIVE"])
    size = kit.CUT_RULES["Cont"]["size"]
    enclosure = kit.CUT_RULES["Cont"]["below"][0]
    pad = kit.CUT_RULES["Cont"]["above"][1]
    if top_side:
        cut_bottom = active[3] + clearance
    else:
        cut_bottom = active[1] - clearance - size
    poly_bottom = min(active[3] if top_side else active[1], cut_bottom - enclosure)
    poly_top = max(active[3] if top_side else active[1], cut_bottom + size + enclosure)
    lefts = []
    for gate in gates:
        left, bottom, right, top = box_of(instance.pins[gate])
        centre = snap((left + right) // 2)
        cut_left = snap(centre - size // 2)
        if top_side:
            rect(design, "GatPoly", left, active[3] - 100, right, poly_top)
        else:
            rect(design, "GatPoly", left, poly_bottom, right, active[1] + 100)
        rect(design, "Cont", cut_left, cut_bottom, cut_left + size, cut_bottom + size)
        lefts.append(cut_left)

        # widen a short gate into a head that encloses its contact
        if right - left < size + 2 * enclosure:
            rect(design, "GatPoly", cut_left - enclosure, cut_bottom - enclosure,
                 cut_left + size + enclosure, cut_bottom + size + enclosure)
    return (min(lefts) - pad, cut_bottom - pad, max(lefts) + size + pad,
            cut_bottom + size + pad)


def strip_vias(design, instance, strips, bottom, top, height=None):
    """Via1 pads on source or drain strips over a y range."""
    for strip in strips:
        left, lower, right, upper = box_of(instance.pins[strip])
        centre = (left + right) // 2
        half = (kit.CUT_RULES["Via1"]["size"] + 2 * kit.CUT_RULES["Via1"]["below"][1]) // 2
        via(design, "Metal1", "Metal2", snap(centre - half), bottom, snap(centre + half, False),
            top)


def new_design(name):
    """Empty laygo2 design of a lattx cell."""
    return Design(name=name, libname="lattx")


def active_of(template, params):
    """Active box of a template variant with its lower-left corner at the origin."""
    return box_of(template.generate(name="probe", params=params).pins["ACTIVE"])


def extend_strips(design, instance, strips, edge):
    """Run source or drain strips on Metal1 from the active out to a y coordinate."""
    active = box_of(instance.pins["ACTIVE"])
    for strip in strips:
        left, _, right, _ = box_of(instance.pins[strip])
        if edge > active[3]:
            rect(design, "Metal1", left, active[3], right, edge)
        else:
            rect(design, "Metal1", left, edge, right, active[1])


# Orientations as (x sign, y sign), as the exporter places them
FLIPS = {"R0": (1, 1), "MX": (1, -1), "MY": (-1, 1), "R180": (-1, -1)}


def _flip(transform):
    if transform not in FLIPS:
        raise ValueError(f"transform {transform} is not one of {', '.join(FLIPS)}")
    return FLIPS[transform]


def moved(box, x=0, y=0, transform="R0"):
    """Box after a mirror or half turn about the origin and then an offset."""
    sx, sy = _flip(transform)
    left, bottom, right, top = box
    xs = sorted((sx * left + x, sx * right + x))
    ys = sorted((sy * bottom + y, sy * top + y))
    return (int(xs[0]), int(ys[0]), int(xs[1]), int(ys[1]))


def copy_design(target, source, templates, x=0, y=0, transform="R0", prefix="", nets=None):
    """Copy the devices and shapes of one design into another, moved as by moved().

    nets renames the nets of pins; a pin whose net it maps to None is copied as bare metal.
    """
    sx, sy = _flip(transform)
    orientations = {flips: name for name, flips in FLIPS.items()}
    for name, element in source.elements.items():
        if isinstance(element, Instance):
            if isinstance(element, VirtualInstance) or not element.params:
                raise TypeError(f"{name}: only device instances can be copied")
            params = dict(element.params)
            device = params.pop("device")
            fx, fy = _flip(element.transform)
            instance = templates[device].generate(name=f"{prefix}{name}", params=params,
                                                  transform=orientations[(fx * sx, fy * sy)])
            instance.xy = np.array([sx * int(element.xy[0]) + x, sy * int(element.xy[1]) + y])
            target.append(instance)
            continue
        (x0, y0), (x1, y1) = element.xy
        left, bottom, right, top = moved((min(x0, x1), min(y0, y1), max(x0, x1),
                                          max(y0, y1)), x, y, transform)
        net = element.netname
        if isinstance(element, Pin) and nets is not None:
            net = nets.get(net, net)
        if isinstance(element, Pin) and net is not None:
            target.append(Pin(xy=[[left, bottom], [right, top]], layer=list(element.layer),
                              netname=net, name=f"{prefix}{element.name}"))
        elif isinstance(element, Pin):
            target.append(Rect(xy=[[left, bottom], [right, top]], layer=list(element.layer)))
        elif isinstance(element, Rect):
            target.append(Rect(xy=[[left, bottom], [right, top]], layer=list(element.layer),
                               netname=element.netname, hextension=element.hextension,
                               vextension=element.vextension))
        else:
            raise TypeError(f"{name}: {type(element).__name__} cannot be copied")
