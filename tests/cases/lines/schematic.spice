* ============================================================================
* schematic.spice    small switch in the form of an xschem netlist
* ============================================================================
.subckt tr_switch ANT TX RX TXEN VDD VSS
*.PININFO ANT:B TX:B RX:B TXEN:I VDD:B VSS:B
XTS txen_t ANT TX VDD VSS switch_fet
XRH txen_t TX VSS VDD VSS switch_fet
XQ TX VSS VSS resonator
XRB ANT VSS VSS rhigh w=5e-07 l=3.275e-06 m=1 b=0
XMN1 txen_t TXEN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMP1 txen_t TXEN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
.ends

* expanding   symbol:  switch_fet.sym # of pins=5
.subckt switch_fet G D S VDD VSS
*.PININFO D:B S:B G:I VDD:B VSS:B
XM1 D gate S body sg13_lv_nmos w=6u l=0.13u ng=3 m=1
XR1 gate G VSS rhigh w=5e-07 l=3.275e-06 m=1 b=0
XR2 body VSS VSS rhigh w=5e-07 l=3.275e-06 m=1 b=0
XD1 body VDD VSS isolbox l=14.95u w=11.7u
.ends

* expanding   symbol:  resonator.sym # of pins=3
.subckt resonator P N VSS
*.PININFO P:B N:B VSS:B
XL1 P N VSS inductor2 w=3e-06 s=2.1e-06 d=3.659e-05 nr_r=1
XC1 P N cap_cmim w=1.875e-06 l=1.875e-06 m=1
.ends
