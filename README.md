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
common mode and not the difference. Each stage's gain is its drain
resistance times its source admittance, and its pole is that drain
resistance against gate and junction capacitance, so peaking time tracks
the oxide and resistor corners together.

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

The table below gives each row of the specification with its worst value
over the corners tt (1.80 V, 27 C), ss_cold (1.62 V, -40 C, passives high),
ss_hot (1.62 V, 105 C, passives high) and ff_cold (1.98 V, -40 C, passives
low). Every figure comes from the schematic netlists, because no block is
drawn yet, and from `signoff run signoff/channel.toml` in the CI run of
commit e07baca on a clean clone.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|---|
| gain (mV/fC) | 6 to 10 | 7.71 | 9.49 | 8.67 | 8.12 | met |
| peaking (ns) | 12 to 20 | 15.0 | 17.5 | 18.1 | 12.4 | met |
| ENC, .noise estimate (e) | below 7000 | 6504 | 5855 | 7543 | 5496 | unmet at ss_hot |
| time slew 20 to 80 fC (ns) | below 5 | 3.43 | 3.63 | 3.90 | 2.59 | met |
| bipolar tail (%) | below 5 | 0.14 | 0.21 | 0.13 | 0.08 | met |
| overload probe error (%) | below 5 | 0.12 | 0.27 | 0.39 | 0.06 | met |
| supply power (mW) | below 23 | 16.0 | | | | met |
| function, output pulses | 1 | 1 | | | | met |
| function, width (cycles) | 12 to 13 | 12.40 | 12.35 | 12.35 | 12.45 | met |
| preamplifier phase margin (deg) | above 45 | 83.5 | 80.7 | 85.9 | 83.0 | met |
| common-mode phase margin (deg) | above 45 | 80.4 | 78.0 | 76.2 | 83.2 | met |
| bias start-up (us) | below 10 | 3.4 | 6.2 | 5.1 | 2.0 | met |
| ENC at typical, stretch (e) | below 6000 | 6504 | | | | unmet |
| discriminator offset sigma, stretch (mV) | below 4 | 1.47 | | | | met |
| control logic directed test, failed checks | 0 | 0 | | | | met |
| second hits after re-arming, failed checks | 0 | 0 | | | | met |
| hits after a pulse across re-arming, failed checks | 0 | 0 | | | | met |

The last three rows are the project's own, from the directed test of the
control logic in Icarus. The rows of the model, the logic bench, the reset test and the flow are not
built yet and stand in `signoff/pending` with the ENC row. The operating
levels that no row judges are listed in the next table, from the same run.

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| preamplifier output level (V) | 0.830 | 0.789 | 0.777 | 0.898 |
| stage-1 sink VDS (mV) | 454 | 430 | 411 | 518 |
| leading-edge delay, 20 fC (ns) | 10.1 | 11.6 | 11.6 | 8.3 |

## 3. Use

The channel is simulated at one process corner and temperature with

    make sim CORNER=tt TEMP=27

which runs the whole channel with 20 fC into the tube model in plain
ngspice at 1.8 V (VDD can be given too) and prints its figures. The ENC at a
corner is printed, as an estimate from `.noise`, by

    make noise CORNER=ss TEMP=105

The whole test, as CI runs it, is

    make test

It netlists the schematics, synthesises the control logic and writes it as
SPICE of kit cells, runs the project's own tests (the directed test of the
control logic on RTL and gates, the tests of the SPICE writer and of the
benches' measurement code), then runs `signoff run` on each configuration
in `signoff/` and prints `signoff/pending`.

## 4. Tools

The project needs the tools below, which the machine image provides.

| Tool | Use |
|---|---|
| signoff | sign-off of every row at every corner |
| ngspice 45 | all analog simulation |
| xschem | netlists of the leaf cells |
| Yosys with read_slang | synthesis of the control logic |
| Icarus Verilog 13 | directed test of the control logic |
| tclsh 8.6 | build scripts and tests |
| SKY130 (sky130A) | device models and sky130_fd_sc_hd cells |

`make` and `tcl` come from Debian packages, which `.ci/run`
installs. The last line of a `signoff run` is its verdict. Only SIGNOFF PASS
is signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`, and SIGNOFF FAIL fails CI.

## 5. Run times

The channel bench at ss_cold took 101 s of CPU time in one ngspice thread
(`signoff sim signoff/channel.toml channel --corner ss_cold` at commit
3f61b59, kit loading included). Two runs at commit c637cfa took 72 and
95 s. The whole of `.ci/run` took 3 min 42 s of wall time on a clean clone on
this 8-core machine (commit e07baca).

## 6. Files

The folders hold the following.

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics (preamp, shaper, disc_amp, comparator, bias) |
| spice/ | frontend.spice and channel.spice, the levels above the cells |
| rtl/, tb/ | ctrl.sv and its directed test |
| scripts/ | synthesis, SPICE writer, netlist check, single-corner runs |
| benches/ | one ngspice deck a row group |
| signoff/ | channel.limits.toml (locked copy), channel.toml, pending |
| tests/ | cases, and the tests of the SPICE writer and of the decks' measurements |
| doc/ | design review and design failure notes |
