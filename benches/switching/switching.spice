switching time of the T/R switch at 39 GHz, one switch driven at ANT across both TXEN edges
* ============================================================================
* switching.spice    RF envelope at TX and RX across both TXEN edges
* ============================================================================

xswitch ant tx rx txen vdd 0 tr_switch
VDD vdd 0 {vdd}

* TXEN starts low (receive mode) at the operating point, rises 2 ns into the
* carrier and falls one window later. Its dc value is raised for the
* transmit-mode op only. A second source in series for that op left a node
* between two sources, on which gmin stepping failed at tt and -40 C and the
* transient op that followed did not end.
VEN txen 0 dc 0 pwl(0 0 {lead} 0 {lead+50p} {vdd} {lead+window} {vdd} {lead+window+50p} 0)

* -10 dBm available at ANT behind 50 ohm, the same drive in ac and tran
Vant drive 0 dc 0 ac {drive} sin(0 {drive} 39e9)
Rant drive ant 50
Rtx  tx    0   50
Rrx  rx    0   50

* A crossing more than 10 ns after its edge fails the row anyway, so each
* edge is followed for 11 ns
.param vdd=1.2
.param drive=0.2 lead=2n window=11n
.csparam stop={lead+2*window}

.save v(txen) v(tx) v(rx) v(vdd) v(xswitch.xts.body) v(xswitch.xth.body) v(xswitch.xrs.body) v(xswitch.xrh1.body) v(xswitch.xrh2.body)

* Bodies start at 0 V and are checked after every op, as in the sparam bench
.options noopiter gminsteps=1 srcsteps=0
.nodeset v(xswitch.xts.body)=0 v(xswitch.xth.body)=0 v(xswitch.xrs.body)=0 v(xswitch.xrh1.body)=0 v(xswitch.xrh2.body)=0

.control
set off_bodies = ""

* Receive mode
op
let held = 0
foreach node xswitch.xts.body xswitch.xth.body xswitch.xrs.body xswitch.xrh1.body xswitch.xrh2.body
  if abs(v($node)) lt 0.05
    let held = held + 1
  end
end
if held lt 5
  option gminsteps=10
  op
end
let off_count = 0
foreach node xswitch.xts.body xswitch.xth.body xswitch.xrs.body xswitch.xrh1.body xswitch.xrh2.body
  if abs(v($node)) gt 0.05
    let off_count = off_count + 1
    set off_bodies = "$off_bodies receive:$node"
  end
end
set receive_off = "$&off_count"
set supply = "$&v(vdd)"
ac lin 1 39e9 39e9
wrdata receive.ac mag(v(tx)) mag(v(rx))

* Transmit mode
alter ven dc = $supply
op
let held = 0
foreach node xswitch.xts.body xswitch.xth.body xswitch.xrs.body xswitch.xrh1.body xswitch.xrh2.body
  if abs(v($node)) lt 0.05
    let held = held + 1
  end
end
if held lt 5
  option gminsteps=10
  op
end
let off_count = 0
foreach node xswitch.xts.body xswitch.xth.body xswitch.xrs.body xswitch.xrh1.body xswitch.xrh2.body
  if abs(v($node)) gt 0.05
    let off_count = off_count + 1
    set off_bodies = "$off_bodies transmit:$node"
  end
end
set transmit_off = "$&off_count"
ac lin 1 39e9 39e9
wrdata transmit.ac mag(v(tx)) mag(v(rx))
alter ven dc = 0

* Both edges, from the receive-mode op that tran takes again. Trapezoidal
* steps of 2.8 ps left the receive arm's envelope before the first edge
* 1.07 % from the ac figure at ff and -40 C, past the 1 % that the bench
* allows, and steps of 1.4 ps 0.31 %, so the step is held to 1.4 ps (18.3
* points a cycle). A tstep of 1.6 ps stopped the extracted switch at its
* first femtoseconds with too small a time step, so tstep stays 3.2 ps.
if $receive_off + $transmit_off = 0
  tran 3.2p $&stop 0 1.4p
  let off_count = 0
  foreach node xswitch.xts.body xswitch.xth.body xswitch.xrs.body xswitch.xrh1.body xswitch.xrh2.body
    if abs(v($node)[0]) gt 0.05
      let off_count = off_count + 1
      set off_bodies = "$off_bodies tran:$node"
    end
  end
  set start_off = "$&off_count"
  if $start_off = 0
    wrdata switching.wave v(txen) v(tx) v(rx)
    echo "waveform written"
  else
    echo "figures withheld, bodies off ground:$off_bodies"
  end
else
  echo "figures withheld, bodies off ground:$off_bodies"
end
.endc
