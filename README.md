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
| IREF | in | 2 uA reference current into the pin |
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
| `latch_osc` | the whole block | not yet |
| `osc_core` | latch, pull-ups, comparison devices, timing capacitors, steering pair, discharge switches, both-low detector, clear logic | `layout/osc_core.tcl` |
| `bias_trim` | reference diode, mirrors, charging source, trim legs with switches scaled to their legs, and their input inverters | not yet |
| `div2` | divide-by-2 flip-flop with reset | not yet |

Squirl sizes the comparison devices, the timing capacitors, the trim and the
mirrors from ngspice runs of the block, writes
`design/latch_osc.sizes.tcl`, and copies the sizes into the schematics
(`make apply`). The layout generator of `osc_core` reads the same file.
`doc/sizing.md` gives the model and what the sizing runs found.

## Set-up

The project runs on the chip machine image, which carries xschem, Magic,
netgen, ngspice, the sky130A PDK under `$PDK_ROOT` and the sign-off command
`signoff`. The project needs `signoff`, and only a run whose last line is
SIGNOFF PASS is signed off.

    make          # netlists and layout from source, then signoff run
    make test     # Tcl tests, then signoff run and the open list

Squirl runs with `tclsh squirl/squirl.tcl COMMAND`, or through make:

| target | does |
|---|---|
| `make size` | sizes the comparison devices and timing capacitors, writes the sizes file |
| `make trim` | sizes N0 and the unit current from the spread of the trim conditions |
| `make mismatch` | frequency sigma at tt and each device group's share |
| `make mirrors` | sizes the mirror units for the mismatch target |
| `make apply` | writes the sizes into `xschem/osc_core.sch` and `xschem/bias_trim.sch` |
| `make mirror-area` | footprint of the charging and reference mirror fingers from the kit's generator |
| `make predict` | prints the predicted frequency, TC, supply current and best code |
| `make tcsweep` | frequency TC of the core against the comparison device's L |
| `make check-prediction` | prediction against the clock bench of the schematic at fixed codes |
| `make characterise` | the Tcl driver: `tempco`, `supply`, `iref` and `trimcode` at the five corners, `clock` at tt and the jitter runs, saved in `doc/runs/` |
| `make jitter` | the jitter runs of the driver alone |
| `make datasheet` | writes `doc/datasheet.md` and its plots from `doc/runs/` and the last sign-off run |
| `make yield500` | the `lowv` bench on 500 mismatch samples, with the yield and its 95% bounds |

Squirl runs as many ngspice processes as `nproc` gives, one thread each;
`SQUIRL_JOBS` sets another number.

`.ci/run` installs what a fresh machine lacks and calls `make test`.

## Testbenches

| bench | figures | rows |
|---|---|---|
| `clock` | frequency, duty cycle, supply current and code, trimmed at 27 C and 1.8 V for the run's process | a, b, c, d, spread to 150 C |
| `lowv` | `trimmed_ok` of a mismatch sample trimmed at ss, 27 C, 1.62 V | e |
| `tempco` | box TC over -40 to 125 C, trimmed at 27 C | TC (stretch) |
| `startup` | start-up time, power-up with EN high, release of the both-low state | start-up (stretch), our own gates |
| `supply`, `iref`, `trimcode` | sweeps at the five corners | none, `doc/datasheet.md` |
| `jitter` | rms period and cycle-to-cycle jitter from noise sources sized by `.noise`, with a hand figure | none, own characterisation |

The benches that trim search the code as a tester would, from two probe
codes, and every bench prints failing figures (frequency 0, code -1) when
the clock stops.
`doc/testbenches.md` describes them.

## Results

Figures of `signoff run signoff/latch_osc.toml` at the commit that wrote this
table (signoff 1.6c, run on 8 cores). The block is not laid out, so the rows
are judged on the schematic of `latch_osc`, which has none of the wiring
that Squirl sized the capacitors for and runs about 7% fast before trim.

| check or row | result |
|---|---|
| drc, lvs, pex of `osc_core` | pass, 772.9 um2 |
| a) frequency at tt, 27 C, 1.8 V | 9.969 MHz (searched code 5) |
| b) spread, each corner's own code, -40 to 125 C, 1.62 to 1.98 V | 9.825 to 10.157 MHz |
| c) supply current at tt, 1.8 V | 27.9 uA |
| d) duty cycle | 49.9 to 50.2% |
| e) yield at ss, 1.62 V, own code | 40 of 40 samples |
| f) area | not measured, block not laid out; `make mirror-area` gives 3266 um2 for the mirror fingers alone, so the present sizing cannot meet 3000 um2 |
| TC at tt (stretch) | 76.3 ppm/C |
| spread to 150 C (stretch) | missed: 10.291 MHz at fs, 150 C, 1.8 V (limit 10.2) |
| start-up time (stretch) | 0.025 to 0.026 us |
| power-up with EN high, release of both-low (our own rows) | 1 at all six corners |

| fault | result |
|---|---|
| `half_timing_cap` | caught: 15.11 MHz at tt with the best code (0) |
| `double_comparison_w` | caught: 2 of 45 points outside row b, the lowest 9.699 MHz at ss, -40 C, 1.62 V, 0.01% past the limit |
| `trim_bit4_on` | caught: 10.81 MHz at tt with the best code (0); the typical best code is 5 on the schematic, 14 predicted after layout |
| `double_model_cap` | caught: `squirl check` fails on the patched copy |

The whole run took 11.8 min of wall time and 56 min of CPU on 8 cores that
other runs shared. `squirl times` gave the wall time of each point, which
bounds its CPU time: a `clock` point 18.2 s on average (25 s at most), a
`lowv` sample 27.2 s (33 s), a `startup` point 27.3 s (29 s), the `tempco`
point 28 s. Alone on an idle machine, two `lowv` samples took 25 s of CPU
each.

`make predict` at the same commit gives:

| view | best code | frequency | supply current | TC (box, -40 to 125 C) |
|---|---|---|---|---|
| layout (11 fF on AN and BN) | 14 | 9.99 MHz | 28.2 uA | 36 ppm/C |
| schematic | 14 | 10.67 MHz | 28.6 uA | 77 ppm/C |

Squirl's trim and mismatch figures at the same commit (`make trim`,
`make mismatch`):

| figure | value |
|---|---|
| frequency sigma at tt, code fixed, Squirl's device groups, 48 samples | 0.57% |
| N0 and unit current | 112 units, 35.7 nA |
| trim range, with one code to spare at each end | 1.26 in required current |
| largest step | 0.79% |
| best code: tt, ss, ff, sf, fs, ss at 1.62 V | 14, 17, 10, 12, 15, 19 |

The comparison devices are W = 10.75 um, L = 1 um (four fingers), and the
timing capacitors four units of W = 3.49 um, L = 2 um on each node.
`doc/sizing.md` gives the runs behind these figures. The kit's own mismatch
was last run on the sizing before the trim switches were scaled (W =
11.55 um, N0 = 111), with 0.91% at tt and code 9 in 24 samples; it has not
been run on the present sizes, whose clock bench now searches its code.

## Period jitter

The jitter bench (`squirl jitter`, or the jitter runs of `make
characterise`) runs at 27 C, 1.8 V, each corner trimmed to its own code.
It runs 200 CLK periods with noise sources sized from `.noise` of the
charging source (with its mirror chain) and of the comparison devices,
drawn with seed 1. `doc/testbenches.md` gives the method. Figures of the
`make characterise` run saved in `doc/runs/jitter.txt` (2026-12-24 08:35
UTC), on the schematic of `latch_osc`:

| corner | code | frequency | rms period jitter | cycle-to-cycle (rms) | hand figure | periods, shortest to longest |
|---|---|---|---|---|---|---|
| tt | 5 | 9.967 MHz | 73.9 ps | 83.9 ps | 85.9 ps | 100.167 to 100.521 ns |
| ss | 9 | 10.033 MHz | 68.4 ps | 76.8 ps | 79.7 ps | 99.518 to 99.886 ns |
| ff | 2 | 9.962 MHz | 77.1 ps | 87.5 ps | 90.9 ps | 100.168 to 100.584 ns |

- Silent sources: the same run at tt with every gain at zero gives 3.6 ps
  rms. That is the bench's own numerical floor.
- Hand figure at tt: 45.2 ps from the white floor of the charging source
  (0.70e-24 A^2/Hz, 4.16 uA, four ramps) and 73.1 ps from its mirror chain
  (4.46e-24 A^2/Hz below 1.31 MHz). The hand figure leaves out the
  comparison devices.
- Time: the three corners alone (`squirl jitter --corners tt,ss,ff`, the
  same figures) took 271 s of wall time and 795 s of CPU, about 265 s of
  CPU a corner, on 8 cores that other runs shared.
- The short form in `make test`, 30 periods at tt with the code of the
  sizes file (14, 10.66 MHz), gave 94.0 ps against a hand figure of
  79.6 ps.

## Low-voltage yield

`make yield500` runs the `lowv` bench on 500 mismatch samples at ss, 27 C,
1.62 V with seeds 1 to 500 (`signoff sim ... --samples 500`), so its first
40 samples are those of the sign-off run, and `squirl yield` tallies them.
Its commands at the commit that wrote this table, on the schematic:

| figure | value |
|---|---|
| samples within 1% of 10 MHz with their own code | 500 of 500 (9.960 to 10.040 MHz) |
| yield, 95% Wilson interval | 1.000, 0.992 to 1.000 |
| samples within 1% at 1.62 V with the code trimmed at 1.8 V | 49.2% (largest error 1.52%) |
| time on 6 cores (2 more busy with CI) | 36.1 min wall, 213 min of CPU, 25.6 s of CPU a sample |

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
| `make characterise` | 552 s of wall time, 1901 s of CPU, on 4 workers (2026-12-24 08:35 UTC) |
| `make yield500` | 36.1 min of wall time on 6 cores, 213 min of CPU |
| `signoff run` | 29.3 min on 2 cores in CI, 11.8 min on 8 shared cores |
| `make datasheet` | a few seconds, with gnuplot |

`make test` writes the datasheet again after its sign-off run. The CI log
line that starts with `datasheet:` says which tool made its tables. The
driver's clock at tt must agree with signoff's row a to the seven digits
that ngspice prints, or the datasheet is not written, because the saved
runs no longer match the design.

CACE 2.13.0 runs from a venv under `build/` (`make cace-venv`, pinned,
from PyPI, 16 s to install). `cace/latch_osc.yaml` describes every bench,
and its templates include CACE's netlist of `latch_osc`, then the
project's bench netlist. What ran and what failed, in `doc/runs/`:

- `make cace-clock` ran the clock bench at tt, 27 C, 1.8 V in 19 s and
  passed rows a, c and d with 9.96859 MHz, a 50.05% duty cycle, 27.93 uA
  and code 5, the driver's figures to the digits CACE prints
  (2026-12-24 09:02 UTC).
- `make cace-spread` (row b at the five corners) ran the nine tt points and
  failed at every other corner with `ERROR, library file
  .../cace/templates/corner.lib, section definition ss not found` (and sf,
  ff, fs). The bench decks fix the tt models in their `.lib` line, which a
  CACE template cannot swap. The guard file stops such a run rather than
  let it run the tt models under another corner's name (2026-12-24
  09:01 UTC).
- The jitter bench needs Squirl to place its noise sources, and CACE has no
  tool that runs a command, so it stops with `Could not find template file
  cace/templates/tb_jitter.sch` (a trial run outside the make targets).
- CACE needs one ngspice thread a run. With the kit's init file, the
  startup and tempco benches had not finished after 500 s on two cores.
  With `set num_threads=1` both took 30 s.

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
| `layout/` | Magic Tcl generator of `osc_core` |
| `squirl/` | the Tcl package: ngspice runner, sweeps, sizing, prediction, schematic writer |
| `design/` | sizing targets (`latch_osc.design.tcl`) and the generated sizes |
| `signoff/` | `latch_osc.toml`, the copied limits and the open list |
| `cace/` | CACE datasheet, its templates and make targets |
| `doc/` | design review table, sizing notes, testbench notes, the generated datasheet with its plots, and in `doc/runs/` the saved characterisation runs |
| `tests/` | Tcl tests, with inputs written here in `tests/cases/` and sign-off outputs in `tests/fixtures/` |
