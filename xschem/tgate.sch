v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -240 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -240 -170 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -240 -130 0 0 {name=p3 lab=A}
C {devices/iopin.sym} -240 -100 0 0 {name=p4 lab=Y}
C {devices/ipin.sym} -240 -60 0 0 {name=p5 lab=C}
C {devices/ipin.sym} -240 -30 0 0 {name=p6 lab=CB}
C {sky130_fd_pr/nfet_01v8.sym} 0 20 0 0 {name=M1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -10 0 1 {name=l1 lab=Y}
C {devices/lab_pin.sym} -20 20 0 0 {name=l2 lab=C}
C {devices/lab_pin.sym} 20 50 0 1 {name=l3 lab=A}
C {devices/lab_pin.sym} 20 20 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l5 lab=A}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l6 lab=CB}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l7 lab=Y}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l8 lab=VDD}
