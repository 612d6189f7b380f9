# Enable re-timer and level shifters

The enable re-timer turns the 1.2 V carrier and the asynchronous enable into the two phases `a` and `b` and the clamp request `clamp`, all in the vddl domain. Three level shifters then carry them to vdd, where the buffer tree distributes them to the group drivers. The code bits are shifted by four more shifters of the unit size. Both blocks are transistor-level tables (`lattx/retimer.py`, `lattx/level_shifter.py`) drawn by `lattx/primitives/cmos_cell.py`, and their schematics under `xschem/` are written from the same tables.

## Re-timer

| Port | Direction | Function |
|---|---|---|
| `carrier` | in | square-wave carrier, vddl level |
| `en` | in | transmit enable, asynchronous to the carrier |
| `a`, `b` | out | phases, high while the carrier is high (`a`) or low (`b`) within a burst |
| `clamp` | out | clamp request, `NOT ena AND NOT b` |
| `vddl`, `vss` | supply | |

The carrier enters one inverter pair (PMOS 1 um, NMOS 0.5 um), which makes `ckb` and `ck`. `en` is sampled on the falling carrier edge by the `ena` flip-flop, which is clocked without a gate and drawn from minimum devices. `ena` is sampled on the next rising edge by the `enb` flip-flop, whose clock `gck` is the AND of `ck` and (`ena` OR `enb`), so that `en` never reaches a clock. Both flip-flops are static master-slave transmission-gate designs. The slave's forward gate is a NOR with the clear, so that a clear forces the output low whatever the clock does. The masters need no clear, because a cleared slave ignores them until the next sampling edge.

The phase gates read delayed copies of the flip-flop outputs, three inverters after `ena` and two after `enb`, together with the undelayed carrier. The carrier edge that closes a phase therefore always arrives before the enable moves. `a` is the NOR of `ckb` and the delayed NOT `ena`, followed by two inverters. `b` is the NAND of `ckb` and the delayed `enb`, followed by one inverter, so that `b` falls three stages after the closing edge. This is the NOR of the carrier and NOT `enb` of the plan written with `ckb`, which switches in power-down anyway, so no further copy of the carrier runs while idle. `clamp` is one AOI gate, `NOT (ena OR (ckb AND enb_d))`, which is `NOT ena AND NOT b` and rises two stages after the closing edge, just ahead of `b` falling. In every gate the carrier drives the PMOS on the supply and the NMOS on vss, so that no inner node moves while the gate is closed.

The clear is asserted while `en` is low and the hold node has discharged. The hold node is charged by a thick-oxide PMOS while `en` is high and discharged through a 0.3 um by 40 um thick-oxide NMOS into a 2.6 um by 2.6 um thick-oxide MOS capacitor while `en` is low. `clr = NOR(hold, en)`, so that the clear releases one gate delay after `en` rises, ahead of any sampling edge, and asserts at power-up before `hold` has charged. Nothing in the path draws static current.

While `en` is low, only the input inverters and the four transmission gates of the `ena` flip-flop switch. Every other gate that sees `ck` or `ckb` is closed by its other input, and its inner nodes stand still.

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
| `retimer_window` | `benches/retimer_window.sp` | 32 windows of 3 us at 16 MHz, each with `en` at its own carrier phase, four of them 0.15 ns before or after a sampling edge |
| `retimer_burst` | `benches/retimer_burst.sp` | a short 16 MHz burst into the three shifters, `en` rising 0.15 periods after a rising edge and falling 0.6 periods after one: closing edge, alignment and ordering margin |
| `retimer` | `benches/retimer.sp` | five re-timers with their shifters: `en` on a rising and on a falling edge, an 8 MHz burst closing 1.5 periods after `en` falls, the carrier stopped low and high |
| `retimer_clear` | `benches/retimer_clear.sp` | the carrier stopped high in a burst, `en` falling, the clear |
| `retimer_powerdown` | `benches/retimer_powerdown.sp` | `en` low, the carrier running at 16 MHz and then held low, with the three shifters on vdd |

`lattx/measure/pulses.py` counts the pulses of `a` and `b` at half of vddl and gives the narrowest as a share of the period, per window of the time axis or for a pair of phases. The window bench loads each output with 26 fF, the largest input charge of a 4x shifter found in a scratch run of its schematic netlist at tt, ss_cold and ff_hot (22 to 26 fF for a full swing, against about 22 fF by hand from 8 um by 0.45 um of thick-oxide gate with its overlap), so that 104 us of simulation stays affordable. Every other bench drives the real shifters. The enable source of the window bench is written by `benches/retimer_window.py`.

The rows are in `signoff/primitives.toml`, each at all five corners on the extracted cells. The clear delay is also held over 20 mismatch samples at tt.

## Results

Figures from `signoff run signoff/primitives.toml` in the `.ci/run` of commit 82d7e7d on a clean clone, 2026-12-20, on the extracted cells, worst corner given. The three `ls_vddl_absent` rows come from `signoff sim signoff/primitives.toml level_shifter_supplies` of the same day on the bench as committed now.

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
| `window_a_least`, `window_a_most`, `window_b_least`, `window_b_most` | exactly 48 | 48 in every window | all |
| `window_a_min_pulse`, `window_b_min_pulse` | at least 40 % | 48.1 % (a), 48.8 % (b) | ss_hot, tt |
| `burst_min_pulse`, `rising_min_pulse`, `falling_min_pulse` | at least 40 % | 49.0 % | ss_hot |
| `slow_min_pulse` (8 MHz) | at least 40 % | 49.5 % | ss_hot |
| `burst_balance` and the three others | a less b is 0 | 0 | all |
| `close_b` | at most 1 ns | 0.97 ns | ss_cold |
| `close_clamp` | at most 1 ns | 0.60 ns | ss_hot |
| `close_alignment` | -1 to 0.2 ns | -0.38 to -0.15 ns | all |
| `order_margin` | at least 0.2 ns | 2.28 ns | ff_cold |
| `stop_low`, `stop_high` | at most 1000 ns | 964 ns, 962 ns | ss_cold |
| `clear_delay` | at least 200 ns | 271 ns | ff_hot |
| `clear_delay_mc` | at least 200 ns | 437 ns | tt, 20 samples |
| `retimer_static` | at most 150 nA | 82 nA | ff_hot |
| `retimer_switching` | at most 200 nA | 1585 nA, missed | ff_hot |
| `retimer_shifters` | at most 36 nA | 7.7 nA | ff_hot |

The supplies bench reads the outputs from 200 ns after vdd is up, and from 400 ns after vddl is gone. The keepers are slowest at ss_hot, where the `a` shifter's output is still at 0.039 of vdd 200 ns after vdd is up. With the keepers drawn between the latch and the output buffer, an earlier layout read 0.108 there.

A negative alignment means that `clamp` rises before `b` falls, so that the clamp already conducts when the bridge lets go. The fault `no_retiming` (`tests/faults/no_retiming.patch`) makes the phase gates read `en` itself, and signoff must see it miss `burst_min_pulse`.

## Power-down of the re-timer

The static current is 82 nA at ff_hot, most of it in thin-oxide devices that are off while idle, against the 0.15 uA line. The switching current is the open item. The devices alone switch about 7 fF per carrier period, which is 0.13 to 0.15 uA at 1.32 V and 16 MHz in the schematic runs of the first table. In the drawn cell the ck and ckb wiring adds about 21 fF each, and the two nets couple to each other with 5.6 fF, which counts twice because they move in opposite directions. That is about 53 fF, or 1.12 uA by C V f, against 1.24 uA simulated at ff_hot with that table. The one-row generator brings every terminal to a Metal2 vertical and a Metal3 track in the shared channel, so a net that visits eight columns carries 30 to 40 um of wire.

| Attempt | Change | Switching current at ff_hot |
|---|---|---|
| 1 | first drawing, columns in the order of the logic | 2.19 uA |
| 2 | every gate on ck or ckb next to the input inverters | 1.20 uA |
| 3 | the input inverters in the middle of that group | 1.24 uA |
| final | input inverters, the `b` gate and the clamp gate enlarged to meet the 1 ns closing-edge rows | 1.58 uA |

Meeting the 0.2 uA line needs the input inverters and the `ena` flip-flop drawn by hand as one tight group on Metal1 and Metal2, or fewer clocked devices in that flip-flop. Until then the row `retimer_switching` stands in `signoff/pending` with its figure.
