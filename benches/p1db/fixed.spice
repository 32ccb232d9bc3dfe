input compression of the T/R switch at one fixed available power at TX
* ============================================================================
* fixed.spice    one carrier level of the transmit arm at 39 GHz
* ============================================================================

xtransmit ant tx rx txen vdd 0 tr_switch
VDD  vdd   0 {vdd}
VEN  txen  0 {vdd}
Rant ant   0 50
Rrx  rx    0 50

* The available power of the run, behind 50 ohm
Vsource drive 0 dc 0 sin(0 {sqrt(8 * 50 * 1e-3 * pwr(10, @LEVEL_DBM@ / 10))} 39e9)
Rsource drive tx 50

.param vdd=1.2

.options noopiter gminsteps=1 srcsteps=0
.nodeset v(xtransmit.xts.body)=0 v(xtransmit.xth.body)=0 v(xtransmit.xrs.body)=0 v(xtransmit.xrh1.body)=0 v(xtransmit.xrh2.body)=0

.control
op
let held = 0
foreach node xtransmit.xts.body xtransmit.xth.body xtransmit.xrs.body xtransmit.xrh1.body xtransmit.xrh2.body
  if abs(v($node)) lt 0.05
    let held = held + 1
  end
end
if held lt 5
  option gminsteps=10
  op
end

let off_count = 0
set off_bodies = ""
foreach node xtransmit.xts.body xtransmit.xth.body xtransmit.xrs.body xtransmit.xrh1.body xtransmit.xrh2.body
  if abs(v($node)) gt 0.05
    let off_count = off_count + 1
    set off_bodies = "$off_bodies $node"
  end
end
set bodies_off = "$&off_count"

* 4 ns lets the gates and bodies settle; the last 2 ns are read
if $bodies_off = 0
  tran 3.2p 4n 0 3.2p
  wrdata fixed.wave v(drive) v(ant)
  echo "waveform written"
else
  echo "figures withheld, bodies off ground:$off_bodies"
end
.endc
