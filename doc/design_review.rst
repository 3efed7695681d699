Design review
=============

These are the findings against the plan of the latch oscillator, R1 to R11
from the design review before any design work, S1 and S2 from a second
review of the plan, S3 from a mismatch run of the first-cut schematic, and
T1 to T7 from a third review that ran the committed design with the
extracted ``osc_core`` in place and read the revised plan.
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
     - ``clock`` bench over supply in ``spec:spread``, each corner trimmed
       at 27 C and 1.8 V. Squirl's ``C_eff`` is the ramp time of the running
       core at a known current, so the charge of CS and of both switches is
       counted, and the prediction test compares the model with the clock
       bench at fixed codes (``tests/prediction.test``). The ``supply``
       bench gives the frequency at 1.62 to 1.98 V at the five corners
       (``make characterise``, ``doc/datasheet.md``).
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
       ``squirl size`` and ``squirl predict`` print ``t_d`` at tt, now on
       the extracted core: 4.30 ns at 27 C, nearly three times the target
       and 17% of the half period (2.96 ns on the schematic). It is the
       main part of the frequency TC that Squirl cannot null
       (``doc/sizing.md``). ``t_d`` at the worst corner is not printed yet.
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
     - ``squirl check`` compares Squirl with the clock bench of the same
       view at codes 0, 31 and the predicted best code, and prints the
       predicted best code beside the code that the clock bench searches.
       The sign-off fault ``double_model_cap`` runs it on a clean copy,
       where it must pass, and with ``C_eff`` doubled in a copy of Squirl,
       where it must fail (see T6).
   * - R5
     - A dead oscillator gives no edges, failed measures void the run and a
       fault run counts as no catch.
     - high
     - Period measures listed in the bench's ``may_fail``. With too few CLK
       edges the decks print failing figures (``freq_mhz = 0``,
       ``duty_pct = 0``, ``code = -1``, ``trimmed_ok = 0``, and -1 for the
       figures under a lone maximum), and the trim search steps code by code
       when its probes are flat or dead.
     - ``tests/bench_dead.test`` runs the ``clock``, ``lowv`` and ``tempco``
       decks with EN held low, and ``tests/bench_startup.test`` the
       ``startup`` deck, and expects those figures. ``tests/search.test``
       runs the search on a stand-in clock that never runs. The open mirror
       drain fault waits for the layout of ``bias_trim``.
   * - R6
     - ``.ic`` on inner nets cannot be reached under a layout fault.
     - medium
     - Every transient starts from EN rising. A, B, AN and BN are ports of
       ``osc_core`` and nets of the top cell.
     - The ``clock``, ``lowv`` and ``tempco`` decks start every transient
       from EN rising and use no ``.ic``. The ``startup`` deck holds A, B, AN
       and BN at its operating point without ``uic``, which the sign-off tool
       says reaches every piece of an extracted net. The layout fault runs
       are not built yet.
   * - R7
     - Tying the TRIM[4] pin to a rail loops two ideal sources, and the run
       stops on a singular matrix.
     - medium
     - The bit-4 patch shorts the internal enable ``TB4`` behind the input
       inverter in ``bias_trim``.
     - Fault ``trim_bit4_on`` ties the gate of the bit-4 leg switch ``MS4``
       to VSS behind ``XI4``. In the sign-off run with the sizes centred on
       the extracted core, the clock bench trimmed to its lowest code at
       10.22 MHz and row a failed, so it is caught. The typical corner's own
       best code is 13 there (14 predicted by ``squirl check``), one code
       below the last at which the fault is caught.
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
     - The ``startup`` bench (see S2). Earlier runs outside CI on the
       schematic showed that the detector never asserted CLR in normal
       operation at the five corners, -40 and 125 C, 1.62 and 1.98 V.
   * - R9
     - Trimmed at 1.8 V and measured at 1.62 V, only about 70% of samples land
       within 1%.
     - high
     - Row e is the yield at 1.62 V with each sample's own code. The
       low-voltage bench trims at its own condition.
     - The ``lowv`` bench trims each mismatch sample at ss, 27 C, 1.62 V and
       prints ``trimmed_ok``. Row e in the sign-off run with the sizes centred
       on the extracted core: 40 of 40 samples on ``latch_osc`` with its
       ``osc_core`` extracted. In ``make yield500`` the bench also prints the
       error at 1.62 V with the code trimmed at 1.8 V (``error_1v8_pct``).
       ``make yield500`` on the same view: 500 of 500 samples within 1% with
       their own code (Wilson 95% lower bound 0.992), and only 34.0% with
       the code trimmed at 1.8 V, fewer than the review's estimate of about
       70%.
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
     - The CI log prints the whole signoff time, and ``squirl times`` prints
       the wall time of every bench point of that run, which bounds its CPU
       time from above because each run is one ngspice thread. In the
       sign-off run of this commit on 8 shared cores the longest point took
       33 s (a ``lowv`` sample) and the mean ``clock`` point 18 s. A ``lowv``
       sample alone took 25 s of CPU. A dead clock costs a short run at each
       code that the search steps through.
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
     - The ``startup`` bench runs a supply ramp with EN high and a forced
       and released both-low state at every corner, and prints
       ``powerup_ok`` and ``release_ok``. Both are 1 at the six corners of
       the sign-off run on the schematic. They are rows of our own
       configuration, printed only until ``latch_osc`` is laid out, because
       a binding row fails while the block has no layout.
       ``tests/bench_startup.test`` applies ``tests/faults/detector_off.patch``
       (the detector tied inactive) to a copy and expects ``release_ok = 0``.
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

Third review
------------

The third review placed the extracted ``osc_core`` in the schematic of
``latch_osc``, ran the clock deck at fixed codes and with its search, and
ran fresh mismatch samples at both ends of the trim range. The figures in
the last column are from the sign-off run of the commit that re-centred the
trim, where ``latch_osc`` is simulated with its ``osc_core`` extracted
(``make mixed``), and from the runs named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - T1
     - The trim was centred with 11 fF of modelled wiring on each timing node
       and none elsewhere. With the extracted core the typical corner trims
       to code 30 where Squirl predicted 14, and ss cannot reach 10 MHz at
       1.62 V, so rows b and e fail once the block is laid out.
     - high
     - Squirl draws and extracts ``osc_core`` for every set of sizes that it
       tries and takes ``C_eff``, ``t_d`` and the charging current from the
       block with that extraction. The wiring allowance is gone. Two passes
       of ``make size`` and ``make trim`` converged (``doc/sizing.md``).
     - ``make core-extracted`` trims tt to code 13 at 9.997 MHz and
       ``squirl check`` predicts code 14. Row b gave 9.784 to 10.207 MHz and
       row e 40 of 40 samples on ``latch_osc`` with its ``osc_core``
       extracted. ``tests/prediction.test`` compares the layout view with the
       clock bench of the same extraction, and ``tests/extraction.test``
       draws and extracts the core at the committed sizes.
   * - T2
     - The range rule was shown only by arithmetic. On the schematic, 1 of 24
       mismatch samples at ff, 1.8 V with IREF at 2.1 uA trimmed to within 1%.
     - high
     - Rows of our own at both extremes: mismatch samples at ff, 1.8 V with
       IREF at 2.1 uA and at ss, 1.62 V with 1.9 uA, each with a run without
       mismatch and IREF moved by the 3-sigma spread in current. ss is the
       slowest corner at 1.8 V in Squirl's sweep, so no other slow extreme
       is run.
     - Rows ``trim_fast`` and ``trim_slow``, 8 of 8 samples each, and
       ``trim_fast_3sigma`` and ``trim_slow_3sigma`` met in the sign-off run.
       ``make trim-extremes`` runs 40 samples at each extreme
       (``doc/runs/trim_extremes.txt``). The runs without mismatch are
       printed only until the block is laid out.
   * - T3
     - The range need was counted in frequency, but the trim moves only the
       ramp, so a frequency error needs about 1.1 times as much current.
     - high
     - ``squirl trim`` fits ``T_half = a / Ic + t_d`` through core transients
       at codes 0 and 31 of each case and counts the 3-sigma mismatch in
       current with ``T_half / (T_half - t_d)``. It chose N0 = 104, above the
       90 to 100 that the review estimated, because the fitted delay (2.6 to
       3.1 ns) is smaller than the delay that the core deck measures.
     - ``tests/trim.test`` holds the fit against a known law in both orders,
       equal currents and a half period that rises with the current, and
       the current gain of a 5 ns delay against its closed form (1.25).
   * - T4
     - The mirror fingers of the committed sizing take 3266 um2 of the
       3000 um2 of row f.
     - high
     - Drawn area as a bound in Squirl's mirror sizing, a quarter-size
       diode, N0 near 92, one finger geometry for diode, base and legs.
     - The bound is built: ``squirl mirrors`` reads the drawn area of every
       row from a table of the kit's fingers and exits 1 where no sizing
       meets both the sigma target and the bound. Four recorded attempts
       (``doc/sizing.md``, section Mirror area) find none: every sizing
       within 1000 um2 for ``bias_trim`` reads 2.1 to 2.5% as
       ``sigma_tt``, and the least mirror area at 1% is about 2180 um2.
       ``bias_trim`` is drawn at the committed units, and row f stands on
       ``signoff/pending`` with the drawn areas.
   * - T5
     - With EN high while VDD ramps, CS is coupled below ground while both
       steering switches are off, down to -1.63 V with the extracted core.
     - high
     - A path that holds CS while the bias settles, and rows ``cs_low`` and
       ``cs_high`` on the start-up bench.
     - ``bias_trim`` holds CS to VSS through MHC until a replica of the
       mirror conducts. Rows ``cs_low`` and ``cs_high`` hold at the six
       corners (lowest CS -0.0075 V, ``signoff sim`` of the start-up bench
       with ``osc_core`` extracted), and ``doc/runs/cs_ramp.txt`` gives
       -0.076 V at worst over 60 runs with 1 and 10 us ramps.
       ``tests/bench_startup.test`` shows CS below -0.3 V with the hold
       tied off.
   * - T6
     - A layout-based model compared with the schematic fails a correct tool
       (about 21% apart in charging current), and the doubled-capacitance
       fault then catches nothing.
     - high
     - Each prediction is compared with the bench of the view its terms came
       from, at codes 0 and 31 and the predicted code.
     - ``squirl check`` against the clock bench with the same extracted
       core: within 1.6% in frequency and 0.4% in current at codes 0, 14
       and 31. The sign-off fault ``double_model_cap`` is caught
       (``prediction off by more than 10%``).
   * - T7
     - The sign-off has about 200 bench points, the own tests took
       27 CPU-minutes, and a search cut to two transients can report a code
       0.8% from the best.
     - medium
     - The budget is the sum of every row's points times their measured CPU,
       and the search keeps its check of both neighbours.
     - Every searching bench starts from the typical code of the sizes file
       with Squirl's frequency step there (``search_start.spice``, written by
       ``make apply``) and still walks until the target lies between two
       codes that were run. The clock bench at tt takes two transients where
       the two probes took four. ``tests/search.test`` runs every stand-in
       law in both modes. The CI log prints the time of ``signoff run`` and
       ``squirl times`` the wall time of each point. The own tests are still
       above the 10 CPU-minutes that the review asked for (README, section
       Results).

Later findings
--------------

Findings against the built block, each with its run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - V1
     - Merged fingers were modelled as wide devices, hiding a row b miss at
       fs, 125 C, where off legs leaked into CS.
     - high
     - Fingers keep their width. Leg switches at L 0.35 um.
     - ``squirl reduce-check`` at tt and fs, row b.
   * - V2
     - MHR of the CS hold lost to MHN in a few parts per thousand at ss and
       sf, -40 C, 1.62 V, leaving no clock.
     - high
     - MHR as four 0.42/1 um fingers.
     - Row ``start_cold``, ``make start-cold`` (400 samples).
