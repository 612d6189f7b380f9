"""Matched pair and current mirror: tables, tie columns and the Pelgrom hand figures."""

import math
import os
import re
import tomllib

import pytest

from conftest import ROOT
from lattx import circuit, kit, pelgrom
from lattx.tables import matched
from lattx.primitives import cmos_cell

with open(os.path.join(ROOT, "tests", "cases", "matching_figures.toml"), "rb") as _handle:
    CASES = tomllib.load(_handle)
ROWS = CASES["rows"]
DOC = os.path.join(ROOT, "doc", "matching.md")
TABLES = [matched.PAIR_2X2, matched.PAIR_4X8, matched.MIRROR_1TO1, matched.MIRROR_1TO4]


def kit_text(model, which):
    path = pelgrom.library_paths(model)[which]
    print("read", path)
    with open(path) as handle:
        return handle.read()


def order_of(table):
    """Drain net of every column, dummies included."""
    return [table.device(nmos).drain for section in table.sections
            for _, nmos in section.columns]


# tables

@pytest.mark.parametrize("table", TABLES, ids=lambda table: table.name)
def test_units_share_a_centroid_between_dummies(table):
    drains = order_of(table)
    print(table.name, drains)
    assert drains[0] == drains[-1] == "vss"
    for name in ("M_dummy_left", "M_dummy_right"):
        dummy = table.device(name)
        assert {dummy.drain, dummy.gate, dummy.source, dummy.bulk} == {"vss"}
    units = drains[1:-1]
    places = {net: [index for index, found in enumerate(units) if found == net]
              for net in set(units)}
    centres = {net: sum(found) / len(found) for net, found in places.items()}
    assert len(set(centres.values())) == 1, centres
    assert all(device.model == "sg13_lv_nmos" for device in table.devices)


@pytest.mark.parametrize("table, first, second", [
    (matched.PAIR_2X2, (2, 2), (2, 2)), (matched.PAIR_4X8, (4, 8), (4, 8)),
    (matched.MIRROR_1TO1, (2, 2), (2, 2)), (matched.MIRROR_1TO4, (2, 2), (8, 2))],
    ids=lambda value: getattr(value, "name", str(value)))
def test_units_and_fingers_per_side(table, first, second):
    drains = ("da", "db") if table.name.startswith("matched") else ("in", "out")
    for drain, (units, fingers) in zip(drains, (first, second)):
        found = [device for device in table.devices if device.drain == drain]
        print(table.name, drain, [(device.name, device.fingers) for device in found])
        assert len(found) == units
        assert {device.fingers for device in found} == {fingers}


def test_quadratic_gradient_cancels_in_the_large_pair():
    order = matched.PAIR_ORDERS[4]
    middle = (len(order) - 1) / 2
    moments = {letter: sum((index - middle) ** 2 for index, found in enumerate(order)
                           if found == letter) for letter in "AB"}
    print("second moments", moments)
    assert moments["A"] == moments["B"]


@pytest.mark.parametrize("order, ties, reason", [("AABB", (), "common-centroid"),
                                                 ("ABBA", (1,), "symmetric")])
def test_row_check_refuses(order, ties, reason):
    with pytest.raises(kit.ParameterError, match=reason):
        matched.check_row("bad", order, ties)


@pytest.mark.parametrize("units, ratio", [(3, None), (None, 2)])
def test_unknown_sizes_stop(units, ratio):
    with pytest.raises(kit.ParameterError):
        if units:
            matched.matched_pair("bad", units, 2)
        else:
            matched.current_mirror("bad", ratio)


# chosen tie columns

def placed(table, width):
    layout = cmos_cell.plan(table)
    right = cmos_cell.place(layout, {device.name: width for device in table.devices})
    return layout, right


@pytest.mark.parametrize("table, width", [(matched.PAIR_4X8, 7340),
                                          (matched.MIRROR_1TO4, 3060)])
def test_chosen_ties_stand_symmetric(table, width):
    layout, right = placed(table, width)
    slots = layout.sections[0].slots
    print(table.name, slots, right)
    assert len(slots) == len(table.sections[0].ties) + 2
    assert sorted(right - slot - cmos_cell.TIE_SLOT for slot in slots) == slots
    columns = layout.sections[0].columns
    for tie, slot in zip(table.sections[0].ties, slots[1:-1]):
        assert columns[tie].right + cmos_cell.TIE_GAP == slot
        assert columns[tie + 1].left == slot + cmos_cell.TIE_SLOT + cmos_cell.TIE_GAP


def test_generator_would_place_the_large_pair_ties_off_centre():
    free = circuit.Circuit(matched.PAIR_4X8.name, matched.PAIR_4X8.ports,
                           matched.PAIR_4X8.devices,
                           (circuit.Section(None, matched.PAIR_4X8.sections[0].columns),))
    layout, right = placed(free, 7340)
    slots = layout.sections[0].slots
    print("generator's slots", slots)
    assert sorted(right - slot - cmos_cell.TIE_SLOT for slot in slots) != slots


@pytest.mark.parametrize("ties, width, reason", [((0, 1), 200, "between tie slots"),
                                                 ((), 7340, "past its tie slot")])
def test_chosen_ties_refused(ties, width, reason):
    section = matched.PAIR_4X8.sections[0]
    table = circuit.Circuit("bad", matched.PAIR_4X8.ports, matched.PAIR_4X8.devices,
                            (circuit.Section(None, section.columns, ties),))
    with pytest.raises(kit.ParameterError, match=reason):
        placed(table, width)


@pytest.mark.parametrize("ties", [(2, 1), (9,), (-1,)])
def test_check_refuses_bad_ties(ties):
    section = matched.PAIR_4X8.sections[0]
    with pytest.raises(kit.ParameterError, match="ties"):
        circuit.check(circuit.Circuit("bad", matched.PAIR_4X8.ports, matched.PAIR_4X8.devices,
                                      (circuit.Section(None, section.columns, ties),)))


# Pelgrom figures from the kit's libraries

def test_kit_parameters_are_read():
    values = pelgrom.read("sg13_lv_nmos")
    print(values)
    assert values == pytest.approx({"delvto": 0.0039, "factuo": 0.005, "dw": 0.004,
                                    "dl": 0.002})
    assert pelgrom.read("sg13_hv_nmos")["delvto"] == pytest.approx(0.007)


@pytest.mark.parametrize("parameter", pelgrom.PARAMETERS)
def test_missing_parameter_stops(parameter):
    text = kit_text("sg13_lv_nmos", 0)
    cut = re.sub(rf"^\.param\s+sg13g2_lv_nmos_{parameter}\s*=.*$", "", text, flags=re.M)
    assert cut != text
    with pytest.raises(kit.ParameterError, match=parameter):
        pelgrom.parameters("sg13_lv_nmos", cut)


def test_changed_scaling_stops():
    text = kit_text("sg13_lv_nmos", 1)
    changed = text.replace("sg13g2_lv_nmos_delvto_mm/sqrt(m*l*w*1e12)",
                           "sg13g2_lv_nmos_delvto_mm/sqrt(l*w*1e12)")
    assert changed != text
    pelgrom.check_scaling("sg13_lv_nmos", text)
    with pytest.raises(kit.ParameterError, match="delvto"):
        pelgrom.check_scaling("sg13_lv_nmos", changed)


def test_extracted_sides_count_fingers():
    first, second = pelgrom.sides(matched.MIRROR_1TO4, ("in", "out"))
    print(first, second)
    assert (first.instances, second.instances) == (4, 16)
    assert (first.width, first.length) == (2.0, 1.0)


@pytest.mark.parametrize("row", list(ROWS))
def test_hand_figures_recompute(row):
    values = pelgrom.read("sg13_lv_nmos")
    hand = pelgrom.figure(row, values, ROWS[row]["id_over_gm_mv"])
    print(row, hand, ROWS[row]["hand"])
    assert hand == pytest.approx(ROWS[row]["hand"], rel=1e-3)


@pytest.mark.parametrize("row", list(ROWS))
@pytest.mark.parametrize("samples", ["samples_20", "samples_300"])
def test_simulated_figures_agree(row, samples):
    hand, simulated = ROWS[row]["hand"], ROWS[row][samples]
    print(row, samples, f"{simulated / hand:.3f} of the hand figure")
    assert pelgrom.agrees(simulated, hand)


@pytest.mark.parametrize("case", CASES["near"], ids=lambda case: str(case["simulated"]))
def test_tolerance_edges(case):
    hand = pelgrom.figure("pair_2x2_offset", pelgrom.read("sg13_lv_nmos"),
                          ROWS["pair_2x2_offset"]["id_over_gm_mv"])
    print(case, f"{case['simulated'] / hand:.4f} of {hand:.4f}")
    assert pelgrom.agrees(case["simulated"], hand) == case["agrees"]


def test_large_pair_gains_the_root_of_its_area():
    ratio = ROWS["pair_2x2_offset"]["hand"] / ROWS["pair_4x8_offset"]["hand"]
    print("2x2 over 4x8", ratio, "against", math.sqrt(8))
    assert ratio == pytest.approx(math.sqrt(8), rel=0.05)


def test_large_mirror_shrinks_only_its_output_share():
    ratio = ROWS["mirror_1to4_error"]["hand"] / ROWS["mirror_1to1_error"]["hand"]
    wanted = math.sqrt((1 / 8 + 1 / 32) / (2 / 8))
    print("1:4 over 1:1", ratio, "against", wanted)
    assert ratio == pytest.approx(wanted, rel=0.05)


def test_command_prints_the_hand_figures(capsys):
    assert pelgrom.main([f"--id-over-gm={row}={case['id_over_gm_mv']}"
                         for row, case in ROWS.items()]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    print(printed)
    assert {row: float(value) for row, value in printed.items()} == pytest.approx(
        {row: case["hand"] for row, case in ROWS.items()}, rel=1e-3)


def test_command_reports_a_missing_kit(tmp_path, capsys):
    status = pelgrom.main(["--pdk-root", str(tmp_path / "nokit"),
                           "--id-over-gm", "pair_2x2_offset=81.17"])
    assert status == 1
    assert "pelgrom:" in capsys.readouterr().err


# the guide's table

def doc_rows():
    """Numbers of the results table of the guide, by row; shares in % become fractions."""
    found = {}
    with open(DOC) as handle:
        for line in handle:
            match = re.match(r"\| `(\w+)` \|(.*)\|\s*$", line)
            if not match or match.group(1) not in ROWS:
                continue
            cells = [cell.strip() for cell in match.group(2).split("|")]
            numbers = []
            for cell in cells[1:]:
                value, _, unit = cell.partition(" ")
                numbers.append(float(value) / (100 if unit == "%" else 1))
            found[match.group(1)] = numbers
    return found


def test_guide_quotes_the_case_figures():
    found = doc_rows()
    print(found)
    assert set(found) == set(ROWS)
    for row, (hand, twenty, three_hundred) in found.items():
        case = ROWS[row]
        assert hand == pytest.approx(case["hand"], rel=5e-3)
        assert twenty == pytest.approx(case["samples_20"], rel=5e-3)
        assert three_hundred == pytest.approx(case["samples_300"], rel=5e-3)
