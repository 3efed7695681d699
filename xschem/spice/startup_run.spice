* ONE START-UP RUN
* Needs run_vfrom, run_enfrom, run_force, run_stop, run_temp and run_vmid.
* Leaves the times at which CLK rises in edge_time, at most 64, and their
* number in edge_count, and the lowest CS voltage and the highest CS
* voltage above the supply in cs_run_low and cs_run_high.
* A failed measure leaves clk_edge at its last value or at the constant
* 0, so the edge loop stops at the first time that does not move forward.
* Comparisons stay out of let lines, where < and > redirect.
setplot const
let edge_time = vector(64) * 0
let edge_count = 0
let edge_last = 0
let edge_next = 1
let clk_edge = 0
let cs_run_low = -99
let cs_run_high = 99
alterparam vfrom = $&run_vfrom
alterparam enfrom = $&run_enfrom
alterparam force = $&run_force
reset
option temp = $&run_temp
* Keep the step at 0.2 ns or less, as in the clock bench.
tran 0.2n $&run_stop
* CS RANGE
* A failed measure leaves the failing values set above.
meas tran cs_run_low min v(xdut.cs)
let cs_above = v(xdut.cs) - v(vdd)
meas tran cs_run_high max cs_above
if cs_run_low < cs_low_v
  let cs_low_v = cs_run_low
end
if cs_run_high > cs_high_v
  let cs_high_v = cs_run_high
end
while edge_next > 0
  meas tran clk_edge when v(clk)=$&run_vmid rise=$&edge_next
  if clk_edge > edge_last
    let edge_time[edge_count] = clk_edge
    let edge_count = edge_count + 1
    let edge_last = clk_edge
    let edge_next = edge_count + 1
    if edge_count >= 64
      let edge_next = 0
    end
  else
    let edge_next = 0
  end
end
