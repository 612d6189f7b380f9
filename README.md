# lattx

lattx generates the pulsed transmit driver of a single-chip NMR probe on IHP SG13G2, together with the layout primitives it is built from. The driver takes a 1.2 V carrier, an enable and a 4-bit amplitude code, and drives a series R-L coil differentially from 3.3 V through an H-bridge of 16 segment units. Between pulses the bridge is stopped, the coil is clamped to vdd and the supply current is leakage only.

The generator is Python on laygo2. It runs inside KLayout, where the kit's SG13_dev PCells draw every device, and it writes one GDS per cell under `build/gds/`. Schematics are drawn apart from the layout in xschem under `xschem/`, and the testbenches are ngspice decks under `benches/`.

## Set-up

You need the IHP SG13G2 PDK under `$PDK_ROOT`, KLayout, xschem, ngspice, Magic and netgen on your `PATH`, and the sign-off command `signoff`. The generator needs laygo2 and matplotlib in the Python that KLayout embeds:

    /usr/bin/python3 -m pip install --break-system-packages -r requirements.txt

Two commands cover the work:

| Command | What it does |
|---|---|
| `make` | builds every layout and netlists every schematic with the default sizes |
| `make check` | runs the tests, then `signoff run` on every configuration |

`make study` runs the output-stage sizing study of `doc/output_stage_study.md`. CI runs `.ci/run`, which installs what it uses, runs `make` and `make check` and prints the open items.

## Sign-off

`signoff` is the sign-off command this project needs. lattx writes none of the checks it makes. Two configurations are run, `signoff/primitives.toml` for the primitives and `signoff/tx_driver.toml` for the driver, and each includes its locked limits file. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which holds every row, cell, fault and view of the specification that is not built or not met yet.

## Cells

| Cell | Contents |
|---|---|
| `hv_nmos_row_2`, `hv_nmos_row_16` | `sg13_hv_nmos` row, 2 um fingers, L 0.45 um, strapped, with its substrate tap (ports D, G, S, B) |
| `hv_pmos_row_2`, `hv_pmos_row_16` | `sg13_hv_pmos` row, 2 um fingers, L 0.45 um, strapped, with its well tap (ports D, G, S, B) |
| `output_leg_quarter`, `output_leg_full` | output leg of 2 or 6 slices and its clamp device (ports out, vdd, vss, gp, gn, gc) |

A slice of the output leg is a pull-up `sg13_hv_pmos`, a pull-down `sg13_hv_nmos` and one `rppd` ballast segment (b 0) from their shared drain to the output. The clamp `sg13_hv_pmos` ties the output to vdd. The quarter leg has a quarter of the full leg's conductance, not a quarter of its slices, so that every finger stays at 40 um or more.

| Cell | Slices | Pull-up per slice | Pull-down per slice | Ballast per slice | Clamp | Size (um) |
|---|---|---|---|---|---|---|
| `output_leg_full` | 6 | 2 x 80 um, L 0.40 um | 2 x 44 um, L 0.8 um | 28 um by 10.1 um | 4 x 45 um, L 0.45 um | 30.0 x 213.0 |
| `output_leg_quarter` | 2 | 2 x 60 um, L 0.40 um | 2 x 40 um, L 0.8 um | 21 um by 10.1 um | 2 x 40 um, L 0.45 um | 23.0 x 139.7 |

From the bottom up, the leg holds the stack of ballasts under the `out` plate on TopMetal1, the vdd strap with its well tap, the pull-ups with the clamp at their left, the pull-downs and the vss strap with its substrate tap. The vdd and vss straps (Metal2 and Metal3, pins on Metal3) run across the whole cell width, so legs placed side by side join them. The gate straps `gp` and `gn` lie between the pull-ups and the pull-downs, and `gc` lies above the clamp. All three are on Metal1 and reach the left side only. Each slice's drain runs on Metal4 and Metal5 from its pull-down, over its pull-up, down to its own ballast head. The leg's own rows (on-resistance, clamp resistance, resistance spread and leakage) are in `signoff/primitives.toml`.

## Repository

| Folder | Contents |
|---|---|
| `lattx/` | generator: kit facts, templates, grids, exporter, primitives |
| `xschem/` | schematics and symbols |
| `benches/` | ngspice decks for sign-off, and `benches/study/` for the sizing study |
| `signoff/` | configurations, locked copies of the specification, pending list |
| `doc/` | sizing study and the design review table |
| `tests/` | pytest, with `tests/cases/` for inputs written here |
