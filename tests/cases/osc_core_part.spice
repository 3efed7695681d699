.subckt osc_core VDD VSS PBIAS EN CS ABUF AB A B AN BN
XMPA A PBIAS VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=6 nf=3 ad=0 mult=1 m=1
XMPB B PBIAS VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=6 nf=3 ad=0 mult=1 m=1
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
.subckt bias_trim VDD VSS IREF PBIAS CS T4 T3 T2 T1 T0
XMNR IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=4 nf=4 ad=0
+ ps=0 mult=1 m=1
XMN1 PBIAS IREF VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=4 nf=4 ad=0
+ ps=0 mult=1 m=1
XMN2 PC IREF VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0
+ ps=0 mult=1 m=1
XMPD PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0
+ ps=0 mult=1 m=1
XMPC PC PC VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=12.5 nf=25 ad=0
+ ps=0 mult=1 m=1
XMC0 CS PC VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=50 nf=100 ad=0
+ ps=0 mult=1 m=1
XML0 CS PC S0 VDD sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0
+ ps=0 mult=1 m=1
XML1 CS PC S1 VDD sky130_fd_pr__pfet_01v8 L=4 W=1 nf=2 ad=0
+ ps=0 mult=1 m=1
XML2 CS PC S2 VDD sky130_fd_pr__pfet_01v8 L=4 W=2 nf=4 ad=0
+ ps=0 mult=1 m=1
XML3 CS PC S3 VDD sky130_fd_pr__pfet_01v8 L=4 W=4 nf=8 ad=0
+ ps=0 mult=1 m=1
XML4 CS PC S4 VDD sky130_fd_pr__pfet_01v8 L=4 W=8 nf=16 ad=0
+ ps=0 mult=1 m=1
XMDP VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=1 nf=2 ad=0
+ ps=0 mult=1 m=1
XMDN VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=2 nf=2 ad=0
+ ps=0 mult=1 m=1
.ends
