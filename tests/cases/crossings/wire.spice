* div2, extracted by Magic
.subckt div2 VDD VSS CK TRIM[0] Q
X0 VDD CK q__a_1_1t0 VDD sky130_fd_pr__pfet_01v8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
+ w=0.84 l=0.15 nf=1
X1 VSS CK q__a_1_1t1 VSS sky130_fd_pr__nfet_01v8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 w=0.42 l=0.15 nf=1
Rw0 q__a_1_1t0 Q 1000
Rw1 q__a_1_1t1 Q 250.5
Cw0 Q VSS 1e-14
Cw1 Q TRIM[0] 2.5e-16
.ends div2
