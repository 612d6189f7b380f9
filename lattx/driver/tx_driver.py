"""Instances and nets of tx_driver."""

from dataclasses import dataclass, field

from lattx.tables import stages

NAME = "tx_driver"
CODE_BITS = stages.CODE_BITS
GROUP_SIZES = stages.GROUP_SIZES

PORTS = ([("carrier", "in"), ("en", "in")]
         + [(f"code{bit}", "in") for bit in range(CODE_BITS)]
         + [("outp", "out"), ("outn", "out"), ("vddl", "inout"), ("vdd", "inout"),
            ("vss", "inout")])

# The code sweep holds these re-timer outputs with sources, so they are top-level nets
LABELS = ["ena", "enb"]


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    nets: dict = field(hash=False)


def unit_name(group, index):
    """Unit instance of a binary group; group 1 follows code[0]."""
    return f"xunit_{group}_{index}"


def group_nets(group):
    return {pin: f"{pin}{group}" for pin in ("pu_p", "pd_p_b", "pu_n", "pd_n_b", "cl")}


def instances():
    found = [Instance("xretimer", "enable_retimer",
                      {"carrier": "carrier", "en": "en", "a": "a_l", "b": "b_l",
                       "clamp": "clamp_l", "ena": "ena", "enb": "enb", "vddl": "vddl",
                       "vss": "vss"})]

    # vddl to vdd: the phases and the clamp request in 4x shifters, the code bits in units
    for signal, cell in (("a", "level_shifter_4x"), ("b", "level_shifter_4x"),
                         ("clamp", "level_shifter_4x_high")):
        found.append(Instance(f"xshift_{signal}", cell,
                              {"in": f"{signal}_l", "out": signal, "vddl": "vddl",
                               "vdd": "vdd", "vss": "vss"}))
    for bit in range(CODE_BITS):
        found.append(Instance(f"xshift_code{bit}", "level_shifter_unit",
                              {"in": f"code{bit}", "out": f"code{bit}_h", "vddl": "vddl",
                               "vdd": "vdd", "vss": "vss"}))

    # buffer tree to the five group drivers
    tree = {port: port for port in stages.TREE_PORTS}
    tree.update({f"code{bit}": f"code{bit}_h" for bit in range(CODE_BITS)})
    found.append(Instance("xtree", "buffer_tree", tree))

    # group drivers and their units; the first group is always selected
    for group, units in enumerate(GROUP_SIZES):
        select = "vdd" if group == 0 else stages.tree_output("sel", group)
        driver = {"a": stages.tree_output("a", group), "b": stages.tree_output("b", group),
                  "clamp": stages.tree_output("clamp", group), "sel": select,
                  "vdd": "vdd", "vss": "vss"}
        driver.update(group_nets(group))
        found.append(Instance(f"xgroup_{group}", f"group_driver_{units}", driver))
        for index in range(units):
            unit = {"outp": "outp", "outn": "outn", "vdd": "vdd", "vss": "vss"}
            unit.update(group_nets(group))
            found.append(Instance(unit_name(group, index), "segment_unit_full", unit))
    return found
