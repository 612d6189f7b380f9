"""Gate stages of the segment unit and the group driver."""

import math
from dataclasses import dataclass, field, replace
from typing import ClassVar

# Widest drawn finger of a stage device, in um
MAX_FINGER_WIDTH = 40.0

# Channel lengths, in um: strong devices short, idle-off devices long
STRONG_N = 0.45
STRONG_P = 0.40
WEAK_N = 0.6
WEAK_P = 1.0


@dataclass(frozen=True)
class Mos:
    """One device: total width and length in um, split into equal fingers."""
    width: float
    length: float
    fingers: int = 1


@dataclass(frozen=True)
class Inverter:
    pmos: Mos
    nmos: Mos
    inputs: ClassVar[tuple] = ("in",)


@dataclass(frozen=True)
class Nand2:
    """Two-input NAND; inner names the input whose NMOS sits next to the output."""
    pmos_a: Mos
    pmos_b: Mos
    nmos_a: Mos
    nmos_b: Mos
    inner: str = "a"
    inputs: ClassVar[tuple] = ("a", "b")


@dataclass(frozen=True)
class Gate:
    """One stage of a table: its devices and the nets on its input pins and output.

    A Nand2's pin a is the input listed first (near), whose NMOS sits next to the output.
    """
    name: str
    stage: object
    inputs: dict = field(hash=False)
    output: str

    @property
    def nets(self):
        return dict(self.inputs, out=self.output)


def fingers(width):
    """Finger count of a device of the given total width."""
    return max(1, math.ceil(round(width / MAX_FINGER_WIDTH, 6)))


def mos(width, length):
    return Mos(width=width, length=length, fingers=fingers(width))


def inverter(name, source, output, pmos, nmos):
    return Gate(name, Inverter(pmos=mos(*pmos), nmos=mos(*nmos)), {"in": source}, output)


def nand2(name, near, far, output, pmos, nmos):
    """pmos and nmos list (width um, length um) of the near input first."""
    stage = Nand2(pmos_a=mos(*pmos[0]), pmos_b=mos(*pmos[1]), nmos_a=mos(*nmos[0]),
                        nmos_b=mos(*nmos[1]), inner="a")
    return Gate(name, stage, {"a": near, "b": far}, output)


def scaled(gates, factor):
    """The same gates with every width multiplied by a factor."""
    def grow(device):
        return mos(round(device.width * factor, 3), device.length)

    result = []
    for gate in gates:
        devices = {name: grow(getattr(gate.stage, name))
                   for name in gate.stage.__dataclass_fields__
                   if isinstance(getattr(gate.stage, name), Mos)}
        result.append(replace(gate, stage=replace(gate.stage, **devices)))
    return result


# Last stages of one full segment unit. Idle: pu_* low, pd_*_b high, cl high.
UNIT_FULL = [
    inverter("drive_pu_p", "pu_p", "gpu_p", (80.0, STRONG_P), (10.0, WEAK_N)),
    inverter("drive_pd_p", "pd_p_b", "gpd_p", (40.0, WEAK_P), (40.0, STRONG_N)),
    inverter("drive_pu_n", "pu_n", "gpu_n", (80.0, STRONG_P), (10.0, WEAK_N)),
    inverter("drive_pd_n", "pd_n_b", "gpd_n", (40.0, WEAK_P), (40.0, STRONG_N)),
    inverter("drive_cl", "cl", "gcl", (20.0, WEAK_P), (20.0, STRONG_N)),
]

# Quarter unit: a quarter of the bridge gates, and 0.44 of the clamp gates
UNIT_QUARTER = [
    inverter("drive_pu_p", "pu_p", "gpu_p", (20.0, STRONG_P), (1.0, WEAK_N)),
    inverter("drive_pd_p", "pd_p_b", "gpd_p", (10.0, WEAK_P), (15.0, STRONG_N)),
    inverter("drive_pu_n", "pu_n", "gpu_n", (20.0, STRONG_P), (1.0, WEAK_N)),
    inverter("drive_pd_n", "pd_n_b", "gpd_n", (10.0, WEAK_P), (15.0, STRONG_N)),
    inverter("drive_cl", "cl", "gcl", (9.0, WEAK_P), (9.0, STRONG_N)),
]

# Group driver for one unit; a group of n units scales every width by n.
# Idle: a, b low, clamp high; sel is the static code bit.
GROUP_PER_UNIT = [
    nand2("gate_a", "a", "sel", "na", [(10.0, STRONG_P), (2.0, STRONG_P)],
          [(6.0, WEAK_N), (6.0, STRONG_N)]),
    nand2("gate_b", "b", "sel", "nb", [(10.0, STRONG_P), (2.0, STRONG_P)],
          [(6.0, WEAK_N), (6.0, STRONG_N)]),
    inverter("invert_clamp", "clamp", "ncl", (4.0, WEAK_P), (8.0, STRONG_N)),
    inverter("delay_clamp_1", "ncl", "ncl_b", (8.0, STRONG_P), (1.0, WEAK_N)),
    inverter("delay_clamp_2", "ncl_b", "ncl_d", (1.0, WEAK_P), (10.0, STRONG_N)),
    inverter("pre_pu_p", "na", "pu_p", (6.0, WEAK_P), (10.0, STRONG_N)),
    nand2("pre_pd_p", "ncl_d", "na", "pd_p_b", [(20.0, STRONG_P), (20.0, STRONG_P)],
          [(2.5, WEAK_N), (10.0, STRONG_N)]),
    inverter("pre_pu_n", "nb", "pu_n", (6.0, WEAK_P), (10.0, STRONG_N)),
    nand2("pre_pd_n", "ncl_d", "nb", "pd_n_b", [(20.0, STRONG_P), (20.0, STRONG_P)],
          [(2.5, WEAK_N), (10.0, STRONG_N)]),
    inverter("pre_cl", "ncl", "cl", (4.0, STRONG_P), (4.0, WEAK_N)),
]


def group(units):
    """Stages of the group driver of a binary group of the given size."""
    return scaled(GROUP_PER_UNIT, units)


UNIT_PORTS = ["outp", "outn", "pu_p", "pd_p_b", "pu_n", "pd_n_b", "cl", "vdd", "vss"]
GROUP_PORTS = ["a", "b", "clamp", "sel", "pu_p", "pd_p_b", "pu_n", "pd_n_b", "cl", "vdd", "vss"]


# Buffer tree: a, b, clamp and the code bits from their level shifters to the five group
# drivers. The groups hold 1, 1, 2, 4 and 8 units; the first is always selected, and code
# bit i selects group i + 1.
GROUP_SIZES = (1, 1, 2, 4, 8)

# Idle: a, b low and clamp high. Each signal has a trunk inverter and one branch inverter a
# group, whose widths are per unit of the group, so that every branch has the same delay.
TREE_TRUNK = {
    "a": ((16.0, STRONG_P), (4.0, WEAK_N)),
    "b": ((16.0, STRONG_P), (4.0, WEAK_N)),
    "clamp": ((6.0, WEAK_P), (8.0, STRONG_N)),
}
TREE_BRANCH_PER_UNIT = {
    "a": ((2.0, WEAK_P), (4.0, STRONG_N)),
    "b": ((2.0, WEAK_P), (4.0, STRONG_N)),
    "clamp": ((8.0, STRONG_P), (2.0, WEAK_N)),
}
# The code bits are static, so both devices of each stage are long and narrow: either may
# hold the supply in power-down.
TREE_CODE = ((2.0, WEAK_P), (1.0, WEAK_N))
CODE_BITS = 4


def tree_output(signal, group):
    return f"{signal}{group}"


def buffer_tree():
    """Stages of the buffer tree, signal by signal, each trunk before its branches."""
    gates = []
    for signal, trunk in TREE_TRUNK.items():
        inner = f"{signal}_t"
        gates.append(inverter(f"trunk_{signal}", signal, inner, *trunk))
        (p_width, p_length), (n_width, n_length) = TREE_BRANCH_PER_UNIT[signal]
        for group, units in enumerate(GROUP_SIZES):
            gates.append(inverter(f"branch_{signal}{group}", inner, tree_output(signal, group),
                                  (round(p_width * units, 3), p_length),
                                  (round(n_width * units, 3), n_length)))
    for bit in range(CODE_BITS):
        inner = f"code{bit}_b"
        gates.append(inverter(f"code{bit}_first", f"code{bit}", inner, *TREE_CODE))
        gates.append(inverter(f"code{bit}_last", inner, tree_output("sel", bit + 1), *TREE_CODE))
    return gates


TREE_INPUTS = ["a", "b", "clamp"] + [f"code{bit}" for bit in range(CODE_BITS)]
TREE_OUTPUTS = ([tree_output(signal, group) for signal in TREE_TRUNK
                 for group in range(len(GROUP_SIZES))]
                + [tree_output("sel", bit + 1) for bit in range(CODE_BITS)])
TREE_PORTS = TREE_INPUTS + TREE_OUTPUTS + ["vdd", "vss"]
