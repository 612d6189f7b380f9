# Window bench of the re-timer

The bench `retimer_window` holds the re-timer to exactly as many `a` and `b` pulses as an enable window has carrier periods, at 32 phases of `en`, and to no pulse narrower than 40 % of the period. It drives the extracted cell at 16 MHz with 26 fF on each output, at all five corners. It reads the ports alone, so you can run it unchanged on any re-timer with the ports `carrier`, `en`, `a`, `b`, `clamp`, `vddl` and `vss`.

| Part | Windows | `en` high | `en` low before the next window | Rows |
|---|---|---|---|---|
| phase windows | 32, one at each phase, four of them 0.15 ns before or after a sampling edge | 3 periods (187.5 ns) | 187.8 to 191.4 ns | `window_a_least`, `window_a_most`, `window_a_min_pulse` and the three `window_b_` rows, exactly 3 pulses and at least 40 % |
| full window | 1, `en` rising 0.15 periods after a rising edge | 48 periods (3 us) | end of the run | the six `window_full_` rows, exactly 48 pulses and at least 40 % |

The phases are the 32 phases of the earlier bench, which held 32 windows of 3 us in 104.2 us of simulated time. The new run lasts 15.4 us. The post-processor counts the two parts as two named groups of windows, `phases` and `full`, so that each part is held to its own count. Each phase window is counted over a slot of 6 periods that begins at most one period before `en` rises. A pulse outside every window, a pulse across the edge of a window and a window without a pulse each fail the run.

## Why a short window tests the same edges

A burst starts on the first falling carrier edge that samples `en` high, and its first `a` and `b` pulses follow from that edge. It stops at the closing edge after `en` falls. Both edges are set by the phase of `en` against the carrier and not by the length of the window. Each window lasts a whole number of periods, so `en` falls at the phase at which it rose, and each window tests the start and the stop at its phase just as a 3 us window at that phase does. Between the two, every pulse is the carrier gated by an `ena` or `enb` that has settled, so the middle of a burst is the same whatever phase started it.

Three periods give each window a first, a middle and a last pulse of each phase. A lost or an extra pulse then shows in the rows as a count of 2 or 4. In a window of one period the first pulse would also be the last, and a lost pulse would leave the window empty, which fails the run without a figure.

## The gap between windows

Between phase windows `en` stays low for 3 periods, plus the step to the next phase. A burst has stopped within 1.5 periods of `en` falling, so each window starts from a stopped re-timer. The clear fires only once `en` has been low for at least 200 ns at every corner. Its row `clear_delay` gave 271 ns at ff_hot (Enable re-timer and level shifters, section Results). It therefore never fires between windows, and every window after the first starts from a re-timer stopped by its own sampling with the clear released. The earlier bench left `en` low for 4 periods (250 ns) and started its windows from the same state. The first window starts from power-up with the clear set, as before, and the full window follows the last phase window after 134.5 ns of `en` low.

A scratch run of the deck of commit 498a4e3 with the inner nets `hold` and `clr` written out, at tt, ff_hot and ss_cold on 2026-12-20, showed that state. `hold` was charged to at least 97.8 % of vddl at every fall of `en`, so 3 periods high recharge it fully, and `clr` stayed below 4 % of vddl from the first window to the end of the run. The bench itself does not read these nets, because their names may change with the re-timer's design.

## What the full window adds

The full window runs 48 periods without a break, as a 3 us transmit burst does. It holds the count of 48 that the driver's `cycles` row asks for at the re-timer's own outputs. It would also show anything in the re-timer that drifts over a long burst, such as a node that discharges slowly or a delay that creeps, which a window of 3 periods is too short to reveal. Its `en` rises 0.15 periods after a rising edge, as in the short burst bench `retimer_burst` and in the driver's `cycles` row.

The full window sits in the same run as the phase windows, after them. It therefore needs no deck, start-up or power-up of its own, and it starts from the same stopped re-timer as every phase window. A second deck would cost one more start of ngspice per corner, about 0.9 s of CPU in a run of the window deck cut to 1 ns at tt on 2026-12-20.

## Truncation tolerance

The bench runs at `trtol=30`, as the other re-timer benches do. At `trtol=100`, the setting of the earlier bench, the run of commit 1c5c3d8 stopped at ss_cold 7.4 us in, on a timestep too small at an inner node of the clamp gate. At tt, ngspice's default `trtol` gave the same counts as `trtol=30` and narrowest widths within 0.19 % of the period, in a scratch run of the deck of commit 498a4e3 on 2026-12-20. That run took 97 s of CPU against 49 s at `trtol=30`.

## Figures

The figures come from `signoff sim signoff/primitives.toml retimer_window --corner NAME` on commit 498a4e3, 2026-12-20, on the extracted cell.

| Corner | `a` and `b` pulses per phase window | Narrowest `a` | Narrowest `b` |
|---|---|---|---|
| tt | 3 in every window | 49.21 % | 49.33 % |
| ss_hot | 3 in every window | 48.72 % | 49.08 % |
| ss_cold | 3 in every window | 48.86 % | 49.40 % |
| ff_hot | 3 in every window | 49.34 % | 49.48 % |
| ff_cold | 3 in every window | 49.49 % | 49.21 % |

| Corner | `a` and `b` pulses in the full window | Narrowest `a` | Narrowest `b` |
|---|---|---|---|
| tt | 48 | 49.22 % | 49.54 % |
| ss_hot | 48 | 48.73 % | 49.21 % |
| ss_cold | 48 | 48.87 % | 49.43 % |
| ff_hot | 48 | 49.35 % | 49.48 % |
| ff_cold | 48 | 49.49 % | 49.70 % |

The earlier bench gave 48.86 % for `a` and 48.84 % for `b` at tt, in `signoff sim` of commit f53b650 on 2026-12-20 at its `trtol=100`. The new deck at the same `trtol` (commit 1c5c3d8, the same day) gave 48.87 % and 48.87 % in the phase windows and 48.86 % and 49.33 % in the full window, so the phase windows find the narrowest pulses of the earlier bench within 0.04 % of the period. In the earlier run the middle pulses of `b`, which should all be equal, range from 48.84 % to 49.58 % of the period, and at tt the new deck's narrowest widths at `trtol=100` lie 0.2 to 0.7 % of the period below those at the default `trtol`. Differences of that size between runs are numerical.

## CPU time

| Bench | Simulated time | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| earlier, commit f53b650, `trtol=100` | 104.2 us | 356 s and 325 s | not run | not run | not run | 330 s and 308 s |
| new, commit 498a4e3, `trtol=30` | 15.4 us | 57 s | 65 s | 71 s | 63 s | 57 s |

Each time is the user CPU time of `/usr/bin/time -v signoff sim signoff/primitives.toml retimer_window --corner NAME`, one ngspice thread, with about 3 s of extraction included, run on 2026-12-20. The machine has 8 cores and was shared with other runs, and two or three of these runs went at a time, so the times move by up to about 30 % from run to run. The five corners of the new bench take 314 s, or 5.2 CPU-minutes, against about 43 CPU-minutes for the earlier bench in a clean-clone CI run (lattx architecture, section Build and CI budget).
