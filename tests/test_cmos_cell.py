"""Transistor-level cells drawn from device tables."""

import collections
import dataclasses
import os
import random
import re
import shutil
import subprocess
import sys

import klayout.db as kdb
import pytest

from conftest import ROOT, kit_env, port_labels, read_cell
from lattx import cells, circuit, kit, schematic
from lattx.primitives import cmos_cell

sys.path.insert(0, os.path.join(ROOT, "tests", "cases"))
import sample_circuits  # noqa: E402

METAL3_PIN = (30, 2)
XSCHEMRC = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech",
                        "xschem", "xschemrc")


def density(spans, space=cmos_cell.TRACK_SPACE):
    """Most spans that any one x would need apart, the least tracks any assignment needs."""
    most = 0
    for _, (left, _) in spans.items():
        most = max(most, sum(1 for other_left, other_right in spans.values()
                             if other_left <= left < other_right + space))
    return most


def assert_tracks_apart(spans, tracks, space=cmos_cell.TRACK_SPACE):
    for net, track in tracks.items():
        for other, other_track in tracks.items():
            if net < other and track == other_track:
                (left, right), (other_left, other_right) = spans[net], spans[other]
                assert right + space <= other_left or other_right + space <= left, \
                    f"{net} and {other} overlap on track {track}"


def test_left_edge_shares_tracks():
    spans = {"a": (0, 1000), "b": (1210, 2000), "c": (500, 1500), "d": (1200, 1800),
             "e": (2300, 2900)}
    tracks = cmos_cell.left_edge(spans)
    print(tracks)
    assert tracks == {"a": 0, "c": 1, "d": 2, "b": 0, "e": 0}
    assert_tracks_apart(spans, tracks)


def test_left_edge_keeps_the_metal_space():
    tracks = cmos_cell.left_edge({"a": (0, 1000), "b": (1205, 2000)})
    assert tracks == {"a": 0, "b": 1}
    tracks = cmos_cell.left_edge({"a": (0, 1000), "b": (1210, 2000)})
    assert tracks == {"a": 0, "b": 0}


@pytest.mark.parametrize("seed", range(20))
def test_left_edge_needs_no_more_tracks_than_the_density(seed):
    chance = random.Random(seed)
    spans = {}
    for number in range(30):
        left = 5 * chance.randrange(0, 4000)
        spans[f"n{number}"] = (left, left + 5 * chance.randrange(120, 3000))
    tracks = cmos_cell.left_edge(spans)
    print(seed, max(tracks.values()) + 1, density(spans))
    assert_tracks_apart(spans, tracks)
    assert max(tracks.values()) + 1 == density(spans)


def planned(sample, width=1000):
    """Plan of a sample, placed with every device the same width."""
    layout = cmos_cell.plan(sample)
    right = cmos_cell.place(layout, {device.name: width for device in sample.devices})
    cmos_cell.route(layout)
    return layout, right


TABLES = dict(sample_circuits.SAMPLES, **{f"random_{seed}": sample_circuits.random_circuit(seed)
                                          for seed in range(24)})


@pytest.mark.parametrize("name", list(TABLES))
def test_plan_routes_every_shared_net(name):
    sample = TABLES[name]
    layout, right = planned(sample)
    print(name, layout.tracks)
    assert_tracks_apart(layout.spans, layout.tracks)
    assert max(layout.tracks.values()) + 1 == density(layout.spans)

    # every terminal off a tap plate reaches a vertical or shares one column with its net
    columns = [column for section in layout.sections for column in section.columns]
    spread = collections.Counter()
    for column in columns:
        nets = [net for _, _, net in column.terminals]
        for net in set(nets):
            spread[net] += 1
            if net in column.nets:
                assert column.x(net) + cmos_cell.WIRE <= column.right
            else:
                assert nets.count(net) == 1 and net not in layout.tracks
    for net, count in spread.items():
        if count > 1:
            assert net in layout.tracks
    for net, _ in sample.ports:
        assert net in layout.tracks or net in layout.rails
    for net in sample.labels:
        assert net in layout.tracks or net in layout.rails

    # columns stay apart, clear of the tie slots and inside their sections
    for section in layout.sections:
        for before, after in zip(section.columns, section.columns[1:]):
            assert after.left - before.right >= cmos_cell.COLUMN_GAP
        for column in section.columns:
            assert section.slots[0] < column.left and column.right < section.slots[-1]
            for slot in section.slots:
                assert (column.right + cmos_cell.TIE_GAP <= slot
                        or slot + cmos_cell.TIE_SLOT + cmos_cell.TIE_GAP <= column.left)
        for slot, after in zip(section.slots, section.slots[1:]):
            assert after - slot - cmos_cell.TIE_SLOT >= cmos_cell.TIE_CLEAR
        assert section.left + cmos_cell.WELL_MARGIN == section.slots[0]
        assert section.right == section.slots[-1] + cmos_cell.TIE_SLOT + cmos_cell.WELL_MARGIN
    for before, after in zip(layout.sections, layout.sections[1:]):
        assert after.left >= before.right
    assert layout.sections[-1].right == right


def test_plan_of_the_shifter():
    layout, _ = planned(sample_circuits.SHIFTER)
    first, second = layout.sections

    # the cascode gates bring vddl from the first section, the weak gate vdd from the second
    for net, section in (("vddl", first), ("vdd", second)):
        assert net in layout.tracks
        (join,) = layout.joins[net]
        assert section.left < join < section.right
    assert (first.thick, second.thick) == (False, True)
    assert second.left - first.right == cmos_cell.WELL_SPACE
    assert layout.routes["casc_1"] == {"source": "x1", "gate": "vddl", "drain": "nb_out"}
    assert layout.routes["latch_1"]["source"] is None
    assert layout.routes["weak"]["source"] is None
    assert second.columns[0].nets == ["x1", "n_out", "vddl", "nb_out"]


def test_plan_of_the_corner_cases():
    layout, _ = planned(sample_circuits.MIXED, width=16000)

    # a drain on the well is drawn as the source, and a gate on vss joins the rail
    assert layout.routes["swap_p"] == {"source": None, "gate": "y", "drain": "z"}
    assert layout.routes["off_n"] == {"source": None, "gate": "vss", "drain": "z"}
    assert "vss" in layout.tracks

    # the two vddl wells are apart, so a track joins them; the long section has an inner tie
    assert layout.rails["vddl"] == [[0], [2]]
    assert len(layout.joins["vddl"]) == 2
    assert len(layout.sections[2].slots) == 3
    assert layout.routes["cap_n"] == {"source": "vdd", "gate": "w", "drain": "vdd"}
    assert layout.sections[1].columns[1].nets == ["vdd", "w"]


def test_plan_of_adjacent_wells():
    layout, _ = planned(sample_circuits.OXIDES)
    sections = layout.sections
    gaps = [after.left - before.right for before, after in zip(sections, sections[1:])]
    print(gaps)
    assert gaps == [cmos_cell.SAME_WELL_SPACE, cmos_cell.SAME_WELL_SPACE, cmos_cell.WELL_SPACE,
                    cmos_cell.SAME_WELL_SPACE]
    assert layout.rails["vddl"] == [[0, 1, 2]] and layout.rails["vdd"] == [[3, 4]]
    assert [section.thick for section in sections] == [False, True, False, True, True]


def latch(**changes):
    return dataclasses.replace(sample_circuits.LATCH, **changes)


def replaced(name, **changes):
    return tuple(dataclasses.replace(device, **changes) if device.name == name else device
                 for device in sample_circuits.LATCH.devices)


BAD_TABLES = [
    ("device left out",
     latch(sections=(circuit.Section("vddl", sample_circuits.LATCH.sections[0].columns[:-1]),)),
     "sample_latch.sections", "leave devices out"),
    ("pmos in the wrong well",
     latch(devices=replaced("inv_p", bulk="vdd")), "sample_latch.inv_p.bulk",
     "differs from the section's well"),
    ("mixed oxides",
     latch(devices=replaced("inv_n", model="sg13_hv_nmos", length=0.45)),
     "sample_latch.sections", "mixes thick and thin oxide"),
    ("width off the grid",
     latch(devices=replaced("inv_n", width=0.302)), "sample_latch.inv_n.width", "grid"),
    ("fingers below the minimum",
     latch(devices=replaced("inv_n", width=0.2, fingers=2)), "sample_latch.inv_n.width",
     "at least 0.15 um"),
    ("length below the minimum",
     latch(devices=replaced("inv_n", length=0.12)), "sample_latch.inv_n.length", "minimum"),
    ("nmos as pmos",
     latch(sections=(circuit.Section("vddl", (("inv_n", "inv_p"),) +
                                     sample_circuits.LATCH.sections[0].columns[:-1]),)),
     "sample_latch.columns", "is not a pMOS device"),
    ("port on no device", latch(ports=sample_circuits.LATCH.ports + (("nokit", "in"),)),
     "sample_latch.ports", "is on no device"),
]


@pytest.mark.parametrize("case, table, name, reason", BAD_TABLES,
                         ids=[case[0] for case in BAD_TABLES])
def test_check_refuses(case, table, name, reason):
    with pytest.raises(kit.ParameterError) as error:
        cmos_cell.plan(table)
    print(case, error.value)
    assert error.value.name == name
    assert reason in str(error.value)


def compact(**changes):
    return dataclasses.replace(sample_circuits.CLOCK_GROUP, **changes)


def compact_replaced(name, **changes):
    return tuple(dataclasses.replace(device, **changes) if device.name == name else device
                 for device in sample_circuits.CLOCK_GROUP.devices)


GROUP_COLUMNS = sample_circuits.CLOCK_GROUP.sections[0].columns
REST = sample_circuits.CLOCK_GROUP.sections[1]
COMPACT_LIMITS = [
    ("two columns",
     compact(sections=(circuit.Section("vddl", GROUP_COLUMNS[:2], compact=True),
                       circuit.Section("vddl", REST.columns + (GROUP_COLUMNS[2],)))),
     "sample_clock_group.compact", "must be three columns"),
    ("no inverter in the middle",
     compact(devices=compact_replaced("clock_n", source="d")),
     "sample_clock_group.compact", "inverter on the rails"),
    ("first column on the local clock",
     compact(devices=compact_replaced("in_n", gate="ckb")),
     "sample_clock_group.compact.in_n", "must take ck on its gates"),
    ("last column on the carrier",
     compact(devices=compact_replaced("pass_n", gate="ck")),
     "sample_clock_group.compact.pass_n", "must take ckb on its gates"),
    ("pass device too wide",
     compact(devices=compact_replaced("pass_p", width=0.35)),
     "sample_clock_group.compact.pass_p", "at most 0.3 um"),
    ("pass device on a rail",
     compact(devices=compact_replaced("in_p", source="vddl")),
     "sample_clock_group.compact.in_p", "may not join the clock or a rail"),
    ("local clock leaves the group",
     compact(devices=compact_replaced("slave_n", gate="ckb")),
     "sample_clock_group.compact", "must stay inside the group"),
]


GENERATOR_LIMITS = [
    ("narrow finger off the 10 nm grid", latch(devices=replaced("inv_n", width=0.155)),
     "sample_latch.inv_n.width", "uncontacted"),
    ("well on the substrate net",
     latch(sections=(circuit.Section("vss", sample_circuits.LATCH.sections[0].columns),),
           devices=tuple(dataclasses.replace(d, bulk="vss") for d in
                         sample_circuits.LATCH.devices)),
     "sample_latch.sections", "substrate"),
    ("empty column",
     latch(sections=(circuit.Section("vddl", sample_circuits.LATCH.sections[0].columns +
                                     ((None, None),)),)),
     "sample_latch.columns", "holds no device"),
]


@pytest.mark.parametrize("case, table, name, reason", GENERATOR_LIMITS + COMPACT_LIMITS,
                         ids=[case[0] for case in GENERATOR_LIMITS + COMPACT_LIMITS])
def test_generator_refuses(case, table, name, reason):
    with pytest.raises(kit.ParameterError) as error:
        cmos_cell.plan(table)
    print(case, error.value)
    assert error.value.name == name
    assert reason in str(error.value)


def test_compact_group_is_one_slot():
    layout = cmos_cell.plan(sample_circuits.CLOCK_GROUP)
    (column,) = layout.sections[0].columns
    print("exits:", column.block.exits)
    assert sorted(column.block.exits) == ["ck", "d", "m", "mb", "s"]
    assert "ckb" not in layout.tracked
    assert layout.sections[0].has_well and not layout.sections[0].thick


DRAWN = (list(sample_circuits.SAMPLES) + list(sample_circuits.COMPACT)
         + [f"random_{seed}" for seed in range(4)])
DRAWN_TABLES = dict(TABLES, **sample_circuits.COMPACT)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """Every sample drawn to GDS in one KLayout run."""
    out = tmp_path_factory.mktemp("samples")
    command = ["klayout", "-zz", "-r", os.path.join(ROOT, "tests", "draw_circuits.py"),
               "-rd", f"out={out}", "-rd", f"cells={','.join(DRAWN)}"]
    print("run:", " ".join(command))
    result = subprocess.run(command, cwd=ROOT, env=kit_env(), capture_output=True, text=True,
                            timeout=600)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    return out


def gates_by_oxide(layout, top):
    """Drawn gates as (polarity, length um, finger width um, thick) with their counts."""
    def region(layer):
        return kdb.Region(top.begin_shapes_rec(layout.find_layer(layer, 0)))
    well = region(31).merged()
    oxide = region(44).merged()
    found = collections.Counter()
    for polygon in (region(5) & region(1)).merged().each():
        box = kdb.Region(polygon.bbox())
        found[("p" if well.interacting(box).count() else "n",
               round(polygon.bbox().width() * layout.dbu, 3),
               round(polygon.bbox().height() * layout.dbu, 3),
               (box - oxide).is_empty())] += 1
    return found


@pytest.mark.parametrize("name", DRAWN)
def test_drawn_ports_labels_and_gates(drawn, name):
    sample = DRAWN_TABLES[name]
    layout, top = read_cell(drawn / f"{name}.gds", name)

    # every port and label on Metal3, and nothing else labelled
    found = port_labels(layout, top)
    print(name, found)
    wanted = {net: METAL3_PIN for net, _ in sample.ports}
    wanted.update({net: METAL3_PIN for net in sample.labels})
    assert found == wanted

    # each label sits on Metal3 drawn under it
    metal = kdb.Region(top.begin_shapes_rec(layout.find_layer(30, 0)))
    for text in top.shapes(layout.find_layer(30, 2)).each(kdb.Shapes.STexts):
        point = kdb.Box(text.text.x - 1, text.text.y - 1, text.text.x + 1, text.text.y + 1)
        assert not metal.interacting(kdb.Region(point)).is_empty(), text.text.string

    # one gate per finger, thick ones under ThickGateOx and thin ones clear of it
    wanted = collections.Counter()
    for device in sample.devices:
        finger = round(device.width / device.fingers, 3)
        wanted[(device.polarity, device.length, finger, device.thick)] += device.fingers
    gates = gates_by_oxide(layout, top)
    print("drawn gates", dict(gates))
    assert gates == wanted


def test_drawn_wells_and_oxide(drawn):
    layout, top = read_cell(drawn / "sample_oxides.gds", "sample_oxides")

    # one NWell per section, thick oxide over section 2 and over sections 4 and 5 as one
    wells = kdb.Region(top.shapes(layout.find_layer(31, 0))).merged()
    oxide = kdb.Region(top.shapes(layout.find_layer(44, 0))).merged()
    print(wells, oxide)
    assert wells.count() == 5
    assert oxide.count() == 2
    spans = sorted((box.left, box.right) for box in (p.bbox() for p in oxide.each()))
    section_wells = sorted((p.bbox().left, p.bbox().right) for p in wells.each())
    assert spans == [section_wells[1], (section_wells[3][0], section_wells[4][1])]


def test_drawn_compact_group(drawn):
    layout, top = read_cell(drawn / "sample_clock_group.gds", "sample_clock_group")

    def region(layer):
        return kdb.Region(top.begin_shapes_rec(layout.find_layer(layer, 0))).merged()
    well, active, poly = region(31), region(1), region(5)
    group = kdb.Region(kdb.Box(0, 0, 8000, 20000))

    # each column joins its PMOS and NMOS gates on one poly line
    joined = [polygon for polygon in (poly & group).each()
              if (active & well).interacting(kdb.Region(polygon)).count()
              and (active - well).interacting(kdb.Region(polygon)).count()]
    print("poly lines across the well edge:", len(joined))
    assert len(joined) == 3

    # the NMOS of the group sit under the well, at the NWell space from its edge
    nmos = ((active & group) - well).interacting(poly)
    lowest_well = min(polygon.bbox().bottom for polygon in well.each())
    tops = sorted(polygon.bbox().top for polygon in nmos.each()
                  if polygon.bbox().top > lowest_well - 2000)
    print("well bottom", lowest_well, "nmos tops", tops)
    assert tops and all(lowest_well - top >= 310 for top in tops)
    assert max(tops) > lowest_well - 1000


def netlist_devices(text):
    """Device lines of an xschem netlist as {name: (nets, model, w, l, ng)}."""
    found = {}
    for name, nets, model, width, length, fingers in re.findall(
            r"^X(\S+) (\S+ \S+ \S+ \S+) (\S+) w=(\S+)u +l=(\S+)u ng=(\d+) m=1$", text, re.M):
        found[name] = (tuple(nets.split()), model, float(width), float(length), int(fingers))
    return found


@pytest.mark.skipif(shutil.which("xschem") is None, reason="xschem is not on PATH")
@pytest.mark.parametrize("name", sorted(sample_circuits.SAMPLES))
def test_sheet_netlists_to_the_table(tmp_path, name):
    sample = sample_circuits.SAMPLES[name]
    sheet = tmp_path / f"{name}.sch"
    sheet.write_text(schematic.circuit_sheet(sample))
    os.makedirs(os.path.expanduser("~/.xschem"), exist_ok=True)
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", XSCHEMRC, "--tcl",
               "set top_is_subckt 1; set undo_type memory", "-o", str(tmp_path), str(sheet)]
    print("run:", " ".join(command))
    result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    print(result.stdout, result.stderr)
    text = (tmp_path / f"{name}.spice").read_text()
    print(text)

    # ports in table order, then one line per device with its nets and sizes
    assert f".subckt {name} {' '.join(net for net, _ in sample.ports)}\n" in text
    wanted = {device.name: ((device.drain, device.gate, device.source, device.bulk),
                            device.model, device.width, device.length, device.fingers)
              for device in sample.devices}
    assert netlist_devices(text) == wanted


def test_symbol_pins_in_port_order():
    symbol = schematic.symbol(sample_circuits.SHIFTER.ports)
    pins = re.findall(r"^B 5 \S+ \S+ \S+ \S+ \{name=(\w+) dir=(\w+)", symbol, re.M)
    assert pins == list(sample_circuits.SHIFTER.ports)


def test_registered_circuit_gets_views_and_rules(monkeypatch):
    monkeypatch.setattr(cells, "CIRCUITS", {"sample_latch": sample_circuits.LATCH})
    text, ports = schematic.views("sample_latch")
    assert text == schematic.circuit_sheet(sample_circuits.LATCH)
    assert ports == list(sample_circuits.LATCH.ports)
    rules = schematic.circuit_rules()
    print(rules)
    assert "CIRCUIT_CELLS := sample_latch\n" in rules
    assert ("xschem/sample_latch.sch xschem/sample_latch.sym &: lattx/circuit.py "
            "lattx/schematic.py lattx/cells.py $(SOURCES)\n") in rules


@pytest.mark.parametrize("name", sorted(cells.CIRCUITS))
def test_committed_circuit_views_are_generated(name):
    text, ports = schematic.views(name)
    with open(os.path.join(ROOT, "xschem", f"{name}.sch")) as handle:
        assert handle.read() == text, f"xschem/{name}.sch is stale: run make"
    with open(os.path.join(ROOT, "xschem", f"{name}.sym")) as handle:
        assert handle.read() == schematic.symbol(ports), f"xschem/{name}.sym is stale: run make"
    assert cells.CELLS[name] == (cmos_cell.generate, {"circuit": cells.CIRCUITS[name]})
