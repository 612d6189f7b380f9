"""Stage block drawn alone and placed moved, for test_logic, run inside klayout -zz -r."""

import json
import os
import sys
import traceback

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

# Offsets and orientations the test places the block with, in nm
PLACEMENTS = {"R0": (3000, 5000), "MX": (1000, 60000), "MY": (40000, 0), "R180": (35000, 45000)}


def main():
    from lattx import export, grids, pcell, templates
    from lattx.primitives import draw, logic

    device_templates = templates.devices()
    grid_set = grids.all_grids()
    stages = [
        logic.Nand2(pmos_a=logic.Mos(2.0, 1.0), pmos_b=logic.Mos(3.0, 0.4),
                    nmos_a=logic.Mos(4.0, 0.45), nmos_b=logic.Mos(0.6, 0.6, 2), inner="b"),
        logic.Inverter(pmos=logic.Mos(6.0, 0.4, 2), nmos=logic.Mos(0.5, 0.6)),
    ]
    out = globals().get("out", "build/place_block")
    os.makedirs(out, exist_ok=True)

    # draw the block alone
    block = logic.generate("block", stages, device_templates, grid_set, tracks=2)
    layout = pcell.new_layout()
    export.write(block.design, layout, "block", device_templates)
    layout.write(os.path.join(out, "block.gds"))
    report = {"block": {"stages": block.stages, "rails": block.rails, "tracks": block.tracks,
                        "bbox": block.bbox}}

    # place a fresh copy once per orientation
    for transform, (x, y) in PLACEMENTS.items():
        print(f"place {transform} at {x}, {y}", flush=True)
        parent = draw.new_design(f"placed_{transform}")
        source = logic.generate("block", stages, device_templates, grid_set, tracks=2)
        placed = source.place(parent, x, y, transform, prefix="copy_")
        layout = pcell.new_layout()
        export.write(parent, layout, f"placed_{transform}", device_templates)
        layout.write(os.path.join(out, f"placed_{transform}.gds"))
        report[transform] = {"stages": placed.stages, "rails": placed.rails,
                             "tracks": placed.tracks, "bbox": placed.bbox, "at": [x, y]}
    with open(os.path.join(out, "pins.json"), "w") as handle:
        json.dump(report, handle, indent=1)
    print("wrote", out, flush=True)


try:
    main()
except Exception:
    traceback.print_exc()
    os._exit(1)
os._exit(0)
