"""Generator entry point, run inside klayout -zz -r."""

import os
import sys
import traceback

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)


def build(names, outdir, overrides=None):
    """Generate cells and write one GDS per cell."""
    from lattx import cells, export, grids, kit, pcell, templates

    device_templates = templates.devices()
    grid_set = grids.all_grids()
    os.makedirs(outdir, exist_ok=True)
    for name in names:
        if name not in cells.CELLS:
            raise kit.ParameterError("cell", name, "is not a lattx cell")
        function, params = cells.CELLS[name]
        params = dict(params, **(overrides or {}))
        print(f"generate {name} {params}", flush=True)
        design = function(name, templates=device_templates, grids=grid_set, **params)
        layout = pcell.new_layout()
        top = export.write(design, layout, name, device_templates)
        path = os.path.join(outdir, f"{name}.gds")
        layout.write(path, pya_options())
        box = top.dbbox()
        print(f"wrote {path} ({box.width():.3f} x {box.height():.3f} um)", flush=True)


def pya_options():
    import pya
    options = pya.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    return options


def _value(text):
    for kind in (int, float):
        try:
            return kind(text)
        except ValueError:
            pass
    return text


def main():
    from lattx import cells, kit
    names = [n for n in globals().get("cells", "all").split(",") if n]
    if names == ["all"]:
        names = list(cells.CELLS)
    overrides = {}
    for item in [i for i in globals().get("params", "").split(",") if i]:
        key, _, value = item.partition("=")
        overrides[key] = _value(value)
    try:
        build(names, globals().get("out", "build/gds"), overrides)
    except kit.ParameterError as error:
        print(f"lattx: error: {error}", file=sys.stderr, flush=True)
        os._exit(2)
    except Exception:
        traceback.print_exc()
        os._exit(1)
    os._exit(0)


main()
