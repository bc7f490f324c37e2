** small shaper schematic for the probe copy tests
.subckt shaper inp inn outp outn vb_p vdd vss
XM1 outp inp s vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
XM2 outn inn s vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
VLOOP1 tri s 0
XM3 tri vb_p vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
CWP_1 outp vss 15f m=1
CWN_1 outn vss 15f m=1
.ends
