set sizes(trim) {base 100 unit_na 20 code 10 slope_mhz 0.08}
set sizes(comparator) {w 1.15 l 1 nf 2}
