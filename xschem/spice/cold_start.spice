* COLD START
* Needs run_vdd and run_temp. One power-up with EN following the supply.
* Leaves the CLK rises in clk_edges, start_ok at 1 where CLK runs at the
* end with its last five periods within 1% of their mean, and the hold
* nodes H and R at the end of the run as a share of the supply.
* startup_run.spice must lie beside this file.
setplot const
let run_vmid = run_vdd / 2
let run_vfrom = 0
let run_enfrom = 1
let run_force = 0
let run_stop = 3u
let edge_time = vector(64) * 0
let edge_count = 0
let edge_last = 0
let edge_next = 0
let clk_edge = 0
let cs_low_v = 99
let cs_high_v = -99
let start_ok = 0
let clk_edges = 0
let hold_end_v = -1
let r_end_v = -1
let period_mean = 0
let period_worst = 0
let index = 0
.include startup_run.spice

* HOLD AT THE END
* Measured into the transient plot, so the shares are taken before the
* constants plot is made current again.
meas tran hold_end find v(xdut.xb.h) at=$&run_stop
meas tran r_end find v(xdut.xb.r) at=$&run_stop
let hold_end_v = hold_end / run_vdd
let r_end_v = r_end / run_vdd

* FIGURES
setplot const
let clk_edges = edge_count
if edge_count >= 6
  let period_mean = (edge_time[edge_count - 1] - edge_time[edge_count - 6]) / 5
  let index = edge_count - 6
  while index < edge_count - 1
    let period = edge_time[index + 1] - edge_time[index]
    if abs(period - period_mean) > period_worst
      let period_worst = abs(period - period_mean)
    end
    let index = index + 1
  end
  if period_worst <= 0.01 * period_mean
    let start_ok = 1
  end
end
