.. ============================================================================
.. extraction.rst    own RC extraction of the drawn cells
.. ============================================================================

==========
Extraction
==========

The switch device cells hold an ``isolbox`` and the resonator cells an
``inductor2``, neither of which Magic can extract, so signoff takes the
project's own netlist of each cell through ``extracted`` in its
``[[cell]]``. That netlist is written by KLayout-PEX (``kpex``
0.6.12, PyPI ``klayout-pex``) with its 2.5D engine in RC mode, run by
``extract/pex.py``. kpex was chosen over the fallback of Magic with the
wells restored because it reads the isolbox through its copy of the kit's
KLayout LVS deck, its netlist passes signoff's ``pex`` check unchanged in
form, and it takes 14 to 27 core-seconds a cell. kpex needs Python 3.12, so
``make`` builds it a virtual environment of its own in ``build/kpex``.


1. Flow
=======

``make`` runs ``extract/pex.py`` on every drawn cell. The steps are these.

1. The xschem netlist is put in the kit deck's form, and each MOS is split
   into its fingers, because kpex runs the deck without combining devices.
2. kpex runs the LVS deck and the 2.5D engine, one thread, with MIM
   capacitors as devices (blackbox mode), on the technology file and deck
   named in ``extract/kpex.toml``. A named file that does not exist stops
   the run with an error that names it. Two entries for the inductor are
   added to a copy of the technology file in the run folder (section 5).
3. The run fails unless kpex's LVS reports a match, its netlist holds the
   cell with every port of the schematic, and every port of a net with wire
   resistance sits at its label (section 2).
4. Each finger is rewritten as a share of its drawn device (section 3), and
   the netlist is written to ``build/extract/CELL.spice`` with the
   schematic's port order. Labelled nets that are no port, such as
   ``body``, stay inside under their own names.
5. The whole switch alone is then reduced (section 7). Its netlist as kpex
   wrote it is kept as ``build/extract/tr_switch_full.spice``, and the
   reduction takes the name ``build/extract/tr_switch.spice`` that signoff's
   ``extracted`` gives.

``make isolation`` runs the same steps with ``--as-drawn`` into
``build/isolation/``. A layout that kpex's LVS finds unlike its schematic is
then written all the same, with the verdict and the differences in the
netlist's header, reduced in the same way, and the sparam deck is run on it
at ss and 125 °C. signoff takes only an extraction that matches, so this is
how the isolation of a layout open (the fault ``shunt_via_open_isolation``)
is judged. A layout that matches gives the same netlist, so the main
extraction of the switch also writes it into ``build/isolation/`` with the
verdict in its header. signoff runs a fault's command on a clean copy first,
and there ``make isolation`` then finds its netlist built and runs no kpex.

The technology file is kpex's own for the kit. The values that set the
wiring resistance are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 40 30

   * - Conductor
     - Resistance
   * - Metal1
     - 110 mΩ/sq
   * - Metal2 to Metal5
     - 88 mΩ/sq
   * - TopMetal1
     - 18 mΩ/sq
   * - Cont on n+ or p+
     - 17 Ω a cut
   * - Via1 to Via4
     - 9 Ω a cut
   * - TopVia1
     - 2.2 Ω a cut

kpex writes each wiring resistor as a bare value with no temperature
coefficient, and the inductor model's series resistance is fixed as well
(the document Resonator, section 1). The figures at 125 °C and at −40 °C
therefore take the extracted wiring and the coils at their nominal
resistance.


2. Ports
========

kpex puts a port at a label only where the label lies inside a shape of the
metal's pin layer (datatype 2). A label on the text layer alone gives the
net's name to its first device terminal. On the 60 µm cell with thin Metal2
buses that was the first finger's source diffusion, and the port current
passed that finger's contacts and single Via1, about 10.8 Ω on each side.

The cell generator therefore draws a pin box under every port label. D and
S take the whole end of their bus on Metal4, and G, VDD and VSS a 0.2 µm
square on the Metal1 they are labelled on. ``extract/pex.py`` refuses a
netlist in which a port of a wired net is a device terminal rather than a
resistor end. Terminals in a well or the substrate (MOS bulk, resistor
substrate and every isolbox terminal) are not wired by kpex and stay on the
bare net name, so they are allowed there. An ``inductor2`` terminal lies
inside the inductor's marker, where kpex extracts no conductor, so kpex
leaves it on the bare net name too; ``extract/pex.py`` moves it to the wire
node at the inductor's pin (the document Switch layout, section 6).


3. Devices
==========

kpex writes each finger as a device of its own with ng = 1 and its own
diffusion areas. The kit's model scales the outer fringe capacitance by
1/ng, so 30 one-finger devices carry 30 times the fringe of the drawn
30-finger device. In a probe run of the change that built this extraction,
between 50 Ω ports with the gate and bulk at ground, at tt and 27 °C and
39 GHz, a 60 µm device gave 46.0 dB of isolation off and 3.15 dB of loss on
as drawn, and 40.4 dB and 3.80 dB as 30 one-finger devices.

Each finger is therefore written as the drawn device (total width, ng equal
to the finger count, the kit's own diffusion areas) with m = 1/ng on its own
nodes of the wire network. The fingers of a device are found by their
shared drain, source, gate and bulk nets and their length. ``pre_layout=0``
is set on them, which removes the model's estimate of the wiring that the
extraction now holds, as signoff does on the devices that Magic extracts.
A test holds three such shares within 1 µdB of the drawn device in an
ngspice ``.sp`` run, on and off, and the one-finger form more than 0.01 dB
away.


4. Wiring of the device cells
=============================

The source and drain buses are stacks of Metal1 to Metal4, 3 µm wide, one
below the gate strap and one above the diffusion, each joined by arrays of
Via1, Via2 and Via3 over its whole length (228, 228 and 258 cuts in the
60 µm cell). Every Metal1 strip of the transistor runs straight into its
bus. The gate strap is poly only, contacted at its right end, so that the
source strips cross it. Metal3 and Metal4 run 2 µm past the diffusion to
the D and S ports. The isolbox grew to 11.7 µm along the fingers to hold
the Metal1 plates.

``bonpole wiring`` measures each cell with its schematic and with its
extracted netlist at tt and 27 °C and at ss and 125 °C. The resistance is
taken port to port with 1 mA from D to S, the device on and the body held
at 0 V. The wiring resistance is the extracted value less the schematic's.
Insertion loss (device on) and isolation (device off) are −20 log10 \|S21\|
at 39 GHz between 50 Ω ports. Both layouts are given in the table below.
The figures of the present layout are those of
``designs/tr_switch/extraction.toml`` as ``make`` wrote it in the change
that redrew the buses. The earlier layout was measured in the same change,
with the generator of the commit before it, pin boxes added under its
labels, and the same extraction and measurement commands.

.. list-table::
   :header-rows: 1
   :widths: 18 16 11 11 11 11 11 11

   * - Cell and layout
     - Point
     - Ron, schematic (Ω)
     - Wiring (Ω)
     - Share of Ron
     - Wiring C (fF)
     - IL on, schematic / extracted (dB)
     - Isolation off, schematic / extracted (dB)
   * - 60 µm, thin Metal2 buses
     - tt, 27 °C
     - 11.106
     - 4.071
     - 36.7 %
     - 21.00
     - 1.022 / 1.360
     - 10.59 / 9.96
   * - 60 µm, stacked buses
     - tt, 27 °C
     - 11.106
     - 0.955
     - 8.6 %
     - 31.44
     - 1.051 / 1.223
     - 11.24 / 10.26
   * - 60 µm, stacked buses
     - ss, 125 °C
     - 16.904
     - 0.963
     - 5.7 %
     - 31.44
     - 1.514 / 1.694
     - 11.53 / 10.42
   * - 20 µm, thin Metal2 buses
     - tt, 27 °C
     - 33.992
     - 5.986
     - 17.6 %
     - 10.86
     - 2.520 / 2.900
     - 19.40 / 18.57
   * - 20 µm, stacked buses
     - tt, 27 °C
     - 33.992
     - 2.192
     - 6.4 %
     - 16.84
     - 2.524 / 2.687
     - 19.94 / 18.53
   * - 20 µm, stacked buses
     - ss, 125 °C
     - 53.145
     - 2.261
     - 4.3 %
     - 16.84
     - 3.563 / 3.715
     - 20.22 / 18.63

The schematic figures differ between the layouts because the schematic's
isolbox takes the size of the drawn one. Of the 0.955 Ω of the 60 µm cell,
the contacts of the strips give about 0.4 Ω, which no bus can remove. The
hand calculation of ``tests/test_bus_resistance.py`` counts the contacts,
cuts and plates in the GDS and takes the values of section 1. In the run of
the change that redrew the buses it gave 0.836 Ω (per side about 0.18 Ω of contacts, 0.05 Ω of strips, 0.11 Ω of
vias and 0.07 Ω of plates) and must lie within 20 % of the extracted
figure. The extraction is higher, as the hand calculation spreads the current
evenly over the via arrays and plates, while the extracted network crowds it
towards the port.

Of the wiring capacitance of the 60 µm cell, 4.7 fF couples drain to
source directly (summed from the netlist of the same run). It lies in the
interleaved Metal1 strips and contacts of the transistor and is the same in
both layouts. The wide plates add capacitance to the body and to VSS
instead.


5. Resonator cells
==================

kpex 0.6.12 has no inductor in its technology file for the kit, and three
things stop it on a cell that holds an ``inductor2``.

1. The kit's deck connects the inductor's pin layer (IND pin, 27/2) to
   TopMetal1 and TopMetal2, and kpex refuses a connected layer that its
   technology file does not name. A copy of the technology file in the run
   folder adds that layer as a pin layer of TopMetal1.
2. kpex has no model for the deck's ``inductor`` device. The same copy maps
   it to the project's ``inductor2`` subcircuit, with the terminals in the
   order LA, LB and substrate and w, s and d in metres.
3. The deck takes no metal inside the inductor's marker as wire, so the
   TopVia2 cuts of a two-turn crossing join nothing, and kpex's resistance
   extraction stops on a via with no conductor on one side. kpex is given
   a copy of the layout without the TopVia2 cuts inside inductor markers.
   The deck's device and its sizes do not depend on those cuts.

The inductor's terminals lie inside its marker, where kpex finds no
conductor, so they stay on the bare names of their nets like the
terminals in a well. In the resonator that is the port node at the far end
of each 3 µm TopMetal1 lead, about 10 µm from the inductor's pin, or about
0.02 Ω away. Without blackbox mode kpex turns the MIM into wiring
capacitance, and the netlist no longer matches the schematic's
``cap_cmim``. The switch device cells have no inductor marker, so their
layout goes to kpex unchanged, and their netlists written before and after
these steps were the same byte for byte.

The extracted resonator of ``make`` at the change that drew it holds the
figures in the table below.

.. list-table::
   :header-rows: 1
   :widths: 30 30

   * - Figure
     - resonator_w60
   * - Wiring capacitance, all nets
     - 3.68 fF in 31 capacitors
   * - Wiring capacitance from P to the other nets
     - 1.79 fF
   * - Resistors
     - 31 (TopVia1 cuts at 2.2 Ω, the MIM top plate and short leads)
   * - kpex core time
     - 9.1 s
   * - signoff ``pex`` and ``lvs``
     - PASS (signoff extracts the cell with the kit's deck for its
       inductor2)


6. Substrate rings
==================

An RC extraction cannot see a missing substrate ring, so
``extract/substrate_rings.py`` checks the drawn layers. A switch device is
an nBuLay island that holds a gate, and its extent is the island with the
isolbox's NWell ring. The check fails unless each device lies alone in the
hole of a closed ring of p+ Activ (outside NWell and nBuLay) that does not
touch the isolbox and is joined through Cont and the metal stack to a
``VSS`` label. A ring with a gap in Activ or pSD has no hole and fails, and
pieces that meet at a corner only do not close a ring. A layout with no
switch device fails, because there is nothing to judge.

``make test`` runs the check on every switch device cell, because every
device cell, shunt or series, is drawn in its own ring. Both cells pass
with one device in one ring on VSS. The ``no_substrate_ring`` fault leaves
the ring out of the generator, and in signoff's fault run of the change that
built the check it failed the 60 µm cell with "device 1 at (7.000, 1.000) um
has no closed substrate ring outside its isolbox".


7. Reduction of the whole switch
===============================

The full netlist of the switch holds 30 224 capacitors and 11 736 resistors
on 7 143 nodes (the build of commit c406bbb), and on the build of commit
84010f0 a transient cost about 17 core-seconds for each ns of it. The extraction therefore ends with kpex's
own ``netlist reduce``, which applies TICER (Sheehan, ICCAD 1999) to the
quick nodes and eliminates the capacitor-only nodes exactly. A quick node
has a time constant, its capacitance over its conductance, of at most τ,
and at most a given number of resistors. Its neighbours take its star-mesh
transform, which is exact at DC and keeps the capacitance between nets.
The settings are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Setting
     - Value
     - Reason
   * - τ
     - 0.1 ps
     - The error of one eliminated node is about 2πfτ, 2.6 % at 41 GHz.
   * - Resistors a node, at most
     - 20
     - The via arrays of the buses and straps join many resistors at one
       node. kpex's default of 5 keeps most of them and left the p1db run
       at 91 core-seconds, against 61 with 20.

The reduction never eliminates a port, a device terminal or a node of a
line that is no plain R or C. Every node that the lines file moves is a
port or a device terminal, and every node that a bench probes is a port
or a body net, which is a terminal of its ``rhigh`` and its MOS. ``pex.py``
checks on the written netlists that the ports and every device line with
its nodes come through unchanged, and fails otherwise. The reduced netlist
carries a second header line that names the reduction and its settings.

The counts of the build of commit c406bbb, as the reduction reports them,
are given in the table below. The reduction takes the three pairs of
parallel capacitors in the full netlist as one each.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 20

   * - Netlist
     - Capacitors
     - Resistors
     - Nodes
   * - Full
     - 30 221
     - 11 736
     - 7 143
   * - Reduced
     - 14 562
     - 3 394
     - 457

The reduction took 11 core-seconds on the build of commit 84010f0. TICER drops the loss of the AC current
in each resistor that it eliminates, so the reduced netlist errs towards
less loss. ``tests/test_reduction.py`` therefore runs the sparam bench on
both netlists at ss and 125 °C, where both insertion losses are worst, and
fails when an insertion loss moves by more than 0.01 dB, another figure by
more than 0.1 dB, or a full insertion loss passes its row. Its figures in
the build of commit c406bbb are given in the table below
(``benches/sparam/reduction.py``, which the test calls, run from the
command line on that build).

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 20

   * - Figure
     - Full, dB
     - Reduced, dB
     - Moved, dB
   * - ``il_tx_db``
     - 2.7803
     - 2.7776
     - −0.0028
   * - ``il_rx_db``
     - 3.2970
     - 3.2944
     - −0.0026
   * - ``iso_tx_rx_db``
     - 37.9920
     - 37.9679
     - −0.0241
   * - ``rl_tx_db``
     - 13.4633
     - 13.4660
     - 0.0027
   * - ``rl_rx_db``
     - 10.9217
     - 10.9134
     - −0.0083

``bonpole parasitics``, its 5 % staleness test, ``make resize``, ``bonpole
resonance`` and the inductor terminal test read wire nodes of the RF nets
that the reduction removes, so they take the full netlist. signoff and every
bench take the reduced one.


8. What the extraction leaves out
=================================

The netlists hold resistance and capacitance only. The inductance of the
buses, the RF lines, the inductor leads and the ground paths is not
extracted, and signoff would refuse an own netlist that held it. It is to
be worked out from the drawn geometry beside the extraction once the whole
switch is drawn. For the resonator cell the generator already writes its
lead pairs, whose effect the resonator datasheet gives.

kpex's deck never joins the isolbox's NWell ring to its net, for the reason
given in row 14 of the design review. The ring is a node held only by
capacitors (about 2 fF in the netlists of the same run), so a deck needs a
path to ground for it. The
wiring decks set ``rshunt`` to 1 TΩ, and ``bonpole wiring`` refuses a run
whose operating point came from a transient step.
