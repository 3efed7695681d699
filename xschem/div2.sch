v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CLOCK PHASES} -40 -320 0 0 0.4 0.4 {}
T {MASTER} 320 -320 0 0 0.4 0.4 {}
T {SLAVE} 800 -320 0 0 0.4 0.4 {}
T {OUTPUT} 1160 -320 0 0 0.4 0.4 {}
T {ENABLE} -40 -120 0 0 0.4 0.4 {}
C {devices/iopin.sym} -360 -280 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -360 -250 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -360 -210 0 0 {name=p3 lab=CK}
C {devices/ipin.sym} -360 -180 0 0 {name=p4 lab=EN}
C {devices/opin.sym} -300 -140 0 0 {name=p5 lab=CLK}
C {inv.sym} 0 -200 0 0 {name=XI1}
C {devices/lab_pin.sym} 0 -240 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -40 -200 0 0 {name=l2 lab=CK}
C {devices/lab_pin.sym} 40 -200 0 1 {name=l3 lab=CKB}
C {devices/lab_pin.sym} 0 -160 0 1 {name=l4 lab=VSS}
C {inv.sym} 160 -200 0 0 {name=XI2}
C {devices/lab_pin.sym} 160 -240 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 120 -200 0 0 {name=l6 lab=CKB}
C {devices/lab_pin.sym} 200 -200 0 1 {name=l7 lab=CKI}
C {devices/lab_pin.sym} 160 -160 0 1 {name=l8 lab=VSS}
C {tgate.sym} 360 -200 0 0 {name=XT1}
C {devices/lab_pin.sym} 340 -240 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 360 -240 0 1 {name=l10 lab=CKB}
C {devices/lab_pin.sym} 380 -240 0 1 {name=l11 lab=CKI}
C {devices/lab_pin.sym} 320 -200 0 0 {name=l12 lab=QB}
C {devices/lab_pin.sym} 400 -200 0 1 {name=l13 lab=M}
C {devices/lab_pin.sym} 360 -160 0 1 {name=l14 lab=VSS}
C {nor2.sym} 520 -200 0 0 {name=XG1}
C {devices/lab_pin.sym} 520 -250 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 480 -210 0 0 {name=l16 lab=M}
C {devices/lab_pin.sym} 480 -190 0 0 {name=l17 lab=ENB}
C {devices/lab_pin.sym} 560 -200 0 1 {name=l18 lab=MB}
C {devices/lab_pin.sym} 520 -150 0 1 {name=l19 lab=VSS}
C {inv.sym} 360 -60 0 0 {name=XI3}
C {devices/lab_pin.sym} 360 -100 0 1 {name=l20 lab=VDD}
C {devices/lab_pin.sym} 320 -60 0 0 {name=l21 lab=MB}
C {devices/lab_pin.sym} 400 -60 0 1 {name=l22 lab=MF}
C {devices/lab_pin.sym} 360 -20 0 1 {name=l23 lab=VSS}
C {tgate.sym} 520 -60 0 0 {name=XT2}
C {devices/lab_pin.sym} 500 -100 0 0 {name=l24 lab=VDD}
C {devices/lab_pin.sym} 520 -100 0 1 {name=l25 lab=CKI}
C {devices/lab_pin.sym} 540 -100 0 1 {name=l26 lab=CKB}
C {devices/lab_pin.sym} 480 -60 0 0 {name=l27 lab=MF}
C {devices/lab_pin.sym} 560 -60 0 1 {name=l28 lab=M}
C {devices/lab_pin.sym} 520 -20 0 1 {name=l29 lab=VSS}
C {tgate.sym} 840 -200 0 0 {name=XT3}
C {devices/lab_pin.sym} 820 -240 0 0 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 840 -240 0 1 {name=l31 lab=CKI}
C {devices/lab_pin.sym} 860 -240 0 1 {name=l32 lab=CKB}
C {devices/lab_pin.sym} 800 -200 0 0 {name=l33 lab=MB}
C {devices/lab_pin.sym} 880 -200 0 1 {name=l34 lab=S}
C {devices/lab_pin.sym} 840 -160 0 1 {name=l35 lab=VSS}
C {nor2.sym} 1000 -200 0 0 {name=XG2}
C {devices/lab_pin.sym} 1000 -250 0 1 {name=l36 lab=VDD}
C {devices/lab_pin.sym} 960 -210 0 0 {name=l37 lab=S}
C {devices/lab_pin.sym} 960 -190 0 0 {name=l38 lab=ENB}
C {devices/lab_pin.sym} 1040 -200 0 1 {name=l39 lab=Q}
C {devices/lab_pin.sym} 1000 -150 0 1 {name=l40 lab=VSS}
C {inv.sym} 840 -60 0 0 {name=XI4}
C {devices/lab_pin.sym} 840 -100 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 800 -60 0 0 {name=l42 lab=Q}
C {devices/lab_pin.sym} 880 -60 0 1 {name=l43 lab=QB}
C {devices/lab_pin.sym} 840 -20 0 1 {name=l44 lab=VSS}
C {tgate.sym} 1000 -60 0 0 {name=XT4}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 1000 -100 0 1 {name=l46 lab=CKB}
C {devices/lab_pin.sym} 1020 -100 0 1 {name=l47 lab=CKI}
C {devices/lab_pin.sym} 960 -60 0 0 {name=l48 lab=QB}
C {devices/lab_pin.sym} 1040 -60 0 1 {name=l49 lab=S}
C {devices/lab_pin.sym} 1000 -20 0 1 {name=l50 lab=VSS}
C {inv.sym} 0 -40 0 0 {name=XIE}
C {devices/lab_pin.sym} 0 -80 0 1 {name=l51 lab=VDD}
C {devices/lab_pin.sym} -40 -40 0 0 {name=l52 lab=EN}
C {devices/lab_pin.sym} 40 -40 0 1 {name=l53 lab=ENB}
C {devices/lab_pin.sym} 0 0 0 1 {name=l54 lab=VSS}
C {inv.sym} 1200 -200 0 0 {name=XO1}
C {devices/lab_pin.sym} 1200 -240 0 1 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 1160 -200 0 0 {name=l56 lab=Q}
C {devices/lab_pin.sym} 1240 -200 0 1 {name=l57 lab=QO}
C {devices/lab_pin.sym} 1200 -160 0 1 {name=l58 lab=VSS}
C {invx2.sym} 1360 -200 0 0 {name=XO2}
C {devices/lab_pin.sym} 1360 -240 0 1 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 1320 -200 0 0 {name=l60 lab=QO}
C {devices/lab_pin.sym} 1400 -200 0 1 {name=l61 lab=CLK}
C {devices/lab_pin.sym} 1360 -160 0 1 {name=l62 lab=VSS}
