switch_fet_w60 in the on state with its body set to 0 V by .nodeset
* ============================================================================
* body_nodeset.spice    on-state body voltage, body nodeset to 0 V
* ============================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.include diodes.lib
.include CELL_NETLIST
.temp 27
.nodeset v(x1.body)=0

* ----------------------------------------------------------------------------
* Device and bias
* ----------------------------------------------------------------------------

X1   d    s  g  vdd  0  switch_fet_w60
VG   g    0  1.2
VDD  vdd  0  1.2
RD   d    0  50
RS   s    0  50

.control
op
echo "body_v = $&v(x1.body)"
.endc

.end
