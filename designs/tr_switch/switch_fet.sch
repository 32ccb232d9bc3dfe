v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {isolated switch device} -160 -220 0 0 0.4 0.4 {}
N 20 -100 20 -30 {lab=D}
N 20 30 20 100 {lab=S}
N 20 0 50 0 {lab=body}
N 50 0 80 0 {lab=body}
N -20 0 -50 0 {lab=gate}
N -50 0 -80 0 {lab=gate}
N -80 60 -80 100 {lab=G}
N 80 60 80 100 {lab=VSS}
N 240 -60 240 -100 {lab=body}
N 240 0 300 0 {lab=VDD}
N 240 60 240 100 {lab=VSS}
N -280 -100 -220 -100 {lab=VDD}
N -280 -60 -220 -60 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1
l=0.13u
w=\{W\}
ng=\{NF\}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rhigh.sym} -80 30 0 0 {name=R1
w=0.5e-6
l=\{(RG-320)*0.46e-6/1360\}
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rhigh.sym} 80 30 0 0 {name=R2
w=0.5e-6
l=\{(RB-320)*0.46e-6/1360\}
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/isolbox.sym} 240 0 0 0 {name=D1
model=isolbox
l=\{6.28u+0.51u*NF\}
w=\{4.8u+W/NF\}
spiceprefix=X
}
C {iopin.sym} 20 -100 3 0 {name=p1 lab=D}
C {iopin.sym} 20 100 1 0 {name=p2 lab=S}
C {ipin.sym} -80 100 1 0 {name=p3 lab=G}
C {iopin.sym} -280 -100 2 0 {name=p4 lab=VDD}
C {iopin.sym} -280 -60 2 0 {name=p5 lab=VSS}
C {lab_pin.sym} 240 -100 1 0 {name=l1 sig_type=std_logic lab=body}
C {lab_pin.sym} 300 0 2 0 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 100 3 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 100 3 0 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 50 0 3 0 {name=l5 sig_type=std_logic lab=body}
C {lab_pin.sym} -50 0 3 0 {name=l6 sig_type=std_logic lab=gate}
