# Output stage sizing

Each leg of the H-bridge segment unit is built from 48 identical slices in parallel. A slice holds a pull-up `sg13_hv_pmos`, a pull-down `sg13_hv_nmos` with a 0.8 um channel, and one `rppd` ballast segment running from their shared drain to the leg output. At the slow corner about 70 % of the leg resistance is in the ballast. With 0.25 ohm in series with each output for wiring, this sizing (candidate C4 below) meets the peak, monotonic and power-down rows together at schematic level.

Every figure in this note comes from the study run of 2026-12-19 (`make -C benches/study -j2`). A run such as `C4/ss_hot` is the folder `build/study/C4/ss_hot` of that run.

## Chosen leg

| Part | Device | Per slice | Per leg | Driver (32 legs) |
|---|---|---|---|---|
| Pull-up | `sg13_hv_pmos`, L 0.40 um | ng 2, 2 x 10 um | 960 um | 30.72 mm |
| Pull-down | `sg13_hv_nmos`, L 0.8 um | ng 2, 2 x 5.5 um | 528 um | 16.90 mm |
| Ballast | `rppd`, b 0, w 3.5 um, l 10.1 um | 768 ohm at tt | 16.0 ohm at tt | 1536 segments |
| Clamp | `sg13_hv_pmos`, L 0.45 um | | ng 18, 18 x 10 um, 180 um | 5.76 mm (2.88 mm per side) |

The leg has F = 48 slices. The ballast segment is 858 ohm at ss_hot and 688 ohm at ff_cold. At ss_hot the pull-up and the pull-down are each about 8 ohm and the ballast is 17.9 ohm per leg. The switch takes 0.31 of the leg voltage at full code on the pull-up side and 0.30 on the pull-down side, which is the largest share at any corner.

| Run | Full scale (V) | Min step ratio | Leakage (uA) | Clamp side (ohm) | Idd max (mA) | Segment max (mA) | Segment at idd max (mA) | Leg (ohm) | Switch share, up / down |
|---|---|---|---|---|---|---|---|---|---|
| `C4/tt` | 2.971 | 0.941 | 0.000 | 1.88 | 645 | 2.90 | 1.68 | 20.8 | 0.24 / 0.23 |
| `C4/ss_hot` | 2.648 | 0.864 | 0.044 | 3.02 | 469 | 2.03 | 1.22 | 25.8 | 0.31 / 0.30 |
| `C4/ss_cold` | 2.682 | 0.878 | 0.000 | 2.28 | 545 | 2.46 | 1.26 | 22.5 | 0.26 / 0.19 |
| `C4/ff_hot` | 3.253 | 0.842 | 0.302 | 1.75 | 734 | 3.44 | 1.91 | 19.9 | 0.23 / 0.29 |
| `C4/ff_cold` | 3.284 | 0.971 | 0.000 | 1.27 | 839 | 3.86 | 2.18 | 17.5 | 0.19 / 0.18 |

The peak row is read at ss_hot, where full scale is 2.648 V. That is 0.148 V (5.9 %) above the 2.5 V row, which is a modest margin. Each further ohm of differential source resistance costs about 83 mV at ss_hot. About 1.8 ohm beyond the 0.5 ohm already held back for wiring (extracted buses, straps and slice metal) would use the margin up.

The smallest step ratio is 0.842 at ff_hot, against 0.5. Bridge leakage at ff_hot is 0.302 uA, against 0.4 uA. One clamp side is 3.02 ohm at ss_hot and 2.28 ohm at ss_cold, against 3.5 ohm at the slow corners. The leg resistance is derived from the full-code supply current. It includes the nonlinearity of the switches at the full-code operating point.

Twenty mismatch samples were drawn at tt (`mos_tt_mismatch` and `res_typ_mismatch`, seeds 1 to 20, runs `C4/tt_mc01` to `C4/tt_mc20`). The worst step ratio is 0.940 (`C4/tt_mc03`), against 0.941 without mismatch. Each leg device is wide enough that mismatch hardly moves the transfer curve.

## Candidates

All candidates use the clamp of the chosen leg (180 um per leg, L 0.45 um), so their clamp figures are identical. Finger widths are per finger, and every slice has two fingers of each switch. The switch resistance targets are at ss_hot.

| Candidate | F | Pull-up wp / Lp (um) | Pull-down wn / Ln (um) | Ballast w x l (um) | Ballast per leg at tt (ohm) | Target |
|---|---|---|---|---|---|---|
| C1 | 40 | 9.6 / 0.40 | 3.85 / 0.6 | 3 x 9 | 20.0 | 10 ohm switch, 20 ohm ballast |
| C2 | 64 | 10 / 0.40 | 4 / 0.6 | 2.5 x 14.5 | 23.9 | 6 ohm switch, 24 ohm ballast |
| C3 | 64 | 10 / 0.40 | 5.5 / 0.8 | 2.5 x 14.5 | 23.9 | as C2, long pull-down |
| C4 | 48 | 10 / 0.40 | 5.5 / 0.8 | 3.5 x 10.1 | 16.0 | 8 ohm switch, 16 ohm ballast, long pull-down |
| C5 | 48 | 10 / 0.40 | 6.9 / 1.0 | 3.5 x 10.1 | 16.0 | as C4, pull-down at 1.0 um |

The rows are a full scale of at least 2.5 V at ss_hot, a step ratio of at least 0.5 at every corner and a leakage of at most 0.4 uA at ff_hot. The segment limit is the kit's DC figure of 1.2 mA per um of ballast width.

| Run | Full scale (V) | Min step ratio | Leakage (uA) | Clamp side (ohm) | Idd max (mA) | Segment max / limit (mA) |
|---|---|---|---|---|---|---|
| `C1/tt` | 2.908 | 0.916 | 0.000 | 1.88 | 517 | 2.78 / 3.6 |
| `C1/ss_hot` | 2.581 | 0.847 | 0.030 | 3.02 | 378 | 1.95 / 3.6 |
| `C1/ss_cold` | 2.622 | 0.886 | 0.000 | 2.28 | 438 | 2.26 / 3.6 |
| `C1/ff_hot` | 3.188 | 0.825 | 0.290 | 1.75 | 589 | 3.31 / 3.6 |
| `C1/ff_cold` | 3.224 | 0.947 | 0.000 | 1.27 | 671 | 3.71 / 3.6 |
| `C2/tt` | 2.892 | 0.984 | 0.000 | 1.88 | 501 | 1.73 / 3.0 |
| `C2/ss_hot` | 2.578 | 0.965 | 0.049 | 3.02 | 386 | 1.31 / 3.0 |
| `C2/ss_cold` | 2.606 | 0.951 | 0.000 | 2.28 | 422 | 1.42 / 3.0 |
| `C2/ff_hot` | 3.176 | 0.936 | 0.479 | 1.75 | 581 | 2.06 / 3.0 |
| `C2/ff_cold` | 3.202 | 0.988 | 0.000 | 1.27 | 630 | 2.20 / 3.0 |
| `C3/tt` | 2.893 | 0.987 | 0.000 | 1.88 | 503 | 1.73 / 3.0 |
| `C3/ss_hot` | 2.578 | 0.972 | 0.059 | 3.02 | 387 | 1.31 / 3.0 |
| `C3/ss_cold` | 2.606 | 0.947 | 0.000 | 2.28 | 423 | 1.42 / 3.0 |
| `C3/ff_hot` | 3.177 | 0.943 | 0.403 | 1.75 | 583 | 2.06 / 3.0 |
| `C3/ff_cold` | 3.203 | 0.992 | 0.000 | 1.27 | 632 | 2.20 / 3.0 |
| `C4/tt` | 2.971 | 0.941 | 0.000 | 1.88 | 645 | 2.90 / 4.2 |
| `C4/ss_hot` | 2.648 | 0.864 | 0.044 | 3.02 | 469 | 2.03 / 4.2 |
| `C4/ss_cold` | 2.682 | 0.878 | 0.000 | 2.28 | 545 | 2.46 / 4.2 |
| `C4/ff_hot` | 3.253 | 0.842 | 0.302 | 1.75 | 734 | 3.44 / 4.2 |
| `C4/ff_cold` | 3.284 | 0.971 | 0.000 | 1.27 | 839 | 3.86 / 4.2 |
| `C5/tt` | 2.971 | 0.949 | 0.000 | 1.88 | 647 | 2.90 / 4.2 |
| `C5/ss_hot` | 2.648 | 0.887 | 0.058 | 3.02 | 470 | 2.03 / 4.2 |
| `C5/ss_cold` | 2.683 | 0.876 | 0.000 | 2.28 | 547 | 2.50 / 4.2 |
| `C5/ff_hot` | 3.254 | 0.861 | 0.348 | 1.75 | 737 | 3.44 / 4.2 |
| `C5/ff_cold` | 3.285 | 0.966 | 0.000 | 1.27 | 842 | 3.86 / 4.2 |

C2 misses the power-down row with 0.479 uA, and C3 misses it narrowly with 0.403 uA. A 6 ohm pull-down is too wide for the leakage budget even at L 0.8 um. Both also need 64 slices to keep the pull-up fingers at 10 um, which makes a taller column than the unit suits. C1 meets all three rows, but its full scale at ss_hot is only 3.2 % above the row, and its ballast carries 3.71 mA per segment at ff_cold against 3.6 mA. C5 gives the same sweep figures as C4, but its pull-downs leak 15 % more. C4 keeps the most peak margin while leaving 0.1 uA of the power-down budget unused, and it is the chosen leg.

The pull-down length was chosen from the switch devices alone (two 5 um fingers each). What matters is the leakage at a given on-resistance.

| Pull-down L (um) | On-resistance at ss_hot (kohm um) | Leakage at ff_hot (pA per um) | 32 legs at 8 ohm, leakage (uA) |
|---|---|---|---|
| 0.6 | 3.08 | 28.0 | 0.35 |
| 0.8 | 4.20 | 18.0 | 0.30 |
| 1.0 | 5.31 | 16.6 | 0.35 |

The on-resistance comes from run `devices/ss_hot` and the leakage from `devices/ff_hot`. The last column is calculated from the other two. The pull-up at L 0.40 um is 7.67 kohm um at ss_hot, against 8.56 at 0.45 um (`devices/ss_hot`), and it holds no voltage in power-down, so the kit minimum is used.

## Supply and ballast current

While the bridge drives, the selected legs feed current into the unselected ones, and the supply current peaks near mid code. C4 draws up to 839 mA at ff_cold and 469 mA at ss_hot. Every candidate misses the stretch row `idd_on_worst_code` (150 mA), by a factor of 2.5 to 5.6. No leg that meets the peak row can meet it, because full scale at ss_hot needs a leg of about 40 ohm or less, and such a leg still draws several hundred mA at mid code. The output buses and straps were planned for 0.6 A. With C4 they must carry about 0.85 A during a burst (C1 would need 0.67 A).

The largest ballast current flows in a lone leg, not at the code of largest supply current. That is the always-selected unit at code 0, pulling up against 15 legs, and the `code[0]` unit at code 14, pulling down against 15. With C4 this is 3.86 mA per segment at ff_cold, against 4.2 mA for the 3.5 um width. At the code of largest supply current it is 2.18 mA. A lone leg carries this current in one phase only and for at most the 3 us burst, so a DC rating is a conservative test. The ballast width was nevertheless chosen to meet it on the settled current alone.

The cost is area. The 1536 ballast bodies cover about 54,300 um², more than the 40,000 um² stretch row allows for the whole driver. If you pursue the area row, the ballast width is the lever. A narrower segment would then have to be justified by the phase duty and the burst length, which this study does not simulate.

## Linear bridge check

The same code sweep was run with every switch replaced by an ideal 10 ohm resistor and every ballast by an ideal 20 ohm resistor, at tt (3.3 V), in run `linear/tt`. The hand formula is the divider of the lattx architecture (section Amplitude and linearity) with the 0.5 ohm of wiring added, where RL is 28 ohm and Ru is 30 ohm. The hand supply current comes from the same Thevenin model of each output.

    V(k) = vdd * (k + 1) / 16 * RL / (RL + Ru / 8 + 0.5)

| Figure | Sweep | Hand formula |
|---|---|---|
| Full scale (V) | 2.86512 | 2.86512 |
| Smallest step over mean step | 1 | 1 |
| Largest supply current (mA) | 465.581 | 465.581 |

Over all 16 codes the sweep differs from the formula by at most 1e-11 mV.

## Extracted leg

The chosen leg was drawn by the generator as `output_leg_full` (48 slices and the 180 um clamp), extracted with wire resistance by `signoff extract signoff/primitives.toml output_leg_full`, and the code sweep was run again with that netlist in all 32 legs (runs `extracted/<corner>` of the same study run, deck `extracted.sp`). Each extracted leg carries its own clamp, and the 0.25 ohm per output is kept.

| Run | Full scale (V) | Min step ratio | Idd max (mA) | Leg (ohm) | Segment max (mA) |
|---|---|---|---|---|---|
| `extracted/tt` | 2.964 | 0.942 | 630 | 21.4 | 2.84 |
| `extracted/ss_hot` | 2.642 | 0.868 | 460 | 26.3 | 2.00 |
| `extracted/ss_cold` | 2.677 | 0.883 | 533 | 23.1 | 2.40 |
| `extracted/ff_hot` | 3.246 | 0.845 | 716 | 20.4 | 3.36 |
| `extracted/ff_cold` | 3.277 | 0.972 | 816 | 18.1 | 3.76 |

The slice wiring adds about 0.5 ohm to each leg, and full scale at ss_hot drops by 6 mV to 2.642 V, which is 5.7 % above the row. The step ratio barely moves. The bridge leakage is not taken from this sweep, because the solver option that makes it converge (a 1 Tohm shunt on every node) would swamp it.

The leg's own rows in `signoff/primitives.toml` hold the extracted leg at every corner. In the sign-off run of commit 0196d0a (`signoff run signoff/primitives.toml`, SIGNOFF PASS) the worst figures of the full leg were:

| Row | Worst figure | Corner | Limit |
|---|---|---|---|
| `leg_full_pullup` | 26.40 ohm | ss_hot | at most 28 ohm |
| `leg_full_pulldown` | 26.23 ohm | ss_hot | at most 28 ohm |
| `leg_full_spread` | 1.036 | ss_hot | at most 1.1 |
| `leg_full_clamp` | 51.37 ohm | ss_hot | at most 56 ohm |
| `leg_full_leakage` | 9.45 nA | ff_hot | at most 12.5 nA |

The 28 ohm limits keep `(Rup + Rdn) / 16` at 3.5 ohm or less, which leaves about 2.1 ohm of the 5.6 ohm differential budget for the output buses and straps at ss_hot. The clamp limit is 3.5 ohm per side shared over 16 legs, and the leakage limit is the 0.4 uA bridge share over 32 legs. Two of these figures agree with the schematic study at one point each: 32 extracted legs leak 0.302 uA at ff_hot as in run `C4/ff_hot`, and 16 extracted clamps give 3.21 ohm per side at ss_hot against 3.02 ohm for the kit devices alone in `C4/ss_hot`, the difference being slice wiring. The test `tests/test_leg_resistance.py` also compares the extracted pull-up at tt with a hand calculation (769 ohm of ballast per slice from 260 ohm/sq and the kit's head resistance, plus a lone pull-up device simulated at the same corner) and requires agreement within -3 % and +10 %. In that run the extracted leg was 21.42 ohm against 21.02 ohm by hand.

## Extraction with klayout-pex

The leg redrawn with wide fingers (6 slices of 2 x 80 um pull-up and 2 x 44 um pull-down fingers, with a clamp of 4 x 45 um) was extracted at commit f0fe707 on 2026-12-20, once by `make pex` (klayout-pex 0.6.12, 2.5D engine, capacitance only, 27 s) and once by `signoff extract signoff/primitives.toml output_leg_full` (Magic, 17 s). Both netlists hold 28 PSP instances, one per drawn finger: 12 pull-up, 4 clamp and 12 pull-down fingers. klayout-pex runs its LVS with device combination switched off, so the two parallel fingers of a slice stay two devices. The same LVS deck with combination switched on merges each slice's pair and the clamp's four fingers, which would leave 13 instances. The klayout-pex netlist holds 1,396 fF of capacitance against Magic's 2,141 fF. Its RC mode was stopped unfinished after 37 min 47 s on one core, and the resistance network alone (mode R, 3 min 22 s) holds 56,889 resistors for this one leg. Both of these runs were made at commit a382908, whose leg differs only in the TopVia1 arrays.

## Running the study

You run the study with `make study` (or `make -C benches/study -j2`). It makes 56 ngspice runs (5 device probes, 5 candidates at 5 corners, the linear check, 20 mismatch samples and the extracted leg at 5 corners), one process and one thread each, after building the layouts and extracting the full leg. On two cores the schematic runs take 15 to 17 s of wall time, and the whole study took 6 min 47 s, almost all of it in the extracted sweeps (about 1 min 50 s each). Each run has its own folder under `build/study`, with the kit's `.spiceinit` copied in at run time. `build/study/summary.txt` collects every printed figure and ends with the worst mismatch ratio. The make fails when ngspice fails or a figure is missing.

The sizings are in `benches/study/sizing_C1.inc` to `sizing_C5.inc`, and `CHOSEN` in the study Makefile selects the candidate that gets the mismatch samples. The gates are driven by ideal sources at 0 or vdd. The code is swept from 0 to 15 as a DC sweep, first in phase a and then in phase b, with the clamps off and the unselected units pulling both outputs low. The coil is the locked coil model, whose inductor is a short at DC, and a 0.25 ohm resistor is placed between each bridge output and the coil in every run. Power-down is one operating point with every bridge gate off and the clamps on, and the leakage is the current drawn from vdd. The clamp resistance comes from a separate group of 16 clamp devices with 0.1 V across them at the corner's vdd. Each leg device is one instance with m set to the slice count, which is exact for identical slices.

## Not simulated

- Wiring other than the 0.25 ohm per output. Output buses, vdd and vss straps, slice metal and vias are not modelled.
- Gate drivers, level shifters and the dead time. Current drawn by the gate drivers is not in the leakage figure.
- Extraction. The study must be repeated on the extracted leg.
- Transients. Only settled DC states were solved, so the clamp hand-over, the flyback, turn-on and turn-off are not covered.
- Self-heating of the ballast, which the kit model leaves off, and the temperature rise during a burst.
- The skewed corners sf and fs, and the halved-segment fault.
- Current density in the drawn slice wiring. A segment carries up to 3.8 mA while a burst runs, through a 0.4 um Metal2 drain wire and one row of eight Via1 cuts on its head, and nothing here holds that against the kit's electromigration limits.
