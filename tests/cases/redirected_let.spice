a comparison in a let line, which ngspice reads as a redirection
V1 in 0 DC 1
R1 in 0 1k
.control
let limit = 2
let sign = 1
op
let sign = v(in) < limit ? -1 : 1
print sign
.endc
.end
