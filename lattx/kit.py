"""SG13G2 process facts used by the generator."""

# GDS layer and datatype per (layer, purpose)
LAYERS = {
    ("Activ", "drawing"): (1, 0),
    ("GatPoly", "drawing"): (5, 0),
    ("Cont", "drawing"): (6, 0),
    ("nSD", "drawing"): (7, 0),
    ("Metal1", "drawing"): (8, 0),
    ("Metal1", "pin"): (8, 2),
    ("Metal1", "text"): (8, 25),
    ("pSD", "drawing"): (14, 0),
    ("Via1", "drawing"): (19, 0),
    ("Metal2", "drawing"): (10, 0),
    ("Metal2", "pin"): (10, 2),
    ("Metal2", "text"): (10, 25),
    ("Via2", "drawing"): (29, 0),
    ("Metal3", "drawing"): (30, 0),
    ("Metal3", "pin"): (30, 2),
    ("Metal3", "text"): (30, 25),
    ("NWell", "drawing"): (31, 0),
    ("ThickGateOx", "drawing"): (44, 0),
    ("Via3", "drawing"): (49, 0),
    ("Metal4", "drawing"): (50, 0),
    ("Metal4", "pin"): (50, 2),
    ("Metal4", "text"): (50, 25),
    ("Via4", "drawing"): (66, 0),
    ("Metal5", "drawing"): (67, 0),
    ("Metal5", "pin"): (67, 2),
    ("Metal5", "text"): (67, 25),
    ("TopVia1", "drawing"): (125, 0),
    ("TopMetal1", "drawing"): (126, 0),
    ("TopMetal1", "pin"): (126, 2),
    ("TopMetal1", "text"): (126, 25),
    ("prBoundary", "drawing"): (189, 4),
}

# Manufacturing grid and database unit, in nm
GRID_NM = 5
DBU_UM = 0.001

# Metal stack from Metal1 up, with the cut below each metal
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = {"Metal2": "Via1", "Metal3": "Via2", "Metal4": "Via3", "Metal5": "Via4",
        "TopMetal1": "TopVia1"}

# Width and space per metal, in nm
METAL_RULES = {
    "Metal1": {"width": 160, "space": 180},
    "Metal2": {"width": 200, "space": 210},
    "Metal3": {"width": 200, "space": 210},
    "Metal4": {"width": 200, "space": 210},
    "Metal5": {"width": 200, "space": 210},
    "TopMetal1": {"width": 1640, "space": 1640},
}

# Metal2 to Metal5 space beside a line over 0.39 um wide on a run of more than 1 um (Mn.e)
LINE_SPACE_NM = 240

# Wide-metal spacing: above 10 um of width the space grows to 0.6 um
WIDE_METAL_NM = 10000
WIDE_SPACE_NM = 600

# Cut size, space, enclosures (side, end) by the metals below and above, and the
# wider space of arrays with more than the given rows and columns, in nm
CUT_RULES = {
    "Cont": {"size": 160, "space": 180, "below": (70, 70), "above": (0, 50),
             "array": (4, 200)},
    "Via1": {"size": 190, "space": 220, "below": (10, 50), "above": (5, 50),
             "array": (3, 290)},
    "Via2": {"size": 190, "space": 220, "below": (5, 50), "above": (5, 50),
             "array": (3, 290)},
    "Via3": {"size": 190, "space": 220, "below": (5, 50), "above": (5, 50),
             "array": (3, 290)},
    "Via4": {"size": 190, "space": 220, "below": (5, 50), "above": (5, 50),
             "array": (3, 290)},
    "TopVia1": {"size": 420, "space": 420, "below": (100, 100), "above": (420, 420),
                "array": (None, 420)},
}

# Devices drawn by the SG13_dev PCells
DEVICES = {
    "sg13_hv_nmos": {"pcell": "nmosHV", "kind": "mos", "polarity": "n",
                     "lmin_nm": 450, "wmin_nm": 300},
    "sg13_hv_pmos": {"pcell": "pmosHV", "kind": "mos", "polarity": "p",
                     "lmin_nm": 400, "wmin_nm": 300},
    "sg13_lv_nmos": {"pcell": "nmos", "kind": "mos", "polarity": "n",
                     "lmin_nm": 130, "wmin_nm": 150},
    "sg13_lv_pmos": {"pcell": "pmos", "kind": "mos", "polarity": "p",
                     "lmin_nm": 130, "wmin_nm": 150},
    "rppd": {"pcell": "rppd", "kind": "res", "wmin_nm": 500, "lmin_nm": 500},
    "ptap1": {"pcell": "ptap1", "kind": "tap"},
    "ntap1": {"pcell": "ntap1", "kind": "tap"},
}


class ParameterError(ValueError):
    """A generator parameter the kit cannot draw."""

    def __init__(self, name, value, reason):
        self.name = name
        self.value = value
        super().__init__(f"parameter {name}={value!r}: {reason}")


def device(name):
    """Return the kit facts of a device, or stop on an unknown one."""
    if name not in DEVICES:
        known = ", ".join(sorted(DEVICES))
        raise ParameterError("device", name, f"not a device of ihp-sg13g2 ({known})")
    return DEVICES[name]


def count(name, value, least=1):
    """Check a whole-number count such as a number of fingers."""
    if isinstance(value, bool) or not isinstance(value, int):
        raise ParameterError(name, value, "must be a whole number")
    if value < least:
        raise ParameterError(name, value, f"must be {least} or more")
    return value


def length_nm(name, value_um, least_nm=None):
    """Convert a length in um to nm on the manufacturing grid."""
    if isinstance(value_um, bool) or not isinstance(value_um, (int, float)):
        raise ParameterError(name, value_um, "must be a number of um")
    nm = value_um * 1000.0
    if nm <= 0:
        raise ParameterError(name, value_um, "must be positive")
    rounded = round(nm)
    if abs(nm - rounded) > 1e-6 or rounded % GRID_NM:
        raise ParameterError(name, value_um, f"is off the {GRID_NM} nm manufacturing grid")
    if least_nm is not None and rounded < least_nm:
        raise ParameterError(name, value_um, f"is below the kit minimum of {least_nm / 1000:g} um")
    return int(rounded)


def mos(device_name, finger_width_um, length_um, fingers):
    """Check a MOS row and return its sizes in nm."""
    facts = device(device_name)
    if facts["kind"] != "mos":
        raise ParameterError("device", device_name, "is not a MOS device")
    fingers = count("fingers", fingers)
    width = length_nm("finger_width", finger_width_um, facts["wmin_nm"])
    length = length_nm("length", length_um, facts["lmin_nm"])
    return {"device": device_name, "pcell": facts["pcell"], "finger_width": width,
            "length": length, "fingers": fingers}


def um(nm):
    """Format nm as the PCell's um string."""
    return f"{nm / 1000:.3f}u"
