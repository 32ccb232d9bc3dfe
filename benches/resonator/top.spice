shunt resonators of the extracted switch, each against its node
* ============================================================================
* top.spice    resonance of each shunt node of the extracted switch
* ============================================================================

@HEADER@
.include @MODEL@
.include @NETLIST@

* One switch in each mode, driven at ANT and loaded at TX and RX
xtransmit ant_t tx_t rx_t txen_on vdd 0 tr_switch
xreceive  ant_r tx_r rx_r 0       vdd 0 tr_switch
VDD  vdd      0 @SUPPLY@
VEN  txen_on  0 @SUPPLY@
V1   drive_t  0 dc 0 ac 1
R1   drive_t  ant_t 50
R2   tx_t     0 50
R3   rx_t     0 50
V4   drive_r  0 dc 0 ac 1
R4   drive_r  ant_r 50
R5   tx_r     0 50
R6   rx_r     0 50

* Bodies start at 0 V as in the sparam deck, and op falls back to true gmin
* stepping where dynamic stepping leaves one off
.options klu noopiter gminsteps=1 srcsteps=0
.option rshunt=1e12
.nodeset @NODESET@

.control
op
let held = 0
foreach node @BODIES@
  if abs(v($node)) lt 0.05
    let held = held + 1
  end
end
if held lt @COUNT@
  option gminsteps=10
  op
end
@ECHOES@

ac lin @POINTS@ @START@ @STOP@
@MEASURES@
.endc

.end
