Design review
=============

The plan of the latch oscillator was reviewed before design work began, and
a second review of the plan added two cases (S1 and S2). Each finding that held
for the plan is kept here with the check that covers it. A check named as not
built yet stands as a row of ``signoff/pending`` until it exists.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - R1
     - Trim legs that switch off charge their drains to VDD between ramps and
       dump the charge into the next ramp. The period then moves 7 to 16% over
       1.62 to 1.98 V.
     - high
     - One trimmed charging source that always conducts. A complementary
       PMOS pair steers it to AN or BN, so its drain node CS never floats.
       Trim legs switch at their sources and stay static during operation.
     - ``clock`` bench over supply in ``spec:spread`` (fixed code so far).
       The supply sweep bench and the prediction test are not built yet.
   * - R2
     - The latch delay is slope limited. With 10 to 15 fF on node B it is 3 to
       4 ns and moves with VDD and temperature.
     - high
     - Minimum cross-coupled devices, one minimum inverter per latch node, and
       the switches and the detector driven from buffered outputs. The
       extracted layout of ``osc_core`` carries about 8 fF of wiring on A and
       on B.
     - ``clock`` bench after extraction once the block is laid out. A printed
       ``t_d`` at the worst corner is not built yet.
   * - R3
     - The spread budget did not add up once two delays per period were
       counted.
     - high
     - Budget rewritten as drift from each corner's own trim point. Squirl
       nulls the TC of the simulated half period, delay included.
     - ``spec:spread`` and the tempco bench. Squirl's transient TC sweep is
       not built yet.
   * - R4
     - A prediction test at the searched best code cannot fail, because the
       search absorbs any model error up to about 10%.
     - medium
     - Compare prediction and simulation at fixed codes (predicted best, 0
       and 31), and print the predicted code beside the searched one.
     - Prediction test and the doubled-capacitance patch, not built yet.
   * - R5
     - A dead oscillator gives no edges, failed measures void the run and a
       fault run counts as no catch.
     - high
     - Period measures listed in the bench's ``may_fail``. With too few CLK
       edges the deck prints ``freq_mhz = 0``, ``duty_pct = 0`` and
       ``code = -1``.
     - ``tests/bench_clock.test`` runs the ``clock`` deck with EN held low and
       expects those figures.
   * - R6
     - ``.ic`` on inner nets cannot be reached under a layout fault.
     - medium
     - Every transient starts from EN rising. A, B, AN and BN are ports of
       ``osc_core`` and nets of the top cell.
     - ``clock`` deck (no ``.ic``). The layout fault runs are not built yet.
   * - R7
     - Tying the TRIM[4] pin to a rail loops two ideal sources, and the run
       stops on a singular matrix.
     - medium
     - The bit-4 patch shorts the internal enable ``TB4`` behind the input
       inverter in ``bias_trim``.
     - Bit-4 fault entry, not built yet.
   * - R8
     - A and B both low with AN and BN above the trip point is a stable state,
       because each discharge switch is driven by its own side.
     - medium
     - A both-low detector (NAND of the buffered outputs, a slow-rise stage of
       a few ns and a clear gate) discharges both timing nodes and pulls A low,
       which also breaks the symmetry of the release.
     - Power-up with EN high was simulated once on the first-cut schematic
       and started. The start-up bench is not built yet (see S2).
   * - R9
     - Trimmed at 1.8 V and measured at 1.62 V, only about 70% of samples land
       within 1%.
     - high
     - Row e is the yield at 1.62 V with each sample's own code. The
       low-voltage bench trims at its own condition.
     - ``lowv`` bench, not built yet.
   * - R10
     - The Pierce gm budget left out C0, which halves the negative resistance.
     - medium
     - Full formula with C0, gm of about 1 mS at the slowest corner.
     - ``pierce`` bench, not built yet.
   * - R11
     - CI time rested on how signoff shares and schedules bench runs.
     - medium
     - One run per bench point serves every row, and points run in parallel.
       Every point must stay under 40 s of CPU.
     - The CI log prints the whole signoff time and the CPU time of one
       ``clock`` point on the schematic.
   * - S1
     - The trim range rule adds mismatch only at ss and 1.62 V. A fast die
       with 3% mismatch, or with IREF 5% high, falls below code 0 and cannot be
       trimmed to 1%. The first-cut schematic shows the gap: the ff corner
       runs 7.7% fast at code 10, so it needs about code 2 before any
       mismatch or reference error.
     - high
     - Squirl sizes Iu and N0 for 3-sigma mismatch at all five corners with
       IREF at 1.9 and 2.1 uA, keeping one spare code at each end.
     - Trim sizing in Squirl, not built yet.
   * - S2
     - No gating check covers power-up with EN high or the escape from the
       both-low state, because every bench starts from EN rising, which forces
       a known state. A detector tied inactive would pass every row.
     - high
     - A gating start-up bench on the extracted netlist at every corner: a
       supply ramp with EN high, and a forced and released both-low state
       with EN high, each of which must reach the settled frequency.
     - Start-up bench, not built yet.
