switching time of both arms of the T/R switch at 39 GHz, both TXEN edges
* ============================================================================
* switching.spice    RF envelope of each arm across both TXEN edges
* ============================================================================

* Transmit arm driven at TX and watched at ANT, receive arm driven at ANT
* and watched at RX, both from one TXEN
xtransmit ant_t tx_t rx_t txen vdd 0 tr_switch
xreceive  ant_r tx_r rx_r txen vdd 0 tr_switch
VDD vdd 0 {vdd}

* Receive mode at the operating point; TXEN rises at 0.5 ns and falls 15 ns later
VEN txen 0 pwl(0 0 0.5n 0 0.55n {vdd} 15.5n {vdd} 15.55n 0)

* -10 dBm available at each driven port, behind 50 ohm
Vtx   drive_t 0 dc 0 sin(0 0.2 39e9)
Rtx   drive_t tx_t 50
Rant  ant_t   0 50
Rrx   rx_t    0 50
Vant  drive_r 0 dc 0 sin(0 0.2 39e9)
Rantr drive_r ant_r 50
Rtxr  tx_r    0 50
Rrxr  rx_r    0 50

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

let off_count = 0
set off_bodies = ""
foreach node xtransmit.xts.body xtransmit.xth.body xtransmit.xrs.body xtransmit.xrh1.body xtransmit.xrh2.body xreceive.xts.body xreceive.xth.body xreceive.xrs.body xreceive.xrh1.body xreceive.xrh2.body
  if abs(v($node)) gt 0.05
    let off_count = off_count + 1
    set off_bodies = "$off_bodies $node"
  end
end
set bodies_off = "$&off_count"

if $bodies_off = 0
  tran 3.2p 31n 0 3.2p
  wrdata switching.wave v(txen) v(ant_t) v(rx_r)
  echo "waveform written"
else
  echo "figures withheld, bodies off ground:$off_bodies"
end
.endc
