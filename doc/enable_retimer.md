# Enable re-timer and level shifters

The enable re-timer turns the 1.2 V carrier and the asynchronous enable into the two phases `a` and `b` and the clamp request `clamp`, all in the vddl domain. Three level shifters then carry them to vdd, where the buffer tree distributes them to the group drivers. The code bits are shifted by four more shifters of the unit size. Both blocks are transistor-level tables (`lattx/tables/retimer.py`, `lattx/tables/level_shifter.py`) drawn by `lattx/primitives/cmos_cell.py`, and their schematics under `xschem/` are written from the same tables.

## Re-timer

| Port | Direction | Function |
|---|---|---|
| `carrier` | in | square-wave carrier, vddl level |
| `en` | in | transmit enable, asynchronous to the carrier |
| `a`, `b` | out | phases, high while the carrier is high (`a`) or low (`b`) within a burst |
| `clamp` | out | clamp request, `NOT ena AND NOT b` |
| `ena`, `enb` | out | the two flip-flop outputs, for the driver's code sweep, which holds them with sources; nothing else in the driver reads them |
| `vddl`, `vss` | supply | |

The re-timer is drawn for power-down. While `en` is low and the carrier runs, only the `ena` flip-flop sees the carrier, and every other gate that uses the carrier reads a copy that is gated off.

`en` is sampled on the falling carrier edge by the `ena` flip-flop, which is clocked straight from the `carrier` pin. A minimum inverter beside it makes a local inverted clock `ffa_ckb`, which goes nowhere else. Only the input and pass transmission gates of the flip-flop are clocked. Weak inverters (PMOS 0.15 um by 1 um, NMOS 0.15 um by 2 um) hold the master and the slave, so that the carrier and `ffa_ckb` each drive two gates. With `en` low every inner node holds its idle value while the carrier runs, and the only node the flip-flop charges from vddl each period is `ffa_ckb`. The slave's forward gate is a NOR with the clear, so that a clear forces `ena` low whatever the clock does. The master inverter's PMOS and the slave's pass PMOS are 0.3 um wide, so that the slave is overwritten against its keeper at ss, -40 C. With that PMOS at 0.15 um by 0.3 um and a minimum pass PMOS, the layout of attempt 7 below wrote the slave only partly there, and a runt `a` pulse of 2.8 % of the period followed at the closing edge.

The gated copy `gckb` is the NAND of the carrier and `either`, and `either` is `ena` OR the delayed `enb_d`. It opens only while the carrier is low, because `ena` changes just after a falling edge. While `en` is low `gckb` sits high, and none of the gates behind it moves. Phase `a` is the NOR of `gckb` and the delayed NOT `ena` (`ena_db`, three inverters after `ena`), followed by two inverters. Phase `b` is the NAND of `gckb` and `enb_d` (two inverters after `enb`), followed by one inverter. `clamp` is one AOI gate, `NOT (ena OR (gckb AND enb_d))`. The `enb` flip-flop samples `ena` on the rising edge of `gck`, the inverse of `gckb`. Both flip-flop outputs therefore move only after the carrier edge that closes the phase they gate.

At the closing edge `enb` falls just after the rising carrier edge. `enb_d` closes the `b` and clamp gates first, and only then does `either` fall and `gckb` rise for good. The copy is gated by the same `enb_d` that those gates read, so it closes after them by construction. The inverter that makes `either` has a 1 um NMOS, and the clock gate's `either` PMOS is minimum, which delay the closing of the copy to at least 2.5 ns after `enb_d` has fallen. A copy gated by the undelayed `enb` would close while the carrier is still high and reopen `b` until `enb_d` had fallen.

The clear is asserted while `en` is low and the hold node has discharged. The hold node is charged by a thick-oxide PMOS while `en` is high and discharged through a 0.3 um by 40 um thick-oxide NMOS into a 2.6 um by 2.6 um thick-oxide MOS capacitor while `en` is low. `clr = NOR(hold, en)`, so that the clear releases one gate delay after `en` rises, ahead of any sampling edge, and asserts at power-up before `hold` has charged. Nothing in the path draws static current. After an `en` pulse too short to charge the hold node, the extracted cell's clear asserts within a period of `en` falling, before the closing edge, and cuts the burst; this case fails and is not repaired yet.

### Layout

The cell is one row of three sections: the compact clock group of the `ena` flip-flop at the `carrier` pin, the rest of the thin-oxide logic, and the thick-oxide hold capacitor. In the rest, every terminal reaches the shared channel on a Metal2 vertical and every shared net runs on a Metal3 track, as in every transistor-level cell.

The compact clock group is drawn by `lattx/primitives/clock_group.py`. In the one-row layout a net visits the channel in every column it touches, and `ffa_ckb` carried 5 to 7 fF of Metal2 and Metal3, most of it coupling to the carrier and to neighbouring tracks (attempts 5 to 7 below). The group therefore places its three NMOS just under the well, 0.32 um from its edge, below three PMOS on the cell's PMOS row. One poly line joins the PMOS and NMOS gates of each column. `ffa_ckb` runs from the inverter's drains on one Metal1 strip through the gap to the poly of the column it clocks, and the carrier joins the other two poly lines on a Metal1 run in the same gap. Only the nets that leave the group get Metal2 verticals into the channel, and those stand still while `en` is low. In the extracted cell `ffa_ckb` carries 0.57 fF of wiring, of which 0.06 fF couples to the carrier. A section marked `compact` in the table must hold exactly this pattern (a pass column on the carrier, an inverter on the rails, a pass column on the local clock), and the generator stops on any other table.

## Level shifters

| Cell | Last stage | State while vddl is absent | Use |
|---|---|---|---|
| `level_shifter_unit` | PMOS 2 um, NMOS 1 um | holds its state | code bits |
| `level_shifter_4x` | PMOS 8 um, NMOS 4 um | low | `a`, `b` |
| `level_shifter_4x_high` | PMOS 8 um, NMOS 4 um | high | `clamp` |

A thin-oxide inverter on vddl drives a thick-oxide pull-down pair (8 um, L 0.45 um), which sets a cross-coupled thick-oxide PMOS latch. A two-stage buffer drives the output. The plan drew the pull-down pair in thin oxide under thick-oxide cascodes. In scratch runs of the schematic that version leaked 13 to 21 nA per cell at ff_hot through the off side of a 1.5 um pair, and 36 to 42 nA with a 4 um pair, so the pair is thick oxide and the cascodes are gone. Its gates swing to vddl only, which the latch sizes allow for.

The 4x cells carry two keepers, a 0.3 um by 40 um NMOS on one latch node and a PMOS of the same size on the other. They agree with the idle state, so they carry no current while the driver is idle, and they decide the latch whenever the pull-down pair is off. With vdd up and vddl absent, `a` and `b` therefore settle low and `clamp` high. During a burst the keepers fight the latch, the NMOS with 1.4 to 4.4 uA and the PMOS with 0.4 to 1.2 uA over the five corners (each device alone with the full supply across it, in a scratch run of the kit's models). The unit cell has a cross-coupled NMOS pair instead, which holds either state without current, because a code bit may be high in power-down and a keeper would then draw current. It has no defined state while vddl is absent, which is harmless because `a` and `b` are low.

## Benches

| Bench | Deck | What it runs |
|---|---|---|
| `level_shifter` | `benches/level_shifter.sp` | the three shifters on their own supplies, a 16 MHz square wave into a load four times their last stage, then the idle input |
| `level_shifter_supplies` | `benches/level_shifter_supplies.sp` | vdd up 1 us before vddl, vddl removed 1 us before vdd while the 4x cells are away from their idle state |
| `retimer_window` | `benches/retimer_window.sp` | 32 enable windows of 3 periods at 16 MHz, each at its own carrier phase, four of them 0.15 ns before or after a sampling edge, then one window of 48 periods (3 us) |
| `retimer_burst` | `benches/retimer_burst.sp` | a short 16 MHz burst into the three shifters, `en` rising 0.15 periods after a rising edge and falling 0.6 periods after one: closing edge, alignment and ordering margin |
| `retimer_order` | `benches/retimer_order.sp` | a short burst with 26 fF loads: the closing order of the gated copy, and the carrier input capacitance with `en` low and in mid-burst |
| `retimer` | `benches/retimer.sp` | five re-timers with their shifters: `en` on a rising and on a falling edge, an 8 MHz burst closing 1.5 periods after `en` falls, the carrier stopped low and high |
| `retimer_clear` | `benches/retimer_clear.sp` | the carrier stopped high in a burst, `en` falling, the clear |
| `retimer_powerdown` | `benches/retimer_powerdown.sp` | `en` low, the carrier running at 16 MHz and then held low, with the three shifters on vdd |

`lattx/measure/pulses.py` counts the pulses of `a` and `b` at half of vddl and gives the narrowest as a share of the period, per named group of windows of the time axis or for a pair of phases. The window and order benches load each output with 26 fF, the largest input charge of a 4x shifter found in a scratch run of its schematic netlist at tt, ss_cold and ff_hot (22 to 26 fF for a full swing, against about 22 fF by hand from 8 um by 0.45 um of thick-oxide gate with its overlap). Every other bench drives the real shifters. The enable source of the window bench is written by `benches/retimer_window.py`.

The rows are in `signoff/primitives.toml`, each at all five corners on the extracted cells. The clear delay and the closing order are also held over 20 mismatch samples at tt.

### Window bench

Each of the 32 phase windows holds `en` high for exactly 3 carrier periods and low for 3 periods plus the step to the next phase, and each must give exactly 3 `a` and 3 `b` pulses. The full window then holds `en` high for 48 periods and must give exactly 48 of each. The post-processor counts the two parts as two named groups of windows, so that each is held to its own count, and a pulse outside every window, a pulse across the edge of a window and a window without a pulse each fail the run.

A short window tests the same edges as a 3 us window at its phase. A burst starts on the first falling carrier edge that samples `en` high and stops at the closing edge after `en` falls. Both edges are set by the phase of `en` against the carrier and not by the length of the window, and a window of whole periods lets `en` fall at the phase at which it rose. Between the two edges every pulse is the carrier gated by an `ena` or `enb` that has settled, so the middle of a burst is the same whatever phase started it. Three periods give each window a first, a middle and a last pulse of each phase, so that a lost or an extra pulse shows as a count of 2 or 4 instead of an empty window. The gap of 3 periods lets the burst stop and is shorter than the 200 ns that the clear needs at any corner, so every window after the first starts from a re-timer stopped by its own sampling with the clear released, as in the earlier bench of 32 windows of 3 us. The full window runs 48 periods without a break, as a transmit burst does, and holds the count that the driver's `cycles` row asks for. It would also show a node that discharges slowly or a delay that creeps over a long burst.

The bench runs at `trtol=30`. At `trtol=100` it stopped at ss_cold on a timestep too small at an inner node of the clamp gate. At tt, ngspice's default `trtol` gave the same counts and narrowest widths within 0.19 % of the period, in a scratch run of the deck of commit 498a4e3. Against the earlier bench the phase windows found the same narrowest pulses within 0.04 % of the period at tt, both at `trtol=100` on the earlier re-timer (commit 1c5c3d8 against f53b650).

## Results

Figures from `signoff run signoff/primitives.toml` of commit 190b5bf on 2026-12-20, on the extracted cells, worst corner given.

| Row | Limit | Figure | Corner |
|---|---|---|---|
| `ls_unit_rise`, `ls_unit_fall` | at most 2 ns | 1.34 ns, 1.58 ns | ss_hot |
| `ls_4x_rise`, `ls_4x_fall` | at most 2 ns | 1.95 ns, 1.81 ns | ss_hot |
| `ls_4x_high_rise`, `ls_4x_high_fall` | at most 2 ns | 1.57 ns, 1.90 ns | ss_hot |
| `ls_unit_duty`, `ls_4x_duty`, `ls_4x_high_duty` | at most 2.5 % | 0.79 %, 0.51 %, 1.05 % | ss_cold, ff_hot, ss_cold |
| `ls_unit_leakage`, `ls_4x_leakage`, `ls_4x_high_leakage` | at most 12 nA | 5.2 nA, 7.7 nA, 10.7 nA | ff_hot |
| `ls_vddl_absent_low` | at most 0.1 of vdd | 0.039 | ss_hot |
| `ls_vddl_absent_high` | at least 0.9 of vdd | 0.9987 | ss_hot |
| `ls_vddl_absent_current` | at most 36 nA | 6.6 nA | ff_hot |
| `window_a_least`, `window_a_most`, `window_b_least`, `window_b_most` | exactly 3 | 3 in every phase window | all |
| `window_a_min_pulse`, `window_b_min_pulse` | at least 40 % | 49.6 % (a), 48.5 % (b) | ss_cold, ss_hot |
| `window_full_a_least` to `window_full_b_most` | exactly 48 | 48 | all |
| `window_full_a_min_pulse`, `window_full_b_min_pulse` | at least 40 % | 49.8 % (a), 48.5 % (b) | ff_hot, ss_hot |
| `burst_min_pulse`, `rising_min_pulse`, `falling_min_pulse` | at least 40 % | 48.9 % | ss_hot |
| `slow_min_pulse` (8 MHz) | at least 40 % | 49.4 % | ss_hot |
| `burst_balance` and the three others | a less b is 0 | 0 | all |
| `close_b` | at most 1 ns | 0.72 ns | ss_cold |
| `close_clamp` | at most 1 ns | 0.50 ns | ss_hot |
| `close_alignment` | -1 to 0.2 ns | -0.23 to -0.10 ns | all |
| `order_margin` | at least 0.2 ns | 1.47 ns | ff_cold |
| `close_order` | at least 0.2 ns | 2.58 ns | ff_cold |
| `close_order_mc` | at least 0.2 ns | 3.99 ns | tt, 20 samples |
| `copy_stays_closed` | 0 ns | 0 | all |
| `carrier_cap_idle` | at most 20 fF | 14.4 fF | ff_hot |
| `carrier_cap_burst` | at most 20 fF | 16.5 fF | ff_cold |
| `stop_low`, `stop_high` | at most 1000 ns | 946 ns, 946 ns | ss_cold |
| `clear_delay` (after a full charge of the hold node) | at least 200 ns | 268 ns | ff_hot |
| `clear_delay_mc` | at least 200 ns | 426 ns | tt, 20 samples |
| `retimer_static` | at most 150 nA | 84 nA | ff_hot |
| `retimer_switching` | at most 200 nA | 46 nA | ff_hot |
| `retimer_shifters` | at most 36 nA | 7.7 nA | ff_hot |

The supplies bench reads the outputs from 200 ns after vdd is up, and from 400 ns after vddl is gone. The keepers are slowest at ss_hot, where the `a` shifter's output is still at 0.039 of vdd 200 ns after vdd is up. With the keepers drawn between the latch and the output buffer, an earlier layout read 0.108 there.

A negative alignment means that `clamp` rises before `b` falls, so that the clamp already conducts when the bridge lets go. The fault `no_retiming` (`tests/faults/no_retiming.patch`) makes the phase gates read `en` itself instead of `ena_db` and `enb_d`, and signoff must see it miss `burst_min_pulse`. In the same sign-off run it was caught at every corner, with 8.5 % at ss_hot and at most 9.4 % elsewhere.

## Power-down of the re-timer

The switched current is the vddl current that the running carrier adds to the static current with `en` low. In the drawn cell it is 46 nA at ff_hot and 27 nA at ff_cold, against the 0.2 uA line of the power-down budget. By C V f, 46 nA at 1.32 V and 16 MHz is 2.2 fF charged from vddl per period. The schematic gives 35 nA at ff_hot (`signoff sim` with `--schematic` on the same day), so the wiring adds about 0.5 fF, about the wiring of the extracted `ffa_ckb` net. The static current is 84 nA at ff_hot, most of it in thin-oxide devices that are off while idle, against the 0.15 uA line.

The first drawn re-timer switched about 60 fF per period, because one buffered pair `ck` and `ckb` ran along the whole one-row cell to every gate. The table lists every layout and circuit tried, with the figure of `retimer_switching` at ff_hot on the extracted cell. Attempts 1 to 4 are those of the first drawn re-timer, from the CI sign-off run of commit 82d7e7d and the scratch runs before it. Attempts 5 to 8 come from `signoff sim signoff/primitives.toml retimer_powerdown` on 2026-12-20, run on the working tree of each attempt.

| Attempt | Change | `retimer_switching` at ff_hot |
|---|---|---|
| 1 | first drawing, columns in the order of the logic | 2.19 uA |
| 2 | every gate on ck or ckb next to the input inverters | 1.20 uA |
| 3 | the input inverters in the middle of that group | 1.24 uA |
| 4 | input inverters, the `b` gate and the clamp gate enlarged to meet the 1 ns closing-edge rows | 1.58 uA |
| 5 | the `ena` flip-flop clocked from the pin with a local inverted clock, every other gate on a copy gated by `ena` or `enb_d`, columns of the one-row cell in the order of the logic | 350 nA |
| 6 | weak keepers in place of the clocked hold gates, so that the local clock drives two gates, and the flip-flop's columns beside the clock gate | 217 nA |
| 7 | the transmission gates' devices paired by clock phase in their columns, and the PMOS of the slave's write path widened to 0.3 um | 194 nA |
| 8 | the local clock in the compact clock group | 46 nA |

In attempts 5 to 7 the local clock `ffa_ckb` carried 13 fF, 7.8 fF and 6.9 fF of wiring in the extracted cell, and its coupling to the carrier counts twice because the two nets move in opposite directions. Attempt 7 met the row with 3 % to spare, and attempt 8 leaves the row at a quarter of its limit.

## Carrier input

The carrier comes from outside the re-timer, and its source charges the input capacitance of the `carrier` pin on every rising edge. The charge does not come from vddl, so it is not in the power-down rows, but whatever drives the carrier must deliver it. The rows `carrier_cap_idle` and `carrier_cap_burst` hold the capacitance, taken as the charge the carrier source delivers on one rising edge divided by vddl, to at most 20 fF at every corner.

The limit assumes that the carrier is driven by an inverter of the kit's smallest standard-cell sizes (`sg13g2_inv_1`: NMOS 0.74 um, PMOS 1.12 um, L 0.13 um) with an edge of at most 0.3 ns at ss. `benches/study/carrier_drive.sp` is that inverter drawn from the kit's devices into load capacitors at ss, 1.08 V, with an input edge of 0.1 ns. The slower edge, from 10 % to 90 %, is the rising one, and it takes 0.287 ns into 30 fF at 125 C and 0.267 ns at -40 C, and 0.377 ns and 0.351 ns into 40 fF, in the run of 2026-12-20 (`make -C benches/study carrier`). An inverter of that size therefore drives about 31 fF with a 0.3 ns edge. Of those, 20 fF are given to the pin and the rest to the wiring from the driver to the pin.

The rows measure 14.0 to 14.4 fF with `en` low and 16.0 to 16.5 fF in mid-burst, where the Miller charge of the switching clock gate adds. As a hand check at tt with `en` low, the capacitors of the extracted netlist that touch `carrier` sum to 10.9 fF, read from `build/extracted/enable_retimer.spice` of commit 190b5bf. The gates on the carrier are 1.8 um of `sg13_lv_nmos` and 1.05 um of `sg13_lv_pmos`, all at L 0.13 um. At the oxide thickness of the kit's models (2.24 nm and 1.97 nm) their channels give 3.6 fF and 2.4 fF, and their overlaps (20.4 nm and 16.4 nm per side, as the models set them for extracted devices) 1.1 fF and 0.6 fF. The hand sum is 18.7 fF against 14.2 fF simulated. It is an upper bound, because each gate spends part of the swing below threshold, where its channel adds no charge, and the physical oxide is thinner than the electrical one.

## Closing order

The row `close_order` holds the time from `enb_d` falling, which closes the `b` and clamp gates, to `gckb` rising for good, which closes the carrier copy. It must be at least 0.2 ns at every corner and in each of 20 mismatch samples at tt. The least figure is 2.58 ns at ff_cold. `copy_stays_closed` checks that `gckb` does not move again after that rise, so that no copy of the carrier but the `ena` flip-flop's runs while `en` is low.
