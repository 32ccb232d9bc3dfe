v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -30 -40 30 -40 {}
L 4 30 -40 30 40 {}
L 4 30 40 -30 40 {}
L 4 -30 40 -30 -40 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
L 4 30 20 50 20 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=P dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=N dir=inout}
B 5 47.5 17.5 52.5 22.5 {name=VSS dir=inout}
T {@symname} -25 -10 0 0 0.2 0.2 {}
T {@name} 35 -55 0 0 0.2 0.2 {}
T {P} 5 -55 0 0 0.15 0.15 {}
T {N} 5 45 0 0 0.15 0.15 {}
T {VSS} 35 5 0 0 0.15 0.15 {}
