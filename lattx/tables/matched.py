"""Matched pair and current mirror of the receive VGA."""

from lattx import circuit, kit

# Unit devices in thin oxide (finger width um, length um, fingers)
PAIR_FINGER = (2.0, 0.5)
MIRROR_UNIT = (2.0, 1.0, 2)

PAIR_PORTS = [("da", "out"), ("db", "out"), ("ga", "in"), ("gb", "in"), ("s", "inout"),
              ("vss", "inout")]
MIRROR_PORTS = [("in", "in"), ("out", "out"), ("vss", "inout")]

# Orders of the units between the two dummies, by units per device of the pair and by
# output units per diode unit of the mirror
PAIR_ORDERS = {2: "ABBA", 4: "ABBABAAB"}
MIRROR_ORDERS = {1: "ODDO", 4: "OODOOOODOO"}

# Inner tie columns, after these columns of the row counted from the left dummy (0). They
# stand symmetric about the middle so that both devices see the same neighbours.
PAIR_TIES = {2: (), 4: (2, 4, 6)}
MIRROR_TIES = {1: (), 4: (5,)}


def centroids(order):
    """Mean position of each letter of a unit order."""
    places = {}
    for position, letter in enumerate(order):
        places.setdefault(letter, []).append(position)
    return {letter: sum(found) / len(found) for letter, found in places.items()}


def check_row(name, order, ties):
    """Stop on an order whose devices do not share one centroid, or on tie columns that are
    not symmetric about the middle of the row."""
    found = centroids(order)
    if len(set(found.values())) != 1:
        raise kit.ParameterError(f"{name}.order", order, f"is not common-centroid ({found})")
    last = len(order)
    if sorted(last - tie for tie in ties) != sorted(ties):
        raise kit.ParameterError(f"{name}.ties", ties, "are not symmetric about the middle")
    return order


def _row(name, ports, order, terminals, size, ties):
    """One NMOS row: a dummy, the units in order and a dummy. terminals maps each letter of
    the order to (device name stem, drain, gate, source)."""
    check_row(name, order, ties)
    width, length, fingers = size
    size = (width * fingers, length, fingers)
    build = circuit.Builder(name, ports)
    build.section(None, ties)

    # Dummies have every terminal on vss, so LVS drops them as shorted devices
    build.column(None, build.nmos("M_dummy_left", "vss", "vss", "vss", size))
    counts = {}
    for letter in order:
        stem, drain, gate, source = terminals[letter]
        counts[letter] = counts.get(letter, 0) + 1
        build.column(None, build.nmos(f"{stem}_{counts[letter]}", drain, gate, source, size))
    build.column(None, build.nmos("M_dummy_right", "vss", "vss", "vss", size))
    return build.build()


def matched_pair(name, units, fingers):
    """Devices A and B of units units each, every unit fingers fingers of PAIR_FINGER, with
    their sources common."""
    fingers = kit.count("fingers", fingers)
    if units not in PAIR_ORDERS:
        raise kit.ParameterError("units", units,
                                 f"has no order; known: {', '.join(map(str, PAIR_ORDERS))}")
    terminals = {"A": ("MA", "da", "ga", "s"), "B": ("MB", "db", "gb", "s")}
    return _row(name, PAIR_PORTS, PAIR_ORDERS[units], terminals, PAIR_FINGER + (fingers,),
                PAIR_TIES[units])


def current_mirror(name, ratio):
    """Diode of two units and an output of 2 * ratio units, all of MIRROR_UNIT."""
    if ratio not in MIRROR_ORDERS:
        raise kit.ParameterError("ratio", ratio,
                                 f"has no order; known: {', '.join(map(str, MIRROR_ORDERS))}")
    terminals = {"D": ("M_diode", "in", "in", "vss"), "O": ("M_out", "out", "in", "vss")}
    return _row(name, MIRROR_PORTS, MIRROR_ORDERS[ratio], terminals, MIRROR_UNIT,
                MIRROR_TIES[ratio])


PAIR_2X2 = matched_pair("matched_pair_2x2", 2, 2)
PAIR_4X8 = matched_pair("matched_pair_4x8", 4, 8)
MIRROR_1TO1 = current_mirror("current_mirror_1to1", 1)
MIRROR_1TO4 = current_mirror("current_mirror_1to4", 4)
