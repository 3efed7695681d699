v {xschem version=3.4.5 file_version=1.2}
C {sky130_fd_pr/nfet_01v8.sym} 480 -440 0 0 {name=M1 W=8 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 -300 0 0 {name=M4 W=8 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 -300 0 0 {name=MLB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=CA1 W=2 L=1.4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 140 200 0 0 {name=CA2 W=2 L=1.4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 280 200 0 0 {name=CA3 W=2 L=1.4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 420 200 0 0 {name=CA4 W=2 L=1.4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 340 0 0 {name=CB1 W=2 L=1.4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 140 340 0 0 {name=CB2 W=2 L=1.4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 280 340 0 0 {name=CB3 W=2 L=1.4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 420 340 0 0 {name=CB4 W=2 L=1.4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 -440 0 0 {name=MPA W=6 L=1 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 -440 0 0 {name=MPB W=6 L=1 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
