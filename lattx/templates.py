"""laygo2 templates of the SG13_dev devices and the vias."""

import numpy as np
from laygo2.object.physical import Pin, Rect, VirtualInstance
from laygo2.object.template import ParameterizedInstanceTemplate, UserDefinedTemplate

from lattx import kit, pcell


def pcell_params(device, params):
    """Translate template parameters (nm) into the PCell's strings."""
    facts = kit.device(device)
    if facts["kind"] == "mos":
        return {"w": kit.um(params["w"]), "l": kit.um(params["l"]), "ng": str(params["ng"]),
                "m": "1"}
    if facts["kind"] == "res":
        return {"w": kit.um(params["w"]), "l": kit.um(params["l"]), "b": "0"}
    return {"w": kit.um(params["w"]), "l": kit.um(params["l"])}


def _read(device, params):
    return pcell.drawn(kit.device(device)["pcell"], pcell_params(device, params))


def _origin(drawing):
    left, bottom, _, _ = drawing["bbox"]
    return left, bottom


def _pin(box, layer, name, origin):
    left, bottom, right, top = box
    x0, y0 = origin
    return Pin(xy=[[left - x0, bottom - y0], [right - x0, top - y0]], layer=[layer, "drawing"],
               netname=name, name=name)


def _inside(box, region):
    return (box[0] >= region[0] and box[2] <= region[2] and box[1] >= region[1]
            and box[3] <= region[3])


def _mos_pins(device, params):
    drawing = _read(device, params)
    origin = _origin(drawing)
    shapes = drawing["shapes"]

    # Fingers under 0.3 um come as a dog bone of three active boxes, so take their outline.
    boxes = shapes[("Activ", "drawing")]
    active = (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes),
              max(b[3] for b in boxes))

    # The kit's pmos PCell draws its first gate and first strip twice, so drop repeats.
    strips = sorted({b for b in shapes[("Metal1", "drawing")] if _inside(b, active)})
    gates = sorted(set(shapes[("GatPoly", "drawing")]))
    if len(strips) != params["ng"] + 1 or len(gates) != params["ng"]:
        raise RuntimeError(f"{device} PCell drew {len(strips)} strips and {len(gates)} gates "
                           f"for ng={params['ng']}")
    pins = {"ACTIVE": _pin(active, "Activ", "ACTIVE", origin)}
    for index, box in enumerate(strips):
        pins[f"SD{index}"] = _pin(box, "Metal1", f"SD{index}", origin)
    for index, box in enumerate(gates):
        pins[f"G{index}"] = _pin(box, "GatPoly", f"G{index}", origin)
    return pins


def _res_pins(device, params):
    drawing = _read(device, params)
    origin = _origin(drawing)
    heads = sorted(drawing["shapes"][("Metal1", "drawing")], key=lambda b: b[1])
    body = drawing["shapes"][("GatPoly", "drawing")]
    return {"PLUS": _pin(heads[0], "Metal1", "PLUS", origin),
            "MINUS": _pin(heads[-1], "Metal1", "MINUS", origin),
            "BODY": _pin((min(b[0] for b in body), heads[0][3], max(b[2] for b in body),
                          heads[-1][1]), "GatPoly", "BODY", origin)}


def _tap_pins(device, params):
    drawing = _read(device, params)
    origin = _origin(drawing)
    metal = max(drawing["shapes"][("Metal1", "drawing")],
                key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    active = drawing["shapes"][("Activ", "drawing")][0]
    return {"TAP": _pin(metal, "Metal1", "TAP", origin),
            "ACTIVE": _pin(active, "Activ", "ACTIVE", origin)}


def _bbox(device):
    def bbox(params):
        left, bottom, right, top = _read(device, params)["bbox"]
        return np.array([[0, 0], [right - left, top - bottom]])
    return bbox


PIN_READERS = {"mos": _mos_pins, "res": _res_pins, "tap": _tap_pins}


class DeviceTemplate(ParameterizedInstanceTemplate):
    """A kit PCell whose size and terminals are read from its drawn variant."""

    def __init__(self, device):
        facts = kit.device(device)
        self.device = device
        reader = PIN_READERS[facts["kind"]]
        super().__init__(libname=pcell.LIBRARY, cellname=facts["pcell"],
                         bbox_func=_bbox(device),
                         pins_func=lambda params: reader(device, params))

    def offset(self, params):
        """Lower-left corner of the drawn variant, which the exporter undoes."""
        return _origin(_read(self.device, params))

    def generate(self, name=None, shape=None, pitch=None, transform="R0", netmap=None,
                 params=None):
        inst = super().generate(name=name, shape=shape, pitch=pitch, transform=transform,
                                netmap=netmap, params=params)
        inst.params = dict(params, device=self.device)
        return inst


def cut_array(cut, width, height):
    """Largest array of cuts that fits a box, as (columns, rows, pitch)."""
    rules = kit.CUT_RULES[cut]
    pitch = rules["size"] + rules["space"]
    columns = max(1, (width - rules["size"]) // pitch + 1)
    rows = max(1, (height - rules["size"]) // pitch + 1)
    most, wide_space = rules["array"]
    if most is not None and columns > most and rows > most:
        pitch = rules["size"] + wide_space
        columns = max(1, (width - rules["size"]) // pitch + 1)
        rows = max(1, (height - rules["size"]) // pitch + 1)
    return int(columns), int(rows), pitch


def via_rects(cut, bottom, top, box):
    """Rects of a cut array filling a box, with both metals enclosing it."""
    rules = kit.CUT_RULES[cut]
    left, lower, right, upper = box
    side = max(rules["below"][1], rules["above"][1])
    columns, rows, pitch = cut_array(cut, right - left - 2 * side, upper - lower - 2 * side)
    span_x = (columns - 1) * pitch + rules["size"]
    span_y = (rows - 1) * pitch + rules["size"]
    x0 = (left + right - span_x) // 2
    y0 = (lower + upper - span_y) // 2
    x0 -= x0 % kit.GRID_NM
    y0 -= y0 % kit.GRID_NM
    rects = []
    for column in range(columns):
        for row in range(rows):
            x = x0 + column * pitch
            y = y0 + row * pitch
            rects.append(Rect(xy=[[x, y], [x + rules["size"], y + rules["size"]]],
                              layer=[cut, "drawing"]))
    for metal, (_, end) in ((bottom, rules["below"]), (top, rules["above"])):
        rects.append(Rect(xy=[[min(left, x0 - end), min(lower, y0 - end)],
                              [max(right, x0 + span_x + end), max(upper, y0 + span_y + end)]],
                          layer=[metal, "drawing"]))
    return rects


def _via_generate(bottom, top):
    cut = kit.CUTS[top]

    def generate(name=None, shape=None, pitch=np.array([0, 0]), transform="R0", params=None):
        params = params or {}
        size = kit.CUT_RULES[cut]["size"]
        end = max(kit.CUT_RULES[cut]["below"][1], kit.CUT_RULES[cut]["above"][1])
        half_x = params.get("width", size + 2 * end) // 2
        half_y = params.get("height", size + 2 * end) // 2
        rects = via_rects(cut, bottom, top, (-half_x, -half_y, half_x, half_y))
        elements = {f"R{index}": rect for index, rect in enumerate(rects)}
        return VirtualInstance(name=name, libname="lattx_via", cellname=f"via_{cut}",
                               xy=np.array([0, 0]), native_elements=elements,
                               shape=shape, pitch=pitch, unit_size=[0, 0], pins={},
                               transform=transform, params=params)
    return generate


def via(bottom, top):
    """Template of one via between adjacent metals."""
    generate = _via_generate(bottom, top)
    return UserDefinedTemplate(name=f"via_{bottom}_{top}",
                               bbox_func=lambda params: np.array([[0, 0], [0, 0]]),
                               pins_func=lambda params: {},
                               generate_func=generate)


def devices():
    """Every device template, by device name."""
    return {name: DeviceTemplate(name) for name in kit.DEVICES}
