# tx_driver datasheet (draft, schematic figures)

tx_driver is the pulsed transmit driver of the single-chip NMR probe. It takes a 1.2 V carrier, a 1.2 V enable and a 4-bit amplitude code, and drives a series R-L coil differentially from 3.3 V through an H-bridge of 16 segment units. While `en` is low the bridge is stopped, the clamp pair holds both outputs at vdd and the supply current is leakage only.

The driver is not laid out yet. Every figure on this page comes from its schematic, which places the primitives' schematics, so no wiring capacitance or resistance is in them. The rows that the specification signs off on the extracted driver stand in `signoff/pending` until the layout exists.

## Ports

| Port | Domain | Direction | Function |
|---|---|---|---|
| `carrier` | vddl | in | square-wave carrier, 8 MHz to 300 MHz, 16 MHz nominal |
| `en` | vddl | in | transmit enable, asynchronous to the carrier |
| `code0` to `code3` | vddl | in | static amplitude code, `code0` the least significant bit; code k selects k + 1 units |
| `outp`, `outn` | vdd | out | differential drive to the coil |
| `vddl` | supply | | 1.2 V logic supply |
| `vdd` | supply | | 3.3 V bridge supply |
| `vss` | supply | | ground and substrate |

## Circuit

The composition is listed once, in `lattx/driver/tx_driver.py`, and `make` draws the schematic `xschem/tx_driver.sch` and its symbol from it.

| Instance | Cell | Count | Nets |
|---|---|---|---|
| `xretimer` | `enable_retimer` | 1 | `carrier`, `en` to `a_l`, `b_l`, `clamp_l`, and `ena`, `enb` at the top level |
| `xshift_a`, `xshift_b` | `level_shifter_4x` | 2 | `a_l`, `b_l` to `a`, `b` |
| `xshift_clamp` | `level_shifter_4x_high` | 1 | `clamp_l` to `clamp`, high while vddl is absent |
| `xshift_code0` to `xshift_code3` | `level_shifter_unit` | 4 | `code0` to `code3` to `code0_h` to `code3_h` |
| `xtree` | `buffer_tree` | 1 | `a`, `b`, `clamp` to five branches each, the code bits to `sel1` to `sel4` |
| `xgroup_0` to `xgroup_4` | `group_driver_1`, `_1`, `_2`, `_4`, `_8` | 5 | group 0 always selected (`sel` on vdd), group i + 1 selected by `code` bit i |
| `xunit_G_I` | `segment_unit_full` | 16 | unit I of group G, on `outp` and `outn` |

The schematic netlist holds 809 MOS and 128 `rppd` instances, a device of several fingers counting once, as in the merged extraction. The re-timer's `ena` and `enb` are ports of the re-timer, so that the code sweep can hold them with sources at the driver's top level and a layout can label them in its top cell.

## Operation

The burst starts on the first falling carrier edge that samples `en` high and ends at the closing edge, the first rising carrier edge after the first falling edge that follows the fall of `en`. Both phases therefore run the same number of half-cycles, and the turn-off row is timed from the closing edge. This holds only once `en` has stayed high long enough to charge the clear's hold node: a sampled `en` pulse of a few nanoseconds gives one runt half-cycle on the extracted re-timer, and that case fails. From `en` falling to a quiet coil the driver takes 0.5 to 1.5 periods plus the turn-off time, about 34 to 98 ns at 16 MHz. The window bench, whose `en` falls 0.15 periods after a rising edge, gave 55.4 to 57.1 ns, and the short burst, whose `en` falls 0.6 periods after one, 89.8 to 91.5 ns.

## Specification on the schematic

The figures are those of `signoff run signoff/tx_driver.toml` in `make check` of commit ea7f967 on 2026-12-21, on the driver's schematic netlist. The corners are those of the specification (tt at 3.3 V, 1.2 V, 27 C; ss and ff at the supply limits, -40 C and 125 C, with the wcs and bcs resistor and capacitor models). `monotonic_mc` holds 20 fixed-seed mismatch samples at tt.

| Row | Limit | tt | ss_hot | ss_cold | ff_hot | ff_cold | Status |
|---|---|---|---|---|---|---|---|
| `cycles` (window) | exactly 48 | 48 | 48 | 48 | 48 | 48 | met on the schematic |
| `min_pulse` (% of T) | at least 40 | 46.10 | 43.93 | 45.92 | 45.77 | 47.33 | met on the schematic |
| `turnon` (periods) | at most 2 | 0.918 | 0.955 | 0.927 | 0.920 | 0.898 | met on the schematic |
| `turnoff` (ns) | at most 10 | 2.88 | 3.95 | 3.32 | 2.80 | 2.26 | met on the schematic |
| latency from `en` falling to a quiet coil, window (ns) | none | 56.0 | 57.1 | 56.5 | 55.9 | 55.4 | `en` falls 0.15 periods after a rising edge |
| the same, short burst (ns) | none | 90.4 | 91.5 | 90.8 | 90.3 | 89.8 | `en` falls 0.6 periods after a rising edge |
| `powerdown` (uA) | at most 1 | 0.018 | 0.078 | 0.011 | 0.514 | 0.027 | met on the schematic |
| `monotonic` | at least 0.5 | 0.941 | 0.880 | 0.870 | 0.856 | 0.962 | met on the schematic |
| `monotonic_mc` | at least 0.5 | 0.939 to 0.943 over 20 samples | | | | | met on the schematic |
| `peak` (V) | at least 2.5 | 3.019 | 2.690 | 2.725 | 3.307 | 3.338 | met on the schematic |
| `idd_on` (mA, stretch) | at most 100 | 108.9 | 93.7 | 98.3 | 119.3 | 122.9 | missed at three corners |
| `idd_on_worst_code` (mA, stretch) | at most 150 | 644 | 469 | 544 | 734 | 838 | missed |
| `op300_cycles` (stretch) | exactly 48 | 1 | none | none | none | 1 | missed |
| `op300_min_pulse` (% of T, stretch) | at least 40 | 12.8 | none | none | none | 13.4 | missed |
| `op300_peak` (V, stretch) | at least 2.5 | 1.28 | none | none | none | 0.97 | missed |
| `area` (stretch) | at most 40,000 um2 | | | | | | no layout |

"None" means that the differential output never passed a quarter of vdd, so the post-processor found no burst and printed no figure. At 300 MHz the skewed gate chains cannot follow a half-period of 1.67 ns: they are long and narrow in the direction that starts a bridge device, for power-down, and the output of a 160 ns window is one runt cycle. The peak row has 7.6 % margin at ss_hot before the wiring of the layout is added. The supply current during the burst is the coil current at the plateau, so `idd_on` cannot meet 100 mA at the fast corners while the plateau reaches 3.3 V there (3.3 V over 28 ohm is 118 mA), and the mid-code current is the divider current of the bridge (see the output-stage study).

## Switching at driver level

The short burst also runs the switching post-processor of the group bench on the first unit of the group of eight, whose gate nets and slice replicas it reads as the group bench does. The same figures are project rows of `signoff/tx_driver.toml` with the group rows' limits. The figures come from `signoff sim signoff/tx_driver.toml burst --schematic` on 2026-12-21, whose rows equal those of the run above.

| Figure | Limit | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| smallest dead time of a leg (ns) | at least 0 | 0.610 | 0.971 | 0.650 | 0.587 | 0.392 |
| largest dead time of a leg (ns) | at most 1.0 | 0.635 | 1.104 | 0.696 | 0.618 | 0.413 |
| ring-back over the plateau | at most 0.5 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 |
| gap at the closing edge (ns) | at most 0.2 | 0 | 0 | 0 | 0 | 0 |
| crowbar charge of one leg at a phase change (pC) | at most 1.0 | 0.008 | 0.009 | 0.005 | 0.020 | 0.010 |
| clamp-to-pull-down charge at burst start, one unit (pC) | at most 0.4 | 0.00001 | 0.0004 | 0.00000 | 0.006 | 0.000001 |
| clamp-to-pull-down charge at the closing edge, one unit (pC) | none | 0.63 | 0.38 | 0.32 | 1.20 | 1.34 |

The largest dead time misses its row at ss_hot, 1.104 ns against 1.0 ns. The group bench gives 0.71 ns for the extracted group of eight at the same corner, with ideal 0.3 ns phase edges, so the phases that reach the group driver through the re-timer, the 4x shifters and the buffer tree add about 0.39 ns. Which stage sets it has not been analysed. No ring-back was seen: a ratio of 0.1 is the method's floor, reached when the output never returns below 90 % of its plateau once it has got there. The limit of 1.0 ns stands below the 1.2 ns at which the coil rang back in the plan's second review, so the miss leaves 0.1 ns of that margin. The row stays in `signoff/pending` with its figure.

At the closing edge the clamp starts to conduct before the pull-downs have let go, as the plan asks (the gap is 0), and 0.3 to 1.3 pC per unit flows from the clamp into the pull-downs. At the start of a burst the delay stages of the group drivers keep that overlap below 0.01 pC.

## Benches

Each bench instantiates the driver as `xtx` with the locked coil model as `xcoil`, feeds both supplies from ideal sources and prints its figures as `name = number` lines. The post-processors are `lattx/measure/burst.py` for the differential output and `lattx/measure/codes.py` for the code sweep.

| Bench | Deck | What it runs | Method | Figures |
|---|---|---|---|---|
| `window` | `benches/tx_driver/window.sp` | 3.5 us, `en` high for 3 us from 0.15 periods after a rising edge, code 15 | trapezoidal, default `trtol`, 5 ns largest step | half-cycles at half of the settled plateau, cycles, and a second count of the level-shifted `a` and `b` pulses |
| `burst` | `benches/tx_driver/burst.sp` | 0.35 us, `en` from 0.15 periods after a rising edge to 0.6 periods after the third rising edge that follows, code 15 | gear, defaults, 1 ns largest step | narrowest half-cycle, turn-on, turn-off, latency, peak, supply current, and the switching figures of one unit |
| `codes` | `benches/tx_driver/codes.sp` | one `.dc` sweep of the code with the carrier held high and one with it held low, `ena` and `enb` held high | shunts of 1e12 ohm | amplitude of every code, smallest step over the mean step, largest supply current, state of `a`, `b` and `clamp` at every point |
| `powerdown` | `benches/tx_driver/powerdown.sp` | 1.5 us, `en` low, carrier at 16 MHz, code 15 | gear, defaults, 10 ns largest step | mean of both supply currents over 0.5 us after 1 us |
| `fast` | `benches/tx_driver/fast.sp` | 190 ns, `en` high for 160 ns at 300 MHz, code 15 | trapezoidal, default `trtol`, 0.25 ns largest step | as the window |

A half-cycle is a span in which `outp - outn` lies beyond half of the settled plateau of its polarity, and the settled plateau is the median of the plateaus of the spans beyond a quarter of vdd. A plateau is the mean of `outp - outn` over the middle half of its span. Turn-on runs from `en` rising to the first time the output reaches 95 % of the settled plateau. Turn-off runs from the closing edge until `outp - outn` stays within 50 mV of 0 and both outputs within 50 mV of vdd. A window whose positive and negative counts differ gives 0 cycles. The code sweep fails its run when `a` is not above 0.9 of vdd or `b` or `clamp` not below 0.1 of it with the carrier high, or the reverse with the carrier low, at any point, so that no figure is read from a sweep in the wrong state.

The window runs with the trapezoidal method. Gear with a 5 ns largest step stopped at the 31st rising edge at ff_hot and ff_cold with a timestep of 6e-21 s (a sign-off run of the working tree before commit ea7f967, repeated alone at ff_hot), and gear with `trtol` 30 let the `enb` flip-flop take `ena` half a period early at the start of the burst, so that a negative half-cycle came first and the window counted 48 positive and 49 negative half-cycles at tt. `make window-second` runs the window at tt with each setting, on one thread, on 2026-12-21 at commit ea7f967:

| Setting | Cycles | Half-cycles positive / negative | Narrowest (% of T) | CPU (s) |
|---|---|---|---|---|
| gear, default `trtol` (reference) | 48 | 48 / 48 | 46.08 | 506 |
| trapezoidal, default `trtol` (the bench) | 48 | 48 / 48 | 46.10 | 312 |
| gear, `trtol` 30 | 0 | 48 / 49 | 38.99 | 240 |

The bench's own setting agrees with the reference, and `trtol` 30 does not, so it is not used. The code sweep adds shunts of 1e12 ohm to every node, because gmin stepping and source stepping both failed on its first point at ss_cold without them.

## Hand calculations and second simulations

`make crosscheck` (in `make check`) compares the figures of the last sign-off runs of both configurations with hand calculations and with second simulations of its own at tt (`benches/tx_driver/Makefile`, `lattx/measure/crosscheck.py`). It fails when any comparison misses its allowance. In `make check` of commit ea7f967 on 2026-12-21 all 39 comparisons it then held agreed, and the three added since (the sweep's supply current and the two latencies) agreed on the same sign-off runs in `make crosscheck` of the same day.

| Figure | Reference | Figure at tt | Reference at tt | Allowed |
|---|---|---|---|---|
| plateau of code 15 | divider of the legs' resistances: outp sees k + 1 pull-ups and 15 - k pull-downs, outn all 16 pull-downs, each output behind its Thevenin resistance into 28 ohm; legs of 21.05 ohm up and 20.67 ohm down on the schematic at tt | 3.0188 V | 3.0189 V | 2 % |
| plateau of code 7 | the same divider | 1.4909 V | 1.4960 V | 2 % |
| every code's amplitude from the `.dc` sweep | a transient that starts a burst at code 0, stops the carrier high, steps the code every 60 ns, lets the carrier fall once and steps it again (`benches/tx_driver/code_steps.sp`) | 16 codes | at most 0.05 mV apart | 2 mV |
| peak of the burst | the `.dc` plateau of code 15 | 3.0188 V | 3.0188 V | 1 % |
| supply current of the burst | the plateau over the coil's 28 ohm | 108.9 mA | 107.8 mA | 5 % |
| largest supply current of the code sweep | the current of the selected pull-ups in the same divider, largest at code 7 | 644.2 mA | 659.2 mA | 5 % |
| turn-off | the parts' clamp path at tt (re-timer 0.318 ns, 4x shifter 0.927 ns, tree 0.212 ns, group of eight 0.350 ns), then the clamp bump `2 i Rc` decaying into 50 mV with `L / (R + 2 Rc)` (0.534 ns, 1.126 ns) | 2.882 ns | 2.933 ns | 35 % |
| turn-on | 0.85 periods from `en` to the first rising edge after the sampling edge, plus up to the plan's 8 ns of path | 0.918 periods | 0.85 to 0.978 periods | |
| narrowest half-cycle | half a period less the largest dead time of a leg | 46.10 % | 48.98 % | 4 % of T |
| latency of the window and of the short burst | 0.85 and 1.4 periods from `en` falling to the closing edge, plus the bench's own turn-off | 56.01 and 90.38 ns | 56.01 and 90.38 ns | 0.5 ns |
| window cycles, every corner | the 48 periods of 3 us at 16 MHz, and the `a` and `b` pulses of the same run | 48 | 48 | 0 |
| power-down at ff_hot | the sum of the parts' rows at ff_hot (`doc/power_down.md`) | 0.514 uA | 0.496 uA | 35 % |

The cycle count was also read from one table. The half-cycles of the window at tt (run of commit ea7f967) were listed with the start and end of each at half of the 3.019 V plateau and read one by one: 96 spans alternate in sign, the 48 positive ones start 62.5 ns apart from 66.7 ns to 3004.2 ns, and the last, negative one ends at 3064.3 ns, 1.8 ns after the closing edge. It is the narrowest, 28.8 ns or 46.1 % of the period, as the post-processor reported.

The parts' figures are those of the primitives' sign-off run, on the extracted cells, while the driver's are on its schematic, which is why the turn-off and power-down allowances are wide. Each allowance still fails a figure that is half or twice the reference, a swapped pair of leg resistances in the divider, and a turn-off or turn-on timed from the wrong carrier edge. The power-down current is 3.5 % above the sum of its parts, and the driver's vddl current at ff_hot is 0.137 uA against the re-timer's 0.130 uA of the parts.

## Not built yet

The layout, its extraction, the wire-resistance sweep `codes_rc`, the LEF, the behavioural Verilog, the driver-level faults and the characterisation benches are listed in `signoff/pending`.
