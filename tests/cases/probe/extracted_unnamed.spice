* shaper, extracted
.subckt shaper inp inn outp outn vb_p vdd vss
X0 outp inp s vss sky130_fd_pr__nfet_01v8 w=2 l=1
Cw0 outp vss 2.5e-14
Cw1 outn outp 1e-15
Cw2 s vss 3e-15
Cw3 net_1_2 vss 5e-14
.ends
