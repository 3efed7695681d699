v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
L 4 -60 -30 -50 -20 {}
L 4 -60 -10 -50 -20 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=CK dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=EN dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=CLK dir=out}
T {CK} -45 -27 0 0 0.15 0.15 {}
T {EN} -55 13 0 0 0.15 0.15 {}
T {CLK} 55 -7 0 1 0.15 0.15 {}
T {@symname} -20 30 0 0 0.2 0.2 {}
T {@name} 65 -80 0 0 0.2 0.2 {}
