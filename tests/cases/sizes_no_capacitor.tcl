set sizes(comparator) {w 1.15 l 1 nf 2}
