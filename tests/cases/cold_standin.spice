* stand-in for the cold start: an ideal clock and fixed hold nodes
.param vdd=1.62 vfrom=1 enfrom=0 force=0 ten=20n tramp=1u
VSUPPLY VDD 0 pwl(0 {vdd*vfrom} {tramp} {vdd})
RLOAD VDD 0 1meg
VEN VDD EN pwl(0 {vdd*(1-enfrom)} {ten} {vdd*(1-enfrom)} {ten+1n} 0)
BTEMP TSENSE 0 V = temper
.subckt hold VDD
EH h 0 VDD 0 @HOLD@
ER r 0 VDD 0 @RELEASE@
.ends
.subckt standin VDD
XB VDD hold
ECS cs 0 VDD 0 0.5
.ends
XDUT VDD standin
@CLOCK@
.control
let run_vdd = 0
let run_temp = 0
op
let run_vdd = v(vdd)
let run_temp = v(tsense)
.include $ROOT/xschem/spice/cold_start.spice
print start_ok clk_edges hold_end_v r_end_v cs_low_v
.endc
.end
