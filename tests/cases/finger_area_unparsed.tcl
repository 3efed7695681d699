set finger_area(lengths) {1 2 4
set finger_area(nfet) {0.42 {1.0744 1.7544 3.1144}}
