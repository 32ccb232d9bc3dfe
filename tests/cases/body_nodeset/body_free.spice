switch_fet_w60 in the on state with its body left free
* ============================================================================
* body_free.spice    on-state body voltage, default operating point
* ============================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.include diodes.lib
.include CELL_NETLIST
.temp 27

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
