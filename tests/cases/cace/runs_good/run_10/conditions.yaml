DUT_path: /x/latch_osc.spice
N: 10
corner: fs
filename: tb_clock
iref: 2e-06
temperature: '-40'
vdd: '1.62'
