v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -160 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -130 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -90 0 0 {name=p3 lab=A}
C {devices/opin.sym} -140 -90 0 0 {name=p4 lab=Y}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=M2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=M1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -20 -60 -20 60 {lab=A}
N 20 -30 20 30 {lab=Y}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=A}
C {devices/lab_pin.sym} 20 0 0 1 {name=l2 lab=Y}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l4 lab=VDD}
C {devices/lab_pin.sym} 20 90 0 1 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 20 60 0 1 {name=l6 lab=VSS}
