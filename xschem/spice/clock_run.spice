* ONE CLOCK RUN
* Needs run_code, run_vdd and run_temp. Leaves run_freq (MHz) and run_duty
* (%), both 0 with fewer than seven CLK rising edges, and run_idd (uA).
* Vectors that outlive a run are made in the constants plot, because every
* analysis makes a plot of its own and a vector made there is lost with it.
setplot const
let rise2 = 0
let rise6 = 0
let rise7 = 0
let fall2 = 0
let fall6 = 0
let run_vmid = run_vdd / 2
let run_freq = 0
let run_duty = 0
let run_idd = 0
let run_period = 0
let run_start = 300n
let run_stop = 900n
alterparam vdd = $&run_vdd
alterparam code = $&run_code
reset
option temp = $&run_temp
* Keep the step at 0.2 ns or less. With 1 ns the clock ran 43% fast and
* with 0.4 ns the divider dropped an edge (fs, -40 C, 1.98 V).
tran 0.2n 900n
meas tran rise2 when v(clk)=$&run_vmid rise=2
meas tran rise6 when v(clk)=$&run_vmid rise=6
meas tran rise7 when v(clk)=$&run_vmid rise=7
meas tran fall2 when v(clk)=$&run_vmid fall=2
meas tran fall6 when v(clk)=$&run_vmid fall=6
if rise7 > rise2
  if fall6 > fall2
    let run_period = (rise7 - rise2) / 5
    let run_freq = 1e-6 / run_period
    let run_duty = 100 * ((fall2 - rise2) + (fall6 - rise6)) / (2 * run_period)
    let run_start = rise2
    let run_stop = rise7
  end
end
meas tran run_supply avg i(vsupply) from=$&run_start to=$&run_stop
let run_idd = -1e6 * run_supply
