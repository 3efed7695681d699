v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -240 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -240 -170 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -240 -130 0 0 {name=p3 lab=A}
C {devices/ipin.sym} -240 -100 0 0 {name=p4 lab=B}
C {devices/opin.sym} -160 -130 0 0 {name=p5 lab=Y}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=A}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l3 lab=P1}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M4 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l5 lab=P1}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l6 lab=B}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l7 lab=Y}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 20 0 0 {name=M1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -10 0 1 {name=l9 lab=Y}
C {devices/lab_pin.sym} -20 20 0 0 {name=l10 lab=A}
C {devices/lab_pin.sym} 20 50 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 20 20 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 120 20 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 -10 0 1 {name=l13 lab=Y}
C {devices/lab_pin.sym} 100 20 0 0 {name=l14 lab=B}
C {devices/lab_pin.sym} 140 50 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 140 20 0 1 {name=l16 lab=VSS}
