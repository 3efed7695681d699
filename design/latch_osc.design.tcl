# SIZING TARGETS
set design(frequency_mhz) 10.0     ;# CLK, after the divide-by-2
set design(corner) tt
set design(vdd) 1.8
set design(iref) 2e-6
set design(temperatures) {-40 27 125}

# COMPARISON DEVICE
set design(comparator_l) 1.0
set design(comparator_grid) {1 2 4 8}      ;# W for the operating-point search
set design(tc_lengths) {0.5 1.0 1.5 2.0}   ;# L for the TC sign sweep, within the layout generator

# TIMING CAPACITORS
set design(capacitor_l) 2.0
set design(capacitor_w) 3.0                ;# starting unit width
set design(capacitor_count) 4

# TRIM
set design(charging_ua) 4.5                ;# charging current of the typical case at its code
set design(iref_range) {1.9e-6 2.1e-6}
set design(mismatch_sigma) 0.01            ;# frequency sigma that the range must cover three times
set design(spare_codes) 1                  ;# codes to spare at each end
set design(step_coarse) 0.016              ;# largest step at any code
set design(step_fine) 0.01                 ;# largest step at the codes of tt and ss at 1.62 V

# MIRRORS
set design(units) {MNR 4 MN1 12 MPD 3 MPA 3 MPB 3}
set design(mismatch_target) 0.006          ;# frequency sigma at tt, code fixed
set design(mismatch_samples) 48
# Unit devices that the mirror sizing starts from; their W/L keeps them in
# strong inversion (gm/Id near 9 for the NMOS unit at 0.5 uA).
set design(mirror_start) {nmirror {w 1 l 12.5} pmirror {w 0.42 l 10.5} pullup {w 4.2 l 2.1}}
# Range of unit L that the sizing may take. The charging source stays at
# 4 um or more for its output resistance, and the pull-ups within the
# osc_core generator's range.
set design(mirror_lengths) {nmirror {2 20} pmirror {4 20} pullup {0.5 4}}
# Drawn area of every mirror row with its dummies: the budget of bias_trim
# less its switches, inverters and wiring, and the pull-up rows of osc_core.
set design(mirror_area_max) 750            ;# um2
