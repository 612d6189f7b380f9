# CI budget of the extracted driver

CI must end within 120 minutes on a machine that may have only 2 cores, so the whole CI run is held to 200 CPU-minutes, and the project aims at 120. The driver is re-simulated in CI from its extracted layout. The cost of a transient grows with the number of PSP instances in the netlist and with the number of timepoints, which the switching edges set, and every carrier edge runs through about a dozen stages in turn from the re-timer to the coil. This page measures that cost on the largest part of the driver that is drawn today, the re-timer and the 4x shifters of `a`, `b` and `clamp` driving the group of eight units, and projects every item of the driver's CI run from it.

## Netlist of the driver's transients

The driver's transients run on a capacitance-only netlist whose parallel devices are merged. `make merged` extracts each cell with Magic through `signoff extract benches/c_only.toml CELL` and merges it with `python3 -m lattx.merge`. MOS fingers with the same model, length, gate, bulk and drain and source (in either order) become one device, with the widths, finger counts, areas and perimeters summed and the areas of a swapped finger added to the other side. `rppd` segments with the same nets and size become one with `m` summed. Each slice keeps its own drain net and ballast, so only the two fingers of a slice merge. The step writes `build/merged/CELL.spice`, keeps the per-finger netlist as `CELL.finger.spice`, writes the extractor into `CELL.extractor` and ends with `signoff run benches/merged.toml --only pex`, which reads the merged netlists through the cells' `extracted` setting. In the run of commit 96b42f6 on 2026-12-20 signoff matched all six merged netlists against their schematics and passed them. The primitives keep their own sign-off netlists (`rc` for the legs and units).

klayout-pex was tried first. Its command line has no switch for device combination, and its LVS runs with `combine_devices` off, so it was run from Python with that script parameter set on (klayout-pex 0.6.12, 2.5D engine, capacitance only, on `segment_unit_full` and `group_driver_8` of commit e95c1bb). Its LVS of the unit reported "Netlists don't match", and the unit's netlist held no `rppd` ballast at all, which leaves every slice drain floating. That netlist cannot be simulated, so Magic's merged netlist serves the driver. The same klayout-pex release does extract the ballasts of the leg alone (`make pex`).

| Cell | PSP instances, one per finger | PSP instances, merged |
|---|---|---|
| `segment_unit_full` (4-slice legs) | 52 | 28 |
| `group_driver_1` | 24 | 24 |
| `group_driver_8` | 50 | 24 |
| `enable_retimer` | 85 | 85 |
| `level_shifter_4x`, `level_shifter_4x_high` | 12 each | 12 each |

The counts are those of `make budget` at commit 96b42f6 (`build/budget/summary.txt`). The merged unit also holds its 8 ballasts, one per slice.

## Second simulation of the merged netlist

`make second` runs the group bench (`benches/group.sp`, the groups of one, two, four and eight with their units into their share of the coil) once on the per-finger and once on the merged netlists, at tt and ss_cold, and compares the figures of the group of eight with `python3 -m lattx.measure.agree`. It fails when the plateau differs by more than 0.1 % or the turn-off from `b`, the gap or a dead time by more than 20 ps. `make check` runs it in CI.

| Figure | tt, per finger | tt, merged | ss_cold, per finger | ss_cold, merged |
|---|---|---|---|---|
| plateau (V) | 3.0188 | 3.0188 | 2.7251 | 2.7251 |
| turn-off from `b` (ns) | 0.5879 | 0.5913 | 0.6142 | 0.6152 |
| gap (ns) | 0 | 0 | 0 | 0 |
| smallest dead time (ns) | 0.3538 | 0.3579 | 0.3833 | 0.3865 |
| largest dead time (ns) | 0.4856 | 0.4831 | 0.5212 | 0.5172 |
| CPU (s) | 40.2 | 24.5 | 46.3 | 29.6 |

The figures are from `make second` on 2026-12-20 in the working tree that was committed as 0e5ff5c, with the groups of two and four, the delay stages of the group drivers and the buffer tree (`build/budget/second.txt`), with the 54 um ballasts. The bench now holds 15 units instead of 9. The largest difference is 4.1 ps, and the merged netlist takes 61 to 64 % of the per-finger CPU time. The tolerance of 20 ps is kept. At commit 94da579, with the groups of one and eight alone and the group drivers without their delay stages, the same comparison gave at most 3.9 ps, at most 3.8 ps with the 42 um ballasts at commit 96b42f6, and at most 5.4 ps with the 6-slice legs of commit 0cab677, with equal plateaus each time.

## Probes

`make budget` runs `benches/budget/burst.sp` at tt on one thread. The re-timer and the three 4x shifters, extracted with capacitance only, take an ideal carrier and `en` at vddl and drive the group of eight into two locked coils in series, so no phase source is ideal. Two bursts are timed, a 312.5 ns burst of five 16 MHz cycles (420 ns simulated, 1 ns largest step) and 48 cycles at 300 MHz (190 ns simulated, 0.25 ns largest step). Each runs on the per-finger and on the merged netlists with five solver settings: gear at the defaults, gear with `trtol` 30, with `trtol` 100 and with `reltol` 4e-3, and the trapezoidal method at the defaults. KLU is on in every run. The post-processor `lattx.measure.pulses` counts the half-cycles of each polarity of the differential output at half of vdd (a quarter of vdd at 300 MHz) and gives the narrowest as a share of the period, and the deck measures the turn-off as the last crossing of that level after the closing edge. Each run is then compared with the per-finger run at the defaults, the second simulation, and agrees when its turn-off is within 20 ps, its narrowest pulse within 1 % of the period and both pulse counts are equal.

| Burst | Netlist | Setting | CPU (s) | Turn-off (ns) | Half-cycles a / b | Narrowest (% of T) | Agrees |
|---|---|---|---|---|---|---|---|
| 16 MHz | per finger | gear | 55.7 | 2.031 | 5 / 5 | 47.13 | reference |
| 16 MHz | per finger | `trtol` 30 | 31.4 | 2.016 | 5 / 5 | 47.02 | yes |
| 16 MHz | per finger | `trtol` 100 | 24.1 | 1.908 | 5 / 5 | 46.88 | no, 123 ps |
| 16 MHz | per finger | `reltol` 4e-3 | 32.7 | 2.010 | 5 / 5 | 47.01 | no, 21.4 ps |
| 16 MHz | per finger | trapezoidal | 36.6 | 2.048 | 5 / 5 | 47.17 | yes |
| 16 MHz | merged | gear | 38.8 | 2.036 | 5 / 5 | 47.13 | yes |
| 16 MHz | merged | `trtol` 30 | 16.6 | 2.020 | 5 / 5 | 47.04 | yes |
| 16 MHz | merged | `trtol` 100 | 12.1 | 1.908 | 5 / 5 | 46.88 | no, 122 ps |
| 16 MHz | merged | `reltol` 4e-3 | 16.3 | 2.016 | 5 / 5 | 47.03 | yes |
| 16 MHz | merged | trapezoidal | 18.2 | 2.053 | 5 / 5 | 47.16 | no, 21.6 ps |
| 300 MHz | per finger | gear | 191.5 | 2.010 | 46 / 43 | 8.52 | reference |
| 300 MHz | per finger | `trtol` 30 | 104.4 | 2.026 | 46 / 43 | 8.23 | yes |
| 300 MHz | per finger | `trtol` 100 | 69.5 | 1.657 | 46 / 43 | 12.65 | no, 353 ps and 4.1 % |
| 300 MHz | per finger | `reltol` 4e-3 | 101.3 | 2.019 | 46 / 43 | 8.15 | yes |
| 300 MHz | per finger | trapezoidal | 124.9 | 2.017 | 46 / 43 | 8.61 | yes |
| 300 MHz | merged | gear | 116.1 | 2.013 | 46 / 43 | 8.49 | yes |
| 300 MHz | merged | `trtol` 30 | 58.6 | 2.029 | 46 / 43 | 8.36 | yes |
| 300 MHz | merged | `trtol` 100 | 37.6 | 1.698 | 46 / 43 | 5.95 | no, 312 ps and 2.6 % |
| 300 MHz | merged | `reltol` 4e-3 | 58.4 | 2.030 | 46 / 43 | 8.34 | yes |
| 300 MHz | merged | trapezoidal | 72.1 | 2.013 | 46 / 43 | 8.34 | yes |

The figures are from `make budget` at commit 96b42f6 on 2026-12-20 (`build/budget/summary.txt`), run with six runs at a time while a sign-off run shared the machine. The comparisons were made again on the same runs at commit 6d6ca45, whose Makefile waits for the reference run before it compares. The legs of these runs have 42 um ballasts. The ballasts were widened to 54 um afterwards (commit f9a82e1), which adds wiring capacitance to each slice but no instance, and `make budget` was not run again on them. The merged netlist at the defaults agrees in both bursts, within 5.5 ps and 3.1 ps of turn-off. `trtol` 100 fails in both. `trtol` 30, `reltol` 4e-3 and the trapezoidal method agree or miss by at most 1.6 ps past the 20 ps of turn-off, and their turn-off differences of 2.7 to 21.6 ps show that the turn-off row's 20 ps is where they part from the defaults. In the first run of the same probes, on the 6-slice legs at commit 0cab677, merged `trtol` 30 missed at 300 MHz by 21.7 ps and merged `reltol` 4e-3 at 16 MHz by 22.4 ps. The count and the narrowest pulse agreed with the defaults in every setting but `trtol` 100, within 0.37 % of the period. So a bench whose rows are counts and pulse widths (the window and the 300 MHz stretch) can take `trtol` 30 once its own second simulation agrees, and the short burst, whose turn-on and turn-off rows are times, stays at the defaults.

At 300 MHz the group of eight gives 46 and 43 half-cycles at a quarter of vdd instead of 48 and 48, and its narrowest is 8.5 % of the period, because the units' gate chains are skewed to open fast and close slowly for power-down and cannot follow a 1.67 ns half-period. The 300 MHz rows are stretch rows (`lattx:stretch:op300`).

The merged netlist took 70 % of the per-finger CPU time at 16 MHz and 61 % at 300 MHz in this run. Run side by side with the 6-slice merged netlist of commit 0cab677, by hand at commit 96b42f6 with the same deck, so that both saw the same load, the 4-slice merged netlist took 28.2 and 27.1 s against 32.6 and 33.6 s (0.83 times), with the same pulse counts. The same merged 16 MHz run took 38.8 s in `make budget` beside other work, so CPU times here move by about 40 % with the machine's load, and the projection below takes the loaded figures.

Three smaller probes time the items that are not busy transients, at tt on the merged netlist:

| Probe | What it runs | CPU (s) |
|---|---|---|
| `idle` | the same circuit with `en` low and the carrier running, 1.5 us at a 10 ns largest step | 9.7 |
| `codes_merged` | the group of eight with `a` held, a `.dc` sweep of its `sel` over 34 points | 1.0 |
| `codes_rc` | the same sweep on the units as signoff extracts them for the primitives, with wire resistance | 5.0 |

## Projection

The driver's merged netlist is counted from the drawn cells: 16 full units (448 instances), five group drivers of 28 (140), the buffer tree (52), the re-timer (85) and seven shifters (84), 809 instances against 369 in the probe. Each item is the probe's rate per simulated ns, scaled by 2.19 for the instance ratio, times the item's simulated time and runs. Linear scaling in the instance count is taken because the added instances are units, group drivers and tree stages that switch with every edge. The rates are 0.092 s per ns at 16 MHz and 0.61 s per ns at 300 MHz at the defaults, and 0.040 and 0.31 with `trtol` 30, from the probe of commit 96b42f6, whose group of eight had 24 instances before its delay stages. The extractor is Magic through `signoff extract`, capacitance only, merged by `lattx.merge`, the gear method, KLU and one thread.

| Item | Runs | Basis | CPU-min, defaults | CPU-min, as planned |
|---|---|---|---|---|
| window, 3.5 us | 5 corners | 16 MHz rate | 58.8 | 25.2 (`trtol` 30) |
| 300 MHz stretch, 190 ns | 5 corners | 300 MHz rate | 21.1 | 10.7 (`trtol` 30) |
| short burst, 0.6 us | 5 corners | 16 MHz rate | 10.1 | 10.1 |
| no-clamp and no-re-timing faults, the short burst again | 2 x 5 corners | 16 MHz rate | 20.2 | 20.2 |
| power-down, 1.5 us at a 10 ns step | 5 corners | `idle` | 1.8 | 1.8 |
| code sweep, 32 points | 5 corners and 20 samples | `codes_merged`, scaled by 3.1 for the group's 248 instances | 1.3 | 1.3 |
| `codes_rc`, 32 points | 5 corners | `codes_rc`, scaled by 3.1; the buses will add resistors | 1.2 | 1.2 |
| halved-segment fault, the code sweep | 5 corners and 20 samples | as the code sweep | 1.3 | 1.3 |
| DRC of the driver | 1 | 55 CPU-s for one unit, times 16 | 14.7 | 14.7 |
| extraction of the driver, in the build and in signoff's match | 2 | 8.0 CPU-s for one unit, 3.0 for the group of eight and 2.5 for the re-timer, times 16, 5 and 1, and 1 for each shifter | 5.1 | 5.1 |
| LVS of the driver | 1 | 12.9 CPU-s for one unit and the group of eight together, times 16 | 3.4 | 3.4 |
| layout faults (halved segment, no clamp, no re-timing): build, extraction and LVS of each | 3 | 3 CPU-min of build each, and the two lines above | 34.5 | 34.5 |
| `make merged` and `make second` | 1 | measured | 4.8 | 4.8 |
| the rest of CI: install, build, tests, `make pex`, rings and the primitives' sign-off | 1 | clean-clone run of commit 0e5ff5c, less `make merged` and `make second` | 49.1 | 49.1 |
| all | | | 227 | 183 |

The extraction, LVS and DRC lines are measured on the 4-slice unit (`signoff extract benches/c_only.toml`, and `signoff run --only lvs` and `--only drc` on a configuration of the unit and the group of eight, timed with `/usr/bin/time` at commit 96b42f6 on 2026-12-20 while a sign-off run shared the machine) and scaled by the unit count, which is a linear estimate, not a measurement of the driver. The build of a fault's copy is not measured. `make merged` took 139 CPU-s for nine cells and `make second` 157 CPU-s for the bench of 15 units, both timed with `/usr/bin/time` on 2026-12-20 in the working tree of commit 0e5ff5c while a sign-off run shared the machine (94 and 84 CPU-s at commits 0cab677 and 96b42f6).

As planned, with `trtol` 30 on the window and the 300 MHz stretch and the defaults elsewhere, the driver's CI run comes to about 183 CPU-minutes, within the 200 but above the 120 the project aims at. At the defaults throughout it comes to about 227, above the 200, so the window and the stretch need their larger `trtol`. The estimate was 175 and 217 before the groups of two and four, the delay stages and the buffer tree were drawn and before their benches were added to the primitives' sign-off. On the per-finger netlist the busy transients alone would take about 159 CPU-minutes and the whole run about 274, so the merged netlist is needed as well. The busy transients are 68 of the 183, the rest of today's CI 49, the layout faults 35 and the driver's DRC 15, and the window is still the largest simulation item. The next levers are fewer sequential stages where that also shortens turn-off, and a short-burst bench at `trtol` 30 if its second simulation of the turn-on and turn-off times agrees within 20 ps at every corner, which this probe shows to be marginal. The projection is redone from the schematic's benches in the next section, and again from the first extracted driver.

## Driver schematic

Every row of the specification now runs on the driver's schematic (`doc/tx_driver.md`), which holds the same 809 MOS and 128 `rppd` instances as the merged extraction, without the wiring. The table gives the wall time of each ngspice run of `signoff run signoff/tx_driver.toml` in `make check` of commit ea7f967 on 2026-12-21, from its deck to its log. signoff ran at most 8 runs at once on this 8-core machine and nothing else ran beside them, so each figure is close to the run's CPU time under CI's own load.

| Bench | Runs | tt (s) | ss_hot (s) | ss_cold (s) | ff_hot (s) | ff_cold (s) | CPU-min |
|---|---|---|---|---|---|---|---|
| `window`, 3.5 us, trapezoidal | 5 | 334 | 325 | 338 | 307 | 364 | 27.8 |
| `fast`, 190 ns at 300 MHz, trapezoidal | 5 | 181 | 117 | 189 | 155 | 229 | 14.5 |
| `codes`, two sweeps of 16 points | 5 and 20 samples | 18 | 15 | 28 | 14 | 30 | 8.6 |
| `burst`, 0.35 us, gear | 5 | 71 | 65 | 73 | 67 | 74 | 5.8 |
| `powerdown`, 1.5 us, 10 ns step | 5 | 33 | 31 | 29 | 29 | 30 | 2.5 |
| all | 45 | | | | | | 59.3 |

The 20 mismatch samples of the code sweep took 14.7 to 32.5 s each, 412 s in all. `make crosscheck` adds its own runs at tt: 158 CPU-s for the transient that steps the code and about 1 s for the legs. `make window-second`, which is not part of CI, took 506, 312 and 240 CPU-s for the window at tt with gear, the trapezoidal method and gear at `trtol` 30, run three at a time.

### Against the projection

The projection above scaled the probe's rates to the driver and assumed `trtol` 30 for the window and the 300 MHz window. On the schematic `trtol` 30 gave a wrong count at tt (`doc/tx_driver.md`, section Benches), and gear at the default stopped at the fast corners with a 5 ns largest step, so both run with the trapezoidal method at the default `trtol`. The window measured 27.8 CPU-minutes against 25.2 projected, the 300 MHz window 14.5 against 10.7, and the short burst, now 0.35 us long instead of 0.6 us, 5.8 against 10.1. The code sweep took 8.6 CPU-minutes against 1.3 projected: a point costs about 0.6 CPU-s on the driver, where the probe's group of eight took 0.03, because the whole driver is solved at each point and the first point needs gmin stepping from scratch.

To carry the schematic's times to the extracted driver, the budget probe (`benches/budget/burst.sp`, the re-timer and the 4x shifters in front of the group of eight, 420 ns at 16 MHz, gear at the defaults) ran once on the schematic netlists of its cells and once on their merged extraction, side by side on one thread each, in `make budget` targets of commit ea7f967 on 2026-12-21 (`build/budget/16m/schematic_gear` and `merged_gear`). Both took 19.0 CPU-s, with the same pulse counts, so the merged extraction costs about what the schematic costs, and the schematic's times stand for the extracted driver's until its own are measured. The probe's figure came out from one pair of runs, and the top cell's buses and straps will add wiring that neither netlist holds.

| Item | Runs | Basis | CPU-min |
|---|---|---|---|
| window, 3.5 us, trapezoidal | 5 corners | measured on the schematic | 27.8 |
| 300 MHz stretch, 190 ns, trapezoidal | 5 corners | measured on the schematic | 14.5 |
| short burst, 0.35 us, gear | 5 corners | measured on the schematic | 5.8 |
| no-clamp and no-re-timing faults, the short burst again | 2 x 5 corners | the short burst | 11.7 |
| the window's second simulation, the short burst with the trapezoidal method against gear | tt and ss_hot | the short burst | 2.3 |
| merged against per-finger driver, the short burst | tt | the short burst, 1.6 times for the fingers | 1.9 |
| power-down | 5 corners | measured on the schematic | 2.5 |
| code sweep | 5 corners and 20 samples | measured on the schematic | 8.6 |
| halved-segment fault, the code sweep | 5 corners and 20 samples | the code sweep | 8.6 |
| `codes_rc` | 5 corners | the code sweep's five corner runs (105 CPU-s), five times dearer on the wire-resistance netlist (`make budget`) | 8.8 |
| `make crosscheck` | tt | measured | 2.7 |
| DRC, extraction and LVS of the driver | | as projected above | 23.2 |
| wire-resistance extraction for `codes_rc` | | as planned | 15 to 25 |
| layout faults: build, extraction and LVS | 3 | as projected above | 34.5 |
| the rest of CI: install, build, tests, `make merged`, `make second`, `make pex`, rings and the primitives' sign-off | 1 | the clean-clone CI run of commit 27b5921 (119.2 CPU-minutes), less its driver benches (68.0) and `make crosscheck` (3.1) | 48.1 |
| all | | | 216 to 226 |

The clean-clone CI run of commit 27b5921 on 2026-12-21 (`HOME=$(mktemp -d) bash .ci/run` on this 8-core machine, with about 2.5 minutes of the project's tests and a few seconds of `duplicates --change` run beside it) exited 0 in 30 min 26 s of wall time and took 119.2 CPU-minutes, user and system time under `/usr/bin/time`. Its steps took: install 35 s, build 63 s, klayout-pex extraction 12 s and `make check` 1715 s. The driver's benches took 68.0 minutes of run time in it, 15 % more than in the run of the table above, with the window at 397 s a run against 333 s. The whole run now sits at the 120 CPU-minutes the project aims at, with the driver still on its schematic. The clean-clone run of commit af81f36, which adds three comparisons to `make crosscheck`, ran under `taskset -c 0,1` on the same machine with nothing else beside it, as a 2-core machine would run it. It exited 0 in 58 min 48 s of wall time and took 103.5 CPU-minutes, and its `make check` took 3417 s. That is within the 60 minutes that CI should end in, with 1 min 12 s to spare, so a 2-core machine has no room left for the extracted driver's items without the levers below.

Carried to the extracted driver with every item that the plan adds, the run comes to about 216 to 226 CPU-minutes, above the 200. The plan's projection of 183 rested on `trtol` 30 for the window and the 300 MHz window, which the schematic shows to be wrong, and on a code sweep twenty times cheaper than measured. The levers that remain are the ones the plan lists next: legs of 2 slices (0.82 of every driver transient in the fourth review's probe, about 12 CPU-minutes of the measured ones above), cuts drawn for their current (about 18 CPU-minutes of DRC, extraction and layout faults), the hierarchical extraction, and then the vdd-domain distribution. `lattx:budget:driver_simulation` stays in `signoff/pending`.

## The primitives' own benches

The clean-clone CI run of commit d9c7b0f on 2026-12-20 (`HOME=$(mktemp -d) bash .ci/run` on this 8-core machine) took 16 min 4 s of wall time and 48.3 CPU-minutes in all, user and system time of `.ci/run` under `/usr/bin/time`, of which `make check` took 809 s of wall time. `.ci/run` prints the table below at its end with `python3 -m lattx.bench_times build/signoff/primitives/spec`. Each figure is the wall time of one ngspice run, from its deck to its log, summed over the corners and samples of the bench. signoff ran at most 8 runs at once, one thread each, so the figures approach CPU seconds on a machine that nothing else loads.

| Bench | Runs | Seconds | Per run |
|---|---|---|---|
| `retimer` | 5 | 646 | 129 |
| `retimer_window` | 5 | 305 | 61 |
| `group` | 5 | 247 | 49 |
| `retimer_order` | 25 | 137 | 5.5 |
| `retimer_clear` | 25 | 82 | 3.3 |
| `retimer_burst` | 5 | 57 | 11.4 |
| `powerdown` | 5 | 54 | 10.8 |
| `retimer_powerdown` | 5 | 34 | 6.7 |
| `matched_pair` | 20 | 21 | 1.1 |
| `chain` | 5 | 19 | 3.8 |
| `quarter` | 5 | 16 | 3.2 |
| `current_mirror` | 20 | 14 | 0.7 |
| `level_shifter` | 5 | 12 | 2.4 |
| `level_shifter_supplies` | 5 | 7 | 1.4 |
| `output_leg` | 5 | 5 | 1.0 |
| all | 145 | 1655 | 11.4 |

The re-timer's benches take 1260 s of this, 21 minutes. In the clean-clone run of commit 32d6391, with the 6-slice legs, the same benches took 2260 s in all, the group bench 521 s and the re-timer's 1433 s.

To compare them with the first drawn re-timer, each of its benches was also timed by its CPU time, user and system of `signoff sim signoff/primitives.toml BENCH` with all its corners and samples, measured with `/usr/bin/time` one bench after another on this machine on 2026-12-20. The earlier figures come from a checkout of commit f53b650, the later ones from the working tree at commit 32d6391, whose cells equal those of the clean-clone run of that commit.

| Bench | Commit f53b650 (s) | Commit 32d6391 (s) |
|---|---|---|
| `retimer_window` | 2081 | 366 |
| `retimer` | 717 | 638 |
| `retimer_order` | | 131 |
| `retimer_clear` | 99 | 88 |
| `retimer_burst` | 71 | 69 |
| `retimer_powerdown` | 47 | 39 |
| re-timer in all | 3015 | 1331 |

The re-timer's benches now take 22 CPU-minutes, 44 % of the 50 they took before, with the new `retimer_order` bench included. The window bench holds 15.4 us of simulated time per corner instead of 104.2 us, and `retimer`, with five re-timers and fifteen shifters over 2.2 us, is now the dearest of them.

### The 4-slice leg

The full leg now has 4 slices instead of 6 (output-stage study, section Chosen leg), which removes 16 PSP instances from each full unit. The two benches that hold full legs were timed by their CPU time, user and system of `signoff sim signoff/primitives.toml BENCH` over the five corners, measured with `/usr/bin/time` on this machine on 2026-12-20. The 4-slice figures come from the working tree at commit e86ffc6, and the 6-slice ones from a copy of commit e95c1bb built and run right after them. Other work shared the machine meanwhile.

| Bench | Commit e95c1bb, 6 slices (s) | Commit e86ffc6, 4 slices (s) | Commit f9a82e1, 4 slices with 54 um ballasts (s) |
|---|---|---|---|
| `group` | 299 | 229 | 277 |
| `output_leg` | 20 | 25 | 32 |

The group bench, with nine full units, takes 23 % less CPU time. The output-leg bench solves operating points only and took 5 s more. The whole `signoff run signoff/primitives.toml` at commit aef9ee5 took 7 min 16 s of wall time and 1,771 CPU-seconds.

The last column was measured in the same way in the working tree at commit f9a82e1, whose full leg has 54 um ballasts instead of 42 um ones and is 56.0 um by 262.2 um. The netlists hold the same devices. The runs at commit e86ffc6 were not repeated alongside, and other work loaded the machine, so the rise of 21 % for `group` cannot be split between the larger leg and the load. The whole `signoff run signoff/primitives.toml` at commit f9a82e1 took 9 min 8 s of wall time and 2,226 CPU-seconds.

### Groups of two and four, buffer tree and unselected unit

The group bench now drives the groups of two and four as well, 15 full units in all, and two benches were added, `tree` (the buffer tree behind the 4x shifters, loaded by the five group drivers) and `unselected` (two groups of one with two units on shared outputs). The power-down bench holds the groups of two and four too, and the fault `no_start_delay` reruns the unselected bench on a faulty copy. The clean-clone CI run of commit 0e5ff5c on 2026-12-20 (`HOME=$(mktemp -d) bash .ci/run` on this 8-core machine, with only document edits and a few seconds of `duplicates --change` beside it) took 18 min 20 s of wall time and 53.9 CPU-minutes in all, user and system time under `/usr/bin/time`. `make check` took 972 s of it, and signoff's faults 412 s. The bench times below are those that `.ci/run` printed.

| Bench | Runs | Seconds | Per run | Clean-clone run of commit d9c7b0f (s) |
|---|---|---|---|---|
| `group` | 5 | 366 | 73.1 | 247 |
| `powerdown` | 5 | 93 | 18.5 | 54 |
| `tree` | 5 | 56 | 11.3 | |
| `unselected` | 5 | 40 | 8.1 | |
| all 17 benches | 155 | 1486 | 9.6 | 1655 (15 benches) |

The group bench costs 1.5 times as much with 15 units as with 9, and the new rows add about 250 s of bench time to each sign-off run. The total of all benches came out lower than in the run of commit d9c7b0f, because the re-timer's benches took 855 s here against 1260 s there on unchanged cells, so the two runs were not loaded alike and only the new benches' own times are compared. Against the clean-clone run of commit e84291c (34.8 CPU-minutes on a quiet machine), the whole run grew by 19.1 CPU-minutes.

### Kit-rule check

`make rules` (`doc/kit_rules.md`) checks the 35 cells in about 2 s, and its two faults, `rail_space` and `no_down_ties`, each rebuild every layout in a copy with `make layout`, which took 40 s of wall time and 40 CPU-s at commit 82b7aee on 2026-12-24. The tie columns add no device and no simulated time. Each full leg gains three columns with 582 contacts, 5.4 % of its 10,742, so a full unit carries 1,164 more contacts and the 16 units of the driver about 18,600 more, counted in the GDS of that build. The DRC and extraction of the driver are not drawn yet, and their cost of these contacts is not measured. The clean-clone run of commit df248a7 on 2026-12-24 (`HOME=$(mktemp -d) bash .ci/run`, user and system time under `/usr/bin/time`) took 22 min 27 s and 83.9 CPU-minutes on 8 cores, with 1259 s of `make check` and 295 s of the primitives' six faults, and 41 min 58 s and 72.8 CPU-minutes under `taskset -c 0,1`, with 2425 s of `make check` and 334 s of faults. The run of commit b0134c5 took 20 min 35 s and 81.7 CPU-minutes on 8 cores and 43 min 17 s and 76.3 CPU-minutes on 2 cores, so the measured totals moved by +2.2 and -3.5 CPU-minutes. The two faults' builds account for about 1.3 CPU-minutes, and the rest lies within the load variation of this machine, which gave 58 min 48 s on 2 cores for commit af81f36 against 43 min 17 s for b0134c5, whose change touched no build.
