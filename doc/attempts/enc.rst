.. ---------------------------------------------------------------------
.. enc.rst  recorded attempts on the ENC row
.. ---------------------------------------------------------------------

==================
Attempts on ENC
==================

The ENC row asks for less than 7000 electrons rms at every corner, from
``.noise`` with the tube model. Each attempt below gives the change, the
figures of the noise bench before and after it, and what remains. The
figures come from ``signoff run signoff/channel.toml`` in the CI runs of
the commits named with each attempt.

1. Stage-1 source resistance and preamplifier input device
===========================================================

The first cut (commit f935480) gave 10983 e at tt, 9618 e at ss_cold, 12532 e at ss_hot and
9846 e at ff_cold. At tt the largest contributions were the flicker noise of
the preamplifier input device and the two stage-1 sinks of the shaper,
whose current noise reaches the input as the noise current times half the
stage-1 source resistance.

The stage-1 source resistance was lowered from 4.9 kOhm to 2.1 kOhm, and the
gain this adds was taken out of stages 2 and 3 (drain resistors 40 kOhm to
30 kOhm). The input device went from W=400, L=0.15 to W=1200, L=0.25. The
triode pairs were enlarged to 56/0.55 to hold the peaking time.

The result (commit d94887d) is 7281 e at tt, 6656 e at ss_cold, 8476 e at
ss_hot and 6155 e at ff_cold. At ss_hot the remaining output noise is led by the input
device (thermal noise larger than its flicker noise there) and the tube
termination, followed by the preamplifier load and the stage-1 sinks. The
row stays unmet at tt and ss_hot.

2. Preamplifier current
=======================

The preamplifier load went from 30 to 50 vb_p units (1.5 mA to 2.5 mA at
tt in each copy), which raises the input device's gm in weak inversion and
lowers its thermal noise. The cascode was widened with it. The channel's
supply power at tt rises to about 16 mW against the 23 mW limit.

The result (commit c637cfa) is 6904 e at tt, 6236 e at ss_cold, 8035 e at
ss_hot and 5859 e at ff_cold, so the row is met at three corners and still missed at
ss_hot. There the peaking time is longest (18.1 ns), which raises the
share of the tube termination's parallel noise, and the input device's
thermal noise is highest.

3. Input device area and stage-1 source resistance again
=========================================================

At ss_hot after attempt 2 the output noise was led by the tube termination
(31% of the power), the input device (30%, of which 13% flicker noise) and
the stage-1 sinks (11%). Raising the preamplifier current further to 3 mA
gained only 1%, so it was not kept. The input device went to W=1600, L=0.35 and the
stage-1 source resistance to 1.6 kOhm, with the stage-3 leg raised to hold
the gain.

The result (commit 3f61b59) is 6504 e at tt, 5855 e
at ss_cold, 7543 e at ss_hot and 5496 e at ff_cold. The row is missed at
ss_hot by 8%. The termination's share grows with the peaking time, which is
longest at ss_hot, so the next attempt is to narrow the peaking spread over
the corners rather than to lower it everywhere. The row is not shown out of
reach.

4. The fifth corner and the detector's temperature
===================================================

The lock added ff_hot (ff, 1.62 V, 105 C, passives high), where the first
cut gave 8571 e. Holding the tube model's resistors at 27 C changes the
bench and not the design. On the first cut it moved the figures from 6504,
5855, 7543, 5496 and 8571 e to 6504, 6121, 7280, 5706 and 8316 e at tt,
ss_cold, ss_hot, ff_cold and ff_hot (``signoff sim`` runs of the noise
bench on the first cut's netlists, before and after the bench change).

5. ENC through the gain fix
===========================

The figures in this section are ``signoff sim`` runs of the noise bench on
the shaper schematic, and scratch runs of the same deck in plain ngspice
with the kit files that signoff loads, all before the bench change of
section 4.

The first design that held the gain over supply and temperature raised the
ENC at every corner, to 7440, 6740, 9061, 6165 and 9472 e, so it was not
kept (failure note 13). Three changes were then tried at ff_hot, where
the row is missed most:

- Stage 1 at a fifth of the later stages' impedance (0.96 kOhm source and
  5 kOhm drain resistors) with gate-oxide capacitors on its outputs, and
  the bias reference back at 50 uA: 6522, 6022, 7906, 5435 and 8291 e.
- A shorter stage-3 lead (1.4 pF in place of 2.5 pF): 6376, 5889, 7714,
  5322 and 8078 e, with the gain down 10%.
- A 60 ns stage-2 differentiator in place of 44 ns, with the stage-3 lead
  at 1.1 pF: 6180, 5705, 7476, 5161 and 7826 e, with the gain down to 5.8
  mV/fC at ff_cold, which the stage ratios then restored.

The kept schematic gave 6115, 5633, 7476, 5082 and 7823 e, every figure
below the first cut's. With the tube resistors at 27 C it gave 6115, 5888,
7216, 5281 and 7569 e.

6. The drawn shaper
===================

The drawn shaper's wiring slowed every stage pole, and the shaper's
resistors were scaled to 0.75 of their values to restore the pulse
(failure note 15). On the extracted shaper the CI run of commit f2ab2bf
gives 6065, 5907, 7090, 5267 and 7448 e at tt, ss_cold, ss_hot, ff_cold
and ff_hot, every figure below the first cut's with the tube resistors at
27 C (section 4). The row stays missed at ss_hot and ff_hot, where the
preamplifier input device and the tube termination lead, as in attempt 3.
It is not shown out of reach.

7. Preamplifier on a local rail
===============================

The review of the drawn channel traced the misses at ss_hot and ff_hot to
the preamplifier input device and its load. The input device went from
1600/0.35 to 2200/0.35 and the cascode from 250/0.5 to 350/0.5, and the
load current from 2.5 mA to about 3.5 mA at tt. The load became an lvt
PMOS of 4800/1 with an lvt cascode, on a local rail made by a native
follower whose gate is an R-C filtered copy of vdd. Its gm is 0.57 of the
input device's at tt, against 0.38 before (operating points of the pulse
deck at tt on commits 2510d12 and 3941265), because the lvt device has to
run at a low overdrive to fit under the rail, so the load's share of the
noise was not cut. A 2.8 kOhm resistor from the output to vss sets the
open-loop gain for the input impedance. The DC lift was removed, which
takes its noise out of the input node, and the clamps went to L=0.5 with
their supply-side terminals on the local rail.

Before the change the CI run of commit b37a625 gave 6065, 5907, 7090, 5267
and 7448 e at tt, ss_cold, ss_hot, ff_cold and ff_hot. A ``signoff sim``
of the noise bench on commit 71f40be gives 5869, 6188, 6776, 5165 and
6748 e, so the row is met at every corner.

8. Load reference filter and cascode
====================================

The filter between the load reference and the load gate went from 19 to
38 kOhm, which moves its corner against the gate capacitance of the load
from about 200 kHz to 100 kHz. The load cascode went from 2400/0.35 to
1600/0.35 and the follower from 4000/0.9 to 8000/0.9, which lowers the
output capacitance and the peaking time at ff_hot.

Before the change the figures are those of attempt 7. A ``signoff sim``
of the noise bench on commit 2510d12 gives 5740, 5970, 6605,
5057 and 6598 e at tt, ss_cold, ss_hot, ff_cold and ff_hot. The row
is met at every corner, and the stretch row at tt. The aim of 6600 e at
ss_hot and ff_hot is missed by 5 e at ss_hot.

9. Load saturation margin
=========================

The drop across the cascode bias resistor went from about 0.2 to 0.25 V,
which gives the load 80 mV past its saturation edge at ss_cold and 1.62 V
in place of 49 mV, and the output load resistor went from 2.8 to 2.5 kOhm
to hold the input impedance near 110 Ohm at tt. The load's output
resistance rose, and with it the open-loop gain.

Before the change the figures are those of attempt 8. A ``signoff sim``
of the noise bench on commit 4aa10ad gives 5758, 5927, 6636, 5082 and
6632 e at tt, ss_cold, ss_hot, ff_cold and ff_hot. The row and the
stretch row at tt are met, and the aim of 6600 e is missed by 36 e at
ss_hot and 32 e at ff_hot.

10. Shaper servo and retune
===========================

The shaper's output servo (doc/attempts/offset.rst, attempt 4) and its
shorter poles with more gain (doc/attempts/gain.rst, section 11) followed
the preamplifier. The servo's drawn wiring cost about 0.4% of ENC, and
the higher shaper gain with the shorter poles won it back. The CI run of
commit e6fe1fb gives 5722, 5877, 6593, 5049 and 6587 e at tt, ss_cold,
ss_hot, ff_cold and ff_hot, so the row is met at every corner, the
stretch row at tt, and the aim of 6600 e at ss_hot and ff_hot.
