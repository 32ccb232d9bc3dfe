.. ============================================================================
.. sizing_method.rst    equations and device fit behind bonpole
.. ============================================================================

=============
Sizing method
=============

bonpole predicts the switch from lumped two-ports. Every switch device is a
pi section whose parts come from a fit of ngspice operating points, and the
arms of the switch are cascades of these sections. The prediction is held
against scikit-rf and against ngspice ``.sp`` runs of the drawn cells and
of the whole switch. The sizing of the whole switch is given in the
document Switch sizing.


1. Two-port equations
=====================

A series impedance Z has the ABCD matrix [[1, Z], [0, 1]] and a shunt
admittance Y has [[1, 0], [Y, 1]]. Between equal terminations Z0 the
transmission is S21 = 2 / (A + B/Z0 + C·Z0 + D), and every loss figure is
−20 log10 \|S\|. The closed forms for single elements follow from it.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Element
     - Insertion loss
   * - series Z = R + jX
     - 10 log10 [(1 + R/2Z0)² + (X/2Z0)²]
   * - shunt Y = G + jB
     - 10 log10 [(1 + G/2Y0)² + (B/2Y0)²]
   * - off shunt capacitance C
     - 10 log10 [1 + (π f C Z0)²]

Design of a KA band SPDT switch, section 2.2, prints the last form as
10 log10 [1 + π f C Z0²] and writes the reactive term as (jX/2Z0)². The
first drops the square and the second would turn a reactance into gain, so
the tool uses the forms in the table. At 39 GHz and 20 fF the printed form
gives 8.53 dB against 0.065 dB, and ``tests/test_twoport.py`` holds the tool
to the second value.

The switch is a three-port with ANT, TX and RX. ``twoport.cascade_s`` builds
its S matrix from two-port cascades, in which the idle arm, terminated in
Z0, is a shunt admittance at the junction of the arms. A feed chain may
stand between the ANT port and that junction, for the antenna line.
``twoport.nodal_s`` solves the nodal
admittance matrix of every node and reduces it to the three ports. The
figures of the specification are taken from this matrix in the transmit
and the receive mode. Two more figures are kept for the sizing. They give
how much less each arm passes on its own path when it is off than when it
is on (``off_tx_db`` and ``off_rx_db``).


2. Device fit
=============

Each switch device is an ``sg13_lv_nmos`` of 0.13 µm in its isolbox, with
the gate and the isolated p-well returned through their ``rhigh``
resistors. It is modelled as a pi section, with the series part taken from
−Y12 and each terminal part from Y11 + Y12. The terminal parts hold the
junction and well capacitance, which is about as large as the off-state
channel capacitance, so a device modelled as Ron or Coff alone misses
ngspice by several dB of isolation.

``bonpole fit`` runs one ngspice deck for every corner of the locked limits
at each temperature of their rows, nine in all, with the gate at the
corner's supply (on) or at 0 V (off). The deck holds the schematic cells
``fit_w16``, ``fit_w48`` and ``fit_w96`` (fingers of 2 µm, 10 kΩ
resistors), each driven once at the drain and once at the source, and
takes every Y parameter from one AC point at 39 GHz. Two more placements
of each width drive the G port, on and off, and a second AC point at 1 MHz
gives the gate capacitance, where the 10 kΩ gate resistor takes no part.
Every body is set to
0 V with ``.nodeset``, and the fit stops when a body lies more than 50 mV
from 0 V. A least-squares line through the three widths gives each part.

.. list-table::
   :header-rows: 1
   :widths: 25 25 50

   * - Part
     - Line against
     - Slope
   * - on resistance
     - 1/W
     - RonW in Ω·µm
   * - on reactance
     - 1/W
     - Ω·µm
   * - off capacitance
     - W
     - CoffW in fF/µm
   * - off conductance
     - W
     - µS/µm
   * - terminal capacitance, on and off, drain and source
     - W
     - fF/µm
   * - terminal conductance, on and off, drain and source
     - W
     - µS/µm
   * - gate capacitance, on and off
     - W
     - fF/µm

``designs/tr_switch/fit.toml`` holds the slope, the fixed part and the
largest distance of a point from each line, for every point. The fit is
valid for fingers of 2 µm only, because the isolbox grows with the finger
count. The table below gives the extremes over the nine points of the fit
written by ``make`` in the change that redrew the device buses, whose
isolbox is taller than before. The terminal capacitance is the drain side
when off.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - Least
     - at
     - Greatest
     - at
   * - RonW (Ω·µm)
     - 526.2
     - ff, −40 °C
     - 993.7
     - ss, 125 °C
   * - CoffW (fF/µm)
     - 0.2058
     - ss, 125 °C
     - 0.2174
     - ff, −40 °C
   * - terminal capacitance (fF/µm)
     - 0.1934
     - ff, −40 °C
     - 0.2370
     - ss, 125 °C

The fixed part of the on resistance stays within 0.03 Ω of zero. The fixed
part of the terminal capacitance is about 0.5 fF at the drain and 1.1 fF at
the source (tt, 27 °C), which is the part of the isolbox that does not grow
with width.
The nine runs take about 4 core-seconds.

The kit's ``sg13_lv_nmos`` adds its own estimate of the layout when
``pre_layout=1``, the default of a schematic, while kpex writes
``pre_layout=0`` on every extracted device, whose wiring it then holds.
``bonpole fit-drawn`` therefore fits the same three cells a second time, at
``pre_layout=0``, into ``designs/tr_switch/fit_drawn.toml``, which the
network with drawn terms takes (section 4). The pi section above stays the
fit of the schematic network. At ss and 125 °C a 42 µm device off carries
8.58 fF across it with ``pre_layout=1`` and 6.28 fF with ``pre_layout=0``
(the committed ``fit.toml`` and ``fit_drawn.toml`` of this change).

The second fit is a five-port: drain, source, the isolbox ring (its VDD
terminal), the body and the gate, against the substrate. The body and gate
nets of each cell copy become ports of its subcircuit, so their resistors
stay inside, and every placement has a source on each port at its DC level,
which is driven in turn. The reciprocal five-port is a complete graph of
ten branches between the ports and five to the substrate. Each branch is a
line in the width (the on-state drain to source branch as resistance and
reactance against 1/W, as above). With body and gate held, almost no
capacitance lies directly across the device: Coff comes through the gate
overlaps (17.3 fF from each side at 60 µm, tt and 27 °C) and the junctions
to the body (13.5 and 14.2 fF), and the body sees 147 fF of deep well to
the ring. The network eliminates body and gate as inner nodes, so the
wiring that reaches them can be placed on them.


3. Cross-checks
===============

The comparisons below run in ``make test``. The largest differences are
those of the tests in the run of the device fit change. The device buses
were redrawn after that run, which made the isolbox taller. The tests pass
on the redrawn cells, and their largest differences were not recorded
again.

.. list-table::
   :header-rows: 1
   :widths: 40 30 12 18

   * - Comparison
     - Point
     - Limit
     - Largest seen
   * - 10 Ω series resistor against 20 log10 1.1 = 0.8279 dB
     - 39 GHz
     - 0.001 dB
     - below 1e-9 dB
   * - cascade against nodal solution, every S entry
     - 37 to 41 GHz, both modes
     - 0.01 dB
     - 5e-13 dB
   * - bonpole against scikit-rf cascades of the same elements
     - 37 to 41 GHz, both modes
     - 0.01 dB
     - 5e-13 dB
   * - fitted Ron, Coff and terminal capacitance against ngspice ``.sp`` of
       the drawn 20 and 60 µm cells
     - tt, 27 °C, 39 GHz
     - 5 %
     - 0.51 %
   * - fitted device against ngspice ``.sp``, \|S21\| on and off
     - tt, 27 °C, 37 to 41 GHz
     - 0.5 dB
     - 0.018 dB
   * - five-port fit at ``pre_layout=0`` against a five-port ngspice
       ``.sp`` run of the 60 µm cell, every branch over 1 fF and Ron, on
       and off
     - tt, 27 °C, 39 GHz
     - 5 %
     - 0.01 %
   * - the same, drain to source \|S21\| with the ring grounded
     - tt, 27 °C, 37 to 41 GHz
     - 0.5 dB
     - 9e-5 dB
   * - one receive stage (60 µm series, 20 µm grounded shunt) against
       ngspice ``.sp``, \|S21\| in both states
     - tt, 27 °C, 37 to 41 GHz
     - 0.5 dB
     - 0.020 dB
   * - fitted gate capacitance of the 60 µm cell against the charge of a
       10 mV gate step in a transient run, on and off
     - tt, 27 °C
     - 5 %
     - 0.03 %
   * - the sized switch, layout terms set to zero, against the sparam
       testbench on its schematic, both insertion losses and isolation
     - nine points, 37 to 41 GHz
     - 0.5 dB
     - 0.149 dB
   * - the sized switch with its planned layout terms against the same
       bench with those terms as lumped elements
     - tt, 27 °C, 37 to 41 GHz
     - 0.5 dB
     - 0.043 dB

The drawn cells are not among the fitted widths, so the device comparison
also tests the lines between them. The five-port rows are from the run of
``tests/test_drawn_fit.py`` in the change that built the drawn network. The gate step and the two whole-switch
rows are from runs of the tests' code in the change that sized the switch.
The whole-switch comparison fits its point afresh with the code under test,
so a fault of the fit reaches it. The three planted faults of the tool
(``swapped_sense``, ``coff_doubled`` and ``shunt_off_square``) make these
tests fail in ``signoff run``.


4. Post-layout prediction
=========================

``bonpole parasitics tr_switch`` reads the own extraction of the whole
switch and its lines file and writes ``designs/tr_switch/parasitics.toml``,
every layout term of the network with its drawn value:

- each line, lead and ground inductance of the lines file, with its length
  and width;
- the wiring resistance on each side of each device, from its fingers, all
  joined, to the TopMetal2 of its RF net or the TopMetal1 of VSS, solved on
  the extracted resistor network, with the device's drawn finger count;
- the capacitance that the wiring adds across each series device, the sum
  of the extracted capacitors between its two nets (2.9 and 3.2 fF in the
  first measurement);
- the resistance in series with each resonator's coil, from the coil's lead
  piece to the rest of its nets (1.4 Ω for a coil of one turn, mostly the
  two TopVia2 cuts on each side, and 0.22 Ω for the two-turn coil, whose
  pins lie on TopMetal1);
- the wiring capacitance of each RF net to every net but the RF nets, and
  the part of it that reaches each device's body and gate;
- the VDD wiring from each isolbox ring to the VDD pin and between rings,
  reduced exactly onto the five rings and the pin.

With that file, and the device fit at ``pre_layout=0`` of section 2,
``bonpole size`` uses the drawn terms in place of the planned ones and
solves the switch by nodes (``twoport.Circuit``), as the sparam bench sees
the extraction:

- every RF net is one node holding its whole wiring capacitance, RF lines
  included, less the part that reaches the devices' bodies and gates;
- every line of the lines file is a bare inductance between the terminal
  where the bench inserts it and its net, in series with the device's side
  resistance where it sits at a device;
- every device is its five-port fit, with the extracted wiring from each RF
  net to its body and to its gate on those ports;
- each isolbox ring is a VDD node of its own, joined to the VDD pin (AC
  ground) and to every other ring through the extracted VDD wiring reduced
  to one resistance per pair (``[[ring]]`` and ``[[ring_link]]`` of
  ``parasitics.toml``; each ring is 3.75 to 4.66 Ω from the pin with the
  others left open);
- each resonator's coil and cap meet inside its cell, as drawn, so its P
  lead, its port leads and the coil's wiring resistance lie in series with
  the whole tank, its cap lead in the coil's branch of the tank's loop, and
  its N strap between the joined N side and ground, as the lines file's
  insertion places them (the document Switch layout, section 5).

Each device carries its own drawn side resistances and coupling, scaled as
1/width and as width when it is sized to another width, its body and gate
wiring scales with width, and each net's capacitance moves by the cell's
terminal wiring per µm for each width change (0.183 fF/µm, the extracted
60 µm cell's drain against the five-port fit's). The fit holds each gate
behind 10 kΩ, so the gate branch's conductance is scaled to the device's
sized gate resistor. The drawn lines are the
floorplan's, so their planned lengths are not searched.

Each shunt's tank is chosen at a resonance target of a grid 1 GHz apart,
from 38.3 GHz up: the device off with its tank and own wiring, the RF lines
left out, resonates at the target, and of the coils whose Ctune is then
drawable with 5 fF or more the largest is taken. The grid starts 0.1 GHz
over the bound of 38.2 GHz, so a cap kept within 0.2 % of its target never
falls under it. A target that would also tune the node's whole wiring,
lines included, past 39 GHz is held to the one below, and a target that
leaves the whole node under 35.1 GHz (10 % under 39 GHz) is raised to the
one above. Without that floor the search put the RX tank at the lowest
target and its node at 34.65 GHz (run 6 of ``resize.toml``), further from the band than the earlier
case of every node within 2 % of 39 GHz stood (section 5).

``make resize`` repeats build, extraction, parasitics and sizing. A pass
starts from the committed sizing, moves a finger count, a tank target or the
link coil only for more than 0.05 dB of objective, keeps a shunt's coil
while its fingers and target stay, and keeps its cap side while its tank
resonates within 0.2 % of the target. A pass whose search used up its 200
evaluations is refused. Once settled, ``bonpole resize-check`` runs the
sparam bench on the full extraction at all nine points and refuses a sizing
that misses a row at any of them, and runs the same bench at ss and 125 °C
with the inductor model at Q = 10 and Q = 20. The committed sizing is run 7
of ``resize.toml``, which started from run 6 and settled in two passes: the
first receive shunt went from 15 to 8 fingers on a larger two-turn coil,
and the RX tank moved one target up. Run 6, made before the node floor, settled on the sizing
whose RX node sat at 34.65 GHz and is not the committed one. The settled
pair is committed, and two tests in ``make test`` hold it: ``bonpole size``
on the committed fits and parasitics gives the committed ``sizing.toml``
exactly, and the parasitics of CI's own extraction lie within 5 % of the
committed file in every term.

The table below compares the tool on the committed drawn terms with the
sparam bench on the reduced extraction with its lines, as
``tests/test_tool_extracted.py`` runs them, for the settled sizing of run 7
(its bench and tool functions run once by hand on the build of commit
c406bbb). Every worst point is ss and 125 °C on both sides.

.. list-table::
   :header-rows: 1
   :widths: 20 13 13 13 13 28

   * - Row
     - Tool, dB
     - Extracted, dB
     - Difference, dB
     - Bar, dB
     - Over the nine points
   * - insertion_loss_tx
     - 2.662
     - 2.778
     - −0.116
     - 0.5
     - −0.087 to −0.136
   * - insertion_loss_rx
     - 3.152
     - 3.294
     - −0.143
     - 0.5
     - −0.116 to −0.165
   * - isolation_tx
     - 38.011
     - 37.968
     - +0.043
     - 1.0
     - −0.045 to +0.043
   * - return_loss_tx
     - 13.278
     - 13.466
     - −0.188
     - 0.5
     - −0.188 to −0.240
   * - return_loss_rx
     - 10.660
     - 10.913
     - −0.254
     - 0.5
     - −0.202 to −0.399
   * - off_tx (derived)
     - 24.011
     - 23.731
     - +0.280
     - 1.0
     - +0.268 to +0.281
   * - off_rx (derived)
     - 32.075
     - 31.838
     - +0.237
     - 1.0
     - +0.190 to +0.237

Every figure lies within its bar at every point. The tool still reads both
insertion losses 0.09 to 0.17 dB low, about the loss that the extraction's
wiring puts in the resonators and lines beyond the terms of the network.
``make resize`` therefore ends on the full extraction, where the settled
sizing gave 2.780 and 3.297 dB at ss and 125 °C, against limits of 3.0 and
3.5 dB. The receive return loss is the figure closest to its bar
(−0.399 dB at ff and 125 °C). The tool reads off_tx, the row that bounds
both transmit devices, 0.27 to 0.28 dB high, so its 1.0 dB margin there is
0.73 dB on the extraction.

The tool's change in the losses for a change of tank was compared once with
the extraction's (``benches/sparam/tank_change.py``, run by hand on the
build of commit c406bbb at ss and 125 °C). The coil and cap of the extraction were
set to the new tank in a copy of the reduced netlist, the rest of the
wiring left as drawn.

.. list-table::
   :header-rows: 1
   :widths: 30 17 17 18 18

   * - Change
     - Figure
     - Tool, dB
     - ngspice, dB
     - Difference, dB
   * - RX tank one step up (coil 58.59 to 56.59 µm)
     - insertion_loss_rx
     - +0.0581
     - +0.0589
     - −0.0008
   * - same
     - return_loss_rx
     - −0.3743
     - −0.3752
     - +0.0009
   * - TX tank one step down (coil 68.59 to 70.59 µm)
     - insertion_loss_tx
     - +0.0124
     - +0.0115
     - +0.0008
   * - same
     - return_loss_tx
     - −0.4054
     - −0.4073
     - +0.0019

Both agree within 0.002 dB, against the 0.03 dB that a ranking of tanks
needs. Both sides share the coil and cap models, so the comparison checks
the network around the tank (device, wiring, leads and lines), not the
inductor model.

The tanks' losses rest on the inductor model's Q of 15. The check of run 7
gave, on the full extraction at ss and 125 °C:

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Q
     - insertion_loss_tx, dB
     - insertion_loss_rx, dB
     - isolation_tx, dB
     - return_loss_rx, dB
   * - 10
     - 2.913
     - 3.608
     - 38.308
     - 11.165
   * - 15
     - 2.780
     - 3.297
     - 37.992
     - 10.922
   * - 20
     - 2.713
     - 3.136
     - 37.831
     - 10.797

At Q = 10 the receive loss misses its row of 3.5 dB, which stands in the
crossings row of ``signoff/pending``.


5. Resonance after extraction
=============================

``bonpole resonance`` simulates each shunt node of the extracted switch, with
its lines file, at tt and 27 °C and at ss and 125 °C
(``benches/resonator/top.spice``), and writes the figures as the
``extracted_top`` tables of ``designs/tr_switch/resonance.toml``. One switch
is driven at ANT through 50 Ω in each mode, TX and RX loaded with 50 Ω, so
that each shunt device is off. The node's admittance is the current that its
RF lines carry into the node over the node's voltage, and the node
resonates where its susceptance rises through zero. The tool reads each node
the same way in its drawn network (``switch.node_resonance_hz``), with the
lines, the resonator leads, the couplings and the drive in place.

The table below gives the nodes of the committed sizing, from the build of
commit c406bbb (run 7 of ``make resize``).

.. list-table::
   :header-rows: 1
   :widths: 14 12 14 15 15 14 16

   * - Resonator
     - Node
     - Point
     - Tool, GHz
     - Extracted, GHz
     - Error
     - Tank alone, GHz
   * - XQT
     - TX
     - tt, 27 °C
     - 38.398
     - 38.343
     - +0.14 %
     - 42.27
   * - XQR1
     - rx_mid
     - tt, 27 °C
     - 35.359
     - 35.262
     - +0.28 %
     - 42.34
   * - XQR2
     - RX
     - tt, 27 °C
     - 35.616
     - 35.605
     - +0.03 %
     - 39.30
   * - XQT
     - TX
     - ss, 125 °C
     - 38.120
     - 38.064
     - +0.15 %
     -
   * - XQR1
     - rx_mid
     - ss, 125 °C
     - 35.213
     - 35.106
     - +0.30 %
     -
   * - XQR2
     - RX
     - ss, 125 °C
     - 35.074
     - 35.059
     - +0.04 %
     -

The last column is the device with its tank and own wiring, the RF lines
left out, at tt and 27 °C, which the tank rule holds at 38.2 GHz or above.
The rule is held at that point, where every tank is tuned. Over the nine
points, with the cap corner of each, the three tanks spread from 38.58 GHz
(the receive shunt at RX at ss and 125 °C) to 42.76 GHz (the first receive
shunt at ff and −40 °C), by ``switch.stage_admittance`` on the committed
terms.
``tests/test_tool_extracted.py`` holds every node within 2 % of the
extraction at both points and every tank at 38.2 GHz or above.

The node need not resonate at 39 GHz, and the two receive nodes do not: the
link path with its coil and about 152 pH of drawn line takes the lines'
capacitance into a pi section, and the search found more loss in receive
coils small enough to tune that capacitance as well. It keeps each whole
node at 35.1 GHz or above at the tuning point (section 4). The earlier case
that held every whole node within 2 % of 39 GHz stays in
``tests/test_resonance_top.py`` as a listed miss with these figures.

Two closed-form causes of an earlier gap between the tool and these nodes
were found by fitting the susceptance of a node at 30 to 50 GHz as an
inductance and a capacitance on both sides (the document Design review,
rows 47 and 48). The wiring to the bodies and gates counted as capacitance
to ground added about 8 fF at TX and rx_mid, and the tool's reading
without the drive loaded those nodes with their coupling to ANT.
