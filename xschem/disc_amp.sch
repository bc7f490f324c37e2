v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.35 W=120 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=outn}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=sa}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {signal pair, 120u/0.35u lvt, 12 fingers: 0.2 mA, gm near 3.5 mS, sigma Vt about 0.8 mV, lvt keeps the tail saturated at ss_cold} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=M2 L=0.35 W=120 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=outp}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=sa}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
T {signal pair, matched to M1} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=M3 L=0.35 W=120 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=outp}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=thr_p}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=sb}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vss}
T {threshold pair, same as M1 so both gains track} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 0 0 0 {name=M4 L=0.35 W=120 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=outn}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=thr_n}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=sb}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=vss}
T {threshold pair, matched to M3} 940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M5 L=0.5 W=40 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=sa}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=vb_n}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=vss}
T {signal tail, 8 vb_n units, 0.4 mA; shared so its mismatch adds no offset} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M6 L=0.5 W=40 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=sb}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=vb_n}
C {lab_pin.sym} 1520 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=vss}
T {threshold tail, 8 vb_n units, 0.4 mA} 1540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=R1 W=3 L=13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 270 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 0 330 0 1 {name=l26 lab=outp}
C {lab_pin.sym} -20 300 0 0 {name=l27 lab=vss}
T {load, about 1.75k: gain 5 with the pairs' gm, output common mode vdd-0.7 V; 3u wide for 0.3%% matching} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 300 0 0 {name=R2 W=3 L=13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 270 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 300 330 0 1 {name=l29 lab=outn}
C {lab_pin.sym} 280 300 0 0 {name=l30 lab=vss}
T {load, matched to R1} 340 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l31 lab=outn}
C {lab_pin.sym} 580 300 0 0 {name=l32 lab=trim_0}
C {lab_pin.sym} 620 330 0 1 {name=l33 lab=t0}
C {lab_pin.sym} 620 300 0 1 {name=l34 lab=vss}
T {trim switch, minimum length} 640 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=M8 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=l35 lab=t0}
C {lab_pin.sym} 880 300 0 0 {name=l36 lab=vb_n}
C {lab_pin.sym} 920 330 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 920 300 0 1 {name=l38 lab=vss}
T {trim unit, 0.084 vb_n unit, about 1 mV at the shaper output} 940 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l39 lab=outn}
C {lab_pin.sym} 1180 300 0 0 {name=l40 lab=trim_1}
C {lab_pin.sym} 1220 330 0 1 {name=l41 lab=t1}
C {lab_pin.sym} 1220 300 0 1 {name=l42 lab=vss}
T {trim switch, minimum length} 1240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=M10 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=l43 lab=t1}
C {lab_pin.sym} 1480 300 0 0 {name=l44 lab=vb_n}
C {lab_pin.sym} 1520 330 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 1520 300 0 1 {name=l46 lab=vss}
T {trim unit, 0.084 vb_n unit, about 1 mV at the shaper output} 1540 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M11 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l47 lab=t1}
C {lab_pin.sym} -20 600 0 0 {name=l48 lab=vb_n}
C {lab_pin.sym} 20 630 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l50 lab=vss}
T {trim unit, repeated for exact weights} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l51 lab=outn}
C {lab_pin.sym} 280 600 0 0 {name=l52 lab=trim_2}
C {lab_pin.sym} 320 630 0 1 {name=l53 lab=t2}
C {lab_pin.sym} 320 600 0 1 {name=l54 lab=vss}
T {trim switch, minimum length} 340 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=M13 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l55 lab=t2}
C {lab_pin.sym} 580 600 0 0 {name=l56 lab=vb_n}
C {lab_pin.sym} 620 630 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 620 600 0 1 {name=l58 lab=vss}
T {trim unit, 0.084 vb_n unit, about 1 mV at the shaper output} 640 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=M14 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l59 lab=t2}
C {lab_pin.sym} 880 600 0 0 {name=l60 lab=vb_n}
C {lab_pin.sym} 920 630 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 920 600 0 1 {name=l62 lab=vss}
T {trim unit, repeated for exact weights} 940 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=M15 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l63 lab=t2}
C {lab_pin.sym} 1180 600 0 0 {name=l64 lab=vb_n}
C {lab_pin.sym} 1220 630 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 1220 600 0 1 {name=l66 lab=vss}
T {trim unit, repeated for exact weights} 1240 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=M16 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l67 lab=t2}
C {lab_pin.sym} 1480 600 0 0 {name=l68 lab=vb_n}
C {lab_pin.sym} 1520 630 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 1520 600 0 1 {name=l70 lab=vss}
T {trim unit, repeated for exact weights} 1540 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l71 lab=outn}
C {lab_pin.sym} -20 900 0 0 {name=l72 lab=trim_3}
C {lab_pin.sym} 20 930 0 1 {name=l73 lab=t3}
C {lab_pin.sym} 20 900 0 1 {name=l74 lab=vss}
T {trim switch, minimum length} 40 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 900 0 0 {name=M18 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 870 0 1 {name=l75 lab=t3}
C {lab_pin.sym} 280 900 0 0 {name=l76 lab=vb_n}
C {lab_pin.sym} 320 930 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 320 900 0 1 {name=l78 lab=vss}
T {trim unit, 0.084 vb_n unit, about 1 mV at the shaper output} 340 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=M19 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 870 0 1 {name=l79 lab=t3}
C {lab_pin.sym} 580 900 0 0 {name=l80 lab=vb_n}
C {lab_pin.sym} 620 930 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 620 900 0 1 {name=l82 lab=vss}
T {trim unit, repeated for exact weights} 640 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 900 0 0 {name=M20 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 870 0 1 {name=l83 lab=t3}
C {lab_pin.sym} 880 900 0 0 {name=l84 lab=vb_n}
C {lab_pin.sym} 920 930 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 920 900 0 1 {name=l86 lab=vss}
T {trim unit, repeated for exact weights} 940 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=M21 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l87 lab=t3}
C {lab_pin.sym} 1180 900 0 0 {name=l88 lab=vb_n}
C {lab_pin.sym} 1220 930 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 1220 900 0 1 {name=l90 lab=vss}
T {trim unit, repeated for exact weights} 1240 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 900 0 0 {name=M22 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 870 0 1 {name=l91 lab=t3}
C {lab_pin.sym} 1480 900 0 0 {name=l92 lab=vb_n}
C {lab_pin.sym} 1520 930 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 1520 900 0 1 {name=l94 lab=vss}
T {trim unit, repeated for exact weights} 1540 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M23 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l95 lab=t3}
C {lab_pin.sym} -20 1200 0 0 {name=l96 lab=vb_n}
C {lab_pin.sym} 20 1230 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l98 lab=vss}
T {trim unit, repeated for exact weights} 40 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1200 0 0 {name=M24 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1170 0 1 {name=l99 lab=t3}
C {lab_pin.sym} 280 1200 0 0 {name=l100 lab=vb_n}
C {lab_pin.sym} 320 1230 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 320 1200 0 1 {name=l102 lab=vss}
T {trim unit, repeated for exact weights} 340 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=M25 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1170 0 1 {name=l103 lab=t3}
C {lab_pin.sym} 580 1200 0 0 {name=l104 lab=vb_n}
C {lab_pin.sym} 620 1230 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 620 1200 0 1 {name=l106 lab=vss}
T {trim unit, repeated for exact weights} 640 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1200 0 0 {name=M26 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1170 0 1 {name=l107 lab=outp}
C {lab_pin.sym} 880 1200 0 0 {name=l108 lab=trim_4}
C {lab_pin.sym} 920 1230 0 1 {name=l109 lab=t4}
C {lab_pin.sym} 920 1200 0 1 {name=l110 lab=vss}
T {trim switch, minimum length} 940 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=M27 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l111 lab=t4}
C {lab_pin.sym} 1180 1200 0 0 {name=l112 lab=vb_n}
C {lab_pin.sym} 1220 1230 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 1220 1200 0 1 {name=l114 lab=vss}
T {trim unit, 0.084 vb_n unit, about 1 mV at the shaper output} 1240 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1200 0 0 {name=M28 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 1 {name=l115 lab=t4}
C {lab_pin.sym} 1480 1200 0 0 {name=l116 lab=vb_n}
C {lab_pin.sym} 1520 1230 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 1520 1200 0 1 {name=l118 lab=vss}
T {trim unit, repeated for exact weights} 1540 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=M29 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l119 lab=t4}
C {lab_pin.sym} -20 1500 0 0 {name=l120 lab=vb_n}
C {lab_pin.sym} 20 1530 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 20 1500 0 1 {name=l122 lab=vss}
T {trim unit, repeated for exact weights} 40 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1500 0 0 {name=M30 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1470 0 1 {name=l123 lab=t4}
C {lab_pin.sym} 280 1500 0 0 {name=l124 lab=vb_n}
C {lab_pin.sym} 320 1530 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 320 1500 0 1 {name=l126 lab=vss}
T {trim unit, repeated for exact weights} 340 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1500 0 0 {name=M31 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1470 0 1 {name=l127 lab=t4}
C {lab_pin.sym} 580 1500 0 0 {name=l128 lab=vb_n}
C {lab_pin.sym} 620 1530 0 1 {name=l129 lab=vss}
C {lab_pin.sym} 620 1500 0 1 {name=l130 lab=vss}
T {trim unit, repeated for exact weights} 640 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1500 0 0 {name=M32 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1470 0 1 {name=l131 lab=t4}
C {lab_pin.sym} 880 1500 0 0 {name=l132 lab=vb_n}
C {lab_pin.sym} 920 1530 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 920 1500 0 1 {name=l134 lab=vss}
T {trim unit, repeated for exact weights} 940 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=M33 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 1 {name=l135 lab=t4}
C {lab_pin.sym} 1180 1500 0 0 {name=l136 lab=vb_n}
C {lab_pin.sym} 1220 1530 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 1220 1500 0 1 {name=l138 lab=vss}
T {trim unit, repeated for exact weights} 1240 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1500 0 0 {name=M34 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1470 0 1 {name=l139 lab=t4}
C {lab_pin.sym} 1480 1500 0 0 {name=l140 lab=vb_n}
C {lab_pin.sym} 1520 1530 0 1 {name=l141 lab=vss}
C {lab_pin.sym} 1520 1500 0 1 {name=l142 lab=vss}
T {trim unit, repeated for exact weights} 1540 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=M35 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l143 lab=t4}
C {lab_pin.sym} -20 1800 0 0 {name=l144 lab=vb_n}
C {lab_pin.sym} 20 1830 0 1 {name=l145 lab=vss}
C {lab_pin.sym} 20 1800 0 1 {name=l146 lab=vss}
T {trim unit, repeated for exact weights} 40 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1800 0 0 {name=M36 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1770 0 1 {name=l147 lab=t4}
C {lab_pin.sym} 280 1800 0 0 {name=l148 lab=vb_n}
C {lab_pin.sym} 320 1830 0 1 {name=l149 lab=vss}
C {lab_pin.sym} 320 1800 0 1 {name=l150 lab=vss}
T {trim unit, repeated for exact weights} 340 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1800 0 0 {name=M37 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1770 0 1 {name=l151 lab=t4}
C {lab_pin.sym} 580 1800 0 0 {name=l152 lab=vb_n}
C {lab_pin.sym} 620 1830 0 1 {name=l153 lab=vss}
C {lab_pin.sym} 620 1800 0 1 {name=l154 lab=vss}
T {trim unit, repeated for exact weights} 640 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1800 0 0 {name=M38 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1770 0 1 {name=l155 lab=t4}
C {lab_pin.sym} 880 1800 0 0 {name=l156 lab=vb_n}
C {lab_pin.sym} 920 1830 0 1 {name=l157 lab=vss}
C {lab_pin.sym} 920 1800 0 1 {name=l158 lab=vss}
T {trim unit, repeated for exact weights} 940 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1800 0 0 {name=M39 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 1 {name=l159 lab=t4}
C {lab_pin.sym} 1180 1800 0 0 {name=l160 lab=vb_n}
C {lab_pin.sym} 1220 1830 0 1 {name=l161 lab=vss}
C {lab_pin.sym} 1220 1800 0 1 {name=l162 lab=vss}
T {trim unit, repeated for exact weights} 1240 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1800 0 0 {name=M40 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1770 0 1 {name=l163 lab=t4}
C {lab_pin.sym} 1480 1800 0 0 {name=l164 lab=vb_n}
C {lab_pin.sym} 1520 1830 0 1 {name=l165 lab=vss}
C {lab_pin.sym} 1520 1800 0 1 {name=l166 lab=vss}
T {trim unit, repeated for exact weights} 1540 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2100 0 0 {name=M41 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2070 0 1 {name=l167 lab=t4}
C {lab_pin.sym} -20 2100 0 0 {name=l168 lab=vb_n}
C {lab_pin.sym} 20 2130 0 1 {name=l169 lab=vss}
C {lab_pin.sym} 20 2100 0 1 {name=l170 lab=vss}
T {trim unit, repeated for exact weights} 40 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2100 0 0 {name=M42 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2070 0 1 {name=l171 lab=t4}
C {lab_pin.sym} 280 2100 0 0 {name=l172 lab=vb_n}
C {lab_pin.sym} 320 2130 0 1 {name=l173 lab=vss}
C {lab_pin.sym} 320 2100 0 1 {name=l174 lab=vss}
T {trim unit, repeated for exact weights} 340 2140 0 0 0.2 0.2 {}
C {capa.sym} 600 2100 0 0 {name=C1 m=1 value=20f}
C {lab_pin.sym} 600 2070 0 1 {name=l175 lab=outp}
C {lab_pin.sym} 600 2130 0 1 {name=l176 lab=vss}
T {estimated wire, output wire to comparator} 640 2140 0 0 0.2 0.2 {}
C {capa.sym} 900 2100 0 0 {name=C2 m=1 value=20f}
C {lab_pin.sym} 900 2070 0 1 {name=l177 lab=outn}
C {lab_pin.sym} 900 2130 0 1 {name=l178 lab=vss}
T {estimated wire, output wire to comparator} 940 2140 0 0 0.2 0.2 {}
C {capa.sym} 1200 2100 0 0 {name=C3 m=1 value=5f}
C {lab_pin.sym} 1200 2070 0 1 {name=l179 lab=sa}
C {lab_pin.sym} 1200 2130 0 1 {name=l180 lab=vss}
T {estimated wire, tail node wire} 1240 2140 0 0 0.2 0.2 {}
C {capa.sym} 1500 2100 0 0 {name=C4 m=1 value=5f}
C {lab_pin.sym} 1500 2070 0 1 {name=l181 lab=sb}
C {lab_pin.sym} 1500 2130 0 1 {name=l182 lab=vss}
T {estimated wire, tail node wire} 1540 2140 0 0 0.2 0.2 {}
C {capa.sym} 0 2400 0 0 {name=C5 m=1 value=10f}
C {lab_pin.sym} 0 2370 0 1 {name=l183 lab=inp}
C {lab_pin.sym} 0 2430 0 1 {name=l184 lab=vss}
T {estimated wire, input wire from shaper} 40 2440 0 0 0.2 0.2 {}
C {capa.sym} 300 2400 0 0 {name=C6 m=1 value=10f}
C {lab_pin.sym} 300 2370 0 1 {name=l185 lab=inn}
C {lab_pin.sym} 300 2430 0 1 {name=l186 lab=vss}
T {estimated wire, input wire from shaper} 340 2440 0 0 0.2 0.2 {}
