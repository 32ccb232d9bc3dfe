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
8.58 fF across it with ``pre_layout=1`` and 6.28 fF with ``pre_layout=0``.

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
  piece to the rest of its nets (1.4 Ω, mostly the two TopVia2 cuts on each
  side);
- the wiring capacitance of each RF net to every net but the RF nets.

With that file ``bonpole size`` uses the drawn terms in place of the planned
ones. Each RF line, port stub and link lead is a pi section of its drawn
inductance with its substrate capacitance (by the inductor model's area and
edge values) half at each end, and the rest of its net's capacitance sits at
the net's node. Each device carries its own drawn wiring resistance and
coupling, scaled as 1/width and as width when it is sized to another width,
and each net's capacitance moves by the cell's terminal wiring per µm for
each width change. Each resonator is tuned against its node as drawn: the
device, the net's capacitance, its own leads of the lines file and its coil
resistance. The drawn lines are the floorplan's, so their planned lengths are
not searched.

``make resize`` repeats build, extraction, parasitics and sizing. A pass
starts from the committed sizing, moves a finger count or the link coil only
for more than 0.05 dB of objective, keeps a shunt's coil while its fingers
stay, and keeps its cap side while the resonance on the drawn terms lies
within 0.2 % of 39 GHz. Before ``make resize`` existed, two passes were run
by hand from the planned sizing (``bonpole size`` with the drawn terms of
the first drawing, then of the second); ``make resize`` then took three
passes, recorded in the ``designs/tr_switch/resize.toml`` of the commit that
built it: the first moved two finger counts, two coils and three caps, the
second one cap, and the third nothing. The first stiffer VDD feed of the
document Switch layout (section 1) was drawn before the two hand passes;
each of the two later ones was followed by ``make resize``, which settled in
one pass that moved nothing, and the committed ``resize.toml`` holds the
last of them. The settled pair is committed, and two tests in ``make test`` hold
it: ``bonpole size`` on the committed fit and parasitics gives the committed
``sizing.toml`` exactly, and the parasitics of CI's own extraction lie
within 5 % of the committed file in every term.

The table below compares, for the settled switch with the stiff VDD feed
of the document Switch layout (section 1), the worst figure of each row
after extraction (ngspice on the extraction with its lines, the ``signoff
run --only spec`` after the last ``make resize``) with the tool on the
committed drawn terms at the same point. Every worst point is ss and
125 °C on both sides.

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 14 36

   * - Row
     - Tool, dB
     - Extracted, dB
     - Difference, dB
     - Over the nine points
   * - insertion_loss_tx
     - 2.739
     - 2.982
     - −0.24
     - the tool lower by 0.18 to 0.24 dB
   * - insertion_loss_rx
     - 3.197
     - 3.383
     - −0.19
     - the tool lower by 0.06 to 0.19 dB
   * - isolation_tx
     - 45.909
     - 50.945
     - −5.04
     - the tool lower by 5.04 to 6.03 dB
   * - return_loss_tx
     - 11.368
     - 11.261
     - +0.11
     - +0.11 to +0.55 dB
   * - return_loss_rx
     - 10.435
     - 11.431
     - −1.00
     - the tool lower by 1.00 to 1.50 dB
   * - off_tx (derived)
     - 23.937
     - 25.061
     - −1.12
     - the tool lower by 1.12 to 1.53 dB
   * - off_rx (derived)
     - 39.812
     - 43.404
     - −3.59
     - the tool lower by 3.59 to 4.59 dB

The insertion losses meet the 0.5 dB target. Isolation and the receive
return loss miss it, both on the safe side: the tool gives 5.0 to 6.0 dB
less isolation and up to 1.5 dB less return loss than ngspice. The
isolation gap grew from 2.8 to 5.0 dB when the VDD feed was made stiffer,
which the tool, with its ring on an ideal VDD, does not see; the cause of
the gap is not yet found and it is a listed miss.
``tests/test_sparam_extracted.py`` runs the comparison at tt and 27 °C, the
isolation case as a listed miss.

5. Resonance after extraction
=============================

``bonpole resonance`` simulates each shunt node of the extracted switch, with
its lines file, at tt and 27 °C (``benches/resonator/top.spice``), and writes
the figures as the ``extracted_top`` tables of
``designs/tr_switch/resonance.toml``. One switch is driven at ANT in each
mode, so that each shunt device is off. The node's admittance is the current
that its RF lines carry into the node over the node's voltage, which leaves
the series devices and the rest of the switch outside and keeps the device,
the resonator with its leads and straps, and the node's wiring inside. The
node resonates where its susceptance rises through zero.

The table below gives the nodes of the committed sizing (the ``make`` run of
the sizing closure, before its ``signoff run``).

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Resonator
     - Node
     - Tool, GHz
     - Extracted, GHz
     - Error
     - Tool with line C, GHz
   * - XQT
     - TX
     - 38.933
     - 35.918
     - −7.90 %
     - 35.98
   * - XQR1
     - rx_mid
     - 38.948
     - 35.291
     - −9.51 %
     - 35.52
   * - XQR2
     - RX
     - 39.007
     - 35.004
     - −10.25 %
     - 36.30

Every node misses the 2 % of the sizing closure. The tool tunes each node
without the capacitance of its RF lines (13.3, 16.0 and 17.6 fF), which the
extracted bench puts on the node whole, because the lines file puts each
line's inductance at its far terminal. Added to the tool's node, that
capacitance gives the last column, within 0.2 to 3.7 % of the extraction.
``tests/test_resonance_top.py`` holds the extracted nodes within 5 % of this
closed form and keeps the 2 % case as a listed miss.

Three changes of the tuning were run against it, and none was adopted:

1. Tuned against the whole line capacitance, ``bonpole size`` found no
   design that meets every row (insertion_loss_rx 3.956 dB and
   return_loss_rx 9.08 dB at ss and 125 °C in the tool).
2. With each drawn line also lumped as the bench lumps it, the search met
   no design either (return_loss_rx 9.64 dB at ff and −40 °C). For the
   committed sizing this network gave 9.90 and 9.48 dB of return loss
   against 11.26 and 11.43 dB after extraction, further off than the pi
   sections.
3. Tuned against half of it, the share that a pi section puts at the node,
   ``make resize`` settled in three passes at 21, 44, 22, 22 and 74
   fingers with coils of 55.59, 76.59 and 42.59 µm. The nodes then came to
   37.35, 36.78 and 36.07 GHz (−4.2, −5.7 and −7.5 %), and
   ``signoff run --only spec`` failed insertion_loss_tx at 3.036 dB (ss,
   125 °C), where the tool had promised 2.725 dB.

The committed sizing meets every sparam row after extraction at the nine
points, so it is kept, and the resonance stands in ``signoff/pending`` as
unmet.
