set design(frequency_mhz) 10.0
set design(corner) tt
set design(vdd) 1.8
set design(iref) 2e-6
set design(temperatures) {-40 27 125}
set design(wiring_ff) 11
set design(comparator_l) 1.0
set design(comparator_grid) {1 2 4 8}
set design(tc_lengths) {0.5 1.0 2.0 4.0}
set design(capacitor_l) 1.4
set design(capacitor_w) 2.0
set design(capacitor_count) 4
