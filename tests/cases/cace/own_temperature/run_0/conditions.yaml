DUT_path: /x/latch_osc.spice
N: 0
corner: tt
filename: tb_tempco
iref: 2e-06
vdd: '1.8'
