"""Sample device tables drawn to GDS, run inside klayout -zz -r."""

import os
import sys
import traceback

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
for folder in (ROOT, os.path.join(ROOT, "tests", "cases")):
    if folder not in sys.path:
        sys.path.insert(0, folder)


def main():
    from lattx import export, grids, pcell, templates
    import pya
    from lattx.primitives import cmos_cell
    import sample_circuits

    device_templates = templates.devices()
    grid_set = grids.all_grids()
    out = globals().get("out", "build/samples")
    names = [name for name in globals().get("cells", "all").split(",") if name]
    if names == ["all"]:
        names = list(sample_circuits.SAMPLES)
    os.makedirs(out, exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    for name in names:
        print(f"draw {name}", flush=True)
        if name.startswith("random_"):
            table = sample_circuits.random_circuit(int(name.split("_")[1]))
        else:
            table = dict(sample_circuits.SAMPLES, **sample_circuits.COMPACT)[name]
        design = cmos_cell.generate(name, table, device_templates, grid_set)
        layout = pcell.new_layout()
        top = export.write(design, layout, name, device_templates)
        path = os.path.join(out, f"{name}.gds")
        layout.write(path, options)
        box = top.dbbox()
        print(f"wrote {path} ({box.width():.3f} x {box.height():.3f} um)", flush=True)


try:
    main()
except Exception:
    traceback.print_exc()
    os._exit(1)
os._exit(0)
