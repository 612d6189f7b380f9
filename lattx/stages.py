"""Gate stages of the segment unit and the group driver."""

import math

# Widest drawn finger of a stage device, in um
MAX_FINGER = 40.0

# Channel lengths, in um: strong devices short, idle-off devices long
STRONG_N = 0.45
STRONG_P = 0.40
WEAK_N = 0.6
WEAK_P = 1.0


def stage(name, kind, inputs, output, pmos, nmos):
    """One static CMOS stage.

    pmos and nmos list (width um, length um) per input, in the order of inputs.
    For a NAND2 the first input's NMOS sits next to the output.
    """
    return {"name": name, "kind": kind, "inputs": tuple(inputs), "output": output,
            "pmos": [tuple(device) for device in pmos], "nmos": [tuple(device) for device in nmos]}


def inverter(name, source, output, pmos, nmos):
    return stage(name, "inv", (source,), output, [pmos], [nmos])


def nand2(name, near, far, output, pmos, nmos):
    return stage(name, "nand2", (near, far), output, pmos, nmos)


def fingers(width):
    """Finger count of a device of the given total width."""
    return max(1, math.ceil(round(width / MAX_FINGER, 6)))


def scaled(stages, factor):
    """The same stages with every width multiplied by a factor."""
    result = []
    for item in stages:
        copy = dict(item)
        copy["pmos"] = [(round(width * factor, 3), length) for width, length in item["pmos"]]
        copy["nmos"] = [(round(width * factor, 3), length) for width, length in item["nmos"]]
        result.append(copy)
    return result


# Last stages of one full segment unit. Idle: pu_* low, pd_*_b high, cl high.
UNIT_FULL = [
    inverter("drive_pu_p", "pu_p", "gpu_p", (80.0, STRONG_P), (10.0, WEAK_N)),
    inverter("drive_pd_p", "pd_p_b", "gpd_p", (40.0, WEAK_P), (30.0, STRONG_N)),
    inverter("drive_pu_n", "pu_n", "gpu_n", (80.0, STRONG_P), (10.0, WEAK_N)),
    inverter("drive_pd_n", "pd_n_b", "gpd_n", (40.0, WEAK_P), (30.0, STRONG_N)),
    inverter("drive_cl", "cl", "gcl", (20.0, WEAK_P), (20.0, STRONG_N)),
]

# Quarter unit: a quarter of the bridge gates, and 0.44 of the clamp gates
UNIT_QUARTER = [
    inverter("drive_pu_p", "pu_p", "gpu_p", (20.0, STRONG_P), (2.5, WEAK_N)),
    inverter("drive_pd_p", "pd_p_b", "gpd_p", (10.0, WEAK_P), (7.5, STRONG_N)),
    inverter("drive_pu_n", "pu_n", "gpu_n", (20.0, STRONG_P), (2.5, WEAK_N)),
    inverter("drive_pd_n", "pd_n_b", "gpd_n", (10.0, WEAK_P), (7.5, STRONG_N)),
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
    inverter("pre_pu_p", "na", "pu_p", (10.0, WEAK_P), (10.0, STRONG_N)),
    nand2("pre_pd_p", "ncl", "na", "pd_p_b", [(20.0, STRONG_P), (20.0, STRONG_P)],
          [(2.5, WEAK_N), (10.0, STRONG_N)]),
    inverter("pre_pu_n", "nb", "pu_n", (10.0, WEAK_P), (10.0, STRONG_N)),
    nand2("pre_pd_n", "ncl", "nb", "pd_n_b", [(20.0, STRONG_P), (20.0, STRONG_P)],
          [(2.5, WEAK_N), (10.0, STRONG_N)]),
    inverter("pre_cl", "ncl", "cl", (10.0, STRONG_P), (4.0, WEAK_N)),
]


def group(units):
    """Stages of the group driver of a binary group of the given size."""
    return scaled(GROUP_PER_UNIT, units)


UNIT_PORTS = ["outp", "outn", "pu_p", "pd_p_b", "pu_n", "pd_n_b", "cl", "vdd", "vss"]
GROUP_PORTS = ["a", "b", "clamp", "sel", "pu_p", "pd_p_b", "pu_n", "pd_n_b", "cl", "vdd", "vss"]
