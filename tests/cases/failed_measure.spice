a measure that finds no crossing
V1 in 0 DC 1
R1 in 0 1k
.control
tran 1n 10n
let edge = 0
meas tran edge when v(in)=2 rise=1
print edge
.endc
.end
