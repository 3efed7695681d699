# CACE datasheet of latch_osc, format 5.2 (CACE 2.13.0). Each template is
# the project's own testbench from xschem/, written into
# build/cace/templates by squirl cace-template: its MODELS block takes the
# corner from CACE and includes CACE's DUT netlist, and the lines of
# cace/templates/ are added. With --source rcx the DUT is the reduced RC
# netlist that signoff simulates (make cace-rcx). Results are written in
# SI units, because CACE scales each limit by its unit (9.9 MHz is
# compared as 9.9e6).
name: latch_osc
description: >-
  Latch-based relaxation oscillator on sky130 1.8 V devices: a trimmed 10 MHz
  clock (20 MHz core divided by two) from a 2 uA reference current, with a
  5-bit binary trim word searched at 27 C and 1.8 V as a tester would.
PDK: sky130A
cace_format: 5.2

authorship:
  designer: Squirl project
  creation_date: 2026-12-24
  license: null

paths:
  root: ..
  schematic: xschem
  layout: build/layout
  netlist: build/cace/netlist
  templates: build/cace/templates
  runs: build/cace/runs
  documentation: build/cace/doc

pins:
  VDD:
    description: Supply, 1.62 to 1.98 V, nominal 1.8 V
    type: power
    direction: inout
    Vmin: 1.62
    Vmax: 1.98
  VSS:
    description: Ground and substrate
    type: ground
    direction: inout
  IREF:
    description: 2 uA reference current into the pin
    type: signal
    direction: inout
  EN:
    description: High runs the clock; low stops it, discharges both timing nodes and resets the divider
    type: digital
    direction: input
    Vmin: VSS
    Vmax: VDD
  TRIM[4:0]:
    description: Binary trim word, TRIM[4] the most significant bit, static in operation
    type: digital
    direction: input
    Vmin: VSS
    Vmax: VDD
  CLK:
    description: 10 MHz clock after a divide-by-2, low while EN is low
    type: digital
    direction: output
    Vmin: VSS
    Vmax: VDD

default_conditions:
  corner:
    display: Corner
    description: Process corner of the sky130 models
    typical: tt
  temperature:
    display: Temperature
    description: Ambient temperature (the benches that trim still trim at 27 C)
    unit: °C
    typical: 27
  vdd:
    display: VDD
    description: Supply voltage (the benches that trim still trim at 1.8 V)
    unit: V
    typical: 1.8
  iref:
    display: IREF
    description: Reference current into IREF
    unit: µA
    typical: 2

parameters:

  # CLOCK BENCH (tb_clock): freq_mhz duty_pct idd_ua code, trimmed at 27 C,
  # 1.8 V for the run's process, then measured at the run's own condition.

  clock_tt:
    display: Clock at tt
    description: >-
      Rows a, c and d at tt, 27 C, 1.8 V with the best trim code. This is the
      parameter that make cace-clock runs.
    spec:
      freq:
        display: Frequency
        description: a) output frequency with the best trim code
        unit: MHz
        minimum:
          value: 9.9
        typical:
          value: any
        maximum:
          value: 10.1
      idd:
        display: Supply current
        description: c) supply current, reference current included
        unit: µA
        typical:
          value: any
        maximum:
          value: 50
      duty:
        display: Duty cycle
        description: d) output duty cycle
        unit: '%'
        minimum:
          value: 45
        typical:
          value: any
        maximum:
          value: 55
      code:
        display: Trim code
        description: Code found by the trim search (-1 when the clock stops)
        typical:
          value: any
    tool:
      ngspice:
        template: tb_clock.sch
        format: ascii
        spiceinit_path: build/cace/spiceinit
        suffix: .data
        variables: [null, freq, duty, idd, code]
    conditions:
      corner:
        enumerate: [tt]
      temperature:
        typical: 27
      vdd:
        typical: 1.8

  clock_corners:
    display: Clock at the five corners
    description: >-
      The clock bench at tt, ss, ff, sf and fs, 27 C, 1.8 V, each corner
      with its own code. This is the parameter that make cace-corners runs.
    spec:
      freq:
        display: Frequency
        description: b) output frequency with each corner's own code
        unit: MHz
        minimum:
          value: 9.7
        typical:
          value: any
        maximum:
          value: 10.3
      idd:
        display: Supply current
        description: Supply current, reference current included
        unit: µA
        typical:
          value: any
      duty:
        display: Duty cycle
        description: d) output duty cycle
        unit: '%'
        minimum:
          value: 45
        typical:
          value: any
        maximum:
          value: 55
      code:
        display: Trim code
        description: Code found by the trim search (-1 when the clock stops)
        typical:
          value: any
    tool:
      ngspice:
        template: tb_clock.sch
        format: ascii
        spiceinit_path: build/cace/spiceinit
        suffix: .data
        variables: [null, freq, duty, idd, code]
    conditions:
      corner:
        enumerate: [tt, ss, ff, sf, fs]
      temperature:
        typical: 27
      vdd:
        typical: 1.8

  clock_spread:
    display: Clock spread
    description: >-
      Rows b and d: frequency and duty cycle with each corner's own code
      (trimmed at 27 C, 1.8 V), -40 to 125 C, 1.62 to 1.98 V, five corners
      (45 points).
    spec:
      freq:
        display: Frequency
        description: b) output frequency with each corner's own code
        unit: MHz
        minimum:
          value: 9.7
        maximum:
          value: 10.3
      duty:
        display: Duty cycle
        description: d) output duty cycle wherever the clock runs
        unit: '%'
        minimum:
          value: 45
        maximum:
          value: 55
    tool:
      ngspice:
        template: tb_clock.sch
        format: ascii
        spiceinit_path: build/cace/spiceinit
        suffix: .data
        variables: [null, freq, duty, null, null]
    conditions:
      corner:
        enumerate: [tt, ss, ff, sf, fs]
      temperature:
        enumerate: [-40, 27, 125]
      vdd:
        enumerate: [1.62, 1.8, 1.98]

  clock_spread_150:
    display: Clock spread to 150 C (stretch)
    description: >-
      Stretch row: frequency with each corner's own code, -40 to 150 C, 1.62
      to 1.98 V, five corners (60 points). Printed only, never fails.
    spec:
      freq:
        display: Frequency
        unit: MHz
        minimum:
          value: 9.8
          fail: false
        maximum:
          value: 10.2
          fail: false
    tool:
      ngspice:
        template: tb_clock.sch
        format: ascii
        spiceinit_path: build/cace/spiceinit
        suffix: .data
        variables: [null, freq, null, null, null]
    conditions:
      corner:
        enumerate: [tt, ss, ff, sf, fs]
      temperature:
        enumerate: [-40, 27, 125, 150]
      vdd:
        enumerate: [1.62, 1.8, 1.98]

  # LOWV BENCH (tb_lowv): trimmed_ok freq_mhz code error_1v8_pct code_1v8

  lowv_yield:
    display: Low-voltage trim yield
    description: >-
      Row e: share of 40 mismatch samples at ss, 27 C, 1.62 V that trim to
      within 1% of 10 MHz with their own code (trimmed_ok, mean over the
      samples). The sign-off tool turns on the sky130 mismatch models
      (MC_MM_SWITCH=1) with seeds 1 to 40, and the template does the same.
      Not run under CACE so far.
    spec:
      trimmed_ok:
        display: Trimmed within 1%
        description: e) mean of trimmed_ok over the samples
        minimum:
          value: 0.95
          calculation: average
          limit: above
      error_1v8:
        display: Error at 1.62 V with the 1.8 V code
        unit: '%'
        minimum:
          value: any
        maximum:
          value: any
    tool:
      ngspice:
        template: tb_lowv.sch
        format: ascii
        spiceinit_path: build/cace/spiceinit
        suffix: .data
        collate: iterations
        variables: [trimmed_ok, null, null, error_1v8, null]
    conditions:
      corner:
        enumerate: [ss]
      temperature:
        typical: 27
      vdd:
        typical: 1.62
      iterations:
        display: Mismatch seed
        minimum: 1
        maximum: 40
        step: linear
        stepsize: 1

  # TEMPCO BENCH (tb_tempco): tc_ppm code freq_m40_mhz ... freq_125_mhz

  tempco:
    display: Temperature coefficient (stretch)
    description: >-
      Stretch row: box TC of the frequency over -40 to 125 C at each corner
      and the run's supply, with the code trimmed at 27 C, and the frequency
      at -40, 0, 27, 85 and 125 C. Printed only. The bench sets its own
      temperatures. This is the parameter that make cace-tempco runs.
    spec:
      tc:
        display: Frequency TC
        unit: ppm/°C
        maximum:
          value: 100
          fail: false
      code: {display: Trim code, typical: {value: any}}
      freq_m40: {display: Frequency at -40 C, unit: MHz, typical: {value: any}}
      freq_0: {display: Frequency at 0 C, unit: MHz, typical: {value: any}}
      freq_27: {display: Frequency at 27 C, unit: MHz, typical: {value: any}}
      freq_85: {display: Frequency at 85 C, unit: MHz, typical: {value: any}}
      freq_125: {display: Frequency at 125 C, unit: MHz, typical: {value: any}}
    tool:
      ngspice:
        template: tb_tempco.sch
        format: ascii
        spiceinit_path: build/cace/spiceinit
        suffix: .data
        variables: [null, tc, code, freq_m40, freq_0, freq_27, freq_85, freq_125]
    conditions:
      corner:
        enumerate: [tt, ss, ff, sf, fs]
      vdd:
        typical: 1.8

  # STARTUP BENCH (tb_startup): startup_us powerup_ok release_ok, code 16

  startup:
    display: Start-up (stretch)
    description: >-
      Stretch rows: time from EN rising to the first CLK period within 1% of
      the settled period; the clock settles after a supply ramp with EN high
      (powerup_ok); it leaves a forced both-low latch state (release_ok).
      Printed only. Code 16, no search, five corners. This is the
      parameter that make cace-startup runs.
    spec:
      startup_time:
        display: Start-up time
        unit: µs
        maximum:
          value: 2
          fail: false
      powerup_ok:
        display: Settles after power-up with EN high
        minimum:
          value: 1
          fail: false
      release_ok:
        display: Leaves the both-low state
        minimum:
          value: 1
          fail: false
    tool:
      ngspice:
        template: tb_startup.sch
        format: ascii
        spiceinit_path: build/cace/spiceinit
        suffix: .data
        variables: [null, startup_time, powerup_ok, release_ok]
    conditions:
      corner:
        enumerate: [tt, ss, ff, sf, fs]
      temperature:
        typical: 27
      vdd:
        typical: 1.8

  # OWN SWEEPS, made by the Tcl driver (make characterise), no limits

  supply_sweep:
    display: Supply sweep
    description: >-
      Own sweep (make characterise): frequency and supply current at 1.62, 1.71,
      1.80, 1.89 and 1.98 V with the code trimmed at 27 C, 1.8 V, five
      corners at 27 C. The bench steps the supply itself. No limit. This
      is the parameter that make cace-supply runs.
    spec:
      freq_1v62: {display: Frequency at 1.62 V, unit: MHz, typical: {value: any}}
      idd_1v62: {display: Current at 1.62 V, unit: µA, typical: {value: any}}
      freq_1v71: {display: Frequency at 1.71 V, unit: MHz, typical: {value: any}}
      idd_1v71: {display: Current at 1.71 V, unit: µA, typical: {value: any}}
      freq_1v80: {display: Frequency at 1.80 V, unit: MHz, typical: {value: any}}
      idd_1v80: {display: Current at 1.80 V, unit: µA, typical: {value: any}}
      freq_1v89: {display: Frequency at 1.89 V, unit: MHz, typical: {value: any}}
      idd_1v89: {display: Current at 1.89 V, unit: µA, typical: {value: any}}
      freq_1v98: {display: Frequency at 1.98 V, unit: MHz, typical: {value: any}}
      idd_1v98: {display: Current at 1.98 V, unit: µA, typical: {value: any}}
      code: {display: Trim code, typical: {value: any}}
    tool:
      ngspice:
        template: tb_supply.sch
        format: ascii
        spiceinit_path: build/cace/spiceinit
        suffix: .data
        variables: [null, freq_1v62, idd_1v62, freq_1v71, idd_1v71, freq_1v80,
          idd_1v80, freq_1v89, idd_1v89, freq_1v98, idd_1v98, code]
    conditions:
      corner:
        enumerate: [tt, ss, ff, sf, fs]
      temperature:
        typical: 27

  iref_sweep:
    display: Reference current sweep
    description: >-
      Own sweep (make characterise): frequency at IREF 1.9, 2.0 and 2.1 uA with the
      code trimmed at 2 uA, 27 C, 1.8 V, five corners. The bench steps IREF
      itself. No limit. This is the parameter that make cace-iref runs.
    spec:
      freq_i1u9: {display: Frequency at 1.9 uA, unit: MHz, typical: {value: any}}
      freq_i2u0: {display: Frequency at 2.0 uA, unit: MHz, typical: {value: any}}
      freq_i2u1: {display: Frequency at 2.1 uA, unit: MHz, typical: {value: any}}
      code: {display: Trim code, typical: {value: any}}
    tool:
      ngspice:
        template: tb_iref.sch
        format: ascii
        spiceinit_path: build/cace/spiceinit
        suffix: .data
        variables: [null, freq_i1u9, freq_i2u0, freq_i2u1, code]
    conditions:
      corner:
        enumerate: [tt, ss, ff, sf, fs]
      temperature:
        typical: 27
      vdd:
        typical: 1.8

  trimcode_sweep:
    display: Trim code sweep
    description: >-
      Own sweep (make characterise): frequency at every code 0 to 31, 27 C,
      1.8 V, five corners. Written one row per code (code, frequency). No
      limit. This is the parameter that make cace-trimcode runs.
    spec:
      freq:
        display: Frequency
        unit: MHz
        minimum: {value: any}
        maximum: {value: any}
    tool:
      ngspice:
        template: tb_trimcode.sch
        format: ascii
        spiceinit_path: build/cace/spiceinit
        suffix: .data
        variables: [null, code, freq]
    plot:
      freq_vs_code:
        type: xyplot
        xaxis: code
        yaxis: freq
    conditions:
      corner:
        enumerate: [tt, ss, ff, sf, fs]
      temperature:
        typical: 27
      vdd:
        typical: 1.8

  # JITTER BENCH (tb_jitter), run only by Squirl

  jitter:
    display: Period jitter
    description: >-
      Own characterisation (make jitter, or make characterise): rms period and cycle-to-cycle
      jitter over 200 periods at tt, ss and ff, 27 C, 1.8 V, with the hand
      figure. Squirl sizes the noise sources from .noise and places them
      inside latch_osc and osc_core before the run, so the bench is run by
      `tclsh squirl/squirl.tcl jitter build/netlist/tb_jitter.spice`, not by
      ngspice alone (the deck alone has every noise gain at 0). CACE 2.13.0
      has no tool that runs a command, so no template is given and this
      parameter stops with "Could not find template file". No limit.
    spec:
      rms_jitter: {display: RMS period jitter, unit: s, typical: {value: any}}
      c2c_jitter: {display: Cycle-to-cycle jitter, unit: s, typical: {value: any}}
      hand_jitter: {display: Hand figure, unit: s, typical: {value: any}}
    tool:
      ngspice:
        template: tb_jitter.sch
        format: ascii
        spiceinit_path: build/cace/spiceinit
        suffix: .data
        variables: [rms_jitter, c2c_jitter, hand_jitter]
    conditions:
      corner:
        enumerate: [tt, ss, ff]
      temperature:
        typical: 27
      vdd:
        typical: 1.8
