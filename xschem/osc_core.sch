v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PULL-UPS AND LATCH} -40 -520 0 0 0.4 0.4 {}
T {COMPARISON DEVICES} 440 -520 0 0 0.4 0.4 {}
T {STEERING AND DISCHARGE} 760 -520 0 0 0.4 0.4 {}
T {TIMING CAPACITORS} -40 140 0 0 0.4 0.4 {}
T {BUFFERS, BOTH-LOW DETECTOR AND CLEAR} 760 140 0 0 0.4 0.4 {}
C {devices/iopin.sym} -360 -480 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -360 -450 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -360 -410 0 0 {name=p3 lab=PBIAS}
C {devices/ipin.sym} -360 -380 0 0 {name=p4 lab=EN}
C {devices/iopin.sym} -360 -340 0 0 {name=p5 lab=CS}
C {devices/opin.sym} -300 -300 0 0 {name=p6 lab=ABUF}
C {devices/opin.sym} -300 -270 0 0 {name=p7 lab=AB}
C {devices/iopin.sym} -360 -230 0 0 {name=p8 lab=A}
C {devices/iopin.sym} -360 -200 0 0 {name=p9 lab=B}
C {devices/iopin.sym} -360 -170 0 0 {name=p10 lab=AN}
C {devices/iopin.sym} -360 -140 0 0 {name=p11 lab=BN}
C {sky130_fd_pr/pfet_01v8.sym} 0 -440 0 0 {name=MPA W=7.32 L=1.2 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -440 0 0 {name=l2 lab=PBIAS}
C {devices/lab_pin.sym} 20 -410 0 1 {name=l3 lab=A}
C {devices/lab_pin.sym} 20 -440 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -440 0 0 {name=MPB W=7.32 L=1.2 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -470 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 180 -440 0 0 {name=l6 lab=PBIAS}
C {devices/lab_pin.sym} 220 -410 0 1 {name=l7 lab=B}
C {devices/lab_pin.sym} 220 -440 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MLA W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l9 lab=A}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l10 lab=B}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -300 0 0 {name=MLB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l13 lab=B}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l14 lab=A}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -160 0 0 {name=MR W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -190 0 1 {name=l17 lab=A}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l18 lab=CLR}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 20 -160 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 480 -440 0 0 {name=M1 W=7.95 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 -470 0 1 {name=l21 lab=A}
C {devices/lab_pin.sym} 460 -440 0 0 {name=l22 lab=BN}
C {devices/lab_pin.sym} 500 -410 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 500 -440 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 480 -300 0 0 {name=M4 W=7.95 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 -330 0 1 {name=l25 lab=B}
C {devices/lab_pin.sym} 460 -300 0 0 {name=l26 lab=AN}
C {devices/lab_pin.sym} 500 -270 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 500 -300 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -440 0 0 {name=MSA W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -470 0 1 {name=l29 lab=CS}
C {devices/lab_pin.sym} 780 -440 0 0 {name=l30 lab=ABUF}
C {devices/lab_pin.sym} 820 -410 0 1 {name=l31 lab=AN}
C {devices/lab_pin.sym} 820 -440 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -440 0 0 {name=MSB W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -470 0 1 {name=l33 lab=CS}
C {devices/lab_pin.sym} 980 -440 0 0 {name=l34 lab=BBUF}
C {devices/lab_pin.sym} 1020 -410 0 1 {name=l35 lab=BN}
C {devices/lab_pin.sym} 1020 -440 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 -300 0 0 {name=MDA W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l37 lab=AN}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l38 lab=DA}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -300 0 0 {name=MDB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -330 0 1 {name=l41 lab=BN}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l42 lab=DB}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1020 -300 0 1 {name=l44 lab=VSS}
C {nand2.sym} 840 -160 0 0 {name=XGDA}
C {devices/lab_pin.sym} 840 -210 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 800 -170 0 0 {name=l46 lab=AB}
C {devices/lab_pin.sym} 800 -150 0 0 {name=l47 lab=CLRB}
C {devices/lab_pin.sym} 880 -160 0 1 {name=l48 lab=DA}
C {devices/lab_pin.sym} 840 -110 0 1 {name=l49 lab=VSS}
C {nand2.sym} 1040 -160 0 0 {name=XGDB}
C {devices/lab_pin.sym} 1040 -210 0 1 {name=l50 lab=VDD}
C {devices/lab_pin.sym} 1000 -170 0 0 {name=l51 lab=BB}
C {devices/lab_pin.sym} 1000 -150 0 0 {name=l52 lab=CLRB}
C {devices/lab_pin.sym} 1080 -160 0 1 {name=l53 lab=DB}
C {devices/lab_pin.sym} 1040 -110 0 1 {name=l54 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=CA1 W=3.04 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} -20 200 0 0 {name=l56 lab=AN}
C {devices/lab_pin.sym} 20 230 0 1 {name=l57 lab=VSS}
C {devices/lab_pin.sym} 20 200 0 1 {name=l58 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 140 200 0 0 {name=CA2 W=3.04 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 160 170 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 120 200 0 0 {name=l60 lab=AN}
C {devices/lab_pin.sym} 160 230 0 1 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 160 200 0 1 {name=l62 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 280 200 0 0 {name=CA3 W=3.04 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 170 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 260 200 0 0 {name=l64 lab=AN}
C {devices/lab_pin.sym} 300 230 0 1 {name=l65 lab=VSS}
C {devices/lab_pin.sym} 300 200 0 1 {name=l66 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 420 200 0 0 {name=CA4 W=3.04 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 170 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 400 200 0 0 {name=l68 lab=AN}
C {devices/lab_pin.sym} 440 230 0 1 {name=l69 lab=VSS}
C {devices/lab_pin.sym} 440 200 0 1 {name=l70 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 340 0 0 {name=CB1 W=3.04 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 310 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} -20 340 0 0 {name=l72 lab=BN}
C {devices/lab_pin.sym} 20 370 0 1 {name=l73 lab=VSS}
C {devices/lab_pin.sym} 20 340 0 1 {name=l74 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 140 340 0 0 {name=CB2 W=3.04 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 160 310 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 120 340 0 0 {name=l76 lab=BN}
C {devices/lab_pin.sym} 160 370 0 1 {name=l77 lab=VSS}
C {devices/lab_pin.sym} 160 340 0 1 {name=l78 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 280 340 0 0 {name=CB3 W=3.04 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 310 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 260 340 0 0 {name=l80 lab=BN}
C {devices/lab_pin.sym} 300 370 0 1 {name=l81 lab=VSS}
C {devices/lab_pin.sym} 300 340 0 1 {name=l82 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 420 340 0 0 {name=CB4 W=3.04 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 310 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 400 340 0 0 {name=l84 lab=BN}
C {devices/lab_pin.sym} 440 370 0 1 {name=l85 lab=VSS}
C {devices/lab_pin.sym} 440 340 0 1 {name=l86 lab=VSS}
C {inv.sym} 800 220 0 0 {name=XIA}
C {devices/lab_pin.sym} 800 180 0 1 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 760 220 0 0 {name=l88 lab=A}
C {devices/lab_pin.sym} 840 220 0 1 {name=l89 lab=AB}
C {devices/lab_pin.sym} 800 260 0 1 {name=l90 lab=VSS}
C {inv.sym} 960 220 0 0 {name=XIA2}
C {devices/lab_pin.sym} 960 180 0 1 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 920 220 0 0 {name=l92 lab=AB}
C {devices/lab_pin.sym} 1000 220 0 1 {name=l93 lab=ABUF}
C {devices/lab_pin.sym} 960 260 0 1 {name=l94 lab=VSS}
C {inv.sym} 800 340 0 0 {name=XIB}
C {devices/lab_pin.sym} 800 300 0 1 {name=l95 lab=VDD}
C {devices/lab_pin.sym} 760 340 0 0 {name=l96 lab=B}
C {devices/lab_pin.sym} 840 340 0 1 {name=l97 lab=BB}
C {devices/lab_pin.sym} 800 380 0 1 {name=l98 lab=VSS}
C {inv.sym} 960 340 0 0 {name=XIB2}
C {devices/lab_pin.sym} 960 300 0 1 {name=l99 lab=VDD}
C {devices/lab_pin.sym} 920 340 0 0 {name=l100 lab=BB}
C {devices/lab_pin.sym} 1000 340 0 1 {name=l101 lab=BBUF}
C {devices/lab_pin.sym} 960 380 0 1 {name=l102 lab=VSS}
C {nand2.sym} 800 480 0 0 {name=XGS}
C {devices/lab_pin.sym} 800 430 0 1 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 760 470 0 0 {name=l104 lab=AB}
C {devices/lab_pin.sym} 760 490 0 0 {name=l105 lab=BB}
C {devices/lab_pin.sym} 840 480 0 1 {name=l106 lab=SN}
C {devices/lab_pin.sym} 800 530 0 1 {name=l107 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 960 440 0 0 {name=MWP W=0.42 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 410 0 1 {name=l108 lab=VDD}
C {devices/lab_pin.sym} 940 440 0 0 {name=l109 lab=SN}
C {devices/lab_pin.sym} 980 470 0 1 {name=l110 lab=X}
C {devices/lab_pin.sym} 980 440 0 1 {name=l111 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 960 540 0 0 {name=MWN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 510 0 1 {name=l112 lab=X}
C {devices/lab_pin.sym} 940 540 0 0 {name=l113 lab=SN}
C {devices/lab_pin.sym} 980 570 0 1 {name=l114 lab=VSS}
C {devices/lab_pin.sym} 980 540 0 1 {name=l115 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1120 540 0 0 {name=CX W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 510 0 1 {name=l116 lab=VSS}
C {devices/lab_pin.sym} 1100 540 0 0 {name=l117 lab=X}
C {devices/lab_pin.sym} 1140 570 0 1 {name=l118 lab=VSS}
C {devices/lab_pin.sym} 1140 540 0 1 {name=l119 lab=VSS}
C {inv.sym} 800 660 0 0 {name=XIX}
C {devices/lab_pin.sym} 800 620 0 1 {name=l120 lab=VDD}
C {devices/lab_pin.sym} 760 660 0 0 {name=l121 lab=X}
C {devices/lab_pin.sym} 840 660 0 1 {name=l122 lab=SDN}
C {devices/lab_pin.sym} 800 700 0 1 {name=l123 lab=VSS}
C {nand2.sym} 960 660 0 0 {name=XGC}
C {devices/lab_pin.sym} 960 610 0 1 {name=l124 lab=VDD}
C {devices/lab_pin.sym} 920 650 0 0 {name=l125 lab=SDN}
C {devices/lab_pin.sym} 920 670 0 0 {name=l126 lab=EN}
C {devices/lab_pin.sym} 1000 660 0 1 {name=l127 lab=CLR}
C {devices/lab_pin.sym} 960 710 0 1 {name=l128 lab=VSS}
C {inv.sym} 1120 660 0 0 {name=XIC}
C {devices/lab_pin.sym} 1120 620 0 1 {name=l129 lab=VDD}
C {devices/lab_pin.sym} 1080 660 0 0 {name=l130 lab=CLR}
C {devices/lab_pin.sym} 1160 660 0 1 {name=l131 lab=CLRB}
C {devices/lab_pin.sym} 1120 700 0 1 {name=l132 lab=VSS}
