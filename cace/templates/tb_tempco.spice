* The bench sets its own temperatures and trims at 27 C.
.param vdd=CACE{vdd}
.control
setplot const
let cace_tc = tc_ppm * 1e-6
let cace_f1 = freq_m40_mhz * 1e6
let cace_f2 = freq_0_mhz * 1e6
let cace_f3 = freq_27_mhz * 1e6
let cace_f4 = freq_85_mhz * 1e6
let cace_f5 = freq_125_mhz * 1e6
set wr_singlescale
wrdata CACE{simpath}/CACE{filename}_CACE{N}.data cace_tc code cace_f1 cace_f2 cace_f3 cace_f4 cace_f5
.endc
