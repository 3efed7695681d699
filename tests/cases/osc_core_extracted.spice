* osc_core, extracted by Magic
.subckt osc_core VDD VSS PBIAS EN CS ABUF AB A B AN BN
X0 B AN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.39 pd=2.98 as=0.78 ps=5.96 w=2.69 l=1
X1 VSS AN VSS VSS sky130_fd_pr__nfet_01v8 ad=1.01 pd=7.56 as=0 ps=0 w=3.49 l=2
C0 AN VSS 12.5f
C1 B VSS 8.4f
.ends
