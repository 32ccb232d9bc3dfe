v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {parallel resonator of a shunt device} -160 -220 0 0 0.4 0.4 {}
N 0 -100 0 -60 {lab=P}
N 0 60 0 100 {lab=N}
N 40 60 40 80 {lab=VSS}
N 0 -100 160 -100 {lab=P}
N 160 -100 160 -30 {lab=P}
N 160 30 160 100 {lab=N}
N 0 100 160 100 {lab=N}
N -280 -60 -220 -60 {lab=VSS}
C {inductor2.sym} 0 0 0 0 {name=L1
spiceprefix=X
w=3e-6
s=2.1e-6
d=36e-6
nr_r=2
}
C {sg13g2_pr/cap_cmim.sym} 160 0 0 0 {name=C1
model=cap_cmim
w=3.525e-6
l=3.525e-6
m=1
spiceprefix=X
}
C {iopin.sym} 0 -100 2 0 {name=p1 lab=P}
C {iopin.sym} 0 100 2 0 {name=p2 lab=N}
C {iopin.sym} -280 -60 2 0 {name=p3 lab=VSS}
C {lab_pin.sym} 40 80 3 0 {name=l1 sig_type=std_logic lab=VSS}
