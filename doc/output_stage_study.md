# Output stage sizing

Each leg of the H-bridge segment unit is built from 6 identical slices in parallel. A slice holds a pull-up `sg13_hv_pmos` of two 80 um fingers, a pull-down `sg13_hv_nmos` of two 44 um fingers with a 0.8 um channel, and one `rppd` ballast segment running from their shared drain to the leg output. This is the first-round leg (candidate C4, 48 slices) re-sliced into fingers of at least 40 um, with the same switch widths and ballast resistance per leg, so that the extracted driver holds far fewer PSP instances. At the slow corner about 70 % of the leg resistance is in the ballast. With 0.25 ohm in series with each output for wiring, this sizing (candidate W1 below) meets the peak, monotonic, power-down and ballast current rows together at schematic level. The code sweep on the extracted leg has not been run at this sizing yet (section Extracted leg).

The figures of W1, W2 and the device probes come from the study run of 2026-12-20 at commit 5649f28 (`make -C benches/study -j2 EXTRACTED=no`). A run such as `W1/ss_hot` is the folder `build/study/W1/ss_hot` of that run. The first-round figures (C1 to C5 and the first-round extracted leg) come from the study run of 2026-12-19 at commit 95bf860. The run of 2026-12-20 repeated C1 to C5 and reproduced every figure in the first-round tables to the printed digit.

## Chosen leg

| Part | Device | Per slice | Per leg | Driver (32 legs) |
|---|---|---|---|---|
| Pull-up | `sg13_hv_pmos`, L 0.40 um | ng 2, 2 x 80 um | 960 um | 30.72 mm |
| Pull-down | `sg13_hv_nmos`, L 0.8 um | ng 2, 2 x 44 um | 528 um | 16.90 mm |
| Ballast | `rppd`, b 0, w 28 um, l 10.1 um | 96.2 ohm at tt | 16.0 ohm at tt | 192 segments |
| Clamp | `sg13_hv_pmos`, L 0.45 um | | ng 4, 4 x 45 um, 180 um | 5.76 mm (2.88 mm per side) |

The ballast segment is 107.5 ohm at ss_hot and 86.2 ohm at ff_cold. At ss_hot the pull-up and the pull-down are each about 8 ohm and the ballast is 17.9 ohm per leg. The switch takes 0.31 of the leg voltage at full code on the pull-up side and 0.30 on the pull-down side (`W1/ss_hot`), which is the largest share at any corner.

The rows are a full scale of at least 2.5 V at ss_hot, a smallest step of at least 0.5 of the mean step at every corner, a bridge leakage of at most 0.35 uA at ff_hot for 32 legs, and a ballast current of at most 1.2 mA per um of segment width, which is the kit's DC figure for `rppd`. The clamp side must stay at or below 3.5 ohm at the slow corners. Both re-sliced candidates meet every row.

| Row | Limit | W1 | W1 margin | W2 | W2 margin |
|---|---|---|---|---|---|
| Full scale at ss_hot | at least 2.5 V | 2.648 V (`W1/ss_hot`) | 0.148 V (5.9 %) | 2.655 V (`W2/ss_hot`) | 0.155 V (6.2 %) |
| Smallest step ratio, five corners | at least 0.5 | 0.855 (`W1/ff_hot`) | 0.355 | 0.845 (`W2/ss_cold`) | 0.345 |
| Bridge leakage at ff_hot | at most 0.35 uA | 0.265 uA (`W1/ff_hot`) | 0.085 uA (24 %) | 0.324 uA (`W2/ff_hot`) | 0.026 uA (7.4 %) |
| Ballast current per segment | at most 1.2 mA per um | 30.7 mA, 1.10 mA per um (`W1/ff_cold`) | 2.9 mA (8.7 %) | 23.5 mA, 1.12 mA per um (`W2/ff_cold`) | 1.7 mA (6.8 %) |
| Clamp side at the slow corners | at most 3.5 ohm | 3.05 ohm (`W1/ss_hot`) | 0.45 ohm | 3.05 ohm (`W2/ss_hot`) | 0.45 ohm |

| Run | Full scale (V) | Min step ratio | Leakage (uA) | Clamp side (ohm) | Idd max (mA) | Segment max / limit (mA) | Segment at idd max (mA) | Leg (ohm) | Switch share, up / down |
|---|---|---|---|---|---|---|---|---|---|
| `W1/tt` | 2.970 | 0.941 | 0.000 | 1.91 | 644 | 23.0 / 33.6 | 13.4 | 20.9 | 0.24 / 0.22 |
| `W1/ss_hot` | 2.648 | 0.880 | 0.039 | 3.05 | 469 | 16.1 / 33.6 | 9.8 | 25.8 | 0.31 / 0.30 |
| `W1/ss_cold` | 2.682 | 0.870 | 0.000 | 2.31 | 544 | 19.7 / 33.6 | 10.1 | 22.6 | 0.26 / 0.19 |
| `W1/ff_hot` | 3.253 | 0.855 | 0.265 | 1.77 | 734 | 27.3 / 33.6 | 15.3 | 19.9 | 0.23 / 0.28 |
| `W1/ff_cold` | 3.284 | 0.963 | 0.000 | 1.29 | 837 | 30.7 / 33.6 | 17.4 | 17.6 | 0.19 / 0.18 |
| `W2/tt` | 2.975 | 0.909 | 0.000 | 1.91 | 657 | 17.8 / 25.2 | 9.1 | 20.5 | 0.24 / 0.19 |
| `W2/ss_hot` | 2.655 | 0.865 | 0.048 | 3.05 | 484 | 12.4 / 25.2 | 6.7 | 25.1 | 0.31 / 0.26 |
| `W2/ss_cold` | 2.686 | 0.845 | 0.000 | 2.31 | 554 | 15.5 / 25.2 | 7.7 | 22.2 | 0.26 / 0.16 |
| `W2/ff_hot` | 3.260 | 0.925 | 0.324 | 1.77 | 755 | 20.6 / 25.2 | 11.8 | 19.4 | 0.23 / 0.24 |
| `W2/ff_cold` | 3.287 | 0.937 | 0.000 | 1.29 | 850 | 23.5 / 25.2 | 13.3 | 17.3 | 0.19 / 0.15 |

W2 has 8 slices of two 60 um pull-up fingers and two 40 um pull-down fingers, with a 21 um ballast per slice. It keeps the pull-up width and the ballast resistance of W1 but has 640 um of pull-down per leg, 21 % more. That buys 7 mV of full scale at ss_hot and costs 0.060 uA of leakage, which leaves only 7.4 % of the power-down share unused. Its smallest step ratio is also lower (0.845 at ss_cold against 0.855 for W1 at ff_hot). W2 would also put 36 PSP instances into each drawn leg against 28 for W1 (1,152 and 896 for 32 legs, one per finger, against 6,720 for 32 first-round legs), which matters for the simulation budget of the extracted driver. W1 is the chosen leg.

Against the first-round leg C4, W1 gives the same full scale at ss_hot (2.648 V) and leaks 0.265 uA instead of 0.302 uA, because the wide pull-down fingers leak less per micron. The wide clamp fingers are slightly weaker per micron, so one clamp side rises from 3.02 to 3.05 ohm at ss_hot.

The peak margin is modest. Each further ohm of differential source resistance costs about 83 mV at ss_hot, so about 1.8 ohm beyond the 0.5 ohm already held back for wiring (extracted buses, straps and slice metal) would use it up. The leg resistance is derived from the full-code supply current and includes the nonlinearity of the switches at that operating point.

Twenty mismatch samples of W1 were drawn at tt (`mos_tt_mismatch` and `res_typ_mismatch`, seeds 1 to 20, runs `W1/tt_mc01` to `W1/tt_mc20`). The worst step ratio is 0.937 (`W1/tt_mc07`), against 0.941 without mismatch, and full scale stays at 2.970 V. Each leg device is wide enough that mismatch hardly moves the transfer curve.

## Switch devices

The drawn fingers were probed alone at each corner (runs `devices/<corner>`), with Vgs at the corner's vdd and 0.1 V across for the on-resistance, and with vdd across an off device for the leakage. The 5 um columns are the two-finger devices of 5 um per finger that the first round used to pick the channel lengths.

| Run | Pull-down 2 x 44 um, L 0.8 (kohm um) | Pull-down 2 x 5 um, L 0.8 (kohm um) | Pull-up 2 x 80 um, L 0.40 (kohm um) | Pull-up 2 x 5 um, L 0.40 (kohm um) | Clamp 4 x 45 um, L 0.45 (kohm um) | Clamp 2 x 5 um, L 0.45 (kohm um) | Pull-down leakage 2 x 44 um (pA per um) | Pull-down leakage 2 x 5 um (pA per um) |
|---|---|---|---|---|---|---|---|---|
| `devices/tt` | 2.48 | 2.55 | 4.88 | 4.71 | 5.50 | 5.32 | 0.0079 | 0.0098 |
| `devices/ss_hot` | 4.06 | 4.20 | 7.90 | 7.67 | 8.80 | 8.56 | 2.30 | 2.63 |
| `devices/ss_cold` | 2.13 | 2.18 | 6.08 | 5.88 | 6.65 | 6.45 | 0.00009 | 0.00037 |
| `devices/ff_hot` | 3.07 | 3.17 | 4.40 | 4.23 | 5.11 | 4.94 | 15.66 | 18.04 |
| `devices/ff_cold` | 1.65 | 1.70 | 3.25 | 3.11 | 3.72 | 3.57 | 0.00014 | 0.00048 |

Wide pull-down fingers are about 3 % stronger and leak 13 % less per micron at ff_hot, and wide PMOS fingers are 3 to 4 % weaker. The bridge leakage must therefore be taken from the drawn finger width. At 15.66 pA per um the 16.9 mm of pull-down in 32 legs leaks 0.265 uA, which is the figure of `W1/ff_hot`, because the pull-ups and the clamp hold no voltage in power-down. The 5 um figure would give 0.305 uA.

## Supply and ballast current

While the bridge drives, the selected legs feed current into the unselected ones, and the supply current peaks near mid code. W1 draws up to 837 mA at ff_cold and 469 mA at ss_hot. Every candidate misses the stretch row `idd_on_worst_code` (150 mA), W1 by a factor of 3.1 to 5.6 and all candidates by 2.5 to 5.7. No leg that meets the peak row can meet it, because full scale at ss_hot needs a leg of about 40 ohm or less, and such a leg still draws several hundred mA at mid code. The output buses and straps were planned for 0.6 A. With W1 they must carry about 0.84 A during a burst.

The largest ballast current flows in a lone leg, not at the code of largest supply current. That is the always-selected unit at code 0, pulling up against 15 legs, and the `code[0]` unit at code 14, pulling down against 15. With 6 slices each segment carries a sixth of the leg current.

| Run | W1 segment max (mA) | W1 per um of width (mA) | W2 segment max (mA) | W2 per um of width (mA) |
|---|---|---|---|---|
| `tt` | 23.0 | 0.82 | 17.8 | 0.85 |
| `ss_hot` | 16.1 | 0.57 | 12.4 | 0.59 |
| `ss_cold` | 19.7 | 0.70 | 15.5 | 0.74 |
| `ff_hot` | 27.3 | 0.98 | 20.6 | 0.98 |
| `ff_cold` | 30.7 | 1.10 | 23.5 | 1.12 |

The rating is 1.2 mA per um, which is 33.6 mA for the 28 um segment of W1 and 25.2 mA for the 21 um segment of W2. At the code of largest supply current a W1 segment carries 17.4 mA at ff_cold. A lone leg carries its peak current in one phase only and for at most the 3 us burst, so a DC rating is a conservative test. The ballast width was nevertheless chosen to meet it on the settled current alone.

The cost is area. The 192 ballast bodies cover about 54,300 um², as in the first round, which is more than the 40,000 um² stretch row allows for the whole driver. If you pursue the area row, the ballast width is the lever. A narrower segment would then have to be justified by the phase duty and the burst length, which this study does not simulate.

## First round

The first round (study run of 2026-12-19 at commit 95bf860) compared five sizings with narrow fingers, two per switch in every slice. All five share the first-round clamp of ng 18 with 10 um fingers (180 um per leg, L 0.45 um), so their clamp figures are identical. The switch resistance targets are at ss_hot.

| Candidate | F | Pull-up wp / Lp (um) | Pull-down wn / Ln (um) | Ballast w x l (um) | Ballast per leg at tt (ohm) | Target |
|---|---|---|---|---|---|---|
| C1 | 40 | 9.6 / 0.40 | 3.85 / 0.6 | 3 x 9 | 20.0 | 10 ohm switch, 20 ohm ballast |
| C2 | 64 | 10 / 0.40 | 4 / 0.6 | 2.5 x 14.5 | 23.9 | 6 ohm switch, 24 ohm ballast |
| C3 | 64 | 10 / 0.40 | 5.5 / 0.8 | 2.5 x 14.5 | 23.9 | as C2, long pull-down |
| C4 | 48 | 10 / 0.40 | 5.5 / 0.8 | 3.5 x 10.1 | 16.0 | 8 ohm switch, 16 ohm ballast, long pull-down |
| C5 | 48 | 10 / 0.40 | 6.9 / 1.0 | 3.5 x 10.1 | 16.0 | as C4, pull-down at 1.0 um |

At that time the leakage row was 0.4 uA. Against it C2 missed with 0.479 uA and C3 with 0.403 uA, and both needed 64 slices to keep the pull-up fingers at 10 um. C1 met the rows with only 3.2 % of peak margin, and its ballast carried 3.71 mA per segment at ff_cold against 3.6 mA. C5 gave the sweep figures of C4 with 15 % more leakage. C4 kept the most peak margin and became the first-round leg. Against the present 0.35 uA row, C1 (0.290 uA), C4 (0.302 uA) and C5 (0.348 uA) still meet the leakage row.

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

The pull-down length was chosen from the switch devices alone, each with two 5 um fingers, by the leakage at a given on-resistance.

| Pull-down L (um) | On-resistance at ss_hot (kohm um) | Leakage at ff_hot (pA per um) | 32 legs at 8 ohm, leakage (uA) |
|---|---|---|---|
| 0.6 | 3.08 | 28.0 | 0.35 |
| 0.8 | 4.20 | 18.0 | 0.30 |
| 1.0 | 5.31 | 16.6 | 0.35 |

The on-resistance comes from run `devices/ss_hot` and the leakage from `devices/ff_hot` of the first round, which the run of 2026-12-20 reproduced. The last column is calculated from the other two. The pull-up at L 0.40 um is 7.67 kohm um at ss_hot, against 8.56 at 0.45 um, and it holds no voltage in power-down, so the kit minimum is used.

## Linear bridge check

The same code sweep was run with every switch replaced by an ideal 10 ohm resistor and every ballast by an ideal 20 ohm resistor, at tt (3.3 V), in run `linear/tt` of the run of 2026-12-20 (the first round gave the same figures). The hand formula is the divider of the lattx architecture (section Amplitude and linearity) with the 0.5 ohm of wiring added, where RL is 28 ohm and Ru is 30 ohm. The hand supply current comes from the same Thevenin model of each output.

    V(k) = vdd * (k + 1) / 16 * RL / (RL + Ru / 8 + 0.5)

| Figure | Sweep | Hand formula |
|---|---|---|
| Full scale (V) | 2.86512 | 2.86512 |
| Smallest step over mean step | 1 | 1 |
| Largest supply current (mA) | 465.581 | 465.581 |

Over all 16 codes the sweep differs from the formula by at most 1e-11 mV.

## Extracted leg

The W1 leg was drawn by the generator as `output_leg_full` (6 slices, 30.0 um by 213.6 um), extracted with wire resistance by `signoff extract signoff/primitives.toml output_leg_full`, and the code sweep was run again with that netlist in all 32 legs. The figures are from the study run of 2026-12-20 at commit 6fc0acf (`make study`, runs `extracted/<corner>`, deck `extracted.sp`). Each extracted leg carries its own clamp, and the 0.25 ohm per output is kept.

| Run | Full scale (V) | Min step ratio | Idd max (mA) | Leg (ohm) | Segment max (mA) |
|---|---|---|---|---|---|
| `extracted/tt` | 2.962 | 0.950 | 625 | 21.5 | 22.4 |
| `extracted/ss_hot` | 2.641 | 0.883 | 458 | 26.5 | 15.8 |
| `extracted/ss_cold` | 2.675 | 0.880 | 529 | 23.3 | 19.1 |
| `extracted/ff_hot` | 3.245 | 0.858 | 712 | 20.5 | 26.6 |
| `extracted/ff_cold` | 3.275 | 0.971 | 808 | 18.3 | 29.7 |

Full scale at ss_hot is 2.641 V, 7 mV below the schematic sweep (`W1/ss_hot`) and 5.6 % above the row. The drawn slice wiring adds about 0.7 ohm to each leg at ss_hot (26.5 ohm against 25.8 ohm in `W1/ss_hot`). The smallest step ratio is 0.858 at ff_hot. The whole study run, the extracted sweeps included, took 1 min 46 s of wall time on two cores.

### First-round leg (C4)

The first-round leg was drawn by the generator as `output_leg_full` (48 slices and the 180 um clamp of 18 fingers), extracted with wire resistance by `signoff extract signoff/primitives.toml output_leg_full`, and the code sweep was run again with that netlist in all 32 legs (runs `extracted/<corner>` of the study run of 2026-12-19, deck `extracted.sp`). Each extracted leg carries its own clamp, and the 0.25 ohm per output is kept.

| Run | Full scale (V) | Min step ratio | Idd max (mA) | Leg (ohm) | Segment max (mA) |
|---|---|---|---|---|---|
| `extracted/tt` | 2.964 | 0.942 | 630 | 21.4 | 2.84 |
| `extracted/ss_hot` | 2.642 | 0.868 | 460 | 26.3 | 2.00 |
| `extracted/ss_cold` | 2.677 | 0.883 | 533 | 23.1 | 2.40 |
| `extracted/ff_hot` | 3.246 | 0.845 | 716 | 20.4 | 3.36 |
| `extracted/ff_cold` | 3.277 | 0.972 | 816 | 18.1 | 3.76 |

The slice wiring added about 0.5 ohm to each leg, and full scale at ss_hot dropped by 6 mV to 2.642 V, which is 5.7 % above the row. The step ratio barely moved. The bridge leakage is not taken from this sweep, because the solver option that makes it converge (a 1 Tohm shunt on every node) would swamp it.

The leg's own rows in `signoff/primitives.toml` hold the extracted leg at every corner. In the sign-off run of commit 0196d0a (`signoff run signoff/primitives.toml`, SIGNOFF PASS) the worst figures of the first-round full leg were:

| Row | Worst figure | Corner | Limit |
|---|---|---|---|
| `leg_full_pullup` | 26.40 ohm | ss_hot | at most 28 ohm |
| `leg_full_pulldown` | 26.23 ohm | ss_hot | at most 28 ohm |
| `leg_full_spread` | 1.036 | ss_hot | at most 1.1 |
| `leg_full_clamp` | 51.37 ohm | ss_hot | at most 56 ohm |
| `leg_full_leakage` | 9.45 nA | ff_hot | at most 12.5 nA |

The 28 ohm limits keep `(Rup + Rdn) / 16` at 3.5 ohm or less, which leaves about 2.1 ohm of the 5.6 ohm differential budget for the output buses and straps at ss_hot. The clamp limit is 3.5 ohm per side shared over 16 legs, and the leakage limit is the first-round bridge share of 0.4 uA over 32 legs. The power-down budget of the lattx architecture (section Power-down) now gives the bridge pull-downs 0.35 uA, so the row now holds each full leg to 10.9 nA and each quarter leg to 2.73 nA. Two of these figures agree with the schematic study at one point each: 32 extracted legs leak 0.302 uA at ff_hot as in run `C4/ff_hot` of the first round, and 16 extracted clamps give 3.21 ohm per side at ss_hot against 3.02 ohm for the kit devices alone in `C4/ss_hot` of the first round, the difference being slice wiring. The test `tests/test_leg_resistance.py` also compares the extracted pull-up at tt with a hand calculation (769 ohm of ballast per slice from 260 ohm/sq and the kit's head resistance, plus a lone pull-up device simulated at the same corner) and requires agreement within -3 % and +10 %. In that run the extracted leg was 21.42 ohm against 21.02 ohm by hand.

## Extraction with klayout-pex

The leg redrawn with wide fingers (6 slices of 2 x 80 um pull-up and 2 x 44 um pull-down fingers, with a clamp of 4 x 45 um) was extracted at commit f0fe707 on 2026-12-20, once by `make pex` (klayout-pex 0.6.12, 2.5D engine, capacitance only, 27 s) and once by `signoff extract signoff/primitives.toml output_leg_full` (Magic, 17 s). Both netlists hold 28 PSP instances, one per drawn finger: 12 pull-up, 4 clamp and 12 pull-down fingers. klayout-pex runs its LVS with device combination switched off, so the two parallel fingers of a slice stay two devices. The same LVS deck with combination switched on merges each slice's pair and the clamp's four fingers, which would leave 13 instances. The klayout-pex netlist holds 1,396 fF of capacitance against Magic's 2,141 fF. Its RC mode was stopped unfinished after 37 min 47 s on one core, and the resistance network alone (mode R, 3 min 22 s) holds 56,889 resistors for this one leg. Both of these runs were made at commit a382908, whose leg differs only in the TopVia1 arrays.

## Running the study

You run the study with `make study` (or `make -C benches/study -j2`). It makes 66 ngspice runs (5 device probes, 7 candidates at 5 corners, the linear check, 20 mismatch samples and the extracted leg at 5 corners), one process and one thread each, after building the layouts and extracting the full leg. With `EXTRACTED=no` the extracted sweep and the extraction are left out, and the summary says so. It stops with an error when extraction fails or when the extracted leg does not hold exactly one ballast segment per slice of the chosen sizing. On two cores the 61 schematic runs took 31 to 36 s of wall time in the runs of 2026-12-20 (35.5 s at commit 5649f28). In the first round each extracted sweep of the 48-slice leg took about 1 min 50 s. The whole study of 2026-12-20 at commit 6fc0acf, with the extracted W1 sweep, took 1 min 46 s of wall time. Each run has its own folder under `build/study`, with the kit's `.spiceinit` copied in at run time. `build/study/summary.txt` collects every printed figure and ends with the worst mismatch ratio. The make fails when ngspice fails or a figure is missing.

The sizings are in `benches/study/sizing_C1.inc` to `sizing_C5.inc`, `sizing_W1.inc` and `sizing_W2.inc`, and `CHOSEN` in the study Makefile selects the candidate that gets the mismatch samples and the extracted sweep. The gates are driven by ideal sources at 0 or vdd. The code is swept from 0 to 15 as a DC sweep, first in phase a and then in phase b, with the clamps off and the unselected units pulling both outputs low. The coil is the locked coil model, whose inductor is a short at DC, and a 0.25 ohm resistor is placed between each bridge output and the coil in every run. Power-down is one operating point with every bridge gate off and the clamps on, and the leakage is the current drawn from vdd. The clamp resistance comes from a separate group of 16 clamp devices with 0.1 V across them at the corner's vdd. Each leg device is one instance with ng 2, the slice's per-finger width and m set to the slice count, which is exact for identical slices.

## Not simulated

- Wiring other than the 0.25 ohm per output. Output buses, vdd and vss straps, slice metal and vias are not modelled.
- Gate drivers, level shifters and the dead time. Current drawn by the gate drivers is not in the leakage figure.
- Transients. Only settled DC states were solved, so the clamp hand-over, the flyback, turn-on and turn-off are not covered.
- Self-heating of the ballast, which the kit model leaves off, and the temperature rise during a burst.
- The skewed corners sf and fs, and the halved-segment fault.
- Current density in the drawn slice wiring. A W1 segment carries up to 30.7 mA while a burst runs (`W1/ff_cold`), eight times the first-round segment, and nothing here holds the drain wire and the vias of the redrawn slice against the kit's electromigration limits.
