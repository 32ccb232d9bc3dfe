v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Static current of the T/R switch in both control states} -480 -520 0 0 0.4 0.4 {}
T {transmit} -340 -420 0 0 0.3 0.3 {}
T {receive} 60 -420 0 0 0.3 0.3 {}
N -440 -200 -400 -200 {lab=ant_t}
N -200 -220 -160 -220 {lab=tx_t}
N -200 -180 -160 -180 {lab=rx_t}
N -300 -320 -300 -280 {lab=vdd}
N -260 -120 -260 -80 {lab=0}
N -340 -120 -340 -80 {lab=txen_on}
N -40 -200 0 -200 {lab=ant_r}
N 200 -220 240 -220 {lab=tx_r}
N 200 -180 240 -180 {lab=rx_r}
N 100 -320 100 -280 {lab=vdd_r}
N 140 -120 140 -80 {lab=0}
N 60 -120 60 -80 {lab=txen_off}
N -440 50 -440 70 {lab=vdd}
N -440 130 -440 150 {lab=0}
N -300 50 -300 70 {lab=txen_on}
N -300 130 -300 150 {lab=0}
N -120 50 -120 70 {lab=ant_t}
N -120 130 -120 150 {lab=0}
N 60 50 60 70 {lab=tx_t}
N 60 130 60 150 {lab=0}
N 240 50 240 70 {lab=rx_t}
N 240 130 240 150 {lab=0}
N 420 50 420 70 {lab=ant_r}
N 420 130 420 150 {lab=0}
N 600 50 600 70 {lab=tx_r}
N 600 130 600 150 {lab=0}
N 780 50 780 70 {lab=rx_r}
N 780 130 780 150 {lab=0}
N 960 50 960 70 {lab=vdd_r}
N 960 130 960 150 {lab=0}
N 1100 50 1100 70 {lab=txen_off}
N 1100 130 1100 150 {lab=0}
C {tr_switch.sym} -300 -200 0 0 {name=xtransmit}
C {tr_switch.sym} 100 -200 0 0 {name=xreceive}
C {vsource.sym} -440 100 0 0 {name=VDD value=\{vdd\} savecurrent=false}
C {vsource.sym} -300 100 0 0 {name=VEN value=\{vdd\} savecurrent=false}
C {res.sym} -120 100 0 0 {name=R1 value=50 footprint=1206 device=resistor m=1}
C {res.sym} 60 100 0 0 {name=R2 value=50 footprint=1206 device=resistor m=1}
C {code_shown.sym} 1250 -520 0 0 {name=CONTROL only_toplevel=false
value="
.param vdd=1.2

* Bodies start at 0 V and are checked after op, as in the sparam bench
.options noopiter gminsteps=1 srcsteps=0
.nodeset v(xtransmit.xts.body)=0 v(xtransmit.xth.body)=0 v(xtransmit.xrs.body)=0 v(xtransmit.xrh1.body)=0 v(xtransmit.xrh2.body)=0 v(xreceive.xts.body)=0 v(xreceive.xth.body)=0 v(xreceive.xrs.body)=0 v(xreceive.xrh1.body)=0 v(xreceive.xrh2.body)=0

.control
op
let held = 0
foreach node xtransmit.xts.body xtransmit.xth.body xtransmit.xrs.body xtransmit.xrh1.body xtransmit.xrh2.body xreceive.xts.body xreceive.xth.body xreceive.xrs.body xreceive.xrh1.body xreceive.xrh2.body
  if abs(v($node)) lt 0.05
    let held = held + 1
  end
end
if held lt 10
  option gminsteps=10
  op
end

echo \\"body_xtransmit_xts = $&v(xtransmit.xts.body)\\"
echo \\"body_xtransmit_xth = $&v(xtransmit.xth.body)\\"
echo \\"body_xtransmit_xrs = $&v(xtransmit.xrs.body)\\"
echo \\"body_xtransmit_xrh1 = $&v(xtransmit.xrh1.body)\\"
echo \\"body_xtransmit_xrh2 = $&v(xtransmit.xrh2.body)\\"
echo \\"body_xreceive_xts = $&v(xreceive.xts.body)\\"
echo \\"body_xreceive_xth = $&v(xreceive.xth.body)\\"
echo \\"body_xreceive_xrs = $&v(xreceive.xrs.body)\\"
echo \\"body_xreceive_xrh1 = $&v(xreceive.xrh1.body)\\"
echo \\"body_xreceive_xrh2 = $&v(xreceive.xrh2.body)\\"

let off_count = 0
set off_bodies = \\"\\"
foreach node xtransmit.xts.body xtransmit.xth.body xtransmit.xrs.body xtransmit.xrh1.body xtransmit.xrh2.body xreceive.xts.body xreceive.xth.body xreceive.xrs.body xreceive.xrh1.body xreceive.xrh2.body
  if abs(v($node)) gt 0.05
    let off_count = off_count + 1
    set off_bodies = \\"$off_bodies $node\\"
  end
end
set bodies_off = \\"$&off_count\\"

* Current delivered by each supply of a state, either way round, in uA
let i_transmit_ua = (abs(i(vdd)) + abs(i(ven))) * 1e6
let i_receive_ua = (abs(i(vddr)) + abs(i(venr))) * 1e6
let i_static_ua = i_transmit_ua
if i_receive_ua > i_static_ua
  let i_static_ua = i_receive_ua
end

if $bodies_off = 0
  echo \\"i_transmit_ua = $&i_transmit_ua\\"
  echo \\"i_receive_ua = $&i_receive_ua\\"
  echo \\"i_static_ua = $&i_static_ua\\"
else
  echo \\"figures withheld, bodies off ground:$off_bodies\\"
end
.endc
"}
C {res.sym} 240 100 0 0 {name=R3 value=50 footprint=1206 device=resistor m=1}
C {res.sym} 420 100 0 0 {name=R4 value=50 footprint=1206 device=resistor m=1}
C {res.sym} 600 100 0 0 {name=R5 value=50 footprint=1206 device=resistor m=1}
C {res.sym} 780 100 0 0 {name=R6 value=50 footprint=1206 device=resistor m=1}
C {lab_pin.sym} -440 -200 0 0 {name=l1 sig_type=std_logic lab=ant_t}
C {lab_pin.sym} -160 -220 2 0 {name=l2 sig_type=std_logic lab=tx_t}
C {lab_pin.sym} -160 -180 2 0 {name=l3 sig_type=std_logic lab=rx_t}
C {lab_pin.sym} -300 -320 1 0 {name=l4 sig_type=std_logic lab=vdd}
C {gnd.sym} -260 -80 0 0 {name=l5 lab=0}
C {lab_pin.sym} -340 -80 3 0 {name=l6 sig_type=std_logic lab=txen_on}
C {lab_pin.sym} -40 -200 0 0 {name=l7 sig_type=std_logic lab=ant_r}
C {lab_pin.sym} 240 -220 2 0 {name=l8 sig_type=std_logic lab=tx_r}
C {lab_pin.sym} 240 -180 2 0 {name=l9 sig_type=std_logic lab=rx_r}
C {lab_pin.sym} 100 -320 1 0 {name=l10 sig_type=std_logic lab=vdd_r}
C {gnd.sym} 140 -80 0 0 {name=l11 lab=0}
C {lab_pin.sym} 60 -80 3 0 {name=l12 sig_type=std_logic lab=txen_off}
C {lab_pin.sym} -440 50 1 0 {name=l13 sig_type=std_logic lab=vdd}
C {gnd.sym} -440 150 0 0 {name=l14 lab=0}
C {lab_pin.sym} -300 50 1 0 {name=l15 sig_type=std_logic lab=txen_on}
C {gnd.sym} -300 150 0 0 {name=l16 lab=0}
C {lab_pin.sym} -120 50 1 0 {name=l17 sig_type=std_logic lab=ant_t}
C {gnd.sym} -120 150 0 0 {name=l18 lab=0}
C {lab_pin.sym} 60 50 1 0 {name=l19 sig_type=std_logic lab=tx_t}
C {gnd.sym} 60 150 0 0 {name=l20 lab=0}
C {lab_pin.sym} 240 50 1 0 {name=l21 sig_type=std_logic lab=rx_t}
C {gnd.sym} 240 150 0 0 {name=l22 lab=0}
C {lab_pin.sym} 420 50 1 0 {name=l23 sig_type=std_logic lab=ant_r}
C {gnd.sym} 420 150 0 0 {name=l24 lab=0}
C {lab_pin.sym} 600 50 1 0 {name=l25 sig_type=std_logic lab=tx_r}
C {gnd.sym} 600 150 0 0 {name=l26 lab=0}
C {lab_pin.sym} 780 50 1 0 {name=l27 sig_type=std_logic lab=rx_r}
C {gnd.sym} 780 150 0 0 {name=l28 lab=0}
C {vsource.sym} 960 100 0 0 {name=VDDR value=\{vdd\} savecurrent=false}
C {vsource.sym} 1100 100 0 0 {name=VENR value=0 savecurrent=false}
C {lab_pin.sym} 960 50 1 0 {name=l29 sig_type=std_logic lab=vdd_r}
C {gnd.sym} 960 150 0 0 {name=l30 lab=0}
C {lab_pin.sym} 1100 50 1 0 {name=l31 sig_type=std_logic lab=txen_off}
C {gnd.sym} 1100 150 0 0 {name=l32 lab=0}
