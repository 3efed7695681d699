* The bench sets its own temperatures and trims at 27 C.
.param vdd=CACE{vdd}
.control
setplot const
let cace_tc = tc_ppm * 1e-6
echo $&cace_tc $&code > CACE{simpath}/CACE{filename}_CACE{N}.data
.endc
