*-----------------------------------------------------------------------
* noise_bare.spice  front end stub without the negative output
*-----------------------------------------------------------------------
* The only noise is that of rnoise on cnoise, which reaches sh_outp with
* unit gain. The front end has no sh_outn.

.param stub_gain        = 8m
.param stub_peaking     = 15n
.param stub_origin      = 41n
.param stub_resistance  = 100k
.param stub_capacitance = 0.1p

.subckt frontend in in_dummy thr_p thr_n hyst_3 hyst_2 hyst_1 hyst_0
+ trim_4 trim_3 trim_2 trim_1 trim_0 rst_n hit vdd vss

* input and output loads
rin          in       vss      1meg
rdummy       in_dummy vss      1meg
rhit         hit      vss      1meg

* noise
rnoise       noisy    vss      {stub_resistance}
cnoise       noisy    vss      {stub_capacitance}

* signal
bshape       shape    vss      v = {stub_gain*charge/1f} * u(time - stub_origin)
+                              * (time - stub_origin)/stub_peaking
+                              * exp(1 - (time - stub_origin)/stub_peaking)
bplus        sh_outp  vss      v = 0.906 + v(noisy) + 0.5*v(shape)
.ends frontend
