* THE CLOCK AT THE RUN'S CONDITION
* Needs run_code, run_vdd, run_temp and run_same, which the bench sets to 0
* where it changed a condition that the trim search does not see (IREF).
* At the code, supply and temperature of the search the search's own run
* stands, else the clock runs. Leaves run_freq, run_duty and run_idd.
* clock_run.spice must lie beside this file.
setplot const
let run_reuse = 0
if best_code >= 0
  if run_code = best_code
    if run_same
      if abs(run_vdd - trim_vdd) < 1m
        if abs(run_temp - trim_temp) < 1m
          let run_reuse = 1
        end
      end
    end
  end
end
if run_reuse
  let run_freq = code_freq[best_code]
  let run_duty = code_duty[best_code]
  let run_idd = code_idd[best_code]
else
.include clock_run.spice
end
