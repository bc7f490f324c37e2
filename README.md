# gem-drift

gem-drift is one readout channel for a drift tube, built on SKY130 at 1.8 V.
A pair of identical transimpedance preamplifiers (one on the tube, one on a
dummy input) feeds a three-stage fully differential bipolar shaper. A gain-5
discriminator amplifier and a comparator with hysteresis fire on the shaped
pulse, and the control logic passes the leading edge to the output with no
clocked stage in its path. The dead time is counted from the 40 MHz clock
(12 + 3n periods, n from 0 to 7). The charge gain is 6 to 10 mV/fC at the
differential shaper output over 1.62 to 1.98 V and -40 to 105 C.

The shaper stages hold their common mode with triode transistor pairs at a
few tens of millivolts VDS, whose summed conductance follows the output
common mode and not the difference. Each stage's gain is the ratio of its
drain resistor to its source resistor, with long loads and sinks so that no
transistor conductance shunts either (in stage 1 the input pair's 1/gm is
still a third of the source resistor), and its pole is the drain resistor
against gate, junction and wiring capacitance. The stage current is a fixed
multiple of the bias reference at any supply. A slow differential servo
senses the third stage's drain resistor taps through a ladder of four
100 ns RC sections and a filter, 3.45 us from the taps to the sense gates,
and trims the second stage's outputs from an integrator, so the output
offset is that of the servo's own sense pair. The trim pair compares the
integrator with a static replica of the sense mirror, so the servo has no
proportional path from the output. A window detector on the output opens
switches between the ladder and the filter capacitors once the output
leaves about 0.55 V differential at tt (84 ns after the charge for an
80 fC pulse at ff_hot, whose output leaves the window 13 ns after it, in
an ngspice run of the balance deck on the extracted shaper of commit
2f76da4). The ladder passes the start of a pulse as the fourth power of
time, so the switches open before any of the pulse reaches the filter,
and the filter holds what it held before the pulse. A timer keeps them
open for 6 to 12 us after the output returns (model bench fits at commit
93fdd03), so an overload's recovery never reaches the integrator. While
rst_n is low the integrator is held at its reference, and the hold covers
the preamplifier's start-up after the reset. The shaper is drawn, and
every row that contains it simulates its extracted netlist.

Each preamplifier's cascoded load and its input clamps sit on a local rail
made by a native follower whose gate is the supply filtered at 1 us, so
supply ripple in the shaper's band reaches the signal and dummy copies
alike and cancels at the shaper's input. The load current is mirrored
from the bias reference through long devices at a low gm/I_D (L = 4), and
the reference itself has four diode units, so threshold mismatch moves the
preamplifier's current, and with it the gain, by little. A resistor at the
output sets the open-loop gain, and with it the input impedance of about
110 Ohm at tt.

## 1. Block diagram

The blocks are connected as shown below.

```
tube model
    | 470 pF
    in -------> preamp --+
                         +--> shaper --> disc_amp --> comparator --> hit --> ctrl --> out
    in_dummy -> preamp --+    3 stages   gain 5       hysteresis            dead time,
                              R-C        thr_p, thr_n hyst[3:0]             modes
                                         trim[4:0]
bias: constant-gm reference with start-up, vcm, distribution voltages
```

## 2. Results

The table below gives each row of the specification and the project's own
rows at the five corners: tt (1.80 V, 27 C), ss_cold (1.62 V, -40 C,
passives high), ss_hot (1.62 V, 105 C, passives high), ff_cold (1.98 V,
-40 C, passives low) and ff_hot (1.62 V, 105 C, passives high). The gain,
peaking and hysteresis rows also run at 1.62 and 1.98 V and at -40 and
105 C at each corner, and a range gives their spread there. Every figure
comes from `signoff run signoff/channel.toml` in the CI run of commit
d41148d on a clean clone (49 min 59 s of wall time, beside `make
corners`). The shaper is its extracted layout in every row that contains
it, the loop rows take it as a probe copy of its schematic with the
extracted wiring capacitance, and every other block is its schematic.
The baseline rows give the differential output 5 ns before a 20 fC probe
and the shift rows the probe's hit edge against an undisturbed hit, each
held between the negative and the positive limit.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Status |
|---|---|---|---|---|---|---|---|
| Charge gain at 20 fC (mV/fC) | 6 to 10 | 7.19 to 8.42 | 7.25 to 8.56 | 7.25 to 8.56 | 7.00 to 8.20 | 7.40 to 8.62 | met |
| Peaking time (ns) | 12 to 20 | 15.1 to 16.7 | 17.3 to 18.9 | 17.3 to 18.9 | 12.9 to 14.5 | 17.6 to 19.1 | met |
| ENC, .noise estimate (e) | below 7000 | 5699 | 5705 | 6573 | 5000 | 6537 | met |
| Time slew, 20 to 80 fC at 60 mV (ns) | below 5 | 3.25 | 4.05 | 4.04 | 2.67 | 3.97 | met |
| Bipolar tail beyond 500 ns after 80 fC (%) | below 5 | 0.14 | 1.08 | 0.71 | 0.60 | 0.07 | met |
| 20 fC gain error 2 us after 100 pC (%) | below 5 | 0.07 | 0.36 | 0.15 | 0.00 | 0.10 | met |
| the same, other polarity (%) | below 5 | 0.10 | 0.12 | 0.29 | 0.01 | 0.39 | met |
| Supply power (mW) | below 23 | 20.7 |  |  |  |  | met |
| Output pulses for one 20 fC hit | 1 | 1 |  |  |  |  | met |
| Output width at setting 0 (periods) | 12 to 13 | 12.38 | 12.30 | 12.29 | 12.43 | 12.29 | met |
| Preamplifier phase margin (deg) | above 45 | 85.9 | 88.2 | 88.4 | 84.5 | 91.9 | met |
| Common-mode and servo phase margin (deg) | above 45 | 82.6 | 85.3 | 83.8 | 80.9 | 84.0 | met |
| Servo loop crossing (kHz) | 5 to 20 | 8.34 | 5.78 | 5.84 | 12.50 | 6.16 | met |
| Bias start-up (us) | below 10 | 1.9 | 3.9 | 2.9 | 1.0 | 2.8 | met |
| Input clamp current, largest of four (uA) | below 0.1 | 7.9e-07 | 7.1e-07 | 1.4e-04 | 8.6e-07 | 3.6e-04 | met |
| Input impedance at 10 MHz (Ohm) | 100 to 150 | 110 |  |  |  |  | met |
| Supply rejection, 1 to 30 MHz (dB) | at least 0 | 11.4 | 9.6 | 10.5 | 11.2 | 11.0 | met |
| Model gain error at 20 fC (%) | below 5 | 2.08 | 2.17 | 2.76 | 1.42 | 2.21 | met |
| Baseline 2 us after 100 pC (mV) | -10 to 10 | 0.41 | 3.28 | 3.10 | -0.33 | 1.23 | met |
| the same, other polarity (mV) | -10 to 10 | -2.03 | -2.37 | -3.71 | -0.09 | -2.43 | met |
| Hit edge shift 2 us after 100 pC (ns) | -1 to 1 | -0.031 | -0.265 | -0.240 | 0.012 | -0.108 | met |
| the same, other polarity (ns) | -1 to 1 | 0.118 | 0.181 | 0.283 | 0.001 | 0.199 | met |
| Baseline after ten 400 fC pulses (mV) | -10 to 10 | -0.25 | -0.22 | -0.24 | -0.25 | -0.32 | met |
| Hit edge shift after ten 400 fC pulses (ns) | -1 to 1 | 0.020 | 0.016 | 0.019 | 0.017 | 0.040 | met |
| Baseline after a 400 kHz train of 20 to 80 fC (mV) | -10 to 10 | -0.16 | -0.15 | -0.17 | -0.17 | -0.22 | met |
| Hit edge shift after that train (ns) | -1 to 1 | 0.000 | -0.004 | 0.019 | 0.007 | 0.040 | met |
| Baseline 20 us after power-up (mV) | -5 to 5 | -0.07 | 0.51 | 0.42 | -0.29 | 0.18 | met |
| Hit edge shift 20 us after power-up (ns) | -1 to 1 | 0.010 | -0.034 | -0.021 | 0.017 | 0.020 | met |
| No hit from 6 us after power-up, then a hit | 1 | 1 | 1 | 1 | 1 | 1 | met |
| Baseline 50 us after power-up, 30 samples (mV) | -5 to 5 | -2.64 to 3.10 |  |  |  |  | met |
| Hit edge shift 50 us after power-up, 30 samples (ns) | -1 to 1 | -0.048 to 0.051 |  |  |  |  | met |
| Gain, 30 mismatch samples (mV/fC) | 6 to 10 | 7.87 to 8.56 |  | 7.58 to 8.19 |  | 7.48 to 8.07 | met |
| Gain, 30 mismatch samples at 1.98 V (mV/fC) | 6 to 10 |  | 8.17 to 9.06 |  |  |  | met |
| Gain sigma over mean, 30 samples (%) | at most 3 | 2.07 |  |  |  |  | met |
| the same at 1.98 V (%) | at most 3 |  | 2.42 |  |  |  | met |
| Peaking, 30 mismatch samples (ns) | 12 to 20 | 15.5 to 15.7 |  | 18.8 to 19.0 |  | 19.0 to 19.2 | met |
| Shaper output offset sigma (mV) | below 5 | 1.57 |  | 1.65 |  | 1.70 | met |
| Hysteresis at code 15 (mV) | below 20 | 14.0 to 16.7 | 13.8 to 16.1 | 13.8 to 16.1 | 14.1 to 17.6 | 15.1 to 17.4 | met |
| Hysteresis at code 0 (mV) | below 1 | 0.25 to 0.40 | 0.28 to 0.43 | 0.28 to 0.43 | 0.21 to 0.33 | 0.24 to 0.31 | met |
| Hysteresis rising from code 0 to 4 to 15 | 1 | 1 | 1 | 1 | 1 | 1 | met |
| Stage-1 offset sigma, stretch (mV) | below 5 | 4.3 |  | 4.4 |  | 4.1 | met |
| ENC at typical, stretch (e) | below 6000 | 5699 |  |  |  |  | met |
| Discriminator offset sigma, stretch (mV) | below 4 | 1.76 |  |  |  |  | met |
| Logic bench, failed checks | 0 | 0 |  |  |  |  | met |
| Dead-time settings met | 8 | 8 |  |  |  |  | met |
| Directed test of ctrl, failed checks | 0 | 0 |  |  |  |  | met |
| Second hits after re-arming, failed checks | 0 | 0 |  |  |  |  | met |
| Hits after a pulse across re-arming, failed checks | 0 | 0 |  |  |  |  | met |
| Unknown outputs after reset | 0 | 0 |  |  |  |  | met |
| Slack at the slow corner, 5% derate (ns) | above 0 | 0.425 |  |  |  |  | met |
| Slack at the fast corner, 5% derate (ns) | above 0 | 0.173 |  |  |  |  | met |
| Routing and DRC violations | 0 | 0 |  |  |  |  | met |
| Flow derate (%) | at least 5 | 5 |  |  |  |  | met |
| Timing loops | 0 | 0 |  |  |  |  | met |

The model row compares the real-number model, fitted at each corner from
that corner's block runs, with the transistors on the extracted shaper. The
logic rows run the RTL (and, for the reset test, the synthesised netlist)
in Icarus, and the flow rows come from the stock OpenROAD flow's own
reports. The datasheet in `doc/datasheet.rst` gives every row with its
source, the pins, the dead-time and mode tables, the power by block and
the curves.

The drawn shaper is judged alone by `signoff run signoff/shaper.toml` in the
same CI run, which ends in SIGNOFF PASS. It has no DRC error in Magic's
rules or the kit's KLayout deck, it matches its LVS netlist, and it
measures 571.2 by 441.6 um (252,260 um2), with 120 extracted capacitors
(`make layout` at commit 2f76da4). Its one row, the
output offset sigma driven through the preamplifier's output impedance and
loaded by the discriminator's input, is 1.72 mV at tt against the 5 mV
budget of the architecture.

![Drawn shaper](doc/shaper_layout.png)

Five planted faults are caught in the same run, each a patch in
`tests/faults/` applied to a copy.

| Fault | Caught by |
|---|---|
| bias start-up device with its gate on vss | startup row |
| preamplifier feedback resistor at half length (the model's fitted transimpedance, model.pre_gain_kohm, moves from -9.9 to -5.1 kOhm at tt in a `signoff sim` of the model bench on a patched copy at commit d2d6790) | gain row |
| falling-edge synchroniser of ctrl clocked on the rising edge | logic bench |
| servo's hold NAND fed by the window detector's trip instead of trip_b, so the servo is held whenever the output is in its window | servo crossing row |
| stage-1 triode gate drawn on the wrong output | LVS of the shaper |

Every row of the channel is met at every corner, the three stretch rows
included, and `signoff/pending` holds only the charge mode and the
array, which are not built yet, with their locked rows.

The crossing sweep over every combination of process, supply, temperature
and passives is recorded in `doc/corners.rst`, misses included (`make
corners SWEEP_JOBS=4` at commit e421cec, 6514 s of wall time beside two
CI runs). Over its 23 corners six figures miss, at two crossings. The
bipolar tail, integrated to 40 us, is 11.72% at ss, 1.62 V, 105 C,
passives low, where the first 500 ns after the charge leave a net
positive area that the servo takes back later; that miss is not mended.
Elsewhere the tail is at most 2.74% (0.51% at ff, 1.98 V, 105 C, passives
high). At ss, 1.98 V, -40 C, passives high, the overload and train decks
fell back on ngspice's transient operating point under the partial
nodeset of e421cec, which left the hold asserted, so the baselines after
100 pC of either polarity and after the trains read -37.3, -37.6, -37.1
and -18.9 mV and the rate train's edge -1.31 ns. The same two decks run by hand there with the
nodeset of d41148d converge by source stepping and give 0.24 and
-0.03 mV after 100 pC, -0.25 and -0.15 mV after the trains, and edges
within 0.021 ns. The psrr deck at ss, 1.98 V, -40 C, passives low fell
back in the same way, and its figure is inside the span given below. Over
the other crossings the servo crosses at 5.78 to 13.6 kHz, the baseline after
100 pC of either polarity stays within 3.7 mV and the probe's edge within
0.28 ns, the baselines after the trains and after power-up within 0.48
and 0.51 mV, and the gain spans 6.79 to 8.62 mV/fC, the ENC 5000 to
6573 e and the supply rejection 3.3 to 13.6 dB. The preamplifier's load
cascode M7 at ss, 1.62 V, 105 C, passives low sits 36 mV inside triode
by its BSIM saturation voltage (an operating point printed from the
pulse deck at commit f60b0ef, which no bench prints). The
attempts on gain, ENC and the output offset are recorded in
`doc/attempts/`.

## 3. Use

The channel is simulated at one process corner and temperature with

    make sim CORNER=tt TEMP=27

which runs the whole channel with 20 fC into the tube model in plain
ngspice at 1.8 V (VDD can be given too) and prints its figures. The ENC at a
corner is printed, as an estimate from `.noise`, by

    make noise CORNER=ss TEMP=105

The shaper is drawn, checked with Magic's DRC and the kit's KLayout deck,
compared with its LVS netlist by netgen and extracted for capacitance by

    make layout

The crossing sweep, which is not part of CI, runs the pulse, noise, slew,
balance, overload, loops, start-up, psrr, train and power-up benches at
23 corners and
writes `doc/corners.rst` with

    make corners SWEEP_JOBS=5

where SWEEP_JOBS (2 by default) is the number of corners run at a time.

The real-number model is fitted at one corner, and its gain at 20 fC
compared with the transistors', by

    make model CORNER=ss TEMP=-40

which runs the model bench at the sign-off corner of that process and
temperature side (VDD can be given too), prints both gains and every
fitted parameter, and leaves the parameters in `build/model`. The
leading-edge time slew from 10 to 400 fC and the hit efficiency at a
400 kHz Poisson rate, on the model fitted at tt, are recorded in
`doc/rate.rst` with its two curves by

    make rate

The control logic goes through the stock OpenROAD flow (sky130hd, slow and
fast corners with a 5% derate) by

    make flow

which prints the slack, violation, derate and loop figures from the
flow's own reports. The datasheet's curves (the shaped pulse at the five
corners, peak and gain against charge, ENC, hysteresis, trim, supply
rejection, the output after 100 pC of either polarity) and the power by
block are simulated on the extracted shaper
through `doc/plots/plots.toml` and drawn by the gnuplot scripts in
`doc/plots/`, each writing one PNG in `doc/`, with

    make plots

CI runs none of make model, make rate, make flow or make plots by
themselves, though the model and flow benches run inside `signoff run`.
The figures read off the curves are kept in `build/plots/figures.txt`.

The whole test, as CI runs it, is

    make test

It netlists the schematics, synthesises the control logic (failing on any
logic loop) and writes it as SPICE of kit cells, draws the shaper, runs
the project's own tests (the directed test of the control logic on RTL and
gates, the loop check, the tests of the SPICE writer, of the probe copy,
of the benches' measurement code, of the model fit and rate records, of
the logic bench's summary, of the flow report reader and reset count, and
of the curve generator), then runs `signoff run` on each configuration in
`signoff/` and prints `signoff/pending`.

## 4. Tools

The project needs the tools below, which the machine image provides.

| Tool | Use |
|---|---|
| signoff | sign-off of every row at every corner, and extraction of the drawn shaper |
| ngspice 45 | all analog simulation |
| xschem | netlists of the leaf cells, and the LVS netlist of the shaper |
| Yosys with read_slang | synthesis of the control logic |
| OpenSTA (sta) | the loop check of the synthesised control logic |
| Icarus Verilog 13 | the model, the logic bench, the reset test and the directed test |
| OpenROAD and OpenROAD-flow-scripts ($FLOW_HOME) | the stock flow of the control logic |
| Magic, netgen, KLayout | drawing, DRC, LVS and extraction of the shaper |
| tclsh 8.6 | build scripts and tests |
| SKY130 (sky130A) | device models and sky130_fd_sc_hd cells |
| gnuplot 6 | the datasheet's curves (make plots and make rate only) |

`make` and `tcl` come from Debian packages, which `.ci/run` installs.
gnuplot comes from the Debian package gnuplot-nox, which CI does not
need. The last line of a `signoff run` is its verdict. Only SIGNOFF PASS
is signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`, and SIGNOFF FAIL fails CI.

## 5. Run times

The whole of `.ci/run` took 29 min 50 s of wall time on a clean clone of
commit 2f76da4 on this 8-core machine with nothing else running (193 min
of user CPU time), where the balance deck still stepped at up to 5 ns,
49 min 59 s on commit d41148d beside `make corners` (four runs at a time), and
48 min 21 s on commit e421cec beside the same sweep. At 2f76da4 the
channel's spec rows took 1404 s of the 29 min 50 s. The balance deck
takes 51 s at ff_hot and 53 s at ss_cold with its 10 ns steps (the CI
decks of 2f76da4 run by hand, two at a time on an idle machine). The 30 mismatch samples of the power-up bench took about 17 min of
CPU time, 33 s a sample, in a `signoff sim` of that bench at tt at commit
2503628, and the overload, train and power-up benches took 51, 40 and
24 s of wall time at ss_cold, each alone, in `signoff sim` runs at commit
478ce23 on the servo of that time.

The make targets outside CI took the wall times below, each from a clean
clone except where a commit is named.

| Target | Wall time | Note |
|---|---|---|
| make layout | 29 s | |
| make model CORNER=ss TEMP=-40 | 62 s | layout drawn again, then one model bench |
| make model-typical | 91 s | wrote the parameters of commit 5126623 |
| make flow | 64 s | two cores |
| make rate | 44 min 50 s | at 374578e, four runs at a time, 2000 hits a setting, beside make corners and a CI run |
| make plots | 5 min 20 s | at 5126623, three runs at a time, beside make corners |
| make corners SWEEP_JOBS=4 | 108 min 34 s | at e421cec, four runs at a time, 23 corners of ten benches, beside two CI runs |

## 6. Files

The folders hold the following.

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics (preamp, shaper, disc_amp, comparator, bias) |
| spice/ | frontend.spice and channel.spice, the levels above the cells |
| rtl/, tb/ | ctrl.sv, its directed test, logic bench and reset test |
| model/ | the real-number model, its fit and its rate and gain testbenches |
| flow/ | the OpenROAD flow configuration, SDC and script of ctrl |
| layout/ | the Magic script that draws the shaper, and its checks |
| scripts/ | synthesis, SPICE writer, netlist check, probe copy, sweep page, curve data, rate record, logic and reset benches, flow report reader, single-corner runs |
| benches/ | one ngspice deck a row group, and the flow bench |
| signoff/ | channel.limits.toml (locked copy), channel.toml, shaper.toml, pending |
| corners/ | the crossing sweep's configuration |
| tests/ | cases, planted faults, and the tests of the loop check, the SPICE writer, the probe copy, the decks' measurements, the model fit and rate records, the logic bench summary, the flow report reader, the reset count and the curve generator |
| doc/ | datasheet, design review, design failure notes, attempts, corner sweep, rate record, layout picture, curves |
| doc/plots/ | configuration, decks and gnuplot scripts of the datasheet curves |
