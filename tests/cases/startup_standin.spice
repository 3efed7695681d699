* stand-in for the start-up cases: an ideal clock for each case, in series
.param vdd=1.8 vfrom=1 enfrom=0 force=0 ten=20n tramp=1u
VSUPPLY VDD 0 pwl(0 {vdd*vfrom} {tramp} {vdd})
RLOAD VDD 0 1meg
VEN VDD EN pwl(0 {vdd*(1-enfrom)} {ten} {vdd*(1-enfrom)} {ten+1n} 0)
BTEMP TSENSE 0 V = temper
@CLOCKS@
@CS@
.control
let run_vdd = 0
let run_temp = 0
op
let run_vdd = v(vdd)
let run_temp = v(tsense)
.include $ROOT/xschem/spice/startup_cases.spice
print startup_us powerup_ok release_ok period_ns powerup_ns release_ns cs_low_v cs_high_v
.endc
.end
