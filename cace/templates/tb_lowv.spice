* Not run under CACE so far. The mismatch
* models and the seed are set as the sign-off tool sets them.
.param vdd=CACE{vdd} MC_MM_SWITCH=1
.temp CACE{temperature}
.option seed=CACE{iterations}
.control
setplot const
let cace_error = error_1v8_pct / 100
echo $&trimmed_ok $&freq_mhz $&code $&cace_error $&code_1v8 > CACE{simpath}/CACE{filename}_CACE{N}.data
.endc
