"""Level shifter from vddl to vdd."""

from lattx import circuit, kit

# Input side in thin oxide on vddl (width um, length um)
INPUT_P = (0.3, 0.13)
INPUT_N = (0.15, 0.13)
PAIR_N = (4.0, 0.13)

# vdd side in thick oxide; the cascodes take vddl on their gates
CASCODE_N = (8.0, 0.45)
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

    # input inverter and pull-down pair on vddl
    build.section("vddl")
    build.inverter("input", "in", "inb", INPUT_P, INPUT_N)
    build.column(None, build.nmos("MN_set", "set", "in", "vss", PAIR_N))
    build.column(None, build.nmos("MN_reset", "reset", "inb", "vss", PAIR_N))

    # cascodes, cross-coupled latch and default keeper on vdd
    build.section("vdd")
    build.column(build.pmos("MP_q", "q", "qb", "vdd", LATCH_Q_P, thick=True),
                 build.nmos("MN_cascode_reset", "q", "vddl", "reset", CASCODE_N, thick=True))
    build.column(build.pmos("MP_qb", "qb", "q", "vdd", LATCH_P, thick=True),
                 build.nmos("MN_cascode_set", "qb", "vddl", "set", CASCODE_N, thick=True))
    # weak pull-down and pull-up that agree with the idle state and decide the latch
    # while the cascodes are off
    if default is not None:
        low, high = ("q", "qb") if default == "low" else ("qb", "q")
        build.column(build.pmos("MP_default", high, "vss", "vdd", DEFAULT_P, thick=True),
                     build.nmos("MN_default", low, "vdd", "vss", DEFAULT_N, thick=True))

    # otherwise a cross-coupled pair holds either state without current; the unit has no
    # default and serves static inputs
    else:
        build.column(None, build.nmos("MN_keep_q", "q", "qb", "vss", KEEP_Q_N, thick=True))
        build.column(None, build.nmos("MN_keep_qb", "qb", "q", "vss", KEEP_QB_N, thick=True))

    # output buffer
    last_p = (LAST_P[0] * drive, LAST_P[1])
    last_n = (LAST_N[0] * drive, LAST_N[1])
    first_p = (FIRST_P[0] * (1 + drive) / 2, FIRST_P[1])
    first_n = (FIRST_N[0] * (1 + drive) / 2, FIRST_N[1])
    build.inverter("first", "q", "out_b", first_p, first_n, thick=True)
    build.inverter("last", "out_b", "out", last_p, last_n, thick=True)
    return build.build()
