.. ============================================================================
.. switch_layout.rst    the drawn T/R switch and its extraction
.. ============================================================================

=============
Switch layout
=============

``designs/tr_switch/tr_switch_layout.py`` draws ``tr_switch`` from
``designs/tr_switch/sizing.toml`` and fixed layout rules alone, so a changed
size redraws the block. It places the device and resonator cells through
their own generators, one cell per role with the schematic's subcircuit
name, and draws the link coil, the control inverters, the bleeds, the RF
lines, the ground ring and the straps in the top cell. ``make`` writes
``build/gds/tr_switch.gds`` and, from the same drawing,
``build/extract/tr_switch.lines.toml``. Every figure below is from the run of
``make`` and ``signoff run`` in the change that drew the block, unless a row
says otherwise.


1. Floorplan
============

The block is 566.5 µm by 205.5 µm (0.1164 mm²). A ground ring of Metal1 to
TopMetal1, 10 µm wide, runs around it. The three resonators and the link coil
stand in one row, ports down: the transmit resonator at the left, then the
antenna gap, the first receive resonator, the link coil and the second
receive resonator. Below them a band holds the five devices, the node pads
and the RF lines on TopMetal2, and below the band a channel of three Metal2
tracks (VDD, ``txen_b``, ``txen_t``) runs above the ring.

The ports are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 16 24 60

   * - Port
     - Metal
     - Place
   * - ANT
     - TopMetal2
     - top edge, at the end of the antenna line
   * - TX
     - TopMetal2
     - left edge, on the line band
   * - RX
     - TopMetal2
     - right edge, on the line band
   * - TXEN, VDD
     - TopMetal2
     - bottom edge, under the link coil, each dropping to Metal3 inside the ring
   * - VSS
     - TopMetal1
     - left edge, on the ring

The deck numbers an inductor's terminals from the left, so the link coil
lies between the two receive resonators with its LA facing ``rx_mid``. Each
body net is labelled in the top cell as ``XTS_body`` and so on, and
``rx_mid``, ``txen_t`` and ``txen_b`` are labelled too, which is the name
that signoff gives a schematic net ``XTS/body`` once the cell is extracted.


2. Devices and grounds
======================

Each shunt device sits with its drain end 6 µm left of its resonator's P
lead. The drain bus rises to the node pad on TopMetal2 through a stack of
Via4, TopVia1 and TopVia2 arrays. The source bus rises through one Via4 and
one TopVia1 array into a TopMetal1 strap, in pieces of at most 28 µm under
the kit's slit rule, which lands on the ring 21 µm below. These two arrays
are the only path from a shunt source to ground, so ``shunt_via_open_lvs``
opens it by leaving out one of them. The resonator's N lead runs straight
down to the ring on TopMetal1, widened to 17.5 µm away from P.

The series devices meet at a TopMetal2 junction pad in the antenna gap, the
transmit device drawn as generated and the receive device mirrored. The
substrate ring of every device cell is tied to the block's ring on Metal3,
because a Metal1 tie joins every contact of both rings into one polygon,
which made kpex's resistance network of VSS several times slower.

The inverters of TXEN stand under the link coil, with the pmos pair in an
NWell tapped to VDD and a p+ tap beside the nmos pair, both drawn as wires.
The 10 kΩ ``rhigh`` bleeds stand at TX and RX in the side margins and beside
the antenna line under the top edge.


3. Lines file
=============

An RC extraction holds no inductance. The generator therefore writes each
drawn RF line, lead and ground strap with its layer, length, width and
Grover inductance, by the same expressions as the sizing, and the device
terminals whose current it carries. A lead pair of the resonator cell takes
the loop inductance of the pair. A one-turn coil starts at its pins, so the
PCell's own lead has no length and is left out. The device landings (stacks
under 5 µm long) are not listed.

The entries of the lines file are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 22 14 11 11 12 30

   * - Entry
     - Metal
     - Length, µm
     - Width, µm
     - L, pH
     - Terminals
   * - ant
     - TopMetal2
     - 168.5
     - 10.0
     - 127.1
     - ANT
   * - p_lead_tx_shunt
     - TopMetal1
     - 8.1
     - 3.0
     - 2.9
     - XQT.P
   * - n_strap_tx_shunt
     - TopMetal1
     - 35.1
     - 9.5
     - 16.7
     - XQT.N
   * - cap_tx_shunt
     - TopMetal1
     - 5.5
     - 3.0
     - 2.2
     - XQT.XL1.la
   * - ports_tx_shunt
     - TopMetal1
     - 3.0
     - 3.0
     - 0.9
     - XQT.P
   * - p_lead_rx_shunt1
     - TopMetal1
     - 8.1
     - 3.0
     - 2.9
     - XQR1.P
   * - n_strap_rx_shunt1
     - TopMetal1
     - 35.1
     - 9.5
     - 16.7
     - XQR1.N
   * - cap_rx_shunt1
     - TopMetal1
     - 5.5
     - 3.0
     - 2.2
     - XQR1.XL1.la
   * - ports_rx_shunt1
     - TopMetal1
     - 3.0
     - 3.0
     - 0.9
     - XQR1.P
   * - p_lead_rx_shunt2
     - TopMetal1
     - 8.1
     - 3.0
     - 2.9
     - XQR2.P
   * - n_strap_rx_shunt2
     - TopMetal1
     - 35.1
     - 9.5
     - 16.7
     - XQR2.N
   * - cap_rx_shunt2
     - TopMetal1
     - 5.7
     - 3.0
     - 2.3
     - XQR2.XL1.la
   * - ports_rx_shunt2
     - TopMetal1
     - 3.1
     - 3.0
     - 1.0
     - XQR2.P
   * - link_la
     - TopMetal2
     - 132.1
     - 10.0
     - 93.4
     - XL1.la
   * - link_lb
     - TopMetal2
     - 117.5
     - 10.0
     - 80.4
     - XL1.lb
   * - tx
     - TopMetal2
     - 56.1
     - 10.0
     - 30.4
     - XTS.S
   * - rx
     - TopMetal2
     - 52.0
     - 10.0
     - 27.4
     - XRS.S
   * - ground_tx_shunt
     - TopMetal1
     - 21.0
     - 27.3
     - 4.9
     - XTH.S
   * - ground_rx_shunt1
     - TopMetal1
     - 21.0
     - 25.3
     - 5.1
     - XRH1.S
   * - ground_rx_shunt2
     - TopMetal1
     - 21.0
     - 35.5
     - 4.3
     - XRH2.S
   * - tx_port
     - TopMetal2
     - 86.3
     - 10.0
     - 53.8
     - TX
   * - rx_port
     - TopMetal2
     - 83.9
     - 10.0
     - 51.9
     - RX

The sparam bench inserts them into a copy of the extraction
(``bonpole/lines.py``, section 5). Mutual inductance between lines is
neglected.


4. Checks
=========

DRC is clean on the kit's full deck (``signoff run``, ``drc``). signoff's
``lvs`` cannot read an isolbox in a schematic and stays open with its
``tool:`` row, so ``make lvs-deck`` runs the kit's KLayout deck on the whole
switch: the schematic is flattened (an inner net of ``XTS`` becomes
``XTS_body``), the labels of the generated cells below the top are dropped,
and each isolbox's NWell terminal gets a net of its own in the deck's
schematic, because the deck never joins the ring to its contacts. The deck
then matches devices, nets and pins, and ``extract/deck_lvs.py`` finds every
ring tied to VDD on the drawn layers, through the vias from its Metal1 up to
the VDD label on TopMetal2. ``extract/substrate_rings.py`` finds the five
devices in five substrate rings on VSS.

The own extraction is kpex in RC mode on the same layout. It took 190, 239
and 232 core-seconds in three runs of this change, against a share of 3
core-minutes (180 core-seconds), so it overruns its share by up to a third,
which is a listed miss. kpex spends most of that in the capacitance distribution over
the resistor network of VSS, which holds every shunt source. At its default
log level kpex formats every element for the console, and it summarizes its
results three times, so ``extract/pex.py`` asks for the ``info`` level and
keeps the first summary. Each NWell ring of an isolbox comes out as a net of
capacitors alone, on which ngspice finds no operating point, so
``extract/pex.py`` gives each such node 1e15 Ω to ground, as signoff does
with Magic's netlists.


5. Simulation after extraction
==============================

The sparam bench is a ``command`` bench. ``benches/sparam/extracted.py``
copies ``$SIGNOFF_NETLIST``, moves each listed terminal to a new node with
the listed inductance back to the old one (k pieces of one terminal take k
inductors of k·L), and runs the xschem testbench on the copy with every body
held and checked. ngspice runs with KLU, which takes the operating point in
24 s instead of 134 s. One point of both modes takes 44 to 48 core-seconds
in the runs of this change, about 2.5 times the share of 0.3 core-minutes
that the plan gives one sparam run (section 11); the overrun is a listed
miss.

The models give the body of a switch device a second, false operating point
some volts below ground. On the extraction a direct solve from the nodeset
reached it at ff −40 °C and tt 125 °C, and source stepping found no
operating point at four of the nine points in this change's runs. The bench
therefore starts with dynamic gmin stepping, which held every body at eight
points and left one body of the receive mode at −8.5 V at ff −40 °C. Where a
body is off, op is taken again with ten steps of true gmin stepping, which
held all ten at ff −40 °C, and the check withholds the figures if any body
is still off. Before the inductor terminal change below, the ff −40 °C
figures of this bench equalled, to five digits, those of an earlier
source-stepping run of the same point, so the sp analysis took the checked
operating point.

signoff judged the five sparam rows on the extraction with its lines at all
nine points, and every point gave its figures with all ten bodies held (the
``signoff run --only spec`` after the inductor terminal change below, 94 s
wall on eight cores, 6.6 core-minutes, about 44 core-seconds a point). The
table gives each row's worst figure and point after extraction beside two
figures of the tool for the same design at ss and 125 °C: the sizing's
prediction on its planned terms (``sizing.toml``), and the tool's network
with the drawn line, lead and strap inductances of the lines file put in
place of the planned ones (a probe, not committed: the drawn ANT, TX and RX
lengths, the two link leads as the link term, the mean drawn ground and N
strap as the ground and tank lead terms, and the two port stubs in series at
TX and RX). The two derived rows are printed by the bench and compared by
hand.

.. list-table::
   :header-rows: 1
   :widths: 18 12 18 18 14 20

   * - Row
     - Limit
     - After extraction, worst
     - Sizing, planned terms
     - Tool, drawn inductances
     - Result
   * - insertion_loss_tx
     - at most 3 dB
     - 3.386 dB, ss 125 C
     - 2.088 dB, ss 125 C
     - 2.470 dB
     - missed by 0.386 dB, the other eight points met
   * - insertion_loss_rx
     - at most 3.5 dB
     - 4.135 dB, ss 125 C
     - 2.514 dB, ss 125 C
     - 3.052 dB
     - missed at seven points, 3.406 to 4.135 dB
   * - isolation_tx
     - at least 25 dB
     - 47.147 dB, ss 125 C
     - 42.059 dB, ss 125 C
     - 51.575 dB
     - met, and the 35 dB stretch row too
   * - return_loss_tx
     - at least 10 dB
     - 11.788 dB, ss 125 C
     - 12.056 dB, ss 125 C
     - 12.504 dB
     - met
   * - return_loss_rx
     - at least 10 dB
     - 10.622 dB, ss 125 C
     - 11.622 dB, ss 125 C
     - 7.383 dB
     - met with 0.62 dB to spare
   * - off_tx (derived)
     - at least 23 dB
     - 24.937 dB, ss 125 C
     - 24.540 dB, ss 125 C
     - 26.743 dB
     - met; a figure of the sizing, which signoff does not judge
   * - off_rx (derived)
     - at least 23 dB
     - 41.524 dB, ss 125 C
     - 37.136 dB, ss 125 C
     - 45.402 dB
     - met; a figure of the sizing, which signoff does not judge

By the tool, the drawn inductances cost 0.38 dB in transmit and 0.54 dB in
receive. In transmit the lines cost 0.68 dB of it, because the TX line was
drawn 56 µm long where the sizing asked for 220 µm, and the 54 pH TX port
stub gives 0.34 dB back. In receive the two link leads of 93.4 and 80.4 pH,
against a planned 12.8 pH, cost 0.38 dB, the lines 0.20 dB and the RX port
stub 0.23 dB, while the N straps give 0.29 dB back.

The rest lies in the drawn resistance. ngspice probes on the copy of the
ss 125 °C point (not committed) set the extracted resistors to 0.1 mΩ, all
of them or those of one group of nets. All of them gives 2.876 dB in
transmit and 2.686 dB in receive, so the drawn resistance costs 0.51 and
1.45 dB. Most of it is on VDD: the VDD track is 0.5 µm of Metal2 along the
channel, which leaves each isolbox ring 57 to 98 Ω from the VDD pin, and in
series with the deep well's capacitance that resistance is a lossy shunt
from every body. It costs 0.18 dB in transmit and 0.93 dB in receive. The RF
nets cost 0.27 and 0.41 dB, VSS 0.05 and 0.15 dB, and the gate nets nothing
to two decimals. Each resonator's coil also reaches its TopMetal1 leads
through two TopVia2 cuts on each side, 1.1 Ω per side in the extraction,
which lowers the tank's Q. The receive return loss is met after extraction,
but the tool's network with the drawn inductances alone gives 7.4 dB, so
the network is not yet a post-layout prediction. Closing the sizing against
the drawn switch (``bonpole parasitics`` and ``make resize``) is the next
step, and ``signoff/pending`` holds the two missed rows with these figures.


6. Inductor terminals in the extraction
=======================================

kpex extracts no conductor inside an inductor marker, so it writes each
``inductor2`` terminal on the bare net name. On a net with a pin that node is
the pin; on an inner net it is the first device terminal of the net. On
``rx_mid`` it was a drain of the first receive shunt, behind six contacts of
17 Ω, so the whole receive current reached the link coil through 2.8 Ω of
contacts and the shunt's Metal1 that the drawn coil never passes; with it
the receive loss read 4.806 dB at ss 125 °C. ``extract/pex.py`` therefore
moves each coil terminal to a wire node of its net: the nearest node to the
inductor's pin, on the pin's metal, that lies on the lead touching the pin
outside the marker, by the node positions of kpex's report. The rule on the
lead matters: on ``rx_mid`` the pad of the resonator's own drop lay 0.3 µm
nearer to the link coil's pin than the line band that the link lead joins,
and connects to it only through TopVia2. A lead that ends on a coil pin has
no node at that end, so its own resistance is not in the netlist; for the
two link leads that is about 0.15 Ω each by TopMetal2's sheet resistance,
and it is not simulated. ``tests/test_pex_coils.py`` holds the rule on small
cases and the four coils of the extracted switch on TopMetal2 nodes.
