DUT_path: /x/latch_osc.spice
N: 1
corner: ss
filename: tb_tempco
iref: 2e-06
vdd: '1.8'
