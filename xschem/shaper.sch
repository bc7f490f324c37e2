v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {shaper.sch  three-stage bipolar differential shaper} -400 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M4_1 L=3.0 W=360.0 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=o1n}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vb_sp}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {top source, L=3 keeps its output resistance over 140 kOhm, 19 Rz, at 105 C, 444 mV past its saturation edge at ss_cold 1.62 V} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=M4A_1 L=3.0 W=360.0 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 30 0 1 {name=l5 lab=o1p}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=vb_sp}
C {lab_pin.sym} 440 -30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=vdd}
T {matched to M4_1} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 840 0 0 0 {name=M3_1 L=2.0 W=400.0 nf=20 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_05v0_nvt spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=o1n}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=s1p}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=vss}
T {5 V native pair, L=2 for output resistance, W=400 puts 1/gm at 240 to 300 Ohm against 700 Ohm of Rs1} 880 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 1260 0 0 0 {name=M3A_1 L=2.0 W=400.0 nf=20 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_05v0_nvt spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=o1p}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 1280 30 0 1 {name=l15 lab=s1n}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=vss}
T {matched to M3_1} 1300 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=M2_1 L=2.0 W=360.0 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l17 lab=s1p}
C {lab_pin.sym} 1660 0 0 0 {name=l18 lab=vb_sh}
C {lab_pin.sym} 1700 30 0 1 {name=l19 lab=t1}
C {lab_pin.sym} 1700 0 0 1 {name=l20 lab=vss}
T {sink, L=2 and W=360 keep it saturated, 32 kOhm at ss_hot against 1.2 kOhm of stage-2 Rs, 184 mV past its saturation edge at ss_cold 1.62 V (stage 3, least of the three)} 1720 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=M2A_1 L=2.0 W=360.0 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l21 lab=s1n}
C {lab_pin.sym} 2080 0 0 0 {name=l22 lab=vb_sh}
C {lab_pin.sym} 2120 30 0 1 {name=l23 lab=t1}
C {lab_pin.sym} 2120 0 0 1 {name=l24 lab=vss}
T {matched to M2_1} 2140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=M1_1 L=0.91 W=34.0 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=o1p}
C {lab_pin.sym} 20 290 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 20 260 0 1 {name=l28 lab=vss}
T {triode pair at about 50 mV VDS senses the output common mode, its gate area is part of the stage pole} 40 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 260 0 0 {name=M1A_1 L=0.91 W=34.0 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 260 0 0 {name=l30 lab=o1n}
C {lab_pin.sym} 440 290 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 440 260 0 1 {name=l32 lab=vss}
T {matched to M1_1} 460 300 0 0 0.2 0.2 {}
C {vsource.sym} 840 260 0 0 {name=VLOOP1 value=0 lvs_ignore=short}
C {lab_pin.sym} 840 230 0 1 {name=l33 lab=tri1 lvs_ignore=open}
C {lab_pin.sym} 840 290 0 1 {name=l34 lab=t1}
T {loop-break probe of the common-mode loop, 0 V, for the loops bench} 880 300 0 0 0.2 0.2 {}
T {tri1 is wired to the triode pair and named for simulation only, so the LVS netlist shorts it into t1} 880 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 260 0 0 {name=RZA_1 W=1 L=9.75 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 230 0 1 {name=l35 lab=o1p}
C {lab_pin.sym} 1260 290 0 1 {name=l36 lab=z1}
C {lab_pin.sym} 1240 260 0 0 {name=l37 lab=vss}
T {stage 1 drain resistor half, 3.5 kOhm for the noise of Rs1 and for peaking with the charge cell's 40 fF, MC1 and the wiring set the pole} 1300 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 260 0 0 {name=RZB_1 W=1 L=9.75 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 230 0 1 {name=l38 lab=z1}
C {lab_pin.sym} 1680 290 0 1 {name=l39 lab=o1n}
C {lab_pin.sym} 1660 260 0 0 {name=l40 lab=vss}
T {other half of the drain resistor} 1720 300 0 0 0.2 0.2 {}
C {capa.sym} 2100 260 0 0 {name=CWP_1 m=1 value=15f lvs_ignore=open}
C {lab_pin.sym} 2100 230 0 1 {name=l41 lab=o1p}
C {lab_pin.sym} 2100 290 0 1 {name=l42 lab=vss}
T {wire estimate} 2140 300 0 0 0.2 0.2 {}
C {capa.sym} 0 520 0 0 {name=CWN_1 m=1 value=15f lvs_ignore=open}
C {lab_pin.sym} 0 490 0 1 {name=l43 lab=o1n}
C {lab_pin.sym} 0 550 0 1 {name=l44 lab=vss}
T {wire estimate} 40 560 0 0 0.2 0.2 {}
C {capa.sym} 420 520 0 0 {name=CWSP_1 m=1 value=8f lvs_ignore=open}
C {lab_pin.sym} 420 490 0 1 {name=l45 lab=s1p}
C {lab_pin.sym} 420 550 0 1 {name=l46 lab=vss}
T {wire estimate} 460 560 0 0 0.2 0.2 {}
C {capa.sym} 840 520 0 0 {name=CWSN_1 m=1 value=8f lvs_ignore=open}
C {lab_pin.sym} 840 490 0 1 {name=l47 lab=s1n}
C {lab_pin.sym} 840 550 0 1 {name=l48 lab=vss}
T {wire estimate} 880 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 520 0 0 {name=M4_2 L=3.0 W=360.0 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 550 0 1 {name=l49 lab=o2n}
C {lab_pin.sym} 1240 520 0 0 {name=l50 lab=vb_sp}
C {lab_pin.sym} 1280 490 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1280 520 0 1 {name=l52 lab=vdd}
T {as M4_1} 1300 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 520 0 0 {name=M4A_2 L=3.0 W=360.0 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 550 0 1 {name=l53 lab=o2p}
C {lab_pin.sym} 1660 520 0 0 {name=l54 lab=vb_sp}
C {lab_pin.sym} 1700 490 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1700 520 0 1 {name=l56 lab=vdd}
T {matched to M4_2} 1720 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 520 0 0 {name=M3_2 L=0.5 W=160.0 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 490 0 1 {name=l57 lab=o2n}
C {lab_pin.sym} 2080 520 0 0 {name=l58 lab=o1p}
C {lab_pin.sym} 2120 550 0 1 {name=l59 lab=s2p}
C {lab_pin.sym} 2120 520 0 1 {name=l60 lab=vss}
T {lvt pair, W=160 for gm well above 2/Rs} 2140 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 780 0 0 {name=M3A_2 L=0.5 W=160.0 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l61 lab=o2p}
C {lab_pin.sym} -20 780 0 0 {name=l62 lab=o1n}
C {lab_pin.sym} 20 810 0 1 {name=l63 lab=s2n}
C {lab_pin.sym} 20 780 0 1 {name=l64 lab=vss}
T {matched to M3_2} 40 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 780 0 0 {name=M2_2 L=2.0 W=360.0 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 750 0 1 {name=l65 lab=s2p}
C {lab_pin.sym} 400 780 0 0 {name=l66 lab=vb_sh}
C {lab_pin.sym} 440 810 0 1 {name=l67 lab=t2}
C {lab_pin.sym} 440 780 0 1 {name=l68 lab=vss}
T {as M2_1} 460 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 780 0 0 {name=M2A_2 L=2.0 W=360.0 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 750 0 1 {name=l69 lab=s2n}
C {lab_pin.sym} 820 780 0 0 {name=l70 lab=vb_sh}
C {lab_pin.sym} 860 810 0 1 {name=l71 lab=t2}
C {lab_pin.sym} 860 780 0 1 {name=l72 lab=vss}
T {matched to M2_2} 880 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 780 0 0 {name=M1_2 L=0.91 W=34.0 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 780 0 0 {name=l74 lab=o2p}
C {lab_pin.sym} 1280 810 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1280 780 0 1 {name=l76 lab=vss}
T {as M1_1} 1300 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 780 0 0 {name=M1A_2 L=0.91 W=34.0 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 780 0 0 {name=l78 lab=o2n}
C {lab_pin.sym} 1700 810 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1700 780 0 1 {name=l80 lab=vss}
T {matched to M1_2} 1720 820 0 0 0.2 0.2 {}
C {vsource.sym} 2100 780 0 0 {name=VLOOP2 value=0 lvs_ignore=short}
C {lab_pin.sym} 2100 750 0 1 {name=l81 lab=tri2 lvs_ignore=open}
C {lab_pin.sym} 2100 810 0 1 {name=l82 lab=t2}
T {as VLOOP1} 2140 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1040 0 0 {name=RZA_2 W=1 L=20.81 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1010 0 1 {name=l83 lab=o2p}
C {lab_pin.sym} 0 1070 0 1 {name=l84 lab=z2}
C {lab_pin.sym} -20 1040 0 0 {name=l85 lab=vss}
T {drain resistor half, 7.0 kOhm, gain is Rz/Rs, Rz against gate and wiring capacitance sets the pole} 40 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 1040 0 0 {name=RZB_2 W=1 L=20.81 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 1010 0 1 {name=l86 lab=z2}
C {lab_pin.sym} 420 1070 0 1 {name=l87 lab=o2n}
C {lab_pin.sym} 400 1040 0 0 {name=l88 lab=vss}
T {other half of the drain resistor} 460 1080 0 0 0.2 0.2 {}
C {capa.sym} 840 1040 0 0 {name=CWP_2 m=1 value=15f lvs_ignore=open}
C {lab_pin.sym} 840 1010 0 1 {name=l89 lab=o2p}
C {lab_pin.sym} 840 1070 0 1 {name=l90 lab=vss}
T {as CWP_1} 880 1080 0 0 0.2 0.2 {}
C {capa.sym} 1260 1040 0 0 {name=CWN_2 m=1 value=15f lvs_ignore=open}
C {lab_pin.sym} 1260 1010 0 1 {name=l91 lab=o2n}
C {lab_pin.sym} 1260 1070 0 1 {name=l92 lab=vss}
T {wire estimate} 1300 1080 0 0 0.2 0.2 {}
C {capa.sym} 1680 1040 0 0 {name=CWSP_2 m=1 value=8f lvs_ignore=open}
C {lab_pin.sym} 1680 1010 0 1 {name=l93 lab=s2p}
C {lab_pin.sym} 1680 1070 0 1 {name=l94 lab=vss}
T {wire estimate} 1720 1080 0 0 0.2 0.2 {}
C {capa.sym} 2100 1040 0 0 {name=CWSN_2 m=1 value=8f lvs_ignore=open}
C {lab_pin.sym} 2100 1010 0 1 {name=l95 lab=s2n}
C {lab_pin.sym} 2100 1070 0 1 {name=l96 lab=vss}
T {wire estimate} 2140 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=M4_3 L=3.0 W=360.0 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1330 0 1 {name=l97 lab=outn}
C {lab_pin.sym} -20 1300 0 0 {name=l98 lab=vb_sp}
C {lab_pin.sym} 20 1270 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 20 1300 0 1 {name=l100 lab=vdd}
T {as M4_1} 40 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1300 0 0 {name=M4A_3 L=3.0 W=360.0 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1330 0 1 {name=l101 lab=outp}
C {lab_pin.sym} 400 1300 0 0 {name=l102 lab=vb_sp}
C {lab_pin.sym} 440 1270 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 440 1300 0 1 {name=l104 lab=vdd}
T {matched to M4_3} 460 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 1300 0 0 {name=M3_3 L=0.5 W=160.0 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 1270 0 1 {name=l105 lab=outn}
C {lab_pin.sym} 820 1300 0 0 {name=l106 lab=o2p}
C {lab_pin.sym} 860 1330 0 1 {name=l107 lab=s3p}
C {lab_pin.sym} 860 1300 0 1 {name=l108 lab=vss}
T {as M3_1} 880 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 1300 0 0 {name=M3A_3 L=0.5 W=160.0 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 1270 0 1 {name=l109 lab=outp}
C {lab_pin.sym} 1240 1300 0 0 {name=l110 lab=o2n}
C {lab_pin.sym} 1280 1330 0 1 {name=l111 lab=s3n}
C {lab_pin.sym} 1280 1300 0 1 {name=l112 lab=vss}
T {matched to M3_3} 1300 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1300 0 0 {name=M2_3 L=2.0 W=360.0 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1270 0 1 {name=l113 lab=s3p}
C {lab_pin.sym} 1660 1300 0 0 {name=l114 lab=vb_sh}
C {lab_pin.sym} 1700 1330 0 1 {name=l115 lab=t3}
C {lab_pin.sym} 1700 1300 0 1 {name=l116 lab=vss}
T {as M2_1} 1720 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1300 0 0 {name=M2A_3 L=2.0 W=360.0 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1270 0 1 {name=l117 lab=s3n}
C {lab_pin.sym} 2080 1300 0 0 {name=l118 lab=vb_sh}
C {lab_pin.sym} 2120 1330 0 1 {name=l119 lab=t3}
C {lab_pin.sym} 2120 1300 0 1 {name=l120 lab=vss}
T {matched to M2_3} 2140 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1560 0 0 {name=M1_3 L=0.91 W=34.0 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1560 0 0 {name=l122 lab=outp}
C {lab_pin.sym} 20 1590 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 20 1560 0 1 {name=l124 lab=vss}
T {as M1_1} 40 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1560 0 0 {name=M1A_3 L=0.91 W=34.0 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 1560 0 0 {name=l126 lab=outn}
C {lab_pin.sym} 440 1590 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 440 1560 0 1 {name=l128 lab=vss}
T {matched to M1_3} 460 1600 0 0 0.2 0.2 {}
C {vsource.sym} 840 1560 0 0 {name=VLOOP3 value=0 lvs_ignore=short}
C {lab_pin.sym} 840 1530 0 1 {name=l129 lab=tri3 lvs_ignore=open}
C {lab_pin.sym} 840 1590 0 1 {name=l130 lab=t3}
T {as VLOOP1} 880 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 1560 0 0 {name=RZA_3 W=1 L=10.41 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 1530 0 1 {name=l131 lab=outp}
C {lab_pin.sym} 1260 1590 0 1 {name=l132 lab=hp}
C {lab_pin.sym} 1240 1560 0 0 {name=l133 lab=vss}
T {outer quarter of the stage 3 drain resistor, 3.7 kOhm, hp at its end senses half the output for the servo} 1300 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 1560 0 0 {name=RZB_3 W=1 L=10.41 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 1530 0 1 {name=l134 lab=hn}
C {lab_pin.sym} 1680 1590 0 1 {name=l135 lab=outn}
C {lab_pin.sym} 1660 1560 0 0 {name=l136 lab=vss}
T {as RZA_3 on the other side} 1720 1600 0 0 0.2 0.2 {}
C {capa.sym} 2100 1560 0 0 {name=CWP_3 m=1 value=15f lvs_ignore=open}
C {lab_pin.sym} 2100 1530 0 1 {name=l137 lab=outp}
C {lab_pin.sym} 2100 1590 0 1 {name=l138 lab=vss}
T {as CWP_1} 2140 1600 0 0 0.2 0.2 {}
C {capa.sym} 0 1820 0 0 {name=CWN_3 m=1 value=15f lvs_ignore=open}
C {lab_pin.sym} 0 1790 0 1 {name=l139 lab=outn}
C {lab_pin.sym} 0 1850 0 1 {name=l140 lab=vss}
T {wire estimate} 40 1860 0 0 0.2 0.2 {}
C {capa.sym} 420 1820 0 0 {name=CWSP_3 m=1 value=8f lvs_ignore=open}
C {lab_pin.sym} 420 1790 0 1 {name=l141 lab=s3p}
C {lab_pin.sym} 420 1850 0 1 {name=l142 lab=vss}
T {wire estimate} 460 1860 0 0 0.2 0.2 {}
C {capa.sym} 840 1820 0 0 {name=CWSN_3 m=1 value=8f lvs_ignore=open}
C {lab_pin.sym} 840 1790 0 1 {name=l143 lab=s3n}
C {lab_pin.sym} 840 1850 0 1 {name=l144 lab=vss}
T {wire estimate} 880 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 1820 0 0 {name=RS1A W=1 L=1.01 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 1790 0 1 {name=l145 lab=s1p}
C {lab_pin.sym} 1260 1850 0 1 {name=l146 lab=y1}
C {lab_pin.sym} 1240 1820 0 0 {name=l147 lab=vss}
T {source resistor half, 700 Ohm, stage 1 ratio 5.0} 1300 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 1820 0 0 {name=RS1B W=1 L=1.01 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 1790 0 1 {name=l148 lab=y1}
C {lab_pin.sym} 1680 1850 0 1 {name=l149 lab=s1n}
C {lab_pin.sym} 1660 1820 0 0 {name=l150 lab=vss}
T {other half} 1720 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 1820 0 0 {name=RS2A W=1 L=2.52 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 1790 0 1 {name=l151 lab=s2p}
C {lab_pin.sym} 2100 1850 0 1 {name=l152 lab=y2a}
C {lab_pin.sym} 2080 1820 0 0 {name=l153 lab=vss}
T {source R-C, 1.2 kOhm, stage 2 ratio 5.9, 60 ns differentiator for the bipolar shape} 2140 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2080 0 0 {name=CS2A model=cap_mim_m3_1 W=113.3 L=56.65 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 2050 0 1 {name=l154 lab=y2a}
C {lab_pin.sym} 0 2110 0 1 {name=l155 lab=y2b}
T {half of 25.7 pF, grown with the shorter RS2 to hold 60 ns} 40 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 2080 0 0 {name=RS2B W=1 L=2.52 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 2050 0 1 {name=l156 lab=y2b}
C {lab_pin.sym} 420 2110 0 1 {name=l157 lab=s2n}
C {lab_pin.sym} 400 2080 0 0 {name=l158 lab=vss}
T {other half} 460 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 2080 0 0 {name=RS3A W=1 L=20.81 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 2050 0 1 {name=l159 lab=s3p}
C {lab_pin.sym} 840 2110 0 1 {name=l160 lab=y3}
C {lab_pin.sym} 820 2080 0 0 {name=l161 lab=vss}
T {DC path equal to Rz, keeps the stage 3 DC gain at 1} 880 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 2080 0 0 {name=RS3B W=1 L=20.81 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 2050 0 1 {name=l162 lab=y3}
C {lab_pin.sym} 1260 2110 0 1 {name=l163 lab=s3n}
C {lab_pin.sym} 1240 2080 0 0 {name=l164 lab=vss}
T {other half} 1300 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 2080 0 0 {name=R3A W=1 L=2.98 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 2050 0 1 {name=l165 lab=s3p}
C {lab_pin.sym} 1680 2110 0 1 {name=l166 lab=y3a}
C {lab_pin.sym} 1660 2080 0 0 {name=l167 lab=vss}
T {mid-band leg, 1.3 kOhm, stage 3 mid-band ratio 6.6, 5 ns} 1720 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 2080 0 0 {name=CS3A model=cap_mim_m3_1 W=31.73 L=15.865 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 2050 0 1 {name=l168 lab=y3a}
C {lab_pin.sym} 2100 2110 0 1 {name=l169 lab=y3b}
T {half of 2.0 pF, grown with the shorter R3 to hold 5 ns} 2140 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 2340 0 0 {name=R3B W=1 L=2.98 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2310 0 1 {name=l170 lab=y3b}
C {lab_pin.sym} 0 2370 0 1 {name=l171 lab=s3n}
C {lab_pin.sym} -20 2340 0 0 {name=l172 lab=vss}
T {other half} 40 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 2340 0 0 {name=M4R L=3.0 W=90.0 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2370 0 1 {name=l173 lab=vb_sp}
C {lab_pin.sym} 400 2340 0 0 {name=l174 lab=vb_sp}
C {lab_pin.sym} 440 2310 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 440 2340 0 1 {name=l176 lab=vdd}
T {replica top, a quarter of M4, sets vb_sp} 460 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 2340 0 0 {name=M3R L=0.5 W=40.0 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 2310 0 1 {name=l177 lab=vb_sp}
C {lab_pin.sym} 820 2340 0 0 {name=l178 lab=vref}
C {lab_pin.sym} 860 2370 0 1 {name=l179 lab=sr}
C {lab_pin.sym} 860 2340 0 1 {name=l180 lab=vss}
T {replica pair device, a quarter of M3 of stages 2 and 3} 880 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 2340 0 0 {name=M2R L=2.0 W=90.0 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 2310 0 1 {name=l181 lab=sr}
C {lab_pin.sym} 1240 2340 0 0 {name=l182 lab=vb_sh}
C {lab_pin.sym} 1280 2370 0 1 {name=l183 lab=tr}
C {lab_pin.sym} 1280 2340 0 1 {name=l184 lab=vss}
T {replica sink, a quarter of M2, 113 mV past its saturation edge at ss_cold 1.62 V under the pfet diode} 1300 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2340 0 0 {name=M1R L=0.91 W=8.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 2310 0 1 {name=l185 lab=tr}
C {lab_pin.sym} 1660 2340 0 0 {name=l186 lab=vref}
C {lab_pin.sym} 1700 2370 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 1700 2340 0 1 {name=l188 lab=vss}
T {replica triode, gate at the wanted output level} 1720 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2340 0 0 {name=MBP L=0.5 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 2370 0 1 {name=l189 lab=vb_sh}
C {lab_pin.sym} 2080 2340 0 0 {name=l190 lab=vb_p}
C {lab_pin.sym} 2120 2310 0 1 {name=l191 lab=vdd}
C {lab_pin.sym} 2120 2340 0 1 {name=l192 lab=vdd}
T {one vb_p unit, 50 uA} 2140 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2600 0 0 {name=MBN L=2.0 W=76.0 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2570 0 1 {name=l193 lab=vb_sh}
C {lab_pin.sym} -20 2600 0 0 {name=l194 lab=vb_sh}
C {lab_pin.sym} 20 2630 0 1 {name=l195 lab=tb}
C {lab_pin.sym} 20 2600 0 1 {name=l196 lab=vss}
T {sink reference, degenerated as the replica so stage current is 4.7 vb_p units at any vdd} 40 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2600 0 0 {name=MBT L=0.91 W=7.16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 2570 0 1 {name=l207 lab=tb}
C {lab_pin.sym} 2080 2600 0 0 {name=l208 lab=vref}
C {lab_pin.sym} 2120 2630 0 1 {name=l209 lab=vss}
C {lab_pin.sym} 2120 2600 0 1 {name=l210 lab=vss}
T {triode under MBN, MBN over MBT scales as M2R over M1R} 2140 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 2600 0 0 {name=RT W=1 L=116 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 2570 0 1 {name=l197 lab=vdd}
C {lab_pin.sym} 420 2630 0 1 {name=l198 lab=vref}
C {lab_pin.sym} 400 2600 0 0 {name=l199 lab=vss}
T {divider to 0.62 vdd, the output level of every stage} 460 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 2600 0 0 {name=RB W=1 L=189 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 2570 0 1 {name=l200 lab=vref}
C {lab_pin.sym} 840 2630 0 1 {name=l201 lab=vss}
C {lab_pin.sym} 820 2600 0 0 {name=l202 lab=vss}
T {lower leg of the divider} 880 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 2600 0 0 {name=CREFA model=cap_mim_m3_1 W=44.57 L=22.285 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 2570 0 1 {name=l203 lab=vref}
C {lab_pin.sym} 1260 2630 0 1 {name=l204 lab=vss}
T {common-mode reference decoupling, one half} 1300 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 2600 0 0 {name=CSPA model=cap_mim_m3_1 W=31.47 L=15.735 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 2570 0 1 {name=l205 lab=vb_sp}
C {lab_pin.sym} 1680 2630 0 1 {name=l206 lab=vdd}
T {top gate decoupling, one half} 1720 2640 0 0 0.2 0.2 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 40 0 0 {name=p2 lab=inn}
C {opin.sym} -300 80 0 0 {name=p3 lab=outp}
C {opin.sym} -300 120 0 0 {name=p4 lab=outn}
C {ipin.sym} -300 160 0 0 {name=p5 lab=vb_p}
C {iopin.sym} -300 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 240 0 0 {name=p7 lab=vss}
N 20 230 440 230 {}
N 440 230 840 230 {}
N 1280 750 1700 750 {}
N 1700 750 2100 750 {}
N 20 1530 440 1530 {}
N 440 1530 840 1530 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2860 0 0 {name=CS2B model=cap_mim_m3_1 W=113.3 L=56.65 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 2830 0 1 {name=l300 lab=y2a}
C {lab_pin.sym} 0 2890 0 1 {name=l301 lab=y2b}
T {matched half of CS2A, the layout draws the two side by side} 40 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 2860 0 0 {name=CS3B model=cap_mim_m3_1 W=31.73 L=15.865 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 2830 0 1 {name=l302 lab=y3a}
C {lab_pin.sym} 420 2890 0 1 {name=l303 lab=y3b}
T {matched half of CS3A, the layout draws the two side by side} 460 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2860 0 0 {name=MC1P L=3 W=18 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 2830 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 1660 2860 0 0 {name=l212 lab=o1p}
C {lab_pin.sym} 1700 2890 0 1 {name=l213 lab=vss}
C {lab_pin.sym} 1700 2860 0 1 {name=l214 lab=vss}
T {gate-oxide capacitor, 0.45 pF on the stage 1 output so its pole tracks the oxide, cut from 0.6 pF for peaking at ff_hot with the charge cell's 40 fF} 1720 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2860 0 0 {name=MC1N L=3 W=18 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 2830 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 2080 2860 0 0 {name=l216 lab=o1n}
C {lab_pin.sym} 2120 2890 0 1 {name=l217 lab=vss}
C {lab_pin.sym} 2120 2860 0 1 {name=l218 lab=vss}
T {matched to MC1P} 2140 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 2860 0 0 {name=CREFB model=cap_mim_m3_1 W=44.57 L=22.285 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 2830 0 1 {name=l304 lab=vref}
C {lab_pin.sym} 840 2890 0 1 {name=l305 lab=vss}
T {matched half of CREFA, the layout draws the two side by side} 880 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 2860 0 0 {name=CSPB model=cap_mim_m3_1 W=31.47 L=15.735 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 2830 0 1 {name=l306 lab=vb_sp}
C {lab_pin.sym} 1260 2890 0 1 {name=l307 lab=vdd}
T {matched half of CSPA, the layout draws the two side by side} 1300 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 3120 0 0 {name=CZA_1 model=cap_mim_m3_1 W=15.8 L=15.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 3090 0 1 {name=l308 lab=z1}
C {lab_pin.sym} 0 3150 0 1 {name=l309 lab=vss}
T {common-mode lag for loop 1, 0.5 pF: z1 carries no differential signal} 40 3160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 3120 0 0 {name=CZB_1 model=cap_mim_m3_1 W=15.8 L=15.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 3090 0 1 {name=l310 lab=z1}
C {lab_pin.sym} 420 3150 0 1 {name=l311 lab=vss}
T {other half} 460 3160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 3120 0 0 {name=CZA_2 model=cap_mim_m3_1 W=15.8 L=15.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 3090 0 1 {name=l312 lab=z2}
C {lab_pin.sym} 840 3150 0 1 {name=l313 lab=vss}
T {common-mode lag for loop 2, 0.5 pF: z2 carries no differential signal} 880 3160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 3120 0 0 {name=CZB_2 model=cap_mim_m3_1 W=15.8 L=15.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 3090 0 1 {name=l314 lab=z2}
C {lab_pin.sym} 1260 3150 0 1 {name=l315 lab=vss}
T {other half} 1300 3160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 3120 0 0 {name=CZA_3 model=cap_mim_m3_1 W=15.8 L=15.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 3090 0 1 {name=l316 lab=z3}
C {lab_pin.sym} 1680 3150 0 1 {name=l317 lab=vss}
T {common-mode lag for loop 3, 0.5 pF: z3 carries no differential signal} 1720 3160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 3120 0 0 {name=CZB_3 model=cap_mim_m3_1 W=15.8 L=15.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 3090 0 1 {name=l318 lab=z3}
C {lab_pin.sym} 2100 3150 0 1 {name=l319 lab=vss}
T {other half} 2140 3160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 3380 0 0 {name=RZC_3 W=1 L=10.41 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 3350 0 1 {name=l401 lab=hp}
C {lab_pin.sym} 0 3410 0 1 {name=l402 lab=z3}
C {lab_pin.sym} -20 3380 0 0 {name=l403 lab=vss}
T {inner quarter of the stage 3 drain resistor} 40 3420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 3380 0 0 {name=RZD_3 W=1 L=10.41 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 3350 0 1 {name=l404 lab=z3}
C {lab_pin.sym} 420 3410 0 1 {name=l405 lab=hn}
C {lab_pin.sym} 400 3380 0 0 {name=l406 lab=vss}
T {as RZC_3 on the other side} 460 3420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 3380 0 0 {name=RFA W=1 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 3350 0 1 {name=l407 lab=hp}
C {lab_pin.sym} 840 3410 0 1 {name=l408 lab=fp}
C {lab_pin.sym} 820 3380 0 0 {name=l409 lab=vss}
T {servo input filter, about 100 kOhm with 2 x CFA, 1 us, holds the sense pair linear through a pulse} 880 3420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 3380 0 0 {name=RFB W=1 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 3350 0 1 {name=l410 lab=hn}
C {lab_pin.sym} 1260 3410 0 1 {name=l411 lab=fn}
C {lab_pin.sym} 1240 3380 0 0 {name=l412 lab=vss}
T {matched to RFA} 1300 3420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 3380 0 0 {name=CFA model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 3350 0 1 {name=l413 lab=fp}
C {lab_pin.sym} 1680 3410 0 1 {name=l414 lab=fn}
T {half of 4.9 pF across the sense gates} 1720 3420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 3380 0 0 {name=CFB model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 3350 0 1 {name=l415 lab=fp}
C {lab_pin.sym} 2100 3410 0 1 {name=l416 lab=fn}
T {other half} 2140 3420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3640 0 0 {name=M5 L=5 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3610 0 1 {name=l417 lab=od}
C {lab_pin.sym} -20 3640 0 0 {name=l418 lab=fp}
C {lab_pin.sym} 20 3670 0 1 {name=l419 lab=sv}
C {lab_pin.sym} 20 3640 0 1 {name=l420 lab=vss}
T {servo sense pair in weak inversion, 40 um2 for 0.53 mV of offset a device} 40 3680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 3640 0 0 {name=M5A L=5 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 3610 0 1 {name=l421 lab=vc}
C {lab_pin.sym} 400 3640 0 0 {name=l422 lab=fn}
C {lab_pin.sym} 440 3670 0 1 {name=l423 lab=sv}
C {lab_pin.sym} 440 3640 0 1 {name=l424 lab=vss}
T {matched to M5} 460 3680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 3640 0 0 {name=M7 L=20 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 3610 0 1 {name=l425 lab=vdd}
C {lab_pin.sym} 820 3640 0 0 {name=l426 lab=od}
C {lab_pin.sym} 860 3670 0 1 {name=l427 lab=od}
C {lab_pin.sym} 860 3640 0 1 {name=l428 lab=vdd}
T {mirror load at L=20 and gm/ID 8, so its offset counts 0.3 times, lvt keeps od at 0.82 V at ss_cold} 880 3680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 3640 0 0 {name=M7A L=20 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 3610 0 1 {name=l429 lab=vdd}
C {lab_pin.sym} 1240 3640 0 0 {name=l430 lab=od}
C {lab_pin.sym} 1280 3670 0 1 {name=l431 lab=vc}
C {lab_pin.sym} 1280 3640 0 1 {name=l432 lab=vdd}
T {matched to M7} 1300 3680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 3640 0 0 {name=M6 L=20 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 3610 0 1 {name=l433 lab=sv}
C {lab_pin.sym} 1660 3640 0 0 {name=l434 lab=vb_sh}
C {lab_pin.sym} 1700 3670 0 1 {name=l435 lab=vss}
C {lab_pin.sym} 1700 3640 0 1 {name=l436 lab=vss}
T {sense tail, about 0.3 uA from vb_sh} 1720 3680 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 3640 0 0 {name=CIA model=cap_mim_m3_1 W=54 L=54 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 3610 0 1 {name=l437 lab=vc}
C {lab_pin.sym} 2100 3670 0 1 {name=l438 lab=vdd}
T {half of the 11.7 pF integrator, servo crossing 7 to 15 kHz at the five corners. To vdd, because the trim pair compares vc with od, which follows vdd} 2140 3680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 3900 0 0 {name=M8 L=0.5 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 3870 0 1 {name=l439 lab=o2p}
C {lab_pin.sym} 20 3930 0 1 {name=l440 lab=st}
C {lab_pin.sym} 20 3900 0 1 {name=l441 lab=vss}
T {trim pair, lvt so that st stays 0.21 V above vss at ss_cold, its own offset lies inside the servo loop} 40 3940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 3900 0 0 {name=M8A L=0.5 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 3870 0 1 {name=l442 lab=o2n}
C {lab_pin.sym} 400 3900 0 0 {name=l443 lab=od}
C {lab_pin.sym} 440 3930 0 1 {name=l444 lab=st}
C {lab_pin.sym} 440 3900 0 1 {name=l445 lab=vss}
T {matched to M8, gate on od, the level at which the sense mirror is balanced} 460 3940 0 0 0.2 0.2 {}
C {vsource.sym} 840 3820 0 0 {name=VLOOP4 value=0 lvs_ignore=short}
C {lab_pin.sym} 840 3790 0 1 {name=l446 lab=trg lvs_ignore=open}
C {lab_pin.sym} 840 3850 0 1 {name=l447 lab=vc}
T {loop-break probe of the servo loop, 0 V, for the loops bench, trg is named for simulation only} 880 3860 0 0 0.2 0.2 {}
N -20 3900 -20 3790 {}
N -20 3790 840 3790 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 3900 0 0 {name=M9 L=2 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 3870 0 1 {name=l448 lab=st}
C {lab_pin.sym} 1240 3900 0 0 {name=l449 lab=vb_sh}
C {lab_pin.sym} 1280 3930 0 1 {name=l450 lab=vss}
C {lab_pin.sym} 1280 3900 0 1 {name=l451 lab=vss}
T {trim tail, about 9 uA from vb_sh, so the servo reaches about 60 mV at the output, 87 mV past its saturation edge at ss_cold 1.62 V} 1300 3940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 3900 0 0 {name=CIB model=cap_mim_m3_1 W=54 L=54 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 3870 0 1 {name=l452 lab=vc}
C {lab_pin.sym} 1680 3930 0 1 {name=l453 lab=vdd}
T {other half of the integrator} 1720 3940 0 0 0.2 0.2 {}
