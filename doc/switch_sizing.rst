.. ============================================================================
.. switch_sizing.rst    the whole switch as sized by bonpole
.. ============================================================================

==============
Switch sizing
==============

``bonpole size tr_switch`` sizes the five switch devices, their three shunt
resonators, the link coil between the receive shunts and the three RF lines
of the asymmetric T/R switch. It evaluates every binding sparam row and the
two derived rows at the nine corner and temperature points of the locked
limits and at nine frequencies from 37 to 41 GHz, on the devices of
``designs/tr_switch/fit.toml``. The result is ``designs/tr_switch/sizing.toml``,
which ``make`` writes into the schematics and which records the row that
bounds each size and the margin left on every row. Every figure below is
from the run of ``make size`` in the change that built the sizing, unless a
row says otherwise.


1. Network
==========

The transmit arm is a series device from the antenna junction to TX and a
shunt device at TX. The receive arm is a series device to the node
``rx_mid``, a shunt device there, the link coil, and a second shunt device
at RX. Each shunt device has a resonator (``inductor2`` across a
``cap_cmim``) from its drain to its source, and its source reaches ground
through a ground strap. A 10 kΩ ``rhigh`` bleed holds each RF port at 0 V.
The control inverters of TXEN drive the transmit series and receive shunt
gates from ``txen_t`` and the other two from ``txen_b``.

Each device is the fitted pi section of its width at the point. The
resonators and the link coil are the project's ``inductor2`` model with its
substrate capacitance. The ``cap_cmim`` area capacitance follows the kit's
cap corner (1.1 times at ss, 0.9 times at ff). The network is solved as a
two-port cascade, and ``twoport.nodal_s`` solves the same elements as a
nodal matrix.


2. Planned layout terms
=======================

Until the switch is drawn, the layout enters the network as the planned
terms below. Each is a stated assumption, and ``sizing.toml`` repeats it.

.. list-table::
   :header-rows: 1
   :widths: 34 22 44

   * - Term
     - Value
     - Source
   * - RF lines ANT, TX and RX, TopMetal2 10 µm wide
     - sized, 20 to 250 µm
     - Grover's bar expression, with half the line's substrate capacitance
       (TopMetal2 area and edge values of the inductor model) at each end
   * - link coil lead, TopMetal2 30 µm by 10 µm
     - 12.8 pH
     - Grover's bar expression
   * - shunt ground strap, TopMetal1 20 µm by 10 µm
     - 7.4 pH
     - Grover's bar expression
   * - device bus resistance
     - 57.28 Ω·µm / W
     - 0.955 Ω of the extracted 60 µm cell (``extraction.toml``), scaled
       inversely with width
   * - device terminal wiring
     - 0.116 fF/µm
     - the extracted 60 µm cell's drain capacitance over its schematic's
       (``resonance.toml``), at each terminal
   * - drain to source coupling
     - 0.078 fF/µm
     - 4.69 fF between D and S in the extracted 60 µm cell
   * - resonator wiring at P
     - 1.79 fF
     - the extracted ``resonator_w60``
   * - resonator leads
     - 19.4 pH in the coil's branch, 1.3 pH in series with the tank
     - the drawn lead pairs of ``resonator_w60``

The bus resistance scaled inversely with width is pessimistic for narrow
devices. The extracted 20 µm cell has 2.19 Ω where the scaling gives 2.86 Ω.
Line resistance and mutual inductance between lines are neglected.

In probe runs of this change, made before the lines were sized and their
capacitance modelled, the plan's example ground path of 40 µm (19.7 pH)
left the best design of a 400-point random draw with 0.04 dB of least
margin, and a strap of 20 µm (7.4 pH) raised the search's result to
0.13 dB. The ground straps are therefore planned at 20 µm, so the layout
must place each shunt device within 20 µm of the ground ring.


3. Search
=========

The search is a coordinate descent over nine integers: the finger count of
each device (2 µm fingers, 8 to 75), the link coil (one-turn ``inductor2``
of 3 µm track, by rising inductance) and the length of each RF line in
10 µm steps. It starts from closed-form guesses. Each series device takes
a third of its insertion loss limit as Ron at the slowest point. The
transmit shunt is set from the derived row, 2 Rsh against the reactance of
the off series device at 41 GHz for 23 dB plus the loss limit and 1 dB.
The receive shunts start at 7 Ω at tt and 27 °C, and the link coil near
four times that reactance. The lines start at 80, 60 and 60 µm. Steps of
8, 4, 2 and 1 are tried in turn, single moves first, and at the last step
also the pairs (transmit series, transmit shunt), (receive series, first
receive shunt), (both receive shunts) and (both series devices). The
search stops after 200 evaluations of the whole table.

A move is taken when it improves the objective by more than 0.05 dB at one
level and loses no more than 0.005 dB at the levels before it. The levels
are the least margin of the binding and derived rows up to 1 dB, the sum
of the margins each up to 1 dB, then isolation towards 36 dB, and last the
sum of both insertion losses. Isolation and insertion loss count only once
every row holds 1 dB.

Each resonator is chosen for its device width. Of the one- and two-turn
coils of 3 µm track and 2.1 µm spacing up to 80 µm across, the tool takes
the largest inductance whose tuning capacitor is still 5 fF or more. The
capacitor tunes the off stage, with its source at ground, to zero
susceptance at 39 GHz at tt and 27 °C with every planned term of section 2,
and is rounded to a square ``cap_cmim`` on the 5 nm grid. A wider shunt
therefore gets a smaller coil.

The committed sizing is searched on the drawn terms from an earlier sizing,
so ``tests/test_switch.py`` also runs the search once from the planned
terms of section 2 with no start. It holds the first link coil within 10 %
of 4 × 7 Ω / (2π · 39 GHz), which is 114.3 pH, the two planned leads to
Grover's bar worked by hand (12.76 and 7.35 pH), and the lines and leads
that the record writes to those of its network. Run on the code of commit
0f071a4, this search used all 200 evaluations and ended on a link coil of
90.8 pH with 0.91 dB of least margin.


4. Sizes
========

The sizes of the run are given in the table below. The bounding row is the
one whose margin falls most when the size moves one finger the worse way.

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 12 12 40

   * - Device
     - W (µm)
     - Fingers
     - R_G (Ω)
     - R_B (Ω)
     - Bound by
   * - tx_series
     - 34
     - 17
     - 10000
     - 10000
     - off_tx, ss 125 °C 41 GHz (0.60 dB a finger)
   * - tx_shunt
     - 102
     - 51
     - 5760
     - 10000
     - return_loss_tx, ss 125 °C 41 GHz (0.25 dB)
   * - rx_series
     - 38
     - 19
     - 10000
     - 10000
     - isolation_tx, ss 125 °C 41 GHz (0.51 dB)
   * - rx_shunt1
     - 94
     - 47
     - 6240
     - 10000
     - return_loss_rx, ss 125 °C 41 GHz (0.18 dB)
   * - rx_shunt2
     - 142
     - 71
     - 4140
     - 10000
     - return_loss_rx, ss 125 °C 41 GHz (0.23 dB)

The resonators, the link coil and the lines of the same run are given
below. Every resonator is tuned to 39.00 GHz with the planned terms, and
resonates near 48 to 49 GHz on the schematic, which holds none of them.

.. list-table::
   :header-rows: 1
   :widths: 24 36 40

   * - Element
     - Geometry
     - Value
   * - resonator_tx_shunt
     - d 67.59 µm, 1 turn, cap 1.875 µm square
     - 189.2 pH, 5.57 fF
   * - resonator_rx_shunt1
     - d 71.59 µm, 1 turn, cap 1.82 µm square
     - 202.7 pH, 5.26 fF
   * - resonator_rx_shunt2
     - d 52.59 µm, 1 turn, cap 2.1 µm square
     - 140.1 pH, 6.95 fF
   * - link coil
     - d 36.59 µm, 1 turn
     - 90.8 pH
   * - ANT line
     - 240 µm
     - 197.8 pH, 22.7 fF
   * - TX line
     - 220 µm
     - 177.5 pH, 20.8 fF
   * - RX line
     - 100 µm
     - 65.2 pH, 9.5 fF

The lines are long because, with the junction and node capacitances, they
form low-pass sections that match the ports. In the probe runs of section 2
a search with sized lines of up to 150 µm reached 0.62 dB.


5. Rows
=======

The worst point of each row with the planned terms is given below. The
least margin is 0.91 dB, so the search never reached the 1 dB at which it
turns to isolation, and the 200 evaluations were used up. Searches of more
than 1,400 evaluations from three starts, run as probes of this change, did
not pass 0.94 dB.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 28

   * - Row
     - Limit (dB)
     - Worst (dB)
     - Margin (dB)
     - At
   * - insertion_loss_tx
     - at most 3.0
     - 2.088
     - 0.912
     - ss 125 °C, 37 GHz
   * - insertion_loss_rx
     - at most 3.5
     - 2.514
     - 0.986
     - ss 125 °C, 41 GHz
   * - isolation_tx
     - at least 25
     - 42.06
     - 17.06
     - ss 125 °C, 41 GHz
   * - return_loss_tx
     - at least 10
     - 12.06
     - 2.06
     - ss 125 °C, 41 GHz
   * - return_loss_rx
     - at least 10
     - 11.62
     - 1.62
     - ss 125 °C, 41 GHz
   * - off_tx (derived)
     - at least 23
     - 24.54
     - 1.54
     - ss 125 °C, 41 GHz
   * - off_rx (derived)
     - at least 23
     - 37.14
     - 14.14
     - ss 125 °C, 41 GHz


The schematic holds none of the planned terms, and its resonators sit at
48 to 49 GHz. The signoff run of the sizing change judged the sparam
testbench on the schematic at the nine points with the results below.
Retuned to the bare schematic, the same widths would give 2.86 dB and
11.23 dB on the receive rows in the tool, so the two misses come from the
resonators' tuning for the layout.

.. list-table::
   :header-rows: 1
   :widths: 30 18 18 34

   * - Row
     - Worst (dB)
     - At
     - Status
   * - insertion_loss_tx
     - 2.916
     - ss 125 °C
     - met
   * - insertion_loss_rx
     - 4.279
     - ss 125 °C
     - missed
   * - isolation_tx
     - 50.06
     - ss 125 °C
     - met
   * - return_loss_tx
     - 11.44
     - ss 125 °C
     - met
   * - return_loss_rx
     - 6.252
     - ff −40 °C
     - missed


6. Gate and body resistors
==========================

Each resistor must be large against the reactance of the capacitance it
feeds at 39 GHz, so that the gate and the well follow the channel and
P1dB holds, and small enough that its time constant stays within 1 ns, a
tenth of the switching row. The tool takes, for each device, the largest
value that keeps the time constant within 1 ns at every point, and no more
than 10 kΩ, the value with which the devices were fitted. It fails when
that value is below ten times the reactance.

The gate capacitance comes from the fit (``cgate_on`` and ``cgate_off``,
at the G port at 1 MHz). Over the nine points of the fit.toml written in this
change the on slope lies from 1.499
to 1.690 fF/µm and the off slope from 0.871 to 0.950 fF/µm, both greatest
at ff and −40 °C. The body has no port, so its capacitance is estimated by
the sum of the fitted terminal capacitances to ground through the well,
which is a lower bound of the well's junction capacitance. The body
resistor is therefore 10 kΩ on every device, with time constants of 0.18
to 0.68 ns by that estimate, which is stated as an assumption.

.. list-table::
   :header-rows: 1
   :widths: 16 14 16 18 36

   * - Device
     - R_G (Ω)
     - τ_G (ns)
     - 10/(ωC_off) (Ω)
     - Set by
   * - tx_series
     - 10000
     - 0.587
     - 1324
     - the fit's 10 kΩ
   * - tx_shunt
     - 5760
     - 1.000
     - 453
     - τ at ff −40 °C
   * - rx_series
     - 10000
     - 0.655
     - 1190
     - the fit's 10 kΩ
   * - rx_shunt1
     - 6240
     - 0.999
     - 491
     - τ at ff −40 °C
   * - rx_shunt2
     - 4140
     - 0.999
     - 327
     - τ at ff −40 °C

The inverter's output resistance is left out of the time constant.


7. Fault margins
================

The same design with the planted faults of the specification gives the
worst points below, from the tool with the planned terms.

.. list-table::
   :header-rows: 1
   :widths: 36 22 16 26

   * - Fault
     - Row
     - Worst (dB)
     - At
   * - both receive shunt widths halved
     - isolation_tx (25)
     - 33.95
     - ss 125 °C, 41 GHz
   * - first receive shunt's ground opened
     - isolation_tx (25)
     - 23.13
     - ss −40 °C, 41 GHz
   * - transmit series width cut to a third
     - insertion_loss_tx (3.0)
     - 4.91
     - ss 125 °C, 37 GHz

The halved shunts leave 8.95 dB of margin on the isolation row, so the row
cannot catch that fault (design review, finding 7). The other two faults
fail their rows.


8. Tool against ngspice
=======================

``tests/test_switch_ngspice.py`` runs the sparam testbench on the
schematic under ngspice at all nine points, with a fit made afresh by the
code under test, and holds the tool with its layout terms set to zero to
it within 0.5 dB at every frequency for both insertion losses and
isolation. A second test runs the same bench on a copy of the switch with
every planned term of section 2 as a lumped element
(``tests/cases/switch/layout_terms.spice``) at tt and 27 °C, against the
tool with those terms. The largest differences of a run of the tests'
code in this change are given below.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Comparison
     - Insertion loss TX
     - Insertion loss RX
     - Isolation
   * - schematic, worst of nine points
     - 0.032 dB (ff 125 °C)
     - 0.029 dB (ss −40 °C)
     - 0.149 dB (ff 125 °C)
   * - with layout terms, tt 27 °C
     - 0.023 dB
     - 0.043 dB
     - 0.017 dB

The layout terms move the typical receive insertion loss from 3.74 to
2.11 dB in the tool, so the second test also shows that they act. The
``swapped_sense`` and ``coff_doubled`` faults make both tests fail.


9. Speed
========

One run of ``bonpole size tr_switch`` against one ngspice run of the
sparam bench at one point (both modes, nine frequencies) was timed as a
whole process in this change, five counted runs each after a warm-up. The
search of 200 evaluations at nine points stands for 1,800 such ngspice
runs.
The medians of the run, in core-seconds, are given below.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Process
     - Core-seconds
     - Wall seconds
   * - ``bonpole size tr_switch``
     - 5.07
     - 4.30
   * - one ngspice sparam run
     - 0.168
     - 0.169

The median ratio of the pairs was 29.5, so the 1,800 ngspice runs of the
same search would take about 61 times as long as the tool (about 300
core-seconds), before any fit. The tool's run includes the 13 evaluations
of its record and the writing of ``sizing.toml``.


10. Sizing on the drawn network
===============================

The committed sizing is the one that ``make resize`` settled on the drawn
network of the document Sizing method, section 4 (run 7 of
``designs/tr_switch/resize.toml``). Its last pass sized the switch in 81
evaluations of the whole table. The sizes are given in the table below,
with the row whose margin falls most when the size moves one finger the
worse way.

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 12 12 40

   * - Device
     - W (µm)
     - Fingers
     - R_G (Ω)
     - R_B (Ω)
     - Bound by
   * - tx_series
     - 40
     - 20
     - 10000
     - 10000
     - off_tx, ss 125 °C 41 GHz (0.35 dB a finger)
   * - tx_shunt
     - 64
     - 32
     - 9140
     - 10000
     - off_tx, ss 125 °C 41 GHz (0.19 dB)
   * - rx_series
     - 34
     - 17
     - 10000
     - 10000
     - isolation_tx, ss 125 °C 41 GHz (0.55 dB)
   * - rx_shunt1
     - 16
     - 8
     - 10000
     - 10000
     - isolation_tx, ss 125 °C 41 GHz (0.72 dB)
   * - rx_shunt2
     - 118
     - 59
     - 4980
     - 10000
     - isolation_tx, ss 125 °C 41 GHz (0.11 dB)

The tanks are chosen on the grid of resonance targets, with the node floor
of the document Sizing method, section 4. The transmit tank and the first
receive tank, on a two-turn coil, sit four steps up, and the second receive
tank one step up. The TX node as a whole comes to 38.4 GHz, and the two
receive nodes to 35.4 and 35.6 GHz. The table below gives each tank with the
resonance of its device, tank and own wiring (the tank rule holds it at 38.2
GHz or above) and of its whole node, both at tt and 27 °C.

.. list-table::
   :header-rows: 1
   :widths: 22 30 16 16 16

   * - Resonator
     - Geometry
     - Target, GHz
     - Tank, GHz
     - Node, GHz
   * - resonator_tx_shunt
     - d 68.59 µm, 1 turn, 192.6 pH, cap 1.79 µm (5.09 fF)
     - 42.3
     - 42.27
     - 38.40
   * - resonator_rx_shunt1
     - d 41.1 µm, 2 turns, 349.0 pH, cap 1.82 µm (5.26 fF)
     - 42.3
     - 42.34
     - 35.36
   * - resonator_rx_shunt2
     - d 58.59 µm, 1 turn, 159.5 pH, cap 2.055 µm (6.66 fF)
     - 39.3
     - 39.29
     - 35.62

The link coil is d 19.59 µm with one turn (43.3 pH). The worst point of
every row in the tool, and on the full extraction at all nine points
(``bonpole resize-check`` at the end of run 7), is given below.

.. list-table::
   :header-rows: 1
   :widths: 22 14 12 18 14 20

   * - Row
     - Limit (dB)
     - Tool (dB)
     - Tool's point
     - Extracted (dB)
     - Extracted point
   * - insertion_loss_tx
     - at most 3.0
     - 2.662
     - ss 125 °C 41 GHz
     - 2.780
     - ss 125 °C
   * - insertion_loss_rx
     - at most 3.5
     - 3.152
     - ss 125 °C 37 GHz
     - 3.297
     - ss 125 °C
   * - isolation_tx
     - at least 25
     - 38.011
     - ss 125 °C 41 GHz
     - 37.992
     - ss 125 °C
   * - return_loss_tx
     - at least 10
     - 13.278
     - ss 125 °C 41 GHz
     - 13.463
     - ss 125 °C
   * - return_loss_rx
     - at least 10
     - 10.660
     - ss 125 °C 41 GHz
     - 10.922
     - ss 125 °C
   * - off_tx (derived)
     - at least 23
     - 24.011
     - ss 125 °C 41 GHz
     - 23.739
     - ss 125 °C
   * - off_rx (derived)
     - at least 23
     - 32.075
     - ss 125 °C 41 GHz
     - 31.850
     - ss 125 °C

The least margin after extraction is 0.203 dB, on insertion_loss_rx at ss
and 125 °C. In the tool the least margin is 0.338 dB, on insertion_loss_tx.
