set sizes(trim) {base 100 unit_na 20 code 10 slope_mhz 0.08}
set sizes(comparator) {w wide l 1 nf 2}
set sizes(capacitor) {w 1.71 l 1.4 nf 1 count 4}
set sizes(nmirror) {w 1 l 4 units {MNR 4 MN1 4 MN2 1}}
set sizes(pmirror) {w 0.5 l 4 units {MPC 25 MC0 100 ML0 1 ML1 2 ML2 4 ML3 8 ML4 16}}
set sizes(pullup) {w 2 l 1 units {MPD 1 MPA 3 MPB 3}}
