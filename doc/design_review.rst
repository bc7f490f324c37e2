.. ---------------------------------------------------------------------
.. design_review.rst  review findings and the runs that cover them
.. ---------------------------------------------------------------------

===============
Design review
===============

1. Findings on the architecture
===============================

The architecture was reviewed before design work by cases worked through
it at the worst corner. The findings, their fixes and the runs that cover
them are listed in the table below. A row of ``signoff/pending`` is named
where the covering run is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - MIM-set stage poles move 0.74 to 1.33 over the corners, so peaking
       leaves 12 to 20 ns at ff_cold and ss_hot.
     - serious
     - Stage poles set by drain resistors against gate and junction
       capacitance. MIM only for the bipolar R-C and decoupling.
     - peaking row at every corner and supply and temperature end, on the
       extracted shaper
   * - R2
     - Time slew budgeted at typical only reaches 5.2 to 6 ns at ss_hot.
     - serious
     - Slew budgeted at ss_hot, gain aimed at 8.5 mV/fC, 0.8 mA each for
       disc_amp and comparator.
     - slew row at every corner
   * - R3
     - Shaper gain of 40 sized for a single-pole pulse gives 10.3 to
       13 mV/fC with the real pole set.
     - serious
     - Mid-band shaper gain about 30, tube charge split budgeted.
     - gain and peaking rows
   * - R4
     - Preamplifier output at its V_GS (0.56 to 0.71 V) is below the
       stage-1 input range.
     - serious
     - A degenerated source with its gate on vcm draws about 17 uA
       through the feedback resistor, so the output follows vcm within
       100 mV. Stage 1 uses a native pair.
     - pulse bench figures ``pre_level_v`` and ``stage1_sink_vds_mv`` at
       every corner
   * - R5
     - Dummy preamplifier with 2 pF keeps its whole loop gain and has
       25 to 30 degrees of margin.
     - serious
     - About 0.25 pF across the feedback resistor in both copies.
     - preamp_stability row, each preamplifier with its own source
   * - R6
     - One-edge sampling of the capture gives 13 + 3n periods plus the
       path delay for hits just before an edge.
     - serious
     - Synchronisers on both clock edges, clear 24 + 6n half periods after
       the first edge that sees the capture.
     - directed Icarus test of ctrl (hit phase swept over a period at
       every setting), function row on transistors
   * - R7
     - One capture flop cannot serve both lead mode and time over
       threshold.
     - serious
     - D tied to enable, a second flop on the falling edge of hit closes
       the time-over-threshold window.
     - double-pulse cases of the directed Icarus test in modes 00 and 01
   * - R8
     - Model fitted at one corner misses the 5% agreement at the others.
     - moderate
     - The model is fitted at each corner from that corner's block runs.
     - ``channel:spec:model_agreement`` in pending

2. Cases from the second review
===============================

A second reading of the plan raised four cases. They are listed in the
table below with their outcome.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Synchronisers still hold the old hit at re-arming, so the counter
       restarts with no hit or never starts after a quick second hit.
     - serious
     - The clear is a short self-timed pulse that resets the capture and
       all four synchroniser flops, and ends once all of them read low.
     - row ``rearm_cases`` (directed Icarus test, second hits from 0 to
       15 periods after re-arming with every width checked), also run on
       the gate-level netlist in ``make test``
   * - 2
     - In mode 01 a pulse spanning re-arming sets the window flop while
       the capture is clear, so the next hit is lost.
     - serious
     - The window flop is held clear whenever the capture is low.
     - row ``window_cases`` (directed Icarus test, a pulse spanning
       re-arming followed by a hit whose width is checked)
   * - 3
     - A reference stuck at zero current passes a start-up row whose
       final value is taken from the same transient.
     - serious
     - The final currents come from an operating point in the live state,
       checked against the design current, and the bench gives no figure
       if the ramp does not reach them.
     - startup row at every corner
   * - 4
     - Once the shaper is drawn, rows other than gain and peaking would
       simulate it with no wire capacitance.
     - moderate
     - The extracted shaper replaces the schematic in every row that
       contains it. The loops bench, which needs the probes, uses a probe
       copy of the schematic carrying the extracted wiring capacitance.
     - every shaper row of ``signoff/channel.toml`` through the shaper's
       layout key, ``make probe`` for the loops bench

3. Findings on the first cut
============================

The first cut was run beyond its four corners and read for faults between
its parts. The findings are listed in the table below, with the runs that
cover them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R9
     - Gain of 5.38 mV/fC at ff, 1.62 V, 105 C, passives high, and 10.31 at
       ss, 1.62 V, -40 C, passives low. Stage gains follow gm and the
       supply.
     - serious
     - Stage gains set by resistor ratios (failure note 12), stage current
       from vb_p and not from vref, doc/attempts/gain.rst.
     - ff_hot corner and the supply and temperature ends of the gain and
       peaking rows, ``make corners``
   * - R10
     - The control logic's clear runs in a loop through reset pins, which
       timing cannot analyse.
     - serious
     - End of the clear clocked on the opposite edge, release of the
       capture's reset documented as the one asynchronous crossing.
     - loop check in synthesis and ``make loop-test``, directed test with
       its rearm and window rows
   * - R11
     - Loop probes and wire capacitors inside the shaper that LVS compares.
     - serious
     - lvs_ignore on the probes and wire capacitors, one label a probe,
       LVS netlist checked for ideal elements and split nets.
     - LVS of the drawn shaper in ``make layout`` and in
       ``signoff/shaper.toml``, netlist check in ``make build``
   * - R12
     - The loops row names the bias loop but never breaks it.
     - moderate
     - Probe in the constant-gm loop, broken in the loops bench. The loop
       is regenerative below unity gain, so its gain margin is printed.
     - cm_stability row, loops bench figure ``gm_bias_db``
   * - R13
     - The tube model's resistors run at the die's temperature.
     - moderate
     - Noise of the termination and feed resistors held at 27 C.
     - enc row, failure note 18
   * - R14
     - Hysteresis reaches 27 mV at code 15.
     - minor
     - Smaller DAC unit, 17.6 mV at most over the corners and their ends.
     - rows ``hysteresis_code15``, ``hysteresis_code0`` and
       ``hysteresis_steps`` on the trip bench
   * - R15
     - The start-up bench's live window rejects a corner of the design.
     - moderate
     - Window taken from the crossing sweep's spread, widened by 30%.
     - startup row, ``make corners``

Both polarities of the 100 pC overload pulse are printed by the overload
bench.

3. Findings on the drawn channel and on the later parts
=======================================================

The drawn channel was reviewed once more, at its CI run on a clean clone,
as netlists, operating points and noise contributions, and the plan of
charge mode and the array by cases worked through the built channel's
levels and timing. The findings are listed in the table below. R21 to R25
bound parts that are not built yet, so their covering rows still stand in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R16
     - The PMOS input clamp (L=0.15, body on vdd) draws 8.8 uA at ff_hot,
       and its noise and mismatch reach the output through the feedback
       resistor.
     - serious
     - Both clamps 40/0.5 on the preamplifier's local rail, the PMOS
       clamp's gate on vb_n. At ff_hot they are 0.51 and 1.17 V from
       conduction.
     - row ``clamp_current`` on the pulse bench at every corner, and the
       crossing sweep
   * - R17
     - ENC of 7090 e at ss_hot and 7448 e at ff_hot, led by the
       preamplifier's input device and load.
     - serious
     - Input device 2200/0.35 at 3.5 mA, cascoded lvt load mirrored from
       vb_n, a load resistor at the output for the input impedance.
     - row ``enc`` at every corner, row ``input_impedance`` at tt,
       doc/attempts/enc.rst
   * - R18
     - Shaper output offset sigma 8.2 mV, two thirds of it from the
       stage-2 and stage-3 sinks.
     - serious
     - Sinks at low gm/I_D destabilised the common-mode loops (failure
       note 31). A slow differential servo senses the stage-3 drain
       resistor taps and trims the stage-2 outputs.
     - rows ``output_offset`` in both configurations, the servo loop in
       ``cm_stability``, doc/attempts/offset.rst
   * - R19
     - About 7% of channels exceed 10 mV/fC at ss, 1.98 V, -40 C, and no
       mismatch row looks there.
     - serious
     - The preamplifier's load current comes from the reference, and the
       gain sits lower at the high-gain point. The gain still rises by
       about a fifth from 1.62 to 1.98 V at -40 C, through the local
       rail and the bias reference (doc/attempts/gain.rst, sections 10
       and 12).
     - row ``gain_mismatch_high``, 30 samples at ss, 1.98 V, -40 C
   * - R20
     - The extracted shaper holds 3.5 fF from inp to s1n and 0.16 fF from
       inn to s1p.
     - minor
     - inp and inn routed alike over s1p and s1n, 21.3 and 21.5 fF in
       ``signoff extract`` of the redrawn shaper at commit 26033d0.
     - extracted couplings, stated in the layout section of the
       datasheet
   * - R21
     - An eight-channel transistor run costs about 870 s of CPU a
       simulated microsecond at ss_cold, and settings shifted through
       config add about 2.5 us for every 100 sclk periods.
     - serious
     - Array benches near 700 ns with settings held by bench sources,
       config shown alone in a transistor deck and in Icarus.
     - ``channel:spec:array``, ``channel:spec:array_typical`` and
       ``channel:spec:array_quiet`` in pending
   * - R22
     - An input pair copied from disc_amp adds about 0.3 pF a side to
       the shaper output and pushes peaking to about 22 ns at ff_hot.
     - serious
     - The charge cell's input at most 40 fF a side, carried by the
       gain and peaking rows.
     - trial of the pulse bench with 40 fF a side (doc/attempts/gain.rst),
       ``wilkinson`` in pending
   * - R23
     - An enhancement pair cannot carry 20 to 112 fC of shaper output at
       1.62 V.
     - serious
     - Native pair, source-degenerated with a sink on each side, linear
       within 5% to 0.9 V differential.
     - ``wilkinson``, ``channel:spec:adc`` and
       ``channel:spec:adc_typical`` in pending
   * - R24
     - A settings load during a hit wraps the dead-time count or passes
       through a shorter code.
     - serious
     - sload synchronised to clk, mode and dead copied while the capture
       is low, counter compared with at least the terminal count.
     - ``array8`` in pending
   * - R25
     - Eight channels firing together kick the shared threshold lines by
       50 to 69 mV.
     - serious
     - Each channel filters or buffers its threshold pins.
     - ``channel:spec:array`` in pending
   * - R26
     - Supply ripple reaches the differential shaper output at +11 dB
       at tt and +24.5 dB at ff_hot between 1 and 30 MHz.
     - serious
     - The preamplifier's load and clamps on a local rail from a native
       follower with a filtered gate, the lift removed, the servo's
       integrator to vdd (failure note 46).
     - row ``supply_rejection`` of the psrr bench at every corner

4. Findings on the closed channel
=================================

The closed channel was run through trains of pulses, overloads and supply
ramps on its schematic netlists. The servo that holds the shaper's output
offset moved the output baseline, which no row saw, because every row
measured the pulse above its baseline while the discriminator compares
the absolute level with its fixed 60 mV threshold. The findings and the
rows that now cover them are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R27
     - At ss_hot, 2 us after 100 pC of the tube's polarity, the
       differential baseline is -65 mV and a 20 fC hit crosses 4.1 ns
       late. After the other polarity it is +95 mV and hit stays high
       until 6.8 us.
     - serious
     - The servo's sense is held from the time the output leaves its
       window until the front end has recovered, and the trim pair is
       referred to a static replica of the mirror's diode node.
     - rows ``overload_baseline``, ``overload_shift`` and their
       ``_other`` pairs at every corner, ``saturated_baseline`` and
       ``saturated_shift`` of the train bench
   * - R28
     - Holding the integrator alone leaves +86.8 mV at 2 us after the
       other polarity at ss_hot, because the mirror's diode node drives
       the trim pair through only the 1 us filter.
     - serious
     - As R27. The trim pair has no proportional path from the output.
     - as R27
   * - R29
     - After a 1 us supply ramp at tt the integrator winds up, and the
       baseline stays outside 5 mV until 72 us (192 us at ss_cold).
     - serious
     - The integrator is reset to its reference while rst_n is low and
       clamped to the trim pair's steering range, and the hold covers the
       preamplifier's start-up after the reset.
     - rows ``powerup_baseline``, ``powerup_shift`` and ``powerup_quiet``
       at every corner, ``powerup_baseline_mismatch`` and
       ``powerup_shift_mismatch`` over 30 samples at tt
   * - R30
     - The sense tail is mirrored from a reference of L = 2 through a
       triode device, so its current moves by a factor of 4.3 and the
       servo crosses at 51 kHz at ss, 1.62 V, 105 C, passives low.
     - moderate
     - The sense tail is mirrored at equal length from the bias
       reference.
     - row ``servo_crossing`` at every corner, ``make corners``
   * - R31
     - The real-number model has no servo, so make rate cannot show R27
       or R29.
     - moderate
     - The model carries the servo with its hold, its trim range and its
       reset.
     - ``make rate`` (doc/rate.rst), row ``model_agreement``
   * - R32
     - The gain's sigma over 30 mismatch samples is 6.2% at tt and 8.6%
       at ss, 1.98 V, -40 C, because the preamplifier's transimpedance
       follows the gm of an input device whose current is mirrored from
       small units.
     - serious
     - The preamplifier's currents come from mirrors of large area at a
       low gm/I_D.
     - rows ``gain_uniformity`` and ``gain_uniformity_high`` on the
       mismatch runs
   * - R33
     - At ff_hot the hold rises after 80 fC's positive lobe; the tail to
       40 us is 104%.
     - serious
     - RC ladder of four sections ahead of the hold switches; held nodes
       without trunks.
     - row ``balance``, to 40 us

The zero-volt probes of the preamplifier and the bias cell carry
lvs_ignore=short, so those cells can be drawn later. The preamplifier's
load cascode at ss, 1.62 V, 105 C, passives low is given with its margin
in doc/corners.rst.
