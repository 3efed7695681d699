.subckt osc_core VDD VSS PBIAS EN CS ABUF AB A B AN BN
XM1 A BN VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=2 ad=0 mult=1 m=1
XM4 B AN VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=2 ad=0 mult=1 m=1
XMLB B A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0 mult=1 m=1
XCA1 VSS AN VSS VSS sky130_fd_pr__nfet_01v8 L=1.4 W=2 nf=1 ad=0 mult=1 m=1
XCA2 VSS AN VSS VSS sky130_fd_pr__nfet_01v8 L=1.4 W=2 nf=1 ad=0 mult=1 m=1
XCA3 VSS AN VSS VSS sky130_fd_pr__nfet_01v8 L=1.4 W=2 nf=1 ad=0 mult=1 m=1
XCA4 VSS AN VSS VSS sky130_fd_pr__nfet_01v8 L=1.4 W=2 nf=1 ad=0 mult=1 m=1
XCB1 VSS BN VSS VSS sky130_fd_pr__nfet_01v8 L=1.4 W=2 nf=1 ad=0 mult=1 m=1
XCB2 VSS BN VSS VSS sky130_fd_pr__nfet_01v8 L=1.4 W=2 nf=1 ad=0 mult=1 m=1
XCB3 VSS BN VSS VSS sky130_fd_pr__nfet_01v8 L=1.4 W=2 nf=1 ad=0 mult=1 m=1
XCB4 VSS BN VSS VSS sky130_fd_pr__nfet_01v8 L=1.4 W=2 nf=1 ad=0 mult=1 m=1
.ends
