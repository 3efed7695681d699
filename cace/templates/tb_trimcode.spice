* The bench runs every code; one row per code (code, frequency in Hz).
.param vdd=CACE{vdd}
.temp CACE{temperature}
.control
setplot const
let cace_i = 0
while cace_i < 32
  let cace_f = sweep_freq[cace_i] * 1e6
  echo $&cace_i $&cace_f >> CACE{simpath}/CACE{filename}_CACE{N}.data
  let cace_i = cace_i + 1
end
.endc
