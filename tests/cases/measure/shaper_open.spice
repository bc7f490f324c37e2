*-----------------------------------------------------------------------
* shaper_open.spice  shaper stub whose outputs float
*-----------------------------------------------------------------------
.subckt shaper inp inn rst_n outp outn vb_p vdd vss
rinp         inp      vss      1meg
rinn         inn      vss      1meg
rvb          vb_p     vss      1meg
.ends shaper

* the bench's vb_p diode, as a resistor
.subckt sky130_fd_pr__pfet_01v8 d g s b l=1 w=1 nf=1 ad=0 as=0 pd=0 ps=0
+ nrd=0 nrs=0 sa=0 sb=0 sd=0
rdiode       d        s        10k
.ends sky130_fd_pr__pfet_01v8
