*-----------------------------------------------------------------------
* pulse.spice  front end stub with a CR-RC shaper pulse
*-----------------------------------------------------------------------
* The pulse peaks stub_peaking after the charge centroid at 41 ns, at
* stub_gain per fC of the deck's charge.

.param stub_gain    = 8m
.param stub_peaking = 15n
.param stub_origin  = 41n
.param stub_offset  = 12m
.param stub_offset1 = 5m
.param stub_clamp_signal_n = 20n
.param stub_clamp_signal_p = -50n
.param stub_clamp_dummy_n  = 10n
.param stub_clamp_dummy_p  = 30n

* Clamp probes as the preamplifier holds them, each carrying its own
* fixed current into the input node.
.subckt stub_preamp in vss
+ clamp_n_current=0 clamp_p_current=0
iclamp_n     vss      clamp_n  {clamp_n_current}
vclamp_n     clamp_n  in       0
iclamp_p     vss      clamp_p  {clamp_p_current}
vclamp_p     clamp_p  in       0
.ends stub_preamp

.subckt shaper inp inn rst_n outp outn vb_p vdd vss
vsink        s1p      vss      0.573
vtriode      t1       vss      0.05
vstage1p     o1p      vss      {1.0 + 0.5*stub_offset1}
vstage1n     o1n      vss      {1.0 - 0.5*stub_offset1}
rp           outp     vss      1meg
rn           outn     vss      1meg
.ends shaper

.subckt frontend in in_dummy thr_p thr_n hyst_3 hyst_2 hyst_1 hyst_0
+ trim_4 trim_3 trim_2 trim_1 trim_0 rst_n hit vdd vss

* input and output loads
rin          in       vss      1meg
rdummy       in_dummy vss      1meg
rhit         hit      vss      1meg

* clamp probes of both preamplifiers
xpre         in       vss      stub_preamp
+            clamp_n_current={stub_clamp_signal_n} clamp_p_current={stub_clamp_signal_p}
xdum         in_dummy vss      stub_preamp
+            clamp_n_current={stub_clamp_dummy_n} clamp_p_current={stub_clamp_dummy_p}

* preamplifier levels
vpre         pre_out  vss      0.89
vdum         dum_out  vss      0.87

* shaper, stub_offset at the output
xsh          pre_out dum_out rst_n nc_p nc_n vss vdd vss shaper
bshape       shape    vss      v = {stub_gain*charge/1f} * u(time - stub_origin)
+                              * (time - stub_origin)/stub_peaking
+                              * exp(1 - (time - stub_origin)/stub_peaking)
bplus        sh_outp  vss      v = 0.9 + 0.5*stub_offset + 0.5*v(shape)
bminus       sh_outn  vss      v = 0.9 - 0.5*stub_offset - 0.5*v(shape)
.ends frontend
