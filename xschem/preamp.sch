v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=M7 L=0.35 W=1600 nf=160 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=ld}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=vb_pcas}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=out}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=vdp}
T {lvt cascode of the load, 1600/0.35. Short so that it and M3 stay saturated under vdp at ss_cold and ff_hot, 1.62 V} 50 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -600 0 0 {name=M3 L=1 W=4800 nf=480 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=l5 lab=vdp}
C {lab_pin.sym} -20 -600 0 0 {name=l6 lab=vb_pl}
C {lab_pin.sym} 20 -570 0 1 {name=l7 lab=ld}
C {lab_pin.sym} 20 -600 0 1 {name=l8 lab=vdp}
T {lvt load, 4800/1, 40 times M8, 3.7 mA at tt. lvt for headroom under vdp, L=1 for its output resistance} 50 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -600 0 0 {name=M8 L=1 W=120.0 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -630 0 1 {name=l9 lab=vdp}
C {lab_pin.sym} 480 -600 0 0 {name=l10 lab=vb_pr}
C {lab_pin.sym} 520 -570 0 1 {name=l11 lab=lrd}
C {lab_pin.sym} 520 -600 0 1 {name=l12 lab=vdp}
T {load reference, M3 over 40} 550 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -300 0 0 {name=M8C L=0.35 W=40.0 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -330 0 1 {name=l13 lab=lrd}
C {lab_pin.sym} 480 -300 0 0 {name=l14 lab=vb_pcas}
C {lab_pin.sym} 520 -270 0 1 {name=l15 lab=vb_pr}
C {lab_pin.sym} 520 -300 0 1 {name=l16 lab=vdp}
T {M7 over 40, holds M8 at the V_SD of M3} 550 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 -600 0 0 {name=R3 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 -630 0 0 {name=l29 lab=vb_pl}
C {lab_pin.sym} 1300 -570 0 0 {name=l30 lab=vb_pr}
C {lab_pin.sym} 1280 -600 0 0 {name=l31 lab=vss}
T {38 kOhm. With the gate of M3 a 100 kHz filter on the reference noise, settles in about 3 us} 1350 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -300 0 0 {name=C2 model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 -330 0 0 {name=l32 lab=vdp}
C {lab_pin.sym} 1300 -270 0 0 {name=l33 lab=vb_pl}
T {about 10 pF to vdp} 1350 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -600 0 0 {name=M11 L=0.35 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1720 -630 0 1 {name=l34 lab=vdp}
C {lab_pin.sym} 1680 -600 0 0 {name=l35 lab=pb}
C {lab_pin.sym} 1720 -570 0 1 {name=l36 lab=pb}
C {lab_pin.sym} 1720 -600 0 1 {name=l37 lab=vdp}
T {cascode bias diode} 1750 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1700 -300 0 0 {name=RB W=1 L=16 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1700 -330 0 0 {name=l38 lab=pb}
C {lab_pin.sym} 1700 -270 0 0 {name=l39 lab=vb_pcr}
C {lab_pin.sym} 1680 -300 0 0 {name=l40 lab=vss}
T {5.6 kOhm, about 0.25 V at 45 uA, sets the V_SD of M3} 1750 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 -600 0 0 {name=R5 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 -630 0 0 {name=l45 lab=vb_pcas}
C {lab_pin.sym} 2100 -570 0 0 {name=l46 lab=vb_pcr}
C {lab_pin.sym} 2080 -600 0 0 {name=l47 lab=vss}
T {47 kOhm, cascode bias filter} 2150 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 -300 0 0 {name=C4 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 -330 0 0 {name=l48 lab=vdp}
C {lab_pin.sym} 2100 -270 0 0 {name=l49 lab=vb_pcas}
T {about 5 pF to vdp, so the cascode gate follows vdp} 2150 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2600 -600 0 0 {name=RQ W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2600 -630 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 2600 -570 0 0 {name=l51 lab=quiet}
C {lab_pin.sym} 2580 -600 0 0 {name=l52 lab=vss}
T {47 kOhm from vdd} 2650 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 -300 0 0 {name=CQ model=cap_mim_m3_1 W=100 L=100 MF=1 spiceprefix=X}
C {lab_pin.sym} 2600 -330 0 0 {name=l53 lab=quiet}
C {lab_pin.sym} 2600 -270 0 0 {name=l54 lab=vss}
T {about 20 pF. With RQ a 1 us filter, so supply ripple above 200 kHz stays off the gate of M13} 2650 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 2600 0 0 0 {name=M13 L=0.9 W=8000 nf=400 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 2580 0 0 0 {name=l56 lab=quiet}
C {lab_pin.sym} 2620 30 0 1 {name=l57 lab=vdp}
C {lab_pin.sym} 2620 0 0 1 {name=l58 lab=vss}
T {native follower, 8000/0.9, makes vdp 0.3 to 0.4 V under vdd. Its drain rejects supply ripple by about 30 dB} 2650 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M2 L=0.5 W=350 nf=70 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l59 lab=out}
C {lab_pin.sym} -20 0 0 0 {name=l60 lab=vb_ncf}
C {lab_pin.sym} 20 30 0 1 {name=l61 lab=casc}
C {lab_pin.sym} 20 0 0 1 {name=l62 lab=vss}
T {cascode, gate at 0.89 of vb_nc, so that out can sit at the input level} 50 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M1 L=0.35 W=2200 nf=220 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l63 lab=casc}
C {lab_pin.sym} -20 300 0 0 {name=l64 lab=in}
C {lab_pin.sym} 20 330 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l66 lab=vss}
T {2200/0.35, 3.5 mA at tt, gm 66 mS. Gate area keeps its flicker noise down} 50 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 650 0 0 {name=RL W=1 L=6.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 620 0 0 {name=l67 lab=out}
C {lab_pin.sym} 0 680 0 0 {name=l68 lab=vss}
C {lab_pin.sym} -20 650 0 0 {name=l69 lab=vss}
T {2.5 kOhm to vss. Sets the open-loop gain, so that the input impedance is about 110 Ohm at tt} 50 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 650 0 0 {name=R4 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 620 0 0 {name=l70 lab=vb_ncf}
C {lab_pin.sym} 500 680 0 0 {name=l71 lab=vb_nc}
C {lab_pin.sym} 480 650 0 0 {name=l72 lab=vss}
T {47 kOhm} 550 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 650 0 0 {name=R4B W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 620 0 0 {name=l73 lab=vb_ncf}
C {lab_pin.sym} 900 680 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 880 650 0 0 {name=l75 lab=vss}
T {373 kOhm, with R4 sets vb_ncf to 0.89 of vb_nc} 950 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 650 0 0 {name=C3 model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 620 0 0 {name=l76 lab=vb_ncf}
C {lab_pin.sym} 1300 680 0 0 {name=l77 lab=vss}
T {about 10 pF} 1350 630 0 0 0.2 0.2 {}
C {vsource.sym} 0 1000 0 0 {name=Vloop value=0 savecurrent=false lvs_ignore=short}
C {lab_pin.sym} 0 970 0 0 {name=l78 lab=out}
C {lab_pin.sym} 0 1030 0 0 {name=l79 lab=fb lvs_ignore=open}
T {0 V loop-break probe in the feedback path. The loops testbench drives it with alter and injects a current at fb (Tian method).} 50 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 1000 0 0 {name=R1 W=1 L=29.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 1030 0 0 {name=l81 lab=in}
C {lab_pin.sym} 480 1000 0 0 {name=l82 lab=vss}
T {10 kOhm feedback} 550 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1000 0 0 {name=C1 model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 1030 0 0 {name=l84 lab=in}
T {0.16 pF, feedback pole near 100 MHz} 950 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 650 0 0 {name=M5 L=0.5 W=40 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 620 0 1 {name=l85 lab=vdp}
C {lab_pin.sym} 1680 650 0 0 {name=l86 lab=vb_n}
C {lab_pin.sym} 1720 680 0 1 {name=l87 lab=clamp_n lvs_ignore=open}
C {lab_pin.sym} 1720 650 0 1 {name=l88 lab=vss}
T {clamp, 40/0.5, drain on vdp. Sources the overload current when in falls below vb_n - V_T. Off by 0.51 V at ff_hot} 1750 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 650 0 0 {name=M6 L=0.5 W=40 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 620 0 1 {name=l89 lab=clamp_p lvs_ignore=open}
C {lab_pin.sym} 2180 650 0 0 {name=l90 lab=vb_n}
C {lab_pin.sym} 2220 680 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 2220 650 0 1 {name=l92 lab=vdp}
T {clamp, 40/0.5, gate on vb_n, body on vdp. Sinks current when in rises V_T above vb_n. Off by 1.17 V at ff_hot} 2250 630 0 0 0.2 0.2 {}
C {vsource.sym} 1700 1000 0 0 {name=VCLAMP_N value=0 savecurrent=false lvs_ignore=short}
C {lab_pin.sym} 1700 1030 0 0 {name=l94 lab=in}
T {0 V probe, clamp current for the pulse bench. A wire in the LVS netlist, which keeps the name in} 1750 980 0 0 0.2 0.2 {}
C {vsource.sym} 2200 1000 0 0 {name=VCLAMP_P value=0 savecurrent=false lvs_ignore=short}
C {lab_pin.sym} 2200 1030 0 0 {name=l96 lab=in}
T {0 V probe, clamp current for the pulse bench. A wire in the LVS netlist, which keeps the name in} 2250 980 0 0 0.2 0.2 {}
C {capa.sym} 0 1400 0 0 {name=C10 m=1 value=20f lvs_ignore=open}
C {lab_pin.sym} 0 1370 0 0 {name=l97 lab=out}
C {lab_pin.sym} 0 1430 0 0 {name=l98 lab=vss}
T {wire} 50 1380 0 0 0.2 0.2 {}
C {capa.sym} 200 1400 0 0 {name=C11 m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 200 1370 0 0 {name=l99 lab=casc}
C {lab_pin.sym} 200 1430 0 0 {name=l100 lab=vss}
C {capa.sym} 400 1400 0 0 {name=C12 m=1 value=20f lvs_ignore=open}
C {lab_pin.sym} 400 1370 0 0 {name=l101 lab=in}
C {lab_pin.sym} 400 1430 0 0 {name=l102 lab=vss}
C {capa.sym} 600 1400 0 0 {name=C13 m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 600 1370 0 0 {name=l103 lab=fb lvs_ignore=open}
C {lab_pin.sym} 600 1430 0 0 {name=l104 lab=vss}
C {capa.sym} 800 1400 0 0 {name=C14 m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 800 1370 0 0 {name=l105 lab=vb_pl}
C {lab_pin.sym} 800 1430 0 0 {name=l106 lab=vss}
C {capa.sym} 1000 1400 0 0 {name=C15 m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 1000 1370 0 0 {name=l107 lab=vb_ncf}
C {lab_pin.sym} 1000 1430 0 0 {name=l108 lab=vss}
C {capa.sym} 1200 1400 0 0 {name=C16 m=1 value=20f lvs_ignore=open}
C {lab_pin.sym} 1200 1370 0 0 {name=l109 lab=vdp}
C {lab_pin.sym} 1200 1430 0 0 {name=l110 lab=vss}
C {capa.sym} 1400 1400 0 0 {name=C17 m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 1400 1370 0 0 {name=l111 lab=quiet}
C {lab_pin.sym} 1400 1430 0 0 {name=l112 lab=vss}
C {capa.sym} 1600 1400 0 0 {name=C18 m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 1600 1370 0 0 {name=l113 lab=ld}
C {lab_pin.sym} 1600 1430 0 0 {name=l114 lab=vss}
C {capa.sym} 1800 1400 0 0 {name=C19 m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 1800 1370 0 0 {name=l115 lab=vb_pcas}
C {lab_pin.sym} 1800 1430 0 0 {name=l116 lab=vss}
N 1720 680 1720 940 {}
N 1720 940 1700 940 {}
N 1700 940 1700 970 {}
N 2220 620 2300 620 {}
N 2300 620 2300 940 {}
N 2300 940 2200 940 {}
N 2200 940 2200 970 {}
N 0 1030 0 1060 {}
N 0 1060 440 1060 {}
N 440 1060 440 940 {}
N 440 940 900 940 {}
N 500 940 500 970 {}
N 900 940 900 970 {}
T {fb is wired to R1 and C1 and named for simulation only, so the LVS netlist shorts Vloop into out} 50 1160 0 0 0.2 0.2 {}
T {clamp_n and clamp_p are wired to their clamps and named for simulation only, so the LVS netlist shorts each clamp probe into in} 50 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M10 L=4 W=173.2 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l601 lab=vb_pr}
C {lab_pin.sym} 480 0 0 0 {name=l602 lab=vb_pc}
C {lab_pin.sym} 520 30 0 1 {name=l603 lab=vss}
C {lab_pin.sym} 520 0 0 1 {name=l604 lab=vss}
T {reference sink on the vb_pc line, 173.2/4, 1.80 line units for 93 uA at tt. Long at a low gm/I_D, so its threshold moves the load current little. No cascode, since its output resistance is high at L=4. 0.33 V past saturation at ss_cold, 1.62 V} 550 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=M12 L=4 W=93.4 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 1 {name=l605 lab=vb_pcr}
C {lab_pin.sym} 1680 0 0 0 {name=l606 lab=vb_pc}
C {lab_pin.sym} 1720 30 0 1 {name=l607 lab=vss}
C {lab_pin.sym} 1720 0 0 1 {name=l608 lab=vss}
T {one vb_pc line unit scaled by 0.973, 50 uA at tt through M11 and RB. Long, so the load cascode bias does not follow its threshold. 0.19 V past saturation at ss_cold, 1.62 V, 79 mV at ss, 1.62 V, 105 C, passives low} 1750 -20 0 0 0.2 0.2 {}
T {preamp.sch  shunt-feedback transimpedance preamplifier} -400 -1000 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {opin.sym} -400 40 0 0 {name=p2 lab=out}
C {ipin.sym} -400 80 0 0 {name=p3 lab=vb_n}
C {ipin.sym} -400 120 0 0 {name=p4 lab=vb_p}
C {ipin.sym} -400 160 0 0 {name=p5 lab=vb_nc}
C {ipin.sym} -400 200 0 0 {name=p6 lab=vb_pc}
C {ipin.sym} -400 240 0 0 {name=p7 lab=vcm}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vss}
