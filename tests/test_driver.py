"""Composition and schematic of tx_driver."""

import re

import pytest

from lattx import schematic
from lattx.driver import tx_driver
from lattx.tables import stages


def by_name():
    return {part.name: part for part in tx_driver.instances()}


def test_cells_and_counts():
    cells = [part.cell for part in tx_driver.instances()]
    counts = {cell: cells.count(cell) for cell in set(cells)}
    print(counts)
    assert counts == {"enable_retimer": 1, "level_shifter_4x": 2, "level_shifter_4x_high": 1,
                      "level_shifter_unit": 4, "buffer_tree": 1, "group_driver_1": 2,
                      "group_driver_2": 1, "group_driver_4": 1, "group_driver_8": 1,
                      "segment_unit_full": 16}


def test_names_are_unique():
    names = [part.name for part in tx_driver.instances()]
    assert len(names) == len(set(names))


def selected_units(code):
    """Units whose group driver is selected at a code, traced from the code ports."""
    parts = by_name()
    level = {f"code{bit}": (code >> bit) & 1 for bit in range(tx_driver.CODE_BITS)}
    level["vdd"] = 1

    # carry the bits through the code shifters and the tree's two inverters
    for bit in range(tx_driver.CODE_BITS):
        shifter = parts[f"xshift_code{bit}"]
        level[shifter.nets["out"]] = level[shifter.nets["in"]]
    tree = parts["xtree"].nets
    for bit in range(tx_driver.CODE_BITS):
        level[tree[f"sel{bit + 1}"]] = level[tree[f"code{bit}"]]

    selected = []
    for group in range(len(tx_driver.GROUP_SIZES)):
        if level[parts[f"xgroup_{group}"].nets["sel"]]:
            selected += [part.name for part in parts.values()
                         if part.cell == "segment_unit_full"
                         and part.nets["pu_p"] == f"pu_p{group}"]
    return selected


@pytest.mark.parametrize("code", range(16))
def test_code_selects_one_more_unit(code):
    units = selected_units(code)
    print(f"code {code}: {len(units)} units")
    assert len(units) == code + 1


def test_first_code_bit_selects_its_unit_alone():
    assert set(selected_units(1)) - set(selected_units(0)) == {tx_driver.unit_name(1, 0)}
    assert tx_driver.unit_name(1, 0) == "xunit_1_0"


def test_each_group_drives_its_own_units():
    parts = by_name()
    for group, units in enumerate(tx_driver.GROUP_SIZES):
        driver = parts[f"xgroup_{group}"]
        assert driver.cell == f"group_driver_{units}"
        for pin in ("a", "b", "clamp"):
            assert driver.nets[pin] == stages.tree_output(pin, group)
        mine = [part for part in parts.values() if part.cell == "segment_unit_full"
                and part.nets["cl"] == driver.nets["cl"]]
        assert sorted(part.name for part in mine) == [tx_driver.unit_name(group, index)
                                                     for index in range(units)]
        for unit in mine:
            assert (unit.nets["outp"], unit.nets["outn"]) == ("outp", "outn")


def test_phases_run_through_their_shifters():
    parts = by_name()
    retimer = parts["xretimer"].nets
    assert (retimer["ena"], retimer["enb"]) == ("ena", "enb")
    for signal, cell in (("a", "level_shifter_4x"), ("b", "level_shifter_4x"),
                         ("clamp", "level_shifter_4x_high")):
        shifter = parts[f"xshift_{signal}"]
        assert shifter.cell == cell
        assert shifter.nets["in"] == retimer[signal]
        assert parts["xtree"].nets[signal] == shifter.nets["out"]


def test_sheet_places_every_instance():
    text, ports = schematic.views("tx_driver")
    placed = re.findall(r"^C \{(\w+)\.sym\} \S+ \S+ 0 0 \{name=(\w+)\}$", text, re.M)
    assert sorted(placed) == sorted((part.cell, part.name) for part in tx_driver.instances())
    assert [name for name, _ in ports] == [name for name, _ in tx_driver.PORTS]
    for name, _ in tx_driver.PORTS:
        assert f"lab={name}}}" in text
