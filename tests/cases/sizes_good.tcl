set sizes(comparator) {w 1.15 l 1 nf 2}
set sizes(capacitor) {w 1.71 l 1.4 nf 1 count 4}
