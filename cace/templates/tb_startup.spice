* Code 16, no search; the bench runs its three cases.
.param vdd=CACE{vdd}
.temp CACE{temperature}
.control
setplot const
let cace_startup = startup_us * 1e-6
set wr_singlescale
wrdata CACE{simpath}/CACE{filename}_CACE{N}.data cace_startup powerup_ok release_ok
.endc
