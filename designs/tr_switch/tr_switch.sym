v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 0 -80 0 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 -40 60 -40 80 {}
L 4 0 -80 0 -60 {}
L 4 40 60 40 80 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=ANT dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=TX dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=RX dir=inout}
B 5 -42.5 77.5 -37.5 82.5 {name=TXEN dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 37.5 77.5 42.5 82.5 {name=VSS dir=inout}
T {@symname} -30 -10 0 0 0.2 0.2 {}
T {@name} 85 -75 0 0 0.2 0.2 {}
T {ANT} -75 -15 0 0 0.15 0.15 {}
T {TX} 55 -35 0 0 0.15 0.15 {}
T {RX} 55 5 0 0 0.15 0.15 {}
T {TXEN} -55 40 0 0 0.15 0.15 {}
T {VDD} 5 -55 0 0 0.15 0.15 {}
T {VSS} 25 40 0 0 0.15 0.15 {}
