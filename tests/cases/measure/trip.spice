*-----------------------------------------------------------------------
* trip.spice  discriminator stubs with known trip points per code
*-----------------------------------------------------------------------
* The amplifier has a gain of 10 and an input offset of stub_offset. The
* comparator fires at the threshold plus the offset and releases
* stub_hyst_base plus stub_hyst_unit per weighted code bit below it
* (input referred). stub_polarity = -1 inverts its output. Each trim
* step lowers the firing point by stub_trim_unit, with trim[4:0] read as
* two's complement.

.param stub_offset     = 1.5m
.param stub_hyst_base  = 0.3m
.param stub_hyst_unit  = 1m
.param stub_weight_3   = 8
.param stub_weight_2   = 4
.param stub_weight_1   = 2
.param stub_weight_0   = 1
.param stub_polarity   = 1
.param stub_trim_unit  = 1m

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
+                              + stub_trim_unit*v(trim)
btrim        trim     vss      v = u(v(trim_0) - 0.5*v(vdd)) + 2*u(v(trim_1) - 0.5*v(vdd))
+                              + 4*u(v(trim_2) - 0.5*v(vdd)) + 8*u(v(trim_3) - 0.5*v(vdd))
+                              - 16*u(v(trim_4) - 0.5*v(vdd))
bplus        outp     vss      v = 0.9 + 5*v(difference)
bminus       outn     vss      v = 0.9 - 5*v(difference)
.ends disc_amp

* The state is fed back through a 1 ns delay to keep the loop solvable,
* and switches within 0.1 uV at the input so that feedback cannot pull
* either trip point early.
.subckt comparator inp inn hyst_3 hyst_2 hyst_1 hyst_0 out vb_n vdd vss
bcode        code     vss      v = stub_weight_3*u(v(hyst_3) - 0.5*v(vdd))
+                              + stub_weight_2*u(v(hyst_2) - 0.5*v(vdd))
+                              + stub_weight_1*u(v(hyst_1) - 0.5*v(vdd))
+                              + stub_weight_0*u(v(hyst_0) - 0.5*v(vdd))
bstate       state    vss      v = 0.5 + 0.5*tanh(1e5*(v(inp) - v(inn)
+                              + 10*(stub_hyst_base + stub_hyst_unit*v(code))*v(delayed)))
rdelay       state    delayed  1k
cdelay       delayed  vss      1p
bout         out      vss      v = v(vdd)*(0.5 + stub_polarity*(v(state) - 0.5))
.ends comparator

.subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y
cinput       A        VGND     2f
routput      Y        VGND     1meg
.ends sky130_fd_sc_hd__inv_2
