"""Routing grids: wires and vias on every metal pair."""

import numpy as np
import pytest
from laygo2.object.physical import Rect, VirtualInstance

from lattx import grids, kit


def wires_and_cuts(elements):
    wires, cuts = [], []
    for element in elements:
        if isinstance(element, VirtualInstance):
            cuts += [r for r in element.native_elements.values() if r.layer[0] in kit.CUT_RULES]
        elif isinstance(element, Rect):
            wires.append(element)
    return wires, cuts


@pytest.mark.parametrize("name", sorted(grids.PAIRS))
def test_route_with_vias(name):
    grid = grids.routing(name)
    vertical, horizontal = grids.PAIRS[name]
    print(f"route on {name}: {vertical} vertical, {horizontal} horizontal")

    # horizontal wire with a via at each end
    route = grid.route(mn=np.array([[0, 1], [4, 1]]), via_tag=[True, True])
    wires, cuts = wires_and_cuts(route)
    wire = [w for w in wires if w.layer[0] == horizontal]
    assert len(wire) == 1
    (x0, y0), (x1, y1) = wire[0].bbox
    x0, x1 = x0 - wire[0].hextension, x1 + wire[0].hextension
    y0, y1 = y0 - wire[0].vextension, y1 + wire[0].vextension
    pitch = grid.vgrid.range[1] - grid.vgrid.range[0]
    assert y1 - y0 == grids.TRACKS[horizontal]["width"]
    assert x1 - x0 == 4 * pitch + grids.TRACKS[horizontal]["width"]

    # each via is one cut of the kit's size, enclosed by both metals
    cut = kit.CUTS[max(vertical, horizontal, key=kit.METALS.index)]
    size = kit.CUT_RULES[cut]["size"]
    assert len(cuts) == 2
    for rect in cuts:
        (cx0, cy0), (cx1, cy1) = rect.bbox
        assert (cx1 - cx0, cy1 - cy0) == (size, size)
        assert rect.layer[0] == cut


def test_placement_grid_is_the_manufacturing_grid():
    grid = grids.placement()
    assert grid.phy2abs(np.array([35, 70])).tolist() == [7, 14]
    assert grid.abs2phy(np.array([3, 5])).tolist() == [15, 25]


def test_track_pitch_clears_the_kit_space():
    for metal, track in grids.TRACKS.items():
        rules = kit.METAL_RULES[metal]
        assert track["width"] >= rules["width"]
        assert track["pitch"] - track["width"] >= rules["space"], metal


def test_exported_route_keeps_width_and_cuts():
    import pya
    from lattx import export, templates
    from lattx.primitives import draw

    design = draw.new_design("route_test")
    grid = grids.routing("route_m2m3")
    design.route(grid=grid, mn=np.array([[0, 1], [4, 1]]), via_tag=[True, True])
    layout = pya.Layout()
    layout.dbu = kit.DBU_UM
    top = export.write(design, layout, "route_test", templates.devices())
    metal3 = pya.Region(top.shapes(layout.layer(30, 0))).merged()
    via2 = pya.Region(top.shapes(layout.layer(29, 0)))
    print(f"exported Metal3 {metal3.bbox()}, {via2.count()} Via2 cuts")
    assert metal3.count() == 1
    assert metal3.bbox().height() >= grids.TRACKS["Metal3"]["width"]
    assert metal3.bbox().width() >= 2000 + grids.TRACKS["Metal3"]["width"]
    assert via2.count() == 2
