v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.5 W=36 nf=9 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=d1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=s1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {input pair, 36u/0.5u lvt at 0.1 mA: works down to 0.85 V input common mode at ss_hot} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=M2 L=0.5 W=36 nf=9 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=d2}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=s2}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
T {input pair, matched to M1} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M3 L=0.5 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=s1}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=vb_n}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vss}
T {split tail, 2 vb_n units, 0.1 mA} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M3b L=0.5 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=s2}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=vb_n}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=vss}
T {split tail, matched to M3} 940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=R1 W=1 L=2.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -30 0 1 {name=l17 lab=s1}
C {lab_pin.sym} 1200 30 0 1 {name=l18 lab=s2}
C {lab_pin.sym} 1180 0 0 0 {name=l19 lab=vss}
T {degeneration, about 1.2k: widens the pair's linear range to 0.3 V so the hysteresis DAC stays below the tail current} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 0 {name=M4 L=1 W=30 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l21 lab=d1}
C {lab_pin.sym} 1520 30 0 1 {name=l22 lab=d1}
C {lab_pin.sym} 1520 0 0 1 {name=l23 lab=vdd}
T {load diode, lvt at L=1 keeps d1 above 0.8 V at ss_cold} 1540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=M5 L=1 W=30 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l25 lab=d2}
C {lab_pin.sym} 20 330 0 1 {name=l26 lab=d2}
C {lab_pin.sym} 20 300 0 1 {name=l27 lab=vdd}
T {load diode, matched to M4} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 300 0 0 {name=M6 L=1 W=60 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 280 300 0 0 {name=l29 lab=d1}
C {lab_pin.sym} 320 330 0 1 {name=l30 lab=x}
C {lab_pin.sym} 320 300 0 1 {name=l31 lab=vdd}
T {mirror x2 to the gain node, L=1 for output resistance} 340 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 300 0 0 {name=M7 L=1 W=60 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 580 300 0 0 {name=l33 lab=d2}
C {lab_pin.sym} 620 330 0 1 {name=l34 lab=m}
C {lab_pin.sym} 620 300 0 1 {name=l35 lab=vdd}
T {mirror x2, matched to M6} 640 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=M8 L=2 W=20 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=l36 lab=m}
C {lab_pin.sym} 880 300 0 0 {name=l37 lab=m}
C {lab_pin.sym} 920 330 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 920 300 0 1 {name=l39 lab=vss}
T {bottom mirror diode, 0.2 mA} 940 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M9 L=2 W=20 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l40 lab=x}
C {lab_pin.sym} 1180 300 0 0 {name=l41 lab=m}
C {lab_pin.sym} 1220 330 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 1220 300 0 1 {name=l43 lab=vss}
T {bottom mirror output, matched to M8} 1240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=M10 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=l44 lab=d1}
C {lab_pin.sym} 1480 300 0 0 {name=l45 lab=out}
C {lab_pin.sym} 1520 330 0 1 {name=l46 lab=hs}
C {lab_pin.sym} 1520 300 0 1 {name=l47 lab=vss}
T {hysteresis switch: once fired, the DAC current joins the inp side and holds the output} 1540 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M11 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l49 lab=xb}
C {lab_pin.sym} 20 630 0 1 {name=l50 lab=hs}
C {lab_pin.sym} 20 600 0 1 {name=l51 lab=vss}
T {hysteresis switch: idle, the DAC current goes to vdd} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l52 lab=hs}
C {lab_pin.sym} 280 600 0 0 {name=l53 lab=hyst_0}
C {lab_pin.sym} 320 630 0 1 {name=l54 lab=h0}
C {lab_pin.sym} 320 600 0 1 {name=l55 lab=vss}
T {DAC switch} 340 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=M13 L=0.5 W=0.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l56 lab=h0}
C {lab_pin.sym} 580 600 0 0 {name=l57 lab=vb_n}
C {lab_pin.sym} 620 630 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 620 600 0 1 {name=l59 lab=vss}
T {DAC unit, 0.12 vb_n unit: 1.3 mV of hysteresis at the shaper output} 640 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l60 lab=hs}
C {lab_pin.sym} 880 600 0 0 {name=l61 lab=hyst_1}
C {lab_pin.sym} 920 630 0 1 {name=l62 lab=h1}
C {lab_pin.sym} 920 600 0 1 {name=l63 lab=vss}
T {DAC switch} 940 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=M15 L=0.5 W=0.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l64 lab=h1}
C {lab_pin.sym} 1180 600 0 0 {name=l65 lab=vb_n}
C {lab_pin.sym} 1220 630 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 1220 600 0 1 {name=l67 lab=vss}
T {DAC unit, 0.12 vb_n unit: 1.3 mV of hysteresis at the shaper output} 1240 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=M16 L=0.5 W=0.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l68 lab=h1}
C {lab_pin.sym} 1480 600 0 0 {name=l69 lab=vb_n}
C {lab_pin.sym} 1520 630 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 1520 600 0 1 {name=l71 lab=vss}
T {DAC unit, repeated for exact weights} 1540 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l72 lab=hs}
C {lab_pin.sym} -20 900 0 0 {name=l73 lab=hyst_2}
C {lab_pin.sym} 20 930 0 1 {name=l74 lab=h2}
C {lab_pin.sym} 20 900 0 1 {name=l75 lab=vss}
T {DAC switch} 40 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 900 0 0 {name=M18 L=0.5 W=0.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 870 0 1 {name=l76 lab=h2}
C {lab_pin.sym} 280 900 0 0 {name=l77 lab=vb_n}
C {lab_pin.sym} 320 930 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 320 900 0 1 {name=l79 lab=vss}
T {DAC unit, 0.12 vb_n unit: 1.3 mV of hysteresis at the shaper output} 340 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=M19 L=0.5 W=0.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 870 0 1 {name=l80 lab=h2}
C {lab_pin.sym} 580 900 0 0 {name=l81 lab=vb_n}
C {lab_pin.sym} 620 930 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 620 900 0 1 {name=l83 lab=vss}
T {DAC unit, repeated for exact weights} 640 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 900 0 0 {name=M20 L=0.5 W=0.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 870 0 1 {name=l84 lab=h2}
C {lab_pin.sym} 880 900 0 0 {name=l85 lab=vb_n}
C {lab_pin.sym} 920 930 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 920 900 0 1 {name=l87 lab=vss}
T {DAC unit, repeated for exact weights} 940 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=M21 L=0.5 W=0.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l88 lab=h2}
C {lab_pin.sym} 1180 900 0 0 {name=l89 lab=vb_n}
C {lab_pin.sym} 1220 930 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 1220 900 0 1 {name=l91 lab=vss}
T {DAC unit, repeated for exact weights} 1240 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 900 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 870 0 1 {name=l92 lab=hs}
C {lab_pin.sym} 1480 900 0 0 {name=l93 lab=hyst_3}
C {lab_pin.sym} 1520 930 0 1 {name=l94 lab=h3}
C {lab_pin.sym} 1520 900 0 1 {name=l95 lab=vss}
T {DAC switch} 1540 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M23 L=0.5 W=0.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l96 lab=h3}
C {lab_pin.sym} -20 1200 0 0 {name=l97 lab=vb_n}
C {lab_pin.sym} 20 1230 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l99 lab=vss}
T {DAC unit, 0.12 vb_n unit: 1.3 mV of hysteresis at the shaper output} 40 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1200 0 0 {name=M24 L=0.5 W=0.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1170 0 1 {name=l100 lab=h3}
C {lab_pin.sym} 280 1200 0 0 {name=l101 lab=vb_n}
C {lab_pin.sym} 320 1230 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 320 1200 0 1 {name=l103 lab=vss}
T {DAC unit, repeated for exact weights} 340 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=M25 L=0.5 W=0.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1170 0 1 {name=l104 lab=h3}
C {lab_pin.sym} 580 1200 0 0 {name=l105 lab=vb_n}
C {lab_pin.sym} 620 1230 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 620 1200 0 1 {name=l107 lab=vss}
T {DAC unit, repeated for exact weights} 640 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1200 0 0 {name=M26 L=0.5 W=0.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1170 0 1 {name=l108 lab=h3}
C {lab_pin.sym} 880 1200 0 0 {name=l109 lab=vb_n}
C {lab_pin.sym} 920 1230 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 920 1200 0 1 {name=l111 lab=vss}
T {DAC unit, repeated for exact weights} 940 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=M27 L=0.5 W=0.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l112 lab=h3}
C {lab_pin.sym} 1180 1200 0 0 {name=l113 lab=vb_n}
C {lab_pin.sym} 1220 1230 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 1220 1200 0 1 {name=l115 lab=vss}
T {DAC unit, repeated for exact weights} 1240 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1200 0 0 {name=M28 L=0.5 W=0.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 1 {name=l116 lab=h3}
C {lab_pin.sym} 1480 1200 0 0 {name=l117 lab=vb_n}
C {lab_pin.sym} 1520 1230 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 1520 1200 0 1 {name=l119 lab=vss}
T {DAC unit, repeated for exact weights} 1540 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=M29 L=0.5 W=0.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l120 lab=h3}
C {lab_pin.sym} -20 1500 0 0 {name=l121 lab=vb_n}
C {lab_pin.sym} 20 1530 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 20 1500 0 1 {name=l123 lab=vss}
T {DAC unit, repeated for exact weights} 40 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1500 0 0 {name=M30 L=0.5 W=0.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1470 0 1 {name=l124 lab=h3}
C {lab_pin.sym} 280 1500 0 0 {name=l125 lab=vb_n}
C {lab_pin.sym} 320 1530 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 320 1500 0 1 {name=l127 lab=vss}
T {DAC unit, repeated for exact weights} 340 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1500 0 0 {name=M31 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1470 0 1 {name=l128 lab=vdd}
C {lab_pin.sym} 580 1500 0 0 {name=l129 lab=x}
C {lab_pin.sym} 620 1530 0 1 {name=l130 lab=xb}
C {lab_pin.sym} 620 1500 0 1 {name=l131 lab=vdd}
T {first inverter, small to load x lightly} 640 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1500 0 0 {name=M32 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1470 0 1 {name=l132 lab=xb}
C {lab_pin.sym} 880 1500 0 0 {name=l133 lab=x}
C {lab_pin.sym} 920 1530 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 920 1500 0 1 {name=l135 lab=vss}
T {first inverter} 940 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1500 0 0 {name=M33 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 1 {name=l136 lab=vdd}
C {lab_pin.sym} 1180 1500 0 0 {name=l137 lab=xb}
C {lab_pin.sym} 1220 1530 0 1 {name=l138 lab=out}
C {lab_pin.sym} 1220 1500 0 1 {name=l139 lab=vdd}
T {output inverter, drives 10 fF and a flip-flop clock in under 0.2 ns} 1240 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1500 0 0 {name=M34 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1470 0 1 {name=l140 lab=out}
C {lab_pin.sym} 1480 1500 0 0 {name=l141 lab=xb}
C {lab_pin.sym} 1520 1530 0 1 {name=l142 lab=vss}
C {lab_pin.sym} 1520 1500 0 1 {name=l143 lab=vss}
T {output inverter} 1540 1540 0 0 0.2 0.2 {}
C {capa.sym} 0 1800 0 0 {name=C1 m=1 value=5f}
C {lab_pin.sym} 0 1770 0 1 {name=l144 lab=d1}
C {lab_pin.sym} 0 1830 0 1 {name=l145 lab=vss}
T {estimated wire} 40 1840 0 0 0.2 0.2 {}
C {capa.sym} 300 1800 0 0 {name=C2 m=1 value=5f}
C {lab_pin.sym} 300 1770 0 1 {name=l146 lab=d2}
C {lab_pin.sym} 300 1830 0 1 {name=l147 lab=vss}
T {estimated wire} 340 1840 0 0 0.2 0.2 {}
C {capa.sym} 600 1800 0 0 {name=C3 m=1 value=5f}
C {lab_pin.sym} 600 1770 0 1 {name=l148 lab=m}
C {lab_pin.sym} 600 1830 0 1 {name=l149 lab=vss}
T {estimated wire} 640 1840 0 0 0.2 0.2 {}
C {capa.sym} 900 1800 0 0 {name=C4 m=1 value=5f}
C {lab_pin.sym} 900 1770 0 1 {name=l150 lab=x}
C {lab_pin.sym} 900 1830 0 1 {name=l151 lab=vss}
T {estimated wire} 940 1840 0 0 0.2 0.2 {}
C {capa.sym} 1200 1800 0 0 {name=C5 m=1 value=3f}
C {lab_pin.sym} 1200 1770 0 1 {name=l152 lab=s1}
C {lab_pin.sym} 1200 1830 0 1 {name=l153 lab=vss}
T {estimated wire} 1240 1840 0 0 0.2 0.2 {}
C {capa.sym} 1500 1800 0 0 {name=C9 m=1 value=3f}
C {lab_pin.sym} 1500 1770 0 1 {name=l154 lab=s2}
C {lab_pin.sym} 1500 1830 0 1 {name=l155 lab=vss}
T {estimated wire} 1540 1840 0 0 0.2 0.2 {}
C {capa.sym} 0 2100 0 0 {name=C6 m=1 value=5f}
C {lab_pin.sym} 0 2070 0 1 {name=l156 lab=hs}
C {lab_pin.sym} 0 2130 0 1 {name=l157 lab=vss}
T {estimated wire} 40 2140 0 0 0.2 0.2 {}
C {capa.sym} 300 2100 0 0 {name=C7 m=1 value=3f}
C {lab_pin.sym} 300 2070 0 1 {name=l158 lab=xb}
C {lab_pin.sym} 300 2130 0 1 {name=l159 lab=vss}
T {estimated wire} 340 2140 0 0 0.2 0.2 {}
C {capa.sym} 600 2100 0 0 {name=C8 m=1 value=10f}
C {lab_pin.sym} 600 2070 0 1 {name=l160 lab=out}
C {lab_pin.sym} 600 2130 0 1 {name=l161 lab=vss}
T {estimated wire} 640 2140 0 0 0.2 0.2 {}
