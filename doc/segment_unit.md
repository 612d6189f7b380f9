# Segment unit and group driver

A segment unit is one sixteenth of the H-bridge. It holds two output legs (leg p drives `outp`, leg n drives `outn`), each with its clamp device to vdd, and the last inverter of each of its five gate chains. A group driver gates the phases `a` and `b` and the `clamp` request with the code bit `sel` of its binary group and drives the last stages of all the units of the group. The driver has five group drivers, of 1, 1, 2, 4 and 8 units, fed by the buffer tree (see Buffer tree). lattx draws the group drivers of 1, 2, 4 and 8 units and the full and quarter unit.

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

The gate nets are `gpu_p`, `gpd_p`, `gpu_n`, `gpd_n` (pull-up and pull-down gates of each leg) and `gcl` (both clamp gates). Every path from an input to a gate net has three inverting stages, except the path from `clamp` to the pull-down gates, which has two more (see Burst start).

| Stage | Cell | Gates |
|---|---|---|
| 1 | group driver | `na = NAND(a, sel)`, `nb = NAND(b, sel)`, `ncl = NOT clamp` |
| 1a, 1b | group driver | `ncl_b = NOT ncl`, `ncl_d = NOT ncl_b` |
| 2 | group driver | `pu_p = NOT na`, `pd_p_b = NAND(ncl_d, na)`, `pu_n = NOT nb`, `pd_n_b = NAND(ncl_d, nb)`, `cl = NOT ncl` |
| 3 | segment unit | `gpu_p = NOT pu_p`, `gpd_p = NOT pd_p_b`, `gpu_n = NOT pu_n`, `gpd_n = NOT pd_n_b`, `gcl = NOT cl` |

## Skew

In power-down every stage holds one device off with the full supply across it. That device only drives the transition away from the idle state, which turns a bridge device on or the clamp off, so it is long (L 0.6 um for `sg13_hv_nmos`, 1.0 um for `sg13_hv_pmos`) and narrow. The device that is on while idle drives the return to idle, which turns the bridge off and the clamp on, so it is short and wide. The bridge therefore opens fast and closes slowly, and the difference is the dead time of each leg. Note that a bridge device starts to conduct early in its slow gate edge (its gate has to move only by a threshold) and stops late in its fast edge, so the stages are skewed more than the thresholds alone would suggest. The dead time at a pull-up-to-pull-down change was tuned with the weak NMOS next to the output of `pd_p_b` and `pd_n_b` (2.5 um per unit), and at the opposite change with the weak PMOS of `pu_p` and `pu_n` (6 um) and the strong NMOS of the pull-down drivers. The sizes are listed once, in `lattx/tables/stages.py`, per unit for the group driver. The group of n units has every width multiplied by n, so that every group reaches its units with the same delay.

The last stages were sized on the extracted units. By their widths, the weak PMOS of the pull-down drivers (40 um, L 1.0 um, per leg) is the largest share of their leakage at ff_hot. A narrower one was not tried.

## Burst start

At the start of a burst `clamp` falls, and the clamp pair must let go while the pull-downs of both legs turn on. Both paths leave idle through weak devices, and a pull-down starts to conduct when its gate has risen by a threshold, while the clamp stops only when its gate has risen to within a threshold of vdd. With `ncl` feeding the pull-down NANDs directly, the clamp and the pull-downs of the group of one conducted together for 0.41 to 0.78 ns (run of commit 15f5154, 6-slice legs), and a current flowed from vdd through the clamp, the ballast and the pull-down to vss. The coil carries no current at the start of a burst, so the outputs need no device to hold them for a moment, and the pull-downs now wait for the clamp. Two inverters (`ncl_b`, `ncl_d`) sit between `ncl` and the pull-down NANDs. Their weak devices (1 um of NMOS at L 0.6 um and 1 um of PMOS at L 1.0 um per unit) delay the rising `ncl_d`, and their strong devices (8 um of PMOS and 10 um of NMOS per unit) pass the falling edge of the closing edge with little delay. The extra stages made the clamp turn on earlier at the closing edge, because `ncl` lost the load of the NANDs (0.278 ns before and 0.222 ns after from `clamp` to the clamp conducting, in `signoff sim signoff/primitives.toml unselected --schematic` at tt on 2026-12-20), so the strong PMOS of `cl = NOT ncl` was narrowed from 10 um to 4 um per unit to move the clamp take-over back towards the release of the bridge.

The figure is the charge that flows from the clamp into the pull-downs of both legs of one unit. It comes from a replica of the path in each leg at a hundredth of one slice: the clamp's share of a slice (0.45 um, L 0.45 um) on the unit's `gcl`, the slice's ballast (`rppd` 0.54 um by 13.06 um) and the slice's pull-down (1.32 um, L 0.8 um) on the leg's `gpd`, from vdd to vss. The smaller of the two channel currents, times 400, is integrated from 2 ns before `clamp` falls to the first edge of `a`.

The limit, 0.4 pC per unit, comes from the supply bounce on the bond-wire model of the characterisation benches (1 nH and 0.1 ohm per supply). The coil current's first edge at code 15 rises to about 89 mA at the slow corners with the coil's 0.5 ns time constant, a slope of 0.18 A/ns and 178 mV across 1 nH, and the bounce of the overlap must stay below that. Before the change, the group of one gave 1.47 pC per unit at tt, and 16 such units drew a pulse of 83 mA peak whose steepest slope was 0.63 A/ns, 0.027 A/ns for each pC of one unit (`signoff sim signoff/primitives.toml group --corner tt` on 2026-12-20, group drivers of commit e84291c, slope over 20 ps). The same pulse shape reaches 0.18 A/ns at 0.41 pC per unit. The slope of a narrower pulse is larger for the same charge, so the limit holds only while the overlap keeps about the measured width of 0.22 ns at half height.

## Benches and rows

The rows are the project's own, in `signoff/primitives.toml`, and hold at all five corners on the extracted cells. The group bench (`benches/group.sp`) drives the groups of 1, 2, 4 and 8 units, each with its full units, through a 16 MHz burst of two cycles, from the same ideal phase and clamp sources (0.3 ns edges). Each group drives its share of the load: the locked coil model 16 times in series for one unit, 8 times for two, 4 times for four and twice for eight, which keeps the coil's time constant. The unselected bench (`benches/unselected.sp`) puts a group of one with `sel` low beside a selected group of one, both units on the same outputs and on the share of two units (8 coils in series), so that the selected unit drives the outputs through the divider as the driver does at half code. The quarter bench drives a quarter unit from the 1-unit group into 64 coils in series. The post-processor `lattx/measure/switching.py` reads the gate nets of one unit of each group, which are labelled in the unit's layout so that they keep their names in the extracted netlist.

A device counts as conducting while its gate-source voltage exceeds its threshold. The bench reads the thresholds at each corner from diode-connected devices of the same length that carry 0.1 uA times W over L. The crowbar charge comes from a replica of one slice at a hundredth of its width whose gates sit on the leg's gate nets. The bench takes the smaller of the replica's two channel currents from the model, so that no displacement current of the gates is counted.

| Row | Figure | Limit | Basis |
|---|---|---|---|
| `*_turnoff_b` | `b` falling at the closing edge to the last bridge device off | at most 3 ns | the 2 ns that the turn-off budget's 3 ns line leaves the group driver and last stage after the buffer tree's 1 ns, and 1 ns for the bridge |
| `*_turnoff_clamp` | `clamp` rising to the clamp conducting | at most 3 ns | the same |
| `*_gap` | longest time at either output with neither a bridge device nor the clamp conducting after the closing edge | at most 0.2 ns | the plan's bound on the hand-over |
| `*_overlap` | smallest dead time of a leg at a mid-burst phase change | at least 0 ns | no shoot-through |
| `*_dead_time` | largest dead time of a leg | at most 1 ns | the second review found 1.2 ns enough for the coil to ring back |
| `*_ringback` | largest return of the differential output towards zero after it reached 90 % of the plateau, over the plateau | at most 0.5 | an extra count at 50 % of the plateau |
| `*_shoot_through` | largest crowbar charge of one leg at one edge | at most 1 pC (0.25 pC for the quarter unit) | 0.5 % of the 190 pC a full leg gives its coil share in a half-cycle |
| `*_quiet` | closing edge to both outputs within 50 mV of vdd and of each other, for good | at most 5 ns | the turn-off budget's lines from the group input on (2 + 1 + 1.3 + 0.7 ns) |
| `*_start_overlap` | charge from the clamp into the pull-downs of both legs of one unit at the start of a burst | at most 0.4 pC | the supply bounce, see Burst start |
| `group_skew` | largest difference of the turn-off, clamp and turn-on delays of the four groups | at most 0.1 ns | half the gap allowed |
| `*_leakage` | supply current in power-down (clamp high, phases low, `sel` high) | 40.6 nA per full unit, 10.15 nA for the quarter unit | the bridge, chain and margin lines of the power-down budget (0.65 uA) over the units driven |

The unselected unit has the rows `uns_turnoff_b`, `uns_turnoff_clamp`, `uns_gap`, `uns_shoot_through`, `uns_quiet` and `uns_start_overlap` with the limits above, where the release is that of its last pull-down. Two rows of its own hold its gating: `uns_pullup` (time in which one of its pull-ups conducts during the data, at most 0) and `uns_pulldown` (longest time a leg's pull-down lets go between the first edge of `a` and the closing edge, at most 0).

The ring-back figure starts at the 90 % crossing, so a clean edge gives 0.1. The tapered chain test cells have rows of their own: the fast edge within 3 ns, the slow edge within 6.25 ns (10 % of the 16 MHz period) and the idle leakage within 1.875 nA per leg driven (the 0.15 uA chain line over the driver's 80 last-stage chains).

## Results

These are the worst figures of `signoff run signoff/primitives.toml` on 2026-12-20 in the working tree that was committed as 0e5ff5c (build folder `build/signoff/primitives`, spec 134 of 134 met), over the five corners. The clean-clone CI run of that commit met the same rows. The full unit is unchanged from the run of commit f9a82e1, which the last column repeats for the group of one.

| Row | Group of one | Group of two | Group of four | Group of eight | Quarter unit | Unselected unit | Group of one, f9a82e1 |
|---|---|---|---|---|---|---|---|
| turn-off from `b` (ns) | 0.902 (ss_hot) | 0.905 (ss_hot) | 0.911 (ss_hot) | 0.899 (ss_hot) | 0.633 (ss_hot) | 0.904 (ss_hot) | 0.834 |
| turn-off from `clamp` (ns) | 0.526 (ss_hot) | 0.526 (ss_hot) | 0.534 (ss_hot) | 0.538 (ss_hot) | 0.353 (ss_hot) | 0.522 (ss_hot) | 0.370 |
| gap (ns) | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| smallest dead time (ns) | 0.137 (ff_cold) | 0.130 (ff_cold) | 0.143 (ff_cold) | 0.135 (ff_cold) | 0.113 (ff_cold) | | 0.136 |
| largest dead time (ns) | 0.774 (ss_hot) | 0.763 (ss_hot) | 0.717 (ss_hot) | 0.713 (ss_hot) | 0.486 (ss_hot) | | 0.783 |
| ring-back | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | | 0.1 |
| crowbar charge (pC) | 0.021 (ff_hot) | 0.021 (ff_hot) | 0.022 (ff_hot) | 0.020 (ff_hot) | 0.013 (ff_hot) | 0.0016 (ff_hot) | 0.019 |
| quiet (ns) | 2.38 (ss_hot) | 2.38 (ss_hot) | 2.39 (ss_hot) | 2.38 (ss_hot) | 1.79 (ss_hot) | 1.87 (ss_hot) | 2.25 |
| start overlap (pC per unit) | 0.0024 (ff_hot) | 0.0024 (ff_hot) | 0.0023 (ff_hot) | 0.0022 (ff_hot) | | 0.0022 (ff_hot) | |
| leakage (nA) | 20.95 (ff_hot) | 41.76 (ff_hot) | 83.38 (ff_hot) | 166.6 (ff_hot) | 7.37 (ff_hot) | | 20.9 |

The unselected unit's pull-ups never conducted, and its pull-downs held from the first edge of `a` to the closing edge, at every corner. The four groups differ by at most 0.029 ns (`group_skew`, ss_hot). Against the run of commit f9a82e1, the delay stages and the narrower PMOS of `cl` moved the release of the bridge at the closing edge later by up to 0.07 ns and the clamp take-over by up to 0.16 ns (group of one, ss_hot), and the quiet time rose by up to 0.13 ns. The clamp now conducts 0.22 to 0.46 ns before the last bridge device lets go (group of eight at ss_cold to group of four at ff_hot).

Before the change the group of one gave 1.47 pC per unit at the start of a burst at tt (see Burst start), and now it gives at most 0.0024 pC, the clamp's own leakage current into the pull-downs. The same replicas also measure the charge while the clamp and the pull-downs overlap at the closing edge, from 2 ns before it to the end of the data. That overlap is needed, because the coil current must find a path when the bridge lets go, and no row holds it. It is 0.40 to 2.92 pC per selected unit (ss_cold to ff_cold) and 0.95 to 5.44 pC for the unselected unit, whose two legs both pull down at the closing edge. Before the change it was 2.55 pC per selected unit and 5.32 pC for the unselected unit at tt (`signoff sim` of the group and unselected benches on the extracted cells on 2026-12-20, group drivers of commit e84291c), against 1.06 and 2.14 pC now.

The same run gives the 3-stage chain 0.75 ns and 4.75 ns and the 5-stage chain 0.98 ns and 5.42 ns for the fast and the slow edge at ss_hot, and 0.76 nA and 2.28 nA of leakage at ff_hot, as before.

## Fault

`tests/faults/no_clamp.patch` leaves the clamp device out of both output legs, in the layout and in the schematics, so that the units have nothing to hold their outputs after the closing edge. signoff plants it in a copy of the project, and the row `g1_quiet` must fail. In the run above it did at all five corners: the outputs were still not quiet 24.85 ns after the closing edge, at the end of the simulated burst.

## Not covered

- The overlap of the clamp and the pull-downs at the closing edge has no row (see Results).
- Mismatch. No row of the unit or the group driver is run over mismatch samples.
- The row of 16 units with its output buses. The unselected unit is benched beside one selected unit, which stands for half code, and not at the other codes.
