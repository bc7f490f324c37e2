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
senses the third stage's drain resistor taps through a 1 us filter and
trims the second stage's outputs, so the output offset is that of the
servo's own sense pair. The shaper is drawn, and every row that contains
it simulates its extracted netlist.

Each preamplifier's cascoded load and its input clamps sit on a local rail
made by a native follower whose gate is the supply filtered at 1 us, so
supply ripple in the shaper's band reaches the signal and dummy copies
alike and cancels at the shaper's input. The load current is mirrored
from the bias reference, and a resistor at the output sets the open-loop
gain, and with it the input impedance of about 110 Ohm at tt.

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
6062404 on a clean clone. The shaper is its extracted layout in every row
that contains it, the loop row takes it as a probe copy of its schematic
with the extracted wiring capacitance, and every other block is its
schematic.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Status |
|---|---|---|---|---|---|---|---|
| gain (mV/fC) | 6 to 10 | 7.75 to 9.36 | 8.13 to 9.58 | 8.13 to 9.58 | 7.18 to 9.02 | 7.59 to 9.39 | met |
| peaking (ns) | 12 to 20 | 15.0 to 16.4 | 17.2 to 18.8 | 17.2 to 18.8 | 12.7 to 13.9 | 17.7 to 19.2 | met |
| ENC, .noise estimate (e) | below 7000 | 6065 | 5907 | 7090 | 5267 | 7448 | unmet at ss_hot, ff_hot |
| time slew 20 to 80 fC (ns) | below 5 | 3.23 | 3.76 | 4.01 | 2.54 | 4.21 | met |
| bipolar tail (%) | below 5 | 0.57 | 0.65 | 0.65 | 0.37 | 0.65 | met |
| overload probe error (%) | below 5 | 0.008 | 0.035 | 0.002 | 0.005 | 0.004 | met |
| supply power (mW) | below 23 | 14.6 |  |  |  |  | met |
| function, output pulses | 1 | 1 |  |  |  |  | met |
| function, width (cycles) | 12 to 13 | 12.38 | 12.31 | 12.30 | 12.45 | 12.28 | met |
| preamplifier phase margin (deg) | above 45 | 83.7 | 81.1 | 87.4 | 83.0 | 87.7 | met |
| common-mode phase margin (deg) | above 45 | 94.4 | 94.7 | 86.9 | 91.6 | 93.4 | met |
| bias start-up (us) | below 10 | 3.3 | 6.2 | 5.0 | 1.9 | 5.3 | met |
| gain, 30 mismatch samples (mV/fC) | 6 to 10 | 8.19 to 9.16 |  | 7.68 to 8.55 |  | 7.23 to 7.98 | met |
| peaking, 30 mismatch samples (ns) | 12 to 20 | 15.2 to 15.9 |  | 18.4 to 19.1 |  | 18.8 to 19.6 | met |
| shaper output offset sigma (mV) | below 5 | 8.2 |  | 8.1 |  | 8.1 | unmet |
| hysteresis at code 15 (mV) | below 20 | 14.1 to 16.7 | 13.9 to 16.1 | 13.9 to 16.1 | 14.2 to 17.6 | 15.4 to 17.4 | met |
| hysteresis at code 0 (mV) | below 1 | 0.23 to 0.41 | 0.30 to 0.48 | 0.30 to 0.48 | 0.22 to 0.30 | 0.21 to 0.38 | met |
| ENC at typical, stretch (e) | below 6000 | 6065 |  |  |  |  | unmet |
| discriminator offset sigma, stretch (mV) | below 4 | 1.47 |  |  |  |  | met |
| stage-1 offset sigma, stretch (mV) | below 5 | 6.7 |  | 5.6 |  | 12.1 | unmet |
| model gain error at 20 fC (%) | below 5 | 0.97 | 0.66 | 2.06 | 0.20 | 1.99 | met |
| logic bench around the model, failed checks | 0 | 0 |  |  |  |  | met |
| dead-time settings within 12+3n to 13+3n periods | 8 | 8 |  |  |  |  | met |
| unknown outputs after reset, RTL and netlist | 0 | 0 |  |  |  |  | met |
| flow slack, slow corner, 5% derate (ns) | above 0 | 0.425 |  |  |  |  | met |
| flow slack, fast corner, 5% derate (ns) | above 0 | 0.173 |  |  |  |  | met |
| flow routing and DRC violations | 0 | 0 |  |  |  |  | met |
| flow derate (%) | at least 5 | 5 |  |  |  |  | met |
| flow timing loops | 0 | 0 |  |  |  |  | met |
| control logic directed test, failed checks | 0 | 0 |  |  |  |  | met |
| second hits after re-arming, failed checks | 0 | 0 |  |  |  |  | met |
| hits after a pulse across re-arming, failed checks | 0 | 0 |  |  |  |  | met |

The model row compares the real-number model, fitted at each corner from
that corner's block runs, with the transistors on the extracted shaper. The
logic rows run the RTL (and, for the reset test, the synthesised netlist)
in Icarus, and the flow rows come from the stock OpenROAD flow's own
reports. The datasheet in `doc/datasheet.rst` gives every row with its
source, the pins, the dead-time and mode tables, the power by block and
the curves.

The drawn shaper is judged alone by `signoff run signoff/shaper.toml` in the
same CI run. It has no DRC error in Magic's rules or the kit's KLayout deck,
it matches its LVS netlist, and it measures 406.4 by 261.1 um (106,098 um2)
with 6.5 pF of extracted wiring. Its one row, the output offset sigma
driven through the preamplifier's output impedance and loaded by the
discriminator's input, is 9.0 mV at tt against the 5 mV budget of the
architecture.

![Drawn shaper](doc/shaper_layout.png)

Four planted faults are caught in the same run, each a patch in
`tests/faults/` applied to a copy.

| Fault | Caught by |
|---|---|
| bias start-up device with its gate on vss | startup row |
| preamplifier feedback resistor at half length (the model's fitted transimpedance, model.pre_gain_kohm, moves from -9.9 to -5.1 kOhm at tt in a `signoff sim` of the model bench on a patched copy at commit d2d6790) | gain row |
| falling-edge synchroniser of ctrl clocked on the rising edge | logic bench |
| stage-1 triode gate drawn on the wrong output | LVS of the shaper |

The ENC at ss_hot and ff_hot and the shaper's output offset stand in
`signoff/pending` with their figures. The crossing sweep over every
combination of process, supply, temperature and passives is recorded in
`doc/corners.rst`, misses included. Over its 23 corners the only misses
are the ENC at ss_hot, ff_hot and ff at 1.98 V, 105 C, passives high
(7017 e). The attempts on gain and ENC are recorded in `doc/attempts/`.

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
balance, overload, loops and start-up benches at 23 corners and writes
`doc/corners.rst` with

    make corners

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
rejection) and the power by block are simulated on the extracted shaper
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

The whole of `.ci/run` took 7 min 16 s of wall time and 38 min of CPU time
(2217 s user, 74 s system) on a clean clone on this 8-core machine
(commit 6062404), while `make rate` ran beside it on four cores. In that
run the channel's rows took 310 s and its three planted faults 46 s, and
the shaper's one fault 12 s. The
channel bench at ss_cold, the longest single ngspice run, took 76 s of CPU
time in one thread at commit f2ab2bf, on the same design.

The make targets outside CI took the wall times below, each from a clean
clone except where a commit is named.

| Target | Wall time | Note |
|---|---|---|
| make layout | 29 s | |
| make model CORNER=ss TEMP=-40 | 62 s | layout drawn again, then one model bench |
| make flow | 64 s | two cores |
| make rate | 29 min 37 s | at 4436c79, four runs at a time, 2000 hits a setting, beside a CI run |
| make plots | 4 min 24 s | at ec2adda, three runs at a time, 87 `signoff sim` runs |
| make corners | 21 min 2 s | at f2ab2bf, two runs at a time, 23 corners of seven benches |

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
