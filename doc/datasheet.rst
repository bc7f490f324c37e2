.. ---------------------------------------------------------------------
.. datasheet.rst  gem-drift drift-tube readout channel datasheet
.. ---------------------------------------------------------------------

=====================================
gem-drift drift-tube readout channel
=====================================

1. Description
==============

gem-drift is one readout channel for a drift tube in SKY130 at 1.8 V. A
pair of identical transimpedance preamplifiers, one on the tube and one on
a dummy input, feeds a three-stage fully differential bipolar shaper. Each
shaper stage has its gain set by the ratio of its drain resistor to its
source network and holds its common mode with triode transistor pairs at
about 50 mV VDS. A gain-5 discriminator amplifier and a comparator with
4-bit hysteresis fire on the shaped pulse. The control logic passes the
leading edge to ``out`` with no clocked stage in its path, and counts the
dead time of 12 + 3n periods of the 40 MHz clock.

The charge gain is 6 to 10 mV/fC at the differential shaper output, for
charge at the tube, over 1.62 to 1.98 V and -40 to 105 C. A 20 fC charge
gives a bipolar pulse of 174.5 mV that peaks after 15.6 ns at typical
(``make plots`` at commit ec2adda).

.. code-block:: text

   tube model
       | 470 pF
       in -------> preamp --+
                            +--> shaper --> disc_amp --> comparator --> hit --> ctrl --> out
       in_dummy -> preamp --+    3 stages   gain 5       hysteresis            dead time,
                                 R-C        thr_p, thr_n hyst[3:0]             modes
                                            trim[4:0]
   bias: constant-gm reference with start-up, vcm, distribution voltages

2. Pins
=======

The pins of the channel are listed below. Logic levels are CMOS on the
supply named.

.. list-table::
   :header-rows: 1
   :widths: 14 10 30 46

   * - Pin
     - Direction
     - Level
     - Function
   * - in
     - input
     - analog, biased on chip
     - Signal preamplifier input, AC-coupled to the tube through 470 pF.
       The model bench in the CI run of 6062404 fits its input
       resistance as 78 Ohm at tt below a few MHz, rising to 93 Ohm
       above, and 62 to 119 Ohm over the five corners.
   * - in_dummy
     - input
     - analog, biased on chip
     - Dummy preamplifier input, left with its 2 pF of board capacitance.
   * - thr_p, thr_n
     - input
     - analog, about 0.58 vdd
     - Threshold. The shaper output is compared with thr_p - thr_n, so
       0.58 vdd +/- 30 mV gives the 60 mV used in every test.
   * - hyst[3:0]
     - input
     - CMOS, vdd
     - Hysteresis code, 0.26 to 14.5 mV at the shaper output at typical
       (make plots, section 8).
   * - trim[4:0]
     - input
     - CMOS, vdd
     - Threshold trim, two's complement, -1.33 mV a step at typical
       (make plots, section 8).
   * - clk
     - input
     - CMOS, vddd
     - 40 MHz clock of the dead-time counter.
   * - rst_n
     - input
     - CMOS, vddd
     - Asynchronous reset, active low.
   * - enable
     - input
     - CMOS, vddd
     - Channel enable. Low holds out low and the capture clear.
   * - mode[1:0]
     - input
     - CMOS, vddd
     - Output mode (section 6).
   * - dead[2:0]
     - input
     - CMOS, vddd
     - Dead-time setting n (section 5).
   * - out
     - output
     - CMOS, vddd
     - Channel output.
   * - vdd
     - supply
     - 1.62 to 1.98 V
     - Analog supply.
   * - vddd
     - supply
     - equal to vdd
     - Logic supply.
   * - vss
     - ground
     -
     - Common ground.

3. Operating conditions
=======================

The channel is specified under the conditions below.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Quantity
     - Least
     - Typical
     - Most
     - Unit
   * - Supply vdd, with vddd equal to it
     - 1.62
     - 1.80
     - 1.98
     - V
   * - Die temperature
     - -40
     - 27
     - 105
     - C
   * - Clock frequency
     -
     - 40
     -
     - MHz
   * - Threshold at the shaper output
     -
     - 60
     -
     - mV
   * - Charge at the tube, linear (gain within 10% of its 20 fC value)
     -
     -
     - 112
     - fC

The linear charge comes from the gain curve of ``make plots`` at commit
ec2adda (section 8).

The detector is a 60 pF tube with a far-end termination of 380 Ohm in
series with 470 pF, a 470 pF coupling capacitor to ``in`` and a 1 MOhm
high-voltage feed. Its resistors are held at 27 C at every corner, because
they sit on the chamber. Charge arrives as a current pulse with 1 ns edges.

The five corners of the tables below are tt (1.80 V, 27 C), ss_cold
(1.62 V, -40 C, passives high), ss_hot (1.62 V, 105 C, passives high),
ff_cold (1.98 V, -40 C, passives low) and ff_hot (1.62 V, 105 C, passives
high). Gain, peaking and hysteresis also run at 1.62 and 1.98 V and at
-40 and 105 C at each corner, and a range gives their spread there.

4. Performance
==============

The table below gives every row of the specification and the project's
own rows with their figure at each corner. Every figure comes from
``signoff run signoff/channel.toml`` in the CI run of commit 6062404 on a
clean clone. The source column says what was simulated. "Extracted" means
transistors with the shaper as its extracted layout and the other analog
blocks as their schematics. "Model" means the real-number model fitted at
that corner, and "RTL", "netlist" and "flow" refer to the control logic.

.. list-table::
   :header-rows: 1
   :widths: 24 10 10 10 10 10 10 16

   * - Row (unit)
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - Source
   * - Charge gain at 20 fC (mV/fC)
     - 6 to 10
     - 7.75 to 9.36
     - 8.13 to 9.58
     - 8.13 to 9.58
     - 7.18 to 9.02
     - 7.59 to 9.39
     - extracted
   * - Peaking time (ns)
     - 12 to 20
     - 15.0 to 16.4
     - 17.2 to 18.8
     - 17.2 to 18.8
     - 12.7 to 13.9
     - 17.7 to 19.2
     - extracted
   * - ENC, .noise estimate (e)
     - below 7000
     - 6065
     - 5907
     - **7090**
     - 5267
     - **7448**
     - extracted
   * - Time slew, 20 to 80 fC at 60 mV (ns)
     - below 5
     - 3.23
     - 3.76
     - 4.01
     - 2.54
     - 4.21
     - extracted
   * - Bipolar tail beyond 500 ns after 80 fC (%)
     - below 5
     - 0.57
     - 0.65
     - 0.65
     - 0.37
     - 0.65
     - extracted
   * - 20 fC gain error 2 us after 100 pC (%)
     - below 5
     - 0.008
     - 0.035
     - 0.002
     - 0.005
     - 0.004
     - extracted
   * - Supply power (mW)
     - below 23
     - 14.6
     -
     -
     -
     -
     - extracted
   * - Output pulses for one 20 fC hit
     - 1
     - 1
     -
     -
     -
     -
     - extracted, logic as kit cells
   * - Output width at setting 0 (periods)
     - 12 to 13
     - 12.38
     - 12.31
     - 12.30
     - 12.45
     - 12.28
     - extracted, logic as kit cells
   * - Preamplifier phase margin (deg)
     - above 45
     - 83.7
     - 81.1
     - 87.4
     - 83.0
     - 87.7
     - schematic
   * - Common-mode phase margin (deg)
     - above 45
     - 94.4
     - 94.7
     - 86.9
     - 91.6
     - 93.4
     - schematic with extracted wiring
   * - Bias start-up (us)
     - below 10
     - 3.28
     - 6.23
     - 5.03
     - 1.86
     - 5.29
     - schematic
   * - Model gain error at 20 fC (%)
     - below 5
     - 0.97
     - 0.66
     - 2.06
     - 0.20
     - 1.99
     - model against extracted
   * - Gain, 30 mismatch samples (mV/fC)
     - 6 to 10
     - 8.19 to 9.16
     -
     - 7.68 to 8.55
     -
     - 7.23 to 7.98
     - extracted
   * - Peaking, 30 mismatch samples (ns)
     - 12 to 20
     - 15.2 to 15.9
     -
     - 18.4 to 19.1
     -
     - 18.8 to 19.6
     - extracted
   * - Shaper output offset sigma (mV)
     - below 5
     - **8.2**
     -
     - **8.1**
     -
     - **8.1**
     - extracted
   * - Hysteresis at code 15 (mV)
     - below 20
     - 14.1 to 16.7
     - 13.9 to 16.1
     - 13.9 to 16.1
     - 14.2 to 17.6
     - 15.4 to 17.4
     - schematic
   * - Hysteresis at code 0 (mV)
     - below 1
     - 0.24 to 0.41
     - 0.30 to 0.48
     - 0.30 to 0.48
     - 0.22 to 0.30
     - 0.21 to 0.38
     - schematic
   * - Hysteresis rising from code 0 to 4 to 15
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - schematic
   * - Stage-1 offset sigma, stretch (mV)
     - below 5
     - **6.7**
     -
     - **5.6**
     -
     - **12.1**
     - extracted
   * - ENC at typical, stretch (e)
     - below 6000
     - **6065**
     -
     -
     -
     -
     - extracted
   * - Discriminator offset sigma, stretch (mV)
     - below 4
     - 1.47
     -
     -
     -
     -
     - schematic
   * - Logic bench, failed checks
     - 0
     - 0
     -
     -
     -
     -
     - RTL with the model
   * - Dead-time settings met
     - 8
     - 8
     -
     -
     -
     -
     - RTL with the model
   * - Directed test of ctrl, failed checks
     - 0
     - 0
     -
     -
     -
     -
     - RTL
   * - Second hits after re-arming, failed checks
     - 0
     - 0
     -
     -
     -
     -
     - RTL
   * - Hits after a pulse across re-arming, failed checks
     - 0
     - 0
     -
     -
     -
     -
     - RTL
   * - Unknown outputs after reset
     - 0
     - 0
     -
     -
     -
     -
     - RTL and netlist
   * - Slack at the slow corner, 5% derate (ns)
     - above 0
     - 0.425
     -
     -
     -
     -
     - flow
   * - Slack at the fast corner, 5% derate (ns)
     - above 0
     - 0.173
     -
     -
     -
     -
     - flow
   * - Routing and DRC violations
     - 0
     - 0
     -
     -
     -
     -
     - flow
   * - Timing loops
     - 0
     - 0
     -
     -
     -
     -
     - flow

Figures in bold miss their limit. The binding ones stand in
``signoff/pending``, and the stretch rows gate nothing. The ENC
at ss_hot and ff_hot comes from the preamplifier's input device and the
tube termination, and the output offset from the current mismatch of the
stage-2 and stage-3 loads and sinks. Their attempts are recorded in
``doc/attempts/`` and the design failure notes.

The flow times the slow corner with the ss 100 C 1.60 V Liberty view and
the fast corner with ff -40 C 1.95 V. The release of the capture's reset
is the one asynchronous crossing. Its removal slack, timed with the two
clocks related for the report only, is 0.70 ns at the slow corner and
0.26 ns at the fast one.

The drawn shaper has no DRC error in Magic's rules or the kit's KLayout
deck, matches its LVS netlist and measures 406.4 by 261.1 um with 6.5 pF
of extracted wiring. Alone, its output offset sigma is 9.0 mV at tt.

5. Dead time
============

The dead time runs from the leading edge of ``out`` to re-arming. The
table below gives its window for each setting, the span measured by the
logic bench over 16 hit phases across a whole period, the last nanosecond
before each clock edge included (CI run of commit 6062404), and the hit
efficiency for 20 fC hits at a 400 kHz Poisson rate from ``make rate`` at
commit 4436c79 (``doc/rate.rst``).

.. list-table::
   :header-rows: 1
   :widths: 8 22 30 20 20

   * - n
     - Window (periods)
     - Measured (periods)
     - Efficiency
     - Dead time alone
   * - 0
     - 12 to 13
     - 12.002 to 12.498
     - 0.895
     - 0.896
   * - 1
     - 15 to 16
     - 15.002 to 15.498
     - 0.873
     - 0.873
   * - 2
     - 18 to 19
     - 18.002 to 18.498
     - 0.854
     - 0.853
   * - 3
     - 21 to 22
     - 21.002 to 21.498
     - 0.828
     - 0.828
   * - 4
     - 24 to 25
     - 24.002 to 24.498
     - 0.807
     - 0.807
   * - 5
     - 27 to 28
     - 27.002 to 27.498
     - 0.787
     - 0.788
   * - 6
     - 30 to 31
     - 30.002 to 30.498
     - 0.768
     - 0.769
   * - 7
     - 33 to 34
     - 33.002 to 33.498
     - 0.753
     - 0.753

The dead time is counted from whichever clock edge first sees the
synchronised capture, so it lies between 12 + 3n and 12.5 + 3n periods
plus the fixed path delay. Re-arming needs a new rising edge of hit, so a
discriminator that stays high after an overload does not fire again.

6. Output modes
===============

The modes are selected as below.

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

   * - enable
     - mode[1:0]
     - out
   * - 0
     - any
     - Low. The capture is held clear and the counter is idle.
   * - 1
     - 00
     - High from the leading edge for the dead time.
   * - 1
     - 01
     - Time over threshold of the first pulse. Further pulses within the
       dead time are masked.
   * - 1
     - 10
     - High.
   * - 1
     - 11
     - Low, with the dead-time logic still running.

7. Power by block
=================

The supply power of each block with a quiet input and the clock running is
given below in mW. It comes from ``make plots`` at commit ec2adda (the
blocks deck, an average over 200 ns of a transient, extracted shaper).

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Block
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - bias
     - 0.46
     - 0.27
     - 0.39
     - 0.53
     - 0.37
   * - preamp
     - 4.40
     - 2.45
     - 3.86
     - 4.93
     - 3.62
   * - dummy preamp
     - 4.40
     - 2.45
     - 3.86
     - 4.93
     - 3.62
   * - shaper
     - 2.73
     - 1.49
     - 2.38
     - 3.11
     - 2.26
   * - disc_amp
     - 1.52
     - 0.89
     - 1.34
     - 1.69
     - 1.26
   * - comparator
     - 1.09
     - 0.63
     - 0.90
     - 1.25
     - 0.87
   * - ctrl
     - 0.01
     - 0.01
     - 0.01
     - 0.02
     - 0.01
   * - total
     - 14.60
     - 8.18
     - 12.74
     - 16.47
     - 12.00

8. Typical curves
=================

The curves below are transistor runs on the extracted shaper from
``make plots`` at commit ec2adda, except the time slew, which comes from
the model in ``make rate``. Each PNG is written by the gnuplot script that
its caption names.

.. figure:: shaper_pulse.png

   Differential shaper output for 20 fC at the five corners
   (doc/plots/shaper_pulse.gp). The peak is 151.8 mV at ff_hot and
   180.5 mV at ff_cold.

.. figure:: charge_gain.png

   Peak output and gain against charge at tt (doc/plots/charge_gain.gp).
   The gain is 8.33 mV/fC at 1 fC and 8.73 mV/fC at 20 fC, peaks near
   60 fC and is 10% low at 112 fC. The third stage expands with signal
   before the chain saturates.

.. figure:: rate_slew.png

   Leading-edge delay against charge, channel model at tt
   (doc/plots/rate_slew.gp, make rate). The slew is 8.10 ns from 10 to
   400 fC and 3.04 ns from 20 to 80 fC, against 3.23 ns in the
   transistors.

.. figure:: enc.png

   ENC at each corner, .noise estimate (doc/plots/enc.gp).

.. figure:: hysteresis.png

   Hysteresis against code at tt (doc/plots/hysteresis.gp), 0.26, 4.21 and
   14.46 mV at codes 0, 4 and 15.

.. figure:: trim.png

   Threshold shift against trim code at tt (doc/plots/trim.gp). The step
   is -1.33 mV, and codes 15 and -16 give -17.96 and +23.62 mV.

.. figure:: psrr.png

   Shaper output per volt of supply ripple with the dummy preamplifier in
   place, at tt and ff_hot (doc/plots/psrr.gp).

The supply is not rejected in the shaper's band. The differential output
per volt of ripple between 1 and 30 MHz reaches +11.0 dB at tt (17.4 MHz)
and +24.5 dB at ff_hot (13.8 MHz) in the psrr deck of ``make plots`` at
commit ec2adda. Worked out from these gains, 17 mV of ripple at tt and
3.6 mV at ff_hot would reach the 60 mV threshold by itself. The signal
preamplifier's loop crosses at 22 to 43 MHz and the dummy's at 273 to
380 MHz, so their responses to a supply disturbance in that band differ.
In a scratch AC run of a copy of the psrr deck at ff_hot, not kept, the
signal preamplifier's output moved by -5.1 dB a volt at 14 MHz and the
dummy's by +0.2 dB. The supply of the channel must be filtered to well
below these levels in that band. The worst figure at each corner is given
below.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 14 16

   * - Quantity
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Differential, worst in 1 to 30 MHz (dB)
     - 11.0
     - 10.4
     - 15.4
     - 9.1
     - 24.5
   * - At (MHz)
     - 17.4
     - 14.5
     - 13.8
     - 21.9
     - 13.8
   * - Common mode, worst in band (dB)
     - -6.3
     - -7.1
     - -6.9
     - -5.8
     - -7.4

9. Layout
=========

The shaper is drawn with common-centroid input and triode pairs with
dummies, interdigitated resistor pairs and MIM capacitors split in
matched halves. The other blocks are schematics.

.. figure:: shaper_layout.png

   The drawn shaper, 406.4 by 261.1 um (doc/shaper_layout.py).

10. Model
=========

The real-number model in ``model/`` follows the channel's equations. The
tube network is integrated as three capacitor voltages with the fitted
input impedance of the preamplifier. The preamplifier and the three
shaper stages are each a gain with one zero and two poles, fitted to the
ratio of their small-signal responses in the frontend, with the swing
that each reaches for 2 pC as its limit. The third stage's output grows
as exp(k |u|), with k set from a 40 fC run, because the transistors' gain
rises by 6% from 2 to 40 fC (7.88 to 8.37 mV/fC at ss_hot in scratch runs
of the model bench's frontend deck, not kept). The discriminator fires once the integral of
its overdrive, raised to a fitted power, reaches a fitted area, after a
fitted base delay, and releases at the trip points of the hysteresis
code. The same ``rtl/ctrl.sv`` runs behind it. ``make model CORNER=ss
TEMP=-40`` fits and compares at one corner, and prints both gains and
every parameter.
