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
| `tapered_chain_3`, `tapered_chain_5` | tapered inverter chain skewed for power-down, 3 or 5 stages (ports in, out, vdd, vss) |

A slice of the output leg is a pull-up `sg13_hv_pmos`, a pull-down `sg13_hv_nmos` and one `rppd` ballast segment (b 0) from their shared drain to the output. The clamp `sg13_hv_pmos` ties the output to vdd. The quarter leg has a quarter of the full leg's conductance, not a quarter of its slices, so that every finger stays at 40 um or more.

| Cell | Slices | Pull-up per slice | Pull-down per slice | Ballast per slice | Clamp | Size (um) |
|---|---|---|---|---|---|---|
| `output_leg_full` | 6 | 2 x 80 um, L 0.40 um | 2 x 44 um, L 0.8 um | 28 um by 10.1 um | 4 x 45 um, L 0.45 um | 30.0 x 213.6 |
| `output_leg_quarter` | 2 | 2 x 60 um, L 0.40 um | 2 x 40 um, L 0.8 um | 21 um by 10.1 um | 2 x 40 um, L 0.45 um | 23.0 x 140.4 |

From the bottom up, the leg holds the stack of ballasts under the `out` plate on TopMetal1, the vdd strap with its well tap, the pull-ups with the clamp at their left, the pull-downs and the vss strap with its substrate tap. The vdd and vss straps (Metal2 and Metal3, pins on Metal3) run across the whole cell width, so legs placed side by side join them. The gate straps `gp` and `gn` lie between the pull-ups and the pull-downs, and `gc` lies above the clamp. All three are on Metal1 and reach the left side only. Each slice's drain runs on Metal4 and Metal5 from its pull-down, over its pull-up, down to its own ballast head. The leg's own rows (on-resistance, clamp resistance, resistance spread and leakage) are in `signoff/primitives.toml`.

## Logic stages

Every gate chain of the driver is built from static CMOS stages in `sg13_hv_nmos` and `sg13_hv_pmos`. In the idle state each stage holds one device off with the full supply across it. That device is narrow and long (L 0.6 um NMOS, 1.0 um PMOS), and the device that is on while idle is short and strong (L 0.45 um NMOS, 0.40 um PMOS).

`lattx/primitives/logic.py` draws a sequence of inverters and 2-input NANDs side by side, with a width, length and finger count for every device. The PMOS devices share one NWell under a well tap row and the NMOS devices sit over a substrate tap row. Tap columns are added between stages so that no device lies more than the latch-up reach from a tap. vdd and vss run on Metal3 across the cell. Each input and output is a vertical Metal2 wire, and stages are joined by Metal3 tracks in the channel between the two rows. The devices of one NAND stand in two columns, and the input named by `inner` has its NMOS next to the output.

| Name | Use |
|---|---|
| `Mos(width, length, fingers)` | one device, total width and length in um |
| `Inverter(pmos, nmos)`, `Nand2(pmos_a, pmos_b, nmos_a, nmos_b, inner)` | one stage |
| `split(device, width, length, max_finger_width)` | a device of any width, rounded to the 5 nm grid, at least the kit minimum, in fingers of at most 40 um by default |
| `generate(name, stages, templates, grids, links, tracks)` | draws the stages and returns a `Block` |
| `Block.pin(stage, name)` | Metal2 wire of an input or of `out` |
| `Block.rails`, `Block.tracks`, `Block.bbox` | Metal3 straps, y of the free channel tracks, outline |
| `Block.place(design, x, y, transform, prefix)` | copies the block into another design, offset and mirrored (`MX`, `MY`) or turned (`R180`), and returns it with its pins moved |
| `link(design, source, target, track)` | joins two Metal2 wires on a Metal3 track |

By default each output is linked to the inner input of the next stage. Pass `links` as a list of (from stage, to stage, input, track) to choose others, and `tracks` to leave more channel tracks for the cell above.

The tapered chain (`lattx/primitives/chain.py`) sizes its stages from the last one. Stage k of N drives `last_size / taper ** (N - 1 - k)` um of NMOS-equivalent width, and a PMOS of `pmos_ratio` (3.0) times that width drives alike. The idle level of the input alternates along the chain, starting at `idle_input`. A stage whose input is high while idle has the strong NMOS and a weak PMOS of `pmos_ratio * weak_ratio` times the stage size, and a stage whose input is low has the strong PMOS and a weak NMOS of `weak_ratio` times the size. `last_weak` sets the weak device of the last stage outright. The sizes of the two test cells are kept in `CHAINS` in `lattx/cells.py`, and their schematics and symbols are written from them by `lattx/schematic.py` when you run `make`.

| Cell | Stages | Taper | Last stage | Weak ratio | Input while idle | Size |
|---|---|---|---|---|---|---|
| `tapered_chain_3` | 3 | 4 | 20 um | 0.25 | high | 10.48 um x 41.78 um |
| `tapered_chain_5` | 5 | 3 | 40 um | 0.25 | high | 15.24 um x 86.78 um |

The sizes are the outlines printed by `make layout` on 2026-12-20. Both cells pass DRC and LVS in `signoff run signoff/primitives.toml` of the same day. No bench measures the chains yet.

## Repository

| Folder | Contents |
|---|---|
| `lattx/` | generator: kit facts, templates, grids, exporter, primitives, and the benches' post-processors under `lattx/measure/` |
| `xschem/` | schematics and symbols |
| `benches/` | ngspice decks for sign-off, and `benches/study/` for the sizing study |
| `signoff/` | configurations, locked copies of the specification, pending list |
| `doc/` | sizing study and the design review table |
| `tests/` | pytest, with `tests/cases/` for inputs written here |
