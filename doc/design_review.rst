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
     - Each leg gets an ``rppd`` ballast segment per slice that carries two thirds or more of the leg resistance.
     - The output-stage study (``make study``), code sweep at five corners. The chosen leg's smallest step ratio is 0.842 (study run of 2026-12-19, ``C4/ff_hot``) and 0.845 with the extracted leg (``extracted/ff_hot``). The leg's own row ``leg_full_spread`` in ``signoff/primitives.toml`` holds the pull-up resistance at half supply within 10 % of its small-signal value on the extracted leg. The driver's ``monotonic`` and ``monotonic_mc`` rows are not built yet.
   * - R2
     - Power-down leakage was budgeted 6 to 10 times too low.
     - high
     - The coil is clamped to vdd by a PMOS clamp pair, and pull-downs use a long channel. The study chose L 0.8 um, which leaks least for a given on-resistance.
     - The study's power-down run (0.302 uA for 32 legs against 0.4 uA, run ``C4/ff_hot``), and the rows ``leg_full_leakage`` and ``leg_quarter_leakage`` on the extracted legs. The driver's ``powerdown`` row is not built yet.
   * - R3
     - The halved-segment fault could not fail the monotonic row.
     - high
     - The fault halves the ``code[0]`` unit, whose ballast is drawn per slice, so halving the slices halves the whole leg.
     - Not built yet. The leg is drawn as slices of one ballast each, which the fault relies on.
   * - R4
     - The re-timer's ordering rule was reversed.
     - high
     - The flip-flops are clocked from the delayed carrier and the gates use the undelayed one.
     - Not built yet.
   * - R5
     - The coil's flyback at the closing edge counts as a 49th pulse.
     - high
     - The dead time is bounded, and the clamp takes the coil current as the bridge lets go. Each clamp side is at most 3.5 ohm at the slow corners.
     - The study's clamp run (3.02 ohm per side, run ``C4/ss_hot``) and the rows ``leg_full_clamp`` and ``leg_quarter_clamp`` (at most 56 ohm per full leg, 3.5 ohm per side of 16 legs). The dead-time bound and the burst rows are not built yet.
   * - R6
     - A stopped carrier or a power-up state drives DC into the coil.
     - medium
     - ``ena`` and ``enb`` are cleared once ``en`` has been low for about 200 ns.
     - Not built yet.
   * - R7
     - The clock gate turned ``en`` edges into clock edges.
     - medium
     - A latch-based clock gate, transparent only while the carrier is low.
     - Not built yet. See also case 2 of the second review below.
   * - R8
     - CI could not finish in 60 minutes on 2 cores.
     - high
     - Shorter benches and a 1 ns maximum step, rebalanced from the first timed extracted run.
     - ``.ci/run`` prints the wall time of each step. The driver's benches are not built yet, and the first timed extracted driver run is still to come.
   * - R9
     - The peak row had under 10 % margin, and the buses were sized for the wrong current.
     - medium
     - Legs are sized with the wcs resistor and 0.5 ohm of wiring headroom, and buses for the mid-code divider current.
     - The study's peak run (2.648 V, 5.9 % above the row, run ``C4/ss_hot``, and 2.642 V with the extracted leg) and the rows ``leg_full_pullup`` and ``leg_full_pulldown`` (at most 28 ohm per full leg). The study found a mid-code supply current of up to 0.84 A (run ``C4/ff_cold``), above the 0.6 A the buses were planned for. The buses are not built yet.

Second review
-------------

Three more cases were found by reading the plan and the specification. Each held for the plan as written. None could be simulated yet, because the blocks they concern are not built, so each rule stands in ``signoff/pending`` under a ``lattx:case`` key until its block and bench exist.

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - Case
     - Fault
     - Rule for the block
   * - 1
     - At 8 MHz the closing edge can come 187.5 ns after ``en`` falls, so a clear delay of 200 ns nominal leaves about 6 % margin, and a short delay cuts the last ``b`` half-cycle below 40 % of the period. The benches run only at 16 MHz and 300 MHz, so no row shows it.
     - The clear delay is at least 200 ns at every corner and with mismatch. An 8 MHz burst with ``en`` falling just after a falling carrier edge is run at all corners.
   * - 2
     - ``en`` is asynchronous to the carrier and drives the clock gate. Rising as the latch closes, it can leave a short gated-clock pulse and an extra ``a`` half-cycle. Rising while the carrier is high, it loses the first falling edge and starts the burst late.
     - ``en`` never drives the clock gate. The ``ena`` flip-flop is clocked ungated, and the ``enb`` clock is opened by ``ena`` or ``enb`` only. The power-down budget is recomputed for the ungated flip-flop.
   * - 3
     - With vdd up and vddl absent, the level shifters of ``a``, ``b`` and ``clamp`` have no defined output, so the bridge can drive DC into the coil or fight itself.
     - The ``a``, ``b`` and ``clamp`` shifters settle to phases low and clamp high when vddl is absent, with no static current. A bench raises vdd before vddl and removes vddl first.
