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
   W/L at which the ramp alone has no frequency slope (W/L = 5.14).
2. Core transients. Around that W/L (0.35 to 2.83 times), each candidate
   first gets the capacitor width that puts it on 10 MHz, and is then run at
   the three temperatures. The candidate list is held along the target
   frequency because the TC depends as much on the capacitor size as on the
   comparison device.

`make size` at the commit of the committed sizes gave:

| W | L | capacitor W | f at -40 C | f at 27 C | f at 125 C | slope (ppm/C) | box (ppm/C) | t_d (ns) | V_trip (V) |
|---|---|---|---|---|---|---|---|---|---|
| 1.8 | 1 | 3.02 | 10.244 | 10.106 | 10.000 | -146.6 | 146.6 | 3.084 | 0.7520 |
| 2.6 | 1 | 3.27 | 10.119 | 10.012 | 9.868 | -152.3 | 152.3 | 3.032 | 0.7168 |
| 3.65 | 1 | 3.44 | 10.079 | 9.983 | 9.795 | -172.8 | 172.8 | 3.030 | 0.6888 |
| 5.15 | 1 | 3.54 | 10.058 | 9.981 | 9.779 | -169.1 | 169.1 | 3.052 | 0.6647 |
| 7.25 | 1 | 3.54 | 10.032 | 9.998 | 9.856 | -106.7 | 106.7 | 3.145 | 0.6434 |
| 10.3 | 1 | 3.49 | 9.946 | 9.984 | 9.900 | -28.1 | 50.9 | 3.326 | 0.6248 |
| 14.55 | 1 | 3.27 | 9.878 | 9.967 | 9.973 | 57.6 | 57.6 | 3.565 | 0.6062 |

The slope changes sign between W = 10.3 and 14.55 um, and Squirl chose
W = 11.55 um, L = 1 um (four fingers). The zero-TC device is wide and short,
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

## Timing capacitors

`C_eff` and `t_d` are linear in the unit width, so two core transients at
27 C (the present width and twice it) fix both. The unit width is then
solved for `T_half` = 25 ns at the typical code. The run gave 155.52 fF and
3.393 ns at W = 3.42 um, and 263.58 fF and 4.234 ns at W = 6.84 um, with
`V_trip` = 0.6186 V and `Ic` = 4.4711 uA, so the unit is W = 3.44 um,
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
| tt | 21.60 | 3.385 | 4.471 |
| ss | 22.10 | 3.520 | 4.480 |
| ff | 21.09 | 3.300 | 4.462 |
| sf | 21.18 | 3.522 | 4.403 |
| fs | 21.98 | 3.251 | 4.540 |
| ss, 1.62 V | 22.33 | 3.559 | 4.451 |

The corners alone move the required current by only 1.06 times, because
the wide comparison device and the capacitors track the nfet threshold
together. With IREF and mismatch the spread is 1.27, and the plan is
N0 = 111 with `Iu` = 36.0 nA (MN2 = 9 units of MNR's 4, MPC = 125 units):

| case | best code | step at that code | codes to spare below | codes to spare above | largest step |
|---|---|---|---|---|---|
| tt | 14 | 0.69% | 4 | 6 | 0.79% |
| ss | 17 | 0.67% | 7 | 2 | 0.79% |
| ff | 10 | 0.72% | 1 | 10 | 0.79% |
| sf | 12 | 0.70% | 2 | 8 | 0.78% |
| fs | 15 | 0.69% | 5 | 5 | 0.80% |
| ss, 1.62 V | 19 | 0.66% | 9 | 1 | 0.79% |

Every rule holds: one code to spare at each end, every step under 1.6%,
and under 1% at the codes of tt and of ss at 1.62 V. The frequency step is
smaller than the current step because the delay does not scale. Trim and
capacitor sizing depend on each other, so they were run in turn until the
capacitors and the comparison device stopped moving. N0 then alternates
between 111 and 112 with the unit current, which leaves the typical
current at 4.5 uA and the codes unchanged.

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
| reference | MNR, MN1, MN2 | 0.464% |
| pmos_diode | MPC | 0.220% |
| charging | MC0, ML0 to ML4 | 0.248% |
| pullups | MPD, MPA, MPB | 0.206% |
| comparators | M1, M4 | 0.154% |
| capacitors | CA1 to CB4 | 0.071% |
| switches | MLA, MLB, MR, MSA, MSB, MDA, MDB, MS0 to MS4 | 0.050% |
| quadrature sum | | 0.632% |
| every group on | | 0.551% |

These are the figures of `make mismatch` on the committed sizes. The
first-cut schematic gave 3.85% in 24 samples of the kit's own mismatch, and
the same run on the present schematic (`signoff sim signoff/latch_osc.toml
clock --corner tt --schematic --samples 24`, code 9) gave 0.094 MHz on
about 10.3 MHz, which is 0.91%. The kit's run covers every device, gate cells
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
| 11.55 | 0.5 | 10.866 | 11.061 | 11.210 | 188.4 |
| 11.55 | 1 | 9.941 | 9.986 | 9.913 | -16.6 |
| 11.55 | 2 | 7.568 | 7.556 | 7.509 | -47.6 |
| 11.55 | 4 | 5.224 | 5.150 | 5.035 | -222.4 |

## Prediction against the schematic

`make check-prediction` runs the clock bench of the schematic at fixed codes
(Squirl's predicted best code, 0 and 31) and compares it with the schematic
view of the model, which has no wiring. The check fails beyond 10% in
frequency or current. The run of the prediction test at this commit gave:

| code | predicted (MHz) | simulated (MHz) | predicted (uA) | simulated (uA) |
|---|---|---|---|---|
| 0 | 9.659 | 9.600 | 28.03 | 28.10 |
| 14 | 10.673 | 10.663 | 29.09 | 29.04 |
| 31 | 11.816 | 11.877 | 30.31 | 30.13 |

The ramp and delay of the model come from the typical code, so the figures
at codes 0 and 31 test how the model scales with the charging current. The
switching charge also comes from the typical code, so the current at that
code is not an independent check. The patch
`tests/faults/double_model_cap.patch` doubles `C_eff` in a copy of Squirl,
and the sign-off fault `double_model_cap` requires the check to fail there.
