"""SG13_dev PCell variants drawn and read in KLayout."""

import os

import pya

from lattx import kit

LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"

_scratch = None
_cells = {}


def library():
    """Return the kit's PCell library, or stop when KLayout has not loaded it."""
    lib = pya.Library.library_by_name(LIBRARY)
    if lib is None:
        raise RuntimeError(
            f"KLayout has no {LIBRARY} library: run in klayout -zz -r with "
            "KLAYOUT_PATH set to the kit's libs.tech/klayout folder "
            f"(now {os.environ.get('KLAYOUT_PATH', 'unset')})")
    return lib


def new_layout():
    """Return an empty layout on the kit's technology and grid."""
    layout = pya.Layout()
    layout.technology_name = TECHNOLOGY
    layout.dbu = kit.DBU_UM
    return layout


def variant(layout, pcell, params):
    """Place a PCell variant in a layout and return its cell index."""
    lib = library()
    pcell_id = lib.layout().pcell_id(pcell)
    if pcell_id is None:
        raise RuntimeError(f"{LIBRARY} has no PCell {pcell}")
    return layout.add_pcell_variant(lib, pcell_id, dict(params))


def _key(pcell, params):
    return (pcell, tuple(sorted((k, str(v)) for k, v in params.items())))


def drawn(pcell, params):
    """Draw a variant once in a scratch layout and return its shapes by layer."""
    global _scratch
    key = _key(pcell, params)
    if key in _cells:
        return _cells[key]
    if _scratch is None:
        _scratch = new_layout()
    cell = _scratch.cell(variant(_scratch, pcell, params))
    shapes = {}
    for (name, purpose), (layer, datatype) in kit.LAYERS.items():
        index = _scratch.find_layer(layer, datatype)
        if index is None:
            continue
        boxes = []
        iterator = cell.begin_shapes_rec(index)
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_box() or shape.is_polygon() or shape.is_path():
                box = shape.bbox().transformed(iterator.trans())
                boxes.append((box.left, box.bottom, box.right, box.top))
            iterator.next()
        if boxes:
            shapes[(name, purpose)] = sorted(boxes)
    bbox = cell.bbox()
    result = {"bbox": (bbox.left, bbox.bottom, bbox.right, bbox.top), "shapes": shapes}
    _cells[key] = result
    return result
