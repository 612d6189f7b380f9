"""Placement and routing grids of the generator."""

import numpy as np
from laygo2.object.grid import CircularMapping, CircularMappingArray, OneDimGrid
from laygo2.object.grid import PlacementGrid, RoutingGrid

from lattx import kit, templates

# Placement on the manufacturing grid
PLACEMENT_PITCH = kit.GRID_NM

# Track pitch and wire width per metal, in nm
TRACKS = {
    "Metal1": {"pitch": 500, "width": 200},
    "Metal2": {"pitch": 500, "width": 200},
    "Metal3": {"pitch": 500, "width": 200},
    "Metal4": {"pitch": 500, "width": 200},
    "Metal5": {"pitch": 500, "width": 200},
    "TopMetal1": {"pitch": 3280, "width": 1640},
}

# Pairs of a vertical and a horizontal metal
PAIRS = {
    "route_m1m2": ("Metal2", "Metal1"),
    "route_m2m3": ("Metal2", "Metal3"),
    "route_m3m4": ("Metal4", "Metal3"),
    "route_m4m5": ("Metal4", "Metal5"),
    "route_m5t1": ("TopMetal1", "Metal5"),
}


def placement(name="placement"):
    """Placement grid on the manufacturing grid."""
    vertical = OneDimGrid(name=f"{name}_x", scope=[0, PLACEMENT_PITCH], elements=[0])
    horizontal = OneDimGrid(name=f"{name}_y", scope=[0, PLACEMENT_PITCH], elements=[0])
    return PlacementGrid(name=name, vgrid=vertical, hgrid=horizontal)


def _lower_upper(first, second):
    order = kit.METALS
    return (first, second) if order.index(first) < order.index(second) else (second, first)


def routing(name):
    """Routing grid of one metal pair, with its via."""
    vertical, horizontal = PAIRS[name]
    vtrack = dict(TRACKS[vertical])
    htrack = dict(TRACKS[horizontal])

    # TopVia1 pads need the TopMetal1 pitch on the lower metal too
    if "TopMetal1" in (vertical, horizontal):
        vtrack["pitch"] = htrack["pitch"] = TRACKS["TopMetal1"]["pitch"]
    xgrid = OneDimGrid(name=f"{name}_x", scope=[0, vtrack["pitch"]], elements=[0])
    ygrid = OneDimGrid(name=f"{name}_y", scope=[0, htrack["pitch"]], elements=[0])
    lower, upper = _lower_upper(vertical, horizontal)
    via = templates.via(lower, upper)
    return RoutingGrid(
        name=name, vgrid=xgrid, hgrid=ygrid,
        vwidth=CircularMapping([vtrack["width"]]),
        hwidth=CircularMapping([htrack["width"]]),
        vextension=CircularMapping([vtrack["width"] // 2]),
        hextension=CircularMapping([htrack["width"] // 2]),
        vlayer=CircularMapping([[vertical, "drawing"]], dtype=object),
        hlayer=CircularMapping([[horizontal, "drawing"]], dtype=object),
        pin_vlayer=CircularMapping([[vertical, "pin"]], dtype=object),
        pin_hlayer=CircularMapping([[horizontal, "pin"]], dtype=object),
        viamap=CircularMappingArray(elements=np.array([[via]]), dtype=object),
        primary_grid="horizontal",
        vextension0=CircularMapping([vtrack["width"]]),
        hextension0=CircularMapping([htrack["width"]]),
    )


def all_grids():
    """The placement grid and every routing grid, by name."""
    grids = {"placement": placement()}
    grids.update({name: routing(name) for name in PAIRS})
    return grids
