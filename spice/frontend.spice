*-----------------------------------------------------------------------
* frontend.spice  preamplifier pair, shaper and discriminator
*-----------------------------------------------------------------------
.subckt frontend in in_dummy thr_p thr_n hyst_3 hyst_2 hyst_1 hyst_0
+ trim_4 trim_3 trim_2 trim_1 trim_0 rst_n hit vdd vss

* bias
xbias        vb_n vb_p vb_nc vb_pc vcm vdd vss                bias

* preamplifier pair
xpre         in       pre_out  vb_n vb_p vb_nc vb_pc vcm vdd vss  preamp
xdum         in_dummy dum_out  vb_n vb_p vb_nc vb_pc vcm vdd vss  preamp

* shaper
xsh          pre_out dum_out rst_n sh_outp sh_outn vb_p vdd vss  shaper

* The operating point starts the servo's timer, window detector, hold
* and reset latch at rest, as a running channel keeps them. Without this
* guess Newton's method and its stepping failed on the pulse deck at tt,
* 1.98 V, -40 C, and on a mismatch sample at ss_cold, 1.98 V, and the
* transient operating point that ngspice falls back on left the hold
* asserted.
.nodeset v(xsh.ct)=0 v(xsh.trip)=0 v(xsh.hold)=0 v(xsh.pwr)=0
+ v(xsh.trip_b)={vdd} v(xsh.ctb)={vdd} v(xsh.hold_n)={vdd} v(xsh.pwr_b)={vdd}

* discriminator
xda          sh_outp sh_outn thr_p thr_n trim_4 trim_3 trim_2 trim_1 trim_0
+            da_outp da_outn vb_n vdd vss                     disc_amp
xcmp         da_outp da_outn hyst_3 hyst_2 hyst_1 hyst_0 hit vb_n vdd vss
+                                                             comparator

* wiring between blocks, estimated
cw_pre       pre_out  vss  20f
cw_dum       dum_out  vss  20f
cw_shp       sh_outp  vss  20f
cw_shn       sh_outn  vss  20f
cw_dap       da_outp  vss  10f
cw_dan       da_outn  vss  10f
cw_hit       hit      vss  10f
.ends frontend
