Design review
=============

The design review of the tx_driver plan found nine faults before any design work. Each was fixed in the plan, and the table gives, for each one, the test or run of lattx that covers it now. "Not built yet" means that the part it needs does not exist, and the matching row stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 22 10 30 32

   * - Finding
     - Fault
     - Severity
     - Fix
     - Covered by
   * - R1
     - The bridge is not linear with MOS switches alone.
     - high
     - Each leg gets an ``rppd`` ballast segment per slice of two fingers that carries two thirds or more of the leg resistance.
     - The output-stage study (``make study``), code sweep at five corners. The chosen leg W3, drawn as 4 slices of wide fingers, gives a smallest step ratio of 0.856 (study run of 2026-12-20 at commit aef9ee5, ``W3/ff_hot``) and 0.859 with the extracted leg (``extracted/ff_hot`` of the same run). The leg's own row ``leg_full_spread`` in ``signoff/primitives.toml`` holds the pull-up resistance at half supply within 10 % of its small-signal value on the extracted leg. On the driver's schematic the ``monotonic`` row gives 0.856 to 0.962 at five corners and ``monotonic_mc`` 0.939 to 0.943 over 20 samples (``doc/tx_driver.md``); the extracted driver is not built yet.
   * - R2
     - Power-down leakage was budgeted 6 to 10 times too low.
     - high
     - The coil is clamped to vdd by a PMOS clamp pair, and pull-downs use a long channel. The study chose L 0.8 um, which leaks least for a given on-resistance. Every device that holds the supply in power-down is long and narrow.
     - The study's power-down run (0.253 uA for 32 legs of W3 against the 0.35 uA bridge line, run ``W3/ff_hot`` of 2026-12-20 at commit aef9ee5), the rows ``leg_full_leakage`` and ``leg_quarter_leakage`` (10.9 nA and 2.73 nA per leg, the bridge line over 32 legs), and the rows ``g1_leakage``, ``g8_leakage`` and ``quarter_leakage`` of a group driver with its units (20.9 nA for one unit at ff_hot, sign-off run of commit aef9ee5). On the driver's schematic the ``powerdown`` row gives at most 0.514 uA, at ff_hot (``doc/tx_driver.md``); the extracted driver is not built yet.
   * - R3
     - The halved-segment fault could not fail the monotonic row.
     - high
     - The fault halves the ``code[0]`` unit, whose ballast is drawn per slice, so halving the slices halves the whole leg.
     - Not built yet. The leg is drawn as slices of one ballast each, which the fault relies on. The full leg now has 4 slices, so the halved unit has 2.
   * - R4
     - The re-timer's ordering rule was reversed.
     - high
     - The flip-flops are clocked from the delayed carrier and the gates use the undelayed one. The second plan round moved the delay to the flip-flop outputs.
     - The re-timer's rows ``window_a_least`` to ``window_b_min_pulse`` (exactly 3 ``a`` and 3 ``b`` pulses in every window of 3 periods, en at 32 phases, four of them 0.15 ns from a sampling edge), ``window_full_a_least`` to ``window_full_b_min_pulse`` (exactly 48 of each in one 3 us window) and ``order_margin`` (the carrier input of each phase gate settles at least 1.47 ns before its delayed enable moves, at ff_cold), in ``signoff run signoff/primitives.toml`` of commit 190b5bf, 2026-12-20 (``doc/enable_retimer.md``). On the driver's schematic the window counts 48 cycles at every corner, and the short burst's narrowest half-cycle is 43.9 % of the period (``doc/tx_driver.md``); the extracted driver is not built yet.
   * - R5
     - The coil's flyback at the closing edge counts as a 49th pulse.
     - high
     - The dead time is bounded, and the clamp takes the coil current as the bridge lets go. Each clamp side is at most 3.5 ohm at the slow corners.
     - The study's clamp run (3.05 ohm per side, run ``W3/ss_hot`` of 2026-12-20 at commit aef9ee5) and the rows ``leg_full_clamp`` and ``leg_quarter_clamp`` (at most 56 ohm per full leg, 3.5 ohm per side of 16 legs). The rows ``*_gap``, ``*_dead_time``, ``*_ringback`` and ``*_quiet`` of the group and quarter benches hold the hand-over and the dead time of the extracted units at five corners (gap 0, largest dead time 0.80 ns, quiet within 2.21 ns, sign-off run of commit aef9ee5), and the fault ``no_clamp`` must fail ``g1_quiet``. On the driver's schematic the turn-off row gives at most 3.95 ns and the gap is 0 at every corner, and the window counts no flyback as a pulse (``doc/tx_driver.md``); the extracted driver is not built yet.
   * - R6
     - A stopped carrier or a power-up state drives DC into the coil.
     - medium
     - ``ena`` and ``enb`` are cleared once ``en`` has been low for about 200 ns.
     - The re-timer's rows ``stop_low`` and ``stop_high`` (269 to 946 ns from ``en`` falling to ``clamp`` high with the carrier stopped) and ``clear_delay`` and ``clear_delay_mc`` (at least 268 ns over the corners and 426 ns over 20 mismatch samples at tt), in ``signoff run signoff/primitives.toml`` of commit 190b5bf, 2026-12-20. The driver-level characterisation case is not written yet.
   * - R7
     - The clock gate turned ``en`` edges into clock edges.
     - medium
     - A latch-based clock gate, transparent only while the carrier is low. The second plan round replaced it by an AND of the carrier and (``ena`` OR ``enb``), see case 2 below.
     - The re-timer is built so (test ``test_enb_clock_gate_never_sees_en``). The characterisation case with a 10 ns enable pulse inside the carrier-high phase is not written yet.
   * - R8
     - CI could not finish in 60 minutes on 2 cores.
     - high
     - Shorter benches and a 1 ns maximum step, rebalanced from the first timed extracted run.
     - ``.ci/run`` prints the wall time of each step. The extracted group of eight units was timed in ``make budget``, and ``doc/ci_budget.md`` projects the whole driver from it. The projection is above the 90 CPU-minutes allowed, and the open item stands in ``signoff/pending`` as ``lattx:budget:driver_simulation``.
   * - R9
     - The peak row had under 10 % margin, and the buses were sized for the wrong current.
     - medium
     - Legs are sized with the wcs resistor and 0.5 ohm of wiring headroom, and buses for the mid-code divider current.
     - The study's peak run (2.648 V, 5.9 % above the row, run ``W3/ss_hot`` of 2026-12-20 at commit aef9ee5, and 2.642 V with the extracted leg) and the rows ``leg_full_pullup`` and ``leg_full_pulldown`` (at most 28 ohm per full leg). The study found a mid-code supply current of up to 0.84 A (run ``W3/ff_cold``), above the 0.6 A the buses were planned for. The buses are not built yet.

Second review
-------------

Three more cases were found by reading the plan and the specification. Each held for the plan as written. The re-timer and the level shifters now hold each rule in their own rows, and the last column gives the figures of ``signoff run signoff/primitives.toml`` of commit 190b5bf, 2026-12-20, on the extracted cells, worst corner first.

.. list-table::
   :header-rows: 1
   :widths: 6 30 32 32

   * - Case
     - Fault
     - Rule for the block
     - Run and figure
   * - 1
     - At 8 MHz the closing edge can come 187.5 ns after ``en`` falls, so a clear delay of 200 ns nominal leaves about 6 % margin, and a short delay cuts the last ``b`` half-cycle below 40 % of the period. The benches run only at 16 MHz and 300 MHz, so no row shows it.
     - The clear delay is at least 200 ns at every corner and with mismatch. An 8 MHz burst with ``en`` falling just after a falling carrier edge is run at all corners.
     - Met. ``clear_delay`` 268 ns at ff_hot, ``clear_delay_mc`` 426 ns at tt, and the 8 MHz burst of bench ``retimer`` ends with equal counts and its narrowest half-cycle at 49.4 % (ss_hot).
   * - 2
     - ``en`` is asynchronous to the carrier and drives the clock gate. Rising as the latch closes, it can leave a short gated-clock pulse and an extra ``a`` half-cycle. Rising while the carrier is high, it loses the first falling edge and starts the burst late.
     - ``en`` never drives the clock gate. The ``ena`` flip-flop is clocked ungated, and the ``enb`` clock is opened by ``ena`` or ``enb`` only. The power-down budget is recomputed for the ungated flip-flop.
     - Met. With ``en`` rising on a rising and on a falling edge, the bursts keep equal counts and 48.9 % as their narrowest half-cycle (ss_hot). The power-down rows give 84 nA static, within the 0.15 uA line, and 46 nA switching at ff_hot, within the 0.2 uA line. The ungated ``ena`` flip-flop is clocked from the pin through a compact clock group (``doc/enable_retimer.md``).
   * - 3
     - With vdd up and vddl absent, the level shifters of ``a``, ``b`` and ``clamp`` have no defined output, so the bridge can drive DC into the coil or fight itself.
     - The ``a``, ``b`` and ``clamp`` shifters settle to phases low and clamp high when vddl is absent, with no static current. A bench raises vdd before vddl and removes vddl first.
     - Met. Bench ``level_shifter_supplies``: from 200 ns after vdd is up the ``a`` and ``b`` shifter stays below 3.9 % of vdd (ss_hot), the ``clamp`` shifter above 99.8 %, and the three shifters draw at most 6.6 nA from vdd (ff_hot), in ``signoff sim`` of that bench on 2026-12-20.
   * - Open
     - A sampled ``en`` pulse of a few nanoseconds leaves the hold node partly charged, and the extracted re-timer's clear cuts the burst into one runt half-cycle.
     - None written yet.
     - Fails, not repaired: ``tx_driver:spec:min_pulse`` in ``signoff/pending``.

Second plan round
-----------------

After the output leg landed, the plan was changed (wide fingers, shared group drivers, a code sweep of operating points) and read once more for faults. Three were found and fixed in the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 22 10 30 32

   * - Finding
     - Fault
     - Severity
     - Fix
     - Covered by
   * - T1
     - The power-down budget missed most of the re-timer's current.
     - high
     - The ordering delay moved to the flip-flop outputs, the ``enb`` clock gate became a plain AND opened by ``ena`` or ``enb``, and ``b`` a NOR without an inverted carrier. The re-timer is a power-down design with its own budget.
     - The re-timer's rows ``retimer_static`` (84 nA at ff_hot) and ``retimer_switching`` (46 nA at ff_hot), both met in ``signoff run signoff/primitives.toml`` of commit 190b5bf, 2026-12-20. The vdd side of the budget is covered by the rows ``g1_leakage``, ``g2_leakage``, ``g4_leakage``, ``g8_leakage``, ``quarter_leakage`` and ``tree_leakage``, the chains' and the level shifters' leakage rows. ``doc/power_down.md`` sums the driver from these parts to 0.496 uA at ff_hot (sign-off run of 2026-12-20 in the working tree that was committed as 0e5ff5c).
   * - T2
     - The instance target was below what a self-contained segment unit needs.
     - high
     - The gating and the early chain stages are shared by binary group, so that a unit holds only its legs, its clamp pair and the last stages.
     - The units and the 1-unit and 8-unit group drivers are built this way (68 MOS in the extracted full unit, 50 in the group of eight). ``make budget`` times the extracted group of eight, and ``doc/ci_budget.md`` gives the projection. It is above the allowed 90 CPU-minutes, and ``lattx:budget:driver_simulation`` stands in ``signoff/pending``.
   * - T3
     - The code sweep as operating points left the re-timer's state to the solver.
     - high
     - The bench sets the state itself, by ``.nodeset`` on labelled re-timer nets or by a short transient, and checks the level-shifted ``a``, ``b`` and ``clamp`` at every point.
     - The driver's ``codes`` bench holds the labelled ``ena`` and ``enb`` with sources (finding U1) and fails a run if the level-shifted ``a``, ``b`` or ``clamp`` is wrong at any of its 32 points (``lattx/measure/codes.py``). Its state check passed at five corners and in 20 mismatch samples on the driver's schematic (``doc/tx_driver.md``).

Third plan round
----------------

The segment unit, the group drivers and the re-timer were built, and two measurements changed the plan: the projected simulation time of the extracted driver and the re-timer's switched capacitance. The plan was read once more, and five faults were found and fixed in it. U5 is held by the re-timer's rows, U3 and U4 in part by the merged netlists and the budget probes, and U1 and U2 wait for the driver.

.. list-table::
   :header-rows: 1
   :widths: 6 22 10 30 32

   * - Finding
     - Fault
     - Severity
     - Fix
     - Covered by
   * - U1
     - The code sweep could not set the re-timer's state. Every operating point with nodesets ended in the cleared state, so both monotonic rows would fail and the halved-segment fault would be caught for a bench reason.
     - high
     - One ``.dc`` sweep of the code per carrier phase, with the labelled ``ena`` and ``enb`` nets held by sources and ``a``, ``b`` and ``clamp`` checked at every point.
     - Bench ``codes`` of ``signoff/tx_driver.toml`` on the driver's schematic: the re-timer's ``ena`` and ``enb`` are ports of the re-timer and nets of the driver's top level, held by sources, and the state check of ``lattx/measure/codes.py`` passed at every point of five corners and 20 mismatch samples. The same amplitudes came out of a transient that starts a burst, stops the carrier and steps the code (``make crosscheck``, ``doc/tx_driver.md``). On the layout, the nets are to be labelled in the top cell (issue of the driver layout).
   * - U2
     - The peak row was signed off without the bus resistance, which would cost about 130 mV of full scale at ss_hot.
     - high
     - The DC rows also run on a netlist with wire resistance (``codes_rc``), and the buses and straps are held to 0.5 ohm beyond the study's own 0.5 ohm.
     - Not built yet. It needs the driver layout. The cost of an operating point on the wire-resistance netlist is measured by ``make budget`` (about five times that of the merged netlist).
   * - U3
     - The CI budget left out the dearest items (the 300 MHz window, the vddl logic in front of the units, extraction and LVS of the driver), and the simulation lines alone came to about 150 CPU-minutes.
     - high
     - The whole CI run is held to 200 CPU-minutes. Each item is measured and projected, with the merged netlist, legs of 4 slices and the solver settings that a second simulation allows.
     - ``make budget`` (the re-timer and 4x shifters in front of the merged group of eight at 16 MHz and 300 MHz, per finger and merged, five solver settings, each against the per-finger run at the defaults) and the projection of every item in ``doc/ci_budget.md``. Every bench of the driver is now timed on its schematic at five corners and projected onto the merged extraction (``doc/ci_budget.md``, section Driver schematic). The first extracted driver is not built yet.
   * - U4
     - Tied slice drains made the halved-segment fault pass.
     - high
     - Each slice keeps its own drain net and ballast, only the fingers of a slice are merged, and a leg has 4 slices.
     - Test ``test_merged_unit_keeps_a_drain_net_and_ballast_per_slice`` on the merged unit in every CI run, and the study's check of one extracted ballast per slice. The halved-segment fault itself is not planted yet.
   * - U5
     - The gated carrier copy closed while the carrier was high, on the undelayed ``enb``, and reopened ``b`` until the delayed ``enb`` fell.
     - high
     - The copy is gated by ``ena`` OR the delayed ``enb_d``, the net that the ``b`` and clamp gates read, so that it closes after them.
     - Rows ``close_order`` (2.58 ns at ff_cold, at least 0.2 ns) and ``close_order_mc`` (3.99 ns over 20 samples at tt), and ``copy_stays_closed`` (the copy does not move again once closed), in ``signoff run signoff/primitives.toml`` of commit 190b5bf, 2026-12-20. Test ``test_clock_gate_closes_on_the_net_the_b_and_clamp_gates_read`` holds the table to it.
   * - Preamble
     - The re-timer switched about 60 fF from vddl per carrier period in power-down (1.58 uA at ff_hot), because one buffered ``ck`` and ``ckb`` pair ran along the whole cell to every gate.
     - high
     - Only the ``ena`` flip-flop sees the carrier while ``en`` is low, clocked from the pin with a local inverted clock in a compact clock group. Every other gate reads the gated copy.
     - Row ``retimer_switching``, 46 nA at ff_hot and 27 nA at ff_cold against 200 nA (2.2 fF per period), and rows ``carrier_cap_idle`` and ``carrier_cap_burst`` (at most 16.5 fF against 20 fF), in ``signoff run signoff/primitives.toml`` of commit 190b5bf, 2026-12-20. ``doc/enable_retimer.md`` lists the eight layouts and circuits tried.
