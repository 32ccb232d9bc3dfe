v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist inductor2 w=@w s=@s d=@d nr_r=@nr_r"
template="name=L1
spiceprefix=X
w=3e-6
s=2.1e-6
d=36e-6
nr_r=2"
}
V {}
S {}
E {}
L 4 0 -60 0 -30 {}
L 4 0 30 0 60 {}
L 4 20 40 40 40 {}
L 4 40 40 40 60 {}
A 4 0 -20 10 270 180 {}
A 4 0 0 10 270 180 {}
A 4 0 20 10 270 180 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=LA dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=LB dir=inout}
B 5 37.5 57.5 42.5 62.5 {name=SUB dir=inout}
T {@name} 15 -55 0 0 0.2 0.2 {}
T {inductor2} 15 -40 0 0 0.2 0.2 {}
T {w=@w s=@s
d=@d nr_r=@nr_r} 15 -20 0 0 0.15 0.15 {}
T {LA} -20 -55 0 0 0.15 0.15 {}
T {LB} -20 45 0 0 0.15 0.15 {}
T {SUB} 45 45 0 0 0.15 0.15 {}
