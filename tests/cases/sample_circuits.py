"""Sample device tables for the transistor-level cell generator."""

import random

from lattx.circuit import Circuit, Device, Section

LV_N = "sg13_lv_nmos"
LV_P = "sg13_lv_pmos"
HV_N = "sg13_hv_nmos"
HV_P = "sg13_hv_pmos"


def nmos(name, drain, gate, source, width, length=0.13, fingers=1, model=LV_N):
    return Device(name, model, drain, gate, source, "vss", width, length, fingers)


def pmos(name, drain, gate, source, width, length=0.13, fingers=1, model=LV_P, well="vddl"):
    return Device(name, model, drain, gate, source, well, width, length, fingers)


# Static D-latch with an asynchronous clear: transparent while ck is high
LATCH = Circuit(
    name="sample_latch",
    ports=(("d", "in"), ("ck", "in"), ("ckb", "in"), ("clr", "in"), ("q", "out"),
           ("vddl", "inout"), ("vss", "inout")),
    devices=(
        nmos("tg_in_n", "m", "ck", "d", 0.3),
        pmos("tg_in_p", "m", "ckb", "d", 0.3),
        pmos("nor_p_m", "pm", "m", "vddl", 0.5),
        pmos("nor_p_clr", "qb", "clr", "pm", 0.5),
        nmos("nor_n_m", "qb", "m", "vss", 0.3),
        nmos("nor_n_clr", "qb", "clr", "vss", 0.15),
        nmos("tg_fb_n", "m", "ckb", "q", 0.15),
        pmos("tg_fb_p", "m", "ck", "q", 0.15, length=0.3),
        pmos("inv_p", "q", "qb", "vddl", 0.5, length=0.2),
        nmos("inv_n", "q", "qb", "vss", 0.3),
    ),
    sections=(Section("vddl", (("tg_in_p", "tg_in_n"), ("nor_p_m", "nor_n_m"),
                               ("nor_p_clr", "nor_n_clr"), ("tg_fb_p", "tg_fb_n"),
                               ("inv_p", "inv_n"))),),
    labels=("m", "qb"),
)

# NOR2, NAND2, NAND3 and a two-finger inverter in a chain
GATES = Circuit(
    name="sample_gates",
    ports=(("a", "in"), ("b", "in"), ("c", "in"), ("d", "in"), ("e", "in"), ("out", "out"),
           ("vddl", "inout"), ("vss", "inout")),
    devices=(
        pmos("nor_p_a", "nor_mid", "a", "vddl", 0.5, 0.2),
        pmos("nor_p_b", "n1", "b", "nor_mid", 0.5, 0.2),
        nmos("nor_n_a", "n1", "a", "vss", 0.3),
        nmos("nor_n_b", "n1", "b", "vss", 0.3),
        pmos("nand2_p_a", "n2", "n1", "vddl", 0.3),
        pmos("nand2_p_b", "n2", "c", "vddl", 0.3),
        nmos("nand2_n_a", "n2", "n1", "nand2_mid", 0.4),
        nmos("nand2_n_b", "nand2_mid", "c", "vss", 0.4),
        pmos("nand3_p_a", "n3", "n2", "vddl", 0.3),
        pmos("nand3_p_b", "n3", "d", "vddl", 0.3),
        pmos("nand3_p_c", "n3", "e", "vddl", 0.3),
        nmos("nand3_n_a", "n3", "n2", "nand3_mid1", 0.5),
        nmos("nand3_n_b", "nand3_mid1", "d", "nand3_mid2", 0.5),
        nmos("nand3_n_c", "nand3_mid2", "e", "vss", 0.5),
        pmos("inv_p", "out", "n3", "vddl", 2.0, fingers=2),
        nmos("inv_n", "out", "n3", "vss", 2.0, fingers=2),
    ),
    sections=(Section("vddl", (("nor_p_a", "nor_n_a"), ("nor_p_b", "nor_n_b"),
                               ("nand2_p_a", "nand2_n_a"), ("nand2_p_b", "nand2_n_b"),
                               ("nand3_p_a", "nand3_n_a"), ("nand3_p_b", "nand3_n_b"),
                               ("nand3_p_c", "nand3_n_c"), ("inv_p", "inv_n"))),),
    labels=("n1", "n2", "n3"),
)

# Level shifter from vddl to vdd: thin input stage, thick cascoded latch and output inverter
SHIFTER = Circuit(
    name="sample_shifter",
    ports=(("in", "in"), ("out", "out"), ("vddl", "inout"), ("vdd", "inout"),
           ("vss", "inout")),
    devices=(
        pmos("inv_p", "inb", "in", "vddl", 0.5),
        nmos("inv_n", "inb", "in", "vss", 0.3),
        nmos("in_n", "x1", "in", "vss", 2.0),
        nmos("inb_n", "x2", "inb", "vss", 2.0),
        nmos("casc_1", "nb_out", "vddl", "x1", 2.0, 0.45, model=HV_N),
        nmos("casc_2", "n_out", "vddl", "x2", 2.0, 0.45, model=HV_N),
        pmos("latch_1", "nb_out", "n_out", "vdd", 1.0, 1.0, model=HV_P, well="vdd"),
        pmos("latch_2", "n_out", "nb_out", "vdd", 1.0, 1.0, model=HV_P, well="vdd"),
        nmos("weak", "n_out", "vdd", "vss", 0.3, 4.0, model=HV_N),
        pmos("out_p", "out", "nb_out", "vdd", 8.0, 0.4, fingers=2, model=HV_P, well="vdd"),
        nmos("out_n", "out", "nb_out", "vss", 4.0, 0.45, model=HV_N),
    ),
    sections=(Section("vddl", (("inv_p", "inv_n"), (None, "in_n"), (None, "inb_n"))),
              Section("vdd", (("latch_1", "casc_1"), ("latch_2", "casc_2"), (None, "weak"),
                              ("out_p", "out_n")))),
    labels=("nb_out", "n_out"),
)

# Corner cases of the generator rather than a circuit: two vddl wells apart, odd and many
# fingers, a PMOS listed with its drain on the well, NMOS gates on vss and on vdd, a thick
# PMOS fed from vddl, a MOS capacitor on vdd and a section long enough for an inner tie slot
MIXED = Circuit(
    name="sample_mixed",
    ports=(("a", "in"), ("out", "out"), ("vddl", "inout"), ("vdd", "inout"),
           ("vss", "inout")),
    devices=(
        pmos("inv_p", "y", "a", "vddl", 0.9, fingers=3),
        nmos("inv_n", "y", "a", "vss", 0.6, fingers=3),
        pmos("swap_p", "vddl", "y", "z", 0.5),
        nmos("off_n", "z", "vss", "vss", 0.15),
        pmos("low_p", "w", "z", "vddl", 1.0, 0.4, model=HV_P, well="vdd"),
        nmos("hv_n", "w", "y", "vss", 1.0, 0.45, model=HV_N),
        nmos("cap_n", "vdd", "w", "vdd", 2.0, 1.0, model=HV_N),
        pmos("buf_p", "v", "w", "vddl", 30.0, fingers=30),
        nmos("buf_n", "v", "w", "vss", 15.0, fingers=30),
        pmos("out_p", "out", "v", "vddl", 30.0, fingers=30),
        nmos("out_n", "out", "v", "vss", 15.0, fingers=30),
    ),
    sections=(Section("vddl", (("inv_p", "inv_n"), ("swap_p", "off_n"))),
              Section("vdd", (("low_p", "hv_n"), (None, "cap_n"))),
              Section("vddl", (("buf_p", "buf_n"), ("out_p", "out_n")))),
    labels=("y", "z", "w"),
)

# Adjacent sections on one well: thin and thick oxide on vddl, then two thick sections on vdd
OXIDES = Circuit(
    name="sample_oxides",
    ports=(("in", "in"), ("out", "out"), ("vddl", "inout"), ("vdd", "inout"),
           ("vss", "inout")),
    devices=(
        pmos("thin_p", "n1", "in", "vddl", 0.5),
        nmos("thin_n", "n1", "in", "vss", 0.3),
        pmos("thick_p", "n2", "n1", "vddl", 0.6, 0.4, model=HV_P),
        nmos("thick_n", "n2", "n1", "vss", 0.3, 0.45, model=HV_N),
        pmos("back_p", "n3", "n2", "vddl", 0.5),
        nmos("back_n", "n3", "n2", "vss", 0.3),
        pmos("hv_p", "n4", "n3", "vdd", 1.0, 0.4, model=HV_P, well="vdd"),
        nmos("hv_n", "n4", "n3", "vss", 0.5, 0.45, model=HV_N),
        pmos("last_p", "out", "n4", "vdd", 2.0, 0.4, model=HV_P, well="vdd"),
        nmos("last_n", "out", "n4", "vss", 1.0, 0.45, model=HV_N),
    ),
    sections=(Section("vddl", (("thin_p", "thin_n"),)),
              Section("vddl", (("thick_p", "thick_n"),)),
              Section("vddl", (("back_p", "back_n"),)),
              Section("vdd", (("hv_p", "hv_n"),)),
              Section("vdd", (("last_p", "last_n"),))),
)

SAMPLES = {circuit.name: circuit for circuit in (LATCH, GATES, SHIFTER, MIXED, OXIDES)}

# Compact clock group: a latch pair clocked by ck and a local ckb, then its inverters
CLOCK_GROUP = Circuit(
    name="sample_clock_group",
    ports=(("ck", "in"), ("d", "in"), ("q", "out"), ("vddl", "inout"), ("vss", "inout")),
    devices=(
        pmos("pass_p", "s", "ck", "mb", 0.3),
        nmos("in_n", "m", "ck", "d", 0.15),
        pmos("clock_p", "ckb", "ck", "vddl", 0.15),
        nmos("clock_n", "ckb", "ck", "vss", 0.15),
        pmos("in_p", "m", "ckb", "d", 0.15),
        nmos("pass_n", "s", "ckb", "mb", 0.15),
        pmos("master_p", "mb", "m", "vddl", 0.3),
        nmos("master_n", "mb", "m", "vss", 0.15),
        pmos("slave_p", "q", "s", "vddl", 0.3),
        nmos("slave_n", "q", "s", "vss", 0.15),
    ),
    sections=(Section("vddl", (("pass_p", "in_n"), ("clock_p", "clock_n"), ("in_p", "pass_n")),
                      compact=True),
              Section("vddl", (("master_p", "master_n"), ("slave_p", "slave_n")))),
    labels=("m", "s"),
)

# Tables drawn with the generator's compact group, whose layout needs the kit's devices
COMPACT = {CLOCK_GROUP.name: CLOCK_GROUP}


# Section layouts of the random tables, as (well, thick)
RANDOM_SECTIONS = ([("vddl", False)], [("vddl", False), ("vdd", True)],
                   [("vdd", True), ("vddl", False), ("vddl", True)],
                   [("vddl", False), ("vdd", True), ("vddl", False)])


def random_circuit(seed):
    """Table of random columns over eight signal nets and the three supplies, with some
    sources and drains on supplies, some gates on supplies and random ports and labels."""
    chance = random.Random(seed)
    signals = [f"s{index}" for index in range(8)]
    supplies = ["vss", "vddl", "vdd"]
    devices = []
    sections = []
    for well, thick in chance.choice(RANDOM_SECTIONS):
        columns = []
        for _ in range(chance.randint(1, 5)):
            pair = []
            for polarity in "pn":
                if chance.random() < 0.15:
                    pair.append(None)
                    continue
                supply = "vss" if polarity == "n" else well
                gate = chance.choice(signals + supplies if chance.random() < 0.2 else signals)
                drain = chance.choice(signals + ([supply] if chance.random() < 0.2 else []))
                source = supply if chance.random() < 0.5 else chance.choice(signals + supplies)
                fingers = chance.choice([1, 1, 2, 3])
                kind = "hv" if thick else "lv"
                model = f"sg13_{kind}_{polarity}mos"
                length = chance.choice([0.45, 0.5, 1.0] if thick else [0.13, 0.13, 0.2, 0.3])
                finger = chance.choice([0.3, 0.5, 1.0, 2.0] if thick else
                                       [0.15, 0.2, 0.3, 0.5, 1.0])
                name = f"m{len(devices)}"
                devices.append(Device(name, model, drain, gate, source, supply,
                                      round(finger * fingers, 3), length, fingers))
                pair.append(name)
            if pair != [None, None]:
                columns.append(tuple(pair))
        if not any(pmos for pmos, _ in columns):
            name = f"m{len(devices)}"
            devices.append(Device(name, f"sg13_{'hv' if thick else 'lv'}_pmos", "s0", "s1", well,
                                  well, 0.5, 0.45 if thick else 0.13))
            columns.append((name, None))
        sections.append(Section(well, tuple(columns)))
    nets = list(dict.fromkeys(net for device in devices
                              for net in (device.drain, device.gate, device.source, device.bulk)))
    ports = tuple((net, "inout") for net in nets if net in supplies or chance.random() < 0.4)
    labels = tuple(net for net in nets if net not in dict(ports) and chance.random() < 0.5)
    return Circuit(name=f"random_{seed}", ports=ports, devices=tuple(devices),
                   sections=tuple(sections), labels=labels)
