set finger_area(lengths) {1 4 2}
set finger_area(nfet) {0.42 {1.0744 3.1144 1.7544}}
set finger_area(pfet) {0.42 {2.0176 5.0976 3.0576}}
