"""Tapered inverter chain skewed for power-down."""

from lattx import kit
from lattx.primitives import draw, logic

# Channel lengths in um: the device that is on while idle is short, the one off is long
STRONG_NMOS_LENGTH = 0.45
STRONG_PMOS_LENGTH = 0.40
WEAK_NMOS_LENGTH = 0.6
WEAK_PMOS_LENGTH = 1.0


def _positive(name, value, least=0.0, inclusive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise kit.ParameterError(name, value, "must be a number")
    if value < least or (value == least and not inclusive):
        bound = "at least" if inclusive else "above"
        raise kit.ParameterError(name, value, f"must be {bound} {least:g}")
    return float(value)


def sizes(stages, taper, last_size, weak_ratio, pmos_ratio=3.0, idle_input="high",
          last_weak=None, max_finger_width=logic.MAX_FINGER_WIDTH):
    """Inverters of the chain, first stage first, with their idle input levels.

    Stage k of N drives last_size / taper ** (N - 1 - k) um of NMOS-equivalent width.
    """
    stages = kit.count("stages", stages)
    taper = _positive("taper", taper, 1.0, inclusive=True)
    kit.length_nm("last_size", last_size, kit.device(logic.NMOS)["wmin_nm"])
    weak_ratio = _positive("weak_ratio", weak_ratio)
    pmos_ratio = _positive("pmos_ratio", pmos_ratio)
    if idle_input not in ("high", "low"):
        raise kit.ParameterError("idle_input", idle_input, 'must be "high" or "low"')
    if last_weak is not None:
        kit.length_nm("last_weak", last_weak, kit.device(logic.NMOS)["wmin_nm"])
    kit.length_nm("max_finger_width", max_finger_width, kit.device(logic.NMOS)["wmin_nm"])

    chain = []
    high = idle_input == "high"
    for index in range(stages):
        size = last_size / taper ** (stages - 1 - index)
        weak = weak_ratio * size
        if index == stages - 1 and last_weak is not None:
            weak = last_weak
        elif high:
            weak *= pmos_ratio

        # the input high while idle turns the NMOS on and holds the PMOS off
        if high:
            nmos = logic.split(logic.NMOS, size, STRONG_NMOS_LENGTH, max_finger_width)
            pmos = logic.split(logic.PMOS, weak, WEAK_PMOS_LENGTH, max_finger_width)
        else:
            nmos = logic.split(logic.NMOS, weak, WEAK_NMOS_LENGTH, max_finger_width)
            pmos = logic.split(logic.PMOS, pmos_ratio * size, STRONG_PMOS_LENGTH,
                               max_finger_width)
        chain.append((logic.Inverter(pmos=pmos, nmos=nmos), "high" if high else "low"))
        high = not high
    return chain


def generate(name, stages, taper, last_size, weak_ratio, templates, grids, pmos_ratio=3.0,
             idle_input="high", last_weak=None, max_finger_width=logic.MAX_FINGER_WIDTH):
    """Draw the chain; ports in, out, vdd and vss."""
    chain = sizes(stages, taper, last_size, weak_ratio, pmos_ratio, idle_input, last_weak,
                  max_finger_width)
    block = logic.generate(name, [stage for stage, _ in chain], templates, grids)
    design = block.design

    # ports
    draw.pin(design, "Metal2", *block.pin(0, "in"), "in")
    draw.pin(design, "Metal2", *block.pin(len(chain) - 1, "out"), "out")
    for net, box in block.rails.items():
        draw.pin(design, "Metal3", *box, net)
    return design
