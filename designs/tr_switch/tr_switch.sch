v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {asymmetric SPDT T/R switch, 39 GHz} -560 -620 0 0 0.4 0.4 {}
T {transmit arm} -340 -520 0 0 0.3 0.3 {}
T {receive arm} -340 -220 0 0 0.3 0.3 {}
T {control} -340 120 0 0 0.3 0.3 {}
T {bleed} 460 120 0 0 0.3 0.3 {}
N -560 -500 -500 -500 {lab=ANT}
N -560 -460 -500 -460 {lab=TX}
N -560 -420 -500 -420 {lab=RX}
N -560 -380 -500 -380 {lab=TXEN}
N -560 -340 -500 -340 {lab=VDD}
N -560 -300 -500 -300 {lab=VSS}
N -200 -480 -200 -460 {lab=ANT}
N -200 -340 -200 -320 {lab=TX}
N -280 -400 -260 -400 {lab=txen_t}
N -140 -420 -120 -420 {lab=VDD}
N -140 -380 -120 -380 {lab=VSS}
N 60 -480 60 -460 {lab=TX}
N 60 -340 60 -320 {lab=VSS}
N -20 -400 0 -400 {lab=txen_b}
N 120 -420 140 -420 {lab=VDD}
N 120 -380 140 -380 {lab=VSS}
N 300 -480 300 -460 {lab=TX}
N 300 -340 300 -320 {lab=VSS}
N 350 -380 370 -380 {lab=VSS}
N -200 -180 -200 -160 {lab=ANT}
N -200 -40 -200 -20 {lab=rx_mid}
N -280 -100 -260 -100 {lab=txen_b}
N -140 -120 -120 -120 {lab=VDD}
N -140 -80 -120 -80 {lab=VSS}
N 60 -180 60 -160 {lab=rx_mid}
N 60 -40 60 -20 {lab=VSS}
N -20 -100 0 -100 {lab=txen_t}
N 120 -120 140 -120 {lab=VDD}
N 120 -80 140 -80 {lab=VSS}
N 300 -180 300 -160 {lab=rx_mid}
N 300 -40 300 -20 {lab=VSS}
N 350 -80 370 -80 {lab=VSS}
N 480 -180 480 -160 {lab=rx_mid}
N 480 -40 480 -20 {lab=RX}
N 520 -40 520 -20 {lab=VSS}
N 720 -180 720 -160 {lab=RX}
N 720 -40 720 -20 {lab=VSS}
N 640 -100 660 -100 {lab=txen_t}
N 780 -120 800 -120 {lab=VDD}
N 780 -80 800 -80 {lab=VSS}
N 960 -180 960 -160 {lab=RX}
N 960 -40 960 -20 {lab=VSS}
N 1010 -80 1030 -80 {lab=VSS}
N -240 240 -240 260 {lab=txen_b}
N -240 260 -240 280 {lab=txen_b}
N -240 260 -200 260 {lab=txen_b}
N -300 210 -280 210 {lab=TXEN}
N -300 310 -280 310 {lab=TXEN}
N -300 210 -300 260 {lab=TXEN}
N -300 260 -300 310 {lab=TXEN}
N -340 260 -300 260 {lab=TXEN}
N -240 160 -240 180 {lab=VDD}
N -240 210 -210 210 {lab=VDD}
N -240 340 -240 360 {lab=VSS}
N -240 310 -210 310 {lab=VSS}
N 120 240 120 260 {lab=txen_t}
N 120 260 120 280 {lab=txen_t}
N 120 260 160 260 {lab=txen_t}
N 60 210 80 210 {lab=txen_b}
N 60 310 80 310 {lab=txen_b}
N 60 210 60 260 {lab=txen_b}
N 60 260 60 310 {lab=txen_b}
N 20 260 60 260 {lab=txen_b}
N 120 160 120 180 {lab=VDD}
N 120 210 150 210 {lab=VDD}
N 120 340 120 360 {lab=VSS}
N 120 310 150 310 {lab=VSS}
N 500 210 500 230 {lab=ANT}
N 500 290 500 310 {lab=VSS}
N 700 210 700 230 {lab=TX}
N 700 290 700 310 {lab=VSS}
N 900 210 900 230 {lab=RX}
N 900 290 900 310 {lab=VSS}
C {iopin.sym} -560 -500 2 0 {name=p1 lab=ANT}
C {iopin.sym} -560 -460 2 0 {name=p2 lab=TX}
C {iopin.sym} -560 -420 2 0 {name=p3 lab=RX}
C {ipin.sym} -560 -380 0 0 {name=p4 lab=TXEN}
C {iopin.sym} -560 -340 2 0 {name=p5 lab=VDD}
C {iopin.sym} -560 -300 2 0 {name=p6 lab=VSS}
C {switch_fet_tx_series.sym} -200 -400 0 0 {name=XTS}
C {switch_fet_tx_shunt.sym} 60 -400 0 0 {name=XTH}
C {resonator_tx_shunt.sym} 300 -400 0 0 {name=XQT}
C {switch_fet_rx_series.sym} -200 -100 0 0 {name=XRS}
C {switch_fet_rx_shunt1.sym} 60 -100 0 0 {name=XRH1}
C {resonator_rx_shunt1.sym} 300 -100 0 0 {name=XQR1}
C {inductor2.sym} 480 -100 0 0 {name=L1
spiceprefix=X
w=3e-6
s=2.1e-6
d=40e-6
nr_r=1
}
C {switch_fet_rx_shunt2.sym} 720 -100 0 0 {name=XRH2}
C {resonator_rx_shunt2.sym} 960 -100 0 0 {name=XQR2}
C {sg13g2_pr/sg13_lv_pmos.sym} -260 210 0 0 {name=MP1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -260 310 0 0 {name=MN1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 210 0 0 {name=MP2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 310 0 0 {name=MN2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rhigh.sym} 500 260 0 0 {name=RA
w=0.5e-6
l=3.275e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rhigh.sym} 700 260 0 0 {name=RT
w=0.5e-6
l=3.275e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rhigh.sym} 900 260 0 0 {name=RR
w=0.5e-6
l=3.275e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -200 -480 1 0 {name=l1 sig_type=std_logic lab=ANT}
C {lab_pin.sym} -200 -320 3 0 {name=l2 sig_type=std_logic lab=TX}
C {lab_pin.sym} -280 -400 0 0 {name=l3 sig_type=std_logic lab=txen_t}
C {lab_pin.sym} -120 -420 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -120 -380 2 0 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 -480 1 0 {name=l6 sig_type=std_logic lab=TX}
C {lab_pin.sym} 60 -320 3 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 -400 0 0 {name=l8 sig_type=std_logic lab=txen_b}
C {lab_pin.sym} 140 -420 2 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 -380 2 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 -480 1 0 {name=l11 sig_type=std_logic lab=TX}
C {lab_pin.sym} 300 -320 3 0 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 370 -380 2 0 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -200 -180 1 0 {name=l14 sig_type=std_logic lab=ANT}
C {lab_pin.sym} -200 -20 3 0 {name=l15 sig_type=std_logic lab=rx_mid}
C {lab_pin.sym} -280 -100 0 0 {name=l16 sig_type=std_logic lab=txen_b}
C {lab_pin.sym} -120 -120 2 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -120 -80 2 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 -180 1 0 {name=l19 sig_type=std_logic lab=rx_mid}
C {lab_pin.sym} 60 -20 3 0 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 -100 0 0 {name=l21 sig_type=std_logic lab=txen_t}
C {lab_pin.sym} 140 -120 2 0 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 -80 2 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 -180 1 0 {name=l24 sig_type=std_logic lab=rx_mid}
C {lab_pin.sym} 300 -20 3 0 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 370 -80 2 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 -180 1 0 {name=l27 sig_type=std_logic lab=rx_mid}
C {lab_pin.sym} 480 -20 3 0 {name=l28 sig_type=std_logic lab=RX}
C {lab_pin.sym} 520 -20 3 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -180 1 0 {name=l30 sig_type=std_logic lab=RX}
C {lab_pin.sym} 720 -20 3 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 -100 0 0 {name=l32 sig_type=std_logic lab=txen_t}
C {lab_pin.sym} 800 -120 2 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 -80 2 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 -180 1 0 {name=l35 sig_type=std_logic lab=RX}
C {lab_pin.sym} 960 -20 3 0 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1030 -80 2 0 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -200 260 2 0 {name=l38 sig_type=std_logic lab=txen_b}
C {lab_pin.sym} -340 260 0 0 {name=l39 sig_type=std_logic lab=TXEN}
C {lab_pin.sym} -240 160 1 0 {name=l40 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -210 210 2 0 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -240 360 3 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -210 310 2 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 160 260 2 0 {name=l44 sig_type=std_logic lab=txen_t}
C {lab_pin.sym} 20 260 0 0 {name=l45 sig_type=std_logic lab=txen_b}
C {lab_pin.sym} 120 160 1 0 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 150 210 2 0 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 360 3 0 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 150 310 2 0 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 210 1 0 {name=l50 sig_type=std_logic lab=ANT}
C {lab_pin.sym} 500 310 3 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 210 1 0 {name=l52 sig_type=std_logic lab=TX}
C {lab_pin.sym} 700 310 3 0 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 210 1 0 {name=l54 sig_type=std_logic lab=RX}
C {lab_pin.sym} 900 310 3 0 {name=l55 sig_type=std_logic lab=VSS}
