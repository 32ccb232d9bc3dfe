.. ============================================================================
.. switch_benches.rst    large-signal and control benches of the switch
.. ============================================================================

==============
Switch benches
==============

The switch is judged after extraction by four benches. Each runs as a
``command`` bench of ``signoff/tr_switch.toml`` on signoff's copy of the
extracted netlist, into which ``bonpole/lines.py`` puts the inductance of
every drawn line, lead and ground strap. signoff gives the models, corner,
temperature and supply of each of the nine points and takes the printed
figures. The sparam bench is described in the document Sizing method; this
document covers the other three.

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
     - Both TXEN edges with a 39 GHz carrier on each arm's own path.
     - ``benches/switching/switching.spice``, ``benches/switching/envelope.py``

Every deck starts each body at 0 V, takes the operating point as the sparam
bench does and prints no figure when a body sits more than 50 mV from 0 V.
The waveform figures are computed in ``bonpole/waveform.py``. The fundamental
of each carrier cycle is read from the simulator's own time points through
a cubic interpolation, because a linear one reads a carrier held at 8 points
a cycle 0.35 dB low.


1. Input P1dB
=============

The source is a 39 GHz carrier behind 50 Ω whose available power rises from
0 dBm at 4 dB/ns to 16 dBm. ANT and RX are loaded by 50 Ω. For each cycle the
available power comes from the fundamental of the open-circuit source
voltage and the output power from the fundamental at ANT. The small-signal
gain is the mean of cycles 5 to 12 of the ramp, and ``ip1db_dbm`` is the available power,
interpolated between cycles, where the gain first lies 1 dB below it. No
figure is printed when the ramp ends first.

The table below gives the figures of ``signoff run --only spec`` of the
change that built the bench, which ramped to 20 dBm. Runs of the 16 dBm ramp
at tt 27 °C and ff −40 °C gave the same figures to the fourth decimal.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - −40 °C, dBm
     - 27 °C, dBm
     - 125 °C, dBm
     - Small-signal gain, dB
   * - tt
     - 12.41
     - 11.89
     - 11.16
     - −2.19 to −2.70
   * - ss
     - 12.03
     - 11.32
     - 10.39
     - −2.60 to −3.14
   * - ff
     - 12.06
     - 11.55
     - 10.90
     - −2.02 to −2.53

The row's 8 dBm is met at every point, with 2.39 dB left at ss and 125 °C.

Two other estimates were made at tt and 27 °C, outside ``make test``:

- ``benches/p1db/fixed.py`` runs 4 ns carriers of fixed level
  (``benches/p1db/fixed.spice``) at 0, 9, 10, 11, 12 and 13 dBm and reads
  the fundamental over the last ns, which must hold within 0.02 dB of the
  ns before. Its run of this change (21.8 core-minutes) gave a gain of
  −2.299 dB at 0 dBm that fell by 0.78 dB at 11 dBm and by 1.06 dB at
  12 dBm, so P1dB lies at 11.78 dBm, 0.10 dB below the ramp's 11.89 dBm.
  The ramp is therefore slow enough for the gates and bodies, which a
  probe ramp showed pumping down to about −0.3 V near the 1 dB point.
- By hand, the gate of the off transmit shunt follows half of its drain
  swing, so the device conducts once half the swing at TX reaches its
  threshold. The threshold of one 2 µm finger at tt and 27 °C is 0.451 V (an
  operating point of the kit's ``sg13_lv_nmos`` at 50 mV, not of the fit
  decks), so the onset lies at a TX amplitude of 0.90 V, or 9.1 dBm of
  available power on a matched 50 Ω node. The hand figure is an onset and
  leaves out the body's pumping, so it lies 2.8 dB below the ramp's 1 dB
  point.

A run of the bench costs 2.9 to 3.6 core-minutes (172 and 197 s at tt 27 °C
and ff −40 °C in the runs of the 16 dBm ramp, and 215 s at tt 27 °C in a
later run beside CI on the same machine), against a share of 1 core-minute,
which is a listed miss.
A transient of the extracted switch takes about 40 ms for each time point,
mostly in factoring its 9502 equations, and the steps shorten as the devices
start to conduct.


2. Static control current
=========================

One switch sits in transmit mode and one in receive mode, each with its own
VDD and TXEN sources. ``i_static_ua`` is the larger of the two states' sums
of the current that VDD and TXEN deliver, each taken either way round. The
stretch row of 1 µA is met at every point (``signoff run --only spec`` of the
change that built the bench). The largest current is 0.143 µA at ff and
125 °C in transmit mode, and the least 0.0008 µA at ss and −40 °C.
``tests/test_control.py`` holds the printed figures to the raw branch
currents at two points and checks that the leakage at 125 °C is more than
three times that at −40 °C.


3. Switching time
=================

Two switches share one TXEN. The transmit arm is driven at TX and watched at
ANT, and the receive arm is driven at ANT and watched at RX, each at −10 dBm
available. TXEN starts low at the operating point, rises at 0.5 ns and falls
15 ns later, and the run ends 15 ns after the falling edge. For each edge and
arm the time runs from TXEN crossing half its swing to the envelope reaching
90 % of its settled value (turning on) or 10 % of its value before the edge
(turning off). The envelope is settled when it holds within 1 % over the last
ns of the window, and the off envelope must also lie below 10 %. No figure is
printed when an envelope does not settle, and ``t_switch_ns`` is the worst of
the four.

The bench is written and tested on waveforms of known time constants
(``tests/test_rf_benches.py``), but signoff does not yet run it. Its 31 ns
transient of two switches cost 11.9 core-minutes at tt and 27 °C (712 s),
against a share of 1.5, so nine points would take more than the whole of
``make test``'s budget.

That one run, outside signoff, gave the times in the table below.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Arm
     - TXEN rising, ns
     - TXEN falling, ns
   * - transmit (TX to ANT)
     - 1.41 (on)
     - 1.03 (off)
   * - receive (ANT to RX)
     - 0.94 (off)
     - 1.59 (on)

The worst, 1.59 ns, is the receive arm turning on, far inside the row's
10 ns. By hand, its series device's gate charges through the 10 kΩ
``rhigh`` into the fitted gate capacitance with the time constant of
0.722 ns that ``sizing.toml`` records (at ff and −40 °C), and a first-order
edge reaches 90 % after 2.3 time constants, 1.66 ns.
