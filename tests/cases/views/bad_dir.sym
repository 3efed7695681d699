v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
L 4 80 -80 80 80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 80 0 100 0 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=IREF dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=EN dir=input}
B 5 -102.5 37.5 -97.5 42.5 {name=TRIM[4:0] dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=CLK dir=out}
T {VDD} 5 -75 0 0 0.15 0.15 {}
T {VSS} 5 60 0 0 0.15 0.15 {}
T {IREF} -75 -47 0 0 0.15 0.15 {}
T {EN} -75 -7 0 0 0.15 0.15 {}
T {TRIM[4:0]} -75 33 0 0 0.15 0.15 {}
T {CLK} 75 -7 0 1 0.15 0.15 {}
T {@symname} -30 -40 0 0 0.25 0.25 {}
T {@name} 85 -100 0 0 0.2 0.2 {}
