* div2, extracted by Magic
.subckt div2 VDD VSS CK EN CLK
X0 q__a_1_1t0 CK VSS__label1xt1 VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X1 q__a_1_1t1 CK VSS__label1xt2 VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X2 CLK q VDD VDD sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
Rw0 q__a_1_1t0 q__a_1_1n1 1000
Rw1 q__a_1_1n1 q 1000
Rw2 q__a_1_1t1 q 500
Rw3 q__a_1_1t0 q__a_1_1t1 1e12
Rw4 VSS__label1xt1 VSS 10
Rw5 VSS__label1xt2 VSS 10
Cw0 q__a_1_1n1 VSS 1e-14
Cw1 q VSS 1e-14
Cw2 CLK VSS 1e-15
.ends
