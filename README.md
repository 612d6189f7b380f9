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
| `make check` | runs the tests, the guard-ring check (`make rings`), the kit-rule check (`make rules`) and the second simulation of the merged netlists (`make second`), then `signoff run` on every configuration, then the hand calculations and second simulations of the driver's figures (`make crosscheck`) |

The tests read the cells with their default sizes from `build/gds/` and run the generator only for other sizes, bad parameters and sample cells. A test fails when its cell is missing there or older than a generator source, so run `make` before you call pytest alone.

Three targets of the check can be run alone:

| Command | What it does |
|---|---|
| `make merged` | extracts the unit, the group drivers, the buffer tree, the re-timer and the 4x shifters with capacitance only and merges their parallel devices into `build/merged/` |
| `make rules` | checks the wide-line spaces and the latch-up rule LU.b that the kit's KLayout deck lets through, on every cell (`doc/kit_rules.md`) |
| `make second` | runs the group bench on the per-finger and the merged netlists at tt and ss_cold and fails when they differ (`doc/ci_budget.md`) |

Three more targets serve the design work and are not part of CI's check:

| Command | What it does |
|---|---|
| `make study` | the output-stage sizing study of `doc/output_stage_study.md` |
| `make pex` | extracts `output_leg_full` with klayout-pex into `build/pex/` (capacitance only unless `PEX_MODE=RC`) |
| `make budget` | times the re-timer and shifters driving the merged and per-finger group of eight at 16 MHz and 300 MHz with five solver settings, for `doc/ci_budget.md` |
| `make window-second` | runs the driver's window bench at tt with its own solver settings, with gear and with gear at `trtol` 30, and fails when its own settings disagree with gear (`doc/tx_driver.md`) |

CI runs `.ci/run`, which installs what it uses (klayout-pex in its own environment under `build/kpex-venv`), runs `make`, `make pex` and `make check` and prints the open items.

## Sign-off

`signoff` is the sign-off command this project needs. lattx writes none of the checks it makes. Two configurations are run, `signoff/primitives.toml` for the primitives and `signoff/tx_driver.toml` for the driver, and each includes its locked limits file. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which holds every row, cell, fault and view of the specification that is not built or not met yet.

`python3 -m lattx.bench_times build/signoff/NAME` reads the build folder of a finished run and prints the number of ngspice runs of each bench with their total and mean wall-clock time, as a Markdown table. ngspice prints no CPU time in batch mode, so the times come from the modification times of each run's deck and log, and they approach CPU time only while nothing else loads the machine.

## Cells

| Cell | Contents |
|---|---|
| `hv_nmos_row_2`, `hv_nmos_row_16` | `sg13_hv_nmos` row, 2 um fingers, L 0.45 um, strapped, with its substrate tap (ports D, G, S, B) |
| `hv_pmos_row_2`, `hv_pmos_row_16` | `sg13_hv_pmos` row, 2 um fingers, L 0.45 um, strapped, with its well tap (ports D, G, S, B) |
| `lv_nmos_row_2`, `lv_nmos_row_16` | `sg13_lv_nmos` row, 1 um fingers, L 0.13 um, strapped, with its substrate tap (ports D, G, S, B) |
| `lv_pmos_row_2`, `lv_pmos_row_16` | `sg13_lv_pmos` row, 1 um fingers, L 0.13 um, strapped, with its well tap (ports D, G, S, B) |
| `output_leg_quarter`, `output_leg_full` | output leg of 2 or 4 slices and its clamp device (ports out, vdd, vss, gp, gn, gc) |
| `tapered_chain_3`, `tapered_chain_5` | tapered inverter chain skewed for power-down, 3 or 5 stages (ports in, out, vdd, vss) |
| `segment_unit_quarter`, `segment_unit_full` | two output legs and the last stage of each of their five gate chains |
| `group_driver_1`, `group_driver_2`, `group_driver_4`, `group_driver_8` | gating and pre-drivers of a binary group of 1, 2, 4 or 8 units |
| `buffer_tree` | trunk and branch inverters of `a`, `b` and `clamp` and the buffers of the four code bits, from the level shifters to the five group drivers (`doc/buffer_tree.md`) |
| `enable_retimer` | the vddl control of the burst: carrier input, `ena` and `enb` flip-flops, clock gate, phase gates and clear (ports carrier, en, a, b, clamp, ena, enb, vddl, vss) |
| `level_shifter_unit`, `level_shifter_4x`, `level_shifter_4x_high` | vddl-to-vdd shifters: the unit for the code bits, the 4x for `a` and `b` (low while vddl is absent) and for `clamp` (high while vddl is absent) (ports in, out, vddl, vdd, vss) |
| `substrate_tap_row_4`, `substrate_tap_row_32`, `well_tap_row_4`, `well_tap_row_32` | a `ptap1` on vss or an `ntap1` on vdd with 4 or 32 contacts under a Metal2 strap (port vss or vdd) |
| `substrate_guard_ring_10x10`, `substrate_guard_ring_60x30`, `nwell_guard_ring_10x10`, `nwell_guard_ring_60x30` | closed p+ ring on vss, or n+ ring in N-well on vdd, around a hole of 10 x 10 um or 60 x 30 um (port vss or vdd) |
| `matched_pair_2x2`, `matched_pair_4x8` | two `sg13_lv_nmos` devices of 2 units of 2 fingers or 4 units of 8 fingers (2 um, L 0.5 um), common-centroid between dummies, for the receive VGA (ports da, db, ga, gb, s, vss). Thin oxide, because its `delvto_mm` of 3.9 mV um against 7 mV um for `sg13_hv_nmos` gives the same offset with far less area and input capacitance, and the VGA's small signals do not need 3.3 V |
| `current_mirror_1to1`, `current_mirror_1to4` | `sg13_lv_nmos` mirror, diode of 2 units and output of 2 or 8 units (2 fingers of 2 um, L 1 um), common-centroid between dummies, for the receive VGA's bias (ports in, out, vss). Thin oxide for the same reason as the pair |

In a transistor row the gates are strapped on Metal1 above the device, and the sources and drains run on two Metal2 rails across it, 0.24 um apart (M2.e). The HV rows lie under ThickGateOx and the LV rows do not. A 0.13 um gate is narrower than a contact with its poly enclosure, so each LV gate is widened into a 0.30 um poly head around its contact, which sits 0.3 um above the active.

| Cell | Size (um) |
|---|---|
| `hv_nmos_row_2`, `hv_nmos_row_16` | 3.20 x 4.54, 14.82 x 4.54 |
| `hv_pmos_row_2`, `hv_pmos_row_16` | 3.20 x 5.04, 14.82 x 5.04 |
| `lv_nmos_row_2`, `lv_nmos_row_16` | 1.38 x 3.14, 8.52 x 3.14 |
| `lv_pmos_row_2`, `lv_pmos_row_16` | 2.56 x 4.04, 9.70 x 4.04 |

The sizes are the outlines printed by `make layout` on 2026-12-24. All eight rows pass DRC and LVS in `signoff run signoff/primitives.toml` and the kit-rule check in `make rules` of the same day.

A slice of the output leg is a pull-up `sg13_hv_pmos`, a pull-down `sg13_hv_nmos` and one `rppd` ballast segment (b 0) from their shared drain to the output. The clamp `sg13_hv_pmos` ties the output to vdd. The quarter leg has a quarter of the full leg's conductance, not a quarter of its slices, so that every finger stays at 40 um or more. The full leg's ballast is 54 um wide so that the contacts across each of its ends carry the slice current at the kit's 0.3 mA per contact (output-stage study, section Supply and ballast current).

| Cell | Slices | Pull-up per slice | Pull-down per slice | Ballast per slice | Clamp | Size (um) |
|---|---|---|---|---|---|---|
| `output_leg_full` | 4 | 2 x 120 um, L 0.40 um | 2 x 66 um, L 0.8 um | 54 um by 13.06 um | 4 x 45 um, L 0.45 um | 56.0 x 262.2 |
| `output_leg_quarter` | 2 | 2 x 60 um, L 0.40 um | 2 x 40 um, L 0.8 um | 21 um by 10.1 um | 2 x 40 um, L 0.45 um | 23.0 x 139.7 |

From the bottom up, the leg holds the stack of ballasts under the `out` plate on TopMetal1, the vdd strap with its well tap, the pull-ups with the clamp at their left, the pull-downs and the vss strap with its substrate tap. The vdd and vss straps (Metal2 and Metal3, pins on Metal3) run across the whole cell width, so legs placed side by side join them. The gate straps `gp` and `gn` lie between the pull-ups and the pull-downs, and `gc` lies above the clamp. All three are on Metal1 and reach the left side only. Each slice's drain runs on Metal4 and Metal5 from its pull-down, over its pull-up, down to its own ballast head. The Metal1 of each ballast head and foot is carried 4 um in over the body, under its Metal2 and Metal3 strap, so that it holds rows of Via1 along the whole ballast width. In the full leg the `out` plate would be wider than TopMetal1 may be without a slit, so it is drawn as four bands, one over each ballast, 2 um apart, and the segment unit's output straps follow those bands. Drain columns wider than 10 um keep the 0.6 um wide-metal space, and a source strap between two slices that would be wider than 10 um is split down the middle. A substrate tie column 0.5 um wide stands under the vss source strap between every two pull-downs, so that no part of a pull-down lies more than 20 um from a tie (LU.b). The leg's own rows (on-resistance, clamp resistance, resistance spread and leakage) are in `signoff/primitives.toml`.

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

By default each output is linked to the inner input of the next stage. Pass `links` as a list of (from stage, to stage, input, track) to choose others, and `tracks` to leave more channel tracks for the cell above. Links from the same stage may share a track, so that a net that fans out needs only one.

The tapered chain (`lattx/primitives/chain.py`) sizes its stages from the last one. Stage k of N drives `last_size / taper ** (N - 1 - k)` um of NMOS-equivalent width, and a PMOS of `pmos_ratio` (3.0) times that width drives alike. The idle level of the input alternates along the chain, starting at `idle_input`. A stage whose input is high while idle has the strong NMOS and a weak PMOS of `pmos_ratio * weak_ratio` times the stage size, and a stage whose input is low has the strong PMOS and a weak NMOS of `weak_ratio` times the size. `last_weak` sets the weak device of the last stage outright. The sizes of the two test cells are kept in `CHAINS` in `lattx/cells.py`, and their schematics and symbols are written from them by `lattx/schematic.py` when you run `make`.

| Cell | Stages | Taper | Last stage | Weak ratio | Input while idle | Size |
|---|---|---|---|---|---|---|
| `tapered_chain_3` | 3 | 4 | 20 um | 0.25 | high | 10.48 um x 46.78 um |
| `tapered_chain_5` | 5 | 3 | 40 um | 0.25 | high | 16.62 um x 86.78 um |

The sizes are the outlines printed by `make layout` on 2026-12-20. Both cells pass DRC and LVS in `signoff run signoff/primitives.toml` of the same day. No bench measures the chains yet.

## Segment units and group drivers

The stages of the units and of the group drivers are listed once, in `lattx/tables/stages.py`. Each entry is a `Gate`: a name, a `stages.Inverter` or `stages.Nand2` with its device sizes, the nets on its input pins and its output net. For a NAND the input listed first (pin `a`) is the inner one, whose NMOS sits next to the output. The group tables hold the sizes for one unit, and `group(n)` multiplies every width by n. A device gets one finger per 40 um of width. The layouts and the schematics are both drawn from these tables, so an edit there reaches both when you run `make`.

| Name | Use |
|---|---|
| `stages.inverter(name, source, output, pmos, nmos)`, `stages.nand2(name, near, far, output, pmos, nmos)` | one table entry, devices as (width um, length um) |
| `stages.scaled(gates, factor)`, `stages.group(units)` | the same stages with every width multiplied |
| `stages.UNIT_FULL`, `stages.UNIT_QUARTER`, `stages.GROUP_PER_UNIT`, `stages.buffer_tree()` | the tables |
| `group_driver.stage_row(name, gates, ports, ...)` | draws a table in one row, as the group drivers and the buffer tree are drawn |
| `group_driver.plan(gates)` | the links of every shared net, with the fewest tracks that keep overlapping nets apart |
| `draw.copy_design(..., nets)` | copies a design with its pins renamed, or left as bare metal where a net maps to None |

The group driver is one row of stages in the order `gate_a`, `pre_pu_p`, `pre_pd_p`, `invert_clamp`, `delay_clamp_1`, `delay_clamp_2`, `pre_cl`, `pre_pd_n`, `pre_pu_n`, `gate_b`. Every net between stages runs on a Metal3 track of the channel, and `sel` joins the two gating NANDs on a track of its own. The inputs and outputs are labelled on their Metal2 wires, and vdd and vss on the Metal3 straps across the cell.

| Port | Direction | Function |
|---|---|---|
| `a`, `b` | in | phases |
| `clamp` | in | clamp request, high while idle |
| `sel` | in | code bit of the group |
| `pu_p`, `pd_p_b`, `pu_n`, `pd_n_b`, `cl` | out | to the last stages in the units |
| `vdd`, `vss` | supply | |

Each leg follows one phase: leg p pulls up while its unit is selected and `a` is high and pulls down otherwise during a burst, and leg n does the same with `b`. While `clamp` is high, the bridge is off and the clamp pair holds both outputs at vdd. Every stage is skewed for power-down, so the bridge opens fast and closes slowly. `doc/segment_unit.md` describes the circuit, its benches and rows and their figures.

The segment unit stacks leg p under a mirrored leg n, so that their vss straps meet in the middle of the unit. The five last-stage inverters stand in a column at the left of the legs. The drivers of `gpd_p` and `gpu_p` (and of `gpd_n` and `gpu_n`) share one stage row whose channel lies level with the leg's `gp` and `gn` straps, and each output reaches its strap as wide as the strap (0.6 um): 2.6 um of Metal2 from a pull-up driver or 5.3 um of Metal3 from a pull-down driver (full unit), then 1.7 um of Metal1. The `gcl` driver stands in the row of leg p, and `gcl` runs on a 2 um Metal4 bus to the clamp straps of both legs. `outp` and `outn` are TopMetal1 straps over the legs' output plates, split into strips of at most 25 um so that no slit is needed. vdd is a Metal2 and Metal3 strap across the unit at each leg's vdd band, joined by a Metal5 bus on the left, and vss is one strap across the middle. Every strap runs across the full unit width, so units placed side by side along x join them. The gate nets `gpu_p`, `gpd_p`, `gpu_n`, `gpd_n` and `gcl` are labelled on the legs' gate straps, so that the benches can probe them in the extracted netlist.

| Port | Direction | Function |
|---|---|---|
| `outp`, `outn` | inout | outputs of leg p and leg n |
| `pu_p`, `pd_p_b`, `pu_n`, `pd_n_b`, `cl` | in | from the group driver |
| `vdd`, `vss` | supply | |

| Cell | Leg | Size (um) | MOS in the extracted netlist |
|---|---|---|---|
| `segment_unit_full` | `output_leg_full` | 67.06 x 525.68 | 52 |
| `segment_unit_quarter` | `output_leg_quarter` | 33.48 x 280.72 | |
| `group_driver_1` | | 35.56 x 38.58 | 28 |
| `group_driver_2` | | 35.56 x 68.58 | 28 |
| `group_driver_4` | | 38.18 x 88.58 | 32 |
| `group_driver_8` | | 51.94 x 88.58 | 55 |
| `buffer_tree` | | 69.80 x 70.78 | 53 |

The sizes are the outlines printed by `make layout` on 2026-12-20 (the full unit's at commit f9a82e1, with 54 um ballasts), and the device counts come from the per-finger netlists of `make merged` of the same day, which keep one device per drawn finger. Every cell passes DRC and LVS in `signoff run signoff/primitives.toml` of that day.

## Transistor-level cells

Cells that are not chains of inverters and NANDs, such as the enable re-timer and the level shifters, are written as device tables in the form of `lattx/circuit.py`. A `Circuit` holds its ports with their directions, one `Device` per MOS (model, drain, gate, source, bulk, total width, length and fingers), the sections it is drawn in and the inner nets to be labelled. A section holds devices of one oxide under one NWell, whose net is the section's `well`, as (PMOS, NMOS) columns from left to right. Every NMOS bulk is vss. `circuit.check` stops on a table that disagrees with itself.

You add a cell by entering its table in `cells.CIRCUITS` under the cell's name. `make` then draws it with `lattx/primitives/cmos_cell.py`, writes a flat schematic and a symbol for it under `xschem/` with `lattx/schematic.py`, and netlists it. The views are written again whenever `lattx/circuit.py`, `lattx/schematic.py`, `lattx/cells.py` or the module that holds the table as a global changes. A table that no lattx module holds as a global makes its views depend on every generator source. The cell is signed off once you list it in a signoff configuration.

Each section has a PMOS row under its well tap row and an NMOS row over a substrate tap row, with a tie column at each end and at most 30 um between tie columns. Thick sections lie under ThickGateOx. A PMOS source on the section's well and an NMOS source on vss run straight into their tap, and a device listed with only its drain on that supply is drawn the other way round. Every other terminal reaches the channel between the rows on a Metal2 vertical, one for each net of a column. A net that spans two columns, is a port or a label, or must reach a rail gets a Metal3 track in the channel, and the tracks are assigned by the left-edge algorithm, so the channel grows with the largest number of nets that overlap along x. All sections share the channel. A supply net used as a gate, a drain or a source off its own rail is joined to its rail in a tie column of a section that carries it. vss runs on Metal3 across the cell and each well net across its run of adjacent sections. Ports and labels are pinned on their track or rail.

| Between | Least gap | Reason |
|---|---|---|
| columns | 0.7 um | pSD space of neighbouring PMOS |
| sections on one well net | 0.74 um | nBuLay space on one net, from the nBuLay of the ntap1 PCell |
| sections on different well nets | 2.44 um | nBuLay space on different nets |
| tie columns of one section | 1.98 um | nBuLay notch between the ties |

The generator refuses a finger under 0.3 um that is off the 10 nm grid, which the PCell would draw without contacts, a column without a device and a well on vss. A section without PMOS gets no NWell, and its well may be None. A section's `ties` can name the columns that an inner tie column follows, for cells whose ties must stand symmetric. The generator then places exactly those and refuses ties that stand closer than the nBuLay notch or leave a column more than 30 um past its tie. The verticals of a column never share an x, so a column is at least 0.52 um wide for each net it routes, and the channel holds every net on one straight track. Input ports that reach a single column get a 0.6 um track.

A section marked `compact` holds a local clock inverter and the two pass columns around it, and `lattx/primitives/clock_group.py` draws it as a whole. Its NMOS sit just under the well instead of on the NMOS row, one poly line joins the gates of each column, and the local clock runs on a short Metal1 strip instead of the channel, so that it carries well under 1 fF of wiring. The section must hold exactly three columns: a pass column whose gates take the carrier, an inverter on the rails from the carrier to the local clock, and a pass column whose gates take the local clock, each device one finger of at most 0.3 um. The local clock may reach nothing else, and the generator stops on any other table. The `ena` flip-flop of the re-timer uses one (`doc/enable_retimer.md`, section Layout).

The tables in `tests/cases/sample_circuits.py` exercise the generator: five written samples, a compact clock group and `random_circuit(seed)`, which draws random columns over eight signal nets and the three supplies. The five samples and the random tables of seeds 0 to 23 passed DRC and LVS in `signoff run --only drc,lvs` on configurations that list them with the primitives' limits, on 2026-12-20.

| Sample | Contents | Size (um) |
|---|---|---|
| `sample_latch` | D-latch with asynchronous clear, thin oxide on vddl | 14.12 x 9.79 |
| `sample_gates` | NOR2, NAND2, NAND3 and a two-finger inverter | 20.16 x 9.95 |
| `sample_shifter` | level shifter, thin input stage and thick cascoded latch | 26.74 x 16.78 |
| `sample_mixed` | corner cases of the routing and a section with an inner tie column | 58.29 x 10.74 |
| `sample_oxides` | thin and thick sections side by side on one well, two thick sections on another | 30.76 x 10.22 |
| `sample_clock_group` | a compact clock group clocking a latch pair, then two inverters | 17.46 x 9.07 |

`sample_clock_group` passed DRC and LVS in `signoff run --only drc,lvs` on a configuration that lists it with the primitives' limits, on 2026-12-20, at commit 190b5bf.

## Enable re-timer and level shifters

The re-timer and the level shifters are transistor-level tables in `lattx/tables/retimer.py` and `lattx/tables/level_shifter.py`. `doc/enable_retimer.md` describes their circuits, their benches and their rows, and gives the figures of their sign-off runs. Their pulse counts and widths are measured by `lattx/measure/pulses.py`, and `tests/faults/no_retiming.patch` plants the fault that gates the carrier with `en` directly.

| Cell | Size (um) | MOS |
|---|---|---|
| `enable_retimer` | 146.55 x 17.54 | 85 |
| `level_shifter_unit` | 25.98 x 18.26 | 12 |
| `level_shifter_4x` | 61.70 x 24.26 | 12 |
| `level_shifter_4x_high` | 61.70 x 24.26 | 12 |

The outlines are those printed by `make layout` on 2026-12-20, and all four cells pass DRC and LVS in `signoff run signoff/primitives.toml` of that day, the re-timer at commit 190b5bf. The re-timer's MOS count is that of its netlist extracted by `signoff extract` at that commit.

## Matched pair and current mirror

The matched pair and the current mirror of the receive VGA are transistor-level tables in `lattx/tables/matched.py`, one row of NMOS units with a dummy at each end. `doc/matching.md` describes their design, their benches and rows, and compares their mismatch figures with a Pelgrom hand calculation, which `python3 -m lattx.pelgrom` recomputes from the kit's mismatch parameters.

| Cell | Size (um) | MOS |
|---|---|---|
| `matched_pair_2x2` | 19.90 x 7.51 | 12 |
| `matched_pair_4x8` | 87.04 x 7.51 | 80 |
| `current_mirror_1to1` | 25.90 x 5.95 | 12 |
| `current_mirror_1to4` | 49.56 x 5.95 | 24 |

The outlines are those printed by `make layout` on 2026-12-20. The MOS counts, one per finger with the dummies, are those Magic extracted in `signoff run signoff/primitives.toml --only spec` of that day, and all four cells pass DRC and LVS in `signoff run signoff/primitives.toml --only drc,lvs` of the same day.

## Tap rows and guard rings

The tap rows are drawn with the kit's tap PCells and the guard rings from shapes, by `lattx/primitives/taps.py`. signoff's LVS refuses a cell without a device, so these cells are judged by the project's guard-ring check instead, which `make rings` runs. `doc/guard_rings.md` describes the cells, the check and the open-ring fault.

## Transmit driver

The driver is composed in `lattx/driver/tx_driver.py`: its ports, and every instance with the nets on its pins. `make` writes its schematic and symbol (`xschem/tx_driver.sch`, `xschem/tx_driver.sym`) from that list and netlists it with the other cells. The cells are placed as the plan orders them: the re-timer, three 4x shifters for `a`, `b` and `clamp`, four unit shifters for the code bits, the buffer tree, five group drivers of 1, 1, 2, 4 and 8 units, the first always selected, and 16 full segment units. A unit is named by its group and its place in the group (`xunit_1_0` is the unit that `code0` selects). The re-timer's `ena` and `enb` are ports of the re-timer and nets of the driver's top level, so that the code sweep can hold them.

| Port | Direction | Function |
|---|---|---|
| `carrier` | in | square-wave carrier at vddl, 16 MHz nominal |
| `en` | in | transmit enable at vddl |
| `code0` to `code3` | in | amplitude code at vddl, `code0` the least significant bit |
| `outp`, `outn` | out | differential drive to the coil |
| `vddl`, `vdd`, `vss` | supply | 1.2 V logic, 3.3 V bridge, ground |

Until the driver is laid out, `signoff/tx_driver.toml` holds its schematic to every row of the specification. Its benches are under `benches/tx_driver/`, and their post-processors are `lattx/measure/burst.py` (half-cycles, turn-on, turn-off and supply current of the differential output) and `lattx/measure/codes.py` (the code sweep and its state check). `make crosscheck` compares the figures of the last sign-off runs with hand calculations and second simulations (`lattx/measure/crosscheck.py`). `doc/tx_driver.md` is the driver's datasheet draft, with the benches, their figures and the comparisons.

The cell tables that both the layouts and the schematics are drawn from live in `lattx/tables/` (stages, re-timer, level shifters, matched pair and mirror). No primitive reads a module that reads the primitives: the generators under `lattx/primitives/` take the tables as parameters from `lattx/cells.py`.

## Repository

| Folder | Contents |
|---|---|
| `lattx/` | generator: kit facts, templates, grids, exporter, primitives, the cell tables under `lattx/tables/`, the driver's composition under `lattx/driver/`, the benches' post-processors under `lattx/measure/` and the guard-ring and kit-rule checks under `lattx/checks/` |
| `xschem/` | schematics and symbols |
| `benches/` | ngspice decks for sign-off, `benches/tx_driver/` for the driver's benches and their hand and second simulations, `benches/study/` for the sizing study and `benches/budget/` for the CI budget probe |
| `signoff/` | configurations, locked copies of the specification, pending list |
| `doc/` | sizing study, segment unit and group driver, buffer tree, re-timer and level shifters, power-down current of the driver, the driver's datasheet draft, matched pair and current mirror, CI budget and the design review table |
| `tests/` | pytest, with `tests/cases/` for inputs written here and `tests/faults/` for the faults that signoff plants |
