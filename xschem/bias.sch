v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M3 L=2 W=640 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=pref}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=pref}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=vdd}
T {640/2, four units of 160/2 for the four diode units. Low V_SG for headroom at ss_cold, L=2 against channel-length modulation of the mirror} 50 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=M4 L=2 W=640 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 380 -300 0 0 {name=l6 lab=pref}
N 420 -270 420 -240 {}
C {lab_pin.sym} 420 -255 0 1 {name=l112 lab=loop_n lvs_ignore=open}
T {simulation name only, dropped from the LVS netlist
so that the probe's short merges loop_n into vb_n} 450 -270 0 0 0.2 0.2 {}
C {vsource.sym} 420 -210 0 0 {name=VLOOP value=0 lvs_ignore=short}
T {loop-break probe of the constant-gm loop, 0 V,
for the loops bench. A wire in the LVS netlist} 450 -220 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -180 0 1 {name=l7 lab=vb_n}
C {lab_pin.sym} 420 -300 0 1 {name=l8 lab=vdd}
T {matches M3. 0.70 V past saturation at ss_cold, 1.62 V} 450 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M1 L=0.5 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=vb_n}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=vb_n}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=vss}
T {unit nfet diode, its gate is vb_n, which the other blocks mirror with their own units} 450 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 0 0 0 {name=M2a L=0.5 W=80 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 -30 0 1 {name=l13 lab=pref}
C {lab_pin.sym} -820 0 0 0 {name=l14 lab=vb_n}
C {lab_pin.sym} -780 30 0 1 {name=l15 lab=src}
C {lab_pin.sym} -780 0 0 1 {name=l16 lab=vss}
T {K = 16 against the four diode units, 16 units in each of M2a to M2d. V_R of 0.16 V at tt against 0.09 V with K = 4, so a diode threshold error moves the current less. 0.21 V past saturation at ss_cold, 1.62 V} -750 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 0 0 0 {name=M2b L=0.5 W=80 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 -30 0 1 {name=l17 lab=pref}
C {lab_pin.sym} -620 0 0 0 {name=l18 lab=vb_n}
C {lab_pin.sym} -580 30 0 1 {name=l19 lab=src}
C {lab_pin.sym} -580 0 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -400 0 0 0 {name=M2c L=0.5 W=80 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -30 0 1 {name=l21 lab=pref}
C {lab_pin.sym} -420 0 0 0 {name=l22 lab=vb_n}
C {lab_pin.sym} -380 30 0 1 {name=l23 lab=src}
C {lab_pin.sym} -380 0 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -200 0 0 0 {name=M2d L=0.5 W=80 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -30 0 1 {name=l25 lab=pref}
C {lab_pin.sym} -220 0 0 0 {name=l26 lab=vb_n}
C {lab_pin.sym} -180 30 0 1 {name=l27 lab=src}
C {lab_pin.sym} -180 0 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -400 250 0 0 {name=R1 W=4 L=8.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -400 220 0 0 {name=l29 lab=src}
C {lab_pin.sym} -400 280 0 0 {name=l30 lab=vss}
C {lab_pin.sym} -420 250 0 0 {name=l31 lab=vss}
T {sets 50 uA a unit at tt, 0.16 V. Four squares wide so its body and head mismatch move the current little} -350 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=M5 L=0.5 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -330 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 780 -300 0 0 {name=l33 lab=vb_p}
C {lab_pin.sym} 820 -270 0 1 {name=l34 lab=vb_p}
C {lab_pin.sym} 820 -300 0 1 {name=l35 lab=vdd}
T {unit pfet diode, its gate is vb_p, which the shaper mirrors with one unit} 850 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=M7 L=2 W=160 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 1180 -300 0 0 {name=l41 lab=pref}
C {lab_pin.sym} 1220 -270 0 1 {name=l42 lab=vb_nc}
C {lab_pin.sym} 1220 -300 0 1 {name=l43 lab=vdd}
T {matches a quarter of M3} 1250 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M8 L=0.5 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l44 lab=vb_nc}
C {lab_pin.sym} 1180 0 0 0 {name=l45 lab=vb_nc}
C {lab_pin.sym} 1220 30 0 1 {name=l46 lab=nsrc}
C {lab_pin.sym} 1220 0 0 1 {name=l47 lab=vss}
T {unit nfet over R2} 1250 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1220 250 0 0 {name=R2 W=1 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1220 220 0 0 {name=l48 lab=nsrc}
C {lab_pin.sym} 1220 280 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 1200 250 0 0 {name=l50 lab=vss}
T {about 0.35 V at 50 uA, nfet cascode margin} 1270 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 -300 0 0 {name=R4 W=0.35 L=58 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -330 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 2000 -270 0 0 {name=l63 lab=vcm}
C {lab_pin.sym} 1980 -300 0 0 {name=l64 lab=vss}
T {2 x 54 kOhm, 17 uA at tt} 2050 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 0 0 0 {name=R5 W=0.35 L=58 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l65 lab=vcm}
C {lab_pin.sym} 2000 30 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 1980 0 0 0 {name=l67 lab=vss}
T {matches R4} 2050 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -300 0 0 {name=M11 L=20 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -330 0 1 {name=l68 lab=vdd}
C {lab_pin.sym} 2380 -300 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 2420 -270 0 1 {name=l70 lab=kick}
C {lab_pin.sym} 2420 -300 0 1 {name=l71 lab=vdd}
T {weak pull-up, about 1 uA} 2450 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=M12 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l72 lab=kick}
C {lab_pin.sym} 2380 0 0 0 {name=l73 lab=vb_n}
C {lab_pin.sym} 2420 30 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 2420 0 0 1 {name=l75 lab=vss}
T {20 uA capability once live} 2450 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=M13 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l76 lab=pref}
C {lab_pin.sym} 2780 0 0 0 {name=l77 lab=kick}
C {lab_pin.sym} 2820 30 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 2820 0 0 1 {name=l79 lab=vss}
T {pulls pref low while dead} 2850 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=C1 model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l80 lab=vb_n}
C {lab_pin.sym} 0 630 0 0 {name=l81 lab=vss}
T {about 10 pF} 50 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 600 0 0 {name=C2 model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 570 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 400 630 0 0 {name=l83 lab=vb_p}
T {about 10 pF} 450 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 600 0 0 {name=C3 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l84 lab=vb_nc}
C {lab_pin.sym} 800 630 0 0 {name=l85 lab=vss}
T {about 5 pF} 850 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 600 0 0 {name=C4 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 570 0 0 {name=l86 lab=vb_pc}
C {lab_pin.sym} 1200 630 0 0 {name=l87 lab=vss}
T {about 5 pF to vss, holds the nfet gate line vb_pc} 1250 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 600 0 0 {name=C5 model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 570 0 0 {name=l88 lab=vdd}
C {lab_pin.sym} 1600 630 0 0 {name=l89 lab=vcm}
T {about 3.3 pF} 1650 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 600 0 0 {name=C6 model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 570 0 0 {name=l90 lab=vcm}
C {lab_pin.sym} 2000 630 0 0 {name=l91 lab=vss}
T {about 3.3 pF} 2050 580 0 0 0.2 0.2 {}
C {capa.sym} 0 900 0 0 {name=C10 m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 0 870 0 0 {name=l92 lab=pref}
C {lab_pin.sym} 0 930 0 0 {name=l93 lab=vss}
T {wire} 50 880 0 0 0.2 0.2 {}
C {capa.sym} 200 900 0 0 {name=C11 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 200 870 0 0 {name=l94 lab=src}
C {lab_pin.sym} 200 930 0 0 {name=l95 lab=vss}
C {capa.sym} 400 900 0 0 {name=C12 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 400 870 0 0 {name=l96 lab=nsrc}
C {lab_pin.sym} 400 930 0 0 {name=l97 lab=vss}
C {capa.sym} 800 900 0 0 {name=C14 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 800 870 0 0 {name=l100 lab=kick}
C {lab_pin.sym} 800 930 0 0 {name=l101 lab=vss}
C {capa.sym} 1000 900 0 0 {name=C15 m=1 value=20f lvs_ignore=open}
C {lab_pin.sym} 1000 870 0 0 {name=l102 lab=vb_n}
C {lab_pin.sym} 1000 930 0 0 {name=l103 lab=vss}
C {capa.sym} 1200 900 0 0 {name=C16 m=1 value=20f lvs_ignore=open}
C {lab_pin.sym} 1200 870 0 0 {name=l104 lab=vb_p}
C {lab_pin.sym} 1200 930 0 0 {name=l105 lab=vss}
C {capa.sym} 1400 900 0 0 {name=C17 m=1 value=20f lvs_ignore=open}
C {lab_pin.sym} 1400 870 0 0 {name=l106 lab=vb_nc}
C {lab_pin.sym} 1400 930 0 0 {name=l107 lab=vss}
C {capa.sym} 1600 900 0 0 {name=C18 m=1 value=20f lvs_ignore=open}
C {lab_pin.sym} 1600 870 0 0 {name=l108 lab=vb_pc}
C {lab_pin.sym} 1600 930 0 0 {name=l109 lab=vss}
C {capa.sym} 1800 900 0 0 {name=C19 m=1 value=20f lvs_ignore=open}
C {lab_pin.sym} 1800 870 0 0 {name=l110 lab=vcm}
C {lab_pin.sym} 1800 930 0 0 {name=l111 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3200 0 0 0 {name=M1b L=0.5 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 1 {name=l501 lab=vb_n}
C {lab_pin.sym} 3180 0 0 0 {name=l502 lab=vb_n}
C {lab_pin.sym} 3220 30 0 1 {name=l503 lab=vss}
C {lab_pin.sym} 3220 0 0 1 {name=l504 lab=vss}
T {matches M1, one of the four diode units, so one unit threshold moves vb_n by half as much} 3250 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 0 0 0 {name=M1c L=0.5 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 -30 0 1 {name=l505 lab=vb_n}
C {lab_pin.sym} 3380 0 0 0 {name=l506 lab=vb_n}
C {lab_pin.sym} 3420 30 0 1 {name=l507 lab=vss}
C {lab_pin.sym} 3420 0 0 1 {name=l508 lab=vss}
T {matches M1} 3450 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 0 0 0 {name=M1d L=0.5 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 1 {name=l509 lab=vb_n}
C {lab_pin.sym} 3580 0 0 0 {name=l510 lab=vb_n}
C {lab_pin.sym} 3620 30 0 1 {name=l511 lab=vss}
C {lab_pin.sym} 3620 0 0 1 {name=l512 lab=vss}
T {matches M1} 3650 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -300 0 0 {name=M5b L=0.5 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -330 0 1 {name=l513 lab=vdd}
C {lab_pin.sym} 3180 -300 0 0 {name=l514 lab=vb_p}
C {lab_pin.sym} 3220 -270 0 1 {name=l515 lab=vb_p}
C {lab_pin.sym} 3220 -300 0 1 {name=l516 lab=vdd}
T {matches M5, one of four diode units at 200 uA, so one unit threshold moves vb_p by half as much} 3250 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -300 0 0 {name=M5c L=0.5 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 -330 0 1 {name=l517 lab=vdd}
C {lab_pin.sym} 3380 -300 0 0 {name=l518 lab=vb_p}
C {lab_pin.sym} 3420 -270 0 1 {name=l519 lab=vb_p}
C {lab_pin.sym} 3420 -300 0 1 {name=l520 lab=vdd}
T {matches M5} 3450 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -300 0 0 {name=M5d L=0.5 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -330 0 1 {name=l521 lab=vdd}
C {lab_pin.sym} 3580 -300 0 0 {name=l522 lab=vb_p}
C {lab_pin.sym} 3620 -270 0 1 {name=l523 lab=vb_p}
C {lab_pin.sym} 3620 -300 0 1 {name=l524 lab=vdd}
T {matches M5} 3650 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M6a L=4 W=93.4 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l525 lab=vb_p}
C {lab_pin.sym} 780 0 0 0 {name=l526 lab=vb_pc}
C {lab_pin.sym} 820 30 0 1 {name=l527 lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l528 lab=vss}
T {sink for the four M5 units, four vb_pc line units scaled by 0.973 so the shaper current at tt is that of the former unit sink on vb_n. 4 um long at a low gm/I_D, so its threshold moves the shaper current little. 0.24 V past saturation at ss_cold, 1.62 V} 850 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 300 0 0 {name=M6b L=4 W=93.4 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 270 0 1 {name=l529 lab=vb_p}
C {lab_pin.sym} 3180 300 0 0 {name=l530 lab=vb_pc}
C {lab_pin.sym} 3220 330 0 1 {name=l531 lab=vss}
C {lab_pin.sym} 3220 300 0 1 {name=l532 lab=vss}
T {matches M6a} 3250 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 300 0 0 {name=M6c L=4 W=93.4 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 270 0 1 {name=l533 lab=vb_p}
C {lab_pin.sym} 3380 300 0 0 {name=l534 lab=vb_pc}
C {lab_pin.sym} 3420 330 0 1 {name=l535 lab=vss}
C {lab_pin.sym} 3420 300 0 1 {name=l536 lab=vss}
T {matches M6a} 3450 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 300 0 0 {name=M6d L=4 W=93.4 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 270 0 1 {name=l537 lab=vb_p}
C {lab_pin.sym} 3580 300 0 0 {name=l538 lab=vb_pc}
C {lab_pin.sym} 3620 330 0 1 {name=l539 lab=vss}
C {lab_pin.sym} 3620 300 0 1 {name=l540 lab=vss}
T {matches M6a} 3650 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -300 0 0 {name=M9 L=2 W=160 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 1 {name=l541 lab=vdd}
C {lab_pin.sym} 1580 -300 0 0 {name=l542 lab=pref}
C {lab_pin.sym} 1620 -270 0 1 {name=l543 lab=vb_pc}
C {lab_pin.sym} 1620 -300 0 1 {name=l544 lab=vdd}
T {copy of a quarter of M3, 50 uA at tt into the vb_pc line. vb_pc is the gate line of the long nfet sinks, no longer a pfet cascode bias. 0.83 V past saturation at ss_cold, 1.62 V} 1650 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M10 L=4 W=96 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l545 lab=vb_pc}
C {lab_pin.sym} 1580 0 0 0 {name=l546 lab=vb_pc}
C {lab_pin.sym} 1620 30 0 1 {name=l547 lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l548 lab=vss}
T {diode of the vb_pc line, 96/4, V_GS 0.66 V at tt. Long at a low gm/I_D, so the preamplifier and vb_p sinks on vb_pc copy the reference within about 0.3%. 0.60 V past saturation at ss_cold, 1.62 V} 1650 -20 0 0 0.2 0.2 {}
T {bias.sch  constant-gm reference and bias distribution} -800 -700 0 0 0.3 0.3 {}
C {opin.sym} -400 0 0 0 {name=p1 lab=vb_n}
C {opin.sym} -400 40 0 0 {name=p2 lab=vb_p}
C {opin.sym} -400 80 0 0 {name=p3 lab=vb_nc}
C {opin.sym} -400 120 0 0 {name=p4 lab=vb_pc}
C {opin.sym} -400 160 0 0 {name=p5 lab=vcm}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}
