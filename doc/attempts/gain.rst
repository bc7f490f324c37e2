==========================================================
Gain and peaking over supply and temperature
==========================================================

1. Cause
========

The first cut's stage gains were set by transistor parasitics and not by
its resistors. The nominal ratios were 18.7, 3.7 and 3.6, and the stages
gave 4 to 6, 2.3 to 2.9 and 1.6 to 2.3 at 7 MHz, because four conductances
stood in parallel with the resistors:

- The stage sinks (L=1) sat 0.25 to 0.45 V above their triode node, so
  their output resistance (5 to 26 kOhm) shunted the source resistors. It
  fell at the low supply and at 105 C, where the sinks entered triode.
- The stage-1 native pair (nfet_03v3_nvt, L=0.9, the longest length the
  kit models) had 3 to 5 kOhm of output resistance and 1/gm of 500 Ohm
  against 800 Ohm of source resistance.
- The PMOS loads (L=1) had 50 kOhm against a 15 kOhm drain resistor.
- The replica held its triode gate at 0.58 vdd, so the stage current rose
  41% from 1.62 to 1.98 V at 105 C, and the constant-gm core (L=0.5) added
  12% more.

Each attempt below was run with benches/pulse.sp at the four supply and
temperature ends of each corner (gain in mV/fC, peaking in ns). The
attempts were scratch runs of the same deck in plain ngspice with the kit
files that signoff loads. Attempt 5 was then run by
``signoff sim signoff/channel.toml pulse`` and gave the same figures, and
section 8 comes from CI on the extracted shaper.
ss_cold and ss_hot share their supply and temperature ends, so they share
a row.

2. First cut
============

The table below gives the figures before any change.

============== ============= ===============
Corner         Gain          Peaking
============== ============= ===============
tt             6.29 to 8.82  14.66 to 15.85
ss_cold/hot    6.91 to 9.49  16.81 to 18.12
ff_cold        5.46 to 8.14  12.43 to 13.27
ff_hot         5.38 to 8.72  17.28 to 18.03
============== ============= ===============

3. Attempt 1: ratios at a lower impedance
=========================================

Drain resistors of 10 kOhm and source resistors of 2.5 kOhm, loads and
sinks at L=2, a triode device under the sink reference so that the replica
current no longer follows vref, and the output level at 0.65 vdd. The
spread fell to about 19%, but the gain fell to a third, because the
stage-1 native pair still set its own gain and the stage poles moved.

============== ============= ===============
Corner         Gain          Peaking
============== ============= ===============
tt             2.94 to 3.67  16.79 to 17.64
ss_cold/hot    3.13 to 3.79  19.26 to 20.18
ff_cold        2.59 to 3.52  14.22 to 14.93
ff_hot         2.78 to 3.67  19.97 to 20.97
============== ============= ===============

4. Attempt 2: 5 V native input and higher ratios
================================================

The stage-1 pair became nfet_05v0_nvt at L=2 (150 kOhm of output
resistance), the triode pairs went back to 56/0.55, and the source
resistors were halved. The gain reached the window, but fell 21% from
-40 to 105 C at ff_cold: the PMOS loads at L=2 lost their output
resistance at 105 C, where the stage current is highest.

============== ============= ===============
Corner         Gain          Peaking
============== ============= ===============
tt             7.08 to 9.21  13.84 to 14.78
ss_cold/hot    7.60 to 9.53  15.87 to 16.90
ff_cold        6.20 to 8.74  11.73 to 12.54
ff_hot         6.89 to 9.26  16.41 to 17.58
============== ============= ===============

5. Attempt 3: L=3 loads at 0.62 vdd
===================================

Loads of 360/3 and the output level at 0.62 vdd, to share the headroom
between loads and sinks. Every locked combination met the target, but the
crossing ss, passives low, 105 C, 1.62 V gave 10.77 mV/fC: there the
constant-gm current is 35% above ss_hot and the stage-2 sinks were pushed
into triode.

============== ============= ===============
Corner         Gain          Peaking
============== ============= ===============
tt             7.59 to 8.95  14.41 to 15.65
ss_cold/hot    8.03 to 9.23  16.54 to 17.85
ff_cold        6.84 to 8.53  12.21 to 13.32
ff_hot         7.09 to 9.02  17.06 to 18.54
============== ============= ===============

6. Attempt 4: lower stage current and an L=2 bias core
======================================================

The stage current became 4.7 vb_p units (about 200 uA a side), the
replica's degeneration was scaled exactly with its sink ratio, and the
bias core, its mirrors and the vb_p and vb_pc sinks went to L=2 at the same
W/L. Every combination of the crossing sweep stayed within 6.66 to
9.22 mV/fC. This design raised the ENC at every corner (7440 e at tt,
9472 e at ff_hot), so it was not kept: the stage-1 source resistor had
grown from 0.8 to 1.9 kOhm, which multiplied the sinks' noise, and the
bias reference had fallen to 45 uA.

============== ============= ===============
Corner         Gain          Peaking
============== ============= ===============
tt             7.42 to 9.02  14.56 to 15.86
ss_cold/hot    7.83 to 9.22  16.75 to 18.14
ff_cold        6.66 to 8.71  12.28 to 13.45
ff_hot         7.34 to 9.02  17.24 to 18.69
============== ============= ===============

7. Attempt 5: stage 1 at a lower impedance (kept)
=================================================

Stage 1 keeps its ratio of 5.2 at 5 kOhm and 0.96 kOhm, with a 400/2
native pair, and a pair of gate-oxide capacitors (MC1P, MC1N) restores
its pole. The bias resistor went back to 50 uA, the stage-2
differentiator to 60 ns and the stage-3 lead to 5 ns. The ENC is below the
first cut's at every corner (6214, 5746, 7530, 5182 and 7884 e at tt,
ss_cold, ss_hot, ff_cold and ff_hot), and the time slew at ff_hot is
4.42 ns.

============== ============= ===============
Corner         Gain          Peaking
============== ============= ===============
tt             7.07 to 8.58  14.46 to 15.74
ss_cold/hot    7.51 to 8.81  16.60 to 17.96
ff_cold        6.31 to 8.22  12.24 to 13.34
ff_hot         7.03 to 8.62  17.06 to 18.41
============== ============= ===============

8. The drawn shaper (kept)
==========================

On its extracted netlist the attempt-5 shaper gave 5.62 to 7.79 mV/fC and
up to 21.7 ns, because the drawn wiring slowed every stage pole (failure
note 15). Every shaper resistor went to 0.75 of its value at the same
ratios, with the MIM capacitors scaled to keep their time constants, and
the stage-2 source resistor was then trimmed for the gain. The triode
pairs went to 34/0.91 with the same gate area (failure note 21), and a
common-mode lag capacitor went on each drain-resistor midpoint (failure
note 22). The table below is the CI run of commit f2ab2bf, on the
extracted shaper.

============== ============= ===============
Corner         Gain          Peaking
============== ============= ===============
tt             7.75 to 9.36  15.0 to 16.4
ss_cold/hot    8.13 to 9.58  17.2 to 18.8
ff_cold        7.18 to 9.02  12.7 to 13.9
ff_hot         7.59 to 9.39  17.7 to 19.2
============== ============= ===============

9. What is left
===============

Gain and peaking meet the specification's 6 to 10 mV/fC and 12 to 20 ns
at every corner and every supply and temperature end, on the extracted
shaper, and in 30 mismatch samples at tt, ss_hot and ff_hot. Three figures
miss the tighter target of 6.5 to 9.5 mV/fC and 13 to 19 ns: 9.58 mV/fC at
ss, -40 C and 1.98 V, 12.7 ns at ff_cold, -40 C and 1.98 V, and 19.2 ns at
ff_hot, 105 C and 1.62 V. The peaking spread (1.51 between ff_cold and
ff_hot) follows the high_po sheet corner, which moves every stage pole
together, so the 13 to 19 ns target (a ratio of 1.46) cannot hold with
these resistors. About 10% of gain still follows the supply, through the
preamplifier's current (its L=0.5 load mirrors vb_p). Stage 1 is not yet a
pure ratio: its pair's 1/gm is 240 Ohm at tt and 300 Ohm at ss_hot against
720 Ohm of source resistance (scratch operating points), so its gain moves
by about 7% with gm over temperature.

10. Preamplifier load on a local rail
=====================================

Before this change the load mirrored vb_p through an L=0.5 device, and
both that device and the vb_p sink in the bias cell saw the supply across
them, so the load current rose with vdd. The load is now an lvt cascode
pair mirrored from a vb_n sink with an lvt cascode, on a local rail made
by a native follower (supply rejection, finding R26). The rail itself
still follows vdd at DC, and the output sits at the input device's V_GS,
so the 0.36 V of supply range falls across the load pair. The lvt devices
have a low output resistance near their saturation edge, which sets part
of the open-loop gain next to the 2.5 kOhm load resistor, and the
constant-gm reference current rises by about 7% over the same range
(operating points of the pulse deck at ss_cold, -40 C, on commit
3941265).

The table below gives the gain at tt at the four supply and temperature
ends, in mV/fC. The first column is a ``signoff sim`` of the pulse bench
at tt on commit 3941265, and the second on commit 4aa10ad.

============== ============ ============
End            Before       After
============== ============ ============
1.62 V, -40 C  8.25         6.60
1.98 V, -40 C  9.36         8.07
1.62 V, 105 C  7.75         7.36
1.98 V, 105 C  8.60         8.14
============== ============ ============

The gain now rises by 22% from 1.62 to 1.98 V at -40 C and by 11% at
105 C, against 13% and 11% before, so the supply dependence is not
removed. The gain rows hold at every corner and end, from 6.48 to
8.51 mV/fC. At the point of the high-gain mismatch row (ss_cold, 1.98 V,
-40 C) the gain fell from 9.58 mV/fC in the CI run of commit b37a625 to
8.13 mV/fC. From the operating points, a cascode that keeps the load's
output resistance well above the load resistor would need about 0.2 V
more under the rail at 1.62 V than the design has.

11. Shorter poles for the charge cell's load
============================================

The charge-to-time cell will put up to 40 fF on each shaper output. On
commit 1645ec3 the pulse bench at ff_hot (105 C, 1.62 V) already peaked at
19.53 ns, and the gain at tt was 7.67 mV/fC against the 8.5 mV/fC aimed
at. Every drain resistor was therefore made 5% shorter, and the source
networks were lowered with it, each series R-C keeping its time constant
through a larger MIM capacitor. That alone gave 19.24 ns at ff_hot and
19.37 ns with the extra 40 fF a side (scratch runs without mismatch on the
working copy before commit 0c59487), which left too little room for the
mismatch spread. The stage-1 gate-oxide capacitors were then cut from
0.6 to 0.45 pF, which shortened the ff_hot peaking by another 0.29 ns.
Shorter poles also raise the pulse gain, because less of the pulse is
lost to the stage-2 differentiator and to the tube network's returning
charge, so the stage-1 source resistor was brought back to nearly its
old length to hold the gain near 8.5 mV/fC at tt.

The sizes are listed below, with the resistance of one unit at typical
from the kit's res_high_po model.

=============== ========================== ==========================
Device          Before                     After
=============== ========================== ==========================
RZA_1, RZB_1    1/10.26, 3.64 kOhm         1/9.75, 3.48 kOhm
RZA_2, RZB_2    1/21.91, 7.34 kOhm         1/20.81, 6.99 kOhm
RZA_3 to RZD_3  1/10.955, 3.86 kOhm        1/10.41, 3.69 kOhm
RS1A, RS1B      1/1.04, 708 Ohm            1/1.01, 698 Ohm
RS2A, RS2B      1/2.8, 1.27 kOhm           1/2.52, 1.18 kOhm
RS3A, RS3B      1/21.91, 7.34 kOhm         1/20.81, 6.99 kOhm
R3A, R3B        1/3.31, 1.43 kOhm          1/2.98, 1.32 kOhm
CS2A, CS2B      107.5 x 53.75, 23.1 pF     113.3 x 56.65, 25.7 pF
CS3A, CS3B      30.1 x 15.05, 1.8 pF       31.73 x 15.865, 2.0 pF
MC1P, MC1N      24/3, 0.6 pF               18/3, 0.45 pF
=============== ========================== ==========================

The resistor ratios are 4.98, 5.93 and 6.62 (stage 3 at mid-band), against
5.14, 5.79 and 6.45 before, so the ratios give 2% of the gain and the
shorter poles the rest.

The table below compares the pulse bench without mismatch before and after,
over the four supply and temperature ends of each corner. The first
column is ``signoff sim signoff/channel.toml pulse --samples 0`` on commit
1645ec3 (tt, ff_cold and ff_hot only), and the second is
``signoff sim signoff/channel.toml pulse`` at the five corners on commit
fc4280f. Both are on the extracted shaper.

========== ============================ ============================
Corner     Before, mV/fC and ns         After, mV/fC and ns
========== ============================ ============================
tt         6.38 to 7.84, 15.54 to 16.96 6.93 to 8.59, 15.06 to 16.46
ss_cold    not run                      6.91 to 8.97, 17.25 to 18.64
ss_hot     not run                      6.91 to 8.97, 17.25 to 18.64
ff_cold    6.27 to 7.64, 13.19 to 14.76 6.82 to 8.38, 12.79 to 14.32
ff_hot     6.46 to 7.98, 18.12 to 19.53 7.01 to 8.74, 17.55 to 18.95
========== ============================ ============================

At tt, 1.8 V and 27 C the gain rose from 7.67 to 8.39 mV/fC and the
peaking time fell from 15.93 to 15.45 ns.

11.1 Trial with the charge cell's load
--------------------------------------

The charge cell's input was stood in for by raising cw_shp and cw_shn in
the frontend netlist from 20 to 60 fF, and the pulse bench was run at
ff_hot with its 30 mismatch samples. The capacitors were then put back.
The table below gives the peaking time, from
``signoff sim signoff/channel.toml pulse --corner ff_hot`` on commit
fc4280f with and without the change.

============== =============== ================ =================
Output load    Nominal         30 samples       Gain, 30 samples
============== =============== ================ =================
20 fF a side   18.95 ns        18.64 to 19.24   7.14 to 8.39
60 fF a side   19.07 ns        18.76 to 19.36   7.03 to 8.27
============== =============== ================ =================

The extra 40 fF costs 0.12 ns, less than the estimate of finding R22 of
the design review, and the longest sample stays 0.64 ns inside the
specification's 20 ns.

12. Preamplifier rail on a reference (not kept)
===============================================

At -40 C the gain rose by 22% from 1.62 to 1.98 V at tt. Operating points
and AC runs of the psrr deck that ``signoff sim`` wrote at tt, -40 C, on
commit 1645ec3 give the figures below for the signal preamplifier. The
load's output resistance is r_o7 (1 + g_m7 r_o3), and the open-loop gain
is g_m1 times the output node's resistance.

=========================================== ========== ==========
Quantity                                    1.62 V     1.98 V
=========================================== ========== ==========
vdp                                         1.225 V    1.539 V
out                                         0.701 V    0.705 V
M3 V_SD                                     0.218 V    0.266 V
M3 saturation margin                        91 mV      136 mV
M3 r_o                                      493 Ohm    709 Ohm
M7 V_SD                                     0.303 V    0.566 V
M7 saturation margin                        186 mV     461 mV
M7 r_o                                      247 Ohm    322 Ohm
Load output resistance                      4.5 kOhm   9.1 kOhm
Output node resistance                      1.56 kOhm  1.88 kOhm
M1 drain current                            2.50 mA    2.76 mA
M1 g_m                                      57.3 mS    62.4 mS
Open-loop gain                              89         118
Loop gain at 1 MHz, tube at the input       5.33       6.68
Loop crossing                               17.8 MHz   22.1 MHz
Input impedance at 10 MHz                   139 Ohm    110 Ohm
Transimpedance at 10 MHz                    9.54 kOhm  9.57 kOhm
Reference current of the bias cell          39.1 uA    42.0 uA
Preamplifier output peak at 20 fC           11.61 mV   13.72 mV
Gain                                        6.38       7.79
=========================================== ========== ==========

Two causes add up. The local rail followed vdd, and the 0.31 V that it
rose fell across the lvt load pair, whose output resistance doubled
against the 2.5 kOhm load resistor. The reference current rose by 7.6%,
because the K=4 devices of the constant-gm core have their drains on
pref, which moves with vdd (0.32 to 0.67 V of V_DS), and M1's g_m rose
with it. The transimpedance does not move, but the input impedance does,
and the charge that the preamplifier does not take within the shaping
time is lost to the tube's termination.

Two scratch runs of the pulse deck at tt, -40 C and 1.98 V (written by
``signoff sim`` on commit 1645ec3 and edited by hand) split the rise. With
the follower's filter fed from a 1.62 V source, the gain was 7.17 mV/fC
and the preamplifier's peak 12.26 mV. With both preamplifiers also biased
from a second bias cell supplied at 1.62 V, they were 6.91 mV/fC and
11.65 mV, against 6.38 mV/fC and 11.61 mV at 1.62 V. The preamplifier is
then flat, and the shaper and the rest of the channel still carry 8.3%
at -40 C, which no change to the preamplifier can remove.

The change sets vdp from a reference instead of vdd. One vb_n unit with an
lvt cascode (MS, MC) feeds a pfet mirror of 80/2 (MD, MQ), whose current
flows down a stack of a 3.3 V native (MN, 100/0.5), an 18 kOhm res_high_po
(RH) and an nfet diode at M1's current density (MR, 35/0.35). The
follower is a 3.3 V native of 8000/0.5 (M13) whose gate takes the top of
MN through the old 1 us filter, so vdp lands on the top of RH, one M1
V_GS plus the drop across RH above vss, at any supply. The 3.3 V native
has a V_GS of -0.25 to 0.05 V against 0.2 to 0.4 V for the 5 V native,
which leaves room under 1.62 V for a second native of the same size (M14)
as a cascode on its drain. Without it the short native passed about
-20 dB of supply ripple to vdp, against -33 dB before, and the supply
rejection fell by 1.5 to 2.5 dB. A 47 kOhm resistor (RS) with about
4 uA holds MN's drain 0.19 V above its gate, as M14 holds M13's, so that
the replica stays saturated where the native's threshold is below zero.
The load resistor went from 2.5 to 2.9 kOhm (7.5 squares) to hold the
input impedance near 110 Ohm at tt.

The table below gives the gain at tt at the four supply and temperature
ends, in mV/fC. The first column is a ``signoff sim`` of the pulse bench
on commit 1645ec3 and the second on commit e6ac97d.

============== ============ ============
End            Before       After
============== ============ ============
1.62 V, -40 C  6.38         6.45
1.98 V, -40 C  7.79         7.50
1.62 V, 105 C  7.14         7.71
1.98 V, 105 C  7.84         8.05
============== ============ ============

The rise from 1.62 to 1.98 V fell from 22% to 16% at -40 C and from 10% to
4.4% at 105 C, so the 5% aim is met at 105 C and missed at -40 C. Over the
same range vdp now moves by 57 mV at -40 C against 0.31 V before, the
input impedance from 136 to 119 Ohm and the loop gain at 1 MHz by 14%
against 25% (operating points and AC runs of the psrr deck on commit
e6ac97d). The rest is the reference current, which still sets M1's g_m,
and the 8.3% of the shaper and its bias. A cascode on the K=4 devices of
the bias core would remove the first, but it changes every block's bias
and has about 0.1 V of headroom at 1.62 V and -40 C.

The drop across RH rises with the constant-gm current, from about 0.47 V
at -40 C to 0.75 V at 105 C, which follows the load's own saturation
voltage but leaves little room above vdp at 105 C and 1.62 V. There, at
ff_hot, M14 and MN run below saturation (margins of -27 and -57 mV in an
operating point of the psrr deck at ff_hot on commit e6ac97d), and the
reference follows vdd a little, which is part of the remaining
4.4%. The drop also scales with the bias current itself, so a sample whose
reference current is low loses load headroom as well as g_m. In the
mismatch run at ss_cold, 1.98 V, sample 14 has its stack current 24% low
and vdp 0.14 V low, and gives 6.10 mV/fC. The gain mismatch row at that
point spans 6.10 to 8.73 mV/fC, against 6.81 to 8.82 mV/fC on commit
1645ec3 (``signoff sim`` of the pulse bench at ss_cold and 1.98 V, 30
samples on each commit). The row is met, but with little margin. A
headroom element with a flatter temperature coefficient, less tied to the
bias current, would free both ends.

The table below gives the rows that the change can move at each corner,
from ``signoff sim`` of their benches on commit e6ac97d. Gain and
peaking span the four supply and temperature ends, and PM is the
preamplifier's phase margin.

========= ============ ============ ======= ========= ======= ========
Corner    Gain         Peaking      ENC     Rejection PM      Start-up
          (mV/fC)      (ns)         (e)     (dB)      (deg)   (us)
========= ============ ============ ======= ========= ======= ========
tt        6.45 to 8.05 15.8 to 16.7 5751    -1.78     85      2.2
ss_cold   6.45 to 8.40 18.1 to 19.0 5934    0.40      88      5.2
ss_hot    6.45 to 8.40 18.1 to 19.0 6545    -4.78     88      3.2
ff_cold   6.36 to 7.39 13.4 to 14.3 5155    0.37      83      1.3
ff_hot    6.29 to 8.14 18.5 to 19.4 6564    -4.59     90      2.9
========= ============ ============ ======= ========= ======= ========

The second table holds the other rows at each corner, from the same
commit.

========= ======= ======== ========= ========== ======== =====
Corner    Slew    Balance  Overload  Overload   Function Model
          (ns)    (%)      (%)       other (%)  (cycles) (%)
========= ======= ======== ========= ========== ======== =====
tt        3.48    0.38     0.86      3.40       12.36    1.88
ss_cold   4.58    0.26     0.85      2.10       12.26    2.33
ss_hot    4.11    0.09     1.84      4.81       12.29    2.57
ff_cold   3.07    0.20     0.05      0.74       12.41    1.92
ff_hot    4.28    0.42     0.62      3.60       12.27    2.53
========= ======= ======== ========= ========== ======== =====

The saturation margins of the preamplifier at ss_cold, 1.62 V, from an
operating point of the psrr deck on commit e6ac97d, are given below.
The clamps M5 and M6 are off and are left out.

=========== =========== =========== ===========
Device      Margin (mV) Device      Margin (mV)
=========== =========== =========== ===========
M1          93          M12         149
M2          453         M13         148
M3          77          M14         228
M7          156         MQ          107
M8          100         MD          1146
M8C         480         MC          104
M9          117         MS          79
M10a, M10b  103         MN          177
M11         564         MR          646
=========== =========== =========== ===========

The change was not kept. It was made on the shaper of commit 1645ec3,
before the shaper's gain and poles were retuned (section 11), and it
leaves the gain mismatch row at the high-gain point 0.1 mV/fC above its
6 mV/fC floor, with two devices of the new reference below saturation at
ff_hot and 1.62 V. The supply rejection figures in its table were taken
before the servo's integrator moved to vdd (failure note 46). The
preamplifier stays as in section 10. The gain rows and the mismatch rows
hold at every corner, and the 20 fC gain still rises by about a fifth
from 1.62 to 1.98 V at -40 C. A cascode on the K=4 devices of the bias
core and a headroom reference with a flatter temperature trend are the
next steps, to be made together with the shaper's bias.

13. Gain over the supply as it stands
=====================================

The design of commit e6fe1fb (section 10 with the shaper of section 11
and the servo) gives the gain at tt at the four supply and temperature
ends below, in mV/fC, from a ``signoff sim`` of the pulse bench at tt on
commit 413995d, whose circuits are those of e6fe1fb.

============== ============
End            Gain
============== ============
1.62 V, -40 C  6.93
1.98 V, -40 C  8.52
1.62 V, 105 C  7.75
1.98 V, 105 C  8.59
============== ============

The gain rises by 23% from 1.62 to 1.98 V at -40 C and by 11% at 105 C.
Every row holds, the gain rows from 6.82 to 8.97 mV/fC over the corners
and ends and the high-gain mismatch row from 7.34 to 9.82 mV/fC (CI run
of commit e6fe1fb). The supply dependence that finding R19 asked to
remove is not removed. Sections 10 and 12 give its two causes, the local
rail's headroom and the constant-gm reference current, and the next
attempt.

14. Gain spread over mismatch
=============================

Over the 30 mismatch samples of the pulse bench the gain's sigma was 6.2%
of its mean at tt and 8.6% at ss, 1.98 V, -40 C, passives high (the
high-gain point), against the 3% of the architecture. The preamplifier's
output level followed the gain in every sample, but so did the dummy's,
and the two levels moved together. The spread came from the bias cell,
which every block shares, and not from the preamplifier's own mirror.

14.1 Cause
----------

The decks that ``signoff sim`` wrote for the high-gain point on commit
a3cfa58 were run again by hand with the mismatch switched off in one cell
at a time (the subcircuit parameter MC_MM_SWITCH=0, or mult=1e8 on single
devices). Each share below is the sigma of the per-sample difference
from the full run, over the mean gain.

================= ==========
Mismatch removed  Share
================= ==========
bias cell         7.2%
preamplifier      0.8%
================= ==========

With both removed, the shaper and the rest of the channel left 2.2%.

Nominal runs at the same point, with one size changed at a time, gave the
sensitivities below.

=========================================== ==========
Change                                      Gain
=========================================== ==========
preamplifier reference sinks 5% wider       +1.2%
vb_p unit sink in the bias cell 5% wider    +2.4%
bias resistor R1 5% shorter                 +5.0%
=========================================== ==========

The shaper's stage current (vb_p) moves the gain twice as much as the
preamplifier's current. Both were mirrored by 5/0.5 units on vb_n, and the
reference itself moved by 5 to 6% because its one diode unit at vb_n
(threshold sigma about 2.4 mV) sat against a V_R of only 0.09 V. That
diode's threshold reached every vb_n consumer twice, once through the
reference current and once through the mirror, so the preamplifier's
reference sinks varied by 9.4% and the pfet copies of pref by 5.6%.

14.2 Change
-----------

The reference is built from four diode units with K = 16, and the
preamplifier and vb_p take their current from pfet copies of pref through
a line of long nfet mirrors, vb_pc, which the preamplifiers did not use
before. The table below lists the sizes.

============ ======================================= ========================================
Device       Before                                  After
============ ======================================= ========================================
bias M1      5/0.5 diode on vb_n                     M1 to M1d, four units
bias M2a-d   4 x 5/0.5 (K = 4)                       4 x 80/0.5 (K = 16)
bias R1      1/4.4, 1.85 kOhm                        4/8.1, 3.0 kOhm (V_R 0.16 V at tt)
bias M3, M4  160/2                                   640/2
bias M5      10/0.5 diode on vb_p                    M5 to M5d, four units (200 uA)
bias M6      5/0.5 sink on vb_n                      M6a to M6d, 93.4/4 sinks on vb_pc
bias M9      5/0.5 sink on vb_n                      160/2 pfet copy of pref (50 uA)
bias M10     10/0.5 pfet diode under R3              96/4 nfet diode, the vb_pc line
bias R3      1/36                                    removed
bias C4      vdd to vb_pc                            vb_pc to vss
preamp M9    160/0.5 lvt cascode on vb_n             removed
preamp M10   2 x 5/0.5 sinks on vb_n (93 uA)         173.2/4 sink on vb_pc (93 uA)
preamp M12   5/0.5 sink on vb_n                      93.4/4 sink on vb_pc
============ ======================================= ========================================

The long devices run at a V_GS of 0.66 V at tt (about 0.13 V of
overdrive), so their threshold sigma of about 0.2 mV moves their current
by about 0.2%. The preamplifier's reference sink needs no cascode, because
its output resistance at L=4 is high. The cascode-bias sink M12 moved to
the line as well, because its unit's mismatch shifted the load's
saturation margin and with it the open-loop gain (0.7% of gain at the
high-gain point). At tt the reference current, the shaper's current and
the preamplifier's current are those of before within 0.3%. At ss_cold,
1.62 V the reference is 6.9% higher, the shaper's current 8.6% and the
preamplifier's 5.8%, because K = 16 changes the reference's process and
temperature trend (2% at ff_hot). The preamplifier's output level moves
by at most 2 mV (0.607 to 0.712 V over tt, ss_cold and ff_hot). These
figures come from operating points of the bias cell and one
preamplifier, on the netlists of commits a3cfa58 and f60b0ef.

The saturation margins of the changed devices at ss_cold, 1.62 V, from an
operating point of the bias cell and one preamplifier on the netlists of
commit f60b0ef, are given below.

=========== =========== =========== ===========
Device      Margin (mV) Device      Margin (mV)
=========== =========== =========== ===========
bias M4     696         bias M6a-d  235
bias M2a-d  214         bias M9     831
bias M1-M1d 707         bias M10    604
bias M5-M5d 1112        preamp M10  329
bias M3     1139        preamp M12  185
=========== =========== =========== ===========

14.3 Results
------------

The table below gives the gain's sigma over its mean and its range over
the 30 samples. Before is ``signoff sim signoff/channel.toml pulse
--corner tt --out build/sim_p`` and ``signoff sim signoff/channel.toml
pulse --corner ss_cold --at vdd=1.98 --at temp=-40 --samples 30 -j 2
--out build/sim_mch0`` on commit a3cfa58. After is the same pair of
commands with ``--samples 30 -j 2`` on commit f60b0ef.

===================== ===================== =====================
Point                 Before                After
===================== ===================== =====================
tt                    6.18%, 7.48 to 9.27   2.75%, 7.83 to 8.79
ss, 1.98 V, -40 C     8.61%, 7.34 to 9.82   3.06%, 8.18 to 9.29
===================== ===================== =====================

The row at tt is met and the row at the high-gain point is missed at
3.06%. The same decomposition on commit f60b0ef puts the shaper's own
mismatch at 2.68% with the bias cell and the preamplifier at 1.40%, of
which the reference takes 1.24%. Within the shaper, its res_high_po
resistors alone give 2.28% and the unit that mirrors vb_p 0.89%. Each
netlist change reorders the random draws, and over four orders at that
point the shaper alone gave 1.8 to 2.7%, so the row at the high-gain
point can only be met with margin once the shaper's resistors match
better. Four
more diode units and K = 64 in the reference (a scratch run on the same
draws) gave 2.96%, for about 0.7 mW more (estimated from the added
current).

The other rows at the five corners, from ``signoff sim
signoff/channel.toml BENCH --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2``
on the netlists of commit f60b0ef, are given below. Gain and peaking span
the four supply and temperature ends, and PM is the preamplifier's phase
margin.

========= ============ ============ ======= ========= ======= ========
Corner    Gain         Peaking      ENC     Rejection PM      Start-up
          (mV/fC)      (ns)         (e)     (dB)      (deg)   (us)
========= ============ ============ ======= ========= ======= ========
tt        7.40 to 8.67 15.0 to 16.5 5682    12.5      85.9    1.88
ss_cold   7.46 to 8.80 17.1 to 18.7 5686    10.8      88.2    3.88
ss_hot    7.46 to 8.80 17.1 to 18.7 6557    12.2      88.4    2.88
ff_cold   7.18 to 8.44 12.7 to 14.3 4982    11.9      84.5    1.01
ff_hot    7.62 to 8.88 17.4 to 18.9 6521    12.5      91.9    2.76
========= ============ ============ ======= ========= ======= ========

The input impedance at 10 MHz is 110 Ohm at tt, the power 20.6 mW at tt
(19.8 mW before), the clamp current at most 3.6e-04 uA, the overload
error at most 1.79% and 4.36% for the other polarity, the shaper output
offset sigma 1.57 to 1.69 mV and the stage-1 offset sigma 3.5 to 4.0 mV
(6.0 to 6.2 mV before). The mismatch rows hold at tt, ss_hot and ff_hot,
from 7.45 to 8.79 mV/fC and 15.3 to 19.0 ns. Slew, balance, hysteresis
and the discriminator offset hold at the five corners.

At ss, 1.62 V, 105 C, passives low (``signoff sim corners/sweep.toml
pulse --corner ss_1v62_hot_low --at vdd=1.62 --at temp=105 --samples 0 -j 2
--out build/sim_x`` on commit f60b0ef, operating point of its deck by
hand) the load cascode M7 sits 36 mV inside triode and the load M3 173 mV
past saturation. The preamplifier runs at 5.7 mA there, and the stack
under vdp has only 0.14 V of margin to share, so it was not mended. The
reference cascode M8C is 17 mV inside triode at that crossing and
168 mV inside triode at ff_hot, 1.62 V, as before this change.

With the held servo of offset attempt 5 merged, the draws of the shaper
moved again, and the CI run of commit 46f2185 on a clean clone gives a
gain sigma of 2.13% of the mean at tt (7.85 to 8.51 mV/fC) and 2.38% at
ss, 1.98 V, -40 C (8.20 to 8.93 mV/fC), both inside the 3% of the rows
``gain_uniformity`` and ``gain_uniformity_high``. The margin at the
high-gain point depends on the draws, as the 3.06% above shows, and the
shaper's small source resistors and its single vb_p unit carry most of
it.
