* stand-in clock for the characterisation benches: an ideal pulse whose frequency follows the code, the supply and the reference current
.param vdd=1.8 iref=2u code=16 f0=9.4 slope=0.075 curve=0 supply_slope=2 iref_slope=1e6 alive=1
.param fcode={f0 + slope * code + curve * code * code + supply_slope * (vdd - 1.8) + iref_slope * (iref - 2u)}
VSUPPLY VDD 0 DC {vdd}
RLOAD VDD 0 1meg
BTEMP TSENSE 0 V = temper
VCLK CLK 0 PULSE(0 {vdd * alive} 20n 0.1n 0.1n {0.5u / fcode - 0.1n} {1u / fcode})
