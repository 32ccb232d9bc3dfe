v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
L 4 -60 0 -40 0 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
L 4 40 -20 60 -20 {}
L 4 40 20 60 20 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=G dir=in}
B 5 -2.5 -62.5 2.5 -57.5 {name=D dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=S dir=inout}
B 5 57.5 -22.5 62.5 -17.5 {name=VDD dir=inout}
B 5 57.5 17.5 62.5 22.5 {name=VSS dir=inout}
T {@symname} -35 -10 0 0 0.2 0.2 {}
T {@name} 45 -55 0 0 0.2 0.2 {}
T {G} -55 -15 0 0 0.15 0.15 {}
T {D} 5 -55 0 0 0.15 0.15 {}
T {S} 5 45 0 0 0.15 0.15 {}
T {VDD} 45 -35 0 0 0.15 0.15 {}
T {VSS} 45 5 0 0 0.15 0.15 {}
