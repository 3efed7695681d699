# Testbenches

Every bench is an xschem testbench (`xschem/tb_*.sch`) netlisted into a plain
ngspice deck. The sign-off tool runs the decks of the specification rows
with its own models, temperature, supply and mismatch seed, and Squirl runs
the same decks for its own sweeps. The control blocks share three files of
ngspice control lines in `xschem/spice/`, which the decks include with
`.include $ROOT/xschem/spice/NAME.spice`.

Until `latch_osc` is laid out whole, the sign-off tool simulates it from
`build/mixed/latch_osc.spice` (`make mixed`): the schematic netlist of
`latch_osc` with `osc_core` replaced by the extraction of its layout
(capacitance only). The sign-off report still calls that view the
schematic, because `latch_osc` itself has no layout. `make core-extracted`,
`squirl check` and `make characterise` run the same view.

| bench | prints | rows | trims at |
|---|---|---|---|
| `clock` | `freq_mhz`, `duty_pct`, `idd_ua`, `code` | a, b, c, d, spread to 150 C | 27 C, 1.8 V, run's own process |
| `fixed` | `freq_mhz`, `duty_pct`, `idd_ua`, `code` | `sigma_tt` | no search, the typical code of the sizes file |
| `lowv` | `trimmed_ok`, `freq_mhz`, `code`, `error_1v8_pct`, `code_1v8` | e | its own condition (ss, 27 C, 1.62 V) |
| `trim` | the same deck as `lowv` | `trim_fast`, `trim_slow` and their runs without mismatch | its own condition, with IREF from the row |
| `tempco` | `tc_ppm`, `code`, frequency at each temperature | TC (stretch) | 27 C, run's own supply |
| `startup` | `startup_us`, `powerup_ok`, `release_ok` | start-up (stretch), start-up gates | no search, code 16 |
| `supply` | frequency and current at 1.62 to 1.98 V | none | 27 C, 1.8 V |
| `iref` | frequency at IREF 1.9, 2.0 and 2.1 uA | none | 27 C, 1.8 V, 2 uA |
| `trimcode` | frequency at every code | none | every code is run |
| `jitter` | rms period and cycle-to-cycle jitter, the hand figure, the noise densities, every period | none | 27 C, 1.8 V, run's own process |

## One clock run

`clock_run.spice` sets the supply and the code with `alterparam`, resets
the circuit, sets the temperature, and runs from time 0 (EN rises at 10 ns)
with a 0.2 ns step. The frequency is the mean over five CLK periods from
the second rising edge, the duty cycle the mean of the first and last of
those periods, and the supply current the mean of `i(vsupply)` over the
same window. The runs of the trim search only choose the code, so they
measure three periods (the variable `clock_short` is set while they run).
A run stops where a clock of 8 MHz has given its periods, at 800 ns, or at
560 ns for three periods. The second rising edge comes at about 137 ns at
10 MHz. Where too few rising edges appear, the frequency and duty cycle
are 0. A run reused from the search at the bench's own condition (below)
gives the three-period figures.

The step matters. With 1 ns the clock ran 43% fast at tt, and with 0.4 ns
the divider dropped one edge at fs, -40 C, 1.98 V, which read 9% slow.
Over the 60 points of the row b grid at code 14, 0.2 ns and 0.1 ns agree
within 0.1%, and 0.2 ns costs about 60% of the CPU time.

The run's own supply and temperature are read once at the start, from
`@vsupply[dc]` and from a B source with `V=temper`.

`clock_at.spice` runs the clock at the bench's own condition after a trim
search. Where the code, supply and temperature are those of the search,
and no other condition has changed (the `iref` bench clears `run_same` at
other currents), it takes the search's own run instead.

## Trim search

`trim_search.spice` searches the code as a tester would. Frequency rises
with the code, so the search runs one code, predicts the best code from its
frequency with a known step, runs that code, and walks towards the target
until the target lies between two codes that were run. The code nearest to
10 MHz among all codes run is chosen, the lower one on a tie. Every bench
starts from the typical corner's code of the sizes file with Squirl's
frequency step there (`xschem/spice/search_start.spice`, which `make apply`
writes), so a search takes two or three transients at most corners. Where
the first code gives no clock, the search steps code by code up from 0
until a code reaches the target, which takes up to 32 transients.

With a step of 0 the search first runs two probes (codes 8 and 24) and
predicts the code by linear interpolation, and where the probes give the
same frequency (within 2%) or none, it steps code by code. The benches used
that mode until the trim was centred on the extracted core. It took four
transients where the start from the typical code takes two.

Every vector that must outlive an analysis is made in the constants plot
before the first analysis, because ngspice gives each analysis a plot of its
own and a vector made there is lost with the next analysis.

`tests/search.test` runs the search on a stand-in deck, an ideal pulse
whose frequency follows a law of the code, and compares the searched code
with the nearest code of the same law for linear, curved, flat (bit 4 stuck)
and dead laws, in both modes.

## Dead clock

A dead or stuck oscillator must fail its rows, not void the run. The
period measures of every transient bench are listed in its `may_fail`, and
a dead clock prints failing figures:

| bench | figures of a dead clock |
|---|---|
| `clock`, `fixed` | `freq_mhz = 0`, `duty_pct = 0`, `code = -1` |
| `lowv` | `trimmed_ok = 0`, `freq_mhz = 0`, `code = -1`, `error_1v8_pct = -100` |
| `tempco` | `tc_ppm = -1`, `code = -1` |
| `startup` | `startup_us = -1`, `powerup_ok = 0`, `release_ok = 0` |

A negative figure fails a lone maximum in the sign-off tool, so the -1 of
`tc_ppm` and `startup_us` fails those rows. `tests/bench_dead.test` runs
each bench with EN held low and expects these figures. CI runs the benches
that rows read, and `make test-long` the three sweeps as well. The CS figures of
the start-up bench measure a voltage, not the clock, so they keep their
values with EN low. A failed CS measure leaves -99 V and 99 V, which fail
both rows, and a deck without the node voids the run.

## Low-voltage yield

Row e is the share of mismatch samples at ss, 27 C, 1.62 V that trim to
within 1% of 10 MHz with their own best code, because a tester sets the code
of each die at that condition. The `lowv` bench searches at the run's own
condition and prints `trimmed_ok`. For the datasheet, in runs with the
parameter `datasheet` at 1 (`make yield500` gives `--at datasheet=1`), it
then searches at 1.8 V, starting from the sample's own code with the slope
of its probes, and prints the error at 1.62 V with that code
(`error_1v8_pct`). The sign-off runs leave the parameter at 0, skip that
second search (about half the run) and print -100.

## Trim extremes and mismatch budget

The trim range must cover every corner with its 3-sigma mismatch and IREF at
either end of its 5% tolerance. The `trim` bench is the `lowv` deck under a
name of its own, so that a run of row e does not run the extremes too. Its
rows set IREF with `at = {iref = ...}` at a corner of the specification:

| row | corner | IREF | samples | passes when |
|---|---|---|---|---|
| `trim_fast` | ff, 27 C, 1.8 V | 2.1 uA | 8 (40 in `make trim-extremes`) | every sample trims to within 1% |
| `trim_fast_3sigma` | ff, 27 C, 1.8 V | 2.1704 uA | none | the run trims to within 1% |
| `trim_slow` | ss, 27 C, 1.62 V | 1.9 uA | 8 (40 in `make trim-extremes`) | every sample trims to within 1% |
| `trim_slow_3sigma` | ss, 27 C, 1.62 V | 1.8351 uA | none | the run trims to within 1% |

The runs without mismatch move IREF further by the 3-sigma spread that
`sigma_tt` allows (3% of frequency), counted in current. The trim moves
only the ramp, so that takes `T_half / (T_half - t_d)` times as much
current, 1.118 at ff and 1.138 at ss and 1.62 V with the fitted delays of
`squirl trim` (`doc/sizing.md`). At a run at 1.8 V the `lowv` deck takes
its own code as the 1.8 V code instead of searching again.

The `fixed` bench runs the clock once at the typical code of the sizes
file, which `squirl apply` writes into `xschem/tb_fixed.sch`, with no
search. Row `sigma_tt` holds the sigma over the mean of its frequency in
24 mismatch samples at tt to 1%.

## Start-up

The `startup` bench runs at code 16 with no search, because the start-up
time hardly depends on the code. It runs three cases, each its own
transient, switched by parameters of the sources:

| case | supply | EN | figure |
|---|---|---|---|
| enable | settled | rises at 20 ns | `startup_us`, from EN rising to the start of the first CLK period within 1% of the settled period (the mean of periods 10 to 15) |
| powerup | ramps from 0 in 1 us | tied to the supply | `powerup_ok`, 1 when the mean of the last five periods lies within 1% of the settled period |
| release | settled | tied to the supply | `release_ok`, the same after A and B are held low and AN and BN high at the operating point |
| all three | | | `cs_low_v` and `cs_high_v`, the lowest CS voltage and the highest CS voltage above the supply |

The state of the release case is set by `.ic` on the latch and timing
nodes without `uic`, so it holds only at the operating point. At that
operating point the detector has already fired (X and CLR are high at
t = 0), so the case shows the clear and the exit from the both-low state,
not the detector's delay from idle. `tests/bench_startup.test` ties the
detector inactive in a copy (`tests/faults/detector_off.patch`), and the
release case then stays stuck while the power-up case still runs. The power-up
run lasts 3 us because the gate of the charging mirror (PC) settles slowly
after the ramp, and the clock first rises at about 1.5 us.

### CS during start-up

The bench also prints `cs_low_v`, the lowest voltage of the charging node
CS over the three cases, and `cs_high_v`, the highest CS voltage above the
supply. Rows `cs_low` (at least -0.3 V) and `cs_high` (at most 0.3 V) hold
them at every corner of the lock. `cs_high_v` is 0 V in every run so far,
taken at t = 0 of the power-up case, where CS and the supply are both at
0 V, because CS stays below the supply everywhere else.

During the supply ramp CS follows VDD through the charge of its devices,
almost all of it to the n-well and to PC, which follows VDD while the
mirror is off. From the kit's tt parameters (toxe 4.23 nm, cjs 0.738
fF/um2, cjsws 0.099 fF/um, cjswgs 0.239 fF/um, overlap 0.074 fF/um) and
the drains on CS (MC0 and the legs on at code 16, 8.3 um2 of drain, 97 um
of field edge and 57 um of gate edge, the steering switches' sources and
the extracted wiring) we get about 37 fF to VDD and 3 fF to VSS, so a
coupling ratio of 0.93. The power-up run at tt gives 0.92 (CS 0.454 V at
VDD 0.492 V), before the mirror conducts.

The trouble comes after the ramp. PC then settles slowly, because MN2's
4.5 uA must discharge the gates of MPC, MC0 and the legs (about 8 pF). As
the mirror's channel forms, it draws its charge from CS as well as from
VDD. CS has only about 40 fF of its own, and while it is below the
threshold of the steering pair neither switch conducts, so nothing
replaces that charge. Without a path for CS it fell to -3.42 V at 1.2 us
(tt, 27 C, 1.8 V, 1 us ramp, `osc_core` extracted) and to -1.18 V with a
10 us ramp, which put up to 5.2 V across the steering switches' gate oxide.

`bias_trim` now holds CS to VSS through MHC until the mirror conducts. A
replica of the mirror (MHR, four fingers of W 0.42 um, L 1 um, gate on PC)
pulls node R up against a sink from the reference (MHN, W 0.42 um, L 8 um,
gate on IREF), and the inverter XIH drives the hold gate H from R. Once
the mirror carries current, R is high and H stays low. The replica sees
the same VSG as the mirror, so the ratio of replica to sink current moves
little with the corner. It is smallest cold on the corners with slow
PMOS, where the threshold mismatch of MHR decides the release. With a
single finger of 0.42/0.5 um some parts in a thousand stayed held and had
no clock. The four fingers have eight times its gate area, and 400
mismatch copies of the hold at ss and sf, -40 C, 1.62 V give a release
margin of 11 sigma in the current ratio at R = 0.75 VDD
(`doc/runs/hold_cold.txt`, made by `xschem/spice/hold_copies.sh`). The
detector draws about 0.3 uA, and the clock moved by 0.01% at tt
(10.0722 to 10.0733 MHz at code 14, `squirl run` of `tb_fixed` with the
extracted `osc_core`).

`xschem/spice/cs_ramp.sh` runs the power-up case with 1 us and 10 us
ramps at the five processes, -40, 27 and 125 C, 1.62 and 1.98 V, on
`build/mixed/latch_osc.spice`, and wrote `doc/runs/cs_ramp.txt`. The
lowest CS over those 60 runs is -0.076 V (fs, 125 C, 1.62 V, 10 us ramp),
CS never rises above the supply, and H ends low in every run. `tests/bench_startup.test` runs the schematic bench
with the hold tied off in a copy (`tests/faults/cs_hold_off.patch`), and
`cs_low_v` then falls below -0.3 V.

### Cold start

The `cold` bench runs the power-up case alone, at ss and sf, -40 C,
1.62 V, with one mismatch sample a run. `start_ok` is 1 where CLK runs at
the end of the 3 us run with its last five periods within 1% of their
mean. The bench also prints the number of CLK rises, H and R at the end
as shares of the supply, and the lowest CS voltage. Row `start_cold`
takes 4 samples at each corner. `make start-cold` runs 400 at each, and
`squirl cold` tallies them into `doc/runs/start_cold.txt` and exits 1
where a sample has no clock. A sample takes about 20 s, so the 400-sample
run is kept out of CI. `tests/bench_cold.test` checks the measure on
stand-in clocks and the tally.

## Period jitter

`tb_jitter` runs through `squirl jitter`, or the Tcl driver (`make jitter`
for the jitter runs alone, and a 30-period short form in `make test`), because Squirl places its noise sources inside
`latch_osc` and `osc_core` before the run. One ngspice run per corner does
the following:

1. It searches the code at 27 C and 1.8 V, as the clock bench does, or
   takes the code that it is given.
2. It runs the clock at that code and reads CS and AN at the instant when B
   falls through half the supply, which is when the ramp on AN trips M4.
3. A copy of `bias_trim` drives JCS, which is held at that CS voltage.
   `HJS` turns the copy's output current into a voltage, and `.noise` gives
   the output current density of the charging source and its mirror chain.
   Squirl adds copies of M4 and MPB of `osc_core`, taken from the netlist.
   A DC sweep finds their static trip point (B at half the supply), and
   `.noise` gives the noise of the comparison device and its pull-up,
   referred to its gate.
4. It turns the densities into noise sources and runs the clock for the
   asked number of periods plus three, with a 0.1 ns step. Each period,
   from the second CLK rising edge on, is one trig-targ measure.

The current density has two parts, seen at tt:

- a white floor, 8.4 pA/rtHz from 10 to 100 MHz, from the charging
  mirror's own channel noise;
- the mirror chain's noise, 2.3 pA/rtHz at 316 kHz, which falls above a
  pole at about 1.3 MHz (the large gate of the charging mirror).

Below 300 kHz flicker noise rises, to 8.9 pA/rtHz at 1 kHz.

The floor density is read at 31.6 MHz. The chain's density is the value at
316 kHz less the floor, and its corner is where that excess falls to half,
interpolated on the log axis. The gate density is read at 31.6 MHz.

**From density to source.** Unit gaussian samples every NT, linear in
between, have the one-sided density 2 NT below 1/(2 NT). A gain
sqrt(S / (2 NT)) therefore gives the density S. This is trnoise's
amplitude NA = sqrt(S / (2 NT)) for a source sampled every NT. With
NT = 1 ns the samples are white to well past the latch's pole and the
25 ns ramps. Each source is a unit sample source scaled by that gain:

- the floor, a current source at CS;
- the chain, a current source at CS whose samples pass first through one
  pole at the chain's corner (1 ohm and 1 / (2 pi fc)), so its density
  falls as the `.noise` curve does;
- at each comparison device (M1, M4), a voltage source in series with the
  gate.

We do not use ngspice's trnoise itself. In ngspice 45, setseed, `set
rndseed` in `.spiceinit` and `.options seed` all leave two runs of the same
trnoise deck with different samples. The project needs fixed seeds, so
Squirl draws the samples from Tcl's seeded generator (seed 1 unless given)
and an XSPICE filesource plays them, linear between samples. A PWL source
would carry the same samples, but its breakpoint at every sample gave the
noise-free clock 142 ps rms of period jitter of its own (40 periods, tt,
1 ns samples, 0.2 ns step). The filesource sets no breakpoints. The
remaining numerical floor is the run with every gain at zero
(`jitter_floor` of `make characterise`, `--gain 0` of `squirl jitter`).

**Hand figure.** For white current noise on a ramp, sigma_T =
sqrt(S_I * T_half / 2) / Ic per ramp. A CLK period holds four ramps, so its
sigma is twice that, with T_half a quarter of the period. The chain's
noise changes little within a period and moves the whole period by
T dI / Ic, where dI^2 = S_chain * pi * fc / 2 is the noise of one pole. The
two parts add in quadrature. The comparison devices' part is left out of
the hand figure.

**Tests.** `tests/jitter.test` runs the short form (30 periods at tt, with
the code of the sizes file). It checks that the rms period jitter lies
within 1.5 times the hand figure from the same run's densities, which
catches a factor of 2 in a density, a gain or the ramp count. It also runs
the floor source alone, with the gain that the run sized from `.noise`,
and compares the density of its 200 window means with the `.noise`
density, within 25%.

Not modelled:

- flicker noise below 316 kHz, which moves the frequency over more than
  30 periods and is taken out by the calibration against the crystal;
- the noise of IREF, which comes from outside the block;
- supply noise;
- the noise of the buffers, the detector and the divider;
- the change of the floor density along the ramp, as CS rises with AN.

The copies of `bias_trim`, M4 and MPB hang on VDD, so the bench's supply
current is not the block's, and the bench prints none.

## Own sweeps

The `supply`, `iref` and `trimcode` benches, and `tempco` at every corner,
run in the Tcl driver (`make characterise`, see Characterisation below).
Like `squirl bench`, it swaps the corner into the deck's `.lib` line and
appends the temperature and supply, as the sign-off tool does.

Two checks against second figures:

- The trim search and the full code sweep agree at every corner: the
  search code of the supply bench equals the nearest code of the sweep at
  tt, ss, ff, sf and fs (14, 19, 10, 11 and 17 in `doc/datasheet.md`, Trim
  code, from the characterisation of 2026-12-25 22:41 UTC), and the
  frequency rises with the code at every corner. At tt codes 14 and 15 lie
  almost equally near 10 MHz (9.962 and 10.040 MHz), so an extraction of
  the same layout may take either (see the datasheet, Tools).
- IREF moves the ramp but not the delay, so the frequency sensitivity to
  IREF is the ramp's share of the half period. At tt that is
  (25 - 3.36) / 25 = 0.87, or 8.7% for a 10% change, against 8.3% from the
  `iref` bench. The rest is the drop of the charging current through the
  mirror chain at the new current.

## Divider check

The extraction of `div2` (`signoff extract signoff/latch_osc.toml div2`)
was run once in a deck of its own, which is not kept in the repository. CK
is a 20 MHz square wave with 0.2 ns edges, EN is low for 200 ns, high to
1000 ns and low again, and CLK drives 50 fF. The run is 1.3 us long with a
0.05 ns step, one ngspice thread (2026-12-24 22:00 UTC).

| corner | CLK period | duty cycle | CLK while EN is low |
|---|---|---|---|
| tt, 27 C, 1.8 V | 100.0 ns | 49.97% | 0.030 mV at most |
| ss, 125 C, 1.62 V | 100.0 ns | 50.03% | 0.034 mV at most |
| ff, -40 C, 1.98 V | 100.0 ns | 49.93% | 0.035 mV at most |

At tt, CLK first rises 0.8 ns after the first CK edge that follows EN,
0.2 ns later than on the schematic netlist in the same deck. The check was not run on the
netlist that signoff simulates for `latch_osc`, where `div2` is still its
schematic.

## Guard ring check

`layout/check_guard_ring.py` reads a GDS of the block with the KLayout
Python module and confirms its two guard rings on the flattened top cell:

- a p-tap ring on VSS (tap under psdm, outside nwell) round every gate of
  `latch_osc` (poly AND diff);
- an n-well ring on VDD (tap under nsdm, inside nwell) round every PMOS gate
  (poly AND diff AND nwell) of the instances of `bias_trim`.

We run it as

```
${PYTHON_EXE:-python3} layout/check_guard_ring.py build/layout/latch_osc.gds [--top latch_osc] [--pmos-cell bias_trim]
```

The ring is the merged tap polygon with a hole that holds the most of its
gates, and every one of them must lie strictly inside that hole (a gate
touching the inner edge counts as outside). The met1 over the ring, cut to
the ring's tap, must itself form a loop round the same gates. The ring
width is the furthest the hole can be grown while it stays on the tap, and
the centre line is the hole grown by half that width. The ring is split
into one band per side of the centre line, cut along the corner bisectors,
and each contact is projected onto the side of its band.

A licon1 counts where it lies on the ring's tap under li1, and an mcon where
it lies on the ring's tap under both li1 and met1. No stretch of the centre
line may be longer than 2.0 um without a licon1, nor without an mcon,
measured from contact edge to contact edge. The script prints these
figures, one `name = value` line each, then `guard ring check: pass`, or a
`guard ring check: FAIL: reason` line for each failure and exit status 1.

| figure | meaning |
|---|---|
| `gates_total`, `pmos_gates_total` | gates the p-tap and n-well rings must enclose |
| `max_contact_gap_um` | the contact rule, 2.0 um |
| `ptap_ring_closed` | 1 when a loop of p-tap has a gate in its hole |
| `ptap_gates_inside` | gates strictly inside that hole |
| `ptap_ring_width_um`, `ptap_ring_length_um` | ring width and centre-line length |
| `ptap_licon_count`, `ptap_mcon_count` | contacts that count, as above |
| `ptap_licon_gap_um`, `ptap_mcon_gap_um`, `ptap_longest_gap_um` | longest stretch without each contact, and the larger |
| `ptap_met1_closed` | 1 when the met1 over the ring is a loop round the same gates |
| `nwell_...` | the same for the n-well ring |

`tests/guard_ring.test` writes its cases with `tests/cases/guard_ring/cases.py`
and checks each one. On the good case the figures match a hand count of
the drawing. The p-tap ring is 0.5 um wide on a 40 x 30 um box with a
contact every 1.5 um, and the n-well ring 0.5 um wide on an 8 x 6 um box
with a contact every 1.3 um.

| figure | hand count | script |
|---|---|---|
| `ptap_ring_length_um` | 2 x (39.5 + 29.5) = 138.0 | 138.000 |
| `ptap_licon_count`, `ptap_mcon_count` | 138.0 / 1.5 = 92 | 92, 92 |
| `ptap_longest_gap_um` | 1.5 - 0.17 = 1.33 | 1.330 |
| `nwell_ring_length_um` | 2 x (7.5 + 5.5) = 26.0 | 26.000 |
| `nwell_licon_count`, `nwell_mcon_count` | 26.0 / 1.3 = 20 | 20, 20 |
| `nwell_longest_gap_um` | 1.3 - 0.17 = 1.13 | 1.130 |

The script figures come from

```
python3 tests/cases/guard_ring/cases.py build/tests/guard_ring
python3 layout/check_guard_ring.py build/tests/guard_ring/good.gds
```

On the committed block (`make guard-ring`, 2026-12-25) the p-tap ring
encloses all 467 gates with a centre line of 509.4 um, 1496 licon1 and
1414 mcon, and its longest stretch without a contact is 0.305 um. The
n-well ring encloses the 340 PMOS gates of `bias_trim` with a centre line
of 367.6 um and 0.310 um at most without a contact. Both met1 loops are
closed. With the p-tap ring deleted from the generator
(`tests/faults/no_guard_ring.patch`) the check fails with "p-tap ring
leaves 419 of 467 gates outside its hole": the ring of `osc_core` alone
is then the largest loop, and it holds 48 gates.

To pass, the layout must draw each ring as one closed band of tap of even
width, with its implant over the whole band and, for the p-tap ring, no
nwell over it. The met1 loop must be unbroken, so signals leave the rings
in met2. Other tap that joins a ring from inside must be narrower than the
ring, or kept clear of it. A wider strip is taken as part of the ring, and
the centre line then runs round the strip and finds no contacts there.
This false failure is kept as a listed miss (`guard-6.1`).

## Reduced RC netlist

signoff extracts `latch_osc` with wire resistance (`parasitics = "rc"`).
Magic's RC netlist of the block has 16,439 resistors and 455 devices,
puts every device terminal on a node of its own and adds a mesh of
parallel resistors, many of them above 100 kOhm. One point of the `fixed`
bench at tt on it took 880 s of CPU (below), and CI has about 20 s a point.
The netlist that signoff simulates is therefore `build/reduced/latch_osc.spice`,
which `squirl reduce` writes from Magic's and `extracted = "$reduced"`
names (`make reduced`).

    tclsh squirl/squirl.tcl reduce ?--budget SECONDS? ?--ratio R? ?--array FINGERS? ?--no-merge? IN.spice OUT.spice

It reads one flat `.subckt` as `signoff extract` writes it, where a net is
its bare name and its pieces are `NET__*`:

- Each net gets an Elmore bound, the sum over its pieces of the
  shortest-path resistance from a root times the capacitance on the piece.
  The Elmore delay to any piece is at most this sum, because the transfer
  resistance between two pieces is at most the effective resistance from
  the root to either one, and that is at most the shortest path. A port is
  rooted at its bare node. Any other net takes the worst of its pieces that
  hold a drain or source.
- The capacitance of a piece is every capacitor on it at full value, plus
  the wiring of each net other than a port that a channel on the piece
  charges. Fingers of one device share that charge.
- The nets of every matched array are collapsed first, whatever their
  bounds. An array is a group of at least `--array` fingers (default 8)
  of one model, W and L whose nets are the same once every net is
  collapsed: the mirror fingers, the bit-3 and bit-4 legs and their
  switches. Their resistors only spread the array's own currents over its
  fingers, and once the nets are whole the fingers merge into one device
  each.
- The other nets are collapsed onto their bare names from the least bound up, while
  the bounds of the collapsed nets add up to at most the budget. A
  collapsed net moves each crossing on it by at most its bound, and each
  net crosses twice a period, so the budget bounds the error of the half
  period. The default is 2.5 ps, 1e-4 of the 25 ns half period, or a tenth
  of the 0.1% that the finest row resolves.
- A kept net loses each resistor whose ends another of its paths joins
  with at most `ratio` times its resistance (default 1e-3), largest first.
  Such a resistor carried at most that share of the current in the
  parallel path.
- Every capacitor is kept and renamed onto the collapsed node. One between
  two pieces of a collapsed net is dropped and counted. The command fails
  if less than half of the capacitance is left, because signoff would
  refuse the netlist.
- Parallel fingers whose terminals now coincide are merged, as in
  `squirl splice --merge`. A merged device keeps the drawn finger width and
  the mean diffusion of its fingers, and carries their count as `m` (for
  ngspice) and `mult` (for the kit's mismatch term). The kit writes its
  corner shift of the threshold in the instance W, so a device of the
  summed width would take the shift of a wide device at every corner but
  tt. netgen deletes `mult` and multiplies by `m`, so the netlist still
  matches the schematic.

It fails on a missing or empty file, on a file that is not one extracted
subcircuit, on an unknown or garbled line, and on a resistor of 0 ohm or
one that joins two nets.

signoff accepts `extracted` together with `parasitics = "rc"` on a cell.
It then runs no RC extraction of its own. The pex item compares the
netlist's capacitance with Magic's capacitance-only extraction (720.4 fF of
720.4 fF for `bias_trim`) and matches its devices and ports to the
schematic, so the item reads "720.4 fF and 0 resistors of wiring".

### Whole block

`make reduced` runs signoff's pex with the reduced netlist taken away
(`signoff run signoff/latch_osc.toml --only pex -D reduced=`), which then
writes Magic's RC netlist to `build/signoff/latch_osc/netlists/latch_osc.spice`,
and reduces it with the defaults. On the committed layout:

| | nets | resistors | devices | capacitance |
|---|---|---|---|---|
| Magic's RC netlist | 56 | 16,439 | 455 | 1009 fF |
| array nets collapsed | 9 (IREF, VDD, VSS, CS, PBIAS, PC, S3, S4, TB4) | | | |
| collapsed within the 2.5 ps budget | 9 (the TRIM inputs, EN and others) | | | |
| kept with RC | 38 (A, B, AN, BN, AB, ABUF, the latch, detector and divider nets, the bit-0 to bit-2 legs, the bit-0 to bit-3 switch gates) | 295 | 133 | 1009 fF |

We compared it with Magic's netlist on the `fixed` bench at tt and fs, 27 C,
1.8 V, code 14, without mismatch (`signoff sim signoff/latch_osc.toml fixed
--corner tt,fs --samples 0 -j 2 -D reduced=NETLIST`, each netlist in turn,
2026-12-25 21:12 UTC), on the layout before the leg switches were widened
to 1.68 um and MHR grew to four fingers. The third row is the
same reduction with each array merged into one device of the summed width,
as `tests/faults/summed_width_merge.patch` writes it.

| netlist | CPU s a point | tt MHz | tt uA | fs MHz | fs uA |
|---|---|---|---|---|---|
| Magic's RC netlist | 880 | 9.93631 | 32.824 | 9.74820 | 32.740 |
| reduced (signed off) | 10 | 9.96030 (+0.24%) | 32.982 (+0.48%) | 9.76530 (+0.18%) | 32.852 (+0.34%) |
| reduced, summed width | 10 | 9.96030 (+0.24%) | 32.978 (+0.47%) | 9.92950 (+1.86%) | 33.397 (+2.01%) |

The reduced netlist reads the clock 0.18 to 0.24% fast at both corners. That
comes from the resistance of the supply and array nets, which stays out of
it, and the trim takes it out: every row but c is judged at a trimmed code,
and a code step is 0.75%. Row c (33.0 uA against 50 uA) keeps its margin.
With the summed width the two agree at tt and part at fs, because the
kit's corner shift of the threshold follows the instance W. The Magic runs
shared the cores with a sign-off run, so their times are upper bounds.

`squirl reduce-check MAGIC REDUCED` holds the same comparison at DC in
`make test` (test reduce-9.1): both netlists with EN low at tt and fs and
codes 0, 16 and 31, where the charging current flows through the steering
pair into the discharged node. Each supply current must be within 0.1% of
Magic's and the trim span (code 31 less code 0) within 1%. On the same
layout as the table above:

| corner | supply current | trim span |
|---|---|---|
| tt | -0.030 to -0.044% | +0.224% |
| fs | -0.030 to -0.044% | +0.225% |
| fs, summed width | +1.78 to +2.02% | +6.27% |

We have not traced the 0.04% that the reduced netlist draws less at DC.

### Stand-in results

The whole block has no layout yet, so we tried the reduction on the three
cells that are drawn. Each was extracted with `parasitics = "rc"`
(`signoff extract` on a copy of `signoff/latch_osc.toml` with a `[[cell]]`
entry for each), reduced cell by cell and spliced into the schematic of
`latch_osc` with `squirl splice`. Every figure below comes from
`signoff sim COPY fixed --schematic --corner tt --samples N` on a copy of
the configuration whose `latch_osc` schematic is the spliced netlist, at
tt, 27 C, 1.8 V and code 14, with one ngspice thread a run (2026-12-25). The
time is the CPU time of one point.

| cell | devices | resistors | above 100 kOhm | capacitance |
|---|---|---|---|---|
| `osc_core` | 58 | 3019 | 1216 | 129.2 fF |
| `div2` | 32 | 672 | 241 | 37.3 fF |
| `bias_trim` | 377 | 5954 | 2421 | 720.4 fF |

At the defaults, 5 of the 24 nets of `osc_core`, 5 of 17 in `div2` and 7
of 23 in `bias_trim` are collapsed, and 928, 174 and 2075 resistors are
dropped. No fingers merge, because the mirror's nets stay whole, so every
netlist below that keeps RC has the same devices in the same order and
draws the same mismatch.

| netlist (`squirl reduce` options) | s a point | nominal MHz | nominal uA | sample 1 MHz | sample 2 MHz |
|---|---|---|---|---|---|
| Magic's, not reduced | 365 | 9.97989 | 32.759 | 9.89086 | 10.08379 |
| defaults | 274 to 288 | 9.98014 | 32.764 | 9.89230 | 10.08309 |
| `--ratio 0.1` | 130 to 139 | 9.97952 | 32.773 | 9.89167 | 10.08081 |
| `--budget 1e-8 --no-merge` | 21 | | | 9.92356 | 10.11446 |
| `--budget 1e-8` | 5 | 10.00958 | 32.774 | | |

At the defaults the reduced netlist agrees with Magic's within 0.015% in
frequency at every run, and within 0.14% in current. It is only 1.3 times
faster. A budget of 10 ns collapses every net and merges the mirror's
fingers, which brings a point to 5 s, but the frequency is then 0.30% high
in the nominal run, and 0.30 to 0.33% high at the two samples without the
merge. Merged fingers draw other mismatch values than Magic's netlist, so
only the nominal run compares those two.

To see where the 0.30% comes from, we kept one cell's RC and collapsed the
other two (`--budget 1e-8`). The rows that keep only some nets of a cell
were made with a scratch script that collapses the named nets, which is
not in the repository.

| kept with RC | nominal MHz | against all collapsed | s a point |
|---|---|---|---|
| none | 10.00958 | | 5 |
| `osc_core` | 9.98910 | -0.205% | 51 |
| `osc_core`, VDD and VSS only | 9.99989 | -0.097% | 20 |
| `osc_core`, all but VDD and VSS | 10.00111 | -0.085% | 8 |
| `div2` | 10.01010 | +0.005% | 14 |
| `bias_trim` | 10.00037 | -0.092% | 234 |
| `bias_trim`, all but VDD, pc and CS | 10.00614 | -0.034% | 14 |

The wiring resistance of `osc_core` and of `bias_trim` each moves the
frequency by about 0.1%, and in `osc_core` the supply nets count as much as
the timing nets. On this stand-in the farthest device terminal of a supply
net is 0.5 to 3.8 kOhm from its label. The mirror's fingers merge only
when VDD, pc and CS of `bias_trim` are collapsed, whose bounds are 644, 548
and 264 ps, and that alone moves the frequency by 0.06%. No budget that the
criterion can justify brings a point near 20 s, so the RC sign-off of
`latch_osc` does not fit in CI with this reduction while the layout's
supply and gate wiring have this resistance. The nearest we found keeps
`osc_core` with `--budget 0 --ratio 0.1`, collapses `div2` and only VDD,
pc and CS of `bias_trim` (scratch script), and gives 29 s a point at
+0.055% in the nominal run. The criterion does not support that choice.

The mesh rule costs little. With `--ratio 0.1` a point is 2.6 to 2.8
times faster than Magic's netlist, and the frequency agrees within 0.03%
at every run.

## Characterisation

The Tcl driver (`squirl characterise`, `make characterise`) runs every
characterisation bench in one pool of workers. Each worker has a run folder
of its own and runs one ngspice thread, and there are as many workers as
`nproc` gives (`SQUIRL_JOBS` sets another number).

| run | bench | corners | condition |
|---|---|---|---|
| `clock` | `clock` | tt | 27 C, 1.8 V |
| `tempco` | `tempco` | all five | 1.8 V, -40 to 125 C |
| `supply` | `supply` | all five | 27 C, 1.62 to 1.98 V |
| `iref` | `iref` | all five | 27 C, 1.8 V, 1.9 to 2.1 uA |
| `trimcodes` | `trimcode` | all five | 27 C, 1.8 V, every code |
| `jitter`, `jitter_floor` | `jitter`, 200 periods | tt, ss, ff; tt silent | 27 C, 1.8 V |

It saves each run in `doc/runs/` with its command, date and tool.
`make yield500` adds `doc/runs/yield500.txt` with every sample.

The driver reads a figure only when the bench prints it once. A figure
that is missing, garbled or printed twice fails the run. A measure that a
loop repeats, and that is not a figure of the bench, keeps its last value.

`make datasheet` writes `doc/datasheet.md` and its plots (gnuplot) from the
saved runs and from the last sign-off run's `spec/table.md` and
`spec/values.csv`. `make test` writes it again after the sign-off run, so
the CI log shows which tool made each table. The driver's clock at tt must
agree with signoff's figure of row a within 0.1%, or the datasheet is not
written. The saved runs then no longer match the design, and `make
characterise` must run again. Magic numbers the taps of the RC extraction
anew on each run, and ngspice solves the renumbered netlist within its
tolerances, so two builds of one layout read a point up to 338 ppm apart
(CACE's trim code run of 09:06 against the driver's of 04:54, sf, code 17,
2026-12-25) and a tighter bound would fail on the same design.

## CACE

CACE runs the project's own benches. `squirl cace-template BENCH.sch
PART.spice OUT.sch` copies `xschem/tb_NAME.sch` and changes only its
MODELS block, which must be the kit's `.lib ... sky130.lib.spice tt` line:

    .lib CACE{PDK_ROOT}/CACE{PDK}/libs.tech/combined/sky130.lib.spice CACE{corner}
    .include CACE{DUT_path}

It then adds `cace/templates/tb_NAME.spice` as a code block named CACE.
That block sets `vdd`, `iref` and the temperature from CACE's conditions
and writes the data file after the bench's own control block has run. The
bench's own `.param vdd=1.8 iref=2u` line comes earlier in the netlist,
and ngspice keeps the last definition of a parameter, so CACE's values
hold.
The command fails on a bench with no MODELS block, with two, or with other
models, on a file that is not an xschem schematic, and on a part that
writes no data file or holds a quote (`tests/cace.test`).

Every part but row e's, which has not been run, writes its figures with
`wrdata`, which keeps the ten digits set by `numdgt` where `echo` gives
six. The first column is wrdata's scale, which `cace/latch_osc.yaml`
reads as `null`. Figures that the
bench takes from a `meas` line (supply current, start-up time) carry
seven digits, as the measure gives them. `wr_singlescale` refuses vectors
longer than the scale of the constants plot, so the trimcode part writes
one row a code with `appendwrite` set, 32 rows a run.

`squirl cace-record` writes each run file in `doc/runs/` from CACE's run
folder. Every row of a run gives one result line with the run's
conditions, read from its `conditions.yaml`. The tempco bench sets its
own temperatures and the supply bench its own supplies, so CACE gives
those runs no such condition, and their lines name only the corner and
the other condition (`--conditions`). A run that wrote no data file,
another number of rows than the target asks for (`--rows`, 1 unless
given), rows of unequal length, or a figure that is not a finite number
becomes an error line and fails the trial, as does a non-zero exit of
CACE and every ERROR line of its log.

Every target runs on the reduced RC netlist and saves
`doc/runs/cace-NAME.txt`:

| target | bench | corners | conditions |
|---|---|---|---|
| `make cace-clock` | clock | tt | 27 C, 1.8 V |
| `make cace-corners` | clock | all five | 27 C, 1.8 V |
| `make cace-spread` | clock | all five | -40, 27 and 125 C, 1.62, 1.8 and 1.98 V |
| `make cace-tempco` | tempco | all five | 1.8 V, the bench's own -40 to 125 C |
| `make cace-supply` | supply | all five | 27 C, the bench's own 1.62 to 1.98 V |
| `make cace-iref` | iref | all five | 27 C, 1.8 V, the bench's own 1.9 to 2.1 uA |
| `make cace-trimcode` | trimcode | all five | 27 C, 1.8 V, every code |
| `make cace-startup` | startup | all five | 27 C, 1.8 V, code 16 |

The jitter bench does not run under CACE, because Squirl sizes its noise
sources and places them inside the block before ngspice runs, and CACE
2.13.0 has no tool that runs a command. Its table comes from the Tcl
driver. The mismatch rows (row e, `sigma_tt`, the trim extremes) and the
stretch row to 150 C have not been run under CACE, and signoff makes the
specification rows. The datasheet still takes its tables from the Tcl
driver.

### CACE against signoff

The two comparisons below were made in the morning of 2026-12-25 on the
reduction that merged each array into one device of the summed width,
and on the layout before the leg switches and MHR changed. The CACE runs
now in `doc/runs/` were made on the layout with the drawn finger widths,
on the extraction of the Tcl driver's runs of 22:41 UTC, and the
datasheet compares each of their points with the driver or with signoff.
The two sections are kept for the method, not for their figures.

We ran the clock bench at tt and ss, 27 C, 1.8 V with both tools on the
same netlist, `build/reduced/latch_osc.spice`, and at two points of row b
that move the supply and the temperature (2026-12-25):

- signoff: `signoff sim signoff/latch_osc.toml clock --corner tt,ss --at
  temp=27 --at vdd=1.8 -j 1 --out build/cmp/signoff` (24 s), and the same
  with `--corner ss --at temp=27 --at vdd=1.62` and `--corner fs --at
  temp=125 --at vdd=1.98`;
- CACE: `make cace-corners` (`doc/runs/cace-corners.txt`) and `make
  cace-spread CACE_JOBS=2` (`doc/runs/cace-spread.txt`).

| point | tool | MHz | duty cycle % | uA | code |
|---|---|---|---|---|---|
| tt, 27 C, 1.8 V | signoff | 10.035475406 | 49.926289433 | 32.99224 | 15 |
| | CACE | 10.035475406 | 49.926289433 | 32.99224 | 15 |
| ss, 27 C, 1.8 V | signoff | 9.9792763694 | 49.949970561 | 32.40739 | 18 |
| | CACE | 9.9792763694 | 49.949970561 | 32.40739 | 18 |
| ss, 27 C, 1.62 V | signoff | 9.8762681375 | 49.942954675 | 31.20880 | 18 |
| | CACE | 9.8762681375 | 49.942954675 | 31.20880 | 18 |
| fs, 125 C, 1.98 V | signoff | 10.225503018 | 50.020093113 | 40.47778 | 15 |
| | CACE | 10.225503018 | 50.020093113 | 40.47778 | 15 |

Every figure agrees to the last digit printed, 1e-10 of the frequency, so
CACE's supply and temperature reach the deck as signoff's do. signoff
includes the files of the kit's section one by one, where CACE's deck
reads the same section with `.lib`. Otherwise the two decks differ in the
order of their lines and in lines that move no figure here: signoff's
`.option seed=1` and spare parameters, and the `norefvalue` and
`sourcepath` lines of its init file.

A different netlist does not compare at all. With `--source schematic`
CACE simulates its own netlist of the schematic, which has no wiring
capacitance, and the clock bench at tt then gave 10.656720394 MHz at
code 0, the slowest code (`cace cace/latch_osc.yaml --source schematic
--jobs 1 --run-path build/cace/runs-schematic --parameter clock_tt` with
the environment of the make targets, 2026-12-25, 10 s). The trim is
centred on the extracted block, so the make targets take the rcx source.

### CACE against the Tcl driver

The tempco, supply, iref and trimcode benches ran under CACE at the five
corners on the reduced RC netlist (`make cace-tempco`, `make cace-supply`,
`make cace-iref` and `make cace-trimcode`, each with `CACE_JOBS=2`,
started on 2026-12-25 between 09:00 and 09:23 UTC). We compared every figure with the Tcl
driver's tables of `make characterise` (2026-12-25 04:54 UTC), which
print seven digits, so a difference below 1 ppm is rounding. The
start-up bench has no driver table and was compared with signoff's
`startup`, `powerup` and `release` rows of the sign-off run kept in
`tests/fixtures/signoff_run`.

| bench | figures | largest difference | within 10 ppm | within 2 ppm |
|---|---|---|---|---|
| tempco | frequency at five temperatures | -117 ppm (ff, -40 C) | 15 of 25 | 11 of 25 |
| | TC | -0.67 ppm/°C (ff, 79.55 against 80.22) | | |
| supply | frequency at five supplies | +87 ppm (ff, 1.71 V), -87 ppm (ff, 1.98 V) | 16 of 25 | 11 of 25 |
| | supply current | -0.41% (ss, 1.8 V) | | |
| iref | frequency at three currents | +76 ppm (ff, 1.9 uA) | 10 of 15 | 7 of 15 |
| trimcode | frequency at every code | -338 ppm (sf, code 17), -329 ppm (ss, code 3) | 115 of 160 | 75 of 160 |
| startup | start-up time | +0.16 ps (sf, 28.22590 against 28.22574 ns) | every corner | |
| | power-up and release | none, 1 at every corner in both | | |

The trim code is the same at every corner in the tempco, supply and iref
benches (15, 18, 11, 13 and 15 at tt, ss, ff, sf and fs). The
differences have no pattern. Most points of the trim code sweep agree
within 2 ppm, and single codes sit tens to hundreds of ppm off, at
different codes in each corner. The clock at tt, 27 C, 1.8 V agrees
within 0.54 ppm in the tempco, supply and iref benches, and that point is
all that the datasheet's check against row a sees.

To tell the tool from the netlist, we ran the driver's iref bench again
on the netlist that CACE simulated (`SQUIRL_JOBS=2 tclsh
squirl/squirl.tcl characterise --benches iref --core
build/reduced/latch_osc.spice --out build/cmp/driver`, 2026-12-25 09:26
UTC, 114 s). It gave CACE's figures at all 15 points to the seven digits
it prints (9.595393 MHz at ff, 1.9 uA, against 9.594664 MHz in the saved
table). The two tools agree, and the differences come from the
extraction behind the saved tables. The sign-off run kept in
`tests/fixtures/signoff_run` gives the driver's figures (`tc_tt`
41.451 ppm/°C and 10.040969 MHz at tt, -40 C, 1.8 V, against 41.391
ppm/°C and 10.039953 MHz under CACE), so it was made on that extraction
too. Its start-up rows still agree with CACE within 0.16 ps. The layout generators have changed
three times since 04:54 UTC, and Magic names the RC taps anew on each
run, so we cannot say which of the two moved the figures. The size of the
moves shows that one frequency point of these benches can move by a few
hundred ppm between two extractions, not by 1 ppm.

We then ran `make characterise` again on the extraction that CACE
simulated (2026-12-25 09:30 UTC, 4 workers, 1153 s of wall time). Its
tempco, supply, iref and trimcode tables agree with CACE within 0.48 ppm
at every point, which is the rounding of the driver's seven digits, and
the datasheet is written from these tables.

Two CACE benches also differ at a point that both run on one netlist:
the supply bench gives 9.8886870058 MHz at sf, 27 C, 1.62 V and the
clock bench of `make cace-spread` 9.8887319877 MHz (4.5 ppm). The two
decks reach that run from different operating points (1.8 V against
1.62 V), which we take to be the cause but have not checked.
