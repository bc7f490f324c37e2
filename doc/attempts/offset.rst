.. ---------------------------------------------------------------------
.. offset.rst  recorded attempts on the shaper output offset
.. ---------------------------------------------------------------------

===============================
Attempts on the output offset
===============================

The shaper's differential output offset must have a sigma below 5 mV over
30 mismatch samples, on the pulse bench of the channel at tt, ss_hot and
ff_hot and on the shaper bench alone at every corner. Stage 2 has a series
R-C as its source network, so it blocks the offset of stage 1 and of the
preamplifiers. What remains is the current mismatch of the stage-2 and
stage-3 sinks and loads, which flows into the drain resistors, with stage
3 passing the stage-2 part at its DC gain of about 1. The kit models
mismatch as a threshold shift of sigma K / sqrt(W L), so a current source
contributes in proportion to its gm/ID and to 1 / sqrt(W L).

The first cut gave 8.2 mV on the pulse bench (extracted shaper, all three
corners) and 9.0 mV on the shaper bench at tt.

1. Longer loads
===============

The loads went to L=6. The sigma fell to 9.5 mV and the gain by 17%
(scratch runs of 30 mismatch samples at tt, with the extracted wiring
added to the schematic). Not kept.

2. Half the stage current
=========================

Half the stage current in stages 2 and 3 gave 5.7 mV and cost 27% of the
gain, because the input pairs' 1/gm then counts against the source
resistors (same runs as attempt 1). Not kept.

3. Sinks and loads at a low gm/ID
=================================

Every figure in this section is a ``signoff sim`` run of the shaper bench
(30 samples at tt, or at the corner named) or of the pulse and loops
benches, on copies of the schematic netlist of commit 3941265 with the
sizes changed. That netlist gives 8.94 mV at tt.

The stage sinks, the sink replica M2R and the sink reference MBN were
lengthened together, so that the stage current and the replica ratio held.
The results are listed below.

========================================== ================= =========
Change                                     gm/ID at ss_cold  Sigma
========================================== ================= =========
sinks 360/8                                11.4 (was 19.6)   5.51 mV
sinks 360/8, loads pfet_01v8_lvt 360/6     11.4              3.23 mV
sinks 360/9, loads pfet_01v8_lvt 280/8.5   10.8              2.47 mV
========================================== ================= =========

The pfet_01v8 loads could not take a lower gm/ID, because their
threshold of 1.17 V at ss_cold puts the replica's diode node at 0.26 V
at 1.62 V, with M2R below it. The lvt loads lift that node to 0.51 V.

The sizes of the last row were not kept, for three reasons.

- The common-mode loops became unstable. At tt, 105 C and 1.62 V the
  stage-2 loop had -35 degrees, and the schematic pulse bench there gave
  10.18 mV/fC and 10.85 ns with the stage-2 common mode swinging by
  0.56 V. The sinks' gate-source capacitance (about 36 pF on each triode
  node) puts a pole near the loop's crossing. Sinks of 240/6 gave
  53 degrees and 2.91 mV, sinks of 168/4.2 gave 89 degrees and 3.66 mV,
  and sinks of 200/5 with lvt loads of 360/11 gave 2.98, 4.06 and
  2.99 mV at tt, ss_cold and ff_cold.
- The sinks leave saturation off the locked corners. At ss, 1.62 V,
  105 C and passives low (a corner of the crossing sweep), the
  constant-gm bias raises the stage current to 327 uA. The stage-2 sink
  of the 200/5 design was then 81 mV inside triode, and the gain at
  105 C and 1.62 V rose to 15.0 mV/fC. The first cut's L=2 sink is 74 mV
  past its edge there, so at this corner the sink's V_ov cannot rise.
- 5 V native input devices in stages 2 and 3 (nfet_05v0_nvt, 160/1)
  lift the source nodes by 0.27 V and let sinks of 120/6 run at a V_ov
  of 0.3 V (2.57 mV). The stage gains then fall with temperature: the
  schematic pulse bench gave 5.28 mV/fC at tt, 105 C and 1.62 V, with
  stage 2 falling from 3.0 to 2.5 and stage 3 from 1.9 to 1.5.

4. Output servo (kept)
======================

A slow differential servo holds the output at the offset of its own
sense pair. The sense pair (M5, M5A, 8/5 in weak inversion, with an lvt
mirror M7, M7A at L=20) reads the midpoints of the stage-3 drain
resistors through a 1 us filter (RFA, RFB and CFA, CFB), so that a pulse
keeps it linear. It drives the 11.7 pF integrator CIA, CIB, and the
integrator steers a 9 uA lvt trim pair (M8, M8A) on the stage-2 outputs.
The trim pair's second gate sits on the mirror's diode node, at which the
sense pair is balanced, so the servo adds no systematic offset. Because
the bipolar pulse has no net area, the servo does not act on the signal.
It reaches about 60 mV at the output, so it covers more than six sigma
of the first cut. Its loop is broken at VLOOP4 in the loops bench, and
joins the common-mode loops in the least margin.

The results for the design of commit cb01d6e are listed below, all on
the extracted shaper. The pulse bench figures come from ``signoff sim
signoff/channel.toml`` with the pulse, noise, slew, balance, overload,
loops and power benches at the five corners, and the shaper bench
figures from ``signoff sim signoff/shaper.toml shaper`` at the five
corners with 30 samples.

========== ================ ================ ============ =========
Corner     Pulse bench      Shaper bench     Servo margin Crossing
========== ================ ================ ============ =========
tt         1.51 mV          1.58 mV          85.9 deg     14.0 kHz
ss_cold    1.60 mV          1.60 mV          87.9 deg     7.1 kHz
ss_hot     1.53 mV          1.61 mV          84.4 deg     15.3 kHz
ff_cold    1.49 mV          1.55 mV          86.7 deg     14.6 kHz
ff_hot     1.50 mV          1.56 mV          85.5 deg     12.3 kHz
========== ================ ================ ============ =========

The servo costs 0.2 ns of peaking time at ff_hot (19.39 ns, and 19.79 ns
in the mismatch run, against 19.21 ns and 19.59 ns before) and 3.5% of
the extracted gain at tt, from the filter's load on the drain resistor
taps and the longer buses. The ENC rose by 24 to 28 e at every corner
(6092, 5935, 7114, 5293 and 7476 e at tt, ss_cold, ss_hot, ff_cold and
ff_hot), and the bipolar tail is at most 0.43%. On the schematic the ENC
at ff_hot is 7194 e with the servo and 7198 e without, so the rise comes
from the drawn wiring.

5. Held servo on a static reference (kept)
==========================================

The servo of attempt 4 moved the output baseline after overloads and at
power-up, because the trim pair's second gate on the mirror's diode node
formed a proportional path from the output, and because nothing held or
reset the integrator. In the design of commit 40fc2f9 the trim pair
compares the integrator with odr, a static replica of that node, and is
degenerated by 100 kOhm between two tails, so its gain is a resistor
ratio. The sense tail, the replica tail and the timer current are
mirrored from MSR at the tail's length of 20 um. A window detector on the
outputs opens switches between the two halves of the input filter, a
timer keeps them open for several microseconds, and a latch ties the
integrator to odr from rst_n until the first hold ends. The integrator
is 3.25 pF, and the servo crosses at 5.2 to 15.0 kHz over the 23
crossings of corners/sweep.toml in the loops bench, whose probe copy
carries the extracted wiring.

The offset is still that of the sense pair, so the sigma moves little.
The table below compares the output_offset row of the CI run of commit
e6fe1fb with the same row in ``signoff sim signoff/channel.toml
pulse balance overload loops --corner tt,ss_cold,ss_hot,ff_cold,ff_hot
-j 2`` at commit 40fc2f9, 30 samples, on the extracted shaper.

========== ================ ================
Corner     Attempt 4        Attempt 5
========== ================ ================
tt         1.73 mV          1.68 mV
ss_hot     1.76 mV          1.76 mV
ff_hot     1.72 mV          1.86 mV
========== ================ ================

The same run gave 1.74 mV at ss_cold and 1.79 mV at ff_cold. Its gain
and peaking rows are met, but the added detector and the wiring of the
servo rows cost about 2.5% of gain and 0.3 ns of peaking against the CI
run of e6fe1fb (6.64 to 8.74 mV/fC and at most 19.19 ns at ff_hot).
