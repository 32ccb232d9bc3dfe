.. ============================================================================
.. switch_benches.rst    large-signal and control benches of the switch
.. ============================================================================

==============
Switch benches
==============

The switch is judged after extraction by four benches. Each runs as a
``command`` bench of ``signoff/tr_switch.toml`` on signoff's copy of the
reduced extraction (the document Extraction, section 7), into which
``bonpole/lines.py`` puts the inductance of every drawn line, lead and
ground strap. signoff gives the models, corner, temperature and supply of
each of the nine points and takes the printed figures. The sparam bench is
described in the document Sizing method; this document covers the other
three.

The benches are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 14 16 40 30

   * - Bench
     - Figure
     - Method
     - Source
   * - p1db
     - ``ip1db_dbm``
     - One transient at 39 GHz in transmit mode with a ramp of available
       power at TX. The fundamental at ANT is taken cycle by cycle.
     - ``benches/p1db/p1db.spice``, ``benches/p1db/ramp.py``
   * - control
     - ``i_static_ua``
     - Operating point of one switch in each control state with its RF
       ports on 50 Ω.
     - ``benches/control/control.sch``
   * - switching
     - ``t_switch_ns``
     - One switch driven at ANT and watched at TX and RX across both TXEN
       edges, each state's envelope taken from an ac analysis.
     - ``benches/switching/switching.spice``,
       ``benches/switching/envelope.py``

Every deck starts each body at 0 V, takes the operating point as the sparam
bench does and prints no figure when a body sits more than 50 mV from 0 V.
The waveform figures are computed in ``bonpole/waveform.py``.

``bonpole bench`` runs any of these commands outside signoff, on a netlist
and at a point of the project's choice, with the environment that signoff
would give. The comparisons of section 4 were made with it.


1. Input P1dB
=============

The source is a 39 GHz carrier behind 50 Ω whose available power rises from
0 dBm at 4 dB/ns to 16 dBm. ANT and RX are loaded by 50 Ω. For each cycle the
available power comes from the fundamental of the open-circuit source
voltage and the output power from the fundamental at ANT, both read through
a cubic interpolation of the simulator's own time points, because a linear
one reads a carrier held at 8 points a cycle 0.35 dB low. The small-signal
gain is the mean of cycles 5 to 12 of the ramp, and ``ip1db_dbm`` is the
available power, interpolated between cycles, where the gain first lies
1 dB below it. No figure is printed when the ramp ends first.

The table below gives the figures of ``signoff run`` on the build of commit
c406bbb.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - −40 °C, dBm
     - 27 °C, dBm
     - 125 °C, dBm
     - Small-signal gain, dB
   * - tt
     - 12.49
     - 11.98
     - 11.27
     - −2.06 to −2.52
   * - ss
     - 12.11
     - 11.42
     - 10.52
     - −2.43 to −2.92
   * - ff
     - 12.15
     - 11.67
     - 11.05
     - −1.91 to −2.38

The row's 8 dBm is met at every point, with 2.52 dB left at ss and 125 °C.
On the full extraction the same point gave 10.53 dBm (section 4).

Two other estimates were made at tt and 27 °C, outside ``make test``:

- ``benches/p1db/fixed.py`` runs 4 ns carriers of fixed level
  (``benches/p1db/fixed.spice``) at 0, 9, 10, 11, 12 and 13 dBm and reads
  the fundamental over the last ns, which must hold within 0.02 dB of the
  ns before. Its run on the full extraction of the build of commit c406bbb
  (16.2 core-minutes) gave a gain of −2.151 dB at 0 dBm that fell by
  0.77 dB at 11 dBm and by 1.03 dB at 12 dBm, so P1dB lies at 11.87 dBm,
  0.11 dB below the ramp's 11.98 dBm. The ramp is therefore slow enough for
  the gates and bodies, which a probe ramp on an earlier build showed
  pumping down to about −0.3 V near the 1 dB point.
- By hand, the gate of the off transmit shunt follows half of its drain
  swing, so the device conducts once half the swing at TX reaches its
  threshold. ``benches/p1db/threshold.py`` reads that threshold from the
  operating point of the fit deck that ``bonpole fit`` writes, with every
  off device at Vgs = Vds = 0 and its body at 0 V. The onset is then the
  available power that puts an amplitude of twice the threshold on a
  matched 50 Ω node.

The thresholds and onsets read from the fit decks of the build of commit
84010f0 are given in the table below, beside the ramp's figures of the build
of commit c406bbb. The fit has not changed since.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Point
     - Threshold, V
     - Onset, dBm
     - Ramp, dBm
   * - tt, 27 °C
     - 0.4515
     - 9.11
     - 11.98
   * - ss, 125 °C
     - 0.4589
     - 9.26
     - 10.52

The onset lies 2.9 dB below the ramp's 1 dB point at tt and 27 °C and
1.3 dB below it at ss and 125 °C. It leaves out the pumping of the body and
gate, and the threshold rises slightly at ss and 125 °C where the ramp's
figure falls, so the hand figure bounds the onset of compression and does
not predict its change between corners.

A run of the ramp on the reduced extraction of the build of commit c406bbb
cost 49 core-seconds at ss and 125 °C with four runs side by side, within
the share of 60 core-seconds, and on the full extraction 164. The other
points were not timed on this build. On an earlier build runs cost 64 to
87 core-seconds, up to 45 % over the share, which stays a listed miss until
every point is timed within it.


2. Static control current
=========================

One switch sits in transmit mode and one in receive mode, each with its own
VDD and TXEN sources. ``i_static_ua`` is the larger of the two states' sums
of the current that VDD and TXEN deliver, each taken either way round. The
stretch row of 1 µA is met at every point (``signoff run`` on the build of
commit c406bbb). The largest current is 0.106 µA at ff and 125 °C in
transmit mode, and the least 0.0005 µA at ss and −40 °C. ``tests/test_control.py``
holds the printed figures to the raw branch currents at two points, within
the six digits that ngspice echoes, and checks that the leakage at 125 °C is
more than three times that at −40 °C.


3. Switching time
=================

One switch is driven at ANT from 50 Ω with −10 dBm available at 39 GHz, and
TX and RX are loaded by 50 Ω. The switch is passive and reciprocal at that
level, so ANT to TX gives the transmit arm and ANT to RX the receive arm.
TXEN starts low at the operating point and rises 2 ns after the carrier
starts. It falls 11 ns later, and the run ends 11 ns after that.

Before the transient the deck takes the operating point of each TXEN state,
checks the bodies in each, and runs an ac analysis at 39 GHz with the same
drive. The magnitudes at TX and RX are the settled envelopes of the two
arms in each state. TXEN's source is a single PWL source whose dc value is
raised for the transmit-mode op. With a second source in series for that op,
gmin stepping failed at tt and −40 °C and ngspice's transient op did not
end within 1200 s (``signoff run`` at commit 84010f0), so that form must not
come back.

The envelope of each carrier cycle is a least-squares fit of offset and
fundamental to the simulator's own points in the cycle, which is exact for
a clean carrier. Each time runs from TXEN crossing half its swing until the
arm's envelope reaches 90 % (turning on) or 10 % (turning off) of its
on-state envelope. ``t_switch_ns`` is the worst of the four times. No figure
is printed when any of the following holds:

- a crossing comes after the next edge or the end of the run,
- an arm's off-state envelope is above 10 % of its on-state envelope,
- over the last ns before the first edge, the transient envelope lies more
  than 1 % of the on-state envelope from the ac figure,
- a body sits more than 50 mV from 0 V after any of the three operating
  points.

The settled envelope was first to be taken from the transient itself, with
each edge followed for 15 ns. ``envelope.py --settled transient`` keeps that
form for comparison. Its settled envelopes agreed with the ac figures within
0.77 % at tt and 27 °C (section 4), so each edge needs only 11 ns, because
a crossing later than 10 ns fails the row anyway. The transient form takes
a state as settled when its last ns moves by at most 1 % of the on-state
envelope against the ns before, which a turn-on with a 90 % time of 10.1 ns
still meets while it reads 8.8 ns. That case is a listed miss in
``tests/test_rf_benches.py``, and the ac form reads it as 10.1 ns.

The maximum step is 1.4 ps, 18.3 points a cycle. Trapezoidal steps read a
carrier near a resonance slightly off, and with a step of 2.8 ps the receive
arm's envelope before the first edge lay 1.07 % from the ac figure at ff and
−40 °C and 1.02 % at ff and 27 °C on the resized switch, past the 1 % rule,
so those points printed no time (``signoff run --only spec`` on the build of
commit c406bbb with the deck of its parent). With 2.0 ps it lay 0.60 % off at
ff and −40 °C, and with 1.4 ps 0.31 % (probes on the same build, not kept). ``signoff run`` on the build of commit
c406bbb gave 0.14 to 0.31 % over the nine points.

The times of ``signoff run`` on the build of commit c406bbb are given in the
table below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - −40 °C, ns
     - 27 °C, ns
     - 125 °C, ns
     - Worst edge
   * - tt
     - 1.34
     - 1.33
     - 1.38
     - receive on
   * - ss
     - 2.15
     - 2.02
     - 1.91
     - transmit on
   * - ff
     - 1.19
     - 1.17
     - 1.22
     - receive on

The worst is 2.15 ns at ss and −40 °C, far inside the row's 10 ns. By hand,
the gate of the receive series device charges through its 10 kΩ ``rhigh``
into the fitted gate capacitance with the time constant of 0.587 ns that
``sizing.toml`` records at ff and −40 °C, and a first-order edge reaches
90 % after 2.3 time constants, 1.35 ns, against 1.19 ns from the bench at
that point for the same edge.

A run costs 154 to 187 core-seconds on the reduced extraction (154 at ff
and −40 °C with three runs side by side and 187 at ss and 125 °C with four,
on the build of commit c406bbb), against a share of 120. The step of 1.4 ps
takes twice the time points of the 2.8 ps step, with which a run cost 132
to 166 core-seconds on an earlier build, and each time point takes a KLU
factorization and a device load for each of its Newton iterations. The
share is missed by up to 56 %, which is a listed miss.


4. Reduced against full extraction
==================================

The P1dB and switching figures of the full and the reduced netlist, and the
one-switch bench against the two-switch bench that it replaced, were run once
outside ``make test``, because a full-netlist run costs 3 to 10 core-minutes.
They must be repeated when the extraction, τ or a bench changes. Each run
of the first table is ``bonpole bench`` on the build of commit c406bbb, for
example::

    build/venv/bin/python -m bonpole bench --netlist build/extract/tr_switch_full.spice \
      --corner ss --temp 125 --folder build/compare/switching_full_ss125 -- \
      build/venv/bin/python benches/switching/envelope.py --deck benches/switching/switching.spice \
      --lines build/extract/tr_switch.lines.toml --schematic build/netlist/tr_switch.spice

with ``benches/p1db/ramp.py --deck benches/p1db/p1db.spice`` in place of
the switching command for P1dB, ``build/extract/tr_switch.spice`` for the
reduced netlist, and ``--settled transient`` for the transient form. The
figures are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure, ss and 125 °C
     - Full
     - Reduced
     - Core-seconds, full and reduced
   * - ``ip1db_dbm``
     - 10.5271
     - 10.5178
     - 164 and 49
   * - small-signal gain, dB
     - −2.9194
     - −2.9167
     -
   * - transmit on, ns
     - 1.9078
     - 1.9077
     - 578 and 187
   * - transmit off, ns
     - 1.3930
     - 1.3933
     -
   * - receive off, ns
     - 1.3541
     - 1.3545
     -
   * - receive on, ns
     - 1.6742
     - 1.6742
     -

The reduction moves P1dB by 0.009 dB and the switching times by at most
0.4 ps. At tt and 27 °C the transient form gave 1.2181, 0.9960, 0.7731 and
1.3300 ns (transmit on, transmit off, receive off, receive on) for
181 core-seconds, and its settled envelopes lay at most 0.24 % of the
on-state envelope from the ac figures, against 1.2202, 0.9959, 0.7736 and
1.3275 ns from the ac form in ``signoff run``.

The two-switch deck of commit 3aaa5c9 drove TX on one switch and ANT on the
other. It was run once on the reduced netlist of that build at tt and
27 °C with a script outside the repository that applied the timing rule of
section 3, with the ac envelopes of the one-switch run by reciprocity, and
the script was not kept, since its deck is gone, so this comparison was not
repeated on the resized switch. It gave 1.4593, 1.0280, 0.9376 and 1.5788 ns
for 278 core-seconds, against 1.4485, 1.0234, 0.9365 and 1.5814 ns from the
one-switch bench. The worst times differ by 2.6 ps.
