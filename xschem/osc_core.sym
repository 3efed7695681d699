v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 -80 120 80 120 {}
L 4 -80 -120 -80 120 {}
L 4 80 -120 80 120 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 80 -80 100 -80 {}
L 4 80 -40 100 -40 {}
L 4 80 0 100 0 {}
L 4 80 40 100 40 {}
L 4 80 80 100 80 {}
L 4 -100 40 -80 40 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
B 5 -102.5 -82.5 -97.5 -77.5 {name=PBIAS dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=EN dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=CS dir=inout}
B 5 97.5 -82.5 102.5 -77.5 {name=ABUF dir=out}
B 5 -102.5 37.5 -97.5 42.5 {name=AB dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=A dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=B dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=AN dir=inout}
B 5 97.5 77.5 102.5 82.5 {name=BN dir=inout}
T {VDD} 5 -115 0 0 0.15 0.15 {}
T {VSS} 5 100 0 0 0.15 0.15 {}
T {PBIAS} -75 -87 0 0 0.15 0.15 {}
T {EN} -75 -47 0 0 0.15 0.15 {}
T {CS} -75 -7 0 0 0.15 0.15 {}
T {AB} -75 33 0 0 0.15 0.15 {}
T {ABUF} 75 -87 0 1 0.15 0.15 {}
T {A} 75 -47 0 1 0.15 0.15 {}
T {B} 75 -7 0 1 0.15 0.15 {}
T {AN} 75 33 0 1 0.15 0.15 {}
T {BN} 75 73 0 1 0.15 0.15 {}
T {@symname} -30 -20 0 0 0.25 0.25 {}
T {@name} 85 -140 0 0 0.2 0.2 {}
