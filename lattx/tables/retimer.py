"""Enable re-timer: the vddl control of the burst."""

from lattx import circuit

# Device sizes (width um, length um), thin oxide unless named thick
MIN_N = (0.15, 0.13)
MIN_P = (0.15, 0.13)
QUIET_P = (0.15, 0.3)
DELAY_N = (0.15, 0.13)
DELAY_P = (0.15, 0.5)
FIRST_P = (0.6, 0.13)
FIRST_N = (0.15, 0.13)
OUT_P = (0.6, 0.3)
OUT_N = (0.6, 0.13)
NOR_P = (0.8, 0.13)
NOR_N = (0.4, 0.13)
NAND_P = (0.6, 0.13)
NAND_N = (0.6, 0.13)
GATE_P = (0.6, 0.13)
GATE_HOLD_P = (0.15, 0.13)
GATE_N = (1.5, 0.13)
CLOSE_N = (0.15, 1.0)
KEEP_P = (0.15, 1.0)
WRITE_P = (0.3, 0.13)
KEEP_N = (0.15, 2.0)
CLAMP_P = (2.0, 0.13)
CLAMP_N = (0.3, 0.13)
CLEAR_P = (0.5, 0.13)

# Clear delay: a long thick-oxide NMOS discharges the hold node and its capacitor
HOLD_CHARGE_P = (0.6, 0.45)
HOLD_DRAIN_N = (0.3, 40.0)
HOLD_CAP_N = (2.6, 2.6, 1)

# ena and enb are ports so that the driver's code sweep can hold them from its top cell
PORTS = [("carrier", "in"), ("en", "in"), ("a", "out"), ("b", "out"), ("clamp", "out"),
         ("ena", "out"), ("enb", "out"), ("vddl", "inout"), ("vss", "inout")]
LABELS = ["clr", "hold", "gckb", "gck", "ena_db", "enb_d", "either"]


def _transmission_gates(build, tag, data, on, off):
    """The four transmission gates of a flip-flop whose master is transparent while on is
    high: input, master hold, slave input and slave hold."""
    build.transmission(f"{tag}_in", data, f"{tag}_m", on, off, MIN_P, MIN_N)
    build.transmission(f"{tag}_mh", f"{tag}_mk", f"{tag}_m", off, on, MIN_P, MIN_N)
    build.transmission(f"{tag}_pass", f"{tag}_mb", f"{tag}_s", off, on, MIN_P, MIN_N)
    build.transmission(f"{tag}_sh", f"{tag}_sk", f"{tag}_s", on, off, MIN_P, MIN_N)


def _flip_flop_stages(build, tag, clear, output):
    """Inverters of the master and the slave's NOR, which forces the output low on clear."""
    build.inverter(f"{tag}_mf", f"{tag}_m", f"{tag}_mb", QUIET_P, MIN_N)
    build.inverter(f"{tag}_mk", f"{tag}_mb", f"{tag}_mk", QUIET_P, MIN_N)
    build.nor2(f"{tag}_sf", f"{tag}_s", clear, output, QUIET_P, MIN_N)
    build.inverter(f"{tag}_sk", output, f"{tag}_sk", QUIET_P, MIN_N)


def _delay(build, tag, source, output, stages=3):
    nets = [source] + [f"{tag}_{index}" for index in range(1, stages)] + [output]
    for index in range(stages):
        build.inverter(f"{tag}_{index}", nets[index], nets[index + 1], DELAY_P, DELAY_N)


def _clamp_gate(build):
    """clamp = NOT (ena OR (gckb AND enb_d)), which is NOT ena AND NOT b, one stage after
    gckb. gckb sits on the well side and on vss."""
    build.column(build.pmos("MP_clamp_gckb", "clamp_top", "gckb", "vddl", CLAMP_P),
                 build.nmos("MN_clamp_gckb", "clamp_stack", "gckb", "vss", CLAMP_N))
    build.column(build.pmos("MP_clamp_enb_d", "clamp_top", "enb_d", "vddl", CLAMP_P),
                 build.nmos("MN_clamp_enb_d", "clamp", "enb_d", "clamp_stack", CLAMP_N))
    build.column(build.pmos("MP_clamp_ena", "clamp", "ena", "clamp_top", CLAMP_P),
                 build.nmos("MN_clamp_ena", "clamp", "ena", "vss", CLAMP_N))


def _sampling_flip_flop(build):
    """ena: en sampled on the falling carrier edge, clocked from the pin.

    Only the input and pass gates are clocked, and weak keepers hold the master and the
    slave, so that the carrier and the local ffa_ckb each drive two gates. ffa_ckb and the
    gates it drives form a compact clock group of their own, which keeps that net on a few
    micrometres of Metal1 and poly. With en low every node holds still while the carrier
    runs, and only ffa_ckb switches.
    """
    build.section("vddl", compact=True)
    build.column(build.pmos("MP_ffa_pass", "ffa_s", "carrier", "ffa_mb", WRITE_P),
                 build.nmos("MN_ffa_in", "ffa_m", "carrier", "en", MIN_N))
    build.inverter("ffa_ck", "carrier", "ffa_ckb", MIN_P, MIN_N)
    build.column(build.pmos("MP_ffa_in", "ffa_m", "ffa_ckb", "en", MIN_P),
                 build.nmos("MN_ffa_pass", "ffa_s", "ffa_ckb", "ffa_mb", MIN_N))

    # master and slave stages beside the group
    build.section("vddl")
    build.inverter("ffa_mk", "ffa_mb", "ffa_m", KEEP_P, KEEP_N)
    build.inverter("ffa_mf", "ffa_m", "ffa_mb", WRITE_P, MIN_N)
    build.inverter("ffa_sk", "ena", "ffa_s", KEEP_P, KEEP_N)
    build.nor2("ffa_sf", "ffa_s", "clr", "ena", QUIET_P, MIN_N)


def enable_retimer(name="enable_retimer"):
    build = circuit.Builder(name, PORTS, LABELS)

    # ena flip-flop at the carrier pin, then the clock gate's carrier devices
    _sampling_flip_flop(build)
    build.nand2("gate", "either", "carrier", "gckb", GATE_P, GATE_N, far_first=True,
                near_pmos=GATE_HOLD_P)

    # phase and clamp gates next to the gated copy gckb, which idles high
    build.nand2("phase_b", "enb_d", "gckb", "nb", NAND_P, NAND_N, far_first=True)
    build.inverter("b", "nb", "b", OUT_P, OUT_N)
    _clamp_gate(build)
    build.nor2("phase_a", "ena_db", "gckb", "ax", NOR_P, NOR_N, far_first=True)
    build.inverter("a1", "ax", "a_b", FIRST_P, FIRST_N)
    build.inverter("a2", "a_b", "a", OUT_P, OUT_N)

    # enb: ena sampled on the rising edge of the gated copy
    build.inverter("gck", "gckb", "gck", MIN_P, MIN_N)
    _transmission_gates(build, "ffb", "ena", "gckb", "gck")
    _flip_flop_stages(build, "ffb", "clr", "enb")

    # clock gate, opened by ena or the delayed enb that the b and clamp gates read; its slow
    # fall closes the copy well after those gates at the closing edge
    build.nor2("either", "enb_d", "ena", "either_b", QUIET_P, MIN_N)
    build.inverter("either", "either_b", "either", MIN_P, CLOSE_N)

    # delayed copies that the phase gates read
    _delay(build, "dla", "ena", "ena_db")
    _delay(build, "dlb", "enb", "enb_d", stages=2)

    # asynchronous clear once en has been low for the hold time
    build.inverter("en_b", "en", "enl", QUIET_P, MIN_N)
    build.nor2("clear", "hold", "en", "clr", CLEAR_P, MIN_N)
    build.section("vddl")
    build.column(build.pmos("MP_hold", "hold", "enl", "vddl", HOLD_CHARGE_P, thick=True),
                 build.nmos("MN_hold", "hold", "enl", "vss", HOLD_DRAIN_N, thick=True))
    build.column(None, build.nmos("MN_hold_cap", "vss", "hold", "vss", HOLD_CAP_N, thick=True))
    return build.build()


ENABLE_RETIMER = enable_retimer()
