v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M3 L=0.5 W=500 nf=50 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=vb_pf}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=out}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=vdd}
T {50 vb_p units, 2.5 mA at tt, for input gm and low noise} 50 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M2 L=0.5 W=250 nf=50 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=out}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=vb_ncf}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=casc}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=vss}
T {cascode at the vb_nc unit density} 50 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M1 L=0.35 W=1600 nf=160 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l9 lab=casc}
C {lab_pin.sym} -20 300 0 0 {name=l10 lab=in}
C {lab_pin.sym} 20 330 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l12 lab=vss}
T {1600/0.35 in weak inversion, gate area keeps its flicker noise down} 50 280 0 0 0.2 0.2 {}
C {vsource.sym} 500 -150 0 0 {name=Vloop value=0 savecurrent=false}
C {lab_pin.sym} 500 -180 0 0 {name=l13 lab=out}
C {lab_pin.sym} 500 -120 0 0 {name=l14 lab=fb}
T {0 V loop-break probe in the feedback path. The loops testbench drives it with alter and injects a current at fb (Tian method).} 550 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 150 0 0 {name=R1 W=1 L=29.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 120 0 0 {name=l15 lab=fb}
C {lab_pin.sym} 500 180 0 0 {name=l16 lab=in}
C {lab_pin.sym} 480 150 0 0 {name=l17 lab=vss}
T {10 kOhm feedback} 550 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 150 0 0 {name=C1 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 120 0 0 {name=l18 lab=fb}
C {lab_pin.sym} 800 180 0 0 {name=l19 lab=in}
T {0.25 pF, feedback pole near 64 MHz} 850 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 150 0 0 {name=M4 L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 120 0 1 {name=l20 lab=in}
C {lab_pin.sym} 1180 150 0 0 {name=l21 lab=vcm}
C {lab_pin.sym} 1220 180 0 1 {name=l22 lab=lift}
C {lab_pin.sym} 1220 150 0 1 {name=l23 lab=vss}
T {about 17 uA through R1, output follows vcm} 1250 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1220 450 0 0 {name=R2 W=1 L=29.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1220 420 0 0 {name=l24 lab=lift}
C {lab_pin.sym} 1220 480 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 1200 450 0 0 {name=l26 lab=vss}
T {matches R1, degeneration keeps the lift noise low} 1270 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 150 0 0 {name=M5 L=0.15 W=40 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 120 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1580 150 0 0 {name=l28 lab=vb_n}
C {lab_pin.sym} 1620 180 0 1 {name=l29 lab=clamp_n}
C {lab_pin.sym} 1620 150 0 1 {name=l30 lab=vss}
T {sources the overload current when in falls below vb_n - V_T} 1650 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 150 0 0 {name=M6 L=0.15 W=40 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 120 0 1 {name=l31 lab=clamp_p}
C {lab_pin.sym} 1980 150 0 0 {name=l32 lab=vb_pc}
C {lab_pin.sym} 2020 180 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 2020 150 0 1 {name=l34 lab=vdd}
T {sinks current when in rises V_T above vb_pc} 2050 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 -300 0 0 {name=R3 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 -330 0 0 {name=l35 lab=vb_p}
C {lab_pin.sym} 2400 -270 0 0 {name=l36 lab=vb_pf}
C {lab_pin.sym} 2380 -300 0 0 {name=l37 lab=vss}
T {100 kOhm, filters bias noise out of the load current, 1 us} 2450 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 0 0 0 {name=C2 model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 2400 30 0 0 {name=l39 lab=vb_pf}
T {about 10 pF} 2450 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2800 -300 0 0 {name=R4 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 -330 0 0 {name=l40 lab=vb_nc}
C {lab_pin.sym} 2800 -270 0 0 {name=l41 lab=vb_ncf}
C {lab_pin.sym} 2780 -300 0 0 {name=l42 lab=vss}
T {100 kOhm. Keeps the output swing, coupled through the cascode C_GD, off the shared vb_nc net.} 2850 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 0 0 0 {name=C3 model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 -30 0 0 {name=l43 lab=vb_ncf}
C {lab_pin.sym} 2800 30 0 0 {name=l44 lab=vss}
T {about 10 pF} 2850 -20 0 0 0.2 0.2 {}
C {vsource.sym} 1600 450 0 0 {name=VCLAMP_N value=0 savecurrent=false}
C {lab_pin.sym} 1600 420 0 0 {name=l60 lab=clamp_n}
C {lab_pin.sym} 1600 480 0 0 {name=l61 lab=in}
T {0 V probe, clamp current for the pulse bench} 1650 430 0 0 0.2 0.2 {}
C {vsource.sym} 2000 450 0 0 {name=VCLAMP_P value=0 savecurrent=false}
C {lab_pin.sym} 2000 420 0 0 {name=l62 lab=clamp_p}
C {lab_pin.sym} 2000 480 0 0 {name=l63 lab=in}
T {0 V probe, clamp current for the pulse bench} 2050 430 0 0 0.2 0.2 {}
C {capa.sym} 0 700 0 0 {name=C10 m=1 value=20f}
C {lab_pin.sym} 0 670 0 0 {name=l45 lab=out}
C {lab_pin.sym} 0 730 0 0 {name=l46 lab=vss}
T {wire} 50 680 0 0 0.2 0.2 {}
C {capa.sym} 200 700 0 0 {name=C11 m=1 value=10f}
C {lab_pin.sym} 200 670 0 0 {name=l47 lab=casc}
C {lab_pin.sym} 200 730 0 0 {name=l48 lab=vss}
C {capa.sym} 400 700 0 0 {name=C12 m=1 value=20f}
C {lab_pin.sym} 400 670 0 0 {name=l49 lab=in}
C {lab_pin.sym} 400 730 0 0 {name=l50 lab=vss}
C {capa.sym} 600 700 0 0 {name=C13 m=1 value=10f}
C {lab_pin.sym} 600 670 0 0 {name=l51 lab=fb}
C {lab_pin.sym} 600 730 0 0 {name=l52 lab=vss}
C {capa.sym} 800 700 0 0 {name=C14 m=1 value=10f}
C {lab_pin.sym} 800 670 0 0 {name=l53 lab=vb_pf}
C {lab_pin.sym} 800 730 0 0 {name=l54 lab=vss}
C {capa.sym} 1000 700 0 0 {name=C15 m=1 value=10f}
C {lab_pin.sym} 1000 670 0 0 {name=l55 lab=vb_ncf}
C {lab_pin.sym} 1000 730 0 0 {name=l56 lab=vss}
C {capa.sym} 1200 700 0 0 {name=C16 m=1 value=5f}
C {lab_pin.sym} 1200 670 0 0 {name=l57 lab=lift}
C {lab_pin.sym} 1200 730 0 0 {name=l58 lab=vss}
T {preamp.sch  shunt-feedback transimpedance preamplifier} -400 -700 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {opin.sym} -400 40 0 0 {name=p2 lab=out}
C {ipin.sym} -400 80 0 0 {name=p3 lab=vb_n}
C {ipin.sym} -400 120 0 0 {name=p4 lab=vb_p}
C {ipin.sym} -400 160 0 0 {name=p5 lab=vb_nc}
C {ipin.sym} -400 200 0 0 {name=p6 lab=vb_pc}
C {ipin.sym} -400 240 0 0 {name=p7 lab=vcm}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vss}
