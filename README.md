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
| `bias_trim` | reference diode, mirrors, charging source, trim legs and their input inverters | not yet |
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
| `make predict` | prints the predicted frequency, TC, supply current and best code |
| `make tcsweep` | frequency TC of the core against the comparison device's L |
| `make check-prediction` | prediction against the clock bench of the schematic at fixed codes |

Squirl runs as many ngspice processes as `nproc` gives, one thread each;
`SQUIRL_JOBS` sets another number.

`.ci/run` installs what a fresh machine lacks and calls `make test`.

## Results

Figures of `signoff run signoff/latch_osc.toml` at the commit that wrote this
table (signoff 1.6c, Squirl's sizes, clock bench at the fixed code 9). The
block is not laid out, so the rows are judged on the schematic of
`latch_osc` only.

| check or row | result |
|---|---|
| drc, lvs, pex of `osc_core` | pass, 770.6 um2 |
| a) frequency at tt, 27 C, 1.8 V | 10.28 MHz on the schematic (no trim search yet) |
| b) spread over corners, -40 to 125 C, 1.62 to 1.98 V | 9.86 to 10.62 MHz on the schematic (fixed code) |
| c) supply current at tt, 1.8 V | 28.7 uA on the schematic |
| d) duty cycle | 49.8 to 50.0% on the schematic |
| e) yield at ss, 1.62 V | not measured, bench not built |
| f) area | not measured, block not laid out |
| fault `double_model_cap` | caught: `squirl check` fails on the patched copy |

`make predict` at the same commit gives:

| view | best code | frequency | supply current | TC (box, -40 to 125 C) |
|---|---|---|---|---|
| layout (11 fF on AN and BN) | 14 | 10.00 MHz | 28.8 uA | 42 ppm/C |
| schematic | 14 | 10.67 MHz | 29.1 uA | 82 ppm/C |

Squirl's trim and mismatch figures at the same commit (`make trim`,
`make mismatch`, and the kit's own mismatch from `signoff sim
signoff/latch_osc.toml clock --corner tt --schematic --samples 24`):

| figure | value |
|---|---|
| frequency sigma at tt, code fixed, kit mismatch, 24 samples | 0.91% |
| frequency sigma at tt, code fixed, Squirl's device groups, 48 samples | 0.55% |
| N0 and unit current | 111 units, 36.0 nA |
| trim range, with one code to spare at each end | 1.27 in required current |
| largest step | 0.80% |
| best code: tt, ss, ff, sf, fs, ss at 1.62 V | 14, 17, 10, 12, 15, 19 |

The comparison devices are W = 11.55 um, L = 1 um (four fingers), and the
timing capacitors four units of W = 3.44 um, L = 2 um on each node.
`doc/sizing.md` gives the runs behind these figures.

Every row that is not met stands in `signoff/pending` with its reason.
Test cases that fail and are kept as listed misses are named in
`tests/misses.txt`; `make test` runs them apart and prints them, and they
do not fail CI.

## Repository

| folder | contents |
|---|---|
| `xschem/` | schematics, symbols and the `tb_clock` testbench |
| `layout/` | Magic Tcl generator of `osc_core` |
| `squirl/` | the Tcl package: ngspice runner, sweeps, sizing, prediction, schematic writer |
| `design/` | sizing targets (`latch_osc.design.tcl`) and the generated sizes |
| `signoff/` | `latch_osc.toml`, the copied limits and the open list |
| `doc/` | design review table, sizing notes |
| `tests/` | Tcl tests, with inputs written here in `tests/cases/` |
