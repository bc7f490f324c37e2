.. ---------------------------------------------------------------------
.. failures.rst  design failures met and their fixes
.. ---------------------------------------------------------------------

=====================
Design failure notes
=====================

Each note gives the failure as it was seen, its cause and the fix. The
figures of notes 1, 2, 5 and 10 come from runs of the single block in
plain ngspice, with a stand-in preamplifier or bias where the real one did
not exist yet. Those scratch decks are not kept.

Notes 12 to 22 give figures from ``signoff sim`` runs of the bench that
each names, or from scratch operating-point, .ac and mismatch runs of the
front end in plain ngspice with the kit files that signoff loads, which
are not kept either. Figures from a CI run name its commit. Notes 31 to
52 come from ``signoff sim`` runs of the benches on working copies of the
preamplifier and the shaper, and from scratch AC and operating-point runs
of the same decks, which are not kept.

1. Shaper sinks in triode at ss_cold
====================================

The first shaper used nfet_01v8_lvt input pairs (W=20, L=0.5) over sinks
biased at the vb_n density of 10 uA/um. With the preamplifier output at
0.81 V (vdd/2 at 1.62 V), the pair's source sat at 0.18 V and the sinks were
in triode, with an output resistance of about 6 kOhm against a source
resistor half of 11 kOhm. The gain then moved by half over the corners.
The sinks now take a local gate voltage at 2.5 uA/um with L=2, and the
stage-1 pair is a native nfet_03v3_nvt, whose source sits at about 0.5 V.

2. Native pair gain below its resistor ratio
============================================

With the native pair, stage gain was 1.7 against a resistor ratio of 2.7.
The native device has an intrinsic gain of about 13 and a body
transconductance of 15% of gm, and the top sources' output resistance
shunts the drain resistor. Stages 2 and 3 now use wide lvt pairs
(W=160, L=0.5) for gm well above 2/Rs, and the resistor ratios were set
from simulation rather than from Rz/Rs.

3. Noise deck gave no noise data
================================

A ``save`` of two node voltages ahead of ``noise`` left the analysis with
nothing to store, so ngspice aborted it. The noise analysis now runs before
the transient and its ``save`` list.

4. Corner supply overridden by the decks
========================================

Three decks carried their own ``.param vdd=1.8``. The deck comes after the
corner's header, and ngspice keeps the last definition, so those benches
ran at 1.8 V at every corner. The lines were removed, and the corner alone
sets vdd.

5. Preamplifier bias settling after power-up
============================================

The preamplifier filters its load and cascode gate biases. With 430 kOhm
and 10 pF on the load gate its current settled 15 to 20 us after the supply
ramp, which the start-up bench did not see because it held the bias cell
alone. The filter is now 100 kOhm (1 us), and the start-up bench takes the
preamplifier's supply current as one of its bias currents.

6. Shaper common-mode loops with 9 degrees at ss_hot
====================================================

The first loop bench (a signoff run of the working tree after commit
d87ea24) gave 9 to 18 degrees of common-mode phase margin at ss_hot and 38 to 47 degrees at ss_cold, with crossings near 170 MHz. The
sinks were W=240, L=2, and their gate capacitance of about 3 pF a stage
sat on the triode node inside the loop. Larger triode pairs at shorter L
brought the margin to 26 degrees, and capacitance at the drain resistor
midpoint did nothing. Sinks of W=120, L=1 give 76 degrees or more at every
corner. The drain and source resistors were scaled down by a fifth to keep
peaking and gain inside their rows.

7. ENC above 9000 e at every corner
===================================

The first noise bench gave 9600 to 12500 e (CI run of commit f935480).
The input device's flicker noise and the shaper's stage-1 sinks dominated,
with the tube termination next. A lower stage-1 source resistance, a larger input device and more
preamplifier current brought the figures to 5496 to 7543 e (CI run of
commit 3f61b59), which still misses the row at ss_hot. The attempts are
recorded in ``doc/attempts/enc.rst``.

8. Measurement faults found by the deck tests
=============================================

The tests of the decks' measurement code found three faults. The channel
deck counted output edges during reset as hits, the loop deck would have
reported a loop in positive feedback with a margin above 180 degrees, and
the noise deck read a floating node as a zero signal when the circuit
lacked it. Each deck was fixed and its test kept.

9. Control logic clear and reset
================================

A clear lasting half a clock period could not keep re-arming inside
13 + 3n periods at the worst hit phase. The clear is a short self-timed
pulse that resets the capture and all four synchroniser flops and ends
once they all read low. In Icarus, holding rst_n low from time zero left
the capture unknown while its clear was a continuous assignment, so the
clears are written as combinational always blocks.

10. Discriminator bounce and trim common mode
=============================================

At hysteresis code 0 the comparator toggled twice on a slow ramp at
ss_cold and ff_cold. A 1 uA keep-alive current on the hysteresis node and a
small regenerative kick gated by the output stopped it. A first trim that
only sank current moved the disc_amp output common mode by up to 95 mV and
left the comparator 43 mV of headroom at ss_cold. The trim now steers a
fixed set of units between the two loads.

11. Start-up pull-up in an invalid model bin
============================================

The bias cell's weak start-up pull-up, a pfet of W=0.42 and L=20, falls in
a kit bin whose channel-length modulation parameter is negative at ss and
-40 C, so ngspice's parameter check stops the run. The sign-off runs switch
that check off, which hid it. The device is now W=0.5, which lands in a
valid bin with nearly the same current, and every cell of the front end
passes the check at all four corners. ``make sim`` and ``make noise`` keep
the check on.

12. Stage gains set by parasitics
=================================

Off the first four corners the gain ran from 5.38 to 10.31 mV/fC. The
stages' nominal resistor ratios were 18.7, 3.7 and 3.6, but the sinks'
output resistance shunted the source resistors, the stage-1 native pair's
own output resistance shunted the drain resistors, and the replica raised
the stage current with vdd, so the stage gains followed gm and the supply.
Each stage gain is now a resistor ratio, with loads at L=3, sinks at L=2, a
5 V native pair at L=2 in stage 1 and a replica whose current follows vb_p
and not vref. The attempts are in doc/attempts/gain.rst.

13. ENC raised by the first gain fix
====================================

The first design that held the gain gave 7440 e at tt and 9472 e at
ff_hot. Its stage-1 source resistor had grown from 0.8 to 1.9 kOhm, which
multiplied the noise current of the stage-1 sinks by the same factor, and
its bias reference had fallen to 45 uA. Stage 1 now runs at a fifth of the
impedance of the later stages, with gate-oxide capacitors to hold its
pole, and the reference is back at 50 uA.

14. Bias core at L=2 halved the discriminator currents
======================================================

Lengthening the whole constant-gm core to L=2 for supply rejection changed
the vb_n unit device, and every vb_n mirror outside the bias cell (disc_amp
tails, comparator tails, DAC units) dropped to about half its current.
The slew row still passed, which hid it. The vb_n unit and its mirrors
inside the bias cell stay at L=0.5, and only the pfet mirror of the core is
at L=2.

15. Wiring of the drawn shaper
==============================

With its extracted netlist, the first drawn shaper gave 5.62 to
7.79 mV/fC and a peaking time up to 21.7 ns at ff_hot. The buses add about
6 pF in all and 0.3 pF on each stage-1 output, against 15 fF estimated.
Every resistor of the shaper was scaled to 0.75 of its value at the same
ratios, with the MIM capacitors scaled up to keep their time constants, so
that the wiring now forms part of each stage pole.

16. Shaper output offset
========================

The shaper's output offset sigma was 12.7 mV against a 5 mV budget, and is
8.2 mV on the extracted shaper of the final design. The current
mismatch of the stage-2 and stage-3 loads and sinks flows into the drain
resistors whatever the source network, and stage 2 has no DC path to
correct it, because its source network is a series R-C. A resistor across
that capacitor did not help, loads at L=6 reached only 9.5 mV at the cost
of 17% of the gain, and half the stage current gave 5.7 mV at the cost of
27% of the gain (scratch runs of 30 mismatch samples at tt, with the
extracted wiring added to the schematic). The row stays open.

17. Control logic clear through reset pins
==========================================

The control logic cleared itself through a loop of reset pins (done flags
to arm_n to the capture and synchronisers and back). Yosys's check cannot
see such a loop on mapped flops, and OpenSTA ignores it unless its preset
and clear arcs are enabled. The end of the clear is now clocked by a flop
on the opposite edge, and the clear holds out in mode 00, so the dead time
stays 12 + 3n to 12.5 + 3n periods. Synthesis rejects any loop that
OpenSTA finds with those arcs enabled.

18. Board resistor noise at the wrong temperature
=================================================

In ngspice 45 a resistor's noise with an instance temp comes out at that
temp plus 27 C, whatever the corner, so temp=27 computes it at 54 C. The
tube model's termination and feed resistors are noiseless, and a shorted
copy of each, scaled to 27 C through temper, supplies their noise.

19. Probe side without a name
=============================

A loop probe with one side unlabelled gives that side a generated net name,
which the netlist check rejects. Each probe side that must vanish from the
LVS netlist carries a label marked lvs_ignore=open.

20. Comparator edge read as a bounce
====================================

With trapezoidal integration, the trip bench read a one-sample glitch on
the comparator edge as a bounce at code 0. The trip bench uses gear
integration.

21. Triode pairs far below their working VDS
============================================

After the gain fix the stage current had fallen from 370 to 230 uA at
tt, and the triode pairs, still 56/0.55, sat at 18 mV VDS against the 50 mV
they are meant to hold. Their W/L is now 37 with the same gate area
(34/0.91), which brings them to 48 mV at tt (28 mV at -40 C and 79 mV at
105 C) without moving the stage poles. The common-mode margin fell from 78
to 63 degrees at ss_hot.

22. Common-mode loop at a crossing corner
=========================================

The crossing sweep found 36 degrees of common-mode margin in stage 2 at ss,
1.62 V, 105 C, passives low, where the stage current is highest (346 uA).
The triode pairs of note 21 had raised the impedance of the sinks' source
node, which lowered that loop's second pole. A 1 pF MIM capacitor (two
halves) from each stage's drain-resistor midpoint to vss now slows the
common-mode response alone, because that midpoint carries no differential
signal. The margin there is 57 degrees (loops bench, ``signoff sim``), and
at least 87 degrees at the five locked corners in the CI run of f2ab2bf.

23. Model discriminator three times too slow
============================================

The first fit of the model's discriminator timed the delay of each step
from the crossing at the ideal source, 3 kOhm ahead of the amplifier's
input. That delay held the input's own RC lag, which the fitted third
stage already carries because its output node is loaded by the same
input. The model then put the leading edge of a 20 fC pulse 15.7 ns after
the charge against 10.8 ns in the transistors (scratch runs of the model's
slew record and of the model bench's frontend deck at tt, not kept). The
delay is now timed at the amplifier's input pins, and the fit replays the
model's own rule on each measured pin waveform, with steps of 1 ns and
15 ns edges. The model's 20 to 80 fC slew is 3.0 ns (make rate at
4436c79) against 3.2 ns in the transistors at tt (CI run of 6062404).

24. Model edge scheduled in the past
====================================

With a fitted base delay of 44 ps, shorter than the 200 ps step of the
rate record, the sub-step correction of the firing instant gave a negative
wait, and no edge at all came out for most charges. The wait is now never
negative, so an edge can be late by at most the base delay.

25. Model fit refused an underdamped preamplifier
=================================================

The planted fault that halves the preamplifier's feedback resistor gives a
preamplifier with a complex pole pair (187 MHz, Q of 0.52 at tt, in a
``signoff sim`` of the model bench on a patched copy), which
the first fit, written for two real time constants, refused. Each section
is now written with the sum and product of its pole time constants, which
cover both cases, and the bench prints a complex pair as its natural
frequency and quality factor.

26. Model gain 3.5% low at ff_cold
==================================

The model's stages were linear fits to the frontend's small-signal
response, while the transistors' third stage expands: at ss_hot the
charge gain is 7.88 mV/fC at 2 fC, 8.13 at 20 fC and 8.37 at 40 fC
(scratch runs of the model bench's own frontend deck). The model's gain
error at 20 fC was 0.9 to 3.5% over the five corners in the CI run of the
merged model (worst at ff_cold). The third stage now scales its output by
exp(k |u|), with k set so that the model's 40 fC peak meets the
transistors' in the same bench. The 20 fC gain, which the row compares,
is not used by the fit. A first try took k at 60 fC, where the third stage
has begun to compress, and left 2.0% at the hot corners. With 40 fC the
error is 0.2 to 2.1% (``signoff sim`` of the model bench at each corner).

27. Model charge that followed its step
=======================================

The model's charge triangle was 40 steps long, so it held the named charge
only at the default 50 ps step, and 0.8 of it at 40 ps. The logic
testbench, written against that model, scaled its charges to make up for
it. The triangle now rises and falls over 1 ns at any step, and the
testbench injects the named charge.

28. Model step clock that never stopped
=======================================

The model stops its step clock once the chain has been quiet for 1 us, so
idle time costs nothing. Rounding left the charge current at about
-1.7e-21 A after each hit, which never compared equal to zero, and the
clock ran on 40 us after a single 20 fC hit. The current is now set to
exactly zero once no hit is in flight.

29. Reset testbench that resolved flops before reset
====================================================

A first reset testbench started the clock before asserting rst_n. Icarus
then resolved some unknown flops through its optimism about x, and a
planted copy of ctrl with one flop's reset removed passed. The clock and
hit now stay still until rst_n is asserted, and the testbench checks that
out is unknown before it, so a run that starts from known flops fails.

30. Plot deck without a measurement case
========================================

The power-by-block deck was added to make plots without a case in the
measurement tests, whose coverage check then failed CI at commit 4436c79.
The deck now has a stub with known block currents, in which the signal
preamplifier draws twice what the dummy does, so that swapped sense
sources are caught.

31. Long shaper sinks that unsettled the common-mode loops
==========================================================

Stage-2 and stage-3 sinks lengthened to 360/9, with lvt loads, cut the
shaper's output offset sigma from 8.9 to 2.5 mV on the schematic. Their
gate capacitance, about 36 pF on each triode node, put a pole near the
common-mode crossing, and the stage-2 loop had -35 degrees at tt, 105 C
and 1.62 V. At ss, 1.62 V, 105 C with passives low the bias raises the
stage current to 327 uA, and a 200/5 sink sat 81 mV inside triode, so the
sink's overdrive cannot rise there. The sinks keep their first-cut size,
and an output servo takes the offset (doc/attempts/offset.rst, attempt 3).

32. Servo sense pair saturated by the pulse
===========================================

The first servo read the stage-3 drain resistor taps directly. Its sense
pair saturated during each pulse, the integrator took a net charge and the
bipolar tail reached 6.2%. A 1 us R-C filter ahead of the sense pair keeps
it linear, and the tail is below 0.5% at every corner.

33. Servo trim pair referred to vref
====================================

With the trim pair's second gate on vref, the unequal drain voltages of
the sense mirror left 2.9 mV of systematic output offset at ss_cold. The
second gate now sits on the mirror's diode node, at which the sense pair
is balanced.

34. Narrow servo tail shorted in the layout
===========================================

A servo tail 0.42 um wide was drawn by Magic's generator with its drain
and source contacts merged, and LVS failed. The tail is now 2/20.

35. Servo trim tail in triode at ss_cold
========================================

With a standard-threshold trim pair the trim tail sat 30 mV inside
triode at ss_cold and 1.62 V. An lvt trim pair with a wider mirror gives
it 87 mV of margin there.

36. Loop deck vectors hidden by a new analysis
==============================================

The servo's two AC analyses in the loops bench made the bias loop's
vectors resolve against the newest plot, so the bias loop's gain margin
read the servo's data. The deck now selects the bias loop's plot by name
before it reads it.

37. Servo filter resistor that cost gain
========================================

Servo filter resistors of 600 to 900 um loaded the stage-3 drain resistor
taps through their body capacitance and cost gain. They are 300 um long
again, about 100 kOhm, with 2.45 pF a side.

38. Cascoded pfet load without room at 1.62 V
=============================================

A cascoded load of regular pfets did not fit at 1.62 V, because their
V_SG is 1.2 to 1.5 V at the preamplifier's current densities, which put
the load in triode at 1.5 mA. The load pair and its cascode are lvt
devices.

39. Supply rejection of a load referred to vdd
==============================================

An lvt cascoded load referred to vdd still gave only 5 to 9 dB of
rejection too little. Its 30 mS of gm needs its gates to follow vdd
within 0.1%, while the cascode node followed to 7.7% with the load near
triode (gds 4 mS). The load and the clamps moved onto a local rail made
by a native follower with a filtered gate.

40. Local rail follower in triode at ff_hot
===========================================

An nfet_03v3_nvt follower (threshold -0.26 V at ff_hot) went into triode
there, and the rejection fell to -4.9 dB. The follower is an
nfet_05v0_nvt with its gate on the filtered rail.

41. Open-loop gain set by the load's output resistance
======================================================

Without a cascode the lvt load's output resistance set the preamplifier's
open-loop gain, so the input impedance was 345 to 500 Ohm and the gain
2.8 to 4.1 mV/fC. The load is cascoded, a resistor at the output sets the
open-loop gain, and the DC lift went to free the headroom.

42. Load pair at its saturation edge at ff_cold
===============================================

At ff_cold, 105 C and 1.62 V the load carries 5.6 mA and an L=0.5 load
pair sat at its saturation edge with about 3 kOhm of output resistance,
so the gain fell to 5.33 mV/fC. The load is 4800/1, the follower wider,
and the headroom between the pair retuned.

43. Slow start-up through the load reference filter
===================================================

A 94 kOhm filter on the load reference against about 30 pF of load gate
delayed start-up to 11.7 us at ss_cold. The filter resistor is 38 kOhm.

44. Peaking past 20 ns in a mismatch sample
===========================================

One mismatch sample at ff_hot peaked at 20.07 ns, from the output
capacitance of a 2400-wide cascode and the 0.25 pF feedback capacitor.
The cascode is 1600/0.35 and the feedback capacitor 0.16 pF.

45. Load with 49 mV of margin at ss_cold
========================================

The cascode bias drop was too small, and the load had 49 mV of saturation
margin at ss_cold and 1.62 V. The bias resistor went from 4.3 to
5.6 kOhm.

46. Servo integrator referred to vss
====================================

The servo's trim pair compares the integrator node with the diode node of
the sense mirror, which follows vdd. With the integrator capacitors to
vss, supply ripple above the servo's crossing reached the trim pair's
gates as a difference, and the supply rejection fell from about +10 dB to
-4.8 dB at ss_hot on the merged design (``signoff run`` of
``signoff/channel.toml`` on commit 1645ec3). The integrator capacitors
now go to vdd, so both gates follow the supply, and the rejection is 9.7
to 12.2 dB at the five corners (``signoff sim`` of the psrr bench on the
extracted shaper).

47. Native replica in triode below zero threshold
=================================================

In the attempt at a reference-set preamplifier rail (doc/attempts/gain.rst,
section 12, not kept), a diode-connected 3.3 V native replica sat in triode
where its threshold is below zero, and the rail ran 0.22 V above its target
at ff_hot. A resistor with a bleed current held the replica's drain 0.19 V
above its gate.

48. Short native follower that passed the ripple
================================================

In the same attempt the 3.3 V native follower's output resistance was 50
to 190 Ohm, against 500 Ohm for the 5 V native, and the supply rejection
fell by up to 2.5 dB. A second native as a cascode on its drain brought it
back.

49. Rail reference current that followed vdd
============================================

In the same attempt the rail's reference stack first took a vb_p unit,
which moves by 14% from 1.62 to 1.98 V because its sink's drain follows
vdd. The stack mirrored a cascoded vb_n unit instead.

50. Headroom element with the wrong temperature trend
=====================================================

In the same attempt an lvt pfet diode set the rail's headroom. It lost
0.2 V from -40 to 105 C and starved the load at 105 C. A resistor took its
place, whose drop rises with the load's own saturation voltage.

51. Servo tail at ss, 1.62 V, 105 C, passives low
=================================================

The crossing sweep at commit 5126623 (``make corners``) found a bipolar
tail of 6.3% at ss, 1.62 V, 105 C with passives low, against at most 1%
at every other crossing. There the constant-gm bias and the low
resistors raise the servo's loop gain, and its crossing reaches 51 kHz,
against 7 to 15 kHz at the five sign-off corners (loops bench in the same
sweep). The servo then answers the pulse within the 0.5 to 3 us window in
which the tail is measured. The miss is listed in doc/corners.rst and not
mended yet. Halving the sense tail current or doubling the integrator
would bring the crossing there to about 25 kHz.

52. Overload recovery slowed by the servo
=========================================

The output servo deflects during a 100 pC pulse and recovers at its own
rate, so the 20 fC probe 2 us later carries part of that recovery. With
the servo the probe error of the judged polarity rose from at most 0.04%
to at most 1.8% at the five corners (CI runs of commits b37a625 and
e6fe1fb), and that of the other polarity to 4.3% at ss_hot. The crossing
sweep at commit 5126623 gives 15.8% for the other polarity at ss, 1.62 V,
105 C with passives low and 6.5% at ff, 1.62 V, 105 C with passives low,
above the specification's 5%. The row ``overload_other`` now holds the
other polarity at the five corners, and the two crossings are listed in
the README. A servo that holds its integrator while the shaper's output
is beyond its linear range would remove both.

Notes 53 to 73 come from ``signoff sim`` runs of the benches on working
copies of the shaper, the preamplifier, the bias cell and the model, and
from scratch decks derived from the overload bench, which are not kept.

53. Hold switches that did not conduct at ss_cold
=================================================

The first hold switches paired a regular nfet with a regular pfet. With
the stage-3 taps near 1.0 V at 1.62 V neither conducted well at ss_cold,
so the servo's filter pole fell to about 2.5 kHz and its phase margin to
26 degrees. The pfet halves are lvt devices now.

54. Integrator clamps that leaked
=================================

lvt pfet diodes with their bodies at their sources leaked 18 nA at
ff_hot and pulled the servo's DC loop gain to -5 dB. The clamps are
nfet_01v8_lvt diodes with their bodies at vss, whose body effect sets
the onset near 0.6 V and whose leakage is a few pA.

55. Trim pair whose gain followed the bias
==========================================

An undegenerated trim pair gave crossings of 12 to 44 kHz, because the
sense and trim transconductances both follow the bias current over the
thermal voltage. Two tails with 100 kOhm between the sources make the
trim gain a resistor ratio, and the crossing runs 5.2 to 15 kHz.

56. Hold that came 60 ns late
=============================

With the hold asserted only through the timer, the filter took 44 mV in
the 60 ns before the switches opened and integrated it, which left
-24 mV of baseline. The detector now opens the switches directly through
a NAND, and the timer only extends the hold.

57. Reference released off its level after power-up
====================================================

After power-up the replica node odr slewed at 0.3 uA into the integrator
capacitor, so vc was released 0.1 to 0.2 V away from it (-13 mV of
baseline at ss_cold). A latch now keeps the reset until the first hold
after rst_n ends, and two pull-downs let odr and od settle from below.

58. Charge on the filter before a short hold
============================================

Even a 3 ns delay before the hold left 2 to 3 mV on the filter
capacitors, and a 400 fC train moved vc by 65 mV (-7 mV of baseline). A
200 ns R-C lag now sits ahead of the hold switches.

59. Minimum-size logic devices in the drawing
=============================================

Devices of W = 0.42 and L = 0.15 broke the layout script's metal bars
(met1 and met2 spacing, met1 area, touching drain and source bars).
W = 2, L = 0.5 is the smallest unit the script draws.

60. Sense reference at another length
=====================================

The servo's bias unit at L = 2 against the L = 0.5 of MBP widened the
crossing spread from 2.6 to 3.6 times. It now has MBP's length, and the
sense tail's reference MSR has the tail's L = 20.

61. Detector output read as a logic level
=========================================

The window detector pulled trip_n to only about 0.75 V, and the NAND read
that as high, so no hold fired at ff_cold (+6.9 mV of baseline). The
detector current now flows into a diode and is mirrored against a
reference current, which gives a full logic level.

62. Regular-Vt window at ss_cold
================================

A window detector of regular devices did not trip on 400 fC at ss_cold,
and the mirror took 20 ns (-19.5 mV in the train at ff_cold). The
detector and its mirror are lvt devices now, and the 200 ns lag of note
58 covers the mirror's delay.

63. Output wiring to the logic row
==================================

Routing outp and outn to the servo's logic row added 63 fF to each output
and cost about 5% of gain. The detector is drawn in the stage-3 row, and
the outputs carry 22 fF for it.

64. Hit edges that moved with the time step
===========================================

With ngspice's default trtol the comparator edge moved by up to 1.5 ns
between a 10 ns and a 2.5 ns maximum step, because the step grew to
about 3 ns through the pulse's rise. The overload, train and power-up
decks set trtol=1, and their edges then lie within 0.03 ns of a run at
0.1 ns.

65. A missing edge that voided the overload run
===============================================

When a probe's edge measurement found nothing, the failed measure voided
the whole overload run, its gain error included. The edges are measured
only after the deck has seen hit low at the charge and rising in the
window, so a probe with no edge of its own leaves only its shift
unprinted.

66. Gain spread traced to the bias cell
=======================================

Runs of the high-gain point with mismatch switched off one cell at a time
showed that the bias cell carried 7.2% of the gain's spread and the
preamplifier's own mirrors 0.8%, against the preamplifier named as the
cause. The reference's single diode unit at vb_n sat at only 0.09 V
across its resistor, and its threshold error reached every vb_n user
twice. The reference now has four diode units and K = 16, and vb_pc is a
line of long nfet mirrors that feeds vb_p and the preamplifier's sinks.

67. Cascode-bias sink inside triode at the hot crossing
=======================================================

The first long sink for the preamplifier's cascode bias (32/4) sat inside
triode, and a 64/4 unit only 36 mV past its edge, at ss, 1.62 V, 105 C,
passives low, where vb_pcas is 0.26 V. A 96/4 line unit leaves it 79 mV
past its edge.

68. Gain that followed the load's saturation margin
===================================================

A unit-size cascode-bias sink on vb_n moved the load's saturation margin
and with it the open-loop gain, 0.7% of gain over mismatch. It moved onto
the long vb_pc line.

69. Draws reordered by added devices
====================================

A scratch estimate of 2.5% for the gain's sigma at the high-gain point
became 3.06% in the netlist, because added instances reorder the
mismatch draws, and the shaper's own share rose to 2.68% on the new draws.
The shaper's small source resistors and its single vb_p unit carry that
share.

70. Hold longer than the model deck's window
============================================

The hold lasts 11.7 us at ss_cold, so the model bench's first servo deck
saw the hold still high when it looked for the return. Each ramp now
starts at least 16 us after the previous reset or return.

71. Ramp below the band at ff_cold
==================================

A 54 uA ramp into the stage-2 outputs reached only 574 mV at ff_cold,
below the 588 mV band, so the hold never rose. The ramp now reaches
100 uA.

72. Planted hold fault that no row caught
=========================================

The nfet halves of the hold switches were patched onto hold instead of
hold_n, so the filter tracks while the hold is asserted. The baseline
2 us after 100 pC stayed at -4.7 to +7.3 mV at the five corners, inside
the 10 mV row, because without the old proportional path the integrator
alone moves the output by only a few millivolts in 2 us. The patch was
withdrawn. The planted servo fault is now the hold NAND fed by trip
instead of trip_b, which freezes the servo and which the loops bench's
``servo_crossing`` row catches, because no overload or train row moves
when the servo stops.

73. Bipolar tail after a held 80 fC pulse at ff, 1.62 V, -40 C
==============================================================

The crossing sweep at commit 46f2185 (``make corners``) gives a bipolar
tail of 6.96% at ff, 1.62 V, -40 C with passives high, against at most
1.8% at every other crossing. The servo's window is lowest at ff, so an
80 fC pulse trips the hold there, and while the hold lasts the integrator
keeps integrating what the filter held, including the charge the opening
switches leave on it, so the output drifts within the 0.5 to 3 us window
in which the tail is measured. This cause is inferred from the sweep and
from the 1.78% tail at ff_hot, where the window is also low, and was not
run on its own. Note 74 finds the cause and mends it.

74. Bipolar tail of a held pulse, integrated to its end
=======================================================

The balance bench read the tail only from 0.5 to 3 us after the charge,
while the hold lasts 6 to 12 us. Integrated to 40 us against a run
without charge, the tail after 80 fC at ff_hot was 104% of the lobe
(1.80% to 3 us). The 80 fC pulse leaves the window there, but the
extracted window detector raised the hold 77 ns after the charge, after
the positive lobe, and the single 200 ns lag ahead of the switches had by
then passed part of the lobe to the filter capacitors. The filter held
that error for the whole hold, the integrator integrated it, and the
servo took the area back over the following tens of microseconds.

Two trials on a copy did not mend it: switching off the sense tail while
the hold is asserted made the tail worse, because the pfet mirror then
charged vc, and cutting vc from the integrator's output branch left the
frozen filter error to be integrated after the hold.

The lag became a ladder of four 50 kOhm, 1 pF sections, which passes the
start of a pulse as the fourth power of time, so the switches open
before any of the pulse reaches them even when the window trips at the
end of the lobe (0.56% on the schematic at ff_hot, 0.5 to 1.0% from 60 to
400 fC). On the extracted shaper the tail was then still 17.6%, from the
layout. fn ran in a trunk beside hold_n, and fp and fn beside trunks of
odr and vb_sv, so the filter jumped by 210 uV when the hold rose and
back when it fell. With the held nodes in one row, the ladder's end an
still sat beside the trunks of hold_n and then trip_n, and took a
one-sided kick when the hold was released (7.4%). The hold switches, the
second filter half, the filter capacitors and the sense pair now share
one row, so aq, bq, fp and fn need no trunk, and the logic nets take the
outermost trunks beyond the supply trunks. The tail at ff_hot on the
extracted shaper is then 0.53% (signoff sim at ff_hot).

75. Operating point left in the hold by ngspice's fallback
==========================================================

In the CI run of 2f76da4 the pulse deck at tt, 1.98 V, -40 C failed
Newton's method, gmin stepping and source stepping, and ngspice fell back
on a transient operating point. That ramp trips the window detector and
sets the timer, so the run started with the hold asserted and the timer
at 0.84 V, the servo held throughout, an output offset of -37.8 mV and a
gain of 8.24 instead of 8.42 mV/fC. The row was still met. A nodeset in
frontend for ct, trip and pwr mended that deck but not a mismatch sample
at ss_cold, 1.98 V, in the next CI run (-52.4 mV). The nodeset now gives
every node of the hold logic its rest level, and both decks converge by
stepping to an operating point with the servo running. The crossing sweep
of e421cec, run before the wider nodeset, shows the same fallback in the
overload and train decks at ss, 1.98 V, -40 C, passives high (baselines
near -37 mV) and in the psrr deck at ss, 1.98 V, -40 C, passives low; the
overload and train decks there converge with the wider nodeset.
