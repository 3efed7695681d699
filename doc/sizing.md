# Sizing the latch oscillator with Squirl

Squirl sizes the comparison devices (M1, M4 in `osc_core`), the timing
capacitors (CA1 to CA4, CB1 to CB4), the trim and the mirrors from ngspice
runs of the block itself. The latch, the switches and the gates are taken
as drawn. The targets are in
`design/latch_osc.design.tcl`, which is written by the team, and the result
goes to `design/latch_osc.sizes.tcl`, which only the sizing commands write.
`make apply` copies the sizes into `xschem/osc_core.sch`,
`xschem/bias_trim.sch` and the fixed-code testbench, and the Magic generator
of `osc_core` reads the same file.

## Layout in the loop

Every run that sizes the block uses its layout view. For each set of sizes
that Squirl tries, it writes a sizes file into a folder of its own under
`build/squirl/layout/`, runs `layout/osc_core.tcl` there, and extracts the
layout with `signoff extract` against the schematic of `osc_core` at the
same sizes (capacitance only, as the sign-off extracts `osc_core`). The
block netlist of the run is the schematic of `latch_osc` with that
extraction in place of the schematic `osc_core`. `bias_trim` and `div2`
enter these runs as schematics. Both are now laid out, and the sign-off
simulates them extracted, but the sizes of this commit were chosen before
`bias_trim` was drawn. Its extraction adds wiring on CS (33.5 fF, 16.5 fF of
it to PC), and with it the clock at code 14 runs 0.62% slower, about two
thirds of a trim step (10.072 MHz with `osc_core` extracted alone, 10.010
MHz with all three cells extracted, `tb_fixed` at tt through `squirl run`
with `build/mixed/latch_osc.spice` included). The searching benches absorb it, but the centre that
Squirl plans can sit one code low against the signed-off view until the sizing
loop draws `bias_trim` as well. One layout and extraction takes about 4 s, so each comparison
device and capacitor candidate of the sizing runs on its own drawn core.

The fixed wiring allowance of the first sizing (11 fF on each timing node)
is gone. It missed badly. With the extracted core the delay `t_d` was
4.70 ns against 3.28 ns on the schematic, because A, B and the buffered B
carry 8 to 13 fF of wiring, and the block at the old sizes trimmed to code
30 where the allowance predicted 14.

The sizes were reached in two passes of `make size` and `make trim`, each
on the output of the one before, from the sizes centred with the wiring
allowance (W = 10.75 um, capacitors 3.49 um, N0 = 112):

| pass | step | comparison device W | capacitor unit W | N0 | unit current | MN2 | MPC |
|---|---|---|---|---|---|---|---|
| 1 | size | 10.75 to 7.95 um | 3.49 to 3.04 um | 112 | 35.714 nA | 8 | 112 |
| 1 | trim | 7.95 um | 3.04 um | 104 | 38.136 nA | 9 | 118 |
| 2 | size | 7.95 um (no change) | 3.04 um (no change) | 104 | 38.136 nA | 9 | 118 |
| 2 | trim | no change | no change | 104 (no change) | 38.136 nA (no change) | 9 | 118 |

Inside each `make size` the capacitor step is repeated on the layout of the
width it gave until that width stays on its 0.01 um grid. In the last pass
that took two layouts (3.01 to 3.04 um, then 3.04 um again).

## Model

Each half period of the core is the thesis period with a delay term:

    T_half = C_eff * V_trip / Ic + t_d        f_CLK = 1 / (4 * T_half)

| term | meaning | where Squirl takes it from |
|---|---|---|
| `V_trip` | gate voltage of the comparison device at which it and a copy of the latch pull-up hold B at VDD/2 | DC sweep of AN, with PBIAS from the real reference chain (`trip` deck, schematic devices) |
| `Ic` | charging current at each code | operating points of `bias_trim` with CS held at 0.8, 0.9 and 1.0 V, interpolated at the mean CS voltage of the ramp (`currents` deck) |
| `C_eff` | charge that the source delivers to the timing node up to `V_trip`, over `V_trip` | ramp of AN in the running core, from the steering flip to `V_trip`, times `Ic` (`core` deck, layout view) |
| `t_d` | latch and switch delay, from AN at `V_trip` to the next steering flip (BBUF at VDD/2) | same `core` deck |

`C_eff` counts the capacitors, the comparison device's gate, both switches,
the charging source's own drain node and the extracted wiring, because it is
measured as time at a known current and not as capacitance.

We first measured `C_eff` on the first ramp after EN rises, with the whole
node charged from 0 V. That ramp was 1.6 ns slower to `V_trip` than the
ramps of the running core, because at every flip CS hands its charge over to
the node that starts, and the first ramp starts with CS already settled.
The model therefore takes the ramp of the running core. The first-ramp
charge against voltage and temperature (`charge` deck) is still used, for
the operating-point estimate below.

The supply current is the static current of the whole block with EN low at
each code, plus a switching charge per core period times the core frequency.
The switching charge is taken from the mean supply current of the same
`core` deck at the typical code.

The core deck measures from the fifth ramp on. In a 2 us run of the first-cut
sizes the core period was 0.3% longer over the first 150 ns and settled to
within 0.02% after about 400 ns.

## Comparison device

The choice is made in two steps, both at tt, 1.8 V and the typical case's
trim code (14), on the layout view.

1. Operating points. For W = 1, 2, 4 and 8 um at L = 1 um, Squirl takes
   `V_trip` at -40, 27 and 125 C and the first-ramp charge, and finds the
   W/L at which the ramp alone has no frequency slope (W/L = 4.42).
2. Core transients. Around that W/L (0.35 to 2.83 times), each candidate
   first gets the capacitor width that puts it on 10 MHz, and is then run at
   the three temperatures. The candidate list is held along the target
   frequency because the TC depends as much on the capacitor size as on the
   comparison device. Candidates that the `osc_core` generator cannot draw
   (W outside 1 to 16 um) are left out.

The last `make size` gave:

| W | L | capacitor W | f at -40 C | f at 27 C | f at 125 C | slope (ppm/C) | box (ppm/C) | t_d (ns) | V_trip (V) |
|---|---|---|---|---|---|---|---|---|---|
| 1.55 | 1 | 2.58 | 10.306 | 10.186 | 10.318 | 7.4 | 79.0 | 4.448 | 0.7662 |
| 2.2 | 1 | 2.77 | 10.214 | 10.119 | 10.202 | -7.2 | 56.8 | 4.319 | 0.7328 |
| 3.1 | 1 | 2.94 | 10.176 | 10.083 | 10.064 | -67.4 | 67.4 | 4.222 | 0.7016 |
| 4.4 | 1 | 3.05 | 10.153 | 10.077 | 9.999 | -93.0 | 93.0 | 4.169 | 0.6753 |
| 6.2 | 1 | 3.08 | 10.142 | 10.096 | 10.006 | -81.6 | 81.6 | 4.190 | 0.6529 |
| 8.8 | 1 | 2.98 | 10.029 | 10.082 | 10.084 | 33.2 | 33.2 | 4.344 | 0.6337 |
| 12.45 | 1 | 2.82 | 9.997 | 10.086 | 10.114 | 70.4 | 70.4 | 4.546 | 0.6145 |

On the layout view the slope changes sign twice, between W = 1.55 and 2.2 um
and between 6.2 and 8.8 um. Squirl takes the crossing where the box TC,
interpolated between the two candidates around it, is least: 47.8 ppm/C
near W = 7.9 um against about 63 ppm/C near W = 1.9 um. That is
W = 7.95 um, L = 1 um, in two fingers. The wider device also has the smaller
share of the mismatch. The curvature remains, so the box TC is some
50 ppm/C where the end-to-end slope is zero.

The candidates sit about 0.8% above 10 MHz at 27 C, because each gets its
capacitor from the slopes measured at the start width. The capacitor step
that follows puts the chosen one on target.

On the schematic, before layout was in the loop, the slope changed sign only
once, between W = 9.7 and 13.75 um, and Squirl chose W = 10.75 um. An
earlier sizing, with 2.2 uA of charging current and smaller capacitors,
found no sign change along its target at all (least slope +54 ppm/C).

The frequencies move by up to 0.2% from candidate to candidate with no
trend, so slopes that differ by less than about 20 ppm/C are not told apart.

## Timing capacitors

`C_eff` and `t_d` are linear in the unit width, so two core transients at
27 C fix both: the present width and twice it, or half of it where twice
would leave the generator's range (0.5 to 4 um). The unit width is then
solved for `T_half` = 25 ns at the typical code, and the step is repeated on
the layout of the new width. The last pass gave 145.47 fF and 4.297 ns at
W = 3.04 um, and 92.76 fF and 3.508 ns at W = 1.52 um, with
`V_trip` = 0.6381 V and `Ic` = 4.482 uA, so the unit is W = 3.04 um,
L = 2 um, four units a node.

The delay grows with the capacitor (0.52 ns per um of unit width), because
the ramp overshoots the trip voltage while the latch flips and the
switches hand over. It is 17% of the half period on the layout view.

## Trim

The charging current is `Ic = Iu * (N0 + code)`, with `Iu` set by the
mirror counts, `Iu = IREF * MN2 / (MNR * MPC)`. `squirl trim` (`make trim`)
runs the core of the layout view at each trim condition (the five corners
at 1.8 V, and ss at 1.62 V, all at 27 C) at codes 0 and 31. The two half
periods fit `T_half = a / Ic + t_d` through the charging currents of the two
codes, so the frequency against current is measured, not taken from a
single point. The fitted delay is about 1.4 ns smaller than the `t_d` that
the core deck measures, so that much of the measured delay scales with the
ramp rate, as time for AN to rise past the static trip voltage would. Each
case then needs `a / (25 ns - t_d)` of current.

The range is counted in current. It widens each case's need by IREF at 1.9
and 2.1 uA and by a 3-sigma frequency mismatch of 1%, which takes
`T_half / (T_half - t_d)` times as much current to trim out (1.12 at ff,
1.14 at ss and 1.62 V). Squirl then chooses the largest N0 that still leaves
one code to spare at each end.

The sweep of the committed sizes (`build/squirl/trim_sweep.txt`):

| case | ramp at code 14 (ns) | fitted t_d (ns) | Ic at code 14 (uA) |
|---|---|---|---|
| tt | 21.97 | 2.848 | 4.482 |
| ss | 22.46 | 3.061 | 4.494 |
| ff | 21.52 | 2.633 | 4.470 |
| sf | 21.65 | 2.852 | 4.409 |
| fs | 22.26 | 2.777 | 4.556 |
| ss, 1.62 V | 22.77 | 3.033 | 4.466 |

The spread of required current is 1.274 with IREF and mismatch, and the
plan is N0 = 104 with `Iu` = 38.136 nA (MN2 = 9 units of MNR's 4, MPC = 118
units):

| case | best code | step at that code | codes to spare below | codes to spare above | largest step |
|---|---|---|---|---|---|
| tt | 14 | 0.75% | 4 | 6 | 0.86% |
| ss | 17 | 0.72% | 7 | 2 | 0.86% |
| ff | 10 | 0.78% | 1 | 10 | 0.87% |
| sf | 12 | 0.76% | 2 | 8 | 0.86% |
| fs | 15 | 0.75% | 5 | 5 | 0.87% |
| ss, 1.62 V | 19 | 0.71% | 9 | 1 | 0.86% |

Every rule holds: one code to spare at each end, every step under 1.6%,
and under 1% at the codes of tt and of ss at 1.62 V. ss is the slowest
corner at 1.8 V (it needs 2% more current than tt, fs 0.5% less), so the
slow trim extreme is ss at 1.62 V alone. The sign-off rows `trim_fast` and
`trim_slow` judge the two extremes with mismatch samples, and
`trim_fast_3sigma` and `trim_slow_3sigma` with IREF moved by the 3-sigma
spread in current of the table above (2.1704 and 1.8351 uA).

These steps are of the current, from the sweep. The frequency against the
code at the five corners comes from the `trimcode` bench (`make
characterise`, `doc/datasheet.md`). It showed that the bit-4 leg gave about 0.7
of a unit too little while every leg switch was a single 0.42 um device:
the step from code 15 to 16 was 0.020 MHz at tt and -0.019 MHz at fs,
against about 0.073 MHz on average, so the trim was not monotonic at fs.
The 16-unit leg drew 0.57 uA through one switch, and the drop across it
degenerated the leg's source. Each switch now has as many fingers as its
leg has units (MS0 one, MS4 sixteen), so every unit sees about the same
drop.

## Mismatch

`squirl mismatch` runs the core at the typical code with the kit's
threshold mismatch of each device given as a source in series with its
gate, drawn with a fixed seed (130). It runs once with every group on and
once for each group alone, from the same draws. The sigma of the kit's
threshold is 3.356 mV um for the nfet (times the geometry factor of its
model) and 5.856 mV um for the pfet, over the square root of W L. The
devices inside the gate cells (inverters, NAND gates) have no offsets, so
the shares cover the mirrors, the latch, the switches, the comparison
devices and the capacitors.

`squirl mirrors` (`make mirrors`) sizes the units of the NMOS mirror, the
PMOS charging array and the pull-up mirror for a sigma of 0.6% within a
bound on their drawn area. It measures the shares at the start units of
`design(mirror_start)`, which are long enough for strong inversion. In
strong inversion the threshold part of a mirror's current sigma, at a fixed
current, goes as 1/L whatever W and the number of fingers, so each group's
share is scaled as 1/L from its start. A group keeps the W/L of its start
unit (its inversion level) at the widths of the finger table. A group at
the least width (the PMOS array, 0.42 um) keeps that width and takes L
alone. L stays within `design(mirror_lengths)`, which keeps the charging
source at 4 um or more for its output resistance. Each candidate unit has
its drawn area from the finger table (see Mirror area), and Squirl takes,
over every combination of the groups' candidates, the least drawn area at
the target and the least sigma within `design(mirror_area_max)`. It writes
the first if it lies within the bound. Otherwise it prints both and exits 1
without writing the sizes file.

The committed units came from the rule before the bound, which scaled gate
area alone and held the PMOS array at its start. They have not been sized
again, because no sizing meets both (see Mirror area). The first cut had MPD
as one pull-up unit against three in MPA and MPB, which gave 0.65% alone;
MPD now has three units, fed with 6 uA by MN1.

| group | devices | frequency sigma (48 samples) |
|---|---|---|
| reference | MNR, MN1, MN2 | 0.462% |
| pmos_diode | MPC | 0.227% |
| charging | MC0, ML0 to ML4 | 0.229% |
| pullups | MPD, MPA, MPB | 0.234% |
| comparators | M1, M4 | 0.194% |
| capacitors | CA1 to CB4 | 0.067% |
| switches | MLA, MLB, MR, MSA, MSB, MDA, MDB, MS0 to MS4 | 0.059% |
| quadrature sum | | 0.646% |
| every group on | | 0.562% |

These are the figures of `make mismatch` on the committed sizes (48
samples, seed 130). The offsets sit on the schematic's named devices, so
this run is on the schematic, which runs at 11.94 MHz at code 14 with the
sizes centred for the layout. The narrower comparison device (7.95 um
against 10.75 um) raised its share from 0.166% to 0.194%.

The kit's own mismatch on the view that is signed off is row `sigma_tt`:
the `fixed` bench at tt with the code of the sizes file and no search, 24
samples of signoff's fixed draw. It gave 0.85% in the sign-off run of this
commit, on `latch_osc` with its `osc_core` extracted. The kit's run covers
every device, gate cells included, and 24 samples know a sigma only to
about 15%. Squirl's figure reads low by roughly a third against it, as it
did before (0.78% from Squirl against 0.87% and 1.16% from two sets of 24
of the kit's samples, before the last mirror sizing).

Two checks compare the method with a second calculation. The PMOS diode's
share agrees with Pelgrom's formula (0.86 of the half period is ramp, gm/Id of
MPC from an operating point, 5.856 mV um over the square root of its area):
0.222% from the formula against 0.203% from 16 samples. The shares add in quadrature
to the sigma with every group on within 25% at 24 samples (0.647% against
0.571%). At 8 samples they do not (0.513% against 0.321%), and that case is
kept as a listed miss in `tests/misses.txt`. Both quadrature cases run in
`make test-long`, not in CI.

## Mirror area

Row f allows 3000 um2 for the whole block, and the architecture gives
`bias_trim` 1000 um2 of it for the mirrors, the base, the legs, the switches
and the dummies. The committed mirror units draw 3380 um2 alone, so the
mirror sizing now takes the drawn area as a bound beside the sigma target.
The study below shows that no sizing of this topology holds `bias_trim` at
1000 um2 and `sigma_tt` at 1% together.

### Finger table

`make finger-area` runs `layout/finger_area.tcl` in Magic. It draws one
finger of `nfet_01v8` and of `pfet_01v8` with the kit's generator (nf 1, no
guard ring, as `make mirror-area` draws them) at 16 widths from 0.42 to
6 um and 25 lengths from 0.15 to 20 um, each in a cell of its own, and
writes `squirl/finger_area.tcl`. The 800 fingers take 15 s. Squirl
interpolates in L at a table width and fails on any other width or on a
length outside the table. The generator's finger is exactly
(W + 0.62 um)(L + 0.94 um) for the pfet and (W + 0.26 um)(L + 0.58 um) for
the nfet, so the interpolation is exact. The test draws three fingers afresh
and finds each within 0.2% of the table.

A finger drawn alone carries its own source and drain contacts and, for the
pfet, its own n-well margin. A row whose fingers share diffusion is smaller:
a 10-finger pfet of L 10.5 um takes 10.855 um a finger along L, against
11.44 um alone, which is 0.36 um of overhead in place of 0.94 um. At the
2 to 3 um that fit the bound, the table overstates such a row by 17 to 24%.
That does not change the conclusion below.

### Area bound

`design(mirror_area_max)` bounds the drawn area of every mirror row that the
sizing draws. Each row counts its units and one dummy at each end, at the
finger table's area. The bound comes from the budget of `bias_trim`, less
what the cell holds besides its mirror rows:

| part | area (um2) |
|---|---|
| `bias_trim` budget | 1000 |
| trim switches MS0 to MS4, 31 fingers of W 0.42, L 0.15 | -35 |
| input inverters, five of nfet 0.42/0.15 and pfet 0.84/0.15 | -10 |
| n-well, taps and wiring inside `bias_trim` | -255 |
| mirror rows of `bias_trim` | 700 |
| pull-up rows of `osc_core` (MPA, MPB), 52 um2 at the committed pull-up | 50 |
| `mirror_area_max` | 750 |

The bound covers the pull-up rows in both cells, so the rows of `bias_trim`
may exceed 700 um2 by as much as the pull-up rows of `osc_core` shrink.
Below, the estimate for `bias_trim` is its own mirror rows plus 300 um2.
`squirl area` prints every row of a sizes file against the bound.

### Study

We tried sizings of the trim array with the diode MPC cut to about a
quarter of the base, as the architecture proposes, so that MN2 carries
1 uA in place of 4.5 uA. Every attempt keeps MNR at 4 units and MN1 at 12,
the pull-ups and everything outside the mirrors at the committed sizes
unless stated, and N0 = 92, which lies inside the range that the trim rules
allow (75 to 104: the range rule gives at most 104 at the committed spread
of 1.274, and a 1% step at the code of tt needs N0 + 14 of 89 or more).
The trim plan was not run again for these sizes, and the unit current was
set to give the committed charging current at code 14 within 2%.

Squirl's figure is the quadrature of the shares from `squirl mismatch` on
the schematic, 24 samples, seed 130. It reads low against the kit's row
`sigma_tt` by the ratio of the committed sizes, 0.85% from the sign-off run
against 0.646% from `make mismatch` (48 samples), so the kit's figure is
taken as 1.32 times Squirl's. A `sigma_tt` of 1% is then 0.76% in Squirl's
terms.

| attempt | N0 | diode MPC (MN2) | PMOS unit W/L | PMOS fingers with dummies | mirror rows (um2) | `bias_trim` estimate (um2) | Squirl sigma | as `sigma_tt` |
|---|---|---|---|---|---|---|---|---|
| committed | 104 | 118 (9) | 0.42/10.5 | 255 | 3380 | 3628 | 0.654% | 0.85% (sign-off) |
| a | 92 | 24 (2) | 0.42/10.5 | 149 | 2052 | 2299 | 0.938% | 1.24% |
| b | 92 | 24 (2) | 0.42/2.1 | 149 | 750 | 997 | 1.908% | 2.52% |
| c, four times the current | 92 | 24 (8) | 0.42/1.7 | 149 | 746 | 994 | 1.563% | 2.06% |
| d, least sigma of the search | 92 | 24 (2) | 0.42/3 | 149 | 745 | 1027 | 1.847% | 2.44% |

| attempt | reference | pmos_diode | charging | pullups | comparators | capacitors | switches | nominal at code 14 |
|---|---|---|---|---|---|---|---|---|
| committed | 0.496% | 0.215% | 0.248% | 0.177% | 0.187% | 0.065% | 0.061% | 11.94 MHz |
| a | 0.749% | 0.426% | 0.273% | 0.157% | 0.175% | 0.055% | 0.071% | 11.74 MHz |
| b | 0.747% | 1.486% | 0.901% | 0.158% | 0.170% | 0.047% | 0.067% | 11.77 MHz |
| c | 0.539% | 1.238% | 0.739% | 0.134% | 0.210% | 0.052% | 0.095% | 13.61 MHz |
| d | 1.149% | 1.182% | 0.700% | 0.410% | 0.174% | 0.058% | 0.053% | 12.08 MHz |

The sizes files and the saved runs are in `doc/mirror_area/`. Each sigma
comes from `SQUIRL_JOBS=2 tclsh squirl/squirl.tcl mismatch --sizes
doc/mirror_area/attempt_X.sizes.tcl --samples 24` (saved in `run_X.txt`,
and `run_base.txt` for the committed sizes), and each area from
`tclsh squirl/squirl.tcl area --sizes doc/mirror_area/attempt_X.sizes.tcl`.
Each run took 3.2 to 4.2 min of wall time on 2 workers.

- a keeps the committed unit. It saves 1329 um2 but still draws 2052 um2,
  and the quarter diode doubles the shares of MPC (0.215% to 0.426%) and of
  MN2, which lifts the reference group from 0.496% to 0.749%. It misses 1%
  even before the area.
- b shortens the unit to 2.1 um to fit the bound. The PMOS shares grow 3.3
  to 3.5 times for a unit 5 times shorter.
- c runs four times the unit current (166.7 nA, MN2 at 8 units) with
  timing capacitors of L 8 um, and shortens the unit to 1.7 um to fit. From
  the mirror ratios the supply current rises by 12.7 uA to about 44 uA at
  tt against the 50 uA of row c. The eight timing capacitors grow from 68
  to 227 um2 in `osc_core` (the generator's nfet finger is
  (W + 0.26 um)(L + 0.58 um)), and `osc_core` has 18 um2 to spare. The core
  then ran at 13.6 MHz, so the capacitors would have to grow further. Four
  times the current, at a unit of 1.7 um against 2.1 um, took only 17% off
  the MPC share of b.
- d takes the units that `squirl mirrors` gives as the least sigma within
  the bound from the shares of a, with the PMOS unit allowed below 4 um
  (`doc/mirror_area/study_short.design.tcl`, saved in
  `run_mirrors_short.txt`). These are an NMOS unit of 0.5/6.3, a PMOS unit
  of 0.42/3 and pull-ups of 1/0.5. It does no better than b, and the short
  pull-ups raise their share to 0.41%.

`squirl mirrors` on the units of a, with the study's targets
(`doc/mirror_area/study.design.tcl`, the design's file with `sigma_tt` as
the target and 24 samples) finds no sizing and exits 1 (saved in
`run_mirrors_a.txt`). Its least drawn area at 0.76% is 2184 um2 (NMOS unit
1.2/15.1, PMOS unit 0.42/9.65), and with the charging source held at 4 um
or more its smallest sizing draws 876 um2, past the bound before any sigma
is asked for.

The first analysis holds in part. In strong inversion the current sigma at
a fixed current goes as 1/L whatever W and the finger count, and the
quarter-size diode doubles the sigma of MPC and MN2 as predicted. The
overhead of a finger drawn alone is 0.94 um along L, not 0.36 um, which is
the pitch of fingers that share diffusion. At the lengths that fit the
bound, with 40 to 170 nA a finger, the shares fall more slowly than 1/L and
much more slowly than one over the square root of the current, as they do
in moderate inversion. The 1/L law of the search gave 2.53% for the
PMOS groups of b against 1.74% simulated, and 2.13% in all for d against
1.85%, so its least sigma within the bound is pessimistic, and the
attempts, not the law, give the figures.

We conclude that 1000 um2 for `bias_trim` and 1% for `sigma_tt` cannot
hold together in this topology. Every sizing that fits the bound reads 2.1
to 2.5% as `sigma_tt`, and the least mirror area at 1% is about 2200 um2
(`bias_trim` about 2430 um2), because the 149 PMOS fingers that the trim
needs can draw only about 3 um2 each within the bound. Neither a shorter
unit nor four times the current closes a factor of two in sigma, and the
current is already near the limit of row c. None of these attempts is the design's sizing, and
the committed sizes stand as they are.

## Frequency TC against L

`make tcsweep` runs the core of the layout view at the sized W with the
comparison device's L swept, capacitors unchanged, each L drawn and
extracted. The lengths stay within the 0.25 to 2 um that the generator
draws. The prediction test holds the first slope positive and the last
negative. It runs in `make test-long`, not in CI.

| W | L | f at -40 C | f at 27 C | f at 125 C | slope (ppm/C) |
|---|---|---|---|---|---|
| 7.95 | 0.5 | 11.004 | 11.128 | 11.235 | 126.1 |
| 7.95 | 1 | 10.067 | 10.070 | 10.042 | -15.1 |
| 7.95 | 1.5 | 8.937 | 8.923 | 8.903 | -22.8 |
| 7.95 | 2 | 8.052 | 8.009 | 7.968 | -63.2 |

## Prediction against the clock bench

`make check-prediction` (`squirl check`) runs the clock bench at fixed codes
(Squirl's predicted best code, 0 and 31) with the same extracted `osc_core`
that the layout view of the model was measured on, and fails beyond 10% in
frequency or current, or where the searching bench finds a best code more
than one code from the predicted one. `squirl check --view schematic`
compares the schematic view with the schematic bench instead. On the
committed sizes:

| code | predicted (MHz) | simulated (MHz) | predicted (uA) | simulated (uA) |
|---|---|---|---|---|
| 0 | 9.000 | 9.008 | 30.11 | 30.23 |
| 14 | 9.998 | 10.072 | 31.49 | 31.54 |
| 31 | 11.157 | 11.333 | 33.11 | 33.03 |

The searching bench trims the same netlist to code 13 against the predicted
14. The ramp and delay of the model come from the typical code, so the
figures at codes 0 and 31 test how the model scales with the charging
current. The switching charge also comes from the typical code, so the
current at that code is not an independent check. The patch
`tests/faults/double_model_cap.patch` doubles `C_eff` in a copy of Squirl,
and the sign-off fault `double_model_cap` requires the check to fail there.
The same fault entry runs the check on a clean copy, where it must pass.

A model of one view checked against the other view's bench would fail even
when the tool is right. At code 14 the schematic runs at 11.96 MHz and the
layout view at 10.00 MHz, because the extracted core adds 19 fF of
`C_eff` and 1.3 ns of delay.
