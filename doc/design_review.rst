.. ============================================================================
.. design_review.rst    faults found in the plan and their tests
.. ============================================================================

=============
Design review
=============

This review holds the faults found in the plan of bonpole before any design
work, across both blocks and against the specification and the locked
tables. Each row gives the failing case with its figures, the fix carried
into the plan and the test or run that covers it. Severity is critical where
the block or tool could not meet the specification as planned, and major
where a row, check or test could not work as planned.


1. First review of the plan
===========================

The nine faults of the plan's design review are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The isolated p-wells settle at −6 to −9 V in the default ngspice
       operating point, with the well diode in breakdown. A 60 µm transmit
       path then reads 3.58 dB of insertion loss against 1.40 dB with the
       bodies held at 0 V (tt, 27 °C), and 7.06 dB against 1.92 dB at ss and
       125 °C. Eight of nine points are affected, so insertion_loss_tx fails
       on a circuit that meets it and the fit inherits the error.
     - critical
     - Body nets are labelled. Every deck and the fit set each body to 0 V
       with ``.nodeset``, print the body voltages, and print no figure when
       one is more than 50 mV from 0 V (the plan, section 4.2).
     - ``tests/test_body_nodeset.py`` runs a deck of the 60 µm switch device
       cell at tt and 27 °C once without and once with the nodeset. It holds
       the free body below −1 V and the nodeset body within 50 mV of 0 V.
       The two decks of that test (``tests/cases/body_nodeset``), run through
       ``bonpole.ngspice`` while the test was written, gave −7.96 V for the
       free body of the 60 µm cell and 0.08 µV for the held one. The
       device fit sets every body of its deck with ``.nodeset`` and stops
       when one is more than 50 mV from 0 V (``tests/test_fit.py`` holds
       49.9 mV as passing and ±50.1 mV as failing). The ngspice
       cross-check decks of ``tests/test_crosscheck.py`` hold every body
       within 50 mV too. The benches are not yet built.
   * - 2
     - The fit treats a device as Ron or Coff alone, but the isolated well
       puts about 13 fF from each terminal of a 60 µm device to ground. The
       tool then misses ngspice by 0.40 dB of insertion loss and 4.2 dB of
       isolation at tt and 27 °C, and a shunt resonator tuned to the fitted
       12.6 fF sees 25.8 fF.
     - major
     - Each device is a pi section fitted inside its isolbox, with the series
       part from −Y12 and the terminal parts from Y11 + Y12, on and off.
       Resonators are tuned to the Y11 of the shunt device (the plan,
       sections 3.2 to 3.4).
     - ``bonpole fit`` fits the pi section at 16, 48 and 96 µm in every
       corner and temperature. ``tests/test_crosscheck.py`` compares it
       with ngspice ``.sp`` runs of the drawn 20 and 60 µm cells at tt and
       27 °C, on and off, and of one receive stage (60 µm series device,
       20 µm grounded shunt device) in both states. The limits are 5 % on
       Ron, Coff and each terminal capacitance and 0.5 dB on \|S21\| from
       37 to 41 GHz. In the run of the device fit change the largest
       errors were 0.51 % (drain terminal capacitance of the 60 µm cell,
       off) and 0.020 dB (the isolating stage). The whole switch is
       compared when it is sized.
       The example resonator is tuned to the fitted Y11 of the off 60 µm
       device, 25.78 fF at tt and 27 °C (``designs/tr_switch/tuning.toml``),
       and resonates across the device's schematic at 38.98 GHz in the
       resonance study that ``make`` runs (``designs/tr_switch/resonance.toml``).
   * - 3
     - The switching row times turn-off to 10 % of the on-state envelope.
       With a 20 µm transmit shunt the transmit arm still passes 17.5 % when
       off at ss and 125 °C, and the receive arm is similar. The bench finds
       no crossing and switching_time fails at every point. The bench also
       watched the turn-off of the transmit arm at the wrong port.
     - critical
     - Two derived rows join the sizing. Each arm, when off, passes at least
       23 dB less on its own path than when on. The bench measures each arm
       on its own path on both TXEN edges and reports the worst of four (the
       plan, sections 3.4 and 6).
     - ``bonpole size`` holds both derived rows at all nine points. In
       ``designs/tr_switch/sizing.toml`` off_tx is 24.54 dB at ss, 125 °C
       and 41 GHz (1.54 dB of margin) and off_rx 37.14 dB.
       ``tests/test_switch.py`` holds the tool's rows to a missed limit
       and its worst point to unequal values in both orders. The sparam
       testbench prints off_tx_db and off_rx_db, which after extraction
       keep 25.06 and 43.40 dB at ss and 125 °C. The switching bench watches
       each arm on its own path across both edges (``benches/switching``,
       ``tests/test_rf_benches.py``), and signoff does not yet run it (row
       35).
   * - 4
     - Sizes reached the layout and extraction, but the schematic only
       through a hand run of ``bonpole annotate``. A sizing fault then gives
       a layout that does not match its schematic, signoff refuses the
       extraction with an error, and rx_shunt_half and tx_series_cut can
       never be caught. Ordinary resizing breaks CI in the same way.
     - major
     - ``make`` annotates copies of the schematics under ``build/`` before
       netlisting, from the same size files that the layout generator reads
       (the plan, section 1).
     - ``make`` writes the sized copies of every device, resonator and the
       top under ``build/xschem`` from ``designs/tr_switch/sizing.toml``
       before netlisting. ``tests/test_annotate_top.py`` holds the netlist of
       the whole switch to ``sizing.toml`` device by device, and
       ``tests/test_switch.py`` holds the committed ``sizing.toml`` to a
       fresh run of ``bonpole size``. The ``tx_series_cut`` entry patches
       ``sizing.toml``, builds with ``make`` and must fail
       ``spec:insertion_loss_tx``; signoff plants it on every run, and the
       faulted switch is annotated, drawn and extracted in the copy. The
       rx_shunt_half entry is not planted yet.
   * - 5
     - signoff takes the project's own extraction only when it matches the
       schematic and otherwise stops with an error, which is no catch. The
       layout open that fails LVS therefore can never fail the isolation row
       through signoff.
     - major
     - The isolation half of the via fault is judged by the smallest own
       check. It runs the sparam deck under ngspice on the faulted extraction
       at ss and 125 °C and fails below 25 dB. A ``tool:`` pending row records
       the reason (the plan, section 7.2).
     - The shunt_via_open_isolation fault, whose command ``make isolation``
       extracts the layout as drawn and runs the sparam deck at ss and
       125 °C (``benches/sparam/isolation.py``, ``tests/test_isolation.py``).
       With the open the switch keeps 27.17 dB, so the fault is not caught
       and stands in ``signoff/pending`` with a ``tool:`` reason and that
       figure.
   * - 6
     - One via removed from a ground strap opens nothing. A strap needs tens
       of vias per level against a shunt device of 5 to 11 Ω, and one via
       fewer moves isolation by about 0.03 dB while LVS still matches. A
       single-via strap would cost 3 to 6 dB of isolation and weaken the
       design for the sake of the fault.
     - major
     - The open is the whole via array at one level of the source strap of
       the first receive shunt. The transmit shunt is off in transmit mode
       and cannot show in the isolation row (the plan, section 7.2).
     - The ``shunt_via_open_lvs`` fault. Each shunt's source bus reaches
       its TopMetal1 ground strap only through a Via4 and a TopVia1 array,
       and the patch leaves out the TopVia1 array of ``XRH1``. ``make
       lvs-deck`` then reports ``XRH1_M1`` and the VSS net unmatched (a run
       of this change on a copy); signoff plants it on every run.
   * - 7
     - Halving both receive shunts costs 5 to 11 dB of isolation. Of 396
       random designs that meet every binding row, all 350 that reach 35 dB
       keep at least 26.4 dB with the fault planted, so rx_shunt_half cannot
       fail the 25 dB row of a design that meets the stretch row. An
       unbounded isolation objective made this worse (49 dB).
     - major
     - Isolation is raised no further than 36 dB and the rest goes to
       insertion loss. The halved-shunt isolation is recorded in
       ``sizing.toml``. The spec-row entry stays as a listed miss with its
       figure where it is not caught, and the own datasheet isolation check
       catches the halving as rx_shunt_half_datasheet. The release conflict
       belongs to the owner of the specification (the plan, sections 3.4
       and 7.2).
     - The rx_shunt_half entry of the switch faults. With the shunts cut
       to 19 and 37 fingers the extracted switch keeps 39.87 dB at ss and
       125 °C (``signoff run --only spec`` on a copy with the patch), so
       the row does not catch it and it stands in ``signoff/pending`` with
       that figure. The datasheet entry is not yet built.
   * - 8
     - signoff fails a pending row under which nothing fails, also under a
       check that has nothing to judge. Copying the locked list whole gave
       SIGNOFF FAIL at the first landing, on the lef, rebuilt and eleven
       faults rows.
     - major
     - A row of the block's own keys stands only while its check runs and
       fails under it, and is added with its entry. Unbuilt parts stand as
       ``unbuilt:`` rows (the plan, section 7.1).
     - CI of the first step. ``signoff/pending`` holds only rows whose checks
       run and fail, and ``unbuilt:`` rows, and CI prints it on every run.
       The ``.ci/run`` of that step on a clean clone ended in SIGNOFF OPEN.
   * - 9
     - The time budget scaled the wrong way. The per-run times of the plan
       give 9 × (0.5 + 3 + 5) = 76.5 core-minutes of switch benches. With
       the extraction and three rebuilding faults this is about 110
       core-minutes before the bandgap, or 55 minutes on 2 cores.
     - critical
     - The budget is counted in core-minutes with a cap of 90. Each run has
       its share (p1db 1, switching 1.5 and sparam 0.3 core-minutes), and a
       run pinned to 2 cores confirms the total at every third step (the
       plan, section 11).
     - Each closing note reports the core-minutes of ``make test`` and the
       part that its step added, with a ``.ci/run`` pinned to 2 cores. In
       that run of commit cf762b0 on a clean clone, ``make test`` took
       59.73 core-minutes and 2298 s. A p1db run on the reduced extraction
       takes 64 to 87 core-seconds and a switching run 132 to 168, both
       past their shares (row 35).


2. Second review of the plan
============================

A second review of the plan found the three cases in the table below, and
their numbering continues from the first.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - The startup bench takes the settled value from the end of the same
       10 µs VDD ramp. A reference stuck at zero current ends at its stuck
       value, so settle_us comes out tiny and the row passes. The output row
       has only a 0.8 V maximum and passes it too.
     - critical
     - The settled value comes from a separate operating point started in
       the conducting state. The bench prints no figure when the final VREF
       of the ramp differs from it by more than 1 %. A planted fault removes
       the start-up branch.
     - The bandgap benches, not yet built. The rule is carried in the
       pending row of the bandgap benches.
   * - 11
     - The RC extraction leaves out the inductance of the RF lines, the
       inductor leads and the shunt ground paths. At 39 GHz, 20 pH is
       j4.9 Ω against a 7 Ω shunt, so each receive shunt stage loses about
       1.7 dB of isolation (about 3.4 dB for the two). Leads of 20 pH move
       a 100 pH resonator from 39 GHz to about 35.6 GHz. No simulated
       netlist holds these, so every row still passes.
     - critical
     - The inductance of every RF line, lead and ground path is computed
       from its drawn dimensions and included in the sizing and in the
       netlists that the benches simulate. It is stated as an assumption, as
       the inductor model is (the plan, section 4.3).
     - The sizing holds every RF line, the link coil's lead, each ground
       strap and the resonator leads as planned inductances (the document
       Switch sizing, section 2). ``tests/test_switch_ngspice.py`` holds
       the tool with them to the sparam testbench with the same terms as
       lumped elements at tt and 27 °C within 0.5 dB (0.043 dB in a run of
       its code). The whole switch is now drawn
       and extracted, its generator writes every drawn line, lead and strap
       into ``build/extract/tr_switch.lines.toml`` (``tests/test_tr_switch_layout.py``
       holds the antenna line to Grover's expression by hand and to the
       drawn line), and the sparam bench simulates the extraction with them
       (row 15, and the document Switch layout). The resonator cell's generator writes its lead pairs, and the
       resonance study of ``make`` gives their effect by Grover's
       expressions: 19.4 pH in the inductor's branch and 1.3 pH in series
       with the tank move the extracted example across the 60 µm device
       from 36.19 GHz to an estimated 35.08 GHz (row 24).
   * - 12
     - At −40 °C Vbe is about 0.8 V. With both branches at 0.5 V the pnps
       are off and each branch is R2 alone, so the amplifier sees no
       difference and its offset decides. The current is already about 40 %
       of its final value, so a start-up that senses VREF or the mirror
       current can let go and leave VREF near 40 % of its value on a die
       with an adverse offset.
     - critical
     - The start-up is released only once the pnps conduct, sensed apart
       from the R2 current. The startup bench also runs at −40 °C with the
       worst mismatch offset of the amplifier in both signs.
     - The bandgap core and the bandgap benches, not yet built. The rule is
       carried in the pending rows of both.

Cases 10 and 12 are critical because start-up is the binding row of the
reference, and either fault lets it pass a reference that has not started.
Case 11 is critical because a signed-off isolation can be about 3.4 dB
optimistic against the 25 dB binding row, which is more than the 1 dB margin
that the sizing guarantees on a binding row. The resonators also move below
the 37 to 41 GHz band.


3. Found while building
=======================

The cases below were found while the switch device cells were drawn and
judged. Both concern the isolated well, so they stand for every switch
device to come.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - signoff 1.6c reads no ``isolbox`` in a schematic. Its lvs check stops
       with "XD1 uses isolbox, which is neither a defined subcircuit nor a
       device of the kit", so no cell with an isolated well can pass. Left
       out of the schematic, the isolbox is dropped from the layout too and
       the cell passes unjudged, which would also lose the well capacitance
       from every simulation.
     - major
     - The isolbox stays in the schematic. The lvs row stays open with a
       ``tool:`` reason, and ``extract/deck_lvs.py`` runs the kit's KLayout
       LVS deck in its place on every isolated cell.
     - ``make lvs-deck`` in ``make test``, and ``tests/test_deck_lvs.py``
       (a changed width and a missing gate label must fail).
   * - 14
     - The kit's KLayout LVS deck never joins nBuLay to the NWell ring. The
       isolbox PCell covers its ring with Recog.diode, which keeps the ring's
       n+ from being a tap, and nBuLay connects only to the isolbox's own
       terminal. The VDD port is then reported missing on a correctly tied
       cell, and an untied ring would look the same.
     - major
     - ``extract/deck_lvs.py`` accepts the supply as the one port the deck
       may miss, and checks on the drawn layers that every isolbox ring has
       contacts from its n+ to the Metal1 that carries the VDD label.
     - ``tests/test_deck_lvs.py`` (a cell with no VDD label must fail).


4. Found in the own extraction
==============================

The cases below were found while the switch device cells were extracted by
KLayout-PEX. Rows 15 to 18 are in section 6.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - kpex puts a port on the first device terminal of its net unless the
       label lies in a pin shape. The 60 µm cell with thin Metal2 buses and
       no pin boxes read 34.07 Ω port to port against 11.11 Ω for its
       schematic (tt, 27 °C, 1 mA, body at 0 V, in a probe run of the
       extraction change), because the port current passed one finger's
       contacts and its single Via1 on each side.
     - critical
     - The generator draws a pin box under every port label, D and S across
       the whole end of their bus. The extraction refuses a netlist in which
       a port of a wired net is a device terminal.
     - ``tests/test_pex.py`` (a port on a device terminal fails for D, S
       and VSS; the drawn 20 µm cell extracts). ``make`` extracts both
       cells.
   * - 20
     - kpex writes each finger as a one-finger device, and the kit's model
       divides the outer fringe capacitance by ng. A 60 µm device between
       50 Ω ports (gate and bulk grounded, tt, 27 °C, 39 GHz) isolates
       40.4 dB instead of 46.0 dB and loses 3.80 dB on instead of 3.15 dB.
       In the switch cell, with the wiring capacitors removed, the isolation
       fell from 10.6 dB to 8.1 dB. Both are probe runs of the extraction
       change. Every extracted row would be judged on a device that is not
       drawn.
     - critical
     - Each finger is written as a share of its drawn device (total width,
       ng, m = 1/ng) on its own nodes, with ``pre_layout=0`` (the
       extraction document, section 3).
     - ``tests/test_pex.py``: three shares simulate within 1 µdB of the
       drawn device on and off, and one-finger devices do not.
   * - 21
     - Thin Metal2 buses of 0.5 µm and one Via1 a finger added 4.07 Ω to
       the 11.11 Ω Ron of the 60 µm cell (tt, 27 °C). The extracted cell
       lost 1.360 dB on between 50 Ω ports against 1.022 dB for its
       schematic.
     - critical
     - Stacked Metal1 to Metal4 buses 3 µm wide with via arrays over their
       whole length, Metal1 strips straight into the buses, a poly-only
       gate strap. 0.955 Ω (8.6 %) remains, of which about 0.4 Ω is the
       strips' contacts.
     - ``designs/tr_switch/extraction.toml`` from ``make``, and
       ``tests/test_bus_resistance.py`` (hand calculation within 20 %).
   * - 22
     - kpex's deck never joins the isolbox's NWell ring to VDD (as in row
       14). The ring is a node held by about 2 fF of capacitors alone, and
       ngspice found the operating point of the extracted 60 µm cell only
       by a transient step, which moved its resistance by 0.16 Ω (a probe
       run of the extraction change, on the thin-bus cell).
     - minor
     - The wiring decks put 1 TΩ from every node to ground, and a run whose
       operating point came from a transient step gives no figure. The
       ring's capacitance still goes to a floating node, not to VDD.
     - ``tests/test_wiring.py`` (a net held by capacitors alone, and the
       transient step refused).


5. Found with the resonator
===========================

The cases below were found while the resonator cell was drawn, extracted and
simulated, and while the substrate ring check was written.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - The example resonator is tuned to the schematic fit of the 60 µm
       device and resonates across it at 38.98 GHz on the schematics, but at
       36.19 GHz once both cells are extracted (tt, 27 °C). The extracted
       device cell holds 32.77 fF at its drain against 25.80 fF for its
       schematic, and the resonator's own wiring adds 1.79 fF at P. The
       receive shunt stages would sit off tune by 7 % and lose isolation.
     - critical
     - None in the resonator change, where the example is tuned to the fit
       as asked. The sizing of the whole switch tunes each resonator
       against the device's extra drain capacitance and the resonator's
       wiring of the extracted cells, scaled by width, and the drawn leads.
       Each sized resonator lies at 39.00 GHz with those terms and at 48
       to 49 GHz on the schematic. The check after extraction waits for
       the whole switch.
     - ``designs/tr_switch/resonance.toml`` from ``make``.
       ``tests/test_resonance.py`` holds each simulation to the closed form
       with the extracted wiring within 0.5 %.
   * - 24
     - The current-sheet model covers the octagon alone. The inductor2
       PCell's own lead pair runs 30 µm inside its marker, where the RC
       extraction takes no metal, and gives 16.7 pH by Grover's
       expressions, 5.6 % of the example's 300 pH. With the drawn leads to
       the capacitor the inductor's branch holds 19.4 pH more than modelled.
     - major
     - The generator writes every lead pair of the cell with its length,
       width, spacing and metal, and the resonance study gives their effect
       beside the extracted resonance. The lines file of the whole switch
       must carry them into the simulated netlists (the plan, section 4.6).
     - ``designs/tr_switch/resonance.toml`` (the closed form with the leads),
       ``tests/test_resonator_layout.py`` (the coil lead measured on the
       drawn layout).
   * - 25
     - kpex 0.6.12 cannot extract a cell that holds an inductor2 in RC mode.
       Its technology file knows no inductor pin layer and no inductor
       device, and its resistance extraction stops on the crossing's
       TopVia2, which joins nothing because the kit's deck takes no metal
       inside the marker as wire. Without blackbox mode the cap_cmim becomes
       parasitic capacitance and the netlist no longer matches the
       schematic.
     - major
     - ``extract/pex.py`` adds the pin layer and the device model to a copy
       of kpex's technology file in the run folder, gives kpex a copy of the
       layout without the TopVia2 cuts inside inductor markers, and runs
       kpex with blackbox devices. The inductor's terminals stay on the bare
       port nodes, which moves them along about 10 µm of 3 µm TopMetal1
       leads (about 0.02 Ω).
     - ``tests/test_pex_inductor.py``, and ``PASS pex`` for
       ``resonator_w60`` in ``signoff run``.
   * - 26
     - The first substrate ring check passed one ring drawn around two
       switch devices, while the plan asks for a ring of each shunt
       device's own (section 4.5).
     - minor
     - A ring counts for a device only when its hole holds no other
       device.
     - ``tests/test_substrate_rings.py`` (one ring around two devices
       fails, own rings inside a shared ring pass).


6. Review of the first change
=============================

The plan was changed after the first landing and read once more against
the requirements and the whole plan. Its four findings are given in the
table below. They were entered with the sizing of the whole switch.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - signoff refuses an own extraction that holds an element other than a
       kit device, a resistor or a capacitor, so inductances written into
       the extraction stop ``pex`` and every switch row on every landing.
     - critical
     - The extraction stays R and C. The inductances go into a lines file
       beside it, each on the device terminal whose current it carries, and
       the switch benches become ``command`` benches that insert them into
       a copy of the signoff netlist (the plan, sections 4.6 and 6).
     - The sparam bench is a ``command`` bench (``benches/sparam/extracted.py``
       with ``bonpole/lines.py``) on the own extraction of the whole switch
       and ``build/extract/tr_switch.lines.toml``. ``tests/test_lines.py``
       holds the insertion on small cases (k pieces of one terminal take
       k inductors of k·L; an inserted 50 pH in a one-resistor case gives the
       impedance R + jωL of the hand value in ngspice).
       ``tests/test_sparam_extracted.py`` holds every listed inductance in
       the simulated copy and compares the isolation that the receive
       ground inductances cost in ngspice on the extraction with the tool's
       figure for them: at tt and 27 °C, leaving out the two receive
       ground straps and the two receive N straps raised isolation from
       52.145 to 52.367 dB, 0.222 dB, against 0.287 dB in the tool (a run of
       the test's code after the inductor terminal change; 0.262 dB
       before it). The test asks for at least half of
       the tool's rise as well as the 0.5 dB bar, because the rise is small
       enough that a copy without the inductances would meet 0.5 dB alone.
       The two sides are not taken alike: the tool has one ground term for
       all three shunts and sets it to zero, while the copy keeps the
       transmit shunt's ground and also leaves out the receive N straps,
       which the tool holds in no term of its own. On the sizing closed
       against the drawn switch both comparisons fail and stand as listed
       misses: leaving the four inductances out lowered isolation at tt and
       27 °C by 0.480 dB (56.090 to 55.611 dB), where the tool raises it by
       0.320 dB on its planned terms and by 1.04 dB on its drawn terms, like
       for like with the copy. The copy still holds every listed inductance
       (the first test), but the rise that should show them is not yet
       understood.
   * - 16
     - ``shunt_via_open_lvs`` can never be caught by signoff's lvs, which
       already fails on every isolated cell, and a fault counts only when it
       turns a passing item into a failing one.
     - major
     - The fault's command is ``make lvs-deck`` on the faulted build, which
       must report the mismatch on the source net of the first receive
       shunt (the plan, section 7.2).
     - The ``shunt_via_open_lvs`` entry of ``signoff/tr_switch.toml``: its
       command is ``make lvs-deck`` on the faulted build and it must print
       the unmatched ``XRH1_M1``; signoff plants it on every run.
   * - 17
     - The amplifier offset cannot be put into signoff's netlist, which
       renumbers the extracted devices. Put into the nominal start-up row,
       a 1.35 mV offset moves the end of the ramp 1 % from the operating
       point taken without it, so a good reference prints no figure and
       ``bandgap_no_startup`` can no longer be caught.
     - major
     - An own row ``startup_offset`` runs a ``command`` bench at −40 °C with
       ±3σ of the input pair's offset, and the nominal row stays free of
       offset (the plan, section 6).
     - The bandgap benches, not yet built. The rule is carried in their
       pending row.
   * - 18
     - The comparison of the tool with ngspice on the schematic fails for a
       correct tool once the network holds line, lead and ground
       inductance, which the schematic does not. 20 pH in each receive
       shunt ground lowers isolation by 1.5 to 2.4 dB at tt, and
       ``swapped_sense`` and ``coff_doubled`` would be lost with the
       comparison.
     - major
     - The schematic comparison sets the layout terms of the network to
       zero, and the layout terms are checked apart against the same bench
       with them as lumped elements (the plan, section 8).
     - ``tests/test_switch_ngspice.py``: the tool without layout terms
       against the sparam testbench on the schematic at all nine points
       (largest difference 0.149 dB of isolation at ff and 125 °C), and
       with them against ``tests/cases/switch/layout_terms.spice`` at tt
       and 27 °C (0.043 dB), both from runs of the tests' code. Both
       ``swapped_sense`` and ``coff_doubled`` run this file, and each
       fails it on a copy.


7. Found in the sizing of the whole switch
==========================================

The cases below were found while the whole switch was sized. Their
numbers follow the 31 findings of the plan's reviews.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 32
     - With the plan's example ground path of 40 µm (19.7 pH) in each shunt,
       the best of 400 random designs held its least row by 0.04 dB at ss
       and 125 °C, and the search by 0.13 dB with a 20 µm strap, both with
       the lines fixed at 50 and 40 µm (probe runs of the sizing change).
       The transmit arm cannot pass 23 dB less when off while its shunt
       sees several ohms of ground reactance.
     - critical
     - Ground straps are planned at 20 µm (7.4 pH), and the three RF lines
       are sized with the devices, with their substrate capacitance. The
       least margin is then 0.91 dB.
     - ``designs/tr_switch/sizing.toml`` and the document Switch sizing,
       section 2. The layout must draw the straps and lines as planned,
       which the closure against the drawn switch will hold.
   * - 33
     - The sizing tunes each resonator with the extracted wiring and the
       drawn leads, which the schematic does not hold, so on the schematic
       the resonators sit at 48 to 49 GHz. The schematic then misses
       insertion_loss_rx (4.28 dB at ss and 125 °C) and return_loss_rx
       (6.25 dB at ff and −40 °C). Retuned to the bare schematic, the
       same widths give 2.86 dB and 11.23 dB in the tool (a probe run of
       the sizing change), so the detuning alone causes the misses.
     - major
     - None in the schematic, which is tuned for the layout on purpose and
       where no ideal element may stay. The missed schematic rows stand in
       ``signoff/pending`` with their figures. After extraction the
       resonators must lie within 2 % of 39 GHz (the plan, section 3.4).
     - ``signoff run`` (the ROW/schematic items), and
       ``tests/test_switch_ngspice.py`` for the tool with the terms.


8. Review of the second change
==============================

The plan was changed again and read once more (the plan's design review,
section 5, and the plan, sections 3.4, 4.3 and 10). Its five findings are
given in the table below. Row 31 was entered with the drawing of the whole
switch, rows 27 to 30 with the first part of the sizing closed against it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 27
     - A loop that stops on a one-step move can commit a sizing that
       ``bonpole size`` does not give again from its own layout, such as a
       31/32-finger alternation.
     - major
     - Settling means reproduction: ``bonpole size`` starts from the
       committed sizing on the committed ``parasitics.toml`` and moves a
       finger count or the link coil only for more than 0.05 dB of
       objective; ``make resize`` stops when a pass moves nothing and
       records each pass in ``designs/tr_switch/resize.toml``.
     - ``tests/test_switch.py`` (the committed sizing from a fresh
       ``bonpole size`` on the committed parasitics),
       ``tests/test_parasitics.py`` (the committed parasitics within 5 % of
       CI's own extraction), ``tests/test_resize.py``.
   * - 28
     - A stop rule of one ``cap_cmim`` grid step never settles.
     - major
     - A shunt that keeps its fingers keeps its coil, and keeps its cap side
       while its resonance on the drawn terms lies within 0.2 % of 39 GHz;
       otherwise the cap is tuned again on the same coil. The drawn plate
       capacitance of the cap is not scaled with a new side: it stays in the
       node's wiring capacitance as extracted.
     - ``make resize`` (``resize.toml``); the scaling of the plate is not
       built. The resonance of each shunt node after extraction is
       simulated and misses the 2 % (row 34).
   * - 29
     - One drawn coil of 300 pH cannot tune a shunt wider than about 69 µm.
     - major
     - The search chooses each resonator's coil with its Ctune (the largest
       coil that leaves a drawable cap), and on the drawn terms against its
       own node.
     - ``tests/test_switch.py`` (a tank for shunts of 20 to 140 µm tuned to
       39 GHz); the committed sizing's coils.
   * - 30
     - The drain-to-source coupling of the wiring was missing from the drawn
       terms.
     - major
     - ``parasitics.toml`` holds it for each series device (2.9 and 3.2 fF in
       the first measurement), and the drawn network puts it across the
       device.
     - ``tests/test_parasitics.py`` (the coupling across the device against
       the hand value, and the reader on a small extraction). After
       extraction off_tx keeps 25.06 dB at ss and 125 °C; the switching
       bench is written and not yet run by signoff (row 35).
   * - 31
     - A step that drew the switch and planted ``shunt_via_open_isolation``
       at once would give that fault a command that needs the extraction
       and lines file, which signoff first runs on a clean copy. Without
       both it fails there, so the entry could only stand as a failing row.
     - major
     - The drawing and extraction land together with ``spacing_cut`` and
       ``shunt_via_open_lvs``; the isolation half of the via open comes with
       the sizing closure.
     - Layout half: the ``spacing_cut`` and ``shunt_via_open_lvs`` entries of
       ``signoff/tr_switch.toml``, each caught in ``signoff run`` (faults,
       7 of 7 in the run of that change). Isolation half: the
       ``shunt_via_open_isolation`` entry of the sizing closure, not caught
       at 27.17 dB (row 5).



9. Found in the resonance after extraction
==========================================

The case below was found when each shunt node of the extracted switch was
simulated at tt and 27 °C (``bonpole resonance``, the run of the sizing
closure). Its number follows row 33.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 34
     - After extraction the three shunt nodes resonate at 35.92, 35.29 and
       35.00 GHz, 7.9 to 10.3 % below 39 GHz, against the 2 % of the
       sizing closure. The sizing tunes each node without the capacitance
       of its RF lines (13.3, 16.0 and 17.6 fF), which its own network and
       the extracted bench both hold. With that capacitance at the node the
       tool gives 35.98, 35.52 and 36.30 GHz.
     - major
     - None adopted. Three attempts were run. Tuned against the whole line
       capacitance, the search met no design (insertion_loss_rx 3.956 dB,
       return_loss_rx 9.08 dB). With the lines also lumped as the bench
       lumps them, it met none either (return_loss_rx 9.64 dB). Tuned
       against half of it, the pi section's share, ``make resize`` settled
       in three passes and the nodes came to −4.2, −5.7 and −7.5 %, but
       insertion_loss_tx failed after extraction (3.036 dB at ss and
       125 °C). The committed sizing, which meets every row, is kept.
     - ``tests/test_resonance_top.py`` (the extracted nodes against the
       tool with the line capacitance, within 5 %; the 2 % case as a
       listed miss); ``signoff/pending``.


10. Found in the large-signal benches
=====================================

The case below was found when the p1db and switching benches first ran on
the extracted switch. Its number follows row 34.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 35
     - A transient of the extracted switch takes about 40 ms for each time
       point (9502 equations, 265 000 nonzeros after fill-in, 3.4 Newton
       iterations a point with KLU), and a 39 GHz carrier needs 8 points a
       cycle or more, so one switch costs about 17 core-seconds for each ns.
       The p1db ramp then costs 2.9 to 3.6 core-minutes against 1, and the
       switching bench, two switches for 31 ns, 11.9 against 1.5 (tt and
       27 °C). Nine switching runs would take some 107 core-minutes, more
       than the cap of ``make test``.
     - critical
     - The extraction of the switch ends with kpex's TICER reduction
       (rows 36 and 40), and the switching bench drives one switch for
       24 ns, timed against the ac envelope of each state (row 39). On the
       reduced netlist a p1db run costs 64 to 87 core-seconds and a
       switching run 132 to 168, both still over their shares of 60 and
       120, which is a listed miss.
     - signoff's spec check of both rows at nine points; the document
       Switch benches, sections 1, 3 and 4.


11. Review of the third change
=============================

The plan was changed to reduce the extraction, to drive one switch in the
switching bench, to fit the device with and without the model's own layout
estimate, and to return each isolbox through the drawn VDD wiring (the
plan's design review, section 6). Rows 36, 37, 39 and 40 are entered with
the reduction and the switching bench, and row 38 goes with the drawn
network of the tool, entered with it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 36
     - TICER removes the wire nodes of the RF nets and of VSS that
       ``bonpole parasitics`` takes as the reference of its side
       resistances, so on the reduced netlist the reference set is empty,
       the 5 % staleness test fails and ``make resize`` stops in its first
       pass.
     - critical
     - The full netlist is kept as ``build/extract/tr_switch_full.spice``
       and read by ``bonpole parasitics``, the staleness test, ``make
       resize``, ``bonpole resonance`` and the inductor terminal test.
       Only signoff's ``extracted`` and the benches take the reduced one.
     - ``tests/test_parasitics.py`` and ``tests/test_pex_coils.py`` on the
       full netlist in ``make test``; on the reduced one ``bonpole
       parasitics`` refuses the ground ties of the reduction, as the first
       unit run of the change showed.
   * - 37
     - Full-netlist p1db and switching runs inside ``make test`` would cost
       8 to 11 core-minutes, and the two-instance comparison 3 to 12 more,
       so the total would pass its cap.
     - major
     - Only the sparam bench runs on both netlists in ``make test``. The
       P1dB and switching comparisons were run once outside CI with
       ``bonpole bench``, and the one-instance against the two-instance
       bench once with a script that was not kept.
     - ``tests/test_reduction.py``; the document Switch benches,
       section 4, with the commands and figures.
   * - 38
     - A VDD node per ring had nothing to join. The fit tied every ring to
       one ideal VDD and returned a two-port whose well return sat in the
       terminal capacitances, so the 2.5 to 2.9 dB that the VDD wiring
       moves the isolation at ss and 125 °C stayed out of the tool, which
       gave 5.0 to 6.0 dB less isolation than the extraction.
     - major
     - The device is fitted at ``pre_layout=0`` with its ring as a port
       (section 13, row 47, made it five ports). ``bonpole parasitics``
       reduces the extracted VDD wiring to a resistance from each ring to
       the pin and between each pair of rings, and each ring port joins a
       VDD node of its own.
     - ``tests/test_tool_extracted.py`` (isolation within 1 dB at nine
       points), ``tests/test_drawn_fit.py`` (the fit against an ngspice
       ``.sp`` run), ``tests/test_parasitics.py`` (a ring network worked
       by hand) and ``tests/test_switch_drawn.py``.
   * - 39
     - The settle rule on a state's own envelope failed designs that meet
       the row. A turn-on with a 90 % time of 8 ns moved 1.2 % over its
       last ns, a turn-off with τ of 1.6 ns or more never settled to 1 %
       of an envelope 25 dB down, and an edge at 0.5 ns left no carrier
       before it.
     - major
     - The carrier runs 2 ns before the first edge. The settled envelope of
       each state is taken from an ac analysis of that state, which agreed
       with the transient within 0.77 % at tt and 27 °C, so each edge is
       followed for 11 ns. The rule of 1 % of the on-state envelope now
       judges the transient before the first edge against the ac figure.
     - ``tests/test_waveform.py`` and ``tests/test_rf_benches.py`` (turn-on
       at 9.9 and 10.1 ns, both edge orders, missing and garbled waveforms
       and ac files); signoff's switching_time at nine points. The
       transient rule of 15 ns, kept as an option, passes a 10.1 ns turn-on
       as 8.8 ns, a listed miss.
   * - 40
     - TICER drops the loss of the AC current in the resistors that it
       eliminates, so the reduced netlist errs towards less loss, and a
       two-sided test of 0.01 dB would let a full transmit loss up to about
       3.01 dB pass from a reduced figure under 3.0 dB.
     - minor
     - The same test holds the full netlist's two insertion losses to their
       rows at ss and 125 °C.
     - ``tests/test_reduction.py`` (full 2.9822 and 3.3832 dB against
       reduced 2.9788 and 3.3795 dB in the build of commit 84010f0).


12. Review of the tank rule
===========================

A what-if on the extracted switch showed that a shunt node resonating at
39 GHz is no design rule for this switch (the plan's design review,
section 7). The plan first made each tank a free variable of the search,
and the review of that change found the five faults below, which are
entered with the drawn network of the tool.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 41
     - The tank trade (0.06 to 0.16 dB of loss) is smaller than the tool's
       error on the losses (0.06 to 0.24 dB low), so the tool could rank
       tanks wrongly and a settled resize could fail a loss row that is
       met today.
     - critical
     - ``make resize`` ends with ``bonpole resize-check``, the sparam bench
       on the full extraction at ss and 125 °C, which refuses a settled
       sizing that misses a row. The tool's change in both losses for a
       change of tank was compared once with the extraction's.
     - ``tests/test_resize.py`` (rows just past and inside each limit);
       the resize record; the document Sizing method, section 4.
   * - 42
     - A node resonance held to the tool's own prediction fails a right
       tool and passes a wrong one when the prediction and the bench place
       the lines differently (36.30 against 35.00 GHz at RX).
     - major
     - The tool reads each node as the bench reads it, with the lines,
       the resonator leads, the couplings and the drive in place, at tt
       27 °C and at ss 125 °C. The loss comparison at nine points is the
       check of the network against the layout.
     - ``tests/test_tool_extracted.py`` (each node within 2 % at both
       points, and every figure at nine points).
   * - 43
     - Nothing bounded how far a tank may be left under its device, so the
       search could enlarge the receive coils and leave 7 to 10 fF of each
       receive device untuned, and the case of a node within 2 % of
       39 GHz would have been dropped.
     - major
     - Each device with its tank and own wiring, the RF lines left out,
       must resonate at 38.2 GHz or above. Each tank is chosen at a target
       of a grid from 38.3 GHz up, 0.1 GHz over the bound, and a target that
       would tune the whole node past 39 GHz is held to the one below. The
       39 GHz case stays in as a listed miss.
     - ``tests/test_tool_extracted.py`` (tank at or above 38.2 GHz) and
       ``tests/test_resonance_top.py`` (the listed case, with its figures
       at both points).
   * - 44
     - The inductor Q carries the loss margins. Q = 10 gave 3.087 and
       3.706 dB of transmit and receive loss on the committed sizing at ss
       and 125 °C, both past their rows.
     - major
     - ``bonpole resize-check`` runs the full extraction with the model at
       Q = 10 and Q = 20 as well and records their figures with the pass.
       A Q that misses a row is recorded, not refused, and stands in the
       crossings row of ``signoff/pending``.
     - the resize record; ``tests/test_resize.py`` (the model at Q = 10
       against a hand calculation of its series resistance).
   * - 45
     - Searching every coil parameter and Ctune raised the evaluations
       needed to confirm a stop to about 177 of 200, the search returned
       silently at its cap, and one Ctune step moved a row by 0.005 dB,
       far under the 0.05 dB a move needs.
     - major
     - Each tank moves on the grid of resonance targets, 1 GHz apart, and
       Ctune is derived from the target. ``bonpole size`` records whether
       its search stopped, and ``make resize`` refuses a pass whose search
       used up its evaluations.
     - ``tests/test_resize.py`` (a search that did not stop is refused and
       recorded).


13. Review of the drawn network
===============================

Three more causes of the gap between the tool and the extraction were
found while the drawn network was built (rows 46 to 48). Each was traced by
comparing the susceptance of a shunt node in the tool with the resonance
bench's reading at 30 to 50 GHz, fitted as an inductance and a capacitance.
The device fit changed from three ports to five (drain, source, ring, body
and gate). One reviewer then read the change against the plan and its
requirements, ran the tool and the sparam bench at the nine points, and
reported ten faults (rows 49 to 58), which were checked against the code
and the data.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 46
     - The lines file's insertion puts each resonator's P lead, port leads
       and N strap on both of the pins that its terminal reaches, the
       coil's and the cap's, at twice their inductance. The tank's own
       loop then carries four times those leads, about 95 pH beside coils
       of 115 to 183 pH, where the drawn cell joins coil and cap before
       them. The bench's nodes read 13 % more inductance at RX than the
       tool's physical placement (a probe of the resonance bench at 30 to
       50 GHz on the extraction built at commit f987898, not kept).
     - major
     - The tool places the leads as the bench does, so it predicts what
       signoff simulates. The insertion is not changed in this step, and
       the physical placement is a listed miss.
     - ``tests/test_lines.py`` (each resonator lead inserted once, which
       holds since row 59).
   * - 47
     - The RF nets' wiring to each device's body and gate (4.3 to 9.5 fF
       per device and net) counted as capacitance to ground. Those nodes
       sit behind 10 kΩ and follow the device: taking the wiring out of
       the extraction moved the node by 45 % of it for the series devices
       and 65 % for the shunts, and the tool's TX and rx_mid nodes held
       about 8 fF too much (probes of the same bench on the extraction
       built at commit f987898, not kept).
     - major
     - The device fit exposes body and gate as ports, ``bonpole
       parasitics`` writes the wiring to each, and the network places it
       there.
     - ``tests/test_drawn_fit.py`` (15 branches against a five-port
       ngspice run), ``tests/test_parasitics.py`` and
       ``tests/test_tool_extracted.py``.
   * - 48
     - The tool read a node with its feeding lines cut and nothing driven,
       while the bench drives ANT and reads the lines' current. The 3.2 and
       3.5 fF from TX and rx_mid to ANT then loaded the node in the tool,
       but hardly in the bench, where the conducting series device holds
       ANT near the node's voltage.
     - minor
     - The tool reads each node as the bench does: ANT driven through
       50 Ω, TX and RX loaded, the feeding lines' current over the node's
       voltage.
     - ``tests/test_tool_extracted.py`` (each node within 2 % at both
       points).
   * - 49
     - The tank rule names no point. Held at tt and 27 °C, where every tank
       is tuned, the receive shunt at RX sits at 38.31 GHz; with the cap
       corner its tank falls to 37.57 GHz at ss and 125 °C.
     - minor
     - The rule is held at the tuning point, tt and 27 °C, and the spread
       over the nine points (37.57 to 42.79 GHz over the three tanks) is
       stated in the document Sizing method, section 5.
     - ``tests/test_tool_extracted.py`` (each tank at tt and 27 °C).
   * - 50
     - The case that held each whole node within 2 % of 39 GHz was left only
       as an xfail test, out of ``signoff/pending``.
     - major
     - The case is back in the sizing row of ``signoff/pending`` with its
       figures, and the xfail stays as the listed miss.
     - ``signoff/pending``; ``tests/test_resonance_top.py``.
   * - 51
     - The derived rows were not compared with the extraction, and the tool
       reads off_tx 0.31 to 0.33 dB high at the nine points (24.004 against
       23.672 dB at ss and 125 °C), on the row that sizes both transmit
       devices.
     - minor
     - off_tx and off_rx join the nine-point comparison with a bar of 1 dB.
     - ``tests/test_tool_extracted.py``.
   * - 52
     - Every device kept the fit's 10 kΩ gate resistor, though the first and
       second receive shunts are sized at 7.51 and 3.92 kΩ.
     - minor
     - The gate branch's conductance is scaled to the sized resistor. It
       moved the receive loss by 0.008 dB and no size.
     - ``tests/test_switch.py`` (the committed sizing reproduced).
   * - 53
     - The terminal wiring per µm that moves a net's capacitance with a
       device's width was taken against the ``pre_layout=1`` device
       (0.116 fF/µm), not the fit that the drawn network uses.
     - minor
     - It is taken against the five-port fit, 0.183 fF/µm. No size moved.
     - ``tests/test_switch.py`` (the committed sizing reproduced).
   * - 54
     - ``sizing.toml`` said that the line capacitance left out for the tank
       rule comes from ``parasitics.toml``, which holds none.
     - minor
     - The record says it is the inductor model's estimate on the drawn
       length and width.
     - the committed ``sizing.toml``.
   * - 55
     - Three checks could not fail: the body check of the five-port fit
       reads a node held by its own port source, the committed
       ``fit_drawn.toml`` was compared with the file that ``make`` had just
       written, and no test tied the resize record to the committed
       sizing.
     - minor
     - The committed file is also read from the commit and compared with a
       fresh fit, and a test holds the last pass of the record, settled
       and clean on the full extraction, to the committed sizing. The body
       check is left as it is and named as a miss.
     - ``tests/test_drawn_fit.py`` and ``tests/test_resize.py``.
   * - 56
     - A ``parasitics.toml`` without its ring links read, and the tool then
       returned each ring to the pin alone.
     - minor
     - The file holds the count of its links, and a file whose links
       differ from it is refused.
     - ``tests/test_parasitics.py``.
   * - 57
     - Figures in the documents disagreed with the code or named no run.
     - minor
     - Each was corrected or given its run.
     - the documents Sizing method and Switch sizing; ``signoff/pending``.
   * - 58
     - The tool copies the bench's lead placement of row 46, so its node
       agreement is with the bench, and the tank-change comparison shares
       the coil and cap models on both sides.
     - minor
     - None in this step; row 46 stays a listed miss, and the comparison is
       stated as a check of the network around the tank.
     - ``tests/test_lines.py``, which holds since row 59.


14. Review of the lead placement
================================

The row below covers the placement of the resonator leads.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 59
     - Each resonator's P lead, port leads and N strap sat in its tank
       loop. As drawn, signoff gave c9e5b34 il_rx 4.047 and rl_rx 9.168 dB.
     - critical
     - Leads placed as drawn, switch resized, nodes within 10 %.
     - ``tests/test_tank_loops.py``, ``tests/test_cut_tank.py``


15. Review of the stated conditions
===================================

The row below covers the conditions that the switch figures rest on.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 60
     - No document said that the figures hold VDD to VSS at 39 GHz at the
       pin and take metal at nominal resistance at 125 °C.
     - major
     - Both conditions stated; neither simulated.
     - Switch layout, section 1; Extraction, section 1; Resonator, section 1
