.param vdd=CACE{vdd} iref=CACE{iref}
.temp CACE{temperature}
.control
* wrdata keeps every digit, where echo gives six. Its first column is the
* scale, so the list of variables starts with null.
setplot const
let cace_freq = freq_mhz * 1e6
let cace_duty = duty_pct / 100
let cace_idd = idd_ua * 1e-6
set wr_singlescale
wrdata CACE{simpath}/CACE{filename}_CACE{N}.data cace_freq cace_duty cace_idd code
.endc
