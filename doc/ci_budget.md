# CI budget of the extracted driver

CI must end within 60 minutes on two cores, and the extracted driver may take about 90 CPU-minutes of simulation. The cost of a transient grows with the number of PSP instances in the netlist and with the number of timepoints, which the switching edges set. This note measures the cost on the first timed extracted block that switches with its own logic, the group of eight units, and projects the whole driver from it.

## Probe

`make budget` extracts `group_driver_8` and `segment_unit_full` with signoff (Magic, the netlist that signoff simulates) and runs `benches/budget/group8.sp`: the 8-unit group driver and eight full units into two locked coils in series, a 250 ns burst of three 16 MHz cycles from ideal phase and clamp sources, at tt, on one thread, with KLU and the gear method as in the group bench. Each run is timed by its user CPU time. The probe runs four times, with wire resistance and capacitance as signoff extracts the units today (`rc`) or with capacitance only (`c`, from `benches/budget/c_only.toml`), and with a largest time step of 0.2 ns (as in the group bench) or 1 ns (the plan's default for transients).

| Run | Parasitics | Largest step | CPU (s) | Per simulated ns (s) | Plateau (V) |
|---|---|---|---|---|---|
| `rc_0.2n` | R and C | 0.2 ns | 96.7 | 0.387 | 3.0101 |
| `rc_1n` | R and C | 1 ns | 57.6 | 0.230 | 3.0101 |
| `c_0.2n` | C | 0.2 ns | 50.4 | 0.202 | 3.0188 |
| `c_1n` | C | 1 ns | 30.7 | 0.123 | 3.0188 |

The figures are from `make budget` of 2026-12-20 at commit 5dcb8a6 (`build/budget/summary.txt`). The same `rc_0.2n` run took 84.8 s in an earlier run of that day, so CPU times here move by about 15 % from run to run. The probe netlist holds 594 PSP instances: 68 in each unit of 6-slice legs and 50 in the group driver, one per drawn finger. Dropping the wire resistance moves the plateau by 9 mV (0.3 %), and the largest step does not move it at all. A 5 ns step gave no gain over 1 ns in a trial run by hand the same day (53.5 s against 54.6 s with R and C), because the time goes into the edges.

Both extractors keep one device per finger. In the leg, klayout-pex and Magic each give 28 PSP instances (12 pull-up, 12 pull-down and 4 clamp fingers), and klayout-pex's LVS runs with device combination switched off. With combination switched on, the same deck merges the two fingers of each slice and the clamp's four, and the leg holds 13 (see the output-stage study, section Extraction with klayout-pex). The leg now has 4 slices of wider fingers, and Magic's and klayout-pex's netlists of it hold 20 PSP instances (8 pull-up, 8 pull-down and 4 clamp fingers), or 9 with the fingers merged (output-stage study, section Extracted leg).

## Instances of the driver

| Part | Count | Instances, one per finger | Instances, fingers merged |
|---|---|---|---|
| full segment unit | 16 | 52 each, 832 | 28 each, 448 |
| group drivers of 1, 1, 2, 4 and 8 units | 5 | 24, 24, 24, 28 and 50, 150 | 24 each, 120 |
| re-timer, level shifters and buffer tree | | about 150 (estimate, not drawn) | about 100 (estimate) |
| driver | | about 1,130 | about 670 |

The group drivers of 2 and 4 units are not drawn, and their counts come from the stage tables (one finger per 40 um). The merged column counts one device per slice and per gate, as KLayout's device combination would give.

## Projection

The rate per simulated ns is scaled from the probe of commit 5dcb8a6, which was not run again for the 4-slice legs, by the ratio of instances, which assumes that the cost grows linearly with the instance count. The busy transients are the plan's window, short burst, the two burst faults and the 300 MHz stretch, 31.8 us in all. The plan's estimates for power-down (10 CPU-minutes), the code sweep with mismatch (15) and the halved-segment fault (3) are kept as they stand, because they are operating points or quiet transients that this probe does not measure.

| Case | Rate (s per ns) | Busy transients (CPU-min) | With the other items (CPU-min) |
|---|---|---|---|
| R and C, 1 ns step, one instance per finger (as extracted today) | 0.44 | 232 | 260 |
| C only, 1 ns step, one instance per finger | 0.23 | 124 | 152 |
| C only, 1 ns step, fingers merged | 0.14 | 73 | 101 |
| C only, 1 ns step, fingers merged, legs of 3 slices (estimate) | 0.12 | 66 | 94 |

Every case is above the 90 CPU-minutes, so the driver as drawn today could not be signed off in CI. The row stands in `signoff/pending` as `lattx:budget:driver_simulation`.

## Levers

The plan names three levers, in order: fewer and wider fingers, C-only extraction for the driver with one wire-R run of the peak row at ss_hot kept in the characterisation, and a larger maximum step on the window bench.

- C-only extraction is measured here and halves the rate (0.53 times with a 1 ns step). It is the lever that comes next, because it needs no redrawing.
- Merging the fingers of a slice would give another 0.58 times. signoff simulates Magic's netlist, which keeps one device per finger, unless the cell's `extracted` setting names a netlist of the project's own. A klayout-pex netlist extracted with device combination switched on would serve, once its LVS matches and it holds half of Magic's capacitance.
- Fewer, wider fingers: the legs now have 4 slices instead of 6, which the table above counts. Legs of 3 slices (2 x 160 um pull-up and 2 x 88 um pull-down fingers, one 72 um ballast per slice) would bring the merged driver to about 600 instances and the projection to about 94 CPU-minutes. The ballast would then carry 61 mA per segment at ff_cold (4/3 of the 46.0 mA of run `W3/ff_cold` of the output-stage study).
- A larger maximum step gives almost nothing beyond 1 ns, because the edges set the timepoints.

With all three, the projection reaches about the allowed 90 CPU-minutes and no margin is left, so the budget is rebalanced again from the first extracted driver.

## The vddl logic and the primitives' own benches

The re-timer (85 MOS) and the seven level shifters (12 MOS each) add 169 PSP instances to the driver. Only the four code-bit shifters stand still during a burst.

The clean-clone CI run of commit 32d6391 on 2026-12-20 (`HOME=$(mktemp -d) bash .ci/run` on this 8-core machine) took 18 min 21 s of wall time and 55.7 CPU-minutes in all, of which `make check` took 894 s of wall time. `.ci/run` prints the table below at its end with `python3 -m lattx.bench_times build/signoff/primitives/spec`. Each figure is the wall time of one ngspice run, from its deck to its log, summed over the corners and samples of the bench. signoff ran at most 8 runs at once, one thread each, so the figures approach CPU seconds on a machine that nothing else loads.

| Bench | Runs | Seconds | Per run |
|---|---|---|---|
| `retimer` | 5 | 678 | 136 |
| `group` | 5 | 521 | 104 |
| `retimer_window` | 5 | 404 | 81 |
| `powerdown` | 5 | 154 | 31 |
| `retimer_order` | 25 | 147 | 5.9 |
| `retimer_clear` | 25 | 92 | 3.7 |
| `retimer_burst` | 5 | 78 | 15.6 |
| `chain` | 5 | 43 | 8.7 |
| `retimer_powerdown` | 5 | 34 | 6.7 |
| `quarter` | 5 | 26 | 5.2 |
| `matched_pair` | 20 | 25 | 1.2 |
| `output_leg` | 5 | 18 | 3.5 |
| `level_shifter` | 5 | 17 | 3.3 |
| `current_mirror` | 20 | 14 | 0.7 |
| `level_shifter_supplies` | 5 | 9 | 1.8 |
| all | 145 | 2260 | 15.6 |

The re-timer's benches take 1433 s of this, 24 minutes.

To compare them with the first drawn re-timer, each of its benches was also timed by its CPU time, user and system of `signoff sim signoff/primitives.toml BENCH` with all its corners and samples, measured with `/usr/bin/time` one bench after another on this machine on 2026-12-20. The earlier figures come from a checkout of commit f53b650, the later ones from the working tree at commit 32d6391, whose cells equal those of the CI run.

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

## The 4-slice leg

The full leg now has 4 slices instead of 6 (output-stage study, section Chosen leg), which removes 16 PSP instances from each full unit. The two benches that hold full legs were timed by their CPU time, user and system of `signoff sim signoff/primitives.toml BENCH` over the five corners, measured with `/usr/bin/time` on this machine on 2026-12-20. The 4-slice figures come from the working tree at commit e86ffc6, and the 6-slice ones from a copy of commit e95c1bb built and run right after them. Other work shared the machine meanwhile.

| Bench | Commit e95c1bb, 6 slices (s) | Commit e86ffc6, 4 slices (s) | Commit f9a82e1, 4 slices with 54 um ballasts (s) |
|---|---|---|---|
| `group` | 299 | 229 | 277 |
| `output_leg` | 20 | 25 | 32 |

The group bench, with nine full units, takes 23 % less CPU time. The output-leg bench solves operating points only and took 5 s more. The whole `signoff run signoff/primitives.toml` at commit aef9ee5 took 7 min 16 s of wall time and 1,771 CPU-seconds.

The last column was measured in the same way in the working tree at commit f9a82e1, whose full leg has 54 um ballasts instead of 42 um ones and is 56.0 um by 262.2 um. The netlists hold the same devices. The runs at commit e86ffc6 were not repeated alongside, and other work loaded the machine, so the rise of 21 % for `group` cannot be split between the larger leg and the load. The whole `signoff run signoff/primitives.toml` at commit f9a82e1 took 9 min 8 s of wall time and 2,226 CPU-seconds.
