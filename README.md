# Squirl and the latch oscillator

Squirl is a sizing tool written in Tcl. We prove it on `latch_osc`, the
latch-based relaxation oscillator of the thesis *Process, Voltage and
Temperature Compensated Oscillator for Phase Change Memories* (sections 3.2
and 3.3.2), rebuilt on SKY130 with the 1.8 V devices `nfet_01v8` and
`pfet_01v8`. The block gives a trimmed 10 MHz clock for the timing of
non-volatile memory write pulses. A crystal oscillator on the same chip
calibrates it later through the 5-bit trim word.

## The block

| pin | dir | description |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V, nominal 1.8 V |
| VSS | supply | ground and substrate |
| IREF | in | 2 uA reference current into the pin, which must be held at 2 uA over temperature and supply because the frequency follows it (datasheet, Reference current) |
| EN | in | high runs the clock; low stops it, discharges both timing nodes and resets the divider |
| TRIM[4:0] | in | binary trim word, TRIM[4] the most significant bit, static in operation |
| CLK | out | 10 MHz clock after a divide-by-2, low while EN is low |

A cross-coupled NMOS latch with current-source pull-ups drives two timing
nodes. One charging source, trimmed by `Ic = Iu * (N0 + code)`, always
conducts and is steered by a complementary PMOS pair to the node that ramps.
When the ramp reaches the trip voltage of its comparison device, the latch
flips and the other node takes over. Each half period of the core is
`C_eff * V_trip / Ic` plus the latch delay, so the core runs at 20 MHz and a
master-slave flip-flop of our own divides it to 10 MHz with a duty cycle that
does not depend on the balance of the two halves. A both-low detector clears
the one stable wrong state of the latch (A and B both low).

The schematics are in `xschem/`, with the cell hierarchy below.

| cell | contents | layout |
|---|---|---|
| `latch_osc` | the whole block: the three cells, an n-well ring on VDD round `bias_trim` and a p-tap ring on VSS round everything | `layout/latch_osc.tcl`, 5998.9 um2 (`signoff run signoff/latch_osc.toml --only drc,lvs,pex`) |
| `osc_core` | latch, pull-ups, comparison devices, timing capacitors, steering pair, discharge switches, both-low detector, clear logic | `layout/osc_core.tcl` |
| `bias_trim` | reference diode, mirrors, charging source, trim legs with switches scaled to their legs, their input inverters, and the hold that keeps CS at VSS until the mirror conducts | `layout/bias_trim.tcl`, 3358.5 um2 (`signoff run signoff/latch_osc.toml --only drc,lvs,pex`) |
| `div2` | EN inverter, divide-by-2 master-slave flip-flop reset by EN low, and the two-stage CLK buffer for the 50 fF load | `layout/div2.tcl`, 117.02 um2 (`signoff run signoff/latch_osc.toml --only drc,lvs,pex`) |

Squirl sizes the comparison devices, the timing capacitors, the trim and
the mirrors from ngspice runs of the block, writes
`design/latch_osc.sizes.tcl`, and copies the sizes into the schematics
(`make apply`). The layout generators of `osc_core` and `bias_trim` read
the same file. The matched mirrors of `bias_trim` are drawn as arrays of
unit fingers with a dummy finger at each end of every row, and
`layout/bias_trim_plan.tcl` plans those rows for both the generator and
`make apply`, which writes the dummies into the schematic as `MDP` and
`MDN`.

Every wire of CS over the PMOS array lies over the mirror gate PC. The CS
islands therefore connect over the gate on their left, while the PC
islands of the same slot connect over the gate on their right, and a CS
bus runs next to the gate edge, 2 um from any other bus. CS leaves the
array on metal4 over the tap above it and drops at the right edge to the
hold, which sits in the side column beside the trim inverters.
`signoff extract signoff/latch_osc.toml bias_trim` gives 33.5 fF of
wiring on CS, 16.5 fF of it to PC (the sum of the capacitors on CS in
`build/extracted/bias_trim.spice`). The layout before the hold, with CS
on metal3 along the bottom of the array, gave 47.3 fF, 29.5 fF of it to
PC, against its own schematic.

Every sizing run draws and extracts `osc_core` at the sizes it tries, so the
model terms come from the layout view (`osc_core` extracted, `bias_trim`
and `div2` still schematic in it; see `doc/sizing.md` for what that leaves
out). `doc/sizing.md` gives the model, the passes of
the sizing loop and what the runs found.

`layout/latch_osc.tcl` places `bias_trim`, `osc_core` and `div2` in one
row, in that order, each in its own coordinates. An n-well ring on VDD
surrounds `bias_trim`, whose PMOS array it encloses, and its well joins the
well of that array on three sides. A p-tap ring on VSS surrounds the
whole block. Both rings carry tap, contacts, local interconnect and
metal1 all round, so every signal crosses them in metal2 or above.
Horizontal runs between the cells are in metal3 and vertical runs in
metal4, except CS, which stays in metal4 to join the metal4 of
`bias_trim`. The ports leave at the bottom edge (IREF and TRIM[4:0] in
metal2, EN and CLK in metal4), VDD is labelled on the n-well ring and VSS
on the p-tap ring. A, B, AN, BN, CS, PBIAS and ABUF are labelled in the
top cell, so that the benches can probe them in the flat extracted
netlist. `layout/check_guard_ring.py` reads the GDS and checks both rings
(see `doc/testbenches.md`, Guard ring check).

signoff extracts `latch_osc` with wire resistance and simulates
`build/reduced/latch_osc.spice` (`make reduced`): Magic's RC netlist of the
block, which signoff's pex writes, with the resistors of the supply and of
the matched arrays collapsed by `squirl reduce` and the fingers of each
array merged into one device that keeps the drawn finger width and
repeats it with `m`. It keeps the RC of every signal net. A point of the
`fixed` bench takes about 10 s on it against about 880 s on Magic's
netlist, and it runs the clock 0.24% faster at tt and 0.18% faster at fs
at a fixed code. `squirl reduce-check` holds its supply currents at DC
to Magic's netlist at tt and fs in `make test` (testbench notes, Reduced
RC netlist).

## Views

`views/latch_osc.lef` is the LEF abstract of the block for placement and
routing at the chip level. `layout/latch_osc_lef.tcl` writes it with
Magic's `lef write -hide` from the built layout (`make lef`, into
`build/views/latch_osc.lef`), and signoff's rebuilt check fails if the
committed file differs from that one by a byte. Two runs of `lef write` in
one session, and a run after the layout was rebuilt from an empty
`build/layout`, gave byte-identical files. The macro is CLASS BLOCK,
231.35 by 25.93 um: the outline of the layout grown by the 0.125 um of p+
implant that the GDS carries past the p-tap ring, so it covers the whole
GDS and the 5998.9 um2 that signoff's lvs gives as its area. The signal
pins therefore start 0.125 um inside its bottom edge. On li1 to metal4 every
shape that is not a pin lies under one obstruction per layer, cut back
round each pin by the metal spacing.

| pin | direction | use | layer | shape |
|---|---|---|---|---|
| VDD | INOUT | POWER | met1 | top side of the n-well ring, 161.0 um long |
| VSS | INOUT | GROUND | met1 | top side of the p-tap ring, 230.3 um long |
| IREF | INOUT | ANALOG | met2 | wire from the bottom edge |
| EN | INPUT | SIGNAL | met4 | wire from the bottom edge |
| TRIM[4:0] | INPUT | SIGNAL | met2 | wires from the bottom edge, TRIM[0] on the left |
| CLK | OUTPUT | SIGNAL | met4 | wire from the bottom edge |

No obstruction lies over the two supply pins on metal2 to metal4, so
either can be strapped from above. The direction and use come from the
port labels that `layout/latch_osc.tcl` draws. The supply labels cover their
whole ring side, because `lef write -hide` makes a pin of a label's own
area where the metal under it is broken by contacts. Magic shrinks a label
that spans more than one piece of its metal, so the generator reads every
port label back from the saved cell and fails if one has moved.

`squirl views` checks that the pins of `xschem/latch_osc.sym`, through
which every testbench instantiates the block, are the ports of
`.subckt latch_osc` in the same order (xschem wires an instance by that
order), and that the LEF has exactly those pins with the same directions
(`make check-views`, and `tests/views.test` in `make test`).
`signoff run signoff/latch_osc.toml --only lef,rebuilt` passed on this
commit with 10 pins, no metal outside a pin or an obstruction, and the
committed LEF equal to the rebuilt one.

## Set-up

The project runs on the chip machine image, which carries xschem, Magic,
netgen, ngspice, the sky130A PDK under `$PDK_ROOT` and the sign-off command
`signoff`. The project needs `signoff`, and only a run whose last line is
SIGNOFF PASS is signed off.

    make          # netlists and layout from source, then signoff run
    make test     # guard ring check, Verilog bench, Tcl tests, then signoff run and the open list
    make test-long  # the tests that CI leaves out for time

Squirl runs with `tclsh squirl/squirl.tcl COMMAND`, or through make:

| target | does |
|---|---|
| `make size` | sizes the comparison devices and timing capacitors on the layout view, writes the sizes file |
| `make trim` | sizes N0 and the unit current from the spread of the trim conditions, on the layout view |
| `make mismatch` | frequency sigma at tt and each device group's share |
| `make mirrors` | sizes the mirror units for the mismatch target within the drawn-area bound, or exits 1 where none meets both |
| `make apply` | writes the sizes into `xschem/osc_core.sch` and `xschem/bias_trim.sch` (with the dummies of the `bias_trim` rows), the typical code into `xschem/tb_fixed.sch`, and the search start into `xschem/spice/search_start.spice` |
| `make mirror-area` | footprint of the charging and reference mirror fingers from the kit's generator |
| `make finger-area` | `squirl/finger_area.tcl`, the drawn area of one finger over a grid of W and L from the kit's generator, which `make mirrors` and `squirl area` read |
| `make predict` | prints the predicted frequency, TC, supply current and best code |
| `make tcsweep` | frequency TC of the core against the comparison device's L |
| `make check-prediction` | prediction against the clock bench with the same extracted `osc_core`, at fixed codes |
| `make reduced` | `build/reduced/latch_osc.spice`, the reduced RC netlist that signoff simulates for `latch_osc` |
| `make guard-ring` | the KLayout check of the p-tap ring round the block and the n-well ring round `bias_trim` |
| `make lef` | `build/views/latch_osc.lef`, the LEF abstract of the block from its layout |
| `make check-views` | the pins of the block symbol against its netlist and the committed LEF |
| `make mixed` | `build/mixed/latch_osc.spice`, the schematic of `latch_osc` with each cell's own extraction (capacitance only), for Squirl's layout loop |
| `make core-extracted` | the searching clock bench at tt on that netlist |
| `make start-cold` | row `start_cold` with 400 samples at each of its corners, saved in `doc/runs/start_cold.txt` |
| `make trim-extremes` | rows `trim_fast` and `trim_slow` with 40 samples each, saved in `doc/runs/trim_extremes.txt` |
| `make characterise` | the Tcl driver: `tempco`, `supply`, `iref` and `trimcode` at the five corners and `clock` at tt, and the jitter runs at tt, ss and ff, all on the netlist that signoff simulates, saved in `doc/runs/` |
| `make jitter` | the jitter runs of the driver alone |
| `make datasheet` | writes `doc/datasheet.md` and its plots from `doc/runs/` and the last sign-off run |
| `make yield500` | the `lowv` bench on 500 mismatch samples, with the yield and its 95% bounds |
| `make model` | `build/views/latch_osc.v`, the behavioural Verilog model from the saved trim code and clock runs (`doc/views.md`) |
| `make test-verilog` | the Icarus Verilog bench of the committed model |
| `make model-check` | the `fixed` bench at code 8 against the model, saved in `doc/runs/model_check.txt` |
| `make crossings` | the clock and start-up benches at the corner crossings that the rows leave out, the kit's passive corners and bounds of the wiring, saved in `doc/runs/crossings.txt` and written out as `doc/crossings.md`; not run in CI |

Squirl runs as many ngspice processes as `nproc` gives, one thread each;
`SQUIRL_JOBS` sets another number.

`.ci/run` installs what a fresh machine lacks and calls `make test`.

## Testbenches

| bench | figures | rows |
|---|---|---|
| `clock` | frequency, duty cycle, supply current and code, trimmed at 27 C and 1.8 V for the run's process | a, b, c, d, spread to 150 C |
| `fixed` | frequency at the typical code of the sizes file, no search | `sigma_tt` (our own) |
| `lowv` | `trimmed_ok` of a mismatch sample trimmed at ss, 27 C, 1.62 V | e |
| `trim` | the `lowv` deck at the trim extremes, IREF set by the row | `trim_fast`, `trim_slow` (our own) |
| `tempco` | box TC over -40 to 125 C, trimmed at 27 C | TC (stretch) |
| `startup` | start-up time, power-up with EN high, release of the both-low state, lowest CS voltage and highest CS voltage above the supply | start-up (stretch), our own gates, `cs_low` and `cs_high` (our own) |
| `cold` | `start_ok` of a mismatch sample after a power-up with EN high at ss and sf, -40 C, 1.62 V | `start_cold` (our own) |
| `supply`, `iref`, `trimcode` | sweeps at the five corners | none, `doc/datasheet.md` |
| `jitter` | rms period and cycle-to-cycle jitter from noise sources sized by `.noise`, with a hand figure | none, own characterisation |

The benches that trim search the code as a tester would, from the typical
corner's code with Squirl's frequency step there, and every bench prints
failing figures (frequency 0, code -1) when the clock stops.
`doc/testbenches.md` describes them.

## Results

Figures of the `signoff run signoff/latch_osc.toml` that `.ci/run` ran on
a clean clone of d193213, pinned to 2 cores with an empty HOME (signoff
1.6c, 2026-12-26 00:22 UTC, spec part). That commit differs from this one
only in documents, the sign-off fixture and the start-up delay of the
Verilog model. Every row is judged on the RC-extracted block, reduced as
`make reduced` writes it, with every array at its drawn finger width.

| check or row | result |
|---|---|
| drc, lvs, pex of `latch_osc` | pass, 5998.9 um2, 113 devices match, 1009 fF and 295 resistors of wiring in the reduced netlist |
| drc, lvs, pex of `osc_core` | pass, 781.8 um2, 129.2 fF of wiring |
| drc, lvs, pex of `bias_trim` | pass, 3358.5 um2, 722.8 fF of wiring |
| drc, lvs, pex of `div2` | pass, 117.0 um2, 37.3 fF of wiring |
| lef, rebuilt | pass: the LEF's 10 pins on their own nets' metal and no metal outside a pin or an obstruction; `views/latch_osc.lef` and `views/latch_osc.v` equal the rebuilt ones |
| guard ring check | pass, p-tap ring round 455 gates, n-well ring round the 328 PMOS gates of `bias_trim`, at most 0.37 um between contacts |
| a) frequency at tt, 27 C, 1.8 V | 9.962 MHz (searched code 14) |
| b) spread, each corner's own code, -40 to 125 C, 1.62 to 1.98 V | 9.819 to 10.153 MHz, the lowest at sf, -40 C, 1.62 V and the highest at fs, 125 C, 1.98 V |
| c) supply current at tt, 1.8 V | 33.0 uA |
| d) duty cycle | 49.9 to 50.0% |
| e) yield at ss, 1.62 V, own code | 40 of 40 samples |
| f) area | missed: 5998.9 um2 against 3000; the cells draw 4257.3 um2 of it, and no mirror sizing holds `bias_trim` at 1000 um2 with `sigma_tt` at 1% (`doc/sizing.md`, section Mirror area) |
| `sigma_tt` (our own) | 0.89% in 24 samples at tt, code 14 fixed |
| `trim_fast`, `trim_slow` (our own) | 8 of 8 samples each; the runs without mismatch at 2.1704 and 1.8351 uA also trim |
| `start_cold` (our own) | 4 of 4 samples start at each of ss and sf, -40 C, 1.62 V; `make start-cold` started 400 of 400 at each (`doc/runs/start_cold.txt`) |
| `cs_low`, `cs_high` (our own) | lowest CS -0.0042 V (ss, 1.62 V), highest CS above the supply 0 V, at the six corners |
| power-up with EN high, release of both-low (our own rows) | 1 at all six corners |
| TC at tt (stretch) | 44.6 ppm/C |
| spread to 150 C (stretch) | missed: 10.234 MHz at fs, 150 C, 1.8 V (limit 10.2) |
| start-up time (stretch) | 0.028 to 0.030 us |

| fault | result |
|---|---|
| `half_timing_cap` | caught: 13.37 MHz at tt with the best code |
| `double_comparison_w` | caught: 3 of 45 points outside row b, the lowest 9.585 MHz at ss, -40 C, 1.62 V |
| `trim_bit4_on` | caught: 10.111 MHz at tt with the best code, against 10.1 |
| `open_mirror_drain` | caught by LVS (CS split in two). The clock on the opened layout is checked by `tests/open_drain.test`, which finds no oscillation, because signoff refuses a reduced netlist that does not match the schematic |
| `no_guard_ring` | caught: the guard ring check fails ("p-tap ring leaves 407 of 455 gates outside its hole") |
| `double_model_cap` | caught: `squirl check` fails on the patched copy and passes on a clean one |

At tt, codes 14 and 15 lie almost equally near 10 MHz (9.962 and 10.040
MHz), so another extraction of the same layout can take code 15 for
row a. The bit-4 fault is caught by 0.11%, because code 16 is the lowest
that the fault leaves. `sigma_tt` read 0.57% on the netlist that
merged each array into one wide device, 0.83% on the netlist with the
drawn finger widths before the leg switches and MHR changed, and 0.89%
here. The kit scales the nfet's mismatch term with the instance W as it
does the corner term, which we take to be the cause of the first step
but have not separated.

`.ci/run` on that clean clone was green in 49.7 min of wall time and
79.8 min of CPU (ci line of its log: 2981 s real, 4785 s user, 67 s
system). The install and the build took about 2 min, the own tests
5.9 min and 8.4 CPU-min (543 passed, the listed misses reported), and
`signoff run` 42.3 min and 69.0 CPU-min, 18.4 min of it in the faults.
`signoff run` is over its 40 min and the own tests over their 5 min of
the CI budget, and the whole run leaves 10 min of the hour.
`squirl times` gave a mean wall time of 19.9 s for a `clock` point,
7.3 s for a `fixed` sample, 15.4 s for a `lowv` sample, 17.0 s for a
`trim` point, 21.6 s for a `cold` sample, 52.8 s for a `startup` point
and 42 s for `tempco`.

To fit CI, the search runs of the trim measure three CLK periods and stop
at 560 ns, and the other clock runs measure five and stop at 800 ns, where
every run used to stop at 900 ns (`doc/testbenches.md`, One clock run).
CI leaves four groups of tests to `make test-long`: the quadrature check
of the mismatch shares at 24 samples (`mismatch-5.2`) and its listed miss
at 8 samples (`mismatch-5.1`), the frequency TC across L
(`prediction-2.1`, the same runs as `make tcsweep`), the rerun of
`squirl size` against the committed sizes file (`prediction-3.1`, about
8 CPU-min), and the dead-clock runs of the `supply`, `iref` and
`trimcode` sweeps, which no row reads. The dead-clock runs of the benches
that rows read and the Pelgrom check of the mismatch shares stay in CI.

`make predict` and `make check-prediction` on the committed sizes give
the figures below. These Squirl runs, and Squirl's trim and mismatch
figures after them, were made before the reduction kept the drawn finger
widths and before the leg switches and the CS hold changed, and have not
been run again since. The trim extremes are signoff's runs of this layout.

| view | best code | frequency | supply current | TC (box, -40 to 125 C) |
|---|---|---|---|---|
| layout (`osc_core` extracted) | 14 | 9.998 MHz | 31.5 uA | 21.6 ppm/C |
| schematic | 14 | 11.96 MHz | 29.4 uA | 117.1 ppm/C |

| code | predicted | clock bench, same extracted core | predicted | clock bench |
|---|---|---|---|---|
| 0 | 9.000 MHz | 9.008 MHz | 30.11 uA | 30.23 uA |
| 14 | 9.998 MHz | 10.072 MHz | 31.49 uA | 31.54 uA |
| 31 | 11.157 MHz | 11.333 MHz | 33.11 uA | 33.03 uA |

The clock bench with its search trims the same netlist to code 13
(`make core-extracted`), one code from Squirl's prediction.

Squirl's trim and mismatch figures (`make trim`, `make mismatch`) and the
trim extremes (`make trim-extremes`):

| figure | value |
|---|---|
| frequency sigma at tt, code fixed, Squirl's device groups on the schematic, 48 samples | 0.56% |
| N0 and unit current | 104 units, 38.1 nA |
| trim range, with one code to spare at each end | 1.274 in required current |
| largest step | 0.87% |
| best code: tt, ss, ff, sf, fs, ss at 1.62 V | 14, 17, 10, 12, 15, 19 |
| fast extreme, ff, 1.8 V, IREF 2.1 uA, 40 samples | 40 within 1% (9.965 to 10.040 MHz, codes 3 to 7) |
| fast extreme without mismatch, IREF 2.1704 uA | within 1% (10.007 MHz, code 2) |
| slow extreme, ss, 1.62 V, IREF 1.9 uA, 40 samples | 40 within 1% (9.967 to 10.033 MHz, codes 24 to 29) |
| slow extreme without mismatch, IREF 1.8351 uA | within 1% (9.995 MHz, code 31, with no code to spare) |

The comparison devices are W = 7.95 um, L = 1 um (two fingers), and the
timing capacitors four units of W = 3.04 um, L = 2 um on each node.
`doc/sizing.md` gives the runs behind these figures. `make trim-extremes`
took 827 s of wall time and 1382 s of CPU on 2 workers beside other runs
(2026-12-25 23:47 UTC, `doc/runs/trim_extremes.txt`). On the netlist with
the drawn finger widths the slow extreme without mismatch needs code 31,
so the range keeps no spare code at its slow end, as the plan asks.

## Period jitter

The jitter bench (`squirl jitter`, or the jitter runs of `make
characterise`) runs at 27 C, 1.8 V, each corner trimmed to its own code.
It runs 200 CLK periods with noise sources sized from `.noise` of the
charging source (with its mirror chain) and of the comparison devices,
drawn with seed 1. `doc/testbenches.md` gives the method. The noise
sources sit in series with named devices of the schematic, so the bench
runs on the schematic of `latch_osc`, not on the netlist with the
extracted core. With the sizes centred for the layout, the schematic runs
fast and every corner trims to code 0, so these figures are of a clock
5 to 9% above 10 MHz. Figures of the `make characterise` run saved in
`doc/runs/jitter.txt` (2026-12-25 22:41 UTC):

| corner | code | frequency | rms period jitter | cycle-to-cycle (rms) | hand figure | periods, shortest to longest |
|---|---|---|---|---|---|---|
| tt | 0 | 10.659 MHz | 72.0 ps | 82.8 ps | 82.3 ps | 93.618 to 94.004 ns |
| ss | 0 | 10.443 MHz | 71.9 ps | 80.0 ps | 78.8 ps | 95.579 to 95.992 ns |
| ff | 0 | 10.873 MHz | 78.7 ps | 91.9 ps | 85.0 ps | 91.746 to 92.221 ns |

- Silent sources: the same run at tt with every gain at zero gives 7.3 ps
  rms. That is the bench's own numerical floor.
- Hand figure at tt: 44.4 ps from the white floor of the charging source
  (0.66e-24 A^2/Hz, 3.95 uA, four ramps) and 69.3 ps from its mirror chain
  (3.84e-24 A^2/Hz below 1.41 MHz). The hand figure leaves out the
  comparison devices.
- The short form in `make test` runs 30 periods at tt with the code of the
  sizes file, on the schematic.

## Low-voltage yield

`make yield500` runs the `lowv` bench on 500 mismatch samples at ss, 27 C,
1.62 V with seeds 1 to 500 (`signoff sim ... --samples 500 --at
datasheet=1`), so its first 40 samples are those of the sign-off run, and
`squirl yield` tallies them. With `datasheet=1` each sample also searches
its code at 1.8 V and prints the error at 1.62 V with that code. The run on
the reduced RC netlist of the whole block (2026-12-26 00:15 UTC, its
`signoff sim` with `-j 5` beside other runs):

| figure | value |
|---|---|
| samples within 1% of 10 MHz with their own code | 500 of 500 (9.963 to 10.038 MHz, codes 17 to 24) |
| yield, 95% Wilson interval | 1.000, 0.992 to 1.000 |
| samples within 1% at 1.62 V with the code trimmed at 1.8 V | 46.4% (errors -1.47 to -0.56%) |
| time on 5 workers | 64.7 min wall, 289 min of CPU, 38.5 s wall a sample |

The yield target is not in CI. `make yield500` saves every sample in
`doc/runs/yield500.txt` for the datasheet.

## Datasheet

`doc/datasheet.md` gives every bench's figures with the run that made
each. It holds the specification rows with their limits, the tables over
temperature, supply, reference current and trim code at the five corners,
the jitter and the 500-sample yield. Its plots are in `doc/datasheet/`. It
is generated from the sign-off run and the saved runs in `doc/runs/`. To
rebuild it:

    make characterise   # Tcl driver: saves doc/runs/*.txt
    make yield500       # saves doc/runs/yield500.txt
    make signoff        # or make test
    make datasheet      # doc/datasheet.md and doc/datasheet/*.png

| step | time on this machine |
|---|---|
| `make characterise` | 1013 s of wall time, 2982 s of CPU, on 3 workers beside other runs (2026-12-25 22:41 UTC), on the reduced RC netlist of the whole block |
| `make yield500` | 64.7 min of wall time on 5 workers beside other runs, 289 min of CPU (2026-12-26 00:15 UTC, its signoff sim run with -j 5), on the reduced RC netlist of the whole block |
| `signoff run` | 42.3 min on 2 cores, in CI |
| `make datasheet` | a few seconds, with gnuplot |

`make test` writes the datasheet again after its sign-off run. The CI log
line that starts with `datasheet:` says which tool made its tables. The
driver's clock at tt must agree with signoff's row a within 0.1%, or the
datasheet is not written, because the saved runs no longer match the
design. Two extractions of one layout read up to some 300 ppm apart.
Where the driver's trim code table puts two neighbouring codes equally
near 10 MHz within 0.1%, as codes 14 and 15 are at tt, row a may take
the other one, and is then compared with the table at that code.

CACE 2.13.0 runs from a venv under `build/` (`make cace-venv`, pinned,
from PyPI, 16 s to install). `cace/latch_osc.yaml` describes every bench.
CACE's template of a bench is the project's own testbench, which `squirl
cace-template` writes into `build/cace/templates/` with two changes. The
MODELS block takes the corner from CACE (`.lib
CACE{PDK_ROOT}/CACE{PDK}/libs.tech/combined/sky130.lib.spice CACE{corner}`)
and includes CACE's DUT netlist, and the lines in `cace/templates/` (supply,
temperature, reference current and the data file) are added as a block of
their own. CACE makes the symbol of `latch_osc` a primitive, so the DUT
netlist is the only copy of the block in the deck, and a change to a bench
reaches CACE with the next `make`.

The targets run CACE with `--source rcx`. CACE's rcx netlist is a copy of
`build/reduced/latch_osc.spice` (`make cace-rcx`), made after the GDS, so
CACE takes it as up to date and simulates the netlist that signoff
simulates. It still extracts its own LVS netlist with Magic, in about a
second, which no bench uses. Every run has one ngspice thread (`set
num_threads=1` in CACE's init file), and `CACE_JOBS` (default 1) sets the
number of runs at once. What ran, in `doc/runs/`, every run on the
reduced RC netlist:

| target | parameter | points | outcome | time |
|---|---|---|---|---|
| `make cace-clock` | `clock_tt`, rows a, c, d | tt, 27 C, 1.8 V | ran and passed, 9.9620545 MHz, 49.95%, 32.99 uA, code 14 | 20 s on 1 job |
| `make cace-corners` | `clock_corners` | five corners, 27 C, 1.8 V | ran and passed, 9.962 to 10.008 MHz, below | 47 s on 3 jobs |
| `make cace-spread` | `clock_spread`, rows b, d | five corners, -40, 27 and 125 C, 1.62, 1.8 and 1.98 V | ran and passed, 9.819 MHz (sf, -40 C, 1.62 V) to 10.153 MHz (fs, 125 C, 1.98 V), duty cycle 49.88 to 50.05% | 430 s on 3 jobs, 1253 s of CPU |
| `make cace-tempco` | `tempco` | five corners, 1.8 V, -40, 0, 27, 85 and 125 C, trimmed at 27 C | ran, TC 35.4 (ff) to 112.3 ppm/°C (fs), the corners' own codes | 116 s on 3 jobs, 264 s of CPU |
| `make cace-supply` | `supply_sweep` | five corners, 27 C, 1.62 to 1.98 V in five steps, trimmed at 1.8 V | ran, 9.873 MHz (tt, 1.62 V) to 10.089 MHz (ss, 1.98 V), 31.17 to 37.44 uA | 120 s on 3 jobs, 263 s of CPU |
| `make cace-iref` | `iref_sweep` | five corners, 27 C, 1.8 V, IREF 1.9, 2.0 and 2.1 uA, trimmed at 2 uA | ran, 9.549 MHz (tt, 1.9 uA) to 10.423 MHz (ss, 2.1 uA) | 83 s on 3 jobs, 181 s of CPU |
| `make cace-trimcode` | `trimcode_sweep` | five corners, 27 C, 1.8 V, every code | ran, 8.644 MHz (ss, code 0) to 11.571 MHz (ff, code 31) | 583 s on 3 jobs, 1353 s of CPU |
| `make cace-startup` | `startup` | five corners, 27 C, 1.8 V, code 16 | ran, 27.93 ns (sf) to 29.60 ns (fs), power-up and release settle at every corner | 139 s on 3 jobs, 340 s of CPU |

Every run started on 2026-12-25 between 22:59 and 23:15 UTC, with
`CACE_JOBS=3`, beside other runs, on the extraction of the layout that
the Tcl driver's runs of 22:41 UTC simulated. On that one netlist CACE's
160 points of the trim code sweep lie within 0.48 ppm of the driver's, its
rounding. The datasheet compares every CACE point with the driver or with
signoff (section Tools).

`make cace-corners` (2026-12-25 22:59 UTC):

| corner | MHz | duty cycle | uA | code |
|---|---|---|---|---|
| tt | 9.9620545343 | 49.95% | 32.99 | 14 |
| ss | 10.007585750 | 49.96% | 32.45 | 19 |
| ff | 9.9719588517 | 49.97% | 33.96 | 10 |
| sf | 9.9759645760 | 49.91% | 32.75 | 11 |
| fs | 9.9926520698 | 49.97% | 33.00 | 17 |

CACE still does not run:

- the jitter bench, which needs Squirl to size its noise sources and
  place them inside the block before ngspice runs. CACE 2.13.0 has no
  tool that runs a command, so no template is written and the parameter
  stops with `Could not find template file`. The jitter table comes from
  the Tcl driver (`squirl characterise`, `make jitter`).
- the mismatch rows. Row e has a template (`.param MC_MM_SWITCH=1` and
  the seed from CACE's `iterations`) that has not been run, and `sigma_tt`
  and the trim extremes have no CACE parameter. These rows come from
  signoff, and the 500-sample yield from `make yield500`.
- the stretch row to 150 C (`clock_spread_150`, 60 points), which has a
  parameter that has not been run.

CACE is not run in CI. `make cace-clock` would add the 16 s install, which
needs PyPI, and 20 s of one core.

So the Tcl driver makes every table of the datasheet but the
specification, which comes from signoff.

Every row that is not met stands in `signoff/pending` with its reason.
Test cases that fail and are kept as listed misses are named in
`tests/misses.txt`; `make test` runs them apart and prints them, and they
do not fail CI.

## Repository

| folder | contents |
|---|---|
| `xschem/` | schematics, symbols, testbenches, and in `xschem/spice/` the control lines that the testbenches share |
| `layout/` | Magic Tcl generators of `osc_core`, `div2` and `bias_trim`, the row plan of the `bias_trim` arrays, the scripts that measure mirror fingers from the kit's generator, the guard ring check of the block's GDS (`check_guard_ring.py`), and the script that writes the block's LEF |
| `squirl/` | the Tcl package: ngspice runner, sweeps, sizing, prediction, schematic writer, and the generated finger table |
| `views/` | the LEF abstract of the block (written by `layout/latch_osc_lef.tcl`), and the behavioural Verilog model with the scripts that generate and check it |
| `design/` | sizing targets (`latch_osc.design.tcl`) and the generated sizes |
| `signoff/` | `latch_osc.toml`, the copied limits and the open list |
| `cace/` | CACE datasheet, the lines that CACE adds to each bench, and the make targets |
| `doc/` | design review table, sizing notes, testbench notes, the generated corner crossings study, the generated datasheet with its plots, in `doc/runs/` the saved characterisation runs, and in `doc/mirror_area/` the trial sizes and runs of the mirror-area study |
| `tests/` | Tcl tests, with inputs written here in `tests/cases/` and sign-off outputs in `tests/fixtures/` |
