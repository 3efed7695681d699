# Sizing the latch oscillator with Squirl

Squirl sizes the comparison devices (M1, M4 in `osc_core`) and the timing
capacitors (CA1 to CA4, CB1 to CB4) from ngspice runs of the block itself.
Everything else in the schematic is taken as drawn. The targets are in
`design/latch_osc.design.tcl`, which is written by the team, and the result
goes to `design/latch_osc.sizes.tcl`, which only `make size` writes.
`make apply` copies the sizes into `xschem/osc_core.sch`, and the Magic
generator of `osc_core` reads the same file.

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
`core` deck at the design code.

The core deck measures from the fifth ramp on. In a 2 us run of the first
sizes the core period was 0.3% longer over the first 150 ns and settled to
within 0.02% after about 400 ns.

## Comparison device

The choice is made in two steps, both at tt, 1.8 V and code 10.

1. Operating points. For W = 1, 2, 4 and 8 um at L = 1 um, Squirl takes
   `V_trip` at -40, 27 and 125 C and the first-ramp charge, and finds the
   W/L at which the ramp alone has no frequency slope (W/L = 1.65).
2. Core transients. Around that W/L (0.35 to 2 times), each candidate first
   gets the capacitor width that puts it on 10 MHz, and is then run at the
   three temperatures. The candidate list is held along the target frequency
   because the TC depends as much on the capacitor size as on the
   comparison device. W/L below 1 is reached by a longer L at the layout's
   minimum W of 1 um.

Squirl's run that wrote the committed sizes gave:

| W | L | capacitor W | f at -40 C | f at 27 C | f at 125 C | slope (ppm/C) | box (ppm/C) | t_d (ns) | V_trip (V) |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 1.75 | 1.32 | 10.280 | 10.194 | 10.473 | 115.0 | 165.9 | 3.887 | 0.8683 |
| 1 | 1.2 | 1.57 | 10.150 | 10.078 | 10.281 | 78.9 | 122.1 | 3.543 | 0.8266 |
| 1.15 | 1 | 1.71 | 10.054 | 9.991 | 10.143 | 53.7 | 92.0 | 3.369 | 0.8001 |
| 1.65 | 1 | 1.84 | 9.987 | 10.002 | 10.162 | 106.1 | 106.1 | 3.203 | 0.7602 |
| 2.35 | 1 | 1.94 | 9.934 | 9.999 | 10.137 | 122.7 | 122.7 | 3.137 | 0.7263 |
| 3.3 | 1 | 1.99 | 9.936 | 10.023 | 10.097 | 97.0 | 97.0 | 3.113 | 0.6966 |

Along the 10 MHz target the end-to-end slope does not change sign. It is
least, +54 ppm/C, at W = 1.15 um, L = 1 um, which Squirl chose and reports as
"no sign change, nearest size". The plan expected the zero-TC device to be
wide and short. On this block the opposite holds. At a fixed capacitor a
longer (or narrower) device lowers the slope, and the slope changes sign
between L = 1 and 2 um (below). Along the target, however, the smaller
capacitor that the longer device needs takes away the negative TC of the
capacitor's charge, so the two effects cancel. What remains is mostly the
latch delay, which is 3.4 ns at 27 C (the plan's target is 1.5 ns at the
worst corner) and shrinks with temperature. A shorter delay, from a lighter
node B, is the way to a smaller TC. It belongs to the layout and the latch,
not to these two sizes.

The frequencies move by up to 0.2% from candidate to candidate with no
trend, so slopes that differ by less than about 20 ppm/C are not told apart.

## Timing capacitors

`C_eff` and `t_d` are linear in the unit width, so two core transients at
27 C (the present width and twice it) fix both. The unit width is then
solved for `T_half` = 25 ns at code 10. The run that wrote the committed
sizes gave 59.83 fF and 3.369 ns at W = 1.71 um, and 105.14 fF and 4.234 ns
at W = 3.42 um, with `V_trip` = 0.8001 V and `Ic` = 2.2136 uA, so the unit
width stays at 1.71 um (L = 1.4 um, four units a node).

## Frequency TC against L

`make tcsweep` runs the core at the sized W with the comparison device's L
swept, capacitors unchanged. The prediction test holds the first slope
positive and the last negative.

| W | L | f at -40 C | f at 27 C | f at 125 C | slope (ppm/C) |
|---|---|---|---|---|---|
| 1.15 | 0.5 | 11.119 | 11.151 | 11.298 | 97.4 |
| 1.15 | 1 | 10.054 | 9.991 | 10.143 | 53.7 |
| 1.15 | 2 | 8.492 | 8.365 | 8.485 | -4.9 |
| 1.15 | 4 | 6.300 | 6.189 | 6.260 | -38.8 |

## Prediction against the schematic

`make check-prediction` runs the clock bench of the schematic at fixed codes
(Squirl's predicted best code, 0 and 31) and compares it with the schematic
view of the model, which has no wiring. The check fails beyond 10% in
frequency or current. The run of the prediction test at this commit gave:

| code | predicted (MHz) | simulated (MHz) | predicted (uA) | simulated (uA) |
|---|---|---|---|---|
| 0 | 11.111 | 11.026 | 18.56 | 18.55 |
| 10 | 12.025 | 12.002 | 19.24 | 19.16 |
| 31 | 13.822 | 13.967 | 20.61 | 20.33 |

The ramp and delay of the model come from the design code, so the figures
at codes 0 and 31 test how the model scales with the charging current. The
switching charge also comes from the design code, so the current at that
code is not an independent check. The patch
`tests/faults/double_model_cap.patch` doubles `C_eff` in a copy of Squirl,
and the sign-off fault `double_model_cap` requires the check to fail there.
