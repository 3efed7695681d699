v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -20 -15 20 15 {}
L 4 -20 15 20 -15 {}
L 4 -20 -15 -20 15 {}
L 4 20 -15 20 15 {}
L 4 -40 0 -20 0 {}
L 4 20 0 40 0 {}
L 4 0 -40 0 -10 {}
L 4 0 10 0 40 {}
L 4 -10 -30 -10 -40 {}
L 4 10 -30 10 -40 {}
B 5 -22.5 -42.5 -17.5 -37.5 {name=VDD dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=VSS dir=inout}
B 5 -42.5 -2.5 -37.5 2.5 {name=A dir=inout}
B 5 37.5 -2.5 42.5 2.5 {name=Y dir=inout}
B 5 -2.5 -42.5 2.5 -37.5 {name=C dir=in}
B 5 17.5 -42.5 22.5 -37.5 {name=CB dir=in}
T {@name} 25 15 0 0 0.2 0.2 {}
T {C} -5 -30 0 0 0.15 0.15 {}
T {CB} 12 -30 0 0 0.15 0.15 {}
