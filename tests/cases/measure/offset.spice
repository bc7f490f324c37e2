*-----------------------------------------------------------------------
* offset.spice  discriminator stubs with known offset and hysteresis
*-----------------------------------------------------------------------
* The amplifier has a gain of 10 and an input offset of stub_offset. The
* comparator trips stub_hysteresis (input referred) either side of it,
* and stub_polarity = -1 inverts its output.

.param stub_offset     = 1.5m
.param stub_hysteresis = 2m
.param stub_polarity   = 1

.subckt bias vb_n vb_p vb_nc vb_pc vcm vdd vss
vn           vb_n     vss      0.7
vp           vb_p     vss      1.0
vnc          vb_nc    vss      0.9
vpc          vb_pc    vss      0.8
vcommon      vcm      vss      0.9
.ends bias

.subckt disc_amp inp inn thr_p thr_n trim_4 trim_3 trim_2 trim_1 trim_0
+ outp outn vb_n vdd vss
bdifference  difference vss    v = v(inp) - v(inn) - v(thr_p) + v(thr_n) - stub_offset
bplus        outp     vss      v = 0.9 + 5*v(difference)
bminus       outn     vss      v = 0.9 - 5*v(difference)
.ends disc_amp

* The state is fed back through a 1 ns delay to keep the loop solvable.
.subckt comparator inp inn hyst_3 hyst_2 hyst_1 hyst_0 out vb_n vdd vss
bstate       state    vss      v = 0.5 + 0.5*tanh(1000*(v(inp) - v(inn)
+                              + 10*stub_hysteresis*(2*v(delayed) - 1)))
rdelay       state    delayed  1k
cdelay       delayed  vss      1p
bout         out      vss      v = v(vdd)*(0.5 + stub_polarity*(v(state) - 0.5))
.ends comparator

.subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y
cinput       A        VGND     2f
routput      Y        VGND     1meg
.ends sky130_fd_sc_hd__inv_2
