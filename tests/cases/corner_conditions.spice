supply, temperature and corner of a bench run
.param vdd=1.8 iref=1u
VSUPPLY VDD 0 DC {vdd}
IREF VDD DIODE DC {iref}
XMN DIODE DIODE 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
BTEMP TSENSE 0 V = temper
.control
op
let supply_v = v(vdd)
let temp_c = v(tsense)
let diode_v = v(diode)
print supply_v temp_c diode_v
.endc
.end
