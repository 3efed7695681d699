# Behavioural model

`views/latch_osc.v` is the Verilog view of `latch_osc` for digital
simulation. It gives CLK at the characterised period of each trim code, so
the logic that the clock times can be simulated with the trim word it will
see. It has the ports of the symbol and of the top cell, in the same order.

| port | dir | in the model |
|---|---|---|
| VDD | inout | supply, under `` `ifdef USE_POWER_PINS ``; CLK is X unless VDD is 1 and VSS is 0 |
| VSS | inout | ground, under `` `ifdef USE_POWER_PINS `` |
| IREF | inout | reference current, a plain wire that the model does not read |
| EN | in | high runs the clock, low holds CLK low at once; X on EN gives X on CLK |
| TRIM[4:0] | in | trim code, TRIM[4] the most significant bit; X or Z on any bit gives X on CLK while EN is high |
| CLK | out | the clock |

## Timing

Every figure is at tt, 27 C and 1.8 V on the reduced RC netlist that
signoff simulates.

- The period of each code is the reciprocal of the `trimcodes` run of the
  characterisation (`make characterise`, rows `tt freq_cNN_mhz`, 2026-12-25
  22:41 UTC), 112.148 ns at code 0, 99.604 ns at code 15 and 89.233 ns at
  code 31. The timescale is 1ns/1fs and the periods are written to 1 fs.
- CLK is high for 49.94949% of each period at every code, the duty cycle
  of the `clock` run of the same characterisation (code 14).
- The first CLK rise comes 28.758 ns after EN rises, the tt figure of the
  start-up row in the sign-off run of the datasheet (0.02875767 us,
  measured at code 16). The start-up bench finds the first CLK period
  already within 1% of the settled one, so the model runs full periods
  from that edge. The delay does not follow the code.
- EN low resets the divider, so CLK falls as soon as EN falls and stays
  low. The model has no delay there.
- On a TRIM change the model keeps the share of the half period still to
  run and times it at the new code, so the period across the change lies
  between the two codes' periods and the next period is the new code's.
  The block does not follow this. Its leg switches disturb the mirror gate
  PC, which settles slowly, so its period takes microseconds to reach the
  new code's, and TRIM must be static while the clock times anything.

The model has no supply, temperature, corner, reference current or
mismatch dependence, and no jitter. The start-up after a supply ramp with
EN high and the release from the both-low state are not modelled.

## Generation

`views/latch_osc_model.tcl` writes the model from the two characterisation
runs and the sign-off start-up figure, and the model names the runs with
their command and date lines. `make model` writes it to
`build/views/latch_osc.v`, and the `[[rebuilt]]` entry of the sign-off
configuration compares that with the committed copy, so a new
characterisation or sign-off fixture fails sign-off until the model is
regenerated and committed. `make test` and `make signoff` build it first.
The script fails on a missing run, a missing or repeated code, a code
beyond 31, a stopped clock at any code, an unparsed line and a missing
start-up row.

## Testbench

`make test-verilog` (a prerequisite of `make test`) compiles
`tests/verilog/tb_latch_osc.v` with the committed model in Icarus Verilog,
once with `USE_POWER_PINS` and once without, and runs it with the
frequencies at codes 0, 15 and 31 and the start-up time given as plusargs,
read from the same runs as the model. Each check prints a PASS or FAIL
line, and the bench ends with `$fatal` on any failure, on a missing figure
and after 20 us without a CLK edge.

| check | passes when |
|---|---|
| CLK low while EN is low | no rising edge and no sample of CLK other than 0 with EN low, over 2.8 us of EN low while TRIM moves |
| period at codes 0, 15 and 31 | the mean of four periods lies within 0.5% of the table |
| first CLK period within the start-up time | the first rise comes within the start-up figure (0.5% allowed) and the first period lies within 1% of the settled one |
| CLK falls with EN | CLK is 0 half a nanosecond after EN falls while CLK is high |
| TRIM change from 0 to 31, and from 31 to 15 | the period across the change lies between the two codes' periods and the next four are the new code's within 0.5% |

`tests/verilog.test` generates the model from the case runs in
`tests/cases/verilog/`, applies one planted patch of that folder to a copy
and expects the bench to fail on each: code 15 0.6% slow, code 0 0.6% fast,
a clock that runs with EN low, a TRIM change that is ignored and a first
edge 0.6% late. A patch with code 31 0.4% slow passes. The
whole of `make test-verilog` takes about 0.1 s, and `tests/verilog.test`
about 0.5 s.

## Check against the extracted block

`make model-check` runs the `fixed` bench at code 8 on the reduced RC
netlist (`signoff sim` of a copy of the configuration whose deck differs
only in the code, `--corner tt --samples 0 -j 1`) and compares its
frequency with the model's period at that code. The run of 2026-12-25
22:59 UTC saved in `doc/runs/model_check.txt` gives:

| figure | fixed bench | model |
|---|---|---|
| frequency at code 8 | 9.5187637 MHz | 9.5187640 MHz (+0.000004%) |
| duty cycle | 49.912% | 49.949% |

The two frequencies agree to the rounding of the period, because the
trim code run and the fixed bench measure the same netlist with the same
clock run. The check confirms that the model carries the table through
unchanged, and it is not an independent measurement of the circuit. The
duty cycle at code 8 differs from the model's by 0.038 points. `tests/verilog.test`
checks that the saved comparison is within 0.5% and that its model figure
is the committed model's own. The point took about 10 s, and CI does not
run it.
