# SIZING TARGETS
set design(frequency_mhz) 10.0     ;# CLK, after the divide-by-2
set design(code) 10                ;# code that the typical corner should trim to
set design(corner) tt
set design(vdd) 1.8
set design(iref) 2e-6
set design(temperatures) {-40 27 125}

# LAYOUT ALLOWANCE
# Wiring on each timing node in the extracted osc_core of the first layout.
set design(wiring_ff) 11

# COMPARISON DEVICE
set design(comparator_l) 1.0
set design(comparator_grid) {1 2 4 8}      ;# W for the operating-point search
set design(tc_lengths) {0.5 1.0 2.0 4.0}   ;# L for the TC sign sweep

# TIMING CAPACITORS
set design(capacitor_l) 1.4
set design(capacitor_w) 2.0                ;# starting unit width
set design(capacitor_count) 4
