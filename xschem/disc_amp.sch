v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {disc_amp.sch  gain-5 discriminator amplifier with trim} -400 -700 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 80 0 0 {name=p3 lab=thr_p}
C {ipin.sym} -400 120 0 0 {name=p4 lab=thr_n}
C {ipin.sym} -400 160 0 0 {name=p5 lab=trim_4}
C {ipin.sym} -400 200 0 0 {name=p6 lab=trim_3}
C {ipin.sym} -400 240 0 0 {name=p7 lab=trim_2}
C {ipin.sym} -400 280 0 0 {name=p8 lab=trim_1}
C {ipin.sym} -400 320 0 0 {name=p9 lab=trim_0}
C {opin.sym} -400 360 0 0 {name=p10 lab=outp}
C {opin.sym} -400 400 0 0 {name=p11 lab=outn}
C {ipin.sym} -400 440 0 0 {name=p12 lab=vb_n}
C {iopin.sym} -400 480 0 0 {name=p13 lab=vdd}
C {iopin.sym} -400 520 0 0 {name=p14 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.35 W=140 nf=14 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=outn}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=sa}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {signal pair, lvt 140/0.35 in 14 fingers. 0.2
mA at gm/Id 20 gives gm 4 mS and sigma Vt
0.7 mV, and leaves the tail 140 mV past its
edge at ss_cold} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 0 0 0 {name=M2 L=0.35 W=140 nf=14 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 -30 0 1 {name=l5 lab=outp}
C {lab_pin.sym} 540 0 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 580 30 0 1 {name=l7 lab=sa}
C {lab_pin.sym} 580 0 0 1 {name=l8 lab=vss}
T {signal pair, matched to M1} 620 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 0 0 0 {name=M3 L=0.35 W=140 nf=14 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1140 -30 0 1 {name=l9 lab=outp}
C {lab_pin.sym} 1100 0 0 0 {name=l10 lab=thr_p}
C {lab_pin.sym} 1140 30 0 1 {name=l11 lab=sb}
C {lab_pin.sym} 1140 0 0 1 {name=l12 lab=vss}
T {threshold pair, copy of M1 so both gains
track} 1180 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 0 0 0 {name=M4 L=0.35 W=140 nf=14 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l13 lab=outn}
C {lab_pin.sym} 1660 0 0 0 {name=l14 lab=thr_n}
C {lab_pin.sym} 1700 30 0 1 {name=l15 lab=sb}
C {lab_pin.sym} 1700 0 0 1 {name=l16 lab=vss}
T {threshold pair, matched to M3} 1740 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 0 0 0 {name=M5 L=0.5 W=40 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 -30 0 1 {name=l17 lab=sa}
C {lab_pin.sym} 2220 0 0 0 {name=l18 lab=vb_n}
C {lab_pin.sym} 2260 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 2260 0 0 1 {name=l20 lab=vss}
T {tail, 8 vb_n units, 0.4 mA. Shared, so its
mismatch gives no offset} 2300 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=M6 L=0.5 W=40 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l21 lab=sb}
C {lab_pin.sym} 2780 0 0 0 {name=l22 lab=vb_n}
C {lab_pin.sym} 2820 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 2820 0 0 1 {name=l24 lab=vss}
T {tail, 8 vb_n units, 0.4 mA} 2860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 320 0 0 {name=R1 W=3 L=12.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 290 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 0 350 0 1 {name=l26 lab=outp}
C {lab_pin.sym} -20 320 0 0 {name=l27 lab=vss}
T {load, 1.5k: gm times R gives 5, output
common mode 1.17 V at tt and 0.9 V at
ss_hot. 3 um wide for 0.3% matching} 60 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 560 320 0 0 {name=R2 W=3 L=12.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 290 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 560 350 0 1 {name=l29 lab=outn}
C {lab_pin.sym} 540 320 0 0 {name=l30 lab=vss}
T {load, matched to R1} 620 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 320 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 290 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1100 320 0 0 {name=l32 lab=trim_0}
C {lab_pin.sym} 1140 350 0 1 {name=l33 lab=trim_0_b}
C {lab_pin.sym} 1140 320 0 1 {name=l34 lab=vdd}
T {bit inverter, static} 1180 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 320 0 0 {name=M8 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 290 0 1 {name=l35 lab=trim_0_b}
C {lab_pin.sym} 1660 320 0 0 {name=l36 lab=trim_0}
C {lab_pin.sym} 1700 350 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 1700 320 0 1 {name=l38 lab=vss}
T {bit inverter, static} 1740 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 320 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 290 0 1 {name=l39 lab=outn}
C {lab_pin.sym} 2220 320 0 0 {name=l40 lab=trim_0}
C {lab_pin.sym} 2260 350 0 1 {name=l41 lab=t0}
C {lab_pin.sym} 2260 320 0 1 {name=l42 lab=vss}
T {steering switch, bit set} 2300 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 320 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 290 0 1 {name=l43 lab=outp}
C {lab_pin.sym} 2780 320 0 0 {name=l44 lab=trim_0_b}
C {lab_pin.sym} 2820 350 0 1 {name=l45 lab=t0}
C {lab_pin.sym} 2820 320 0 1 {name=l46 lab=vss}
T {steering switch, bit clear} 2860 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=M11 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l47 lab=t0}
C {lab_pin.sym} -20 640 0 0 {name=l48 lab=vb_n}
C {lab_pin.sym} 20 670 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 20 640 0 1 {name=l50 lab=vss}
T {trim unit, 1.9 uA. A step moves one unit
across, 3.8 uA or 1 mV at the shaper output.
W=1 L=4 tracks vb_n within 7% over corners,
where a fraction of the L=0.5 unit would be
under 0.5 um wide and track only within -33%
to +12%} 60 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 640 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 610 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 540 640 0 0 {name=l52 lab=trim_1}
C {lab_pin.sym} 580 670 0 1 {name=l53 lab=trim_1_b}
C {lab_pin.sym} 580 640 0 1 {name=l54 lab=vdd}
T {bit inverter, static} 620 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 640 0 0 {name=M13 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 610 0 1 {name=l55 lab=trim_1_b}
C {lab_pin.sym} 1100 640 0 0 {name=l56 lab=trim_1}
C {lab_pin.sym} 1140 670 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 1140 640 0 1 {name=l58 lab=vss}
T {bit inverter, static} 1180 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 640 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 610 0 1 {name=l59 lab=outn}
C {lab_pin.sym} 1660 640 0 0 {name=l60 lab=trim_1}
C {lab_pin.sym} 1700 670 0 1 {name=l61 lab=t1}
C {lab_pin.sym} 1700 640 0 1 {name=l62 lab=vss}
T {steering switch, bit set} 1740 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 640 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 610 0 1 {name=l63 lab=outp}
C {lab_pin.sym} 2220 640 0 0 {name=l64 lab=trim_1_b}
C {lab_pin.sym} 2260 670 0 1 {name=l65 lab=t1}
C {lab_pin.sym} 2260 640 0 1 {name=l66 lab=vss}
T {steering switch, bit clear} 2300 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 640 0 0 {name=M16 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 610 0 1 {name=l67 lab=t1}
C {lab_pin.sym} 2780 640 0 0 {name=l68 lab=vb_n}
C {lab_pin.sym} 2820 670 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 2820 640 0 1 {name=l70 lab=vss}
T {trim unit, repeated for exact weights} 2860 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=M17 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l71 lab=t1}
C {lab_pin.sym} -20 960 0 0 {name=l72 lab=vb_n}
C {lab_pin.sym} 20 990 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 20 960 0 1 {name=l74 lab=vss}
T {trim unit, repeated for exact weights} 60 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 960 0 0 {name=M18 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 930 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 540 960 0 0 {name=l76 lab=trim_2}
C {lab_pin.sym} 580 990 0 1 {name=l77 lab=trim_2_b}
C {lab_pin.sym} 580 960 0 1 {name=l78 lab=vdd}
T {bit inverter, static} 620 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 960 0 0 {name=M19 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 930 0 1 {name=l79 lab=trim_2_b}
C {lab_pin.sym} 1100 960 0 0 {name=l80 lab=trim_2}
C {lab_pin.sym} 1140 990 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 1140 960 0 1 {name=l82 lab=vss}
T {bit inverter, static} 1180 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 960 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 930 0 1 {name=l83 lab=outn}
C {lab_pin.sym} 1660 960 0 0 {name=l84 lab=trim_2}
C {lab_pin.sym} 1700 990 0 1 {name=l85 lab=t2}
C {lab_pin.sym} 1700 960 0 1 {name=l86 lab=vss}
T {steering switch, bit set} 1740 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 960 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 930 0 1 {name=l87 lab=outp}
C {lab_pin.sym} 2220 960 0 0 {name=l88 lab=trim_2_b}
C {lab_pin.sym} 2260 990 0 1 {name=l89 lab=t2}
C {lab_pin.sym} 2260 960 0 1 {name=l90 lab=vss}
T {steering switch, bit clear} 2300 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 960 0 0 {name=M22 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 930 0 1 {name=l91 lab=t2}
C {lab_pin.sym} 2780 960 0 0 {name=l92 lab=vb_n}
C {lab_pin.sym} 2820 990 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 2820 960 0 1 {name=l94 lab=vss}
T {trim unit, repeated for exact weights} 2860 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1280 0 0 {name=M23 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1250 0 1 {name=l95 lab=t2}
C {lab_pin.sym} -20 1280 0 0 {name=l96 lab=vb_n}
C {lab_pin.sym} 20 1310 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 20 1280 0 1 {name=l98 lab=vss}
T {trim unit, repeated for exact weights} 60 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 1280 0 0 {name=M24 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1250 0 1 {name=l99 lab=t2}
C {lab_pin.sym} 540 1280 0 0 {name=l100 lab=vb_n}
C {lab_pin.sym} 580 1310 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 580 1280 0 1 {name=l102 lab=vss}
T {trim unit, repeated for exact weights} 620 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1280 0 0 {name=M25 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 1250 0 1 {name=l103 lab=t2}
C {lab_pin.sym} 1100 1280 0 0 {name=l104 lab=vb_n}
C {lab_pin.sym} 1140 1310 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 1140 1280 0 1 {name=l106 lab=vss}
T {trim unit, repeated for exact weights} 1180 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1280 0 0 {name=M26 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1250 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 1660 1280 0 0 {name=l108 lab=trim_3}
C {lab_pin.sym} 1700 1310 0 1 {name=l109 lab=trim_3_b}
C {lab_pin.sym} 1700 1280 0 1 {name=l110 lab=vdd}
T {bit inverter, static} 1740 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1280 0 0 {name=M27 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 1250 0 1 {name=l111 lab=trim_3_b}
C {lab_pin.sym} 2220 1280 0 0 {name=l112 lab=trim_3}
C {lab_pin.sym} 2260 1310 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 2260 1280 0 1 {name=l114 lab=vss}
T {bit inverter, static} 2300 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1280 0 0 {name=M28 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1250 0 1 {name=l115 lab=outn}
C {lab_pin.sym} 2780 1280 0 0 {name=l116 lab=trim_3}
C {lab_pin.sym} 2820 1310 0 1 {name=l117 lab=t3}
C {lab_pin.sym} 2820 1280 0 1 {name=l118 lab=vss}
T {steering switch, bit set} 2860 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=M29 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l119 lab=outp}
C {lab_pin.sym} -20 1600 0 0 {name=l120 lab=trim_3_b}
C {lab_pin.sym} 20 1630 0 1 {name=l121 lab=t3}
C {lab_pin.sym} 20 1600 0 1 {name=l122 lab=vss}
T {steering switch, bit clear} 60 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 1600 0 0 {name=M30 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1570 0 1 {name=l123 lab=t3}
C {lab_pin.sym} 540 1600 0 0 {name=l124 lab=vb_n}
C {lab_pin.sym} 580 1630 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 580 1600 0 1 {name=l126 lab=vss}
T {trim unit, repeated for exact weights} 620 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1600 0 0 {name=M31 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 1570 0 1 {name=l127 lab=t3}
C {lab_pin.sym} 1100 1600 0 0 {name=l128 lab=vb_n}
C {lab_pin.sym} 1140 1630 0 1 {name=l129 lab=vss}
C {lab_pin.sym} 1140 1600 0 1 {name=l130 lab=vss}
T {trim unit, repeated for exact weights} 1180 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1600 0 0 {name=M32 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1570 0 1 {name=l131 lab=t3}
C {lab_pin.sym} 1660 1600 0 0 {name=l132 lab=vb_n}
C {lab_pin.sym} 1700 1630 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 1700 1600 0 1 {name=l134 lab=vss}
T {trim unit, repeated for exact weights} 1740 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1600 0 0 {name=M33 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 1570 0 1 {name=l135 lab=t3}
C {lab_pin.sym} 2220 1600 0 0 {name=l136 lab=vb_n}
C {lab_pin.sym} 2260 1630 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 2260 1600 0 1 {name=l138 lab=vss}
T {trim unit, repeated for exact weights} 2300 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1600 0 0 {name=M34 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1570 0 1 {name=l139 lab=t3}
C {lab_pin.sym} 2780 1600 0 0 {name=l140 lab=vb_n}
C {lab_pin.sym} 2820 1630 0 1 {name=l141 lab=vss}
C {lab_pin.sym} 2820 1600 0 1 {name=l142 lab=vss}
T {trim unit, repeated for exact weights} 2860 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1920 0 0 {name=M35 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1890 0 1 {name=l143 lab=t3}
C {lab_pin.sym} -20 1920 0 0 {name=l144 lab=vb_n}
C {lab_pin.sym} 20 1950 0 1 {name=l145 lab=vss}
C {lab_pin.sym} 20 1920 0 1 {name=l146 lab=vss}
T {trim unit, repeated for exact weights} 60 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 1920 0 0 {name=M36 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1890 0 1 {name=l147 lab=t3}
C {lab_pin.sym} 540 1920 0 0 {name=l148 lab=vb_n}
C {lab_pin.sym} 580 1950 0 1 {name=l149 lab=vss}
C {lab_pin.sym} 580 1920 0 1 {name=l150 lab=vss}
T {trim unit, repeated for exact weights} 620 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1920 0 0 {name=M37 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 1890 0 1 {name=l151 lab=t3}
C {lab_pin.sym} 1100 1920 0 0 {name=l152 lab=vb_n}
C {lab_pin.sym} 1140 1950 0 1 {name=l153 lab=vss}
C {lab_pin.sym} 1140 1920 0 1 {name=l154 lab=vss}
T {trim unit, repeated for exact weights} 1180 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1920 0 0 {name=M38 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1890 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 1660 1920 0 0 {name=l156 lab=trim_4}
C {lab_pin.sym} 1700 1950 0 1 {name=l157 lab=trim_4_b}
C {lab_pin.sym} 1700 1920 0 1 {name=l158 lab=vdd}
T {bit inverter, static} 1740 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1920 0 0 {name=M39 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 1890 0 1 {name=l159 lab=trim_4_b}
C {lab_pin.sym} 2220 1920 0 0 {name=l160 lab=trim_4}
C {lab_pin.sym} 2260 1950 0 1 {name=l161 lab=vss}
C {lab_pin.sym} 2260 1920 0 1 {name=l162 lab=vss}
T {bit inverter, static} 2300 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1920 0 0 {name=M40 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1890 0 1 {name=l163 lab=outp}
C {lab_pin.sym} 2780 1920 0 0 {name=l164 lab=trim_4}
C {lab_pin.sym} 2820 1950 0 1 {name=l165 lab=t4}
C {lab_pin.sym} 2820 1920 0 1 {name=l166 lab=vss}
T {sign steering, 16 units} 2860 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2240 0 0 {name=M41 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2210 0 1 {name=l167 lab=outn}
C {lab_pin.sym} -20 2240 0 0 {name=l168 lab=trim_4_b}
C {lab_pin.sym} 20 2270 0 1 {name=l169 lab=t4}
C {lab_pin.sym} 20 2240 0 1 {name=l170 lab=vss}
T {steering switch, bit clear} 60 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 2240 0 0 {name=M42 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 2210 0 1 {name=l171 lab=t4}
C {lab_pin.sym} 540 2240 0 0 {name=l172 lab=vb_n}
C {lab_pin.sym} 580 2270 0 1 {name=l173 lab=vss}
C {lab_pin.sym} 580 2240 0 1 {name=l174 lab=vss}
T {trim unit, repeated for exact weights} 620 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 2240 0 0 {name=M43 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 2210 0 1 {name=l175 lab=t4}
C {lab_pin.sym} 1100 2240 0 0 {name=l176 lab=vb_n}
C {lab_pin.sym} 1140 2270 0 1 {name=l177 lab=vss}
C {lab_pin.sym} 1140 2240 0 1 {name=l178 lab=vss}
T {trim unit, repeated for exact weights} 1180 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2240 0 0 {name=M44 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 2210 0 1 {name=l179 lab=t4}
C {lab_pin.sym} 1660 2240 0 0 {name=l180 lab=vb_n}
C {lab_pin.sym} 1700 2270 0 1 {name=l181 lab=vss}
C {lab_pin.sym} 1700 2240 0 1 {name=l182 lab=vss}
T {trim unit, repeated for exact weights} 1740 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 2240 0 0 {name=M45 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 2210 0 1 {name=l183 lab=t4}
C {lab_pin.sym} 2220 2240 0 0 {name=l184 lab=vb_n}
C {lab_pin.sym} 2260 2270 0 1 {name=l185 lab=vss}
C {lab_pin.sym} 2260 2240 0 1 {name=l186 lab=vss}
T {trim unit, repeated for exact weights} 2300 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 2240 0 0 {name=M46 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 2210 0 1 {name=l187 lab=t4}
C {lab_pin.sym} 2780 2240 0 0 {name=l188 lab=vb_n}
C {lab_pin.sym} 2820 2270 0 1 {name=l189 lab=vss}
C {lab_pin.sym} 2820 2240 0 1 {name=l190 lab=vss}
T {trim unit, repeated for exact weights} 2860 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2560 0 0 {name=M47 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2530 0 1 {name=l191 lab=t4}
C {lab_pin.sym} -20 2560 0 0 {name=l192 lab=vb_n}
C {lab_pin.sym} 20 2590 0 1 {name=l193 lab=vss}
C {lab_pin.sym} 20 2560 0 1 {name=l194 lab=vss}
T {trim unit, repeated for exact weights} 60 2600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 2560 0 0 {name=M48 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 2530 0 1 {name=l195 lab=t4}
C {lab_pin.sym} 540 2560 0 0 {name=l196 lab=vb_n}
C {lab_pin.sym} 580 2590 0 1 {name=l197 lab=vss}
C {lab_pin.sym} 580 2560 0 1 {name=l198 lab=vss}
T {trim unit, repeated for exact weights} 620 2600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 2560 0 0 {name=M49 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 2530 0 1 {name=l199 lab=t4}
C {lab_pin.sym} 1100 2560 0 0 {name=l200 lab=vb_n}
C {lab_pin.sym} 1140 2590 0 1 {name=l201 lab=vss}
C {lab_pin.sym} 1140 2560 0 1 {name=l202 lab=vss}
T {trim unit, repeated for exact weights} 1180 2600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2560 0 0 {name=M50 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 2530 0 1 {name=l203 lab=t4}
C {lab_pin.sym} 1660 2560 0 0 {name=l204 lab=vb_n}
C {lab_pin.sym} 1700 2590 0 1 {name=l205 lab=vss}
C {lab_pin.sym} 1700 2560 0 1 {name=l206 lab=vss}
T {trim unit, repeated for exact weights} 1740 2600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 2560 0 0 {name=M51 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 2530 0 1 {name=l207 lab=t4}
C {lab_pin.sym} 2220 2560 0 0 {name=l208 lab=vb_n}
C {lab_pin.sym} 2260 2590 0 1 {name=l209 lab=vss}
C {lab_pin.sym} 2260 2560 0 1 {name=l210 lab=vss}
T {trim unit, repeated for exact weights} 2300 2600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 2560 0 0 {name=M52 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 2530 0 1 {name=l211 lab=t4}
C {lab_pin.sym} 2780 2560 0 0 {name=l212 lab=vb_n}
C {lab_pin.sym} 2820 2590 0 1 {name=l213 lab=vss}
C {lab_pin.sym} 2820 2560 0 1 {name=l214 lab=vss}
T {trim unit, repeated for exact weights} 2860 2600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2880 0 0 {name=M53 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2850 0 1 {name=l215 lab=t4}
C {lab_pin.sym} -20 2880 0 0 {name=l216 lab=vb_n}
C {lab_pin.sym} 20 2910 0 1 {name=l217 lab=vss}
C {lab_pin.sym} 20 2880 0 1 {name=l218 lab=vss}
T {trim unit, repeated for exact weights} 60 2920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 2880 0 0 {name=M54 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 2850 0 1 {name=l219 lab=t4}
C {lab_pin.sym} 540 2880 0 0 {name=l220 lab=vb_n}
C {lab_pin.sym} 580 2910 0 1 {name=l221 lab=vss}
C {lab_pin.sym} 580 2880 0 1 {name=l222 lab=vss}
T {trim unit, repeated for exact weights} 620 2920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 2880 0 0 {name=M55 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 2850 0 1 {name=l223 lab=t4}
C {lab_pin.sym} 1100 2880 0 0 {name=l224 lab=vb_n}
C {lab_pin.sym} 1140 2910 0 1 {name=l225 lab=vss}
C {lab_pin.sym} 1140 2880 0 1 {name=l226 lab=vss}
T {trim unit, repeated for exact weights} 1180 2920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2880 0 0 {name=M56 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 2850 0 1 {name=l227 lab=t4}
C {lab_pin.sym} 1660 2880 0 0 {name=l228 lab=vb_n}
C {lab_pin.sym} 1700 2910 0 1 {name=l229 lab=vss}
C {lab_pin.sym} 1700 2880 0 1 {name=l230 lab=vss}
T {trim unit, repeated for exact weights} 1740 2920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 2880 0 0 {name=M57 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 2850 0 1 {name=l231 lab=t4}
C {lab_pin.sym} 2220 2880 0 0 {name=l232 lab=vb_n}
C {lab_pin.sym} 2260 2910 0 1 {name=l233 lab=vss}
C {lab_pin.sym} 2260 2880 0 1 {name=l234 lab=vss}
T {trim unit, repeated for exact weights} 2300 2920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 2880 0 0 {name=M58 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 2850 0 1 {name=l235 lab=outp}
C {lab_pin.sym} 2780 2880 0 0 {name=l236 lab=vb_n}
C {lab_pin.sym} 2820 2910 0 1 {name=l237 lab=vss}
C {lab_pin.sym} 2820 2880 0 1 {name=l238 lab=vss}
T {balance unit, cancels the half step that
two's complement steering leaves at code 0} 2860 2920 0 0 0.2 0.2 {}
C {capa.sym} 0 3200 0 0 {name=C1 m=1 value=20f}
C {lab_pin.sym} 0 3170 0 1 {name=l239 lab=outp}
C {lab_pin.sym} 0 3230 0 1 {name=l240 lab=vss}
T {estimated wire, output wire to the
comparator} 60 3240 0 0 0.2 0.2 {}
C {capa.sym} 560 3200 0 0 {name=C2 m=1 value=20f}
C {lab_pin.sym} 560 3170 0 1 {name=l241 lab=outn}
C {lab_pin.sym} 560 3230 0 1 {name=l242 lab=vss}
T {estimated wire, output wire to the
comparator} 620 3240 0 0 0.2 0.2 {}
C {capa.sym} 1120 3200 0 0 {name=C3 m=1 value=5f}
C {lab_pin.sym} 1120 3170 0 1 {name=l243 lab=sa}
C {lab_pin.sym} 1120 3230 0 1 {name=l244 lab=vss}
T {estimated wire, tail node} 1180 3240 0 0 0.2 0.2 {}
C {capa.sym} 1680 3200 0 0 {name=C4 m=1 value=5f}
C {lab_pin.sym} 1680 3170 0 1 {name=l245 lab=sb}
C {lab_pin.sym} 1680 3230 0 1 {name=l246 lab=vss}
T {estimated wire, tail node} 1740 3240 0 0 0.2 0.2 {}
C {capa.sym} 2240 3200 0 0 {name=C5 m=1 value=10f}
C {lab_pin.sym} 2240 3170 0 1 {name=l247 lab=inp}
C {lab_pin.sym} 2240 3230 0 1 {name=l248 lab=vss}
T {estimated wire, input wire} 2300 3240 0 0 0.2 0.2 {}
C {capa.sym} 2800 3200 0 0 {name=C6 m=1 value=10f}
C {lab_pin.sym} 2800 3170 0 1 {name=l249 lab=inn}
C {lab_pin.sym} 2800 3230 0 1 {name=l250 lab=vss}
T {estimated wire, input wire} 2860 3240 0 0 0.2 0.2 {}
T {============================================================
disc_amp.sch : gain-5 threshold amplifier of the discriminator
============================================================} -400 -260 0 0 0.4 0.4 {}
