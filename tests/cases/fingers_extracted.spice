* bias_trim, extracted by Magic
.subckt bias_trim VDD VSS IREF PBIAS CS T4 T3 T2 T1 T0
X0 VDD pc CS VDD sky130_fd_pr__pfet_01v8 ad=0.0609 pd=0.71 as=0.1218 ps=1.42 w=0.42 l=10.5
X1 CS pc VDD VDD sky130_fd_pr__pfet_01v8 ad=0.0609 pd=0.71 as=0.0609 ps=0.71 w=0.42 l=10.5
X2 CS pc VDD VDD sky130_fd_pr__pfet_01v8 ad=0.0609 pd=0.71 as=0.0609 ps=0.71 w=0.42 l=4
X3 pc pc VDD VDD sky130_fd_pr__pfet_01v8 ad=0.0609 pd=0.71 as=0.0609 ps=0.71 w=0.42 l=10.5
C0 CS pc 2.1f
.ends
