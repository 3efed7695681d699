a figure with text where a number belongs
V1 in 0 DC 1
R1 in 0 1k
.control
op
echo "freq_mhz = ten"
.endc
.end
