"""Device tables of the re-timer and the level shifters."""

import pytest

from lattx import circuit, kit
from lattx.tables import level_shifter, retimer


def devices_by_name(table):
    return {device.name: device for device in table.devices}


def columns_of(table):
    return [column for section in table.sections for column in section.columns]


def test_nor2_puts_far_input_on_the_supply():
    build = circuit.Builder("nor", [("a", "in"), ("b", "in"), ("y", "out")])
    build.section("vddl")
    build.nor2("g", "a", "b", "y", (0.3, 0.13), (0.15, 0.13))
    table = devices_by_name(build.build())
    print("devices:", sorted(table))
    assert table["MP_g_b"].source == "vddl" and table["MP_g_b"].drain == "g_stack"
    assert table["MP_g_a"].source == "g_stack" and table["MP_g_a"].drain == "y"
    assert {table["MN_g_a"].source, table["MN_g_b"].source} == {"vss"}


def test_nand2_puts_far_input_on_vss():
    build = circuit.Builder("nand", [("a", "in"), ("b", "in"), ("y", "out")])
    build.section("vddl")
    build.nand2("g", "a", "b", "y", (0.3, 0.13), (0.15, 0.13))
    table = devices_by_name(build.build())
    assert table["MN_g_b"].source == "vss" and table["MN_g_b"].drain == "g_stack"
    assert table["MN_g_a"].drain == "y"


@pytest.mark.parametrize("far_first, order", [(False, ["MP_g_a", "MP_g_b"]),
                                               (True, ["MP_g_b", "MP_g_a"])])
def test_far_first_swaps_the_columns(far_first, order):
    build = circuit.Builder("nor", [("a", "in"), ("b", "in"), ("y", "out")])
    build.section("vddl")
    build.nor2("g", "a", "b", "y", (0.3, 0.13), (0.15, 0.13), far_first=far_first)
    assert [pmos for pmos, _ in columns_of(build.build())] == order


def test_spice_lists_every_device_in_port_order():
    text = circuit.spice(level_shifter.DRIVE_4X)
    lines = text.splitlines()
    assert lines[0] == ".subckt level_shifter_4x in out vddl vdd vss"
    assert len(lines) == len(level_shifter.DRIVE_4X.devices) + 2


@pytest.mark.parametrize("default, low_node", [("low", "q"), ("high", "qb")])
def test_keepers_follow_the_default(default, low_node):
    table = devices_by_name(level_shifter.level_shifter("x", 4, default))
    high_node = "qb" if low_node == "q" else "q"
    print("keepers:", table["MN_default"], table["MP_default"])
    assert table["MN_default"].drain == low_node and table["MN_default"].gate == "vdd"
    assert table["MP_default"].drain == high_node and table["MP_default"].gate == "vss"


def test_unit_shifter_holds_without_keepers():
    table = devices_by_name(level_shifter.UNIT)
    assert "MN_default" not in table and "MP_default" not in table
    assert table["MN_keep_q"].gate == "qb" and table["MN_keep_qb"].gate == "q"


def test_drive_scales_the_last_stage_only():
    unit = devices_by_name(level_shifter.level_shifter("u", 1, "low"))
    four = devices_by_name(level_shifter.level_shifter("f", 4, "low"))
    assert four["MP_last"].width == pytest.approx(4 * unit["MP_last"].width)
    assert four["MN_last"].width == pytest.approx(4 * unit["MN_last"].width)
    assert four["MN_set"].width == unit["MN_set"].width


@pytest.mark.parametrize("default, drive", [("middle", 1), ("low", 0), ("low", 1.5)])
def test_bad_shifter_parameters_stop(default, drive):
    with pytest.raises(kit.ParameterError):
        level_shifter.level_shifter("bad", drive, default)


def test_only_the_ena_flip_flop_and_the_clock_gate_take_the_carrier():
    # Every gate on the carrier or the local ffa_ckb switches in power-down; an addition
    # must be deliberate.
    table = retimer.ENABLE_RETIMER
    clocked = sorted(device.name for device in table.devices
                     if device.gate in ("carrier", "ffa_ckb"))
    print("carrier loads:", clocked)
    assert clocked == sorted([
        "MP_ffa_ck", "MN_ffa_ck", "MP_ffa_in", "MN_ffa_in", "MP_ffa_pass", "MN_ffa_pass",
        "MP_gate_carrier", "MN_gate_carrier"])


def test_ffa_ckb_stays_in_the_compact_group():
    table = retimer.ENABLE_RETIMER
    compact = [section for section in table.sections if section.compact]
    print("compact sections:", compact)
    assert len(compact) == 1
    inside = {name for pair in compact[0].columns for name in pair}
    users = {device.name for device in table.devices
             if "ffa_ckb" in (device.gate, device.source, device.drain)}
    assert users <= inside


def test_gated_copy_devices_sit_on_the_rails():
    table = devices_by_name(retimer.ENABLE_RETIMER)
    for name in ("MP_phase_a_gckb", "MP_clamp_gckb", "MP_gate_carrier"):
        assert table[name].source == "vddl", name
    for name in ("MN_phase_b_gckb", "MN_gate_carrier", "MN_clamp_gckb"):
        assert table[name].source == "vss", name


def test_gates_after_the_ena_flip_flop_read_the_gated_copy():
    table = retimer.ENABLE_RETIMER
    readers = sorted(device.name for device in table.devices if device.gate == "gckb")
    print("gckb readers:", readers)
    assert {name.rsplit("_", 1)[0] for name in readers if name.endswith("_gckb")} == {
        "MP_phase_a", "MN_phase_a", "MP_phase_b", "MN_phase_b", "MP_clamp", "MN_clamp"}


def test_clock_gate_closes_on_the_net_the_b_and_clamp_gates_read():
    # The copy must close after the b and clamp gates at the closing edge, so it is opened
    # by ena or the very enb_d that they read, never by enb itself.
    table = devices_by_name(retimer.ENABLE_RETIMER)
    either = {table[name].gate for name in ("MP_either_enb_d", "MP_either_ena")}
    assert either == {"enb_d", "ena"}
    assert table["MN_phase_b_enb_d"].gate == "enb_d"
    assert table["MN_clamp_enb_d"].gate == "enb_d"
    assert table["MN_gate_either"].gate == "either"


def test_enb_clock_gate_never_sees_en():
    table = retimer.ENABLE_RETIMER
    gate_inputs = {device.gate for device in table.devices if device.name.startswith(
        ("MP_gate", "MN_gate", "MP_either", "MN_either"))}
    assert "en" not in gate_inputs and "enl" not in gate_inputs


def test_retimer_labels_are_nets():
    table = retimer.ENABLE_RETIMER
    assert set(retimer.LABELS) <= set(table.nets)
    assert [net for net, _ in table.ports] == ["carrier", "en", "a", "b", "clamp", "ena",
                                                "enb", "vddl", "vss"]


def test_window_bench_holds_its_generated_enable():
    import importlib.util
    import os
    from conftest import ROOT
    path = os.path.join(ROOT, "benches", "retimer_window.py")
    spec = importlib.util.spec_from_file_location("retimer_window", path)
    window = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(window)
    with open(os.path.join(ROOT, "benches", "retimer_window.sp")) as handle:
        deck = handle.read()
    assert window.source() in deck

    # 32 distinct phases within one period, four of them 0.15 ns from a sampling edge
    phases = window.phases()
    print("phases (ns):", [round(phase * 1e9, 3) for phase in phases])
    assert len(set(phases)) == 32 and all(0 <= phase < window.PERIOD for phase in phases)
    edges = (window.RISING, window.FALLING, window.RISING + window.PERIOD)
    close = [phase for phase in phases
             if min(abs(phase - edge) for edge in edges) <= 0.2e-9]
    assert len(close) == 4

    # one window of 3 whole periods at each phase, in order, then one of 48
    windows = window.windows()
    periods = [round((fall - rise) / window.PERIOD, 6) for rise, fall in windows]
    print("periods high:", periods)
    assert periods == [3] * 32 + [48]
    starts = [(rise - window.START) % window.PERIOD for rise, _ in windows[:32]]
    assert starts == pytest.approx(phases, abs=1e-15)

    # en low long enough to stop a burst, too short for the clear of at least 200 ns
    lows = [later[0] - earlier[1] for earlier, later in zip(windows, windows[1:])]
    print("low between windows (ns):", round(min(lows) * 1e9, 3), "to",
          round(max(lows) * 1e9, 3))
    assert all(1.5 * window.PERIOD < low < 200e-9 for low in lows)

    # each burst, from en rising to 1.5 periods after it falls, inside a counted window
    with open(os.path.join(ROOT, "signoff", "primitives.toml")) as handle:
        config = handle.read()
    bounds = []
    for group in window.counted():
        print("counted:", group)
        assert f"--windows {group}" in config
        _, start, pitch, count = group.split(":")
        bounds += [(float(start) + index * float(pitch), float(start) + (index + 1) * float(pitch))
                   for index in range(int(count))]
    assert len(bounds) == len(windows)
    for (rise, fall), (low, high) in zip(windows, bounds):
        assert low <= rise and fall + 1.5 * window.PERIOD < high
