*-----------------------------------------------------------------------
* pulse_bare.spice  front end stub lacking the probed level nets
*-----------------------------------------------------------------------
.param stub_gain    = 8m
.param stub_peaking = 15n
.param stub_origin  = 41n

.subckt shaper inp inn rst_n outp outn vb_p vdd vss
vsink        s1p      vss      0.573
rp           outp     vss      1meg
rn           outn     vss      1meg
.ends shaper

.subckt frontend in in_dummy thr_p thr_n hyst_3 hyst_2 hyst_1 hyst_0
+ trim_4 trim_3 trim_2 trim_1 trim_0 rst_n hit vdd vss

* input and output loads
rin          in       vss      1meg
rdummy       in_dummy vss      1meg
rhit         hit      vss      1meg

* dummy level only, no pre_out and no shaper tail node
vdum         dum_out  vss      0.87

xsh          vss dum_out rst_n nc_p nc_n vss vdd vss shaper
bshape       shape    vss      v = {stub_gain*charge/1f} * u(time - stub_origin)
+                              * (time - stub_origin)/stub_peaking
+                              * exp(1 - (time - stub_origin)/stub_peaking)
bplus        sh_outp  vss      v = 0.906 + 0.5*v(shape)
bminus       sh_outn  vss      v = 0.894 - 0.5*v(shape)
.ends frontend
