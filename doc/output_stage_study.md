# Output stage sizing

Each leg of the H-bridge segment unit is built from 4 identical slices in parallel. A slice holds a pull-up `sg13_hv_pmos` of two 120 um fingers, a pull-down `sg13_hv_nmos` of two 66 um fingers with a 0.8 um channel, and one `rppd` ballast segment running from their shared drain to the leg output. This is the first-round leg (candidate C4, 48 slices) re-sliced into wide fingers, first into 6 slices (candidate W1) and then into 4 (candidate W3), each time with the same switch widths and ballast resistance per leg, so that the extracted driver holds fewer PSP instances. The ballast of W3 was then widened from 42 um to 54 um and lengthened to keep its resistance, so that the contacts at each of its ends carry the slice current (section Supply and ballast current). At the slow corner about 70 % of the leg resistance is in the ballast. With 0.25 ohm in series with each output for wiring, this sizing meets the peak, monotonic, power-down and ballast current rows together, at schematic level and with the extracted leg (section Extracted leg).

The figures of W3 with its 54 um ballast and of the extracted 4-slice leg come from the study run of 2026-12-20 at commit f9a82e1 (`make -C benches/study -j2`). A run such as `W3/ss_hot` is the folder `build/study/W3/ss_hot` of that run. That run repeated C1 to C5, W1 and W2 and the device probes, and reproduced every figure of their sweep tables and of both device tables below to the printed digit. W3 with a 42 um ballast and the 120 um and 66 um finger probes were first run in the study run of 2026-12-20 at commit aef9ee5. The figures of W1, W2 and the other device probes first came from the study run of 2026-12-20 at commit 5649f28 (`make -C benches/study -j2 EXTRACTED=no`), and the first-round figures (C1 to C5 and the first-round extracted leg) from the study run of 2026-12-19 at commit 95bf860.

## Chosen leg

| Part | Device | Per slice | Per leg | Driver (32 legs) |
|---|---|---|---|---|
| Pull-up | `sg13_hv_pmos`, L 0.40 um | ng 2, 2 x 120 um | 960 um | 30.72 mm |
| Pull-down | `sg13_hv_nmos`, L 0.8 um | ng 2, 2 x 66 um | 528 um | 16.90 mm |
| Ballast | `rppd`, b 0, w 54 um, l 13.06 um | 64.2 ohm at tt | 16.0 ohm at tt | 128 segments |
| Clamp | `sg13_hv_pmos`, L 0.45 um | | ng 4, 4 x 45 um, 180 um | 5.76 mm (2.88 mm per side) |

The ballast segment is 64.16 ohm at tt, 71.7 ohm at ss_hot and 57.4 ohm at ff_cold. An operating point of the kit's `rppd` model at tt, run with ngspice by hand on 2026-12-20 and not kept in the project, gave 64.16 ohm for this segment and 64.17 ohm for the 42 um by 10.1 um segment it replaces. At ss_hot the pull-up and the pull-down are each about 8 ohm and the ballast is 17.9 ohm per leg. The switch takes 0.31 of the leg voltage at full code on the pull-up side and 0.30 on the pull-down side (`W3/ss_hot`), which is the largest share at any corner.

The rows are a full scale of at least 2.5 V at ss_hot, a smallest step of at least 0.5 of the mean step at every corner, a bridge leakage of at most 0.35 uA at ff_hot for 32 legs, a ballast current of at most 1.2 mA per um of segment width, which is the kit's DC figure for `rppd`, and at most 0.3 mA for each contact that fits across a segment end. The clamp side must stay at or below 3.5 ohm at the slow corners. The chosen leg meets every row. The 6-slice leg before it meets every row but the contact row, which it was not sized for.

| Row | Limit | W3 | W3 margin | W1 | W1 margin |
|---|---|---|---|---|---|
| Full scale at ss_hot | at least 2.5 V | 2.648 V (`W3/ss_hot`) | 0.148 V (5.9 %) | 2.648 V (`W1/ss_hot`) | 0.148 V (5.9 %) |
| Smallest step ratio, five corners | at least 0.5 | 0.856 (`W3/ff_hot`) | 0.356 | 0.855 (`W1/ff_hot`) | 0.355 |
| Bridge leakage at ff_hot | at most 0.35 uA | 0.253 uA (`W3/ff_hot`) | 0.097 uA (28 %) | 0.265 uA (`W1/ff_hot`) | 0.085 uA (24 %) |
| Ballast current per segment | at most 1.2 mA per um | 46.0 mA, 0.85 mA per um (`W3/ff_cold`) | 18.8 mA (29 %) | 30.7 mA, 1.10 mA per um (`W1/ff_cold`) | 2.9 mA (8.7 %) |
| Ballast current per end contact | at most 0.3 mA | 46.0 mA over 158 contacts, 0.291 mA each (`W3/ff_cold`) | 1.4 mA (2.9 %) | 30.7 mA over 82 contacts, 0.374 mA each (`W1/ff_cold`) | misses by 6.1 mA |
| Clamp side at the slow corners | at most 3.5 ohm | 3.05 ohm (`W3/ss_hot`) | 0.45 ohm | 3.05 ohm (`W1/ss_hot`) | 0.45 ohm |

| Run | Full scale (V) | Min step ratio | Leakage (uA) | Clamp side (ohm) | Idd max (mA) | Segment max / limit (mA) | Segment at idd max (mA) | Leg (ohm) | Switch share, up / down |
|---|---|---|---|---|---|---|---|---|---|
| `W3/tt` | 2.970 | 0.941 | 0.000 | 1.91 | 644 | 34.5 / 64.8 | 20.1 | 20.9 | 0.24 / 0.22 |
| `W3/ss_hot` | 2.648 | 0.880 | 0.037 | 3.05 | 468 | 24.1 / 64.8 | 14.6 | 25.8 | 0.31 / 0.30 |
| `W3/ss_cold` | 2.682 | 0.870 | 0.000 | 2.31 | 543 | 29.6 / 64.8 | 15.1 | 22.6 | 0.26 / 0.19 |
| `W3/ff_hot` | 3.253 | 0.856 | 0.253 | 1.77 | 734 | 41.0 / 64.8 | 22.9 | 19.9 | 0.23 / 0.28 |
| `W3/ff_cold` | 3.284 | 0.962 | 0.000 | 1.29 | 837 | 46.0 / 64.8 | 26.2 | 17.6 | 0.19 / 0.18 |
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

W3 keeps the widths and the ballast resistance of W1 in 4 slices. Its sweep figures stay within 0.3 mV of full scale and 0.0004 of step ratio of those of W1 at every corner, because only the strength per micron of the wider fingers differs. Against W3 with the 42 um ballast (run at commit aef9ee5), the 54 um ballast moved no printed figure by more than one in its last digit. The 66 um pull-down fingers leak 4 % less per micron at ff_hot than the 44 um ones (section Switch devices), so the bridge leaks 0.253 uA instead of 0.265 uA. A segment now carries a quarter of the leg current, 46.0 mA at ff_cold, which is 0.85 mA per micron of its 54 um width against 1.10 mA for W1. W3 puts 20 PSP instances into each drawn leg (8 pull-up, 8 pull-down and 4 clamp fingers) against 28 for W1, 640 for 32 legs against 896, and 9 per leg with the two fingers of each slice merged against 13. W3 is the chosen leg.

W2 has 8 slices of two 60 um pull-up fingers and two 40 um pull-down fingers, with a 21 um ballast per slice. It keeps the pull-up width and the ballast resistance of W1 but has 640 um of pull-down per leg, 21 % more. That buys 7 mV of full scale at ss_hot and costs 0.060 uA of leakage, which leaves only 7.4 % of the power-down share unused. Its smallest step ratio is also lower (0.845 at ss_cold against 0.855 for W1 at ff_hot). W2 would also put 36 PSP instances into each drawn leg against 28 for W1 (1,152 and 896 for 32 legs, one per finger, against 6,720 for 32 first-round legs). W1 was chosen over W2 for these reasons before it was re-sliced into W3.

Against the first-round leg C4, W1 and W3 give the same full scale at ss_hot (2.648 V) and leak 0.265 uA and 0.253 uA instead of 0.302 uA, because the wide pull-down fingers leak less per micron. The wide clamp fingers are slightly weaker per micron, so one clamp side rises from 3.02 to 3.05 ohm at ss_hot.

The peak margin is modest. Each further ohm of differential source resistance costs about 83 mV at ss_hot, so about 1.8 ohm beyond the 0.5 ohm already held back for wiring (extracted buses, straps and slice metal) would use it up. The leg resistance is derived from the full-code supply current and includes the nonlinearity of the switches at that operating point.

Twenty mismatch samples of W3 were drawn at tt (`mos_tt_mismatch` and `res_typ_mismatch`, seeds 1 to 20, runs `W3/tt_mc01` to `W3/tt_mc20`). The worst step ratio is 0.937 (`W3/tt_mc07`), against 0.941 without mismatch, and full scale stays at 2.970 V. The samples of W1 in the run at commit 5649f28 gave the same figures. Each leg device is wide enough that mismatch hardly moves the transfer curve.

## Switch devices

The drawn fingers were probed alone at each corner (runs `devices/<corner>`), with Vgs at the corner's vdd and 0.1 V across for the on-resistance, and with vdd across an off device for the leakage. The 5 um columns are the two-finger devices of 5 um per finger that the first round used to pick the channel lengths.

| Run | Pull-down 2 x 44 um, L 0.8 (kohm um) | Pull-down 2 x 5 um, L 0.8 (kohm um) | Pull-up 2 x 80 um, L 0.40 (kohm um) | Pull-up 2 x 5 um, L 0.40 (kohm um) | Clamp 4 x 45 um, L 0.45 (kohm um) | Clamp 2 x 5 um, L 0.45 (kohm um) | Pull-down leakage 2 x 44 um (pA per um) | Pull-down leakage 2 x 5 um (pA per um) |
|---|---|---|---|---|---|---|---|---|
| `devices/tt` | 2.48 | 2.55 | 4.88 | 4.71 | 5.50 | 5.32 | 0.0079 | 0.0098 |
| `devices/ss_hot` | 4.06 | 4.20 | 7.90 | 7.67 | 8.80 | 8.56 | 2.30 | 2.63 |
| `devices/ss_cold` | 2.13 | 2.18 | 6.08 | 5.88 | 6.65 | 6.45 | 0.00009 | 0.00037 |
| `devices/ff_hot` | 3.07 | 3.17 | 4.40 | 4.23 | 5.11 | 4.94 | 15.66 | 18.04 |
| `devices/ff_cold` | 1.65 | 1.70 | 3.25 | 3.11 | 3.72 | 3.57 | 0.00014 | 0.00048 |


Wide pull-down fingers are about 3 % stronger and leak 13 % less per micron at ff_hot than the 5 um ones, and wide PMOS fingers are 3 to 4 % weaker. The bridge leakage must therefore be taken from the drawn finger width. The fingers of the 4-slice leg were probed in the same way in the run at commit aef9ee5.

| Run | Pull-down 2 x 66 um, L 0.8 (kohm um) | Pull-up 2 x 120 um, L 0.40 (kohm um) | Pull-down leakage 2 x 66 um (pA per um) |
|---|---|---|---|
| `devices/tt` | 2.48 | 4.89 | 0.0074 |
| `devices/ss_hot` | 4.06 | 7.91 | 2.20 |
| `devices/ss_cold` | 2.13 | 6.09 | 0.00008 |
| `devices/ff_hot` | 3.06 | 4.40 | 14.97 |
| `devices/ff_cold` | 1.65 | 3.26 | 0.00013 |

Beyond 44 um the finger width hardly moves the on-resistance per micron (within 0.2 % for the pull-down and 0.1 % for the pull-up), but the 66 um pull-down leaks 4.3 % less per micron at ff_hot than the 44 um one. At 14.97 pA per um the 16.9 mm of pull-down in 32 legs leaks 0.253 uA, which is the figure of `W3/ff_hot`, because the pull-ups and the clamp hold no voltage in power-down. The 44 um figure of 15.66 pA per um gives the 0.265 uA of `W1/ff_hot`, and the 5 um figure would give 0.305 uA.

## Supply and ballast current

While the bridge drives, the selected legs feed current into the unselected ones, and the supply current peaks near mid code. W3 draws up to 837 mA at ff_cold and 469 mA at ss_hot, as W1 does. Every candidate misses the stretch row `idd_on_worst_code` (150 mA), W3 by a factor of 3.1 to 5.6 and all candidates by 2.5 to 5.7. No leg that meets the peak row can meet it, because full scale at ss_hot needs a leg of about 40 ohm or less, and such a leg still draws several hundred mA at mid code. The output buses and straps were planned for 0.6 A. With W3 they must carry about 0.84 A during a burst.

The largest ballast current flows in a lone leg, not at the code of largest supply current. That is the always-selected unit at code 0, pulling up against 15 legs, and the `code[0]` unit at code 14, pulling down against 15. With 4 slices each segment carries a quarter of the leg current. The extracted columns come from the sweep of the drawn 4-slice leg (section Extracted leg), whose slice wiring lowers the current by 1.4 to 2.6 %. The current per contact counts the 158 contacts that fit across a 54 um segment end.

| Corner | W1 segment max (mA) | W1 per um of 28 um (mA) | W3 segment max (mA) | W3 per um of 54 um (mA) | W3 per contact (mA) | Extracted W3 segment max (mA) | Extracted W3 per um of 54 um (mA) | Extracted W3 per contact (mA) |
|---|---|---|---|---|---|---|---|---|
| `tt` | 23.0 | 0.82 | 34.5 | 0.64 | 0.218 | 33.8 | 0.63 | 0.214 |
| `ss_hot` | 16.1 | 0.57 | 24.1 | 0.45 | 0.152 | 23.7 | 0.44 | 0.150 |
| `ss_cold` | 19.7 | 0.70 | 29.6 | 0.55 | 0.187 | 28.9 | 0.53 | 0.183 |
| `ff_hot` | 27.3 | 0.98 | 41.0 | 0.76 | 0.259 | 40.1 | 0.74 | 0.254 |
| `ff_cold` | 30.7 | 1.10 | 46.0 | 0.85 | 0.291 | 44.9 | 0.83 | 0.284 |

The body rating is 1.2 mA per um, which is 64.8 mA for the 54 um segment of W3 and was 33.6 mA for the 28 um segment of W1. The kit gives no rating for the contact bar that its `rppd` cell draws at each end of a segment. Its cell code instead counts the contacts that would fit across the width, the floor of (w - 2 x 0.07 um + 0.18 um) / 0.34 um for 0.16 um contacts at a 0.18 um space with 0.07 um of poly around them, and the kit's process specification rates each contact at 0.3 mA (section Maximum Current Densities). A 42 um segment holds 123 contacts, 36.9 mA, which is below the 46.0 mA of `W3/ff_cold`. The segment was therefore widened to 54 um, which holds 158 contacts, 47.4 mA, 2.9 % above that current, and lengthened from 10.1 um to 13.06 um so that its resistance stays 64.2 ohm at tt. The 28 um segment of W1 holds 82 contacts, 24.6 mA, and would miss this rating. The quarter leg keeps its 21 um segments of 61 contacts, 18.3 mA, which have not been compared with the current of its slices.

At the code of largest supply current a W3 segment carries 26.2 mA at ff_cold. A lone leg carries its peak current in one phase only and for at most the 3 us burst, so a DC rating is a conservative test. The ballast width was nevertheless chosen to meet both ratings on the settled current alone.

The cost is area. The 128 ballast bodies of W3 cover about 90,300 um², against about 54,300 um² with 42 um segments, as for the 192 segments of W1 and the first-round ones. Either is more than the 40,000 um² stretch row allows for the whole driver. The drawn 4-slice leg is as wide as its ballast plus its edges, 56.0 um by 262.2 um (14,681 um²) against 44.0 um by 250.3 um (11,014 um²) with 42 um segments and 30.0 um by 213.0 um (6,389 um²) for the 6-slice leg, so 32 legs take 0.470 mm² instead of 0.352 mm². If you pursue the area row, the ballast width is the lever. A narrower segment would then have to be justified against both ratings by the phase duty and the burst length, which this study does not simulate.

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

The W3 leg was drawn by the generator as `output_leg_full` (4 slices with 54 um ballasts, 56.0 um by 262.2 um), extracted with wire resistance by `signoff extract signoff/primitives.toml output_leg_full`, and the code sweep was run again with that netlist in all 32 legs. The figures are from the study run of 2026-12-20 at commit f9a82e1 (`make -C benches/study -j2`, runs `extracted/<corner>` in `build/study`, deck `extracted.sp`). The run confirmed that the extracted leg holds 4 ballast segments, one per slice. Each extracted leg carries its own clamp, and the 0.25 ohm per output is kept.

| Run | Full scale (V) | Min step ratio | Idd max (mA) | Leg (ohm) | Segment max (mA) | Segment max per um of 54 um (mA) |
|---|---|---|---|---|---|---|
| `extracted/tt` | 2.964 | 0.947 | 629 | 21.4 | 33.8 | 0.63 |
| `extracted/ss_hot` | 2.642 | 0.883 | 460 | 26.4 | 23.7 | 0.44 |
| `extracted/ss_cold` | 2.676 | 0.878 | 532 | 23.1 | 28.9 | 0.53 |
| `extracted/ff_hot` | 3.246 | 0.859 | 716 | 20.4 | 40.1 | 0.74 |
| `extracted/ff_cold` | 3.277 | 0.969 | 814 | 18.1 | 44.9 | 0.83 |

Full scale at ss_hot is 2.642 V, 6 mV below the schematic sweep (`W3/ss_hot`) and 5.7 % above the row. The drawn slice wiring adds about 0.55 ohm to each leg at ss_hot (26.4 ohm against 25.8 ohm in `W3/ss_hot`). The smallest step ratio over the five corners is 0.859, at ff_hot. With the 42 um ballasts (run at commit aef9ee5) the extracted leg gave the same full scale at ss_hot and the same smallest step ratio, and up to 44.7 mA per segment at ff_cold. The bridge leakage is not taken from this sweep, for the reason given under the first-round leg below. Instead, 32 times the `leg_full_leakage` row of the extracted leg gives 0.253 uA at ff_hot (7.905 nA per leg in the sign-off run below), the figure of `W3/ff_hot`.

Magic's netlist of the 4-slice leg holds 20 PSP instances, one per drawn finger: 8 pull-up, 8 pull-down and 4 clamp fingers. With the two fingers of each slice and the four of the clamp merged, as KLayout's device combination would merge them, it would hold 9. The 6-slice leg held 28 and 13.

The leg's own rows in `signoff/primitives.toml` hold the extracted leg at every corner. These are the figures of `signoff run signoff/primitives.toml` at commit f9a82e1 on 2026-12-20 (build folder `build/signoff/primitives`, SIGNOFF OPEN, with only the pending LVS rows of the tap rows and guard rings open).

| Row | tt | ss_hot | ss_cold | ff_hot | ff_cold | Limit |
|---|---|---|---|---|---|---|
| `leg_full_pullup` (ohm) | 21.54 | 26.57 | 24.23 | 19.74 | 18.18 | at most 28 |
| `leg_full_pulldown` (ohm) | 21.26 | 26.10 | 22.02 | 21.06 | 18.04 | at most 28 |
| `leg_full_spread` | 1.024 | 1.037 | 1.023 | 1.025 | 1.015 | at most 1.1 |
| `leg_full_clamp` (ohm) | 31.75 | 50.08 | 38.16 | 29.59 | 21.88 | at most 56 |
| `leg_full_leakage` (nA) | 0.0032 | 1.163 | -0.0001 | 7.905 | 0.0003 | at most 10.9 |

The sign-off run at commit aef9ee5, with 42 um ballasts, gave 21.58, 26.59, 24.26, 19.78 and 18.23 ohm of pull-up, 21.34, 26.15, 22.09, 21.14 and 18.13 ohm of pull-down, 31.72, 50.05, 38.14, 29.56 and 21.85 ohm of clamp, the same spreads and 7.906 nA of leakage at ff_hot. The wider ballast thus lowered the pull-up rows by 0.02 to 0.05 ohm and the pull-down rows by 0.05 to 0.09 ohm, and raised the clamp rows by 0.02 to 0.03 ohm. Against the 6-slice leg, each resistance row of the 42 um leg had fallen by 0.06 to 0.10 ohm and the leakage at ff_hot by 0.36 nA. The test of the extracted pull-up against a hand calculation (64.2 ohm of ballast per slice from 260 ohm/sq and the kit's head resistance, plus a lone 2 x 120 um pull-up simulated at tt) gave 21.13 ohm by hand and 21.54 ohm extracted, in a run of that test at commit f9a82e1 on the same day, and 21.14 ohm and 21.58 ohm with the 42 um ballast at commit 8c4b14e.

### Slice wiring

A slice carries up to 46.0 mA while a burst runs (`W3/ff_cold`, and 44.9 mA in `extracted/ff_cold`), which is 6/4 of the 30.7 mA of `W1/ff_cold`. The head and the foot of each ballast have the one bar contact that the kit's `rppd` cell draws along the ballast width, and at 54 um the bar carries 0.85 mA per micron against 1.10 mA in the 6-slice leg and with the 42 um ballast. The Metal1 pad of each head and foot is carried 4 um in over the body, under its Metal2 and Metal3 strap, so that it holds rows of Via1 over the whole ballast width instead of the single row that the cell's own head metal allows. The drain columns on Metal4 and Metal5 are 10.9 um wide (13.5 um for the last slice) and hold 230 Via3 and 230 Via4 at each head (280 in slice 3). Since they are wider than 10 um, they keep the 0.6 um wide-metal space to each other, to the clamp column and between each head and the output column below it. A source strap between two slices that would be wider than 10 um is split down the middle for the same reason. The TopMetal1 plate over the ballasts is drawn as four bands, one over each ballast, because a 54 um plate would need a slit and so would a band over two of the 13.06 um ballasts, which would be about 30.6 um high. The gaps between the bands lie over the heads, so that every foot keeps its TopVia1 rows.

The table gives the cuts of one slice, counted by `python3 -m lattx.measure.leg_cuts build/gds/output_leg_full.gds --current-ma 46` on the drawn layout of commit f9a82e1 with 54 um ballasts and of commit 96b42f6 with 42 um ballasts, whose leg is that of commit aef9ee5, both on 2026-12-20, and on the 6-slice leg of commit e95c1bb. Every count of the 54 um leg is at least that of the 42 um leg in every slice. Slice 0 is the leftmost one and drives the lowest ballast. The foot of a higher ballast reaches fewer output columns, so the foot figures are given from the top ballast to the lowest one. The current per cut assumes that the cuts of a group share the slice current evenly, which the spreading resistance of the pads and straps does not guarantee.

| Path | Cut | 54 um ballast, per slice | Per cut at 46.0 mA | 42 um ballast, per slice | 6 slices, per slice | Per cut at 30.7 mA |
|---|---|---|---|---|---|---|
| pull-up drain | Cont on the drain diffusion | 353 | 0.130 mA | 353 | 235 | 0.131 mA |
| pull-up drain | Via1, Via2, Via3 and Via4, each | 292 | 0.158 mA | 292 | 195 | 0.157 mA |
| pull-down drain | Cont on the drain diffusion | 194 | 0.237 mA | 194 | 129 | 0.238 mA |
| pull-down drain | Via1, Via2, Via3 and Via4, each | 161 | 0.286 mA | 161 | 107 | 0.287 mA |
| ballast head | Cont bar | 1 of 53.86 um | 0.85 mA per um | 1 of 41.86 um | 1 of 27.86 um | 1.10 mA per um |
| ballast head | Via1 | 1,008 | 0.046 mA | 783 | 68 | 0.451 mA |
| ballast head | Via2 | 1,120 | 0.041 mA | 870 | 464 | 0.066 mA |
| ballast head | Via3 and Via4, each | 230 (280 in slice 3) | 0.200 mA | 160 (220 in slice 3) | 48 (88 in slice 5) | 0.640 mA |
| ballast foot | Cont bar | 1 of 53.86 um | 0.85 mA per um | 1 of 41.86 um | 1 of 27.86 um | 1.10 mA per um |
| ballast foot | Via1 | 1,008 | 0.046 mA | 783 | 68 | 0.451 mA |
| ballast foot | Via2 | 1,120 | 0.041 mA | 870 | 464 | 0.066 mA |
| ballast foot | Via3 into the output columns | 410, 640, 870, 1,100 | 0.112 mA at most | 360, 520, 680, 840 | 200 to 440 | 0.154 mA at most |
| ballast foot | Via4 under the foot strap | 369, 576, 819, 1,100 | 0.125 mA at most | 360, 498, 634, 840 | 186 to 440 | 0.165 mA at most |
| ballast foot | TopVia1 under the foot strap | 105, 165, 225, 285 | 0.44 mA at most | 91, 125, 190, 205 | 44 to 104 | 0.70 mA at most |

The output columns run on up to the TopMetal1 bands with TopVia1 along their whole free length, so the foot's current also reaches TopVia1 beyond its own strap.

The kit rates contacts, vias and metals for DC current over 11 years at 105 C (IHP SG13G2 open source process specification, section Maximum Current Densities), and the `rppd` body at 1.2 mA per micron of width (section Rppd). It gives no rule for short pulses or for a duty cycle. The slice is therefore held against the DC ratings at the peak current of a burst, which is conservative, because a slice carries that current for at most a 3 us pulse at a duty of 3e-5. A contact is rated at 0.3 mA, each of Via1 to Via4 at 0.4 mA, TopVia1 at 1.4 mA and Metal2 to Metal5 at 2 mA per micron of width. The kit rates no contact bar. Its own `rppd` cell code counts the contacts that would fit across a head at the contact pitch and allows 0.3 mA for each, which for the 54 um ballast is 158 contacts and 47.4 mA. That count sets the ballast width. The 42 um ballast gave 123 contacts and 36.9 mA, below the slice current.

| Cut or wire | Rating | Worst load at 46.0 mA | Margin |
|---|---|---|---|
| ballast head and foot, contacts at the pitch | 158 x 0.3 mA, 47.4 mA | 46.0 mA | 2.9 % |
| ballast body, 54 um | 1.2 mA per um, 64.8 mA | 46.0 mA | 29 % |
| pull-down drain contacts | 0.3 mA | 0.237 mA | 21 % |
| pull-down drain Via1 to Via4 | 0.4 mA | 0.286 mA | 28 % |
| ballast head Via3 and Via4 | 0.4 mA | 0.200 mA | 50 % |
| ballast foot Via4 | 0.4 mA | 0.125 mA | 69 % |
| ballast foot TopVia1 | 1.4 mA | 0.44 mA | 69 % |
| drain column, Metal4 and Metal5, 10.9 um each | 2 mA per um on each, 43.6 mA | 46.0 mA | -5.5 % |

The drain column misses at peak. Between the switches and the ballast head a slice's current runs on its Metal4 and Metal5 column alone, because the column crosses the vdd band, and two 10.9 um layers (measured on the drawn leg of commit f9a82e1 in build/gds) are rated at 43.6 mA. The last slice's 13.5 um column is rated at 54 mA and meets it. The miss stands only where the DC rating is applied to the 3 us peak, since a slice's current averaged over the burst duty is about 1.4 uA. It is left to the project's current-density check, which is not written yet (`lattx:check:electromigration` in `signoff/pending`), together with the source straps and the supply bands, which this table does not cover. The quarter leg, a test cell that the driver does not use, keeps its 21 um ballasts, which hold 61 contacts at the pitch (18.3 mA), and no bench drives it at a slice current of that size.

### Six-slice leg (W1)

The 6-slice leg (30.0 um by 213.0 um) was extracted and swept in the same way in the study run of 2026-12-20 at commit 6fc0acf (`make study`, runs `extracted/<corner>`). It gave 2.641 V of full scale at ss_hot, a smallest step ratio of 0.858 at ff_hot, 26.5 ohm per leg at ss_hot and at most 29.7 mA per 28 um segment at ff_cold (1.06 mA per um). Its slice wiring added about 0.7 ohm to each leg at ss_hot. In the sign-off run of the main branch on 2026-12-20 (report of 19:09, whose leg, unit and bench files are those of commit e95c1bb), its worst leg rows were 26.65 ohm pull-up, 26.24 ohm pull-down, a spread of 1.037 and a clamp of 50.15 ohm at ss_hot, and 8.27 nA of leakage at ff_hot, 0.265 uA for 32 legs.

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

The leg redrawn with wide fingers (6 slices of 2 x 80 um pull-up and 2 x 44 um pull-down fingers, with a clamp of 4 x 45 um) was extracted at commit f0fe707 on 2026-12-20, once by `make pex` (klayout-pex 0.6.12, 2.5D engine, capacitance only, 27 s) and once by `signoff extract signoff/primitives.toml output_leg_full` (Magic, 17 s). Both netlists hold 28 PSP instances, one per drawn finger: 12 pull-up, 4 clamp and 12 pull-down fingers. klayout-pex runs its LVS with device combination switched off, so the two parallel fingers of a slice stay two devices. The same LVS deck with combination switched on merges each slice's pair and the clamp's four fingers, which would leave 13 instances. The klayout-pex netlist holds 1,396 fF of capacitance against Magic's 2,141 fF. Its RC mode was stopped unfinished after 37 min 47 s on one core, and the resistance network alone (mode R, 3 min 22 s) holds 56,889 resistors for this one leg. Both of these runs were made at commit a382908, whose leg differs only in the TopVia1 arrays. The 4-slice leg was extracted by `make pex` at commit a34a624 on 2026-12-20 (capacitance only, 15 s), and its netlist holds 20 PSP instances, one per drawn finger, as Magic's does.

## Running the study

You run the study with `make study` (or `make -C benches/study -j2`). It makes 71 ngspice runs (5 device probes, 8 candidates at 5 corners, the linear check, 20 mismatch samples and the extracted leg at 5 corners), one process and one thread each, after building the layouts and extracting the full leg. With `EXTRACTED=no` the extracted sweep and the extraction are left out, and the summary says so. It stops with an error when extraction fails or when the extracted leg does not hold exactly one ballast segment per slice of the chosen sizing. On two cores the 61 schematic runs took 31 to 36 s of wall time in the runs of 2026-12-20 (35.5 s at commit 5649f28). In the first round each extracted sweep of the 48-slice leg took about 1 min 50 s. The whole study of 2026-12-20 at commit 6fc0acf, with the extracted W1 sweep, took 1 min 46 s of wall time. The whole study at commit aef9ee5, with W3, its extraction and its extracted sweep, took 51 s of wall time and 81 s of CPU time (user and system, measured with `/usr/bin/time`). At commit f9a82e1, with the 54 um ballast, it took 69 s of wall time and 110 s of CPU time, measured in the same way while other work shared the machine. Each run has its own folder under `build/study`, with the kit's `.spiceinit` copied in at run time. `build/study/summary.txt` collects every printed figure and ends with the worst mismatch ratio. The make fails when ngspice fails or a figure is missing.

The sizings are in `benches/study/sizing_C1.inc` to `sizing_C5.inc`, `sizing_W1.inc` to `sizing_W3.inc`, and `CHOSEN` in the study Makefile selects the candidate that gets the mismatch samples and the extracted sweep. The gates are driven by ideal sources at 0 or vdd. The code is swept from 0 to 15 as a DC sweep, first in phase a and then in phase b, with the clamps off and the unselected units pulling both outputs low. The coil is the locked coil model, whose inductor is a short at DC, and a 0.25 ohm resistor is placed between each bridge output and the coil in every run. Power-down is one operating point with every bridge gate off and the clamps on, and the leakage is the current drawn from vdd. The clamp resistance comes from a separate group of 16 clamp devices with 0.1 V across them at the corner's vdd. Each leg device is one instance with ng 2, the slice's per-finger width and m set to the slice count, which is exact for identical slices.

## Not simulated

- Wiring other than the 0.25 ohm per output. Output buses and vdd and vss straps are not modelled, and slice metal and vias only in the extracted sweep.
- Gate drivers, level shifters and the dead time. Current drawn by the gate drivers is not in the leakage figure.
- Transients. Only settled DC states were solved, so the clamp hand-over, the flyback, turn-on and turn-off are not covered.
- Self-heating of the ballast, which the kit model leaves off, and the temperature rise during a burst.
- The skewed corners sf and fs, and the halved-segment fault.
- Current density in the source straps and supply bands. Section Slice wiring holds the cuts, the ballast and the drain columns of one slice against the kit's DC ratings at the burst's peak current, and the drain columns miss by 5.5 %.
