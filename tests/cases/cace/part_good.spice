.param vdd=CACE{vdd}
.control
setplot const
wrdata CACE{simpath}/CACE{filename}_CACE{N}.data figure
.endc
