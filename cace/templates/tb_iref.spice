* The bench steps IREF itself (1.9, 2.0, 2.1 uA) and trims at 2 uA.
.param vdd=CACE{vdd}
.temp CACE{temperature}
.control
setplot const
let cace_f1 = freq_i1u9_mhz * 1e6
let cace_f2 = freq_i2u0_mhz * 1e6
let cace_f3 = freq_i2u1_mhz * 1e6
set wr_singlescale
wrdata CACE{simpath}/CACE{filename}_CACE{N}.data cace_f1 cace_f2 cace_f3 code
.endc
