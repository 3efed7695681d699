# Sizing the latch oscillator with Squirl

Squirl sizes the comparison devices (M1, M4 in `osc_core`), the timing
capacitors (CA1 to CA4, CB1 to CB4), the trim and the mirrors from ngspice
runs of the block itself. The latch, the switches and the gates are taken
as drawn. The targets are in
`design/latch_osc.design.tcl`, which is written by the team, and the result
goes to `design/latch_osc.sizes.tcl`, which only `make size` writes.
`make apply` copies the sizes into `xschem/osc_core.sch` and
`xschem/bias_trim.sch`, and the Magic generator of `osc_core` reads the same
file. The sizes were reached with `make mirrors`, then `make size` and
`make trim` in turn until they stopped moving. `make size` alone gives the
committed file again, which the prediction test checks.

## Model

Each half period of the core is the thesis period with a delay term:

    T_half = C_eff * V_trip / Ic + t_d        f_CLK = 1 / (4 * T_half)

| term | meaning | where Squirl takes it from |
|---|---|---|
| `V_trip` | gate voltage of the comparison device at which it and a copy of the latch pull-up hold B at VDD/2 | DC sweep of AN, with PBIAS from the real reference chain (`trip` deck) |
| `Ic` | charging current at each code | operating points of `bias_trim` with CS held at 0.8, 0.9 and 1.0 V, interpolated at the mean CS voltage of the ramp (`currents` deck) |
| `C_eff` | charge that the source delivers to the timing node up to `V_trip`, over `V_trip` | ramp of AN in the running core, from the steering flip to `V_trip`, times `Ic` (`core` deck) |
| `t_d` | latch and switch delay, from AN at `V_trip` to the next steering flip (BBUF at VDD/2) | same `core` deck |

`C_eff` counts the capacitors, the comparison device's gate, both switches,
the charging source's own drain node and the wiring, because it is measured
as time at a known current and not as capacitance. The layout's wiring is
modelled as 11 fF on each timing node, the figure of the first extracted
`osc_core`, and is added inside `osc_core` for the layout view only.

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
trim code (14).

1. Operating points. For W = 1, 2, 4 and 8 um at L = 1 um, Squirl takes
   `V_trip` at -40, 27 and 125 C and the first-ramp charge, and finds the
   W/L at which the ramp alone has no frequency slope (W/L = 4.83).
2. Core transients. Around that W/L (0.35 to 2.83 times), each candidate
   first gets the capacitor width that puts it on 10 MHz, and is then run at
   the three temperatures. The candidate list is held along the target
   frequency because the TC depends as much on the capacitor size as on the
   comparison device.

`make size` on the committed sizes gave:

| W | L | capacitor W | f at -40 C | f at 27 C | f at 125 C | slope (ppm/C) | box (ppm/C) | t_d (ns) | V_trip (V) |
|---|---|---|---|---|---|---|---|---|---|
| 1.7 | 1 | 3.00 | 10.253 | 10.100 | 10.002 | -150.2 | 150.2 | 3.088 | 0.7572 |
| 2.4 | 1 | 3.23 | 10.139 | 10.026 | 9.918 | -133.3 | 133.3 | 3.030 | 0.7242 |
| 3.45 | 1 | 3.42 | 10.103 | 10.002 | 9.841 | -158.6 | 158.6 | 3.025 | 0.6931 |
| 4.85 | 1 | 3.53 | 10.086 | 9.999 | 9.822 | -160.0 | 160.0 | 3.051 | 0.6686 |
| 6.85 | 1 | 3.56 | 10.045 | 9.996 | 9.860 | -112.1 | 112.1 | 3.112 | 0.6468 |
| 9.7 | 1 | 3.52 | 9.955 | 9.987 | 9.922 | -20.4 | 39.5 | 3.294 | 0.6282 |
| 13.75 | 1 | 3.33 | 9.906 | 9.980 | 9.984 | 47.7 | 47.7 | 3.511 | 0.6091 |

The slope changes sign between W = 9.7 and 13.75 um, and Squirl chose
W = 10.75 um, L = 1 um (four fingers). The zero-TC device is wide and short,
as the plan found on the first core: the trip voltage must fall with
temperature, at about the rate at which the capacitors' charge grows. The
curvature remains. The frequency is highest near 27 C, so the box TC is
about 50 ppm/C where the end-to-end slope is zero.

An earlier sizing, with 2.2 uA of charging current and smaller capacitors,
found no sign change along its target at all. Its least slope was
+54 ppm/C, at W = 1.15 um. There the latch delay (3.4 ns) was a larger part
of the half period, and its own TC could not be nulled by the comparison
device. With 4.5 uA and 2.3 times the capacitance the ramp takes the same
time, but the delay's share is smaller.

The frequencies move by up to 0.2% from candidate to candidate with no
trend, so slopes that differ by less than about 20 ppm/C are not told apart.
The choice moves with small changes of the charging current. The sizing
before the trim switches were scaled with their legs chose W = 11.55 um,
with capacitors of 3.44 um, at about 0.3% less current at code 14.

## Timing capacitors

`C_eff` and `t_d` are linear in the unit width, so two core transients at
27 C (the present width and twice it) fix both. The unit width is then
solved for `T_half` = 25 ns at the typical code. The run gave 155.15 fF and
3.339 ns at W = 3.46 um, and 264.78 fF and 4.187 ns at W = 6.92 um, with
`V_trip` = 0.6225 V and `Ic` = 4.4831 uA, so the unit is W = 3.49 um,
L = 2 um, four units a node.

## Trim

The charging current is `Ic = Iu * (N0 + code)`, with `Iu` set by the
mirror counts, `Iu = IREF * MN2 / (MNR * MPC)`. `squirl trim` (`make trim`)
runs a core transient at each trim condition (the five corners at 1.8 V,
and ss at 1.62 V, all at 27 C) and takes from each the number of units that
reaches 10 MHz. It widens that spread by IREF at 1.9 and 2.1 uA and by a
3-sigma frequency mismatch of 1%, and then chooses the largest N0 that
still leaves one code to spare at each end. The unit current centres the
spread in the codes, and is scaled so that the typical case draws 4.5 uA.

The sweep of the committed sizes (`build/squirl/trim_sweep.txt`):

| case | ramp (ns) | t_d (ns) | Ic at code 14 (uA) |
|---|---|---|---|
| tt | 21.67 | 3.356 | 4.483 |
| ss | 22.16 | 3.473 | 4.492 |
| ff | 21.18 | 3.248 | 4.473 |
| sf | 21.27 | 3.492 | 4.416 |
| fs | 22.05 | 3.207 | 4.551 |
| ss, 1.62 V | 22.39 | 3.518 | 4.465 |

The corners alone move the required current by only about 1.06 times,
because the wide comparison device and the capacitors track the nfet
threshold together. With IREF and mismatch the spread is 1.26, and the plan
is N0 = 112 with `Iu` = 35.7 nA (MN2 = 8 units of MNR's 4, MPC = 112 units):

| case | best code | step at that code | codes to spare below | codes to spare above | largest step |
|---|---|---|---|---|---|
| tt | 14 | 0.69% | 4 | 6 | 0.78% |
| ss | 17 | 0.67% | 7 | 2 | 0.78% |
| ff | 10 | 0.71% | 1 | 10 | 0.78% |
| sf | 12 | 0.69% | 2 | 8 | 0.78% |
| fs | 15 | 0.69% | 5 | 5 | 0.79% |
| ss, 1.62 V | 19 | 0.66% | 8 | 1 | 0.78% |

Every rule holds: one code to spare at each end, every step under 1.6%,
and under 1% at the codes of tt and of ss at 1.62 V. The frequency step is
smaller than the current step because the delay does not scale. Trim and
capacitor sizing depend on each other, so they were run in turn until the
capacitors and the comparison device stopped moving. With the scaled trim
switches `squirl size` and `squirl trim` each give the committed sizes file
again. Before that, N0 alternated between 111 and 112 with the unit current.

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
PMOS charging array and the pull-up mirror for a sigma of 0.6%. It starts
from units that are long enough for strong inversion, at the W/L of
`design(mirror_start)`, and scales their area at that W/L. The area goes
where it buys most: a share `s` at area `A` gets an area factor in
proportion to `s / sqrt(A)`. A unit at the minimum width (the PMOS array,
0.42 um) is held at its start, because a shorter unit would leave strong
inversion. The first cut had MPD as one pull-up unit against three in MPA
and MPB, which gave 0.65% alone; MPD now has three units, fed with 6 uA by
MN1.

| group | devices | frequency sigma (48 samples) |
|---|---|---|
| reference | MNR, MN1, MN2 | 0.479% |
| pmos_diode | MPC | 0.222% |
| charging | MC0, ML0 to ML4 | 0.231% |
| pullups | MPD, MPA, MPB | 0.211% |
| comparators | M1, M4 | 0.166% |
| capacitors | CA1 to CB4 | 0.051% |
| switches | MLA, MLB, MR, MSA, MSB, MDA, MDB, MS0 to MS4 | 0.056% |
| quadrature sum | | 0.640% |
| every group on | | 0.567% |

These are the figures of `make mismatch` on the committed sizes (48
samples, seed 130, 9.979 MHz nominal). The first-cut schematic gave 3.85%
in 24 samples of the kit's own mismatch, and the same run on the schematic
of the sizing before the trim switches were scaled (W = 11.55 um, N0 = 111;
`signoff sim signoff/latch_osc.toml clock --corner tt --schematic
--samples 24`, when the clock bench still ran at the fixed code 9) gave
0.094 MHz on about 10.3 MHz, which is 0.91%. That run has not been repeated
on the committed sizes, because the clock bench now trims each sample. The kit's run covers every device, gate cells
included, and 24 samples know a sigma only to about 15%. A run of the kit's
mismatch on Squirl's core deck gave 1.16% and 0.87% for two sets of 24
seeds before the last mirror sizing, against Squirl's 0.78% from 48
samples, so Squirl's figure reads low by roughly a quarter.

Two checks compare the method with a second calculation. The PMOS diode's
share agrees with Pelgrom's formula (0.86 of the half period is ramp, gm/Id of
MPC from an operating point, 5.856 mV um over the square root of its area):
0.222% from the formula against 0.203% from 16 samples. The shares add in quadrature
to the sigma with every group on within 25% at 24 samples (0.647% against
0.571%). At 8 samples they do not (0.513% against 0.321%), and that case is
kept as a listed miss in `tests/misses.txt`.

## Frequency TC against L

`make tcsweep` runs the core at the sized W with the comparison device's L
swept, capacitors unchanged. The prediction test holds the first slope
positive and the last negative.

| W | L | f at -40 C | f at 27 C | f at 125 C | slope (ppm/C) |
|---|---|---|---|---|---|
| 10.75 | 0.5 | 10.803 | 10.983 | 11.133 | 181.7 |
| 10.75 | 1 | 9.941 | 9.977 | 9.918 | -13.6 |
| 10.75 | 2 | 7.661 | 7.643 | 7.605 | -44.8 |
| 10.75 | 4 | 5.347 | 5.264 | 5.150 | -226.0 |

## Prediction against the schematic

`make check-prediction` runs the clock bench of the schematic at fixed codes
(Squirl's predicted best code, 0 and 31) and compares it with the schematic
view of the model, which has no wiring. The check fails beyond 10% in
frequency or current. `squirl check` on the committed sizes gave:

| code | predicted (MHz) | simulated (MHz) | predicted (uA) | simulated (uA) |
|---|---|---|---|---|
| 0 | 9.641 | 9.579 | 27.48 | 27.57 |
| 14 | 10.672 | 10.653 | 28.56 | 28.53 |
| 31 | 11.882 | 11.938 | 29.84 | 29.68 |

The bench's own fixed-code run replaces the search for these codes, and
the searching bench runs once beside them. It trims the schematic to code
5, where the model, with its 11 fF of layout wiring, predicts code 14 for
the block after layout. The schematic view of the model gives 76.7 ppm/C
(box, -40 to 125 C) at code 14, and the `tempco` bench of the sign-off run
76.3 ppm/C at its searched code 5.

The ramp and delay of the model come from the typical code, so the figures
at codes 0 and 31 test how the model scales with the charging current. The
switching charge also comes from the typical code, so the current at that
code is not an independent check. The patch
`tests/faults/double_model_cap.patch` doubles `C_eff` in a copy of Squirl,
and the sign-off fault `double_model_cap` requires the check to fail there.
