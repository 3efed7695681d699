* TRIM SEARCH
* Needs search_target (MHz), search_slope (MHz a code, 0 for two probes),
* search_start, trim_vdd and trim_temp. Leaves best_code (-1 where no code
* runs), search_runs, and code_freq, code_duty, code_idd and code_ran for
* every code. clock_run.spice must lie beside this file.
setplot const
let code_freq = vector(32) * 0
let code_duty = vector(32) * 0
let code_idd = vector(32) * 0
let code_ran = vector(32) * 0
let search_phase = 0
let search_next = 8
let search_dir = 1
let search_prev = 0
if search_slope > 0
  let search_phase = 5
  let search_next = search_start
end
let search_count = 0
let search_runs = 0
let search_code = 0
let search_f = 0
let search_f8 = 0
let search_predicted = 0
let search_alive = 1
let search_rise = 0
let search_vmid = 0
let run_code = 0
let run_vdd = trim_vdd
let run_temp = trim_temp
let run_freq = 0
let run_duty = 0
let run_idd = 0
while search_next >= 0
  let search_count = search_count + 1
  let search_code = search_next
  if code_ran[search_code] = 0
    let run_code = search_code
    let run_vdd = trim_vdd
    let run_temp = trim_temp
    let search_runs = search_runs + 1
    * Code by code, a dead clock would cost a whole run at every code, so a
    * short run first looks for a CLK edge.
    let search_alive = 1
    if search_phase = 4
      alterparam vdd = $&run_vdd
      alterparam code = $&run_code
      reset
      option temp = $&run_temp
      tran 0.2n 300n
      let search_rise = 0
      let search_vmid = run_vdd / 2
      meas tran search_rise when v(clk)=$&search_vmid rise=1
      if search_rise = 0
        let search_alive = 0
      end
    end
    if search_alive
      set clock_short
.include clock_run.spice
      unset clock_short
    else
      let run_freq = 0
      let run_duty = 0
      let run_idd = 0
    end
    let code_freq[search_code] = run_freq
    let code_duty[search_code] = run_duty
    let code_idd[search_code] = run_idd
    let code_ran[search_code] = 1
  end
  let search_f = code_freq[search_code]
  let search_next = -1
  * PROBES
  if search_phase = 0
    let search_phase = 1
    let search_next = 24
  else
  if (search_phase = 1) | (search_phase = 5)
    let search_predicted = -1
    if search_phase = 1
      let search_f8 = code_freq[8]
      if search_f8 > 0
        if search_f > 1.02 * search_f8
          let search_predicted = floor(8 + 16 * (search_target - search_f8) / (search_f - search_f8) + 0.5)
        end
      end
    else
      if search_f > 0
        let search_predicted = floor(search_code + (search_target - search_f) / search_slope + 0.5)
      end
    end
    if search_predicted < 0
      if search_phase = 1
        let search_predicted = -2
      else
        let search_predicted = 0
      end
    end
    if search_predicted > 31
      let search_predicted = 31
    end
    if search_predicted = -2
      * flat or dead probes: code by code
      let search_phase = 4
      let search_next = 0
    else
      let search_phase = 2
      let search_next = search_predicted
    end
  else
  * PREDICTED CODE: go towards the target
  if search_phase = 2
    if search_f = 0
      let search_phase = 4
      let search_next = 0
    else
      let search_dir = search_f lt search_target ? 1 : -1
      let search_prev = search_code
      let search_phase = 3
      let search_next = search_code + search_dir
    end
  else
  * NEIGHBOURS: stop once the target lies between two codes run
  if search_phase = 3
    if search_f > 0
      if (search_f - search_target) * (code_freq[search_prev] - search_target) > 0
        let search_prev = search_code
        let search_next = search_code + search_dir
      end
    end
  else
  * CODE BY CODE
  if search_phase = 4
    if search_f < search_target
      let search_next = search_code + 1
    end
  end
  end
  end
  end
  end
  if search_next > 31
    let search_next = -1
  end
  if search_count >= 40
    let search_next = -1
  end
end
* BEST CODE
setplot const
let best_code = -1
let search_error = 1e9
let search_k = 0
while search_k < 32
  if code_freq[search_k] > 0
    if abs(code_freq[search_k] - search_target) < search_error
      let search_error = abs(code_freq[search_k] - search_target)
      let best_code = search_k
    end
  end
  let search_k = search_k + 1
end
