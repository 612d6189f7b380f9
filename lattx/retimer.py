"""Enable re-timer: the vddl control of the burst."""

from lattx import circuit

# Device sizes (width um, length um), thin oxide unless named thick
MIN_N = (0.15, 0.13)
MIN_P = (0.15, 0.13)
QUIET_P = (0.15, 0.3)
DELAY_N = (0.15, 0.13)
DELAY_P = (0.15, 0.5)
DRIVE_N = (0.15, 0.13)
DRIVE_P = (0.3, 0.13)
OUT_N = (0.3, 0.13)
OUT_P = (0.6, 0.3)
NOR_P = (0.3, 0.13)

# Clear delay: a long thick-oxide NMOS discharges the hold node and its capacitor
HOLD_CHARGE_P = (0.6, 0.45)
HOLD_DRAIN_N = (0.3, 40.0)
HOLD_CAP_N = (4.0, 4.0, 1)

PORTS = [("carrier", "in"), ("en", "in"), ("a", "out"), ("b", "out"), ("clamp", "out"),
         ("vddl", "inout"), ("vss", "inout")]
LABELS = ["ena", "enb", "clr", "hold", "ck", "ckb", "ena_db", "enb_db", "gck"]


def _flip_flop(build, tag, data, on, off, output, clear, output_net):
    """Master-slave flip-flop whose master is transparent while on is high; clear forces 0."""
    master, master_b, slave = f"{tag}_m", f"{tag}_mb", f"{tag}_s"
    build.transmission(f"{tag}_in", data, master, on, off, MIN_P, MIN_N)
    build.inverter(f"{tag}_mf", master, master_b, QUIET_P, MIN_N)
    build.inverter(f"{tag}_mk", master_b, f"{tag}_mk", QUIET_P, MIN_N)
    build.transmission(f"{tag}_mh", f"{tag}_mk", master, off, on, MIN_P, MIN_N)
    build.transmission(f"{tag}_pass", master_b, slave, off, on, MIN_P, MIN_N)
    build.nor2(f"{tag}_sf", slave, clear, output_net, QUIET_P, MIN_N)
    build.inverter(f"{tag}_sk", output_net, f"{tag}_sk", QUIET_P, MIN_N)
    build.transmission(f"{tag}_sh", f"{tag}_sk", slave, on, off, MIN_P, MIN_N)


def _delay(build, tag, source, output, stages=3):
    nets = [source] + [f"{tag}_{index}" for index in range(1, stages)] + [output]
    for index in range(stages):
        build.inverter(f"{tag}_{index}", nets[index], nets[index + 1], DELAY_P, DELAY_N)


def enable_retimer(name="enable_retimer"):
    build = circuit.Builder(name, PORTS, LABELS)
    build.section("vddl")

    # carrier input stage
    build.inverter("in_b", "carrier", "ckb", DRIVE_P, DRIVE_N)
    build.inverter("in", "ckb", "ck", DRIVE_P, DRIVE_N)

    # ena: en sampled on the falling carrier edge, ungated
    _flip_flop(build, "ffa", "en", "ck", "ckb", "ena", "clr", "ena")

    # enb clock gate, opened by ena or enb only
    build.nor2("either", "ena", "enb", "either_b", QUIET_P, MIN_N)
    build.inverter("either", "either_b", "either", QUIET_P, MIN_N)
    build.nand2("gate", "either", "ck", "gckb", MIN_P, MIN_N)
    build.inverter("gate", "gckb", "gck", MIN_P, MIN_N)

    # enb: ena sampled on the rising edge of the gated clock
    _flip_flop(build, "ffb", "ena", "gckb", "gck", "enb", "clr", "enb")

    # delayed copies that the phase gates read
    _delay(build, "dla", "ena", "ena_db")
    _delay(build, "dlb", "enb", "enb_db")

    # phases and clamp
    build.nor2("phase_a", "ena_db", "ckb", "ax", NOR_P, MIN_N)
    build.inverter("a1", "ax", "a_b", DRIVE_P, DRIVE_N)
    build.inverter("a2", "a_b", "a", OUT_P, OUT_N)
    build.nor2("phase_b", "enb_db", "ck", "bx", NOR_P, MIN_N)
    build.inverter("b1", "bx", "b_b", DRIVE_P, DRIVE_N)
    build.inverter("b2", "b_b", "b", OUT_P, OUT_N)
    build.nor2("clamp", "bx", "ena", "clamp", OUT_P, DRIVE_N)

    # asynchronous clear once en has been low for the hold time
    build.inverter("en_b", "en", "enl", QUIET_P, MIN_N)
    build.nor2("clear", "hold", "en", "clr", QUIET_P, MIN_N)
    build.section("vddl")
    build.column(build.pmos("MP_hold", "hold", "enl", "vddl", HOLD_CHARGE_P, thick=True),
                 build.nmos("MN_hold", "hold", "enl", "vss", HOLD_DRAIN_N, thick=True))
    build.column(None, build.nmos("MN_hold_cap", "vss", "hold", "vss", HOLD_CAP_N, thick=True))
    return build.build()
