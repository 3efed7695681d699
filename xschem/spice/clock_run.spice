* ONE CLOCK RUN
* Needs run_code, run_vdd and run_temp. Leaves run_freq (MHz) and run_duty
* (%), both 0 where CLK has too few rising edges, and run_idd (uA). The run
* measures five CLK periods from the second rising edge, or three while the
* variable clock_short is set (trim search), and stops where a clock of
* 8 MHz has given them.
* Vectors that outlive a run are made in the constants plot, because every
* analysis makes a plot of its own and a vector made there is lost with it.
setplot const
let rise_first = 0
let rise_before = 0
let rise_last = 0
let fall_first = 0
let fall_before = 0
let run_vmid = run_vdd / 2
let run_freq = 0
let run_duty = 0
let run_idd = 0
let run_period = 0
let run_periods = 5
let run_start = 300n
let run_stop = 800n
if $?clock_short
  let run_periods = 3
  let run_stop = 560n
end
let run_last = run_periods + 2
let run_before = run_periods + 1
alterparam vdd = $&run_vdd
alterparam code = $&run_code
reset
option temp = $&run_temp
* Keep the step at 0.2 ns or less. With 1 ns the clock ran 43% fast and
* with 0.4 ns the divider dropped an edge (fs, -40 C, 1.98 V).
tran 0.2n $&run_stop
meas tran rise_first when v(clk)=$&run_vmid rise=2
meas tran rise_before when v(clk)=$&run_vmid rise=$&run_before
meas tran rise_last when v(clk)=$&run_vmid rise=$&run_last
meas tran fall_first when v(clk)=$&run_vmid fall=2
meas tran fall_before when v(clk)=$&run_vmid fall=$&run_before
if rise_last > rise_first
  if fall_before > fall_first
    let run_period = (rise_last - rise_first) / run_periods
    let run_freq = 1e-6 / run_period
    let run_duty = 100 * ((fall_first - rise_first) + (fall_before - rise_before)) / (2 * run_period)
    let run_start = rise_first
    let run_stop = rise_last
  end
end
meas tran run_supply avg i(vsupply) from=$&run_start to=$&run_stop
let run_idd = -1e6 * run_supply
