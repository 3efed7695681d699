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
L 4 80 -80 100 -80 {}
L 4 80 -40 100 -40 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
B 5 -102.5 -82.5 -97.5 -77.5 {name=IREF dir=inout}
B 5 97.5 -82.5 102.5 -77.5 {name=PBIAS dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=CS dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=T4 dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=T3 dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=T2 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=T1 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=T0 dir=in}
T {VDD} 5 -115 0 0 0.15 0.15 {}
T {VSS} 5 100 0 0 0.15 0.15 {}
T {IREF} -75 -87 0 0 0.15 0.15 {}
T {T4} -75 -47 0 0 0.15 0.15 {}
T {T0} -75 33 0 0 0.15 0.15 {}
T {PBIAS} 75 -87 0 1 0.15 0.15 {}
T {CS} 75 -47 0 1 0.15 0.15 {}
T {@symname} -40 60 0 0 0.25 0.25 {}
T {@name} 85 -140 0 0 0.2 0.2 {}
