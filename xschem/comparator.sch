v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator.sch  comparator with hysteresis and CMOS output} -400 -700 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 80 0 0 {name=p3 lab=hyst_3}
C {ipin.sym} -400 120 0 0 {name=p4 lab=hyst_2}
C {ipin.sym} -400 160 0 0 {name=p5 lab=hyst_1}
C {ipin.sym} -400 200 0 0 {name=p6 lab=hyst_0}
C {opin.sym} -400 240 0 0 {name=p7 lab=out}
C {ipin.sym} -400 280 0 0 {name=p8 lab=vb_n}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.5 W=60 nf=15 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=d1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=s1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {input pair, lvt 60/0.5 at 0.1 mA. Works from
0.9 V input common mode at ss_hot, sigma Vt
0.9 mV} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 0 0 0 {name=M2 L=0.5 W=60 nf=15 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 -30 0 1 {name=l5 lab=d2}
C {lab_pin.sym} 540 0 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 580 30 0 1 {name=l7 lab=s2}
C {lab_pin.sym} 580 0 0 1 {name=l8 lab=vss}
T {input pair, matched to M1} 620 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 0 0 0 {name=M3 L=0.5 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 -30 0 1 {name=l9 lab=s1}
C {lab_pin.sym} 1100 0 0 0 {name=l10 lab=vb_n}
C {lab_pin.sym} 1140 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1140 0 0 1 {name=l12 lab=vss}
T {split tail, 2 vb_n units, 0.1 mA} 1180 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=M3b L=0.5 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l13 lab=s2}
C {lab_pin.sym} 1660 0 0 0 {name=l14 lab=vb_n}
C {lab_pin.sym} 1700 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1700 0 0 1 {name=l16 lab=vss}
T {split tail, matched to M3} 1740 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2240 0 0 0 {name=R1 W=1 L=2.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2240 -30 0 1 {name=l17 lab=s1}
C {lab_pin.sym} 2240 30 0 1 {name=l18 lab=s2}
C {lab_pin.sym} 2220 0 0 0 {name=l19 lab=vss}
T {degeneration, 1.2k. Widens the linear range
to 0.2 V, so 100 mV of hysteresis needs only
78 uA from the DAC} 2300 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 0 0 0 {name=M4 L=1 W=30 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 2780 0 0 0 {name=l21 lab=d1}
C {lab_pin.sym} 2820 30 0 1 {name=l22 lab=d1}
C {lab_pin.sym} 2820 0 0 1 {name=l23 lab=vdd}
T {load diode, lvt at L=1 holds d1 near 0.67 V
at ss_cold} 2860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 320 0 0 {name=M5 L=1 W=30 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} -20 320 0 0 {name=l25 lab=d2}
C {lab_pin.sym} 20 350 0 1 {name=l26 lab=d2}
C {lab_pin.sym} 20 320 0 1 {name=l27 lab=vdd}
T {load diode, matched to M4} 60 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 320 0 0 {name=M6 L=1 W=60 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 290 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 540 320 0 0 {name=l29 lab=d1}
C {lab_pin.sym} 580 350 0 1 {name=l30 lab=x}
C {lab_pin.sym} 580 320 0 1 {name=l31 lab=vdd}
T {mirror x2 to the gain node} 620 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 320 0 0 {name=M7 L=1 W=60 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1140 290 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 1100 320 0 0 {name=l33 lab=d2}
C {lab_pin.sym} 1140 350 0 1 {name=l34 lab=m}
C {lab_pin.sym} 1140 320 0 1 {name=l35 lab=vdd}
T {mirror x2, matched to M6} 1180 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 320 0 0 {name=M8 L=2 W=20 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 290 0 1 {name=l36 lab=m}
C {lab_pin.sym} 1660 320 0 0 {name=l37 lab=m}
C {lab_pin.sym} 1700 350 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1700 320 0 1 {name=l39 lab=vss}
T {bottom mirror diode, 0.2 mA. L=2 for output
resistance at x} 1740 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 320 0 0 {name=M9 L=2 W=20 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 290 0 1 {name=l40 lab=x}
C {lab_pin.sym} 2220 320 0 0 {name=l41 lab=m}
C {lab_pin.sym} 2260 350 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 2260 320 0 1 {name=l43 lab=vss}
T {bottom mirror output, matched to M8} 2300 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 320 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 290 0 1 {name=l44 lab=d1}
C {lab_pin.sym} 2780 320 0 0 {name=l45 lab=out}
C {lab_pin.sym} 2820 350 0 1 {name=l46 lab=hs}
C {lab_pin.sym} 2820 320 0 1 {name=l47 lab=vss}
T {hysteresis switch. Once fired, the DAC
current joins the inp side and holds the
output} 2860 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} -20 640 0 0 {name=l49 lab=xb}
C {lab_pin.sym} 20 670 0 1 {name=l50 lab=hs}
C {lab_pin.sym} 20 640 0 1 {name=l51 lab=vss}
T {hysteresis switch. Idle, the DAC current
goes to vdd, so the rising trip point stays
at the threshold} 60 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 640 0 0 {name=M40 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 610 0 1 {name=l52 lab=d2}
C {lab_pin.sym} 540 640 0 0 {name=l53 lab=out}
C {lab_pin.sym} 580 670 0 1 {name=l54 lab=d2}
C {lab_pin.sym} 580 640 0 1 {name=l55 lab=vss}
T {regenerative kick, gate as a capacitor. As
out rises it lifts d2 by more than M10 and
hs lift d1} 620 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 640 0 0 {name=M41 L=8 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 610 0 1 {name=l56 lab=hs}
C {lab_pin.sym} 1100 640 0 0 {name=l57 lab=vb_n}
C {lab_pin.sym} 1140 670 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 1140 640 0 1 {name=l59 lab=vss}
T {keep-alive sink, about 1 uA. Pins hs and
gives code 0 about 0.1 mV of hysteresis at
the shaper output, so a slow crossing snaps
instead of bouncing} 1180 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 640 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 610 0 1 {name=l60 lab=hs}
C {lab_pin.sym} 1660 640 0 0 {name=l61 lab=hyst_0}
C {lab_pin.sym} 1700 670 0 1 {name=l62 lab=h0}
C {lab_pin.sym} 1700 640 0 1 {name=l63 lab=vss}
T {DAC switch} 1740 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 640 0 0 {name=M13 L=3.2 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 610 0 1 {name=l64 lab=h0}
C {lab_pin.sym} 2220 640 0 0 {name=l65 lab=vb_n}
C {lab_pin.sym} 2260 670 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 2260 640 0 1 {name=l67 lab=vss}
T {DAC unit, 1.26/3.2 for 3.3 uA, about 1 mV of
hysteresis at the shaper output, so code 15
stays below 20 mV at every corner. Long so that
it tracks vb_n over corners} 2300 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 640 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 610 0 1 {name=l68 lab=hs}
C {lab_pin.sym} 2780 640 0 0 {name=l69 lab=hyst_1}
C {lab_pin.sym} 2820 670 0 1 {name=l70 lab=h1}
C {lab_pin.sym} 2820 640 0 1 {name=l71 lab=vss}
T {DAC switch} 2860 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=M15 L=3.2 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l72 lab=h1}
C {lab_pin.sym} -20 960 0 0 {name=l73 lab=vb_n}
C {lab_pin.sym} 20 990 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 20 960 0 1 {name=l75 lab=vss}
T {DAC unit, repeated for exact weights} 60 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 960 0 0 {name=M16 L=3.2 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 930 0 1 {name=l76 lab=h1}
C {lab_pin.sym} 540 960 0 0 {name=l77 lab=vb_n}
C {lab_pin.sym} 580 990 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 580 960 0 1 {name=l79 lab=vss}
T {DAC unit, repeated for exact weights} 620 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 960 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 930 0 1 {name=l80 lab=hs}
C {lab_pin.sym} 1100 960 0 0 {name=l81 lab=hyst_2}
C {lab_pin.sym} 1140 990 0 1 {name=l82 lab=h2}
C {lab_pin.sym} 1140 960 0 1 {name=l83 lab=vss}
T {DAC switch} 1180 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 960 0 0 {name=M18 L=3.2 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 930 0 1 {name=l84 lab=h2}
C {lab_pin.sym} 1660 960 0 0 {name=l85 lab=vb_n}
C {lab_pin.sym} 1700 990 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 1700 960 0 1 {name=l87 lab=vss}
T {DAC unit, repeated for exact weights} 1740 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 960 0 0 {name=M19 L=3.2 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 930 0 1 {name=l88 lab=h2}
C {lab_pin.sym} 2220 960 0 0 {name=l89 lab=vb_n}
C {lab_pin.sym} 2260 990 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 2260 960 0 1 {name=l91 lab=vss}
T {DAC unit, repeated for exact weights} 2300 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 960 0 0 {name=M20 L=3.2 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 930 0 1 {name=l92 lab=h2}
C {lab_pin.sym} 2780 960 0 0 {name=l93 lab=vb_n}
C {lab_pin.sym} 2820 990 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 2820 960 0 1 {name=l95 lab=vss}
T {DAC unit, repeated for exact weights} 2860 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1280 0 0 {name=M21 L=3.2 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1250 0 1 {name=l96 lab=h2}
C {lab_pin.sym} -20 1280 0 0 {name=l97 lab=vb_n}
C {lab_pin.sym} 20 1310 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 20 1280 0 1 {name=l99 lab=vss}
T {DAC unit, repeated for exact weights} 60 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 1280 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1250 0 1 {name=l100 lab=hs}
C {lab_pin.sym} 540 1280 0 0 {name=l101 lab=hyst_3}
C {lab_pin.sym} 580 1310 0 1 {name=l102 lab=h3}
C {lab_pin.sym} 580 1280 0 1 {name=l103 lab=vss}
T {DAC switch} 620 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1280 0 0 {name=M23 L=3.2 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 1250 0 1 {name=l104 lab=h3}
C {lab_pin.sym} 1100 1280 0 0 {name=l105 lab=vb_n}
C {lab_pin.sym} 1140 1310 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 1140 1280 0 1 {name=l107 lab=vss}
T {DAC unit, repeated for exact weights} 1180 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1280 0 0 {name=M24 L=3.2 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1250 0 1 {name=l108 lab=h3}
C {lab_pin.sym} 1660 1280 0 0 {name=l109 lab=vb_n}
C {lab_pin.sym} 1700 1310 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 1700 1280 0 1 {name=l111 lab=vss}
T {DAC unit, repeated for exact weights} 1740 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1280 0 0 {name=M25 L=3.2 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 1250 0 1 {name=l112 lab=h3}
C {lab_pin.sym} 2220 1280 0 0 {name=l113 lab=vb_n}
C {lab_pin.sym} 2260 1310 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 2260 1280 0 1 {name=l115 lab=vss}
T {DAC unit, repeated for exact weights} 2300 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1280 0 0 {name=M26 L=3.2 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1250 0 1 {name=l116 lab=h3}
C {lab_pin.sym} 2780 1280 0 0 {name=l117 lab=vb_n}
C {lab_pin.sym} 2820 1310 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 2820 1280 0 1 {name=l119 lab=vss}
T {DAC unit, repeated for exact weights} 2860 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=M27 L=3.2 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l120 lab=h3}
C {lab_pin.sym} -20 1600 0 0 {name=l121 lab=vb_n}
C {lab_pin.sym} 20 1630 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 20 1600 0 1 {name=l123 lab=vss}
T {DAC unit, repeated for exact weights} 60 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 1600 0 0 {name=M28 L=3.2 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1570 0 1 {name=l124 lab=h3}
C {lab_pin.sym} 540 1600 0 0 {name=l125 lab=vb_n}
C {lab_pin.sym} 580 1630 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 580 1600 0 1 {name=l127 lab=vss}
T {DAC unit, repeated for exact weights} 620 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1600 0 0 {name=M29 L=3.2 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 1570 0 1 {name=l128 lab=h3}
C {lab_pin.sym} 1100 1600 0 0 {name=l129 lab=vb_n}
C {lab_pin.sym} 1140 1630 0 1 {name=l130 lab=vss}
C {lab_pin.sym} 1140 1600 0 1 {name=l131 lab=vss}
T {DAC unit, repeated for exact weights} 1180 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1600 0 0 {name=M30 L=3.2 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1570 0 1 {name=l132 lab=h3}
C {lab_pin.sym} 1660 1600 0 0 {name=l133 lab=vb_n}
C {lab_pin.sym} 1700 1630 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 1700 1600 0 1 {name=l135 lab=vss}
T {DAC unit, repeated for exact weights} 1740 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 1600 0 0 {name=M31 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 1570 0 1 {name=l136 lab=vdd}
C {lab_pin.sym} 2220 1600 0 0 {name=l137 lab=x}
C {lab_pin.sym} 2260 1630 0 1 {name=l138 lab=xb}
C {lab_pin.sym} 2260 1600 0 1 {name=l139 lab=vdd}
T {first inverter, small to load x lightly} 2300 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1600 0 0 {name=M32 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1570 0 1 {name=l140 lab=xb}
C {lab_pin.sym} 2780 1600 0 0 {name=l141 lab=x}
C {lab_pin.sym} 2820 1630 0 1 {name=l142 lab=vss}
C {lab_pin.sym} 2820 1600 0 1 {name=l143 lab=vss}
T {first inverter} 2860 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1920 0 0 {name=M33 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1890 0 1 {name=l144 lab=vdd}
C {lab_pin.sym} -20 1920 0 0 {name=l145 lab=xb}
C {lab_pin.sym} 20 1950 0 1 {name=l146 lab=out}
C {lab_pin.sym} 20 1920 0 1 {name=l147 lab=vdd}
T {output inverter, drives a flip-flop clock
pin and 10 fF of wire} 60 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 1920 0 0 {name=M34 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1890 0 1 {name=l148 lab=out}
C {lab_pin.sym} 540 1920 0 0 {name=l149 lab=xb}
C {lab_pin.sym} 580 1950 0 1 {name=l150 lab=vss}
C {lab_pin.sym} 580 1920 0 1 {name=l151 lab=vss}
T {output inverter} 620 1960 0 0 0.2 0.2 {}
C {capa.sym} 1120 1920 0 0 {name=C1 m=1 value=5f}
C {lab_pin.sym} 1120 1890 0 1 {name=l152 lab=d1}
C {lab_pin.sym} 1120 1950 0 1 {name=l153 lab=vss}
T {estimated wire} 1180 1960 0 0 0.2 0.2 {}
C {capa.sym} 1680 1920 0 0 {name=C2 m=1 value=5f}
C {lab_pin.sym} 1680 1890 0 1 {name=l154 lab=d2}
C {lab_pin.sym} 1680 1950 0 1 {name=l155 lab=vss}
T {estimated wire} 1740 1960 0 0 0.2 0.2 {}
C {capa.sym} 2240 1920 0 0 {name=C3 m=1 value=5f}
C {lab_pin.sym} 2240 1890 0 1 {name=l156 lab=m}
C {lab_pin.sym} 2240 1950 0 1 {name=l157 lab=vss}
T {estimated wire} 2300 1960 0 0 0.2 0.2 {}
C {capa.sym} 2800 1920 0 0 {name=C4 m=1 value=5f}
C {lab_pin.sym} 2800 1890 0 1 {name=l158 lab=x}
C {lab_pin.sym} 2800 1950 0 1 {name=l159 lab=vss}
T {estimated wire} 2860 1960 0 0 0.2 0.2 {}
C {capa.sym} 0 2240 0 0 {name=C5 m=1 value=3f}
C {lab_pin.sym} 0 2210 0 1 {name=l160 lab=s1}
C {lab_pin.sym} 0 2270 0 1 {name=l161 lab=vss}
T {estimated wire} 60 2280 0 0 0.2 0.2 {}
C {capa.sym} 560 2240 0 0 {name=C9 m=1 value=3f}
C {lab_pin.sym} 560 2210 0 1 {name=l162 lab=s2}
C {lab_pin.sym} 560 2270 0 1 {name=l163 lab=vss}
T {estimated wire} 620 2280 0 0 0.2 0.2 {}
C {capa.sym} 1120 2240 0 0 {name=C6 m=1 value=2f}
C {lab_pin.sym} 1120 2210 0 1 {name=l164 lab=hs}
C {lab_pin.sym} 1120 2270 0 1 {name=l165 lab=vss}
T {estimated wire} 1180 2280 0 0 0.2 0.2 {}
C {capa.sym} 1680 2240 0 0 {name=C7 m=1 value=3f}
C {lab_pin.sym} 1680 2210 0 1 {name=l166 lab=xb}
C {lab_pin.sym} 1680 2270 0 1 {name=l167 lab=vss}
T {estimated wire} 1740 2280 0 0 0.2 0.2 {}
C {capa.sym} 2240 2240 0 0 {name=C8 m=1 value=10f}
C {lab_pin.sym} 2240 2210 0 1 {name=l168 lab=out}
C {lab_pin.sym} 2240 2270 0 1 {name=l169 lab=vss}
T {estimated wire} 2300 2280 0 0 0.2 0.2 {}
T {============================================================
comparator.sch : discriminator comparator with 4-bit hysteresis
============================================================} -400 -260 0 0 0.4 0.4 {}
