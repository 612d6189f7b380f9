"""Generator stops on bad parameters; ports and devices of the built rows and legs."""

import os

import klayout.db as kdb
import pytest

from conftest import port_labels, read_cell

PIN_LAYERS = {(8, 2): "Metal1", (10, 2): "Metal2", (30, 2): "Metal3", (126, 2): "TopMetal1"}


def labels(path, cell):
    layout, top = read_cell(path, cell)
    return layout, top, port_labels(layout, top)


def count_shapes(layout, top, layer, datatype):
    index = layout.find_layer(layer, datatype)
    region = kdb.Region(top.begin_shapes_rec(index)).merged()
    return region.count()


@pytest.mark.parametrize("cell, params, name", [
    ("hv_nmos_row_2", "fingers=0", "fingers"),
    ("hv_nmos_row_2", "fingers=-4", "fingers"),
    ("hv_nmos_row_2", "finger_width=2.003", "finger_width"),
    ("hv_nmos_row_2", "length=0.445", "length"),
    ("hv_nmos_row_2", "device=nokit_nmos", "device"),
    ("output_leg_quarter", "slices=0", "slices"),
    ("output_leg_quarter", "clamp_fingers=3", "clamp_fingers"),
    ("output_leg_quarter", "ballast_width=0.4", "ballast_width"),
])
def test_bad_parameter_stops(generator, cell, params, name):
    result = generator(cell, params)
    assert result.returncode == 2
    assert f"parameter {name}=" in result.stderr
    assert not os.path.exists(generator.out / f"{cell}.gds")


def test_unknown_cell_stops(generator):
    result = generator("nokit_cell")
    assert result.returncode == 2
    assert "parameter cell='nokit_cell'" in result.stderr


ROWS = ["hv_nmos_row_2", "hv_nmos_row_16", "hv_pmos_row_2", "hv_pmos_row_16",
        "lv_nmos_row_2", "lv_nmos_row_16", "lv_pmos_row_2", "lv_pmos_row_16"]


@pytest.mark.parametrize("cell", ROWS)
def test_row_ports_and_fingers(built, cell):
    from lattx import cells
    params = cells.CELLS[cell][1]
    layout, top, found = labels(built(cell), cell)
    assert found == {"D": (10, 2), "S": (10, 2), "G": (8, 2), "B": (8, 2)}

    # one gate per finger over the active
    gates = kdb.Region(top.begin_shapes_rec(layout.find_layer(5, 0))) & \
        kdb.Region(top.begin_shapes_rec(layout.find_layer(1, 0)))
    assert gates.merged().count() == params["fingers"]

    # thick oxide on the HV rows only
    oxide = layout.find_layer(44, 0)
    thick = oxide is not None and not kdb.Region(top.begin_shapes_rec(oxide)).is_empty()
    assert thick == params["device"].startswith("sg13_hv")


def pin_boxes(layout, top):
    """Pin-purpose box under each port label."""
    boxes = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != 2:
            continue
        shapes = top.shapes(index)
        for text in shapes.each(kdb.Shapes.STexts):
            point = kdb.Point(text.text.x, text.text.y)
            for shape in shapes.each(kdb.Shapes.SBoxes):
                if shape.box.contains(point):
                    boxes[text.text.string] = shape.box
    return boxes


@pytest.mark.parametrize("cell", ["output_leg_quarter", "output_leg_full"])
def test_leg_ports_and_slices(built, cell):
    layout, top, found = labels(built(cell), cell)
    assert found == {"out": (126, 2), "vdd": (30, 2), "vss": (30, 2), "gp": (8, 2),
                     "gn": (8, 2), "gc": (8, 2)}

    # one ballast body per slice
    from lattx import cells
    assert count_shapes(layout, top, 128, 0) == cells.CELLS[cell][1]["slices"]

    # supply straps span the cell, so that legs abutted side by side join
    cell_box = top.bbox()
    boxes = pin_boxes(layout, top)
    for net in ("vdd", "vss"):
        assert boxes[net].left == cell_box.left and boxes[net].right == cell_box.right, net

    # gate straps reach the left side without touching the right one
    for net in ("gp", "gn", "gc"):
        assert boxes[net].left - cell_box.left <= 200, net
        assert cell_box.right - boxes[net].right >= 500, net
