Design review
=============

These are the findings against the plan of the latch oscillator, R1 to R11
from the design review before any design work, S1 and S2 from a second
review of the plan, and S3 from a mismatch run of the first-cut schematic.
Each finding that held for the plan is kept here with the check that covers
it. A check named as not built yet stands as a row of
``signoff/pending`` until it exists.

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
       Squirl's ``C_eff`` is the ramp time of the running core at a known
       current, so the charge of CS and of both switches is counted, and the
       prediction test compares the model with the clock bench at codes 0,
       10 and 31 (``tests/prediction.test``). The supply sweep bench is not
       built yet.
   * - R2
     - The latch delay is slope limited. With 10 to 15 fF on node B it is 3 to
       4 ns and moves with VDD and temperature.
     - high
     - Minimum cross-coupled devices, one minimum inverter per latch node, and
       the switches and the detector driven from buffered outputs. The
       extracted ``osc_core`` still carries 7.1 fF of wiring on B (7.6 fF on
       A), so the 5 fF target of node B is not met. The rows between the
       NMOS and PMOS devices are set by the 4 um fingers of the comparison
       devices, and more fingers would shorten A and B.
     - ``clock`` bench after extraction once the block is laid out.
       ``squirl size`` and ``squirl predict`` print ``t_d`` at tt: 3.37 ns at
       27 C with 11 fF of wiring on each timing node, more than twice the
       target. It is the main part of the frequency TC that Squirl cannot
       null (``doc/sizing.md``). ``t_d`` at the worst corner is not printed
       yet.
   * - R3
     - The spread budget did not add up once two delays per period were
       counted.
     - high
     - Budget rewritten as drift from each corner's own trim point. Squirl
       nulls the TC of the simulated half period, delay included.
     - ``spec:spread``, and Squirl's choice of the comparison device from
       core transients at -40, 27 and 125 C along the 10 MHz target
       (``squirl size``). It found no zero of the slope there and chose the
       least, +54 ppm/C. The tempco bench is not built yet.
   * - R4
     - A prediction test at the searched best code cannot fail, because the
       search absorbs any model error up to about 10%.
     - medium
     - Compare prediction and simulation at fixed codes (predicted best, 0
       and 31), and print the predicted code beside the searched one.
     - ``tests/prediction.test`` compares Squirl with the clock bench of the
       schematic at codes 0, 31 and the predicted best code, and the sign-off
       fault ``double_model_cap`` doubles ``C_eff`` in a copy of Squirl,
       where ``squirl check`` must fail. The printout of the searched code
       beside the predicted one waits for the trim search of the clock bench.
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
       which also breaks the symmetry of the release. The slow-rise node X
       carries a W=2 L=2 gate capacitor, because with W=1 L=1 it reached
       0.86 V during normal flips at fs, 125 C, 1.98 V, close to the threshold
       of the next inverter. With W=2 L=2 it stays below 0.35 V at ff and fs,
       125 C, 1.98 V.
     - Runs outside CI on the schematic: power-up with EN high started, and
       the detector never asserted CLR in normal operation at the five
       corners, -40 and 125 C, 1.62 and 1.98 V. The start-up bench is not built
       yet (see S2).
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
       trimmed to 1%.
     - high
     - Squirl sizes Iu and N0 for 3-sigma mismatch at all five corners with
       IREF at 1.9 and 2.1 uA, keeping one spare code at each end.
     - ``squirl trim`` plans N0 and the unit current from core transients at
       the five corners and at ss, 1.62 V, with IREF at 1.9 and 2.1 uA and a
       3-sigma mismatch of 1%, and checks one spare code at each end.
       ``tests/trim.test`` holds a case one code short at each end, steps
       just past 1.6% and 1%, and cases fed in both orders. The trim run of
       this commit met every rule (``doc/sizing.md``).
   * - S2
     - No gating check covers power-up with EN high or the escape from the
       both-low state, because every bench starts from EN rising, which forces
       a known state. A detector tied inactive would pass every row.
     - high
     - A gating start-up bench on the extracted netlist at every corner: a
       supply ramp with EN high, and a forced and released both-low state
       with EN high, each of which must reach the settled frequency.
     - Runs outside CI on the schematic at tt: a both-low start with EN high
       released and ran, and with the detector's input tied inactive it stayed
       at A = B = low with CLK stopped. The start-up bench is not built
       yet.
   * - S3
     - A 24-sample mismatch run of the first-cut schematic at tt with the code
       fixed gave a frequency sigma of 3.85%. With the corner spread and IREF
       at 5%, no five-bit trim with a fine step covers that.
     - high
     - A mismatch budget of 1% at tt with the code fixed, met by sizing the
       mirror chain, and a range-first trim rule.
     - ``squirl mismatch`` splits the sigma into device groups by turning one
       group's threshold offsets on at a time, and ``squirl mirrors`` sizes
       the mirror units for 0.6% (``doc/sizing.md``).
       ``tests/mismatch.test`` compares the PMOS diode's share with Pelgrom
       and checks that the shares add in quadrature. The kit's own mismatch
       in a 24-sample ``signoff sim`` of the schematic is in the README.
