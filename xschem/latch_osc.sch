v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -270 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -230 0 0 {name=p3 lab=IREF}
C {devices/ipin.sym} -400 -190 0 0 {name=p4 lab=EN}
C {devices/ipin.sym} -400 -150 0 0 {name=p5 lab=TRIM[4:0]}
C {devices/opin.sym} -340 -110 0 0 {name=p6 lab=CLK}
C {bias_trim.sym} -100 -100 0 0 {name=XB}
C {devices/lab_pin.sym} -100 -240 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -100 40 0 1 {name=l2 lab=VSS}
C {devices/lab_pin.sym} -200 -180 0 0 {name=l3 lab=IREF}
C {devices/lab_pin.sym} 0 -180 0 1 {name=l4 lab=PBIAS}
C {devices/lab_pin.sym} 0 -140 0 1 {name=l5 lab=CS}
C {devices/lab_pin.sym} -200 -140 0 0 {name=l6 lab=TRIM[4]}
C {devices/lab_pin.sym} -200 -120 0 0 {name=l7 lab=TRIM[3]}
C {devices/lab_pin.sym} -200 -100 0 0 {name=l8 lab=TRIM[2]}
C {devices/lab_pin.sym} -200 -80 0 0 {name=l9 lab=TRIM[1]}
C {devices/lab_pin.sym} -200 -60 0 0 {name=l10 lab=TRIM[0]}
C {osc_core.sym} 300 -100 0 0 {name=XC}
C {devices/lab_pin.sym} 300 -240 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 300 40 0 1 {name=l12 lab=VSS}
C {devices/lab_pin.sym} 200 -180 0 0 {name=l13 lab=PBIAS}
C {devices/lab_pin.sym} 200 -140 0 0 {name=l14 lab=EN}
C {devices/lab_pin.sym} 200 -100 0 0 {name=l15 lab=CS}
C {devices/lab_pin.sym} 200 -60 0 0 {name=l16 lab=AB}
C {devices/lab_pin.sym} 400 -180 0 1 {name=l17 lab=ABUF}
C {devices/lab_pin.sym} 400 -140 0 1 {name=l18 lab=A}
C {devices/lab_pin.sym} 400 -100 0 1 {name=l19 lab=B}
C {devices/lab_pin.sym} 400 -60 0 1 {name=l20 lab=AN}
C {devices/lab_pin.sym} 400 -20 0 1 {name=l21 lab=BN}
C {div2.sym} 720 -100 0 0 {name=XD}
C {devices/lab_pin.sym} 720 -180 0 1 {name=l26 lab=VDD}
C {devices/lab_pin.sym} 720 -20 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 640 -120 0 0 {name=l28 lab=ABUF}
C {devices/lab_pin.sym} 640 -80 0 0 {name=l29 lab=EN}
C {devices/lab_pin.sym} 800 -100 0 1 {name=l30 lab=CLK}
