"""Export of a laygo2 design into a KLayout layout."""

import pya
from laygo2.object.physical import Instance, Pin, Rect, VirtualInstance

from lattx import kit, pcell, templates

# Rotation in quarter turns and mirror at the x axis, applied mirror first
ORIENTATIONS = {
    "R0": (0, False),
    "MX": (0, True),
    "MY": (2, True),
    "R180": (2, False),
}


def _layer(layout, layer):
    name, purpose = str(layer[0]), str(layer[1])
    if (name, purpose) not in kit.LAYERS:
        raise KeyError(f"layer {name}/{purpose} is not in the generator's layer map")
    number, datatype = kit.LAYERS[(name, purpose)]
    return layout.layer(number, datatype)


def _box(xy, hextension=0, vextension=0):
    (x0, y0), (x1, y1) = xy
    return pya.Box(int(min(x0, x1) - hextension), int(min(y0, y1) - vextension),
                   int(max(x0, x1) + hextension), int(max(y0, y1) + vextension))


def _rect_box(rect):
    """Physical box of a rect, whose extensions grow it as laygo2 routes do."""
    return _box(rect.xy, rect.hextension or 0, rect.vextension or 0)


def _trans(instance):
    if instance.transform not in ORIENTATIONS:
        raise ValueError(f"{instance.name}: transform {instance.transform} is not supported")
    x, y = (int(v) for v in instance.xy)
    rotation, mirror = ORIENTATIONS[instance.transform]
    return pya.Trans(rotation, mirror, x, y)


def _device(layout, cell, instance, device_templates):
    params = dict(instance.params)
    device = params.pop("device")
    template = device_templates[device]
    left, bottom = template.offset(params)
    cell_index = pcell.variant(layout, kit.device(device)["pcell"],
                               templates.pcell_params(device, params))
    placement = _trans(instance) * pya.Trans(-left, -bottom)
    cell.insert(pya.CellInstArray(cell_index, placement))


def _virtual(layout, cell, instance):
    trans = _trans(instance)
    for element in instance.native_elements.values():
        cell.shapes(_layer(layout, element.layer)).insert(_rect_box(element).transformed(trans))


def write(design, layout, cellname, device_templates):
    """Draw a laygo2 design as a new top cell of a KLayout layout."""
    cell = layout.create_cell(cellname)
    for element in design.elements.values():
        if isinstance(element, VirtualInstance):
            _virtual(layout, cell, element)
        elif isinstance(element, Instance):
            _device(layout, cell, element, device_templates)
        elif isinstance(element, Pin):
            layer = [element.layer[0], "pin"]
            box = _box(element.xy)
            cell.shapes(_layer(layout, element.layer)).insert(box)
            cell.shapes(_layer(layout, layer)).insert(box)
            text = pya.Text(str(element.netname), pya.Trans(box.center().x, box.center().y))
            cell.shapes(_layer(layout, layer)).insert(text)

            # KLayout's LVS reads port names from the text purpose only
            cell.shapes(_layer(layout, [element.layer[0], "text"])).insert(text)
        elif isinstance(element, Rect):
            cell.shapes(_layer(layout, element.layer)).insert(_rect_box(element))
        else:
            raise TypeError(f"{element.name}: {type(element).__name__} cannot be exported")
    return cell
