* ============================================================================
* layout_terms.spice    whole switch with its planned layout terms lumped
* ============================================================================
* The roles' device subcircuits come from the schematic netlist. Each line,
* lead and ground strap is an inductor, each bus a resistor split over the
* two terminals, and the wiring a capacitor, as in the sizing network. A
* line's substrate capacitance is split over its ends.

.subckt tr_switch_layout ANT TX RX TXEN VDD VSS

* feed and bleeds
LANT  ANT    j      @L_ANT@
CANA  ANT    VSS    @C_ANT_HALF@
CANJ  j      VSS    @C_ANT_HALF@
XRA   ANT    VSS VSS rhigh w=5e-07 l=@BLEED_L@ m=1 b=0
XRT   TX     VSS VSS rhigh w=5e-07 l=@BLEED_L@ m=1 b=0
XRR   RX     VSS VSS rhigh w=5e-07 l=@BLEED_L@ m=1 b=0

* transmit series
RTS1  j      ts_d   @RW_TS_HALF@
XTS   txen_t ts_d   ts_s VDD VSS switch_fet_tx_series
RTS2  ts_s   ts_o   @RW_TS_HALF@
CTSX  j      ts_o   @CDS_TS@
CTSD  j      VSS    @CW_TS@
CTSS  ts_o   VSS    @CW_TS@
LTX   ts_o   TX     @L_TX@
CTXA  ts_o   VSS    @C_TX_HALF@
CTXB  TX     VSS    @C_TX_HALF@

* transmit shunt and its resonator
RTH   TX     th_d   @RW_TH@
XTH   txen_b th_d   th_s VDD VSS switch_fet_tx_shunt
CTHX  TX     th_s   @CDS_TH@
CTHD  TX     VSS    @CW_TH@
CTHR  TX     VSS    @C_RES@
LTHT  TX     th_t   @L_TANK@
XCTH  th_t   th_s   cap_cmim w=@CAP_TH@ l=@CAP_TH@ m=1
XLTH  th_t   th_b   VSS inductor2 w=@W_TH@ s=@S_TH@ d=@D_TH@ nr_r=@N_TH@
LTHB  th_b   th_s   @L_BRANCH@
LTHG  th_s   VSS    @L_GROUND@

* receive series
RRS1  j      rs_d   @RW_RS_HALF@
XRS   txen_b rs_d   rs_s VDD VSS switch_fet_rx_series
RRS2  rs_s   rs_o   @RW_RS_HALF@
CRSX  j      rs_o   @CDS_RS@
CRSD  j      VSS    @CW_RS@
CRSS  rs_o   VSS    @CW_RS@
LRX   rs_o   rx_mid @L_RX@
CRXA  rs_o   VSS    @C_RX_HALF@
CRXB  rx_mid VSS    @C_RX_HALF@

* first receive shunt
RH1   rx_mid h1_d   @RW_H1@
XRH1  txen_t h1_d   h1_s VDD VSS switch_fet_rx_shunt1
CH1X  rx_mid h1_s   @CDS_H1@
CH1D  rx_mid VSS    @CW_H1@
CH1R  rx_mid VSS    @C_RES@
LH1T  rx_mid h1_t   @L_TANK@
XCH1  h1_t   h1_s   cap_cmim w=@CAP_H1@ l=@CAP_H1@ m=1
XLH1  h1_t   h1_b   VSS inductor2 w=@W_H1@ s=@S_H1@ d=@D_H1@ nr_r=@N_H1@
LH1B  h1_b   h1_s   @L_BRANCH@
LH1G  h1_s   VSS    @L_GROUND@

* link coil and its lead
XL1   rx_mid l_o    VSS inductor2 w=@W_LK@ s=@S_LK@ d=@D_LK@ nr_r=@N_LK@
LLK   l_o    RX     @L_LINK@

* second receive shunt
RH2   RX     h2_d   @RW_H2@
XRH2  txen_t h2_d   h2_s VDD VSS switch_fet_rx_shunt2
CH2X  RX     h2_s   @CDS_H2@
CH2D  RX     VSS    @CW_H2@
CH2R  RX     VSS    @C_RES@
LH2T  RX     h2_t   @L_TANK@
XCH2  h2_t   h2_s   cap_cmim w=@CAP_H2@ l=@CAP_H2@ m=1
XLH2  h2_t   h2_b   VSS inductor2 w=@W_H2@ s=@S_H2@ d=@D_H2@ nr_r=@N_H2@
LH2B  h2_b   h2_s   @L_BRANCH@
LH2G  h2_s   VSS    @L_GROUND@

* control, as in the schematic
XMP1  txen_b TXEN   VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMN1  txen_b TXEN   VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMP2  txen_t txen_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMN2  txen_t txen_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends tr_switch_layout
