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
about 50 mV VDS, and a slow differential servo holds its output offset.
The servo is held while the output is outside a window of about 0.55 V
and for a few microseconds after it, and reset while rst_n is low, so
neither an overload nor power-up moves the baseline that the
discriminator compares with its threshold.
Each preamplifier's load and input clamps sit on a local rail behind a
native follower, so supply ripple reaches both copies alike. A gain-5
discriminator amplifier and a comparator with
4-bit hysteresis fire on the shaped pulse. The control logic passes the
leading edge to ``out`` with no clocked stage in its path, and counts the
dead time of 12 + 3n periods of the 40 MHz clock.

The charge gain is 6 to 10 mV/fC at the differential shaper output, for
charge at the tube, over 1.62 to 1.98 V and -40 to 105 C. A 20 fC charge
gives a bipolar pulse of 167.7 mV that peaks after 15.4 ns at typical
(``make plots`` at commit 5126623).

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
       Its input impedance at 10 MHz is 110 Ohm at tt (psrr bench), and
       the model bench fits its input resistance as 133 Ohm at tt and
       111 to 185 Ohm over the five corners (CI run of e6fe1fb).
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
     - Asynchronous reset, active low. It also holds the shaper's output
       servo at its reference (section 4.1).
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
     - 119
     - fC

The linear charge comes from the gain curve of ``make plots`` at commit
5126623 (section 8).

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
``signoff run signoff/channel.toml`` in the CI run of commit d41148d on a
clean clone. The source column says what was simulated. "Extracted" means
transistors with the shaper as its extracted layout and the other analog
blocks as their schematics. "Model" means the real-number model fitted at
that corner, and "RTL", "netlist" and "flow" refer to the control logic.
Peaking time is measured from the centre of the charge pulse, 1 ns after
its start, to the peak of the differential output.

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
     - 7.19 to 8.42
     - 7.25 to 8.56
     - 7.25 to 8.56
     - 7.00 to 8.20
     - 7.40 to 8.62
     - extracted
   * - Peaking time (ns)
     - 12 to 20
     - 15.1 to 16.7
     - 17.3 to 18.9
     - 17.3 to 18.9
     - 12.9 to 14.5
     - 17.6 to 19.1
     - extracted
   * - ENC, .noise estimate (e)
     - below 7000
     - 5699
     - 5705
     - 6573
     - 5000
     - 6537
     - extracted
   * - Time slew, 20 to 80 fC at 60 mV (ns)
     - below 5
     - 3.25
     - 4.05
     - 4.04
     - 2.67
     - 3.97
     - extracted
   * - Bipolar tail beyond 500 ns after 80 fC (%)
     - below 5
     - 0.14
     - 1.08
     - 0.71
     - 0.60
     - 0.07
     - extracted
   * - 20 fC gain error 2 us after 100 pC (%)
     - below 5
     - 0.07
     - 0.36
     - 0.15
     - 0.00
     - 0.10
     - extracted
   * - The same, other polarity (%)
     - below 5
     - 0.10
     - 0.12
     - 0.29
     - 0.01
     - 0.39
     - extracted
   * - Supply power (mW)
     - below 23
     - 20.7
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
     - 12.30
     - 12.29
     - 12.43
     - 12.29
     - extracted, logic as kit cells
   * - Preamplifier phase margin (deg)
     - above 45
     - 85.9
     - 88.2
     - 88.4
     - 84.5
     - 91.9
     - schematic
   * - Common-mode and servo phase margin (deg)
     - above 45
     - 82.6
     - 85.3
     - 83.8
     - 80.9
     - 84.0
     - probe copy with extracted wiring
   * - Servo loop crossing (kHz)
     - 5 to 20
     - 8.34
     - 5.78
     - 5.84
     - 12.50
     - 6.16
     - probe copy with extracted wiring
   * - Bias start-up (us)
     - below 10
     - 1.9
     - 3.9
     - 2.9
     - 1.0
     - 2.8
     - schematic
   * - Input clamp current, largest of four (uA)
     - below 0.1
     - 7.9e-07
     - 7.1e-07
     - 1.4e-04
     - 8.6e-07
     - 3.6e-04
     - extracted
   * - Input impedance at 10 MHz (Ohm)
     - 100 to 150
     - 110
     -
     -
     -
     -
     - extracted
   * - Supply rejection, 1 to 30 MHz (dB)
     - at least 0
     - 11.4
     - 9.6
     - 10.5
     - 11.2
     - 11.0
     - extracted
   * - Model gain error at 20 fC (%)
     - below 5
     - 2.08
     - 2.17
     - 2.76
     - 1.42
     - 2.21
     - model against extracted
   * - Baseline 2 us after 100 pC (mV)
     - -10 to 10
     - 0.41
     - 3.28
     - 3.10
     - -0.33
     - 1.23
     - extracted
   * - The same, other polarity (mV)
     - -10 to 10
     - -2.03
     - -2.37
     - -3.71
     - -0.09
     - -2.43
     - extracted
   * - Hit edge shift 2 us after 100 pC (ns)
     - -1 to 1
     - -0.031
     - -0.265
     - -0.240
     - 0.012
     - -0.108
     - extracted
   * - The same, other polarity (ns)
     - -1 to 1
     - 0.118
     - 0.181
     - 0.283
     - 0.001
     - 0.199
     - extracted
   * - Baseline after ten 400 fC pulses (mV)
     - -10 to 10
     - -0.25
     - -0.22
     - -0.24
     - -0.25
     - -0.32
     - extracted
   * - Hit edge shift after ten 400 fC pulses (ns)
     - -1 to 1
     - 0.020
     - 0.016
     - 0.019
     - 0.017
     - 0.040
     - extracted
   * - Baseline after a 400 kHz train of 20 to 80 fC (mV)
     - -10 to 10
     - -0.16
     - -0.15
     - -0.17
     - -0.17
     - -0.22
     - extracted
   * - Hit edge shift after that train (ns)
     - -1 to 1
     - 0.000
     - -0.004
     - 0.019
     - 0.007
     - 0.040
     - extracted
   * - Baseline 20 us after power-up (mV)
     - -5 to 5
     - -0.07
     - 0.51
     - 0.42
     - -0.29
     - 0.18
     - extracted
   * - Hit edge shift 20 us after power-up (ns)
     - -1 to 1
     - 0.010
     - -0.034
     - -0.021
     - 0.017
     - 0.020
     - extracted
   * - No hit from 6 us after power-up, then a hit
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - extracted
   * - Baseline 50 us after power-up, 30 samples (mV)
     - -5 to 5
     - -2.64 to 3.10
     -
     -
     -
     -
     - extracted
   * - Hit edge shift 50 us after power-up, 30 samples (ns)
     - -1 to 1
     - -0.048 to 0.051
     -
     -
     -
     -
     - extracted
   * - Gain, 30 mismatch samples (mV/fC)
     - 6 to 10
     - 7.87 to 8.56
     -
     - 7.58 to 8.19
     -
     - 7.48 to 8.07
     - extracted
   * - Gain, 30 mismatch samples at 1.98 V (mV/fC)
     - 6 to 10
     -
     - 8.17 to 9.06
     -
     -
     -
     - extracted
   * - Gain sigma over mean, 30 samples (%)
     - at most 3
     - 2.07
     -
     -
     -
     -
     - extracted
   * - The same at 1.98 V (%)
     - at most 3
     -
     - 2.42
     -
     -
     -
     - extracted
   * - Peaking, 30 mismatch samples (ns)
     - 12 to 20
     - 15.5 to 15.7
     -
     - 18.8 to 19.0
     -
     - 19.0 to 19.2
     - extracted
   * - Shaper output offset sigma (mV)
     - below 5
     - 1.57
     -
     - 1.65
     -
     - 1.70
     - extracted
   * - Hysteresis at code 15 (mV)
     - below 20
     - 14.0 to 16.7
     - 13.8 to 16.1
     - 13.8 to 16.1
     - 14.1 to 17.6
     - 15.1 to 17.4
     - schematic
   * - Hysteresis at code 0 (mV)
     - below 1
     - 0.25 to 0.40
     - 0.28 to 0.43
     - 0.28 to 0.43
     - 0.21 to 0.33
     - 0.24 to 0.31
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
     - 4.3
     -
     - 4.4
     -
     - 4.1
     - extracted
   * - ENC at typical, stretch (e)
     - below 6000
     - 5699
     -
     -
     -
     -
     - extracted
   * - Discriminator offset sigma, stretch (mV)
     - below 4
     - 1.76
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
     - RTL and model
   * - Dead-time settings met
     - 8
     - 8
     -
     -
     -
     -
     - RTL and model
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
   * - Flow derate (%)
     - at least 5
     - 5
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

Every row is met at every corner, the three stretch rows included. The
crossing sweep is recorded in ``doc/corners.rst`` (section 4.2).

The flow times the slow corner with the ss 100 C 1.60 V Liberty view and
the fast corner with ff -40 C 1.95 V. The release of the capture's reset
is the one asynchronous crossing. Its removal slack, timed with the two
clocks related for the report only, is 0.70 ns at the slow corner and
0.26 ns at the fast one.

The drawn shaper has no DRC error in Magic's rules or the kit's KLayout
deck, matches its LVS netlist and measures 571.2 by 441.6 um. Alone, its
output offset sigma is 1.72 mV at tt (``signoff run signoff/shaper.toml``
in the same CI run).

4.1 Output baseline
-------------------

The discriminator compares the absolute differential shaper output with
its threshold, so the output's baseline enters every timing figure. The
servo that holds the output offset integrates the output through a ladder
of four 100 ns RC sections and a filter, 3.45 us from the output taps to
its sense gates, and trims the second stage. Switches between the ladder
and the filter open once the output leaves a window of about 0.55 V
differential at tt (0.39 V at ff_hot and 0.61 V at ss_cold, as the model
bench fits it in ``signoff sim signoff/channel.toml model`` at the five
corners at commit 93fdd03), and stay open until a timer of 6.0 to 11.7 us
(same run) has run out after the output returns. The window detector is
slow near its threshold: after 80 fC at ff_hot the output leaves the
window 13 ns after the charge and the switches open 84 ns after it (an
ngspice run of the balance deck on the extracted shaper of commit
2f76da4). The ladder passes the start of a pulse as the fourth power of
time, so none of the pulse has reached the switches by then, and the
filter holds the value it had before the pulse. The trim pair compares
the integrator with a static replica, so an overload leaves the baseline
in place.

The balance bench integrates the output from 500 ns after an 80 fC charge
to 40 us, past the longest hold and the servo's recovery, against a run
without charge. Its tail is at most 1.08% of the positive lobe at the
five corners (section 4), and at most 1.3 uV of the tail is left at
40 us. Runs of the same deck at other charges, on the extracted shaper of
commit 2f76da4, give at most 1.17% from 60 to 400 fC at ff_hot and
ss_cold, 1.73% for 100 fC at ff_cold and 2.4% for 100 fC at tt, the charge
whose peak lies nearest the window there.

The table below gives the baseline 5 ns before a 20 fC
probe and the shift of the probe's hit edge against an undisturbed hit,
after each disturbance, at every corner (limits 10 mV and 1 ns, and 5 mV
after power-up), from the CI run of commit d41148d.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 11 11

   * - Disturbance, figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - Bench
   * - 100 pC, probe 2 us later, baseline (mV)
     - 0.41
     - 3.28
     - 3.10
     - -0.33
     - 1.23
     - overload
   * - 100 pC, probe 2 us later, shift (ns)
     - -0.031
     - -0.265
     - -0.240
     - 0.012
     - -0.108
     - overload
   * - 100 pC of the other polarity, baseline (mV)
     - -2.03
     - -2.37
     - -3.71
     - -0.09
     - -2.43
     - overload
   * - 100 pC of the other polarity, shift (ns)
     - 0.118
     - 0.181
     - 0.283
     - 0.001
     - 0.199
     - overload
   * - Ten 400 fC pulses 2.5 us apart, baseline (mV)
     - -0.25
     - -0.22
     - -0.24
     - -0.25
     - -0.32
     - train
   * - Ten 400 fC pulses 2.5 us apart, shift (ns)
     - 0.020
     - 0.016
     - 0.019
     - 0.017
     - 0.040
     - train
   * - 400 kHz train of 20 to 80 fC, baseline (mV)
     - -0.16
     - -0.15
     - -0.17
     - -0.17
     - -0.22
     - train
   * - 400 kHz train of 20 to 80 fC, shift (ns)
     - 0.000
     - -0.004
     - 0.019
     - 0.007
     - 0.040
     - train
   * - Power-up, hit 20 us after the ramp, baseline (mV)
     - -0.07
     - 0.51
     - 0.42
     - -0.29
     - 0.18
     - powerup
   * - Power-up, hit 20 us after the ramp, shift (ns)
     - 0.010
     - -0.034
     - -0.021
     - 0.017
     - 0.020
     - powerup

The power-up bench ramps the supply from 0 in 1 us with rst_n low and
releases rst_n 1 us after the ramp. While rst_n is low the integrator is
tied to its reference and the filter to the output common mode, and the
hold stays asserted until its timer has run out after the reset, which
covers the preamplifier's start-up. The channel is ready 18 us after rst_n
rises: hit stays low from 6 us after the ramp, and the 20 fC hit 20 us
after the ramp crosses on time at every corner. Over 30 mismatch samples
at tt the baseline 50 us after the ramp is -2.64 to 3.10 mV and the
shift -0.048 to 0.051 ns, because the servo then has removed the
shaper's own offset from the reference it started at. The integrator is
reset by rst_n and not by a power-on detector of its own, so the board
must hold rst_n low through the supply ramp. A power-up without that
reset is not covered by the benches.

At the fs corner at 105 C the window detector's trip node leaks high, so
the hold is never released after a reset and the servo does not act.
This case fails. In the power-up deck at fs, 1.62 V, 105 C, passives
typical (``signoff sim corners/sweep.toml powerup`` at commit d41148d),
trip sits at 1.34 V
and hold and pwr are still high 50 us after the ramp. The output then
keeps the shaper's own offset, which the servo would otherwise remove.

The servo's loop crosses at 5.8 to 12.5 kHz at the five corners (loops
bench, CI run of commit d41148d) and 5.78 to 13.6 kHz over the crossing
sweep (``make corners`` at commit e421cec), leaving out the crossing whose
operating point fell back. The gain's spread over
mismatch is 2.07% of its mean at tt and 2.42% at ss, 1.98 V, -40 C (30
samples, rows gain_uniformity and gain_uniformity_high), because the
preamplifier's and the shaper's currents are mirrored through long
devices from a reference of four diode units.

4.2 Crossing sweep
------------------

``make corners`` runs the transistor rows at every combination of ss and
ff, both supply ends, both temperature ends and both passive ends, and at
sf and fs (doc/corners.rst, at commit e421cec). Six figures miss there, at
two crossings. The bipolar tail, integrated to 40 us, is 11.72% at ss,
1.62 V, 105 C, passives low, where the first 500 ns after the charge
leave a net positive area that the servo takes back later. That miss is
not mended. At every other crossing the tail is at most 2.74%. At ss,
1.98 V, -40 C, passives high, the overload and train decks fell back on
ngspice's transient operating point under the partial nodeset of that
commit, which left the hold asserted, and the baselines after overload
and trains read -18.9 to -37.6 mV. The same decks run by hand there with the nodeset of
commit d41148d converge and give baselines within 0.25 mV and edges
within 0.021 ns. Over the other crossings
the servo crosses at 5.78 to 13.6 kHz, the baselines after overload,
trains and power-up stay within 3.7 mV, the gain spans 6.79 to
8.62 mV/fC and the supply rejection 3.3 to 13.6 dB.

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
given below in mW. It comes from ``make plots`` at commit 5126623 (the
blocks deck, an average over 200 ns of a transient, extracted shaper). The
preamplifier's figure includes its local rail and load reference. The
blocks were not run again after the bias reference gained its long
mirror line and the shaper its held servo, and the channel now draws
20.7 mW at tt (power row, section 4) against the 19.8 mW of that run.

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
     - 6.99
     - 4.00
     - 6.23
     - 7.71
     - 5.98
   * - dummy preamp
     - 6.99
     - 4.00
     - 6.23
     - 7.71
     - 5.98
   * - shaper
     - 2.74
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
     - 19.79
     - 11.29
     - 17.47
     - 22.03
     - 16.73

8. Typical curves
=================

The curves below are transistor runs on the extracted shaper from
``make plots`` at commit 5126623, before the output servo was held and
the bias reference was rebuilt, except two. The time slew comes from the
model in ``make rate`` at commit 374578e, and the output after 100 pC
from the baseline deck of ``doc/plots/plots.toml`` alone, run by
``signoff sim doc/plots/plots.toml baseline --corner tt`` at commit
868f1fd, whose vectors were written out as ``make plots`` writes them and
drawn by its gnuplot script. The other curves were not run again on the
present design. Each PNG is written by the gnuplot script that its
caption names.

.. figure:: shaper_pulse.png

   Differential shaper output for 20 fC at the five corners
   (doc/plots/shaper_pulse.gp). The peak is 138.3 mV at ss_cold and
   167.7 mV at tt.

.. figure:: charge_gain.png

   Peak output and gain against charge at tt (doc/plots/charge_gain.gp).
   The gain is 8.04 mV/fC at 1 fC and 8.39 mV/fC at 20 fC, peaks near
   60 fC at 8.76 mV/fC and is 10% low at 119 fC. The third stage expands with signal
   before the chain saturates.

.. figure:: rate_slew.png

   Leading-edge delay against charge, channel model at tt
   (doc/plots/rate_slew.gp, make rate). The slew is 8.32 ns from 10 to
   400 fC and 3.09 ns from 20 to 80 fC, against 3.25 ns in the
   transistors.

.. figure:: baseline.png

   Differential shaper output after 100 pC of either polarity at tt
   (doc/plots/baseline.gp). The output is back inside 1 mV of its
   baseline 2 us after the charge, 0.12 mV for the tube's polarity and
   -0.20 mV for the other, and the servo's hold ends near 7 us without a
   visible step.

.. figure:: enc.png

   ENC at each corner, .noise estimate (doc/plots/enc.gp).

.. figure:: hysteresis.png

   Hysteresis against code at tt (doc/plots/hysteresis.gp), 0.26, 4.21 and
   14.46 mV at codes 0, 4 and 15.

.. figure:: trim.png

   Threshold shift against trim code at tt (doc/plots/trim.gp). The step
   is -1.33 mV, and codes 15 and -16 give -17.96 and +23.62 mV.

.. figure:: psrr.png

   Shaper output per volt of supply ripple with the tube and the dummy
   input in place, at tt and at the worst corner in the band
   (doc/plots/psrr.gp).

Supply ripple reaches the two preamplifiers' outputs alike, because each
copy's load and clamps sit on a local rail behind a native follower whose
gate is filtered at 1 us, so the ripple cancels at the shaper's input.
The differential output per volt of ripple between 1 and 30 MHz is at
most -9.7 dB (ss_cold, 16.6 MHz) in the psrr deck of ``make plots`` at
commit 5126623, so about 183 mV of in-band ripple would be needed to reach
the 60 mV threshold. The row ``supply_rejection`` holds it at 0 dB or
better at every corner. The worst figure at each corner is given below.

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
     - -12.2
     - -9.7
     - -11.8
     - -11.6
     - -12.2
   * - At (MHz)
     - 25.1
     - 16.6
     - 19.1
     - 28.8
     - 19.1
   * - Common mode, worst in band (dB)
     - -6.3
     - -7.2
     - -7.0
     - -5.8
     - -7.4

9. Layout
=========

The shaper is drawn with common-centroid input and triode pairs with
dummies, interdigitated resistor pairs and MIM capacitors split in
matched halves, the plates of the servo's ladder and filter capacitors
swapped in each pair. The first resistor of the servo's ladder, its trim
pair and the window detector sit in the third stage's row beside the nets
they load. The rest of the ladder takes a row of its own. The hold
switches, the second filter half, the filter capacitors and the sense
pair share the next row, so the nodes that hold the servo's input run in
no trunk, and the trunks of the hold's logic nets lie outermost, beyond
the supply trunks. In ``signoff extract`` of commit 2f76da4 the outputs
carry 8.5 fF (outp) and 27.1 fF (outn) of wiring to the
servo's nets, 18.2 fF of it from outn to the ladder's first node, and the
filter nodes fp and fn couple to the hold's logic nets within 0.02 fF of
each other, except pwr, the latch released once after a reset (0.76 and
8.87 fF). The inputs inp and inn cross the stage-1 source nodes alike
(21.3 fF from inp to s1n and 21.5 fF from inn to s1p in ``signoff
extract`` at commit 26033d0, before the servo was redrawn). The
capacitance-only extraction of ``make layout`` at commit 2f76da4 holds
120 capacitors. The other blocks are schematics.

.. figure:: shaper_layout.png

   The drawn shaper, 571.2 by 441.6 um (doc/shaper_layout.py).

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
code. The output servo is an integrator with a first-order sense filter
and a leak, added at the second stage's output within its trim range,
held while the output is beyond its band and for the hold time after it,
and cleared by rst_n. Its crossing, filter, DC loop gain, band, hold time
and trim range are fitted on the extracted shaper at each corner, the
crossing from the ratio of the output's closed-loop and held responses,
and the band and hold time from slow ramps into the second stage. The
same ``rtl/ctrl.sv`` runs behind it. ``make model CORNER=ss
TEMP=-40`` fits and compares at one corner, and prints both gains and
every parameter.
