* START-UP CASES
* Needs run_vdd and run_temp. Leaves startup_us (-1 where no period is
* found), powerup_ok, release_ok, the settled period and the last five
* periods of each case in period_ns, powerup_ns and release_ns, and over
* the three cases the lowest CS voltage in cs_low_v and the highest CS
* voltage above the supply in cs_high_v.
* startup_run.spice must lie beside this file.
setplot const
let run_vmid = run_vdd / 2
let run_vfrom = 1
let run_enfrom = 0
let run_force = 0
let run_stop = 0
let edge_time = vector(64) * 0
let edge_count = 0
let edge_last = 0
let edge_next = 0
let clk_edge = 0
let en_rise = 0
let settled = 0
let period = 0
let index = 0
let startup_us = -1
let powerup_ok = 0
let release_ok = 0
let period_ns = 0
let powerup_ns = 0
let release_ns = 0
let cs_low_v = 99
let cs_high_v = -99

* ENABLE
let run_vfrom = 1
let run_enfrom = 0
let run_force = 0
let run_stop = 2.2u
.include startup_run.spice
meas tran en_rise when v(en)=$&run_vmid rise=1
if en_rise > 0
  if edge_count >= 16
    let settled = (edge_time[15] - edge_time[9]) / 6
    let index = 0
    while index < 15
      let period = edge_time[index + 1] - edge_time[index]
      if abs(period - settled) <= 0.01 * settled
        let startup_us = 1e6 * (edge_time[index] - en_rise)
        let index = 15
      end
      let index = index + 1
    end
  end
end

* POWER-UP
* The mirror gate of bias_trim is still settling when the ramp ends, so
* the run goes on for 2 us after it.
let run_vfrom = 0
let run_enfrom = 1
let run_force = 0
let run_stop = 3u
.include startup_run.spice
if edge_count >= 6
  let powerup_ns = 1e9 * (edge_time[edge_count - 1] - edge_time[edge_count - 6]) / 5
end

* RELEASE OF THE BOTH-LOW STATE
let run_vfrom = 1
let run_enfrom = 1
let run_force = 1
let run_stop = 1.5u
.include startup_run.spice
if edge_count >= 6
  let release_ns = 1e9 * (edge_time[edge_count - 1] - edge_time[edge_count - 6]) / 5
end

* FIGURES
setplot const
let period_ns = 1e9 * settled
if period_ns > 0
  if abs(powerup_ns - period_ns) <= 0.01 * period_ns
    let powerup_ok = 1
  end
  if abs(release_ns - period_ns) <= 0.01 * period_ns
    let release_ok = 1
  end
end
