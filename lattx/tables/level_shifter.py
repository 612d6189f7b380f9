"""Level shifter from vddl to vdd."""

from lattx import circuit, kit

# Input inverter in thin oxide on vddl (width um, length um)
INPUT_P = (0.8, 0.2)
INPUT_N = (0.4, 0.13)

# vdd side in thick oxide. A thin-oxide pull-down pair under cascodes leaked 13 to 21 nA
# per cell at ff_hot through its off side at 1.5 um, and 36 to 42 nA at 4 um, so the pair
# is thick oxide and needs no cascode.
PAIR_N = (8.0, 0.45)
LATCH_P = (0.7, 1.0)
LATCH_Q_P = (1.2, 0.8)
DEFAULT_N = (0.3, 40.0)
DEFAULT_P = (0.3, 40.0)
KEEP_Q_N = (0.3, 2.0)
KEEP_QB_N = (0.3, 2.0)
FIRST_P = (0.5, 0.4)
FIRST_N = (1.0, 0.45)
LAST_P = (2.0, 0.4)
LAST_N = (1.0, 0.45)

PORTS = [("in", "in"), ("out", "out"), ("vddl", "inout"), ("vdd", "inout"), ("vss", "inout")]
DEFAULTS = (None, "low", "high")


def level_shifter(name, drive=1, default=None):
    """Shifter whose last stage is drive times the unit; default is the output it settles
    to while vddl is absent (None leaves the latch to hold its state)."""
    if default not in DEFAULTS:
        raise kit.ParameterError("default", default, "must be None, 'low' or 'high'")
    drive = kit.count("drive", drive)
    build = circuit.Builder(name, PORTS, ["q", "qb"])

    # input inverter on vddl
    build.section("vddl")
    build.inverter("input", "in", "inb", INPUT_P, INPUT_N)

    # pull-down pair and cross-coupled latch on vdd
    build.section("vdd")
    build.column(build.pmos("MP_q", "q", "qb", "vdd", LATCH_Q_P, thick=True),
                 build.nmos("MN_reset", "q", "inb", "vss", PAIR_N, thick=True))
    build.column(build.pmos("MP_qb", "qb", "q", "vdd", LATCH_P, thick=True),
                 build.nmos("MN_set", "qb", "in", "vss", PAIR_N, thick=True))

    # output buffer
    last_p = (LAST_P[0] * drive, LAST_P[1])
    last_n = (LAST_N[0] * drive, LAST_N[1])
    first_p = (FIRST_P[0] * (1 + drive) / 2, FIRST_P[1])
    first_n = (FIRST_N[0] * (1 + drive) / 2, FIRST_N[1])
    build.inverter("first", "q", "out_b", first_p, first_n, thick=True)
    build.inverter("last", "out_b", "out", last_p, last_n, thick=True)

    # Weak pull-down and pull-up that agree with the idle state and decide the latch
    # while the pull-down pair is off. They stand last, so that the long devices keep
    # clear of the input, latch and output wiring.
    if default is not None:
        low, high = ("q", "qb") if default == "low" else ("qb", "q")
        build.column(build.pmos("MP_default", high, "vss", "vdd", DEFAULT_P, thick=True),
                     build.nmos("MN_default", low, "vdd", "vss", DEFAULT_N, thick=True))

    # Otherwise a cross-coupled pair holds either state without current; the unit has no
    # default and serves static inputs
    else:
        build.column(None, build.nmos("MN_keep_q", "q", "qb", "vss", KEEP_Q_N, thick=True))
        build.column(None, build.nmos("MN_keep_qb", "qb", "q", "vss", KEEP_QB_N, thick=True))
    return build.build()


# The unit serves the static code bits; the 4x cells drive the buffer tree with a, b and clamp
UNIT = level_shifter("level_shifter_unit")
DRIVE_4X = level_shifter("level_shifter_4x", drive=4, default="low")
DRIVE_4X_HIGH = level_shifter("level_shifter_4x_high", drive=4, default="high")
