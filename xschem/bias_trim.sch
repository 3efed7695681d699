v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {REFERENCE AND MIRRORS} -40 -520 0 0 0.4 0.4 {}
T {CHARGING SOURCE AND TRIM LEGS} 520 -520 0 0 0.4 0.4 {}
T {TRIM INPUT INVERTERS} 520 80 0 0 0.4 0.4 {}
T {CS HOLD UNTIL THE MIRROR CONDUCTS} 1880 -520 0 0 0.4 0.4 {}
C {devices/iopin.sym} -360 -480 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -360 -450 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -360 -410 0 0 {name=p3 lab=IREF}
C {devices/opin.sym} -300 -370 0 0 {name=p4 lab=PBIAS}
C {devices/iopin.sym} -360 -330 0 0 {name=p5 lab=CS}
C {devices/ipin.sym} -360 -290 0 0 {name=p6 lab=T4}
C {devices/ipin.sym} -360 -260 0 0 {name=p7 lab=T3}
C {devices/ipin.sym} -360 -230 0 0 {name=p8 lab=T2}
C {devices/ipin.sym} -360 -200 0 0 {name=p9 lab=T1}
C {devices/ipin.sym} -360 -170 0 0 {name=p10 lab=T0}
C {sky130_fd_pr/nfet_01v8.sym} 0 -160 0 0 {name=MNR W=2.92 L=9.2 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -190 0 1 {name=l1 lab=IREF}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l2 lab=IREF}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 -160 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 160 -160 0 0 {name=MN1 W=8.76 L=9.2 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -190 0 1 {name=l5 lab=PBIAS}
C {devices/lab_pin.sym} 140 -160 0 0 {name=l6 lab=IREF}
C {devices/lab_pin.sym} 180 -130 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 180 -160 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 320 -160 0 0 {name=MN2 W=6.57 L=9.2 nf=9 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 -190 0 1 {name=l9 lab=PC}
C {devices/lab_pin.sym} 300 -160 0 0 {name=l10 lab=IREF}
C {devices/lab_pin.sym} 340 -130 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 340 -160 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 160 -400 0 0 {name=MPD W=7.32 L=1.2 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -430 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 140 -400 0 0 {name=l14 lab=PBIAS}
C {devices/lab_pin.sym} 180 -370 0 1 {name=l15 lab=PBIAS}
C {devices/lab_pin.sym} 180 -400 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 320 -400 0 0 {name=MPC W=49.56 L=10.5 nf=118 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 -430 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 300 -400 0 0 {name=l18 lab=PC}
C {devices/lab_pin.sym} 340 -370 0 1 {name=l19 lab=PC}
C {devices/lab_pin.sym} 340 -400 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 560 -440 0 0 {name=MC0 W=43.68 L=10.5 nf=104 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -470 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 540 -440 0 0 {name=l22 lab=PC}
C {devices/lab_pin.sym} 580 -410 0 1 {name=l23 lab=CS}
C {devices/lab_pin.sym} 580 -440 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 -440 0 0 {name=MS0 W=1.68 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -470 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 700 -440 0 0 {name=l26 lab=TB0}
C {devices/lab_pin.sym} 740 -410 0 1 {name=l27 lab=S0}
C {devices/lab_pin.sym} 740 -440 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 -320 0 0 {name=ML0 W=0.42 L=10.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -350 0 1 {name=l29 lab=S0}
C {devices/lab_pin.sym} 700 -320 0 0 {name=l30 lab=PC}
C {devices/lab_pin.sym} 740 -290 0 1 {name=l31 lab=CS}
C {devices/lab_pin.sym} 740 -320 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 880 -440 0 0 {name=MS1 W=1.68 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 -470 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 860 -440 0 0 {name=l34 lab=TB1}
C {devices/lab_pin.sym} 900 -410 0 1 {name=l35 lab=S1}
C {devices/lab_pin.sym} 900 -440 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 880 -320 0 0 {name=ML1 W=0.84 L=10.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 -350 0 1 {name=l37 lab=S1}
C {devices/lab_pin.sym} 860 -320 0 0 {name=l38 lab=PC}
C {devices/lab_pin.sym} 900 -290 0 1 {name=l39 lab=CS}
C {devices/lab_pin.sym} 900 -320 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -440 0 0 {name=MS2 W=3.36 L=0.35 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -470 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 1020 -440 0 0 {name=l42 lab=TB2}
C {devices/lab_pin.sym} 1060 -410 0 1 {name=l43 lab=S2}
C {devices/lab_pin.sym} 1060 -440 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -320 0 0 {name=ML2 W=1.68 L=10.5 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -350 0 1 {name=l45 lab=S2}
C {devices/lab_pin.sym} 1020 -320 0 0 {name=l46 lab=PC}
C {devices/lab_pin.sym} 1060 -290 0 1 {name=l47 lab=CS}
C {devices/lab_pin.sym} 1060 -320 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -440 0 0 {name=MS3 W=6.72 L=0.35 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -470 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 1180 -440 0 0 {name=l50 lab=TB3}
C {devices/lab_pin.sym} 1220 -410 0 1 {name=l51 lab=S3}
C {devices/lab_pin.sym} 1220 -440 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -320 0 0 {name=ML3 W=3.36 L=10.5 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -350 0 1 {name=l53 lab=S3}
C {devices/lab_pin.sym} 1180 -320 0 0 {name=l54 lab=PC}
C {devices/lab_pin.sym} 1220 -290 0 1 {name=l55 lab=CS}
C {devices/lab_pin.sym} 1220 -320 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1360 -440 0 0 {name=MS4 W=13.44 L=0.35 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -470 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 1340 -440 0 0 {name=l58 lab=TB4}
C {devices/lab_pin.sym} 1380 -410 0 1 {name=l59 lab=S4}
C {devices/lab_pin.sym} 1380 -440 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1360 -320 0 0 {name=ML4 W=6.72 L=10.5 nf=16 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -350 0 1 {name=l61 lab=S4}
C {devices/lab_pin.sym} 1340 -320 0 0 {name=l62 lab=PC}
C {devices/lab_pin.sym} 1380 -290 0 1 {name=l63 lab=CS}
C {devices/lab_pin.sym} 1380 -320 0 1 {name=l64 lab=VDD}
C {inv.sym} 560 160 0 0 {name=XI0}
C {devices/lab_pin.sym} 560 120 0 1 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 520 160 0 0 {name=l66 lab=T0}
C {devices/lab_pin.sym} 600 160 0 1 {name=l67 lab=TB0}
C {devices/lab_pin.sym} 560 200 0 1 {name=l68 lab=VSS}
C {inv.sym} 720 160 0 0 {name=XI1}
C {devices/lab_pin.sym} 720 120 0 1 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 680 160 0 0 {name=l70 lab=T1}
C {devices/lab_pin.sym} 760 160 0 1 {name=l71 lab=TB1}
C {devices/lab_pin.sym} 720 200 0 1 {name=l72 lab=VSS}
C {inv.sym} 880 160 0 0 {name=XI2}
C {devices/lab_pin.sym} 880 120 0 1 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 840 160 0 0 {name=l74 lab=T2}
C {devices/lab_pin.sym} 920 160 0 1 {name=l75 lab=TB2}
C {devices/lab_pin.sym} 880 200 0 1 {name=l76 lab=VSS}
C {inv.sym} 1040 160 0 0 {name=XI3}
C {devices/lab_pin.sym} 1040 120 0 1 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 1000 160 0 0 {name=l78 lab=T3}
C {devices/lab_pin.sym} 1080 160 0 1 {name=l79 lab=TB3}
C {devices/lab_pin.sym} 1040 200 0 1 {name=l80 lab=VSS}
C {inv.sym} 1200 160 0 0 {name=XI4}
C {devices/lab_pin.sym} 1200 120 0 1 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 1160 160 0 0 {name=l82 lab=T4}
C {devices/lab_pin.sym} 1240 160 0 1 {name=l83 lab=TB4}
C {devices/lab_pin.sym} 1200 200 0 1 {name=l84 lab=VSS}
T {ROW-END DUMMIES} 1480 -520 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 -320 0 0 {name=MDP W=19.32 L=10.5 nf=46 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1540 -350 0 1 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 1500 -320 0 0 {name=l86 lab=VDD}
C {devices/lab_pin.sym} 1540 -290 0 1 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 1540 -320 0 1 {name=l88 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1520 -160 0 0 {name=MDN W=2.92 L=9.2 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1540 -190 0 1 {name=l89 lab=VSS}
C {devices/lab_pin.sym} 1500 -160 0 0 {name=l90 lab=VSS}
C {devices/lab_pin.sym} 1540 -130 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 1540 -160 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1920 -440 0 0 {name=MHR W=1.68 L=1 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 -470 0 1 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 1900 -440 0 0 {name=l102 lab=PC}
C {devices/lab_pin.sym} 1940 -410 0 1 {name=l103 lab=R}
C {devices/lab_pin.sym} 1940 -440 0 1 {name=l104 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1920 -320 0 0 {name=MHN W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 -350 0 1 {name=l105 lab=R}
C {devices/lab_pin.sym} 1900 -320 0 0 {name=l106 lab=IREF}
C {devices/lab_pin.sym} 1940 -290 0 1 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 1940 -320 0 1 {name=l108 lab=VSS}
C {inv.sym} 1760 160 0 0 {name=XIH}
C {devices/lab_pin.sym} 1760 120 0 1 {name=l109 lab=VDD}
C {devices/lab_pin.sym} 1720 160 0 0 {name=l110 lab=R}
C {devices/lab_pin.sym} 1800 160 0 1 {name=l111 lab=H}
C {devices/lab_pin.sym} 1760 200 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2080 -320 0 0 {name=MHC W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -350 0 1 {name=l113 lab=CS}
C {devices/lab_pin.sym} 2060 -320 0 0 {name=l114 lab=H}
C {devices/lab_pin.sym} 2100 -290 0 1 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 2100 -320 0 1 {name=l116 lab=VSS}
