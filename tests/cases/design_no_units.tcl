# SIZING TARGETS
set design(frequency_mhz) 10.0     ;# CLK, after the divide-by-2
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

# TRIM
set design(charging_ua) 5.0                ;# charging current of the typical case at its code
set design(iref_range) {1.9e-6 2.1e-6}
set design(mismatch_sigma) 0.01            ;# frequency sigma that the range must cover three times
set design(spare_codes) 1                  ;# codes to spare at each end
set design(step_coarse) 0.016              ;# largest step at any code
set design(step_fine) 0.01                 ;# largest step at the codes of tt and ss at 1.62 V

# MIRRORS
set design(mismatch_target) 0.007          ;# frequency sigma at tt, code fixed
set design(mismatch_samples) 24
