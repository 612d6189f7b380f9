# Segment unit and group driver

A segment unit is one sixteenth of the H-bridge. It holds two output legs (leg p drives `outp`, leg n drives `outn`), each with its clamp device to vdd, and the last inverter of each of its five gate chains. A group driver gates the phases `a` and `b` and the `clamp` request with the code bit `sel` of its binary group and drives the last stages of all the units of the group. The driver will have five group drivers, of 1, 1, 2, 4 and 8 units. lattx draws the 1-unit and the 8-unit group and the full and quarter unit.

## Gating

Each leg follows one phase. Leg p pulls up while its unit is selected and `a` is high, and pulls down whenever the burst runs otherwise. Leg n does the same with `b`. When `clamp` is high, all four bridge devices are off and the clamp pair holds both outputs at vdd.

| State | Leg p | Leg n | Clamp pair |
|---|---|---|---|
| selected, `a` high | pull-up on | pull-down on | off |
| selected, `b` high | pull-down on | pull-up on | off |
| selected, `a` and `b` both low | pull-down on | pull-down on | off |
| unselected, burst running | pull-down on | pull-down on | off |
| `clamp` high | all off | all off | on |

The plan's table of the segment unit lists all four bridge devices off between phases. Here the short interval in which the re-timer holds `a` and `b` both low pulls both outputs low instead, so the coil current keeps a path through the pull-downs. Because each leg's pull-up and pull-down are switched by the same phase edge, through paths of the same number of stages, the dead time of a leg is set by the skew of its own gate chains and not by the timing of `a` against `b`.

The gate nets are `gpu_p`, `gpd_p`, `gpu_n`, `gpd_n` (pull-up and pull-down gates of each leg) and `gcl` (both clamp gates). Every path from an input to a gate net has three inverting stages.

| Stage | Cell | Gates |
|---|---|---|
| 1 | group driver | `na = NAND(a, sel)`, `nb = NAND(b, sel)`, `ncl = NOT clamp` |
| 2 | group driver | `pu_p = NOT na`, `pd_p_b = NAND(ncl, na)`, `pu_n = NOT nb`, `pd_n_b = NAND(ncl, nb)`, `cl = NOT ncl` |
| 3 | segment unit | `gpu_p = NOT pu_p`, `gpd_p = NOT pd_p_b`, `gpu_n = NOT pu_n`, `gpd_n = NOT pd_n_b`, `gcl = NOT cl` |

## Skew

In power-down every stage holds one device off with the full supply across it. That device only drives the transition away from the idle state, which turns a bridge device on or the clamp off, so it is long (L 0.6 um for `sg13_hv_nmos`, 1.0 um for `sg13_hv_pmos`) and narrow. The device that is on while idle drives the return to idle, which turns the bridge off and the clamp on, so it is short and wide. The bridge therefore opens fast and closes slowly, and the difference is the dead time of each leg. Note that a bridge device starts to conduct early in its slow gate edge (its gate has to move only by a threshold) and stops late in its fast edge, so the stages are skewed more than the thresholds alone would suggest. The dead time at a pull-up-to-pull-down change was tuned with the weak NMOS next to the output of `pd_p_b` and `pd_n_b` (2.5 um per unit), and at the opposite change with the weak PMOS of `pu_p` and `pu_n` (6 um) and the strong NMOS of the pull-down drivers. The sizes are listed once, in `lattx/stages.py`, per unit for the group driver. The group of n units has every width multiplied by n, so that both groups reach their units with the same delay.

The last stages were sized on the extracted units. By their widths, the weak PMOS of the pull-down drivers (40 um, L 1.0 um, per leg) is the largest share of their leakage at ff_hot. A narrower one was not tried.

## Benches and rows

The rows are the project's own, in `signoff/primitives.toml`, and hold at all five corners on the extracted cells. The group bench (`benches/group.sp`) drives the 1-unit group with one full unit and the 8-unit group with eight full units through a 16 MHz burst of two cycles, from the same ideal phase and clamp sources (0.3 ns edges). Each group drives its share of the load: the locked coil model sixteen times in series for one unit and twice for eight, which keeps the coil's time constant. The quarter bench drives a quarter unit from the 1-unit group into 64 coils in series. The post-processor `lattx/measure/switching.py` reads the gate nets of one unit of each group, which are labelled in the unit's layout so that they keep their names in the extracted netlist.

A device counts as conducting while its gate-source voltage exceeds its threshold. The bench reads the thresholds at each corner from diode-connected devices of the same length that carry 0.1 uA times W over L. The crowbar charge comes from a replica of one slice at a hundredth of its width whose gates sit on the leg's gate nets. The bench takes the smaller of the replica's two channel currents from the model, so that no displacement current of the gates is counted.

| Row | Figure | Limit | Basis |
|---|---|---|---|
| `*_turnoff_b` | `b` falling at the closing edge to the last bridge device off | at most 4 ns | the turn-off budget's 3 ns for the vdd-domain path and 1 ns for the bridge |
| `*_turnoff_clamp` | `clamp` rising to the clamp conducting | at most 4 ns | the same |
| `*_gap` | longest time at either output with neither a bridge device nor the clamp conducting after the closing edge | at most 0.2 ns | the plan's bound on the hand-over |
| `*_overlap` | smallest dead time of a leg at a mid-burst phase change | at least 0 ns | no shoot-through |
| `*_dead_time` | largest dead time of a leg | at most 1 ns | the second review found 1.2 ns enough for the coil to ring back |
| `*_ringback` | largest return of the differential output towards zero after it reached 90 % of the plateau, over the plateau | at most 0.5 | an extra count at 50 % of the plateau |
| `*_shoot_through` | largest crowbar charge of one leg at one edge | at most 1 pC (0.25 pC for the quarter unit) | 0.5 % of the 190 pC a full leg gives its coil share in a half-cycle |
| `*_quiet` | closing edge to both outputs within 50 mV of vdd and of each other, for good | at most 6 ns | the turn-off budget's lines from the group input on (3 + 1 + 1.3 + 0.7 ns) |
| `group_skew` | largest difference of the turn-off, clamp and turn-on delays of the two groups | at most 0.1 ns | half the gap allowed |
| `*_leakage` | supply current in power-down (clamp high, phases low, `sel` high) | 40.6, 325 and 10.15 nA | the bridge, chain and margin lines of the power-down budget (0.65 uA) over the units driven |

The ring-back figure starts at the 90 % crossing, so a clean edge gives 0.1. The tapered chain test cells have rows of their own: the fast edge within 3 ns, the slow edge within 6.25 ns (10 % of the 16 MHz period) and the idle leakage within 1.875 nA per leg driven (the 0.15 uA chain line over the driver's 80 last-stage chains).

## Results

These are the worst figures of `signoff run signoff/primitives.toml` at commit f9a82e1 (2026-12-20, build folder `build/signoff/primitives`, SIGNOFF OPEN with only the pending LVS rows of the tap rows and guard rings open), over the five corners, with the full units built on the 4-slice leg with 54 um ballasts. The full unit is 67.06 um by 525.68 um. The last two columns give the worst figures of the same rows in the sign-off run at commit aef9ee5, whose full unit had 42 um ballasts and was 55.06 um by 502.00 um.

| Row | Group of one | Group of eight | Quarter unit | Group of one, 42 um | Group of eight, 42 um |
|---|---|---|---|---|---|
| turn-off from `b` | 0.834 ns (ss_hot) | 0.835 ns (ss_hot) | 0.620 ns (ss_hot) | 0.833 ns | 0.834 ns |
| turn-off from `clamp` | 0.370 ns (ss_hot) | 0.378 ns (ss_hot) | 0.287 ns (ss_hot) | 0.370 ns | 0.378 ns |
| gap | 0 | 0 | 0 | 0 | 0 |
| smallest dead time | 0.136 ns (ff_cold) | 0.135 ns (ff_cold) | 0.112 ns (ff_cold) | 0.139 ns | 0.139 ns |
| largest dead time | 0.783 ns (ss_hot) | 0.724 ns (ss_hot) | 0.485 ns (ss_hot) | 0.797 ns | 0.736 ns |
| ring-back | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 |
| crowbar charge | 0.019 pC (ff_hot) | 0.020 pC (ff_hot) | 0.013 pC (ff_hot) | 0.021 pC | 0.020 pC |
| quiet | 2.25 ns (ss_hot) | 2.26 ns (ss_hot) | 1.71 ns (ss_hot) | 2.21 ns | 2.21 ns |
| leakage | 20.9 nA (ff_hot) | 166.1 nA (ff_hot) | 7.30 nA (ff_hot) | 20.9 nA | 166.1 nA |

The quarter unit keeps its leg, and its figures equal those of the run at commit aef9ee5. The two groups differ by at most 0.026 ns (ss_hot). The clamp conducts 0.3 to 0.5 ns before the last bridge device lets go, so the gap is 0 at every corner and the clamp and the pull-down of leg p overlap briefly at the closing edge. The same run gives the 3-stage chain 0.75 ns and 4.75 ns and the 5-stage chain 0.98 ns and 5.42 ns for the fast and the slow edge at ss_hot, and 0.76 nA and 2.28 nA of leakage at ff_hot.

The 4-slice leg has 120 um pull-up and 66 um pull-down fingers, and the kit's model puts the gate resistance of each finger into the simulation. In an AC probe at tt, run by hand on 2026-12-20 and not kept in the project, a 2 x 120 um pull-up showed 520 ohm at its gate against 352 ohm for the 2 x 80 um pull-up of the 6-slice leg, and about 250 ps of gate time constant against 110 ps. The slower gates moved the rows little. Against the sign-off run of the main branch on 2026-12-20 with the 6-slice leg (report of 19:09, leg, unit and bench files of commit e95c1bb), the smallest dead time fell from 0.157 to 0.139 ns, the quiet time rose from 2.13 to 2.21 ns, the turn-off from `b` moved by at most 0.016 ns at any corner, and the largest dead time fell from 0.802 to 0.797 ns. The quarter unit's timing figures moved by at most 0.008 ns.

In the run of commit 15f5154 with the 6-slice leg, at the start of a burst the clamp let go slowly while the pull-downs of both legs turned on, so the clamp and the pull-downs conducted together, by the same thresholds for 0.41 to 0.78 ns in the group of one (read from its waveform tables). This happens once per burst, before the first half-cycle, and no row holds it yet. The waveforms of the 4-slice units were not read for it.

## Fault

`tests/faults/no_clamp.patch` leaves the clamp device out of both output legs, in the layout and in the schematics, so that the units have nothing to hold their outputs after the closing edge. signoff plants it in a copy of the project, and the row `g1_quiet` must fail. In the run above it did at all five corners: the outputs were still not quiet 24.85 ns after the closing edge, at the end of the simulated burst.

## Not covered

- An unselected unit (`sel` low) in a burst is not benched. Its gating follows from the tables, but no row holds its closing-edge hand-over.
- Mismatch. No row of the unit or the group driver is run over mismatch samples.
- The group drivers of 2 and 4 units, the buffer tree that will feed the groups, and the row of 16 units with its output buses.
