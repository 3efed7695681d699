* run at ss, 1.62 V, -40 C
.temp -40
