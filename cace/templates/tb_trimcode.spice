* The bench runs every code. One wrdata a code, appended, gives one row per
* code (scale, code, frequency in Hz), because wr_singlescale refuses
* vectors longer than the constants plot's scale.
.param vdd=CACE{vdd}
.temp CACE{temperature}
.control
setplot const
set wr_singlescale
set appendwrite
let cace_i = 0
while cace_i < 32
  let cace_code = cace_i
  let cace_f = sweep_freq[cace_i] * 1e6
  wrdata CACE{simpath}/CACE{filename}_CACE{N}.data cace_code cace_f
  let cace_i = cace_i + 1
end
unset appendwrite
.endc
