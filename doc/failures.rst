.. ---------------------------------------------------------------------
.. failures.rst  design failures met and their fixes
.. ---------------------------------------------------------------------

=====================
Design failure notes
=====================

Each note gives the failure as it was seen, its cause and the fix.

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
