.. ============================================================================
.. resonator.rst    shunt resonator and inductor model datasheet
.. ============================================================================

=========
Resonator
=========

Each shunt device of the switch has a parallel resonator across it, an
``inductor2`` in parallel with a ``cap_cmim``, which tunes out the device's
off-state capacitance at 39 GHz. Below its own resonance the pair acts as an
inductance L / (1 − ω²·L·Ctune), so a small inductor can stand in for a large
one, as in Design of a KA band SPDT switch, section 4.2, where a parallel
resonance circuit replaces the inductor of each diode's matching. The tool
returns Ctune for a drawn inductor, and the cell generator draws both
devices with their leads.

The ports of a resonator cell are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 12 60

   * - Port
     - Function
   * - P
     - RF node, the shunt device's drain, and the inductor's LA end and the
       capacitor's top plate
   * - N
     - ground return, the shunt device's source, and the inductor's LB end
       and the capacitor's bottom plate
   * - VSS
     - substrate, tied by a p+ strip beside the capacitor


1. Inductor model
=================

No field solver is installed, so the model of ``inductor2`` is a stated
assumption. ``bonpole inductor`` writes it as the subcircuit ``inductor2``
in ``models/inductor2.lib``, which signoff passes to every simulation
through ``[spice] include``. The subcircuit takes the PCell's w, s, d and
nr_r and holds three parts.

1. The inductance of the octagon from the current-sheet expression
   (Mohan et al., Simple accurate expressions for planar spiral inductances,
   1999) with the octagon's coefficients 1.07, 2.29, 0 and 0.19. The inner
   diameter is d, and the outer is d + 2·nr_r·w + 2·(nr_r − 1)·s.
2. A series resistance that sets a quality factor of 15 at 39 GHz. It does
   not change with frequency, so Q rises in proportion to frequency away
   from 39 GHz. It carries no temperature coefficient, and neither does the
   extracted wiring (the document Extraction, section 1), so the figures at
   125 °C take the metal at its nominal resistance.
3. Half of the turns' capacitance to substrate at each terminal, from the
   TopMetal2 area and edge capacitance of the kit's Magic extraction rules
   (typical style, 3.233 aF/µm² and 31.175 aF/µm) over the centre-line
   length of the turns.

The leads, the crossing of a multi-turn coil and the capacitance between
turns are not modelled. The PCell's own lead pair runs 30 µm inside its
marker from the pins to the coil, and its inductance is estimated apart
(section 3).

The model is held against the PCell for its default geometry in the table
below, with the model's figures as ``bonpole.inductor`` gave them in the
change that wrote it. The PCell's lEstim and rEstim are fixed defaults of
its declaration, given for that geometry only, and a PCell drawn with other
sizes keeps them.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20

   * - Figure (w = 2 µm, s = 2.1 µm, d = 15.48 µm, nr_r = 1)
     - Model
     - PCell
   * - Inductance
     - 35.24 pH
     - 33.303 pH (lEstim)
   * - Series resistance
     - 0.576 Ω (Q = 15)
     - 577.7 mΩ (rEstim)
   * - Capacitance to substrate at each terminal
     - 1.99 fF
     - none given

The inductance is 5.8 % above lEstim. ``tests/test_inductor.py`` reads
lEstim from the PCell's declaration and holds the model within 10 % of it.
The PCell enlarges any d below its least value for the given w, s and
nr_r, so the model refuses such a d, and w, s or d off the PCell's drawing
grid.

The switch is to be repeated with Q = 10 and Q = 20 in the crossing study,
which is not yet run.


2. Example cell
===============

``resonator_w60`` is tuned to the off 60 µm switch device at tt and 27 °C.
Two turns of 3 µm keep the coil 52 µm across, and 300 pH leaves about 19 fF
for the capacitor. The tank's parallel loss Q·ω·L is then about 1.1 kΩ,
about 0.2 dB on a 50 Ω line. ``bonpole tune`` takes the device's Y11 from
the fitted pi section in ``designs/tr_switch/fit.toml`` and writes the
sizes into ``designs/tr_switch/tuning.toml``, from which both the schematic
and the layout are made. The table below gives that file as ``make`` wrote
it in the change that drew the cell.

.. list-table::
   :header-rows: 1
   :widths: 40 20

   * - Figure
     - Value
   * - inductor2 w, s, d, nr_r
     - 3 µm, 2.1 µm, 36 µm, 2
   * - Inductance, series resistance
     - 299.99 pH, 4.90 Ω
   * - Capacitance to substrate at each terminal
     - 10.53 fF
   * - Off device, Im(Y11)/ω at 39 GHz
     - 25.78 fF
   * - Ctune needed, cap_cmim drawn
     - 18.96 fF, 3.505 µm square (18.99 fF)
   * - Resonance alone, closed form
     - 53.42 GHz
   * - Resonance across the device, closed form
     - 38.99 GHz

Ctune is found from the condition that the inductor with its series
resistance, across the node's capacitance and Ctune, has no susceptance at
39 GHz. The capacitor's side is rounded to the 5 nm grid.

The cell is DRC clean in ``signoff run``, matched by the kit's deck in
``make lvs-deck`` and by signoff's own lvs, and extracted by the own flow
with its ports at their labels (the extraction document, section 5). It is
13 812 µm² in signoff's figure, most of it the inductor's marker, which
holds a 30 µm keep-out around the coil.


3. Resonance after extraction
=============================

``bonpole resonance`` runs one ngspice AC sweep (20 to 80 GHz, 1201 points)
for the schematic netlists and one for the extracted netlists, at tt and
27 °C. Each deck drives the resonator alone, the off 60 µm device alone and
the two together, with N, the source, the gate and the substrate at ground,
and finds where the susceptance rises through zero. The table below gives
``designs/tr_switch/resonance.toml`` as ``make`` wrote it in the change that
drew the cell.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Resonance (GHz)
     - Closed form
     - Schematic
     - Extracted
     - Closed form with wiring
     - With the leads
   * - Resonator alone
     - 53.421
     - 53.421
     - 51.844
     - 51.868
     - 50.274
   * - Across the off device
     - 38.991
     - 38.982
     - 36.189
     - 36.206
     - 35.075

The schematic runs meet the closed form, within 0.03 % across the device,
where the fitted pi section stands for the device. The extracted runs are
lower for two reasons. The resonator's own wiring puts 1.79 fF from P to
the other nets, and the extracted 60 µm device cell holds 32.77 fF at its
drain against 25.80 fF for its schematic. The closed form with both added
lies within 0.05 % of the extracted runs, which is the difference
explained.

The RC extraction holds no inductance. Grover's expressions for straight
bars give the lead pairs that the generator writes beside the layout: the
PCell's own pair, 30 µm of 3 µm TopMetal1 at 5.1 µm pitch, and the drawn
pair down to the capacitor, 19.4 pH together in the inductor's branch, and
1.3 pH in the pair from the capacitor to the ports, in series with the
tank. With these the closed form falls to 35.08 GHz across the device.

The example is therefore tuned as asked, to the schematic fit, and sits
about 10 % below 39 GHz once extracted and with its leads. The sizing of the
whole switch must tune against the extracted cells and the lead
inductance (design review, row 23).
