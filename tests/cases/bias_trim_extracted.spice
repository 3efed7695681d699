* bias_trim, extracted by Magic
.subckt bias_trim VDD VSS IREF PBIAS CS T4 T3 T2 T1 T0
X0 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=1 l=4
C0 CS VSS 3.3f
.ends
