# Mirror-area study, attempt a: quarter-size diode, N0 = 92, the committed unit.
# A trial, not the design's sizes.
set sizes(trim) {base 92 unit_na 41.667 code 14 slope_mhz 0.0752}
set sizes(comparator) {w 7.95 l 1 nf 2}
set sizes(capacitor) {w 3.04 l 2 nf 1 count 4}
set sizes(nmirror) {w 0.73 l 9.2 units {MNR 4 MN1 12 MN2 2}}
set sizes(pmirror) {w 0.42 l 10.5 units {MPC 24 MC0 92 ML0 1 ML1 2 ML2 4 ML3 8 ML4 16}}
set sizes(pullup) {w 2.44 l 1.2 units {MPD 3 MPA 3 MPB 3}}
