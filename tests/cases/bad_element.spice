an element that ngspice cannot read
V1 in 0 DC 1
R1 in 0 1k
Q1 in 0 nomodel_anywhere
.control
op
print v(in)
.endc
.end
