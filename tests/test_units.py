"""Stage tables, segment units and group drivers."""

import collections
import math
import os
import re

import klayout.db as kdb
import pytest

from conftest import ROOT, port_labels, read_cell
from test_logic import drawn_gates
from lattx import cells, kit, schematic
from lattx.tables import stages
from lattx.primitives import group_driver, logic

PIN_LAYERS = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "TopMetal1": (126, 2)}
GATE_NETS = ["gpu_p", "gpd_p", "gpu_n", "gpd_n", "gcl"]

# Widths (um) and lengths of the tables, per unit of a group: (pmos, nmos) per input
GROUP_SIZES = {
    "gate_a": ([(10.0, 0.4), (2.0, 0.4)], [(6.0, 0.6), (6.0, 0.45)]),
    "gate_b": ([(10.0, 0.4), (2.0, 0.4)], [(6.0, 0.6), (6.0, 0.45)]),
    "invert_clamp": ([(4.0, 1.0)], [(8.0, 0.45)]),
    "delay_clamp_1": ([(8.0, 0.4)], [(1.0, 0.6)]),
    "delay_clamp_2": ([(1.0, 1.0)], [(10.0, 0.45)]),
    "pre_pu_p": ([(6.0, 1.0)], [(10.0, 0.45)]),
    "pre_pd_p": ([(20.0, 0.4), (20.0, 0.4)], [(2.5, 0.6), (10.0, 0.45)]),
    "pre_pu_n": ([(6.0, 1.0)], [(10.0, 0.45)]),
    "pre_pd_n": ([(20.0, 0.4), (20.0, 0.4)], [(2.5, 0.6), (10.0, 0.45)]),
    "pre_cl": ([(4.0, 0.4)], [(4.0, 0.6)]),
}


def devices(gate):
    """(pmos, nmos) lists of a gate's devices, the near input first."""
    stage = gate.stage
    if isinstance(stage, logic.Inverter):
        return [stage.pmos], [stage.nmos]
    return [stage.pmos_a, stage.pmos_b], [stage.nmos_a, stage.nmos_b]


def expected_gates(gates):
    """Drawn gate fingers as (polarity, length, finger width) of a list of stages.Gate."""
    found = collections.Counter()
    for gate in gates:
        for polarity, group in zip("pn", devices(gate)):
            for mos in group:
                found[(polarity, round(mos.length, 3), round(mos.width / mos.fingers, 3))] \
                    += mos.fingers
    return found


@pytest.mark.parametrize("units", [1, 2, 4, 8])
def test_group_table_scales_every_width(units):
    gates = stages.group(units)
    print([gate.name for gate in gates])
    assert [gate.name for gate in gates] == list(GROUP_SIZES)
    for gate in gates:
        pmos, nmos = devices(gate)
        sizes = GROUP_SIZES[gate.name]
        for found, wanted in zip(pmos + nmos, sizes[0] + sizes[1]):
            assert (found.width, found.length) == pytest.approx((wanted[0] * units, wanted[1]))
            assert found.fingers == math.ceil(found.width / 40 - 1e-9)
    plan = logic.check([gate.stage for gate in gates])
    assert len(plan) == 10


def test_group_nets():
    nets = {gate.name: gate.nets for gate in stages.group(1)}
    print(nets)
    assert nets["gate_a"] == {"a": "a", "b": "sel", "out": "na"}
    assert nets["gate_b"] == {"a": "b", "b": "sel", "out": "nb"}
    assert nets["delay_clamp_1"] == {"in": "ncl", "out": "ncl_b"}
    assert nets["delay_clamp_2"] == {"in": "ncl_b", "out": "ncl_d"}
    assert nets["pre_pd_p"] == {"a": "ncl_d", "b": "na", "out": "pd_p_b"}
    assert nets["pre_pd_n"] == {"a": "ncl_d", "b": "nb", "out": "pd_n_b"}
    assert nets["pre_cl"] == {"in": "ncl", "out": "cl"}
    for gate in stages.group(1):
        if isinstance(gate.stage, logic.Nand2):
            assert gate.stage.inner == "a"


@pytest.mark.parametrize("table, quarter", [(stages.UNIT_FULL, False),
                                            (stages.UNIT_QUARTER, True)])
def test_unit_tables(table, quarter):
    print(table)
    assert [gate.nets["out"] for gate in table] == GATE_NETS
    assert [gate.nets["in"] for gate in table] == ["pu_p", "pd_p_b", "pu_n", "pd_n_b", "cl"]
    assert table[0].stage.pmos == (logic.Mos(20.0, 0.4, 1) if quarter else logic.Mos(80.0, 0.4, 2))
    assert table[0].stage.nmos == logic.Mos(1.0 if quarter else 10.0, 0.6, 1)
    assert table[1].stage.nmos.width == (15.0 if quarter else 40.0)
    assert table[4].stage.pmos.width == (9.0 if quarter else 20.0)


def test_group_links_join_every_net():
    gates = [{gate.name: gate for gate in stages.group(8)}[name] for name in group_driver.ORDER]
    links, joins, tracks = group_driver.plan(gates)
    print(links, joins, tracks)

    # check that every input of a driven net is linked from its driver
    drivers = {gate.output: index for index, gate in enumerate(gates)}
    wanted = {(drivers[net], index, pin) for index, gate in enumerate(gates)
              for pin, net in gate.inputs.items() if net in drivers}
    assert {(source, target, pin) for source, target, pin, _ in links} == wanted
    assert [(gates[s].nets[sp], gates[t].nets[tp]) for s, sp, t, tp, _ in joins] == \
        [("sel", "sel")]

    # check that nets overlapping along x never share a track
    order = {(index, pin): position
             for position, (_, index, pin) in enumerate(group_driver.pins_along(gates))}
    spans = collections.defaultdict(list)
    for source, target, pin, track in links:
        spans[(track, gates[source].output)] += [order[(source, "out")], order[(target, pin)]]
    for source, source_pin, target, target_pin, track in joins:
        spans[(track, "sel")] += [order[(source, source_pin)], order[(target, target_pin)]]
    for (track, net), ends in spans.items():
        for (other_track, other), other_ends in spans.items():
            if track == other_track and net != other:
                assert max(ends) < min(other_ends) or max(other_ends) < min(ends)
    assert tracks == 4


@pytest.mark.parametrize("name", ["group_driver_1", "group_driver_2", "group_driver_4",
                                  "group_driver_8", "buffer_tree", "segment_unit_full",
                                  "segment_unit_quarter", "tapered_chain_3"])
def test_committed_views_are_generated(name):
    text, ports = schematic.views(name)
    with open(os.path.join(ROOT, "xschem", f"{name}.sch")) as handle:
        assert handle.read() == text, f"xschem/{name}.sch is stale: run make"
    with open(os.path.join(ROOT, "xschem", f"{name}.sym")) as handle:
        symbol = handle.read()
    assert symbol == schematic.symbol(ports)
    assert "Generated by lattx/schematic.py" in text
    assert "Generated by lattx/schematic.py" in symbol


@pytest.mark.parametrize("name, ports", [
    ("group_driver_1", stages.GROUP_PORTS), ("group_driver_2", stages.GROUP_PORTS),
    ("group_driver_4", stages.GROUP_PORTS), ("group_driver_8", stages.GROUP_PORTS),
    ("buffer_tree", stages.TREE_PORTS),
    ("segment_unit_full", stages.UNIT_PORTS), ("segment_unit_quarter", stages.UNIT_PORTS)])
def test_symbol_pins_in_port_order(name, ports):
    _, found = schematic.views(name)
    symbol = schematic.symbol(found)
    pins = re.findall(r"^B 5 \S+ \S+ \S+ \S+ \{name=(\w+)", symbol, re.M)
    print(name, pins)
    assert pins == ports


def sheet_devices(text):
    """Devices of a schematic as (model, w um, l um, ng)."""
    found = collections.Counter()
    for model, length, width, fingers in re.findall(
            r"C \{sg13g2_pr/(\w+)\.sym\} \S+ \S+ 0 0 \{name=\S+\nl=(\S+)u\nw=(\S+)u\nng=(\d+)",
            text):
        found[(model, float(width), float(length), int(fingers))] += 1
    return found


@pytest.mark.parametrize("units", [1, 2, 4, 8])
def test_group_sheet_devices(units):
    text, _ = schematic.views(f"group_driver_{units}")
    found = sheet_devices(text)
    print(found)
    assert sum(found.values()) == 4 * 4 + 6 * 2
    wanted = collections.Counter()
    for gate in stages.group(units):
        for model, group in zip(("sg13_hv_pmos", "sg13_hv_nmos"), devices(gate)):
            for mos in group:
                wanted[(model, mos.width, mos.length, mos.fingers)] += 1
    assert found == wanted


@pytest.mark.parametrize("name", ["segment_unit_full", "segment_unit_quarter"])
def test_unit_sheet(name):
    text, _ = schematic.views(name)
    found = sheet_devices(text)
    print(found)
    assert sum(found.values()) == 10
    leg, _ = cells.UNITS[name]
    legs = re.findall(r"^C \{(\w+)\.sym\} \S+ \S+ 0 0 \{name=(\w+)\}", text, re.M)
    assert legs == [(leg, "xlegp"), (leg, "xlegn")]
    for net in GATE_NETS:
        assert f"lab={net}}}" in text


def drawn_cell(built, name):
    """Layout and port labels of one cell as make built it."""
    layout, top = read_cell(built(name), name)
    found = port_labels(layout, top)
    print(found)
    return layout, top, found


@pytest.mark.parametrize("name", ["group_driver_1", "group_driver_2", "group_driver_4",
                                  "group_driver_8"])
def test_group_layout(built, name):
    layout, top, found = drawn_cell(built, name)
    wanted = {port: PIN_LAYERS["Metal2"] for port in stages.GROUP_PORTS}
    wanted.update(vdd=PIN_LAYERS["Metal3"], vss=PIN_LAYERS["Metal3"])
    assert found == wanted

    # count one drawn finger per schematic finger, at its length and width
    gates = drawn_gates(layout, top)
    print("drawn gates", dict(gates))
    assert gates == expected_gates(stages.group(cells.GROUPS[name]))


def leg_gates(params):
    """Drawn gate fingers of one output leg."""
    found = collections.Counter()
    for polarity, width, length, count in (
            ("p", params["pullup_width"], params["pullup_length"], 2 * params["slices"]),
            ("n", params["pulldown_width"], params["pulldown_length"], 2 * params["slices"]),
            ("p", params["clamp_width"], params["clamp_length"], params["clamp_fingers"])):
        found[(polarity, round(length, 3), round(width, 3))] += count
    return found


@pytest.mark.parametrize("name", ["segment_unit_full", "segment_unit_quarter"])
def test_unit_layout(built, name):
    layout, top, found = drawn_cell(built, name)
    wanted = {"outp": PIN_LAYERS["TopMetal1"], "outn": PIN_LAYERS["TopMetal1"],
              "vdd": PIN_LAYERS["Metal3"], "vss": PIN_LAYERS["Metal3"]}
    wanted.update({net: PIN_LAYERS["Metal2"] for net in ("pu_p", "pd_p_b", "pu_n", "pd_n_b", "cl")})
    wanted.update({net: PIN_LAYERS["Metal1"] for net in GATE_NETS})
    assert found == wanted

    # count the fingers of the five drivers and of both legs
    leg, gates = cells.UNITS[name]
    drawn = drawn_gates(layout, top)
    print("drawn gates", dict(drawn))
    expected = expected_gates(gates)
    for key, count in leg_gates(cells.CELLS[leg][1]).items():
        expected[key] += 2 * count
    assert drawn == expected

    # check that the output and supply straps span the whole unit
    box = top.bbox()
    for layer, nets in ((126, ("outp", "outn")), (30, ("vdd", "vss"))):
        metal = kdb.Region(top.begin_shapes_rec(layout.find_layer(layer, 0))).merged()
        for shape in top.shapes(layout.find_layer(layer, 2)).each(kdb.Shapes.STexts):
            if shape.text.string in nets:
                piece = metal.interacting(kdb.Region(kdb.Box(shape.text.x - 1, shape.text.y - 1,
                                                             shape.text.x + 1, shape.text.y + 1)))
                print(shape.text.string, piece.bbox())
                assert piece.bbox().left == box.left and piece.bbox().right == box.right


def test_tree_branches_scale_with_their_group():
    gates = {gate.name: gate for gate in stages.buffer_tree()}
    for signal in ("a", "b", "clamp"):
        trunk = gates[f"trunk_{signal}"]
        assert trunk.inputs == {"in": signal}
        for group, units in enumerate(stages.GROUP_SIZES):
            branch = gates[f"branch_{signal}{group}"]
            print(branch.name, branch.stage)
            assert branch.inputs == {"in": trunk.output}
            assert branch.output == f"{signal}{group}"
            (p_width, p_length), (n_width, n_length) = stages.TREE_BRANCH_PER_UNIT[signal]
            assert branch.stage.pmos.width == pytest.approx(p_width * units)
            assert branch.stage.nmos.width == pytest.approx(n_width * units)
            assert (branch.stage.pmos.length, branch.stage.nmos.length) == (p_length, n_length)
    for bit in range(stages.CODE_BITS):
        assert gates[f"code{bit}_last"].output == f"sel{bit + 1}"


def test_tree_idle_off_devices_are_long():
    # a and b idle low and clamp idle high, so each stage's device that is off while idle is
    # the long one; the code bits may idle either way
    idle = {"a": False, "b": False, "clamp": True}
    gates = {gate.name: gate for gate in stages.buffer_tree()}
    for signal, high in idle.items():
        for name, level in [(f"trunk_{signal}", not high)] + [
                (f"branch_{signal}{group}", high) for group in range(len(stages.GROUP_SIZES))]:
            stage = gates[name].stage
            off = stage.nmos if level else stage.pmos
            on = stage.pmos if level else stage.nmos
            print(name, "output high" if level else "output low", off, on)
            assert off.length >= (stages.WEAK_N if off is stage.nmos else stages.WEAK_P)
            assert on.length < off.length
    for bit in range(stages.CODE_BITS):
        for step in ("first", "last"):
            stage = gates[f"code{bit}_{step}"].stage
            assert (stage.pmos.length, stage.nmos.length) == (stages.WEAK_P, stages.WEAK_N)


def test_tree_layout(built):
    layout, top, found = drawn_cell(built, "buffer_tree")
    wanted = {port: PIN_LAYERS["Metal2"] for port in stages.TREE_PORTS}
    wanted.update(vdd=PIN_LAYERS["Metal3"], vss=PIN_LAYERS["Metal3"])
    assert found == wanted
    gates = drawn_gates(layout, top)
    print("drawn gates", dict(gates))
    assert gates == expected_gates(stages.buffer_tree())


def test_group_driver_refuses_a_table_without_every_stage():
    gates = [gate for gate in stages.group(1) if gate.name != "pre_cl"]
    with pytest.raises(kit.ParameterError, match="pre_cl"):
        group_driver.generate("group_driver_1", gates, stages.GROUP_PORTS, None, None)
