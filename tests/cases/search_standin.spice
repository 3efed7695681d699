* stand-in clock for the trim search: an ideal pulse whose frequency follows the code
.param vdd=1.8 code=16 f0=9.4 slope=0.075 curve=0 stuck4=0 alive=1
.param fcode={f0 + slope * (code + 16 * stuck4 * (1 - floor(code / 16))) + curve * code * code}
VSUPPLY VDD 0 DC {vdd}
RLOAD VDD 0 1meg
BTEMP TSENSE 0 V = temper
VCLK CLK 0 PULSE(0 {vdd * alive} 20n 0.1n 0.1n {0.5u / fcode - 0.1n} {1u / fcode})
.control
let search_target = 10
let search_slope = 0
let search_start = 0
let trim_vdd = 1.8
let trim_temp = 27
.include $ROOT/xschem/spice/trim_search.spice
setplot const
print best_code search_runs
.endc
.end
