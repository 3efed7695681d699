figures printed by a control block
V1 in 0 DC 1
R1 in 0 1k
.control
op
let gain = 2.5
let offset_mv = -3
print gain offset_mv
.endc
.end
