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

The block is 536.0 µm by 206.5 µm (0.1107 mm²) in the build of commit
c406bbb. A ground ring of Metal1 to TopMetal1, 10 µm wide, runs around it.
The three resonators and the link coil stand in one row, ports down: the
transmit resonator at the left, then the antenna gap, the first receive
resonator, the link coil and the second receive resonator. Below them a band
holds the five devices, the node pads and the RF lines on TopMetal2, and
below the band a channel of three Metal2 tracks (VDD, ``txen_b``,
``txen_t``) runs above the ring.

Each isolbox ring is the return of its deep well's capacitance at 39 GHz,
so VDD reaches it wide. The first drawing fed each ring through one Via1,
0.4 µm drops and a 0.5 µm Metal2 track, which left the rings 57 to 98 Ω from
the VDD pin in the extraction; in series with the well's capacitance that is
a lossy shunt from every body, and an ngspice probe with the VDD resistors
set to 0.1 mΩ gave 0.93 dB back in the receive loss at ss and 125 °C. The
feed was made stiffer in three steps, each extracted and judged by signoff
at nine points: a 4 µm Metal2 track with a Via1 column 8 µm long on each
ring and 1.5 µm straps and drops (rings 7.3 to 12.2 Ω from the pin), then
the same track doubled on Metal4 (6.8 to 8.5 Ω), then a 5 µm track on
Metal2, Metal4 and Metal5 with the strap as tall as the column and the drop
3 µm wide (3.8 to 4.7 Ω). The transmit loss at ss and 125 °C went from
3.144 to 3.069 and 2.982 dB and the receive loss from 3.635 to 3.541 and
3.383 dB, on an earlier sizing whose benches still placed the resonator
leads inside the tank loops.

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

VDD is the 39 GHz return of the deep n-wells, and the block holds no
decoupling (section 5). The figures of the block therefore hold with VDD
tied to VSS at the pin by a source of negligible impedance at 39 GHz, as in
the benches. The benches run no case of VDD fed through an on-chip route.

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
PCell's own lead has no length and is left out. A two-turn coil's own lead
runs from its pins to the spiral and is listed (``coil_rx_shunt1``), on the
coil's pin in the coil's branch of the tank. The device landings (stacks
under 5 µm long) are not listed.

The entries of the lines file of the build of commit c406bbb are given in
the table below.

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
     - 165.5
     - 10.0
     - 124.3
     - ANT
   * - p_lead_tx_shunt
     - TopMetal1
     - 8.1
     - 3.0
     - 2.9
     - XQT.P
   * - n_strap_tx_shunt
     - TopMetal1
     - 39.1
     - 9.5
     - 19.4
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
     - 39.1
     - 9.5
     - 19.4
     - XQR1.N
   * - coil_rx_shunt1
     - TopMetal1
     - 30.0
     - 3.0
     - 16.7
     - XQR1.XL1.la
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
     - 39.1
     - 9.5
     - 19.4
     - XQR2.N
   * - cap_rx_shunt2
     - TopMetal1
     - 5.6
     - 3.0
     - 2.2
     - XQR2.XL1.la
   * - ports_rx_shunt2
     - TopMetal1
     - 3.1
     - 3.0
     - 1.0
     - XQR2.P
   * - link_la
     - TopMetal2
     - 113.5
     - 10.0
     - 76.8
     - XL1.la
   * - link_lb
     - TopMetal2
     - 112.0
     - 10.0
     - 75.6
     - XL1.lb
   * - tx
     - TopMetal2
     - 55.1
     - 10.0
     - 29.6
     - XTS.S
   * - rx
     - TopMetal2
     - 42.9
     - 10.0
     - 21.1
     - XRS.S
   * - ground_tx_shunt
     - TopMetal1
     - 25.0
     - 17.6
     - 8.1
     - XTH.S
   * - ground_rx_shunt1
     - TopMetal1
     - 25.0
     - 5.4
     - 12.4
     - XRH1.S
   * - ground_rx_shunt2
     - TopMetal1
     - 25.0
     - 29.4
     - 6.2
     - XRH2.S
   * - tx_port
     - TopMetal2
     - 86.8
     - 10.0
     - 54.2
     - TX
   * - rx_port
     - TopMetal2
     - 86.7
     - 10.0
     - 54.2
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

The own extraction is kpex in RC mode on the same layout, with the counts
given in the document Extraction, section 7. In the build of commit c406bbb
it took 218.4 core-seconds, against a share of 3 core-minutes (180
core-seconds), so it overruns its share by 21 %, which is a listed miss. kpex spends most of that
time in the capacitance distribution over the resistor network of VSS, which
holds every shunt source. At its default log level kpex formats every
element for the console, and it summarizes its results three times, so
``extract/pex.py`` asks for the ``info`` level and keeps the first summary.
Each NWell ring of an isolbox comes out as a net of capacitors alone, on
which ngspice finds no operating point, so ``extract/pex.py`` gives each
such node 1e15 Ω to ground, as signoff does with Magic's netlists.


5. Simulation after extraction
==============================

The sparam bench is a ``command`` bench. ``benches/sparam/extracted.py``
copies ``$SIGNOFF_NETLIST``, inserts the lines of the lines file as drawn,
and runs the xschem testbench on the copy with every body held and checked.
Each line moves the terminals that it lists to a new node and returns its
inductance from there to the old node. A line that reaches a port of a cell
joins the pins that it reaches inside the cell at one new node and is one
inductor of its own value, returned to the extracted node of the coil's pin
rather than through the cap's MIM contact. The lines on a cell's ports go in
before any lead inside the cell, whatever the order of the file, and a
terminal that two lines reach takes their inductors in series. A device
terminal that the extraction splits into k pieces, which meet only in the
extracted bus, takes k inductors of k·L, one on each piece. Each resonator's
P lead, port leads and N strap therefore lie outside its tank loop, and only
its cap lead and a two-turn coil's own lead lie inside. The join leaves each
cap's plate and MIM contact resistance off the tank's path. A probe on the
extraction built at commit c406bbb put the extracted resistance between
each cap's plates and the coil's pins (2.2 to 2.8 Ω on the P side and 0.4 to
0.9 Ω on the N side) back in series with the cap, and it moved every row by
at most 0.006 dB at the nine points. A second probe moved the extracted
capacitance of each plate's node onto the joined node, and it moved every
row by at most 0.031 dB (rl_tx at ff and −40 °C), the losses by at most
0.002 dB. ngspice runs with KLU. One point of
both modes took 4.8 core-seconds at ss and 125 °C on that build, within the
share of 0.3 core-minutes that the plan gives one sparam run.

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
nine points, and every point gave its figures with all ten bodies held. The
table gives each row's worst figure and point on the switch as resized
against its own drawn parasitics, with the resonator leads as drawn (the
``signoff run`` of the build of commit c406bbb). The tool's figures for the
resized switch and their differences are in the document Sizing method,
section 4.

.. list-table::
   :header-rows: 1
   :widths: 20 16 26 38

   * - Row
     - Limit
     - Worst
     - Result
   * - insertion_loss_tx
     - at most 3 dB
     - 2.778 dB, ss 125 C
     - met, by 0.222 dB
   * - insertion_loss_rx
     - at most 3.5 dB
     - 3.294 dB, ss 125 C
     - met, by 0.206 dB
   * - isolation_tx
     - at least 25 dB
     - 37.968 dB, ss 125 C
     - met, and the 35 dB stretch row too
   * - return_loss_tx
     - at least 10 dB
     - 13.466 dB, ss 125 C
     - met
   * - return_loss_rx
     - at least 10 dB
     - 10.913 dB, ss 125 C
     - met
   * - off_tx (derived)
     - at least 23 dB
     - 23.731 dB, ss 125 C
     - met; printed by the bench, which signoff does not judge
   * - off_rx (derived)
     - at least 23 dB
     - 31.838 dB, ss 125 C
     - met; printed by the bench, which signoff does not judge

Every row is met, the receive loss by 0.206 dB at ss and 125 °C, where the
sizing promised 0.348 dB of margin on the drawn terms; the tool is 0.143 dB
short of ngspice there.

Before the stiff VDD feed, probes on the copy of
that point (not committed) set the VDD resistors to 0.1 mΩ and gave 0.35 dB
back in transmit and 0.63 dB in receive: the device was fitted with its ring
on an ideal VDD, so the tool's network holds no loss in the deep well's
return, and the feed has to keep that loss small. A decoupling cap at each
ring is not built.

Before the closure the first drawing, with the planned sizing, missed both
loss rows (3.386 and 4.135 dB at ss and 125 °C, with the resonator leads
then inside the tank loops). The tool on its planned terms gave 2.088 and
2.514 dB there; the drawn lines, the link leads of
93.4 and 80.4 pH against a planned 12.8 pH, the port stubs of about 52 pH,
the wiring capacitance of the RF nets (35 to 58 fF) and the VDD wiring of 57
to 98 Ω made up the difference. The closure put the drawn terms into the
tool (the document Sizing method, section 4) and resized against them.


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
