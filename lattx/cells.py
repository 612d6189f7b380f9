"""The cells lattx builds, with their sizes."""

from lattx.tables import level_shifter, matched, retimer, stages
from lattx.primitives import buffer_tree, chain, cmos_cell, group_driver, output_leg, segment_unit
from lattx.primitives import taps, transistor_row

CELLS = {
    "hv_nmos_row_2": (transistor_row.generate,
                      {"device": "sg13_hv_nmos", "fingers": 2, "finger_width": 2.0,
                       "length": 0.45}),
    "hv_nmos_row_16": (transistor_row.generate,
                       {"device": "sg13_hv_nmos", "fingers": 16, "finger_width": 2.0,
                        "length": 0.45}),
    "hv_pmos_row_2": (transistor_row.generate,
                      {"device": "sg13_hv_pmos", "fingers": 2, "finger_width": 2.0,
                       "length": 0.45}),
    "hv_pmos_row_16": (transistor_row.generate,
                       {"device": "sg13_hv_pmos", "fingers": 16, "finger_width": 2.0,
                        "length": 0.45}),
    "lv_nmos_row_2": (transistor_row.generate,
                      {"device": "sg13_lv_nmos", "fingers": 2, "finger_width": 1.0,
                       "length": 0.13}),
    "lv_nmos_row_16": (transistor_row.generate,
                       {"device": "sg13_lv_nmos", "fingers": 16, "finger_width": 1.0,
                        "length": 0.13}),
    "lv_pmos_row_2": (transistor_row.generate,
                      {"device": "sg13_lv_pmos", "fingers": 2, "finger_width": 1.0,
                       "length": 0.13}),
    "lv_pmos_row_16": (transistor_row.generate,
                       {"device": "sg13_lv_pmos", "fingers": 16, "finger_width": 1.0,
                        "length": 0.13}),
}

# Tap rows of 4 and 32 contacts, and guard rings by the size of their hole in um
for _kind, _prefix in (("substrate", "substrate_tap_row"), ("nwell", "well_tap_row")):
    for _contacts in (4, 32):
        CELLS[f"{_prefix}_{_contacts}"] = (taps.tap_row, {"kind": _kind, "contacts": _contacts})
for _kind in ("substrate", "nwell"):
    for _width, _height in ((10, 10), (60, 30)):
        CELLS[f"{_kind}_guard_ring_{_width}x{_height}"] = (
            taps.guard_ring, {"kind": _kind, "inside_width": float(_width),
                              "inside_height": float(_height)})

# Leg sizing: wide fingers, one ballast per slice of two fingers
CELLS["output_leg_quarter"] = (output_leg.generate,
                               {"slices": 2, "pullup_width": 60.0, "pullup_length": 0.4,
                                "pulldown_width": 40.0, "pulldown_length": 0.8,
                                "ballast_width": 21.0, "ballast_length": 10.1,
                                "clamp_fingers": 2, "clamp_width": 40.0, "clamp_length": 0.45})
CELLS["output_leg_full"] = (output_leg.generate,
                            {"slices": 4, "pullup_width": 120.0, "pullup_length": 0.4,
                             "pulldown_width": 66.0, "pulldown_length": 0.8,
                             "ballast_width": 54.0, "ballast_length": 13.06,
                             "clamp_fingers": 4, "clamp_width": 45.0, "clamp_length": 0.45})

# Working sizes of the chain test cells
CHAINS = {
    "tapered_chain_3": {"stages": 3, "taper": 4, "last_size": 20, "weak_ratio": 0.25,
                        "idle_input": "high", "last_weak": 20.0},
    "tapered_chain_5": {"stages": 5, "taper": 3, "last_size": 40, "weak_ratio": 0.25,
                        "idle_input": "high", "last_weak": 60.0},
}
for _name, _params in CHAINS.items():
    CELLS[_name] = (chain.generate, _params)

# Group drivers of the binary groups of 1, 2, 4 and 8 units
GROUPS = {"group_driver_1": 1, "group_driver_2": 2, "group_driver_4": 4, "group_driver_8": 8}
for _name, _units in GROUPS.items():
    CELLS[_name] = (group_driver.generate, {"gates": stages.group(_units),
                                            "ports": stages.GROUP_PORTS})

# The buffer tree from the level shifters to the five group drivers
TREES = {"buffer_tree": stages.buffer_tree}
CELLS["buffer_tree"] = (buffer_tree.generate, {"gates": stages.buffer_tree(),
                                                "ports": stages.TREE_PORTS})

# Segment units: the leg each holds and its last gate stages
UNITS = {"segment_unit_full": ("output_leg_full", stages.UNIT_FULL),
         "segment_unit_quarter": ("output_leg_quarter", stages.UNIT_QUARTER)}
for _name, (_leg, _gates) in UNITS.items():
    CELLS[_name] = (segment_unit.generate, {"leg": CELLS[_leg][1], "gates": _gates})

# Transistor-level cells, each a circuit.Circuit drawn by cmos_cell
CIRCUITS = {circuit.name: circuit for circuit in (
    retimer.ENABLE_RETIMER, level_shifter.UNIT, level_shifter.DRIVE_4X,
    level_shifter.DRIVE_4X_HIGH, matched.PAIR_2X2, matched.PAIR_4X8, matched.MIRROR_1TO1,
    matched.MIRROR_1TO4)}
for _name, _circuit in CIRCUITS.items():
    CELLS[_name] = (cmos_cell.generate, {"circuit": _circuit})
