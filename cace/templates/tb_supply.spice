* The bench steps the supply itself and trims at 27 C, 1.8 V.
.temp CACE{temperature}
.control
setplot const
let cace_f1 = freq_1v62_mhz * 1e6
let cace_i1 = idd_1v62_ua * 1e-6
let cace_f2 = freq_1v71_mhz * 1e6
let cace_i2 = idd_1v71_ua * 1e-6
let cace_f3 = freq_1v80_mhz * 1e6
let cace_i3 = idd_1v80_ua * 1e-6
let cace_f4 = freq_1v89_mhz * 1e6
let cace_i4 = idd_1v89_ua * 1e-6
let cace_f5 = freq_1v98_mhz * 1e6
let cace_i5 = idd_1v98_ua * 1e-6
set wr_singlescale
wrdata CACE{simpath}/CACE{filename}_CACE{N}.data cace_f1 cace_i1 cace_f2 cace_i2 cace_f3 cace_i3 cace_f4 cace_i4 cace_f5 cace_i5 code
.endc
