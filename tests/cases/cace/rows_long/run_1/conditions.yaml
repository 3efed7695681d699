DUT_path: /x/latch_osc.spice
N: 1
corner: ss
filename: tb_trimcode
iref: 2e-06
temperature: '27'
vdd: '1.8'
